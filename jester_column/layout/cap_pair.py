import dataclasses
import json
from pathlib import Path

from .magic import Canvas

# DRAWING RULES (um)
GAP = 2.1             # capm to capm; free, so a neighbour's tab stays 1.4 off the MIM (capm.11, 1.34)
PLATE = 0.14          # met3 around capm; rule minimum (capm.3)
TAB = 0.7             # met3 tab beyond capm for a via; free
CUT = 0.5             # via2 and via3 squares as Magic paints them; free (via3.1 + 2 via3.4, 0.32)
VIA4 = 1.2            # via4 square, and the met4 pad of a dummy's tie; free (via4.1 + 2 via4.4, 1.18)
CC_INSET = 0.5        # capm edge to a dummy's mimcc; free (capm.4 - via3.4, 0.08)
VIA3_SPACE = 0.2      # capm edge to a tab's via3; free (capm.5 - via3.4, 0.08)
VIA3_OVERLAP = 0.05   # met3 past a via3 square; free (via3.5 - via3.4, 0.03 one way)
VIA2_SPACE = 0.15     # capm edge to a tab's via2; free (capm.8 - via2.4, 0.1)
VIA2_OVERLAP = 0.05   # met2 past a via2 square; free (via2.4a - via2.4, 0.045)
VIA4_DEPTH = 1.25     # capm edge to a dummy's via4, clear of its mimcc; free
TRUNK = 0.6           # width of the top-plate trunk; free (met4.1, 0.3)
TRUNK_SPACE = 0.4     # an end dummy's met4 pad to the trunk; free (met4.2, 0.3)
BUS_SPACE = 0.1       # capm edge to the inner side of a met2 bus; free
BUS_END = 1.0         # met2 buses past the top dummies' tabs; free
STRIP = 1.6           # width of a met2 shield strip under the trunk; free
SPINE = 0.3           # width of the met2 spine joining the strips; free (met2.1, 0.14)
SHIELD_MARGIN = 0.5   # met2 shield past the top-plate bar below the array; free
PAIR_GAP = 0.9        # capm to capm inside a series pair, over its shared bottom plate; free (capm.2a, 0.84)
CHAIN_SPACE = 1.5     # capm to capm between two pairs of a trim chain; free (capm.11 + capm.3, 1.48)
CHAIN_GAP = 1.6       # capm to capm between neighbouring chains; free (capm.11 + capm.3, 1.48)
TRIM_SPACE = 1.45     # a bottom dummy's met3 tab to a chain's capm; free (capm.11, 1.34)
PAD_CC = 0.5          # side of a unit's mimcc, as small as its via needs; free (via3.1 + 2 via3.4, 0.32)
PAD = 0.7             # side of the met4 pad over that mimcc; free (met4.3 - via3.4, 0.005)
TOP_BAR = 0.8         # width of the met4 bar over the chains' top ends; free (met4.1, 0.3)
STUB = 0.6            # width of a chain's met4 stubs and joins; free (met4.1, 0.3)
BAR_SPACE = 1.4       # chain capm to a bit's met3 bar; free (capm.11, 1.34)
BAR_PITCH = 1.2       # bit bars one below the other; free (met3.2, 0.3 apart)
STUB_TAIL = 1.5       # stubs past the lowest bar, where the bit ports sit; free
LABEL = 0.5           # depth of a port label on its bus or stub; free
TOP_LABEL = 0.4       # side of the TOP label on the trunk; free
SHIELD_LABEL = 1.0    # depth of the SHIELD label along the met5 shield's top edge; free
COLUMNS = 3


@dataclasses.dataclass(frozen=True)
class Plan:
    """What the generators draw, read from the sizing."""
    side: float
    c2_length: float
    trim: float
    chain_units: int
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
    return ["TOP", "C1", "C2", *(f"T{bit}" for bit in range(trim_bits)), "SHIELD"]


def trim_order(bits):
    """Bit of each chain along the trim row: bit k has 2**k chains, placed symmetrically."""
    order = []
    for place in range(1, 2 ** bits):
        zeros = (place & -place).bit_length() - 1
        order.append(bits - 1 - zeros)
    return order


def chain_nodes(units):
    """Net of each node along a trim chain, from the bit (node 0) to TOP (node units)."""
    return ["bit", *(f"m{node}" for node in range(1, units)), "top"]


def chain_shapes(side, units, x=0.0, y=0.0):
    """Tagged shapes (layer, node, x0, y0, x1, y1) of one trim chain, bit at the bottom, TOP at the top.

    Units 2p and 2p+1 share one met3 plate (an odd node); the top plates of units 2p+1 and 2p+2
    are joined on met4 (an even node). Each unit's top plate is reached through one small pad.
    """
    if units < 2 or units % 2:
        raise ValueError(f"cap_pair.trim_chain_units: {units!r} cannot be drawn; a chain is an even "
                         "number of units, at least 2")
    nodes = chain_nodes(units)
    half = side / 2
    shapes = []
    centres = []
    for pair in range(units // 2):
        lower = y + half + pair * (2 * side + PAIR_GAP + CHAIN_SPACE)
        upper = lower + side + PAIR_GAP
        shapes.append(("metal3", nodes[2 * pair + 1], x - half - PLATE, lower - half - PLATE,
                       x + half + PLATE, upper + half + PLATE))
        centres += [lower, upper]
    for index, cy in enumerate(centres):
        shapes.append(("mimcap", nodes[index + (index % 2)], x - half, cy - half, x + half, cy + half))
        top = nodes[index + 1] if index % 2 else nodes[index]
        shapes.append(("mimcc", top, x - PAD_CC / 2, cy - PAD_CC / 2, x + PAD_CC / 2, cy + PAD_CC / 2))
        shapes.append(("metal4", top, x - PAD / 2, cy - PAD / 2, x + PAD / 2, cy + PAD / 2))
    for pair in range(units // 2 - 1):
        low, high = centres[2 * pair + 1], centres[2 * pair + 2]
        shapes.append(("metal4", nodes[2 * pair + 2], x - STUB / 2, low, x + STUB / 2, high))
    return shapes


def chain_units(side, units):
    """(top plate, bottom plate) node of each unit of a chain, from bit to TOP, read off chain_shapes."""
    shapes = chain_shapes(side, units)
    plates = [shape for shape in shapes if shape[0] == "metal3"]
    found = []
    for layer, top, x0, y0, x1, y1 in shapes:
        if layer != "mimcap":
            continue
        bottom = [plate[1] for plate in plates if plate[2] <= x0 and plate[3] <= y0 and plate[4] >= x1
                  and plate[5] >= y1]
        if len(bottom) != 1:
            raise ValueError(f"trim chain unit at ({x0}, {y0}) lies on {len(bottom)} met3 plates, not one")
        found.append((top, bottom[0]))
    return found


def chain_net(bit, chain, node):
    """Net of a chain's node: the bit's port, TOP, or an inner node such as T1C0_m1."""
    if node == "bit":
        return f"T{bit}"
    if node == "top":
        return "TOP"
    return f"T{bit}C{chain}_{node}"


def plan(sizing):
    pair = sizing["cap_pair"]
    sizes = pair["sizes"]

    def value(name):
        if name not in sizes:
            raise ValueError(f"cap_pair.sizes.{name}: missing from the sizing")
        return sizes[name]["value"]

    bank = pair["trim_bank"]
    expected = [{"bit": bit, "chains": 2 ** bit} for bit in range(len(bank))]
    drawn = [{"bit": bit.get("bit"), "chains": bit.get("chains")} if isinstance(bit, dict) else bit for bit in bank]
    if not bank or drawn != expected:
        raise ValueError(f"cap_pair.trim_bank: {bank!r} cannot be drawn; the trim row draws bits 0 up, "
                         "bit k as 2**k chains")
    units = value("trim_chain_units")
    if type(units) is not int or units < 2 or units % 2:
        raise ValueError(f"cap_pair.trim_chain_units: {units!r} cannot be drawn; a chain is an even "
                         "number of units, at least 2")
    return Plan(side=value("unit_side_um"), c2_length=value("c2_fixed_length_um"),
                trim=value("trim_unit_side_um"), chain_units=units,
                roles=column_roles(value("c1_units"), value("c2_units")), trim_bits=len(bank))


def draw(sizing):
    drawing = plan(sizing)
    side, c2_length, trim = drawing.side, drawing.c2_length, drawing.trim
    rows = len(drawing.roles)
    pitch = side + GAP
    half = side / 2
    canvas = Canvas("cap_pair", "jester_column/layout/cap_pair.py")
    centre = pitch

    def unit(cx, cy, width, height, top, bottom):
        canvas.rect("mimcap", cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2, net=top)
        canvas.rect("metal3", cx - width / 2 - PLATE, cy - height / 2 - PLATE,
                    cx + width / 2 + PLATE, cy + height / 2 + PLATE, net=bottom)

    def across(layer, outward, edge, along, width, near, far, net="SHIELD"):
        # Depths are measured outward from the capm edge, negative ones inside the unit.
        sign = -1 if outward in ("left", "down") else 1
        if outward in ("left", "right"):
            canvas.rect(layer, edge + sign * near, along - width / 2, edge + sign * far, along + width / 2, net=net)
        else:
            canvas.rect(layer, along - width / 2, edge + sign * near, along + width / 2, edge + sign * far, net=net)

    def dummy(cx, cy, outward, along):
        # The tie keeps its mimcc apart from the via4, because Magic replaces mimcc where via4
        # is painted over it.
        unit(cx, cy, side, side, "SHIELD", "SHIELD")
        edge = {"left": cx - half, "right": cx + half, "down": cy - half, "up": cy + half}[outward]
        across("mimcc", outward, edge, along, PAD_CC, -CC_INSET, -CC_INSET - PAD_CC)
        across("metal4", outward, edge, along, VIA4, TAB, -VIA4_DEPTH - VIA4)
        across("metal3", outward, edge, along, 2 * CUT, 0, TAB + VIA3_OVERLAP)
        across("via3", outward, edge, along, CUT, VIA3_SPACE, TAB)
        across("via4", outward, edge, along, VIA4, -VIA4_DEPTH, -VIA4_DEPTH - VIA4)
        return edge

    def end_dummy(cx, cy, outward):
        # The tie strip runs the whole width, so the shield spine lands on it under the trunk.
        edge = dummy(cx, cy, outward, cx - TRUNK / 2 - TRUNK_SPACE - VIA4 / 2)
        across("metal3", outward, edge, cx, side + 2 * PLATE, 0, TAB + VIA3_OVERLAP)
        across("via2", outward, edge, cx, CUT, VIA2_SPACE, VIA2_SPACE + CUT)

    def pad(cx, cy, net):
        canvas.rect("mimcc", cx - PAD_CC / 2, cy - PAD_CC / 2, cx + PAD_CC / 2, cy + PAD_CC / 2, net=net)
        canvas.rect("metal4", cx - PAD / 2, cy - PAD / 2, cx + PAD / 2, cy + PAD / 2, net=net)

    def active(cx, cy, height, net, tab_side):
        unit(cx, cy, side, height, "TOP", net)
        pad(cx, cy, "TOP")
        sign = -1 if tab_side == "left" else 1
        edge = cx + sign * half
        canvas.rect("metal3", edge, cy - CUT, edge + sign * TAB, cy + CUT, net=net)
        canvas.rect("via2", edge + sign * VIA2_SPACE, cy - CUT / 2, edge + sign * (VIA2_SPACE + CUT), cy + CUT / 2,
                    net=net)

    # MAIN ARRAY
    for row, role in enumerate(drawing.roles):
        cy = row * pitch
        for column in range(COLUMNS):
            cx = column * pitch
            if column != 1:
                dummy(cx, cy, "left" if column == 0 else "right", cy)
            elif role == "D":
                end_dummy(cx, cy, "down" if row == 0 else "up")
            elif role == "C1":
                active(cx, cy, side, "C1", "left")
            else:
                active(cx, cy, c2_length, "C2", "right")

    array_top = (rows - 1) * pitch + half + TAB + BUS_END
    c1_rows = [row for row, role in enumerate(drawing.roles) if role == "C1"]
    c2_row = drawing.roles.index("C2")
    bus_left = (centre - half - TAB, centre - half - BUS_SPACE)
    bus_right = (centre + half + BUS_SPACE, centre + half + TAB)
    canvas.rect("metal2", bus_left[0], c1_rows[0] * pitch - CUT, bus_left[1], array_top, net="C1")
    canvas.rect("metal2", bus_right[0], c2_row * pitch - CUT, bus_right[1], array_top, net="C2")

    # SHIELD UNDER THE CENTRE COLUMN
    # met3 may not come near a MIM, so the gaps under the trunk are shielded on met2. A spine
    # joins the strips to the end dummies' tie strips; it is narrow under the active units.
    spans = [(row * pitch - height / 2, row * pitch + height / 2)
             for row, height in enumerate(c2_length if role == "C2" else side for role in drawing.roles)]
    for (_, low), (high, _) in zip(spans, spans[1:]):
        canvas.rect("metal2", centre - STRIP / 2, low, centre + STRIP / 2, high, net="SHIELD")
    landing = spans[-1][1] + VIA2_SPACE
    canvas.rect("metal2", centre - SPINE / 2, spans[0][0], centre + SPINE / 2, landing, net="SHIELD")
    canvas.rect("metal2", centre - CUT / 2 - VIA2_OVERLAP, landing - VIA2_OVERLAP, centre + CUT / 2 + VIA2_OVERLAP,
                landing + CUT + VIA2_OVERLAP, net="SHIELD")

    # TRIM ROW
    # One chain a trim element, its TOP end nearest the array, drawn from chain_shapes.
    template = chain_shapes(trim, drawing.chain_units)
    length = max(shape[5] for shape in template if shape[0] == "mimcap")
    chain_top = spans[0][0] - TAB - VIA3_OVERLAP - TRIM_SPACE
    chain_bottom = chain_top - length
    order = trim_order(drawing.trim_bits)
    xs = [centre + (index - (len(order) - 1) / 2) * (trim + CHAIN_GAP) for index in range(len(order))]
    for index, (cx, bit) in enumerate(zip(xs, order)):
        chain = order[:index].count(bit)
        for layer, node, x0, y0, x1, y1 in chain_shapes(trim, drawing.chain_units, cx, chain_bottom):
            canvas.rect(layer, x0, y0, x1, y1, net=chain_net(bit, chain, node))

    # TOP BAR
    bar = (chain_top + PLATE, chain_top + PLATE + TOP_BAR)
    for cx in xs:
        canvas.rect("metal4", cx - STUB / 2, chain_top - trim / 2, cx + STUB / 2, bar[0], net="TOP")
    canvas.rect("metal4", xs[0] - STUB / 2, bar[0], xs[-1] + STUB / 2, bar[1], net="TOP")
    canvas.rect("metal4", centre - TRUNK / 2, bar[0], centre + TRUNK / 2, spans[-2][1] + PLATE, net="TOP")

    # SHIELD BELOW THE ARRAY
    # It ends on the chains' met3 plates and keeps out from under them.
    canvas.rect("metal2", xs[0] - STUB / 2 - SHIELD_MARGIN, bar[0], xs[-1] + STUB / 2 + SHIELD_MARGIN, spans[0][0],
                net="SHIELD")

    # TRIM WIRING
    # Bits leave the bottom units on met4 and are joined by met3 bars kept off the MIM.
    first_bar = chain_bottom - BAR_SPACE - CUT / 2 - VIA3_OVERLAP
    bars = {}
    for bit in sorted(set(order), reverse=True):
        places = [x for x, b in zip(xs, order) if b == bit]
        if len(places) > 1:
            y = first_bar - len(bars) * BAR_PITCH
            bars[bit] = y
            canvas.rect("metal3", places[0] - CUT / 2 - VIA3_OVERLAP, y - CUT / 2 - VIA3_OVERLAP,
                        places[-1] + CUT / 2 + VIA3_OVERLAP, y + CUT / 2 + VIA3_OVERLAP, net=f"T{bit}")
    bottom = min(bars.values(), default=first_bar) - STUB_TAIL
    bit_ports = {}
    for cx, bit in zip(xs, order):
        port = bit not in bit_ports
        end = bottom if port or bit not in bars else bars[bit] - CUT / 2
        canvas.rect("metal4", cx - STUB / 2, end, cx + STUB / 2, chain_bottom + trim / 2, net=f"T{bit}")
        if bit in bars:
            canvas.rect("via3", cx - CUT / 2, bars[bit] - CUT / 2, cx + CUT / 2, bars[bit] + CUT / 2, net=f"T{bit}")
        if port:
            bit_ports[bit] = cx

    # SHIELD AND PORTS
    # Port numbers follow the subcircuit's port order, so Magic's and the netlist's agree.
    number = {name: index for index, name in enumerate(drawing.ports, start=1)}
    x0, y0, x1, y1 = canvas.bounds()
    canvas.rect("metal5", x0, bottom, x1, y1, net="SHIELD")
    canvas.port("TOP", number["TOP"], "metal4", centre - TOP_LABEL / 2, bar[1], centre + TOP_LABEL / 2,
                bar[1] + TOP_LABEL)
    canvas.port("C1", number["C1"], "metal2", bus_left[0], array_top - LABEL, bus_left[1], array_top)
    canvas.port("C2", number["C2"], "metal2", bus_right[0], array_top - LABEL, bus_right[1], array_top)
    for bit, cx in sorted(bit_ports.items()):
        canvas.port(f"T{bit}", number[f"T{bit}"], "metal4", cx - STUB / 2, bottom, cx + STUB / 2, bottom + LABEL)
    canvas.port("SHIELD", number["SHIELD"], "metal5", x0, y1 - SHIELD_LABEL, x1, y1)
    return canvas


def write(sizing_path="design/sizing.json", out="layout/cap_pair.tcl"):
    sizing = json.loads(Path(sizing_path).read_text())
    text = draw(sizing).tcl()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return out
