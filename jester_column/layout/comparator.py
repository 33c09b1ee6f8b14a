import dataclasses
import json
import math
from pathlib import Path

from ..schematic import comparator as circuit
from . import cap_pair
from .magic import GRID, Canvas
from .tap_mux import (CONTACT, CONTACT_END, CONTACT_GATE, ENDCAP, LABEL, LI, LI_END, M1_PAD, M2_LINE, M3_LINE, M3_PAD, MARGIN,
                      MIDDLE, POLY_SPACE, PTAP, RAIL, SOURCE, STRAP, TAP, TAP_PITCH, TAP_SPACE_N, TAP_SPACE_P, VIA1, VIA1_PAD, VIA2,
                      VIA2_PAD, VIA3, VIA3_PAD, WELL_ENCLOSURE, _contacts, _grid, _steps)

# DRAWING RULES (um)
WIDTH_MAX = 24.0       # the column pitch less a micron between neighbours; free
LENGTH_MIN = 0.5       # thick-oxide gate length; rule minimum (hvpoly.13)
FINGER_MIN = 0.42      # thick-oxide gate width; rule minimum (difftap.2)
FINGER_MAX = 4.0       # widest finger drawn while a row has room for more; free
UNIT_MIN = 1.0         # MIM side; rule minimum (capm.1)
STRAP_GAP = 0.2        # gate strap to its diffusion; free (poly.4, 0.075)
REACH = 0.32           # diffusion end to a gate contact's centre; rule minimum (licon.9 0.235 + half a licon)
CLEAR = 0.36           # diffusion edge to a track, so li from the rows either side stays apart; free (li.3 + li.5 + li)
HOP = 0.55             # met2 hops and via pads at different heights; free (VIA2_PAD + met2.2 0.14)
TRACK_STEP = 0.55      # a gate contact's met1 pad to a met1 track; free (VIA1_PAD / 2 + met1.2 + M1_PAD / 2)
DEVICE_GAP = 1.0       # diffusion to diffusion along a row, a gate contact between; free
PITCH = 0.7            # met3 and met4 lines down the left side; free (met3.2 0.3 + M3_LINE)
WELL_SPACE_N = 0.43    # thick-oxide n-well to n diffusion or p tap; rule minimum (hvdifftap.18, hvdifftap.20)
PTAP_SPACE = 0.76      # p tap to p diffusion in a well or an n tap; rule minimum (diff/tap.20 + diff/tap.17)
WELL_GAP = 0.76        # inverter n diffusion to p diffusion across the well edge; free (WELL_SPACE_N + diff/tap.17)
HVI_OVER = 0.185       # hvi past thick-oxide diffusion, as Magic writes it
HVI_SPACE = 0.7        # hvi to hvi; rule minimum (hvi.2a)
TAP_CLEAR = 0.55       # gate strap centre to the centre of the n tap over it; free (VIA1_PAD / 2 + met1.2 + RAIL / 2)
GATE_STUB = 0.33       # poly from the inverter gate to its contact, between the two diffusions; free (poly.1a 0.15)
LANE = 1.0             # lane at the right edge for REF's feed and the VSS line under it; free
FEED = 0.3             # width of REF's met4; rule minimum (met4.1)
SHIELD = 0.3           # width of the VSS met2 under REF's feed, no wider than the feed; free (met2.1, 0.14)
LINE = 0.5             # width of the reference lines VA, VB and VC on met1; free
LINE_STEP = 0.9        # between the reference lines; free (met1.2 + LINE)
LINE_X = 0.65          # between the reference lines' met2 up the switch column; free (met2.2 + VIA2_PAD)
SWITCH_X = 1.6         # cell edge to the trim switches, past the tap column; free (licon.9 from the tap)
SWITCH_PAD = 0.35      # switch diffusion to the mcon of its contacts' li; free (li.3 + half an li pad)
TAIL_TRACK = 0.45      # the clock inverters' well to TAIL's met1 track; free (met1.2 past their VDD rail)
GATE_CLEAR = 0.3       # the RST gates to the REF and TOP stubs that pass them; free (met1 and li clear of poly)
BAR_SPACE = 0.3        # RST's poly bar to the reset pair's diffusion; free (licon.14 0.19 + half a licon)
FEED_STEP = 0.8        # VCM's contact to REF's feed; free
LINE_CLEAR = 0.6       # last reference line to the first switch pair; free (met1.2 + a met1 pad)
TAP_X = 0.4            # cell edge to the trim's tap column; free
M2_SPACE = 0.3         # around the VSS met2 pieces; free (met2.2, 0.14)
M3_SPACE = 0.3         # met3 to met3; rule minimum (met3.2)
OVERLAP = 0.1          # into a port shape of the replica; free
STUB = 0.32            # width of a control's met2 stub, as wide as the pads at its ends; free (met2.1 0.14)
CAP_SPACE = 0.9        # capm to capm on one plate; free (capm.2a, 0.84)
ELEMENT_GAP = 1.6      # capm to capm of two trim elements; free (capm.11 1.34 + capm.3 0.14)
MCON_SPACE = 0.19      # mcon to mcon; rule minimum (mcon.2)
PLATE = 0.14           # met3 around capm; rule minimum (capm.3)
MIMCC = 0.5            # side of a unit's mimcc, as in cap_pair; free (via3.1 + 2 via3.4, 0.32)
MIMCC_OVER = 0.005     # met4 past a mimcc; rule minimum (met4.3 - via3.4)
STRAP4 = MIMCC + 2 * MIMCC_OVER   # met4 strap over a row of units' mimcc, as wide as the mimcc needs
TAB = 0.6              # via2 pad to the first capm of its plate; free (capm.8 0.1 + capm.3)
CAP_CLEAR = 1.4        # capm to unrelated met3; free (capm.11, 1.34)
PER_ROW = 8            # trim units across, at most
STRIP_GAP = 0.6        # between the switch pairs of two elements, a met1 pad each side; free (diff/tap.15a 0.3)
VIA4 = 1.2             # via4 square, and its met4 pad; free (via4.1 + 2 via4.4, 1.18)
MET5 = 1.6             # met5 around a via4; rule minimum (met5.1)
REPLICA_GAP = 0.6      # replica to the cell's left edge, the VA line between; free
REPLICA_TOP = 1.5      # above the replica, for the VA line to the trim chains; free
LEFT = 0.55            # cell edge to the first line down the left side; free
JOINT_X = 0.3          # CLKB's gate contact to the pair's start; free (li.3 0.17 to TAIL's joint)
CAP_X = 2 * HVI_OVER + HVI_SPACE   # output inverter to the gate capacitor, hvi to hvi; rule minimum (hvi.2a)

ORIENTATION = "v"      # the replica upside down, its C1 and C2 buses facing the trim array
MIRROR = {"REF": "TOP", "GR": "GT", "Q": "P", "OUTP": "OUTN", "OUTN": "OUTP", "DB": "D"}


class DrawError(ValueError):
    pass


# FINGERS
def span(count, length):
    return 2 * SOURCE + count * length + (count - 1) * MIDDLE


def fingers(width, length, room):
    """Even finger count for a device: the fewest with fingers no wider than FINGER_MAX that fit in
    room along the row, else the most that fit, else None."""
    counts = [count for count in range(2, 64, 2) if width / count >= FINGER_MIN - 1e-9]
    fitting = [count for count in counts if span(count, length) <= room + 1e-9]
    if not fitting:
        return None
    narrow = [count for count in fitting if width / count <= FINGER_MAX + 1e-9]
    return narrow[0] if narrow else fitting[-1]


def positions(start, count, length):
    """Contact centres and gate extents along a device of count fingers from start."""
    contacts, gates = [], []
    cursor = start + SOURCE
    contacts.append(cursor - CONTACT_GATE - CONTACT / 2)
    for index in range(count):
        gates.append((cursor, cursor + length))
        cursor += length
        contacts.append(cursor + CONTACT_GATE + CONTACT / 2)
        cursor += MIDDLE
    return contacts, gates


def _up(value):
    """value rounded up onto the grid, so that rows stacked on an off-grid width stay on it."""
    return _grid(math.ceil(round(value / GRID, 6)) * GRID)


def _spots(centre, width):
    # A centre half a grid step off would round neighbouring licons to 0.335 um apart, under licon.2.
    return _contacts(_grid(math.floor(round(centre / GRID, 6)) * GRID), width)


# CANVAS WITH THE REPLICA
class Layout(Canvas):
    """A Canvas that also places cap_pair whole, as a subcell found on the mag path."""

    def __init__(self):
        super().__init__("comparator", "jester_column/layout/comparator.py")
        self.instances = []

    def instance(self, cell, x, y, orientation):
        self.instances.append((cell, _grid(x), _grid(y), orientation))

    def tcl(self, mag_dir="build/mag", gds_dir="build/gds"):
        lines = super().tcl(mag_dir, gds_dir).split("\n")
        place = [f"addpath {mag_dir}"]
        for cell, x, y, orientation in self.instances:
            place += [f"box {x}um {y}um {x}um {y}um", f"getcell {cell} {orientation}"]
        at = lines.index("# DRAWING") + 1
        return "\n".join(lines[:at] + place + lines[at:])


class Painter:
    """Drawing helpers over one frame: y = axis + side * d in the latch, or plain y elsewhere."""

    def __init__(self, canvas, axis=0.0, side=1, names=None):
        self.canvas = canvas
        self.axis = axis
        self.side = side
        self.names = names or {}

    def net(self, name):
        return self.names.get(name, name)

    def y(self, d):
        return self.axis + self.side * d

    def rect(self, layer, x0, d0, x1, d1, net=None):
        self.canvas.rect(layer, x0, self.y(d0), x1, self.y(d1), net=self.net(net) if net else None)

    def square(self, layer, x, d, size, net=None, height=None):
        self.rect(layer, x - size / 2, d - (height or size) / 2, x + size / 2, d + (height or size) / 2, net)

    def mcon(self, x, d, net):
        self.square("mcon", x, d, CONTACT, net)
        self.square("metal1", x, d, VIA1_PAD, net)

    def via1(self, x, d, net):
        self.square("metal1", x, d, VIA1_PAD, net)
        self.square("via1", x, d, VIA1, net)
        self.square("metal2", x, d, VIA2_PAD, net)

    def via2(self, x, d, net, tall=True):
        self.square("metal2", x, d, VIA2_PAD, net)
        self.square("via2", x, d, VIA2, net)
        self.square("metal3", x, d, VIA2_PAD, net, height=M3_PAD if tall else None)

    def via3(self, x, d, net):
        self.square("metal3", x, d, VIA3_PAD, net, height=M3_PAD)
        self.square("via3", x, d, VIA3, net)
        self.square("metal4", x, d, VIA3_PAD, net, height=M3_PAD)

    def poly_contact(self, x, d, net):
        self.square("poly", x, d, STRAP, net)
        self.square("pc", x, d, CONTACT, net)
        self.square("locali", x, d, STRAP, net)

    def contact_column(self, kind, x, low, high, net, reach, pad=True):
        """Licons along a source or drain from d low to high, li on to d reach, with an mcon there
        unless a track or a tap's li takes it."""
        contact = {"n": "mvndc", "p": "mvpdc"}[kind]
        spots = _spots((low + high) / 2, high - low)
        for d in spots:
            self.square(contact, x, d, CONTACT, net)
        ends = spots + [reach]
        self.rect("locali", x - LI / 2, min(ends) - CONTACT / 2 - LI_END, x + LI / 2, max(ends) + CONTACT / 2 + LI_END,
                  net)
        if pad:
            self.mcon(x, reach, net)

    def track(self, net, d, x0, x1, columns=()):
        """A met1 track, and li along it joining the contact columns that reach it."""
        self.rect("metal1", min(x0, x1) - M1_PAD / 2, d - M1_PAD / 2, max(x0, x1) + M1_PAD / 2, d + M1_PAD / 2, net)
        if columns:
            height = CONTACT + 2 * LI_END
            self.rect("locali", min(columns) - LI / 2, d - height / 2, max(columns) + LI / 2, d + height / 2, net)
        last = None
        for x in sorted(columns):
            if last is None or x - last >= CONTACT + MCON_SPACE:
                self.square("mcon", x, d, CONTACT, net)
                last = x

    def hop(self, net, d, x0, x1):
        self.rect("metal2", min(x0, x1) - VIA2_PAD / 2, d - VIA2_PAD / 2, max(x0, x1) + VIA2_PAD / 2,
                  d + VIA2_PAD / 2, net)


@dataclasses.dataclass
class Row:
    """A device drawn across: diffusion from x0 along, d0 to d0 + width across, gates up and down."""
    kind: str
    x0: float
    d0: float
    width: float
    length: float
    count: int
    nets: list       # contact nets, left to right
    gate: str

    @property
    def x1(self):
        return self.x0 + span(self.count, self.length)

    @property
    def d1(self):
        return self.d0 + self.width

    def layout(self):
        return positions(self.x0, self.count, self.length)


TRACKED = ("TAIL", "Q", "OUTP", "VDD")


def paint_row(paint, row, strap_d, contact_x, reaches, pads=True):
    """Diffusion, contacts and gates of one device row. Gates reach a strap centred at strap_d,
    which runs on to the gate contact at contact_x. reaches gives each contact net's track; without
    pads, every contact column ends on li it reaches, such as a tap strip's."""
    diffusion = {"n": "mvndiff", "p": "mvpdiff"}[row.kind]
    paint.rect(diffusion, row.x0, row.d0, row.x1, row.d1)
    contacts, gates = row.layout()
    for x, net in zip(contacts, row.nets):
        paint.contact_column(row.kind, x, row.d0 + CONTACT_END, row.d1 - CONTACT_END, net, reaches[net],
                             pad=pads and net not in TRACKED)
    below = strap_d < row.d0
    for low, high in gates:
        if below:
            paint.rect("poly", low, strap_d, high, row.d1 + ENDCAP, row.gate)
        else:
            paint.rect("poly", low, row.d0 - ENDCAP, high, strap_d, row.gate)
    ends = [gates[0][0], gates[-1][1], contact_x]
    paint.rect("poly", min(ends), strap_d - STRAP / 2, max(ends), strap_d + STRAP / 2, row.gate)
    paint.poly_contact(contact_x, strap_d, row.gate)
    paint.mcon(contact_x, strap_d, row.gate)
    return contacts


# CIRCUIT CHECKS
def check(plan):
    for name, value in (("input_length", plan.input_length), ("tail_length", plan.tail_length),
                        ("latch_n_length", plan.latch_n_length), ("latch_p_length", plan.latch_p_length),
                        ("length", plan.length)):
        if value < LENGTH_MIN - 1e-9:
            raise DrawError(f"comparator: {name} = {value} um is below the thick-oxide gate length of {LENGTH_MIN} um")
    for name, value in (("input_width", plan.input_width), ("latch_n_width", plan.latch_n_width),
                        ("latch_p_width", plan.latch_p_width), ("precharge_width", plan.precharge_width),
                        ("inverter_n_width", plan.inverter_n_width), ("inverter_p_width", plan.inverter_p_width),
                        ("reset_width", plan.reset_width), ("switch_width", plan.switch_width),
                        ("isolation_width", plan.isolation_width), ("clock_n_width", plan.clock_n_width),
                        ("clock_p_width", plan.clock_p_width)):
        if value < FINGER_MIN - 1e-9:
            raise DrawError(f"comparator: {name} = {value} um is below the thick-oxide gate width of {FINGER_MIN} um")
    if plan.tail_width / 2 < FINGER_MIN - 1e-9:
        raise DrawError(f"comparator: tail_width = {plan.tail_width} um cannot be split into two mirrored fingers "
                        f"of at least {FINGER_MIN} um")
    if plan.unit_side < UNIT_MIN - 1e-9:
        raise DrawError(f"comparator: unit_side = {plan.unit_side} um is below the MIM minimum of {UNIT_MIN} um")


# LATCH
@dataclasses.dataclass
class Latch:
    """Heights above the axis (d) and places across (x) of one half of the latch; the other half is
    its mirror image with the nets of MIRROR exchanged."""
    plan: object
    x_clk: float
    x_out: dict
    x_vss: float
    x_row: float
    tail: Row
    pair: Row
    latch_n: Row
    precharge: Row
    latch_p: Row
    inverter_n: Row
    inverter_p: Row
    clock: "Clock"
    cap: Row          # the pair's gate capacitor, beyond the output inverter
    d_tail: float
    d_strap: float
    d_q: float
    d_strap_n: float
    d_out: float
    d_strap_pre: float
    d_strap_p: float
    d_vdd: float
    d_vss: float
    d_gap: float
    d_vddl: float
    d_strap_cap: float
    top: float
    x_pair_contact: float
    x_reset: float
    x_switch_bar: float
    x_vcm: float
    right: float

    @property
    def x_guard(self):
        return self.x_clk + PITCH

    @property
    def x_inverter_contact(self):
        return self.inverter_n.x1 + REACH

    @property
    def d_switch(self):
        """Height of the isolation switch's contact on GR, beyond the reset pair's contact on REF."""
        return MIDDLE / 2 + self.plan.length + 2 * CONTACT_GATE + CONTACT + self.plan.length + CONTACT_GATE + \
            CONTACT / 2

    @property
    def x_plate(self):
        """REF's and TOP's contacts on the reset column, and their met1 up to the stubs."""
        return self.x_reset + min(self.plan.reset_width, self.plan.isolation_width) / 2

    @property
    def x_clkd(self):
        """CLKD's line, under the gate contacts left of the rows."""
        return self.x_row - REACH


@dataclasses.dataclass
class Clock:
    """The two clock inverters, CLK to CLKB to CLKD, on the axis left of the tail; heights from the
    axis up. The nfets share VSS and the pfets VDD in the middle of a two-finger row each."""
    n: Row
    p: Row
    d_gap: float
    d_tap: float
    top: float
    x_in: float     # CLK's gate contact
    x_out: float    # CLKB's gate contact


def clock_layout(plan, x_row):
    length = plan.length
    n = Row("n", x_row, _up(PTAP / 2 + TAP_SPACE_N), plan.clock_n_width, length, 2, ["CLKB", "VSS", "CLKD"], "CLK")
    p = Row("p", x_row, _up(n.d1 + WELL_GAP), plan.clock_p_width, length, 2, ["CLKB", "VDD", "CLKD"], "CLK")
    d_tap = _up(p.d1 + TAP_SPACE_P + TAP / 2)
    return Clock(n, p, _grid(n.d1 + WELL_GAP / 2), d_tap, d_tap + TAP / 2 + WELL_ENCLOSURE, x_row - REACH,
                 n.x1 + REACH)


def latch_layout(plan, room=WIDTH_MAX):
    # CLK, a VSS guard, OUTN, OUTP and the VSS tap column, so OUTN and OUTP see the same neighbours
    x_clk = LEFT
    x_out = {"OUTN": x_clk + 2 * PITCH, "OUTP": x_clk + 3 * PITCH}
    x_vss = x_clk + 4 * PITCH
    x_row = x_vss + PTAP / 2 + PTAP_SPACE
    length = plan.length

    # INPUT BAND
    # The clock inverters sit above the axis, under the REF half's tail; the TOP half keeps the same
    # heights, so the band is as tall below the axis as above it.
    clock = clock_layout(plan, x_row)
    d_tail = _up(clock.top + TAIL_TRACK)
    d_strap = _grid(max(d_tail + TRACK_STEP, MIDDLE / 2 + length + GATE_CLEAR))
    d1 = d_strap + STRAP / 2 + STRAP_GAP
    # The tail is drawn as one finger in each half, so the halves stay mirror images; LVS merges the two.
    tail = Row("n", x_row, d1, plan.tail_width / 2, plan.tail_length, 1, ["VSS", "TAIL"], "CLKD")
    # TAIL's joint runs down the pair's first contact, past CLKB's gate contact.
    x_pair = max(tail.x1 + DEVICE_GAP, clock.x_out + JOINT_X)

    # Right of the pair: its gate contact, the reset pair and isolation switches, CLKB's bar, VCM's
    # contact and REF's feed.
    bar = STRAP / 2 + POLY_SPACE + STRAP + BAR_SPACE
    column = max(plan.reset_width, plan.isolation_width)
    right_zone = REACH + bar + column + ENDCAP + POLY_SPACE + STRAP + BAR_SPACE + FEED_STEP + LANE / 2 + MARGIN
    count = fingers(plan.input_width, plan.input_length, room - right_zone - x_pair)
    if count is None:
        raise DrawError(f"comparator: an input pair of {plan.input_width} x {plan.input_length} um does not fit "
                        f"across the {room} um column")
    names = ["TAIL" if index % 2 == 0 else "Q" for index in range(count + 1)]
    pair = Row("n", x_pair, d1, plan.input_width / count, plan.input_length, count, names, "GR")
    x_pair_contact = pair.x1 + REACH
    x_reset = x_pair_contact + bar
    x_switch_bar = x_reset + column + ENDCAP + POLY_SPACE
    x_vcm = x_switch_bar + STRAP + BAR_SPACE
    right = x_vcm + FEED_STEP + LANE / 2 + MARGIN

    # LATCH ROWS
    d_q = _up(max(tail.d1, pair.d1) + CLEAR)
    count_n = fingers(plan.latch_n_width, plan.latch_n_length, room) or 1
    d_n = d_q + CLEAR
    # Where the latch nfet ends short of the pair, their hvi meet corner to corner and Magic leaves
    # them apart, so the nfet goes up until the corners are HVI_SPACE apart.
    across = x_pair - (x_row + span(count_n, plan.latch_n_length)) - 2 * HVI_OVER
    if -1e-9 < across < HVI_SPACE:
        d_n = max(d_n, _up(pair.d1 + 2 * HVI_OVER + math.sqrt(HVI_SPACE ** 2 - across ** 2)))
    latch_n = Row("n", x_row, d_n, plan.latch_n_width / count_n, plan.latch_n_length, count_n,
                  ["Q" if index % 2 == 0 else "OUTP" for index in range(count_n + 1)], "OUTN")
    d_strap_n = _up(latch_n.d1 + STRAP_GAP + STRAP / 2)
    d_out = d_strap_n + HOP
    d_strap_pre = d_out + HOP
    d3 = d_strap_pre + STRAP / 2 + STRAP_GAP
    # The precharge starts where the latch nfet does, so its Q contact reaches the Q track on the li
    # of the nfet's first source column, straight below it.
    precharge = Row("p", x_row, d3, plan.precharge_width, length, 2, ["Q", "VDD", "OUTP"], "CLKD")
    count_p = fingers(plan.latch_p_width, plan.latch_p_length, room) or 1
    latch_p = Row("p", precharge.x1 + DEVICE_GAP, d3, plan.latch_p_width / count_p, plan.latch_p_length, count_p,
                  ["VDD" if index % 2 == 0 else "OUTP" for index in range(count_p + 1)], "OUTN")
    d_strap_p = _up(latch_p.d1 + STRAP_GAP + STRAP / 2)
    d_vdd = max(precharge.d1, latch_p.d1) + TAP_SPACE_P + TAP / 2
    d_vdd = _up(max(d_vdd, d_strap_p + TAP_CLEAR))
    d_vss = d_vdd + TAP / 2 + WELL_ENCLOSURE + WELL_SPACE_N + PTAP / 2

    # INVERTER
    d4 = d_vss + PTAP / 2 + TAP_SPACE_N
    inverter_n = Row("n", latch_p.x0, d4, plan.inverter_n_width, length, 1, ["VSS", "DB"], "OUTP")
    inverter_p = Row("p", latch_p.x0, _up(inverter_n.d1 + WELL_GAP), plan.inverter_p_width, length, 1,
                     ["VDDL", "DB"], "OUTP")
    d_gap = inverter_n.d1 + WELL_GAP / 2
    d_vddl = _up(inverter_p.d1 + TAP_SPACE_P + TAP / 2)

    # GATE CAPACITOR
    # A copy of the input device on VSS, right of the output inverter, with its sources and drains
    # on the VSS strip below it and its strap above, clear of the VDDL rail.
    x_cap = _up(max(inverter_n.x1, inverter_p.x1) + CAP_X)
    cap_room = room - x_cap - LANE - MARGIN
    count_cap = fingers(plan.gate_cap_width, plan.input_length, cap_room)
    if count_cap is None:
        raise DrawError(f"comparator: a gate capacitor of {plan.gate_cap_width} x {plan.input_length} um does not fit "
                        f"in the {cap_room:.2f} um beside the output inverter")
    cap = Row("n", x_cap, d4, plan.gate_cap_width / count_cap, plan.input_length, count_cap, ["VSS"] * (count_cap + 1),
              "GR")
    d_strap_cap = _up(max(cap.d1 + STRAP_GAP + STRAP / 2, d_vddl + TAP_CLEAR))
    top = max(d_vddl + TAP / 2 + WELL_ENCLOSURE, _up(d_strap_cap + VIA2_PAD / 2 + MARGIN))
    right = max(right, cap.x1 + LANE + MARGIN)
    return Latch(plan, x_clk, x_out, x_vss, x_row, tail, pair, latch_n, precharge, latch_p, inverter_n, inverter_p,
                 clock, cap, d_tail, d_strap, d_q, d_strap_n, d_out, d_strap_pre, d_strap_p, d_vdd, d_vss, d_gap,
                 d_vddl, d_strap_cap, top, x_pair_contact, x_reset, x_switch_bar, x_vcm, right)


def draw_half(canvas, layout, axis, side, width, x_feed):
    """One half of the latch: the REF side above the axis, the TOP side below."""
    paint = Painter(canvas, axis, side, {} if side > 0 else MIRROR)
    lay = layout
    tail, pair, latch_n, precharge, latch_p = lay.tail, lay.pair, lay.latch_n, lay.precharge, lay.latch_p
    x_left = min(lay.x_out.values())

    # DEVICES
    reach = {"TAIL": lay.d_tail, "Q": lay.d_q, "VSS": tail.d0 + tail.width / 2}
    tail_contacts = paint_row(paint, tail, lay.d_strap, tail.x1 + REACH, reach)
    pair_contacts = paint_row(paint, pair, lay.d_strap, lay.x_pair_contact, reach)
    reach = {"Q": lay.d_q, "OUTP": lay.d_out, "VDD": lay.d_vdd}
    n_contacts = paint_row(paint, latch_n, lay.d_strap_n, latch_n.x0 - REACH, reach)
    pre_contacts = paint_row(paint, precharge, lay.d_strap_pre, precharge.x0 - REACH, reach)
    p_contacts = paint_row(paint, latch_p, lay.d_strap_p, latch_p.x0 - REACH, reach)

    # GATE CONTACTS TO THE LINES DOWN THE LEFT
    # Each half's cross-coupled hops and its output track run out to the farther line, so OUTN and
    # OUTP each pass under the other's line once.
    for x, d in ((tail.x1 + REACH, lay.d_strap), (precharge.x0 - REACH, lay.d_strap_pre)):
        paint.via1(x, d, "CLKD")
        paint.hop("CLKD", d, x, lay.x_clkd)
        paint.via2(lay.x_clkd, d, "CLKD")
    for x, d in ((latch_n.x0 - REACH, lay.d_strap_n), (latch_p.x0 - REACH, lay.d_strap_p)):
        gate = paint.net("OUTN")
        paint.via1(x, d, "OUTN")
        paint.hop("OUTN", d, x, x_left)
        paint.via2(lay.x_out[gate], d, "OUTN")

    # TRACKS
    tail_columns = [tail_contacts[1]] + [x for x, net in zip(pair_contacts, pair.nets) if net == "TAIL"]
    paint.track("TAIL", lay.d_tail, min(tail_columns), max(tail_columns), tail_columns)
    q_contacts = [x for x, net in zip(pair_contacts, pair.nets) if net == "Q"]
    q_contacts += [x for x, net in zip(n_contacts, latch_n.nets) if net == "Q"]
    paint.track("Q", lay.d_q, min(q_contacts), max(q_contacts), q_contacts)
    out_contacts = [x for x, net in zip(n_contacts, latch_n.nets) if net == "OUTP"]
    out_contacts += [x for x, net in zip(p_contacts, latch_p.nets) if net == "OUTP"] + [pre_contacts[2]]
    x_inverter = lay.x_inverter_contact
    paint.track("OUTP", lay.d_out, x_left, max(out_contacts + [x_inverter]), out_contacts)
    own = paint.net("OUTP")
    paint.via1(lay.x_out[own], lay.d_out, "OUTP")
    paint.via2(lay.x_out[own], lay.d_out, "OUTP")

    # TAIL'S SOURCE TO THE TAP COLUMN
    low, high = tail.d0 + CONTACT_END, tail.d1 - CONTACT_END
    paint.rect("locali", lay.x_vss, low, tail_contacts[0], high, "VSS")
    paint.mcon(lay.x_vss, tail.d0 + tail.width / 2, "VSS")
    paint.via1(lay.x_vss, tail.d0 + tail.width / 2, "VSS")
    paint.via2(lay.x_vss, tail.d0 + tail.width / 2, "VSS")

    # INVERTER
    inverter_n, inverter_p = lay.inverter_n, lay.inverter_p
    d_out_pad = inverter_p.d0 + inverter_p.width / 2
    paint.rect("mvndiff", inverter_n.x0, inverter_n.d0, inverter_n.x1, inverter_n.d1)
    paint.rect("mvpdiff", inverter_p.x0, inverter_p.d0, inverter_p.x1, inverter_p.d1)
    n_spots, gates = inverter_n.layout()
    low, high = gates[0]
    paint.rect("poly", low, inverter_n.d0 - ENDCAP, high, inverter_p.d1 + ENDCAP, "OUTP")
    paint.rect("poly", low, lay.d_gap - GATE_STUB / 2, x_inverter, lay.d_gap + GATE_STUB / 2, "OUTP")
    paint.poly_contact(x_inverter, lay.d_gap, "OUTP")
    paint.mcon(x_inverter, lay.d_gap, "OUTP")
    paint.via1(x_inverter, lay.d_gap, "OUTP")
    paint.via1(x_inverter, lay.d_out, "OUTP")
    paint.rect("metal2", x_inverter - VIA2_PAD / 2, lay.d_out, x_inverter + VIA2_PAD / 2, lay.d_gap, "OUTP")
    paint.contact_column("n", n_spots[0], inverter_n.d0 + CONTACT_END, inverter_n.d1 - CONTACT_END, "VSS", lay.d_vss,
                         pad=False)
    paint.contact_column("n", n_spots[1], inverter_n.d0 + CONTACT_END, inverter_n.d1 - CONTACT_END, "DB", d_out_pad)
    paint.contact_column("p", n_spots[0], inverter_p.d0 + CONTACT_END, inverter_p.d1 - CONTACT_END, "VDDL",
                         lay.d_vddl, pad=False)
    paint.contact_column("p", n_spots[1], inverter_p.d0 + CONTACT_END, inverter_p.d1 - CONTACT_END, "DB", d_out_pad)
    paint.via1(n_spots[1], d_out_pad, "DB")
    paint.rect("metal2", 0, d_out_pad - VIA2_PAD / 2, n_spots[1], d_out_pad + VIA2_PAD / 2, "DB")

    # WELLS, TAPS AND RAILS
    x_end = max(latch_p.x1, precharge.x1)
    paint.rect("nwell", lay.x_row - WELL_ENCLOSURE, precharge.d0 - WELL_ENCLOSURE, x_end + WELL_ENCLOSURE,
               lay.d_vdd + TAP / 2 + WELL_ENCLOSURE)
    x_inv_end = inverter_p.x1
    paint.rect("nwell", inverter_p.x0 - WELL_ENCLOSURE, inverter_p.d0 - WELL_ENCLOSURE, x_inv_end + WELL_ENCLOSURE,
               lay.top)
    for x0, x1, d, net in ((lay.x_row, x_end, lay.d_vdd, "VDD"), (inverter_p.x0, x_inv_end, lay.d_vddl, "VDDL")):
        tap_strip(paint, "n", x0, x1, d, net)
    tap_strip(paint, "p", lay.x_vss - PTAP / 2, x_feed + LANE / 2, lay.d_vss, "VSS")
    for d, net in ((lay.d_vdd, "VDD"), (lay.d_vss, "VSS"), (lay.d_vddl, "VDDL")):
        paint.rect("metal1", 0, d - RAIL / 2, width, d + RAIL / 2, net)

    # GATE CAPACITOR
    cap = lay.cap
    paint_row(paint, cap, lay.d_strap_cap, lay.x_pair_contact, {"VSS": lay.d_vss}, pads=False)

    # GR SPINE
    # GR climbs on met2 from its isolation switch past the pair's strap to the capacitor's strap; it
    # crosses the rails alone, and its mirror image on GT crosses the same ones.
    x_spine = lay.x_pair_contact
    d_switch = lay.d_switch
    for d in (d_switch, lay.d_strap, lay.d_strap_cap):
        paint.via1(x_spine, d, "GR")
    paint.rect("metal2", x_spine - M2_LINE / 2, d_switch, x_spine + M2_LINE / 2, lay.d_strap_cap, "GR")

    # REF STUB
    paint.rect("metal1", lay.x_plate - VIA1_PAD / 2, lay.d_strap - VIA1_PAD / 2, width, lay.d_strap + VIA1_PAD / 2, "REF")
    return paint


def tap_strip(paint, kind, x0, x1, d, net):
    """A tap strip along x centred at d, contacted every TAP_PITCH, with li over it."""
    size = TAP if kind == "n" else PTAP
    layer, contact = ("mvnsd", "mvnsc") if kind == "n" else ("mvpsd", "mvpsc")
    paint.rect(layer, x0, d - size / 2, x1, d + size / 2, net)
    spots = _steps(x0 + size, x1 - size, TAP_PITCH) or [(x0 + x1) / 2]
    for x in spots:
        paint.square(contact, x, d, CONTACT, net)
        paint.mcon(x, d, net)
    paint.rect("locali", x0 + CONTACT_END, d - LI / 2, x1 - CONTACT_END, d + LI / 2, net)


def draw_axis(canvas, lay, axis, width):
    """What lies on the axis: the reset pair, RST and VCM, the tail's joint, the tap column and the
    lines down the left side."""
    paint = Painter(canvas, axis)
    plan = lay.plan
    length = plan.length

    # RESET PAIR AND ISOLATION SWITCHES
    # Drawn along the axis: GT, CLKB, TOP, RST, VCM, RST, REF, CLKB, GR from bottom to top, so VCM
    # sits on the axis and each switch shares its plate's contact with the reset pair.
    x0, x1 = lay.x_reset, lay.x_reset + plan.reset_width
    end = MIDDLE / 2 + length + SOURCE
    paint.rect("mvndiff", x0, -end, x1, end)
    d_plate = MIDDLE / 2 + length + CONTACT_GATE + CONTACT / 2
    d_gate = d_plate + CONTACT / 2 + CONTACT_GATE
    d_switch = lay.d_switch
    for sign in (1, -1):
        paint.rect("mvndiff", x0, sign * d_plate, x0 + plan.isolation_width, sign * (d_gate + length + SOURCE))
    bar = (x0 - BAR_SPACE - STRAP, x0 - BAR_SPACE)
    for sign in (1, -1):
        paint.rect("poly", bar[0], sign * MIDDLE / 2, x1 + ENDCAP, sign * (MIDDLE / 2 + length), "RST")
    paint.rect("poly", bar[0], -(MIDDLE / 2 + length), bar[1], MIDDLE / 2 + length, "RST")
    x_bar = (bar[0] + bar[1]) / 2
    paint.poly_contact(x_bar, 0, "RST")
    paint.mcon(x_bar, 0, "RST")
    paint.via1(x_bar, 0, "RST")
    paint.rect("metal2", 0, -VIA2_PAD / 2, x_bar, VIA2_PAD / 2, "RST")
    centre = (x0 + x1) / 2
    spots = _spots(centre, plan.reset_width)
    narrow = _spots(x0 + min(plan.reset_width, plan.isolation_width) / 2, min(plan.reset_width, plan.isolation_width))
    switch_spots = _spots(x0 + plan.isolation_width / 2, plan.isolation_width)
    for d, net, row in ((0, "VCM", spots), (d_plate, "REF", narrow), (-d_plate, "TOP", narrow),
                        (d_switch, "GR", switch_spots), (-d_switch, "GT", switch_spots)):
        for x in row:
            paint.square("mvndc", x, d, CONTACT, net)
        paint.rect("locali", row[0] - CONTACT / 2 - LI_END, d - LI / 2, row[-1] + CONTACT / 2 + LI_END, d + LI / 2, net)

    # The plates leave up on met1 to their stubs, over the switches, and the gate nodes on li to the
    # GR and GT spines. Each plate's mcon sits just above its contact, so its met1 stays clear of RST.
    d_mcon = MIDDLE / 2 + length + M1_PAD / 2
    x_plate = lay.x_plate
    for sign, plate, gate in ((1, "REF", "GR"), (-1, "TOP", "GT")):
        paint.rect("locali", x_plate - LI / 2, sign * (d_plate - LI / 2), x_plate + LI / 2,
                   sign * (d_mcon + CONTACT / 2), plate)
        paint.square("mcon", x_plate, sign * d_mcon, CONTACT, plate)
        paint.rect("metal1", x_plate - M1_PAD / 2, sign * (d_mcon - M1_PAD / 2), x_plate + M1_PAD / 2,
                   sign * lay.d_strap, plate)
        paint.rect("locali", lay.x_pair_contact - LI / 2, sign * d_switch - LI / 2, switch_spots[0], sign * d_switch + LI / 2,
                   gate)
        paint.mcon(lay.x_pair_contact, sign * d_switch, gate)

    # CLKB
    # Both switch gates run on to a bar right of the column, contacted at its ends, and CLKB comes in
    # along the axis on met3, halfway between GT's and GR's straps.
    x_bar = lay.x_switch_bar + STRAP / 2
    d_end = d_gate + length - STRAP / 2
    for sign in (1, -1):
        paint.rect("poly", x0 - ENDCAP, sign * d_gate, lay.x_switch_bar + STRAP, sign * (d_gate + length), "CLKB")
        paint.poly_contact(x_bar, sign * d_end, "CLKB")
        paint.mcon(x_bar, sign * d_end, "CLKB")
        paint.via1(x_bar, sign * d_end, "CLKB")
    paint.rect("poly", lay.x_switch_bar, -(d_gate + length), lay.x_switch_bar + STRAP, d_gate + length, "CLKB")
    paint.rect("metal2", x_bar - VIA2_PAD / 2, -d_end, x_bar + VIA2_PAD / 2, d_end, "CLKB")
    paint.via2(x_bar, 0, "CLKB")
    paint.rect("metal3", lay.clock.x_out - M3_LINE / 2, -M3_LINE / 2, x_bar, M3_LINE / 2, "CLKB")

    # VCM
    paint.rect("locali", spots[0], -LI / 2, lay.x_vcm + STRAP / 2, LI / 2, "VCM")
    paint.mcon(lay.x_vcm, 0, "VCM")
    paint.rect("metal1", lay.x_vcm, -VIA1_PAD / 2, width, VIA1_PAD / 2, "VCM")

    # TAIL JOINT
    x_tail = lay.pair.layout()[0][0]
    paint.rect("locali", x_tail - LI / 2, -lay.d_tail, x_tail + LI / 2, lay.d_tail, "TAIL")

    # TAP COLUMN
    paint.rect("mvpsd", lay.x_vss - PTAP / 2, -lay.d_vss, lay.x_vss + PTAP / 2, lay.d_vss, "VSS")
    for d in _steps(-lay.d_vss + PTAP, lay.d_vss - PTAP, TAP_PITCH):
        paint.square("mvpsc", lay.x_vss, d, CONTACT, "VSS")
    paint.rect("locali", lay.x_vss - LI / 2, -lay.d_vss, lay.x_vss + LI / 2, lay.d_vss, "VSS")

    # A second tap column at the right edge keeps the reset pair within 15 um of a p tap (LU.2) with
    # a wide pair. It has no contacts, since TOP, REF and VCM leave over it, and joins the contacted
    # strips at both ends.
    paint.rect("mvpsd", width - MARGIN - PTAP, -lay.d_vss, width - MARGIN, lay.d_vss, "VSS")

    # LINES DOWN THE LEFT
    # CLK climbs to its inverter; CLKD, from the second inverter, runs down both halves under the
    # gate contacts left of the rows.
    d_pre = lay.d_strap_pre
    d_in = lay.clock.d_gap
    paint.rect("metal3", lay.x_clk - M3_LINE / 2, -M3_LINE / 2, lay.x_clk + M3_LINE / 2, d_in, "CLK")
    paint.rect("metal3", 0, -M3_LINE / 2, lay.x_clk, M3_LINE / 2, "CLK")
    paint.rect("metal3", lay.x_clkd - M3_LINE / 2, -d_pre, lay.x_clkd + M3_LINE / 2, d_pre, "CLKD")
    for net, low, high in (("OUTN", -lay.d_out, lay.d_strap_p), ("OUTP", -lay.d_strap_p, lay.d_out)):
        x = lay.x_out[net]
        paint.rect("metal3", x - M3_LINE / 2, low, x + M3_LINE / 2, high, net)
    paint.rect("metal3", lay.x_guard - M3_LINE / 2, -lay.d_vss, lay.x_guard + M3_LINE / 2, lay.d_vss, "VSS")
    # VDDL runs over both VSS lines either side of OUTN and OUTP, so the two see the same supplies.
    paint.rect("metal3", lay.x_vss - M3_LINE / 2, -lay.d_vss, lay.x_vss + M3_LINE / 2, lay.d_vss, "VSS")
    for x, d, net in ((lay.x_clk, lay.d_vdd, "VDD"), (lay.x_guard, lay.d_vddl, "VDDL"), (lay.x_vss, lay.d_vddl, "VDDL")):
        paint.rect("metal4", x - M3_LINE / 2, -d, x + M3_LINE / 2, d, net)
        for sign in (1, -1):
            paint.via1(x, sign * d, net)
            paint.via2(x, sign * d, net)
            paint.via3(x, sign * d, net)
    for sign in (1, -1):
        for x in (lay.x_vss, lay.x_guard):
            paint.via1(x, sign * lay.d_vss, "VSS")
            paint.via2(x, sign * lay.d_vss, "VSS")
    return paint


def draw_clock(canvas, lay, axis):
    """The clock inverters above the axis: CLK in from its line at the left edge, CLKD out to its line
    under the rows' gate contacts, CLKB out on met3 along the axis to the isolation switches."""
    paint = Painter(canvas, axis)
    clock = lay.clock
    n, p = clock.n, clock.p
    d_gap = clock.d_gap
    d_n, d_p = n.d0 + n.width / 2, p.d0 + p.width / 2

    # DEVICES
    paint.rect("mvndiff", n.x0, n.d0, n.x1, n.d1)
    paint.rect("mvpdiff", p.x0, p.d0, p.x1, p.d1)
    spots, gates = n.layout()
    for (low, high), net in zip(gates, ("CLK", "CLKB")):
        paint.rect("poly", low, n.d0 - ENDCAP, high, p.d1 + ENDCAP, net)
    paint.rect("poly", clock.x_in, d_gap - GATE_STUB / 2, gates[0][0], d_gap + GATE_STUB / 2, "CLK")
    paint.rect("poly", gates[1][1], d_gap - GATE_STUB / 2, clock.x_out, d_gap + GATE_STUB / 2, "CLKB")
    for x, net in ((clock.x_in, "CLK"), (clock.x_out, "CLKB")):
        paint.poly_contact(x, d_gap, net)
        paint.mcon(x, d_gap, net)
        paint.via1(x, d_gap, net)

    # Drains joined across the gap on li, over the gate stubs
    low_n, high_n = n.d0 + CONTACT_END, n.d1 - CONTACT_END
    low_p, high_p = p.d0 + CONTACT_END, p.d1 - CONTACT_END
    paint.contact_column("n", spots[0], low_n, high_n, "CLKB", d_p, pad=False)
    paint.contact_column("p", spots[0], low_p, high_p, "CLKB", d_p)
    paint.contact_column("n", spots[1], low_n, high_n, "VSS", 0, pad=False)
    paint.contact_column("p", spots[1], low_p, high_p, "VDD", clock.d_tap, pad=False)
    paint.contact_column("p", spots[2], low_p, high_p, "CLKD", d_n, pad=False)
    paint.contact_column("n", spots[2], low_n, high_n, "CLKD", d_n)

    # CLKB to the second gate and on along the axis
    paint.rect("metal1", spots[0] - M1_PAD / 2, d_p - M1_PAD / 2, clock.x_out + M1_PAD / 2, d_p + M1_PAD / 2, "CLKB")
    paint.rect("metal1", clock.x_out - M1_PAD / 2, d_gap, clock.x_out + M1_PAD / 2, d_p, "CLKB")
    paint.via2(clock.x_out, d_gap, "CLKB")
    paint.rect("metal3", clock.x_out - M3_LINE / 2, -M3_LINE / 2, clock.x_out + M3_LINE / 2, d_gap, "CLKB")

    # CLK in, CLKD out
    paint.hop("CLK", d_gap, lay.x_clk, clock.x_in)
    paint.via2(lay.x_clk, d_gap, "CLK")
    paint.via1(spots[2], d_n, "CLKD")
    paint.hop("CLKD", d_n, spots[2], lay.x_clkd)
    paint.via2(lay.x_clkd, d_n, "CLKD")

    # WELL, TAPS AND SUPPLIES
    # The p tap strip on the axis joins the tap column; VDD comes down its met4 line at the left edge.
    paint.rect("nwell", p.x0 - WELL_ENCLOSURE, p.d0 - WELL_ENCLOSURE, p.x1 + WELL_ENCLOSURE, clock.top)
    tap_strip(paint, "n", p.x0, p.x1, clock.d_tap, "VDD")
    tap_strip(paint, "p", lay.x_vss, n.x1, 0, "VSS")
    paint.rect("metal1", lay.x_clk, clock.d_tap - RAIL / 2, p.x1, clock.d_tap + RAIL / 2, "VDD")
    paint.via1(lay.x_clk, clock.d_tap, "VDD")
    paint.via2(lay.x_clk, clock.d_tap, "VDD")
    paint.via3(lay.x_clk, clock.d_tap, "VDD")
    return paint


# TRIM ARRAY
@dataclasses.dataclass
class Element:
    """One trim element as the circuit lists it: its units on one plate and its pair of switches."""
    node: str
    units: int
    control: str      # gate of the switch to line
    line: str
    complement: str   # gate of the switch to VA
    rows: int = 1
    per_row: int = 1
    bottom: float = 0.0
    centre: float = 0.0   # first row's centre: the switch pair's node contact and the plate's tab


def elements(plan):
    """Elements in the order of the plan, read off its switches and units."""
    switches = {}
    for device in circuit.devices(plan):
        if device.name.startswith(("XSA", "XSB")):
            switches.setdefault(device.drain, []).append(device)
    counts = {}
    for unit in circuit.units(plan):
        counts[unit.bottom] = counts.get(unit.bottom, 0) + 1
    found = []
    for node, pair in switches.items():
        if len(pair) != 2 or len({device.source for device in pair}) != 2 or node not in counts:
            raise DrawError(f"comparator: trim element {node} is not a pair of switches over its units")
        to_va = [device for device in pair if device.source == "VA"]
        other = [device for device in pair if device.source != "VA"]
        if len(to_va) != 1:
            raise DrawError(f"comparator: trim element {node} has no single switch to VA")
        found.append(Element(node, counts[node], other[0].gate, other[0].source, to_va[0].gate))
    if set(counts) != set(switches):
        raise DrawError(f"comparator: trim units on {sorted(set(counts) - set(switches))} have no switches")
    return found


# Ports the latch and the trim switches' gates take; any other port is a reference line across the cell.
LATCH_PORTS = ("TOP", "REF", "VCM", "RST", "CLK", "D", "DB", "VDD", "VDDL", "VSS")


def lines(plan):
    """The trim's reference lines: every level a switch connects, and any port drawn nowhere else."""
    found = {element.line for element in elements(plan)} | {"VA"}
    return found | {name for name in plan.ports if name not in LATCH_PORTS and name not in plan.controls}


def trim_layout(plan, base, x_feed, x_spine=None):
    """Elements from the largest up, each with its switch pair at its first row. The first column of
    units moves right to x_spine, under the replica's trunk, where that takes no more rows."""
    side = plan.unit_side
    x_sw = SWITCH_X
    x_m = x_sw + plan.switch_width + SWITCH_PAD
    names = sorted(lines(plan) - {"VA"}) + ["VA"]
    x_lines = {name: x_m + LINE_X * (index + 1) for index, name in enumerate(names)}
    x_bv = x_m + LINE_X * (len(names) + 1)

    def across(x_c0):
        return min(PER_ROW, int((x_feed - LANE / 2 - 0.5 - x_c0 + CAP_SPACE) / (side + CAP_SPACE) + 1e-9))

    def row_count(per_row):
        return sum(math.ceil(element.units / per_row) for element in elements(plan))

    x_c0 = x_bv + TAB
    per_row = across(x_c0)
    if per_row < 1:
        raise DrawError(f"comparator: no trim unit of {side} um fits across the column")
    if x_spine is not None and x_spine - side / 2 > x_c0:
        moved = _grid(x_spine - side / 2)
        if across(moved) >= 1 and row_count(across(moved)) == row_count(per_row):
            x_c0, per_row = moved, across(moved)
    strip = 2 * SOURCE + 2 * plan.length + MIDDLE
    y_vss = base + WELL_SPACE_N + PTAP / 2
    y_lines = {name: y_vss + LINE_STEP * (index + 1) for index, name in enumerate(names)}
    placed = []
    centre = max(y_lines.values()) + LINE / 2 + LINE_CLEAR + strip / 2
    bottom = centre - side / 2
    for element in sorted(elements(plan), key=lambda element: -element.units):
        rows = math.ceil(element.units / per_row)
        if placed:
            last = placed[-1]
            height = last.rows * side + (last.rows - 1) * CAP_SPACE
            bottom = max(last.bottom + height + ELEMENT_GAP, last.centre + strip + STRIP_GAP - side / 2)
        bottom = _grid(bottom)
        placed.append(dataclasses.replace(element, rows=rows, per_row=per_row, bottom=bottom,
                                          centre=bottom + side / 2))
    last = placed[-1]
    top = last.bottom + last.rows * side + (last.rows - 1) * CAP_SPACE
    return Trim(plan, x_sw, x_m, x_lines, x_bv, x_c0, y_vss, y_lines, strip, top, placed)


@dataclasses.dataclass
class Trim:
    plan: object
    x_sw: float
    x_m: float
    x_lines: dict     # line -> x of its met2 up the switch column
    x_bv: float
    x_c0: float
    y_vss: float
    y_lines: dict     # line -> y of its met1 across the cell
    strip: float
    top: float
    elements: list

    def rows(self):
        """(centre, units) of every row of units, from the lowest up."""
        found = []
        for element in self.elements:
            for row in range(element.rows):
                count = min(element.per_row, element.units - row * element.per_row)
                found.append((element.bottom + row * (self.plan.unit_side + CAP_SPACE) + self.plan.unit_side / 2,
                              count))
        return sorted(found)


def draw_trim(canvas, trim, width, x_feed):
    paint = Painter(canvas)
    plan = trim.plan
    side, length = plan.unit_side, plan.length
    pitch = side + CAP_SPACE
    x_tap = TAP_X + PTAP / 2

    # RAIL AND LINES
    tap_strip(paint, "p", TAP_X, x_feed + LANE / 2, trim.y_vss, "VSS")
    paint.rect("metal1", 0, trim.y_vss - RAIL / 2, width, trim.y_vss + RAIL / 2, "VSS")
    for net, y in trim.y_lines.items():
        paint.rect("metal1", 0, y - LINE / 2, width, y + LINE / 2, net)
    last = trim.elements[-1].centre + trim.strip / 2
    paint.rect("mvpsd", TAP_X, trim.y_vss, TAP_X + PTAP, last, "VSS")
    for y in _steps(trim.y_vss + PTAP, last - PTAP, TAP_PITCH):
        paint.square("mvpsc", x_tap, y, CONTACT, "VSS")
    paint.rect("locali", x_tap - LI / 2, trim.y_vss, x_tap + LI / 2, last - CONTACT_END, "VSS")
    for net, x in trim.x_lines.items():
        y = trim.y_lines[net]
        users = [element.centre for element in trim.elements if net in (element.line, "VA")]
        if not users:
            continue
        paint.via1(x, y, net)
        high = trim.top + CAP_CLEAR if net == "VA" else max(users) - trim.strip / 2 + CONTACT_END + CONTACT / 2
        paint.rect("metal2", x - VIA2_PAD / 2, y, x + VIA2_PAD / 2, high, net)

    # ELEMENTS
    x_pc = trim.x_sw - REACH
    x1 = trim.x_sw + plan.switch_width
    spots = _spots(trim.x_sw + plan.switch_width / 2, plan.switch_width)
    for element in trim.elements:
        c = element.centre
        node = element.node
        control, complement = element.control, element.complement
        paint.rect("mvndiff", trim.x_sw, c - trim.strip / 2, x1, c + trim.strip / 2)
        for low, net in ((c - MIDDLE / 2 - length, control), (c + MIDDLE / 2, complement)):
            paint.rect("poly", x_pc - STRAP / 2, low, x1 + ENDCAP, low + length, net)
            y = low + length / 2
            paint.poly_contact(x_pc, y, net)
            paint.mcon(x_pc, y, net)
            paint.via1(x_pc, y, net)
            paint.rect("metal2", 0, y - STUB / 2, x_pc, y + STUB / 2, net)
        for y, net, target in ((c - trim.strip / 2 + CONTACT_END + CONTACT / 2, element.line,
                                trim.x_lines[element.line]), (c, node, trim.x_bv),
                               (c + trim.strip / 2 - CONTACT_END - CONTACT / 2, "VA", trim.x_lines["VA"])):
            for x in spots:
                paint.square("mvndc", x, y, CONTACT, net)
            paint.rect("locali", spots[0] - CONTACT / 2 - LI_END, y - LI / 2, trim.x_m + STRAP / 2, y + LI / 2, net)
            paint.mcon(trim.x_m, y, net)
            paint.track(net, y, trim.x_m, target)
            paint.via1(target, y, net)
        paint.via2(trim.x_bv, c, node, tall=False)

        # Plate, units and their straps
        columns = min(element.units, element.per_row)
        right = trim.x_c0 + (columns - 1) * pitch + side
        height = element.rows * side + (element.rows - 1) * CAP_SPACE
        paint.rect("metal3", trim.x_c0 - PLATE, element.bottom - PLATE, right + PLATE, element.bottom + height + PLATE,
                   node)
        paint.rect("metal3", trim.x_bv - VIA2_PAD / 2, c - VIA2_PAD / 2, trim.x_c0, c + VIA2_PAD / 2, node)
        for index in range(element.units):
            row, column = divmod(index, element.per_row)
            x = trim.x_c0 + column * pitch
            y = element.bottom + row * pitch
            paint.rect("mimcap", x, y, x + side, y + side, "REF")
            paint.square("mimcc", x + side / 2, y + side / 2, MIMCC, "REF")

    # REF OVER THE UNITS
    # Each row's strap covers its own units only, and a spine over the first column joins the rows.
    # The lowest row runs on to REF's feed at the right edge.
    x_first = trim.x_c0 + side / 2
    rows = trim.rows()
    for index, (y, count) in enumerate(rows):
        end = x_feed + FEED / 2 if index == 0 else x_first + (count - 1) * pitch + STRAP4 / 2
        paint.rect("metal4", x_first - STRAP4 / 2, y - STRAP4 / 2, end, y + STRAP4 / 2, "REF")
    centres = [y for y, _ in rows]
    if len(centres) > 1:
        paint.rect("metal4", x_first - FEED / 2, min(centres), x_first + FEED / 2, max(centres), "REF")
    return paint


# REPLICA
@dataclasses.dataclass
class Replica:
    """The cap_pair cell as drawn for this sizing: its extent and where its ports are, in its own frame."""
    bounds: tuple
    labels: dict     # port -> (layer, x0, y0, x1, y1)
    trunk: tuple     # TOP's met4 trunk, (x0, y0, x1, y1)
    boxes: list


def replica(sizing):
    drawn = cap_pair.draw(sizing)
    labels = {}
    lines = drawn.lines
    for index, line in enumerate(lines):
        if line.startswith("label "):
            _, name, _, layer = line.split()
            box = [float(value[:-2]) for value in lines[index - 1].split()[1:]]
            labels[name] = (layer, *box)
    trunks = [box for box in drawn.boxes if box[0] == "metal4" and box[1] == "TOP"]
    trunk = max(trunks, key=lambda box: box[5] - box[3])
    return Replica(drawn.bounds(), labels, trunk[2:], drawn.boxes)


def draw(sizing):
    plan = circuit.plan(sizing)
    check(plan)
    pair = replica(sizing)
    ties = circuit.replica_ports()
    expected = set(ties)
    if set(pair.labels) != expected:
        raise DrawError(f"comparator: the replica's ports {sorted(pair.labels)} are not those its ties name, "
                        f"{sorted(expected)}")
    u0, v0, u1, v1 = pair.bounds
    replica_width = u1 - u0
    lay = latch_layout(plan)
    width = _grid(max(lay.right, REPLICA_GAP + replica_width + MARGIN / 2))
    if width > WIDTH_MAX + 1e-9:
        raise DrawError(f"comparator: the cell is {width:.2f} um wide, over the {WIDTH_MAX} um the column allows")
    x_feed = _grid(width - MARGIN - LANE / 2)
    canvas = Layout()
    axis = lay.top

    # LATCH
    draw_half(canvas, lay, axis, 1, width, x_feed)
    draw_half(canvas, lay, axis, -1, width, x_feed)
    draw_axis(canvas, lay, axis, width)
    draw_clock(canvas, lay, axis)
    tx0, ty0, tx1, ty1 = pair.trunk
    x_trunk = _grid(REPLICA_GAP + (tx0 + tx1) / 2 - u0)
    trim = trim_layout(plan, 2 * lay.top, x_feed, x_trunk)
    paint = Painter(canvas)

    # TRIM ARRAY
    draw_trim(canvas, trim, width, x_feed)

    # REPLICA
    y_junction = _grid(trim.top + CAP_CLEAR + M3_PAD / 2)
    x_r = REPLICA_GAP
    # The replica sits just clear of the junction's met3 pads, its MIMs CAP_CLEAR away from them.
    edge_cap = min(v1 - box[5] for box in pair.boxes if box[0] == "mimcap")
    edge_metal3 = min(v1 - box[5] for box in pair.boxes if box[0] == "metal3")
    y_r = _grid(y_junction + M3_PAD / 2 + max(CAP_CLEAR - edge_cap, M3_SPACE - edge_metal3, 0.0))
    canvas.instance(circuit.REPLICA, x_r, y_r, ORIENTATION)

    def place(u, v):
        return x_r + u - u0, y_r + v1 - v

    # REF
    # The feed climbs the right edge to the lowest row of units, the spine over the first column takes
    # REF up the trim array, and a line from the top row lands on the near end of the replica's trunk.
    # The trunk is the nearest of the replica's TOP metal, past its end dummy and under its met5.
    rows = trim.rows()
    x_spine = trim.x_c0 + plan.unit_side / 2
    y_ref = axis + lay.d_strap
    paint.via1(x_feed, y_ref, "REF")
    paint.via2(x_feed, y_ref, "REF")
    paint.via3(x_feed, y_ref, "REF")
    paint.rect("metal4", x_feed - FEED / 2, y_ref, x_feed + FEED / 2, rows[0][0] + STRAP4 / 2, "REF")
    y_trunk = place(tx0, ty1)[1]
    y_top = rows[-1][0]
    if abs(x_spine - x_trunk) > 1e-6:
        paint.rect("metal4", min(x_spine, x_trunk) - FEED / 2, y_top - FEED / 2, max(x_spine, x_trunk) + FEED / 2,
                   y_top + FEED / 2, "REF")
    paint.rect("metal4", x_trunk - FEED / 2, y_top - FEED / 2, x_trunk + FEED / 2, y_trunk + OVERLAP, "REF")

    # C2
    _, cx0, cy0, cx1, cy1 = pair.labels["C2"]
    x_c2 = place((cx0 + cx1) / 2, cy1)[0]
    paint.rect("metal4", x_trunk - FEED / 2, y_junction - FEED / 2, x_c2, y_junction + FEED / 2, "REF")
    paint.rect("metal2", x_c2 - (cx1 - cx0) / 2, y_junction, x_c2 + (cx1 - cx0) / 2, y_r + OVERLAP, "REF")
    paint.via2(x_c2, y_junction, "REF")
    paint.via3(x_c2, y_junction, "REF")

    # VSS UNDER THE FEED
    # The VSS met2 under the feed shields it from the rails and lines that cross the right edge, and
    # runs on up the edge to the replica's SHIELD. Nothing crosses under REF's met4 elsewhere.
    low = y_ref + VIA2_PAD / 2 + M2_SPACE
    paint.rect("metal2", x_feed - SHIELD / 2, low, x_feed + SHIELD / 2, y_junction, "VSS")
    for y in (axis + lay.d_vss, trim.y_vss):
        paint.via1(x_feed, y, "VSS")

    # SHIELD
    # The replica's met5 is its SHIELD port; a via4 just below its edge ties it to the VSS met2.
    # A replica too narrow for that, such as one drawn without its dummy ring, gets the via4 just
    # right of the C2 tie instead, and the met5 reaches back over the replica's edge.
    x_edge = _grid(x_r + replica_width - MET5 / 2)
    x_tie = _grid(min(x_feed, x_edge))
    if x_tie - VIA4 / 2 < x_c2 + VIA3_PAD / 2 + M3_SPACE:
        x_tie = _up(x_c2 + VIA3_PAD / 2 + M3_SPACE + VIA4 / 2)
    if x_tie > x_feed + 1e-9:
        raise DrawError("comparator: no room between the replica's C2 tie and the cell's edge for the SHIELD tie")
    paint.hop("VSS", y_junction, x_tie, x_feed)
    paint.via2(x_tie, y_junction, "VSS")
    paint.via3(x_tie, y_junction, "VSS")
    y_via4 = y_junction - VIA3_PAD / 2 - VIA4 / 2 + OVERLAP
    paint.square("metal4", x_tie, y_via4, VIA4, "VSS")
    paint.square("via4", x_tie, y_via4, VIA4, "VSS")
    paint.rect("metal5", min(x_tie, x_edge) - MET5 / 2, y_via4 - MET5 / 2, x_tie + MET5 / 2, y_r + MET5 / 2, "VSS")

    # VA
    _, cx0, cy0, cx1, cy1 = pair.labels["C1"]
    x_c1 = place((cx0 + cx1) / 2, cy1)[0]
    x_side = REPLICA_GAP / 2
    y_above = y_r + (v1 - v0) + REPLICA_TOP / 2
    # A narrow replica puts its C1 tie left of VA's met2 from the trim array, so the line at the
    # junction runs on to whichever is further right.
    x_va = trim.x_lines["VA"]
    paint.rect("metal2", x_c1 - (cx1 - cx0) / 2, y_junction, x_c1 + (cx1 - cx0) / 2, y_r + OVERLAP, "VA")
    paint.rect("metal2", x_side - VIA2_PAD / 2, y_junction - VIA2_PAD / 2,
               max(x_c1 + (cx1 - cx0) / 2, x_va + VIA2_PAD / 2), y_junction + VIA2_PAD / 2, "VA")
    paint.rect("metal2", x_va - VIA2_PAD / 2, trim.top, x_va + VIA2_PAD / 2, y_junction, "VA")
    paint.rect("metal2", x_side - VIA2_PAD / 2, y_junction - VIA2_PAD / 2, x_side + VIA2_PAD / 2,
               y_above + VIA2_PAD / 2, "VA")
    stubs = []
    for bit in sorted(set(ties) - {"TOP", "C1", "C2", "SHIELD"}):
        _, sx0, sy0, sx1, sy1 = pair.labels[bit]
        x_stub = place((sx0 + sx1) / 2, sy0)[0]
        stubs.append(x_stub)
        paint.rect("metal4", x_stub - (sx1 - sx0) / 2, place(0, sy0)[1] - OVERLAP, x_stub + (sx1 - sx0) / 2,
                   y_above + M3_PAD / 2, "VA")
        paint.via3(x_stub, y_above, "VA")
        paint.via2(x_stub, y_above, "VA")
    paint.rect("metal2", x_side - VIA2_PAD / 2, y_above - VIA2_PAD / 2, max(stubs) + VIA2_PAD / 2,
               y_above + VIA2_PAD / 2, "VA")

    # PORTS
    # Port numbers follow the subcircuit's port order, so Magic's and the netlist's agree.
    number = {name: index for index, name in enumerate(plan.ports, start=1)}
    for net, d in (("REF", lay.d_strap), ("VCM", 0), ("TOP", -lay.d_strap)):
        canvas.port(net, number[net], "metal1", width - LABEL, axis + d - M1_PAD / 2, width, axis + d + M1_PAD / 2)
    for net, y in trim.y_lines.items():
        canvas.port(net, number[net], "metal1", 0, y - LINE / 2, LABEL, y + LINE / 2)
    canvas.port("RST", number["RST"], "metal2", 0, axis - VIA2_PAD / 2, LABEL, axis + VIA2_PAD / 2)
    canvas.port("CLK", number["CLK"], "metal3", 0, axis - M3_LINE / 2, LABEL, axis + M3_LINE / 2)
    for element in trim.elements:
        control, complement = element.control, element.complement
        for net, y in ((control, element.centre - MIDDLE / 2 - plan.length / 2),
                       (complement, element.centre + MIDDLE / 2 + plan.length / 2)):
            canvas.port(net, number[net], "metal2", 0, y - STUB / 2, LABEL, y + STUB / 2)
    d_out = lay.inverter_p.d0 + lay.inverter_p.width / 2
    for net, y in (("DB", axis + d_out), ("D", axis - d_out)):
        canvas.port(net, number[net], "metal2", 0, y - VIA2_PAD / 2, LABEL, y + VIA2_PAD / 2)
    for net, d in (("VDD", lay.d_vdd), ("VDDL", lay.d_vddl), ("VSS", lay.d_vss)):
        canvas.port(net, number[net], "metal1", 0, axis - d - RAIL / 2, LABEL, axis - d + RAIL / 2)
    canvas.outline = (0, 0, width, y_r + (v1 - v0) + REPLICA_TOP)
    if sorted(canvas.ports) != sorted(plan.ports):
        raise DrawError(f"comparator: ports drawn {sorted(canvas.ports)} are not the plan's {sorted(plan.ports)}")
    return canvas


def write(sizing_path="design/sizing.json", out="layout/comparator.tcl"):
    sizing = json.loads(Path(sizing_path).read_text())
    text = draw(sizing).tcl()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return out
