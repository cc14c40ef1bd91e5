# ----------------------------------------------------------------------------
# bench.py: command benches of the whole reference
# ----------------------------------------------------------------------------
"""Each bench below is one measurement on the whole reference, run through
ductrim.runner at signoff's corner and sample, or by hand at the typical
corner:

    python3 -m ductrim.bench codes|trim|target|psrr|loop|loop_loaded|amp|amp_alone [--write]
"""
import argparse
import sys
import tomllib

import numpy as np

from . import measure, spice, trim
from .runner import (EDGE_WINDOW_V, NOMINAL_CODE, STATE_TIME, WINDOW_V, BenchError, Circuit, Oscillating, Runner,
                     check_alive, check_codes_alive, echoed, read_columns, report)

TARGET_FILE   = spice.ROOT / "target" / "production_target.toml"
LOOP_CODES    = (0, 16, 31)
CODE_TEMPS    = (22.5, 27.0, 32.5, 42.5, 52.5)
TEMPERATURES  = tuple(sorted({*range(-40, 121, 10), 125, 27.0, 42.5}))


# ----------------------------------------------------------------------------
# circuits
# ----------------------------------------------------------------------------
TOP = Circuit("""\
Vsupply  supply  0      SUPPLY
Rsupply  supply  vdd    10
Ren      en      vdd    10k
X1       vdd 0 vref en trim0 trim1 trim2 trim3 trim4  ductrim
Cload    vref    0      5p
""", ("vref",))

OPEN_AMPLIFIER = Circuit("""\
Vsupply   supply   0      SUPPLY
Rsupply   supply   vdd    10
Xcore     vdd 0 vref va vb sense trim0 trim1 trim2 trim3 trim4  bgr_core
Ren       en       vdd    10k
Vprobe    va       inp    0
Xamp      vdd 0 inp vb vref en hold                             bgr_amp
Xstartup  vdd 0 vref sense va en hold                           bgr_startup
Cwvref    vref     0      50f
Cwva      va       0      20f
Cwhold    hold     0      20f
Cwen      en       0      30f
Cload     vref     0      5p
""", ("vref",))

# bgr_amp alone. out drives the core's equivalent at 1.2 V (typical corner,
# 7.55 uA and 11.3 uA/V, so 88.5 kOhm from 0.532 V) and the 5 pF. inn follows
# 0.6 x out through a 1 GH choke into 1 F, so the loop holds out at 1.2 V in DC
# and is open above 10 uHz. The power-up closes the loop through 1 Ohm and
# lifts out with a current pulse, because the amplifier biases itself from out.
AMP_ALONE = Circuit("""\
Vsupply  supply  0      SUPPLY
Rsupply  supply  vdd    10
Ren      en      vdd    10k
Vinp     inp     0      dc 0.72 ac 1
Efeed    feed    0      out 0  0.6
Lfeed    feed    inn    1G
Cfeed    inn     0      1
Vcore    core    0      0.532
Rcore    out     core   88.5k
Cload    out     0      5p
Xamp     vdd 0 inp inn out en right  bgr_amp
""", ("out",))
AMP_ALONE_START = Circuit(AMP_ALONE.body
                          .replace("Lfeed    feed    inn    1G", "Rfeed    feed    inn    1")
                          .replace("Cfeed    inn     0      1", "Ikick    0       out    pwl(0 0 10u 0 20u 10u 50u 10u 60u 0)"),
                          ("out",))
AMP_ALONE_AT = 0.1

# A small load step drawn from vref with 100 ns edges, the 5 pF kept.
LOAD_STEP = Circuit(TOP.body + """\
Iload    vref    0      pulse(0 LOAD_CURRENT LOAD_AT 100n 100n 1 2)
""", ("vref",))
LOAD_CURRENT = 2e-6
LOAD_AT      = 10e-6
LOAD_END     = 60e-6

LOADED_CURRENT = 10e-6
LOADED_FROM    = 60e-6
LOADED_RAMP    = 50e-6

# Tian's probe sits in series between bgr_amp out and vref, so the amplifier
# keeps its load. Its voltage and current injections run as two AC analyses of
# one copy, because a second copy on the same supply, en and trim nodes feeds
# its own injection back into the first (doc/failures.rst, note 50).
TIAN = Circuit("""\
Vsupply   supply   0      SUPPLY
Rsupply   supply   vdd    10
Ren       en       vdd    10k
Cwen      en       0      30f
Xcore     vdd 0 vref va vb sense trim0 trim1 trim2 trim3 trim4  bgr_core
Xamp      vdd 0 va vb out en hold                              bgr_amp
Xstartup  vdd 0 vref sense va en hold                          bgr_startup
Cwva      va       0      20f
Cwhold    hold     0      20f
Vprobe    out      vref   dc 0 ac 1
Iprobe    0        vref   dc 0 ac 0
Cwvref    vref     0      50f
Cload     vref     0      5p
""", ("vref",))
LOOP_SWEEP   = "dec 40 0.1 100meg"
SAME_POINT_V = 1e-6


# ----------------------------------------------------------------------------
# settled sweeps
# ----------------------------------------------------------------------------
def code_sweep(runner, temperature, name):
    """VREF at every code at one temperature."""
    codes = list(range(trim.CODE_MIN, trim.CODE_MAX + 1))
    found = runner.settle(name, TOP, codes, [temperature])
    return {code: found[temperature, code]["vref"] for code in codes}


def temperature_sweeps(runner, codes, name):
    """VREF against temperature at each code, over the whole range."""
    found = runner.settle(name, TOP, list(codes), TEMPERATURES)
    return {code: trim.Sweep.of(TEMPERATURES, [found[t, code]["vref"] for t in TEMPERATURES]) for code in codes}


def committed_target():
    try:
        with open(TARGET_FILE, "rb") as handle:
            table = tomllib.load(handle)
        return float(table["target"]["vref_v"]), float(table["target"]["code"])
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the production target {TARGET_FILE}: {error}") from error


# ----------------------------------------------------------------------------
# benches
# ----------------------------------------------------------------------------
def codes_bench(runner):
    codes = list(range(trim.CODE_MIN, trim.CODE_MAX + 1))
    found = runner.settle("codes", TOP, codes, CODE_TEMPS)
    vref = np.array([found[trim.ROOM_C, code]["vref"] for code in codes])
    check_alive(vref[NOMINAL_CODE], f"code {NOMINAL_CODE}, 27 C")
    tc = np.array([trim.code_tc(trim.Sweep.of(CODE_TEMPS, [found[t, code]["vref"] for t in CODE_TEMPS]))
                   for code in codes])
    return {
        "vref_v":           vref[NOMINAL_CODE],
        "vref_step_min_mv": float(np.min(np.diff(vref))) * 1e3,
        "tc_step_min_ppm":  float(np.min(np.diff(tc))),
        "tc_code0_ppm":     tc[0],
        "tc_code31_ppm":    tc[-1],
    }


def trim_bench(runner):
    goal, _ = committed_target()
    room = code_sweep(runner, trim.ROOM_C, "room")
    check_alive(room[NOMINAL_CODE], f"code {NOMINAL_CODE}, 27 C")
    steps = np.diff([room[code] for code in sorted(room)])
    code, error = trim.nearest_code(room, goal)
    sweep = temperature_sweeps(runner, [code], "trimmed")[code]
    trim.write_sweeps(runner.folder / "trimmed.csv", {code: sweep})
    check_alive(sweep.value_at(trim.ROOM_C), f"trimmed code {code}, 27 C")
    return {
        "vref_v":       room[NOMINAL_CODE],
        "span_up_mv":   (room[trim.CODE_MAX] - room[NOMINAL_CODE]) * 1e3,
        "span_down_mv": (room[NOMINAL_CODE] - room[trim.CODE_MIN]) * 1e3,
        "step_min_mv":  float(steps.min()) * 1e3,
        "step_max_mv":  float(steps.max()) * 1e3,
        "trim_code":    code,
        "err_mv":       abs(error) * 1e3,
        "tc_ppm":       trim.box_tc(sweep),
    }


def extreme_sweeps(runner):
    sweeps = temperature_sweeps(runner, (trim.CODE_MIN, trim.CODE_MAX), "extremes")
    trim.write_sweeps(runner.folder / "extremes.csv", sweeps)
    return sweeps


def target_bench(runner):
    found = trim.target(extreme_sweeps(runner))
    check_alive(found.vref_v, "the production target")
    goal, code = committed_target()
    return {
        "vref_v":           found.vref_v,
        "code":             found.code,
        "committed_vref_v": goal,
        "committed_code":   code,
        "shift_mv":         abs(found.vref_v - goal) * 1e3,
    }


def psrr_bench(runner):
    rejection_dc, rejection_100k, figures = [], [], {}
    for code in LOOP_CODES:
        name = f"psrr_{code}"
        control = ["op", 'echo "vref_op = $&v(vref)"', "ac dec 20 1 1meg", f"wrdata {name}.txt v(vref)"]
        log = runner.simulate(name, TOP, control, code, outputs=[f"{name}.txt"], supply="dc {vdd} ac 1")
        figures[f"vref_v_code{code}"] = echoed(log, "vref_op")
        table = read_columns(runner.folder / f"{name}.txt", 3)
        response = table[:, 1] + 1j * table[:, 2]
        rejection_dc.append(-measure.gain_db_at(table[:, 0], response, 1.0))
        rejection_100k.append(-measure.gain_db_at(table[:, 0], response, 1e5))
    check_codes_alive({code: figures[f"vref_v_code{code}"] for code in LOOP_CODES}, "the corner's temperature")
    figures["dc_db"] = measure.worst(rejection_dc)
    figures["f100k_db"] = measure.worst(rejection_100k)
    return figures


def loop_bench(runner):
    """Phase margin, DC gain and load-step ringing, worst of LOOP_CODES.

    A closed loop whose power-up ends in a sustained oscillation has no
    operating point for the AC analysis and no phase margin, so its margin is
    printed as 0 with the swing of VREF, and no other figure is given.
    """
    return loop_figures(runner, "loop", TIAN, TIAN, ringing=True)


def loop_loaded_bench(runner):
    """Phase margin and DC gain as loop_bench, with LOADED_CURRENT drawn from vref."""
    return loop_figures(runner, "loop_loaded", loaded_tian(LOADED_CURRENT, power_up=False),
                        loaded_tian(LOADED_CURRENT, power_up=True), ringing=False)


def loaded_tian(current, power_up):
    """TIAN with a DC load on vref.

    In the power-up the load ramps in after the supply. A load present from
    the start drives vref below vss, and a fast step can leave the reference in
    a degenerate low state that the load bench judges, not this one.
    """
    if power_up:
        value = f"pwl(0 0 {LOADED_FROM:g} 0 {LOADED_FROM + LOADED_RAMP:g} {current:g})"
    else:
        value = f"dc {current:g}"
    return Circuit(TIAN.body + f"Iload     vref     0      {value}\n", TIAN.probes)


def tian_response(runner, name, circuit, code, power_up=None):
    """VREF at the operating point, the frequency axis and the loop gain at one code.

    The voltage injection runs first and the current injection after it. Each
    takes its operating point from the same nodeset, and both must give the
    same VREF.
    """
    voltage_file, current_file = f"{name}_voltage.txt", f"{name}_current.txt"
    control = ["op", 'echo "vref_op = $&v(vref)"', f"ac {LOOP_SWEEP}", f"wrdata {voltage_file} v(out) v(vref)",
               "alter vprobe acmag=0", "alter iprobe acmag=1",
               "op", 'echo "vref_op_current = $&v(vref)"', f"ac {LOOP_SWEEP}", f"wrdata {current_file} i(vprobe)"]
    log = runner.simulate(name, circuit, control, code, outputs=[voltage_file, current_file], power_up=power_up)
    vref, again = echoed(log, "vref_op"), echoed(log, "vref_op_current")
    if abs(again - vref) > SAME_POINT_V:
        raise BenchError(f"{name}: VREF {vref:.6f} V under voltage injection and {again:.6f} V under current "
                         "injection, so the two runs do not share an operating point")
    voltage = read_columns(runner.folder / voltage_file, 6)
    current = read_columns(runner.folder / current_file, 3)
    if voltage.shape[0] != current.shape[0] or np.any(voltage[:, 0] != current[:, 0]):
        raise BenchError(f"{name}: the two injection runs have different frequency points")
    loop_gain = measure.tian_loop_gain(voltage[:, 1] + 1j * voltage[:, 2], voltage[:, 4] + 1j * voltage[:, 5],
                                       current[:, 1] + 1j * current[:, 2])
    return vref, voltage[:, 0], loop_gain


def loop_figures(runner, bench, circuit, power_up, ringing):
    margins, gains, rings, figures, vref = [], [], [], {}, {}
    for code in LOOP_CODES:
        try:
            vref[code], frequency, loop_gain = tian_response(runner, f"{bench}_{code}", circuit, code, power_up)
        except Oscillating as error:
            print(f"{bench}: {error}", file=sys.stderr)
            return {f"swing_mv_code{code}": error.swing_v * 1e3, "pm_deg": 0.0}
        crossover, margin = measure.phase_margin(frequency, loop_gain)
        figures[f"pm_deg_code{code}"] = margin
        figures[f"crossover_khz_code{code}"] = crossover / 1e3
        figures[f"dc_phase_deg_code{code}"] = float(np.degrees(np.angle(loop_gain[0])))
        margins.append(margin)
        gains.append(measure.gain_db_at(frequency, loop_gain, frequency[0]))
        if ringing:
            rings.append(load_step_ringing(runner, code))
            figures[f"overshoot_pct_code{code}"] = rings[-1]
    check_codes_alive(vref, "the corner's temperature")
    figures["pm_deg"] = measure.worst(margins)
    figures["dc_gain_db"] = measure.worst(gains)
    if ringing:
        figures["overshoot_pct"] = measure.worst(rings, lowest=False)
    return figures


def load_step_ringing(runner, code):
    """Ring of VREF after a load step of LOAD_CURRENT, in percent of its first dip.

    The step follows the power-up in the same transient, because the operating
    point that a separate transient needs fails at random on this loop.
    """
    name = f"step_{code}"
    step_at = STATE_TIME + LOAD_AT
    circuit = Circuit(LOAD_STEP.body.replace("LOAD_CURRENT", f"{LOAD_CURRENT:g}")
                      .replace("LOAD_AT", f"{step_at:g}"), LOAD_STEP.probes)
    (runner.folder / f"{name}.txt").unlink(missing_ok=True)
    control = [f"tran 20n {STATE_TIME + LOAD_END:g} 0 0.1u", f"wrdata {name}.txt v(vref)"]
    deck = runner.deck(name, circuit, control, code, "pwl(0 0 10u {vdd})")
    spice.run(deck, runner.folder, name)
    table = read_columns(runner.folder / f"{name}.txt", 2)
    table = table[table[:, 0] >= STATE_TIME]
    low, high = WINDOW_V if code == NOMINAL_CODE else EDGE_WINDOW_V
    if not low <= table[-1, 1] <= high:
        raise BenchError(f"VREF {table[-1, 1]:.4f} V at code {code} after the load step lies outside "
                         f"{low} to {high} V, so no figure is given")
    return round(measure.ringing_pct(table[:, 0], table[:, 1], step_at), 3)


def amp_bench(runner):
    """Amplifier offset at VREF: the closed loop's v(va) - v(vb) times the offset gain.

    The offset gain is taken in the same run by stepping Vprobe, in series with
    the non-inverting input and 0 V otherwise, by 1 mV.
    """
    probes = ("vref", "va", "vb")
    plain = runner.settle("amp", OPEN_AMPLIFIER, [NOMINAL_CODE], [None], probes)[None, NOMINAL_CODE]
    stepped = runner.settle("amp_stepped", OPEN_AMPLIFIER, [NOMINAL_CODE], [None], probes,
                            alters=["alter vprobe dc = 1m"])[None, NOMINAL_CODE]
    check_alive(plain["vref"], f"code {NOMINAL_CODE}")
    offset_gain = (stepped["vref"] - plain["vref"]) / 1e-3
    input_offset = plain["va"] - plain["vb"]
    return {
        "vref_v":          plain["vref"],
        "offset_gain":     offset_gain,
        "input_offset_mv": input_offset * 1e3,
        "vref_offset_mv":  input_offset * offset_gain * 1e3,
    }


def amp_alone_bench(runner):
    """DC gain and input offset of bgr_amp alone, in the fixture AMP_ALONE."""
    control = ["op", 'echo "out_op = $&v(out)"', "let offset_mv = (v(inp) - v(inn)) * 1e3",
               'echo "input_offset_mv = $&offset_mv"',
               "ac dec 10 0.01 10", f"meas ac gain_db find vdb(out) at={AMP_ALONE_AT:g}"]
    log = runner.simulate("amp_alone", AMP_ALONE, control, NOMINAL_CODE, power_up=AMP_ALONE_START)
    out = echoed(log, "out_op")
    check_alive(out, "the fixture's operating point")
    return {
        "out_v":           out,
        "input_offset_mv": echoed(log, "input_offset_mv"),
        "dc_gain_db":      echoed(log, "gain_db"),
    }


def write_target(runner):
    found = trim.target(extreme_sweeps(runner))
    check_alive(found.vref_v, "the production target")
    TARGET_FILE.parent.mkdir(exist_ok=True)
    TARGET_FILE.write_text(
        "# Production trim target. Generated by `make target` (python3 -m ductrim.bench target --write)\n"
        f"# from the {runner.source}. Do not edit by hand.\n"
        "[target]\n"
        f"vref_v     = {found.vref_v:.6f}   # VREF at 27 C at the zero-slope code, V\n"
        f"code       = {found.code:.3f}   # fractional code with zero slope at {found.middle_c} C\n"
        f"slope_low  = {found.slope_low * 1e6:.3f}   # slope at code {trim.CODE_MIN}, uV/C\n"
        f"slope_high = {found.slope_high * 1e6:.3f}   # slope at code {trim.CODE_MAX}, uV/C\n"
        'netlist    = "extracted bgr_core, bgr_amp and bgr_startup"\n'
    )
    return {"vref_v": found.vref_v, "code": found.code}


BENCHES = {"codes": codes_bench, "trim": trim_bench, "target": target_bench,
           "psrr": psrr_bench, "loop": loop_bench, "loop_loaded": loop_loaded_bench, "amp": amp_bench,
           "amp_alone": amp_alone_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ductrim.bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--write", action="store_true", help="target only: rewrite the committed production target")
    arguments = parser.parse_args(argv)
    if arguments.write and arguments.bench != "target":
        parser.error("--write goes with the target bench only")
    if arguments.write:
        return report("target", lambda: write_target(Runner("target")))
    return report(arguments.bench, lambda: BENCHES[arguments.bench](Runner(arguments.bench)))


if __name__ == "__main__":
    sys.exit(main())
