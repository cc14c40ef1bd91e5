.. ----------------------------------------------------------------------------
.. datasheet.rst: Ductrim trimmed 1.2 V bandgap reference
.. ----------------------------------------------------------------------------

Ductrim: trimmed 1.2 V bandgap reference on IHP SG13G2
=======================================================

1. Features
-----------

- 1.2 V reference from a 2.7 to 3.6 V supply, -40 to 125 C
- One trim at 27 C with a 5-bit code, to a production target extracted from
  the circuit itself
- Trimmed box-method drift at most 25.0 ppm/C over CI's 60 samples and
  32.8 ppm/C over 140 large-sample draws, against a limit of 60 ppm/C
- Trim span at least 69.6 mV up and 74.2 mV down from code 16, in steps of
  4.1 to 5.3 mV
- 34.7 uA supply current at typical
- Sources and sinks 10 uA of DC load with VREF within 0.29 mV (sourced) and
  0.36 mV (sunk), with at least 85.7 degrees of phase margin under load
- 30.5 uV rms output noise from 0.1 to 10 Hz at typical, code 16, and at
  most 41.1 uV rms at any corner and code
- DC PSRR at least 67.4 dB, 44.5 dB at 100 kHz
- Stable into 5 pF with at least 86.6 degrees of phase margin
- Level-sensitive start-up for supply ramps of 10 us to 1 ms without
  overshoot, within 2 mV in under 17 us after a 10 us ramp in every one of
  20 mismatch samples at slow_cold
- Power-down pin en with one filtered threshold in each block, under 10 nA
  at typical, with vref pulled to vss
- Verilog-A model fitted from block runs, within 0.23 mV of the transistors

2. Description
--------------

Ductrim is a first-order Kuijk bandgap with npn13G2 transistors at 1:8 and
rppd resistors. A two-stage Miller amplifier holds the two branch tops equal,
and an rppd divider inside the loop lifts the core's flat-point voltage to
1.2 V at VREF. The PTAT term is trimmed by a 5-bit binary resistor RT at the
common emitter, whose segments are bypassed by transmission gates. Trim bit
i at 1 inserts segment i (2^i units), so VREF and its temperature coefficient
both rise with code. The start-up injects into vref and sources current
into the core node va until the core conducts, so the amplifier itself
drives VREF up. With en low every block is off and vref is pulled to vss.

A first-order bandgap drifts least only when it is trimmed to one voltage at
room temperature. Ductrim's production target is the VREF at 27 C of the
fractional code whose slope is zero at 42.5 C, taken from sweeps at codes 0
and 31 of the typical extracted blocks. It is 1.200934 V (code 15.900). Each
part is then trimmed at 27 C to the code nearest this voltage.

The block diagram below shows the three cells and their nets.

::

            vdd ─────┬─────────────────────┐
                     │                     │
              ┌──────┴──────┐  hold  ┌─────┴──────┐
       en ───►│ bgr_startup │◄──────►│  bgr_amp   │◄─── en
              │             ├───────►│ two-stage  ├──┬─────► VREF, 5 pF
              └──┬───┬──────┘  vref  │ Miller     │  │
                 │   │ sense         └──▲─────▲───┘  │
               va│   │            inp=va│     │inn=vb│
              ┌──────┴──────────────────┴─────┴──────┴──────┐
   trim0..4 ─►│ bgr_core: Ra, Rb, R1a, R1b, R2,             │
              │ Q1 = 4 units, Q2 = 32 units,                │
              │ RT at the common emitter, 5 TG segments     │
              └──────────────────────┬──────────────────────┘
                                    vss

Every block is drawn and signed off on its own with zero DRC errors, an LVS
match and one row of the project's own on the block alone. bgr_core measures
about 19,500 um², bgr_amp 241.2 x 158.3 um and bgr_startup 86.6 x 44.2 um.
The amplifier's input pair is a common-centroid quad of 100 um halves with
dummies, its load stacks are interdigitated in one row between dummies, and
Cc sits beside Rz. Every part of N+ outside a well lies within 19.77 um of a
substrate tie in bgr_amp, 11.23 um in bgr_core and 7.76 um in bgr_startup,
against the 20 um of LU.b (`make latchup` on the drawn blocks, within
`.ci/run` on 2026-12-26). The top cell that joins the blocks is not drawn,
so its routes keep their estimated capacitance (50 fF on vref, 20 fF on va
and on hold, 30 fF on en).

.. image:: bgr_core_layout.png

.. image:: bgr_amp_layout.png

.. image:: bgr_startup_layout.png

3. Pins
-------

The IP has nine pins, listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Pin
     - Type
     - Function
   * - vdd
     - supply
     - 2.7 to 3.6 V
   * - vss
     - ground
     - ground and substrate
   * - vref
     - output
     - reference, for a load of 5 pF. Pulled to vss while en is low.
   * - en
     - input
     - enable, VDD-level logic, 1 = on, filtered in each block (section 8).
       Tie to vdd where the power-down mode is not used.
   * - trim0 to trim4
     - input
     - trim code, VDD-level static logic, bit 4 the MSB. A bit at 1
       inserts its RT segment.

4. Operating conditions
-----------------------

Ductrim is characterised only inside the recommended conditions below, at
the three corners of section 5 and at the four crossings of section 15. A
sourced DC load above 8 uA must be connected once VREF is up, because at
slow_cold the reference does not start into a constant 10 uA (section 10).
Absolute maximum ratings are those of the kit's 3.3 V thick-oxide devices
(sg13_hv), since every transistor is one. No stress beyond the recommended
range was simulated.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage
     - 2.7
     - 3.3
     - 3.6
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Load capacitance on vref
     -
     - 5
     -
     - pF
   * - DC load on vref, sourced or sunk
     -
     -
     - 10
     - uA
   * - Supply ramp time
     - 0.01
     -
     - 1
     - ms
   * - Trim input high level
     - vdd
     -
     -
     -
   * - en input high level
     - 0.7 vdd
     -
     - vdd
     -
   * - en input low level
     - 0
     -
     - 0.3 vdd
     -

5. Electrical characteristics
-----------------------------

The figures below come from the runs named in the last column. They hold at
the three locked corners, typical (tt, 3.3 V, 27 C), slow_cold (ss, 2.7 V,
-40 C, wcs passives and HBT) and fast_hot (ff, 3.6 V, 125 C, bcs). Minimum
and maximum are over corners and, where stated, mismatch samples. Typical is
the typical corner, or the median of its samples.

Every run of the whole reference simulates the three extracted blocks,
bgr_core, bgr_amp and bgr_startup, joined by the top cell's estimated route
capacitance. Such figures are labelled "extracted" below. Figures labelled
"extracted core" come from earlier runs with the extracted core and the
schematics of bgr_amp and bgr_startup, which carried estimated wire loads.
The sources are:

- [S] `signoff run signoff/ductrim.toml` within `.ci/run` on a clean clone
  on 2026-12-25, 20 fixed-seed mismatch samples a corner for the trim rows,
  at typical for the amplifier offset and at slow_cold for the start-up and
  wake-up samples. `.ci/run` on a clean clone of the present layouts on
  2026-12-26 gave the same figures in every [S] row that its values.csv
  holds, except the shortest settling time, 14.1 us against 13.6 us. The
  noise minimum and typical, the TC of codes 0 and 31 and the VREF peak above
  final VREF are not in values.csv and were not compared.
- [R] `signoff sim signoff/ductrim.toml loop loop_loaded --corner
  typical,slow_cold,fast_hot` on 2026-12-26, the loop benches at the three
  locked corners. `.ci/run` on a clean clone on 2026-12-26 gave the same
  values.
- [V] `signoff sim signoff/ductrim.toml model --corner CORNER`, the model
  bench at each corner on the extracted core.
- [L] `make trim-large` (doc/runs/trim_large.md) on 2026-12-25, the trim
  bench on the three extracted blocks, 100 samples at fast_hot and 40 at
  slow_cold, seed 7, trimmed to the production target of 1.200934 V.
- [C] `signoff run signoff/BLOCK.toml` on 2026-12-25, each extracted block
  alone (bgr_core, bgr_amp in the fixture of README section 2, bgr_startup).
  `.ci/run` on 2026-12-26 gave the same figures on the present layouts.
- [M] `make spread` (doc/runs/spread.md), the Verilog-A model.

.. list-table::
   :header-rows: 1
   :widths: 30 24 9 9 9 7 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - VREF
     - code 16, after power-up
     - 1.1932
     - 1.2014
     - 1.2063
     - V
     - [S] extracted
   * - Production target
     - 27 C, typical, no mismatch
     -
     - 1.200934
     -
     - V
     - [S] target bench, extracted
   * - Zero-slope code
     - typical, no mismatch
     -
     - 15.900
     -
     -
     - [S] target bench, extracted
   * - Trimmed VREF error
     - 27 C, nearest code
     - 0.088
     - 1.58
     - 2.47
     - mV
     - [S] 60 samples, extracted
   * - Trimmed VREF error
     - 27 C, nearest code
     - 0.002
     - 1.20
     - 2.60
     - mV
     - [L] 140 samples, extracted
   * - Trimmed TC, box method
     - -40 to 125 C
     - 5.2
     - 7.7
     - 25.0
     - ppm/C
     - [S] 60 samples, extracted
   * - Trimmed TC, box method
     - -40 to 125 C
     - 4.8
     - 8.5
     - 32.8
     - ppm/C
     - [L] 140 samples, extracted
   * - Trim span up
     - VREF(31) - VREF(16), 27 C
     - 69.6
     - 72.9
     - 76.5
     - mV
     - [S] 60 samples, extracted
   * - Trim span down
     - VREF(16) - VREF(0), 27 C
     - 74.2
     - 77.7
     - 81.7
     - mV
     - [S] 60 samples, extracted
   * - Trim step
     - adjacent codes, 27 C
     - 4.14
     -
     - 5.29
     - mV
     - [S] 60 samples, extracted
   * - Trim step
     - adjacent codes, 27 C
     - 3.84
     -
     - 5.83
     - mV
     - [L] 140 samples, extracted
   * - TC of code 0 and code 31
     - slope at 42.5 C, typical
     - -239
     -
     - 200
     - ppm/C
     - [S] codes bench, extracted
   * - Supply current
     - typical, settled
     -
     - 34.70
     -
     - uA
     - [S] extracted
   * - DC PSRR
     - codes 0, 16, 31
     - 68.7
     - 73.3
     - 73.3
     - dB
     - [S] extracted
   * - PSRR at 100 kHz
     - codes 0, 16, 31
     - 43.4
     - 45.7
     - 45.7
     - dB
     - [S] extracted
   * - Phase margin
     - 5 pF, codes 0, 16, 31
     - 86.6
     - 87.0
     - 87.7
     - deg
     - [R] extracted
   * - Ringing after a 2 uA load step
     - 100 ns edges, 5 pF
     -
     - 0
     - 0
     - %
     - [S] extracted
   * - VREF change, 10 uA sourced
     - 100 ns step, codes 0, 16, 31
     - 0.083
     - 0.105
     - 0.264
     - mV
     - [S] load bench, extracted
   * - VREF change, 10 uA sunk
     - 100 ns step, codes 0, 16, 31
     - 0.114
     - 0.167
     - 0.361
     - mV
     - [S] load bench, extracted
   * - Phase margin, 10 uA sourced
     - 5 pF, codes 0, 16, 31
     - 85.7
     - 86.7
     - 87.5
     - deg
     - [R] loop_loaded bench, extracted
   * - Output noise, 0.1 to 10 Hz
     - codes 0, 16, 31
     - 21.4
     - 29.0
     - 39.1
     - uV rms
     - [S] noise bench, extracted
   * - Output noise, 10 Hz to 10 kHz
     - codes 0, 16, 31
     - 47.6
     - 62.1
     - 81.1
     - uV rms
     - [S] noise bench, extracted
   * - Settling error
     - 100 us after a 10 us or 1 ms ramp
     - 0
     - 0
     - 0
     - mV
     - [S] extracted
   * - Settling time
     - to 2 mV after a 10 us ramp, slow_cold
     - 13.6
     -
     - 16.9
     - us
     - [S] 20 samples, extracted
   * - VREF peak above final VREF
     - 10 us and 1 ms ramps, every corner
     - 0.0
     - 0.4
     - 2.0
     - mV
     - [S] extracted
   * - Settling error
     - 100 us after release from the degenerate state
     -
     - 0
     - 0
     - mV
     - [S] hung bench, extracted
   * - Start-up release
     - vref rising, sense at 0.82 V, 2.7 and 3.6 V
     - 0.612
     - 0.774
     - 0.974
     - V
     - [S] start-up alone, extracted
   * - Start-up supply current
     - while acting, 10 us and 1 ms ramps
     -
     - 49.3
     - 49.3
     - uA
     - [S] extracted
   * - Supply current, en low
     - codes 0 and 31
     -
     - 0.10
     - 12.2
     - nA
     - [S] extracted
   * - VREF, en low
     - from 10 us after en falls, 5 pF
     - -0.27
     -
     - -0.01
     - mV
     - [S] extracted
   * - Wake-up error
     - 100 us after en rises
     -
     - 0
     - 0
     - mV
     - [S] extracted core
   * - VREF peak above final VREF after en rises
     - every corner, 20 samples at slow_cold
     -
     - 0.0
     - 0.0
     - mV
     - [S] extracted
   * - Wake-up error after a 1 us or 3 us low pulse on en
     - 100 us after en rises
     -
     - 0
     - 0
     - mV
     - [S] extracted core
   * - VREF change through a 50 ns low glitch on en
     - every corner
     - 0.26
     - 0.37
     - 0.40
     - mV
     - [S] enable bench, extracted
   * - en threshold, amplifier
     - en rising, en falling
     - 1.04
     - 1.28, 1.15
     - 1.28
     - V
     - slow en ramp on a copy of the enable deck, schematic
   * - en threshold, start-up
     - en rising, en falling
     - 1.48
     - 2.01, 1.88
     - 2.24
     - V
     - slow en ramp on a copy of the enable deck, schematic
   * - Supply current during a 1 ms en ramp
     - start-up included
     -
     - 58.6
     - 58.6
     - uA
     - [S] enable bench, extracted
   * - Amplifier offset at VREF
     - one sigma, before trim, typical
     -
     - 3.57
     -
     - mV
     - [S] 20 samples, extracted
   * - Core balance voltage
     - code 16, source on vref
     - 1.1931
     - 1.2014
     - 1.2063
     - V
     - [C] extracted core alone
   * - Amplifier DC gain
     - 0.1 Hz, alone, out loaded as by the core
     - 111.2
     - 113.3
     - 113.3
     - dB
     - [C] extracted bgr_amp alone
   * - Amplifier input offset
     - one sigma, alone, 20 samples, typical
     -
     - 0.255
     -
     - mV
     - [C] extracted bgr_amp alone
   * - Model against transistors
     - -40 to 125 C, codes 0, 16, 31
     -
     - 0.16
     - 0.19
     - mV
     - [S] model bench, extracted

The mismatch samples of [S] are not those of earlier runs. The kit draws
mismatch per device in netlist order, and the extracted amplifier holds its
devices as fingers in another order. On CI's seeds the amplifier offset at
VREF reads 3.57 mV sigma on the drawn amplifier and 3.12 mV on its schematic
with XLD (`signoff sim` of the amp bench over the same 20 samples at
typical, extracted core and start-up in both). Before the amplifier was
drawn, the schematic read 2.28 mV on its own draws. The amplifier alone
shows 0.255 mV of input offset sigma, about 3.6 mV at VREF at the offset
gain of 14.2, and the 200 schematic copies of section 14 gave 229 to 252 uV.

6. Typical characteristics
--------------------------

The curves below were made by `make plots` (ductrim/plots.py) before
bgr_amp and bgr_startup were drawn, from simulation runs of the extracted
bgr_core with their schematics, and have not been made again. The histogram
of the trimmed TC is the exception. It was drawn with
`python3 -m ductrim.plots --only histogram` from the large-sample record of
the three extracted blocks (2026-12-25). A caption line under each names its
run and corners. The trimmed curves are CI's 20 mismatch samples a corner.

The loop gain curve was taken with an earlier form of the loop bench, whose
two probe copies coupled through their shared supply, en and trim nodes. Its
gain at 0.1 Hz and its course above about 0.5 MHz show that coupling and not
the loop (doc/failures.rst, note 50). Section 5 gives the phase margin of
the present bench.

The power-up curves show CI's 20 mismatch samples at slow_cold after a 10 us
ramp, where the start-up is weakest, and section 7 gives their settling.

.. image:: trimmed_vref_temperature.png

.. image:: vref_temperature.png

.. image:: vref_code.png

.. image:: loop_gain.png

.. image:: psrr.png

.. image:: power_up.png

.. image:: trimmed_tc_histogram.png

.. image:: power_down.png

7. Start-up
-----------

bgr_startup acts while vref or the core top (sense) is low. Its weak pull-up
raises kick, the follower XINJ drives current into vref, and XUNB sources
current into va, the amplifier's non-inverting input. The amplifier then
drives vref up by its own decision, with its Miller capacitor still setting
the slew, so the loop cannot hold the core at its degenerate point (va = vb
with no dVBE across R2) and never loses control of VREF. A detector on vref
in series with one on sense pulls kick to vss once both are up. Nothing is
latched, so the start-up acts again whenever the core stops.

The start-up releases between 0.612 V (fast_hot, 2.7 V) and 0.974 V
(slow_cold, 3.6 V) of vref, below the lowest running VREF of 1.09 V (code 0
at fast_hot). Released means an injection into vref under 1 uA above the
idle current and XUNB sourcing under 1 nA into va. The release bench runs
the cell alone with vref swept, sense at 0.82 V and va at 0.72 V, at both
supply ends of every corner.

VREF rises without overshoot. Over the three corners, both ramps and the 20
mismatch samples at slow_cold, no peak lies more than 2.1 mV above the final
VREF (fast_hot, 1 ms ramp, where VREF follows the rising supply), against
the project's limit of 1.32 V. Until the amplifier's bias from vref has
charged the gates of its NMOS load, vref waits near 0.7 V while XN6 sinks
much of XINJ's current. That wait sets the settling time.

The table below gives the settling, from `signoff run` in CI (rows
settling_samples, settling_samples_aim, hung_start and hung_start_samples).
The settling time is taken from the end of the supply ramp, or from the
release, to the last moment VREF lies more than 2 mV from its final value.

.. list-table::
   :header-rows: 1
   :widths: 40 30 15 15

   * - Case
     - Corner
     - Worst time
     - Limit
   * - 10 us ramp, 20 mismatch samples
     - slow_cold
     - 16.8 us
     - 100 us (aim 50 us)
   * - Release from the degenerate state
     - every corner, and 20 samples at slow_cold
     - 18.2 us
     - 100 us

`make startup-samples` (doc/runs/startup_samples.md) ran the same 20-sample
ramp at slow_cold with 2.7 V and 3.6 V and with a 1 ms ramp, at typical, and
at fast_hot with 3.6 V and 2.7 V, and the power-down bench over 20 samples at
slow_cold. All 140 ramp samples came within 2 mV in at most 16.8 us after
the ramp with no peak above 1.2330 V, and every wake-up of those 20 samples
within 14.4 us of en rising.

The start-up draws at most 49.3 uA while it acts into the 5 pF load at the
locked corners (typical, 10 us ramp, extracted blocks) and 64.0 uA at slow_cold with 3.6 V
(code 0, row settling_code0_high). With vref held low from outside it sources
more, 319 uA at slow_cold and 3.6 V with vref forced to 0.55 V (release
bench). The start-up current therefore depends on the load on vref, and
section 10 gives it with vref shorted.

The degenerate state of the hung bench holds the first-stage output (net
hold) at 1.25 V, so XN6 sinks heavily. Where vref then falls and starves the
amplifier, hold floats high and XN6 keeps vref low. XBLEED bleeds hold to
vss only while it lies a PMOS threshold above vref and kick is high, so it
never acts on a working first stage. Without it, the start-up took 157 us
from that state at fast transistors, 125 C and 2.7 V (doc/failures.rst,
note 30).

8. Power-down
-------------

With en low, bgr_amp breaks its bias string, pulls pbias to vdd so that XP5
and XP7 carry nothing, holds its first-stage output and the gates of its
NMOS load at vss and pulls vref to vss through a weak NMOS. bgr_startup cuts its pull-up stack and holds kick
at vss, so XINJ and XUNB stay off. bgr_core then carries no current, because
its current comes from vref. The trim pins may stay at any level.

Each block makes one decision from en. A weak long-channel inverter charges
a cap_cmim, a long-channel Schmitt trigger squares the result, and every
power-down device of the block takes that decision, so the block switches
at one threshold. The start-up's threshold lies above the amplifier's, so
the start-up never runs while the amplifier is off. The table below gives
the thresholds and delays, measured with a slow en ramp and with en edges
on a copy of the enable deck (schematic, no mismatch). Over 20 mismatch
draws the thresholds move by about 3 mV sigma. The drawn amplifier's filter
node carries about 30 fF more than the schematic, so on the extracted blocks
the amplifier turns off about 0.5 us later at slow_cold.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Amplifier on, en rising
     - 1.280 V
     - 1.182 V
     - 1.271 V
   * - Amplifier off, en falling
     - 1.147 V
     - 1.039 V
     - 1.134 V
   * - Start-up on, en rising
     - 2.008 V
     - 1.612 V
     - 2.235 V
   * - Start-up off, en falling
     - 1.884 V
     - 1.480 V
     - 2.104 V
   * - Amplifier off after en falls
     - 1.67 us
     - 2.11 us
     - 1.72 us
   * - Start-up on after en rises
     - 1.17 us
     - 1.46 us
     - 1.24 us
   * - VREF below 10 mV after en falls
     - 4.6 us
     - 5.1 us
     - 4.7 us

When the amplifier turns off, XRD pulls its first-stage output to vss, and
Cc takes vref 2 to 8 mV below vss for about 2 us (the worst at fast_hot)
before the pull-down returns it. The filter rejects low pulses on en of up
to 1.5 to 2 us at the amplifier. A 50 ns low glitch moves VREF by at most
0.40 mV (enable bench, every corner). With en held at VDD/2 the amplifier
is enabled and the start-up is not, so VREF stays below 1 mV and the IP
draws under 1 uA. With en ramped from 0 to VDD over 1 ms the supply current
stays at most 58.6 uA (typical), start-up included, against the limit of
60 uA, and VREF rises to its value without overshoot once the start-up's
threshold is passed. The load gates start empty, so XN6 sinks more of the
injector's current until the bias from vref has charged them (44.2 uA at
typical before XLD was added). The enable inverters
draw under 13 uA for tens of nanoseconds at each edge of their Schmitt
triggers.

When en rises the start-up acts as at a supply ramp, since vref starts from
0 V. The table below gives the power-down figures, from the powerdown bench
in CI. One transient ramps the supply over 10 us, takes en low at 150 us
and high at 200 us, and pulses it low for 1 us at 400 us and for 3 us at
600 us. The 1 us pulse is rejected by the filter. The 3 us pulse turns the
amplifier off for about a microsecond, the core empties the 5 pF to 24 to
87 mV, and the start-up restarts the reference.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Worst
     - Where
     - Limit
   * - Supply current, en low, codes 0 and 31
     - 0.11 nA
     - typical
     - 10 nA
   * - Supply current, en low, codes 0 and 31
     - 12.2 nA
     - fast_hot
     - 1000 nA
   * - VREF from 10 us after en falls
     - -0.27 mV, -0.01 mV
     - lowest and highest of the corners
     - 10 mV
   * - VREF error 100 us after en rises
     - 0 mV
     - every corner, 20 samples at slow_cold
     - 2 mV
   * - VREF error 100 us after a 1 us or 3 us low pulse
     - 0 mV
     - every corner
     - 2 mV
   * - VREF peak after en rises
     - final VREF + 0.0 mV
     - every corner, 20 samples at slow_cold
     - 1.32 V
   * - VREF peak after the 3 us pulse
     - final VREF + 0.17 mV
     - fast_hot, code 31
     - 1.32 V

VREF is back within 2 mV at most 17.7 us after en rises (18.2 us over 20
samples at slow_cold) and 16.9 us after the 3 us pulse, against 14.2 us and
12.2 us on the schematic amplifier. After the 3 us pulse VREF peaks at most
0.17 mV above its final value. Before XLD emptied the load gates in
power-down, the drawn amplifier peaked at 1.356 V there (slow_cold, code 31)
and the schematic at 1.339 V after a 2.6 us pulse (doc/failures.rst, notes
37 and 46). With en low at fast_hot the supply draws 12.2 nA. With en held low
while the supply ramps up over 10 us, both filters start from the enabled
state, so the start-up acts until its filter has caught up. VREF then rises
by up to 79 mV for about 5 us at slow_cold (19 mV at typical, 9 mV at
fast_hot) and returns to vss. Supply dips were not simulated on this
circuit.

9. Output noise
---------------

The output noise of VREF is the flicker noise of the error amplifier,
carried to VREF by the offset gain of about 14 that also carries its offset.
The table below gives the noise bench (`python3 -m ductrim.noise`), a .noise
analysis of v(vref) on the settled reference with 5 pF, from the node
voltages of a transient power-up, on the Sparse solver. Each run is the
three extracted blocks without mismatch, from `signoff run
signoff/ductrim.toml` on 2026-12-25. The peak-to-peak figure is an estimate, 6.6 times the rms noise
from 0.1 to 10 Hz, and assumes Gaussian noise.

.. list-table::
   :header-rows: 1
   :widths: 18 8 14 14 14 16 16

   * - Corner
     - Code
     - 10 Hz (uV/√Hz)
     - 1 kHz (uV/√Hz)
     - 0.1 to 10 Hz (uV rms)
     - 0.1 to 10 Hz (uV pp, estimate)
     - 10 Hz to 10 kHz (uV rms)
   * - typical
     - 16
     - 3.82
     - 0.640
     - 29.0
     - 192
     - 62.1
   * - typical
     - 31
     - 4.39
     - 0.717
     - 33.4
     - 220
     - 69.5
   * - slow_cold
     - 16
     - 3.33
     - 0.564
     - 25.4
     - 168
     - 54.9
   * - slow_cold
     - 31
     - 3.82
     - 0.634
     - 29.2
     - 193
     - 61.5
   * - fast_hot
     - 16
     - 4.47
     - 0.750
     - 33.9
     - 224
     - 72.7
   * - fast_hot
     - 31
     - 5.15
     - 0.837
     - 39.1
     - 258
     - 81.1

Noise rises with code and with temperature, and code 0 is the quietest
(21.4 to 28.4 uV rms from 0.1 to 10 Hz). The drawn amplifier reads 29.0 and
62.1 uV rms at typical, code 16, against 30.5 and 65.4 uV rms on its
schematic. The rows noise_low (at most 50 uV
rms from 0.1 to 10 Hz) and noise_wide (at most 100 uV rms from 10 Hz to
10 kHz) hold the worst of codes 0, 16 and 31 at every corner.

The density falls as 1/f up to about 1 kHz, stays near 0.6 uV/√Hz (typical)
up to about 50 kHz and then rolls off with the loop. The curve below was
drawn by `python3 -m ductrim.plots --only noise` at code 16 and the three
corners before bgr_amp and bgr_startup were drawn (schematic amplifier and
start-up).

.. image:: noise.png

doc/runs/noise.md (`make noise-record`, typical, code 16) breaks the noise
down by device. From 0.1 to 10 Hz the PMOS devices give 70 % of the noise
power, nearly all of it the input pair, and the NMOS load stacks 29 %. From
10 Hz to 10 kHz the rppd resistors of the core add 16 % and the npn13G2
transistors 4 %. The record was made before and after the source boost of
the output stage was added, and read 30.55 and 65.36 uV rms both times.

10. Output drive
----------------

The output stage of bgr_amp is the NMOS XN6 with a PMOS source XP7 of 11
times the bias, and a source boost. A copy of a twentieth of XN6's current
is taken from a reference current derived from the bias, and what the copy
leaves is mirrored twelve times into vref. The stage therefore sources more
as a load starves XN6, and every current of the amplifier scales with VREF.
At typical the amplifier draws 24.7 uA through XP7, and XN6 carries 16.4 uA
without a load and 11 uA with 10 uA sourced, while the boost gives 1.3 uA
and 6 uA. These currents come from a transient on a copy of bgr_amp with
0 V sources in series with the devices (extracted core, code 16).

The table below gives the load record (`make load-record`,
doc/runs/load.md) of 2026-12-25, extracted core with the schematic amplifier
and start-up, no mismatch, 5 pF. Each load is stepped in from zero with
100 ns edges after the power-up. The limits are the largest loads that keep
VREF within 1 mV, over codes 0, 16 and 31, and the regulation is the fall of
VREF per uA drawn near zero load.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Sourced load within 1 mV, stepped
     - 17.4 to 23.6 uA
     - 12.0 to 15.8 uA
     - 21.9 uA to over 30 uA
   * - Sunk load within 1 mV, stepped
     - over 30 uA
     - over 30 uA
     - 23.3 uA to over 30 uA
   * - Load regulation
     - 0.010 to 0.011 mV/uA
     - 0.008 to 0.009 mV/uA
     - 0.021 to 0.026 mV/uA
   * - Supply current, vref shorted to vss through 10 Ohm
     - 503.5 uA
     - 554.5 uA
     - 337.1 uA

The lowest limit is at code 0, where VREF and with it every current of the
amplifier is lowest. A sourced step beyond the limit leaves the reference in
a low state near 0.8 V until the load is released, and a load that rises
slowly holds 3 to 6 uA more. The rows load_source, load_sink and
load_phase_margin hold 10 uA in each direction at every corner and code
(section 5).

With vref shorted to vss the supply current is nearly all the start-up's,
which injects into vref without a limit and passes its current into the
short. It reaches 697 uA at slow_cold in the first microseconds of the short.
VREF returns to its value when the short is released.

A constant load drawn from vref during power-up must stay at or below 8 uA
at slow_cold. In power-ups at code 16 with the load present from the start
(transients on the extracted core, outside CI), 8 uA started and 10 uA left
the reference near 0.85 V there. Every current of the amplifier scales with
VREF, so near that voltage the stage cannot source such a load. Typical and
fast_hot start with 10 uA. A larger load is to be connected once VREF is up.

11. Production trim procedure
-----------------------------

The procedure is the same at wafer or final test. The target is committed in
target/production_target.toml, so no part is swept over temperature.

1. Power the part at 27 C from 3.3 V with vref loaded as in the application,
   and wait 300 us after the supply has settled.
2. Measure VREF at every code from 0 to 31, or search the codes, which are
   monotonic.
3. Choose the code whose VREF lies nearest 1.200934 V and program it on the
   trim pins.

Each part then has a trim error of at most half a step plus measurement
error, 2.60 mV in the worst of 140 large-sample draws.

The target itself is made once per design by `make target`, which sweeps
codes 0 and 31 from -40 to 125 C on the typical extracted blocks, finds the
fractional code whose slope is zero at 42.5 C, and takes VREF at 27 C at
that code (the magic voltage of the trim article, section Trim target). The
procedure in ductrim/trim.py also serves a characterisation lot measured on
a test floor. A sweep of at least five temperatures from -40 to 125 C with
no gap over 60 C is enough. Where fewer than three points lie within 15 C of
42.5 C or 27 C, one cubic is fitted to the whole sweep, and a dense sweep
keeps the local quadratic. On a 20 C grid the cubic misses the zero-slope
code of a first-order bandgap curve by about 0.001 code (10 uV of target).
The procedure refuses a fit that misses one of its own readings by more than
0.2 mV, so one bad reading of a sparse sweep stops it instead of moving the
target. A local quadratic through exactly three readings cannot show a bad
one, so a dense sweep is checked only where four or more readings lie
within 15 C.

12. Verilog-A model
-------------------

models/ductrim.va is a DC and temperature model of VREF, compiled by `make
model` with OpenVAF to build/ductrim.osdi and loaded in ngspice with
`pre_osdi`. Its pins are those of the IP, and en and the trim bits switch
at half of vdd. With en low vref is held at vss. It reads as the core's
equations:

- the branch currents from dVBE = nf (1 + nf_tc1 dT) (kT/q) ln(8 R1b/R1a)
  plus a dVBE error input across R2,
- VBE of Q1 from one unit's VBE(T) at a reference current, with its SiGe
  curvature term eta (kT/q) ln(T/T0), and the log of the current ratio,
- RT as its segments in series, each bypassed while its bit is 0 by a gate
  whose Ron has a value at 27 C and linear and quadratic temperature terms,
- the divider with its 2 I Ra term,
- the amplifier's input offset, its measured drift and the line term,
  entering at the measured offset gain.

The bench `model` (python3 -m ductrim.model) fits every parameter at its
corner from runs of the blocks alone: one small and one large rppd strip,
the five closed gates, an npn13G2 unit at Q1's current and an eighth of it,
the core alone with a source on vref for the offset gain, and bgr_amp in a
fixture that feeds its output back through the core's gain. The whole
reference is simulated only to compare. The table below gives the worst
difference from -40 to 125 C at codes 0, 16 and 31, from `signoff sim
signoff/ductrim.toml model` within CI's `signoff run` on 2026-12-25 on the
extracted core.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Worst difference
     - Where
     - Limit
   * - typical
     - 0.18 mV
     - 125 C, code 31
     - 1.5 mV
   * - slow_cold
     - 0.23 mV
     - 125 C, code 31
     - 1.5 mV
   * - fast_hot
     - 0.12 mV
     - -40 C, code 0
     - 1.5 mV

The model leaves out the n-well leakage of the gates' PMOS halves (about
4 nA at 125 C) and the start-up's residual current into vref. `make spread`
uses it for the large mismatch spread of section 14.

13. Changes from the published Kuijk form
-----------------------------------------

The published core (the calibration paper, section II.A) takes VREF from
the branch tops through R1 and trims a resistor in the PTAT path. Ductrim
keeps the Kuijk loop and changes six things.

- **Core centred on its flat point, with an in-loop divider.** The SiGe
  VBE of npn13G2 drifts least near 1.05 to 1.09 V, not 1.2 V. A core sized
  for 1.2 V put the zero-slope code near -19. The core is sized for its own
  flat point, and the divider Ra, Rb (A = 1.157) inside the loop lifts it to
  1.2 V. The core current drawn from the tap adds the 2 I Ra term.
- **Trim segment at the common emitter.** RT sits between the common
  emitter and vss, where node e stays under 0.18 V. Switches near 1.15 V had
  0.7 V of overdrive, so the supply moved their Ron and DC PSRR fell to
  43 dB. At the common emitter the NMOS halves have about 2 V of overdrive.
- **Amplifier biased from VREF.** bgr_amp draws its bias from its own output
  through rppd, so it needs no bias generator and every current scales with
  VREF. It rests at zero current until the start-up lifts the output.
- **Start-up.** A follower injects current into vref while vref or the core
  top (sense) is low, and a second device sources current into va, so the
  amplifier itself drives vref up and the loop cannot hold the core at its
  degenerate point. A weak detector on both releases it. It is level
  sensitive and never latched, and it releases below 1.0 V at every corner
  and supply.
- **Power-down.** A pin en, filtered and decoded at one threshold in each
  active block, turns both off and pulls vref to vss, which the published
  form does not have.
- **Transmission gates whose NMOS halves alone conduct.** Each bypass gate
  keeps its PMOS half, but with node e under 0.18 V the PMOS has at most
  0.18 V of gate drive against a threshold of 0.52 to 0.79 V. The NMOS
  halves switch, binary-scaled so that Ron is about 1 % of each segment. The
  PMOS wells' leakage is part of every simulation.

14. Spread of the trim target
-----------------------------

`make spread` (doc/runs/spread.md) draws 10,000 samples at each corner on
the Verilog-A model. Its block runs were made before the start-up repairs,
the power-down devices and the output stage change were added, with the
earlier production target of 1.201368 V, and have not been run again. The
sigmas come from mismatch runs of the blocks: 2000 npn13G2 units (0.100 to
0.102 in ln area), 2000 strips of each rppd size (1.0 % small, 0.24 % large)
and 200 copies of bgr_amp (229 to 252 uV of input offset). The table below
gives its spread, every figure from the model.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Own trim target, sigma
     - 3.27 mV
     - 3.57 mV
     - 3.61 mV
   * - Trimmed code, 0.1 % to 99.9 %
     - 8 to 26
     - 7 to 25
     - 9 to 27
   * - Trimmed TC, 99.9 %
     - 32.8 ppm/C
     - 36.2 ppm/C
     - 36.9 ppm/C
   * - Trimmed TC, worst
     - 37.4 ppm/C
     - 42.2 ppm/C
     - 44.7 ppm/C
   * - Trim error, worst
     - 2.71 mV
     - 2.69 mV
     - 2.73 mV

The model's trim code and trim error agree with CI's 20 samples and with the
large-sample transistor run. Its trimmed TC is wider (99 % point 29.0
against 22.3 ppm/C at fast_hot), mostly because it holds each amplifier
offset constant over temperature, while on transistors the offset drifts in
proportion to itself and cancels part of the slope that the trim leaves. The
tail of the model is therefore a pessimistic bound. Every sample stays under
the 60 ppm/C limit, while the worst 0.1 % at slow_cold and fast_hot lies
above the 35 ppm/C of the stretch row. A sample takes 1.5 ms of CPU time on
the model (ngspice and the trim in Python) against 1.3 CPU minutes in the
transistor trim bench, a ratio of about 50,000.

15. Crossings
-------------

doc/runs/crossings.md records each block's shortest bench at slow_cold with
3.6 V, fast_hot with 2.7 V, and typical transistors with slow and with fast
passives, and the enable bench beside them, on the three extracted blocks
(`make crossings`, 2026-12-26). Every bench gave its figures at every
crossing, with VREF peaks equal to the final VREF. The slowest release from
the degenerate state took 35 us (fast_hot with 2.7 V). The loop gain
crosses 0 dB once at every crossing and code, between 106 and 147 kHz with
86.8 to 88.3 degrees of margin, and stays at least 15 dB under 0 dB above
1 MHz. A 2 uA load step did not ring at any crossing.

Every figure met the limits of its rows but one, which stands in
signoff/pending. The supply current during a 1 ms en ramp reads 73.4 uA at
slow_cold with 3.6 V and 65.2 uA at typical transistors with fast passives,
above the 60 uA that the locked corners hold. It read at most 48 uA before
XLD emptied the load gates in power-down (note 48).

16. Not built
-------------

The items below are open or not built. Each stands in signoff/pending.

- The supply current during a 1 ms en ramp exceeds 60 uA at two crossing
  corners (section 15).
- No script of the project's own checks the wide-line spacing of Metal1 to
  TopMetal2. signoff's drc runs the kit's full deck, which holds these
  rules, and the project writes no copy of a check that signoff makes.

Second-order curvature correction with a two-temperature trim is not built.
It is later work beyond the present specification.

Ductrim has no logic. Its trim bits are pins, so no logic bench or flow is
built.

Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. A run
that ends SIGNOFF OPEN has met every row but those in signoff/pending.
