# Ductrim

Ductrim is a trimmed 1.2 V bandgap reference IP on IHP SG13G2 for automotive
and industrial mixed-signal chips. It runs from 2.7 to 3.6 V, drives 5 pF (an
ADC reference input) and is trimmed once at 27 C with a 5-bit code. The core
is a first-order Kuijk bandgap with npn13G2 transistors at 1:8 and rppd
resistors. A 5-bit PTAT trim in the common-emitter resistor RT is switched by
transmission gates, a two-stage Miller amplifier closes the loop, and a
level-sensitive start-up injects current into VREF until the reference runs.

The trim target is what sets Ductrim apart. A first-order bandgap drifts
least only when it is trimmed to one room-temperature voltage. Ductrim
extracts that voltage in Python from sweeps at codes 0 and 31 (the fractional
code whose slope is zero at 42.5 C, and VREF at 27 C at that code), commits it
as the production target, and checks it over corners and mismatch.

## 1. Block diagram

The blocks below are one SPICE subcircuit each, in `cells/`.

                vdd ──────────┬───────────────┬───────────────────┐
                        ┌─────┴─────┐   ┌─────┴─────┐             │
                        │bgr_startup│──►│  bgr_amp  │──┬── VREF ──┴──► 5 pF
                        └─────┬─────┘   │ two-stage │  │
                              │ sense   │ Miller    │  │
                              │         └──▲─────▲──┘  │
                              │      inp=va│     │inn=vb
                        ┌─────┴────────────┴─────┴─────┴──────────┐
                        │ bgr_core: Ra, Rb, R1a, R1b, R2,          │
             trim0..4 ─►│ Q1 = 4 units, Q2 = 32 units,             │
                        │ RT at the common emitter, 5 TG segments  │
                        └──────────────────┬──────────────────────┘
                                          vss

| Cell | Ports | Contents |
|---|---|---|
| ductrim | vdd vss vref trim0 trim1 trim2 trim3 trim4 | top level, the three blocks below |
| bgr_core | vdd vss vref va vb sense trim0..trim4 | divider Ra/Rb (A = 1.157), R1a = R1b, R2, Q1 and Q2 as separate npn13G2 units, RT of five binary segments with binary-scaled transmission gates and their inverters |
| bgr_amp | vdd vss inp inn out | PMOS input pair, stacked long NMOS load with low-voltage cascodes, NMOS second stage, 2.5 pF cap_cmim with a nulling rppd, bias taken from out through rppd |
| bgr_startup | vdd vss vref sense | follower injecting into vref while vref or the core top is low, released through a weak detector on vref in series with one on sense, never latched |

Trim bit i at 1 inserts segment i (2^i r) into RT, so code 31 gives the
highest VREF and the highest TC. The trim pins are VDD-level inputs.

## 2. Results

The table below was made by `signoff run signoff/ductrim.toml` on the
schematic (no layout is extracted yet) at the three locked corners: typical
(tt, 3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C, wcs passives and HBT) and
fast_hot (ff, 3.6 V, 125 C, bcs). Each figure is the worst over the corners
and mismatch samples that the row asks for.

| Row | Limit | Worst | Where |
|---|---|---|---|
| VREF after power-up, code 16 | 1.10 to 1.30 V | 1.1926 V | fast_hot |
| Supply current | at most 60 uA | 25.1 uA | typical |
| DC PSRR, worst of codes 0, 16, 31 | at least 50 dB | 68.3 dB | fast_hot |
| PSRR at 100 kHz (stretch) | at least 30 dB | 45.8 dB | fast_hot |
| Phase margin into 5 pF, worst of codes 0, 16, 31 | at least 55 deg | 84.1 deg | slow_cold |
| Settling 100 us after a 10 us or 1 ms supply ramp | at most 2 mV | 0 mV | every corner |
| Least rise of VREF a code at 27 C | above 0 | 4.82 mV | slow_cold |
| Least rise of TC a code | above 0 | 12.3 ppm/C | slow_cold |
| Trim span up, VREF(31) - VREF(16), 20 samples | at least 60 mV | 67.4 mV | slow_cold |
| Trim span down, VREF(16) - VREF(0), 20 samples | at least 60 mV | 71.9 mV | slow_cold |
| Trim step, 20 samples | 3 to 6 mV | 4.16 to 5.34 mV | slow_cold, typical |
| Trim error against the production target, 20 samples | at most 5 mV | 2.39 mV | slow_cold |
| Box-method TC after trim, 20 samples | at most 60 ppm/C (stretch 35) | 17.9 ppm/C | typical |
| Amplifier offset at VREF, one sigma of 20 samples | at most 5 mV | 2.94 mV | typical |
| Production target shift against the committed target | at most 0.5 mV | 0.0004 mV | typical |
| Zero-slope code of the production target | 13.5 to 17.5 | 16.05 | typical |

The model agreement row has no figure yet, because the Verilog-A model is not
built. Every open item stands in `signoff/pending`.

The production target, from `make target` on the typical corner without
mismatch, is 1.20142 V at 27 C at the fractional code 16.05
(`target/production_target.toml`).

The two curves below were made by `make plots` from typical-corner transients
of the schematic without mismatch.

![VREF against temperature](doc/vref_temperature.png)

![VREF against code](doc/vref_code.png)

## 3. Use

Two commands cover the work. The first runs the main job, the typical-corner
characterisation of every bench and the production target:

    make characterise

The second passes the tests, pytest on the trim procedure and the measurement
code, and `signoff run` on every configuration in `signoff/`:

    make test

`signoff` is the project's sign-off tool and is needed for both. Only a last
line of `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has met
every row but those listed in `signoff/pending`.

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`,
`signoff`, GNU make and Python 3.11 with the packages in `requirements.txt`.
`.ci/run` installs what is missing and runs `make test`.

## 4. Verification

Each locked row has one bench. The transient benches `function` and `ramp` are
plain ngspice decks in `benches/`. The others are commands of
`python3 -m ductrim.bench`, because ngspice finds no operating point of this
self-biased loop from scratch: settled DC values come from transient
power-ups, and the AC benches start their operating point from the node
voltages of a power-up.

| Bench | Prints | Rows |
|---|---|---|
| function | vref_v, idd_ua | function_typical, function_corners, supply_current |
| psrr | dc_db, f100k_db (worst of codes 0, 16, 31) | psrr_dc, psrr_100k |
| loop | pm_deg, dc_gain_db (Tian probe between bgr_amp out and vref) | phase_margin |
| ramp | settle_err_mv, startup_ua | settling |
| codes | vref_step_min_mv, tc_step_min_ppm | vref_monotonic, tc_monotonic |
| trim | span_up_mv, span_down_mv, step_min_mv, step_max_mv, err_mv, tc_ppm | trim_*, trimmed_tc |
| amp | vref_offset_mv | amp_offset |
| target | shift_mv, code | target_shift, target_code |

A bench gives no figure from a dead or unsettled reference. VREF at code 16
must lie inside 1.10 to 1.30 V. At codes 0 and 31 the window is 1.00 to 1.40 V
with VREF rising with code, because code 0 sits near 1.09 V at 125 C in a
working reference. A transient must move less than 0.2 mV over its last
100 us (10 uV over 10 us in the command benches), and the ramp bench also
needs the start-up current under 1 uA at the end.

The design review of the plan and the failures met during design are kept in
`doc/design_review.rst` and `doc/failures.rst`.
