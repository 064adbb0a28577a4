v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p0 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=vbcp}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=vbcn}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT1 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {tail unit, 1 uA at vbp, long for mirror accuracy} 40 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MT2 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdda}
T {tail unit} 240 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MT3 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vdda}
T {tail unit} 440 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MT4 w=4u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 -30 0 0 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vdda}
T {tail unit} 640 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M1 w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 170 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=tail}
T {weak inversion, gm/ID near 14; 20 um2 keeps Cin small and raises Vsg over the cascode} 40 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=M2 w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l21 sig_type=std_logic lab=n2}
C {lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 170 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 200 0 0 {name=l24 sig_type=std_logic lab=tail}
T {matched to M1} 440 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M3 w=20u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l25 sig_type=std_logic lab=c1}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 20 370 0 0 {name=l27 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 400 0 0 {name=l28 sig_type=std_logic lab=tail}
T {four times the density of M1, so vbcp = vref - 0.15 V leaves 0.15 V on the pair} 40 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=M4 w=20u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 400 0 0 {name=l30 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 420 370 0 0 {name=l31 sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 400 0 0 {name=l32 sig_type=std_logic lab=tail}
T {matched to M3} 440 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M5 w=20u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l33 sig_type=std_logic lab=c1}
C {lab_pin.sym} -20 600 0 0 {name=l34 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 20 630 0 0 {name=l35 sig_type=std_logic lab=m1}
C {lab_pin.sym} 20 600 0 0 {name=l36 sig_type=std_logic lab=vssa}
T {density of the bias convention (W/L = 10), long for output resistance} 40 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=M6 w=20u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 600 0 0 {name=l38 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 420 630 0 0 {name=l39 sig_type=std_logic lab=m2}
C {lab_pin.sym} 420 600 0 0 {name=l40 sig_type=std_logic lab=vssa}
T {matched to M5} 440 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M7 w=8u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l41 sig_type=std_logic lab=m1}
C {lab_pin.sym} -20 800 0 0 {name=l42 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 830 0 0 {name=l43 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 800 0 0 {name=l44 sig_type=std_logic lab=vssa}
T {long, low gm against the pair for noise; 8 um wide for a Vdsat near 0.2 V, so vbcn can sit 85 mV lower} 40 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=M8 w=8u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l45 sig_type=std_logic lab=m2}
C {lab_pin.sym} 380 800 0 0 {name=l46 sig_type=std_logic lab=c1}
C {lab_pin.sym} 420 830 0 0 {name=l47 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 420 800 0 0 {name=l48 sig_type=std_logic lab=vssa}
T {matched to M7} 440 755 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CC model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 800 230 0 0 {name=l50 sig_type=std_logic lab=vssa}
T {0.5 pF load compensation, keeps 65 deg with the drawn output and cascode nodes} 840 155 0 0 0.2 0.2 {}
