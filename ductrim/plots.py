# ----------------------------------------------------------------------------
# plots.py: typical characteristics for the datasheet
# ----------------------------------------------------------------------------
"""python3 -m ductrim.plots [--reuse] writes the curves of doc/*.png from
simulation runs, and fails without drawing where a run gives no data.

--reuse keeps the trimmed-sample folders of an earlier run when every sample
in them holds its sweep and figures.
"""
import argparse
import csv
import io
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

from . import bench, large, measure, spice, trim  # noqa: E402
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
RAMPS         = (10e-6, 1e-3)
RAMP_CORNERS  = ("typical", "slow_cold")
AFTER_RAMP    = 200e-6
SIZE          = (8, 3.6)
DPI           = 100
CAPTION_WIDTH = 150
PALETTE       = 64
CELLS         = "schematic bgr_amp and bgr_startup"
MADE_BY       = "`make plots` (python3 -m ductrim.plots)"


class PlotError(RuntimeError):
    pass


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
    out = trim_folder(corner)
    command = ["signoff", "sim", CONFIG, "trim", "--corner", corner, "--samples", str(TRIM_SAMPLES),
               "-j", str(TRIM_JOBS), "--out", str(out.relative_to(spice.ROOT))]
    print(f"plots: {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True)
    log = out.with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise PlotError(f"signoff sim of the trim bench at {corner} exited {done.returncode}; see {log}")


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
    name = f"loop_{NOMINAL_CODE}"
    control = ["op", 'echo "vref_op = $&v(vref_v)"', "ac dec 40 0.1 100meg",
               f"wrdata {name}.txt v(out_v) v(vref_v) i(vprobe_i)"]
    log = runner.simulate(name, bench.TIAN, control, NOMINAL_CODE, outputs=[f"{name}.txt"])
    check_alive(echoed(log, "vref_op"), f"code {NOMINAL_CODE}, {corner}")
    table = read_columns(runner.folder / f"{name}.txt", 9)
    loop_gain = measure.tian_loop_gain(table[:, 1] + 1j * table[:, 2], table[:, 4] + 1j * table[:, 5],
                                       table[:, 7] + 1j * table[:, 8])
    return runner.source, table[:, 0], loop_gain


def psrr_response(corner):
    """VREF over the supply's small signal at the nominal code, as the psrr bench takes it."""
    runner = runner_at("psrr", corner)
    name = f"psrr_{NOMINAL_CODE}"
    control = ["op", 'echo "vref_op = $&v(vref)"', "ac dec 20 1 1meg", f"wrdata {name}.txt v(vref)"]
    log = runner.simulate(name, bench.TOP, control, NOMINAL_CODE, outputs=[f"{name}.txt"], supply="dc {vdd} ac 1")
    check_alive(echoed(log, "vref_op"), f"code {NOMINAL_CODE}, {corner}")
    table = read_columns(runner.folder / f"{name}.txt", 3)
    return runner.source, table[:, 0], table[:, 1] + 1j * table[:, 2]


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
    # enough shades to make a full-colour PNG several times larger.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    text = PngImagePlugin.PngInfo()
    text.add_text("Title", name)
    text.add_text("Description", f"Generated by {MADE_BY}. {caption}.")
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE)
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
    save(figure, "trimmed_vref_temperature.png",
         f"Trimmed to the production target, CI's mismatch samples from `signoff sim {CONFIG} trim --samples "
         f"{TRIM_SAMPLES}`, extracted bgr_core, {CELLS}")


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


def draw_power_up(runs):
    figure, axes = plt.subplots(1, len(RAMPS), figsize=SIZE, dpi=DPI, sharey=True)
    for axis, ramp in zip(axes, RAMPS):
        for corner in RAMP_CORNERS:
            _, time, vref, vdd = runs[corner, ramp]
            axis.plot(time * 1e6, vdd, color=COLOURS[corner], linestyle="--", linewidth=1,
                      label=f"VDD, {corner}")
            axis.plot(time * 1e6, vref, color=COLOURS[corner], linewidth=1.2, label=f"VREF, {corner}")
        axis.axvline(ramp * 1e6, color="grey", linestyle=":", linewidth=0.8)
        axis.set_title(f"{ramp * 1e3:g} ms supply ramp" if ramp >= 1e-3 else f"{ramp * 1e6:g} us supply ramp",
                       fontsize=10)
        axis.set_xlabel("time (us)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("voltage (V)")
    axes[-1].legend(fontsize=7, loc="upper left")
    save(figure, "power_up.png", f"Code {NOMINAL_CODE}, 5 pF load, trim pins ramped with VDD, "
         f"{' and '.join(RAMP_CORNERS)} corners without mismatch, extracted bgr_core, {CELLS}")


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
    save(figure, "trimmed_tc_histogram.png",
         f"From {large.SAMPLES.relative_to(spice.ROOT)}, `make trim-large` at seed {large.SEED}, "
         f"extracted bgr_core, {CELLS}")


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------
FAILURES = (BenchError, PlotError, trim.TrimError, measure.MeasureError, spice.SimulationError)


def hand_runs():
    """Each figure drawn from runs by hand, with its runs keyed as it reads them."""
    return [
        (draw_code,        {"typical": (code_curve,)}),
        (draw_temperature, {"typical": (temperature_curves,)}),
        (draw_loop,        {"typical": (loop_response, "typical")}),
        (draw_psrr,        {corner: (psrr_response, corner) for corner in CORNERS}),
        (draw_power_up,    {(corner, ramp): (power_up, corner, ramp)
                            for corner in RAMP_CORNERS for ramp in RAMPS}),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ductrim.plots")
    parser.add_argument("--reuse", action="store_true",
                        help="keep the trimmed-sample folders of an earlier run where they are complete")
    arguments = parser.parse_args(argv)

    try:
        limit, stretch = tc_limits()
    except (OSError, tomllib.TOMLDecodeError, PlotError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    # large-sample record
    failed = []
    try:
        draw_histogram(large_tc(), limit, stretch)
    except FAILURES as error:
        failed.append(f"draw_histogram: {error}")

    # runs by hand, at most WORKERS ngspice at once
    with ThreadPoolExecutor(WORKERS) as pool:
        submitted = [(draw, {key: pool.submit(*job) for key, job in jobs.items()}) for draw, jobs in hand_runs()]
        for draw, futures in submitted:
            runs = {}
            for key, future in futures.items():
                try:
                    runs[key] = future.result()
                except FAILURES as error:
                    failed.append(f"{draw.__name__} at {key}: {error}")
            if len(runs) == len(futures):
                try:
                    draw(runs)
                except FAILURES as error:
                    failed.append(f"{draw.__name__}: {error}")

    # CI's trimmed samples, one corner at a time at TRIM_JOBS cores
    try:
        for corner in CORNERS:
            run_trim(corner, arguments.reuse)
        draw_trimmed({corner: trimmed_sweeps(corner) for corner in CORNERS}, limit)
    except FAILURES as error:
        failed.append(f"trimmed samples: {error}")

    for line in failed:
        print(f"plots: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
