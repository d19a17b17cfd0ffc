# Beiloft

Beiloft is a rectifier and 1.0 V shunt-regulated supply for an inductively powered implant die on IHP SG13G2. A 10 MHz carrier arrives through a receive coil with a Q of 20, tuned to resonance, and the block turns it into a regulated rail for a 5 uA load. Its main figure is the smallest carrier amplitude (differential peak at the rectifier input) at which the shunt begins to conduct with the 5 uA load. A static pin selects a low range, which uses the whole ladder for weak coupling, or a high range, which bypasses two levels of each ladder for strong coupling.

The rail is made inside the block, and every circuit in it runs from that rail. Devices are sg13_lv and sg13_hv MOS, cap_cmim and rhigh only.

```
 coil --+-- rfp --+----------------------------+
        |         |  LCPp: three levels        |-- vout ---+--> output_cap (100 pF)
       Ct        CCR                           |           +--> divider --> fb, sense
        |         |  LCPn: three levels        |-- vss     +--> reference --> vref, ibias, ready_b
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

The switches run in weak inversion, where the slow corner at 0 C sets their size. The NMOS are 150/0.5 um, because at ss and 0 C a minimum-length lv NMOS carries about 90 times less current. The PMOS are 1800/0.25 um in fingers of 10 um, since the kit's lv PMOS loses its weak-inversion current in wider fingers, and each sits in its own n-well tied to its own gate, which gives it forward body bias while it conducts. The LCPp NMOS sit in isolated p-wells (the kit's isolbox) tied to their level's lower rail, because on the substrate their back bias would starve them. Each pump is 32.6 pF of cap_cmim, the most that the kit's MIM area rule (MIM.gR, 174,800 um2 a chip) leaves for eight pumps, with a 600/10 um lv PMOS capacitor beside it. In the high range, one PMOS switch shorts the outer LCPp level and one long-channel NMOS shorts the outer LCPn level, driven from range_hi through an inverter on vout.

The reference is a weak-inversion beta multiplier with a MOS-only core and its own start-up. vref (0.500 V) is the gate-source difference of an sg13_hv and an sg13_lv PMOS, which tracks between the process corners. It also sinks the bias currents of the OTA and the comparator and drives ready_b, which stays high until the bias is near its final value. While ready_b is high, a weak pull-down holds the shunt gate low, the OTA's tail is cut, and the comparator's state is reset.

A five-transistor OTA with a PMOS input pair compares fb (half the rail) with vref and drives the gate of a 400/0.45 um sg13_hv NMOS shunt. An output floor, set by a replica of the shunt, keeps the gate just under the shunt's threshold while the rail is below its target, so the loop does not slew up from 0 V. A 1 pF capacitor from vout to the shunt gate makes the shunt answer fast load steps. A clamp sensor, built on the same hv-against-lv threshold difference, pushes the shunt gate up above about 1.25 V while the regulator is asleep. A hysteretic comparator watches sense (0.54 of the rail) against vref and drives pgood.

Leaf cells are xschem schematics in xschem/, and the top level, cir/beiloft.spice, wires them by hand. The rectifier core is drawn by layout/rectifier_core.tcl, a Magic script that places the kit's device generators and draws every wire itself: the CCR pairs common-centroid, LCPp and LCPn mirror images about the CCR, each pump a 5 x 5 array of MIM units with its PMOS capacitor beside it. Every row runs the core extracted by Magic, with its parallel fingers merged by layout/merge_fingers.py into one device each so that it simulates as fast as the schematic.

![Drawn rectifier core](doc/rectifier_core_layout.png)

## Results

All figures below come from the schematic, since no layout is drawn yet. Most were judged by `signoff run signoff/beiloft.toml` in a clean clone of commit c908e8a. The onset, efficiency and loop rows come from `signoff sim signoff/beiloft.toml onset` and `signoff sim signoff/beiloft.toml loop` at the three corners after those benches were corrected. The stress, fade and ss_cold start-up figures come from meas/stress.py and meas/startup.py run again on that sign-off run's simulations after the start-up measurement was corrected. Corners are tt (37 C), ss_cold (0 C, wcs passives) and ff_hot (70 C, bcs passives).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| main_tt, onset_amplitude: onset amplitude (mV) | at most 350 | 347.7 | no onset (999) | 265.8 | met at tt and ff_hot |
| efficiency at the onset (%) | at least 12 (stretch 20) | 33.2 | | | met, stretch met |
| rail_low: settled rail, low range at 350 mV (V) | 0.90 to 1.10 | 1.000 | 0.008 | 1.007 | missed at ss_cold |
| rail_high: settled rail, high range at 700 mV (V) | 0.90 to 1.10 | 1.003 | 1.001 | 1.012 | met |
| rail_mismatch: 30 samples at tt, mean and 3 sigma (V) | 0.90 to 1.10 | 0.984 to 1.022 | | | met |
| load_step: deviation (mV) | at most 50 | 16.2 | 13.8 | 17.8 | met |
| lv_stress: largest lv terminal-pair voltage (V) | at most 1.5 | 1.33 | 1.28 | 1.20 | met |
| startup_time: t95 at 350 mV (us) | at most 30 | 28.5 | never starts | 8.9 | missed at ss_cold |
| reference_startup (us) | at most 30 | 24.8 | never starts | 6.9 | missed at ss_cold |
| quiescent (nA) | at most 500 | 236 | | | met |
| loop_stability: phase margin (deg) | at least 45 | 75.2, 88.6 | no light point | 87.3, 88.9 | light and heavy point; missed at ss_cold |
| model_agreement (mV) | at most 20 | | | | model not built |
| clamp_peak: rail peak, high range (V) | at most 1.40 | 1.33 | 1.27 | 1.20 | met (project row) |
| pgood_assert: rail at first pgood (V) | at least 0.90 | 0.878 | never starts | 0.904 | missed at tt and ss_cold (project row) |
| pgood_fall: rail when pgood falls in a fade (V) | 0.75 to 0.88 | 0.570 | 0.579 | 0.473 | missed (project row) |
| pgood_rise: rail when pgood returns (V) | 0.90 to 0.97 | 1.299 | 0.619 | 1.167 | missed (project row) |

Every row that is missed, and every part of the specification not built yet, is listed with its reason in signoff/pending. The low range at ss_cold is the main open problem: at 0 C on the slow corner the weak-inversion switches cannot carry the 5 uA load while the rail is near 0 V, so the rail never starts at 350 mV. The high range works at every corner. The reference alone holds vref within 0.6 % over the corners and a 0.9 to 1.1 V rail (runs/reference_corners.md). The quiescent current at tt splits into about 48 nA for the reference, 90 nA for the divider, 46 nA for the OTA and 51 nA for the comparator (cell benches in benches/char/).

doc/design_review.rst keeps the review of the plan and where each finding stands, and doc/design_notes.md the design failures met so far.

## Tools and commands

The project needs xschem, ngspice, Magic, netgen and KLayout, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command (`signoff help`). `signoff run` prints a verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

On a fresh machine of this kind, from a clone:

| Command | What it does |
|---|---|
| `make onset` | builds the netlists, draws and extracts the core, and runs the onset bench at typical (`CORNER=ss_cold` for another corner); it prints start_mv, amp_mv and pce_pct |
| `make test` | everything that CI (`bash .ci/run`) runs: the netlists, the layout and its well check, the extraction, the unit tests, the pending list and `signoff run` on every configuration in signoff/ |

Other targets:

| Target | What it does |
|---|---|
| `make startup` | the start-up bench alone |
| `make layout`, `make extract` | the drawn core (build/layout/rectifier_core.gds) and its extraction with merged fingers |
| `make layout-image` | doc/rectifier_core_layout.png from the GDS |
| `make onset-rate` | the onset bench with the slow ramp at half rate, for the quasi-static check |
| `make crossings` | startup and settle at sf and fs at 37 C, ss at 70 C, ff at 0 C and with passives opposite the transistors (benches/crossings.toml) |
| `make envelopes` | a slow carrier rise and a long fade to zero in both ranges at tt and ss_cold (benches/envelope.sp) |

The Python measurement scripts in meas/ need numpy, which `make` installs into build/venv.

## Run times

Each bench at tt in the sign-off run, with eight runs sharing eight cores (one thread each):

| Bench | Simulated time | Wall time at tt |
|---|---|---|
| startup | 80 us calibration + 100 us | 409 s |
| onset | 150 us + 220 us | 856 s |
| settle | 100 us | 398 s |
| loadstep | 110 us | 724 s |
| stress | 140 us + 60 us, with every node saved | 944 s |
| loop | 4 x 95 us | 1306 s |

The whole sign-off run took 4109 s (68 minutes) on 8 cores, before the onset and loop benches were lengthened by about 8 %, more than the 30 minutes aimed at. The 30 mismatch samples of settle take about a third of it.
