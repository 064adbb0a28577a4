# CDS sample cell layout

drc off
puts "cds_sample: start"
load cds_sample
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
proc via {level x y} {
    set lower m$level
    set upper m[expr {$level + 1}]
    switch $level {
        5 {square m5 $x $y 0.62; square m6 $x $y 1.64; square via5 $x $y 0.62}
        default {square $lower $x $y 0.4; square $upper $x $y 0.4; square via$level $x $y 0.26}
    }
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {via $level $x $y}
}

# Tap a guard ring on M1 and M2, and take it on M2 to a via up to M3.
# The pads are narrow across the 0.16 um ring line to keep clear of the device inside.
proc ringtap {x y dir {dx 0} {dy 0}} {
    if {$dir eq "v"} {set w 0.3; set h 0.4} else {set w 0.4; set h 0.3}
    foreach layer {m1 m2} {
        rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    }
    square via1 $x $y 0.26
    if {$dx != 0} {hwire m2 $x [expr {$x + $dx}] $y}
    if {$dy != 0} {vwire m2 $x $y [expr {$y + $dy}]}
    via 2 [expr {$x + $dx}] [expr {$y + $dy}]
}

# Place a kit device by its centre; (ox, oy) is the generator's origin measured from that centre.
proc device {name cx cy ox oy gen args} {
    load cds_sample
    box [format %.3fum [expr {$cx - $ox}]] [format %.3fum [expr {$cy - $oy}]] \
        [format %.3fum [expr {$cx - $ox}]] [format %.3fum [expr {$cy - $oy}]]
    magic::gencell sg13g2::$gen $name {*}$args
    load cds_sample
}

# Take a small device's terminal out on M2 to a via up to M3.
# Drain and source run sideways across the ring, the gate runs up across it.
proc lead {x y tx ty} {
    if {$ty == $y} {hwire m2 $x $tx $y 0.2} else {vwire m2 $x $y $ty 0.2}
    via 2 $tx $ty
}

puts "cds_sample: devices"

# Set the device centres (um)
set Fx 10.04;  set Fy 8.36
set Cx 26.12;  set Cy 8.36
set Lx 52.19;  set Ly 8.36
set Rx 36.86;  set Ry 13.11
set row 20.6
set MPLx 2.47; set MBx 6.8; set MSNx 9.4; set MSPx 12.4; set MPHx 15.8
set MKx 46.6;  set MPOx 50.74

# Set the vias between the switches
set xIn 5.3
set xMid 8.1
set xHoldSwitch 10.9
set xMidSwitch 13.4
set xHoldPullup 18.3

# Set the routing lanes
set yVbsf 1.9
set yVssa 6.0
set yCas 6.0
set yOut 10.0
set yVdda 17.3
set yHold 18.2
set yGate 22.2
set yMid 23.0
set yIn 24.4
set xHold 16.0
set xIsland 28.9
set xTie 3.27

# Place the follower, its cascode and its load in one row, each in a well of its own
device follower $Fx $Fy 9.27 7.59 sg13_hv_pmos w 14 l 4 nf 4 guard 1 conn_gates 1 viasrc 80 viadrn 80
device cascode $Cx $Cy 3.27 5.59 sg13_hv_pmos w 10 l 1 nf 4 guard 1 conn_gates 1 viasrc 80 viadrn 80
device load $Lx $Ly 7.7 7.59 sg13_hv_pmos w 14 l 14 nf 1 guard 1

# Place the hold resistor as ten straight 25 um segments, with no ring of its own
device rhold $Rx $Ry 4.66 12.93 rhigh w 0.5 l 25 nx 10 bar 0 guard 0 vias 0

# Place the switches and pull-ups in a row above the follower, the two sample switches side by side
# The 0.45 um switches get no ring, because a ring leaves too little Metal1 room around their pads.
# The NMOS share a substrate tap and the PMOS switch sits in the hold pull-up's well.
device pulldown_in $MPLx $row 1.2 0.74 sg13_hv_pmos w 0.3 l 1 guard 1
device bypass $MBx $row 0.565 0.52 sg13_hv_nmos w 0.3 l 0.45 guard 0 viasrc 0 viadrn 0 viagate 0
device switch_n $MSNx $row 0.565 0.52 sg13_hv_nmos w 0.3 l 0.45 guard 0 viasrc 0 viadrn 0 viagate 0
device switch_p $MSPx $row 1.185 0.77 sg13_hv_pmos w 0.3 l 0.45 guard 0 viasrc 0 viadrn 0 viagate 0
device pullup_hold $MPHx $row 1.7 0.74 sg13_hv_pmos w 0.3 l 2 guard 1
device pullup_cas $MKx $row 0.95 0.84 sg13_hv_pmos w 0.5 l 0.5 guard 1
device pullup_out $MPOx $row 0.95 0.84 sg13_hv_pmos w 0.5 l 0.5 guard 1

# Place the hold capacitor over the follower row, bottom plate down on vssa
device hold_cap 13.485 13.485 13.485 13.485 cap_cmim w 25.77 l 25.77

puts "cds_sample: follower row wiring"

# Wire the follower: sources and well to out, drains to vssa and the bottom plate
hwire m3 [expr {$Fx - 8.76}] [expr {$Fx + 8.76}] $yVssa
foreach dx {-8.76 0 8.76} {via 2 [expr {$Fx + $dx}] $yVssa}
stack [expr {$Fx - 6.57}] $yVssa 3 5
hwire m3 [expr {$Fx - 4.38}] 49.2 $yOut
foreach dx {-4.38 4.38} {via 2 [expr {$Fx + $dx}] $yOut}

# Tie the follower's own well to out
ringtap [expr {$Fx + 9.27}] $yOut v 0.6

# Wire the cascode: drains to out, sources and well to cas, gate to vbsf
foreach dx {-2.76 0 2.76} {via 2 [expr {$Cx + $dx}] $yOut}
hwire m3 [expr {$Cx - 1.38}] [expr {$Lx - 7.19}] $yCas
foreach dx {-1.38 1.38} {via 2 [expr {$Cx + $dx}] $yCas}
ringtap [expr {$Cx + 3.27}] $yCas v 0.6
set x [expr {$Cx + 0.69}]
vwire m2 $x $yVbsf [expr {$Cy - 5.22}] 0.2
via 2 $x $yVbsf

# Wire the load: drain to cas, source and ring to vdda, gate to vbsf
via 2 [expr {$Lx - 7.19}] $yCas
rect m1 [expr {$Lx + 7.04}] [expr {$Ly - 0.15}] [expr {$Lx + 7.78}] [expr {$Ly + 0.15}]
set y [expr {$Ly - 7.22}]
via 2 $Lx $y
vwire m3 $Lx $y $yVbsf
hwire m3 [expr {$Cx + 0.69}] $Lx $yVbsf
set x [expr {$Lx + 7.19}]
via 2 $x [expr {$Ly + 6.54}]
vwire m3 $x [expr {$Ly + 6.54}] $yVdda

puts "cds_sample: hold resistor"

# Join the segments in series, bottom ends in pairs from the first and top ends from the second
set x0 [expr {$Rx - 4.41}]
proc seg {k} {global x0; return [expr {$x0 + 0.98 * $k}]}
set top [expr {$Ry + 12.78}]
set bottom [expr {$Ry - 12.78}]
foreach k {0 2 4 6 8} {
    rect m1 [expr {[seg $k] - 0.23}] [expr {$bottom - 0.145}] [expr {[seg [expr {$k + 1}]] + 0.23}] [expr {$bottom + 0.145}]
}
foreach k {1 3 5 7} {
    rect m1 [expr {[seg $k] - 0.23}] [expr {$top - 0.145}] [expr {[seg [expr {$k + 1}]] + 0.23}] [expr {$top + 0.145}]
}

# Take the first segment's top to mid and the last one's top to in
foreach k {0 9} y [list $yMid $yIn] {
    via 1 [seg $k] $top
    vwire m2 [seg $k] $y $top 0.2
    via 2 [seg $k] $y
}

puts "cds_sample: switch row wiring"

# Wire the pull-down on in: drain to the bottom plate, source to the bypass
# Its pads are widened toward the ring to meet the Metal1 area rule.
foreach dx {-0.94 0.54} {rect m1 [expr {$MPLx + $dx}] [expr {$row - 0.115}] [expr {$MPLx + $dx + 0.4}] [expr {$row + 0.115}]}
lead [expr {$MPLx - 0.69}] $row 0.75 $row
stack 0.75 $row 3 5
lead [expr {$MPLx + 0.69}] $row $xIn $row
rect m1 $xIn [expr {$row - 0.08}] [expr {$MBx - 0.285}] [expr {$row + 0.08}]
via 1 $xIn $row

# Wire mid from the bypass and both switches, and hold between the switches
rect m1 [expr {$MBx + 0.285}] [expr {$row - 0.08}] [expr {$MSNx - 0.285}] [expr {$row + 0.08}]
via 1 $xMid $row
rect m1 [expr {$MSNx + 0.285}] [expr {$row - 0.08}] [expr {$MSPx - 0.285}] [expr {$row + 0.08}]
stack $xHoldSwitch $row 1 4
rect m1 [expr {$MSPx + 0.285}] [expr {$row - 0.08}] $xMidSwitch [expr {$row + 0.08}]
via 1 $xMidSwitch $row

# Take the switch gates up to M3, and widen their lower gate pads for the area rule
foreach x [list $MBx $MSNx $MSPx] {
    rect m1 [expr {$x - 0.205}] [expr {$row + 0.29}] [expr {$x + 0.205}] $yGate
    stack $x $yGate 1 3
    rect m1 [expr {$x - 0.205}] [expr {$row - 0.6}] [expr {$x + 0.205}] [expr {$row - 0.29}]
}

# Tie the substrate under the NMOS switches to the bottom plate
set y [expr {$row - 1.0}]
foreach {layer h} {m1 0.13 hvpsd 0.17 hvpsc 0.08} {
    rect $layer [expr {$MBx - 0.6}] [expr {$y - $h}] [expr {$MSNx + 0.6}] [expr {$y + $h}]
}
stack $xMid $y 1 5

# Wire the hold pull-up: source and ring to vdda, drain to hold
rect m1 [expr {$MPHx - 1.78}] [expr {$row - 0.1}] [expr {$MPHx - 1.04}] [expr {$row + 0.1}]
rect m2 [expr {$MPHx - 1.65}] [expr {$row - 0.145}] [expr {$MPHx - 1.09}] [expr {$row + 0.145}]
rect m1 [expr {$MPHx + 1.04}] [expr {$row - 0.115}] [expr {$MPHx + 1.44}] [expr {$row + 0.115}]
lead [expr {$MPHx + 1.19}] $row $xHoldPullup $row
via 3 $xHoldPullup $row
foreach x [list $MPLx $MPHx] {lead $x [expr {$row + 0.37}] $x $yGate}

# Tie the pull-down's and the hold pull-up's rings to vdda
foreach x [list $xTie [expr {$MPHx + 1.3}]] {
    ringtap $x [expr {$row - 0.81}] h 0 -0.5
    vwire m3 $x [expr {$row - 1.31}] $yVdda
}

# Wire the pull-ups on cas and out, with their sources tied to their rings
lead [expr {$MKx - 0.44}] $row 45.0 $row
lead [expr {$MKx + 0.44}] $row 48.2 $row
lead [expr {$MPOx - 0.44}] $row 49.2 $row
lead [expr {$MPOx + 0.44}] $row 52.3 $row
foreach x [list $MKx $MPOx] {
    lead $x [expr {$row + 0.47}] $x $yGate
    rect m1 [expr {$x + 0.29}] [expr {$row - 0.1}] [expr {$x + 1.03}] [expr {$row + 0.1}]
    rect m2 [expr {$x - 0.14}] [expr {$row - 1.2}] [expr {$x + 0.14}] [expr {$row - 0.325}]
}
foreach x {48.2 52.3} {vwire m3 $x $yVdda $row}
foreach x {45.0 49.2} y [list $yCas $yOut] {
    via 3 $x $row
    vwire m4 $x $y $row
    via 3 $x $y
}

# Join hold from the switches, the pull-up and the follower gate on M4, and take it up to the top plate
vwire m4 $xHoldSwitch $yHold $row
vwire m4 $xHoldPullup $yHold $row
set y [expr {$Fy + 7.22}]
stack $xHold $y 2 4
vwire m4 $xHold $y $yHold
hwire m4 $xHoldSwitch $xIsland $yHold
via 4 $xIsland $yHold
via 5 $xIsland $yHold
rect m6 25.5 [expr {$yHold - 0.82}] [expr {$xIsland + 0.82}] [expr {$yHold + 0.82}]

# Run mid and in above the switch row to the resistor
foreach x [list $xMid $xMidSwitch] {
    vwire m2 $x $row $yMid 0.2
    via 2 $x $yMid
}
hwire m3 $xMid [seg 0] $yMid
vwire m3 $xIn $row $yIn
hwire m3 $xIn [seg 9] $yIn

# Run pdb on M4 over the switch row and on M3 across to the pull-ups
foreach x [list $MPLx $MPHx] {via 3 $x $yGate}
hwire m4 $MPLx $MPHx $yGate
hwire m3 $MPHx $MPOx $yGate

# Run vdda between the follower row and the switch row
hwire m3 $xTie [expr {$Lx + 7.19}] $yVdda

puts "cds_sample: labels"

# Label a port on metal, numbered in the schematic order
set order {in out sh shb vbsf pdb rst vdda vssa}
proc pin {net layer x y} {
    global order
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $net c $layer
    select area label
    port make [expr {[lsearch $order $net] + 1}]
    select clear
}

foreach {net layer x y} [list in m3 35.0 $yIn out m3 35.0 $yOut sh m3 $MSNx $yGate shb m3 $MSPx $yGate \
                              vbsf m3 35.0 $yVbsf pdb m3 35.0 $yGate rst m3 $MBx $yGate \
                              vdda m3 35.0 $yVdda vssa m3 [expr {$Fx - 6.57}] $yVssa] {
    pin $net $layer $x $y
}

# Name the inner nets as the schematic does
foreach {net layer x y} [list hold m4 22.0 $yHold mid m3 20.0 $yMid cas m3 35.0 $yCas] {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $net c $layer
}

puts "cds_sample: write"
select top cell
puts "cds_sample: bounding box [box values]"
writeall force
gds write cds_sample

# Add the EXTBlock (111/0) and nSD (7/0) layers that Magic leaves off rhigh, each equal to the resistor's pSD.
puts "cds_sample: rhigh layers"
set python python3
if {[info exists ::env(PYTHON_EXE)]} {set python $::env(PYTHON_EXE)}
exec $python - cds_sample.gds << {
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
psd = layout.layer(14, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rhigh"):
        region = db.Region(cell.shapes(psd))
        for layer, datatype in ((7, 0), (111, 0)):
            cell.shapes(layout.layer(layer, datatype)).insert(region)
        print(f"{cell.name}: nSD and EXTBlock added")
layout.write(sys.argv[1])
}
puts "cds_sample: done"
quit -noprompt
