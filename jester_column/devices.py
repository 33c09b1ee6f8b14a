import math
import numbers
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path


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

    values = {}
    sources = [root / LIBRARY, form_path]
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw", "sw_mm_cmim"):
        path, number, value = _lookup(name, includes, section, root / LIBRARY)
        values[name] = _corner_value(value, switches, f"{path}:{number}: parameter {name}")
        if path not in sources:
            sources.append(path)

    return Mim(
        corner=corner,
        section=section,
        density=values["sw_cap_mim_ca"],
        edge_growth=values["sw_cap_mim_dw"] * scale,
        perimeter=0.0,
        mismatch=mismatch_scale * draw_sigma * values["sw_mm_cmim"],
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
