import numpy as np
import pytest

from jester_column import trim
from jester_column.trim import TrimError, noisy, range_fraction, search

S = 0.6          # trim step, LSB
HALF = 15.5 * S  # half range of the 5-bit trim, 9.3 LSB
ROUNDING = 1e-9  # LSB; the grid meets decision points exactly, where float sums miss by an ulp


def grid(low, high):
    return np.linspace(low, high, 3101)


def votes(sequence):
    """A decision source that returns the given votes in order and keeps what is left."""
    remaining = list(sequence)

    def decide(difference):
        return remaining.pop(0)

    decide.remaining = remaining
    return decide


# RESIDUAL BOUNDS

def test_half_step_centres_residual_across_range():
    residuals = np.array([search(offset, S).residual for offset in grid(-HALF, HALF)])
    assert np.all(np.abs(residuals) <= S / 2 + ROUNDING)
    assert residuals.min() < -0.45 * S
    assert residuals.max() > 0.45 * S


def test_plain_search_residual_spans_whole_step():
    residuals = np.array([search(offset, S, half_step=False).residual for offset in grid(-HALF, HALF)])
    assert residuals.min() >= -ROUNDING
    assert residuals.max() <= S + ROUNDING
    assert residuals.min() < 0.05 * S
    assert residuals.max() > 0.95 * S
    assert np.count_nonzero(residuals > S / 2 + ROUNDING) > 1000


def test_decision_at_zero_clears_bit():
    # A step of 0.5 LSB keeps every shift exact, so code 16 is tried at exactly the offset
    assert search(0.0, 0.5) == trim.Trim(15, 0.25, "")
    assert search(0.25, 0.5, half_step=False) == trim.Trim(15, 0.5, "")
    assert search(-8.0, 0.5) == trim.Trim(0, -0.25, "")
    assert search(-8.0 - 1e-9, 0.5).clipped == "low"


def test_codes_follow_sign_of_offset():
    assert search(0.1, S).code == 16
    assert search(-0.1, S).code == 15
    assert search(HALF, S).code == 31
    assert search(-HALF, S).code == 0


# ENDS OF THE RANGE

@pytest.mark.parametrize("offset, code, clipped", [
    (15.95 * S, 31, ""), (16.05 * S, 31, "high"),
    (-15.95 * S, 0, ""), (-16.05 * S, 0, "low"),
])
def test_end_of_range(offset, code, clipped):
    result = search(offset, S)
    assert result.code == code
    assert result.clipped == clipped
    if clipped:
        assert abs(result.residual) > S / 2
    else:
        assert abs(result.residual) <= S / 2


@pytest.mark.parametrize("offset, code, clipped", [
    (16.45 * S, 31, ""), (16.55 * S, 31, "high"),
    (-15.45 * S, 0, ""), (-15.55 * S, 0, "low"),
])
def test_end_of_range_plain_search(offset, code, clipped):
    result = search(offset, S, half_step=False)
    assert (result.code, result.clipped) == (code, clipped)


# VOTES

REST = [False] * 64  # four lower bits, all cleared


@pytest.mark.parametrize("msb_votes, code", [
    ([True] * 9 + [False] * 7, 16),
    ([False] * 7 + [True] * 9, 16),
    ([False] * 9 + [True] * 7, 0),
    ([True] * 7 + [False] * 9, 0),
    ([True] * 8 + [False] * 8, 0),
    ([False] * 8 + [True] * 8, 0),
    ([True, False] * 8, 0),
])
def test_majority_ignores_order_and_tie_clears(msb_votes, code):
    decide = votes(msb_votes + REST)
    assert search(0.0, S, decide=decide).code == code
    assert decide.remaining == []


def test_odd_vote_count():
    assert search(0.0, S, votes=3, decide=votes([False, True, True] + [False] * 12)).code == 16
    assert search(0.0, S, votes=3, decide=votes([True, False, False] + [False] * 12)).code == 0


def test_decide_sees_offset_minus_shift():
    seen = []
    search(1.0, 0.5, bits=2, votes=1, decide=lambda difference: seen.append(difference) or True)
    # Code 2 is tried at a shift of 0, code 3 at 0.5 LSB
    assert seen == [1.0, 0.5]


# NOISE

def test_noise_residual_within_allowance():
    # Allowance of one noise rms: a wrong majority needs the offset within about that of a shift
    rms = 0.1 * S
    offsets = np.random.default_rng(20240610).uniform(-HALF, HALF, 400)
    decide = noisy(rms, 7)
    noisy_residuals = np.array([search(offset, S, decide=decide).residual for offset in offsets])
    exact_residuals = np.array([search(offset, S).residual for offset in offsets])
    assert np.max(np.abs(noisy_residuals)) <= S / 2 + rms
    assert np.any(noisy_residuals != exact_residuals)


def test_noise_repeats_with_seed():
    first = [search(0.01, S, decide=noisy(0.1 * S, 3)) for _ in range(3)]
    second = [search(0.01, S, decide=noisy(0.1 * S, np.random.default_rng(3))) for _ in range(3)]
    assert first == second


# RANGE FRACTION

def test_range_fraction():
    assert range_fraction(HALF, S) == pytest.approx(1.0, abs=1e-12)
    assert range_fraction(-0.55 * HALF, S) == pytest.approx(-0.55, abs=1e-12)
    assert range_fraction(3.0, 0.2, bits=4) == pytest.approx(2.0, abs=1e-12)


# BAD INPUTS

@pytest.mark.parametrize("arguments", [
    dict(step=0.0), dict(step=-0.6), dict(step=float("nan")), dict(step=float("inf")),
    dict(step="0.6"), dict(step=True),
    dict(bits=0), dict(bits=9), dict(bits=2.0),
    dict(votes=0), dict(votes=-1), dict(votes=1.5),
    dict(offset=float("nan")), dict(offset=float("inf")), dict(offset=None),
    dict(decide="exact"),
])
def test_search_refuses(arguments):
    arguments = {"offset": 0.0, "step": S, **arguments}
    with pytest.raises(TrimError):
        search(**arguments)


@pytest.mark.parametrize("arguments", [dict(step=0.0), dict(bits=9), dict(offset=float("-inf"))])
def test_range_fraction_refuses(arguments):
    arguments = {"offset": 0.0, "step": S, **arguments}
    with pytest.raises(TrimError):
        range_fraction(**arguments)


@pytest.mark.parametrize("rms, seed", [(-0.01, 1), (float("nan"), 1), (0.06, None)])
def test_noisy_refuses(rms, seed):
    with pytest.raises(TrimError):
        noisy(rms, seed)


def test_limits_accepted():
    assert search(0.0, S, bits=1, votes=1).code in (0, 1)
    assert search(0.1, S, bits=8).code == 128
