import json
import math
from pathlib import Path

import numpy as np
import pytest

from jester_column import mos, spec
from jester_column.sizing import sample_switch
from jester_column.sizing.cap_pair import SizingError
from jester_column.sizing.tap_mux import Options, tap_voltages

ROOT = Path(__file__).resolve().parents[1]
LSB_MV = 2500 / 1024
TARGET_MV = 0.25 * LSB_MV
VOLTAGES = tap_voltages(2.5, 128)


@pytest.fixture(scope="module")
def specification():
    return spec.load(ROOT / spec.LIMITS, ROOT / spec.INPUTS)


@pytest.fixture(scope="module")
def committed():
    return json.loads((ROOT / "design" / "sizing.json").read_text())


@pytest.fixture(scope="module")
def sized(committed):
    """The committed sizing and its predictions."""
    predictions = json.loads((ROOT / "design" / "predictions.json").read_text())
    return committed, predictions["sampling"]


# BUDGET
def test_hand_figures_assume_the_spec(specification):
    converter = specification.converter
    assert converter.clock_period * 1e9 == pytest.approx(250.0, abs=1e-9)
    assert (converter.sample_clocks, converter.clocks_per_conversion) == (4, 16)
    assert specification.tap_mux.settling_time * 1e9 == pytest.approx(200.0, abs=1e-9)
    assert specification.limit("sample_settling", "max") == 0.25


def test_budget_by_hand(specification):
    # 1 pF of line, 0.5 pF of node, 50 uS, 5 uA, a line from 0.8 V down to 0.3 V, C1 from 2.49 V, 2 kohm
    network = sample_switch.Network(line=1e-12, node=0.5e-12, conductance=50e-6, current=5e-6, top=0.8,
                                    bright=0.3, far=2.49)
    found = sample_switch.budget(specification, network, 2e3)

    # sampling phase: 1.5 pF / 50 uS + 2 kohm x 0.5 pF, and C1 brings a third of 2.19 V
    assert found["follower_tau_ns"] == pytest.approx(30.0, abs=1e-9)
    assert found["switch_tau_ns"] == pytest.approx(1.0, abs=1e-9)
    assert found["tau_ns"] == pytest.approx(31.0, abs=1e-9)
    assert found["share_step_mV"] == pytest.approx(730.0, abs=1e-9)
    assert found["slew_ns"] == pytest.approx(730e-3 * 1.5e-12 / 5e-6 * 1e9, abs=1e-9)
    assert found["slew_ns"] == pytest.approx(219.0, abs=1e-9)
    settle = 31.0 * math.log(730.0 / TARGET_MV)
    assert found["settle_ns"] == pytest.approx(settle, abs=1e-9)
    assert found["sampling_ns"] == pytest.approx(219.0 + settle, abs=1e-9)
    assert found["sampling_window_ns"] == pytest.approx(3 * 250, abs=1e-9)
    assert found["held_error_lsb"] == pytest.approx(730.0 * math.exp(-(750 - 219) / 31.0) / LSB_MV, rel=1e-6)

    # conversion phase: the line alone, 1 pF / 50 uS, down 0.5 V at 5 uA
    assert found["row_step_mV"] == pytest.approx(500.0, abs=1e-9)
    assert found["row_slew_ns"] == pytest.approx(100.0, abs=1e-9)
    assert found["row_settle_ns"] == pytest.approx(20.0 * math.log(500.0 / TARGET_MV), abs=1e-9)
    assert found["row_ns"] == pytest.approx(100.0 + 20.0 * math.log(500.0 / TARGET_MV), abs=1e-9)
    assert found["row_window_ns"] == pytest.approx(12 * 250, abs=1e-9)

    # row select inside the sampling phase: from (1 pF x 0.8 V + 0.5 pF x 2.49 V) / 1.5 pF down to 0.3 V,
    # slewing at 1.5 pF / 5 uA = 0.3 ns/mV
    step_mv = (0.8 + 0.5 * 2.49) / 1.5 * 1e3 - 300.0
    assert step_mv == pytest.approx(1063.333, abs=1e-3)
    hand = 0.3 * step_mv + 31.0 * math.log(step_mv / TARGET_MV)
    assert found["row_in_sampling_ns"] == pytest.approx(hand, abs=1e-9)
    assert found["row_in_sampling_full_range_ns"] == pytest.approx(750.0 + 31.0 * math.log(4096), abs=1e-9)


# LEAST SWITCH
PAIRS = [(2.0, 2.0), (1.0, 3.0), (1.0, 1.0), (2.0, 1.0)]  # areas 4, 4, 2 and 3 um
LIMIT_OHM = 0.1 * 1.7e-12 / 50e-6 / 0.6e-12  # with 0.1 pF of Ssw on the line and on the node


def gates(resistances, on=0.1e-12):
    """Options with each resistance at its peak at mid range and half that elsewhere, so only the worst
    over the range counts."""
    shape = np.full(len(VOLTAGES), 0.5)
    shape[len(VOLTAGES) // 2] = 1.0
    resistance = np.array([value * shape for value in resistances])
    return Options(PAIRS, resistance, np.full((len(PAIRS), len(VOLTAGES)), on), np.zeros((len(PAIRS), len(VOLTAGES))),
                   np.zeros(len(PAIRS)))


def values(conductance=50e-6):
    return {"line": 1e-12, "node": 0.5e-12, "conductance": conductance, "current": 5e-6, "top": 0.8, "bright": 0.3,
            "far": 2.49}


def test_least_area_option_that_meets_the_share(specification):
    found = {"tt_hot": (gates([3e3, 3e3, 8e3, 5e3]), values())}
    assert sample_switch.least_switch(specification, found, VOLTAGES) == 3


@pytest.mark.parametrize("scale, chosen", [(1 - 1e-6, 3), (1 + 1e-6, 1)])
def test_share_just_inside_and_past(specification, scale, chosen):
    # Past the share the next area is 4 um twice over, and the narrower nfet comes first.
    found = {"tt_hot": (gates([3e3, 3e3, 8e3, LIMIT_OHM * scale]), values())}
    assert sample_switch.least_switch(specification, found, VOLTAGES) == chosen


@pytest.mark.parametrize("order", [("tt_hot", "ss_hot"), ("ss_hot", "tt_hot")])
def test_least_switch_meets_every_corner(specification, order):
    meets, misses = order
    found = {meets: (gates([3e3, 3e3, 8e3, 5e3]), values()),
             misses: (gates([3e3, 3e3, 8e3, 5e3]), values(conductance=60e-6))}
    assert sample_switch.least_switch(specification, found, VOLTAGES) == 1
    assert sample_switch.least_switch(specification, dict(reversed(found.items())), VOLTAGES) == 1


def test_no_switch_meets_the_share(specification):
    found = {"tt_hot": (gates([9e3, 9e3, 9e3, 9e3]), values())}
    assert sample_switch.least_switch(specification, found, VOLTAGES) is None


# WORST CORNERS
class Selectors:
    def gate(self, width_n, width_p):
        flat = np.full(len(VOLTAGES), 5e3)
        return flat, flat * 0, flat * 0


def size_with(monkeypatch, specification, committed, corners):
    """size() on one option at every corner: 100 uS and 1 kohm, unless corners gives (conductance, ohm)."""
    found = {}
    for corner in specification.corners:
        conductance, ohm = corners.get(corner.name, (100e-6, 1e3))
        option = Options([(1.0, 1.0)], np.full((1, len(VOLTAGES)), ohm), np.zeros((1, len(VOLTAGES))),
                         np.zeros((1, len(VOLTAGES))), np.zeros(1))
        found[corner.name] = (option, values(conductance))
    monkeypatch.setattr(mos, "switches", lambda *arguments, **options: Selectors())
    monkeypatch.setattr(sample_switch, "networks", lambda *arguments: found)
    sized = dict(committed, pixel_bias={})
    result = sample_switch.size(specification, sized=sized)
    return {constraint["name"].split(",")[0].split(":")[0]: constraint for constraint in result["constraints"]}, result


@pytest.mark.parametrize("slow, other", [("tt_cold", "ss_hot"), ("ss_hot", "tt_cold")])
def test_worst_sampling_and_row_corner(monkeypatch, specification, committed, slow, other):
    constraints, result = size_with(monkeypatch, specification, committed, {slow: (50e-6, 1e3), other: (60e-6, 1e3)})
    corners = result["corners"]
    sampling_phase = constraints["sampling phase"]
    assert sampling_phase["name"].endswith(f"at {slow}")
    assert sampling_phase["figure"] == max(figures["sampling_ns"] for figures in corners.values())
    row = constraints["conversion phase"]
    assert row["name"].endswith(f"at {slow}")
    assert row["figure"] == max(figures["row_ns"] for figures in corners.values())
    assert f"worst at {slow}" in result["timing"]["row_in_sampling_about"]


@pytest.mark.parametrize("heavy, light", [("tt_cold", "ss_hot"), ("ss_hot", "tt_cold")])
def test_worst_share_corner(monkeypatch, specification, committed, heavy, light):
    constraints, result = size_with(monkeypatch, specification, committed,
                                    {heavy: (100e-6, 2e3), light: (100e-6, 1.5e3)})
    share = constraints["Ssw's share of the sampling time constant"]
    assert share["name"].endswith(f"at {heavy}")
    assert share["figure"] == pytest.approx(1.0 / 15.0, abs=1e-9)
    assert result["corners"][light]["switch_share"] == pytest.approx(0.75 / 15.0, abs=1e-9)


@pytest.mark.parametrize("slow_switch, fast_follower", [("tt_cold", "ss_hot"), ("ss_hot", "tt_cold")])
def test_share_constraint_takes_the_largest_share(monkeypatch, specification, committed, slow_switch, fast_follower):
    # 2 kohm on 15 ns is a share of 0.067; 1.5 kohm on 1.5 pF / 140 uS = 10.7 ns is 0.070, the larger.
    constraints, result = size_with(monkeypatch, specification, committed,
                                    {slow_switch: (100e-6, 2e3), fast_follower: (140e-6, 1.5e3)})
    share = constraints["Ssw's share of the sampling time constant"]
    assert share["figure"] == pytest.approx(0.75 / (1.5e-12 / 140e-6 * 1e9), abs=1e-9)
    assert share["name"].endswith(f"at {fast_follower}")
    assert result["corners"][slow_switch]["switch_tau_ns"] > result["corners"][fast_follower]["switch_tau_ns"]


def test_share_constraint_of_the_sizing_is_its_largest(sized):
    sizing, _ = sized
    shares = {name: figures["switch_tau_ns"] / figures["follower_tau_ns"]
              for name, figures in sizing["sample_switch"]["corners"].items()}
    constraint = next(c for c in sizing["sample_switch"]["constraints"] if c["name"].startswith("Ssw's share"))
    worst = max(shares, key=shares.get)
    assert constraint["name"].endswith(f"at {worst}")
    assert constraint["figure"] == pytest.approx(shares[worst], abs=1e-6)


def test_refuses_without_the_pixel_bias(specification, committed):
    sized = {name: entry for name, entry in committed.items() if name != "pixel_bias"}
    with pytest.raises(SizingError, match="pixel_bias must be sized"):
        sample_switch.size(specification, sized=sized)


# PREDICTION
def test_predicted_time_constant_by_hand(sized):
    sizing, predictions = sized
    figures = sizing["sample_switch"]["corners"]["ss_hot"]
    hand = (figures["line_fF"] + figures["node_fF"]) / figures["line_conductance_uS"] \
        + figures["switch_ohm"] * figures["node_fF"] * 1e-6
    assert predictions["corners"]["ss_hot"]["tau_ns"] == pytest.approx(hand, rel=0.01)


# NOISE
def test_ktc_by_hand(specification):
    # sqrt(k x 358.15 K / 640 fF) = 87.9 uV at TOP, over an attenuation of 0.8
    sized = {"comparator": {"corners": {"tt_hot": {"c_top_fF": 640.0, "injection_fC": 0.2, "attenuation": 0.8}}}}
    found = sample_switch.noise(specification, sized, specification.corner("tt_hot"))
    hand = math.sqrt(1.380649e-23 * 358.15 / 640e-15) * 1e6 / 0.8
    assert hand == pytest.approx(109.9, abs=0.1)
    assert found["ktc_input_uV"] == pytest.approx(hand, abs=1e-6)
    assert found["ktc_input_lsb"] == pytest.approx(hand * 1e-3 / LSB_MV, abs=1e-9)


def test_noise_refuses_a_comparator_without_the_corner(specification):
    sized = {"comparator": {"corners": {"tt_cold": {"c_top_fF": 640.0, "injection_fC": 0.2, "attenuation": 0.8}}}}
    with pytest.raises(SizingError, match="tt_hot"):
        sample_switch.noise(specification, sized, specification.corner("tt_hot"))
