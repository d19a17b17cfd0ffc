Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
were given only the requirements and the plan. A second review of the plan
added four cases (S1 to S4), a review of the first circuit nine more (V1 to
V9), a review of the corners design with its drawn core nine more (W1 to
W9), and a later stress run one more (X1). Each finding below names its
failing case, the fix taken into the design, the run or test that covers it,
and where it stands. Figures come from the
sign-off configuration signoff/beiloft.toml run as `signoff run` or
`signoff sim` at the named corner, with the drawn core extracted where it
exists and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - High range at 700 mV, ff_hot: 150 pF derated to 135 pF droops 56 mV on a
       5 uA step before ripple and peaking.
     - high
     - 100 pF output_cap and a 1 pF capacitor from vout to the shunt gate, so
       the shunt answers the step at once.
     - loadstep at every corner, both edges, dev_mv on the raw rail with droop
       and ripple printed apart. Met: dev_mv 16.2, 13.8 and 17.8 mV at tt,
       ss_cold and ff_hot, of which ripple is 25, 21 and 27 mV peak to peak.
   * - R2
     - High-range start-up at ss_cold: a passive clamp with a 1.3 V knee carries
       the full-ladder surplus at 1.55 to 1.8 V.
     - high
     - A sensor on the hv-against-lv threshold difference drives the main
       shunt gate above about 1.25 V; under 100 nA at 1.10 V at ff_hot (72 nA in
       benches/char/shunt.sp).
     - stress, high range from 0 V, project row clamp_peak. Met: rail peak
       1.33, 1.27 and 1.20 V. Carrier losses: X1.
   * - R3
     - Low range, 350 mV, ss_cold: a core sized for the onset alone charges
       165 pF to 0.95 V in 47 to 55 us.
     - high
     - 300 um level switches and 15 pF pump capacitors chosen in
       benches/char/core.sp for start-up current; a load that stays saturated
       down to 0.1 V.
     - startup at every corner. The resized core (V1) gives t95_us 4.0, 23.7
       and 2.6 at tt, ss_cold and ff_hot (signoff run at fceebc6, extracted
       core).
   * - R4
     - ss_cold: a vref that lags fb lets the OTA raise the shunt gate and hang
       the rail; pgood can assert below the band.
     - high
     - ready_b holds the shunt gate low through a weak pull-down and holds
       pgood low until the bias is near final.
     - startup, project row pgood_assert. The rail does not hang, and pgood
       asserts above 0.90 V on the start-up bench and on a slow rise (W5).
   * - R5
     - A vref on one threshold spreads 8 to 14% over the corners.
     - high
     - vref is the gate-source difference of an hv and an lv PMOS.
     - runs/reference_corners.md: vref 0.4973 to 0.5018 V over the corners
       and 0.9 to 1.1 V of supply. rail_high met (1.001 to 1.012 V),
       rail_mismatch met (0.984 to 1.022 V over 30 samples at 3 sigma).
   * - R6
     - ff_hot: an NMOS-input OTA leaks 25 to 300 nA through the shunt, so a
       100 nA trigger fires with the rail below 0.9 V.
     - medium
     - Onset needs the shunt above 100 nA and the rail inside 0.90 to 1.10 V
       to the end of the ramp; PMOS-input OTA.
     - tests/test_onset.py (rail above the band, early spike, never
       regulating, garbled input); onset at every corner: 269.4, 329.5 and
       256.1 mV at tt, ss_cold and ff_hot (signoff run at fceebc6, extracted
       core).
   * - R7
     - An NMOS bypass gated at vout cannot pass LCPp nodes near vout; a PMOS
       wired to range_hi is on in the low range.
     - medium
     - An inverter on vout drives the PMOS bypass in LCPp; a 10/2 um lv NMOS
       bypasses LCPn.
     - settle and stress in the high range at every corner: the rail settles
       at 1.001 to 1.012 V. The rail at which the bypass engages is not
       printed yet.
   * - R8
     - .ac linearises an idle core, and a DC source standing in for the core
       moves the output pole.
     - medium
     - Phase margin from transient load steps at both operating points,
       fitted as second order.
     - tests/test_loopfit.py; loop at every corner. Phase margin 75 and 89
       degrees (light, heavy) at tt, 87 and 89 at ff_hot. At ss_cold the low
       range never starts, so the light point does not exist (in
       signoff/pending).
   * - R9
     - A slow light-point loop forces a 2 to 4 ms onset ramp, 40 to 130 CI
       minutes.
     - medium
     - Two-pass onset of 370 us, run times recorded in README.md.
     - Within budget after V8: .ci/run at 0d8e3bd took 1,569 s
       (README.md, run times).
   * - R10
     - A stage cap cut from 20 to 2 pF moves the onset only 36 to 50 mV.
     - medium
     - The planted fault is to disconnect a pump capacitor outright, in the
       schematic and the layout script, and to move the model's onset.
     - Not built yet (in signoff/pending).
   * - S1
     - A core that never regulates prints the ramp's last amplitude, which
       the coil's sag can pull under 350 mV, so a dead core passes.
     - high
     - With no onset, meas/onset.py prints amp_mv = 999 and pce_pct = 0,
       never a measured amplitude. The model bench must do the same.
     - tests/test_onset.py never-regulating case; onset at ss_cold prints 999.
       Fixed in the transistor bench; the model bench is not built yet.
   * - S2
     - High-range start-up: the hold ties the shunt gate to vss while the
       clamp sensor must raise the same gate, so the rail runs past 1.5 V.
     - high
     - hold is a weak pull-down (two 0.3/4 um NMOS over 5 Mohm) that the OTA
       cannot beat and the clamp sensor can.
     - benches/char/shunt.sp: 150 uA clamped at 1.29, 1.32 and 1.22 V with
       hold high at tt, ss_cold and ff_hot; stress clamp_peak met.
   * - S3
     - pgood has no thresholds and no falling-edge measurement, so a flag
       that never releases passes.
     - medium
     - Project rows: pgood rises between 0.90 and 0.97 V and falls between
       0.75 and 0.88 V, both measured in a 20 us fade.
     - stress, rows pgood_rise and pgood_fall on the low-range dip, met at
       every corner since W5 (README.md, results).
   * - S4
     - A fixed 0.5 uA step is lost in the ripple at the heavy point and can
       turn the shunt off at the light point.
     - medium
     - A step of a fifth of the shunt current at each point; the run without
       the step is subtracted; the fit refuses a response that does not stand
       clear of the residual.
     - loop bench; tests/test_loopfit.py buried-response case. Fixed: steps of
       0.98 uA (ss_cold light) to 95 uA (ff_hot heavy), residual 0 mV after
       the subtraction, since the runs with and without the step start from a
       reset circuit on a calibrated emf (.ci/run at 3b7a3f8).
   * - V1
     - Low range, 350 mV, ss_cold: the first core carried 0.71 uA at 0 V and
       0.18 uA at 1.05 V against 5.6 uA, so the rail neither started nor held;
       at ss and 70 C the rail hung at 0.51 V.
     - high
     - Two levels a ladder, NMOS 150/0.5 um, PMOS 1800/0.25 um in 10 um
       fingers with their n-wells on their gates, pumps of 31.9 pF of MIM with
       a 600/10 um PMOS capacitor each (the whole IP within MIM.gR).
     - benches/char/core.sp (extracted core of 962dfa0 at ss_cold: 13.6 uA
       at 0 V, 10.1 uA at 1.05 V); onset, startup, rail_low and loop at
       every corner (README.md, sign-off run).
   * - V2
     - tt: the onset was read where an overshooting rail fell back into the
       band, with the output capacitor lifting the efficiency from 27.4 to
       33.2 %.
     - high
     - The onset bench starts the rail, steps down until the shunt lets go,
       ramps up at 0.2 mV/us from a live rail and holds the amplitude at the
       onset until the rail settles; start_mv is printed apart.
     - tests/test_onset.py (overshooting rail, hold away from the onset,
       unsettled hold, rail that never starts); make onset-rate for the
       half-rate check (runs/onset_rate.md).
   * - V3
     - pgood rose at 0.878 V because hold gated only the comparator's output;
       a 10 nA tail moved the falling edge to 0.58 V; ready_b re-armed only at
       0.51 to 0.59 V.
     - high
     - hold resets the comparator's state and cuts its tail; a 120 nA
       mirror-loaded first stage with switched-tail hysteresis; pgood judged
       on a low-range dip with its rail slopes stated.
     - startup and stress at every corner, rows pgood_assert, pgood_rise and
       pgood_fall. A rail sense re-arms ready_b at 0.73 V at tt and 0.62 V
       at ff_hot on a falling rail (scratch deck, doc/design_notes.md).
   * - V4
     - ready_b released while vref headed for its overshoot, and a 15 nA OTA
       tail slewed the shunt gate: the rail overshot to 1.13 to 1.18 V.
     - medium
     - The OTA's tail is cut while hold is high and an output floor from a
       replica of the shunt keeps the gate under threshold; vref's follower
       runs at four core units.
     - startup prints the rail's peak (vpeak_v, tests/test_startup.py).
   * - V5
     - The LCPp NMOS bodies were on their levels with no isolated well device,
       so the well junctions and the deep n-well tie were not simulated.
     - medium
     - An isolbox for each LCPp level in the schematic, NWell on vout; the
       gate-tied PMOS wells carry estimated well capacitance.
     - LVS of the drawn core (the LCPp NMOS bodies land on their lower
       rails), make check-wells, and make check-isolbox for the deep n-well
       ties (W1).
   * - V6
     - The one-transistor stage had been tried in one reading only, without
       a load line or gates from the complementary ladder.
     - medium
     - Four readings, each swept and run at tt and ss_cold with a load line.
     - benches/char/one_transistor_*.sp; none reaches 5.6 uA at 1.05 V
       (doc/design_notes.md, signoff/pending).
   * - V7
     - A rail hung at 0.509 V passed the 0.5 V dead-rail threshold of
       meas/startup.py and printed t95 = 245.5 us.
     - medium
     - A rail that never enters 0.90 to 1.10 V prints 999.
     - tests/test_startup.py.
   * - V8
     - CI took 68 minutes and about 7 core-hours on 8 cores.
     - high
     - Shorter runs where a row needs no start from 0 V, solver tolerances
       that stop rejected time points, parallel schematic units simulated as
       one device, a shorter loop lead-in, a faster onset descent, the two
       configurations side by side, settle and load-step runs that start at
       the shunt gate's operating point and stop once the rail holds, a
       0.2 mV/us onset ramp, and the unit tests beside the sign-off runs.
     - .ci/run at 0d8e3bd: 1,569 s and 2.6 core-hours (README.md, run
       times). Clean clones of nearly the same benches took 1,387 to
       1,807 s, the last on a run 20 to 40 % slower throughout, so a run
       that slow can pass 30 minutes by a few seconds.
   * - V9
     - No schematic had a wire, and the core's was written by a generator.
     - low
     - The generator is gone; the core, comparator, OTA, reference, divider
       and output_cap are drawn by hand with wires.
     - Reading. shunt.sch is still a label grid.
   * - W1
     - The core redrawn with the deep n-wells of its isolated p-wells on vss
       passed make check-wells and Magic's LVS, while the LCPp p-wells would
       forward-bias into them on silicon. The pending row said that signoff
       knows no isolbox.
     - high
     - Each deep n-well carries the kit's recognition layer, so the kit's
       KLayout deck extracts both isolboxes; make check-isolbox traces each
       deep n-well to its tie on vout. The vss tie is a planted layout fault
       (tests/faults/isolbox_tie_vss.patch).
     - faults of signoff/rectifier_core.toml. signoff's lvs notes that it
       extracted the core with the kit's deck and then refuses the isolbox
       in the schematic, so the row stays as a 'tool:' row in signoff/pending
       with what was seen.
   * - W2
     - The extraction held no well junctions and the schematic two of 80
       MOS-capacitor wells, so the tank was tuned 2.6 pF off, and the
       forward-biased gate-tied PMOS wells drove no PNP.
     - high
     - Every drawn well junction from the layout's well table: ddnwpsub on
       the MOS-capacitor wells, pnpMPA on each gate-tied PMOS diffusion and
       the two isolboxes; the tuning capacitor follows the measured 23.7 pF.
       signoff's pex refuses the kit's junction devices, so its netlist holds
       them as zero-bias capacitors and make char-core and make
       char-substrate run the devices by hand.
     - onset and startup at every corner on the zero-bias form (sign-off
       run). By hand with the devices, the onset is 280.2 mV at tt and
       345.7 mV at ss_cold, the start-up at ss_cold is slower than the row
       (signoff/pending, startup_junction_devices), and the PNPs carry
       15.5 uA (tt) and 128.6 uA (ff_hot) into the substrate in the high
       range (signoff/pending, substrate_injection).
   * - W3
     - core_onset_tt held with the drawn core extracted, but the drawn core's
       configuration listed the other blocks without layout, so signoff
       counted it on the schematic only.
     - medium
     - signoff/rectifier_core.toml lists the core alone, and the onset deck
       includes the other blocks' schematics itself.
     - signoff run of signoff/rectifier_core.toml: met on the layout
       (271.06 mV at tt, --only spec at d155d90, before the well junctions).
   * - W4
     - A carrier switched on at full strength put 3.80 V across xref.xmr3,
       whose inner diffusions swung to -3.2 V; ready_b's release kicked vref
       from 0.513 to 0.605 V at tt.
     - high
     - The degeneration string is 16 units of 0.15/4.5 um, short enough to
       stay quasi-static; the kick came through the comparator's released
       tail, which is now never cut. A stepped high-range start at every
       corner joins the stress bench, and the start-up bench prints
       vref_peak_v.
     - stress (lv_stress, clamp_peak) and startup at every corner. The
       reference's own settling after ready_b, about 10 us with the rail at
       1.02 to 1.03 V, is not changed (doc/design_notes.md).
   * - W5
     - pgood returned at 0.994 V after the low-range dip at ff_hot, and on a
       300 us carrier rise first asserted at 0.874 V.
     - medium
     - The comparator's tail is never cut, hysteresis comes from vref-side
       units switched in while good, its vref input is filtered, and a boost
       current flows only while pgood is low and ready_b has released it.
     - stress rows pgood_rise and pgood_fall at every corner; make
       envelope-rise at tt (runs/envelopes.md).
   * - W6
     - The quiescent current was 469 nA at tt and 537 nA at ff, 0 C, with
       the comparator alone at 214 nA.
     - medium
     - The comparator runs on 40 nA and its second stage draws nothing when
       settled.
     - startup at every corner (quiescent row at tt); make crossings
       (runs/crossings.md).
   * - W7
     - The settle bench's amplitude control started above the emf at fs,
       37 C and held 721 to 724 mV against 700 mV, and no bench checked the
       amplitude that it controls.
     - medium
     - The amplitude control may take the envelope below its start and reads
       the positive half of the carrier; meas/amplitude.py fails a run whose
       amplitude misses its target by more than 1 % in settle, loadstep,
       loop, startup and stress. The onset bench prints emf_mv.
     - tests/test_amplitude.py, tests/test_onset.py; settle at fs_37 gave
       701.3 mV (signoff sim at 7e3b199).
   * - W8
     - The layout picture had no level names, no scale, and no visible
       common-centroid cells or deep n-wells.
     - low
     - A labelled overview and a zoom of the CCR and LCPp level 1, drawn by
       layout/render.py and layout/annotate.py (make layout-image).
     - Reading doc/rectifier_core_layout.png and doc/rectifier_core_zoom.png.
   * - W9
     - CI took 1,830 s on a clean clone of 7cddee1; the reference fault
       reran the 337 s start-up bench at three corners after the spec
       check.
     - medium
     - A bench of the reference alone with a row of its own
       (reference_alone), which the fault now aims at.
     - .ci/run on a clean clone (README.md, run times).
   * - X1
     - A carrier lost for 15 to 20 us and restored took the high-range rail
       to 1.53 to 1.58 V.
     - medium
     - Sensor capacitors sized with the string's substrate capacitance;
       smaller M7 and M8.
     - stress losses at every corner; make crossings.
