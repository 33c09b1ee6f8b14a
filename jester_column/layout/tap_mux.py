import dataclasses
import json
import math
from pathlib import Path

from .magic import Canvas

# DRAWING RULES (um)
SOURCE = 0.29         # gate edge to the end of a contacted source or drain; rule minimum (licon.11 0.055 + licon 0.17 + licon.5c 0.06)
MIDDLE = 0.28         # gate to gate over a shared, contacted drain; rule minimum (2 licon.11 + licon.1)
CONTACT = 0.17        # licon and mcon squares; rule minimum (licon.1, mcon.1)
CONTACT_GATE = 0.055  # licon to gate; rule minimum (licon.11)
CONTACT_PITCH = 0.34  # licon along a source or drain; rule minimum (licon.1 + licon.2)
CONTACT_END = 0.06    # diffusion past the last licon along the width; rule minimum (licon.5c)
DIFF_SPACE = 0.3      # thick-oxide diffusion to diffusion; rule minimum (diff/tap.15a)
ROW_MIN = 1.5         # row pitch floor, for the three met1 tracks and the tap stacks of a row; free
NWELL_GAP = 0.67      # n diffusion to p diffusion across a well edge; rule minimum (diff/tap.9 0.34 + diff/tap.17 0.33)
WELL_ENCLOSURE = 0.33  # well past p diffusion or an n tap; rule minimum (diff/tap.17, diff/tap.19)
STRAP_GAP = 0.8       # n to p diffusion of a column pair, with the straps' poly contacts between; free (2 x 0.235 poly contact to p diffusion + 0.33)
TAP = 0.41            # width of an n tap strip, in a well; free (licon 0.17 + 2 x 0.12 tap enclosure)
# The p tap strips outside the wells are drawn wide enough that Magic never widens their hvi. Magic
# widens an hvi piece narrower than 0.84 only where no device joins it, and the 0.03 step left at a
# join can face another device's hvi 0.69 to 0.7 away, a space it neither closes nor bridges (hvi.2a).
PTAP = 0.48           # width of a p tap strip; free (its hvi, 0.48 + 2 x 0.185, stays over Magic's 0.84)
TAP_SPACE_N = 0.37    # n diffusion to a p tap; rule minimum (diff/tap.15b)
TAP_SPACE_P = 0.27    # p diffusion to an n tap; rule minimum (diff/tap.3)
TAP_PITCH = 1.0       # licon along a tap strip; free
LI = 0.17             # li width; rule minimum (li.1)
LI_END = 0.08         # li past a licon or mcon along the column; rule minimum (li.5)
ENDCAP = 0.13         # poly past diffusion; rule minimum (poly.8)
POLY_SPACE = 0.21     # poly to poly; rule minimum (poly.2)
STRAP = 0.33          # strap height, a poly contact's pad; rule minimum (licon.1 + 2 licon.8a)
M1_PAD = 0.29         # met1 over an mcon, 0.06 on every side; free (met1.4 0.03, met1.5 0.06 on one side)
M1_LINE = 0.14        # met1 track width; rule minimum (met1.1)
VIA1 = 0.26           # via1 as Magic paints it; rule minimum (via.1a + 2 via.4a)
VIA1_PAD = 0.32       # met1 and met2 over a via1, 0.03 on every side; free (Magic's via1 surround, 0.03 one way)
VIA2 = 0.28           # via2 as Magic paints it; rule minimum (via2.1a + 2 via2.4)
VIA2_PAD = 0.37       # met2 and met3 over a via2, 0.045 on every side; free (Magic's via2 surround, 0.045 one way)
VIA3 = 0.32           # via3 as Magic paints it; rule minimum (via3.1 + 2 via3.4)
VIA3_PAD = 0.38       # met3 and met4 over a via3, 0.03 on every side; free (Magic's via3 surround, 0.03 one way)
M3_PAD = 0.64         # length of a lone met3 pad; rule minimum (met3.6, 0.24 um^2 over VIA3_PAD)
M2_LINE = 0.2         # met2 hops and channel tracks; free (met2.1, 0.14)
M3_LINE = 0.3         # met3 control lines; rule minimum (met3.1)
M3_PITCH = 0.7        # between control lines, a via2 pad beside a line; free (met3.2 0.3 + pad)
M4_LINE = 0.3         # met4 tap lines; rule minimum (met4.1)
TRACK_PITCH = 0.52    # channel tracks, via2 pads side by side; free (VIA2_PAD + met2.2 0.14)
TRACK_GAP = 0.6       # along a channel track between two nets; free (pad + met2.2)
TRACK_OFFSET = 0.45   # a column pair's three tracks about its centre; free (M1_PAD + met1.2 0.14)
STRIPE_DROP = 0.55    # the stripes' poly contacts below the first row, one level a net; free
BAND = 0.37           # strap to the band line between two slots, its contact's pad and met1.2; free
MARGIN = 0.4          # outline past the drawing; free
RAIL = 0.5            # width of the VDD and VSS met1 rails; free
LABEL = 0.3           # side of a port label; free


# CIRCUIT
@dataclasses.dataclass(frozen=True)
class Plan:
    """What the generators draw, read from the sizing."""
    tree_n: float
    tree_p: float
    series_n: float
    series_p: float
    length: float
    vm_levels: int
    vl_levels: int
    cal_tap: int

    @property
    def taps(self):
        return 2 ** self.vm_levels

    @property
    def controls(self):
        return [f"D{bit}" for bit in reversed(range(self.vm_levels + self.vl_levels))]

    @property
    def ports(self):
        names = [f"T{tap}" for tap in range(self.taps)]
        for control in self.controls:
            names += [control, f"{control}B"]
        return names + ["CAL", "CALB", "SM", "SMB", "C1", "C2", "VDD", "VSS"]


@dataclasses.dataclass(frozen=True)
class Gate:
    """A transmission gate between a and b: the nfet's gate is on, the pfet's gate is its complement."""
    name: str
    a: str
    b: str
    on: str
    off: str
    width_n: float
    width_p: float
    level: int   # 1 at the taps; 0 for the series gate, CAL and CALB
    index: int   # the child it passes, within its level


def node(tree, level, index):
    """Net of a tree node: taps at level 0, inner nodes such as VM3_5."""
    if level == 0:
        return f"T{index}"
    return f"{tree}{level}_{index}"


def tree_gates(tree, levels, first_bit, width_n, width_p, output):
    gates = []
    for level in range(1, levels + 1):
        bit = f"D{first_bit + level - 1}"
        for child in range(2 ** (levels - level + 1)):
            parent = output if level == levels else node(tree, level, child // 2)
            on, off = (bit, f"{bit}B") if child % 2 else (f"{bit}B", bit)
            gates.append(Gate(f"{tree}{level}_{child}", node(tree, level - 1, child), parent, on, off, width_n, width_p,
                              level, child))
    return gates


def gates(plan):
    """Every transmission gate of the cell, V_M tree first."""
    found = tree_gates("VM", plan.vm_levels, plan.vl_levels, plan.tree_n, plan.tree_p, "VM")
    found.append(Gate("SM", "VM", "C1", "SM", "SMB", plan.series_n, plan.series_p, 0, 0))
    found += tree_gates("VL", plan.vl_levels, 0, plan.tree_n, plan.tree_p, "VL")
    found.append(Gate("CALB", "VL", "C2", "CALB", "CAL", plan.tree_n, plan.tree_p, 0, 0))
    found.append(Gate("CAL", f"T{plan.cal_tap}", "C2", "CAL", "CALB", plan.tree_n, plan.tree_p, 0, 1))
    return found


def plan(sizing):
    if "tap_mux" not in sizing:
        raise ValueError("tap_mux: missing from the sizing")
    sizes = sizing["tap_mux"].get("sizes", {})

    def value(name):
        if name not in sizes or not isinstance(sizes[name], dict) or "value" not in sizes[name]:
            raise ValueError(f"tap_mux.sizes.{name}: missing from the sizing")
        return sizes[name]["value"]

    found = Plan(tree_n=value("tree_nfet_width_um"), tree_p=value("tree_pfet_width_um"),
                 series_n=value("series_nfet_width_um"), series_p=value("series_pfet_width_um"),
                 length=value("gate_length_um"), vm_levels=value("vm_levels"), vl_levels=value("vl_levels"),
                 cal_tap=value("calibration_tap"))
    for name in ("tree_n", "tree_p", "series_n", "series_p", "length"):
        size = getattr(found, name)
        if isinstance(size, bool) or not isinstance(size, (int, float)) or not size > 0:
            raise ValueError(f"tap_mux: {name} = {size!r} cannot be drawn")
    if found.vm_levels != 7 or found.vl_levels != 3:
        raise ValueError(f"tap_mux: {found.vm_levels} V_M and {found.vl_levels} V_L levels cannot be drawn; "
                         "the strip draws 7 and 3")
    if type(found.cal_tap) is not int or not 2 ** found.vl_levels <= found.cal_tap < found.taps:
        raise ValueError(f"tap_mux.sizes.calibration_tap: {found.cal_tap!r} cannot be drawn; it must lie "
                         f"past the V_L tree's taps and on the ladder")
    return found


# DRAWING
@dataclasses.dataclass
class Element:
    """A row of one or two gates in the strap column: the n device left, the p device right.

    contacts are the nets from left to right; n_gates and p_gates the control of each gate;
    tracks the offset of each contact's met1 track from the centre, and whether it runs to the channel.
    """
    y: float
    contacts: tuple
    n_gates: tuple
    p_gates: tuple
    width_n: float
    width_p: float
    tracks: tuple   # (offset, to the channel) for each contact


class Strip:
    def __init__(self, plan):
        self.plan = plan
        self.canvas = Canvas("tap_mux", "jester_column/layout/tap_mux.py")
        self.length = plan.length
        self.pair = 2 * SOURCE + 2 * plan.length + MIDDLE
        self.pitch = row_pitch(plan.tree_n, plan.tree_p)
        self.pins = {}        # net -> [(y, kind, x from)]
        self.controls = {}    # net -> [(x from, y)] met2 hops to the net's met3 line
        self.columns()

    # COLUMNS
    def columns(self):
        x = MARGIN
        self.tap_s1 = x
        x += PTAP + TAP_SPACE_N
        self.a_n = x
        x += self.pair + NWELL_GAP
        self.a_p = x
        x += self.pair + TAP_SPACE_P
        self.tap_d1 = x
        x += TAP + TAP_SPACE_P
        self.b_p = x
        x += self.pair + NWELL_GAP
        self.b_n = x
        x += self.pair + TAP_SPACE_N
        self.tap_s2 = x
        x += PTAP + TAP_SPACE_N
        self.c_n = x
        x += self.pair + STRAP_GAP
        self.c_p = x
        x += self.pair + TAP_SPACE_P
        self.tap_d2 = x
        x += TAP + WELL_ENCLOSURE + MARGIN
        self.channel = _grid(x + TRACK_PITCH / 2)
        self.pc_x = self.c_n + self.pair + STRAP_GAP / 2

    # DEVICES
    def device(self, kind, x0, yc, width, gates, gate_extent):
        """Diffusion, gates and contacts of one row; returns each contact's x. gate_extent gives a
        gate's poly from low to high, or None where a stripe draws it."""
        diffusion, contact = ("mvndiff", "mvndc") if kind == "n" else ("mvpdiff", "mvpdc")
        count = len(gates)
        x1 = x0 + 2 * SOURCE + count * self.length + (count - 1) * MIDDLE
        self.canvas.rect(diffusion, x0, yc - width / 2, x1, yc + width / 2)
        xs = []
        cursor = x0
        for index in range(count + 1):
            if index == 0:
                centre = x0 + SOURCE - CONTACT_GATE - CONTACT / 2
                cursor = x0 + SOURCE
            else:
                gate = (cursor, cursor + self.length)
                extent = gate_extent(gates[index - 1], yc, width)
                if extent is not None:
                    self.canvas.rect("poly", gate[0], extent[0], gate[1], extent[1], net=gates[index - 1])
                cursor = gate[1]
                centre = cursor + CONTACT_GATE + CONTACT / 2
                cursor += MIDDLE if index < count else SOURCE
            xs.append(centre)
            for y in _contacts(yc, width):
                self.canvas.rect(contact, centre - CONTACT / 2, y - CONTACT / 2, centre + CONTACT / 2, y + CONTACT / 2)
        return xs

    def contact_column(self, x, yc, width, net, ys):
        """li over a column of contacts, reaching each track y, with an mcon and met1 pad there."""
        spots = _contacts(yc, width)
        low = min(spots + list(ys)) - CONTACT / 2 - LI_END
        high = max(spots + list(ys)) + CONTACT / 2 + LI_END
        self.canvas.rect("locali", x - LI / 2, low, x + LI / 2, high, net=net)
        for y in ys:
            self.mcon(x, y, net)

    def mcon(self, x, y, net):
        self.canvas.rect("mcon", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2, net=net)
        self.canvas.rect("metal1", x - M1_PAD / 2, y - M1_PAD / 2, x + M1_PAD / 2, y + M1_PAD / 2, net=net)

    def via1(self, x, y, net):
        self.canvas.rect("metal1", x - VIA1_PAD / 2, y - VIA1_PAD / 2, x + VIA1_PAD / 2, y + VIA1_PAD / 2, net=net)
        self.canvas.rect("metal2", x - VIA1_PAD / 2, y - VIA1_PAD / 2, x + VIA1_PAD / 2, y + VIA1_PAD / 2, net=net)
        self.canvas.rect("via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2, net=net)

    def via2(self, x, y, net):
        self.canvas.rect("metal2", x - VIA2_PAD / 2, y - VIA2_PAD / 2, x + VIA2_PAD / 2, y + VIA2_PAD / 2, net=net)
        self.canvas.rect("metal3", x - VIA2_PAD / 2, y - VIA2_PAD / 2, x + VIA2_PAD / 2, y + VIA2_PAD / 2, net=net)
        self.canvas.rect("via2", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2, net=net)

    def via3(self, x, y, net):
        self.canvas.rect("metal3", x - VIA3_PAD / 2, y - M3_PAD / 2, x + VIA3_PAD / 2, y + M3_PAD / 2, net=net)
        self.canvas.rect("metal4", x - VIA3_PAD / 2, y - VIA3_PAD / 2, x + VIA3_PAD / 2, y + VIA3_PAD / 2, net=net)
        self.canvas.rect("via3", x - VIA3 / 2, y - VIA3 / 2, x + VIA3 / 2, y + VIA3 / 2, net=net)

    def poly_contact(self, x, y, net):
        """Poly contact up to met2."""
        self.canvas.rect("poly", x - STRAP / 2, y - STRAP / 2, x + STRAP / 2, y + STRAP / 2, net=net)
        self.canvas.rect("pc", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2, net=net)
        self.canvas.rect("locali", x - STRAP / 2, y - STRAP / 2, x + STRAP / 2, y + STRAP / 2, net=net)
        self.mcon(x, y, net)
        self.via1(x, y, net)

    def tap_stack(self, x, y, net):
        """A contact column's li up to a met4 tap line."""
        self.mcon(x, y, net)
        self.via1(x, y, net)
        self.via2(x, y, net)
        self.via3(x, y, net)

    # ELEMENTS
    def stripe_element(self, x_n, x_p, yc, nets, n_gates, p_gates, tracks):
        """A row of a stripe column: the gates are the column's poly stripes, drawn apart."""
        columns = []
        for kind, x0, width in (("n", x_n, self.plan.tree_n), ("p", x_p, self.plan.tree_p)):
            xs = self.device(kind, x0, yc, width, n_gates if kind == "n" else p_gates, lambda net, y, size: None)
            for x, net, ys in zip(xs, nets, tracks):
                self.contact_column(x, yc, width, net, [yc + y for y in ys])
            columns.append(xs)
        return columns

    def strap_element(self, element):
        """A row of the strap column: each control net on a poly strap above or below the devices."""
        yc = element.y
        widest = max(element.width_n, element.width_p)
        inner = strap_inner(widest)
        top_net = element.n_gates[0]
        straps = {top_net: (yc + inner, yc + inner + STRAP)}
        other = [net for net in (*element.n_gates, *element.p_gates) if net != top_net]
        if len(set(other)) != 1:
            raise ValueError(f"tap_mux: gate controls {element.n_gates} {element.p_gates} need more than two straps")
        straps[other[0]] = (yc - inner - STRAP, yc - inner)
        spans = {net: [self.pc_x - STRAP / 2, self.pc_x + STRAP / 2] for net in straps}

        def gate_extent(net, y, width):
            low, high = straps[net]
            if high > y:
                return y - width / 2 - ENDCAP, high
            return low, y + width / 2 + ENDCAP

        xs = {}
        for kind, x0, width, gates in (("n", self.c_n, element.width_n, element.n_gates),
                                       ("p", self.c_p, element.width_p, element.p_gates)):
            xs[kind] = self.device(kind, x0, yc, width, gates, gate_extent)
            cursor = x0 + SOURCE
            for net in gates:
                spans[net][0] = min(spans[net][0], cursor)
                spans[net][1] = max(spans[net][1], cursor + self.length)
                cursor += self.length + MIDDLE
            for x, net, (offset, _) in zip(xs[kind], element.contacts, element.tracks):
                self.contact_column(x, yc, width, net, [yc + offset])
        for net, (low, high) in straps.items():
            self.canvas.rect("poly", spans[net][0], low, spans[net][1], high, net=net)
            self.poly_contact(self.pc_x, (low + high) / 2, net)
            self.controls.setdefault(net, []).append((self.pc_x, (low + high) / 2))
        for x, net, (offset, channel) in zip(xs["n"], element.contacts, element.tracks):
            if channel:
                self.pin(net, yc + offset, "m1", x)
        return xs

    def pin(self, net, y, kind, start=None):
        self.pins.setdefault(net, []).append((y, kind, start))

    def line(self, net, y, x0, x1):
        self.canvas.rect("metal1", min(x0, x1), y - M1_LINE / 2, max(x0, x1), y + M1_LINE / 2, net=net)


def strap_inner(widest):
    """Centre to the inner edge of a strap: it clears the gates' end caps, and its contact's met1
    pad clears the outer track."""
    return _grid(max(widest / 2 + ENDCAP + POLY_SPACE, TRACK_OFFSET + M1_LINE / 2 + 0.14 + VIA1_PAD / 2 - STRAP / 2))


def row_pitch(tree_n, tree_p):
    """Row pitch of the array: a row holds a tree gate, and two rows a strap-column slot with the
    band between slots. A multiple of 0.02 um keeps the quarter pitch, where the tap lines run, on
    Magic's grid."""
    tree = max(tree_n, tree_p)
    least = max(ROW_MIN, tree + DIFF_SPACE, strap_inner(tree) + STRAP + BAND)
    return round(math.ceil(least / 0.02 - 1e-9) * 0.02, 3)


def _grid(value):
    return round(round(value / 0.005) * 0.005, 3)


def _contacts(yc, width):
    """Centres of the licons along a source or drain of this width."""
    room = width - 2 * CONTACT_END - CONTACT
    if room < -1e-9:
        raise ValueError(f"tap_mux: a width of {width} um holds no contact")
    count = int(room / CONTACT_PITCH + 1e-9) + 1
    first = yc - (count - 1) * CONTACT_PITCH / 2
    return [_grid(first + index * CONTACT_PITCH) for index in range(count)]


# PLACEMENT
def slot_of(level, index):
    """Slot of a V_M node of levels 3 to 7 in the strap column, in order: a node's children lie
    2**(height - 1) slots either side of it."""
    height = level - 3
    return (2 * index + 1) * 2 ** height - 1


def draw(sizing):
    drawing = plan(sizing)
    strip = Strip(drawing)
    canvas = strip.canvas
    pitch = strip.pitch
    rows = drawing.taps // 2
    top = rows * pitch
    quarter = pitch / 4
    offset = TRACK_OFFSET

    def tap_y(tap):
        return (tap // 2 + 0.5) * pitch + (quarter if tap % 2 else -quarter)

    # STRIPE COLUMNS
    # Every row of a stripe column has the same controls, so its gates are poly stripes the
    # height of the array, contacted once below the first row.
    for m in range(rows):
        yc = (m + 0.5) * pitch
        nets = (f"T{2 * m}", f"VM1_{m}", f"T{2 * m + 1}")
        columns = strip.stripe_element(strip.a_n, strip.a_p, yc, nets, ("D3B", "D3"), ("D3", "D3B"),
                                       [[-quarter], [0.0], [quarter]])
        for xs in columns:
            strip.tap_stack(xs[0], tap_y(2 * m), nets[0])
            strip.tap_stack(xs[2], tap_y(2 * m + 1), nets[2])
        # A leaf node runs on to its contact in the level-2 pair, past both devices of it.
        end = SOURCE - CONTACT_GATE - CONTACT / 2
        far = strip.b_n + (end if m % 2 == 0 else strip.pair - end)
        strip.line(nets[1], yc, columns[0][1], far)
    for p in range(rows // 2):
        yc = (2 * p + 1) * pitch
        nets = (f"VM1_{2 * p}", f"VM2_{p}", f"VM1_{2 * p + 1}")
        columns = strip.stripe_element(strip.b_n, strip.b_p, yc, nets, ("D4B", "D4"), ("D4", "D4B"),
                                       [[-pitch / 2], [0.0], [pitch / 2]])
        if p % 2 == 0:
            strip.line(nets[1], yc, columns[1][1], strip.c_p + SOURCE - CONTACT_GATE - CONTACT / 2)
        else:
            # The right child of a level-3 node crosses the strap column between two slots.
            jog = strip.tap_s2 + PTAP / 2
            strip.line(nets[1], yc, columns[1][1], jog + M1_LINE / 2)
            canvas.rect("metal1", jog - M1_LINE / 2, yc - pitch - M1_LINE / 2, jog + M1_LINE / 2, yc + M1_LINE / 2,
                        net=nets[1])
            strip.pin(nets[1], yc - pitch, "m1", jog - M1_LINE / 2)

    # STRIPE CONTACTS
    stripe_nets = {"A": (("D3B", "D3"), ("D3", "D3B")), "B": (("D4B", "D4"), ("D4", "D4B"))}
    levels = ["D3B", "D3", "D4B", "D4"]  # one contact level below the array for each
    for name, starts in (("A", (strip.a_n, strip.a_p)), ("B", (strip.b_n, strip.b_p))):
        last = (rows - 0.5) * pitch if name == "A" else (rows - 1) * pitch
        for x0, nets in zip(starts, stripe_nets[name]):
            for index, net in enumerate(nets):
                gate = x0 + SOURCE + index * (strip.length + MIDDLE)
                low = -STRIPE_DROP * (levels.index(net) + 1)
                high = last + max(drawing.tree_n, drawing.tree_p) / 2 + ENDCAP
                canvas.rect("poly", gate, low - STRAP / 2, gate + strip.length, high, net=net)
                strip.poly_contact(gate + strip.length / 2, low, net)
                strip.controls.setdefault(net, []).append((gate + strip.length / 2, low))

    # STRAP COLUMN
    elements = []
    for level in range(3, drawing.vm_levels + 1):
        bit = f"D{level + drawing.vl_levels - 1}"
        for index in range(2 ** (drawing.vm_levels - level)):
            parent = "VM" if level == drawing.vm_levels else node("VM", level, index)
            left, right = node("VM", level - 1, 2 * index), node("VM", level - 1, 2 * index + 1)
            yc = (2 * slot_of(level, index) + 1) * pitch
            direct = level == 3
            elements.append(Element(yc, (left, parent, right), (f"{bit}B", bit), (bit, f"{bit}B"),
                                    drawing.tree_n, drawing.tree_p,
                                    ((0.0, not direct), (offset, True), (-offset, True))))

    # BOTTOM OF THE STRAP COLUMN
    # The V_L tree with CAL and CALB hangs below the array; its taps come down the channel.
    bottom = []
    for index in range(2 ** (drawing.vl_levels - 1)):
        bottom.append(((f"T{2 * index}", f"VL1_{index}", f"T{2 * index + 1}"), "D0"))
    for level in range(2, drawing.vl_levels + 1):
        for index in range(2 ** (drawing.vl_levels - level)):
            parent = "VL" if level == drawing.vl_levels else node("VL", level, index)
            bottom.append(((node("VL", level - 1, 2 * index), parent, node("VL", level - 1, 2 * index + 1)),
                           f"D{level - 1}"))
    bottom.append((("VL", "C2", f"T{drawing.cal_tap}"), "CAL"))
    start = -STRIPE_DROP * (len(levels) + 1) - MARGIN
    for index, (nets, bit) in enumerate(bottom):
        yc = start - (2 * index + 1) * pitch
        elements.append(Element(yc, nets, (f"{bit}B", bit), (bit, f"{bit}B"), drawing.tree_n, drawing.tree_p,
                                ((0.0, True), (offset, True), (-offset, True))))
    lowest = start - 2 * len(bottom) * pitch

    # The series gate takes the free slot at the top, above the band line below it, so the tree
    # output's wire stays short.
    slots = 2 ** (drawing.vm_levels - 2)
    series_half = strap_inner(max(drawing.series_n, drawing.series_p)) + STRAP
    series_y = _grid(2 * (slots - 1) * pitch + BAND + series_half)
    elements.append(Element(series_y, ("VM", "C1"), ("SM",), ("SMB",), drawing.series_n, drawing.series_p,
                            ((0.0, True), (-offset, True))))
    for element in elements:
        strip.strap_element(element)
    for tap in [*range(2 ** drawing.vl_levels), drawing.cal_tap]:
        strip.pin(f"T{tap}", tap_y(tap), "m4")
    floor = _grid(lowest - pitch)
    roof = _grid(max(top + pitch / 2, series_y + series_half + BAND) + RAIL)
    strip.pin("C1", roof, "edge")
    strip.pin("C2", floor, "edge")

    # CHANNEL
    tracks = _tracks(strip.pins)
    right = _grid(strip.channel + max(tracks.values(), default=0) * TRACK_PITCH + TRACK_PITCH / 2 + MARGIN)
    for net, track in tracks.items():
        x = strip.channel + track * TRACK_PITCH
        ends = [(y, y) if kind == "edge" else (y - M2_LINE / 2, y + M2_LINE / 2) for y, kind, _ in strip.pins[net]]
        canvas.rect("metal2", x - M2_LINE / 2, min(low for low, _ in ends), x + M2_LINE / 2, max(high for _, high in ends),
                    net=net)
        for y, kind, begin in strip.pins[net]:
            if kind == "m1":
                strip.line(net, y, begin, x)
                strip.via1(x, y, net)
            elif kind == "m4":
                strip.via2(x, y, net)
                strip.via3(x, y, net)
        strip.pins[net] = [(y, kind, x) for y, kind, _ in strip.pins[net]]

    # CONTROL LINES
    vm_controls = [f"D{bit}{suffix}" for bit in range(drawing.vl_levels + 2, drawing.vl_levels + drawing.vm_levels)
                   for suffix in ("", "B")]
    others = [net for net in strip.controls if net not in vm_controls]
    places = [_grid(x) for x in _steps(MARGIN + M3_LINE, strip.channel - TRACK_PITCH, M3_PITCH)]
    over_strap = [x for x in places if x > strip.tap_d1]
    if len(over_strap) < len(vm_controls) or len(places) < len(vm_controls) + len(others):
        raise ValueError("tap_mux: the control lines do not fit across the strip")
    lines = dict(zip(vm_controls, over_strap))
    spare = [x for x in places if x not in lines.values()]
    lines.update(zip(sorted(others, key=drawing.ports.index), spare))
    for net, x in lines.items():
        hops = strip.controls[net]
        high = max(y for _, y in hops)
        canvas.rect("metal3", x - M3_LINE / 2, floor, x + M3_LINE / 2, high + VIA2_PAD / 2, net=net)
        for start_x, y in hops:
            # The hop is as wide as the pads at its ends, so no notch is left between them.
            canvas.rect("metal2", min(start_x, x), y - VIA2_PAD / 2, max(start_x, x), y + VIA2_PAD / 2, net=net)
            strip.via2(x, y, net)

    # TAP LINES
    for tap in range(drawing.taps):
        y = tap_y(tap)
        canvas.rect("metal4", 0, y - M4_LINE / 2, right, y + M4_LINE / 2, net=f"T{tap}")

    # WELLS AND TAPS
    canvas.rect("nwell", strip.a_p - WELL_ENCLOSURE, -WELL_ENCLOSURE, strip.b_p + strip.pair + WELL_ENCLOSURE,
                top + WELL_ENCLOSURE)
    crown = max(top, series_y + series_half)
    canvas.rect("nwell", strip.c_p - WELL_ENCLOSURE, lowest, strip.tap_d2 + TAP + WELL_ENCLOSURE,
                crown + WELL_ENCLOSURE)
    for x, low, high, kind, net in ((strip.tap_s1, 0, top, "p", "VSS"), (strip.tap_d1, 0, top, "n", "VDD"),
                                    (strip.tap_s2, lowest + WELL_ENCLOSURE, crown, "p", "VSS"),
                                    (strip.tap_d2, lowest + WELL_ENCLOSURE, crown, "n", "VDD")):
        diffusion, contact, width = ("mvpsd", "mvpsc", PTAP) if kind == "p" else ("mvnsd", "mvnsc", TAP)
        canvas.rect(diffusion, x, low, x + width, high, net=net)
        centre = x + width / 2
        for y in _steps(low + 0.3, high - 0.3, TAP_PITCH):
            canvas.rect(contact, centre - CONTACT / 2, y - CONTACT / 2, centre + CONTACT / 2, y + CONTACT / 2, net=net)
        rail = floor + RAIL / 2 if net == "VSS" else roof - RAIL / 2
        canvas.rect("locali", centre - LI / 2, min(low, rail), centre + LI / 2, max(high, rail), net=net)
        strip.mcon(centre, rail, net)
    canvas.rect("metal1", 0, floor, right, floor + RAIL, net="VSS")
    canvas.rect("metal1", 0, roof - RAIL, right, roof, net="VDD")

    # PORTS
    # Port numbers follow the subcircuit's port order, so Magic's and the netlist's agree.
    number = {name: index for index, name in enumerate(drawing.ports, start=1)}
    for tap in range(drawing.taps):
        y = tap_y(tap)
        canvas.port(f"T{tap}", number[f"T{tap}"], "metal4", 0, y - M4_LINE / 2, LABEL, y + M4_LINE / 2)
    for net, x in lines.items():
        canvas.port(net, number[net], "metal3", x - M3_LINE / 2, floor, x + M3_LINE / 2, floor + LABEL)
    for net, edge in (("C1", roof - LABEL), ("C2", floor)):
        x = strip.channel + tracks[net] * TRACK_PITCH
        canvas.port(net, number[net], "metal2", x - M2_LINE / 2, edge, x + M2_LINE / 2, edge + LABEL)
    canvas.port("VDD", number["VDD"], "metal1", 0, roof - RAIL, LABEL, roof)
    canvas.port("VSS", number["VSS"], "metal1", 0, floor, LABEL, floor + RAIL)
    canvas.outline = (0, floor, right, roof)
    return canvas


def _steps(low, high, step):
    found = []
    value = low
    while value <= high + 1e-9:
        found.append(value)
        value += step
    return found


def _tracks(pins):
    """Channel track of each net with two or more pins, first fit in order of the lowest pin."""
    spans = []
    for net, found in pins.items():
        if len(found) < 2:
            raise ValueError(f"tap_mux: net {net} reaches the channel only once")
        ys = [y for y, _, _ in found]
        spans.append((min(ys), max(ys), net))
    ends = []
    tracks = {}
    for low, high, net in sorted(spans):
        for index, end in enumerate(ends):
            if end + TRACK_GAP <= low:
                ends[index] = high
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(high)
    return tracks


def write(sizing_path="design/sizing.json", out="layout/tap_mux.tcl"):
    sizing = json.loads(Path(sizing_path).read_text())
    text = draw(sizing).tcl()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return out
