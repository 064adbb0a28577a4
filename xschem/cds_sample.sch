v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CDS sample cell} -400 -640 0 0 0.5 0.5 {}
C {ipin.sym} -360 -460 0 0 {name=p1 lab=in}
C {opin.sym} -360 -430 0 0 {name=p2 lab=out}
C {ipin.sym} -360 -400 0 0 {name=p3 lab=sh}
C {ipin.sym} -360 -370 0 0 {name=p4 lab=shb}
C {ipin.sym} -360 -340 0 0 {name=p5 lab=vbsf}
C {iopin.sym} -360 -310 0 0 {name=p6 lab=vdda}
C {iopin.sym} -360 -280 0 0 {name=p7 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 0 0 0 {name=MSN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -180 30 0 1 {name=l2 sig_type=std_logic lab=hold}
C {lab_pin.sym} -220 0 0 0 {name=l3 sig_type=std_logic lab=sh}
C {lab_pin.sym} -180 0 0 1 {name=l4 sig_type=std_logic lab=vssa}
T {minimum size: pedestal under 1.1 mV, about 0.6 mV/V of level} -110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 160 0 0 {name=MSP l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 190 0 1 {name=l5 sig_type=std_logic lab=hold}
C {lab_pin.sym} -180 130 0 1 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} -220 160 0 0 {name=l7 sig_type=std_logic lab=shb}
C {lab_pin.sym} -180 160 0 1 {name=l8 sig_type=std_logic lab=vdda}
T {same size as MSN so the gate feedthrough cancels} -110 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 340 0 0 {name=CH model=cap_cmim w=25.77e-6 l=25.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 310 0 1 {name=l9 sig_type=std_logic lab=hold}
C {lab_pin.sym} -200 370 0 1 {name=l10 sig_type=std_logic lab=vssa}
T {1.0 pF: 1.5 fF/um2 x 664 um2 + 40 aF/um x 103 um} -130 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MF l=4u w=56u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 420 -30 0 1 {name=l12 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 0 0 0 {name=l13 sig_type=std_logic lab=hold}
C {lab_pin.sym} 420 0 0 1 {name=l14 sig_type=std_logic lab=out}
T {W*L = 224 um2 for 0.30 mV of Vt sigma; bulk on source, no body effect} 490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -540 0 0 {name=ML00 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -510 0 1 {name=l15 sig_type=std_logic lab=a01}
C {lab_pin.sym} 420 -570 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 -540 0 0 {name=l17 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 420 -540 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -460 0 0 {name=ML01 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l19 sig_type=std_logic lab=a02}
C {lab_pin.sym} 420 -490 0 1 {name=l20 sig_type=std_logic lab=a01}
C {lab_pin.sym} 380 -460 0 0 {name=l21 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 420 -460 0 1 {name=l22 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -380 0 0 {name=ML02 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -350 0 1 {name=l23 sig_type=std_logic lab=a03}
C {lab_pin.sym} 420 -410 0 1 {name=l24 sig_type=std_logic lab=a02}
C {lab_pin.sym} 380 -380 0 0 {name=l25 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 420 -380 0 1 {name=l26 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=ML03 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l27 sig_type=std_logic lab=a04}
C {lab_pin.sym} 420 -330 0 1 {name=l28 sig_type=std_logic lab=a03}
C {lab_pin.sym} 380 -300 0 0 {name=l29 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 420 -300 0 1 {name=l30 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -220 0 0 {name=ML04 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l31 sig_type=std_logic lab=cas}
C {lab_pin.sym} 420 -250 0 1 {name=l32 sig_type=std_logic lab=a04}
C {lab_pin.sym} 380 -220 0 0 {name=l33 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 420 -220 0 1 {name=l34 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -540 0 0 {name=ML10 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -510 0 1 {name=l35 sig_type=std_logic lab=a11}
C {lab_pin.sym} 680 -570 0 1 {name=l36 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 640 -540 0 0 {name=l37 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 680 -540 0 1 {name=l38 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -460 0 0 {name=ML11 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -430 0 1 {name=l39 sig_type=std_logic lab=a12}
C {lab_pin.sym} 680 -490 0 1 {name=l40 sig_type=std_logic lab=a11}
C {lab_pin.sym} 640 -460 0 0 {name=l41 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 680 -460 0 1 {name=l42 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -380 0 0 {name=ML12 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -350 0 1 {name=l43 sig_type=std_logic lab=a13}
C {lab_pin.sym} 680 -410 0 1 {name=l44 sig_type=std_logic lab=a12}
C {lab_pin.sym} 640 -380 0 0 {name=l45 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 680 -380 0 1 {name=l46 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -300 0 0 {name=ML13 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -270 0 1 {name=l47 sig_type=std_logic lab=a14}
C {lab_pin.sym} 680 -330 0 1 {name=l48 sig_type=std_logic lab=a13}
C {lab_pin.sym} 640 -300 0 0 {name=l49 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 680 -300 0 1 {name=l50 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -220 0 0 {name=ML14 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -190 0 1 {name=l51 sig_type=std_logic lab=cas}
C {lab_pin.sym} 680 -250 0 1 {name=l52 sig_type=std_logic lab=a14}
C {lab_pin.sym} 640 -220 0 0 {name=l53 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 680 -220 0 1 {name=l54 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -540 0 0 {name=ML20 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -510 0 1 {name=l55 sig_type=std_logic lab=a21}
C {lab_pin.sym} 940 -570 0 1 {name=l56 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 900 -540 0 0 {name=l57 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 940 -540 0 1 {name=l58 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -460 0 0 {name=ML21 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -430 0 1 {name=l59 sig_type=std_logic lab=a22}
C {lab_pin.sym} 940 -490 0 1 {name=l60 sig_type=std_logic lab=a21}
C {lab_pin.sym} 900 -460 0 0 {name=l61 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 940 -460 0 1 {name=l62 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -380 0 0 {name=ML22 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -350 0 1 {name=l63 sig_type=std_logic lab=a23}
C {lab_pin.sym} 940 -410 0 1 {name=l64 sig_type=std_logic lab=a22}
C {lab_pin.sym} 900 -380 0 0 {name=l65 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 940 -380 0 1 {name=l66 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -300 0 0 {name=ML23 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -270 0 1 {name=l67 sig_type=std_logic lab=a24}
C {lab_pin.sym} 940 -330 0 1 {name=l68 sig_type=std_logic lab=a23}
C {lab_pin.sym} 900 -300 0 0 {name=l69 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 940 -300 0 1 {name=l70 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -220 0 0 {name=ML24 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -190 0 1 {name=l71 sig_type=std_logic lab=cas}
C {lab_pin.sym} 940 -250 0 1 {name=l72 sig_type=std_logic lab=a24}
C {lab_pin.sym} 900 -220 0 0 {name=l73 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 940 -220 0 1 {name=l74 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -540 0 0 {name=ML30 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -510 0 1 {name=l75 sig_type=std_logic lab=a31}
C {lab_pin.sym} 1200 -570 0 1 {name=l76 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1160 -540 0 0 {name=l77 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 1200 -540 0 1 {name=l78 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -460 0 0 {name=ML31 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 1 {name=l79 sig_type=std_logic lab=a32}
C {lab_pin.sym} 1200 -490 0 1 {name=l80 sig_type=std_logic lab=a31}
C {lab_pin.sym} 1160 -460 0 0 {name=l81 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 1200 -460 0 1 {name=l82 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -380 0 0 {name=ML32 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -350 0 1 {name=l83 sig_type=std_logic lab=a33}
C {lab_pin.sym} 1200 -410 0 1 {name=l84 sig_type=std_logic lab=a32}
C {lab_pin.sym} 1160 -380 0 0 {name=l85 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 1200 -380 0 1 {name=l86 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -300 0 0 {name=ML33 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -270 0 1 {name=l87 sig_type=std_logic lab=a34}
C {lab_pin.sym} 1200 -330 0 1 {name=l88 sig_type=std_logic lab=a33}
C {lab_pin.sym} 1160 -300 0 0 {name=l89 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 1200 -300 0 1 {name=l90 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -220 0 0 {name=ML34 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -190 0 1 {name=l91 sig_type=std_logic lab=cas}
C {lab_pin.sym} 1200 -250 0 1 {name=l92 sig_type=std_logic lab=a34}
C {lab_pin.sym} 1160 -220 0 0 {name=l93 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 1200 -220 0 1 {name=l94 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -540 0 0 {name=ML40 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -510 0 1 {name=l95 sig_type=std_logic lab=a41}
C {lab_pin.sym} 1460 -570 0 1 {name=l96 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1420 -540 0 0 {name=l97 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 1460 -540 0 1 {name=l98 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -460 0 0 {name=ML41 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -430 0 1 {name=l99 sig_type=std_logic lab=a42}
C {lab_pin.sym} 1460 -490 0 1 {name=l100 sig_type=std_logic lab=a41}
C {lab_pin.sym} 1420 -460 0 0 {name=l101 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 1460 -460 0 1 {name=l102 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -380 0 0 {name=ML42 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -350 0 1 {name=l103 sig_type=std_logic lab=a43}
C {lab_pin.sym} 1460 -410 0 1 {name=l104 sig_type=std_logic lab=a42}
C {lab_pin.sym} 1420 -380 0 0 {name=l105 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 1460 -380 0 1 {name=l106 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -300 0 0 {name=ML43 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -270 0 1 {name=l107 sig_type=std_logic lab=a44}
C {lab_pin.sym} 1460 -330 0 1 {name=l108 sig_type=std_logic lab=a43}
C {lab_pin.sym} 1420 -300 0 0 {name=l109 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 1460 -300 0 1 {name=l110 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -220 0 0 {name=ML44 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -190 0 1 {name=l111 sig_type=std_logic lab=cas}
C {lab_pin.sym} 1460 -250 0 1 {name=l112 sig_type=std_logic lab=a44}
C {lab_pin.sym} 1420 -220 0 0 {name=l113 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 1460 -220 0 1 {name=l114 sig_type=std_logic lab=vdda}
T {load: 5 series x 5 parallel bias units (W/L = 1 like the vbsf diode), 1 uA;} 400 -620 0 0 0.2 0.2 {}
T {400 um2 keeps its share of the offset near 0.1 mV} 400 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MC l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l115 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 -130 0 1 {name=l116 sig_type=std_logic lab=cas}
C {lab_pin.sym} 380 -100 0 0 {name=l117 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 420 -100 0 1 {name=l118 sig_type=std_logic lab=cas}
T {wide on vbsf: weak inversion leaves the array about 0.3 V of Vsd} 490 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 60 340 0 0 {name=CWH model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 60 310 0 1 {name=l119 sig_type=std_logic lab=hold}
C {lab_pin.sym} 60 370 0 1 {name=l120 sig_type=std_logic lab=vssa}
T {hold wiring} 130 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 340 0 0 {name=CWO model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 310 0 1 {name=l121 sig_type=std_logic lab=out}
C {lab_pin.sym} 400 370 0 1 {name=l122 sig_type=std_logic lab=vssa}
T {out wiring} 470 330 0 0 0.2 0.2 {}
