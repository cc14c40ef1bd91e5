# Ductrim

Ductrim is a trimmed 1.2 V bandgap reference IP on IHP SG13G2 for automotive
and industrial mixed-signal chips. It runs from 2.7 to 3.6 V, drives 5 pF (an
ADC reference input) and is trimmed once at 27 C with a 5-bit code. The core
is a first-order Kuijk bandgap with npn13G2 transistors at 1:8 and rppd
resistors. A 5-bit PTAT trim in the common-emitter resistor RT is switched by
transmission gates, a two-stage Miller amplifier closes the loop, and a
level-sensitive start-up injects current into VREF and into the core node va
until the reference runs, so the amplifier itself drives VREF up without
overshoot. A pin en, filtered and decoded at one threshold in each block,
powers the IP down and pulls VREF to vss.

The trim target is what sets Ductrim apart. A first-order bandgap drifts
least only when it is trimmed to one room-temperature voltage. Ductrim
extracts that voltage in Python from sweeps at codes 0 and 31 (the fractional
code whose slope is zero at 42.5 C, and VREF at 27 C at that code), commits it
as the production target, and checks it over corners and mismatch.

## 1. Block diagram

The blocks below are one SPICE subcircuit each, in `cells/`.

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

| Cell | Ports | Contents |
|---|---|---|
| ductrim | vdd vss vref en trim0 trim1 trim2 trim3 trim4 | top level, the three blocks below |
| bgr_core | vdd vss vref va vb sense trim0..trim4 | divider Ra/Rb (A = 1.157), R1a = R1b, R2, Q1 and Q2 as separate npn13G2 units, RT of five binary segments with binary-scaled transmission gates and their inverters; drawn |
| bgr_amp | vdd vss inp inn out en right | PMOS input pair, stacked long NMOS load with low-voltage cascodes, NMOS second stage with a PMOS source of 11 times the bias and a source boost that mirrors into out what a twentieth copy of the second stage leaves of a reference current, 2.5 pF cap_cmim with a nulling rppd, bias taken from out through rppd; the first-stage output right is a port for the start-up's bleed; with en low the bias string is broken, XP5 and XP7 are off, the first-stage output is held at vss and out is pulled to vss through a weak NMOS; en passes a filter and a Schmitt trigger of its own |
| bgr_startup | vdd vss vref sense va en hold | follower XINJ injecting into vref, XUNB sourcing current into va so that the amplifier drives vref up, and XBLEED bleeding hold (the first-stage output) to vss only where it lies above vref, while vref or the core top is low, released through a weak detector on vref in series with one on sense, never latched; with en low the pull-up is cut and kick is held at vss; en passes a filter and a Schmitt trigger whose threshold lies above the amplifier's |

Trim bit i at 1 inserts segment i (2^i r) into RT, so code 31 gives the
highest VREF and the highest TC. The trim pins are VDD-level inputs. The
common emitter node stays under 0.18 V, so only the NMOS halves of the
transmission gates conduct. The PMOS halves are kept, and their n-well
leakage (about 4 nA at 125 C) is part of every simulation.

en is a VDD-level input, 1 = on, and every locked row is judged with en tied
to vdd. Each of bgr_amp and bgr_startup filters en (a weak long-channel
inverter charging a cap_cmim, then a Schmitt trigger) and drives every one
of its power-down devices from that one decision. The start-up switches on
near 0.6 VDD and the amplifier near 1.2 V, so the start-up never runs while
the amplifier is off, and a low glitch on en shorter than about 1.5 us does
not reach the amplifier. With en at 0 the IP draws only leakage. bgr_core
needs no switch, because its current comes from vref, which is held at vss.

## 2. Layout

Every block is drawn by `make layout`, which runs three steps.
`layout/devices.py` takes the kit's devices from its KLayout PCells (rppd,
sg13_hv MOS, cmim, ptap1, ntap1) and its fixed-cell GDS (npn13G2) into
`build/gds/devices.gds`. A short gdstk script for each block places its parts
and routes between them on Metal3 and Metal4. `signoff extract` then writes
each extracted netlist, and `python3 -m ductrim.extracted` turns each into
the one that the benches simulate. No GDS or extraction is committed.

The parts of each block are listed below.

| Block | Part | Script | Contents |
|---|---|---|---|
| bgr_core | bipolar array | layout/bipolar.py | 8 x 8 npn13G2 units at 7.2 x 7.6 um: Q1 as a 2 x 2 block at the centre, Q2 as the 32 units around it, 28 dummies in a ring with every terminal at vss, identical stubs on every active unit, a ptap ring |
| bgr_core | resistor array | layout/resistors.py | 205 rppd strips at 1.9 um pitch: RT and R2 in the bottom rows, R1a and R1b interdigitated and common-centroid in five rows, Ra's unit strips, then Rb and Ra's long strips, a dummy at both ends of every row, a ptap column through every row |
| bgr_core | trim gates | layout/gates.py | the five bypass gates, one column a bit with the NMOS above its PMOS and the two drive inverters below, one n-well tied to vdd, the bit pins on the bottom edge |
| bgr_amp | input part | layout/amp_input.py | the input pair as a common-centroid quad of 100 um halves (A B over B A) with dummies at both row ends in an n-well of its own on tail, the cascodes side by side between dummies, the two load stacks interdigitated in one row (1B 2B 1A 2A 2D 1D) between dummies, a ptap strip across the part between the load row and the cascodes, a ptap ring |
| bgr_amp | transistor rows | layout/amp_mos.py | the second stage (XN6 in 4 fingers, XP7 in 10), the bias mirror, the source boost, the power-down devices, the enable filter and the Schmitt trigger in four rows, the two PMOS rows in one n-well on vdd |
| bgr_amp | passives | layout/amp_passives.py | Cc (2.5 pF) with Rz beside it, the bias string's eleven rppd units side by side between two dummies, the enable filter's capacitor |
| bgr_startup | rows | layout/bgr_startup.py, layout/startup_parts.py | the enable filter and Schmitt trigger in the lower NMOS and PMOS rows, the cut switch, the ten-device pull-up stack and XBLEED1 (in an n-well of its own on hold) in the upper PMOS row, the detector, clamp, injector and bleed in the upper NMOS row, the 0.86 pF filter capacitor at the right, a ptap ring |

bgr_core measures about 19,500 um², bgr_amp 241.2 x 158.3 um (38,195 um²)
and bgr_startup 86.6 x 44.2 um (3,823 um²). Their layouts are shown below
(from `make plots`, `layout/picture.py`).

![bgr_core layout](doc/bgr_core_layout.png)

![bgr_amp layout](doc/bgr_amp_layout.png)

![bgr_startup layout](doc/bgr_startup_layout.png)

LU.b asks that every part of an N+ area outside a well lie within 20 um of a
substrate tie. The kit's deck flags an N+ area only where no part of it lies
that close, so `make latchup` (`layout/latchup.py`, run by `make test`)
measures the rule part by part. It takes the deck's own derivations of N+ and
of the ties and finds the point of N+ farthest from a tie, as an upper bound
within 0.02 um. The table below gives its figures on the drawn blocks, from
`.ci/run` on a clean clone on 2026-12-26.

| Block | Farthest N+ point from a tie | Where | Limit |
|---|---|---|---|
| bgr_core | 11.23 um | the trim gates | at most 20 um |
| bgr_amp | 19.77 um | the middle of the load row, halfway between the ring and the strip above | at most 20 um |
| bgr_startup | 7.76 um | the upper NMOS row | at most 20 um |

Each block signs off on its own with `signoff run signoff/BLOCK.toml`. Each
shows zero DRC errors on the kit's full deck and an LVS match, and holds one
bench of the project's own on the block alone. The table below lists them
from the runs of `signoff run` on 2026-12-25, at typical, slow_cold and
fast_hot, on the extracted blocks. `.ci/run` on a clean clone on 2026-12-26
gave the same figures on the present layouts.

| Block | Row | Limit | Typical | slow_cold | fast_hot |
|---|---|---|---|---|---|
| bgr_core | balance voltage (VREF where v(va) = v(vb), ideal source on vref, code 16) | 1.10 to 1.30 V | 1.2014 V | 1.2063 V | 1.1931 V |
| bgr_amp | DC gain at 0.1 Hz in the fixture | at least 80 dB | 113.3 dB | 111.2 dB | 113.0 dB |
| bgr_amp | input offset, one sigma of 20 samples at typical | at most 0.34 mV | 0.255 mV | | |
| bgr_startup | release voltage at 2.7 V and 3.6 V | 0.6 to 1.0 V | 0.774, 0.866 V | 0.884, 0.974 V | 0.612, 0.714 V |

The amplifier's fixture (`python3 -m ductrim.bench amp_alone`) loads out as
the core does, with 88.5 kOhm to 0.532 V (7.55 uA at 1.2 V and 11.3 uA/V,
typical) and 5 pF. inn follows 0.6 times out through a 1 GH choke into 1 F,
so out sits at 1.2 V in DC and the loop is open at 0.1 Hz. The limit on the
offset is the locked 5 mV sigma at VREF divided by the offset gain of 14.5.
The start-up's release is the bench of the whole reference's
startup_release row on the block alone. Below 0.6 V the amplifier, biased
from vref, is not yet alive.

The extracted netlists differ from signoff's extraction in three ways, all
made by `ductrim.extracted`. Every npn13G2 gets selft=0 as in the schematic,
because signoff writes none and the dummies would return with self-heating
on. Coupling capacitors under 0.1 fF are left out, about 5 % of the extracted
capacitance of the core, because they slowed a power-up fifty-fold
(doc/failures.rst, note 12). Devices with every terminal on one net (the
core's 28 dummy npn13G2 units and 20 dummy strips, the amplifier's shorted
MOS dummies) are left out, as LVS leaves them out. They carry nothing, so the
figures stay the same, and the trim bench runs 13 % faster. The generator refuses any line of a form it
does not know. signoff matches each netlist against its schematic before it
uses it.

The top cell that joins the three blocks is not drawn, and it is not listed
in signoff, because a listed parent hides its children's layout. Its routes
keep their estimated capacitance in cells/ductrim.spice (50 fF on vref,
20 fF on va and on hold, 30 fF on en).

## 3. Results

The table below was made by `signoff run signoff/ductrim.toml` within
`.ci/run` on a clean clone on 2026-12-26, at the three locked corners:
typical (tt, 3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C, wcs passives and
HBT) and fast_hot (ff, 3.6 V, 125 C, bcs). Every run simulates the three
extracted blocks, bgr_core, bgr_amp and bgr_startup, joined by the top
cell's estimated route capacitance. Each figure is the worst over the corners and
mismatch samples that the row asks for. The locked rows come first and the
project's own rows after them.

| Row | Limit | Worst | Where | Bench, netlist |
|---|---|---|---|---|
| function_typical | 1.10 to 1.30 V | 1.2014 V | typical | function, extracted |
| function_corners | 1.10 to 1.30 V | 1.1932 V | fast_hot | function, extracted |
| supply_current | at most 60 uA | 34.7 uA | typical | function, extracted |
| psrr_dc | at least 50 dB | 68.7 dB | fast_hot | psrr, extracted |
| psrr_100k (stretch) | at least 30 dB | 43.4 dB | fast_hot | psrr, extracted |
| phase_margin | at least 55 deg | 86.6 deg | slow_cold | loop, extracted |
| settling | at most 2 mV | 0 mV | every corner, both ramps | ramp, extracted |
| vref_monotonic | at least 0.001 mV | 4.82 mV | slow_cold | codes, extracted |
| tc_monotonic | at least 0.001 ppm/C | 12.3 ppm/C | slow_cold | codes, extracted |
| trim_span_up | at least 60 mV | 69.6 mV | slow_cold, sample 15 | trim, extracted |
| trim_span_down | at least 60 mV | 74.2 mV | slow_cold, sample 15 | trim, extracted |
| trim_step_min | at least 3 mV | 4.14 mV | slow_cold, sample 14 | trim, extracted |
| trim_step_max | at most 6 mV | 5.29 mV | typical, sample 5 | trim, extracted |
| trim_error | at most 5 mV | 2.47 mV | fast_hot, sample 4 | trim, extracted |
| trimmed_tc | at most 60 ppm/C | 25.0 ppm/C | fast_hot, sample 5 | trim, extracted |
| trimmed_tc_stretch | at most 35 ppm/C | 25.0 ppm/C | fast_hot, sample 5 | trim, extracted |
| amp_offset | at most 5 mV sigma | 3.57 mV | typical, 20 samples | amp, extracted |
| model_agreement | at most 1.5 mV | 0.193 mV | slow_cold | model, extracted |
| target_shift | at most 0.5 mV | 0.0004 mV | typical | target, extracted |
| target_code | 13.5 to 17.5 | 15.900 | typical | target, extracted |
| noise_low | at most 50 uV | 39.1 uV | fast_hot, code 31 | noise, extracted |
| noise_wide | at most 100 uV | 81.1 uV | fast_hot, code 31 | noise, extracted |
| settling_code0_high | at most 2 mV | 0 mV | slow_cold, 3.6 V, code 0 | ramp, extracted |
| settling_high | at most 2 mV | 0 mV | slow_cold, 3.6 V, code 16 | ramp, extracted |
| settling_samples | at most 2 mV | 0 mV | slow_cold, 10 us ramp, 20 samples | ramp, extracted |
| settling_samples_aim (stretch) | at most 50 us | 16.9 us | slow_cold, 10 us ramp, sample 19 | ramp, extracted |
| vref_peak | at most 1.32 V | 1.2064 V | slow_cold, 1 ms ramp | ramp, extracted |
| vref_peak_high | at most 1.32 V | 1.2064 V | slow_cold, 1 ms ramp, 3.6 V | ramp, extracted |
| vref_peak_samples | at most 1.32 V | 1.2252 V | slow_cold, 1 ms ramp, sample 12 | ramp, extracted |
| startup_current | at most 200 uA | 49.3 uA | typical, 10 us ramp | ramp, extracted |
| startup_release | at most 1.0 V | 0.9740 V | slow_cold, 3.6 V | release, bgr_startup alone, extracted |
| hung_start | at most 2 mV | 0 mV | every corner | hung, extracted |
| hung_start_samples | at most 2 mV | 0 mV | slow_cold, 20 samples | hung, extracted |
| powerdown_current_typical | at most 10 nA | 0.113 nA | typical, code 31 | powerdown, extracted |
| powerdown_current | at most 1000 nA | 12.2 nA | fast_hot, code 31 | powerdown, extracted |
| powerdown_pulldown | at most 10 mV | -0.0058 mV | fast_hot | powerdown, extracted |
| wake | at most 2 mV | 0 mV | every corner | powerdown, extracted |
| wake_samples | at most 2 mV | 0 mV | slow_cold, 20 samples | powerdown, extracted |
| wake_peak | at most 1.32 V | 1.2910 V | fast_hot, code 31 | powerdown, extracted |
| wake_peak_samples | at most 1.32 V | 1.2250 V | slow_cold, sample 12 | powerdown, extracted |
| enable_pulse | at most 2 mV | 0 mV | every corner | powerdown, extracted |
| enable_partial | at most 2 mV | 0 mV | every corner | powerdown, extracted |
| enable_partial_peak | at most 1.32 V | 1.2911 V | fast_hot, code 31 | powerdown, extracted |
| enable_half | at most 2 mV | 0 mV | every corner | enable, extracted |
| enable_half_current | at most 60 uA | 0.648 uA | fast_hot | enable, extracted |
| enable_ramp | at most 2 mV | 0.0004 mV | fast_hot | enable, extracted |
| enable_ramp_peak | at most 1.32 V | 1.2063 V | slow_cold | enable, extracted |
| enable_ramp_current | at most 60 uA | 58.6 uA | typical | enable, extracted |
| enable_glitch | at most 2 mV | 0.398 mV | fast_hot | enable, extracted |
| load_source | at most 1 mV | 0.264 mV | fast_hot, code 0 | load, extracted |
| load_sink | at most 1 mV | 0.361 mV | fast_hot, code 0 | load, extracted |
| load_phase_margin | at least 55 deg | 85.7 deg | slow_cold | loop_loaded, extracted |

The output stage drives 10 uA of DC load in each direction (datasheet
section 10). Its larger XP7 and source boost raised the supply current at
typical from 25.0 to 34.6 uA, within the design aim of 35 uA, and to 46.2 uA
at fast_hot. They left the output noise as it was (30.55 and 65.36 uV rms at
typical, code 16, in both bands before and after).

The mismatch samples are not those of earlier runs, because the kit draws
mismatch per device in netlist order, and the extracted amplifier holds its
devices as fingers in another order. On the same seeds the amplifier offset
at VREF reads 3.57 mV sigma on the drawn amplifier and 3.12 mV on its
schematic (extracted core and start-up in both), against 2.28 mV in the run
before the amplifier was drawn and XLD added. The amplifier alone shows
0.255 mV of input offset sigma (section 2), about 3.6 mV at VREF at an offset
gain of 14.2.

Every open item stands in `signoff/pending`.

The production target, from `make target` on the typical corner without
mismatch and the three extracted blocks, is 1.200934 V at 27 C at the
fractional code 15.900 (`target/production_target.toml`). With the
schematics of bgr_amp and bgr_startup it was 1.200949 V at code 15.904, and
with the amplifier's earlier output stage 1.201368 V at code 16.031.

The two curves below were made by `make plots` from typical-corner transients
with the extracted bgr_core, without mismatch. The datasheet
(`doc/datasheet.rst`) holds the other typical characteristics.

![VREF against temperature](doc/vref_temperature.png)

![VREF against code](doc/vref_code.png)

## 4. Use

Two commands cover the work. The first runs the main job, the
typical-corner characterisation of every bench, which prints the production
target found beside the committed one. The second passes the tests (pytest on
the trim procedure, the model's fits, the measurements, the extraction
fix-up and the latch-up measure, `make latchup` on the drawn blocks, and
`signoff run` on every configuration in `signoff/`):

    make characterise
    make test

Both draw and extract the core first when `build/` holds no extraction of
the present layout scripts, and both compile the model. Only `make target`
rewrites the committed production target, and `make layout` draws the core
again on demand.

`make model` compiles the Verilog-A model `models/ductrim.va` with OpenVAF to
`build/ductrim.osdi`, and `make test` and `make characterise` call it. The
datasheet, with the production trim procedure, is `doc/datasheet.rst`, and
`make plots` remakes its curves.

`signoff` is the project's sign-off tool and is needed for all of them. Only
a last line of `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN`
has met every row but those listed in `signoff/pending`.

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`,
OpenVAF, KLayout, Magic, netgen, `signoff`, GNU make and Python 3.11 with
the packages in `requirements.txt`. `.ci/run` installs what is missing and
runs `make test`, which draws every block first. On a clean clone with an
empty HOME it took 31 minutes 23 seconds on 8 cores (209 CPU minutes), on
2026-12-26, with 229 pytest cases passed. All four configurations ended
`SIGNOFF PASS` in that run. signoff/pending also holds an item of the
project's own that no row judges (enable_ramp_crossings), which CI prints as
open.

## 5. Verification

Each locked row has one bench. The transient benches `function`, `ramp`,
`hung`, `powerdown` and `load` are plain ngspice decks in `benches/`, and so
are `release`, a DC sweep of the start-up alone, and `balance`, the core's own
bench.
The others are commands of `python3 -m ductrim.bench` and, for the model and
the noise, `python3 -m ductrim.model` and `python3 -m ductrim.noise`, because ngspice finds no operating point of this
self-biased loop from scratch: settled DC values come from transient
power-ups, and the AC benches start their operating point from the node
voltages of a power-up. Both run ngspice through `ductrim.runner`, which
writes the decks around signoff's header and netlist, runs the power-ups and
reads their output.

The bench `model` fits the parameters of `models/ductrim.va` at its corner
from runs of the blocks alone (one small and one large rppd strip, the five
closed gates, an npn13G2 unit at two currents, the core alone with a source
on vref for the offset gain, and bgr_amp in a fixture). It then runs the
model and the whole reference from -40 to 125 C at codes 0, 16 and 31 and
prints the worst difference. The whole reference is never used by the fit.

| Bench | Prints | Rows |
|---|---|---|
| function | vref_v, idd_ua | function_typical, function_corners, supply_current |
| psrr | dc_db, f100k_db (worst of codes 0, 16, 31) | psrr_dc, psrr_100k |
| noise | low_uv (0.1 to 10 Hz), wide_uv (10 Hz to 10 kHz), density_10hz_uv, density_1khz_uv (uV/sqrt(Hz)), each the worst of codes 0, 16, 31 and per code | noise_low, noise_wide |
| loop | pm_deg, dc_gain_db, dc_phase_deg_code*, overshoot_pct (Tian probe between bgr_amp out and vref, 2 uA load step) | phase_margin |
| loop_loaded | pm_deg, dc_gain_db, dc_phase_deg_code* (the loop bench's probe with 10 uA drawn from vref) | load_phase_margin |
| ramp | settle_err_mv, settle_us, vref_peak_v, startup_ua, startup_peak_ua | settling, settling_code0_high, settling_high, settling_samples, settling_samples_aim (stretch), vref_peak, vref_peak_high, vref_peak_samples, startup_current |
| hung | settle_err_mv, settle_us (released from the core's degenerate state) | hung_start, hung_start_samples |
| release | release_v, release_injection_v, release_unbalance_v (start-up alone) | startup_release |
| powerdown | off_na, off_vref_mv, wake_err_mv, wake_us, wake_peak_v, pulse_err_mv, pulse_us, partial_err_mv, partial_us, partial_peak_v (1 us and 3 us low pulses) | powerdown_current_typical, powerdown_current, powerdown_pulldown, wake, wake_samples, wake_peak, wake_peak_samples, enable_pulse, enable_partial, enable_partial_peak |
| load | vref_v, source_mv, sink_mv (10 uA drawn from vref, then pushed into it, 100 ns edges) | load_source, load_sink |
| enable | half_err_mv, half_idd_ua (en at VDD/2), ramp_err_mv, ramp_peak_v, ramp_idd_ua (1 ms en ramp), glitch_err_mv (50 ns low glitch) | enable_half, enable_half_current, enable_ramp, enable_ramp_peak, enable_ramp_current, enable_glitch |
| codes | vref_step_min_mv, tc_step_min_ppm | vref_monotonic, tc_monotonic |
| trim | span_up_mv, span_down_mv, step_min_mv, step_max_mv, err_mv, tc_ppm, trim_code | trim_*, trimmed_tc |
| amp | vref_offset_mv, offset_gain | amp_offset |
| target | shift_mv, code | target_shift, target_code |
| model | err_mv, err_code*_mv, fit_* (the fitted parameters) | model_agreement |
| balance (bgr_core.toml) | vref_v | core_balance |

A bench gives no figure from an unsettled reference. VREF at code 16 must lie
inside 1.10 to 1.30 V. At codes 0 and 31 the window is 1.00 to 1.40 V with
VREF rising with code, because code 0 sits near 1.09 V at 125 C in a working
reference. A transient must move less than 0.2 mV over its last 100 us (10 uV
over 10 us in the command benches), and the ramp bench also needs the
start-up current under 1 uA at the end. A ramp that ends outside its window
has not started, so the ramp bench prints its distance from the window as the
settling error, and the hung, power-down and enable benches do the same. A
transient deck gives no figure unless the run reached its end. The
power-down bench gives its power-down figures only when VREF was settled
inside its window before en fell, and judges each wake-up against both the
final VREF and VREF before power-down. The hung bench's operating point
holds the degenerate state (vref = 0.700 V, va = vb = sense = 0.604 V, kick
2.11 V, first-stage output 1.25 V, nbias 0.65 V), and the bench gives no
figure unless vref and va start within 5 mV of it.

The noise bench runs one .noise analysis a band on v(vref), with the supply
source as input, and prints ngspice's onoise_total of each band. ngspice-45 is
built with KLU, which does not run .noise, so the deck asks for the Sparse
solver, and the bench refuses a log that names another. It also refuses a
band whose onoise_total differs by more than 1 % from the integral of
ngspice's own spectrum in Python, taken as a power law between points.

The loop bench breaks the loop with Tian's probe in series between bgr_amp out
and vref, so the amplifier keeps its load. It holds one copy of the reference
and runs the voltage injection and then the current injection as two AC
analyses from the same nodeset, and gives no figure when the two operating
points differ in VREF by more than 1 uV. The bench judges every crossing of 0
dB and keeps the least margin, with the phase taken into -360 to 0 degrees, so
a loop whose DC sign is turned by an inner loop reads alike. A power-up that
ends in a sustained oscillation of VREF (a swing over 5 mV that crosses its
mean four times or more in the last 10 us) has no operating point to analyse,
so the bench prints a margin of 0 and the swing. It also prints the loop
gain's phase at 0.1 Hz, which lies within 7 degrees of zero at every locked
corner and code (-0.85 to -6.63 degrees), and the ringing of VREF after a 2 uA
load step with 100 ns edges into the 5 pF load. A second-order loop of 55
degrees rings by about 13 %. The ringing reads 0 % at every corner and code,
in line with margins of 86 degrees and more.

The load bench draws a DC load of 10 uA from vref from 300 us to 400 us,
after the power-up, and pushes the same load into vref from 500 us to 600 us.
Every edge takes 100 ns and the 5 pF stays on vref. Each figure is the mean
VREF over the last 10 us of its hold against the mean over the 10 us before
its step. The unloaded VREF must lie inside its window, and every reading must
span less than 20 uV over the 20 us before it, so a reference that is dead,
still moving or swinging gives no figure, and neither does a stopped run. The
load is stepped rather than ramped, because a fast sourced step can leave the
reference in a low state (0.68 to 0.83 V) that a slowly rising load of the
same size does not reach (doc/runs/load.md). The sourced load that VREF holds
rises with code from its least at code 0, so the rows run codes 0, 16 and 31
as the loop bench does.

The bench loop_loaded is the loop bench with 10 uA drawn from vref, without
the load step. In its power-up the load ramps in from 60 us to 110 us, since a
load present from the start pulls vref below vss, and the AC analysis holds it
as a DC source. A load present from the start also leaves the reference near
0.85 V at slow_cold (doc/failures.rst, note 34). The AC analysis takes its
operating point from the loaded power-up. Under the load the loop gain's phase
at 0.1 Hz lies near -180 degrees at every locked corner and code (-178.1 to
-179.8 degrees), and the margin is read at every crossing of 0 dB as in the
loop bench.

Eight planted faults, each a patch in `tests/cases/faults/` applied to a copy
of the project, must turn a passing item into a failing one. signoff runs the
first seven, and pytest runs latchup_strip_short on a copy of the layout
scripts.

| Fault | Slip | Caught by |
|---|---|---|
| startup_injector_cut | the sources of both start-up injectors (XINJ and XUNB) wired to a stub net, in schematic and layout script alike | settling, both ramps |
| compensation_third | Cc drawn at a third of its area (0.83 pF), in schematic and device list alike | phase_margin |
| q2_unit_open | the emitter stub of one Q2 unit not drawn | lvs of bgr_core |
| trim_bits_swapped | the drivers of trim bits 3 and 4 swapped in schematic and layout script alike, so LVS matches | model_agreement |
| startup_pullup_uncut | the gate of the start-up's cut switch wired to vss in schematic and layout script alike, so the pull-up stack stays connected in power-down | powerdown_current_typical |
| enable_filter_fast | the weak pull-up of the amplifier's enable filter drawn at minimum length in schematic and device list alike, so the filter no longer holds off a 50 ns glitch on en | enable_glitch |
| output_boost_narrow | the boost's output device in the amplifier drawn at a tenth of its width in schematic and device list alike, so the stage sources little beyond XP7 | load_source |
| latchup_strip_short | the substrate strip of bgr_amp's input part drawn across the cascode row only, so the middle of the inner load slots lies 21.7 um from a tie | layout/latchup.py, in tests/test_latchup.py |

The design review of the plan and of the first circuit, and the failures met
during design, are kept in `doc/design_review.rst` and `doc/failures.rst`.

## 6. Records outside CI

Seven make targets run longer sweeps and write their records under
`doc/runs/`, failures included.

| Target | Record | Contents |
|---|---|---|
| `make crossings` | doc/runs/crossings.md | function, ramp (10 us), loop, psrr, amp, hung, powerdown, enable and release at slow_cold with 3.6 V, fast_hot with 2.7 V, and typical transistors with the slow and with the fast passives |
| `make loop-coupling` | doc/runs/loop_coupling.md | the loop gain at slow_cold_high, code 16, from the loop bench and from two copies of the reference on shared supply, en and trim nodes with one injection each in one AC run |
| `make startup-samples` | doc/runs/startup_samples.md | the ramp bench over 20 mismatch samples at slow_cold with 2.7 V and 3.6 V, with a 1 ms ramp, at typical and at fast_hot with both supplies, and the power-down bench over 20 samples at slow_cold |
| `make trim-large` | doc/runs/trim_large.md, trim_large_samples.csv | the trim bench on the three extracted blocks over many samples at fast_hot and slow_cold, seeds other than CI's |
| `make noise-record` | doc/runs/noise.md | the output noise at typical, code 16, by device type and by device in each band, checked against ngspice's total, and one rppd strip alone |
| `make load-record` | doc/runs/load.md | DC loads from 30 uA sunk to 30 uA sourced, stepped from zero and raised in a staircase, at codes 0, 16 and 31 at the three corners, the load regulation near zero load, and the supply current with vref shorted to vss through 10 Ohm |
| `make spread` | doc/runs/spread.md | 10,000 samples a corner on the Verilog-A model, with sigmas from mismatch runs of the blocks: the spread of the trim target, trimmed code, trimmed TC and trim error, compared with the transistor runs |

An earlier crossings run stopped on the 10 us ramp at slow_cold_high
(doc/failures.rst, note 16), and that case is kept as the row settling_high.
The record of 2026-12-26 is of the three extracted blocks, and every bench
gave its figures at every crossing. The loop gain crosses 0 dB once at every
crossing and code, with 86.8 to 88.3 degrees of margin. Every figure met the
limits of its rows but one, which stands in signoff/pending. The supply
current during a 1 ms en ramp reads 73.4 uA at slow_cold_high and 65.2 uA at
typical_fast_passives against 60 uA (doc/failures.rst, note 48).
A run before the bleed of hold (note 30) left the hung bench's degenerate
state at fast_hot_low 914 mV low 100 us after the release. It now starts in
35 us.

The start-up record ran 140 ramp samples and 20 power-down samples with the
present output stage, all with their figures and none missed. The slowest
came within 2 mV 16.8 us after a 10 us ramp (slow_cold, 2.7 V), no VREF
peak rose above 1.2330 V, and the start-up drew at most 61.5 uA (slow_cold,
3.6 V).

The noise record, at typical and code 16 on the extracted core, shows the
amplifier setting the noise. Its sg13_hv_pmos devices, almost all of it the
input pair, give 70 % of the noise power from 0.1 to 10 Hz and 51 % from
10 Hz to 10 kHz, and its stacked sg13_hv_nmos load gives 29 % and 30 %. rppd
gives 0.7 % and 16 % and npn13G2 0.05 % and 3.7 %. The breakdown was
integrated from each device's own density, because ngspice's per-device
totals of the OSDI devices are wrong, and its devices add up to ngspice's
total in both bands. The curves below were made by `make plots`.

![Output noise density](doc/noise.png)

The load record of 2026-12-25 is of the present output stage. A step of
12.0 uA (slow_cold, code 0) to over 30 uA (fast_hot, code 31) drawn from vref
keeps VREF within 1 mV, and a larger step leaves the reference near 0.8 V
until the load is released. A staircase of sourced load holds 3 to 6 uA more
than a step. Sunk loads of 30 uA stay within 1 mV at typical and slow_cold,
and 23.3 uA at fast_hot, code 0. Near zero load VREF falls by 0.008 to
0.026 mV per uA drawn. With vref shorted to vss through 10 Ohm the supply
current rises to 337 to 555 uA, nearly all of it drawn by the start-up and
passed into the short, and VREF returns to its value once the short is
released.

The large-sample run of 2026-12-25 drew 100 samples at fast_hot and 40 at
slow_cold at seed 7 (`make trim-large SAMPLES="100 40"`), on the three
extracted blocks with the production target of 1.200934 V, and every sample
gave its figures. It took 182 CPU minutes in 24 minutes on 8 cores. The
default of 300 and 100 samples would have taken about an hour on 8 cores
and was not run. The model spread of `make spread` dates from a netlist
before the start-up repairs. The table below gives the run's worst figures
over both corners against the rows of section 3.

| Figure | Limit | Worst | Where |
|---|---|---|---|
| trimmed TC | at most 60 ppm/C (stretch 35) | 32.8 ppm/C | slow_cold |
| trim span up | at least 60 mV | 68.6 mV | fast_hot |
| trim span down | at least 60 mV | 72.8 mV | fast_hot |
| least step | at least 3 mV | 3.84 mV | fast_hot |
| largest step | at most 6 mV | 5.83 mV | fast_hot |
| trim error | at most 5 mV | 2.60 mV | fast_hot |

The maximum trimmed TC that Ductrim gives is 32.8 ppm/C, from this run,
because CI's 20 samples do not reach the tail. The largest step of 5.83 mV
lies closest to its limit. The trimmed code spans 10 to 22 at fast_hot and
8 to 19 at slow_cold between its 1 % and 99 % points.

## 7. Not built

These items are open, and each stands in `signoff/pending`:

- the supply current during a 1 ms en ramp at two crossing corners, 73.4 uA
  at ss, -40 C and 3.6 V and 65.2 uA at typical transistors with fast
  passives, above the 60 uA that the locked corners hold,
- the specification's script of the project's own for the wide-line spacing
  of Metal1 to TopMetal2. signoff's drc runs the kit's full deck, which holds
  these rules, and the project writes no copy of a check that signoff makes.
  The script for LU.b is built (section 2).

Ductrim has no logic. Its trim bits are pins driven from outside, so no logic
bench or flow is built.

Second-order curvature correction with a two-temperature trim is later work
beyond this specification, so it has no row in `signoff/pending`.
