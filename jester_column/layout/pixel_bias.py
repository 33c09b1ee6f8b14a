import dataclasses
import json
import math
from pathlib import Path

from ..schematic import pixel_bias as circuit
from .comparator import (FINGER_MIN, HVI_OVER, LENGTH_MIN, REACH, STRAP_GAP, WIDTH_MAX, Painter, positions, span,
                         tap_strip)
from .magic import GRID, Canvas
from .tap_mux import (CONTACT_END, ENDCAP, LABEL, M3_LINE, MARGIN, PTAP, RAIL, STRAP, TAP_SPACE_N, VIA1_PAD, VIA2_PAD,
                      _grid)

# DRAWING RULES (um)
LINE_X = MARGIN + VIA2_PAD / 2   # cell edge to the centre of LINE's met3; free, MARGIN to its via2 pad
LINE_CLEAR = 0.5       # LINE's via pads to the first diffusion; free
BIAS = VIA1_PAD        # width of VBN's met2 line, as wide as the pads on it; free (met2.1, 0.14)
TOP_CLEAR = 0.4        # VBN's line centre to the top edge of a one-row cell; free (half the line + met2.2 0.14)
SPINE = RAIL           # width of the met1 joining the two VSS rails of a two-row cell; free (met1.1, 0.14)
SPINE_GAP = 0.3        # VBN's contact pads to the spine; free (met1.2, 0.14)
ROWS_MAX = 2           # rows either side of the shared gate strap, at most one each


class DrawError(ValueError):
    pass


@dataclasses.dataclass
class Half:
    """One row of fingers on one side of the gate strap, d measured out from the strap's centre."""
    side: int          # -1 below the strap, +1 above
    count: int
    width: float       # of one finger, on the grid
    length: float

    @property
    def d0(self):
        return STRAP / 2 + STRAP_GAP

    @property
    def d1(self):
        return self.d0 + self.width

    @property
    def d_track(self):
        # Floored onto the grid, as the licons along the column are, so a lone licon sits under the mcon.
        return _grid(math.floor(round((self.d0 + self.width / 2) / GRID, 6)) * GRID)

    @property
    def d_tap(self):
        return self.d1 + TAP_SPACE_N + PTAP / 2

    @property
    def edge(self):
        # Out to the tap strip's hvi, past its rail, so that no thick-oxide layer leaves the cell.
        return self.d_tap + PTAP / 2 + HVI_OVER

    def nets(self):
        """Source, drain, source... so every drain inside the row is shared by two fingers."""
        return ["VSS" if index % 2 == 0 else "LINE" for index in range(self.count + 1)]


def check(plan):
    if plan.length < LENGTH_MIN - 1e-9:
        raise DrawError(f"pixel_bias: sink_length_um = {plan.length} um is below the thick-oxide gate length "
                        f"of {LENGTH_MIN} um")
    if plan.finger_width < FINGER_MIN - 1e-9:
        raise DrawError(f"pixel_bias: a finger of {plan.width} um over {plan.fingers} is {plan.finger_width} um, "
                        f"below the thick-oxide gate width of {FINGER_MIN} um")


def x_row():
    return _grid(LINE_X + VIA2_PAD / 2 + LINE_CLEAR)


def cell_width(counts, length):
    """Width of a cell whose rows hold counts fingers: LINE, the rows, VBN's contact, and the spine
    where there are two rows."""
    x_contact = x_row() + span(max(counts), length) + REACH
    right = x_contact + VIA2_PAD / 2
    if len(counts) > 1:
        right += SPINE_GAP + SPINE
    return _grid(right + MARGIN)


def split(plan):
    """Finger counts of the rows: one row where it fits across the column, else two, the lower row
    taking the odd finger."""
    for rows in range(1, ROWS_MAX + 1):
        if rows > plan.fingers:
            break
        low = math.ceil(plan.fingers / rows)
        counts = [low, plan.fingers - low][:rows]
        if cell_width(counts, _grid(plan.length)) <= WIDTH_MAX + 1e-9:
            return counts
    raise DrawError(f"pixel_bias: {plan.fingers} fingers of {plan.length} um do not fit the {WIDTH_MAX} um column "
                    f"in {ROWS_MAX} rows")


def draw_half(canvas, half, axis, x0, width):
    paint = Painter(canvas, axis, half.side)
    contacts, gates = positions(x0, half.count, half.length)

    # FINGERS
    paint.rect("mvndiff", x0, half.d0, x0 + span(half.count, half.length), half.d1)
    for low, high in gates:
        paint.rect("poly", low, 0, high, half.d1 + ENDCAP, "VBN")
    for x, net in zip(contacts, half.nets()):
        reach = half.d_tap if net == "VSS" else half.d_track
        paint.contact_column("n", x, half.d0 + CONTACT_END, half.d1 - CONTACT_END, net, reach, pad=net == "LINE")

    # DRAINS TO LINE
    drains = [x for x, net in zip(contacts, half.nets()) if net == "LINE"]
    paint.track("LINE", half.d_track, LINE_X, max(drains))
    paint.via1(LINE_X, half.d_track, "LINE")
    paint.via2(LINE_X, half.d_track, "LINE")

    # TAP AND RAIL
    tap_strip(paint, "p", MARGIN, width - MARGIN, half.d_tap, "VSS")
    paint.rect("metal1", 0, half.d_tap - RAIL / 2, width, half.d_tap + RAIL / 2, "VSS")
    return gates


def draw(sizing):
    plan = circuit.plan(sizing)
    check(plan)
    counts = split(plan)

    # The length goes onto the grid before the gates are placed, so that every gate rounds alike and
    # the fingers extract as one size.
    length = _grid(plan.length)
    finger = _grid(plan.finger_width)
    halves = [Half(side, count, finger, length) for side, count in zip((-1, 1), counts)]
    width = cell_width(counts, length)
    x0 = x_row()
    x_contact = _grid(x0 + span(max(counts), length) + REACH)
    axis = _grid(halves[0].edge)
    top = _grid(axis + (halves[1].edge if len(halves) > 1 else TOP_CLEAR))
    canvas = Canvas("pixel_bias", "jester_column/layout/pixel_bias.py")

    # ROWS
    spans = []
    for half in halves:
        spans += draw_half(canvas, half, axis, x0, width)

    # GATE STRAP TO VBN
    paint = Painter(canvas, axis)
    paint.rect("poly", min(low for low, _ in spans), -STRAP / 2, x_contact, STRAP / 2, "VBN")
    paint.poly_contact(x_contact, 0, "VBN")
    paint.mcon(x_contact, 0, "VBN")
    paint.via1(x_contact, 0, "VBN")
    paint.rect("metal2", 0, -BIAS / 2, width, BIAS / 2, "VBN")

    # LINE
    canvas.rect("metal3", LINE_X - M3_LINE / 2, 0, LINE_X + M3_LINE / 2, top, "LINE")

    # SPINE
    # The two rails are joined on met1 at the right edge rather than through the substrate, so the
    # extracted VSS is one net whatever the taps' resistance.
    if len(halves) > 1:
        x_spine = width - MARGIN - SPINE / 2
        canvas.rect("metal1", x_spine - SPINE / 2, axis - halves[0].d_tap, x_spine + SPINE / 2,
                    axis + halves[1].d_tap, "VSS")

    # PORTS
    # Port numbers follow the subcircuit's port order, so Magic's and the netlist's agree.
    number = {name: index for index, name in enumerate(plan.ports, start=1)}
    canvas.port("LINE", number["LINE"], "metal3", LINE_X - M3_LINE / 2, 0, LINE_X + M3_LINE / 2, LABEL)
    canvas.port("VBN", number["VBN"], "metal2", 0, axis - BIAS / 2, LABEL, axis + BIAS / 2)
    y_rail = axis - halves[0].d_tap
    canvas.port("VSS", number["VSS"], "metal1", 0, y_rail - RAIL / 2, LABEL, y_rail + RAIL / 2)
    canvas.outline = (0, 0, width, top)
    return canvas


def write(sizing_path="design/sizing.json", out="layout/pixel_bias.tcl"):
    sizing = json.loads(Path(sizing_path).read_text())
    text = draw(sizing).tcl()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return out
