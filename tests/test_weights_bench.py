import functools
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from jester_column import devices

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design" / "sizing.json"
COMMAND = ["signoff", "sim", "signoff/column_sar.toml", "weights", "--corner", "tt_hot", "--schematic"]
FIGURES = re.compile(r"^weights tt_hot: (.+)$", re.MULTILINE)
PAIR = re.compile(r"^([a-z][a-z0-9_]*)=([-+0-9.eE]+)$")


# The run is shared by the tests and called inside each of them, so that a missing
# command or an unreadable line fails every test instead of erroring in a fixture.
@functools.cache
def simulate(home):
    assert shutil.which("signoff"), "the signoff command is not on PATH"
    environment = dict(os.environ, HOME=home, OMP_NUM_THREADS="1")
    run = subprocess.run(COMMAND, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr

    lines = FIGURES.findall(run.stdout)
    assert len(lines) == 1, f"expected one 'weights tt_hot:' line in:\n{run.stdout}"
    result = {}
    for item in lines[0].split(", "):
        match = PAIR.match(item.strip())
        assert match, f"unreadable figure {item!r}"
        assert match.group(1) not in result, f"{match.group(1)} printed twice"
        result[match.group(1)] = float(match.group(2))
    missing = {"c1_ff", *(f"c2_code{code}_ff" for code in range(8))} - set(result)
    assert not missing, f"not printed: {sorted(missing)}"
    return result


@pytest.fixture(scope="module")
def home(tmp_path_factory):
    return str(tmp_path_factory.mktemp("home"))


@pytest.fixture(scope="module")
def sizes():
    document = json.loads(SIZING.read_text())
    return {name: entry["value"] for name, entry in document["cap_pair"]["sizes"].items()}


@pytest.fixture(scope="module")
def nominal():
    return devices.mim(corner="nom")


def test_c1(home, sizes, nominal):
    side = sizes["unit_side_um"]
    expected = 8 * nominal.capacitance(side, side) * 1e15
    assert simulate(home)["c1_ff"] == pytest.approx(expected, rel=0.01)


def test_c2_at_code_zero(home, sizes, nominal):
    expected = nominal.capacitance(sizes["unit_side_um"], sizes["c2_fixed_length_um"]) * 1e15
    assert simulate(home)["c2_code0_ff"] == pytest.approx(expected, rel=0.01)


def test_full_trim_range(home, sizes, nominal):
    # seven series pairs (1 + 2 + 4), each half a unit in the schematic
    trim = sizes["trim_unit_side_um"]
    expected = 3.5 * nominal.capacitance(trim, trim) * 1e15
    printed = simulate(home)
    assert printed["c2_code7_ff"] - printed["c2_code0_ff"] == pytest.approx(expected, rel=0.02)


def test_c2_rises_with_every_code(home):
    printed = simulate(home)
    c2 = [printed[f"c2_code{code}_ff"] for code in range(8)]
    assert all(later > earlier for earlier, later in zip(c2, c2[1:]))
