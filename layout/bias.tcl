# Bias network layout

drc off
puts "bias: start"
load bias
box 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Paint the cut last, since a pad painted over a via would replace it.
# TopVia1 (via5) gets the pads that TM1 needs for its width rule.
proc via {level x y} {
    set lower m$level
    set upper m[expr {$level + 1}]
    switch $level {
        1 {square m1 $x $y 0.4; square m2 $x $y 0.4; square via1 $x $y 0.26}
        5 {square m5 $x $y 0.62; square m6 $x $y 1.64; square via5 $x $y 0.62}
        default {square $lower $x $y 0.4; square $upper $x $y 0.4; square via$level $x $y 0.26}
    }
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {via $level $x $y}
}

# Place a kit device by its centre; the generator puts the lower left of its boundary at the box.
proc device {name cx cy hw hh gen args} {
    load bias
    set x [expr {$cx - $hw}]
    set y [expr {$cy - $hh}]
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::$gen $name {*}$args
    load bias
}

# Keep every M4 column apart from the others, and stop on a clash rather than short two nets.
set columns {}
proc column {net x y1 y2} {
    global columns
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    foreach {other ox oy1 oy2} $columns {
        if {$other ne $net && abs($ox - $x) < 0.6 && $y1 < $oy2 + 0.5 && $oy1 < $y2 + 0.5} {
            error "column $net at $x clashes with $other at $ox"
        }
    }
    lappend columns $net $x $y1 $y2
    vwire m4 $x $y1 $y2 0.3
}

# Find the free column nearest to x within lo and hi
proc freecolumn {net x y1 y2 lo hi} {
    global columns
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    for {set step 0} {$step < 400} {incr step} {
        foreach sign {1 -1} {
            set c [expr {$x + $sign * $step * 0.05}]
            if {$c < $lo || $c > $hi} continue
            set free 1
            foreach {other ox oy1 oy2} $columns {
                if {$other ne $net && abs($ox - $c) < 0.75 && $y1 < $oy2 + 0.5 && $oy1 < $y2 + 0.5} {set free 0; break}
            }
            if {$free} {return $c}
        }
    }
    error "no free column for $net near $x"
}

# Set the stack of the 1u/14u mirror units with a dummy at each end, common-centroid about M1
# At 14 um vbcn lowers the OTA's window and still leaves its mirror 0.11 V over Vdsat at ff_70C.
set unitLength 14
set unitHalf [expr {$unitLength / 2.0 + 0.7}]
set stackX [expr {5.3 + $unitHalf}]
set stackY0 24.2
set stackPitch 3.2
set units {dummy vssa M0a ref_drain M2 sink_s M1 sink_p M2b sink_s M0b ref_drain dummy vssa}
set last [expr {[llength $units] / 2 - 1}]
set stackTop [expr {$stackY0 + $last * $stackPitch}]

# Set the channel buses between the PMOS and NMOS rows, one M3 track per net
# Nets of the NMOS row lie low, nets of both rows in the middle and nets of the PMOS row high,
# so that columns from the two rows rarely meet.
set nets {vssa ibias ref_drain sink_p sink_s vbcn ref_tap cascode_tap vref vbcp high_tap low_tap vth vtl vctr
          centre_select centre_tap half_centre_tap pdb pd gate_p gate_s ref_inject test_inject mid_tap selected_tap
          hg hgb vdda hold_p hold_s vbp vbsf ref_top test_top}
set channelBottom [expr {$stackTop + 2.8}]
set pitch 0.7
set y $channelBottom
foreach net $nets {
    set bus($net) $y
    set busLo($net) 1e9
    set busHi($net) -1e9
    set y [expr {$y + $pitch}]
}
set channelTop [expr {$y - $pitch}]

# Drop a terminal at x y onto its bus with a via stack from the given metal and an M4 column
proc drop {net x y from} {
    global bus busLo busHi
    if {$from < 4} {stack $x $y $from 4}
    column $net $x $y $bus($net)
    via 3 $x $bus($net)
    if {$x < $busLo($net)} {set busLo($net) $x}
    if {$x > $busHi($net)} {set busHi($net) $x}
}

# Take a gate from its strip, moving it clear of the source and drain on a short gate
proc gate {net cx cy gy dir l} {
    if {$l >= 1} {
        drop $net $cx $gy 2
        return
    }
    set h [expr {$l / 2.0 - 0.11}]
    set y [expr {$gy + $dir * 0.9}]
    # Widen the unused strip on the far side, which alone misses the Metal2 area rule
    set far [expr {2 * $cy - $gy}]
    rect m2 [expr {$cx - $h}] $far [expr {$cx + $h}] [expr {$far - $dir * 0.45}]
    rect m2 [expr {$cx - $h}] $gy [expr {$cx + $h}] $y
    rect m2 [expr {$cx - $h}] [expr {$y - 0.2}] [expr {$cx + 0.55}] [expr {$y + 0.2}]
    drop $net [expr {$cx + 0.35}] $y 2
}

puts "bias: NMOS row"

set escape {ref_drain 1.2 sink_p 2.1 sink_s 3.0}
set k 0
foreach {name drain} $units {
    set y [expr {$stackY0 + $k * $stackPitch}]
    set cellName [expr {$name eq "dummy" ? "Dn$k" : $name}]
    device $cellName $stackX $y $unitHalf 1.09 sg13_hv_nmos w 1 l $unitLength nf 1 guard 1
    set dx [expr {$stackX - $unitLength / 2.0 - 0.19}]
    set sx [expr {$stackX + $unitLength / 2.0 + 0.19}]
    # Tie the source to the ring
    rect m1 [expr {$sx - 0.15}] [expr {$y - 0.3}] [expr {$stackX + $unitHalf + 0.08}] [expr {$y + 0.3}]
    if {$name eq "dummy"} {
        rect m1 [expr {$stackX - $unitHalf - 0.08}] [expr {$y - 0.3}] [expr {$dx + 0.15}] [expr {$y + 0.3}]
        rect m1 [expr {$stackX + 2.0}] [expr {$y + 0.6}] [expr {$stackX + 2.4}] [expr {$y + 1.1}]
    } else {
        set ex [dict get $escape $drain]
        via 2 $dx $y
        hwire m3 $ex $dx $y
        via 3 $ex $y
        via 2 $stackX [expr {$y + 0.72}]
    }
    incr k
}
foreach x [list [expr {$stackX - $unitHalf}] [expr {$stackX + $unitHalf}]] {
    rect m1 [expr {$x - 0.08}] $stackY0 [expr {$x + 0.08}] $stackTop
}
set gateTop [expr {$stackY0 + ($last - 1) * $stackPitch + 0.72}]
vwire m3 $stackX [expr {$stackY0 + $stackPitch + 0.72}] $gateTop
drop vbcn $stackX $gateTop 3
foreach {drain ex} $escape {
    set top 0
    set k 0
    foreach {name net} $units {
        if {$net eq $drain} {set top [expr {$stackY0 + $k * $stackPitch}]}
        incr k
    }
    set bottom $top
    set k 0
    foreach {name net} $units {
        if {$net eq $drain} {set bottom [expr {min($bottom, $stackY0 + $k * $stackPitch)}]}
        incr k
    }
    column $drain $ex $bottom $top
    drop $drain $ex $top 4
}

# Place the NMOS switches in a line level with the top unit
# Mgh and Mgm pass high_tap or mid_tap on to the vth hold switch, with Mph and Mpm in the PMOS row.
# Mgc and Mgk pass centre_tap or half_centre_tap on to vctr through Mhv, which opens in power-down, at 1u/1u
# like the vth pair, since they carry no static current.
set switchesN {
    Minvn 0.5 pdb pd vssa
    Min 1 ibias pdb ref_drain
    Mdn 1 ref_drain pdb vbcn
    Ms1 1 gate_p pdb sink_p
    Ms2 1 gate_s pdb sink_s
    Msr 1 ref_inject pdb ref_tap
    Mhr 1 ref_tap pdb vref
    Mhc 1 cascode_tap pdb vbcp
    Mst 1 test_inject pdb high_tap
    Mgh 1 high_tap hgb selected_tap
    Mgm 1 mid_tap hg selected_tap
    Mgc 1 centre_tap hgb centre_select
    Mgk 1 half_centre_tap hg centre_select
    Mht 1 selected_tap pdb vth
    Mhl 1 low_tap pdb vtl
    Mhv 1 centre_select pdb vctr
}
set rowY $stackTop
set x [expr {$stackX + $unitHalf}]
set first 1
foreach {name l drain gate source} $switchesN {
    set hw [expr {$l / 2.0 + 0.7}]
    set cx [expr {$x + 1.0 + $hw}]
    device $name $cx $rowY $hw 1.09 sg13_hv_nmos w 1 l $l nf 1 guard 1
    set dx [expr {$cx - $l / 2.0 - 0.19}]
    set sx [expr {$cx + $l / 2.0 + 0.19}]
    # Bridge the rings and tap the first gap to vssa
    rect m1 [expr {$x - 0.08}] [expr {$rowY - 0.3}] [expr {$cx - $hw + 0.08}] [expr {$rowY + 0.3}]
    if {$first} {
        set gap [expr {($x + $cx - $hw) / 2.0}]
        set first 0
    }
    drop $drain $dx $rowY 2
    gate $gate $cx $rowY [expr {$rowY + 0.72}] 1 $l
    if {$source eq "vssa"} {
        rect m1 [expr {$sx - 0.15}] [expr {$rowY - 0.3}] [expr {$cx + $hw + 0.08}] [expr {$rowY + 0.3}]
    } else {
        drop $source $sx $rowY 2
    }
    set x [expr {$cx + $hw}]
}
set rowBRight $x
stack $gap $rowY 1 2
drop vssa $gap $rowY 2

puts "bias: PMOS row"

# Place the PMOS row above the channel, with Mir and Mit on either side of Mp0 between two dummies
set rowAY [expr {$channelTop + 3.2}]
set devicesP {
    Minvp 2 0.5 pdb pd vdda
    Mdp 1 1 gate_p pd hold_p
    Mhp 1 1 vbp pd hold_p
    Mup 1 1 vbp pdb vdda
    Dp0 2 8 vdda vdda vdda
    Mir 2 8 ref_inject hold_p vdda
    Mp0 2 4 gate_p hold_p vdda
    Mit 2 8 test_inject hold_p vdda
    Dp1 2 8 vdda vdda vdda
    Mp1 2 4 gate_s hold_s vdda
    Mp1b 2 4 gate_s hold_s vdda
    Mds 1 1 gate_s pd hold_s
    Mhs 1 1 vbsf pd hold_s
    Mus 1 1 vbsf pdb vdda
    Mtr 1 1 ref_top pd vdda
    Mtt 1 1 test_top pd vdda
    Mph 1 1 high_tap hg selected_tap
    Mpm 1 1 mid_tap hgb selected_tap
    Mpc 1 1 centre_tap hg centre_select
    Mpk 1 1 half_centre_tap hgb centre_select
}
set x 1.5
set first 1
foreach {name w l drain gate source} $devicesP {
    set hw [expr {$l / 2.0 + 0.7}]
    set hh [expr {$w / 2.0 + 0.59}]
    set cx [expr {$x + 1.0 + $hw}]
    device $name $cx $rowAY $hw $hh sg13_hv_pmos w $w l $l nf 1 guard 1
    set dx [expr {$cx - $l / 2.0 - 0.19}]
    set sx [expr {$cx + $l / 2.0 + 0.19}]
    set gy [expr {$rowAY - $w / 2.0 - 0.22}]
    if {!$first} {
        rect m1 [expr {$x - 0.08}] [expr {$rowAY - 0.3}] [expr {$cx - $hw + 0.08}] [expr {$rowAY + 0.3}]
    }
    if {$name eq "Dp0"} {set tapX [expr {$x + 0.5}]}
    if {$drain eq "vdda"} {
        rect m1 [expr {$cx - $hw - 0.08}] [expr {$rowAY - 0.3}] [expr {$dx + 0.15}] [expr {$rowAY + 0.3}]
    } else {
        drop $drain $dx $rowAY 2
    }
    if {$gate eq "vdda"} {
        rect m1 [expr {$cx + 2.0}] [expr {$gy - 0.1}] [expr {$cx + 2.4}] [expr {$rowAY - $hh}]
    } else {
        gate $gate $cx $rowAY $gy -1 $l
    }
    if {$source eq "vdda"} {
        rect m1 [expr {$sx - 0.15}] [expr {$rowAY - 0.3}] [expr {$cx + $hw + 0.08}] [expr {$rowAY + 0.3}]
    } else {
        drop $source $sx $rowAY 2
    }
    set x [expr {$cx + $hw}]
    set first 0
}
set rowARight $x
# Tap the ring chain to vdda in the gap before the mirror
stack $tapX $rowAY 1 2
drop vdda $tapX $rowAY 2

puts "bias: capacitors"

# Place the held capacitors below the NMOS row, each with its top plate tab and bottom plate tab
set caps {Cn 12.8 vbcn vssa Cp 12.8 hold_p vdda Cs 12.8 hold_s vdda Cr 12.8 vref vssa Ct 9.05 vth vssa Cl 9.05 vtl vssa}
set capTop 19.6
set tabY [expr {$capTop + 1.5}]
set x 1.0
foreach {name size top bottom} $caps {
    set h [expr {$size / 2.0 + 0.6}]
    set cx [expr {$x + $h}]
    set cy [expr {$capTop - $h}]
    device $name $cx $cy $h $h cap_cmim w $size l $size
    set tx [freecolumn $top [expr {$cx - 2.5}] $tabY $bus($top) [expr {$cx - $h + 1.0}] [expr {$cx + $h - 1.0}]]
    rect m6 [expr {$tx - 0.85}] [expr {$cy}] [expr {$tx + 0.85}] [expr {$tabY + 0.82}]
    via 5 $tx $tabY
    via 4 $tx $tabY
    column $top $tx $tabY $bus($top)
    via 3 $tx $bus($top)
    if {$tx < $busLo($top)} {set busLo($top) $tx}
    if {$tx > $busHi($top)} {set busHi($top) $tx}
    set bx [freecolumn $bottom [expr {$cx + 3.0}] $tabY $bus($bottom) [expr {$tx + 2.2}] [expr {$cx + $h - 0.4}]]
    rect m5 [expr {$bx - 0.31}] [expr {$capTop - 0.5}] [expr {$bx + 0.31}] [expr {$tabY + 0.31}]
    via 4 $bx $tabY
    column $bottom $bx $tabY $bus($bottom)
    via 3 $bx $bus($bottom)
    if {$bx < $busLo($bottom)} {set busLo($bottom) $bx}
    if {$bx > $busHi($bottom)} {set busHi($bottom) $bx}
    set x [expr {$cx + $h + 1.2}]
}

puts "bias: ladders"

# Fold a ladder into one row of rhigh units, each resistor's units joined on a track of its own
# Each end of a resistor gets a track of its own that runs to the free column nearest columnX.
set implants {}
set unitCount 0
proc ladder {x0 y order lengths ends tracks columnX} {
    global bus implants unitCount
    set extent 0
    set p 0
    foreach name $order {
        set length [dict get $lengths $name]
        device R$unitCount [expr {$x0 + $p}] $y 0.25 [expr {$length / 2.0 + 0.43}] rhigh w 0.5 l $length guard 0 bar 0
        set head($p) [expr {$length / 2.0 + 0.28}]
        set extent [expr {max($extent, $length / 2.0)}]
        lappend units($name) $p
        incr unitCount
        incr p
    }
    set reach [expr {round(($extent + 0.635) * 200) / 200.0}]
    lappend implants [expr {$x0 - 0.45}] [expr {$y - $reach}] [expr {$x0 + $p - 0.55}] [expr {$y + $reach}]

    # Link the units, with side 1 on top
    set endPoints {}
    dict for {name pair} $ends {
        set list $units($name)
        set offset [expr {$extent + 1.02 + [dict get $tracks $name] * 0.7}]
        set side -1
        foreach a [lrange $list 0 end-1] b [lrange $list 1 end] {
            set t [expr {$y + $side * $offset}]
            foreach q [list $a $b] {
                vwire m2 [expr {$x0 + $q}] [expr {$y + $side * $head($q)}] $t 0.3
                via 2 [expr {$x0 + $q}] $t
            }
            hwire m3 [expr {$x0 + $a}] [expr {$x0 + $b}] $t 0.3
            set side [expr {-$side}]
        }
        lappend endPoints [lindex $pair 0] [lindex $list 0] 1 [lindex $pair 1] [lindex $list end] $side
    }

    # Take the ends out beyond the link tracks
    set next(1) [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1}]
    set next(-1) $next(1)
    foreach {net p side} $endPoints {
        set x [expr {$x0 + $p}]
        set t [expr {$y + $side * ($extent + 1.02 + $next($side) * 0.7)}]
        incr next($side)
        vwire m2 $x [expr {$y + $side * $head($p)}] $t 0.3
        via 2 $x $t
        set cx [freecolumn $net $columnX $t $bus($net) $columnX 200]
        hwire m3 $x $cx $t 0.3
        via 3 $cx $t
        drop $net $cx $t 4
    }
}

# Draw Rt1, Rt3 and the reference ladder in one row above the PMOS row
# Rt3's six units are spread evenly among Rt1's, so that both centroids sit at the middle of the test
# units. Rt1 keeps its full 1148 um in units 0.23 um longer.
set order {}
for {set p 0} {$p < 37} {incr p} {lappend order [expr {$p % 6 == 3 ? "Rt3" : "Rt1"}]}
foreach {name count} {Rr1 31 Rr2 2 Rr3 10} {
    for {set i 0} {$i < $count} {incr i} {lappend order $name}
}
set resBottomTracks 4
set resY [expr {$rowAY + 3.0 + ($resBottomTracks + 1) * 0.7 + 18.9}]
ladder 2.0 $resY $order {Rt1 37.032 Rt3 36.8 Rr1 37.032 Rr2 27.5 Rr3 34.9} \
    {Rt1 {test_top high_tap} Rt3 {low_tap vssa} Rr1 {ref_top ref_tap} Rr2 {ref_tap cascode_tap} Rr3 {cascode_tap vssa}} \
    {Rt1 0 Rt3 1 Rr1 0 Rr2 1 Rr3 2} [expr {$rowARight + 1.2}]

# Draw the step resistor Rt2 as one row of 40 units of 4.6 um under the NMOS switches
# Rt2a, Rt2c, Rt2b and Rt2d take 11, 9, 5 and 15 units, so every tap is an exact ratio of units. The parts
# are interleaved so that each centroid lies within 0.3 units of the row's middle and the two halves
# about mid_tap share it exactly, which keeps the taps in ratio under a gradient. The row is drawn after the
# capacitors, so that its columns find room among theirs.
set order {}
foreach part {d a c d b a d c d a c d a b d c a d b a c d d a c d b a d c a d c d a b d c a d} {
    lappend order Rt2$part
}
set stepX [expr {$stackX + $unitHalf + 2.0}]
ladder $stepX [expr {$stackTop - 11.0}] $order {Rt2a 4.6 Rt2c 4.6 Rt2b 4.6 Rt2d 4.6} \
    {Rt2a {high_tap centre_tap} Rt2c {centre_tap mid_tap} Rt2b {mid_tap half_centre_tap} Rt2d {half_centre_tap low_tap}} \
    {Rt2a 0 Rt2c 1 Rt2b 2 Rt2d 3} [expr {$stepX + 40.2}]

puts "bias: buses and labels"

# Label a port on metal, numbered in the schematic order
set order {ibias pd hg hgb vbp vbcp vbcn vbsf vref vth vtl vctr vdda vssa}
proc pin {net layer x y} {
    global order
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $net c $layer
    select area label
    port make [expr {[lsearch $order $net] + 1}]
    select clear
}

# Draw each bus across its columns and label the ports at their left ends
foreach net $nets {
    set lo $busLo($net)
    set hi $busHi($net)
    if {$net in $order} {set lo 0.5}
    if {$lo > $hi} {error "bus $net has no terminal"}
    set width [expr {$net in {vdda vssa} ? 0.4 : 0.3}]
    hwire m3 [expr {$lo - 0.2}] [expr {$hi + 0.2}] $bus($net) $width
    if {$net in $order} {pin $net m3 0.6 $bus($net)}
}

puts "bias: write"
select top cell
puts "bias: bounding box [box values]"
writeall force
gds write bias

# Add pSD, nSD and EXTBlock over each ladder row, which Magic leaves out of an rhigh's GDS.
puts "bias: rhigh implant layers"
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set marks {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
values = [round(float(v) * 1000) for v in sys.argv[2:]]
for x1, y1, x2, y2 in zip(*[iter(values)] * 4):
    for layer in (14, 7, 111):
        top.shapes(layout.layer(layer, 0)).insert(db.Box(x1, y1, x2, y2))
layout.write(sys.argv[1])
}
exec $python -c $marks bias.gds {*}$implants
puts "bias: done"
quit -noprompt
