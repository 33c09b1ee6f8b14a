import dataclasses
import math

import numpy as np

from .. import mos, settling
from ..layout.tap_mux import SOURCE
from .cap_pair import Constraint, Size, SizingError
from .tap_mux import options, series, tap_voltages

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
ROW_TIMING = ("the row select moves when Ssw opens, so the line settles to the next row during the conversion "
              "with C1 away, and the sampling phase sees only the charge C1 brings back from the tap it was left on")


@dataclasses.dataclass(frozen=True)
class Network:
    """The sampling network at one corner, in SI units."""
    line: float         # F, the column line with Ssw's line side
    node: float         # F, C1's bottom plate with TOP held at VCM: C1, its parasitics, Ssw's and Sm's sides
    conductance: float  # S of the follower and row select at the bright level
    current: float      # A of the sink at the bright level
    top: float          # V, dark line level
    bright: float       # V, bright line level
    far: float          # V, the ladder's top tap

    @property
    def total(self):
        return self.line + self.node


def phase(share, capacitance, current, tau, target):
    """Slew at the sink's current, then linear settling to target: (slew time, settling time) in s."""
    slew = share * capacitance / current
    return slew, max(math.log(share / target), 0.0) * tau if share > 0 else 0.0


def events(spec):
    """The sampling phase's edges in s from Ssw's closing, as the logic makes them: its clock is high for
    the DAC's settling time and low until the next rising edge. Sm opens at the falling edge before the
    phase, RST opens at the last sampling clock's rising edge, Ssw opens at its falling edge and Sm
    closes at the next rising edge."""
    converter = spec.converter
    period, high = converter.clock_period, spec.tap_mux.settling_time
    rst_opens = (converter.sample_clocks - 1) * period
    return {"sm_opens": -(period - high), "ssw_closes": 0.0, "rst_opens": rst_opens, "ssw_opens": rst_opens + high,
            "sm_closes": converter.sample_clocks * period}


def budget(spec, network, resistance):
    """Every timing figure of one corner for Ssw of the given resistance."""
    converter = spec.converter
    period = converter.clock_period
    target = spec.limit("sample_settling", "max") * converter.lsb
    follower = network.total / network.conductance
    tau = follower + resistance * network.node

    # Sampling phase: C1 comes back from the far tap and shares its charge with the line, which the
    # follower cannot pull down, so the sink slews the whole node before the follower settles it.
    share = (network.far - network.bright) * network.node / network.total
    edges = events(spec)
    window = edges["rst_opens"] - edges["ssw_closes"]
    slew, settle = phase(share, network.total, network.current, tau, target)
    held = share * math.exp(-max(window - slew, 0.0) / tau) / converter.lsb

    # Conversion phase: the line alone moves from the dark row to the bright one.
    row_step = network.top - network.bright
    row_window = (converter.clocks_per_conversion - converter.sample_clocks) * period
    row_tau = network.line / network.conductance
    row_slew, row_settle = phase(row_step, network.line, network.current, row_tau, target)

    # Not chosen: the row select moves as Ssw closes, and both steps fall in the sampling phase.
    start = (network.line * network.top + network.node * network.far) / network.total
    alone_slew, alone_settle = phase(start - network.bright, network.total, network.current, tau, target)
    full_slew, full_settle = phase(converter.vref, network.total, network.current, tau, target)
    return {
        "follower_tau_ns": follower * 1e9, "switch_tau_ns": resistance * network.node * 1e9, "tau_ns": tau * 1e9,
        "share_step_mV": share * 1e3, "slew_ns": slew * 1e9, "settle_ns": settle * 1e9,
        "sampling_ns": (slew + settle) * 1e9, "sampling_window_ns": window * 1e9, "held_error_lsb": held,
        "row_step_mV": row_step * 1e3, "row_slew_ns": row_slew * 1e9, "row_settle_ns": row_settle * 1e9,
        "row_ns": (row_slew + row_settle) * 1e9, "row_window_ns": row_window * 1e9,
        "row_in_sampling_ns": (alone_slew + alone_settle) * 1e9,
        "row_in_sampling_full_range_ns": (full_slew + full_settle) * 1e9,
    }


def networks(spec, sized, kit, grid, data):
    """The network at every corner, with Ssw's sides at each option of the grid as arrays."""
    try:
        loads = settling.column_loads(sized, kit)
        pixel = sized["pixel_bias"]["corners"]
        series = sized["tap_mux"]["sizes"]
        series_n, series_p = series["series_nfet_width_um"]["value"], series["series_pfet_width_um"]["value"]
    except settling.SettlingError as error:
        raise SizingError(str(error)) from None
    except (KeyError, TypeError) as error:
        raise SizingError(f"the sizing lacks {error} for the sampling network") from None
    vref, taps = spec.converter.vref, 2 ** spec.converter.ladder_bits
    voltages = tap_voltages(vref, taps)
    found = {}
    for corner in spec.corners:
        load, figures, switches = loads[corner.cap], pixel[corner.name], data[corner.name]
        gates = options(switches, grid)
        _, _, series_off = switches.gate(series_n, series_p)
        bright = figures["line_bright_v"]
        found[corner.name] = (gates, {
            "line": spec.column.line_capacitance,
            "node": (load["c1"] + load["c1_bottom"]) * 1e-15 + float(np.interp(bright, voltages, series_off)),
            "conductance": figures["line_conductance_uS"] * 1e-6, "current": figures["current_bright_uA"] * 1e-6,
            "top": figures["line_top_v"], "bright": figures["line_bright_v"],
            "far": voltages[-1],
        })
    return found


def network_with(gates, values, index, voltages):
    """The network with Ssw of one option: each side's capacitance at the bright level, on the line and
    on the node."""
    on = float(np.interp(values["bright"], voltages, gates.on[index]))
    return Network(**dict(values, line=values["line"] + on, node=values["node"] + on))


def least_switch(spec, found, voltages):
    """Least-area option whose worst resistance over the converter's input range keeps Ssw's share of the
    time constant within switch_share of the follower's at every corner."""
    share = spec.sample_switch.switch_share
    pairs = next(iter(found.values()))[0].pairs
    order = sorted(range(len(pairs)), key=lambda index: (sum(pairs[index]), pairs[index]))
    for index in order:
        networks = [(gates, network_with(gates, values, index, voltages)) for gates, values in found.values()]
        if all(np.max(gates.resistance[index]) * network.node <= share * network.total / network.conductance
               for gates, network in networks):
            return index
    return None


def noise(spec, sized, corner):
    """Sampled kT/C of TOP referred to the input, and the part of the reset's step on TOP that half its
    channel gives, from the comparator's sizing (C_TOP with its input and wiring). The gate's overlap and
    RST's wiring to TOP add to that step; REF's reset takes the same."""
    try:
        figures = sized["comparator"]["corners"][corner.name]
        c_top, injection, attenuation = figures["c_top_fF"], figures["injection_fC"], figures["attenuation"]
    except (KeyError, TypeError) as error:
        raise SizingError(f"the comparator's sizing lacks {error} for the sampled noise") from None
    rms = math.sqrt(BOLTZMANN * (corner.temp + KELVIN) / (c_top * 1e-15)) / attenuation
    return {"ktc_input_uV": rms * 1e6, "ktc_input_lsb": rms / spec.converter.lsb,
            "reset_channel_fC": injection, "reset_channel_step_mV": -injection / c_top * 1e3}


def size(spec, kit="sky130A", sized=None, cache=mos.CACHE):
    sized = dict(sized or {})
    for needed in ("cap_pair", "tap_mux", "pixel_bias", "comparator"):
        if needed not in sized:
            raise SizingError(f"the {needed} must be sized before the sampling switch")
    switch, converter = spec.sample_switch, spec.converter
    grid = series(switch.switch_width_min, switch.switch_width_max, switch.switch_width_ratio)
    voltages = tap_voltages(converter.vref, 2 ** converter.ladder_bits)
    data = {}
    for corner in spec.corners:
        try:
            data[corner.name] = mos.switches(corner, grid, switch.switch_length, SOURCE, voltages, kit=kit, cache=cache)
        except mos.MosError as error:
            raise SizingError(f"corner {corner.name}: {error}") from None
    found = networks(spec, sized, kit, grid, data)
    index = least_switch(spec, found, voltages)
    if index is None:
        raise SizingError(f"no Ssw up to {switch.switch_width_max} um keeps its time constant within {switch.switch_share} "
                          f"of the follower's")
    switch_n, switch_p = next(iter(found.values()))[0].pairs[index]

    corners = {}
    for corner in spec.corners:
        gates, values = found[corner.name]
        network = network_with(gates, values, index, voltages)
        resistance = float(np.max(gates.resistance[index]))
        selector, _, _ = data[corner.name].gate(switch.switch_width_min, switch.switch_width_min)
        corners[corner.name] = {
            "switch_ohm": resistance, "selector_ohm": float(np.max(selector[:2 ** (converter.bits - converter.ladder_bits)])),
            "line_fF": network.line * 1e15, "node_fF": network.node * 1e15,
            "line_conductance_uS": network.conductance * 1e6, "sink_current_uA": network.current * 1e6,
            "line_top_v": network.top, "line_bright_v": network.bright, "far_tap_v": network.far,
            **budget(spec, network, resistance), **noise(spec, sized, corner),
        }

    # CONSTRAINTS
    def worst(key, pick=max):
        return pick(corners, key=lambda name: corners[name][key])

    for figures in corners.values():
        figures["switch_share"] = figures["switch_tau_ns"] / figures["follower_tau_ns"]
    sampling, row, share = worst("sampling_ns"), worst("row_ns"), worst("switch_share")
    window = corners[sampling]["sampling_window_ns"]
    constraints = [
        Constraint(f"sampling phase, C1 back from the far tap: slew and settling to 1/4 LSB, at {sampling}",
                   corners[sampling]["sampling_ns"], window, "max", "ns"),
        Constraint(f"conversion phase, the line from the dark row to the bright one, at {row}",
                   corners[row]["row_ns"], corners[row]["row_window_ns"], "max", "ns"),
        Constraint(f"Ssw's share of the sampling time constant, at {share}", corners[share]["switch_share"],
                   switch.switch_share, "max", ""),
    ]
    for constraint in constraints:
        if not constraint.met:
            raise SizingError(f"{constraint.name}: {constraint.figure:.4g} against {constraint.sense} "
                              f"{constraint.limit:.4g} {constraint.unit}")
    alone = worst("row_in_sampling_ns")

    bound = (f"least area whose resistance over 0 to {converter.vref:g} V adds at most {switch.switch_share:g} to the "
             f"follower's sampling time constant at every corner")
    least = "the thick oxide's least; it carries a few fF of trim"
    sizes = {
        "switch_nfet_width_um": Size(switch_n, "um", bound),
        "switch_pfet_width_um": Size(switch_p, "um", bound),
        "selector_nfet_width_um": Size(switch.switch_width_min, "um", least),
        "selector_pfet_width_um": Size(switch.switch_width_min, "um", least),
        "gate_length_um": Size(switch.switch_length, "um", "the thick oxide's least"),
        "trim_bits": Size(sized["cap_pair"]["sizes"]["trim_bits"]["value"], "bits", "one selector a C2 trim bit"),
    }
    period = converter.clock_period
    return {
        "sizes": {name: dataclasses.asdict(entry) for name, entry in sizes.items()},
        "constraints": [dict(dataclasses.asdict(c), met=c.met, margin=c.margin) for c in constraints],
        "timing": {
            "row_timing": ROW_TIMING,
            "binding": constraints[0].name,
            "sample_clocks": converter.sample_clocks, "clock_ns": period * 1e9,
            "events_ns": {name: value * 1e9 for name, value in events(spec).items()},
            "sequence": "from the logic: Sm opens at the falling clock edge before the phase, Ssw closes and RST "
                        "closes at its first rising edge, RST opens at the last sampling clock's rising edge, Ssw "
                        "opens at that clock's falling edge and the row select moves then, Sm closes at the next "
                        "rising edge",
            "row_in_sampling_ns": corners[alone]["row_in_sampling_ns"],
            "row_in_sampling_full_range_ns": corners[alone]["row_in_sampling_full_range_ns"],
            "row_in_sampling_about": f"not chosen: with the row select moving as Ssw closes, the dark-to-bright "
                                     f"step and C1's charge fall in the sampling phase; worst at {alone}, and the "
                                     f"figure for a step of the converter's whole range",
        },
        "corners": corners,
    }
