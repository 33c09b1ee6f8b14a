import dataclasses

from . import netlist as netlist_text
from .comparator import NFET, PFET, Device

# (key in sample_switch.sizes, Plan field)
SIZES = (
    ("switch_nfet_width_um", "switch_n_width"), ("switch_pfet_width_um", "switch_p_width"),
    ("selector_nfet_width_um", "selector_n_width"), ("selector_pfet_width_um", "selector_p_width"),
    ("gate_length_um", "length"), ("trim_bits", "bits"),
)


class PlanError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Plan:
    switch_n_width: float
    switch_p_width: float
    selector_n_width: float
    selector_p_width: float
    length: float
    bits: int

    @property
    def ports(self):
        bits = [name for bit in range(self.bits) for name in (f"E{bit}", f"E{bit}B")]
        return ["LINE", "C1", "VL", "V5", *[f"T{bit}" for bit in range(self.bits)], "SSW", "SSWB", *bits, "VDD", "VSS"]


def plan(sizing):
    values = netlist_text.sizes(sizing, "sample_switch", SIZES, PlanError)
    if values["bits"] != int(values["bits"]) or not 1 <= values["bits"] <= 8:
        raise PlanError(f"sample_switch trim_bits = {values['bits']!r} is not a whole number from 1 to 8")
    values["bits"] = int(values["bits"])
    return Plan(**values)


def devices(drawing):
    """Ssw from the line to C1's bottom plate, and for each trim bit a pair of gates that put its
    units on V_L while the bit is set and on V5 while it is clear."""
    n, p = NFET, PFET
    found = [
        Device("XSN", n, "C1", "SSW", "LINE", "VSS", drawing.switch_n_width, drawing.length),
        Device("XSP", p, "C1", "SSWB", "LINE", "VDD", drawing.switch_p_width, drawing.length),
    ]
    for bit in range(drawing.bits):
        trim, on, off = f"T{bit}", f"E{bit}", f"E{bit}B"
        found += [
            Device(f"XLN{bit}", n, trim, on, "VL", "VSS", drawing.selector_n_width, drawing.length),
            Device(f"XLP{bit}", p, trim, off, "VL", "VDD", drawing.selector_p_width, drawing.length),
            Device(f"XFN{bit}", n, trim, off, "V5", "VSS", drawing.selector_n_width, drawing.length),
            Device(f"XFP{bit}", p, trim, on, "V5", "VDD", drawing.selector_p_width, drawing.length),
        ]
    return found


def netlist(sizing):
    drawing = plan(sizing)
    return netlist_text.subckt("sample_switch", drawing.ports, devices(drawing))


def write(sizing_path="design/sizing.json", out="cells/sample_switch.spice"):
    return netlist_text.write(netlist, sizing_path, out)
