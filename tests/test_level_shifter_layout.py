import copy
import json
from pathlib import Path

import pytest

from jester_column.layout import level_shifter as drawing
from jester_column.layout.magic import GRID
from jester_column.schematic import level_shifter as circuit

PROVISIONAL = {"input_nfet_width_um": 0.42, "input_pfet_width_um": 0.84, "pull_down_width_um": 2.0,
               "cross_width_um": 0.42, "cross_length_um": 1.0, "output_nfet_width_um": 1.5,
               "output_pfet_width_um": 3.75, "hold_width_um": 0.42, "gate_length_um": 0.5}
WIDTHS = ("input_nfet_width_um", "input_pfet_width_um", "pull_down_width_um", "cross_width_um",
          "output_nfet_width_um", "output_pfet_width_um", "hold_width_um")
NARROWEST = {name: 0.42 for name in WIDTHS}
WIDEST = dict({name: 6.0 for name in WIDTHS}, output_pfet_width_um=15.0, cross_length_um=2.0)
METALS = ("metal1", "metal2", "metal3", "metal4", "metal5")


def sizing(**changes):
    sizes = dict(PROVISIONAL, **changes)
    return {"level_shifter": {"sizes": {name: {"value": value} for name, value in sizes.items()}}}


def labels(canvas):
    """(name, layer, box) of each label in the order of the Tcl."""
    found = []
    for index, line in enumerate(canvas.lines):
        if line.startswith("label "):
            _, name, _, layer = line.split()
            box = tuple(float(value[:-2]) for value in canvas.lines[index - 1].split()[1:])
            found.append((name, layer, box))
    return found


def gates(canvas):
    """(model, gate net, W, L) of each poly crossing a diffusion from end to end along x."""
    model = {"mvndiff": circuit.NFET, "mvpdiff": circuit.PFET}
    polys = [box for box in canvas.boxes if box[0] == "poly"]
    found = []
    for layer, _, x0, y0, x1, y1 in (box for box in canvas.boxes if box[0] in model):
        for _, net, px0, py0, px1, py1 in polys:
            if px0 < x0 and x1 < px1 and y0 < py0 and py1 < y1:
                found.append((model[layer], net, x1 - x0, py1 - py0))
    return sorted(found)


# PORTS
def test_ports_labelled_once_in_order_on_metal():
    canvas = drawing.draw(sizing())
    assert canvas.ports == {name: index for index, name in enumerate(circuit.PORTS, start=1)}
    found = labels(canvas)
    assert [name for name, _, _ in found] == list(circuit.PORTS)
    x_left, _, x_right, _ = canvas.outline
    for name, layer, (x0, y0, x1, y1) in found:
        assert layer in METALS, name
        assert any(box[0] == layer and box[1] == name and box[2] <= x0 and x1 <= box[4] and box[3] <= y0
                   and y1 <= box[5] for box in canvas.boxes), name
    edges = {name: (x0 == x_left, x1 == x_right) for name, _, (x0, _, x1, _) in found}
    assert edges["IN"] == edges["PU"] == (True, False)
    assert edges["OUT"] == edges["OUTB"] == (False, True)


def test_supplies_are_met1_rails_across_the_cell():
    canvas = drawing.draw(sizing())
    x_left, _, x_right, _ = canvas.outline
    for net in ("VDDL", "VDD", "VSS"):
        assert any(box[0] == "metal1" and box[1] == net and box[2] == x_left and box[4] == x_right
                   for box in canvas.boxes), net


# SIZE
def test_cell_within_the_column():
    x0, _, x1, _ = drawing.draw(sizing(**dict(WIDEST, output_pfet_width_um=15.38))).outline
    assert x1 - x0 == pytest.approx(drawing.WIDTH_MAX) and drawing.WIDTH_MAX == 24.0
    with pytest.raises(drawing.DrawError, match="24.005 um wide, over the 24.0 um"):
        drawing.draw(sizing(**dict(WIDEST, output_pfet_width_um=15.385)))


@pytest.mark.parametrize("name", ["input_nfet_width_um", "input_pfet_width_um", "cross_width_um"])
def test_widest_device_sets_the_first_column(name):
    alone = drawing.draw(sizing(**dict(NARROWEST, **{name: 6.0}))).outline
    every = drawing.draw(sizing(**dict(NARROWEST, input_nfet_width_um=6.0, input_pfet_width_um=6.0,
                                       cross_width_um=6.0))).outline
    assert alone == every


@pytest.mark.parametrize("nfet, pfet", [(6.0, 0.42), (0.42, 15.0)])
def test_out_line_lands_on_both_drains(nfet, pfet):
    canvas = drawing.draw(sizing(output_nfet_width_um=nfet, output_pfet_width_um=pfet))
    line = max((box for box in canvas.boxes if box[0] == "metal2" and box[1] == "OUT"), key=lambda box: box[5] - box[3])
    tracks = [box for box in canvas.boxes if box[0] == "metal1" and box[1] == "OUT" and box[2] <= line[2]
              and line[4] <= box[4]]
    for y in (line[3], line[5]):
        assert any(box[3] <= y <= box[5] for box in tracks), y


@pytest.mark.parametrize("cross_length, length", [(0.5, 0.5), (2.0, 0.5), (0.5, 1.0)])
def test_wells_keep_apart(cross_length, length):
    canvas = drawing.draw(sizing(**dict(NARROWEST, cross_length_um=cross_length, gate_length_um=length)))
    low, high = sorted((box for box in canvas.boxes if box[0] == "nwell"), key=lambda box: box[3])
    assert high[3] - low[5] >= drawing.WELL_SPACE == 2.0


# DEVICES
@pytest.mark.parametrize("changes", [
    {},
    NARROWEST,
    WIDEST,
    {"pull_down_width_um": 6.0, "output_nfet_width_um": 6.0, "output_pfet_width_um": 15.0},
    {"input_nfet_width_um": 6.0, "input_pfet_width_um": 0.42, "pull_down_width_um": 0.42, "cross_width_um": 6.0,
     "output_nfet_width_um": 6.0, "output_pfet_width_um": 0.42, "cross_length_um": 0.5},
    {"input_nfet_width_um": 0.42, "input_pfet_width_um": 6.0, "pull_down_width_um": 6.0, "cross_width_um": 0.42,
     "output_nfet_width_um": 0.42, "output_pfet_width_um": 15.0, "hold_width_um": 6.0},
    {"pull_down_width_um": 0.865, "output_nfet_width_um": 3.335, "gate_length_um": 1.0, "cross_length_um": 0.5},
])
def test_devices_drawn_as_the_schematic_has_them(changes):
    drawn = gates(drawing.draw(sizing(**changes)))
    expected = sorted((device.model, device.gate, device.width, device.length)
                      for device in circuit.devices(circuit.plan(sizing(**changes))))
    assert [found[:2] for found in drawn] == [device[:2] for device in expected]
    for found, device in zip(drawn, expected):
        assert found[2] == pytest.approx(device[2], abs=GRID / 2)
        assert found[3] == pytest.approx(device[3], abs=GRID / 2)


# RANGE
@pytest.mark.parametrize("changes", [
    dict(NARROWEST, cross_length_um=0.5),
    dict(NARROWEST, cross_length_um=2.0),
    WIDEST,
    dict(WIDEST, cross_length_um=0.5),
])
def test_ends_of_the_range_draw(changes):
    canvas = drawing.draw(sizing(**changes))
    x0, y0, x1, y1 = canvas.outline
    assert x1 - x0 <= 24.0
    assert len(gates(canvas)) == len(circuit.devices(circuit.plan(sizing(**changes))))
    for layer, _, left, bottom, right, top in canvas.boxes:
        assert x0 <= left and right <= x1 and y0 <= bottom and top <= y1, layer


@pytest.mark.parametrize("changes, says", [
    ({"hold_width_um": 0.415}, "hold_width = 0.415 um is below the thick-oxide gate width"),
    ({"output_pfet_width_um": 0.415}, "output_p_width = 0.415 um is below the thick-oxide gate width"),
    ({"cross_length_um": 0.495}, "cross_length = 0.495 um is below the thick-oxide gate length"),
    ({"gate_length_um": 0.495}, "length = 0.495 um is below the thick-oxide gate length"),
])
def test_just_past_the_range_refused(changes, says):
    with pytest.raises(drawing.DrawError, match=says):
        drawing.draw(sizing(**changes))


# SIZING ENTRY
def test_missing_entry_refused():
    with pytest.raises(circuit.PlanError, match="no level_shifter size"):
        drawing.draw({})
    broken = copy.deepcopy(sizing())
    del broken["level_shifter"]["sizes"]["cross_length_um"]
    with pytest.raises(circuit.PlanError, match="cross_length_um"):
        drawing.draw(broken)


@pytest.mark.parametrize("changes", [{"hold_width_um": "0.42"}, {"cross_length_um": None},
                                     {"output_pfet_width_um": True}, {"pull_down_width_um": -2.0}])
def test_garbled_entry_refused(changes):
    with pytest.raises(circuit.PlanError, match="is not a positive number"):
        drawing.draw(sizing(**changes))


def test_garbled_table_refused():
    with pytest.raises(circuit.PlanError, match="not a table of sizes"):
        drawing.draw({"level_shifter": {"sizes": [0.42, 0.84]}})


# VIEWS
def test_header_and_views(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing()))
    lines = Path(drawing.write(path, tmp_path / "level_shifter.tcl")).read_text().splitlines()
    assert lines[0] == "# generated by jester_column/layout/level_shifter.py from design/sizing.json; do not edit"
    assert "gds write build/gds/level_shifter.gds" in lines
    assert "save build/mag/level_shifter.mag" in lines
