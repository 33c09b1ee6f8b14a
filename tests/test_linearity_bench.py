import functools
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jester_column.benches import weights
from jester_column.benches.linearity import LOG, read_log, sized_stimulus_j
from jester_column.devices import kit_root
from spice_run import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "tests" / "linearity_bench"
SECTION = "tt"
VREF = 2.5
CODES = 2 ** len(json.loads((ROOT / "design" / "sizing.json").read_text())["cap_pair"]["trim_bank"])

# The plan's j stands in until the tap_mux sizing gives its own.
SIZED_J = sized_stimulus_j(json.loads((ROOT / "design" / "sizing.json").read_text()))
ARGUMENTS = () if SIZED_J else ("--stimulus-j", "4")


# BENCH RUN
# The runs are called inside each test rather than in a fixture, so that a missing
# ngspice or an unreadable log fails every test instead of erroring once.
@functools.cache
def bench():
    folder = FOLDER / "bench"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f".lib {kit_root() / 'sky130.lib.spice'} {SECTION}\n.temp 27\n"
                                         f".param vref={VREF}\n")
    (folder / "cells.spice").write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text()
                                                for cell in ("cap_pair", "ladder")))
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                        "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_VREF": str(VREF),
                        "OPENBLAS_NUM_THREADS": "1"})
    run = subprocess.run([sys.executable, "-m", "jester_column.benches.linearity", *ARGUMENTS], cwd=ROOT,
                         env=environment, capture_output=True, text=True, timeout=300)
    if run.returncode != 0:
        pytest.fail(f"the linearity command failed: {run.stderr.strip()}")
    printed = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            printed[match[1]] = float(match[2])
    return run.stdout, printed, read_log((folder / LOG).read_text(), CODES, 128)


@functools.cache
def sweep():
    """The same netlist as a DC sweep of VREF with measures, in place of an operating point and prints."""
    folder = FOLDER / "sweep"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    lines = [
        "* linearity bench check: ladder taps from a DC sweep",
        f".lib {kit_root() / 'sky130.lib.spice'} {SECTION}",
        ".temp 27",
        f".include {FOLDER / 'bench' / 'cells.spice'}",
        f"Xladder vref 0 {' '.join(f'tap{k}' for k in range(128))} ladder",
        "Vref vref 0 dc 0",
        f".dc Vref 0 {VREF} {VREF / 2}",
        f".meas dc tap16 find v(tap16) at={VREF}",
        f".meas dc tap100 find v(tap100) at={VREF}",
        ".end",
    ]
    log = run_ngspice(folder, lines)
    found = dict(re.findall(r"(?m)^(tap\d+)\s*=\s*(\S+)", log))
    return {name: float(value) for name, value in found.items()}


# LADDER TAPS

def test_tap_by_hand():
    # (16 + 1/2) x 2500 mV / 128 = 322.27 mV; the substrate coefficient bows the ladder by under 0.2 LSB.
    taps = bench()[2][3]
    assert taps[16] * 1e3 == pytest.approx(16.5 * 2500 / 128, abs=0.5)


@pytest.mark.parametrize("tap", [16, 100])
def test_tap_against_a_dc_sweep(tap):
    taps = bench()[2][3]
    assert taps[tap] * 1e3 == pytest.approx(sweep()[f"tap{tap}"] * 1e3, abs=1e-3)


# CAPACITOR WEIGHTS

def test_top_plate_is_c1_and_every_c2_unit_on_the_schematic():
    # The schematic has no wiring, so the top plate holds C1, C2,fixed and every trim chain, no more.
    c1, c2, c_total, _ = bench()[2]
    assert c_total == pytest.approx(c1 + c2[-1], abs=0.01)


def test_weights_agree_with_the_weights_bench():
    folder = FOLDER / "weights"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    lines = [
        "* linearity bench check: the weights deck on the same pair",
        f".lib {kit_root() / 'sky130.lib.spice'} {SECTION}",
        f".include {ROOT / 'cells' / 'cap_pair.spice'}",
        f".include {ROOT / 'benches' / 'weights.sp'}",
    ]
    c1_ff, c2_ff = weights.read_log(run_ngspice(folder, lines), codes=CODES)
    c1, c2, _, _ = bench()[2]
    assert c1 == pytest.approx(c1_ff, abs=0.001)
    assert c2 == pytest.approx(c2_ff, abs=0.001)


# FIGURES

def test_dnl_by_hand():
    # Nearly ideal taps, so the carries carry the ratio error of the chosen code: the width of code
    # 8m + 7 is 8 - 56 r LSB with r = C2 / C1, against a fitted LSB of (1016 + 48 r) / 1022.
    stdout, printed, (c1, c2, _, _) = bench()
    code = max(index for index, value in enumerate(c2) if value < c1 / 8)
    assert f"the C2 trim code is {code}," in stdout
    r = c2[code] / c1
    expected = abs((8 - 56 * r) / ((1016 + 48 * r) / 1022) - 1)
    assert printed["dnl_max_lsb"] == pytest.approx(expected, abs=0.01)


def test_inl_is_the_ladder_bow_and_the_ratio_error():
    # The ladder bows against its end-point line (from the parsed taps), and inside each V_M tap the
    # V_L codes ramp by (l - 4) e with e = 8 C2 / C1 - 1, up to 4 |e| at l = 0.
    _, printed, (c1, c2, _, taps) = bench()
    ideal = (np.arange(128) + 0.5) * VREF / 128
    line = ideal[0] + (ideal - ideal[0]) * (taps[-1] - taps[0]) / (ideal[-1] - ideal[0])
    bow = np.max(np.abs(taps - line)) / (VREF / 1024)
    code = max(index for index, value in enumerate(c2) if value < c1 / 8)
    ramp = 4 * abs(8 * c2[code] / c1 - 1)
    assert printed["inl_max_lsb"] == pytest.approx(bow + ramp, abs=0.02)
