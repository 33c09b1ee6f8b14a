import copy
import json
import math
from pathlib import Path

import pytest

from jester_column.layout import pixel_bias as drawing
from jester_column.layout.magic import GRID
from jester_column.schematic import pixel_bias as circuit

PROVISIONAL = {"sink_width_um": 8.0, "sink_length_um": 2.0, "sink_fingers": 2}


def sizing(**changes):
    sizes = dict(PROVISIONAL, **changes)
    return {"pixel_bias": {"sizes": {name: {"value": value} for name, value in sizes.items()}}}


def sink(width, length, fingers):
    return sizing(sink_width_um=width, sink_length_um=length, sink_fingers=fingers)


@pytest.fixture(scope="module")
def canvas():
    return drawing.draw(sizing())


def overlapping(first, second):
    return first[2] < second[4] and second[2] < first[4] and first[3] < second[5] and second[3] < first[5]


def touching(first, second):
    return first[2] <= second[4] and second[2] <= first[4] and first[3] <= second[5] and second[3] <= first[5]


def gates(canvas):
    """Drawn gates as (poly, diffusion): each poly crossing an n diffusion from edge to edge."""
    found = []
    for diffusion in (box for box in canvas.boxes if box[0] == "mvndiff"):
        for poly in (box for box in canvas.boxes if box[0] == "poly"):
            if overlapping(poly, diffusion) and poly[3] < diffusion[3] and poly[5] > diffusion[5]:
                found.append((poly, diffusion))
    return found


def labels(canvas):
    """(name, layer, box) of each label, read back from the Tcl."""
    found = []
    for index, line in enumerate(canvas.lines):
        if line.startswith("label "):
            _, name, _, layer = line.split()
            box = tuple(float(value[:-2]) for value in canvas.lines[index - 1].split()[1:])
            found.append((name, layer, box))
    return found


# PORTS
def test_ports_labelled_once_in_order_on_metal(canvas):
    assert canvas.ports == {"LINE": 1, "VBN": 2, "VSS": 3}
    found = labels(canvas)
    assert [name for name, _, _ in found] == ["LINE", "VBN", "VSS"]
    for name, layer, (x0, y0, x1, y1) in found:
        assert layer.startswith("metal")
        assert any(box[0] == layer and box[1] == name and box[2] <= x0 and x1 <= box[4] and box[3] <= y0
                   and y1 <= box[5] for box in canvas.boxes), name


def test_line_runs_the_cell_height_and_vbn_its_width(canvas):
    x0, y0, x1, y1 = canvas.outline
    assert any(box[0] == "metal3" and box[1] == "LINE" and box[3] == y0 and box[5] == y1 for box in canvas.boxes)
    assert any(box[0] == "metal2" and box[1] == "VBN" and box[2] == x0 and box[4] == x1 for box in canvas.boxes)


# SIZE
@pytest.mark.parametrize("width, length, fingers", [(16.0, 4.0, 5), (16.0, 4.0, 8), (16.0, 4.0, 7), (16.0, 4.0, 2)])
def test_cell_fits_the_column(width, length, fingers):
    drawn = drawing.draw(sink(width, length, fingers))
    x0, y0, x1, y1 = drawn.outline
    assert x1 - x0 <= 24.0
    for layer, _, left, bottom, right, top in drawn.boxes:
        assert x0 <= left and right <= x1 and y0 <= bottom and top <= y1, layer


def test_rows_split_only_when_one_does_not_fit():
    assert drawing.split(circuit.plan(sink(16.0, 4.0, 5))) == [5]
    assert drawing.split(circuit.plan(sink(16.0, 4.0, 6))) == [3, 3]
    assert drawing.split(circuit.plan(sink(16.0, 4.0, 7))) == [4, 3]


# FINGERS
@pytest.mark.parametrize("width, length, fingers", [(8.0, 2.0, 2), (0.42, 0.5, 1), (16.0, 3.0, 3), (16.0, 4.0, 7),
                                                    (3.36, 0.5, 8), (5.0, 1.333, 3)])
def test_fingers_follow_the_schematic(width, length, fingers):
    drawn = gates(drawing.draw(sink(width, length, fingers)))
    devices = circuit.devices(circuit.plan(sink(width, length, fingers)))
    assert len(drawn) == len(devices)
    for (poly, diffusion), device in zip(drawn, devices):
        assert abs((diffusion[5] - diffusion[3]) - device.width) <= GRID / 2
        assert abs((poly[4] - poly[2]) - device.length) <= GRID / 2

    # Off-grid sizes still give fingers of one size, which LVS merges
    assert len({(round(poly[4] - poly[2], 6), round(diffusion[5] - diffusion[3], 6)) for poly, diffusion in drawn}) == 1


@pytest.mark.parametrize("fingers, rows", [(1, [1]), (2, [2]), (3, [3]), (7, [4, 3]), (8, [4, 4])])
def test_drains_are_shared(fingers, rows):
    drawn = drawing.draw(sink(16.0, 4.0, fingers))
    strap = next(box for box in drawn.boxes if box[0] == "metal2" and box[1] == "VBN")
    axis = (strap[3] + strap[5]) / 2
    columns = {((box[2] + box[4]) / 2, box[3] > axis) for box in drawn.boxes if box[0] == "mvndc" and box[1] == "LINE"}
    assert len(columns) == sum(math.ceil(count / 2) for count in rows)


def test_every_gate_reaches_the_strap():
    drawn = drawing.draw(sink(16.0, 4.0, 7))
    strap = max((box for box in drawn.boxes if box[0] == "poly"), key=lambda box: box[4] - box[2])
    assert all(touching(poly, strap) for poly, _ in gates(drawn))


def test_two_rows_share_one_vss():
    drawn = drawing.draw(sink(16.0, 4.0, 8))
    rails = [box for box in drawn.boxes if box[0] == "metal1" and box[1] == "VSS"
             and box[4] - box[2] == drawn.outline[2]]
    spine = [box for box in drawn.boxes if box[0] == "metal1" and box[1] == "VSS" and box[5] - box[3] > 1.0]
    assert len(rails) == 2 and len(spine) == 1
    assert all(touching(rail, spine[0]) for rail in rails)


# RANGE
@pytest.mark.parametrize("width, length, fingers", [(0.42, 0.5, 1), (16.0, 4.0, 8), (16.0, 4.0, 2), (3.36, 0.5, 8),
                                                    (8.0, 0.5, 1), (16.0, 4.0, 4)])
def test_ends_of_the_range_draw(width, length, fingers):
    drawn = drawing.draw(sink(width, length, fingers))
    assert len(gates(drawn)) == fingers


@pytest.mark.parametrize("width, length, fingers, says", [
    (0.41, 0.5, 1, "below the thick-oxide gate width"),
    (3.28, 0.5, 8, "below the thick-oxide gate width"),
    (8.0, 0.495, 2, "below the thick-oxide gate length"),
    (16.0, 4.0, 9, "do not fit"),
    (16.0, 5.0, 8, "do not fit"),
])
def test_just_past_the_range_refused(width, length, fingers, says):
    with pytest.raises(drawing.DrawError, match=says):
        drawing.draw(sink(width, length, fingers))


# SIZING ENTRY
def test_missing_entry_refused():
    with pytest.raises(circuit.PlanError, match="no pixel_bias size"):
        drawing.draw({})
    broken = copy.deepcopy(sizing())
    del broken["pixel_bias"]["sizes"]["sink_fingers"]
    with pytest.raises(circuit.PlanError, match="sink_fingers"):
        drawing.draw(broken)


@pytest.mark.parametrize("changes", [{"sink_fingers": 2.5}, {"sink_fingers": "2"}, {"sink_width_um": None},
                                     {"sink_length_um": True}, {"sink_width_um": -8.0}])
def test_garbled_entry_refused(changes):
    with pytest.raises(circuit.PlanError):
        drawing.draw(sizing(**changes))


def test_garbled_table_refused():
    with pytest.raises(circuit.PlanError):
        drawing.draw({"pixel_bias": {"sizes": [8.0, 2.0, 2]}})


# VIEWS
def test_header_and_views(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing()))
    lines = Path(drawing.write(path, tmp_path / "pixel_bias.tcl")).read_text().splitlines()
    assert lines[0] == "# generated by jester_column/layout/pixel_bias.py from design/sizing.json; do not edit"
    assert "gds write build/gds/pixel_bias.gds" in lines
    assert "save build/mag/pixel_bias.mag" in lines
