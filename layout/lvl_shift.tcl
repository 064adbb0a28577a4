# Level shifter layout

drc off
puts "lvl_shift: start"
load lvl_shift
box 0 0 0 0

# Draw side A in place and side B mirrored about the centre line, devices flipped with it.
set mid 6.1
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

# Tap a vertical ring line up to Metal3 with pads narrow across the line, clear of the strips beside it
proc ringdrop {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    square via1 $x $y 0.26
    square m3 $x $y 0.4
    square via2 $x $y 0.26
}

# Place a kit device by its centre; the generator puts the lower left of its boundary at the box.
proc device {name cx cy hw hh gen args} {
    global side
    load lvl_shift
    set x [expr {[X $cx] - $hw}]
    set y [expr {$cy - $hh}]
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::$gen $name {*}$args
    load lvl_shift
    if {$side eq "B"} {
        select cell $name
        sideways
        select clear
    }
}

# Set the rows, bottom to top, by the ring lines of each row
set yL 1.6
set yNb 4.1
set yNt [expr {$yNb + 3.18}]
set yPb [expr {$yNt + 2.3}]

# Set the channel buses
set bus(in_l) 2.6
set bus(inb_l) 3.25
set bus(out) [expr {$yNt + 0.55}]
set bus(x) [expr {$yNt + 1.2}]
set bus(y) [expr {$yNt + 1.85}]

# Set the device centres of side A, the rings of each row abutting on the centre line
# MON sits 0.17 um above the pull-down's centre so that the contacts of the ring line they share
# fall on one grid, since two offset rows of contacts merge into contact bars (CntB).
set MN(x) [expr {$mid - 1.34}];  set MN(y) [expr {$yNt - 1.59}]
set MON(x) [expr {$mid - 3.605}]; set MON(y) [expr {$MN(y) + 0.17}]
set MP(x) [expr {$mid - 1.7}];   set MP(y) [expr {$yPb + 0.74}]
set MOP(x) [expr {$mid - 4.325}]; set MOP(y) [expr {$yPb + 1.59}]
set lvX [expr {$mid - 1.755}]

# Name each side's nets: its own node, the other node and its pull-down gate
set nets(A) {x y in_l}
set nets(B) {y x inb_l}

foreach side {A B} {
    lassign $nets($side) own other drive
    set n [expr {$side eq "A" ? 1 : 2}]
    puts "lvl_shift: side $side devices"

    # Place the hv devices, each in its own ring
    # The generator's w is per finger, so the 4 um pull-down is drawn as two fingers of 2 um.
    device MON$n $MON(x) $MON(y) 0.925 1.09 sg13_hv_nmos w 1 l 0.45 nf 1 guard 1
    device MN$n $MN(x) $MN(y) 1.34 1.59 sg13_hv_nmos w 2 l 0.45 nf 2 guard 1
    device MOP$n $MOP(x) $MOP(y) 0.925 1.59 sg13_hv_pmos w 2 l 0.45 nf 1 guard 1
    device MP$n $MP(x) $MP(y) 1.7 0.74 sg13_hv_pmos w 0.3 l 2 nf 1 guard 1

    puts "lvl_shift: side $side wiring"

    # Bridge the inner sources to the rings
    rect m1 [expr {$MON(x) + 0.265}] [expr {$MON(y) - 0.3}] [expr {$MON(x) + 1.005}] [expr {$MON(y) + 0.3}]
    rect m1 [expr {$MOP(x) + 0.265}] [expr {$MOP(y) - 0.3}] [expr {$MOP(x) + 1.005}] [expr {$MOP(y) + 0.3}]
    rect m1 [expr {$MP(x) + 1.04}] [expr {$MP(y) - 0.1}] [expr {$MP(x) + 1.78}] [expr {$MP(y) + 0.1}]

    # Widen the latch strips for the minimum areas, the drain on Metal1 toward its ring and the
    # source on Metal2 across the centre line to its twin
    rect m1 [expr {$MP(x) - 1.43}] [expr {$MP(y) - 0.2}] [expr {$MP(x) - 1.12}] [expr {$MP(y) + 0.2}]
    rect m2 [expr {$MP(x) + 1.09}] [expr {$MP(y) - 0.145}] $mid [expr {$MP(y) + 0.145}]

    # Take the pull-down's middle source on Metal3 to the shared ring line
    via 2 $MN(x) [expr {$MN(y) - 0.5}]
    hwire m3 $MN(x) $mid [expr {$MN(y) - 0.5}]

    # Drop the output drains onto the output bus
    set x [expr {$MON(x) - 0.415}]
    stack $x $MON(y) 2 4
    vwire m4 $x $MON(y) $bus(out)
    via 3 $x $bus(out)
    set x [expr {$MOP(x) - 0.415}]
    set y [expr {$MOP(y) - 0.5}]
    stack $x $y 2 4
    vwire m4 $x $y $bus(out)
    via 3 $x $bus(out)
    hwire m3 [expr {$MOP(x) - 0.615}] [expr {$MON(x) - 0.215}] $bus(out) 0.4

    # Drop the pull-down drains onto the own node's bus
    foreach offset {-0.83 0.83} {
        set x [expr {$MN(x) + $offset}]
        set y [expr {$MN(y) + 0.5}]
        stack $x $y 2 4
        vwire m4 $x $y $bus($own)
        via 3 $x $bus($own)
    }

    # Move the latch drain's stack outward on Metal2, clear of the long gate pads
    set x [expr {$MP(x) - 1.4}]
    rect m2 [expr {$MP(x) - 1.6}] [expr {$MP(y) - 0.145}] [expr {$MP(x) - 1.09}] [expr {$MP(y) + 0.145}]
    stack $x $MP(y) 2 4
    vwire m4 $x $MP(y) $bus($own)
    via 3 $x $bus($own)

    # Run the inverter gates and the latch gate on Metal2 to their buses
    vwire m2 $MON(x) [expr {$MON(y) + 0.575}] $bus($own) 0.23
    via 2 $MON(x) $bus($own)
    vwire m2 $MOP(x) [expr {$MOP(y) - 1.075}] $bus($own) 0.23
    via 2 $MOP(x) $bus($own)
    vwire m2 $MP(x) [expr {$MP(y) - 0.225}] $bus($other) 0.23
    via 2 $MP(x) $bus($other)

    # Run both pull-down gates down to the drive bus, which joins the two fingers
    foreach offset {-0.415 0.415} {
        set x [expr {$MN(x) + $offset}]
        vwire m2 $x [expr {$MN(y) - 1.075}] $bus($drive) 0.23
        via 2 $x $bus($drive)
    }

    # Stretch the unused gate pads over the rings to the Metal2 minimum area (M2.d)
    foreach offset {-0.415 0.415} {
        set x [expr {$MN(x) + $offset}]
        vwire m2 $x [expr {$MN(y) + 1.075}] [expr {$MN(y) + 1.8}] 0.23
    }
    vwire m2 $MON(x) [expr {$MON(y) - 0.575}] [expr {$MON(y) - 1.275}] 0.23
    vwire m2 $MOP(x) [expr {$MOP(y) + 1.075}] [expr {$MOP(y) + 1.775}] 0.23
}

puts "lvl_shift: low-voltage inverter"

# Place the inverter in its own row, the NMOS on side A and the PMOS on side B in a vddl well
# The NMOS strips carry no Metal2, since on a 0.5 um strip it would come within 0.12 um of the gate pads.
# Its drain leaves on Metal1 across the left ring side, which has neither contacts nor metal.
set side A
device MLN $lvX $yL 0.765 0.84 sg13_lv_nmos w 0.5 l 0.13 nf 1 guard 1 viasrc 0 viadrn 0 glc 0 full_metal 0
rect m1 [expr {$lvX + 0.25}] [expr {$yL - 0.13}] [expr {$lvX + 0.845}] [expr {$yL + 0.13}]
set x [expr {$lvX - 1.15}]
rect m1 $x [expr {$yL - 0.13}] [expr {$lvX - 0.25}] [expr {$yL + 0.13}]
stack $x $yL 1 4
vwire m4 $x $yL $bus(inb_l)
via 3 $x $bus(inb_l)
vwire m2 $lvX [expr {$yL + 0.325}] $bus(in_l) 0.2
via 2 $lvX $bus(in_l)
vwire m2 $lvX [expr {$yL - 0.325}] [expr {$yL - 1.075}] 0.2

# Place the PMOS mirrored, its drain stack moved outward on Metal2 clear of the gate pads
set side B
device MLP $lvX $yL 0.765 1.09 sg13_lv_pmos w 1 l 0.13 nf 1 guard 1
rect m1 [expr {$lvX + 0.25}] [expr {$yL - 0.3}] [expr {$lvX + 0.845}] [expr {$yL + 0.3}]
set x [expr {$lvX - 0.6}]
rect m2 [expr {$lvX - 0.8}] [expr {$yL - 0.2}] [expr {$lvX - 0.155}] [expr {$yL + 0.2}]
stack $x $yL 2 4
vwire m4 $x $yL $bus(inb_l)
via 3 $x $bus(inb_l)
vwire m2 $lvX [expr {$yL + 0.575}] $bus(in_l) 0.2
via 2 $lvX $bus(in_l)
vwire m2 $lvX [expr {$yL - 0.575}] [expr {$yL - 1.325}] 0.2
set side A

# Tie the inverter NMOS ring to the pull-down ring
vwire m1 [expr {$lvX + 0.3}] [expr {$yL + 0.76}] [expr {$yNb + 0.08}]

puts "lvl_shift: buses and labels"

# Run the buses across both sides
set reach 0.2
hwire m3 [expr {$MOP(x) - $reach}] [expr {2 * $mid - $MP(x) + $reach}] $bus(x) 0.4
hwire m3 [expr {$MP(x) - $reach}] [expr {2 * $mid - $MOP(x) + $reach}] $bus(y) 0.4
hwire m3 [expr {$lvX - $reach}] [expr {2 * $mid - $lvX + $reach}] $bus(in_l) 0.4
hwire m3 [expr {$lvX - 1.15 - $reach}] [expr {2 * $mid - $lvX + 0.6 + $reach}] $bus(inb_l) 0.4

# Tap the pull-down sources on the shared ring line
ringdrop $mid [expr {$MN(y) - 0.5}]

# Label a port on metal, numbered in the schematic order
set order {in_l out outb vddl vdda vssa}
proc pin {net layer x y} {
    global order
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $net c $layer
    if {$net in $order} {
        select area label
        port make [expr {[lsearch $order $net] + 1}]
        select clear
    }
}

pin in_l m3 $mid $bus(in_l)
pin out m3 [expr {$MON(x) - 0.415}] $bus(out)
pin outb m3 [expr {2 * $mid - $MON(x) + 0.415}] $bus(out)
pin inb_l m3 $mid $bus(inb_l)
pin x m3 $mid $bus(x)
pin y m3 $mid $bus(y)

# Label the supplies on the rings: vddl on the inverter PMOS, vdda and vssa at the centre line
set x [expr {2 * $mid - $lvX}]
rect m1 [expr {$x - 0.08}] [expr {$yL - 1.17}] [expr {$x + 0.08}] [expr {$yL - 1.01}]
pin vddl m1 $x [expr {$yL - 1.09}]
rect m1 [expr {$mid - 0.08}] [expr {$yPb + 1.4}] [expr {$mid + 0.08}] [expr {$yPb + 1.56}]
pin vdda m1 $mid [expr {$yPb + 1.48}]
rect m1 [expr {$mid - 0.08}] [expr {$yNb - 0.08}] [expr {$mid + 0.08}] [expr {$yNb + 0.08}]
pin vssa m1 $mid $yNb

puts "lvl_shift: write"
select top cell
puts "lvl_shift: bounding box [box values]"
writeall force
gds write lvl_shift
puts "lvl_shift: done"
quit -noprompt
