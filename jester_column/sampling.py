import dataclasses
import math
from pathlib import Path

import numpy as np

from . import batch, devices

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
DIODE = "sky130_fd_pr__diode_pw2nd_05v5"
CACHE = Path("build/cache/sampling")
VERSION = 5         # of the decks below; a change here reruns every cached corner
TIMEOUT = 300        # s for one corner's run
FD_STEP = 0.02       # V of the floating diffusion's sweep; each point solves every pixel of the run
LINE_STEP = 0.005    # V of the line's sweep across the sinks
TEST_CURRENT = 10e-9  # A put into the line, each sign, for its conductance
RESET_END = 100e-9   # s, the pixels' reset gates fall here
EDGE = 2e-9          # s, every control edge of the runs
CHARGE_START = 200e-9  # s, the photocurrents start here
CHARGE_SPAN = 500e-9   # s of photocurrent
SELECT = 800e-9      # s, the integrating pixels' row selects rise, after their photocurrents end
READ = 1100e-9       # s, the lines are read here
CHARGE_STEP = 5e-9   # s, largest time step of the charge run
FINGER_MAX = 4.0     # um, widest finger of a sink
COPIES = 25          # integrating pixels, each with its own charge from none to CHARGE_MAX
CHARGE_MAX = 14e-15  # C, more than any corner's full scale takes
PIXEL_DATA = ("transfer.txt", "charge.txt")
SINK_DATA = "sink.txt"


class SamplingError(Exception):
    pass


# PIXEL NEIGHBOUR
def pixel_subckt(pixel):
    """The 3T pixel of the benches: hard reset from RD, follower on VDD, row select onto LINE, and the
    photodiode as the kit's n+ to p-well diode on FD. The photocurrent is the bench's own source on FD."""
    return "\n".join([
        ".subckt pixel3t VDD RD RST ROW LINE FD VSS",
        f"XR FD RST RD VSS {NFET} w={pixel.reset_width:g} l={pixel.reset_length:g}",
        f"XF VDD FD S VSS {NFET} w={pixel.follower_width:g} l={pixel.follower_length:g}",
        f"XS LINE ROW S VSS {NFET} w={pixel.select_width:g} l={pixel.select_length:g}",
        f"XD VSS FD {DIODE} area={pixel.photodiode_area:g} perim={pixel.photodiode_perimeter:g}",
        ".ends",
    ]) + "\n"


def charges():
    """Charge in C that each integrating pixel of the pixel run takes off its FD."""
    return [CHARGE_MAX * copy / (COPIES - 1) for copy in range(COPIES)]


def pixel_deck(spec, corner, library, sink_width):
    """Pixels at one corner. The first has its FD forced, sits on an ideal sink of the bias current and
    gives the line's level and conductance over FD. The others go through the bench's sequence, each on
    its own sink of sink_width fed from a diode copy at the bias current: one is reset with its row on
    and gives the dark level, and COPIES are reset with their rows off, integrate their own charges and
    are then selected. Selecting a row pulls FD down through the follower's gate by an amount that
    depends on the level, so the line is read after the selection, as the bench reads it."""
    pixel, converter = spec.pixel, spec.converter
    bias, length = spec.column.pixel_bias_current, spec.pixel_bias.sink_length
    fingers = finger_count(sink_width, FINGER_MAX)
    finger = sink_width / fingers
    lines = [
        f"* sampling: 3T pixels, {corner.process} at {corner.temp:g} C",
        f".lib {library} {corner.process}", f".temp {corner.temp:g}",
        pixel_subckt(pixel).rstrip(),
        ".subckt sink LINE VBN VSS",
        *[f"XS{index} LINE VBN VSS VSS {NFET} w={finger:.6g} l={length:g}" for index in range(fingers)],
        ".ends",
        f"Vdd vdd 0 dc {converter.vdd:g}", f"Vrd rd 0 dc {pixel.reset_drain:g}",
        f"Vfd fda 0 dc {pixel.reset_drain:g}", "Vlow low 0 dc 0",
        "Xa vdd rd low vdd linea fda 0 pixel3t", f"Ia linea 0 dc {bias:g}", "It 0 linea dc 0",
        f"Iref vdd vbn dc {bias:g}", "Xref vbn vbn 0 sink",
        f"Vrst rst 0 pwl(0 {converter.vdd:g} {RESET_END:g} {converter.vdd:g} {RESET_END + EDGE:g} 0)",
        f"Vrow row 0 pwl(0 0 {SELECT:g} 0 {SELECT + EDGE:g} {converter.vdd:g})",
        "Xdark vdd rd rst vdd line_dark fd_dark 0 pixel3t", "Xsink_dark line_dark vbn 0 sink",
    ]
    end = CHARGE_START + CHARGE_SPAN
    for copy, charge in enumerate(charges()):
        current = charge / CHARGE_SPAN
        lines += [f"X{copy} vdd rd rst row line{copy} fd{copy} 0 pixel3t", f"Xsink{copy} line{copy} vbn 0 sink",
                  f"Iph{copy} fd{copy} 0 pwl(0 0 {CHARGE_START:g} 0 {CHARGE_START + EDGE:g} {current:.6g} "
                  f"{end:g} {current:.6g} {end + EDGE:g} 0)"]
    read = " ".join(f"v(fd{copy}) v(line{copy})" for copy in range(COPIES))
    lines += [
        ".control", "set wr_singlescale", "set wr_vecnames",
        "op",
        "let overdrive = v(vdd) - v(rd) - @m.xdark.xr.m" + NFET + "[vth]",
        "echo SAMPLING OVERDRIVE $&overdrive",
        f"dc vfd 0 {pixel.reset_drain:g} {FD_STEP:g} it -{TEST_CURRENT:g} {TEST_CURRENT:g} {2 * TEST_CURRENT:g}",
        f"wrdata {PIXEL_DATA[0]} v(linea) @m.xa.xf.m{NFET}[gm] @m.xa.xf.m{NFET}[gmbs]",
        f"tran {CHARGE_STEP:g} {READ:g} 0 {CHARGE_STEP:g}",
        f"linearize v(fd_dark) v(line_dark) {read}",
        f"wrdata {PIXEL_DATA[1]} v(fd_dark) v(line_dark) {read}",
        "echo SAMPLING END", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def _table(text, names, what):
    """Rows of a wrdata table under a header that lists the scale and the names."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise SamplingError(f"{what}: fewer than two rows")
    header = [word.lower() for word in rows[0]]
    if header[1:] != [name.lower() for name in names]:
        raise SamplingError(f"{what}: header {' '.join(rows[0])!r} does not list {' '.join(names)}")
    try:
        values = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as error:
        raise SamplingError(f"{what}: {error}") from None
    if values.ndim != 2 or values.shape[1] != len(names) + 1 or not np.all(np.isfinite(values)):
        raise SamplingError(f"{what}: a row is short or not finite")
    return values


def parse_pixel(spec, log, transfer, charge):
    pixel = spec.pixel
    found = [line.split()[-1] for line in log.splitlines() if line.startswith("SAMPLING OVERDRIVE")]
    if len(found) != 1 or "SAMPLING END" not in log:
        raise SamplingError("pixel run: the log has no single overdrive line and end mark")
    try:
        overdrive = float(found[0])
    except ValueError:
        raise SamplingError(f"pixel run: overdrive {found[0]!r} is not a number") from None

    rows = _table(transfer, ["v(linea)", f"@m.xa.xf.m{NFET}[gm]", f"@m.xa.xf.m{NFET}[gmbs]"], "pixel transfer")
    points = int(round(pixel.reset_drain / FD_STEP)) + 1
    if len(rows) != 2 * points:
        raise SamplingError(f"pixel transfer: {len(rows)} rows, not twice {points}")
    low, high = rows[:points], rows[points:]
    fd = low[:, 0]
    if np.max(np.abs(fd - high[:, 0])) > 1e-9:
        raise SamplingError("pixel transfer: the two halves of the sweep are not on the same FD points")
    step = high[:, 1] - low[:, 1]
    line = (low[:, 1] + high[:, 1]) / 2
    conductance = np.where(step > 0, 2 * TEST_CURRENT / np.where(step > 0, step, 1), 0.0)

    names = ["v(fd_dark)", "v(line_dark)", *[f"v({node}{copy})" for copy in range(COPIES) for node in ("fd", "line")]]
    rows = _table(charge, names, "pixel charge")
    if rows[-1, 0] < READ * (1 - 1e-6):
        raise SamplingError("pixel charge: the run ends before the lines are read")
    last = rows[-1, 1:]
    return {
        "reset_overdrive_v": overdrive, "fd_dark_v": float(last[0]), "line_top_v": float(last[1]),
        "fd_v": fd.tolist(), "line_v": line.tolist(), "line_conductance_S": conductance.tolist(),
        "gm_S": ((low[:, 2] + high[:, 2]) / 2).tolist(), "gmb_S": ((low[:, 3] + high[:, 3]) / 2).tolist(),
        "charge_C": charges(), "charge_fd_v": last[2::2].tolist(), "charge_line_v": last[3::2].tolist(),
    }


@dataclasses.dataclass(frozen=True)
class Pixel:
    """The pixel neighbour at one corner: the line over FD, and FD and the line after each charge."""
    corner: str
    reset_overdrive: float
    fd_dark: float        # V, the dark pixel's FD, reset with its row on
    line_top: float       # V, the line it drives
    fd: np.ndarray
    line: np.ndarray
    conductance: np.ndarray
    gm: np.ndarray
    gmb: np.ndarray
    charge: np.ndarray
    charge_fd: np.ndarray
    charge_line: np.ndarray

    def _rising(self, values, what):
        if not np.all(np.diff(values) > 0):
            raise SamplingError(f"{self.corner}: {what} does not rise steadily")

    def line_at(self, fd):
        return float(np.interp(fd, self.fd, self.line))

    def fd_for(self, line):
        """FD that puts the line at a level, on the part of the sweep where the follower conducts."""
        live = self.line > 1e-3
        fd, levels = self.fd[live], self.line[live]
        self._rising(levels, "the line")
        if not levels[0] <= line <= levels[-1]:
            raise SamplingError(f"{self.corner}: line level {line:.4g} V is beyond the follower's {levels[0]:.4g} "
                                f"to {levels[-1]:.4g} V")
        return float(np.interp(line, levels, fd))

    def at_line(self, values, line):
        return float(np.interp(self.fd_for(line), self.fd, values))

    def charge_for(self, line):
        """Charge in C after which the selected pixel puts the line at a level."""
        falling = -self.charge_line
        self._rising(falling, "the line over the integrated charge")
        if not self.charge_line[-1] <= line <= self.charge_line[0]:
            raise SamplingError(f"{self.corner}: line level {line:.4g} V is beyond the charge run's "
                                f"{self.charge_line[-1]:.4g} to {self.charge_line[0]:.4g} V")
        return float(np.interp(-line, falling, self.charge))

    def after(self, charge):
        """FD and the line in V once the pixel has integrated a charge and been selected."""
        if not 0 <= charge <= self.charge[-1]:
            raise SamplingError(f"{self.corner}: charge {charge:.4g} C is beyond the charge run")
        return float(np.interp(charge, self.charge, self.charge_fd)), float(np.interp(charge, self.charge,
                                                                                       self.charge_line))


def _model_files(corner, kit):
    try:
        return devices.model_files(devices.kit_root(kit), corner.process)
    except devices.DeviceError as error:
        raise SamplingError(str(error)) from None


def _run(text, data):
    """One run's log and every data table it writes, by name."""
    def error(message):
        return SamplingError(f"sampling run: {message}")

    return batch.run(text, tuple(data), error, TIMEOUT, "sampling")


def pixel(spec, corner, sink_width, kit="sky130A", cache=CACHE, run=_run):
    library, files = _model_files(corner, kit)
    text = pixel_deck(spec, corner, library, sink_width)

    def compute():
        log, tables = run(text, PIXEL_DATA)
        return parse_pixel(spec, log, *(tables[name] for name in PIXEL_DATA))

    value = batch.cached(Path(cache) / f"{corner.name}_pixel_{batch.key(files, text, VERSION)}.json", compute)
    return Pixel(corner=corner.name, reset_overdrive=value["reset_overdrive_v"], fd_dark=value["fd_dark_v"],
                 line_top=value["line_top_v"], fd=np.array(value["fd_v"]), line=np.array(value["line_v"]),
                 conductance=np.array(value["line_conductance_S"]), gm=np.array(value["gm_S"]),
                 gmb=np.array(value["gmb_S"]), charge=np.array(value["charge_C"]),
                 charge_fd=np.array(value["charge_fd_v"]), charge_line=np.array(value["charge_line_v"]))


# SINK
def finger_count(width, finger_max):
    """One finger up to finger_max, else the fewest even count no wider than finger_max each, so the
    line's drain is shared."""
    if width <= finger_max:
        return 1
    count = 2
    while width / count > finger_max + 1e-9:
        count += 2
    return count


def sink_deck(spec, corner, library, widths, finger_max):
    """Each candidate sink sits on its own copy of the bank's diode reference at the bias current, its
    drain on the swept line through its own sense source."""
    bias, length = spec.column.pixel_bias_current, spec.pixel_bias.sink_length
    lines = [f"* sampling: bias sinks, {corner.process} at {corner.temp:g} C", f".lib {library} {corner.process}",
             f".temp {corner.temp:g}", f"Vdd vdd 0 dc {spec.converter.vdd:g}", "Vline line 0 dc 0"]
    for index, width in enumerate(widths):
        fingers = finger_count(width, finger_max)
        lines += [f"Iref{index} vdd vbn{index} dc {bias:g}", f"Vs{index} line d{index} dc 0"]
        for finger in range(fingers):
            lines.append(f"Xr{index}_{finger} vbn{index} vbn{index} 0 0 {NFET} w={width / fingers:.6g} l={length:g}")
            lines.append(f"Xs{index}_{finger} d{index} vbn{index} 0 0 {NFET} w={width / fingers:.6g} l={length:g}")
    sensed = " ".join(f"i(vs{index})" for index in range(len(widths)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vline 0 {spec.converter.vdd / 2:g} {LINE_STEP:g}", f"wrdata {SINK_DATA} {sensed}",
              "echo SAMPLING END", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_sink(log, data, count):
    if "SAMPLING END" not in log:
        raise SamplingError("sink run: the log has no end mark")
    rows = _table(data, [f"i(vs{index})" for index in range(count)], "sink run")
    return {"line_v": rows[:, 0].tolist(), "current_A": rows[:, 1:].T.tolist()}


@dataclasses.dataclass(frozen=True)
class Sink:
    corner: str
    width: float
    line: np.ndarray
    current: np.ndarray

    def at(self, line):
        return float(np.interp(line, self.line, self.current))

    def knee(self, reference, droop):
        """Lowest line level from which the sink carries at least (1 - droop) of its current at reference."""
        floor = (1 - droop) * self.at(reference)
        above = np.nonzero(self.current >= floor)[0]
        if not len(above):
            raise SamplingError(f"{self.corner}: the sink of {self.width:g} um never reaches {floor:.4g} A")
        index = int(above[0])
        if index == 0:
            return float(self.line[0])
        low, high = self.current[index - 1], self.current[index]
        return float(self.line[index - 1] + (floor - low) / (high - low) * (self.line[index] - self.line[index - 1]))

    def resistance(self, low, high):
        """Output resistance in ohm between two line levels."""
        change = self.at(high) - self.at(low)
        return math.inf if change <= 0 else (high - low) / change


def sinks(spec, corner, widths, finger_max, kit="sky130A", cache=CACHE, run=_run):
    library, files = _model_files(corner, kit)
    text = sink_deck(spec, corner, library, widths, finger_max)

    def compute():
        log, tables = run(text, (SINK_DATA,))
        return parse_sink(log, tables[SINK_DATA], len(widths))

    value = batch.cached(Path(cache) / f"{corner.name}_sink_{batch.key(files, text, VERSION)}.json", compute)
    line = np.array(value["line_v"])
    if len(value["current_A"]) != len(widths):
        raise SamplingError(f"{corner.name}: the sink run holds {len(value['current_A'])} widths, not {len(widths)}")
    return [Sink(corner=corner.name, width=width, line=line, current=np.array(current))
            for width, current in zip(widths, value["current_A"])]
