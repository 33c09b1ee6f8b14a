import functools
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from jester_column.benches.weights import figures, read_log
from jester_column.devices import kit_root

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "weights.sp"
NETLIST = ROOT / "cells" / "cap_pair.spice"
SIZING = ROOT / "design" / "sizing.json"
FOLDER = ROOT / "build" / "tests" / "weights_bench"
SECTION = "tt"

# parameters_cap_nom.spice: sw_cap_mim_ca = 2e-15 F/um^2, sw_cap_mim_dw = 1.5e-07 m
DENSITY_FF = 2.0
EDGE_GROWTH_UM = 0.15


def unit_ff(w, l):
    return DENSITY_FF * (w + EDGE_GROWTH_UM) * (l + EDGE_GROWTH_UM)


# BENCH RUN
# The run is called inside each test rather than in a fixture, so that a missing
# ngspice or an unreadable log fails every test instead of erroring once.
@functools.cache
def simulate():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.rmtree(FOLDER, ignore_errors=True)
    FOLDER.mkdir(parents=True)

    settings = ["set ngbehavior=hsa", "set skywaterpdk", "set ng_nomodcheck", "set num_threads=1"]
    (FOLDER / ".spiceinit").write_text("\n".join(settings) + "\n")

    # Iteration counts bound the operating point, so a run that cannot converge
    # stops on a count and not on the clock.
    lines = [
        f"* weights bench on the schematic of cap_pair, section {SECTION}",
        f".lib {kit_root() / 'sky130.lib.spice'} {SECTION}",
        ".option itl1=100 itl2=50 gminsteps=10 srcsteps=10",
        f".include {NETLIST}",
        f".include {DECK}",
    ]
    (FOLDER / "run.sp").write_text("\n".join(lines) + "\n")

    environment = dict(os.environ, HOME=str(FOLDER), OMP_NUM_THREADS="1")
    try:
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=FOLDER, env=environment,
                             capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice did not finish within 300 s in {FOLDER}")
    log = run.stdout + run.stderr
    (FOLDER / "run.log").write_text(log)
    if run.returncode != 0:
        pytest.fail(f"ngspice exited with {run.returncode}, see {FOLDER / 'run.log'}")
    errors = re.findall(r"^\s*error\b.*$", log, re.IGNORECASE | re.MULTILINE)
    if errors:
        pytest.fail(f"ngspice reported {errors[0]!r}, see {FOLDER / 'run.log'}")
    return read_log(log)


@pytest.fixture(scope="module")
def sizes():
    document = json.loads(SIZING.read_text())
    return {name: entry["value"] for name, entry in document["cap_pair"]["sizes"].items()}


# HAND CALCULATION
def test_c1_is_eight_units(sizes):
    side = sizes["unit_side_um"]
    c1, _ = simulate()
    assert c1 == pytest.approx(8 * unit_ff(side, side), rel=1e-3)


def test_c2_at_code_zero(sizes):
    _, c2 = simulate()
    assert c2[0] == pytest.approx(unit_ff(sizes["unit_side_um"], sizes["c2_fixed_length_um"]), rel=1e-3)


def test_full_trim_range_is_seven_series_pairs(sizes):
    # bits of 1, 2 and 4 series pairs, each pair half a trim unit in the schematic
    trim = sizes["trim_unit_side_um"]
    _, c2 = simulate()
    assert c2[7] - c2[0] == pytest.approx(7 * unit_ff(trim, trim) / 2, rel=1e-3)


def test_each_bit_adds_its_pairs(sizes):
    trim = sizes["trim_unit_side_um"]
    pair = unit_ff(trim, trim) / 2
    _, c2 = simulate()
    for code in range(8):
        assert c2[code] - c2[0] == pytest.approx(code * pair, rel=1e-3, abs=1e-6), code


def test_figures_match_hand_calculation(sizes):
    side, trim = sizes["unit_side_um"], sizes["trim_unit_side_um"]
    nominal = unit_ff(side, side)
    code0 = unit_ff(side, sizes["c2_fixed_length_um"])
    step = unit_ff(trim, trim) / 2

    result = figures(*simulate())
    assert result["reach_below_pct"] == pytest.approx(100 * (1 - code0 / nominal), rel=1e-3)
    assert result["step_pct_min"] == pytest.approx(100 * step / nominal, rel=1e-3)
    assert result["step_pct_max"] == pytest.approx(100 * step / nominal, rel=1e-3)
    assert result["nominal_code"] == pytest.approx((nominal - code0) / step, rel=1e-3)
