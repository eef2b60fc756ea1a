"""Sizing core of the channel: the output stage and its quiescent point (step 1) and the class-AB control (step 3)."""

import dataclasses
import itertools
import math

from finch import FinchError
from finch.sizing import solver
from finch.sizing.solver import Control, Sizes, Stage

RATIOS = (1, 10)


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


class Sizer:
    def __init__(self, design, corners, models):
        self.design = design
        self.corners = corners
        self.models = models
        self.by_name = {corner.name: corner for corner in corners}
        for name in (design.drive_corner, design.idle_corner):
            if name not in self.by_name:
                raise FinchError(f"{design.path}: corner {name!r} is not a corner of {design.limits}")
        self.nominal = self.corners[0]
        self.pair = design.pair_current * design.slices

    # the operating points of one design

    def control(self, sizes, quiescent, share):
        """Diode stack currents that put the quiescent current and the control PMOS share at the first corner."""
        design = self.design
        corner = self.nominal
        models = self.models
        v_we = corner.vdd / 2
        mp = models.curve(design.pfet, corner, sizes.mp_length, corner.vdd - v_we)
        mn = models.curve(design.nfet, corner, sizes.mn_length, v_we)
        v_gp = corner.vdd - mp.gate(quiescent / sizes.mp_total, 0.0)
        v_gn = mn.gate(quiescent / sizes.mn_total, 0.0)
        mcp = models.drain_curve(design.pfet, corner, design.control_length)
        mcn = models.drain_curve(design.nfet, corner, design.control_length)
        vds = v_gp - v_gn
        vbp = v_gp - mcp.gate(self.pair * share / (design.mcp_fingers * design.slices), vds, corner.vdd - v_gp)
        vbn = v_gn + mcn.gate(self.pair * (1 - share) / (design.mcn_fingers * design.slices), vds, v_gn)
        stack_p = solver.stack_current(models, design.pfet, corner, sizes.mp_length, corner.vdd - vbp)
        stack_n = solver.stack_current(models, design.nfet, corner, sizes.mn_length, vbn)
        return Control(stack_p, stack_n)

    def states(self, sizes, control, corner):
        """Quiescent at VDD/2, sourcing at the upper window edge and sinking at the lower one."""
        stage = Stage(self.models, sizes, control, corner)
        drive = self.design.drive
        return {"quiescent": stage.solve(corner.vdd / 2, 0.0),
                "source": stage.solve(corner.vdd - 0.25, drive),
                "sink": stage.solve(0.25, -drive)}

    def fractions(self, sizes, control, corners=None):
        result = {}
        for corner in corners or self.corners:
            states = self.states(sizes, control, corner)
            quiescent = states["quiescent"].i_mp
            result[corner.name] = (states["sink"].i_mp / quiescent, states["source"].i_mn / quiescent, states)
        return result

    # choices

    def least_fractions(self, sizes, quiescent, share):
        try:
            found = self.fractions(sizes, self.control(sizes, quiescent, share))
        except FinchError:
            return -math.inf, -math.inf
        return min(value[0] for value in found.values()), min(value[1] for value in found.values())

    def share_for(self, sizes, quiescent, minimum):
        """Least control PMOS share on a grid, refined by bisection, that holds the P minimum at every corner.

        The P minimum rises with the share and the N minimum falls, so the least share leaves N the most.
        """
        grid = [0.2 + 0.1 * k for k in range(8)]
        previous = 0.1
        for share in grid:
            if self.least_fractions(sizes, quiescent, share)[0] >= minimum[0]:
                low, high = previous, share
                for _ in range(4):
                    middle = (low + high) / 2
                    if self.least_fractions(sizes, quiescent, middle)[0] >= minimum[0]:
                        high = middle
                    else:
                        low = middle
                return high
            previous = share
        return grid[-1]

    def idle_current_needed(self, sizes):
        """Currents of MP and MN at the idle gate voltage of the idle corner, with WE at the window edges."""
        design = self.design
        corner = self.by_name[design.idle_corner]
        mp = self.models.curve(design.pfet, corner, sizes.mp_length, corner.vdd - 0.25)
        mn = self.models.curve(design.nfet, corner, sizes.mn_length, corner.vdd - 0.25)
        return (sizes.mp_total * mp.current(design.idle_vgs_min, 0.0),
                sizes.mn_total * mn.current(design.idle_vgs_min, 0.0))

    def quiescent_for(self, sizes, share, minimum):
        """Least quiescent current on the step grid that holds VSG of MP and VGS of MN at the idle corner."""
        design = self.design
        corner = self.by_name[design.idle_corner]
        need_p, need_n = self.idle_current_needed(sizes)
        step = design.quiescent_step
        quiescent = max(need_p / minimum[0], need_n / minimum[1], step)
        for _ in range(3):
            states = self.states(sizes, self.control(sizes, quiescent, share), corner)
            scale = max(need_p / states["sink"].i_mp, need_n / states["source"].i_mn)
            quiescent *= scale
        quiescent = math.ceil(quiescent / step - 1e-6) * step
        for _ in range(40):
            states = self.states(sizes, self.control(sizes, quiescent, share), corner)
            if (states["sink"].vsg_mp >= design.idle_vgs_min - 1e-6
                    and states["source"].v_gn >= design.idle_vgs_min - 1e-6):
                return quiescent
            quiescent += step
        raise FinchError(f"idle gate voltage of {design.idle_vgs_min:g} V at {corner.name}: not reached up to "
                         f"{quiescent * 1e6:.2f} uA of quiescent current ({sizes.label(design)})")

    # figures

    def evaluate(self, sizes, minimum, share, quiescent=None):
        design = self.design
        result = Evaluation(minimum, sizes, share=share)
        try:
            result.quiescent = quiescent or self.quiescent_for(sizes, share, minimum)
            result.control = self.control(sizes, result.quiescent, share)
            found = self.fractions(sizes, result.control)
        except FinchError as error:
            result.failures.append(f"operating point: {error}")
            return result
        for name, (fraction_p, fraction_n, states) in found.items():
            result.states[name] = states
            result.fraction[name] = (fraction_p, fraction_n)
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
            for ratio in RATIOS:
                result.supply[(corner.name, ratio)] = self.supply(sizes, result.states[corner.name]["quiescent"].i_mp,
                                                                  corner, ratio)
            result.offset_error[corner.name] = self.offset_error(sizes, result.states[corner.name]["quiescent"].i_mp,
                                                                 corner)
        worst, _ = extreme(result.supply, "greatest")
        if result.supply[worst] > design.limit:
            result.failures.append(f"supply current of {design.limit * 1e6:g} uA: "
                                   f"{result.supply[worst] * 1e6:.2f} uA at {worst[0]}, ratio {worst[1]}")
        return result

    def drive(self, sizes, result):
        """Gate floor of MP and ceiling of MN at the drive corner, and what each then carries at the window edge.

        The floor is the MN gate at the least idle current that the minimum allows, plus the least VDS at which
        the control NMOS still carries the whole pair current; the ceiling is found the same way from MP.
        """
        design = self.design
        corner = self.by_name[design.drive_corner]
        models = self.models
        quiescent = result.states[corner.name]["quiescent"].i_mp
        stage = Stage(models, sizes, result.control, corner)
        mcn = models.drain_curve(design.nfet, corner, design.control_length)
        mcp = models.drain_curve(design.pfet, corner, design.control_length)
        mn_curve = models.curve(design.nfet, corner, sizes.mn_length, design.mn_vds_drive)
        mp_curve = models.curve(design.pfet, corner, sizes.mp_length, design.mp_vsd_drive)

        idle_mn = result.minimum[1] * quiescent
        v_gn = models.curve(design.nfet, corner, sizes.mn_length, corner.vdd - design.mp_vsd_drive).gate(
            idle_mn / sizes.mn_total, 0.0)
        try:
            floor_vds = mcn.least_vds(stage.pair / stage.mcn_fingers, stage.vbn - v_gn, v_gn)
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
            ceiling_vds = mcp.least_vds(stage.pair / stage.mcp_fingers, v_gp - stage.vbp, vsg)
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
        previous = None
        for vds in table.axes[2]:
            current = fingers * table.lookup("ID", length, vgs, vds, 0.0)
            if current >= target:
                if previous is None:
                    return float(vds)
                low_vds, low = previous
                return float(low_vds + (target - low) / (current - low) * (vds - low_vds))
            previous = (vds, current)
        return math.nan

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
        design = self.design
        p_table = self.models.table(design.pfet, corner)
        n_table = self.models.table(design.nfet, corner)
        dumped = sizes.units - 1
        return dumped * (sizes.mp_fingers * p_table.lookup("ID", sizes.mp_length, 0.0, 0.75, 0.0)
                         + sizes.mn_fingers * n_table.lookup("ID", sizes.mn_length, 0.0, 0.75, 0.0))

    def offset_error(self, sizes, quiescent, corner):
        """Copy error in percent per millivolt of regulation offset at the offset current, P and N replica."""
        design = self.design
        errors = []
        for device, length, fingers in ((design.pfet, sizes.mp_length, sizes.mp_total),
                                        (design.nfet, sizes.mn_length, sizes.mn_total)):
            current = quiescent + design.offset_current
            curve = self.models.curve(device, corner, length, design.offset_vds)
            vgs = curve.gate(current / fingers, 0.0)
            gds = fingers * self.models.table(device, corner).lookup("GDS", length, vgs, design.offset_vds, 0.0)
            errors.append(gds * 1e-3 / design.offset_current * 100)
        return tuple(errors)

    def fault(self, sizes, control, factor=None):
        """Quiescent current and supply with the control PMOS of every slice a factor too wide."""
        factor = factor or self.design.fault_factor
        faulted = Control(control.stack_p, control.stack_n, factor)
        result = {}
        for corner in self.corners:
            quiescent = Stage(self.models, sizes, faulted, corner).solve(corner.vdd / 2, 0.0).i_mp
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

    def point_share(self, minimum):
        """Control PMOS share for one idle-device minimum, found on the first-cut sizes at their quiescent current."""
        first = self.first_cut()
        quiescent = max(need / fraction for need, fraction in zip(self.idle_current_needed(first), minimum))
        share = self.share_for(first, quiescent, minimum)
        try:
            quiescent = self.quiescent_for(first, share, minimum)
        except FinchError:
            return share
        return self.share_for(first, quiescent, minimum)


# process pool work; the sizer is inherited by fork, so the tables are read once

_SIZER = None


def _share(minimum):
    return minimum, _SIZER.point_share(minimum)


def _evaluate(job):
    sizes, minimum, share = job
    evaluation = _SIZER.evaluate(sizes, minimum, share)
    for _ in range(3):
        # the first cut's share misses this candidate's minimum, so it gets its own at its quiescent current
        missed = [failure for failure in evaluation.failures if failure.startswith("idle M")]
        if not missed or math.isnan(evaluation.quiescent):
            break
        own = _SIZER.share_for(sizes, evaluation.quiescent, minimum)
        if abs(own - evaluation.share) < 1e-9:
            break
        evaluation = _SIZER.evaluate(sizes, minimum, own)
        if any(failure.startswith("idle MN") for failure in evaluation.failures):
            # the least share that holds MP leaves MN the most, so no other share can hold both
            break
    return evaluation


def size(sizer, jobs, echo=print):
    """Every candidate at every idle-device minimum, in the order of the designs file."""
    global _SIZER
    import multiprocessing

    _SIZER = sizer
    design = sizer.design
    context = multiprocessing.get_context("fork")
    with context.Pool(jobs) as pool:
        shares = dict(pool.map(_share, design.idle_minima))
        for minimum in design.idle_minima:
            echo(f"size: idle minimum P {minimum[0]:g}, N {minimum[1]:g}: control PMOS share {shares[minimum]:.3f}")
        work = [(sizes, minimum, shares[minimum]) for minimum in design.idle_minima
                for sizes in sizer.candidates() if sizer.screen(sizes)]
        evaluations = pool.map(_evaluate, work)
    points = []
    for minimum in design.idle_minima:
        tried = [each for each in evaluations if each.minimum == minimum]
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
