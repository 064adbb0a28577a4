# Test plate drive layout

drc off
puts "test_drive: start"
load test_drive
box 0 0 0 0

# Draw side A in place and side B mirrored about the centre line, with the two low-level columns between them.
set mid 6.35
set side A

proc X {x} {
    global side mid
    if {$side eq "B"} {return [expr {2.0 * $mid - $x}]}
    return $x
}

proc rect {layer x1 y1 x2 y2} {
    set a [X $x1]
    set b [X $x2]
    if {$a > $b} {lassign [list $a $b] b a}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box [format %.3fum $a] [format %.3fum $y1] [format %.3fum $b] [format %.3fum $y2]
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Paint the cut last, since a pad painted over a via would replace it.
proc via {level x y} {
    set lower m$level
    set upper m[expr {$level + 1}]
    square $lower $x $y 0.4
    square $upper $x $y 0.4
    square via$level $x $y 0.26
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {via $level $x $y}
}

# Place a kit device by its centre; the generator puts the lower left of its boundary at the box.
proc device {name cx cy hw hh gen args} {
    load test_drive
    set x [expr {[X $cx] - $hw}]
    set y [expr {$cy - $hh}]
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::$gen $name {*}$args
    load test_drive
}

# Set the rows and the columns of side A
# Each column holds the NMOS and PMOS that share a gate, so the gate runs straight up on Metal2.
# The rings of neighbouring devices abut on their 1.85 um pitch.
set yN 1.3
set yP 5.6
set pitch 1.85
set gateCol [expr {$mid - 3 * $pitch / 2}]
set gateBarCol [expr {$mid - 5 * $pitch / 2}]
set ctrCol [expr {$mid - $pitch / 2}]
set ctrBarCol [expr {$mid + $pitch / 2}]
set strip 0.415

# Set the channel buses between the rows, in the order that lets every stub run straight
set bus(plateLow) 2.3
set bus(vth) 2.95
set bus(low) 3.6
set bus(plateHigh) 4.25

# Name each column's gate and each device's diffusion strips: {left right} for NMOS, then PMOS
# The gate column pairs the vth NMOS with the low PMOS, the other column the low NMOS with the vth PMOS.
# Its NMOS has the plate on the left and its PMOS on the right, so the stubs of one strip never overlap.
set columns [list $gateCol {plate vth} {plate low} $gateBarCol {plate low} {vth plate}]

foreach side {A B} {
    puts "test_drive: side $side devices"

    # Place the switches, each in its own ring
    foreach {x nmos pmos} $columns kind {gate gateBar} {
        device n$kind$side $x $yN 0.925 1.09 sg13_hv_nmos w 1 l 0.45 nf 1 guard 1
        device p$kind$side $x $yP 0.925 1.59 sg13_hv_pmos w 2 l 0.45 nf 1 guard 1
    }

    puts "test_drive: side $side wiring"

    # Run each gate up from the NMOS contact to the PMOS contact
    foreach {x nmos pmos} $columns {
        rect m2 [expr {$x - 0.115}] [expr {$yN + 0.575}] [expr {$x + 0.115}] [expr {$yP - 1.075}]
    }

    # Stretch the unused outer gate pads over the rings to the Metal2 minimum area (M2.d)
    foreach {x nmos pmos} $columns {
        rect m2 [expr {$x - 0.115}] [expr {$yN - 1.275}] [expr {$x + 0.115}] [expr {$yN - 0.575}]
        rect m2 [expr {$x - 0.115}] [expr {$yP + 1.075}] [expr {$x + 0.115}] [expr {$yP + 1.775}]
    }

    # Drop a Metal4 stub from each diffusion strip to its bus, one stub for a strip on the plate in both rows
    foreach {x nmos pmos} $columns {
        foreach offset [list -$strip $strip] index {0 1} {
            set sx [expr {$x + $offset}]
            set lower [lindex $nmos $index]
            set upper [lindex $pmos $index]
            stack $sx $yN 2 4
            stack $sx $yP 2 4
            if {$lower eq $upper} {
                vwire m4 $sx $yN $yP
                foreach net {plateLow plateHigh} {via 3 $sx $bus($net)}
                continue
            }
            if {$lower eq "plate"} {set lower plateLow}
            if {$upper eq "plate"} {set upper plateHigh}
            vwire m4 $sx $yN $bus($lower)
            via 3 $sx $bus($lower)
            vwire m4 $sx $bus($upper) $yP
            via 3 $sx $bus($upper)
        }
    }

    # Join the plate stubs of the side on its two plate buses
    set outer [expr {$gateBarCol - $strip}]
    set inner [expr {$gateCol - $strip}]
    hwire m3 $outer $inner $bus(plateLow)
    hwire m3 [expr {$gateBarCol + $strip}] $inner $bus(plateHigh)
}

puts "test_drive: low-level gates"

# Place the low-level gates on the centre columns, ctr on the left and ctrb on the right
# They are the size of the plate gates, since a plate's charge passes one of each in series.
set side A
foreach x [list $ctrCol $ctrBarCol] kind {ctr ctrBar} {
    device n$kind $x $yN 0.925 1.09 sg13_hv_nmos w 1 l 0.45 nf 1 guard 1
    device p$kind $x $yP 0.925 1.59 sg13_hv_pmos w 2 l 0.45 nf 1 guard 1
    rect m2 [expr {$x - 0.115}] [expr {$yN + 0.575}] [expr {$x + 0.115}] [expr {$yP - 1.075}]
    rect m2 [expr {$x - 0.115}] [expr {$yN - 1.275}] [expr {$x + 0.115}] [expr {$yN - 0.575}]
    rect m2 [expr {$x - 0.115}] [expr {$yP + 1.075}] [expr {$x + 0.115}] [expr {$yP + 1.775}]
}

# Join the inner strips of both rows to the low bus
foreach x [list [expr {$ctrCol + $strip}] [expr {$ctrBarCol - $strip}]] {
    stack $x $yN 2 4
    stack $x $yP 2 4
    vwire m4 $x $yN $yP
    via 3 $x $bus(low)
}

# Join the vtl strips, the left PMOS and the right NMOS, on the upper plate track
set left [expr {$ctrCol - $strip}]
set right [expr {$ctrBarCol + $strip}]
stack $left $yP 2 4
vwire m4 $left $bus(plateHigh) $yP
via 3 $left $bus(plateHigh)
stack $right $yN 2 4
vwire m4 $right $yN $bus(plateHigh)
via 3 $right $bus(plateHigh)
hwire m3 $left $right $bus(plateHigh)

# Bridge the vctr strips, the left NMOS and the right PMOS, on Metal5
# The two strips sit on opposite rows and sides, so a route below Metal5 would cross vtl.
stack $left $yN 2 5
stack $right $yP 2 5
vwire m5 $left $yN $bus(low)
hwire m5 $left $right $bus(low)
vwire m5 $right $bus(low) $yP

puts "test_drive: level buses and labels"

# Run the level buses across both sides
hwire m3 [expr {$gateBarCol - $strip}] [expr {2 * $mid - $gateBarCol + $strip}] $bus(vth)
hwire m3 [expr {$gateBarCol + $strip}] [expr {2 * $mid - $gateBarCol - $strip}] $bus(low)

# Label a port on metal, numbered in the schematic order
set order {arm armb tst tstb vth vtl plA plB ctr ctrb vctr vdda vssa}
proc pin {net layer x y} {
    global order
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $net c $layer
    select area label
    port make [expr {[lsearch $order $net] + 1}]
    select clear
}

# Label the gates between the buses, the levels on the centre line and the plates at their outer ends
set gateY [expr {($bus(low) + $bus(plateHigh)) / 2}]
pin arm m2 $gateCol $gateY
pin armb m2 $gateBarCol $gateY
pin tst m2 [expr {2 * $mid - $gateCol}] $gateY
pin tstb m2 [expr {2 * $mid - $gateBarCol}] $gateY
pin ctr m2 $ctrCol $gateY
pin ctrb m2 $ctrBarCol $gateY
pin vth m3 $mid $bus(vth)
pin vtl m3 $mid $bus(plateHigh)
pin vctr m5 $mid $bus(low)
pin plA m3 [expr {$gateBarCol - $strip}] $bus(plateLow)
pin plB m3 [expr {2 * $mid - $gateBarCol + $strip}] $bus(plateLow)

# Label the supplies on the ring corners at the centre line
rect m1 [expr {$mid - 0.08}] [expr {$yP + 1.51}] [expr {$mid + 0.08}] [expr {$yP + 1.67}]
pin vdda m1 $mid [expr {$yP + 1.59}]
rect m1 [expr {$mid - 0.08}] [expr {$yN - 1.17}] [expr {$mid + 0.08}] [expr {$yN - 1.01}]
pin vssa m1 $mid [expr {$yN - 1.09}]

puts "test_drive: write"
select top cell
puts "test_drive: bounding box [box values]"
writeall force
gds write test_drive
puts "test_drive: done"
quit -noprompt
