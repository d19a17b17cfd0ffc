* beiloft onset: low range, full load, amplitude ramped in a fast and a slow pass
.include $ROOT/cir/beiloft.spice
.include $ROOT/benches/coil.inc
.include $ROOT/benches/agc.inc

* AMPLITUDE RAMP
* The bench-side amplitude control follows v(ampset). Each pass holds the
* amplitude for 50 us while the rail charges, then ramps it. The fast pass
* goes from 220 to 420 mV in 100 us. The slow pass starts 25 mV below the last
* amplitude at which the fast pass did not regulate and ends 10 mV above it,
* in 150 us (0.23 mV/us).
vampset ampset 0 pwl(0 0.22 50u 0.22 150u 0.42)
vagcon agcon 0 pwl(0 0 10n 1)
venvfix envfix 0 dc 0
vfade fade 0 dc 1

* DUT AND LOAD
xdut rfp rfn 0 vout pgood 0 beiloft
bload vout 0 i = {iload}*tanh(v(vout)/0.05)

.control
set num_threads=1
option method=gear

* FAST PASS
save v(ampset) v(xdut.fb) v(xdut.vref)
tran 2n 150u
let below = v(ampset)*((v(xdut.fb) - v(xdut.vref)) le 0)
meas tran fast_last max below from=50u to=150u
let slow_low = fast_last - 0.025
let slow_high = fast_last + 0.010
if slow_low < 0.2
  let slow_low = 0.2
  let slow_high = 0.235
end
alter @vampset[pwl] = [ 0 $&slow_low 50u $&slow_low 200u $&slow_high ]

* SLOW PASS
save v(vout) v(rfp) v(rfn) i(lcoil) @n.xdut.xshunt.xmshunt.nsg13_hv_nmos[ids]
tran 2n 200u
set wr_singlescale
set wr_vecnames
wrdata onset.dat v(vout) v(rfp) v(rfn) i(lcoil) @n.xdut.xshunt.xmshunt.nsg13_hv_nmos[ids]
.endc
.end
