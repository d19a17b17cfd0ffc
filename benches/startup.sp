* beiloft start-up: low range at amp_low, full load, rail from 0 V
.include $ROOT/cir/beiloft.spice
.include $ROOT/benches/coil.inc
.include $ROOT/build/iq_probes.inc
vemf emf rfn sin(0 {emf} {carrier_hz})

* first guess of the emf, replaced after the calibration pass
.param emf = {amp_low/coil_q*1.3}
.csparam amp_target = {amp_low}
.csparam carrier = {carrier_hz}
.csparam emf_first = {emf}

* DUT AND LOAD
xdut rfp rfn 0 vout pgood 0 beiloft
bload vout 0 i = {iload}*tanh(v(vout)/0.05)

* SAVED VECTORS
* build/iq_probes.inc holds the device currents of the blocks that count as
* quiescent, written from the netlists by meas/iq.py --emit.
.save v(vout) v(pgood) v(rfp) v(rfn) v(xdut.vref) v(xdut.ready_b)

.control
set num_threads=1
option method=gear

* EMF CALIBRATION
* The emf is set so that amp_low holds once the rail is regulated, so one
* pass finds the settled amplitude and the emf is scaled by the shortfall.
tran 2n 50u
let vin = v(rfp) - v(rfn)
meas tran cal_amp max vin from=49u to=50u
let emf_run = emf_first*amp_target/cal_amp
alter @vemf[sin] = [ 0 $&emf_run $&carrier ]
set emf_run_s = "$&emf_run"

* START-UP RUN
tran 2n 50u
let vin = v(rfp) - v(rfn)
meas tran amp_end max vin from=49u to=50u
let amp_mv = amp_end*1000
let emf_mv = $emf_run_s*1000
echo "amp_mv = $&amp_mv"
echo "emf_mv = $&emf_mv"
write startup.raw
.endc
.end
