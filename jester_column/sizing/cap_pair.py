import dataclasses
import math

from scipy.optimize import brentq

from .. import devices
from ..layout.cap_pair import column_roles

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
GRID = 0.01  # um; a centred rectangle then lands on Magic's 5 nm grid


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


@dataclasses.dataclass(frozen=True)
class Drawn:
    """A MIM rectangle as the extracted layout weighs it."""
    mim: object
    edge: float     # F/um of capm edge, bottom plate to top plate
    middle: float   # F, middle node of a series pair to everything else

    def unit(self, width, length):
        return self.mim.capacitance(width, length) + self.edge * 2 * (width + length)

    def pair(self, side):
        unit = self.unit(side, side)
        return unit * unit / (2 * unit + self.middle)


def trim_bank(trim_bits):
    """Bit k is 2**k series pairs of trim units, so every bit carries the same middle-node loss."""
    return [{"bit": bit, "pairs": 2 ** bit, "steps": 2 ** bit} for bit in range(trim_bits)]


def step_ratio(drawn, unit_side, trim_side):
    return drawn.pair(trim_side) / drawn.unit(unit_side, unit_side)


def unit_side_for_step(mims, trim_side, step_min, step_max, side_max):
    """The unit side that centres the step's spread over the cap corners in the allowed band."""
    def spread(side):
        ratios = [step_ratio(mim, side, trim_side) for mim in mims.values()]
        return min(ratios), max(ratios)

    def centre_error(side):
        low, high = spread(side)
        return math.log(low * high) - math.log(step_min * step_max)

    if centre_error(trim_side) < 0:
        raise SizingError(f"trim step under {step_min:.1%} to {step_max:.1%} of C0 even with a unit "
                          f"as small as the trim unit, {trim_side} um")
    if centre_error(side_max) > 0:
        raise SizingError(f"no unit side up to {side_max} um puts the trim step between "
                          f"{step_min:.1%} and {step_max:.1%} of C0 at every cap corner")
    side = _round(brentq(centre_error, trim_side, side_max, xtol=1e-6))
    low, high = spread(side)
    spreads = f"trim step spreads from {low:.3%} to {high:.3%} of C0 over the cap corners"
    if low < step_min:
        raise SizingError(f"{spreads}, the smallest under {step_min:.3%}")
    if high > step_max:
        raise SizingError(f"{spreads}, the largest over {step_max:.3%}")
    return side


def size_cap_pair(spec, mims):
    """Sizes C0, C1, C2,fixed and the trim bank. mims maps 'nom', 'high', 'low' to devices.Mim."""
    pair = spec.cap_pair
    column = spec.column
    vref = spec.converter.vref
    trim = pair.trim_unit_side
    try:
        column_roles(pair.c1_units, pair.c2_units)
    except ValueError as error:
        raise SizingError(str(error)) from None
    if sorted(mims) != ["high", "low", "nom"]:
        raise SizingError(f"MIM data needed at nom, high and low, got {', '.join(sorted(mims)) or 'none'}")
    if not trim > 0:
        raise SizingError(f"trim unit side {trim} um is not positive")
    mims = {name: Drawn(mim, pair.edge_coupling, pair.pair_middle_capacitance) for name, mim in mims.items()}
    nominal = mims["nom"]
    hot = max(corner.temp for corner in spec.corners) + KELVIN

    # UNIT SIDE FROM THE TRIM STEP
    side = unit_side_for_step(mims, trim, pair.trim_step_min, pair.trim_step_max, pair.unit_side_max)
    steps = {name: step_ratio(mim, side, trim) for name, mim in mims.items()}
    step_low, step_high = min(steps.values()), max(steps.values())

    # OTHER CONSTRAINTS ON C0
    c0_largest = max(mim.unit(side, side) for mim in mims.values())
    c0_smallest = min(mim.unit(side, side) for mim in mims.values())
    c1_high = pair.c1_units * c0_largest
    slew = (column.line_capacitance + c1_high) * vref / column.pixel_bias_current
    total_low = (pair.c1_units + pair.c2_units) * c0_smallest
    ktc = math.sqrt(BOLTZMANN * hot / total_low)
    unit_sigma = nominal.mim.sigma(side, side)
    ratio_sigma = unit_sigma * math.sqrt(1 / pair.c2_units + 1 / pair.c1_units)
    line_pf = _figure(1e12 * column.line_capacitance)
    constraints = [
        Constraint("trim step at the smallest corner", step_low, pair.trim_step_min, "min", "of C0"),
        Constraint("trim step at the largest corner", step_high, pair.trim_step_max, "max", "of C0"),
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

    # C2,FIXED BELOW NOMINAL
    # The deficit sets the reach below nominal at every corner, since C2,fixed tracks C0.
    # It must exceed the largest step so that a whole step is spare below.
    reach = pair.trim_reach_below_max
    if step_high >= reach:
        raise SizingError(f"largest step {step_high:.2%} leaves no room for a spare step within "
                          f"a reach of {reach:.1%}")
    deficit = (step_high + reach) / 2
    target = (1 - deficit) * nominal.unit(side, side)
    c2_length = _round(brentq(lambda length: nominal.unit(side, length) - target, trim, side))

    bank = trim_bank(pair.trim_bits)
    codes = 2 ** pair.trim_bits - 1
    corners = {}
    for name, mim in mims.items():
        c0 = mim.unit(side, side)
        fixed = mim.unit(side, c2_length)
        step = mim.pair(trim)
        below = (c0 - fixed) / c0
        position = (c0 - fixed) / step
        corners[name] = {
            "c0_fF": c0 * 1e15, "c2_fixed_fF": fixed * 1e15, "step_pct": 100 * step / c0,
            "reach_below_pct": 100 * below, "nominal_code": position,
            "spare_below_steps": position, "spare_above_steps": codes - position,
        }
        if position < 1:
            raise SizingError(f"cap {name}: nominal ratio at code {position:.2f} of 0..{codes} "
                              "leaves less than a step spare below")
        if codes - position < 1:
            raise SizingError(f"cap {name}: nominal ratio at code {position:.2f} of 0..{codes} "
                              "leaves less than a step spare above")
        if below > reach:
            raise SizingError(f"cap {name}: reach below nominal {below:.2%} over {reach:.1%}")

    step_bound = (f"trim step of a series pair of own {_figure(trim)} x {_figure(trim)} um units, with the edge "
                  "coupling and middle-node loss of the drawn pair, centred in "
                  f"{_figure(100 * pair.trim_step_min)} to {_figure(100 * pair.trim_step_max)} % of C0 "
                  "over the cap corners")
    reach_bound = (f"reach below nominal under {_figure(100 * reach)} % with a step spare below "
                   "at the largest step")
    sizes = {
        "unit_side_um": Size(side, "um", step_bound),
        "c0_fF": Size(nominal.mim.capacitance(side, side) * 1e15, "fF", step_bound),
        "c1_units": Size(pair.c1_units, "units", f"C1 = {_multiple(pair.c1_units)}, the converter's weight"),
        "c2_units": Size(pair.c2_units, "units",
                         f"C2 = {_multiple(pair.c2_units)} with its trim, the converter's weight"),
        "c2_fixed_width_um": Size(side, "um", "same width as the unit, so edges match"),
        "c2_fixed_length_um": Size(c2_length, "um", reach_bound),
        "trim_unit_side_um": Size(trim, "um", "smallest own MIM rectangle"),
    }
    return {
        "sizes": sizes,
        "trim_bank": bank,
        "deficit": deficit,
        "constraints": constraints,
        "corners": corners,
    }


def as_json(result):
    return {
        "sizes": {name: dataclasses.asdict(size) for name, size in result["sizes"].items()},
        "trim_bank": result["trim_bank"],
        "c2_fixed_deficit": result["deficit"],
        "constraints": [dict(dataclasses.asdict(c), met=c.met, margin=c.margin) for c in result["constraints"]],
        "corners": result["corners"],
    }


def size(spec, kit="sky130A"):
    mims = {corner: devices.mim(kit=kit, corner=corner) for corner in ("nom", "high", "low")}
    return as_json(size_cap_pair(spec, mims))
