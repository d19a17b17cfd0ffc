* beiloft carrier envelopes: slow rise, long fade to zero and return
.include $ROOT/cir/beiloft.spice
.include $ROOT/benches/coil.inc
.include $ROOT/benches/agc.inc

* ENVELOPE
* The amplitude control follows a 300 us ramp from 0 to the range's amplitude
* and holds it to 360 us. The envelope is then frozen, so the control cannot
* wind up while the carrier is gone, and the emf fades to zero in 10 us, stays
* off for 100 us and returns in 10 us.
.param range_high = 0
.param stop = 560u
.csparam stop_c = {stop}
.param amplitude = {range_high > 0.5 ? amp_high : amp_low}
vampset ampset 0 pwl(0 0 300u {amplitude})
vagcon agcon 0 pwl(0 0 10n 1 359u 1 359.01u 0)
venvfix envfix 0 dc 0
vfade fade 0 pwl(0 1 360u 1 370u 0 470u 0 480u 1)

* DUT, RANGE STRAP AND LOAD
xdut rfp rfn range_hi vout pgood 0 beiloft
rstraphi range_hi vout {range_high > 0.5 ? 1 : 1e12}
rstraplo range_hi 0 {range_high > 0.5 ? 1e12 : 1}
bload vout 0 i = {iload}*tanh(v(vout)/0.05)

.control
set num_threads=1
option method=gear
set wr_singlescale
set wr_vecnames
save v(vout) v(pgood) v(rfp) v(rfn) v(xdut.vref) v(xdut.ready_b) v(ampset)
tran 2n $&stop_c

* FIRST ASSERTION
* A logic level counts once the rail has passed 0.3 V. A run stopped early
* (stop under 560u) prints these two figures alone.
let half_pgood = v(pgood) - 0.5*v(vout)
let half_ready = v(xdut.ready_b) - 0.5*v(vout)
let t_floor = -1
let t_ready = -1
let t_good = -1
meas tran t_floor when v(vout)=0.3 rise=1
if t_floor > 0
  meas tran t_ready when half_ready=0 fall=1 from=$&t_floor
  meas tran t_good when half_pgood=0 rise=1 from=$&t_floor
end
if t_ready > 0 & t_good > 0
  let ready_first_rail_v = -1
  let pgood_first_rail_v = -1
  meas tran ready_first_rail_v find v(vout) at=$&t_ready
  meas tran pgood_first_rail_v find v(vout) at=$&t_good
  let ready_first_us = t_ready*1e6
  let pgood_first_us = t_good*1e6
  echo "ready_first_us = $&ready_first_us"
  echo "ready_first_rail_v = $&ready_first_rail_v"
  echo "pgood_first_us = $&pgood_first_us"
  echo "pgood_first_rail_v = $&pgood_first_rail_v"
else
  echo "ERROR: ready_b never fell or pgood never rose"
end
wrdata envelope.dat v(vout) v(pgood) v(xdut.vref) v(xdut.ready_b) v(ampset)

* FIGURES
if stop_c > 559u
  let vin = v(rfp) - v(rfn)
  meas tran amp_hold max vin from=354u to=355u
  meas tran rail_hold avg v(vout) from=350u to=355u
  meas tran rail_off_min min v(vout) from=370u to=480u
  meas tran rail_peak max v(vout)
* The window opens at 470 us because in the high range the rail peaks while
* the emf is still returning.
  meas tran rail_return_peak max v(vout) from=470u to=560u
  meas tran rail_end avg v(vout) from=555u to=560u
  meas tran pgood_end avg v(pgood) from=555u to=560u
  let amp_hold_mv = amp_hold*1000
  echo "amp_hold_mv = $&amp_hold_mv"
  echo "rail_hold_v = $&rail_hold"
  echo "rail_off_min_v = $&rail_off_min"
  echo "rail_peak_v = $&rail_peak"
  echo "rail_return_peak_v = $&rail_return_peak"
  echo "rail_end_v = $&rail_end"
  echo "pgood_end_v = $&pgood_end"
end
.endc
.end
