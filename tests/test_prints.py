import re

import pytest

from jester_column.benches.prints import NUMBER, read_figures, read_prints

KNOWN = re.compile(r"^\s*(gain|code)", re.IGNORECASE)
FORM = re.compile(rf"^\s*(gain_db|code(\d+))\s*=\s*(?P<value>{NUMBER})\s*$", re.ASCII)


class LogError(Exception):
    pass


def test_known_lines_in_order_and_others_passed_over():
    text = "ngspice says hello\ngain_db = 40.5\nnoise = x\ncode3 = -1e-3\n"
    found = read_prints(text, KNOWN, FORM, LogError)
    assert [(number, match.group(1), float(match.group("value"))) for number, match in found] == [
        (2, "gain_db", 40.5), (4, "code3", -1e-3)]


@pytest.mark.parametrize("text, says", [
    ("gain_db = 4O\n", "line 1 is not 'name = number'"),
    ("gain_db = 40\ngain_db = 41\n", "line 2: gain_db is printed again, first on line 1"),
    ("code1 = 1\nCODE1 = 1\n", "line 2 is not 'name = number'"),
    ("gain_db = nan\n", "line 1 is not 'name = number'"),
    ("gain_db = 1e999\n", "line 1: value is not finite"),
])
def test_bad_prints_fail(text, says):
    with pytest.raises(LogError, match=re.escape(says)):
        read_prints(text, KNOWN, FORM, LogError)


def test_empty_log_finds_nothing():
    assert read_prints("", KNOWN, FORM, LogError) == []


# NAMED FIGURES

def test_named_figures_by_name_whatever_else_is_printed():
    found = read_figures("note: hello\ngain_db = 40.5\ncode3 = -1e-3\nnoise = 2\n", ("code3", "gain_db"), LogError)
    assert found == {"code3": -1e-3, "gain_db": 40.5}


@pytest.mark.parametrize("text, says", [
    ("gain_db = 40.5\n", "the run printed no code3"),
    ("gain_db = 40.5\nCODE3 = 1\n", "line 2 is not 'name = number'"),
    ("gain_db = 40.5\ncode3 = 1\ncode3 = 2\n", "line 3: code3 is printed again"),
    ("gain_db = 4O\ncode3 = 1\n", "line 1 is not 'name = number'"),
])
def test_named_figures_refuse_a_missing_or_garbled_one(text, says):
    with pytest.raises(LogError, match=re.escape(says)):
        read_figures(text, ("gain_db", "code3"), LogError)
