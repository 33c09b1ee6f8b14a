import dataclasses
import math

import numpy as np
from scipy.optimize import brentq

from .. import devices, parasitics, predict
from ..layout import cap_pair as drawing
from ..layout.cap_pair import CHAIN_GAP, chain_nodes, chain_shapes, column_roles

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
GRID = 0.01            # um; a centred rectangle then lands on Magic's 5 nm grid
TRIM_SIDE_STEP = 0.05  # um between the trim unit sides the search tries
CORNERS = ("nom", "high", "low")
VIEWS = ("silicon", "deck")  # the pair as silicon has it, and as Magic's deck extracts it
ROUNDS = 12            # pairs drawn before the search must choose what it drew
LOOSE = 0.1            # of the step, how far past the model a first pair to draw may lie


class SizingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Size:
    value: float
    unit: str
    bound_by: str


@dataclasses.dataclass(frozen=True)
class Constraint:
    name: str
    figure: float
    limit: float
    sense: str  # "max" or "min"
    unit: str

    @property
    def met(self):
        return self.figure <= self.limit if self.sense == "max" else self.figure >= self.limit

    @property
    def margin(self):
        return (self.limit - self.figure) if self.sense == "max" else (self.figure - self.limit)


def _round(value):
    return round(round(value / GRID) * GRID, 6)


def _figure(value):
    return f"{value:g}"


def _multiple(units):
    return "C0" if units == 1 else f"{units} C0"


# CARRY BOUNDS
def carry_reach_bounds(c1_units, carry_weight, dnl_limit):
    """Largest trim reach below and above nominal that still leaves a C1 drawn one unit short or
    one unit long past the carries' DNL limit. A carry's DNL is carry_weight times the ratio
    error c1_units C2 / C1 - 1."""
    below = (1 - dnl_limit * (c1_units - 1) / carry_weight) / c1_units
    above = (1 - dnl_limit * (c1_units + 1) / carry_weight) / c1_units
    return below, above


# TRIM CHAIN
def chain_surroundings(side, units):
    """Tagged shapes of a chain in the trim row, under the met5 shield, which runs on over the gaps
    to its neighbours. The shield is taken as ground."""
    shapes = chain_shapes(side, units)
    x0 = min(shape[2] for shape in shapes) - CHAIN_GAP
    x1 = max(shape[4] for shape in shapes) + CHAIN_GAP
    y0 = min(shape[3] for shape in shapes)
    y1 = max(shape[5] for shape in shapes)
    return shapes + [("metal5", "shield", x0, y0, x1, y1)]


def chain_parasitics(side, units, tech):
    """Capacitance in fF between the chain's nodes and from each to ground, in silicon, from the
    chain drawn in the trim row."""
    # Every search asks for the same chains again, so each is estimated once a kit.
    key = (float(side), units, repr(tech))
    if key not in _CHAINS:
        _CHAINS[key] = _chain_parasitics(side, units, tech)
    return dict(_CHAINS[key])


_CHAINS = {}


def _chain_parasitics(side, units, tech):
    couplings = parasitics.silicon(chain_surroundings(side, units), tech)
    nodes = set(chain_nodes(units))
    found = {}
    for (first, second), value in couplings.items():
        if value <= 0 or not {first, second} & nodes:
            continue
        if not {first, second} <= nodes:
            pair = (first if first in nodes else second, parasitics.SUBSTRATE)
        else:
            pair = (first, second)
        found[pair] = found.get(pair, 0.0) + value
    return found


def chain_weight(mim, side, units, couplings):
    """Capacitance in F that a chain adds to TOP: the current into TOP per volt on the bit."""
    nodes = chain_nodes(units)
    unit = mim.capacitance(side, side)
    size = len(nodes)
    matrix = np.zeros((size, size))
    for index in range(units):
        matrix[index, index] += unit
        matrix[index + 1, index + 1] += unit
        matrix[index, index + 1] -= unit
        matrix[index + 1, index] -= unit
    for (first, second), value in couplings.items():
        farads = value * 1e-15
        if second == parasitics.SUBSTRATE or first == parasitics.SUBSTRATE:
            node = nodes.index(first if second == parasitics.SUBSTRATE else second)
            matrix[node, node] += farads
            continue
        a, b = nodes.index(first), nodes.index(second)
        matrix[a, a] += farads
        matrix[b, b] += farads
        matrix[a, b] -= farads
        matrix[b, a] -= farads

    # bit at 1 V, TOP held at 0 V, inner nodes free
    inner = list(range(1, size - 1))
    if inner:
        voltages = np.linalg.solve(matrix[np.ix_(inner, inner)], -matrix[np.ix_(inner, [0])].ravel())
    else:
        voltages = np.zeros(0)
    charge = matrix[size - 1, 0] + matrix[size - 1, inner] @ voltages
    return -charge


def trim_bank(trim_bits, chains_per_step=1):
    """Bit k is 2**k equal chains, so every step carries the same chain and its parasitics."""
    return [{"bit": bit, "chains": chains_per_step * 2 ** bit, "steps": 2 ** bit} for bit in range(trim_bits)]


# DRAWN PAIR
@dataclasses.dataclass(frozen=True)
class Drawn:
    """Weights into TOP in fF of one corner and view of the drawn pair, every other port held."""
    unit: float   # C1's weight over its units
    c2: float     # C2,fixed's weight
    bits: tuple   # each trim bit's weight

    def code(self, code):
        return sum(weight for bit, weight in enumerate(self.bits) if code >> bit & 1)

    @property
    def codes(self):
        return 2 ** len(self.bits) - 1

    @property
    def transitions(self):
        """Each step between neighbouring codes, of the unit."""
        return [(self.code(code + 1) - self.code(code)) / self.unit for code in range(self.codes)]

    @property
    def step(self):
        """Mean step, of the unit."""
        return self.code(self.codes) / self.codes / self.unit

    @property
    def deficit(self):
        return 1 - self.c2 / self.unit


def candidate(pair, bits, units, trim_side, side, c2_length):
    """A sizing as the layout generator reads it."""
    values = {"unit_side_um": side, "c2_fixed_length_um": c2_length, "trim_unit_side_um": trim_side,
              "trim_chain_units": units, "c1_units": pair.c1_units, "c2_units": pair.c2_units}
    return {"cap_pair": {"sizes": {name: {"value": value} for name, value in values.items()},
                         "trim_bank": trim_bank(bits)}}


def drawn_pair(sizing, mims, tech):
    """Each corner and view of the pair the generator draws for sizing: every MIM plate from the
    kit's model, the routing as silicon has it, and in the deck view the extraction-only term."""
    canvas = drawing.draw(sizing)
    boxes = [tuple(box) for box in canvas.boxes]
    units = predict.mim_units(boxes)
    routing = parasitics.silicon(boxes, tech)
    extra = parasitics.screened(boxes, tech)
    c1_units = sizing["cap_pair"]["sizes"]["c1_units"]["value"]
    bits = len(sizing["cap_pair"]["trim_bank"])
    found = {}
    for corner, mim in mims.items():
        silicon = predict.network(units, routing, mim)
        deck = dict(silicon)
        for pair, value in extra.items():
            predict._add(deck, *pair, value)
        for view, values in (("silicon", silicon), ("deck", deck)):
            floating = predict.floating_nets(values, canvas.ports) - {predict.TOP}

            def weight(port):
                return predict.transfer(values, port, predict.TOP, floating)

            found[corner, view] = Drawn(unit=weight("C1") / c1_units, c2=weight("C2"),
                                        bits=tuple(weight(f"T{bit}") for bit in range(bits)))
    return found


@dataclasses.dataclass(frozen=True)
class Correction:
    """The drawn pair over the search's model at one corner and view: its mean, least and greatest
    step over the model's step, and its C2,fixed deficit less the model's (of C0)."""
    mean: float = 1.0
    least: float = 1.0
    most: float = 1.0
    offset: float = 0.0


def corrections(drawn, mims, tech, choice, c2_length):
    """Correction of each corner and view, from the pair drawn for choice."""
    couplings = chain_parasitics(choice.trim_side, choice.chain_units, tech)
    found = {}
    for (corner, view), pair in drawn.items():
        mim = mims[corner]
        c0 = mim.capacitance(choice.side, choice.side)
        step = chain_weight(mim, choice.trim_side, choice.chain_units, couplings) / c0
        deficit = 1 - mim.capacitance(choice.side, c2_length) / c0
        found[corner, view] = Correction(mean=pair.step / step, least=min(pair.transitions) / step,
                                         most=max(pair.transitions) / step, offset=pair.deficit - deficit)
    return found


# SEARCH
@dataclasses.dataclass(frozen=True)
class Choice:
    bits: int
    chain_units: int
    trim_side: float
    side: float
    window: float        # of C0, width of the nominal deficit range every corner and view allows
    low: float           # of C0, that range, as the kit's model gives C2,fixed at nom
    high: float
    margin_sigma: float  # of C0, ratio mismatch at the coverage

    @property
    def key(self):
        return self.bits, self.chain_units, self.trim_side, self.side


def _multiples(least, most, pitch):
    """Multiples of pitch from least to most, none outside them."""
    first = math.ceil(round(least / pitch, 6))
    last = math.floor(round(most / pitch, 6))
    return np.round(np.arange(first, last + 1) * pitch, 6)


def search(spec, mims, tech, cases=None, known=None):
    """The fewest trim bits, then the trim chain and unit side with the widest deficit range.

    cases maps (corner, view) to the Correction that takes the model of a lone chain and of
    C2,fixed to the drawn pair; without it the model stands alone. known holds such a map for
    each (bits, chain units, trim side) already drawn, which takes the place of cases there.
    """
    pair = spec.cap_pair
    column = spec.column
    vref = spec.converter.vref
    cases = cases or {(name, "model"): Correction() for name in CORNERS}
    known = known or {}
    sides = _multiples(pair.trim_unit_side_min, pair.unit_side_max, GRID)
    c0 = {name: np.array([mim.capacitance(side, side) for side in sides]) for name, mim in mims.items()}
    largest = np.max([c0[name] for name in CORNERS], axis=0)
    slew = (column.line_capacitance + pair.c1_units * largest) * vref / column.pixel_bias_current

    # C2,fixed's deficit follows C0 over the corners only up to the edge growth, so each corner
    # scales the nominal deficit. A window under one grid step of its length may hold no drawn length.
    half = {name: 1 - np.array([mim.capacitance(side, side / 2) for side in sides]) / c0[name]
            for name, mim in mims.items()}
    tracking = {name: half[name] / half["nom"] for name in CORNERS}
    grid = half["nom"] * 2 * GRID / sides
    sigma = np.array([mims["nom"].sigma(side, side) for side in sides])
    margin = pair.trim_coverage_sigma * sigma * math.sqrt(1 / pair.c2_units + 1 / pair.c1_units)
    allowed = slew <= column.sampling_window
    reach_below, reach_above = pair.trim_reach_below_max, pair.trim_reach_above_max

    trim_sides = _multiples(pair.trim_unit_side_min, pair.trim_unit_side_max, TRIM_SIDE_STEP)
    chains = {}
    for units in range(2, pair.trim_chain_max + 1, 2):
        for trim_side in trim_sides:
            couplings = chain_parasitics(trim_side, units, tech)
            chains[units, trim_side] = {name: chain_weight(mim, trim_side, units, couplings)
                                        for name, mim in mims.items()}

    for bits in range(1, pair.trim_bits_max + 1):
        codes = 2 ** bits - 1
        best = None
        for (units, trim_side), weights in chains.items():
            least, most, lows, highs = [], [], [], []
            for (name, _), correction in known.get((bits, units, trim_side), cases).items():
                model = weights[name] / c0[name]
                step = model * correction.mean
                least.append(model * correction.least)
                most.append(model * correction.most)
                low = np.maximum(step + margin, codes * step - reach_above)
                high = np.minimum((codes - 1) * step - margin, reach_below)
                lows.append((low - correction.offset) / tracking[name])
                highs.append((high - correction.offset) / tracking[name])
            inside = allowed & (np.min(least, axis=0) >= pair.trim_step_min)
            inside &= (np.max(most, axis=0) <= pair.trim_step_max) & (sides > trim_side)
            if not inside.any():
                continue
            low, high = np.max(lows, axis=0), np.min(highs, axis=0)
            window = np.where(inside & (high - low >= grid), high - low, -np.inf)
            index = int(np.argmax(window))
            if window[index] > 0 and (best is None or window[index] > best.window):
                best = Choice(bits=bits, chain_units=units, trim_side=float(trim_side), side=float(sides[index]),
                              window=float(window[index]), low=float(low[index]), high=float(high[index]),
                              margin_sigma=float(margin[index]))
        if best is not None:
            return best
    raise SizingError(f"no trim of up to {pair.trim_bits_max} bits keeps a step spare on each side within a reach "
                      f"of {reach_below:.2%} below and {reach_above:.2%} above at every cap corner")


def _figures(pair, c0, margin):
    """Trim figures of one corner and view of the drawn pair; margin is the ratio mismatch of C0."""
    deficit, step = pair.deficit, pair.step
    figures = {
        "c0_fF": c0 * 1e15, "c1_unit_weight_fF": pair.unit, "c2_fixed_weight_fF": pair.c2,
        "bit_weights_fF": list(pair.bits),
        "step_pct": 100 * step, "step_min_pct": 100 * min(pair.transitions),
        "step_max_pct": 100 * max(pair.transitions),
        "reach_below_pct": 100 * deficit, "reach_above_pct": 100 * (pair.codes * step - deficit),
        "nominal_code": deficit / step,
        "spare_below_steps": (deficit - margin) / step,
        "spare_above_steps": (pair.codes * step - deficit - margin) / step,
    }
    return {name: [float(value) for value in figure] if isinstance(figure, list) else float(figure)
            for name, figure in figures.items()}


def _loose():
    """The model alone with its step band widened by LOOSE on each side, to find a first pair to draw."""
    return {(name, "loose"): Correction(least=1 + LOOSE, most=1 - LOOSE) for name in CORNERS}


def _first(spec, mims, tech, tries, known):
    """The first search of tries that finds a choice; the chains not drawn may lie closer to the
    model alone, or a little past it, than to the last pair drawn."""
    for index, cases in enumerate(tries):
        try:
            return search(spec, mims, tech, cases, known)
        except SizingError as error:
            if index == 0:
                first_error = error
    raise first_error


# SIZING
def size_cap_pair(spec, mims, tech):
    """Sizes C0, C1, C2,fixed and the trim bank. mims maps 'nom', 'high', 'low' to devices.Mim."""
    pair = spec.cap_pair
    column = spec.column
    vref = spec.converter.vref
    try:
        column_roles(pair.c1_units, pair.c2_units)
    except ValueError as error:
        raise SizingError(str(error)) from None
    if sorted(mims) != sorted(CORNERS):
        raise SizingError(f"MIM data needed at nom, high and low, got {', '.join(sorted(mims)) or 'none'}")

    # CARRY BOUNDS ON THE REACH
    carry_weight = 2 ** (spec.converter.bits - spec.converter.ladder_bits) - 1
    dnl_limit = spec.limit("dnl_carries", "max")
    bound_below, bound_above = carry_reach_bounds(pair.c1_units, carry_weight, dnl_limit)
    if pair.trim_reach_below_max > bound_below:
        raise SizingError(f"trim reach below {pair.trim_reach_below_max:.2%} would trim away a C1 drawn as "
                          f"{pair.c1_units - 1} C0; the carries allow {bound_below:.3%}")
    if pair.trim_reach_above_max > bound_above:
        raise SizingError(f"trim reach above {pair.trim_reach_above_max:.2%} would trim away a C1 drawn as "
                          f"{pair.c1_units + 1} C0; the carries allow {bound_above:.3%}")

    # TRIM AND UNIT SIDE
    # The search models a lone chain and C2,fixed from the kit's model; the pair drawn for its
    # choice corrects that model, and the search runs again until it chooses what was drawn.
    nominal = mims["nom"]

    def c2_length_for(choice):
        # The deficit is set in the middle of the range every corner allows; C2,fixed keeps the
        # unit's width, so its deficit tracks C0 over the corners.
        target = (choice.low + choice.high) / 2
        return _round(brentq(lambda length: 1 - nominal.capacitance(choice.side, length)
                             / nominal.capacitance(choice.side, choice.side) - target,
                             pair.trim_unit_side_min, choice.side))

    # Each pair drawn keeps its own corrections, and the last one stands in for the chains not drawn.
    choice = _first(spec, mims, tech, (None, _loose()), {})
    known = {}
    for _ in range(ROUNDS):
        c2_length = c2_length_for(choice)
        sizing = candidate(pair, choice.bits, choice.chain_units, choice.trim_side, choice.side, c2_length)
        try:
            drawn = drawn_pair(sizing, mims, tech)
        except (ValueError, predict.PredictionError) as error:
            raise SizingError(f"the pair drawn for the sizing cannot be read: {error}") from None
        cases = corrections(drawn, mims, tech, choice, c2_length)
        known[choice.key[:3]] = cases
        again = _first(spec, mims, tech, (cases, None, _loose()), known)
        if (again.key, c2_length_for(again)) == (choice.key, c2_length):
            choice = again
            break
        choice = again
    else:
        raise SizingError(f"the sizing and the pair drawn for it still differ after {ROUNDS} rounds")
    side, trim, units = choice.side, choice.trim_side, choice.chain_units
    target = (choice.low + choice.high) / 2
    hot = max(corner.temp for corner in spec.corners) + KELVIN

    # OTHER CONSTRAINTS ON C0
    c0_largest = max(mim.capacitance(side, side) for mim in mims.values())
    c0_smallest = min(mim.capacitance(side, side) for mim in mims.values())
    slew = (column.line_capacitance + pair.c1_units * c0_largest) * vref / column.pixel_bias_current
    ktc = math.sqrt(BOLTZMANN * hot / ((pair.c1_units + pair.c2_units) * c0_smallest))
    ratio_sigma = nominal.sigma(side, side) * math.sqrt(1 / pair.c2_units + 1 / pair.c1_units)
    line_pf = _figure(1e12 * column.line_capacitance)

    views = {view: {name: _figures(drawn[name, view], mims[name].capacitance(side, side), choice.margin_sigma)
                    for name in CORNERS} for view in VIEWS}
    corners = views["silicon"]
    coverage = _figure(pair.trim_coverage_sigma)
    constraints = []
    for view, suffix in (("silicon", ""), ("deck", ", as the deck extracts it")):
        figures = views[view]

        def least(key):
            return min(corner[key] for corner in figures.values())

        def most(key):
            return max(corner[key] for corner in figures.values())

        constraints += [
            Constraint(f"trim step at the smallest corner{suffix}", least("step_min_pct") / 100,
                       pair.trim_step_min, "min", "of C0"),
            Constraint(f"trim step at the largest corner{suffix}", most("step_max_pct") / 100,
                       pair.trim_step_max, "max", "of C0"),
            Constraint(f"steps spare below with {coverage} sigma of ratio mismatch{suffix}",
                       least("spare_below_steps"), 1, "min", "steps"),
            Constraint(f"steps spare above with {coverage} sigma of ratio mismatch{suffix}",
                       least("spare_above_steps"), 1, "min", "steps"),
            Constraint(f"reach below nominal{suffix}", most("reach_below_pct") / 100, pair.trim_reach_below_max,
                       "max", "of C0"),
            Constraint(f"reach above nominal{suffix}", most("reach_above_pct") / 100, pair.trim_reach_above_max,
                       "max", "of C0"),
        ]
    constraints += [
        Constraint("unit side", side, pair.unit_side_max, "max", "um"),
        Constraint(f"sampling slew ({line_pf} pF + C1) x Vref / Ib at the largest C0", slew, column.sampling_window,
                   "max", "s"),
        Constraint("kT/C on the top plate at the smallest C0, hottest corner", ktc, pair.ktc_noise_max, "max", "V rms"),
        Constraint(f"sigma of {pair.c1_units} C2 / C1 before trim", ratio_sigma, pair.ratio_sigma_max, "max", ""),
    ]
    for constraint in constraints:
        if not constraint.met:
            raise SizingError(f"{constraint.name}: {constraint.figure:.4g} against "
                              f"{constraint.sense} {constraint.limit:.4g} {constraint.unit}")

    band = f"{_figure(100 * pair.trim_step_min)} to {_figure(100 * pair.trim_step_max)} % of C0"
    reach = (f"{_figure(100 * pair.trim_reach_below_max)} % below and {_figure(100 * pair.trim_reach_above_max)} % "
             "above nominal")
    trim_bound = (f"fewest bits, chain and unit side with the widest range for C2,fixed: on the pair drawn for "
                  f"them, in silicon and as the deck extracts it, a step in {band} at every cap corner, a step spare on each side with {_figure(pair.trim_coverage_sigma)} sigma of ratio "
                  f"mismatch, and a reach of at most {reach}")
    side_bound = (f"{trim_bound}, within the sampling slew")
    sizes = {
        "unit_side_um": Size(side, "um", side_bound),
        "c0_fF": Size(nominal.capacitance(side, side) * 1e15, "fF", side_bound),
        "c1_units": Size(pair.c1_units, "units", f"C1 = {_multiple(pair.c1_units)}, the converter's weight"),
        "c2_units": Size(pair.c2_units, "units",
                         f"C2 = {_multiple(pair.c2_units)} with its trim, the converter's weight"),
        "c2_fixed_width_um": Size(side, "um", "same width as the unit, so its deficit tracks C0"),
        "c2_fixed_length_um": Size(c2_length, "um", "deficit below C0 in the middle of the range every corner allows"),
        "trim_bits": Size(choice.bits, "bits", trim_bound),
        "trim_chain_units": Size(units, "units", trim_bound),
        "trim_unit_side_um": Size(trim, "um", trim_bound),
    }
    return {
        "sizes": sizes,
        "trim_bank": trim_bank(choice.bits),
        "deficit_range": (choice.low, choice.high),
        "deficit": target,
        "constraints": constraints,
        "corners": corners,
        "deck_corners": views["deck"],
    }


def as_json(result):
    low, high = result["deficit_range"]
    return {
        "sizes": {name: dataclasses.asdict(size) for name, size in result["sizes"].items()},
        "trim_bank": result["trim_bank"],
        "c2_fixed_deficit": result["deficit"],
        "c2_fixed_deficit_range": [low, high],
        "constraints": [dict(dataclasses.asdict(c), met=c.met, margin=c.margin) for c in result["constraints"]],
        "corners": result["corners"],
        "deck_corners": result["deck_corners"],
    }


def size(spec, kit="sky130A", sized=None):
    mims = {corner: devices.mim(kit=kit, corner=corner) for corner in CORNERS}
    try:
        tech = parasitics.coefficients(kit=kit)
    except parasitics.ParasiticsError as error:
        raise SizingError(str(error)) from None
    return as_json(size_cap_pair(spec, mims, tech))
