# ----------------------------------------------------------------------------
# measure.py: loop gain, phase margin and rejection from AC data
# ----------------------------------------------------------------------------
import numpy as np


class MeasureError(ValueError):
    pass


def tian_loop_gain(driver_v, load_v, probe_i):
    """Loop gain from Tian's two injections at one break.

    driver_v and load_v are the voltages on either side of the series probe
    under voltage injection; probe_i is the probe's current from the driver
    side under current injection of 1 into the load side. Middlebrook's
    combination of the two return ratios gives the loop gain.
    """
    driver_v, load_v, probe_i = (np.asarray(array, dtype=complex) for array in (driver_v, load_v, probe_i))
    if not driver_v.shape == load_v.shape == probe_i.shape or driver_v.size == 0:
        raise MeasureError("the injection runs differ in length or are empty")
    if np.any(load_v == 0) or np.any(probe_i == -1):
        raise MeasureError("a probe reading is degenerate")
    voltage_ratio = -driver_v / load_v
    current_ratio = -probe_i / (probe_i + 1)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, loop_gain):
    """Crossover frequency and phase margin in degrees of a loop gain.

    The phase is taken into -360 to 0 degrees at the first crossing of 0 dB
    from above, so a loop whose DC sign is turned by an inner loop reads alike.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 2 or frequency.shape != loop_gain.shape or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequency axis is short or not rising")
    magnitude = 20 * np.log10(np.abs(loop_gain))
    below = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if below.size == 0:
        raise MeasureError("the loop gain never crosses 0 dB from above")
    index = below[0]
    low, high = np.log10(frequency[index]), np.log10(frequency[index + 1])
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    crossover = 10 ** (low + share * (high - low))
    phase = np.unwrap(np.angle(loop_gain))
    at_crossover = phase[index] + share * (phase[index + 1] - phase[index])
    degrees = np.degrees(at_crossover) % 360.0
    if degrees > 0:
        degrees -= 360.0
    return crossover, 180.0 + degrees


def gain_db_at(frequency, response, at):
    """Magnitude in dB at one frequency, interpolated on a log axis."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = 20 * np.log10(np.abs(np.asarray(response, dtype=complex)))
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at} Hz lies outside the sweep")
    return float(np.interp(np.log10(at), np.log10(frequency), magnitude))


def worst(values, lowest=True):
    """The worst of several figures: the lowest for a minimum, else the highest."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError("no figure, or one that is not a number, to take the worst of")
    return min(values) if lowest else max(values)
