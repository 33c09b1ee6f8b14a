import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from jester_column.benches.weights import WeightsError, figures, read_log

ROOT = Path(__file__).resolve().parents[1]

# C1 = 400 fF puts C1 / 8 at 50 fF. C2 is 48.5 + 1.2 code fF for two bits and 48.8 + code fF for three.
C1 = 400.0
C2 = [48.5 + 1.2 * code for code in range(4)]
C2_THREE_BITS = [48.8 + code for code in range(8)]


def log(c1=C1, c2=C2, leave_out=(), order=None):
    lines = ["Circuit: * weights", "", "No. of Data Rows : 1"]
    if "c1" not in leave_out:
        lines.append(f"c1_ff = {c1:.6e}")
    for code in order or range(len(c2)):
        if code not in leave_out:
            lines += ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", f"c2_code{code}_ff = {c2[code]:.6e}"]
    lines.append("Note: Simulation executed from .control section")
    return "\n".join(lines) + "\n"


def steps_from(start, steps):
    values = [start]
    for step in steps:
        values.append(values[-1] + step)
    return values


# READING THE LOG

def test_read_log_two_bits():
    c1, c2 = read_log(log())
    assert c1 == 400.0
    assert c2 == pytest.approx(C2, abs=1e-9)


def test_read_log_three_bits():
    c1, c2 = read_log(log(c2=C2_THREE_BITS))
    assert c1 == 400.0
    assert c2 == pytest.approx(C2_THREE_BITS, abs=1e-9)


@pytest.mark.parametrize("order", [[3, 2, 1, 0], [0, 3, 1, 2]])
def test_read_log_codes_in_any_order(order):
    assert read_log(log(order=order))[1] == pytest.approx(C2, abs=1e-9)


def test_read_log_long_mantissa():
    text = "c1_ff = 4.2931840000e+02\n" + "".join(f"c2_code{code}_ff = 5.1800000000e+01\n" for code in range(4))
    c1, c2 = read_log(text)
    assert c1 == 429.3184
    assert c2 == [51.8] * 4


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


# CODE COUNT

@pytest.mark.parametrize("codes", [1, 3, 5, 7])
def test_code_count_not_a_power_of_two(codes):
    with pytest.raises(WeightsError, match=rf"the log holds codes 0 to {codes - 1}, not the 2, 4, 8"):
        read_log(log(c2=C2_THREE_BITS[:codes]))


@pytest.mark.parametrize("c2, code", [(C2, 2), (C2, 0), (C2_THREE_BITS, 5), (C2_THREE_BITS, 0)])
def test_gap_in_the_codes(c2, code):
    with pytest.raises(WeightsError, match=f"c2_code{code}_ff is not in the log"):
        read_log(log(c2=c2, leave_out=(code,)))


def test_no_code_printed():
    with pytest.raises(WeightsError, match="no c2_code line is in the log"):
        read_log("c1_ff = 4.0e+02\n")


def test_expected_codes_catch_a_lost_top_bit():
    # Codes 0 and 1 alone read as a whole 1-bit log; only a caller that knows the bits sees the loss.
    text = log(leave_out=(2, 3))
    assert read_log(text)[1] == pytest.approx(C2[:2], abs=1e-9)
    with pytest.raises(WeightsError, match="c2_code2_ff is not in the log"):
        read_log(text, codes=4)


def test_expected_codes_not_a_power_of_two():
    with pytest.raises(WeightsError, match="the log holds codes 0 to 2"):
        read_log(log(c2=C2[:3]), codes=3)


@pytest.mark.parametrize("codes, index", [(8, 8), (8, 10), (4, 4), (4, 7)])
def test_index_outside_the_expected_codes(codes, index):
    text = log(c2=C2_THREE_BITS[:codes]) + f"c2_code{index}_ff = 5.0e+01\n"
    with pytest.raises(WeightsError, match=f"c2_code{index}_ff names trim code {index}, outside 0 to {codes - 1}"):
        read_log(text, codes=codes)


def test_last_code_inside_the_expected_codes():
    text = "c1_ff = 4.0e+02\n" + "".join(f"c2_code{code}_ff = {50 + code}\n" for code in range(4))
    assert read_log(text, codes=4) == (400.0, [50.0, 51.0, 52.0, 53.0])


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


@pytest.mark.parametrize("name", ["c1_ff", "c2_code0_ff", "c2_code3_ff"])
def test_repeated_name(name):
    text = log() + f"{name} = 9.1e+02\n"
    with pytest.raises(WeightsError, match=rf"{name} is printed again, first on line \d+"):
        read_log(text)


@pytest.mark.parametrize("index", ["02", "00", "003"])
def test_index_with_leading_zero(index):
    text = log() + f"c2_code{index}_ff = 5.0e+01\n"
    with pytest.raises(WeightsError, match=f"c2_code{index}_ff has a malformed trim code '{index}'"):
        read_log(text)


def test_value_too_large_for_a_float():
    text = log().replace("c1_ff = 4.000000e+02", "c1_ff = 1e999")
    with pytest.raises(WeightsError, match="value is not finite"):
        read_log(text)


def test_missing_c1():
    with pytest.raises(WeightsError, match="c1_ff is not in the log"):
        read_log(log(leave_out=("c1",)))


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
    text = log().replace("c2_code3_ff = 5.210000e+01", f"c2_code3_ff = {value}")
    assert text != log()
    with pytest.raises(WeightsError):
        read_log(text)


# FIGURES

def test_figures_by_hand_two_bits():
    # ratios 0.970, 0.994, 1.018, 1.042: nominal sits a quarter step past code 1
    result = figures(C1, C2)
    for code, error in enumerate([-3.0, -0.6, 1.8, 4.2]):
        assert result[f"ratio_error_pct_code{code}"] == pytest.approx(error, abs=1e-9)
    assert result["reach_below_pct"] == pytest.approx(3.0, abs=1e-9)
    assert result["reach_above_pct"] == pytest.approx(4.2, abs=1e-9)
    assert result["step_pct_min"] == pytest.approx(2.4, abs=1e-9)
    assert result["step_pct_max"] == pytest.approx(2.4, abs=1e-9)
    assert result["nominal_code"] == pytest.approx(1.25, abs=1e-9)
    assert result["spare_below_steps"] == pytest.approx(1.25, abs=1e-9)
    assert result["spare_above_steps"] == pytest.approx(1.75, abs=1e-9)
    assert len(result) == 4 + 7


def test_figures_by_hand_three_bits():
    # ratios 0.976 + 0.02 code, so nominal sits at code 1.2 and code 0 is 2.4 % low
    result = figures(C1, C2_THREE_BITS)
    for code in range(8):
        assert result[f"ratio_error_pct_code{code}"] == pytest.approx(-2.4 + 2 * code, abs=1e-9)
    assert result["reach_below_pct"] == pytest.approx(2.4, abs=1e-9)
    assert result["reach_above_pct"] == pytest.approx(11.6, abs=1e-9)
    assert result["step_pct_min"] == pytest.approx(2.0, abs=1e-9)
    assert result["step_pct_max"] == pytest.approx(2.0, abs=1e-9)
    assert result["nominal_code"] == pytest.approx(1.2, abs=1e-9)
    assert result["spare_below_steps"] == pytest.approx(1.2, abs=1e-9)
    assert result["spare_above_steps"] == pytest.approx(5.8, abs=1e-9)


def test_reach_above_follows_the_highest_code_only():
    # the same codes 0 to 2 with code 3 raised by 0.5 fF: 1 % more reach above, nothing else moves below it
    raised = figures(C1, C2[:3] + [C2[3] + 0.5])
    assert raised["reach_above_pct"] == pytest.approx(5.2, abs=1e-9)
    assert raised["reach_below_pct"] == pytest.approx(3.0, abs=1e-9)


def test_reach_is_taken_against_c1_over_its_units():
    # C1 = 400 fF as 16 units makes the nominal 25 fF, so C2 = 25.5 fF at the top code is 2 % above
    result = figures(C1, [24.0, 24.5, 25.0, 25.5], c1_units=16)
    assert result["reach_above_pct"] == pytest.approx(2.0, abs=1e-9)
    assert result["reach_below_pct"] == pytest.approx(4.0, abs=1e-9)


def test_nominal_above_the_range():
    # ratios 0.8 + 0.02 code end at 0.94, three mean steps short of nominal
    result = figures(C1, [40.0 + code for code in range(8)])
    assert result["nominal_code"] == pytest.approx(10, abs=1e-9)
    assert result["spare_above_steps"] == pytest.approx(-3, abs=1e-9)
    assert result["reach_below_pct"] == pytest.approx(20, abs=1e-9)
    assert result["reach_above_pct"] == pytest.approx(-6, abs=1e-9)


def test_nominal_below_the_range():
    # ratios 1.04 + 0.02 code start two mean steps above nominal
    result = figures(C1, [52.0 + code for code in range(8)])
    assert result["nominal_code"] == pytest.approx(-2, abs=1e-9)
    assert result["spare_below_steps"] == pytest.approx(-2, abs=1e-9)
    assert result["spare_above_steps"] == pytest.approx(9, abs=1e-9)
    assert result["reach_below_pct"] == pytest.approx(-4, abs=1e-9)
    assert result["reach_above_pct"] == pytest.approx(18, abs=1e-9)


def test_nominal_on_the_end_codes():
    assert figures(C1, [50.0 + code for code in range(4)])["nominal_code"] == pytest.approx(0, abs=1e-9)
    assert figures(C1, [47.0 + code for code in range(4)])["nominal_code"] == pytest.approx(3, abs=1e-9)


def test_nominal_interpolated_in_an_unequal_step():
    # ratios 0.976, 0.996, 1.006: nominal lies 0.4 of the way through the half-size step
    result = figures(C1, steps_from(48.8, [1.0, 0.5, 1.0]))
    assert result["nominal_code"] == pytest.approx(1.4, abs=1e-9)


@pytest.mark.parametrize("steps", [
    [0.5, 1.0, 1.5],
    [1.5, 1.0, 0.5],
    [1.0, 0.5, 1.5],
    [1.5, 0.5, 1.0],
    [1.0, 0.5, 1.0, 1.0, 1.0, 1.0, 1.5],
    [1.5, 1.0, 1.0, 1.0, 1.0, 0.5, 1.0],
])
def test_step_extremes_in_either_order(steps):
    result = figures(C1, steps_from(48.8, steps))
    assert result["step_pct_min"] == pytest.approx(1.0, abs=1e-9)
    assert result["step_pct_max"] == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("c2", [
    steps_from(48.8, [1.0, -0.2, 1.0]),
    steps_from(48.8, [1.0, 1.0, -0.1]),
    steps_from(48.8, [0.0, 1.0, 1.0]),
    steps_from(48.8, [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, -0.1]),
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
    with pytest.raises(WeightsError, match="not a finite number"):
        figures(c1, c2)


@pytest.mark.parametrize("c2", [[], [50.0]])
def test_fewer_than_two_codes_fail(c2):
    with pytest.raises(WeightsError, match="at least two trim codes"):
        figures(C1, c2)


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


def printed(run):
    assert run.returncode == 0, run.stderr
    values = {}
    for line in run.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_command_prints_figures_of_two_bits(tmp_path):
    (tmp_path / "run.log").write_text(log())
    values = printed(command(tmp_path))
    assert len(values) == 4 + 7
    assert values["ratio_error_pct_code3"] == pytest.approx(4.2, abs=1e-9)
    assert values["reach_below_pct"] == pytest.approx(3.0, abs=1e-9)
    assert values["reach_above_pct"] == pytest.approx(4.2, abs=1e-9)
    assert values["nominal_code"] == pytest.approx(1.25, abs=1e-9)
    assert values["spare_below_steps"] == pytest.approx(1.25, abs=1e-9)
    assert values["spare_above_steps"] == pytest.approx(1.75, abs=1e-9)


def test_command_prints_figures_of_three_bits(tmp_path):
    (tmp_path / "run.log").write_text(log(c2=C2_THREE_BITS))
    values = printed(command(tmp_path))
    assert len(values) == 8 + 7
    assert values["reach_above_pct"] == pytest.approx(11.6, abs=1e-9)
    assert values["spare_above_steps"] == pytest.approx(5.8, abs=1e-9)


def test_command_without_log(tmp_path):
    run = command(tmp_path)
    assert run.returncode == 1
    assert "run.log" in run.stderr
    assert run.stdout == ""


def test_command_with_undecodable_log(tmp_path):
    (tmp_path / "run.log").write_bytes(b"c1_ff = 4.0e+02\n\xff\xfe\n")
    refused(command(tmp_path), "run.log")


@pytest.mark.parametrize("leave_out, message", [
    ((2,), "c2_code2_ff is not in the log"),
    ((3,), "the log holds codes 0 to 2"),
])
def test_command_with_bad_log(tmp_path, leave_out, message):
    (tmp_path / "run.log").write_text(log(leave_out=leave_out))
    refused(command(tmp_path), message)


@pytest.mark.parametrize("extra, message", [
    ("c1_ff = 9.1e+02", "c1_ff is printed again"),
    ("c2_code02_ff = 5.0e+01", "malformed trim code '02'"),
    ("c2_code4_ff = 5.0e+01", "the log holds codes 0 to 4"),
    ("c1_ff = a, b", "is not 'name = number'"),
])
def test_command_refuses_an_ambiguous_log(tmp_path, extra, message):
    (tmp_path / "run.log").write_text(log() + extra + "\n")
    refused(command(tmp_path), message)


@pytest.mark.parametrize("arguments", [["stray"], ["--fit", "run.log"], ["--help"], [""]])
def test_command_refuses_any_argument(tmp_path, arguments):
    (tmp_path / "run.log").write_text(log())
    refused(command(tmp_path, arguments), "weights: the post-processor takes no arguments")


@pytest.mark.parametrize("folder", [None, ""])
def test_command_without_signoff_dir(folder):
    refused(command(folder), "SIGNOFF_DIR is not set")
