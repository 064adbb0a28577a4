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
C {ipin.sym} -360 -310 0 0 {name=p8 lab=pdb}
C {ipin.sym} -360 -280 0 0 {name=p9 lab=rst}
C {iopin.sym} -360 -250 0 0 {name=p6 lab=vdda}
C {iopin.sym} -360 -220 0 0 {name=p7 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 0 0 0 {name=MSN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} -180 30 0 1 {name=l2 sig_type=std_logic lab=hold}
C {lab_pin.sym} -220 0 0 0 {name=l3 sig_type=std_logic lab=sh}
C {lab_pin.sym} -180 0 0 1 {name=l4 sig_type=std_logic lab=vssa}
T {minimum size: pedestal under 1.1 mV, about 0.6 mV/V of level} -110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 160 0 0 {name=MSP l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 190 0 1 {name=l5 sig_type=std_logic lab=hold}
C {lab_pin.sym} -180 130 0 1 {name=l6 sig_type=std_logic lab=mid}
C {lab_pin.sym} -220 160 0 0 {name=l7 sig_type=std_logic lab=shb}
C {lab_pin.sym} -180 160 0 1 {name=l8 sig_type=std_logic lab=vdda}
T {same size as MSN so the gate feedthrough cancels} -110 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 240 0 0 {name=RH w=0.5u l=250u model=rhigh body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 210 0 0 {name=l190 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 270 0 0 {name=l191 sig_type=std_logic lab=mid}
T {0.8 M ahead of the switch: with the hold a 0.2 MHz pole against wideband OTA noise, settled within the sample period. The switch sits next to the hold, so no small node floats between them} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 240 0 0 {name=MB l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l192 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 270 0 1 {name=l193 sig_type=std_logic lab=mid}
C {lab_pin.sym} 180 240 0 0 {name=l194 sig_type=std_logic lab=rst}
C {lab_pin.sym} 220 240 0 1 {name=l195 sig_type=std_logic lab=vssa}
T {shorts RH while Cf is shorted, so the follower's wake kick on the hold leaves no RC tail at the CTIA output} 240 280 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=ML l=14u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l15 sig_type=std_logic lab=cas}
C {lab_pin.sym} 420 -330 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 -300 0 0 {name=l17 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 420 -300 0 1 {name=l18 sig_type=std_logic lab=vdda}
T {load, 1 uA at W/L = 1; 196 um2 adds 0.13 mV of offset and keeps the vbsf line light enough to wake fast} 490 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=MK l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l19 sig_type=std_logic lab=cas}
C {lab_pin.sym} 820 -330 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 780 -300 0 0 {name=l21 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 820 -300 0 1 {name=l22 sig_type=std_logic lab=vdda}
T {holds cas at vdda in power-down, where the load leaves it floating and the vbsf edge kicks it up} 890 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MC l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l115 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 -130 0 1 {name=l116 sig_type=std_logic lab=cas}
C {lab_pin.sym} 380 -100 0 0 {name=l117 sig_type=std_logic lab=vbsf}
C {lab_pin.sym} 420 -100 0 1 {name=l118 sig_type=std_logic lab=cas}
T {wide on vbsf: weak inversion leaves the array about 0.3 V of Vsd} 490 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MPH l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l201 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 230 0 1 {name=l202 sig_type=std_logic lab=hold}
C {lab_pin.sym} 780 200 0 0 {name=l203 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 820 200 0 1 {name=l204 sig_type=std_logic lab=vdda}
T {holds the hold at vdda in power-down, so the follower is off with no Vsg; long, because it leaks onto the reset hold for a whole frame} 890 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MPO l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l205 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 430 0 1 {name=l206 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 400 0 0 {name=l207 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 820 400 0 1 {name=l208 sig_type=std_logic lab=vdda}
T {holds out at vdda in power-down, so at wake the follower pulls it down with its hold and never has to rise at 1 uA into 5 pF} 890 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MPL l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l209 sig_type=std_logic lab=in}
C {lab_pin.sym} 820 630 0 1 {name=l210 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 780 600 0 0 {name=l211 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 820 600 0 1 {name=l212 sig_type=std_logic lab=vdda}
T {pulls the CTIA output below a Vt in power-down, against the open switches' leak from holds at vdda, so the next wake always starts from below} 890 580 0 0 0.2 0.2 {}
