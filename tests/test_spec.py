from pathlib import Path

import pytest

from jester_column import spec
from jester_column.spec import SpecError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "column_sar.limits.toml"
INPUTS = ROOT / "spec" / "column_sar.inputs.toml"
CASES = ROOT / "tests" / "cases" / "spec"


@pytest.fixture(scope="module")
def real():
    return spec.load(LIMITS, INPUTS)


def failure(limits=LIMITS, inputs=INPUTS):
    with pytest.raises(SpecError) as caught:
        spec.load(limits, inputs)
    return str(caught.value)


# REAL FILES

def test_real_files_load(real):
    assert real.kind == "analog"
    assert real.kit == "sky130"
    names = [corner.name for corner in real.corners]
    assert names == ["tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert real.converter.lsb == 2.5 / 1024
    assert real.converter.bits == 10
    assert real.converter.ladder_bits == 7
    assert real.cap_pair.c1_units == 8
    assert real.cap_pair.c2_units == 1
    assert real.column.slices_per_bank == 8


def test_default_paths_are_the_real_files(monkeypatch, real):
    monkeypatch.chdir(ROOT)
    loaded = spec.load()
    assert loaded.limits_path.resolve() == LIMITS
    assert loaded.inputs_path.resolve() == INPUTS
    assert (loaded.corners, loaded.rows, loaded.converter) == (real.corners, real.rows, real.converter)


def test_corners(real):
    slow = real.corner("ss_hot")
    assert (slow.process, slow.res, slow.cap, slow.temp) == ("ss", "high", "high", 85)
    assert slow.param("vref") == 2.5
    assert real.corner("tt_cold").res == "nom"
    with pytest.raises(SpecError, match=r"column_sar\.limits\.toml.*'tt_warm'"):
        real.corner("tt_warm")


def test_limits(real):
    assert real.limit("dnl", "max") == 0.5
    assert real.limit("offset_in_range", "min") == -0.667
    assert real.limit("offset_in_range", "max") == 0.667
    assert real.row("enob").stretch
    assert real.row("dnl").samples == 40


def test_zero_limit_is_a_limit(real):
    assert real.limit("decision_slack", "min") == 0


@pytest.mark.parametrize("name, side", [("decision_slack", "max"), ("enob", "max"), ("dnl", "min")])
def test_missing_side_raises(real, name, side):
    with pytest.raises(SpecError) as caught:
        real.limit(name, side)
    assert str(LIMITS) in str(caught.value)
    assert f"spec.{name}.{side}: missing limit" in str(caught.value)


def test_unknown_row(real):
    with pytest.raises(SpecError, match=r"column_sar\.limits\.toml: spec\.dnl_max: missing row"):
        real.row("dnl_max")
    with pytest.raises(SpecError, match="missing row"):
        real.limit("dnl_max", "max")


def test_faults(real):
    names = [fault.name for fault in real.faults]
    assert names == ["c1_seven_units", "halved_input_pair", "doubled_trim_step", "no_dummy_ring"]
    assert real.faults[0].fails == "spec:dnl_carries"


# MISSING FILES

def test_missing_limits_file(tmp_path):
    path = tmp_path / "column_sar.limits.toml"
    assert failure(limits=path) == f"{path}: file not found"


def test_missing_inputs_file(tmp_path):
    path = tmp_path / "column_sar.inputs.toml"
    assert failure(inputs=path) == f"{path}: file not found"


# BROKEN LIMITS

@pytest.mark.parametrize("which, case, key", [
    ("limits", "limits_unknown_key.toml", "spec.dnl.maximum: unknown key"),
    ("limits", "limits_no_limit.toml", "spec.dnl: missing limit (neither min nor max)"),
    ("limits", "limits_not_a_number.toml", "spec.dnl.max: '0.5' is not a number"),
    ("limits", "limits_unknown_corner.toml", "spec.dnl.corners: unknown corner 'tt_warm'"),
    ("limits", "limits_single_bracket.toml", "spec: expected an array of tables ([[spec]])"),
    ("inputs", "inputs_unknown_key.toml", "converter.ladder_bitz: unknown key"),
    ("inputs", "inputs_not_a_number.toml", "converter.vref: '2.5 V' is not a number"),
    ("inputs", "inputs_no_cap_pair.toml", "cap_pair: missing"),
])
def test_broken_files(which, case, key):
    path = CASES / case
    assert failure(**{which: path}) == f"{path}: {key}"


@pytest.mark.parametrize("which", ["limits", "inputs"])
def test_garbled_files(which):
    path = CASES / f"{which}_garbled.toml"
    assert failure(**{which: path}).startswith(f"{path}: not readable as TOML")


def test_limits_without_kit(tmp_path):
    path = tmp_path / "column_sar.limits.toml"
    path.write_text(LIMITS.read_text().replace('kit = "sky130"', ""))
    assert failure(limits=path) == f"{path}: kit: missing"


def test_limits_without_corners(tmp_path):
    path = tmp_path / "column_sar.limits.toml"
    path.write_text(LIMITS.read_text().replace("[[corner]]", "[[unused]]").split("[[unused]]")[0])
    assert failure(limits=path) == f"{path}: corner: no corners"


def test_boolean_is_not_a_number(tmp_path):
    path = tmp_path / "column_sar.limits.toml"
    row = 'figure = "linearity.dnl_max_lsb"\nmax = '
    path.write_text(LIMITS.read_text().replace(row + "0.5", row + "true"))
    assert failure(limits=path) == f"{path}: spec.dnl.max: True is not a number"


# BROKEN INPUTS

def test_fractional_bits(tmp_path):
    path = tmp_path / "column_sar.inputs.toml"
    path.write_text(INPUTS.read_text().replace("bits = 10", "bits = 10.5"))
    assert failure(inputs=path) == f"{path}: converter.bits: 10.5 is not a whole number"


def test_infinite_value(tmp_path):
    path = tmp_path / "column_sar.inputs.toml"
    path.write_text(INPUTS.read_text().replace("vref = 2.5", "vref = inf"))
    assert failure(inputs=path) == f"{path}: converter.vref: inf is not a finite number"


def test_limit_side_is_min_or_max():
    with pytest.raises(spec.SpecError, match=r"spec.dnl.unit: a limit is min or max"):
        spec.load().limit("dnl", "unit")


def test_missing_corner_parameter():
    corner = spec.load().corner("tt_cold")
    assert corner.param("vref") == 2.5
    with pytest.raises(spec.SpecError, match=r"corner tt_cold: params.vbias: missing"):
        corner.param("vbias")
