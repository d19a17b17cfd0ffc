# Onset at half the slow-ramp rate

The onset bench ramps the amplitude at 0.2 mV/us (slow_rate = 200 V/s) through the onset from a live rail, and holds it there for at least 20 us until the rail settles. The quasi-static check runs the same bench at tt with the ramp at half that rate, by `make onset-rate` (`signoff sim signoff/beiloft.toml onset --corner tt --at slow_rate=100`), on the drawn core extracted with merged fingers and the other blocks as schematics.

| Run | slow_rate | amp_mv | start_mv | pce_pct |
|---|---|---|---|---|
| `signoff sim signoff/beiloft.toml onset --corner tt` (in `bash .ci/run` at 3b7a3f8) | 0.2 mV/us | 275.26 | 260.61 | 58.36 |
| `make onset-rate` (at 2bae326, the same onset netlists) | 0.1 mV/us | 274.22 | 260.61 | 61.48 |

These runs are on the core with its well junctions as zero-bias capacitors and the tank tuned for 23.7 pF. Halving the rate moved amp_mv by 1.04 mV, under the 2 mV that the bench definition allows, and the half-rate run took 207 s. As before, the slower ramp finds the onset about 1 mV lower, where the shunt takes less of the input, so its efficiency is 3 points higher; the bench's figure is the lower of the two.

On the core before its well junctions:

| Run | slow_rate | amp_mv | start_mv | pce_pct | onset found at |
|---|---|---|---|---|---|
| `signoff sim signoff/beiloft.toml onset --corner tt` | 0.2 mV/us | 271.06 | 254.54 | 57.35 | 158.6 us |
| `make onset-rate` | 0.1 mV/us | 270.04 | 254.54 | 60.82 | 195.7 us |

Halving the rate moved amp_mv by 1.02 mV, under the 2 mV that the bench definition allows. start_mv is read on the 2 mV/us start ramp, which both runs share. The efficiency is taken in the hold at the amplitude where the shunt first passed 100 nA, once five 2 us means of the rail over the last 10 us lie within 0.5 mV; the holds lasted 70 and 65 us. The faster ramp finds that amplitude 1 mV higher, where the shunt takes more of the input, so its efficiency is 3.5 points lower; the bench's figure is the lower of the two. Both runs are from the sources of commit 962dfa0 (the tiled hold check), run while that commit was prepared. At ss_cold, where the rail lags the ramp most, the bench gave 331.19 mV against 329.46 mV on the 0.1 mV/us ramp with the earlier hold (signoff sim of onset at 3a7cc05 and after e351a13), a move of 1.73 mV.

The earlier check, at 0.1 against 0.05 mV/us with a 30 us hold (commit ab347da), gave 269.81 against 269.20 mV and 60.12 against 61.55 %.
