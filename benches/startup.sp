* beiloft start-up: low range at amp_low, full load, rail from 0 V
.include $ROOT/cir/beiloft.spice
.include $ROOT/benches/coil.inc
.include $ROOT/benches/agc.inc
.include $ROOT/build/iq_probes.inc

* EMF
* The first run finds the emf at which amp_low holds once the rail is
* regulated, with the bench-side amplitude control on. The start-up run then
* applies that emf as a fixed sine from 0 V, so the amplitude sags while the
* rail charges, as it does with a real coil.
vampset ampset 0 dc {amp_low}
vagcon agcon 0 pwl(0 0 10n 1)
venvfix envfix 0 dc 0
vfade fade 0 dc 1

* DUT AND LOAD
xdut rfp rfn 0 vout pgood 0 beiloft
bload vout 0 i = {iload}*tanh(v(vout)/0.05)

* SAVED VECTORS
* build/iq_probes.inc holds the device currents of the blocks that count as
* quiescent, written from the netlists by meas/iq.py --emit.
.save v(vout) v(pgood) v(rfp) v(rfn) v(env) v(ampset) v(xdut.vref) v(xdut.ready_b)

.control
set num_threads=1
option method=gear

* EMF CALIBRATION
tran 2n 60u
meas tran emf_cal avg v(env) from=59u to=60u
alter @vagcon[pwl] = [ 0 0 1 0 ]
alter venvfix = $&emf_cal
set emf_s = "$&emf_cal"

* START-UP RUN
tran 2n 75u
let vin = v(rfp) - v(rfn)
meas tran amp_end max vin from=74u to=75u
let amp_mv = amp_end*1000
let emf_mv = $emf_s*1000
echo "amp_mv = $&amp_mv"
echo "emf_mv = $&emf_mv"
write startup.raw
.endc
.end
