import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from jester_column import sampling, spec

ROOT = Path(__file__).resolve().parents[1]
GAIN = 0.8             # line over FD of the hand-made transfer
CONDUCTANCE = 50e-6    # S of the hand-made line
FD_FARAD = 40e-15      # of the hand-made charge run
COUPLING = 0.01        # V the row select takes off an integrating FD in the hand-made run
DARK = 1.76            # V, the dark pixel's FD
DARK_LINE = 0.76       # V, the line of the pixel that stays dark
TRANSFER = ["v(linea)", f"@m.xa.xf.m{sampling.NFET}[gm]", f"@m.xa.xf.m{sampling.NFET}[gmbs]"]
CHARGE = ["v(fd_dark)", "v(line_dark)",
          *[f"v({node}{copy})" for copy in range(sampling.COPIES) for node in ("fd", "line")]]


@pytest.fixture(scope="module")
def specification():
    return spec.load(ROOT / spec.LIMITS, ROOT / spec.INPUTS)


# RUN TABLES
def table(scale, names, rows):
    return " ".join([scale, *names]) + "\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n"
                                                      for row in rows)


def transfer_rows(specification):
    """Both halves of the FD sweep, the test current out of the line and then into it."""
    points = round(specification.pixel.reset_drain / sampling.FD_STEP) + 1
    fd = np.arange(points) * sampling.FD_STEP
    rows = []
    for sign in (-1, 1):
        line = GAIN * fd - 0.6 + sign * sampling.TEST_CURRENT / CONDUCTANCE
        rows += [[point, level, 60e-6, 10e-6] for point, level in zip(fd, line)]
    return rows


def charge_rows():
    """The dark pixel steady; each integrating FD falls with its own charge and drops by COUPLING as its
    row is selected, from when its line follows it."""
    rows = []
    for moment in np.arange(0, sampling.READ + 1e-12, sampling.CHARGE_STEP):
        taken = min(max(moment - sampling.CHARGE_START, 0) / sampling.CHARGE_SPAN, 1)
        selected = moment > sampling.SELECT
        row = [moment, DARK, DARK_LINE]
        for charge in sampling.charges():
            fd = DARK - taken * charge / FD_FARAD - COUPLING * selected
            row += [fd, GAIN * fd - 0.6 if selected else 0.0]
        rows.append(row)
    return rows


def good(specification):
    log = "SAMPLING OVERDRIVE 0.35\nSAMPLING END\n"
    return log, transfer_rows(specification), charge_rows()


def parse(specification, log, transfer, charge, transfer_names=TRANSFER, charge_names=CHARGE):
    return sampling.parse_pixel(specification, log, table("v-sweep", transfer_names, transfer),
                                table("time", charge_names, charge))


# PIXEL RUN READER
def test_pixel_run_read_back(specification):
    found = parse(specification, *good(specification))
    assert found["reset_overdrive_v"] == 0.35
    assert found["fd_dark_v"] == pytest.approx(DARK, abs=1e-9)
    assert found["line_top_v"] == pytest.approx(DARK_LINE, abs=1e-9)
    assert len(found["fd_v"]) == round(specification.pixel.reset_drain / sampling.FD_STEP) + 1
    assert found["line_conductance_S"][60] * 1e6 == pytest.approx(CONDUCTANCE * 1e6, abs=1e-3)
    assert found["line_v"][80] == pytest.approx(GAIN * 80 * sampling.FD_STEP - 0.6, abs=1e-9)
    assert found["gm_S"][0] * 1e6 == pytest.approx(60.0, abs=1e-6)

    # the last row, at READ: 14 fC in 24 steps, the last copy 0.35 V down on 40 fF and 10 mV more once selected
    assert len(found["charge_C"]) == len(found["charge_fd_v"]) == len(found["charge_line_v"]) == sampling.COPIES
    assert found["charge_C"][0] == 0
    assert found["charge_C"][12] * 1e15 == pytest.approx(7.0, abs=1e-9)
    assert found["charge_C"][-1] * 1e15 == pytest.approx(14.0, abs=1e-9)
    assert (found["fd_dark_v"] - found["charge_fd_v"][0]) * 1e3 == pytest.approx(COUPLING * 1e3, abs=1e-6)
    assert found["charge_fd_v"][-1] * 1e3 == pytest.approx(1400.0, abs=1e-6)
    assert found["charge_line_v"][0] * 1e3 == pytest.approx(800.0, abs=1e-6)
    assert found["charge_line_v"][-1] * 1e3 == pytest.approx(520.0, abs=1e-6)


def drop_overdrive(log, transfer, charge):
    return "SAMPLING END\n", transfer, charge


def drop_end(log, transfer, charge):
    return "SAMPLING OVERDRIVE 0.35\n", transfer, charge


def overdrive_twice(log, transfer, charge):
    return "SAMPLING OVERDRIVE 0.35\n" + log, transfer, charge


def overdrive_garbled(log, transfer, charge):
    return log.replace("0.35", "0.3.5"), transfer, charge


def short_row(log, transfer, charge):
    return log, transfer[:50] + [transfer[50][:-1]] + transfer[51:], charge


def row_not_finite(log, transfer, charge):
    return log, transfer, charge[:30] + [[charge[30][0], math.nan, *charge[30][2:]]] + charge[31:]


def charge_row_short(log, transfer, charge):
    return log, transfer, charge[:40] + [charge[40][:-1]] + charge[41:]


def halves_unequal(log, transfer, charge):
    return log, transfer[:-1], charge


def halves_on_other_points(log, transfer, charge):
    half = len(transfer) // 2
    return log, transfer[:half] + [[row[0] + sampling.FD_STEP / 2, *row[1:]] for row in transfer[half:]], charge


def charge_ends_at_select(log, transfer, charge):
    return log, transfer, [row for row in charge if row[0] <= sampling.SELECT + 1e-12]


def one_row(log, transfer, charge):
    return log, transfer, charge[:1]


@pytest.mark.parametrize("edit", [drop_overdrive, drop_end, overdrive_twice, overdrive_garbled, short_row,
                                  charge_row_short, row_not_finite, halves_unequal, halves_on_other_points,
                                  charge_ends_at_select, one_row])
def test_pixel_reader_refuses_a_broken_run(specification, edit):
    with pytest.raises(sampling.SamplingError):
        parse(specification, *edit(*good(specification)))


@pytest.mark.parametrize("scale, refused", [(1 - 1e-7, False), (1 - 1e-5, True)])
def test_charge_run_just_inside_and_past_the_read(specification, scale, refused):
    log, transfer, charge = good(specification)
    charge[-1] = [sampling.READ * scale, *charge[-1][1:]]
    if refused:
        with pytest.raises(sampling.SamplingError, match="ends before the lines are read"):
            parse(specification, log, transfer, charge)
    else:
        assert parse(specification, log, transfer, charge)["charge_line_v"][-1] * 1e3 == pytest.approx(520.0, abs=1e-6)


@pytest.mark.parametrize("names", [TRANSFER[:2], [TRANSFER[0], TRANSFER[2], TRANSFER[1]]])
def test_pixel_reader_refuses_a_header_without_the_vectors(specification, names):
    with pytest.raises(sampling.SamplingError, match="does not list"):
        parse(specification, *good(specification), transfer_names=names)


@pytest.mark.parametrize("names", [CHARGE[:-1], ["v(fda)", *CHARGE[1:]],
                                   [*CHARGE[:2], CHARGE[3], CHARGE[2], *CHARGE[4:]]])
def test_pixel_reader_refuses_a_charge_header_without_the_vectors(specification, names):
    with pytest.raises(sampling.SamplingError, match="does not list"):
        parse(specification, *good(specification), charge_names=names)


# PIXEL RUN
def sink_fingers(text):
    return [line.split()[-2] for line in text.splitlines() if line.startswith("XS") and " VBN " in line]


def test_pixel_deck_writes_what_the_reader_reads(specification):
    text = sampling.pixel_deck(specification, specification.corner("tt_hot"), "models.lib", 6.66)
    lines = text.splitlines()
    [written] = [line.split()[2:] for line in lines if line.startswith(f"wrdata {sampling.PIXEL_DATA[1]} ")]
    assert written == CHARGE
    assert len([line for line in lines if line.startswith("Iph")]) == sampling.COPIES

    # 6.66 um is two fingers of 3.33 um
    assert sink_fingers(text) == ["w=3.33", "w=3.33"]


def test_pixel_run_by_width(specification, tmp_path):
    log, transfer, charge = good(specification)
    tables = {sampling.PIXEL_DATA[0]: table("v-sweep", TRANSFER, transfer),
              sampling.PIXEL_DATA[1]: table("time", CHARGE, charge)}
    decks = []

    def run(text, data):
        decks.append(text)
        return log, tables

    corner = specification.corner("tt_hot")
    found = sampling.pixel(specification, corner, 6.66, cache=tmp_path, run=run)
    assert found.fd_dark == pytest.approx(DARK, abs=1e-9)
    assert found.charge_line[-1] * 1e3 == pytest.approx(520.0, abs=1e-6)

    # The cached run serves the same width; another width is run again.
    sampling.pixel(specification, corner, 6.66, cache=tmp_path, run=run)
    assert len(decks) == 1
    sampling.pixel(specification, corner, 8.0, cache=tmp_path, run=run)
    assert len(decks) == 2
    assert sink_fingers(decks[0]) == ["w=3.33", "w=3.33"]
    assert sink_fingers(decks[1]) == ["w=4", "w=4"]


# PIXEL LEVELS
def hand_pixel(charge_line=None):
    """A follower 1 V below FD that cuts off under 1 V, and 20 fF on FD taking up to 10 fC."""
    fd = np.arange(361) * 0.005
    charge = np.linspace(0, 10e-15, 501)
    charge_fd = DARK - charge / 20e-15
    flat = np.full(361, 60e-6)
    return sampling.Pixel(corner="tt_hot", reset_overdrive=0.4, fd_dark=DARK, line_top=DARK_LINE, fd=fd,
                          line=np.clip(fd - 1.0, 0, None), conductance=flat, gm=flat, gmb=flat / 6, charge=charge,
                          charge_fd=charge_fd, charge_line=charge_fd - 1.0 if charge_line is None else charge_line)


@pytest.fixture(scope="module")
def pixel():
    return hand_pixel()


def test_levels_by_hand(pixel):
    assert pixel.fd_for(0.3) == pytest.approx(1.3, abs=1e-9)

    # a line of 0.5 V is FD at 1.5 V, 0.26 V down on 20 fF
    assert pixel.charge_for(0.5) * 1e15 == pytest.approx(5.2, abs=1e-6)
    fd, line = pixel.after(5e-15)
    assert fd * 1e3 == pytest.approx(1510.0, abs=1e-6)
    assert line * 1e3 == pytest.approx(510.0, abs=1e-6)


def test_fd_for_just_inside_and_past_the_follower(pixel):
    # The live part of the sweep runs from a line of 5 mV at FD = 1.005 V to 0.8 V at 1.8 V.
    live = pixel.line[pixel.line > 1e-3]
    assert pixel.fd_for(live[0]) == pytest.approx(1.005, abs=1e-9)
    assert pixel.fd_for(live[-1]) == pytest.approx(1.8, abs=1e-9)
    for line in (live[0] - 1e-4, live[-1] + 1e-4):
        with pytest.raises(sampling.SamplingError, match="beyond the follower"):
            pixel.fd_for(line)


def test_charge_for_just_inside_and_past_the_run(pixel):
    # The run's line falls from 0.76 V with no charge to 0.26 V after 10 fC.
    assert pixel.charge_for(pixel.charge_line[0]) == 0
    assert pixel.charge_for(pixel.charge_line[-1]) * 1e15 == pytest.approx(10.0, abs=1e-6)
    for line in (pixel.charge_line[0] + 1e-4, pixel.charge_line[-1] - 1e-4):
        with pytest.raises(sampling.SamplingError, match="beyond the charge run"):
            pixel.charge_for(line)


def test_charge_for_refuses_a_line_that_stops_falling():
    line = hand_pixel().charge_line.copy()
    line[201] = line[200]
    with pytest.raises(sampling.SamplingError, match="does not rise steadily"):
        hand_pixel(charge_line=line).charge_for(0.5)


def test_after_just_inside_and_past_the_run(pixel):
    assert pixel.after(0) == (pytest.approx(DARK, abs=1e-9), pytest.approx(DARK - 1.0, abs=1e-9))
    fd, line = pixel.after(10e-15)
    assert fd * 1e3 == pytest.approx(1260.0, abs=1e-6)
    assert line * 1e3 == pytest.approx(260.0, abs=1e-6)
    for charge in (-1e-19, 10.001e-15):
        with pytest.raises(sampling.SamplingError, match="beyond the charge run"):
            pixel.after(charge)


# SINK
@pytest.fixture(scope="module")
def sink():
    line = np.arange(11) * 0.1
    current = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 4.8, 4.9, 4.95, 5.0, 5.01, 5.02]) * 1e-6
    return sampling.Sink(corner="tt_hot", width=4.0, line=line, current=current)


def test_knee_by_hand(sink):
    # 0.95 of 5 uA is 4.75 uA, reached 0.75 of the way from 4.0 uA at 0.4 V to 4.8 uA at 0.5 V.
    assert sink.knee(0.8, 0.05) * 1e3 == pytest.approx(493.75, abs=1e-6)


@pytest.mark.parametrize("droop", [0.05, 0.02])
def test_knee_just_past_the_droop_each_way(sink, droop):
    knee = sink.knee(0.8, droop)
    floor = (1 - droop) * 5e-6
    assert sink.at(knee) * 1e6 == pytest.approx(floor * 1e6, abs=1e-9)
    assert sink.at(knee - 1e-3) < floor < sink.at(knee + 1e-3)


def test_knee_of_a_sink_that_never_reaches_its_floor(sink):
    with pytest.raises(sampling.SamplingError, match="never reaches"):
        sink.knee(1.0, -0.01)


@pytest.mark.parametrize("scale, at_first", [(1 + 1e-6, True), (1 - 1e-3, False)])
def test_knee_at_the_first_point(scale, at_first):
    # 5 uA at 0 V rising 1 %/V: the floor meets the first point at a droop of 1 - 5 / 5.04 against 0.8 V.
    line = np.arange(11) * 0.1
    sink = sampling.Sink(corner="tt_hot", width=4.0, line=line, current=5e-6 * (1 + 0.01 * line))
    knee = sink.knee(0.8, (1 - 5 / 5.04) * scale)
    if at_first:
        assert knee == 0.0
    else:
        # 0.04 nA above the first point, on 5 nA per 0.1 V
        assert knee * 1e3 == pytest.approx(0.8, abs=1e-3)


def test_resistance_by_hand(sink):
    # 20 nA more over the 0.2 V above 0.8 V
    assert sink.resistance(0.8, 1.0) / 1e6 == pytest.approx(10.0, abs=1e-6)
    flat = sampling.Sink(corner="tt_hot", width=4.0, line=sink.line, current=np.full(11, 5e-6))
    assert flat.resistance(0.6, 1.0) == math.inf


@pytest.mark.parametrize("width, fingers", [(4.0, 1), (4.01, 2), (8.0, 2), (8.01, 4)])
def test_finger_count(width, fingers):
    assert sampling.finger_count(width, 4.0) == fingers


def sink_table(widths):
    line = np.arange(0, 1.65 + 1e-9, sampling.LINE_STEP)
    rows = [[level, *[5e-6 * min(level / 0.3, 1) * width / 4 for width in widths]] for level in line]
    return table("v-sweep", [f"i(vs{index})" for index in range(len(widths))], rows)


def test_sink_reader_refuses_a_broken_run():
    with pytest.raises(sampling.SamplingError, match="end mark"):
        sampling.parse_sink("", sink_table([2.0, 4.0]), 2)
    with pytest.raises(sampling.SamplingError, match="does not list"):
        sampling.parse_sink("SAMPLING END\n", sink_table([2.0]), 2)


def test_sinks_refuse_a_result_with_the_wrong_count(specification, tmp_path):
    corner = specification.corner("tt_hot")
    widths = [2.0, 4.0]

    def run(text, data):
        return "SAMPLING END\n", {sampling.SINK_DATA: sink_table(widths)}

    found = sampling.sinks(specification, corner, widths, 4.0, cache=tmp_path, run=run)
    assert [sink.width for sink in found] == widths
    assert found[1].at(1.0) * 1e6 == pytest.approx(5.0, abs=1e-9)

    # A stored result that lost a width must not be read as the two asked for.
    stored = next(tmp_path.glob("tt_hot_sink_*.json"))
    value = json.loads(stored.read_text())
    value["current_A"] = value["current_A"][:1]
    stored.write_text(json.dumps(value))

    def no_run(text, data):
        raise AssertionError("the stored result was not used")

    with pytest.raises(sampling.SamplingError, match="holds 1 widths, not 2"):
        sampling.sinks(specification, corner, widths, 4.0, cache=tmp_path, run=no_run)


# PIXEL NEIGHBOUR ON THE KIT
@pytest.fixture(scope="module")
def neighbour(specification, sizing):
    """The tt_hot pixel on the sized sink from the default cache, run by ngspice when the cache is cold."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    width = sizing["pixel_bias"]["sizes"]["sink_width_um"]["value"]
    found = sampling.pixel(specification, specification.corner("tt_hot"), width, cache=ROOT / sampling.CACHE)
    charge = sizing["pixel_bias"]["neighbour"]["full_charge_fC"] * 1e-15
    return found, charge, *found.after(charge)


def test_line_conductance_against_the_follower(neighbour):
    # The row select in series takes the follower's gm + gmb down a little, never up.
    pixel, _, _, bright = neighbour
    conductance = pixel.at_line(pixel.conductance, bright) * 1e6
    follower = (pixel.at_line(pixel.gm, bright) + pixel.at_line(pixel.gmb, bright)) * 1e6
    assert 0.75 * follower <= conductance <= follower


def test_fd_capacitance_by_hand(neighbour, specification):
    # The kit's pw2nd diode (models_diodes.spice, tt) has cj = 1.35 fF/um^2 at zero bias with mj = 0.44 and
    # pb = 0.729 V, about 0.82 fF/um^2 at the middle of the swing, and 0.036 fF/um of perimeter. The
    # follower's gate-drain and the reset gate's source overlap add cgso + cgsl = 0.32 fF/um of width.
    # The swing runs from the dark pixel's FD to the selected pixel's after the full-scale charge, so it
    # also carries the follower's coupling from the row select, which reads as a smaller capacitance.
    pixel, charge, fd, _ = neighbour
    drawn = specification.pixel
    middle = (pixel.fd_dark + fd) / 2
    area = 1.35 / (1 + middle / 0.729) ** 0.44 * drawn.photodiode_area
    hand = area + 0.036 * drawn.photodiode_perimeter + 0.32 * (drawn.follower_width + drawn.reset_width)
    simulated = charge / (pixel.fd_dark - fd) * 1e15
    assert 1 / 1.5 < simulated / hand < 1.5
