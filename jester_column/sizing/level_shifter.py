import dataclasses
import math
from pathlib import Path

from .. import batch, devices, gmid
from ..schematic import level_shifter as schematic
from .cap_pair import Constraint, Size, SizingError
from .tap_mux import series

CACHE = Path("build/cache/level_shifter")
VERSION = 1
TIMEOUT = 600         # s for one corner's run
DATA = "shifter.txt"
EDGE = 1e-9           # s, the logic's edges
RISE = 20e-9          # s, the input rises here
FALL = 120e-9         # s, and falls here
STOP = 220e-9         # s
TMAX = 0.2e-9         # s, largest time step
GRID = 0.01           # um
INPUT_PFET = 2        # the input inverter's pfet over its nfet, on vddl


class ShifterError(Exception):
    pass


def line_load(spec, sized, corner, kit, cache):
    """The heaviest line a shifter drives, in F: a leaf control of the V_M tree, on one gate of each
    of the leaf level's 64 pairs, with its wiring. Gate capacitance from the gm/ID tables with the
    gate fully on, the most it takes."""
    try:
        sizes = sized["tap_mux"]["sizes"]
        width_n, width_p = sizes["tree_nfet_width_um"]["value"], sizes["tree_pfet_width_um"]["value"]
        length = sizes["gate_length_um"]["value"]
    except (KeyError, TypeError) as error:
        raise SizingError(f"the tap_mux's sizing lacks {error} for the level shifter's load") from None
    gates = 2 ** (spec.converter.ladder_bits - 1)
    try:
        nfet = gmid.tables(corner, "n", kit=kit, cache=cache).at(length, 0.0, vgs=spec.converter.vdd)
        pfet = gmid.tables(corner, "p", kit=kit, cache=cache).at(length, 0.0, vgs=spec.converter.vdd)
    except devices.DeviceError as error:
        raise SizingError(str(error)) from None
    return gates * (nfet.cgg * width_n + pfet.cgg * width_p) + spec.level_shifter.line_wiring


BATCH = 8             # options a screening run simulates


def candidates(spec):
    """(pull-down, output nfet) widths, least area first."""
    shifter = spec.level_shifter
    widths = series(shifter.shifter_width_min, shifter.shifter_width_max, shifter.shifter_width_ratio)
    options = [(pull, output) for pull in widths for output in widths]
    return sorted(options, key=lambda option: (2 * option[0] + (1 + shifter.output_ratio) * 2 * option[1], option))


def output_pfet(spec, width):
    return round(round(spec.level_shifter.output_ratio * width / GRID) * GRID, 6)


def sizes_for(spec, pull, output):
    shifter, least = spec.level_shifter, spec.level_shifter.shifter_width_min
    return {
        "input_nfet_width_um": least, "input_pfet_width_um": round(INPUT_PFET * least, 6),
        "pull_down_width_um": pull, "cross_width_um": shifter.cross_width, "cross_length_um": shifter.cross_length,
        "output_nfet_width_um": output, "output_pfet_width_um": output_pfet(spec, output),
        "hold_width_um": least, "gate_length_um": shifter.shifter_length,
    }


def deck(spec, corner, library, options, load, screen):
    """Every option as its own shifter with its own supplies, both outputs on the load, one input.

    A screening run reads each output at the input's edge plus delay_max, which never fails to
    measure, so an option too weak to flip only reads wrong. The chosen option's run measures its
    delays and the charge it takes from each supply over one cycle."""
    converter = spec.converter
    lines = [f"* level shifter options, {corner.process} at {corner.temp:g} C", f".lib {library} {corner.process}",
             f".temp {corner.temp:g}",
             f"Vin in 0 pwl(0 0 {RISE:g} 0 {RISE + EDGE:g} {converter.vddl:g} {FALL:g} {converter.vddl:g} "
             f"{FALL + EDGE:g} 0)", "Vpu pu 0 dc 0"]
    for index, (pull, output) in enumerate(options):
        plan = schematic.Plan(**{field: sizes_for(spec, pull, output)[key] for key, field in schematic.SIZES})
        nets = {"IN": "in", "PU": "pu", "VSS": "0", "VDD": f"vdd{index}", "VDDL": f"vddl{index}"}
        lines += [f"Vdd{index} vdd{index} 0 dc {converter.vdd:g}", f"Vddl{index} vddl{index} 0 dc {converter.vddl:g}",
                  f"Cout{index} out{index} 0 {load:.6g}", f"Coutb{index} outb{index} 0 {load:.6g}"]
        for device in schematic.devices(plan):
            terminals = [nets.get(net, f"{net.lower()}{index}") for net in (device.drain, device.gate, device.source,
                                                                            device.body)]
            lines.append(f"{device.name}_{index} {' '.join(terminals)} {device.model} w={device.width:g} "
                         f"l={device.length:g}")
    half_in, half_out = converter.vddl / 2, converter.vdd / 2
    late_rise, late_fall = RISE + EDGE / 2 + spec.level_shifter.delay_max, FALL + EDGE / 2 + spec.level_shifter.delay_max
    lines += [".control", f"tran {TMAX / 2:g} {STOP:g} 0 {TMAX:g}"]
    for index in range(len(options)):
        if screen:
            names = [f"out_rise{index}", f"outb_rise{index}", f"out_fall{index}", f"outb_fall{index}"]
            lines += [f"meas tran {names[0]} find v(out{index}) at={late_rise:g}",
                      f"meas tran {names[1]} find v(outb{index}) at={late_rise:g}",
                      f"meas tran {names[2]} find v(out{index}) at={late_fall:g}",
                      f"meas tran {names[3]} find v(outb{index}) at={late_fall:g}"]
        else:
            names = [f"up{index}", f"downb{index}", f"down{index}", f"upb{index}", f"charge{index}",
                     f"chargel{index}"]
            lines += [
                f"meas tran {names[0]} trig v(in) val={half_in:g} rise=1 targ v(out{index}) val={half_out:g} rise=1",
                f"meas tran {names[1]} trig v(in) val={half_in:g} rise=1 targ v(outb{index}) val={half_out:g} fall=1",
                f"meas tran {names[2]} trig v(in) val={half_in:g} fall=1 targ v(out{index}) val={half_out:g} fall=1",
                f"meas tran {names[3]} trig v(in) val={half_in:g} fall=1 targ v(outb{index}) val={half_out:g} rise=1",
                f"meas tran {names[4]} integ i(vdd{index}) from=0 to={STOP:g}",
                f"meas tran {names[5]} integ i(vddl{index}) from=0 to={STOP:g}",
            ]
        lines.append(f"echo {index} " + " ".join(f"$&{name}" for name in names) + f" >> {DATA}")
    lines += ["echo SHIFTER END", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(data, count, width):
    rows = [line.split() for line in data.splitlines() if line.strip()]
    if len(rows) != count or any(len(row) != width + 1 or row[0] != str(index) for index, row in enumerate(rows)):
        raise ShifterError(f"level shifter run: not {count} rows of {width} figures in order")
    try:
        values = [[float(word) for word in row[1:]] for row in rows]
    except ValueError as error:
        raise ShifterError(f"level shifter run: {error}") from None
    if not all(math.isfinite(value) for row in values for value in row):
        raise ShifterError("level shifter run: a figure is not finite")
    return values


def _run(text):
    def error(message):
        return ShifterError(f"level shifter run: {message}")

    return batch.run(text, DATA, error, TIMEOUT, "shifter")


def screen(spec, corner, options, load, kit="sky130A", cache=CACHE, run=_run):
    """Per option, whether both outputs pass half of vdd within delay_max of each input edge."""
    values = _figures(spec, corner, options, load, True, kit, cache, run)
    half = spec.converter.vdd / 2
    return [out_rise > half and outb_rise < half and out_fall < half and outb_fall > half
            for out_rise, outb_rise, out_fall, outb_fall in values]


def measure(spec, corner, option, load, kit="sky130A", cache=CACHE, run=_run):
    """Delays in s of both outputs on both edges, and the charge in C from vdd and from vddl over a cycle."""
    (up, downb, down, upb, charge, charge_vddl), = _figures(spec, corner, [option], load, False, kit, cache, run)
    return {"delays_s": [up, downb, down, upb], "delay_s": max(up, downb, down, upb), "charge_C": -charge,
            "charge_vddl_C": -charge_vddl}


def _figures(spec, corner, options, load, screening, kit, cache, run):
    try:
        library, files = devices.model_files(devices.kit_root(kit), corner.process)
    except devices.DeviceError as error:
        raise SizingError(str(error)) from None
    text = deck(spec, corner, library, options, load, screening)
    width = 4 if screening else 6

    def compute():
        try:
            return parse(run(text)[1], len(options), width)
        except ShifterError as error:
            raise SizingError(str(error)) from None

    kind = "screen" if screening else "measure"
    return batch.cached(Path(cache) / f"{corner.name}_{kind}_{batch.key(files, text, VERSION)}.json", compute)


def size(spec, kit="sky130A", sized=None, cache=CACHE, gmid_cache=gmid.CACHE):
    sized = dict(sized or {})
    if "tap_mux" not in sized:
        raise SizingError("the tap_mux must be sized before the level shifter, whose heaviest load is a tree line")
    shifter, converter = spec.level_shifter, spec.converter
    loads = {corner.name: line_load(spec, sized, corner, kit, gmid_cache) for corner in spec.corners}

    # Options go in batches, least area first, until one flips within delay_max at every corner.
    options = candidates(spec)
    chosen = None
    for start in range(0, len(options), BATCH):
        batch_options = options[start:start + BATCH]
        passing = [all(results) for results in zip(*(screen(spec, corner, batch_options, loads[corner.name], kit, cache)
                                                      for corner in spec.corners))]
        if any(passing):
            chosen = batch_options[passing.index(True)]
            break
    if chosen is None:
        raise SizingError(f"no level shifter up to {shifter.shifter_width_max} um flips its outputs within "
                          f"{shifter.delay_max * 1e9:g} ns at every corner")

    corners = {}
    for corner in spec.corners:
        figures = measure(spec, corner, chosen, loads[corner.name], kit, cache)
        charge = figures["charge_C"] + figures["charge_vddl_C"]
        corners[corner.name] = {
            "load_fF": loads[corner.name] * 1e15, "delay_ns": figures["delay_s"] * 1e9,
            "delays_ns": [value * 1e9 for value in figures["delays_s"]],
            "charge_vdd_fC": figures["charge_C"] * 1e15, "charge_vddl_fC": figures["charge_vddl_C"] * 1e15,
            "current_uA": charge * converter.conversion_rate * 1e6,
        }

    # CONSTRAINTS
    slowest = max(corners, key=lambda name: corners[name]["delay_ns"])
    constraints = [Constraint(f"delay from the logic's edge to either output on the heaviest tree line, at {slowest}",
                              corners[slowest]["delay_ns"], shifter.delay_max * 1e9, "max", "ns")]
    bound = (f"least area whose outputs pass half of vdd within {shifter.delay_max * 1e9:g} ns of the logic's edge, on "
             f"a leaf line of the V_M tree, at every corner")
    least = "the thick oxide's least"
    values = sizes_for(spec, *chosen)
    reasons = {
        "input_nfet_width_um": least, "input_pfet_width_um": f"{INPUT_PFET} times the input nfet, on vddl",
        "pull_down_width_um": bound, "cross_width_um": "input: the least",
        "cross_length_um": "input: long, so the pull-downs win against the latch",
        "output_nfet_width_um": bound, "output_pfet_width_um": f"{shifter.output_ratio:g} times the output nfet",
        "hold_width_um": f"{least}; it only holds X low while vddl is down", "gate_length_um": least,
    }
    sizes = {key: Size(value, "um", reasons[key]) for key, value in values.items()}
    costliest = max(corners, key=lambda name: corners[name]["current_uA"])
    return {
        "sizes": {name: dataclasses.asdict(entry) for name, entry in sizes.items()},
        "constraints": [dict(dataclasses.asdict(c), met=c.met, margin=c.margin) for c in constraints],
        "current": {"uA": corners[costliest]["current_uA"], "corner": costliest,
                    "about": "one rise and one fall a conversion at the conversion rate, both outputs on the "
                             "heaviest tree line, from vdd and vddl together; lighter lines take less"},
        "corners": corners,
    }
