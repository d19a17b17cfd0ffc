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

We ran all six corners in one call at commit 8fa1998, on the drawn core extracted with merged fingers and its well junctions as zero-bias capacitors, and the other blocks as schematics, one ngspice thread a run and three runs at a time:

```
make crossings JOBS=3
```

which is `signoff sim benches/crossings.toml startup settle --corner sf_37,fs_37,ss_hot,ff_cold,ss_cold_bcs,ff_hot_wcs --samples 0 -j 3 --out build/signoff/crossings`. The machine carried up to six other simulations on its 8 cores during the run. The wall time of a run is the time from its deck being written to its log being last written.

## Results

| Figure | sf_37 | fs_37 | ss_hot | ff_cold | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|
| settled rail, startup vout_v (V) | 1.003 | 1.000 | 1.002 | 0.997 | not settled | 1.005 |
| t95_us (us) | 4.89 | 4.99 | 5.49 | 3.14 | 999 | 6.04 |
| reference ref_t95_us (us) | 6.16 | 6.55 | 7.64 | 4.33 | 31.31 | 3.99 |
| rail at first pgood, pgood_rail_v (V) | 1.061 | 1.065 | 1.090 | 1.060 | 0.934 | 0.934 |
| start-up rail peak, vpeak_v (V) | 1.086 | 1.088 | 1.111 | 1.078 | 1.069 | 1.027 |
| vref peak, vref_peak_v (V) | 0.557 | 0.551 | 0.557 | 0.562 | 0.527 | 0.585 |
| rail minimum after ready_b falls (V) | 0.999 | 0.996 | 0.999 | 0.992 | 0.908 | 0.922 |
| lowest amplitude during start-up, amp_min_mv (mV) | 334.6 | 350.9 | 334.4 | 351.9 | 342.6 | 338.9 |
| quiescent, iq_na (nA) | 350 | 307 | 285 | 386 | 318 | 292 |
| high-range settled rail, settle vout_v (V) | 1.064 | 1.001 | 1.058 | 0.999 | 1.008 | 1.033 |
| high-range amplitude, settle amp_mv (mV) | 703.8 | 703.6 | 703.5 | 703.8 | 703.7 | 703.8 |
| settle run length, settle_us (us) | 25 | 40 | 30 | 30 | 35 | 40 |
| wall time of startup and settle (s) | 187, 35 | 192, 58 | 183, 43 | 177, 42 | 161, 48 | 177, 58 |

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

The start-up at ss_cold_bcs is listed in signoff/pending (crossing_ss_cold_bcs). Quiescent is under 500 nA at every crossing, 386 nA at ff_cold at most, against 537 nA before the comparator was reworked.

## Observations

- **ss_cold_bcs no longer starts within the row.** On the core without well junctions (commit 3a7cc05) t95 was 23.6 us and the reference's 21.9 us. The junctions cost the core about a quarter of its current at ss and 0 C (doc/design_notes.md), and bcs passives make the pumps smaller still, so the rail creeps through its last millivolts. At ss_cold, with wcs passives, the same bench gives 27.7 us (README.md).
- **The high-range rail settles highest with a slow NMOS at 37 C or above.** settle gives 1.064 V at sf_37 and 1.058 V at ss_hot, against 0.999 to 1.033 V at every other corner, which leaves 36 mV to the 1.10 V limit of rail_high. The settle bench saves no waveform, so the cause has not been read.
- **pgood asserts closest to its 0.90 V floor at the two mixed corners.** At ff_hot_wcs and ss_cold_bcs pgood first rises with the rail at 0.934 V, and the rail dips to 0.922 and 0.908 V after ready_b falls, while the shunt takes over.
- **The amplitude control holds the high range 0.5 % high.** It now reads the positive half of the carrier, once a cycle, and its peak detector droops by about 1 % between charges, so the held amplitude sits about half of that above the target, within the 1 % that the benches allow.

The earlier records, on the circuits of commits 1496919 and 3a7cc05, are in the history of this file.
