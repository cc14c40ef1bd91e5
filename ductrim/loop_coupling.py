# ----------------------------------------------------------------------------
# loop_coupling.py: loop gain from coupled and separate probe runs
# ----------------------------------------------------------------------------
"""Reads the loop gain at one corner and code in two forms of Tian's probe and
writes doc/runs/loop_coupling.md.

    python3 -m ductrim.loop_coupling [CORNER [CODE]]

The coupled form holds two copies of the reference on one supply, one en
node and one set of trim nodes, and drives the voltage injection of one copy
and the current injection of the other in the same AC run. The separate form
is the loop bench, one copy with its two injections in two AC runs.
"""
import re
import sys
import textwrap
from datetime import date

import numpy as np

from . import bench, measure, spice
from .runner import BenchError, Circuit, Runner, echoed, read_columns

RECORD      = spice.ROOT / "doc" / "runs" / "loop_coupling.md"
CORNER      = "slow_cold_high"
CODE        = 16
SPOT_HZ     = (1e5, 7.5e5, 2e6, 5e6, 8e6)
RESONANCE   = (5e5, 2e7)


# ----------------------------------------------------------------------------
# circuits
# ----------------------------------------------------------------------------
SHARED      = ("Vsupply", "Rsupply", "Ren", "Cwen")
LOCAL       = re.compile(r"\b(vref|va|vb|sense|out|hold)\b")


def probe_copy(suffix, voltage_ac, current_ac):
    """The reference of the loop bench with its own nodes and the given injections."""
    lines = []
    for line in bench.TIAN.body.splitlines():
        name, _, rest = line.partition(" ")
        if name in SHARED:
            continue
        rest = LOCAL.sub(lambda match: f"{match[1]}_{suffix}", rest)
        if name in ("Vprobe", "Iprobe"):
            rest, count = re.subn(r"ac \d+$", f"ac {voltage_ac if name == 'Vprobe' else current_ac}", rest)
            if count != 1:
                raise BenchError(f"the loop bench's {name} line has no AC magnitude to set")
        lines.append(f"{name}_{suffix} {rest}")
    return "\n".join(lines) + "\n"


SUPPLY  = "".join(line + "\n" for line in bench.TIAN.body.splitlines() if line.partition(" ")[0] in SHARED)
COUPLED = Circuit(SUPPLY + probe_copy("v", 1, 0) + probe_copy("i", 0, 1), ("vref_v", "vref_i"))


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------
def coupled_response(runner, code):
    name = f"coupled_{code}"
    control = ["op", 'echo "vref_op = $&v(vref_v)"', f"ac {bench.LOOP_SWEEP}",
               f"wrdata {name}.txt v(out_v) v(vref_v) i(vprobe_i)"]
    log = runner.simulate(name, COUPLED, control, code, outputs=[f"{name}.txt"])
    table = read_columns(runner.folder / f"{name}.txt", 9)
    loop_gain = measure.tian_loop_gain(table[:, 1] + 1j * table[:, 2], table[:, 4] + 1j * table[:, 5],
                                       table[:, 7] + 1j * table[:, 8])
    return echoed(log, "vref_op"), table[:, 0], loop_gain


def summary(frequency, loop_gain):
    """0 dB crossings, spot gains and the highest gain in the resonance band."""
    magnitude = 20 * np.log10(np.abs(loop_gain))
    band = (frequency >= RESONANCE[0]) & (frequency <= RESONANCE[1])
    peak = int(np.argmax(np.where(band, magnitude, -np.inf)))
    return {
        "dc_db":     measure.gain_db_at(frequency, loop_gain, frequency[0]),
        "crossings": measure.crossings(frequency, loop_gain),
        "least":     measure.phase_margin(frequency, loop_gain)[1],
        "spots":     [measure.gain_db_at(frequency, loop_gain, at) for at in SPOT_HZ],
        "peak":      (float(frequency[peak]), float(magnitude[peak])),
    }


# ----------------------------------------------------------------------------
# record
# ----------------------------------------------------------------------------
def write(corner, code, source, forms):
    names = list(forms)
    lines = [
        "# Loop gain from coupled and separate probe runs",
        "",
        *textwrap.wrap(
            f"Made by `python3 -m ductrim.loop_coupling {corner} {code}` on {date.today()}, at code {code}, "
            f"on the {source} (corners of benches/crossings.toml). Both forms hand the node voltages at the "
            "end of a 200 us power-up to the operating point, as the loop bench does. The coupled form holds "
            "two copies of the reference on one supply (10 Ohm), one en node (10 kOhm from vdd) and one set "
            "of trim nodes, with the voltage injection in one copy and the current injection in the other in "
            "one AC run. The separate form is the loop bench, one copy with the two injections in two AC runs "
            "from the same nodeset.", 80),
        "",
        "The table below gives VREF at the operating point and the loop gain of each form.",
        "",
        "| Figure | " + " | ".join(names) + " |",
        "|---|" + "---|" * len(names),
        "| VREF at the operating point (V) | " + " | ".join(f"{forms[name]['vref']:.6f}" for name in names) + " |",
        "| Loop gain at 0.1 Hz (dB) | " + " | ".join(f"{forms[name]['dc_db']:.2f}" for name in names) + " |",
    ]
    for index, at in enumerate(SPOT_HZ):
        lines.append(f"| Loop gain at {at / 1e6:g} MHz (dB) | "
                     + " | ".join(f"{forms[name]['spots'][index]:+.2f}" for name in names) + " |")
    lines.append(f"| Highest gain from {RESONANCE[0] / 1e6:g} to {RESONANCE[1] / 1e6:g} MHz | "
                 + " | ".join(f"{forms[name]['peak'][1]:+.2f} dB at {forms[name]['peak'][0] / 1e6:.3g} MHz"
                              for name in names) + " |")
    lines.append("| Crossings of 0 dB | " + " | ".join(str(len(forms[name]["crossings"])) for name in names) + " |")
    lines.append("| Least phase margin (deg) | "
                 + " | ".join(f"{forms[name]['least']:.2f}" for name in names) + " |")
    lines += ["", "Each crossing of 0 dB is listed below with its phase margin.", "",
              "| Form | Crossing | Margin (deg) |", "|---|---|---|"]
    for name in names:
        for crossover, margin in forms[name]["crossings"]:
            lines.append(f"| {name} | {crossover / 1e3:.1f} kHz | {margin:.2f} |")
    lines.append("")
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines))


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    corner = arguments[0] if arguments else CORNER
    code = int(arguments[1]) if len(arguments) > 1 else CODE
    known = {**spice.corners(), **spice.corners(spice.CROSSINGS)}
    try:
        runner = Runner("loop_coupling", corner, known=known)
        forms = {}
        for label, response in (("coupled", lambda: coupled_response(runner, code)),
                                ("separate", lambda: bench.tian_response(runner, f"separate_{code}", bench.TIAN,
                                                                         code))):
            vref, frequency, loop_gain = response()
            forms[label] = {"vref": vref, **summary(frequency, loop_gain)}
    except (BenchError, measure.MeasureError, spice.SimulationError) as error:
        print(f"loop_coupling: {error}", file=sys.stderr)
        return 1
    write(corner, code, runner.source, forms)
    print(f"loop_coupling: record in {RECORD.relative_to(spice.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
