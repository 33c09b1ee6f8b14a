from pathlib import Path

import numpy as np
import pytest

from jester_column import sampling, spec
from jester_column.sizing import pixel_bias
from jester_column.sizing.cap_pair import SizingError

ROOT = Path(__file__).resolve().parents[1]
DARK = 1.76  # V on FD after the reset


@pytest.fixture(scope="module")
def specification():
    return spec.load(ROOT / spec.LIMITS, ROOT / spec.INPUTS)


def knees(*values):
    return [(None, value) for value in values]


# LEAST WIDTH
def test_headroom_assumed(specification):
    assert specification.pixel_bias.headroom == 0.3


@pytest.mark.parametrize("first, second", [("tt_cold", "ss_hot"), ("ss_hot", "tt_cold")])
def test_least_width_meets_every_corner(specification, first, second):
    # The first corner meets from the second width on, the other only from the third, at exactly the headroom.
    found = {first: knees(0.5, 0.29, 0.28, 0.2), second: knees(0.45, 0.31, 0.3, 0.1)}
    assert pixel_bias.least_width(specification, found, [1.0, 2.0, 4.0, 8.0]) == 2
    assert pixel_bias.least_width(specification, dict(reversed(found.items())), [1.0, 2.0, 4.0, 8.0]) == 2


def test_least_width_just_past_the_headroom(specification):
    found = {"tt_cold": knees(0.5, 0.3 + 1e-9, 0.2), "ss_hot": knees(0.5, 0.2, 0.2)}
    assert pixel_bias.least_width(specification, found, [1.0, 2.0, 4.0]) == 2


def test_no_width_meets(specification):
    found = {"tt_cold": knees(0.5, 0.4), "ss_hot": knees(0.45, 0.29)}
    assert pixel_bias.least_width(specification, found, [1.0, 2.0]) is None


# NEIGHBOUR
def hand_pixel(name, femtofarad):
    """A follower 1 V below FD that cuts off under 1 V, on an FD of the given capacitance; the charge run
    goes to 7 fC, which leaves the line above 50 mV on 10 fF."""
    fd = np.arange(361) * 0.005
    charge = np.linspace(0, 7e-15, 701)
    charge_fd = DARK - charge / (femtofarad * 1e-15)
    flat = np.full(361, 60e-6)
    return sampling.Pixel(corner=name, reset_overdrive=0.4, fd_dark=DARK, line_top=DARK - 1.0, fd=fd,
                          line=np.clip(fd - 1.0, 0, None), conductance=flat, gm=flat, gmb=flat / 6, charge=charge,
                          charge_fd=charge_fd, charge_line=charge_fd - 1.0)


def hand_sink(name):
    line = np.arange(0, 1.65 + 1e-9, 0.005)
    return sampling.Sink(corner=name, width=4.0, line=line, current=5e-6 * (1 + 0.01 * line))


@pytest.mark.parametrize("small, large", [("tt_cold", "ss_hot"), ("ss_hot", "tt_cold")])
def test_neighbour_takes_the_least_charge(specification, small, large):
    # Both knees at 0.3 V put FD at 1.3 V, 0.46 V below dark: 4.6 fC on 10 fF and 5.52 fC on 12 fF.
    pixels = {small: hand_pixel(small, 10.0), large: hand_pixel(large, 12.0)}
    sinks = {name: (hand_sink(name), 0.3) for name in pixels}
    charge, figures = pixel_bias.neighbour(specification, pixels, sinks)
    assert charge == pytest.approx(4.6, abs=1e-6)
    assert figures[small]["full_charge_fC"] == pytest.approx(4.6, abs=1e-6)
    assert figures[large]["full_charge_fC"] == pytest.approx(5.52, abs=1e-6)

    # The larger FD stops short of its knee: 4.6 fC takes it 383 mV down, to a line of 377 mV.
    assert figures[small]["line_bright_v"] * 1e3 == pytest.approx(300.0, abs=1e-3)
    assert figures[small]["fd_bright_v"] * 1e3 == pytest.approx(1300.0, abs=1e-3)
    assert figures[large]["fd_bright_v"] * 1e3 == pytest.approx((DARK - 4.6 / 12) * 1e3, abs=1e-3)
    assert figures[large]["line_bright_v"] * 1e3 == pytest.approx((DARK - 4.6 / 12 - 1.0) * 1e3, abs=1e-3)
    assert figures[large]["swing_v"] * 1e3 == pytest.approx(4.6 / 12 * 1e3, abs=1e-3)

    charge, _ = pixel_bias.neighbour(specification, dict(reversed(pixels.items())), sinks)
    assert charge == pytest.approx(4.6, abs=1e-6)


@pytest.mark.parametrize("offset, refused", [(1e-4, False), (-1e-4, True)])
def test_neighbour_knee_just_inside_and_past_the_charge_run(specification, offset, refused):
    # 7 fC on 10 fF leaves the line at 60 mV, the lowest the charge run reaches.
    pixels = {"tt_hot": hand_pixel("tt_hot", 10.0)}
    sinks = {"tt_hot": (hand_sink("tt_hot"), 0.06 + offset)}
    if refused:
        with pytest.raises(SizingError, match="beyond the charge run"):
            pixel_bias.neighbour(specification, pixels, sinks)
    else:
        charge, _ = pixel_bias.neighbour(specification, pixels, sinks)
        assert charge == pytest.approx(7.0 - 1e-4 * 10, abs=1e-6)


# CORNER DATA
def test_corner_data_runs_every_corner_on_the_sink(monkeypatch, specification):
    asked = []

    def pixel(spec, corner, sink_width, kit, cache):
        asked.append((corner.name, sink_width))
        return corner.name

    monkeypatch.setattr(sampling, "pixel", pixel)
    found = pixel_bias.corner_data(specification, "sky130A", "cache", 6.66)
    names = [corner.name for corner in specification.corners]
    assert found == {name: name for name in names}
    assert asked == [(name, 6.66) for name in names]


def test_corner_data_refuses_a_failed_run(monkeypatch, specification):
    def pixel(*arguments, **options):
        raise sampling.SamplingError("ss_cold: the line does not rise steadily")

    monkeypatch.setattr(sampling, "pixel", pixel)
    with pytest.raises(SizingError, match="ss_cold: the line does not rise steadily"):
        pixel_bias.corner_data(specification, "sky130A", "cache", 6.66)


# SIZE
@pytest.mark.parametrize("worse, better", [("tt_cold", "ss_hot"), ("ss_hot", "tt_cold")])
def test_size_refuses_when_no_width_meets(monkeypatch, specification, worse, better):
    # The message names the corner whose widest sink keeps the highest knee.
    narrower = [0.5] * (len(pixel_bias.candidates(specification.pixel_bias)) - 1)
    found = {corner.name: knees(*narrower, 0.32) for corner in specification.corners}
    found.update({worse: knees(*narrower, 0.36), better: knees(*narrower, 0.34)})
    monkeypatch.setattr(pixel_bias, "corner_data", lambda *arguments: {})
    monkeypatch.setattr(pixel_bias, "knees", lambda *arguments: found)
    with pytest.raises(SizingError, match=f"no sink up to .* the knee is 0.360 V at {worse}"):
        pixel_bias.size(specification)


@pytest.mark.parametrize("worse, better", [("tt_cold", "ss_hot"), ("ss_hot", "tt_cold")])
def test_size_runs_the_widest_sink_then_the_chosen(monkeypatch, specification, worse, better):
    # Every corner meets from the second width on. The knee constraint names the corner with the highest
    # knee, the reset constraint the one with the least overdrive.
    widths = pixel_bias.candidates(specification.pixel_bias)
    met = [0.5] + [0.2] * (len(widths) - 1)
    found = {corner.name: knees(*met) for corner in specification.corners}
    runs = []

    def corner_data(spec, kit, cache, sink_width):
        runs.append(sink_width)
        return {"width": sink_width}

    def neighbour(spec, pixels, sinks):
        assert pixels == {"width": widths[1]}
        figures = {name: {"line_bottom_v": 0.2, "reset_overdrive_v": 0.45} for name in sinks}
        figures[worse].update(line_bottom_v=0.25, reset_overdrive_v=0.42)
        figures[better].update(line_bottom_v=0.24, reset_overdrive_v=0.43)
        return 5.0, figures

    monkeypatch.setattr(pixel_bias, "corner_data", corner_data)
    monkeypatch.setattr(pixel_bias, "knees", lambda *arguments: found)
    monkeypatch.setattr(pixel_bias, "neighbour", neighbour)
    result = pixel_bias.size(specification)
    assert runs == [widths[-1], widths[1]]
    assert result["sizes"]["sink_width_um"]["value"] == widths[1]
    knee, reset = result["constraints"]
    assert knee["name"].endswith(f"at {worse}") and knee["figure"] == 0.25
    assert reset["name"].endswith(f"at {worse}") and reset["figure"] == 0.42
