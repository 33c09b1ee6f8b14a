import math
import shutil
from pathlib import Path

import pytest

from jester_column import devices, gmid, spec

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "cases" / "gmid"
CORNERS = ("tt_hot", "ss_cold")
BOLTZMANN = 8.617333e-5                      # V/K, k/q
COX = 3.9 * 8.854e-12 / 11.6e-9 * 1e3        # fF/um^2, toxe of the kit's nhv model cards
LINT = 0.0765                                # um a side, lint of the nhv model cards
MOBILITY = 400                               # cm^2/Vs of electrons at 300 K


@pytest.fixture(scope="module")
def specification():
    return spec.load(ROOT / spec.LIMITS, ROOT / spec.INPUTS)


@pytest.fixture(scope="module")
def simulated(specification, tmp_path_factory):
    """Both corners through a counting run, so the cache tests can see every ngspice call."""
    cache = tmp_path_factory.mktemp("gmid")
    outputs = []

    def run(text):
        outputs.append(gmid._run(text))
        return outputs[-1]

    found = {(name, kind): gmid.tables(specification.corner(name), kind, cache=cache, run=run)
             for name in CORNERS for kind in gmid.KINDS}
    return {"tables": found, "cache": cache, "outputs": outputs, "run": run}


@pytest.fixture(scope="module")
def tables(simulated):
    return simulated["tables"]


def thermal(corner):
    return BOLTZMANN * (corner.temp + 273.15)


# HAND CALCULATIONS
@pytest.mark.parametrize("kind", gmid.KINDS)
@pytest.mark.parametrize("name", CORNERS)
@pytest.mark.parametrize("overdrive", [-0.2, 0.1, 0.5])
def test_gm_against_the_slope_of_the_tables_own_current(tables, name, kind, overdrive):
    table = tables[name, kind]
    step = table.vgs[1] - table.vgs[0]
    vgs = round((table.vth(1.0, 0.0) + overdrive) / step) * step
    point = table.at(1.0, 0.0, vgs=vgs)
    above = table.at(1.0, 0.0, vgs=vgs + step).density
    below = table.at(1.0, 0.0, vgs=vgs - step).density
    slope = (above - below) / (2 * step)
    assert point.gm_over_id * point.density * 1e6 == pytest.approx(slope * 1e6, rel=0.02)


@pytest.mark.parametrize("kind", gmid.KINDS)
@pytest.mark.parametrize("vsb", [0.0, 0.6])
@pytest.mark.parametrize("name", CORNERS)
def test_weak_inversion_slope_factor_is_at_least_one(tables, specification, name, kind, vsb):
    table = tables[name, kind]
    point = table.at(1.0, vsb, vgs=table.vth(1.0, vsb) - 0.3)
    assert 0 < point.gm_over_id < 1 / thermal(specification.corner(name))


NFET_SLOPE = pytest.mark.xfail(strict=True, reason="the kit's nhv model gives a weak-inversion slope factor of 2.01 "
                                                   "to 2.19 at L = 1 um, 0.3 V below threshold, at all six corners")


@pytest.mark.parametrize("kind", [pytest.param("n", marks=NFET_SLOPE), "p"])
@pytest.mark.parametrize("vsb", [0.0, 0.6])
@pytest.mark.parametrize("name", CORNERS)
def test_weak_inversion_slope_factor_is_at_most_two(tables, specification, name, kind, vsb):
    table = tables[name, kind]
    point = table.at(1.0, vsb, vgs=table.vth(1.0, vsb) - 0.3)
    assert point.gm_over_id > 1 / (2 * thermal(specification.corner(name)))


@pytest.mark.parametrize("name", CORNERS)
def test_nfet_current_against_the_square_law(tables, specification, name):
    # ID / W = mu Cox (Vgs - Vth)^2 / (2 L) at 0.5 V overdrive and L = 4 um, with a textbook 400 cm^2/Vs
    # falling as T^-1.5. The model's mobility also falls with the vertical field and its channel is
    # 0.15 um short, which together stay within a factor 1.3.
    table = tables[name, "n"]
    vth = table.vth(4.0, 0.0)
    mobility = MOBILITY * ((thermal(specification.corner(name)) / BOLTZMANN) / 300) ** -1.5
    hand = mobility * 1e8 * COX * 1e-15 * 0.5 ** 2 / (2 * 4.0) * 1e6    # uA/um
    simulated = table.at(4.0, 0.0, vgs=vth + 0.5).density * 1e6
    assert hand / 1.3 < simulated < hand * 1.3


def test_nfet_gate_capacitance_in_saturation(tables):
    # Two thirds of Cox W L over the channel left by lint, with overlaps adding about a tenth.
    table = tables["tt_hot", "n"]
    hand = 2 / 3 * COX * (4.0 - 2 * LINT)
    point = table.at(4.0, 0.0, vgs=table.vth(4.0, 0.0) + 0.5)
    assert point.cgg * 1e15 == pytest.approx(hand, rel=0.15)


@pytest.mark.parametrize("kind", gmid.KINDS)
def test_reverse_body_bias_raises_threshold(tables, kind):
    table = tables["tt_hot", kind]
    for length in table.lengths:
        assert table.vth(length, 0.6) - table.vth(length, 0.0) > 0.1
        assert table.at(length, 0.6, vgs=1.5).density < table.at(length, 0.0, vgs=1.5).density


def test_pfet_reported_as_magnitudes(tables):
    table = tables["tt_hot", "p"]
    points = [table.at(1.0, 0.0, vgs=vgs) for vgs in (0.5, 1.0, 1.5, 2.0, 3.3)]
    assert all(earlier.density < later.density for earlier, later in zip(points, points[1:]))
    assert all(point.gm_over_id > 0 and point.gds_over_id > 0 and point.cgg > 0 for point in points)
    assert 0.6 < table.vth(1.0, 0.0) < 1.2
    assert 10 < table.at(1.0, 0.0, vgs=3.3).density * 1e6 < 1000


def test_pfet_weaker_than_nfet(tables):
    for length in (0.5, 1.0, 2.0, 4.0):
        assert tables["tt_hot", "p"].at(length, 0.0, vgs=3.3).density < tables["tt_hot", "n"].at(length, 0.0, vgs=3.3).density


# LOOKUPS
def test_lookups_agree(tables):
    table = tables["ss_cold", "n"]
    point = table.at(2.0, 0.0, density=1e-6)
    assert point.density * 1e6 == pytest.approx(1.0, rel=1e-3)
    again = table.at(2.0, 0.0, gm_over_id=point.gm_over_id)
    assert again.vgs * 1e3 == pytest.approx(point.vgs * 1e3, abs=1)
    assert again.density * 1e6 == pytest.approx(1.0, rel=0.02)


def test_longer_device_has_less_gds(tables):
    table = tables["tt_hot", "n"]
    short = table.at(0.5, 0.0, density=1e-6).gds_over_id
    long = table.at(4.0, 0.0, density=1e-6).gds_over_id
    assert long < short / 4


@pytest.mark.parametrize("ask, says", [
    (dict(length=3.0, vsb=0.0, vgs=1.0), r"length 3.0 um was not simulated; known 0.5, 1, 2, 4"),
    (dict(length=1.0, vsb=0.3, vgs=1.0), r"body bias 0.3 V was not simulated"),
    (dict(length=1.0, vsb=0.0, gm_over_id=40.0), r"gm/ID 40 1/V is beyond the table's range"),
    (dict(length=1.0, vsb=0.0, gm_over_id=0.5), r"gm/ID 0.5 1/V is beyond the table's range"),
    (dict(length=1.0, vsb=0.0, density=1e-2), r"current density 0.01 A/um is beyond"),
    (dict(length=1.0, vsb=0.0, density=-1e-6), r"current density -1e-06 A/um is beyond"),
    (dict(length=1.0, vsb=0.0, vgs=3.31), r"vgs 3.31 V is beyond the sweep"),
    (dict(length=1.0, vsb=0.0, vgs=-0.01), r"vgs -0.01 V is beyond the sweep"),
    (dict(length=1.0, vsb=0.0, vgs=math.nan), r"vgs nan is not a number"),
    (dict(length=1.0, vsb=0.0), r"give exactly one of"),
    (dict(length=1.0, vsb=0.0, vgs=1.0, density=1e-6), r"give exactly one of"),
])
def test_bad_lookup_refused(tables, ask, says):
    with pytest.raises(gmid.GmidError, match=says):
        tables["tt_hot", "n"].at(**ask)


@pytest.mark.parametrize("kind", gmid.KINDS)
def test_gm_over_id_just_inside_both_ends(tables, kind):
    table = tables["ss_cold", kind]
    ratio = [table.at(2.0, 0.0, vgs=v).gm_over_id for v in table.vgs]
    least, greatest = table.gm_over_id_range(2.0, 0.0)
    top = ratio.index(greatest)
    assert ratio[top - 1] <= greatest and all(a > b for a, b in zip(ratio[top:], ratio[top + 1:]))
    assert least == ratio[-1]
    assert table.at(2.0, 0.0, gm_over_id=greatest).vgs == pytest.approx(table.vgs[top])
    assert table.at(2.0, 0.0, gm_over_id=least).vgs == pytest.approx(table.vgs[-1])
    with pytest.raises(gmid.GmidError, match="beyond"):
        table.at(2.0, 0.0, gm_over_id=greatest * 1.001)
    with pytest.raises(gmid.GmidError, match="beyond"):
        table.at(2.0, 0.0, gm_over_id=least * 0.999)


def synthetic(ratio, current):
    """Tables of one made-up curve on a 0.1 V grid, width 1 um."""
    curve = {"id": current, "gm": [r * i for r, i in zip(ratio, current)], "gds": [0.01 * i for i in current],
             "vth": [0.5] * len(current), "cgg": [1e-15] * len(current)}
    return gmid.Tables(kind="n", corner="made up", temp=27.0, width=1.0, lengths=(1.0,), body=(0.0,),
                       vgs=tuple(0.1 * index for index in range(len(current))), table=((curve,),))


RISING = [1e-9, 1e-8, 1e-7, 1e-6, 3e-6, 6e-6, 1e-5]


@pytest.mark.parametrize("ratio, least, greatest, top", [
    ([30, 20, 21, 22, 15, 8, 4], 4, 22, 3),
    ([20, 21, 30, 15, 8, 4, 2], 2, 30, 2),
    ([30, 25, 20, 15, 10, 5, 2], 2, 30, 0),
    ([30, 25, 20, 15, 10, 10, 2], 2, 10, 5),
])
def test_gm_over_id_branch_of_a_made_up_curve(ratio, least, greatest, top):
    table = synthetic(ratio, RISING)
    assert table.gm_over_id_range(1.0, 0.0) == pytest.approx((least, greatest))
    assert table.at(1.0, 0.0, gm_over_id=greatest).vgs == pytest.approx(0.1 * top)
    with pytest.raises(gmid.GmidError, match="beyond"):
        table.at(1.0, 0.0, gm_over_id=greatest + 0.01)


@pytest.mark.parametrize("current, least", [
    (RISING, 1e-9),
    ([5e-9, 1e-9, 1e-7, 1e-6, 3e-6, 6e-6, 1e-5], 1e-9),
    ([1e-9, 5e-9, 1e-9, 1e-6, 3e-6, 6e-6, 1e-5], 1e-9),
    ([1e-9, 1e-9, 2e-9, 1e-6, 3e-6, 6e-6, 1e-5], 1e-9),
])
def test_density_branch_of_a_made_up_curve(current, least):
    table = synthetic([10] * 7, current)
    assert table.at(1.0, 0.0, density=least).density * 1e9 == pytest.approx(least * 1e9)
    assert table.at(1.0, 0.0, density=1e-5).vgs == pytest.approx(0.6)
    with pytest.raises(gmid.GmidError, match="beyond"):
        table.at(1.0, 0.0, density=least * 0.99)


def test_unknown_kind_refused(specification):
    with pytest.raises(gmid.GmidError, match="kind 'x' unknown"):
        gmid.tables(specification.corner("tt_hot"), "x")


# CACHE
def test_second_call_reads_the_cache(simulated, specification):
    before = len(simulated["outputs"])
    for name in CORNERS:
        for kind in gmid.KINDS:
            again = gmid.tables(specification.corner(name), kind, cache=simulated["cache"], run=simulated["run"])
            assert again == simulated["tables"][name, kind]
    assert len(simulated["outputs"]) == before == len(CORNERS)


def test_changed_corner_reruns(simulated):
    def refuse(text):
        raise AssertionError("a changed deck must rerun")

    request = gmid.Request(process="tt", temp=27.0, vdd=3.3)
    with pytest.raises(AssertionError, match="rerun"):
        gmid.simulate(request, cache=simulated["cache"], run=refuse)
    with pytest.raises(AssertionError, match="rerun"):
        gmid.simulate(gmid.Request(process="tt", temp=85.0, vdd=3.3, lengths=(1.0,)), cache=simulated["cache"],
                      run=refuse)


# FAILURES
def test_missing_ngspice_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(gmid.GmidError, match="ngspice is not on PATH"):
        gmid._run("* nothing\n.end\n")


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(devices.DeviceError, match="nokit"):
        gmid.simulate(gmid.Request(process="tt", temp=27.0, vdd=3.3), kit="nokit", cache=tmp_path)


def test_unknown_process_fails(tmp_path):
    with pytest.raises(devices.DeviceError, match="no section 'xx'"):
        gmid.simulate(gmid.Request(process="xx", temp=27.0, vdd=3.3), cache=tmp_path)


def flip(data, column):
    """The data with one column's sign changed."""
    rows = [line.split() for line in data.splitlines() if line.strip()]
    index = [name.lower() for name in rows[0]].index(column)
    for row in rows[1:]:
        row[index] = row[index][1:] if row[index].startswith("-") else "-" + row[index]
    return "\n".join(" ".join(row) for row in rows) + "\n"


def cut(data, row):
    """The data with the last value of one row left off."""
    lines = data.splitlines()
    lines[row] = lines[row].rsplit(None, 1)[0]
    return "\n".join(lines) + "\n"


PFET_ID = f"@m.xpl1b0.m{gmid.PFET}[id]"


@pytest.mark.parametrize("garble, says", [
    (lambda log, data: (log.replace("GMID END", ""), data), "no end mark"),
    (lambda log, data: (log, "\n".join(data.splitlines()[:-1])), "330 sweep points, expected 331"),
    (lambda log, data: (log, "\n".join(data.splitlines()[:1])), "0 sweep points"),
    (lambda log, data: (log, ""), "header"),
    (lambda log, data: (log, data.replace("[gm]", "[gmbs]", 1)), "header"),
    (lambda log, data: (log, cut(data, 3)), "short"),
    (lambda log, data: (log, data.replace("e-", "x-", 1)), "could not convert"),
    (lambda log, data: (log, data.replace(data.splitlines()[5].split()[3], "nan", 1)), "not finite"),
    (lambda log, data: (log, flip(data, PFET_ID)), "id of pl1b0 is not positive"),
    (lambda log, data: (log, flip(data, "i(vdpl1b0)")), "drain current of pl1b0"),
])
def test_garbled_output_fails(simulated, garble, says):
    log, data = garble(*simulated["outputs"][0])
    with pytest.raises(gmid.GmidError, match=says):
        gmid.parse(log, data, gmid.Request(process="tt", temp=85.0, vdd=3.3))


@pytest.mark.parametrize("changes, says", [
    ({"lengths": ()}, "no lengths"),
    ({"lengths": (1.0, 1.0)}, "length is listed twice"),
    ({"lengths": (0.0, 1.0)}, "length 0.0"),
    ({"body": (0.0, 3.3)}, "body bias 3.3"),
    ({"body": (-0.1,)}, "body bias -0.1"),
    ({"step": 0.007}, "does not divide"),
    ({"width": math.nan}, "width nan"),
    ({"process": "tt ss"}, "not a library section"),
])
def test_bad_request_refused(changes, says):
    values = dict(process="tt", temp=27.0, vdd=3.3)
    values.update(changes)
    with pytest.raises(gmid.GmidError, match=says):
        gmid.Request(**values).check()


# MISMATCH
@pytest.mark.parametrize("kind, avt", [("n", 8.2), ("p", 12.0)])
def test_kit_mismatch(kind, avt):
    found = gmid.mismatch(kind)
    assert found.avt == pytest.approx(avt, rel=1e-9)
    assert found.abeta == 0.0
    assert found.avt_source == f"continuous/models_global.spice sw_mm_vth0_{gmid.KINDS[kind]}"
    assert found.abeta_source.startswith("continuous/models_fet.spice:")
    # 2 x 2 um: sigma of Vt is Avt / 2
    assert found.sigma_vt(2, 2) == pytest.approx(avt / 2, rel=1e-9)
    assert found.sigma_beta(2, 2) == 0.0


def test_mismatch_refuses_a_bad_size():
    with pytest.raises(gmid.GmidError, match="w must be a positive number"):
        gmid.mismatch("n").sigma_vt(0, 1)


def kit(tmp_path, file, old="", new=""):
    """A copy of the fixture kit with one text replaced everywhere in one file."""
    shutil.copytree(FIXTURE, tmp_path, dirs_exist_ok=True)
    path = tmp_path / "sky130A" / "libs.tech" / "combined" / file
    text = path.read_text()
    if old:
        assert old in text
        path.write_text(text.replace(old, new))
    return tmp_path


FET = "continuous/models_fet.spice"
GLOBAL = "continuous/models_global.spice"
MISMATCH_DRAW = "mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"


@pytest.mark.parametrize("kind, avt", [("n", 8.2), ("p", 12.0)])
def test_fixture_reads_like_the_kit(tmp_path, kind, avt):
    found = gmid.mismatch(kind, pdk_root=kit(tmp_path, FET))
    assert found.avt == pytest.approx(avt, rel=1e-9) and found.abeta == 0.0
    assert found.form_source.startswith(f"{FET}:")


def test_draw_sigma_and_plain_mulu0_are_read(tmp_path):
    root = kit(tmp_path, FET, "* + mulu0  = sw_u0_sky130_fd_pr__nfet_g5v0d10v5", "+ mulu0 = sw_u0_sky130_fd_pr__nfet_g5v0d10v5")
    assert gmid.mismatch("n", pdk_root=root).avt == pytest.approx(8.2, rel=1e-9)
    root = kit(tmp_path, FET, "AGAUSS(0,1.0,1)/sqrt(l*w*mult)}", "AGAUSS(0,1.0,3)/sqrt(l*w*mult)}")
    assert gmid.mismatch("n", pdk_root=root).avt == pytest.approx(8.2 / 3, rel=1e-9)


@pytest.mark.parametrize("file, old, new, says", [
    (FET, "* + deltox", "+ deltox", "mismatch term deltox = .* is not understood"),
    (FET, "* + mulu0  = sw_u0_sky130_fd_pr__nfet_g5v0d10v5",
     f"+ mulu0 = {{sw_u0_sky130_fd_pr__nfet_g5v0d10v5*(1+0.02*{MISMATCH_DRAW})}}", "mismatch term mulu0 = .* is not understood"),
    (FET, "+ delvto = {swx_vth*", "* + delvto = {swx_vth*", "0 delvto mismatch terms"),
    (FET, f"+sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5*{MISMATCH_DRAW}}}", "}", "0 delvto mismatch terms"),
    (FET, "AGAUSS(0,1.0,1)/sqrt(l*w*mult)}", "AGAUSS(0,1.0,1)/sqrt(l*w)}", "delvto = .* is not of the form"),
    (FET, "AGAUSS(0,1.0,1)/sqrt(l*w*mult)}", "AGAUSS(0,1.0x,1)/sqrt(l*w*mult)}", "delvto = .* is not of the form"),
    (FET, "+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_g5v0d10v5+sw_vth0",
     f"+ swx_vth = {{sw_vth0_sky130_fd_pr__nfet_g5v0d10v5+0.001*{MISMATCH_DRAW}+sw_vth0", "mismatch term outside the device"),
    (FET, ".subckt  sky130_fd_pr__nfet_g5v0d10v5  d", ".subckt  sky130_fd_pr__nfet_g5v0d10v5_base  d",
     "defined 0 times"),
    (FET, ".subckt  sky130_fd_pr__nfet_g5v0d10v5  d g s b", ".subckt  sky130_fd_pr__nfet_g5v0d10v5  d g b s",
     "pins are not d g s b"),
    (GLOBAL, "= 8.200e-03", "= 8.2OOe-03", "is not a number"),
    (GLOBAL, "+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03", "+ sw_mm_other = 8.200e-03",
     "parameter sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 not defined"),
    (GLOBAL, "+ sw_vth0_sky130_fd_pr__nfet_g5v0d10v5_mc = 0",
     f"+ sw_vth0_sky130_fd_pr__nfet_g5v0d10v5_mc = {{0.002*{MISMATCH_DRAW}}}", "whose definition .* draws a mismatch"),
    (GLOBAL, "= 8.200e-03", "= -8.200e-03", "is not a positive threshold mismatch"),
])
def test_fixture_with_an_unknown_term_fails(tmp_path, file, old, new, says):
    with pytest.raises(devices.DeviceError, match=says):
        gmid.mismatch("n", pdk_root=kit(tmp_path, file, old, new))


def test_mismatch_unknown_kit_and_kind(tmp_path):
    with pytest.raises(devices.DeviceError, match="nokit"):
        gmid.mismatch("n", kit="nokit")
    with pytest.raises(gmid.GmidError, match="kind 'q' unknown"):
        gmid.mismatch("q")
