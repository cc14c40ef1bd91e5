# ----------------------------------------------------------------------------
# spread.py: trim spread over a large mismatch sample, model
# ----------------------------------------------------------------------------
"""python3 -m ductrim.spread [--samples N] [--corners C ...] writes
doc/runs/spread.md.
"""
import argparse
import csv
import math
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import date

import numpy as np

from . import model, spice, trim
from .bench import TEMPERATURES, committed_target, trim_bench
from .runner import NOMINAL_CODE, WINDOW_V, BenchError, Runner

RECORD        = spice.ROOT / "doc" / "runs" / "spread.md"
WORK          = spice.ROOT / "build" / "work" / "spread"
CI_VALUES     = spice.ROOT / "build" / "signoff" / "ductrim" / "spec" / "values.csv"
LARGE_SAMPLES = spice.ROOT / "doc" / "runs" / "trim_large_samples.csv"
LARGE_RECORD  = spice.ROOT / "doc" / "runs" / "trim_large.md"
MADE_BY       = "`make spread` (python3 -m ductrim.spread)"

CORNERS       = ("typical", "slow_cold", "fast_hot")
SAMPLES       = 10000
BATCH         = 2000
WORKERS       = 3
UNITS         = 2000
STRIPS        = 2000
COPIES        = 200
AMP_TEMPS     = (-40.0, 27.0, 125.0)

# corner      devices  amplifier  samples
SEEDS = {
    "typical":   (101,     102,       103),
    "slow_cold": (201,     202,       203),
    "fast_hot":  (301,     302,       303),
}

# Strings of bgr_core in small strips (w=1u l=3.02u) and large strips (w=1u l=54u)
Q2_UNITS      = model.Q1_UNITS * model.RATIO
R1_STRIPS     = 47
RT_STRIPS     = (1, 2, 4, 8, 16)
RA_LARGE      = 3
RA_SMALL      = 10
RB_LARGE      = 23

PERCENTILES   = (0.1, 1, 50, 99, 99.9)
SHORT_PERCENT = (1, 50, 99)

# name              about                            unit     worst   format
FIGURES = {
    "target_vref":    ("Own trim target, VREF at 27 C", "V",     "far",  ".5f"),
    "target_code":    ("Own trim target, code",         "",      "far",  ".2f"),
    "trim_code":      ("Trimmed code",                  "",      "far",  ".2f"),
    "tc_ppm":         ("Box-method TC after trim",      "ppm/C", "max",  ".2f"),
    "err_mv":         ("Trim error, magnitude",         "mV",    "max",  ".3f"),
    "err_signed_mv":  ("Trim error, signed",            "mV",    "far",  ".3f"),
}


class SpreadError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# combining draws into model inputs
# ----------------------------------------------------------------------------
def string_error(errors, ohms=None):
    """Relative error of a series string from the relative errors of its strips (last axis).

    ohms weights each strip by its nominal value, for strings of mixed strips.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim == 0 or errors.shape[-1] == 0:
        raise SpreadError("a resistor string needs at least one strip")
    if not np.all(np.isfinite(errors)):
        raise SpreadError("a strip error is not a finite number")
    if ohms is None:
        return errors.mean(axis=-1)
    ohms = np.asarray(ohms, dtype=float)
    if ohms.shape != errors.shape[-1:] or np.any(ohms <= 0):
        raise SpreadError(f"{errors.shape[-1]} strips need as many positive values, got shape {ohms.shape}")
    return (errors * ohms).sum(axis=-1) / ohms.sum()


def _mean_area(areas, what):
    areas = np.asarray(areas, dtype=float)
    if areas.ndim == 0 or areas.shape[-1] == 0:
        raise SpreadError(f"{what} needs at least one unit")
    if not np.all(np.isfinite(areas)) or np.any(areas <= 0):
        raise SpreadError(f"an area factor of {what} is not a positive number")
    return areas.mean(axis=-1)


def dvbe_error(q1_areas, q2_areas, emission, celsius=model.T0_C):
    """dVBE error at the given temperature from the unit area factors of Q1 and Q2 (last axis)."""
    scale = emission * float(model.thermal_voltage(celsius))
    return scale * np.log(_mean_area(q2_areas, "Q2") / _mean_area(q1_areas, "Q1"))


def vbe_shift(q1_areas, emission, celsius=model.T0_C):
    """Shift of Q1's own VBE at the given temperature from its unit area factors."""
    return -emission * float(model.thermal_voltage(celsius)) * np.log(_mean_area(q1_areas, "Q1"))


@dataclass(frozen=True)
class Sigmas:
    """Mismatch found by the block runs of one corner."""
    ln_area:        float
    ln_area_mean:   float
    small:          float
    small_mean:     float
    large:          float
    large_mean:     float
    offset:         float
    offset_mean:    float
    offset_drift:   float
    offset_tc:      float
    offset_corr:    float
    distinct:       dict


def draw_inputs(rng, sigmas, parameters, count):
    """Model inputs of count samples, each from its own unit, strip and amplifier draws.

    The area factors and the offset are drawn about their nominal values. The
    strips keep the mean shift that the kit's rppd mismatch section gives every
    strip, because the transistor runs that the spread is set against carry it too.
    """
    areas = np.exp(rng.normal(0.0, sigmas.ln_area, (count, model.Q1_UNITS + Q2_UNITS)))
    q1, q2 = areas[:, :model.Q1_UNITS], areas[:, model.Q1_UNITS:]
    small = rng.normal(sigmas.small_mean, sigmas.small, (count, 2 * R1_STRIPS + model.R2_STRIPS
                                                         + sum(RT_STRIPS) + RA_SMALL))
    large = rng.normal(sigmas.large_mean, sigmas.large, (count, RA_LARGE + RB_LARGE))
    offset = rng.normal(0.0, sigmas.offset, count)

    # split the small strips by string
    bounds = np.cumsum([R1_STRIPS, R1_STRIPS, model.R2_STRIPS, *RT_STRIPS])
    r1a, r1b, r2, *segments, ra_small = np.split(small, bounds, axis=1)
    ra_ohms = [parameters["rl0"]] * RA_LARGE + [parameters["rs0"]] * RA_SMALL

    emission = parameters["nf"]
    inputs = {
        "vos":      offset,
        "dvbe_err": dvbe_error(q1, q2, emission),
        "vbe0":     parameters["vbe0"] + vbe_shift(q1, emission),
        "dr1a":     string_error(r1a),
        "dr1b":     string_error(r1b),
        "dr2":      string_error(r2),
        "dra":      string_error(np.hstack([large[:, :RA_LARGE], ra_small]), ra_ohms),
        "drb":      string_error(large[:, RA_LARGE:]),
    }
    for bit, segment in enumerate(segments):
        inputs[f"drt{bit}"] = string_error(segment)
    return inputs


def with_offset_drift(inputs, sigmas, parameters):
    """The same samples with each offset drifting in proportion to itself, as the amplifier copies do."""
    drifting = dict(inputs)
    drifting["vos_tc1"] = parameters["vos_tc1"] + sigmas.offset_tc * inputs["vos"]
    return drifting


# ----------------------------------------------------------------------------
# statistics
# ----------------------------------------------------------------------------
def statistics(values, worst="max", centre=None, percentiles=PERCENTILES):
    """Worst, mean, sigma and percentiles; worst is the largest, the smallest, or the farthest from centre."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise SpreadError(f"statistics need at least two values, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise SpreadError("statistics of a value that is not a finite number")
    if worst == "max":
        extreme = values.max()
    elif worst == "min":
        extreme = values.min()
    elif worst == "far":
        middle = np.median(values) if centre is None else centre
        extreme = values[np.argmax(np.abs(values - middle))]
    else:
        raise SpreadError(f"no rule {worst!r} for the worst value")
    found = {"worst": float(extreme), "mean": float(values.mean()), "sigma": float(values.std(ddof=1))}
    for percent, value in zip(percentiles, np.percentile(values, percentiles)):
        found[percent] = float(value)
    return found


# ----------------------------------------------------------------------------
# inputs from other runs
# ----------------------------------------------------------------------------
CI_ROWS = {"trimmed_tc": "tc_ppm", "trim_error": "err_mv"}
_WHERE  = re.compile(r"^(\w+) sample (\d+)$")


def read_ci_values(path):
    """Per-sample trimmed TC and trim error of signoff run's values.csv, by corner."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SpreadError(f"cannot read {path}: {error.strerror}") from error
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise SpreadError(f"{path}: no row, where and value columns")
    found = {}
    for number, row in enumerate(rows, start=2):
        if row["row"] not in CI_ROWS:
            continue
        match = _WHERE.match((row["where"] or "").strip())
        if not match:
            raise SpreadError(f"{path}: line {number} has where {row['where']!r}, not 'CORNER sample N'")
        try:
            value = float(row["value"])
        except (TypeError, ValueError) as error:
            raise SpreadError(f"{path}: line {number} has no numeric value") from error
        found.setdefault(match[1], {}).setdefault(CI_ROWS[row["row"]], []).append(value)
    return found


LARGE_COLUMNS = ("tc_ppm", "err_mv", "trim_code")


def read_large_samples(path):
    """Per-sample tc_ppm, err_mv and trim_code of the large-sample transistor run, by corner."""
    try:
        lines = [line for line in open(path).read().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise SpreadError(f"cannot read {path}: {error.strerror}") from error
    if not lines:
        raise SpreadError(f"{path}: no samples")
    head = lines[0].split(",")
    missing = [name for name in ("corner", *LARGE_COLUMNS) if name not in head]
    if missing:
        raise SpreadError(f"{path}: no column {missing[0]}")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(head):
            raise SpreadError(f"{path}: a line has {len(fields)} fields, not {len(head)} ({line[:40]!r})")
        row = dict(zip(head, fields))
        try:
            values = {name: float(row[name]) for name in LARGE_COLUMNS}
        except ValueError as error:
            raise SpreadError(f"{path}: a line is not numeric ({line[:40]!r})") from error
        corner = found.setdefault(row["corner"], {name: [] for name in LARGE_COLUMNS})
        for name, value in values.items():
            corner[name].append(value)
    return found


def read_cpu_per_sample(path):
    """CPU minutes a sample that the large-sample record states."""
    try:
        text = open(path).read()
    except OSError as error:
        raise SpreadError(f"cannot read {path}: {error.strerror}") from error
    match = re.search(r"([0-9.]+) CPU minutes a sample", text)
    if not match:
        raise SpreadError(f"{path} states no CPU minutes a sample")
    return float(match[1])


def read_raw(path):
    """Names and values (points by vectors) of a real binary rawfile of ngspice."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SpreadError(f"cannot read {path}: {error.strerror}") from error
    marker = b"Binary:\n"
    at = data.find(marker)
    if at < 0:
        raise SpreadError(f"{path}: not a binary rawfile")
    head = data[:at].decode("ascii", "replace").splitlines()
    try:
        fields = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in head if not line.startswith("\t")}
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        start = head.index("Variables:") + 1
        names = [head[start + index].split()[1] for index in range(count)]
    except (KeyError, ValueError, IndexError) as error:
        raise SpreadError(f"{path}: its header cannot be read ({error})") from error
    if "real" not in fields.get("Flags", ""):
        raise SpreadError(f"{path}: holds complex values")
    values = np.frombuffer(data[at + len(marker):], dtype="<f8")
    if values.size != count * points:
        raise SpreadError(f"{path}: {values.size} values for {points} points of {count} vectors")
    return names, values.reshape(points, count)


def column(names, table, node):
    try:
        return table[:, names.index(f"v({node})")]
    except ValueError:
        raise SpreadError(f"no vector v({node}) in the rawfile") from None


# ----------------------------------------------------------------------------
# block mismatch runs
# ----------------------------------------------------------------------------
def independence(values):
    """Count of distinct draws and the correlation of neighbouring instances."""
    distinct = int(np.unique(np.round(values / np.abs(values).mean(), 12)).size)
    neighbour = float(np.corrcoef(values[:-1], values[1:])[0, 1])
    return distinct, neighbour


def device_runs(corner, parameters):
    """npn13G2 units at Q1's unit current and rppd strips, each a separate instance, at 27 C."""
    current = parameters["iref"]
    small_a, large_a = model.BRANCH_A, model.DIVIDER_A
    lines = []
    for index in range(UNITS):
        lines += [f"Iq{index} 0 q{index} {current:.6g}", f"Xq{index} q{index} q{index} 0 0 npn13G2 Nx=1 selft=0"]
    for index in range(STRIPS):
        lines += [f"Is{index} 0 s{index} {small_a}", f"Xs{index} s{index} 0 0 rppd {model.SMALL_STRIP}",
                  f"Il{index} 0 l{index} {large_a}", f"Xl{index} l{index} 0 0 rppd {model.LARGE_STRIP}"]
    control = [f"option temp={model.T0_C}", "op", "set filetype=binary", "write devices.raw"]

    seed = SEEDS[corner][0]
    drawn = Runner("spread", corner, seed=seed, folder=WORK / corner / "devices")
    drawn.block("devices", "\n".join(lines) + "\n", control)
    names, table = read_raw(drawn.folder / "devices.raw")
    vbe = np.array([column(names, table, f"q{index}")[-1] for index in range(UNITS)])
    small = np.array([column(names, table, f"s{index}")[-1] for index in range(STRIPS)]) / small_a
    large = np.array([column(names, table, f"l{index}")[-1] for index in range(STRIPS)]) / large_a

    # nominal instances, same deck without mismatch
    nominal = Runner("spread", corner, folder=WORK / corner / "nominal")
    nominal.block("nominal", "\n".join(lines[:2] + lines[2 * UNITS:2 * UNITS + 4]) + "\n",
                  [*control[:3], "write nominal.raw"])
    names, table = read_raw(nominal.folder / "nominal.raw")
    vbe0, small0, large0 = (column(names, table, "q0")[-1], column(names, table, "s0")[-1] / small_a,
                            column(names, table, "l0")[-1] / large_a)

    distinct = {}
    for what, values in (("npn13G2 VBE", vbe), ("small strip", small), ("large strip", large)):
        count, neighbour = independence(values)
        if count < values.size or abs(neighbour) > 4 / math.sqrt(values.size):
            raise SpreadError(f"{corner}: the {what} instances of one deck do not draw independently "
                              f"({count} distinct of {values.size}, neighbour correlation {neighbour:.3f})")
        distinct[what] = (count, values.size, neighbour)

    scale = parameters["nf"] * float(model.thermal_voltage(model.T0_C))
    return {
        "ln_area":      float(vbe.std(ddof=1) / scale),
        "ln_area_mean": float(-(vbe.mean() - vbe0) / scale),
        "small":        float((small / small0).std(ddof=1)),
        "small_mean":   float(small.mean() / small0 - 1),
        "large":        float((large / large0).std(ddof=1)),
        "large_mean":   float(large.mean() / large0 - 1),
        "distinct":     distinct,
    }


def unit_vbe(parameters, celsius):
    """VBE of one unit at iref from the fitted curve."""
    return float(model.vbe_curve(celsius, parameters["vg0"], parameters["vbe0"], parameters["eta"]))


def amplifier_copies(corner, parameters):
    """Input offsets of separate bgr_amp copies in the offset fixture of ductrim.model, at AMP_TEMPS.

    Every temperature is a power-up of its own in one deck, so a copy keeps
    its draw across the temperatures.
    """
    emitter = model.common_emitter(parameters)
    lines = ["Vsupply supply 0 pwl(0 0 10u {vdd})", "Vtarget target 0 1.2", "Vcm cm 0 0.7"]
    for index in range(COPIES):
        lines += [*model.amplifier_fixture(index, "supply", parameters["gain"]),
                  f".save v(inp{index}) v(inn{index}) v(out{index})"]
    control = ["set filetype=binary"]
    for step, celsius in enumerate(AMP_TEMPS):
        control += [f"option temp={celsius}", f"alter vcm dc = {unit_vbe(parameters, celsius) + emitter:.6f}",
                    "tran 10u 300u 0 1u", f"write amp_{step}.raw"]
    runner = Runner("spread", corner, seed=SEEDS[corner][1], folder=WORK / corner / "amplifier")
    runner.block("amplifier", "\n".join(lines) + "\n", control)

    offsets = np.empty((len(AMP_TEMPS), COPIES))
    for step, celsius in enumerate(AMP_TEMPS):
        names, table = read_raw(runner.folder / f"amp_{step}.raw")
        for index in range(COPIES):
            offset = column(names, table, f"inp{index}") - column(names, table, f"inn{index}")
            out = column(names, table, f"out{index}")[-1]
            if abs(offset[-1] - offset[-2]) > 1e-6 or not 1.0 < out < 1.4:
                raise SpreadError(f"{corner}: amplifier copy {index} did not settle at {celsius:g} C (out {out:.3f} V)")
            offsets[step, index] = offset[-1]
    room = offsets[AMP_TEMPS.index(model.T0_C)]
    drift = offsets[-1] - offsets[0]
    return {
        "offset":       float(room.std(ddof=1)),
        "offset_mean":  float(room.mean() - parameters["vos0"]),
        "offset_drift": float(drift.std(ddof=1)),
        "offset_tc":    float(np.polyfit(room, drift, 1)[0] / (AMP_TEMPS[-1] - AMP_TEMPS[0])),
        "offset_corr":  float(np.corrcoef(room, drift)[0, 1]),
    }


def corner_blocks(corner):
    """Fit and runs without mismatch, then the block mismatch runs, at one corner."""
    fitted = model.fit(Runner("spread", corner, folder=WORK / corner / "fit"))
    goal, _ = committed_target()
    vref = model_batch(WORK / corner / "model_nominal", fitted.parameters, {"vos": np.zeros(1)},
                       spice.corners()[corner].vdd)
    model_figures, missing = trim_sample(vref[:, :, 0], goal)
    if missing:
        raise SpreadError(f"{corner}: the model without mismatch gives no {missing}")
    transistor_figures = trim_bench(Runner("spread", corner, folder=WORK / corner / "trim_nominal"))
    nominal = {"model": model_figures, "transistors": transistor_figures}

    found = device_runs(corner, fitted.parameters)
    found.update(amplifier_copies(corner, fitted.parameters))
    return fitted, Sigmas(**found), nominal


# ----------------------------------------------------------------------------
# model runs
# ----------------------------------------------------------------------------
def model_deck(parameters, inputs, vdd):
    """Every sample an instance with its own card; one code source decoded into the five bits."""
    count = len(next(iter(inputs.values())))
    lines = ["* ductrim model spread", f"Vsupply vdd 0 {vdd}", "Vcode code 0 0"]
    for bit in range(5):
        lines.append(f"Bbit{bit} trim{bit} 0 v = {vdd} * (floor((v(code) + 0.5) / {2 ** bit})"
                     f" - 2 * floor((v(code) + 0.5) / {2 ** (bit + 1)}))")
    for index in range(count):
        card = dict(parameters)
        card.update({name: float(values[index]) for name, values in inputs.items()})
        lines.append(model.model_card(card, f"sample{index}").rstrip())
        lines.append(f"Nref{index} vdd 0 vref{index} vdd trim0 trim1 trim2 trim3 trim4 sample{index}")
    control = [f"pre_osdi {model.OSDI}", "set filetype=binary"]
    for step, celsius in enumerate(TEMPERATURES):
        control += [f"option temp={celsius}", f"dc vcode {trim.CODE_MIN} {trim.CODE_MAX} 1", f"write temp_{step}.raw"]
    return "\n".join([*lines, ".control", *control, ".endc", ".end", ""])


def model_batch(folder, parameters, inputs, vdd):
    """VREF by temperature, code and sample."""
    count = len(next(iter(inputs.values())))
    spice.run(model_deck(parameters, inputs, vdd), folder, "spread")
    codes = np.arange(trim.CODE_MIN, trim.CODE_MAX + 1)
    vref = np.empty((len(TEMPERATURES), codes.size, count))
    for step in range(len(TEMPERATURES)):
        names, table = read_raw(folder / f"temp_{step}.raw")
        if table.shape[0] != codes.size or not np.allclose(table[:, 0], codes):
            raise SpreadError(f"{folder}: temp_{step}.raw does not hold codes {codes[0]} to {codes[-1]}")
        vref[step] = np.column_stack([column(names, table, f"vref{index}") for index in range(count)])
    return vref


def trim_sample(vref, goal):
    """Figures of one sample from its VREF by temperature and code."""
    room = vref[TEMPERATURES.index(trim.ROOM_C)]
    low, high = WINDOW_V
    if not low <= room[NOMINAL_CODE] <= high:
        raise trim.TrimError(f"VREF {room[NOMINAL_CODE]:.4f} V at code {NOMINAL_CODE}, 27 C, "
                             f"lies outside {low} to {high} V")
    code, error = trim.nearest_code(dict(enumerate(room.tolist())), goal)
    figures = {"trim_code": code, "err_mv": abs(error) * 1e3, "err_signed_mv": error * 1e3,
               "tc_ppm": trim.box_tc(trim.Sweep.of(TEMPERATURES, vref[:, code]))}
    try:
        own = trim.target({end: trim.Sweep.of(TEMPERATURES, vref[:, end]) for end in (trim.CODE_MIN, trim.CODE_MAX)})
    except trim.TrimError as error:
        return figures, f"own target: {error}"
    figures.update({"target_vref": own.vref_v, "target_code": own.code})
    return figures, None


@dataclass
class Spread:
    corner:     str
    fitted:     model.Fit
    sigmas:     Sigmas
    figures:    dict
    failures:   list
    samples:    int
    drifting:   dict
    nominal:    dict


# ----------------------------------------------------------------------------
# record
# ----------------------------------------------------------------------------
def format_row(about, unit, found, style, percentiles, source=None):
    cells = [about] + ([source] if source else []) + [unit, format(found["worst"], style), format(found["mean"], style),
                                                       format(found["sigma"], style)]
    cells += [format(found[percent], style) for percent in percentiles]
    return "| " + " | ".join(cells) + " |"


def head_row(first, percentiles, source=False):
    names = [first] + (["Source"] if source else []) + ["Unit", "Worst", "Mean", "Sigma"]
    names += [f"{percent:g} %" for percent in percentiles]
    return ["| " + " | ".join(names) + " |", "|" + "---|" * len(names)]


def spread_section(number, spread, goal, code):
    lines = [f"### 4.{number} {spread.corner}", ""]
    given = {name: len(values) for name, values in spread.figures.items()}
    lines += [f"{spread.samples} samples were run. The table gives the spread on the model, trimmed to the "
              f"committed target of {goal:.6f} V. The worst of a figure without a limit is the value farthest "
              "from its median, and that of the own target farthest from the committed one. The row with a "
              "drifting offset repeats the same samples with the offset's own drift of section 2.", ""]
    lines += head_row("Figure", PERCENTILES, source=True)
    for name, (about, unit, worst, style) in FIGURES.items():
        centre = {"target_vref": goal, "target_code": code}.get(name)
        found = statistics(spread.figures[name], worst, centre)
        lines.append(format_row(f"{about} ({given[name]})", unit, found, style, PERCENTILES, "model"))
        if name == "tc_ppm":
            drifting = spread.drifting[name]
            lines.append(format_row(f"{about}, drifting offset ({drifting.size})", unit,
                                    statistics(drifting, worst), style, PERCENTILES, "model"))
    lines.append("")
    if spread.failures:
        lines += [f"{len(spread.failures)} samples gave no value for a figure:", ""]
        lines += [f"    sample {index}: {reason}" for index, reason in spread.failures[:20]]
        if len(spread.failures) > 20:
            lines.append(f"    and {len(spread.failures) - 20} more")
        lines.append("")
    return lines


def compare(what, model_values, transistor_values, unit, style):
    mean_model, mean_transistor = np.mean(model_values), np.mean(transistor_values)
    error = np.std(transistor_values, ddof=1) / math.sqrt(len(transistor_values))
    word = "above" if mean_model > mean_transistor else "below"
    unit = f" {unit}" if unit else ""
    high_model, high_transistor = np.percentile(model_values, 99), np.percentile(transistor_values, 99)
    return (f"The model's mean {what} lies {abs(mean_model - mean_transistor):{style}}{unit} {word} the "
            f"transistors' ({mean_model:{style}} against {mean_transistor:{style}}{unit}, "
            f"{abs(mean_model - mean_transistor) / error:.1f} standard errors of the transistor mean), with a "
            f"sigma of {np.std(model_values, ddof=1):{style}} against {np.std(transistor_values, ddof=1):{style}} "
            f"and a 99 % point of {high_model:{style}} against {high_transistor:{style}}{unit}.")


# name          what            unit     format
COMPARED = (
    ("tc_ppm",    "trimmed TC",   "ppm/C", ".2f"),
    ("err_mv",    "trim error",   "mV",    ".3f"),
    ("trim_code", "trimmed code", "",      ".2f"),
)


def comparison_table(spread, transistors, source, names):
    lines = head_row("Figure", SHORT_PERCENT, source=True)
    for name in names:
        about, unit, worst, style = FIGURES[name]
        rows = [("model", spread.figures[name])]
        if name == "tc_ppm":
            rows.append(("model, drifting offset", spread.drifting[name]))
        rows.append((source, transistors[name]))
        for label, values in rows:
            found = statistics(values, worst, percentiles=SHORT_PERCENT)
            lines.append(format_row(f"{about} ({len(values)})", unit, found, style, SHORT_PERCENT, label))
    return lines + [""]


def comparison_sentences(spread, transistors, names):
    lines = [compare(what, spread.figures[name], transistors[name], unit, style)
             for name, what, unit, style in COMPARED if name in names]
    lines.append(compare("trimmed TC with drifting offsets", spread.drifting["tc_ppm"], transistors["tc_ppm"],
                         "ppm/C", ".2f"))
    floor = spread.nominal["model"]["tc_ppm"] - spread.nominal["transistors"]["tc_ppm"]
    gap = spread.drifting["tc_ppm"].mean() - np.mean(transistors["tc_ppm"])
    lines.append(f"Without mismatch the model already lies {floor:+.2f} ppm/C from the transistors at this corner "
                 f"(section 5.1), against {gap:+.2f} ppm/C in the mean with drifting offsets.")
    return [" ".join(lines), ""]


def nominal_section(spreads):
    lines = ["### 5.1 Without mismatch", "",
             "The trim bench (ductrim.bench.trim_bench) was run by hand without mismatch on the extracted "
             "bgr_core at each corner, and the model with its fitted card and no draws. The table sets the "
             "two side by side.", "",
             "| Figure | Source | Unit | " + " | ".join(spread.corner for spread in spreads) + " |",
             "|" + "---|" * (3 + len(spreads))]
    for name, what, unit, style in COMPARED:
        for label, key in (("model", "model"), ("transistors", "transistors")):
            lines.append(f"| {FIGURES[name][0]} | {label} | {unit} | "
                         + " | ".join(format(spread.nominal[key][name], style) for spread in spreads) + " |")
    floor = [spread.nominal["model"]["tc_ppm"] - spread.nominal["transistors"]["tc_ppm"] for spread in spreads]
    lines += ["", "Without mismatch the model's TC after trim differs from the transistors' by "
              + ", ".join(f"{difference:+.2f} ppm/C at {spread.corner}" for spread, difference in zip(spreads, floor))
              + ". A box TC of 1 ppm/C is a VREF span of 0.2 mV from -40 to 125 C, so an error of the nominal "
              "model of that size moves the floor of the spread by as much.", ""]
    return lines


def comparison_sections(spreads, ci, large):
    lines = ["## 5 Comparison with the transistor runs", ""]
    lines += nominal_section(spreads)
    lines += ["### 5.2 CI's trim bench", ""]
    where = CI_VALUES.relative_to(spice.ROOT)
    if ci is None:
        lines += [f"{where}, which `signoff run signoff/ductrim.toml` writes, was missing when this record was "
                  "made, so the comparison with CI's 20 samples a corner is left out.", ""]
    else:
        for spread in spreads:
            found = ci.get(spread.corner, {})
            if not all(name in found for name in ("tc_ppm", "err_mv")):
                lines += [f"{where} holds no trimmed_tc and trim_error rows of {spread.corner} samples, so that "
                          "corner is not compared.", ""]
                continue
            lines += [f"At {spread.corner}, CI's trim bench ({where}) gave the transistor figures that the table "
                      "sets beside the model's.", ""]
            lines += comparison_table(spread, found, "CI samples", ("tc_ppm", "err_mv"))
            lines += comparison_sentences(spread, found, ("tc_ppm", "err_mv"))

    lines += ["### 5.3 Large-sample transistor run", ""]
    for spread in spreads:
        found = large.get(spread.corner)
        if not found:
            lines += [f"The large-sample run holds no {spread.corner} samples, so that corner is not compared.", ""]
            continue
        lines += [f"At {spread.corner}, the table sets the large-sample run "
                  f"({LARGE_SAMPLES.relative_to(spice.ROOT)}, extracted bgr_core, seed 7) beside the model.", ""]
        lines += comparison_table(spread, found, "transistors", ("tc_ppm", "err_mv", "trim_code"))
        lines += comparison_sentences(spread, found, ("tc_ppm", "err_mv", "trim_code"))
    return lines


def left_out(spreads):
    """What the model leaves out, with the offset drift's effect from this run."""
    correlations = [spread.sigmas.offset_corr for spread in spreads]
    drift = ("The model's input vos is one constant a sample. On the amplifier copies of section 2 the offset "
             "grows with temperature in proportion to itself (correlation "
             f"{min(correlations):.2f} to {max(correlations):.2f} between the offset at 27 C and its change "
             "from -40 to 125 C). The rows marked drifting offset set vos_tc1 of each sample from that "
             "proportion, with every other draw the same.")
    for spread in spreads:
        drift += (f" At {spread.corner} the mean trimmed TC is {spread.drifting['tc_ppm'].mean():.2f} ppm/C with "
                  f"drifting offsets against {spread.figures['tc_ppm'].mean():.2f} ppm/C with constant ones, and "
                  f"the 99 % point {np.percentile(spread.drifting['tc_ppm'], 99):.2f} against "
                  f"{np.percentile(spread.figures['tc_ppm'], 99):.2f} ppm/C.")
    if all(spread.drifting["tc_ppm"].mean() < spread.figures["tc_ppm"].mean() for spread in spreads):
        drift += (" The trim takes out the offset's step in VREF at 27 C with a PTAT change, which leaves a slope "
                  "against that step, while an offset that grows with temperature adds a slope with it. The two "
                  "partly cancel, so constant offsets overstate the TC after trim.")
    return [
        "### 5.4 What the model leaves out", "",
        "The model draws only the npn13G2 area factors, the rppd strips and the amplifier's input offset. The "
        "mismatch of the bypass gates is left out, so Ron is the same in every sample, and so are the n-well "
        "leakage of the PMOS halves into RT, which grows towards 125 C, and the mismatch of the start-up. The "
        "VBE curvature (eta, vg0) and the emission coefficient keep their fitted values in every sample. The "
        "strips are drawn as Gaussians and the area factors as log-normals, so the far tails (0.1 % and "
        "99.9 %) follow from those shapes rather than from the kit.", "",
        drift, "",
    ]


SIGMA_ROWS = (
    # about                                                       unit    name            scale  format
    ("npn13G2 unit, sigma of ln(area), VBE sigma over nf VT",     "",     "ln_area",      1,     ".4f"),
    ("npn13G2 unit, mean ln(area) against no mismatch",           "",     "ln_area_mean", 1,     ".4f"),
    ("Small strip, relative sigma",                               "%",    "small",        100,   ".3f"),
    ("Small strip, mean shift against no mismatch",               "%",    "small_mean",   100,   ".3f"),
    ("Large strip, relative sigma",                               "%",    "large",        100,   ".3f"),
    ("Large strip, mean shift against no mismatch",               "%",    "large_mean",   100,   ".3f"),
    ("bgr_amp input offset at 27 C, sigma",                       "uV",   "offset",       1e6,   ".1f"),
    ("bgr_amp mean offset against no mismatch",                   "uV",   "offset_mean",  1e6,   ".1f"),
    ("bgr_amp offset change from -40 to 125 C, sigma",            "uV",   "offset_drift", 1e6,   ".1f"),
    ("bgr_amp offset change, correlation with offset at 27 C",    "",     "offset_corr",  1,     ".3f"),
    ("bgr_amp offset drift, fitted share of its own offset",      "%/K",  "offset_tc",    100,   ".4f"),
)


def write_record(spreads, goal, code, ci, large, timing, planned):
    corners = [spread.corner for spread in spreads]
    seeds = ", ".join(f"{corner} {SEEDS[corner][0]} and {SEEDS[corner][1]}" for corner in corners)
    correlation = max(abs(found[2]) for spread in spreads for found in spread.sigmas.distinct.values())
    per_sample = timing["model_s"] / timing["samples"]
    lines = [
        "# Trim spread on the model", "",
        f"Generated by {MADE_BY} on {date.today()}. Do not edit.", "",
        "## 1 Method", "",
        "The Verilog-A model of the reference (models/ductrim.va, compiled to build/ductrim.osdi) is fitted at "
        "each corner from block runs without mismatch (ductrim.model.fit, extracted bgr_core for the offset "
        "gain) and then run in ngspice over a large mismatch sample. Each sample draws every unit of Q1 (4) and "
        "Q2 (32), every strip of R1a, R1b, R2, RT, Ra and Rb, and the amplifier's input offset, with the "
        "sigmas of section 2. The dVBE error follows from the mean area factors of Q1 and Q2, and Q1's own VBE "
        "shift from its mean area factor enters through vbe0. Each string's error is the mean of its strips, "
        "and that of Ra is weighted by resistance. The offset is constant over temperature, as the model's "
        "input vos is, and the rows marked drifting offset repeat the same samples with the offset's own drift "
        "(section 5.4).", "",
        f"Every sample is an instance with its own model card, {BATCH} to a deck. VREF is found at every code "
        f"at each of {len(TEMPERATURES)} temperatures from -40 to 125 C (those of the trim bench) and trimmed "
        f"with the nearest code to the committed production target ({goal:.6f} V, code {code:.3f}). The "
        "sample's own zero-slope target is found from its codes 0 and 31. Every figure of section 4 and every "
        "row marked model comes from the model.", "",
        f"Planned: {planned} samples a corner. Run: "
        + ", ".join(f"{spread.samples} at {spread.corner}" for spread in spreads) + ".", "",
        "## 2 Mismatch of the blocks", "",
        f"The kit's mismatch sections were run at 27 C on {UNITS} separate npn13G2 units at Q1's unit current "
        f"(iref), on {STRIPS} small and {STRIPS} large rppd strips, and on {COPIES} separate copies of bgr_amp "
        "in the offset fixture of the model fit at -40, 27 and 125 C. The table gives what they found.", "",
        "| Quantity | Unit | " + " | ".join(corners) + " |",
        "|" + "---|" * (2 + len(spreads)),
    ]
    for about, unit, name, scale, style in SIGMA_ROWS:
        lines.append(f"| {about} | {unit} | "
                     + " | ".join(format(getattr(spread.sigmas, name) * scale, style) for spread in spreads) + " |")
    lines += [
        "",
        f"The devices and the amplifier copies ran with the seeds {seeds}. Separate instances in one deck draw "
        "independently: every instance held a value of its own, and neighbouring instances were uncorrelated "
        f"(largest correlation {correlation:.3f}, against {4 / math.sqrt(min(UNITS, STRIPS)):.3f} allowed). The "
        "same seed gives the same draws in instance order, so every block and corner has a seed of its own.", "",
        "The kit's rppd mismatch draws its number of sigmas about 1 rather than 0, so every strip run with "
        "mismatch is shifted from the nominal strip by the mean shift in the table. The samples keep that "
        "shift, because the transistor runs carry it too. The area factors and the offset are drawn about "
        "their nominal values, and their measured means are given for reference.", "",
        "## 3 Fitted model parameters", "",
        "The table gives the model card at each corner, fitted from block runs without mismatch. Each "
        "sample's card replaces vbe0 and adds its own inputs.", "",
        "| Parameter | " + " | ".join(corners) + " |",
        "|" + "---|" * (1 + len(spreads)),
    ]
    for name in spreads[0].fitted.parameters:
        lines.append(f"| {name} | " + " | ".join(f"{spread.fitted.parameters[name]:.6g}" for spread in spreads) + " |")
    lines += ["", "## 4 Spread on the model", ""]
    for number, spread in enumerate(spreads, start=1):
        lines += spread_section(number, spread, goal, code)
    lines += comparison_sections(spreads, ci, large)
    lines += left_out(spreads)
    lines += [
        "## 6 Run time", "",
        "The table sets the CPU time of ngspice on the model against that of the transistor trim bench, "
        f"which {LARGE_RECORD.relative_to(spice.ROOT)} states. The model samples count both the constant and "
        "the drifting offsets.", "",
        "| Quantity | Value |",
        "|---|---|",
        f"| ngspice CPU time of the model runs | {timing['model_s']:.1f} s |",
        f"| Model samples | {timing['samples']} |",
        f"| ngspice CPU time a model sample | {per_sample * 1e3:.3f} ms |",
        f"| Python CPU time a model sample, trim and TC | {timing['python_s'] / timing['samples'] * 1e3:.3f} ms |",
        f"| CPU time a transistor sample, trim bench | {timing['transistor_min']:.1f} min |",
        f"| Ratio, transistor over model, ngspice alone | {timing['transistor_min'] * 60 / per_sample:.3g} |",
        f"| Ratio, transistor over model, Python trim included | "
        f"{timing['transistor_min'] * 60 / (per_sample + timing['python_s'] / timing['samples']):.3g} |",
        f"| ngspice CPU time of the fits, block runs and runs without mismatch | {timing['blocks_s']:.0f} s |",
        f"| Wall time of the whole run | {timing['wall_s'] / 60:.1f} min |",
        "",
    ]
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines))


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------
def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def self_cpu():
    used = resource.getrusage(resource.RUSAGE_SELF)
    return used.ru_utime + used.ru_stime


def run(corners, samples):
    start, blocks_start = time.time(), children_cpu()
    if not model.OSDI.is_file():
        raise SpreadError(f"{model.OSDI} is missing: run `make model` first")
    goal, code = committed_target()
    transistor_min = read_cpu_per_sample(LARGE_RECORD)
    large = read_large_samples(LARGE_SAMPLES)
    ci = read_ci_values(CI_VALUES) if CI_VALUES.is_file() else None

    with ThreadPoolExecutor(WORKERS) as pool:
        blocks = dict(zip(corners, pool.map(corner_blocks, corners)))
    blocks_s = children_cpu() - blocks_start
    for corner, (_, sigmas, _) in blocks.items():
        print(f"spread: {corner}: sigma ln(area) {sigmas.ln_area:.4f}, small {sigmas.small * 100:.3f} %, "
              f"large {sigmas.large * 100:.3f} %, offset {sigmas.offset * 1e6:.1f} uV", flush=True)

    # draws and batches, once with constant offsets and once with drifting ones
    jobs = []
    for corner in corners:
        fitted, sigmas, _ = blocks[corner]
        inputs = draw_inputs(np.random.default_rng(SEEDS[corner][2]), sigmas, fitted.parameters, samples)
        vdd = spice.corners()[corner].vdd
        drifting = with_offset_drift(inputs, sigmas, fitted.parameters)
        for variant, drawn in (("constant", inputs), ("drifting", drifting)):
            for first in range(0, samples, BATCH):
                part = {name: values[first:first + BATCH] for name, values in drawn.items()}
                folder = WORK / corner / f"{variant}_{first // BATCH}"
                jobs.append((corner, variant, first, folder, fitted.parameters, part, vdd))

    model_start, python_s = children_cpu(), 0.0
    figures = {(corner, variant): {name: [] for name in FIGURES} for corner in corners
               for variant in ("constant", "drifting")}
    failures = {key: [] for key in figures}
    with ThreadPoolExecutor(WORKERS) as pool:
        batches = pool.map(lambda job: model_batch(*job[3:]), jobs)
        for (corner, variant, first, *_), vref in zip(jobs, batches):
            begin = self_cpu()
            for index in range(vref.shape[2]):
                try:
                    found, missing = trim_sample(vref[:, :, index], goal)
                except trim.TrimError as error:
                    failures[corner, variant].append((first + index, str(error)))
                    continue
                if missing:
                    failures[corner, variant].append((first + index, missing))
                for name, value in found.items():
                    figures[corner, variant][name].append(value)
            python_s += self_cpu() - begin
    model_s = children_cpu() - model_start

    spreads = []
    for corner in corners:
        arrays = {key: {name: np.array(values) for name, values in figures[key].items()}
                  for key in ((corner, "constant"), (corner, "drifting"))}
        spreads.append(Spread(corner, *blocks[corner][:2], arrays[corner, "constant"],
                              failures[corner, "constant"] + [(index, f"drifting offset, {reason}")
                                                              for index, reason in failures[corner, "drifting"]],
                              samples, arrays[corner, "drifting"], blocks[corner][2]))
    timing = {"model_s": model_s, "python_s": python_s, "samples": 2 * samples * len(corners),
              "transistor_min": transistor_min, "blocks_s": blocks_s, "wall_s": time.time() - start}
    write_record(spreads, goal, code, ci, large, timing, SAMPLES)
    return spreads


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ductrim.spread")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"a corner, {SAMPLES} unless given")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        parser.error("give 2 samples or more")
    try:
        spreads = run(tuple(arguments.corners), arguments.samples)
    except (SpreadError, BenchError, spice.SimulationError, trim.TrimError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    failed = sum(len(spread.failures) for spread in spreads)
    print(f"spread: record in {RECORD.relative_to(spice.ROOT)}, {failed} failures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
