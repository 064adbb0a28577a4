* Dual CTIA core

.subckt ctia_core inA inB outA outB vref rst plA plB vbp vbcp vbcn hg hgb vdda vssa

* integrators, non-inverting inputs on vref
xotaA vref inA outA vbp vbcp vbcn vdda vssa ota
xotaB vref inB outB vbp vbcp vbcn vdda vssa ota

* feedback capacitors, Cf1 across the OTA and Cf2 to its far plate, 4 units each a side
* The unit is 2.79 um square, so 1.5 fF/um2 of area plus 40 aF/um of edge gives 12.12 fF. The array's
* wiring and plate fringe bring the default Cf (Cf1 and Cf2 together) to 100 fF in the drawn core.
xcf1A1 inA outA cap_cmim w=2.79u l=2.79u m=1
xcf1A2 inA outA cap_cmim w=2.79u l=2.79u m=1
xcf1A3 inA outA cap_cmim w=2.79u l=2.79u m=1
xcf1A4 inA outA cap_cmim w=2.79u l=2.79u m=1
xcf2A1 inA farA cap_cmim w=2.79u l=2.79u m=1
xcf2A2 inA farA cap_cmim w=2.79u l=2.79u m=1
xcf2A3 inA farA cap_cmim w=2.79u l=2.79u m=1
xcf2A4 inA farA cap_cmim w=2.79u l=2.79u m=1
xcf1B1 inB outB cap_cmim w=2.79u l=2.79u m=1
xcf1B2 inB outB cap_cmim w=2.79u l=2.79u m=1
xcf1B3 inB outB cap_cmim w=2.79u l=2.79u m=1
xcf1B4 inB outB cap_cmim w=2.79u l=2.79u m=1
xcf2B1 inB farB cap_cmim w=2.79u l=2.79u m=1
xcf2B2 inB farB cap_cmim w=2.79u l=2.79u m=1
xcf2B3 inB farB cap_cmim w=2.79u l=2.79u m=1
xcf2B4 inB farB cap_cmim w=2.79u l=2.79u m=1

* test capacitors, 4 units a side, top plate on the drive
xctA1 plA inA cap_cmim w=2.79u l=2.79u m=1
xctA2 plA inA cap_cmim w=2.79u l=2.79u m=1
xctA3 plA inA cap_cmim w=2.79u l=2.79u m=1
xctA4 plA inA cap_cmim w=2.79u l=2.79u m=1
xctB1 plB inB cap_cmim w=2.79u l=2.79u m=1
xctB2 plB inB cap_cmim w=2.79u l=2.79u m=1
xctB3 plB inB cap_cmim w=2.79u l=2.79u m=1
xctB4 plB inB cap_cmim w=2.79u l=2.79u m=1

* dummy units on a fixed net, the ring and the columns between the active ones
xcd1 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd2 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd3 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd4 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd5 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd6 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd7 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd8 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd9 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd10 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd11 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd12 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd13 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd14 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd15 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd16 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd17 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd18 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd19 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd20 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd21 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd22 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd23 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd24 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd25 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd26 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd27 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd28 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd29 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd30 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd31 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd32 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd33 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd34 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd35 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd36 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd37 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd38 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd39 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd40 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd41 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd42 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd43 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd44 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd45 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd46 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd47 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd48 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd49 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd50 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd51 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd52 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd53 vssa vssa cap_cmim w=2.79u l=2.79u m=1
xcd54 vssa vssa cap_cmim w=2.79u l=2.79u m=1

* reset switches across Cf
* Minimum width keeps the released charge near 1 fC, which CDS removes with the reset level.
xswA inA rst outA vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xswB inB rst outB vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1

* gain switches on the far plate of Cf2
* Series switch: at most 4.5 kOhm at 3.0 V, 0 C and an output of 1.47 V, which keeps its pole with Cf2
* and the far plate's 10 fF of wiring near 600 MHz.
xserA farA seriesA outA vssa sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* Shunt switch: only holds the far plate at vref, so it is the series switch's twin in one device.
xshA farA shuntA vref vssa sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xserB farB seriesB outB vssa sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xshB farB shuntB vref vssa sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* switch drivers, one pair a side
* Pull-down: 1/0.45, so the opening switch's gate falls within 0.1 ns.
xdrvSnA shuntA hgb vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 m=1
* Pull-up: 0.3/2, so the closing switch's gate takes 0.6 ns more to reach 1.5 V.
xdrvSpA shuntA hgb vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 m=1
xdrvRnA seriesA hg vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xdrvRpA seriesA hg vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 m=1
xdrvSnB shuntB hgb vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xdrvSpB shuntB hgb vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 m=1
xdrvRnB seriesB hg vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xdrvRpB seriesB hg vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 m=1

.ends ctia_core
