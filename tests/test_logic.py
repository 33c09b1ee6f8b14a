import json
import re
from pathlib import Path

import pytest

from jester_column import logic, spec

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def specification():
    return spec.load(ROOT / spec.LIMITS, ROOT / spec.INPUTS)


def copy(sizing):
    return json.loads(json.dumps(sizing))


def test_parameters_match_the_committed_header(specification, sizing):
    header = (ROOT / logic.PARAMETERS).read_text()
    macros = [(name, int(value)) for name, value in re.findall(r"^`define (\w+) (\S+)$", header, re.MULTILINE)]
    assert len(macros) == 10
    assert list(logic.parameters(specification, sizing).items()) == macros


@pytest.mark.parametrize("taps", [None, 4, 5, 6])
def test_calibration_state_straddles_the_middle(specification, sizing, taps):
    # Taps m and m + j centre on the ladder's middle, Vref / 2 at tap 63.5, within half a tap: exactly
    # for an odd j, half a tap above for an even one.
    changed = copy(sizing)
    if taps is not None:
        changed["tap_mux"]["sizes"]["calibration_taps"]["value"] = taps
    j = changed["tap_mux"]["sizes"]["calibration_taps"]["value"]
    values = logic.parameters(specification, changed)
    assert values["SAR_CAL_J"] == j
    centre = values["SAR_CAL_M"] + j / 2
    assert centre == (63.5 if j % 2 else 64.0)


@pytest.mark.parametrize("entry", ["comparator", "tap_mux"])
def test_sizing_without_an_entry_fails(specification, sizing, entry):
    broken = {name: value for name, value in sizing.items() if name != entry}
    with pytest.raises(logic.LogicError, match=entry):
        logic.parameters(specification, broken)


def test_tap_mux_without_calibration_taps_fails(specification, sizing):
    broken = copy(sizing)
    del broken["tap_mux"]["sizes"]["calibration_taps"]
    with pytest.raises(logic.LogicError, match="calibration_taps"):
        logic.parameters(specification, broken)


@pytest.mark.parametrize("votes, refused", [(16.5, True), (True, True), (16.0, False)])
def test_whole_values_only(specification, sizing, votes, refused):
    changed = copy(sizing)
    changed["comparator"]["sizes"]["votes"]["value"] = votes
    if refused:
        with pytest.raises(logic.LogicError, match=rf"SAR_VOTES = {votes!r} is not a whole number"):
            logic.parameters(specification, changed)
    else:
        assert logic.parameters(specification, changed)["SAR_VOTES"] == 16


def test_text_begins_with_the_generated_line(specification, sizing):
    lines = logic.text(logic.parameters(specification, sizing)).splitlines()
    assert lines[0] == f"// {logic.GENERATED}"
    assert lines[1:3] == ["`define SAR_BITS 10", "`define SAR_VM_BITS 7"]
