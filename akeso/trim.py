# -----------------------------------------------------------------------------
# trim.py  Production trim of the low-side comparator offset
# -----------------------------------------------------------------------------

from abc import ABC, abstractmethod
from dataclasses import dataclass, field

import numpy as np

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------

CODES        = range(16)
NOMINAL_CODE = 10
STEP_MV      = 4.0
TARGET_MV    = 40.0
VREF         = 0.9

LS = 0
HS = 1

# first ramp of a comparator, relative to VREF
WIDE_WINDOW = (-0.05, 0.12)
HS_WINDOW   = (-0.1, 0.1)
# later ramps, around the predicted trip-point centre
NARROW_HALF = 0.025

# codes of the DAC step, zero and each bit alone, then full scale
STEP_CODES  = (0, 1, 2, 4, 8, 15)


class TrimError(Exception):
    pass


class RecordError(TrimError):
    pass


# -----------------------------------------------------------------------------
# Tester interface
# -----------------------------------------------------------------------------

@dataclass
class RampRecord:
    atest: np.ndarray
    tout: np.ndarray
    threshold: float
    extra: dict = field(default_factory=dict)


class Tester(ABC):
    """TEST is held high by every implementation while the trim runs."""

    @abstractmethod
    def set_code(self, code):
        ...

    @abstractmethod
    def apply_vref(self, volts):
        ...

    @abstractmethod
    def select(self, comparator):
        ...

    @abstractmethod
    def ramp(self, low, high):
        """Ramp ATEST from low up to high and back, and return the samples."""


# -----------------------------------------------------------------------------
# Trip points from one ramp record
# -----------------------------------------------------------------------------

def _crossing(atest, tout, threshold, rising):
    above = tout > threshold
    if rising:
        if above[0]:
            raise RecordError("TOUT is already high at the start of the rising ramp")
        edges = np.flatnonzero(~above[:-1] & above[1:])
    else:
        if not above[0]:
            raise RecordError("TOUT is already low at the start of the falling ramp")
        edges = np.flatnonzero(above[:-1] & ~above[1:])
    if edges.size == 0:
        direction = "rising" if rising else "falling"
        raise RecordError(f"TOUT never crosses on the {direction} ramp")
    k = edges[0]
    fraction = (threshold - tout[k]) / (tout[k + 1] - tout[k])
    return float(atest[k] + fraction * (atest[k + 1] - atest[k]))


def trip_points(record, tolerance=1e-4, min_samples=8):
    """Return the (rising, falling) trip points of ATEST in volts."""
    if record is None or record.atest is None or record.tout is None:
        raise RecordError("no ramp record")
    atest = np.asarray(record.atest, dtype=float)
    tout = np.asarray(record.tout, dtype=float)
    if atest.ndim != 1 or atest.shape != tout.shape:
        raise RecordError("ATEST and TOUT differ in shape")
    if atest.size < 2 * min_samples:
        raise RecordError(f"only {atest.size} samples")
    if not (np.all(np.isfinite(atest)) and np.all(np.isfinite(tout))):
        raise RecordError("record holds NaN or infinite samples")
    if not np.isfinite(record.threshold):
        raise RecordError("TOUT threshold is not a number")

    peak = int(np.argmax(atest))
    up, down = slice(0, peak + 1), slice(peak, None)
    if peak < min_samples or atest.size - peak < min_samples:
        raise RecordError("truncated record, one ramp direction is missing")
    if np.any(np.diff(atest[up]) < -tolerance) or np.any(np.diff(atest[down]) > tolerance):
        raise RecordError("ATEST is not monotonic on each ramp")
    span = atest[peak] - atest[0]
    if span <= 0 or atest[-1] - atest[0] > 0.1 * span:
        raise RecordError("truncated record, the falling ramp does not return")

    rising = _crossing(atest[up], tout[up], record.threshold, True)
    falling = _crossing(atest[down], tout[down], record.threshold, False)
    return rising, falling


def offset_mv(rising, falling, vref):
    return 1000.0 * ((rising + falling) / 2 - vref)


def hysteresis_mv(rising, falling):
    return 1000.0 * (rising - falling)


# -----------------------------------------------------------------------------
# Code search
# -----------------------------------------------------------------------------

def nearest_code(offsets, target=TARGET_MV):
    """Code whose offset is nearest the target; ties go to the lower code."""
    return min(offsets, key=lambda code: (abs(offsets[code] - target), code))


def search(measure, target=TARGET_MV, step=STEP_MV, start=NOMINAL_CODE, codes=CODES):
    """Find the code nearest the target with measure(code) -> offset in mV.

    The offset is taken to rise with the code. Returns the code and every
    offset measured on the way.
    """
    low, high = min(codes), max(codes)
    offsets = {start: measure(start)}

    guess = start + round((target - offsets[start]) / step)
    code = min(max(guess, low), high)
    if code not in offsets:
        offsets[code] = measure(code)

    # walk until the target is bracketed or the range ends
    direction = 1 if offsets[code] < target else -1
    while low <= code + direction <= high:
        if (offsets[code] - target) * direction >= 0:
            break
        code += direction
        if code not in offsets:
            offsets[code] = measure(code)
    neighbour = code - direction
    if low <= neighbour <= high and neighbour not in offsets:
        offsets[neighbour] = measure(neighbour)

    near = {c: v for c, v in offsets.items() if abs(c - code) <= 1}
    return nearest_code(near, target), offsets


# -----------------------------------------------------------------------------
# DAC step
# -----------------------------------------------------------------------------

def dac_steps(offsets):
    """Offset step in mV a code from LS offsets at STEP_CODES.

    Returns the full-scale step (code 15 less code 0, over 15), the step of
    each TRIM bit alone from code 0, and the lowest and highest of the five.
    """
    missing = [code for code in STEP_CODES if code not in offsets]
    if missing:
        raise TrimError("no offset at code " + ", ".join(str(code) for code in missing))
    values = {code: float(offsets[code]) for code in STEP_CODES}
    if not all(np.isfinite(value) for value in values.values()):
        raise TrimError("an offset of the step codes is not a number")

    zero = values[0]
    steps = {"full": (values[15] - zero) / 15}
    for bit in range(4):
        steps[f"bit{bit}"] = (values[1 << bit] - zero) / (1 << bit)
    five = list(steps.values())
    steps["low"], steps["high"] = min(five), max(five)
    return steps


# -----------------------------------------------------------------------------
# Trim routine
# -----------------------------------------------------------------------------

@dataclass
class TrimResult:
    code: int
    offset_untrimmed_mv: float
    offset_trimmed_mv: float
    hysteresis_mv: float
    offsets: dict


class Trimmer:
    def __init__(self, tester, vref=VREF):
        self.tester = tester
        self.vref = vref

    def window(self, expected_mv, comparator=LS):
        if expected_mv is None:
            low, high = HS_WINDOW if comparator == HS else WIDE_WINDOW
            return self.vref + low, self.vref + high
        centre = self.vref + expected_mv / 1000.0
        return centre - NARROW_HALF, centre + NARROW_HALF

    def measure(self, comparator, code, expected_mv=None):
        """Return (offset, hysteresis) in mV of one comparator at one code."""
        self.tester.apply_vref(self.vref)
        self.tester.select(comparator)
        self.tester.set_code(code)
        try:
            rising, falling = trip_points(self.tester.ramp(*self.window(expected_mv, comparator)))
        except RecordError:
            if expected_mv is None:
                raise
            # the prediction missed, so repeat with the wide window
            rising, falling = trip_points(self.tester.ramp(*self.window(None, comparator)))
        return offset_mv(rising, falling, self.vref), hysteresis_mv(rising, falling)

    def trim(self):
        offsets, hysteresis = {}, {}

        def measure(code):
            expected = None
            if NOMINAL_CODE in offsets:
                expected = offsets[NOMINAL_CODE] + (code - NOMINAL_CODE) * STEP_MV
            offsets[code], hysteresis[code] = self.measure(LS, code, expected)
            return offsets[code]

        code, _ = search(measure)
        return TrimResult(code, offsets[NOMINAL_CODE], offsets[code], hysteresis[code], offsets)

    def step_offsets(self, known):
        """LS offsets at STEP_CODES, measuring those that known lacks.

        Each window is predicted from code 0 and the nominal code once both
        are known, and from the nominal step until then.
        """
        offsets = dict(known)
        for code in STEP_CODES:
            if code in offsets:
                continue
            expected = None
            if 0 in offsets and NOMINAL_CODE in offsets:
                slope = (offsets[NOMINAL_CODE] - offsets[0]) / NOMINAL_CODE
                expected = offsets[0] + code * slope
            elif NOMINAL_CODE in offsets:
                expected = offsets[NOMINAL_CODE] + (code - NOMINAL_CODE) * STEP_MV
            offsets[code], _ = self.measure(LS, code, expected)
        return offsets
