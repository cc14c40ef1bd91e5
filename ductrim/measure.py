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

    Every crossing of 0 dB is judged and the one with the least margin is
    returned, because a resonance past the first crossover (a compensation
    capacitor too small, say) can lift the loop gain above 0 dB again.
    """
    margin, crossover = min((margin, crossover) for crossover, margin in crossings(frequency, loop_gain))
    return crossover, margin


def crossings(frequency, loop_gain):
    """Frequency and phase margin in degrees at each crossing of 0 dB, lowest first.

    The phase at a crossing is taken into -360 to 0 degrees, so a loop whose
    DC sign is turned by an inner loop reads alike.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 2 or frequency.shape != loop_gain.shape or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequency axis is short or not rising")
    magnitude = 20 * np.log10(np.abs(loop_gain))
    found = np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]
    if found.size == 0 or magnitude[0] < 0:
        raise MeasureError("the loop gain never crosses 0 dB from above")
    phase = np.unwrap(np.angle(loop_gain))
    result = []
    for index in found:
        low, high = np.log10(frequency[index]), np.log10(frequency[index + 1])
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        crossover = 10 ** (low + share * (high - low))
        at_crossover = phase[index] + share * (phase[index + 1] - phase[index])
        degrees = np.degrees(at_crossover) % 360.0
        if degrees > 0:
            degrees -= 360.0
        result.append((float(crossover), float(180.0 + degrees)))
    return result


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


def ringing_pct(time, value, step_at):
    """Ring of a step response, in percent: the first swing past the final value
    against the first excursion from it.

    A load step on a closed loop moves the output away and back; a second-order
    loop then swings past the settled value by the same share as its step
    overshoot (13 % at about 55 degrees of margin, none when overdamped).
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 10 or time.shape != value.shape or np.any(np.diff(time) <= 0):
        raise MeasureError("the step response is short, uneven or not rising in time")
    if not time[0] < step_at < time[-1]:
        raise MeasureError(f"the step at {step_at} s lies outside the response")
    after = time >= step_at
    tail = time >= time[-1] - 0.1 * (time[-1] - step_at)
    final = float(np.mean(value[tail]))
    deviation = value[after] - final
    first = int(np.argmax(np.abs(deviation)))
    excursion = deviation[first]
    if excursion == 0:
        raise MeasureError("the load step does not move the output")
    later = deviation[first:]
    past = later[np.sign(later) == -np.sign(excursion)]
    swing = float(np.max(np.abs(past))) if past.size else 0.0
    return 100.0 * swing / abs(excursion)
