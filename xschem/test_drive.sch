v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -480 0 0 {name=p8 lab=arm}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=armb}
C {ipin.sym} -400 -400 0 0 {name=p0 lab=tst}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=tstb}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=vth}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=vtl}
C {opin.sym} -400 -240 0 0 {name=p4 lab=plA}
C {opin.sym} -400 -200 0 0 {name=p5 lab=plB}
C {ipin.sym} -400 -600 0 0 {name=p10 lab=ctr}
C {ipin.sym} -400 -560 0 0 {name=p11 lab=ctrb}
C {ipin.sym} -400 -520 0 0 {name=p12 lab=vctr}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MA1N w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 sig_type=std_logic lab=plA}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=arm}
C {lab_pin.sym} 20 230 0 0 {name=l3 sig_type=std_logic lab=vth}
C {lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=vssa}
T {plate A on vth only while armed, so idle plates share vtl; transmission gate, settles 60 fF in nanoseconds} 40 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MA1P w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 sig_type=std_logic lab=plA}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=armb}
C {lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=vth}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vdda}
T {PMOS half carries vth near 1.1 V} 40 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MA2N w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l9 sig_type=std_logic lab=plA}
C {lab_pin.sym} 280 200 0 0 {name=l10 sig_type=std_logic lab=armb}
C {lab_pin.sym} 320 230 0 0 {name=l11 sig_type=std_logic lab=low}
C {lab_pin.sym} 320 200 0 0 {name=l12 sig_type=std_logic lab=vssa}
T {NMOS half carries the low level, 0.6 to 0.95 V} 340 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MA2P w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l13 sig_type=std_logic lab=plA}
C {lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=arm}
C {lab_pin.sym} 320 -30 0 0 {name=l15 sig_type=std_logic lab=low}
C {lab_pin.sym} 320 0 0 0 {name=l16 sig_type=std_logic lab=vdda}
T {completes the gate} 340 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MB1N w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l17 sig_type=std_logic lab=plB}
C {lab_pin.sym} 580 200 0 0 {name=l18 sig_type=std_logic lab=tstb}
C {lab_pin.sym} 620 230 0 0 {name=l19 sig_type=std_logic lab=low}
C {lab_pin.sym} 620 200 0 0 {name=l20 sig_type=std_logic lab=vssa}
T {tst rises on the clock edge where arm falls, so both steps coincide} 640 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MB1P w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l21 sig_type=std_logic lab=plB}
C {lab_pin.sym} 580 0 0 0 {name=l22 sig_type=std_logic lab=tst}
C {lab_pin.sym} 620 -30 0 0 {name=l23 sig_type=std_logic lab=low}
C {lab_pin.sym} 620 0 0 0 {name=l24 sig_type=std_logic lab=vdda}
T {completes the gate} 640 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MB2N w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l25 sig_type=std_logic lab=plB}
C {lab_pin.sym} 880 200 0 0 {name=l26 sig_type=std_logic lab=tst}
C {lab_pin.sym} 920 230 0 0 {name=l27 sig_type=std_logic lab=vth}
C {lab_pin.sym} 920 200 0 0 {name=l28 sig_type=std_logic lab=vssa}
T {same as MA1N} 940 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MB2P w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l29 sig_type=std_logic lab=plB}
C {lab_pin.sym} 880 0 0 0 {name=l30 sig_type=std_logic lab=tstb}
C {lab_pin.sym} 920 -30 0 0 {name=l31 sig_type=std_logic lab=vth}
C {lab_pin.sym} 920 0 0 0 {name=l32 sig_type=std_logic lab=vdda}
T {same as MA1P} 940 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MLN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l33 sig_type=std_logic lab=low}
C {lab_pin.sym} 1180 200 0 0 {name=l34 sig_type=std_logic lab=ctrb}
C {lab_pin.sym} 1220 230 0 0 {name=l35 sig_type=std_logic lab=vtl}
C {lab_pin.sym} 1220 200 0 0 {name=l36 sig_type=std_logic lab=vssa}
T {low level on vtl except from the centring step to the end of a normal frame} 1240 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MLP w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l37 sig_type=std_logic lab=low}
C {lab_pin.sym} 1180 0 0 0 {name=l38 sig_type=std_logic lab=ctr}
C {lab_pin.sym} 1220 -30 0 0 {name=l39 sig_type=std_logic lab=vtl}
C {lab_pin.sym} 1220 0 0 0 {name=l40 sig_type=std_logic lab=vdda}
T {completes the gate} 1240 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=MCN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l41 sig_type=std_logic lab=low}
C {lab_pin.sym} 1480 200 0 0 {name=l42 sig_type=std_logic lab=ctr}
C {lab_pin.sym} 1520 230 0 0 {name=l43 sig_type=std_logic lab=vctr}
C {lab_pin.sym} 1520 200 0 0 {name=l44 sig_type=std_logic lab=vssa}
T {both idle plates step to vctr after reset opens, which starts both outputs near the window centre} 1540 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MCP w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l45 sig_type=std_logic lab=low}
C {lab_pin.sym} 1480 0 0 0 {name=l46 sig_type=std_logic lab=ctrb}
C {lab_pin.sym} 1520 -30 0 0 {name=l47 sig_type=std_logic lab=vctr}
C {lab_pin.sym} 1520 0 0 0 {name=l48 sig_type=std_logic lab=vdda}
T {completes the gate} 1540 -45 0 0 0.2 0.2 {}
