# ----------------------------------------------------------------------------
# bench.py: command benches of the whole reference
# ----------------------------------------------------------------------------
"""Under signoff each bench includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and
runs in $SIGNOFF_DIR. Run by hand it takes the typical corner, no mismatch,
the extracted bgr_core of `make layout` and the other cells of this tree.

    python3 -m ductrim.bench codes|trim|target|psrr|loop|amp [--write]

Settled DC values come from transient power-ups, because Newton does not find
this self-biased loop from scratch, the transient operating point of ngspice
fails at random, and DC sweeps drift by up to 0.5 mV within their tolerance.
The AC benches hand the node voltages at the end of a power-up to the
operating point as .nodeset.
"""
import argparse
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, spice, trim

CELLS         = ["bgr_core", "bgr_amp", "bgr_startup"]
TARGET_FILE   = spice.ROOT / "target" / "production_target.toml"
EXTRACTED     = spice.ROOT / "build" / "extracted" / "bgr_core.selft0.spice"
WINDOW_V      = (1.10, 1.30)
EDGE_WINDOW_V = (1.00, 1.40)
NOMINAL_CODE  = 16
LOOP_CODES    = (0, 16, 31)
CODE_TEMPS    = (22.5, 27.0, 32.5, 42.5, 52.5)
TEMPERATURES  = tuple(sorted({*range(-40, 121, 10), 125, 27.0, 42.5}))
STATE_TIME    = 200e-6
DWELL         = 60e-6
SAMPLE_STEP   = 10e-6
SETTLED_V     = 10e-6

# A few mismatch samples stop on "timestep too small" early in the power-up at
# a 1 us step limit, and run through at 0.2 us, so that is the second try.
# One sample of the extracted core at fast_hot stopped at both, 2 us into the
# supply ramp, so the third try ramps the supply over 40 us instead of 10 us.
# The power-up before an AC bench takes the same tries, since a loop bench at
# slow_cold stopped 3 us into its ramp after a change that left the margin as
# it was.
TRIES         = (("1u", "10u"), ("0.2u", "10u"), ("0.2u", "40u"))
OPTIONS       = ".option method=gear reltol=1e-4 rshunt=1e15"


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# circuits
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Circuit:
    """Netlist around the cells; SUPPLY stands for the supply's source value."""
    body:   str
    probes: tuple


TOP = Circuit("""\
Vsupply  supply  0      SUPPLY
Rsupply  supply  vdd    10
X1       vdd 0 vref trim0 trim1 trim2 trim3 trim4  ductrim
Cload    vref    0      5p
""", ("vref",))

OPEN_AMPLIFIER = Circuit("""\
Vsupply   supply   0      SUPPLY
Rsupply   supply   vdd    10
Xcore     vdd 0 vref va vb sense trim0 trim1 trim2 trim3 trim4  bgr_core
Vprobe    va       inp    0
Xamp      vdd 0 inp vb vref                                     bgr_amp
Xstartup  vdd 0 vref sense                                      bgr_startup
Cwvref    vref     0      50f
Cload     vref     0      5p
""", ("vref",))

# A small load step drawn from vref with 100 ns edges, the 5 pF kept.
LOAD_STEP = Circuit(TOP.body + """\
Iload    vref    0      pulse(0 LOAD_CURRENT LOAD_AT 100n 100n 1 2)
""", ("vref",))
LOAD_CURRENT = 2e-6
LOAD_AT      = 10e-6
LOAD_END     = 60e-6

# Two copies of the reference, one for each injection of Tian's probe, which
# sits in series between bgr_amp out and vref so the amplifier keeps its load.
TIAN = Circuit("""\
Vsupply   supply   0      SUPPLY
Rsupply   supply   vdd    10
Xcore_v   vdd 0 vref_v va_v vb_v sense_v trim0 trim1 trim2 trim3 trim4  bgr_core
Xamp_v    vdd 0 va_v vb_v out_v                                         bgr_amp
Xstart_v  vdd 0 vref_v sense_v                                          bgr_startup
Vprobe_v  out_v    vref_v  dc 0 ac 1
Iprobe_v  0        vref_v  dc 0 ac 0
Cwvref_v  vref_v   0       50f
Cload_v   vref_v   0       5p
Xcore_i   vdd 0 vref_i va_i vb_i sense_i trim0 trim1 trim2 trim3 trim4  bgr_core
Xamp_i    vdd 0 va_i vb_i out_i                                         bgr_amp
Xstart_i  vdd 0 vref_i sense_i                                          bgr_startup
Vprobe_i  out_i    vref_i  dc 0 ac 0
Iprobe_i  0        vref_i  dc 0 ac 1
Cwvref_i  vref_i   0       50f
Cload_i   vref_i   0       5p
""", ("vref_v", "vref_i"))


def trim_drive(code):
    """Trim pins through 10 kOhm from VDD-level drivers held at one code."""
    lines = []
    for bit in range(5):
        lines.append(f"Vcode{bit} code{bit} 0 {'{vdd}' if code >> bit & 1 else '0'}")
        lines.append(f"Rcode{bit} code{bit} trim{bit} 10k")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------
class Setup:
    """Header, netlist, folder and supply of one run, from signoff or by hand."""

    def __init__(self, bench):
        if "SIGNOFF_HEADER" in os.environ:
            self.header  = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.folder  = Path(os.environ["SIGNOFF_DIR"])
            self.source  = f"{os.environ['SIGNOFF_CORNER']}, seed {os.environ.get('SIGNOFF_SEED', 'none')}"
        else:
            if not EXTRACTED.is_file():
                raise BenchError(f"{EXTRACTED} is missing: run `make layout` first")
            self.header  = spice.header(spice.corners()["typical"])
            self.netlist = f".include {EXTRACTED}\n" + spice.cells_netlist(["bgr_amp", "bgr_startup"])
            self.folder  = spice.ROOT / "build" / "work" / bench
            self.source  = "typical corner, no mismatch, extracted bgr_core"
        self.folder.mkdir(parents=True, exist_ok=True)

    def deck(self, title, circuit, control, code, supply, nodeset=None, options=OPTIONS, drive=None):
        return "\n".join([
            f"* ductrim {title}",
            self.header,
            self.netlist,
            f".include {spice.ROOT / 'cells' / 'ductrim.spice'}",
            options,
            *[f".nodeset v({node})={value:.10g}" for node, value in (nodeset or {}).items()],
            drive or trim_drive(code),
            circuit.body.replace("SUPPLY", supply),
            ".control",
            *control,
            ".endc",
            ".end",
            "",
        ])

    def power_up(self, title, deck_of):
        """Runs deck_of(step, ramp) at each of TRIES until one runs through."""
        for step, ramp in TRIES:
            try:
                return spice.run(deck_of(step, ramp), self.folder, title)
            except spice.SimulationError as error:
                if "Timestep too small" not in str(error) or (step, ramp) == TRIES[-1]:
                    raise

    def state(self, circuit, code, temperature):
        """Node voltages at the end of a power-up."""
        prefix = [f"option temp={temperature}"] if temperature is not None else []
        raw = self.folder / "state.raw"
        raw.unlink(missing_ok=True)
        self.power_up("state", lambda step, ramp: self.deck(
            "state", circuit, [*prefix, f"tran 50u {STATE_TIME} 0 {step}", "set filetype=ascii", "write state.raw"],
            code, f"pwl(0 0 {ramp} {{vdd}})", options=OPTIONS + " interp"))
        voltages = read_raw_last(raw)
        for node in circuit.probes:
            if voltages.get(node, 0.0) < 0.5:
                raise BenchError(f"the reference did not start at code {code}, {temperature} C "
                                 f"({node} = {voltages.get(node, 0.0):.3f} V)")
        return voltages

    def simulate(self, title, circuit, control, code, temperature=None, outputs=(), supply="{vdd}"):
        """One analysis from the power-up state at its code and temperature."""
        for name in outputs:
            (self.folder / name).unlink(missing_ok=True)
        nodeset = self.state(circuit, code, temperature)
        prefix = [f"option temp={temperature}"] if temperature is not None else []
        deck = self.deck(title, circuit, ["optran 1 0 0 1u 1u 0", *prefix, *control], code, supply, nodeset)
        log = spice.run(deck, self.folder, title)
        for name in outputs:
            if not (self.folder / name).is_file():
                raise BenchError(f"{title}: ngspice wrote no {name}")
        return log

    def settle(self, title, circuit, codes, temperatures, probes=("vref",), alters=()):
        """Settled node voltages at each code and temperature, from transients.

        Each temperature gets one power-up, held STATE_TIME at the first code,
        and then DWELL at each further code. Values are read at the end of each
        hold and must have moved less than SETTLED_V over the SAMPLE_STEP before.
        """
        ends = [STATE_TIME + DWELL * index for index in range(len(codes))]

        def deck_of(step, ramp):
            control = []
            for index, temperature in enumerate(temperatures):
                (self.folder / f"{title}_{index}.txt").unlink(missing_ok=True)
                control += [f"option temp={temperature}"] if temperature is not None else []
                control += [*alters, f"tran {SAMPLE_STEP} {ends[-1]} 0 {step}",
                            f"wrdata {title}_{index}.txt " + " ".join(f"v({probe})" for probe in probes)]
            return self.deck(title, circuit, control, 0, f"pwl(0 0 {ramp} {{vdd}})", options=OPTIONS + " interp",
                             drive=code_schedule(codes, ends, ramp))

        self.power_up(title, deck_of)
        found = {}
        for index, temperature in enumerate(temperatures):
            table = read_columns(self.folder / f"{title}_{index}.txt", 2 * len(probes))
            time = table[:, 0]
            for code, end in zip(codes, ends):
                rows = [int(np.argmin(np.abs(time - moment))) for moment in (end - SAMPLE_STEP, end)]
                if any(abs(time[row] - moment) > 1e-9 for row, moment in zip(rows, (end - SAMPLE_STEP, end))):
                    raise BenchError(f"{title}: no sample at {end * 1e6:.0f} us")
                before, after = table[rows[0], 1::2], table[rows[1], 1::2]
                if abs(after[0] - before[0]) > SETTLED_V:
                    raise BenchError(f"{title}: {probes[0]} still moves {abs(after[0] - before[0]) * 1e6:.1f} uV "
                                     f"in {SAMPLE_STEP * 1e6:.0f} us at code {code}, {temperature} C")
                found[temperature, code] = dict(zip(probes, after.tolist()))
        return found


def code_schedule(codes, ends, ramp="10u"):
    """Trim pins through 10 kOhm from VDD-level PWL drivers that step through the codes."""
    lines = []
    for bit in range(5):
        levels = ["{vdd}" if code >> bit & 1 else "0" for code in codes]
        points = ["0 0", f"{ramp} {levels[0]}"]
        for end, before, after in zip(ends, levels, levels[1:]):
            points += [f"{end + 1e-6:.7g} {before}", f"{end + 1.2e-6:.7g} {after}"]
        lines.append(f"Vcode{bit} code{bit} 0 pwl({' '.join(points)})")
        lines.append(f"Rcode{bit} code{bit} trim{bit} 10k")
    return "\n".join(lines) + "\n"


def read_raw_last(path):
    """Node voltages at the last point of an ASCII rawfile; device-internal nodes are left out."""
    try:
        lines = path.read_text().splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1:3] for index in range(count)]
        values_at = lines.index("Values:") + 1
        values = [line.split()[-1] for line in lines[values_at:] if line.strip()]
        last = [float(value) for value in values[-count:]]
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"cannot read the power-up state {path}: {error}") from error
    if not values or len(values) % count:
        raise BenchError(f"{path}: a point is cut short")
    return {name[2:-1]: value for (name, kind), value in zip(names, last)
            if kind == "voltage" and name.startswith("v(") and "#" not in name}


def read_columns(path, columns):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if table.shape[1] != columns or table.shape[0] < 2:
        raise BenchError(f"{path}: expected {columns} columns, got shape {table.shape}")
    return table


def check_alive(vref, what):
    low, high = WINDOW_V
    if not low <= vref <= high:
        raise BenchError(f"VREF {vref:.4f} V at {what} lies outside {low} to {high} V, so no figure is given")


def check_codes_alive(vref_by_code, what):
    """Code 16 inside WINDOW_V; the end codes inside EDGE_WINDOW_V and on either side of it.

    At 125 C code 0 sits near 1.09 V in a working reference, because its TC is
    about -250 ppm/C, so the end codes get the window widened by the trim span.
    """
    check_alive(vref_by_code[NOMINAL_CODE], f"code {NOMINAL_CODE}, {what}")
    low, high = EDGE_WINDOW_V
    for code, vref in vref_by_code.items():
        if not low <= vref <= high:
            raise BenchError(f"VREF {vref:.4f} V at code {code}, {what}, lies outside {low} to {high} V, "
                             "so no figure is given")
    ordered = [vref_by_code[code] for code in sorted(vref_by_code)]
    if any(later <= earlier for earlier, later in zip(ordered, ordered[1:])):
        raise BenchError(f"VREF does not rise with code at {what}, so no figure is given")


def echoed(log, name):
    found = spice.figures(log)
    if name not in found:
        raise BenchError(f"ngspice printed no {name}")
    return found[name]


# ----------------------------------------------------------------------------
# settled sweeps
# ----------------------------------------------------------------------------
def code_sweep(setup, temperature, name):
    """VREF at every code at one temperature."""
    codes = list(range(trim.CODE_MIN, trim.CODE_MAX + 1))
    found = setup.settle(name, TOP, codes, [temperature])
    return {code: found[temperature, code]["vref"] for code in codes}


def temperature_sweeps(setup, codes, name):
    """VREF against temperature at each code, over the whole range."""
    found = setup.settle(name, TOP, list(codes), TEMPERATURES)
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
def codes_bench(setup):
    codes = list(range(trim.CODE_MIN, trim.CODE_MAX + 1))
    found = setup.settle("codes", TOP, codes, CODE_TEMPS)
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


def trim_bench(setup):
    goal, _ = committed_target()
    room = code_sweep(setup, trim.ROOM_C, "room")
    check_alive(room[NOMINAL_CODE], f"code {NOMINAL_CODE}, 27 C")
    steps = np.diff([room[code] for code in sorted(room)])
    code, error = trim.nearest_code(room, goal)
    sweep = temperature_sweeps(setup, [code], "trimmed")[code]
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


def extreme_sweeps(setup):
    sweeps = temperature_sweeps(setup, (trim.CODE_MIN, trim.CODE_MAX), "extremes")
    trim.write_sweeps(setup.folder / "extremes.csv", sweeps)
    return sweeps


def target_bench(setup):
    found = trim.target(extreme_sweeps(setup))
    check_alive(found.vref_v, "the production target")
    goal, _ = committed_target()
    return {
        "vref_v":   found.vref_v,
        "code":     found.code,
        "shift_mv": abs(found.vref_v - goal) * 1e3,
    }


def psrr_bench(setup):
    rejection_dc, rejection_100k, figures = [], [], {}
    for code in LOOP_CODES:
        name = f"psrr_{code}"
        control = ["op", 'echo "vref_op = $&v(vref)"', "ac dec 20 1 1meg", f"wrdata {name}.txt v(vref)"]
        log = setup.simulate(name, TOP, control, code, outputs=[f"{name}.txt"], supply="dc {vdd} ac 1")
        figures[f"vref_v_code{code}"] = echoed(log, "vref_op")
        table = read_columns(setup.folder / f"{name}.txt", 3)
        response = table[:, 1] + 1j * table[:, 2]
        rejection_dc.append(-measure.gain_db_at(table[:, 0], response, 1.0))
        rejection_100k.append(-measure.gain_db_at(table[:, 0], response, 1e5))
    check_codes_alive({code: figures[f"vref_v_code{code}"] for code in LOOP_CODES}, "the corner's temperature")
    figures["dc_db"] = measure.worst(rejection_dc)
    figures["f100k_db"] = measure.worst(rejection_100k)
    return figures


def loop_bench(setup):
    margins, gains, rings, figures, vref = [], [], [], {}, {}
    for code in LOOP_CODES:
        name = f"loop_{code}"
        control = ["op", 'echo "vref_op = $&v(vref_v)"', "ac dec 40 0.1 100meg",
                   f"wrdata {name}.txt v(out_v) v(vref_v) i(vprobe_i)"]
        log = setup.simulate(name, TIAN, control, code, outputs=[f"{name}.txt"])
        vref[code] = echoed(log, "vref_op")
        table = read_columns(setup.folder / f"{name}.txt", 9)
        frequency = table[:, 0]
        loop_gain = measure.tian_loop_gain(table[:, 1] + 1j * table[:, 2], table[:, 4] + 1j * table[:, 5],
                                           table[:, 7] + 1j * table[:, 8])
        crossover, margin = measure.phase_margin(frequency, loop_gain)
        figures[f"pm_deg_code{code}"] = margin
        figures[f"crossover_khz_code{code}"] = crossover / 1e3
        figures[f"dc_phase_deg_code{code}"] = float(np.degrees(np.angle(loop_gain[0])))
        margins.append(margin)
        gains.append(measure.gain_db_at(frequency, loop_gain, frequency[0]))
        rings.append(load_step_ringing(setup, code))
        figures[f"overshoot_pct_code{code}"] = rings[-1]
    check_codes_alive(vref, "the corner's temperature")
    figures["pm_deg"] = measure.worst(margins)
    figures["dc_gain_db"] = measure.worst(gains)
    figures["overshoot_pct"] = measure.worst(rings, lowest=False)
    return figures


def load_step_ringing(setup, code):
    """Ring of VREF after a load step of LOAD_CURRENT, in percent of its first dip.

    The step follows the power-up in the same transient, because the operating
    point that a separate transient needs fails at random on this loop.
    """
    name = f"step_{code}"
    step_at = STATE_TIME + LOAD_AT
    circuit = Circuit(LOAD_STEP.body.replace("LOAD_CURRENT", f"{LOAD_CURRENT:g}")
                      .replace("LOAD_AT", f"{step_at:g}"), LOAD_STEP.probes)
    (setup.folder / f"{name}.txt").unlink(missing_ok=True)
    control = [f"tran 20n {STATE_TIME + LOAD_END:g} 0 0.1u", f"wrdata {name}.txt v(vref)"]
    deck = setup.deck(name, circuit, control, code, "pwl(0 0 10u {vdd})")
    spice.run(deck, setup.folder, name)
    table = read_columns(setup.folder / f"{name}.txt", 2)
    table = table[table[:, 0] >= STATE_TIME]
    low, high = WINDOW_V if code == NOMINAL_CODE else EDGE_WINDOW_V
    if not low <= table[-1, 1] <= high:
        raise BenchError(f"VREF {table[-1, 1]:.4f} V at code {code} after the load step lies outside "
                         f"{low} to {high} V, so no figure is given")
    return round(measure.ringing_pct(table[:, 0], table[:, 1], step_at), 3)


def amp_bench(setup):
    """Amplifier offset at VREF: the closed loop's v(va) - v(vb) times the offset gain.

    The offset gain is taken in the same run by stepping Vprobe, in series with
    the non-inverting input and 0 V otherwise, by 1 mV.
    """
    probes = ("vref", "va", "vb")
    plain = setup.settle("amp", OPEN_AMPLIFIER, [NOMINAL_CODE], [None], probes)[None, NOMINAL_CODE]
    stepped = setup.settle("amp_stepped", OPEN_AMPLIFIER, [NOMINAL_CODE], [None], probes,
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


def write_target(setup):
    found = trim.target(extreme_sweeps(setup))
    check_alive(found.vref_v, "the production target")
    TARGET_FILE.parent.mkdir(exist_ok=True)
    TARGET_FILE.write_text(
        "# Production trim target. Generated by `make target` (python3 -m ductrim.bench target --write)\n"
        f"# from the {setup.source}. Do not edit by hand.\n"
        "[target]\n"
        f"vref_v     = {found.vref_v:.6f}   # VREF at 27 C at the zero-slope code, V\n"
        f"code       = {found.code:.3f}   # fractional code with zero slope at {found.middle_c} C\n"
        f"slope_low  = {found.slope_low * 1e6:.3f}   # slope at code {trim.CODE_MIN}, uV/C\n"
        f"slope_high = {found.slope_high * 1e6:.3f}   # slope at code {trim.CODE_MAX}, uV/C\n"
        'netlist    = "extracted bgr_core"\n'
    )
    return {"vref_v": found.vref_v, "code": found.code}


BENCHES = {"codes": codes_bench, "trim": trim_bench, "target": target_bench,
           "psrr": psrr_bench, "loop": loop_bench, "amp": amp_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ductrim.bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--write", action="store_true", help="target only: rewrite the committed production target")
    arguments = parser.parse_args(argv)
    if arguments.write and arguments.bench != "target":
        parser.error("--write goes with the target bench only")
    try:
        setup = Setup(arguments.bench)
        found = write_target(setup) if arguments.write else BENCHES[arguments.bench](setup)
    except (BenchError, trim.TrimError, measure.MeasureError, spice.SimulationError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
