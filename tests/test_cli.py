import re
import subprocess
import sys
from pathlib import Path

import pytest

from jester_column import cli
from jester_column.cells import CELLS, names

ROOT = Path(__file__).resolve().parents[1]
INPUTS = ROOT / "spec" / "column_sar.inputs.toml"


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "jester_column.cli", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def with_input(tmp_path, key, value):
    """The committed inputs with one key's value replaced."""
    text, count = re.subn(rf"(?m)^{key} = \S+", f"{key} = {value}", INPUTS.read_text())
    assert count == 1, key
    path = tmp_path / "column_sar.inputs.toml"
    path.write_text(text)
    return path


def views(cell_names):
    paths = ["doc/derivation.md", "design/sizing.json"]
    for name in cell_names:
        paths += [f"cells/{name}.spice", f"layout/{name}.tcl"]
    if "comparator" in cell_names:
        paths += ["benches/offset.sp", "benches/comparator.sp"]
    if "sample_switch" in cell_names:
        paths += ["benches/sampling.sp", "benches/tree_offset.sp"]
    if "level_shifter" in cell_names:
        paths += ["benches/level_shifter.sp", "benches/cosim.sp"]
    return paths + ["rtl/sar_params.vh"] + ["design/predictions.json"]


def written(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


def assert_one_line_error(result):
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("jester-column: ")
    return lines[0]


# GOOD SPECIFICATION

@pytest.fixture(scope="module")
def good(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    return run("build", "--inputs", INPUTS, "--out", out), out


def test_build_exits_zero(good):
    result, out = good
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert result.stdout.splitlines() == [f"wrote {out / path}" for path in views(names())]


def test_build_writes_every_view_of_every_cell(good):
    result, out = good
    assert names()
    assert written(out) == sorted(views(names()))


@pytest.mark.parametrize("view", views(cell.name for cell in CELLS))
def test_built_view_is_the_committed_one(good, view):
    result, out = good
    assert (out / view).read_bytes() == (ROOT / view).read_bytes()


# BAD SPECIFICATION

@pytest.mark.parametrize("key, value, says", [
    ("vref", "-2.5", "converter.vref: -2.5 is not above 0"),
    ("c2_units", "0", "cap_pair.c2_units: 0 is below 1"),
    ("c1_units", "-8", "cap_pair.c1_units: -8 is below 1"),
    ("pixel_bias_current", "0", "column.pixel_bias_current: 0.0 is not above 0"),
    ("ladder_bits", "10", "converter.ladder_bits: 10 is not below bits = 10"),
    ("vref", "nan", "converter.vref: nan is not a finite number"),
    ("trim_chain_max", "1", "cap_pair.trim_chain_max: 1 is below 2"),
    ("trim_unit_side_max", "8", "cap_pair.trim_unit_side_max: 8.0 is not below unit_side_max = 8.0"),
    ("trim_coverage_sigma", "nan", "cap_pair.trim_coverage_sigma: nan is not a finite number"),
    ("bits", "12", "cap_pair.c1_units: no V5 puts every threshold at n V_ref/4096"),
])
def test_bad_spec_is_one_line(tmp_path, key, value, says):
    path = with_input(tmp_path, key, value)
    out = tmp_path / "views"
    line = assert_one_line_error(run("build", "--inputs", path, "--out", out))
    assert line.startswith(f"jester-column: {path}: {says}")
    assert not out.exists() or written(out) == []


def test_bad_spec_does_not_exit_zero(tmp_path):
    result = run("build", "--inputs", with_input(tmp_path, "vref", "-2.5"), "--out", tmp_path / "views")
    assert result.returncode != 0


def test_sizing_error_is_one_line(tmp_path):
    path = with_input(tmp_path, "ktc_noise_max", "1e-9")
    line = assert_one_line_error(run("build", "--inputs", path, "--out", tmp_path / "views"))
    assert "kT/C" in line


def test_reach_past_the_carries_is_one_line(tmp_path):
    path = with_input(tmp_path, "trim_reach_above_max", "0.04465")
    line = assert_one_line_error(run("build", "--inputs", path, "--out", tmp_path / "views"))
    assert line == ("jester-column: trim reach above 4.46% would trim away a C1 drawn as 9 C0; "
                    "the carries allow 4.464%")


def test_missing_kit_is_one_line(tmp_path):
    line = assert_one_line_error(run("build", "--kit", "sky130Z", "--out", tmp_path / "views"))
    assert "sky130Z" in line


def test_unwritable_out_is_one_line(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    line = assert_one_line_error(run("build", "--out", blocker))
    assert str(blocker) in line


# A VIEW THAT REFUSES ITS INPUT

@pytest.mark.parametrize("error, says", [
    (ValueError("cap_pair.c2_units: 2 cannot be drawn"), "jester-column: cap_pair.c2_units: 2 cannot be drawn"),
    (KeyError("T3"), "jester-column: no key 'T3'"),
    (OSError(28, "No space left on device"), "jester-column: [Errno 28] No space left on device"),
    (ValueError("first line\nsecond line"), "jester-column: first line second line"),
])
def test_refused_view_is_one_line(monkeypatch, capsys, tmp_path, error, says):
    def refuse(sizing_path, out):
        raise error

    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(CELLS[-1].layout, "write", refuse)
    assert cli.main(["build", "--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.err.splitlines() == [says]
    assert captured.out == ""


# CELLS

def test_cells_command_lists_the_cells():
    result = run("cells")
    assert result.returncode == 0
    assert result.stdout.split() == names()
