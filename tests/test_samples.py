# ----------------------------------------------------------------------------
# test_samples.py: reading and judging of mismatch sample folders
# ----------------------------------------------------------------------------
import pytest

from ductrim import samples
from ductrim.samples import SamplesError

GOOD = """\
vref_final          =  1.206200e+00 from=  2.190000e-03 to=  2.200000e-03
startup_ua = 0.21987
startup_peak_ua = 13.76
vref_v = 1.2062
settle_err_mv = 0.4
settle_us = 7.7636
vref_peak_v = 1.2181
"""

UNSETTLED = """\
startup_ua = 2.5
startup_peak_ua = 15.1
unsettled_vref_v = 1.1523
"""

LATE = GOOD.replace("settle_err_mv = 0.4", "settle_err_mv = 2.3")


def write(folder, logs, corner="slow_cold", at="tramp_1e-05"):
    for number, log in logs.items():
        sample = folder / "spec" / "ramp" / f"{corner}_{at}_sample_{number}"
        sample.mkdir(parents=True)
        if log is not None:
            (sample / "run.log").write_text(log)
    (folder / "spec" / "ramp" / f"{corner}_{at}").mkdir()


# ----------------------------------------------------------------------------
# figures and misses
# ----------------------------------------------------------------------------
def test_figures_are_read_from_the_log(tmp_path):
    write(tmp_path, {1: GOOD, 2: GOOD})
    found = samples.collect(tmp_path, "ramp", "slow_cold", 2)
    assert [sample.number for sample in found] == [1, 2]
    assert found[0].figures == {"vref_v": 1.2062, "settle_err_mv": 0.4, "settle_us": 7.7636,
                                "vref_peak_v": 1.2181, "startup_peak_ua": 13.76}
    assert not found[0].misses


def test_missing_figure_is_a_miss(tmp_path):
    write(tmp_path, {1: GOOD, 2: UNSETTLED})
    found = samples.collect(tmp_path, "ramp", "slow_cold", 2)
    assert found[1].misses == ["no vref_v, settle_err_mv, settle_us, vref_peak_v"]
    assert "unsettled_vref_v = 1.1523" in found[1].printed
    assert found[1].figures == {"startup_peak_ua": 15.1}


def test_error_above_limit_is_a_miss(tmp_path):
    write(tmp_path, {1: LATE})
    found = samples.collect(tmp_path, "ramp", "slow_cold", 1)
    assert found[0].misses == ["settle_err_mv above 2 mV"]


def test_peak_above_limit_is_a_miss(tmp_path):
    write(tmp_path, {1: GOOD.replace("vref_peak_v = 1.2181", "vref_peak_v = 1.3212"),
                     2: GOOD.replace("vref_peak_v = 1.2181", "vref_peak_v = 1.3188")})
    found = samples.collect(tmp_path, "ramp", "slow_cold", 2)
    assert found[0].misses == ["vref_peak_v above 1.32 V"]
    assert not found[1].misses


def test_missing_log_is_a_miss(tmp_path):
    write(tmp_path, {1: None, 2: GOOD})
    found = samples.collect(tmp_path, "ramp", "slow_cold", 2)
    assert found[0].misses == ["no run.log"]
    assert found[0].figures == {}


def test_samples_sort_by_number(tmp_path):
    write(tmp_path, {number: GOOD for number in (10, 2, 1)})
    assert [sample.number for sample in samples.collect(tmp_path, "ramp", "slow_cold", 3)] == [1, 2, 10]


# ----------------------------------------------------------------------------
# folder count
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("count", [1, 3, 20])
def test_wrong_folder_count_fails(tmp_path, count):
    write(tmp_path, {1: GOOD, 2: GOOD})
    with pytest.raises(SamplesError, match="2 sample folders"):
        samples.collect(tmp_path, "ramp", "slow_cold", count)


def test_no_folders_fails(tmp_path):
    with pytest.raises(SamplesError, match="0 sample folders"):
        samples.collect(tmp_path, "ramp", "slow_cold")
