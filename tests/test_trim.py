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


# ----------------------------------------------------------------------------
# sparse sweeps
# ----------------------------------------------------------------------------
GRID_20C    = np.array([-40.0, -20.0, 0.0, 20.0, 40.0, 60.0, 80.0, 100.0, 120.0, 125.0])
GRID_15C    = np.arange(-40.0, 125.1, 15.0)
FLOOR_5     = np.array([-40.0, 0.0, 42.5, 85.0, 125.0])
BENCH_GRID  = np.array(sorted({*np.arange(-40.0, 120.1, 10.0), 125.0, 27.0, 42.5}))
CODE_TEMPS  = np.array([22.5, 27.0, 32.5, 42.5, 52.5])

# first-order bandgap
K_Q         = 8.617333e-5
KELVIN      = 273.15
VG0         = 1.17
VBE_ROOM    = 0.75
ETA         = 4.0
TRIM_STEP   = 16.9e-6
TRUE_CODE   = 16.3

# A cubic over -40 to 125 C misses the fourth- and higher-order part of the
# T ln(T) term, about 1e-3 code and 10 uV on these grids, so the bars sit higher.
CODE_BAR    = 5e-3
VREF_BAR    = 30e-6


def bandgap(temperature, code):
    """VBE with its T ln(T) term, plus a PTAT term linear in code."""
    kelvin = np.asarray(temperature, dtype=float) + KELVIN
    room   = trim.ROOM_C + KELVIN
    middle = 42.5 + KELVIN
    vbe = VG0 - (VG0 - VBE_ROOM) * kelvin / room - (ETA - 1) * K_Q * kelvin * np.log(kelvin / room)
    flat = (VG0 - VBE_ROOM) / room + (ETA - 1) * K_Q * (np.log(middle / room) + 1)
    return vbe + (flat + TRIM_STEP * (code - TRUE_CODE)) * kelvin


def bandgap_sweeps(temperature):
    return {code: trim.Sweep.of(temperature, bandgap(temperature, code)) for code in (0, 31)}


def local_target(found):
    """The procedure as the local quadratic alone gives it.

    The arithmetic follows target() step by step, so the results compare exactly.
    """
    slope_low  = float(found[0].local_fit(42.5)[1])
    slope_high = float(found[31].local_fit(42.5)[1])
    code = 0 + (31 - 0) * (0 - slope_low) / (slope_high - slope_low)
    v_low  = float(found[0].local_fit(trim.ROOM_C)[2])
    v_high = float(found[31].local_fit(trim.ROOM_C)[2])
    return code, v_low + (v_high - v_low) * (code - 0) / (31 - 0), slope_low, slope_high


@pytest.mark.parametrize("name, code, vref", [
    ("grid_parabola_16", 16.0, 1.218183775),
    ("grid_parabola_7",   7.0, 1.201935725),
    ("grid_cubic_16",    16.0, 1.218183775 - 1e-9 * 15.5 ** 3),
])
def test_target_of_a_sparse_polynomial(name, code, vref):
    found = trim.target(sweeps(name))
    assert found.code == pytest.approx(code, abs=1e-4)
    assert found.vref_v == pytest.approx(vref, abs=1e-7)


@pytest.mark.parametrize("temperature", [GRID_20C, GRID_15C, FLOOR_5], ids=["20C", "15C", "floor_5"])
def test_target_of_a_sparse_bandgap(temperature):
    found = trim.target(bandgap_sweeps(temperature))
    assert found.code == pytest.approx(TRUE_CODE, abs=CODE_BAR)
    assert found.vref_v == pytest.approx(float(bandgap(trim.ROOM_C, TRUE_CODE)), abs=VREF_BAR)


def test_sparse_range_in_either_order():
    forward  = trim.target(sweeps("grid_parabola_16"), t_min=-40, t_max=125)
    backward = trim.target(sweeps("grid_parabola_16"), t_min=125, t_max=-40)
    assert forward == backward


def test_sparse_points_in_any_order():
    order = np.array([7, 2, 9, 0, 5, 3, 8, 1, 6, 4])
    shuffled = {code: trim.Sweep.of(GRID_20C[order], bandgap(GRID_20C[order], code)) for code in (0, 31)}
    assert trim.target(shuffled) == trim.target(bandgap_sweeps(GRID_20C))


# ----------------------------------------------------------------------------
# dense sweeps keep the local quadratic
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("found", [sweeps("parabola_16"), bandgap_sweeps(BENCH_GRID)],
                         ids=["parabola_16", "bench_grid"])
def test_dense_target_is_the_local_fit(found):
    target = trim.target(found)
    code, vref, slope_low, slope_high = local_target(found)
    assert (target.code, target.vref_v) == (code, vref)
    assert (target.slope_low, target.slope_high) == (slope_low, slope_high)


def test_code_tc_of_a_short_dense_sweep_is_the_local_fit():
    sweep = trim.Sweep.of(CODE_TEMPS, bandgap(CODE_TEMPS, 10))
    expected = sweep.local_fit(42.5)[1] / sweep.local_fit(trim.ROOM_C)[2] * 1e6
    assert trim.code_tc(sweep) == float(expected)


# ----------------------------------------------------------------------------
# sparse refusals
# ----------------------------------------------------------------------------
def test_sparse_sweep_short_of_the_range_fails():
    with pytest.raises(trim.TrimError, match="does not span -40.0 to 125.0 C"):
        trim.target(sweeps("sparse_short"))
    with pytest.raises(trim.TrimError, match="needs a sweep from -40 to 125 C, this one spans -40 to 100 C"):
        sweeps("sparse_short")[0].slope_at(42.5)


def test_too_sparse_sweep_fails():
    with pytest.raises(trim.TrimError, match="at least 5 points, got 4"):
        sweeps("sparse_four")
    with pytest.raises(trim.TrimError, match="no gap over 60 C, this sweep jumps from 20 to 125 C"):
        trim.target(sweeps("sparse_gap"))


# ----------------------------------------------------------------------------
# bad readings
# ----------------------------------------------------------------------------
OUTLIER_V   = 5e-3
SMALL_ERR_V = 0.05e-3
SMALL_BAR   = 0.02


def bandgap_with_error(temperature, code, where, error):
    """Sweeps of the first-order bandgap with one reading of one code off by error."""
    found = {}
    for one in (0, 31):
        vref = bandgap(temperature, one)
        if one == code:
            vref[list(temperature).index(where)] += error
        found[one] = trim.Sweep.of(temperature, vref)
    return found


@pytest.mark.parametrize("where", GRID_20C)
@pytest.mark.parametrize("code", [0, 31])
def test_outlier_on_a_sparse_grid_fails(code, where):
    with pytest.raises(trim.TrimError, match=f"code {code}: .*cubic over the whole sweep leaves .* mV of residual"):
        trim.target(bandgap_with_error(GRID_20C, code, where, OUTLIER_V))


@pytest.mark.parametrize("where", [27.0, 40.0])
@pytest.mark.parametrize("code", [0, 31])
def test_outlier_in_a_dense_window_fails(code, where):
    with pytest.raises(trim.TrimError, match=f"code {code}: the quadratic about .* mV of residual"):
        trim.target(bandgap_with_error(BENCH_GRID, code, where, OUTLIER_V))


@pytest.mark.parametrize("where", GRID_20C)
@pytest.mark.parametrize("code", [0, 31])
def test_small_error_on_a_sparse_grid_passes(code, where):
    found = trim.target(bandgap_with_error(GRID_20C, code, where, SMALL_ERR_V))
    assert found.code == pytest.approx(TRUE_CODE, abs=SMALL_BAR)


def test_whole_fit_refuses_a_bad_reading():
    sweep = bandgap_with_error(GRID_20C, 31, 20.0, OUTLIER_V)[31]
    with pytest.raises(trim.TrimError, match="3.43 mV of residual at 20 C, over the 0.2 mV limit"):
        sweep.whole_fit()
