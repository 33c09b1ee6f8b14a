import json
from pathlib import Path

import numpy as np
import pytest

from jester_column import behaviour, spec
from jester_column.behaviour import (BehaviourError, Converter, Stimulus, calibrate, convert, dac_levels,
                                     linearity, top_plate_move, trim_search)
from jester_column.benches import linearity as bench

ROOT = Path(__file__).resolve().parents[1]
VREF = 2.5
STEP_V = VREF / 128      # one ladder unit, 8 LSB
LSB_V = VREF / 1024
IDEAL_TAPS = (np.arange(128) + 0.5) * STEP_V

# C0 = 50 fF. Code 1 of this trim is exactly C1 / 8, and every value is a binary fraction, so
# the searches meet an exact balance and not a rounding error.
C0 = 50.0
C1 = 8 * C0
C2 = [48.75, 50.0, 51.25, 52.5]
C_TOTAL = 560.0
J = 4


def run(taps=IDEAL_TAPS, c1=C1, c2=C2, c_total=C_TOTAL, offset=0.0, j=J):
    return convert(taps, c1, c2, c_total, offset, Stimulus.centred(j))


def taps_with_units(changes):
    """Ideal taps with ladder unit k (from tap k to k + 1) longer by the given LSB."""
    taps = IDEAL_TAPS.copy()
    for unit, lsb in changes.items():
        taps[unit + 1:] += lsb * LSB_V
    return taps


def carries(dnl):
    """DNL of codes 8m + 7, the last code below each major carry; dnl[n - 1] belongs to code n."""
    return dnl[np.arange(7, 1016, 8) - 1]


# IDEAL CONVERTER

def test_ideal_levels_are_whole_lsbs():
    levels = dac_levels(IDEAL_TAPS, C1, C0)
    assert levels / LSB_V == pytest.approx(np.arange(1024), abs=1e-9)


def test_ideal_weights_and_taps_give_no_error():
    result = run()
    assert result.dnl_max_lsb < 1e-9
    assert result.inl_max_lsb < 1e-9
    assert result.code == 1
    assert result.codes == (1, 1)
    assert result.clipped == ("", "")
    assert result.dnl.size == 1022
    assert result.inl.size == 1023


def test_code_map_follows_the_derived_weights():
    msb, lsb = Converter().tap_of_code
    assert (msb[8 * 37 + 5], lsb[8 * 37 + 5]) == (37, 5)
    assert (msb[1023], lsb[1023]) == (127, 7)
    assert Converter().v5_tap == 4


def test_ideal_top_plate_move_by_hand():
    # j = 4 at C2 = C1 / 8 + 1.25 fF: 8 j x 1.25 fF x 19.53125 mV / 560 fF = 1.3951 mV
    move = top_plate_move(IDEAL_TAPS, C1, C2[2], C_TOTAL, Stimulus.centred(J), Converter())
    assert move * 1e3 == pytest.approx(8 * 4 * 1.25 * 19.53125 / 560, abs=1e-9)


# C1 DRAWN ONE UNIT OFF

def test_c1_of_seven_units_clips_low_and_leaves_the_carries():
    # C2 = (0.96 + 0.025 code) C0 reaches 4 % below C0; balance (C1 / 8 = 0.875 C0) lies below it.
    result = run(c1=7 * C0, c2=[48.0, 49.25, 50.5, 51.75])
    assert result.codes == (0, 0)
    assert result.code == 0
    assert result.clipped == ("low", "low")

    # By hand, in ideal LSB, with r = C2 / C1 = 48 / 350 = 0.1371429:
    #   T(8m + k) = 8m + 4 + 8 r (k - 4)
    #   width of code 8m + 7 = T(8m + 8) - T(8m + 7) = 8 - 56 r = 8 - 7.68 = 0.32
    #   end points: T(1) = 4 - 24 r, T(1023) = 1020 + 24 r, span 1016 + 48 r = 1022.582857
    #   fitted LSB = 1022.582857 / 1022 = 1.000570310
    #   DNL = 0.32 / 1.000570310 - 1 = -0.680182
    r = 48 / 350
    fitted = (1016 + 48 * r) / 1022
    expected = (8 - 56 * r) / fitted - 1
    assert expected == pytest.approx(-0.680182, abs=1e-6)
    assert carries(result.dnl) == pytest.approx(np.full(127, expected), abs=1e-9)
    assert result.dnl_max_lsb == pytest.approx(0.680182, abs=1e-6)


def test_c1_of_nine_units_clips_high():
    # C2 = (0.965 + 0.025 code) C0 reaches 4 % above C0; balance (C1 / 8 = 1.125 C0) lies above it.
    result = run(c1=9 * C0, c2=[48.25, 49.5, 50.75, 52.0])
    assert result.codes == (3, 3)
    assert result.code == 3
    assert result.clipped == ("high", "high")

    # r = 52 / 450: width 8 - 56 r = 1.528889, span 1016 + 48 r = 1021.546667, fitted LSB 0.999556, DNL = +0.529567
    r = 52 / 450
    expected = (8 - 56 * r) / ((1016 + 48 * r) / 1022) - 1
    assert expected == pytest.approx(0.529567, abs=1e-6)
    assert carries(result.dnl) == pytest.approx(np.full(127, expected), abs=1e-9)
    assert result.dnl_max_lsb == pytest.approx(expected, abs=1e-9)


def test_c2_one_step_off_balance():
    # C2 one 2.5 % step above C1 / 8 at every code the search could take: code 0 is chosen,
    # a ratio error e = 0.025 and carries near -7 e = -0.175 LSB.
    result = run(c2=[51.25, 52.5, 53.75, 55.0])
    assert result.code == 0
    assert result.clipped == ("low", "low")
    r = 51.25 / 400
    expected = (8 - 56 * r) / ((1016 + 48 * r) / 1022) - 1
    assert expected == pytest.approx(-0.175121, abs=1e-6)
    assert result.dnl_max_lsb == pytest.approx(-expected, abs=1e-9)


# WORST OF SEVERAL

@pytest.mark.parametrize("changes", [
    {40: 0.3, 100: -0.6},
    {40: 0.6, 100: -0.3},
    {40: -0.6, 100: 0.3},
    {40: -0.3, 100: 0.6},
])
def test_worst_dnl_is_the_largest_magnitude(changes):
    # Unit k longer by g widens code 8k + 7 to 1 + g LSB; the end points move apart by the sum of g.
    result = run(taps=taps_with_units(changes))
    fitted = (1022 + sum(changes.values())) / 1022
    at_carries = {unit: (1 + lsb) / fitted - 1 for unit, lsb in changes.items()}
    for unit, value in at_carries.items():
        assert result.dnl[8 * unit + 7 - 1] == pytest.approx(value, abs=1e-9)
    assert result.dnl_max_lsb == pytest.approx(max(abs(value) for value in at_carries.values()), abs=1e-9)
    assert result.dnl_max_lsb > 0.59


@pytest.mark.parametrize("shifts", [
    {40: 0.4, 100: -0.7},
    {40: 0.7, 100: -0.4},
    {40: -0.7, 100: 0.4},
    {40: -0.4, 100: 0.7},
])
def test_worst_inl_is_the_largest_magnitude(shifts):
    # A V_M tap moved by s moves its eight transitions by s; the end points stay.
    taps = IDEAL_TAPS.copy()
    for tap, lsb in shifts.items():
        taps[tap] += lsb * LSB_V
    result = run(taps=taps)
    for tap, lsb in shifts.items():
        assert result.inl[8 * tap - 1:8 * tap + 7] == pytest.approx(np.full(8, lsb), abs=1e-9)
    assert result.inl_max_lsb == pytest.approx(0.7, abs=1e-9)


def test_linearity_of_levels_by_hand():
    # Levels 0, 1, 2, 4, 5: transitions 1, 2, 4, 5 span 4 over 3 codes, so the LSB is 4/3.
    dnl, inl = linearity([0.0, 1.0, 2.0, 4.0, 5.0])
    assert dnl == pytest.approx([1 / (4 / 3) - 1, 2 / (4 / 3) - 1, 1 / (4 / 3) - 1], abs=1e-12)
    assert inl == pytest.approx([0, 0.75 - 1, 2.25 - 2, 0], abs=1e-12)


# RESIDUAL OFFSET

# C0 = 60 fF, a 2 % trim step (the smallest allowed) and balance at code 1.3. C_total stands for
# the pair, its wiring and the comparator's input. One step then moves the top plate by
# 8 j x 1.2 fF x 19.53 mV / 600 fF = 0.128 j LSB.
OFFSET_C1 = 480.0
OFFSET_C2 = [60 * (0.974 + 0.02 * code) for code in range(4)]
OFFSET_C_TOTAL = 600.0


def sized_j():
    # The plan's j stands in until the tap_mux sizing gives its own.
    sizing = json.loads((ROOT / "design" / "sizing.json").read_text())
    sized = bench.sized_stimulus_j(sizing)
    return 4 if sized is None else sized


def step_lsb(j):
    move = top_plate_move(IDEAL_TAPS, OFFSET_C1, OFFSET_C2[1], OFFSET_C_TOTAL, Stimulus.centred(j), Converter())
    lower = top_plate_move(IDEAL_TAPS, OFFSET_C1, OFFSET_C2[0], OFFSET_C_TOTAL, Stimulus.centred(j), Converter())
    return (move - lower) / LSB_V


def searches(offset_lsb, j):
    calibration = calibrate(IDEAL_TAPS, OFFSET_C1, OFFSET_C2, OFFSET_C_TOTAL, offset_lsb * LSB_V,
                            Stimulus.centred(j), Converter())
    return calibration.code, tuple(search.code for search in calibration.searches)


def test_step_by_hand():
    assert step_lsb(4) == pytest.approx(8 * 4 * 1.2 * 19.53125 / 600 / 2.44140625, abs=1e-9)
    assert step_lsb(4) == pytest.approx(0.512, abs=1e-9)


def test_sized_j_moves_the_top_plate_past_the_offset_limit_in_one_step():
    limit = spec.load(ROOT / spec.LIMITS, ROOT / spec.INPUTS).limit("offset_residual", "max")
    assert step_lsb(sized_j()) > limit


@pytest.mark.parametrize("offset_lsb", [0.5, -0.5])
def test_residual_offset_moves_each_search_by_one_code_at_most(offset_lsb):
    j = sized_j()
    code, codes = searches(0.0, j)
    assert (code, codes) == (1, (1, 1))
    shifted_code, shifted = searches(offset_lsb, j)
    assert all(abs(one - 1) <= 1 for one in shifted)
    assert shifted != codes
    assert shifted_code == 1


def test_offset_acts_in_opposite_senses_in_the_two_orders():
    assert searches(0.5, sized_j())[1] == (0, 2)
    assert searches(-0.5, sized_j())[1] == (2, 0)


def test_too_small_j_clips_and_misses_the_code():
    # j = 2 gives 0.256 LSB a step: 0.5 LSB is 1.95 steps, one search clips and the mean is off.
    code, codes = searches(0.5, 2)
    assert codes == (0, 3)
    assert code == 2


def test_half_mean_is_rounded_up():
    # Balance 0.05 step above code 1 and an offset of half a step: the searches stop on 0 and 1.
    c2 = [60 * (0.979 + 0.02 * code) for code in range(4)]
    half = 0.5 * step_lsb(4)
    calibration = calibrate(IDEAL_TAPS, OFFSET_C1, c2, OFFSET_C_TOTAL, half * LSB_V, Stimulus.centred(4), Converter())
    assert tuple(search.code for search in calibration.searches) == (0, 1)
    assert calibration.code == 1


@pytest.mark.parametrize("fraction", [0.05, 0.3, 0.5, 0.55, 0.7, 0.95])
@pytest.mark.parametrize("offset_steps", [-0.95, -0.6, -0.2, 0.2, 0.6, 0.95])
def test_offset_under_one_step_never_moves_the_code_away_from_balance(fraction, offset_steps):
    # Balance at code 3 + fraction of a 3-bit trim. The searches end on floor(x - o) and floor(x + o),
    # so the mean is code 3, or code 4 when the balance lies in the upper half of the step.
    c2 = [60 * (1 - 0.02 * (3 + fraction) + 0.02 * code) for code in range(8)]
    stimulus = Stimulus.centred(4)
    step = (top_plate_move(IDEAL_TAPS, OFFSET_C1, c2[4], OFFSET_C_TOTAL, stimulus, Converter())
            - top_plate_move(IDEAL_TAPS, OFFSET_C1, c2[3], OFFSET_C_TOTAL, stimulus, Converter()))
    calibration = calibrate(IDEAL_TAPS, OFFSET_C1, c2, OFFSET_C_TOTAL, offset_steps * step, stimulus, Converter())
    assert calibration.code in (3, 4)
    assert abs(calibration.code - 3 - fraction) <= fraction
    assert all(search.clipped == "" for search in calibration.searches)


def test_search_lands_below_balance_without_offset():
    # Balance at code 1.3 of a 2-bit trim and at code 5.7 of a 3-bit trim.
    assert trim_search(IDEAL_TAPS, OFFSET_C1, OFFSET_C2, OFFSET_C_TOTAL, 0.0, Stimulus.centred(4),
                       "forward").code == 1
    c2 = [60 * (0.886 + 0.02 * code) for code in range(8)]
    for order in ("forward", "reverse"):
        search = trim_search(IDEAL_TAPS, OFFSET_C1, c2, OFFSET_C_TOTAL, 0.0, Stimulus.centred(4), order)
        assert (search.code, search.clipped) == (5, "")


# REFUSED INPUTS

@pytest.mark.parametrize("taps, message", [
    (IDEAL_TAPS[:127], "the ladder has 128 taps, got 127"),
    (np.append(IDEAL_TAPS, 2.6), "the ladder has 128 taps, got 129"),
    (IDEAL_TAPS.reshape(2, 64), "the ladder has 128 taps"),
    (np.where(np.arange(128) == 50, np.nan, IDEAL_TAPS), "tap 50 is not a finite voltage"),
    (np.where(np.arange(128) == 127, np.inf, IDEAL_TAPS), "tap 127 is not a finite voltage"),
    (np.where(np.arange(128) == 61, IDEAL_TAPS[59], IDEAL_TAPS), "tap 61 .* is not above tap 60"),
    (IDEAL_TAPS[::-1], "the taps do not rise: tap 1"),
])
def test_garbled_taps_fail(taps, message):
    with pytest.raises(BehaviourError, match=message):
        run(taps=taps)


@pytest.mark.parametrize("arguments, message", [
    ({"c1": float("nan")}, "C1 = nan fF is not finite"),
    ({"c1": -400.0}, "C1 = -400.0 fF is not positive"),
    ({"c1": "400"}, "C1 = '400' is not a number"),
    ({"c2": C2[:3]}, "one weight at each of 2, 4, 8 ... trim codes, got 3"),
    ({"c2": C2[:1]}, "got 1"),
    ({"c2": [48.75, 50.0, float("inf"), 52.5]}, "a C2 weight is not a positive finite number"),
    ({"c2": [48.75, 51.25, 50.0, 52.5]}, "C2 does not rise with the trim code"),
    ({"c_total": 450.0}, r"C_total = 450.0 fF is below C1 \+ C2 at the top code \(452.5 fF\)"),
    ({"c_total": float("inf")}, "C_total = inf fF is not finite"),
    ({"offset": float("nan")}, "the residual offset = nan V is not finite"),
    ({"j": 16}, "stimulus j = 16 puts C2 on tap 128, past the ladder's top tap 127"),
    ({"j": 0}, "stimulus j = 0 is not at least 1"),
    ({"j": 2.0}, "stimulus j = 2.0 is not a whole number"),
])
def test_garbled_inputs_fail(arguments, message):
    with pytest.raises(BehaviourError, match=message):
        run(**arguments)


def test_stimulus_off_the_ladder_fails():
    with pytest.raises(BehaviourError, match="stimulus taps 125 and 129 are not both on the ladder"):
        convert(IDEAL_TAPS, C1, C2, C_TOTAL, 0.0, Stimulus(4, 125))


def test_unknown_order_fails():
    with pytest.raises(BehaviourError, match="order 'both' is not one of forward, reverse"):
        trim_search(IDEAL_TAPS, C1, C2, C_TOTAL, 0.0, Stimulus.centred(4), "both")


@pytest.mark.parametrize("levels, message", [
    ([0.0, 1.0, 2.0], "at least 4 codes, got 3"),
    ([0.0, 1.0, float("nan"), 3.0], "a DAC level is not finite"),
    ([0.0, 3.0, 2.0, 1.0], "the levels fall"),
])
def test_garbled_levels_fail(levels, message):
    with pytest.raises(BehaviourError, match=message):
        linearity(levels)


# DERIVED WEIGHTS CACHE

def test_cached_weights_equal_the_derivation(tmp_path):
    from fractions import Fraction

    from jester_column import derive
    first = behaviour.derived(10, 7, 8, 1, cache=tmp_path)
    again = behaviour.derived(10, 7, 8, 1, cache=tmp_path)
    assert first == again
    assert first[0] == derive.v5_tap(10, 7, 8, 1) == 4
    assert first[1] == [Fraction(int(w.p), int(w.q)) for w in derive.code_weights(10, 7, 8, 1)]
    assert first[1][0] == Fraction(1, 2) and first[1][-1] == Fraction(1, 1024)


def test_garbled_cache_is_derived_again(tmp_path):
    (tmp_path / "10_7_8_1.json").write_text('{"v5_tap": 3, "weights": ["1/x"]}')
    assert behaviour.derived(10, 7, 8, 1, cache=tmp_path)[0] == 4
