# ----------------------------------------------------------------------------
# runner.py: ngspice runs of the whole reference and its blocks
# ----------------------------------------------------------------------------
"""Under signoff a run includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works
in $SIGNOFF_DIR. Run by hand it takes a corner of the locked limits (typical
unless named), mismatch only for a given seed, and the extracted blocks of
`make layout`.

Settled DC values come from transient power-ups, because Newton does not find
this self-biased loop from scratch, the transient operating point of ngspice
fails at random, and DC sweeps drift by up to 0.5 mV within their tolerance.
The AC benches hand the node voltages at the end of a power-up to the
operating point as .nodeset.
"""
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import extracted, measure, spice, trim

DRAWN         = tuple(extracted.UNITS)
WINDOW_V      = (1.10, 1.30)
EDGE_WINDOW_V = (1.00, 1.40)
NOMINAL_CODE  = 16
STATE_TIME    = 200e-6
STATE_WINDOW  = 10e-6
STATE_STEP    = 0.5e-6
SWING_V       = 5e-3
SWING_CROSSES = 4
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


class Oscillating(BenchError):
    """The power-up ends swinging about a mean, so there is no operating point to analyse."""

    def __init__(self, message, swing_v):
        super().__init__(message)
        self.swing_v = swing_v


# ----------------------------------------------------------------------------
# circuits
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Circuit:
    """Netlist around the cells; SUPPLY stands for the supply's source value."""
    body:   str
    probes: tuple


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
class Runner:
    """Header, netlist, folder and supply of one run, from signoff or by hand.

    By hand it takes the named corner of the locked ones or of known, a
    mismatch sample when seed is given, and a folder of its own under
    build/work.
    """

    def __init__(self, bench, corner="typical", seed=None, folder=None, known=None):
        if "SIGNOFF_HEADER" in os.environ:
            self.header  = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.folder  = Path(os.environ["SIGNOFF_DIR"])
            self.corner  = os.environ["SIGNOFF_CORNER"]
            self.vdd     = float(os.environ["SIGNOFF_VDD"])
            self.source  = f"{self.corner}, seed {os.environ.get('SIGNOFF_SEED', 'none')}"
        else:
            missing = [str(extracted.output_of(cell)) for cell in DRAWN if not extracted.output_of(cell).is_file()]
            if missing:
                raise BenchError(f"{', '.join(missing)} missing: run `make layout` first")
            known = known or spice.corners()
            if corner not in known:
                raise BenchError(f"no corner {corner!r}; the corners are {', '.join(known)}")
            self.header  = spice.header(known[corner], seed)
            self.netlist = "".join(f".include {extracted.output_of(cell)}\n" for cell in DRAWN)
            self.folder  = Path(folder) if folder else spice.ROOT / "build" / "work" / bench / corner
            self.corner  = corner
            self.vdd     = known[corner].vdd
            self.source  = (f"{corner} corner, " + (f"seed {seed}" if seed is not None else "no mismatch")
                            + ", extracted " + ", ".join(DRAWN))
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

    def block(self, title, body, control, options=OPTIONS):
        """One run of blocks or devices on their own, with the corner's models and cells."""
        deck = "\n".join([f"* ductrim {title}", self.header, self.netlist, options, body,
                          ".control", *control, ".endc", ".end", ""])
        return spice.run(deck, self.folder, title)

    def power_up(self, title, deck_of):
        """Runs deck_of(step, ramp) at each of TRIES until one runs through."""
        for step, ramp in TRIES:
            try:
                return spice.run(deck_of(step, ramp), self.folder, title)
            except spice.SimulationError as error:
                if "Timestep too small" not in str(error) or (step, ramp) == TRIES[-1]:
                    raise

    def state(self, circuit, code, temperature):
        """Node voltages at the end of a power-up, which must neither be dead nor swing.

        The last STATE_WINDOW of the power-up is kept at STATE_STEP, so that a
        closed loop that oscillates is told from one that has settled.
        """
        prefix = [f"option temp={temperature}"] if temperature is not None else []
        raw = self.folder / "state.raw"
        raw.unlink(missing_ok=True)
        window = f"tran {STATE_STEP:g} {STATE_TIME:g} {STATE_TIME - STATE_WINDOW:g}"
        self.power_up("state", lambda step, ramp: self.deck(
            "state", circuit, [*prefix, f"{window} {step}", "set filetype=ascii", "write state.raw"],
            code, f"pwl(0 0 {ramp} {{vdd}})", options=OPTIONS + " interp"))
        points = read_raw(raw)
        voltages = points[-1]
        where = f"code {code}, {temperature} C"
        for node in circuit.probes:
            if voltages.get(node, 0.0) < 0.5:
                raise BenchError(f"the reference did not start at {where} ({node} = {voltages.get(node, 0.0):.3f} V)")
            check_settled([point[node] for point in points], f"{node} at {where}")
        return voltages

    def simulate(self, title, circuit, control, code, temperature=None, outputs=(), supply="{vdd}",
                 options=OPTIONS, power_up=None):
        """One analysis from the power-up state at its code and temperature.

        power_up is the circuit of the power-up where it differs from that of
        the analysis, such as a load that ramps in over time.
        """
        for name in outputs:
            (self.folder / name).unlink(missing_ok=True)
        nodeset = self.state(power_up or circuit, code, temperature)
        prefix = [f"option temp={temperature}"] if temperature is not None else []
        deck = self.deck(title, circuit, ["optran 1 0 0 1u 1u 0", *prefix, *control], code, supply, nodeset,
                         options=options)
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

        ngspice goes on to the next temperature after a power-up stops, so a
        further try reruns only the temperatures whose table is short.
        """
        ends = [STATE_TIME + DWELL * index for index in range(len(codes))]
        pending = list(range(len(temperatures)))
        for attempt, (step, ramp) in enumerate(TRIES):
            control = []
            for index in pending:
                (self.folder / f"{title}_{index}.txt").unlink(missing_ok=True)
                control += [f"option temp={temperatures[index]}"] if temperatures[index] is not None else []
                control += [*alters, f"tran {SAMPLE_STEP} {ends[-1]} 0 {step}",
                            f"wrdata {title}_{index}.txt " + " ".join(f"v({probe})" for probe in probes)]
            deck = self.deck(title, circuit, control, 0, f"pwl(0 0 {ramp} {{vdd}})", options=OPTIONS + " interp",
                             drive=code_schedule(codes, ends, ramp))
            try:
                spice.run(deck, self.folder, title)
            except spice.SimulationError as error:
                if "Timestep too small" not in str(error) or attempt == len(TRIES) - 1:
                    raise
            pending = [index for index in pending
                       if not reaches(self.folder / f"{title}_{index}.txt", ends[-1], 2 * len(probes))]
            if not pending:
                break
        if pending:
            raise BenchError(f"{title}: no full power-up at {', '.join(str(temperatures[index]) for index in pending)}")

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


def reaches(path, end, columns):
    """True when a table of that many columns runs to end."""
    try:
        if path.stat().st_size == 0:
            return False
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError):
        return False
    return table.shape[1] == columns and table.shape[0] >= 2 and table[-1, 0] >= end - 1e-9


def read_ascii_raw(path, what):
    """Vector names and kinds, the stated point count and every value of a real ASCII rawfile."""
    try:
        lines = Path(path).read_text().splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        fields = [lines[start + index].split() for index in range(count)]
        names, kinds = [field[1] for field in fields], [field[2] for field in fields]
        values_at = lines.index("Values:") + 1
        values = [float(line.split()[-1]) for line in lines[values_at:] if line.strip()]
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"cannot read {what} {path}: {error}") from error
    return names, kinds, points, values


def read_raw(path):
    """Node voltages at each point of an ASCII rawfile; device-internal nodes are left out."""
    names, kinds, _, values = read_ascii_raw(path, "the power-up state")
    count = len(names)
    if not values or len(values) % count:
        raise BenchError(f"{path}: a point is cut short")
    keep = [(index, name[2:-1]) for index, (name, kind) in enumerate(zip(names, kinds))
            if kind == "voltage" and name.startswith("v(") and "#" not in name]
    return [{node: values[offset + index] for index, node in keep} for offset in range(0, len(values), count)]


def read_raw_last(path):
    """Node voltages at the last point of an ASCII rawfile."""
    return read_raw(path)[-1]


def check_settled(values, what):
    """Refuse a swing over SWING_V: an oscillation where it crosses its mean SWING_CROSSES times or more."""
    values = np.asarray(values, dtype=float)
    swing = float(values.max() - values.min())
    if swing <= SWING_V:
        return
    crosses = int(np.count_nonzero(np.diff(np.sign(values - values.mean()))))
    if crosses >= SWING_CROSSES:
        raise Oscillating(f"{what} swings by {swing * 1e3:.1f} mV and crosses its mean {crosses} times "
                          "at the end of the power-up", swing)
    raise BenchError(f"{what} still moves by {swing * 1e3:.1f} mV at the end of the power-up")


def read_columns(path, columns):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if table.shape[1] != columns or table.shape[0] < 2:
        raise BenchError(f"{path}: expected {columns} columns, got shape {table.shape}")
    return table


def report(name, figures_of, digits=6):
    """Print the figures of one bench as 'name = number'; a failed run prints its error and gives 1."""
    try:
        figures = figures_of()
    except (BenchError, trim.TrimError, measure.MeasureError, spice.SimulationError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.{digits}g}")
    return 0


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


