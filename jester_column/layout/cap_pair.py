import json
from pathlib import Path

from .magic import Canvas

# DRAWING RULES (um)
GAP = 2.1           # capm to capm; a neighbour's 0.7 um tab then stays 1.4 um off (rule 1.34)
PLATE = 0.14        # met3 around capm
TAB = 0.7           # met3 tab beyond capm for a via
CUT = 0.5           # via2 and via3 contact squares as Magic paints them
VIA4 = 1.2          # via4 contact square
CC_INSET = 0.5      # mimcc inside capm
M4_INSET = 0.3      # met4 plate inside capm
STRIP = 2.6         # depth of a dummy's tie strip into its capm
TRUNK = 1.0         # width of the top-plate trunk
TRIM_PITCH = 2.6    # a neighbour's middle-node plate then stays 1.46 um off the MIM
PAIR_GAP = 0.9      # capm to capm inside a series pair, over its shared bottom plate
ROWS, COLUMNS = 11, 3
PORTS = ["TOP", "C1", "C2", "T0", "T1", "T2", "VSS"]


def roles(rows=ROWS):
    """Role of each slot of the centre column; the outer columns and end rows are dummies."""
    half = (rows - 2) // 2
    return ["D"] + ["C1"] * half + ["C2"] + ["C1"] * half + ["D"]


def trim_order(bits):
    """Bit of each series pair along the trim row: bit k has 2**k pairs, placed symmetrically."""
    order = []
    for place in range(1, 2 ** bits):
        zeros = (place & -place).bit_length() - 1
        order.append(bits - 1 - zeros)
    return order


def draw(sizing):
    sizes = sizing["cap_pair"]["sizes"]
    side = sizes["unit_side_um"]["value"]
    c2_length = sizes["c2_fixed_length_um"]["value"]
    trim = sizes["trim_unit_side_um"]["value"]
    pitch = side + GAP
    canvas = Canvas("cap_pair", "jester_column/layout/cap_pair.py")
    centre = pitch
    column_roles = roles()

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
            canvas.rect("mimcc", edge - sign * CC_INSET, bottom + CC_INSET, edge - sign * 1.0, top - CC_INSET)
            canvas.rect("metal4", edge + sign * TAB, bottom + M4_INSET, edge - sign * STRIP, top - M4_INSET)
            canvas.rect("metal3", edge, cy - CUT, edge + sign * (TAB + 0.05), cy + CUT)
            canvas.rect("via3", edge + sign * 0.2, cy - CUT / 2, edge + sign * TAB, cy + CUT / 2)
            canvas.rect("via4", edge - sign * 1.25, cy - VIA4 / 2, edge - sign * (1.25 + VIA4), cy + VIA4 / 2)
        else:
            sign = -1 if outward == "down" else 1
            edge = bottom if outward == "down" else top
            x0, x1 = left + M4_INSET, cx - TRUNK / 2 - 0.4
            canvas.rect("mimcc", left + CC_INSET, edge - sign * CC_INSET, x1 - 0.2, edge - sign * 1.0)
            canvas.rect("metal4", x0, edge + sign * TAB, x1, edge - sign * STRIP)
            canvas.rect("metal3", x0, edge, x1, edge + sign * (TAB + 0.05))
            canvas.rect("via3", left + CC_INSET, edge + sign * 0.2, left + CC_INSET + CUT, edge + sign * TAB)
            canvas.rect("via4", x1 - 0.1 - VIA4, edge - sign * 1.25, x1 - 0.1, edge - sign * (1.25 + VIA4))

    def active(cx, cy, height, tab_side):
        half = side / 2
        unit(cx, cy, side, height)
        top_contact(cx - half, cy - height / 2, cx + half, cy + height / 2, CC_INSET, M4_INSET)
        sign = -1 if tab_side == "left" else 1
        edge = cx + sign * half
        canvas.rect("metal3", edge, cy - CUT, edge + sign * TAB, cy + CUT)
        canvas.rect("via2", edge + sign * 0.15, cy - CUT / 2, edge + sign * (0.15 + CUT), cy + CUT / 2)

    # MAIN ARRAY
    for row in range(ROWS):
        cy = row * pitch
        for column in range(COLUMNS):
            cx = column * pitch
            if column != 1:
                dummy(cx, cy, "left" if column == 0 else "right")
            elif column_roles[row] == "D":
                dummy(cx, cy, "down" if row == 0 else "up")
            elif column_roles[row] == "C1":
                active(cx, cy, side, "left")
            else:
                active(cx, cy, c2_length, "right")

    array_top = (ROWS - 1) * pitch + side / 2 + TAB + 1.0
    c1_rows = [row for row, role in enumerate(column_roles) if role == "C1"]
    c2_row = column_roles.index("C2")
    bus_left = (centre - side / 2 - TAB, centre - side / 2 - 0.1)
    bus_right = (centre + side / 2 + 0.1, centre + side / 2 + TAB)
    canvas.rect("metal2", bus_left[0], c1_rows[0] * pitch - CUT, bus_left[1], array_top)
    canvas.rect("metal2", bus_right[0], c2_row * pitch - CUT, bus_right[1], array_top)

    # TRIM ROW
    # Each trim element is a vertical pair in series: the upper unit's top plate is TOP, the
    # lower unit's is the bit, and both bottom plates share one met3 plate as the middle node.
    upper = -side / 2 - TAB - 0.05 - 1.45 - trim / 2
    lower = upper - trim - PAIR_GAP
    order = trim_order(len(sizing["cap_pair"]["trim_bank"]))
    xs = [centre + (index - (len(order) - 1) / 2) * TRIM_PITCH for index in range(len(order))]
    half = trim / 2
    for cx in xs:
        for cy in (upper, lower):
            canvas.rect("mimcap", cx - half, cy - half, cx + half, cy + half)
            top_contact(cx - half, cy - half, cx + half, cy + half, 0.25, 0.1)
        canvas.rect("metal3", cx - half - PLATE, lower - half - PLATE, cx + half + PLATE, upper + half + PLATE)
    canvas.rect("metal4", xs[0] - 0.4, upper - 0.4, xs[-1] + 0.4, upper + 0.4)
    canvas.rect("metal4", centre - TRUNK / 2, upper, centre + TRUNK / 2, (ROWS - 2) * pitch)

    # TRIM WIRING
    # Bits leave the lower units on met4 and are joined by met3 bars kept 1.4 um off the MIM.
    stub = 0.6
    first_bar = lower - half - 1.4 - CUT / 2 - 0.05
    bars = {}
    for bit in sorted(set(order), reverse=True):
        places = [x for x, b in zip(xs, order) if b == bit]
        if len(places) > 1:
            y = first_bar - len(bars) * 1.2
            bars[bit] = y
            canvas.rect("metal3", places[0] - CUT / 2 - 0.05, y - CUT / 2 - 0.05, places[-1] + CUT / 2 + 0.05,
                        y + CUT / 2 + 0.05)
    bottom = min(bars.values(), default=first_bar) - 1.5
    ports = {}
    for cx, bit in zip(xs, order):
        port = bit not in ports
        end = bottom if port or bit not in bars else bars[bit] - CUT / 2
        canvas.rect("metal4", cx - stub / 2, end, cx + stub / 2, lower)
        if bit in bars:
            canvas.rect("via3", cx - CUT / 2, bars[bit] - CUT / 2, cx + CUT / 2, bars[bit] + CUT / 2)
        if port:
            ports[bit] = cx

    # SHIELD AND PORTS
    x0, y0, x1, y1 = canvas.bounds()
    canvas.rect("metal5", x0, bottom, x1, y1)
    canvas.port("TOP", 1, "metal4", centre - 0.2, upper + 1.0, centre + 0.2, upper + 1.4)
    canvas.port("C1", 2, "metal2", bus_left[0], array_top - 0.5, bus_left[1], array_top)
    canvas.port("C2", 3, "metal2", bus_right[0], array_top - 0.5, bus_right[1], array_top)
    for bit, cx in sorted(ports.items()):
        canvas.port(f"T{bit}", 4 + bit, "metal4", cx - stub / 2, bottom, cx + stub / 2, bottom + 0.5)
    canvas.port("VSS", 7, "metal5", x0, y1 - 1.0, x1, y1)
    return canvas


def write(sizing_path="design/sizing.json", out="layout/cap_pair.tcl"):
    sizing = json.loads(Path(sizing_path).read_text())
    text = draw(sizing).tcl()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return out
