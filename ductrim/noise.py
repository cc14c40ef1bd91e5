# ----------------------------------------------------------------------------
# noise.py: output noise of the whole reference
# ----------------------------------------------------------------------------
"""The noise bench runs .noise on the settled reference at codes 0, 16 and 31,
output v(vref), input the supply source. --record writes doc/runs/noise.md,
the contributions by device at the typical corner and code 16.

    python3 -m ductrim.noise [--record]
"""
import argparse
import os
import re
import sys
import textwrap
from dataclasses import dataclass
from datetime import date
from pathlib import Path

import numpy as np

from . import measure, spice
from .bench import LOOP_CODES, TOP
from .runner import (NOMINAL_CODE, OPTIONS, BenchError, Runner, check_alive, check_codes_alive, echoed,
                     read_ascii_raw, report)

CODES     = LOOP_CODES
POINTS    = 20
BANDS     = {"low": (0.1, 10.0), "wide": (10.0, 10e3)}
SPOTS     = {"10hz": 10.0, "1khz": 1e3}
SPECTRUM  = (0.1, 1e6)
AGREEMENT = 0.01

# ngspice-45 is built with KLU, which refuses .noise, so every noise deck asks
# for Sparse and its log must show that every analysis got it.
NOISE_OPTIONS = OPTIONS + "\n.option sparse"
_SOLVER       = re.compile(r"Using (.+?) as Direct Linear Solver")

RECORD   = spice.ROOT / "doc" / "runs" / "noise.md"
MADE_BY  = "`make noise-record` (python3 -m ductrim.noise --record)"
KINDS    = {"rppd": "rppd", "npn13g2": "npn13G2", "sg13_hv_nmos": "sg13_hv_nmos", "sg13_hv_pmos": "sg13_hv_pmos"}
OTHERS   = "others"
LARGEST  = 8
BOLTZMANN = 1.380649e-23


@dataclass
class Spectrum:
    frequency: np.ndarray
    density:   np.ndarray


@dataclass
class Bands:
    vref:    float
    totals:  dict
    spectra: dict


# ----------------------------------------------------------------------------
# spectra
# ----------------------------------------------------------------------------
def check_spectrum(frequency, density, what):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise BenchError(f"{what}: the spectrum is short or its columns differ in length")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)):
        raise BenchError(f"{what}: the spectrum holds a value that is not a number")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BenchError(f"{what}: the frequency axis does not rise from above 0 Hz")
    if np.any(density < 0):
        raise BenchError(f"{what}: a negative noise density")
    return frequency, density


def band_rms(frequency, density, low, high, what="spectrum"):
    """RMS over low to high of a density given at rising frequencies.

    Between two points the power density is taken as a power law, which is
    exact for white and 1/f noise, as ngspice integrates it. A segment with
    a zero at either end is taken as linear in power.
    """
    frequency, density = check_spectrum(frequency, density, what)
    span = 1e-6 * high
    if low >= high or low < frequency[0] * (1 - 1e-9) or high > frequency[-1] + span:
        raise BenchError(f"{what}: the band {low:g} to {high:g} Hz is empty or lies outside the spectrum")
    power = density ** 2
    total = 0.0
    for index in range(frequency.size - 1):
        start, stop = frequency[index], frequency[index + 1]
        below, above = max(start, low), min(stop, high)
        if above <= below:
            continue
        first, last = power[index], power[index + 1]
        if first <= 0 or last <= 0:
            slope = (last - first) / (stop - start)
            at_below = first + slope * (below - start)
            at_above = first + slope * (above - start)
            total += 0.5 * (at_below + at_above) * (above - below)
            continue
        exponent = np.log(last / first) / np.log(stop / start)
        if abs(exponent + 1) < 1e-9:
            total += first * start * np.log(above / below)
        else:
            total += first * start / (exponent + 1) * ((above / start) ** (exponent + 1)
                                                       - (below / start) ** (exponent + 1))
    return float(np.sqrt(total))


def density_at(frequency, density, at, what="spectrum"):
    """Density at one frequency, interpolated on log axes."""
    frequency, density = check_spectrum(frequency, density, what)
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        raise BenchError(f"{what}: {at:g} Hz lies outside the spectrum")
    if np.any(density <= 0):
        raise BenchError(f"{what}: a zero density, so no density is read from it")
    return float(10 ** np.interp(np.log10(at), np.log10(frequency), np.log10(density)))


def check_total(ngspice, python, what):
    """ngspice's onoise_total against the integral of its own spectrum."""
    if not np.isfinite(ngspice) or ngspice <= 0:
        raise BenchError(f"{what}: ngspice gave a total of {ngspice:g} V")
    if abs(ngspice - python) > AGREEMENT * python:
        raise BenchError(f"{what}: onoise_total {ngspice * 1e6:.4g} uV against {python * 1e6:.4g} uV from the "
                         "spectrum")


def check_solver(log, what):
    """Every analysis of a noise deck must have run on Sparse."""
    solvers = _SOLVER.findall(log)
    if not solvers:
        raise BenchError(f"{what}: the log names no linear solver")
    other = [solver for solver in solvers if not solver.startswith("SPARSE")]
    if other:
        raise BenchError(f"{what}: an analysis ran on {other[0]}, which does not run .noise")


def read_spectrum(path, what):
    try:
        text = Path(path).read_text()
        table = np.loadtxt(text.splitlines(), ndmin=2) if text.strip() else np.empty((0, 0))
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 2:
        raise BenchError(f"{path}: expected 2 columns, got shape {table.shape}")
    return Spectrum(*check_spectrum(table[:, 0], table[:, 1], what))


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------
def run_bands(runner, code, bands, name, summary=False):
    """One noise analysis for each band from the power-up state at one code.

    With summary, each band's per-device densities and ngspice's per-device
    totals are kept as ASCII rawfiles.
    """
    control = ["op", 'echo "vref_op = $&v(vref)"', "set filetype=ascii"]
    outputs = []
    for band, (low, high) in bands.items():
        control += [f"noise v(vref) vsupply dec {POINTS} {low:g} {high:g}" + (" 1" if summary else ""),
                    f"let {band}_total = onoise_total", f"print {band}_total"]
        control += [f"write {name}_{band}_totals.raw"] if summary else []
        control += ["setplot previous", f"wrdata {name}_{band}.txt onoise_spectrum"]
        control += [f"write {name}_{band}.raw"] if summary else []
        outputs.append(f"{name}_{band}.txt")
    log = runner.simulate(name, TOP, control, code, outputs=outputs, supply="dc {vdd} ac 1",
                          options=NOISE_OPTIONS)
    check_solver(log, name)
    totals = {band: echoed(log, f"{band}_total") for band in bands}
    spectra = {band: read_spectrum(runner.folder / f"{name}_{band}.txt", f"{band} band at code {code}")
               for band in bands}
    for band, (low, high) in bands.items():
        spectrum = spectra[band]
        check_total(totals[band], band_rms(spectrum.frequency, spectrum.density, low, high),
                    f"{band} band at code {code}")
    return Bands(echoed(log, "vref_op"), totals, spectra)


def noise_bench(runner):
    figures, vref, worst = {}, {}, {}
    for code in CODES:
        found = run_bands(runner, code, BANDS, f"noise_{code}")
        vref[code] = found.vref
        figures[f"vref_v_code{code}"] = found.vref
        wide = found.spectra["wide"]
        for spot, frequency in SPOTS.items():
            value = density_at(wide.frequency, wide.density, frequency, f"wide band at code {code}") * 1e6
            figures[f"density_{spot}_uv_code{code}"] = value
            worst.setdefault(f"density_{spot}_uv", []).append(value)
        for band in BANDS:
            figures[f"{band}_uv_code{code}"] = found.totals[band] * 1e6
            worst.setdefault(f"{band}_uv", []).append(found.totals[band] * 1e6)
    check_codes_alive(vref, "the corner's temperature")
    for key, values in worst.items():
        figures[key] = measure.worst(values, lowest=False)
    return figures


# ----------------------------------------------------------------------------
# rawfiles and devices
# ----------------------------------------------------------------------------
def read_noise_raw(path):
    """Names, in order and duplicates kept, and a points-by-vectors table of a real ASCII rawfile."""
    names, _, points, values = read_ascii_raw(path, "the rawfile")
    count = len(names)
    if count < 1 or points < 1 or len(values) != count * points:
        raise BenchError(f"{path}: {len(values)} values for {points} points of {count} vectors")
    return names, np.array(values).reshape(points, count)


def device_vectors(names):
    """Index and device of each device's own density vector.

    ngspice gives every noisy device one vector, onoise_DEVICE, and one for
    each of its sources, onoise_DEVICE_SOURCE. The source names of OSDI
    devices repeat within a device, so the device vectors are used alone.
    """
    listed = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    stems = {name[:match.start()] for name in listed for match in re.finditer("_", name)}
    found = [(index, name[len("onoise_"):]) for index, name in enumerate(names)
             if name in stems and name in listed]
    if len({device for _, device in found}) != len(found):
        raise BenchError("a device's own noise vector appears twice")
    return found


def subcircuits(text):
    """Instances of each subcircuit in a netlist, as (name, nets, subcircuit)."""
    joined = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found, current = {}, None
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = []
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            plain = [word.lower() for word in words[1:] if "=" not in word]
            found[current].append((head, plain[:-1], plain[-1]))
    return found


def kit_devices(found, path, subcircuit):
    """Every instance of a subcircuit not defined in the netlist, by hierarchical path."""
    leaves = {}
    for name, nets, inner in found.get(subcircuit, []):
        below = f"{path}.{name}"
        if inner in found:
            leaves.update(kit_devices(found, below, inner))
        else:
            leaves[below] = (inner, nets)
    return leaves


def owner(device, leaves):
    """The kit instance that holds a noise device (n.x1.xamp.xp1.nsg13_hv_pmos), or None at the top."""
    if "." not in device:
        return None
    parts = device.split(".")[1:]
    for cut in range(len(parts), 0, -1):
        path = ".".join(parts[:cut])
        if path in leaves:
            return path
    return None


def kind_of(path, leaves):
    return OTHERS if path is None else KINDS.get(leaves[path][0], OTHERS)


def expanded(text):
    """A netlist with its .include lines replaced by the files they name."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            lines.append(expanded(Path(words[1].strip('"')).read_text()))
        else:
            lines.append(line)
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# record
# ----------------------------------------------------------------------------
@dataclass
class Contribution:
    device: str
    path:   str
    kind:   str
    nets:   list
    rms:    dict

    @property
    def instance(self):
        return self.path or self.device


@dataclass
class Agreement:
    devices:    float
    spread:     float
    osdi_worst: float
    other_off:  float


def contributions(runner, name, bands, totals):
    """Band RMS of every device from its own density, checked against ngspice's totals.

    The per-device totals of ngspice's integrated plot are read only to show
    how far they lie from the integrated densities.
    """
    text = expanded(runner.netlist + f"\n.include {spice.ROOT / 'cells' / 'ductrim.spice'}\n")
    leaves = kit_devices(subcircuits(text), "x1", "ductrim")
    found, agreement = {}, {}
    for band, (low, high) in bands.items():
        names, table = read_noise_raw(runner.folder / f"{name}_{band}.raw")
        frequency = table[:, names.index("frequency")]
        spectrum = table[:, names.index("onoise_spectrum")]
        vectors = device_vectors(names)
        if not vectors:
            raise BenchError(f"{name}_{band}.raw holds no device's noise")
        power = np.zeros_like(spectrum)
        for index, device in vectors:
            power += table[:, index] ** 2
            if device not in found:
                path = owner(device, leaves)
                found[device] = Contribution(device, path, kind_of(path, leaves),
                                             leaves[path][1] if path else [], {})
            found[device].rms[band] = band_rms(frequency, table[:, index], low, high, device)

        # devices against the total
        spread = float(np.max(np.abs(np.sqrt(power) - spectrum) / spectrum))
        devices = float(np.sqrt(sum(item.rms[band] ** 2 for item in found.values())))
        if abs(devices - totals[band]) > AGREEMENT * totals[band] or spread > AGREEMENT:
            raise BenchError(f"{band} band: the devices add up to {devices * 1e6:.4g} uV against onoise_total "
                             f"{totals[band] * 1e6:.4g} uV, and {spread:.2%} apart at one frequency")

        # ngspice's own per-device totals
        total_names, total_table = read_noise_raw(runner.folder / f"{name}_{band}_totals.raw")
        listed = {entry: total_table[0, index] for index, entry in enumerate(total_names)}
        osdi, other = [1.0], [0.0]
        for _, device in vectors:
            integrated = listed.get(f"v(onoise_total_{device})")
            own = found[device].rms[band]
            if integrated is None:
                raise BenchError(f"the integrated plot gives no total for {device}")
            if own > 1e-6 * totals[band]:
                if device.startswith("n."):
                    osdi.append(integrated / own)
                else:
                    other.append(abs(integrated / own - 1))
        agreement[band] = Agreement(devices, spread, max(osdi), max(other))
    for item in found.values():
        if set(item.rms) != set(bands):
            raise BenchError(f"{item.device} has a density in one band only")
    return list(found.values()), agreement


def rppd_alone(runner, current=10e-6):
    """One rppd strip as drawn in the core's long rows, fed by a noiseless current source."""
    body = "\n".join([
        f"Ibias 0 top dc {current:g} ac 1",
        "Xstrip top 0 0 rppd w=1u l=54u b=0",
    ])
    control = ["op", 'echo "strip_v = $&v(top)"', f"noise v(top) ibias dec {POINTS} {SPECTRUM[0]:g} 1meg",
               "setplot previous", "wrdata strip.txt onoise_spectrum"]
    (runner.folder / "strip.txt").unlink(missing_ok=True)
    log = runner.block("strip", body, control, options=NOISE_OPTIONS)
    check_solver(log, "strip")
    resistance = echoed(log, "strip_v") / current
    spectrum = read_spectrum(runner.folder / "strip.txt", "rppd strip")
    kelvin = spice.corners()[runner.corner].temp + 273.15
    return {
        "resistance from the operating point": f"{resistance / 1e3:.3f} kOhm",
        "density at 100 kHz": f"{density_at(spectrum.frequency, spectrum.density, 1e5) * 1e9:.2f} nV/sqrt(Hz)",
        "thermal density sqrt(4kTR)": f"{np.sqrt(4 * BOLTZMANN * kelvin * resistance) * 1e9:.2f} nV/sqrt(Hz)",
        "density at 0.1 Hz": f"{density_at(spectrum.frequency, spectrum.density, 0.1) * 1e9:.2f} nV/sqrt(Hz)",
    }


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def hertz(value):
    return f"{value / 1e3:g} kHz" if value >= 1e3 else f"{value:g} Hz"


def band_name(band):
    low, high = BANDS[band]
    return f"{hertz(low)} to {hertz(high)}"


def microvolts(value):
    return f"{value * 1e6:.4g}"


def share(part, whole):
    return f"{100 * part ** 2 / whole ** 2:.2f} %"


def paragraph(*sentences):
    """Wrapped at 80 columns, never between a number and its unit."""
    text = " ".join(sentences).replace(" %", "\0%").replace(" uV", "\0uV")
    return [line.replace("\0", " ") for line in textwrap.wrap(text, 80)] + [""]


def by_kind(items, band):
    return {kind: float(np.sqrt(sum(item.rms[band] ** 2 for item in items if item.kind == kind)))
            for kind in [*KINDS.values(), OTHERS]}


def device_table(rows, band, whole):
    lines = ["| Instance | Type | Nets | uV rms | Share |", "|---|---|---|---|---|"]
    for item in rows:
        lines.append(f"| {item.instance} | {item.kind} | {' '.join(item.nets)} | {microvolts(item.rms[band])} | "
                     f"{share(item.rms[band], whole)} |")
    return lines + [""]


def record_lines(runner, found, items, agreement, strip, seconds):
    kinds = {band: by_kind(items, band) for band in BANDS}
    lines = ["# Output noise by device", ""]
    lines += paragraph(
        f"Generated by {MADE_BY} on {date.today()}, so not to be edited by hand.",
        f"The run is the {runner.source}, at code",
        f"{NOMINAL_CODE}, where VREF was {found.vref:.5f} V.",
        ".noise ran on v(vref) with the supply source as input, from the node voltages of a transient",
        f"power-up, on the Sparse solver at {POINTS} points a decade.",
        f"The run took {seconds:.0f} CPU seconds on one core.")

    # finding
    lines += ["## 1 Finding", ""]
    for band in BANDS:
        ranked = sorted(KINDS.values(), key=lambda kind: kinds[band][kind], reverse=True)
        shares = [f"{kind} {share(kinds[band][kind], agreement[band].devices)}" for kind in ranked]
        first = max(items, key=lambda item: item.rms[band])
        lines += paragraph(
            f"From {band_name(band)} the output noise is {microvolts(found.totals[band])} uV rms.",
            f"The {shares[0].replace(' ', ' devices give ', 1)} of its power, {', '.join(shares[1:-1])} and",
            f"{shares[-1]}.",
            f"The largest single device is {first.instance} ({first.kind}).")

    # totals
    lines += ["## 2 Totals", ""]
    lines += paragraph(
        "The table gives the output noise in each band three ways: ngspice's onoise_total, the integral",
        "of its onoise_spectrum in Python, and the root sum of squares of every device's band RMS,",
        "each integrated in Python from the device's own density.")
    lines += ["| Band | onoise_total (uV rms) | Spectrum integral (uV rms) | Devices (uV rms) |",
              "|---|---|---|---|"]
    for band, (low, high) in BANDS.items():
        spectrum = found.spectra[band]
        python = band_rms(spectrum.frequency, spectrum.density, low, high)
        lines.append(f"| {band_name(band)} | {microvolts(found.totals[band])} | {microvolts(python)} | "
                     f"{microvolts(agreement[band].devices)} |")
    lines.append("")
    spread = max(check.spread for check in agreement.values())
    osdi = max(check.osdi_worst for check in agreement.values())
    other = max(check.other_off for check in agreement.values())
    lines += paragraph(
        "At every frequency the root sum of squares of the device densities matched onoise_spectrum",
        f"within {spread:.1e} of its value.",
        "The breakdown rests on the device densities alone, integrated in Python.",
        "The per-device totals of ngspice's integrated plot were not used.",
        "For the OSDI devices (PSP MOS, and the r3_cmc model inside rppd) they came out up to",
        f"{osdi:.0f} times the integral of the same device's density, while the built-in devices",
        f"(the VBIC model inside npn13G2 and plain resistors) came within {other * 100:.2g} %.")

    # types
    lines += ["## 3 By device type", ""]
    lines += paragraph(
        "The table gives the root sum of squares of each type's devices and its share of the noise",
        "power in each band.",
        "npn13G2 holds each unit's HBT and the resistors of its kit subcircuit.",
        "Others holds the series resistance inside cap_cmim, the testbench's supply, enable and trim",
        "resistors and the 1e15 Ohm resistors that the extraction ties from floating nets of the core",
        "to ground.")
    lines += ["| Type | Devices | " + " | ".join(f"{band_name(band)} (uV rms) | Share" for band in BANDS) + " |",
              "|---|---|" + "---|---|" * len(BANDS)]
    for kind in [*KINDS.values(), OTHERS]:
        count = len({item.instance for item in items if item.kind == kind})
        cells = [f"{microvolts(kinds[band][kind])} | {share(kinds[band][kind], agreement[band].devices)}"
                 for band in BANDS]
        lines.append(f"| {kind} | {count} | " + " | ".join(cells) + " |")
    lines.append("")

    # devices
    section = 4
    for band in BANDS:
        whole = agreement[band].devices
        ranked = sorted(items, key=lambda item: item.rms[band], reverse=True)
        lines += [f"## {section} Largest devices, {band_name(band)}", ""]
        lines += paragraph(
            f"The first table lists the {LARGEST} largest single devices from {band_name(band)}, the",
            "second the largest of each type.",
            "Core instances are those of the extracted netlist, named with their nets.")
        lines += device_table(ranked[:LARGEST], band, whole)
        lines += device_table([next(item for item in ranked if item.kind == kind) for kind in KINDS.values()],
                              band, whole)
        section += 1

    # rppd
    lines += [f"## {section} rppd alone", ""]
    lines += paragraph(
        "One rppd strip as drawn in the core's long rows (w = 1 um, l = 54 um) was fed 10 uA from an",
        "ideal current source in a deck of its own at the same corner.",
        "Its density at 100 kHz is its thermal noise, and the rise at 0.1 Hz is its flicker noise.")
    lines += ["| Figure | Value |", "|---|---|", *[f"| {key} | {value} |" for key, value in strip.items()], ""]
    return lines


def write_record(runner):
    began = cpu_seconds()
    name = f"record_{NOMINAL_CODE}"
    found = run_bands(runner, NOMINAL_CODE, BANDS, name, summary=True)
    check_alive(found.vref, f"code {NOMINAL_CODE}")
    items, agreement = contributions(runner, name, BANDS, found.totals)
    for kind in KINDS.values():
        if not any(item.kind == kind and all(item.rms.values()) for item in items):
            raise BenchError(f"no {kind} device makes noise in both bands")
    strip = rppd_alone(runner)
    lines = record_lines(runner, found, items, agreement, strip, cpu_seconds() - began)
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines))
    return {"vref_v": found.vref, **{f"{band}_uv": found.totals[band] * 1e6 for band in BANDS}}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ductrim.noise")
    parser.add_argument("--record", action="store_true", help=f"write {RECORD.relative_to(spice.ROOT)}")
    arguments = parser.parse_args(argv)
    if arguments.record:
        return report("noise", lambda: write_record(Runner("noise_record")))
    return report("noise", lambda: noise_bench(Runner("noise")))


if __name__ == "__main__":
    sys.exit(main())
