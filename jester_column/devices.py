import math
import numbers
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class DeviceError(Exception):
    pass


# LIBRARY LAYOUT
LIBRARY = "sky130.lib.spice"
MIM_CELL = "sky130_fd_pr__cap_mim_m3_1"

# The combined library has no ss or ff section with cap high or cap low. Cap high
# only comes with hh and lh, cap low with ll and hl, and every FET corner section
# (tt ss ff sf fs) includes parameters_cap_nom. The MIM data is therefore taken
# from the FET-typical sections that carry each cap corner.
CAP_SECTIONS = {"nom": "tt", "high": "hh", "low": "ll"}

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"


# KIT LOCATION
def kit_root(kit="sky130A", pdk_root=None):
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise DeviceError("PDK_ROOT is not set and no pdk_root was given")
    root = Path(pdk_root) / kit / "libs.tech" / "combined"
    if not (root / LIBRARY).is_file():
        raise DeviceError(f"kit {kit!r} not found: no {LIBRARY} in {root}")
    return root


# SPICE READER
def _statements(path):
    """Logical lines of a SPICE file as (line number, text), comments removed."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DeviceError(f"cannot read {path}: {error}") from None

    statements = []
    for number, line in enumerate(lines, start=1):
        line = line.split(";", 1)[0].split(" $ ", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise DeviceError(f"{path}:{number}: continuation line with nothing to continue")
            start, text = statements[-1]
            statements[-1] = (start, text + " " + stripped[1:].strip())
        else:
            statements.append((number, stripped))
    return statements


def _assignments(text):
    """Split 'name = value name = value' into pairs, keeping spaces inside values."""
    marks = list(re.finditer(r"(?:^|\s)([A-Za-z_]\w*)\s*=(?!=)", text))
    pairs = []
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        pairs.append((mark.group(1).lower(), text[mark.end():end].strip()))
    return pairs


def _global_parameters(path):
    """Top-level .param definitions of one file: name -> list of (line, value)."""
    found = {}
    depth = 0
    for number, text in _statements(path):
        keyword = text.split(None, 1)[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword == ".param" and depth == 0:
            for name, value in _assignments(text[len(".param"):]):
                found.setdefault(name, []).append((number, value))
    return found


def _sections(path):
    """The .lib sections of the model library: name -> (params, include paths)."""
    sections = {}
    current = None
    for number, text in _statements(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            current = words[1].lower()
            sections[current] = ({}, [])
        elif keyword == ".lib":
            raise DeviceError(f"{path}:{number}: nested .lib calls are not followed")
        elif keyword == ".endl":
            current = None
        elif current is None:
            continue
        elif keyword == ".param":
            for name, value in _assignments(text[len(".param"):]):
                sections[current][0][name] = value
        elif keyword == ".include":
            target = text.split(None, 1)[1].strip().strip("\"'")
            sections[current][1].append(path.parent / target)
    return sections


def _number(value, where):
    if not re.fullmatch(NUMBER, value):
        raise DeviceError(f"{where}: {value!r} is not a number")
    return float(value)


# CORNER VALUES
def _corner_value(value, switches, where):
    """Value of a corner parameter with the process Monte Carlo term switched off.

    Accepted forms are a plain number and {base+corner_factor*delta}, either
    optionally followed by + process_mc_factor*MC_PR_SWITCH*(anything).
    """
    text = re.sub(r"\s+", "", value)
    monte_carlo = re.fullmatch(r"(.*?)\+process_mc_factor\*mc_pr_switch\*.+", text, re.IGNORECASE)
    if monte_carlo:
        if switches["mc_pr_switch"] != 0:
            raise DeviceError(f"{where}: process Monte Carlo is switched on in this section")
        text = monte_carlo.group(1)

    plain = re.fullmatch(rf"\{{?({NUMBER})\}}?", text)
    if plain:
        return float(plain.group(1))
    corner = re.fullmatch(rf"\{{({NUMBER})\+corner_factor\*({NUMBER})\}}", text, re.IGNORECASE)
    if corner:
        return float(corner.group(1)) + switches["corner_factor"] * float(corner.group(2))
    raise DeviceError(f"{where}: {value!r} is not a number or a recognised corner expression")


def _section(root, name):
    library = root / LIBRARY
    sections = _sections(library)
    if name not in sections:
        raise DeviceError(f"{library}: no section {name!r}")
    params, includes = sections[name]

    switches = {}
    for switch in ("corner_factor", "mc_pr_switch", "mc_mm_switch", "mismatch_factor"):
        if switch not in params:
            raise DeviceError(f"{library}: section {name!r} does not set {switch}")
        switches[switch] = _number(params[switch], f"{library}: section {name!r}, {switch}")

    for include in includes:
        if not include.is_file():
            raise DeviceError(f"{library}: section {name!r} includes {include}, which does not exist")
    return switches, includes


def _lookup(name, includes, section, library):
    """The single top-level definition of a parameter among a section's includes."""
    hits = []
    for path in includes:
        if name not in path.read_text().lower():
            continue
        for number, value in _global_parameters(path).get(name, []):
            hits.append((path, number, value))

    if not hits:
        searched = " ".join(path.name for path in includes)
        raise DeviceError(
            f"parameter {name} not defined in the files of section {section!r} of {library} ({searched})"
        )
    if len(hits) > 1:
        places = ", ".join(f"{path}:{number}" for path, number, _ in hits)
        raise DeviceError(f"parameter {name} defined more than once in section {section!r}: {places}")
    return hits[0]


# MIM MODEL FORM
def _parameters(names, includes, section, root, switches, sources):
    """Each named parameter at the section's corner; the files they came from join sources."""
    values = {}
    for name in names:
        path, number, value = _lookup(name, includes, section, root / LIBRARY)
        values[name] = _corner_value(value, switches, f"{path}:{number}: parameter {name}")
        if path not in sources:
            sources.append(path)
    return values


def _mim_form(includes, section):
    """Scale of the edge growth and sigma of the mismatch draw in the MIM subcircuit.

    The subcircuit must have exactly the area-only form below. Any other form
    (a perimeter term, a second element, other pins) raises DeviceError rather
    than being approximated.
    """
    bodies = []
    for path in includes:
        if MIM_CELL not in path.read_text().lower():
            continue
        body = None
        for number, text in _statements(path):
            words = text.lower().split()
            if words[0] == ".subckt" and len(words) > 1 and words[1] == MIM_CELL:
                body = [text]
                start = number
            elif body is not None:
                body.append(text)
                if words[0] == ".ends":
                    bodies.append((path, start, body))
                    body = None

    if len(bodies) != 1:
        raise DeviceError(f"{MIM_CELL} defined {len(bodies)} times in section {section!r}, expected once")
    path, start, body = bodies[0]
    where = f"{path}:{start}: {MIM_CELL}"

    header = body[0].lower().split()
    if header[2:4] != ["c0", "c1"]:
        raise DeviceError(f"{where}: pins {header[2:4]} are not c0 c1")
    statements = [re.sub(r"\s+", "", text).lower() for text in body[1:-1]]
    if len(statements) != 2:
        raise DeviceError(f"{where}: expected one .param statement and one capacitor, found {body[1:-1]}")

    parameters = re.fullmatch(
        rf"\.paramwc={{w\+sw_cap_mim_dw\*(?P<scale>{NUMBER})}}"
        r"lc={l\+sw_cap_mim_dw\*(?P=scale)}"
        r"carea={sw_cap_mim_ca\*wc\*lc\*\(1\+mismatch_factor\*mc_mm_switch\*"
        rf"agauss\(0,(?P<alpha>{NUMBER}),(?P<n>{NUMBER})\)\*sw_mm_cmim/sqrt\(wc\*lc\*mult\)\)}}",
        statements[0],
    )
    if not parameters:
        raise DeviceError(f"{where}: unrecognised parameter form {body[1]!r}")
    element = re.fullmatch(r"c\S*\s+c0\s+c1\s+(?:c\s*=\s*)?\{\s*carea\s*\}", body[2].lower())
    if not element:
        raise DeviceError(f"{where}: unrecognised capacitor line {body[2]!r}")

    # AGAUSS(mu, alpha, n) draws with standard deviation alpha/n.
    sigma = float(parameters.group("alpha")) / float(parameters.group("n"))
    return path, float(parameters.group("scale")), sigma


# MIM CAPACITOR
@dataclass(frozen=True)
class Mim:
    corner: str
    section: str             # model library section the data came from
    density: float           # F/um^2
    edge_growth: float       # um added to w and to l
    perimeter: float         # F/um
    mismatch: float          # um, relative sigma = mismatch / sqrt(wc * lc)
    sources: tuple

    def _effective(self, w, l, mult):
        for name, size in (("w", w), ("l", l)):
            if not (isinstance(size, numbers.Real) and math.isfinite(size) and size > 0):
                raise ValueError(f"MIM {name} must be a positive number of um, got {size!r}")
        if isinstance(mult, bool) or not isinstance(mult, numbers.Integral) or mult < 1:
            raise ValueError(f"MIM mult must be a whole number of units, got {mult!r}")
        return w + self.edge_growth, l + self.edge_growth

    def capacitance(self, w, l, mult=1):
        """Capacitance in F of mult parallel w x l um units.

        The kit subcircuit ignores its own mult parameter for the capacitance
        and uses it only in the mismatch term, so a netlist must give m=mult
        as well to get this value.
        """
        width, length = self._effective(w, l, mult)
        unit = self.density * width * length + self.perimeter * 2 * (width + length)
        return mult * unit

    def sigma(self, w, l, mult=1):
        """Relative standard deviation of the mismatch of mult parallel units."""
        width, length = self._effective(w, l, mult)
        return self.mismatch / math.sqrt(width * length * mult)

    def series_pair(self, w, l):
        """Capacitance in F of two w x l um units in series."""
        return self.capacitance(w, l) / 2


def mim(kit="sky130A", corner="nom", pdk_root=None):
    if corner not in CAP_SECTIONS:
        raise DeviceError(f"MIM corner {corner!r} unknown, use one of {', '.join(CAP_SECTIONS)}")
    root = kit_root(kit, pdk_root)
    section = CAP_SECTIONS[corner]

    switches, includes = _section(root, section)
    mismatch_switches, _ = _section(root, section + "_mm")
    mismatch_scale = mismatch_switches["mc_mm_switch"] * mismatch_switches["mismatch_factor"]
    form_path, scale, draw_sigma = _mim_form(includes, section)

    sources = [root / LIBRARY, form_path]
    values = _parameters(("sw_cap_mim_ca", "sw_cap_mim_dw", "sw_mm_cmim"), includes, section, root, switches, sources)

    return Mim(
        corner=corner,
        section=section,
        density=values["sw_cap_mim_ca"],
        edge_growth=values["sw_cap_mim_dw"] * scale,
        perimeter=0.0,
        mismatch=mismatch_scale * draw_sigma * values["sw_mm_cmim"],
        sources=tuple(sources),
    )


# XHIGH POLY RESISTOR
XHIGH_CELL = "sky130_fd_pr__res_xhigh_po"
XHIGH_SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
XHIGH_SUBSTRATE_CAP = "sky130_fd_pr__model__parasitic__cap_p2ps"
POLY_CAP_SCALE = "sw_fox_poly_cap"

# Resistor corners, like the cap corners, only come with the hh and ll sections; every FET
# corner section includes parameters_res_nom.
RES_SECTIONS = {"nom": "tt", "high": "hh", "low": "ll"}


def _nested(includes, root):
    """The includes of a section and every file under root that they include in turn.

    The corner files also include the kit's FET models from outside the combined library, which
    hold no resistor data and are not followed.
    """
    found = []
    pending = list(includes)
    while pending:
        path = pending.pop(0)
        if path in found:
            continue
        found.append(path)
        for _, text in _statements(path):
            if text.split(None, 1)[0].lower() == ".include":
                target = path.parent / text.split(None, 1)[1].strip().strip("\"'")
                if not target.resolve().is_relative_to(root.resolve()):
                    continue
                if not target.is_file():
                    raise DeviceError(f"{path}: includes {target}, which does not exist")
                pending.append(target)
    return found


def model_files(root, process):
    """The library and every model file a deck that calls its process section reads, for a cache key.
    The corner files include FET models from outside the combined library, so includes are followed
    from the file system's root."""
    library = root / LIBRARY
    _, includes = _section(root, process)
    return library, [library, *_nested(includes, Path(library.anchor))]


def _subcircuit(includes, cell, section):
    """The statements of the one definition of a subcircuit among the files."""
    bodies = []
    for path in includes:
        if cell not in path.read_text().lower():
            continue
        body = None
        for number, text in _statements(path):
            words = text.lower().split()
            if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
                body, start = [text], number
            elif body is not None:
                body.append(text)
                if words[0] == ".ends":
                    bodies.append((path, start, body))
                    body = None
    if len(bodies) != 1:
        raise DeviceError(f"{cell} defined {len(bodies)} times in section {section!r}, expected once")
    return bodies[0]


def _xhigh_widths(includes, section):
    """Drawn width of each fixed-width wrapper of the resistor, by subcircuit name."""
    widths = {}
    pattern = re.compile(rf"{XHIGH_CELL}_(\d+p\d+)")
    names = set()
    for path in includes:
        names.update(pattern.findall(path.read_text().lower()))
    for suffix in sorted(names):
        name = f"{XHIGH_CELL}_{suffix}"
        path, start, body = _subcircuit(includes, name, section)
        lines = [re.sub(r"\s+", " ", text.lower()) for text in body]
        instance = re.fullmatch(rf"x\S* r0 r1 sub {XHIGH_CELL} l\s*=\s*l w\s*=\s*({NUMBER}) mult\s*=\s*mult",
                                lines[1]) if len(lines) == 3 else None
        if not lines[0].startswith(f".subckt {name} r0 r1 sub") or instance is None:
            raise DeviceError(f"{path}:{start}: {name} is not a plain fixed-width wrapper: {body}")
        widths[name] = float(instance.group(1))
    if not widths:
        raise DeviceError(f"no fixed-width {XHIGH_CELL} wrappers in section {section!r}")
    return widths


def _substrate_cap_form(includes, section):
    """Capacitance per um^2 of poly over field oxide, in F, before the corner's scale."""
    path, start, body = _subcircuit(includes, XHIGH_SUBSTRATE_CAP, section)
    where = f"{path}:{start}: {XHIGH_SUBSTRATE_CAP}"
    density = None
    elements = []
    for text in body[1:-1]:
        words = text.split()
        if words[0].lower() == ".param":
            for name, value in _assignments(text[len(".param"):]):
                if name == "crpf_precision":
                    density = _number(value, f"{where}: crpf_precision")
        elif not words[0].startswith("+"):
            elements.append(re.sub(r"\s+", "", text).lower())
    expected = f"c0r0subc={{l*w*crpf_precision*1e-12*{POLY_CAP_SCALE}}}"
    if density is None or elements != [expected]:
        raise DeviceError(f"{where}: not the form c0 r0 sub c = {{l*w*crpf_precision*1e-12*{POLY_CAP_SCALE}}}")
    return path, density * 1e-12


def _xhigh_form(includes, section):
    """Terms of the resistor subcircuit, which must have exactly the form below."""
    path, start, body = _subcircuit(includes, XHIGH_CELL, section)
    where = f"{path}:{start}: {XHIGH_CELL}"
    if body[0].lower().split()[2:5] != ["r0", "r1", "sub"]:
        raise DeviceError(f"{where}: pins are not r0 r1 sub")

    params, elements, models = {}, {}, {}
    for text in body[1:-1]:
        keyword = text.split(None, 1)[0].lower()
        if keyword == ".param":
            for name, value in _assignments(text[len(".param"):]):
                params[name] = re.sub(r"\s+", "", value).lower()
        elif keyword == ".model":
            words = text.split(None, 3)
            models[words[1].lower()] = {name: re.sub(r"\s+", "", value).lower()
                                        for name, value in _assignments(words[3] if len(words) > 3 else "")}
        else:
            words = text.split(None, 4)
            elements[words[0].lower()] = [word.lower() for word in words[1:4]] + [re.sub(r"\s+", "", " ".join(words[4:])).lower()]

    def match(name, pattern, table=params):
        if name not in table:
            raise DeviceError(f"{where}: no {name}")
        found = re.fullmatch(pattern, table[name])
        if not found:
            raise DeviceError(f"{where}: unrecognised {name} {table[name]!r}")
        return [float(group) for group in found.groups()]

    number = f"({NUMBER})"
    terms = {}
    terms["length_offset"], = match("leff", rf"\{{l-{number}\}}")
    terms["width_offset"], = match("weff", rf"\{{w-{number}\+2\*sw_polycd\}}")
    head, crowding, crowding_width, head_offset = match(
        "rhead0", rf"\{{{number}/\(weff-{number}\*max\({number}-w,0\)\+{number}\)\}}")
    body_crowding = match("rbody0", rf"\{{{XHIGH_SHEET}\*leff/\(weff-{number}\*max\({number}-w,0\)\)\}}")
    if body_crowding != [crowding, crowding_width]:
        raise DeviceError(f"{where}: body and head take different current-crowding terms")
    terms.update(head=head, crowding=crowding, crowding_width=crowding_width, head_offset=head_offset)

    alpha, count = match("rhead", r"\{rhead0\*sw_poly_head_res\*\(1\+sw_mm_sky130_fd_pr__res_generic_po_head\*"
                         rf"mismatch_factor\*mc_mm_switch\*agauss\(0,{number},{number}\)/sqrt\(w\*mult\)\)\}}")
    terms["head_draw"] = alpha / count
    alpha, count = match("rbody", r"\{rbody0\*\(1\+sw_mm_sky130_fd_pr__res_xhigh_po\*mismatch_factor\*"
                         rf"mc_mm_switch\*agauss\(0,{number},{number}\)/sqrt\(w\*l\*mult\)\)\}}")
    terms["body_draw"] = alpha / count
    terms["substrate"] = tuple(match(f"sub{index}", number)[0] for index in range(1, 6))

    # Both heads take the one rhead of the instance, so their mismatch is a single draw.
    expected = {"rend1": ["r0", "t1", "reshead", "r={rhead}"], "rend2": ["t2", "r1", "reshead", "r={rhead}"]}
    for name, element in expected.items():
        if elements.get(name) != element:
            raise DeviceError(f"{where}: unrecognised head {name} {elements.get(name)!r}")
    shares, added = [], set()
    for name, element in elements.items():
        parasitic = name.startswith("x") and element[1] == "sub" and "parasitic__cap" in element[2]
        if name not in ("rend1", "rend2", "rbody") and not parasitic:
            raise DeviceError(f"{where}: unrecognised element {name} {' '.join(element)}")
        if parasitic:
            found = re.fullmatch(rf"w=\{{weff\}}l=\{{l\+{number}\}}m={number}", element[3])
            if element[2] != XHIGH_SUBSTRATE_CAP or element[0] not in ("r0", "r1") or not found:
                raise DeviceError(f"{where}: unrecognised substrate capacitance {name} {' '.join(element)}")
            added.add(float(found.group(1)))
            shares.append(float(found.group(2)))
    if sorted(element[0] for element in elements.values() if element[2] == XHIGH_SUBSTRATE_CAP) != ["r0", "r1"]:
        raise DeviceError(f"{where}: no substrate capacitance at each end")
    if len(added) != 1:
        raise DeviceError(f"{where}: the two substrate capacitances take different lengths")
    terms["cap_length_add"], terms["cap_share"] = added.pop(), sum(shares)
    body_element = elements.get("rbody")
    if not body_element or body_element[:3] != ["t1", "t2", "resbody"]:
        raise DeviceError(f"{where}: unrecognised body element {body_element!r}")
    substrate = re.search(r"\*\(sub1\+sub2\*tanh\(sub3\*\(min\(v\(sub,(r[01])\)\+v\(sub,(r[01])\),sub4\)\+sub5\)\)\)"
                          r"/\(sub1\+sub2\*tanh\(sub3\*sub5\)\)\}$", body_element[3])
    if not body_element[3].startswith("r={rbody*(1-bp2+bp2*sqrt(1+(bq2*abs(v(t1,t2))*efac)**2))") or not substrate:
        raise DeviceError(f"{where}: unrecognised body resistance {body_element[3]!r}")
    terms["substrate_terminals"] = substrate.groups()

    for name in ("resbody", "reshead"):
        if name not in models:
            raise DeviceError(f"{where}: no .model {name}")
    terms["body_tc1"] = match("tc1", rf"\{{{number}-{number}\*{XHIGH_SHEET}\}}", models["resbody"])
    terms["body_tc2"], = match("tc2", number, models["resbody"])
    terms["head_tc1"], = match("tc1", number, models["reshead"])
    terms["head_tc2"], = match("tc2", number, models["reshead"])
    body_tnom, = match("tnom", number, models["resbody"])
    head_tnom, = match("tnom", number, models["reshead"])
    if body_tnom != head_tnom:
        raise DeviceError(f"{where}: body and head have different tnom")
    terms["tnom"] = body_tnom
    return path, terms


@dataclass(frozen=True)
class XhighPoly:
    corner: str
    section: str
    sheet: float             # ohm/sq of the body
    head_scale: float        # sw_poly_head_res
    polycd: float            # um added to each side of the width
    length_offset: float     # um taken from l
    width_offset: float      # um taken from w
    head: float              # ohm um, one head is head / (effective width + head_offset)
    head_offset: float       # um
    crowding: float          # effective width loses crowding * (crowding_width - w) below crowding_width
    crowding_width: float    # um
    body_mismatch: float     # um, relative sigma of the body = body_mismatch / sqrt(w l)
    head_mismatch: float     # um^0.5, relative sigma of both heads = head_mismatch / sqrt(w)
    body_tc1: float          # 1/K
    body_tc2: float          # 1/K^2
    head_tc1: float
    head_tc2: float
    tnom: float              # C
    substrate: tuple         # sub1 .. sub5 of the substrate voltage coefficient
    substrate_terminals: tuple  # the terminals whose v(sub, terminal) the coefficient adds
    cap_density: float       # F/um^2 of poly over field oxide at this corner
    cap_length_add: float    # um the substrate capacitance counts past l
    cap_share: float         # of the capacitance, both ends together
    widths: tuple            # (subcircuit, drawn width in um) of each fixed-width wrapper
    sources: tuple

    def _size(self, w, l):
        for name, size in (("w", w), ("l", l)):
            if not (isinstance(size, numbers.Real) and math.isfinite(size) and size > 0):
                raise ValueError(f"xhigh_po {name} must be a positive number of um, got {size!r}")
        if l <= self.length_offset:
            raise ValueError(f"xhigh_po l = {l} um leaves no body past the model's {self.length_offset} um")

    def effective_width(self, w):
        return w - self.width_offset + 2 * self.polycd - self.crowding * max(self.crowding_width - w, 0)

    def body(self, w, l, temp=None):
        """Body resistance in ohm at temp (C, default tnom), with no voltage across it."""
        self._size(w, l)
        dt = 0.0 if temp is None else temp - self.tnom
        return self.sheet * (l - self.length_offset) / self.effective_width(w) * (
            1 + self.body_tc1 * dt + self.body_tc2 * dt * dt)

    def heads(self, w, temp=None):
        """Resistance in ohm of both heads together."""
        self._size(w, 1)
        dt = 0.0 if temp is None else temp - self.tnom
        one = self.head / (self.effective_width(w) + self.head_offset) * self.head_scale
        return 2 * one * (1 + self.head_tc1 * dt + self.head_tc2 * dt * dt)

    def substrate_factor(self, terminals):
        """Factor on the body for the voltages {terminal: V - V(sub)} of r0 and r1, numbers or arrays."""
        sub1, sub2, sub3, sub4, sub5 = self.substrate
        volts = sum(-np.asarray(terminals[name], dtype=float) for name in self.substrate_terminals)
        factor = (sub1 + sub2 * np.tanh(sub3 * (np.minimum(volts, sub4) + sub5))) / (sub1 + sub2 * np.tanh(sub3 * sub5))
        return float(factor) if factor.ndim == 0 else factor

    def resistance(self, w, l, temp=None, terminals=None):
        """Resistance of one leg in ohm; terminals as for substrate_factor, default all at V(sub)."""
        factor = 1.0 if terminals is None else self.substrate_factor(terminals)
        return self.body(w, l, temp) * factor + self.heads(w, temp)

    def substrate_capacitance(self, w, l):
        """Capacitance of one leg to the substrate in F, both ends together, as the model holds it."""
        self._size(w, l)
        width = w - self.width_offset + 2 * self.polycd
        return self.cap_share * width * (l + self.cap_length_add) * self.cap_density

    def sigma(self, w, l):
        """Relative standard deviation of one leg's resistance from body and head mismatch."""
        body, heads = self.body(w, l), self.heads(w)
        body_sigma = self.body_mismatch / math.sqrt(w * l)
        head_sigma = self.head_mismatch / math.sqrt(w)
        return math.hypot(body * body_sigma, heads * head_sigma) / (body + heads)

    def width(self, name):
        for cell, value in self.widths:
            if cell == name:
                return value
        raise DeviceError(f"no fixed-width wrapper {name!r}; the kit draws {', '.join(c for c, _ in self.widths)}")

    def cell(self, w):
        for name, value in self.widths:
            if value == w:
                return name
        raise DeviceError(f"no fixed-width wrapper of {XHIGH_CELL} is {w} um wide")


def xhigh_poly(kit="sky130A", corner="nom", pdk_root=None):
    if corner not in RES_SECTIONS:
        raise DeviceError(f"resistor corner {corner!r} unknown, use one of {', '.join(RES_SECTIONS)}")
    root = kit_root(kit, pdk_root)
    section = RES_SECTIONS[corner]

    switches, includes = _section(root, section)
    mismatch_switches, _ = _section(root, section + "_mm")
    mismatch_scale = mismatch_switches["mc_mm_switch"] * mismatch_switches["mismatch_factor"]
    files = _nested(includes, root)
    form_path, terms = _xhigh_form(files, section)
    cap_path, density = _substrate_cap_form(files, section)
    widths = _xhigh_widths(files, section)

    sources = [root / LIBRARY, form_path, cap_path]
    values = _parameters((XHIGH_SHEET, "sw_poly_head_res", "sw_polycd", "sw_mm_sky130_fd_pr__res_xhigh_po",
                          "sw_mm_sky130_fd_pr__res_generic_po_head", POLY_CAP_SCALE),
                         includes, section, root, switches, sources)
    for path in files:
        if XHIGH_CELL + "_" in path.read_text().lower() and path not in sources:
            sources.append(path)

    sheet = values[XHIGH_SHEET]
    base, slope = terms["body_tc1"]
    return XhighPoly(
        corner=corner,
        section=section,
        sheet=sheet,
        head_scale=values["sw_poly_head_res"],
        polycd=values["sw_polycd"],
        length_offset=terms["length_offset"],
        width_offset=terms["width_offset"],
        head=terms["head"],
        head_offset=terms["head_offset"],
        crowding=terms["crowding"],
        crowding_width=terms["crowding_width"],
        body_mismatch=mismatch_scale * terms["body_draw"] * values["sw_mm_sky130_fd_pr__res_xhigh_po"],
        head_mismatch=mismatch_scale * terms["head_draw"] * values["sw_mm_sky130_fd_pr__res_generic_po_head"],
        body_tc1=base - slope * sheet,
        body_tc2=terms["body_tc2"],
        head_tc1=terms["head_tc1"],
        head_tc2=terms["head_tc2"],
        tnom=terms["tnom"],
        substrate=terms["substrate"],
        substrate_terminals=terms["substrate_terminals"],
        cap_density=density * values[POLY_CAP_SCALE],
        cap_length_add=terms["cap_length_add"],
        cap_share=terms["cap_share"],
        widths=tuple(sorted(widths.items(), key=lambda item: item[1])),
        sources=tuple(sources),
    )


# SUMMARY
def main():
    try:
        corners = [mim(corner=corner) for corner in CAP_SECTIONS]
    except DeviceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{MIM_CELL} in {corners[0].sources[0].parent}")
    print(f"{'corner':8}{'section':9}{'fF/um2':>8}{'dw um':>8}{'mm %um':>8}{'1x1 fF':>9}{'1x1 sig %':>11}")
    for device in corners:
        print(
            f"{device.corner:8}{device.section:9}{device.density * 1e15:8.3f}{device.edge_growth:8.3f}"
            f"{device.mismatch * 100:8.3f}{device.capacitance(1, 1) * 1e15:9.3f}{device.sigma(1, 1) * 100:11.3f}"
        )
    for device in corners:
        files = " ".join(str(path.relative_to(device.sources[0].parent)) for path in device.sources)
        print(f"{device.corner:8}{files}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
