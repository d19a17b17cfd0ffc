# Corner crossings

The sign-off corners tie each process corner to one temperature and one set of passives: tt at 37 C, ss_cold (ss, 0 C, wcs passives) and ff_hot (ff, 70 C, bcs passives). benches/crossings.toml breaks those pairings. It runs the two shortest benches of the block on each crossing: startup (low range at 350 mV, rail from 0 V, 5 uA load) and settle (high range at 700 mV, rail charged to 1.0 V).

| Corner | MOS | Temperature | res, cap, hbt |
|---|---|---|---|
| sf_37 | sf | 37 C | typical |
| fs_37 | fs | 37 C | typical |
| ss_hot | ss | 70 C | wcs |
| ff_cold | ff | 0 C | bcs |
| ss_cold_bcs | ss | 0 C | bcs |
| ff_hot_wcs | ff | 70 C | wcs |

We ran all six corners in one call at commit 3a7cc05, on the drawn core extracted with merged fingers and the other blocks as schematics, one ngspice thread a run and four runs at a time:

```
make crossings JOBS=4
```

which is `signoff sim benches/crossings.toml startup settle --corner sf_37,fs_37,ss_hot,ff_cold,ss_cold_bcs,ff_hot_wcs --samples 0 -j 4 --out build/signoff/crossings`. The machine carried about ten simulations on its 8 cores during the run, so the wall times below are longer than in CI.

## Results

| Figure | sf_37 | fs_37 | ss_hot | ff_cold | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|
| settled rail, startup vout_v (V) | 1.003 | 1.000 | 1.003 | 0.997 | 1.000 | 1.005 |
| t95_us (us) | 4.39 | 4.74 | 5.14 | 3.14 | 23.59 | 6.24 |
| reference ref_t95_us (us) | 5.68 | 6.29 | 7.24 | 4.25 | 21.93 | 4.00 |
| rail at first pgood, pgood_rail_v (V) | 1.077 | 1.078 | 1.101 | 1.063 | 0.959 | 0.948 |
| start-up rail peak, vpeak_v (V) | 1.094 | 1.097 | 1.120 | 1.084 | 1.089 | 1.027 |
| rail minimum after ready_b falls (V) | 0.999 | 0.996 | 0.999 | 0.992 | 0.951 | 0.927 |
| lowest amplitude during start-up, amp_min_mv (mV) | 336.6 | 349.8 | 335.4 | 350.2 | 341.9 | 337.6 |
| quiescent, iq_na (nA) | 498 | 434 | 406 | 537 | 441 | 400 |
| high-range settled rail, settle vout_v (V) | 1.064 | 1.001 | 1.059 | 0.999 | 1.009 | 1.033 |
| settle run length, settle_us (us) | 30 | 35 | 35 | 25 | 35 | 45 |
| wall time of startup and settle (s) | 372, 114 | 364, 130 | 368, 141 | 390, 100 | 366, 123 | 387, 156 |

The rail starts, settles and asserts pgood at every crossing, and the high-range rail settles within the 1 mV drift that the settle bench asks for. None of the runs hangs or fails.

## Against the rows

| Row | Limit | sf_37 | fs_37 | ss_hot | ff_cold | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|
| rail_low | 0.90 to 1.10 V | met | met | met | met | met | met |
| rail_high | 0.90 to 1.10 V | met | met | met | met | met | met |
| startup_time | at most 30 us | met | met | met | met | met | met |
| reference_startup | at most 30 us | met | met | met | met | met | met |
| pgood_assert | at least 0.90 V | met | met | met | met | met | met |
| quiescent (a tt row) | at most 500 nA | met | met | met | missed | met | met |

Every row would hold at every crossing except quiescent at ff_cold, 537 nA, where the specification states the limit at the typical corner only. On the circuit of commit 1496919 it was 531 nA, split into 91 nA in the reference, 110 in the divider, 93 in the OTA and 237 in the comparator (meas/iq.py, block by block).

## Observations

- **ss_cold_bcs is still the slowest start.** t95 is 23.6 us and the reference's t95 21.9 us, against 18.8 and 18.2 us at ss_cold (sign-off figures in README.md). On the circuit of commit 1496919 they were 26.3 and 29.2 us. The circuit changed in several places since then, and we have not separated the causes.
- **The high-range rail settles highest with a slow NMOS at 37 C or above.** settle gives 1.064 V at sf_37 and 1.059 V at ss_hot, against 0.999 to 1.033 V at every other corner, which leaves 36 mV to the 1.10 V limit of rail_high. The settle bench saves no waveform, so the cause has not been read.
- **pgood asserts closest to its 0.90 V floor with a fast NMOS at 70 C and slow passives.** At ff_hot_wcs pgood first rises with the rail at 0.948 V and the rail dips to 0.927 V after ready_b falls, while the shunt takes over. The dip is deeper than at ff_cold (0.992 V).
- **The settle run's length follows the corner.** The shunt gate starts at its settled value at tt, so a corner whose gate settles further away needs longer: 25 us at ff_cold, 45 us at ff_hot_wcs, all well inside the 60 us that the bench allows.

The earlier record, on the circuit of commit 1496919 before the pgood, OTA, output_cap and pump changes, is in the history of this file.
