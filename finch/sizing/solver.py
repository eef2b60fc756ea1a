"""Operating points of the class-AB output stage and its floating control, from the gm/ID tables."""

import dataclasses

import numpy as np

from finch import FinchError
from finch import pdk
from finch import tables
from finch.sizing.bank import Bank
from finch.tables import crossing

# steps of the safeguarded Newton solve and of the bracketed searches
STEPS = 60
# gate voltage resolution of the output stage solution
TOLERANCE = 1e-9
# the currents of the diode stack grid, and the false-position steps that refine a current found on it
STACK_GRID = np.linspace(np.log(1e-13), np.log(1e-3), 801)
STACK_STEPS = 8
# layout grid of a drawn size, um
GRID = 0.005


@dataclasses.dataclass(frozen=True)
class Capacitor:
    """A capacitor of the designs file drawn as equal square MIM units, with its value at each corner."""
    nominal: float
    count: int
    side: float
    values: tuple

    def at(self, corner):
        return np.asarray(self.values)[np.asarray(corner, dtype=int)]

    def label(self):
        unit = "unit" if self.count == 1 else "units"
        return f"{self.nominal * 1e12:g} pF as {self.count} {unit} of {self.side:g} x {self.side:g} um"


class Curve:
    """ID of one finger at one corner and length, at a fixed drain bias or as a diode (vds of None)."""

    def __init__(self, bank, corner, length, vds=None):
        self.bank = bank
        self.corner = corner
        self.length = bank.length_index(length)
        self.vds = vds
        self.name = f"{bank.device.name} {bank.names[corner]} L={length:g}"

    def _drain(self, vgs):
        return vgs if self.vds is None else self.vds

    def current(self, vgs, vsb):
        current, inside = self.bank.current(self.corner, self.length, vgs, self._drain(vgs), vsb)
        if not np.all(inside):
            raise FinchError(f"{self.name}: VGS = {np.max(vgs):.3g} V or VSB = {np.max(vsb):.3g} V is outside the "
                             f"table")
        return float(current) if np.ndim(current) == 0 else current

    def gate(self, current, vsb):
        """VGS at a current per finger, from the first crossing up the VGS axis."""
        if not current > 0:
            raise FinchError(f"{self.name}: current {current:.3g} A is not positive")
        vgs = self.bank.gate(self.corner, self.length, current, self.vds, vsb)
        if np.isnan(vgs).any():
            raise FinchError(f"{self.name}: {current:.3g} A per finger is outside the table")
        return float(vgs[0])


class DrainCurve:
    """ID of one finger at one corner and tabled length over the whole (VGS, VDS, VSB) grid.

    The control devices' drain-source voltage falls to tens of millivolts while the output drives, so it is a
    variable here.
    """

    def __init__(self, bank, corner, length):
        self.bank = bank
        self.corner = corner
        self.length = bank.length_index(length)
        self.vgs, self.vds, self.vsb = bank.vgs, bank.vds, bank.vsb
        self.name = f"{bank.device.name} {bank.names[corner]} L={length:g}"

    def current(self, vgs, vds, vsb):
        current, inside = self.bank.current(self.corner, self.length, vgs, vds, vsb)
        if not np.all(inside):
            raise FinchError(f"{self.name}: VGS = {vgs:.3g} V, VDS = {vds:.3g} V or VSB = {vsb:.3g} V is outside "
                             f"the table")
        return float(current)

    def gate(self, current, vds, vsb):
        if not current > 0:
            raise FinchError(f"{self.name}: current {current:.3g} A is not positive")
        vgs = self.bank.gate(self.corner, self.length, current, vds, vsb)
        if np.isnan(vgs).any():
            raise FinchError(f"{self.name}: {current:.3g} A per finger is outside the table")
        return float(vgs[0])

    def least_vds(self, current, vgs, vsb):
        """The least drain-source voltage at which the device still carries a current, from the VDS grid up."""
        values, inside = self.bank.current(self.corner, self.length, vgs, self.vds, vsb)
        if not np.all(inside):
            raise FinchError(f"{self.name}: VGS = {vgs:.3g} V or VSB = {vsb:.3g} V is outside the table")
        if values[0] >= current:
            return float(self.vds[0])
        if values[-1] < current:
            raise FinchError(f"{self.name}: {current:.3g} A per finger is not reached at VGS = {vgs:.3g} V")
        return tables.first_crossing(self.vds, np.log(values), np.log(current))


@dataclasses.dataclass(frozen=True)
class Sizes:
    units: int
    mp_length: float
    mp_fingers: int
    mn_length: float
    mn_fingers: int

    @property
    def mp_total(self):
        return self.units * self.mp_fingers

    @property
    def mn_total(self):
        return self.units * self.mn_fingers

    def label(self, design):
        mp = self.mp_total * design.pfet.finger_width / self.mp_length
        mn = self.mn_total * design.nfet.finger_width / self.mn_length
        return (f"MP {self.units} x {self.mp_fingers} x {design.pfet.finger_width:g}/{self.mp_length:g} "
                f"(W/L {mp:.0f}), MN {self.units} x {self.mn_fingers} x {design.nfet.finger_width:g}/"
                f"{self.mn_length:g} (W/L {mn:.0f})")


@dataclasses.dataclass(frozen=True)
class Control:
    """Bias currents of the two diode stacks, held over the corners, and the width factor of the control PMOS."""
    stack_p: float
    stack_n: float
    mcp_factor: float = 1.0


@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    vdd: float
    v_we: float
    load: float
    v_gp: float
    v_gn: float
    i_mp: float
    i_mn: float
    i_mcp: float
    i_mcn: float

    @property
    def vsg_mp(self):
        return self.vdd - self.v_gp


class Models:
    """Tables of the channel's devices at every corner of the specification, read once into banks."""

    def __init__(self, design, corners, folder):
        self.design = design
        self.corners = list(corners)
        self.index = {corner.name: k for k, corner in enumerate(self.corners)}
        self.tables = {}
        self.banks = {}
        for device in design.devices():
            found = []
            for corner in self.corners:
                key = (device.name, corner.process, corner.temp)
                if key not in self.tables:
                    self.tables[key] = tables.load(device.name, corner.process, corner.temp, folder)
                found.append(self.tables[key])
            self.banks[device.name] = Bank(device, found)

        self._stacks = {}
        settings = {corner.cap for corner in self.corners} | {None}
        mims = {setting: pdk.mim(setting) for setting in settings}
        self.typical_mim = mims[None]
        self.mims = [mims[corner.cap] for corner in self.corners]

    def capacitor(self, nominal):
        """A capacitance of the designs file in the fewest MIM units the kit draws, typical at its nominal value."""
        count, side = pdk.mim_units(nominal, self.typical_mim, GRID)
        return Capacitor(float(nominal), count, side, tuple(mim.capacitance(side, count) for mim in self.mims))

    def table(self, device, corner):
        return self.tables[(device.name, corner.process, corner.temp)]

    def stack_grid(self, device, length):
        """Stack voltage at every corner over a grid of stack currents, for one lower-diode length index.

        NaN where a diode leaves its table.
        """
        key = (device.name, int(length))
        if key not in self._stacks:
            corner = np.arange(len(self.corners))[:, None]
            self._stacks[key] = stack_voltage(self, device, corner, int(length), np.exp(STACK_GRID)[None, :])
        return self._stacks[key]

    def bank(self, device):
        return self.banks[device.name]

    def corner_index(self, corner):
        return self.index[corner.name]

    def curve(self, device, corner, length, vds=None):
        return Curve(self.bank(device), self.corner_index(corner), length, vds)

    def drain_curve(self, device, corner, length):
        return DrainCurve(self.bank(device), self.corner_index(corner), length)


def bisect(function, low, high, steps=STEPS):
    """Roots of rising functions, one per element, between brackets with function(low) < 0 <= function(high)."""
    low = np.array(low, dtype=float)
    high = np.array(high, dtype=float)
    for _ in range(steps):
        middle = (low + high) / 2
        above = function(middle) >= 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return low, high


def stack_voltage(models, device, corner, length, current):
    """Voltage across a diode stack: one output-type diode (length index) under one control-type diode.

    NaN where a diode leaves its table.
    """
    design = models.design
    bank = models.bank(device)
    per_finger = np.asarray(current, dtype=float) / design.stack_fingers
    lower = bank.gate(corner, length, per_finger, None, 0.0)
    upper = bank.gate(corner, bank.length_index(design.control_length), per_finger, None, np.nan_to_num(lower))
    return lower + upper


def stack_current(models, device, corner, length, voltage, strict=True):
    """Bias currents that give diode stacks their voltages, one per corner and length index.

    With strict off, a voltage that no current gives reads NaN instead of raising.
    The stack voltage over a grid of currents is kept per device and length, and the bracket found on it is
    narrowed by false position on the stack itself.
    """
    corner, length, voltage = (np.atleast_1d(array) for array in np.broadcast_arrays(corner, length, voltage))
    grid = STACK_GRID
    values = np.empty((corner.size, grid.size))
    for each in np.unique(length):
        rows = length == each
        values[rows] = models.stack_grid(device, each)[corner[rows]]
    values -= voltage[:, None]
    rising = (values[:, :-1] <= 0) & (values[:, 1:] > 0)
    missing = ~rising.any(axis=1)
    if strict and missing.any():
        bad = int(np.flatnonzero(~rising.any(axis=1))[0])
        raise FinchError(f"{device.name} diode stack: no bias current gives {voltage[bad]:.3g} V at "
                         f"{models.corners[corner[bad]].name}")
    k = np.argmax(rising, axis=1)
    rows = np.arange(corner.size)
    low, high = grid[k], grid[k + 1]
    f_low, f_high = values[rows, k], values[rows, k + 1]
    for _ in range(STACK_STEPS):
        middle = np.where(f_high > f_low, low - f_low * (high - low) / (f_high - f_low), (low + high) / 2)
        f = stack_voltage(models, device, corner, length, np.exp(middle)) - voltage
        above = f > 0
        # the Illinois rule halves the kept end's value, so neither end sticks
        f_low = np.where(above, f_low / 2, f)
        low = np.where(above, low, middle)
        f_high = np.where(above, f, f_high / 2)
        high = np.where(above, middle, high)
    return np.where(missing, np.nan, np.exp(np.where(np.abs(f_low) < np.abs(f_high), low, high)))


@dataclasses.dataclass
class Solution:
    """Operating points of many problems at once; failure holds the reason, or an empty string."""
    corner: np.ndarray
    v_we: np.ndarray
    load: np.ndarray
    v_gp: np.ndarray
    v_gn: np.ndarray
    i_mp: np.ndarray
    i_mn: np.ndarray
    i_mcp: np.ndarray
    i_mcn: np.ndarray
    failure: list

    def point(self, k, models):
        corner = models.corners[self.corner[k]]
        if self.failure[k]:
            raise FinchError(self.failure[k])
        return Point(corner.name, corner.vdd, float(self.v_we[k]), float(self.load[k]), float(self.v_gp[k]),
                     float(self.v_gn[k]), float(self.i_mp[k]), float(self.i_mn[k]), float(self.i_mcp[k]),
                     float(self.i_mcn[k]))


def _row_current(column, axis, vgs):
    """exp of a log(ID) column read at one VGS per row, clipped to the axis."""
    vgs = np.clip(vgs, axis[0], axis[-1])
    index = np.clip(np.searchsorted(axis, vgs, side="right") - 1, 0, axis.size - 2)
    weight = (vgs - axis[index]) / (axis[index + 1] - axis[index])
    rows = np.arange(column.shape[0])
    return np.exp(column[rows, index] * (1 - weight) + column[rows, index + 1] * weight)


@dataclasses.dataclass
class Case:
    """Output stages to solve, one per element: sizes as finger totals and length indices, control biases."""
    corner: np.ndarray
    v_we: np.ndarray
    load: np.ndarray
    mp_length: np.ndarray
    mp_total: np.ndarray
    mn_length: np.ndarray
    mn_total: np.ndarray
    stack_p: np.ndarray
    stack_n: np.ndarray
    mcp_factor: np.ndarray
    pair: np.ndarray = None
    # drain potentials of MP and MN where shift devices stand between them and WE; WE when not given
    drain_p: np.ndarray = None
    drain_n: np.ndarray = None

    def __post_init__(self):
        fields = [field for field in dataclasses.fields(self) if getattr(self, field.name) is not None]
        arrays = np.broadcast_arrays(*(np.asarray(getattr(self, field.name)) for field in fields))
        for field, array in zip(fields, arrays):
            setattr(self, field.name, np.atleast_1d(array).ravel())

    @classmethod
    def of(cls, models, sizes, control, corner, v_we, load):
        p = models.bank(models.design.pfet)
        n = models.bank(models.design.nfet)
        return cls(corner, v_we, load, p.length_index(sizes.mp_length), sizes.mp_total,
                   n.length_index(sizes.mn_length), sizes.mn_total, control.stack_p, control.stack_n,
                   control.mcp_factor)


class Stage:
    """The output stage and the floating control of every slice, solved for many cases at once.

    The unknown is the MP gate voltage: MP then carries the load and the MN current, the MN gate follows, and
    the control pair must pass the pair current from the MP gate to the MN gate. That residual rises with the
    MP gate voltage, so a safeguarded Newton step on it converges from a bracket.
    """

    def __init__(self, models):
        design = models.design
        self.models = models
        self.design = design
        self.p = models.bank(design.pfet)
        self.n = models.bank(design.nfet)
        self.control_length = self.p.length_index(design.control_length), self.n.length_index(design.control_length)
        self.mcn_fingers = design.mcn_fingers * design.slices
        self.pair = design.pair_current * design.slices
        self.vdd = np.array([corner.vdd for corner in models.corners])

    def bias(self, case):
        """Control gate voltages VBP and VBN from the diode stacks."""
        design = self.design
        vbp = self.vdd[case.corner] - stack_voltage(self.models, design.pfet, case.corner, case.mp_length,
                                                    case.stack_p)
        vbn = stack_voltage(self.models, design.nfet, case.corner, case.mn_length, case.stack_n)
        return vbp, vbn

    def _pair(self, case, vdd, vbp, vbn, v_gp, v_gn):
        """Currents of the control PMOS and NMOS; a device below VGS = 0 or VDS at the grid floor carries none."""
        vds = v_gp - v_gn
        floor = self.p.vds[0] - tables.EDGE
        vgs_p = v_gp - vbp
        vgs_n = vbn - v_gn
        i_p, inside_p = self.p.current(case.corner, self.control_length[0], vgs_p, vds, vdd - v_gp)
        i_n, inside_n = self.n.current(case.corner, self.control_length[1], vgs_n, vds, v_gn)
        mcp_fingers = self.design.mcp_fingers * self.design.slices * case.mcp_factor
        i_p = np.where((vgs_p >= -tables.EDGE) & (vds >= floor), i_p * mcp_fingers, 0.0)
        i_n = np.where((vgs_n >= -tables.EDGE) & (vds >= floor), i_n * self.mcn_fingers, 0.0)
        return i_p, i_n, inside_p, inside_n, vgs_p, vgs_n, vds

    def solve(self, case):
        pair = self.pair if case.pair is None else case.pair
        vdd = self.vdd[case.corner]
        vbp, vbn = self.bias(case)
        v_we, load = case.v_we, case.load
        vgs = self.p.vgs
        drain_p = v_we if case.drain_p is None else case.drain_p
        drain_n = v_we if case.drain_n is None else case.drain_n
        column_p, inside_p = self.p.column(case.corner, case.mp_length, vdd - drain_p, 0.0)
        column_n, inside_n = self.n.column(case.corner, case.mn_length, drain_n, 0.0)
        mp_total, mn_total = case.mp_total, case.mn_total

        def mn_gate(i_mn):
            return crossing(self.n.vgs, column_n, np.log(np.maximum(i_mn / mn_total, 1e-300)), inside_n)

        def mn_gate_clipped(i_mn):
            target = np.clip(np.log(np.maximum(i_mn / mn_total, 1e-300)), column_n[:, 0], column_n[:, -1])
            return crossing(self.n.vgs, column_n, target, True)

        def mp_gate(i_mp):
            return vdd - crossing(vgs, column_p, np.log(np.maximum(i_mp / mp_total, 1e-300)), inside_p)

        # MP between its least current (or the load with MN off) and the most that MP or MN allow
        least_mn = mn_total * np.exp(column_n[:, 0])
        most_mn = mn_total * np.exp(column_n[:, -1])
        least_mp = mp_total * np.exp(column_p[:, 0])
        top = np.minimum(vdd, vgs[-1])
        most_mp = mp_total * _row_current(column_p, vgs, top)
        low_current = np.maximum(least_mp, load + least_mn) * (1 + 1e-9)
        high_current = np.minimum(most_mp, load + most_mn) * (1 - 1e-9)
        possible = (low_current < high_current) & inside_p & inside_n & np.isfinite(vbp) & np.isfinite(vbn)
        vbp, vbn = np.nan_to_num(vbp), np.nan_to_num(vbn)
        high = np.where(possible, mp_gate(np.where(possible, low_current, least_mp * 2)), vdd)
        low = np.where(possible, mp_gate(np.where(possible, high_current, least_mp * 2)), vdd - top)

        def residual(v_gp):
            i_mp = mp_total * _row_current(column_p, vgs, vdd - v_gp)
            v_gn = mn_gate_clipped(i_mp - load)
            i_p, i_n, *_ = self._pair(case, vdd, vbp, vbn, v_gp, v_gn)
            return i_p + i_n - pair

        f_low = residual(low)
        f_high = residual(high)
        possible &= (f_low < 0) & (f_high >= 0)

        # a control device turning on at VGS = 0 is a step in the residual; a root there is taken at once, and
        # otherwise the bracket is narrowed to the smooth side that holds the root
        settled = ~possible
        root = np.where(possible, 0.0, vdd)
        mcn_edge = mp_gate(np.clip(load + mn_total * _row_current(column_n, self.n.vgs, vbn), low_current,
                                   high_current))
        for edge in (vbp, mcn_edge):
            between = ~settled & (edge > low) & (edge < high)
            below = residual(edge - 2 * tables.EDGE)
            above = residual(edge + 2 * tables.EDGE)
            step_root = between & (below < 0) & (above >= 0)
            root = np.where(step_root, edge, root)
            settled |= step_root
            low = np.where(between & ~step_root & (above < 0), edge, low)
            high = np.where(between & ~step_root & (below >= 0), edge, high)

        # Newton with a bisection whenever a step leaves the bracket or stops halving
        x = np.where(settled, root, (low + high) / 2)
        moved = high - low
        step = 1e-6
        for _ in range(STEPS):
            f = residual(x)
            found = ~settled & (np.abs(f) < 1e-9 * pair)
            root = np.where(found, x, root)
            settled |= found
            slope = (residual(x + step) - f) / step
            above = f >= 0
            high = np.where(above & ~settled, x, high)
            low = np.where(above | settled, low, x)
            newton = x - f / np.where(slope > 0, slope, np.inf)
            halve = ((newton < low) | (newton > high) | ~np.isfinite(newton)
                     | (np.abs(2 * f) > np.abs(moved * slope)))
            following = np.where(settled, root, np.where(halve, (low + high) / 2, newton))
            moved = following - x
            x = following
            if np.all(settled | (np.abs(moved) < TOLERANCE) | (high - low < TOLERANCE)):
                break
        x = np.where(settled | (np.abs(residual(x)) <= np.abs(residual(high))), x, high)

        i_mp = mp_total * _row_current(column_p, vgs, vdd - x)
        i_mn = i_mp - load
        v_gn = mn_gate(np.maximum(i_mn, least_mn))
        i_p, i_n, inside_cp, inside_cn, vgs_p, vgs_n, vds = self._pair(case, vdd, vbp, vbn, x, np.nan_to_num(v_gn))
        gap = pair - i_p - i_n
        # a root at a device's VGS = 0 edge: that device carries what the other leaves
        edge_p = np.abs(vgs_p) < 1e-6
        edge_n = np.abs(vgs_n) < 1e-6
        i_p = np.where(edge_p & ~edge_n, i_p + gap, i_p)
        i_n = np.where(edge_n, i_n + gap, i_n)
        floor = np.abs(vds - self.p.vds[0]) < 1e-6
        failure = []
        for k in range(case.corner.size):
            if possible[k] and not np.isnan(v_gn[k]) and i_mn[k] >= least_mn[k] * (1 - 1e-6) and \
                    vds[k] >= self.p.vds[0] - tables.EDGE and (abs(gap[k]) <= 1e-6 * np.broadcast_to(pair, gap.shape)[k] or edge_p[k]
                                                            or edge_n[k]) and \
                    (vgs_p[k] <= 0 or inside_cp[k]) and (vgs_n[k] <= 0 or inside_cn[k]):
                failure.append("")
                continue
            name = self.models.corners[case.corner[k]].name
            where = f"at {name} with WE at {v_we[k]:.3g} V and {load[k] * 1e6:.3g} uA out of WE"
            if not possible[k]:
                failure.append(f"no output stage operating point {where}")
            elif np.isnan(v_gn[k]) or i_mn[k] < least_mn[k] * (1 - 1e-6):
                failure.append(f"MN gate outside the table {where}")
            elif vds[k] < self.p.vds[0] - tables.EDGE or (floor[k] and abs(gap[k]) > 1e-6 * np.broadcast_to(pair, gap.shape)[k]):
                failure.append(f"control pair VDS at the table floor {where}")
            elif abs(gap[k]) > 1e-6 * np.broadcast_to(pair, gap.shape)[k]:
                failure.append(f"control pair current does not settle {where}")
            else:
                failure.append(f"control pair outside the table {where}")
        return Solution(case.corner, v_we, load, x, v_gn, i_mp, i_mn, i_p, i_n, failure)

    def points(self, case):
        """Operating points as Point records; the first failure raises."""
        solution = self.solve(case)
        return [solution.point(k, self.models) for k in range(solution.corner.size)]
