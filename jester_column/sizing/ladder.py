import dataclasses
import math

import numpy as np
from scipy.optimize import brentq

from .. import devices, settling
from ..layout.ladder import BODY_DELTA, HEAD, pitch
from .cap_pair import Constraint, Size, SizingError

GRID = 0.01             # um of leg length; the drawn body then lands on Magic's 5 nm grid
LONGEST = 1000.0        # um, far past any leg the search could want
SEED = 1                # Monte Carlo seed; every run draws the same sets
SETS_AT_ONCE = 20       # seed sets drawn in one numpy batch, to bound memory
MONTE_CARLO_CORNER = "nom"


class LadderSizingError(SizingError):
    pass


# LADDER MODEL
@dataclasses.dataclass(frozen=True)
class Ladder:
    """The drawn string. A half unit at each end holds twice a unit's legs in parallel, units - 1
    units lie between them, and every leg is width x length um of one device corner."""
    device: devices.XhighPoly
    width: float
    length: float
    legs: int
    units: int
    vref: float

    @property
    def leg_counts(self):
        return np.array([2 * self.legs] + [self.legs] * (self.units - 1) + [2 * self.legs])

    def leg_parts(self, temp=None):
        """Body and heads of one leg at temp, ohm."""
        return self.device.body(self.width, self.length, temp), self.device.heads(self.width, temp)

    def elements(self, temp=None, body_errors=None, head_errors=None, bow=True):
        """Resistance of each series element, ohm, shape (..., units + 1).

        Errors are relative deviations of each leg's body and heads, shape (..., legs in all), in
        element order. The substrate coefficient is taken at the nominal node voltages, which
        moves the result by far less than the mismatch.
        """
        body, heads = self.leg_parts(temp)
        counts = self.leg_counts
        owner = np.repeat(np.arange(len(counts)), counts)
        factors = np.ones(len(counts))
        if bow:
            for _ in range(3):
                nominal = 1 / np.bincount(owner, weights=1 / (body * factors[owner] + heads))
                nodes = self.vref * np.concatenate(([0.0], np.cumsum(nominal))) / nominal.sum()
                # r0 sits on the lower node and r1 on the upper one, as the netlist draws every leg.
                factors = np.asarray(self.device.substrate_factor({"r0": nodes[:-1], "r1": nodes[1:]}))
        leg_body = body * factors[owner]
        if body_errors is None:
            legs = leg_body + heads
            return 1 / np.bincount(owner, weights=1 / legs)
        legs = leg_body * (1 + body_errors) + heads * (1 + head_errors)
        conductance = np.add.reduceat(1 / legs, np.concatenate(([0], np.cumsum(counts)[:-1])), axis=-1)
        return 1 / conductance

    def taps(self, resistances):
        """Tap voltages V, shape (..., units), from element resistances."""
        below = np.cumsum(resistances, axis=-1)[..., :-1]
        return self.vref * below / resistances.sum(axis=-1, keepdims=True)

    def thevenin(self, resistances):
        below = np.cumsum(resistances, axis=-1)[..., :-1]
        total = resistances.sum(axis=-1, keepdims=True)
        return below * (total - below) / total

    def leg_capacitance(self):
        """Capacitance of one leg to the substrate, F: the model's, and the drawn heads' poly past what it counts."""
        device = self.device
        width = self.width - device.width_offset + 2 * device.polycd
        drawn = self.length - BODY_DELTA + 2 * HEAD
        beyond = max(drawn - (self.length + device.cap_length_add), 0.0)
        return device.substrate_capacitance(self.width, self.length) + beyond * width * device.cap_density

    def line_capacitance(self):
        """Capacitance of the whole string to the substrate, F. It loads every tap as a distributed line."""
        return float(self.leg_counts.sum()) * self.leg_capacitance()

    def unit_sigma(self):
        return self.device.sigma(self.width, self.length) / math.sqrt(self.legs)


def inl(taps, lsb):
    """INL of each tap in LSB against the line through the end taps."""
    taps = np.asarray(taps)
    steps = np.arange(taps.shape[-1]) / (taps.shape[-1] - 1)
    line = taps[..., :1] + (taps[..., -1:] - taps[..., :1]) * steps
    return (taps - line) / lsb


def worst_inl(ladder, lsb, sets, samples, seed=SEED, bow=True):
    """Worst |INL| in LSB over the taps and samples of each seed set, shape (sets,)."""
    device = ladder.device
    body_sigma = device.body_mismatch / math.sqrt(ladder.width * ladder.length)
    head_sigma = device.head_mismatch / math.sqrt(ladder.width)
    generator = np.random.default_rng(seed)
    total = int(ladder.leg_counts.sum())
    worst = []
    for start in range(0, sets, SETS_AT_ONCE):
        batch = min(SETS_AT_ONCE, sets - start)
        body_errors = generator.normal(0.0, body_sigma, (batch, samples, total))
        head_errors = generator.normal(0.0, head_sigma, (batch, samples, total))
        resistances = ladder.elements(None, body_errors, head_errors, bow=bow)
        levels = np.abs(inl(ladder.taps(resistances), lsb))
        worst.append(levels.max(axis=(-1, -2)))
    return np.concatenate(worst)


# CORNERS
def corner_figures(ladders, corners):
    """Unit resistance, largest tap Thevenin resistance and current of each specification corner."""
    found = {}
    for corner in corners:
        ladder = ladders[corner.res]
        resistances = ladder.elements(corner.temp)
        found[corner.name] = {
            "res": corner.res,
            "temp_c": corner.temp,
            "unit_ohm": float(np.median(resistances[1:-1])),
            "total_ohm": float(resistances.sum()),
            "thevenin_mid_ohm": float(ladder.thevenin(resistances).max()),
            "current_ua": float(ladder.vref / resistances.sum() * 1e6),
            "line_capacitance_fF": ladder.line_capacitance() * 1e15,
        }
    return found


def ladder_tau(figure, slices, load):
    """Ladder's part of the mid tap's Elmore time constant, s: the columns' C1 loads, and half the
    string's own capacitance, which is what a distributed line puts on its tap."""
    return figure["thevenin_mid_ohm"] * (slices * load + figure["line_capacitance_fF"] * 1e-15 / 2)


# SEARCH
@dataclasses.dataclass(frozen=True)
class Choice:
    width: float
    length: float
    legs: int
    area: float
    bound: str


def _least_length(function, target, low):
    """Least leg length at which a falling function of the length reaches target, or None."""
    if function(LONGEST) > target:
        return None
    if function(low) <= target:
        return low
    return brentq(lambda length: function(length) - target, low, LONGEST, xtol=1e-6)


def search(spec, devices_by_corner, tau_budget, load):
    """The leg width, length and count with the smallest drawn unit area that meets the unit sigma,
    the current at the lowest-resistance corner and the settling at the highest."""
    ladder_spec = spec.ladder
    vref = spec.converter.vref
    units = 2 ** spec.converter.ladder_bits
    slices = spec.column.slices_per_bank
    nominal = devices_by_corner["nom"]
    widths = [width for _, width in nominal.widths]
    floor = max(ladder_spec.leg_length_min, nominal.length_offset + GRID)

    def ladders(width, length, legs):
        return {name: Ladder(device, width, length, legs, units, vref) for name, device in devices_by_corner.items()}

    def current(width, length, legs):
        figures = corner_figures(ladders(width, length, legs), spec.corners)
        return max(figure["current_ua"] for figure in figures.values()) * 1e-6

    def settling_time(width, length, legs):
        figures = corner_figures(ladders(width, length, legs), spec.corners)
        return max(ladder_tau(figure, slices, load) for figure in figures.values())

    best = None
    for width in widths:
        for legs in range(1, ladder_spec.legs_max + 1):
            sigma_length = _least_length(lambda length: nominal.sigma(width, length) / math.sqrt(legs),
                                         ladder_spec.unit_sigma_max, floor)
            current_length = _least_length(lambda length: current(width, length, legs), ladder_spec.current_max,
                                           floor)
            if sigma_length is None or current_length is None:
                continue
            needed = {"unit sigma": sigma_length, "ladder current at the lowest-resistance corner": current_length,
                      "shortest leg": floor}
            bound = max(needed, key=needed.get)
            length = round(math.ceil(round(needed[bound] / GRID, 6)) * GRID, 6)
            if length > ladder_spec.leg_length_max:
                continue
            if settling_time(width, length, legs) > tau_budget:
                continue
            pitch_x, pitch_y = pitch(width, length)
            area = legs * pitch_x * pitch_y
            if best is None or area < best.area - 1e-9:
                best = Choice(width=width, length=length, legs=legs, area=area, bound=bound)
    if best is None:
        raise LadderSizingError(
            f"no leg of the kit's widths, {ladder_spec.leg_length_min:g} to {ladder_spec.leg_length_max:g} um long "
            f"and up to {ladder_spec.legs_max} a unit, meets a unit sigma of {ladder_spec.unit_sigma_max:.3%}, "
            f"{ladder_spec.current_max * 1e6:g} uA and the tap settling budget together")
    return best


# SIZING
def size_ladder(spec, devices_by_corner, loads):
    ladder_spec = spec.ladder
    vref = spec.converter.vref
    lsb = spec.converter.lsb
    units = 2 ** spec.converter.ladder_bits
    slices = spec.column.slices_per_bank
    try:
        tau_budget = settling.LADDER_SHARE * settling.tau_max(spec)
    except settling.SettlingError as error:
        raise LadderSizingError(str(error)) from None
    load = loads["high"]["vm"] * 1e-15

    choice = search(spec, devices_by_corner, tau_budget, load)
    ladders = {name: Ladder(device, choice.width, choice.length, choice.legs, units, vref)
               for name, device in devices_by_corner.items()}
    corners = corner_figures(ladders, spec.corners)
    for figures in corners.values():
        figures["tau_ns"] = ladder_tau(figures, slices, load) * 1e9

    # MONTE CARLO
    ladder = ladders[MONTE_CARLO_CORNER]
    samples = spec.column.mismatch_samples
    bow = inl(ladder.taps(ladder.elements()), lsb)
    worst = worst_inl(ladder, lsb, ladder_spec.seed_sets, samples)
    inl_limit = spec.limit("inl", "max")
    monte_carlo = {
        "corner": MONTE_CARLO_CORNER,
        "seed": SEED,
        "seed_sets": ladder_spec.seed_sets,
        "samples": samples,
        "bow_lsb": float(bow[np.argmax(np.abs(bow))]),
        "worst_inl_median_lsb": float(np.median(worst)),
        "worst_inl_max_lsb": float(worst.max()),
        "inl_limit_lsb": inl_limit,
        "sets_over_limit": int((worst > inl_limit).sum()),
        "fraction_over_limit": float((worst > inl_limit).mean()),
    }

    low_name = max(corners, key=lambda name: corners[name]["current_ua"])
    high_name = max(corners, key=lambda name: corners[name]["tau_ns"])
    lowest, highest = corners[low_name], corners[high_name]
    constraints = [
        Constraint("unit sigma, body and head mismatch", ladder.unit_sigma(), ladder_spec.unit_sigma_max, "max",
                   "of a unit"),
        Constraint(f"ladder current at {low_name}", lowest["current_ua"], ladder_spec.current_max * 1e6, "max", "uA"),
        Constraint(f"largest tap Thevenin resistance at {high_name} x ({slices} V_M tap loads at the high cap corner "
                   "+ half the string's capacitance)", highest["tau_ns"], tau_budget * 1e9, "max", "ns"),
        Constraint("leg length", choice.length, ladder_spec.leg_length_max, "max", "um"),
        Constraint("leg length", choice.length, ladder_spec.leg_length_min, "min", "um"),
    ]
    for constraint in constraints:
        if not constraint.met:
            raise LadderSizingError(f"{constraint.name}: {constraint.figure:.4g} against "
                                    f"{constraint.sense} {constraint.limit:.4g} {constraint.unit}")

    area_bound = "smallest drawn unit area that meets the unit sigma, the current and the settling"
    cell = devices_by_corner["nom"].cell(choice.width)
    sizes = {
        "units": Size(units, "units", "2^ladder_bits, half units at both ends"),
        "leg_width_um": Size(choice.width, "um", f"{area_bound} ({cell})"),
        "leg_length_um": Size(choice.length, "um", choice.bound),
        "legs_per_unit": Size(choice.legs, "legs", area_bound),
        "legs_per_half_unit": Size(2 * choice.legs, "legs", "two units' legs in parallel, heads included"),
        "unit_area_um2": Size(choice.area, "um2", area_bound),
    }
    return {"sizes": sizes, "cell": cell, "constraints": constraints, "corners": corners, "monte_carlo": monte_carlo}


def as_json(result):
    return {
        "sizes": {name: dataclasses.asdict(size) for name, size in result["sizes"].items()},
        "cell": result["cell"],
        "constraints": [dict(dataclasses.asdict(c), met=c.met, margin=c.margin) for c in result["constraints"]],
        "corners": result["corners"],
        "monte_carlo": result["monte_carlo"],
    }


def size(spec, kit="sky130A", sized=None):
    if not sized or "cap_pair" not in sized:
        raise LadderSizingError("the cap_pair must be sized before the ladder, whose settling it loads")
    devices_by_corner = {corner: devices.xhigh_poly(kit=kit, corner=corner) for corner in devices.RES_SECTIONS}
    try:
        loads = settling.column_loads(sized, kit)
    except settling.SettlingError as error:
        raise LadderSizingError(str(error)) from None
    return as_json(size_ladder(spec, devices_by_corner, loads))
