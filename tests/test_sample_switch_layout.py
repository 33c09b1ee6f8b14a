import copy
import itertools
import json
from pathlib import Path

import pytest

from jester_column.layout import sample_switch as drawing
from jester_column.schematic import sample_switch as circuit

SIZES = {"switch_nfet_width_um": 2.0, "switch_pfet_width_um": 4.0, "selector_nfet_width_um": 0.42,
         "selector_pfet_width_um": 0.42, "gate_length_um": 0.5, "trim_bits": 2}
METALS = ("metal1", "metal2", "metal3", "metal4", "metal5")


def sizing(**changes):
    sizes = dict(SIZES, **changes)
    return {"sample_switch": {"sizes": {name: {"value": value} for name, value in sizes.items()}}}


def labels(canvas):
    """name -> (layer, x0, y0, x1, y1) of each label, from the Tcl."""
    found = {}
    for index, line in enumerate(canvas.lines):
        if line.startswith("label "):
            _, name, _, layer = line.split()
            assert name not in found, f"{name} labelled twice"
            box = [float(value[:-2]) for value in canvas.lines[index - 1].split()[1:]]
            found[name] = (layer, *box)
    return found


def gates(canvas):
    """(model, gate net, L, W) of every poly that crosses a diffusion."""
    model = {"mvndiff": circuit.NFET, "mvpdiff": circuit.PFET}
    polys = [box for box in canvas.boxes if box[0] == "poly"]
    found = []
    for layer, _, x0, y0, x1, y1 in (box for box in canvas.boxes if box[0] in model):
        for _, net, px0, py0, px1, py1 in polys:
            if py0 < y0 and py1 > y1 and x0 < px0 and px1 < x1:
                found.append((model[layer], net, round(px1 - px0, 3), round(y1 - y0, 3)))
    return sorted(found)


def poly_too_close(canvas):
    """Pairs of poly shapes on different nets nearer than poly.2."""
    polys = [box for box in canvas.boxes if box[0] == "poly"]
    close = []
    for first, second in itertools.combinations(polys, 2):
        if first[1] == second[1]:
            continue
        dx = max(first[2] - second[4], second[2] - first[4], 0)
        dy = max(first[3] - second[5], second[3] - first[5], 0)
        if (dx * dx + dy * dy) ** 0.5 < drawing.POLY_SPACE - 1e-9:
            close.append((first, second))
    return close


# PORTS
@pytest.mark.parametrize("bits", [1, 2, 8])
def test_ports_labelled_once_in_order_on_metal_at_an_edge(bits):
    canvas = drawing.draw(sizing(trim_bits=bits))
    plan = circuit.plan(sizing(trim_bits=bits))
    assert sorted(canvas.ports, key=canvas.ports.get) == plan.ports
    assert sorted(canvas.ports.values()) == list(range(1, len(plan.ports) + 1))
    found = labels(canvas)
    assert sorted(found) == sorted(plan.ports)
    x0, y0, x1, y1 = canvas.outline
    for name, (layer, left, bottom, right, top) in found.items():
        assert layer in METALS, name
        assert left == x0 or right == x1 or bottom == y0 or top == y1, name


def test_column_line_runs_the_cell_height():
    canvas = drawing.draw(sizing())
    _, y0, _, y1 = canvas.outline
    assert [box for box in canvas.boxes if box[0] == "metal3" and box[1] == "LINE" and box[3] == y0 and box[5] == y1]


# WIDTH
def test_cell_within_the_column():
    canvas = drawing.draw(sizing(trim_bits=8, gate_length_um=3.06))
    x0, _, x1, _ = canvas.outline
    assert 23.9 < x1 - x0 <= drawing.WIDTH_MAX == 24.0
    with pytest.raises(drawing.DrawError, match="24.005 um wide, over the 24.0 um"):
        drawing.draw(sizing(trim_bits=8, gate_length_um=3.065))


# DEVICES
@pytest.mark.parametrize("changes", [
    {},
    {"switch_nfet_width_um": 0.42, "switch_pfet_width_um": 0.42},
    {"switch_nfet_width_um": 6.0, "switch_pfet_width_um": 6.0},
    {"switch_nfet_width_um": 0.42, "switch_pfet_width_um": 6.0, "selector_nfet_width_um": 6.0, "trim_bits": 1},
    {"switch_nfet_width_um": 6.0, "switch_pfet_width_um": 0.42, "selector_pfet_width_um": 6.0, "trim_bits": 8},
    {"selector_nfet_width_um": 0.865, "selector_pfet_width_um": 3.335, "trim_bits": 3},
])
def test_devices_drawn_as_the_schematic_has_them(changes):
    canvas = drawing.draw(sizing(**changes))
    plan = circuit.plan(sizing(**changes))
    expected = sorted((device.model, device.gate, device.length, device.width) for device in circuit.devices(plan))
    assert gates(canvas) == expected
    assert not poly_too_close(canvas)


# REFUSALS
def test_missing_or_garbled_sizing_refused():
    broken = copy.deepcopy(sizing())
    del broken["sample_switch"]["sizes"]["switch_pfet_width_um"]
    with pytest.raises(circuit.PlanError, match="switch_pfet_width_um"):
        drawing.draw(broken)
    with pytest.raises(circuit.PlanError, match="sample_switch"):
        drawing.draw({})
    with pytest.raises(circuit.PlanError, match="not a positive number"):
        drawing.draw(sizing(selector_nfet_width_um="wide"))
    with pytest.raises(circuit.PlanError, match="not a table of sizes"):
        drawing.draw({"sample_switch": {"sizes": [2.0]}})
    with pytest.raises(circuit.PlanError, match="trim_bits = 9"):
        drawing.draw(sizing(trim_bits=9))


@pytest.mark.parametrize("changes, says", [
    ({"switch_nfet_width_um": 0.415}, "switch_n_width = 0.415 um is below"),
    ({"selector_pfet_width_um": 0.415}, "selector_p_width = 0.415 um is below"),
    ({"gate_length_um": 0.495}, "gate_length = 0.495 um is below"),
])
def test_sizes_under_the_thick_oxide_minimum_refused(changes, says):
    with pytest.raises(drawing.DrawError, match=says):
        drawing.draw(sizing(**changes))


def test_header_and_views(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing()))
    lines = Path(drawing.write(path, tmp_path / "sample_switch.tcl")).read_text().splitlines()
    assert lines[0] == "# generated by jester_column/layout/sample_switch.py from design/sizing.json; do not edit"
    assert "gds write build/gds/sample_switch.gds" in lines
    assert "save build/mag/sample_switch.mag" in lines
