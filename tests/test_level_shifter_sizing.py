import itertools
import json
import re
from pathlib import Path

import pytest

from jester_column import gmid, spec
from jester_column.sizing import level_shifter
from jester_column.sizing.cap_pair import SizingError
from jester_column.sizing.tap_mux import series

ROOT = Path(__file__).resolve().parents[1]
GMID_CACHE = ROOT / gmid.CACHE

# From the signoff sim of the level_shifter bench on the extracted cell at ss_hot
# (build/signoff/column_sar.sim.level_shifter, delay_ns in its run.log).
EXTRACTED_DELAY_NS = 5.59


@pytest.fixture(scope="module")
def specification():
    return spec.load(ROOT / spec.LIMITS, ROOT / spec.INPUTS)


@pytest.fixture(scope="module")
def committed():
    return json.loads((ROOT / "design" / "sizing.json").read_text())


def test_hand_figures_assume_the_spec(specification):
    converter = specification.converter
    assert (converter.vdd, converter.vddl, converter.ladder_bits) == (3.3, 1.8, 7)
    assert converter.conversion_rate * 1e-3 == pytest.approx(250.0, abs=1e-9)
    assert specification.level_shifter.line_wiring * 1e15 == pytest.approx(50.0, abs=1e-9)
    assert specification.level_shifter.delay_max * 1e9 == pytest.approx(10.0, abs=1e-9)


# LINE LOAD
def test_line_load_by_hand(specification, committed):
    corner = specification.corner("ss_hot")
    sizes = committed["tap_mux"]["sizes"]
    width_n, width_p = sizes["tree_nfet_width_um"]["value"], sizes["tree_pfet_width_um"]["value"]
    nfet = gmid.tables(corner, "n", cache=GMID_CACHE).at(0.5, 0.0, vgs=3.3)
    pfet = gmid.tables(corner, "p", cache=GMID_CACHE).at(0.5, 0.0, vgs=3.3)
    hand_fF = 64 * (nfet.cgg * 1e15 * width_n + pfet.cgg * 1e15 * width_p) + 50.0
    found = level_shifter.line_load(specification, committed, corner, "sky130A", GMID_CACHE)
    assert found * 1e15 == pytest.approx(hand_fF, abs=1e-6)
    assert committed["level_shifter"]["corners"]["ss_hot"]["load_fF"] == pytest.approx(hand_fF, abs=1e-3)


def test_line_load_refuses_a_tap_mux_without_its_widths(specification, committed):
    broken = json.loads(json.dumps(committed))
    del broken["tap_mux"]["sizes"]["tree_pfet_width_um"]
    with pytest.raises(SizingError, match="tap_mux.*tree_pfet_width_um"):
        level_shifter.line_load(specification, broken, specification.corner("ss_hot"), "sky130A", GMID_CACHE)


# CANDIDATES
def test_candidates_least_area_first(specification):
    shifter = specification.level_shifter
    widths = series(shifter.shifter_width_min, shifter.shifter_width_max, shifter.shifter_width_ratio)
    options = level_shifter.candidates(specification)
    assert sorted(options) == sorted(itertools.product(widths, widths))
    areas = [2 * pull + 2 * output + 2 * shifter.output_ratio * output for pull, output in options]
    assert all(before <= after + 1e-9 for before, after in zip(areas, areas[1:]))
    # The output's pfet makes a wider output nfet dearer than the same width of pull-down.
    assert options.index((widths[1], widths[0])) < options.index((widths[0], widths[1]))


# PARSE
def test_parse_reads_a_good_table():
    assert level_shifter.parse("0 1.5 -2e-9\n\n1 3 4\n", 2, 2) == [[1.5, -2e-9], [3.0, 4.0]]


@pytest.mark.parametrize("data", [
    "0 1 2\n",
    "0 1 2\n1 3 4\n2 5 6\n",
    "1 3 4\n0 1 2\n",
    "0 1\n1 3 4\n",
    "0 1 2 9\n1 3 4\n",
])
def test_parse_refuses_rows_not_in_shape(data):
    with pytest.raises(level_shifter.ShifterError, match="not 2 rows of 2 figures in order"):
        level_shifter.parse(data, 2, 2)


def test_parse_refuses_a_non_number():
    with pytest.raises(level_shifter.ShifterError, match="level shifter run"):
        level_shifter.parse("0 1 x\n1 3 4\n", 2, 2)


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_parse_refuses_a_non_finite_figure(word):
    with pytest.raises(level_shifter.ShifterError, match="not finite"):
        level_shifter.parse(f"0 1 2\n1 3 {word}\n", 2, 2)


# SCREEN
def faked_run(rows, decks):
    def run(text):
        decks.append(text)
        return "", "".join(f"{index} " + " ".join(repr(value) for value in row) + "\n"
                           for index, row in enumerate(rows))
    return run


@pytest.mark.parametrize("past, passes", [(None, True), (0, False), (1, False), (2, False), (3, False)])
def test_screen_pass_rule(specification, tmp_path, past, passes):
    # a mV inside half vdd, or on it
    half = specification.converter.vdd / 2
    row = [half + 1e-3, half - 1e-3, half - 1e-3, half + 1e-3]
    if past is not None:
        row[past] = half
    option = level_shifter.candidates(specification)[0]
    found = level_shifter.screen(specification, specification.corner("tt_hot"), [option], 200e-15, cache=tmp_path,
                                 run=faked_run([row], []))
    assert found == [passes]


def test_screen_reads_the_outputs_at_the_deadlines(specification, tmp_path):
    decks = []
    options = level_shifter.candidates(specification)[:2]
    level_shifter.screen(specification, specification.corner("tt_hot"), options, 200e-15, cache=tmp_path,
                         run=faked_run([[3.3, 0, 0, 3.3]] * 2, decks))
    [text] = decks
    found = sorted((net, float(at) * 1e9) for net, at in re.findall(r"find v\((\w+)\) at=(\S+)", text))
    expected = sorted((f"{name}{index}", time) for index in range(2) for name in ("out", "outb")
                      for time in (20.5 + 10.0, 120.5 + 10.0))
    assert [net for net, _ in found] == [net for net, _ in expected]
    assert [time for _, time in found] == pytest.approx([time for _, time in expected], abs=1e-6)


# SIZE
def faked_size(monkeypatch, specification, committed, passing, figures=None):
    """size() with screen passing, per corner, the options in passing (every option elsewhere), and
    measure giving figures per corner (3 ns and 1400 fC elsewhere)."""
    figures = figures or {}

    def screen(spec, corner, options, load, kit, cache):
        return [option in passing.get(corner.name, options) for option in options]

    def measure(spec, corner, option, load, kit, cache):
        delay_ns, charge_fC = figures.get(corner.name, (3.0, 1400.0))
        delays = [delay_ns * 1e-9, 0.9 * delay_ns * 1e-9, 0.8 * delay_ns * 1e-9, 0.7 * delay_ns * 1e-9]
        return {"delays_s": delays, "delay_s": max(delays), "charge_C": charge_fC * 1e-15, "charge_vddl_C": 3e-15}

    monkeypatch.setattr(level_shifter, "line_load", lambda *arguments: 200e-15)
    monkeypatch.setattr(level_shifter, "screen", screen)
    monkeypatch.setattr(level_shifter, "measure", measure)
    return level_shifter.size(specification, sized=committed, cache="/nonexistent")


def chosen(result):
    sizes = result["sizes"]
    return sizes["pull_down_width_um"]["value"], sizes["output_nfet_width_um"]["value"]


@pytest.mark.parametrize("one, other", [("tt_cold", "ss_hot"), ("ss_hot", "tt_cold")])
def test_size_takes_the_least_option_passing_at_every_corner(monkeypatch, specification, committed, one, other):
    first, second, third = level_shifter.candidates(specification)[:3]
    passing = {one: {first, third}, other: {second, third}}
    assert chosen(faked_size(monkeypatch, specification, committed, passing)) == third


@pytest.mark.parametrize("one, other", [("tt_cold", "ss_hot"), ("ss_hot", "tt_cold")])
def test_size_looks_past_the_first_batch(monkeypatch, specification, committed, one, other):
    options = level_shifter.candidates(specification)
    later = level_shifter.BATCH + 1
    # nothing passes both in the first batch
    passing = {one: set(options[:1] + options[later - 1:]), other: set(options[1:2] + options[later:])}
    assert chosen(faked_size(monkeypatch, specification, committed, passing)) == options[later]


def test_size_refuses_when_no_option_passes(monkeypatch, specification, committed):
    with pytest.raises(SizingError, match="no level shifter up to 6.0 um flips its outputs within 10 ns"):
        faked_size(monkeypatch, specification, committed, {"ss_hot": set()})


def test_size_refuses_without_the_tap_mux(specification, committed):
    sized = {name: entry for name, entry in committed.items() if name != "tap_mux"}
    with pytest.raises(SizingError, match="tap_mux must be sized"):
        level_shifter.size(specification, sized=sized, cache="/nonexistent")


@pytest.mark.parametrize("slow, costly", [("tt_cold", "ss_hot"), ("ss_hot", "tt_cold")])
def test_size_reports_the_slowest_and_costliest_corners(monkeypatch, specification, committed, slow, costly):
    result = faked_size(monkeypatch, specification, committed, {}, {slow: (5.0, 1400.0), costly: (3.0, 1600.0)})
    [constraint] = result["constraints"]
    assert constraint["name"].endswith(f"at {slow}")
    assert constraint["figure"] == pytest.approx(5.0, abs=1e-9)
    assert (constraint["limit"], constraint["unit"]) == (pytest.approx(10.0, abs=1e-9), "ns")
    assert result["current"]["corner"] == costly
    # 1603 fC once a conversion at 250 kS/s
    assert result["current"]["uA"] == pytest.approx(1603.0 * 0.25e6 * 1e-9, abs=1e-9)


# COMMITTED FIGURES
def within_factor(figure, reference, factor):
    return reference / factor <= figure <= reference * factor


def test_current_by_hand(committed):
    # 2 x C x 3.3 V x 250 kHz
    figures = committed["level_shifter"]["corners"]["ss_hot"]
    hand_uA = 2 * figures["load_fF"] * 3.3 * 250e3 * 1e-9
    assert hand_uA == pytest.approx(0.339, abs=1e-3)
    assert figures["current_uA"] == pytest.approx(hand_uA, rel=0.15)


def test_delay_near_the_extracted_bench(committed):
    delay_ns = committed["level_shifter"]["corners"]["ss_hot"]["delay_ns"]
    assert within_factor(delay_ns, EXTRACTED_DELAY_NS, 1.5)
    # a factor 2 either way
    assert not within_factor(2 * delay_ns, EXTRACTED_DELAY_NS, 1.5)
    assert not within_factor(delay_ns / 2, EXTRACTED_DELAY_NS, 1.5)
