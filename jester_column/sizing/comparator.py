import dataclasses
import math
from pathlib import Path

from .. import batch, devices, gmid, parasitics, settling
from ..behaviour import Converter
from ..layout import comparator as drawing
from ..schematic import comparator as schematic
from ..schematic.comparator import COARSE
from .cap_pair import Constraint, Size, SizingError

GRID = 0.01        # um, widths and unit sides
WIRING_ROUNDS = 4
WIRING_TOLERANCE = 0.5  # fF
CACHE = Path("build/cache/comparator")
PROBE_WIDTHS = (4.0, 16.0)  # um of the input pair in the two copies that give the input's capacitance
FREQUENCY = 1e6    # Hz of the .ac
VERSION = 1        # of the input and gain decks; a change reruns every cached corner
DATA = "input.txt"
GAIN_WIDTHS = (6.0, 16.0)  # um of the input pair in the two runs that give the latch's gain
SHIFT = 0.01       # V of threshold shift put on one latch device
GAIN_STEPS = 16    # halvings of a trip-point search
GAIN_WINDOW = 0.05  # V on each side of zero for the trip point
GAIN_DATA = "gain.txt"
GAIN_DEVICES = {"pair": "XIN1", "latch_nfet": "XLN1", "latch_pfet": "XLP1"}
ITERATIONS = 8     # the input's capacitance and the trim are sized in turn until the width holds still
SIGMAS = 3         # offset_in_range is a 3 sigma row


@dataclasses.dataclass(frozen=True)
class Column:
    """What TOP and REF carry apart from the comparator's own devices, in fF, at one cap corner."""
    c1: float
    top: float
    c2: float
    top_wiring: float = 0.0  # the comparator's own drawn wiring on TOP
    ref_wiring: float = 0.0  # and on REF, beyond what the replica has as the pair has it


def columns(sized, kit):
    """The pair's C1, TOP's whole load and C2's weight at each cap corner."""
    try:
        loads = settling.column_loads(sized, kit)
        corners = sized["cap_pair"]["corners"]
        return {name: Column(c1=load["c1"], top=load["top"], c2=corners[name]["c2_fixed_weight_fF"])
                for name, load in loads.items()}
    except settling.SettlingError as error:
        raise SizingError(str(error)) from None
    except (KeyError, TypeError) as error:
        raise SizingError(f"the cap_pair's sizing lacks {error} for the comparator") from None


# TRIM
def trim_units(bits, coarse_bits):
    """Units on REF: 2^k a bit, 2^k / COARSE for each of the top coarse_bits bits on the COARSE times
    wider swing, and the half step's one."""
    return sum(2 ** bit // COARSE if bit >= bits - coarse_bits else 2 ** bit for bit in range(bits)) + 1


def coarse_options(bits):
    """How many of the top bits can swing on VC: each needs COARSE units or more."""
    return [count for count in range(bits + 1) if count == 0 or 2 ** (bits - count) >= COARSE]


def trim_figures(spec, column, unit, input_cap, taps, coarse_bits):
    """Attenuation C1 / C_TOP, C_TOP and C_REF in fF, and the trim step in LSB at the input.

    REF holds the replica pair with its C2 shorted out, every trim unit and the same input device
    as TOP. A trim code moves REF by twice the unit's charge over VB - VA a bit weight, so the step
    between codes is 2 (VB - VA) C_unit / C_REF, and 1 / attenuation of that at the input.
    """
    converter = spec.converter
    units = trim_units(spec.comparator.trim_bits, coarse_bits)
    c_top = column.top + column.top_wiring + input_cap
    c_ref = column.top - column.c2 + column.ref_wiring + units * unit + input_cap
    attenuation = column.c1 / c_top
    swing = taps * converter.vref / 2 ** converter.ladder_bits
    step = 2 * swing * unit / c_ref / attenuation / converter.lsb
    return attenuation, c_top, c_ref, step


def unit_side(spec, cols, mims, input_caps, taps, coarse_bits):
    """Largest unit side on the grid whose step stays within trim_step at every corner, or None when
    even the least drawable unit steps too far."""
    comparator = spec.comparator

    def worst(side):
        return max(trim_figures(spec, cols[corner.cap], mims[corner.cap].capacitance(side, side) * 1e15,
                                input_caps[corner.name], taps, coarse_bits)[3] for corner in spec.corners)

    if worst(comparator.trim_side_min) > comparator.trim_step:
        return None
    side = comparator.trim_side_min
    while side < comparator.trim_side_max and worst(round(side + GRID, 6)) <= comparator.trim_step:
        side = round(side + GRID, 6)
    return side


# OFFSET
@dataclasses.dataclass(frozen=True)
class Devices:
    """gm/ID data at one specification corner for the offset model."""
    nfet: object
    pfet: object
    avt_n: float  # mV um
    avt_p: float
    input_line: tuple  # fF, fF/um
    gains: list        # latch referrals at GAIN_WIDTHS


def offset_model(spec, corner, data, width, attenuation, c_top, c_ref):
    """Predicted mean and sigma of the untrimmed offset at the input, in LSB, with their parts.

    The pair's own mismatch is Pelgrom's. Each latch device's reaches the input through the pair's
    gain during integration, as the gain runs measure it against the pair's own device. The
    mean is the charge each input gives up, landing on unequal capacitances: the whole channel of
    the pair once P and Q have fallen and the tail has pulled the sources down, and half the reset
    switch's channel when it opens.
    """
    comparator = spec.comparator
    converter = spec.converter
    length = comparator.input_length
    scale = 1 / (attenuation * converter.lsb * 1e3)  # mV at the comparator to LSB at the input

    pair = math.sqrt(2) * data.avt_n / math.sqrt(width * length)
    latch_n = math.sqrt(2) * data.avt_n / math.sqrt(comparator.latch_nfet_width * comparator.latch_nfet_length) \
        * referral(data, "latch_nfet", width)
    latch_p = math.sqrt(2) * data.avt_p / math.sqrt(comparator.latch_pfet_width * comparator.latch_pfet_length) \
        * referral(data, "latch_pfet", width)
    sigma = math.sqrt(pair ** 2 + latch_n ** 2 + latch_p ** 2)

    on = data.nfet.at(length, 0.0, vgs=comparator.vcm)
    kickback = on.cgg * width * 1e15 * max(comparator.vcm - data.nfet.vth(length, 0.0), 0.0)  # fC
    reset = data.nfet.at(comparator.least_length, 0.6, vgs=converter.vdd - comparator.vcm)
    injection = 0.5 * reset.cgg * comparator.least_width * 1e15 * max(converter.vdd - comparator.vcm - reset.vth, 0.0)
    difference = 1 / c_top - 1 / c_ref  # 1/fF
    mean = injection * difference * 1e3  # mV
    return {
        "sigma_lsb": sigma * scale,
        "sigma_pair_lsb": pair * scale,
        "sigma_latch_nfet_lsb": latch_n * scale,
        "sigma_latch_pfet_lsb": latch_p * scale,
        "mean_lsb": mean * scale,
        "kickback_fC": kickback,
        "injection_fC": injection,
        "injection_difference_mV": injection * difference * 1e3,
        "latch_nfet_referral": referral(data, "latch_nfet", width),
        "latch_pfet_referral": referral(data, "latch_pfet", width),
    }


def corner_data(spec, kit, cache, input_cache=CACHE, cols=None):
    found = {}
    try:
        avt_n = gmid.mismatch("n", kit=kit).avt
        avt_p = gmid.mismatch("p", kit=kit).avt
        for corner in spec.corners:
            found[corner.name] = Devices(gmid.tables(corner, "n", kit=kit, cache=cache),
                                         gmid.tables(corner, "p", kit=kit, cache=cache), avt_n, avt_p,
                                         input_line(spec, corner, kit=kit, cache=input_cache),
                                         latch_gain(spec, corner, cols, kit=kit, cache=input_cache))
    except devices.DeviceError as error:
        raise SizingError(str(error)) from None
    return found


# INPUT CAPACITANCE
# Between decisions the tail is off and the pair's common source floats, so the input sees its gate
# through a floating node. No table gives that, so an .ac of the comparator's transistors in that
# state gives it, at two pair widths for a line in W.
def plan_for(spec, width, coarse_bits=0):
    comparator = spec.comparator
    return schematic.Plan(
        input_width=width, input_length=comparator.input_length, tail_width=comparator.tail_width,
        tail_length=comparator.tail_length, latch_n_width=comparator.latch_nfet_width,
        latch_n_length=comparator.latch_nfet_length, latch_p_width=comparator.latch_pfet_width,
        latch_p_length=comparator.latch_pfet_length, precharge_width=comparator.least_width,
        inverter_n_width=comparator.least_width, inverter_p_width=comparator.least_width,
        reset_width=comparator.least_width, switch_width=comparator.least_width,
        unit_side=comparator.trim_side_min, isolation_width=comparator.least_width,
        clock_n_width=comparator.least_width, clock_p_width=comparator.least_width, gate_cap_width=width,
        length=comparator.least_length, bits=comparator.trim_bits, coarse_bits=coarse_bits)


def input_deck(spec, corner, library):
    comparator = spec.comparator
    lines = [f"* comparator input between decisions, {corner.process} at {corner.temp:g} C",
             f".lib {library} {corner.process}", f".temp {corner.temp:g}",
             f"Vdd vdd 0 dc {spec.converter.vdd:g}", f"Vddl vddl 0 dc {spec.converter.vddl:g}",
             f"Vcm vcm 0 dc {comparator.vcm:g}", "Vclk clk 0 dc 0", "Vrst rst 0 dc 0", "Vlow low 0 dc 0"]
    shared = {"VDD": "vdd", "VDDL": "vddl", "VSS": "0", "VCM": "vcm", "CLK": "clk", "RST": "rst"}
    for copy, width in enumerate(PROBE_WIDTHS):
        lines += [f"Vtop{copy} top{copy} vcm dc 0 ac 1", f"Vref{copy} ref{copy} vcm dc 0"]
        for device in schematic.devices(plan_for(spec, width)):
            if device.name.startswith(("XSB", "XSA")):
                continue
            nets = [shared.get(net, f"{net.lower()}{copy}") for net in (device.drain, device.gate, device.source,
                                                                        device.body)]
            lines.append(f"{device.name}_{copy} {' '.join(nets)} {device.model} w={device.width:g} "
                         f"l={device.length:g}")
    names = [f"input{copy}" for copy in range(len(PROBE_WIDTHS))]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += [f"let {name} = -imag(i(vtop{copy})) / (2 * pi * {FREQUENCY:g})" for copy, name in enumerate(names)]
    lines += [f"wrdata {DATA} {' '.join(names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_input(data):
    """Capacitance in F of each probe copy, from the wrdata table: a header and one row."""
    rows = [line.split() for line in data.splitlines() if line.strip()]
    names = [f"input{copy}" for copy in range(len(PROBE_WIDTHS))]
    if len(rows) != 2 or [word.lower() for word in rows[0][1:]] != names or len(rows[1]) != len(names) + 1:
        raise SizingError("comparator input run: the table is not a header of the probes and one row")
    try:
        values = [float(word) for word in rows[1][1:]]
    except ValueError as error:
        raise SizingError(f"comparator input run: {error}") from None
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise SizingError(f"comparator input run: capacitance {values} is not positive")
    return values


def _model_files(corner, kit):
    try:
        return devices.model_files(devices.kit_root(kit), corner.process)
    except devices.DeviceError as error:
        raise SizingError(str(error)) from None


def _data(run, text, data, what):
    """The data table of one run of the comparator's own decks."""
    try:
        return run(text, data=data)[1]
    except gmid.GmidError as error:
        raise SizingError(f"comparator {what} run: {error}") from None


def input_line(spec, corner, kit="sky130A", cache=CACHE, run=gmid._run):
    """The input's capacitance between decisions as fF at zero width and fF per um of the pair."""
    library, files = _model_files(corner, kit)
    text = input_deck(spec, corner, library)

    def compute():
        low, high = (value * 1e15 for value in parse_input(_data(run, text, DATA, "input")))
        slope = (high - low) / (PROBE_WIDTHS[1] - PROBE_WIDTHS[0])
        return [low - slope * PROBE_WIDTHS[0], slope]

    return tuple(batch.cached(Path(cache) / f"{corner.name}_{batch.key(files, text, VERSION)}.json", compute))


# LATCH GAIN
# A latch device's threshold reaches the input divided by the pair's gain during integration, which no
# table gives. Each run puts a threshold shift on one device at a time, as a source in series with its
# gate, and finds the shift of the trip point at TOP; the pair's own device gives the reference.
def gain_deck(spec, corner, library, width, cols):
    comparator, converter = spec.comparator, spec.converter
    column = cols[corner.cap]
    period, decide = converter.clock_period, spec.tap_mux.settling_time
    lines = [f"* comparator latch gain, {corner.process} at {corner.temp:g} C, pair {width:g} um",
             f".lib {library} {corner.process}", f".temp {corner.temp:g}",
             f"Vdd vdd 0 dc {converter.vdd:g}", f"Vddl vddl 0 dc {converter.vddl:g}",
             f"Vcm vcm 0 dc {comparator.vcm:g}", f"Vin in 0 pwl(0 {comparator.vcm:g} 1 {comparator.vcm:g})",
             f"Vrst rst 0 pwl(0 {converter.vdd:g} 100n {converter.vdd:g} 101n 0)",
             f"Vclk clk 0 pulse(0 {converter.vdd:g} {decide:g} 1n 1n {period - decide - 1e-9:g} {period:g})",
             f"Ctop top in {column.c1:g}f", f"Cstray top 0 {column.top - column.c1:g}f", f"Cref ref 0 {column.top:g}f"]
    shared = {"VDD": "vdd", "VDDL": "vddl", "VSS": "0", "VCM": "vcm", "CLK": "clk", "RST": "rst", "TOP": "top",
              "REF": "ref"}
    shifted = {device: f"shift_{name}" for name, device in GAIN_DEVICES.items()}
    for device in schematic.devices(plan_for(spec, width)):
        if device.name.startswith(("XSB", "XSA")):
            continue
        gate = shared.get(device.gate, device.gate.lower())
        if device.name in shifted:
            lines.append(f"V{shifted[device.name]} g{device.name.lower()} {gate} dc 0")
            gate = f"g{device.name.lower()}"
        nets = [shared.get(net, net.lower()) for net in (device.drain, device.source, device.body)]
        lines.append(f"{device.name} {nets[0]} {gate} {nets[1]} {nets[2]} {device.model} w={device.width:g} "
                     f"l={device.length:g}")
    names = ["none", *GAIN_DEVICES]
    lines += [".options reltol=1e-5", ".control", "set wr_singlescale", "set wr_vecnames",
              *[f"let trip_{name} = 0" for name in names], "let low = 0", "let high = 0", "let middle = 0",
              "let level = 0"]
    for name in names:
        if name != "none":
            lines.append(f"alter v{shifted[GAIN_DEVICES[name]]} dc = {SHIFT:g}")
        lines += [f"let low = -{GAIN_WINDOW:g}", f"let high = {GAIN_WINDOW:g}", f"repeat {GAIN_STEPS}",
                  "  let middle = (low + high) / 2", f"  let level = {comparator.vcm:g} + middle",
                  f"  alter @vin[pwl] = [ 0 {comparator.vcm:g} 120n {comparator.vcm:g} 121n $&level ]",
                  f"  tran 2n {period - 2e-9:g} 0 2n", f"  meas tran decision find v(d) at={period - 2e-9:g}",
                  f"  if decision > {converter.vddl / 2:g}", "    let high = middle", "  else", "    let low = middle",
                  "  end", "end", f"let trip_{name} = (low + high) / 2"]
        if name != "none":
            lines.append(f"alter v{shifted[GAIN_DEVICES[name]]} dc = 0")
    lines += [f"wrdata {GAIN_DATA} {' '.join(f'trip_{name}' for name in names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_gain(data):
    """Trip-point shift at the input, in V per V of threshold, of each device of GAIN_DEVICES."""
    rows = [line.split() for line in data.splitlines() if line.strip()]
    names = [f"trip_{name}" for name in ("none", *GAIN_DEVICES)]
    if len(rows) != 2 or [word.lower() for word in rows[0][1:]] != names or len(rows[1]) != len(names) + 1:
        raise SizingError("comparator gain run: the table is not a header of the trip points and one row")
    try:
        values = [float(word) for word in rows[1][1:]]
    except ValueError as error:
        raise SizingError(f"comparator gain run: {error}") from None
    if not all(math.isfinite(value) and abs(value) < GAIN_WINDOW * (1 - 1e-3) for value in values):
        raise SizingError(f"comparator gain run: a trip point {values} is not inside the search")
    shifts = {name: abs(value - values[0]) / SHIFT for name, value in zip(GAIN_DEVICES, values[1:])}
    if not shifts["pair"] > 0:
        raise SizingError("comparator gain run: the pair's own threshold does not move the trip point")
    return shifts


def latch_gain(spec, corner, cols, kit="sky130A", cache=CACHE, run=gmid._run):
    """Per pair width of GAIN_WIDTHS, each latch device's referral: its trip-point shift over the pair's."""
    library, files = _model_files(corner, kit)
    found = []
    for width in GAIN_WIDTHS:
        text = gain_deck(spec, corner, library, width, cols)
        path = Path(cache) / f"{corner.name}_gain_{batch.key(files, text, VERSION)}.json"
        shifts = batch.cached(path, lambda: parse_gain(_data(run, text, GAIN_DATA, "gain")))
        found.append({name: shifts[name] / shifts["pair"] for name in ("latch_nfet", "latch_pfet")})
    return found


def referral(data, name, width):
    """A latch device's referral at a pair width, a power law in W through the two runs."""
    (low, high), (w_low, w_high) = [entry[name] for entry in data.gains], GAIN_WIDTHS
    if not (low > 0 and high > 0):
        return max(low, high, 0.0)
    exponent = math.log(high / low) / math.log(w_high / w_low)
    return low * (width / w_low) ** exponent


def input_capacitance(spec, data, width):
    """The input's capacitance in fF between decisions at a pair width."""
    offset, slope = data.input_line
    return offset + slope * width


def evaluate(spec, cols, mims, data, width, taps, side, coarse_bits):
    """Every corner's trim and offset figures for one input width."""
    figures = {}
    for corner in spec.corners:
        input_cap = input_capacitance(spec, data[corner.name], width)
        unit = mims[corner.cap].capacitance(side, side) * 1e15
        attenuation, c_top, c_ref, step = trim_figures(spec, cols[corner.cap], unit, input_cap, taps, coarse_bits)
        model = offset_model(spec, corner, data[corner.name], width, attenuation, c_top, c_ref)
        half = (2 ** spec.comparator.trim_bits - 1) / 2 * step
        figures[corner.name] = {
            "attenuation": attenuation, "c_top_fF": c_top, "c_ref_fF": c_ref, "input_fF": input_cap,
            "unit_fF": unit, "step_lsb": step, "half_range_lsb": half,
            "range_used": (abs(model["mean_lsb"]) + SIGMAS * model["sigma_lsb"]) / half, **model,
        }
    return figures


def apart(figures):
    """Each corner's |C_REF / C_TOP - 1|."""
    return {name: abs(figure["c_ref_fF"] / figure["c_top_fF"] - 1) for name, figure in figures.items()}


COARSE_STRIDE = 50  # candidates between the widths the first pass tries


def least_width(spec, cols, mims, data, candidates, taps, side, coarse_bits):
    """Least candidate width that keeps mean + 3 sigma within range_use at every corner: a coarse pass,
    then every candidate below the first coarse width that meets it."""
    def meets(candidate):
        figures = evaluate(spec, cols, mims, data, candidate, taps, side, coarse_bits)
        return max(figure["range_used"] for figure in figures.values()) <= spec.comparator.range_use

    coarse = list(range(0, len(candidates), COARSE_STRIDE))
    if coarse[-1] != len(candidates) - 1:
        coarse.append(len(candidates) - 1)
    first = next((index for index in coarse if meets(candidates[index])), None)
    if first is None:
        return None
    for index in range(max(first - COARSE_STRIDE + 1, 0), first):
        if meets(candidates[index]):
            return candidates[index]
    return candidates[first]


def widths(comparator):
    count = int(round((comparator.input_width_max - comparator.least_width) / GRID))
    return [round(comparator.least_width + index * GRID, 6) for index in range(count + 1)]


def choose(spec, cols, mims, data, candidates, v5):
    """The coarse bits, trim swing, unit side and input width of the narrowest pair that meets range_use.

    Each swing from VA to VB in taps has its own unit side. A small unit is mostly edge and steps
    less at the low cap corner than C1 does, a large one loads REF, so every swing is tried, with
    every count of bits on VC, and of those that keep REF's capacitance within ref_match of TOP's
    at every corner, the one that needs the narrowest pair is kept. The input's
    capacitance enters both plates, so the trim and the width are sized in turn from a first guess
    at the widest pair.
    """
    comparator = spec.comparator
    best = None
    for coarse_bits in coarse_options(comparator.trim_bits):
        for taps in range(1, limit_taps(spec, v5, coarse_bits) + 1):
            width = comparator.input_width_max
            for _ in range(ITERATIONS):
                caps = {corner.name: input_capacitance(spec, data[corner.name], width) for corner in spec.corners}
                side = unit_side(spec, cols, mims, caps, taps, coarse_bits)
                if side is None:
                    break
                chosen = least_width(spec, cols, mims, data, candidates, taps, side, coarse_bits)
                if chosen is None or chosen == width:
                    break
                width = chosen
            else:
                raise SizingError(f"the input width did not settle in {ITERATIONS} rounds at {taps} taps")
            if side is None or chosen is None:
                continue
            figures = evaluate(spec, cols, mims, data, width, taps, side, coarse_bits)
            if max(apart(figures).values()) > comparator.ref_match:
                continue
            if best is None or width < best[0]:
                best = (width, taps, side, coarse_bits)
    if best is None:
        raise SizingError(f"no trim swing and no input pair up to {comparator.input_width_max} um wide keep mean + "
                          f"{SIGMAS} sigma within {comparator.range_use} of the trim's half range with REF "
                          f"within {comparator.ref_match} of TOP")
    return best


def limit_taps(spec, v5, coarse_bits):
    """Most taps from VA to VB that keep VB, and VC with coarse bits, on the ladder."""
    return (2 ** spec.converter.ladder_bits - 1 - v5) // (COARSE if coarse_bits else 1)


def sizes_of(spec, width, taps, side, coarse_bits, v5):
    comparator = spec.comparator
    coarse = COARSE if coarse_bits else 1
    pair = (f"least width whose predicted mean + {SIGMAS} sigma stays within {comparator.range_use} of the trim's "
            f"half range at every corner, at L = {comparator.input_length} um")
    trim = (f"step at most {comparator.trim_step} LSB at the input at every corner; of the swings and coarse "
            f"bits that do, the one that needs the narrowest pair")
    least = "the thick oxide's least"
    sizes = {
        "input_width_um": Size(width, "um", pair),
        "input_length_um": Size(comparator.input_length, "um", "input: long enough that the pair's area is mostly W"),
        "tail_width_um": Size(comparator.tail_width, "um", "input: a weak tail keeps the pair's gm/ID up"),
        "tail_length_um": Size(comparator.tail_length, "um", "input: a weak tail keeps the pair's gm/ID up"),
        "latch_nfet_width_um": Size(comparator.latch_nfet_width, "um", "input: latch, divided by the pair's gain"),
        "latch_nfet_length_um": Size(comparator.latch_nfet_length, "um", "input: latch, divided by the pair's gain"),
        "latch_pfet_width_um": Size(comparator.latch_pfet_width, "um", "input: latch, divided by both gains"),
        "latch_pfet_length_um": Size(comparator.latch_pfet_length, "um", "input: latch, divided by both gains"),
        "precharge_width_um": Size(comparator.least_width, "um", least),
        "inverter_nfet_width_um": Size(comparator.least_width, "um", least),
        "inverter_pfet_width_um": Size(comparator.least_width, "um", least),
        "reset_width_um": Size(comparator.least_width, "um", f"{least}; its injection lands on both plates"),
        "trim_switch_width_um": Size(comparator.least_width, "um", least),
        "isolation_width_um": Size(comparator.least_width, "um",
                                   f"{least}; its gate node, the pair's gate and a copy of the input device, "
                                   f"follows TOP or REF within a nanosecond while CLK is low"),
        "clock_nfet_width_um": Size(comparator.least_width, "um", f"{least}; CLKB and CLKD load only gates"),
        "clock_pfet_width_um": Size(comparator.least_width, "um", f"{least}; CLKB and CLKD load only gates"),
        "gate_capacitor_width_um": Size(width, "um", "as the input device, at its length: in strong inversion its "
                                                      "whole gate holds the kick-back's fall of the gate node to a "
                                                      "few hundred mV"),
        "gate_length_um": Size(comparator.least_length, "um", least),
        "trim_unit_side_um": Size(side, "um", trim),
        "trim_taps": Size(taps, "taps", f"VB - VA in ladder taps, VA on V5 (tap {v5}), VC - VA {coarse} times as many; "
                                        f"{trim}"),
        "trim_bits": Size(comparator.trim_bits, "bits", "input: 32 codes and a half-step unit"),
        "trim_coarse_bits": Size(coarse_bits, "bits", f"top bits that swing on VC with 1/{COARSE} of the units; {trim}"),
        "vcm_v": Size(comparator.vcm, "V", "input: the reset level of TOP and REF"),
        "votes": Size(comparator.votes, "decisions", "input: decisions a trim bit, kept by majority"),
    }
    return sizes


# WIRING
def wiring(sizing, kit="sky130A"):
    """TOP's and REF's own wiring in fF as the comparator is drawn, silicon view, met2 to met5.

    REF's replica is placed into the drawing with its nets tied as the netlist ties them, and what
    the pair's own TOP carries alone is taken off, since the pair's prediction holds that already.
    The latch's met1 stubs of TOP and REF are mirror images and left out of both.
    """
    try:
        canvas = drawing.draw(sizing)
        pair = drawing.replica(sizing)
        tech = parasitics.coefficients(kit=kit)
    except (ValueError, KeyError, TypeError, parasitics.ParasiticsError) as error:
        raise SizingError(f"the comparator cannot be drawn for its wiring: {error}") from None
    scope = parasitics.SCOPE + (parasitics.MIM_LAYER,)
    ties = schematic.replica_ports()
    (_, x, y, _), = [instance for instance in canvas.instances if instance[0] == schematic.REPLICA]
    u0, _, _, v1 = pair.bounds
    placed = []
    for layer, net, x0, y0, x1, y1 in pair.boxes:
        if layer in scope and net is not None:
            placed.append((layer, ties.get(net, f"replica_{net}"), x + x0 - u0, y + v1 - y1, x + x1 - u0, y + v1 - y0))
    own = [box for box in canvas.boxes if box[0] in scope and box[1] is not None]
    alone = [box for box in pair.boxes if box[0] in scope and box[1] is not None]
    try:
        whole = parasitics.silicon(own + placed, tech)
        pair_alone = parasitics.silicon(alone, tech)
        top = parasitics.silicon(own, tech).total("TOP")
    except parasitics.ParasiticsError as error:
        raise SizingError(f"the comparator's wiring: {error}") from None
    shorted = sum(value for (first, second), value in pair_alone.items() if {first, second} == {"TOP", "C2"})
    return float(top), float(whole.total("REF") - (pair_alone.total("TOP") - shorted))


def size(spec, kit="sky130A", sized=None, cache=gmid.CACHE):
    sized = dict(sized or {})
    if "cap_pair" not in sized:
        raise SizingError("the cap_pair must be sized before the comparator")
    comparator, converter = spec.comparator, spec.converter
    if not comparator.vcm < converter.vdd:
        raise SizingError(f"comparator.vcm = {comparator.vcm} V is not below vdd = {converter.vdd} V")
    cols = columns(sized, kit)
    mims = {name: devices.mim(kit=kit, corner=name) for name in cols}
    data = corner_data(spec, kit, cache, cols=cols)
    v5 = Converter(converter.bits, converter.ladder_bits, spec.cap_pair.c1_units, spec.cap_pair.c2_units).v5_tap
    candidates = widths(comparator)

    # The comparator's own wiring on TOP and REF comes from its drawing, which follows the sizes, so
    # the two are found in turn, from none, until the wiring holds still.
    wires = (0.0, 0.0)
    for _ in range(WIRING_ROUNDS):
        wired = {name: dataclasses.replace(column, top_wiring=wires[0], ref_wiring=wires[1])
                 for name, column in cols.items()}
        width, taps, side, coarse_bits = choose(spec, wired, mims, data, candidates, v5)
        sizes = sizes_of(spec, width, taps, side, coarse_bits, v5)
        found = wiring(dict(sized, comparator={"sizes": {name: dataclasses.asdict(entry)
                                                         for name, entry in sizes.items()}}), kit)
        if max(abs(new - old) for new, old in zip(found, wires)) < WIRING_TOLERANCE:
            break
        wires = found
    else:
        raise SizingError(f"the comparator's wiring did not settle in {WIRING_ROUNDS} rounds")
    cols = wired
    figures = evaluate(spec, cols, mims, data, width, taps, side, coarse_bits)
    coarse = COARSE if coarse_bits else 1

    # CONSTRAINTS
    residual = spec.limit("offset_residual", "max")
    steps = {name: figure["step_lsb"] for name, figure in figures.items()}
    used = {name: figure["range_used"] for name, figure in figures.items()}
    largest_step = max(steps, key=steps.get)
    most_used = max(used, key=used.get)
    shares = apart(figures)
    furthest = max(shares, key=shares.get)
    constraints = [
        Constraint(f"trim step at the input, largest at {largest_step}", steps[largest_step], comparator.trim_step,
                   "max", "LSB"),
        Constraint(f"residual bound with the half step, half the step at {largest_step}", steps[largest_step] / 2,
                   residual, "max", "LSB"),
        Constraint(f"mean + {SIGMAS} sigma of the untrimmed offset over the half range, at {most_used}",
                   used[most_used], comparator.range_use, "max", ""),
        Constraint(f"REF's capacitance apart from TOP's, as a share of TOP's, at {furthest}", shares[furthest],
                   comparator.ref_match, "max", ""),
        Constraint("VC's tap within the ladder", v5 + coarse * taps, 2 ** converter.ladder_bits - 1, "max", "tap"),
    ]
    for constraint in constraints:
        if not constraint.met:
            raise SizingError(f"{constraint.name}: {constraint.figure:.4g} against {constraint.sense} "
                              f"{constraint.limit:.4g} {constraint.unit}")

    return {
        "sizes": {name: dataclasses.asdict(entry) for name, entry in sizes.items()},
        "constraints": [dict(dataclasses.asdict(c), met=c.met, margin=c.margin) for c in constraints],
        "wiring": {"top_fF": wires[0], "ref_fF": wires[1],
                   "about": "the comparator's own drawn wiring, silicon view, beyond what the replica has as the "
                            "pair has it"},
        "corners": figures,
    }
