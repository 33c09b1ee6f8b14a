import dataclasses
import json
from pathlib import Path

from ..schematic import sample_switch as circuit
from .comparator import FINGER_MIN, LENGTH_MIN, STUB, WIDTH_MAX, DrawError, Painter, _up, positions, span
from .magic import GRID, Canvas
from .tap_mux import (CONTACT, CONTACT_END, ENDCAP, LABEL, LI, M1_LINE, M2_LINE, M3_LINE, MARGIN, POLY_SPACE, PTAP,
                      RAIL, STRAP, STRAP_GAP, TAP, TAP_PITCH, TAP_SPACE_N, TAP_SPACE_P, TRACK_OFFSET, TRACK_PITCH,
                      VIA2_PAD, WELL_ENCLOSURE, _grid, _steps, strap_inner)

# DRAWING RULES (um)
RAIL_CLEAR = 0.3      # a strap contact's centre to the rail beside it; free (VIA1_PAD / 2 + met1.2 0.14)
ROW_GAP = POLY_SPACE  # strap to strap of neighbouring rows, their contacts' pads then clear too; rule minimum (poly.2)
TAP_INSET = 0.3       # tap strip end to its first licon's centre; free (licon.7, 0.12 past the licon)


# CIRCUIT
@dataclasses.dataclass(frozen=True)
class Row:
    """A transmission gate row: the n device left, the p device right, each drawn with the same contacts.

    nets are the contact nets from left to right, n_gates and p_gates the gate nets, and tracks the
    offset of each contact's met1 track from the row's centre.
    """
    nets: tuple
    n_gates: tuple
    p_gates: tuple
    width_n: float
    width_p: float
    length: float
    tracks: tuple

    @property
    def straps(self):
        """Gate net of the strap above the devices and of the one below."""
        top = self.n_gates[0]
        return top, next(net for net in (*self.n_gates, *self.p_gates) if net != top)


def rows(plan):
    """Rows from the bottom: a selector for each trim bit, then Ssw next to the top edge."""
    device = {found.name: found for found in circuit.devices(plan)}
    found = []
    for bit in range(plan.bits):
        to_vl_n, to_v5_n = device[f"XLN{bit}"], device[f"XFN{bit}"]
        to_vl_p, to_v5_p = device[f"XLP{bit}"], device[f"XFP{bit}"]
        found.append(Row((to_vl_n.source, to_vl_n.drain, to_v5_n.source), (to_vl_n.gate, to_v5_n.gate),
                         (to_vl_p.gate, to_v5_p.gate), to_vl_n.width, to_vl_p.width, plan.length,
                         (0.0, TRACK_OFFSET, -TRACK_OFFSET)))
    n, p = device["XSN"], device["XSP"]
    found.append(Row((n.source, n.drain), (n.gate,), (p.gate,), n.width, p.width, plan.length, (0.0, -TRACK_OFFSET)))
    return found


def check(plan):
    if plan.length < LENGTH_MIN - 1e-9:
        raise DrawError(f"sample_switch: gate_length = {plan.length} um is below the thick-oxide gate length of "
                        f"{LENGTH_MIN} um")
    for name in ("switch_n_width", "switch_p_width", "selector_n_width", "selector_p_width"):
        if getattr(plan, name) < FINGER_MIN - 1e-9:
            raise DrawError(f"sample_switch: {name} = {getattr(plan, name)} um is below the thick-oxide gate width "
                            f"of {FINGER_MIN} um")


# DRAWING
def inner(row):
    """Row centre to the inner edge of its straps, rounded up onto the grid. Half a grid step more
    keeps poly.2 where a device's half width lies off the grid and its diffusion rounds outward."""
    widest = max(row.width_n, row.width_p)
    return _up(max(widest / 2 + GRID / 2 + ENDCAP + POLY_SPACE, strap_inner(widest)))


def draw_device(paint, kind, x0, yc, width, length, nets, gates, straps, tracks):
    """Diffusion, gates and contacts of one device centred at yc. Each gate runs to its net's strap,
    (low, high) in straps. Returns the contacts' x and the gates' (left, right)."""
    diffusion = {"n": "mvndiff", "p": "mvpdiff"}[kind]
    y0 = _grid(yc - width / 2)
    y1 = y0 + width
    paint.rect(diffusion, x0, y0, x0 + span(len(gates), length), y1)
    contacts, extents = positions(x0, len(gates), length)
    for (left, right), net in zip(extents, gates):
        low, high = straps[net]
        if low > yc:
            paint.rect("poly", left, y0 - ENDCAP, right, high, net)
        else:
            paint.rect("poly", left, low, right, y1 + ENDCAP, net)
    for x, net, offset in zip(contacts, nets, tracks):
        paint.contact_column(kind, x, y0 + CONTACT_END, y1 - CONTACT_END, net, yc + offset)
    return contacts, extents


def tap_column(paint, kind, x0, low, high, rail, net):
    """A tap strip up the cell from low to high, its li running on to an mcon on the rail at rail."""
    layer, contact, width = ("mvpsd", "mvpsc", PTAP) if kind == "p" else ("mvnsd", "mvnsc", TAP)
    paint.rect(layer, x0, low, x0 + width, high, net)
    centre = x0 + width / 2
    for y in _steps(low + TAP_INSET, high - TAP_INSET, TAP_PITCH):
        paint.square(contact, centre, y, CONTACT, net)
    paint.rect("locali", centre - LI / 2, min(low, rail), centre + LI / 2, max(high, rail), net)
    paint.mcon(centre, rail, net)


def draw(sizing):
    plan = circuit.plan(sizing)
    check(plan)
    canvas = Canvas("sample_switch", "jester_column/layout/sample_switch.py")
    paint = Painter(canvas)
    drawn = rows(plan)

    # COLUMNS
    # Every row starts its n device at x_n and its p device at x_p, so the gate contacts line up at x_pc.
    widest = max(span(len(row.n_gates), row.length) for row in drawn)
    x_tap_s = MARGIN
    x_n = x_tap_s + PTAP + TAP_SPACE_N
    x_pc = x_n + widest + STRAP_GAP / 2
    x_p = x_n + widest + STRAP_GAP
    x_tap_d = x_p + widest + TAP_SPACE_P
    channel = _grid(x_tap_d + TAP + WELL_ENCLOSURE + MARGIN + TRACK_PITCH / 2)

    # ROWS
    base = RAIL + RAIL_CLEAR - STRAP / 2
    centres = []
    edge = base
    for row in drawn:
        centres.append(_grid(edge + STRAP + inner(row)))
        edge = centres[-1] + inner(row) + STRAP + ROW_GAP
    pins = {}       # net -> [(y, x of its first contact)]
    controls = {}   # gate net -> y of its strap
    for row, yc in zip(drawn, centres):
        offset = inner(row)
        top, bottom = row.straps
        straps = {top: (yc + offset, yc + offset + STRAP), bottom: (yc - offset - STRAP, yc - offset)}
        spans = {net: [x_pc - STRAP / 2, x_pc + STRAP / 2] for net in straps}
        for kind, x0, width, gates in (("n", x_n, row.width_n, row.n_gates), ("p", x_p, row.width_p, row.p_gates)):
            contacts, extents = draw_device(paint, kind, x0, yc, width, row.length, row.nets, gates, straps,
                                            row.tracks)
            for (left, right), net in zip(extents, gates):
                spans[net] = [min(spans[net][0], left), max(spans[net][1], right)]
            if kind == "n":
                for x, net, track in zip(contacts, row.nets, row.tracks):
                    pins.setdefault(net, []).append((yc + track, x))
        for net, (low, high) in straps.items():
            y = (low + high) / 2
            paint.rect("poly", spans[net][0], low, spans[net][1], high, net)
            paint.poly_contact(x_pc, y, net)
            paint.mcon(x_pc, y, net)
            paint.via1(x_pc, y, net)
            paint.rect("metal2", 0, y - STUB / 2, x_pc, y + STUB / 2, net)
            controls[net] = y
    crown = edge - ROW_GAP
    roof = _grid(crown - STRAP / 2 + RAIL_CLEAR + RAIL)

    # CHANNEL
    # VL and V5 leave at the bottom edge, C1 and the trim nodes at the top toward the capacitor pair.
    # LINE takes met3 up the right edge, since it runs on through the cells above and below.
    upward = {"C1"} | {f"T{bit}" for bit in range(plan.bits)}
    order = sorted((net for net in plan.ports if net in pins and net != "LINE"), key=lambda net: net in upward)
    lines = {net: channel + index * TRACK_PITCH for index, net in enumerate(order)}
    x_line = lines[order[-1]] + TRACK_PITCH
    right = _grid(x_line + VIA2_PAD / 2 + MARGIN)
    if right > WIDTH_MAX + 1e-9:
        raise DrawError(f"sample_switch: the cell is {right:.3f} um wide, over the {WIDTH_MAX} um the column allows")
    lines["LINE"] = x_line
    for net, x in lines.items():
        ys = [y for y, _ in pins[net]]
        for y, start in pins[net]:
            paint.rect("metal1", start, y - M1_LINE / 2, x, y + M1_LINE / 2, net)
            paint.via1(x, y, net)
        if net == "LINE":
            for y in ys:
                paint.via2(x, y, net)
            paint.rect("metal3", x - M3_LINE / 2, 0, x + M3_LINE / 2, roof, net)
        elif net in upward:
            paint.rect("metal2", x - M2_LINE / 2, min(ys), x + M2_LINE / 2, roof, net)
        else:
            paint.rect("metal2", x - M2_LINE / 2, 0, x + M2_LINE / 2, max(ys), net)

    # WELL, TAPS AND RAILS
    paint.rect("nwell", x_p - WELL_ENCLOSURE, base - WELL_ENCLOSURE, x_tap_d + TAP + WELL_ENCLOSURE,
               crown + WELL_ENCLOSURE)
    tap_column(paint, "p", x_tap_s, base, crown, RAIL / 2, "VSS")
    tap_column(paint, "n", x_tap_d, base, crown, roof - RAIL / 2, "VDD")
    paint.rect("metal1", 0, 0, right, RAIL, "VSS")
    paint.rect("metal1", 0, roof - RAIL, right, roof, "VDD")

    # PORTS
    # Port numbers follow the subcircuit's port order, so Magic's and the netlist's agree.
    number = {name: index for index, name in enumerate(plan.ports, start=1)}
    canvas.port("LINE", number["LINE"], "metal3", x_line - M3_LINE / 2, roof - LABEL, x_line + M3_LINE / 2, roof)
    for net in order:
        x = lines[net]
        y = roof - LABEL if net in upward else 0
        canvas.port(net, number[net], "metal2", x - M2_LINE / 2, y, x + M2_LINE / 2, y + LABEL)
    for net, y in controls.items():
        canvas.port(net, number[net], "metal2", 0, y - STUB / 2, LABEL, y + STUB / 2)
    canvas.port("VDD", number["VDD"], "metal1", 0, roof - RAIL, LABEL, roof)
    canvas.port("VSS", number["VSS"], "metal1", 0, 0, LABEL, RAIL)
    if sorted(canvas.ports) != sorted(plan.ports):
        raise DrawError(f"sample_switch: ports drawn {sorted(canvas.ports)} are not the plan's {sorted(plan.ports)}")
    canvas.outline = (0, 0, right, roof)
    return canvas


def write(sizing_path="design/sizing.json", out="layout/sample_switch.tcl"):
    sizing = json.loads(Path(sizing_path).read_text())
    text = draw(sizing).tcl()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return out
