import json
import re
from pathlib import Path

import pytest

from jester_column import devices, spec
from jester_column.benches import sampling as bench
from spice_run import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
GOOD = {"error_lsb": 0.125, "error_signed_lsb": -0.125, "tau_ns": 25.3, "reset_step_mv": -0.24, "swing_mv": 402.3,
        "share_mv": 737.9, "drift_mv_us": 0.12, "line_dark_v": 0.788, "line_final_v": 0.386}
OFFSET = 2e-3       # V of TOP above VCM that the stand-in reset leaves
DRIFT_RATE = 2e3    # V/s put on the line, 2 mV/us


@pytest.fixture(scope="module")
def specification():
    return spec.load(ROOT / spec.LIMITS, ROOT / spec.INPUTS)


@pytest.fixture(scope="module")
def plan(specification, sizing):
    return bench.Plan(specification, sizing)


def as_log(values):
    return "".join(f"{name} = {value:e}\n" for name, value in values.items())


# LOG
def test_log_read_back():
    assert bench.read_log(as_log(GOOD)) == pytest.approx(GOOD, abs=1e-9)


def test_log_missing_figure_fails():
    values = dict(GOOD)
    del values["share_mv"]
    with pytest.raises(bench.SamplingBenchError, match="share_mv"):
        bench.read_log(as_log(values))


def test_log_without_a_tail_takes_the_note():
    values = {name: value for name, value in GOOD.items() if name != "tau_ns"}
    found = bench.read_log(as_log(values) + "note: the settling tail was not seen so no time constant is printed\n")
    assert "tau_ns" not in found
    assert found["error_lsb"] == 0.125


def test_log_without_a_tail_or_its_note_fails():
    values = {name: value for name, value in GOOD.items() if name != "tau_ns"}
    with pytest.raises(bench.SamplingBenchError, match="neither tau_ns nor the note"):
        bench.read_log(as_log(values))


def test_log_repeated_figure_fails():
    with pytest.raises(bench.SamplingBenchError, match="again"):
        bench.read_log(as_log(GOOD) + "tau_ns = 30.0\n")


def test_log_garbled_figure_fails():
    with pytest.raises(bench.SamplingBenchError):
        bench.read_log(as_log(GOOD).replace("2.530000e+01", "2.53.0"))


@pytest.mark.parametrize("unsigned", [0.126, -0.125])
def test_log_error_not_the_size_of_the_signed_one_fails(unsigned):
    with pytest.raises(bench.SamplingBenchError, match="size of error_signed_lsb"):
        bench.read_log(as_log(dict(GOOD, error_lsb=unsigned)))


def test_log_with_a_negative_error_as_ngspice_prints_it():
    text = as_log(GOOD).replace("error_lsb = 1.250000e-01", "error_lsb = 1.028064e+00")
    text = text.replace("error_signed_lsb = -1.250000e-01", "error_signed_lsb = -1.02806e+00")
    assert bench.read_log(text)["error_signed_lsb"] == pytest.approx(-1.02806, abs=1e-9)


@pytest.mark.parametrize("unsigned, signed, refused", [
    (1.028064, -1.02806, False), (1.02806, -1.028064, False),
    (1.0, -1.0001, True), (1.0001, -1.0, True),
])
def test_log_error_just_inside_and_past_the_printed_digit(unsigned, signed, refused):
    # The two agree to a relative 1e-5; a relative 1e-4 is a different figure.
    values = dict(GOOD, error_lsb=unsigned, error_signed_lsb=signed)
    if refused:
        with pytest.raises(bench.SamplingBenchError, match="size of error_signed_lsb"):
            bench.read_log(as_log(values))
    else:
        assert bench.read_log(as_log(values))["error_lsb"] == pytest.approx(unsigned, abs=1e-9)


@pytest.mark.parametrize("tau", [0.0, -25.3])
def test_log_time_constant_not_positive_fails(tau):
    with pytest.raises(bench.SamplingBenchError, match="not positive"):
        bench.read_log(as_log(dict(GOOD, tau_ns=tau)))


# PLAN
@pytest.mark.parametrize("entry", ["sample_switch", "pixel_bias", "comparator"])
def test_plan_refuses_a_sizing_without(specification, sizing, entry):
    broken = {name: value for name, value in sizing.items() if name != entry}
    with pytest.raises(bench.SamplingBenchError, match=entry):
        bench.Plan(specification, broken)


def test_integration_just_inside_and_past_the_row_move(specification, sizing):
    # 20 nA from 200 ns must be done by the row move at 1000 ns: 16 fC at most.
    assert specification.pixel.photocurrent == 20e-9
    inside = json.loads(json.dumps(sizing))
    inside["pixel_bias"]["neighbour"]["full_charge_fC"] = 15.99
    assert bench.Plan(specification, inside).integration * 1e9 == pytest.approx(799.5, abs=1e-6)
    past = json.loads(json.dumps(sizing))
    past["pixel_bias"]["neighbour"]["full_charge_fC"] = 16.0
    with pytest.raises(bench.SamplingBenchError, match="does not end before the row select moves"):
        bench.Plan(specification, past)


# DECK TIMING
def edges(text, source):
    """(time in ns, rising) of every move of a PWL source in the deck."""
    line = next(line for line in text.splitlines() if line.split()[:1] == [source])
    values = [float(word) for word in re.search(r"pwl\(([^)]*)\)", line).group(1).split()]
    points = list(zip(values[::2], values[1::2]))
    return [(start * 1e9, after > before) for (start, before), (_, after) in zip(points, points[1:]) if after != before]


def measured_at(text, name):
    return float(re.search(rf"^meas tran {name} \S+ \S+ at=(\S+)$", text, re.MULTILINE).group(1)) * 1e9


def test_sm_opens_at_the_falling_edge_before_ssw_closes(plan):
    text = bench.deck(plan)
    [(sm_opens, sm_rising)] = edges(text, "Vsm")
    (ssw_closes, closing), _ = edges(text, "Vssw")
    assert not sm_rising and closing
    assert ssw_closes - sm_opens == pytest.approx(50.0, abs=1e-6)
    assert [(time, not rising) for time, rising in edges(text, "Vsswb")] == edges(text, "Vssw")


def test_rst_opens_at_the_last_rising_edge_and_ssw_at_its_falling_edge(plan):
    text = bench.deck(plan)
    (ssw_closes, _), (ssw_opens, closing) = edges(text, "Vssw")
    rst_opens, rising = edges(text, "Vrst")[-1]
    assert not rising and not closing
    assert rst_opens - ssw_closes == pytest.approx(750.0, abs=1e-6)
    assert ssw_opens - rst_opens == pytest.approx(200.0, abs=1e-6)


def test_plan_refuses_edges_out_of_order(specification, sizing):
    swapped = json.loads(json.dumps(sizing))
    events = swapped["sample_switch"]["timing"]["events_ns"]
    events["rst_opens"], events["ssw_opens"] = events["ssw_opens"], events["rst_opens"]
    with pytest.raises(bench.SamplingBenchError, match="not in the order"):
        bench.Plan(specification, swapped)


def test_row_select_moves_at_trow(plan):
    text = bench.deck(plan)
    assert edges(text, "Vrow_dark") == [(pytest.approx(bench.TROW * 1e9, abs=1e-6), False)]
    assert edges(text, "Vrow_bright") == [(pytest.approx(bench.TROW * 1e9, abs=1e-6), True)]


def test_error_read_as_rst_opens(plan):
    text = bench.deck(plan)
    rst_opens, _ = edges(text, "Vrst")[-1]
    assert measured_at(text, "held_v") == pytest.approx(rst_opens, abs=1e-6)
    assert measured_at(text, "top_held") == pytest.approx(rst_opens, abs=1e-6)


# MEASUREMENT LOGIC ON IDEAL CELLS
def ports(cell):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    return re.search(rf"^\.subckt {cell} (.*)$", text, re.MULTILINE).group(1)


def stand_ins(plan, offset):
    """The cells as ideal parts: a current sink, switches, capacitors, and a reset that leaves TOP
    offset above VCM. The tap mux holds C1 on the top tap and C2 on V5, the deck's code."""
    trims = range(plan.switch.bits)
    return [
        f".model ideal sw vt={plan.vdd / 2:g} vh=0 ron=100 roff=1e12",
        f".subckt pixel_bias {ports('pixel_bias')}", f"Isink LINE VSS dc {plan.bias:g}", ".ends",
        f".subckt sample_switch {ports('sample_switch')}", "Sssw LINE C1 SSW VSS ideal",
        *[f"Rtrim{bit} T{bit} V5 1k" for bit in trims], ".ends",
        f".subckt tap_mux {ports('tap_mux')}", f"Sm C1 T{plan.taps - 1} SM VSS ideal",
        f"Sl C2 T{plan.comparator.v5_tap} SM VSS ideal", ".ends",
        f".subckt cap_pair {ports('cap_pair')}", "Cc1 C1 TOP 500f", "Cc2 C2 TOP 60f",
        *[f"Ctrim{bit} T{bit} TOP 4f" for bit in trims], ".ends",
        f".subckt comparator {ports('comparator')}", f"Voffset reset VCM dc {offset:g}", "Srst TOP reset RST VSS ideal",
        "Sref REF VCM RST VSS ideal", "Cin TOP VSS 20f", "Cref REF VSS 600f", "Rd D VSS 1meg", "Rdb DB VSS 1meg",
        ".ends",
    ]


def standing_deck(plan, specification, offset, rate):
    """The deck on the stand-ins, with a source between the pixels and the line that ramps at rate."""
    converter = specification.converter
    deck = bench.deck(plan).splitlines()
    lines = [deck[0], f".lib {devices.kit_root() / devices.LIBRARY} tt", ".temp 27",
             f".param vdd={converter.vdd:g} vddl={converter.vddl:g} vref={converter.vref:g}", *stand_ins(plan, offset)]
    for line in deck[1:]:
        if line.split()[:1] in (["Xdark"], ["Xbright"]):
            line = line.replace(" line ", " pixels ")
        lines.append(line)
        if line.startswith("Xbright "):
            lines.append(f"Vdrift line pixels pwl(0 0 {plan.final:.9g} {rate * plan.final:.9g})")
    return lines


@pytest.fixture(scope="module")
def standing(plan, specification, tmp_path_factory):
    """The log of one stand-in run, each run once; called inside the tests so a failed run fails every
    test that needs it."""
    logs = {}

    def run(offset, rate=0.0):
        if (offset, rate) not in logs:
            logs[offset, rate] = run_ngspice(tmp_path_factory.mktemp("sampling"),
                                             standing_deck(plan, specification, offset, rate))
        return logs[offset, rate]

    return run


def printed(log):
    """The deck's print lines, read apart from read_log so that the measurement is checked on its own."""
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE)}


@pytest.mark.parametrize("offset", [OFFSET, -OFFSET])
def test_top_offset_counts_against_the_input(plan, standing, offset):
    # TOP left 2 mV high at RST's opening reads as an input 2 mV / (C1 / C_TOP) low, -1.03 LSB.
    figures = printed(standing(offset))
    assert figures["error_signed_lsb"] == pytest.approx(-offset / plan.attenuation / plan.lsb, abs=0.02)
    assert figures["error_lsb"] == pytest.approx(abs(figures["error_signed_lsb"]), abs=1e-4)
    assert figures["tau_ns"] > 0 and figures["swing_mv"] > 0 and figures["share_mv"] > 0


def test_line_drift_taken_back_out(plan, standing):
    # 2 mV/us left in would move the error by 2 mV/us x 1.01 us = 0.83 LSB; the ramp's lag
    # behind the follower's 25 ns costs 0.02 LSB.
    still, drifting = printed(standing(OFFSET)), printed(standing(OFFSET, DRIFT_RATE))
    assert drifting["drift_mv_us"] - still["drift_mv_us"] == pytest.approx(DRIFT_RATE * 1e-3, abs=0.02)
    assert DRIFT_RATE * (plan.final - plan.frozen) / plan.lsb > 0.8
    assert drifting["error_signed_lsb"] == pytest.approx(still["error_signed_lsb"], abs=0.05)


def test_read_log_takes_a_positive_error(standing):
    assert bench.read_log(standing(-OFFSET))["error_signed_lsb"] > 0


def test_read_log_takes_a_negative_error(standing):
    assert bench.read_log(standing(OFFSET))["error_signed_lsb"] < 0
