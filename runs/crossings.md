# Corner crossings

The sign-off corners tie each process corner to one temperature and one set of passives: tt at 37 C, ss_cold (ss, 0 C, wcs passives) and ff_hot (ff, 70 C, bcs passives). benches/crossings.toml breaks those pairings. It runs the two shortest benches of the block on each crossing: startup (low range at 350 mV, rail from 0 V, 5 uA load) and settle (high range at 700 mV, rail charged to 1.0 V). At ss_hot and ff_cold it also runs benches/loss.sp, a high-range carrier lost for 10 to 30 us and restored.

| Corner | MOS | Temperature | res, cap, hbt |
|---|---|---|---|
| sf_37 | sf | 37 C | typical |
| fs_37 | fs | 37 C | typical |
| ss_hot | ss | 70 C | wcs |
| ff_cold | ff | 0 C | bcs |
| ss_cold_bcs | ss | 0 C | bcs |
| ff_hot_wcs | ff | 70 C | wcs |

We ran all six corners in one call at commit 1786f79, on the drawn core extracted with merged fingers and its well junctions as zero-bias capacitors, and the other blocks as schematics, one ngspice thread a run and seven runs at a time:

```
make crossings JOBS=7
```

which is `signoff sim benches/crossings.toml startup settle --corner sf_37,fs_37,ss_hot,ff_cold,ss_cold_bcs,ff_hot_wcs --samples 0 -j 7 --out build/signoff/crossings` (run as `make crossings JOBS=7`). The machine carried one other simulation on its 8 cores during the run. The wall time of a run is the time from its deck being written to its log being last written.

## Results

| Figure | sf_37 | fs_37 | ss_hot | ff_cold | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|
| settled rail, startup vout_v (V) | 1.003 | 1.000 | 1.002 | 0.997 | not settled | 1.005 |
| t95_us (us) | 4.89 | 4.94 | 5.49 | 3.09 | 999 | 6.04 |
| reference ref_t95_us (us) | 6.16 | 6.55 | 7.64 | 4.32 | 31.32 | 3.98 |
| rail at first pgood, pgood_rail_v (V) | 1.061 | 1.067 | 1.088 | 1.062 | 0.934 | 0.934 |
| start-up rail peak, vpeak_v (V) | 1.086 | 1.088 | 1.105 | 1.079 | 1.069 | 1.027 |
| vref peak, vref_peak_v (V) | 0.557 | 0.551 | 0.557 | 0.562 | 0.527 | 0.585 |
| rail minimum after ready_b falls (V) | 0.999 | 0.996 | 0.999 | 0.992 | 0.908 | 0.923 |
| lowest amplitude during start-up, amp_min_mv (mV) | 334.6 | 350.9 | 334.4 | 351.9 | 342.6 | 338.9 |
| quiescent, iq_na (nA) | 350 | 307 | 285 | 386 | 318 | 292 |
| high-range settled rail, settle vout_v (V) | 1.064 | 1.001 | 1.058 | 0.999 | 1.008 | 1.033 |
| high-range amplitude, settle amp_mv (mV) | 703.7 | 703.6 | 703.5 | 703.6 | 703.7 | 703.7 |
| settle run length, settle_us (us) | 25 | 40 | 30 | 30 | 35 | 40 |
| wall time of startup and settle (s) | 118, 28 | 112, 47 | 118, 34 | 118, 34 | 106, 43 | 121, 51 |

At ss_cold_bcs the rail reaches the band and pgood asserts, but it still moves by more than 1 mV in the last 10 us of the 75 us run, so meas/startup.py gives it no settled value and prints 999 for t95. Every other crossing starts, settles and asserts pgood, and the high-range rail settles within the 1 mV drift that the settle bench asks for, with its amplitude within 1 % of 700 mV.

## Against the rows

| Row | Limit | sf_37 | fs_37 | ss_hot | ff_cold | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|
| rail_low | 0.90 to 1.10 V | met | met | met | met | missed (not settled) | met |
| rail_high | 0.90 to 1.10 V | met | met | met | met | met | met |
| startup_time | at most 30 us | met | met | met | met | missed | met |
| reference_startup | at most 30 us | met | met | met | met | missed (31.3 us) | met |
| pgood_assert | at least 0.90 V | met | met | met | met | met | met |
| quiescent (a tt row) | at most 500 nA | met | met | met | met | met | met |
| lv_stress, carrier loss of 10 to 30 us | at most 1.5 V | not run | not run | met (1.344 V) | met (1.458 V) | not run | not run |

The start-up at ss_cold_bcs is listed in signoff/pending (crossing_ss_cold_bcs). Quiescent is under 500 nA at every crossing, 386 nA at ff_cold at most, against 537 nA before the comparator was reworked.

## Observations

- **ss_cold_bcs no longer starts within the row.** On the core without well junctions (commit 3a7cc05) t95 was 23.6 us and the reference's 21.9 us. The junctions cost the core about a quarter of its current at ss and 0 C (doc/design_notes.md), and bcs passives make the pumps smaller still, so the rail creeps through its last millivolts. At ss_cold, with wcs passives, the same bench gives 27.7 us (README.md).
- **The high-range rail settles highest with a slow NMOS at 37 C or above.** settle gives 1.064 V at sf_37 and 1.058 V at ss_hot, against 0.999 to 1.033 V at every other corner, which leaves 36 mV to the 1.10 V limit of rail_high. The settle bench saves no waveform, so the cause has not been read.
- **pgood asserts closest to its 0.90 V floor at the two mixed corners.** At ff_hot_wcs and ss_cold_bcs pgood first rises with the rail at 0.934 V, and the rail dips to 0.923 and 0.908 V after ready_b falls, while the shunt takes over.
- **The amplitude control holds the high range 0.5 % high.** It now reads the positive half of the carrier, once a cycle, and its peak detector droops by about 1 % between charges, so the held amplitude sits about half of that above the target, within the 1 % that the benches allow.

## Carrier loss in the high range

benches/loss.sp brings the high range up to 700 mV with the amplitude control and the 5 uA load, holds the envelope from 50 us, cuts the emf to zero in 10 ns, and restores it after a gap, at once (10 ns) or over 5 us. We ran it at ss_hot and ff_cold for gaps of 10, 15, 20, 25 and 30 us at commit 1786f79, on the same netlists:

```
make crossing-losses JOBS=7
```

which is `signoff sim benches/crossings.toml loss --corner ss_hot,ff_cold --samples 0 -j 7 --at gap=10e-6,15e-6,20e-6,25e-6,30e-6 --at ramp=10e-9,5e-6 --out build/signoff/crossings_loss`. Each run took 90 to 111 s. vmax_lv_v covers the whole run, the ramped start included, and loss_peak_v is the rail's peak after the return.

| Gap (us), return | ss_hot vmax_lv_v (V) | ss_hot loss_peak_v (V) | ff_cold vmax_lv_v (V) | ff_cold loss_peak_v (V) |
|---|---|---|---|---|
| 10, at once | 1.341 | 1.331 | 1.297 | 1.224 |
| 10, over 5 us | 1.321 | 1.080 | 1.297 | 1.161 |
| 15, at once | 1.338 | 1.263 | 1.382 | 1.366 |
| 15, over 5 us | 1.323 | 1.079 | 1.327 | 1.304 |
| 20, at once | 1.342 | 1.209 | 1.383 | 1.367 |
| 20, over 5 us | 1.318 | 1.136 | 1.458 | 1.453 |
| 25, at once | 1.344 | 1.156 | 1.297 | 1.252 |
| 25, over 5 us | 1.323 | 1.081 | 1.415 | 1.403 |
| 30, at once | 1.343 | 1.131 | 1.297 | 1.200 |
| 30, over 5 us | 1.323 | 1.081 | 1.353 | 1.334 |

No sg13_lv device sees more than 1.5 V. The amplitude before the loss was within 0.38 % of 700 mV in every run. ff_cold is the closest, 1.458 V on xcore.x57 (the LCPp bypass switch, gate to source) with the rail at 1.453 V for a 20 us gap restored over 5 us, because the clamp's knee sits highest there: with 150 uA of surplus it holds 1.383 V at ff, 0 C against 1.288 V at tt (benches/char/shunt.sp run by hand on the schematic of 1786f79). The rail passes the 1.40 V of clamp_peak, a row judged at the sign-off corners only, for gaps of 20 and 25 us restored over 5 us.

The earlier records, on the circuits of commits 1496919, 3a7cc05 and 8fa1998, are in the history of this file.
