import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from jester_column.parasitics import (
    SUBSTRATE,
    ParasiticsError,
    capacitances,
    coefficients,
    screened,
    silicon,
    tech_path,
)

# Magic's fringe spread, 1/um per aF/um^2 of the pair (FRINGE_MULT in its ExtTech.c)
SPREAD = 0.02

# A tech file with round coefficients, in the layout of the kit's, so that every figure
# below can be worked out on paper. The (si) variant holds values that must not be read.
TECH = """\
tech
  format 35
  paper
end

types
  metal2 metal2,m2,met2
  metal2 via2,v2
  metal3 metal3,m3,met3
  metal3 via3,v3
  cap1 mimcap,mim,capm
  cap1 mimcc,capmc
  metal4 metal4,m4,met4
  metal4 via4,v4
  metal5 metal5,m5,met5
end

contact
  via2 metal2 metal3
  via3 metal3 metal4
  via4 metal4 metal5
  mimcc mimcap metal4
end

extract
 style ngspice variants (),(si)
 units microns
 sidehalo 8
 planeorder metal2 5
 planeorder metal3 6
 planeorder metal4 7
 planeorder metal5 8
 planeorder cap1 12

variants (),(orig)
 defaultsidewall allm2 metal2 50 0.3
 defaultareacap allm2 metal2 20
 defaultperimeter allm2 metal2 40
 defaultsidewall allm3 metal3 74 0.4
 defaultareacap allm3 metal3 12
 defaultperimeter allm3 metal3 41
 defaultoverlap allm3 metal3 allm2 metal2 90
 defaultsideoverlap allm3 metal3 allm2 metal2 60
 defaultsideoverlap allm2 metal2 allm3 metal3 45
 defaultsidewall allm4 metal4 94 0.5
 defaultareacap allm4 metal4 8
 defaultperimeter allm4 metal4 37
 defaultoverlap allm4 metal4 allm2 metal2 20
 defaultsideoverlap allm4 metal4 allm2 metal2 46
 defaultsideoverlap allm2 metal2 allm4 metal4 22
 defaultoverlap allm4 metal4 allm3 metal3 80
 defaultsideoverlap allm4 metal4 allm3 metal3 70
 defaultsideoverlap allm3 metal3 allm4 metal4 40
 defaultsidewall allm5 metal5 150 0.5
 defaultareacap allm5 metal5 6
 defaultperimeter allm5 metal5 39
 defaultoverlap allm5 metal5 allm2 metal2 11
 defaultsideoverlap allm5 metal5 allm2 metal2 45
 defaultsideoverlap allm2 metal2 allm5 metal5 15
 defaultoverlap allm5 metal5 allm3 metal3 20
 defaultsideoverlap allm5 metal5 allm3 metal3 54
 defaultsideoverlap allm3 metal3 allm5 metal5 28
 defaultoverlap allm5 metal5 allm4 metal4 70
 defaultsideoverlap allm5 metal5 allm4 metal4 83
 defaultsideoverlap allm4 metal4 allm5 metal5 47

variants (si)
 defaultoverlap allm4 metal4 allm3 metal3 999

variants *
end
"""


def write_tech(folder, drop=(), replace=()):
    text = TECH
    for line in drop:
        assert line in text
        text = text.replace(line + "\n", "")
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    path = Path(folder) / "paper.tech"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def paper(tmp_path_factory):
    return coefficients(path=write_tech(tmp_path_factory.mktemp("tech")))


def spread(strength, distance):
    return 2 / math.pi * math.atan(SPREAD * strength * distance)


# KIT COEFFICIENTS
def test_kit_coefficients_are_the_nominal_ones():
    tech = coefficients()
    assert tech.source == tech_path()
    assert tech.layers == ("metal2", "metal3", "metal4", "metal5")
    assert tech.overlap["metal4", "metal3"] == 84.03  # (hrhc) has 191.0
    assert tech.area["metal3"] == 12.37
    assert tech.perimeter["metal3"] == 40.99
    assert tech.sidewall["metal3"] == (74.0, 0.40)
    assert tech.fringe["metal4", "metal3"] == 70.52
    assert tech.fringe["metal3", "metal4"] == 42.64
    assert tech.halo == 8


def test_kit_plates_match_hand_calculation():
    boxes = [("metal4", "TOP", 0, 0, 10, 10), ("metal3", "BOTTOM", 0, 0, 10, 10)]
    assert capacitances(boxes, coefficients())["TOP", "BOTTOM"] == pytest.approx(100 * 84.03 / 1000, abs=1e-9)


# AREA
def test_overlapping_plates_match_hand_calculation(paper):
    boxes = [("metal4", "TOP", 0, 0, 10, 10), ("metal3", "BOTTOM", 0, 0, 10, 10)]
    result = capacitances(boxes, paper)
    assert result["TOP", "BOTTOM"] == pytest.approx(100 * 80 / 1000, abs=1e-9)
    assert result["BOTTOM", SUBSTRATE] == pytest.approx((100 * 12 + 40 * 41) / 1000, abs=1e-9)
    assert result["TOP", SUBSTRATE] == pytest.approx(40 * 37 / 1000, abs=1e-9)
    assert set(result) == {("BOTTOM", "TOP"), ("BOTTOM", SUBSTRATE), ("TOP", SUBSTRATE)}


def test_layer_between_screens_the_plates(paper):
    boxes = [("metal5", "A", 0, 0, 10, 10), ("metal4", "S", 0, 0, 10, 10), ("metal3", "B", 0, 0, 10, 10)]
    result = capacitances(boxes, paper)
    assert ("A", "B") not in result
    assert result["A", "S"] == pytest.approx(100 * 70 / 1000, abs=1e-9)
    assert result["S", "B"] == pytest.approx(100 * 80 / 1000, abs=1e-9)


def test_layer_between_screens_the_fringe(paper):
    boxes = [("metal5", "A", 14.5, 10, 15.5, 20), ("metal4", "S", 0, 0, 30, 30), ("metal3", "B", 0, 0, 30, 30)]
    assert ("A", "B") not in capacitances(boxes, paper)


def test_half_screen_leaves_the_open_half(paper):
    boxes = [("metal5", "A", 0, 0, 10, 10), ("metal4", "S", 0, 0, 5, 10), ("metal3", "B", 0, 0, 10, 10)]
    assert capacitances(boxes, paper)["A", "B"] == pytest.approx(50 * 20 / 1000, abs=1e-9)


def test_sliver_of_the_upper_plate_past_the_edge(paper):
    flush = [("metal4", "TOP", 0, 0, 10, 10), ("metal3", "BOTTOM", 0, 0, 10, 10)]
    sliver = [("metal4", "TOP", 0, 0, 10.005, 10), ("metal3", "BOTTOM", 0, 0, 10, 10)]
    # met3's right edge now has 5 nm of met4 in its upward fringe field
    edge = 10 * 40 * spread(80, 0.005)
    assert capacitances(flush, paper)["TOP", "BOTTOM"] == pytest.approx(8.0, abs=1e-9)
    assert capacitances(sliver, paper)["TOP", "BOTTOM"] == pytest.approx(8.0 + edge / 1000, abs=1e-9)


def test_sliver_of_the_lower_plate_past_the_edge(paper):
    sliver = [("metal4", "TOP", 0, 0, 10, 10), ("metal3", "BOTTOM", 0, 0, 10.005, 10)]
    edge = 10 * 70 * spread(80, 0.005)
    assert capacitances(sliver, paper)["TOP", "BOTTOM"] == pytest.approx(8.0 + edge / 1000, abs=1e-9)


# EDGES
def test_isolated_plate_matches_hand_calculation(paper):
    result = capacitances([("metal3", "P", 0, 0, 10, 4)], paper)
    assert result["P", SUBSTRATE] == pytest.approx((40 * 12 + 28 * 41) / 1000, abs=1e-9)


def test_line_fringes_onto_the_plate_below(paper):
    boxes = [("metal4", "LINE", 14.5, 10, 15.5, 20), ("metal3", "PLATE", 0, 0, 30, 30)]
    # the plate reaches past the halo on every side of the line
    fringe = 22 * 70 * spread(80, 8)
    assert capacitances(boxes, paper)["LINE", "PLATE"] == pytest.approx((10 * 80 + fringe) / 1000, abs=1e-9)


def test_facing_lines_couple_through_their_sidewalls(paper):
    boxes = [("metal3", "LEFT", 0, 0, 0.5, 10), ("metal3", "RIGHT", 1.5, 0, 2, 10)]
    result = capacitances(boxes, paper)
    assert result["LEFT", "RIGHT"] == pytest.approx(74 * 10 / (1.0 + 0.4) / 1000, abs=1e-9)
    # the neighbour takes the part of the facing edge's fringe that reaches past it
    substrate = 5 * 12 + 21 * 41 - 10 * 41 * (1 - spread(12, 1.0))
    assert result["LEFT", SUBSTRATE] == pytest.approx(substrate / 1000, abs=1e-9)


def test_neighbour_ends_the_fringe_field(paper):
    boxes = [("metal3", "LEFT", 0, 0, 0.5, 10), ("metal3", "RIGHT", 1.5, 0, 2, 10), ("metal2", "BELOW", 1.5, 0, 12, 10)]
    # all that is left is the upward fringe of met2's edge onto LEFT, 1.0 to 1.5 um away
    upward = 10 * 45 * (spread(90, 1.5) - spread(90, 1.0))
    assert capacitances(boxes, paper)["LEFT", "BELOW"] == pytest.approx(upward / 1000, abs=1e-9)


def test_fringe_upward_keeps_the_substrate_perimeter(paper):
    boxes = [("metal4", "TOP", -5, -5, 15, 15), ("metal3", "BOTTOM", 0, 0, 10, 10)]
    result = capacitances(boxes, paper)
    assert result["BOTTOM", SUBSTRATE] == pytest.approx((100 * 12 + 40 * 41) / 1000, abs=1e-9)
    assert result["TOP", "BOTTOM"] == pytest.approx((100 * 80 + 40 * 40 * spread(80, 5)) / 1000, abs=1e-9)


def test_sidewall_ends_at_the_halo(paper):
    inside = [("metal3", "LEFT", 0, 0, 0.5, 10), ("metal3", "RIGHT", 8.495, 0, 9, 10)]
    at = [("metal3", "LEFT", 0, 0, 0.5, 10), ("metal3", "RIGHT", 8.5, 0, 9, 10)]
    outside = [("metal3", "LEFT", 0, 0, 0.5, 10), ("metal3", "RIGHT", 8.505, 0, 9, 10)]
    assert capacitances(inside, paper)["LEFT", "RIGHT"] == pytest.approx(74 * 10 / (7.995 + 0.4) / 1000, abs=1e-9)
    assert ("LEFT", "RIGHT") not in capacitances(at, paper)
    assert ("LEFT", "RIGHT") not in capacitances(outside, paper)


# PAIRS
def test_pair_key_is_free_of_order(paper):
    boxes = [("metal5", "ZED", 0, 0, 10, 10), ("metal4", "ALPHA", 0, 0, 10, 6), ("metal3", "MID", 0, 0, 10, 10)]
    result = capacitances(boxes, paper)
    assert result["ZED", "ALPHA"] == result["ALPHA", "ZED"]
    assert result["MID", "ALPHA"] == result["ALPHA", "MID"]
    assert result["ALPHA", "ZED"] != pytest.approx(result["ALPHA", "MID"], abs=1e-6)
    assert dict(capacitances(list(reversed(boxes)), paper)) == pytest.approx(dict(result), abs=1e-12)


def test_swapped_nets_swap_the_pairs(paper):
    upper_first = capacitances([("metal4", "A", 0, 0, 10, 10), ("metal3", "B", 0, 0, 12, 12)], paper)
    lower_first = capacitances([("metal4", "B", 0, 0, 10, 10), ("metal3", "A", 0, 0, 12, 12)], paper)
    assert upper_first["A", "B"] == pytest.approx(lower_first["B", "A"], abs=1e-12)
    assert upper_first["A", SUBSTRATE] == pytest.approx(lower_first["B", SUBSTRATE], abs=1e-12)
    assert upper_first["A", SUBSTRATE] != pytest.approx(upper_first["B", SUBSTRATE], abs=1e-6)


def test_total_adds_every_pair_of_a_net(paper):
    result = capacitances([("metal4", "TOP", 0, 0, 10, 10), ("metal3", "BOTTOM", 0, 0, 10, 10)], paper)
    assert result.total("BOTTOM") == pytest.approx(result["TOP", "BOTTOM"] + result["BOTTOM", SUBSTRATE], abs=1e-12)


# SILICON VIEW AND EXTRACTION-ONLY TERM
PLATE = [("mimcap", "TOP", 0, 0, 40, 40), ("metal3", "BOTTOM", -1, -1, 41, 41),
         ("metal4", "TOP", 19, 19, 21, 21), ("mimcc", "TOP", 19.5, 19.5, 20.5, 20.5)]
SHIELD = ("metal5", "SHIELD", -2, -2, 42, 42)


def test_pad_inside_a_plate_couples_to_its_bottom_plate_only_in_the_deck(paper):
    deck = capacitances(PLATE, paper)
    assert deck["BOTTOM", "TOP"] >= 4 * 80 / 1000
    assert ("BOTTOM", "TOP") not in silicon(PLATE, paper)
    assert screened(PLATE, paper)["BOTTOM", "TOP"] == pytest.approx(deck["BOTTOM", "TOP"], abs=1e-9)


def test_shield_above_faces_the_top_plate_in_silicon(paper):
    boxes = PLATE + [SHIELD]
    deck, real = capacitances(boxes, paper), silicon(boxes, paper)
    assert deck["BOTTOM", "SHIELD"] > deck["SHIELD", "TOP"]
    assert real["SHIELD", "TOP"] > real["BOTTOM", "SHIELD"]
    # the plate less the pad faces met5 across met3 to met5 (20 aF/um2)
    assert real["SHIELD", "TOP"] >= (1600 - 4) * 20 / 1000


def test_extraction_only_term_is_the_deck_less_silicon(paper):
    boxes = PLATE + [SHIELD]
    deck, real, term = capacitances(boxes, paper), silicon(boxes, paper), screened(boxes, paper)
    for pair in set(deck) | set(real):
        assert term.get(pair, 0.0) == pytest.approx(deck.get(pair, 0.0) - real.get(pair, 0.0), abs=1e-9), pair
    assert term["SHIELD", "TOP"] < 0


def test_silicon_is_the_deck_away_from_a_plate(paper):
    boxes = [("mimcap", "TOP", 30, 0, 40, 10), ("metal3", "B", 0, 0, 10, 10), ("metal4", "A", 0, 0, 10, 10)]
    deck, real = capacitances(boxes, paper), silicon(boxes, paper)
    assert real["A", "B"] == pytest.approx(deck["A", "B"], abs=1e-9)
    assert real["A", "B"] >= 100 * 80 / 1000
    assert len(screened(boxes, paper)) == 0


# MISSING OR GARBLED INPUT
def test_missing_tech_file_fails_naming_it(tmp_path):
    with pytest.raises(ParasiticsError, match="nokit"):
        coefficients(kit="nokit", pdk_root=tmp_path)
    with pytest.raises(ParasiticsError, match="absent.tech"):
        coefficients(path=tmp_path / "absent.tech")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ParasiticsError, match="PDK_ROOT"):
        coefficients()


@pytest.mark.parametrize(
    "line, named",
    [
        (" defaultoverlap allm4 metal4 allm3 metal3 80", "metal4 over metal3"),
        (" defaultsideoverlap allm3 metal3 allm4 metal4 40", "metal3 edges to metal4"),
        (" defaultareacap allm5 metal5 6", "defaultareacap for metal5"),
        (" defaultsidewall allm2 metal2 50 0.3", "defaultsidewall for metal2"),
        (" planeorder metal4 7", "planeorder for metal4"),
        ("  metal4 metal4,m4,met4", "metal4"),
        (" sidehalo 8", "sidehalo"),
    ],
)
def test_missing_tech_line_fails_naming_it(tmp_path, line, named):
    with pytest.raises(ParasiticsError, match=named):
        coefficients(path=write_tech(tmp_path, drop=[line]))


def test_missing_extract_section_fails_naming_it(tmp_path):
    path = write_tech(tmp_path, replace=[("\nextract\n", "\nextraction\n")])
    with pytest.raises(ParasiticsError, match="no extract section"):
        coefficients(path=path)


def test_garbled_coefficient_fails(tmp_path):
    path = write_tech(tmp_path, replace=[("allm3 metal3 12\n", "allm3 metal3 12,4\n")])
    with pytest.raises(ParasiticsError, match="'12,4' is not a number"):
        coefficients(path=path)


def test_repeated_coefficient_fails(tmp_path):
    path = write_tech(tmp_path, replace=[("variants (si)\n", "variants (si),()\n")])
    with pytest.raises(ParasiticsError, match="more than once"):
        coefficients(path=path)


def test_lambda_units_fail(tmp_path):
    with pytest.raises(ParasiticsError, match="not microns"):
        coefficients(path=write_tech(tmp_path, replace=[("units microns", "units lambda")]))


@pytest.mark.parametrize(
    "box, message",
    [
        (("metal1", "N", 0, 0, 1, 1), "metal1"),
        (("metal3", "N", 0, 0, 1, 0), "empty"),
        (("metal3", "N", 0, 0, 1, float("nan")), "finite"),
        (("metal3", "N", 0, 0, 1), "layer, net"),
        (("metal3", "", 0, 0, 1, 1), "net"),
        (("metal3", SUBSTRATE, 0, 0, 1, 1), "net"),
    ],
)
def test_garbled_box_fails(paper, box, message):
    with pytest.raises(ParasiticsError, match=message):
        capacitances([box, ("metal3", "OTHER", 5, 5, 6, 6)], paper)


def test_shorted_nets_fail(paper):
    with pytest.raises(ParasiticsError, match="overlaps"):
        capacitances([("metal3", "A", 0, 0, 2, 2), ("metal3", "B", 1, 1, 3, 3)], paper)
    with pytest.raises(ParasiticsError, match="touch"):
        capacitances([("metal3", "A", 0, 0, 2, 2), ("metal3", "B", 2, 0, 3, 2)], paper)


# AGAINST MAGIC
def magic_couplings(boxes, folder):
    script = ["drc off", "load probe -silent"]
    for layer, _, x0, y0, x1, y1 in boxes:
        script += [f"box {x0}um {y0}um {x1}um {y1}um", f"paint {layer}"]
    for index, (layer, net, x0, y0, x1, y1) in enumerate(boxes, start=1):
        script += [f"box {x0}um {y0}um {x0 + 0.1}um {y0 + 0.1}um", f"label {net} c {layer}", f"port make {index}"]
    script += ["extract no resistance", "extract all", "ext2spice lvs", "ext2spice cthresh 0",
               "ext2spice subcircuit top on", "ext2spice -o probe.spice", "quit -noprompt"]
    (folder / "probe.tcl").write_text("\n".join(script) + "\n")
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    subprocess.run([shutil.which("magic") or "magic", "-dnull", "-noconsole", "-rcfile", str(rc), "probe.tcl"],
                   cwd=folder, env={**os.environ, "HOME": str(folder)}, stdin=subprocess.DEVNULL,
                   capture_output=True, timeout=120, check=True)
    found = {}
    for line in (folder / "probe.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) == 4 and words[0].startswith("C") and words[3].endswith("f"):
            nets = tuple(sorted(SUBSTRATE if net == "VSUBS" else net for net in words[1:3]))
            found[nets] = found.get(nets, 0.0) + float(words[3][:-1])
    if not found:
        raise AssertionError(f"no capacitor in {folder / 'probe.spice'}")
    return found


def test_estimate_matches_magic(tmp_path):
    boxes = [
        ("metal3", "PLATE", 0, 0, 6, 6),
        ("metal4", "TOP", 1, 1, 5, 5),
        ("metal5", "SHIELD", 2, -2, 4, 8),
        ("metal2", "WIRE", 7, 0, 7.5, 6),
        ("metal3", "SIDE", 8, -1, 8.5, 7),
        ("metal2", "UNDER", -3, 2.5, 6.5, 3.5),
    ]
    magic = magic_couplings(boxes, tmp_path)
    ours = capacitances(boxes, coefficients())
    assert {pair for pair, value in magic.items() if value > 0.005} == {p for p, v in ours.items() if v > 0.005}
    for pair, value in magic.items():
        assert ours.get(pair, 0.0) == pytest.approx(value, rel=0.01, abs=1e-4), pair
