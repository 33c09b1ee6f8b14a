import json
import re
from pathlib import Path

import pytest

from jester_column import spec
from jester_column.benches import tree_offset
from jester_column.benches.offset import OffsetError

ROOT = Path(__file__).resolve().parents[1]
GOOD = {"offset_lsb": 0.47, "attenuation": 0.69,
        "half_range_lsb": 8.5, "trim_code": 15.0, "residual_low_lsb": -0.14, "residual_middle_lsb": 0.02,
        "residual_high_lsb": 0.07}


@pytest.fixture(scope="module")
def plan():
    sizing = json.loads((ROOT / "design" / "sizing.json").read_text())
    return tree_offset.TreePlan(spec.load(ROOT / spec.LIMITS, ROOT / spec.INPUTS), sizing)


def as_log(values):
    return "".join(f"{name} = {value:e}\n" for name, value in values.items())


# DECK

def test_committed_deck_is_current(plan):
    assert (ROOT / tree_offset.DECK).read_text() == tree_offset.deck(plan)


@pytest.mark.parametrize("tap, high", [(64, {"d9", "d2"}), (8, {"d6", "d2"}), (120, {"d9", "d8", "d7", "d6", "d2"})])
def test_tree_code_puts_v_m_on_its_tap_and_v_l_on_v5(plan, tap, high):
    levels = {}
    for line in tree_offset.code_lines(plan, tap):
        name, value = re.match(r"alter v(\w+) dc = (\S+)", line).groups()
        levels[name] = float(value)
    assert {name for name, value in levels.items() if not name.endswith("b") and value == 3.3} == high
    assert all(levels[name] + levels[f"{name}b"] == 3.3 for name in levels if not name.endswith("b"))
    assert len(levels) == 20


def test_step_in_series_between_sm_and_the_plate(plan):
    lines = tree_offset.deck(plan).splitlines()
    assert "Vin c1 c1m pulse(0 0 1.2e-07 1e-09 1e-09 1 2)" in lines
    mux = next(line for line in lines if line.startswith("Xmux"))
    assert mux.split()[-5:] == ["c1m", "c2", "vdd", "0", "tap_mux"]
    assert "Xpair top c1 c2 tr0 tr1 0 cap_pair" in lines
    # Sm closed, the sampling switch open
    assert {"Vsm sm 0 dc {vdd}", "Vssw ssw 0 dc 0"} <= set(lines)


def test_trim_search_runs_on_the_calibration_tap(plan):
    text = tree_offset.deck(plan)
    search = text.index("* TRIM SEARCH")
    before = text.rindex("* CALIBRATION", 0, search)
    assert f"V_M ON TAP {tree_offset.TAPS[tree_offset.CALIBRATION]}" in text[before:search].splitlines()[0]
    assert "alter vd" not in text[before:search].split("\n", 1)[1].split("* UNTRIMMED")[1]
    assert text.count("* RESIDUAL, V_M ON TAP") == 3


def test_kept_vectors_are_made_before_the_first_run(plan):
    lines = tree_offset.deck(plan).splitlines()
    control = lines[lines.index(".control"):]
    first = next(index for index, line in enumerate(control) if line.lstrip().startswith("tran"))
    made = {line.split()[1] for line in control[:first] if line.startswith("let ")}
    for line in control[first:]:
        match = re.match(r"\s*let (\w+) =", line)
        if match:
            assert match.group(1) in made, line


# POST

def test_figures_of_a_good_run():
    found = tree_offset.figures(tree_offset.read_log(as_log(GOOD)))
    assert found["residual_lsb"] == pytest.approx(0.14, abs=1e-9)
    assert found["residual_tap"] == 8
    assert found["residual_spread_lsb"] == pytest.approx(0.21, abs=1e-9)
    assert found["range_fraction"] == pytest.approx(0.47 / 8.5, abs=1e-9)
    assert found["trim_code"] == 15


@pytest.mark.parametrize("low, high, tap", [(0.3, -0.1, 8), (0.1, -0.3, 120)])
def test_worst_residual_in_either_order(low, high, tap):
    found = tree_offset.figures(tree_offset.read_log(as_log(dict(GOOD, residual_low_lsb=low,
                                                                  residual_high_lsb=high))))
    assert found["residual_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert found["residual_tap"] == tap


@pytest.mark.parametrize("low, high", [(-0.2, 0.3), (0.3, -0.2)])
def test_spread_in_either_order(low, high):
    found = tree_offset.figures(tree_offset.read_log(as_log(dict(GOOD, residual_low_lsb=low, residual_high_lsb=high))))
    assert found["residual_spread_lsb"] == pytest.approx(0.5, abs=1e-9)


def test_an_offset_just_inside_the_window_is_read():
    inside = tree_offset.WINDOW * (1 - 2 * tree_offset.EDGE_SHARE)
    found = tree_offset.figures(tree_offset.read_log(as_log(dict(GOOD, offset_lsb=inside))))
    assert found["offset_lsb"] == pytest.approx(inside, abs=1e-9)


@pytest.mark.parametrize("changes, says", [
    ({"offset_lsb": 63.98}, "edge"),
    ({"offset_lsb": -64.0}, "edge"),
    ({"half_range_lsb": -8.5}, "half range"),
    ({"trim_code": 32.0}, "trim code"),
    ({"trim_code": 12.5}, "trim code"),
    ({"attenuation": 1.2}, "attenuation"),
])
def test_refuses_what_it_cannot_judge(changes, says):
    with pytest.raises(OffsetError, match=says):
        tree_offset.figures(tree_offset.read_log(as_log(dict(GOOD, **changes))))


def test_missing_figure_fails():
    values = dict(GOOD)
    del values["residual_high_lsb"]
    with pytest.raises(OffsetError, match="residual_high_lsb"):
        tree_offset.read_log(as_log(values))


def test_garbled_figure_fails():
    with pytest.raises(OffsetError):
        tree_offset.read_log(as_log(GOOD).replace("residual_low_lsb = -1.400000e-01", "residual_low_lsb = -1.4e-01x"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(OffsetError, match="run.log"):
        tree_offset.post(tmp_path)
