import dataclasses
import functools
import json
import math
import os
import tempfile
from fractions import Fraction
from pathlib import Path

import numpy as np

DERIVED = Path("build/cache/derive")  # V5's tap and the code weights, so a bench run skips sympy

ORDERS = ("forward", "reverse")


class BehaviourError(ValueError):
    pass


# CONVERTER

@dataclasses.dataclass(frozen=True)
class Converter:
    bits: int = 10
    ladder_bits: int = 7
    c1_units: int = 8
    c2_units: int = 1

    @property
    def taps(self):
        return 2**self.ladder_bits

    @property
    def codes(self):
        return 2**self.bits

    @property
    def ratio(self):
        """C1 over C2 in units: the V_L taps that one V_M tap spans."""
        return self.c1_units // self.c2_units

    @functools.cached_property
    def derived(self):
        return derived(self.bits, self.ladder_bits, self.c1_units, self.c2_units)

    @functools.cached_property
    def v5_tap(self):
        return self.derived[0]

    @functools.cached_property
    def tap_of_code(self):
        """V_M tap and V_L tap of every code, from the derived bit weights."""
        weights = self.derived[1]
        codes = np.arange(self.codes)
        msb = np.zeros(self.codes, dtype=int)
        lsb = np.zeros(self.codes, dtype=int)
        for position, weight in zip(reversed(range(self.bits)), weights):
            digit = (codes >> position) & 1

            # A bit of V_M weighs whole ladder steps, a bit of V_L whole LSBs.
            in_taps = weight * self.taps
            if in_taps.denominator == 1:
                msb += digit * int(in_taps)
            else:
                in_lsb = weight * self.codes
                if in_lsb.denominator != 1:
                    raise BehaviourError(f"D{position} weighs {weight} V_ref, neither whole taps nor whole LSBs")
                lsb += digit * int(in_lsb)
        return msb, lsb


def derived(bits, ladder_bits, c1_units, c2_units, cache=DERIVED):
    """V5's tap and the weight of each bit in V_ref (fractions, D9 first), from derive.py.

    sympy takes most of a second to load and solve, and the linearity bench runs hundreds of times,
    so the result is kept under cache, keyed by the four inputs, and written whole or not at all.
    """
    path = Path(cache) / f"{bits}_{ladder_bits}_{c1_units}_{c2_units}.json"
    try:
        document = json.loads(path.read_text())
        return int(document["v5_tap"]), [Fraction(weight) for weight in document["weights"]]
    except (OSError, ValueError, KeyError, TypeError):
        pass

    from . import derive

    tap = int(derive.v5_tap(bits, ladder_bits, c1_units, c2_units))
    weights = [Fraction(int(weight.p), int(weight.q))
               for weight in derive.code_weights(bits, ladder_bits, c1_units, c2_units)]
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, name = tempfile.mkstemp(dir=path.parent, suffix=".tmp")
        with os.fdopen(handle, "w") as stream:
            json.dump({"v5_tap": tap, "weights": [str(weight) for weight in weights]}, stream)
        os.replace(name, path)
    except OSError:
        pass
    return tap, weights


# INPUTS

def _taps(taps, converter):
    taps = np.asarray(taps, dtype=float)
    if taps.ndim != 1 or taps.size != converter.taps:
        raise BehaviourError(f"the ladder has {converter.taps} taps, got {taps.size}")
    if not np.all(np.isfinite(taps)):
        raise BehaviourError(f"tap {int(np.argmin(np.isfinite(taps)))} is not a finite voltage")
    falling = np.flatnonzero(np.diff(taps) <= 0)
    if falling.size:
        k = int(falling[0])
        raise BehaviourError(f"the taps do not rise: tap {k + 1} ({float(taps[k + 1]):.6g} V) "
                             f"is not above tap {k} ({float(taps[k]):.6g} V)")
    return taps


def _capacitance(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise BehaviourError(f"{name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise BehaviourError(f"{name} = {value!r} fF is not finite")
    if value <= 0:
        raise BehaviourError(f"{name} = {value!r} fF is not positive")
    return value


def _trim(c2):
    c2 = np.asarray(c2, dtype=float)
    if c2.ndim != 1 or c2.size < 2 or c2.size & (c2.size - 1):
        raise BehaviourError(f"C2 needs one weight at each of 2, 4, 8 ... trim codes, got {c2.size}")
    if not np.all(np.isfinite(c2)) or np.any(c2 <= 0):
        raise BehaviourError("a C2 weight is not a positive finite number of fF")
    if np.any(np.diff(c2) <= 0):
        raise BehaviourError("C2 does not rise with the trim code")
    return c2


def _volts(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise BehaviourError(f"{name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise BehaviourError(f"{name} = {value!r} V is not finite")
    return value


# DAC LEVELS

def dac_levels(taps, c1, c2, converter=Converter()):
    """Input threshold in V of every code: V_M + (V_L - V5) C2 / C1."""
    taps = _taps(taps, converter)
    ratio = _capacitance(c2, "C2") / _capacitance(c1, "C1")
    msb, lsb = converter.tap_of_code
    return taps[msb] + (taps[lsb] - taps[converter.v5_tap]) * ratio


# LINEARITY

def linearity(levels):
    """DNL and INL in LSB with an end-point fit over the transitions T(1) .. T(N - 1).

    T(n) is the DAC level of code n. Level 0 is no transition, since the
    search never compares against it. dnl[n - 1] belongs to code n (1 .. N - 2),
    inl[n - 1] to transition n (1 .. N - 1).
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 4:
        raise BehaviourError(f"linearity needs the levels of at least 4 codes, got {levels.size}")
    if not np.all(np.isfinite(levels)):
        raise BehaviourError("a DAC level is not finite")
    transitions = levels[1:]
    lsb = (transitions[-1] - transitions[0]) / (transitions.size - 1)
    if not lsb > 0:
        raise BehaviourError("the top transition is not above the first; the levels fall")
    dnl = np.diff(transitions) / lsb - 1
    inl = (transitions - transitions[0]) / lsb - np.arange(transitions.size)
    return dnl, inl


# C2 CALIBRATION

@dataclasses.dataclass(frozen=True)
class Stimulus:
    """C1 steps between taps m + j and m, C2 between V_L taps 0 and ratio x j."""
    j: int
    m: int

    @classmethod
    def centred(cls, j, converter=Converter()):
        return cls(j, (converter.taps - j) // 2)

    def check(self, converter):
        for name, value in (("j", self.j), ("m", self.m)):
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
                raise BehaviourError(f"stimulus {name} = {value!r} is not a whole number")
        if self.j < 1:
            raise BehaviourError(f"stimulus j = {self.j} is not at least 1")
        if converter.ratio * self.j >= converter.taps:
            raise BehaviourError(f"stimulus j = {self.j} puts C2 on tap {converter.ratio * self.j}, "
                                 f"past the ladder's top tap {converter.taps - 1}")
        if self.m < 0 or self.m + self.j >= converter.taps:
            raise BehaviourError(f"stimulus taps {self.m} and {self.m + self.j} are not both on the ladder")


def top_plate_move(taps, c1, c2, c_total, stimulus, converter=Converter()):
    """Move in V of the top plate from the first state (C1 on m + j, C2 on tap 0) to the second
    (C1 on m, C2 on ratio x j). It is zero when C2 = C1 / ratio on an ideal ladder."""
    j, m, ratio = stimulus.j, stimulus.m, converter.ratio
    return (c1 * (taps[m] - taps[m + j]) + c2 * (taps[ratio * j] - taps[0])) / c_total


@dataclasses.dataclass(frozen=True)
class Search:
    code: int
    clipped: str  # "low" or "high" when every code gets the same decision, else ""


def trim_search(taps, c1, c2, c_total, offset, stimulus, order, converter=Converter()):
    """Bit-by-bit search of the C2 trim code on the comparator's sign, as the logic runs it.

    offset is the comparator's residual offset in V at the top plate. The forward
    order samples the first state and decides in the second, the reverse order the
    other way round, so the offset adds to the move in one and subtracts in the
    other. Each search keeps a bit while C2 is not judged too large, so it stops
    on the last code below the balance point.
    """
    taps = _taps(taps, converter)
    c1 = _capacitance(c1, "C1")
    c2 = _trim(c2)
    c_total = _capacitance(c_total, "C_total")
    if c_total < c1 + c2[-1]:
        raise BehaviourError(f"C_total = {c_total!r} fF is below C1 + C2 at the top code ({float(c1 + c2[-1])!r} fF)")
    offset = _volts(offset, "the residual offset")
    stimulus.check(converter)
    if order not in ORDERS:
        raise BehaviourError(f"order {order!r} is not one of {', '.join(ORDERS)}")

    def too_large(code):
        move = top_plate_move(taps, c1, c2[code], c_total, stimulus, converter)
        if order == "forward":
            return move + offset > 0
        return -move + offset < 0

    code = 0
    for bit in reversed(range(c2.size.bit_length() - 1)):
        trial = code | 1 << bit
        if not too_large(trial):
            code = trial

    # Code 0 is never tried by the search itself, only here to name the clipping.
    clipped = ""
    if too_large(0):
        clipped = "low"
    elif not too_large(c2.size - 1):
        clipped = "high"
    return Search(code, clipped)


@dataclasses.dataclass(frozen=True)
class Calibration:
    code: int
    searches: tuple  # forward, reverse


def calibrate(taps, c1, c2, c_total, offset, stimulus, converter=Converter()):
    """Both searches and the mean of their codes. A mean that falls halfway is rounded up, since
    each search stops on the last code below balance."""
    searches = tuple(trim_search(taps, c1, c2, c_total, offset, stimulus, order, converter) for order in ORDERS)
    total = sum(search.code for search in searches)
    return Calibration((total + 1) // 2, searches)


# WHOLE LOOP

@dataclasses.dataclass(frozen=True)
class Result:
    dnl_max_lsb: float
    inl_max_lsb: float
    code: int
    codes: tuple      # forward, reverse
    clipped: tuple    # forward, reverse
    dnl: np.ndarray
    inl: np.ndarray


def convert(taps, c1, c2, c_total, offset, stimulus, converter=Converter()):
    """C2 calibration, then every code at the chosen trim code."""
    calibration = calibrate(taps, c1, c2, c_total, offset, stimulus, converter)
    levels = dac_levels(taps, c1, np.asarray(c2, dtype=float)[calibration.code], converter)
    dnl, inl = linearity(levels)
    return Result(dnl_max_lsb=float(np.max(np.abs(dnl))), inl_max_lsb=float(np.max(np.abs(inl))),
                  code=calibration.code, codes=tuple(search.code for search in calibration.searches),
                  clipped=tuple(search.clipped for search in calibration.searches), dnl=dnl, inl=inl)
