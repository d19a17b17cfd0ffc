# Onset at half the slow-ramp rate

The onset bench ramps the amplitude at 0.1 mV/us (slow_rate = 100 V/s) through the onset from a live rail. The quasi-static check runs the same bench at tt with the ramp at half that rate, by `make onset-rate` (`signoff sim signoff/beiloft.toml onset --corner tt --at slow_rate=50`), on the drawn core extracted with merged fingers and the other blocks as schematics.

| Run | slow_rate | amp_mv | start_mv | pce_pct |
|---|---|---|---|---|
| `signoff sim signoff/beiloft.toml onset --corner tt` | 0.1 mV/us | 269.81 | 260.5 | 60.12 |
| `make onset-rate` | 0.05 mV/us | 269.20 | 260.5 | 61.55 |

Halving the rate moved amp_mv by 0.60 mV, under the 2 mV that the bench definition allows. start_mv is read on the 2 mV/us start ramp, which both runs share. Both runs are from the sources of commit ab347da (the onset search with fast steps down while the shunt carries over 1 uA). The check at the earlier search (269.41 against 268.81 mV, commit fceebc6) moved amp_mv by 0.60 mV.
