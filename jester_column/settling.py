import dataclasses
import json
import math

import numpy as np

from . import devices, parasitics, predict
from .layout import cap_pair as drawing

# Of the time-constant budget, for the ladder's Thevenin resistance on the columns' C1 loads alone.
# Each column's tree puts about as much again on the tap as its C1, and the gates in series take
# the rest, so the ladder is given a third and not a half.
LADDER_SHARE = 0.5

# The sizing aims below the settling limit: the Elmore model read 3 % low against a transient of the
# schematic, and the extracted wiring and the gates' nonlinear resistance add to it.
SIZING_MARGIN = 0.85


class SettlingError(Exception):
    pass


# BUDGET
def tau_limit(spec):
    """Tap time constant, in s, that settles the first step exactly to the tap_settling limit."""
    error = spec.limit("tap_settling", "max")
    step = spec.tap_mux.first_step_lsb
    if not step > error:
        raise SettlingError(f"tap_mux.first_step_lsb = {step} is not above the tap_settling limit of {error} LSB")
    return spec.tap_mux.settling_time / math.log(step / error)


def tau_max(spec):
    """Largest tap time constant, in s, that the sizing accepts."""
    return SIZING_MARGIN * tau_limit(spec)


# COLUMN LOADS
_LOADS = {}


def column_loads(sized, kit="sky130A"):
    """What one column puts on its V_M and V_L taps, and all that TOP carries, in fF per cap corner.

    sized holds at least the cap_pair's sizing, as the sizing writes it.
    """
    if "cap_pair" not in sized:
        raise SettlingError("the cap_pair must be sized before the tap loads are known")
    document = json.loads(json.dumps({"cap_pair": sized["cap_pair"]}))
    key = (json.dumps(document, sort_keys=True), kit)
    if key not in _LOADS:
        try:
            canvas = drawing.draw(document)
            mims = {corner: devices.mim(kit=kit, corner=corner) for corner in predict.CORNERS}
            tech = parasitics.coefficients(kit=kit)
            body = predict.predict(document, canvas.boxes, list(canvas.ports), mims, tech)
        except (ValueError, KeyError, TypeError, parasitics.ParasiticsError, predict.PredictionError) as error:
            raise SettlingError(f"the cap_pair's tap loads cannot be predicted: {error}") from None
        _LOADS[key] = {corner: {"vm": loads["vm_tap_load_fF"], "vl": loads["vl_tap_load_fF"],
                                "top": loads["top_total_fF"], "c1": loads["c1_to_top_fF"],
                                "c1_bottom": loads["c1_bottom_plate_fF"]}
                       for corner, loads in body["corners"].items()}
    return json.loads(json.dumps(_LOADS[key]))


# ELMORE MODEL OF A TAP
# Every function below takes numbers or numpy arrays that broadcast together, in ohm and F.

@dataclasses.dataclass(frozen=True)
class Gate:
    """A transmission gate at the tap's voltage: on-resistance, and capacitance at each terminal on and off."""
    resistance: float
    on: float
    off: float


def thevenin(mid_ohm, tap, taps):
    """Thevenin resistance of tap k of a string with half units at both ends, from that of its middle."""
    if not 0 <= tap < taps:
        raise SettlingError(f"tap {tap} is not on a ladder of {taps} taps")
    place = (tap + 0.5) / taps
    return 4 * mid_ohm * place * (1 - place)


def chain(ladder_ohm, tap, path, columns, line=0.0):
    """Elmore time constant of the far end of one of `columns` equal switch chains that hang on one tap.

    tap is what one column puts on the tap node; path lists, from the tap outward, each switch's
    resistance and the capacitance of the node after it, the load included in the last. line is the
    string's own capacitance, spread along it, of which a tap's Elmore sum takes half whatever its
    place. Returns the ladder's term and each switch's term, in s.
    """
    if columns < 1 or not path:
        raise SettlingError("a tap needs at least one column and one switch")
    column = tap + sum(capacitance for _, capacitance in path)
    terms = []
    for index, (resistance, _) in enumerate(path):
        terms.append(resistance * sum(capacitance for _, capacitance in path[index:]))
    return ladder_ohm * (columns * column + line / 2), terms


def _tree_path(tree, levels, last, wiring, output_wiring):
    """Switches from a tap through a tree of `levels` levels: an inner node carries two gates from
    below (one of them open) and one above, the tree's output one open gate and `last`; each node
    its wiring too."""
    nodes = [(tree.resistance, 2 * tree.on + tree.off + wiring)] * (levels - 1)
    return nodes + [(tree.resistance, tree.on + tree.off + last + output_wiring)]


def vm_path(tree, series, load, levels, wiring, output_wiring):
    """The V_M path from the tap outward: the tree gates, then Sm onto C1's load."""
    return _tree_path(tree, levels, series.on, wiring, output_wiring) + [(series.resistance, series.on + load)]


def vm_parts(ladder_ohm, tree, series, load, columns, levels=7, tap_open=0, wiring=0.0, tap_wiring=0.0,
             output_wiring=None, line=0.0):
    """V_M: the tap, `levels` tree gates, the series gate Sm and C1's load. tap_open counts open
    gates of other trees on the tap in each column; wiring is an inner tree node's, output_wiring
    the tree output's (wiring unless given) and tap_wiring the tap line's in one column. Each part
    and the total, in s."""
    output_wiring = wiring if output_wiring is None else output_wiring
    path = vm_path(tree, series, load, levels, wiring, output_wiring)
    ladder, terms = chain(ladder_ohm, tree.on + tap_open * tree.off + tap_wiring, path, columns, line)
    parts = {"ladder": ladder, "tree": sum(terms[:levels]), "series": terms[levels]}
    parts["total"] = parts["ladder"] + parts["tree"] + parts["series"]
    return parts


def vl_parts(ladder_ohm, tree, load, columns, levels=3, tap_open=1, wiring=0.0, tap_wiring=0.0, line=0.0):
    """V_L on taps 0..7: the tap, `levels` tree gates and CALB to C2, where the open CAL gate hangs too."""
    path = _tree_path(tree, levels, tree.on, wiring, wiring) + [(tree.resistance, tree.on + tree.off + load)]
    ladder, terms = chain(ladder_ohm, tree.on + tap_open * tree.off + tap_wiring, path, columns, line)
    parts = {"ladder": ladder, "tree": sum(terms[:levels]), "select": terms[levels]}
    parts["total"] = parts["ladder"] + parts["tree"] + parts["select"]
    return parts


def cal_parts(ladder_ohm, gate, load, columns, tap_open=1, tap_wiring=0.0, line=0.0):
    """V_L on the calibration tap: the tap and CAL to C2, where the open CALB gate hangs too."""
    ladder, terms = chain(ladder_ohm, gate.on + tap_open * gate.off + tap_wiring,
                          [(gate.resistance, gate.on + gate.off + load)], columns, line)
    parts = {"ladder": ladder, "tree": 0 * ladder, "select": terms[0]}
    parts["total"] = parts["ladder"] + parts["select"]
    return parts


# SLOWEST MODE OF A BANK
def slowest_mode(elements, line, tap, gates, loads, columns):
    """Slowest time constant, in s, of the string and a bank's columns on one tap.

    elements are the string's resistances from VSS to VREF (the half units at the ends included),
    line its own capacitance, spread evenly over the taps, tap the selected one. gates are, for each
    tap, what one column hangs on it (its open leaf gate and the tap line's wiring). loads is the
    selected column's path from the tap outward as (resistance, capacitance of the node after it),
    with the selected leaf's own capacitance already on the tap in gates. The columns are equal and
    on the same taps, so they are taken as one path of resistance / columns and capacitance x columns.
    The late tail of a step's error decays with this time constant.
    """
    elements = np.asarray(elements, dtype=float)
    taps = len(elements) - 1
    if not 0 <= tap < taps or len(gates) != taps or not loads or columns < 1:
        raise SettlingError("a string of n + 1 elements, n taps' gates, a path and a column are needed")
    if min(elements) <= 0 or any(resistance <= 0 for resistance, _ in loads):
        raise SettlingError("every resistance must be positive")

    nodes = taps + len(loads)
    conductance = np.zeros((nodes, nodes))
    capacitance = np.zeros(nodes)

    def join(first, second, resistance):
        value = 1 / resistance
        conductance[first, first] += value
        if second is not None:
            conductance[second, second] += value
            conductance[first, second] -= value
            conductance[second, first] -= value

    join(0, None, elements[0])
    for index in range(1, taps):
        join(index - 1, index, elements[index])
    join(taps - 1, None, elements[-1])
    capacitance[:taps] = line / taps + columns * np.asarray(gates, dtype=float)

    previous = tap
    for offset, (resistance, node_capacitance) in enumerate(loads):
        node = taps + offset
        join(previous, node, resistance / columns)
        capacitance[node] = columns * node_capacitance
        previous = node
    if min(capacitance) <= 0:
        raise SettlingError("every node needs a capacitance")

    scale = 1 / np.sqrt(capacitance)
    rates = np.linalg.eigvalsh(conductance * scale[:, None] * scale[None, :])
    return 1 / rates.min()
