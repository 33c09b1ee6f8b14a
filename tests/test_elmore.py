import dataclasses
import math

import numpy as np
import pytest

from jester_column import settling
from jester_column.settling import Gate

TREE = Gate(resistance=4e3, on=2.5e-15, off=1.4e-15)
SERIES = Gate(resistance=3e3, on=3.4e-15, off=2.0e-15)
LOAD = 105e-15
LADDER = 7e3


def ns(value):
    return value * 1e9


# HAND CALCULATIONS

def test_two_node_rc():
    # R1 = 1 kohm to node 1 (1 pF), R2 = 2 kohm on to node 2 (0.5 pF): R1 (C1 + C2) + R2 C2 = 2.5 ns
    ladder, terms = settling.chain(0.0, 0.0, [(1e3, 1e-12), (2e3, 0.5e-12)], columns=1)
    assert ns(ladder + sum(terms)) == pytest.approx(2.5, abs=1e-9)
    assert ns(terms[0]) == pytest.approx(1.5, abs=1e-9)


def test_ladder_sees_every_column():
    # 1 kohm ladder, two columns of 10 fF at the tap and 1 kohm to 100 fF: 1k x 2 x 110f + 1k x 100f
    ladder, terms = settling.chain(1e3, 10e-15, [(1e3, 100e-15)], columns=2)
    assert ns(ladder) == pytest.approx(0.22, abs=1e-9)
    assert ns(terms[0]) == pytest.approx(0.1, abs=1e-9)


def test_vm_path_by_hand():
    # One level and the series gate: the tap node holds the leaf gate on; the tree's output one
    # open gate, the leaf's far side and Sm; C1 Sm's far side and the load.
    parts = settling.vm_parts(1e3, Gate(1e3, 1e-15, 0.5e-15), Gate(2e3, 2e-15, 1e-15), 100e-15, columns=1, levels=1)
    output = 1e-15 + 0.5e-15 + 2e-15
    c1 = 2e-15 + 100e-15
    assert ns(parts["ladder"]) == pytest.approx(1e3 * (1e-15 + output + c1) * 1e9, abs=1e-9)
    assert ns(parts["tree"]) == pytest.approx(1e3 * (output + c1) * 1e9, abs=1e-9)
    assert ns(parts["series"]) == pytest.approx(2e3 * c1 * 1e9, abs=1e-9)
    assert parts["total"] == parts["ladder"] + parts["tree"] + parts["series"]


def test_seven_levels_by_hand():
    # Inner nodes hold 2 on + 1 off; 21 inner-node terms below the seven gates.
    tree = Gate(1e3, 1e-15, 0.5e-15)
    parts = settling.vm_parts(0.0, tree, Gate(0.0, 0.0, 0.0), 0.0, columns=8, levels=7)
    inner = 2.5e-15
    output = 1.5e-15
    assert ns(parts["tree"]) == pytest.approx(1e3 * (21 * inner + 7 * output) * 1e9, abs=1e-9)


def test_thevenin_of_a_string():
    assert settling.thevenin(5e3, 63, 128) == pytest.approx(5e3 * (1 - (0.5 / 128) ** 2 * 4), rel=1e-12)
    assert settling.thevenin(5e3, 0, 128) == pytest.approx(4 * 5e3 * (0.5 / 128) * (127.5 / 128), rel=1e-12)
    with pytest.raises(settling.SettlingError, match="tap 128"):
        settling.thevenin(5e3, 128, 128)


def test_arrays_broadcast():
    tree = Gate(np.array([[1e3], [2e3]]), 1e-15, 0.5e-15)
    parts = settling.vm_parts(np.array([1e3, 2e3, 3e3]), tree, SERIES, LOAD, columns=8)
    assert parts["total"].shape == (2, 3)
    assert np.all(np.diff(parts["total"], axis=0) > 0) and np.all(np.diff(parts["total"], axis=1) > 0)


# SENSE OF EACH PART

def vm_total(ladder=LADDER, tree=TREE, series=SERIES, load=LOAD, columns=8):
    return settling.vm_parts(ladder, tree, series, load, columns)


@pytest.mark.parametrize("change, part", [
    ({"ladder": 1.1 * LADDER}, "ladder"),
    ({"load": 1.1 * LOAD}, "series"),
    ({"columns": 9}, "ladder"),
    ({"tree": dataclasses.replace(TREE, resistance=1.1 * TREE.resistance)}, "tree"),
    ({"tree": dataclasses.replace(TREE, on=1.1 * TREE.on)}, "tree"),
    ({"tree": dataclasses.replace(TREE, off=1.1 * TREE.off)}, "tree"),
    ({"series": dataclasses.replace(SERIES, resistance=1.1 * SERIES.resistance)}, "series"),
    ({"series": dataclasses.replace(SERIES, on=1.1 * SERIES.on)}, "series"),
])
def test_each_part_raises_tau(change, part):
    before, after = vm_total(), vm_total(**change)
    assert after["total"] > before["total"]
    assert after[part] > before[part]


def test_series_gate_open_side_is_not_on_the_path():
    wider = dataclasses.replace(SERIES, off=10 * SERIES.off)
    assert vm_total(series=wider)["total"] == vm_total()["total"]


@pytest.mark.parametrize("change", [
    {"ladder_ohm": 1.1 * LADDER}, {"load": 1.1 * 64e-15}, {"tree": dataclasses.replace(TREE, resistance=5e3)},
    {"tree": dataclasses.replace(TREE, off=2e-15)},
])
def test_vl_parts_rise(change):
    values = {"ladder_ohm": LADDER, "tree": TREE, "load": 64e-15, "columns": 8}
    before = settling.vl_parts(**values)["total"]
    values.update(change)
    assert settling.vl_parts(**values)["total"] > before
    cal = {"ladder_ohm": LADDER, "gate": TREE, "load": 64e-15, "columns": 8}
    cal_before = settling.cal_parts(**cal)["total"]
    cal.update({("gate" if key == "tree" else key): value for key, value in change.items()})
    assert settling.cal_parts(**cal)["total"] > cal_before


def test_cal_path_by_hand():
    parts = settling.cal_parts(1e3, Gate(2e3, 1e-15, 0.5e-15), 60e-15, columns=8, tap_open=1)
    node = 1e-15 + 0.5e-15 + 60e-15
    assert ns(parts["ladder"]) == pytest.approx(1e3 * 8 * (1.5e-15 + node) * 1e9, abs=1e-9)
    assert ns(parts["select"]) == pytest.approx(2e3 * node * 1e9, abs=1e-9)


def test_empty_chain_refused():
    with pytest.raises(settling.SettlingError, match="at least one column"):
        settling.chain(1e3, 0.0, [], columns=8)


def test_wiring_adds_to_each_node():
    bare = settling.vm_parts(LADDER, TREE, SERIES, LOAD, 8)
    wired = settling.vm_parts(LADDER, TREE, SERIES, LOAD, 8, wiring=1e-15)
    # seven tree nodes in each of eight columns on the ladder
    assert ns(wired["ladder"] - bare["ladder"]) == pytest.approx(LADDER * 8 * 7e-15 * 1e9, abs=1e-9)
    assert wired["series"] == bare["series"]
    tapped = settling.vm_parts(LADDER, TREE, SERIES, LOAD, 8, tap_wiring=3e-15)
    assert ns(tapped["ladder"] - bare["ladder"]) == pytest.approx(LADDER * 8 * 3e-15 * 1e9, abs=1e-9)
    assert tapped["tree"] == bare["tree"]


def test_output_wiring_counts_once_a_gate():
    # The tree's output lies downstream of all seven tree gates and ahead of Sm.
    bare = settling.vm_parts(0.0, TREE, SERIES, LOAD, 8)
    wired = settling.vm_parts(0.0, TREE, SERIES, LOAD, 8, output_wiring=10e-15)
    assert ns(wired["tree"] - bare["tree"]) == pytest.approx(7 * TREE.resistance * 10e-15 * 1e9, abs=1e-9)
    assert wired["series"] == bare["series"]


def test_string_capacitance_counts_half():
    # 2 kohm Thevenin, one column of 100 fF, a string of 3 pF spread along it: 2k x (100f + 1.5p) = 3.2 ns
    ladder, _ = settling.chain(2e3, 100e-15, [(0.0, 0.0)], columns=1, line=3e-12)
    assert ns(ladder) == pytest.approx(3.2, abs=1e-9)


def test_string_capacitance_raises_every_path():
    without = settling.vm_parts(LADDER, TREE, SERIES, LOAD, columns=8)
    with_line = settling.vm_parts(LADDER, TREE, SERIES, LOAD, columns=8, line=2e-12)
    assert ns(with_line["ladder"] - without["ladder"]) == pytest.approx(ns(LADDER * 1e-12), abs=1e-9)
    assert with_line["tree"] == without["tree"]
    for parts in (settling.vl_parts, ):
        assert parts(LADDER, TREE, LOAD, 8, line=2e-12)["total"] > parts(LADDER, TREE, LOAD, 8)["total"]
    assert (settling.cal_parts(LADDER, TREE, LOAD, 8, line=2e-12)["total"]
            > settling.cal_parts(LADDER, TREE, LOAD, 8)["total"])


# SLOWEST MODE

def test_slowest_mode_of_one_rc():
    # Two 1 kohm elements (500 ohm to the tap), no string capacitance, one column: a 1 kohm gate to
    # 1 pF, and 1 fF on the tap. The slow pole sits near (500 + 1000) ohm x 1 pF = 1.5 ns.
    tau = settling.slowest_mode([1e3, 1e3], 0.0, 0, [1e-15], [(1e3, 1e-12)], columns=1)
    assert ns(tau) == pytest.approx(1.5, rel=2e-3)


def test_columns_share_the_tap():
    # Eight columns of 1 kohm and 1 pF on a 500 ohm tap: 500 x 8 pF + 1 kohm x 1 pF = 5 ns
    tau = settling.slowest_mode([1e3, 1e3], 0.0, 0, [1e-15], [(1e3, 1e-12)], columns=8)
    assert ns(tau) == pytest.approx(5.0, rel=2e-3)


def test_bare_string_is_a_line():
    # A uniform line of total R and C held at both ends decays with R C / pi^2, not the Elmore R C / 8.
    taps = 256
    elements = [100.0 / 2] + [100.0] * (taps - 1) + [100.0 / 2]
    tau = settling.slowest_mode(elements, 10e-12, taps // 2, [1e-21] * taps, [(1.0, 1e-21)], columns=1)
    assert ns(tau) == pytest.approx(100.0 * taps * 10e-12 / math.pi ** 2 * 1e9, rel=1e-3)


def test_slowest_mode_refuses_bad_input():
    with pytest.raises(settling.SettlingError, match="positive"):
        settling.slowest_mode([1e3, 0.0], 0.0, 0, [1e-15], [(1e3, 1e-12)], columns=1)
    with pytest.raises(settling.SettlingError, match="needed"):
        settling.slowest_mode([1e3, 1e3], 0.0, 1, [1e-15], [(1e3, 1e-12)], columns=1)
    with pytest.raises(settling.SettlingError, match="capacitance"):
        settling.slowest_mode([1e3, 1e3], 0.0, 0, [0.0], [(1e3, 1e-12)], columns=1)
