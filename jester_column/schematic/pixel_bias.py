import dataclasses

from . import netlist as netlist_text
from .comparator import NFET, Device

PORTS = ("LINE", "VBN", "VSS")

# (key in pixel_bias.sizes, Plan field)
SIZES = (("sink_width_um", "width"), ("sink_length_um", "length"), ("sink_fingers", "fingers"))


class PlanError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Plan:
    width: float    # um, all fingers together
    length: float
    fingers: int

    @property
    def ports(self):
        return list(PORTS)

    @property
    def finger_width(self):
        return round(self.width / self.fingers, 6)


def plan(sizing):
    values = netlist_text.sizes(sizing, "pixel_bias", SIZES, PlanError)
    if values["fingers"] != int(values["fingers"]):
        raise PlanError(f"pixel_bias sink_fingers = {values['fingers']!r} is not a whole number")
    values["fingers"] = int(values["fingers"])
    return Plan(**values)


def devices(drawing):
    """The source follower's sink, one device a finger, its gate on the bank's bias line."""
    return [Device(f"XB{finger}", NFET, "LINE", "VBN", "VSS", "VSS", drawing.finger_width, drawing.length)
            for finger in range(drawing.fingers)]


def netlist(sizing):
    drawing = plan(sizing)
    return netlist_text.subckt("pixel_bias", drawing.ports, devices(drawing))


def write(sizing_path="design/sizing.json", out="cells/pixel_bias.spice"):
    return netlist_text.write(netlist, sizing_path, out)
