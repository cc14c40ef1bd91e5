# ----------------------------------------------------------------------------
# large.py: large-sample trim run on the extracted core
# ----------------------------------------------------------------------------
"""Runs the trim bench over many mismatch samples outside CI and writes
doc/runs/trim_large.md.

    python3 -m ductrim.large [FAST_HOT_SAMPLES SLOW_COLD_SAMPLES]

The seed offset gives draws other than CI's, which takes signoff's first
samples at its default seed.
"""
import os
import resource
import shutil
import subprocess
import sys
import time
from datetime import date

import numpy as np

from . import spice
from .spice import ROOT

RUNS    = (("fast_hot", 300), ("slow_cold", 100))
SEED    = 7
RECORD  = ROOT / "doc" / "runs" / "trim_large.md"
FIGURES = {
    "tc_ppm":       ("Box-method TC after trim", "ppm/C", "max", 60),
    "span_up_mv":   ("Trim span up", "mV", "min", 60),
    "span_down_mv": ("Trim span down", "mV", "min", 60),
    "step_min_mv":  ("Least step", "mV", "min", 3),
    "step_max_mv":  ("Largest step", "mV", "max", 6),
    "err_mv":       ("Trim error", "mV", "max", 5),
    "trim_code":    ("Trimmed code", "", None, None),
}


class LargeError(RuntimeError):
    pass


def collect(folder, corner, count):
    """Figures of each sample from the command logs that signoff keeps.

    signoff numbers the samples of a seed from its own base (70001 on for
    seed 7), so the folders are read as found and their count is checked.
    """
    samples, failures = [], []
    folders = sorted((folder / "spec" / "trim").glob(f"{corner}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(folders) != count:
        failures.append(f"{len(folders)} sample folders for {count} samples")
    for sample in folders:
        log = sample / "command.log"
        found = spice.figures(log.read_text()) if log.is_file() else {}
        if all(name in found for name in FIGURES):
            samples.append({name: found[name] for name in FIGURES})
        else:
            failures.append(f"{sample.name}: " + ("no figures in its log" if log.is_file() else "no log"))
    return samples, failures


def run(corner, count):
    folder = ROOT / "build" / "signoff" / f"trim_large_{corner}"
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", "signoff/ductrim.toml", "trim", "--corner", corner,
               "--samples", str(count), "--seed", str(SEED), "-j", str(os.cpu_count() or 2),
               "--out", str(folder.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / "build" / f"trim_large_{corner}.log").write_text(done.stdout + done.stderr)
    samples, failures = collect(folder, corner, count)
    if done.returncode != 0:
        failures.append(f"signoff sim exited {done.returncode}; see build/trim_large_{corner}.log")
    if not samples:
        raise LargeError(f"no sample of the trim bench at {corner} gave figures; see build/trim_large_{corner}.log")
    return samples, failures


def table(corner, count, samples, failures):
    lines = [f"## {corner}", "",
             f"{len(samples)} of {count} samples gave figures"
             + (f", with {len(failures)} failures listed below." if failures else "."), "",
             "| Figure | Limit | Worst | Mean | Sigma | 1 % | 50 % | 99 % |",
             "|---|---|---|---|---|---|---|---|"]
    for name, (about, unit, kind, limit) in FIGURES.items():
        values = np.array([sample[name] for sample in samples])
        worst = "" if kind is None else f"{values.max() if kind == 'max' else values.min():.3f}"
        bound = f"{'at most' if kind == 'max' else 'at least'} {limit} {unit}" if kind else ""
        low, middle, high = np.percentile(values, [1, 50, 99])
        lines.append(f"| {about} | {bound} | {worst} | {values.mean():.3f} | {values.std(ddof=1):.3f} | "
                     f"{low:.3f} | {middle:.3f} | {high:.3f} |")
    lines.append("")
    if failures:
        lines += ["Failures:", ""] + [f"    {line}" for line in failures] + [""]
    return lines


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    runs = RUNS
    if arguments:
        if len(arguments) != len(RUNS) or not all(word.isdigit() and int(word) >= 2 for word in arguments):
            print("trim-large: give one sample count of 2 or more for each of "
                  + ", ".join(corner for corner, _ in RUNS), file=sys.stderr)
            return 2
        runs = tuple((corner, int(word)) for (corner, _), word in zip(RUNS, arguments))
    start = time.time()
    sections, total = [], 0
    try:
        for corner, count in runs:
            samples, failures = run(corner, count)
            sections += table(corner, count, samples, failures)
            total += len(failures)
    except LargeError as error:
        print(f"trim-large: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (used.ru_utime + used.ru_stime) / 60
    lines = [
        "# Large-sample trim run",
        "",
        f"Made by `make trim-large` (python3 -m ductrim.large) on {date.today()} with",
        "`signoff sim signoff/ductrim.toml trim --samples N --seed 7`, on the extracted",
        "bgr_core and the schematics of bgr_amp and bgr_startup. The seed differs from",
        "CI's, so these draws are not CI's 20 samples. Each sample is trimmed to the",
        "committed production target.",
        "",
        f"The run took {cpu_minutes:.0f} CPU minutes in {(time.time() - start) / 60:.0f} minutes on "
        f"{os.cpu_count()} cores, {cpu_minutes / max(1, sum(count for _, count in runs)):.1f} CPU minutes a sample.",
        "Planned: " + ", ".join(f"{count} samples at {corner}" for corner, count in RUNS)
        + ". Run: " + ", ".join(f"{count} samples at {corner}" for corner, count in runs) + ".",
        "",
        *sections,
    ]
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines))
    print(f"trim-large: record in {RECORD.relative_to(ROOT)}, {total} failures")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
