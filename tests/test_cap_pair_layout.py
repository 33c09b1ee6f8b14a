from pathlib import Path

import pytest

from jester_column.layout import cap_pair
from jester_column.layout.magic import Canvas

ROOT = Path(__file__).resolve().parents[1]
TCL = ROOT / "layout" / "cap_pair.tcl"
NM = 0.001


@pytest.fixture(scope="module")
def canvas(sizing):
    return cap_pair.draw(sizing)


def centre(box):
    return (box[1] + box[3]) / 2, (box[2] + box[4]) / 2


def size(box):
    return round(box[3] - box[1], 3), round(box[4] - box[2], 3)


@pytest.fixture(scope="module")
def array(canvas, sizes):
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


# COMMITTED VIEW

def test_committed_tcl_is_current(canvas):
    assert TCL.read_text() == canvas.tcl()


# MAIN ARRAY

def test_array_is_a_grid_at_one_pitch(array, sizes):
    grid, xs, ys = array
    assert (len(ys), len(xs)) == (cap_pair.ROWS, cap_pair.COLUMNS) == (11, 3)
    assert len(grid) == 11 * 3
    pitch = sizes["unit_side_um"] + cap_pair.GAP
    steps = [b - a for a, b in zip(xs, xs[1:])] + [b - a for a, b in zip(ys, ys[1:])]
    assert steps == pytest.approx([pitch] * len(steps), abs=NM)


def test_array_rectangle_sizes(array, sizes):
    grid, _, _ = array
    side, length = sizes["unit_side_um"], sizes["c2_fixed_length_um"]
    c2_row = cap_pair.roles().index("C2")
    for (row, column), box in grid.items():
        expected = (side, length) if (row, column) == (c2_row, 1) else (side, side)
        assert size(box) == pytest.approx(expected, abs=NM), (row, column)


def test_common_centroid(array):
    grid, _, _ = array
    column_roles = cap_pair.roles()
    c1 = [centre(grid[(row, 1)]) for row, role in enumerate(column_roles) if role == "C1"]
    assert len(c1) == 8
    c2 = [centre(grid[(row, 1)]) for row, role in enumerate(column_roles) if role == "C2"]
    assert len(c2) == 1
    x = sum(point[0] for point in c1) / len(c1)
    y = sum(point[1] for point in c1) / len(c1)
    assert x == pytest.approx(c2[0][0], abs=5 * NM)
    assert y == pytest.approx(c2[0][1], abs=5 * NM)


def test_c2_at_the_array_centre(array):
    grid, xs, ys = array
    x, y = centre(grid[(cap_pair.ROWS // 2, cap_pair.COLUMNS // 2)])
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
    assert set(found) == set(cap_pair.PORTS)
    assert [found[name][2] for name in cap_pair.PORTS] == list(range(1, len(cap_pair.PORTS) + 1))


def test_labels_on_drawn_metal(canvas):
    for name, (layer, (x0, y0, x1, y1), _) in labels(canvas).items():
        covering = [box for box in canvas.boxes if box[0] == layer
                    and box[1] <= x0 and box[2] <= y0 and box[3] >= x1 and box[4] >= y1]
        assert covering, f"label {name} is not inside a {layer} rectangle"


# CANVAS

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
