import copy
import re
from pathlib import Path

import klayout.db as db
import pytest

from jester_column import parasitics
from jester_column.layout import cap_pair
from jester_column.layout.magic import Canvas
from jester_column.sizing import cap_pair as sizing_stage

ROOT = Path(__file__).resolve().parents[1]
NM = 0.001
ROLES = cap_pair.column_roles(8, 1)
PORTS = {"TOP": 1, "C1": 2, "C2": 3, "T0": 4, "T1": 5, "SHIELD": 6}
INNER = re.compile(r"T(\d+)C(\d+)_(m\d+)")


@pytest.fixture(scope="module")
def sizing(current_sizing):
    return current_sizing


@pytest.fixture(scope="module")
def canvas(sizing):
    return cap_pair.draw(sizing)


def centre(box):
    return (box[2] + box[4]) / 2, (box[3] + box[5]) / 2


def size(box):
    return round(box[4] - box[2], 3), round(box[5] - box[3], 3)


def region(boxes):
    found = db.Region()
    for box in boxes:
        found.insert(db.DBox(*box[2:]).to_itype(NM))
    return found.merged()


def of(canvas, layer, net=None):
    return [box for box in canvas.boxes if box[0] == layer and (net is None or box[1] == net)]


def varied(sizing, trim_bits=None, **values):
    changed = copy.deepcopy(sizing)
    for key, value in values.items():
        changed["cap_pair"]["sizes"][key] = {"value": value, "unit": "units", "bound_by": "test"}
    if trim_bits is not None:
        changed["cap_pair"]["trim_bank"] = sizing_stage.trim_bank(trim_bits)
    return changed


@pytest.fixture(scope="module")
def array(canvas, sizes):
    return grid_of(canvas, sizes)


def grid_of(canvas, sizes):
    """Mimcap rectangles of the main array, by (row, column)."""
    side = sizes["unit_side_um"]
    boxes = [box for box in of(canvas, "mimcap") if size(box)[0] == pytest.approx(side)]
    xs = sorted({round(centre(box)[0], 3) for box in boxes})
    ys = sorted({round(centre(box)[1], 3) for box in boxes})
    grid = {}
    for box in boxes:
        x, y = centre(box)
        key = (ys.index(round(y, 3)), xs.index(round(x, 3)))
        assert key not in grid, f"two mimcap rectangles at {key}"
        grid[key] = box
    return grid, xs, ys


def labels(canvas):
    """Port labels as name -> (layer, box, port index)."""
    found = {}
    lines = canvas.lines
    for index, line in enumerate(lines):
        if not line.startswith("label "):
            continue
        _, name, _, layer = line.split()
        box = tuple(float(word.removesuffix("um")) for word in lines[index - 1].split()[1:])
        number = int(lines[index + 1].removeprefix("port make "))
        assert name not in found, f"{name} labelled twice"
        found[name] = (layer, box, number)
    return found


def open_below(boxes):
    """TOP's met4 with neither met3 nor met2 under it, in nm^2."""
    top = region([box for box in boxes if box[0] == "metal4" and box[1] == "TOP"])
    screen = region([box for box in boxes if box[0] in ("metal3", "metal2")])
    return (top - screen).area()


# MAIN ARRAY

def test_array_is_a_grid_at_one_pitch(array, sizes):
    grid, xs, ys = array
    assert (len(ys), len(xs)) == (len(ROLES), cap_pair.COLUMNS) == (11, 3)
    assert len(grid) == 11 * 3
    pitch = sizes["unit_side_um"] + cap_pair.GAP
    steps = [b - a for a, b in zip(xs, xs[1:])] + [b - a for a, b in zip(ys, ys[1:])]
    assert steps == pytest.approx([pitch] * len(steps), abs=NM)


def test_array_rectangle_sizes_and_nets(array, sizes):
    grid, _, _ = array
    side, length = sizes["unit_side_um"], sizes["c2_fixed_length_um"]
    for (row, column), box in grid.items():
        role = ROLES[row] if column == 1 else "D"
        assert size(box) == pytest.approx((side, length) if role == "C2" else (side, side), abs=NM), (row, column)
        assert box[1] == ("SHIELD" if role == "D" else "TOP"), (row, column)


def test_common_centroid(array):
    assert_common_centroid(array, ROLES, 8)


def assert_common_centroid(array, roles, c1_units):
    grid, _, _ = array
    c1 = [centre(grid[(row, 1)]) for row, role in enumerate(roles) if role == "C1"]
    assert len(c1) == c1_units
    c2 = [centre(grid[(row, 1)]) for row, role in enumerate(roles) if role == "C2"]
    assert len(c2) == 1
    assert sum(point[0] for point in c1) / len(c1) == pytest.approx(c2[0][0], abs=5 * NM)
    assert sum(point[1] for point in c1) / len(c1) == pytest.approx(c2[0][1], abs=5 * NM)


def test_c2_at_the_array_centre(array):
    grid, xs, ys = array
    x, y = centre(grid[(len(ys) // 2, len(xs) // 2)])
    assert x == pytest.approx((xs[0] + xs[-1]) / 2, abs=5 * NM)
    assert y == pytest.approx((ys[0] + ys[-1]) / 2, abs=5 * NM)


# NETS

def test_every_rectangle_has_a_net(canvas):
    nets = {box[1] for box in canvas.boxes}
    assert None not in nets
    inner = {net for net in nets if INNER.fullmatch(net)}
    assert nets - inner == set(PORTS)
    assert len(inner) == 3 * 3


def test_tcl_holds_no_net_name(canvas):
    painted = "\n".join(line for line in canvas.lines if not line.startswith(("label ", "port ")))
    assert not re.search(r"\b(TOP|C1|C2|T\d|SHIELD)\b", painted)
    assert not INNER.search(painted)


def test_estimator_reads_the_boxes(canvas):
    # The estimator refuses two nets that overlap or touch on one layer, so this also checks the tags.
    couplings = parasitics.capacitances(canvas.boxes, parasitics.coefficients())
    assert couplings["TOP", "C1"] > 0
    assert couplings.total("SHIELD") > 0


def test_dummies_on_shield(canvas, sizes):
    side = sizes["unit_side_um"]
    dummies = of(canvas, "mimcap", "SHIELD")
    assert len(dummies) == 11 * 3 - 9
    plates = region(of(canvas, "metal3", "SHIELD"))
    for box in dummies:
        assert size(box) == pytest.approx((side, side), abs=NM)
        assert region([box]).inside(plates).count() == 1, centre(box)


# TOP-PLATE PADS

def test_one_small_contact_a_unit(canvas):
    contacts = region(of(canvas, "mimcc"))
    for box in of(canvas, "mimcap"):
        inside = contacts & region([box])
        assert inside.count() == 1, centre(box)
        assert inside.area() == round(cap_pair.PAD_CC / NM) ** 2, centre(box)


def test_met4_over_an_active_unit_is_the_trunk_and_the_pad(canvas):
    top = region(of(canvas, "metal4", "TOP"))
    actives = [box for box in of(canvas, "mimcap", "TOP") if box[4] - box[2] > cap_pair.GAP]
    assert len(actives) == 9
    overhang = round((cap_pair.PAD - cap_pair.TRUNK) / NM) * round(cap_pair.PAD / NM)
    for box in actives:
        height = round((box[5] - box[3]) / NM)
        assert (top & region([box])).area() == round(cap_pair.TRUNK / NM) * height + overhang, centre(box)


def test_met4_over_a_dummy_is_its_tie(canvas):
    shield = region(of(canvas, "metal4", "SHIELD"))
    tie = round(cap_pair.VIA4 / NM) * round((cap_pair.VIA4_DEPTH + cap_pair.VIA4) / NM)
    for box in of(canvas, "mimcap", "SHIELD"):
        assert (shield & region([box])).area() == tie, centre(box)


# SHIELD BELOW TOP

def test_top_closed_from_below(canvas):
    assert open_below(canvas.boxes) == 0


def strips(canvas):
    return [box for box in of(canvas, "metal2", "SHIELD") if box[4] - box[2] == pytest.approx(cap_pair.STRIP)]


def test_each_strip_is_needed(canvas, sizes):
    found = strips(canvas)
    assert len(found) == len(ROLES) - 1
    gaps = []
    for box in found:
        left = [other for other in canvas.boxes if other is not box]
        gaps.append(open_below(left))
    # a strip under two C1 units leaves the trunk beside the spine open across the gap between their plates
    c1_gap = round((cap_pair.TRUNK - cap_pair.SPINE) / NM) * round((cap_pair.GAP - 2 * cap_pair.PLATE) / NM)
    assert gaps[2] == c1_gap
    assert all(area > 0 for area in gaps[:-1])
    assert gaps[-1] == 0  # above the top C1, where the trunk ends on its plate


def test_shield_below_the_array_is_needed(canvas):
    lowest = min(of(canvas, "metal2", "SHIELD"), key=lambda box: box[3])
    assert open_below([box for box in canvas.boxes if box is not lowest]) > 0


def test_met2_shield_is_one_piece_on_both_end_dummies(canvas):
    shield = region(of(canvas, "metal2", "SHIELD"))
    assert shield.count() == 1
    vias = of(canvas, "via2", "SHIELD")
    assert len(vias) == 2
    plates = region(of(canvas, "metal3", "SHIELD"))
    for via in vias:
        assert region([via]).inside(shield).count() == 1
        assert region([via]).inside(plates).count() == 1


def test_no_met2_under_a_chain_plate(canvas):
    plates = region([box for box in of(canvas, "metal3") if INNER.fullmatch(box[1])])
    assert plates.count() == 3 * 2
    assert (region(of(canvas, "metal2")) & plates).is_empty()


# TRIM ROW

def rounded(box):
    return (box[0], box[1], *(round(value, 3) for value in box[2:]))


def chains(canvas):
    """Centre x and bottom y of each chain's capm, by (bit, chain), read from its first met3 plate."""
    found = {}
    for box in of(canvas, "metal3"):
        match = INNER.fullmatch(box[1])
        if match and match[3] == "m1":
            found[int(match[1]), int(match[2])] = (round(centre(box)[0], 3), round(box[3] + cap_pair.PLATE, 3))
    return found


def test_each_chain_drawn_from_chain_shapes(canvas, sizes):
    trim, units = sizes["trim_unit_side_um"], sizes["trim_chain_units"]
    placed = chains(canvas)
    assert sorted(placed) == [(0, 0), (1, 0), (1, 1)]
    drawn = {rounded(box) for box in canvas.boxes}
    for (bit, chain), (x, y) in placed.items():
        shapes = cap_pair.chain_shapes(trim, units, x, y)
        for layer, node, *corners in shapes:
            tagged = rounded((layer, cap_pair.chain_net(bit, chain, node), *corners))
            assert tagged in drawn, (bit, chain, tagged)
        own = [box for box in drawn if box[1].startswith(f"T{bit}C{chain}_")]
        assert len(own) == sum(1 for shape in shapes if shape[1] not in ("bit", "top"))


def test_chains_mirror_about_the_centre_column(canvas, array):
    _, xs, _ = array
    placed = chains(canvas)
    left, middle, right = placed[1, 0][0], placed[0, 0][0], placed[1, 1][0]
    assert middle == pytest.approx(xs[1], abs=NM)
    assert left < middle < right
    assert right - middle == pytest.approx(middle - left, abs=NM)
    assert len({y for _, y in placed.values()}) == 1


def test_top_end_nearest_the_array(canvas, array):
    grid, _, _ = array
    lowest = min(box[3] for box in grid.values())
    trims = [box for box in of(canvas, "mimcap") if box[3] < lowest]
    assert len(trims) == 3 * 4
    highest = max(box[5] for box in trims)
    assert {box[1] for box in trims if box[5] == highest} == {"TOP"}
    bottom = min(box[3] for box in trims)
    assert {box[1] for box in trims if box[3] == bottom} == {"T0", "T1"}


def test_bit_chains_joined_off_the_mim(canvas):
    bars = of(canvas, "metal3", "T1")
    assert len(bars) == 1
    capm = region(of(canvas, "mimcap"))
    assert (region(bars).sized(round(1.34 / NM)) & capm).is_empty()
    assert not of(canvas, "metal3", "T0")


# PORTS

def test_every_port_labelled_on_its_net(canvas):
    found = labels(canvas)
    assert {name: item[2] for name, item in found.items()} == PORTS
    for name, (layer, (x0, y0, x1, y1), _) in found.items():
        covering = [box for box in of(canvas, layer, name) if box[2] <= x0 and box[3] <= y0 and box[4] >= x1
                    and box[5] >= y1]
        assert covering, f"label {name} is not inside a {layer} rectangle of its net"


def test_bit_ports_on_met4_at_the_bottom_edge(canvas):
    bottom = canvas.bounds()[1]
    for name in ("T0", "T1"):
        layer, box, _ = labels(canvas)[name]
        assert (layer, box[1]) == ("metal4", bottom)


# OTHER INPUTS

@pytest.mark.parametrize("c1_units", [6, 2, 12])
def test_array_follows_c1_units(sizing, sizes, c1_units):
    drawn = cap_pair.draw(varied(sizing, c1_units=c1_units))
    array = grid_of(drawn, sizes)
    grid, xs, ys = array
    rows = c1_units + 3
    assert (len(ys), len(xs)) == (rows, 3)
    assert len(grid) == rows * 3
    assert_common_centroid(array, cap_pair.column_roles(c1_units, 1), c1_units)
    assert open_below(drawn.boxes) == 0
    assert {name: item[2] for name, item in labels(drawn).items()} == PORTS


@pytest.mark.parametrize("bits", [1, 3])
def test_trim_row_and_ports_follow_trim_bits(sizing, bits):
    drawn = cap_pair.draw(varied(sizing, trim_bits=bits))
    assert len(chains(drawn)) == 2 ** bits - 1
    names = ["TOP", "C1", "C2", *(f"T{bit}" for bit in range(bits)), "SHIELD"]
    numbers = {name: index + 1 for index, name in enumerate(names)}
    assert {name: item[2] for name, item in labels(drawn).items()} == numbers
    assert open_below(drawn.boxes) == 0


@pytest.mark.parametrize("units", [2, 6])
def test_chain_length_follows_the_sizing(sizing, units):
    drawn = cap_pair.draw(varied(sizing, trim_chain_units=units))
    assert len([box for box in of(drawn, "mimcap") if box[1] != "SHIELD" and box[4] - box[2] < 2]) == 3 * units
    assert open_below(drawn.boxes) == 0


@pytest.mark.parametrize("key, value", [("c1_units", 7), ("c1_units", 0), ("c1_units", 8.0), ("c2_units", 2)])
def test_units_the_array_cannot_draw_refused(sizing, key, value):
    with pytest.raises(ValueError, match=rf"^cap_pair\.{key}: {value!r} cannot be drawn; the array draws "):
        cap_pair.draw(varied(sizing, **{key: value}))


@pytest.mark.parametrize("units", [3, 0, 4.0, True])
def test_chain_the_row_cannot_draw_refused(sizing, units):
    with pytest.raises(ValueError, match=rf"^cap_pair\.trim_chain_units: {units!r} cannot be drawn; a chain is "):
        cap_pair.draw(varied(sizing, trim_chain_units=units))


@pytest.mark.parametrize("bank", [[], sizing_stage.trim_bank(3)[1:], [{"bit": 0, "pairs": 1, "steps": 1}],
                                  [{"bit": 0, "chains": 2, "steps": 1}], ["T0"]])
def test_trim_bank_the_row_cannot_draw_refused(sizing, bank):
    changed = copy.deepcopy(sizing)
    changed["cap_pair"]["trim_bank"] = bank
    with pytest.raises(ValueError, match=r"^cap_pair\.trim_bank: .* cannot be drawn; the trim row draws "):
        cap_pair.draw(changed)


def test_sizing_without_the_chain_refused(sizing):
    changed = copy.deepcopy(sizing)
    del changed["cap_pair"]["sizes"]["trim_chain_units"]
    with pytest.raises(ValueError, match=r"^cap_pair\.sizes\.trim_chain_units: missing from the sizing$"):
        cap_pair.draw(changed)


# CANVAS

def test_net_kept_in_boxes_and_out_of_the_tcl():
    canvas = Canvas("nets", "tests")
    canvas.rect("metal2", 0, 0, 1, 1, net="SHIELD")
    canvas.rect("metal3", 0, 0, 1, 1)
    assert canvas.boxes == [("metal2", "SHIELD", 0.0, 0.0, 1.0, 1.0), ("metal3", None, 0.0, 0.0, 1.0, 1.0)]
    assert "SHIELD" not in canvas.tcl()


def test_port_name_labelled_twice_refused():
    canvas = Canvas("ports", "tests")
    canvas.port("T3", 7, "metal4", 0, 0, 1, 1)
    with pytest.raises(ValueError, match="^port T3 labelled twice$"):
        canvas.port("T3", 8, "metal4", 0, 0, 1, 1)


def test_port_number_taken_twice_refused():
    canvas = Canvas("ports", "tests")
    canvas.port("T3", 7, "metal4", 0, 0, 1, 1)
    with pytest.raises(ValueError, match="^port number 7 of SHIELD already taken$"):
        canvas.port("SHIELD", 7, "metal5", 0, 0, 1, 1)
    assert canvas.ports == {"T3": 7}


@pytest.mark.parametrize("corners", [(0, 0, 0, 1), (0, 0, 1, 0), (1, 1, 1, 1), (0, 0, 0.002, 1)])
def test_empty_rectangle_refused(corners):
    canvas = Canvas("empty", "tests")
    with pytest.raises(ValueError, match="empty"):
        canvas.rect("metal1", *corners)
    assert canvas.boxes == []


def test_rectangle_corners_sorted_and_snapped():
    canvas = Canvas("sorted", "tests")
    canvas.rect("metal1", 1.0, 2.0, 0.0, 0.0, net="A")
    canvas.rect("metal1", 0.0, 0.0, 0.0031, 0.0069, net="A")
    assert canvas.boxes == [("metal1", "A", 0.0, 0.0, 1.0, 2.0), ("metal1", "A", 0.0, 0.0, 0.005, 0.005)]
