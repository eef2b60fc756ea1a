"""Output stage sizing: the output devices and their quiescent point (step 1) and the class-AB control (step 3)."""

import dataclasses
import itertools
import math

import numpy as np

from finch import FinchError
from finch.sizing import solver
from finch.sizing.solver import Control, Sizes, Stage

RATIOS = (1, 10)
STATES = ("quiescent", "source", "sink")


def extreme(values, pick):
    """The key of the least or greatest value of a mapping, and that value."""
    if pick not in ("least", "greatest"):
        raise FinchError(f"pick must be least or greatest, not {pick!r}")
    if not values:
        raise FinchError("nothing to pick from")
    key = (min if pick == "least" else max)(values, key=values.get)
    return key, values[key]


@dataclasses.dataclass
class Evaluation:
    """Every figure of one candidate at one idle-device minimum, and the requirements it misses."""
    minimum: tuple
    sizes: Sizes
    quiescent: float = math.nan
    share: float = math.nan
    control: Control = None
    states: dict = dataclasses.field(default_factory=dict)
    fraction: dict = dataclasses.field(default_factory=dict)
    supply: dict = dataclasses.field(default_factory=dict)
    offset_error: dict = dataclasses.field(default_factory=dict)
    drive: dict = dataclasses.field(default_factory=dict)
    idle: dict = dataclasses.field(default_factory=dict)
    failures: list = dataclasses.field(default_factory=list)

    @property
    def feasible(self):
        return not self.failures

    def worst_supply(self, ratio=None):
        values = {key: value for key, value in self.supply.items() if ratio in (None, key[1])}
        return extreme(values, "greatest")[1] if values else math.inf


class Group:
    """Candidates solved side by side, each row with its own sizes and idle-device minimum."""

    def __init__(self, models, sizes, minima):
        design = models.design
        p = models.bank(design.pfet)
        n = models.bank(design.nfet)
        self.sizes = list(sizes)
        self.minimum = np.array(minima, dtype=float).reshape(len(self.sizes), 2)
        self.mp_length = np.array([p.length_index(each.mp_length) for each in self.sizes])
        self.mn_length = np.array([n.length_index(each.mn_length) for each in self.sizes])
        self.mp_total = np.array([each.mp_total for each in self.sizes], dtype=float)
        self.mn_total = np.array([each.mn_total for each in self.sizes], dtype=float)

    def __len__(self):
        return len(self.sizes)

    def repeat(self, count):
        """Each row count times in a row, for a grid of values per candidate."""
        group = object.__new__(Group)
        group.sizes = [each for each in self.sizes for _ in range(count)]
        for name in ("minimum", "mp_length", "mn_length", "mp_total", "mn_total"):
            setattr(group, name, np.repeat(getattr(self, name), count, axis=0))
        return group

    def take(self, rows):
        group = object.__new__(Group)
        rows = np.asarray(rows, dtype=int)
        group.sizes = [self.sizes[k] for k in rows]
        for name in ("minimum", "mp_length", "mn_length", "mp_total", "mn_total"):
            setattr(group, name, getattr(self, name)[rows])
        return group


class Sizer:
    def __init__(self, design, corners, models):
        self.design = design
        self.corners = corners
        self.models = models
        self.by_name = {corner.name: corner for corner in corners}
        named = [design.drive_corner, design.idle_corner, *(design.loop["proof_corners"] if design.loop else ())]
        if design.replica:
            named += [*design.replica["proof_corners"], design.replica["mismatch_corner"]]
        for name in named:
            if name not in self.by_name:
                raise FinchError(f"{design.path}: corner {name!r} is not a corner of {design.limits}")
        self.nominal = self.corners[0]
        self.pair = design.pair_current * design.slices
        self.stage = Stage(models)
        self.p = models.bank(design.pfet)
        self.n = models.bank(design.nfet)

    # the operating points of many designs at once

    def controls(self, group, quiescent, share):
        """Diode stack currents that put the quiescent current and the control PMOS share at the first corner.

        NaN where no bias gives them.
        """
        design = self.design
        corner = self.nominal
        index = self.models.corner_index(corner)
        v_we = corner.vdd / 2
        control = self.p.length_index(design.control_length), self.n.length_index(design.control_length)
        v_gp = corner.vdd - self.p.gate(index, group.mp_length, quiescent / group.mp_total, corner.vdd - v_we, 0.0)
        v_gn = self.n.gate(index, group.mn_length, quiescent / group.mn_total, v_we, 0.0)
        vds = v_gp - v_gn
        vbp = v_gp - self.p.gate(index, control[0], self.pair * share / (design.mcp_fingers * design.slices), vds,
                                 corner.vdd - v_gp)
        vbn = v_gn + self.n.gate(index, control[1], self.pair * (1 - share) / (design.mcn_fingers * design.slices),
                                 vds, v_gn)
        stack_p = solver.stack_current(self.models, design.pfet, index, group.mp_length, corner.vdd - vbp,
                                       strict=False)
        stack_n = solver.stack_current(self.models, design.nfet, index, group.mn_length, vbn, strict=False)
        return stack_p, stack_n

    def solve_states(self, group, stack_p, stack_n, corners=None, factor=1.0, states=STATES):
        """Operating points of every row at every corner and state; failures[row] holds the first reason."""
        corners = corners or self.corners
        drive = self.design.drive
        by_state = {"quiescent": (lambda corner: corner.vdd / 2, 0.0),
                    "source": (lambda corner: corner.vdd - 0.25, drive),
                    "sink": (lambda corner: 0.25, -drive)}
        rows, count = len(group), len(corners) * len(states)
        index = np.array([self.models.corner_index(corner) for corner in corners for _ in states])
        v_we = np.array([by_state[state][0](corner) for corner in corners for state in states])
        load = np.array([by_state[state][1] for _ in corners for state in states])
        case = solver.Case(np.tile(index, rows), np.tile(v_we, rows), np.tile(load, rows),
                           np.repeat(group.mp_length, count), np.repeat(group.mp_total, count),
                           np.repeat(group.mn_length, count), np.repeat(group.mn_total, count),
                           np.repeat(stack_p, count), np.repeat(stack_n, count), factor)
        solution = self.stage.solve(case)
        failures = []
        for row in range(rows):
            reasons = [reason for reason in solution.failure[row * count:(row + 1) * count] if reason]
            if not np.isfinite(stack_p[row]) or not np.isfinite(stack_n[row]):
                reasons.insert(0, "no diode stack bias gives the quiescent current and the control share at "
                                  f"{self.nominal.name}")
            failures.append(reasons[0] if reasons else "")
        shape = (rows, len(corners), len(states))
        arrays = {name: getattr(solution, name).reshape(shape)
                  for name in ("v_we", "load", "v_gp", "v_gn", "i_mp", "i_mn", "i_mcp", "i_mcn")}
        return arrays, failures

    def points(self, arrays, row, corners=None, states=STATES):
        """Point records of one row of solve_states."""
        corners = corners or self.corners
        result = {}
        for c, corner in enumerate(corners):
            result[corner.name] = {state: solver.Point(
                corner.name, corner.vdd, *(float(arrays[name][row, c, s])
                                           for name in ("v_we", "load", "v_gp", "v_gn", "i_mp", "i_mn", "i_mcp",
                                                        "i_mcn")))
                for s, state in enumerate(states)}
        return result

    def least_fractions(self, group, quiescent, share):
        """Least idle MP and MN currents over the corners as fractions of the quiescent current; -inf on failure."""
        stack_p, stack_n = self.controls(group, quiescent, share)
        arrays, failures = self.solve_states(group, stack_p, stack_n)
        quiescent_mp = arrays["i_mp"][:, :, 0]
        fraction_p = np.min(arrays["i_mp"][:, :, 2] / quiescent_mp, axis=1)
        fraction_n = np.min(arrays["i_mn"][:, :, 1] / quiescent_mp, axis=1)
        failed = np.array([bool(reason) for reason in failures])
        return np.where(failed, -np.inf, fraction_p), np.where(failed, -np.inf, fraction_n)

    # choices

    def share_for(self, group, quiescent):
        """Least control PMOS share that holds each row's P minimum at every corner, to a sixteenth of a grid step.

        The P minimum rises with the share and the N minimum falls, so the least share leaves N the most.
        """
        grid = np.array([0.2 + 0.1 * k for k in range(8)])
        rows = len(group)
        wide = group.repeat(grid.size)
        least_p, _ = self.least_fractions(wide, np.repeat(quiescent, grid.size), np.tile(grid, rows))
        meets = (least_p >= wide.minimum[:, 0]).reshape(rows, grid.size)
        found = meets.any(axis=1)
        first = np.argmax(meets, axis=1)
        high = grid[first]
        low = np.where(first > 0, grid[np.maximum(first - 1, 0)], 0.1)
        steps = np.arange(1, 16) / 16
        fine = low[:, None] + (high - low)[:, None] * steps[None, :]
        narrow = group.repeat(steps.size)
        least_p, _ = self.least_fractions(narrow, np.repeat(quiescent, steps.size), fine.ravel())
        meets = (least_p >= narrow.minimum[:, 0]).reshape(rows, steps.size)
        refined = np.where(meets.any(axis=1), fine[np.arange(rows), np.argmax(meets, axis=1)], high)
        return np.where(found, refined, grid[-1])

    def idle_currents_needed(self, group):
        """Currents of MP and MN at the idle gate voltage of the idle corner, with WE at the window edges."""
        design = self.design
        corner = self.by_name[design.idle_corner]
        index = self.models.corner_index(corner)
        i_p, _ = self.p.current(index, group.mp_length, design.idle_vgs_min, corner.vdd - 0.25, 0.0)
        i_n, _ = self.n.current(index, group.mn_length, design.idle_vgs_min, corner.vdd - 0.25, 0.0)
        return group.mp_total * i_p, group.mn_total * i_n

    def idle_current_needed(self, sizes):
        need_p, need_n = self.idle_currents_needed(Group(self.models, [sizes], [(0.5, 0.5)]))
        return float(need_p[0]), float(need_n[0])

    def quiescent_for(self, group, share):
        """Least quiescent current on the step grid that holds VSG of MP and VGS of MN at the idle corner.

        Returns the currents, NaN where none does, and the reasons.
        """
        design = self.design
        corner = self.by_name[design.idle_corner]
        need_p, need_n = self.idle_currents_needed(group)
        step = design.quiescent_step
        quiescent = np.maximum(np.maximum(need_p / group.minimum[:, 0], need_n / group.minimum[:, 1]), step)
        failures = [""] * len(group)
        for _ in range(3):
            stack_p, stack_n = self.controls(group, quiescent, share)
            arrays, reasons = self.solve_states(group, stack_p, stack_n, [corner])
            failures = [old or new for old, new in zip(failures, reasons)]
            scale = np.maximum(need_p / arrays["i_mp"][:, 0, 2], need_n / arrays["i_mn"][:, 0, 1])
            quiescent = np.where([bool(reason) for reason in failures], quiescent, quiescent * scale)
        quiescent = np.ceil(quiescent / step - 1e-6) * step

        tries = 40
        wide = group.repeat(tries)
        values = (quiescent[:, None] + step * np.arange(tries)[None, :]).ravel()
        stack_p, stack_n = self.controls(wide, values, np.repeat(share, tries))
        arrays, reasons = self.solve_states(wide, stack_p, stack_n, [corner])
        held = ((corner.vdd - arrays["v_gp"][:, 0, 2] >= design.idle_vgs_min - 1e-6)
                & (arrays["v_gn"][:, 0, 1] >= design.idle_vgs_min - 1e-6)).reshape(len(group), tries)
        failed = np.array([bool(reason) for reason in reasons]).reshape(len(group), tries)
        result = np.full(len(group), np.nan)
        for row in range(len(group)):
            if failures[row]:
                continue
            stop = np.flatnonzero(held[row] | failed[row])
            if stop.size == 0:
                failures[row] = (f"idle gate voltage of {design.idle_vgs_min:g} V at {corner.name}: not reached up to "
                                 f"{values[row * tries + tries - 1] * 1e6:.2f} uA of quiescent current "
                                 f"({group.sizes[row].label(design)})")
            elif failed[row, stop[0]]:
                failures[row] = reasons[row * tries + stop[0]]
            else:
                result[row] = values[row * tries + stop[0]]
        return result, failures

    # figures

    def evaluate(self, group, share, quiescent=None):
        """Every figure of each row at its control share, with the least quiescent current that it needs."""
        share = np.asarray(share, dtype=float)
        reasons = [""] * len(group)
        if quiescent is None:
            quiescent, reasons = self.quiescent_for(group, share)
        quiescent = np.asarray(quiescent, dtype=float)
        results = [Evaluation(tuple(group.minimum[row]), group.sizes[row], share=float(share[row]),
                              quiescent=float(quiescent[row])) for row in range(len(group))]
        stack_p, stack_n = self.controls(group, np.nan_to_num(quiescent, nan=1e-6), share)
        arrays, failures = self.solve_states(group, stack_p, stack_n)
        for row, result in enumerate(results):
            reason = reasons[row] or failures[row]
            if reason:
                result.failures.append(f"operating point: {reason}")
                continue
            result.control = Control(float(stack_p[row]), float(stack_n[row]))
            result.states = self.points(arrays, row)
            self._figures(result)
        return results

    def _figures(self, result):
        design = self.design
        sizes = result.sizes
        minimum = result.minimum
        for name, states in result.states.items():
            quiescent = states["quiescent"].i_mp
            result.fraction[name] = (states["sink"].i_mp / quiescent, states["source"].i_mn / quiescent)
        least_p, fraction_p = extreme({name: value[0] for name, value in result.fraction.items()}, "least")
        least_n, fraction_n = extreme({name: value[1] for name, value in result.fraction.items()}, "least")
        if fraction_p < minimum[0] - 1e-9:
            result.failures.append(f"idle MP minimum {minimum[0]:g}: {fraction_p:.3f} at {least_p}")
        if fraction_n < minimum[1] - 1e-9:
            result.failures.append(f"idle MN minimum {minimum[1]:g}: {fraction_n:.3f} at {least_n}")

        idle = result.states[design.idle_corner]
        result.idle = {"vsg_mp": idle["sink"].vsg_mp, "vgs_mn": idle["source"].v_gn,
                       "i_mp": idle["sink"].i_mp, "i_mn": idle["source"].i_mn}
        try:
            result.drive = self.drive(sizes, result)
        except FinchError as error:
            result.failures.append(f"drive at {design.drive_corner}: {error}")
        if result.drive and result.drive["mp_current"] < design.drive * (1 - 1e-9):
            result.failures.append(f"MP drive of {design.drive * 1e6:g} uA from the gate floor at "
                                   f"{design.drive_corner}: {result.drive['mp_current'] * 1e6:.1f} uA")
        if result.drive and result.drive["mn_current"] < design.drive * (1 - 1e-9):
            result.failures.append(f"MN drive of {design.drive * 1e6:g} uA below the gate ceiling at "
                                   f"{design.drive_corner}: {result.drive['mn_current'] * 1e6:.1f} uA")

        for corner in self.corners:
            quiescent = result.states[corner.name]["quiescent"].i_mp
            for ratio in RATIOS:
                result.supply[(corner.name, ratio)] = self.supply(sizes, quiescent, corner, ratio)
        result.offset_error = self.offset_errors(
            sizes, [result.states[corner.name]["quiescent"].i_mp for corner in self.corners])
        worst, _ = extreme(result.supply, "greatest")
        if result.supply[worst] > design.limit:
            result.failures.append(f"supply current of {design.limit * 1e6:g} uA: "
                                   f"{result.supply[worst] * 1e6:.2f} uA at {worst[0]}, ratio {worst[1]}")

    def drive(self, sizes, result):
        """Gate floor of MP and ceiling of MN at the drive corner, and what each then carries at the window edge.

        The floor is the MN gate at the least idle current that the minimum allows, plus the least VDS at which
        the control NMOS still carries the whole pair current; the ceiling is found the same way from MP.
        """
        design = self.design
        corner = self.by_name[design.drive_corner]
        models = self.models
        quiescent = result.states[corner.name]["quiescent"].i_mp
        index = models.corner_index(corner)
        vbp, vbn = (float(value[0]) for value in self.stage.bias(
            solver.Case.of(models, sizes, result.control, index, 0.0, 0.0)))
        mcn = models.drain_curve(design.nfet, corner, design.control_length)
        mcp = models.drain_curve(design.pfet, corner, design.control_length)
        mn_curve = models.curve(design.nfet, corner, sizes.mn_length, design.mn_vds_drive)
        mp_curve = models.curve(design.pfet, corner, sizes.mp_length, design.mp_vsd_drive)

        idle_mn = result.minimum[1] * quiescent
        v_gn = models.curve(design.nfet, corner, sizes.mn_length, corner.vdd - design.mp_vsd_drive).gate(
            idle_mn / sizes.mn_total, 0.0)
        try:
            floor_vds = mcn.least_vds(self.pair / (design.mcn_fingers * design.slices), vbn - v_gn, v_gn)
        except FinchError:
            raise FinchError(f"the control NMOS cannot carry the pair current with MN held at "
                             f"{result.minimum[1]:g} of the quiescent current") from None
        floor = v_gn + floor_vds
        mp_current = sizes.mp_total * mp_curve.current(corner.vdd - floor, 0.0)

        idle_mp = result.minimum[0] * quiescent
        vsg = models.curve(design.pfet, corner, sizes.mp_length, corner.vdd - design.mn_vds_drive).gate(
            idle_mp / sizes.mp_total, 0.0)
        v_gp = corner.vdd - vsg
        try:
            ceiling_vds = mcp.least_vds(self.pair / (design.mcp_fingers * design.slices), v_gp - vbp, vsg)
        except FinchError:
            raise FinchError(f"the control PMOS cannot carry the pair current with MP held at "
                             f"{result.minimum[0]:g} of the quiescent current") from None
        ceiling = v_gp - ceiling_vds
        mn_current = sizes.mn_total * mn_curve.current(ceiling, 0.0)

        mp_table = models.table(design.pfet, corner)
        mn_table = models.table(design.nfet, corner)
        return {"floor": floor, "floor_vds": floor_vds, "idle_mn": idle_mn, "mp_current": mp_current,
                "mp_vsd_needed": self._drain_needed(mp_table, sizes.mp_length, corner.vdd - floor, sizes.mp_total),
                "ceiling": ceiling, "ceiling_vds": ceiling_vds, "idle_mp": idle_mp, "mn_current": mn_current,
                "mn_vds_needed": self._drain_needed(mn_table, sizes.mn_length, ceiling, sizes.mn_total)}

    def _drain_needed(self, table, length, vgs, fingers):
        """Least drain-source voltage for the drive current at a gate voltage, or NaN above the grid."""
        target = self.design.drive
        vds = table.axes[2]
        current = fingers * table.lookup("ID", length, vgs, vds, 0.0)
        above = np.flatnonzero(current >= target)
        if above.size == 0:
            return math.nan
        k = above[0]
        if k == 0:
            return float(vds[0])
        return float(vds[k - 1] + (target - current[k - 1]) / (current[k] - current[k - 1]) * (vds[k] - vds[k - 1]))

    def supply(self, sizes, quiescent, corner, ratio):
        """Supply current at one corner and ratio: the plan's budget lines and the output and replica currents."""
        design = self.design
        index = RATIOS.index(ratio)
        total = sum(line[index] for line in design.budget.values())
        total += quiescent + quiescent / ratio
        if ratio != 1:
            total += self.dumped_leakage(sizes, corner)
        return total

    def dumped_leakage(self, sizes, corner):
        """Off current of the replica units that are cut at their gates at 10:1, 0.75 V across each."""
        index = self.models.corner_index(corner)
        i_p, _ = self.p.current(index, self.p.length_index(sizes.mp_length), 0.0, 0.75, 0.0)
        i_n, _ = self.n.current(index, self.n.length_index(sizes.mn_length), 0.0, 0.75, 0.0)
        return float((sizes.units - 1) * (sizes.mp_fingers * i_p + sizes.mn_fingers * i_n))

    def offset_errors(self, sizes, quiescent):
        """Copy error in percent per millivolt of regulation offset at the offset current, P and N replica.

        One (P, N) pair per corner, with the quiescent current of each corner.
        """
        design = self.design
        index = np.arange(len(self.corners))
        current = np.asarray(quiescent) + design.offset_current
        errors = []
        for bank, length, fingers in ((self.p, sizes.mp_length, sizes.mp_total),
                                      (self.n, sizes.mn_length, sizes.mn_total)):
            length = bank.length_index(length)
            vgs = bank.gate(index, length, current / fingers, design.offset_vds, 0.0)
            if np.isnan(vgs).any():
                raise FinchError(f"{bank.device.name}: the offset current is outside the table")
            gds, _ = bank.quantity("GDS", index, length, vgs, design.offset_vds, 0.0)
            errors.append(fingers * gds * 1e-3 / design.offset_current * 100)
        return {corner.name: (float(errors[0][k]), float(errors[1][k])) for k, corner in enumerate(self.corners)}

    def fault(self, sizes, control, factor=None):
        """Quiescent current and supply with the control PMOS of every slice a factor too wide."""
        factor = factor or self.design.fault_factor
        faulted = Control(control.stack_p, control.stack_n, factor)
        index = [self.models.corner_index(corner) for corner in self.corners]
        points = self.stage.points(solver.Case.of(self.models, sizes, faulted, index,
                                                  [corner.vdd / 2 for corner in self.corners], 0.0))
        result = {}
        for corner, point in zip(self.corners, points):
            quiescent = point.i_mp
            result[corner.name] = (quiescent, {ratio: self.supply(sizes, quiescent, corner, ratio) for ratio in RATIOS})
        return result

    def fault_factor_needed(self, sizes, control):
        """Least width factor whose faulted supply at ratio 1 exceeds the fault minimum at every corner."""
        minimum = self.design.fault_minimum

        def least(factor):
            return min(values[1][1] for values in self.fault(sizes, control, factor).values())

        if least(100) <= minimum:
            return math.nan
        low, high = 1.0, 100.0
        for _ in range(12):
            middle = math.sqrt(low * high)
            if least(middle) > minimum:
                high = middle
            else:
                low = middle
        return high

    # the search

    def candidates(self):
        design = self.design
        for mp_length, mp_fingers, mn_length, mn_fingers in itertools.product(
                design.mp_lengths, design.mp_fingers, design.mn_lengths, design.mn_fingers):
            yield Sizes(design.units, mp_length, mp_fingers, mn_length, mn_fingers)

    def screen(self, sizes):
        """A drive from the most optimistic floor: the MN gate at the least tabled current plus 50 mV."""
        design = self.design
        corner = self.by_name[design.drive_corner]
        p_table = self.models.table(design.pfet, corner)
        vgs = p_table.axes[1][-1]
        best = sizes.mp_total * p_table.lookup("ID", sizes.mp_length, min(vgs, corner.vdd - 0.3),
                                               design.mp_vsd_drive, 0.0)
        return best >= design.drive

    def first_cut(self):
        design = self.design
        return Sizes(design.units, design.first_cut[1], design.first_cut[0], design.first_cut[3],
                     design.first_cut[2])

    def point_shares(self, minima):
        """Control PMOS share for each idle-device minimum, found on the first-cut sizes at their quiescent current."""
        group = Group(self.models, [self.first_cut()] * len(minima), minima)
        need_p, need_n = self.idle_currents_needed(group)
        quiescent = np.maximum(need_p / group.minimum[:, 0], need_n / group.minimum[:, 1])
        share = self.share_for(group, quiescent)
        quiescent, failures = self.quiescent_for(group, share)
        found = np.array([not reason for reason in failures])
        if found.any():
            rows = np.flatnonzero(found)
            share[rows] = self.share_for(group.take(rows), quiescent[rows])
        return {tuple(minimum): float(value) for minimum, value in zip(minima, share)}

    def evaluate_all(self, group, share):
        """Each row at the given share; a row that misses its idle minimum there gets its own share."""
        evaluations = self.evaluate(group, share)
        active = np.ones(len(group), dtype=bool)
        for _ in range(3):
            # the first cut's share misses these candidates' minima, so each gets its own at its quiescent current
            for row, each in enumerate(evaluations):
                missed = any(failure.startswith("idle M") for failure in each.failures)
                active[row] &= missed and not math.isnan(each.quiescent)
            rows = np.flatnonzero(active)
            if rows.size == 0:
                break
            quiescent = np.array([evaluations[row].quiescent for row in rows])
            own = self.share_for(group.take(rows), quiescent)
            current = np.array([evaluations[row].share for row in rows])
            changed = np.abs(own - current) >= 1e-9
            active[rows[~changed]] = False
            rows, own = rows[changed], own[changed]
            if rows.size == 0:
                break
            for row, evaluation in zip(rows, self.evaluate(group.take(rows), own)):
                evaluations[row] = evaluation
                # the least share that holds MP leaves MN the most, so no other share can hold both
                if any(failure.startswith("idle MN") for failure in evaluation.failures):
                    active[row] = False
        return evaluations


def size(sizer, echo=print):
    """Every candidate at every idle-device minimum, in the order of the designs file."""
    design = sizer.design
    shares = sizer.point_shares(design.idle_minima)
    for minimum in design.idle_minima:
        echo(f"size: idle minimum P {minimum[0]:g}, N {minimum[1]:g}: control PMOS share {shares[minimum]:.3f}")
    candidates = [sizes for sizes in sizer.candidates() if sizer.screen(sizes)]
    points = []
    for minimum in design.idle_minima:
        group = Group(sizer.models, candidates, [minimum] * len(candidates))
        tried = sizer.evaluate_all(group, np.full(len(candidates), shares[minimum]))
        points.append((minimum, shares[minimum], tried))
    return points


# supply currents closer than this count as equal, and the smaller stage wins
SUPPLY_TIE = 10e-9


def choose(points):
    """The evaluated candidate with the least worst-corner supply current, fewer fingers on a tie."""
    feasible = [each for _, _, tried in points for each in tried if each.feasible]
    if not feasible:
        return None
    least = min(each.worst_supply() for each in feasible)
    tied = [each for each in feasible if each.worst_supply() <= least + SUPPLY_TIE]
    return min(tied, key=lambda each: (each.sizes.mp_total + each.sizes.mn_total, each.worst_supply()))


def best_failure(points):
    """The candidate that misses the fewest requirements, for the one-line error."""
    tried = [each for _, _, group in points for each in group]
    if not tried:
        return None
    return min(tried, key=lambda each: (not each.supply, len(each.failures), each.worst_supply()))


def predictions(sizer, evaluation, fault):
    """Bench figures at every corner: quiescent currents and gm, least idle currents, faulted quiescent."""
    design = sizer.design
    sizes = evaluation.sizes
    result = {}
    for corner in sizer.corners:
        states = evaluation.states[corner.name]
        quiescent = states["quiescent"]
        p_table = sizer.models.table(design.pfet, corner)
        n_table = sizer.models.table(design.nfet, corner)
        gm_mp = sizes.mp_total * p_table.lookup("GM", sizes.mp_length, quiescent.vsg_mp,
                                                corner.vdd - quiescent.v_we, 0.0)
        gm_mn = sizes.mn_total * n_table.lookup("GM", sizes.mn_length, quiescent.v_gn, quiescent.v_we, 0.0)
        result[corner.name] = {
            "iq_mp_ua": quiescent.i_mp * 1e6, "iq_mn_ua": quiescent.i_mn * 1e6,
            "gm_mp_us": gm_mp * 1e6, "gm_mn_us": gm_mn * 1e6,
            "idle_mn_source_ua": states["source"].i_mn * 1e6, "idle_mp_sink_ua": states["sink"].i_mp * 1e6,
            "iq_fault_ua": fault[corner.name][0] * 1e6,
        }
    return result
