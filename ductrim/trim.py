# ----------------------------------------------------------------------------
# trim.py: production trim target, nearest-code trim, box TC
# ----------------------------------------------------------------------------
import csv
import math
from dataclasses import dataclass

import numpy as np

CODE_MIN       = 0
CODE_MAX       = 31
ROOM_C         = 27.0
T_MIN_C        = -40.0
T_MAX_C        = 125.0
MIN_POINTS     = 5
FIT_WINDOW     = 15.0
LOCAL_POINTS   = 3
WHOLE_DEGREE   = 3
MAX_GAP_C      = 60.0
MAX_RESIDUAL_V = 0.2e-3
EDGE_C         = 1e-6


class TrimError(ValueError):
    pass


# ----------------------------------------------------------------------------
# sweeps
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Sweep:
    """VREF in volts against temperature in degrees C, at one code."""
    temperature: np.ndarray
    vref:        np.ndarray

    @classmethod
    def of(cls, temperature, vref):
        temperature = np.asarray(temperature, dtype=float)
        vref        = np.asarray(vref, dtype=float)
        if temperature.ndim != 1 or temperature.shape != vref.shape:
            raise TrimError("temperature and VREF differ in length")
        if temperature.size < MIN_POINTS:
            raise TrimError(f"a sweep needs at least {MIN_POINTS} points, got {temperature.size}")
        if not (np.all(np.isfinite(temperature)) and np.all(np.isfinite(vref))):
            raise TrimError("a sweep holds a value that is not a finite number")
        order = np.argsort(temperature)
        temperature, vref = temperature[order], vref[order]
        if np.any(np.diff(temperature) <= 0):
            raise TrimError("a sweep repeats a temperature")
        if np.any(vref <= 0) or np.any(vref > 5):
            raise TrimError("a sweep holds a VREF outside 0 to 5 V")
        return cls(temperature, vref)

    def covers(self, low, high):
        return self.temperature[0] <= low and self.temperature[-1] >= high

    def near(self, temperature):
        return np.abs(self.temperature - temperature) <= FIT_WINDOW

    def check_residual(self, curve, used, fit):
        """Refuse a fit that misses one of its own readings by more than MAX_RESIDUAL_V."""
        misses = np.abs(curve(self.temperature[used]) - self.vref[used])
        worst = int(np.argmax(misses))
        if misses[worst] > MAX_RESIDUAL_V:
            raise TrimError(f"{fit} leaves {misses[worst] * 1e3:.2f} mV of residual at "
                            f"{self.temperature[used][worst]:g} C, over the {MAX_RESIDUAL_V * 1e3:g} mV limit")

    def local_fit(self, temperature):
        """Quadratic through the points within the window, in T - temperature."""
        near = self.near(temperature)
        if np.count_nonzero(near) < LOCAL_POINTS or not self.covers(temperature, temperature):
            raise TrimError(f"too few points near {temperature} C")
        coefficients = np.polyfit(self.temperature[near] - temperature, self.vref[near], 2)

        # Three points fit the quadratic exactly, so only a window holding more
        # can show a bad reading.
        self.check_residual(lambda value: np.polyval(coefficients, value - temperature), near,
                            f"the quadratic about {temperature:g} C")
        return coefficients

    def whole_fit(self, low=T_MIN_C, high=T_MAX_C):
        """Least-squares cubic over the whole sweep, scaled to its span."""
        low, high = sorted((float(low), float(high)))
        first, last = self.temperature[0], self.temperature[-1]
        if not self.covers(low, high):
            raise TrimError(f"a whole-range fit needs a sweep from {low:g} to {high:g} C, "
                            f"this one spans {first:g} to {last:g} C")

        # Refuse a gap over MAX_GAP_C, because nothing holds the cubic inside it.
        # With gaps up to 60 C, every five-point sweep of a first-order bandgap
        # still puts the zero-slope code within about 0.01 code of the truth.
        gaps = np.diff(self.temperature)
        widest = int(np.argmax(gaps))
        if gaps[widest] > MAX_GAP_C:
            raise TrimError(f"a whole-range fit allows no gap over {MAX_GAP_C:g} C, this sweep "
                            f"jumps from {self.temperature[widest]:g} to {self.temperature[widest + 1]:g} C")
        curve = np.polynomial.Polynomial.fit(self.temperature, self.vref, WHOLE_DEGREE)
        self.check_residual(curve, slice(None), "the cubic over the whole sweep")
        return curve

    def fit_at(self, temperature, low=T_MIN_C, high=T_MAX_C):
        """VREF and dVREF/dT at one temperature, locally where the sweep is dense enough."""
        if not self.covers(temperature, temperature):
            raise TrimError(f"{temperature:g} C lies outside the sweep, which spans "
                            f"{self.temperature[0]:g} to {self.temperature[-1]:g} C")
        if np.count_nonzero(self.near(temperature)) >= LOCAL_POINTS:
            coefficients = self.local_fit(temperature)
            return float(coefficients[2]), float(coefficients[1])

        try:
            curve = self.whole_fit(low, high)
        except TrimError as error:
            raise TrimError(f"too few points within {FIT_WINDOW:g} C of {temperature:g} C "
                            f"for a local fit, and {error}") from None
        return float(curve(temperature)), float(curve.deriv()(temperature))

    def value_at(self, temperature):
        return self.fit_at(temperature)[0]

    def slope_at(self, temperature):
        """dVREF/dT in V/C."""
        return self.fit_at(temperature)[1]


def read_sweeps(path):
    """Read a CSV of temperature_c and one vref_code_N column a code."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise TrimError(f"cannot read sweep {path}: {error.strerror}") from error
    rows = [row for row in rows if row and not row[0].startswith("#")]
    if len(rows) < 2:
        raise TrimError(f"{path}: no sweep")
    head = [name.strip() for name in rows[0]]
    if head[0] != "temperature_c" or len(head) < 2:
        raise TrimError(f"{path}: the first column must be temperature_c")
    codes = []
    for name in head[1:]:
        if not name.startswith("vref_code_") or not name[10:].isdigit():
            raise TrimError(f"{path}: column {name!r} is not vref_code_N")
        codes.append(int(name[10:]))
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(head):
            raise TrimError(f"{path}: line {number} has {len(row)} fields, not {len(head)}")
        try:
            values.append([float(field) for field in row])
        except ValueError as error:
            raise TrimError(f"{path}: line {number} is not numeric") from error
    table = np.array(values)
    return {code: Sweep.of(table[:, 0], table[:, column + 1]) for column, code in enumerate(codes)}


def write_sweeps(path, sweeps):
    codes = sorted(sweeps)
    temperature = sweeps[codes[0]].temperature
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["temperature_c"] + [f"vref_code_{code}" for code in codes])
        for index, value in enumerate(temperature):
            out.writerow([f"{value:g}"] + [f"{sweeps[code].vref[index]:.9f}" for code in codes])


# ----------------------------------------------------------------------------
# trim target
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Target:
    code:         float
    vref_v:       float
    slope_low:    float
    slope_high:   float
    middle_c:     float


def middle(t_min, t_max):
    low, high = sorted((float(t_min), float(t_max)))
    if high - low <= 0:
        raise TrimError("the temperature range is empty")
    return low, high, (low + high) / 2


def target(sweeps, t_min=T_MIN_C, t_max=T_MAX_C, room=ROOM_C, low=CODE_MIN, high=CODE_MAX):
    """Fractional code with zero slope at mid-range, and VREF at room temperature there.

    The slopes at the two extreme codes are interpolated linearly in code,
    as is VREF at room temperature, because the trim is a PTAT term linear in code.
    A sweep too sparse for a local quadratic at mid-range or at room temperature
    is fitted there with one cubic over the whole sweep.
    Either fit is refused when it misses one of its own readings by more than
    MAX_RESIDUAL_V.
    """
    for code in (low, high):
        if code not in sweeps:
            raise TrimError(f"no sweep at code {code}")
    t_low, t_high, t_middle = middle(t_min, t_max)
    for code in (low, high):
        if not sweeps[code].covers(t_low, t_high):
            raise TrimError(f"the sweep at code {code} does not span {t_low} to {t_high} C")

    def fit(code, temperature):
        try:
            return sweeps[code].fit_at(temperature, t_low, t_high)
        except TrimError as error:
            raise TrimError(f"code {code}: {error}") from None

    slope_low  = fit(low, t_middle)[1]
    slope_high = fit(high, t_middle)[1]
    if slope_low == 0 and slope_high == 0:
        raise TrimError("both slopes are zero")
    if slope_low * slope_high > 0:
        raise TrimError(f"the slopes at codes {low} and {high} have the same sign "
                        f"({slope_low * 1e6:.1f} and {slope_high * 1e6:.1f} uV/C)")
    code = low + (high - low) * (0 - slope_low) / (slope_high - slope_low)
    if not low <= code <= high:
        raise TrimError(f"the zero-slope code {code:.2f} lies outside {low} to {high}")
    v_low  = fit(low, room)[0]
    v_high = fit(high, room)[0]
    vref = v_low + (v_high - v_low) * (code - low) / (high - low)
    return Target(code, vref, slope_low, slope_high, t_middle)


# ----------------------------------------------------------------------------
# trim of one sample
# ----------------------------------------------------------------------------
def nearest_code(vref_by_code, goal):
    """The code whose room-temperature VREF lies nearest the goal, and its error."""
    if not vref_by_code:
        raise TrimError("no codes to trim")
    for code, value in vref_by_code.items():
        if not math.isfinite(value):
            raise TrimError(f"VREF at code {code} is not a number")
    code = min(sorted(vref_by_code), key=lambda one: abs(vref_by_code[one] - goal))
    return code, vref_by_code[code] - goal


def box_tc(sweep, t_min=T_MIN_C, t_max=T_MAX_C, room=ROOM_C):
    """Box-method drift in ppm/C: the VREF span over the range, over VREF at room and the range.

    The sweep must hold points at both ends of the range.
    """
    t_low, t_high, _ = middle(t_min, t_max)
    inside = (sweep.temperature >= t_low - EDGE_C) & (sweep.temperature <= t_high + EDGE_C)
    ends = sweep.temperature[inside]
    if ends.size < 2 or ends[0] > t_low + EDGE_C or ends[-1] < t_high - EDGE_C:
        raise TrimError(f"the sweep does not span {t_low} to {t_high} C")
    values = sweep.vref[inside]
    return float((values.max() - values.min()) / sweep.fit_at(room, t_low, t_high)[0] / (t_high - t_low) * 1e6)


def code_tc(sweep, t_min=T_MIN_C, t_max=T_MAX_C, room=ROOM_C):
    """TC of one code in ppm/C: slope at mid-range over VREF at room temperature."""
    t_low, t_high, t_middle = middle(t_min, t_max)
    return sweep.fit_at(t_middle, t_low, t_high)[1] / sweep.fit_at(room, t_low, t_high)[0] * 1e6
