import dataclasses
import math

import numpy as np

from .. import mos, settling
from ..layout.tap_mux import SOURCE, row_pitch
from .cap_pair import Constraint, Size, SizingError

GRID = 0.01      # um, widths the search tries are rounded to it
ROUND_OFF = 1e-9  # of a required j, so a need of exactly 4 taps is 4


@dataclasses.dataclass(frozen=True)
class Counts:
    """Counts of the circuit: V_M tree levels, V_L tree levels, taps and gates."""
    vm_levels: int
    vl_levels: int

    @property
    def taps(self):
        return 2 ** self.vm_levels

    @property
    def vm_gates(self):
        return 2 ** (self.vm_levels + 1) - 2

    @property
    def vl_gates(self):
        return 2 ** (self.vl_levels + 1) - 2 + 2  # the tree, CALB and CAL

    @property
    def vl_taps(self):
        return 2 ** self.vl_levels


def circuit(spec):
    converter = spec.converter
    return Counts(vm_levels=converter.ladder_bits, vl_levels=converter.bits - converter.ladder_bits)


def widths(tap_mux):
    return series(tap_mux.width_min, tap_mux.width_max, tap_mux.width_ratio)


def series(least, most, ratio):
    """Widths a search tries: a geometric series from the least to the greatest, on GRID."""
    found = []
    width = least
    while width < most * (1 + 1e-9):
        found.append(round(round(width / GRID) * GRID, 6))
        width *= ratio
    found.append(round(round(most / GRID) * GRID, 6))
    return sorted(set(found))


def tap_voltages(vref, taps):
    return [(tap + 0.5) * vref / taps for tap in range(taps)]


# CALIBRATION STIMULUS
def comparator_top(spec, sized):
    """C_TOP in fF as the comparator's sizing has it, the pair with the comparator's input and wiring,
    the largest of the specification corners at each cap corner; none before the comparator is sized."""
    if "comparator" not in sized:
        return {}
    try:
        corners = sized["comparator"]["corners"]
        found = {}
        for corner in spec.corners:
            found[corner.cap] = max(found.get(corner.cap, 0.0), float(corners[corner.name]["c_top_fF"]))
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"the comparator's sizing lacks {error} for the calibration stimulus") from None
    return found


def calibration_taps(spec, sized, kit="sky130A"):
    """Smallest j whose one C2 trim step moves the top plate, over j taps of V_M and 8 j of V_L, by at
    least the worst residual comparator offset, at every cap corner. C_total is the comparator's C_TOP
    once it is sized, the pair's before. Returns j and, per cap corner, the need in taps and the move of one step in LSB."""
    residual = spec.limit("offset_residual", "max")
    converter, pair = spec.converter, spec.cap_pair
    ratio = pair.c1_units / pair.c2_units
    lever = ratio * 2 ** (converter.bits - converter.ladder_bits)
    tops = comparator_top(spec, sized)
    try:
        corners = sized["cap_pair"]["corners"]
        loads = settling.column_loads(sized, kit)
        needs = {}
        for name, corner in corners.items():
            step = corner["step_min_pct"] / 100 * corner["c1_unit_weight_fF"]
            total = tops.get(name, loads[name]["top"])
            if not (step > 0 and total > 0):
                raise SizingError(f"cap corner {name}: trim step {step} fF and top plate {total} fF must be positive")
            needs[name] = (residual * total / (lever * step), step, total)
    except (KeyError, TypeError) as error:
        raise SizingError(f"the cap_pair's corners lack {error} for the calibration stimulus") from None
    except settling.SettlingError as error:
        raise SizingError(str(error)) from None
    if not needs:
        raise SizingError("the cap_pair has no corners for the calibration stimulus")
    j = max(1, math.ceil(max(need for need, _, _ in needs.values()) - ROUND_OFF))
    reach = 2 ** converter.ladder_bits - 1
    if ratio * j > reach:
        raise SizingError(f"the C2 calibration needs tap {ratio * j:g} of V_L, past the ladder's last tap {reach}")
    figures = {name: {"taps_needed": need, "step_fF": step, "top_fF": total, "move_lsb": lever * j * step / total}
               for name, (need, step, total) in needs.items()}
    return j, figures


# LADDER
def ladder_mid(spec, sized, loads):
    """Mid-tap Thevenin resistance in ohm per specification corner, and where it came from. Before the
    ladder is sized it is taken at the whole of its share of the budget."""
    ladder = sized.get("ladder")
    if ladder is not None:
        try:
            mids = {corner.name: float(ladder["corners"][corner.name]["thevenin_mid_ohm"]) for corner in spec.corners}
        except KeyError as error:
            raise SizingError(f"ladder.corners lacks {error}") from None
        except (TypeError, ValueError) as error:
            raise SizingError(f"ladder.corners: a thevenin_mid_ohm is not a number ({error})") from None
        if not all(math.isfinite(value) and value > 0 for value in mids.values()):
            raise SizingError(f"ladder.corners: thevenin_mid_ohm {mids} must be positive")
        return mids, "the ladder's sizing"
    heaviest = max(loads[corner.cap]["vm"] for corner in spec.corners) * 1e-15
    share = settling.LADDER_SHARE * settling.tau_max(spec) / (spec.column.slices_per_bank * heaviest)
    return {corner.name: share for corner in spec.corners}, "the ladder at its whole share, not yet sized"


def ladder_line(sized, corner):
    """The ladder string's capacitance in F at a specification corner, none before it is sized."""
    ladder = sized.get("ladder")
    if ladder is None:
        return 0.0
    try:
        value = float(ladder["corners"][corner]["line_capacitance_fF"])
    except KeyError as error:
        raise SizingError(f"ladder.corners.{corner} lacks {error}") from None
    except (TypeError, ValueError) as error:
        raise SizingError(f"ladder.corners.{corner}.line_capacitance_fF is not a number ({error})") from None
    if not (math.isfinite(value) and value >= 0):
        raise SizingError(f"ladder.corners.{corner}.line_capacitance_fF = {value} is not a capacitance")
    return value * 1e-15


# DEVICE DATA
@dataclasses.dataclass(frozen=True)
class Options:
    """Every transmission gate of the width grid at one corner, as arrays (option, tap voltage)."""
    pairs: list          # (nfet width, pfet width) of each option
    resistance: np.ndarray
    on: np.ndarray
    off: np.ndarray
    pitch: np.ndarray    # um, row pitch of the strip drawn with each option as the tree gate

    def gate(self, index):
        return settling.Gate(self.resistance[index], self.on[index], self.off[index])

    @property
    def all(self):
        return settling.Gate(self.resistance, self.on, self.off)


def options(data, grid):
    pairs = [(n, p) for n in grid for p in grid]
    conductance = {kind: np.array([data.conductance(kind, w) for w in grid]) for kind in "np"}
    capacitance = {(kind, state): np.array([data.capacitance(kind, w, state) for w in grid])
                   for kind in "np" for state in mos.STATES}
    n_index = np.repeat(np.arange(len(grid)), len(grid))
    p_index = np.tile(np.arange(len(grid)), len(grid))
    resistance = 1 / (conductance["n"][n_index] + conductance["p"][p_index])
    on = capacitance["n", "on"][n_index] + capacitance["p", "on"][p_index]
    off = capacitance["n", "off"][n_index] + capacitance["p", "off"][p_index]
    pitch = np.array([row_pitch(n, p) for n, p in pairs])
    return Options(pairs, resistance, on, off, pitch)


# CORNER MODEL
@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    options: Options
    ladder: np.ndarray    # Thevenin resistance of every tap, ohm
    vm_load: float        # F
    vl_load: float        # F
    tap_open: np.ndarray  # open gates of the other tree on each tap, a column
    wiring: float         # F per um of row pitch, an inner tree node
    output_wiring: float  # F per um of row pitch, the V_M tree's output
    tap_wiring: float     # F, a tap line in one column
    line: float = 0.0     # F, the ladder string's own capacitance


def vm_tau(corner, tree, series, columns, levels, pitch):
    """V_M parts with the wiring of a strip of this row pitch (um)."""
    return settling.vm_parts(corner.ladder, tree, series, corner.vm_load, columns, levels, corner.tap_open,
                             corner.wiring * pitch, corner.tap_wiring, corner.output_wiring * pitch, corner.line)


def vl_tau(corner, tree, columns, levels, cal_tap, pitch):
    """V_L over taps 0 to 2**levels - 1 through the tree and CALB, and the calibration tap through CAL."""
    taps = slice(0, 2 ** levels)
    gate = settling.Gate(tree.resistance[..., taps], tree.on[..., taps], tree.off[..., taps])
    tree_parts = settling.vl_parts(corner.ladder[taps], gate, corner.vl_load, columns, levels, 1,
                                   corner.wiring * pitch, corner.tap_wiring, corner.line)
    cal = settling.Gate(tree.resistance[..., cal_tap], tree.on[..., cal_tap], tree.off[..., cal_tap])
    cal_parts = settling.cal_parts(corner.ladder[cal_tap], cal, corner.vl_load, columns, 1, corner.tap_wiring,
                                   corner.line)
    return tree_parts, cal_parts


def corner_models(spec, sized, kit, grid, counts, cal_tap, cache=mos.CACHE):
    try:
        loads = settling.column_loads(sized, kit)
    except settling.SettlingError as error:
        raise SizingError(str(error)) from None
    mids, source = ladder_mid(spec, sized, loads)
    vref = spec.converter.vref
    voltages = tap_voltages(vref, counts.taps)
    tap_open = np.zeros(counts.taps)
    tap_open[:counts.vl_taps] = 1
    tap_open[cal_tap] = 1
    models = []
    for corner in spec.corners:
        try:
            data = mos.switches(corner, grid, spec.tap_mux.gate_length, SOURCE, voltages, kit=kit, cache=cache)
        except mos.MosError as error:
            raise SizingError(f"corner {corner.name}: {error}") from None
        ladder = np.array([settling.thevenin(mids[corner.name], tap, counts.taps) for tap in range(counts.taps)])
        models.append(Corner(corner.name, options(data, grid), ladder, loads[corner.cap]["vm"] * 1e-15,
                             loads[corner.cap]["vl"] * 1e-15, tap_open, spec.tap_mux.node_wiring,
                             spec.tap_mux.output_wiring, spec.tap_mux.tap_wiring,
                             ladder_line(sized, corner.name)))
    return models, mids, source


# SEARCH
def search(models, limit, counts, columns, cal_tap, length):
    """Tree gate and series gate of least total area whose V_M, V_L and calibration taps all settle
    within limit at every corner and tap. Returns (tree option, series option, worst tau)."""
    count = len(models[0].options.pairs)
    areas = np.array([(n + p) * length for n, p in models[0].options.pairs])
    ideal = settling.Gate(0.0, 0.0, 0.0)

    # Tree gates that fail with an ideal series gate, or on V_L, are dropped before the search.
    worst_tree = np.zeros(count)
    for model in models:
        tree = settling.Gate(model.options.resistance, model.options.on, model.options.off)
        pitch = model.options.pitch[:, None]
        vm = vm_tau(model, tree, ideal, columns, counts.vm_levels, pitch)["total"].max(axis=1)
        vl, cal = vl_tau(model, tree, columns, counts.vl_levels, cal_tap, pitch)
        cal = {name: np.ravel(value) for name, value in cal.items()}
        worst_tree = np.maximum(worst_tree, np.maximum(vm, np.maximum(vl["total"].max(axis=1), cal["total"])))
    candidates = [index for index in np.argsort(areas, kind="stable") if worst_tree[index] <= limit]

    tree_gates = counts.vm_gates + counts.vl_gates
    best = None
    for index in candidates:
        if best is not None and tree_gates * areas[index] > best[0]:
            break
        worst = np.zeros(count)
        for model in models:
            tree = model.options.gate(index)
            tree = settling.Gate(tree.resistance[None, :], tree.on[None, :], tree.off[None, :])
            parts = vm_tau(model, tree, model.options.all, columns, counts.vm_levels, model.options.pitch[index])
            worst = np.maximum(worst, parts["total"].max(axis=1))
        worst = np.maximum(worst, worst_tree[index])
        feasible = np.flatnonzero(worst <= limit)
        if not feasible.size:
            continue
        totals = tree_gates * areas[index] + areas[feasible]
        choice = min(zip(totals, worst[feasible], feasible))
        if best is None or (choice[0], choice[1]) < (best[0], best[1]):
            best = (choice[0], choice[1], index, choice[2])
    if best is None:
        raise SizingError(f"no tree and series gate within the width grid settles every tap within "
                          f"{limit * 1e9:.3g} ns at every corner")
    return best[2], best[3], best[1]


def ladder_scale(models, limit, counts, columns, cal_tap, length, rounds=10):
    """Largest factor on the ladder's Thevenin resistance at which some gate settles, by bisection."""
    def closes(factor):
        scaled = [dataclasses.replace(model, ladder=model.ladder * factor) for model in models]
        try:
            search(scaled, limit, counts, columns, cal_tap, length)
        except SizingError:
            return False
        return True

    low, high = 0.0, 1.0
    for _ in range(rounds):
        middle = (low + high) / 2
        low, high = (middle, high) if closes(middle) else (low, middle)
    return low


# FIGURES
def corner_figures(models, mids, tree_index, series_index, counts, columns, cal_tap, voltages):
    figures = {}
    for model in models:
        tree, series = model.options.gate(tree_index), model.options.gate(series_index)
        pitch = float(model.options.pitch[tree_index])
        vm = vm_tau(model, tree, series, columns, counts.vm_levels, pitch)
        vl, cal = vl_tau(model, tree, columns, counts.vl_levels, cal_tap, pitch)
        worst_vm = int(np.argmax(vm["total"]))
        worst_vl = int(np.argmax(vl["total"]))

        def parts(values, index):
            return {f"{name}_ns": float(np.asarray(value)[index] * 1e9) if np.ndim(value) else float(value * 1e9)
                    for name, value in values.items()}

        figures[model.name] = {
            "ladder_mid_ohm": mids[model.name],
            "tree_ohm_min": float(tree.resistance.min()), "tree_ohm_max": float(tree.resistance.max()),
            "series_ohm_min": float(series.resistance.min()), "series_ohm_max": float(series.resistance.max()),
            "tree_on_fF": float(tree.on[worst_vm] * 1e15), "tree_off_fF": float(tree.off[worst_vm] * 1e15),
            "series_on_fF": float(series.on[worst_vm] * 1e15),
            "vm_load_fF": model.vm_load * 1e15, "vl_load_fF": model.vl_load * 1e15,
            "row_pitch_um": pitch,
            "node_wiring_fF": model.wiring * pitch * 1e15, "output_wiring_fF": model.output_wiring * pitch * 1e15,
            "tap_wiring_fF": model.tap_wiring * 1e15,
            "vm": {"tap": worst_vm, "tap_v": voltages[worst_vm], **parts(vm, worst_vm)},
            "vl": {"tap": worst_vl, "tap_v": voltages[worst_vl], **parts(vl, worst_vl)},
            "cal": {"tap": cal_tap, "tap_v": voltages[cal_tap], **parts(cal, ())},
        }
    return figures


# SIZING
def size(spec, kit="sky130A", sized=None, cache=mos.CACHE):
    sized = dict(sized or {})
    if "cap_pair" not in sized:
        raise SizingError("the cap_pair must be sized before the tap multiplexer")
    tap_mux = spec.tap_mux
    counts = circuit(spec)
    columns = spec.column.slices_per_bank
    length = tap_mux.gate_length
    try:
        limit = settling.tau_max(spec)
    except settling.SettlingError as error:
        raise SizingError(str(error)) from None
    grid = widths(tap_mux)

    j, calibration = calibration_taps(spec, sized, kit)
    ratio = spec.cap_pair.c1_units // spec.cap_pair.c2_units
    cal_tap = ratio * j
    models, mids, source = corner_models(spec, sized, kit, grid, counts, cal_tap, cache)
    try:
        tree_index, series_index, worst = search(models, limit, counts, columns, cal_tap, length)
    except SizingError as error:
        factor = ladder_scale(models, limit, counts, columns, cal_tap, length)
        slowest = max(mids, key=mids.get)
        raise SizingError(f"{error}; with {source}, a mid-tap Thevenin resistance of {mids[slowest]:.0f} ohm at "
                          f"{slowest}, the taps settle only with the ladder at {factor:.2f} of it") from None
    pairs = models[0].options.pairs
    (tree_n, tree_p), (series_n, series_p) = pairs[tree_index], pairs[series_index]
    voltages = tap_voltages(spec.converter.vref, counts.taps)
    corners = corner_figures(models, mids, tree_index, series_index, counts, columns, cal_tap, voltages)

    # CONSTRAINTS
    limit_ns = limit * 1e9
    residual = spec.limit("offset_residual", "max")

    def most(path):
        return max(corners[name][path[0]][path[1]] for name in corners)

    constraints = [
        Constraint("V_M time constant, worst corner and tap", most(("vm", "total_ns")), limit_ns, "max", "ns"),
        Constraint(f"V_L time constant, worst corner and tap 0 to {counts.vl_taps - 1}", most(("vl", "total_ns")),
                   limit_ns, "max", "ns"),
        Constraint(f"calibration tap {cal_tap} time constant, worst corner", most(("cal", "total_ns")), limit_ns,
                   "max", "ns"),
        Constraint(f"top-plate move of one C2 trim step over j = {j} taps, least cap corner",
                   min(figure["move_lsb"] for figure in calibration.values()), residual, "min", "LSB"),
        Constraint("calibration tap within the ladder", cal_tap, 2 ** counts.vm_levels - 1, "max", "tap"),
    ]
    for constraint in constraints:
        if not constraint.met:
            raise SizingError(f"{constraint.name}: {constraint.figure:.4g} against "
                              f"{constraint.sense} {constraint.limit:.4g} {constraint.unit}")

    budget = (f"least area of {counts.vm_gates + counts.vl_gates} tree gates and the series gate whose Elmore time "
              f"constant stays within {limit_ns:.3g} ns at every corner and tap, {columns} columns on a tap, "
              f"ladder from {source}")
    step = (f"least j whose one trim step moves the top plate by the worst residual offset of {residual:g} LSB "
            "at every cap corner")
    sizes = {
        "tree_nfet_width_um": Size(tree_n, "um", budget),
        "tree_pfet_width_um": Size(tree_p, "um", budget),
        "series_nfet_width_um": Size(series_n, "um", budget),
        "series_pfet_width_um": Size(series_p, "um", budget),
        "gate_length_um": Size(length, "um", "the thick oxide's least"),
        "calibration_taps": Size(j, "taps", step),
        "calibration_tap": Size(cal_tap, "tap", f"V_L tap {ratio} j for the C2 calibration, {step}"),
        "vm_levels": Size(counts.vm_levels, "levels",
                          f"one a ladder bit, D{spec.converter.bits - 1} to D{counts.vl_levels}"),
        "vl_levels": Size(counts.vl_levels, "levels", f"one a bit through C2, D{counts.vl_levels - 1} to D0, and CAL"),
    }
    return {
        "sizes": {name: dataclasses.asdict(entry) for name, entry in sizes.items()},
        "constraints": [dict(dataclasses.asdict(c), met=c.met, margin=c.margin) for c in constraints],
        "calibration": calibration,
        "worst_tau_ns": worst * 1e9,
        "corners": corners,
    }
