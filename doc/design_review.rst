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
     - The NMOS load is stacked long devices and the design aims at 3.5 mV
       sigma. The divider was meant to bring the offset gain near 10, but the
       amp bench measures 14.2, because Ra carries the core's 2I as well as
       the current of Rb (VREF = A·V(T) + 2·I·Ra), so it adds PTAT gain.
       The large input pair (1600 um²) keeps the row with this gain.
     - amp bench (offset_gain, vref_offset_mv), 20 samples at typical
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

2. Review of the first circuit
------------------------------

The landed schematic was reviewed again, cell by cell, with its benches
rerun. The findings below are each covered by a run or row on the drawn and
extracted core unless stated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - RV-1
     - R-6 gave an offset gain near 10. The amp bench measures 14.2 at
       typical, code 16.
     - minor
     - R-6 now gives the measured gain and its reason (Ra carries 2I).
     - amp bench prints offset_gain (row amp_offset)
   * - RV-2
     - Failure note 8 said the bias loop of bgr_amp turns the loop gain's
       sign at DC, and a margin read on such a loop proves little alone.
     - minor
     - The loop bench prints the phase at 0.1 Hz for codes 0, 16 and 31.
       It stays within 7 degrees of 0 at every locked corner and code, so
       the sign does not turn without load and note 8 is corrected. A 2 uA
       load step with 100 ns edges, the 5 pF kept, prints its ringing beside
       pm_deg. It reads 0 % at every corner and code, and 49 % when Cc is a
       third of its value.
     - loop bench (pm_deg, dc_phase_deg_code*, overshoot_pct) at three
       corners; fault compensation_third
   * - RV-3
     - DC loop gain 63.0 dB at fast_hot against the 65 dB of R-8.
     - minor
     - Longer load cascodes (l=4u), a longer input pair (l=8u) and a lower
       cascode tap put more gain in the first stage at an unchanged margin.
     - loop bench dc_gain_db at fast_hot (doc/failures.rst, note 11)
   * - RV-4
     - The trim procedure refuses a sweep at 15 C or 20 C steps.
     - minor
     - Where fewer than three points lie within 15 C of 42.5 C or 27 C,
       the procedure fits one cubic to the whole sweep. It needs at least
       five points from -40 to 125 C and no gap over 60 C, and says which is
       missing otherwise. Dense grids keep the local quadratic and its exact
       answer.
     - tests/test_trim.py: parabolas, a cubic and a bandgap curve on 20 C
       and 15 C grids and five points, both orders of the range, a sweep
       too short and one too sparse
   * - RV-5
     - Twenty fixed seeds do not reach the tail of trimmed TC.
     - minor
     - A large-sample trim run on the extracted core, outside CI. Its 300
       samples at fast_hot and 100 at slow_cold give a worst trimmed TC of
       25.7 ppm/C, against 25.5 ppm/C in CI's 20, and the README gives the
       larger as the maximum.
     - `make trim-large`, doc/runs/trim_large.md
   * - RV-6
     - The specification asks for a script of the project's own for LU.b
       and the wide-line spacing of Metal1 to TopMetal2.
     - minor
     - LU.b is measured part by part by layout/latchup.py, since the kit's
       deck flags an N+ area only where no part of it is within 20 um. The
       wide-line script is not written, because the kit's full deck holds
       those rules.
     - `make latchup` in `make test`; the wide-line part listed in
       signoff/pending
   * - RV-7
     - A model fitted to the curves it is compared with proves nothing.
     - serious
     - The bench `model` fits every parameter of models/ductrim.va from
       runs of the blocks alone at its corner: an npn13G2 unit at two
       currents, one strip of each rppd size, each closed gate, the core
       with a source on vref for the offset gain, and bgr_amp in a fixture.
       The whole reference is simulated only for the comparison.
     - row model_agreement at every corner; fault trim_bits_swapped
   * - RV-8
     - signoff's extraction writes every npn13G2 with no selft, so the 28
       dummies return with self-heating on and every terminal at vss.
     - serious
     - ductrim.extracted writes the extracted netlist with selft=0 on every
       npn13G2, and signoff simulates it through the key `extracted` after
       matching it to the schematic.
     - every row of signoff/ductrim.toml on the extracted core
   * - RV-9
     - bgr_startup released at vref = 1.13 V at slow_cold and 3.6 V, inside
       the low codes of a slow sample.
     - serious
     - A stronger detector releases at 0.63 to 0.99 V over corners and
       supply, high enough at slow_cold and 2.7 V for the amplifier to
       start within the settling time.
     - row settling_code0_high (ramp bench at code 0, slow_cold, 3.6 V)
   * - RV-10
     - XN2C had 0.18 V across it against 0.16 V of saturation at fast_hot,
       code 31.
     - minor
     - The cascode gate tap moved one unit down the bias string, which
       leaves 0.23 V.
     - loop bench dc_gain_db at fast_hot
   * - RV-11
     - The PMOS halves of the trim gates never conduct, because node e is
       at most 0.18 V.
     - minor
     - Kept as transmission-gate halves. The cell says the NMOS halves
       switch, and their n-well leakage (about 4 nA at 125 C) is in every
       simulation.
     - trim bench at fast_hot (row trimmed_tc)

3. Review of the drawn core and the extension plan
---------------------------------------------------

The drawn core, the model and the datasheet were reviewed with power-ups of
the whole reference under mismatch, and the plan for the start-up repair and
the power-down mode was reviewed before design work. The findings below are
each covered by a row of signoff/ductrim.toml or a test.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - RV-12
     - slow_cold, code 16, 10 us ramp, 20 mismatch samples of the extracted
       core. 5 of 20 samples at CI's seed and 6 of 20 at seed 2 were more
       than 2 mV low 100 us after the ramp, up to 454 mV (VREF near
       0.75 V). The loop held the core at its degenerate point (va = vb, no
       dVBE across R2), and XN6 sank the injection into vref. The settling
       row ran without mismatch, so CI passed.
     - serious
     - XOVR in bgr_startup pulls the amplifier's first-stage output to vss
       while kick is high, so the second stage is off while the start-up
       acts. Every sample of both draws now settles within 8.8 us of the end
       of the ramp (doc/failures.rst, note 20).
     - rows settling_samples (20 samples at slow_cold) and hung_start
       (release from the degenerate state at every corner);
       doc/runs/startup_samples.md
   * - RV-13
     - A first-order sweep on a 20 C grid with 5 mV added to one reading of
       the code 31 sweep gave code 17.53 and moved the target by +3.06 mV,
       with 2.3 to 3.8 mV of fit residual and no refusal.
     - serious
     - The procedure refuses a fit that misses one of its own readings by
       more than 0.2 mV. A local quadratic through exactly three readings
       cannot show a bad one, so only windows of four or more are checked
       there.
     - tests/test_trim.py, one 5 mV outlier at every point of a 20 C grid in
       either sweep must fail, 0.05 mV must pass
   * - RV-14
     - The datasheet labelled the amplifier offset, the phase margin and the
       settling figures as extracted, while bgr_amp and bgr_startup are
       schematics.
     - minor
     - Those figures are labelled as the extracted core with the schematic
       amplifier and start-up.
     - doc/datasheet.rst, section 5
   * - RV-15
     - bgr_core gave the gate Ron as 0.9 % of its segment at slow_cold. The
       model bench's gate runs give 1.03 % at typical and 1.13 % at
       slow_cold with the source at vss, and more with the source at node e.
     - minor
     - The cell's comments give the measured figures and their condition.
     - model bench gate runs (fit_* figures)
   * - DR-14
     - A planted power-down fault in the amplifier's bias switch changes
       nothing, because the bias string hangs from vref, which is at 0 V in
       power-down.
     - minor
     - The planted fault leaves the start-up's pull-up stack connected in
       power-down, which draws 305 nA at typical against 10 nA.
     - fault startup_pullup_uncut on row powerdown_current_typical

4. Review of the start-up repair and the power-down mode
--------------------------------------------------------

The repaired start-up and the power-down mode were reviewed with the CI
runs of the ramp and power-down benches and with the en path simulated on
copies of the power-down deck. The findings below are each covered by a row
of signoff/ductrim.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - RV-16
     - Ramp bench, code 16, no mismatch. VREF peaked at 1.794 V at
       slow_cold and 1.581 V at typical after a 10 us ramp, and at 1.48 to
       1.61 V after en rose. XOVR held the second stage off while kick was
       high, so XP7 lifted vref with nothing against it.
     - serious
     - XOVR is replaced by XUNB, which sources current into va, so the
       amplifier drives vref up under Cc's control (doc/failures.rst,
       note 25). VREF peaks within 3.8 mV of its final value.
     - rows vref_peak, vref_peak_high, vref_peak_samples (20 samples at
       slow_cold, both ramps), wake_peak, wake_peak_samples,
       enable_partial_peak and enable_ramp_peak
   * - RV-17
     - en held at VDD/2. XPBU and XBS took en while the rest took enb, so
       the start-up ran with XP5 and XP7 off. VREF sat at 0.813 V with
       172 uA at typical, and a 1 ms en ramp drew 212 uA.
     - serious
     - Each block makes one filtered decision from en, and the start-up's
       threshold (about 0.6 VDD) lies above the amplifier's (about 1.2 V).
       The enable inverters are long, and XRD holds the first-stage output
       at vss in power-down (notes 26 and 27).
     - rows enable_half, enable_half_current, enable_ramp,
       enable_ramp_current (enable bench, every corner)
   * - RV-18
     - A 20 ns low glitch on en emptied the 5 pF through XOUTD and
       restarted the reference with a peak of up to 1.65 V.
     - minor
     - en is filtered in each block (about 1.7 us before the amplifier
       turns off), and XOUTD is weak, 5 to 7 us to 10 mV.
     - row enable_glitch (50 ns glitch, every corner); fault
       enable_filter_fast

The minor findings of the same review on the power-down bench are repaired
too. Its power-down figures need VREF settled inside its window before en
falls, and its wake and pulse errors are the worst distance over the window
from both the final VREF and VREF before power-down. The function, ramp,
hung, power-down and enable decks give no figure unless the transient
reached its end, because a measure over a window past the end of a stopped
transient read 0.

5. Review of the output stage and the output noise
--------------------------------------------------

The output stage and the noise were reviewed with transients and .noise runs
on copies of CI's psrr decks (extracted core, schematic amplifier and
start-up). Both findings are covered by rows of signoff/ductrim.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - RV-19
     - The datasheet gave no output noise. .noise at typical, code 16 gave
       4.0 uV/√Hz at 10 Hz, 30.6 uV rms from 0.1 to 10 Hz and 65 uV rms
       from 10 Hz to 10 kHz, and fast_hot, code 31 gave 41 and 85 uV rms.
       The input pair's flicker noise, times the offset gain of about 14,
       dominates.
     - serious
     - A noise bench on the Sparse solver at codes 0, 16 and 31, a record
       of the contributions by device (doc/runs/noise.md) and datasheet
       section 9. The noise meets its rows with the amplifier as it was,
       and the output stage change left it unchanged.
     - rows noise_low and noise_wide (every corner)
   * - RV-20
     - VREF collapsed near 7.5 uA of DC load. At typical 7 uA sourced
       moved VREF by -0.32 mV and 8 uA dropped it to 0.81 V, because XP7's
       18.6 uA was shared with the core. An operating point from `optran`
       gave errors of millivolts for the same loads.
     - serious
     - XP7 is 110 um, and a source boost mirrors into out what a copy of
       XN6 leaves of a reference from pbias (doc/failures.rst, notes 31 to
       33). The load bench steps the load in after the power-up in a
       transient, and the loaded loop bench takes its operating point
       from such a power-up.
     - rows load_source, load_sink and load_phase_margin (every corner,
       codes 0, 16 and 31); fault output_boost_narrow; doc/runs/load.md

Three limits were found in the runs of the new output stage and stated in
the datasheet. At slow_cold a power-up with 10 uA drawn from
vref from the start stays near 0.85 V, because every current of the
amplifier scales with VREF (note 34). With vref shorted to vss the
start-up's injector passes several hundred microamperes into the short,
since nothing limits it. After a 3 us low pulse on en at slow_cold and
code 0, VREF peaked 33.7 mV above its final value (note 37, now judged by
enable_partial_peak at codes 0, 16 and 31), which XLD later repaired
(RV-23).

6. Review of the drawn amplifier and start-up
---------------------------------------------

The drawn bgr_amp and bgr_startup were reviewed by running every row of
signoff/ductrim.toml on the three extracted blocks and by removing groups of
extracted capacitors from copies of the netlists, one group at a time, until
a failing figure recovered. Each finding below is covered by a row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - RV-21
     - The first extraction of bgr_amp read a phase margin of -86 degrees
       at typical. Couplings of spare, tail, out and rb11 into pbias, and
       25 fF on spare and on pboost, lifted the 4 MHz resonance of the
       loop to +10.8 dB.
     - serious
     - The boost devices beside their own columns, short columns for inner
       nets, pbias between vdd shields (doc/failures.rst, note 43). The
       loop gain at 4 MHz now reads 36 to 53 dB under 0 dB at typical.
     - row phase_margin (every corner, codes 0, 16 and 31)
   * - RV-22
     - A 50 ns low glitch on en moved VREF by 2.35 mV, through 3.07 fF from
       en to out and 6.3 fF from en to enabled.
     - serious
     - en enters at the bottom edge and runs beside supplies only, and a
       vdd track shields enabled and enb from the nets that move with en
       (note 47).
     - row enable_glitch; fault enable_filter_fast
   * - RV-23
     - VREF peaked at 1.356 V after the 3 us low pulse on en at slow_cold,
       code 31, and the schematic peaked at 1.339 V after a 2.6 us pulse.
       A short power-down left the load gates charged.
     - serious
     - XLD empties left while en is low (note 46). Pulses of 2.6 to 3.2 us
       now peak within 2 mV of the final VREF.
     - row enable_partial_peak (codes 0, 16 and 31)
   * - RV-24
     - The kit's Magic rules count the gate area of every MOS as poly over
       the substrate or well (87 aF/um²), so the extraction gives left
       214 fF to vss and inp and inn each 175 fF to tail. That is about
       2 % of the gates' own capacitance, which the device model carries
       already.
     - minor
     - None. The extra load is on the conservative side, and every row
       holds with it.
     - every row of signoff/ductrim.toml
   * - RV-25
     - The loop bench's two probe copies shared supply, en and trim nodes
       and read their coupling above 0.5 MHz (-125 degrees at ss, -40 C,
       3.6 V).
     - serious
     - One copy, two AC runs (note 50).
     - rows phase_margin, load_phase_margin

XLD raised the supply current during a 1 ms en ramp from 44.2 to 58.6 uA at
typical (fast_hot 56.9 uA, limit 60), because the first stage can no longer
pull right down before the bias from vref has charged left, so XN6 sinks
more of the injector's current. This is stated in the datasheet.

7. Found sound
--------------

Loop polarity (va to the non-inverting input), port wiring, monotonic VREF and
TC across code carries, input headroom of the PMOS pair at 2.7 V and -40 C,
leakage at 125 C, the untrimmed corner shift and the CPU time of CI were worked
by hand and found sound. The benches named above confirm them in simulation.
