import copy
import dataclasses
import json
import math
import types

import numpy as np
import pytest

from conftest import ROOT, case_variant
from finch import FinchError
from finch import mismatch
from finch.sizing import bias as bias_block
from finch.sizing import output_stage
from finch.sizing import design as design_file
from finch.sizing import network
from finch.sizing import replica
from finch.sizing import solver
from finch.sizing.slice import Device

# one worker builds the module's step once
pytestmark = pytest.mark.xdist_group("replica step")

DESIGNS = ROOT / "designs/channel.toml"
SIZED = ROOT / "build/size/channel.json"


# build/size must hold the replica side

@pytest.fixture(scope="module")
def sized():
    if not SIZED.is_file():
        pytest.fail(f"no {SIZED}; run finch size first")
    data = json.loads(SIZED.read_text())
    if "replica" not in data:
        pytest.fail(f"{SIZED} has no replica side")
    return data


@pytest.fixture(scope="module")
def step(sizer, evaluation, outcome):
    return replica.Sizer(sizer, evaluation, outcome)


@pytest.fixture(scope="module")
def chosen(step):
    """Shift devices and amplifiers as replica.size chooses them, with each amplifier's regulator built."""
    side = step.side
    shifts, picked, missed = step.choose_shifts()
    unshifted = side.stage(step.conditions, shifted=False)
    stage = side.stage(step.conditions)
    tried, amplifiers, failures = step.choose_amplifiers(stage)
    banks = {"p": side.n, "n": side.native}
    for polarity, amplifier in amplifiers.items():
        amplifier.regulator = replica.Regulator(step.models, banks[polarity], amplifier.input_length,
                                                amplifier.input_fingers, amplifier.parts)
    return types.SimpleNamespace(shifts=shifts, shift=picked, unshifted=unshifted, stage=stage, tried=tried,
                                 amplifiers=amplifiers, failures=missed + failures)


@pytest.fixture(scope="module")
def whole(sizer, evaluation, outcome):
    return replica.size(sizer, evaluation, outcome, [])


def served_size(monkeypatch, sizer, evaluation, outcome, chosen):
    """replica.size with the amplifier search served from the module's own choice."""
    amplifiers = {polarity: copy.copy(each) for polarity, each in chosen.amplifiers.items()}
    monkeypatch.setattr(replica.Sizer, "choose_amplifiers", lambda self, stage: (chosen.tried, amplifiers, []))
    return replica.size(sizer, evaluation, outcome, [])


def one_row(step, corner, we, current):
    k = step.models.index[corner]
    return replica.Conditions(np.array([k]), np.array([float(we)]), np.array([float(current)]))


def single_line(error):
    return len(str(error.value).splitlines()) == 1


def test_whole_step_keeps_the_module_choice(whole, chosen):
    # the served runs below stand in for the whole step only while it chooses the same parts
    assert whole.failures == []
    for polarity in "pn":
        kept, own = whole.amplifier[polarity], chosen.amplifiers[polarity]
        assert (kept.input_length, kept.input_fingers, kept.parts, kept.capacitor) == \
            (own.input_length, own.input_fingers, own.parts, own.capacitor)
        assert (whole.shift[polarity].fingers, whole.shift[polarity].length) == \
            (chosen.shift[polarity].fingers, chosen.shift[polarity].length)


# requirements just past and just inside

@pytest.fixture(scope="module")
def phase_p(step, chosen):
    """Phase margins of the chosen P amplifier at its own capacitor only, as Sizer._phase gives them."""
    amplifier = chosen.amplifiers["p"]
    side = step.side
    stage = chosen.stage
    cascode = side.cascode("p", step.conditions.corner, stage["xp"], stage["i_mp"] / side.sizes.units)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(step, "requirement", dict(step.requirement, compensation=(amplifier.capacitor.nominal,)))
        return step._phase("p", amplifier.regulator, amplifier.solved, step.conditions, stage, cascode)


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
@pytest.mark.parametrize("requirement", ["offset", "phase_margin", "gain_margin"])
def test_amplifier_requirement_at_its_limit(requirement, past, step, chosen, phase_p, monkeypatch):
    amplifier = chosen.amplifiers["p"]
    if requirement == "offset":
        figure, failure, floor = abs(amplifier.offset[0]), "offset ", False
    elif requirement == "phase_margin":
        figure, failure, floor = amplifier.phase_margin[0], "phase margin ", True
    else:
        figure, failure, floor = amplifier.gain_margin[0], "gain margin ", True
    limit = figure * (1.001 if past == floor else 0.999)
    monkeypatch.setattr(step, "requirement", dict(step.requirement, **{requirement: limit}))
    judged = step._amplifier("p", amplifier.input_length, amplifier.input_fingers, amplifier.parts,
                             amplifier.solved, phase_p)

    assert judged.offset[0] == amplifier.offset[0]
    assert judged.phase_margin[0] == pytest.approx(amplifier.phase_margin[0], abs=1e-6)
    assert judged.capacitor == amplifier.capacitor
    named = [text for text in judged.failures if text.startswith(failure)]
    assert len(named) == (1 if past else 0), judged.failures
    assert judged.failures == named


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_shift_cascode_margin_at_its_limit(past, step, chosen, monkeypatch):
    side = step.side
    shift = chosen.shift["p"]
    requirement = side.requirement
    figure = shift.margins["cascode"][0] + requirement["cascode_margin"]
    limited = dict(requirement, cascode_margin=figure * (1.001 if past else 0.999))
    monkeypatch.setattr(side, "requirement", limited)
    monkeypatch.setattr(step, "requirement", limited)
    choices = side.shift_choices(step.conditions, chosen.unshifted, "p")
    same, = [each for each in choices if (each.fingers, each.length) == (shift.fingers, shift.length)]
    picked, feasible = replica.pick_shift(choices)

    named = [text for text in same.failures if text.startswith("cascode ")]
    if past:
        assert len(named) == 1 and same.failures == named
        assert not (feasible and picked.fingers == shift.fingers)
    else:
        assert same.failures == []
        assert feasible and picked.fingers == shift.fingers


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_cut_error_at_its_limit(past, whole, sizer, evaluation, outcome, chosen, monkeypatch):
    assert whole.cut["stack"] == 1
    figure = whole.cut["error"][0]
    limit = figure * (0.999 if past else 1.001)
    monkeypatch.setattr(sizer.design, "replica", dict(sizer.design.replica, cut_error=limit))
    result = served_size(monkeypatch, sizer, evaluation, outcome, chosen)

    failed = [text for text in result.failures if text.startswith("gate cut")]
    if past:
        assert result.cut["stack"] > 1 or failed
    else:
        assert result.cut["stack"] == 1 and not failed
        assert result.cut["error"][0] == pytest.approx(figure, rel=1e-12)


def least_unit_margin(step, chosen, polarity):
    """Unit margin less its requirement with the chosen shift device, at the least current of each ratio."""
    side = step.side
    conditions = step.conditions
    stage = chosen.unshifted
    shift = chosen.shift[polarity]
    device = Device(side.p if polarity == "p" else side.n, shift.length, shift.fingers)
    drain = (side.drain_p if polarity == "p" else side.drain_n)(device, conditions.corner, conditions.we,
                                                                 stage[f"i_m{polarity}"])
    margin = side.unit_margin(polarity, conditions.corner, dict(stage, **{f"x{polarity}": drain}))
    margin = margin - side.requirement["unit_margin"]
    least = [min(abs(value) for value in replica.currents(step.requirement, ratio)) for ratio in replica.RATIOS]
    rows = np.isin(np.round(np.abs(conditions.current) * 1e12), np.round(np.array(least) * 1e12))
    k = int(np.flatnonzero(rows)[np.argmin(margin[rows])])
    return float(margin[k]), side.describe(conditions, k)


def test_unit_margin_is_judged_at_the_least_current_of_each_ratio(step, chosen):
    figure, where = least_unit_margin(step, chosen, "p")
    assert chosen.shift["p"].margins["unit"] == (pytest.approx(figure, abs=1e-6), where)


# worst picks

class Described:
    def describe(self, conditions, k):
        return f"row {k}"


@pytest.mark.parametrize("values, pick, expected", [
    ([0.2, 0.5, 0.3], "least", (0.2, 0)),
    ([0.5, 0.3, 0.2], "least", (0.2, 2)),
    ([0.2, 0.5, 0.3], "greatest", (0.5, 1)),
    ([0.3, 0.2, 0.5], "greatest", (0.5, 2)),
    ([0.5, 0.2, 0.3], "greatest", (0.5, 0)),
])
def test_worst_in_both_orders(values, pick, expected):
    value, where, k = replica._worst(values, None, Described(), pick)
    assert (value, k) == expected
    assert where == f"row {expected[1]}"


@pytest.mark.parametrize("pick", ["least", "greatest"])
def test_missing_value_is_the_worst(pick):
    value, where, k = replica._worst([0.1, math.nan, 9.0, math.nan], None, Described(), pick)
    assert math.isnan(value) and k == 1 and where == "row 1"


def shift_of(fingers, cascode, unit, failures=()):
    return replica.Shift(fingers, 0.5, {"cascode": (cascode, "here"), "unit": (unit, "there"), "edge": (0.2, "tt")},
                         list(failures))


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reverse"])
def test_pick_shift_takes_the_greatest_least_margin(reverse):
    narrow = shift_of(16, 0.010, 0.120)
    wide = shift_of(12, 0.030, 0.120)
    low_unit = shift_of(8, 0.200, 0.020)
    pool = [narrow, wide, low_unit]
    picked, feasible = replica.pick_shift(pool[::-1] if reverse else pool)
    assert picked is wide and feasible


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reverse"])
def test_pick_shift_refuses_an_infeasible_shift_with_more_margin(reverse):
    feasible_one = shift_of(12, 0.020, 0.120)
    weak = shift_of(8, 0.300, 0.300, ["edge -19 % at ss_hot_low"])
    pool = [feasible_one, weak]
    picked, feasible = replica.pick_shift(pool[::-1] if reverse else pool)
    assert picked is feasible_one and feasible


def test_pick_shift_breaks_a_tie_by_fingers():
    picked, _ = replica.pick_shift([shift_of(16, 0.03, 0.1), shift_of(12, 0.03, 0.1)])
    assert picked.fingers == 12


@pytest.mark.parametrize("reverse", [False, True], ids=["listed", "reversed"])
def test_amplifier_choice_takes_the_least_supply(reverse, step, chosen, monkeypatch):
    own = chosen.amplifiers
    variants = list(step.requirement["regulator"])
    monkeypatch.setattr(step, "requirement", dict(
        step.requirement, input_p_lengths=(own["p"].input_length,), input_n_lengths=(own["n"].input_length,),
        input_fingers=tuple(sorted({own["p"].input_fingers, own["n"].input_fingers})),
        regulator=variants[::-1] if reverse else variants))
    tried, picked, failures = step.choose_amplifiers(chosen.stage)

    assert failures == []
    for polarity in "pn":
        feasible = [each for each in tried[polarity] if each.feasible]
        supplies = sorted(each.supply for each in feasible)
        assert len(feasible) >= 2 and supplies[0] < supplies[-1] * 0.99
        assert picked[polarity].supply == supplies[0]
        assert picked[polarity].parts == own[polarity].parts


# hand checks of figures that sign-off does not simulate

def test_copy_regulation_by_hand(step, chosen):
    side = step.side
    row = one_row(step, "tt", 0.75, 1e-6)
    stage, _, offsets, copies = step.evaluate(row, chosen.amplifiers, 1)
    vdd = side.vdd[row.corner]
    length = side.p.length_index(side.sizes.mp_length)
    gds, _ = side.p.quantity("GDS", row.corner, length, vdd - stage["gp"], vdd - stage["xp"], 0.0)
    gds = gds * side.sizes.mp_fingers
    hand = -side.sizes.units * gds * offsets["p"]
    assert offsets["p"][0] != 0
    assert copies[1].parts["p"]["regulation"][0] == pytest.approx(hand[0], rel=1e-9)


def hand_sigma(step, chosen, row, stage, solved, ratio):
    """Relative sigma of each polarity's copy from the units, the amplifier offset and the cascodes, read afresh."""
    side = step.side
    design = step.design
    sizes = side.sizes
    units = sizes.units
    corner = row.corner
    vdd = side.vdd[corner]
    lines = side.lines
    on = units if ratio == 1 else 1
    found = {}
    for polarity in "pn":
        p = polarity == "p"
        kind, bank = (design.pfet, side.p) if p else (design.nfet, side.n)
        length = sizes.mp_length if p else sizes.mn_length
        fingers = sizes.mp_fingers if p else sizes.mn_fingers
        vgs = vdd - stage["gp"] if p else stage["gn"]
        vds = vdd - stage["xp"] if p else stage["xn"]
        index = bank.length_index(length)
        current, _ = bank.current(corner, index, vgs, vds, 0.0)
        gm = bank.quantity("GM", corner, index, vgs, vds, 0.0)[0] / current
        gds = bank.quantity("GDS", corner, index, vgs, vds, 0.0)[0] / current
        finger = mismatch.threshold_sigma(kind.name, kind.finger_width, length)
        units_term = gm * finger * math.sqrt(1 / (on * fingers) + 1 / (units * fingers))

        amplifier = chosen.amplifiers[polarity]
        own = solved[polarity]
        input_kind = design.nfet if p else design.native
        variance = 2 * mismatch.threshold_sigma(input_kind.name, input_kind.finger_width,
                                                amplifier.input_length) ** 2 / amplifier.input_fingers
        s = design.slice
        for part, part_kind, part_bank, part_length, part_vgs, part_vds in (
                ("fold", design.pfet, side.p, s["fold_length"], vdd - lines["vbfp"][corner], vdd - own["fd"]),
                ("mirror", design.nfet, side.n, s["mirror_length"], own["d"], own["sd"])):
            count = amplifier.parts[part]
            part_gm = part_bank.quantity("GM", corner, part_bank.length_index(part_length), part_vgs, part_vds,
                                         0.0)[0] * count
            sigma = mismatch.threshold_sigma(part_kind.name, part_kind.finger_width, part_length)
            variance = variance + 2 * (sigma * part_gm / own["gm"]) ** 2 / count
        offset_term = gds * np.sqrt(variance)

        cascode_term = 0.0
        if ratio == 1:
            length, count = step.requirement["cascode_p" if p else "cascode_n"]
            sigma = mismatch.threshold_sigma(kind.name, kind.finger_width, length) / math.sqrt(count)
            cascode_term = gds * sigma * math.sqrt((units - 1) + (units - 1) ** 2) / units
        found[polarity] = tuple(float(np.ravel(value)[0]) for value in (
            units_term, offset_term, cascode_term, stage["i_mp" if p else "i_mn"] / ratio))
    return found


def test_mismatch_sigma_by_hand(step, chosen):
    row = one_row(step, "tt", 0.75, 1e-6)
    stage, solved, _, _ = step.evaluate(row, chosen.amplifiers, 1)
    code = replica.mismatch_sigma(step.side, row, stage, chosen.amplifiers, solved, 1)[0]
    terms = hand_sigma(step, chosen, row, stage, solved, 1)
    units = math.sqrt(sum((term[0] * term[3]) ** 2 for term in terms.values())) / 1e-6 * 100
    total = math.sqrt(sum((term[0] ** 2 + term[1] ** 2 + term[2] ** 2) * term[3] ** 2
                          for term in terms.values())) / 1e-6 * 100

    # the amplifier and cascode terms are small here, so the unit term alone comes within 5 %
    assert total < units * 1.05
    assert units == pytest.approx(code, rel=0.05)
    assert total == pytest.approx(code, rel=1e-6)


def test_gate_cut_shift_by_hand(step, chosen):
    side = step.side
    row = one_row(step, "ff_hot_high", side.vdd[step.models.index["ff_hot_high"]] / 2, 100e-9)
    stage = side.stage(row)
    cut = replica.gate_cut(side, row.corner, stage, 1)
    vdd = side.vdd[row.corner]
    lengths = step.design.loop["cut_switch_length"]
    for polarity, bank, length in (("p", side.p, lengths[0]), ("n", side.n, lengths[1])):
        across = vdd - stage["gp"] if polarity == "p" else stage["gn"]
        leak = bank.logic_current(row.corner, step.requirement["pull_length"], np.zeros(1), across)
        floor = bank.vds[0]
        on, _ = bank.current(row.corner, bank.length_index(length), vdd - across, floor, across)
        assert cut[polarity][0][0] == pytest.approx(leak[0], rel=1e-9)
        assert cut[polarity][1][0] == pytest.approx(leak[0] * floor / on[0], rel=1e-9)


@pytest.mark.parametrize("ratio", [1, 10])
@pytest.mark.parametrize("polarity", ["p", "n"])
def test_regulation_crossover_by_hand(polarity, ratio, step, chosen):
    side = step.side
    row = one_row(step, "tt", 0.75, 10e-6)
    stage, solved, _, _ = step.evaluate(row, chosen.amplifiers, 1)
    amplifier = chosen.amplifiers[polarity]
    cascode = side.cascode(polarity, row.corner, stage[f"x{polarity}"], stage[f"i_m{polarity}"] / side.sizes.units)
    crossover, margin, _ = replica.regulation_margin(side, polarity, amplifier.regulator, solved[polarity], row,
                                                     stage, cascode, ratio, amplifier.capacitor, step.frequencies)
    hand = solved[polarity]["gm"][0] / (2 * math.pi * amplifier.capacitor.at(row.corner)[0])
    assert hand / 2 < crossover[0] < hand * 2
    assert margin[0] >= step.requirement["phase_margin"]


def test_gain_margin_of_three_poles_by_hand():
    # A / (1 + s/p)^3 crosses -180 degrees at sqrt(3) p, where its magnitude is A / 8
    frequencies = np.logspace(2, 8, 2401)
    pole = 1e5
    gain = 20.0 / (1 + 1j * frequencies / pole) ** 3
    margin = network.gain_margin(frequencies, np.vstack([gain, gain / 2]))
    assert margin[0] == pytest.approx(20 * math.log10(8 / 20), abs=0.01)
    assert margin[1] == pytest.approx(20 * math.log10(16 / 20), abs=0.01)
    assert network.gain_margin(frequencies, 1 / (1 + 1j * frequencies / pole))[0] == math.inf


def test_injected_current_by_hand():
    conductance, capacitance, current = 2e-6, 3e-12, 5e-9
    frequencies = np.array([1e3, 1e5, 1e6, 1e7])
    net = network.Network(2, ["N"], ["RAIL"])
    net.conductance("N", "RAIL", conductance)
    net.capacitance("N", "RAIL", capacitance)
    found = net.voltage(net.solve(frequencies, {}, {"N": np.array([current, -2 * current])}), "N")
    hand = current / (conductance + 2j * np.pi * frequencies * capacitance)
    assert np.allclose(found[0], hand, rtol=1e-9, atol=0)
    assert np.allclose(found[1], -2 * hand, rtol=1e-9, atol=0)


@pytest.mark.parametrize("node", ["RAIL", "NOPE"])
def test_injected_current_into_no_unknown_node_fails(node):
    net = network.Network(1, ["N"], ["RAIL"])
    net.conductance("N", "RAIL", 1e-6)
    with pytest.raises(FinchError) as error:
        net.solve(np.array([1e3]), {}, {node: 1e-9})
    assert single_line(error)


def test_drains_default_to_we(sizer, step, chosen):
    side = step.side
    row = one_row(step, "tt", 0.75, 10e-6)
    case = solver.Case.of(sizer.models, side.sizes, side.evaluation.control, row.corner, row.we, row.current)
    assert case.drain_p is None and case.drain_n is None
    plain = sizer.stage.solve(case)
    held = sizer.stage.solve(dataclasses.replace(case, drain_p=row.we, drain_n=row.we))
    assert (plain.v_gp[0], plain.i_mp[0]) == (held.v_gp[0], held.i_mp[0])

    stage = side.stage(row, mirrored=False)
    shifted = sizer.stage.solve(dataclasses.replace(case, drain_p=stage["xp"], drain_n=stage["xn"]))
    vdd = side.vdd[row.corner]
    unit, _ = side.p.current(row.corner, side.p.length_index(side.sizes.mp_length), vdd - shifted.v_gp,
                             vdd - stage["xp"], 0.0)
    assert stage["xp"][0] > row.we[0] + 0.01
    assert shifted.i_mp[0] == pytest.approx(unit[0] * side.sizes.mp_total, rel=1e-6)


# garbled or missing inputs

def edited(folder, old, new):
    text = DESIGNS.read_text()
    assert text.count(old) == 1, old
    path = folder / "designs.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("key, value, named", [
    ("offset_uv", '"x"', "replica.offset_uv must be a number"),
    ("regulator", "[{ tail = 1, fold = 2, pcascode = 1, ncascode = 3, mirror = 1, second_load = 1 },",
     "each replica.regulator entry must give exactly"),
    ("shift_p_chain_um", "[1.0]", "bias.shift_p_chain_um must give the lengths of its two diodes"),
], ids=["offset", "regulator", "chain"])
def test_bad_replica_design_fails(tmp_path, key, value, named):
    with pytest.raises(FinchError) as error:
        design_file.Design(case_variant(DESIGNS, tmp_path, "designs.toml", **{key: value}))
    assert named in str(error.value)
    assert single_line(error)


def test_replica_without_loop_fails(tmp_path):
    text = DESIGNS.read_text()
    path = tmp_path / "designs.toml"
    path.write_text(text[:text.index("[loop]")] + text[text.index("# supply current lines"):])
    with pytest.raises(FinchError) as error:
        design_file.Design(path)
    assert "[replica] needs [loop]" in str(error.value)
    assert single_line(error)


def test_replica_proof_corner_must_be_a_corner(tmp_path, sizer, evaluation, outcome, chosen, monkeypatch):
    path = edited(tmp_path, 'proof_corners = ["tt", "ss_cold_low", "ff_hot_high"]',
                  'proof_corners = ["tt", "nocorner"]')
    with pytest.raises(FinchError) as error:
        variant = output_stage.Sizer(design_file.Design(path), sizer.corners, sizer.models)
        served_size(monkeypatch, variant, evaluation, outcome, chosen)
    assert "'nocorner'" in str(error.value)
    assert single_line(error)


def test_mismatch_current_that_no_ratio_serves_fails(tmp_path):
    path = case_variant(DESIGNS, tmp_path, "designs.toml", mismatch_na="[50]")
    with pytest.raises(FinchError) as error:
        design_file.Design(path)
    assert "replica.mismatch_na = 50 is a current that neither ratio serves" in str(error.value)
    assert single_line(error)


@pytest.mark.parametrize("row, named", [
    ('name = "headroom"\nmax = 500\n', "has no spec row replica_error"),
    ('name = "replica_error"\nmax = "two"\n', "spec replica_error has no numeric max"),
], ids=["no row", "text max"])
def test_spec_max_needs_a_numeric_row(tmp_path, row, named):
    path = tmp_path / "limits.toml"
    path.write_text(f"[[spec]]\n{row}")
    with pytest.raises(FinchError) as error:
        design_file.spec_max(path, "replica_error")
    assert named in str(error.value)
    assert single_line(error)


@pytest.mark.parametrize("device, length, named", [
    ("pfet", 0.5, "L = 0.5 um is not a logic length of pfet_01v8_lvt"),
    ("native", 1.0, "nfet_03v3_nvt: no logic-width data"),
], ids=["length", "device"])
def test_logic_current_without_logic_data_fails(sizer, device, length, named):
    bank = sizer.models.bank(getattr(sizer.design, device))
    with pytest.raises(FinchError) as error:
        bank.logic_current(np.zeros(1, dtype=int), length, np.zeros(1), np.full(1, 0.5))
    assert named in str(error.value)
    assert single_line(error)


# shift-device gate lines

def test_p_chain_by_hand(step):
    side = step.side
    corner = np.array([step.models.index["tt"]])
    vdd = side.vdd[corner]
    upper_length, lower_length = step.design.bias["shift_chain"][0]
    upper = Device(side.p, upper_length, 1).gate(corner, 100e-9, None, 0.0)
    lower = Device(side.n, lower_length, 1)
    drop = upper + lower.gate(corner, 100e-9, None, 0.0)
    for _ in range(30):
        drop = upper + lower.gate(corner, 100e-9, None, vdd - drop)
    code = bias_block.p_chain(side.n, side.p, (upper_length, lower_length), vdd, corner, 100e-9)
    assert abs(code[0] - drop[0]) < 1e-3


def test_n_chain_by_hand(step):
    side = step.side
    corner = np.array([step.models.index["tt"]])
    lower_length, upper_length = step.design.bias["shift_chain"][1]
    lower = Device(side.n, lower_length, 1).gate(corner, 100e-9, None, 0.0)
    upper = Device(side.n, upper_length, 1).gate(corner, 100e-9, None, lower)
    code = bias_block.n_chain(side.n, (lower_length, upper_length), corner, 100e-9)
    assert abs(code[0] - (lower[0] + upper[0])) < 1e-3


def test_bias_branches_within_their_allowances(outcome, step):
    b = step.design.bias
    allowance = {"P diode stack": b["stack_error"], "N diode stack": b["stack_error"],
                 "P shift device gate": b["shift_error"], "N shift device gate": b["shift_error"]}
    for branch in outcome.branches:
        error = abs(branch.current[0] / branch.target - 1)
        assert error <= allowance.get(branch.name, b["branch_error"]), branch.name
