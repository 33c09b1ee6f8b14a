import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import batch, devices

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
KINDS = {"n": NFET, "p": PFET}
STATES = ("on", "off")
CACHE = Path("build/cache/mos")
SETTINGS = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")
STEP = 1e-3         # V across a switch for its on-resistance
FREQUENCY = 1e6     # Hz of the .ac that gives the terminal capacitances
TIMEOUT = 300       # s for one corner's run
VERSION = 1         # of the deck below; a change here reruns every cached corner
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"


class MosError(Exception):
    pass


# DECK
@dataclass(frozen=True)
class Request:
    """One corner's run: every width of both devices at every signal voltage of an even grid."""
    process: str
    temp: float
    vdd: float
    widths: tuple      # um
    length: float      # um
    diffusion: float   # um of drawn source or drain beyond the gate, for ad, as, pd and ps
    voltages: tuple    # V, evenly spaced
    stride: int = 8    # voltages between two capacitance points

    def check(self):
        if not self.widths or len(self.voltages) < 2:
            raise MosError("no widths, or fewer than two voltages, to simulate")
        for name, values in (("width", self.widths), ("length", (self.length,)), ("diffusion", (self.diffusion,))):
            for value in values:
                if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                    raise MosError(f"{name} {value!r} is not a positive number of um")
        for value in self.voltages:
            if not (isinstance(value, (int, float)) and math.isfinite(value) and 0 <= value <= self.vdd):
                raise MosError(f"signal voltage {value!r} is not within 0 to vdd = {self.vdd} V")
        steps = np.diff(self.voltages)
        if not np.all(steps > 0) or np.ptp(steps) > 1e-9:
            raise MosError("the signal voltages are not an even, rising grid")
        if len(set(self.widths)) != len(self.widths):
            raise MosError("a width is listed twice")
        if type(self.stride) is not int or self.stride < 1:
            raise MosError(f"capacitance stride {self.stride!r} is not a whole number of voltages")

    @property
    def step(self):
        return (self.voltages[-1] - self.voltages[0]) / (len(self.voltages) - 1)

    @property
    def capacitance_points(self):
        """Indices of the voltages where the capacitances are simulated, both ends included."""
        points = list(range(0, len(self.voltages), self.stride))
        if points[-1] != len(self.voltages) - 1:
            points.append(len(self.voltages) - 1)
        return points


def _name(kind, index, state):
    return f"{kind}{index}{state}"


def deck(request, library, data="conductance.txt"):
    """Two sets of devices. In the first, each drain sits on its own sense source from node hi and
    each source on node lo, STEP below hi: a sweep of hi gives every conductance. In the second,
    an .ac on node chi gives each drain's capacitance to every other terminal, the source held."""
    lines = [
        f"* mos: {NFET} and {PFET} as switches, {request.process} at {request.temp:g} C",
        f".lib {library} {request.process}",
        f".temp {request.temp:g}",
        f"Vdd vdd 0 dc {request.vdd:g}",
        "Vhi hi 0 dc 0",
        f"Vstep hi lo dc {STEP:g}",
        "Vchi chi 0 dc 0 ac 1",
        "Vclo clo 0 dc 0",
    ]
    for kind, cell in KINDS.items():
        body = "0" if kind == "n" else "vdd"
        for index, width in enumerate(request.widths):
            area = width * request.diffusion
            perimeter = 2 * (width + request.diffusion)
            geometry = (f"w={width:g} l={request.length:g} ad={area:g} as={area:g} pd={perimeter:g} "
                        f"ps={perimeter:g}")
            for state in STATES:
                gate = "vdd" if (kind == "n") == (state == "on") else "0"
                name = _name(kind, index, state)
                if state == "on":
                    lines.append(f"Vs{name} hi d{name} dc 0")
                    lines.append(f"X{name} d{name} {gate} lo {body} {cell} {geometry}")
                lines.append(f"Vc{name} chi c{name} dc 0")
                lines.append(f"Xc{name} c{name} {gate} clo {body} {cell} {geometry}")
    sensed = [f"i(vs{_name(kind, index, 'on')})" for kind in KINDS for index in range(len(request.widths))]
    first = request.voltages[0] + STEP / 2
    last = request.voltages[-1] + STEP / 2
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vhi {first:.9g} {last:.9g} {request.step:.9g}",
        f"wrdata {data} {' '.join(sensed)}",
    ]
    for point in request.capacitance_points:
        voltage = request.voltages[point]
        lines += [f"alter vchi dc = {voltage:.9g}", f"alter vclo dc = {voltage:.9g}",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
        for kind in KINDS:
            for index in range(len(request.widths)):
                for state in STATES:
                    name = _name(kind, index, state)
                    lines.append(f"let value = imag(i(vc{name}))")
                    lines.append(f"echo MOS C {point} {name} $&value")
    lines += ["echo MOS END", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# OUTPUT
def _conductances(data, request):
    """Conductance in S of every on device over the voltage grid, from the wrdata table."""
    rows = [line.split() for line in data.splitlines() if line.strip()]
    names = [f"i(vs{_name(kind, index, 'on')})" for kind in KINDS for index in range(len(request.widths))]
    if not rows or [name.lower() for name in rows[0][1:]] != names:
        raise MosError("ngspice data: the header does not name the sensed devices")
    if len(rows) - 1 != len(request.voltages):
        raise MosError(f"ngspice data: {len(rows) - 1} sweep points, expected {len(request.voltages)}")
    try:
        values = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as error:
        raise MosError(f"ngspice data: {error}") from None
    if values.shape[1] != len(names) + 1 or not np.all(np.isfinite(values)):
        raise MosError("ngspice data: a row is short or holds a value that is not finite")
    if np.max(np.abs(values[:, 0] - STEP / 2 - np.array(request.voltages))) > 1e-6:
        raise MosError("ngspice data: the sweep points are not the requested voltages")
    found = {}
    for column, name in enumerate(names, start=1):
        found[name[4:-1]] = values[:, column] / STEP
    return found


def parse(log, data, request):
    """Conductance in S on the voltage grid and terminal capacitance in F at the capacitance points
    of every device. Each capacitance line must appear exactly once, and nothing may be missing,
    repeated or unreadable."""
    widths = len(request.widths)
    points = request.capacitance_points
    expected = {(point, _name(kind, index, state))
                for point in points for kind in KINDS for index in range(widths) for state in STATES}
    found = {}
    ended = False
    for line in log.splitlines():
        if not line.startswith("MOS "):
            continue
        if line.strip() == "MOS END":
            ended = True
            continue
        match = re.fullmatch(rf"MOS C (\d+) ([np]\d+(?:on|off)) ({NUMBER})\s*", line)
        if not match:
            raise MosError(f"ngspice log: unreadable line {line!r}")
        key = (int(match.group(1)), match.group(2))
        if key not in expected:
            raise MosError(f"ngspice log: unexpected line {line!r}")
        if key in found:
            raise MosError(f"ngspice log: capacitance of {key[1]} at voltage {key[0]} given twice")
        found[key] = float(match.group(3))
    missing = expected - set(found)
    if missing or not ended:
        first = sorted(missing)[0] if missing else "the end mark"
        raise MosError(f"ngspice log: {len(missing)} values missing, first {first}")

    conductances = _conductances(data, request)
    scale = 1 / (2 * math.pi * FREQUENCY)
    table = {"capacitance_points": points}
    for kind in KINDS:
        table[kind] = {"conductance": [conductances[_name(kind, index, "on")].tolist() for index in range(widths)]}
        for state in STATES:
            capacitance = np.array([[found[point, _name(kind, index, state)] * scale for point in points]
                                    for index in range(widths)])
            if not np.all(capacitance > 0):
                raise MosError(f"ngspice log: a {KINDS[kind]} {state} has no positive terminal capacitance")
            table[kind][state] = capacitance.tolist()
    return table


# RUN
def _run(text, timeout=TIMEOUT, data="conductance.txt"):
    """The log and the data file of one batch run."""
    return batch.run(text, data, MosError, timeout, "mos")


def _key(files, text):
    """Hash of the deck and of every model file it reads, by size and time of change."""
    return batch.key(files, text, VERSION)


def simulate(request, kit="sky130A", pdk_root=None, cache=CACHE, run=_run):
    """Switch data of one corner, from the cache when the deck and the kit's files are unchanged."""
    request.check()
    root = devices.kit_root(kit, pdk_root)
    try:
        library, files = devices.model_files(root, request.process)
    except devices.DeviceError as error:
        raise MosError(str(error)) from None
    text = deck(request, library)
    path = Path(cache) / f"{request.process}_{request.temp:g}_{_key(files, text)}.json"
    return batch.cached(path, lambda: parse(*run(text), request))


# SWITCH DATA
@dataclass(frozen=True)
class Switches:
    """Thick-oxide switch data of one corner, indexed by width and by signal voltage."""
    widths: tuple
    voltages: tuple
    table: dict

    def _index(self, width):
        for index, known in enumerate(self.widths):
            if abs(known - width) < 1e-9:
                return index
        raise MosError(f"width {width} um was not simulated; known {', '.join(f'{w:g}' for w in self.widths)}")

    def conductance(self, kind, width):
        """Conductance in S at every voltage of a device that is on."""
        return np.array(self.table[kind]["conductance"][self._index(width)])

    def capacitance(self, kind, width, state):
        """Capacitance in F at each terminal, at every voltage, between the simulated points."""
        points = [self.voltages[point] for point in self.table["capacitance_points"]]
        return np.interp(self.voltages, points, self.table[kind][state][self._index(width)])

    def gate(self, width_n, width_p):
        """A transmission gate: its on-resistance in ohm and its terminal capacitance on and off, in F,
        at every voltage."""
        conductance = self.conductance("n", width_n) + self.conductance("p", width_p)
        on = self.capacitance("n", width_n, "on") + self.capacitance("p", width_p, "on")
        off = self.capacitance("n", width_n, "off") + self.capacitance("p", width_p, "off")
        return 1 / conductance, on, off


def switches(corner, widths, length, diffusion, voltages, kit="sky130A", pdk_root=None, cache=CACHE, stride=8):
    """Switch data at one specification corner (spec.Corner: process, temp, vdd)."""
    request = Request(process=corner.process, temp=float(corner.temp), vdd=float(corner.vdd),
                      widths=tuple(float(w) for w in widths), length=float(length), diffusion=float(diffusion),
                      voltages=tuple(float(v) for v in voltages), stride=stride)
    table = simulate(request, kit=kit, pdk_root=pdk_root, cache=cache)
    return Switches(widths=request.widths, voltages=request.voltages, table=table)
