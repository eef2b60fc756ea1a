import math

import pytest

from conftest import ROOT
from finch import FinchError
from finch import pdk
from finch.sizing import design as design_file


def test_units_of_the_kit_generator():
    mim = pdk.mim()
    assert (mim.smallest, mim.largest) == (2.0, 30.0)
    fits = mim.capacitance(30.0)
    assert pdk.mim_units(fits, mim, 0.005) == (1, 30.0)
    count, side = pdk.mim_units(mim.capacitance(30.01), mim, 0.005)
    assert count == 2 and side <= 30.0
    assert mim.capacitance(side, count) == pytest.approx(mim.capacitance(30.01), rel=1e-3)


def test_two_picofarads_take_two_units():
    count, side = pdk.mim_units(2e-12, pdk.mim(), 0.005)
    assert (count, side) == (2, 22.21)


@pytest.mark.parametrize("value", [0.0, -1e-12, math.nan])
def test_capacitance_must_be_positive(value):
    with pytest.raises(FinchError, match="not positive"):
        pdk.mim_units(value, pdk.mim(), 0.005)


def test_too_small_for_the_generator():
    with pytest.raises(FinchError, match="least 2 um"):
        pdk.mim_units(1e-15, pdk.mim(), 0.005)


# the kit's parameter files against its own figures: 2 fF/um2 and 0.15 um typical, both lower at low and higher
# at high
def test_settings_read_from_the_kit():
    typical, low, high = pdk.mim(), pdk.mim("low"), pdk.mim("high")
    assert typical.area == pytest.approx(2e-15) and typical.grow == pytest.approx(0.15)
    assert low.area < typical.area < high.area
    assert low.grow < typical.grow < high.grow
    # the review's 31.625 um square: 2.02 pF typical, 1.79 pF low
    assert typical.capacitance(31.625) == pytest.approx(2.02e-12, abs=0.005e-12)
    assert low.capacitance(31.625) == pytest.approx(1.79e-12, abs=0.005e-12)


def kit_copy(tmp_path, monkeypatch, parameters=None, magic=None):
    """A kit folder with the capacitor parameter file and the Magic script, either replaced."""
    source = pdk.kit_root()
    kit = tmp_path / "sky130A"
    continuous = kit / "libs.tech/combined/continuous"
    continuous.mkdir(parents=True)
    (kit / "libs.tech/magic").mkdir(parents=True)
    original = (source / "libs.tech/combined/continuous/parameters_cap_nom.spice").read_text()
    (continuous / "parameters_cap_nom.spice").write_text(original if parameters is None else parameters(original))
    script = (source / "libs.tech/magic/sky130A.tcl").read_text()
    (kit / "libs.tech/magic/sky130A.tcl").write_text(script if magic is None else magic(script))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_copied_kit_reads_the_same(tmp_path, monkeypatch):
    kit_copy(tmp_path, monkeypatch)
    assert pdk.mim() == pdk.Mim("typical", 2e-15, 0.15, 2.0, 30.0)


@pytest.mark.parametrize("part, change, message", [
    ("parameters", lambda text: text.replace("sw_cap_mim_ca", "sw_cap_other"), "sw_cap_mim_ca"),
    ("parameters", lambda text: text.replace("{2e-15+corner_factor", "{2e-15*corner_factor"), "sw_cap_mim_ca"),
    ("parameters", lambda text: text.replace("sw_cap_mim_dw", "sw_cap_mim_xx"), "sw_cap_mim_dw"),
    ("parameters", lambda text: text.replace("{2e-15+", "{2e-10+"), "out of range"),
    ("magic", lambda text: text.replace("lmax 30.0 wmax 30.0", "lmax thirty wmax 30.0", 1), "lmax"),
    ("magic", lambda text: text.replace("sky130_fd_pr__cap_mim_m3_1_defaults", "other_defaults"), "_defaults"),
])
def test_garbled_kit_file_fails(tmp_path, monkeypatch, part, change, message):
    kit_copy(tmp_path, monkeypatch, **{part: change})
    with pytest.raises(FinchError, match=message) as error:
        pdk.mim()
    assert len(str(error.value).splitlines()) == 1


def test_missing_parameter_file_fails(tmp_path, monkeypatch):
    kit_copy(tmp_path, monkeypatch)
    with pytest.raises(FinchError, match="not found"):
        pdk.mim("low")


# the model header of a corner against the sign-off's, file for file

def test_header_follows_the_corner():
    lines = pdk.model_header("ff", "low", "low")
    assert lines[:5] == [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                         ".param process_mc_factor=1", ".param mismatch_factor=1"]
    names = [line.split("/libs.tech/combined/")[1] for line in lines[5:]]
    assert names == ["continuous/parameters_fet_ff.spice", "continuous/parameters_res_low.spice",
                     "continuous/parameters_cap_low.spice", "continuous/models_global.spice",
                     "continuous/models_fet.spice", "continuous/models_bjt.spice",
                     "continuous/models_diodes.spice", "continuous/models_resistors.spice",
                     "continuous/models_capacitors.spice", "corners/ff.spice", "corners/ff/specialized_cells.spice",
                     "rescap/res_low__cap_low.spice", "rescap/res_low__cap_low__lin.spice"]
    typical = pdk.model_header("tt")
    assert any(line.endswith("parameters_cap_nom.spice") for line in typical)
    assert any(line.endswith("res_typical__cap_typical.spice") for line in typical)
    assert pdk.model_header("tt", mismatch=True)[0] == ".param MC_MM_SWITCH=1"


@pytest.mark.parametrize("arguments, message", [
    (("nocorner",), "no process corner"),
    (("ss", "higher"), "res setting"),
    (("ss", "high", "typ"), "cap setting"),
])
def test_bad_corner_fails(arguments, message):
    with pytest.raises(FinchError, match=message):
        pdk.model_header(*arguments)


def test_limits_corners_carry_their_settings():
    corners = {corner.name: corner for corner in design_file.corners(ROOT / "signoff/channel.limits.toml")}
    assert (corners["tt"].res, corners["tt"].cap) == (None, None)
    assert (corners["ss_hot_low"].res, corners["ss_hot_low"].cap) == ("high", "high")
    assert (corners["ff_cold_high"].res, corners["ff_cold_high"].cap) == ("low", "low")


def test_bad_capacitor_setting_in_limits_fails(tmp_path):
    text = (ROOT / "signoff/channel.limits.toml").read_text()
    path = tmp_path / "limits.toml"
    path.write_text(text.replace('cap = "low"', 'cap = "lowest"', 1))
    with pytest.raises(FinchError, match="lowest"):
        design_file.corners(path)


def test_sizing_takes_each_corner_setting(sizer):
    capacitor = sizer.models.capacitor(2e-12)
    assert (capacitor.count, capacitor.side) == (2, 22.21)
    by_name = dict(zip((corner.name for corner in sizer.corners), capacitor.values))
    assert by_name["ff_cold_high"] == pytest.approx(pdk.mim("low").capacitance(22.21, 2))
    assert by_name["ss_hot_low"] == pytest.approx(pdk.mim("high").capacitance(22.21, 2))
    assert by_name["tt"] == pytest.approx(pdk.mim().capacitance(22.21, 2))
    assert by_name["ff_cold_high"] < by_name["tt"] < by_name["ss_hot_low"]
    assert list(capacitor.at([0, 3])) == [capacitor.values[0], capacitor.values[3]]
