.. ----------------------------------------------------------------------------
.. design_review.rst: findings against the Ductrim plan and their cover
.. ----------------------------------------------------------------------------

Ductrim design review
=====================

1. Findings
-----------

The plan was reviewed before design work by working concrete cases through it
by hand. A second reading of the plan against the specification added R-11.
Each finding below names the failing case, its severity, the fix taken and the
bench or run that covers it. Severity is serious where a row of the
specification would fail, and minor where only a margin shrinks.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R-1
     - The SiGe core is flat near 1.05 to 1.09 V. A core sized for 1.2 V at
       code 16 puts the zero-slope code near -19, so every sample clips at
       code 0 and the trimmed TC is near 255 ppm/C.
     - serious
     - The core is centred on its flat point and a fixed rppd divider
       (A = 1 + Ra/Rb) lifts VREF to 1.2 V inside the loop. The trim procedure
       refuses a zero-slope code outside 0 to 31.
     - target bench (rows target_code, target_shift); test of a zero
       crossing at code -18
   * - R-2
     - Switches near 1.15 V had 0.7 V of overdrive, so the supply moved Ron
       and DC PSRR fell to 43 to 46 dB at slow_cold, code 0.
     - serious
     - RT sits at the common emitter near vss, where the NMOS half of each
       gate has about 2 V of overdrive. Ron is at most 2 % of its segment at
       slow_cold.
     - psrr bench, worst of codes 0, 16 and 31 at every corner
   * - R-3
     - A 4.4 mV step left about 59.9 mV of span up for the worst of 20
       samples at slow_cold, because ΔVBE mismatch scales every step.
     - serious
     - Step of 4.9 mV at VREF (window 4.6 to 5.2 mV), about 73 mV up and
       78 mV down from code 16.
     - trim bench, 20 samples at three corners; 300-sample run outside CI
   * - R-4
     - A start-up that releases near VDD = 1 V leaves VREF at 0 V, whose
       error against its own final value is 0 mV, so settling passes.
     - serious
     - The start-up is level-sensitive and never latched. Transient benches
       give no figure unless VREF ends inside 1.10 to 1.30 V and moves less
       than 0.2 mV over its last 100 us, and the ramp bench also needs the
       start-up current under 1 uA.
     - ramp bench at both ramps; planted fault without injection (not built
       yet, listed in signoff/pending)
   * - R-5
     - Input-gate poles and the load mirror pole cost 20 to 30 degrees at
       fast_hot, and a loop broken with the 5 pF on the test source reads
       about 5 degrees high.
     - serious
     - Crossover 150 to 250 kHz with Cc of 2 to 3 pF. A Tian probe in series
       between bgr_amp out and vref keeps the amplifier's real load, and the
       margin is judged at crossover with the bias loop closed.
     - loop bench, worst of codes 0, 16 and 31; planted fault Cc / 3 (not
       built yet, listed)
   * - R-6
     - Offset gain near 12.6 and a load at gm/ID 20 put 4.7 to 5.2 mV sigma
       on VREF against 5 mV.
     - serious
     - The divider brings the offset gain near 10, the NMOS load is stacked
       long devices at gm/ID near 5, and the design aims at 3.5 mV sigma.
     - amp bench, 20 samples at three corners
   * - R-7
     - A model with constant RT misses the drift of the closed switches at
       code 0 by 1.5 to 3 mV at slow_cold.
     - serious
     - Each open bit of the model adds its switch resistance with linear and
       quadratic temperature terms.
     - model bench (not built yet, listed)
   * - R-8
     - The second stage drives about 120 kOhm, so the DC loop gain was near
       51 dB and its change over temperature cost 5 to 8 ppm/C.
     - minor
     - DC loop gain of at least 65 dB at every corner, from cascodes in the
       first stage.
     - loop bench prints dc_gain_db, on the schematic: 71.1 dB at typical, 75.2 dB at
       slow_cold and 63.0 dB at fast_hot, short of 65 dB there (listed in
       signoff/pending)
   * - R-9
     - At 3 % Ron, a sample 11 codes from the typical code drifts about
       5 ppm/C.
     - minor
     - Ron at most 2 % of its segment.
     - trimmed_tc at slow_cold
   * - R-10
     - Budget slips: ΔVBE is 54.8 mV on the card, the core current was
       counted twice, and a Q2 unit at 78 nA runs below the card's fitted
       VBE range.
     - minor
     - R2 near 21.9 kOhm, supply current budget about 25 uA. The low VBE is
       noted, because every bandgap runs there at 125 C.
     - function bench (supply_current)
   * - R-11
     - The first target-code window of 10 to 22 accepts a zero-slope code of
       22, which leaves nine steps (about 41 mV) above it against the 60 mV
       that a 2.5 sigma part may need, while trim_span_up still passes
       because it counts from code 16.
     - serious
     - The project's own row holds the fractional target code between 13.5
       and 17.5, which leaves at least 60 mV on each side at 4.6 mV a step.
     - target bench, row target_code (16.05 on the schematic)

2. Found sound
--------------

Loop polarity (va to the non-inverting input), port wiring, monotonic VREF and
TC across code carries, input headroom of the PMOS pair at 2.7 V and -40 C,
leakage at 125 C, the untrimmed corner shift and the CPU time of CI were worked
by hand and found sound. The benches named above confirm them in simulation.
