"""Step 4: shift devices, regulating amplifiers and gate cut, and the copy error they leave."""

import dataclasses
import math

import numpy as np

from finch import FinchError
from finch import mismatch
from finch.sizing import bias as bias_block
from finch.sizing import design as design_file
from finch.sizing import loop as loop_sizing
from finch.sizing import network
from finch.sizing import solver
from finch.sizing.slice import Device, rising_root

RATIOS = (1, 10)
DIRECTIONS = (1, -1)
# the replica bench's cases: sensor current at each ratio and the WE places it runs at, both directions; the
# least and greatest current of each range run across the window, the middle ones at VDD/2 only
PROOF_CASES = {(1, 100e-9): ("low", "middle", "high"), (1, 10e-6): ("middle",), (10, 10e-6): ("middle",),
               (10, 100e-6): ("low", "middle", "high")}
# sensor current of the mismatch bench, at 1:1
MISMATCH_CURRENT = 100e-9
# the regulation bench's cases, at the largest current each way of each ratio (ratio, current, WE place)
REGULATION_CASES = ((10, -100e-6, "high"), (10, 100e-6, "low"), (1, -10e-6, "high"), (1, 10e-6, "low"))


@dataclasses.dataclass
class Conditions:
    """Operating conditions, one per element: corner index, WE potential and signed sensor current."""
    corner: np.ndarray
    we: np.ndarray
    current: np.ndarray

    @classmethod
    def grid(cls, corners, indices, currents, points=None):
        """Every corner of indices, WE at 0.25 V, VDD/2 and VDD - 0.25 V (or the given points), every current."""
        rows = []
        for k in indices:
            vdd = corners[k].vdd
            for we in (points or (0.25, vdd / 2, vdd - 0.25)):
                for current in currents:
                    rows.append((k, we, current))
        corner, we, current = (np.array(values) for values in zip(*rows))
        return cls(corner.astype(int), we.astype(float), current.astype(float))

    def __len__(self):
        return self.corner.size

    def take(self, rows):
        return Conditions(self.corner[rows], self.we[rows], self.current[rows])


@dataclasses.dataclass
class Shift:
    """One shift device choice and its least margins, each with the condition where it falls."""
    fingers: int
    length: float
    margins: dict
    failures: list

    @property
    def feasible(self):
        return not self.failures


@dataclasses.dataclass
class Amplifier:
    """One regulating amplifier choice with its worst figures."""
    polarity: str
    input_length: float
    input_fingers: int
    parts: dict
    offset: tuple
    gain: tuple
    margin: tuple
    phase_margin: tuple
    supply: float
    failures: list
    gain_margin: tuple = None
    capacitor: solver.Capacitor = None
    # the solution at the step's conditions, and the amplifier built for further solves once chosen
    solved: dict = None
    regulator: object = None

    @property
    def feasible(self):
        return not self.failures

    def label(self, design):
        device = design.nfet if self.polarity == "p" else design.native
        parts = ", ".join(f"{name} {count}" for name, count in self.parts.items())
        return f"input {self.input_fingers} x {device.finger_width:g}/{self.input_length:g}, {parts}"


class Regulator:
    """A two-stage regulating amplifier on the slices' bias lines.

    The first stage is a folded cascode like a slice's, the second an nfet common source with a pfet source
    on the folding-source line, compensated from its output (the cascode gate line) to the first stage's
    NMOS cascode source. The second stage inverts, so the replica drain drives the diode-side input device.
    Its nfet runs at the mirror's current density, so the first stage's output sits near the mirror's diode
    node and the systematic offset is small.
    """

    def __init__(self, models, input_bank, input_length, input_fingers, parts):
        """One amplifier, or one per row when the length, finger counts and parts are arrays."""
        design = models.design
        s = design.slice
        p, n = models.bank(design.pfet), models.bank(design.nfet)
        index = np.vectorize(input_bank.length_index)(np.asarray(input_length, dtype=float))
        self.input = Device(input_bank, None, np.asarray(input_fingers), index=index)
        self.tail = Device(n, s["tail_length"], np.asarray(parts["tail"]))
        self.fold = Device(p, s["fold_length"], np.asarray(parts["fold"]))
        self.pcas = Device(p, s["pcascode_length"], np.asarray(parts["pcascode"]))
        self.ncas = Device(n, s["ncascode_length"], np.asarray(parts["ncascode"]))
        self.mirror = Device(n, s["mirror_length"], np.asarray(parts["mirror"]))
        self.second = Device(n, s["mirror_length"], np.asarray(parts["second"]))
        self.load = Device(p, s["fold_length"], np.asarray(parts["second_load"]))

    def solve(self, corner, vdd, lines, common, output):
        """Offset (inverting less non-inverting input) that holds the output at a voltage, with every node.

        With both inputs at the common-mode voltage the two halves of the first stage are alike when its
        output sits at the mirror's diode node, so the offset is the first stage's net output current at the
        voltage that the second stage needs, over the input device's gm.
        """
        vbt, vbfp, vbcp, vbcn = (lines[name][corner] for name in ("vbt", "vbfp", "vbcp", "vbcn"))
        zero = np.zeros_like(common)
        floor = self.input.bank.vgs[0]
        fd = vdd - 0.3
        d = np.full_like(common, 0.4)
        for _ in range(3):
            t = rising_root(lambda node: self.tail.current(corner, vbt, node, 0.0)
                            - 2 * self.input.current(corner, common - node, fd - node, node),
                            zero, np.minimum(fd, common - floor))

            def into_fold(node):
                return self.fold.current(corner, vdd - vbfp, vdd - node, 0.0) - self.input.current(
                    corner, common - t, node - t, t)

            fd = rising_root(lambda node: self.pcas.current(corner, node - vbcp, node - d, vdd - node)
                             - into_fold(node), vbcp, vdd)
            branch = np.maximum(into_fold(fd), 1e-15)
            sd = -rising_root(lambda lowered: self.ncas.current(corner, vbcn + lowered, d + lowered, -lowered)
                              - branch, -vbcn, zero)
            d = np.nan_to_num(self.mirror.gate(corner, branch, np.maximum(sd, self.mirror.bank.vds[0]), 0.0),
                              nan=0.4)

        def first_stage(node):
            fo = rising_root(lambda level: self.pcas.current(corner, level - vbcp, level - node, vdd - level)
                             - into_fold(level), vbcp, vdd)
            so = rising_root(lambda level: self.mirror.current(corner, d, level, 0.0)
                             - self.ncas.current(corner, vbcn - level, node - level, level), zero, node)
            up = self.pcas.current(corner, fo - vbcp, fo - node, vdd - fo)
            down = self.ncas.current(corner, vbcn - so, node - so, so)
            return fo, so, up - down

        second = self.load.current(corner, vdd - vbfp, vdd - output, 0.0)
        # a second stage that leaves its table gives NaN, which the choice then counts as the worst offset
        between = self.second.gate(corner, second, np.maximum(output, self.second.bank.vds[0]), 0.0)
        fo, so, net = first_stage(between)
        gm = self.input.quantity("GM", corner, common - t, fd - t, t)
        step = 0.002
        _, _, above = first_stage(between + step)
        _, _, below = first_stage(between - step)
        conductance = np.maximum((below - above) / (2 * step), 1e-18)
        vds2 = np.maximum(output, self.second.bank.vds[0])
        gm2 = self.second.quantity("GM", corner, between, vds2, 0.0)
        gds2 = self.second.quantity("GDS", corner, between, vds2, 0.0) + self.load.quantity(
            "GDS", corner, vdd - vbfp, np.maximum(vdd - output, self.load.bank.vds[0]), 0.0)
        supply = (self.fold.current(corner, vdd - vbfp, vdd - fd, 0.0)
                  + self.fold.current(corner, vdd - vbfp, vdd - fo, 0.0) + second)

        def margin(device, vgs, vds, vsb):
            return vds - device.quantity("VDSAT", corner, vgs, np.maximum(vds, device.bank.vds[0]), vsb)

        margins = {
            "tail": margin(self.tail, vbt, t, 0.0),
            "input pair": margin(self.input, common - t, np.minimum(fd, fo) - t, t),
            "folding sources": margin(self.fold, vdd - vbfp, vdd - np.maximum(fd, fo), 0.0),
            "PMOS cascode, output side": margin(self.pcas, fo - vbcp, fo - between, vdd - fo),
            "PMOS cascode, diode side": margin(self.pcas, fd - vbcp, fd - d, vdd - fd),
            "NMOS cascode, output side": margin(self.ncas, vbcn - so, between - so, so),
            "NMOS cascode, diode side": margin(self.ncas, vbcn - sd, d - sd, sd),
            "mirror": margin(self.mirror, d, np.minimum(so, sd), 0.0),
            "second stage": margin(self.second, between, output, 0.0),
            "second stage source": margin(self.load, vdd - vbfp, vdd - output, 0.0),
        }
        return {"offset": -net / gm, "gain": gm / conductance * gm2 / gds2, "t": t, "fd": fd, "fo": fo, "d": d,
                "sd": sd, "so": so, "between": between, "gm": gm, "supply": supply, "margins": margins,
                "second": second}


class Side:
    """The output stage with its shift devices and each polarity's replica, regulation and gate cut."""

    def __init__(self, sizer, evaluation, outcome):
        design = sizer.design
        self.sizer = sizer
        self.design = design
        self.models = sizer.models
        self.corners = sizer.corners
        self.evaluation = evaluation
        self.outcome = outcome
        self.part = outcome.part
        self.requirement = design.replica
        self.p = self.models.bank(design.pfet)
        self.n = self.models.bank(design.nfet)
        self.native = self.models.bank(design.native)
        self.vdd = np.array([corner.vdd for corner in self.models.corners])
        sizes = evaluation.sizes
        self.sizes = sizes
        r = self.requirement
        self.unit_p = Device(self.p, sizes.mp_length, sizes.mp_fingers)
        self.unit_n = Device(self.n, sizes.mn_length, sizes.mn_fingers)
        self.cascode_p = Device(self.p, *r["cascode_p"])
        self.cascode_n = Device(self.n, *r["cascode_n"])
        self.steering_p = Device(self.p, *r["steering_p"])
        self.steering_n = Device(self.n, *r["steering_n"])
        lengths = design.loop["cut_switch_length"]
        self.switch_p = Device(self.p, lengths[0], 1)
        self.switch_n = Device(self.n, lengths[1], 1)
        self.lines = self._lines()
        self.shift_p = None
        self.shift_n = None

    # bias lines from the bias block's branch currents at each corner

    def _lines(self):
        design = self.design
        part = self.part
        current = {branch.name: branch.current for branch in self.outcome.branches}
        every = np.arange(len(self.models.corners))
        vdd = self.vdd
        chain_p, chain_n = design.bias["shift_chain"]
        lines = {
            "vbfp": vdd - part.fold_reference.gate(every, current["folding source reference"], None, 0.0),
            "vbcp": vdd - part.pcas_bias.gate(every, current["PMOS cascode gate"], None, 0.0),
            "vbt": part.tail_reference.gate(every, current["tail reference"], None, 0.0),
            "vbcn": part.ncas_bias.gate(every, current["NMOS cascode gate"], None, 0.0),
            "sp": vdd - bias_block.p_chain(self.n, self.p, chain_p, vdd, every, current["P shift device gate"]),
            "sn": bias_block.n_chain(self.n, chain_n, every, current["N shift device gate"]),
        }
        for name, values in lines.items():
            if not np.all(np.isfinite(values)):
                raise FinchError(f"replica side: bias line {name} leaves the tables")
        return lines

    # the output stage

    def control(self, corner, mirrored):
        """Stack currents and pair current: the bias block's at each corner, or the ideal ones of the proof bench."""
        if not mirrored:
            return self.evaluation.control, None
        branches = {branch.name: branch for branch in self.outcome.branches}
        names = [corner_.name for corner_ in self.models.corners]
        pair = np.array([self.outcome.currents[name]["branch"] for name in names]) * self.design.slices
        return (solver.Control(branches["P diode stack"].current[corner], branches["N diode stack"].current[corner]),
                pair[corner])

    def stage(self, conditions, mirrored=True, shifted=True):
        """Output stage at each condition: gate voltages, MP and MN currents and the drains XP and XN."""
        control, pair = self.control(conditions.corner, mirrored)
        case = solver.Case.of(self.models, self.sizes, control, conditions.corner, conditions.we, conditions.current)
        if pair is not None:
            case = dataclasses.replace(case, pair=pair)
        solution = self._solve(case)
        xp, xn = conditions.we, conditions.we
        if shifted:
            for _ in range(2):
                xp = self.drain_p(self.shift_p, conditions.corner, conditions.we, solution.i_mp)
                xn = self.drain_n(self.shift_n, conditions.corner, conditions.we, solution.i_mn)
                case = dataclasses.replace(case, drain_p=xp, drain_n=xn)
                solution = self._solve(case)
            xp = self.drain_p(self.shift_p, conditions.corner, conditions.we, solution.i_mp)
            xn = self.drain_n(self.shift_n, conditions.corner, conditions.we, solution.i_mn)
        return {"gp": solution.v_gp, "gn": solution.v_gn, "i_mp": solution.i_mp, "i_mn": solution.i_mn,
                "xp": xp, "xn": xn}

    def _solve(self, case):
        solution = self.sizer.stage.solve(case)
        failed = [reason for reason in solution.failure if reason]
        if failed:
            raise FinchError(f"replica side: output stage: {failed[0]}")
        return solution

    def drain_p(self, shift, corner, we, current):
        """XP, where the P shift device carries MP's current into WE; NaN where it cannot even from VDD."""
        vdd = self.vdd[corner]
        sp = self.lines["sp"][corner]

        def residual(node):
            return shift.current(corner, node - sp, node - we, vdd - node) - current

        node = rising_root(residual, np.asarray(we, dtype=float), vdd)
        return np.where(residual(vdd) >= 0, node, np.nan)

    def drain_n(self, shift, corner, we, current):
        """XN, where the N shift device carries MN's current out of WE; NaN where it cannot even from VSS."""
        sn = self.lines["sn"][corner]

        def residual(node):
            return current - shift.current(corner, sn - node, we - node, node)

        node = rising_root(residual, np.zeros_like(we, dtype=float), np.asarray(we, dtype=float))
        return np.where(residual(np.zeros_like(we)) <= 0, node, np.nan)

    # the replica units, their cascodes and steering switches

    def steering_drop(self, polarity, corner, current):
        """Voltage across a closed steering switch that carries one unit's current into (or out of) IOUT."""
        iout = self.requirement["iout"]
        vdd = self.vdd[corner]
        if polarity == "p":
            def residual(drop):
                return self.steering_p.current(corner, iout + drop, drop, vdd - iout - drop) - current
        else:
            def residual(drop):
                return self.steering_n.current(corner, vdd - iout + drop, drop, iout - drop) - current
        return rising_root(residual, np.zeros_like(current), np.full_like(current, 0.5))

    def cascode(self, polarity, corner, drain, current):
        """Cascode gate voltage that puts the replica drain at the output drain, and the cascode's margin."""
        iout = self.requirement["iout"]
        vdd = self.vdd[corner]
        drop = self.steering_drop(polarity, corner, current)
        if polarity == "p":
            device, far = self.cascode_p, iout + drop
            vds, vsb = drain - far, vdd - drain
            vgs = device.gate(corner, current, np.maximum(vds, device.bank.vds[0]), vsb)
            gate = drain - vgs
        else:
            device, far = self.cascode_n, iout - drop
            vds, vsb = far - drain, drain
            vgs = device.gate(corner, current, np.maximum(vds, device.bank.vds[0]), vsb)
            gate = drain + vgs
        vdsat = device.quantity("VDSAT", corner, vgs, np.maximum(vds, device.bank.vds[0]), vsb)
        return {"gate": gate, "vgs": vgs, "margin": vds - vdsat, "far": far, "drop": drop}

    def unit_margin(self, polarity, corner, stage):
        """VDS above VDSAT of an output (and so a replica) unit."""
        vdd = self.vdd[corner]
        if polarity == "p":
            vgs, vds, unit = vdd - stage["gp"], vdd - stage["xp"], self.unit_p
        else:
            vgs, vds, unit = stage["gn"], stage["xn"], self.unit_n
        return vds - unit.quantity("VDSAT", corner, vgs, np.maximum(vds, unit.bank.vds[0]), 0.0)

    # the shift devices

    def edge_drive(self, polarity, shift, corner):
        """Current of a shift device at the window edge with the output device at its drive voltage there."""
        design = self.design
        edge = self.requirement["edge"]
        vdd = self.vdd[corner]
        if polarity == "p":
            node = vdd - design.mp_vsd_drive
            return shift.current(corner, node - self.lines["sp"][corner], edge - design.mp_vsd_drive, vdd - node)
        node = np.full_like(vdd, design.mn_vds_drive)
        return shift.current(corner, self.lines["sn"][corner] - node, edge - design.mn_vds_drive, node)

    def shift_choices(self, conditions, stage, polarity):
        """Every shift device of the designs file for one polarity, with its least margins over the conditions.

        The replica cascodes must keep their margin everywhere, the units at the least current of each ratio,
        and the shift device must carry the drive current at the window edge with the output device at its
        drive voltage, at every corner.
        """
        design = self.design
        r = self.requirement
        bank = self.p if polarity == "p" else self.n
        lengths, fingers = r[f"shift_{polarity}"]
        corner = conditions.corner
        least = np.zeros(len(conditions), dtype=bool)
        for ratio in RATIOS:
            least |= _same(np.abs(conditions.current), min(r[f"ratio_{ratio}"]))
        every = np.arange(len(self.models.corners))
        found = []
        for length in lengths:
            for count in fingers:
                shift = Device(bank, length, count)
                if polarity == "p":
                    drain = self.drain_p(shift, corner, conditions.we, stage["i_mp"])
                    current = stage["i_mp"] / self.sizes.units
                else:
                    drain = self.drain_n(shift, corner, conditions.we, stage["i_mn"])
                    current = stage["i_mn"] / self.sizes.units
                cascode = self.cascode(polarity, corner, drain, current)["margin"] - r["cascode_margin"]
                unit = self.unit_margin(polarity, corner, dict(stage, **{f"x{polarity}": drain})) - r["unit_margin"]
                edge = self.edge_drive(polarity, shift, every) / design.drive - 1
                margins = {"cascode": self._least(cascode, conditions),
                           "unit": self._least(np.where(least, unit, np.inf), conditions),
                           "edge": self._least_corner(edge)}
                failures = [f"{name} {value[0] * (100 if name == 'edge' else 1e3):+.0f} "
                            f"{'%' if name == 'edge' else 'mV'} at {value[1]}"
                            for name, value in margins.items() if not value[0] >= 0]
                found.append(Shift(count, length, margins, failures))
        return found

    def _least(self, values, conditions):
        values = np.where(np.isnan(values), -np.inf, values)
        k = int(np.argmin(values))
        return float(values[k]), self.describe(conditions, k)

    def _least_corner(self, values):
        values = np.where(np.isnan(values), -np.inf, values)
        k = int(np.argmin(values))
        return float(values[k]), self.models.corners[k].name

    def describe(self, conditions, k):
        corner = self.models.corners[conditions.corner[k]].name
        return f"{corner}, WE {conditions.we[k]:.3f} V, {_current(conditions.current[k])}"


def case_key(ratio, current, place=None):
    """A bench case's name, such as ratio10_-100uA_high, or without the WE place."""
    key = f"ratio{ratio}_{_current(current).replace(' ', '')}"
    return f"{key}_{place}" if place else key


def proof_cases():
    """The replica bench's cases as (name, ratio, signed sensor current, WE place)."""
    return [(case_key(ratio, sign * value, place), ratio, sign * value, place)
            for (ratio, value), places in PROOF_CASES.items() for sign in DIRECTIONS for place in places]


def _same(values, value):
    """Currents equal to a value within a part in a million, with no absolute slack."""
    return np.isclose(values, value, rtol=1e-6, atol=0.0)


def _current(value):
    magnitude = abs(value)
    sign = "+" if value >= 0 else "-"
    if magnitude >= 1e-6:
        return f"{sign}{magnitude * 1e6:g} uA"
    return f"{sign}{magnitude * 1e9:g} nA"


def pick_shift(choices):
    """The feasible shift device with the greatest least voltage margin (cascode or unit), fewer fingers on a tie.

    The edge drive is a requirement only: more drive than needed buys nothing.
    """
    def score(each):
        return min(each.margins["cascode"][0], each.margins["unit"][0])
    feasible = [each for each in choices if each.feasible]
    pool = feasible or choices
    return max(pool, key=lambda each: (round(score(each), 4), -each.fingers)), bool(feasible)


def regulation_network(side, polarity, regulator, solved, conditions, stage, cascode, ratio, compensation,
                       wiring=None):
    """The regulation loop of one polarity at each condition, broken at the gate of the replica-drain input.

    The replica drain (Y), the cascode gate line (C), the first stage's output (V) and its inner nodes, the
    centre unit's steering node (K) and the other nine units lumped with their drains (Q) and steering node (R).
    The output drain (X) and IOUT are held, and so are the bias lines and the output gate line.
    """
    corner = conditions.corner
    vdd = side.vdd[corner]
    lines = {name: side.lines[name][corner] for name in ("vbt", "vbfp", "vbcp", "vbcn")}
    p = polarity == "p"
    rail, other = ("VDD", "VSS") if p else ("VSS", "VDD")
    unit = side.unit_p if p else side.unit_n
    cascode_device = side.cascode_p if p else side.cascode_n
    steering = side.steering_p if p else side.steering_n
    units = side.sizes.units
    drain = stage["xp"] if p else stage["xn"]
    gate = vdd - stage["gp"] if p else stage["gn"]
    far = cascode["far"]
    vgs_c = cascode["vgs"]

    def ss(device, vgs, vds, vsb, scale=1.0):
        return loop_sizing.small_signal(device, corner, vgs, np.maximum(vds, 0.0), np.maximum(vsb, 0.0), scale)

    to_rail = vdd - drain if p else drain
    unit_ss = ss(unit, gate, to_rail, 0.0)
    cascode_ss = ss(cascode_device, vgs_c, np.abs(drain - far), to_rail)
    iout = side.requirement["iout"]
    steering_ss = ss(steering, iout + cascode["drop"] if p else vdd - iout + cascode["drop"], cascode["drop"],
                     vdd - far if p else far)
    off_ss = ss(steering, 0.0, far if p else vdd - far, vdd - far if p else far)
    nine = units - 1
    on = ratio == 1
    cut_unit = ss(unit, 0.0, to_rail, 0.0, nine)

    unknown = ["Y", "C", "V", "FO", "FD", "D", "SO", "SD", "T", "K", "Q", "R"]
    known = ["VDD", "VSS", "X", "IOUT", "VBT", "VBFP", "VBCP", "VBCN", "G", "INJ"]
    net = network.Network(conditions.corner.size, unknown, known)

    # replica units, cascodes and steering; at 10:1 the nine cut units are off and steered to the dump
    net.mosfet("Y", "G", rail, rail, unit_ss)
    net.mosfet("K", "C", "Y", rail, cascode_ss)
    net.mosfet("IOUT", other, "K", rail, steering_ss)
    net.mosfet(other, rail, "K", rail, off_ss)
    if on:
        net.mosfet("Q", "G", rail, rail, {key: value * nine for key, value in unit_ss.items()})
        net.mosfet("R", "C", "Q", rail, {key: value * nine for key, value in cascode_ss.items()})
        net.mosfet("IOUT", other, "R", rail, {key: value * nine for key, value in steering_ss.items()})
    else:
        net.mosfet("Q", rail, rail, rail, cut_unit)
        net.mosfet("R", "C", "Q", rail, ss(cascode_device, 0.0, to_rail, to_rail, nine))
        net.mosfet(other, rail, "R", rail, {key: value * nine for key, value in steering_ss.items()})
        net.conductance("Q", rail, 1e-12)

    # first stage: the replica drain drives the diode-side input through INJ, the output drain the other
    t, fd, fo, d, sd, so = (solved[name] for name in ("t", "fd", "fo", "d", "sd", "so"))
    between = solved["between"]
    common = drain
    net.mosfet("FD", "INJ", "T", "VSS", ss(regulator.input, common - t, fd - t, t))
    net.mosfet("FO", "X", "T", "VSS", ss(regulator.input, common - t, fo - t, t))
    net.mosfet("T", "VBT", "VSS", "VSS", ss(regulator.tail, lines["vbt"], t, 0.0))
    fold_vsg = vdd - lines["vbfp"]
    net.mosfet("FO", "VBFP", "VDD", "VDD", ss(regulator.fold, fold_vsg, vdd - fo, 0.0))
    net.mosfet("FD", "VBFP", "VDD", "VDD", ss(regulator.fold, fold_vsg, vdd - fd, 0.0))
    net.mosfet("V", "VBCP", "FO", "VDD", ss(regulator.pcas, fo - lines["vbcp"], fo - between, vdd - fo))
    net.mosfet("D", "VBCP", "FD", "VDD", ss(regulator.pcas, fd - lines["vbcp"], fd - d, vdd - fd))
    net.mosfet("V", "VBCN", "SO", "VSS", ss(regulator.ncas, lines["vbcn"] - so, between - so, so))
    net.mosfet("D", "VBCN", "SD", "VSS", ss(regulator.ncas, lines["vbcn"] - sd, d - sd, sd))
    net.mosfet("SO", "D", "VSS", "VSS", ss(regulator.mirror, d, so, 0.0))
    net.mosfet("SD", "D", "VSS", "VSS", ss(regulator.mirror, d, sd, 0.0))

    # second stage onto the cascode gate line, compensated to the NMOS cascode source
    output = cascode["gate"]
    net.mosfet("C", "V", "VSS", "VSS", ss(regulator.second, between, output, 0.0))
    net.mosfet("C", "VBFP", "VDD", "VDD", ss(regulator.load, fold_vsg, vdd - output, 0.0))
    net.capacitance("C", "SO", compensation.at(corner))

    # the gate of the replica-drain input still loads Y when the loop is closed through it, and so does the
    # wiring from the centre unit to that gate, which the tables do not hold
    input_ss = ss(regulator.input, common - t, fd - t, t)
    wiring = side.requirement["wiring"] if wiring is None else wiring
    net.capacitance("Y", "VSS", input_ss["cgs"] + input_ss["cgd"] + input_ss["cgb"] + wiring)
    return net


def regulation_margin(side, polarity, regulator, solved, conditions, stage, cascode, ratio, compensation,
                      frequencies, wiring=None):
    """Unity-gain frequency, phase margin and gain margin (dB) of the regulation loop at each condition."""
    net = regulation_network(side, polarity, regulator, solved, conditions, stage, cascode, ratio, compensation,
                             wiring)
    solution = net.solve(frequencies, {"INJ": 1.0})
    returned = -net.voltage(solution, "Y")
    ugf, margin = network.crossover(frequencies, returned)
    return ugf, margin, network.gain_margin(frequencies, returned)


@dataclasses.dataclass
class Result:
    """Everything that step 4 sizes and predicts."""
    shifts: dict
    shift: dict
    amplifiers: dict
    amplifier: dict
    compensation: solver.Capacitor
    cut: dict
    conditions: Conditions
    copies: dict
    worst: dict
    mismatch: dict
    supply: dict
    regulator_supply: dict
    jump: dict
    proof: dict
    length: list
    failures: list
    lines: dict

    @property
    def feasible(self):
        return not self.failures


def currents(requirement, ratio):
    values = requirement[f"ratio_{ratio}"]
    return [sign * value for value in values for sign in DIRECTIONS]


def sensor_currents(requirement):
    return sorted({value for ratio in RATIOS for value in currents(requirement, ratio)}, key=lambda v: (abs(v), -v))


class Sizer:
    """Step 4 at every corner, WE potential, sensor current and ratio of the specification."""

    def __init__(self, sizer, evaluation, outcome):
        self.sizer = sizer
        self.side = Side(sizer, evaluation, outcome)
        self.design = sizer.design
        self.models = sizer.models
        self.requirement = sizer.design.replica
        # the regulation loops cross over between about 0.1 and 3 MHz
        self.frequencies = np.logspace(3, 8, 26)
        corners = range(len(sizer.corners))
        self.conditions = Conditions.grid(sizer.corners, corners, sensor_currents(self.requirement))

    # choices

    def choose_shifts(self):
        side = self.side
        stage = side.stage(self.conditions, shifted=False)
        choices, chosen, failures = {}, {}, []
        for polarity in "pn":
            choices[polarity] = side.shift_choices(self.conditions, stage, polarity)
            chosen[polarity], feasible = pick_shift(choices[polarity])
            if not feasible:
                failures.append(f"no {polarity.upper()} shift device keeps every margin; best "
                                f"{chosen[polarity].fingers} x {chosen[polarity].length:g}: "
                                + "; ".join(chosen[polarity].failures))
        banks = {"p": side.p, "n": side.n}
        side.shift_p = Device(banks["p"], chosen["p"].length, chosen["p"].fingers)
        side.shift_n = Device(banks["n"], chosen["n"].length, chosen["n"].fingers)
        return choices, chosen, failures

    def choose_amplifiers(self, stage):
        """Every regulating amplifier of the designs file per polarity, at the least capacitor that holds the margin.

        The amplifier with the least supply current of those that meet the offset, the phase margin and every
        saturation margin is kept; else the one that misses the fewest, with the least offset. Every
        candidate, condition, ratio and capacitor is solved in one batch.
        """
        side = self.side
        r = self.requirement
        conditions = self.conditions
        size = len(conditions)
        tried, chosen, failures = {}, {}, []
        for polarity, bank, lengths in (("p", side.n, r["input_p_lengths"]), ("n", side.native,
                                                                             r["input_n_lengths"])):
            grid = [(length, fingers, parts) for length in lengths for fingers in r["input_fingers"]
                    for parts in r["regulator"]]
            count = len(grid)
            rows = conditions.take(np.tile(np.arange(size), count))
            own = {name: np.tile(values, count) for name, values in stage.items()}
            drain = own[f"x{polarity}"]
            current = own[f"i_m{polarity}"] / side.sizes.units
            cascode = side.cascode(polarity, rows.corner, drain, current)
            parts = {name: np.repeat([each[2][name] for each in grid], size) for name in grid[0][2]}
            regulator = Regulator(self.models, bank, np.repeat([each[0] for each in grid], size),
                                  np.repeat([each[1] for each in grid], size), parts)
            solved = regulator.solve(rows.corner, side.vdd[rows.corner], side.lines, drain, cascode["gate"])
            phase = self._phase(polarity, regulator, solved, rows, own, cascode)
            found = []
            for k, (length, fingers, chosen_parts) in enumerate(grid):
                span = slice(k * size, (k + 1) * size)
                found.append(self._amplifier(polarity, length, fingers, chosen_parts,
                                             {name: _part(value, span) for name, value in solved.items()},
                                             [(capacitor, [(margins[span], gains[span], ratio)
                                                           for margins, gains, ratio in values])
                                              for capacitor, values in phase]))
            tried[polarity] = found
            feasible = [each for each in found if each.feasible]
            if feasible:
                chosen[polarity] = min(feasible, key=lambda each: (round(each.supply, 12), abs(each.offset[0])))
            else:
                chosen[polarity] = min(found, key=lambda each: (len(each.failures), abs(each.offset[0])))
                failures.append(f"no {polarity.upper()} regulating amplifier meets every requirement; best "
                                f"{chosen[polarity].label(self.design)}: " + "; ".join(chosen[polarity].failures))
        return tried, chosen, failures

    def _phase(self, polarity, regulator, solved, rows, stage, cascode):
        """Phase and gain margins of every row at the largest current each way of each ratio, capacitor by capacitor.

        Returns [(capacitor, [(phase margins, gain margins, ratio)])], +inf at the rows left out. A candidate
        whose rows all meet both margins at one capacitor is not tried at the larger ones, which then read NaN
        for it.
        """
        r = self.requirement
        size = len(self.conditions)
        open_rows = np.ones(len(rows), dtype=bool)
        found = []
        for nominal in r["compensation"]:
            capacitor = self.models.capacitor(nominal)
            values = []
            met = np.ones(len(rows), dtype=bool)
            for ratio in RATIOS:
                largest = max(abs(value) for value in currents(r, ratio))
                keep = np.flatnonzero(_same(np.abs(rows.current), largest) & open_rows)
                phase = np.where(open_rows, np.inf, np.nan)
                gain = phase.copy()
                if keep.size:
                    subset = rows.take(keep)
                    _, phase[keep], gain[keep] = regulation_margin(
                        self.side, polarity, _rows(regulator, keep), _part(solved, keep), subset,
                        {name: value[keep] for name, value in stage.items()}, _part(cascode, keep), ratio,
                        capacitor, self.frequencies)
                values.append((phase, gain, ratio))
                met &= (phase >= r["phase_margin"]) & (gain >= r["gain_margin"])
            found.append((capacitor, values))
            open_rows &= ~np.repeat(met.reshape(-1, size).all(axis=1), size)
            if not open_rows.any():
                break
        return found

    # figures of the chosen parts

    def evaluate(self, conditions, amplifiers, stack, mirrored=True, stage=None, solved=None):
        """Stage, regulator solutions, offsets and copies at other conditions, with the chosen parts.

        A stage and regulator solutions already found at these conditions are taken as given.
        """
        side = self.side
        stage = side.stage(conditions, mirrored=mirrored) if stage is None else stage
        if solved is None:
            solved = {}
            for polarity, amplifier in amplifiers.items():
                drain = stage[f"x{polarity}"]
                cascode = side.cascode(polarity, conditions.corner, drain,
                                       stage[f"i_m{polarity}"] / side.sizes.units)
                solved[polarity] = amplifier.regulator.solve(conditions.corner, side.vdd[conditions.corner],
                                                             side.lines, drain, cascode["gate"])
        offsets = {polarity: values["offset"] for polarity, values in solved.items()}
        cut = gate_cut(side, conditions.corner, stage, stack)
        copies = {ratio: Copy(side, conditions, stage, offsets, cut, ratio) for ratio in RATIOS}
        return stage, solved, offsets, copies

    def mismatch(self, amplifiers, conditions, stage, solved, values=None):
        """Sigma of the copy error in percent at the mismatch corner with WE at VDD/2, by (ratio, signed current),
        from solved conditions that hold those points."""
        r = self.requirement
        k = self.models.corner_index(self.named(r["mismatch_corner"]))
        vdd = self.models.corners[k].vdd
        magnitudes = values or r["mismatch"]
        found = {}
        for ratio in RATIOS:
            served = [value for value in magnitudes if any(_same(value, abs(each)) for each in currents(r, ratio))]
            rows = np.flatnonzero((conditions.corner == k) & np.isclose(conditions.we, vdd / 2)
                                  & np.isin(np.round(np.abs(conditions.current) * 1e12),
                                            np.round(np.array(served) * 1e12)))
            if not rows.size:
                continue
            sigma = mismatch_sigma(self.side, conditions.take(rows), {key: value[rows] for key, value in stage.items()},
                                   amplifiers, _part(solved, rows), ratio)
            for value, row in zip(sigma, rows):
                found[(ratio, float(conditions.current[row]))] = float(value)
        return found

    def named(self, name):
        for corner in self.models.corners:
            if corner.name == name:
                return corner
        raise FinchError(f"replica side: corner {name!r} is not a corner of the limits file")

    def supply(self, outcome, cut_stack, amplifiers):
        """Supply current at every corner and ratio with every part sized; only the logic line is a budget.

        The regulating amplifiers count at their largest current over the conditions, the cut switches and
        pulls at rest with WE at VDD/2.
        """
        side = self.side
        design = self.design
        corners = self.models.corners
        rest = Conditions.grid(corners, range(len(corners)), [0.0], points=None)
        middle = np.isclose(rest.we, side.vdd[rest.corner] / 2)
        rest = rest.take(np.flatnonzero(middle))
        stage = side.stage(rest)
        cut = gate_cut(side, rest.corner, stage, cut_stack)
        vdd = side.vdd[rest.corner]
        series = (side.switch_p.leakage(rest.corner, np.zeros(len(rest)), vdd - stage["gp"], np.zeros(len(rest)))[0]
                  + side.switch_n.leakage(rest.corner, np.zeros(len(rest)), stage["gn"], np.zeros(len(rest)))[0])
        regulators = {}
        for k, corner in enumerate(corners):
            rows = self.conditions.corner == k
            regulators[corner.name] = float(sum(np.max(amplifier.solved["supply"][rows])
                                                for amplifier in amplifiers.values()))
        found, lines = {}, {}
        for k, corner in enumerate(corners):
            name = corner.name
            quiescent = outcome.quiescent[name]
            for ratio in RATIOS:
                index = RATIOS.index(ratio)
                parts = {"slices": design.slices * outcome.slice_supply[name],
                         "bias block": float(outcome.bias_supply[k]),
                         "output and replicas": quiescent * (1 + 1 / ratio),
                         "regulating amplifiers": regulators[name],
                         "gate cut": float(cut["p"][0][k] + cut["n"][0][k]) if ratio == 1 else
                         float(series[k]) + self.sizer.dumped_leakage(side.sizes, corner),
                         "logic (budget)": design.budget["logic"][index]}
                lines[(name, ratio)] = parts
                found[(name, ratio)] = sum(parts.values())
        return found, lines, regulators

    def jump(self, loop, counts, capacitor):
        """Output gate moves when the cut gate lines join GP and GN at a change to 1:1.

        The pulls are released first with a fast edge, so that no current flows from a gate line through a
        pull and a half-closed switch to the rail. Then each series switch's gate moves at a slope that lets its
        nine cut gates charge from the output gate line at the design current, because the switch follows its
        gate as a source follower. The loop holds GP and GN against those currents, so each moves by the
        currents times the closed-loop impedances, taken at their greatest up to the frequency of the charging
        time. Without the slow close, charge sharing would move the gate lines by the shared figures. Rows:
        every corner, WE at VDD/2, 1 uA and 10 uA each way, each load with its slice count.
        """
        side = self.side
        r = self.requirement
        design = self.design
        corners = self.models.corners
        found = {}
        conditions = Conditions.grid(corners, range(len(corners)), [1e-6, -1e-6, 1e-5, -1e-5])
        conditions = conditions.take(np.flatnonzero(np.isclose(conditions.we, side.vdd[conditions.corner] / 2)))
        own = side.stage(conditions)
        vdd = side.vdd[conditions.corner]
        nine = side.sizes.units - 1
        zero = np.zeros(len(conditions))
        units = side.sizes.units + 1
        parts = {"p": (side.unit_p, vdd - own["xp"], vdd - own["gp"]), "n": (side.unit_n, own["xn"], own["gn"])}
        for polarity, (unit, across, swing) in parts.items():
            cut_gates = unit.quantity("CGG", conditions.corner, zero, across, 0.0) * nine
            held = unit.quantity("CGG", conditions.corner, swing, across, 0.0) * units
            # one slope for every condition: the design current flows where the cut gates are largest
            slope = r["charge"] / np.max(cut_gates)
            found[polarity] = {"cut_gates": cut_gates, "slope": slope, "charge": cut_gates * slope,
                               "duration": swing / slope, "shared": swing * cut_gates / (cut_gates + held)}
        duration = np.maximum(found["p"]["duration"], found["n"]["duration"])
        rows = [(int(k), float(we), float(current)) for k, we, current in
                zip(conditions.corner, conditions.we, conditions.current)]
        figures = loop.devices(loop.operating(rows))
        index = np.arange(len(rows))
        below = loop.frequencies[None, :] <= 1 / (2 * np.pi * duration[:, None])
        below[:, 0] = True
        for name, series, shunt, capacitance in design.loop["loads"]:
            load = loop_sizing.Load(name, series, shunt, capacitance)
            net = loop.build(figures, index, load, counts[name], capacitor, np.ones(len(rows), dtype=int), "WE")
            # the P cut line discharges into GP and the N cut line charges from GN
            solution = net.solve(loop.frequencies, {}, {"GP": found["p"]["charge"], "GN": -found["n"]["charge"]})
            found[name] = {node.lower(): np.max(np.where(below, np.abs(net.voltage(solution, node)), 0.0), axis=1)
                           for node in ("GP", "GN", "WE")}
        found["conditions"] = conditions
        found["duration"] = duration
        return found

    def proof(self, amplifiers, stack):
        """Predictions for the replica bench, with the bench's ideal stack and pair currents.

        Offsets in uV, copy errors in percent, and the offset that moves the copy by the figure allowance of
        0.03 percentage points, at the proof corners, WE at 0.25 V, VDD/2 and VDD - 0.25 V, and the bench's
        currents of each ratio; and the mismatch sigma at the mismatch corner.
        """
        r = self.requirement
        corners = self.models.corners
        indices = [self.models.corner_index(self.named(name)) for name in r["proof_corners"]]
        found = {}
        signed = sorted({sign * value for _, value in PROOF_CASES for sign in DIRECTIONS})
        conditions = Conditions.grid(corners, indices, signed)
        stage, solved, offsets, copies = self.evaluate(conditions, amplifiers, stack, mirrored=False)
        slopes = sensitivity(self.side, stage, conditions)
        for (ratio, value), places in PROOF_CASES.items():
            for k in np.flatnonzero(_same(np.abs(conditions.current), value)):
                corner = corners[conditions.corner[k]]
                place = ("low", "middle", "high")[int(np.argmin(np.abs(
                    np.array([0.25, corner.vdd / 2, corner.vdd - 0.25]) - conditions.we[k])))]
                if place not in places:
                    continue
                key = case_key(ratio, conditions.current[k], place)
                found.setdefault(corner.name, {})[key] = {
                    "error_pct": round(float(copies[ratio].error[k]), 5),
                    "offset_p_uv": round(float(offsets["p"][k]) * 1e6, 3),
                    "offset_n_uv": round(float(offsets["n"][k]) * 1e6, 3),
                    "floor_p_uv": round(0.03 / float(slopes["p"][k]) * 1e3, 3),
                    "floor_n_uv": round(0.03 / float(slopes["n"][k]) * 1e3, 3)}
        sigma = self.mismatch(amplifiers, conditions, stage, solved, values=[MISMATCH_CURRENT])
        found["mismatch"] = {case_key(ratio, current): round(value, 4)
                             for (ratio, current), value in sigma.items()}
        return found

    def regulation(self, amplifiers):
        """Unity-gain frequency, phase margin and gain margin of both regulation loops for the regulation bench.

        At the first proof corner with the bench's ideal stack and pair currents, and without the drain wiring
        allowance, which the bench does not hold.
        """
        r = self.requirement
        side = self.side
        corners = self.models.corners
        k = self.models.corner_index(self.named(r["proof_corners"][0]))
        places = {"low": 0.25, "middle": corners[k].vdd / 2, "high": corners[k].vdd - 0.25}
        rows = Conditions(np.full(len(REGULATION_CASES), k), np.array([places[case[2]] for case in REGULATION_CASES]),
                          np.array([case[1] for case in REGULATION_CASES]))
        stage, solved, _, _ = self.evaluate(rows, amplifiers, 1, mirrored=False)
        found = {}
        for ratio in RATIOS:
            keep = np.flatnonzero([case[0] == ratio for case in REGULATION_CASES])
            subset = rows.take(keep)
            own = {name: value[keep] for name, value in stage.items()}
            for polarity, amplifier in amplifiers.items():
                cascode = side.cascode(polarity, subset.corner, own[f"x{polarity}"],
                                       own[f"i_m{polarity}"] / side.sizes.units)
                ugf, phase, gain = regulation_margin(side, polarity, amplifier.regulator,
                                                     _part(solved[polarity], keep), subset, own, cascode, ratio,
                                                     amplifier.capacitor, np.logspace(4, 8, 161), wiring=0.0)
                for j, row in enumerate(keep):
                    _, current, place = REGULATION_CASES[row]
                    key = case_key(ratio, current, place)
                    found.setdefault(key, {})[polarity] = {"ugf_hz": round(float(ugf[j]), 1),
                                                           "pm_deg": round(float(phase[j]), 2),
                                                           "gm_db": round(float(gain[j]), 2)}
        return {"corner": corners[k].name, "cases": found}

    def length(self, points, evaluation, copies, stage):
        """The unit length against the copy error at the least current of 1:1 and the supply it costs.

        For each output unit length of the designs file, the best candidate of step 1 at the chosen idle
        minimum, with its worst supply current and its worst copy error per millivolt of offset.
        """
        r = self.requirement
        conditions = self.conditions
        least = min(abs(value) for value in currents(r, 1))
        rows = _same(np.abs(conditions.current), least)
        slopes = sensitivity(self.side, stage, conditions)
        chosen_error = _worst(np.where(rows, np.abs(copies[1].error), -np.inf), conditions, self.side, "greatest")
        chosen_slope = _worst(np.where(rows, np.maximum(slopes["p"], slopes["n"]), -np.inf), conditions, self.side,
                              "greatest")
        table = []
        for minimum, _, tried in points:
            if minimum != evaluation.minimum:
                continue
            for length in sorted({each.sizes.mp_length for each in tried}):
                pool = [each for each in tried if each.sizes.mp_length == length and each.feasible]
                if not pool:
                    table.append((length, None, math.nan, math.nan))
                    continue
                best = evaluation if length == evaluation.sizes.mp_length else min(
                    pool, key=lambda each: each.worst_supply())
                slope = max(max(values) for values in best.offset_error.values())
                table.append((length, best.sizes, best.worst_supply(), slope))
        return {"error": chosen_error, "slope": chosen_slope, "table": table, "length": self.side.sizes.mp_length,
                "limit": design_file.spec_max(self.design.limits, "replica_error")}

    def _amplifier(self, polarity, length, fingers, parts, solved, phase):
        r = self.requirement
        conditions = self.conditions
        side = self.side
        offset = solved["offset"]
        worst = _worst(np.abs(offset), conditions, side, "greatest")
        offset_at = (float(offset[worst[2]]), worst[1])
        gain = _worst(solved["gain"], conditions, side, "least")
        least = {name: _worst(values, conditions, side, "least") for name, values in solved["margins"].items()}
        name = min(least, key=lambda key: least[key][0])
        margin = (least[name][0], f"{name} at {least[name][1]}")
        for capacitor, values in phase:
            if all(np.isnan(margins).all() for margins, _, _ in values):
                break
            phases, gains = [], []
            for margins, gain_margins, ratio in values:
                k = _worst(margins, conditions, side, "least")
                phases.append((k[0], f"{k[1]}, {ratio}:1"))
                k = _worst(gain_margins, conditions, side, "least")
                gains.append((k[0], f"{k[1]}, {ratio}:1"))
            worst_phase = min(phases, key=lambda item: item[0] if math.isfinite(item[0]) else -math.inf)
            worst_gain = min(gains, key=lambda item: item[0] if not math.isnan(item[0]) else -math.inf)
            chosen_capacitor = capacitor
            if worst_phase[0] >= r["phase_margin"] and worst_gain[0] >= r["gain_margin"]:
                break
        capacitor = chosen_capacitor
        failures = []
        if not abs(offset_at[0]) <= r["offset"]:
            failures.append(f"offset {offset_at[0] * 1e6:+.0f} uV at {offset_at[1]}")
        if not worst_phase[0] >= r["phase_margin"]:
            failures.append(f"phase margin {worst_phase[0]:.1f} deg at {worst_phase[1]}")
        if not worst_gain[0] >= r["gain_margin"]:
            failures.append(f"gain margin {worst_gain[0]:.1f} dB at {worst_gain[1]}")
        if not margin[0] >= 0:
            failures.append(f"{margin[1]}: {margin[0] * 1e3:.0f} mV above VDSAT")
        return Amplifier(polarity, length, fingers, dict(parts), offset_at, gain[:2], margin, worst_phase,
                         float(np.nanmax(solved["supply"])), failures, worst_gain, capacitor, solved)


def _rows(regulator, keep):
    """A batched regulator cut down to some of its rows."""
    cut = object.__new__(Regulator)
    for name, device in vars(regulator).items():
        fingers = np.asarray(device.fingers)
        length = np.asarray(device.length)
        cut.__dict__[name] = Device(device.bank, None, fingers[keep] if fingers.ndim else fingers,
                                    index=length[keep] if length.ndim else length)
    return cut


def _part(value, span):
    if isinstance(value, dict):
        return {name: _part(each, span) for name, each in value.items()}
    return value[span]


def _worst(values, conditions, side, pick):
    """The least or greatest value with its condition and index; NaN counts as the worst."""
    values = np.asarray(values, dtype=float)
    if np.isnan(values).any():
        k = int(np.flatnonzero(np.isnan(values))[0])
    else:
        k = int(np.argmin(values) if pick == "least" else np.argmax(values))
    return float(values[k]), side.describe(conditions, k), k


# the copy

def gate_cut(side, corner, stage, stack):
    """Leakage of the off pull (to VDD for P, VSS for N) into the cut gate line at 1:1, and the shift of the nine
    gates that it causes through the closed series switch: (current, shift) per polarity, each an array.

    A stacked pull has its middle node found where both devices pass the same current.
    """
    r = side.requirement
    length = r["pull_length"]
    vdd = side.vdd[corner]
    found = {}
    for polarity, bank, switch in (("p", side.p, side.switch_p), ("n", side.n, side.switch_n)):
        across = vdd - stage["gp"] if polarity == "p" else stage["gn"]
        if stack == 1:
            leak = bank.logic_current(corner, length, np.zeros_like(across), across)
        else:
            # the upper device sees the middle node as its source, so its gate sits below it
            middle = rising_root(lambda node: bank.logic_current(corner, length, np.zeros_like(across), node)
                                 - bank.logic_current(corner, length, -(node), across - node),
                                 np.zeros_like(across), across)
            leak = bank.logic_current(corner, length, np.zeros_like(across), middle)
        # the series switch sits at a few millivolts, where its channel is the conductance at the table's first VDS
        floor = switch.bank.vds[0]
        on = switch.current(corner, vdd - across, floor, across)
        found[polarity] = (leak, leak * floor / on)
    return found


class Copy:
    """IOUT and its error at each condition and ratio from the regulation offsets, the cut and the switches."""

    def __init__(self, side, conditions, stage, offsets, cut, ratio):
        vdd = side.vdd[conditions.corner]
        corner = conditions.corner
        units = side.sizes.units
        nine = units - 1
        on = units if ratio == 1 else 1
        iout = side.requirement["iout"]
        self.parts = {}
        copies = {}
        for polarity in "pn":
            p = polarity == "p"
            unit = side.unit_p if p else side.unit_n
            steering = side.steering_p if p else side.steering_n
            current = (stage["i_mp"] if p else stage["i_mn"]) / units
            vgs = vdd - stage["gp"] if p else stage["gn"]
            vds = vdd - stage["xp"] if p else stage["xn"]
            gm = unit.quantity("GM", corner, vgs, vds, 0.0)
            gds = unit.quantity("GDS", corner, vgs, vds, 0.0)
            # the replica drain above the output drain shortens VSD of a P unit and lengthens VDS of an N unit
            regulation = on * gds * offsets[polarity] * (-1 if p else 1)
            gates = -nine * gm * cut[polarity][1] if ratio == 1 else np.zeros_like(current)
            drop = side.steering_drop(polarity, corner, current)
            if ratio == 1:
                # every unit's off dump switch, from its steering node to the dump
                node = iout + drop if p else iout - drop
                leak, _ = steering.leakage(corner, (node - vdd) if p else -node, node if p else vdd - node,
                                           vdd - node if p else node)
                switches = -on * leak
            else:
                # the nine off steering switches between IOUT and the dumped units' steering nodes
                leak, _ = steering.leakage(corner, (iout - vdd) if p else -iout, iout if p else vdd - iout,
                                           vdd - iout if p else iout)
                switches = -nine * leak
            copies[polarity] = on * current + regulation + gates + switches
            self.parts[polarity] = {"regulation": regulation, "cut": gates, "switches": switches,
                                    "ideal": on * current}
        self.cut = cut
        self.iout = copies["p"] - copies["n"]
        ideal = conditions.current / ratio
        self.error = (self.iout / ideal - 1) * 100
        self.ideal = ideal


# mismatch

def mismatch_sigma(side, conditions, stage, amplifiers, solved, ratio):
    """Standard deviation of the copy error in percent at each condition, from the kit's threshold mismatch.

    Every finger is its own device, as the benches draw them. A polarity's copy moves with the mean threshold
    of its replica fingers against that of its output fingers, with the regulating amplifier's input offset
    (input pair, folding sources and mirror referred to its input) through the unit's output conductance,
    and at 1:1 with the threshold of each of the nine unregulated cascodes against the centre one.
    """
    design = side.design
    corner = conditions.corner
    vdd = side.vdd[corner]
    units = side.sizes.units
    on = units if ratio == 1 else 1
    variance = np.zeros(len(conditions))
    for polarity in "pn":
        p = polarity == "p"
        device = design.pfet if p else design.nfet
        unit = side.unit_p if p else side.unit_n
        length = side.sizes.mp_length if p else side.sizes.mn_length
        fingers = side.sizes.mp_fingers if p else side.sizes.mn_fingers
        finger = mismatch.threshold_sigma(device.name, device.finger_width, length)
        vgs = vdd - stage["gp"] if p else stage["gn"]
        vds = vdd - stage["xp"] if p else stage["xn"]
        current = unit.current(corner, vgs, vds, 0.0)
        gm = unit.quantity("GM", corner, vgs, vds, 0.0) / current
        gds = unit.quantity("GDS", corner, vgs, vds, 0.0) / current
        units_term = gm * finger * math.sqrt(1 / (on * fingers) + 1 / (units * fingers))

        amplifier = amplifiers[polarity]
        regulator = amplifier.regulator
        own = solved[polarity]
        input_device = design.nfet if p else design.native
        offset = 2 * (mismatch.threshold_sigma(input_device.name, input_device.finger_width,
                                               amplifier.input_length) ** 2 / amplifier.input_fingers)
        for part, vgs_part, vds_part in (("fold", vdd - side.lines["vbfp"][corner], vdd - own["fd"]),
                                         ("mirror", own["d"], own["sd"])):
            device_part = getattr(regulator, part)
            kind = design.pfet if part == "fold" else design.nfet
            sigma = mismatch.threshold_sigma(kind.name, kind.finger_width,
                                             device_part.bank.lengths[int(np.ravel(device_part.length)[0])])
            ratio_gm = device_part.quantity("GM", corner, vgs_part, vds_part, 0.0) / own["gm"]
            offset = offset + 2 * (sigma * ratio_gm) ** 2 / amplifier.parts[part]
        offset_term = gds * np.sqrt(offset)

        cascode_term = 0.0
        if ratio == 1:
            cascode = side.cascode_p if p else side.cascode_n
            kind = design.pfet if p else design.nfet
            sigma = mismatch.threshold_sigma(kind.name, kind.finger_width,
                                             cascode.bank.lengths[int(cascode.length)]) / math.sqrt(cascode.fingers)
            cascode_term = gds * sigma * math.sqrt((units - 1) + (units - 1) ** 2) / units
        relative = np.sqrt(units_term ** 2 + offset_term ** 2 + cascode_term ** 2)
        variance = variance + (relative * (stage["i_mp"] if p else stage["i_mn"]) / ratio) ** 2
    return np.sqrt(variance) / np.abs(conditions.current / ratio) * 100


# the whole step

def size(sizer, evaluation, outcome, points, loop=None, counts=None, capacitor=None):
    """Shift devices, regulating amplifiers and gate cut, and every prediction of the replica side."""
    step = Sizer(sizer, evaluation, outcome)
    side = step.side
    r = step.requirement
    design = sizer.design
    failures = []
    shift_choices, shift, missed = step.choose_shifts()
    failures += missed
    conditions = step.conditions
    stage = side.stage(conditions)
    tried, amplifiers, missed = step.choose_amplifiers(stage)
    failures += missed
    banks = {"p": side.n, "n": side.native}
    for polarity, amplifier in amplifiers.items():
        amplifier.regulator = Regulator(step.models, banks[polarity], amplifier.input_length,
                                        amplifier.input_fingers, amplifier.parts)

    # gate cut: the least stack of pulls whose leakage keeps the copy at the least current of 1:1 within the
    # allowance at every corner
    least = min(abs(value) for value in currents(r, 1))
    rows = _same(np.abs(conditions.current), least)
    searched = {polarity: amplifier.solved for polarity, amplifier in amplifiers.items()}
    for stack in r["pull_stack"]:
        stage, solved, offsets, copies = step.evaluate(conditions, amplifiers, stack, stage=stage, solved=searched)
        cut = copies[1].cut
        share = np.abs(copies[1].parts["p"]["cut"] - copies[1].parts["n"]["cut"]) / np.abs(conditions.current) * 100
        cut["stack"] = stack
        cut["error"] = _worst(np.where(rows, share, -np.inf), conditions, side, "greatest")
        if cut["error"][0] <= r["cut_error"]:
            break
    else:
        failures.append(f"gate cut: {cut['error'][0]:.3f} % at {cut['error'][1]}, 1:1, with {stack} stacked pulls")
    for polarity, amplifier in amplifiers.items():
        amplifier.solved = solved[polarity]

    worst = {}
    for ratio in RATIOS:
        served = np.isin(np.round(conditions.current * 1e12), np.round(np.array(currents(r, ratio)) * 1e12))
        worst[ratio] = _worst(np.where(served, np.abs(copies[ratio].error), -np.inf), conditions, side, "greatest")
    sigma = step.mismatch(amplifiers, conditions, stage, solved)
    supply, lines, regulators = step.supply(outcome, cut["stack"], amplifiers)
    key = max(supply, key=supply.get)
    if supply[key] > design.limit:
        failures.append(f"supply current {supply[key] * 1e6:.2f} uA at {key[0]}, {key[1]}:1")
    jump = step.jump(loop, counts, capacitor) if loop is not None else {}
    proof = step.proof(amplifiers, cut["stack"])
    proof["regulation"] = step.regulation(amplifiers)
    length = step.length(points, evaluation, copies, stage)
    return Result(shift_choices, shift, tried, amplifiers,
                  max((each.capacitor for each in amplifiers.values()), key=lambda each: each.nominal),
                  cut, conditions, copies, worst, sigma, {"total": supply, "lines": lines}, regulators, jump, proof,
                  length, failures, side.lines)


def sensitivity(side, stage, conditions):
    """Copy error in percent per millivolt of regulation offset at each condition, P and N."""
    vdd = side.vdd[conditions.corner]
    corner = conditions.corner
    found = {}
    for polarity in "pn":
        p = polarity == "p"
        unit = side.unit_p if p else side.unit_n
        vgs = vdd - stage["gp"] if p else stage["gn"]
        vds = vdd - stage["xp"] if p else stage["xn"]
        gds = unit.quantity("GDS", corner, vgs, vds, 0.0) * side.sizes.units
        found[polarity] = gds * 1e-3 / np.abs(conditions.current) * 100
    return found
