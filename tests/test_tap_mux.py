import copy
import json
from pathlib import Path

import numpy as np
import pytest

from jester_column import settling, spec
from jester_column.sizing import tap_mux
from jester_column.sizing.cap_pair import SizingError

ROOT = Path(__file__).resolve().parents[1]
LADDER_OHM = 5000.0
CORNER_NAMES = ("tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


@pytest.fixture(scope="module")
def specification():
    return spec.load(ROOT / spec.LIMITS, ROOT / spec.INPUTS)


@pytest.fixture(scope="module")
def pair():
    return json.loads((ROOT / "design" / "sizing.json").read_text())["cap_pair"]


def with_ladder(pair, specification, ohm=LADDER_OHM, line_ff=0.0):
    return {"cap_pair": pair, "ladder": {"corners": {corner.name: {"thevenin_mid_ohm": ohm, "line_capacitance_fF": line_ff}
                                                     for corner in specification.corners}}}


@pytest.fixture(scope="module")
def result(specification, pair):
    return tap_mux.size(specification, sized=with_ladder(pair, specification))


# RESULT

def test_sizes_on_the_grid(result, specification):
    grid = tap_mux.widths(specification.tap_mux)
    for name in ("tree_nfet_width_um", "tree_pfet_width_um", "series_nfet_width_um", "series_pfet_width_um"):
        assert result["sizes"][name]["value"] in grid
        assert result["sizes"][name]["unit"] == "um"
    assert result["sizes"]["gate_length_um"]["value"] == 0.5
    assert all(constraint["met"] for constraint in result["constraints"])


def test_corners_hold_the_parts(result, specification):
    assert sorted(result["corners"]) == sorted(corner.name for corner in specification.corners)
    for figures in result["corners"].values():
        assert figures["ladder_mid_ohm"] == LADDER_OHM
        assert figures["tree_ohm_min"] < figures["tree_ohm_max"]
        assert figures["vm"]["tap_v"] == pytest.approx((figures["vm"]["tap"] + 0.5) * 2.5 / 128, abs=1e-12)
        vm = figures["vm"]
        assert vm["total_ns"] == pytest.approx(vm["ladder_ns"] + vm["tree_ns"] + vm["series_ns"], abs=1e-9)


def test_ladder_part_by_hand(result):
    # Ladder term of the worst V_M tap at ss_cold: R_th x 8 x everything a column hangs on the tap.
    figures = result["corners"]["ss_cold"]
    tap = figures["vm"]["tap"]
    place = (tap + 0.5) / 128
    thevenin = 4 * LADDER_OHM * place * (1 - place)
    column = figures["vm_load_fF"] + 14 * figures["tree_on_fF"] + 7 * figures["tree_off_fF"] \
        + 2 * figures["series_on_fF"] + (1 if tap < 8 or tap == 32 else 0) * figures["tree_off_fF"] \
        + 6 * figures["node_wiring_fF"] + figures["output_wiring_fF"] + figures["tap_wiring_fF"]
    hand = thevenin * 8 * column * 1e-6
    assert figures["vm"]["ladder_ns"] == pytest.approx(hand, rel=1e-6)


def test_worst_tau_within_the_budget(result, specification):
    limit = settling.tau_max(specification) * 1e9
    assert result["worst_tau_ns"] <= limit
    assert result["constraints"][0]["limit"] == pytest.approx(limit, abs=1e-9)


# SEARCH LIMITS

@pytest.fixture(scope="module")
def models(specification, pair):
    sized = with_ladder(pair, specification)
    counts = tap_mux.circuit(specification)
    grid = tap_mux.widths(specification.tap_mux)
    found, _, _ = tap_mux.corner_models(specification, sized, "sky130A", grid, counts, 32)
    return found, counts


def total_area(models, choice, counts):
    tree, series, _ = choice
    pairs = models[0].options.pairs
    return (counts.vm_gates + counts.vl_gates) * sum(pairs[tree]) + sum(pairs[series])


def test_tau_just_past_needs_a_larger_gate(models, specification):
    found, counts = models
    limit = settling.tau_max(specification)
    choice = tap_mux.search(found, limit, counts, 8, 32, 0.5)
    again = tap_mux.search(found, choice[2], counts, 8, 32, 0.5)
    assert again[:2] == choice[:2]
    tighter = tap_mux.search(found, choice[2] * (1 - 1e-6), counts, 8, 32, 0.5)
    assert total_area(found, tighter, counts) > total_area(found, choice, counts)
    assert tighter[2] < choice[2]


def test_no_gate_settles_an_impossible_budget(models):
    found, counts = models
    with pytest.raises(SizingError, match="no tree and series gate"):
        tap_mux.search(found, 1e-9, counts, 8, 32, 0.5)


def test_heavier_ladder_needs_more_gate(specification, pair, result):
    heavier = tap_mux.size(specification, sized=with_ladder(pair, specification, LADDER_OHM * 1.3))
    assert heavier["worst_tau_ns"] <= result["constraints"][0]["limit"]
    sizes = {name: entry["value"] for name, entry in heavier["sizes"].items()}
    before = {name: entry["value"] for name, entry in result["sizes"].items()}
    assert sizes["tree_nfet_width_um"] + sizes["tree_pfet_width_um"] >= \
        before["tree_nfet_width_um"] + before["tree_pfet_width_um"]
    assert sizes != before


def test_ladder_taken_at_its_share_before_it_is_sized(specification, pair):
    loads = settling.column_loads({"cap_pair": pair})
    mids, source = tap_mux.ladder_mid(specification, {"cap_pair": pair}, loads)
    share = settling.LADDER_SHARE * settling.tau_max(specification)
    heaviest = max(value["vm"] for value in loads.values()) * 1e-15
    for value in mids.values():
        assert value == pytest.approx(share / (8 * heaviest), rel=1e-12)
    assert "not yet sized" in source


@pytest.mark.parametrize("ladder, says", [
    ({}, "ladder.corners lacks 'corners'"),
    ({"corners": {"tt_cold": {"thevenin_mid_ohm": 5e3}}}, "lacks 'tt_hot'"),
    ({"corners": {name: {"thevenin_mid_ohm": "5k"} for name in CORNER_NAMES}}, "is not a number"),
    ({"corners": {name: {"thevenin_mid_ohm": -5e3} for name in CORNER_NAMES}}, "must be positive"),
    ({"corners": {name: {"thevenin_mid_ohm": float("nan")} for name in CORNER_NAMES}}, "must be positive"),
])
def test_ladder_without_a_corner_fails(specification, pair, ladder, says):
    with pytest.raises(SizingError, match=says):
        tap_mux.ladder_mid(specification, {"cap_pair": pair, "ladder": ladder}, {})


def test_missing_cap_pair_fails(specification):
    with pytest.raises(SizingError, match="cap_pair must be sized"):
        tap_mux.size(specification, sized={})


# CALIBRATION TAPS

def loads_with(tops):
    return lambda sized, kit="sky130A": {name: {"vm": 100.0, "vl": 60.0, "top": top} for name, top in tops.items()}


def corners_with(pair, steps):
    changed = copy.deepcopy(pair)
    for name, step in steps.items():
        changed["corners"][name]["step_min_pct"] = step
        changed["corners"][name]["c1_unit_weight_fF"] = 50.0
    return changed


def need(top, step_pct):
    # 0.5 LSB x C_total / (64 x step), the step in fF of a 50 fF unit
    return 0.5 * top / (64 * step_pct / 100 * 50.0)


@pytest.mark.parametrize("order", [("nom", "high", "low"), ("low", "nom", "high"), ("high", "low", "nom")])
def test_j_from_the_worst_cap_corner(specification, pair, monkeypatch, order):
    worst, middle, least = order
    tops = {worst: 600.0, middle: 500.0, least: 400.0}
    monkeypatch.setattr(settling, "column_loads", loads_with(tops))
    j, figures = tap_mux.calibration_taps(specification, {"cap_pair": corners_with(pair, dict.fromkeys(tops, 2.0))})
    assert need(600.0, 2.0) == pytest.approx(4.6875, abs=1e-12)
    assert j == 5
    assert figures[worst]["move_lsb"] == pytest.approx(0.5 * 5 / 4.6875, abs=1e-9)
    assert min(figures, key=lambda name: figures[name]["move_lsb"]) == worst


@pytest.mark.parametrize("top, step, expected", [(512.0, 2.0, 4), (512.01, 2.0, 5), (512.0, 1.9999, 5)])
def test_j_just_past(specification, pair, monkeypatch, top, step, expected):
    # 0.5 LSB x 512 fF / (64 x 2 % of 50 fF) is exactly 4 taps
    assert need(512.0, 2.0) == pytest.approx(4.0, abs=1e-12)
    tops = {"nom": top, "high": 100.0, "low": 100.0}
    monkeypatch.setattr(settling, "column_loads", loads_with(tops))
    steps = {"nom": step, "high": 2.0, "low": 2.0}
    j, _ = tap_mux.calibration_taps(specification, {"cap_pair": corners_with(pair, steps)})
    assert j == expected


def test_j_past_the_ladder_fails(specification, pair, monkeypatch):
    tops = {"nom": 100000.0, "high": 100.0, "low": 100.0}
    monkeypatch.setattr(settling, "column_loads", loads_with(tops))
    with pytest.raises(SizingError, match="past the ladder's last tap 127"):
        tap_mux.calibration_taps(specification, {"cap_pair": corners_with(pair, dict.fromkeys(tops, 2.0))})


def test_j_of_the_committed_pair(result):
    # The plan's figure: j = 4, so the V_L tree reaches tap 32.
    assert result["sizes"]["calibration_taps"]["value"] == 4
    assert result["sizes"]["calibration_tap"]["value"] == 32
    for figures in result["calibration"].values():
        assert 3 < figures["taps_needed"] <= 4


@pytest.mark.parametrize("field", ["step_min_pct", "c1_unit_weight_fF"])
def test_j_with_a_missing_figure_fails(specification, pair, field):
    changed = copy.deepcopy(pair)
    del changed["corners"]["nom"][field]
    with pytest.raises(SizingError, match=field):
        tap_mux.calibration_taps(specification, {"cap_pair": changed})


def test_zero_step_fails(specification, pair, monkeypatch):
    monkeypatch.setattr(settling, "column_loads", loads_with({"nom": 600.0, "high": 600.0, "low": 600.0}))
    with pytest.raises(SizingError, match="must be positive"):
        tap_mux.calibration_taps(specification, {"cap_pair": corners_with(pair, {"nom": 0.0, "high": 2.0,
                                                                                   "low": 2.0})})


# WIDTH GRID

def test_width_grid(specification):
    grid = tap_mux.widths(specification.tap_mux)
    assert grid[0] == 0.42 and grid[-1] == 6.0
    assert all(1.05 < b / a < 1.15 for a, b in zip(grid, grid[1:-1]))
    assert np.all(np.diff(grid) > 0)


def test_weak_ladder_fails_and_says_how_strong_it_must_be(specification, pair):
    with pytest.raises(SizingError, match=r"settle only with the ladder at 0\.\d\d of it") as caught:
        tap_mux.size(specification, sized=with_ladder(pair, specification, 30000.0))
    factor = float(caught.value.args[0].rsplit(" at ", 1)[1].split()[0])
    # The factor is printed to two decimals, so 3 % under it closes, and so does a stronger ladder yet.
    for scale in (factor * 0.97, factor * 0.9):
        result = tap_mux.size(specification, sized=with_ladder(pair, specification, 30000.0 * scale))
        assert result["worst_tau_ns"] <= settling.tau_max(specification) * 1e9
    with pytest.raises(SizingError):
        tap_mux.size(specification, sized=with_ladder(pair, specification, 30000.0 * (factor + 0.01)))


def test_string_capacitance_reaches_the_corner_models(specification, pair):
    sized = with_ladder(pair, specification, line_ff=2500.0)
    assert tap_mux.ladder_line(sized, "ss_cold") * 1e15 == pytest.approx(2500.0, abs=1e-9)
    assert tap_mux.ladder_line({"cap_pair": pair}, "ss_cold") == 0.0
    counts = tap_mux.circuit(specification)
    models, _, _ = tap_mux.corner_models(specification, sized, "sky130A", tap_mux.widths(specification.tap_mux),
                                         counts, 32)
    assert all(model.line * 1e15 == pytest.approx(2500.0, abs=1e-9) for model in models)


def test_string_capacitance_missing_fails(specification, pair):
    sized = with_ladder(pair, specification)
    del sized["ladder"]["corners"]["ss_hot"]["line_capacitance_fF"]
    with pytest.raises(SizingError, match="lacks 'line_capacitance_fF'"):
        tap_mux.size(specification, sized=sized)


# C_TOP WITH THE COMPARATOR

def with_comparator(pair, specification, tops):
    sized = with_ladder(pair, specification)
    sized["comparator"] = {"corners": {corner.name: {"c_top_fF": tops[corner.name]} for corner in specification.corners}}
    return sized


def test_calibration_counts_the_comparators_top_plate(pair, specification):
    # The hot and cold corners of a cap corner differ; the larger C_TOP moves a step the least.
    base = {corner.name: 600.0 for corner in specification.corners}
    for order in ((610.0, 640.0), (640.0, 610.0)):
        tops = dict(base, tt_cold=order[0], tt_hot=order[1])
        j, figures = tap_mux.calibration_taps(specification, with_comparator(pair, specification, tops))
        assert figures["nom"]["top_fF"] == pytest.approx(640.0, abs=1e-9)
        j_pair, pair_only = tap_mux.calibration_taps(specification, with_ladder(pair, specification))
        per_tap = pair_only["nom"]["move_lsb"] / j_pair * pair_only["nom"]["top_fF"] / 640.0
        assert figures["nom"]["move_lsb"] == pytest.approx(per_tap * j, abs=1e-9)


def test_calibration_refuses_a_comparator_without_its_top_plate(pair, specification):
    sized = with_ladder(pair, specification)
    sized["comparator"] = {"corners": {"tt_cold": {"input_fF": 20.0}}}
    with pytest.raises(SizingError, match="c_top_fF|tt_"):
        tap_mux.calibration_taps(specification, sized)
