import math
import numbers
import os
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np


class ParasiticsError(Exception):
    pass


# SCOPE
SCOPE = ("metal2", "metal3", "metal4", "metal5")  # conductors, named as the generators paint them
MIM_LAYER = "mimcap"
SUBSTRATE = "substrate"
MIM_BORDER = 0.14  # um of met3 round a MIM plate (capm.3)

# Magic spreads an edge's fringe field over a halo as (2/pi) atan(m d), with m this constant
# times the area capacitance of the pair in aF/um^2. It is a constant of the extractor
# (FRINGE_MULT in extract/ExtTech.c), not of the process, so the tech file does not hold it.
FRINGE_SPREAD = 0.02  # 1/um per aF/um^2

NM = 1000  # grid units per um


# TECH FILE
def tech_path(kit="sky130A", pdk_root=None):
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise ParasiticsError("PDK_ROOT is not set and no pdk_root was given")
    path = Path(pdk_root) / kit / "libs.tech" / "magic" / f"{kit}.tech"
    if not path.is_file():
        raise ParasiticsError(f"kit {kit!r}: no Magic tech file {path}")
    return path


def _sections(path):
    """Top-level sections of a Magic tech file: name -> list of (line number, words)."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ParasiticsError(f"cannot read {path}: {error}") from None

    sections = {}
    current = None
    for number, line in enumerate(lines, start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if current is None:
            current = sections.setdefault(words[0], [])
        elif words == ["end"]:
            current = None
        else:
            current.append((number, words))
    return sections


def _section(sections, name, path):
    if name not in sections:
        raise ParasiticsError(f"{path}: no {name} section")
    return sections[name]


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ParasiticsError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ParasiticsError(f"{where}: {text!r} is not a finite number")
    return value


def _type_names(types, contacts):
    """Plane of every type name, and the names that belong to contact types."""
    planes = {}
    groups = {}
    for _, words in types:
        if len(words) != 2:
            continue
        plane = words[0].lstrip("-")
        names = tuple(words[1].split(","))
        for name in names:
            planes[name] = plane
            groups[name] = names
    contact_names = set()
    for _, words in contacts:
        if words[0] in groups:
            contact_names.update(groups[words[0]])
    return planes, groups, frozenset(contact_names)


def _default_style(lines, path):
    """Lines of the first extraction style under its default (first) variant."""
    chosen = []
    style = None
    active = False
    for number, words in lines:
        keyword = words[0]
        if keyword == "style":
            if style is not None:
                break
            if len(words) < 2:
                raise ParasiticsError(f"{path}:{number}: style without a name")
            style = words[1]
            variants = "".join(words[3:]).split(",") if len(words) > 3 and words[2] == "variants" else [""]
            default = variants[0]
            active = True
        elif style is None:
            continue
        elif keyword == "variants":
            listed = "".join(words[1:]).split(",")
            active = "*" in listed or default in listed
        elif active:
            chosen.append((number, words))
    if style is None:
        raise ParasiticsError(f"{path}: the extract section has no style")
    return chosen


@dataclass(frozen=True)
class Coefficients:
    source: Path
    layers: tuple     # conductor names, bottom to top
    planes: dict      # conductor name -> plane
    area: dict        # name -> aF/um^2 to substrate
    perimeter: dict   # name -> aF/um to substrate
    sidewall: dict    # name -> (aF/um at 1 um spacing, offset um)
    overlap: dict     # (upper, lower) -> aF/um^2
    fringe: dict      # (edge layer, other layer) -> aF/um
    halo: float       # um, reach of sidewall and fringe
    names: dict       # any accepted layer name -> conductor name, "mim" or "contact"

    def spread(self, upper, lower=None):
        """Fringe spread m in 1/um, of a pair of layers or of a layer to substrate."""
        value = self.area[upper] if lower is None else self.overlap[_ordered(self, upper, lower)]
        return value * FRINGE_SPREAD

    def role(self, layer):
        if layer not in self.names:
            raise ParasiticsError(
                f"layer {layer!r} is outside the estimator's scope ({', '.join(self.layers)}, "
                f"{MIM_LAYER} and contacts)"
            )
        return self.names[layer]


def _ordered(coefficients, first, second):
    order = coefficients.layers
    return (first, second) if order.index(first) > order.index(second) else (second, first)


def coefficients(kit="sky130A", pdk_root=None, path=None):
    """Magic's capacitance coefficients for the conductors in SCOPE, read from the kit's tech file."""
    path = Path(path) if path is not None else tech_path(kit, pdk_root)
    if not path.is_file():
        raise ParasiticsError(f"no Magic tech file {path}")
    sections = _sections(path)
    planes, groups, contact_names = _type_names(_section(sections, "types", path),
                                                _section(sections, "contact", path))
    lines = _default_style(_section(sections, "extract", path), path)

    for name in SCOPE + (MIM_LAYER,):
        if name not in planes:
            raise ParasiticsError(f"{path}: layer {name} is not a type of the types section")
    plane_of = {name: planes[name] for name in SCOPE}
    layer_of = {plane: name for name, plane in plane_of.items()}

    # EXTRACT RULES
    found = {}
    halo = None
    order = {}
    for number, words in lines:
        keyword = words[0]
        where = f"{path}:{number}"
        if keyword == "units" and words[1:] not in (["microns"], ["um"]):
            raise ParasiticsError(f"{where}: units {' '.join(words[1:])} are not microns")
        elif keyword == "sidehalo":
            halo = _number(words[1], where)
        elif keyword == "planeorder":
            order[words[1]] = _number(words[2], where)
        elif keyword in ("defaultareacap", "defaultperimeter") and len(words) >= 4:
            key = (keyword, layer_of.get(words[2]))
            found.setdefault(key, []).append((where, _number(words[-1], where)))
        elif keyword == "defaultsidewall" and len(words) in (4, 5):
            offset = _number(words[4], where) if len(words) == 5 else 0.0
            key = (keyword, layer_of.get(words[2]))
            found.setdefault(key, []).append((where, (_number(words[3], where), offset)))
        elif keyword in ("defaultoverlap", "defaultsideoverlap") and len(words) == 6:
            key = (keyword, layer_of.get(words[2]), layer_of.get(words[4]))
            found.setdefault(key, []).append((where, _number(words[5], where)))

    def one(key, what):
        entries = found.get(key, [])
        if not entries:
            raise ParasiticsError(f"{path}: extract section has no {what}")
        if len(entries) > 1:
            raise ParasiticsError(f"{path}: {what} given more than once ({', '.join(w for w, _ in entries)})")
        return entries[0][1]

    if halo is None or halo <= 0:
        raise ParasiticsError(f"{path}: extract section has no positive sidehalo")
    for name in SCOPE:
        if plane_of[name] not in order:
            raise ParasiticsError(f"{path}: extract section has no planeorder for {name}")
    layers = tuple(sorted(SCOPE, key=lambda name: order[plane_of[name]]))

    area = {name: one(("defaultareacap", name), f"defaultareacap for {name}") for name in layers}
    perimeter = {name: one(("defaultperimeter", name), f"defaultperimeter for {name}") for name in layers}
    sidewall = {name: one(("defaultsidewall", name), f"defaultsidewall for {name}") for name in layers}
    overlap = {}
    fringe = {}
    for low, lower in enumerate(layers):
        for upper in layers[low + 1:]:
            overlap[upper, lower] = one(("defaultoverlap", upper, lower),
                                        f"defaultoverlap of {upper} over {lower}")
            fringe[upper, lower] = one(("defaultsideoverlap", upper, lower),
                                       f"defaultsideoverlap from {upper} edges to {lower}")
            fringe[lower, upper] = one(("defaultsideoverlap", lower, upper),
                                       f"defaultsideoverlap from {lower} edges to {upper}")

    names = {}
    for name in layers:
        names.update(dict.fromkeys(groups[name], name))
    names.update(dict.fromkeys(groups[MIM_LAYER], "mim"))
    names.update(dict.fromkeys(contact_names, "contact"))
    return Coefficients(
        source=path, layers=layers, planes=plane_of, area=area, perimeter=perimeter, sidewall=sidewall,
        overlap=overlap, fringe=fringe, halo=halo, names=names,
    )


# RESULT
class Couplings(Mapping):
    """Capacitance in fF between pairs of nets; a pair may be given in either order."""

    def __init__(self, values):
        self._values = {}
        for (first, second), value in values.items():
            if value != 0:
                key = _pair(first, second)
                self._values[key] = self._values.get(key, 0.0) + value

    def __getitem__(self, pair):
        first, second = pair
        return self._values[_pair(first, second)]

    def __iter__(self):
        return iter(self._values)

    def __len__(self):
        return len(self._values)

    def total(self, net):
        return sum(value for pair, value in self._values.items() if net in pair)


def _pair(first, second):
    if first == second:
        raise KeyError(f"a capacitance needs two different nets, got {first!r} twice")
    return tuple(sorted((first, second)))


# DRAWING GRID
class _Grid:
    """Drawn conductors on the grid of every box edge, one net index a cell and layer."""

    def __init__(self, boxes, tech):
        self.tech = tech
        self.nets = []
        index = {}
        shapes = []
        for box in boxes:
            layer, net, corners = _checked(box)
            role = tech.role(layer)
            if role == "contact":
                continue
            if net not in index:
                index[net] = len(self.nets)
                self.nets.append(net)
            shapes.append((role, index[net], [round(value * NM) for value in corners]))
        if not shapes:
            raise ParasiticsError("no box on a conductor or MIM layer")

        self.xs = np.unique([s[2][i] for s in shapes for i in (0, 2)])
        self.ys = np.unique([s[2][i] for s in shapes for i in (1, 3)])
        shape = (len(self.xs) - 1, len(self.ys) - 1)
        self.cells = {role: np.full(shape, -1, dtype=np.int64) for role in tech.layers + ("mim",)}
        for role, net, (x0, y0, x1, y1) in shapes:
            i0, i1 = np.searchsorted(self.xs, (x0, x1))
            j0, j1 = np.searchsorted(self.ys, (y0, y1))
            window = self.cells[role][i0:i1, j0:j1]
            others = set(np.unique(window[(window >= 0) & (window != net)]).tolist())
            if others:
                name = MIM_LAYER if role == "mim" else role
                raise ParasiticsError(f"{name}: net {self.nets[net]} overlaps {self._names(others)}")
            window[...] = net
        for role in self.cells:
            self._check_abutment(role)

        self.width = np.diff(self.xs) / NM
        self.height = np.diff(self.ys) / NM

    def _names(self, indices):
        return ", ".join(sorted(self.nets[i] for i in indices))

    def _check_abutment(self, layer):
        cells = self.cells[layer]
        for near, far in ((cells[:-1, :], cells[1:, :]), (cells[:, :-1], cells[:, 1:])):
            touching = (near >= 0) & (far >= 0) & (near != far)
            if touching.any():
                pairs = sorted({(self.nets[a], self.nets[b]) for a, b in zip(near[touching], far[touching])})
                name = MIM_LAYER if layer == "mim" else layer
                raise ParasiticsError(f"{name}: nets {pairs[0][0]} and {pairs[0][1]} touch")


def _checked(box):
    if not isinstance(box, (tuple, list)) or len(box) != 6:
        raise ParasiticsError(f"a box is (layer, net, x0, y0, x1, y1) in um, got {box!r}")
    layer, net, *corners = box
    if not isinstance(net, str) or not net or net == SUBSTRATE:
        raise ParasiticsError(f"box {box!r}: net must be a name other than {SUBSTRATE!r}")
    for value in corners:
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ParasiticsError(f"box {box!r}: corners must be finite numbers of um")
    x0, y0, x1, y1 = corners
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    if round(x1 * NM) <= round(x0 * NM) or round(y1 * NM) <= round(y0 * NM):
        raise ParasiticsError(f"box {box!r} is empty")
    return layer, net, (x0, y0, x1, y1)


class _Tally:
    """Capacitance in aF between net indices, the substrate being the last index."""

    def __init__(self, count):
        self.substrate = count
        self.values = np.zeros((count + 1, count + 1))

    def add(self, first, second, value):
        keep = first != second
        np.add.at(self.values, (first[keep], second[keep]), value[keep])

    def to_substrate(self, net, value):
        np.add.at(self.values, (net, np.full_like(net, self.substrate)), value)

    def couplings(self, nets):
        names = list(nets) + [SUBSTRATE]
        total = self.values + self.values.T
        found = {}
        for a in range(len(names)):
            for b in range(a + 1, len(names)):
                if total[a, b] != 0:
                    found[names[a], names[b]] = total[a, b] / 1000
        return Couplings(found)


# AREA TERMS
def _area_terms(grid, tally):
    tech = grid.tech
    cell_area = grid.width[:, None] * grid.height[None, :]

    # Nearest layer below takes the area
    below_layer = np.full(cell_area.shape, -1)
    below_net = np.full(cell_area.shape, -1)
    for level, layer in enumerate(tech.layers):
        cells = grid.cells[layer]
        present = cells >= 0
        alone = present & (below_net < 0)
        tally.to_substrate(cells[alone], tech.area[layer] * cell_area[alone])
        for under, lower in enumerate(tech.layers[:level]):
            covered = present & (below_layer == under)
            tally.add(cells[covered], below_net[covered], tech.overlap[layer, lower] * cell_area[covered])
        below_layer[present] = level
        below_net[present] = cells[present]


# EDGE TERMS
def _orientations(grid):
    """Each outward direction turned to +x: (cells by layer, x edges, y edges)."""
    flip = {layer: cells[::-1, :] for layer, cells in grid.cells.items()}
    turn = {layer: cells.T for layer, cells in grid.cells.items()}
    turn_flip = {layer: cells.T[::-1, :] for layer, cells in grid.cells.items()}
    return (
        (grid.cells, grid.xs, grid.ys),
        (flip, -grid.xs[::-1], grid.ys),
        (turn, grid.ys, grid.xs),
        (turn_flip, -grid.ys[::-1], grid.xs),
    )


def _spread(m, distance):
    return 2 / math.pi * np.arctan(m * distance)


def _edge_terms(grid, tally):
    tech = grid.tech
    halo = round(tech.halo * NM)
    for cells, xs, ys in _orientations(grid):
        columns = cells[tech.layers[0]].shape[0]
        for level, layer in enumerate(tech.layers):
            own = cells[layer]
            open_side = np.ones(own.shape, dtype=bool)
            open_side[:-1, :] = own[1:, :] < 0
            rows, lanes = np.nonzero((own >= 0) & open_side)
            if not len(rows):
                continue
            net = own[rows, lanes]
            edge = xs[rows + 1]
            length = (ys[lanes + 1] - ys[lanes]) / NM
            substrate_spread = tech.spread(layer)

            # Perimeter to substrate
            tally.to_substrate(net, tech.perimeter[layer] * length)
            walking = np.ones(len(rows), dtype=bool)
            step = 1
            while walking.any():
                column = np.minimum(rows + step, columns - 1)
                near = xs[column] - edge
                walking &= (rows + step < columns) & (near < halo)
                far = np.minimum(xs[column + 1] - edge, halo)
                neighbour = own[column, lanes]

                # Same-layer neighbour ends the field
                # A neighbour on the edge's own net ends it too and takes its share of substrate, as in Magic.
                hit = walking & (neighbour >= 0)
                gap = near[hit] / NM
                strength, offset = tech.sidewall[layer]
                tally.add(net[hit], neighbour[hit], strength / 2 * length[hit] / (gap + offset))
                tally.to_substrate(net[hit], -tech.perimeter[layer] * (1 - _spread(substrate_spread, gap))
                                   * length[hit])
                walking &= ~hit

                # Other layers in the field
                for other_level, other in enumerate(tech.layers):
                    if other_level == level:
                        continue
                    target = cells[other][column, lanes]
                    seen = walking & (target >= 0)
                    for between in tech.layers[min(level, other_level) + 1:max(level, other_level)]:
                        seen &= cells[between][column, lanes] < 0
                    if not seen.any():
                        continue
                    low, high = near[seen] / NM, far[seen] / NM
                    m = tech.spread(layer, other)
                    share = _spread(m, high) - _spread(m, low)
                    tally.add(net[seen], target[seen], tech.fringe[layer, other] * share * length[seen])
                    if other_level < level:
                        taken = _spread(substrate_spread, high) - _spread(substrate_spread, low)
                        tally.to_substrate(net[seen], -tech.perimeter[layer] * taken * length[seen])
                step += 1


# ESTIMATES
def capacitances(boxes, tech):
    """Capacitance in fF between every pair of nets and to substrate, as Magic's deck counts it.

    boxes are (layer, net, x0, y0, x1, y1) in um. The MIM plate is transparent here, as
    in the deck, and contacts count as nothing because their metals cover them.
    """
    grid = _Grid(boxes, tech)
    tally = _Tally(len(grid.nets))
    _area_terms(grid, tally)
    _edge_terms(grid, tally)
    return tally.couplings(grid.nets)


# SILICON VIEW
def _carved(boxes):
    """The boxes with every MIM plate moved down to met3 on its top plate's net.

    In silicon the capm plate lies between met3 and met4 and takes its top plate's net, so a
    conductor above a MIM couples to the top plate, not to the bottom plate under it. The met3
    within the MIM's border (capm.3) is dropped, so that the moved plate and the bottom plate's
    tabs do not touch on one layer.
    """
    border = round(MIM_BORDER * NM)
    plates = [(net, db.Box(*(round(v * NM) for v in corners))) for layer, net, *corners in boxes
              if layer == MIM_LAYER]
    keep_out = db.Region([box.enlarged(border, border) for _, box in plates])
    carved = []
    for layer, net, x0, y0, x1, y1 in boxes:
        if layer != "metal3":
            carved.append((layer, net, x0, y0, x1, y1))
            continue
        rest = db.Region(db.Box(*(round(v * NM) for v in (x0, y0, x1, y1)))) - keep_out
        for polygon in rest.each():
            for piece in polygon.decompose_trapezoids():
                box = piece.bbox()
                carved.append((layer, net, box.left / NM, box.bottom / NM, box.right / NM, box.top / NM))
    carved += [("metal3", net, box.left / NM, box.bottom / NM, box.right / NM, box.top / NM)
               for net, box in plates]
    return carved


def silicon(boxes, tech):
    """Capacitance in fF between every pair of nets as silicon has it, the MIM plates screening.

    Below met3 the drawing is taken as it is. Above it the MIM plates stand in for the met3
    plates they cover, on their top plate's net. The two estimates are joined by taking the
    lower layers' terms from the first and the rest from the second.
    """
    lower = ("metal2", "metal3")
    low_boxes = [box for box in boxes if box[0] in lower or box[0] == MIM_LAYER]
    carved = _carved(boxes)
    plain = capacitances(low_boxes, tech)
    whole = capacitances(carved, tech)
    carved_low = capacitances([box for box in carved if box[0] in lower], tech)
    values = {}
    for source, sign in ((whole, 1), (carved_low, -1), (plain, 1)):
        for pair, value in source.items():
            values[pair] = values.get(pair, 0.0) + sign * value
    return Couplings({pair: value for pair, value in values.items() if abs(value) > 1e-9})


def screened(boxes, tech):
    """What Magic's deck counts and silicon does not, in fF a pair of nets: the deck less silicon."""
    deck = capacitances(boxes, tech)
    real = silicon(boxes, tech)
    values = {pair: deck.get(pair, 0.0) - real.get(pair, 0.0) for pair in set(deck) | set(real)}
    return Couplings({pair: value for pair, value in values.items() if abs(value) > 1e-9})
