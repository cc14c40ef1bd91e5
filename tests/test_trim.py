# ----------------------------------------------------------------------------
# test_trim.py: trim-target procedure against known answers
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from ductrim import trim

CASES = Path(__file__).parent / "cases"


def sweeps(name):
    return trim.read_sweeps(CASES / f"{name}.csv")


# ----------------------------------------------------------------------------
# known targets
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, code, vref", [
    ("parabola_16", 16.0, 1.218183775),
    ("parabola_7",   7.0, 1.201935725),
])
def test_target_of_a_parabola(name, code, vref):
    found = trim.target(sweeps(name))
    assert found.code == pytest.approx(code, abs=1e-6)
    assert found.vref_v == pytest.approx(vref, abs=1e-7)
    assert found.middle_c == 42.5


def test_temperature_range_in_either_order():
    forward  = trim.target(sweeps("parabola_7"), t_min=-40, t_max=125)
    backward = trim.target(sweeps("parabola_7"), t_min=125, t_max=-40)
    assert forward == backward


def test_slopes_carry_their_sign():
    found = trim.target(sweeps("parabola_16"))
    assert found.slope_low  == pytest.approx(-160e-6, rel=1e-6)
    assert found.slope_high == pytest.approx(150e-6, rel=1e-6)


# ----------------------------------------------------------------------------
# refusals
# ----------------------------------------------------------------------------
def test_zero_crossing_outside_the_codes_fails():
    with pytest.raises(trim.TrimError, match="same sign"):
        trim.target(sweeps("zero_at_m18"))


@pytest.mark.parametrize("name, message", [
    ("garbled_text",  "not numeric"),
    ("short_row",     "fields"),
    ("wrong_header",  "temperature_c"),
    ("empty",         "no sweep"),
    ("missing",       "cannot read"),
])
def test_garbled_or_missing_sweep_fails(name, message):
    with pytest.raises(trim.TrimError, match=message):
        sweeps(name)


def test_missing_code_fails():
    with pytest.raises(trim.TrimError, match="no sweep at code 31"):
        trim.target(sweeps("no_code_31"))


def test_sweep_short_of_the_range_fails():
    with pytest.raises(trim.TrimError, match="does not span"):
        trim.target(sweeps("short_range"))


def test_unsorted_or_repeated_points():
    temperature = np.array([125.0, -40.0, 42.5, 0.0, 80.0])
    vref = 1.2 + 1e-5 * temperature
    sweep = trim.Sweep.of(temperature, vref)
    assert list(sweep.temperature) == sorted(temperature)
    with pytest.raises(trim.TrimError, match="repeats"):
        trim.Sweep.of([0, 0, 10, 20, 30], [1.2] * 5)
    with pytest.raises(trim.TrimError, match="finite"):
        trim.Sweep.of([0, 10, 20, 30, 40], [1.2, np.nan, 1.2, 1.2, 1.2])


# ----------------------------------------------------------------------------
# trim and drift of a sample
# ----------------------------------------------------------------------------
def test_nearest_code_in_either_order():
    values = {0: 1.1000, 1: 1.1050, 2: 1.1100}
    backward = dict(reversed(list(values.items())))
    for table in (values, backward):
        code, error = trim.nearest_code(table, 1.1062)
        assert code == 1
        assert error == pytest.approx(-1.2e-3, abs=1e-9)
    code, error = trim.nearest_code(values, 1.1088)
    assert code == 2
    assert error == pytest.approx(1.2e-3, abs=1e-9)


def test_box_tc_of_a_parabola():
    temperature = np.arange(-40.0, 125.01, 2.5)
    vref = 1.2184 - 0.9e-6 * (temperature - 42.5) ** 2
    expected = 6.125625e-3 / 1.218183775 / 165 * 1e6
    assert trim.box_tc(trim.Sweep.of(temperature, vref)) == pytest.approx(expected, rel=1e-6)
    assert trim.box_tc(trim.Sweep.of(temperature[::-1], vref[::-1])) == pytest.approx(expected, rel=1e-6)


def test_box_tc_of_a_line():
    temperature = np.arange(-40.0, 125.01, 5.0)
    vref = 1.2 + 20e-6 * (temperature - 27)
    assert trim.box_tc(trim.Sweep.of(temperature, vref)) == pytest.approx(20e-6 / 1.2 * 1e6, rel=1e-9)


def test_code_tc_sign():
    found = sweeps("parabola_16")
    low  = trim.code_tc(found[0])
    high = trim.code_tc(found[31])
    assert low < 0 < high
    vref_room = 1.14 + 2.48e-3 - 0.216225e-3
    assert low == pytest.approx(-160e-6 / vref_room * 1e6, rel=1e-6)
