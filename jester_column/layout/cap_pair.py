import dataclasses
import json
from pathlib import Path

from .magic import Canvas

# DRAWING RULES (um)
GAP = 2.1             # capm to capm; free, so a neighbour's tab stays 1.4 off the MIM (capm.11, 1.34)
PLATE = 0.14          # met3 around capm; rule minimum (capm.3)
TAB = 0.7             # met3 tab beyond capm for a via; free
CUT = 0.5             # via2 and via3 squares as Magic paints them; free (via3.1 + 2 via3.4, 0.32)
VIA4 = 1.2            # via4 square; free (via4.1 + 2 via4.4, 1.18)
CC_INSET = 0.5        # mimcc inside capm; free (capm.4 - via3.4, 0.08)
M4_INSET = 0.3        # met4 plate inside capm; free
STRIP = 2.6           # depth of a dummy's tie strip into its capm; free
CC_DEPTH = 1.0        # capm edge to the inner side of a dummy's mimcc strip; free
CC_END = 0.2          # mimcc short of the end of a dummy's met4 strip; free
VIA3_SPACE = 0.2      # capm edge to a tab's via3; free (capm.5 - via3.4, 0.08)
VIA3_OVERLAP = 0.05   # met3 past a via3 square; free (via3.5 - via3.4, 0.03 one way)
VIA2_SPACE = 0.15     # capm edge to a tab's via2; free (capm.8 - via2.4, 0.1)
VIA4_DEPTH = 1.25     # capm edge to a dummy's via4, clear of the mimcc strip; free
VIA4_END = 0.1        # via4 short of the end of a dummy's met4 strip; free
TRUNK = 1.0           # width of the top-plate trunk; free
TRUNK_SPACE = 0.4     # an end dummy's met4 strip to the trunk; free (met4.2, 0.3)
BUS_SPACE = 0.1       # capm edge to the inner side of a met2 bus; free
BUS_END = 1.0         # met2 buses past the top dummies' tabs; free
TRIM_PITCH = 2.6      # free, so a neighbour's middle-node plate stays 1.46 off the MIM (capm.11, 1.34)
PAIR_GAP = 0.9        # capm to capm inside a series pair, over its shared bottom plate; free (capm.2a, 0.84)
TRIM_SPACE = 1.45     # a bottom dummy's met3 tab to a trim unit's capm; free (capm.11, 1.34)
TRIM_CC_INSET = 0.25  # mimcc inside a trim unit's capm; free (capm.4 - via3.4, 0.08)
TRIM_M4_INSET = 0.1   # met4 inside a trim unit's capm; free
TOP_BAR = 0.8         # width of the met4 bar over the upper trim units; free
STUB = 0.6            # width of a bit's met4 stub; free (met4.1, 0.3)
BAR_SPACE = 1.4       # trim capm to a bit's met3 bar; free (capm.11, 1.34)
BAR_PITCH = 1.2       # bit bars one below the other; free (met3.2, 0.3 apart)
STUB_TAIL = 1.5       # stubs past the lowest bar, where the bit ports sit; free
LABEL = 0.5           # depth of a port label on its bus or stub; free
TOP_LABEL = 0.4       # side of the TOP label on the trunk; free
TOP_LABEL_RISE = 1.0  # trim bar centre to the TOP label; free
VSS_LABEL = 1.0       # depth of the VSS label along the shield's top edge; free
COLUMNS = 3


@dataclasses.dataclass(frozen=True)
class Plan:
    """What the generators draw, read from the sizing."""
    side: float
    c2_length: float
    trim: float
    roles: tuple
    trim_bits: int

    @property
    def ports(self):
        return ports(self.trim_bits)


def column_roles(c1_units, c2_units):
    """Role of each slot of the centre column: C1 split evenly about one C2, a dummy at each end."""
    if type(c2_units) is not int or c2_units != 1:
        raise ValueError(f"cap_pair.c2_units: {c2_units!r} cannot be drawn; the array draws one C2 unit "
                         "at its centre")
    if type(c1_units) is not int or c1_units < 2 or c1_units % 2:
        raise ValueError(f"cap_pair.c1_units: {c1_units!r} cannot be drawn; the array draws an even number "
                         "of C1 units, at least 2, split evenly about one C2")
    half = ["C1"] * (c1_units // 2)
    return ("D", *half, "C2", *half, "D")


def ports(trim_bits):
    return ["TOP", "C1", "C2", *(f"T{bit}" for bit in range(trim_bits)), "VSS"]


def trim_order(bits):
    """Bit of each series pair along the trim row: bit k has 2**k pairs, placed symmetrically."""
    order = []
    for place in range(1, 2 ** bits):
        zeros = (place & -place).bit_length() - 1
        order.append(bits - 1 - zeros)
    return order


def plan(sizing):
    pair = sizing["cap_pair"]
    sizes = pair["sizes"]

    def value(name):
        if name not in sizes:
            raise ValueError(f"cap_pair.sizes.{name}: missing from the sizing")
        return sizes[name]["value"]

    bank = pair["trim_bank"]
    expected = [{"bit": bit, "pairs": 2 ** bit} for bit in range(len(bank))]
    if not bank or [{"bit": bit["bit"], "pairs": bit["pairs"]} for bit in bank] != expected:
        raise ValueError(f"cap_pair.trim_bank: {bank!r} cannot be drawn; the trim row draws bits 0 up, "
                         "bit k as 2**k series pairs")
    return Plan(side=value("unit_side_um"), c2_length=value("c2_fixed_length_um"),
                trim=value("trim_unit_side_um"), roles=column_roles(value("c1_units"), value("c2_units")),
                trim_bits=len(bank))


def draw(sizing):
    drawing = plan(sizing)
    side, c2_length, trim = drawing.side, drawing.c2_length, drawing.trim
    rows = len(drawing.roles)
    pitch = side + GAP
    canvas = Canvas("cap_pair", "jester_column/layout/cap_pair.py")
    centre = pitch

    def unit(cx, cy, width, height):
        canvas.rect("mimcap", cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)
        canvas.rect("metal3", cx - width / 2 - PLATE, cy - height / 2 - PLATE,
                    cx + width / 2 + PLATE, cy + height / 2 + PLATE)

    def top_contact(x0, y0, x1, y1, inset_cc, inset_m4):
        canvas.rect("mimcc", x0 + inset_cc, y0 + inset_cc, x1 - inset_cc, y1 - inset_cc)
        canvas.rect("metal4", x0 + inset_m4, y0 + inset_m4, x1 - inset_m4, y1 - inset_m4)

    def dummy(cx, cy, outward):
        # The tie strip holds the top-plate contact near the edge and the via4 deeper in,
        # apart, because Magic replaces mimcc where via4 is painted over it.
        half = side / 2
        left, right, bottom, top = cx - half, cx + half, cy - half, cy + half
        unit(cx, cy, side, side)
        if outward in ("left", "right"):
            sign = -1 if outward == "left" else 1
            edge = left if outward == "left" else right
            canvas.rect("mimcc", edge - sign * CC_INSET, bottom + CC_INSET, edge - sign * CC_DEPTH, top - CC_INSET)
            canvas.rect("metal4", edge + sign * TAB, bottom + M4_INSET, edge - sign * STRIP, top - M4_INSET)
            canvas.rect("metal3", edge, cy - CUT, edge + sign * (TAB + VIA3_OVERLAP), cy + CUT)
            canvas.rect("via3", edge + sign * VIA3_SPACE, cy - CUT / 2, edge + sign * TAB, cy + CUT / 2)
            canvas.rect("via4", edge - sign * VIA4_DEPTH, cy - VIA4 / 2, edge - sign * (VIA4_DEPTH + VIA4),
                        cy + VIA4 / 2)
        else:
            sign = -1 if outward == "down" else 1
            edge = bottom if outward == "down" else top
            x0, x1 = left + M4_INSET, cx - TRUNK / 2 - TRUNK_SPACE
            canvas.rect("mimcc", left + CC_INSET, edge - sign * CC_INSET, x1 - CC_END, edge - sign * CC_DEPTH)
            canvas.rect("metal4", x0, edge + sign * TAB, x1, edge - sign * STRIP)
            canvas.rect("metal3", x0, edge, x1, edge + sign * (TAB + VIA3_OVERLAP))
            canvas.rect("via3", left + CC_INSET, edge + sign * VIA3_SPACE, left + CC_INSET + CUT, edge + sign * TAB)
            canvas.rect("via4", x1 - VIA4_END - VIA4, edge - sign * VIA4_DEPTH, x1 - VIA4_END,
                        edge - sign * (VIA4_DEPTH + VIA4))

    def active(cx, cy, height, tab_side):
        half = side / 2
        unit(cx, cy, side, height)
        top_contact(cx - half, cy - height / 2, cx + half, cy + height / 2, CC_INSET, M4_INSET)
        sign = -1 if tab_side == "left" else 1
        edge = cx + sign * half
        canvas.rect("metal3", edge, cy - CUT, edge + sign * TAB, cy + CUT)
        canvas.rect("via2", edge + sign * VIA2_SPACE, cy - CUT / 2, edge + sign * (VIA2_SPACE + CUT), cy + CUT / 2)

    # MAIN ARRAY
    for row, role in enumerate(drawing.roles):
        cy = row * pitch
        for column in range(COLUMNS):
            cx = column * pitch
            if column != 1:
                dummy(cx, cy, "left" if column == 0 else "right")
            elif role == "D":
                dummy(cx, cy, "down" if row == 0 else "up")
            elif role == "C1":
                active(cx, cy, side, "left")
            else:
                active(cx, cy, c2_length, "right")

    array_top = (rows - 1) * pitch + side / 2 + TAB + BUS_END
    c1_rows = [row for row, role in enumerate(drawing.roles) if role == "C1"]
    c2_row = drawing.roles.index("C2")
    bus_left = (centre - side / 2 - TAB, centre - side / 2 - BUS_SPACE)
    bus_right = (centre + side / 2 + BUS_SPACE, centre + side / 2 + TAB)
    canvas.rect("metal2", bus_left[0], c1_rows[0] * pitch - CUT, bus_left[1], array_top)
    canvas.rect("metal2", bus_right[0], c2_row * pitch - CUT, bus_right[1], array_top)

    # TRIM ROW
    # Each trim element is a vertical pair in series: the upper unit's top plate is TOP, the
    # lower unit's is the bit, and both bottom plates share one met3 plate as the middle node.
    upper = -side / 2 - TAB - VIA3_OVERLAP - TRIM_SPACE - trim / 2
    lower = upper - trim - PAIR_GAP
    order = trim_order(drawing.trim_bits)
    xs = [centre + (index - (len(order) - 1) / 2) * TRIM_PITCH for index in range(len(order))]
    half = trim / 2
    for cx in xs:
        for cy in (upper, lower):
            canvas.rect("mimcap", cx - half, cy - half, cx + half, cy + half)
            top_contact(cx - half, cy - half, cx + half, cy + half, TRIM_CC_INSET, TRIM_M4_INSET)
        canvas.rect("metal3", cx - half - PLATE, lower - half - PLATE, cx + half + PLATE, upper + half + PLATE)
    canvas.rect("metal4", xs[0] - TOP_BAR / 2, upper - TOP_BAR / 2, xs[-1] + TOP_BAR / 2, upper + TOP_BAR / 2)
    canvas.rect("metal4", centre - TRUNK / 2, upper, centre + TRUNK / 2, (rows - 2) * pitch)

    # TRIM WIRING
    # Bits leave the lower units on met4 and are joined by met3 bars kept off the MIM.
    first_bar = lower - half - BAR_SPACE - CUT / 2 - VIA3_OVERLAP
    bars = {}
    for bit in sorted(set(order), reverse=True):
        places = [x for x, b in zip(xs, order) if b == bit]
        if len(places) > 1:
            y = first_bar - len(bars) * BAR_PITCH
            bars[bit] = y
            canvas.rect("metal3", places[0] - CUT / 2 - VIA3_OVERLAP, y - CUT / 2 - VIA3_OVERLAP,
                        places[-1] + CUT / 2 + VIA3_OVERLAP, y + CUT / 2 + VIA3_OVERLAP)
    bottom = min(bars.values(), default=first_bar) - STUB_TAIL
    bit_ports = {}
    for cx, bit in zip(xs, order):
        port = bit not in bit_ports
        end = bottom if port or bit not in bars else bars[bit] - CUT / 2
        canvas.rect("metal4", cx - STUB / 2, end, cx + STUB / 2, lower)
        if bit in bars:
            canvas.rect("via3", cx - CUT / 2, bars[bit] - CUT / 2, cx + CUT / 2, bars[bit] + CUT / 2)
        if port:
            bit_ports[bit] = cx

    # SHIELD AND PORTS
    # Port numbers follow the subcircuit's port order, so Magic's and the netlist's agree.
    number = {name: index for index, name in enumerate(drawing.ports, start=1)}
    x0, y0, x1, y1 = canvas.bounds()
    canvas.rect("metal5", x0, bottom, x1, y1)
    canvas.port("TOP", number["TOP"], "metal4", centre - TOP_LABEL / 2, upper + TOP_LABEL_RISE,
                centre + TOP_LABEL / 2, upper + TOP_LABEL_RISE + TOP_LABEL)
    canvas.port("C1", number["C1"], "metal2", bus_left[0], array_top - LABEL, bus_left[1], array_top)
    canvas.port("C2", number["C2"], "metal2", bus_right[0], array_top - LABEL, bus_right[1], array_top)
    for bit, cx in sorted(bit_ports.items()):
        canvas.port(f"T{bit}", number[f"T{bit}"], "metal4", cx - STUB / 2, bottom, cx + STUB / 2, bottom + LABEL)
    canvas.port("VSS", number["VSS"], "metal5", x0, y1 - VSS_LABEL, x1, y1)
    return canvas


def write(sizing_path="design/sizing.json", out="layout/cap_pair.tcl"):
    sizing = json.loads(Path(sizing_path).read_text())
    text = draw(sizing).tcl()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return out
