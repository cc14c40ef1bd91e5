# ----------------------------------------------------------------------------
# test_runner.py: alive checks and raw state of the runner
# ----------------------------------------------------------------------------
import pytest

from ductrim import runner


@pytest.mark.parametrize("vref", [
    {0: 1.088, 16: 1.193, 31: 1.290},
    {31: 1.290, 16: 1.193, 0: 1.088},
])
def test_live_end_codes_pass(vref):
    runner.check_codes_alive(vref, "fast_hot")


@pytest.mark.parametrize("vref, message", [
    ({0: 1.088, 16: 1.095, 31: 1.290}, "code 16"),
    ({0: 0.960, 16: 1.168, 31: 1.285}, "code 0"),
    ({0: 1.200, 16: 1.190, 31: 1.290}, "does not rise"),
    ({31: 1.100, 16: 1.190, 0: 1.120}, "does not rise"),
])
def test_dead_or_stuck_codes_fail(vref, message):
    with pytest.raises(runner.BenchError, match=message):
        runner.check_codes_alive(vref, "fast_hot")


def test_raw_state_last_point(tmp_path):
    raw = tmp_path / "state.raw"
    raw.write_text(
        "Title: t\nNo. Variables: 4\nNo. Points: 2\nVariables:\n"
        "\t0\ttime\ttime\n\t1\tv(vref)\tvoltage\n\t2\tv(x1.q#base)\tvoltage\n\t3\ti(vsupply)\tcurrent\n"
        "Values:\n 0\t1e-6\n\t1.0\n\t0.5\n\t-1e-5\n\n 1\t2e-6\n\t1.2\n\t0.7\n\t-2e-5\n")
    assert runner.read_raw_last(raw) == {"vref": 1.2}


def test_raw_state_cut_short(tmp_path):
    raw = tmp_path / "state.raw"
    raw.write_text("Title: t\nNo. Variables: 2\nNo. Points: 1\nVariables:\n"
                   "\t0\ttime\ttime\n\t1\tv(vref)\tvoltage\nValues:\n 0\t1e-6\n")
    with pytest.raises(runner.BenchError, match="cut short"):
        runner.read_raw_last(raw)
    with pytest.raises(runner.BenchError, match="cannot read"):
        runner.read_raw_last(tmp_path / "missing.raw")


# ----------------------------------------------------------------------------
# settled power-up
# ----------------------------------------------------------------------------
def test_settled_power_up_passes():
    runner.check_settled([1.2001, 1.2003, 1.2000, 1.2002], "vref")


def test_oscillating_power_up_is_told_apart():
    swing = [0.52, 1.55, 0.53, 1.54, 0.52, 1.56, 0.55]
    with pytest.raises(runner.Oscillating, match="swings by 1040.0 mV") as caught:
        runner.check_settled(swing, "vref")
    assert caught.value.swing_v == pytest.approx(1.04)


@pytest.mark.parametrize("values", [[1.10, 1.12, 1.14, 1.16], [1.16, 1.14, 1.12, 1.10]])
def test_drifting_power_up_fails_without_a_margin(values):
    with pytest.raises(runner.BenchError, match="still moves by 60.0 mV") as caught:
        runner.check_settled(values, "vref")
    assert not isinstance(caught.value, runner.Oscillating)


def test_raw_state_every_point(tmp_path):
    raw = tmp_path / "state.raw"
    raw.write_text(
        "Title: t\nNo. Variables: 3\nNo. Points: 2\nVariables:\n"
        "\t0\ttime\ttime\n\t1\tv(vref)\tvoltage\n\t2\tv(x1.q#base)\tvoltage\n"
        "Values:\n 0\t1e-6\n\t1.0\n\t0.5\n\n 1\t2e-6\n\t1.2\n\t0.7\n")
    assert runner.read_raw(raw) == [{"vref": 1.0}, {"vref": 1.2}]


def test_table_reaches_its_end(tmp_path):
    full, short, empty = tmp_path / "full.txt", tmp_path / "short.txt", tmp_path / "empty.txt"
    full.write_text("0 1.0\n1e-4 1.1\n2e-4 1.2\n")
    short.write_text("0 1.0\n1e-4 1.1\n")
    empty.write_text("")
    assert runner.reaches(full, 2e-4, 2)
    assert not runner.reaches(short, 2e-4, 2)
    assert not runner.reaches(full, 2e-4, 4)
    assert not runner.reaches(empty, 2e-4, 2)
    assert not runner.reaches(tmp_path / "missing.txt", 2e-4, 2)
