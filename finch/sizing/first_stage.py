"""Step 2: the slices and the bias block around the sized output stage, and the supply current they give."""

import dataclasses

import numpy as np

from finch import FinchError
from finch.sizing import bias as bias_block
from finch.sizing import slice as slices
from finch.sizing import solver

RATIOS = (1, 10)


@dataclasses.dataclass
class Outcome:
    """Everything that step 2 sizes and predicts."""

    results: list
    chosen: slices.Result
    feasible: bool
    masters: tuple
    branches: list
    bias_supply: np.ndarray
    currents: dict
    slice_supply: dict
    quiescent: dict
    supply: dict
    gates: dict
    part: object
    idle: dict
    minimum: tuple
    lever: object
    mirrored_gm: dict


def output_gates(sizer, evaluation, we=None):
    """Output gate voltages and control currents at every corner, WE potential and drive state, per slice.

    we holds one row of WE potentials per corner, by default 0.25 V, VDD/2 and VDD - 0.25 V.
    """
    design = sizer.design
    models = sizer.models
    corners = sizer.corners
    if we is None:
        we = [(0.25, c.vdd / 2, c.vdd - 0.25) for c in corners]
    we = np.asarray(we, dtype=float)
    if we.ndim != 2 or we.shape[0] != len(corners) or not np.all(np.isfinite(we)):
        raise FinchError(f"output stage for the slice check: WE potentials of shape {we.shape} for "
                         f"{len(corners)} corners")
    shape = (*we.shape, len(slices.STATES))
    index = np.broadcast_to(np.arange(len(corners))[:, None, None], shape).ravel()
    potential = np.broadcast_to(we[:, :, None], shape).ravel()
    load = np.broadcast_to(np.array([0.0, design.drive, -design.drive])[None, None, :], shape).ravel()
    case = solver.Case.of(models, evaluation.sizes, evaluation.control, index, potential, load)
    solution = sizer.stage.solve(case)
    failed = [reason for reason in solution.failure if reason]
    if failed:
        raise FinchError(f"output stage for the slice check: {failed[0]}")
    vbp, vbn = sizer.stage.bias(case)
    gates = {"gp": solution.v_gp, "gn": solution.v_gn, "vbp": vbp, "vbn": vbn,
             "i_mcp": solution.i_mcp / design.slices, "i_mcn": solution.i_mcn / design.slices}
    return {name: np.asarray(value).reshape(shape) for name, value in gates.items()}


def size(sizer, evaluation):
    design = sizer.design
    models = sizer.models
    corners = sizer.corners
    gates = output_gates(sizer, evaluation)
    slice_sizer = slices.Sizer(models, corners, gates)
    results = slice_sizer.size()
    chosen, feasible = slices.choose(results)
    part = slice_sizer.slice
    part.switch_length = chosen.choice.switch_length

    # bias block
    block = bias_block.Bias(models, corners, part, evaluation.sizes, evaluation.control)
    masters = block.masters()
    branches = block.currents(*masters)
    by_name = {branch.name: branch for branch in branches}
    bias_supply = block.supply(branches)

    # slice currents from the bias block's references, with the folding and tail source finger counts that
    # bring them to their targets at tt
    every = np.arange(len(corners))
    vdd = part.vdd(every)
    rest = slice_sizer.rest
    rows = slices.Rows(models, [chosen.choice], len(corners))
    bias = {name: value[rest] for name, value in slice_sizer.bias.items()}
    bias["vsw"] = part.biases(every, rows)["vsw"]
    inputs = part.inputs(every, rows, bias, np.array([c.vdd / 2 for c in corners]), slice_sizer.fold["f_out"][rest])
    nominal = models.corner_index(corners[0])
    for source, reference, target, vds in (
            (part.fold, (by_name["folding source reference"].current, part.fold_reference), part.fold_current,
             vdd - slice_sizer.fold["f_out"][rest]),
            (part.tail, (by_name["tail reference"].current, part.tail_reference), part.tail_current, inputs["t"])):
        for _ in range(2):
            current = part.mirrored(every, *reference, source, vds)[nominal]
            source.fingers = max(int(round(source.fingers * target / current)), 1)
    fold = part.mirrored(every, by_name["folding source reference"].current, part.fold_reference, part.fold,
                         vdd - slice_sizer.fold["f_out"][rest])
    tail = part.mirrored(every, by_name["tail reference"].current, part.tail_reference, part.tail, inputs["t"])
    branch = fold - tail / 2

    # the chosen slice over the whole window with the mirrored tail current
    chosen = slice_sizer.window(chosen, lambda we: output_gates(sizer, evaluation, we), tail)
    feasible = feasible and chosen.feasible

    # transconductance for the bench, with the tail current mirrored at each point's own tail node
    points = np.array([(0.25, c.vdd / 2, c.vdd - 0.25) for c in corners]).ravel()
    three = np.repeat(every, 3)
    rows3 = slices.Rows(models, [chosen.choice], 3 * len(corners))
    bias3 = {name: np.repeat(value, 3) for name, value in bias.items()}
    fold3 = np.repeat(slice_sizer.fold["f_out"][rest], 3)
    node = part.inputs(three, rows3, bias3, points, fold3, np.repeat(tail, 3))["t"]
    tail3 = part.mirrored(three, np.repeat(by_name["tail reference"].current, 3), part.tail_reference, part.tail,
                          node)
    gm, _ = part.transconductance(three, rows3, bias3, points, fold3, np.repeat(slice_sizer.gates["gp"][rest], 3),
                                  tail3)
    mirrored_gm = {c.name: tuple(float(value) for value in gm[3 * k:3 * k + 3]) for k, c in enumerate(corners)}
    currents = {c.name: {"fold": float(fold[k]), "tail": float(tail[k]), "branch": float(branch[k])}
                for k, c in enumerate(corners)}
    slice_supply = {c.name: float(2 * fold[k]) for k, c in enumerate(corners)}

    # the output quiescent current with the mirrored stack and pair currents
    # the output stage with the mirrored stack and pair currents, at rest, sourcing and sinking
    count = len(corners)
    case = solver.Case.of(models, evaluation.sizes,
                          solver.Control(np.tile(by_name["P diode stack"].current, 3),
                                         np.tile(by_name["N diode stack"].current, 3)),
                          np.tile(every, 3), np.concatenate([vdd / 2, vdd - 0.25, np.full(count, 0.25)]),
                          np.repeat([0.0, design.drive, -design.drive], count))
    case.pair = np.tile(branch * design.slices, 3)
    solution = sizer.stage.solve(case)
    failed = [reason for reason in solution.failure if reason]
    if failed:
        raise FinchError(f"output stage with the mirrored bias: {failed[0]}")
    quiescent = {c.name: float(solution.i_mp[k]) for k, c in enumerate(corners)}
    idle = {c.name: (float(solution.i_mp[2 * count + k] / solution.i_mp[k]),
                     float(solution.i_mn[count + k] / solution.i_mp[k])) for k, c in enumerate(corners)}

    supply = {}
    for k, c in enumerate(corners):
        for ratio in RATIOS:
            index = RATIOS.index(ratio)
            total = design.slices * slice_supply[c.name] + float(bias_supply[k])
            total += design.budget["regulating_amplifiers"][index] + design.budget["logic"][index]
            total += quiescent[c.name] * (1 + 1 / ratio)
            if ratio != 1:
                total += sizer.dumped_leakage(evaluation.sizes, c)
            supply[(c.name, ratio)] = total
    outcome = Outcome(results, chosen, feasible, masters, branches,
                   bias_supply, currents, slice_supply, quiescent, supply, gates, part, idle,
                   evaluation.minimum, None, mirrored_gm)
    outcome.lever = lever(sizer, evaluation, outcome)
    return outcome


def lever(sizer, evaluation, outcome):
    """What a least VSG of MP higher by some voltage costs at the idle corner, as a function of that voltage.

    MP's idle current rises by its own ratio at the two gate voltages, the quiescent current with it, and the
    supply current by that rise times the output and replica currents at 1:1.
    """
    design = sizer.design
    corner = sizer.by_name[design.idle_corner]
    sizes = evaluation.sizes
    curve = sizer.models.curve(design.pfet, corner, sizes.mp_length, corner.vdd - 0.25)

    def cost(deficit):
        factor = curve.current(design.idle_vgs_min + deficit, 0.0) / curve.current(design.idle_vgs_min, 0.0)
        quiescent = outcome.quiescent[corner.name]
        return factor, quiescent * factor, 2 * quiescent * (factor - 1)
    return cost
