import copy
import functools
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from jester_column import devices, parasitics, predict
from jester_column.layout import cap_pair as drawing
from jester_column.predict import (PredictionError, charge, check_units, mim_units, read_sizing, tap_loads,
                                   transfer)
from jester_column.sizing.cap_pair import CORNERS
from spice_run import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "predict"
SIZING = ROOT / "design" / "sizing.json"
CONFIG = ROOT / "signoff" / "column_sar.toml"
FOLDER = ROOT / "build" / "tests" / "predict"
SECTION = "tt"
TOLERANCE = 0.05  # of the extracted load
MIM_CELL = "sky130_fd_pr__cap_mim_m3_1"


# HAND NETWORKS
def test_floating_top_puts_the_plates_in_series():
    values = {("C1", "TOP"): 30.0, ("G", "TOP"): 20.0, ("C1", "G"): 5.0}
    assert charge(values, "C1", {"TOP"}) == pytest.approx(5 + 30 * 20 / 50, abs=1e-9)


def test_pair_order_does_not_matter():
    values = {("TOP", "C1"): 30.0, ("TOP", "G"): 20.0, ("G", "C1"): 5.0}
    assert charge(values, "C1", {"TOP"}) == pytest.approx(17.0, abs=1e-9)


@pytest.mark.parametrize("c1_top, c2_top, vm, vl", [
    (30.0, 10.0, 2 + 30 * 15 / 45, 10 * 35 / 45),
    (10.0, 30.0, 2 + 10 * 35 / 45, 30 * 15 / 45),
])
def test_each_tap_drives_its_own_plate(c1_top, c2_top, vm, vl):
    values = {("C1", "TOP"): c1_top, ("C2", "TOP"): c2_top, ("G", "TOP"): 5.0, ("C1", "G"): 2.0}
    assert charge(values, "C1", {"TOP"}) == pytest.approx(vm, abs=1e-9)
    assert charge(values, "C2", {"TOP"}) == pytest.approx(vl, abs=1e-9)


def test_held_top_takes_the_whole_plate():
    values = {("C1", "TOP"): 30.0, ("G", "TOP"): 20.0, ("C1", "G"): 5.0}
    assert charge(values, "C1", set()) == pytest.approx(35.0, abs=1e-9)


def test_parts_of_the_vm_load():
    # A trim chain T0 - m - TOP of 2 fF units puts 1 fF on TOP
    values = {("C1", "TOP"): 40.0, ("C2", "TOP"): 10.0, ("SHIELD", "TOP"): 10.0, ("C1", "SHIELD"): 3.0,
              ("C1", parasitics.SUBSTRATE): 2.0, ("T0", "m"): 2.0, ("TOP", "m"): 2.0}
    loads = tap_loads(values, ["TOP", "C1", "C2", "T0", "SHIELD"])
    assert loads["vm_tap_load_fF"] == pytest.approx(5 + 40 * 21 / 61, abs=1e-9)
    assert loads["vl_tap_load_fF"] == pytest.approx(10 * 51 / 61, abs=1e-9)
    assert loads["c1_to_top_fF"] == pytest.approx(40.0, abs=1e-9)
    assert loads["c1_bottom_plate_fF"] == pytest.approx(5.0, abs=1e-9)
    assert loads["c1_in_series_with_top_plate_fF"] == pytest.approx(40 * 21 / 61, abs=1e-9)
    assert loads["top_total_fF"] == pytest.approx(40 + 10 + 10 + 2, abs=1e-9)


# WEIGHT ON A HELD NET
def test_held_top_sees_the_plate_alone():
    values = {("C1", "TOP"): 30.0, ("G", "TOP"): 20.0, ("C1", "G"): 5.0}
    assert transfer(values, "C1", "TOP", set()) == pytest.approx(30.0, abs=1e-9)


@pytest.mark.parametrize("upper, weight", [(10.0, 10 * 10 / 25), (5.0, 5 * 10 / 25)])
def test_chain_through_a_floating_node_by_hand(upper, weight):
    # Bit to m is 10 fF, m to TOP upper, m to ground the rest of 25 fF on m
    values = {("T0", "m"): 10.0, ("TOP", "m"): upper, ("G", "m"): 15.0 - upper}
    assert transfer(values, "T0", "TOP", {"m"}) == pytest.approx(weight, abs=1e-9)


def test_weight_is_mutual():
    values = {("T0", "m"): 10.0, ("TOP", "m"): 4.0, ("G", "m"): 3.0, ("T0", "TOP"): 0.5}
    assert transfer(values, "T0", "TOP", {"m"}) == pytest.approx(transfer(values, "TOP", "T0", {"m"}), abs=1e-12)


@pytest.mark.parametrize("sensed, floating, message", [
    ("TOP", {"TOP"}, "held apart"), ("C1", set(), "held apart"), ("C2", set(), "C2 has no capacitance")])
def test_sensed_net_that_cannot_be_read_fails(sensed, floating, message):
    with pytest.raises(PredictionError, match=message):
        transfer({("C1", "TOP"): 30.0}, "C1", sensed, floating)


def test_stranded_floating_net_fails():
    values = {("C1", "TOP"): 30.0, ("G", "TOP"): 20.0, ("m1", "m2"): 1.0}
    with pytest.raises(PredictionError, match="m1, m2"):
        charge(values, "C1", {"TOP", "m1", "m2"})


def test_negative_capacitance_fails():
    with pytest.raises(PredictionError, match="-1.0 fF"):
        charge({("C1", "TOP"): 30.0, ("G", "TOP"): -1.0}, "C1", {"TOP"})


def test_missing_port_fails():
    with pytest.raises(PredictionError, match="no port C2"):
        tap_loads({("C1", "TOP"): 30.0, ("C2", "TOP"): 5.0}, ["TOP", "C1"])


# DRAWN UNITS
def test_unit_takes_the_net_of_the_plate_below():
    boxes = [("mimcap", "TOP", 0, 0, 2, 3), ("metal3", "C1", -0.14, -0.14, 2.14, 3.14)]
    assert mim_units(boxes) == [("TOP", "C1", 2, 3)]


def test_plate_just_short_of_the_unit_fails():
    boxes = [("mimcap", "TOP", 0, 0, 2, 3), ("metal3", "C1", 0.01, -0.14, 2.14, 3.14)]
    with pytest.raises(PredictionError, match="no met3 plate"):
        mim_units(boxes)


# SIZING
def test_missing_sizing_fails(tmp_path):
    with pytest.raises(PredictionError, match="cannot read"):
        read_sizing(tmp_path / "sizing.json")


def test_garbled_sizing_fails():
    with pytest.raises(PredictionError, match="not JSON"):
        read_sizing(CASES / "sizing_garbled.json")


def test_sizing_without_the_pair_fails():
    with pytest.raises(PredictionError, match="no cap_pair sizes"):
        read_sizing(CASES / "sizing_no_cap_pair.json")


def test_sizing_without_a_size_fails(tmp_path):
    sizing = json.loads(SIZING.read_text())
    del sizing["cap_pair"]["sizes"]["unit_side_um"]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(PredictionError, match="unit_side_um"):
        predict.write(path, tmp_path / "predictions.json")
    assert not (tmp_path / "predictions.json").exists()


# DRAWN PAIR
@functools.cache
def drawn():
    sizing = read_sizing(SIZING)
    canvas = drawing.draw(sizing)
    return sizing, list(canvas.boxes), list(canvas.ports)


@functools.cache
def kit():
    return {corner: devices.mim(corner=corner) for corner in CORNERS}, parasitics.coefficients()


@functools.cache
def prediction():
    sizing, boxes, ports = drawn()
    mims, tech = kit()
    return predict.predict(sizing, boxes, ports, mims, tech)


def test_sizing_that_is_not_the_drawing_fails():
    sizing, boxes, _ = drawn()
    other = copy.deepcopy(sizing)
    other["cap_pair"]["sizes"]["c1_units"]["value"] += 2
    with pytest.raises(PredictionError, match="C1 units"):
        check_units(mim_units(boxes), other)


def test_untagged_box_fails():
    sizing, boxes, ports = drawn()
    mims, tech = kit()
    layer, _, *corners = next(box for box in boxes if box[0] == "metal3")
    with pytest.raises(PredictionError, match="carries no net"):
        predict.predict(sizing, [*boxes, (layer, None, *corners)], ports, mims, tech)


def test_c1_to_top_follows_the_cap_corner():
    sizing, _, _ = drawn()
    mims, _ = kit()
    side = sizing["cap_pair"]["sizes"]["unit_side_um"]["value"]
    units = sizing["cap_pair"]["sizes"]["c1_units"]["value"]
    routing = {tuple(entry["nets"]): entry["fF"] for entry in prediction()["routing"]["couplings_fF"]}
    wiring = routing.get(("C1", "TOP"), 0.0)
    for corner in CORNERS:
        expected = units * mims[corner].capacitance(side, side) * 1e15 + wiring
        assert prediction()["corners"][corner]["c1_to_top_fF"] == pytest.approx(expected, abs=2e-4), corner


def test_extraction_term_is_added_to_the_nom_network():
    _, boxes, ports = drawn()
    mims, _ = kit()
    listed = prediction()["routing"]["couplings_fF"] + prediction()["extraction_only"]["couplings_fF"]
    routing = {}
    for entry in listed:
        pair = tuple(entry["nets"])
        routing[pair] = routing.get(pair, 0.0) + entry["fF"]
    loads = tap_loads(predict.network(mim_units(boxes), routing, mims["nom"]), ports)
    for tap in ("vm", "vl"):
        expected = loads[f"{tap}_tap_load_fF"]
        assert prediction()["extraction_only"][f"{tap}_tap_load_fF"] == pytest.approx(expected, abs=0.01), tap


def test_bottom_plate_is_the_same_at_every_corner():
    parts = {prediction()["corners"][corner]["c1_bottom_plate_fF"] for corner in CORNERS}
    assert len(parts) == 1


def test_written_view_starts_with_its_header(tmp_path):
    out = predict.write(SIZING, tmp_path / "predictions.json")
    text = Path(out).read_text()
    assert text.splitlines()[0] == '{"generated_by": ' + json.dumps(predict.GENERATED) + ","
    document = json.loads(text)
    assert list(document) == ["generated_by", "cap_pair", "comparator", "sampling"]
    assert sorted(document["comparator"]["corners"]) == sorted(json.loads(SIZING.read_text())["comparator"]["corners"])
    assert sorted(document["cap_pair"]["corners"]) == sorted(CORNERS)


# AGAINST THE EXTRACTED PAIR
@functools.cache
def extracted():
    shutil.rmtree(FOLDER, ignore_errors=True)
    FOLDER.mkdir(parents=True)
    if shutil.which("signoff"):
        try:
            run = subprocess.run(["signoff", "extract", str(CONFIG), "cap_pair", "--to", str(FOLDER / "extract")],
                                 cwd=ROOT, capture_output=True, text=True, timeout=300)
        except subprocess.TimeoutExpired:
            pytest.fail("signoff extract did not finish within 300 s")
        if run.returncode != 0:
            pytest.fail(f"signoff extract failed: {(run.stdout + run.stderr).strip()[-500:]}")
        path = FOLDER / "extract" / "cap_pair.spice"
    else:
        path = ROOT / "build" / "extracted" / "cap_pair.spice"
    if not path.is_file():
        pytest.fail(f"no extracted netlist {path}")
    return path.read_text()


def tied(netlist):
    """The netlist with Magic's substrate node on ground.

    The slice ties the substrate to ground; left floating, its capacitance would sit in series
    with the load. Resistors that end up with both ends on ground are dropped.
    """
    lines = []
    for line in netlist.splitlines():
        words = ["0" if word.lower() == "untied_substrate" else word for word in line.split()]
        if words and words[0][0] in "rR" and words[1:3] == ["0", "0"]:
            continue
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def extracted_units(netlist, ports):
    """MIM units of the netlist between two ports, as (top, bottom, sides), and the count of all others."""
    between, others = [], 0
    for line in netlist.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "xX" and words[3] == MIM_CELL and words[1] != words[2]:
            sizes = dict(word.split("=") for word in words[4:])
            if words[1] in ports and words[2] in ports:
                between.append((words[1], words[2], tuple(sorted((float(sizes["w"]), float(sizes["l"]))))))
            else:
                others += 1
    return sorted(between), others


@functools.cache
def simulated():
    netlist = extracted()
    header = next((line.split() for line in netlist.splitlines() if line.lower().startswith(".subckt")), None)
    if header is None:
        pytest.fail("the extracted netlist has no .subckt line")
    ports = header[2:]
    (FOLDER / "cap_pair.spice").write_text(tied(netlist))

    lines = [
        f"* tap loads of the extracted cap_pair, section {SECTION}",
        f".lib {devices.kit_root() / 'sky130.lib.spice'} {SECTION}",
        ".include cap_pair.spice",
        f"Xdut {' '.join(ports)} cap_pair",
        *(f"V{port} {port} 0 dc 0 ac 0" for port in ports if port != "TOP"),
        "* TOP and the inner nodes of the trim chains have no DC path; rshunt gives them one far above 1/(wC).",
        ".option rshunt=1e15",
        ".control",
        "let scale = 1e15 / (2 * pi * 1e6)",
        "alter @vc1[acmag] = 1",
        "ac lin 1 1e6 1e6",
        "let vm_ff = -imag(i(vc1)) * scale",
        "print vm_ff",
        "alter @vc1[acmag] = 0",
        "alter @vc2[acmag] = 1",
        "ac lin 1 1e6 1e6",
        "let vl_ff = -imag(i(vc2)) * scale",
        "print vl_ff",
        ".endc",
        ".end",
    ]
    log = run_ngspice(FOLDER, lines)
    loads = {}
    for name in ("vm_ff", "vl_ff"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            pytest.fail(f"{len(found)} lines of {name} in {FOLDER / 'run.log'}")
        loads[name] = float(found[0])
    return netlist, ports, loads


def test_extraction_is_of_the_drawn_pair():
    netlist, ports, _ = simulated()
    sizing, boxes, _ = drawn()
    units = [unit for unit in mim_units(boxes) if unit[0] != unit[1]]
    between = sorted((top, bottom, tuple(sorted((w, l)))) for top, bottom, w, l in units
                     if top in ports and bottom in ports)
    others = len(units) - len(between)
    assert extracted_units(netlist, ports) == (between, others), \
        "build/gds/cap_pair.gds is not the drawing of design/sizing.json; make views rebuilds it"


@pytest.mark.parametrize("tap", ["vm", "vl"])
def test_prediction_with_the_extraction_term_matches_the_extraction(tap):
    _, _, loads = simulated()
    silicon = prediction()["corners"]["nom"][f"{tap}_tap_load_fF"]
    predicted = prediction()["extraction_only"][f"{tap}_tap_load_fF"]
    extracted_ff = loads[f"{tap}_ff"]
    (FOLDER / f"{tap}_comparison.txt").write_text(
        f"{tap} tap at {SECTION}: silicon {silicon:.2f} fF, with the extraction-only term {predicted:.2f} fF, "
        f"extracted {extracted_ff:.2f} fF\n")
    assert abs(predicted / extracted_ff - 1) <= TOLERANCE, (predicted, extracted_ff)


@pytest.mark.parametrize("tap", ["vm", "vl"])
def test_deck_view_of_the_routing_matches_the_extraction(tap):
    # Routing counted as Magic's deck counts it, MIM plate transparent, isolates the solver and the kit's units.
    _, _, loads = simulated()
    sizing, boxes, ports = drawn()
    mims, tech = kit()
    deck = predict.network(mim_units(boxes), parasitics.capacitances(boxes, tech), mims["nom"])
    assert tap_loads(deck, ports)[f"{tap}_tap_load_fF"] == pytest.approx(loads[f"{tap}_ff"], rel=0.002)
