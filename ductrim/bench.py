# ----------------------------------------------------------------------------
# bench.py: command benches of the whole reference
# ----------------------------------------------------------------------------
"""Under signoff each bench includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and
runs in $SIGNOFF_DIR. Run by hand it takes the typical corner, no mismatch,
and the cells of this tree.

    python3 -m ductrim.bench codes|trim|target|psrr|loop|amp [--write]

Every DC and AC run starts from a transient power-up. Newton, gmin and source
stepping do not find this self-biased loop from scratch, and the transient
operating point of ngspice fails at random, so the node voltages at the end of
a power-up are handed to the analysis as .nodeset, and Newton then tracks each
sweep from that point.
"""
import argparse
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, spice, trim

CELLS        = ["bgr_core", "bgr_amp", "bgr_startup"]
TARGET_FILE  = spice.ROOT / "target" / "production_target.toml"
WINDOW_V     = (1.10, 1.30)
NOMINAL_CODE = 16
LOOP_CODES   = (0, 16, 31)
SWEEP_STEP   = 2.5
SPLIT_C      = 27.5
CODE_TEMPS   = (22.5, 27.0, 32.5, 37.5, 42.5, 47.5, 52.5)
STATE_TIME   = 400e-6
OPTIONS      = ".option method=gear reltol=1e-4 rshunt=1e15 itl2=200"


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


def gray(index):
    return index ^ (index >> 1)


def trim_drive(index):
    """Trim pins from VDD-level drivers through 10 kOhm, decoded from one sweep source.

    The source steps through the codes in Gray order, so that each step of a DC
    sweep flips one bypass gate. Newton lost track at steps such as 16 to 15,
    where all five gates flip at once.
    """
    lines = [f"Vcode codeval 0 {index}"]
    for bit in range(5):
        binary = [f"(floor((v(codeval) + 0.5) / {2 ** place}) - 2 * floor((v(codeval) + 0.5) / {2 ** (place + 1)}))"
                  for place in (bit, bit + 1)]
        lines.append(f"Bcode{bit} code{bit} 0 V = {{vdd}} * abs({binary[0]} - {binary[1]})")
        lines.append(f"Rcode{bit} code{bit} trim{bit} 10k")
    return "\n".join(lines) + "\n"


INDEX_OF = {gray(index): index for index in range(32)}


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
            self.header  = spice.header(spice.corners()["typical"])
            self.netlist = spice.cells_netlist(CELLS)
            self.folder  = spice.ROOT / "build" / "work" / bench
            self.source  = "typical corner, no mismatch"
        self.folder.mkdir(parents=True, exist_ok=True)

    def deck(self, title, circuit, control, index, supply, nodeset=None, options=OPTIONS):
        return "\n".join([
            f"* ductrim {title}",
            self.header,
            self.netlist,
            f".include {spice.ROOT / 'cells' / 'ductrim.spice'}",
            options,
            *[f".nodeset v({node})={value:.10g}" for node, value in (nodeset or {}).items()],
            trim_drive(index),
            circuit.body.replace("SUPPLY", supply),
            ".control",
            *control,
            ".endc",
            ".end",
            "",
        ])

    def state(self, circuit, index, temperature):
        """Node voltages at the end of a power-up from a 10 us supply ramp."""
        control = ([f"option temp={temperature}"] if temperature is not None else [])
        control += [f"tran 50u {STATE_TIME} 0 0.5u", "set filetype=ascii", "write state.raw"]
        raw = self.folder / "state.raw"
        raw.unlink(missing_ok=True)
        deck = self.deck("state", circuit, control, index, "pwl(0 0 10u {vdd})", options=OPTIONS + " interp")
        spice.run(deck, self.folder, "state")
        voltages = read_raw_last(raw)
        for node in circuit.probes:
            if voltages.get(node, 0.0) < 0.5:
                raise BenchError(f"the reference did not start at code {gray(index)}, {temperature} C "
                                 f"({node} = {voltages.get(node, 0.0):.3f} V)")
        return voltages

    def simulate(self, title, circuit, control, index, temperature=None, outputs=(), supply="{vdd}"):
        """One analysis from the power-up state at its sweep index and temperature."""
        for name in outputs:
            (self.folder / name).unlink(missing_ok=True)
        nodeset = self.state(circuit, index, temperature)
        prefix = [f"option temp={temperature}"] if temperature is not None else []
        deck = self.deck(title, circuit, ["optran 1 0 0 1u 1u 0", *prefix, *control], index, supply, nodeset)
        log = spice.run(deck, self.folder, title)
        for name in outputs:
            if not (self.folder / name).is_file():
                raise BenchError(f"{title}: ngspice wrote no {name}")
        return log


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


def read_sweep(path):
    table = read_columns(path, 2)
    return trim.Sweep.of(table[:, 0], table[:, 1])


def check_alive(vref, what):
    low, high = WINDOW_V
    if not low <= vref <= high:
        raise BenchError(f"VREF {vref:.4f} V at {what} lies outside {low} to {high} V, so no figure is given")


def echoed(log, name):
    found = spice.figures(log)
    if name not in found:
        raise BenchError(f"ngspice printed no {name}")
    return found[name]


# ----------------------------------------------------------------------------
# DC sweeps
# ----------------------------------------------------------------------------
def code_sweep(setup, temperature, name):
    """VREF at every code at one temperature, stepped in Gray order."""
    last = trim.CODE_MAX
    control = [f"dc vcode {last} {trim.CODE_MIN} -1", f"wrdata {name}.txt v(vref)"]
    setup.simulate(name, TOP, control, last, temperature, [f"{name}.txt"])
    table = read_columns(setup.folder / f"{name}.txt", 2)
    codes = [gray(index) for index in np.rint(table[:, 0]).astype(int).tolist()]
    if sorted(codes) != list(range(trim.CODE_MIN, trim.CODE_MAX + 1)):
        raise BenchError(f"{name}: the code sweep did not cover {trim.CODE_MIN} to {trim.CODE_MAX}")
    return dict(zip(codes, table[:, 1].tolist()))


def temperature_sweep(setup, code, name):
    """VREF against temperature at one code, in two halves from SPLIT_C."""
    control = [f"dc temp {SPLIT_C} {trim.T_MAX_C} {SWEEP_STEP}", f"wrdata {name}_hot.txt v(vref)",
               f"dc temp {SPLIT_C} {trim.T_MIN_C} {-SWEEP_STEP}", f"wrdata {name}_cold.txt v(vref)"]
    setup.simulate(name, TOP, control, INDEX_OF[code], SPLIT_C, [f"{name}_hot.txt", f"{name}_cold.txt"])
    hot  = read_sweep(setup.folder / f"{name}_hot.txt")
    cold = read_sweep(setup.folder / f"{name}_cold.txt")
    if hot.temperature[0] != SPLIT_C or cold.temperature[-1] != SPLIT_C:
        raise BenchError(f"{name}: the two halves do not meet at {SPLIT_C} C")
    if abs(hot.vref[0] - cold.vref[-1]) > 1e-5:
        raise BenchError(f"{name}: the two halves differ by {abs(hot.vref[0] - cold.vref[-1]) * 1e6:.1f} uV")
    if hot.temperature[-1] != trim.T_MAX_C or cold.temperature[0] != trim.T_MIN_C:
        raise BenchError(f"{name}: the sweep did not reach {trim.T_MIN_C} and {trim.T_MAX_C} C")
    return trim.Sweep.of(np.concatenate([cold.temperature, hot.temperature[1:]]),
                         np.concatenate([cold.vref, hot.vref[1:]]))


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
    by_temperature = {temperature: code_sweep(setup, temperature, f"codes_{index}")
                      for index, temperature in enumerate(CODE_TEMPS)}
    codes = list(range(trim.CODE_MIN, trim.CODE_MAX + 1))
    vref = np.array([by_temperature[trim.ROOM_C][code] for code in codes])
    check_alive(vref[NOMINAL_CODE], f"code {NOMINAL_CODE}, 27 C")
    tc = np.array([trim.code_tc(trim.Sweep.of(CODE_TEMPS, [by_temperature[t][code] for t in CODE_TEMPS]))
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
    sweep = temperature_sweep(setup, code, "trimmed")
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
    sweeps = {code: temperature_sweep(setup, code, f"extreme_{code}") for code in (trim.CODE_MIN, trim.CODE_MAX)}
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
        log = setup.simulate(name, TOP, control, INDEX_OF[code], outputs=[f"{name}.txt"], supply="dc {vdd} ac 1")
        vref = echoed(log, "vref_op")
        figures[f"vref_v_code{code}"] = vref
        check_alive(vref, f"code {code}")
        table = read_columns(setup.folder / f"{name}.txt", 3)
        response = table[:, 1] + 1j * table[:, 2]
        rejection_dc.append(-measure.gain_db_at(table[:, 0], response, 1.0))
        rejection_100k.append(-measure.gain_db_at(table[:, 0], response, 1e5))
    figures["dc_db"] = measure.worst(rejection_dc)
    figures["f100k_db"] = measure.worst(rejection_100k)
    return figures


def loop_bench(setup):
    margins, gains, figures = [], [], {}
    for code in LOOP_CODES:
        name = f"loop_{code}"
        control = ["op", 'echo "vref_op = $&v(vref_v)"', "ac dec 40 0.1 100meg",
                   f"wrdata {name}.txt v(out_v) v(vref_v) i(vprobe_i)"]
        log = setup.simulate(name, TIAN, control, INDEX_OF[code], outputs=[f"{name}.txt"])
        vref = echoed(log, "vref_op")
        check_alive(vref, f"code {code}")
        table = read_columns(setup.folder / f"{name}.txt", 9)
        frequency = table[:, 0]
        loop_gain = measure.tian_loop_gain(table[:, 1] + 1j * table[:, 2], table[:, 4] + 1j * table[:, 5],
                                           table[:, 7] + 1j * table[:, 8])
        crossover, margin = measure.phase_margin(frequency, loop_gain)
        figures[f"pm_deg_code{code}"] = margin
        figures[f"crossover_khz_code{code}"] = crossover / 1e3
        margins.append(margin)
        gains.append(measure.gain_db_at(frequency, loop_gain, frequency[0]))
    figures["pm_deg"] = measure.worst(margins)
    figures["dc_gain_db"] = measure.worst(gains)
    return figures


def amp_bench(setup):
    """Amplifier offset at VREF: the closed loop's v(va) - v(vb) times the offset gain.

    The offset gain is taken in the same run by stepping Vprobe, in series with
    the non-inverting input and 0 V otherwise, by 1 mV.
    """
    control = ["op", 'echo "vref_op = $&v(vref)"', "let input_offset = v(va) - v(vb)",
               'echo "input_offset = $&input_offset"', "alter vprobe dc = 1m", "op",
               'echo "vref_stepped = $&v(vref)"']
    log = setup.simulate("amp", OPEN_AMPLIFIER, control, INDEX_OF[NOMINAL_CODE])
    vref = echoed(log, "vref_op")
    check_alive(vref, f"code {NOMINAL_CODE}")
    offset_gain = (echoed(log, "vref_stepped") - vref) / 1e-3
    input_offset = echoed(log, "input_offset")
    return {
        "vref_v":          vref,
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
        f"# from the schematic, {setup.source}. Do not edit by hand.\n"
        "[target]\n"
        f"vref_v     = {found.vref_v:.6f}   # VREF at 27 C at the zero-slope code, V\n"
        f"code       = {found.code:.3f}   # fractional code with zero slope at {found.middle_c} C\n"
        f"slope_low  = {found.slope_low * 1e6:.3f}   # slope at code {trim.CODE_MIN}, uV/C\n"
        f"slope_high = {found.slope_high * 1e6:.3f}   # slope at code {trim.CODE_MAX}, uV/C\n"
        'netlist    = "schematic"\n'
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
    setup = Setup(arguments.bench)
    try:
        found = write_target(setup) if arguments.write else BENCHES[arguments.bench](setup)
    except (BenchError, trim.TrimError, measure.MeasureError, spice.SimulationError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
