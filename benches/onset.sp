* beiloft onset: low range, full load, amplitude ramped in a fast and a slow pass
.include $ROOT/cir/beiloft.spice
.include $ROOT/benches/coil.inc
.include $ROOT/benches/agc.inc

* AMPLITUDE RAMP
* The bench-side amplitude control follows v(ampset). Each pass holds the
* amplitude for 50 us, then ramps it. The fast pass goes from 100 to 450 mV in
* 100 us and finds where fb first reaches vref with the rail above 0.95 V. With
* the full load the rail only starts from 0 V once the amplitude can carry the
* load near 0 V, and then needs about 20 us to charge, so the fast pass lands
* high. The slow pass therefore starts 90 mV below that amplitude and ends
* 20 mV below it, in 170 us (0.41 mV/us). fb is low-passed over 1 us because
* it rides on vref with carrier ripple once the loop has the rail.
vampset ampset 0 pwl(0 0.10 50u 0.10 150u 0.45)
vagcon agcon 0 pwl(0 0 10n 1)
venvfix envfix 0 dc 0
vfade fade 0 dc 1

* REGULATION FLAG
bfberror fberror 0 v = v(xdut.fb) - v(xdut.vref)
rfberror fberror fbslow 1k
cfberror fbslow 0 1n

* DUT AND LOAD
xdut rfp rfn 0 vout pgood 0 beiloft
bload vout 0 i = {iload}*tanh(v(vout)/0.05)

.control
set num_threads=1
option method=gear

* FAST PASS
save v(ampset) v(fbslow) v(vout)
tran 2n 150u
let reached = v(ampset) + 10*((v(fbslow) le 0) + (v(vout) le 0.95) gt 0)
meas tran fast_first min reached from=50u to=150u
let fast_amp = fast_first
if fast_amp > 0.45
  let fast_amp = 0.45
end
let slow_low = fast_amp - 0.090
let slow_high = fast_amp - 0.020
if slow_low < 0.1
  let slow_low = 0.1
end
alter @vampset[pwl] = [ 0 $&slow_low 50u $&slow_low 220u $&slow_high ]

* SLOW PASS
save v(vout) v(rfp) v(rfn) i(lcoil) @n.xdut.xshunt.xmshunt.nsg13_hv_nmos[ids]
tran 2n 220u
set wr_singlescale
set wr_vecnames
wrdata onset.dat v(vout) v(rfp) v(rfn) i(lcoil) @n.xdut.xshunt.xmshunt.nsg13_hv_nmos[ids]
.endc
.end
