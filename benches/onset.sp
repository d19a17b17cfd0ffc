* beiloft onset: low range, full load, quasi-static amplitude search
.include $ROOT/cir/beiloft.spice
* The blocks other than the core are included here, so that a configuration
* that lists the drawn core alone still runs them as schematics.
.include $ROOT/build/sim/reference.spice
.include $ROOT/build/sim/divider.spice
.include $ROOT/build/sim/ota.spice
.include $ROOT/build/sim/shunt.spice
.include $ROOT/build/sim/comparator.spice
.include $ROOT/build/sim/output_cap.spice
.include $ROOT/benches/coil.inc
.include $ROOT/benches/agc.inc

* SEARCH
* One transient run, paused and resumed. The amplitude program in v(ampset)
* is rewritten at each pause, always continuous with its present value. The
* search reads the shunt current and the rail as means over the last 2 us.
* START: from a dead rail, up at start_rate until the rail regulates.
* BELOW: 6 mV lower every 20 us until the shunt carries under 50 nA. The
* rail time constant near the onset is 20 to 30 us, so the rail comes close
* to its own level below regulation there. While the shunt still carries over
* 1 uA the rail is regulated and a step takes 5 us, and a fast step that
* lands under 1 uA waits out the 20 us before the shunt is judged.
* SLOW: up at slow_rate until the shunt carries 100 nA with the rail in the
* band, checked every 2 us, then held until the rail settles, so the
* efficiency is taken on a settled rail. Halving slow_rate moved amp_mv by less than 2 mV
* (runs/onset_rate.md).
.param start_from = 0.20
.param start_to = 0.45
.param start_rate = 2e3
.param slow_rate = 200
.param hold_time = 20u
.param hold_limit = 150u
.param run_limit = 1m
.csparam start_from_c = {start_from}
.csparam start_end_c = {10u + (start_to - start_from)/start_rate}
.csparam slow_rate_c = {slow_rate}
.csparam hold_time_c = {hold_time}
.csparam hold_limit_c = {hold_limit}
.csparam run_limit_c = {run_limit}

vampset ampset 0 pwl(0 {start_from} 10u {start_from} {10u + (start_to - start_from)/start_rate} {start_to})
vagcon agcon 0 pwl(0 0 10n 1)
venvfix envfix 0 dc 0
vfade fade 0 dc 1

* REGULATION FLAG
* Steers the search only. fb rides on vref with carrier ripple once the loop
* holds the rail, so fb - vref and the flag are both low-passed over 1 us.
bfberror fberror 0 v = v(xdut.fb) - v(xdut.vref)
rfberror fberror fbslow 1k
cfberror fbslow 0 1n
bflag flagraw 0 v = 0.25*(1 + tanh(v(fbslow)/1m))*(1 + tanh((v(vout) - 0.95)/5m))
rflag flagraw flag 1k
cflag flag 0 1n

* DUT AND LOAD
xdut rfp rfn 0 vout pgood 0 beiloft
bload vout 0 i = {iload}*tanh(v(vout)/0.05)

.control
set num_threads=1
option method=gear
set wr_singlescale
set wr_vecnames
save v(vout) v(rfp) v(rfn) i(lcoil) v(ampset) v(env) v(flag) @n.xdut.xshunt.xmshunt.nsg13_hv_nmos[ids]
echo "start_end $&start_end_c" > phases.txt

* START FROM A DEAD RAIL
stop when v(flag) > 0.7
stop when time > $&start_end_c
tran 2n $&run_limit_c
let now = time[length(time) - 1]
let amp_start = v(ampset)[length(time) - 1]
if v(flag)[length(time) - 1] > 0.7
  echo "start_stop $&now" >> phases.txt

* BELOW THE ONSET
  let amp_now = amp_start
  let amp_below = amp_start - 6m
  let settle_time = 20u
  let searching = 1
  while searching > 0
    if amp_below < start_from_c
      let amp_below = start_from_c
      let searching = 0
    end
    let move_end = now + 1u
    let settle_end = now + settle_time
    alter @vampset[pwl] = [ 0 $&amp_now $&now $&amp_now $&move_end $&amp_below ]
    delete all
    stop when time > $&settle_end
    resume
    let now = time[length(time) - 1]
    let since = now - 2u
    let shunt = @n.xdut.xshunt.xmshunt.nsg13_hv_nmos[ids]
    meas tran shunt_mean avg shunt from=$&since to=$&now > /dev/null
    if settle_time < 20u
      if shunt_mean < 1u
        let settle_end = now + 15u
        delete all
        stop when time > $&settle_end
        resume
        let now = time[length(time) - 1]
        let since = now - 2u
        let shunt = @n.xdut.xshunt.xmshunt.nsg13_hv_nmos[ids]
        meas tran shunt_mean avg shunt from=$&since to=$&now > /dev/null
      end
    end
    if shunt_mean < 50n
      let searching = 0
    end
    let settle_time = 20u
    if shunt_mean > 1u
      let settle_time = 5u
    end
    let amp_now = amp_below
    let amp_below = amp_below - 6m
  end
  let ramp_start = now
  let slow_top = amp_start + 10m
  let ramp_stop = ramp_start + (slow_top - amp_now)/slow_rate_c
  alter @vampset[pwl] = [ 0 $&amp_now $&ramp_start $&amp_now $&ramp_stop $&slow_top ]
  echo "ramp_start $&ramp_start" >> phases.txt

* SLOW UPWARD RAMP
  let searching = 1
  while searching > 0
    let check_time = now + 2u
    delete all
    stop when time > $&check_time
    resume
    let now = time[length(time) - 1]
    let since = now - 1u
    let shunt = @n.xdut.xshunt.xmshunt.nsg13_hv_nmos[ids]
    meas tran shunt_mean avg shunt from=$&since to=$&now > /dev/null
    meas tran rail_mean avg v(vout) from=$&since to=$&now > /dev/null
    if shunt_mean > 100n
      if rail_mean > 0.9
        if rail_mean < 1.1
          let searching = 0
        end
      end
    end
    if now > ramp_stop
      let searching = 0
    end
  end

* HELD AT THE ONSET
* Held at least hold_time and then until the rail moves under 0.5 mV in
* 10 us, read every 5 us, for at most hold_limit. The rail is read as five
* 2 us means that tile the last 10 us, because a rail that rings after the
* ramp can pass through the same level at both ends of the window.
  let amp_now = v(ampset)[length(time) - 1]
  let hold_start = now
  let hold_stop = now + hold_time_c
  let hold_last = now + hold_limit_c
  echo "hold_start $&now" >> phases.txt
  alter @vampset[pwl] = [ 0 $&amp_now $&hold_last $&amp_now ]
  let searching = 1
  while searching > 0
    delete all
    stop when time > $&hold_stop
    resume
    let now = time[length(time) - 1]
    let since = now - 2u
    meas tran rail_now avg v(vout) from=$&since to=$&now > /dev/null
    let rail_low = rail_now
    let rail_high = rail_now
    let tile = 1
    while tile < 5
      let tile_to = now - tile*2u
      let tile_from = tile_to - 2u
      meas tran rail_tile avg v(vout) from=$&tile_from to=$&tile_to > /dev/null
      if rail_tile < rail_low
        let rail_low = rail_tile
      end
      if rail_tile > rail_high
        let rail_high = rail_tile
      end
      let tile = tile + 1
    end
    if rail_high - rail_low < 0.5m
      let searching = 0
    end
    if now > hold_last - 5u
      let searching = 0
    end
    let hold_stop = now + 5u
  end
  echo "hold_stop $&now" >> phases.txt
end

wrdata onset.dat v(vout) v(rfp) v(rfn) i(lcoil) v(ampset) v(env) @n.xdut.xshunt.xmshunt.nsg13_hv_nmos[ids]
.endc
.end
