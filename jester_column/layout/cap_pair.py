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
TRIM_PITCH = 3.4
ROWS, COLUMNS = 11, 3
PORTS = ["TOP", "C1", "C2", "T0", "T1", "T2", "VSS"]


def roles(rows=ROWS):
    """Role of each slot of the centre column; the outer columns and end rows are dummies."""
    half = (rows - 2) // 2
    return ["D"] + ["C1"] * half + ["C2"] + ["C1"] * half + ["D"]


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

    # TRIM ROWS
    row_a = -side / 2 - TAB - 1.4 - PLATE - trim / 2 - 0.2
    row_b = row_a - TRIM_PITCH
    bar_y = row_b - trim / 2 - TAB - 1.0
    bottom = bar_y - 1.5

    def trim_unit(cx, cy):
        unit(cx, cy, trim, trim)
        top_contact(cx - trim / 2, cy - trim / 2, cx + trim / 2, cy + trim / 2, 0.25, 0.1)

    def trim_tab(cx, cy):
        canvas.rect("metal3", cx - CUT / 2 - 0.05, cy - trim / 2 - TAB - 0.05, cx + CUT / 2 + 0.05, cy)
        canvas.rect("via2", cx - CUT / 2, cy - trim / 2 - TAB, cx + CUT / 2, cy - trim / 2 - TAB + CUT)

    row_a_x = [centre - TRIM_PITCH, centre, centre + TRIM_PITCH]
    for cx in row_a_x:
        trim_unit(cx, row_a)
        trim_tab(cx, row_a)
    canvas.rect("metal4", row_a_x[0] - 0.4, row_a - 0.4, row_a_x[-1] + 0.4, row_a + 0.4)
    canvas.rect("metal4", centre - TRUNK / 2, row_a, centre + TRUNK / 2, (ROWS - 2) * pitch)

    t0a, t0b = centre - TRIM_PITCH / 2, centre + TRIM_PITCH / 2
    for cx in (t0a, t0b):
        trim_unit(cx, row_b)
    canvas.rect("metal3", t0a, row_b - trim / 2 - PLATE, t0b, row_b + trim / 2 + PLATE)
    canvas.rect("metal4", t0b - 0.3, row_b, t0b + 0.3, row_a)
    canvas.rect("metal4", t0a - 0.3, bottom, t0a + 0.3, row_b)

    # TRIM WIRING
    stub = 0.3
    tab_y = row_a - trim / 2 - TAB
    canvas.rect("metal2", centre - stub / 2, bottom, centre + stub / 2, tab_y + CUT)
    for cx in (row_a_x[0], row_a_x[-1]):
        canvas.rect("metal2", cx - stub / 2, bar_y - 0.25, cx + stub / 2, tab_y + CUT)
        canvas.rect("via1", cx - 0.25, bar_y - 0.25, cx + 0.25, bar_y + 0.25)
    canvas.rect("metal1", row_a_x[0] - 0.25, bar_y - 0.25, row_a_x[-1] + 0.25, bar_y + 0.25)
    canvas.rect("metal2", row_a_x[0] - stub / 2, bottom, row_a_x[0] + stub / 2, bar_y)

    # SHIELD AND PORTS
    x0, y0, x1, y1 = canvas.bounds()
    canvas.rect("metal5", x0, bottom, x1, y1)
    canvas.port("TOP", 1, "metal4", centre - 0.2, row_a + 1.0, centre + 0.2, row_a + 1.4)
    canvas.port("C1", 2, "metal2", bus_left[0], array_top - 0.5, bus_left[1], array_top)
    canvas.port("C2", 3, "metal2", bus_right[0], array_top - 0.5, bus_right[1], array_top)
    canvas.port("T0", 4, "metal4", t0a - 0.3, bottom, t0a + 0.3, bottom + 0.5)
    canvas.port("T1", 5, "metal2", centre - stub / 2, bottom, centre + stub / 2, bottom + 0.5)
    canvas.port("T2", 6, "metal2", row_a_x[0] - stub / 2, bottom, row_a_x[0] + stub / 2, bottom + 0.5)
    canvas.port("VSS", 7, "metal5", x0, y1 - 1.0, x1, y1)
    return canvas


def write(sizing_path="design/sizing.json", out="layout/cap_pair.tcl"):
    sizing = json.loads(Path(sizing_path).read_text())
    text = draw(sizing).tcl()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return out
