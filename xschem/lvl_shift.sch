v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p0 lab=in_l}
C {opin.sym} -400 -360 0 0 {name=p1 lab=out}
C {opin.sym} -400 -320 0 0 {name=p2 lab=outb}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=vddl}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vdda}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MLP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=inb_l}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in_l}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vddl}
T {drives only two small gates} 40 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MLN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=inb_l}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=in_l}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vssa}
T {drives only two small gates} 40 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MN1 w=4u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 200 0 0 {name=l10 sig_type=std_logic lab=in_l}
C {lab_pin.sym} 320 230 0 0 {name=l11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 320 200 0 0 {name=l12 sig_type=std_logic lab=vssa}
T {wide, so 1.08 V of gate drive at ss and 0 C beats the latch twice over} 340 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MN2 w=4u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l13 sig_type=std_logic lab=y}
C {lab_pin.sym} 580 200 0 0 {name=l14 sig_type=std_logic lab=inb_l}
C {lab_pin.sym} 620 230 0 0 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 200 0 0 {name=l16 sig_type=std_logic lab=vssa}
T {matched to MN1} 640 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP1 w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l17 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 0 0 0 {name=l18 sig_type=std_logic lab=y}
C {lab_pin.sym} 320 -30 0 0 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 0 0 0 {name=l20 sig_type=std_logic lab=vdda}
T {weak and long, so the pull-down wins at VDDA 3.6 V} 340 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP2 w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l21 sig_type=std_logic lab=y}
C {lab_pin.sym} 580 0 0 0 {name=l22 sig_type=std_logic lab=x}
C {lab_pin.sym} 620 -30 0 0 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 0 0 0 {name=l24 sig_type=std_logic lab=vdda}
T {matched to MP1} 640 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MOP1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=x}
C {lab_pin.sym} 920 -30 0 0 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 920 0 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {out follows in_l} 940 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MON1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 200 0 0 {name=l30 sig_type=std_logic lab=x}
C {lab_pin.sym} 920 230 0 0 {name=l31 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 920 200 0 0 {name=l32 sig_type=std_logic lab=vssa}
T {out follows in_l} 940 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MOP2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l33 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1180 0 0 0 {name=l34 sig_type=std_logic lab=y}
C {lab_pin.sym} 1220 -30 0 0 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 0 0 0 {name=l36 sig_type=std_logic lab=vdda}
T {complement} 1240 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MON2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l37 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1180 200 0 0 {name=l38 sig_type=std_logic lab=y}
C {lab_pin.sym} 1220 230 0 0 {name=l39 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 200 0 0 {name=l40 sig_type=std_logic lab=vssa}
T {complement} 1240 155 0 0 0.2 0.2 {}
