# ----------------------------------------------------------------------------
# test_spread.py: draws, statistics and inputs of the model spread
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from ductrim import model, spread
from ductrim.spread import SpreadError

VT0 = float(model.thermal_voltage(model.T0_C))


# ----------------------------------------------------------------------------
# strings and area factors
# ----------------------------------------------------------------------------
def test_string_error_is_the_mean_of_its_strips():
    errors = np.array([[0.01, -0.02, 0.04], [0.0, 0.0, 0.003]])
    assert spread.string_error(errors) == pytest.approx([0.01, 0.001])


def test_mixed_string_is_weighted_by_resistance():
    # one large strip at +1 % and ten small ones at -1 %, 10 kOhm against 1 kOhm
    errors = np.array([0.01] + [-0.01] * 10)
    ohms = [10e3] + [1e3] * 10
    assert spread.string_error(errors, ohms) == pytest.approx(0.0)
    assert spread.string_error(errors) == pytest.approx(-0.09 / 11)


@pytest.mark.parametrize("errors, ohms, message", [
    (np.empty((3, 0)), None, "at least one strip"),
    ([0.01, float("nan")], None, "finite"),
    ([0.01, 0.02], [1e3], "as many positive"),
    ([0.01, 0.02], [1e3, -1e3], "as many positive"),
])
def test_bad_strings_fail(errors, ohms, message):
    with pytest.raises(SpreadError, match=message):
        spread.string_error(errors, ohms)


def test_dvbe_error_of_a_doubled_q2():
    q1 = np.ones(4)
    q2 = np.full(32, 2.0)
    assert spread.dvbe_error(q1, q2, 1.0) == pytest.approx(VT0 * math.log(2), rel=1e-12)
    assert spread.dvbe_error(q2[:4], q1.repeat(8), 1.02) == pytest.approx(-1.02 * VT0 * math.log(2), rel=1e-12)


def test_dvbe_error_uses_mean_areas_not_mean_logs():
    q1 = np.array([0.5, 1.5, 1.0, 1.0])
    assert spread.dvbe_error(q1, np.ones(32), 1.0) == pytest.approx(0.0, abs=1e-15)
    assert spread.vbe_shift(q1, 1.0) == pytest.approx(0.0, abs=1e-15)


def test_vbe_shift_of_a_larger_q1():
    assert spread.vbe_shift(np.full(4, math.e), 1.0) == pytest.approx(-VT0, rel=1e-12)


def test_zero_area_fails():
    with pytest.raises(SpreadError, match="Q1"):
        spread.dvbe_error([1.0, 0.0, 1.0, 1.0], np.ones(32), 1.0)


def test_draws_fill_every_input():
    sigmas = spread.Sigmas(ln_area=0.1, ln_area_mean=0.0, small=0.01, small_mean=0.005, large=0.0025,
                           large_mean=0.001, offset=2e-4, offset_mean=0.0, offset_drift=3e-5,
                           offset_tc=4e-4, offset_corr=0.6, distinct={})
    parameters = {"rs0": 846.0, "rl0": 13.9e3, "nf": 1.02, "vbe0": 0.652}
    inputs = spread.draw_inputs(np.random.default_rng(1), sigmas, parameters, 4000)
    assert set(inputs) == {"vos", "dvbe_err", "vbe0", "dr1a", "dr1b", "dr2", "dra", "drb",
                           "drt0", "drt1", "drt2", "drt3", "drt4"}
    assert np.std(inputs["dr1a"]) == pytest.approx(0.01 / math.sqrt(47), rel=0.05)
    assert np.std(inputs["drt0"]) == pytest.approx(0.01, rel=0.05)
    assert np.mean(inputs["drb"]) == pytest.approx(0.001, abs=1e-4)
    assert np.std(inputs["dvbe_err"]) == pytest.approx(1.02 * VT0 * 0.1 * math.sqrt(1 / 4 + 1 / 32), rel=0.05)


def test_drifting_offset_follows_its_own_offset():
    sigmas = spread.Sigmas(ln_area=0.1, ln_area_mean=0.0, small=0.01, small_mean=0.0, large=0.0025,
                           large_mean=0.0, offset=2e-4, offset_mean=0.0, offset_drift=3e-5,
                           offset_tc=4e-4, offset_corr=0.6, distinct={})
    inputs = {"vos": np.array([1e-4, -2e-4]), "dr2": np.array([0.01, 0.02])}
    drifting = spread.with_offset_drift(inputs, sigmas, {"vos_tc1": 1e-7})
    assert drifting["vos_tc1"] == pytest.approx([1e-7 + 4e-8, 1e-7 - 8e-8])
    assert drifting["dr2"] is inputs["dr2"] and "vos_tc1" not in inputs


# ----------------------------------------------------------------------------
# statistics
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values", [
    [1.0, 2.0, 4.0, 8.0, 16.0],
    [16.0, 8.0, 4.0, 2.0, 1.0],
])
def test_statistics_in_either_order(values):
    found = spread.statistics(values, percentiles=(0, 50, 100))
    assert found["worst"] == 16.0
    assert found["mean"] == pytest.approx(6.2)
    assert found["sigma"] == pytest.approx(math.sqrt(np.var(values, ddof=1)))
    assert found[0] == 1.0 and found[50] == 4.0 and found[100] == 16.0


@pytest.mark.parametrize("values", [[3.0, -7.0, 1.0, 2.0], [2.0, 1.0, -7.0, 3.0]])
def test_worst_kinds(values):
    assert spread.statistics(values, "min")["worst"] == -7.0
    assert spread.statistics(values, "far")["worst"] == -7.0
    assert spread.statistics(values, "far", centre=-5.0)["worst"] == 3.0


@pytest.mark.parametrize("values, worst, message", [
    ([1.0], "max", "at least two"),
    ([1.0, float("inf")], "max", "finite"),
    ([1.0, 2.0], "mean", "no rule"),
])
def test_bad_statistics_fail(values, worst, message):
    with pytest.raises(SpreadError, match=message):
        spread.statistics(values, worst)


# ----------------------------------------------------------------------------
# inputs from other runs
# ----------------------------------------------------------------------------
def test_ci_values_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "trimmed_tc,typical sample 1,12.5,ppm/C,extracted\n"
                    "trim_error,typical sample 1,1.25,mV,schematic\n"
                    "trimmed_tc_stretch,typical sample 1,12.5,ppm/C,extracted\n"
                    "trimmed_tc,fast_hot sample 2,9.0,ppm/C,extracted\n"
                    "function_typical,typical,1.2,V,schematic\n")
    assert spread.read_ci_values(path) == {"typical": {"tc_ppm": [12.5], "err_mv": [1.25]},
                                           "fast_hot": {"tc_ppm": [9.0]}}


@pytest.mark.parametrize("text, message", [
    ("row,value\ntrimmed_tc,1\n", "no row, where and value"),
    ("row,where,value\ntrimmed_tc,typical,1.0\n", "not 'CORNER sample N'"),
    ("row,where,value\ntrim_error,typical sample 1,nan mV\n", "no numeric value"),
])
def test_garbled_ci_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(SpreadError, match=message):
        spread.read_ci_values(path)


def test_missing_inputs_fail(tmp_path):
    for reader in (spread.read_ci_values, spread.read_large_samples, spread.read_cpu_per_sample, spread.read_raw):
        with pytest.raises(SpreadError, match="cannot read"):
            reader(tmp_path / "missing")


LARGE_HEAD = "# generated\ncorner,sample,tc_ppm,span_up_mv,err_mv,trim_code\n"


def test_large_samples_by_corner(tmp_path):
    path = tmp_path / "samples.csv"
    path.write_text(LARGE_HEAD + "fast_hot,1,16.9,72.4,1.06,18\nslow_cold,1,8.8,72.8,1.3,14\n"
                    "fast_hot,2,10.4,71.7,1.16,19\n")
    found = spread.read_large_samples(path)
    assert found["fast_hot"] == {"tc_ppm": [16.9, 10.4], "err_mv": [1.06, 1.16], "trim_code": [18.0, 19.0]}
    assert found["slow_cold"]["trim_code"] == [14.0]


@pytest.mark.parametrize("body, message", [
    ("fast_hot,1,16.9,72.4,1.06\n", "fields"),
    ("fast_hot,1,16.9,72.4,x,18\n", "not numeric"),
])
def test_garbled_large_samples_fail(tmp_path, body, message):
    path = tmp_path / "samples.csv"
    path.write_text(LARGE_HEAD + body)
    with pytest.raises(SpreadError, match=message):
        spread.read_large_samples(path)


def test_cpu_minutes_of_the_record(tmp_path):
    path = tmp_path / "record.md"
    path.write_text("The run took 523 CPU minutes in 67 minutes on 8 cores, 1.3 CPU minutes a sample.\n")
    assert spread.read_cpu_per_sample(path) == 1.3
    path.write_text("The run took 523 CPU minutes.\n")
    with pytest.raises(SpreadError, match="no CPU minutes"):
        spread.read_cpu_per_sample(path)


# ----------------------------------------------------------------------------
# rawfiles
# ----------------------------------------------------------------------------
def raw_file(path, values, points=2, flags="real", names=("v(v-sweep)", "v(vref0)")):
    head = (f"Title: t\nDate: d\nPlotname: DC transfer characteristic\nFlags: {flags}\n"
            f"No. Variables: {len(names)}\nNo. Points: {points}\nVariables:\n"
            + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n")
    path.write_bytes(head.encode() + np.asarray(values, dtype="<f8").tobytes())


def test_binary_raw(tmp_path):
    path = tmp_path / "t.raw"
    raw_file(path, [0.0, 1.1, 1.0, 1.2])
    names, table = spread.read_raw(path)
    assert names == ["v(v-sweep)", "v(vref0)"]
    assert spread.column(names, table, "vref0").tolist() == [1.1, 1.2]
    with pytest.raises(SpreadError, match="no vector"):
        spread.column(names, table, "vref1")


@pytest.mark.parametrize("values, flags, message", [
    ([0.0, 1.1, 1.0], "real", "3 values for 2 points"),
    ([0.0, 1.1, 1.0, 1.2], "complex", "complex"),
])
def test_bad_binary_raw_fails(tmp_path, values, flags, message):
    path = tmp_path / "t.raw"
    raw_file(path, values, flags=flags)
    with pytest.raises(SpreadError, match=message):
        spread.read_raw(path)


def test_ascii_raw_is_refused(tmp_path):
    path = tmp_path / "t.raw"
    path.write_text("Title: t\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\nValues:\n 0\t1.0\n")
    with pytest.raises(SpreadError, match="not a binary rawfile"):
        spread.read_raw(path)
