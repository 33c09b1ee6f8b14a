import math
import re
from pathlib import Path

import pytest

from jester_column import devices, mos, spec
from spice_run import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
VREF = 2.5
TAPS = 128
MIDDLE = 64
VOLTAGES = tuple((tap + 0.5) * VREF / TAPS for tap in range(TAPS))
WIDTHS = (0.99, 1.32)
LENGTH = 0.5
DIFFUSION = 0.29
COX = 3.9 * 8.854e-12 / 11.6e-9 * 1e3  # fF/um^2, toxe of the kit's nhv model cards


@pytest.fixture(scope="module")
def specification():
    return spec.load(ROOT / spec.LIMITS, ROOT / spec.INPUTS)


@pytest.fixture(scope="module")
def data(specification, tmp_path_factory):
    cache = tmp_path_factory.mktemp("mos")
    return {name: mos.switches(specification.corner(name), WIDTHS, LENGTH, DIFFUSION, VOLTAGES, cache=cache)
            for name in ("tt_cold", "tt_hot")}


# SECOND SIMULATION

def test_gate_resistance_against_a_forced_current(data, specification, tmp_path):
    corner = specification.corner("tt_hot")
    voltage = VOLTAGES[MIDDLE]
    library = devices.kit_root() / devices.LIBRARY
    log = run_ngspice(tmp_path, [
        "* transmission gate with 1 uA forced through it",
        f".lib {library} {corner.process}",
        f".temp {corner.temp}",
        f"Vdd vdd 0 dc {corner.vdd}",
        f"Va a 0 dc {voltage}",
        "Ib b 0 dc 1u",
        f"Xn a vdd b 0 {mos.NFET} w={WIDTHS[0]} l={LENGTH} ad={WIDTHS[0] * DIFFUSION} as={WIDTHS[0] * DIFFUSION} "
        f"pd={2 * (WIDTHS[0] + DIFFUSION)} ps={2 * (WIDTHS[0] + DIFFUSION)}",
        f"Xp a 0 b vdd {mos.PFET} w={WIDTHS[1]} l={LENGTH} ad={WIDTHS[1] * DIFFUSION} as={WIDTHS[1] * DIFFUSION} "
        f"pd={2 * (WIDTHS[1] + DIFFUSION)} ps={2 * (WIDTHS[1] + DIFFUSION)}",
        ".control", "op", "let ohm = (v(a) - v(b)) / 1u", "echo FORCED $&ohm", ".endc", ".end",
    ])
    forced = float(re.search(r"^FORCED (\S+)", log, re.MULTILINE).group(1))
    resistance, _, _ = data["tt_hot"].gate(*WIDTHS)
    # The forced current drops about 5 mV, so the gate is measured half that below the tap.
    assert resistance[MIDDLE] == pytest.approx(forced, rel=0.02)
    assert 1000 < forced < 20000


# HAND ESTIMATES

def test_nfet_resistance_against_the_square_law(data):
    # R = L / (mu Cox W (Vgs - Vth)) with mu = 400 cm^2/Vs and Vth = 0.8 V at the bottom tap. The
    # square law leaves out the mobility's fall with the vertical field and the source and drain
    # resistance, and the mobility is a textbook figure; together they stay within a factor 1.5.
    width = WIDTHS[0]
    hand = LENGTH / (0.04 * COX * 1e-3 * width * (3.3 - VOLTAGES[0] - 0.8))
    simulated = 1 / data["tt_cold"].conductance("n", width)[0]
    assert hand / 1.5 < simulated < hand * 1.5


def test_channel_share_of_the_terminal_capacitance(data):
    # On less off is half the channel, Cox W L / 2 with the model's lint of 76.5 nm a side.
    width = WIDTHS[0]
    hand = COX * (width - 0.04) * (LENGTH - 2 * 0.0765) / 2
    switch = data["tt_cold"]
    extra = (switch.capacitance("n", width, "on") - switch.capacitance("n", width, "off"))[0] * 1e15
    assert extra == pytest.approx(hand, rel=0.2)


def test_gate_is_worst_between_the_rails(data):
    resistance, _, _ = data["tt_cold"].gate(*WIDTHS)
    worst = max(range(TAPS), key=lambda tap: resistance[tap])
    assert 0.3 * TAPS < worst < TAPS - 1
    assert resistance[worst] > 2 * resistance[0]


def test_hot_nfet_conducts_less(data):
    assert data["tt_hot"].conductance("n", WIDTHS[0])[0] < data["tt_cold"].conductance("n", WIDTHS[0])[0]


def test_wider_gate_conducts_more(specification, data):
    narrow, _, _ = data["tt_cold"].gate(WIDTHS[0], WIDTHS[0])
    wide, _, _ = data["tt_cold"].gate(WIDTHS[1], WIDTHS[1])
    assert all(wide < narrow)


def test_unknown_width_refused(data):
    with pytest.raises(mos.MosError, match="width 1.0 um was not simulated"):
        data["tt_cold"].gate(1.0, 1.32)


# CACHE

def request(**changes):
    values = dict(process="tt", temp=-40.0, vdd=3.3, widths=(0.42, 0.84), length=LENGTH, diffusion=DIFFUSION,
                  voltages=(0.0, 1.25, 2.5), stride=1)
    values.update(changes)
    return mos.Request(**values)


@pytest.fixture(scope="module")
def output():
    library = devices.kit_root() / devices.LIBRARY
    return mos._run(mos.deck(request(), library))


def test_cache_reused_and_rerun_on_a_change(output, tmp_path):
    runs = []

    def run(text):
        runs.append(text)
        return output

    first = mos.simulate(request(), cache=tmp_path, run=run)
    again = mos.simulate(request(), cache=tmp_path, run=run)
    assert first == again and len(runs) == 1

    def refuse(text):
        raise AssertionError("a changed size must rerun")

    with pytest.raises(AssertionError, match="rerun"):
        mos.simulate(request(widths=(0.42, 0.85)), cache=tmp_path, run=refuse)
    with pytest.raises(AssertionError, match="rerun"):
        mos.simulate(request(temp=85.0), cache=tmp_path, run=refuse)


def test_missing_ngspice_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(mos.MosError, match="ngspice is not on PATH"):
        mos._run("* nothing\n.end\n")


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(devices.DeviceError, match="nokit"):
        mos.simulate(request(), kit="nokit", cache=tmp_path)


@pytest.mark.parametrize("garble, says", [
    (lambda log, data: (log.replace("MOS C 1 n0on", "MOS C 1 n0on x", 1), data), "unreadable line"),
    (lambda log, data: (re.sub(r"(?m)^MOS C 2 p1off .*\n", "", log), data), "values missing"),
    (lambda log, data: (log + "\n" + re.search(r"(?m)^MOS C 0 n0on .*$", log).group(0), data), "given twice"),
    (lambda log, data: (log.replace("MOS END", ""), data), "the end mark"),
    (lambda log, data: (log, "\n".join(data.splitlines()[:-1])), "sweep points"),
    (lambda log, data: (log, data.replace("i(vsn0on)", "i(vsn9on)")), "header"),
    (lambda log, data: (log, data.replace("e", "x", 20)), "header|not finite|could not convert"),
])
def test_garbled_output_fails(output, garble, says):
    log, data = garble(*output)
    with pytest.raises(mos.MosError, match=says):
        mos.parse(log, data, request())


@pytest.mark.parametrize("changes, says", [
    ({"widths": ()}, "no widths"),
    ({"widths": (0.42, 0.42)}, "listed twice"),
    ({"widths": (0.0, 0.42)}, "width 0.0"),
    ({"voltages": (0.0, 1.0, 2.5)}, "even, rising grid"),
    ({"voltages": (0.0, 3.4)}, "not within 0 to vdd"),
    ({"length": math.nan}, "length nan"),
])
def test_bad_request_refused(changes, says):
    with pytest.raises(mos.MosError, match=says):
        request(**changes).check()
