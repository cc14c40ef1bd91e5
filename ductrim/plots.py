# ----------------------------------------------------------------------------
# plots.py: typical characteristics for the datasheet
# ----------------------------------------------------------------------------
"""python3 -m ductrim.plots [--reuse] writes the curves of doc/*.png from
simulation runs, and fails without drawing where a run gives no data.

--reuse keeps the trimmed-sample folders of an earlier run when every sample
in them holds its sweep and figures. --only NAME[,NAME] draws those figures
alone (histogram, code, temperature, loop, psrr, noise, power_up,
power_down, trimmed) and leaves the other PNG files as they are.
"""
import argparse
import csv
import dataclasses
import io
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

from . import bench, large, measure, noise, spice, trim  # noqa: E402
from .runner import NOMINAL_CODE, BenchError, Runner, check_alive, code_schedule, echoed, read_columns  # noqa: E402

DOC           = spice.ROOT / "doc"
WORK          = spice.ROOT / "build" / "work" / "plots"
SIGNOFF_OUT   = spice.ROOT / "build" / "signoff"
CONFIG        = "signoff/ductrim.toml"
CORNERS       = ("typical", "slow_cold", "fast_hot")
COLOURS       = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
TRIM_SAMPLES  = 20
TRIM_JOBS     = 3
WORKERS       = 3
SLOW_RAMP     = 1e-3
RAMP_CORNERS  = ("typical", "slow_cold")
AFTER_RAMP    = 200e-6
FAST_RAMP     = "1e-05"
RAMP_CORNER   = "slow_cold"
RAMP_SAMPLES  = 20
SEED          = 0
BAND          = 2e-3
READ_AFTER    = 100e-6
DOWN_CORNERS  = ("typical", "slow_cold")
SIZE          = (8, 3.6)
TALL          = (8, 5.6)
DPI           = 100
CAPTION_WIDTH = 150
PALETTE       = 64
CELLS         = "bgr_amp and bgr_startup"
MADE_BY       = "`make plots` (python3 -m ductrim.plots)"


class PlotError(RuntimeError):
    pass


def check_data(where, value):
    """Fails on an empty collection, or a value that is not a finite number, anywhere in a run's result."""
    if isinstance(value, np.ndarray):
        if value.size == 0 or not np.all(np.isfinite(value)):
            raise PlotError(f"{where}: a run gave an empty or non-finite curve, so no figure is drawn")
    elif isinstance(value, (float, complex)):
        if not np.isfinite(value):
            raise PlotError(f"{where}: a run gave {value}, so no figure is drawn")
    elif isinstance(value, (dict, list, tuple)):
        if not value:
            raise PlotError(f"{where}: a run gave no data, so no figure is drawn")
        for item in (value.values() if isinstance(value, dict) else value):
            check_data(where, item)
    elif dataclasses.is_dataclass(value):
        for item in vars(value).values():
            check_data(where, item)


# ----------------------------------------------------------------------------
# signoff runs
# ----------------------------------------------------------------------------
def sim_command(bench, corners, samples, at=None):
    """signoff sim as a caption quotes it, without its cores and folder."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", str(samples)]
    return command + (["--at", at] if at else [])


def signoff_sim(command, out):
    command = [*command, "-j", str(TRIM_JOBS), "--out", str(out.relative_to(spice.ROOT))]
    print(f"plots: {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True)
    log = out.with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise PlotError(f"{' '.join(command[:6])} exited {done.returncode}; see {log}")


def ramp_command():
    return sim_command("ramp", [RAMP_CORNER], RAMP_SAMPLES, f"tramp={FAST_RAMP}")


def powerdown_command():
    return sim_command("powerdown", DOWN_CORNERS, 0)


def run_folders(out, bench, pattern):
    return sorted((out / "spec" / bench).glob(pattern))


def rerun(source, folder, name, probes):
    """The deck of a signoff run again in a folder of its own, writing the probes as it goes.

    Gives the figures it printed and the table; they must repeat those of
    signoff's run, or the re-run drew another sample.
    """
    deck = source / "run.sp"
    for path in (deck, source / "cells.spice", source / "run.log"):
        if not path.is_file():
            raise PlotError(f"{source} holds no {path.name}")
    vectors = " ".join(f"v({probe})" for probe in probes)
    lines = []
    for line in deck.read_text().splitlines():
        lines.append(line)
        if line.strip().lower() == ".control":
            lines.append(f"save {vectors}")
        elif line.split()[:1] == ["tran"]:
            lines.append(f"wrdata {name}.txt {vectors}")
    if not any(line.startswith("wrdata ") for line in lines):
        raise PlotError(f"{deck} runs no transient")

    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(source / "cells.spice", folder)
    (folder / f"{name}.txt").unlink(missing_ok=True)
    found = spice.figures(spice.run("\n".join(lines) + "\n", folder, name))
    before = spice.figures((source / "run.log").read_text())
    for key in sorted(found.keys() & before.keys()):
        if not np.isclose(found[key], before[key], rtol=1e-4, atol=1e-9):
            raise PlotError(f"{folder}: {key} = {found[key]:g} against {before[key]:g} in {source}")
    table = read_columns(folder / f"{name}.txt", 2 * len(probes))
    return found, table[:, 0], table[:, 1::2].T


def ramp_out():
    return SIGNOFF_OUT / f"plots_ramp_{RAMP_CORNER}"


def run_ramp_samples():
    """CI's mismatch samples of the 10 us supply ramp, as the row settling_samples runs them."""
    signoff_sim(ramp_command(), ramp_out())
    folders = run_folders(ramp_out(), "ramp", f"{RAMP_CORNER}_tramp_{FAST_RAMP}_sample_*")
    if len(folders) != RAMP_SAMPLES:
        raise PlotError(f"{ramp_out()} holds {len(folders)} sample folders, not {RAMP_SAMPLES}")
    return {int(folder.name.rsplit("_", 1)[1]): folder for folder in folders}


def powerdown_out():
    return SIGNOFF_OUT / "plots_powerdown"


def run_powerdown():
    """The power-down bench at code 16 at each corner without mismatch."""
    signoff_sim(powerdown_command(), powerdown_out())
    folders = {corner: powerdown_out() / "spec" / "powerdown" / corner for corner in DOWN_CORNERS}
    for folder in folders.values():
        if not folder.is_dir():
            raise PlotError(f"signoff sim left no run folder {folder}")
    return folders


def settle_sample(source, sample):
    """VREF of one mismatch sample through the 10 us ramp, and its settling time after the ramp."""
    found, time, (vref, vdd) = rerun(source, WORK / "power_up_samples" / f"sample_{sample}", "power_up",
                                     ("vref", "vdd"))
    where = f"{RAMP_CORNER} sample {sample}"
    if "settle_us" not in found or "vref_v" not in found:
        raise PlotError(f"{where} gives no settling time, since VREF did not settle")
    final = found["vref_v"]
    check_alive(final, f"the end of the {where}")
    ramp = float(FAST_RAMP)
    outside = np.abs(vref - final) > BAND
    settle = max(0.0, time[outside].max() - ramp) if outside.any() else 0.0
    if abs(settle * 1e6 - found["settle_us"]) > 0.05:
        raise PlotError(f"{where}: settling {settle * 1e6:.2f} us from the curve, {found['settle_us']:g} us "
                        "in the log")
    return time - ramp, vref, vdd, final, settle


def power_down(source, corner):
    """VREF and en of the power-down bench at one corner."""
    found, time, (vref, enable) = rerun(source, WORK / "power_down" / corner, "power_down", ("vref", "en"))
    for key in ("vref_v", "wake_us", "pulse_us", "partial_us"):
        if key not in found:
            raise PlotError(f"power-down at {corner} printed no {key}")
    return found, time, vref, enable


# ----------------------------------------------------------------------------
# trimmed samples
# ----------------------------------------------------------------------------
def trim_folder(corner):
    return SIGNOFF_OUT / f"plots_trim_{corner}"


def sample_folders(corner):
    folders = (trim_folder(corner) / "spec" / "trim").glob(f"{corner}_sample_*")
    return sorted(folders, key=lambda path: int(path.name.rsplit("_", 1)[1]))


def sample_complete(folder):
    log = folder / "command.log"
    return ((folder / "trimmed.csv").is_file() and log.is_file()
            and "tc_ppm" in spice.figures(log.read_text()))


def run_trim(corner, reuse):
    """CI's mismatch samples of the trim bench at one corner, through signoff sim."""
    folders = sample_folders(corner)
    if reuse and len(folders) == TRIM_SAMPLES and all(sample_complete(folder) for folder in folders):
        print(f"plots: trim at {corner}, {TRIM_SAMPLES} samples kept from {trim_folder(corner).name}")
        return
    signoff_sim(sim_command("trim", [corner], TRIM_SAMPLES), trim_folder(corner))


def trimmed_sweeps(corner):
    """Trimmed sweep of each sample, keyed by sample number, with its code."""
    folders = sample_folders(corner)
    if len(folders) != TRIM_SAMPLES:
        raise PlotError(f"{trim_folder(corner)} holds {len(folders)} sample folders, not {TRIM_SAMPLES}")
    found = {}
    for folder in folders:
        path = folder / "trimmed.csv"
        if not path.is_file():
            raise PlotError(f"{folder} holds no trimmed.csv")
        sweeps = trim.read_sweeps(path)
        if len(sweeps) != 1:
            raise PlotError(f"{path} holds {len(sweeps)} codes, not the trimmed one alone")
        (code, sweep), = sweeps.items()
        found[int(folder.name.rsplit("_", 1)[1])] = (code, sweep)
    return found


def room_value(sweep, where):
    """VREF at exactly ROOM_C, which every trimmed sweep holds as a point."""
    at = np.nonzero(sweep.temperature == trim.ROOM_C)[0]
    if at.size != 1:
        raise PlotError(f"{where}: the sweep holds no point at {trim.ROOM_C:g} C")
    return sweep.vref[at[0]]


# ----------------------------------------------------------------------------
# runs by hand
# ----------------------------------------------------------------------------
def runner_at(name, corner):
    return Runner(name, corner, folder=WORK / name / corner)


def code_curve():
    runner = runner_at("code", "typical")
    return runner.source, bench.code_sweep(runner, trim.ROOM_C, "code")


def temperature_curves():
    runner = runner_at("temperature", "typical")
    goal, code = bench.committed_target()
    nearest = round(code)
    codes = sorted({trim.CODE_MIN, nearest, trim.CODE_MAX})
    return runner.source, goal, nearest, bench.temperature_sweeps(runner, codes, "temperature")


def loop_response(corner):
    """Tian-probe loop gain at the nominal code, as the loop bench takes it."""
    runner = runner_at("loop", corner)
    vref, frequency, loop_gain = bench.tian_response(runner, f"loop_{NOMINAL_CODE}", bench.TIAN, NOMINAL_CODE)
    check_alive(vref, f"code {NOMINAL_CODE}, {corner}")
    return runner.source, frequency, loop_gain


def psrr_response(corner):
    """VREF over the supply's small signal at the nominal code, as the psrr bench takes it."""
    runner = runner_at("psrr", corner)
    name = f"psrr_{NOMINAL_CODE}"
    control = ["op", 'echo "vref_op = $&v(vref)"', "ac dec 20 1 1meg", f"wrdata {name}.txt v(vref)"]
    log = runner.simulate(name, bench.TOP, control, NOMINAL_CODE, outputs=[f"{name}.txt"], supply="dc {vdd} ac 1")
    check_alive(echoed(log, "vref_op"), f"code {NOMINAL_CODE}, {corner}")
    table = read_columns(runner.folder / f"{name}.txt", 3)
    return runner.source, table[:, 0], table[:, 1] + 1j * table[:, 2]


def noise_density(corner):
    """Output noise density at the nominal code, as the noise bench takes it."""
    runner = runner_at("noise", corner)
    found = noise.run_bands(runner, NOMINAL_CODE, {"spectrum": noise.SPECTRUM}, f"noise_{NOMINAL_CODE}")
    check_alive(found.vref, f"code {NOMINAL_CODE}, {corner}")
    spectrum = found.spectra["spectrum"]
    return runner.source, spectrum.frequency, spectrum.density


def power_up(corner, ramp):
    """VREF and VDD of the whole reference from zero through a supply ramp.

    The trim pins ramp with the supply, so no pin is driven above VDD while
    it rises.
    """
    runner = runner_at(f"power_up_{ramp * 1e6:g}us", corner)
    name = "power_up"
    stop = ramp + AFTER_RAMP
    step = min(1e-6, ramp / 50)
    control = [f"tran {step / 10:g} {stop:g} 0 {step:g}", f"wrdata {name}.txt v(vref) v(vdd)"]
    drive = code_schedule([NOMINAL_CODE], [stop], f"{ramp:g}")
    deck = runner.deck(name, bench.TOP, control, NOMINAL_CODE, f"pwl(0 0 {ramp:g} {{vdd}})", drive=drive)
    (runner.folder / f"{name}.txt").unlink(missing_ok=True)
    spice.run(deck, runner.folder, name)
    table = read_columns(runner.folder / f"{name}.txt", 4)
    if table[-1, 0] < stop * (1 - 1e-6):
        raise PlotError(f"power-up at {corner}, {ramp * 1e6:g} us ramp, stopped at {table[-1, 0] * 1e6:.1f} us")
    check_alive(table[-1, 1], f"the end of a {ramp * 1e6:g} us ramp, {corner}")
    return runner.source, table[:, 0], table[:, 1], table[:, 3]


# ----------------------------------------------------------------------------
# large-sample record
# ----------------------------------------------------------------------------
def large_tc():
    """Trimmed TC of each sample of `make trim-large`, by corner."""
    try:
        with open(large.SAMPLES, newline="") as handle:
            rows = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
    except OSError as error:
        raise PlotError(f"cannot read {large.SAMPLES}: {error.strerror}") from error
    if len(rows) < 2 or "corner" not in rows[0] or "tc_ppm" not in rows[0]:
        raise PlotError(f"{large.SAMPLES}: no corner and tc_ppm columns")
    head = rows[0]
    corner_at, tc_at = head.index("corner"), head.index("tc_ppm")
    found = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(head):
            raise PlotError(f"{large.SAMPLES}: row {number} has {len(row)} fields, not {len(head)}")
        try:
            found.setdefault(row[corner_at], []).append(float(row[tc_at]))
        except ValueError as error:
            raise PlotError(f"{large.SAMPLES}: row {number} holds no number for tc_ppm") from error
    return {corner: np.array(values) for corner, values in found.items()}


def record_date():
    """The day of the large-sample run, as its record gives it, or None."""
    try:
        found = re.search(r"\bon (\d{4}-\d{2}-\d{2})\b", large.RECORD.read_text())
    except OSError:
        return None
    return found[1] if found else None


def tc_limits():
    """The trimmed TC bar and its stretch, from the specification."""
    with open(spice.LIMITS, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    try:
        return float(rows["trimmed_tc"]["max"]), float(rows["trimmed_tc_stretch"]["max"])
    except KeyError as error:
        raise PlotError(f"{spice.LIMITS} gives no max for {error}") from error


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------
def save(figure, name, caption):
    caption = caption[0].upper() + caption[1:]
    lines = textwrap.wrap(f"{caption}. Drawn by {MADE_BY}.", CAPTION_WIDTH)
    figure.text(0.005, 0.012, "\n".join(lines), fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.01 + 0.033 * len(lines), 1, 1))

    # Quantize to a palette, because the overlaid mismatch curves blend into
    # enough shades to make a full-colour PNG several times larger. Refine the
    # palette by k-means, since median cut alone gave a lone curve beside
    # twenty others the colour of its neighbours.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    text = PngImagePlugin.PngInfo()
    text.add_text("Title", name)
    text.add_text("Description", f"Generated by {MADE_BY}. {caption}.")
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE, kmeans=3)
    image.save(DOC / name, optimize=True, pnginfo=text)
    print(f"plots: doc/{name}")


def draw_trimmed(sweeps, limit):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=SIZE, dpi=DPI, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        worst = 0.0
        for sample, (code, sweep) in sorted(sweeps[corner].items()):
            where = f"{corner} sample {sample}"
            shift = (sweep.vref - room_value(sweep, where)) * 1e3
            axis.plot(sweep.temperature, shift, color=COLOURS[corner], linewidth=0.8, alpha=0.7)
            worst = max(worst, trim.box_tc(sweep))
        axis.set_title(f"{corner}, {len(sweeps[corner])} samples\nworst TC {worst:.1f} ppm/C "
                       f"(limit {limit:g})", fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.set_xticks([-40, 0, 40, 80, 125])
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("VREF - VREF(27 C) (mV)")
    command = " ".join(sim_command("trim", ["CORNER"], TRIM_SAMPLES))
    save(figure, "trimmed_vref_temperature.png",
         f"Trimmed to the production target, CI's mismatch samples from `{command}` at signoff's default seed "
         f"{SEED}, extracted bgr_core, {CELLS}")


def draw_code(runs):
    source, room = runs["typical"]
    codes = sorted(room)
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.plot(codes, [room[one] * 1e3 for one in codes], marker="o", markersize=3)
    axis.set_xlabel("trim code")
    axis.set_ylabel("VREF at 27 C (mV)")
    axis.set_xticks([*range(trim.CODE_MIN, trim.CODE_MAX, 4), trim.CODE_MAX])
    axis.set_title("VREF at 27 C against trim code", fontsize=10)
    axis.grid(True, alpha=0.3)
    save(figure, "vref_code.png", f"{source}, {CELLS}")


def draw_temperature(runs):
    source, goal, nearest, sweeps = runs["typical"]
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for code, sweep in sorted(sweeps.items()):
        label = f"code {code}"
        if code == nearest:
            label += f", trimmed ({trim.box_tc(sweep):.1f} ppm/C)"
        axis.plot(sweep.temperature, sweep.vref * 1e3, marker="o", markersize=3, label=label)
    axis.axhline(goal * 1e3, color="grey", linestyle=":", label=f"production target {goal:.4f} V at 27 C")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF (mV)")
    axis.set_title("VREF against temperature", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5))
    save(figure, "vref_temperature.png", f"{source}, {CELLS}")


def draw_loop(runs):
    source, frequency, loop_gain = runs["typical"]
    crossover, margin = measure.phase_margin(frequency, loop_gain)
    magnitude = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    # Shift the unwrapped phase by whole turns so that it meets the crossover
    # where phase_margin reads it, between -360 and 0 degrees.
    at_crossover = np.interp(np.log10(crossover), np.log10(frequency), phase)
    phase -= 360.0 * np.ceil(at_crossover / 360.0)
    at_crossover = margin - 180.0

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    upper.semilogx(frequency, magnitude)
    upper.axhline(0, color="grey", linewidth=0.8)
    upper.set_ylabel("|T| (dB)")
    upper.set_title(f"Loop gain, code {NOMINAL_CODE}, 5 pF load: crossover {crossover / 1e3:.0f} kHz, "
                    f"phase margin {margin:.1f} deg", fontsize=10)
    lower.semilogx(frequency, phase)
    lower.axhline(-180, color="grey", linewidth=0.8)
    lower.vlines(crossover, -180, at_crossover, color="tab:red", linewidth=3)
    lower.text(crossover * 1.4, (at_crossover - 180) / 2, f"phase margin {margin:.1f} deg", color="tab:red",
               fontsize=8, va="center")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axis in (upper, lower):
        axis.axvline(crossover, color="tab:red", linestyle=":", linewidth=0.8)
        axis.grid(True, which="both", alpha=0.3)
    save(figure, "loop_gain.png", f"Tian probe between bgr_amp and VREF, {source}, {CELLS}")


def draw_psrr(runs):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        _, frequency, response = runs[corner]
        axis.semilogx(frequency, -20 * np.log10(np.abs(response)), color=COLOURS[corner], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title(f"Supply rejection, code {NOMINAL_CODE}, 5 pF load, 10 Ohm supply resistance", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "psrr.png", f"Corners without mismatch, extracted bgr_core, {CELLS}")


def draw_noise(runs):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        _, frequency, density = runs[corner]
        bands = ", ".join(f"{noise.band_rms(frequency, density, low, high) * 1e6:.1f} uV rms "
                          f"{noise.band_name(band)}" for band, (low, high) in noise.BANDS.items())
        axis.loglog(frequency, density * 1e6, color=COLOURS[corner], label=f"{corner}: {bands}")
    for _, high in noise.BANDS.values():
        axis.axvline(high, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density (uV/sqrt(Hz))")
    axis.set_title(f"Output noise density of VREF, code {NOMINAL_CODE}, 5 pF load", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "noise.png",
         f"Noise analysis on the Sparse solver from the node voltages of a power-up, band edges dotted, "
         f"corners without mismatch, extracted bgr_core, {CELLS}")


def draw_power_up(runs):
    samples = {key[1]: run for key, run in runs.items() if key[0] == "sample"}
    worst = max(samples, key=lambda sample: samples[sample][4])
    ramp_us = float(FAST_RAMP) * 1e6
    read_us = READ_AFTER * 1e6

    figure = plt.figure(figsize=TALL, dpi=DPI)
    grid = figure.add_gridspec(2, 2, width_ratios=(3, 2))
    upper = figure.add_subplot(grid[0, 0])
    lower = figure.add_subplot(grid[1, 0], sharex=upper)
    slow = figure.add_subplot(grid[:, 1])

    # fast ramp, mismatch samples
    for sample, (time, vref, vdd, final, settle) in sorted(samples.items()):
        if sample == worst:
            style = dict(color="black", linewidth=1.2, zorder=3)
            label = f"VREF, sample {sample} (slowest)"
        else:
            style = dict(color=COLOURS[RAMP_CORNER], linewidth=0.8)
            label = f"VREF, other {len(samples) - 1} samples" if sample == min(set(samples) - {worst}) else None
        upper.plot(time * 1e6, vref, label=label, **style)
        lower.plot(time * 1e6, (vref - final) * 1e3, **style)
    time, _, vdd, _, settle = samples[worst]
    upper.plot(time * 1e6, vdd, color="grey", linestyle="--", linewidth=1, label="VDD")
    upper.set_ylabel("voltage (V)")
    upper.set_title(f"{ramp_us:g} us supply ramp, {RAMP_CORNER}, {len(samples)} mismatch samples", fontsize=10)
    upper.legend(fontsize=7, loc="lower right")
    upper.tick_params(labelbottom=False)

    band = BAND * 1e3
    lower.axhspan(-band, band, color="0.9", linewidth=0)
    for level in (-band, band):
        lower.axhline(level, color="grey", linewidth=0.8)
    lower.axvline(settle * 1e6, color="black", linestyle=":", linewidth=1)
    lower.text(settle * 1e6 + 2, -0.8 * band, f"all within {band:g} mV after {settle * 1e6:.1f} us",
               fontsize=8, va="center")
    lower.set_ylim(-2.5 * band, 2.5 * band)
    lower.set_ylabel("VREF - final VREF (mV)")
    lower.set_xlabel("time after the end of the ramp (us)")
    for axis in (upper, lower):
        axis.axvline(read_us, color="tab:red", linestyle="--", linewidth=0.8)
        axis.axvline(0, color="grey", linestyle=":", linewidth=0.8)
        axis.grid(True, alpha=0.3)
    lower.text(read_us - 2, 1.6 * band, "settling rows\nread here", color="tab:red", fontsize=7, ha="right",
               va="center")
    upper.set_xlim(-ramp_us, read_us + 10)

    # slow ramp, corners without mismatch
    for corner in RAMP_CORNERS:
        _, time, vref, vdd = runs["nominal", corner]
        slow.plot(time * 1e6, vdd, color=COLOURS[corner], linestyle="--", linewidth=1, label=f"VDD, {corner}")
        slow.plot(time * 1e6, vref, color=COLOURS[corner], linewidth=1.2, label=f"VREF, {corner}")
    slow.axvline(SLOW_RAMP * 1e6, color="grey", linestyle=":", linewidth=0.8)
    slow.set_title(f"{SLOW_RAMP * 1e3:g} ms supply ramp, no mismatch", fontsize=10)
    slow.set_xlabel("time (us)")
    slow.set_ylabel("voltage (V)")
    slow.grid(True, alpha=0.3)
    slow.legend(fontsize=7, loc="upper left")

    save(figure, "power_up.png",
         f"Code {NOMINAL_CODE}, 5 pF load, trim pins ramped with VDD, extracted bgr_core, {CELLS}. "
         f"{ramp_us:g} us ramp: the {len(samples)} mismatch samples of row settling_samples at {RAMP_CORNER}, "
         f"signoff's default seed {SEED}, from `{' '.join(ramp_command())}`, each deck run again to write VREF "
         "and VDD. "
         f"{SLOW_RAMP * 1e3:g} ms ramp: {' and '.join(RAMP_CORNERS)} corners without mismatch, run by hand")


def enable_edges(time, enable):
    """Times at which en crosses half its high level, falling and rising, after the supply ramp."""
    half = enable.max() / 2
    high = enable > half
    steps = np.nonzero(np.diff(high.astype(int)))[0]
    falls = [float(time[step + 1]) for step in steps if high[step]]
    rises = [float(time[step + 1]) for step in steps if not high[step] and falls and time[step] > falls[0]]
    if not falls or len(rises) != len(falls):
        raise PlotError(f"en falls {len(falls)} times and rises {len(rises)} times, so no figure is drawn")
    return list(zip(falls, rises))


def draw_power_down(runs):
    _, time, _, enable = runs[DOWN_CORNERS[0]]
    pulses = enable_edges(time, enable)
    keys = ("wake_us", "pulse_us", "partial_us")
    if len(pulses) != len(keys):
        raise PlotError(f"en goes low {len(pulses)} times, not {len(keys)} times as the wake and pulse figures "
                        "read it")

    figure = plt.figure(figsize=TALL, dpi=DPI)
    grid = figure.add_gridspec(2, len(pulses))
    whole = figure.add_subplot(grid[0, :])
    zooms = [figure.add_subplot(grid[1, index]) for index in range(len(pulses))]

    for corner in DOWN_CORNERS:
        found, time, vref, enable = runs[corner]
        whole.plot(time * 1e6, enable, color=COLOURS[corner], linestyle="--", linewidth=1, label=f"en, {corner}")
        whole.plot(time * 1e6, vref, color=COLOURS[corner], linewidth=1.2, label=f"VREF, {corner}")
        for axis, (_, rise) in zip(zooms, pulses):
            window = (time > rise - 4e-6) & (time < rise + 20e-6)
            axis.plot(time[window] * 1e6, enable[window], color=COLOURS[corner], linestyle="--", linewidth=1)
            axis.plot(time[window] * 1e6, vref[window], color=COLOURS[corner], linewidth=1.2)
    whole.set_title(f"VREF and en, code {NOMINAL_CODE}, 5 pF load", fontsize=10)
    whole.legend(fontsize=7, loc="upper center", ncol=2 * len(DOWN_CORNERS))

    # wake-up and pulse, with the times that the deck reads
    for axis, (fall, rise), key in zip(zooms, pulses, keys):
        axis.set_title(f"en rises at {rise * 1e6:.0f} us after {(rise - fall) * 1e6:.0f} us low", fontsize=9)
        lines = [f"{corner}: {runs[corner][0][key]:.1f} us" for corner in DOWN_CORNERS]
        axis.text(0.97, 0.04, f"within {BAND * 1e3:g} mV of final VREF after\n" + "\n".join(lines),
                  transform=axis.transAxes, fontsize=7, ha="right", va="bottom")
    for axis in (whole, *zooms):
        axis.set_xlabel("time (us)")
        axis.set_ylabel("voltage (V)")
        axis.set_ylim(-0.2, 4.2)
        axis.grid(True, alpha=0.3)

    spans = " and ".join(f"from {fall * 1e6:.0f} to {rise * 1e6:.0f} us" for fall, rise in pulses)
    save(figure, "power_down.png",
         f"Power-down bench, code {NOMINAL_CODE}, 5 pF load, supply ramped over 10 us, en driven through 10 kOhm "
         f"and low {spans}, {' and '.join(DOWN_CORNERS)} corners without mismatch, from "
         f"`{' '.join(powerdown_command())}`, each deck run again to write VREF and en, extracted bgr_core, "
         f"{CELLS}")


def draw_histogram(tc, limit, stretch):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    top = max(limit, max(values.max() for values in tc.values())) * 1.05
    edges = np.arange(0, top + 1, 1.0)
    for corner, values in tc.items():
        axis.hist(values, bins=edges, color=COLOURS.get(corner), alpha=0.6,
                  label=f"{corner}, {values.size} samples, worst {values.max():.1f} ppm/C")
    axis.axvline(limit, color="black", linewidth=1.2, label=f"limit {limit:g} ppm/C")
    axis.axvline(stretch, color="black", linestyle="--", linewidth=1, label=f"stretch {stretch:g} ppm/C")
    axis.set_xlabel("box-method TC, -40 to 125 C (ppm/C)")
    axis.set_ylabel("samples")
    axis.set_title("Trimmed TC over mismatch", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    day = record_date()
    made = f" on {day}" if day else ""
    save(figure, "trimmed_tc_histogram.png",
         f"From {large.SAMPLES.relative_to(spice.ROOT)}, `make trim-large` at seed {large.SEED}{made}, "
         f"extracted bgr_core, {CELLS}")


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------
FAILURES = (BenchError, PlotError, trim.TrimError, measure.MeasureError, spice.SimulationError)


def hand_runs(prepared):
    """Each figure drawn from runs by hand, with its runs keyed as it reads them.

    A figure that re-runs the decks of a signoff run is left out where that
    run failed, which main has reported.
    """
    runs = [
        (draw_code,        {"typical": (code_curve,)}),
        (draw_temperature, {"typical": (temperature_curves,)}),
        (draw_loop,        {"typical": (loop_response, "typical")}),
        (draw_psrr,        {corner: (psrr_response, corner) for corner in CORNERS}),
        (draw_noise,       {corner: (noise_density, corner) for corner in CORNERS}),
    ]
    if "ramp" in prepared:
        jobs = {("nominal", corner): (power_up, corner, SLOW_RAMP) for corner in RAMP_CORNERS}
        jobs.update({("sample", sample): (settle_sample, folder, sample)
                     for sample, folder in prepared["ramp"].items()})
        runs.append((draw_power_up, jobs))
    if "powerdown" in prepared:
        runs.append((draw_power_down, {corner: (power_down, folder, corner)
                                       for corner, folder in prepared["powerdown"].items()}))
    return runs


FIGURE_NAMES = {
    "histogram":   draw_histogram,
    "code":        draw_code,
    "temperature": draw_temperature,
    "loop":        draw_loop,
    "psrr":        draw_psrr,
    "noise":       draw_noise,
    "power_up":    draw_power_up,
    "power_down":  draw_power_down,
    "trimmed":     draw_trimmed,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ductrim.plots")
    parser.add_argument("--reuse", action="store_true",
                        help="keep the trimmed-sample folders of an earlier run where they are complete")
    parser.add_argument("--only", type=lambda text: set(text.split(",")), default=set(FIGURE_NAMES),
                        help="draw these figures alone, with commas between them")
    arguments = parser.parse_args(argv)
    unknown = arguments.only - set(FIGURE_NAMES)
    if unknown:
        parser.error(f"no figure named {', '.join(sorted(unknown))}; the figures are {', '.join(FIGURE_NAMES)}")
    wanted = {FIGURE_NAMES[name] for name in arguments.only}

    try:
        limit, stretch = tc_limits()
    except (OSError, tomllib.TOMLDecodeError, PlotError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    # large-sample record
    failed = []
    if draw_histogram in wanted:
        try:
            tc = large_tc()
            check_data("draw_histogram", tc)
            draw_histogram(tc, limit, stretch)
        except FAILURES as error:
            failed.append(f"draw_histogram: {error}")

    # signoff runs whose decks are run again, one at a time at TRIM_JOBS cores
    prepared = {}
    for name, run, draw in (("ramp", run_ramp_samples, draw_power_up),
                            ("powerdown", run_powerdown, draw_power_down)):
        if draw not in wanted:
            continue
        try:
            prepared[name] = run()
        except FAILURES as error:
            failed.append(f"{run.__name__}: {error}")

    # runs by hand, at most WORKERS ngspice at once
    with ThreadPoolExecutor(WORKERS) as pool:
        submitted = [(draw, {key: pool.submit(*job) for key, job in jobs.items()})
                     for draw, jobs in hand_runs(prepared) if draw in wanted]
        for draw, futures in submitted:
            runs = {}
            for key, future in futures.items():
                try:
                    runs[key] = future.result()
                except FAILURES as error:
                    failed.append(f"{draw.__name__} at {key}: {error}")
            if len(runs) == len(futures):
                try:
                    check_data(draw.__name__, runs)
                    draw(runs)
                except FAILURES as error:
                    failed.append(f"{draw.__name__}: {error}")

    # CI's trimmed samples, one corner at a time at TRIM_JOBS cores
    if draw_trimmed in wanted:
        try:
            for corner in CORNERS:
                run_trim(corner, arguments.reuse)
            sweeps = {corner: trimmed_sweeps(corner) for corner in CORNERS}
            check_data("draw_trimmed", sweeps)
            draw_trimmed(sweeps, limit)
        except FAILURES as error:
            failed.append(f"trimmed samples: {error}")

    for line in failed:
        print(f"plots: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
