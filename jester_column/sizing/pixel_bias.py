import dataclasses

from .. import sampling
from .cap_pair import Constraint, Size, SizingError
from .tap_mux import series

FINGER_MAX = sampling.FINGER_MAX  # um, widest finger the cell draws
FINGER_GRID = 0.01  # um, every finger's width is a multiple of it, so the drawn fingers sum to the width


def candidates(bias):
    """The width series, each width moved onto a whole number of grid steps a finger."""
    found = []
    for width in series(bias.sink_width_min, bias.sink_width_max, bias.sink_width_ratio):
        fingers = sampling.finger_count(width, FINGER_MAX)
        found.append(round(round(width / fingers / FINGER_GRID) * FINGER_GRID * fingers, 6))
    return sorted(set(found))


def corner_data(spec, kit, cache, sink_width):
    """The pixel runs of every corner, their integrating pixels on sinks of sink_width."""
    try:
        return {corner.name: sampling.pixel(spec, corner, sink_width, kit=kit, cache=cache) for corner in spec.corners}
    except sampling.SamplingError as error:
        raise SizingError(str(error)) from None


def knees(spec, pixels, widths, kit, cache):
    """Per corner and candidate width, the sink's knee against its current at the dark line level."""
    droop = spec.pixel_bias.droop
    found = {}
    try:
        for corner in spec.corners:
            pixel = pixels[corner.name]
            top = pixel.line_top
            found[corner.name] = [(sink, sink.knee(top, droop))
                                  for sink in sampling.sinks(spec, corner, widths, FINGER_MAX, kit=kit, cache=cache)]
    except sampling.SamplingError as error:
        raise SizingError(str(error)) from None
    return found


def least_width(spec, found, widths):
    """Index of the narrowest width whose knee stays at or below the headroom at every corner."""
    headroom = spec.pixel_bias.headroom
    for index, _ in enumerate(widths):
        if all(entries[index][1] <= headroom for entries in found.values()):
            return index
    return None


def neighbour(spec, pixels, sinks):
    """The pixel's levels at every corner with the chosen sink: the line's usable swing from the dark
    level down to the sink's knee, and the full-scale charge. The bench's pixel integrates one charge at
    every corner, the least that takes the line to its knee, so it stays within the swing everywhere."""
    figures = {}
    try:
        for name, pixel in pixels.items():
            sink, knee = sinks[name]
            top = pixel.line_top
            figures[name] = {"fd_dark_v": pixel.fd_dark, "line_top_v": top, "line_bottom_v": knee,
                             "full_charge_fC": pixel.charge_for(knee) * 1e15,
                             "reset_overdrive_v": pixel.reset_overdrive,
                             "current_top_uA": sink.at(top) * 1e6, "current_bottom_uA": sink.at(knee) * 1e6}
        charge = min(figure["full_charge_fC"] for figure in figures.values())
        for name, pixel in pixels.items():
            sink, _ = sinks[name]
            figure = figures[name]
            fd, bright = pixel.after(charge * 1e-15)
            figure.update({
                "fd_bright_v": fd, "line_bright_v": bright, "swing_v": figure["line_top_v"] - bright,
                "current_bright_uA": sink.at(bright) * 1e6,
                "line_conductance_uS": pixel.at_line(pixel.conductance, bright) * 1e6,
                "follower_gm_uS": pixel.at_line(pixel.gm, bright) * 1e6,
                "follower_gmb_uS": pixel.at_line(pixel.gmb, bright) * 1e6,
                "sink_resistance_Mohm": sink.resistance(bright, figure["line_top_v"]) / 1e6,
            })
    except sampling.SamplingError as error:
        raise SizingError(str(error)) from None
    return charge, figures


def size(spec, kit="sky130A", sized=None, cache=sampling.CACHE):
    bias = spec.pixel_bias
    widths = candidates(bias)

    # The dark level, against which the knee is taken, hardly moves with the sink, so a first run on
    # the widest sink gives it; the charges are then run again on the chosen one.
    found = knees(spec, corner_data(spec, kit, cache, widths[-1]), widths, kit, cache)
    index = least_width(spec, found, widths)
    if index is None:
        worst = max(found, key=lambda name: found[name][-1][1])
        raise SizingError(f"no sink up to {bias.sink_width_max} um at L = {bias.sink_length} um keeps its current down to "
                          f"{bias.headroom} V: the knee is {found[worst][-1][1]:.3f} V at {worst}")
    width = widths[index]
    chosen = {name: entries[index] for name, entries in found.items()}
    charge, figures = neighbour(spec, corner_data(spec, kit, cache, width), chosen)

    # CONSTRAINTS
    knee = max(figures, key=lambda name: figures[name]["line_bottom_v"])
    reset = min(figures, key=lambda name: figures[name]["reset_overdrive_v"])
    constraints = [
        Constraint(f"line level where the sink keeps {1 - bias.droop:g} of its current, highest at {knee}",
                   figures[knee]["line_bottom_v"], bias.headroom, "max", "V"),
        Constraint(f"bench pixel's reset gate over its threshold at the reset drain, least at {reset}",
                   figures[reset]["reset_overdrive_v"], spec.pixel.reset_overdrive_min, "min", "V"),
    ]
    for constraint in constraints:
        if not constraint.met:
            raise SizingError(f"{constraint.name}: {constraint.figure:.4g} against {constraint.sense} "
                              f"{constraint.limit:.4g} {constraint.unit}")

    fingers = sampling.finger_count(width, FINGER_MAX)
    bound = (f"least width at L = {bias.sink_length} um that keeps {1 - bias.droop:g} of the sink's current down to "
             f"{bias.headroom} V at every corner")
    sizes = {
        "sink_width_um": Size(width, "um", bound),
        "sink_length_um": Size(bias.sink_length, "um", "input: long, so the sink's output resistance needs no cascode"),
        "sink_fingers": Size(fingers, "fingers", f"one up to {FINGER_MAX:g} um, else an even count about a shared drain"),
    }
    integration = charge * 1e-15 / spec.pixel.photocurrent
    return {
        "sizes": {name: dataclasses.asdict(entry) for name, entry in sizes.items()},
        "constraints": [dict(dataclasses.asdict(c), met=c.met, margin=c.margin) for c in constraints],
        "cascode": {"needed": False,
                    "about": "the sampling budget is taken with the sink's current at the bright level, which "
                             "lies above the knee at every corner"},
        "neighbour": {"full_charge_fC": charge, "integration_ns": integration * 1e9,
                      "about": "the 3T pixel of the benches on the sized sink; it integrates full_charge_fC with its row "
                               "off and is then selected, the least charge over the corners that takes the line "
                               "to the sink's knee"},
        "corners": figures,
    }
