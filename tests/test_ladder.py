import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from jester_column import cli, devices, settling, spec
from jester_column.layout import ladder as drawing
from jester_column.schematic import ladder as schematic
from jester_column.sizing import ladder as sizing
from jester_column.sizing.cap_pair import SizingError
from spice_run import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "column_sar.limits.toml"
INPUTS = ROOT / "spec" / "column_sar.inputs.toml"
CORNER_NAMES = ["tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# models_resistors.spice, parameters_res_*.spice and models_global.spice, typed in for the hand figures
SHEET = {"nom": 2000.0, "high": 2300.0, "low": 1700.0}        # ohm/sq
HEAD_SCALE = {"nom": 1.0, "high": 1.125, "low": 0.875}
BODY_MISMATCH = 0.0464                                        # um
HEAD_MISMATCH = 0.063                                         # um^0.5
SUBSTRATE = (1.2, 41.26e-3, 8.697e-3, 24.0, 39.86)


@pytest.fixture(scope="module")
def specification():
    return spec.load(LIMITS, INPUTS)


@pytest.fixture(scope="module")
def cap_pair():
    return json.loads((ROOT / "design" / "sizing.json").read_text())["cap_pair"]


@pytest.fixture(scope="module")
def resistors():
    return {corner: devices.xhigh_poly(corner=corner) for corner in devices.RES_SECTIONS}


@pytest.fixture(scope="module")
def loads(cap_pair):
    return settling.column_loads({"cap_pair": cap_pair})


@pytest.fixture(scope="module")
def sized(specification, cap_pair):
    return json.loads(json.dumps(sizing.size(specification, sized={"cap_pair": cap_pair})))


@pytest.fixture(scope="module")
def chosen(sized):
    sizes = sized["sizes"]
    return sizes["leg_width_um"]["value"], sizes["leg_length_um"]["value"], sizes["legs_per_unit"]["value"]


def constraint(result, start):
    found = [entry for entry in result["constraints"] if entry["name"].startswith(start)]
    assert len(found) == 1, start
    return found[0]


def with_ladder(specification, **changes):
    return dataclasses.replace(specification, ladder=dataclasses.replace(specification.ladder, **changes))


# HAND FIGURES
def hand_leg(corner, w, l, temp, volts=0.0):
    """One leg in ohm by hand at temp, its upper terminal volts above the substrate."""
    sheet = SHEET[corner]
    dt = temp - 25
    body = sheet * (l - 0.0592) / (w - 0.056) * (1 + (-1.47e-3 - 5e-7 * sheet) * dt + 2.7e-6 * dt ** 2)
    heads = 2 * 188.2 / (w - 0.056 + 1.41) * HEAD_SCALE[corner] * (1 - 4.3e-4 * dt - 1.3e-5 * dt ** 2)
    sub1, sub2, sub3, _, sub5 = SUBSTRATE
    factor = (sub1 + sub2 * math.tanh(sub3 * (-2 * volts + sub5))) / (sub1 + sub2 * math.tanh(sub3 * sub5))
    return body * factor + heads


@pytest.mark.parametrize("name, corner, temp", [("tt_hot", "nom", 85), ("ss_cold", "high", -40), ("ff_hot", "low", 85)])
def test_unit_resistance_matches_hand_calculation(sized, chosen, name, corner, temp):
    w, l, legs = chosen
    # The median unit sits at mid scale.
    unit = hand_leg(corner, w, l, temp, volts=1.25) / legs
    assert sized["corners"][name]["unit_ohm"] == pytest.approx(unit, abs=0.05)


@pytest.mark.parametrize("name, corner, temp", [("ss_cold", "high", -40), ("tt_hot", "nom", 85)])
def test_thevenin_and_current_match_hand_calculation(sized, chosen, name, corner, temp):
    w, l, legs = chosen
    unit = hand_leg(corner, w, l, temp, volts=1.25) / legs
    # Tap 63 has 63.5 units below it and 64.5 above.
    thevenin = 63.5 * 64.5 / 128 * unit
    figures = sized["corners"][name]
    assert figures["thevenin_mid_ohm"] == pytest.approx(thevenin, rel=2e-3)
    assert figures["current_ua"] == pytest.approx(2.5 / (128 * unit) * 1e6, rel=2e-3)
    assert 1e-3 * figures["thevenin_mid_ohm"] == pytest.approx(1e-3 * thevenin, abs=0.05)


def test_corners_are_the_specification_corners(sized):
    assert list(sized["corners"]) == CORNER_NAMES
    for figures in sized["corners"].values():
        assert {"unit_ohm", "thevenin_mid_ohm", "current_ua"} <= set(figures)


def test_unit_sigma_matches_hand_calculation(sized, chosen):
    w, l, legs = chosen
    body = hand_leg("nom", w, l, 25) - 2 * 188.2 / (w - 0.056 + 1.41)
    heads = 2 * 188.2 / (w - 0.056 + 1.41)
    leg = math.hypot(body * BODY_MISMATCH / math.sqrt(w * l), heads * HEAD_MISMATCH / math.sqrt(w)) / (body + heads)
    figure = constraint(sized, "unit sigma")["figure"]
    assert 100 * figure == pytest.approx(100 * leg / math.sqrt(legs), abs=1e-4)
    assert figure <= 0.005


def test_half_unit_is_two_units_in_parallel(resistors, chosen):
    w, l, legs = chosen
    ladder = sizing.Ladder(resistors["nom"], w, l, legs, 128, 2.5)
    elements = ladder.elements(bow=False)
    assert elements[0] == pytest.approx(elements[1] / 2, rel=1e-12)
    assert elements[-1] == pytest.approx(elements[1] / 2, rel=1e-12)
    assert list(ladder.leg_counts[:2]) == [2 * legs, legs]


def test_taps_sit_at_half_steps(resistors, chosen):
    w, l, legs = chosen
    ladder = sizing.Ladder(resistors["nom"], w, l, legs, 128, 2.5)
    taps = ladder.taps(ladder.elements(bow=False))
    assert 1e3 * taps[0] == pytest.approx(1e3 * 2.5 / 256, abs=1e-9)
    assert 1e3 * taps[127] == pytest.approx(1e3 * 2.5 * 127.5 / 128, abs=1e-9)


# CONSTRAINTS
def test_constraints_met_with_their_margins(sized):
    assert len(sized["constraints"]) == 5
    for entry in sized["constraints"]:
        assert entry["met"], entry["name"]
        expected = entry["limit"] - entry["figure"] if entry["sense"] == "max" else entry["figure"] - entry["limit"]
        assert entry["margin"] == pytest.approx(expected)


def test_settling_constraint_matches_hand_calculation(sized, loads, specification):
    entry = constraint(sized, "largest tap Thevenin")
    corner = sized["corners"]["ss_cold"]
    tau = corner["thevenin_mid_ohm"] * (8 * loads["high"]["vm"] + corner["line_capacitance_fF"] / 2) * 1e-6
    assert entry["figure"] == pytest.approx(tau, rel=1e-9)
    # a half share of 0.85 x 200 ns / ln(512 / 0.25)
    assert entry["limit"] == pytest.approx(0.5 * 0.85 * 200 / math.log(2048), abs=1e-6)
    assert entry["unit"] == "ns"


@pytest.mark.parametrize("name, corner", [("tt_hot", "nom"), ("ss_cold", "high"), ("ff_hot", "low")])
def test_line_capacitance_matches_hand_calculation(sized, chosen, name, corner):
    # Each leg: the model's 0.106 fF/um^2 x sw_fox_poly_cap on (w - 0.056) x (l + 2.08), and the drawn
    # heads' poly past that, (l - 0.16 + 2 x 2.16) - (l + 2.08) = 2.08 um, at the same density.
    w, l, legs = chosen
    scale = {"nom": 1.0, "high": 1.19, "low": 0.81}[corner]
    leg_ff = 0.106 * scale * (w - 0.056) * ((l + 2.08) + 2.08)
    count = legs * (128 - 1) + 2 * 2 * legs
    assert sized["corners"][name]["line_capacitance_fF"] == pytest.approx(count * leg_ff, rel=1e-6)


def test_worst_corners_picked_in_either_order(specification, cap_pair, sized):
    reversed_spec = dataclasses.replace(specification, corners=tuple(reversed(specification.corners)))
    again = sizing.size(with_ladder(reversed_spec, seed_sets=1), sized={"cap_pair": cap_pair})
    for first, second in zip(sized["constraints"][:3], again["constraints"][:3]):
        assert first["name"] == second["name"]
        assert first["figure"] == pytest.approx(second["figure"], rel=1e-12)
    assert "ff_hot" in constraint(sized, "ladder current")["name"]
    assert "ss_cold" in constraint(sized, "largest tap Thevenin")["name"]


def pinned(specification, chosen, **changes):
    """Inputs under which only the chosen width, legs and length can meet the constraints."""
    _, l, legs = chosen
    return with_ladder(specification, legs_max=legs, leg_length_max=l, seed_sets=1, **changes)


def test_unit_sigma_just_past(specification, cap_pair, sized, chosen):
    figure = constraint(sized, "unit sigma")["figure"]
    kept = sizing.size(pinned(specification, chosen, unit_sigma_max=figure * 1.0001), sized={"cap_pair": cap_pair})
    assert kept["sizes"]["leg_length_um"]["value"] == chosen[1]
    with pytest.raises(sizing.LadderSizingError, match="unit sigma"):
        sizing.size(pinned(specification, chosen, unit_sigma_max=figure * 0.9999), sized={"cap_pair": cap_pair})


def test_current_just_past(specification, cap_pair, sized, chosen):
    figure = constraint(sized, "ladder current")["figure"] * 1e-6
    kept = sizing.size(pinned(specification, chosen, current_max=figure * 1.0001), sized={"cap_pair": cap_pair})
    assert kept["sizes"]["leg_length_um"]["value"] == chosen[1]
    assert constraint(kept, "ladder current")["margin"] == pytest.approx(figure * 1e6 * 1e-4, rel=1e-3)
    with pytest.raises(sizing.LadderSizingError, match="uA"):
        sizing.size(pinned(specification, chosen, current_max=figure * 0.9999), sized={"cap_pair": cap_pair})


def test_settling_just_past(specification, cap_pair, sized, chosen):
    figure = constraint(sized, "largest tap Thevenin")["figure"] * 1e-9
    steps = math.log(specification.tap_mux.first_step_lsb / specification.limit("tap_settling", "max"))

    def budget(tau):
        tap_mux = dataclasses.replace(specification.tap_mux,
                                      settling_time=tau / settling.LADDER_SHARE / settling.SIZING_MARGIN * steps)
        return dataclasses.replace(pinned(specification, chosen), tap_mux=tap_mux)

    kept = sizing.size(budget(figure * 1.0001), sized={"cap_pair": cap_pair})
    assert constraint(kept, "largest tap Thevenin")["margin"] == pytest.approx(figure * 1e9 * 1e-4, rel=1e-3)
    with pytest.raises(sizing.LadderSizingError):
        sizing.size(budget(figure * 0.9999), sized={"cap_pair": cap_pair})


def test_nothing_fits_raises_a_sizing_error(specification, cap_pair):
    with pytest.raises(SizingError, match="no leg of the kit's widths"):
        sizing.size(with_ladder(specification, unit_sigma_max=1e-4), sized={"cap_pair": cap_pair})


def test_cli_reports_a_ladder_that_cannot_be_sized(tmp_path, capsys):
    inputs = tmp_path / "inputs.toml"
    inputs.write_text(re.sub(r"(?m)^unit_sigma_max = \S+", "unit_sigma_max = 1e-4", INPUTS.read_text()))
    assert cli.main(["build", "--limits", str(LIMITS), "--inputs", str(inputs), "--out", str(tmp_path)]) == 1
    assert "no leg of the kit's widths" in capsys.readouterr().err


@pytest.mark.parametrize("given", [None, {}, {"tap_mux": {}}])
def test_ladder_needs_the_cap_pair(specification, given):
    with pytest.raises(SizingError, match="cap_pair must be sized before the ladder"):
        sizing.size(specification, sized=given)


def test_wrong_kit_fails(specification, cap_pair):
    with pytest.raises(devices.DeviceError, match="nokit"):
        sizing.size(specification, kit="nokit", sized={"cap_pair": cap_pair})


# MONTE CARLO
def test_inl_is_end_point_fit():
    levels = sizing.inl([0.0, 1.1, 2.1, 3.0], 0.1)
    assert list(np.round(levels, 9)) == [0.0, 1.0, 1.0, 0.0]
    levels = sizing.inl([0.0, 0.9, 1.9, 3.0], 0.1)
    assert list(np.round(levels, 9)) == [0.0, -1.0, -1.0, 0.0]


def kolmogorov(x):
    k = np.arange(1, 101)
    return 1 - 2 * np.sum((-1.0) ** (k - 1) * np.exp(-2 * k ** 2 * x ** 2))


def test_worst_of_forty_matches_brownian_bridge(resistors, chosen, sized):
    w, l, legs = chosen
    ladder = sizing.Ladder(resistors["nom"], w, l, legs, 128, 2.5)
    worst = sizing.worst_inl(ladder, 2.5 / 1024, 200, 40, bow=False)
    # INL is a bridge of 127 unit steps of sigma_unit, 8 LSB each; the worst of 40 has
    # K(x)^40 = 1/2 at its median.
    scale = 8 * ladder.unit_sigma() * math.sqrt(127)
    median = scale * brentq(lambda x: kolmogorov(x) ** 40 - 0.5, 0.5, 5)
    assert float(np.median(worst)) == pytest.approx(median, rel=0.08)


def test_worst_of_forty_matches_a_plain_loop(resistors, chosen):
    w, l, legs = chosen
    device = resistors["nom"]
    ladder = sizing.Ladder(device, w, l, legs, 128, 2.5)
    worst = sizing.worst_inl(ladder, 2.5 / 1024, 1, 3, seed=7, bow=False)

    generator = np.random.default_rng(7)
    total = int(ladder.leg_counts.sum())
    body_errors = generator.normal(0, BODY_MISMATCH / math.sqrt(w * l), (1, 3, total))[0]
    head_errors = generator.normal(0, HEAD_MISMATCH / math.sqrt(w), (1, 3, total))[0]
    body, heads = device.body(w, l), device.heads(w)
    found = 0.0
    for sample in range(3):
        leg = 0
        elements = []
        for count in ladder.leg_counts:
            conductance = 0.0
            for _ in range(count):
                conductance += 1 / (body * (1 + body_errors[sample, leg]) + heads * (1 + head_errors[sample, leg]))
                leg += 1
            elements.append(1 / conductance)
        total_ohm = sum(elements)
        taps = [2.5 * sum(elements[:k + 1]) / total_ohm for k in range(128)]
        for k in range(128):
            line = taps[0] + (taps[127] - taps[0]) * k / 127
            found = max(found, abs(taps[k] - line) / (2.5 / 1024))
    assert worst[0] == pytest.approx(found, rel=1e-9)


def test_bow_matches_hand_calculation(sized, chosen):
    # The body falls by a V(sub, r1) coefficient b along the string, so the mid tap rises by about
    # b Vref / 8 of Vref.
    sub1, sub2, sub3, _, sub5 = SUBSTRATE
    slope = 2 * sub2 * sub3 * (1 - math.tanh(sub3 * sub5) ** 2) / (sub1 + sub2 * math.tanh(sub3 * sub5))
    bow = slope * 2.5 / 8 * 1024
    figure = sized["monte_carlo"]["bow_lsb"]
    assert figure > 0
    # The heads carry no coefficient, so the bow is the body's share of the hand figure.
    w, l, _ = chosen
    body = 2000 * (l - 0.0592) / (w - 0.056)
    heads = 2 * 188.2 / (w - 0.056 + 1.41)
    assert figure == pytest.approx(bow * body / (body + heads), rel=0.03)


def test_monte_carlo_record(sized, specification):
    record = sized["monte_carlo"]
    assert record["seed_sets"] == 200
    assert record["samples"] == specification.column.mismatch_samples
    assert record["inl_limit_lsb"] == specification.limit("inl", "max")
    assert record["fraction_over_limit"] == pytest.approx(record["sets_over_limit"] / 200)
    assert 0.5 < record["worst_inl_median_lsb"] < 1.0


def test_ngspice_taps_and_bow(tmp_path, sized, cap_pair):
    sizing_path = tmp_path / "sizing.json"
    sizing_path.write_text(json.dumps({"cap_pair": cap_pair, "ladder": sized}))
    netlist = tmp_path / "ladder.spice"
    schematic.write(sizing_path, netlist)
    library = devices.kit_root() / "sky130.lib.spice"
    taps = " ".join(f"T{k}" for k in range(128))
    lines = ["* ladder taps at nom", f".lib {library} tt", f".include {netlist}", ".option temp=25",
             "VREF vref 0 dc 2.5", f"XL vref 0 {taps} ladder", ".control", "op"]
    lines += [f"print v(t{k})" for k in range(128)]
    lines += [".endc", ".end"]
    log = run_ngspice(tmp_path, lines)
    values = dict(re.findall(r"^v\((t\d+)\)\s*=\s*(\S+)\s*$", log, re.MULTILINE | re.IGNORECASE))
    assert len(values) == 128, f"ngspice printed {len(values)} taps, see {tmp_path / 'run.log'}"
    volts = np.array([float(values[f"t{k}"]) for k in range(128)])

    assert 1e3 * volts[40] == pytest.approx(1e3 * 40.5 * 2.5 / 128, abs=0.5)
    levels = sizing.inl(volts, 2.5 / 1024)
    simulated = float(levels[np.argmax(np.abs(levels))])
    assert simulated > 0
    assert simulated == pytest.approx(sized["monte_carlo"]["bow_lsb"], rel=0.3)


# SCHEMATIC
@pytest.fixture(scope="module")
def sizing_document(sized, cap_pair):
    return {"cap_pair": cap_pair, "ladder": sized}


def test_netlist(sizing_document, chosen):
    _, l, legs = chosen
    lines = schematic.netlist(sizing_document).splitlines()
    assert lines[0] == "* generated by jester_column/schematic/ladder.py from design/sizing.json; do not edit"
    assert lines[1].split() == [".subckt", "ladder", "VREF", "VSS", *(f"T{k}" for k in range(128))]
    assert lines[-1] == ".ends"
    instances = [line.split() for line in lines[2:-1]]
    for words in instances:
        assert words[3:] == ["VSS", "sky130_fd_pr__res_xhigh_po_5p73", f"l={l}"]
        assert not any(word.startswith("m=") or word.startswith("mult=") for word in words)
    pairs = {}
    for words in instances:
        pairs[words[1], words[2]] = pairs.get((words[1], words[2]), 0) + 1
    assert pairs["VSS", "T0"] == 2 * legs
    assert pairs["T0", "T1"] == legs
    assert pairs["T63", "T64"] == legs
    assert pairs["T127", "VREF"] == 2 * legs
    active = sum(count for pair, count in pairs.items() if pair != ("VSS", "VSS"))
    assert active == 131 * legs
    assert len(pairs) == 130


# LAYOUT
@pytest.fixture(scope="module")
def canvas(sizing_document):
    return drawing.draw(sizing_document)


def legs(canvas):
    return [box for box in canvas.boxes if box[0] == "xres"]


def test_ports_labelled_once_each(canvas, sizing_document):
    tcl = canvas.tcl()
    expected = ["VREF", "VSS", *(f"T{k}" for k in range(128))]
    assert list(canvas.ports) == expected
    assert list(canvas.ports.values()) == list(range(1, 131))
    labels = re.findall(r"^label (\S+) c (\S+)$", tcl, re.MULTILINE)
    assert [name for name, _ in labels] == expected
    assert {layer for _, layer in labels} == {"metal1"}


def test_port_labels_sit_on_their_own_nets(canvas):
    text = canvas.tcl().splitlines()
    metal = [box for box in canvas.boxes if box[0] == "metal1"]
    for index, line in enumerate(text):
        found = re.fullmatch(r"label (\S+) c metal1", line)
        if not found:
            continue
        x0, y0, x1, y1 = (float(value[:-2]) for value in text[index - 1].split()[1:])
        under = {box[1] for box in metal if box[2] <= x0 and box[3] <= y0 and box[4] >= x1 and box[5] >= y1}
        assert under == {found.group(1)}, found.group(1)


def test_leg_counts(canvas, chosen):
    _, _, per_unit = chosen
    active = [box for box in legs(canvas) if box[1] != "dummy"]
    assert len(active) == 131 * per_unit
    assert len([box for box in active if box[1] in ("H0", "H1")]) == 4 * per_unit
    assert len([box for box in active if box[1] == "U64"]) == per_unit


def test_layout_and_netlist_hold_the_same_legs(canvas, sizing_document):
    instances = [line for line in schematic.netlist(sizing_document).splitlines() if line.startswith("X")]
    dummies = [line for line in instances if line.split()[1:4] == ["VSS", "VSS", "VSS"]]
    assert len(legs(canvas)) == len(instances)
    assert len([box for box in legs(canvas) if box[1] == "dummy"]) == len(dummies)


def test_dummies_on_all_four_sides(canvas):
    boxes = legs(canvas)
    left = min(box[2] for box in boxes)
    right = max(box[4] for box in boxes)
    low = min(box[3] for box in boxes)
    high = max(box[5] for box in boxes)
    for edge in ([box for box in boxes if box[2] == left], [box for box in boxes if box[4] == right],
                 [box for box in boxes if box[3] == low], [box for box in boxes if box[5] == high]):
        assert len(edge) > 10
        assert {box[1] for box in edge} == {"dummy"}
    rows = len({box[3] for box in boxes})
    columns = len({box[2] for box in boxes})
    assert len([box for box in boxes if box[2] == left]) == rows
    assert len([box for box in boxes if box[3] == low]) == columns


def test_every_active_leg_has_a_dummy_or_leg_beside_it(canvas):
    boxes = legs(canvas)
    pitch_x = sorted({box[2] for box in boxes})
    pitch_x = pitch_x[1] - pitch_x[0]
    places = {(round(box[2], 3), round(box[3], 3)) for box in boxes}
    for box in boxes:
        if box[1] == "dummy":
            continue
        assert (round(box[2] - pitch_x, 3), round(box[3], 3)) in places
        assert (round(box[2] + pitch_x, 3), round(box[3], 3)) in places


def test_tcl_views(canvas):
    tcl = canvas.tcl()
    assert tcl.startswith("# generated by jester_column/layout/ladder.py from design/sizing.json; do not edit\n")
    assert "gds write build/gds/ladder.gds" in tcl
    assert "save build/mag/ladder.mag" in tcl
    assert "getcell" not in tcl and "gencell" not in tcl


def ladder_sizes(document, **changes):
    changed = json.loads(json.dumps(document))
    for name, value in changes.items():
        changed["ladder"]["sizes"][name]["value"] = value
    return changed


@pytest.mark.parametrize("changes, says", [
    ({"legs_per_unit": 0}, "legs_per_unit"),
    ({"legs_per_unit": 2.5}, "legs_per_unit"),
    ({"units": 100}, "power of two"),
    ({"leg_length_um": 0.1}, "no body"),
])
def test_generators_refuse_what_they_cannot_draw(sizing_document, changes, says):
    broken = ladder_sizes(sizing_document, **changes)
    with pytest.raises(ValueError, match=says):
        drawing.draw(broken)
    with pytest.raises(ValueError, match=says):
        schematic.netlist(broken)


def test_generators_refuse_a_sizing_without_the_ladder(cap_pair):
    with pytest.raises(ValueError, match="ladder: missing"):
        drawing.draw({"cap_pair": cap_pair})
    with pytest.raises(ValueError, match="ladder: missing"):
        schematic.netlist({"cap_pair": cap_pair})


def test_missing_size_is_named(sizing_document):
    broken = json.loads(json.dumps(sizing_document))
    del broken["ladder"]["sizes"]["leg_width_um"]
    with pytest.raises(ValueError, match="ladder.sizes.leg_width_um"):
        drawing.draw(broken)


def test_row_that_needs_inner_dummies_is_refused():
    with pytest.raises(ValueError, match="dummies inside the string"):
        drawing.placement(128, 2, row_units=5)
