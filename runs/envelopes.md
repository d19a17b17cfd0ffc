# Carrier envelopes

benches/envelope.sp drives the block through a slow envelope instead of the fixed emf of the sign-off benches. The bench-side amplitude control follows a setpoint (ampset) that ramps from 0 to the range's amplitude in 300 us, 350 mV in the low range and 700 mV in the high range, and holds it to 360 us. The envelope is then frozen, and the emf fades to zero in 10 us, stays off for 100 us and returns in 10 us (470 to 480 us). The run ends at 560 us with the 5 uA load throughout.

The deck also prints the rail at the first fall of ready_b and at the first rise of pgood on the way up (ready_first_rail_v, pgood_first_rail_v), read once the rail has passed 0.3 V. Given a stop time under 560 us (`--at stop=260e-6`), the run ends there and prints only those two, which is enough to check the slow rise in a third of the time.

We ran both ranges at tt and ss_cold at commit 575740e, and the two runs cut short on the same netlists, on the drawn core extracted with merged fingers and the other blocks as schematics, one ngspice thread a run and at most two runs at a time:

| Run | Command | Run folder | ngspice time (s) |
|---|---|---|---|
| low, tt and ss_cold | `signoff sim benches/crossings.toml envelope --corner tt,ss_cold -j 2 --out build/signoff/envelope_low` | build/signoff/envelope_low | 696, 681 |
| high, tt and ss_cold | the same with `--at range_high=1 --out build/signoff/envelope_high` | build/signoff/envelope_high | 770, 779 |
| low, tt, to 260 us | `signoff sim benches/crossings.toml envelope --corner tt --at stop=260e-6` | build/signoff/c1_env_low_tt | 319 |
| high, tt, to 200 us | the same with `--at range_high=1 --at stop=200e-6` | build/signoff/c1_env_high_tt | 249 |

The first two are the commands of `make envelopes`. The times run from the run's deck being written to its log being last written. The event figures and the plots come from `make envelope-plots`, which runs `runs/plot_envelopes.py` on the envelope.dat of each full run. Times on the return are counted from 470 us, where the emf starts to come back. A pgood or ready_b edge is taken where the signal crosses half the rail.

## Results

| Figure | low, tt | low, ss_cold | high, tt | high, ss_cold |
|---|---|---|---|---|
| amplitude in the hold, amp_hold_mv (mV) | 350.6 | 350.6 | 701.3 | 701.5 |
| rail in the hold, rail_hold_v (V) | 1.000 | 1.000 | 1.016 | 1.012 |
| rail reaches 95 % on the rise (us) | 235.8 | 302.6 | 148.5 | 163.3 |
| ampset at that moment (mV) | 275 | 350 | 346 | 381 |
| vref reaches 95 % on the rise (us) | 225.5 | 301.6 | 125.9 | 160.9 |
| rail when ready_b first falls, ready_first_rail_v (V) | 0.841 | 1.003 | 0.796 | 0.958 |
| rail when pgood first rises, pgood_first_rail_v (V) | 0.920 | 1.002 | 0.915 | 0.960 |
| rail peak before the fade (V) | 1.059 | 1.119 | 1.070 | 1.073 |
| rail when pgood falls in the fade (V) | 0.823 | 0.829 | 0.792 | 0.822 |
| rail when ready_b rises again in the fade (V) | 0.730 | 0.803 | 0.738 | 0.807 |
| rail minimum while the carrier is off, rail_off_min_v (mV) | 0.7 | 0.3 | 0.5 | 0.6 |
| rail reaches 95 % on the return (us) | 9.4 | 23.3 | 3.7 | 3.3 |
| vref reaches 95 % on the return (us) | 11.1 | 24.8 | 5.5 | 5.6 |
| ready_b falls on the return: time (us), rail (V) | 11.1, 1.091 | 26.1, 1.027 | 5.6, 1.125 | 5.9, 1.244 |
| rail when pgood rises on the return (V) | 1.093 | 1.029 | 1.119 | 1.242 |
| rail peak on the return (V) | 1.110 | 1.151 | 1.158 | 1.252 |
| rail at the end, rail_end_v (V) | 1.000 | 1.000 | 1.016 | 1.012 |
| pgood at the end, pgood_end_v (V) | 1.000 | 1.000 | 1.016 | 1.012 |

The runs cut short at 260 and 200 us printed the same first-assertion figures as the full tt runs (0.841 and 0.920 V low, 0.796 and 0.915 V high).

The slow rise was run again at commit 8fa1998, on the core with its well junctions and the comparator whose boost waits for ready_b, with `make envelope-rise` (the two cut-short runs above, in build/signoff/envelope_rise_low and build/signoff/envelope_rise_high, 275 and 208 s). ready_b first fell with the rail at 0.846 V (low range) and 0.796 V (high range), and pgood first rose at 0.924 and 0.920 V. The full records and plots below have not been run again on that circuit.

Every case starts, regulates through the hold, loses the rail completely in the fade and comes back to the same settled rail with pgood high and ready_b low. None hangs. ready_b rises again in every fade, at 0.73 to 0.81 V.

At ss_cold the script's own reading of the release on the return is a short fall of ready_b with the rail at 0.27 V (high range, 1.7 us) or 0.25 V (low range, 10.2 us), followed by its rise, while the rail is too low to carry logic. The row above gives the lasting fall, read from the same envelope.dat with the script's crossing and logic-level helpers.

## Against the rows

The rows are defined on other benches, so this table only says whether each limit would hold on these waveforms.

| Row | Limit | low, tt | low, ss_cold | high, tt | high, ss_cold |
|---|---|---|---|---|---|
| rail_low, rail_high (settled rail in the hold and at the end) | 0.90 to 1.10 V | met | met | met | met |
| pgood_assert | at least 0.90 V | met (0.920) | met | met (0.915) | met |
| pgood_fall | 0.75 to 0.88 V | met | met | met | met |
| pgood_rise | 0.90 to 0.97 V | missed | missed | missed | missed |
| clamp_peak (high range) | at most 1.40 V | | | met | met |
| startup_time, on the return | at most 30 us | met | met | met | met |
| reference_startup, on the return | at most 30 us | met | met | met | met |

pgood_rise is missed in every case, as before. On the return the rail climbs at 0.05 to 0.4 V/us, and pgood can only rise after ready_b falls, which waits for vref. For the same reason the rail overshoots on every return, to 1.11 to 1.25 V.

## Observations

- **pgood now asserts above 0.90 V on a slow rise at tt.** With the carrier rising over 300 us, ready_b releases the comparator with the rail at 0.841 V (low range) and 0.796 V (high range), and pgood follows 4.6 and 11.8 us later with the rail at 0.920 and 0.915 V. The comparator's own rising threshold is 0.925 V on a slow ramp, and the sense tap's capacitors keep sense a few millivolts ahead on this slope. At commit 3a7cc05 the same runs gave 0.874 and 0.883 V, because the rising threshold was 0.889 V and the release of the comparator's tail kicked vref and sense (doc/design_notes.md).
- **ready_b releases the shunt late on every fast return.** vref reaches 95 % 1 to 2 us after the rail does, and ready_b falls with the rail already at 1.03 to 1.24 V. The shunt is held off until then, so the rail overshoots. The high range at ss_cold comes closest to clamp_peak, at 1.252 V.
- **The low range at ss_cold starts at the top of the ramp.** The rail reaches 95 % only when ampset reaches 350 mV at 303 us, which agrees with the start amplitude (start_mv) of 338.9 mV from the onset bench. At tt it reaches 95 % at 275 mV.
- **The high range follows the carrier on the rise.** With two levels bypassed, the rail tracks the ramp until ampset reaches about 346 mV (tt) and 381 mV (ss_cold).

## Plots

The rail is drawn as its band over each 0.4 us, with its carrier ripple. The grey band is the fade, from the start of the fade to the end of the return.

![low range, tt](envelopes/envelope_low_tt.png)
![low range, ss_cold](envelopes/envelope_low_ss_cold.png)
![high range, tt](envelopes/envelope_high_tt.png)
![high range, ss_cold](envelopes/envelope_high_ss_cold.png)
