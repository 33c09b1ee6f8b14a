import json
import re
from pathlib import Path

import numpy as np
import pytest

from jester_column import spec
from jester_column.benches import cosim

ROOT = Path(__file__).resolve().parents[1]
LSB = 2.5 / 1024


@pytest.fixture(scope="module")
def specification():
    return spec.load(ROOT / spec.LIMITS, ROOT / spec.INPUTS)


@pytest.fixture(scope="module")
def plan(specification, sizing):
    return cosim.Plan(specification, sizing)


# PORT ORDER
def declared_ports():
    """(name, width, direction) of every port of rtl/sar_logic.v, in the module's order."""
    macros = dict(re.findall(r"`define (\w+) (\d+)", (ROOT / "rtl" / "sar_params.vh").read_text()))
    found = []
    for direction, span, name in re.findall(r"(input|output)\s+(?:wire|reg)\s*(\[[^\]]*\])?\s*(\w+)",
                                            (ROOT / "rtl" / "sar_logic.v").read_text()):
        width = 1
        if span:
            high = re.sub(r"`(\w+)", lambda match: macros[match.group(1)], span[1:span.index(":")])
            width = eval(high, {}) + 1  # noqa: S307 -- integer arithmetic of the module's own macros
        found.append((name, width, direction))
    return found


def expanded(ports):
    names = []
    for name, width, _ in ports:
        names += [name] if width == 1 else [f"{name}{bit}" for bit in range(width - 1, -1, -1)]
    return names


def test_ports_follow_verilators_grouping(plan):
    ports = declared_ports()
    for direction, listed in zip(("input", "output"), cosim.logic_ports(plan)):
        mine = [port for port in ports if port[2] == direction]
        grouped = [port for port in mine if port[1] <= 8] + [port for port in mine if 8 < port[1] <= 16]
        assert len(grouped) == len(mine)
        assert listed == expanded(grouped)


def test_ports_differ_from_the_declared_order(plan):
    inputs, _ = cosim.logic_ports(plan)
    assert inputs != expanded([port for port in declared_ports() if port[2] == "input"])


# TABLE AND CODES
def table(rows):
    header = "time " + " ".join(f"v({name})" for name in cosim.COLUMNS)
    return header + "\n" + "".join(" ".join(f"{value:.9g}" for value in row) + "\n" for row in rows)


def conversion(vin, code, cal_done=1.8):
    """Rows of one conversion: TOP's reset falls at 1 us, Ssw at 1.2 us and done rises at 4 us."""
    rows = []
    for time, rst_top, ssw, done in ((0.0, 3.3, 3.3, 0.0), (1.0e-6, 3.3, 3.3, 0.0), (1.1e-6, 0.0, 3.3, 0.0),
                                     (1.2e-6, 0.0, 0.0, 0.0), (4.0e-6, 0.0, 0.0, 0.0), (4.1e-6, 0.0, 0.0, 1.8),
                                     (4.2e-6, 0.0, 0.0, 1.8)):
        bits = [1.8 * (code >> bit & 1) if done else 0.0 for bit in range(10)]
        rows.append([time, vin, ssw, rst_top, done, cal_done, *bits])
    return rows


def test_codes_read_the_input_at_reset_and_the_code_at_done():
    values = cosim.read_table(table(conversion(LSB * 200.5, 200)))
    [(instant, level, expected, code)] = cosim.codes(values, 3.3, 1.8, LSB)
    assert instant * 1e6 == pytest.approx(1.0, abs=1e-9)
    assert (expected, code) == (200, 200)
    assert cosim.figures([(instant, level, expected, code)]) == {"conversions": 1, "wrong_codes": 0}


@pytest.mark.parametrize("given", [199, 201, 328])  # 328 is 200 with its bits reversed in ten
def test_a_wrong_code_counts(given):
    found = cosim.codes(cosim.read_table(table(conversion(LSB * 200.5, given))), 3.3, 1.8, LSB)
    assert cosim.figures(found)["wrong_codes"] == 1


def test_input_just_under_a_code_boundary():
    found = cosim.codes(cosim.read_table(table(conversion(LSB * 200 - 1e-9, 200))), 3.3, 1.8, LSB)
    assert cosim.figures(found)["wrong_codes"] == 1


def test_calibration_never_done_fails():
    with pytest.raises(cosim.CosimError, match="calibration never finished"):
        cosim.codes(cosim.read_table(table(conversion(0.5, 204, cal_done=0.0))), 3.3, 1.8, LSB)


def test_no_conversion_fails():
    with pytest.raises(cosim.CosimError, match="no conversion"):
        cosim.figures([])


@pytest.mark.parametrize("text, says", [
    ("time v(vin)\n0 1\n1 1\n", "no header"),
    (table(conversion(0.5, 204)).replace("4.1e-06", "4.1e-06x", 1), "table"),
    (table(conversion(0.5, 204)) + "5e-06 0.5\n", "short or non-finite"),
    (table(conversion(0.5, 204)).replace("0.5 ", "nan ", 1), "short or non-finite"),
])
def test_garbled_table_fails(text, says):
    with pytest.raises(cosim.CosimError, match=says):
        cosim.read_table(text)


def test_post_without_its_table_fails(tmp_path, specification):
    with pytest.raises(cosim.CosimError, match="no cosim.txt"):
        cosim.post(tmp_path, specification)


# DECK
def test_only_ssw_and_sm_go_through_the_extracted_shifter(plan):
    text = cosim.deck(plan)
    extracted = re.findall(r"^Xls_(\w+) .* level_shifter$", text, re.MULTILINE)
    standing = re.findall(r"^Xls_(\w+) .* shifter_stand_in$", text, re.MULTILINE)
    assert sorted(extracted) == sorted(cosim.EXTRACTED)
    assert set(standing) | set(extracted) == set(cosim.lines_of(plan))
    assert f'simulation="{cosim.LIBRARY}"' in text


def test_calibration_clocks_follow_the_logic(plan):
    # trim: five bits and the flag round; C2: two orders of two bits and a flag round; 16 votes of two clocks
    assert plan.calibration_clocks == 6 * 16 * 2 + 2 * 3 * 16 * 2


def test_plan_refuses_a_sizing_without_the_comparator(specification, sizing):
    partial = {name: entry for name, entry in json.loads(json.dumps(sizing)).items() if name != "comparator"}
    with pytest.raises(cosim.CosimError, match="comparator"):
        cosim.Plan(specification, partial)


def test_codes_reach_every_input(plan):
    assert all(0 <= code < 1024 for code in cosim.CODES)
    assert np.ptp(cosim.CODES) > 900
