import dataclasses
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jester_column.behaviour import Converter, Stimulus, convert
from jester_column.benches.linearity import (LinearityError, check_netlist, deck, read_log, report,
                                             sized_stimulus_j, stimulus_j, subckt_ports, trim_codes)

ROOT = Path(__file__).resolve().parents[1]
C1 = 508.9536
C2 = [61.2504, 63.0554, 64.8604, 66.6654]
C_TOTAL = 575.619
TAPS = (np.arange(128) + 0.5) * 2.5 / 128

# The plan's j stands in until the tap_mux sizing gives its own.
SIZED_J = sized_stimulus_j(json.loads((ROOT / "design" / "sizing.json").read_text()))
ARGUMENTS = () if SIZED_J else ("--stimulus-j", "4")


def log(c1=C1, c2=C2, c_total=C_TOTAL, taps=TAPS, leave_out=(), extra=()):
    lines = ["Circuit: * linearity", "", "No. of Data Rows : 1"]
    lines += [f"tap{k}_v = {value:.10e}" for k, value in enumerate(taps) if f"tap{k}_v" not in leave_out]
    if "c1_ff" not in leave_out:
        lines.append(f"c1_ff = {c1:.10e}")
    for code, value in enumerate(c2):
        if f"c2_code{code}_ff" not in leave_out:
            lines += ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", f"c2_code{code}_ff = {value:.10e}"]
    if "c_total_ff" not in leave_out:
        lines.append(f"c_total_ff = {c_total:.10e}")
    lines += list(extra)
    lines.append("Note: Simulation executed from .control section")
    return "\n".join(lines) + "\n"


def ladder_netlist(ports=None):
    ports = ports or ["VREF", "VSS", *(f"T{k}" for k in range(128))]
    lines = [f".subckt ladder {' '.join(ports[:20])}"]
    lines += [f"+ {' '.join(ports[index:index + 20])}" for index in range(20, len(ports), 20)]
    return "\n".join(lines + ["R1 VREF VSS 1k", ".ends"]) + "\n"


PAIR = ".subckt cap_pair TOP C1 C2 T0 T1 SHIELD\nC1 TOP C1 1p\n.ends cap_pair\n"


# READING THE LOG

def test_read_log():
    c1, c2, c_total, taps = read_log(log(), 4, 128)
    assert c1 == pytest.approx(C1, abs=1e-9)
    assert c2 == pytest.approx(C2, abs=1e-9)
    assert c_total == pytest.approx(C_TOTAL, abs=1e-9)
    assert taps * 1e3 == pytest.approx(TAPS * 1e3, abs=1e-9)


@pytest.mark.parametrize("name", ["tap0_v", "tap127_v", "c1_ff", "c2_code3_ff", "c2_code0_ff", "c_total_ff"])
def test_missing_line_fails(name):
    with pytest.raises(LinearityError, match=f"{name} is not in the log"):
        read_log(log(leave_out=(name,)), 4, 128)


@pytest.mark.parametrize("line", [
    "tap5_v = 1.2.3",
    "tap5_v = nan",
    "tap5_v =",
    "tap5_v 1.07e-01",
    "tap5_v = 1.07e-01 V",
    "c1_ff = 5.08e+02,  0.00e+00",
    "c_total_ff = --",
    "c2_code-1_ff = 6.1e+01",
    "C1_FF = 5.0e+02",
    "tap5 = 1.07e-01",
])
def test_garbled_line_fails(line):
    with pytest.raises(LinearityError, match="is not 'name = number'"):
        read_log(log(extra=[line]), 4, 128)


@pytest.mark.parametrize("line, message", [
    ("tap5_v = 1.0e-01", "tap5_v is printed again, first on line"),
    ("c_total_ff = 6.0e+02", "c_total_ff is printed again"),
    ("c2_code1_ff = 6.0e+01", "c2_code1_ff is printed again"),
    ("tap128_v = 2.5", "tap128_v names tap 128, outside 0 to 127"),
    ("c2_code4_ff = 7.0e+01", "c2_code4_ff names trim code 4, outside 0 to 3"),
    ("tap05_v = 1.0e-01", "tap05_v has a malformed tap '05'"),
    ("c2_code01_ff = 6.0e+01", "malformed trim code '01'"),
])
def test_ambiguous_line_fails(line, message):
    with pytest.raises(LinearityError, match=message):
        read_log(log(extra=[line]), 4, 128)


def test_value_too_large_for_a_float_fails():
    with pytest.raises(LinearityError, match="line .*: value is not finite in 'tap7_v = 1e999'"):
        read_log(log(leave_out=("tap7_v",), extra=["tap7_v = 1e999"]), 4, 128)


@pytest.mark.parametrize("arguments, name", [
    ({"c1": -C1}, "c1_ff"),
    ({"c_total": -C_TOTAL}, "c_total_ff"),
    ({"c2": [-value for value in C2]}, "c2_code0_ff"),
])
def test_wrong_sense_fails(arguments, name):
    with pytest.raises(LinearityError, match=f"{name} = .* is not positive"):
        read_log(log(**arguments), 4, 128)


def test_read_log_ignores_other_lines():
    text = "Error-free run\nxtap5_v = 3\n Index   tap5_v\n" + log()
    assert read_log(text, 4, 128)[0] == pytest.approx(C1, abs=1e-9)


# SIZING

def test_stimulus_j_from_the_argument_until_tap_mux_is_sized():
    assert stimulus_j({"cap_pair": {}}, 4) == 4
    with pytest.raises(LinearityError, match="no tap_mux is sized, so --stimulus-j must give j"):
        stimulus_j({"cap_pair": {}})


def test_stimulus_j_from_the_sizing():
    sizing = {"tap_mux": {"sizes": {"calibration_taps": {"value": 5}}}}
    assert sized_stimulus_j(sizing) == 5
    assert stimulus_j(sizing) == 5
    assert stimulus_j(sizing, 5) == 5
    with pytest.raises(LinearityError, match="--stimulus-j 4 differs from the sized j = 5"):
        stimulus_j(sizing, 4)


@pytest.mark.parametrize("sizing, message", [
    ({"tap_mux": {"sizes": {}}}, "the tap_mux sizing has no sizes.calibration_taps"),
    ({"tap_mux": {}}, "the tap_mux sizing has no sizes.calibration_taps"),
    ({"tap_mux": {"sizes": {"calibration_taps": {"value": 2.5}}}}, "is not a whole number of taps"),
    ({"tap_mux": {"sizes": {"calibration_taps": {"value": 0}}}}, "is not a whole number of taps"),
    ({"tap_mux": {"sizes": {"calibration_taps": {"value": True}}}}, "is not a whole number of taps"),
    ({"tap_mux": {"sizes": {"calibration_taps": {"value": float("inf")}}}}, "is not a whole number of taps"),
    ({"tap_mux": {"sizes": {"calibration_taps": {"value": "4"}}}}, "is not a whole number of taps"),
])
def test_garbled_sized_j_fails(sizing, message):
    with pytest.raises(LinearityError, match=message):
        sized_stimulus_j(sizing)


def test_trim_codes():
    assert trim_codes({"cap_pair": {"trim_bank": [{"bit": 0}, {"bit": 1}]}}) == 4
    assert trim_codes({"cap_pair": {"trim_bank": [{"bit": 0}, {"bit": 1}, {"bit": 2}]}}) == 8
    with pytest.raises(LinearityError, match="no cap_pair.trim_bank"):
        trim_codes({"cap_pair": {}})
    with pytest.raises(LinearityError, match="not a list of trim bits"):
        trim_codes({"cap_pair": {"trim_bank": []}})


# NETLIST

def test_subckt_ports_across_continuation_lines():
    ports = subckt_ports(ladder_netlist(), "ladder")
    assert ports == ["VREF", "VSS", *(f"T{k}" for k in range(128))]


def test_netlist_with_both_cells_passes():
    check_netlist(PAIR + ladder_netlist(), 4, 128)


def test_netlist_of_one_cell_fails():
    # signoff writes only the cells that the bench names into $SIGNOFF_NETLIST.
    with pytest.raises(LinearityError, match="the netlist defines ladder 0 times, not once"):
        check_netlist(PAIR, 4, 128)


@pytest.mark.parametrize("ports", [
    ["VSS", "VREF", *(f"T{k}" for k in range(128))],
    ["VREF", "VSS", *(f"T{k}" for k in range(127))],
    ["VREF", "VSS", *(f"T{k}" for k in reversed(range(128)))],
])
def test_ladder_with_other_ports_fails(ports):
    with pytest.raises(LinearityError, match="ladder has ports"):
        check_netlist(PAIR + ladder_netlist(ports), 4, 128)


def test_pair_with_other_trim_bits_fails():
    message = r"cap_pair has ports TOP C1 C2 T0 T1 SHIELD, not TOP C1 C2 T0 T1 T2 SHIELD"
    with pytest.raises(LinearityError, match=message):
        check_netlist(PAIR + ladder_netlist(), 8, 128)


# DECK

def test_deck_of_two_trim_bits():
    text = deck(Path("/run/header.spice"), Path("/run/cells.spice"), 4, 128, 2.5)
    lines = text.splitlines()
    assert lines[0].startswith("* linearity: ")
    assert '.include "/run/header.spice"' in lines
    assert '.include "/run/cells.spice"' in lines
    assert "Xpair top c1 c2 bit0 bit1 0 cap_pair" in lines
    assert f"Xladder vref 0 {' '.join(f'tap{k}' for k in range(128))} ladder" in lines
    assert "Vref vref 0 dc 2.5" in lines
    assert sum(line.startswith("print tap") for line in lines) == 128
    assert [line for line in lines if line.startswith("print c")] == [
        "print c1_ff", "print c2_code0_ff", "print c2_code1_ff", "print c2_code2_ff", "print c2_code3_ff",
        "print c_total_ff"]

    # code 2 turns on bit 1 alone
    at = lines.index("let c2_code2_ff = imag(i(vtop)) * scale")
    assert lines[at - 3:at - 1] == ["alter @vbit0[acmag] = 0", "alter @vbit1[acmag] = 1"]


def test_deck_of_three_trim_bits():
    text = deck(Path("h"), Path("n"), 8, 128, 2.5)
    assert "Xpair top c1 c2 bit0 bit1 bit2 0 cap_pair" in text.splitlines()
    assert text.count("print c2_code") == 8


# REPORT

def test_report_keeps_the_worse_of_each_sign():
    # The figures of the two signs cross: one sign has the worse DNL, the other the worse INL.
    base = convert(TAPS, C1, C2, C_TOTAL, 0.0, Stimulus.centred(4), Converter())
    results = {1: dataclasses.replace(base, dnl_max_lsb=0.3, inl_max_lsb=0.2),
               -1: dataclasses.replace(base, dnl_max_lsb=0.1, inl_max_lsb=0.4)}
    lines = report(results, 0.5)
    assert lines[-2:] == ["dnl_max_lsb = 0.3", "inl_max_lsb = 0.4"]
    assert lines[0].startswith("note: the comparator's residual offset is taken as the specification's worst")
    assert all(line.startswith("note: ") for line in lines[:-2])


# COMMAND

def command(folder, arguments=ARGUMENTS, **overrides):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                        "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_VREF": "2.5"})
    for key, value in overrides.items():
        if value is None:
            environment.pop(key, None)
        else:
            environment[key] = value
    return subprocess.run([sys.executable, "-m", "jester_column.benches.linearity", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def refused(run, message):
    assert run.returncode == 1, run.stdout + run.stderr
    assert run.stdout == ""
    assert len(run.stderr.splitlines()) == 1, run.stderr
    assert message in run.stderr


def fake_ngspice(folder, script):
    """An ngspice on PATH that prints a given log, to test what the command does with it."""
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    program = bin_folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    return str(bin_folder) + os.pathsep + os.environ["PATH"]


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(PAIR + ladder_netlist())
    return tmp_path


@pytest.mark.parametrize("variable", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VREF"])
def test_command_without_signoff_variable(folder, variable):
    refused(command(folder, **{variable: None}), f"{variable} is not set")


@pytest.mark.parametrize("vref, message", [("2.5V", "could not convert"), ("-2.5", "is not a positive voltage"),
                                           ("nan", "is not a positive voltage")])
def test_command_with_garbled_vref(folder, vref, message):
    refused(command(folder, SIGNOFF_VREF=vref), message)


def test_command_refuses_an_unknown_argument(folder):
    refused(command(folder, (*ARGUMENTS, "--fast")), "unknown arguments '--fast'")


def test_command_without_the_ladder(folder):
    (folder / "cells.spice").write_text(PAIR)
    refused(command(folder), "the netlist defines ladder 0 times, not once")


def test_command_prints_the_figures_of_a_log(folder):
    path = fake_ngspice(folder, f"cat <<'EOF'\n{log()}EOF\n")
    run = command(folder, PATH=path)
    assert run.returncode == 0, run.stderr
    figures = [line for line in run.stdout.splitlines() if not line.startswith("note: ")]
    assert [line.split(" = ")[0] for line in figures] == ["dnl_max_lsb", "inl_max_lsb"]
    assert "the comparator's residual offset is taken as the specification's worst" in run.stdout
    assert (folder / "linearity.sp").read_text().startswith("* linearity: ")
    assert (folder / ".spiceinit").read_text().splitlines() == ["set ngbehavior=hsa", "set ng_nomodcheck",
                                                                "set num_threads=1"]


@pytest.mark.parametrize("script, message", [
    (f"cat <<'EOF'\n{log(leave_out=('tap64_v',))}EOF\n", "tap64_v is not in the log"),
    (f"cat <<'EOF'\n{log(extra=['c_total_ff = 5.7e+02 fF'])}EOF\n", "is not 'name = number'"),
    (f"cat <<'EOF'\n{log(extra=['Error: no such vector tap3_v'])}EOF\n", "ngspice reported 'Error: no such vector"),
    ("echo 'Warning from checkvalid: vector c1_ff is not available' >&2\n", "ngspice reported"),
    ("exit 1\n", "ngspice exited with 1"),
])
def test_command_fails_on_a_bad_run(folder, script, message):
    refused(command(folder, PATH=fake_ngspice(folder, script)), message)
