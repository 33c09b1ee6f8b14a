import copy
import dataclasses
import json
import math
from pathlib import Path

import pytest

from jester_column import devices, spec
from jester_column.schematic import comparator as schematic
from jester_column.sizing import comparator
from jester_column.sizing.cap_pair import SizingError

ROOT = Path(__file__).resolve().parents[1]
LSB_MV = 2500 / 1024


@pytest.fixture(scope="module")
def specification():
    return spec.load(ROOT / spec.LIMITS, ROOT / spec.INPUTS)


@pytest.fixture(scope="module")
def pair():
    return {"cap_pair": json.loads((ROOT / "design" / "sizing.json").read_text())["cap_pair"]}


@pytest.fixture(scope="module")
def result(specification, pair):
    return comparator.size(specification, sized=pair)


@pytest.fixture(scope="module")
def data(specification, pair):
    return comparator.corner_data(specification, "sky130A", comparator.gmid.CACHE,
                                  cols=comparator.columns(pair, "sky130A"))


def with_comparator(specification, **changes):
    return dataclasses.replace(specification, comparator=dataclasses.replace(specification.comparator, **changes))


# SIZES

def test_every_constraint_met_and_named(result):
    assert result["constraints"]
    for constraint in result["constraints"]:
        assert constraint["met"], constraint
    sizes = result["sizes"]
    for entry in sizes.values():
        assert entry["bound_by"]
    assert sizes["trim_bits"]["value"] == 5
    assert sizes["input_length_um"]["value"] == 2.0


def test_coarse_bits_just_inside_and_past(result):
    # Bit 3 has 8 units, so two coarse bits of five are the most; three would put bit 2's 4 units on VC.
    edited = copy.deepcopy(result)
    edited["sizes"]["trim_coarse_bits"]["value"] = 2
    assert schematic.plan({"comparator": edited}).coarse_bits == 2
    edited["sizes"]["trim_coarse_bits"]["value"] = 3
    with pytest.raises(schematic.PlanError, match="coarse"):
        schematic.plan({"comparator": edited})


def test_schematic_plan_reads_the_sizing(result):
    drawing = schematic.plan({"comparator": result})
    assert drawing.input_width == result["sizes"]["input_width_um"]["value"]
    assert drawing.unit_side == result["sizes"]["trim_unit_side_um"]["value"]
    assert drawing.bits == 5


def test_step_by_hand(specification, pair):
    # One corner with round numbers: C1 500 fF, TOP 620 fF of which C2 60 fF, 20 fF of input, 3 fF units,
    # 25 fF of REF's own wiring and 5 taps of 2.5 V / 128. REF = 620 - 60 + 25 + 11 x 3 + 20 = 638 fF and
    # TOP = 640 fF, so the step is 2 x 97.66 mV x 3 / 638 x 640 / 500 = 1.1755 mV, 0.4815 LSB.
    column = comparator.Column(c1=500.0, top=620.0, c2=60.0, ref_wiring=25.0)
    attenuation, c_top, c_ref, step = comparator.trim_figures(specification, column, 3.0, 20.0, 5, 2)
    assert c_top == pytest.approx(640.0, abs=1e-9)
    assert c_ref == pytest.approx(638.0, abs=1e-9)
    assert attenuation == pytest.approx(500 / 640, abs=1e-12)
    assert step * LSB_MV == pytest.approx(2 * 5 * 2500 / 128 * 3 / 638 * 640 / 500, abs=1e-6)


def test_eleven_units_on_ref(specification):
    # Bits 0 to 2 as 1, 2 and 4 units on VB, bits 3 and 4 as 1 and 2 units on VC, the half step one.
    assert comparator.trim_units(5, 2) == 11
    assert comparator.trim_units(5, 1) == 18
    assert comparator.trim_units(5, 0) == 32
    assert comparator.coarse_options(5) == [0, 1, 2]
    assert comparator.coarse_options(3) == [0]
    drawing = comparator.plan_for(specification, 10.0, 2)
    assert drawing.units == comparator.trim_units(5, 2)
    assert [(units, line) for _, units, line in drawing.elements] == [
        (1, "VB"), (2, "VB"), (4, "VB"), (1, "VC"), (2, "VC"), (1, "VB")]


def test_half_range_is_fifteen_and_a_half_steps(result):
    for figures in result["corners"].values():
        assert figures["half_range_lsb"] == pytest.approx(15.5 * figures["step_lsb"], abs=1e-9)


def test_pair_sigma_by_pelgrom(result, specification):
    # 8.2 mV um per device, both devices, referred through C1 / C_TOP to the input.
    width = result["sizes"]["input_width_um"]["value"]
    for figures in result["corners"].values():
        pair_mv = math.sqrt(2) * 8.2 / math.sqrt(width * 2.0)
        assert figures["sigma_pair_lsb"] == pytest.approx(pair_mv / figures["attenuation"] / LSB_MV, rel=1e-9)
        parts = [figures[name] for name in ("sigma_pair_lsb", "sigma_latch_nfet_lsb", "sigma_latch_pfet_lsb")]
        assert figures["sigma_lsb"] == pytest.approx(math.sqrt(sum(part ** 2 for part in parts)), rel=1e-9)


def test_mean_follows_the_heavier_plate(specification, data, pair):
    # A lighter TOP is kicked further down, so the input must rise to trip: a positive offset.
    corner = specification.corner("tt_cold")
    light = comparator.offset_model(specification, corner, data["tt_cold"], 10.0, 0.8, 600.0, 640.0)
    heavy = comparator.offset_model(specification, corner, data["tt_cold"], 10.0, 0.8, 640.0, 600.0)
    assert light["mean_lsb"] > 0 > heavy["mean_lsb"]
    assert light["mean_lsb"] == pytest.approx(-heavy["mean_lsb"], rel=1e-9)
    balanced = comparator.offset_model(specification, corner, data["tt_cold"], 10.0, 0.8, 620.0, 620.0)
    assert balanced["mean_lsb"] == 0


def test_range_used_is_the_worst_corner(result, specification):
    used = {name: figures["range_used"] for name, figures in result["corners"].items()}
    constraint = next(c for c in result["constraints"] if c["name"].startswith("mean + 3 sigma"))
    assert constraint["figure"] == pytest.approx(max(used.values()), abs=1e-12)
    assert max(used, key=used.get) in constraint["name"]


# LIMITS

def chosen(result, pair):
    sizes = {name: entry["value"] for name, entry in result["sizes"].items()}
    cols = {name: dataclasses.replace(column, top_wiring=result["wiring"]["top_fF"], ref_wiring=result["wiring"]["ref_fF"])
            for name, column in comparator.columns(pair, "sky130A").items()}
    return sizes, cols


def test_least_width_just_past_the_limit(specification, data, pair, result):
    sizes, cols = chosen(result, pair)
    mims = {name: devices.mim(corner=name) for name in cols}
    trim = (sizes["trim_taps"], sizes["trim_unit_side_um"], sizes["trim_coarse_bits"])
    width = comparator.least_width(specification, cols, mims, data, comparator.widths(specification.comparator), *trim)
    assert width == sizes["input_width_um"]
    figures = comparator.evaluate(specification, cols, mims, data, width, *trim)
    assert max(f["range_used"] for f in figures.values()) <= specification.comparator.range_use
    below = comparator.evaluate(specification, cols, mims, data, round(width - comparator.GRID, 6), *trim)
    assert max(f["range_used"] for f in below.values()) > specification.comparator.range_use


def test_unit_side_just_past_the_step(specification, data, pair):
    cols = comparator.columns(pair, "sky130A")
    mims = {name: devices.mim(corner=name) for name in cols}
    caps = {corner.name: 25.0 for corner in specification.corners}
    side = comparator.unit_side(specification, cols, mims, caps, 5, 2)

    def worst(unit):
        return max(comparator.trim_figures(specification, cols[corner.cap], mims[corner.cap].capacitance(unit, unit)
                                           * 1e15, caps[corner.name], 5, 2)[3] for corner in specification.corners)

    assert worst(side) <= specification.comparator.trim_step < worst(round(side + comparator.GRID, 6))
    assert comparator.unit_side(specification, cols, mims, caps, 60, 2) is None


def test_no_width_meets_a_tight_range(specification, pair):
    with pytest.raises(SizingError, match="no trim swing"):
        comparator.size(with_comparator(specification, range_use=0.1), sized=pair)


def apart(result):
    return max(abs(corner["c_ref_fF"] / corner["c_top_fF"] - 1) for corner in result["corners"].values())


def test_ref_within_its_match_of_top(specification, result):
    assert apart(result) <= specification.comparator.ref_match
    constraint, = [entry for entry in result["constraints"] if entry["name"].startswith("REF's capacitance")]
    assert constraint["figure"] == pytest.approx(apart(result), abs=1e-12)
    assert constraint["limit"] == specification.comparator.ref_match


def test_a_match_just_under_the_sized_one_moves_the_choice(specification, pair, result):
    tighter = round(apart(result) - 1e-4, 6)
    try:
        found = comparator.size(with_comparator(specification, ref_match=tighter), sized=pair)
    except SizingError as error:
        assert "within" in str(error)
    else:
        assert apart(found) <= tighter


def test_refuses_a_vcm_at_the_supply(specification, pair):
    with pytest.raises(SizingError, match="vcm"):
        comparator.size(with_comparator(specification, vcm=3.3), sized=pair)


def test_refuses_without_the_pair(specification):
    with pytest.raises(SizingError, match="cap_pair"):
        comparator.size(specification, sized={})


# INPUT CAPACITANCE

def test_input_capacitance_against_the_gate(specification, data):
    # Between decisions the input reaches the gate node through the closed isolation switch. The node
    # carries the gate capacitor, a copy of the input device in strong inversion (its whole gate,
    # 2.97 fF/um^2 x 2 um), and the pair's own gate through a floating source, between a tenth of the
    # whole gate and all of it.
    offset, slope = data["tt_cold"].input_line
    whole = 2.97 * 2.0
    assert 0.9 * whole + 0.1 * whole < slope < 2 * whole
    assert 0 < offset < 5


def test_input_table_refuses_garbled_data():
    with pytest.raises(SizingError):
        comparator.parse_input("frequency input0 input1\n1e6 1e-15\n")
    with pytest.raises(SizingError):
        comparator.parse_input("frequency input0 input1\n1e6 1e-15 abc\n")
    with pytest.raises(SizingError):
        comparator.parse_input("frequency input0 input1\n1e6 1e-15 -2e-15\n")
    with pytest.raises(SizingError):
        comparator.parse_input("")
    assert comparator.parse_input("frequency input0 input1\n1e6 1e-15 2e-15\n") == [1e-15, 2e-15]


def test_input_line_from_the_cache_without_a_run(specification, tmp_path):
    calls = []

    def run(text, data):
        calls.append(text)
        return "", "frequency input0 input1\n1e6 1.0e-14 3.4e-14\n"

    corner = specification.corner("tt_hot")
    first = comparator.input_line(specification, corner, cache=tmp_path, run=run)
    second = comparator.input_line(specification, corner, cache=tmp_path, run=run)
    assert len(calls) == 1
    assert first == second
    assert first[1] == pytest.approx((34.0 - 10.0) / 12.0, abs=1e-9)  # fF/um between 4 and 16 um
    assert first[0] == pytest.approx(10.0 - 2.0 * 4.0, abs=1e-9)


# NETLIST

def test_netlist_devices_and_ports(result):
    sizing = {"comparator": result}
    text = schematic.netlist(sizing)
    drawing = schematic.plan(sizing)
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == drawing.ports
    assert "VC" in drawing.ports
    mims = [line for line in text.splitlines() if line.startswith("XC") and schematic.MIM in line]
    assert len(mims) == 11
    assert sum(1 for line in mims if " B4 " in line) == 2
    assert sum(1 for line in mims if " B3 " in line) == 1
    assert "XSB3 B3 X3 VC VSS" in text
    assert "XREP REF VA REF VA VA VSS cap_pair" in text
    assert "XSB4 B4 X4 VC VSS" in text
    assert "XSBH BH H VB VSS" in text
    assert " m=" not in text and "mult" not in text


def test_pair_gates_isolated_while_the_clock_is_high(result):
    text = schematic.netlist({"comparator": result})
    width = result["sizes"]["gate_capacitor_width_um"]["value"]
    assert width == result["sizes"]["input_width_um"]["value"]
    for line in ("XIN1 P GT TAIL VSS", "XIN2 Q GR TAIL VSS", "XIT GT CLKB TOP VSS", "XIR GR CLKB REF VSS",
                 f"XCT VSS GT VSS VSS {schematic.NFET} w={width:g} l=2", f"XCR VSS GR VSS VSS {schematic.NFET} w={width:g} l=2",
                 "XKN1 CLKB CLK VSS VSS", "XKP1 CLKB CLK VDD VDD", "XKN2 CLKD CLKB VSS VSS", "XKP2 CLKD CLKB VDD VDD",
                 "XT TAIL CLKD VSS VSS", "XPI1 P CLKD VDD VDD"):
        assert line in text, line
    # CLK itself reaches only the first clock inverter
    assert sorted(line.split()[0] for line in text.splitlines() if " CLK " in line and line.startswith("X")) == \
        ["XKN1", "XKP1"]


def test_plan_refuses_bad_sizes(result):
    for key, value in (("input_width_um", -1.0), ("input_width_um", "wide"), ("trim_bits", 9), ("trim_bits", 2.5),
                       ("trim_coarse_bits", 3), ("trim_coarse_bits", -1), ("trim_coarse_bits", 1.5)):
        broken = copy.deepcopy(result)
        broken["sizes"][key]["value"] = value
        with pytest.raises(schematic.PlanError):
            schematic.plan({"comparator": broken})
    broken = copy.deepcopy(result)
    del broken["sizes"]["reset_width_um"]
    with pytest.raises(schematic.PlanError, match="reset_width_um"):
        schematic.plan({"comparator": broken})


# LATCH GAIN

GAIN_HEADER = "yes trip_none trip_pair trip_latch_nfet trip_latch_pfet\n"


def test_gain_by_hand():
    # A 10 mV shift moves the trip point by 10 mV through the pair, 0.4 mV through the latch nfet and
    # 0.3 mV through the latch pfet: referrals 0.04 and 0.03.
    shifts = comparator.parse_gain(GAIN_HEADER + "1 0.001 0.011 0.0014 0.0007\n")
    assert shifts["pair"] == pytest.approx(1.0, abs=1e-9)
    assert shifts["latch_nfet"] == pytest.approx(0.04, abs=1e-9)
    assert shifts["latch_pfet"] == pytest.approx(0.03, abs=1e-9)


def test_gain_table_refuses_garbled_data():
    for text in ("", GAIN_HEADER + "1 0.001 0.011 0.0014\n", GAIN_HEADER + "1 0.001 x 0.0014 0.0007\n",
                 "yes trip_none trip_latch_nfet trip_pair trip_latch_pfet\n1 0 0.01 0 0\n"):
        with pytest.raises(SizingError):
            comparator.parse_gain(text)


def test_gain_trip_at_the_search_edge_fails():
    edge = comparator.GAIN_WINDOW * (1 - 1e-3)
    comparator.parse_gain(GAIN_HEADER + f"1 0 {edge - 1e-6} 0.0004 0.0003\n")
    with pytest.raises(SizingError, match="inside"):
        comparator.parse_gain(GAIN_HEADER + f"1 0 {edge} 0.0004 0.0003\n")


def test_gain_without_the_pair_fails():
    with pytest.raises(SizingError, match="pair"):
        comparator.parse_gain(GAIN_HEADER + "1 0.001 0.001 0.0014 0.0007\n")


def test_referral_between_the_two_runs():
    data = comparator.Devices(None, None, 8.2, 12.0, (0.0, 1.0), [{"latch_nfet": 0.06}, {"latch_nfet": 0.03}])
    low, high = comparator.GAIN_WIDTHS
    assert comparator.referral(data, "latch_nfet", low) == pytest.approx(0.06, abs=1e-12)
    assert comparator.referral(data, "latch_nfet", high) == pytest.approx(0.03, abs=1e-12)
    middle = math.sqrt(low * high)
    assert comparator.referral(data, "latch_nfet", middle) == pytest.approx(math.sqrt(0.06 * 0.03), abs=1e-12)


def test_latch_referral_is_small_against_the_pair(data):
    # The pair's integration gain divides the latch's mismatch; the runs give it below a fifth.
    for corner in data.values():
        for entry in corner.gains:
            assert 0 < entry["latch_nfet"] < 0.2
            assert 0 < entry["latch_pfet"] < 0.2


# WIRING

def test_wiring_of_the_drawn_cell(result, pair):
    # TOP's own stub in the latch is met1, outside the estimate's layers, and its mirror on REF too;
    # REF's line to the trim array and the replica carries the rest.
    top, ref = comparator.wiring({"cap_pair": pair["cap_pair"], "comparator": result})
    assert top == pytest.approx(0.0, abs=1e-9)
    assert 5.0 < ref < 60.0
    assert ref == pytest.approx(result["wiring"]["ref_fF"], abs=comparator.WIRING_TOLERANCE)
