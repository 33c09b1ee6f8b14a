import dataclasses
import math
import re
from pathlib import Path

import pytest

from jester_column import devices, sizing, spec
from jester_column.sizing import cap_pair as capacitors
from jester_column.sizing.cap_pair import Drawn, SizingError, size_cap_pair, step_ratio, unit_side_for_step

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "column_sar.limits.toml"
INPUTS = ROOT / "spec" / "column_sar.inputs.toml"
CORNERS = ("nom", "high", "low")


@pytest.fixture(scope="module")
def specification():
    return spec.load(LIMITS, INPUTS)


@pytest.fixture(scope="module")
def mims():
    return {corner: devices.mim(corner=corner) for corner in CORNERS}


@pytest.fixture(scope="module")
def drawn(specification, mims):
    return as_drawn(specification, mims)


def as_drawn(specification, mims):
    pair = specification.cap_pair
    return {name: Drawn(mim, pair.edge_coupling, pair.pair_middle_capacitance) for name, mim in mims.items()}


@pytest.fixture(scope="module")
def result(specification, mims):
    return size_cap_pair(specification, mims)


def pair(specification, **changes):
    return dataclasses.replace(specification, cap_pair=dataclasses.replace(specification.cap_pair, **changes))


def converter(specification, **changes):
    return dataclasses.replace(specification, converter=dataclasses.replace(specification.converter, **changes))


def column(specification, **changes):
    return dataclasses.replace(specification, column=dataclasses.replace(specification.column, **changes))


def constraint(result, start):
    found = [item for item in result["constraints"] if item.name.startswith(start)]
    assert len(found) == 1, f"no single constraint named {start!r}"
    return found[0]


def side(result):
    return result["sizes"]["unit_side_um"].value


# DEFAULT SPECIFICATION

def test_default_sizes_through_the_package(specification):
    sized = sizing.size(specification)["cap_pair"]
    assert 44 <= sized["sizes"]["c0_fF"]["value"] <= 66
    assert all(item["met"] for item in sized["constraints"])


def test_c0_in_range(result):
    assert 44 <= result["sizes"]["c0_fF"].value <= 66
    drawn_c0 = result["sizes"]["c0_fF"].value + EDGE * 4 * side(result) * 1e15
    assert result["corners"]["nom"]["c0_fF"] == pytest.approx(drawn_c0)


@pytest.mark.parametrize("corner", CORNERS)
def test_step_in_band_at_every_corner(result, corner):
    assert 2 <= result["corners"][corner]["step_pct"] <= 3


@pytest.mark.parametrize("corner", CORNERS)
def test_reach_and_spare_steps_at_every_corner(result, corner):
    figures = result["corners"][corner]
    assert 0 < figures["reach_below_pct"] <= 4
    assert figures["spare_below_steps"] >= 1
    assert figures["spare_above_steps"] >= 1
    assert figures["spare_below_steps"] + figures["spare_above_steps"] == pytest.approx(7)


def test_every_constraint_met(result):
    assert len(result["constraints"]) == 6
    for item in result["constraints"]:
        assert item.met, f"{item.name}: {item.figure} against {item.sense} {item.limit}"
        assert item.margin >= 0


def test_every_size_has_a_bound(result):
    assert set(result["sizes"]) == {"unit_side_um", "c0_fF", "c1_units", "c2_units", "c2_fixed_width_um",
                                    "c2_fixed_length_um", "trim_unit_side_um"}
    for name, size in result["sizes"].items():
        assert size.bound_by.strip(), name


def test_trim_bank(result):
    assert result["trim_bank"] == [
        {"bit": 0, "pairs": 1, "steps": 1},
        {"bit": 1, "pairs": 2, "steps": 2},
        {"bit": 2, "pairs": 4, "steps": 4},
    ]


def test_sides_on_the_grid(result):
    for name in ("unit_side_um", "c2_fixed_length_um"):
        value = result["sizes"][name].value
        assert value == pytest.approx(round(value / 0.01) * 0.01, abs=1e-9), name


# HAND CALCULATION
# parameters_cap_nom, _high and _low: sw_cap_mim_ca 2, 2.23 and 1.78 fF/um^2, edge growth 0.15, 0.245 and 0.055 um.
# The drawn pair adds 0.122 fF per um of capm edge and loses 0.74 fF at a series pair's middle node.
EDGE = 0.122e-15
MIDDLE = 0.74e-15

def test_c0_by_hand(result):
    unit = side(result)
    assert result["sizes"]["c0_fF"].value == pytest.approx(2e-15 * (unit + 0.15) ** 2 * 1e15, rel=5e-3)


def test_slew_by_hand(result):
    unit = side(result)
    c0_high = 2.23e-15 * (unit + 0.245) ** 2 + EDGE * 4 * unit
    slew = (1e-12 + 8 * c0_high) * 2.5 / 5e-6
    assert constraint(result, "sampling slew").figure == pytest.approx(slew, rel=5e-3, abs=0)


def test_ktc_by_hand(result):
    unit = side(result)
    c0_low = 1.78e-15 * (unit + 0.055) ** 2 + EDGE * 4 * unit
    noise = math.sqrt(1.380649e-23 * (85 + 273.15) / (9 * c0_low))
    assert constraint(result, "kT/C").figure == pytest.approx(noise, rel=5e-3, abs=0)


def test_step_by_hand(result):
    unit = side(result)
    trim = 2e-15 * 1.15 ** 2 + EDGE * 4
    step = trim * trim / (2 * trim + MIDDLE) / (2e-15 * (unit + 0.15) ** 2 + EDGE * 4 * unit)
    assert result["corners"]["nom"]["step_pct"] == pytest.approx(100 * step, rel=1e-6)


def test_ratio_sigma_by_hand(result):
    # models_global: sw_mm_cmim = 4.7e-3 um
    unit = side(result)
    sigma = 4.7e-3 / (unit + 0.15) * math.sqrt(1 / 1 + 1 / 8)
    assert constraint(result, "sigma of 8 C2").figure == pytest.approx(sigma, rel=5e-3, abs=0)


def test_nominal_reach_by_hand(result):
    unit = side(result)
    length = result["sizes"]["c2_fixed_length_um"].value
    c0 = 2e-15 * (unit + 0.15) ** 2 + EDGE * 4 * unit
    c2 = 2e-15 * (unit + 0.15) * (length + 0.15) + EDGE * 2 * (unit + length)
    reach = (c0 - c2) / c0
    assert result["corners"]["nom"]["reach_below_pct"] == pytest.approx(100 * reach, rel=1e-6)


# LIMITS OF THE TRIM STEP

@pytest.mark.parametrize("band", [(0.031, 0.031), (0.024, 0.026)])
def test_step_band_the_corners_cannot_fit(specification, mims, band):
    with pytest.raises(SizingError, match="trim step"):
        size_cap_pair(pair(specification, trim_step_min=band[0], trim_step_max=band[1]), mims)


def test_step_band_just_past_and_just_inside_the_spread(result, drawn):
    smallest = constraint(result, "trim step at the smallest").figure
    largest = constraint(result, "trim step at the largest").figure
    assert unit_side_for_step(drawn, 1.0, smallest * 0.999, largest * 1.001, 8.0) == side(result)
    with pytest.raises(SizingError, match="the smallest under"):
        unit_side_for_step(drawn, 1.0, smallest * 1.001, largest * 0.999, 8.0)


def test_band_under_the_smallest_step_alone(drawn):
    # The 0.01 um grid of the unit side leaves the smallest corner 0.0006 points under 2.101 %,
    # while the largest stays inside 2.66 %.
    with pytest.raises(SizingError, match=r"from 2\.100% to 2\.655% of C0 over the cap corners, the smallest under 2\.101%$"):
        unit_side_for_step(drawn, 1.0, 0.02101, 0.0266, 8.0)


def test_band_over_the_largest_step_alone(drawn):
    with pytest.raises(SizingError, match=r"from 2\.100% to 2\.655% of C0 over the cap corners, the largest over 2\.650%$"):
        unit_side_for_step(drawn, 1.0, 0.021, 0.0265, 8.0)


def test_band_above_the_trim_side_step(drawn):
    with pytest.raises(SizingError, match=r"even with a unit as small as the trim unit, 1\.0 um"):
        unit_side_for_step(drawn, 1.0, 0.6, 0.7, 8.0)


def test_step_of_3_1_percent_in_a_zero_band_refused(drawn):
    with pytest.raises(SizingError):
        unit_side_for_step(drawn, 1.0, 0.031, 0.031, 8.0)


def test_step_of_3_1_percent_at_one_corner_refused(specification, mims):
    # A cap-high edge growth of 0.46 um instead of 0.245 um puts the largest step at 3.1 %.
    wide = dict(mims, high=dataclasses.replace(mims["high"], edge_growth=0.46))
    with pytest.raises(SizingError, match=r"to 3\.10\d% of C0 over the cap corners"):
        size_cap_pair(specification, wide)


def test_unit_side_limit(specification, mims, result):
    chosen = side(result)
    with pytest.raises(SizingError, match="no unit side"):
        size_cap_pair(pair(specification, unit_side_max=chosen * 0.999), mims)
    assert side(size_cap_pair(pair(specification, unit_side_max=chosen + 0.01), mims)) == chosen


def test_trim_side_at_or_past_the_unit_limit_refused(specification, mims):
    with pytest.raises(SizingError, match="no unit side"):
        size_cap_pair(pair(specification, trim_unit_side=8.0), mims)


# CONSTRAINT SENSE

@pytest.mark.parametrize("sense, figure, met", [("max", 1.001, False), ("max", 1.0, True), ("max", 0.999, True),
                                                 ("min", 0.999, False), ("min", 1.0, True), ("min", 1.001, True)])
def test_constraint_met_on_its_side(sense, figure, met):
    item = capacitors.Constraint("probe", figure, 1.0, sense, "")
    assert item.met is met
    assert item.margin == pytest.approx(1.0 - figure if sense == "max" else figure - 1.0, abs=1e-12)


# LIMITS OF THE REACH BELOW NOMINAL

@pytest.mark.parametrize("share", [0.999, 1.0])
def test_reach_limit_at_or_under_the_largest_step(specification, mims, result, share):
    largest = constraint(result, "trim step at the largest").figure
    with pytest.raises(SizingError, match=r"^largest step 2\.75% leaves no room for a spare step within a reach"):
        size_cap_pair(pair(specification, trim_reach_below_max=largest * share), mims)


def test_reach_limit_just_over_the_largest_step_still_refused(specification, mims, result):
    # Just over the largest step the 0.01 um grid of C2,fixed puts the nominal reach over the limit.
    largest = constraint(result, "trim step at the largest").figure
    with pytest.raises(SizingError, match=r"cap nom: reach below nominal 2\.81% over 2\.8%"):
        size_cap_pair(pair(specification, trim_reach_below_max=largest * 1.001), mims)


def test_reach_limit_with_room_passes(specification, mims, result):
    largest = constraint(result, "trim step at the largest").figure
    sized = size_cap_pair(pair(specification, trim_reach_below_max=largest * 1.1), mims)
    for corner, figures in sized["corners"].items():
        assert figures["reach_below_pct"] <= 100 * largest * 1.1, corner
        assert figures["spare_below_steps"] >= 1, corner


def test_less_than_a_step_spare_below_at_one_corner_refused(specification, mims):
    # A cap-high edge growth of 0.26 um instead of 0.245 um and a reach of 3 % leave that corner's
    # nominal ratio 0.99 steps above code 0, while the nominal corner keeps its step.
    skewed = dict(mims, high=dataclasses.replace(mims["high"], edge_growth=0.26))
    with pytest.raises(SizingError, match=r"cap high: nominal ratio at code 0\.99 of 0\.\.7 leaves less than "
                                          r"a step spare below$"):
        size_cap_pair(pair(specification, trim_reach_below_max=0.03), skewed)


def test_less_than_a_step_spare_above_refused(specification, mims):
    # One trim bit has codes 0 and 1 only, so a nominal ratio at code 1.37 has a step spare below, none above.
    with pytest.raises(SizingError, match=r"cap nom: nominal ratio at code 1\.37 of 0\.\.1 leaves less than "
                                          r"a step spare above$"):
        size_cap_pair(pair(specification, trim_bits=1), mims)


def test_two_trim_bits_keep_a_step_spare_above(specification, mims):
    sized = size_cap_pair(pair(specification, trim_bits=2), mims)
    assert all(figures["spare_above_steps"] >= 1 for figures in sized["corners"].values())


def test_reach_of_4_1_percent_at_one_corner_refused(specification, mims):
    # Cap low with an edge growth of -0.32 um lowers C2,fixed / C0 at that corner until the
    # reach is 4.1 %. The step band and the sigma limit are widened so that only the reach fails.
    skewed = dict(mims, low=dataclasses.replace(mims["low"], edge_growth=-0.32))
    variant = pair(specification, trim_step_min=0.014, trim_step_max=0.036, ratio_sigma_max=0.01)
    with pytest.raises(SizingError, match=r"cap low: reach below nominal") as caught:
        size_cap_pair(variant, skewed)
    reach = float(re.search(r"nominal (\S+)%", str(caught.value)).group(1))
    assert 4.05 <= reach <= 4.15


# OTHER LIMITS ON C0

def test_sampling_window(specification, mims, result):
    slew = constraint(result, "sampling slew").figure
    with pytest.raises(SizingError, match="sampling slew"):
        size_cap_pair(column(specification, sampling_window=slew * 0.999), mims)
    size_cap_pair(column(specification, sampling_window=slew * 1.001), mims)


def test_ktc_limit(specification, mims, result):
    noise = constraint(result, "kT/C").figure
    with pytest.raises(SizingError, match="kT/C"):
        size_cap_pair(pair(specification, ktc_noise_max=noise * 0.999), mims)
    size_cap_pair(pair(specification, ktc_noise_max=noise * 1.001), mims)


def test_ratio_sigma_limit(specification, mims, result):
    sigma = constraint(result, "sigma of 8 C2").figure
    with pytest.raises(SizingError, match="sigma"):
        size_cap_pair(pair(specification, ratio_sigma_max=sigma * 0.999), mims)
    size_cap_pair(pair(specification, ratio_sigma_max=sigma * 1.001), mims)


def test_slew_follows_vref(specification, mims, result):
    # Only the slew depends on Vref, so the edge is where (1 pF + C1) x Vref / Ib meets the window.
    vref = specification.converter.vref
    slew = constraint(result, "sampling slew").figure
    edge = vref * specification.column.sampling_window / slew
    with pytest.raises(SizingError, match=r"^sampling slew \(1 pF \+ C1\) x Vref / Ib at the largest C0: 8\.008e-07 "
                                          r"against max 8e-07 s$"):
        size_cap_pair(converter(specification, vref=edge * 1.001), mims)
    inside = size_cap_pair(converter(specification, vref=edge * 0.999), mims)
    assert constraint(inside, "sampling slew").figure == pytest.approx(0.999 * 8e-7, rel=1e-9, abs=0)
    lower = size_cap_pair(converter(specification, vref=0.8 * vref), mims)
    assert constraint(lower, "sampling slew").figure == pytest.approx(0.8 * slew, rel=1e-12, abs=0)
    assert side(lower) == side(result)


# ORDER OF THE CORNERS

def swapped(mims):
    return {"nom": mims["nom"], "high": mims["low"], "low": mims["high"]}


def reordered(mims):
    return {name: mims[name] for name in ("low", "high", "nom")}


@pytest.mark.parametrize("arrange", [swapped, reordered])
def test_unit_side_independent_of_corner_order(drawn, result, arrange):
    assert unit_side_for_step(arrange(drawn), 1.0, 0.02, 0.03, 8.0) == side(result)


@pytest.mark.parametrize("arrange", [swapped, reordered])
def test_step_figures_follow_the_values(specification, mims, arrange):
    sized = size_cap_pair(specification, arrange(mims))
    unit = side(sized)
    steps = [step_ratio(item, unit, 1.0) for item in as_drawn(specification, mims).values()]
    assert constraint(sized, "trim step at the smallest").figure == min(steps)
    assert constraint(sized, "trim step at the largest").figure == max(steps)


def test_step_ratio_differs_between_corners(drawn, result):
    unit = side(result)
    assert step_ratio(drawn["low"], unit, 1.0) < step_ratio(drawn["nom"], unit, 1.0) < step_ratio(drawn["high"], unit, 1.0)


def test_hottest_corner_taken_in_any_order(specification, mims, result):
    reversed_corners = dataclasses.replace(specification, corners=specification.corners[::-1])
    sized = size_cap_pair(reversed_corners, mims)
    assert constraint(sized, "kT/C").figure == constraint(result, "kT/C").figure


def test_slew_and_ktc_follow_the_values(specification, mims, result):
    sized = size_cap_pair(specification, swapped(mims))
    assert constraint(sized, "sampling slew").figure == pytest.approx(constraint(result, "sampling slew").figure, abs=0)
    assert constraint(sized, "kT/C").figure == pytest.approx(constraint(result, "kT/C").figure, abs=0)


# MISSING OR GARBLED INPUT

def test_unknown_kit(specification):
    with pytest.raises(devices.DeviceError, match="nokit"):
        sizing.size(specification, kit="nokit")


def test_inputs_without_cap_pair(tmp_path):
    text = INPUTS.read_text()
    kept = text[:text.index("[cap_pair]")]
    assert "[cap_pair]" in text and "c1_units" not in kept
    inputs = tmp_path / "inputs.toml"
    inputs.write_text(kept)
    with pytest.raises(spec.SpecError, match="cap_pair: missing"):
        spec.load(LIMITS, inputs)


def test_mims_without_a_corner(specification, mims):
    with pytest.raises(SizingError, match="nom, high and low"):
        size_cap_pair(specification, {"nom": mims["nom"], "high": mims["high"]})


def test_non_positive_trim_side(specification, mims):
    with pytest.raises(SizingError, match="not positive"):
        size_cap_pair(pair(specification, trim_unit_side=0.0), mims)


def test_json_form(result):
    document = capacitors.as_json(result)
    assert document["c2_fixed_deficit"] == result["deficit"]
    assert [item["met"] for item in document["constraints"]] == [True] * 6
    assert document["sizes"]["unit_side_um"]["value"] == side(result)


# UNITS THE ARRAY DRAWS

@pytest.mark.parametrize("key, value", [("c1_units", 7), ("c1_units", 9), ("c1_units", 0), ("c1_units", -8),
                                        ("c2_units", 2), ("c2_units", 0)])
def test_units_the_array_cannot_draw_refused(specification, mims, key, value):
    with pytest.raises(SizingError, match=rf"^cap_pair\.{key}: {value} cannot be drawn; the array draws "):
        size_cap_pair(pair(specification, **{key: value}), mims)


def test_six_c1_units_sized(specification, mims, result):
    sized = size_cap_pair(pair(specification, c1_units=6), mims)
    assert sized["sizes"]["c1_units"].value == 6
    assert sized["sizes"]["c1_units"].bound_by == "C1 = 6 C0, the converter's weight"
    sigma = constraint(result, "sigma of 8 C2").figure
    assert constraint(sized, "sigma of 6 C2 / C1").figure == pytest.approx(
        sigma * math.sqrt((1 + 1 / 6) / (1 + 1 / 8)), rel=1e-12, abs=0)


# TEXTS FROM THE INPUTS

def test_default_texts(result):
    sizes = result["sizes"]
    assert sizes["unit_side_um"].bound_by == (
        "trim step of a series pair of own 1 x 1 um units, with the edge coupling and middle-node loss of the "
        "drawn pair, centred in 2 to 3 % of C0 over the cap corners")
    assert sizes["c0_fF"].bound_by == sizes["unit_side_um"].bound_by
    assert sizes["c1_units"].bound_by == "C1 = 8 C0, the converter's weight"
    assert sizes["c2_units"].bound_by == "C2 = C0 with its trim, the converter's weight"
    assert sizes["c2_fixed_length_um"].bound_by == (
        "reach below nominal under 4 % with a step spare below at the largest step")
    names = [item.name for item in result["constraints"]]
    assert "sampling slew (1 pF + C1) x Vref / Ib at the largest C0" in names
    assert "sigma of 8 C2 / C1 before trim" in names


def test_step_band_in_the_text(specification, mims):
    sized = size_cap_pair(pair(specification, trim_step_min=0.021, trim_step_max=0.029), mims)
    assert "centred in 2.1 to 2.9 % of C0" in sized["sizes"]["unit_side_um"].bound_by


def test_trim_side_in_the_text(specification, mims):
    # The larger unit this asks for needs a longer sampling window.
    variant = column(pair(specification, trim_unit_side=1.1), sampling_window=1e-6)
    sized = size_cap_pair(variant, mims)
    assert "own 1.1 x 1.1 um units" in sized["sizes"]["unit_side_um"].bound_by


def test_reach_in_the_text(specification, mims):
    sized = size_cap_pair(pair(specification, trim_reach_below_max=0.035), mims)
    assert sized["sizes"]["c2_fixed_length_um"].bound_by.startswith("reach below nominal under 3.5 % ")


def test_line_capacitance_in_the_text(specification, mims):
    sized = size_cap_pair(column(specification, line_capacitance=0.9e-12), mims)
    assert constraint(sized, "sampling slew (0.9 pF + C1)")
