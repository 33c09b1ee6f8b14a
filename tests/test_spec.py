import dataclasses
import re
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
    assert (real.cap_pair.trim_bits_max, real.cap_pair.trim_chain_max) == (4, 6)
    assert real.cap_pair.trim_unit_side_min < real.cap_pair.trim_unit_side_max < real.cap_pair.unit_side_max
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



# RANGES OF THE INPUTS

def with_input(tmp_path, key, value):
    """The committed inputs with one key's value replaced."""
    text, count = re.subn(rf"(?m)^{key} = \S+", f"{key} = {value}", INPUTS.read_text())
    assert count == 1, key
    path = tmp_path / "column_sar.inputs.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("key, value, says", [
    ("bits", "0", "converter.bits: 0 is below 1"),
    ("ladder_bits", "0", "converter.ladder_bits: 0 is below 1"),
    ("ladder_bits", "10", "converter.ladder_bits: 10 is not below bits = 10"),
    ("bits", "7", "converter.ladder_bits: 7 is not below bits = 7"),
    ("vref", "0", "converter.vref: 0.0 is not above 0"),
    ("vref", "-2.5", "converter.vref: -2.5 is not above 0"),
    ("vdd", "0", "converter.vdd: 0.0 is not above 0"),
    ("vddl", "-1e-300", "converter.vddl: -1e-300 is not above 0"),
    ("conversion_rate", "0", "converter.conversion_rate: 0.0 is not above 0"),
    ("clocks_per_conversion", "0", "converter.clocks_per_conversion: 0 is below 1"),
    ("clocks_per_conversion", "4", "converter.sample_clocks: 4 is not below clocks_per_conversion = 4"),
    ("sample_clocks", "0", "converter.sample_clocks: 0 is below 1"),
    ("sample_clocks", "16", "converter.sample_clocks: 16 is not below clocks_per_conversion = 16"),
    ("line_capacitance", "-1e-12", "column.line_capacitance: -1e-12 is not above 0"),
    ("line_capacitance", "0", "column.line_capacitance: 0.0 is not above 0"),
    ("pixel_bias_current", "0", "column.pixel_bias_current: 0.0 is not above 0"),
    ("sampling_window", "0", "column.sampling_window: 0.0 is not above 0"),
    ("slices_per_bank", "0", "column.slices_per_bank: 0 is below 1"),
    ("columns_per_sensor", "0", "column.columns_per_sensor: 0 is below 1"),
    ("mismatch_samples", "-40", "column.mismatch_samples: -40 is below 1"),
    ("c1_units", "0", "cap_pair.c1_units: 0 is below 1"),
    ("c1_units", "-8", "cap_pair.c1_units: -8 is below 1"),
    ("c2_units", "0", "cap_pair.c2_units: 0 is below 1"),
    ("trim_bits_max", "0", "cap_pair.trim_bits_max: 0 is below 1"),
    ("trim_chain_max", "1", "cap_pair.trim_chain_max: 1 is below 2"),
    ("trim_step_min", "0", "cap_pair.trim_step_min: 0.0 is not above 0"),
    ("trim_step_min", "0.03", "cap_pair.trim_step_min: 0.03 is not below trim_step_max = 0.03"),
    ("trim_step_max", "0.01", "cap_pair.trim_step_min: 0.02 is not below trim_step_max = 0.01"),
    ("trim_step_max", "1", "cap_pair.trim_step_max: 1.0 is not below 1"),
    ("trim_reach_below_max", "0", "cap_pair.trim_reach_below_max: 0.0 is not above 0"),
    ("trim_reach_below_max", "1", "cap_pair.trim_reach_below_max: 1.0 is not below 1"),
    ("trim_reach_above_max", "0", "cap_pair.trim_reach_above_max: 0.0 is not above 0"),
    ("trim_reach_above_max", "1", "cap_pair.trim_reach_above_max: 1.0 is not below 1"),
    ("trim_coverage_sigma", "0", "cap_pair.trim_coverage_sigma: 0.0 is not above 0"),
    ("trim_coverage_sigma", "-5.5", "cap_pair.trim_coverage_sigma: -5.5 is not above 0"),
    ("trim_unit_side_min", "0", "cap_pair.trim_unit_side_min: 0.0 is not above 0"),
    ("trim_unit_side_max", "0", "cap_pair.trim_unit_side_max: 0.0 is not above 0"),
    ("trim_unit_side_max", "8", "cap_pair.trim_unit_side_max: 8.0 is not below unit_side_max = 8.0"),
    ("unit_side_max", "2", "cap_pair.trim_unit_side_max: 2.0 is not below unit_side_max = 2.0"),
    ("unit_side_max", "-8", "cap_pair.trim_unit_side_max: 2.0 is not below unit_side_max = -8.0"),
    ("ktc_noise_max", "0", "cap_pair.ktc_noise_max: 0.0 is not above 0"),
    ("ratio_sigma_max", "0", "cap_pair.ratio_sigma_max: 0.0 is not above 0"),
    ("ratio_sigma_max", "1", "cap_pair.ratio_sigma_max: 1.0 is not below 1"),
    ("unit_sigma_max", "0", "ladder.unit_sigma_max: 0.0 is not above 0"),
    ("unit_sigma_max", "1", "ladder.unit_sigma_max: 1.0 is not below 1"),
    ("current_max", "0", "ladder.current_max: 0.0 is not above 0"),
    ("legs_max", "0", "ladder.legs_max: 0 is below 1"),
    ("leg_length_min", "0", "ladder.leg_length_min: 0.0 is not above 0"),
    ("leg_length_min", "40.0", "ladder.leg_length_min: 40.0 is not below leg_length_max = 40.0"),
    ("leg_length_max", "1.0", "ladder.leg_length_min: 1.0 is not below leg_length_max = 1.0"),
    ("leg_length_max", "-40", "ladder.leg_length_min: 1.0 is not below leg_length_max = -40.0"),
    ("seed_sets", "0", "ladder.seed_sets: 0 is below 1"),
    ("gate_length", "0", "tap_mux.gate_length: 0.0 is not above 0"),
    ("width_min", "0", "tap_mux.width_min: 0.0 is not above 0"),
    ("width_min", "6.0", "tap_mux.width_min: 6.0 is not below width_max = 6.0"),
    ("width_max", "0.42", "tap_mux.width_min: 0.42 is not below width_max = 0.42"),
    ("width_ratio", "1", "tap_mux.width_ratio: 1.0 is not above 1"),
    ("node_wiring", "0", "tap_mux.node_wiring: 0.0 is not above 0"),
    ("output_wiring", "0", "tap_mux.output_wiring: 0.0 is not above 0"),
    ("tap_wiring", "-1e-15", "tap_mux.tap_wiring: -1e-15 is not above 0"),
    ("follower_width", "0", "pixel.follower_width: 0.0 is not above 0"),
    ("photodiode_area", "-16", "pixel.photodiode_area: -16.0 is not above 0"),
    ("reset_drain", "0", "pixel.reset_drain: 0.0 is not above 0"),
    ("reset_overdrive_min", "0", "pixel.reset_overdrive_min: 0.0 is not above 0"),
    ("photocurrent", "0", "pixel.photocurrent: 0.0 is not above 0"),
    ("sink_length", "0", "pixel_bias.sink_length: 0.0 is not above 0"),
    ("sink_width_min", "16.0", "pixel_bias.sink_width_min: 16.0 is not below sink_width_max = 16.0"),
    ("sink_width_ratio", "1", "pixel_bias.sink_width_ratio: 1.0 is not above 1"),
    ("headroom", "0", "pixel_bias.headroom: 0.0 is not above 0"),
    ("droop", "1", "pixel_bias.droop: 1.0 is not below 1"),
    ("droop", "0", "pixel_bias.droop: 0.0 is not above 0"),
    ("switch_share", "1", "sample_switch.switch_share: 1.0 is not below 1"),
    ("switch_length", "0", "sample_switch.switch_length: 0.0 is not above 0"),
    ("switch_width_max", "0.42", "sample_switch.switch_width_min: 0.42 is not below switch_width_max = 0.42"),
    ("switch_width_ratio", "1", "sample_switch.switch_width_ratio: 1.0 is not above 1"),
    ("shifter_length", "0", "level_shifter.shifter_length: 0.0 is not above 0"),
    ("shifter_width_min", "0", "level_shifter.shifter_width_min: 0.0 is not above 0"),
    ("shifter_width_min", "6.0", "level_shifter.shifter_width_min: 6.0 is not below shifter_width_max = 6.0"),
    ("shifter_width_max", "0.42", "level_shifter.shifter_width_min: 0.42 is not below shifter_width_max = 0.42"),
    ("shifter_width_ratio", "1", "level_shifter.shifter_width_ratio: 1.0 is not above 1"),
    ("cross_width", "0", "level_shifter.cross_width: 0.0 is not above 0"),
    ("cross_length", "0", "level_shifter.cross_length: 0.0 is not above 0"),
    ("output_ratio", "0", "level_shifter.output_ratio: 0.0 is not above 0"),
    ("delay_max", "0", "level_shifter.delay_max: 0.0 is not above 0"),
    ("delay_max", "-10e-9", "level_shifter.delay_max: -1e-08 is not above 0"),
    ("line_wiring", "0", "level_shifter.line_wiring: 0.0 is not above 0"),
    ("shifters", "0", "level_shifter.shifters: 0 is below 1"),
])
def test_input_just_past_its_range(tmp_path, key, value, says):
    path = with_input(tmp_path, key, value)
    assert failure(inputs=path) == f"{path}: {says}"


@pytest.mark.parametrize("table, key, value, read", [
    ("converter", "bits", "8", 8),
    ("converter", "ladder_bits", "9", 9),
    ("converter", "vref", "1e-300", 1e-300),
    ("converter", "clocks_per_conversion", "5", 5),
    ("converter", "sample_clocks", "15", 15),
    ("column", "line_capacitance", "1e-300", 1e-300),
    ("column", "mismatch_samples", "1", 1),
    ("cap_pair", "c1_units", "1", 1),
    ("cap_pair", "c2_units", "1", 1),
    ("cap_pair", "trim_bits_max", "1", 1),
    ("cap_pair", "trim_chain_max", "2", 2),
    ("cap_pair", "trim_step_min", "0.0299", 0.0299),
    ("cap_pair", "trim_step_max", "0.999", 0.999),
    ("cap_pair", "trim_reach_below_max", "0.999", 0.999),
    ("cap_pair", "trim_reach_above_max", "0.999", 0.999),
    ("cap_pair", "trim_coverage_sigma", "1e-300", 1e-300),
    ("cap_pair", "trim_unit_side_min", "1e-300", 1e-300),
    ("cap_pair", "trim_unit_side_max", "7.99", 7.99),
    ("cap_pair", "unit_side_max", "2.01", 2.01),
    ("cap_pair", "ratio_sigma_max", "1e-9", 1e-9),
    ("ladder", "legs_max", "1", 1),
    ("ladder", "leg_length_min", "39.99", 39.99),
    ("ladder", "leg_length_max", "1.01", 1.01),
    ("ladder", "seed_sets", "1", 1),
    ("tap_mux", "gate_length", "1e-300", 1e-300),
    ("tap_mux", "width_min", "5.99", 5.99),
    ("tap_mux", "width_max", "0.43", 0.43),
    ("tap_mux", "width_ratio", "1.001", 1.001),
    ("tap_mux", "node_wiring", "1e-300", 1e-300),
    ("tap_mux", "output_wiring", "1e-300", 1e-300),
    ("tap_mux", "tap_wiring", "1e-300", 1e-300),
    ("pixel", "reset_drain", "1e-300", 1e-300),
    ("pixel_bias", "sink_width_min", "15.99", 15.99),
    ("pixel_bias", "droop", "0.999", 0.999),
    ("sample_switch", "switch_share", "0.999", 0.999),
    ("sample_switch", "switch_width_max", "0.43", 0.43),
    ("sample_switch", "switch_width_ratio", "1.001", 1.001),
    ("level_shifter", "shifter_length", "1e-300", 1e-300),
    ("level_shifter", "shifter_width_min", "5.99", 5.99),
    ("level_shifter", "shifter_width_max", "0.43", 0.43),
    ("level_shifter", "shifter_width_ratio", "1.001", 1.001),
    ("level_shifter", "cross_width", "1e-300", 1e-300),
    ("level_shifter", "cross_length", "1e-300", 1e-300),
    ("level_shifter", "output_ratio", "1e-300", 1e-300),
    ("level_shifter", "delay_max", "1e-300", 1e-300),
    ("level_shifter", "line_wiring", "1e-300", 1e-300),
    ("level_shifter", "shifters", "1", 1),
])
def test_input_just_inside_its_range(tmp_path, table, key, value, read):
    loaded = spec.load(LIMITS, with_input(tmp_path, key, value))
    assert getattr(getattr(loaded, table), key) == read


@pytest.mark.parametrize("table, key, value", [
    ("converter", "vref", "nan"),
    ("converter", "bits", "nan"),
    ("column", "line_capacitance", "nan"),
    ("cap_pair", "trim_step_max", "nan"),
    ("cap_pair", "ratio_sigma_max", "-nan"),
    ("cap_pair", "trim_chain_max", "nan"),
    ("cap_pair", "trim_coverage_sigma", "nan"),
    ("cap_pair", "trim_unit_side_max", "nan"),
    ("cap_pair", "trim_reach_above_max", "inf"),
    ("cap_pair", "c1_units", "-inf"),
])
def test_input_not_finite(tmp_path, table, key, value):
    path = with_input(tmp_path, key, value)
    assert failure(inputs=path) == f"{path}: {table}.{key}: {float(value)!r} is not a finite number"


@pytest.mark.parametrize("key, value", [("trim_bits", "3"), ("trim_unit_side", "1.0"), ("edge_coupling", "0.122e-15"),
                                        ("pair_middle_capacitance", "0.74e-15")])
def test_removed_input_refused(tmp_path, key, value):
    path = tmp_path / "column_sar.inputs.toml"
    path.write_text(INPUTS.read_text().replace("[cap_pair]\n", f"[cap_pair]\n{key} = {value}\n"))
    assert failure(inputs=path) == f"{path}: cap_pair.{key}: unknown key"


@pytest.mark.parametrize("cls", spec.INPUT_TABLES.values())
def test_every_input_has_a_range(cls):
    for field in dataclasses.fields(cls):
        assert isinstance(field.metadata.get("range"), spec.Range), field.name

