SHIPRO model: dual CTIA core at its ports

* supplies and reference, as in the channel harness
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}
iref_bench refg 0 1u
xrefD refg refg vbench vbench sg13_hv_pmos w=4u l=4u ng=1 m=1
xrefO ibias refg vbench vbench sg13_hv_pmos w=4u l=4u ng=1 m=1

* bias on
vpd pd 0 0
xbias ibias pd 0 vdda vbp vbcp vbcn vbsf vref vth vtl vctr vdda 0 bias

* Hold every signal port of the core at its operating level through a source, so each
* source's current is that port's admittance. The levels are set to the bias block's vref
* and vtl once it has settled. Reset is open, as while integrating.
vrst rst 0 0
* gain pins from the bench's high_gain parameter
vhg hg 0 {high_gain*vdd}
vhgb hgb 0 {(1-high_gain)*vdd}
xcore inA inB outA outB vref rst plA plB vbp vbcp vbcn hg hgb vdda 0 ctia_core
vlevelRef level_ref 0 dc 1.1
vlevelTl level_tl 0 dc 0.6
vinA inA level_ref dc 0 ac 0
vinB inB level_ref dc 0 ac 0
voutA outA level_ref dc 0 ac 0
voutB outB level_ref dc 0 ac 0
vplA plA level_tl dc 0 ac 0
vplB plB level_tl dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* Set the port levels to the bias block's own, then read the leakage into each input
op
let level_ref = v(vref)
let level_tl = v(vtl)
alter vlevelref dc = $&level_ref
alter vleveltl dc = $&level_tl
destroy
op
let level_ref = v(vref)
let level_th = v(vth)
let level_tl = v(vtl)
echo "model vref $&level_ref"
echo "model vth $&level_th"
echo "model vtl $&level_tl"
let leak_a = i(vina)
let leak_b = i(vinb)
echo "model leak_a $&leak_a"
echo "model leak_b $&leak_b"

* Drive each port in turn at 1 kHz and read every port current
foreach port vina vinb vouta voutb vpla vplb vdda
  alter $port acmag = 1
  ac lin 1 1k 1k
  let re = real(i(vina))
  let im = imag(i(vina))
  echo "model y $port vina $&re $&im"
  let re = real(i(vinb))
  let im = imag(i(vinb))
  echo "model y $port vinb $&re $&im"
  let re = real(i(vouta))
  let im = imag(i(vouta))
  echo "model y $port vouta $&re $&im"
  let re = real(i(voutb))
  let im = imag(i(voutb))
  echo "model y $port voutb $&re $&im"
  let re = real(i(vpla))
  let im = imag(i(vpla))
  echo "model y $port vpla $&re $&im"
  let re = real(i(vplb))
  let im = imag(i(vplb))
  echo "model y $port vplb $&re $&im"
  alter $port acmag = 0
  destroy
end

* Sweep each output across its range, at two input offsets, for the static gain curve
dc vouta -1.3 1.6 0.01 vina 0 1m 1m
wrdata transfer_a.txt i(vouta)
destroy
dc voutb -1.3 1.6 0.01 vinb 0 1m 1m
wrdata transfer_b.txt i(voutb)
.endc
.end
