# ----------------------------------------------------------------------------
# model.py: Verilog-A model fitted from block runs, against transistors
# ----------------------------------------------------------------------------
"""python3 -m ductrim.model fits the parameters of models/ductrim.va from runs
of the blocks alone at the corner, then sweeps the model and the whole
reference from -40 to 125 C at codes 0, 16 and 31 and prints the worst
difference as err_mv. The whole reference's VREF is never used by the fit.
"""
import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from . import spice, trim
from .bench import TEMPERATURES, TOP
from .runner import NOMINAL_CODE, BenchError, Runner, read_columns, report

OSDI          = spice.ROOT / "build" / "ductrim.osdi"
CODES         = (0, 16, 31)
T0_C          = 27.0
KELVIN        = 273.15
BOLTZMANN     = 1.380649e-23
CHARGE        = 1.602176634e-19
BRANCH_A      = 2.5e-6
DIVIDER_A     = 2.6e-6
LOAD_OHM      = 146e3
SUPPLY_STEP_V = 0.1
FIT_STEP_C    = 5
AMP_TEMPS     = (-40, -20, 0, 27, 50, 75, 100, 125)

# Design of bgr_core as the model reads it: strip counts and gate sizes.
Q1_UNITS      = 4
RATIO         = 8
R2_STRIPS     = 26
SMALL_STRIP   = "w=1u l=3.02u"
LARGE_STRIP   = "w=1u l=54u"

# bit  NMOS w  fingers  PMOS w
GATES = {
    0: ("160u", 16, "40u"),
    1: ("80u",   8, "20u"),
    2: ("40u",   4, "10u"),
    3: ("20u",   2, "5u"),
    4: ("10u",   1, "2.5u"),
}


def thermal_voltage(celsius):
    return BOLTZMANN * (np.asarray(celsius, dtype=float) + KELVIN) / CHARGE


# ----------------------------------------------------------------------------
# fits
# ----------------------------------------------------------------------------
def fit_polynomial(temperature, value):
    """value = c0 + c1 * dT + c2 * dT^2 about 27 C; returns c0, c1, c2 and the worst residual."""
    temperature, value = _checked(temperature, value, 3)
    offset = temperature - T0_C
    c2, c1, c0 = np.polyfit(offset, value, 2)
    residual = np.max(np.abs(np.polyval([c2, c1, c0], offset) - value))
    return float(c0), float(c1), float(c2), float(residual)


def fit_quadratic(temperature, value):
    """value = v0 * (1 + tc1 * dT + tc2 * dT^2) about 27 C; returns v0, tc1, tc2 and the worst residual."""
    v0, c1, c2, residual = fit_polynomial(temperature, value)
    return v0, c1 / v0, c2 / v0, residual


def vbe_curve(celsius, vg0, vbe0, eta):
    """VBE(T) = vg0 - (vg0 - vbe0) T/T0 - eta VT ln(T/T0) of one unit at a fixed current."""
    kelvin, kelvin0 = np.asarray(celsius, dtype=float) + KELVIN, T0_C + KELVIN
    return vg0 - (vg0 - vbe0) * kelvin / kelvin0 - eta * thermal_voltage(celsius) * np.log(kelvin / kelvin0)


def fit_vbe(temperature, vbe):
    """vg0, vbe0 and eta of vbe_curve, by least squares since the curve is linear in them."""
    temperature, vbe = _checked(temperature, vbe, 3)
    kelvin, kelvin0 = temperature + KELVIN, T0_C + KELVIN
    columns = np.column_stack([1 - kelvin / kelvin0, kelvin / kelvin0,
                               -thermal_voltage(temperature) * np.log(kelvin / kelvin0)])
    (vg0, vbe0, eta), *_ = np.linalg.lstsq(columns, vbe, rcond=None)
    residual = np.max(np.abs(vbe_curve(temperature, vg0, vbe0, eta) - vbe))
    return float(vg0), float(vbe0), float(eta), float(residual)


def fit_emission(temperature, dvbe, ratio=RATIO):
    """Emission coefficient nf * (1 + nf_tc1 dT) from dVBE of one unit at two currents in the given ratio."""
    temperature, dvbe = _checked(temperature, dvbe, 2)
    emission = dvbe / (thermal_voltage(temperature) * math.log(ratio))
    slope, nf = np.polyfit(temperature - T0_C, emission, 1)
    residual = np.max(np.abs(nf + slope * (temperature - T0_C) - emission))
    return float(nf), float(slope / nf), float(residual)


def worst_difference(model, reference):
    """Largest |model - reference| over every (temperature, code) key that both hold, and its key."""
    if not reference:
        raise BenchError("no reference values to compare")
    missing = sorted(set(reference) - set(model), key=str)
    if missing:
        raise BenchError(f"the model gave no value at {missing[0]}")
    key = max(reference, key=lambda one: abs(model[one] - reference[one]))
    return abs(model[key] - reference[key]), key


def _checked(temperature, value, least):
    temperature = np.asarray(temperature, dtype=float)
    value = np.asarray(value, dtype=float)
    if temperature.shape != value.shape or temperature.ndim != 1:
        raise BenchError("a block sweep has temperatures and values of different lengths")
    if temperature.size < least or not np.all(np.isfinite(value)):
        raise BenchError(f"a block sweep has fewer than {least} finite points")
    return temperature, value


# ----------------------------------------------------------------------------
# block runs
# ----------------------------------------------------------------------------
def sweep_temperature(runner, title, body, probes):
    """DC sweep of a block over -40 to 125 C; returns temperatures and one array a probe."""
    runner.block(title, body, [f"dc temp {trim.T_MIN_C} {trim.T_MAX_C} {FIT_STEP_C}",
                               f"wrdata {title}.txt " + " ".join(probes)])
    table = read_columns(runner.folder / f"{title}.txt", 2 * len(probes))
    return table[:, 0], [table[:, 2 * index + 1] for index in range(len(probes))]


def resistor_runs(runner):
    body = (f"Ismall  0 small {BRANCH_A}\nXsmall  small 0 0 rppd {SMALL_STRIP}\n"
            f"Ilarge  0 large {DIVIDER_A}\nXlarge  large 0 0 rppd {LARGE_STRIP}\n")
    temperature, (small, large) = sweep_temperature(runner, "resistors", body, ["v(small)", "v(large)"])
    return temperature, small / BRANCH_A, large / DIVIDER_A


def gate_runs(runner):
    """Ron of each closed gate, NMOS gate at vdd and PMOS gate at vss, carrying both branches."""
    lines = ["Vsupply vdd 0 {vdd}"]
    for bit, (nmos_w, fingers, pmos_w) in GATES.items():
        lines += [f"Igate{bit} 0 gate{bit} {2 * BRANCH_A}",
                  f"XN{bit} gate{bit} vdd 0 0 sg13_hv_nmos w={nmos_w} l=0.45u ng={fingers}",
                  f"XP{bit} gate{bit} 0 0 vdd sg13_hv_pmos w={pmos_w} l=0.45u ng={fingers}"]
    temperature, voltages = sweep_temperature(runner, "gates", "\n".join(lines) + "\n",
                                              [f"v(gate{bit})" for bit in GATES])
    return temperature, [voltage / (2 * BRANCH_A) for voltage in voltages]


def bipolar_runs(runner, q1_current):
    """VBE of one npn13G2 unit at Q1's unit current and at an eighth of it."""
    body = (f"Ihigh 0 high {q1_current:.6g}\nXhigh high high 0 0 npn13G2 Nx=1 selft=0\n"
            f"Ilow  0 low  {q1_current / RATIO:.6g}\nXlow  low  low  0 0 npn13G2 Nx=1 selft=0\n")
    temperature, (high, low) = sweep_temperature(runner, "bipolar", body, ["v(high)", "v(low)"])
    return temperature, high, high - low


def offset_gain_run(runner):
    """dVREF / d(va - vb) of the core alone with a source on vref, code 16, at the corner."""
    body = ("Vsupply vdd 0 {vdd}\nVref vref 0 1.2\n"
            + "".join(f"Rcode{bit} trim{bit} {'vdd' if NOMINAL_CODE >> bit & 1 else '0'} 10k\n" for bit in range(5))
            + "X1 vdd 0 vref va vb sense trim0 trim1 trim2 trim3 trim4 bgr_core\n")
    runner.block("gain", body, ["dc vref 1.0 1.4 5m", "wrdata gain.txt v(va)-v(vb)"])
    table = read_columns(runner.folder / "gain.txt", 2)
    vref, difference = table[:, 0], table[:, 1]
    crossing = np.flatnonzero(np.diff(np.sign(difference)))
    if crossing.size != 1:
        raise BenchError(f"the core alone balances {crossing.size} times between 1.0 and 1.4 V")
    near = slice(max(crossing[0] - 2, 0), crossing[0] + 4)
    slope = np.polyfit(vref[near], difference[near], 1)[0]
    return float(1 / slope)


def amplifier_fixture(suffix, supply, gain):
    """One bgr_amp with its output fed back through 1/gain as the core does, inputs at v(cm)."""
    return [f"Rsupply{suffix} {supply} vdd{suffix} 10",
            f"Ecm{suffix} inn{suffix} 0 cm 0 1",
            f"Einp{suffix} inp{suffix} inn{suffix} out{suffix} target {1 / gain:.6g}",
            f"Xamp{suffix} vdd{suffix} 0 inp{suffix} inn{suffix} out{suffix} vdd{suffix} hold{suffix} bgr_amp",
            f"Rload{suffix} out{suffix} 0 {LOAD_OHM:g}",
            f"Cload{suffix} out{suffix} 0 5p",
            f"Ikick{suffix} 0 out{suffix} pwl(0 0 10u 0 20u 10u 50u 10u 60u 0)"]


def common_emitter(parameters):
    """Node e at code 16 and 27 C, where both branch currents flow through its strips."""
    return 2 * Q1_UNITS * parameters["iref"] * NOMINAL_CODE * parameters["rs0"]


def amplifier_runs(runner, gain, common_mode):
    """Input offset of bgr_amp alone, with its output fed back through 1/gain as the core does.

    Each temperature gets its own power-up, because the amplifier's bias hangs
    on its output. A current pulse into the output stands in for the start-up,
    which would otherwise hold it at zero current. A second copy runs
    SUPPLY_STEP_V higher for the line term.
    """
    lines = []
    for name, supply in (("base", "{vdd}"), ("high", f"{{vdd + {SUPPLY_STEP_V}}}")):
        lines += [f"Vsupply_{name} supply_{name} 0 pwl(0 0 10u {supply})",
                  *amplifier_fixture(f"_{name}", f"supply_{name}", gain)]
    lines += ["Vtarget target 0 1.2", "Vcm cm 0 0.7"]
    control = []
    for index, temperature in enumerate(AMP_TEMPS):
        control += [f"option temp={temperature}", f"alter vcm dc = {common_mode(temperature):.6f}",
                    "tran 10u 300u 0 1u",
                    f"wrdata amp_{index}.txt v(inp_base)-v(inn_base) v(inp_high)-v(inn_high) v(out_base)"]
    runner.block("amplifier", "\n".join(lines) + "\n", control)
    base, high = [], []
    for index, temperature in enumerate(AMP_TEMPS):
        table = read_columns(runner.folder / f"amp_{index}.txt", 6)
        if abs(table[-1, 1] - table[-2, 1]) > 1e-6 or not 1.0 < table[-1, 5] < 1.4:
            raise BenchError(f"the amplifier alone did not settle at {temperature} C "
                             f"(out {table[-1, 5]:.3f} V)")
        base.append(table[-1, 1])
        high.append(table[-1, 3])
    return np.array(AMP_TEMPS, dtype=float), np.array(base), (np.array(high) - np.array(base)) / SUPPLY_STEP_V


# ----------------------------------------------------------------------------
# fit at one corner
# ----------------------------------------------------------------------------
@dataclass
class Fit:
    parameters: dict
    residuals:  dict


def fit(runner):
    parameters, residuals = {}, {}

    temperature, small, large = resistor_runs(runner)
    for prefix, values in (("rs", small), ("rl", large)):
        r0, tc1, tc2, residual = fit_quadratic(temperature, values)
        parameters.update({f"{prefix}0": r0, f"{prefix}_tc1": tc1, f"{prefix}_tc2": tc2})
        residuals[f"{prefix}_ohm"] = residual

    temperature, rons = gate_runs(runner)
    scales = []
    for bit, ron in enumerate(rons):
        r0, _, _, _ = fit_quadratic(temperature, ron)
        parameters[f"ron{bit}"] = r0
        scales.append(ron / r0)
    _, tc1, tc2, residual = fit_quadratic(np.tile(temperature, len(rons)), np.concatenate(scales))
    parameters.update({"ron_tc1": tc1, "ron_tc2": tc2})
    residuals["ron_scale"] = residual

    # Q1's unit current at 27 C follows from dVBE across R2.
    branch = float(thermal_voltage(T0_C)) * math.log(RATIO) / (R2_STRIPS * parameters["rs0"])
    q1_current = branch / Q1_UNITS
    temperature, vbe, dvbe = bipolar_runs(runner, q1_current)
    vg0, vbe0, eta, residual = fit_vbe(temperature, vbe)
    nf, nf_tc1, spread = fit_emission(temperature, dvbe)
    parameters.update({"iref": q1_current, "vbe0": vbe0, "vg0": vg0, "eta": eta, "nf": nf, "nf_tc1": nf_tc1})
    residuals.update({"vbe_v": residual, "nf": spread})

    gain = offset_gain_run(runner)
    parameters["gain"] = gain

    # The amplifier's inputs sit near va, a unit VBE above the common emitter.
    emitter = common_emitter(parameters)
    temperature, offset, line = amplifier_runs(
        runner, gain, lambda celsius: float(np.interp(celsius, temperature, vbe)) + emitter)
    vos0, vos_tc1, vos_tc2, residual = fit_polynomial(temperature, offset)
    parameters.update({"vos0": vos0, "vos_tc1": vos_tc1, "vos_tc2": vos_tc2,
                       "line": float(np.mean(line)), "vdd0": runner.vdd})
    residuals["vos_v"] = residual
    return Fit(parameters, residuals)


# ----------------------------------------------------------------------------
# model runs
# ----------------------------------------------------------------------------
def model_card(parameters, name="bandgap"):
    fields = " ".join(f"{key}={value:.10g}" for key, value in parameters.items())
    return f".model {name} ductrim {fields}\n"


def model_sweeps(runner, parameters, codes=CODES, temperatures=TEMPERATURES):
    """VREF of the model at each code and temperature, through ngspice and the compiled model."""
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing: run `make model` first")
    lines = [model_card(parameters), f"Vsupply vdd 0 {runner.vdd}"]
    for code in codes:
        lines += [f"Vcode{code}_{bit} trim{code}_{bit} 0 {runner.vdd if code >> bit & 1 else 0}" for bit in range(5)]
        lines.append(f"Nref{code} vdd 0 vref{code} vdd " + " ".join(f"trim{code}_{bit}" for bit in range(5)) + " bandgap")
    control = [f"pre_osdi {OSDI}"]
    for index, temperature in enumerate(temperatures):
        control += [f"option temp={temperature}", "op"]
        for code in codes:
            control += [f"let value = v(vref{code})", f'echo "model_{index}_{code} = $&value"']
    deck = "\n".join(["* ductrim model sweep", *lines, ".control", *control, ".endc", ".end", ""])
    found = spice.figures(spice.run(deck, runner.folder, "model_sweep"))
    values = {}
    for index, temperature in enumerate(temperatures):
        for code in codes:
            name = f"model_{index}_{code}"
            if name not in found:
                raise BenchError(f"the model sweep printed no {name}")
            values[temperature, code] = found[name]
    return values


def model_bench(runner):
    found = fit(runner)
    reference = runner.settle("reference", TOP, list(CODES), TEMPERATURES)
    reference = {key: value["vref"] for key, value in reference.items()}
    model = model_sweeps(runner, found.parameters)
    error, (temperature, code) = worst_difference(model, reference)
    figures = {"err_mv": error * 1e3, "err_temp_c": temperature, "err_code": code}
    for one in CODES:
        worst = max(abs(model[t, one] - reference[t, one]) for t in TEMPERATURES)
        figures[f"err_code{one}_mv"] = worst * 1e3
    figures.update({f"fit_{key}": value for key, value in found.parameters.items()})
    figures.update({f"residual_{key}": value for key, value in found.residuals.items()})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ductrim.model")
    parser.add_argument("--corner", default="typical", help="by hand only; under signoff its corner")
    arguments = parser.parse_args(argv)
    return report("model", lambda: model_bench(Runner("model", arguments.corner)), digits=8)


if __name__ == "__main__":
    sys.exit(main())
