import dataclasses
import json
from pathlib import Path

from ..schematic import level_shifter as circuit
from .comparator import (FINGER_MIN, LENGTH_MIN, STUB, WELL_GAP, WIDTH_MAX, DrawError, Painter, _spots, _up,
                         tap_strip)
from .magic import Canvas
from .tap_mux import (CONTACT, CONTACT_END, CONTACT_GATE, ENDCAP, LABEL, LI, LI_END, M1_LINE, M1_PAD, M2_LINE, MARGIN,
                      POLY_SPACE, PTAP, RAIL, SOURCE, STRAP, TAP, TAP_SPACE_N, TAP_SPACE_P, VIA2_PAD, WELL_ENCLOSURE,
                      _grid)

# DRAWING RULES (um)
GATE_REACH = 0.4      # diffusion end to its own gate's contact; free (REACH 0.32, its li clear of the rows' li, li.3)
PAST = _grid(ENDCAP + POLY_SPACE + STRAP / 2)  # diffusion end to another gate's contact; rule minimum (poly.8 + poly.2)
END_GAP = 0.5         # diffusion to diffusion where two gates end face to face; free (2 poly.8 + poly.2, 0.47)
WELL_SPACE = 2.0      # thick-oxide n-well to n-well at another potential; rule minimum (nwell.8)

# Rows from the bottom, each (devices from left to right, side): side +1 puts the source edge at the
# bottom and the drains on top. XIP and XIN face each other across the VDDL well's edge, as do XN1 and
# XP1, and XON and XOP, so that INB, XB and OUTB join on li between the drain rows.
ROWS = (
    (("XIP",), 1),
    (("XIN", "XN2", "XH"), -1),
    (("XN1", "XON", "XBN"), 1),
    (("XP1", "XOP"), -1),
    (("XP2", "XBP"), 1),
)


# CIRCUIT
def check(plan):
    for name in ("length", "cross_length"):
        if getattr(plan, name) < LENGTH_MIN - 1e-9:
            raise DrawError(f"level_shifter: {name} = {getattr(plan, name)} um is below the thick-oxide gate length "
                            f"of {LENGTH_MIN} um")
    for name in ("input_n_width", "input_p_width", "pull_width", "cross_width", "output_n_width", "output_p_width",
                 "hold_width"):
        if getattr(plan, name) < FINGER_MIN - 1e-9:
            raise DrawError(f"level_shifter: {name} = {getattr(plan, name)} um is below the thick-oxide gate width "
                            f"of {FINGER_MIN} um")


# DRAWING
@dataclasses.dataclass(frozen=True)
class Placed:
    """A device drawn with its width along x. From its source edge at y = edge the source row, the
    gate and the drain row follow outward, upward where side is +1."""
    device: object
    x0: float
    edge: float
    side: int

    @property
    def width(self):
        return _grid(self.device.width)

    @property
    def length(self):
        return _grid(self.device.length)

    @property
    def x1(self):
        return self.x0 + self.width

    @property
    def depth(self):
        return 2 * SOURCE + self.length

    def y(self, d):
        return _grid(self.edge + self.side * d)

    @property
    def y_source(self):
        return self.y(SOURCE - CONTACT_GATE - CONTACT / 2)

    @property
    def y_gate(self):
        return self.y(SOURCE + self.length / 2)

    @property
    def y_drain(self):
        return self.y(SOURCE + self.length + CONTACT_GATE + CONTACT / 2)

    @property
    def contacts(self):
        return _spots(self.x0 + self.width / 2, self.width)

    @property
    def kind(self):
        return "n" if self.device.model == circuit.NFET else "p"


def paint_device(canvas, placed, poly_from, poly_to, y_tap):
    """Diffusion, gate and contact rows of one device, its gate poly from x poly_from to poly_to and
    its source row's li on to the tap strip at y_tap."""
    paint = Painter(canvas, placed.edge, placed.side)
    device = placed.device
    diffusion, contact = ("mvndiff", "mvndc") if placed.kind == "n" else ("mvpdiff", "mvpdc")
    paint.rect(diffusion, placed.x0, 0, placed.x1, placed.depth)
    paint.rect("poly", poly_from, SOURCE, poly_to, SOURCE + placed.length, device.gate)
    spots = placed.contacts
    low, high = spots[0] - CONTACT / 2 - LI_END, spots[-1] + CONTACT / 2 + LI_END
    for y, net in ((placed.y_source, device.source), (placed.y_drain, device.drain)):
        for x in spots:
            canvas.rect(contact, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2, net)
        canvas.rect("locali", low, y - LI / 2, high, y + LI / 2, net)
    canvas.rect("locali", low, placed.y_source, high, y_tap, device.source)


def gate_contact(paint, x, y, net, via=False):
    paint.poly_contact(x, y, net)
    paint.mcon(x, y, net)
    if via:
        paint.via1(x, y, net)


def joint(canvas, lower, upper, net):
    """li from the drain row of lower to that of upper, across both devices' common width."""
    x0 = max(lower.x0, upper.x0) + CONTACT_END
    x1 = min(lower.x1, upper.x1) - CONTACT_END
    canvas.rect("locali", x0, lower.y_drain, x1, upper.y_drain, net)
    return _grid((x0 + x1) / 2)


def draw(sizing):
    plan = circuit.plan(sizing)
    check(plan)
    device = {found.name: found for found in circuit.devices(plan)}

    def width(name):
        return _grid(device[name].width)

    # COLUMNS
    # Column A holds the input inverter, the pull-down on IN and the cross-coupled pair, each from x_a
    # with its gate contact at x_left; column B the rest from x_b, with the gate contacts between the
    # columns at x_gap.
    x_left = _grid(MARGIN + VIA2_PAD / 2)
    x_a = x_left + GATE_REACH
    column_a = max(width(name) for name in ("XIP", "XIN", "XN1", "XP1", "XP2"))
    x_gap = x_a + column_a + PAST
    x_b = x_gap + GATE_REACH
    x_xbn = x_b + width("XON") + PAST
    starts = {"XIP": x_a, "XIN": x_a, "XN1": x_a, "XP1": x_a, "XP2": x_a, "XN2": x_b, "XON": x_b, "XOP": x_b,
              "XBP": x_b, "XBN": x_xbn + GATE_REACH, "XH": x_b + width("XN2") + END_GAP}

    # ROWS
    depths = [2 * SOURCE + max(_grid(device[name].length) for name in names) for names, _ in ROWS]
    rails = {"VDDL": _grid(WELL_ENCLOSURE + TAP / 2)}
    edges = [rails["VDDL"] + TAP / 2 + TAP_SPACE_P]
    top_p0 = edges[0] + depths[0]
    edges.append(top_p0 + WELL_GAP + depths[1])
    rails["VSS"] = _grid(edges[1] + TAP_SPACE_N + PTAP / 2)
    edges.append(rails["VSS"] + PTAP / 2 + TAP_SPACE_N)
    # The n rows between keep the VDD well far past nwell.8 from the VDDL well; the max only states
    # the rule.
    low_p1 = max(edges[2] + depths[2] + WELL_GAP, top_p0 + 2 * WELL_ENCLOSURE + WELL_SPACE)
    edges.append(low_p1 + depths[3])
    rails["VDD"] = _grid(edges[3] + TAP_SPACE_P + TAP / 2)
    edges.append(rails["VDD"] + TAP / 2 + TAP_SPACE_P)
    roof = _grid(edges[4] + depths[4] + WELL_ENCLOSURE)
    placed = {}
    for (names, side), edge in zip(ROWS, edges):
        for name in names:
            placed[name] = Placed(device[name], _grid(starts[name]), _grid(edge), side)

    # EDGES
    x_pu = placed["XH"].x1 + GATE_REACH
    x_out = max(placed["XBN"].contacts[-1], placed["XBP"].contacts[-1])
    x_end = max(found.x1 for found in placed.values())
    right = _up(max(x_end + WELL_ENCLOSURE, x_pu + STRAP / 2, x_out + VIA2_PAD / 2) + MARGIN)
    if right > WIDTH_MAX + 1e-9:
        raise DrawError(f"level_shifter: the cell is {right:.3f} um wide, over the {WIDTH_MAX} um the column allows")
    canvas = Canvas("level_shifter", "jester_column/layout/level_shifter.py")
    paint = Painter(canvas)

    # DEVICES
    # A gate shared by two devices of one row runs across the gap between them, each device's own
    # poly stopping at x_gap so that neither length reaches the other's diffusion.
    poly = {
        "XIP": (x_left, None), "XIN": (x_left, None), "XN1": (x_left, None), "XP2": (x_left, x_gap),
        "XN2": (x_gap, None), "XON": (x_gap, None), "XBN": (x_xbn, None), "XP1": (None, x_gap),
        "XOP": (x_gap - STRAP / 2, None), "XBP": (x_gap - STRAP / 2, None), "XH": (None, x_pu),
    }
    for name, found in placed.items():
        low, high = poly[name]
        paint_device(canvas, found, found.x0 - ENDCAP if low is None else low,
                     found.x1 + ENDCAP if high is None else high, rails[found.device.source])

    # GATE CONTACTS
    xip, xin, xn2, xh, xn1, xon, xbn, xp1, xop, xp2, xbp = (placed[name] for names, _ in ROWS for name in names)
    paint.rect("poly", x_left - STRAP / 2, xip.y_gate, x_left + STRAP / 2, xin.y_gate, "IN")
    gate_contact(paint, x_left, xin.y_gate, "IN", via=True)
    gate_contact(paint, x_left, xn1.y_gate, "IN", via=True)
    gate_contact(paint, x_left, xp2.y_gate, "XB", via=True)
    gate_contact(paint, x_gap, xn2.y_gate, "INB")
    gate_contact(paint, x_gap, xon.y_gate, "X", via=True)
    y_cross = xp1.y(SOURCE + min(xp1.length, xop.length) / 2)
    gate_contact(paint, x_gap, y_cross, "X", via=True)
    gate_contact(paint, x_xbn, xbn.y_gate, "XB")
    gate_contact(paint, x_pu, xh.y_gate, "PU", via=True)

    # IN
    paint.rect("metal2", x_left - M2_LINE / 2, xin.y_gate, x_left + M2_LINE / 2, xn1.y_gate, "IN")
    paint.rect("metal2", 0, xin.y_gate - STUB / 2, x_left, xin.y_gate + STUB / 2, "IN")

    # INB
    x_joint = joint(canvas, xip, xin, "INB")
    y_joint = _grid((xip.y_drain + xin.y_drain) / 2)
    paint.mcon(x_joint, y_joint, "INB")
    paint.rect("metal1", x_joint, y_joint - M1_PAD / 2, x_gap, y_joint + M1_PAD / 2, "INB")
    paint.rect("metal1", x_gap - M1_PAD / 2, y_joint - M1_PAD / 2, x_gap + M1_PAD / 2, xn2.y_gate, "INB")

    # XB
    # XB leaves the joint of XN1 and XP1 on met1, between the drain rows of XON and XOP, left to the
    # cross pair's gate contact and right to XBN's.
    x_joint = joint(canvas, xn1, xp1, "XB")
    y_joint = _grid((xn1.y_drain + min(xp1.y_drain, xop.y_drain)) / 2)
    paint.mcon(x_joint, y_joint, "XB")
    paint.rect("metal1", x_left, y_joint - M1_PAD / 2, x_xbn, y_joint + M1_PAD / 2, "XB")
    paint.rect("metal1", x_xbn - M1_PAD / 2, xbn.y_gate, x_xbn + M1_PAD / 2, y_joint + M1_PAD / 2, "XB")
    paint.via1(x_left, y_joint, "XB")
    paint.rect("metal2", x_left - M2_LINE / 2, y_joint, x_left + M2_LINE / 2, xp2.y_gate, "XB")

    # X
    # A met2 line at x_gap takes the gates of XON and the cross row up to XP2's drain, and jogs over
    # the VSS rail onto the drains of XN2 and XH.
    paint.track("X", xp2.y_drain, xp2.contacts[0], x_gap, xp2.contacts)
    paint.via1(x_gap, xp2.y_drain, "X")
    held = xn2.contacts + xh.contacts
    paint.track("X", xn2.y_drain, held[0], held[-1], held)
    x_held = held[0]
    paint.via1(x_held, xn2.y_drain, "X")
    y_jog = rails["VSS"]
    paint.rect("metal2", x_gap - M2_LINE / 2, y_jog, x_gap + M2_LINE / 2, xp2.y_drain, "X")
    paint.rect("metal2", x_gap - M2_LINE / 2, y_jog - M2_LINE / 2, x_held + M2_LINE / 2, y_jog + M2_LINE / 2, "X")
    paint.rect("metal2", x_held - M2_LINE / 2, xn2.y_drain, x_held + M2_LINE / 2, y_jog, "X")

    # OUTB
    joint(canvas, xon, xop, "OUTB")
    paint.track("OUTB", xop.y_drain, xop.contacts[0], right - M1_PAD / 2, xop.contacts)

    # OUT
    paint.track("OUT", xbn.y_drain, xbn.contacts[0], x_out, xbn.contacts)
    paint.track("OUT", xbp.y_drain, xbp.contacts[0], right - M1_PAD / 2, xbp.contacts)
    for y in (xbn.y_drain, xbp.y_drain):
        paint.via1(x_out, y, "OUT")
    paint.rect("metal2", x_out - M2_LINE / 2, xbn.y_drain, x_out + M2_LINE / 2, xbp.y_drain, "OUT")

    # PU
    y_pu = xip.y_gate
    paint.rect("metal2", x_pu - M2_LINE / 2, y_pu, x_pu + M2_LINE / 2, xh.y_gate, "PU")
    paint.rect("metal2", 0, y_pu - STUB / 2, x_pu + M2_LINE / 2, y_pu + STUB / 2, "PU")

    # WELLS, TAPS AND RAILS
    # Both wells run the width of the rows, so every diffusion's hvi meets a well's along a straight
    # edge and never corner to corner. The VDDL well reaches the bottom edge and the VDD well the top,
    # so stacked copies must alternate in mirror to share wells rather than face VDDL to VDD.
    x_well = (x_a - WELL_ENCLOSURE, x_end + WELL_ENCLOSURE)
    canvas.rect("nwell", x_well[0], 0, x_well[1], top_p0 + WELL_ENCLOSURE)
    canvas.rect("nwell", x_well[0], low_p1 - WELL_ENCLOSURE, x_well[1], roof)
    for net, y in rails.items():
        tap_strip(paint, "p" if net == "VSS" else "n", x_a, x_end, y, net)
        paint.rect("metal1", 0, y - RAIL / 2, right, y + RAIL / 2, net)

    # PORTS
    # Port numbers follow the subcircuit's port order, so Magic's and the netlist's agree.
    labels = {"IN": ("metal2", 0, xin.y_gate, STUB), "PU": ("metal2", 0, y_pu, STUB),
              "OUT": ("metal1", right - LABEL, xbp.y_drain, M1_LINE),
              "OUTB": ("metal1", right - LABEL, xop.y_drain, M1_LINE)}
    labels.update((net, ("metal1", 0, y, RAIL)) for net, y in rails.items())
    if sorted(labels) != sorted(plan.ports):
        raise DrawError(f"level_shifter: ports drawn {sorted(labels)} are not the plan's {sorted(plan.ports)}")
    for index, name in enumerate(plan.ports, start=1):
        layer, x, y, height = labels[name]
        canvas.port(name, index, layer, x, y - height / 2, x + LABEL, y + height / 2)
    canvas.outline = (0, 0, right, roof)
    return canvas


def write(sizing_path="design/sizing.json", out="layout/level_shifter.tcl"):
    sizing = json.loads(Path(sizing_path).read_text())
    text = draw(sizing).tcl()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return out
