import math
import types

import numpy as np
import pytest

from conftest import ROOT
from finch import FinchError
from finch.sizing import design as design_file
from finch.sizing import loop
from finch.sizing import network

DESIGNS = ROOT / "designs/channel.toml"
FREQUENCIES = np.logspace(0, 9, 901)


# crossover against hand formulas

def test_single_pole_margin():
    gain, pole = 1000.0, 1e3
    returned = gain / (1 + 1j * FREQUENCIES / pole)
    ugf, margin = network.crossover(FREQUENCIES, returned)
    expected = pole * math.sqrt(gain ** 2 - 1)
    assert ugf[0] == pytest.approx(expected, rel=0.01)
    assert margin[0] == pytest.approx(180 - math.degrees(math.atan(expected / pole)), abs=0.5)


def test_two_pole_margin():
    gain, first, second = 1e4, 100.0, 1e6
    returned = gain / ((1 + 1j * FREQUENCIES / first) * (1 + 1j * FREQUENCIES / second))
    ugf, margin = network.crossover(FREQUENCIES, returned)
    # |T| = 1 where (1 + (f/p1)^2)(1 + (f/p2)^2) = A^2, solved for (f/p1)^2 ... by bisection on the exact form
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        value = gain / math.sqrt((1 + (middle / first) ** 2) * (1 + (middle / second) ** 2))
        low, high = (middle, high) if value > 1 else (low, middle)
    expected = math.sqrt(low * high)
    assert ugf[0] == pytest.approx(expected, rel=0.01)
    hand = 180 - math.degrees(math.atan(expected / first)) - math.degrees(math.atan(expected / second))
    assert margin[0] == pytest.approx(hand, abs=0.5)
    assert 45 < margin[0] < 60


def test_no_crossing_is_nan():
    returned = 0.5 / (1 + 1j * FREQUENCIES / 1e3)
    ugf, margin = network.crossover(FREQUENCIES, returned)
    assert math.isnan(ugf[0]) and math.isnan(margin[0])


# the network against hand results

def test_rc_low_pass():
    resistance, capacitance = 1e4, 1e-9
    corner = 1 / (2 * math.pi * resistance * capacitance)
    net = network.Network(1, ["OUT"], ["IN", "GND"])
    net.conductance("IN", "OUT", 1 / resistance)
    net.capacitance("OUT", "GND", capacitance)
    value = net.voltage(net.solve(np.array([corner]), {"IN": 1.0}), "OUT")[0, 0]
    assert abs(value) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert math.degrees(np.angle(value)) == pytest.approx(-45, abs=1e-6)


def test_common_source_inverts():
    # gm into a drain resistor: the gain is -gm R
    net = network.Network(1, ["D"], ["G", "S"])
    net.mosfet("D", "G", "S", "S", {"gm": 1e-4, "gds": 0.0, "gmb": 0.0, "cgs": 0.0, "cgd": 0.0, "cgb": 0.0,
                                    "cdb": 0.0})
    net.conductance("D", "S", 1e-5)
    value = net.voltage(net.solve(np.array([1.0]), {"G": 1.0}), "D")[0, 0]
    assert value == pytest.approx(-10.0, rel=1e-9)


def test_response_at_a_frequency():
    returned = 100 / (1 + 1j * FREQUENCIES / 1e3)
    value = network.at(FREQUENCIES, returned, 1e4)[0]
    assert abs(value) == pytest.approx(100 / math.sqrt(101), rel=1e-3)
    with pytest.raises(FinchError):
        network.at(FREQUENCIES, returned, 1e12)


# the triode form below the tables' VDS floor

class Exponential:
    """A bank on the tables' VDS grid whose device follows I_sat (1 - exp(-VDS / V_x)) exactly."""

    def __init__(self, saturated, knee, vds=(0.05, 0.1, 0.15)):
        self.saturated, self.knee = saturated, knee
        self.vds = np.array(vds)
        self.vgs = np.array([-0.5, 1.5])
        self.vsb = np.array([0.0, 1.2])
        self.device = types.SimpleNamespace(name="exponential")

    def current(self, corner, length, vgs, vds, vsb):
        return self.saturated * -np.expm1(-np.asarray(vds) / self.knee), True

    def quantity(self, name, corner, length, vgs, vds, vsb):
        current, _ = self.current(corner, length, vgs, vds, vsb)
        scale = {"ID": 1.0, "GM": 25.0, "GMB": 5.0, "GDS": 0.1}
        return (current * scale[name] if name in scale else np.full_like(current, 1e-15)), True


class Finger:
    def __init__(self, bank, fingers=2):
        self.bank, self.length, self.fingers = bank, 0, fingers


@pytest.mark.parametrize("knee", [0.03, 0.8])
def test_triode_form_recovers_its_device(knee):
    # a weakly inverted device (V_x near UT) and a strongly inverted switch (V_x near its overdrive)
    device = Finger(Exponential(1e-7, knee))
    vds = np.array([0.0, 0.01, 0.02, 0.05])
    current, gds, at_floor = loop.triode(device, 0, 0.0, vds, 0.0)
    assert current == pytest.approx(2e-7 * -np.expm1(-vds / knee), rel=1e-6)
    assert gds == pytest.approx(2e-7 * np.exp(-vds / knee) / knee, rel=1e-6)
    assert at_floor == pytest.approx(current[-1], rel=1e-6)


def test_triode_form_needs_the_doubled_second_point():
    with pytest.raises(FinchError, match="second VDS point"):
        loop.triode(Finger(Exponential(1e-7, 0.03, vds=(0.05, 0.15, 0.25))), 0, 0.0, 0.01, 0.0)


def test_small_signal_below_the_floor():
    device = Finger(Exponential(1e-7, 0.03))
    vds = np.array([0.01, 0.1])
    found = loop.small_signal(device, 0, 0.0, vds, 0.0)
    current, gds, at_floor = loop.triode(device, 0, 0.0, vds, 0.0)
    # gm and gmb follow the current down from the floor, and gds is the form's own slope
    assert found["gm"][0] == pytest.approx(25 * current[0], rel=1e-6)
    assert found["gmb"][0] == pytest.approx(5 * current[0], rel=1e-6)
    assert found["gds"][0] == pytest.approx(gds[0], rel=1e-6)
    assert found["gds"][1] == pytest.approx(0.1 * 2e-7 * -np.expm1(-0.1 / 0.03), rel=1e-6)
    assert loop.drain_current(device, 0, 0.0, vds, 0.0) == pytest.approx(2e-7 * -np.expm1(-vds / 0.03), rel=1e-6)


# requirements and worst picks

REQUIREMENT = {"phase_margin": 50.0, "model_excess": 4.8, "rejection": 43.0}


@pytest.mark.parametrize("margin, rejection, missed", [
    (54.8, 43.0, []),
    (54.79, 43.0, ["phase"]),
    (50.0, 43.0, ["phase"]),
    (54.8, 42.99, ["rejection"]),
    (math.nan, 60.0, ["phase"]),
])
def test_requirement_at_its_limit(margin, rejection, missed):
    failures = loop.judge((margin, "here"), (rejection, "there"), REQUIREMENT)
    assert [failure.split(" ")[0] for failure in failures] == missed


class Corner:
    def __init__(self, name):
        self.name = name


CORNERS = [Corner("tt"), Corner("ss_cold_low")]
ROWS = [(0, 0.75, 0.0, 1), (1, 0.7125, 5e-5, 10)]


@pytest.mark.parametrize("values, pick, expected", [
    ([30.0, 60.0], "least", (30.0, "tt")),
    ([60.0, 30.0], "least", (30.0, "ss_cold_low")),
    ([30.0, 60.0], "greatest", (60.0, "ss_cold_low")),
    ([60.0, 30.0], "greatest", (60.0, "tt")),
])
def test_worst_in_both_orders(values, pick, expected):
    value, where = loop.worst(values, ROWS, CORNERS, pick)
    assert value == expected[0]
    assert where.startswith(expected[1])


def test_missing_crossing_is_the_worst():
    value, where = loop.worst([60.0, math.nan], ROWS, CORNERS, "least")
    assert math.isnan(value) and where.startswith("ss_cold_low")


def test_pick_takes_the_most_gain_then_fewer_slices():
    def choice(count, gain, failures=()):
        return loop.Choice(None, count, 2e-12, (60.0, ""), (50.0, ""), (1e5, ""), (gain, ""), list(failures), {})
    assert loop.pick([choice(2, 30.0), choice(8, 38.0)]).slices == 8
    assert loop.pick([choice(8, 38.0), choice(2, 30.0)]).slices == 8
    assert loop.pick([choice(3, 35.0), choice(4, 35.0)]).slices == 3
    assert loop.pick([choice(8, 40.0, ["phase margin"]), choice(2, 30.0)]).slices == 2


# the [loop] section

def variant(folder, old, new):
    text = DESIGNS.read_text()
    assert old in text, old
    path = folder / "designs.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, named", [
    ('name = "1M"\n', "", "lacks its name"),
    ("series_ohm = 1e6\n", "", "series_ohm"),
    ("shunt_ohm = 10e3\n", "shunt_ohm = 0\n", "both resistances"),
    ('name = "1M"', 'name = "10k"', "share a name"),
    ("compensation_pf = [0.5, 1.0, 2.0, 4.0]", "compensation_pf = []", "loop.compensation_pf"),
    ("phase_margin_deg = 50", 'phase_margin_deg = "fifty"', "loop.phase_margin_deg"),
    ("compensation_pf = [0.5, 1.0, 2.0, 4.0]", 'compensation_pf = [0.5, "two"]', "loop.compensation_pf"),
    ("model_margin_excess_deg = 4.8\n", "", "loop.model_margin_excess_deg"),
    ("cut_switch_length_um = [2.0, 2.0]", "cut_switch_length_um = [2.0, 2.2]", "loop.cut_switch_length_um"),
    ('proof_corners = ["tt"', 'proof_corners = [1', "loop.proof_corners"),
])
def test_bad_loop_section_fails(tmp_path, old, new, named):
    with pytest.raises(FinchError) as error:
        design_file.Design(variant(tmp_path, old, new))
    assert named in str(error.value)
    assert len(str(error.value).splitlines()) == 1


def test_no_loads_fails(tmp_path):
    text = DESIGNS.read_text()
    start = text.index("[[loop.load]]")
    end = text.index("# supply current lines")
    path = tmp_path / "designs.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(FinchError, match="lists no"):
        design_file.Design(path)


def test_proof_corner_must_be_a_corner(tmp_path):
    from finch.sizing import output_stage
    path = variant(tmp_path, 'proof_corners = ["tt"', 'proof_corners = ["nocorner"')
    design = design_file.Design(path)
    corners = design_file.corners(ROOT / design.limits)
    with pytest.raises(FinchError, match="nocorner"):
        output_stage.Sizer(design, corners, None)
