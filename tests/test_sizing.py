import dataclasses
import itertools
import json
import math
import re
from pathlib import Path

import pytest

from jester_column import devices, parasitics, predict, sizing as sizing_package, spec
from jester_column.layout.cap_pair import CHAIN_GAP, chain_shapes
from jester_column.sizing import cap_pair as capacitors
from jester_column.sizing.cap_pair import (Choice, Correction, Drawn, SizingError, carry_reach_bounds,
                                           chain_parasitics, chain_surroundings, chain_weight, size_cap_pair, trim_bank)

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "column_sar.limits.toml"
INPUTS = ROOT / "spec" / "column_sar.inputs.toml"
NO_CAP_PAIR = ROOT / "tests" / "cases" / "spec" / "inputs_no_cap_pair.toml"
CORNERS = ("nom", "high", "low")
VIEWS = ("silicon", "deck")
DECK = ", as the deck extracts it"

# parameters_cap_nom, _high and _low: sw_cap_mim_ca in fF/um^2 and edge growth in um
KIT = {"nom": (2.0, 0.15), "high": (2.23, 0.245), "low": (1.78, 0.055)}
MISMATCH = 4.7e-3  # um, models_global sw_mm_cmim
MET3_AREA = 12.37  # aF/um^2, sky130A.tech defaultareacap of metal3
MET3_EDGE = 40.99  # aF/um, its defaultperimeter
NO_TRIM = "no trim of up to"
STILL_DIFFER = "the sizing and the pair drawn for it still differ after"

# Inputs where the first pair drawn, two bits of six 1.65 um units, misleads the search
MISLED = {"trim_coverage_sigma": 3, "trim_reach_below_max": 0.06, "trim_step_min": 0.01, "trim_step_max": 0.015}
# and the same with room for two bits
ROOMY = {"trim_coverage_sigma": 3, "trim_reach_below_max": 0.0625, "trim_step_min": 0.01, "trim_step_max": 0.016}
# A narrow band that two bits cannot hold
NARROW = {"trim_step_min": 0.008, "trim_step_max": 0.012}


@pytest.fixture(scope="module")
def specification():
    return spec.load(LIMITS, INPUTS)


@pytest.fixture(scope="module")
def mims():
    return {corner: devices.mim(corner=corner) for corner in CORNERS}


@pytest.fixture(scope="module")
def tech():
    return parasitics.coefficients()


@pytest.fixture(scope="module")
def rounds(specification, mims, tech):
    """The committed inputs sized once, with the choice of every search and every pair drawn."""
    choices, drawings = [], []
    search, draw = capacitors.search, capacitors.drawn_pair

    def searched(*arguments):
        choices.append(search(*arguments))
        return choices[-1]

    def drawn(*arguments):
        drawings.append(draw(*arguments))
        return drawings[-1]

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(capacitors, "search", searched)
        patch.setattr(capacitors, "drawn_pair", drawn)
        result = size_cap_pair(specification, mims, tech)
    return {"result": result, "choices": choices, "drawings": drawings}


@pytest.fixture(scope="module")
def result(rounds):
    return rounds["result"]


@pytest.fixture(scope="module")
def choice(rounds):
    """The search's last choice, on the corrections of the pair drawn for it."""
    return rounds["choices"][-1]


@pytest.fixture(scope="module")
def first_choice(rounds):
    """The search's choice on the model alone."""
    return rounds["choices"][0]


@pytest.fixture(scope="module")
def drawn(specification, mims, tech, result):
    """The pair drawn for the sized candidate, drawn apart from the sizing."""
    return capacitors.drawn_pair(candidate(specification, result), mims, tech)


@pytest.fixture(scope="module")
def cases(mims, tech, result, choice, drawn):
    return capacitors.corrections(drawn, mims, tech, choice, value(result, "c2_fixed_length_um"))


@pytest.fixture(scope="module")
def swapped_result(specification, mims, tech):
    return size_cap_pair(specification, swapped(mims), tech)


def pair(specification, **changes):
    return dataclasses.replace(specification, cap_pair=dataclasses.replace(specification.cap_pair, **changes))


def converter(specification, **changes):
    return dataclasses.replace(specification, converter=dataclasses.replace(specification.converter, **changes))


def column(specification, **changes):
    return dataclasses.replace(specification, column=dataclasses.replace(specification.column, **changes))


def constraint(result, start, view="silicon"):
    found = [item for item in result["constraints"]
             if item.name.startswith(start) and item.name.endswith(DECK) == (view == "deck")]
    assert len(found) == 1, f"no single constraint named {start!r} in the {view} view"
    return found[0]


def views(result):
    return {"silicon": result["corners"], "deck": result["deck_corners"]}


def other(view):
    return "deck" if view == "silicon" else "silicon"


def value(result, name):
    return result["sizes"][name].value


def side(result):
    return value(result, "unit_side_um")


def slew(result):
    return constraint(result, "sampling slew").figure


def c0_fF(corner, unit):
    density, growth = KIT[corner]
    return density * (unit + growth) ** 2


def margin_by_hand(unit, coverage=5.5, c1_units=8):
    return coverage * MISMATCH / (unit + 0.15) * math.sqrt(1 + 1 / c1_units)


def candidate(specification, result):
    return capacitors.candidate(specification.cap_pair, value(result, "trim_bits"), value(result, "trim_chain_units"),
                                value(result, "trim_unit_side_um"), side(result), value(result, "c2_fixed_length_um"))


def hold(monkeypatch, choice, drawn=None):
    """Keep the search's answer, and with drawn the pair drawn for it, so only the final checks see a change."""
    monkeypatch.setattr(capacitors, "search", lambda *arguments: choice)
    if drawn is not None:
        monkeypatch.setattr(capacitors, "drawn_pair", lambda *arguments: drawn)


def at_length(choice, mims, length):
    """The choice with its deficit range shrunk to the nominal deficit of a C2,fixed this long."""
    nominal = mims["nom"]
    deficit = 1 - nominal.capacitance(choice.side, length) / nominal.capacitance(choice.side, choice.side)
    return dataclasses.replace(choice, low=deficit, high=deficit)


def swapped_views(drawn):
    return {(corner, view): drawn[corner, other(view)] for corner, view in drawn}


def sized_or_refused(specification, mims, tech):
    try:
        return size_cap_pair(specification, mims, tech)
    except SizingError as error:
        return str(error)


def unmet(result):
    return [item.name for item in result["constraints"] if not item.met]


# COMMITTED INPUTS

def test_default_sizes_through_the_package(specification, result):
    sized = sizing_package.size(specification)["cap_pair"]
    assert sized["sizes"]["trim_bits"]["value"] == 2
    assert all(item["met"] for item in sized["constraints"])
    assert sized == json.loads(json.dumps(capacitors.as_json(result)))


def test_every_constraint_met(result):
    assert len(result["constraints"]) == 16
    for item in result["constraints"]:
        assert item.met, f"{item.name}: {item.figure} against {item.sense} {item.limit}"
        assert item.margin >= 0


def test_every_size_has_a_bound(result):
    assert set(result["sizes"]) == {"unit_side_um", "c0_fF", "c1_units", "c2_units", "c2_fixed_width_um",
                                    "c2_fixed_length_um", "trim_bits", "trim_chain_units", "trim_unit_side_um"}
    for name, size in result["sizes"].items():
        assert size.bound_by.strip(), name


def test_trim_bank(result):
    assert result["trim_bank"] == [{"bit": 0, "chains": 1, "steps": 1}, {"bit": 1, "chains": 2, "steps": 2}]
    assert trim_bank(3, chains_per_step=2) == [{"bit": 0, "chains": 2, "steps": 1}, {"bit": 1, "chains": 4, "steps": 2},
                                               {"bit": 2, "chains": 8, "steps": 4}]


def test_sides_on_their_grids_and_inside_their_inputs(specification, result):
    inputs = specification.cap_pair
    for name, pitch in (("unit_side_um", 0.01), ("c2_fixed_length_um", 0.01), ("trim_unit_side_um", 0.05)):
        assert round(value(result, name) / pitch, 6) == round(value(result, name) / pitch), name
    assert inputs.trim_unit_side_min <= value(result, "trim_unit_side_um") <= inputs.trim_unit_side_max
    assert value(result, "trim_unit_side_um") < side(result) <= inputs.unit_side_max
    assert value(result, "c2_fixed_length_um") < side(result)
    units = value(result, "trim_chain_units")
    assert units % 2 == 0 and 2 <= units <= inputs.trim_chain_max


# ROUNDS OF SIZING AND DRAWING

def test_sizing_settles_when_the_search_repeats(rounds, result):
    choices, drawings = rounds["choices"], rounds["drawings"]
    assert 2 <= len(choices) <= capacitors.ROUNDS
    assert len(drawings) == len(choices) - 1
    assert choices[-1].key == choices[-2].key
    assert choices[-1].key == (value(result, "trim_bits"), value(result, "trim_chain_units"),
                               value(result, "trim_unit_side_um"), side(result))


def test_first_choice_is_the_model_alone(specification, mims, tech, first_choice):
    assert capacitors.search(specification, mims, tech) == first_choice


def test_sizing_reports_the_pair_it_drew_last(rounds, drawn):
    assert rounds["drawings"][-1] == drawn


def test_search_chooses_again_what_was_drawn(specification, mims, tech, choice, cases):
    assert capacitors.search(specification, mims, tech, cases) == choice


def test_search_takes_the_narrower_view_in_either_order(specification, mims, tech, choice, cases):
    flipped = {(corner, view): cases[corner, other(view)] for corner, view in cases}
    assert capacitors.search(specification, mims, tech, flipped) == choice
    for view in VIEWS:
        alone = {(corner, view): cases[corner, view] for corner in CORNERS}
        assert capacitors.search(specification, mims, tech, alone).window >= choice.window, view


def test_chain_already_drawn_keeps_its_own_corrections(specification, mims, tech, choice, cases):
    # Its own corrections put the chosen chain's least step far under the band, so another is chosen.
    spoiled = {key: dataclasses.replace(correction, least=0.1) for key, correction in cases.items()}
    again = capacitors.search(specification, mims, tech, cases, {choice.key[:3]: spoiled})
    assert again.key[:3] != choice.key[:3]
    assert capacitors.search(specification, mims, tech, spoiled, {choice.key[:3]: cases}).key[:3] == choice.key[:3]


def test_loose_search_widens_the_band_alone():
    for (corner, view), correction in capacitors._loose().items():
        assert (correction.mean, correction.least, correction.most, correction.offset) == (
            1.0, 1 + capacitors.LOOSE, 1 - capacitors.LOOSE, 0.0), (corner, view)


@pytest.mark.parametrize("refusals, expected", [(0, "a"), (1, "b"), (2, "c")])
def test_first_search_that_finds_a_choice_is_taken(monkeypatch, refusals, expected):
    tried = []

    def answer(spec, mims, tech, cases, known):
        tried.append(cases)
        if len(tried) <= refusals:
            raise SizingError(f"refused {cases}")
        return cases

    monkeypatch.setattr(capacitors, "search", answer)
    assert capacitors._first(None, None, None, ("a", "b", "c"), {}) == expected
    assert tried == ["a", "b", "c"][:refusals + 1]


def test_every_search_refused_gives_the_first_refusal(monkeypatch):
    def refuse(spec, mims, tech, cases, known):
        raise SizingError(f"refused {cases}")

    monkeypatch.setattr(capacitors, "search", refuse)
    with pytest.raises(SizingError, match="^refused a$"):
        capacitors._first(None, None, None, ("a", "b"), {})


@pytest.mark.parametrize("count", [8, 3])
def test_search_and_drawing_that_never_agree_refused(monkeypatch, specification, mims, tech, first_choice, choice,
                                                     drawn, cases, count):
    # Corrections that take turns with the model alone move the choice back and forth every round.
    assert first_choice != choice
    turns = itertools.cycle([cases, {key: Correction() for key in cases}])
    searched = []
    search = capacitors.search

    def counted(*arguments):
        searched.append(search(*arguments))
        return searched[-1]

    monkeypatch.setattr(capacitors, "ROUNDS", count)
    monkeypatch.setattr(capacitors, "search", counted)
    monkeypatch.setattr(capacitors, "drawn_pair", lambda *arguments: drawn)
    monkeypatch.setattr(capacitors, "corrections", lambda *arguments: next(turns))
    with pytest.raises(SizingError, match=rf"^{STILL_DIFFER} {count} rounds$"):
        size_cap_pair(specification, mims, tech)
    assert searched == ([first_choice, choice] * count)[:count + 1]


def test_choice_confirmed_in_the_last_round_sized(monkeypatch, specification, mims, tech, choice, drawn):
    monkeypatch.setattr(capacitors, "ROUNDS", 1)
    hold(monkeypatch, choice, drawn)
    sized = size_cap_pair(specification, mims, tech)
    assert value(sized, "unit_side_um") == choice.side


@pytest.mark.parametrize("error", [ValueError("port T1 labelled twice"),
                                   predict.PredictionError("the drawing has no MIM unit")])
def test_drawing_that_cannot_be_read_refused(monkeypatch, specification, mims, tech, error):
    def refuse(*arguments):
        raise error

    monkeypatch.setattr(capacitors, "drawn_pair", refuse)
    with pytest.raises(SizingError, match=rf"^the pair drawn for the sizing cannot be read: {re.escape(str(error))}$"):
        size_cap_pair(specification, mims, tech)


# DRAWN PAIR BY HAND

def test_two_bit_pair_by_hand():
    drawn = Drawn(unit=50.0, c2=48.0, bits=(1.0, 2.2))
    assert drawn.codes == 3
    assert [drawn.code(code) for code in range(4)] == pytest.approx([0.0, 1.0, 2.2, 3.2], rel=1e-12, abs=0)
    assert drawn.transitions == pytest.approx([0.02, 0.024, 0.02], rel=1e-12, abs=0)
    assert drawn.step == pytest.approx(3.2 / 3 / 50, rel=1e-12, abs=0)
    assert drawn.deficit == pytest.approx(0.04, rel=1e-12, abs=0)


def test_three_bit_pair_by_hand():
    # The carry into bit 2 is the widest step and the carries into bit 1 the narrowest.
    drawn = Drawn(unit=40.0, c2=39.0, bits=(1.0, 1.9, 4.1))
    assert drawn.codes == 7
    assert [drawn.code(code) for code in range(8)] == pytest.approx([0.0, 1.0, 1.9, 2.9, 4.1, 5.1, 6.0, 7.0],
                                                                    rel=1e-12, abs=0)
    assert drawn.transitions == pytest.approx([1.0 / 40, 0.9 / 40, 1.0 / 40, 1.2 / 40, 1.0 / 40, 0.9 / 40, 1.0 / 40],
                                              rel=1e-12, abs=0)
    assert drawn.step == pytest.approx(0.025, rel=1e-12, abs=0)
    assert drawn.deficit == pytest.approx(0.025, rel=1e-12, abs=0)


CHOSEN = Choice(bits=2, chain_units=4, trim_side=1.75, side=5.49, window=0.0, low=0.0, high=0.0, margin_sigma=0.0)
CHOSEN_LENGTH = 5.28


def as_modelled(mims, tech, first=1.0, second=2.0, unit=1.0, c2_less=0.0):
    """Each corner and view of a pair drawn as the search models it, in fF, its weights scaled as given."""
    couplings = chain_parasitics(CHOSEN.trim_side, CHOSEN.chain_units, tech)
    found = {}
    for corner, mim in mims.items():
        chain = 1e15 * chain_weight(mim, CHOSEN.trim_side, CHOSEN.chain_units, couplings)
        c0 = 1e15 * mim.capacitance(CHOSEN.side, CHOSEN.side)
        c2 = 1e15 * mim.capacitance(CHOSEN.side, CHOSEN_LENGTH) - c2_less
        for view in VIEWS:
            found[corner, view] = Drawn(unit=unit * c0, c2=c2, bits=(first * chain, second * chain))
    return found


def test_corrections_of_a_pair_drawn_as_modelled(mims, tech):
    found = capacitors.corrections(as_modelled(mims, tech), mims, tech, CHOSEN, CHOSEN_LENGTH)
    assert set(found) == {(corner, view) for corner in CORNERS for view in VIEWS}
    for key, correction in found.items():
        assert (correction.mean, correction.least, correction.most) == pytest.approx((1, 1, 1), rel=1e-12, abs=0), key
        assert correction.offset == pytest.approx(0, abs=1e-12), key


@pytest.mark.parametrize("first, least, most", [(0.9, 0.9, 1.1), (1.1, 0.9, 1.1)])
@pytest.mark.parametrize("unit", [1.0, 1.02])
def test_corrections_by_hand(mims, tech, first, least, most, unit):
    # Bit 1 at twice the model's chain with bit 0 off by 10 % makes steps of 0.9, 1.1, 0.9 or 1.1, 0.9, 1.1.
    drawn = as_modelled(mims, tech, first=first, unit=unit, c2_less=0.5)
    found = capacitors.corrections(drawn, mims, tech, CHOSEN, CHOSEN_LENGTH)
    for (corner, view), correction in found.items():
        density, growth = KIT[corner]
        c0 = c0_fF(corner, CHOSEN.side)
        c2_fixed = density * (CHOSEN.side + growth) * (CHOSEN_LENGTH + growth)
        offset = c2_fixed / c0 - (c2_fixed - 0.5) / (unit * c0)
        assert correction.mean == pytest.approx((first + 2) / 3 / unit, rel=1e-9, abs=0)
        assert correction.least == pytest.approx(least / unit, rel=1e-9, abs=0)
        assert correction.most == pytest.approx(most / unit, rel=1e-9, abs=0)
        assert correction.offset == pytest.approx(offset, rel=1e-9, abs=0)


@pytest.mark.parametrize("first, least, most", [(2.3, 2.1, 2.3), (2.1, 2.1, 2.3)])
def test_least_and_greatest_step_whichever_codes_hold_them(monkeypatch, specification, mims, tech, choice, first,
                                                            least, most):
    # Bit 0 at 2.3 fF leaves the narrowest step at the carry into bit 1, at 2.1 fF the widest.
    made = Drawn(unit=100.0, c2=96.65, bits=(first, 4.4))
    hold(monkeypatch, choice, {(corner, view): made for corner in CORNERS for view in VIEWS})
    sized = size_cap_pair(specification, mims, tech)
    for view in VIEWS:
        for corner, figures in views(sized)[view].items():
            assert (figures["step_min_pct"], figures["step_max_pct"]) == pytest.approx((least, most), rel=1e-9,
                                                                                      abs=0), (view, corner)
        assert constraint(sized, "trim step at the smallest", view).figure == pytest.approx(least / 100, rel=1e-9,
                                                                                            abs=0)
        assert constraint(sized, "trim step at the largest", view).figure == pytest.approx(most / 100, rel=1e-9,
                                                                                           abs=0)


def test_correction_defaults_to_the_model():
    assert dataclasses.astuple(Correction()) == (1.0, 1.0, 1.0, 0.0)


# HAND CALCULATIONS

@pytest.mark.parametrize("c1_units, carry_weight, dnl, below, above", [
    (8, 7, 0.5, 1 / 16, 2.5 / 56),         # 6.25 % and 4.464 %
    (8, 7, 0.4, 0.6 / 8, (1 - 3.6 / 7) / 8),
    (6, 7, 0.5, (1 - 2.5 / 7) / 6, 0.5 / 6),
    (8, 15, 0.5, (1 - 3.5 / 15) / 8, (1 - 4.5 / 15) / 8),
])
def test_carry_reach_bounds_by_hand(c1_units, carry_weight, dnl, below, above):
    found = carry_reach_bounds(c1_units, carry_weight, dnl)
    assert found == pytest.approx((below, above), rel=1e-12, abs=0)


def test_carry_reach_bounds_of_the_converter():
    below, above = carry_reach_bounds(8, 7, 0.5)
    assert (f"{below:.3%}", f"{above:.3%}") == ("6.250%", "4.464%")


@pytest.mark.parametrize("units", [2, 4, 6])
def test_bare_chain_is_a_unit_over_its_length(mims, units):
    unit = c0_fF("nom", 1.0)
    assert 1e15 * chain_weight(mims["nom"], 1.0, units, {}) == pytest.approx(unit / units, rel=1e-12, abs=0)


@pytest.mark.parametrize("key", [("m1", parasitics.SUBSTRATE), (parasitics.SUBSTRATE, "m1")])
@pytest.mark.parametrize("shunt", [0.3, 0.9])
def test_shunt_on_the_middle_by_hand(mims, key, shunt):
    unit = c0_fF("nom", 1.0)
    weight = 1e15 * chain_weight(mims["nom"], 1.0, 2, {key: shunt})
    assert weight == pytest.approx(unit ** 2 / (2 * unit + shunt), rel=1e-12, abs=0)


@pytest.mark.parametrize("key", [("bit", "top"), ("top", "bit")])
def test_bit_to_top_coupling_adds_to_the_weight(mims, key):
    unit = c0_fF("nom", 1.0)
    weight = 1e15 * chain_weight(mims["nom"], 1.0, 2, {key: 0.05, ("m1", parasitics.SUBSTRATE): 0.4})
    assert weight == pytest.approx(unit ** 2 / (2 * unit + 0.4) + 0.05, rel=1e-12, abs=0)


def test_chain_lies_under_the_shield_and_its_gaps():
    trim = 1.65
    shapes = chain_surroundings(trim, 2)
    assert shapes[:-1] == chain_shapes(trim, 2)
    layer, net, x0, y0, x1, y1 = shapes[-1]
    plate = trim / 2 + 0.14
    assert (layer, net) == ("metal5", "shield")
    assert (x0, x1) == (pytest.approx(-plate - CHAIN_GAP, abs=1e-9), pytest.approx(plate + CHAIN_GAP, abs=1e-9))
    assert (y0, y1) == (min(shape[3] for shape in shapes[:-1]), max(shape[5] for shape in shapes[:-1]))


def test_chain_parasitics_take_every_other_net_as_ground(monkeypatch, tech):
    # The first trim side of this test, so that no other test's estimate is cached for it
    made_up = {("left", "m1"): 0.1, ("m1", "shield"): 0.2, ("m1", parasitics.SUBSTRATE): 0.3,
               ("left", "shield"): 5.0, ("bit", "m1"): 0.05, ("m1", "top"): 0.0}
    monkeypatch.setattr(parasitics, "silicon", lambda shapes, tech: made_up)
    couplings = chain_parasitics(1.234, 2, tech)
    assert couplings == {("m1", parasitics.SUBSTRATE): pytest.approx(0.6, rel=1e-12, abs=0), ("bit", "m1"): 0.05}


def test_chain_parasitics_of_the_kit_shunt_the_inner_node(mims, tech):
    trim = 1.65
    couplings = chain_parasitics(trim, 2, tech)
    assert set(couplings) <= {("m1", parasitics.SUBSTRATE), ("bit", "m1"), ("m1", "top"), ("bit", "top"),
                              ("bit", parasitics.SUBSTRATE), ("top", parasitics.SUBSTRATE)}
    # met3 plate of the middle node alone to substrate, as a floor
    width = trim + 2 * 0.14
    height = 2 * trim + 0.9 + 2 * 0.14
    floor = (MET3_AREA * width * height) / 1000
    assert couplings["m1", parasitics.SUBSTRATE] > floor
    unit = c0_fF("nom", trim)
    shunt = couplings["m1", parasitics.SUBSTRATE] + couplings.get(("bit", "m1"), 0) + couplings.get(("m1", "top"), 0)
    weight = 1e15 * chain_weight(mims["nom"], trim, 2, couplings)
    assert weight < unit / 2
    assert weight == pytest.approx((unit + couplings.get(("bit", "m1"), 0)) * (unit + couplings.get(("m1", "top"), 0))
                                   / (2 * unit + shunt) + couplings.get(("bit", "top"), 0), rel=1e-9, abs=0)


def test_c0_by_hand(result):
    assert value(result, "c0_fF") == pytest.approx(c0_fF("nom", side(result)), rel=1e-12, abs=0)


def test_slew_by_hand(result):
    expected = (1e-12 + 8e-15 * c0_fF("high", side(result))) * 2.5 / 5e-6
    assert slew(result) == pytest.approx(expected, rel=1e-9, abs=0)


def test_ktc_by_hand(result):
    noise = math.sqrt(1.380649e-23 * (85 + 273.15) / (9e-15 * c0_fF("low", side(result))))
    assert constraint(result, "kT/C").figure == pytest.approx(noise, rel=1e-9, abs=0)


def test_ratio_sigma_by_hand(result):
    sigma = MISMATCH / (side(result) + 0.15) * math.sqrt(1 / 1 + 1 / 8)
    assert constraint(result, "sigma of 8 C2").figure == pytest.approx(sigma, rel=1e-9, abs=0)


@pytest.mark.parametrize("corner", CORNERS)
def test_drawn_pair_close_to_the_kit_by_hand(result, drawn, corner):
    # Routing only adds to the kit's plates, and the deck's extraction-only term adds again.
    unit, length = side(result), value(result, "c2_fixed_length_um")
    density, growth = KIT[corner]
    c0 = c0_fF(corner, unit)
    c2_fixed = density * (unit + growth) * (length + growth)
    silicon, deck = drawn[corner, "silicon"], drawn[corner, "deck"]
    assert c0 < silicon.unit < deck.unit < 1.03 * c0
    assert c2_fixed < silicon.c2 < deck.c2 < 1.03 * c2_fixed
    assert silicon.unit == pytest.approx(c0, rel=0.005, abs=0)
    assert silicon.c2 == pytest.approx(c2_fixed, rel=0.005, abs=0)


@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("corner", CORNERS)
def test_figures_from_the_drawn_pair_by_hand(result, drawn, corner, view):
    pair = drawn[corner, view]
    first, second = pair.bits
    steps = [first / pair.unit, (second - first) / pair.unit, first / pair.unit]
    step = (first + second) / 3 / pair.unit
    below = 1 - pair.c2 / pair.unit
    above = 3 * step - below
    margin = margin_by_hand(side(result))
    figures = views(result)[view][corner]
    assert figures["c0_fF"] == pytest.approx(c0_fF(corner, side(result)), rel=1e-12, abs=0)
    assert figures["c1_unit_weight_fF"] == pytest.approx(pair.unit, rel=1e-12, abs=0)
    assert figures["c2_fixed_weight_fF"] == pytest.approx(pair.c2, rel=1e-12, abs=0)
    assert figures["bit_weights_fF"] == pytest.approx([first, second], rel=1e-12, abs=0)
    assert figures["step_pct"] == pytest.approx(100 * step, rel=1e-9, abs=0)
    assert figures["step_min_pct"] == pytest.approx(100 * min(steps), rel=1e-9, abs=0)
    assert figures["step_max_pct"] == pytest.approx(100 * max(steps), rel=1e-9, abs=0)
    assert figures["reach_below_pct"] == pytest.approx(100 * below, rel=1e-9, abs=0)
    assert figures["reach_above_pct"] == pytest.approx(100 * above, rel=1e-9, abs=0)
    assert figures["nominal_code"] == pytest.approx(below / step, rel=1e-9, abs=0)
    assert figures["spare_below_steps"] == pytest.approx((below - margin) / step, rel=1e-9, abs=0)
    assert figures["spare_above_steps"] == pytest.approx((above - margin) / step, rel=1e-9, abs=0)


TRIM_FIGURES = [
    ("trim step at the smallest", "step_min_pct", min), ("trim step at the largest", "step_max_pct", max),
    ("steps spare below", "spare_below_steps", min), ("steps spare above", "spare_above_steps", min),
    ("reach below nominal", "reach_below_pct", max), ("reach above nominal", "reach_above_pct", max),
]


@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("start, key, worst", TRIM_FIGURES)
def test_constraint_takes_the_worst_corner(result, start, key, worst, view):
    figures = [corner[key] for corner in views(result)[view].values()]
    assert max(figures) > min(figures) * 1.01
    scale = 100 if key.endswith("_pct") else 1
    assert constraint(result, start, view).figure * scale == pytest.approx(worst(figures), rel=1e-12, abs=0)


# CARRY BOUNDS ON THE REACH

def test_reach_below_past_the_carries_refused(specification, mims, tech):
    with pytest.raises(SizingError, match=r"^trim reach below 6\.26% would trim away a C1 drawn as 7 C0; "
                                          r"the carries allow 6\.250%$"):
        size_cap_pair(pair(specification, trim_reach_below_max=0.0626), mims, tech)


def test_reach_below_at_the_carries_bound_sized(specification, mims, tech):
    sized = size_cap_pair(pair(specification, trim_reach_below_max=0.0625), mims, tech)
    for view, figures in views(sized).items():
        assert all(corner["reach_below_pct"] <= 6.25 for corner in figures.values()), view


def test_reach_above_past_the_carries_refused(specification, mims, tech):
    with pytest.raises(SizingError, match=r"^trim reach above 4\.46% would trim away a C1 drawn as 9 C0; "
                                          r"the carries allow 4\.464%$"):
        size_cap_pair(pair(specification, trim_reach_above_max=0.04465), mims, tech)


def test_reach_above_just_under_the_carries_bound_sized(specification, mims, tech):
    sized = size_cap_pair(pair(specification, trim_reach_above_max=0.04464), mims, tech)
    for view, figures in views(sized).items():
        assert all(corner["reach_above_pct"] <= 4.464 for corner in figures.values()), view


def test_carries_bound_follows_the_dnl_limit(specification, mims, tech):
    # Under a looser DNL limit a smaller trim already hides a C1 drawn one unit long, so 0.6 LSB allows 2.857 %.
    rows = tuple(dataclasses.replace(row, max=0.6) if row.name == "dnl_carries" else row
                 for row in specification.rows)
    with pytest.raises(SizingError, match=r"^trim reach above 4\.46% .* the carries allow 2\.857%$"):
        size_cap_pair(dataclasses.replace(specification, rows=rows), mims, tech)


def test_carries_bound_follows_the_carry_weight(specification, mims, tech):
    # Eight ladder bits of ten leave a carry weight of 3, under which no reach keeps a 7 C0 fault visible.
    with pytest.raises(SizingError, match=r"^trim reach below 4\.00% would trim away a C1 drawn as 7 C0; "
                                          r"the carries allow -2\.083%$"):
        size_cap_pair(converter(specification, ladder_bits=8), mims, tech)
    wider = converter(pair(specification, trim_reach_above_max=0.05), ladder_bits=6)
    assert not str(sized_or_refused(wider, mims, tech)).startswith("trim reach")


def test_missing_dnl_carries_row_refused(specification, mims, tech):
    rows = tuple(row for row in specification.rows if row.name != "dnl_carries")
    with pytest.raises(spec.SpecError, match=r"spec\.dnl_carries: missing row$"):
        size_cap_pair(dataclasses.replace(specification, rows=rows), mims, tech)


# SEARCH

def test_band_no_chain_fits_refused(specification, mims, tech, result):
    # Over the cap corners and codes the step spreads by far more than 4 %, so a 2.5 to 2.6 % band holds no chain.
    largest = max(constraint(result, "trim step at the largest", view).figure for view in VIEWS)
    smallest = min(constraint(result, "trim step at the smallest", view).figure for view in VIEWS)
    assert largest / smallest > 1.04
    with pytest.raises(SizingError, match=rf"^{NO_TRIM} 4 bits keeps a step spare on each side within a reach of "
                                          r"4\.00% below and 4\.46% above at every cap corner$"):
        size_cap_pair(pair(specification, trim_step_min=0.025, trim_step_max=0.026), mims, tech)


def test_one_trim_bit_refused(specification, mims, tech):
    # One bit has codes 0 and 1 only, so no deficit keeps a step spare on both sides.
    with pytest.raises(SizingError, match=rf"^{NO_TRIM} 1 bits keeps a step spare on each side"):
        size_cap_pair(pair(specification, trim_bits_max=1), mims, tech)


@pytest.mark.parametrize("least, most", [(1.96, 1.99), (2.0, 1.95), (9.0, 2.0)])
def test_trim_side_range_without_a_side_refused(specification, mims, tech, least, most):
    with pytest.raises(SizingError, match=rf"^{NO_TRIM} 4 bits"):
        size_cap_pair(pair(specification, trim_unit_side_min=least, trim_unit_side_max=most), mims, tech)


def test_coverage_no_chain_keeps_refused(specification, mims, tech):
    with pytest.raises(SizingError, match=rf"^{NO_TRIM} 4 bits"):
        size_cap_pair(pair(specification, trim_coverage_sigma=10), mims, tech)


@pytest.mark.parametrize("changes", [
    {"trim_chain_max": 2},
    {"trim_chain_max": 3},
    {"trim_step_min": 0.012, "trim_step_max": 0.018},
    NARROW,
    {"trim_coverage_sigma": 7},
    {"trim_reach_below_max": 0.035},
    {"trim_reach_above_max": 0.04},
    {"trim_chain_max": 4, "trim_reach_above_max": 0.04},
    {"trim_unit_side_min": 1.66},
    {"trim_unit_side_max": 1.63},
    {"unit_side_max": 5.475},
])
def test_search_never_hands_on_what_the_checks_refuse(specification, mims, tech, changes):
    found = sized_or_refused(pair(specification, **changes), mims, tech)
    if isinstance(found, str):
        assert found.startswith(NO_TRIM), found
    else:
        assert unmet(found) == []


# FEWEST BITS

@pytest.mark.parametrize("most", [2, 3, 4])
def test_two_bits_chosen_where_two_fit(specification, mims, tech, result, most):
    sized = size_cap_pair(pair(specification, trim_bits_max=most), mims, tech)
    assert capacitors.as_json(sized) == capacitors.as_json(result)
    assert value(sized, "trim_bits") == 2


def three_bits(mims):
    """Three bits of six 1.7 um units on a 5.53 um unit with C2,fixed 5.21 um long, covering 3 sigma."""
    side = 5.53
    held = Choice(bits=3, chain_units=6, trim_side=1.7, side=side, window=0.0, low=0.0, high=0.0,
                  margin_sigma=3 * mims["nom"].sigma(side, side) * math.sqrt(1 + 1 / 8))
    return at_length(held, mims, 5.21)


@pytest.mark.parametrize("changes", [MISLED, ROOMY])
def test_three_bits_meet_the_wide_band_inputs(monkeypatch, specification, mims, tech, changes):
    hold(monkeypatch, three_bits(mims))
    sized = size_cap_pair(pair(specification, **changes), mims, tech)
    assert (value(sized, "trim_bits"), value(sized, "c2_fixed_length_um")) == (3, 5.21)
    assert unmet(sized) == []


def test_two_bits_chosen_where_three_fit_as_well(specification, mims, tech):
    sized = size_cap_pair(pair(specification, **ROOMY), mims, tech)
    assert value(sized, "trim_bits") == 2
    assert len(sized["trim_bank"]) == 2
    assert unmet(sized) == []


def test_inputs_that_three_bits_meet_sized(specification, mims, tech):
    sized = size_cap_pair(pair(specification, **MISLED), mims, tech)
    assert value(sized, "trim_bits") <= 3
    assert unmet(sized) == []


def test_two_bits_refused_where_they_do_not_fit(specification, mims, tech):
    with pytest.raises(SizingError, match=rf"^{NO_TRIM} 2 bits keeps a step spare on each side within a reach of "
                                          r"4\.00% below and 4\.46% above at every cap corner$"):
        size_cap_pair(pair(specification, trim_bits_max=2, **NARROW), mims, tech)


def test_three_bits_fit_the_narrow_band_on_a_1_1_um_trim_unit(specification, mims, tech):
    sized = size_cap_pair(pair(specification, trim_unit_side_min=1.1, trim_unit_side_max=1.1, **NARROW), mims, tech)
    assert (value(sized, "trim_bits"), value(sized, "trim_chain_units"), value(sized, "trim_unit_side_um")) == (
        3, 4, 1.1)
    assert unmet(sized) == []


def test_three_bits_where_two_do_not_fit(specification, mims, tech):
    sized = size_cap_pair(pair(specification, **NARROW), mims, tech)
    assert value(sized, "trim_bits") == 3
    assert len(sized["trim_bank"]) == 3
    for view, figures in views(sized).items():
        for corner, figure in figures.items():
            assert figure["spare_below_steps"] >= 1 and figure["spare_above_steps"] >= 1, (view, corner)
            assert figure["reach_below_pct"] + figure["reach_above_pct"] == pytest.approx(
                7 * figure["step_pct"], rel=1e-9, abs=0)


@pytest.mark.parametrize("trim", [1.5, 1.6, 1.7, 1.8, 2.0])
def test_no_single_trim_side_gives_a_wider_window(specification, mims, tech, choice, cases, trim):
    try:
        alone = capacitors.search(pair(specification, trim_unit_side_min=trim, trim_unit_side_max=trim), mims, tech,
                                  cases)
    except SizingError as error:
        assert str(error).startswith(NO_TRIM)
        return
    assert alone.trim_side == trim
    assert alone.bits > choice.bits or alone.window <= choice.window


def test_window_positive_and_deficit_in_its_middle(result, mims):
    low, high = result["deficit_range"]
    assert 0 < low < high
    assert result["deficit"] == pytest.approx((low + high) / 2, rel=1e-12, abs=0)
    nominal = mims["nom"]
    unit, length = side(result), value(result, "c2_fixed_length_um")
    drawn = 1 - nominal.capacitance(unit, length) / nominal.capacitance(unit, unit)
    assert low <= drawn <= high


@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("corner", CORNERS)
def test_every_corner_keeps_a_spare_step_and_its_reach(specification, result, corner, view):
    figures = views(result)[view][corner]
    assert figures["spare_below_steps"] >= 1
    assert figures["spare_above_steps"] >= 1
    assert 0 < figures["reach_below_pct"] <= 100 * specification.cap_pair.trim_reach_below_max
    assert 0 < figures["reach_above_pct"] <= 100 * specification.cap_pair.trim_reach_above_max
    assert figures["reach_below_pct"] + figures["reach_above_pct"] == pytest.approx(3 * figures["step_pct"],
                                                                                    rel=1e-9, abs=0)
    assert 2 <= figures["step_min_pct"] <= figures["step_pct"] <= figures["step_max_pct"] <= 3


# CONSTRAINTS WITH THE SEARCH'S CHOICE AND ITS DRAWING HELD

def test_slew_past_by_vref_refused(monkeypatch, specification, mims, tech, result, choice, drawn):
    hold(monkeypatch, choice, drawn)
    edge = specification.converter.vref * specification.column.sampling_window / slew(result)
    with pytest.raises(SizingError, match=r"^sampling slew \(1 pF \+ C1\) x Vref / Ib at the largest C0: 8\.008e-07 "
                                          r"against max 8e-07 s$"):
        size_cap_pair(converter(specification, vref=edge * 1.001), mims, tech)
    inside = size_cap_pair(converter(specification, vref=edge * 0.999), mims, tech)
    assert constraint(inside, "sampling slew").figure == pytest.approx(0.999 * 8e-7, rel=1e-9, abs=0)


def test_slew_past_by_pixel_bias_refused(monkeypatch, specification, mims, tech, result, choice, drawn):
    hold(monkeypatch, choice, drawn)
    edge = specification.column.pixel_bias_current * slew(result) / 8e-7
    with pytest.raises(SizingError, match=r"^sampling slew .* at the largest C0: 8\.008e-07 against max 8e-07 s$"):
        size_cap_pair(column(specification, pixel_bias_current=edge / 1.001), mims, tech)
    size_cap_pair(column(specification, pixel_bias_current=edge / 0.999), mims, tech)


def test_unit_side_past_refused(monkeypatch, specification, mims, tech, result, choice, drawn):
    hold(monkeypatch, choice, drawn)
    assert side(result) == 5.49
    with pytest.raises(SizingError, match=r"^unit side: 5\.49 against max 5\.48 um$"):
        size_cap_pair(pair(specification, unit_side_max=side(result) - 0.01), mims, tech)
    size_cap_pair(pair(specification, unit_side_max=side(result)), mims, tech)


TRIM_LIMITS = [
    ("trim_step_min", "trim step at the smallest corner"), ("trim_step_max", "trim step at the largest corner"),
    ("trim_reach_below_max", "reach below nominal"), ("trim_reach_above_max", "reach above nominal"),
]


def worse_view_held(monkeypatch, choice, drawn, figures, sense, view):
    """Hold the drawing so that view is the worse of the two, and return the figures as held."""
    better = max if sense == "min" else min
    if better(figures[view], figures[other(view)]) == figures[view]:
        drawn = swapped_views(drawn)
        figures = {name: figures[other(name)] for name in VIEWS}
    hold(monkeypatch, choice, drawn)
    return figures


@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("key, start", TRIM_LIMITS)
def test_trim_limit_just_past_trips_its_view_alone(monkeypatch, specification, mims, tech, result, choice, drawn,
                                                    key, start, view):
    sense = constraint(result, start).sense
    figures = {name: constraint(result, start, name).figure for name in VIEWS}
    assert figures["silicon"] != figures["deck"]
    figures = worse_view_held(monkeypatch, choice, drawn, figures, sense, view)
    limit = math.nextafter(figures[view], math.inf if sense == "min" else -math.inf)
    suffix = DECK if view == "deck" else ""
    with pytest.raises(SizingError) as caught:
        size_cap_pair(pair(specification, **{key: limit}), mims, tech)
    assert str(caught.value) == f"{start}{suffix}: {figures[view]:.4g} against {sense} {limit:.4g} of C0"
    sized = size_cap_pair(pair(specification, **{key: figures[view]}), mims, tech)
    assert constraint(sized, start, view).margin == 0
    assert constraint(sized, start, other(view)).margin > 0


def made_up(where, spare, margin):
    """A pair of 100 fF units and a 2.2 % step whose deficit leaves spare steps below or above at every corner."""
    step = 0.022
    deficit = spare * step + margin if where == "below" else (3 - spare) * step - margin
    return Drawn(unit=100.0, c2=100.0 * (1 - deficit), bits=(2.2, 4.4))


@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("where", ["below", "above"])
def test_spare_just_short_trips_its_view_alone(monkeypatch, specification, mims, tech, choice, drawn, where, view):
    # The made-up pair keeps its step and reach inside their limits, so only the spare steps fall short.
    def given(spare):
        made = made_up(where, spare, choice.margin_sigma)
        return {(corner, name): made if name == view else drawn[corner, name] for corner, name in drawn}

    suffix = DECK if view == "deck" else ""
    hold(monkeypatch, choice, given(0.999))
    with pytest.raises(SizingError) as caught:
        size_cap_pair(specification, mims, tech)
    assert str(caught.value) == (f"steps spare {where} with 5.5 sigma of ratio mismatch{suffix}: 0.999 "
                                 "against min 1 steps")

    hold(monkeypatch, choice, given(1.001))
    sized = size_cap_pair(specification, mims, tech)
    assert constraint(sized, f"steps spare {where}", view).figure == pytest.approx(1.001, rel=1e-9, abs=0)
    assert constraint(sized, f"steps spare {where}", other(view)).figure > 1.001


@pytest.mark.parametrize("lengthen, where, figure, inside", [
    (0.03, "below", r"0\.98\d+", 0.01),
    (-0.01, "above", r"0\.95\d+", 0.0),
])
def test_spare_step_past_refused(monkeypatch, specification, mims, tech, result, choice, lengthen, where, figure,
                                 inside):
    # Each 0.01 um of C2,fixed's length moves the worst corner by 0.07 to 0.09 steps; 0.02 um longer
    # trips the reach above first.
    length = value(result, "c2_fixed_length_um")
    hold(monkeypatch, at_length(choice, mims, length + lengthen))
    with pytest.raises(SizingError, match=rf"^steps spare {where} with 5\.5 sigma of ratio mismatch: "
                                          rf"{figure} against min 1 steps$"):
        size_cap_pair(specification, mims, tech)
    hold(monkeypatch, at_length(choice, mims, length + inside))
    sized = size_cap_pair(specification, mims, tech)
    assert value(sized, "c2_fixed_length_um") == pytest.approx(length + inside, rel=1e-9, abs=0)


def test_ktc_limit(monkeypatch, specification, mims, tech, result, choice, drawn):
    hold(monkeypatch, choice, drawn)
    noise = constraint(result, "kT/C").figure
    with pytest.raises(SizingError) as caught:
        size_cap_pair(pair(specification, ktc_noise_max=noise * 0.999), mims, tech)
    assert str(caught.value) == (f"kT/C on the top plate at the smallest C0, hottest corner: {noise:.4g} "
                                 f"against max {noise * 0.999:.4g} V rms")
    size_cap_pair(pair(specification, ktc_noise_max=noise * 1.001), mims, tech)


def test_ratio_sigma_limit(monkeypatch, specification, mims, tech, result, choice, drawn):
    hold(monkeypatch, choice, drawn)
    sigma = constraint(result, "sigma of 8 C2").figure
    with pytest.raises(SizingError) as caught:
        size_cap_pair(pair(specification, ratio_sigma_max=sigma * 0.999), mims, tech)
    assert str(caught.value) == f"sigma of 8 C2 / C1 before trim: {sigma:.4g} against max {sigma * 0.999:.4g} "
    size_cap_pair(pair(specification, ratio_sigma_max=sigma * 1.001), mims, tech)


# CONSTRAINTS THROUGH THE SEARCH

def test_slew_edge_by_vref_moves_the_unit_side(specification, mims, tech, result):
    edge = specification.converter.vref * specification.column.sampling_window / slew(result)
    past = size_cap_pair(converter(specification, vref=edge * 1.001), mims, tech)
    assert side(past) < side(result)
    assert constraint(past, "sampling slew").met
    assert side(size_cap_pair(converter(specification, vref=edge * 0.999), mims, tech)) == side(result)


def test_slew_edge_by_pixel_bias_moves_the_unit_side(specification, mims, tech, result):
    edge = specification.column.pixel_bias_current * slew(result) / 8e-7
    past = size_cap_pair(column(specification, pixel_bias_current=edge / 1.001), mims, tech)
    assert side(past) < side(result)
    assert constraint(past, "sampling slew").met


def test_lower_vref_widens_the_choice(specification, mims, tech, result):
    lower = size_cap_pair(converter(specification, vref=2.0), mims, tech)
    expected = (1e-12 + 8e-15 * c0_fF("high", side(lower))) * 2.0 / 5e-6
    assert slew(lower) == pytest.approx(expected, rel=1e-9, abs=0)
    assert side(lower) >= side(result)


@pytest.mark.parametrize("below", [0.01, 0.005])
def test_unit_side_limit_under_the_chosen_side(specification, mims, tech, result, below):
    limit = side(result) - below
    sized = size_cap_pair(pair(specification, unit_side_max=limit), mims, tech)
    assert side(sized) <= limit


def test_trim_side_limit_under_the_chosen_side(specification, mims, tech, result):
    chosen = value(result, "trim_unit_side_um")
    sized = size_cap_pair(pair(specification, trim_unit_side_max=chosen - 0.02), mims, tech)
    assert value(sized, "trim_unit_side_um") <= chosen - 0.02
    assert unmet(sized) == []


def test_trim_side_limit_over_the_chosen_side(specification, mims, tech, result):
    chosen = value(result, "trim_unit_side_um")
    sized = size_cap_pair(pair(specification, trim_unit_side_min=chosen + 0.01), mims, tech)
    assert value(sized, "trim_unit_side_um") >= chosen + 0.01
    assert unmet(sized) == []
    low, high = sized["deficit_range"]
    assert high - low <= result["deficit_range"][1] - result["deficit_range"][0]


def test_search_keeps_the_trim_side_inside_limits_across_its_choice(specification, mims, tech, choice, cases):
    under, over = choice.trim_side - 0.02, choice.trim_side + 0.01
    assert capacitors.search(pair(specification, trim_unit_side_max=under), mims, tech, cases).trim_side <= under
    assert capacitors.search(pair(specification, trim_unit_side_min=over), mims, tech, cases).trim_side >= over


# CONSTRAINT SENSE

@pytest.mark.parametrize("sense, figure, met", [("max", 1.001, False), ("max", 1.0, True), ("max", 0.999, True),
                                                 ("min", 0.999, False), ("min", 1.0, True), ("min", 1.001, True)])
def test_constraint_met_on_its_side(sense, figure, met):
    item = capacitors.Constraint("probe", figure, 1.0, sense, "")
    assert item.met is met
    assert item.margin == pytest.approx(1.0 - figure if sense == "max" else figure - 1.0, abs=1e-12)


# ORDER OF THE CORNERS

def swapped(mims):
    return {"nom": mims["nom"], "high": mims["low"], "low": mims["high"]}


def reordered(mims):
    return {name: mims[name] for name in ("low", "high", "nom")}


def test_corner_order_gives_the_same_sizing(mims, specification, tech, result):
    sized = size_cap_pair(specification, reordered(mims), tech)
    assert capacitors.as_json(sized) == capacitors.as_json(result)


def test_swapped_cap_corners_give_the_same_sizing(result, swapped_result):
    sized = swapped_result
    assert {name: size.value for name, size in sized["sizes"].items()} == {
        name: size.value for name, size in result["sizes"].items()}
    assert [item.figure for item in sized["constraints"]] == pytest.approx(
        [item.figure for item in result["constraints"]], rel=1e-12, abs=0)
    for view in VIEWS:
        assert views(sized)[view]["low"] == views(result)[view]["high"]
        assert views(sized)[view]["high"] == views(result)[view]["low"]


@pytest.mark.parametrize("view", VIEWS)
def test_swapped_cap_corners_move_the_binding_corner(result, swapped_result, view):
    def binding(sized):
        figures = views(sized)[view]
        return (max(figures, key=lambda name: figures[name]["step_max_pct"]),
                min(figures, key=lambda name: figures[name]["step_min_pct"]),
                min(figures, key=lambda name: figures[name]["spare_below_steps"]),
                min(figures, key=lambda name: figures[name]["spare_above_steps"]))

    assert binding(result) == ("high", "low", "high", "low")
    assert binding(swapped_result) == ("low", "high", "low", "high")


def test_hottest_corner_taken_in_any_order(monkeypatch, specification, mims, tech, result, choice, drawn):
    hold(monkeypatch, choice, drawn)
    reversed_corners = dataclasses.replace(specification, corners=specification.corners[::-1])
    sized = size_cap_pair(reversed_corners, mims, tech)
    assert constraint(sized, "kT/C").figure == constraint(result, "kT/C").figure


def test_hottest_corner_is_the_hottest(monkeypatch, specification, mims, tech, result, choice, drawn):
    hold(monkeypatch, choice, drawn)
    cooler = tuple(dataclasses.replace(corner, temp=min(corner.temp, 60)) for corner in specification.corners)
    sized = size_cap_pair(dataclasses.replace(specification, corners=cooler), mims, tech)
    assert constraint(sized, "kT/C").figure == pytest.approx(
        constraint(result, "kT/C").figure * math.sqrt((60 + 273.15) / (85 + 273.15)), rel=1e-12, abs=0)


# MISSING OR GARBLED INPUT

def test_unknown_kit(specification):
    with pytest.raises(devices.DeviceError, match="nokit"):
        sizing_package.size(specification, kit="nokit")


def test_kit_without_a_tech_file(monkeypatch, specification):
    def refuse(kit="sky130A"):
        raise parasitics.ParasiticsError(f"kit {kit!r}: no Magic tech file")

    monkeypatch.setattr(parasitics, "coefficients", refuse)
    with pytest.raises(SizingError, match=r"^kit 'sky130A': no Magic tech file$"):
        capacitors.size(specification)


def test_inputs_without_cap_pair():
    assert "[cap_pair]" in INPUTS.read_text() and "[cap_pair]" not in NO_CAP_PAIR.read_text()
    with pytest.raises(spec.SpecError, match="cap_pair: missing"):
        spec.load(LIMITS, NO_CAP_PAIR)


@pytest.mark.parametrize("names, got", [(("nom", "high"), "high, nom"), ((), "none"),
                                        (("nom", "high", "low", "typ"), "high, low, nom, typ")])
def test_mims_not_at_the_three_cap_corners(specification, mims, tech, names, got):
    given = {name: mims.get(name, mims["nom"]) for name in names}
    with pytest.raises(SizingError, match=rf"^MIM data needed at nom, high and low, got {got}$"):
        size_cap_pair(specification, given, tech)


def test_json_form(result):
    document = capacitors.as_json(result)
    assert document["c2_fixed_deficit"] == result["deficit"]
    assert document["c2_fixed_deficit_range"] == list(result["deficit_range"])
    assert [item["met"] for item in document["constraints"]] == [True] * 16
    assert document["sizes"]["unit_side_um"]["value"] == side(result)
    assert document["sizes"]["trim_bits"] == {"value": 2, "unit": "bits",
                                              "bound_by": result["sizes"]["trim_bits"].bound_by}
    assert document["trim_bank"] == result["trim_bank"]
    assert document["corners"] == result["corners"]
    assert document["deck_corners"] == result["deck_corners"]
    assert json.loads(json.dumps(document)) == document


# UNITS THE ARRAY DRAWS

@pytest.mark.parametrize("key, count", [("c1_units", 7), ("c1_units", 9), ("c1_units", 0), ("c1_units", -8),
                                        ("c2_units", 2), ("c2_units", 0)])
def test_units_the_array_cannot_draw_refused(specification, mims, tech, key, count):
    with pytest.raises(SizingError, match=rf"^cap_pair\.{key}: {count} cannot be drawn; the array draws "):
        size_cap_pair(pair(specification, **{key: count}), mims, tech)


def test_six_c1_units_sized(specification, mims, tech, result):
    sized = size_cap_pair(pair(specification, c1_units=6), mims, tech)
    assert value(sized, "c1_units") == 6
    assert sized["sizes"]["c1_units"].bound_by == "C1 = 6 C0, the converter's weight"
    unit = side(sized)
    sigma = MISMATCH / (unit + 0.15) * math.sqrt(1 + 1 / 6)
    assert constraint(sized, "sigma of 6 C2 / C1").figure == pytest.approx(sigma, rel=1e-9, abs=0)


# TEXTS FROM THE INPUTS

TRIM_BOUND = ("fewest bits, chain and unit side with the widest range for C2,fixed: on the pair drawn for them, in "
              "silicon and as the deck extracts it, a step in 2 to 3 % of C0 at every cap corner, a step spare on "
              "each side with 5.5 sigma of ratio mismatch, and a reach of at most 4 % below and 4.46 % above nominal")
TRIM_NAMES = ["trim step at the smallest corner", "trim step at the largest corner",
              "steps spare below with 5.5 sigma of ratio mismatch",
              "steps spare above with 5.5 sigma of ratio mismatch", "reach below nominal", "reach above nominal"]


def test_default_texts(result):
    sizes = result["sizes"]
    for name in ("trim_bits", "trim_chain_units", "trim_unit_side_um"):
        assert sizes[name].bound_by == TRIM_BOUND, name
    assert sizes["unit_side_um"].bound_by == TRIM_BOUND + ", within the sampling slew"
    assert sizes["c0_fF"].bound_by == sizes["unit_side_um"].bound_by
    assert sizes["c1_units"].bound_by == "C1 = 8 C0, the converter's weight"
    assert sizes["c2_units"].bound_by == "C2 = C0 with its trim, the converter's weight"
    assert sizes["c2_fixed_length_um"].bound_by == "deficit below C0 in the middle of the range every corner allows"
    names = [item.name for item in result["constraints"]]
    assert names == TRIM_NAMES + [name + DECK for name in TRIM_NAMES] + [
        "unit side", "sampling slew (1 pF + C1) x Vref / Ib at the largest C0",
        "kT/C on the top plate at the smallest C0, hottest corner", "sigma of 8 C2 / C1 before trim"]


@pytest.mark.parametrize("changes, text", [
    ({"trim_step_min": 0.021, "trim_step_max": 0.029}, "a step in 2.1 to 2.9 % of C0"),
    ({"trim_reach_below_max": 0.038}, "a reach of at most 3.8 % below and 4.46 % above nominal"),
    ({"trim_reach_above_max": 0.0445}, "a reach of at most 4 % below and 4.45 % above nominal"),
    ({"trim_coverage_sigma": 5}, "a step spare on each side with 5 sigma of ratio mismatch"),
])
def test_trim_bound_follows_the_inputs(specification, mims, tech, changes, text):
    sized = size_cap_pair(pair(specification, **changes), mims, tech)
    assert text in sized["sizes"]["trim_bits"].bound_by
    assert text in sized["sizes"]["unit_side_um"].bound_by


def test_coverage_in_the_constraint_names(monkeypatch, specification, mims, tech, choice, drawn):
    hold(monkeypatch, choice, drawn)
    sized = size_cap_pair(pair(specification, trim_coverage_sigma=5), mims, tech)
    for view in VIEWS:
        assert constraint(sized, "steps spare below with 5 sigma", view)
        assert constraint(sized, "steps spare above with 5 sigma", view)


def test_line_capacitance_in_the_text(monkeypatch, specification, mims, tech, choice, drawn):
    hold(monkeypatch, choice, drawn)
    sized = size_cap_pair(column(specification, line_capacitance=0.9e-12), mims, tech)
    assert constraint(sized, "sampling slew (0.9 pF + C1)")
