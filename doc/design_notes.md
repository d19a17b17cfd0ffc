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

## The low range starved at ss_cold

- **Seen:** the first core carried 0.71 uA at 0 V and 0.18 uA at 1.05 V at ss_cold with 350 mV held, against the 5.6 uA of the onset point, so the rail neither started nor held (benches/char/core.sp, ss_cold, schematic).
- **Cause:** at ss and 0 C the minimum-length lv NMOS carries 3 nA/um in weak inversion against 262 nA/um at L = 0.5 um, and the lv PMOS only 1 to 3 nA/um at any length. The PMOS peak detectors set the core's current.
- **Fix:** two cross-coupled levels a ladder with NMOS 150/0.5 um, PMOS 1800/0.25 um whose n-wells sit on their own gates, and 65 pF pumps. The core alone at ss_cold carries 16.2 uA at 0 V and 11.6 uA at 1.05 V, and the block starts in 17.6 us with an onset of 340.3 mV (benches/char/core.sp and signoff sim of startup and onset, ss_cold, schematic).

## Wide PMOS fingers lose their current

- **Seen:** the two-level core with 1200 um PMOS in 20 um fingers carried 4.1 uA at 0 V and 3.7 uA at 1.05 V at ss_cold, and a 2400 um PMOS in 40 um fingers starved LCPp to 0.07 uA (benches/char/core.sp, exploration runs, not kept).
- **Cause:** in the kit's model the lv PMOS loses weak-inversion current as its finger widens, 2.8 nA/um in fingers of 10 um or less, 0.64 in 20 um and 0.003 in 50 um (ss, 0 C, L = 0.25 um, |Vgs| = 0.3 V, |Vds| = 0.1 V). The lv NMOS goes the other way, from 157 nA/um in 5 um fingers to 1095 nA/um in 100 um fingers (L = 0.5 um).
- **Fix:** every finger in the core is 10 um. The same 1200 um core then carries 10.4 uA at 1.05 V. The NMOS stay at 10 um too, because we have not checked the model against wider fingers.

## PMOS wells on their sources

- **Seen:** with each PMOS n-well on its source the core carried 3.96 uA at 1.05 V, against 10.4 uA with the n-wells on the gates (benches/char/core.sp, ss_cold, 43 pF pumps, 1200 um PMOS, exploration runs).
- **Cause:** 0.3 V of forward body bias raises the lv PMOS current at ss and 0 C from 2.8 to 21 nA/um. With its n-well on its gate a PMOS gets that bias while it conducts and a reverse bias while it is off.
- **Fix:** each PMOS has its own n-well on its own gate. The well-to-substrate junctions are estimated loads in the schematic, because the kit has no device for them. At 700 mV the source-to-well junction is forward biased by up to the amplitude every cycle, and the vertical PNP that this drives in silicon is not in the models.

## The onset lags the start threshold on a ramp

- **Seen:** with 43 pF pumps and 1200 um PMOS the onset at ss_cold was 349.3 mV, although the core alone carries the load near 0 V from about 320 mV (signoff sim of the onset bench, ss_cold, schematic).
- **Cause:** the core's load line is nearly flat, so a dead rail only charges once the core carries the whole load, and the small surplus then needs about 50 us, 20 mV of the 0.41 mV/us ramp, to charge output_cap.
- **Fix:** 1800 um PMOS and 65 pF pumps, which give 32 % more current at 330 mV. The onset at ss_cold is 340.3 mV on the old onset bench. These pumps broke the kit's MIM.gR area rule (next note).

## The pumps broke the kit's MIM area rule

- **Seen:** the drawn core with eight 65 pF pumps failed the kit's DRC rule MIM.gR, at most 174,800 um2 of MIM on a chip, with 346,711 um2 (signoff run of signoff/rectifier_core.toml, drc only). 43 pF pumps held 231,309 um2 and failed as well.
- **Cause:** the pump size was chosen for start-up current at ss_cold alone. At about 1.5 fF/um2 the rule leaves at most 32.7 pF for each of eight pumps, and with 32.5 pF pumps of MIM alone the core took 42.7 us to start at ss_cold (benches/char/core.sp, scratch runs).
- **Fix:** each pump is 25 MIM units of 29.5 um (32.6 pF, 174,048 um2 for eight) with a 600/10 um lv PMOS capacitor beside it, gate on the pump node and n-well on rfp or rfn. The core alone at ss_cold carries 12.7 uA at 0 V and 9.4 uA at 1.05 V and starts in 25.8 us, and its input capacitance at tt is 17.4 pF (benches/char/core.sp, schematic). The PMOS capacitor sits in accumulation on the LCPp pumps and in depletion or weak inversion on the LCPn pumps, so it adds less there.

## Start-up at 350 mV is slow even at tt

- **Seen:** with the emf fixed at the value that holds 350 mV once the rail regulates, the rail climbs at about 13 mV/us and is still rising at 50 us (benches/startup.sp, tt, schematic, before the level sizes were raised to 300 um and 15 pF).
- **Cause:** while the rail is low the core draws more power, the coil's source resistance lets the amplitude sag, and the ladder converts poorly at a rail far below its open-circuit voltage. The surplus beyond the load is 1 to 3 uA into 100 pF.
- **Fix:** the level switches went from 200 to 300 um and the pump capacitors from 10 to 15 pF, which raised the rail at 30 us from 0.59 to 0.75 V at a fixed emf, and ready_b was made to release before the clamp (below). In the first full sign-off run t95 was 28.5 us at tt and 8.9 us at ff_hot. At ss_cold the rail never starts, so startup_time stays in signoff/pending.

## The rail overshoots when a strong carrier returns

- **Seen:** in the high range, after a 20 us fade of the carrier to a tenth, the rail peaked at 1.66 V when the carrier came back, and an sg13_lv device in the reference saw 1.66 V drain to source (benches/stress.sp, tt, schematic, with the first version of ready_b).
- **Cause:** during the fade the rail falls below regulation, the OTA drives the shunt gate to its floor and the reference raises ready_b again. When the carrier returns, the high range's surplus charges 100 pF at up to 0.1 V/us while ready_b holds the shunt off, and the clamp sensor's 30 Mohm divider lags by about 6 us on a ramp.
- **Fix:** the faster ready_b below hands the rail back to the regulator sooner. In the first full sign-off run the peak was 1.33, 1.27 and 1.20 V at tt, ss_cold and ff_hot, under the 1.40 V of clamp_peak, and the largest lv stress 1.33 V. The clamp itself is still slow on a ramp.

## ready_b released only on the clamp

- **Seen:** in a whole-block start-up at tt the reference settled at about 25 us, but ready_b fell only at about 57 us. Until then the shunt was held off, the rail ran up to the clamp at 1.41 V, and t95 came to 63 us with pgood first asserted at 1.15 V on the way down (benches/startup.sp, tt, schematic).
- **Cause:** the ready detector's first inverter tripped about 0.35 V below the rail, and the replica that drives it rose at 0.027 V/us against a rail rising at 0.03 V/us, so it could only catch up once the rail stopped.
- **Fix:** the inverter input is an sg13_hv NMOS with its source on vss, which trips 0.47 to 0.63 V above vss whatever the rail, and the replica capacitor went from 216 to 63 fF. On a 0.03 V/us supply ramp ready_b now falls 2 to 4 us after vref reaches 95 % (runs/reference_corners.md).

## The onset search started above the onset

- **Seen:** at tt and ff_hot the slow pass of the onset bench regulated from its first cycle, so meas/onset.py refused the run (first full sign-off run, schematic). The fast pass had reported 377 mV as the last amplitude without regulation, while the rail was already regulating with 3.7 uA of shunt current at 352 mV.
- **Cause:** the fast pass took any instant with fb at or below vref as "not regulating". Once the loop holds the rail, fb rides on vref with carrier ripple and dips under it every cycle, so the last such instant was near the end of the ramp.
- **Fix:** fb minus vref is low-passed over 1 us, and the fast pass now looks for the first instant at which it is positive with the rail above 0.95 V.
- **Seen next:** with the passes starting at 100 mV, the rail stayed dead until the amplitude reached about 330 mV, then took about 20 us to charge, so the fast pass landed near 400 mV and a slow pass 30 mV under that still started the rail at once (signoff sim of the onset bench, tt and ff_hot, schematic).
- **Cause:** with the load saturated down to 0.1 V the rail can only start once the core carries the whole load near 0 V. On an upward ramp from a dead rail the onset is this start-up threshold, and regulation then holds well below it.
- **Fix:** the slow pass runs from 90 mV to 20 mV under the fast-pass amplitude at 0.41 mV/us. It gives 347.7 mV at tt and 265.8 mV at ff_hot. The check that half that rate moves the result by less than 2 mV has not been run yet.

## pgood asserts below 0.90 V at tt

- **Seen:** pgood first rose with the rail at 0.878 V, the moment ready_b fell (benches/startup.sp, tt, schematic, first full sign-off run). The comparator's rising threshold is 0.939 V on a slow ramp with vref settled (benches/char/comparator.sp).
- **Cause (read from the start-up waveforms, not yet shown on the comparator alone):** hold gates only the comparator's output. Between about 10 and 24 us vref lags the rail, sense is above it and the hysteretic stage latches high. When hold is released the stage stays high until sense falls about 60 mV under vref.
- **Fix:** hold now resets the comparator's state ("pgood latched high while vref lagged" below).

## pgood through a fade misses both thresholds

- **Seen:** in the high-range fade of benches/stress.sp pgood fell with the rail at 0.57, 0.58 and 0.47 V and rose again at 1.30, 0.62 and 1.17 V at tt, ss_cold and ff_hot, against 0.75 to 0.88 V and 0.90 to 0.97 V. The rail had not settled again 36 us after the fade (first full sign-off run, schematic).
- **Cause:** found later: the comparator latched through the hold, its 10 nA tail was too slow for the rail's slope, and the high-range rail returns faster than the reference restarts (notes below).
- **Fix:** the comparator was redrawn and pgood is judged on a low-range dip (notes below).

## A dead rail passed the start-up rows

- **Seen:** at ss_cold the rail stayed at 0.008 V and vref at 2 mV, yet startup printed t95_us = 29.9 and ref_t95_us = 25.4, both under the 30 us limit (first full sign-off run, schematic).
- **Cause:** meas/startup.py took the rise time to 95 % of the settled value, and a signal that settles near 0 V reaches 95 % of it almost at once.
- **Fix:** a rail settled under 0.5 V or a vref under 0.25 V now prints the fixed failing value 999, with tests for both.

## The fade measurement voided the stress figures

- **Seen:** the stress bench gave no value for lv_stress, clamp_peak or the pgood rows at any corner, because its post-processing exited with an error (first full sign-off run).
- **Cause:** the rail had not settled again 36 us after the fade, meas/startup.py refused the fade as unmeasurable, and one failing command in the post voids all of its figures.
- **Fix:** a rail that has not settled after the fade now prints recover_us = 999 and still reports the pgood edges and the peak. Run again on the same simulations, the post gives lv_stress 1.33, 1.28 and 1.20 V.

## The loop fit ran out of window at the light point

- **Seen:** at tt the light-point fit was refused because its 36 kHz natural frequency is too slow for the 25 us left after the step (first full sign-off run, schematic).
- **Cause:** with 3.3 uA in the shunt the light point is heavily damped, and the runs ended 25 us after the step.
- **Fix:** the runs now end 50 us after the step. `signoff sim` of the loop bench then gave 75 and 89 degrees at tt and 87 and 89 at ff_hot.

## The onset was taken mid-transient

- **Seen:** on the 0.41 mV/us up-ramp at tt the shunt first passed 100 nA at 344.7 mV while the rail overshot to 1.195 V, and the bench reported 347.7 mV where the rail fell back through 1.10 V with the output capacitor giving up 1.17 uA. That lifted the efficiency to 33.2 %, against 27.4 % at a steady 348 mV. On a slow down-ramp the shunt let go at 329 to 331 mV.
- **Cause:** the ramp started from a dead rail. Near the start threshold the surplus current is small, so the rail charges for tens of microseconds while the amplitude keeps rising, and the onset and efficiency were read during that charge.
- **Fix:** the onset bench now starts the rail, steps the amplitude down until the shunt lets go, and then ramps up slowly from a live rail. The efficiency is taken with the amplitude held at the onset and the rail settled, and the dead-rail start is printed apart as start_mv.

## Search flags that did not follow the shunt

- **Seen:** the first quasi-static search steered on fb minus vref, low-passed over 1 us. At tt the flag dropped at 357 mV on the way down while the shunt still carried 5 uA, so the slow ramp began in regulation and meas/onset.py refused the run (signoff sim of the onset bench, tt, schematic).
- **Cause:** at the light point the loop holds the rail 5 to 10 mV under its target with several microamps in the shunt, and it settles over about 20 us, so fb minus vref says little about the shunt current.
- **Fix:** the search pauses the transient every 2 us and reads the mean shunt current and rail of the last 2 us.
- **Seen next:** a start point estimated from the shunt currents of two 15 us holds, 10 mV apart, landed at 292 mV. The rail collapsed there, and the slow ramp had to restart it from 0 V at 0.1 mV/us, which took over 340 us (same bench, tt).
- **Cause:** neither hold had settled, so the slope was about half its settled value and the start point far too low.
- **Fix:** the search steps down 6 mV every 12 us until the shunt lets go, which ends at most a step or two under the onset.

## One-transistor ladder stages cannot carry the load

- **Seen:** on the coil bench at 350 mV, four readings of the one-transistor stage were swept over width, length and pump size (benches/char/one_transistor_*.sp, up to 163,000 um2 of MIM). None supplies 5.6 uA at 1.05 to 1.12 V at tt or ss_cold. The best, the gate two places back, gives 1.16 V open and 0.73 uA at 1.05 V at tt, and 0.78 uA at ss_cold with 600/0.5 um devices. The clock-gated Dickson chain opens at 0.55 to 0.93 V. With the cap on the node each stage conducts into there is no rectification, and gates taken from the other ladder short the rail through milliamperes.
- **Cause:** a stage whose cap holds its gate to its DC source rectifies only through the swing at its drain end, because its gate-source voltage does not change over the cycle. Each level then settles at about 0.16 V, under half the amplitude, so seven levels barely clear 1.05 V and have almost no current left there. Clock gates sit at the CCR's common mode (0.51 V with the rail forced to 1.05 V), so the LCPn devices below it and the LCPp devices above it keep 0.4 to 0.5 V of gate drive through the whole cycle. They conduct backwards once the rail passes about 0.7 V, the ladder steps collapse to 20 to 130 mV, and the CCR is left holding most of the rail. Every node of the other ladder is at least one CCR step away in the direction that turns the device on, so complementary gates hold every stage on. The ladder steps fall below 20 mV, the CCR holds 0.95 V of the rail and conducts backwards, and hv devices with 0.45 um length do not recover it. With the cap on the conducting terminal, the stage pumps that node the opposite way to the ladder.
- **Fix:** keep the cross-coupled levels. The one-transistor stage of the specification stays in signoff/pending, because no size of the best reading comes within a factor of 7 of the load at 1.05 V at either corner.

## pgood latched high while vref lagged

- **Seen:** pgood first rose with the rail at 0.878 V at tt, the moment ready_b fell (benches/startup.sp, tt, first full sign-off run).
- **Cause:** hold only gated the comparator's output NOR. While vref lagged the rail, sense was above vref and the cross-coupled load latched the good state, which survived the hold.
- **Fix:** the comparator was redrawn. hold now also empties its first-stage output through MRST and cuts its tail through MCH, so the state restarts low. pgood then first rises at 0.912 V at tt and 0.973 V at ff_hot (startup bench, final schematic).

## The comparator was too slow for a fading rail

- **Seen:** on a rail moving at 0.05 V/us the first comparator rose at 1.044 V and fell at 0.699 V. Three times the current and smaller load devices gave 1.012 and 0.778 V (copy of benches/char/comparator.sp with a 7 us ramp, tt, scratch netlists, not kept).
- **Cause:** hysteresis from a cross-coupled load makes the latch cross a fold point, where its decision slows down, and every internal node swings almost rail to rail.
- **Fix:** a mirror-loaded first stage with a 120 nA tail, an hv second stage whose trip sits high on the first-stage output, and hysteresis from a third of the tail current switched into the output node by stage2. On a 0.05 V/us ramp with an ideal vref it rises at 0.948 to 0.952 V and falls at 0.832 to 0.843 V, against 0.908 to 0.912 V and 0.861 to 0.876 V on a slow ramp (benches/char/comparator.sp at tt, ss_cold and ff_hot, final schematic).

## An hv mirror load starved the comparator at ss_cold

- **Seen:** in a scratch deck with the control blocks on a Norton stand-in for the core, pgood did not fall during a fade at ss_cold until ready_b rose at 0.59 V.
- **Cause:** the hv NMOS diode of the mirror needed 0.63 V at ss_cold, which left the input PMOS 0.13 V of drain-source voltage on a 0.85 V rail.
- **Fix:** lv NMOS for the mirror load and 8u/1u input units, which run at a lower gate-source voltage.

## vref sagged and rang when the rail moved fast

- **Seen:** with the rail falling at 0.045 V/us, vref fell to 0.478 V at a 0.83 V rail and overshot to 0.55 V when the rail came back (scratch deck, tt). The pgood thresholds moved with it.
- **Cause:** the follower that drives vref was biased at one core unit, about 10 nA, and vref carries the gates of both input pairs, so the coupling through their gate capacitance could not be absorbed. A larger CFOLD made no difference.
- **Fix:** MPV at four core units. vref then stayed between 0.485 and 0.508 V in the same run. It still rises by 5 % at tt and 15 % at ff_hot when the low-range rail comes back after the dip (stress bench), which is part of the pgood_rise miss below.

## The shunt gate slewed from 0 V after the hold

- **Seen:** with the OTA tail tripled and a hold strong enough to beat it, the gate sat at 0 V until the rail passed its target and then took about 14 us to reach 0.43 V, so the rail overshot to 1.11 V (scratch deck, tt). With the old hold, the tripled OTA lifted the gate to 0.49 V while vref lagged and pulled the rail from 0.70 down to 0.65 V, the hang that ready_b exists to prevent.
- **Cause:** below its target the OTA drives the gate to its floor, and the gate carries C1 (1 pF) and the shunt's own capacitance, so every volt costs about 1.9 pC.
- **Fix:** hold now also cuts the OTA tail (MHOLD), and an output floor in the OTA keeps the gate about 0.1 V under a replica of the shunt's threshold, where the shunt sinks about 25 to 50 nA at tt and under 10 nA at ss_cold while the rail is below its target (scratch deck). The tail is 45 nA. The start-up peak is 1.068 V at tt and 1.079 V at ff_hot (startup bench), where the review saw 1.13 to 1.18 V.
- **Seen next:** an lv follower biased from vref as the floor gave a peak of 1.02 V at tt in the scratch deck, but a DC sweep of the devices put its floor at 0.36 V at ff_hot, where the shunt sinks about 3.4 uA, because the floor moved up while the hv threshold moved down.
- **Fix:** the floor comes from a replica of the shunt (MFR, an hv NMOS at the shunt's length) and a weak lv follower (MFL), so it tracks the shunt.

## A later ready_b pushed the clamp over 1.40 V

- **Seen:** with a weaker ready_b input (MI1N at 0.15u/20u) ready_b re-armed at about 0.6 V instead of 0.48 V, but after the high-range fade it released about 2.5 us later, and the rail peaked at 1.455 V against the 1.40 V of clamp_peak (stress bench, tt).
- **Cause:** ready_b holds the shunt off until it falls, and after a fade the high range charges the rail at up to 0.35 V/us.
- **Fix:** MI1N went back to 1u/8u. clamp_peak is 1.320, 1.359 and 1.278 V again at tt, ss_cold and ff_hot. ready_b still re-arms only at 0.48 V (tt) and 0.32 V (ff_hot) on a falling rail.

## pgood can't follow a high-range rail

- **Seen:** after a carrier fade or dip in the high range the rail comes back at 0.1 to 0.35 V/us, faster than the reference restarts, so pgood returned at 1.24 to 1.32 V. A 40 us return of the emf did not slow the rail (stress bench, tt, three fade shapes).
- **Cause:** the high range has tens of microamps of surplus as soon as the carrier returns.
- **Fix:** pgood is judged on a 5 us dip in the low range of the stress bench. There the rail falls at 0.055 V/us and comes back at about 0.03 V/us at tt. At ff_hot it comes back at 0.2 V/us and pgood still misses (below).

## The tripled OTA tail took most of the light-point margin

- **Seen:** the loop bench at tt fits 47.6 degrees at the light point and 81.9 at the heavy one (build/signoff/fin_loop_tt), against 75.2 and 88.6 with the 15 nA tail.
- **Cause:** the OTA's transconductance, and with it the crossover at the light point, rose by about three times, while the rail pole stayed where it was.
- **Fix:** M6 is 2u/4u, so the tail equals ibias at 30 nA. On the resized core the loop bench fits 86.5 and 77.0 degrees at the light point and 88.8 and 88.9 at the heavy one at tt and ss_cold (w_pgood_f_loop_tt, w_pgood_f_loop_ss_cold, extracted core), against 74.1 and 49.6 at the light point with the 45 nA tail.

## The start-up measurement crashed on an unsettled rail

- **Seen:** with the reference start-up device left out, the startup post exited with "rail not settled", so no row failed with a number.
- **Cause:** meas/startup.py refused a rail that moved more than 1 mV in 10 us.
- **Fix:** such a rail now prints 999 for vout_v and t95_us and the other figures as measured, so reference_startup fails with ref_t95_us = 999.

## The shortened settle run ended before some samples settled

- **Seen:** with the settle run cut to 40 us (rail charged to 1.0 V at the start, faster amplitude control), the rail at ff_hot and in 8 of the 30 mismatch samples moved 1.13 to 1.63 mV between the means 10 us apart, so no vout_v was printed and rail_high and rail_mismatch had no value (signoff run of signoff/beiloft.toml, extracted core).
- **Cause:** after the carrier arrives the rail settles with a time constant of about 10 us in the high range, and at 40 us some runs are still above the 1 mV limit of a settled value.
- **Fix:** the settle run is 50 us, with the settled value taken over 45 to 50 us.

## The carrier's RMS set a low peak amplitude

- **Seen:** with the resized core the high-range runs held 673 mV of peak amplitude against 700 mV asked, and the low range 343 mV against 350 mV (settle and startup benches, tt, extracted core).
- **Cause:** the bench-side amplitude control regulated the RMS of v(rfp,rfn) times sqrt(2), and the core now clips the carrier enough that its peak sits 2 to 4 % under that.
- **Fix:** the control regulates a peak detector on |v(rfp,rfn)| that decays over 10 us. The same runs then hold 700.2 and 350.8 mV.

## The high range's carrier ripple broke the load step

- **Seen:** load_step printed 55.4 mV at tt, of which 100 mV peak to peak was carrier ripple and 5.3 mV droop (loadstep bench, tt, extracted core).
- **Cause:** the resized core delivers tens of microamps more in the high range, in two charge pulses a cycle, into 100 pF.
- **Fix:** output_cap carries 200/10 um x 10 of sg13_hv NMOS gate capacitance beside its MIM, about 80 pF at 1.0 V in 0.02 mm2 and no MIM area. The ripple fell to 64 and 66 mV and load_step to 36.4 and 39.0 mV at tt and ff_hot.

## The extracted core simulated forty times slower

- **Seen:** the core extracted by Magic ran the core-alone bench at about 50 s per simulated microsecond against about 1.2 s for its schematic (benches/char/core.sp, tt).
- **Cause:** Magic writes every finger and every MIM unit as its own instance, about 2,500 MOS and 200 MIM instances for the 60 of the schematic, and device evaluation sets the run time.
- **Fix:** layout/merge_fingers.py merges fingers that share model, length and nets, and MIM units that share plates and size, and signoff simulates that netlist through its `extracted` key. It matches the schematic in LVS and keeps all of Magic's wiring capacitance, and the merged core runs as fast as the schematic (13.6 against 12.7 uA at 0 V at ss_cold, same bench).

## Stress and loop runs cut off by their time-outs

- **Seen:** in a sign-off run that shared the 8 cores with a second one, every stress and loop run was stopped at its 30-minute limit and gave no figure (signoff run of signoff/beiloft.toml at fceebc6).
- **Cause:** with about 16 simulations on 8 cores each run took about twice its unloaded time, and these two benches are the longest.
- **Fix:** the onset, stress and loop benches allow 45 minutes. Alone, the stress and loop runs finished in 18 and 25 minutes (signoff sim at 7c18124).

## CI ran over its time budget

- **Seen:** the sign-off run of the drawn core took about 27,000 core-seconds with 16 simulations on 8 cores, and the whole of CI 4,747 s on a clean clone, against 3.5 core-hours and 30 minutes.
- **Cause:** every run simulates a 10 MHz carrier under a 2 ns step limit, about 3 s of one core per simulated microsecond, with device evaluation taking 80 % of it. The runs add up to about 5,400 simulated microseconds, a third of them the 33 settle runs. The two configurations also ran one after the other.
- **Fix, first part:** [spice] options add trtol=20 and chgtol=1e-13, which stop most rejected time points. A 10 us slice of the settle run took 63 s against 83 s, and the onset at tt (269.4 mV, start 260.5 mV, efficiency 60.1 against 60.2 %) and the start-up at tt (t95 4.04 us, reference 6.84 against 6.81 us, emf 51.74 against 51.83 mV) kept their figures (signoff sim, tt, extracted core). `make test` runs the two configurations side by side. Listing the longest benches first in signoff/beiloft.toml did not change the order, because signoff starts the runs in the order of the specification's rows.
- **Fix, second part:** the loop bench holds its envelope from 15 us and steps at 20 us (4 x 65 us in place of 4 x 80 us), with the high-range runs started from an envelope of 0.26 V. The fits gave 73.5 and 82.2 deg at tt and 50.9 and 82.1 deg at ss_cold, against 74.1, 82.4, 49.6 and 82.3 deg before (signoff sim of loop, extracted core). The onset search steps down every 5 us while the shunt carries over 1 uA, which took the run at tt from 326 to 300 us with amp_mv at 269.8 against 269.4 mV.
- **Fix, third part:** parallel unit devices of the schematic cells are simulated as one multi-finger device (layout/merge_fingers.py on the xschem netlists, 27 fewer MOS instances), which took a 5 us slice of the settle run from 9.95 to 8.50 s. `bash .ci/run` on a clean clone of 218ed21 then took 1,796 s, with 10,874 core-seconds of simulation (3.0 core-hours). The margin on the 30 minutes was 4 s, because signoff starts the stress and loop runs last. The next clean clone (b49f21d, same figures) ran about a quarter slower, 2,380 s and 13,943 core-seconds, so the budget is not yet met with margin and ci_budget stays in signoff/pending. Shorter loop windows after the step, or fewer settle microseconds through a cleaner start, are what is left to try.
- **Fix, fourth part:** the settle run started with the shunt gate at its operating point without a carrier, 0.49 V at tt, and the OTA slewed it to its settled 0.66 V while the high-range amplitude control was still settling, about 25 us each. The bench now starts the gate at 0.665 V, runs the amplitude control three times faster in the high range (v(agcon) at 3, because the emf gives about a third of the low range's amplitude per volt there) and reads the rail every 5 us from 25 us on, stopping once it moves under 0.5 mV in 10 us or at 60 us. It stops at 25 us at tt and in every mismatch sample run so far, and at 40 us at ss_cold and ff_hot, with the rail at 1.0159, 1.0123 and 1.0280 V against 1.0160, 1.0122 and 1.0284 V from the 50 us run (signoff sim of settle, extracted core). The load-step bench starts the same way and steps at 40 and 55 us, 70 us in all instead of 85: load_step 32.3, 30.7 and 31.8 mV at tt, ss_cold and ff_hot, with the rail moving 0.05, 0.35 and 0.40 mV before the step. The loop bench fits 30 us after its step instead of 45 us. Refitting the runs of b49f21d over the shorter window moved the phase margins by at most 0.9 deg (68.2 to 67.3 deg at the light point at ss_cold), and the bench itself gave 67.3 and 87.1 deg at ss_cold.
- **Seen after the fourth part:** `bash .ci/run` on a clean clone of 2c022fa passed in 1,919 s with 11,240 core-seconds of simulation (3.1 core-hours). The runs took 25 to 40 % longer than alone, because beiloft's eight runs shared the cores with the drawn core's onset run and its DRC, and the fault's three start-up runs took 348 s after the spec check with five cores idle.
- **Fix, fifth part:** the onset bench ramps at 0.2 mV/us (slow_rate = 200 V/s) and holds at least 20 us. At tt amp_mv moved from 270.04 to 271.06 mV, and at ff_hot from 256.29 to 256.61 mV (.ci/run at 2c022fa against signoff sim, extracted core), and the runs ended at 220.6 and 216.5 us instead of 251.6 and 285.5 us. The settle bench starts the envelope at 0.27 V, under the high-range emf at every corner, lets the coil ring up for 2 us before the amplitude control starts, and reads the rail from 15 us on. It now stops at 20 us at tt, with the rail moving 0.012 mV, and at 20 to 30 us in the mismatch samples run so far. The loop bench fits 25 us after its step, which gave 66.4 and 87.1 deg at ss_cold against 67.3 and 87.1 deg over 30 us (signoff sim of loop, extracted core). Halving the onset ramp to 0.1 mV/us moved amp_mv at tt by 1.02 mV (runs/onset_rate.md). The unit tests run beside the two sign-off runs.
- **Seen after the fifth part:** `bash .ci/run` on a clean clone of e351a13 took 1,387 s and 8,152 core-seconds (2.3 core-hours) but failed on the onset hold at ss_cold (see the note on the onset hold below). With that mended, the clean clone of 962dfa0 passed in 1,807 s with 11,039 core-seconds (3.1 core-hours), 7 s over the 30 minutes. Every run there took 20 to 40 % longer than in the run before on the same machine, and the spec check of beiloft is bound by the cores: its runs add up to about 8 cores' worth of its 1,372 s, with the drawn core's onset and DRC beside them, and the fault's 324 s follow with five cores idle. The start-up bench cannot stop early: its rail settles only at 55 to 70 us at the three corners, the faulted reference never lets it settle, and cutting its 60 us calibration to 40 us would leave the emf 0.25 % short at tt. Checking the settle rail every microsecond would stop it at 19 in place of 20 us at tt. Neither was done. The clean clone of 0d8e3bd, with the same benches, then took 1,569 s and 9,444 core-seconds (2.6 core-hours), within the budget, and ci_budget left signoff/pending; the spread between runs is recorded in README.md.
- **Tried and dropped, fifth part:** the drawn core's sign-off run and the unit tests at the lowest priority (nice 19), so that beiloft's runs keep all eight cores while they are busy. `bash .ci/run` on a clean clone of 3857e50 passed in 1,540 s with 8,889 core-seconds, but its runs were as slow as in the earlier runs without it (onset at tt 446 s, stress at tt 554 s), so no gain stands out from the machine's own spread. The starved DRC, LVS and extraction reported 841, 790 and 779 s, and on a machine with 2 cores they would wait for nearly the whole of beiloft's runs, against time-outs that the project does not set. The change was reverted.
- **Tried and dropped, fourth part:** a bench current source of 400 uA into the rail in the operating point, fading over 3 us, found the settled gate at every corner (0.66, 0.75 and 0.57 V at tt, ss_cold and ff_hot), but the faster amplitude control then overshot to 0.345 V of emf and the clamp caught the rail at 1.15 V. An amplitude control whose rate scales with the envelope started too slowly from zero, and the rail sagged to 0.74 V. Looser Newton tolerances saved little: reltol at 2e-3 took 8 % of the iterations away, vntol at 1e-5 and abstol at 1e-11 about 1 % (12 us slices of the settle run at tt).
- **Tried and dropped:** a 4 ns step limit cut the settle run by only 13 % and moved the emf that holds 700 mV by 6 %, because the bench's peak detector samples the carrier more coarsely. Starting the settle run nearer its end state (an initial envelope, a ramped amplitude, the coil's common mode set to 0.85 V) did not shorten it: the rail still jumps to 1.19 V at tt and 1.33 V at ff_hot in the first microsecond as the core's nodes find their high-range levels, and vref then settles for 30 us, so ff_hot still moved 1.06 mV between 25-30 and 35-40 us.

## ready_b does not re-arm in a slow fade

- **Seen:** in the envelope bench the rail falls from 1.0 V to zero at about 0.03 V/us, and ready_b stays at 0 V all the way down in both ranges at tt and ss_cold (build/signoff/w_cross_envelope_*, extracted core, runs/envelopes.md). On the return ready_b rises with the rail at 0.28 to 0.56 V, as on a first start, so none of these runs hung.
- **Cause:** the replica node follows the supply down to about 0.55 V and is then left on its 63 fF at 0.39 to 0.57 V while the supply goes to zero. XMI1N, which trips 0.47 to 0.63 V above vss, holds rdy1 low until the rail is too low to carry logic (scratch deck, reference alone on a supply falling at 0.03 V/us, tt and ss_cold, schematic).
- **Tried:** an lv PMOS from the replica to the rail (0.15/0.5 um, gate, source and n-well on vdd) as a junction clamp. It brought the replica down to 0.10 V (tt) and 0.21 V (ss_cold) by the end of a 47 us off time, but ready_b still did not re-arm on the fall and came back high on the return at the same rail, 0.26 and 0.51 V (same scratch deck). Not kept.
- **Fix:** the rail sense described below (MSP, MSN, MRA) works on the rail and not on the replica. It re-arms ready_b at 0.727 V at tt on a rail falling at 0.055 V/us (scratch deck). The envelope records were made before it and have not been run again.

## A returning carrier overshot the rail in the high range

- **Seen:** in the high-range run of the stress bench the rail peaked at 1.357 V at tt, 2.1 us after the carrier began to come back from its fade, close to the 1.40 V of clamp_peak, with the OTA's tail at 30 nA (signoff sim of stress, tt, extracted core, first round of the resized core's pgood changes).
- **Cause:** during the fade the rail sat at 0.85 V with ready_b low, and the OTA pulled the shunt gate down to 0.29 V. The returning surplus charged the rail at up to 0.5 V/us, and only C1 moves the gate that fast. With 1 pF against about 0.37 pF of other gate capacitance it passes 0.73 of the rail's step, and the OTA slews the gate at about 20 mV/us. The clamp sensor never conducted, because each 1.07 Mohm rhigh section of its divider carries about 34 fF to the substrate, so the divider reads about 30 % low on a fast edge.
- **Tried:** C1 at 3 pF, then C1 at 2 pF with the ready_b hold twice as strong. The second met clamp_peak with 1.212, 1.161 and 1.211 V at tt, ss_cold and ff_hot, but a falling rail then dragged the gate down through C1 and halved the loop's slowest pole. The loadstep rail still drifted 9.5 and 27.9 mV before the step at tt and ff_hot, so load_step had no value, and a 45 nA tail left 11.9 mV at ff_hot. C1 stays at 1 pF.
- **Fix:** none in the shunt. With the final circuit (the pgood changes below, the OTA at 45 nA with its 24u/2u pair, output_cap on MOS gates) the peak is 1.392, 1.327 and 1.365 V at tt, ss_cold and ff_hot (signoff sim of stress, extracted core), inside the row with 8 mV to spare at tt.

## output_cap held MIM beyond the kit's rule

- **Seen:** the drawn core holds 174,050 um2 of MIM, and output_cap's 74 MIM units added 66,600 um2, where MIM.gR allows 174,800 um2 a chip.
- **Cause:** output_cap was built as 100 pF of MIM with 80 pF of hv NMOS gate beside it.
- **Fix:** output_cap is 25 units of 200/10 um sg13_hv NMOS gate (gate on vout, the rest on vss) and holds no MIM. At 1.0 V and 20 MHz it gives 204.3, 196.7 and 212.6 pF at tt, ss_cold and ff_hot, against 182.0, 188.9 and 175.3 pF before, and it takes 123, 109 and 137 pC to charge to 1.0 V, against 149, 154 and 145 pC, so start-up is not slowed (benches/char/output_cap.sp on both versions). It is hv because the rail can reach 1.4 V. An lv gate would take a third of the area, but the same capacitance would leak 2.5 uA at tt and 12 uA at ff_hot through its oxide, and it would carry the rail's full peak as lv stress.
- **Seen next:** the rest of the block holds 3,272 um2 of MIM (C1 and the clamp sensor's C4 to C6 in the shunt, the divider's sense capacitors and the reference's small capacitors), so the whole IP came to 177,322 um2, over MIM.gR.
- **Fix:** the pump units are 29.2 um instead of 29.5 um, the next size that keeps their corners on the 10 nm grid, so each pump is 31.9 pF instead of 32.6 pF. The core holds 170,528 um2 and the IP 173,800 um2 (make check-mim, which sums every cap_cmim of the schematics against the rule).

## The OTA and comparator inputs pushed vref around

- **Seen:** on the old core, with the rail falling at 0.1 V/us to 0.66 V and coming back at 0.2 V/us, vref swung between 0.437 and 0.576 V at ff_hot, against 0.490 to 0.511 V for the reference alone (scratch deck with the control blocks on an ideal rail).
- **Cause:** below target, fb and sense sit under vref, so the OTA and comparator tails follow the rail at about half its slope. The gate capacitance of the vref-side devices (48 um2 in the OTA, 56 um2 in the comparator) couples that slope into vref faster than its follower can take it.
- **Fix:** the OTA pair is 4u/2u (8 um2, twice the offset minimum) and its tail is 30 nA (M6 2u/4u), and the comparator units went to 4u/0.5u. The same deck then gave 0.464 to 0.538 V. The OTA part was undone later (see the load step below), and the comparator kept its smaller units.

## ready_b re-armed through its release path

- **Seen:** on a falling rail ready_b rose again only at 0.48 V at tt and 0.32 V at ff_hot (stress bench, high-range fade, old core).
- **Cause:** rdy1 could only rise once replica fell under MI1N's threshold. While the rail falls, MHQ holds replica near the rail and MNQ's half unit discharges CREP slowly.
- **Fix:** a rail sense beside the release path. MSP, an hv PMOS with its gate at vss, pulls railok up against one core unit (MSN), and MRA raises rdy1 while railok is low. With MSP at 0.3u/10u the re-arm came at 0.664 V at tt and 0.561 V at ff_hot (scratch deck below).

## pgood returned late on the resized core

- **Seen:** the resized core brings the rail back from the low-range dip much faster than the old one, at 0.25 V/us at tt and 0.33 V/us at ff_hot between 0.85 and 0.95 V, where it passes the 0.90 to 0.97 V window in about 0.3 and 0.2 us. With the changes above, pgood returned at 1.060 V at tt (w_pgood_stress_tt, extracted core) and at 1.116 V at ff_hot (scratch replay below).
- **Cause:** three parts, read from the replay at ff_hot. sense lagged the rail at 0.52 of it instead of 0.54, because C3 and C4 in the string ratio left the comparator's gates and the string's own capacitance uncompensated. vref rose from 0.501 to 0.533 V as the rail passed 0.89 V. The reference alone rose 10 mV, and the rest was coupled through the comparator and OTA inputs. The comparator then needed about 0.4 us to decide, since right must slew from 0 V to the hv threshold of M7 with a differential current that only grows with the ramp.
- **Fix:** C4 is 10 x 10 um, so the capacitive ratio of the tap leads the string ratio and sense runs ahead of a fast rail by an amount that grows with the rail's step. The comparator's input units are 2u/0.5u, which halves the drain capacitance on right and the gate area on vref, and M7 is an lv NMOS, so right needs a shorter swing. A slow rail still sees 27/50 alone, so the slow-ramp thresholds stay where they were. The stress bench gives pgood_rise 0.952 V at tt and 0.963 V at ff_hot, and pgood_fall 0.826 and 0.779 V (w_pgood_f_stress_tt, w_pgood_f_stress_ff_hot, extracted core).
- **Seen next:** C4 at 10 x 10 um with the hv M7 and 2u units still gave pgood_rise 1.044 V at ff_hot (replay), so the lead alone cannot cover the comparator's delay at 0.4 V/us.

## A stiff vref cost the start-up

- **Seen:** 2 pF on vref, 1 pF on stack and CFOLD four times larger held vref within 13 mV through the ff_hot dip, but 60 us after start-up vref was still 7 mV under its settled value (replay at ff_hot).
- **Cause:** vref and stack charge from currents of a few core units, about 10 to 40 nA, so every picofarad adds tens of microseconds to the start-up, and reference_startup already takes 27.6 us at ss_cold.
- **Fix:** none of it was kept. A 150 fF capacitor from degen to vdd, with and without a CPG six times larger, did not stop stack rising 16 to 18 mV on the ff_hot return either (replay of the reference alone). The lead in the sense tap covers the rest of the rise of vref.

## ready_b re-arm set by the length of MSP

- **Seen:** with MSP at 0.3u/10u the re-arm came at 0.664 V at tt and 0.561 V at ff_hot, under the 0.6 to 0.8 V aimed at (scratch deck below).
- **Cause:** MSP carries the hv threshold's spread between the corners, about 0.1 V from tt to ff_hot.
- **Fix:** MSP is 0.3u/20u. ready_b re-arms at 0.727 V at tt, 0.621 V at ff_hot and 0.794 V at ss_cold, and the start-up release comes 0.02, 0.06 and 0.35 us later than with 0.3u/10u. The low-range dip of the stress bench reaches 0.757 V at tt and 0.678 V at ff_hot, so ready_b stays low through it there. At ss_cold the dip reaches the trip, ready_b re-arms at 0.808 V and releases again at 0.875 V on the way back, and pgood still returns at 0.920 V (replay at ss_cold). The high-range fade of the stress bench now takes the rail only to 0.81 V at tt and 0.74 V at ff_hot, so the re-arm is read on the scratch deck and not in a sign-off run.

The scratch decks above are not kept in the project. The replay runs the reference, divider, OTA, shunt and comparator schematics on an ideal rail that repeats the rail of a stress run on the extracted core, and it reproduced pgood_rise and pgood_fall at tt within 8 and 1 mV of the stress bench. The re-arm deck runs the same blocks on a rail that rises to 1.0 V in 10 us, falls at 0.055 V/us to 0.3 V and returns at 0.35 V/us, and reads the rail where ready_b passes half of it.

## The load step found the rail still drifting

- **Seen:** after the changes above the loadstep bench at tt printed no dev_mv, because the rail moved 2.7 mV between 30 to 35 us and its settled window, against the 1 mV the bench allows. It printed 5.4 mV of droop and 64.2 mV of ripple (w_pgood_f_loadstep_tt, extracted core).
- **Cause:** the OTA's 4u/2u input pair. With it, and with the tail back at 45 nA, the rail still moved 1.35 and 3.22 mV before the step at tt and ff_hot (signoff sim of loadstep, extracted core). A hand run at ff_hot showed fb minus vref following the envelope as the amplitude control settled, 4.1 mV at 30 us and 3.1 mV at 42.5 us with the gate moving 0.9 mV, so the loop had little gain left at that point. With the earlier 24u/2u ng=4 pair the same run held fb minus vref at 12.6 mV from 20 us on.
- **Fix:** the OTA is back at its earlier sizes (tail 45 nA, pair 24u/2u ng=4). load_step is then 32.4, 30.7 and 32.3 mV at tt, ss_cold and ff_hot, but the rail at ff_hot still moved 0.995 mV between the bench's windows, so the steps now come 10 us later (at 55 and 70 us) to leave the drift check some margin. The cost is pgood_rise at ff_hot (next note).

## pgood_rise at ff_hot with the larger OTA pair

- **Seen:** with the OTA back at 24u/2u ng=4, pgood returns at 0.966, 0.923 and 0.993 V after the low-range dip at tt, ss_cold and ff_hot, so ff_hot misses the 0.97 V limit (signoff sim of stress, extracted core).
- **Cause:** the pair's 48 um2 of gate on vref couples the rail's return into vref again, as in the note on the inputs above.
- **Attempts:** the first comparator on the resized core gave 1.155 V at ff_hot. The sense-tap lead, the faster comparator and the rail sense with the 8 um2 OTA pair gave 0.963 V, but the loop then lost the gain that the load step needs. With the 48 um2 pair the figure is 0.993 V. The row stays in signoff/pending. A vref buffer for the OTA, or an OTA pair whose drains do not swing with the rail, would separate the two needs.

## pgood asserts early on a slow carrier rise

- **Seen:** with the carrier rising over 300 us, pgood first rises with the rail at 0.874 V in the low range and 0.883 V in the high range at tt, 1.9 and 8.2 us after ready_b releases the comparator at 0.84 and 0.80 V. At ss_cold it rises at 1.007 and 0.962 V (make envelopes at 3a7cc05, extracted core). On the circuit of commit 1496919 the tt runs gave 0.903 and 0.933 V.
- **Cause:** the release of the comparator. At tt in the low range ready_b falls at 228.9 us with the rail at 0.842 V, rising at about 0.018 V/us. The comparator's tail node then steps from 0.36 to 0.72 V, and within 0.5 us vref rises by 20 mV and sense by 10 mV more than the rail's own rise gives it. vref comes back within 2 us, but sense, on the rhigh string with the MIM capacitors of its tap, still stands 14 mV above its divided value, so pgood rises at 230.7 us with the rail at 0.874 V while sense is still 12 mV under vref, inside the comparator's own rising offset of about 9 mV. Before the release the tap capacitors already keep sense about 10 mV ahead of its divided value on this rise. (Scratch copy of benches/envelope.sp at tt, low range, 0 to 250 us, with the comparator's nodes saved, on the netlists of the 962dfa0 clean clone.)
- **Fix:** none yet. The candidates are a tail that is not cut while ready_b is high (the hold then resets only the comparator's state), a tail released slowly, or sense taken from a lower-impedance tap; each moves pgood_assert, pgood_fall and pgood_rise at every corner and needs the stress and start-up runs again. The case is listed in signoff/pending (pgood_slow_rise). pgood_assert holds on the start-up bench, whose rail rises in a few microseconds.

## A fast high-range start stresses the reference

- **Seen:** a trial of the stress bench with the high-range amplitude control three times faster (v(agcon) at 3, envelope held from 40 us) put 1.774 V across the source and body of xref.xmr3, an lv PMOS, at 0.705 us into the high-range start at tt. Its source node (net4) swings to -1.31 V at the carrier frequency while the rail passes 0.47 V. With the bench's own amplitude control the worst lv stress of the same start is 1.417 V (signoff sim of the trial deck, extracted core, and .ci/run at 2c022fa).
- **Cause:** not read yet. The carrier builds about three times faster in the trial, and the reference's internal nodes follow it while the rail is still under 0.5 V.
- **Fix:** none yet. The trial deck was not kept, and the stress bench keeps its amplitude control. The case is listed in signoff/pending (lv_stress_fast_start), because a strongly coupled coil can bring the carrier up faster than the bench does.

## The onset hold ended on a ringing rail

- **Seen:** in `bash .ci/run` on a clean clone of e351a13 the onset post refused the run at ss_cold: the rail moved 2.28 mV in the last 10 us of the hold. At 0.2 mV/us the rail, whose time constant near the onset is 20 to 30 us, lagged the ramp, overshot to 1.034 V after the shunt passed 100 nA and rang back to 0.996 V with a period of about 25 us.
- **Cause:** the hold's check compared a 2 us mean of the rail at its end with one 10 us earlier. On the ringing rail the two means fell on either side of the swing at nearly the same level (0.998 V both) and the hold ended after 30 us, while the post judges every carrier cycle of the last 10 us.
- **Fix:** the check reads five 2 us means that tile the last 10 us and ends the hold only when all five lie within 0.5 mV. At ss_cold the hold then lasted 45 us and gave amp_mv 331.19 mV, start_mv 338.93 mV and pce_pct 49.33 % (signoff sim of onset at ss_cold, extracted core), against 329.46 mV on the 0.1 mV/us ramp.

## A deep n-well on vss passed LVS

- **Seen:** the core drawn with the deep n-wells of its isolated p-wells tied to vss (`set well_tie vss`) passed make check-wells and matched its schematic in Magic's LVS (signoff run of signoff/rectifier_core.toml, lvs only, on a scratch copy with tests/faults/isolbox_tie_vss.patch). On silicon the p-wells on cp and dp1 would forward-bias into the grounded deep n-well.
- **Cause:** Magic extracts no isolbox, so LVS compares only the NMOS bodies on their lower rails, and check-wells only finds a deep n-well that touches no device. signoff's lvs can't take the isolboxes either: with them in the LVS copy of the schematic it stops with "in the schematic, XXISO2 uses isolbox, which is neither a defined subcircuit nor a device of the kit", although its report notes that the core was extracted by the kit's KLayout deck for its isolbox. Its pex does accept them, but only when the LVS copy holds them too.
- **Fix:** layout/wells.py adds the diode recognition layer (99/31) and an 'isolbox' text to each nBuLay, and the kit's deck then extracts both isolboxes, each 654.70 um2 and 129.12 um as drawn. The deck never joins nBuLay to the n-well ring, so its isolbox nets float and its own comparison fails on a correctly tied well. make check-isolbox therefore takes the deck's isolboxes and traces each deep n-well through its ring, taps and metal to the port labels (layout/check_isolbox.py). It passes the drawn core and fails the vss tie, which is now a planted fault of the drawn core's configuration (signoff run of signoff/rectifier_core.toml, faults only).

## The well junctions add 7 pF to the core's input

- **Seen:** with every drawn well junction in the extracted core, its input capacitance at tt with 350 mV on a 1.0 V rail is 23.7 pF on the tank tuned for the earlier 17.0 pF and 23.9 pF on one tuned for 23.7 pF, against 16.9 pF without them. On the second tank the core alone carries 42.3 uA at 0 V and 26.9 uA at 1.05 V, against 47.9 and 31.1 uA before (make char-core at tt, extracted core). With the junctions as zero-bias capacitors, the form that signoff can simulate, it is 22.1 pF, 45.6 and 29.1 uA (make char-core NETLIST=merged at tt).
- **Cause:** the 40 MOS-capacitor n-wells on each of rfp and rfn (777.1 um2 and 152.6 um each) put 5.3 pF on each pin at zero bias. Each gate-tied PMOS n-well is the base of the kit's vertical PNP, and the pnpMPA model, fitted on a device with nBuLay under its well, gives 0.97 fF/um2 of collector capacitance, 1.38 pF for the two wells of each switch. Those sit on rfp and rfn (CCR) and on the eight pump nodes. With ddnwpsub, the kit's only plain junction data, the same wells would carry 0.26 pF.
- **Fix:** the tuning capacitor in benches/coil.inc follows the 23.7 pF, 0.2 pF from the figure on its own tank. signoff simulates only devices that the LVS copy of the schematic holds, and its lvs reads no isolbox, so the netlist that it simulates carries the junctions as capacitors at zero bias. The diodes, isolboxes and PNPs go into build/extracted/rectifier_core_junctions.spice for the hand-run benches. The onset is then 275.6 mV at tt and 337.4 mV at ss_cold (signoff sim of onset, extracted core with zero-bias junctions). With the kit's devices in their place it is 280.2 mV at tt and 345.7 mV at ss_cold, 4.3 mV under the limit, with start_mv 265.7 and 354.1 mV (the decks of those two runs run again by hand on build/extracted/rectifier_core_junctions.spice). At ss_cold the core alone then carries 9.11 uA at 0 V and 6.93 uA at 1.05 V, against 13.6 and 10.1 uA before, and its input capacitance is 21.1 pF (make char-core at ss_cold).

## The CCR's PMOS wells inject into the substrate in the high range

- **Seen:** in the high range at 700 mV the PNPs under the gate-tied PMOS wells carry 128.6 uA into the substrate at ff_hot, averaged over 35 to 40 us, with peaks of 595.7 uA, and 15.5 uA at tt with peaks of 194.4 uA. The rail holds at 1.026 and 1.015 V (make char-substrate at ff_hot and tt, extracted core with its junction devices). At ff_hot the four PNPs of the CCR carry 32.5 to 34.4 uA each, those of LCPn level 1 0.11 to 0.13 uA, and those of LCPp 27 to 41 nA, while the wells of the bypassed LCPn level 2 dip under vss and draw 1.5 uA each from the substrate (scratch copy of the same run with each PNP measured).
- **Cause:** a CCR PMOS has its drain on one pin and its n-well on the other, so its drain junction is forward-biased by the whole differential swing, up to 0.70 V in the high range, and its source junction on cp nearly as much. The pnpMPA emitter carries 1.66e-19 A/um2 at 27 C, about six times the PSP bottom junction's 2.67e-20 A/um2, and its gain is 1.1, so most of that current leaves through the substrate. The model is fitted on a well over nBuLay, so the figure for these plain wells is uncertain by that factor either way.
- **Fix:** none yet. The current is lost power against a 5 uA load and a latch-up concern, although the rail stays regulated because the shunt gives up the excess. The candidates are CCR PMOS wells on their sources in the high range, which costs the forward body bias that the low range needs at ss_cold, or a lower high-range amplitude limit. Either moves onset, rail_high, clamp_peak and the stress rows.

## A stepped high-range start pulled the reference's string to -3 V

- **Seen:** with the high-range emf stepped at once to the value that holds 700 mV (308.7 mV at tt) and no amplitude control, the worst lv pair was 3.81 V, the source and n-well of xref.xmr3, at 0.2 us. The diffusions inside the four-unit triode string swung to -3.24 V (net4), -2.60 V (net3) and -0.61 V (net2) while the rail rose from 0.2 to 0.74 V in steps of 50 to 100 mV at each carrier peak (scratch deck of the stepped start, 40 us, tt, extracted core). Its first 1.5 us at ss_cold gave 3.42 V.
- **Cause:** the model's, not the circuit's. Each unit was 0.15/18 um with its gate on vss and its n-well on the rail, and the diffusion between two units is about 0.05 um2, a few tenths of a femtofarad. As the rail steps up, the channels invert, and the quasi-static PSP charge model draws part of each channel's new hole charge from the drain terminal at once, so the small node must fall by volts to keep its charge. In silicon that charge arrives along an 18 um channel whose transit time is of the order of a microsecond, and a floating p+ diffusion coupled to a rising n-well can only rise. Three checks agree: the kit's own NQS variant of the same devices (rfmode=1) left net4 at -0.64 V and the worst pair at 1.41 V, the same 72 um of channel split into 8 units still took one node to -0.45 V, and split into 12 or 16 units left every node at or above vss (scratch runs of the first 1.5 us at tt, and at ss_cold and ff_hot for 16 units). A physical swing would not depend on how the channel is cut.
- **Fix:** the string is 16 units of 0.15/4.5 um, the same channel in shorter pieces, so every unit stays quasi-static at the rail's edges. The reference alone keeps vref at 0.5001 V and its bias outputs at 29.8 nA at tt. The stepped start, now a run of the stress bench, gives vmax_lv_v 1.331, 1.369 and 1.279 V at tt, ss_cold and ff_hot, each on a core device at the carrier's peaks, and the rail peaks at 1.215, 1.242 and 1.191 V (signoff sim of stress, extracted core).

## vref was still moving when ready_b fell

- **Seen:** in the low-range start-up at tt ready_b falls at 5.6 us with the rail at 1.09 V. vref jumps from 0.507 to 0.605 V within 0.3 us, is 0.536 V 2 us later and 0.520 V 5 us later, so the rail rides at 1.02 to 1.03 V for about 10 us (scratch copy of the startup bench with its emf of 51.36 mV, extracted core; signoff sim of startup at tt prints vref_peak_v = 0.605 V).
- **Cause:** two parts, separated by moving the input pairs to an ideal 0.5 V in scratch copies of the same run. With only the OTA's input on the ideal source the jump is still there (0.613 V). With the comparator's input there as well it is gone (0.544 V at most), so the jump comes through the comparator's input pair as its hold releases, and the OTA's tail switch adds almost nothing. Holding the comparator's tail switch on took the jump only to 0.581 V, so most of it comes from the first stage's own release rather than from the tail. The slower part is the reference's own: with both inputs on the ideal source vref is 0.532 V 2 us and 0.518 V 5 us after ready_b, as before. The start-up device must lift ngate to about 0.63 V (0.47 V settled) before MN3 can pull pgate's 170 um2 of mirror gates down, so the core current overshoots and ready_b falls with the bias at about three times its final value (294 % in benches/reference.sp at tt). The core then relaxes with a time constant of about 5 us, and vref follows the excess at about 65 mV per e-fold of bias current, because the PMOS side of the core settles later than the NMOS side and the hv device of the threshold pair carries the difference.
- **Tried:** the start-up device at 6, 8 and 12 um instead of 4 um cut the overshoot of vref (0.553 V to 0.541, 0.532 and 0.521 V) but moved ready_b from 6.8 to 7.5, 8.8 and 12.2 us and vref's settling within 2 % from 14.8 to 15.3, 15.8 and 16.8 us. Without CPG nothing changed. Smaller gates on ngate and pgate (MNY as one 1/8 um device, MPX 1/8 um, MPV 1/2 um) brought the 2 % settling to 9.5 us, but ready_b came earlier with it, vref moved to 0.5145 V, and the matching of the vref branch would need the mismatch run again (scratch runs of the reference alone on a rail ramped to 1.0 V in 4 us, tt). A second start-up device, an lv NMOS pulling pgate down while an inverter on alive reads the core as dead, raised alive at 3 us before ngate had moved, and the core then crept up from a few nanoamperes for more than 50 us (same deck). None was kept.
- **Fix:** none in this round. The rail holds its band through the plateau at every corner, and the comment on CREP now states what ready_b waits for. A faster core needs less gate area on pgate and ngate or more core current, which is a change to the reference's matching and quiescent budget.

## The comparator's rising threshold sat under 0.90 V

- **Seen:** on the comparator alone the slow-ramp rising threshold was 0.889 V at tt, 0.895 V at ss_cold and 0.875 V at ff_hot, with the falling one at 0.841, 0.851 and 0.823 V (benches/char/comparator.sp on the schematic of 7cddee1). The bench's hold check printed out_after_hold_v = 0.89 V at tt and ff_hot, because its 0.89 V rest was no longer inside the hysteresis. On an ideal rail rising at 0.018 V/us through the reference, divider, OTA, shunt and comparator, pgood rose at 0.868 V, 2 us after ready_b fell at 0.832 V (scratch replay at tt).
- **Cause:** seven vref units against four sense units put the trip about 20 mV under vref at sense, and the hysteresis current then lowered only the falling edge. The start-up bench hid it, since its rail is already near 1.0 V when ready_b falls. On a slow rail the release of the comparator's tail kicked vref up by 20 mV and sense by 14 mV on top of that (note "pgood asserts early on a slow carrier rise").
- **Fix:** the comparator below. Its rising threshold is 0.925, 0.925 and 0.923 V and its falling one 0.844, 0.855 and 0.831 V at tt, ss_cold and ff_hot, on a 0.05 V/us ramp 0.934, 0.938 and 0.930 V up and 0.803, 0.797 and 0.803 V down (benches/char/comparator.sp at 2f4ed27, schematic).

## The comparator drew 214 nA of the quiescent current

- **Seen:** quiescent 469 nA at tt, of which the comparator took 214 nA (signoff sim of startup at tt, 7cddee1, extracted core, meas/iq.py block by block).
- **Cause:** a 120 nA tail, a 37 nA hysteresis current and a 30 nA second-stage load all flowed in the good state, where the settled rail keeps the flag.
- **Fix:** the tail is 40 nA and is never cut. A second source adds 200 nA while the flag is bad, so the rising edge keeps its speed, and it is off while good. The hysteresis comes from five extra vref units that a switch (MSX) connects to the output node while good, instead of from a current. The second stage pulls up through an hv PMOS (MP8) whose gate is the first stage's output, so it draws nothing in either settled state. The logic devices that are off in the good state are 1 um long. hold still empties the first stage's output (MRST), so the state restarts bad. The comparator draws 75.9 nA and the quiescent row comes to 331.2 nA (reference 83.2, divider 90.2, OTA 81.9), with pgood first asserted at 1.075 V (signoff sim of startup at tt, 2f4ed27, extracted core). At the crossings it is 386.3 nA at ff_cold (comparator 84.5 nA), 349.6 nA at sf_37, 308.2 nA at fs_37, 284.5 nA at ss_hot, 317.8 nA at ss_cold_bcs and 291.5 nA at ff_hot_wcs, against 537 and 498 nA at ff_cold and sf_37 before, and pgood first asserts at 0.923 V at ff_hot_wcs, the lowest of them (signoff sim of benches/crossings.toml startup, 2f4ed27, extracted core).
- **Seen next:** the first version with MP8 as an lv PMOS drew 110 nA at ff_hot on the comparator bench, 29 nA of it through MP8, because the first stage's output sits at the tail, only 0.35 V under the rail. The hv PMOS cut that to about 1 nA.

## vref rose under the comparator on a fast return

- **Seen:** with the new comparator fed straight from vref, pgood returned after the low-range dip at 0.974 V at tt and 1.008 V at ff_hot, and vref rose from 0.498 to 0.546 V while the rail came back at ff_hot (scratch replay of the stress rails of 7cddee1). With the OTA's vref input moved to an ideal copy of vref, vref rose only to 0.516 V and pgood returned at 0.960 V. With the comparator's moved instead, vref still reached 0.541 V. A tail boost of 400 nA instead of 200 nA gained 1 mV.
- **Cause:** the OTA's 48 um2 input pair moves vref most. The comparator's delay adds about 30 mV of rail at 0.37 V/us.
- **Fix:** the comparator takes vref through its own filter, ten rhigh units (about 1.9 Mohm) into a 10u/10u lv PMOS gate held in accumulation, so the rise of vref during a return reaches its pair about 1.5 us late, and the pair's own push stays on the filter node. The input units are 1u/0.5u. The stress bench then gives pgood_rise 0.946, 0.938 and 0.956 V and pgood_fall 0.822, 0.829 and 0.793 V at tt, ss_cold and ff_hot, with clamp_peak 1.385, 1.333 and 1.358 V (signoff sim of stress, 2f4ed27, extracted core). On the slow carrier rise pgood first rises at 0.920 V (low range) and 0.915 V (high range) at tt, 4.6 and 11.8 us after ready_b falls at 0.841 and 0.796 V (envelope bench stopped at 260 and 200 us, tt, 2f4ed27, extracted core). The OTA still moves vref, so a stiffer vref will widen these margins.

## The comparator bench lost its time step at the hold edge

- **Seen:** benches/char/comparator.sp stopped with "timestep too small" at 315.4 us, on the rising edge of hold, at tt and at ss_cold, for two of the trial comparators. Its slow-ramp figures were then missing.
- **Cause:** not found. The run passes with a 20 ns step limit, with gmin at 1e-15, or with MSX's n-well on vdd instead of the tail, so it looks like a solver hazard and not a circuit fault.
- **Fix:** the bench uses the solver options of the sign-off runs (trtol=20, chgtol=1e-13) and a 50 ns step limit on its slow ramp, and MSX's n-well is on vdd.

## The comparator's boost slowed the start-up at ss_cold

- **Seen:** with the reworked comparator on the core with its well junctions, the rail at ss_cold reached 95 % at 30.05 us against the 30 us of startup_time, and at 29.29 us with the earlier comparator (signoff sim of startup at ss_cold on a merge of both, extracted core with zero-bias junctions).
- **Cause:** the comparator's 200 nA boost flows while pgood is low, and hold did not stop it, so it loaded the rail through most of the start-up. The bias that ready_b waits for overshoots to about three times its final value, so the boost is larger still while the rail charges, and at ss_cold the core's surplus over the 5 uA load is only a few microamperes.
- **Fix:** a PMOS in series with the boost switch, gated by hold, so the boost flows only once ready_b has released the comparator. startup_time at ss_cold is then 29.44 us on the same merge, and 27.70 us with the amplitude control reading the positive half of the carrier (signoff sim of startup at 70ac4ec). The slow rise still gives pgood at 0.924 V (low range) and 0.920 V (high range) at tt (make envelope-rise at 8fa1998), and pgood_rise at ss_cold is 0.935 V (signoff sim of stress on the same merge).

## The loop bench lost its operating point and its amplitude

- **Seen:** in `bash .ci/run` on a clean clone of 481627b, loop_stability had no value at ss_cold and ff_hot. At ss_cold the light point's amplitude control overshot to 393 mV and then pulled the amplitude down to 285 mV while the rail collapsed from 1.0 V to 0.02 V, so the 20 % step was 1.4 nA and the fit was refused. At ff_hot the heavy runs with and without the step differed from their first microsecond (0.84 against 1.37 V at 1 us), so the step's response did not stand clear of their difference.
- **Cause:** each run started from the state that the run before it left. At ff_hot the heavy run without the step failed both gmin and source stepping and fell back to a transient operating point, while the run with the step, started from another state, converged to a different one. At ss_cold the core with its well junctions has little to spare at 350 mV, and the amplitude control, held after 15 us, had not recovered from its own overshoot. With the control reading both halves of the carrier the amplitude was held at 341.5 mV, still 2.4 % low (scratch runs of the loop bench at ss_cold on both forms of the control).
- **Fix:** each point first finds its emf with the amplitude control on from a dead rail, as the start-up bench does, and its two runs then start from a reset circuit on that fixed emf, so they share their operating point and their whole trajectory until the step, now at 55 us in the low range and 30 us in the high range. The loop then gives 82.5 and 87.1 degrees at tt, 61.2 and 87.3 at ss_cold and 86.0 and 87.6 at ff_hot, with every amplitude within 0.55 % of its target (signoff sim of loop, extracted core).

## The start-up at ss, 0 C with bcs passives no longer settles

- **Seen:** at the crossing ss_cold_bcs the low-range rail at 350 mV reaches 0.96 V only at 40 us, overshoots to 1.068 V at 50 us and rings by about 2 mV until the end of the 75 us run, so the start-up bench gives it no settled value, and the reference reaches 95 % at 31.3 us (make crossings at 8fa1998, extracted core with zero-bias junctions). On the core without its well junctions the same crossing gave 23.6 us.
- **Cause:** the well junctions cost the core about a quarter of its current at ss and 0 C, and bcs passives make the pumps smaller, so the core's surplus over the 5 uA load is small all the way up and the light-point loop rings slowly.
- **Tried:** output_cap at 22 units (176 pF) instead of 25, as a hand edit of the netlist. The rail still did not settle within the run and the reference took 29.5 us, while clamp_peak at tt stayed at 1.381 V (scratch runs of startup at ss_cold_bcs and stress at tt on the netlists of 3b7a3f8). Not kept, because the capacitor does not set the time. The case is listed in signoff/pending (crossing_ss_cold_bcs).

## A carrier lost for 15 to 20 us overshot the rail in the high range

- **Seen:** in the high range at 700 mV with the 5 uA load, a carrier cut to zero for 15 or 20 us and restored, at once or over 5 us, took the rail to 1.532, 1.533 and 1.577 V at tt, ss_cold and ff_hot, and the largest lv pair to 1.532, 1.534 and 1.577 V (signoff sim of stress at 1c53891, whose stepped start now goes on to lose the carrier four times, extracted core).
- **Cause:** two parts, read from the tt run with a 20 us loss. During the loss the rail falls to about 0.1 V and ready_b re-arms, and after the return it holds the OTA off for 4 to 6.5 us while the rail climbs at about 0.1 V/us, so the clamp alone must take the high range's surplus of 400 to 500 uA. In DC the clamp holds 150 uA at 1.29 V at tt, but on the returning rail its sensor's high tap sat at 0.31 of a 1.49 V rail instead of 11/28, because C4, C5 and C6 were sized for the resistors alone and the string's own capacitance to the substrate, about 34 fF a unit, loads the taps. The sensor saw its knee only near 1.6 V. Once the taps followed, diff still took about 2 us to fall 0.5 V from the rail, since the sensor's excess is a few nanoamperes and M7 and M8 put about 15 um2 of gate on diff.
- **Tried:** (1) C4, C5 and C6 at 21, 22 and 26 um, which brought the taps within 3 % of the string ratio on a replay of the tt rail through the shunt cell alone. The peaks fell only to 1.455, 1.511 and 1.295 V (scratch deck of single losses run with signoff sim on the extracted core: tt 20 us over 5 us, ss_cold 15 us over 5 us, ff_hot 15 us at once; the same deck for the trials below). (2) The same capacitors with M7 at 4u/0.6 um gave 1.405, 1.390 and 1.281 V, over clamp_peak at tt. M7 at 2u/0.6 um with M8 at 0.3u/5 um gave 1.375, 1.388 and 1.280 V, but its mirror ratio of 56 moved the DC clamp at ss_cold from 1.302 to 1.442 V at 150 uA (benches/char/shunt.sp run by hand on the shunt netlist). Neither was kept.
- **Fix:** C4 at 22 um, C5 at 22 um and C6 at 26 um, so the taps lead a fast rise by a few percent, and M7 at 6u/0.45 um with M8 at 0.3u/8 um, a mirror of about 350 with 5 um2 of gate on diff. The DC clamp with 150 uA is at 1.288, 1.324 and 1.219 V at tt, ss_cold and ff_hot (benches/char/shunt.sp, by hand). The losses then peak at 1.335, 1.324 and 1.284 V, and the largest lv pair of that run is 1.347, 1.346 and 1.296 V (signoff sim of stress on the mended netlists, extracted core). The start-up, quiescent, load-step and loop figures at the three corners stayed within 0.05 us, 1 nA, 0.1 mV and 0.1 degree of those in README.md (signoff sim of each bench on the mended netlists). With the kit's junction devices the start-up at ss_cold still gives a reference t95 of 34.3 us and a rail that first reaches 0.95 V at 45.2 us, the ss_cold_bcs start-up still reaches 0.95 V at 38.7 us with a reference t95 of 31.3 us, and make char-substrate at ff_hot gives 139.8 uA against 136.8 uA before (each run before and after the change on the same tree). At ss, 70 C and ff, 0 C a loss of 10 to 30 us puts at most 1.344 and 1.458 V on an lv device, the second with the rail at 1.453 V, because the clamp with 150 uA sits at 1.383 V at ff, 0 C (make crossing-losses at 1786f79, runs/crossings.md). The shunt cell holds 326 um2 less MIM.
