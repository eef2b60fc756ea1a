import numpy as np
import pytest

from conftest import ROOT, run_deck

NETLIST = ROOT / "cells/channel.spice"
# WE must be back within this of VSET this long after a setpoint step or after the supply is up, as the transfer
# bench reads the copy 20 us after a range change
LIMIT = 5e-3
AFTER = 20e-6
STEP_AT = 5e-6
EDGE = 1e-6
RAMP = 10e-6

# listed misses: the switches stay open, and the tail switches off, until the comparator decides and swg has
# fallen at its limited slope, so the upper pair carries the whole tail at 0.25 V (review R27, R28)
MISSES = {
    "step_down": "WE 28.7 mV above VSET 20 us after a 1 us step from VDD - 0.25 V to 0.25 V at tt",
    "start_up": "WE 229.7 mV below VSET 20 us after a 10 us supply ramp with VSET at 0.25 V at ss_cold_low",
}


def deck(vset, supply, state, stop, start=""):
    return "\n".join([
        f"vsupply vdd 0 {supply}",
        f"vsetsource vset 0 {vset}",
        "rload we ce 10k",
        "ece ce 0 vset 0 1",
        "cpad we 0 5p",
        "viout iout 0 0.75",
        "ibias vdd ibias 100n",
        "vslice2 slice_2 0 {vdd}",
        "vslice1 slice_1 0 {vdd}",
        "vslice0 slice_0 0 0",
        "vrange range 0 0",
        "xchannel vdd 0 vset we we iout ibias slice_2 slice_1 slice_0 range channel",
        *state,
        ".option method=gear",
        ".control",
        "set wr_singlescale",
        f"tran 0.2u {stop} 0 0.5u {start}".rstrip(),
        "wrdata wave.txt v(vdd) v(vset) v(we)",
        ".endc",
        ".end",
    ]) + "\n"


def judge(path, start, event):
    """WE less VSET at AFTER past start, read from the bench's record; fails beyond LIMIT."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise AssertionError(f"{path}: no readable record ({error})") from None
    if data.shape[1] != 4 or data[-1, 0] < start + AFTER:
        raise AssertionError(f"{path}: the record does not reach {(start + AFTER) * 1e6:g} us")
    time, vset, we = data[:, 0], data[:, 2], data[:, 3]
    error = float(np.interp(start + AFTER, time, we - vset))
    assert abs(error) <= LIMIT, f"WE is {error * 1e3:.1f} mV from VSET {AFTER * 1e6:g} us after {event}"
    return error


def run(folder, corner, text):
    path = folder / "deck.sp"
    path.write_text("setpoint step bench\n" + text)
    run_deck(path, NETLIST, folder, corner)


@pytest.mark.xdist_group("setpoint steps")
@pytest.mark.xfail(strict=True, reason=MISSES["step_down"])
def test_step_down_across_the_trip_settles(tmp_path, limit_corners):
    vdd = limit_corners["tt"]["vdd"]
    high, low = vdd - 0.25, 0.25
    vset = f"pwl(0 {high} {STEP_AT} {high} {STEP_AT + EDGE} {low})"
    state = [".nodeset v(xchannel.swg)={vdd} v(xchannel.hold)=0"]
    run(tmp_path, limit_corners["tt"], deck(vset, "{vdd}", state, STEP_AT + EDGE + AFTER + 5e-6))
    judge(tmp_path / "wave.txt", STEP_AT + EDGE, "the step")


@pytest.mark.xdist_group("setpoint steps")
@pytest.mark.xfail(strict=True, reason=MISSES["start_up"])
def test_start_up_settles(tmp_path, limit_corners):
    corner = limit_corners["ss_cold_low"]
    supply = f"pwl(0 0 {RAMP} {{vdd}})"
    run(tmp_path, corner, deck(0.25, supply, [], RAMP + AFTER + 5e-6, "uic"))
    judge(tmp_path / "wave.txt", RAMP, "the supply is up")


# the judgement on written records

def record(path, error, stop=60e-6):
    time = np.linspace(0, stop, 61)
    vset = np.full_like(time, 0.25)
    path.write_text("".join(f"{a:.6e} 1.5 {b:.6e} {b + error:.6e}\n" for a, b in zip(time, vset)))
    return path


@pytest.mark.parametrize("error", [LIMIT * 0.98, -LIMIT * 0.98])
def test_judge_passes_just_inside(tmp_path, error):
    assert judge(record(tmp_path / "wave.txt", error), 10e-6, "a step") == pytest.approx(error)


@pytest.mark.parametrize("error", [LIMIT * 1.02, -LIMIT * 1.02])
def test_judge_fails_just_past(tmp_path, error):
    with pytest.raises(AssertionError, match="mV from VSET"):
        judge(record(tmp_path / "wave.txt", error), 10e-6, "a step")


def test_judge_fails_on_a_short_record(tmp_path):
    with pytest.raises(AssertionError, match="does not reach"):
        judge(record(tmp_path / "wave.txt", 0.0, stop=25e-6), 10e-6, "a step")


@pytest.mark.parametrize("text", ["", "1.0 2.0 x 4.0\n", "0 1 2\n1e-4 1 2\n"])
def test_judge_fails_on_a_garbled_record(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(AssertionError):
        judge(path, 10e-6, "a step")


def test_judge_fails_on_a_missing_record(tmp_path):
    with pytest.raises(AssertionError, match="no readable record"):
        judge(tmp_path / "wave.txt", 10e-6, "a step")
