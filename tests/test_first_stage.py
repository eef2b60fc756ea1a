import dataclasses
import json
import pathlib
import re
import subprocess
import sys
import types

import numpy as np
import pytest

from conftest import ROOT, case_variant
from finch import FinchError
from finch import sizing
from finch.sizing import bias as bias_block
from finch.sizing import output_stage
from finch.sizing import design as design_file
from finch.sizing import first_stage
from finch.sizing import report
from finch.sizing import slice as slices
from finch.sizing import solver
from finch.tables import crossing

DESIGNS = ROOT / "designs/channel.toml"
CASE = ROOT / "tests/cases/designs_first_stage.toml"
TABLES = ROOT / "build/tables"
SIZED = ROOT / "build/size/channel.json"
FINCH = pathlib.Path(sys.executable).with_name("finch")


# build/size must hold the first stage

@pytest.fixture(scope="module")
def sized():
    if not SIZED.is_file():
        pytest.fail(f"no {SIZED}; run finch size first")
    data = json.loads(SIZED.read_text())
    if "supply_sized_ua" not in data:
        pytest.fail(f"{SIZED} has no first stage")
    return data


@pytest.fixture(scope="module")
def slice_sizer(sizer, evaluation):
    return slices.Sizer(sizer.models, sizer.corners, first_stage.output_gates(sizer, evaluation))


@pytest.fixture(scope="module")
def choice(sized):
    part = sized["slice"]
    return slices.Choice(part["native_pair"]["length_um"], part["native_pair"]["fingers"],
                         part["upper_pair"]["length_um"], part["upper_pair"]["fingers"],
                         part["tail_switch"]["gate_diode_length_um"])


@pytest.fixture(scope="module")
def chosen(slice_sizer, choice):
    result, = slice_sizer.evaluate([choice])
    assert result.feasible, result.failures
    return result


# slice requirements just past and just inside

def least_input_margin(result):
    # the native pair counts only up to its switch limit, so a higher requirement moves that limit instead
    margins = {name: result.least[name][0] for name in slices.INPUT_DEVICES if name != "native input pair"}
    name = min(margins, key=margins.get)
    return name, margins[name]


def slice_limit(chosen, slice_sizer, requirement):
    """The chosen slice's own figure for a requirement, the failure it must raise, and whether the limit is a floor."""
    if requirement == "margin":
        name, figure = least_input_margin(chosen)
        return figure, f"{name}: ", True
    if requirement == "gm_ratio":
        worst = max(chosen.ratio, key=chosen.ratio.get)
        return chosen.ratio[worst], "gm spread over the window: ", False
    return chosen.leakage[0] / slice_sizer.slice.branch, "cut native pair leakage at ", False


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
@pytest.mark.parametrize("requirement", ["margin", "gm_ratio", "leakage_share"])
def test_slice_requirement_at_its_limit(requirement, past, chosen, slice_sizer, choice, monkeypatch):
    figure, failure, floor = slice_limit(chosen, slice_sizer, requirement)
    limit = figure * (1.001 if past == floor else 0.999)
    monkeypatch.setitem(slice_sizer.design.slice, requirement, limit)
    result, = slice_sizer.evaluate([choice])

    named = [text for text in result.failures if text.startswith(failure)]
    assert len(named) == (1 if past else 0), result.failures
    assert result.failures == named
    if past and requirement == "gm_ratio":
        assert named[0].endswith(f"at {max(chosen.ratio, key=chosen.ratio.get)}")


# worst, least and greatest picks

def choice_of(native_fingers, upper_fingers):
    return slices.Choice(0.5, native_fingers, 0.5, upper_fingers, 1.0)


def result_of(ratio, failures=(), native_fingers=2, upper_fingers=2):
    return slices.Result(choice=choice_of(native_fingers, upper_fingers), margins={}, least={}, gm={},
                         ratio=dict(ratio), handover={}, leakage=(0.0, 0.0), supply={}, currents={},
                         failures=list(failures), folded_failures=[])


def ordered(pair, reverse):
    return list(reversed(pair)) if reverse else list(pair)


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reverse"])
def test_choose_takes_the_least_worst_spread(reverse):
    # the lower spread at tt and the fewer fingers must not win over the lower worst corner
    flat = result_of({"tt": 1.30, "ff_hot_high": 1.25}, upper_fingers=2)
    steep = result_of({"tt": 1.10, "ff_hot_high": 1.40}, upper_fingers=1)
    assert slices.choose(ordered((flat, steep), reverse)) == (flat, True)


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reverse"])
def test_choose_prefers_feasible_then_fewer_failures(reverse):
    feasible = result_of({"tt": 1.40})
    failing = result_of({"tt": 1.10}, ["gm spread over the window: 1.10 at tt"])
    assert slices.choose(ordered((feasible, failing), reverse)) == (feasible, True)

    one = result_of({"tt": 1.40}, ["a"])
    two = result_of({"tt": 1.10}, ["a", "b"])
    assert slices.choose(ordered((one, two), reverse)) == (one, False)


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reverse"])
def test_choose_breaks_a_spread_tie_by_fingers(reverse):
    # spreads that agree to three decimals tie
    small = result_of({"tt": 1.2004}, native_fingers=2, upper_fingers=1)
    large = result_of({"tt": 1.2001}, native_fingers=4, upper_fingers=2)
    assert slices.choose(ordered((small, large), reverse)) == (small, True)


def conditions_of(slice_sizer):
    """The corner, WE and state of each of the three-point conditions of the slice sizer."""
    state = np.broadcast_to(np.arange(len(slices.STATES)), slice_sizer.shape).ravel()
    return slice_sizer.corner, slice_sizer.we, state


def figures(slice_sizer, margins=None, gm=None, gm_handover=None):
    """Sizer._result on flat synthetic figures over the three-point conditions, with the given ones put in."""
    corners = len(slice_sizer.corners)
    points = slice_sizer.design.slice["window_points"]
    size = slice_sizer.corner.size
    margins = margins or {name: np.full(size, 0.3) for name in slices.INPUT_DEVICES}
    gm = np.full((corners, points), 1e-6) if gm is None else gm
    gm_handover = np.full(corners, 1e-6) if gm_handover is None else gm_handover
    grid = np.tile(np.linspace(0.25, 1.25, points), (corners, 1))
    return slice_sizer._result(choice_of(2, 2), margins, conditions_of(slice_sizer), gm, grid, gm_handover,
                               np.full(corners, 0.7), (0.0, 0.0), np.full(corners, 0.35e-6), np.full(corners, 0.3e-6))


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reverse"])
def test_least_margin_per_device(slice_sizer, reverse):
    shape = slice_sizer.shape
    first = np.ravel_multi_index((2, 0, 1), shape)
    second = np.ravel_multi_index((5, 2, 2), shape)
    values = np.full(slice_sizer.corner.size, 0.3)
    # an idle condition has no margin
    values[0] = np.nan
    values[first], values[second] = ordered((0.040, 0.045), reverse)
    margins = {name: np.full(slice_sizer.corner.size, 0.3) for name in slices.INPUT_DEVICES}
    margins["native input pair"] = values
    result = figures(slice_sizer, margins=margins)

    corners = slice_sizer.corners
    if reverse:
        corner, we, state = corners[5].name, corners[5].vdd - 0.25, "sink"
    else:
        corner, we, state = corners[2].name, 0.25, "source"
    value, *where = result.least["native input pair"]
    assert value == 0.040
    assert where == [corner, pytest.approx(we), state]
    assert result.least["tail source"][0] == 0.3
    assert result.failures == [f"native input pair: 40 mV above VDSAT at {corner}, WE {we:.3f} V, {state}"]


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reverse"])
def test_least_margins_pick(reverse):
    # unequal margins at two conditions, and an idle device
    corner, we, state = np.array([0, 1, 1]), np.array([0.25, 0.7, 1.1]), np.array([0, 2, 1])
    low, high = ordered((0.031, 0.032), reverse)
    margins = {"a": np.array([0.3, low, high]), "idle": np.full(3, np.nan)}
    least = slices.least_margins(margins, corner, we, state, ["tt", "ff_hot_high"])
    assert least == {"a": (0.031, "ff_hot_high", 1.1 if reverse else 0.7, "source" if reverse else "sink")}


def test_idle_device_has_no_margin(slice_sizer):
    margins = {name: np.full(slice_sizer.corner.size, 0.3) for name in slices.INPUT_DEVICES}
    margins["upper input pair"] = np.full(slice_sizer.corner.size, np.nan)
    result = figures(slice_sizer, margins=margins)
    assert "upper input pair" not in result.least
    assert result.failures == ["upper input pair: never active"]


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reverse"])
def test_worst_gm_spread(slice_sizer, reverse):
    corners = slice_sizer.corners
    steep, mild = ordered((1, 4), reverse)
    gm = np.full((len(corners), slice_sizer.design.slice["window_points"]), 1e-6)
    gm[steep, 5] = 1.6e-6
    gm_handover = np.full(len(corners), 1e-6)
    gm_handover[mild] = 1e-6 / 1.3
    result = figures(slice_sizer, gm=gm, gm_handover=gm_handover)

    assert result.ratio[corners[steep].name] == pytest.approx(1.6)
    assert result.ratio[corners[mild].name] == pytest.approx(1.3)
    assert result.failures == [f"gm spread over the window: 1.60 at {corners[steep].name}"]


# switch limit of the native pair

WINDOW = np.array([0.2, 0.4, 0.6, 0.8])
SHARE = np.array([1.0, 0.8, 0.4, 0.1])


def test_switch_limit_found_between_points():
    limit, share, where = slices.switch_limit(WINDOW, [0.3, 0.2, 0.1, 0.0], SHARE, 0.05)
    assert where.tolist() == ["inside"]
    assert limit == pytest.approx([0.7]) and share == pytest.approx([0.25])


@pytest.mark.parametrize("first, expected", [(0.0499, "below"), (0.0501, "inside")])
def test_switch_limit_at_the_first_point(first, expected):
    limit, share, where = slices.switch_limit(WINDOW, [first, 0.0, -0.1, -0.2], SHARE, 0.05)
    assert where.tolist() == [expected]
    if expected == "inside":
        assert limit == pytest.approx([0.2 + 0.2 * 0.0001 / 0.0501])
    else:
        assert np.isnan(limit).all() and np.isnan(share).all()


@pytest.mark.parametrize("last, expected", [(0.0501, "above"), (0.0499, "inside")])
def test_switch_limit_at_the_last_point(last, expected):
    # a margin that never falls below the floor leaves no limit inside the window, and says so
    limit, _, where = slices.switch_limit(WINDOW, [0.3, 0.2, 0.1, last], SHARE, 0.05)
    assert where.tolist() == [expected]
    if expected == "inside":
        assert limit == pytest.approx([0.6 + 0.2 * 0.05 / 0.0501])
    else:
        assert np.isnan(limit).all()


def test_switch_limit_rows_apart():
    rows = np.array([[0.3, 0.2, 0.1, 0.0], [0.3, 0.2, 0.1, 0.06], [0.04, 0.0, -0.1, -0.2]])
    limit, _, where = slices.switch_limit(np.tile(WINDOW, (3, 1)), rows, np.tile(SHARE, (3, 1)), 0.05)
    assert where.tolist() == ["inside", "above", "below"]
    assert limit[0] == pytest.approx(0.7)
    counted = slices.counted_up_to(np.tile(WINDOW, (3, 1)), limit, where)
    assert counted.tolist() == [pytest.approx(0.7), np.inf, 0.2]


@pytest.mark.parametrize("fault", ["missing margin", "missing share", "unequal rows", "one point", "falling window"])
def test_switch_limit_refuses(fault):
    we, margin, share = WINDOW, np.array([0.3, 0.2, 0.1, 0.0]), SHARE
    if fault == "missing margin":
        margin = np.array([0.3, np.nan, 0.1, 0.0])
    elif fault == "missing share":
        share = np.array([1.0, 0.8, np.nan, 0.1])
    elif fault == "unequal rows":
        margin = margin[:3]
    elif fault == "one point":
        we, margin, share = we[:1], margin[:1], share[:1]
    else:
        we = we[::-1]
    with pytest.raises(FinchError, match="^switch limit: "):
        slices.switch_limit(we, margin, share, 0.05)


@pytest.mark.parametrize("where", ["above", "below"])
def test_switch_limit_outside_the_window_is_written(where):
    assert sizing.switch_limit(float("nan"), float("nan"), where) == {
        "we_v": None, "tail_share": None, "crossing": f"{where} the window"}
    assert sizing.switch_limit(0.90049, 0.22929, "inside") == {
        "we_v": 0.9, "tail_share": 0.2293, "crossing": "inside the window"}


def test_no_switch_limit_inside_the_window(slice_sizer, choice, monkeypatch):
    # a requirement that the native pair meets over the whole window
    monkeypatch.setitem(slice_sizer.design.slice, "margin", -1.0)
    result, = slice_sizer.evaluate([choice])
    assert {where for _, _, where in result.limit.values()} == {"above"}
    assert all(np.isnan(potential) for potential, _, _ in result.limit.values())


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_native_margin_at_the_window_floor(slice_sizer, choice, monkeypatch, past):
    # the native pair fails only where its margin is short already at the first WE point of the window
    screened, = slice_sizer.evaluate([choice])
    points = slice_sizer.design.slice["window_points"]
    first = screened.margins["native input pair"].reshape(len(slice_sizer.corners), points + 1)[:, 0]
    corner = int(np.argmin(first))
    monkeypatch.setitem(slice_sizer.design.slice, "margin", first[corner] * (1.001 if past else 0.999))
    result, = slice_sizer.evaluate([choice])

    named = [text for text in result.failures if text.startswith("native input pair: ")]
    assert result.limit[slice_sizer.names[corner]][2] == ("below" if past else "inside")
    if past:
        assert named == [f"native input pair: {first[corner] * 1e3:.0f} mV above VDSAT at "
                         f"{slice_sizer.names[corner]}, WE 0.250 V, rest"]
    else:
        assert named == []


def test_report_names_a_limit_outside_the_window(sizer, outcome):
    chosen = outcome.chosen
    limit = dict(chosen.limit, tt=(float("nan"), float("nan"), "above"), fs=(float("nan"), float("nan"), "below"))
    text = report.first_stage(sizer, dataclasses.replace(outcome, chosen=dataclasses.replace(chosen, limit=limit)))
    section = text.split("### Switch limit of the native pair", 1)[1].split("\n\n###", 1)[0]
    assert f"| tt | none, above the window |  | {chosen.handover['tt']:.3f} |" in section
    assert f"| fs | none, below the window |  | {chosen.handover['fs']:.3f} |" in section
    potential, share, _ = chosen.limit["ss_hot_low"]
    assert f"| ss_hot_low | {potential:.3f} | {share * 100:.1f} |" in section


@pytest.mark.parametrize("fault", ["missing potential", "one row"])
def test_output_gates_refuse_garbled_potentials(sizer, evaluation, fault):
    we = np.tile([0.25, 0.75], (len(sizer.corners), 1))
    if fault == "missing potential":
        we[3, 1] = np.nan
    else:
        we = we[:1]
    with pytest.raises(FinchError, match="^output stage for the slice check: WE potentials"):
        first_stage.output_gates(sizer, evaluation, we)


@pytest.fixture(scope="module")
def window(sizer, evaluation, slice_sizer, chosen, outcome):
    gates_at = lambda we: first_stage.output_gates(sizer, evaluation, we)
    tail = np.array([outcome.currents[name]["tail"] for name in slice_sizer.names])
    return slice_sizer.window(chosen, gates_at, tail), gates_at, tail


def test_window_limit_sits_on_the_margin(slice_sizer, choice, window):
    result, gates_at, tail = window
    limit = np.array([result.limit[name][0] for name in slice_sizer.names])
    assert all(result.limit[name][2] == "inside" for name in slice_sizer.names), result.limit
    margin, share = slice_sizer._native(slice_sizer._operating(choice, limit[:, None], gates_at(limit[:, None]), tail))
    assert margin[:, 0] == pytest.approx(slice_sizer.design.slice["margin"], abs=0.5e-3)
    assert share[:, 0] == pytest.approx([result.limit[name][1] for name in slice_sizer.names], abs=2e-3)


def test_window_covers_every_device_and_corner(slice_sizer, window):
    result, _, _ = window
    assert set(result.least) == set(result.by_corner) and len(result.least) == 13
    for name, corners in result.by_corner.items():
        least = min(corners.values())
        assert result.least[name][0] == least[0], name
        # the native pair counts only up to its limit
        if name == "native input pair":
            assert all(we <= result.limit[corner][0] for corner, (_, we, _) in corners.items())


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_window_margin_at_its_limit(slice_sizer, chosen, window, monkeypatch, past):
    result, gates_at, tail = window
    figure, corner, we, state = result.least["tail source"]
    monkeypatch.setitem(slice_sizer.design.slice, "margin", figure * (1.001 if past else 0.999))
    checked = slice_sizer.window(chosen, gates_at, tail)
    named = [text for text in checked.failures if text.startswith("tail source: ")]
    assert named == ([f"tail source: {figure * 1e3:.0f} mV above VDSAT at {corner}, WE {we:.3f} V, {state}"]
                     if past else [])


# bias master search

@pytest.fixture
def block(sizer, evaluation, choice):
    part = slices.Slice(sizer.models, sizer.corners)
    part.switch_length = choice.switch_length
    return bias_block.Bias(sizer.models, sizer.corners, part, evaluation.sizes, evaluation.control)


def faked(block, monkeypatch, errors, branches=("P diode stack", "folding source reference")):
    """A block whose N-side branches miss their targets by the given errors per master count; the P side is exact."""
    loads = [bias_block.Branch("PMOS master feed", "n", 1, 100e-9, None),
             *(bias_block.Branch(name, "n", 1, 100e-9, None) for name in branches),
             bias_block.Branch("N diode stack", "p", 1, 40e-9, None)]

    def counts(side, master, own, reference, corner):
        missed = errors.get(master, {}) if side == "n" else {}
        return [(master, branch.target * (1 + missed.get(branch.name, 0.0))) for branch in own]

    monkeypatch.setattr(block, "_loads", lambda p_master: [dataclasses.replace(each) for each in loads])
    monkeypatch.setattr(block, "_counts", counts)
    monkeypatch.setattr(block, "_mirror", lambda *args, **kwargs: np.array([100e-9]))
    monkeypatch.setitem(block.design.bias, "stack_error", 0.02)
    monkeypatch.setitem(block.design.bias, "branch_error", 0.05)
    monkeypatch.setitem(block.design.bias, "master_fingers_max", max(errors))
    return block


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reverse"])
def test_bias_best_master_when_none_meets(block, monkeypatch, reverse):
    worse, better = {"P diode stack": 0.06}, {"P diode stack": 0.04}
    errors = dict(enumerate(ordered((worse, better), reverse), start=1))
    faked(block, monkeypatch, errors)
    with pytest.raises(FinchError) as error:
        block.masters()
    best = 1 if reverse else 2
    assert str(error.value).endswith(f"best {best} fingers, P diode stack 4.00 % off")


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reverse"])
def test_bias_names_the_branch_furthest_over_its_allowance(block, monkeypatch, reverse):
    # the stack has the smaller error but the finer allowance, so it is the further over
    names = ordered(("P diode stack", "folding source reference"), reverse)
    faked(block, monkeypatch, {1: {"P diode stack": 0.03, "folding source reference": 0.06}}, names)
    with pytest.raises(FinchError, match=r"best 1 fingers, P diode stack 3\.00 % off$"):
        block.masters()


def test_bias_takes_the_least_master_that_meets(block, monkeypatch):
    faked(block, monkeypatch, {1: {"P diode stack": 0.03}, 2: {"P diode stack": 0.01},
                               3: {"P diode stack": 0.001}, 4: {"P diode stack": 0.03}})
    assert block.masters() == (2, 1)


def test_bias_keeps_the_smaller_master_on_a_tie(block, monkeypatch):
    faked(block, monkeypatch, {1: {"P diode stack": 0.05}, 2: {"P diode stack": 0.05}})
    with pytest.raises(FinchError, match=r"best 1 fingers"):
        block.masters()


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_bias_stack_error_at_its_limit(block, monkeypatch, past):
    recorded = {}
    counts = block._counts

    def recording(side, master, own, reference, corner):
        found = counts(side, master, own, reference, corner)
        if side == "p":
            # the N diode stack shares the stack allowance, so the PMOS side is held on its targets
            return [(fingers, branch.target) for branch, (fingers, _) in zip(own, found)]
        for branch, (_, current) in zip(own, found):
            if branch.name == "P diode stack":
                recorded[master] = abs(current / branch.target - 1)
        return found

    monkeypatch.setattr(block, "_counts", recording)
    # every other branch is let through, so that the P diode stack alone decides the N master
    monkeypatch.setitem(block.design.bias, "branch_error", 1.0)
    monkeypatch.setitem(block.design.bias, "stack_error", 1e-6)
    with pytest.raises(FinchError):
        block.masters()
    assert sorted(recorded) == list(range(1, block.design.bias["master_fingers_max"] + 1))
    best = min(recorded, key=recorded.get)

    monkeypatch.setitem(block.design.bias, "stack_error", recorded[best] * (0.999 if past else 1.001))
    if past:
        with pytest.raises(FinchError, match=rf"^bias: no N master .* best {best} fingers, P diode stack "):
            block.masters()
    else:
        assert block.masters()[0] == best


# finch size refuses a bias block that cannot be met

def variant(folder, name, **values):
    return case_variant(CASE, folder, name, **values)


def without(folder, name, pattern):
    text, count = re.subn(pattern, "", CASE.read_text(), flags=re.MULTILINE)
    assert count == 1, f"{pattern!r} is not in the case"
    path = pathlib.Path(folder) / name
    path.write_text(text)
    return path


@pytest.mark.parametrize("key, value, named", [
    ("stack_error", "0.0001", "P diode stack"),
    # an allowance of 0 once reached a division in the master search and stopped with a traceback
    ("branch_error", "0", "bias.branch_error"),
])
def test_size_refuses_an_unmet_bias_allowance(tmp_path, key, value, named):
    if not FINCH.is_file():
        pytest.fail(f"no finch command next to {sys.executable}")
    out = tmp_path / "size"
    result = subprocess.run([str(FINCH), "size", "--designs", str(variant(tmp_path, "designs.toml", **{key: value})),
                             "--tables", str(TABLES), "--out", str(out)], cwd=ROOT, capture_output=True, text=True)

    assert result.returncode == 1, result.stdout + result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("finch: "), result.stderr
    assert "bias" in lines[0] and named in lines[0]
    assert not out.exists()


# bad [slice] and [bias] sections

SLICE = r"(?s)^\[slice\]\n.*?(?=^# IBIAS)"
BIAS = r"(?s)^\[bias\]\n.*?(?=^# supply)"

FAULTS = {
    "slice key missing": (lambda folder: without(folder, "designs.toml", r"^tail_ua = .*\n"),
                          "slice.tail_ua is missing"),
    "bias key missing": (lambda folder: without(folder, "designs.toml", r"^ibias_na = .*\n"),
                         "bias.ibias_na is missing"),
    "tail without fingers": (lambda folder: variant(folder, "designs.toml", tail="{ length_um = 4.0 }"),
                             "slice.tail.fingers is missing"),
    "margin as text": (lambda folder: variant(folder, "designs.toml", margin_v='"0.05"'),
                       "slice.margin_v must be a number"),
    "fingers as reals": (lambda folder: variant(folder, "designs.toml", native_fingers="[2.0]"),
                         "slice.native_fingers must be an integer"),
    "master count as real": (lambda folder: variant(folder, "designs.toml", master_fingers_max="24.0"),
                             "bias.master_fingers_max must be an integer"),
    "native length": (lambda folder: variant(folder, "designs.toml", native_lengths_um="[0.52]"),
                      "slice.native_lengths_um = 0.52 um is not a tabled length"),
    "tail length": (lambda folder: variant(folder, "designs.toml", tail="{ length_um = 3.0, fingers = 3 }"),
                    "slice.tail.length_um = 3 um is not a tabled length"),
    "master length": (lambda folder: variant(folder, "designs.toml", p_length_um="5.0"),
                      "bias.p_length_um = 5 um is not a tabled length"),
    "shift chain length": (lambda folder: variant(folder, "designs.toml", shift_p_chain_um="[1.0, 4.2]"),
                           "bias.shift_p_chain_um = 4.2 um is not a tabled length of nfet_01v8_lvt"),
    "shift chain count": (lambda folder: variant(folder, "designs.toml", shift_n_chain_um="[4.0]"),
                          "bias.shift_n_chain_um must give the lengths of its two diodes"),
    "shift pair": (lambda folder: variant(folder, "designs.toml", shift_na="[100]"),
                   "bias.shift_na must give (P, N)"),
    "shift allowance": (lambda folder: variant(folder, "designs.toml", shift_error="0"),
                        "bias.shift_error = 0 is outside 0.0001 to 1"),
    "reference length": (lambda folder: variant(folder, "designs.toml",
                                                tail_reference="{ length_um = 2.0, fingers = 1 }"),
                         "slice.tail and slice.tail_reference must have one length"),
    "slice without bias": (lambda folder: without(folder, "designs.toml", BIAS), "[slice] and [bias] go together"),
    "bias without slice": (lambda folder: without(folder, "designs.toml", SLICE), "[slice] and [bias] go together"),
    "slice without native": (lambda folder: without(folder, "designs.toml", r'^native = .*\n'),
                             "[slice] needs devices.native"),
    "garbled section": (lambda folder: without(folder, "designs.toml", r"(?<=^\[bias)\]"), "is not valid TOML"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_bad_first_stage_section_refused_before_sizing(fault, tmp_path, monkeypatch):
    make, message = FAULTS[fault]
    path = make(tmp_path)

    def started(*args, **kwargs):
        raise AssertionError("sizing started")

    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(solver, "Models", started)
    out = tmp_path / "size"
    with pytest.raises(FinchError, match=re.escape(message)) as error:
        sizing.run(path, TABLES, out, echo=lambda line: None)
    assert "\n" not in str(error.value)
    assert not out.exists()


def test_first_stage_case_is_accepted():
    design = design_file.Design(CASE)
    assert design.slice["native_fingers"] == (2,) and design.bias["master_fingers_max"] == 24


# the batch solver and the table crossing

def rows(case, which):
    return solver.Case(**{field.name: getattr(case, field.name)[which] for field in dataclasses.fields(solver.Case)
                          if getattr(case, field.name) is not None})


def test_batch_solve_matches_each_problem_alone(sizer, evaluation):
    corners = sizer.corners
    drive = sizer.design.drive
    index = np.repeat(np.arange(len(corners)), 3)
    v_we = np.array([we for corner in corners for we in (corner.vdd / 2, corner.vdd - 0.25, 0.25)])
    load = np.tile([0.0, drive, -drive], len(corners))
    case = solver.Case.of(sizer.models, evaluation.sizes, evaluation.control, index, v_we, load)
    batch = sizer.stage.solve(case)
    assert not any(batch.failure), batch.failure

    pair = sizer.pair
    for k in range(index.size):
        alone = sizer.stage.solve(rows(case, slice(k, k + 1)))
        assert alone.failure == [""]
        for name in ("v_gp", "v_gn", "i_mp"):
            assert getattr(alone, name)[0] == pytest.approx(getattr(batch, name)[k], rel=1e-9, abs=0), (k, name)
        # i_mn is the small difference of i_mp and the load, and each solve settles the pair currents to 1e-9 of
        # the pair current, so these are held to the scale of the currents they come from
        assert alone.i_mn[0] == pytest.approx(batch.i_mn[k], rel=0, abs=1e-9 * batch.i_mp[k]), k
        for name in ("i_mcp", "i_mcn"):
            assert getattr(alone, name)[0] == pytest.approx(getattr(batch, name)[k], rel=0, abs=2e-9 * pair), (k, name)


AXIS = np.array([0.0, 0.1, 0.2, 0.3, 0.4])


def test_crossing_takes_the_first():
    # the first row crosses its target twice around a dip, and the second is flat where the gmin floor holds it
    column = np.array([[-3.0, -1.0, -2.0, -0.5, 0.0], [-3.0, -3.0, -3.0, -2.0, -1.0]])
    found = crossing(AXIS, column, np.array([-1.5, -2.5]), True)
    assert found == pytest.approx([0.075, 0.25])


def test_crossing_at_the_axis_start():
    column = np.array([-3.0, -2.0, -1.0, 0.0, 1.0])
    assert crossing(AXIS, column, -3.0, True) == pytest.approx([0.0])
    assert crossing(AXIS, column, -1.0, True, start=0.2) == pytest.approx([0.2])


def test_crossing_outside_is_nan():
    column = np.array([[-3.0, -2.0, -1.0, 0.0, 1.0]] * 4)
    # above the column, flagged outside, and below the first value, which is a current under the table
    found = crossing(AXIS, column, np.array([1.5, -1.5, -3.5, -1.5]), np.array([True, False, True, True]))
    assert np.isnan(found[:3]).all()
    assert found[3] == pytest.approx(0.15)


# folding node

def test_folding_share_divides_by_the_node_conductances():
    share = slices.folding_share(np.array([4e-6, 5e-6]), np.array([1e-6, 0.0]))
    assert share == pytest.approx([0.8, 1.0])


@pytest.mark.parametrize("cascode, other", [(0.0, 1e-6), (4e-6, -1e-7)])
def test_folding_share_refuses_a_garbled_node(cascode, other):
    with pytest.raises(FinchError, match="folding node"):
        slices.folding_share(cascode, other)


class SteepBank:
    """A bank stand-in whose quantity falls exponentially with VDS, with a sign to garble it."""

    vgs = np.array([0.0, 1.0])
    vds = np.array([0.05, 0.1, 0.15, 0.2])
    device = types.SimpleNamespace(name="stand-in")

    def __init__(self, sign=1.0):
        self.sign = sign

    def quantity(self, name, corner, length, vgs, vds, vsb):
        return self.sign * 1e-6 * np.exp(-np.asarray(vds) / 0.02), True


def test_falling_read_is_exact_for_an_exponential():
    device = slices.Device(SteepBank(), None, 2, 0)
    vds = np.array([0.05, 0.0875, 0.1, 0.19, 0.3])
    expected = 2e-6 * np.exp(-np.minimum(vds, 0.2) / 0.02)
    assert device.falling("GDS", 0, 0.5, vds, 0.0) == pytest.approx(expected, rel=1e-9)


def test_falling_read_refuses_a_negative_quantity():
    device = slices.Device(SteepBank(-1.0), None, 2, 0)
    with pytest.raises(FinchError, match="log-scale"):
        device.falling("GDS", 0, 0.5, np.array([0.09]), 0.0)


# supply current with the first stage sized

def test_sized_supply_is_the_sum_of_its_parts(outcome, sizer, evaluation, sized, choice):
    assert outcome.chosen.choice == choice
    design = sizer.design
    corner = sizer.by_name["ff_hot_high"]
    k = sizer.corners.index(corner)
    sizes = evaluation.sizes

    slice_supply = 2 * outcome.currents[corner.name]["fold"]
    bias_supply = design.bias["ibias"] + sum(float(branch.current[k]) for branch in outcome.branches)
    quiescent = outcome.quiescent[corner.name]
    p_table = sizer.models.table(design.pfet, corner)
    n_table = sizer.models.table(design.nfet, corner)
    dumped = (sizes.units - 1) * (sizes.mp_fingers * p_table.lookup("ID", sizes.mp_length, 0.0, 0.75, 0.0)
                                  + sizes.mn_fingers * n_table.lookup("ID", sizes.mn_length, 0.0, 0.75, 0.0))
    budget = design.budget

    parts = {1: [design.slices * slice_supply, bias_supply, budget["regulating_amplifiers"][0], budget["logic"][0],
                 quiescent * 2],
             10: [design.slices * slice_supply, bias_supply, budget["regulating_amplifiers"][1], budget["logic"][1],
                  quiescent * 1.1, dumped]}
    for ratio, values in parts.items():
        # every part is well above the 1 nA rounding of channel.json, so dropping or doubling one shows
        assert min(values) > 10e-9, values
        figure = sized["supply_sized_ua"][f"ff_hot_high_ratio{ratio}"]
        assert sum(values) * 1e6 == pytest.approx(figure, abs=0.0015), (ratio, values)
