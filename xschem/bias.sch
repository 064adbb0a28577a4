v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ibias}
C {ipin.sym} -300 40 0 0 {name=p2 lab=pd}
C {ipin.sym} -300 80 0 0 {name=p12 lab=hg}
C {ipin.sym} -300 120 0 0 {name=p13 lab=hgb}
C {opin.sym} -300 160 0 0 {name=p3 lab=vbp}
C {opin.sym} -300 200 0 0 {name=p4 lab=vbcp}
C {opin.sym} -300 240 0 0 {name=p5 lab=vbcn}
C {opin.sym} -300 280 0 0 {name=p6 lab=vbsf}
C {opin.sym} -300 320 0 0 {name=p7 lab=vref}
C {opin.sym} -300 360 0 0 {name=p8 lab=vth}
C {opin.sym} -300 400 0 0 {name=p9 lab=vtl}
C {opin.sym} -300 520 0 0 {name=p14 lab=vctr}
C {iopin.sym} -300 440 0 0 {name=p10 lab=vdda}
C {iopin.sym} -300 480 0 0 {name=p11 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Minvp w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=pdb}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=pd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {inverter, no static current} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=Minvn w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l5 lab=pdb}
C {lab_pin.sym} -20 220 0 1 {name=l6 lab=pd}
C {lab_pin.sym} 20 250 0 0 {name=l7 lab=vssa}
C {lab_pin.sym} 20 220 0 0 {name=l8 lab=vssa}
T {inverter, no static current} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=Min w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 380 0 0 1 {name=l10 lab=pdb}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=ref_drain}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vssa}
T {input switch, opens ibias in power-down} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 220 0 0 {name=Mdn w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 0 {name=l13 lab=ref_drain}
C {lab_pin.sym} 380 220 0 1 {name=l14 lab=pdb}
C {lab_pin.sym} 420 250 0 0 {name=l15 lab=vbcn}
C {lab_pin.sym} 420 220 0 0 {name=l16 lab=vssa}
T {diode switch, holds vbcn in power-down} 440 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=M0a w=1u l=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l17 lab=ref_drain}
C {lab_pin.sym} -20 440 0 1 {name=l18 lab=vbcn}
C {lab_pin.sym} 20 470 0 0 {name=l19 lab=vssa}
C {lab_pin.sym} 20 440 0 0 {name=l20 lab=vssa}
T {reference diode, 14 um long so vbcn is 1.0 V at tt; the OTA mirror still keeps 0.11 V over its Vdsat at ff_70C} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 440 0 0 {name=M0b w=1u l=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 410 0 0 {name=l21 lab=ref_drain}
C {lab_pin.sym} 380 440 0 1 {name=l22 lab=vbcn}
C {lab_pin.sym} 420 470 0 0 {name=l23 lab=vssa}
C {lab_pin.sym} 420 440 0 0 {name=l24 lab=vssa}
T {second half of the diode, each sink copies one half} 440 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 660 0 0 {name=Cn model=cap_cmim w=12.8u l=12.8u m=1 spiceprefix=X}
C {lab_pin.sym} 400 630 0 0 {name=l25 lab=vbcn}
C {lab_pin.sym} 400 690 0 0 {name=l26 lab=vssa}
T {0.25 pF (was 0.5 pF), absorbs cascode gate kick, halved so vbcn and every line after it wakes sooner} 440 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 440 0 0 {name=M1 w=1u l=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 410 0 0 {name=l27 lab=sink_p}
C {lab_pin.sym} 780 440 0 1 {name=l28 lab=vbcn}
C {lab_pin.sym} 820 470 0 0 {name=l29 lab=vssa}
C {lab_pin.sym} 820 440 0 0 {name=l30 lab=vssa}
T {same as M0a, 0.5 uA} 840 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 220 0 0 {name=Ms1 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 0 {name=l31 lab=gate_p}
C {lab_pin.sym} 780 220 0 1 {name=l32 lab=pdb}
C {lab_pin.sym} 820 250 0 0 {name=l33 lab=sink_p}
C {lab_pin.sym} 820 220 0 0 {name=l34 lab=vssa}
T {branch switch} 840 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=Mp0 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l35 lab=gate_p}
C {lab_pin.sym} 780 0 0 1 {name=l36 lab=hold_p}
C {lab_pin.sym} 820 -30 0 0 {name=l37 lab=vdda}
C {lab_pin.sym} 820 0 0 0 {name=l38 lab=vdda}
T {half a unit at half its current, so a unit copies 1.0 uA} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=Mdp w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l39 lab=gate_p}
C {lab_pin.sym} 1180 0 0 1 {name=l40 lab=pd}
C {lab_pin.sym} 1220 -30 0 0 {name=l41 lab=hold_p}
C {lab_pin.sym} 1220 0 0 0 {name=l42 lab=vdda}
T {diode switch, holds hold_p in power-down} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 220 0 0 {name=Cp model=cap_cmim w=12.8u l=12.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 190 0 0 {name=l43 lab=hold_p}
C {lab_pin.sym} 1200 250 0 0 {name=l44 lab=vdda}
T {0.25 pF to vdda, enough to hold, small for the wake} 1240 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 440 0 0 {name=Mhp w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l45 lab=vbp}
C {lab_pin.sym} 1180 440 0 1 {name=l46 lab=pd}
C {lab_pin.sym} 1220 410 0 0 {name=l47 lab=hold_p}
C {lab_pin.sym} 1220 440 0 0 {name=l48 lab=vdda}
T {hold switch} 1240 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 660 0 0 {name=Mup w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l49 lab=vbp}
C {lab_pin.sym} 1180 660 0 1 {name=l50 lab=pdb}
C {lab_pin.sym} 1220 630 0 0 {name=l51 lab=vdda}
C {lab_pin.sym} 1220 660 0 0 {name=l52 lab=vdda}
T {pulls vbp to vdda, tails off} 1240 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 440 0 0 {name=M2 w=1u l=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 410 0 0 {name=l53 lab=sink_s}
C {lab_pin.sym} 1580 440 0 1 {name=l54 lab=vbcn}
C {lab_pin.sym} 1620 470 0 0 {name=l55 lab=vssa}
C {lab_pin.sym} 1620 440 0 0 {name=l56 lab=vssa}
T {same as M1, one of two units for the 1 uA vbsf diode} 1640 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 880 0 0 {name=M2b w=1u l=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 850 0 0 {name=l135 lab=sink_s}
C {lab_pin.sym} 1580 880 0 1 {name=l136 lab=vbcn}
C {lab_pin.sym} 1620 910 0 0 {name=l137 lab=vssa}
C {lab_pin.sym} 1620 880 0 0 {name=l138 lab=vssa}
T {second unit of the vbsf sink, added so the diode slews its 2 pF of follower loads twice as fast} 1640 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 220 0 0 {name=Ms2 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 0 {name=l57 lab=gate_s}
C {lab_pin.sym} 1580 220 0 1 {name=l58 lab=pdb}
C {lab_pin.sym} 1620 250 0 0 {name=l59 lab=sink_s}
C {lab_pin.sym} 1620 220 0 0 {name=l60 lab=vssa}
T {branch switch} 1640 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=Mp1 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l61 lab=gate_s}
C {lab_pin.sym} 1580 0 0 1 {name=l62 lab=hold_s}
C {lab_pin.sym} 1620 -30 0 0 {name=l63 lab=vdda}
C {lab_pin.sym} 1620 0 0 0 {name=l64 lab=vdda}
T {own diode, so follower kick stays off vbp} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -220 0 0 {name=Mp1b w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -190 0 0 {name=l139 lab=gate_s}
C {lab_pin.sym} 1580 -220 0 1 {name=l140 lab=hold_s}
C {lab_pin.sym} 1620 -250 0 0 {name=l141 lab=vdda}
C {lab_pin.sym} 1620 -220 0 0 {name=l142 lab=vdda}
T {second half of the vbsf diode, added with M2b so it carries 1 uA, a copy of Mp1 so a unit still copies 1 uA} 1640 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=Mds w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l65 lab=gate_s}
C {lab_pin.sym} 1980 0 0 1 {name=l66 lab=pd}
C {lab_pin.sym} 2020 -30 0 0 {name=l67 lab=hold_s}
C {lab_pin.sym} 2020 0 0 0 {name=l68 lab=vdda}
T {diode switch} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 220 0 0 {name=Cs model=cap_cmim w=12.8u l=12.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 190 0 0 {name=l69 lab=hold_s}
C {lab_pin.sym} 2000 250 0 0 {name=l70 lab=vdda}
T {same as Cp} 2040 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 440 0 0 {name=Mhs w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l71 lab=vbsf}
C {lab_pin.sym} 1980 440 0 1 {name=l72 lab=pd}
C {lab_pin.sym} 2020 410 0 0 {name=l73 lab=hold_s}
C {lab_pin.sym} 2020 440 0 0 {name=l74 lab=vdda}
T {hold switch} 2040 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 660 0 0 {name=Mus w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 690 0 0 {name=l75 lab=vbsf}
C {lab_pin.sym} 1980 660 0 1 {name=l76 lab=pdb}
C {lab_pin.sym} 2020 630 0 0 {name=l77 lab=vdda}
C {lab_pin.sym} 2020 660 0 0 {name=l78 lab=vdda}
T {pulls vbsf to vdda, loads off} 2040 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=Mtr w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l79 lab=ref_top}
C {lab_pin.sym} 2380 0 0 1 {name=l80 lab=pd}
C {lab_pin.sym} 2420 -30 0 0 {name=l81 lab=vdda}
C {lab_pin.sym} 2420 0 0 0 {name=l82 lab=vdda}
T {ladder switch, 0.3% of R1} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 220 0 0 {name=Rr1 w=0.5u l=1148u model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 190 0 0 {name=l83 lab=ref_top}
C {lab_pin.sym} 2400 250 0 0 {name=l84 lab=ref_tap}
T {3.7 M, vdda share of vref cancels the rhigh spread of the injected share} 2440 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 440 0 0 {name=Rr2 w=0.5u l=55u model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 410 0 0 {name=l85 lab=ref_tap}
C {lab_pin.sym} 2400 470 0 0 {name=l86 lab=cascode_tap}
T {0.18 M, vbcp 0.15 V below vref} 2440 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 660 0 0 {name=Rr3 w=0.5u l=349u model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 630 0 0 {name=l87 lab=cascode_tap}
C {lab_pin.sym} 2400 690 0 0 {name=l88 lab=vssa}
T {1.13 M} 2440 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=Mir w=2u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l89 lab=ref_inject}
C {lab_pin.sym} 2780 0 0 1 {name=l90 lab=hold_p}
C {lab_pin.sym} 2820 -30 0 0 {name=l91 lab=vdda}
C {lab_pin.sym} 2820 0 0 0 {name=l92 lab=vdda}
T {half of Mp0, 0.25 uA gives the 0.24 V rhigh share} 2840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 220 0 0 {name=Msr w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 190 0 0 {name=l93 lab=ref_inject}
C {lab_pin.sym} 2780 220 0 1 {name=l94 lab=pdb}
C {lab_pin.sym} 2820 250 0 0 {name=l95 lab=ref_tap}
C {lab_pin.sym} 2820 220 0 0 {name=l96 lab=vssa}
T {branch switch} 2840 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 440 0 0 {name=Mhr w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 410 0 0 {name=l97 lab=ref_tap}
C {lab_pin.sym} 2780 440 0 1 {name=l98 lab=pdb}
C {lab_pin.sym} 2820 470 0 0 {name=l99 lab=vref}
C {lab_pin.sym} 2820 440 0 0 {name=l100 lab=vssa}
T {hold switch} 2840 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 660 0 0 {name=Mhc w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 630 0 0 {name=l101 lab=cascode_tap}
C {lab_pin.sym} 2780 660 0 1 {name=l102 lab=pdb}
C {lab_pin.sym} 2820 690 0 0 {name=l103 lab=vbcp}
C {lab_pin.sym} 2820 660 0 0 {name=l104 lab=vssa}
T {hold switch} 2840 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 0 0 0 {name=Mtt w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 30 0 0 {name=l105 lab=test_top}
C {lab_pin.sym} 3180 0 0 1 {name=l106 lab=pd}
C {lab_pin.sym} 3220 -30 0 0 {name=l107 lab=vdda}
C {lab_pin.sym} 3220 0 0 0 {name=l108 lab=vdda}
T {ladder switch} 3240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3200 220 0 0 {name=Rt1 w=0.5u l=1148u model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 190 0 0 {name=l109 lab=test_top}
C {lab_pin.sym} 3200 250 0 0 {name=l110 lab=high_tap}
T {3.7 M, same split as the vref ladder} 3240 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3200 440 0 0 {name=Rt2a w=0.5u l=50.6u model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 410 0 0 {name=l111 lab=high_tap}
C {lab_pin.sym} 3200 470 0 0 {name=l112 lab=centre_tap}
C {sg13g2_pr/rhigh.sym} 3200 1100 0 0 {name=Rt2c w=0.5u l=41.4u model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 1070 0 0 {name=l163 lab=centre_tap}
C {lab_pin.sym} 3200 1130 0 0 {name=l164 lab=mid_tap}
T {centre_tap at 29 of 40 units above vtl; with the reset offset it starts a normal frame at the centre of the ff_70C window} 3240 1140 0 0 0.2 0.2 {}
T {0.6 M step resistor in four parts, drawn as 40 units of 4.6 um so every tap is a unit ratio} 3240 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3200 880 0 0 {name=Rt2b w=0.5u l=23u model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 850 0 0 {name=l145 lab=mid_tap}
C {lab_pin.sym} 3200 910 0 0 {name=l146 lab=half_centre_tap}
C {sg13g2_pr/rhigh.sym} 3200 1320 0 0 {name=Rt2d w=0.5u l=69u model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 1290 0 0 {name=l165 lab=half_centre_tap}
C {lab_pin.sym} 3200 1350 0 0 {name=l166 lab=low_tap}
T {half_centre_tap at 15 units, for high gain, where Ctest/Cf doubles and the reset offset doubles too} 3240 1360 0 0 0.2 0.2 {}
T {mid_tap stays at 20 of the 40 units, so it halves the step at every corner} 3240 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3200 660 0 0 {name=Rt3 w=0.5u l=220.8u model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 630 0 0 {name=l113 lab=low_tap}
C {lab_pin.sym} 3200 690 0 0 {name=l114 lab=vssa}
T {0.71 M, 6 units of 36.8 um like Rt2 (was 220 um), so the step ratio holds in the folded ladder} 3240 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 0 0 0 {name=Mit w=2u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 30 0 0 {name=l115 lab=test_inject}
C {lab_pin.sym} 3580 0 0 1 {name=l116 lab=hold_p}
C {lab_pin.sym} 3620 -30 0 0 {name=l117 lab=vdda}
C {lab_pin.sym} 3620 0 0 0 {name=l118 lab=vdda}
T {same as Mir} 3640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 220 0 0 {name=Mst w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 190 0 0 {name=l119 lab=test_inject}
C {lab_pin.sym} 3580 220 0 1 {name=l120 lab=pdb}
C {lab_pin.sym} 3620 250 0 0 {name=l121 lab=high_tap}
C {lab_pin.sym} 3620 220 0 0 {name=l122 lab=vssa}
T {branch switch} 3640 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 440 0 0 {name=Mht w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 410 0 0 {name=l123 lab=selected_tap}
C {lab_pin.sym} 3580 440 0 1 {name=l124 lab=pdb}
C {lab_pin.sym} 3620 470 0 0 {name=l125 lab=vth}
C {lab_pin.sym} 3620 440 0 0 {name=l126 lab=vssa}
T {hold switch} 3640 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 660 0 0 {name=Mhl w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 630 0 0 {name=l127 lab=low_tap}
C {lab_pin.sym} 3580 660 0 1 {name=l128 lab=pdb}
C {lab_pin.sym} 3620 690 0 0 {name=l129 lab=vtl}
C {lab_pin.sym} 3620 660 0 0 {name=l130 lab=vssa}
T {hold switch} 3640 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 440 0 0 {name=Cr model=cap_cmim w=12.8u l=12.8u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 410 0 0 {name=l144 lab=vref}
C {lab_pin.sym} 4000 470 0 0 {name=l143 lab=vssa}
T {0.25 pF, takes the hold switch kick at power-down entry, which pulls a bare vref 0.26 V below ground} 4040 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 0 0 0 {name=Ct model=cap_cmim w=9.05u l=9.05u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 0 {name=l131 lab=vth}
C {lab_pin.sym} 4000 30 0 0 {name=l132 lab=vssa}
T {0.125 pF (was 0.25 pF), limits the plate step kick, halved so the test ladder wakes sooner} 4040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 220 0 0 {name=Cl model=cap_cmim w=9.05u l=9.05u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 190 0 0 {name=l133 lab=vtl}
C {lab_pin.sym} 4000 250 0 0 {name=l134 lab=vssa}
T {0.125 pF, same as Ct} 4040 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 0 0 0 {name=Mgh w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 0 {name=l147 lab=high_tap}
C {lab_pin.sym} 4380 0 0 1 {name=l148 lab=hgb}
C {lab_pin.sym} 4420 30 0 0 {name=l149 lab=selected_tap}
C {lab_pin.sym} 4420 0 0 0 {name=l150 lab=vssa}
T {full-step select, 1u/1u like the hold switch, far below the 1 MOhm of ladder behind it} 4440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 220 0 0 {name=Mph w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 190 0 0 {name=l151 lab=high_tap}
C {lab_pin.sym} 4380 220 0 1 {name=l152 lab=hg}
C {lab_pin.sym} 4420 250 0 0 {name=l153 lab=selected_tap}
C {lab_pin.sym} 4420 220 0 0 {name=l154 lab=vdda}
T {PMOS half, same size, carries little at 1.1 V but keeps the gate on for taps nearer VDDA} 4440 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 440 0 0 {name=Mgm w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 410 0 0 {name=l155 lab=mid_tap}
C {lab_pin.sym} 4380 440 0 1 {name=l156 lab=hg}
C {lab_pin.sym} 4420 470 0 0 {name=l157 lab=selected_tap}
C {lab_pin.sym} 4420 440 0 0 {name=l158 lab=vssa}
T {half-step select, same as Mgh, 1 um long so the off gate leaks nothing measurable across half the step} 4440 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 660 0 0 {name=Mpm w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 630 0 0 {name=l159 lab=mid_tap}
C {lab_pin.sym} 4380 660 0 1 {name=l160 lab=hgb}
C {lab_pin.sym} 4420 690 0 0 {name=l161 lab=selected_tap}
C {lab_pin.sym} 4420 660 0 0 {name=l162 lab=vdda}
T {same as Mph} 4440 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 0 0 0 {name=Mgc w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 0 {name=l167 lab=centre_tap}
C {lab_pin.sym} 4780 0 0 1 {name=l168 lab=hgb}
C {lab_pin.sym} 4820 30 0 0 {name=l169 lab=centre_select}
C {lab_pin.sym} 4820 0 0 0 {name=l170 lab=vssa}
T {centre select in the default gain, same as Mgh} 4840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 220 0 0 {name=Mpc w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 190 0 0 {name=l171 lab=centre_tap}
C {lab_pin.sym} 4780 220 0 1 {name=l172 lab=hg}
C {lab_pin.sym} 4820 250 0 0 {name=l173 lab=centre_select}
C {lab_pin.sym} 4820 220 0 0 {name=l174 lab=vdda}
T {same as Mph} 4840 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 440 0 0 {name=Mgk w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 410 0 0 {name=l175 lab=half_centre_tap}
C {lab_pin.sym} 4780 440 0 1 {name=l176 lab=hg}
C {lab_pin.sym} 4820 470 0 0 {name=l177 lab=centre_select}
C {lab_pin.sym} 4820 440 0 0 {name=l178 lab=vssa}
T {centre select in high gain, same as Mgm} 4840 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 660 0 0 {name=Mpk w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 630 0 0 {name=l179 lab=half_centre_tap}
C {lab_pin.sym} 4780 660 0 1 {name=l180 lab=hgb}
C {lab_pin.sym} 4820 690 0 0 {name=l181 lab=centre_select}
C {lab_pin.sym} 4820 660 0 0 {name=l182 lab=vdda}
T {same as Mph} 4840 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 0 0 0 {name=Mhv w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 -30 0 0 {name=l183 lab=centre_select}
C {lab_pin.sym} 5180 0 0 1 {name=l184 lab=pdb}
C {lab_pin.sym} 5220 30 0 0 {name=l185 lab=vctr}
C {lab_pin.sym} 5220 0 0 0 {name=l186 lab=vssa}
T {no hold capacitor: the plates leave vctr before power-down and join it 25 us after wake} 5240 40 0 0 0.2 0.2 {}
