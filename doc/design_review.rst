Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
were given only the requirements and the plan. A second review of the plan
followed with four more cases (S1 to S4). Each finding below names its failing
case, the fix taken into the design, and the run or test that covers it. The
status column says where it stands in the first circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - High range at 700 mV, ff_hot: 150 pF derated to 135 pF droops 56 mV on a
       5 uA step before ripple and peaking.
     - high
     - Budget droop + half ripple + peaking under 40 mV at cap bcs. A capacitor
       from vout to the shunt gate makes the shunt answer the step.
     - loadstep at every corner, both edges, dev_mv on the raw rail with droop
       and ripple printed apart. STATUS
   * - R2
     - High-range start-up at ss_cold: a passive clamp with a 1.3 V knee carries
       the full-ladder surplus at 1.55 to 1.8 V.
     - high
     - Threshold-stack sensor driving the main shunt gate; rail at most 1.40 V
       at ss_cold, sensor under 100 nA at 1.10 V at ff_hot.
     - stress, high range from 0 V, rail peak held to 1.40 V by the project row
       clamp_peak. STATUS
   * - R3
     - Low range at ss_cold: a core sized for the onset alone charges 165 pF to
       0.95 V in 47 to 55 us.
     - high
     - Start-up sizing point beside the onset point. A load that stays
       saturated down to 0.1 V.
     - startup at every corner printing t95_us, amp_min_mv and the rail
       minimum. STATUS
   * - R4
     - ss_cold: a vref that lags fb lets the OTA raise the shunt gate and hang
       the rail; pgood can assert below the band.
     - high
     - ready_b from the reference holds the shunt gate low through a weak
       pull-down and holds pgood low until the bias is near final.
     - startup printing pgood_rail_v (project row pgood_assert, at least
       0.90 V) and the rail minimum after ready_b falls. STATUS
   * - R5
     - A vref on one threshold spreads 8 to 14% over the corners.
     - high
     - vref on a tracking threshold difference or long devices, 5% over
       corners; the reference alone run at three corners first.
     - runs/reference_corners.md; rail_low and rail_high at every corner.
       STATUS
   * - R6
     - ff_hot: an NMOS-input OTA leaks 25 to 300 nA through the shunt, so a
       100 nA trigger fires with the rail below 0.9 V.
     - medium
     - Onset needs the shunt above 100 nA and the rail inside 0.90 to 1.10 V
       to the end of the ramp; PMOS-input OTA.
     - tests/test_onset.py (crossing at 0.7 V, early spike, never regulating,
       garbled input); onset at tt. STATUS
   * - R7
     - An NMOS bypass gated at vout cannot pass LCPp nodes near vout; a PMOS
       wired to range_hi is on in the low range.
     - medium
     - Inverter on vout drives PMOS bypass switches in LCPp; long-channel lv
       NMOS in LCPn.
     - settle and stress in the high range at every corner. STATUS
   * - R8
     - .ac linearises an idle core, and a DC source standing in for the core
       moves the output pole.
     - medium
     - Phase margin from transient load steps at both operating points,
       fitted as second order.
     - tests/test_loopfit.py; loop at every corner. STATUS
   * - R9
     - A slow light-point loop forces a 2 to 4 ms onset ramp, 40 to 130 CI
       minutes.
     - medium
     - Light-point time constant at most 10 us, two-pass onset, onset in one
       configuration only.
     - Run times in README.md. STATUS
   * - R10
     - A stage cap cut from 20 to 2 pF moves the onset only 36 to 50 mV.
     - medium
     - The planted fault disconnects a pump capacitor outright, in the
       schematic generator and later in the layout script.
     - Not built yet, listed in signoff/pending.
   * - S1
     - A core that never regulates prints the ramp's last amplitude, which
       the coil's sag can pull under 350 mV, so a dead core passes.
     - high
     - No onset prints the fixed failing value amp_mv = 999 (and
       pce_pct = 0), never a measured amplitude.
     - tests/test_onset.py never-regulating case. Fixed.
   * - S2
     - High-range start-up: the hold switch ties the shunt gate to vss while
       the clamp sensor must raise the same gate, so the rail runs past 1.5 V.
     - high
     - hold is a weak, long-channel pull-down that the OTA cannot beat and the
       clamp sensor can. STATUS
     - stress from 0 V in the high range, clamp_peak row. STATUS
   * - S3
     - pgood has no thresholds, no falling-edge measurement and no row, so a
       flag that never releases passes.
     - medium
     - Rising threshold 0.90 to 0.97 V, falling 0.75 to 0.88 V, clear of the
       50 mV load dip. Both measured in a 20 us fade.
     - stress fade, project rows pgood_rise and pgood_fall. STATUS
   * - S4
     - A fixed 0.5 uA step is lost in the ripple at the heavy point and can
       turn the shunt off at the light point.
     - medium
     - Step of a fifth of the shunt current at each point; the run without
       the step is subtracted; the fit refuses a response that does not stand
       clear of the residual.
     - loop bench; tests/test_loopfit.py buried-response case. STATUS
