* beiloft reference alone: vref over supply, own current, start-up and ready_b

* SUPPLY
vsup src 0 pwl(0 0 10u {vdd} 60u {vdd} 62u 0.9 90u 0.9 92u 1.1 120u 1.1)
rsup src vdd 1k
crail vdd 0 10p

* CELL
xref vdd 0 vref ibias_ota ibias_cmp ready_b reference

* BIAS LOADS
vmota vdd ldota 0
xlota ibias_ota ibias_ota ldota ldota sg13_lv_pmos w=1u l=10u ng=1 m=1
vmcmp vdd ldcmp 0
xlcmp ibias_cmp ibias_cmp ldcmp ldcmp sg13_lv_pmos w=1u l=10u ng=1 m=1

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 20n 120u
let tend = time[length(time) - 1]

* SETTLED VALUES
let vref_nom = -1
let vref_lo = -1
let vref_hi = -1
let vdd_nom = -1
let isup = 0
let iota = 0
let icmp = 0
meas tran vref_nom avg v(vref) from=50u to=60u > /dev/null
meas tran vref_lo avg v(vref) from=80u to=90u > /dev/null
meas tran vref_hi avg v(vref) from=110u to=120u > /dev/null
meas tran vdd_nom avg v(vdd) from=50u to=60u > /dev/null
meas tran isup avg i(vsup) from=50u to=60u > /dev/null
meas tran iota avg i(vmota) from=50u to=60u > /dev/null
meas tran icmp avg i(vmcmp) from=50u to=60u > /dev/null

* START-UP
let t95 = -1
let tready = -1
let vref95 = 0.95*vref_nom
let vhalf = 0.5*vdd_nom
meas tran t95 when v(vref)=vref95 cross=last > /dev/null
meas tran tready when v(ready_b)=vhalf fall=1 > /dev/null
let ibias_ready = 0
if tready > 0
  meas tran ibias_ready find i(vmota) at=tready > /dev/null
end

* REPORT
* A reference that never starts gets the failing rise time 999, as in the
* start-up bench, so that the row fails on a value and not on a missing one.
if tend > 119u & vref_nom >= 0 & vref_nom < 0.25
  echo "reference never started: vref $&vref_nom V at 50 to 60 us"
  echo "t95_us = 999"
else
if tend < 119u | vref_nom < 0 | vref_lo < 0 | vref_hi < 0 | vdd_nom < 0 | t95 < 0 | tready < 0 | ibias_ready <= 0 | iota <= 0 | icmp <= 0
  echo "ERROR: a measurement of the reference failed"
else
  let err_nom = abs(vref_nom - 0.5)
  let err_lo = abs(vref_lo - 0.5)
  let err_hi = abs(vref_hi - 0.5)
  let err_max = err_nom
  if err_lo > err_max
    let err_max = err_lo
  end
  if err_hi > err_max
    let err_max = err_hi
  end
  let vref_err_pct = 200*err_max
  let iq_na = (-isup - iota - icmp)*1e9
  let ibias_ota_na = iota*1e9
  let ibias_cmp_na = icmp*1e9
  let t95_us = t95*1e6
  let ready_us = tready*1e6
  let ready_ibias_pct = 100*ibias_ready/iota
  echo "vref_v = $&vref_nom"
  echo "vref_lo_v = $&vref_lo"
  echo "vref_hi_v = $&vref_hi"
  echo "vref_err_pct = $&vref_err_pct"
  echo "iq_na = $&iq_na"
  echo "ibias_ota_na = $&ibias_ota_na"
  echo "ibias_cmp_na = $&ibias_cmp_na"
  echo "t95_us = $&t95_us"
  echo "ready_us = $&ready_us"
  echo "ready_ibias_pct = $&ready_ibias_pct"
end
end
.endc

.end
