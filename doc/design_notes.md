# Design notes

Short notes on what failed while the first circuit was built, why, and what we changed.

## One-transistor ladder stages rectify poorly

- **Seen:** a CCR with three one-transistor stages above and below it, each stage one MOS with one cap_cmim from its gate to the stage node, gives 1.02 V open-circuit and 0.07 V under the 5.6 uA load at 350 mV (benches/char/ladder_one_transistor.sp, tt, ideal drive, schematic).
- **Cause:** both ends of a single ladder transistor swing in antiphase, so any gate taken from a node of the same ladder has the same overdrive in the forward and the reverse half cycle, less the stage step. The cap that holds two ladder steps on the gate raises the current in both directions alike. The stage step then settles where forward and reverse charge balance, far below the amplitude.
- **Fix:** every ladder level is a cross-coupled cell (two cap_cmim pump capacitors, an NMOS pair clamping to the level below, a PMOS pair peak-detecting into the level above), so each transistor runs between a swinging node and a quiet rail with an antiphase gate, as in the CCR. The one-transistor stage of the specification stays open in signoff/pending.

## NMOS bodies on the substrate starve the upper levels

- **Seen:** with every NMOS body on vss, the stacked levels gave about 1.7 V open-circuit and collapsed under the 5.6 uA load (exploration run with ideal drive, tt, not kept).
- **Cause:** the LCPp NMOS sources sit 0.6 to 1.0 V above the substrate, and the back bias raises their threshold by 0.15 to 0.25 V, a factor of 100 or more in weak-inversion current.
- **Fix:** the LCPp NMOS sit in isolated p-wells tied to their level's lower rail. The CCR and LCPn NMOS stay on the substrate, where the back bias is at most about 0.5 V. The isolated well must be shown to extract and match in Magic and netgen before the core is drawn.

## Gate bias from the neighbouring level runs away

- **Seen:** taking each NMOS pair's gates from the level above and each PMOS pair's gates from the level below (a full ladder step of extra gate drive) reversed the pumps, and the rail stayed at 0 V (exploration run, tt, not kept).
- **Cause:** a full step (0.2 to 0.3 V) of reverse gate bias lets each device conduct backwards through most of the cycle, more than it conducts forward near the peaks.
- **Fix:** gates stay on their own level's antiphase node.
