import json
import math
import pathlib
import re
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT, case_variant
from finch import FinchError
from finch.sizing import output_stage
from finch.sizing import design as design_file
from finch.sizing import solver
from finch.sizing.solver import Sizes

CASE = ROOT / "tests/cases/designs_one_candidate.toml"
TABLES = ROOT / "build/tables"
LIMITS = ROOT / "signoff/channel.limits.toml"
FINCH = pathlib.Path(sys.executable).with_name("finch")
GRID = 0.005
OUTPUTS = ["channel.json", "output_stage_tb.spice", "report.md"]
CHOSEN = "MP 10 x 2 x 5.6/2 (W/L 56), MN 10 x 3 x 2/2 (W/L 30)"
HOT_CORNER = 'name = "ff_hot_high"\nprocess = "ff"\nvdd = 1.575\ntemp = 85\n'


def variant(folder, name, **values):
    return case_variant(CASE, folder, name, **values)


def size(designs, out):
    if not FINCH.is_file():
        pytest.fail(f"no finch command next to {sys.executable}")
    if not (TABLES / "manifest.json").is_file():
        pytest.fail(f"no gm/ID tables in {TABLES}")
    return subprocess.run([str(FINCH), "size", "--designs", str(designs), "--tables", str(TABLES),
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)


def written(folder):
    folder = pathlib.Path(folder)
    return sorted(path.name for path in folder.iterdir()) if folder.exists() else []


def refused(result, out):
    """The one error line of a failed run, which must have written nothing."""
    assert result.returncode == 1, result.stdout + result.stderr
    assert "Traceback" not in result.stderr, result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("finch: "), result.stderr
    assert written(out) == []
    return lines[0]


def mp_drive(report):
    match = re.search(r"(?m)^\| MP unit \|.*\| ([0-9.]+) uA from the floor", report)
    assert match, "report.md has no MP unit row"
    return float(match[1])


def worst_supply(data):
    return max(data["supply_ua"].items(), key=lambda item: item[1])


# the one-candidate case

@pytest.fixture(scope="module")
def chosen(tmp_path_factory):
    out = tmp_path_factory.mktemp("chosen") / "size"
    result = size(CASE, out)
    assert result.returncode == 0, result.stderr
    return out


def test_size_writes_the_chosen_candidate(chosen):
    assert written(chosen) == OUTPUTS

    data = json.loads((chosen / "channel.json").read_text())
    output = data["output"]
    control = data["control"]
    assert output["mp"]["fingers_per_unit"] == 2
    assert output["mn"]["fingers_per_unit"] == 3
    lengths = [output["mp"]["length_um"], output["mn"]["length_um"], control["mcp"]["length_um"],
               control["mcn"]["length_um"], *control["stack_p"]["lengths_um"], *control["stack_n"]["lengths_um"]]
    for length in lengths:
        assert abs(length / GRID - round(length / GRID)) < 1e-6, length
    assert (output["mp"]["length_um"], output["mn"]["length_um"]) == (2.0, 2.0)

    report = (chosen / "report.md").read_text()
    section = report.split("## Supply current", 1)[1].split("\n\n| corner |", 1)[1]
    table = section.split("\n\n", 1)[0].splitlines()[2:]
    names = [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]
    assert len(names) == 7
    assert [row.split("|")[1].strip() for row in table] == names

    bench = (chosen / "output_stage_tb.spice").read_text().splitlines()
    assert bench[0].strip() and not bench[0].lstrip().startswith((".", "*", "+"))
    assert not any(line.strip().lower().startswith(".lib") for line in bench)


# supply current limit

def test_supply_limit_just_below_the_worst(chosen, tmp_path):
    corner, worst = worst_supply(json.loads((chosen / "channel.json").read_text()))
    limit = round(worst * 0.995, 3)
    out = tmp_path / "size"
    line = refused(size(variant(tmp_path, "designs_supply.toml", limit_ua=limit), out), out)

    assert CHOSEN in line
    match = re.search(r"supply current of ([0-9.]+) uA: ([0-9.]+) uA at (\w+), ratio (\d+)", line)
    assert match, line
    assert float(match[1]) == limit
    assert float(match[2]) > limit
    assert abs(float(match[2]) - worst) < 0.006
    assert f"{match[3]}_ratio{match[4]}" == corner


def test_supply_limit_just_above_the_worst(chosen, tmp_path):
    _, worst = worst_supply(json.loads((chosen / "channel.json").read_text()))
    limit = round(worst * 1.005, 3)
    out = tmp_path / "size"
    result = size(variant(tmp_path, "designs_supply.toml", limit_ua=limit), out)

    assert result.returncode == 0, result.stderr
    assert written(out) == OUTPUTS
    _, figure = worst_supply(json.loads((out / "channel.json").read_text()))
    assert figure <= limit
    assert abs(figure - worst) < 0.006


# MP drive requirement

@pytest.fixture(scope="module")
def drive_figure(chosen, tmp_path_factory):
    """MP drive of the chosen run's candidate with 0.10 V across MP at the drive corner, in uA."""
    # the drive states fail well short of the case's 131 uA figure, and less VSD brings that figure to 100 uA
    designs = variant(tmp_path_factory.mktemp("drive"), "designs_drive.toml", mp_vsd_drive_v="0.10")
    data = json.loads((chosen / "channel.json").read_text())
    design = design_file.Design(designs)
    corners = design_file.corners(ROOT / design.limits)
    sizer = output_stage.Sizer(design, corners, solver.Models(design, corners, TABLES))
    sizes = next(sizer.candidates())
    assert (sizes.mp_fingers, sizes.mn_fingers) == (2, 3)

    # the VSD of MP enters the drive figure only, so the chosen share and quiescent current still hold
    minimum = (data["control"]["idle_minimum"]["p"], data["control"]["idle_minimum"]["n"])
    group = output_stage.Group(sizer.models, [sizes], [minimum])
    result, = sizer.evaluate(group, [data["control"]["mcp_share"]], [data["output"]["quiescent_ua"] * 1e-6])
    assert result.feasible, result.failures
    return result.drive["mp_current"] * 1e6


def test_mp_drive_just_past_the_figure(drive_figure, tmp_path):
    drive = round(drive_figure * 1.005, 2)
    designs = variant(tmp_path, "designs_drive.toml", mp_vsd_drive_v="0.10", drive_ua=drive)
    out = tmp_path / "size"
    line = refused(size(designs, out), out)

    assert CHOSEN in line
    match = re.search(r"MP drive of ([0-9.]+) uA from the gate floor at ss_cold_low: ([0-9.]+) uA", line)
    assert match, line
    assert float(match[1]) == drive
    assert float(match[2]) < drive
    assert abs(float(match[2]) - drive_figure) < 0.1


def test_mp_drive_just_below_the_figure(drive_figure, tmp_path):
    drive = round(drive_figure / 1.005, 2)
    designs = variant(tmp_path, "designs_drive.toml", mp_vsd_drive_v="0.10", drive_ua=drive)
    out = tmp_path / "size"
    result = size(designs, out)

    assert result.returncode == 0, result.stderr
    assert written(out) == OUTPUTS
    figure = mp_drive((out / "report.md").read_text())
    assert figure >= drive
    assert abs(figure - drive_figure) < 0.1


# worst corner in both orders

@pytest.mark.parametrize("pick, expected", [("least", ("ss_cold_low", 10.4)), ("greatest", ("ff_hot_high", 11.9))])
@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reverse"])
def test_extreme_in_both_orders(pick, expected, reverse):
    items = [("ss_cold_low", 10.4), ("ff_hot_high", 11.9)]
    values = dict(reversed(items) if reverse else items)
    assert output_stage.extreme(values, pick) == expected


@pytest.mark.parametrize("values, pick", [({}, "least"), ({}, "greatest"), ({"tt": 1.0}, "worst"),
                                          ({"tt": 1.0}, "max"), ({"tt": 1.0}, None)])
def test_extreme_refuses(values, pick):
    with pytest.raises(FinchError):
        output_stage.extreme(values, pick)


def evaluation(supply, sizes=Sizes(10, 2.0, 2, 2.0, 3)):
    return output_stage.Evaluation((0.8, 0.2), sizes, supply=supply)


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reverse"])
def test_choose_takes_the_lower_worst_supply(reverse):
    # more fingers and a higher tt supply on the lower one keep the tie-break and tt from picking it
    lower = evaluation({("tt", 1): 11.2e-6, ("ff_hot_high", 1): 11.9e-6}, Sizes(10, 2.0, 4, 2.0, 4))
    higher = evaluation({("tt", 1): 10.8e-6, ("ff_hot_high", 1): 12.3e-6})
    assert lower.feasible and higher.feasible
    tried = [higher, lower] if reverse else [lower, higher]
    assert output_stage.choose([((0.8, 0.2), 0.8, tried)]) is lower
    groups = [((0.8, 0.2), 0.8, [tried[0]]), ((0.7, 0.3), 0.7, [tried[1]])]
    assert output_stage.choose(groups) is lower


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reverse"])
def test_choose_breaks_a_tie_by_size(reverse):
    # 5 nA apart counts as a tie, 20 nA apart does not
    small = evaluation({("ff_hot_high", 1): 11.921e-6}, Sizes(10, 2.0, 2, 2.0, 3))
    large = evaluation({("ff_hot_high", 1): 11.916e-6}, Sizes(10, 2.0, 2, 2.0, 4))
    tried = [large, small] if reverse else [small, large]
    assert output_stage.choose([((0.8, 0.2), 0.8, tried)]) is small
    lower = evaluation({("ff_hot_high", 1): 11.901e-6}, Sizes(10, 2.0, 2, 2.0, 4))
    tried = [lower, small] if reverse else [small, lower]
    assert output_stage.choose([((0.8, 0.2), 0.8, tried)]) is lower


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reverse"])
def test_worst_supply_in_both_orders(reverse):
    items = [(("ss_cold_low", 1), 10.4e-6), (("ff_hot_high", 1), 11.9e-6),
             (("ss_cold_low", 10), 9.8e-6), (("ff_hot_high", 10), 9.3e-6)]
    result = evaluation(dict(reversed(items) if reverse else items))
    assert result.worst_supply() == 11.9e-6
    assert result.worst_supply(1) == 11.9e-6
    assert result.worst_supply(10) == 9.8e-6
    assert evaluation({}).worst_supply() == math.inf


# bad designs and limits files

def bad_limits(folder, name, old, new):
    text = LIMITS.read_text()
    assert old in text, f"{LIMITS.name} has no {old!r}"
    path = pathlib.Path(folder) / name
    path.write_text(text.replace(old, new))
    return f'"{path}"'


def bad_designs(folder, fault):
    """A designs file with one fault, and a piece of the message that must name it."""
    if fault == "missing":
        return pathlib.Path(folder) / "designs_absent.toml", "designs file not found"
    if fault == "garbled":
        path = pathlib.Path(folder) / "designs_garbled.toml"
        path.write_text(CASE.read_text().replace("[output]", "[output", 1))
        return path, "is not valid TOML"
    if fault == "no drive":
        path = pathlib.Path(folder) / "designs_no_drive.toml"
        text, count = re.subn(r"(?m)^drive_ua = .*\n", "", CASE.read_text())
        assert count == 1
        path.write_text(text)
        return path, "output.drive_ua is missing"
    if fault == "drive as text":
        return variant(folder, "designs_text.toml", drive_ua='"100"'), "output.drive_ua must be a number"
    if fault == "finger width":
        return variant(folder, "designs_finger.toml", pfet_finger_um=7), "pfet_finger_um = 7 um"
    if fault == "length":
        return (variant(folder, "designs_length.toml", mp_lengths_um="[2.5]"),
                "mp_lengths_um = 2.5 um is not a tabled length")
    if fault == "temperature":
        limits = bad_limits(folder, "limits_hot.toml", HOT_CORNER, HOT_CORNER.replace("temp = 85", "temp = 100"))
        return variant(folder, "designs_hot.toml", limits=limits), "no table at 100 C"
    if fault == "process":
        limits = bad_limits(folder, "limits_nokit.toml", HOT_CORNER, HOT_CORNER.replace('"ff"', '"nokit"'))
        return variant(folder, "designs_nokit.toml", limits=limits), "no table for corner 'nokit'"
    raise AssertionError(fault)


FAULTS = ["missing", "garbled", "no drive", "drive as text", "finger width", "length", "temperature", "process"]


@pytest.mark.parametrize("fault", FAULTS)
def test_bad_designs_refused(fault, tmp_path):
    path, message = bad_designs(tmp_path, fault)
    with pytest.raises(FinchError, match=re.escape(message)):
        design = design_file.Design(path)
        design_file.corners(ROOT / design.limits)


@pytest.mark.parametrize("fault", FAULTS)
def test_bad_designs_refused_by_the_command(fault, tmp_path):
    path, message = bad_designs(tmp_path, fault)
    out = tmp_path / "size"
    line = refused(size(path, out), out)
    assert message in line
