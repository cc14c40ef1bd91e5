# ----------------------------------------------------------------------------
# samples.py: start-up and wake-up under mismatch, outside CI
# ----------------------------------------------------------------------------
"""Runs the ramp and power-down benches over mismatch samples at the default
seed and writes doc/runs/startup_samples.md, misses included.

    python3 -m ductrim.samples
"""
import subprocess
import sys
import time
from dataclasses import dataclass, field
from datetime import date

from . import spice
from .runner import DRAWN
from .spice import ROOT

CONFIG   = "signoff/ductrim.toml"
COUNT    = 20
CORES    = 4
RECORD   = ROOT / "doc" / "runs" / "startup_samples.md"
MADE_BY  = "`make startup-samples` (python3 -m ductrim.samples)"

# ---------------------------------------------------------------- cases
CASES = (
    # name                   bench        corner       --at                          what
    ("slow_cold_10us",      "ramp",      "slow_cold", ("tramp=1e-05",),             "10 us ramp"),
    ("slow_cold_3v6_10us",  "ramp",      "slow_cold", ("tramp=1e-05", "vdd=3.6"),   "10 us ramp"),
    ("slow_cold_1ms",       "ramp",      "slow_cold", ("tramp=1e-03",),             "1 ms ramp"),
    ("typical_10us",        "ramp",      "typical",   ("tramp=1e-05",),             "10 us ramp"),
    ("fast_hot_10us",       "ramp",      "fast_hot",  ("tramp=1e-05",),             "10 us ramp"),
    ("fast_hot_2v7_10us",   "ramp",      "fast_hot",  ("tramp=1e-05", "vdd=2.7"),   "10 us ramp"),
    ("slow_cold_powerdown", "powerdown", "slow_cold", (),                           "power-down"),
)

# Figures of each sample's row, those that are worst-cased in the summary,
# and the limits of the rows that judge them (settling, wake, enable_pulse
# and enable_partial at 2 mV, the peaks at 1.32 V).
FIGURES = {
    "ramp":      ("vref_v", "settle_err_mv", "settle_us", "vref_peak_v", "startup_peak_ua"),
    "powerdown": ("wake_err_mv", "wake_us", "wake_peak_v", "pulse_err_mv", "partial_err_mv", "partial_peak_v",
                  "off_na"),
}
WORST = {
    "ramp":      ("settle_err_mv", "settle_us", "vref_peak_v", "startup_peak_ua"),
    "powerdown": ("wake_err_mv", "wake_us", "wake_peak_v", "pulse_err_mv", "partial_err_mv", "partial_peak_v",
                  "off_na"),
}
LIMITS = {
    # figure           limit  unit
    "settle_err_mv":  (2,     "mV"),
    "wake_err_mv":    (2,     "mV"),
    "pulse_err_mv":   (2,     "mV"),
    "partial_err_mv": (2,     "mV"),
    "vref_peak_v":    (1.32,  "V"),
    "wake_peak_v":    (1.32,  "V"),
    "partial_peak_v": (1.32,  "V"),
}
JUDGED = {
    "ramp":      ("settle_err_mv", "vref_peak_v"),
    "powerdown": ("wake_err_mv", "wake_peak_v", "pulse_err_mv", "partial_err_mv", "partial_peak_v"),
}


class SamplesError(RuntimeError):
    pass


@dataclass
class Sample:
    number:  int
    figures: dict
    misses:  list = field(default_factory=list)
    printed: list = field(default_factory=list)


# ----------------------------------------------------------------------------
# reading and judging
# ----------------------------------------------------------------------------
def printed(log, shown):
    """What a run printed besides the figures of its row: other figures, and
    the lines that say why it gave none."""
    found = [f"{name} = {value:.5g}" for name, value in spice.figures(log).items() if name not in shown]
    for line in log.splitlines():
        text = line.strip()
        if text.startswith("no figure") or "Timestep too small" in text or text.lower().startswith(("error", "fatal")):
            found.append(text)
    return found


def judge(bench, number, log):
    shown = FIGURES[bench]
    if log is None:
        return Sample(number, {}, ["no run.log"])
    found = spice.figures(log)
    sample = Sample(number, {name: found[name] for name in shown if name in found})
    missing = [name for name in shown if name not in found]
    if missing:
        sample.misses.append("no " + ", ".join(missing))
    for name in JUDGED[bench]:
        limit, unit = LIMITS[name]
        if name in found and not found[name] <= limit:
            sample.misses.append(f"{name} above {limit:g} {unit}")
    if sample.misses:
        sample.printed = printed(log, shown)
    return sample


def collect(folder, bench, corner, count=COUNT):
    """Samples of one case from the run logs that signoff keeps.

    signoff numbers the samples from its seed's own base and names each
    folder after the corner and the --at values, so the folders are read as
    found and their count is checked.
    """
    folders = list((folder / "spec" / bench).glob(f"{corner}_*sample_*"))
    numbers = {path: path.name.rsplit("_", 1)[1] for path in folders}
    if not all(number.isdigit() for number in numbers.values()):
        raise SamplesError(f"unexpected sample folder names in {folder / 'spec' / bench}")
    if len(folders) != count:
        raise SamplesError(f"{len(folders)} sample folders of {bench} at {corner} for {count} samples")
    samples = []
    for path in sorted(folders, key=lambda path: int(numbers[path])):
        log = path / "run.log"
        samples.append(judge(bench, int(numbers[path]), log.read_text(errors="replace") if log.is_file() else None))
    return samples


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------
def run(name, bench, corner, at):
    """One case at COUNT samples; returns its samples and what failed around them."""
    folder = ROOT / "build" / "signoff" / f"startup_samples_{name}"
    log = ROOT / "build" / f"startup_samples_{name}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(COUNT),
               "-j", str(CORES), "--out", str(folder.relative_to(ROOT))]
    for value in at:
        command += ["--at", value]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.parent.mkdir(exist_ok=True)
    log.write_text(done.stdout + done.stderr)

    failures = []
    if done.returncode != 0:
        failures.append(f"signoff sim exited {done.returncode}, see {log.relative_to(ROOT)}")

    # The record claims the extracted blocks, so a run on a schematic fails.
    netlists = folder / "netlists"
    for cell in DRAWN:
        if not (netlists / f"{cell}.spice").is_file() or (netlists / f"{cell}.schematic.spice").is_file():
            failures.append(f"signoff did not simulate the extracted {cell}")

    try:
        samples = collect(folder, bench, corner)
    except SamplesError as error:
        failures.append(str(error))
        samples = []
    return samples, failures


# ----------------------------------------------------------------------------
# record
# ----------------------------------------------------------------------------
def number(value):
    return "none" if value is None else f"{value:.5g}"


def title(corner, at, what, supplies):
    vdd = next((value.split("=", 1)[1] for value in at if value.startswith("vdd=")), None)
    return f"{corner}, {vdd or f'{supplies[corner]:g}'} V, {what}"


def case_table(heading, bench, samples, failures):
    figures = FIGURES[bench]
    lines = [f"## {heading}", ""]
    if failures:
        lines += ["The case failed:", ""] + [f"- {line}" for line in failures] + [""]
    if samples:
        lines += [f"The table lists the {len(samples)} samples of this case.", "",
                  "| Sample | " + " | ".join(figures) + " | Result |",
                  "|---|" + "---|" * (len(figures) + 1)]
        for sample in samples:
            result = "met"
            if sample.misses:
                result = "miss: " + "; ".join(sample.misses)
                if sample.printed:
                    result += " (printed " + ", ".join(sample.printed) + ")"
            lines.append(f"| {sample.number} | "
                         + " | ".join(number(sample.figures.get(name)) for name in figures)
                         + f" | {result} |")
        lines.append("")
    return lines


def summary(bench, rows):
    worst = WORST[bench]
    lines = ["| Case | Samples with figures | " + " | ".join(f"Worst {name}" for name in worst) + " | Misses |",
             "|---|---|" + "---|" * len(worst) + "---|"]
    for heading, samples, failures in rows:
        complete = [sample for sample in samples if all(name in sample.figures for name in FIGURES[bench])]
        values = [number(max((sample.figures[name] for sample in samples if name in sample.figures), default=None))
                  for name in worst]
        misses = sum(1 for sample in samples if sample.misses)
        missed = f"{misses}" + (", case failed" if failures else "")
        lines.append(f"| {heading} | {len(complete)} of {COUNT} | " + " | ".join(values) + f" | {missed} |")
    return lines + [""]


def main():
    supplies = {name: corner.vdd for name, corner in spice.corners().items()}
    start = time.time()
    results = []
    for name, bench, corner, at, what in CASES:
        print(f"startup-samples: {name}", flush=True)
        samples, failures = run(name, bench, corner, at)
        results.append((title(corner, at, what, supplies), bench, samples, failures))

    names = [f"{name} {LIMITS[name][0]:g} {LIMITS[name][1]}" for names in JUDGED.values() for name in names]
    judged = ", ".join(names[:-1]) + " or " + names[-1]
    lines = [
        "# Start-up under mismatch",
        "",
        f"Made by {MADE_BY} on {date.today()} with",
        f"`signoff sim {CONFIG}` at the default seed, {COUNT} samples a case, on the",
        "extracted bgr_core, bgr_amp and bgr_startup.",
        "",
        "The first case is the draw of the CI row settling_samples and the last that of",
        "wake_samples. A sample misses when its run printed no figure of its row, or when",
        f"a figure exceeds the limit of its row ({judged}).",
        f"The run took {(time.time() - start) / 60:.0f} minutes on {CORES} cores.",
        "",
        "## 1 Summary",
        "",
    ]
    section = 2
    for bench in FIGURES:
        rows = [(heading, samples, failures) for heading, case, samples, failures in results if case == bench]
        lines += [f"The table gives the worst figures of the {bench} bench in each case.", ""]
        lines += summary(bench, rows)
    for heading, bench, samples, failures in results:
        lines += case_table(f"{section} {heading}", bench, samples, failures)
        section += 1
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines))

    misses = sum(1 for _, _, samples, _ in results for sample in samples if sample.misses)
    failed = sum(1 for *_, failures in results if failures)
    print(f"startup-samples: {misses} samples missed, {failed} cases failed; record in {RECORD.relative_to(ROOT)}")
    return 1 if misses or failed else 0


if __name__ == "__main__":
    sys.exit(main())
