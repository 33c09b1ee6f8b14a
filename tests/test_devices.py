import math
import os
import re
import shutil
import statistics
import subprocess
from pathlib import Path

import pytest

from jester_column.devices import CAP_SECTIONS, MIM_CELL, DeviceError, kit_root, mim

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
