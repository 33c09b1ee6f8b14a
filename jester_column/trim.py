import dataclasses
import math
import numbers

import numpy as np


class TrimError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Trim:
    code: int
    residual: float   # offset - (code - centre) s, in LSB
    clipped: str      # "low" or "high" when the search ends on an end code short of the offset, else ""


# DECISION SOURCES

def exact(difference):
    """True when the offset lies above the shift. A difference of exactly zero gives False, so the
    bit clears, the same way a tie of votes does."""
    return difference > 0


def noisy(rms, seed):
    """Decisions with Gaussian input noise of the given rms in LSB, from a Generator or an int seed."""
    rms = _number(rms, "the noise rms")
    if rms < 0:
        raise TrimError(f"the noise rms = {rms!r} LSB is negative")
    if seed is None:
        raise TrimError("noisy decisions need a fixed seed or a Generator")
    generator = np.random.default_rng(seed)
    return lambda difference: difference + rms * generator.standard_normal() > 0


# INPUTS

def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"{name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"{name} = {value!r} is not finite")
    return value


def _whole(value, name, low, high=None):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise TrimError(f"{name} = {value!r} is not a whole number")
    if value < low:
        raise TrimError(f"{name} = {value} is below {low}")
    if high is not None and value > high:
        raise TrimError(f"{name} = {value} is above {high}")
    return int(value)


def _step(step):
    step = _number(step, "the trim step")
    if step <= 0:
        raise TrimError(f"the trim step = {step!r} LSB is not positive")
    return step


def centre(bits):
    """Code distance from either end to the middle of the range, 15.5 for 5 bits."""
    return (2**bits - 1) / 2


# SEARCH

def search(offset, step, bits=5, half_step=True, votes=16, decide=exact):
    """Foreground trim search on a comparator offset, both in LSB, as the calibration logic runs it.

    Each bit from the top is set and kept when more than half of its votes find the offset above the
    shift, so a tie of an even count clears it. decide takes offset minus shift in LSB and returns
    True for "above". The half step lowers the shift by s/2 during the search: code c is tried at
    (c - centre - 1/2) s and kept at (c - centre) s, which centres the residual in (-s/2, s/2].
    An element that raised the shift instead would put the residual in (s/2, 3s/2].
    """
    offset = _number(offset, "the offset")
    step = _step(step)
    bits = _whole(bits, "bits", 1, 8)
    votes = _whole(votes, "votes", 1)
    if not callable(decide):
        raise TrimError(f"decide = {decide!r} is not callable")
    middle = centre(bits)
    lowering = step / 2 if half_step else 0.0

    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        shift = (trial - middle) * step - lowering
        above = sum(bool(decide(offset - shift)) for _ in range(votes))
        if 2 * above > votes:
            code = trial

    # Band of the residual that the search holds away from the ends
    residual = offset - (code - middle) * step
    low = -lowering
    clipped = ""
    if code == 0 and residual < low:
        clipped = "low"
    elif code == 2**bits - 1 and residual > low + step:
        clipped = "high"
    return Trim(code, residual, clipped)


def range_fraction(offset, step, bits=5):
    """Untrimmed offset over the trim's half range, centre x s, as offset_in_range counts it."""
    offset = _number(offset, "the offset")
    step = _step(step)
    bits = _whole(bits, "bits", 1, 8)
    return offset / (centre(bits) * step)
