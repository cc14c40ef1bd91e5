# ----------------------------------------------------------------------------
# test_load.py: load steps, staircase and short of the load record
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from ductrim import load
from ductrim.load import LoadError, Step
from ductrim.runner import read_columns

CASES  = Path(__file__).parent / "cases"
WINDOW = (1.10, 1.30)


def table(name, columns=2):
    return read_columns(CASES / f"{name}.txt", columns)


# ----------------------------------------------------------------------------
# schedule
# ----------------------------------------------------------------------------
def test_train_steps_from_zero_and_back():
    text, end = load.train([1e-6, -2e-6], start=100e-6, hold=10e-6, rest=10e-6, edge=1e-6)
    assert text == ("pwl(0 0 0.0001 0 0.000101 1e-06 0.00011 1e-06 0.000111 0 0.00012 0 "
                    "0.000121 -2e-06 0.00013 -2e-06 0.000131 0 0.00014 0)")
    assert end == pytest.approx(140e-6)


def test_fine_loads_lie_strictly_between():
    assert load.between(12e-6, 13e-6, 1) == pytest.approx([12.1e-6 + 0.1e-6 * index for index in range(9)])
    assert load.between(0.0, 1e-6, -1) == pytest.approx([-0.1e-6 * (index + 1) for index in range(9)])
    assert load.between(5e-6, 5.1e-6, 1) == []


# ----------------------------------------------------------------------------
# steps
# ----------------------------------------------------------------------------
def test_steps_read_changes_and_refuse_what_is_unsettled_or_dead():
    data = table("load_steps")
    steps = load.step_changes(data[:, 0], data[:, 1], [1e-6, 2e-6, 3e-6, 4e-6, 5e-6, 6e-6], WINDOW)
    assert steps[0].change == pytest.approx(-30e-6, abs=1e-9)
    assert steps[1].change == pytest.approx(-60e-6, abs=1e-9)
    assert steps[2].change is None and steps[2].note.startswith("unsettled under the load")
    assert steps[3].change == pytest.approx(-0.4, abs=1e-6)
    assert steps[4].change == pytest.approx(-0.4, abs=1e-6)
    assert steps[5].change is None and steps[5].note == "not alive before the step, VREF 0.8000 V"


def test_steps_past_a_stopped_transient_give_no_figure():
    data = table("load_steps_stopped")
    steps = load.step_changes(data[:, 0], data[:, 1], [1e-6, 2e-6, 3e-6, 4e-6], WINDOW)
    assert [step.change is not None for step in steps] == [True, True, False, False]
    assert steps[3].note == "the transient stopped at 400.0 us"


def test_steps_refuse_a_garbled_table():
    with pytest.raises(LoadError):
        load.step_changes([0.0, 1e-6, 1e-6], [1.2, 1.2, 1.2], [1e-6], WINDOW)
    with pytest.raises(LoadError, match="fewer than two samples"):
        load.step_changes(np.linspace(0, 1e-3, 11), np.full(11, 1.2), [1e-6], WINDOW)


def test_largest_load_within_the_limit():
    steps = [Step(1e-6, -0.1e-3), Step(3e-6, -1.2e-3), Step(2e-6, -0.9e-3), Step(4e-6, -0.5e-3)]
    assert load.largest_within(steps) == (2e-6, 3e-6)
    assert load.largest_within([Step(-1e-6, 0.2e-3), Step(-2e-6, 0.4e-3)]) == (2e-6, None)
    assert load.largest_within([Step(1e-6, note="unsettled under the load")]) == (0.0, 1e-6)


def test_regulation_from_one_step_each_way():
    slope = load.regulation(Step(1e-6, -30e-6), Step(-1e-6, 28e-6))
    assert slope == pytest.approx(29.0)
    with pytest.raises(LoadError, match="no figure"):
        load.regulation(Step(1e-6, note="unsettled"), Step(-1e-6, 28e-6))
    with pytest.raises(LoadError, match="one sourced and one sunk"):
        load.regulation(Step(-1e-6, 28e-6), Step(1e-6, -30e-6))


# ----------------------------------------------------------------------------
# staircase and short
# ----------------------------------------------------------------------------
STAIRS = [0.2e-6 * count for count in range(1, 51)]


def test_staircase_rises_without_returning():
    text, end = load.staircase([1e-6, 2e-6], start=100e-6, hold=10e-6, edge=1e-6)
    assert text == "pwl(0 0 0.0001 0 0.000101 1e-06 0.00011 1e-06 0.000111 2e-06 0.00012 2e-06)"
    assert end == pytest.approx(120e-6)


def test_staircase_finds_the_fold():
    data = table("load_stairs")
    idle, steps = load.stair_changes(data[:, 0], data[:, 1], STAIRS, WINDOW)
    assert idle == pytest.approx(1.2)
    assert steps[0].change == pytest.approx(-6e-6, abs=1e-9)
    assert load.largest_within(steps) == pytest.approx((6.8e-6, 7e-6))


def test_staircase_that_stopped_or_never_lived():
    data = table("load_stairs")
    _, steps = load.stair_changes(data[:400, 0], data[:400, 1], STAIRS, WINDOW)
    assert steps[12].change is not None and steps[13].note == "the transient stopped at 399.0 us"
    with pytest.raises(LoadError, match="dead or unsettled"):
        load.stair_changes(data[:, 0], data[:, 1] - 0.5, STAIRS, WINDOW)


def short_columns(data):
    return [data[:, column] for column in (0, 1, 3, 5, 7)]


def test_short_figures():
    found = load.short_figures(*short_columns(table("load_short", 8)))
    assert found["idle_ua"] == pytest.approx(25.0)
    assert found["peak_ua"] == pytest.approx(520.0)
    assert found["shorted_ua"] == pytest.approx(500.0)
    assert found["startup_ua"] == pytest.approx(499.0)
    assert found["short_ua"] == pytest.approx(500.0)
    assert found["return_mv"] == pytest.approx(0.0)
    assert found["settled"] and found["return_settled"]


def test_short_past_a_stopped_transient_fails():
    with pytest.raises(LoadError, match="stopped"):
        load.short_figures(*short_columns(table("load_short", 8)[:300]))
