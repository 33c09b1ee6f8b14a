import copy

import pytest

from jester_column.layout import cap_pair
from jester_column.layout.magic import Canvas
from jester_column.sizing.cap_pair import trim_bank

NM = 0.001
ROLES = cap_pair.column_roles(8, 1)


@pytest.fixture(scope="module")
def canvas(sizing):
    return cap_pair.draw(sizing)


def centre(box):
    return (box[1] + box[3]) / 2, (box[2] + box[4]) / 2


def size(box):
    return round(box[3] - box[1], 3), round(box[4] - box[2], 3)


def varied(sizing, trim_bits=None, **units):
    changed = copy.deepcopy(sizing)
    for key, value in units.items():
        changed["cap_pair"]["sizes"][key] = {"value": value, "unit": "units", "bound_by": "test"}
    if trim_bits is not None:
        changed["cap_pair"]["trim_bank"] = trim_bank(trim_bits)
    return changed


@pytest.fixture(scope="module")
def array(canvas, sizes):
    return grid_of(canvas, sizes)


def grid_of(canvas, sizes):
    """Mimcap rectangles of the main array, by (row, column)."""
    side = sizes["unit_side_um"]
    boxes = [box for box in canvas.boxes if box[0] == "mimcap" and size(box)[0] == pytest.approx(side)]
    xs = sorted({round(centre(box)[0], 3) for box in boxes})
    ys = sorted({round(centre(box)[1], 3) for box in boxes})
    grid = {}
    for box in boxes:
        x, y = centre(box)
        key = (ys.index(round(y, 3)), xs.index(round(x, 3)))
        assert key not in grid, f"two mimcap rectangles at {key}"
        grid[key] = box
    return grid, xs, ys


@pytest.fixture(scope="module")
def trims(canvas, sizes):
    return trims_of(canvas, sizes)


def trims_of(canvas, sizes):
    trim = sizes["trim_unit_side_um"]
    return [box for box in canvas.boxes if box[0] == "mimcap" and size(box) == (trim, trim)]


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


# MAIN ARRAY

def test_array_is_a_grid_at_one_pitch(array, sizes):
    grid, xs, ys = array
    assert (len(ys), len(xs)) == (len(ROLES), cap_pair.COLUMNS) == (11, 3)
    assert len(grid) == 11 * 3
    pitch = sizes["unit_side_um"] + cap_pair.GAP
    steps = [b - a for a, b in zip(xs, xs[1:])] + [b - a for a, b in zip(ys, ys[1:])]
    assert steps == pytest.approx([pitch] * len(steps), abs=NM)


def test_array_rectangle_sizes(array, sizes):
    grid, _, _ = array
    side, length = sizes["unit_side_um"], sizes["c2_fixed_length_um"]
    c2_row = ROLES.index("C2")
    for (row, column), box in grid.items():
        expected = (side, length) if (row, column) == (c2_row, 1) else (side, side)
        assert size(box) == pytest.approx(expected, abs=NM), (row, column)


def test_common_centroid(array):
    assert_common_centroid(array, ROLES, 8)


def assert_common_centroid(array, roles, c1_units):
    grid, _, _ = array
    c1 = [centre(grid[(row, 1)]) for row, role in enumerate(roles) if role == "C1"]
    assert len(c1) == c1_units
    c2 = [centre(grid[(row, 1)]) for row, role in enumerate(roles) if role == "C2"]
    assert len(c2) == 1
    x = sum(point[0] for point in c1) / len(c1)
    y = sum(point[1] for point in c1) / len(c1)
    assert x == pytest.approx(c2[0][0], abs=5 * NM)
    assert y == pytest.approx(c2[0][1], abs=5 * NM)


def test_c2_at_the_array_centre(array):
    grid, xs, ys = array
    x, y = centre(grid[(len(ys) // 2, len(xs) // 2)])
    assert x == pytest.approx((xs[0] + xs[-1]) / 2, abs=5 * NM)
    assert y == pytest.approx((ys[0] + ys[-1]) / 2, abs=5 * NM)


# TRIM BANK

def test_trim_unit_count(trims, sizing):
    assert len(trims) == 2 * sum(bit["pairs"] for bit in sizing["cap_pair"]["trim_bank"]) == 14


def test_trim_units_mirror_about_the_centre_column(trims, array):
    _, xs, _ = array
    axis = xs[len(xs) // 2]
    placed = sorted(centre(box)[0] for box in trims)
    mirrored = sorted(2 * axis - x for x in placed)
    assert placed == pytest.approx(mirrored, abs=5 * NM)
    rows = {}
    for box in trims:
        rows.setdefault(round(centre(box)[1], 3), []).append(centre(box)[0])
    for y, row in rows.items():
        assert sorted(row) == pytest.approx(sorted(2 * axis - x for x in row), abs=5 * NM), y


def test_trim_rows_below_the_array(trims, array):
    grid, _, _ = array
    lowest = min(box[2] for box in grid.values())
    assert all(box[4] < lowest for box in trims)


# PORTS

def test_every_port_labelled(canvas):
    found = labels(canvas)
    assert {name: item[2] for name, item in found.items()} == {
        "TOP": 1, "C1": 2, "C2": 3, "T0": 4, "T1": 5, "T2": 6, "VSS": 7}


def test_labels_on_drawn_metal(canvas):
    for name, (layer, (x0, y0, x1, y1), _) in labels(canvas).items():
        covering = [box for box in canvas.boxes if box[0] == layer
                    and box[1] <= x0 and box[2] <= y0 and box[3] >= x1 and box[4] >= y1]
        assert covering, f"label {name} is not inside a {layer} rectangle"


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
    assert size(grid[(rows // 2, 1)]) == pytest.approx((sizes["unit_side_um"], sizes["c2_fixed_length_um"]), abs=NM)
    assert len(trims_of(drawn, sizes)) == 14
    assert {name: item[2] for name, item in labels(drawn).items()} == {
        "TOP": 1, "C1": 2, "C2": 3, "T0": 4, "T1": 5, "T2": 6, "VSS": 7}


@pytest.mark.parametrize("bits", [1, 5])
def test_trim_row_and_ports_follow_trim_bits(sizing, sizes, bits):
    drawn = cap_pair.draw(varied(sizing, trim_bits=bits))
    assert len(trims_of(drawn, sizes)) == 2 * (2 ** bits - 1)
    names = ["TOP", "C1", "C2", *(f"T{bit}" for bit in range(bits)), "VSS"]
    found = labels(drawn)
    assert {name: item[2] for name, item in found.items()} == {name: index + 1 for index, name in enumerate(names)}
    for name, (layer, (x0, y0, x1, y1), _) in found.items():
        assert any(box[0] == layer and box[1] <= x0 and box[2] <= y0 and box[3] >= x1 and box[4] >= y1
                   for box in drawn.boxes), name
    assert len(grid_of(drawn, sizes)[0]) == 33


@pytest.mark.parametrize("key, value", [("c1_units", 7), ("c1_units", 0), ("c1_units", 8.0), ("c2_units", 2)])
def test_units_the_array_cannot_draw_refused(sizing, key, value):
    with pytest.raises(ValueError, match=rf"^cap_pair\.{key}: {value!r} cannot be drawn; the array draws "):
        cap_pair.draw(varied(sizing, **{key: value}))


def test_seven_c1_units_message(sizing):
    with pytest.raises(ValueError) as caught:
        cap_pair.draw(varied(sizing, c1_units=7))
    assert str(caught.value) == ("cap_pair.c1_units: 7 cannot be drawn; the array draws an even number of C1 units, "
                                 "at least 2, split evenly about one C2")


def test_trim_bank_the_row_cannot_draw_refused(sizing):
    changed = copy.deepcopy(sizing)
    changed["cap_pair"]["trim_bank"] = trim_bank(3)[1:]
    with pytest.raises(ValueError, match=r"^cap_pair\.trim_bank: .* cannot be drawn"):
        cap_pair.draw(changed)


# CANVAS

def test_port_name_labelled_twice_refused():
    canvas = Canvas("ports", "tests")
    canvas.port("T3", 7, "metal4", 0, 0, 1, 1)
    with pytest.raises(ValueError, match="^port T3 labelled twice$"):
        canvas.port("T3", 8, "metal4", 0, 0, 1, 1)


def test_port_number_taken_twice_refused():
    canvas = Canvas("ports", "tests")
    canvas.port("T3", 7, "metal4", 0, 0, 1, 1)
    with pytest.raises(ValueError, match="^port number 7 of VSS already taken$"):
        canvas.port("VSS", 7, "metal5", 0, 0, 1, 1)
    assert canvas.ports == {"T3": 7}


@pytest.mark.parametrize("corners", [(0, 0, 0, 1), (0, 0, 1, 0), (1, 1, 1, 1), (0, 0, 0.002, 1)])
def test_empty_rectangle_refused(corners):
    canvas = Canvas("empty", "tests")
    with pytest.raises(ValueError, match="empty"):
        canvas.rect("metal1", *corners)
    assert canvas.boxes == []


def test_rectangle_corners_sorted_and_snapped():
    canvas = Canvas("sorted", "tests")
    canvas.rect("metal1", 1.0, 2.0, 0.0, 0.0)
    canvas.rect("metal1", 0.0, 0.0, 0.0031, 0.0069)
    assert canvas.boxes == [("metal1", 0.0, 0.0, 1.0, 2.0), ("metal1", 0.0, 0.0, 0.005, 0.005)]
