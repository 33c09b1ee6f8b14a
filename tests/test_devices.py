import math
import os
import re
import shutil
import statistics
import subprocess
from pathlib import Path

import pytest

from jester_column.devices import CAP_SECTIONS, MIM_CELL, DeviceError, kit_root, mim, xhigh_poly
from spice_run import run_ngspice as run_deck

FREQUENCY = 1e6
MISMATCH_UNITS = 400

# Capacitances are compared in fF. The absolute floor of 1e-12 in approx passes
# any two values given in F.
FF = 1e15


# HAND CALCULATION
def test_nominal_unit_matches_hand_calculation():
    # parameters_cap_nom.spice: sw_cap_mim_ca = 2e-15 F/um^2, sw_cap_mim_dw = 1.5e-07 m
    expected = 2 * (1 + 0.15) ** 2
    assert mim().capacitance(1, 1) * FF == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize(
    "corner, expected",
    [
        ("high", (2 + 0.23) * (1 + 0.15 + 0.095) ** 2),
        ("low", (2 - 0.22) * (1 + 0.15 - 0.095) ** 2),
    ],
)
def test_corner_unit_matches_hand_calculation(corner, expected):
    assert mim(corner=corner).capacitance(1, 1) * FF == pytest.approx(expected, rel=5e-3)


def test_parallel_units_match_hand_calculation():
    # three 2 x 3 um units: 3 x 2 fF/um^2 x 2.15 x 3.15 um^2
    assert mim().capacitance(2, 3, mult=3) * FF == pytest.approx(3 * 2 * 2.15 * 3.15, rel=5e-3)


def test_series_pair_matches_hand_calculation():
    # two 1 x 1 um units in series: half of 2 fF/um^2 x 1.15^2 um^2
    assert mim().series_pair(1, 1) * FF == pytest.approx(2 * 1.15 ** 2 / 2, rel=5e-3)


def test_sigma_matches_hand_calculation():
    # models_global.spice: sw_mm_cmim = 4.7e-3, drawn with AGAUSS(0, 1.0, 1)
    device = mim()
    assert device.sigma(1, 1) == pytest.approx(4.7e-3 / 1.15, rel=5e-3)
    assert device.sigma(5.6, 5.6) == pytest.approx(4.7e-3 / 5.75, rel=5e-3)
    assert device.sigma(1, 1, mult=4) == pytest.approx(device.sigma(1, 1) / 2)


def test_model_has_no_perimeter_term():
    device = mim()
    assert device.perimeter == 0.0
    assert device.edge_growth == pytest.approx(0.15)


def test_units_in_parallel_and_series():
    device = mim()
    unit = device.capacitance(2, 3) * FF
    assert device.capacitance(2, 3, mult=3) * FF == pytest.approx(3 * unit)
    assert device.series_pair(2, 3) * FF == pytest.approx(unit / 2)
    assert device.capacitance(3, 2) * FF == pytest.approx(unit)


def test_corners_in_order():
    nominal, high, low = (mim(corner=corner) for corner in ("nom", "high", "low"))
    for w, l in ((1, 1), (5.6, 5.6), (30, 30)):
        assert high.capacitance(w, l) > nominal.capacitance(w, l) > low.capacitance(w, l)
    assert high.density > nominal.density > low.density
    assert high.edge_growth > nominal.edge_growth > low.edge_growth


def test_sources_are_the_files_read():
    root = kit_root()
    for corner in CAP_SECTIONS:
        names = [path.relative_to(root).as_posix() for path in mim(corner=corner).sources]
        assert names[0] == "sky130.lib.spice"
        assert f"continuous/parameters_cap_{corner}.spice" in names


# ARGUMENT LIMITS
@pytest.mark.parametrize("w, l", [(0, 1), (1, 0), (-1, 1), (math.nan, 1), (math.inf, 1), ("1", 1)])
def test_bad_size_fails(w, l):
    with pytest.raises(ValueError):
        mim().capacitance(w, l)


@pytest.mark.parametrize("mult", [0, -1, 1.5, True])
def test_bad_mult_fails(mult):
    with pytest.raises(ValueError):
        mim().capacitance(1, 1, mult=mult)


def test_small_positive_size_works():
    assert mim().capacitance(1e-3, 1e-3) > 0


def test_unknown_corner_fails():
    with pytest.raises(DeviceError, match="typical"):
        mim(corner="typical")


# KIT LOCATION
def test_missing_kit_names_path():
    expected = Path(os.environ["PDK_ROOT"]) / "nokit"
    with pytest.raises(DeviceError, match=re.escape(str(expected))):
        kit_root("nokit")
    with pytest.raises(DeviceError, match=re.escape(str(expected))):
        mim(kit="nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DeviceError, match="PDK_ROOT"):
        kit_root()


# DAMAGED KIT COPIES
@pytest.fixture
def kit_copy(tmp_path):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    shutil.copytree(kit_root(), combined)
    return tmp_path, combined


def edit(path, pattern, replacement):
    text = path.read_text()
    changed, count = re.subn(pattern, replacement, text, count=1, flags=re.MULTILINE)
    assert count == 1, f"{pattern!r} not found in {path}"
    path.write_text(changed)


def test_unchanged_copy_reads_like_kit(kit_copy):
    pdk_root, _ = kit_copy
    copy, kit = mim(pdk_root=pdk_root), mim()
    assert copy.capacitance(5.6, 5.6) == kit.capacitance(5.6, 5.6)
    assert copy.sigma(5.6, 5.6) == kit.sigma(5.6, 5.6)


@pytest.mark.parametrize(
    "file, parameter, pattern, replacement",
    [
        ("continuous/parameters_cap_nom.spice", "sw_cap_mim_ca", r"(sw_cap_mim_ca = \{)2e-15", r"\g<1>two"),
        ("continuous/parameters_cap_nom.spice", "sw_cap_mim_dw", r"(sw_cap_mim_dw = \{1\.5e-07\+corner_factor\*)0\.0",
         r"\1zero"),
        ("continuous/models_global.spice", "sw_mm_cmim", r"(sw_mm_cmim = )4\.700e-03", r"\g<1>4.700e-O3"),
    ],
)
def test_garbled_parameter_names_file_and_parameter(kit_copy, file, parameter, pattern, replacement):
    pdk_root, combined = kit_copy
    edit(combined / file, pattern, replacement)
    with pytest.raises(DeviceError) as error:
        mim(pdk_root=pdk_root)
    assert str(combined / file) in str(error.value)
    assert parameter in str(error.value)


@pytest.mark.parametrize(
    "file, parameter",
    [
        ("continuous/parameters_cap_nom.spice", "sw_cap_mim_dw"),
        ("continuous/parameters_cap_nom.spice", "sw_cap_mim_ca"),
        ("continuous/models_global.spice", "sw_mm_cmim"),
    ],
)
def test_missing_parameter_fails(kit_copy, file, parameter):
    pdk_root, combined = kit_copy
    edit(combined / file, rf"^.*\b{parameter}\b.*\n", "")
    with pytest.raises(DeviceError, match=f"parameter {parameter} not defined in the files of section"):
        mim(pdk_root=pdk_root)


def test_duplicate_parameter_fails(kit_copy):
    pdk_root, combined = kit_copy
    path = combined / "continuous/parameters_cap_nom.spice"
    path.write_text(path.read_text() + ".param sw_cap_mim_ca = 2.1e-15\n")
    with pytest.raises(DeviceError, match="sw_cap_mim_ca defined more than once"):
        mim(pdk_root=pdk_root)


def test_missing_include_fails(kit_copy):
    pdk_root, combined = kit_copy
    (combined / "continuous/parameters_cap_high.spice").unlink()
    with pytest.raises(DeviceError, match="parameters_cap_high.spice"):
        mim(corner="high", pdk_root=pdk_root)
    assert mim(corner="nom", pdk_root=pdk_root).density > 0


@pytest.mark.parametrize(
    "pattern, replacement",
    [
        (r"^(c1 c0\s+c1 c = \{carea\})$", r"\1\ncp c0 c1 c = {1e-16}"),
        (r"(carea = \{sw_cap_mim_ca\*wc\*lc)", r"\1*1.01"),
        (r"(\.subckt\s+sky130_fd_pr__cap_mim_m3_1) c0 c1", r"\1 c1 c0"),
    ],
)
def test_unrecognised_model_form_fails(kit_copy, pattern, replacement):
    pdk_root, combined = kit_copy
    edit(combined / "continuous/models_capacitors.spice", pattern, replacement)
    with pytest.raises(DeviceError, match=MIM_CELL):
        mim(pdk_root=pdk_root)


def test_process_monte_carlo_section_refused(kit_copy):
    pdk_root, combined = kit_copy
    edit(combined / "sky130.lib.spice", r"(\.lib tt\n\.param MC_MM_SWITCH=0\n\.param MC_PR_SWITCH=)0", r"\g<1>1")
    with pytest.raises(DeviceError, match="Monte Carlo"):
        mim(pdk_root=pdk_root)


# NGSPICE
def run_ngspice(folder, section, instances, options=""):
    """Capacitance of each instance from an AC run, as a list in F."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    settings = ["set ngbehavior=hsa", "set skywaterpdk", "set ng_nomodcheck", "set num_threads=1"]
    (folder / ".spiceinit").write_text("\n".join(settings) + "\n")

    library = kit_root() / "sky130.lib.spice"
    lines = [f"* {MIM_CELL} capacitance, section {section}", f".lib {library} {section}"]
    if options:
        lines.append(options)
    for index, instance in enumerate(instances):
        lines.append(f"V{index} top{index} 0 dc 0 ac 1")
        lines.append(f"XC{index} top{index} 0 {MIM_CELL} {instance}")
    lines += [".control", "set numdgt=10", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    # The source current flows out of the top plate, so its imaginary part is negative.
    for index in range(len(instances)):
        lines.append(f"let cap{index} = -imag(i(V{index}))/(2*pi*{FREQUENCY:g})")
    lines.append("print " + " ".join(f"cap{index}" for index in range(len(instances))))
    lines += [".endc", ".end"]
    (folder / "deck.cir").write_text("\n".join(lines) + "\n")

    environment = dict(os.environ, HOME=str(folder), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.cir"],
            cwd=folder, env=environment, capture_output=True, text=True, timeout=120,
        )
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice did not finish within 120 s in {folder}")
    (folder / "deck.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        pytest.fail(f"ngspice exited with {result.returncode}, see {folder / 'deck.log'}")

    values = dict(re.findall(r"^(cap\d+)\s*=\s*(\S+)\s*$", result.stdout, re.MULTILINE))
    missing = [index for index in range(len(instances)) if f"cap{index}" not in values]
    if missing:
        pytest.fail(f"ngspice printed no capacitance for instances {missing}, see {folder / 'deck.log'}")
    return [float(values[f"cap{index}"]) for index in range(len(instances))]


SIZES = [(1, 1), (5.6, 5.6), (2, 7)]


@pytest.mark.parametrize("corner", list(CAP_SECTIONS))
def test_ngspice_matches_model(tmp_path, corner):
    device = mim(corner=corner)
    instances = [f"w={w} l={l} mult=1 m=1" for w, l in SIZES]
    instances += ["w=1 l=1 mult=2 m=2", "w=1 l=1 mult=2"]
    simulated = run_ngspice(tmp_path, CAP_SECTIONS[corner], instances)

    for (w, l), value in zip(SIZES, simulated):
        assert value * FF == pytest.approx(device.capacitance(w, l) * FF, rel=1e-2), (corner, w, l)
    assert simulated[3] * FF == pytest.approx(device.capacitance(1, 1, mult=2) * FF, rel=1e-2)

    # mult alone leaves the kit capacitance at one unit
    assert simulated[4] * FF == pytest.approx(device.capacitance(1, 1) * FF, rel=1e-2)


def test_ngspice_mismatch_matches_sigma(tmp_path):
    device = mim()
    instances = ["w=1 l=1 mult=1 m=1"] * MISMATCH_UNITS
    simulated = run_ngspice(tmp_path, "tt_mm", instances, options=".option seed=11")

    mean = statistics.fmean(simulated)
    assert mean * FF == pytest.approx(device.capacitance(1, 1) * FF, rel=1e-2)

    # The estimate of a standard deviation from 400 draws has a relative error
    # of about 3.5 %, so a 12 % band is over three of those wide.
    assert statistics.stdev(simulated) / mean == pytest.approx(device.sigma(1, 1), rel=0.12)


# XHIGH POLY RESISTOR
def xhigh_hand(sheet, head_scale, w, l, temp=25):
    """One leg by hand from models_resistors.spice: leff = l - 0.0592, weff = w - 0.056, rhead0 =
    188.2 / (weff + 1.41), tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 on the body, -4.3e-4 and
    -1.3e-5 on the heads, tnom 25 C."""
    crowded = 0.0672 * max(0.69 - w, 0)
    dt = temp - 25
    body = sheet * (l - 0.0592) / (w - 0.056 - crowded) * (1 + (-1.47e-3 - 5e-7 * sheet) * dt + 2.7e-6 * dt ** 2)
    heads = 2 * 188.2 / (w - 0.056 - crowded + 1.41) * head_scale * (1 + -4.3e-4 * dt + -1.3e-5 * dt ** 2)
    return body, heads


@pytest.mark.parametrize("corner, sheet, head_scale", [("nom", 2000, 1.0), ("high", 2300, 1.125), ("low", 1700, 0.875)])
def test_xhigh_leg_matches_hand_calculation(corner, sheet, head_scale):
    # parameters_res_*.spice: rs = 2000 +- 300 ohm/sq, sw_poly_head_res = 1 +- 0.125
    device = xhigh_poly(corner=corner)
    body, heads = xhigh_hand(sheet, head_scale, 5.73, 3.0)
    assert device.sheet == sheet
    assert device.body(5.73, 3.0) == pytest.approx(body, rel=1e-6)
    assert device.heads(5.73) == pytest.approx(heads, rel=1e-6)
    assert device.resistance(5.73, 3.0) == pytest.approx(body + heads, rel=1e-6)


def test_xhigh_nominal_leg_in_ohm():
    # 2000 x 2.9408 / 5.674 + 2 x 188.2 / 7.084 = 1036.59 + 53.13 ohm
    assert xhigh_poly().resistance(5.73, 3.0) == pytest.approx(1089.72, abs=0.05)


def test_xhigh_narrow_leg_takes_current_crowding():
    body, heads = xhigh_hand(2000, 1.0, 0.35, 10.0)
    assert xhigh_poly().resistance(0.35, 10.0) == pytest.approx(body + heads, rel=1e-6)


@pytest.mark.parametrize("temp", [-40, 85])
def test_xhigh_temperature_matches_hand_calculation(temp):
    body, heads = xhigh_hand(2300, 1.125, 2.85, 4.0, temp)
    device = xhigh_poly(corner="high")
    assert device.body_tc1 == pytest.approx(-1.47e-3 - 5e-7 * 2300)
    assert device.resistance(2.85, 4.0, temp=temp) == pytest.approx(body + heads, rel=1e-6)


def test_xhigh_cold_is_higher_than_hot():
    device = xhigh_poly()
    assert device.resistance(5.73, 3.0, temp=-40) > device.resistance(5.73, 3.0) > device.resistance(5.73, 3.0, temp=85)


def test_xhigh_mismatch_matches_hand_calculation():
    # models_global.spice: 4.64 %um on the body over sqrt(w l), 6.3 % um^0.5 on both heads over sqrt(w)
    device = xhigh_poly()
    body, heads = xhigh_hand(2000, 1.0, 5.73, 2.7)
    expected = math.hypot(body * 0.0464 / math.sqrt(5.73 * 2.7), heads * 0.063 / math.sqrt(5.73)) / (body + heads)
    assert device.body_mismatch == pytest.approx(0.0464)
    assert device.head_mismatch == pytest.approx(0.063)
    assert device.sigma(5.73, 2.7) == pytest.approx(expected, rel=1e-9)
    assert 100 * device.sigma(5.73, 2.7) == pytest.approx(1.13, abs=0.01)


def test_xhigh_substrate_coefficient_matches_hand_calculation():
    # sub1..sub5 = 1.2, 41.26e-3, 8.697e-3, 24, 39.86, on v(sub, r1) + v(sub, r1)
    device = xhigh_poly()
    expected = (1.2 + 41.26e-3 * math.tanh(8.697e-3 * (-5.0 + 39.86))) / (1.2 + 41.26e-3 * math.tanh(8.697e-3 * 39.86))
    assert device.substrate_terminals == ("r1", "r1")
    assert device.substrate_factor({"r0": 0.0, "r1": 2.5}) == pytest.approx(expected, rel=1e-12)
    assert device.substrate_factor({"r0": 2.5, "r1": 0.0}) == 1.0
    # Higher above the substrate is lower in resistance, about 0.05 % a volt.
    assert 100 * (1 - expected) / 2.5 == pytest.approx(0.0526, abs=0.001)


def test_xhigh_widths_are_the_kit_wrappers():
    device = xhigh_poly()
    assert [width for _, width in device.widths] == [0.35, 0.69, 1.41, 2.85, 5.73]
    assert device.cell(5.73) == "sky130_fd_pr__res_xhigh_po_5p73"
    with pytest.raises(DeviceError, match="5.0 um"):
        device.cell(5.0)


def test_xhigh_unknown_corner_fails():
    with pytest.raises(DeviceError, match="typical"):
        xhigh_poly(corner="typical")


@pytest.mark.parametrize("w, l", [(0, 1), (5.73, 0), (5.73, 0.05), (math.nan, 1), ("5.73", 1)])
def test_xhigh_bad_size_fails(w, l):
    with pytest.raises(ValueError):
        xhigh_poly().resistance(w, l)


@pytest.mark.parametrize(
    "file, parameter",
    [
        ("continuous/parameters_res_nom.spice", "sw_sky130_fd_pr__res_xhigh_po_rs"),
        ("continuous/parameters_res_nom.spice", "sw_poly_head_res"),
        ("continuous/models_global.spice", "sw_mm_sky130_fd_pr__res_xhigh_po"),
        ("continuous/models_global.spice", "sw_mm_sky130_fd_pr__res_generic_po_head"),
    ],
)
def test_xhigh_missing_parameter_fails(kit_copy, file, parameter):
    pdk_root, combined = kit_copy
    edit(combined / file, rf"^.*\b{parameter}\b.*\n", "")
    with pytest.raises(DeviceError, match=f"parameter {parameter} not defined in the files of section"):
        xhigh_poly(pdk_root=pdk_root)


def test_xhigh_garbled_sheet_fails(kit_copy):
    pdk_root, combined = kit_copy
    path = combined / "continuous/parameters_res_high.spice"
    edit(path, r"(sw_sky130_fd_pr__res_xhigh_po_rs = \{2000\.0\+corner_factor\*)300\.0", r"\g<1>3OO")
    with pytest.raises(DeviceError, match="sw_sky130_fd_pr__res_xhigh_po_rs") as error:
        xhigh_poly(corner="high", pdk_root=pdk_root)
    assert str(path) in str(error.value)


@pytest.mark.parametrize(
    "pattern, replacement, says",
    [
        (r"(rhead0 = \{)188\.2/", r"\g<1>188.2*1.01/", "rhead0"),
        (r"(AGAUSS\(0,1\.0,1\)/sqrt\(w\*)l(\*mult\)\))", r"\1leff\2", "rbody"),
        (r"(\.model resbody r tc1 = \{-1\.47e-3-5e-7\*sw_sky130_fd_pr__res_xhigh_po_rs\}) tc2 = 2\.7e-6", r"\1",
         "tc2"),
        (r"\(sub1\+sub2\*tanh\(sub3\*\(min\(v\(sub,r1\)", r"(sub1+sub2*tanh(sub3*(max(v(sub,r1)", "body resistance"),
        (r"^(rend2 t2 r1 reshead r = \{rhead\})$", r"\1\nrpar r0 r1 1e9", None),
        (r"(\.subckt\s+sky130_fd_pr__res_xhigh_po) r0 r1 sub", r"\1 r1 r0 sub", "pins"),
    ],
)
def test_xhigh_unrecognised_model_form_fails(kit_copy, pattern, replacement, says):
    pdk_root, combined = kit_copy
    edit(combined / "continuous/models_resistors.spice", pattern, replacement)
    with pytest.raises(DeviceError, match=says or "sky130_fd_pr__res_xhigh_po"):
        xhigh_poly(pdk_root=pdk_root)


def test_xhigh_garbled_wrapper_fails(kit_copy):
    pdk_root, combined = kit_copy
    edit(combined / "rescap/sky130_fd_pr__model__res.model.spice",
         r"(x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=)2\.85 mult=mult", r"\g<1>2.85 mult=2")
    with pytest.raises(DeviceError, match="sky130_fd_pr__res_xhigh_po_2p85"):
        xhigh_poly(pdk_root=pdk_root)


def test_xhigh_ngspice_leg_matches_model(tmp_path):
    device = xhigh_poly()
    library = kit_root() / "sky130.lib.spice"
    lines = ["* xhigh_po leg at nom", f".lib {library} tt", ".option temp=25",
             "VA a 0 dc 0.01", "X1 a 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=3.0",
             "VB b 0 dc 0.01", "X2 b 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=12.5",
             ".control", "op", "print -0.01/i(VA)", "print -0.01/i(VB)", ".endc", ".end"]
    log = run_deck(tmp_path, lines)
    found = re.findall(r"^-0\.01/i\(v[ab]\)\s*=\s*(\S+)\s*$", log, re.MULTILINE | re.IGNORECASE)
    assert len(found) == 2, f"ngspice printed {found}, see {tmp_path / 'run.log'}"
    assert float(found[0]) == pytest.approx(device.resistance(5.73, 3.0), rel=1e-2)
    assert float(found[1]) == pytest.approx(device.resistance(1.41, 12.5), rel=1e-2)


# XHIGH POLY SUBSTRATE CAPACITANCE

@pytest.mark.parametrize("corner, scale", [("nom", 1.0), ("high", 1.19), ("low", 0.81)])
def test_xhigh_substrate_capacitance_matches_hand_calculation(corner, scale):
    # 0.106 fF/um^2 of poly over field oxide on (5.73 - 0.056) um x (2.47 + 2.08) um, times sw_fox_poly_cap
    found = xhigh_poly(corner=corner).substrate_capacitance(5.73, 2.47) * 1e15
    assert found == pytest.approx(0.106 * 5.674 * 4.55 * scale, rel=1e-6)


def test_xhigh_substrate_capacitance_garbled_fails(kit_copy):
    pdk_root, combined = kit_copy
    edit(combined / "continuous/models_capacitors.spice", r"c = \{l\*w\*crpf_precision", "c = {2*l*w*crpf_precision")
    with pytest.raises(DeviceError, match="sky130_fd_pr__model__parasitic__cap_p2ps"):
        xhigh_poly(pdk_root=pdk_root)


def test_xhigh_substrate_capacitance_length_garbled_fails(kit_copy):
    pdk_root, combined = kit_copy
    edit(combined / "continuous/models_resistors.spice", r"(xc1 r1 sub sky130_fd_pr__model__parasitic__cap_p2ps "
         r"w = \{weff\} l = \{l\+)2\.08", r"\g<1>3.08")
    with pytest.raises(DeviceError, match="different lengths"):
        xhigh_poly(pdk_root=pdk_root)


def test_xhigh_ngspice_substrate_capacitance_matches_model(tmp_path):
    # Both ends driven together, the substrate at AC ground: the current is j w C.
    device = xhigh_poly()
    library = kit_root() / "sky130.lib.spice"
    lines = ["* xhigh_po leg to substrate at nom", f".lib {library} tt", ".option temp=25",
             "VA a 0 dc 0 ac 1", "X1 a a 0 sky130_fd_pr__res_xhigh_po_5p73 l=2.47",
             ".control", "ac lin 1 1e6 1e6", "let c_ff = -imag(i(VA)) / (2 * pi * 1e6) * 1e15", "print c_ff",
             ".endc", ".end"]
    log = run_deck(tmp_path, lines)
    found = re.findall(r"^c_ff\s*=\s*(\S+)\s*$", log, re.MULTILINE | re.IGNORECASE)
    assert len(found) == 1, f"ngspice printed {found}, see {tmp_path / 'run.log'}"
    assert float(found[0]) == pytest.approx(device.substrate_capacitance(5.73, 2.47) * 1e15, rel=1e-2)
