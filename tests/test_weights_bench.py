import functools
import json
import shutil
from pathlib import Path

import pytest

from jester_column.benches.weights import figures, read_log
from jester_column.devices import kit_root
from spice_run import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "weights.sp"
FOLDER = ROOT / "build" / "tests" / "weights_bench"
SECTION = "tt"

# The committed netlist and the sizing it was written from.
NETLIST = ROOT / "cells" / "cap_pair.spice"
SIZES = json.loads((ROOT / "design" / "sizing.json").read_text())["cap_pair"]
UNIT_SIDE_UM = SIZES["sizes"]["unit_side_um"]["value"]
C2_FIXED_LENGTH_UM = SIZES["sizes"]["c2_fixed_length_um"]["value"]
TRIM_SIDE_UM = SIZES["sizes"]["trim_unit_side_um"]["value"]
CHAIN_UNITS = SIZES["sizes"]["trim_chain_units"]["value"]
TRIM_BITS = SIZES["sizes"]["trim_bits"]["value"]

# parameters_cap_nom.spice: sw_cap_mim_ca = 2e-15 F/um^2, sw_cap_mim_dw = 1.5e-07 m
DENSITY_FF = 2.0
EDGE_GROWTH_UM = 0.15


def unit_ff(w, l):
    return DENSITY_FF * (w + EDGE_GROWTH_UM) * (l + EDGE_GROWTH_UM)


C0_FF = unit_ff(UNIT_SIDE_UM, UNIT_SIDE_UM)
C2_FIXED_FF = unit_ff(UNIT_SIDE_UM, C2_FIXED_LENGTH_UM)
CHAIN_FF = unit_ff(TRIM_SIDE_UM, TRIM_SIDE_UM) / CHAIN_UNITS
CODES = 2 ** TRIM_BITS - 1


# BENCH RUN
# The run is called inside each test rather than in a fixture, so that a missing
# ngspice or an unreadable log fails every test instead of erroring once.
@functools.cache
def simulate():
    shutil.rmtree(FOLDER, ignore_errors=True)
    FOLDER.mkdir(parents=True)

    # Iteration counts bound the operating point, so a run that cannot converge
    # stops on a count and not on the clock.
    lines = [
        f"* weights bench on the schematic of cap_pair, section {SECTION}",
        f".lib {kit_root() / 'sky130.lib.spice'} {SECTION}",
        ".option itl1=100 itl2=50 gminsteps=10 srcsteps=10",
        f".include {NETLIST}",
        f".include {DECK}",
    ]
    log = run_ngspice(FOLDER, lines)
    return read_log(log, codes=2 ** TRIM_BITS)


# DECK
def test_deck_keeps_its_title_line():
    assert DECK.read_text().splitlines()[0].startswith("* weights: ")


def test_deck_drives_the_new_ports():
    instance = next(line for line in DECK.read_text().splitlines() if line.startswith("Xdut "))
    assert instance.split() == ["Xdut", "top", "c1", "c2", "t0", "t1", "0", "cap_pair"]


# HAND CALCULATION
def test_c1_is_eight_units():
    c1, _ = simulate()
    assert c1 == pytest.approx(8 * C0_FF, abs=0.01)


def test_c2_at_code_zero_is_the_fixed_plate():
    _, c2 = simulate()
    assert c2[0] == pytest.approx(C2_FIXED_FF, abs=0.001)


def test_full_trim_range_is_every_chain():
    _, c2 = simulate()
    assert c2[CODES] - c2[0] == pytest.approx(CODES * CHAIN_FF, abs=0.001)


def test_each_code_adds_its_chains():
    _, c2 = simulate()
    for code in range(2 ** TRIM_BITS):
        assert c2[code] - c2[0] == pytest.approx(code * CHAIN_FF, abs=0.001), code


def test_figures_match_hand_calculation():
    result = figures(*simulate())
    assert result["reach_below_pct"] == pytest.approx(100 * (1 - C2_FIXED_FF / C0_FF), abs=1e-3)
    assert result["reach_above_pct"] == pytest.approx(100 * ((C2_FIXED_FF + CODES * CHAIN_FF) / C0_FF - 1), abs=1e-3)
    assert result["step_pct_min"] == pytest.approx(100 * CHAIN_FF / C0_FF, abs=1e-3)
    assert result["step_pct_max"] == pytest.approx(100 * CHAIN_FF / C0_FF, abs=1e-3)
    assert result["nominal_code"] == pytest.approx((C0_FF - C2_FIXED_FF) / CHAIN_FF, abs=1e-3)
