import json
import math
from pathlib import Path

import numpy as np

from . import devices, parasitics
from .layout import cap_pair as drawing

GENERATED = ("jester_column/predict.py (jester-column build) from design/sizing.json, the drawn cap_pair and the "
             "kit's model and tech files; do not edit")
TOP = "TOP"
TAPS = {"vm": "C1", "vl": "C2"}  # tap and the port it drives
DIGITS = 4  # decimals kept of a value in fF
CORNERS = tuple(devices.CAP_SECTIONS)


class PredictionError(Exception):
    pass


# SIZING
def read_sizing(path):
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except OSError as error:
        raise PredictionError(f"cannot read {path}: {error.strerror or error}") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise PredictionError(f"{path} is not JSON: {error}") from None
    pair = document.get("cap_pair") if isinstance(document, dict) else None
    if not isinstance(pair, dict) or not isinstance(pair.get("sizes"), dict):
        raise PredictionError(f"{path}: no cap_pair sizes")
    return document


def _size(sizing, name):
    entry = sizing["cap_pair"]["sizes"].get(name)
    value = entry.get("value") if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PredictionError(f"cap_pair.sizes.{name}: no number in the sizing")
    return value


# DRAWN UNITS
def mim_units(boxes):
    """Each MIM unit as (top net, bottom net, w, l): the net of its capm and of the met3 plate under it."""
    plates = [box for box in boxes if box[0] == "metal3"]
    units = []
    for layer, net, x0, y0, x1, y1 in boxes:
        if layer != parasitics.MIM_LAYER:
            continue
        under = {plate[1] for plate in plates
                 if plate[2] <= x0 and plate[3] <= y0 and plate[4] >= x1 and plate[5] >= y1}
        if len(under) != 1:
            where = f"capm of {net} at ({x0}, {y0})"
            raise PredictionError(f"{where}: {'no met3 plate' if not under else 'met3 of ' + ', '.join(sorted(under))}"
                                  " under the whole unit")
        units.append((net, under.pop(), round(x1 - x0, 6), round(y1 - y0, 6)))
    if not units:
        raise PredictionError("the drawing has no MIM unit")
    return units


def check_units(units, sizing):
    """The drawn C1 and C2 units must be the sized ones."""
    side = _size(sizing, "unit_side_um")
    count = _size(sizing, "c1_units")
    c2 = sorted((side, _size(sizing, "c2_fixed_length_um")))
    c1_units = [sorted((w, l)) for top, bottom, w, l in units if (top, bottom) == (TOP, "C1")]
    c2_units = [sorted((w, l)) for top, bottom, w, l in units if (top, bottom) == (TOP, "C2")]
    if len(c1_units) != count or any(unit != [side, side] for unit in c1_units):
        raise PredictionError(f"the drawing holds {len(c1_units)} C1 units of {c1_units[:1] or 'no'} um where the "
                              f"sizing has {count} of {side} x {side} um")
    if c2_units != [c2]:
        raise PredictionError(f"the drawing holds C2 units {c2_units} um where the sizing has one of {c2} um")


# NETWORK
def network(units, routing, mim):
    """Capacitance in fF between nets: every MIM unit from the kit's model plus the routing."""
    values = {}
    for pair, value in routing.items():
        _add(values, *pair, value)
    for top, bottom, w, l in units:
        _add(values, top, bottom, mim.capacitance(w, l) * 1e15)
    return values


def _add(values, first, second, value):
    if first == second:
        return
    key = tuple(sorted((first, second)))
    values[key] = values.get(key, 0.0) + value


def _voltages(values, driven, floating):
    """Voltage of each floating net with driven at 1 V and every other net at 0 V."""
    nodes = {net for pair in values for net in pair}
    if driven not in nodes:
        raise PredictionError(f"net {driven} has no capacitance in the network")
    if driven in floating:
        raise PredictionError(f"net {driven} cannot be driven and floating")
    free = sorted(nodes & set(floating))
    index = {net: position for position, net in enumerate(free)}
    _check_reach(values, free)

    matrix = np.zeros((len(free), len(free)))
    source = np.zeros(len(free))
    for (first, second), value in values.items():
        if not (math.isfinite(value) and value >= 0):
            raise PredictionError(f"capacitance {first} to {second} is {value!r} fF")
        for here, there in ((first, second), (second, first)):
            if here not in index:
                continue
            matrix[index[here], index[here]] += value
            if there in index:
                matrix[index[here], index[there]] -= value
            elif there == driven:
                source[index[here]] += value
    solved = np.linalg.solve(matrix, source) if free else []
    voltages = {net: 0.0 for net in nodes}
    voltages.update({net: float(solved[index[net]]) for net in free})
    voltages[driven] = 1.0
    return voltages


def charge(values, driven, floating):
    """Charge in fC into driven at 1 V, floating nets free and every other net at 0 V, that is in fF."""
    voltages = _voltages(values, driven, floating)
    return sum(value * (1 - voltages[second if first == driven else first])
               for (first, second), value in values.items() if driven in (first, second))


def transfer(values, driven, sensed, floating):
    """Charge in fC that sensed, held at 0 V, gives up when driven goes to 1 V, floating nets free:
    the weight of driven on sensed, in fF."""
    if sensed in floating or sensed == driven:
        raise PredictionError(f"net {sensed} must be held apart from {driven} to be sensed")
    voltages = _voltages(values, driven, floating)
    if sensed not in voltages:
        raise PredictionError(f"net {sensed} has no capacitance in the network")
    return sum(value * voltages[second if first == sensed else first]
               for (first, second), value in values.items() if sensed in (first, second))


def _check_reach(values, free):
    """A floating net needs a path to a net held at a voltage, or its voltage is undefined."""
    held = {net for pair in values for net in pair} - set(free)
    reached = set(held)
    changed = True
    while changed:
        changed = False
        for first, second in values:
            if (first in reached) != (second in reached):
                reached.update((first, second))
                changed = True
    stranded = sorted(set(free) - reached)
    if stranded:
        raise PredictionError(f"floating nets {', '.join(stranded)} couple to no driven or grounded net")


# TAP LOADS
def floating_nets(values, ports):
    """TOP and every net that is not a port; the substrate is held at ground."""
    nets = {net for pair in values for net in pair}
    return {net for net in nets if net not in ports and net != parasitics.SUBSTRATE} | {TOP}


def tap_loads(values, ports):
    for name in (TOP, *TAPS.values()):
        if name not in ports:
            raise PredictionError(f"the drawing has no port {name}")
    floating = floating_nets(values, ports)
    c1 = TAPS["vm"]
    result = {f"{tap}_tap_load_fF": charge(values, port, floating) for tap, port in TAPS.items()}
    result["c1_to_top_fF"] = values.get(tuple(sorted((c1, TOP))), 0.0)
    result["top_total_fF"] = sum(value for pair, value in values.items() if TOP in pair)
    result["c1_bottom_plate_fF"] = sum(value for pair, value in values.items() if c1 in pair and TOP not in pair)
    # C1's couplings to anything but TOP removed, which is the load as C1 in series with the top plate
    alone = {pair: value for pair, value in values.items() if c1 not in pair or TOP in pair}
    result["c1_in_series_with_top_plate_fF"] = charge(alone, c1, floating)
    return result


def predict(sizing, boxes, ports, mims, tech):
    """Loads per cap corner from the drawn pair; mims maps 'nom', 'high', 'low' to devices.Mim."""
    if sorted(mims) != sorted(CORNERS):
        raise PredictionError(f"MIM data needed at {', '.join(CORNERS)}, got {', '.join(sorted(mims)) or 'none'}")
    boxes = _tagged(boxes)
    units = mim_units(boxes)
    check_units(units, sizing)
    routing = parasitics.silicon(boxes, tech)
    extra = parasitics.screened(boxes, tech)

    corners = {corner: tap_loads(network(units, routing, mims[corner]), ports) for corner in CORNERS}
    deck = network(units, routing, mims["nom"])
    for pair, value in extra.items():
        _add(deck, *pair, value)
    with_term = tap_loads(deck, ports)
    return {
        "conditions": ("TOP and the inner nodes of the trim chains floating; the substrate, SHIELD and every port "
                       "other than the driven one at AC ground (trim bits at V5)"),
        "corners": {corner: _rounded(loads) for corner, loads in corners.items()},
        "routing": {
            "about": ("routing of the drawn pair as silicon has it, each MIM plate screening the met3 under it "
                      "from the metal above; the same at every cap corner"),
            "couplings_fF": _listed(routing),
        },
        "extraction_only": {
            "about": ("what Magic's deck counts and silicon does not, because the deck sees through the MIM "
                      "plates; the loads are those at nom with it added, to be read against an extraction"),
            "couplings_fF": _listed(extra),
            "vm_tap_load_fF": round(float(with_term["vm_tap_load_fF"]), DIGITS),
            "vl_tap_load_fF": round(float(with_term["vl_tap_load_fF"]), DIGITS),
        },
    }


def _rounded(values):
    return {name: round(float(value), DIGITS) for name, value in values.items()}


def _listed(couplings):
    pairs = sorted((tuple(sorted(pair)), value) for pair, value in couplings.items())
    return [{"nets": list(pair), "fF": round(float(value), DIGITS)} for pair, value in pairs]


# TAP SETTLING
def settling(spec, sizing, kit="sky130A"):
    """Time constants of the first V_M step, to the mid tap, per specification corner: the Elmore sum
    with its parts, and the network's slowest mode.

    It is the step the settling bench times: C1 from the input at 0 V to the tap the first decision
    tries, through Sm and the tree, with the bank's columns on that tap.
    """
    # Imported here, because settling.py and the tap_mux sizing take the tap loads from this module.
    from . import settling as settling_model
    from .sizing import tap_mux as tap_sizing

    try:
        sizes = {name: entry["value"] for name, entry in sizing["tap_mux"]["sizes"].items()}
        counts = tap_sizing.circuit(spec)
        models, mids, source = tap_sizing.corner_models(spec, sizing, kit, tap_sizing.widths(spec.tap_mux), counts,
                                                        sizes["calibration_tap"])
        pairs = models[0].options.pairs
        tree_index = pairs.index((sizes["tree_nfet_width_um"], sizes["tree_pfet_width_um"]))
        series_index = pairs.index((sizes["series_nfet_width_um"], sizes["series_pfet_width_um"]))
    except (KeyError, TypeError) as error:
        raise PredictionError(f"the tap_mux sizing lacks {error}") from None
    except ValueError:
        raise PredictionError("the tap_mux's gate widths are not on the sizing's width grid") from None
    except tap_sizing.SizingError as error:
        raise PredictionError(str(error)) from None

    tap = counts.taps // 2
    columns = spec.column.slices_per_bank
    corners = {}
    for model in models:
        tree, series = model.options.gate(tree_index), model.options.gate(series_index)
        pitch = float(model.options.pitch[tree_index])
        parts = tap_sizing.vm_tau(model, tree, series, columns, counts.vm_levels, pitch)
        try:
            unit = float(sizing["ladder"]["corners"][model.name]["total_ohm"]) / counts.taps
        except (KeyError, TypeError, ValueError) as error:
            raise PredictionError(f"the ladder sizing lacks corners.{model.name}.total_ohm ({error})") from None
        elements = [unit / 2] + [unit] * (counts.taps - 1) + [unit / 2]
        gates = tree.off * (1 + model.tap_open) + model.tap_wiring
        gates[tap] = tree.on[tap] + model.tap_open[tap] * tree.off[tap] + model.tap_wiring
        at_tap = [settling_model.Gate(gate.resistance[tap], gate.on[tap], gate.off[tap]) for gate in (tree, series)]
        path = settling_model.vm_path(*at_tap, model.vm_load, counts.vm_levels, model.wiring * pitch,
                                      model.output_wiring * pitch)
        try:
            slowest = settling_model.slowest_mode(elements, model.line, tap, gates, path, columns)
        except settling_model.SettlingError as error:
            raise PredictionError(str(error)) from None
        corners[model.name] = {
            "ladder_ohm": round(float(model.ladder[tap]), 1),
            "tree_gate_ohm": round(float(tree.resistance[tap]), 1),
            "series_gate_ohm": round(float(series.resistance[tap]), 1),
            "column_load_fF": round(model.vm_load * 1e15, DIGITS),
            "ladder_ns": round(float(parts["ladder"][tap]) * 1e9, DIGITS),
            "tree_ns": round(float(parts["tree"][tap]) * 1e9, DIGITS),
            "series_ns": round(float(parts["series"][tap]) * 1e9, DIGITS),
            "elmore_ns": round(float(parts["total"][tap]) * 1e9, DIGITS),
            "tau_ns": round(slowest * 1e9, DIGITS),
        }
    return {
        "conditions": (f"first decision: C1 from 0 V to V_M tap {tap} through Sm and {counts.vm_levels} tree gates, "
                       f"{columns} columns on the tap, ladder from {source}. The parts and elmore_ns are the "
                       "sizing's Elmore sum; tau_ns is the slowest mode of the string, its capacitance and every "
                       "column's gates on every tap, with which the step's error decays at the end"),
        "tap": tap,
        "columns": columns,
        "corners": corners,
    }


# VIEW
COMPARATOR = {
    "offset_sigma_lsb": "sigma_lsb", "offset_mean_lsb": "mean_lsb", "sigma_pair_lsb": "sigma_pair_lsb",
    "sigma_latch_nfet_lsb": "sigma_latch_nfet_lsb", "sigma_latch_pfet_lsb": "sigma_latch_pfet_lsb",
    "injection_difference_mV": "injection_difference_mV",
    "half_range_lsb": "half_range_lsb", "step_lsb": "step_lsb", "attenuation": "attenuation",
    "c_top_fF": "c_top_fF", "c_ref_fF": "c_ref_fF",
}


def comparator(sizing):
    """The untrimmed offset's mean and sigma at the input, the TOP and REF difference of the reset's
    injection, and the trim's reach, per specification corner, as the sizing's model gives them."""
    try:
        corners = sizing["comparator"]["corners"]
        found = {name: {key: corner[source] for key, source in COMPARATOR.items()} for name, corner in corners.items()}
    except (KeyError, TypeError) as error:
        raise PredictionError(f"the comparator's sizing lacks {error}") from None
    return {"conditions": "input-referred at C1's bottom plate, in LSB of vref / 1024; TOP and REF reset to VCM "
                          "and floating", "corners": found}


SAMPLING = (
    "share_step_mV", "slew_ns", "follower_tau_ns", "switch_tau_ns", "tau_ns", "settle_ns", "sampling_ns",
    "sampling_window_ns", "held_error_lsb", "row_step_mV", "row_ns", "ktc_input_uV",
)


def sampling(sizing):
    """Per specification corner, the sampling phase as the sizing's budget gives it: C1's charge on the
    line, the sink's slew, the time constant of the follower and Ssw, and the error left when RST opens."""
    try:
        corners = sizing["sample_switch"]["corners"]
        found = {name: {key: corner[key] for key in SAMPLING} for name, corner in corners.items()}
    except (KeyError, TypeError) as error:
        raise PredictionError(f"the sample_switch's sizing lacks {error}") from None
    return {"conditions": "C1 back from the ladder's top tap onto the line at the bright pixel's level, TOP held at "
                          "VCM; the error is at the input when RST opens, against the settled line",
            "corners": found}


def _tagged(boxes):
    tagged = []
    for box in boxes:
        if len(box) != 6 or not isinstance(box[1], str):
            raise PredictionError(f"drawn box {box!r} carries no net")
        tagged.append(tuple(box))
    return tagged


def write(sizing_path="design/sizing.json", out="design/predictions.json", kit="sky130A", spec=None):
    sizing = read_sizing(sizing_path)
    try:
        canvas = drawing.draw(sizing)
    except (ValueError, KeyError, TypeError) as error:
        raise PredictionError(f"{sizing_path}: the pair cannot be drawn: {error}") from None
    mims = {corner: devices.mim(kit=kit, corner=corner) for corner in CORNERS}
    try:
        tech = parasitics.coefficients(kit=kit)
        body = predict(sizing, canvas.boxes, list(canvas.ports), mims, tech)
    except parasitics.ParasiticsError as error:
        raise PredictionError(str(error)) from None

    document = {"cap_pair": body}
    if spec is not None:
        document["settling"] = settling(spec, sizing, kit)
    if "comparator" in sizing:
        document["comparator"] = comparator(sizing)
    if "sample_switch" in sizing:
        document["sampling"] = sampling(sizing)
    text = '{"generated_by": ' + json.dumps(GENERATED) + ",\n" + json.dumps(document, indent=2)[2:]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text + "\n")
    return out
