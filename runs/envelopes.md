# Carrier envelopes

benches/envelope.sp drives the block through a slow envelope instead of the fixed emf of the sign-off benches. The bench-side amplitude control follows a setpoint (ampset) that ramps from 0 to the range's amplitude in 300 us, 350 mV in the low range and 700 mV in the high range, and holds it to 360 us. The envelope is then frozen, and the emf fades to zero in 10 us, stays off for 100 us and returns in 10 us (470 to 480 us). The run ends at 560 us with the 5 uA load throughout.

We ran both ranges at tt and ss_cold at commit 3a7cc05, on the drawn core extracted with merged fingers and the other blocks as schematics, one ngspice thread a run and two runs to each command, the two commands side by side:

| Run | Command | Run folder | Wall time (min) |
|---|---|---|---|
| low, tt and ss_cold | `signoff sim benches/crossings.toml envelope --corner tt,ss_cold -j 2 --out build/signoff/envelope_low` | build/signoff/envelope_low | 20, 20 |
| high, tt and ss_cold | the same with `--at range_high=1 --out build/signoff/envelope_high` | build/signoff/envelope_high | 23, 24 |

These are the two commands of `make envelopes`. The event figures and the plots come from `make envelope-plots`, which runs `runs/plot_envelopes.py` on the envelope.dat of each run folder. Times on the return are counted from 470 us, where the emf starts to come back. A pgood or ready_b edge is taken where the signal crosses half the rail.

## Results

| Figure | low, tt | low, ss_cold | high, tt | high, ss_cold |
|---|---|---|---|---|
| amplitude in the hold, amp_hold_mv (mV) | 350.6 | 350.6 | 701.3 | 701.5 |
| rail in the hold, rail_hold_v (V) | 1.000 | 1.000 | 1.016 | 1.012 |
| rail reaches 95 % on the rise (us) | 235.6 | 302.1 | 148.5 | 163.0 |
| ampset at that moment (mV) | 275 | 350 | 347 | 380 |
| vref reaches 95 % on the rise (us) | 225.2 | 301.5 | 125.6 | 160.8 |
| rail when ready_b first falls (V) | 0.842 | 1.005 | 0.798 | 0.959 |
| rail when pgood first rises (V) | 0.874 | 1.007 | 0.883 | 0.962 |
| rail peak before the fade (V) | 1.057 | 1.116 | 1.070 | 1.063 |
| rail when pgood falls in the fade (V) | 0.827 | 0.840 | 0.791 | 0.830 |
| rail when ready_b rises again in the fade (V) | 0.730 | 0.804 | 0.739 | 0.807 |
| rail minimum while the carrier is off, rail_off_min_v (mV) | 0.7 | 0.3 | 0.5 | 0.6 |
| rail reaches 95 % on the return (us) | 9.5 | 23.1 | 3.9 | 3.4 |
| vref reaches 95 % on the return (us) | 10.9 | 24.0 | 5.5 | 5.6 |
| ready_b falls on the return: time (us), rail (V) | 11.2, 1.100 | 26.0, 1.033 | 5.7, 1.129 | 6.0, 1.224 |
| rail when pgood rises on the return (V) | 1.097 | 1.038 | 1.132 | 1.250 |
| rail peak on the return (V) | 1.116 | 1.150 | 1.169 | 1.259 |
| rail at the end, rail_end_v (V) | 1.000 | 1.000 | 1.016 | 1.012 |
| pgood at the end, pgood_end_v (V) | 1.000 | 1.000 | 1.016 | 1.012 |

Every case starts, regulates through the hold, loses the rail completely in the fade and comes back to the same settled rail with pgood high and ready_b low. None hangs. ready_b now rises again in every fade, at 0.73 to 0.81 V, through the rail sense in the reference. On the circuit of commit 1496919 it stayed low in all four runs.

In the high range at ss_cold the script's own reading of the release on the return is a 32 ns dip of ready_b at 1.9 us with the rail at 0.46 V, followed at once by its rise. The row above gives the lasting fall at 6.0 us, read from the same envelope.dat with the script's crossing and logic-level helpers.

## Against the rows

The rows are defined on other benches, so this table only says whether each limit would hold on these waveforms.

| Row | Limit | low, tt | low, ss_cold | high, tt | high, ss_cold |
|---|---|---|---|---|---|
| rail_low, rail_high (settled rail in the hold and at the end) | 0.90 to 1.10 V | met | met | met | met |
| pgood_assert | at least 0.90 V | missed (0.874) | met | missed (0.883) | met |
| pgood_fall | 0.75 to 0.88 V | met | met | met | met |
| pgood_rise | 0.90 to 0.97 V | missed | missed | missed | missed |
| clamp_peak (high range) | at most 1.40 V | | | met | met |
| startup_time, on the return | at most 30 us | met | met | met | met |
| reference_startup, on the return | at most 30 us | met | met | met | met |

pgood_rise is missed in every case, as on the stress bench at ff_hot. On the return the rail climbs at 0.05 to 0.4 V/us, and pgood can only rise after ready_b falls, which waits for vref. For the same reason the rail overshoots on every return, to 1.12 to 1.26 V.

## Observations

- **pgood asserts under 0.90 V on a slow rise at tt.** With the carrier rising over 300 us, pgood first rises with the rail at 0.874 V in the low range and 0.883 V in the high range, where pgood_assert asks for at least 0.90 V on the start-up bench. ready_b releases the comparator with the rail at 0.84 and 0.80 V, and pgood follows 1.9 and 8.2 us later. We have not yet separated the comparator's own trip point on a slow rail from the state of vref at that moment. On the circuit of commit 1496919 the same runs gave 0.903 and 0.933 V. This case is listed in signoff/pending (pgood_slow_rise).
- **ready_b releases the shunt late on every fast return.** vref reaches 95 % 1 to 2 us after the rail does, and ready_b falls with the rail already at 1.03 to 1.22 V. The shunt is held off until then, so the rail overshoots. The high range at ss_cold comes closest to clamp_peak, at 1.259 V.
- **The low range at ss_cold starts at the top of the ramp.** The rail reaches 95 % only when ampset reaches 350 mV at 302 us, which agrees with the start amplitude (start_mv) of 338.9 mV from the onset bench (signoff sim at 3a7cc05, extracted core). At tt it reaches 95 % at 275 mV.
- **The high range follows the carrier on the rise.** With two levels bypassed, the rail tracks the ramp until ampset reaches about 347 mV (tt) and 380 mV (ss_cold).

## Plots

The rail is drawn as its band over each 0.4 us, with its carrier ripple. The grey band is the fade, from the start of the fade to the end of the return.

![low range, tt](envelopes/envelope_low_tt.png)
![low range, ss_cold](envelopes/envelope_low_ss_cold.png)
![high range, tt](envelopes/envelope_high_tt.png)
![high range, ss_cold](envelopes/envelope_high_ss_cold.png)
