# ----------------------------------------------------------------------------
# load.py: VREF against DC load and into a short
# ----------------------------------------------------------------------------
"""Steps DC loads onto vref at each corner and at codes 0, 16 and 31, raises
them in a staircase, shorts vref to vss at code 16, and writes
doc/runs/load.md, misses included.

    python3 -m ductrim.load
"""
import resource
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import date

import numpy as np

from . import spice
from .bench import TOP
from .runner import EDGE_WINDOW_V, NOMINAL_CODE, WINDOW_V, BenchError, Circuit, Runner, read_columns
from .spice import ROOT

RECORD   = ROOT / "doc" / "runs" / "load.md"
WORK     = ROOT / "build" / "work" / "load_record"
MADE_BY  = "`make load-record` (python3 -m ductrim.load)"
CORNERS  = ("typical", "slow_cold", "fast_hot")
CODES    = (0, 16, 31)
CORES    = 3
OPTIONS  = ".option method=gear reltol=1e-4 rshunt=1e15 gmin=1e-15 abstol=1e-13 trtol=1"

# ---------------------------------------------------------------- load steps
COARSE   = 1e-6
FINE     = 0.1e-6
LARGEST  = 30e-6
LIMIT_V  = 1e-3
START    = 200e-6
HOLD     = 40e-6
REST     = 40e-6
EDGE     = 100e-9
READ     = 20e-6
SPAN_V   = 20e-6

# ---------------------------------------------------------------- staircase
STAIR      = 0.2e-6
STAIR_HOLD = 15e-6
STAIR_READ = 5e-6

# ---------------------------------------------------------------- short
SHORT_OHMS   = 10
SHORT_AT     = 200e-6
RELEASE_AT   = 600e-6
SHORT_END    = 800e-6
SPAN_A       = 0.1e-6


class LoadError(ValueError):
    pass


@dataclass(frozen=True)
class Step:
    """VREF change under one load against the unloaded VREF just before it.

    load is positive when drawn from vref. change is None where the step gave
    no figure, and note then says why.
    """
    load:   float
    change: float = None
    note:   str = ""


# ----------------------------------------------------------------------------
# schedules and readings
# ----------------------------------------------------------------------------
def train(loads, start=START, hold=HOLD, rest=REST, edge=EDGE):
    """PWL text of a load that steps from zero to each value in turn and back, and the time it ends."""
    points = [(0.0, 0.0), (start, 0.0)]
    moment = start
    for load in loads:
        points += [(moment + edge, load), (moment + hold, load), (moment + hold + edge, 0.0)]
        moment += hold + rest
        points.append((moment, 0.0))
    return "pwl(" + " ".join(f"{at:.9g} {value:.9g}" for at, value in points) + ")", moment


def window_of(time, values, begin, end):
    """Mean and span of the samples from begin to end."""
    inside = (time >= begin - 1e-12) & (time <= end + 1e-12)
    if np.count_nonzero(inside) < 2:
        raise LoadError(f"fewer than two samples from {begin * 1e6:.1f} us to {end * 1e6:.1f} us")
    return float(np.mean(values[inside])), float(np.ptp(values[inside]))


def checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.shape != values.shape or np.any(np.diff(time) <= 0):
        raise LoadError("the transient is short, uneven or not rising in time")
    return time, values


def step_changes(time, vref, loads, window, start=START, hold=HOLD, rest=REST):
    """One Step for each load of a train, read over the last READ of each hold.

    The unloaded VREF before a step must lie inside window and be settled,
    and so must VREF at the end of the step's hold, or the step gives no
    figure.
    """
    time, vref = checked(time, vref)
    low, high = window
    steps = []
    for index, load in enumerate(loads):
        begin = start + index * (hold + rest)
        end = begin + hold
        if time[-1] < end - 1e-12:
            steps.append(Step(load, note=f"the transient stopped at {time[-1] * 1e6:.1f} us"))
            continue
        idle, idle_span = window_of(time, vref, begin - READ, begin)
        loaded, loaded_span = window_of(time, vref, end - READ, end)
        if not low <= idle <= high:
            steps.append(Step(load, note=f"not alive before the step, VREF {idle:.4f} V"))
        elif idle_span > SPAN_V:
            steps.append(Step(load, note=f"unsettled before the step, {idle_span * 1e6:.0f} uV span"))
        elif loaded_span > SPAN_V:
            steps.append(Step(load, note=f"unsettled under the load, {loaded_span * 1e6:.0f} uV span"))
        else:
            steps.append(Step(load, loaded - idle))
    return steps


def largest_within(steps, limit=LIMIT_V):
    """Largest load magnitude that, with every smaller one, kept VREF within limit,
    and the smallest that did not (None when none missed)."""
    passed = 0.0
    for step in sorted(steps, key=lambda step: abs(step.load)):
        if step.change is None or abs(step.change) > limit:
            return passed, abs(step.load)
        passed = abs(step.load)
    return passed, None


def between(passed, missed, sign, fine=FINE):
    """Loads of one sign strictly between two magnitudes, fine apart."""
    count = int(round((missed - passed) / fine)) - 1
    return [sign * (passed + fine * (index + 1)) for index in range(max(count, 0))]


def regulation(sourced, sunk):
    """VREF fall per unit of load drawn, in V/A, from one sourced and one sunk step."""
    if sourced.change is None or sunk.change is None:
        raise LoadError("a step near zero load gave no figure")
    if not sourced.load > 0 > sunk.load:
        raise LoadError("the steps are not one sourced and one sunk")
    return (sunk.change - sourced.change) / (sourced.load - sunk.load)


def staircase(loads, start=START, hold=STAIR_HOLD, edge=EDGE):
    """PWL text of a load that rises through each value in turn, and the time it ends."""
    points = [(0.0, 0.0), (start, 0.0)]
    moment = start
    for load in loads:
        points += [(moment + edge, load), (moment + hold, load)]
        moment += hold
    return "pwl(" + " ".join(f"{at:.9g} {value:.9g}" for at, value in points) + ")", moment


def stair_changes(time, vref, loads, window, start=START, hold=STAIR_HOLD):
    """One Step for each stair, read over its last STAIR_READ against the
    unloaded VREF before the first, which must be alive and settled."""
    time, vref = checked(time, vref)
    idle, span = window_of(time, vref, start - READ, start)
    low, high = window
    if not low <= idle <= high or span > SPAN_V:
        raise LoadError(f"VREF {idle:.4f} V before the staircase is dead or unsettled")
    steps = []
    for index, load in enumerate(loads):
        end = start + (index + 1) * hold
        if time[-1] < end - 1e-12:
            steps.append(Step(load, note=f"the transient stopped at {time[-1] * 1e6:.1f} us"))
            continue
        value, value_span = window_of(time, vref, end - STAIR_READ, end)
        if value_span > SPAN_V:
            steps.append(Step(load, note=f"unsettled on the stair, {value_span * 1e6:.0f} uV span"))
        else:
            steps.append(Step(load, value - idle))
    return idle, steps


def short_figures(time, vref, supply, startup, shorted, short_at=SHORT_AT, release_at=RELEASE_AT, end=SHORT_END):
    """Supply current before, during and at the end of a short of vref, the
    start-up's share of it, current in the short, and VREF after its release
    against VREF before it.

    supply is the current out of the supply source (negative when drawn),
    startup the current into the start-up's supply pin, and shorted the
    voltage across the short's resistor.
    """
    time, vref = checked(time, vref)
    supply = -np.asarray(supply, dtype=float)
    startup = np.asarray(startup, dtype=float)
    shorted = np.asarray(shorted, dtype=float)
    if time[-1] < end - 1e-12:
        raise LoadError(f"the transient stopped at {time[-1] * 1e6:.1f} us")
    before, before_span = window_of(time, vref, short_at - READ, short_at)
    idle, _ = window_of(time, supply, short_at - READ, short_at)
    held, held_span = window_of(time, supply, release_at - READ, release_at)
    share, _ = window_of(time, startup, release_at - READ, release_at)
    current, _ = window_of(time, shorted / SHORT_OHMS, release_at - READ, release_at)
    after, after_span = window_of(time, vref, end - READ, end)
    if before_span > SPAN_V:
        raise LoadError("VREF before the short is unsettled")
    during = (time > short_at) & (time < release_at)
    return {
        "vref_before_v":  before,
        "idle_ua":        idle * 1e6,
        "peak_ua":        float(np.max(supply[during])) * 1e6,
        "shorted_ua":     held * 1e6,
        "startup_ua":     share * 1e6,
        "settled":        held_span <= SPAN_A,
        "short_ua":       current * 1e6,
        "return_mv":      (after - before) * 1e3,
        "return_settled": after_span <= SPAN_V,
    }


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------
@dataclass
class Case:
    corner:   str
    code:     int
    vref:     float = None
    steps:    dict = field(default_factory=dict)
    limits:   dict = field(default_factory=dict)
    stairs:   dict = field(default_factory=dict)
    failures: list = field(default_factory=list)


# The top level opened as in the ramp bench, so that the start-up's supply is measured.
SHORTED = Circuit("""\
Vsupply   supply    0         SUPPLY
Rsupply   supply    vdd       10
Vstartup  vdd       vdd_start 0
Ren       en        vdd       10k
Xcore     vdd       0 vref va vb sense trim0 trim1 trim2 trim3 trim4  bgr_core
Xamp      vdd       0 va vb vref en hold                              bgr_amp
Xstartup  vdd_start 0 vref sense va en hold                           bgr_startup
Cwvref    vref      0         50f
Cwva      va        0         20f
Cwhold    hold      0         20f
Cwen      en        0         30f
Cload     vref      0         5p
Vshort    short_s   0         SHORT
Sshort    vref      shorted   short_s 0 short_switch
Rshort    shorted   0         OHMS
.model short_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
""", ("vref",))


def loaded(load):
    return Circuit(TOP.body + f"Iload    vref    0      {load}\n", TOP.probes)


def transient(runner, title, circuit, code, end, columns, probes):
    """One power-up followed by the schedule, taking the runner's tries; the written table."""
    (runner.folder / f"{title}.txt").unlink(missing_ok=True)
    control = [f"save {' '.join(probes)}", f"tran 0.1u {end:.9g} 0 STEP", f"wrdata {title}.txt {' '.join(probes)}"]
    runner.power_up(title, lambda step, ramp: runner.deck(
        title, circuit, [line.replace("STEP", step) for line in control], code,
        f"pwl(0 0 {ramp} {{vdd}})", options=OPTIONS))
    return read_columns(runner.folder / f"{title}.txt", columns)


def stepped(runner, title, code, loads, window):
    """Steps of every load. A step that finds the reference dead starts a new
    power-up from that load, at most once a load."""
    steps, pending = [], list(loads)
    for attempt in range(len(loads)):
        if not pending:
            break
        schedule, end = train(pending)
        table = transient(runner, f"{title}_{attempt}", loaded(schedule), code, end, 2, ["v(vref)"])
        found = step_changes(table[:, 0], table[:, 1], pending, window)
        dead = next((index for index, step in enumerate(found) if index and step.note.startswith("not alive")), None)
        steps += found[:dead]
        pending = pending[dead:] if dead is not None else []
    return steps


def run_case(corner, code):
    runner = Runner("load_record", corner, folder=WORK / f"{corner}_code{code}")
    window = WINDOW_V if code == NOMINAL_CODE else EDGE_WINDOW_V
    case = Case(corner, code)
    for sign, direction in ((1, "sourced"), (-1, "sunk")):
        try:
            loads = [sign * COARSE * count for count in range(1, int(round(LARGEST / COARSE)) + 1)]
            steps = stepped(runner, f"{direction}_coarse", code, loads, window)
            passed, missed = largest_within(steps)
            if missed is not None and missed - passed > FINE * 1.5:
                steps += stepped(runner, f"{direction}_fine", code, between(passed, missed, sign), window)
            case.steps[direction] = sorted(steps, key=lambda step: abs(step.load))
            case.limits[direction] = largest_within(steps)

            loads = [sign * STAIR * count for count in range(1, int(round(LARGEST / STAIR)) + 1)]
            schedule, end = staircase(loads)
            table = transient(runner, f"{direction}_stairs", loaded(schedule), code, end, 2, ["v(vref)"])
            idle, stairs = stair_changes(table[:, 0], table[:, 1], loads, window)
            case.stairs[direction] = largest_within(stairs)
            case.vref = case.vref or idle
        except (BenchError, LoadError, spice.SimulationError) as error:
            case.failures.append(f"{direction}: {error}")
    return case


def run_short(corner):
    runner = Runner("load_record", corner, folder=WORK / f"{corner}_short")
    schedule = f"pwl(0 0 {SHORT_AT:.9g} 0 {SHORT_AT + EDGE:.9g} 1 {RELEASE_AT:.9g} 1 {RELEASE_AT + EDGE:.9g} 0)"
    circuit = Circuit(SHORTED.body.replace("SHORT", schedule).replace("OHMS", f"{SHORT_OHMS}"), SHORTED.probes)
    probes = ["v(vref)", "i(vsupply)", "i(vstartup)", "v(shorted)"]
    try:
        table = transient(runner, "short", circuit, NOMINAL_CODE, SHORT_END, 8, probes)
        return short_figures(*(table[:, column] for column in (0, 1, 3, 5, 7))), ""
    except (BenchError, LoadError, spice.SimulationError) as error:
        return None, str(error)


# ----------------------------------------------------------------------------
# record
# ----------------------------------------------------------------------------
def paragraph(text):
    return [*textwrap.wrap(text, 80), ""]


def limit_text(limit):
    passed, missed = limit
    return f"{passed * 1e6:.1f}" if missed is not None else f"{passed * 1e6:.0f} or more"


def change_table(cases, corner):
    chosen = {case.code: case for case in cases if case.corner == corner}
    rows = {}
    for code, case in chosen.items():
        for steps in case.steps.values():
            for step in steps:
                if abs(step.load / COARSE - round(step.load / COARSE)) < 1e-6:
                    text = f"{step.change * 1e3:+.4f}" if step.change is not None else step.note
                    rows.setdefault(round(step.load / COARSE), {})[code] = text
    lines = ["| Load (uA) | " + " | ".join(f"Code {code}" for code in chosen) + " |",
             "|---|" + "---|" * len(chosen)]
    for count in sorted(rows):
        lines.append(f"| {count:+d} | " + " | ".join(rows[count].get(code, "no run") for code in chosen) + " |")
    return lines


def write(cases, shorts, cpu_minutes, wall_minutes):
    lines = [
        "# DC load and short circuit",
        "",
        *paragraph(
            f"Generated by {MADE_BY} on {date.today()}. Do not edit by hand. Every run simulated the extracted "
            "bgr_core, bgr_amp and bgr_startup at the locked corners, with no mismatch and "
            "the 5 pF load. Positive loads are drawn from vref (sourced) and negative loads are pushed into it "
            "(sunk)."),
        *paragraph(
            f"After the power-up each load is stepped in from zero with 100 ns edges, as in the load bench, held "
            f"{HOLD * 1e6:.0f} us and released for {REST * 1e6:.0f} us. Its change is the mean VREF over the last "
            f"{READ * 1e6:.0f} us of the hold against that over the {READ * 1e6:.0f} us before the step, and "
            f"either must span under {SPAN_V * 1e6:.0f} uV. Loads run in {COARSE * 1e6:.0f} uA steps to "
            f"{LARGEST * 1e6:.0f} uA in each direction, then in {FINE * 1e6:.1f} uA steps between the last load "
            f"within 1 mV and the first beyond it. A staircase of the same load, in {STAIR * 1e6:.1f} uA stairs "
            f"of {STAIR_HOLD * 1e6:.0f} us each read over their last {STAIR_READ * 1e6:.0f} us, finds the largest "
            "load that VREF holds within 1 mV when the load rises slowly. "
            f"The run took {cpu_minutes:.1f} CPU minutes in {wall_minutes:.1f} minutes on {CORES} cores."),
        "## 1 Load limits",
        "",
        *paragraph(
            "The table gives, at each corner and code, the largest load that keeps VREF within 1 mV of its "
            "unloaded value, and the load regulation near zero load (VREF fall per uA drawn, from the 1 uA steps "
            "in each direction)."),
        "| Corner | Code | VREF (V) | Sourced, stepped (uA) | Sunk, stepped (uA) "
        "| Sourced, staircase (uA) | Sunk, staircase (uA) | Regulation (mV/uA) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for case in cases:
        try:
            sourced = next(step for step in case.steps["sourced"] if abs(step.load - COARSE) < 1e-12)
            sunk = next(step for step in case.steps["sunk"] if abs(step.load + COARSE) < 1e-12)
            slope = f"{regulation(sourced, sunk) * 1e-3:.4f}"
        except (KeyError, StopIteration, LoadError):
            slope = "none"
        vref = "none" if case.vref is None else f"{case.vref:.4f}"
        limits = [limit_text(case.limits[name]) if name in case.limits else "none" for name in ("sourced", "sunk")]
        stairs = [limit_text(case.stairs[name]) if name in case.stairs else "none" for name in ("sourced", "sunk")]
        lines.append(f"| {case.corner} | {case.code} | {vref} | " + " | ".join(limits + stairs) + f" | {slope} |")
    lines.append("")

    failures = [f"- {case.corner}, code {case.code}: {failure}" for case in cases for failure in case.failures]
    failures += [f"- {corner}, short: {error}" for corner, (_, error) in shorts.items() if error]
    lines += ["## 2 Short circuit", "",
              *paragraph(
                  f"vref is shorted to vss through {SHORT_OHMS} Ohm from {SHORT_AT * 1e6:.0f} us to "
                  f"{RELEASE_AT * 1e6:.0f} us at code 16. The supply current includes the start-up's, which is "
                  f"also given alone. The shorted currents are read over the last {READ * 1e6:.0f} us of the short, and the return is VREF "
                  f"{(SHORT_END - RELEASE_AT) * 1e6:.0f} us after the release against VREF before the short. The "
                  "table gives the figures at each corner."),
              "| Corner | Supply before (uA) | Peak supply (uA) | Supply shorted (uA) | Start-up shorted (uA) "
              "| Into the short (uA) | Return (mV) |",
              "|---|---|---|---|---|---|---|"]
    for corner, (figures, error) in shorts.items():
        if figures is None:
            lines.append(f"| {corner} | no figure: {error} | | | | | |")
            continue
        held = f"{figures['shorted_ua']:.1f}" + ("" if figures["settled"] else " (unsettled)")
        back = f"{round(figures['return_mv'], 4) + 0.0:+.4f}" + ("" if figures["return_settled"] else " (unsettled)")
        lines.append(f"| {corner} | {figures['idle_ua']:.2f} | {figures['peak_ua']:.1f} | {held} "
                     f"| {figures['startup_ua']:.1f} | {figures['short_ua']:.1f} | {back} |")
    lines.append("")

    section = 3
    for corner in CORNERS:
        lines += [f"## {section} VREF change at {corner}", "",
                  f"The table gives the VREF change in mV under each {COARSE * 1e6:.0f} uA step at {corner}.", ""]
        lines += change_table(cases, corner) + [""]
        section += 1
    lines += [f"## {section} Misses", ""]
    lines += (["Every run gave its figures.", ""] if not failures
              else ["These runs gave no figure:", ""] + failures + [""])
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines))
    return len(failures)


def main():
    start = time.time()
    with ThreadPoolExecutor(max_workers=CORES) as pool:
        case_jobs = [pool.submit(run_case, corner, code) for corner in CORNERS for code in CODES]
        short_jobs = {corner: pool.submit(run_short, corner) for corner in CORNERS}
        cases = [job.result() for job in case_jobs]
        shorts = {corner: job.result() for corner, job in short_jobs.items()}
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    failed = write(cases, shorts, (usage.ru_utime + usage.ru_stime) / 60, (time.time() - start) / 60)
    print(f"load-record: {failed} runs without figures; record in {RECORD.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
