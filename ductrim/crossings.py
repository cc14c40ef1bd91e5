# ----------------------------------------------------------------------------
# crossings.py: shortest benches at the crossing corners
# ----------------------------------------------------------------------------
"""Runs each block's shortest bench once at the corners of benches/crossings.toml
and writes doc/runs/crossings.md, failures included.

    python3 -m ductrim.crossings
"""
import os
import subprocess
import sys
from datetime import date

from .spice import ROOT

CONFIG  = "benches/crossings.toml"
CORNERS = ("slow_cold_high", "fast_hot_low", "typical_slow_passives", "typical_fast_passives")
BENCHES = {
    "function": ("vref_v", "idd_ua"),
    "ramp":     ("vref_v", "settle_err_mv", "startup_ua"),
    "loop":     ("pm_deg", "dc_gain_db", "overshoot_pct"),
    "psrr":     ("dc_db", "f100k_db"),
    "amp":      ("vref_offset_mv", "offset_gain"),
}
RECORD  = ROOT / "doc" / "runs" / "crossings.md"


def parse(output):
    """Figures of each bench and corner from the first result line of signoff sim.

    The first line of ramp is the settling row at code 16; later lines of the
    same corner belong to rows that set other codes or supplies.
    """
    found = {}
    for line in output.splitlines():
        words = line.split(" ", 2)
        if len(words) == 3 and words[0] in BENCHES and words[1].rstrip(":") in CORNERS:
            corner = words[1].rstrip(":")
            text = line.split(": ", 1)[1] if ": " in line else ""
            pairs = [item.split("=", 1) for item in text.split(", ") if "=" in item]
            if pairs and all(len(pair) == 2 for pair in pairs):
                found.setdefault((words[0], corner), ({name.strip(): value.strip() for name, value in pairs}, ""))
            else:
                found.setdefault((words[0], corner), ({}, text.strip()))
    return found


def main():
    # ramp runs apart, since signoff refuses a tramp for a bench that never uses it
    output = ""
    for benches, extra in (([bench for bench in BENCHES if bench != "ramp"], []),
                           (["ramp"], ["--at", "tramp=1e-5"])):
        command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(CORNERS), *extra,
                   "-j", str(os.cpu_count() or 2), "--out", f"build/signoff/crossings_{benches[0]}"]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output += done.stdout + done.stderr
    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / "build" / "crossings.log").write_text(output)
    results = parse(output)
    lines = [
        "# Crossing corners",
        "",
        f"Made by `make crossings` (python3 -m ductrim.crossings) on {date.today()}. Each",
        "bench ran once with `signoff sim benches/crossings.toml` (ramp at 10 us)",
        "on the netlists that signoff/ductrim.toml names (the extracted bgr_core where it",
        "has a layout, the schematic elsewhere), with no mismatch. A cell with no figure",
        "holds what the bench printed last.",
        "",
        "| Corner | Process | Supply | Temperature | Passives and HBT |",
        "|---|---|---|---|---|",
        "| slow_cold_high | ss | 3.6 V | -40 C | wcs |",
        "| fast_hot_low | ff | 2.7 V | 125 C | bcs |",
        "| typical_slow_passives | tt | 3.3 V | 27 C | wcs |",
        "| typical_fast_passives | tt | 3.3 V | 27 C | bcs |",
        "",
    ]
    failed = 0
    for bench, figures in BENCHES.items():
        lines += [f"## {bench}", "", "| Corner | " + " | ".join(figures) + " |",
                  "|---|" + "---|" * len(figures)]
        for corner in CORNERS:
            values, error = results.get((bench, corner), ({}, "no result line"))
            if values and all(name in values for name in figures):
                lines.append(f"| {corner} | " + " | ".join(values[name] for name in figures) + " |")
            else:
                failed += 1
                lines.append(f"| {corner} | no figure: {error or 'missing figures'} |" + " |" * (len(figures) - 1))
        lines.append("")
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines))
    print(f"crossings: {failed} runs without figures; record in {RECORD.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
