# Beiloft

Beiloft is a rectifier and 1.0 V shunt-regulated supply for an inductively powered implant die on IHP SG13G2. A 10 MHz carrier arrives through a receive coil with a Q of 20, tuned to resonance, and the block turns it into a regulated rail for a 5 uA load. Its main figure is the smallest carrier amplitude (differential peak at the rectifier input) at which the shunt begins to conduct with the 5 uA load. A static pin selects a low range, which uses the whole ladder for weak coupling, or a high range, which bypasses two levels of each ladder for strong coupling.

The rail is made inside the block, and every circuit in it runs from that rail. Devices are sg13_lv and sg13_hv MOS, cap_cmim and rhigh only.

```
 coil --+-- rfp --+----------------------------+
        |         |  LCPp: two levels          |-- vout ---+--> output_cap (200 pF)
       Ct        CCR                           |           +--> divider --> fb, sense
        |         |  LCPn: two levels          |-- vss     +--> reference --> vref, ibias, ready_b
        +-- rfn --+----------------------------+           +--> ota (fb - vref) --> shunt gate
                   range_hi -> inverter -> bypass switches  +--> comparator (sense - vref) --> pgood
```

| Port | Direction | Description |
|---|---|---|
| rfp, rfn | analog input | coil terminals, floating |
| range_hi | static input | tied to vss for the low range, to vout for the high range |
| vout | power output | regulated 1.0 V rail |
| pgood | digital output | at vout while the rail is good, at vss otherwise |
| vss | ground | substrate |

## Design

A cross-coupled full-wave rectifier (CCR) sits between two ladders. LCPp is stacked above it and LCPn below it, and each has two levels. A level is a cross-coupled cell: two pump capacitors from rfp and rfn, an NMOS pair that clamps the pumped nodes to the level below, and a PMOS pair that peak-detects them into the level above. Every switch has its gate on the antiphase node of its own level, so it turns on with the full amplitude of overdrive and off at zero.

The switches run in weak inversion, where the slow corner at 0 C sets their size. The NMOS are 150/0.5 um, because at ss and 0 C a minimum-length lv NMOS carries about 90 times less current. The PMOS are 1800/0.25 um in fingers of 10 um, since the kit's lv PMOS loses its weak-inversion current in wider fingers, and each sits in its own n-well tied to its own gate, which gives it forward body bias while it conducts. The LCPp NMOS sit in isolated p-wells (the kit's isolbox) tied to their level's lower rail, because on the substrate their back bias would starve them. Each pump is 31.9 pF of cap_cmim (25 units of 29.2 um) with a 600/10 um lv PMOS capacitor beside it. That is the most MIM that leaves the whole IP within the kit's area rule (MIM.gR, 174,800 um2 a chip), which `make check-mim` sums from the schematics. In the high range, one PMOS switch shorts the outer LCPp level and one long-channel NMOS shorts the outer LCPn level, driven from range_hi through an inverter on vout. Every well that the layout draws is in the schematic as a junction: the MOS capacitors' n-wells on rfp and rfn as the kit's ddnwpsub diodes, each gate-tied PMOS well as the kit's vertical PNP (pnpMPA), and the two isolboxes. They add about 7 pF to the core's input, so the tuning capacitor in benches/coil.inc resonates with 23.7 pF.

The reference is a weak-inversion beta multiplier with a MOS-only core and its own start-up. Its source degeneration is a string of 16 lv PMOS units of 0.15/4.5 um in triode, short enough that each stays quasi-static when a carrier switched on at full strength steps the rail. vref (0.500 V) is the gate-source difference of an sg13_hv and an sg13_lv PMOS, which tracks between the process corners. It also sinks the bias currents of the OTA and the comparator and drives ready_b, which stays high until the bias is near its final value. While ready_b is high, a weak pull-down holds the shunt gate low, the OTA's tail is cut, and the comparator's state is reset. The comparator's own 40 nA tail is never cut, so releasing ready_b does not kick vref or sense.

A five-transistor OTA with a PMOS input pair compares fb (half the rail) with vref and drives the gate of a 400/0.45 um sg13_hv NMOS shunt. An output floor, set by a replica of the shunt, keeps the gate just under the shunt's threshold while the rail is below its target, so the loop does not slew up from 0 V. A 1 pF capacitor from vout to the shunt gate makes the shunt answer fast load steps. A clamp sensor, built on the same hv-against-lv threshold difference, pushes the shunt gate up while ready_b holds the OTA off. With a steady 150 uA of surplus it holds the rail at 1.29, 1.32 and 1.22 V at tt, ss_cold and ff_hot (benches/char/shunt.sp run by hand on the schematic), and through the stress bench's high-range starts and carrier losses, where the surplus is 380 to 470 uA (the shunt current at the loop bench's heavy point), the rail peaks at 1.361 V at most (clamp_peak in Results). The capacitors across its divider allow for the string's own capacitance to the substrate, so the taps follow a rail that comes back from a carrier loss. A hysteretic comparator watches sense (0.54 of the rail) against a filtered copy of vref and drives pgood. It runs on a 40 nA tail and takes 200 nA more only while pgood is low and ready_b has released it, which keeps its rising edge fast, and its hysteresis comes from five more vref-side input units switched in while pgood is high. The rail's reservoir, output_cap, is 25 units of 200/10 um sg13_hv NMOS gate, about 200 pF at 1.0 V, and holds no MIM, because the core's pumps take nearly all the MIM area that the kit allows a chip. Two MIM capacitors across the sense tap divide a little more steeply than the string, so sense runs ahead of a rail that comes back from a dip at 0.25 to 0.4 V/us. A rail sense in the reference raises ready_b again once the rail falls under about 0.73 V at tt (0.62 V at ff_hot, 0.79 V at ss_cold).

Leaf cells are xschem schematics in xschem/, and the top level, cir/beiloft.spice, wires them by hand. The rectifier core is drawn by layout/rectifier_core.tcl, a Magic script that places the kit's device generators and draws every wire itself: the CCR pairs common-centroid, LCPp and LCPn mirror images about the CCR, each pump a 5 x 5 array of MIM units with its PMOS capacitor beside it. Every row runs the core extracted by Magic, with its parallel fingers merged by layout/merge_fingers.py into one device each so that it simulates as fast as the schematic. layout/wells.py adds the well junctions to that netlist from the table of drawn wells that the layout script writes, and marks each deep n-well for the kit's KLayout LVS deck, which then extracts both isolboxes.

signoff can't take the kit's junction devices in a drawn cell (its lvs refuses an isolbox in the schematic, and its pex refuses ddnwpsub), so the netlist that signoff simulates carries every well junction as its zero-bias capacitance, and `make check-isolbox` proves the isolated wells apart: the kit's deck extracts the isolboxes, and layout/check_isolbox.py traces each deep n-well to its tie on vout. `make char-core` and `make char-substrate` run the core with the kit's own junction devices by hand. Both stand in signoff/pending with what was seen.

![Drawn rectifier core](doc/rectifier_core_layout.png)

![CCR and LCPp level 1](doc/rectifier_core_zoom.png)

## Results

Every figure below comes from `bash .ci/run` on a clean clone of commit 862cb03 with an empty HOME, which ran `signoff run` on signoff/beiloft.toml and signoff/rectifier_core.toml. The drawn core is simulated extracted by Magic with its fingers merged and its well junctions as zero-bias capacitors, and the other blocks as schematics. Corners are tt (37 C), ss_cold (0 C, wcs passives) and ff_hot (70 C, bcs passives), and the mismatch samples are at tt.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| main_tt, onset_amplitude: onset amplitude (mV) | at most 350 | 275.3 | 336.7 | 260.6 | met |
| start amplitude from a dead rail, start_mv (mV) | printed | 260.6 | 347.1 | 220.5 | |
| coil emf at the onset, emf_mv (mV) | printed | 17.7 | 20.5 | 20.7 | |
| efficiency at the onset (%) | at least 12 (stretch 20) | 58.3 | 51.6 | 31.7 | met at tt, stretch met |
| rail_low: settled rail, low range at 350 mV (V) | 0.90 to 1.10 | 1.000 | 1.000 | 1.005 | met |
| rail_high: settled rail, high range at 700 mV (V) | 0.90 to 1.10 | 1.015 | 1.011 | 1.027 | met |
| rail_mismatch: 30 samples at tt, 3 sigma about the mean (V) | 0.90 to 1.10 | 1.001 to 1.028 | | | met |
| load_step: deviation (mV) | at most 50 | 28.6 | 28.4 | 27.5 | met; carrier ripple 51, 51 and 49 mV peak to peak |
| lv_stress: largest lv terminal-pair voltage (V) in the stress bench's four runs: high-range ramped start with load steps and a fade; stepped high-range start; the stepped start going on to four carrier losses (15 and 20 us, back at once and over 5 us); low range with its dip | at most 1.5 | 1.361, 1.315, 1.347, 1.142 | 1.368, 1.337, 1.346, 1.088 | 1.298, 1.262, 1.296, 1.143 | met |
| startup_time: t95 at 350 mV (us) | at most 30 | 3.9 | 27.7 | 3.1 | met |
| reference_startup (us) | at most 30 | 5.6 | 24.2 | 3.7 | met |
| start-up peaks of the rail and vref, vpeak_v and vref_peak_v (V) | printed | 1.096, 0.560 | 1.086, 0.529 | 1.080, 0.589 | |
| quiescent (nA) | at most 500 | 331 | 274 | 343 | met at tt |
| loop_stability: phase margin, light and heavy (deg) | at least 45 | 82.5, 87.1 | 61.1, 87.4 | 85.9, 87.6 | met |
| model_agreement (mV) | at most 20 | | | | model not built |
| clamp_peak: rail peak (V) in the stress bench's high-range runs: ramped start with load steps and a fade; stepped start; the stepped start going on to four carrier losses | at most 1.40 | 1.361, 1.170, 1.335 | 1.350, 1.236, 1.324 | 1.298, 1.182, 1.284 | met (project row) |
| rail peak after each loss, 15 us back at once, 15 us over 5 us, 20 us at once, 20 us over 5 us, loss_peak_*_v (V) | printed | 1.276, 1.334, 1.253, 1.335 | 1.289, 1.324, 1.243, 1.291 | 1.276, 1.271, 1.238, 1.284 | |
| pgood_assert: rail at first pgood (V) | at least 0.90 | 1.080 | 0.957 | 1.050 | met (project row) |
| pgood_fall: rail when pgood falls in the low-range dip (V) | 0.75 to 0.88 | 0.823 | 0.830 | 0.793 | met (project row) |
| pgood_rise: rail when pgood returns after the dip (V) | 0.90 to 0.97 | 0.943 | 0.934 | 0.952 | met (project row) |
| reference_alone: vref t95, reference alone on a 10 us supply ramp (us) | at most 30 | 10.8 | 11.5 | 9.0 | met (project row) |
| core_onset_tt: onset, drawn core extracted (mV) | at most 350 | 275.3 | | | met on the layout |

Every bench that controls the amplitude held it within 0.61 % of its target (51 checks, mismatch samples included). The stepped start that goes on to the losses has no amplitude control, and its amplitude before the first loss was 700.6, 703.3 and 698.7 mV. The planted faults were caught in the same run: without its start-up device the reference prints t95_us = 999 at every corner, the unconnected MIM plate fails LVS, and the deep n-wells tied to vss fail make check-isolbox. The stress bench also prints recover_us, the time for the rail to settle again after the high-range fade. It is 5.1 us at tt, 9.6 us at ff_hot and 999 at ss_cold, where the rail still moves by more than 1 mV in the last 10 us of the run. No row holds it. vref still settles for about 10 us after ready_b falls, with the rail at 1.02 to 1.03 V at tt (doc/design_notes.md).

The drawn core (layout/rectifier_core.tcl) is clean in the kit's DRC, MIM.gR included, and matches its schematic in LVS. It takes 453,094 um2 (611 x 741 um), of which the eight pumps hold 170,528 um2 of MIM, and the whole IP 173,474 um2 (`make check-mim`). With its well junctions the core's input capacitance is 23.9 pF at tt and 21.1 pF at ss_cold with 350 mV held on a 1.0 V rail, with the kit's junction devices (make char-core), and 22.1 pF at tt with zero-bias junctions. The core alone at 350 mV carries 42.3 uA at 0 V and 26.9 uA at 1.05 V at tt, and 9.11 and 6.93 uA at ss_cold, against the 5.6 uA of the onset point (make char-core on the extracted core of 650e9ee). Run by hand with the kit's junction devices, the onset is 280.2 mV at tt and 345.7 mV at ss_cold, the start-up at ss_cold misses its rows, and in the high range at 700 mV the PNPs carry 16.7 uA into the substrate at tt and 139.8 uA at ff_hot (make char-substrate at 1786f79). All three stand in signoff/pending.

The crossings of benches/crossings.toml were run again at 1786f79. Quiescent is under 500 nA at all six, 386 nA at ff_cold at most, but at ss, 0 C with bcs passives the low-range start-up no longer settles within the 75 us run, and the reference takes 31.3 us (runs/crossings.md, listed in signoff/pending). A high-range carrier lost for 10 to 30 us and restored at once or over 5 us puts at most 1.344 V on an lv device at ss, 70 C and 1.458 V at ff, 0 C, where the rail reaches 1.453 V (make crossing-losses at 1786f79, runs/crossings.md). On a 300 us carrier rise pgood first rose with the rail at 0.924 V (low range) and 0.920 V (high range) at tt (make envelope-rise at 8fa1998, runs/envelopes.md). Halving the onset bench's slow-ramp rate, from 0.2 to 0.1 mV/us, moved amp_mv at tt by 1.04 mV (runs/onset_rate.md). The full envelope records, with their fades, were made on the core before its well junctions and have not been run again. Every row that is missed, and every part of the specification not built yet, is listed with its reason in signoff/pending. doc/design_review.rst keeps the reviews and where each finding stands, and doc/design_notes.md the design failures met so far.

## Tools and commands

The project needs xschem, ngspice, Magic, netgen and KLayout, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command (`signoff help`). `signoff run` prints a verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

On a fresh machine of this kind, from a clone:

| Command | What it does |
|---|---|
| `make onset` | builds the netlists, draws and extracts the core, and runs the onset bench at typical (`CORNER=ss_cold` for another corner); it prints start_mv, amp_mv and pce_pct |
| `make test` | everything that CI (`bash .ci/run`) runs: the netlists, the layout and its well checks, the MIM area of the whole IP, the extraction, the unit tests, the pending list and `signoff run` on every configuration in signoff/ |

Other targets:

| Target | What it does |
|---|---|
| `make startup` | the start-up bench alone |
| `make layout`, `make extract` | the drawn core (build/layout/rectifier_core.gds) and its extraction with merged fingers |
| `make check-mim` | the MIM area of the whole IP, summed from the schematics, against the kit's 174,800 um2 a chip |
| `make layout-image` | doc/rectifier_core_layout.png and doc/rectifier_core_zoom.png, labelled, from the GDS (needs matplotlib, which it installs into build/venv) |
| `make check-isolbox` | the isolboxes in the kit's KLayout LVS deck, and each deep n-well traced to its tie |
| `make char-core`, `make char-substrate` | the core with the kit's junction devices, run by hand at `CORNER` (tt, ss_cold or ff_hot): input capacitance and load line, and the PNPs' substrate current in the high range |
| `make onset-rate` | the onset bench with the slow ramp at half rate, for the quasi-static check |
| `make crossings` | startup and settle at sf and fs at 37 C, ss at 70 C, ff at 0 C and with passives opposite the transistors (benches/crossings.toml) |
| `make crossing-losses` | benches/loss.sp at ss, 70 C and ff, 0 C: a high-range carrier lost for 10 to 30 us and restored at once or over 5 us |
| `make envelopes` | a slow carrier rise and a long fade to zero in both ranges at tt and ss_cold (benches/envelope.sp) |
| `make envelope-rise` | the slow rise alone in both ranges at tt, each run cut short soon after pgood first rises |
| `make envelope-plots` | the event figures of those runs and their plots in runs/envelopes/ (needs matplotlib, which it installs into build/venv) |

The Python measurement scripts in meas/ need numpy, which `make` installs into build/venv.

## Run times

Wall time of each bench run in `bash .ci/run` on a clean clone of 862cb03 with 8 cores, read from its run folders (the run's script file made, its log or post last written). Each run is one ngspice thread, so the wall time of a run is also its core-seconds. signoff starts 8 runs at a time in the order of the specification's rows, with stress and loop last. signoff/rectifier_core.toml runs beside it on one more core for its simulation, with its DRC, LVS, extraction and faults, and the unit tests run beside both at the start.

| Bench | Simulated time | Runs | Wall time at tt (s) | Core-seconds, all runs |
|---|---|---|---|---|
| startup | 60 us calibration + 75 us | 3 | 134 | 394 |
| onset | about 220 to 240 us, by search, hold until settled | 3 | 183 | 602 |
| settle | 20 us to 40 us, until settled | 33 | 26 | 1,006 |
| loadstep | 70 us | 3 | 88 | 281 |
| stress | 140 us + 220 us stepped start with four carrier losses + 100 us | 3 | 462 | 1,385 |
| reference | 120 us, the reference alone | 3 | 3 | 8 |
| loop | 60 + 50 us calibrations, 2 x 80 us + 2 x 55 us | 3 | 376 | 1,120 |
| reference fault | as reference | 3 | under 4 | about 10 |
| core_onset_tt (signoff/rectifier_core.toml) | as onset | 1 | 238 | 238 |

The simulations add up to about 5,050 core-seconds (1.40 core-hours) against the budget of 3.5, and the whole of CI took 796 s ("ci time" in its log) against 30 minutes. The spec check of beiloft took 739 s, and the drawn core's DRC 255 s, LVS 25 s, extraction 17 s and its two faults 82 s beside it. The carrier losses added 180 us to the stress bench, and it is now the longest bench. This run was about 1.2 times faster than the clean clone of 2bae326 (887 s), judged by the benches that did not change, and the same benches ran 1.5 to 2.5 times slower still in the clean-clone runs of earlier commits (1,569 s for 0d8e3bd, 1,830 s for 7cddee1), because the machine's own speed moves these times by that much between runs, so the margin on the 30 minutes is about a factor of two. On a machine with 2 cores the simulations, DRC, LVS and extraction, about 5,350 core-seconds here and up to about 15,800 at the slowest speed seen (2.95 times this run), take about 2,700 to 7,900 s, which passes CI's 2 hours at that slowest speed.
