import dataclasses
import random

import klayout.db as db
import pytest

from jester_column.checks.layout import LayoutCheckError, dummy_ring, main, open_below

CAPM = (89, 44)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
MET4_PIN = (71, 16)
MET4_DRAWING = (71, 20)
MET3 = (70, 20)
MET3_PIN = (70, 16)
MET2 = (69, 20)
MET1 = (68, 20)
MET5 = (72, 20)


@dataclasses.dataclass
class CapArray:
    """Active block of columns x rows units at slots (0..columns-1, 0..rows-1), ringed by dummies."""

    columns: int = 1
    rows: int = 3
    pitch_x: float = 7.0
    pitch_y: float = 7.0
    width: float = 6.0
    height: float = 6.0
    c2_slot: tuple = (0, 1)
    c2_shrink: float = 0.4  # um off each side
    ring: bool = True
    dropped: tuple = ()  # dummy slots left out
    moved: dict = dataclasses.field(default_factory=dict)  # slot: (dx, dy) in um
    trims: tuple = ((1.0, 1.0), (1.0, 1.0))  # width, height of each trim unit
    mim: bool = True
    net: str | None = "TOP"
    label_layer: tuple = MET4_LABEL
    label_on_plate: bool = True
    parent: str | None = None  # place cap_pair inside this top cell
    shield: bool = False  # met3 under all of met4

    def slot(self, i, j):
        return i * self.pitch_x, j * self.pitch_y

    def message(self, i, j):
        x, y = self.slot(i, j)
        return f"dummy ring missing at ({x:.3f}, {y:.3f}) um"

    def write(self, path):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell("cap_pair")
        capm, via3, met4 = (layout.layer(*layer) for layer in (CAPM, VIA3, MET4))
        label = layout.layer(*self.label_layer)
        pin = layout.layer(*MET4_PIN)

        def box(layer, x, y, width, height):
            cell.shapes(layer).insert(db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2))

        def unit(x, y, width, height):
            if self.mim:
                box(capm, x, y, width, height)
            box(via3, x, y, min(2.0, width / 2), min(2.0, height / 2))
            box(met4, x, y, width - 0.4, height - 0.4)

        # active block and its top plate
        for i in range(self.columns):
            for j in range(self.rows):
                x, y = self.slot(i, j)
                shrink = self.c2_shrink if (i, j) == self.c2_slot else 0.0
                unit(x, y, self.width - 2 * shrink, self.height - 2 * shrink)
        right, top = self.slot(self.columns - 1, self.rows - 1)
        cell.shapes(met4).insert(db.DBox(
            -self.width / 2 + 0.2, -self.height / 2 + 0.2, right + self.width / 2 - 0.2, top + self.height / 2 - 0.2
        ))
        if self.net is not None:
            spot = db.DPoint(right / 2, top / 2) if self.label_on_plate else db.DPoint(-40.0, -40.0)
            cell.shapes(label).insert(db.DText(self.net, db.DTrans(spot.to_v())))
            if not self.label_on_plate:
                box(met4, -40.0, -40.0, 2.0, 2.0)

        # dummies, each plate tied to VSS
        if self.ring:
            for i in range(-1, self.columns + 1):
                for j in range(-1, self.rows + 1):
                    inside = 0 <= i < self.columns and 0 <= j < self.rows
                    if inside or (i, j) in self.dropped:
                        continue
                    x, y = self.slot(i, j)
                    dx, dy = self.moved.get((i, j), (0.0, 0.0))
                    unit(x + dx, y + dy, self.width, self.height)
                    cell.shapes(pin).insert(db.DText("VSS", db.DTrans(db.DVector(x + dx, y + dy))))

        # trim units on the top net, well away from the array
        for index, (width, height) in enumerate(self.trims):
            x = (self.columns + 4) * self.pitch_x
            y = (index + 0.5) * self.pitch_y
            unit(x, y, width, height)
            if self.net is not None:
                cell.shapes(label).insert(db.DText(self.net, db.DTrans(db.DVector(x, y))))

        if self.shield:
            cell.shapes(layout.layer(*MET3)).insert(db.Region(cell.begin_shapes_rec(met4)).bbox())

        if self.parent is not None:
            parent = layout.create_cell(self.parent)
            parent.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(100.0, 50.0))))
        layout.write(str(path))
        return path


def ring_slots(array):
    return [
        (i, j)
        for i in range(-1, array.columns + 1)
        for j in range(-1, array.rows + 1)
        if not (0 <= i < array.columns and 0 <= j < array.rows)
    ]


@pytest.fixture
def gds(tmp_path):
    return tmp_path / "cap_pair.gds"


# WHOLE RING

def test_whole_ring_passes(gds):
    result = dummy_ring(CapArray().write(gds))
    assert result.whole
    assert len(result.active) == 3
    assert len(result.ring) == 12
    assert result.pitch == pytest.approx((7.0, 7.0))


@pytest.mark.parametrize("label_layer", [(71, 5), (71, 16), (71, 20)])
def test_every_met4_label_layer_is_read(gds, label_layer):
    result = dummy_ring(CapArray(label_layer=label_layer).write(gds))
    assert result.whole
    assert len(result.active) == 3


def test_largest_array_of_the_team(gds):
    array = CapArray(columns=2, rows=9, c2_slot=(1, 4))
    result = dummy_ring(array.write(gds))
    assert result.whole
    assert (len(result.active), len(result.ring)) == (18, 26)


@pytest.mark.parametrize("c2_slot", [(0, 0), (0, 2)])
def test_smaller_c2_at_either_end(gds, c2_slot):
    result = dummy_ring(CapArray(c2_slot=c2_slot).write(gds))
    assert result.whole
    assert len(result.active) == 3


@pytest.mark.parametrize("pitch", [(9.0, 7.0), (7.0, 9.0)])
def test_different_pitch_in_x_and_y(gds, pitch):
    array = CapArray(columns=2, rows=3, pitch_x=pitch[0], pitch_y=pitch[1], c2_slot=(1, 1))
    result = dummy_ring(array.write(gds))
    assert result.whole
    assert result.pitch == pytest.approx(pitch)


@pytest.mark.parametrize("pitch", [(9.0, 7.0), (7.0, 9.0)])
def test_different_pitch_names_the_missing_slot(gds, pitch):
    array = CapArray(columns=2, rows=3, pitch_x=pitch[0], pitch_y=pitch[1], dropped=((2, 3),))
    result = dummy_ring(array.write(gds))
    assert result.missing == (array.slot(2, 3),)


def test_hierarchy_is_flattened(gds):
    array = CapArray(parent="column_top", dropped=((1, 1),))
    array.write(gds)
    top = dummy_ring(gds)
    assert top.cell == "column_top"
    assert top.missing == ((107.0, 57.0),)
    assert dummy_ring(gds, cell="cap_pair").missing == (array.slot(1, 1),)


# TRIM UNITS

def test_trim_units_need_no_ring(gds):
    result = dummy_ring(CapArray().write(gds))
    assert result.whole
    assert len(result.active) == 3
    assert min(unit.area for unit in result.active) > 18.0


def test_trim_unit_just_below_half_is_ignored(gds):
    # 4.2 um square is 0.49 of the 36 um2 unit
    result = dummy_ring(CapArray(trims=((4.2, 4.2),)).write(gds))
    assert result.whole


def test_trim_unit_just_above_half_is_ringed(gds):
    # 4.3 um square is 0.51 of the 36 um2 unit
    array = CapArray(trims=((4.3, 4.3),))
    result = dummy_ring(array.write(gds))
    assert len(result.active) == 4
    assert len(result.missing) == 8
    assert (5 * 7.0, 0.5 * 7.0 + 7.0) in result.missing


# MISSING DUMMIES

@pytest.mark.parametrize("slot", [(-1, -1), (1, 3), (-1, 1), (0, -1)], ids=["corner", "corner2", "side", "end"])
def test_one_dummy_removed_names_its_place(gds, slot):
    array = CapArray(dropped=(slot,))
    result = dummy_ring(array.write(gds))
    assert not result.whole
    assert result.missing == (array.slot(*slot),)
    assert len(result.ring) == 11


def test_every_dummy_removed_names_every_place(gds):
    array = CapArray(ring=False)
    result = dummy_ring(array.write(gds))
    assert result.missing == tuple(sorted(array.slot(*slot) for slot in ring_slots(array)))
    assert len(result.missing) == 12


@pytest.mark.parametrize("pitch", [(9.0, 7.0), (7.0, 9.0)])
def test_every_dummy_removed_with_unequal_pitch(gds, pitch):
    array = CapArray(columns=2, rows=3, pitch_x=pitch[0], pitch_y=pitch[1], ring=False)
    result = dummy_ring(array.write(gds))
    assert result.missing == tuple(sorted(array.slot(*slot) for slot in ring_slots(array)))
    assert len(result.missing) == 14


def test_bare_column_takes_the_x_gap_from_y(gds):
    # one bare column shows no x pitch, so the places are guessed with the 1 um y gap
    array = CapArray(pitch_x=9.0, ring=False)
    result = dummy_ring(array.write(gds))
    assert result.pitch == pytest.approx((7.0, 7.0))
    assert len(result.missing) == 12


# OFF-GRID DUMMIES

@pytest.mark.parametrize("pitch", [(9.0, 7.0), (7.0, 9.0)])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_dummy_off_grid_just_inside_passes(gds, pitch, axis):
    shift = (-0.24 * pitch[0], 0.0) if axis == "x" else (0.0, -0.24 * pitch[1])
    array = CapArray(pitch_x=pitch[0], pitch_y=pitch[1], moved={(-1, -1): shift})
    assert dummy_ring(array.write(gds)).whole


@pytest.mark.parametrize("pitch", [(9.0, 7.0), (7.0, 9.0)])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_dummy_off_grid_just_past_fails(gds, pitch, axis):
    shift = (-0.26 * pitch[0], 0.0) if axis == "x" else (0.0, -0.26 * pitch[1])
    array = CapArray(pitch_x=pitch[0], pitch_y=pitch[1], moved={(-1, -1): shift})
    result = dummy_ring(array.write(gds))
    assert result.missing == (array.slot(-1, -1),)


# FAILURES

def test_missing_file_fails(tmp_path):
    with pytest.raises(LayoutCheckError, match="cannot read GDS"):
        dummy_ring(tmp_path / "absent.gds")


def test_random_bytes_fail(gds):
    gds.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(LayoutCheckError, match="cannot read GDS"):
        dummy_ring(gds)


def test_garbled_records_after_header_fail(gds):
    gds.write_bytes(b"\x00\x06\x00\x02" + random.Random(7).randbytes(4096))
    with pytest.raises(LayoutCheckError, match="cannot read GDS"):
        dummy_ring(gds)


def test_truncated_file_fails(gds):
    data = CapArray().write(gds).read_bytes()
    gds.write_bytes(data[: len(data) // 2])
    with pytest.raises(LayoutCheckError, match="cannot read GDS"):
        dummy_ring(gds)


def test_empty_file_fails(gds):
    gds.write_bytes(b"")
    with pytest.raises(LayoutCheckError, match="cannot read GDS"):
        dummy_ring(gds)


def test_named_cell_absent_fails(gds):
    with pytest.raises(LayoutCheckError, match="cell cap_half is not in"):
        dummy_ring(CapArray().write(gds), cell="cap_half")


def test_two_top_cells_need_a_name(gds):
    layout = db.Layout()
    layout.create_cell("cap_pair")
    layout.create_cell("cap_spare")
    layout.write(str(gds))
    with pytest.raises(LayoutCheckError, match="2 top cells"):
        dummy_ring(gds)


def test_cell_without_mim_fails(gds):
    with pytest.raises(LayoutCheckError, match="no MIM capacitor in cap_pair"):
        dummy_ring(CapArray(mim=False).write(gds))


def test_no_top_label_fails(gds):
    with pytest.raises(LayoutCheckError, match="no text TOP on met4"):
        dummy_ring(CapArray(net=None).write(gds))


def test_other_net_name(gds):
    CapArray(net="CTOP").write(gds)
    assert dummy_ring(gds, net="CTOP").whole
    with pytest.raises(LayoutCheckError, match="no text TOP"):
        dummy_ring(gds)


def test_label_on_met3_is_not_the_top_plate(gds):
    with pytest.raises(LayoutCheckError, match="no text TOP on met4"):
        dummy_ring(CapArray(label_layer=(70, 5), trims=()).write(gds))


def test_label_off_the_plate_finds_no_active_unit(gds):
    with pytest.raises(LayoutCheckError, match="no active unit on net TOP"):
        dummy_ring(CapArray(label_on_plate=False, trims=()).write(gds))


def test_single_unit_has_no_pitch(gds):
    array = CapArray(rows=1, ring=False, trims=(), c2_slot=None)
    with pytest.raises(LayoutCheckError, match="cannot infer the unit pitch"):
        dummy_ring(array.write(gds))


# COMMAND

def test_command_whole(gds, capsys):
    CapArray(columns=2, rows=9, c2_slot=(1, 4), shield=True).write(gds)
    assert main([str(gds), "--cell", "cap_pair", "--net", "TOP"]) == 0
    captured = capsys.readouterr()
    assert captured.out.splitlines() == [
        "dummy ring whole: 18 active units, 26 ring units",
        "TOP open from below: none",
    ]


def test_command_missing(gds, capsys):
    array = CapArray(dropped=((1, 3), (-1, -1)), shield=True)
    array.write(gds)
    assert main([str(gds)]) == 1
    captured = capsys.readouterr()
    assert captured.out.splitlines() == [array.message(-1, -1), array.message(1, 3), "TOP open from below: none"]


def test_command_ring_alone_keeps_its_output(gds, capsys):
    CapArray(columns=2, rows=9, c2_slot=(1, 4)).write(gds)
    assert main([str(gds), "--cell", "cap_pair", "--net", "TOP", "--check", "dummy-ring"]) == 0
    assert capsys.readouterr().out.splitlines() == ["dummy ring whole: 18 active units, 26 ring units"]


def test_command_open_below_fails_with_a_whole_ring(gds, capsys):
    CapArray().write(gds)
    assert main([str(gds), "--cell", "cap_pair", "--net", "TOP"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "dummy ring whole: 3 active units, 12 ring units"
    assert lines[1].startswith("TOP open from below: ")
    assert lines[1] != "TOP open from below: none"


def test_command_prints_both_failures(gds, capsys):
    array = CapArray(dropped=((1, 3),))
    array.write(gds)
    assert main([str(gds)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == array.message(1, 3)
    assert lines[1].startswith("TOP open from below: ")
    assert lines[1] != "TOP open from below: none"


def test_command_unreadable(tmp_path, capsys):
    assert main([str(tmp_path / "absent.gds")]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("cannot read GDS: ")


def test_command_garbled(gds, capsys):
    gds.write_bytes(b"\x00\x06\x00\x02" + random.Random(3).randbytes(512))
    assert main([str(gds)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1


def test_command_no_mim(gds, capsys):
    CapArray(mim=False).write(gds)
    assert main([str(gds), "--cell", "cap_pair"]) == 2
    assert capsys.readouterr().err.splitlines() == ["no MIM capacitor in cap_pair"]


# OPEN FROM BELOW

# Two units' bottom plates on met3 with a 1.0 um gap, joined on met4 by plates of the same
# size and a 1.8 um trunk.
PLATES = ((-2.0, 0.0, 3.8, 5.0), (-2.0, 6.0, 3.8, 11.0))
TRUNK = (0.0, 0.0, 1.8, 11.0)
GAP = (0.0, 5.0, 1.8, 6.0)
GAP_MESSAGE = ["TOP open from below: 1.80 um2 in 1 piece", "  1.80 um2 from (0.000, 5.000) to (1.800, 6.000) um"]
TOP_LABEL = ("TOP", MET4_LABEL, 0.9, 2.5)


def draw(path, shapes, labels=(TOP_LABEL,), child=None):
    """Draw boxes (left, bottom, right, top) in um, and the child's boxes in one instance of a second cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cap_pair")

    def insert(target, layers):
        for layer, boxes in layers.items():
            index = layout.layer(*layer)
            for box in boxes:
                target.shapes(index).insert(db.DBox(*box))

    insert(cell, shapes)
    for text, layer, x, y in labels:
        cell.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    if child is not None:
        strip = layout.create_cell("shield_strip")
        insert(strip, child)
        cell.insert(db.DCellInstArray(strip.cell_index(), db.DTrans()))
    layout.write(str(path))
    return path


def trunk(path, cover=None):
    shapes = {MET4: PLATES + (TRUNK,), MET3: PLATES}
    for layer, boxes in (cover or {}).items():
        shapes[layer] = shapes.get(layer, ()) + boxes
    return draw(path, shapes)


def open_lines(gds, capsys, code):
    assert main([str(gds), "--cell", "cap_pair", "--check", "open-below"]) == code
    captured = capsys.readouterr()
    assert captured.err == ""
    return captured.out.splitlines()


def test_covered_top_passes_with_no_area(gds, capsys):
    result = open_below(trunk(gds, {MET3: (GAP,)}))
    assert result.closed
    assert result.grid_area == 0
    assert result.area == 0
    assert result.pieces == ()
    assert open_lines(gds, capsys, 0) == ["TOP open from below: none"]


def test_one_gap_open_fails(gds, capsys):
    result = open_below(trunk(gds))
    assert not result.closed
    assert result.grid_area == 1_800_000
    assert len(result.pieces) == 1
    assert result.pieces[0].area == pytest.approx(1.8, abs=1e-9)
    assert result.pieces[0].box == pytest.approx(GAP, abs=1e-9)
    assert open_lines(gds, capsys, 1) == GAP_MESSAGE


def test_gap_under_met2_only_passes(gds, capsys):
    assert open_below(trunk(gds, {MET2: (GAP,)})).grid_area == 0
    assert open_lines(gds, capsys, 0) == ["TOP open from below: none"]


def test_cover_from_met3_and_met2_together_passes(gds):
    halves = {MET3: ((0.0, 5.0, 0.9, 6.0),), MET2: ((0.9, 5.0, 1.8, 6.0),)}
    assert open_below(trunk(gds, halves)).closed


@pytest.mark.parametrize("layer", [MET1, MET3_PIN, MET5], ids=["met1", "met3_pin", "met5"])
def test_gap_under_other_layers_fails(gds, capsys, layer):
    # the slice routes its controls on met1, a pin shape is no drawn metal, met5 is above
    result = open_below(trunk(gds, {layer: (GAP,)}))
    assert result.grid_area == 1_800_000
    assert open_lines(gds, capsys, 1) == GAP_MESSAGE


def test_cover_in_a_child_cell_counts(gds):
    draw(gds, {MET4: PLATES + (TRUNK,), MET3: PLATES}, child={MET3: (GAP,)})
    assert open_below(gds).closed


@pytest.mark.parametrize("strip, grid_area, line", [
    ((0.0, 5.0, 1.8, 5.999), 1800, "TOP open from below: 0.0018 um2 in 1 piece"),
    ((0.0, 5.0, 1.799, 6.0), 1000, "TOP open from below: 0.001 um2 in 1 piece"),
], ids=["y", "x"])
def test_sliver_of_one_grid_unit_fails(gds, capsys, strip, grid_area, line):
    result = open_below(trunk(gds, {MET3: (strip,)}))
    assert result.grid_area == grid_area
    assert not result.closed
    assert open_lines(gds, capsys, 1)[0] == line


@pytest.mark.parametrize("larger", ["below", "above"])
def test_two_pieces_largest_first(gds, capsys, larger):
    # gaps of 1.0 and 0.5 um, the larger one drawn first or second
    if larger == "below":
        plates = ((-2.0, 0.0, 3.8, 5.0), (-2.0, 6.0, 3.8, 11.0), (-2.0, 11.5, 3.8, 16.5))
        gaps = ((0.0, 5.0, 1.8, 6.0), (0.0, 11.0, 1.8, 11.5))
    else:
        plates = ((-2.0, 0.0, 3.8, 5.0), (-2.0, 5.5, 3.8, 10.5), (-2.0, 11.5, 3.8, 16.5))
        gaps = ((0.0, 10.5, 1.8, 11.5), (0.0, 5.0, 1.8, 5.5))
    draw(gds, {MET4: plates + ((0.0, 0.0, 1.8, 16.5),), MET3: plates})

    result = open_below(gds)
    assert [piece.area for piece in result.pieces] == pytest.approx([1.8, 0.9], abs=1e-9)
    assert [piece.box for piece in result.pieces] == [pytest.approx(gap, abs=1e-9) for gap in gaps]
    assert result.grid_area == 2_700_000
    lines = open_lines(gds, capsys, 1)
    assert lines[0] == "TOP open from below: 2.70 um2 in 2 pieces"
    assert [line.split(" um2")[0].strip() for line in lines[1:]] == ["1.80", "0.90"]


def test_eleven_pieces_list_the_ten_largest(gds, capsys):
    # gap k is 0.50 + 0.05 k um high, and the smallest (k = 0) is left off the list
    plates = []
    bottom = 0.0
    for k in range(12):
        plates.append((-2.0, bottom, 3.8, bottom + 5.0))
        bottom += 5.0 + 0.5 + 0.05 * k
    draw(gds, {MET4: tuple(plates) + ((0.0, 0.0, 1.8, plates[-1][3]),), MET3: tuple(plates)})

    result = open_below(gds)
    assert len(result.pieces) == 11
    lines = open_lines(gds, capsys, 1)
    assert lines[0].endswith(" in 11 pieces")
    areas = [float(line.split(" um2")[0]) for line in lines[1:]]
    assert areas == pytest.approx([1.8 * (0.5 + 0.05 * k) for k in range(10, 0, -1)], abs=0.005)


def test_other_net_open_is_not_counted(gds):
    vss = (10.0, 0.0, 14.0, 11.0)
    loose = (20.0, 0.0, 22.0, 2.0)
    labels = (TOP_LABEL, ("VSS", MET4_PIN, 12.0, 5.0))
    draw(gds, {MET4: PLATES + (TRUNK, vss, loose), MET3: PLATES + (GAP,)}, labels=labels)
    assert open_below(gds).closed


def test_other_net_name(gds):
    draw(gds, {MET4: PLATES + (TRUNK,), MET3: PLATES}, labels=(("CTOP", MET4_LABEL, 0.9, 2.5),))
    assert open_below(gds, net="CTOP").grid_area == 1_800_000
    with pytest.raises(LayoutCheckError, match="no text TOP on met4 in cap_pair"):
        open_below(gds)


@pytest.mark.parametrize("label_layer", [MET4_LABEL, MET4_PIN, MET4_DRAWING])
def test_every_met4_label_layer_finds_the_plate(gds, label_layer):
    draw(gds, {MET4: PLATES + (TRUNK,), MET3: PLATES}, labels=(("TOP", label_layer, 0.9, 2.5),))
    assert open_below(gds).grid_area == 1_800_000


def test_label_on_one_plate_takes_the_whole_net(gds):
    # the label sits on the upper plate, the gap is reached through the trunk
    draw(gds, {MET4: PLATES + (TRUNK,), MET3: PLATES}, labels=(("TOP", MET4_LABEL, 3.0, 9.0),))
    assert open_below(gds).grid_area == 1_800_000


# OPEN FROM BELOW: INPUTS IT CANNOT READ

def unreadable(gds, capsys, argv):
    assert main([str(gds), *argv]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1
    return lines[0]


EVERY_CHECK = pytest.mark.parametrize("argv", [[], ["--check", "open-below"]], ids=["both", "open-below"])


@EVERY_CHECK
def test_no_top_label_fails(gds, capsys, argv):
    draw(gds, {MET4: PLATES + (TRUNK,), MET3: PLATES, CAPM: PLATES}, labels=())
    with pytest.raises(LayoutCheckError, match="no text TOP on met4 in cap_pair"):
        open_below(gds)
    assert unreadable(gds, capsys, argv) == "no text TOP on met4 in cap_pair"


def test_label_on_met3_is_not_the_top_plate(gds):
    draw(gds, {MET4: PLATES + (TRUNK,), MET3: PLATES}, labels=(("TOP", (70, 5), 0.9, 2.5),))
    with pytest.raises(LayoutCheckError, match="no text TOP on met4 in cap_pair"):
        open_below(gds)


@EVERY_CHECK
def test_no_met4_on_top_fails(gds, capsys, argv):
    draw(gds, {MET4: ((10.0, 0.0, 14.0, 11.0),), MET3: PLATES, CAPM: PLATES})
    with pytest.raises(LayoutCheckError, match="no met4 on net TOP in cap_pair"):
        open_below(gds)
    line = unreadable(gds, capsys, argv)
    if argv:
        assert line == "no met4 on net TOP in cap_pair"


@EVERY_CHECK
def test_open_below_missing_file_fails(tmp_path, capsys, argv):
    with pytest.raises(LayoutCheckError, match="cannot read GDS"):
        open_below(tmp_path / "absent.gds")
    assert unreadable(tmp_path / "absent.gds", capsys, argv).startswith("cannot read GDS: ")


@EVERY_CHECK
def test_open_below_garbled_file_fails(gds, capsys, argv):
    gds.write_bytes(b"\x00\x06\x00\x02" + random.Random(5).randbytes(2048))
    with pytest.raises(LayoutCheckError, match="cannot read GDS"):
        open_below(gds)
    assert unreadable(gds, capsys, argv).startswith("cannot read GDS: ")
