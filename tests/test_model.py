# ----------------------------------------------------------------------------
# test_model.py: model fits and the compiled model against known values
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from ductrim import model, spice
from ductrim.runner import BenchError

TEMPERATURE = np.arange(-40.0, 125.1, 5.0)


def test_resistor_fit_recovers_its_coefficients():
    value = 846.0 * (1 + 80e-6 * (TEMPERATURE - 27) + 0.37e-6 * (TEMPERATURE - 27) ** 2)
    r0, tc1, tc2, residual = model.fit_quadratic(TEMPERATURE, value)
    assert r0 == pytest.approx(846.0, rel=1e-9)
    assert tc1 == pytest.approx(80e-6, rel=1e-6)
    assert tc2 == pytest.approx(0.37e-6, rel=1e-6)
    assert residual < 1e-9


def test_vbe_fit_recovers_bandgap_and_curvature():
    kelvin = TEMPERATURE + model.KELVIN
    kelvin0 = model.T0_C + model.KELVIN
    vbe = 1.17 - (1.17 - 0.65) * kelvin / kelvin0 - 3.6 * model.thermal_voltage(TEMPERATURE) * np.log(kelvin / kelvin0)
    vg0, vbe0, eta, residual = model.fit_vbe(TEMPERATURE, vbe)
    assert vg0 == pytest.approx(1.17, abs=1e-9)
    assert vbe0 == pytest.approx(0.65, abs=1e-9)
    assert eta == pytest.approx(3.6, abs=1e-7)
    assert residual < 1e-9


def test_emission_coefficient_and_its_slope():
    emission = 1.02 * (1 + 1.6e-4 * (TEMPERATURE - 27))
    dvbe = emission * model.thermal_voltage(TEMPERATURE) * math.log(8)
    nf, nf_tc1, residual = model.fit_emission(TEMPERATURE, dvbe)
    assert nf == pytest.approx(1.02, rel=1e-9)
    assert nf_tc1 == pytest.approx(1.6e-4, rel=1e-6)
    assert residual < 1e-9


@pytest.mark.parametrize("order", [1, -1])
def test_worst_difference_picks_the_largest_either_way(order):
    keys = [(-40, 0), (27, 16), (125, 31)][::order]
    reference = {key: 1.2 for key in keys}
    model_values = {(-40, 0): 1.2003, (27, 16): 1.1990, (125, 31): 1.2008}
    error, key = model.worst_difference(model_values, reference)
    assert error == pytest.approx(1.0e-3)
    assert key == (27, 16)


def test_a_missing_model_point_fails():
    with pytest.raises(BenchError, match="no value"):
        model.worst_difference({(27, 16): 1.2}, {(27, 16): 1.2, (125, 31): 1.21})


@pytest.mark.parametrize("temperature, value, message", [
    (TEMPERATURE[:2], [846.0, 847.0], "fewer than 3"),
    (TEMPERATURE, np.full(TEMPERATURE.shape, np.nan), "fewer than 3"),
    (TEMPERATURE, np.ones(3), "different lengths"),
])
def test_garbled_block_sweep_fails(temperature, value, message):
    with pytest.raises(BenchError, match=message):
        model.fit_quadratic(temperature, value)


@pytest.mark.parametrize("enable, expected", [(0.0, 0.0), (3.3, 1.3027771841)])
def test_enable_pin_of_the_compiled_model(tmp_path, enable, expected):
    # The value with en high is what the model gave before it had the pin, at its
    # default card, code 16 and 27 C.
    assert model.OSDI.is_file(), f"{model.OSDI} is missing: run `make model` first"
    deck = "\n".join([
        "* ductrim model enable",
        model.model_card({}).rstrip(),
        "Vsupply vdd 0 3.3",
        f"Ven en 0 {enable}",
        *[f"Vbit{bit} trim{bit} 0 {3.3 if bit == 4 else 0}" for bit in range(5)],
        "Nref vdd 0 vref en trim0 trim1 trim2 trim3 trim4 bandgap",
        ".control", f"pre_osdi {model.OSDI}", "option temp=27", "op",
        "let vref = v(vref)", "print vref", ".endc", ".end", ""])
    found = spice.figures(spice.run(deck, tmp_path, "enable"))
    assert found["vref"] == pytest.approx(expected, abs=1e-6)
