* beiloft substrate current of the PNPs under the gate-tied PMOS wells: high range at amp_high, full load
.include $ROOT/cir/beiloft.spice
.include $ROOT/benches/coil.inc
.include $ROOT/benches/agc.inc

* AMPLITUDE CONTROL
* As in benches/settle.sp.
vampset ampset 0 dc {amp_high}
vagcon agcon 0 pwl(0 0 2u 0 2.01u 3)
venvfix envfix 0 dc 0.27
vfade fade 0 dc 1

* DUT, HIGH-RANGE STRAP AND LOAD
* The core is build/extracted/rectifier_core_junctions.spice, whose PNPs are xpnp1 to xpnp20.
xdut rfp rfn vout vout pgood 0 beiloft
bload vout 0 i = {iload}*tanh(v(vout)/0.05)
.ic v(vout)=1.0 v(xdut.gate)=0.665

.control
set num_threads=1
option method=gear
save v(vout) v(rfp) v(rfn)
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  save @q.xdut.xcore.xpnp{$n}.qpnpmpa[ic]
end
tran 2n 40u

* SUBSTRATE CURRENT
* Averaged over the last 5 us, fifty carrier cycles of a rail that settles
* in about 20 us. A PNP's collector current is negative as it leaves into
* the substrate.
let isub = 0*time
let pnps = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let isub = isub - @q.xdut.xcore.xpnp{$n}.qpnpmpa[ic]
  let pnps = pnps + length(@q.xdut.xcore.xpnp{$n}.qpnpmpa[ic])/length(time)
end
meas tran isub_avg avg isub from=35u to=40u > /dev/null
meas tran isub_peak max isub from=35u to=40u > /dev/null
meas tran rail avg v(vout) from=35u to=40u > /dev/null
let isub_ua = isub_avg*1e6
let isub_peak_ua = isub_peak*1e6
echo "vout_v = $&rail"

* a missing PNP would leave its current out, so no figure is printed then
if pnps = 20
  echo "isub_ua = $&isub_ua"
  echo "isub_peak_ua = $&isub_peak_ua"
else
  echo "only $&pnps of the 20 PNPs found: no isub_ua"
end
.endc
.end
