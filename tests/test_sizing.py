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
    assert set(result["sizes"]) == {"unit_side_um", "c0_fF", "c1_units", "c2_fixed_width_um",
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
    assert constraint(result, "sampling slew").figure == pytest.approx(slew, rel=5e-3)


def test_ktc_by_hand(result):
    unit = side(result)
    c0_low = 1.78e-15 * (unit + 0.055) ** 2 + EDGE * 4 * unit
    noise = math.sqrt(1.380649e-23 * (85 + 273.15) / (9 * c0_low))
    assert constraint(result, "kT/C").figure == pytest.approx(noise, rel=5e-3)


def test_step_by_hand(result):
    unit = side(result)
    trim = 2e-15 * 1.15 ** 2 + EDGE * 4
    step = trim * trim / (2 * trim + MIDDLE) / (2e-15 * (unit + 0.15) ** 2 + EDGE * 4 * unit)
    assert result["corners"]["nom"]["step_pct"] == pytest.approx(100 * step, rel=1e-6)


def test_ratio_sigma_by_hand(result):
    # models_global: sw_mm_cmim = 4.7e-3 um
    unit = side(result)
    sigma = 4.7e-3 / (unit + 0.15) * math.sqrt(1 / 1 + 1 / 8)
    assert constraint(result, "sigma of 8 C2").figure == pytest.approx(sigma, rel=5e-3)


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
    with pytest.raises(SizingError, match="spreads"):
        unit_side_for_step(drawn, 1.0, smallest * 1.001, largest * 0.999, 8.0)


def test_step_of_3_1_percent_in_a_zero_band_refused(drawn):
    with pytest.raises(SizingError):
        unit_side_for_step(drawn, 1.0, 0.031, 0.031, 8.0)


def test_step_of_3_1_percent_at_one_corner_refused(specification, mims):
    # A cap-high edge growth of 0.46 um instead of 0.245 um puts the largest step at 3.1 %.
    wide = dict(mims, high=dataclasses.replace(mims["high"], edge_growth=0.46))
    with pytest.raises(SizingError, match=r"to 3\.10% of C0"):
        size_cap_pair(specification, wide)


def test_unit_side_limit(specification, mims, result):
    chosen = side(result)
    with pytest.raises(SizingError, match="no unit side"):
        size_cap_pair(pair(specification, unit_side_max=chosen * 0.999), mims)
    assert side(size_cap_pair(pair(specification, unit_side_max=chosen + 0.01), mims)) == chosen


def test_trim_side_at_or_past_the_unit_limit_refused(specification, mims):
    with pytest.raises(SizingError, match="no unit side"):
        size_cap_pair(pair(specification, trim_unit_side=8.0), mims)


# LIMITS OF THE REACH BELOW NOMINAL

def test_reach_limit_under_the_largest_step(specification, mims, result):
    largest = constraint(result, "trim step at the largest").figure
    with pytest.raises(SizingError, match="no room for a spare step"):
        size_cap_pair(pair(specification, trim_reach_below_max=largest * 0.999), mims)


def test_reach_limit_just_over_the_largest_step_still_refused(specification, mims, result):
    # Just over the largest step the 0.01 um grid of C2,fixed and the corner spread leave
    # no length that keeps a step spare below and the reach under the limit.
    largest = constraint(result, "trim step at the largest").figure
    with pytest.raises(SizingError, match="to spare|reach below nominal"):
        size_cap_pair(pair(specification, trim_reach_below_max=largest * 1.001), mims)


def test_reach_limit_with_room_passes(specification, mims, result):
    largest = constraint(result, "trim step at the largest").figure
    sized = size_cap_pair(pair(specification, trim_reach_below_max=largest * 1.1), mims)
    for corner, figures in sized["corners"].items():
        assert figures["reach_below_pct"] <= 100 * largest * 1.1, corner
        assert figures["spare_below_steps"] >= 1, corner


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
    assert constraint(sized, "sampling slew").figure == pytest.approx(constraint(result, "sampling slew").figure)
    assert constraint(sized, "kT/C").figure == pytest.approx(constraint(result, "kT/C").figure)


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
