import collections
import copy
import json
import math
from pathlib import Path

import pytest

from jester_column.layout import comparator as drawing
from jester_column.layout.tap_mux import CONTACT_PITCH
from jester_column.schematic import comparator as circuit

FIRST_CUT = {"input_width_um": 8.0, "input_length_um": 2.0, "tail_width_um": 2.0, "tail_length_um": 0.5,
             "latch_nfet_width_um": 2.0, "latch_nfet_length_um": 1.0, "latch_pfet_width_um": 2.0,
             "latch_pfet_length_um": 1.0, "precharge_width_um": 0.42, "inverter_nfet_width_um": 0.42,
             "inverter_pfet_width_um": 0.42, "reset_width_um": 0.42, "trim_switch_width_um": 0.42,
             "trim_unit_side_um": 1.0, "isolation_width_um": 0.42, "clock_nfet_width_um": 0.42,
             "clock_pfet_width_um": 0.42, "gate_capacitor_width_um": 8.0, "gate_length_um": 0.5, "trim_bits": 5,
             "trim_coarse_bits": 2}
LARGEST = {"input_width_um": 16.0, "input_length_um": 3.0, "tail_width_um": 4.0, "tail_length_um": 1.0,
           "latch_nfet_width_um": 4.0, "latch_nfet_length_um": 4.0, "latch_pfet_width_um": 4.0,
           "latch_pfet_length_um": 4.0, "reset_width_um": 1.0, "trim_unit_side_um": 1.3, "gate_capacitor_width_um": 16.0}
CONTROLS = ("RST", "CLK")
CLOCKS = ("CLK", "CLKB", "CLKD")
CLEARANCE = 2.0  # um from REF's wiring above met1 to any control, clock, reset or output shape

# CONNECTIVITY OF THE DRAWN SHAPES
CONDUCTORS = ("locali", "metal1", "metal2", "metal3", "metal4", "metal5", "poly", "mvnsd", "mvpsd", "mimcap")
CUTS = {"mcon": ("locali", "metal1"), "via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"),
        "via3": ("metal3", "metal4"), "via4": ("metal4", "metal5"), "pc": ("poly", "locali"),
        "mvnsc": ("mvnsd", "locali"), "mvpsc": ("mvpsd", "locali"), "mimcc": ("mimcap", "metal4")}


@pytest.fixture(scope="module")
def base(sizing):
    return sizing


def comparator_sizing(base, **changes):
    found = copy.deepcopy(base)
    sizes = dict(FIRST_CUT, **changes)
    found["comparator"] = {"sizes": {name: {"value": value, "unit": "um"} for name, value in sizes.items()}}
    return found


@pytest.fixture(scope="module")
def canvas(base):
    return drawing.draw(comparator_sizing(base))


@pytest.fixture(scope="module")
def plan(base):
    return circuit.plan(comparator_sizing(base))


def distance(first, second):
    across = max(first[2] - second[4], second[2] - first[4], 0)
    along = max(first[3] - second[5], second[3] - first[5], 0)
    return (across ** 2 + along ** 2) ** 0.5


def touching(first, second):
    return (first[2] <= second[4] + 1e-9 and second[2] <= first[4] + 1e-9 and first[3] <= second[5] + 1e-9
            and second[3] <= first[5] + 1e-9)


def overlapping(first, second):
    return first[2] < second[4] - 1e-9 and second[2] < first[4] - 1e-9 and first[3] < second[5] - 1e-9 \
        and second[3] < first[5] - 1e-9


def pieces(boxes):
    """Connected pieces of the conductors, as the set of nets each carries."""
    shapes = [box for box in boxes if box[0] in CONDUCTORS or box[0] in CUTS]
    parent = list(range(len(shapes)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    buckets = collections.defaultdict(list)
    for index, box in enumerate(shapes):
        for gx in range(int(box[2] // 2), int(box[4] // 2) + 1):
            for gy in range(int(box[3] // 2), int(box[5] // 2) + 1):
                buckets[gx, gy].append(index)
    for members in buckets.values():
        for position, first in enumerate(members):
            for second in members[position + 1:]:
                a, b = shapes[first], shapes[second]
                joined = a[0] == b[0] or ((a[0] in CUTS) != (b[0] in CUTS)
                                          and set(CUTS.get(a[0], (a[0],))) & set(CUTS.get(b[0], (b[0],))))
                if joined and touching(a, b):
                    parent[find(first)] = find(second)
    nets = collections.defaultdict(set)
    for index, box in enumerate(shapes):
        if box[1]:
            nets[find(index)].add(box[1])
    return list(nets.values())


def gates(canvas):
    """(model, gate net, L, W) of every poly stripe that crosses a diffusion, either way."""
    model = {"mvndiff": circuit.NFET, "mvpdiff": circuit.PFET}
    polys = [box for box in canvas.boxes if box[0] == "poly"]
    found = []
    for diffusion in (box for box in canvas.boxes if box[0] in model):
        _, _, x0, y0, x1, y1 = diffusion
        for _, net, px0, py0, px1, py1 in polys:
            if py0 <= y0 and py1 >= y1 and x0 <= px0 and px1 <= x1:
                found.append((model[diffusion[0]], net, round(px1 - px0, 3), y1 - y0))
            elif px0 <= x0 and px1 >= x1 and y0 <= py0 and py1 <= y1:
                found.append((model[diffusion[0]], net, round(py1 - py0, 3), x1 - x0))
    return found


def totals(entries):
    summed = collections.defaultdict(float)
    for model, gate, length, width in entries:
        summed[model, gate, length] += width
    return {key: round(value, 3) for key, value in summed.items()}


# DEVICES
@pytest.mark.parametrize("changes", [{}, LARGEST, {"trim_bits": 3, "trim_coarse_bits": 0, "trim_unit_side_um": 1.15}])
def test_every_device_drawn_once_at_its_size(base, changes):
    sizing = comparator_sizing(base, **changes)
    plan = circuit.plan(sizing)
    canvas = drawing.draw(sizing)
    expected = totals((device.model, device.gate, round(device.length, 3), device.width)
                      for device in circuit.devices(plan))
    assert totals(gates(canvas)) == expected
    units = [box for box in canvas.boxes if box[0] == "mimcap"]
    assert len(units) == len(circuit.units(plan))
    assert {(round(box[4] - box[2], 3), round(box[5] - box[3], 3)) for box in units} == {(plan.unit_side,) * 2}


def test_replica_is_the_cell_not_a_copy(canvas):
    assert canvas.instances == [(circuit.REPLICA, drawing.REPLICA_GAP, canvas.instances[0][2], "v")]
    assert all(box[1] == "REF" for box in canvas.boxes if box[0] == "mimcap")


def test_replica_ports_reached_on_their_labelled_metal(base, canvas):
    pair = drawing.replica(base)
    _, y_r = canvas.instances[0][1:3]
    u0, _, _, v1 = pair.bounds

    def place(box):
        return (box[0], box[1], drawing.REPLICA_GAP + box[2] - u0, y_r + v1 - box[5],
                drawing.REPLICA_GAP + box[4] - u0, y_r + v1 - box[3])

    for port, net in circuit.replica_ports().items():
        layer, *label = pair.labels[port]
        # the labelled shape and the same-layer shapes joined to it
        reached = [box for box in pair.boxes if box[0] == layer and box[1] == port
                   and touching(box, ("", None, *label))]
        grown = True
        while grown:
            more = [box for box in pair.boxes if box[0] == layer and box[1] == port and box not in reached
                    and any(touching(box, other) for other in reached)]
            reached += more
            grown = bool(more)
        assert reached, port
        assert any(box[0] == layer and box[1] == net and overlapping(box, place(target))
                   for box in canvas.boxes for target in reached), port


# WIRING
@pytest.mark.parametrize("changes", [{}, LARGEST])
def test_each_net_is_one_piece_and_no_piece_joins_two(base, changes):
    found = pieces(drawing.draw(comparator_sizing(base, **changes)).boxes)
    assert [nets for nets in found if len(nets) > 1] == []
    count = collections.Counter(net for nets in found for net in nets)
    assert {net: number for net, number in count.items() if number > 1} == {}


def test_a_dropped_shield_line_splits_vss(canvas):
    # the VSS met2 under REF's feed joins the latch's rails, the trim's rail and the replica's shield tie
    x_feed = canvas.outline[2] - drawing.MARGIN - drawing.LANE / 2
    kept = [box for box in canvas.boxes if not (box[0] == "metal2" and box[1] == "VSS" and box[5] - box[3] > 10
                                                  and abs((box[2] + box[4]) / 2 - x_feed) < 1e-6)]
    assert len(kept) == len(canvas.boxes) - 1
    count = collections.Counter(net for nets in pieces(kept) for net in nets)
    assert count["VSS"] == 3


def test_ref_and_top_never_cross_a_control(canvas, plan):
    controls = set(plan.controls) | set(CONTROLS)
    inputs = [box for box in canvas.boxes if box[1] in ("REF", "TOP")]
    lines = [box for box in canvas.boxes if box[1] in controls]
    assert [(first, second) for first in inputs for second in lines if overlapping(first, second)] == []


@pytest.mark.parametrize("changes", [{}, LARGEST])
def test_ref_wiring_keeps_clear_of_controls_and_outputs(base, changes):
    sizing = comparator_sizing(base, **changes)
    canvas = drawing.draw(sizing)
    nets = set(circuit.plan(sizing).controls) | set(CONTROLS) | set(CLOCKS) | {"OUTN", "OUTP", "D", "DB"}
    layers = ("metal2", "via2", "metal3", "via3", "metal4")
    wiring = [box for box in canvas.boxes if box[1] == "REF" and box[0] in layers]
    others = [box for box in canvas.boxes if box[1] in nets]
    assert wiring and others
    assert min(distance(first, second) for first in wiring for second in others) >= CLEARANCE


def test_halves_are_mirror_images(canvas, plan):
    layout = drawing.latch_layout(plan)
    axis = layout.top
    # up to the lane of REF's feed, where REF alone climbs to the trim array, and apart from the
    # clock inverters, which sit above the axis alone
    limit = canvas.outline[2] - drawing.MARGIN - drawing.LANE
    clock = ("", None, layout.x_vss, axis - drawing.PTAP / 2, layout.clock.x_out + drawing.VIA2_PAD / 2,
             axis + layout.clock.top)
    swap = dict(drawing.MIRROR, **{value: key for key, value in drawing.MIRROR.items()})
    shapes = collections.Counter(
        (box[0], box[1], box[2], round(box[3] - axis, 3), min(box[4], limit), round(box[5] - axis, 3))
        for box in canvas.boxes
        if box[0] in ("mvndiff", "mvpdiff", "poly", "locali", "metal1", "metal2", "nwell") and box[5] <= 2 * axis + 1e-9
        and box[2] > layout.x_vss and box[2] < limit and not overlapping(box, clock))
    mirrored = collections.Counter(
        (layer, swap.get(net, net), x0, round(-y1, 3), x1, round(-y0, 3)) for layer, net, x0, y0, x1, y1 in shapes.elements())
    assert shapes == mirrored
    assert sum(1 for shape in shapes if shape[1] == "TOP") >= 3
    assert sum(1 for shape in shapes if shape[1] == "GT") >= 3


# GATE NODES
@pytest.mark.parametrize("changes", [{}, LARGEST])
def test_gate_capacitors_copy_the_pair(base, changes):
    layout = drawing.latch_layout(circuit.plan(comparator_sizing(base, **changes)))
    pair, cap = layout.pair, layout.cap
    assert (cap.count, cap.width, cap.length) == (pair.count, pair.width, pair.length)
    assert set(cap.nets) == {"VSS"} and cap.gate == pair.gate == "GR"


def test_gate_capacitor_drawn_at_its_own_width(base):
    layout = drawing.latch_layout(circuit.plan(comparator_sizing(base, input_width_um=4.0)))
    assert layout.pair.count * layout.pair.width == pytest.approx(4.0, abs=1e-9)
    assert layout.cap.count * layout.cap.width == pytest.approx(8.0, abs=1e-9)


def test_gate_nodes_see_the_clocks_alike(canvas):
    clocks = [box for box in canvas.boxes if box[1] in CLOCKS]
    gr, gt = ([box for box in canvas.boxes if box[1] == net] for net in ("GR", "GT"))
    assert gr and gt
    assert [(first, second) for first in gr + gt for second in clocks if overlapping(first, second)] == []
    for layer in ("poly", "locali", "metal1", "metal2", "metal3"):
        near = [box for box in clocks if box[0] == layer]
        if not near:
            continue
        apart = [round(min(distance(first, second) for first in nodes for second in near), 3)
                 for nodes in ([box for box in gr if box[0] == layer], [box for box in gt if box[0] == layer]) if nodes]
        assert len(set(apart)) <= 1, layer


def test_clkb_runs_along_the_axis(canvas, plan):
    axis = drawing.latch_layout(plan).top
    (line,) = [box for box in canvas.boxes if box[0] == "metal3" and box[1] == "CLKB" and box[4] - box[2] > 5]
    assert line[3] + line[5] == pytest.approx(2 * axis, abs=0.006)


# REF'S OWN WIRING
def lane(canvas):
    x_feed = canvas.outline[2] - drawing.MARGIN - drawing.LANE / 2
    return x_feed - drawing.SHIELD / 2, x_feed + drawing.SHIELD / 2


def placed_trunk(base, canvas):
    """TOP's trunk in the cell's frame: its x centre and the y of its end nearest the trim array."""
    pair = drawing.replica(comparator_sizing(base))
    u0, _, _, v1 = pair.bounds
    tx0, _, tx1, ty1 = pair.trunk
    return drawing.REPLICA_GAP + (tx0 + tx1) / 2 - u0, canvas.instances[0][2] + v1 - ty1


def test_ref_met4_no_wider_than_its_vias_need(canvas):
    ref = [box for box in canvas.boxes if box[0] == "metal4" and box[1] == "REF"]
    widths = {round(min(box[4] - box[2], box[5] - box[3]), 3) for box in ref}
    assert widths <= {drawing.FEED, round(drawing.STRAP4, 3), drawing.VIA3_PAD}
    assert round(drawing.STRAP4, 3) == 0.51


def test_straps_end_at_their_rows_last_unit(canvas):
    mimcc = [box for box in canvas.boxes if box[0] == "mimcc"]
    straps = sorted((box for box in canvas.boxes if box[0] == "metal4" and box[1] == "REF"
                     and abs(box[5] - box[3] - drawing.STRAP4) < 0.003), key=lambda box: box[3])
    assert len(straps) == len({round(box[3] + box[5], 3) for box in mimcc})
    for index, strap in enumerate(straps):
        row = [box for box in mimcc if abs(box[3] + box[5] - strap[3] - strap[5]) < 0.003]
        assert abs(strap[2] - (min(box[2] for box in row) - drawing.MIMCC_OVER)) < 0.003
        end = lane(canvas)[1] if index == 0 else max(box[4] for box in row) + drawing.MIMCC_OVER
        assert abs(strap[4] - end) < 0.003


def assert_vss_under_ref_only_in_the_lane(canvas):
    low, high = lane(canvas)
    ref = [box for box in canvas.boxes if box[0] == "metal4" and box[1] == "REF"]
    vss = [box for box in canvas.boxes if box[0] == "metal2" and box[1] == "VSS"]
    under = [(first, second) for first in ref for second in vss if overlapping(first, second)]
    assert under
    assert all(max(first[2], second[2]) >= low - 1e-6 and min(first[4], second[4]) <= high + 1e-6
               for first, second in under)
    return low, high, ref, vss


def test_vss_under_ref_only_in_the_feeds_lane(canvas):
    low, high, ref, vss = assert_vss_under_ref_only_in_the_lane(canvas)
    # and the feed is shielded from the via stack at its foot to the lowest row of units
    feed = max((box for box in ref if abs(box[2] + box[4] - low - high) < 0.003), key=lambda box: box[5] - box[3])
    shield = max(vss, key=lambda box: box[5] - box[3])
    assert (shield[2], shield[4]) == (low, high)
    assert shield[3] < feed[3] + drawing.VIA2_PAD / 2 + drawing.M2_SPACE + 0.003 and shield[5] > feed[5]


def test_ref_lands_on_the_trunks_near_end(base, canvas):
    x_trunk, y_near = placed_trunk(base, canvas)
    y_r = canvas.instances[0][2]
    inside = [box for box in canvas.boxes if box[0] == "metal4" and box[1] == "REF" and box[5] > y_r + 1e-6]
    assert len(inside) == 1
    _, _, x0, _, x1, y1 = inside[0]
    assert abs(x1 - x0 - drawing.FEED) < 0.003 and abs((x0 + x1) / 2 - x_trunk) < 0.003
    assert abs(y1 - (y_near + drawing.OVERLAP)) < 0.003


@pytest.mark.parametrize("changes, under", [({}, True), ({"trim_unit_side_um": 1.16}, True),
                                             ({"trim_coarse_bits": 0}, False)])
def test_spine_runs_under_the_trunk_where_it_can(base, changes, under):
    # with no coarse bits, 16 units on one element need the whole width, so the spine stays at the left
    canvas = drawing.draw(comparator_sizing(base, **changes))
    x_trunk, _ = placed_trunk(base, canvas)
    first = min(box[2] + box[4] for box in canvas.boxes if box[0] == "mimcc") / 2
    assert (abs(first - x_trunk) < 0.003) == under
    across = sorted((box for box in canvas.boxes if box[0] == "metal4" and box[1] == "REF" and box[4] - box[2] > 1
                     and abs(box[5] - box[3] - drawing.FEED) < 0.003), key=lambda box: box[3])
    # the C2 tie leaves the trunk's line; a spine away from it needs a jog at the top row
    assert len(across) == (1 if under else 2)
    assert abs(across[-1][2] - (x_trunk - drawing.FEED / 2)) < 0.003
    if not under:
        assert abs(across[0][2] - (first - drawing.FEED / 2)) < 0.003
        assert abs(across[0][4] - (x_trunk + drawing.FEED / 2)) < 0.003


def test_shield_tie_moves_right_of_the_c2_tie_once_the_edge_has_no_room(base, monkeypatch):
    # a wider met5 pulls the tie left, under the replica's edge, towards the C2 tie's via stack
    sizing = comparator_sizing(base)
    pair = drawing.replica(sizing)
    u0, _, u1, _ = pair.bounds
    edge = drawing.REPLICA_GAP + u1 - u0
    _, cx0, _, cx1, _ = pair.labels["C2"]
    x_c2 = drawing.REPLICA_GAP + (cx0 + cx1) / 2 - u0
    least = x_c2 + drawing.VIA3_PAD / 2 + drawing.M3_SPACE + drawing.VIA4 / 2
    widest = 2 * (edge - least)
    for met5, x_tie in ((round(widest - 0.01, 3), edge - (widest - 0.01) / 2), (round(widest + 0.02, 3), least)):
        monkeypatch.setattr(drawing, "MET5", met5)
        canvas = drawing.draw(sizing)
        (via4,) = [box for box in canvas.boxes if box[0] == "via4"]
        assert (via4[2] + via4[4]) / 2 == pytest.approx(x_tie, abs=0.006)
        (shield,) = [box for box in canvas.boxes if box[0] == "metal5"]
        assert shield[2] == pytest.approx(edge - met5, abs=0.006)


def test_spine_moves_only_where_it_costs_no_row(plan):
    x_feed = 20.0
    plain = drawing.trim_layout(plan, 0.0, x_feed)
    rows = sum(element.rows for element in plain.elements)
    pitch = plan.unit_side + drawing.CAP_SPACE
    widest = max(element.units for element in plain.elements)
    # the furthest first column that still puts the widest element on one row
    limit = x_feed - drawing.LANE / 2 - 0.5 + drawing.CAP_SPACE - widest * pitch
    for x_c0, moves in ((limit, True), (limit + 0.005, False), (plain.x_c0 - 0.5, False), (plain.x_c0 + 0.5, True)):
        found = drawing.trim_layout(plan, 0.0, x_feed, x_c0 + plan.unit_side / 2)
        assert (abs(found.x_c0 - x_c0) < 1e-6) == moves, x_c0
        assert abs(found.x_c0 - (x_c0 if moves else plain.x_c0)) < 1e-6
        assert sum(element.rows for element in found.elements) == rows
    assert drawing.trim_layout(plan, 0.0, x_feed, None).x_c0 == plain.x_c0


# LATCH ON THE GRID
def on_grid(value):
    return abs(value / drawing.GRID - round(value / drawing.GRID)) < 1e-6


def test_rows_stay_on_the_grid_over_an_off_grid_finger(base):
    layout = drawing.latch_layout(circuit.plan(comparator_sizing(base, input_width_um=12.97)))
    assert not on_grid(layout.pair.d1)
    for name in ("d_q", "d_strap_n", "d_out", "d_strap_pre", "d_strap_p", "d_vdd", "d_vss", "d_vddl", "top"):
        assert on_grid(getattr(layout, name)), name
    for row in (layout.latch_n, layout.precharge, layout.latch_p, layout.inverter_n, layout.inverter_p):
        assert on_grid(row.d0)


# A licon rounded out past its diffusion grows the hvi there, which then failed hvi.2a against the
# latch nfet's corner.
@pytest.mark.parametrize("width", [12.97, 10.86, 8.0])
def test_licons_keep_their_pitch_inside_their_diffusion(base, width):
    canvas = drawing.draw(comparator_sizing(base, input_width_um=width))
    diffusions = [box for box in canvas.boxes if box[0] in ("mvndiff", "mvpdiff")]
    columns = collections.defaultdict(list)
    for box in canvas.boxes:
        if box[0] in ("mvndc", "mvpdc"):
            columns[box[0], box[2]].append(box[3])
            assert any(d[2] <= box[2] and box[4] <= d[4] and d[3] <= box[3] and box[5] <= d[5] for d in diffusions)
    steps = [b - a for found in columns.values() for a, b in zip(sorted(found), sorted(found)[1:])]
    assert steps and min(steps) >= CONTACT_PITCH - 1e-6


@pytest.mark.parametrize("tail_length, raised", [(1.63, False), (1.65, True), (2.0, True), (2.345, False),
                                                  (2.355, False)])
def test_latch_nfet_clears_the_pairs_hvi_corner(base, tail_length, raised):
    # two latch nfet fingers of 1 um end tail_length - 1.65 um of hvi short of the pair; at 0 the corners
    # meet edge to edge, which Magic leaves apart too
    sizing = comparator_sizing(base, latch_nfet_width_um=4.0, latch_nfet_length_um=1.0, tail_length_um=tail_length)
    layout = drawing.latch_layout(circuit.plan(sizing))
    across = layout.pair.x0 - layout.latch_n.x1 - 2 * drawing.HVI_OVER
    up = layout.latch_n.d0 - layout.pair.d1 - 2 * drawing.HVI_OVER
    assert abs(across - (tail_length - 1.65)) < 1e-6
    assert (layout.latch_n.d0 > layout.d_q + drawing.CLEAR + 1e-6) == raised
    assert across < -1e-6 or math.hypot(max(across, 0), up) >= drawing.HVI_SPACE - 1e-6


# PORTS AND OUTLINE
def test_ports_are_the_plans_each_once(canvas, plan):
    assert sorted(canvas.ports) == sorted(plan.ports)
    assert [canvas.ports[name] for name in plan.ports] == list(range(1, len(plan.ports) + 1))


def test_analog_ports_right_and_digital_ports_left(canvas, plan):
    x0, _, x1, _ = canvas.outline
    text = "\n".join(canvas.lines)
    for name in plan.ports:
        box = text.split(f"\nlabel {name} c ")[0].rsplit("\nbox ", 1)[1]
        left, right = float(box.split()[0][:-2]), float(box.split()[2][:-2])
        assert right == x1 if name in ("TOP", "REF", "VCM") else left == x0, name


@pytest.mark.parametrize("changes", [{}, LARGEST, dict(LARGEST, input_length_um=1.0)])
def test_width_within_the_column(base, changes):
    canvas = drawing.draw(comparator_sizing(base, **changes))
    x0, y0, x1, y1 = canvas.outline
    assert x1 - x0 <= drawing.WIDTH_MAX
    assert all(x0 <= box[2] and box[4] <= x1 and y0 <= box[3] and box[5] <= y1 for box in canvas.boxes)


def test_header_and_replica_in_the_tcl(tmp_path, base):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(comparator_sizing(base)))
    lines = Path(drawing.write(path, tmp_path / "comparator.tcl")).read_text().splitlines()
    assert lines[0] == "# generated by jester_column/layout/comparator.py from design/sizing.json; do not edit"
    place = lines.index("addpath build/mag")
    assert lines[place + 2] == "getcell cap_pair v"
    assert "gds write build/gds/comparator.gds" in lines


# REFUSALS
@pytest.mark.parametrize("changes, says", [
    ({"trim_unit_side_um": 0.99}, "unit_side = 0.99 um is below the MIM minimum"),
    ({"gate_length_um": 0.45}, "length = 0.45 um is below the thick-oxide gate length"),
    ({"input_length_um": 0.49}, "input_length = 0.49 um is below"),
    ({"trim_switch_width_um": 0.41}, "switch_width = 0.41 um is below the thick-oxide gate width"),
    ({"tail_width_um": 0.83}, "tail_width = 0.83 um cannot be split into two mirrored fingers"),
    ({"input_length_um": 5.95}, "does not fit across the 24.0 um column"),
    ({"reset_width_um": 12.0}, "does not fit across the 24.0 um column"),
])
def test_refuses_what_it_cannot_draw(base, changes, says):
    with pytest.raises(drawing.DrawError, match=says):
        drawing.draw(comparator_sizing(base, **changes))


@pytest.mark.parametrize("changes", [{"trim_unit_side_um": 1.0}, {"gate_length_um": 0.5}, {"tail_width_um": 0.84},
                                     {"input_length_um": 5.9}])
def test_draws_at_each_limit(base, changes):
    drawing.draw(comparator_sizing(base, **changes))


def test_missing_or_garbled_sizing_refused(base):
    broken = comparator_sizing(base)
    del broken["comparator"]["sizes"]["reset_width_um"]
    with pytest.raises(circuit.PlanError, match="reset_width_um"):
        drawing.draw(broken)
    with pytest.raises(circuit.PlanError):
        drawing.draw({"cap_pair": base["cap_pair"], "comparator": {"sizes": "garbled"}})


@pytest.mark.parametrize("width, length, room, count", [
    (16, 1, 12, 4),      # fingers of 4 um fit
    (16, 3, 12, 2),      # four would need 13.42 um
    (16, 3, 13.42, 4),
    (16, 3, 6.85, None),
    (0.84, 1, 12, 2),
    (0.83, 1, 12, None),  # two fingers would be under 0.42 um
    (40, 0.5, 12, 10),   # the fewest with fingers of 4 um or less
    (40, 2, 12, 4),      # the most that fit when none is that narrow
])
def test_finger_count(width, length, room, count):
    assert drawing.fingers(width, length, room) == count


@pytest.mark.parametrize("latch, replica_wider", [({"input_width_um": 16.0, "input_length_um": 2.8}, False), ({}, True)])
def test_width_follows_the_wider_of_latch_and_replica(base, latch, replica_wider):
    sizing = comparator_sizing(base, **latch)
    layout = drawing.latch_layout(circuit.plan(sizing))
    pair = drawing.replica(sizing)
    replica = drawing.REPLICA_GAP + pair.bounds[2] - pair.bounds[0] + drawing.MARGIN / 2
    width = drawing.draw(sizing).outline[2]
    assert (replica > layout.right) == replica_wider
    assert width == pytest.approx(max(layout.right, replica), abs=0.006)


def test_refuses_a_replica_whose_ports_differ_from_its_ties(base):
    sizing = comparator_sizing(base)
    sizing["cap_pair"]["trim_bank"] = [{"bit": bit, "chains": 2 ** bit, "steps": 2 ** bit} for bit in range(3)]
    with pytest.raises(drawing.DrawError, match="replica's ports"):
        drawing.draw(sizing)


# REPLICA WITHOUT ITS DUMMY RING
RULES = {"metal2": 0.14, "metal3": 0.3, "metal4": 0.3, "metal5": 1.6}  # met2.2, met3.2, met4.2, met5.2


def ringless(pair):
    """The replica as drawn with its ring of dummy units left out: the dummies' shapes gone and its
    met5 shrunk to what remains."""
    kept = [box for box in pair.boxes if box[1] != "SHIELD" or box[0] == "metal2"]
    x0, y0, x1, y1 = (min(box[2] for box in kept), min(box[3] for box in kept), max(box[4] for box in kept),
                      max(box[5] for box in kept))
    shield = pair.labels["SHIELD"]
    labels = dict(pair.labels, SHIELD=("metal5", x0, shield[2], x1, shield[4]))
    return drawing.Replica((x0, y0, x1, y1), labels, pair.trunk, kept + [("metal5", "SHIELD", x0, y0, x1, y1)])


def placed(pair, canvas):
    """The replica's shapes in the cell's frame, upside down as the cell places it."""
    u0, _, _, v1 = pair.bounds
    x_r, y_r = canvas.instances[0][1:3]
    return [(layer, net, x_r + x0 - u0, y_r + v1 - y1, x_r + x1 - u0, y_r + v1 - y0)
            for layer, net, x0, y0, x1, y1 in pair.boxes]


@pytest.fixture
def narrow(base, monkeypatch):
    pair = ringless(drawing.replica(comparator_sizing(base)))
    monkeypatch.setattr(drawing, "replica", lambda sizing: pair)
    return pair


def test_stand_in_is_too_narrow_for_the_tie_at_its_edge(base, narrow):
    full = drawing.cap_pair.draw(comparator_sizing(base)).bounds()
    u0, _, u1, _ = narrow.bounds
    assert u1 - u0 < full[2] - full[0] - 10
    _, cx0, _, cx1, _ = narrow.labels["C2"]
    assert u1 - drawing.MET5 / 2 - drawing.VIA4 / 2 < (cx0 + cx1) / 2 + drawing.VIA3_PAD / 2 + drawing.M3_SPACE


def test_ringless_replica_draws_with_its_shield_tied(base, narrow):
    canvas = drawing.draw(comparator_sizing(base))
    replica_met5 = [box for box in placed(narrow, canvas) if box[0] == "metal5"]
    (tie,) = [box for box in canvas.boxes if box[0] == "metal5"]
    assert tie[1] == "VSS" and any(overlapping(tie, box) for box in replica_met5)
    found = pieces(canvas.boxes)
    assert [nets for nets in found if len(nets) > 1] == []
    count = collections.Counter(net for nets in found for net in nets)
    assert {net: number for net, number in count.items() if number > 1} == {}


def test_ringless_shield_tie_keeps_its_spacing(base, narrow):
    canvas = drawing.draw(comparator_sizing(base))
    (via4,) = [box for box in canvas.boxes if box[0] == "via4"]
    near = [box for box in canvas.boxes + placed(narrow, canvas)
            if box[0] in RULES and distance(box, via4) < 3 and box[1] not in ("VSS", "SHIELD")]
    tie = [box for box in canvas.boxes if box[0] in RULES and box[1] == "VSS" and distance(box, via4) < 3]
    assert near and tie
    for first in tie:
        for second in near:
            if first[0] == second[0]:
                assert distance(first, second) >= RULES[first[0]] - 1e-6, (first, second)


def test_ringless_tie_keeps_vss_from_under_ref(base, narrow):
    assert_vss_under_ref_only_in_the_lane(drawing.draw(comparator_sizing(base)))


def test_ringless_tie_refused_just_past_the_feed(base, narrow, monkeypatch):
    # a wider gap pushes the replica, and the tie right of its C2 tie, towards the VSS line at the edge
    sizing = comparator_sizing(base)
    x_feed = lane(drawing.draw(sizing))[0] + drawing.SHIELD / 2
    u0 = narrow.bounds[0]
    _, cx0, _, cx1, _ = narrow.labels["C2"]
    gap = round(x_feed - ((cx0 + cx1) / 2 - u0) - drawing.VIA3_PAD / 2 - drawing.M3_SPACE - drawing.VIA4 / 2, 3)
    monkeypatch.setattr(drawing, "REPLICA_GAP", gap)
    (via4,) = [box for box in drawing.draw(sizing).boxes if box[0] == "via4"]
    assert (via4[2] + via4[4]) / 2 == pytest.approx(x_feed, abs=0.003)
    monkeypatch.setattr(drawing, "REPLICA_GAP", round(gap + 0.005, 3))
    with pytest.raises(drawing.DrawError, match="no room between the replica's C2 tie and the cell's edge"):
        drawing.draw(sizing)
