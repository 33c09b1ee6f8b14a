import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from jester_column.devices import Mim
from jester_column.benches.weights import WeightsError, figures, fit, read_log

ROOT = Path(__file__).resolve().parents[1]

# C1 = 400 fF, so C0 = 50 fF, and C2 = 48.8 + 1.0 * code fF
C1 = 400.0
C2 = [48.8 + code for code in range(8)]


def log(c1=C1, c2=C2, leave_out=()):
    lines = ["Circuit: * weights", "", "No. of Data Rows : 1"]
    if "c1" not in leave_out:
        lines.append(f"c1_ff = {c1:.6e}")
    for code, value in enumerate(c2):
        if code not in leave_out:
            lines += ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", f"c2_code{code}_ff = {value:.6e}"]
    lines.append("Note: Simulation executed from .control section")
    return "\n".join(lines) + "\n"


def steps_from(start, steps):
    values = [start]
    for step in steps:
        values.append(values[-1] + step)
    return values


# READING THE LOG

def test_read_log_in_print_format():
    c1, c2 = read_log(log())
    assert c1 == 400.0
    assert c2 == pytest.approx(C2, abs=1e-9)


def test_read_log_long_mantissa():
    text = "c1_ff = 4.2931840000e+02\n" + "".join(f"c2_code{code}_ff = 5.1800000000e+01\n" for code in range(8))
    c1, c2 = read_log(text)
    assert c1 == 429.3184
    assert c2 == [51.8] * 8


@pytest.mark.parametrize("printed, value", [
    ("4.55e+02", 455.0),
    ("4.359744e+02", 435.9744),
    ("4.3597440000e+02", 435.9744),
    ("-4.359744e+02", -435.9744),
    ("435.9744", 435.9744),
])
def test_read_log_in_ngspice_number_formats(printed, value):
    text = log().replace("c1_ff = 4.000000e+02", f"c1_ff = {printed}")
    assert read_log(text)[0] == value


def test_read_log_ignores_other_lines():
    text = "xc1_ff = 2.0\nError: no such vector c1_ff\n Index   c2_code3_ff\n" + log()
    assert read_log(text)[0] == 400.0


# REFUSED LINES

@pytest.mark.parametrize("line", [
    "c1_ff = a, b",
    "c1_ff = 4.36e+02,  0.00e+00",
    "c1_ff =",
    "c1_ff 4.36e+02",
    "c1_ff = 4.36e+02 fF",
    "c1_ff_total = 1.0",
    "C1_FF = 4.36e+02",
    "c2_code-1_ff = 5.0e+01",
    "c2_codex_ff = 5.0e+01",
    "c2_code3 = 5.0e+01",
    "c1_ff = \u0664.\u0663\u0666e+02",
])
def test_known_name_that_does_not_parse(line):
    with pytest.raises(WeightsError, match=r"line 2 is not 'name = number': " + re.escape(repr(line))):
        read_log("Circuit: * weights\n" + line + "\n" + log())


@pytest.mark.parametrize("name", ["c1_ff", "c2_code0_ff", "c2_code7_ff"])
def test_repeated_name(name):
    text = log() + f"{name} = 9.1e+02\n"
    with pytest.raises(WeightsError, match=rf"{name} is printed again, first on line \d+"):
        read_log(text)


@pytest.mark.parametrize("index", ["02", "00", "007"])
def test_index_with_leading_zero(index):
    text = log() + f"c2_code{index}_ff = 5.0e+01\n"
    with pytest.raises(WeightsError, match=f"c2_code{index}_ff has a malformed trim code '{index}'"):
        read_log(text)


@pytest.mark.parametrize("codes, index", [(8, 8), (8, 10), (4, 4), (4, 7)])
def test_index_outside_the_codes(codes, index):
    text = log(c2=C2[:codes]) + f"c2_code{index}_ff = 5.0e+01\n"
    with pytest.raises(WeightsError, match=f"c2_code{index}_ff names trim code {index}, outside 0 to {codes - 1}"):
        read_log(text, codes=codes)


def test_last_code_inside_the_codes():
    text = "c1_ff = 4.0e+02\n" + "".join(f"c2_code{code}_ff = {50 + code}\n" for code in range(4))
    assert read_log(text, codes=4) == (400.0, [50.0, 51.0, 52.0, 53.0])


def test_value_too_large_for_a_float():
    text = log().replace("c1_ff = 4.000000e+02", "c1_ff = 1e999")
    with pytest.raises(WeightsError, match="value is not finite"):
        read_log(text)


def test_missing_c1():
    with pytest.raises(WeightsError, match="c1_ff"):
        read_log(log(leave_out=("c1",)))


@pytest.mark.parametrize("code", [0, 5, 7])
def test_missing_code(code):
    with pytest.raises(WeightsError, match=f"c2_code{code}_ff"):
        read_log(log(leave_out=(code,)))


def test_empty_log():
    with pytest.raises(WeightsError):
        read_log("")


@pytest.mark.parametrize("value", ["4.48e+0x", "4,485e+02", "--"])
def test_garbled_number(value):
    text = log().replace("c1_ff = 4.000000e+02", f"c1_ff = {value}")
    with pytest.raises(WeightsError, match="c1_ff"):
        read_log(text)


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_non_finite_number(value):
    text = log().replace("c2_code3_ff = 5.180000e+01", f"c2_code3_ff = {value}")
    with pytest.raises(WeightsError):
        read_log(text)


# FIGURES

def test_figures_by_hand():
    # ratios 0.976 + 0.02 code, so nominal sits at code 1.2 and code 0 is 2.4 % low
    result = figures(C1, C2)
    for code in range(8):
        assert result[f"ratio_error_pct_code{code}"] == pytest.approx(-2.4 + 2 * code)
    assert result["reach_below_pct"] == pytest.approx(2.4)
    assert result["step_pct_min"] == pytest.approx(2.0)
    assert result["step_pct_max"] == pytest.approx(2.0)
    assert result["nominal_code"] == pytest.approx(1.2)
    assert result["spare_below_steps"] == pytest.approx(1.2)
    assert result["spare_above_steps"] == pytest.approx(5.8)


def test_nominal_above_the_range():
    # ratios 0.8 + 0.02 code end at 0.94, three mean steps short of nominal
    result = figures(C1, [40.0 + code for code in range(8)])
    assert result["nominal_code"] == pytest.approx(10)
    assert result["spare_above_steps"] == pytest.approx(-3)
    assert result["reach_below_pct"] == pytest.approx(20)


def test_nominal_below_the_range():
    # ratios 1.04 + 0.02 code start two mean steps above nominal
    result = figures(C1, [52.0 + code for code in range(8)])
    assert result["nominal_code"] == pytest.approx(-2)
    assert result["spare_below_steps"] == pytest.approx(-2)
    assert result["spare_above_steps"] == pytest.approx(9)
    assert result["reach_below_pct"] == pytest.approx(-4)


def test_nominal_on_the_end_codes():
    assert figures(C1, [50.0 + code for code in range(8)])["nominal_code"] == pytest.approx(0)
    assert figures(C1, [43.0 + code for code in range(8)])["nominal_code"] == pytest.approx(7)


def test_nominal_interpolated_in_an_unequal_step():
    # ratios 0.976, 0.996, 1.006: nominal lies 0.4 of the way through the half-size step
    result = figures(C1, steps_from(48.8, [1.0, 0.5, 1.0, 1.0, 1.0, 1.0, 1.0]))
    assert result["nominal_code"] == pytest.approx(1.4)


@pytest.mark.parametrize("steps", [
    [1.0, 0.5, 1.0, 1.0, 1.0, 1.0, 1.5],
    [1.5, 1.0, 1.0, 1.0, 1.0, 0.5, 1.0],
])
def test_step_extremes_in_either_order(steps):
    result = figures(C1, steps_from(48.8, steps))
    assert result["step_pct_min"] == pytest.approx(1.0)
    assert result["step_pct_max"] == pytest.approx(3.0)


@pytest.mark.parametrize("c2", [
    steps_from(48.8, [1.0, 1.0, -0.2, 1.0, 1.0, 1.0, 1.0]),
    steps_from(48.8, [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, -0.1]),
    steps_from(48.8, [0.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]),
])
def test_falling_or_flat_c2_fails(c2):
    with pytest.raises(WeightsError, match="does not rise"):
        figures(C1, c2)


@pytest.mark.parametrize("c1, c2", [
    (-C1, C2),
    (0.0, C2),
    (C1, [-value for value in C2]),
    (C1, [-1.0] + C2[1:]),
])
def test_negative_weight_fails(c1, c2):
    with pytest.raises(WeightsError, match="wrong sense"):
        figures(c1, c2)


@pytest.mark.parametrize("c1, c2", [(float("nan"), C2), (C1, C2[:-1] + [float("inf")])])
def test_non_finite_weight_fails(c1, c2):
    with pytest.raises(WeightsError):
        figures(c1, c2)


# COMMAND

def command(folder=None, arguments=()):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "jester_column.benches.weights", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def refused(run, message):
    assert run.returncode == 1, run.stdout + run.stderr
    assert run.stdout == ""
    assert len(run.stderr.splitlines()) == 1, run.stderr
    assert message in run.stderr


def test_command_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(log())
    run = command(tmp_path)
    assert run.returncode == 0, run.stderr
    printed = {}
    for line in run.stdout.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    assert len(printed) == 8 + 6
    assert printed["nominal_code"] == pytest.approx(1.2)
    assert printed["spare_below_steps"] == pytest.approx(1.2)
    assert printed["spare_above_steps"] == pytest.approx(5.8)
    assert printed["reach_below_pct"] == pytest.approx(2.4)
    assert printed["ratio_error_pct_code7"] == pytest.approx(11.6)


def test_command_without_log(tmp_path):
    run = command(tmp_path)
    assert run.returncode != 0
    assert "run.log" in run.stderr
    assert run.stdout == ""


def test_command_with_bad_log(tmp_path):
    (tmp_path / "run.log").write_text(log(leave_out=(4,)))
    refused(command(tmp_path), "c2_code4_ff is not in the log")


@pytest.mark.parametrize("extra, message", [
    ("c1_ff = 9.1e+02", "c1_ff is printed again"),
    ("c2_code02_ff = 5.0e+01", "malformed trim code '02'"),
    ("c2_code8_ff = 5.0e+01", "outside 0 to 7"),
    ("c1_ff = a, b", "is not 'name = number'"),
])
def test_command_refuses_an_ambiguous_log(tmp_path, extra, message):
    (tmp_path / "run.log").write_text(log() + extra + "\n")
    refused(command(tmp_path), message)


@pytest.mark.parametrize("arguments, message", [
    (["stray"], "unrecognized arguments: stray"),
    (["--fi", "run.log"], "unrecognized arguments: --fi"),
    (["--fit"], "expected one argument"),
    (["--sizing", "design/sizing.json"], "--sizing is only read with --fit"),
])
def test_command_refuses_stray_arguments(tmp_path, arguments, message):
    (tmp_path / "run.log").write_text(log())
    refused(command(tmp_path, arguments), message)


@pytest.mark.parametrize("folder", [None, ""])
def test_command_without_signoff_dir(folder):
    run = command(folder)
    assert run.returncode != 0
    assert "SIGNOFF_DIR" in run.stderr


# FITTING THE DRAWN PAIR

FIT_MIM = Mim(corner="nom", section="tt", density=2e-15, edge_growth=0.0, perimeter=0.0,
              mismatch=0.0, sources=())
FIT_SIZING = {"cap_pair": {"sizes": {"unit_side_um": {"value": 5.0}, "trim_unit_side_um": {"value": 1.0},
                                     "c1_units": {"value": 8}}}}


def test_fit_by_hand():
    # Edge 0.1 fF/um: a 5 um unit is 50 + 0.1 x 20 = 52 fF, so C1 = 416 fF.
    # A 1 um trim unit is 2 + 0.4 = 2.4 fF; with a 0.8 fF middle node the pair is
    # 2.4^2 / (4.8 + 0.8) = 1.0286 fF, the step from code 0 to code 1.
    pair = 2.4 * 2.4 / 5.6
    edge, middle = fit(416.0, [50.0, 50.0 + pair], FIT_SIZING, FIT_MIM)
    assert edge * 1e15 == pytest.approx(0.1, rel=1e-9)
    assert middle * 1e15 == pytest.approx(0.8, rel=1e-9)


def test_fit_sense_of_each_term():
    # More C1 means more edge; a smaller bit-0 step means more loss to the middle node.
    low_edge, _ = fit(410.0, [50.0, 51.0], FIT_SIZING, FIT_MIM)
    high_edge, _ = fit(420.0, [50.0, 51.0], FIT_SIZING, FIT_MIM)
    assert low_edge < high_edge
    _, small_loss = fit(416.0, [50.0, 51.1], FIT_SIZING, FIT_MIM)
    _, large_loss = fit(416.0, [50.0, 50.9], FIT_SIZING, FIT_MIM)
    assert small_loss < large_loss


def test_fit_refuses_a_bit_that_adds_nothing():
    with pytest.raises(WeightsError, match="bit 0 adds no capacitance"):
        fit(416.0, [50.0, 50.0], FIT_SIZING, FIT_MIM)


def test_fit_command_refuses_a_garbled_log(tmp_path):
    run_log = tmp_path / "run.log"
    run_log.write_text("c1_ff = 4.16e+02\nc2_code0_ff = garbled\n")
    result = subprocess.run([sys.executable, "-m", "jester_column.benches.weights", "--fit", str(run_log),
                             "--sizing", str(ROOT / "design" / "sizing.json")],
                            capture_output=True, text=True, cwd=ROOT)
    refused(result, "weights: line 2 is not 'name = number'")


def test_fit_command_refuses_a_missing_log(tmp_path):
    result = subprocess.run([sys.executable, "-m", "jester_column.benches.weights", "--fit", str(tmp_path / "none.log")],
                            capture_output=True, text=True, cwd=ROOT)
    refused(result, "none.log")
