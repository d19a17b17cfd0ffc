* beiloft carrier loss and return in the high range
.include $ROOT/cir/beiloft.spice
.include $ROOT/benches/coil.inc
.include $ROOT/benches/agc.inc

* AMPLITUDE CONTROL AND LOSS
* The amplitude control brings the high range up to amp_high and holds the
* envelope from 50 us. The emf then drops to zero in 10 ns, stays off for gap,
* and comes back to the held envelope over ramp (10 ns for a return at once),
* and the run ends 25 us after the return.
.param gap = 20u
.param ramp = 10n
.csparam back_c = {50u + gap + ramp}
.csparam stop_c = {75u + gap + ramp}
vampset ampset 0 dc {amp_high}
vagcon agcon 0 pwl(0 0 10n 1 50u 1 50.01u 0)
venvfix envfix 0 dc 0
vfade fade 0 pwl(0 1 50u 1 50.01u 0 {50u + gap} 0 {50u + gap + ramp} 1)

* DUT, HIGH-RANGE STRAP AND LOAD
xdut rfp rfn range_hi vout pgood 0 beiloft
rstraphi range_hi vout 1
bload vout 0 i = {iload}*tanh(v(vout)/0.05)

.control
set num_threads=1
option method=gear interp
set wr_singlescale
set wr_vecnames
tran 5n $&stop_c 0 2n
write loss.raw
meas tran loss_peak_v max v(vout) from=$&back_c
.endc
.end
