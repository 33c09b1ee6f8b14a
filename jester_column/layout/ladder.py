import dataclasses
import json
from pathlib import Path

from .magic import Canvas

# DRAWING RULES (um)
HEAD = 2.16           # xpc past each end of the body; rule minimum (licon.1c + li.5)
BODY_DELTA = 0.16     # the body is drawn this much shorter than l; Magic's extraction adds it back
LEG_GAP = 0.48        # xpc to xpc between neighbouring legs; free, the kit generator's spacing (poly.2, 0.21)
ROW_GAP = 0.52        # xpc to xpc between rows, head to head; free, the kit generator's end spacing
CUT_SIDE = 0.08       # xpc edge to viali along the leg's sides; as the kit generator draws it
CUT_INNER = 0.085     # body edge to viali; as the kit generator draws it
CUT_OUTER = 0.09      # head end to viali; as the kit generator draws it
METAL_SIDE = 0.02     # xpc edge to metal1 along the leg's sides; as the kit generator draws it
METAL_INNER = 0.055   # body edge to metal1 over a head; as the kit generator draws it
METAL_OUTER = 0.06    # head end to metal1; as the kit generator draws it
RING_SPACE = 0.48     # xpc to the substrate ring's diffusion; rule minimum (poly.9)
TAP = 0.17            # width of the ring's psubdiffcont and viali; rule minimum (licon.1)
TAP_END = 0.3         # ring corner to the end of its contact; free (licon.7, 0.12 past the contact)
RING_METAL = 0.6      # width of the ring's locali and metal1, centred on the tap; free (m1.1, 0.14)
VIA1 = 0.4            # via1 square of a row link; free (via1.1 + 2 via1.4, 0.26)
LINK = 0.6            # met2 row link width; free (m2.1, 0.14)
LABEL = 0.3           # side of a port label; free
ROW_UNITS = 4         # unit widths in a row of the array; free, keeps the block about as tall as wide


class LadderLayoutError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Plan:
    width: float
    length: float
    legs: int
    units: int

    @property
    def body(self):
        return round(self.length - BODY_DELTA, 6)

    @property
    def pitch_x(self):
        return pitch(self.width, self.length)[0]

    @property
    def pitch_y(self):
        return pitch(self.width, self.length)[1]

    @property
    def ports(self):
        return ports(self.units)


def pitch(width, length):
    """Horizontal and vertical pitch of one leg in the array, um."""
    return width + LEG_GAP, 2 * HEAD + length - BODY_DELTA + ROW_GAP


def ports(units):
    return ["VREF", "VSS", *(f"T{tap}" for tap in range(units))]


def elements(units):
    """Series elements from VSS up: a half unit, units - 1 units and a half unit, as (name, unit widths)."""
    return [("H0", 2), *((f"U{index}", 1) for index in range(1, units)), ("H1", 2)]


def plan(sizing):
    if "ladder" not in sizing:
        raise LadderLayoutError("ladder: missing from the sizing")
    sizes = sizing["ladder"]["sizes"]

    def value(name):
        if name not in sizes:
            raise LadderLayoutError(f"ladder.sizes.{name}: missing from the sizing")
        return sizes[name]["value"]

    legs, units = value("legs_per_unit"), value("units")
    if type(legs) is not int or legs < 1:
        raise LadderLayoutError(f"ladder.legs_per_unit: {legs!r} cannot be drawn; a unit is a whole number of legs")
    if type(units) is not int or units < 2 or units & (units - 1):
        raise LadderLayoutError(f"ladder.units: {units!r} cannot be drawn; the ladder is a power of two units")
    width, length = value("leg_width_um"), value("leg_length_um")
    if not length > BODY_DELTA:
        raise LadderLayoutError(f"ladder.leg_length_um: {length!r} leaves no body to draw")
    return Plan(width=width, length=length, legs=legs, units=units)


@dataclasses.dataclass(frozen=True)
class Placed:
    name: str
    row: int
    slots: tuple      # active slot columns, left to right
    entry: str        # "bottom" or "top", the side nearer VSS along the string
    exit: str


def placement(units, legs, row_units=ROW_UNITS):
    """Each element's row and slots along a serpentine, and the row width in legs."""
    columns = row_units * legs
    placed = []
    row, position, entry = 0, 0, "bottom"
    for name, widths in elements(units):
        width = widths * legs
        if position == columns:
            row, position, entry = row + 1, 0, "bottom"
        if position + width > columns:
            raise LadderLayoutError(f"{name} does not fit the rest of row {row}; a row of {row_units} units "
                                    "would need dummies inside the string")
        start = position if row % 2 == 0 else columns - position - width
        exit = "top" if entry == "bottom" else "bottom"
        placed.append(Placed(name, row, tuple(range(start, start + width)), entry, exit))
        position += width
        entry = exit
    return placed, columns


def draw(sizing):
    drawing = plan(sizing)
    w, body = drawing.width, drawing.body
    px, py = drawing.pitch_x, drawing.pitch_y
    placed, columns = placement(drawing.units, drawing.legs)
    rows = placed[-1].row + 1
    canvas = Canvas("ladder", "jester_column/layout/ladder.py")

    # Slot (i, j): i = -1 and columns are the side dummies, j = -1 and rows the dummy rows.
    def centre(i):
        return (i + 1) * px

    def bottom(j):
        return (j + 1) * py

    def head_metal(i, j, side):
        x = centre(i)
        y = bottom(j)
        if side == "bottom":
            return x - w / 2 + METAL_SIDE, y + METAL_OUTER, x + w / 2 - METAL_SIDE, y + HEAD - METAL_INNER
        top = y + HEAD + body
        return x - w / 2 + METAL_SIDE, top + METAL_INNER, x + w / 2 - METAL_SIDE, top + HEAD - METAL_OUTER

    def strap(first, last, j, side, net):
        x0, y0, _, y1 = head_metal(first, j, side)
        x1 = head_metal(last, j, side)[2]
        canvas.rect("metal1", x0, y0, x1, y1, net=net)
        return x0, y0, x1, y1

    # LEGS
    owner = {}
    for element in placed:
        for slot in element.slots:
            owner[slot, element.row] = element.name
    for j in range(-1, rows + 1):
        for i in range(-1, columns + 1):
            name = owner.get((i, j), "dummy")
            x, y = centre(i), bottom(j)
            canvas.rect("xpc", x - w / 2, y, x + w / 2, y + HEAD, net=f"{name}.r0")
            canvas.rect("xres", x - w / 2, y + HEAD, x + w / 2, y + HEAD + body, net=name)
            canvas.rect("xpc", x - w / 2, y + HEAD + body, x + w / 2, y + 2 * HEAD + body, net=f"{name}.r1")
            canvas.rect("viali", x - w / 2 + CUT_SIDE, y + CUT_OUTER, x + w / 2 - CUT_SIDE, y + HEAD - CUT_INNER,
                        net=f"{name}.r0")
            canvas.rect("viali", x - w / 2 + CUT_SIDE, y + HEAD + body + CUT_INNER, x + w / 2 - CUT_SIDE,
                        y + 2 * HEAD + body - CUT_OUTER, net=f"{name}.r1")

    # SUBSTRATE RING
    x_low = centre(-1) - w / 2 - RING_SPACE - TAP / 2
    x_high = centre(columns) + w / 2 + RING_SPACE + TAP / 2
    y_low = bottom(-1) - RING_SPACE - TAP / 2
    y_high = bottom(rows) + 2 * HEAD + body + RING_SPACE + TAP / 2
    # The contact stops short of each corner, since the tap must run on past it (licon.7).
    for layer, half, end in (("psubdiff", TAP / 2, 0), ("psubdiffcont", TAP / 2, TAP_END), ("viali", TAP / 2, 0),
                             ("locali", RING_METAL / 2, 0), ("metal1", RING_METAL / 2, 0)):
        canvas.rect(layer, x_low - half + end, y_low - half, x_high + half - end, y_low + half, net="VSS")
        canvas.rect(layer, x_low - half + end, y_high - half, x_high + half - end, y_high + half, net="VSS")
        canvas.rect(layer, x_low - half, y_low - half + end, x_low + half, y_high + half - end, net="VSS")
        canvas.rect(layer, x_high - half, y_low - half + end, x_high + half, y_high + half - end, net="VSS")

    # DUMMY TIES
    # Dummy rows run strap to strap across the whole width into the ring; side dummies reach it alone.
    for j in (-1, rows):
        for side in ("bottom", "top"):
            _, y0, _, y1 = head_metal(-1, j, side)
            canvas.rect("metal1", x_low, y0, x_high, y1, net="VSS")
    for j in range(rows):
        for side in ("bottom", "top"):
            _, y0, x1, y1 = head_metal(-1, j, side)
            canvas.rect("metal1", x_low, y0, x1, y1, net="VSS")
            x0, y0, _, y1 = head_metal(columns, j, side)
            canvas.rect("metal1", x0, y0, x_high, y1, net="VSS")
    last = placed[-1]
    fill = [i for i in range(columns) if (i, last.row) not in owner]
    for side in ("bottom", "top"):
        if fill and fill[-1] == columns - 1:
            strap(fill[0], columns, last.row, side, "VSS")
        elif fill:
            strap(-1, fill[-1], last.row, side, "VSS")

    # STRING
    nets = ["VSS", *(f"T{tap}" for tap in range(drawing.units)), "VREF"]
    labels = {}
    for index, element in enumerate(placed):
        below, above = nets[index], nets[index + 1]
        entry = strap(element.slots[0], element.slots[-1], element.row, element.entry, below)
        exit = strap(element.slots[0], element.slots[-1], element.row, element.exit, above)
        labels[above] = exit
        if index == 0:
            # The first half unit's lower end lands on the bottom dummy row's VSS strap.
            dummy_strap = head_metal(element.slots[0], -1, "top")
            canvas.rect("metal1", entry[0], dummy_strap[1], entry[2], entry[3], net="VSS")
            continue
        previous = placed[index - 1]
        if previous.row == element.row:
            # Neighbours in a row share the node between them on one strap.
            ends = [head_metal(slot, element.row, element.entry) for slot in (*previous.slots, *element.slots)]
            canvas.rect("metal1", min(end[0] for end in ends), entry[1], max(end[2] for end in ends), entry[3],
                        net=below)
            continue
        shared = sorted(set(previous.slots) & set(element.slots))
        if not shared:
            raise LadderLayoutError(f"{previous.name} and {element.name} meet at no common column")
        x0 = head_metal(shared[0], element.row, "bottom")[0]
        x1 = head_metal(shared[-1], element.row, "bottom")[2]
        if previous.exit == "top":
            _, y0, _, _ = head_metal(shared[0], previous.row, "top")
            canvas.rect("metal1", x0, y0, x1, entry[3], net=below)
        else:
            # A row that ends on its lower heads climbs to the next row on met2 over its own legs.
            low = head_metal(shared[-1], previous.row, "bottom")
            high = head_metal(shared[-1], element.row, "bottom")
            cx = (high[0] + high[2]) / 2
            low_y, high_y = (low[1] + low[3]) / 2, (high[1] + high[3]) / 2
            canvas.rect("metal2", cx - LINK / 2, low_y - LINK / 2, cx + LINK / 2, high_y + LINK / 2, net=below)
            for y in (low_y, high_y):
                canvas.rect("via1", cx - VIA1 / 2, y - VIA1 / 2, cx + VIA1 / 2, y + VIA1 / 2, net=below)

    # PORTS
    # Port numbers follow the subcircuit's port order, so Magic's and the netlist's agree.
    number = {name: index for index, name in enumerate(drawing.ports, start=1)}
    for name in drawing.ports:
        if name == "VSS":
            x0, y0 = (x_low + x_high) / 2, y_low - RING_METAL / 2
            canvas.port(name, number[name], "metal1", x0, y0, x0 + LABEL, y0 + LABEL)
            continue
        x0, y0, x1, y1 = labels[name]
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        canvas.port(name, number[name], "metal1", cx - LABEL / 2, cy - LABEL / 2, cx + LABEL / 2, cy + LABEL / 2)
    return canvas


def write(sizing_path="design/sizing.json", out="layout/ladder.tcl"):
    sizing = json.loads(Path(sizing_path).read_text())
    text = draw(sizing).tcl()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return out
