import dataclasses

from . import netlist as netlist_text
from .comparator import NFET, PFET, Device

PORTS = ("IN", "OUT", "OUTB", "PU", "VDDL", "VDD", "VSS")

# (key in level_shifter.sizes, Plan field)
SIZES = (
    ("input_nfet_width_um", "input_n_width"), ("input_pfet_width_um", "input_p_width"),
    ("pull_down_width_um", "pull_width"), ("cross_width_um", "cross_width"), ("cross_length_um", "cross_length"),
    ("output_nfet_width_um", "output_n_width"), ("output_pfet_width_um", "output_p_width"),
    ("hold_width_um", "hold_width"), ("gate_length_um", "length"),
)


class PlanError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Plan:
    input_n_width: float
    input_p_width: float
    pull_width: float
    cross_width: float
    cross_length: float
    output_n_width: float
    output_p_width: float
    hold_width: float
    length: float

    @property
    def ports(self):
        return list(PORTS)


def plan(sizing):
    values = netlist_text.sizes(sizing, "level_shifter", SIZES, PlanError)
    return Plan(**values)


def devices(drawing):
    """An inverter on VDDL gives the input's complement; the two pull-downs on VDDL's levels flip a
    latch of long cross-coupled pfets on VDD, and an inverter on each latch node drives a polarity.
    PU holds X low while VDDL is not yet up, so OUT stays low whatever order the supplies come in."""
    n, p, length = NFET, PFET, drawing.length
    return [
        Device("XIN", n, "INB", "IN", "VSS", "VSS", drawing.input_n_width, length),
        Device("XIP", p, "INB", "IN", "VDDL", "VDDL", drawing.input_p_width, length),
        Device("XN1", n, "XB", "IN", "VSS", "VSS", drawing.pull_width, length),
        Device("XN2", n, "X", "INB", "VSS", "VSS", drawing.pull_width, length),
        Device("XP1", p, "XB", "X", "VDD", "VDD", drawing.cross_width, drawing.cross_length),
        Device("XP2", p, "X", "XB", "VDD", "VDD", drawing.cross_width, drawing.cross_length),
        Device("XH", n, "X", "PU", "VSS", "VSS", drawing.hold_width, length),
        Device("XON", n, "OUTB", "X", "VSS", "VSS", drawing.output_n_width, length),
        Device("XOP", p, "OUTB", "X", "VDD", "VDD", drawing.output_p_width, length),
        Device("XBN", n, "OUT", "XB", "VSS", "VSS", drawing.output_n_width, length),
        Device("XBP", p, "OUT", "XB", "VDD", "VDD", drawing.output_p_width, length),
    ]


def netlist(sizing):
    drawing = plan(sizing)
    return netlist_text.subckt("level_shifter", drawing.ports, devices(drawing))


def write(sizing_path="design/sizing.json", out="cells/level_shifter.spice"):
    return netlist_text.write(netlist, sizing_path, out)
