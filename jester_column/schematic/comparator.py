import dataclasses
import json
from pathlib import Path

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
REPLICA = "cap_pair"
HALF = "H"
COARSE = 8  # bits of COARSE units or more swing COARSE times as far, on VC, so REF carries 11 units and not 32

# (key in comparator.sizes, Plan field)
SIZES = (
    ("input_width_um", "input_width"), ("input_length_um", "input_length"),
    ("tail_width_um", "tail_width"), ("tail_length_um", "tail_length"),
    ("latch_nfet_width_um", "latch_n_width"), ("latch_nfet_length_um", "latch_n_length"),
    ("latch_pfet_width_um", "latch_p_width"), ("latch_pfet_length_um", "latch_p_length"),
    ("precharge_width_um", "precharge_width"), ("inverter_nfet_width_um", "inverter_n_width"),
    ("inverter_pfet_width_um", "inverter_p_width"), ("reset_width_um", "reset_width"),
    ("trim_switch_width_um", "switch_width"), ("trim_unit_side_um", "unit_side"),
    ("isolation_width_um", "isolation_width"), ("clock_nfet_width_um", "clock_n_width"),
    ("clock_pfet_width_um", "clock_p_width"), ("gate_capacitor_width_um", "gate_cap_width"),
    ("gate_length_um", "length"), ("trim_bits", "bits"), ("trim_coarse_bits", "coarse_bits"),
)
COUNTS = ("bits", "coarse_bits")  # whole numbers; coarse_bits may be 0


class PlanError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Plan:
    input_width: float
    input_length: float
    tail_width: float
    tail_length: float
    latch_n_width: float
    latch_n_length: float
    latch_p_width: float
    latch_p_length: float
    precharge_width: float
    inverter_n_width: float
    inverter_p_width: float
    reset_width: float
    switch_width: float
    unit_side: float
    isolation_width: float
    clock_n_width: float
    clock_p_width: float
    gate_cap_width: float
    length: float
    bits: int
    coarse_bits: int

    @property
    def elements(self):
        """Trim elements as (name, units, line the element swings to from VA): bit k has 2^k units on
        VB, each of the top coarse_bits bits 2^k / COARSE units on VC, the half step one unit on VB."""
        found = [(str(bit), 2 ** bit // COARSE, "VC") if bit >= self.bits - self.coarse_bits
                 else (str(bit), 2 ** bit, "VB") for bit in range(self.bits)]
        return found + [(HALF, 1, "VB")]

    @property
    def units(self):
        return sum(count for _, count, _ in self.elements)

    @property
    def controls(self):
        names = []
        for name, _, _ in self.elements:
            control = "H" if name == HALF else f"X{name}"
            names += [control, f"{control}B"]
        return names

    @property
    def ports(self):
        return ["TOP", "REF", "VCM", "VA", "VB", "VC", "RST", "CLK", *self.controls, "D", "DB", "VDD", "VDDL", "VSS"]


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float


@dataclasses.dataclass(frozen=True)
class Unit:
    """One trim capacitor: REF on the MIM's top plate, the element's node on its bottom plate."""
    name: str
    top: str
    bottom: str
    side: float


def plan(sizing):
    try:
        sizes = sizing["comparator"]["sizes"]
        values = {field: sizes[key]["value"] for key, field in SIZES}
    except KeyError as error:
        raise PlanError(f"the sizing has no comparator size {error}") from None
    except TypeError:
        raise PlanError("comparator.sizes is not a table of sizes") from None
    for field, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (value > 0 or field == "coarse_bits"):
            raise PlanError(f"comparator size {field} = {value!r} is not a positive number")
    for field in COUNTS:
        if values[field] != int(values[field]):
            raise PlanError(f"comparator {field} = {values[field]!r} is not a whole number")
        values[field] = int(values[field])
    if not 1 <= values["bits"] <= 8:
        raise PlanError(f"comparator trim_bits = {values['bits']} is not from 1 to 8")
    if not 0 <= values["coarse_bits"] <= values["bits"] or \
            2 ** (values["bits"] - values["coarse_bits"]) < COARSE and values["coarse_bits"] > 0:
        raise PlanError(f"comparator trim_coarse_bits = {values['coarse_bits']}: a coarse bit needs {COARSE} units "
                        f"or more of {values['bits']} bits")
    return Plan(**values)


def node(name):
    return "BH" if name == HALF else f"B{name}"


def devices(drawing):
    """Every transistor: the latch, its precharge, the vddl inverters, the reset pair, the input
    isolation with its gate capacitors and clock inverters, and the trim switches.

    The pair's gates GT and GR follow TOP and REF through two switches while CLK is low. CLK's first
    inverter (CLKB) opens the switches before the second (CLKD) turns the tail on, so the pair's
    kick-back lands on the two gate nodes, which are equal by construction, and not on TOP and REF,
    whose source impedances differ: TOP's plates reach their taps through Sm and the trees. Each gate
    node carries a copy of the input device with its drain and source on VSS, so the kick-back only
    moves the gates part of the way.
    """
    n, p = NFET, PFET
    found = [
        Device("XT", n, "TAIL", "CLKD", "VSS", "VSS", drawing.tail_width, drawing.tail_length),
        Device("XIN1", n, "P", "GT", "TAIL", "VSS", drawing.input_width, drawing.input_length),
        Device("XIN2", n, "Q", "GR", "TAIL", "VSS", drawing.input_width, drawing.input_length),
        Device("XLN1", n, "OUTN", "OUTP", "P", "VSS", drawing.latch_n_width, drawing.latch_n_length),
        Device("XLN2", n, "OUTP", "OUTN", "Q", "VSS", drawing.latch_n_width, drawing.latch_n_length),
        Device("XLP1", p, "OUTN", "OUTP", "VDD", "VDD", drawing.latch_p_width, drawing.latch_p_length),
        Device("XLP2", p, "OUTP", "OUTN", "VDD", "VDD", drawing.latch_p_width, drawing.latch_p_length),
        Device("XPO1", p, "OUTN", "CLKD", "VDD", "VDD", drawing.precharge_width, drawing.length),
        Device("XPO2", p, "OUTP", "CLKD", "VDD", "VDD", drawing.precharge_width, drawing.length),
        Device("XPI1", p, "P", "CLKD", "VDD", "VDD", drawing.precharge_width, drawing.length),
        Device("XPI2", p, "Q", "CLKD", "VDD", "VDD", drawing.precharge_width, drawing.length),
        Device("XON1", n, "D", "OUTN", "VSS", "VSS", drawing.inverter_n_width, drawing.length),
        Device("XOP1", p, "D", "OUTN", "VDDL", "VDDL", drawing.inverter_p_width, drawing.length),
        Device("XON2", n, "DB", "OUTP", "VSS", "VSS", drawing.inverter_n_width, drawing.length),
        Device("XOP2", p, "DB", "OUTP", "VDDL", "VDDL", drawing.inverter_p_width, drawing.length),
        Device("XRT", n, "TOP", "RST", "VCM", "VSS", drawing.reset_width, drawing.length),
        Device("XRR", n, "REF", "RST", "VCM", "VSS", drawing.reset_width, drawing.length),
        Device("XIT", n, "GT", "CLKB", "TOP", "VSS", drawing.isolation_width, drawing.length),
        Device("XIR", n, "GR", "CLKB", "REF", "VSS", drawing.isolation_width, drawing.length),
        Device("XCT", n, "VSS", "GT", "VSS", "VSS", drawing.gate_cap_width, drawing.input_length),
        Device("XCR", n, "VSS", "GR", "VSS", "VSS", drawing.gate_cap_width, drawing.input_length),
        Device("XKN1", n, "CLKB", "CLK", "VSS", "VSS", drawing.clock_n_width, drawing.length),
        Device("XKP1", p, "CLKB", "CLK", "VDD", "VDD", drawing.clock_p_width, drawing.length),
        Device("XKN2", n, "CLKD", "CLKB", "VSS", "VSS", drawing.clock_n_width, drawing.length),
        Device("XKP2", p, "CLKD", "CLKB", "VDD", "VDD", drawing.clock_p_width, drawing.length),
    ]
    for name, _, line in drawing.elements:
        control = "H" if name == HALF else f"X{name}"
        found.append(Device(f"XSB{name}", n, node(name), control, line, "VSS", drawing.switch_width, drawing.length))
        found.append(Device(f"XSA{name}", n, node(name), f"{control}B", "VA", "VSS", drawing.switch_width,
                            drawing.length))
    return found


def units(drawing):
    return [Unit(f"XC{name}_{index}", "REF", node(name), drawing.unit_side)
            for name, count, _ in drawing.elements for index in range(count)]


def replica_ports():
    """The replica pair on REF: C1 and the trim chains on VA, C2 shorted to REF, the shield on VSS.
    Shorting C2 takes about as much off REF as the trim units add to it."""
    return {"TOP": "REF", "C1": "VA", "C2": "REF", "T0": "VA", "T1": "VA", "SHIELD": "VSS"}


def netlist(sizing, pair_ports=("TOP", "C1", "C2", "T0", "T1", "SHIELD")):
    drawing = plan(sizing)
    lines = [
        "* generated by jester_column/schematic/comparator.py from design/sizing.json; do not edit",
        f".subckt comparator {' '.join(drawing.ports)}",
    ]
    for device in devices(drawing):
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {device.body} {device.model} "
                     f"w={device.width:g} l={device.length:g}")
    for unit in units(drawing):
        lines.append(f"{unit.name} {unit.top} {unit.bottom} {MIM} w={unit.side:g} l={unit.side:g}")
    tied = replica_ports()
    lines.append(f"XREP {' '.join(tied[port] for port in pair_ports)} {REPLICA}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write(sizing_path="design/sizing.json", out="cells/comparator.spice"):
    sizing = json.loads(Path(sizing_path).read_text())
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(netlist(sizing))
    return out
