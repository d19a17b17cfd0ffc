* Shunt regulator loop on a Norton model of the rectifier core

* DESIGN AID ONLY. The rectifier core is replaced by a Norton source (a current
* source with a resistor across it), so these figures guide the loop design and
* judge nothing. The rows are taken with the real core.

* OPERATING POINT
* light: low range at 350 mV. light_weak: the same with 250 kohm behind the core. Its Voc
* is 2.4 V because 1.6 V behind 250 kohm cannot carry the 5 uA load at 1.0 V.
* heavy: high range at 700 mV, no load, 150 uA of surplus. heavy_low: 25 uA of surplus.
.param voc=2.1 rout=170k iload=5u istep=0.25u ibias=30n ready=0 tready=30u

* NORTON CORE
inorton 0 vout dc {voc/rout}
rnorton vout 0 {rout}

* LOAD
* The sink stays saturated down to about 0.1 V, so it never drags the rail below vss.
vstep step 0 pwl(0 0 40u 0 40.1u 1 100u 1 100.1u 0)
bload vout 0 i = ({iload} + {istep}*v(step)) * tanh(v(vout)/0.05)

* CELLS
xcap vout 0 output_cap
vdivider vout divider_top 0
xdivider divider_top 0 fb sense divider
vota vout ota_top 0
xota ota_top 0 fb vref ibias 0 drive ota
vprobe drive gate dc 0 ac 0
iprobe 0 drive dc 0 ac 0
vshunt vout shunt_top 0
xshunt shunt_top 0 gate hold shunt

* REFERENCE STAND-INS
vreference refsrc 0 0.5
rreference refsrc vref 1meg
bbias ibias 0 i = {ibias}*tanh(v(ibias)/0.05)
vready readyctl 0 pwl(0 {ready} {tready} {ready} {tready+1u} 0)
bhold hold 0 v = v(vout)*v(readyctl)

.control
set num_threads=1
option noinit
option method=gear reltol=1e-4
let dt = 20n
let i35 = floor(35u/dt)
let i40 = floor(40u/dt)
let i95 = floor(95u/dt)
let i100 = floor(100u/dt)
let i155 = floor(155u/dt)
let i160 = floor(160u/dt)

* REGULATED POINTS AND LOAD STEPS
* Each step is about 20% of the shunt current, up at 40 us and back at 100 us.
* Settling is counted until the rail stays within 1 mV of its final value.
* heavy_load is the 0 to 5 uA step of the load-step row at 150 uA of surplus.
foreach case 1 2 3 4 5
  if $case = 1
    alterparam voc=2.1
    alterparam rout=170k
    alterparam iload=5u
    alterparam istep=0.25u
    set name = light
  end
  if $case = 2
    alterparam voc=2.4
    alterparam rout=250k
    alterparam iload=5u
    alterparam istep=0.1u
    set name = light_weak
  end
  if $case = 3
    alterparam voc=2.5
    alterparam rout=10k
    alterparam iload=0
    alterparam istep=30u
    set name = heavy
  end
  if $case = 4
    alterparam voc=2.5
    alterparam rout=60k
    alterparam iload=0
    alterparam istep=5u
    set name = heavy_low
  end
  if $case = 5
    alterparam voc=2.5
    alterparam rout=10k
    alterparam iload=0
    alterparam istep=5u
    set name = heavy_load
  end
  reset
  tran 20n 160u
  linearize v(vout) i(vshunt) i(vdivider) i(vota)
  let v = v(vout)
  let settled = mean(v[i35,i40])
  let window = v[i40,i100]
  let index = vector(length(window))
  let lowest = vecmin(window)
  let final = mean(v[i95,i100])
  let deviation = settled - lowest
  let atlow = vecmin(index + 1e9*(window gt lowest))
  let recovery = final - window[atlow,length(window)-1]
  let rindex = vector(length(recovery))
  let half = vecmin(rindex + 1e9*(recovery ge 0.5*deviation))
  let fifth = vecmin(rindex + 1e9*(recovery ge 0.184*deviation))
  let outside = abs(window - final) gt 1m
  let back = vecmax(v[i100,i160]) - mean(v[i155,i160])
  let {$name}_rail_v = settled
  let {$name}_shunt_ua = mean(i(vshunt)[i35,i40])*1e6
  let {$name}_dev_mv = deviation*1e3
  let {$name}_overshoot_pct = 100*(vecmax(window[atlow,length(window)-1]) - final)/deviation
  let {$name}_settle_us = vecmax(outside*index)*dt*1e6
  let {$name}_tau_us = (fifth - half)*dt*1e6
  let {$name}_back_mv = back*1e3
  print {$name}_rail_v {$name}_shunt_ua {$name}_dev_mv {$name}_overshoot_pct {$name}_settle_us {$name}_tau_us {$name}_back_mv
  if $case = 1
    let divider_na = mean(i(vdivider)[i35,i40])*1e9
    let ota_na = mean(i(vota)[i35,i40])*1e9
    print divider_na ota_na
  end
end

* START-UP AT THE LIGHT POINT, HOLD RELEASED AT 30 US
* Settling is counted from the release until the rail stays within 10 mV of its final value.
alterparam voc=2.1
alterparam rout=170k
alterparam iload=5u
alterparam istep=0
alterparam ready=1
reset
tran 20n 150u uic
linearize v(vout) v(gate) i(vshunt)
let v = v(vout)
let index = vector(length(v))
let i29 = floor(29u/dt)
let i30 = floor(30u/dt)
let i140 = floor(140u/dt)
let i150 = floor(150u/dt)
let startup_t95_us = vecmin(index + 1e9*(v lt 0.95))*dt*1e6
let startup_gate_max_v = vecmax(v(gate)[0,i30])
let startup_shunt_max_ua = vecmax(i(vshunt)[0,i30])*1e6
let startup_release_v = v[i29]
let startup_peak_v = vecmax(v[i30,i150])
let after = abs(v[i30,i150] - mean(v[i140,i150])) gt 0.01
let startup_settle_us = vecmax(after*vector(length(after)))*dt*1e6
let startup_rail_v = mean(v[i140,i150])
print startup_t95_us startup_gate_max_v startup_shunt_max_ua startup_release_v startup_peak_v startup_settle_us startup_rail_v

* FAST RISE AT THE HEAVY POINT, HOLD HIGH THROUGHOUT
* The regulator stays asleep, so the peak shows how far the rail runs past the clamp knee
* before the sensor catches up.
alterparam voc=2.5
alterparam rout=10k
alterparam iload=0
alterparam ready=1
alterparam tready=1
reset
tran 20n 60u uic
linearize v(vout) v(gate)
let i55 = floor(55u/dt)
let i60 = floor(60u/dt)
let fast_peak_v = vecmax(v(vout))
let fast_rail_v = mean(v(vout)[i55,i60])
print fast_peak_v fast_rail_v

* LOOP GAIN, TIAN PROBE AT THE OTA OUTPUT (GUIDE ONLY)
alterparam ready=0
alterparam tready=30u
foreach case 1 2 3 4
  if $case = 1
    alterparam voc=2.1
    alterparam rout=170k
    alterparam iload=5u
    set name = light
  end
  if $case = 2
    alterparam voc=2.4
    alterparam rout=250k
    alterparam iload=5u
    set name = light_weak
  end
  if $case = 3
    alterparam voc=2.5
    alterparam rout=10k
    alterparam iload=0
    set name = heavy
  end
  if $case = 4
    alterparam voc=2.5
    alterparam rout=60k
    alterparam iload=0
    set name = heavy_low
  end
  reset
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 10 100meg
  let vfirst = v(drive)
  let ifirst = i(vprobe)
  set first = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 10 100meg
  let loop = -1/(1 - 1/(2*({$first}.ifirst*v(drive) - {$first}.vfirst*i(vprobe)) + {$first}.vfirst + i(vprobe)))
  let magnitude = db(loop)
  let phase = 180/pi*cph(loop)
  let index = vector(length(magnitude))
  let cross = vecmin(index + 1e9*(magnitude gt 0))
  let {$name}_loop_db = magnitude[0]
  let {$name}_fc_khz = real(frequency[cross])/1e3
  let {$name}_pm_deg = 180 + phase[cross]
  print {$name}_loop_db {$name}_fc_khz {$name}_pm_deg
end
.endc

.end
