import argparse
import dataclasses
import statistics
import sys
from pathlib import Path

import klayout.db as db

# SKY130 GDS LAYERS
CAPM = (89, 44)
VIA3 = (70, 44)
MET4 = (71, 20)
MET3 = (70, 20)
MET2 = (69, 20)
MET4_LABELS = ((71, 5), (71, 16), (71, 20))  # label, pin, drawing

GDS_HEADER = b"\x00\x06\x00\x02"  # HEADER record
UNIT_SHARE = 0.5  # of the largest active capm area
SLOT_TOLERANCE = 0.25  # of the pitch, in x and in y
NEIGHBOURS = tuple((dx, dy) for dx in (-1, 0, 1) for dy in (-1, 0, 1) if (dx, dy) != (0, 0))
SCREENS = (MET3, MET2)  # a plate or shield on either keeps a line run below off the top plate
LISTED_PIECES = 10


class LayoutCheckError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Unit:
    x: float  # capm bounding box centre, um
    y: float
    width: float
    height: float
    area: float  # um2


@dataclasses.dataclass(frozen=True)
class RingResult:
    cell: str
    pitch: tuple  # x, y in um
    active: tuple  # main-array active units
    ring: tuple  # other units that fill a neighbour slot
    missing: tuple  # empty slot centres (x, y) in um, sorted

    @property
    def whole(self):
        return not self.missing


@dataclasses.dataclass(frozen=True)
class Piece:
    area: float  # um2
    box: tuple  # left, bottom, right, top in um


@dataclasses.dataclass(frozen=True)
class OpenResult:
    cell: str
    net: str
    grid_area: int  # database units squared, exact
    area: float  # um2
    pieces: tuple  # largest first

    @property
    def closed(self):
        return self.grid_area == 0


# READING

def _read(gds_path):
    path = Path(gds_path)
    try:
        with path.open("rb") as handle:
            header = handle.read(len(GDS_HEADER))
    except OSError as error:
        raise LayoutCheckError(f"cannot read GDS: {path}: {error.strerror}") from None
    if header != GDS_HEADER:
        raise LayoutCheckError(f"cannot read GDS: {path}: no GDS header record")

    # The reader would print its warnings on stderr, next to the one-line verdict.
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    layout = db.Layout()
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "reader failed"
        raise LayoutCheckError(f"cannot read GDS: {reason}") from None
    return layout


def _cell(layout, name, path):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise LayoutCheckError(f"cell {name} is not in {path}")
        return cell

    tops = layout.top_cells()
    if not tops:
        raise LayoutCheckError(f"no cell in {path}")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise LayoutCheckError(f"{len(tops)} top cells in {path} ({names}), pick one with --cell")
    return tops[0]


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _labels(layout, cell, layers, net):
    texts = db.Texts()
    for layer in layers:
        index = layout.find_layer(*layer)
        if index is not None:
            texts += db.Texts(cell.begin_shapes_rec(index)).with_text(net, False)
    return texts


def _plate(layout, cell, net):
    labels = _labels(layout, cell, MET4_LABELS, net)
    if labels.is_empty():
        raise LayoutCheckError(f"no text {net} on met4 in {cell.name}")
    return _region(layout, cell, MET4).merged().interacting(labels)


def _units(region, dbu):
    units = []
    for polygon in region.each():
        box = polygon.bbox()
        units.append(Unit(
            x=(box.left + box.right) / 2 * dbu,
            y=(box.bottom + box.top) / 2 * dbu,
            width=box.width() * dbu,
            height=box.height() * dbu,
            area=polygon.area() * dbu * dbu,
        ))
    return units


# PITCH

def _spacing(units, along, across, band):
    spacings = []
    for unit in units:
        ahead = [
            along(other) - along(unit)
            for other in units
            if along(other) > along(unit) and abs(across(other) - across(unit)) <= band
        ]
        if ahead:
            spacings.append(min(ahead))
    if not spacings:
        return None
    # Take the median of the nearest-neighbour spacings, so one off-grid dummy cannot set the pitch.
    return statistics.median_low(spacings)


def _pitch(units, largest, cell):
    if len(units) < 2:
        raise LayoutCheckError(f"cannot infer the unit pitch in {cell}: only one unit")

    pitch_x = _spacing(units, lambda unit: unit.x, lambda unit: unit.y, largest.height / 2)
    pitch_y = _spacing(units, lambda unit: unit.y, lambda unit: unit.x, largest.width / 2)
    if pitch_x is None and pitch_y is None:
        raise LayoutCheckError(f"cannot infer the unit pitch in {cell}: no two units share a row or a column")

    # A single row or column gives one pitch only. The other is taken with the same gap
    # between capm edges, because the MIM spacing rule is the same in x and y.
    if pitch_x is None:
        pitch_x = largest.width + pitch_y - largest.height
    if pitch_y is None:
        pitch_y = largest.height + pitch_x - largest.width
    return pitch_x, pitch_y


# RING TEST

def _holder(units, x, y, pitch_x, pitch_y):
    near = [
        unit for unit in units
        if abs(unit.x - x) <= SLOT_TOLERANCE * pitch_x and abs(unit.y - y) <= SLOT_TOLERANCE * pitch_y
    ]
    if not near:
        return None
    return min(near, key=lambda unit: ((unit.x - x) / pitch_x) ** 2 + ((unit.y - y) / pitch_y) ** 2)


def dummy_ring(gds_path, cell=None, net="TOP"):
    layout = _read(gds_path)
    return _dummy_ring(layout, _cell(layout, cell, gds_path), net)


def _dummy_ring(layout, top, net):
    dbu = layout.dbu

    capm = _region(layout, top, CAPM).merged()
    if capm.is_empty():
        raise LayoutCheckError(f"no MIM capacitor in {top.name}")

    # active units
    plate = _plate(layout, top, net)
    vias = _region(layout, top, VIA3) & plate
    active = _units(capm.overlapping(vias), dbu)
    if not active:
        raise LayoutCheckError(f"no active unit on net {net} in {top.name}")

    # main array only
    largest = max(active, key=lambda unit: unit.area)
    threshold = UNIT_SHARE * largest.area
    main = [unit for unit in active if unit.area >= threshold]
    units = [unit for unit in _units(capm, dbu) if unit.area >= threshold]
    pitch_x, pitch_y = _pitch(units, largest, top.name)

    # neighbour slots
    members = set(main)
    ring = set()
    missing = set()
    for unit in main:
        for dx, dy in NEIGHBOURS:
            x = unit.x + dx * pitch_x
            y = unit.y + dy * pitch_y
            holder = _holder(units, x, y, pitch_x, pitch_y)
            if holder is None:
                missing.add((round(x, 3) + 0.0, round(y, 3) + 0.0))
            elif holder not in members:
                ring.add(holder)

    return RingResult(
        cell=top.name,
        pitch=(pitch_x, pitch_y),
        active=tuple(sorted(main, key=lambda unit: (unit.y, unit.x))),
        ring=tuple(sorted(ring, key=lambda unit: (unit.y, unit.x))),
        missing=tuple(sorted(missing)),
    )


# OPEN FROM BELOW

def open_below(gds_path, cell=None, net="TOP"):
    layout = _read(gds_path)
    return _open_below(layout, _cell(layout, cell, gds_path), net)


def _piece(polygon, dbu):
    box = polygon.bbox()
    return Piece(
        area=polygon.area() * dbu * dbu,
        box=(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu),
    )


def _open_below(layout, top, net):
    dbu = layout.dbu

    plate = _plate(layout, top, net)
    if plate.is_empty():
        raise LayoutCheckError(f"no met4 on net {net} in {top.name}")

    screen = db.Region()
    for layer in SCREENS:
        screen += _region(layout, top, layer)
    uncovered = (plate - screen).merged()

    # largest first
    polygons = sorted(
        uncovered.each(),
        key=lambda polygon: (-polygon.area(), polygon.bbox().bottom, polygon.bbox().left),
    )
    pieces = tuple(_piece(polygon, dbu) for polygon in polygons)

    # The verdict compares the integer area on the database grid, so a one-unit sliver still fails.
    grid_area = uncovered.area()
    return OpenResult(cell=top.name, net=net, grid_area=grid_area, area=grid_area * dbu * dbu, pieces=pieces)


# COMMAND

def _square_microns(area):
    # Two decimals would print a sliver of a few grid units as 0.00, next to a failing verdict.
    return f"{area:.2f}" if area >= 0.005 else f"{area:.2g}"


def _report_ring(result):
    if result.missing:
        return [f"dummy ring missing at ({x:.3f}, {y:.3f}) um" for x, y in result.missing]
    return [f"dummy ring whole: {len(result.active)} active units, {len(result.ring)} ring units"]


def _report_open(result):
    if result.closed:
        return [f"{result.net} open from below: none"]
    count = len(result.pieces)
    pieces = "1 piece" if count == 1 else f"{count} pieces"
    lines = [f"{result.net} open from below: {_square_microns(result.area)} um2 in {pieces}"]
    for piece in result.pieces[:LISTED_PIECES]:
        left, bottom, right, top = piece.box
        lines.append(
            f"  {_square_microns(piece.area)} um2 from ({left:.3f}, {bottom:.3f}) to ({right:.3f}, {top:.3f}) um"
        )
    return lines


CHECKS = {
    "dummy-ring": (_dummy_ring, lambda result: result.whole, _report_ring),
    "open-below": (_open_below, lambda result: result.closed, _report_open),
}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m jester_column.checks.layout",
        description="Check that dummy MIM units ring every active unit of a capacitor array, "
        "and that no part of its top-plate net is open from below.",
    )
    parser.add_argument("gds", help="flat or hierarchical GDS file")
    parser.add_argument("--cell", help="cell to check (default: the top cell)")
    parser.add_argument("--net", default="TOP", help="top-plate net of the active units (default: TOP)")
    parser.add_argument(
        "--check", action="append", choices=tuple(CHECKS), dest="checks",
        help="run this check only; repeat for more (default: every check)",
    )
    args = parser.parse_args(argv)
    names = [name for name in CHECKS if args.checks is None or name in args.checks]

    # Run every check before printing, so that an input one of them cannot read
    # gives a single line on stderr and no verdict.
    verdicts = []
    try:
        layout = _read(args.gds)
        top = _cell(layout, args.cell, args.gds)
        for name in names:
            run, passed, report = CHECKS[name]
            result = run(layout, top, args.net)
            verdicts.append((passed(result), report(result)))
    except LayoutCheckError as error:
        print(error, file=sys.stderr)
        return 2

    for _, lines in verdicts:
        for line in lines:
            print(line)
    return 0 if all(passed for passed, _ in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
