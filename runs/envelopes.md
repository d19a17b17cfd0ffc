# Carrier envelopes

benches/envelope.sp drives the block through a slow envelope instead of the fixed emf of the sign-off benches. The bench-side amplitude control follows a setpoint (ampset) that ramps from 0 to the range's amplitude in 300 us, 350 mV in the low range and 700 mV in the high range, and holds it to 360 us. The envelope is then frozen, and the emf fades to zero in 10 us, stays off for 100 us and returns in 10 us (470 to 480 us). The run ends at 560 us with the 5 uA load throughout.

We ran both ranges at tt and ss_cold on the drawn core, extracted with merged fingers, with the other blocks as schematics. Every run was one ngspice thread, two at a time, at commit c6bf9b9, whose benches are those of 1496919 with the envelope time-out raised from 60 to 150 minutes.

| Run | Command | Run folder | Wall time (min) |
|---|---|---|---|
| low, tt | `signoff sim benches/crossings.toml envelope --corner tt --samples 0 -j 1` | build/signoff/w_cross_envelope_low_tt | 26 |
| low, ss_cold | same, `--corner ss_cold` | build/signoff/w_cross_envelope_low_ss_cold | 23 |
| high, tt | same as low, tt, with `--at range_high=1` | build/signoff/w_cross_envelope_high_tt | 41 |
| high, ss_cold | same as low, ss_cold, with `--at range_high=1` | build/signoff/w_cross_envelope_high_ss_cold | 41 |

The event figures and the plots come from `runs/plot_envelopes.py` on the envelope.dat of each run folder (`make envelope-plots` reads the folders that `make envelopes` writes). Times on the return are counted from 470 us, where the emf starts to come back. A pgood or ready_b edge is taken where the signal crosses half the rail.

## Results

| Figure | low, tt | low, ss_cold | high, tt | high, ss_cold |
|---|---|---|---|---|
| amplitude in the hold, amp_hold_mv (mV) | 350.8 | 350.8 | 701.3 | 701.2 |
| rail in the hold, rail_hold_v (V) | 1.001 | 1.000 | 1.016 | 1.012 |
| rail reaches 95 % on the rise (us) | 235.5 | 304.9 | 148.3 | 163.4 |
| ampset at that moment (mV) | 275 | 350 | 346 | 381 |
| vref reaches 95 % on the rise (us) | 228.5 | 305.4 | 127.0 | 163.0 |
| rail when ready_b first falls (V) | 0.859 | 1.010 | 0.797 | 0.976 |
| rail when pgood first rises (V) | 0.903 | 1.028 | 0.933 | 0.987 |
| rail peak before the fade (V) | 1.065 | 1.111 | 1.079 | 1.071 |
| rail when pgood falls in the fade (V) | 0.810 | 0.819 | 0.752 | 0.795 |
| ready_b rises again in the fade | no | no | no | no |
| rail minimum while the carrier is off, rail_off_min_v (mV) | 0.7 | 0.3 | 0.5 | 0.5 |
| ready_b back high on the return: time (us), rail (V) | 5.9, 0.279 | 15.3, 0.484 | 2.0, 0.336 | 2.6, 0.556 |
| rail reaches 95 % on the return (us) | 9.9 | 27.7 | 3.8 | 3.6 |
| vref reaches 95 % on the return (us) | 11.6 | 29.3 | 5.6 | 4.6 |
| ready_b falls on the return: time (us), rail (V) | 11.6, 1.097 | 31.0, 1.050 | 5.7, 1.175 | 6.1, 1.273 |
| rail when pgood rises on the return (V) | 1.107 | 1.070 | 1.179 | 1.279 |
| rail peak on the return (V) | 1.110 | 1.170 | 1.191 | 1.279 |
| rail at the end, rail_end_v (V) | 1.001 | 1.000 | 1.016 | 1.012 |
| pgood at the end, pgood_end_v (V) | 1.001 | 1.000 | 1.016 | 1.012 |

Every case starts, regulates through the hold, loses the rail completely in the fade and comes back to the same settled rail with pgood high and ready_b low. None hangs.

The deck's own rail_return_peak_v read 1.127 V (high, tt) and 1.084 V (high, ss_cold), because its window opened at 480 us and the high-range rail peaks at about 476 us, while the emf is still returning. The row above is read from 470 us, and the deck's window now opens there too. In the low range both readings agree.

## Against the rows

The rows are defined on other benches, so this table only says whether each limit would hold on these waveforms.

| Row | Limit | low, tt | low, ss_cold | high, tt | high, ss_cold |
|---|---|---|---|---|---|
| rail_low, rail_high (settled rail in the hold and at the end) | 0.90 to 1.10 V | met | met | met | met |
| pgood_assert | at least 0.90 V | met (0.903) | met | met | met |
| pgood_fall | 0.75 to 0.88 V | met | met | met (0.752) | met |
| pgood_rise | 0.90 to 0.97 V | missed | missed | missed | missed |
| clamp_peak (high range) | at most 1.40 V | | | met | met |
| startup_time, on the return | at most 30 us | met | met (27.7) | met | met |
| reference_startup, on the return | at most 30 us | met | met (29.3) | met | met |

pgood_rise is missed in every case, as in signoff/pending. On the return the rail climbs at 0.05 to 0.4 V/us, and pgood can only rise after ready_b falls, which waits for vref. For the same reason the rail overshoots on every return. Averaged over each carrier cycle it stays above 1.10 V for 0.4 us (low, tt) to 6.4 us (low, ss_cold), and it is back inside 0.90 to 1.10 V 12.1, 39.1, 10.1 and 8.6 us after the return starts (in the order of the table).

## Observations

- **ready_b never re-arms in a slow fade.** In all four runs ready_b stays at 0 V while the rail falls from 1.0 V to zero at about 0.03 V/us. We ran the reference alone on a supply falling at the same rate in a scratch deck (tt and ss_cold, schematic). Its replica node follows the supply down to about 0.55 V and then stays on its capacitor at 0.39 to 0.57 V while the supply goes to zero. XMI1N, which trips 0.47 to 0.63 V above vss, therefore holds rdy1 low for as long as the rail can carry logic. After a full fade the return is a fresh start, and ready_b comes back high with the rail at 0.28 to 0.56 V, as it does on the first rise. Nothing hung here. A partial fade, with the rail falling to 0.5 to 0.8 V and coming back, would return with the hold released and vref low (0.43 V at a 0.55 V supply at ss_cold, reference alone). No bench has that case yet. This is the ready_b_rearm item of signoff/pending, seen on a slower fall than the stress bench's dip.
- **ready_b releases the shunt late on every fast return.** vref reaches 95 % 1 to 2 us after the rail does, and ready_b falls with the rail already at 1.05 to 1.27 V. The shunt is held off until then, so the rail overshoots. The high range at ss_cold comes closest to clamp_peak, at 1.279 V.
- **The low range at ss_cold starts at the top of the ramp.** The rail starts to climb near 320 mV and reaches 95 % only when ampset reaches 350 mV at 305 us, which agrees with the start amplitude (start_mv) of 345.6 mV from the onset bench. At tt it starts near 230 mV and reaches 95 % at 275 mV. On the rise at ss_cold the reference lags the rail (vref at 0.22 V with the rail at 0.77 V), and ready_b falls only with the rail at 1.01 V.
- **The high range follows the carrier on the rise.** With two levels bypassed, the rail tracks the ramp until ampset reaches about 346 mV (tt) and 381 mV (ss_cold). At tt ready_b falls with the rail at 0.80 V, and the rail then takes 17 us more to reach 95 % as the amplitude rises.

## Plots

The rail is drawn as its band over each 0.4 us, with its carrier ripple. The grey band is the fade, from the start of the fade to the end of the return.

![low range, tt](envelopes/envelope_low_tt.png)
![low range, ss_cold](envelopes/envelope_low_ss_cold.png)
![high range, tt](envelopes/envelope_high_tt.png)
![high range, ss_cold](envelopes/envelope_high_ss_cold.png)
