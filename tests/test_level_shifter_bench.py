import json
import re
from pathlib import Path

import numpy as np
import pytest

from jester_column import spec
from jester_column.benches import level_shifter as bench

ROOT = Path(__file__).resolve().parents[1]
GOOD = {"delay_ns": 5.592879, "static_na": 0.110997, "powerup_ua": 0.0136376}
MEASURED = ("up                  =  4.214341e-09 targ=  8.004714e-06 trig=  8.000500e-06\n"
            "high_vdd            =  -1.080255e-10 from=  8.200000e-06 to=  8.499140e-06\n")


@pytest.fixture(scope="module")
def specification():
    return spec.load(ROOT / spec.LIMITS, ROOT / spec.INPUTS)


@pytest.fixture(scope="module")
def text(specification, sizing):
    return bench.deck(bench.Plan(specification, sizing))


def as_log(values):
    return MEASURED + "".join(f"{name} = {value:e}\n" for name, value in values.items())


# LOG
def test_log_read_back():
    assert bench.read_log(as_log(GOOD)) == pytest.approx(GOOD, abs=1e-9)


def test_log_missing_figure_fails():
    values = {name: value for name, value in GOOD.items() if name != "static_na"}
    with pytest.raises(bench.ShifterBenchError, match="no static_na"):
        bench.read_log(as_log(values))


def test_log_repeated_figure_fails():
    with pytest.raises(bench.ShifterBenchError, match="again"):
        bench.read_log(as_log(GOOD) + "delay_ns = 4.0\n")


def test_log_garbled_figure_fails():
    with pytest.raises(bench.ShifterBenchError, match="not 'name = number'"):
        bench.read_log(as_log(GOOD).replace("5.592879e+00", "5.59.2879"))


@pytest.mark.parametrize("delay", [0.0, -5.59])
def test_log_delay_not_positive_fails(delay):
    with pytest.raises(bench.ShifterBenchError, match="not positive"):
        bench.read_log(as_log(dict(GOOD, delay_ns=delay)))


# PLAN
def test_plan_refuses_a_sizing_without_level_shifter_corners(specification, sizing):
    broken = json.loads(json.dumps(sizing))
    del broken["level_shifter"]["corners"]
    with pytest.raises(bench.ShifterBenchError, match="corners"):
        bench.Plan(specification, broken)
    broken["level_shifter"]["corners"] = {}
    with pytest.raises(bench.ShifterBenchError):
        bench.Plan(specification, broken)


def test_plan_refuses_a_sizing_without_the_sample_switch(specification, sizing):
    broken = {name: value for name, value in sizing.items() if name != "sample_switch"}
    with pytest.raises(bench.ShifterBenchError, match="sample_switch"):
        bench.Plan(specification, broken)


@pytest.mark.parametrize("loads", [(100.0, 200.0), (200.0, 100.0)])
def test_load_is_the_heaviest_corner(specification, sizing, loads):
    changed = json.loads(json.dumps(sizing))
    changed["level_shifter"]["corners"] = {name: {"load_fF": load} for name, load in zip(("tt_cold", "ss_hot"), loads)}
    deck = bench.deck(bench.Plan(specification, changed))
    for name in ("Cout", "Coutb"):
        [value] = re.findall(rf"^{name} \S+ 0 (\S+)$", deck, re.MULTILINE)
        assert float(value) * 1e15 == pytest.approx(200.0, abs=1e-9)


# SUPPLIES
def points(text, source):
    """(time in us, level in V) of a PWL source in the deck."""
    line = next(line for line in text.splitlines() if line.split()[:1] == [source])
    values = [float(word) for word in re.search(r"pwl\(([^)]*)\)", line).group(1).split()]
    return [(time * 1e6, level) for time, level in zip(values[::2], values[1::2])]


def edges(text, source):
    """(start, end in us, rising) of every move of a PWL source."""
    found = points(text, source)
    return [(start, end, after > before) for (start, before), (end, after) in zip(found, found[1:]) if after != before]


def level(text, source, time):
    times, levels = zip(*points(text, source))
    return float(np.interp(time, times, levels))


def test_order_a_raises_vdd_then_vddl_then_drops_pu(text, specification):
    vdd, vddl = specification.converter.vdd, specification.converter.vddl
    (vdd_start, vdd_end, vdd_rising), (vddl_start, vddl_end, vddl_rising) = edges(text, "Vdd")[0], edges(text, "Vddl")[0]
    assert vdd_rising and vddl_rising
    assert vdd_end <= vddl_start
    assert level(text, "Vpu", vddl_start) == pytest.approx(vdd, abs=1e-9)
    assert level(text, "Vpu", vddl_end) == pytest.approx(vdd, abs=1e-9)
    [pu_falls] = [start for start, _, rising in edges(text, "Vpu") if not rising]
    assert pu_falls >= vddl_end
    assert level(text, "Vddl", pu_falls) == pytest.approx(vddl, abs=1e-9)


def test_order_b_raises_vddl_then_vdd_with_pu_low(text):
    vdd_moves, vddl_moves = edges(text, "Vdd"), edges(text, "Vddl")
    assert [rising for *_, rising in vdd_moves[-2:]] == [False, True]
    assert [rising for *_, rising in vddl_moves[-2:]] == [False, True]
    (vddl_start, vddl_end, _), (vdd_start, vdd_end, _) = vddl_moves[-1], vdd_moves[-1]
    assert vdd_moves[-2][1] <= vddl_start and vddl_end <= vdd_start
    assert level(text, "Vdd", vddl_end) == 0
    for time in (vddl_start, vddl_end, vdd_start, vdd_end):
        assert level(text, "Vpu", time) == 0


# STATIC CURRENTS
def test_static_currents_are_read_away_from_every_edge(text, specification):
    windows = re.findall(r"^meas tran (\w+) avg i\((\w+)\) from=(\S+) to=(\S+)$", text, re.MULTILINE)
    assert sorted((name, supply) for name, supply, *_ in windows) == [
        ("high_vdd", "vdd"), ("high_vddl", "vddl"), ("low_vdd", "vdd"), ("low_vddl", "vddl")]
    moves = [edge for source in ("Vdd", "Vddl", "Vpu", "Vin") for edge in edges(text, source)]
    for name, _, start, end in windows:
        start, end = float(start) * 1e6, float(end) * 1e6
        assert start < end, name
        assert not [edge for edge in moves if edge[0] < end and edge[1] > start], name
        held = specification.converter.vddl if name.startswith("high") else 0
        assert level(text, "Vin", (start + end) / 2) == pytest.approx(held, abs=1e-9), name


# PROBE SWITCH
def test_probe_switch_has_the_sample_switch_widths(text, sizing):
    sizes = {name: entry["value"] for name, entry in sizing["sample_switch"]["sizes"].items()}
    found = {name: (gate, float(width), float(length)) for name, gate, width, length in
             re.findall(r"^(Xsn|Xsp) \S+ (\S+) \S+ \S+ \S+ w=(\S+) l=(\S+)$", text, re.MULTILINE)}
    assert found == {
        "Xsn": ("out", pytest.approx(sizes["switch_nfet_width_um"], abs=1e-9),
                pytest.approx(sizes["gate_length_um"], abs=1e-9)),
        "Xsp": ("outb", pytest.approx(sizes["switch_pfet_width_um"], abs=1e-9),
                pytest.approx(sizes["gate_length_um"], abs=1e-9)),
    }
    assert sizes["switch_nfet_width_um"] != sizes["switch_pfet_width_um"]
