# ----------------------------------------------------------------------------
# test_measure.py: loop gain, margin and worst-case picks
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from ductrim import measure


# ----------------------------------------------------------------------------
# Tian probe on a loop with a known answer
# ----------------------------------------------------------------------------
def probe_readings(gain, output_impedance, load_impedance):
    """Readings of both injections for a driver -gain * v(load) behind Zo into Zl."""
    current = -1 / (output_impedance + gain * load_impedance + load_impedance)
    load_v = load_impedance * current
    driver_v = load_v + 1
    load_i = load_impedance / (1 + load_impedance * (gain + 1) / output_impedance)
    probe_i = -(gain + 1) * load_i / output_impedance
    return driver_v, load_v, probe_i


@pytest.mark.parametrize("gain, output_impedance, load_impedance", [
    (100.0, 10.0, 100.0),
    (3.0, 1e3, 50.0),
])
def test_tian_loop_gain_known(gain, output_impedance, load_impedance):
    readings = probe_readings(gain, output_impedance, load_impedance)
    expected = gain * load_impedance / (load_impedance + output_impedance)
    found = measure.tian_loop_gain(*[[value] for value in readings])
    assert found[0] == pytest.approx(expected, rel=1e-9)


def test_tian_loop_gain_refuses_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.tian_loop_gain([1.0, 2.0], [1.0], [0.5])
    with pytest.raises(measure.MeasureError):
        measure.tian_loop_gain([1.0], [0.0], [0.5])


# ----------------------------------------------------------------------------
# phase margin
# ----------------------------------------------------------------------------
def two_pole_loop(frequency, dc_gain, first_pole, second_pole):
    s = 1j * frequency
    return dc_gain / ((1 + s / first_pole) * (1 + s / second_pole))


def test_phase_margin_of_two_poles():
    frequency = np.logspace(-1, 8, 2000)
    loop_gain = two_pole_loop(frequency, 1e4, 10.0, 1e5)
    crossover, margin = measure.phase_margin(frequency, loop_gain)
    expected_crossover = 78615.0
    expected_margin = 180 - np.degrees(np.arctan(expected_crossover / 10.0) + np.arctan(expected_crossover / 1e5))
    assert crossover == pytest.approx(expected_crossover, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert 50 < margin < 53


def test_phase_margin_ignores_the_sign_at_dc():
    frequency = np.logspace(-1, 8, 2000)
    loop_gain = two_pole_loop(frequency, 1e4, 10.0, 1e5)
    turned = loop_gain * (1j * frequency - 1) / (1j * frequency + 1)
    assert turned[0].real < 0 < loop_gain[0].real
    _, margin = measure.phase_margin(frequency, loop_gain)
    _, margin_turned = measure.phase_margin(frequency, turned)
    assert margin_turned == pytest.approx(margin, abs=0.01)


def test_phase_margin_takes_the_worst_crossing():
    frequency = np.logspace(-1, 8, 20000)
    s = 1j * frequency
    resonance = 1 / (1 + s / (30 * 2e5) + (s / 2e5) ** 2)
    loop_gain = two_pole_loop(frequency, 2e3, 10.0, 1e7) * resonance
    magnitude = np.abs(loop_gain)
    crossings = np.nonzero(np.diff(np.sign(magnitude - 1)))[0]
    assert crossings.size == 3
    phases = [np.degrees(np.angle(loop_gain[index])) % 360 - 360 for index in crossings]
    expected = min(180 + phase for phase in phases)
    crossover, margin = measure.phase_margin(frequency, loop_gain)
    assert margin == pytest.approx(expected, abs=0.5)
    assert margin < 20
    assert crossover > 1.5e5


def test_crossings_in_rising_frequency():
    frequency = np.logspace(-1, 8, 20000)
    s = 1j * frequency
    resonance = 1 / (1 + s / (30 * 2e5) + (s / 2e5) ** 2)
    loop_gain = two_pole_loop(frequency, 2e3, 10.0, 1e7) * resonance
    found = measure.crossings(frequency, loop_gain)
    assert len(found) == 3
    assert [crossover for crossover, _ in found] == sorted(crossover for crossover, _ in found)
    assert found[0][1] > 60
    _, least = measure.phase_margin(frequency, loop_gain)
    assert least == pytest.approx(min(margin for _, margin in found))
    assert least != pytest.approx(found[0][1])


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(0, 3, 50)
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.phase_margin(frequency, np.full(50, 0.5 + 0j))
    with pytest.raises(measure.MeasureError, match="not rising"):
        measure.phase_margin(frequency[::-1], two_pole_loop(frequency, 100, 1, 10))


def decaying_step(damping, frequency=2e5, step_at=10e-6):
    """VREF after a load step: a damped dip of 1 mV, as on a second-order loop."""
    time = np.linspace(0, 60e-6, 60001)
    natural = 2 * np.pi * frequency
    after = np.clip(time - step_at, 0, None)
    if damping < 1:
        ringing = np.sqrt(1 - damping ** 2) * natural
        response = np.exp(-damping * natural * after) * np.sin(ringing * after)
    else:
        response = natural * after * np.exp(-natural * after)
    return time, 1.2 - 1e-3 * response


@pytest.mark.parametrize("damping", [0.3, 0.52, 0.7])
def test_ringing_of_a_damped_dip(damping):
    expected = 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2))
    time, vref = decaying_step(damping)
    assert measure.ringing_pct(time, vref, 10e-6) == pytest.approx(expected, rel=0.01)
    assert measure.ringing_pct(time, 2.4 - vref, 10e-6) == pytest.approx(expected, rel=0.01)


def test_ringing_of_an_overdamped_dip_is_zero():
    time, vref = decaying_step(1.0)
    assert measure.ringing_pct(time, vref, 10e-6) == 0.0


def test_ringing_refuses_garbled_input():
    time, vref = decaying_step(0.5)
    with pytest.raises(measure.MeasureError):
        measure.ringing_pct(time, vref, 70e-6)
    with pytest.raises(measure.MeasureError):
        measure.ringing_pct(time[::-1], vref, 10e-6)
    with pytest.raises(measure.MeasureError):
        measure.ringing_pct(time, np.full(time.shape, 1.2), 10e-6)


def test_gain_at_a_frequency():
    frequency = np.logspace(0, 6, 61)
    response = 1 / (1 + 1j * frequency / 1e3)
    assert measure.gain_db_at(frequency, response, 1.0) == pytest.approx(0.0, abs=1e-5)
    assert measure.gain_db_at(frequency, response, 1e5) == pytest.approx(-40.0, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.gain_db_at(frequency, response, 1e7)


# ----------------------------------------------------------------------------
# worst of several
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values", [[62.0, 55.5, 71.0], [71.0, 55.5, 62.0]])
def test_worst_in_either_order(values):
    assert measure.worst(values) == 55.5
    assert measure.worst(values, lowest=False) == 71.0


def test_worst_refuses_nothing_or_nan():
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")])
