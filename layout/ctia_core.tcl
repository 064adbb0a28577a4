# Dual CTIA core layout

drc off
puts "ctia_core: start"
load ctia_core
box 0 0 0 0

# Draw side A in place and side B mirrored about the centre column of the capacitor array.
set mid 39.6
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
# TopVia1 (via5) and TopVia2 (via6) get the pads that TM1 and TM2 need for their width rules.
proc via {level x y} {
    set lower m$level
    set upper m[expr {$level + 1}]
    switch $level {
        5 {square m5 $x $y 0.62; square m6 $x $y 1.64; square via5 $x $y 0.62}
        6 {square m6 $x $y 1.9; square m7 $x $y 2.0; square via6 $x $y 1.9}
        default {square $lower $x $y 0.4; square $upper $x $y 0.4; square via$level $x $y 0.26}
    }
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {via $level $x $y}
}

# Tap a guard ring: the pads are narrow across the 0.16 um ring line to keep clear of the device inside.
proc ringtap {x y dir} {
    if {$dir eq "v"} {set w 0.3; set h 0.4} else {set w 0.4; set h 0.3}
    foreach layer {m1 m2} {
        rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    }
    square via1 $x $y 0.26
    via 2 $x $y
}

# Place a kit device by its centre; the generator puts the lower left of its boundary at the box.
proc device {name cx cy hw hh gen args} {
    load ctia_core
    set x [expr {[X $cx] - $hw}]
    set y [expr {$cy - $hh}]
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::$gen $name {*}$args
    load ctia_core
}

# Set the device centres (um)
set Tx 11.27;  set Ty 4.59
set Px 11.27;  set Py 14.09
set C3x 8.88;  set C4x 13.66; set Cy 23.77
set Nx 29.93;  set Ny 6.59
set N5x 26.54; set N6x 33.32; set N56y 17.77
set Sx 21.0;   set Sy 27.4
set CCx 28.7;  set CCy 11.7

# Set the vertical wires that leave the OTA
set inTrunk 11.27
set outTrunk 31.5
set vbcpDrop 4.0
set vbcnDrop 37.3
set ccTap 19.3
set ccTop 23.3
set bridge 25.0

# Set the OTA guard ring centre line
set ringL 0.25; set ringR 38.0; set ringB 0.25; set ringT 31.0

# Set the channel between the OTA and the array
set yOut 32.2
set yFar 32.9
set yJoin 34.8

# Set the gain switch block left of the array: the switch pair, then the drivers' NMOS, PMOS
# pair and NMOS upward in one column
set swX 6.6;  set swY 33.8
set drvX 5.2
set drvS [expr {$swY + 3.4}]
set drvPS [expr {$drvS + 1.09 + 2.3 + 0.74}]
set drvPR [expr {$drvPS + 1.48}]
set drvR [expr {$drvPR + 0.74 + 2.3 + 1.09}]
set gateY [expr {$swY + 1.55}]
set hgbTap [expr {$drvS + 2.2}]
set hgTap [expr {$drvPR + 1.89}]

# Set the rails that rise from the buses into the block, and the columns of the two switch gates
set vrefRise 0.8
set vddaRise 1.6
set vssaRise 2.4
set shuntRise 3.8
set seriesRise 7.4
set hgbDrop [expr {$drvX - 0.5}]
set hgDrop [expr {$drvX + 0.5}]

# Set the capacitor array grid: columns 0 to 5 on side A, column 6 on the centre line
set pitch 4.64
# A 2.79 um unit holds 12.12 fF, and the array's own wiring and fringe bring each Cf to 100 fF.
set unit 2.79
set unitHalf [expr {$unit / 2 + 0.6}]
set ctestStrap 1.78
set col0 [expr {$mid - 6 * $pitch}]
set arrayBottom 36.8
set row0 [expr {$arrayBottom + $unitHalf}]
proc cx {c} {global col0 pitch; return [expr {$col0 + $c * $pitch}]}
proc ry {r} {global row0 pitch; return [expr {$row0 + $r * $pitch}]}
set arrayTop [expr {[ry 5] + $unitHalf}]

# Set the gain buses above the array
set topBuses [list hg [expr {$arrayTop + 0.7}] 0.4 hgb [expr {$arrayTop + 1.5}] 0.4]
foreach {net y width} $topBuses {set bus($net) $y}

# Set the bias and supply buses below the OTAs
set buses {vbp -1.0 0.4 vbcp -2.0 0.4 vbcn -3.0 0.4 vref -4.0 0.4 rst -5.0 0.4 vdda -6.3 0.8 vssa -7.7 0.8}
foreach {net y width} $buses {set bus($net) $y}

# Locate the pair's diffusion d(k) and gate g(k), counted from its left end
set d0 [expr {$Px - 7.14}]
set g0 [expr {$Px - 5.95}]
proc d {k} {global d0; return [expr {$d0 + 2.38 * $k}]}
proc g {k} {global g0; return [expr {$g0 + 2.38 * $k}]}

foreach side {A B} {
    puts "ctia_core: side $side devices"

    # Place the tail, pair and cascodes
    device tail$side $Tx $Ty 9.27 2.59 sg13_hv_pmos w 4 l 4 nf 4 guard 1 conn_gates 1 viasrc 80 viadrn 80
    device pair$side $Px $Py 7.65 3.09 sg13_hv_pmos w 5 l 2 nf 6 guard 1 conn_gates 0
    device cp1$side $C3x $Cy 1.89 5.59 sg13_hv_pmos w 10 l 1 nf 2 guard 1 conn_gates 1 viasrc 80 viadrn 80
    device cp2$side $C4x $Cy 1.89 5.59 sg13_hv_pmos w 10 l 1 nf 2 guard 1 conn_gates 1 viasrc 80 viadrn 80
    device cn1$side $N5x $N56y 2.89 5.59 sg13_hv_nmos w 10 l 2 nf 2 guard 1 conn_gates 1 viasrc 80 viadrn 80
    device cn2$side $N6x $N56y 2.89 5.59 sg13_hv_nmos w 10 l 2 nf 2 guard 1 conn_gates 1 viasrc 80 viadrn 80
    # The mirror is 8 um wide for a Vdsat near 0.2 V, which lets vbcn sit lower and widens the output window.
    device mirror$side $Nx $Ny 6.89 4.59 sg13_hv_nmos w 8 l 6 nf 2 guard 1 conn_gates 1 viasrc 80 viadrn 80

    # Place the reset switch and the compensation capacitor
    # The switch gets no ring of its own, because at 0.3 um it leaves no room for vias inside one. The OTA ring ties its bulk.
    device sw$side $Sx $Sy 0.5 0.52 sg13_hv_nmos w 0.3 l 0.45 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0
    device cc$side $CCx $CCy 9.7 9.7 cap_cmim w 18.2 l 18.2

    puts "ctia_core: side $side OTA wiring"

    # Wire the tail devices to tail, vdda and vbp
    set y [expr {$Ty + 0.8}]
    hwire m3 [expr {$Tx - 8.76}] [expr {$Tx + 8.76}] $y
    foreach dx {-8.76 0 8.76} {via 2 [expr {$Tx + $dx}] $y}
    set y [expr {$Ty - 0.8}]
    hwire m3 [expr {$Tx - 4.38}] [expr {$Tx + 9.27}] $y
    foreach dx {-4.38 4.38} {via 2 [expr {$Tx + $dx}] $y}
    ringtap [expr {$Tx + 9.27}] $y v
    via 3 [expr {$Tx + 4.38}] $y
    vwire m4 [expr {$Tx + 4.38}] $bus(vdda) $y
    via 3 [expr {$Tx + 4.38}] $bus(vdda)
    set x [expr {$Tx + 2.19}]
    set y [expr {$Ty - 2.22}]
    stack $x $y 2 4
    vwire m4 $x $bus(vbp) $y
    via 3 $x $bus(vbp)

    # Wire the input pair as ABBA, with the end gates shorted to n1 as dummies
    set top [expr {$Py + 2.72}]
    set bottom [expr {$Py - 2.72}]
    rect m2 [expr {[d 0] - 0.1}] [expr {$Py + 2.3}] [expr {[g 0] - 0.89}] [expr {$top + 0.145}]
    rect m2 [expr {[g 5] + 0.89}] [expr {$Py + 2.3}] [expr {[d 6] + 0.1}] [expr {$top + 0.145}]
    set n1 [expr {$Py + 1.6}]
    hwire m3 [d 0] [d 6] $n1
    foreach k {0 1 5 6} {via 2 [d $k] $n1}
    hwire m3 [expr {$Px - 7.65}] [d 4] $Py
    foreach k {2 4} {via 2 [d $k] $Py}
    ringtap [expr {$Px - 7.65}] $Py v
    set n2 [expr {$Py - 1.6}]
    hwire m3 [d 3] $C4x $n2
    via 2 [d 3] $n2
    hwire m3 [g 1] [g 4] $bottom
    foreach k {1 4} {via 2 [g $k] $bottom}
    via 3 [g 1] $bottom
    vwire m4 [g 1] $bus(vref) $bottom
    via 3 [g 1] $bus(vref)
    hwire m3 [g 2] [g 3] $top
    foreach k {2 3} {via 2 [g $k] $top}
    via 3 $inTrunk $top

    # Join the tail node to the pair and its ring
    via 3 $Tx [expr {$Ty + 0.8}]
    vwire m4 $Tx [expr {$Ty + 0.8}] $Py
    via 3 $Tx $Py

    # Wire the PMOS cascodes, with their rings bridged to the pair ring
    set y [expr {$Cy - 2.87}]
    stack $C3x $y 2 4
    vwire m4 $C3x $n1 $y
    via 3 $C3x $n1
    stack $C4x $y 2 4
    vwire m4 $C4x $n2 $y
    via 3 $C4x $n2
    set ringGap [expr {$Py + 3.09}]
    foreach x [list [expr {$C3x - 1.08}] [expr {$C4x + 0.34}]] {
        rect m1 $x [expr {$ringGap - 0.08}] [expr {$x + 0.3}] [expr {$ringGap + 1.08}]
    }
    rect m1 [expr {$C3x + 1.81}] [expr {$Cy - 1.5}] [expr {$C4x - 1.81}] [expr {$Cy - 1.2}]
    set c1 [expr {$Cy + 2.0}]
    hwire m3 [expr {$C3x - 1.38}] $Nx $c1
    foreach dx {-1.38 1.38} {via 2 [expr {$C3x + $dx}] $c1}
    via 3 $Nx $c1
    set out [expr {$Cy + 1.0}]
    hwire m3 [expr {$C4x - 1.38}] $outTrunk $out
    foreach dx {-1.38 1.38} {via 2 [expr {$C4x + $dx}] $out}
    via 3 $outTrunk $out
    set y [expr {$Cy + 5.22}]
    hwire m3 $vbcpDrop [expr {$C4x + 1.38}] $y
    via 2 [expr {$C3x + 0.69}] $y
    via 2 [expr {$C4x + 0.69}] $y
    via 3 $vbcpDrop $y
    vwire m4 $vbcpDrop $bus(vbcp) $y
    via 3 $vbcpDrop $bus(vbcp)

    # Wire the NMOS mirror to vssa, the NMOS cascodes and c1
    stack $Nx [expr {$Ny - 0.8}] 2 4
    hwire m3 $Nx [expr {$Nx + 6.89}] [expr {$Ny - 0.8}]
    ringtap [expr {$Nx + 6.89}] [expr {$Ny - 0.8}] v
    vwire m4 $Nx $bus(vssa) [expr {$Ny - 0.8}]
    via 3 $Nx $bus(vssa)
    set y [expr {$Ny + 0.8}]
    set m1y [expr {$N56y - 3.0}]
    foreach dx {-6.38 6.38} x [list $N5x $N6x] {
        via 2 [expr {$Nx + $dx}] $y
        hwire m3 [expr {$Nx + $dx}] $x $y
        via 3 $x $y
        vwire m4 $x $y $m1y
        stack $x $m1y 2 4
    }
    set y [expr {$Ny + 4.22}]
    via 2 [expr {$Nx + 3.19}] $y
    hwire m3 $Nx [expr {$Nx + 3.19}] $y
    via 3 $Nx $y
    vwire m4 $Nx $y $c1

    # Wire the NMOS cascodes to c1, out and vbcn, with their rings bridged to the mirror ring
    set y [expr {$N56y + 2.0}]
    hwire m3 [expr {$N5x - 2.38}] $Nx $y
    foreach dx {-2.38 2.38} {via 2 [expr {$N5x + $dx}] $y}
    via 3 $Nx $y
    hwire m3 [expr {$N6x - 2.38}] [expr {$N6x + 2.38}] $y
    foreach dx {-2.38 2.38} {via 2 [expr {$N6x + $dx}] $y}
    via 3 $outTrunk $y
    vwire m4 $outTrunk $y $yOut
    set y [expr {$N56y + 5.22}]
    hwire m3 [expr {$N5x + 1.19}] $vbcnDrop $y
    via 2 [expr {$N5x + 1.19}] $y
    via 2 [expr {$N6x + 1.19}] $y
    via 3 $vbcnDrop $y
    vwire m4 $vbcnDrop $bus(vbcn) $y
    via 3 $vbcnDrop $bus(vbcn)
    rect m1 [expr {$N5x + 2.81}] [expr {$N56y - 0.8}] [expr {$N6x - 2.81}] [expr {$N56y - 0.5}]
    rect m1 $bridge [expr {$Ny + 4.51}] [expr {$bridge + 0.3}] [expr {$N56y - 5.51}]
    rect m1 $bridge [expr {$ringB + 0.08}] [expr {$bridge + 0.3}] [expr {$Ny - 4.51}]

    # Wire the reset switch across inA and outA
    set y $Sy
    rect m1 [expr {$Sx - 1.3}] [expr {$y - 0.08}] [expr {$Sx - 0.285}] [expr {$y + 0.08}]
    stack [expr {$Sx - 1.3}] $y 1 3
    hwire m3 $inTrunk [expr {$Sx - 1.3}] $y
    via 3 $inTrunk $y
    rect m1 [expr {$Sx + 0.285}] [expr {$y - 0.08}] [expr {$Sx + 1.3}] [expr {$y + 0.08}]
    stack [expr {$Sx + 1.3}] $y 1 3
    hwire m3 [expr {$Sx + 1.3}] $outTrunk $y
    via 3 $outTrunk $y
    rect m1 [expr {$Sx - 0.205}] [expr {$Sy - 0.6}] [expr {$Sx + 0.205}] [expr {$Sy - 0.29}]
    set y [expr {$Sy + 0.8}]
    rect m1 [expr {$Sx - 0.205}] [expr {$Sy + 0.29}] [expr {$Sx + 0.205}] $y
    stack $Sx $y 1 4
    vwire m4 $Sx $bus(rst) $y
    via 3 $Sx $bus(rst)

    # Connect the compensation capacitor to out and vssa
    rect m6 [expr {$outTrunk - 0.82}] [expr {$CCy + 8.0}] [expr {$outTrunk + 0.82}] [expr {$ccTop + 0.82}]
    via 5 $outTrunk $ccTop
    via 4 $outTrunk $ccTop
    set y [expr {$CCy - 9.4}]
    via 4 $ccTap $y
    vwire m4 $ccTap $bus(vssa) $y
    via 3 $ccTap $bus(vssa)

    # Draw the OTA guard ring on vssa
    # The diffusion is 0.34 um wide so that its thick-oxide marker meets TGO.f.
    foreach {x1 y1 x2 y2} [list $ringL $ringB $ringR $ringB  $ringL $ringT $ringR $ringT \
                                $ringL $ringB $ringL $ringT  $ringR $ringB $ringR $ringT] {
        foreach {layer h} {m1 0.13 hvpsd 0.17 hvpsc 0.08} {
            rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
        }
    }

    puts "ctia_core: side $side capacitor array"

    # Place the units: Cf in columns 1 and 5, Ctest in column 3, dummies elsewhere
    # Cf1 holds the lower pair of column 1 and the upper pair of column 5, and Cf2 the other two
    # pairs, so Cf1, Cf2 and Ctest share the centroid of the array.
    for {set c 0} {$c <= 6} {incr c} {
        if {$side eq "B" && $c == 6} continue
        for {set r 0} {$r <= 5} {incr r} {
            device mim$side${c}_$r [cx $c] [ry $r] $unitHalf $unitHalf cap_cmim w $unit l $unit
        }
    }

    # Join the dummy plates into one M5 and one TM1 mesh on vssa
    foreach r {0 5} {
        rect m5 [expr {[cx 0] - $unitHalf}] [expr {[ry $r] - $unitHalf}] [expr {[cx 6] + $unitHalf}] [expr {[ry $r] + $unitHalf}]
        rect m6 [expr {[cx 0] - 1.22}] [expr {[ry $r] - 1.22}] [expr {[cx 6] + 1.22}] [expr {[ry $r] + 1.22}]
        for {set c 0} {$c < 6} {incr c} {via 5 [expr {[cx $c] + $pitch / 2}] [ry $r]}
    }
    foreach c {0 2 4 6} {
        rect m5 [expr {[cx $c] - $unitHalf}] [expr {[ry 0] - $unitHalf}] [expr {[cx $c] + $unitHalf}] [expr {[ry 5] + $unitHalf}]
        rect m6 [expr {[cx $c] - 1.22}] [expr {[ry 0] - 1.22}] [expr {[cx $c] + 1.22}] [expr {[ry 5] + 1.22}]
    }

    # Join the top plates of each active column on TM1
    # The plA strap over Ctest is drawn wider, and its overhang on the inA bottom plates balances the
    # outA wiring that only Cf1 carries, so Cf1 matches Ctest in the extraction.
    foreach c {1 3 5} {
        set strap [expr {$c == 3 ? $ctestStrap : 1.22}]
        rect m6 [expr {[cx $c] - $strap}] [expr {[ry 1] - 1.22}] [expr {[cx $c] + $strap}] [expr {[ry 4] + 1.22}]
    }

    # Join the Ctest bottom plates along column 3, with M4 under them
    rect m5 [expr {[cx 3] - $unitHalf}] [expr {[ry 1] - $unitHalf}] [expr {[cx 3] + $unitHalf}] [expr {[ry 4] + $unitHalf}]
    for {set r 1} {$r < 4} {incr r} {via 4 [cx 3] [expr {[ry $r] + $pitch / 2}]}

    # Join the Cf bottom plates in pairs of rows and feed each pair on M4 from below, outA on the
    # outer side of its column and farA on the inner side
    # The M4 feeds run under the bottom plates, which screen them from the inA top plates.
    foreach {c r net} {1 1 out 1 3 far 5 1 far 5 3 out} {
        rect m5 [expr {[cx $c] - $unitHalf}] [expr {[ry $r] - $unitHalf}] [expr {[cx $c] + $unitHalf}] [expr {[ry [expr {$r + 1}]] + $unitHalf}]
        set x [expr {[cx $c] + ($c == 1 ? -0.6 : 0.6) * ($net eq "out" ? 1 : -1)}]
        set y [expr {[ry $r] + $pitch / 2}]
        set from [expr {$net eq "out" ? $yOut : $yFar}]
        via 4 $x $y
        vwire m4 $x $from $y
        via 3 $x $from
    }

    # Take the Cf tops (inA) out on TM2, and run outA and farA across the channel on M3
    foreach c {1 5} {
        set y [expr {[ry 1] + $pitch / 2}]
        via 6 [cx $c] $y
        vwire m7 [cx $c] [expr {$yJoin - 1.0}] $y 2.0
    }
    hwire m7 [expr {$inTrunk - 1.0}] [expr {[cx 5] + 1.0}] $yJoin 2.0
    hwire m3 [expr {$swX + 0.83}] [expr {[cx 5] + 0.6}] $yOut
    via 3 $outTrunk $yOut
    hwire m3 $swX [expr {[cx 5] - 0.6}] $yFar

    # Take the Ctest tops (plA) up on TM2, away from the inputs, and join the Ctest bottoms to inA
    set y [expr {[ry 3] + $pitch / 2}]
    via 6 [cx 3] $y
    vwire m7 [cx 3] $y [expr {$arrayTop + 2.0}] 2.0
    vwire m4 [cx 3] $yJoin $y
    stack [cx 3] $yJoin 4 7

    # Run the input trunk down to the pair, clear of the outA wires
    stack $inTrunk $yJoin 4 7
    vwire m4 $inTrunk $top $yJoin

    # Tie the dummy mesh to the OTA ring
    set x [expr {[cx 0] - 1.76}]
    via 4 $x [expr {$arrayBottom + 0.3}]
    vwire m4 $x $ringT [expr {$arrayBottom + 0.3}]
    rect m1 [expr {$x - 0.2}] [expr {$ringT - 0.2}] [expr {$x + 0.2}] [expr {$ringT + 0.2}]
    stack $x $ringT 1 4

    puts "ctia_core: side $side gain switches"

    # Place the switch pair (vref, shunt gate, farA, series gate, outA) and the two drivers
    # The drivers pull down through 1/0.45 and up through 0.3/2, so a switch gate falls well
    # before the other rises and the switches break before they make.
    device gain$side $swX $swY 1.34 1.09 sg13_hv_nmos w 1 l 0.45 nf 2 guard 1 conn_gates 0
    device shuntN$side $drvX $drvS 0.925 1.09 sg13_hv_nmos w 1 l 0.45 nf 1 guard 1
    device shuntP$side $drvX $drvPS 1.7 0.74 sg13_hv_pmos w 0.3 l 2 nf 1 guard 1
    device seriesP$side $drvX $drvPR 1.7 0.74 sg13_hv_pmos w 0.3 l 2 nf 1 guard 1
    device seriesN$side $drvX $drvR 0.925 1.09 sg13_hv_nmos w 1 l 0.45 nf 1 guard 1

    # Tie the switch ring to the OTA ring and the shunt driver's ring to the switch ring
    foreach dx {-1.34 1.34} {vwire m1 [expr {$swX + $dx}] $ringT [expr {$swY - 1.09}] 0.16}
    vwire m1 [expr {$drvX + 0.925}] [expr {$swY + 1.09}] [expr {$drvS - 1.09}] 0.16

    # Take the switch diffusions to vref, farA and outA
    stack [expr {$swX - 0.83}] $swY 2 3
    hwire m3 $vrefRise [expr {$swX - 0.83}] $swY
    via 3 $vrefRise $swY
    vwire m4 $vrefRise $bus(vref) $swY
    via 3 $vrefRise $bus(vref)
    stack $swX $swY 2 4
    vwire m4 $swX $yFar $swY
    via 3 $swX $yFar
    stack [expr {$swX + 0.83}] $swY 2 4
    vwire m4 [expr {$swX + 0.83}] $yOut $swY
    via 3 [expr {$swX + 0.83}] $yOut

    # Raise the switch gates on M2 above the ring, and stretch the unused lower pads to the M2 minimum area
    foreach dx {-0.415 0.415} {
        set x [expr {$swX + $dx}]
        vwire m2 $x [expr {$swY + 0.575}] $gateY 0.23
        via 2 $x $gateY
        vwire m2 $x [expr {$swY - 0.575}] [expr {$swY - 1.45}] 0.23
    }

    # Bridge the driver sources to their rings
    rect m1 [expr {$drvX + 0.265}] [expr {$drvS - 0.3}] [expr {$drvX + 1.005}] [expr {$drvS + 0.3}]
    rect m1 [expr {$drvX - 1.005}] [expr {$drvR - 0.3}] [expr {$drvX - 0.265}] [expr {$drvR + 0.3}]
    rect m1 [expr {$drvX + 1.04}] [expr {$drvPS - 0.1}] [expr {$drvX + 1.78}] [expr {$drvPS + 0.1}]
    rect m1 [expr {$drvX - 1.78}] [expr {$drvPR - 0.1}] [expr {$drvX - 1.04}] [expr {$drvPR + 0.1}]
    rect m2 [expr {$drvX + 1.09}] [expr {$drvPS - 0.145}] [expr {$drvX + 1.6}] [expr {$drvPS + 0.145}]
    rect m2 [expr {$drvX - 1.6}] [expr {$drvPR - 0.145}] [expr {$drvX - 1.09}] [expr {$drvPR + 0.145}]

    # Join the shunt gate: driver drains down the outer column to the left switch gate
    stack [expr {$drvX - 0.415}] $drvS 2 3
    rect m1 [expr {$drvX - 1.43}] [expr {$drvPS - 0.2}] [expr {$drvX - 1.12}] [expr {$drvPS + 0.2}]
    rect m2 [expr {$drvX - 1.6}] [expr {$drvPS - 0.145}] [expr {$drvX - 1.09}] [expr {$drvPS + 0.145}]
    stack [expr {$drvX - 1.4}] $drvPS 2 3
    vwire m3 $shuntRise $gateY $drvPS
    hwire m3 $shuntRise [expr {$drvX - 0.415}] $drvS
    hwire m3 $shuntRise [expr {$swX - 0.415}] $gateY

    # Join the series gate: driver drains down the inner column to the right switch gate
    stack [expr {$drvX + 0.415}] $drvR 2 3
    rect m1 [expr {$drvX + 1.12}] [expr {$drvPR - 0.2}] [expr {$drvX + 1.43}] [expr {$drvPR + 0.2}]
    rect m2 [expr {$drvX + 1.09}] [expr {$drvPR - 0.145}] [expr {$drvX + 1.6}] [expr {$drvPR + 0.145}]
    stack [expr {$drvX + 1.4}] $drvPR 2 3
    vwire m3 $seriesRise $gateY $drvR
    hwire m3 [expr {$drvX + 0.415}] $seriesRise $drvR
    hwire m3 [expr {$drvX + 1.4}] $seriesRise $drvPR
    hwire m3 [expr {$swX + 0.415}] $seriesRise $gateY

    # Join each driver's gates on M2 and drop hgb and hg from the buses above the array
    vwire m2 $drvX [expr {$drvS + 0.575}] [expr {$drvPS - 0.225}] 0.23
    hwire m2 $hgbDrop $drvX $hgbTap
    stack $hgbDrop $hgbTap 2 4
    vwire m4 $hgbDrop $hgbTap $bus(hgb)
    via 3 $hgbDrop $bus(hgb)
    vwire m2 $drvX [expr {$drvPR + 0.225}] [expr {$drvR - 0.575}] 0.23
    hwire m2 $drvX $hgDrop $hgTap
    stack $hgDrop $hgTap 2 4
    vwire m4 $hgDrop $hgTap $bus(hg)
    via 3 $hgDrop $bus(hg)

    # Stretch the unused NMOS driver pads to the M2 minimum area
    vwire m2 $drvX [expr {$drvS - 0.575}] [expr {$drvS - 1.45}] 0.23
    vwire m2 $drvX [expr {$drvR + 0.575}] [expr {$drvR + 1.45}] 0.23

    # Tap the PMOS rings to vdda and the series driver's NMOS ring to vssa
    set y [expr {$drvPS + 0.74}]
    ringtap [expr {$drvX - 1.7}] $y v
    hwire m3 $vddaRise [expr {$drvX - 1.7}] $y
    via 3 $vddaRise $y
    vwire m4 $vddaRise $bus(vdda) $y
    via 3 $vddaRise $bus(vdda)
    set y [expr {$drvR - 1.09}]
    ringtap [expr {$drvX - 0.925}] $y v
    hwire m3 $vssaRise [expr {$drvX - 0.925}] $y
    via 3 $vssaRise $y
    vwire m4 $vssaRise $bus(vssa) $y
    via 3 $vssaRise $bus(vssa)
}

puts "ctia_core: buses and labels"

# Label a port on metal, numbered in the schematic order
set order {inA inB outA outB vref rst plA plB vbp vbcp vbcn hg hgb vdda vssa}
proc pin {net layer x y} {
    global order
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $net c $layer
    select area label
    port make [expr {[lsearch $order $net] + 1}]
    select clear
}

# Draw the buses across both sides and label them at the left end
foreach {net y width} [concat $buses $topBuses] {
    hwire m3 0 [expr {2 * $mid}] $y $width
    pin $net m3 0.2 $y
}

# Label the inputs on their TM2 join, the outputs on the channel wire and the plates at the top edge
foreach side {A B} {
    foreach {net layer x y} [list in m7 [expr {[cx 1] + 3.0}] $yJoin out m3 [expr {[cx 1] + 2.0}] $yOut \
                                  pl m7 [cx 3] [expr {$arrayTop + 1.5}]] {
        pin $net$side $layer [X $x] $y
    }
}

puts "ctia_core: write"
select top cell
puts "ctia_core: bounding box [box values]"
writeall force
gds write ctia_core
puts "ctia_core: done"
quit -noprompt
