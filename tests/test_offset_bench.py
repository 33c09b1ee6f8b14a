import json
import re
from pathlib import Path

import pytest

from jester_column import devices, spec
from jester_column.benches import offset
from spice_run import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
GOOD = {"offset_lsb": -1.25, "attenuation": 0.84, "half_range_lsb": 8.35, "trim_code": 13.0,
        "residual_signed_lsb": 0.125}


@pytest.fixture(scope="module")
def sizing():
    return json.loads((ROOT / "design" / "sizing.json").read_text())


@pytest.fixture(scope="module")
def plan(sizing):
    return offset.Plan(spec.load(ROOT / spec.LIMITS, ROOT / spec.INPUTS), sizing)


def as_log(values):
    return "".join(f"{name} = {value:e}\n" for name, value in values.items())


# DECK

def test_committed_deck_is_current(plan):
    assert (ROOT / offset.DECK).read_text() == offset.deck(plan)


def test_levels_from_the_ladder(plan, sizing):
    taps = sizing["comparator"]["sizes"]["trim_taps"]["value"]
    assert plan.va == pytest.approx(4.5 * 2.5 / 128, abs=1e-12)
    assert plan.vb == pytest.approx((4.5 + taps) * 2.5 / 128, abs=1e-12)
    assert plan.vc == pytest.approx((4.5 + 8 * taps) * 2.5 / 128, abs=1e-12)


def test_kept_vectors_are_made_before_the_first_run(plan):
    # A vector made after a tran lives in that run's plot and is gone at the next one.
    lines = offset.deck(plan).splitlines()
    control = lines[lines.index(".control"):]
    first = next(index for index, line in enumerate(control) if line.lstrip().startswith("tran"))
    made = {line.split()[1] for line in control[:first] if line.startswith("let ")}
    nodes = {word for line in lines if line[:1] in "VX" for word in line.split()[1:3]}
    for line in control[first:]:
        match = re.match(r"\s*let (\w+) =", line)
        if match:
            assert match.group(1) in made, line
    assert not (made & nodes), made & nodes


def test_votes_a_bit(plan, sizing):
    # Nine of sixteen decide a majority, so all sixteen run only when the first nine split.
    text = offset.deck(plan)
    votes = sizing["comparator"]["sizes"]["votes"]["value"]
    first = votes // 2 + 1
    assert first == 9
    assert text.count(f"repeat {votes}") == plan.bits
    assert text.count(f"repeat {first}") == plan.bits
    assert text.count(f"  if high_votes < {first}") == plan.bits
    assert f"tran {offset._number(offset.TMAX)} {offset._number(votes * plan.period)} " in text
    assert f"tran {offset._number(offset.TMAX)} {offset._number(first * plan.period)} " in text
    assert f"if 2 * high_votes >= {votes}" in text


def test_no_source_on_top_or_ref(plan):
    for line in offset.deck(plan).splitlines():
        if line[:1] in "VIEGBR":
            assert " top " not in f" {line} " and " ref " not in f" {line} ", line


def test_decision_instant_inside_the_cycle():
    specification = spec.load(ROOT / spec.LIMITS, ROOT / spec.INPUTS)
    sizing = json.loads((ROOT / "design" / "sizing.json").read_text())
    plan = offset.Plan(specification, sizing)
    assert offset.TMOVE < plan.decide < plan.read(0) < plan.period


def test_plan_refuses_a_sizing_without_the_comparator(sizing):
    broken = {key: value for key, value in sizing.items() if key != "comparator"}
    with pytest.raises(offset.OffsetError):
        offset.Plan(spec.load(ROOT / spec.LIMITS, ROOT / spec.INPUTS), broken)


def test_plan_refuses_vc_off_the_ladder(sizing):
    broken = json.loads(json.dumps(sizing))
    broken["comparator"]["sizes"]["trim_taps"]["value"] = 16
    with pytest.raises(offset.OffsetError, match="off the ladder"):
        offset.Plan(spec.load(ROOT / spec.LIMITS, ROOT / spec.INPUTS), broken)


# LOG

def test_log_read_back():
    assert offset.read_log(as_log(GOOD)) == pytest.approx(GOOD, abs=1e-9)


def test_log_missing_line_fails():
    values = dict(GOOD)
    del values["half_range_lsb"]
    with pytest.raises(offset.OffsetError, match="half_range_lsb"):
        offset.read_log(as_log(values))


def test_log_repeated_line_fails():
    with pytest.raises(offset.OffsetError, match="again"):
        offset.read_log(as_log(GOOD) + "offset_lsb = 2.0\n")


def test_log_garbled_line_fails():
    with pytest.raises(offset.OffsetError):
        offset.read_log(as_log(GOOD).replace("-1.250000e+00", "-1.25.0"))


# FIGURES

def test_figures_by_hand():
    found = offset.figures(GOOD, 1.25)
    assert found["residual_lsb"] == pytest.approx(0.125, abs=1e-12)
    assert found["range_fraction"] == pytest.approx(-1.25 / 8.35, abs=1e-12)
    assert found["over_predicted_sigma"] == pytest.approx(-1.0, abs=1e-12)


@pytest.mark.parametrize("residual", [0.3, -0.3])
def test_residual_is_a_magnitude_in_both_signs(residual):
    assert offset.figures(dict(GOOD, residual_signed_lsb=residual), 1.0)["residual_lsb"] == pytest.approx(0.3,
                                                                                                         abs=1e-12)


def test_offset_just_inside_and_past_the_window():
    edge = offset.WINDOW * (1 - offset.EDGE_SHARE)
    offset.figures(dict(GOOD, offset_lsb=edge - 0.01), 1.0)
    for value in (edge, -edge):
        with pytest.raises(offset.OffsetError, match="edge"):
            offset.figures(dict(GOOD, offset_lsb=value), 1.0)


def test_trim_moving_ref_the_wrong_way_fails():
    with pytest.raises(offset.OffsetError, match="wrong way"):
        offset.figures(dict(GOOD, half_range_lsb=-8.0), 1.0)


@pytest.mark.parametrize("code", [32.0, -1.0, 12.5])
def test_code_off_the_trim_fails(code):
    with pytest.raises(offset.OffsetError, match="trim code"):
        offset.figures(dict(GOOD, trim_code=code), 1.0)


def test_attenuation_past_one_fails():
    with pytest.raises(offset.OffsetError, match="attenuation"):
        offset.figures(dict(GOOD, attenuation=1.01), 1.0)


def test_predicted_sigma_of_the_corner():
    predictions = {"comparator": {"corners": {"tt_cold": {"offset_sigma_lsb": 1.2}}}}
    assert offset.predicted_sigma(predictions, "tt_cold") == 1.2
    with pytest.raises(offset.OffsetError, match="ff_hot"):
        offset.predicted_sigma(predictions, "ff_hot")
    with pytest.raises(offset.OffsetError):
        offset.predicted_sigma({"comparator": {"corners": {"tt_cold": {"offset_sigma_lsb": 0}}}}, "tt_cold")


def test_post_without_a_log_fails(tmp_path):
    with pytest.raises(offset.OffsetError, match="run.log"):
        offset.post(tmp_path, "tt_cold")


def test_post_without_predictions_fails(tmp_path):
    (tmp_path / offset.LOG).write_text(as_log(GOOD))
    with pytest.raises(offset.OffsetError):
        offset.post(tmp_path, "tt_cold", predictions_path=tmp_path / "none.json")


def test_post_reads_the_committed_prediction(tmp_path):
    (tmp_path / offset.LOG).write_text(as_log(GOOD))
    predictions = json.loads((ROOT / offset.PREDICTIONS).read_text())
    sigma = predictions["comparator"]["corners"]["ss_hot"]["offset_sigma_lsb"]
    found = offset.post(tmp_path, "ss_hot", predictions_path=ROOT / offset.PREDICTIONS)
    assert found["over_predicted_sigma"] == pytest.approx(-1.25 / sigma, abs=1e-12)


# SECOND SIMULATION

def schematic_deck(plan, extra=()):
    """The deck without mismatch on the schematic netlists at ff_hot (fast devices, low resistance and
    capacitance, the models the sign-off's header names), where the trim units are lightest."""
    combined = devices.kit_root()
    models = ["continuous/parameters_fet_ff.spice", "continuous/parameters_res_low.spice",
              "continuous/parameters_cap_low.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
              "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/ff.spice",
              "corners/ff/specialized_cells.spice", "rescap/res_low__cap_low.spice",
              "rescap/res_low__cap_low__lin.spice"]
    deck = offset.deck(plan).splitlines()
    return [deck[0], ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
            *[f".include {combined / model}" for model in models], ".temp 85", ".param vdd=3.3 vddl=1.8 vref=2.5",
            f'.include "{ROOT / "cells" / "cap_pair.spice"}"', f'.include "{ROOT / "cells" / "comparator.spice"}"',
            *extra, *deck[1:]]


@pytest.fixture(scope="module")
def simulated(plan, tmp_path_factory):
    return offset.read_log(run_ngspice(tmp_path_factory.mktemp("offset"), schematic_deck(plan)))


@pytest.fixture(scope="module")
def loaded(plan, tmp_path_factory):
    """The same with 15 fF more on REF."""
    return offset.read_log(run_ngspice(tmp_path_factory.mktemp("loaded"), schematic_deck(plan, ["Cload ref 0 15f"])))


def test_half_range_against_the_prediction(simulated):
    predicted = json.loads((ROOT / offset.PREDICTIONS).read_text())["comparator"]["corners"]["ff_hot"]
    assert simulated["half_range_lsb"] == pytest.approx(predicted["half_range_lsb"], rel=0.05)


def test_kickback_stays_off_ref(simulated, loaded, sizing):
    # 15 fF more on REF moves the offset by Q x 15 fF / C_REF^2 at the comparator, where Q is the charge
    # REF gives up before the decision. With the gates isolated that is RST's injection alone; the
    # pair's kick-back, some 40 fC, would move it ten times as far if it reached REF.
    corner = sizing["comparator"]["corners"]["ff_hot"]
    c_ref = corner["c_ref_fF"] - sizing["comparator"]["wiring"]["ref_fF"]
    shift_mv = (loaded["offset_lsb"] - simulated["offset_lsb"]) * (2500 / 1024) * corner["attenuation"]
    charge = shift_mv * 1e-3 * c_ref ** 2 / 15.0
    assert abs(charge) < 0.1 * corner["kickback_fC"]


def test_search_centres_the_residual(simulated):
    step = simulated["half_range_lsb"] / 15.5
    assert abs(simulated["residual_signed_lsb"]) <= step / 2 + 0.02
    expected = simulated["offset_lsb"] - step * (simulated["trim_code"] - 15.5)
    assert simulated["residual_signed_lsb"] == pytest.approx(expected, abs=0.05)


def test_deck_holds_its_tolerance(plan):
    # At the default reltol of 1e-3 the votes of a trim bit came out two codes off.
    assert ".options reltol=0.0001 rshunt=1e15" in offset.deck(plan).splitlines()


# VOTES
# The deck's own trim search on an ideal D: each bit's runs see the same decisions, one a cycle, so
# every bit is kept or cleared alike and the code is 0 or 31.

def control_search(plan):
    lines = offset.deck(plan).splitlines()
    control = lines[lines.index(".control"):]
    start = next(index for index, line in enumerate(control) if line.startswith("* TRIM SEARCH"))
    end = next(index for index, line in enumerate(control) if line == "print full_votes")
    setup = next(index for index, line in enumerate(control) if line.startswith("* UNTRIMMED OFFSET"))
    return control[:setup] + control[start:end + 1]


def decisions(plan, highs):
    """D as a PWL: high through the read instant of every cycle listed in highs."""
    points = [(0.0, 0.0)]
    for cycle in range(plan.votes):
        read = plan.read(cycle)
        level = 1.8 if cycle in highs else 0.0
        points += [(read - 5e-9, points[-1][1]), (read - 4e-9, level)]
    points.append((plan.votes * plan.period + 1e-6, points[-1][1]))
    return " ".join(f"{time:.12g} {value:g}" for time, value in points)


def run_votes(plan, tmp_path, highs):
    names = [f"x{bit}" for bit in range(plan.bits)] + ["h"]
    lines = ["* vote logic on an ideal D", f"Vd d 0 pwl({decisions(plan, highs)})", "Rd d 0 1k",
             "Vin c1 0 pulse(0 0 1 1n 1n 1 2)", "Rin c1 0 1k"]
    for name in names:
        lines += [f"V{name} {name} 0 pulse(0 0 1 1n 1n 1 2)", f"R{name} {name} 0 1k",
                  f"V{name}b {name}b 0 pulse(0 0 1 1n 1n 1 2)", f"R{name}b {name}b 0 1k"]
    lines += control_search(plan) + [".endc", ".end"]
    log = run_ngspice(tmp_path, lines, timeout=60)
    found = dict(re.findall(r"^(trim_code|full_votes) = (\S+)", log, re.MULTILINE))
    return int(float(found["trim_code"])), int(float(found["full_votes"]))


@pytest.mark.parametrize("highs, code, reruns", [
    (set(), 31, 0),                             # nine lows: kept without the other seven
    (set(range(9)), 0, 0),                      # nine highs: cleared without the other seven
    (set(range(4)) | set(range(9, 13)), 0, 5),  # 4 of 9, then 8 of 16: a tie clears
    (set(range(5, 9)) | set(range(12, 16)), 0, 5),  # the same votes in another order
    (set(range(5)) | set(range(9, 11)), 31, 5),      # 5 of 9, then 7 of 16 high: kept
    (set(range(4, 9)) | set(range(14, 16)), 31, 5),  # the same in another order
])
def test_votes_by_majority_in_both_orders(plan, tmp_path, highs, code, reruns):
    assert run_votes(plan, tmp_path, highs) == (code, reruns)
