# ----------------------------------------------------------------------------
# crossings.py: shortest benches at the crossing corners
# ----------------------------------------------------------------------------
"""Runs each block's shortest bench once at the corners of benches/crossings.toml
and writes doc/runs/crossings.md, failures included.

    python3 -m ductrim.crossings
"""
import subprocess
import sys
from datetime import date

from . import spice
from .spice import ROOT

CONFIG  = str(spice.CROSSINGS.relative_to(ROOT))
CORNERS = ("slow_cold_high", "fast_hot_low", "typical_slow_passives", "typical_fast_passives")
CORES   = 4
BENCHES = {
    "function":  ("vref_v", "idd_ua"),
    "ramp":      ("vref_v", "settle_err_mv", "settle_us", "vref_peak_v", "startup_ua"),
    "release":   ("release_v",),
    "hung":      ("vref_v", "settle_err_mv", "settle_us"),
    "powerdown": ("off_na", "off_vref_mv", "wake_err_mv", "wake_peak_v", "pulse_err_mv", "partial_err_mv"),
    "enable":    ("half_err_mv", "half_idd_ua", "ramp_err_mv", "ramp_peak_v", "ramp_idd_ua", "glitch_err_mv"),
    "loop":      ("pm_deg", "dc_gain_db", "overshoot_pct"),
    "psrr":      ("dc_db", "f100k_db"),
    "amp":       ("vref_offset_mv", "offset_gain"),
}
RECORD  = ROOT / "doc" / "runs" / "crossings.md"


def parse(output):
    """Figures of each bench and corner from the result lines of signoff sim.

    Where a bench prints several lines at one corner, the line with the fewest
    settings after the corner is kept. That is the row at the corner's own
    code and supply (ramp's settling row, powerdown at code 16), ahead of the
    rows that set other codes or supplies.
    """
    found = {}
    for line in output.splitlines():
        head, _, text = line.partition(": ")
        words = head.split()
        if len(words) < 2 or words[0] not in BENCHES or words[1] not in CORNERS:
            continue
        key, settings = (words[0], words[1]), len(words) - 2
        if key in found and found[key][0] <= settings:
            continue
        pairs = [item.split("=", 1) for item in text.split(", ") if "=" in item]
        if pairs and all(len(pair) == 2 for pair in pairs):
            found[key] = (settings, {name.strip(): value.strip() for name, value in pairs}, "")
        else:
            found[key] = (settings, {}, text.strip())
    return {key: (values, error) for key, (_, values, error) in found.items()}


def runs():
    """signoff sim calls as (folder, benches, corners, options)."""
    # ramp runs apart, since signoff refuses a tramp for a bench that never uses it.
    # ramp and powerdown carry mismatch rows, and --samples 0 leaves them out of
    # this nominal record. amp has only its statistical row, so it keeps its samples.
    calls = [
        ("crossings_function", ["function", "loop", "psrr", "amp"], CORNERS, []),
        ("crossings_ramp",     ["ramp"],                            CORNERS, ["--at", "tramp=1e-5", "--samples", "0"]),
        ("crossings_hung",     ["hung", "powerdown", "enable"],     CORNERS, ["--samples", "0"]),
    ]

    # The release row sweeps vdd, so release runs once for each supply of the
    # crossing corners and only at the corners with that supply.
    supplies = {name: corner.vdd for name, corner in spice.corners(spice.CROSSINGS).items()}
    for vdd in sorted({supplies[corner] for corner in CORNERS}):
        corners = [corner for corner in CORNERS if supplies[corner] == vdd]
        calls.append((f"crossings_release_{vdd:g}", ["release"], corners, ["--at", f"vdd={vdd:g}"]))
    return calls


def main():
    output = ""
    for folder, benches, corners, extra in runs():
        command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), *extra,
                   "-j", str(CORES), "--out", f"build/signoff/{folder}"]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output += done.stdout + done.stderr
    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / "build" / "crossings.log").write_text(output)
    results = parse(output)
    lines = [
        "# Crossing corners",
        "",
        f"Made by `make crossings` (python3 -m ductrim.crossings) on {date.today()}. Each",
        "bench ran once with `signoff sim benches/crossings.toml` (ramp at 10 us, release",
        "at the corner's own supply, powerdown at code 16) on the netlists that",
        "signoff/ductrim.toml names (the extracted bgr_core, bgr_amp and bgr_startup),",
        "with no mismatch. amp is the exception, since its only row",
        "is statistical, and it shows the range and sigma of its 20 samples. A cell with",
        "no figure holds what signoff printed for that run.",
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
