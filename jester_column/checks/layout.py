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
MET4_LABELS = ((71, 5), (71, 16), (71, 20))  # label, pin, drawing

GDS_HEADER = b"\x00\x06\x00\x02"  # HEADER record
UNIT_SHARE = 0.5  # of the largest active capm area
SLOT_TOLERANCE = 0.25  # of the pitch, in x and in y
NEIGHBOURS = tuple((dx, dy) for dx in (-1, 0, 1) for dy in (-1, 0, 1) if (dx, dy) != (0, 0))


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
    top = _cell(layout, cell, gds_path)
    dbu = layout.dbu

    capm = _region(layout, top, CAPM).merged()
    if capm.is_empty():
        raise LayoutCheckError(f"no MIM capacitor in {top.name}")

    labels = _labels(layout, top, MET4_LABELS, net)
    if labels.is_empty():
        raise LayoutCheckError(f"no text {net} on met4 in {top.name}")

    # active units
    plate = _region(layout, top, MET4).merged().interacting(labels)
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


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m jester_column.checks.layout",
        description="Check that dummy MIM units ring every active unit of a capacitor array.",
    )
    parser.add_argument("gds", help="flat or hierarchical GDS file")
    parser.add_argument("--cell", help="cell to check (default: the top cell)")
    parser.add_argument("--net", default="TOP", help="top-plate net of the active units (default: TOP)")
    args = parser.parse_args(argv)

    try:
        result = dummy_ring(args.gds, cell=args.cell, net=args.net)
    except LayoutCheckError as error:
        print(error, file=sys.stderr)
        return 2

    if result.missing:
        for x, y in result.missing:
            print(f"dummy ring missing at ({x:.3f}, {y:.3f}) um")
        return 1
    print(f"dummy ring whole: {len(result.active)} active units, {len(result.ring)} ring units")
    return 0


if __name__ == "__main__":
    sys.exit(main())
