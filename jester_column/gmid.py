import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import batch, devices

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
KINDS = {"n": NFET, "p": PFET}
CACHE = Path("build/cache/gmid")
SETTINGS = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")
LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0)   # um
WIDTH = 10.0                     # um, one finger
BODY = (0.0, 0.6)                # V of reverse bias from source to body
STEP = 0.01                      # V of the gate sweep
QUANTITIES = ("id", "gm", "gds", "vth", "cgg")
TIMEOUT = 300                    # s for one corner's run
VERSION = 1                      # of the deck below; a change here reruns every cached corner
NUMBER = devices.NUMBER


class GmidError(devices.DeviceError):
    pass


# MISMATCH
@dataclass(frozen=True)
class Mismatch:
    """Pelgrom coefficients of one device, per device of W x L um."""
    device: str
    avt: float            # mV um, sigma of Vt = avt / sqrt(W L)
    abeta: float          # % um, sigma of the current factor = abeta / sqrt(W L)
    avt_source: str       # file and parameter
    abeta_source: str
    form_source: str      # file and line of the subcircuit whose terms were read

    def sigma_vt(self, w, l):
        """Standard deviation of the threshold in mV."""
        return self.avt / math.sqrt(_area(w, l))

    def sigma_beta(self, w, l):
        """Standard deviation of the current factor in %."""
        return self.abeta / math.sqrt(_area(w, l))


def _area(w, l):
    for name, size in (("w", w), ("l", l)):
        if isinstance(size, bool) or not isinstance(size, numbers.Real) or not math.isfinite(size) or size <= 0:
            raise GmidError(f"{name} must be a positive number of um, got {size!r}")
    return w * l


def _threshold_term(cell, statements, where):
    """AGAUSS sigma of the one delvto mismatch term of the subcircuit, and the parameter it scales.

    Every active statement that names MC_MM_SWITCH must be that term. A thickness (deltox) or
    mobility (mulu0) draw, a mismatch .param or a second instance would carry a mismatch this
    reader does not model, so each of them raises.
    """
    inner = f"m{cell}"
    parameter = f"sw_mm_vth0_{cell}"
    form = re.compile(
        rf"\{{(?P<base>.*)\+{parameter}\*mismatch_factor\*mc_mm_switch\*"
        rf"agauss\(0,(?P<alpha>{NUMBER}),(?P<n>{NUMBER})\)/sqrt\(l\*w\*mult\)\}}")
    found = []
    for number, text in statements:
        if "mc_mm_switch" not in text.lower():
            continue
        words = text.split()
        if words[0].lower() != inner:
            raise GmidError(f"{where}, line {number}: mismatch term outside the device {inner}: {text!r}")
        for name, value in devices._assignments(text):
            compact = re.sub(r"\s+", "", value).lower()
            if "mc_mm_switch" not in compact:
                continue
            if name != "delvto":
                raise GmidError(f"{where}, line {number}: mismatch term {name} = {value} is not understood")
            match = form.fullmatch(compact)
            if not match or "mc_mm_switch" in match.group("base"):
                raise GmidError(f"{where}, line {number}: delvto = {value} is not of the form "
                                f"{{...+{parameter}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,a,n)/sqrt(l*w*mult)}}")
            found.append(float(match.group("alpha")) / float(match.group("n")))
    if len(found) != 1:
        raise GmidError(f"{where}: {len(found)} delvto mismatch terms in {cell}, expected one")
    return found[0], parameter


def _hidden_terms(cell, statements, includes, where):
    """Raise when the subcircuit reads a global parameter that itself draws a mismatch."""
    names = set(re.findall(r"[a-z_]\w*", " ".join(text.lower() for _, text in statements)))
    for path in includes:
        if "mc_mm_switch" not in path.read_text().lower():
            continue
        for name, definitions in devices._global_parameters(path).items():
            if name in names and any("mc_mm_switch" in value.lower() for _, value in definitions):
                raise GmidError(f"{where}: {cell} reads {name}, whose definition in {path} draws a mismatch")


def mismatch(kind, kit="sky130A", pdk_root=None, process="tt"):
    """Avt and Abeta of one thick-oxide device from the kit's model files."""
    if kind not in KINDS:
        raise GmidError(f"device kind {kind!r} unknown, use one of {', '.join(KINDS)}")
    cell = KINDS[kind]
    root = devices.kit_root(kit, pdk_root)
    switches, includes = devices._section(root, process)
    mismatch_switches, _ = devices._section(root, process + "_mm")
    scale = mismatch_switches["mc_mm_switch"] * mismatch_switches["mismatch_factor"]

    path, start, body = devices._subcircuit(includes, cell, process)
    where = f"{path.relative_to(root)}:{start}"
    if [word.lower() for word in body[0].split()[2:6]] != ["d", "g", "s", "b"]:
        raise GmidError(f"{where}: {cell} pins are not d g s b")
    # The body comes without line numbers, so its statements are taken again from the file.
    everything = devices._statements(path)
    first = [number for number, _ in everything].index(start) + 1
    statements = everything[first:first + len(body) - 2]
    if [text for _, text in statements] != body[1:-1]:
        raise GmidError(f"{where}: {cell} reads differently a second time")
    draw, parameter = _threshold_term(cell, statements, where)
    _hidden_terms(cell, statements, includes, where)

    # Every other mismatch term has raised above, so the current factor draws none.
    sources = []
    value = devices._parameters((parameter,), includes, process, root, switches, sources)[parameter]
    if not value > 0:
        raise GmidError(f"{sources[0]}: {parameter} = {value} is not a positive threshold mismatch")

    # The subcircuit's l and w are plain numbers in um (the library scales instances by 1u), so the
    # coefficient comes out in V um.
    return Mismatch(
        device=cell,
        avt=scale * draw * value * 1e3,
        abeta=0.0,
        avt_source=f"{sources[0].relative_to(root)} {parameter}",
        abeta_source=f"{where} {cell}: delvto is its only mismatch term, no deltox or mulu0",
        form_source=f"{where} {cell} delvto",
    )


# DECK
@dataclass(frozen=True)
class Request:
    """One corner's run: both devices at every length and body bias, gate swept from 0 to vdd."""
    process: str
    temp: float
    vdd: float
    lengths: tuple = LENGTHS
    width: float = WIDTH
    body: tuple = BODY
    step: float = STEP

    def check(self):
        if not isinstance(self.process, str) or not re.fullmatch(r"\w+", self.process):
            raise GmidError(f"process {self.process!r} is not a library section name")
        if not math.isfinite(self.temp):
            raise GmidError(f"temperature {self.temp!r} is not a number")
        if not self.lengths or not self.body:
            raise GmidError("no lengths or no body biases to simulate")
        for name, values in (("vdd", (self.vdd,)), ("width", (self.width,)), ("length", self.lengths),
                             ("step", (self.step,))):
            for value in values:
                if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                    raise GmidError(f"{name} {value!r} is not a positive number")
        for value in self.body:
            if not (isinstance(value, (int, float)) and math.isfinite(value) and 0 <= value < self.vdd):
                raise GmidError(f"body bias {value!r} is not within 0 to vdd = {self.vdd} V")
        for name, values in (("length", self.lengths), ("body bias", self.body)):
            if len(set(values)) != len(values):
                raise GmidError(f"a {name} is listed twice")
        if abs(self.vdd / self.step - round(self.vdd / self.step)) > 1e-6:
            raise GmidError(f"step {self.step} V does not divide vdd = {self.vdd} V")

    @property
    def voltages(self):
        count = round(self.vdd / self.step)
        return [index * self.step for index in range(count + 1)]


def _name(kind, length, body):
    return f"{kind}l{length}b{body}"


def _vectors(request):
    """Names of the saved vectors, in the order wrdata writes them."""
    names = []
    for kind, cell in KINDS.items():
        for length in range(len(request.lengths)):
            for body in range(len(request.body)):
                name = _name(kind, length, body)
                names += [f"@m.x{name}.m{cell}[{quantity}]" for quantity in QUANTITIES]
                names.append(f"i(vd{name})")
    return names


def deck(request, library, data="gmid.txt"):
    """Every device has its source at ground and its own drain source. The pfet sits in mirror image:
    its gate follows the nfet gate below ground, its drain is at -vdd/2 and its body above ground."""
    lines = [
        f"* gmid: {NFET} and {PFET} at |vds| = vdd/2, {request.process} at {request.temp:g} C",
        f".lib {library} {request.process}",
        f".temp {request.temp:g}",
        "Vgs gn 0 dc 0",
        "Egp gp 0 gn 0 -1",
    ]
    for index, body in enumerate(request.body):
        lines.append(f"Vbn{index} bn{index} 0 dc {-body:g}")
        lines.append(f"Vbp{index} bp{index} 0 dc {body:g}")
    for kind, cell in KINDS.items():
        drain = request.vdd / 2 if kind == "n" else -request.vdd / 2
        for length_index, length in enumerate(request.lengths):
            for body_index in range(len(request.body)):
                name = _name(kind, length_index, body_index)
                lines.append(f"Vd{name} d{name} 0 dc {drain:g}")
                lines.append(f"X{name} d{name} g{kind} 0 b{kind}{body_index} {cell} "
                             f"w={request.width:g} l={length:g} nf=1")
    vectors = _vectors(request)
    for start in range(0, len(vectors), len(QUANTITIES) + 1):
        lines.append(".save " + " ".join(vectors[start:start + len(QUANTITIES) + 1]))
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vgs 0 {request.vdd:.9g} {request.step:.9g}",
        f"wrdata {data} {' '.join(vectors)}",
        "echo GMID END",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# OUTPUT
def parse(log, data, request):
    """Per device and per sweep point: id (A), gm and gds (S), vth (V) and cgg (F), all as magnitudes.

    ngspice reports the pfet's id, gm and vth as positive numbers already. The drain source's
    current is read beside them, so a change of that convention raises instead of flipping a sign.
    """
    if "GMID END" not in [line.strip() for line in log.splitlines()]:
        raise GmidError("ngspice log: no end mark, the run stopped early")
    rows = [line.split() for line in data.splitlines() if line.strip()]
    names = _vectors(request)
    if not rows or [name.lower() for name in rows[0]] != ["v-sweep", *names]:
        raise GmidError("ngspice data: the header does not name the saved vectors")
    voltages = np.array(request.voltages)
    if len(rows) - 1 != len(voltages):
        raise GmidError(f"ngspice data: {len(rows) - 1} sweep points, expected {len(voltages)}")
    if any(len(row) != len(names) + 1 for row in rows[1:]):
        raise GmidError("ngspice data: a row is short or long")
    try:
        values = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as error:
        raise GmidError(f"ngspice data: {error}") from None
    if not np.all(np.isfinite(values)):
        raise GmidError("ngspice data: a value is not finite")
    if np.max(np.abs(values[:, 0] - voltages)) > 1e-6:
        raise GmidError("ngspice data: the sweep points are not the requested gate voltages")

    table = {"generated_by": "jester_column/gmid.py from an ngspice DC sweep of the kit's models",
             "vgs": voltages.tolist()}
    column = 1
    for kind in KINDS:
        table[kind] = []
        for length_index in range(len(request.lengths)):
            row = []
            for body_index in range(len(request.body)):
                name = _name(kind, length_index, body_index)
                curve = {}
                for quantity in QUANTITIES:
                    curve[quantity] = values[:, column]
                    column += 1
                drain = values[:, column] * (-1 if kind == "n" else 1)
                column += 1
                for quantity in ("id", "gm", "vth", "cgg"):
                    if not np.all(curve[quantity] > 0):
                        raise GmidError(f"ngspice data: {quantity} of {name} is not positive at every point")
                if abs(drain[-1] - curve["id"][-1]) > 0.01 * curve["id"][-1]:
                    raise GmidError(f"ngspice data: drain current of {name} is {drain[-1]:.4g} A, "
                                    f"id {curve['id'][-1]:.4g} A")
                row.append({quantity: curve[quantity].tolist() for quantity in QUANTITIES})
            table[kind].append(row)
    return table


# RUN
def _run(text, timeout=TIMEOUT, data="gmid.txt"):
    """The log and the data file of one batch run."""
    return batch.run(text, data, GmidError, timeout, "gmid")


def _key(files, text):
    """Hash of the deck and of every model file it reads, by size and time of change."""
    return batch.key(files, text, VERSION)


def simulate(request, kit="sky130A", pdk_root=None, cache=CACHE, run=_run):
    """Tables of one corner, from the cache when the deck and the kit's files are unchanged."""
    request.check()
    library, files = devices.model_files(devices.kit_root(kit, pdk_root), request.process)
    text = deck(request, library)
    path = Path(cache) / f"{request.process}_{request.temp:g}_{_key(files, text)}.json"
    return batch.cached(path, lambda: parse(*run(text), request))


# TABLES
def _rising_from(values):
    """First index of the run of strictly rising values that ends the array."""
    flat = np.nonzero(np.diff(values) <= 0)[0]
    return int(flat[-1]) + 1 if len(flat) else 0


@dataclass(frozen=True)
class Point:
    """One bias point per um of drawn width, magnitudes for either device."""
    vgs: float           # V
    density: float       # A/um
    gm_over_id: float    # 1/V
    gds_over_id: float   # 1/V
    vth: float           # V
    cgg: float           # F/um


@dataclass(frozen=True)
class Tables:
    """gm/ID data of one device at one corner, at |vds| = vdd/2."""
    kind: str
    corner: str
    temp: float
    width: float
    lengths: tuple
    body: tuple
    vgs: tuple
    table: tuple

    @staticmethod
    def _index(values, value, what, unit):
        if isinstance(value, numbers.Real) and not isinstance(value, bool):
            for index, known in enumerate(values):
                if abs(known - value) < 1e-9:
                    return index
        known = ", ".join(f"{v:g}" for v in values)
        raise GmidError(f"{what} {value!r} {unit} was not simulated; known {known}")

    def _curve(self, length, vsb):
        curve = self.table[self._index(self.lengths, length, "length", "um")][
            self._index(self.body, vsb, "body bias", "V")]
        return {quantity: np.array(curve[quantity]) for quantity in QUANTITIES}

    @staticmethod
    def _number(value, what):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise GmidError(f"{what} {value!r} is not a number")
        return float(value)

    def at(self, length, vsb, *, vgs=None, gm_over_id=None, density=None):
        """The point of the sweep with the given |vgs| (V), gm/ID (1/V) or current density (A/um).

        gm/ID is looked up on the branch that falls steadily up to vdd, as gm_over_id_range gives
        it. Below that branch the kit's models are not monotonic (a hump just above threshold, and
        a steeper slope again in the deepest part of weak inversion of the long nfets), so weak
        inversion is asked for by density or vgs.
        """
        given = [name for name, value in (("vgs", vgs), ("gm_over_id", gm_over_id), ("density", density))
                 if value is not None]
        if len(given) != 1:
            raise GmidError(f"give exactly one of vgs, gm_over_id and density, got {given or 'none'}")
        curve = self._curve(length, vsb)
        sweep = np.array(self.vgs)
        ratio = curve["gm"] / curve["id"]

        if gm_over_id is not None:
            target = self._number(gm_over_id, "gm/ID")
            start = _rising_from(-ratio)
            if not ratio[-1] <= target <= ratio[start]:
                raise GmidError(f"gm/ID {target:g} 1/V is beyond the table's range {ratio[-1]:.3f} to "
                                f"{ratio[start]:.3f} 1/V at L = {length} um, vsb = {vsb} V, {self.corner}")
            vgs = float(np.interp(target, ratio[start:][::-1], sweep[start:][::-1]))
        elif density is not None:
            target = self._number(density, "current density")
            current = curve["id"] / self.width
            start = _rising_from(current)
            if not (target > 0 and current[start] <= target <= current[-1]):
                raise GmidError(f"current density {target:g} A/um is beyond the table's range {current[start]:.3g} "
                                f"to {current[-1]:.3g} A/um at L = {length} um, vsb = {vsb} V, {self.corner}")
            vgs = float(np.interp(math.log(target), np.log(current[start:]), sweep[start:]))
        else:
            vgs = self._number(vgs, "vgs")
            if not sweep[0] <= vgs <= sweep[-1] + 1e-9:
                raise GmidError(f"vgs {vgs:g} V is beyond the sweep, {sweep[0]:g} to {sweep[-1]:g} V")

        # Current is interpolated in its logarithm, which is close to linear in weak inversion.
        return Point(
            vgs=vgs,
            density=float(np.exp(np.interp(vgs, sweep, np.log(curve["id"])))) / self.width,
            gm_over_id=float(np.interp(vgs, sweep, ratio)),
            gds_over_id=float(np.interp(vgs, sweep, curve["gds"] / curve["id"])),
            vth=float(np.interp(vgs, sweep, curve["vth"])),
            cgg=float(np.interp(vgs, sweep, curve["cgg"])) / self.width,
        )

    def gm_over_id_range(self, length, vsb):
        """Least and greatest gm/ID in 1/V that at() can look up."""
        curve = self._curve(length, vsb)
        ratio = curve["gm"] / curve["id"]
        return float(ratio[-1]), float(ratio[_rising_from(-ratio)])

    def vth(self, length, vsb):
        """Threshold in V where it equals |vgs|, since the model's vth moves a few mV along the sweep."""
        curve = self._curve(length, vsb)
        sweep = np.array(self.vgs)
        overdrive = sweep - curve["vth"]
        above = np.nonzero(overdrive >= 0)[0]
        if not len(above) or above[0] == 0:
            raise GmidError(f"the {self.kind}fet's threshold at L = {length} um, vsb = {vsb} V is not within the sweep")
        index = int(above[0])
        share = -overdrive[index - 1] / (overdrive[index] - overdrive[index - 1])
        return float(sweep[index - 1] + share * (sweep[index] - sweep[index - 1]))


def tables(corner, kind, kit="sky130A", pdk_root=None, cache=CACHE, run=_run):
    """gm/ID tables of one device at one specification corner (spec.Corner: name, process, temp, vdd).
    One run gives both devices, so the second kind comes from the cache."""
    if kind not in KINDS:
        raise GmidError(f"device kind {kind!r} unknown, use one of {', '.join(KINDS)}")
    request = Request(process=corner.process, temp=float(corner.temp), vdd=float(corner.vdd))
    table = simulate(request, kit=kit, pdk_root=pdk_root, cache=cache, run=run)
    return Tables(kind=kind, corner=corner.name, temp=request.temp, width=request.width, lengths=request.lengths,
                  body=request.body, vgs=tuple(table["vgs"]), table=tuple(tuple(row) for row in table[kind]))
