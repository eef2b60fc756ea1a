"""Operating points of the class-AB output stage and its floating control, from the gm/ID tables."""

import dataclasses
import math

import numpy as np
from scipy.optimize import brentq

from finch import FinchError
from finch import tables

# fixed-point steps for the body effect of the control devices and the diode stacks
ITERATIONS = 60
TOLERANCE = 1e-7


class Curve:
    """ID of one finger over the table's (VGS, VSB) grid at one length and drain bias, or as a diode.

    log(ID) is interpolated bilinearly on that grid, which is exactly the table's own interpolation at a
    fixed L and VDS, and a point off the grid is refused.
    """

    def __init__(self, table, length, vds=None):
        self.name = f"{table.device.name} {table.name} L={length:g}"
        vgs = table.axes[1]
        vsb = table.axes[3]
        if vds is None:
            vgs = vgs[vgs >= table.axes[2][0]]
            drain = np.repeat(vgs[:, None], vsb.size, axis=1)
        else:
            drain = np.full((vgs.size, vsb.size), float(vds))
        gate = np.repeat(vgs[:, None], vsb.size, axis=1)
        bulk = np.repeat(vsb[None, :], vgs.size, axis=0)
        self.vgs = vgs
        self.vsb = vsb
        self.log = np.log(table.lookup("ID", length, gate, drain, bulk))

    def _weights(self, vsb):
        vsb = np.asarray(vsb, dtype=float)
        if np.any(vsb < self.vsb[0] - tables.EDGE) or np.any(vsb > self.vsb[-1] + tables.EDGE):
            raise FinchError(f"{self.name}: VSB outside the table")
        vsb = np.clip(vsb, self.vsb[0], self.vsb[-1])
        index = np.clip(np.searchsorted(self.vsb, vsb, side="right") - 1, 0, self.vsb.size - 2)
        weight = (vsb - self.vsb[index]) / (self.vsb[index + 1] - self.vsb[index])
        return index, weight

    def current(self, vgs, vsb):
        vgs = np.asarray(vgs, dtype=float)
        if np.any(vgs < self.vgs[0] - tables.EDGE) or np.any(vgs > self.vgs[-1] + tables.EDGE):
            raise FinchError(f"{self.name}: VGS outside the table")
        vgs = np.clip(vgs, self.vgs[0], self.vgs[-1])
        index, weight = self._weights(vsb)
        row = np.clip(np.searchsorted(self.vgs, vgs, side="right") - 1, 0, self.vgs.size - 2)
        along = (vgs - self.vgs[row]) / (self.vgs[row + 1] - self.vgs[row])
        low = self.log[row, index] * (1 - along) + self.log[row + 1, index] * along
        high = self.log[row, index + 1] * (1 - along) + self.log[row + 1, index + 1] * along
        result = np.exp(low * (1 - weight) + high * weight)
        return float(result) if result.ndim == 0 else result

    def gate(self, current, vsb):
        """VGS at a current per finger, from the first crossing up the VGS grid."""
        index, weight = self._weights(vsb)
        column = self.log[:, index] * (1 - weight) + self.log[:, index + 1] * weight
        if not current > 0:
            raise FinchError(f"{self.name}: current {current:.3g} A is not positive")
        target = math.log(current)
        if target < column[0] or target > column[-1]:
            raise FinchError(f"{self.name}: {current:.3g} A per finger is outside the table "
                             f"({math.exp(column[0]):.3g} to {math.exp(column[-1]):.3g} A)")
        return tables.first_crossing(self.vgs, column, target)


class DrainCurve:
    """ID of one finger at a tabled length over the whole (VGS, VDS, VSB) grid, for the control devices.

    Their drain-source voltage falls to tens of millivolts while the output drives, so it is a variable here.
    """

    def __init__(self, table, length):
        index = np.flatnonzero(np.abs(table.axes[0] - length) < tables.EDGE)
        if index.size != 1:
            raise FinchError(f"{table.device.name}: L = {length:g} um is not a tabled length")
        self.name = f"{table.device.name} {table.name} L={length:g}"
        self.vgs, self.vds, self.vsb = table.axes[1], table.axes[2], table.axes[3]
        self.log = np.log(table.data["ID"][index[0]])

    @staticmethod
    def _bracket(axis, value, name, owner):
        if value < axis[0] - tables.EDGE or value > axis[-1] + tables.EDGE:
            raise FinchError(f"{owner}: {name} = {value:.3g} V is outside the table")
        value = min(max(value, axis[0]), axis[-1])
        index = min(max(int(np.searchsorted(axis, value, side="right")) - 1, 0), axis.size - 2)
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    def column(self, vds, vsb):
        i, u = self._bracket(self.vds, vds, "VDS", self.name)
        j, w = self._bracket(self.vsb, vsb, "VSB", self.name)
        block = self.log[:, i:i + 2, j:j + 2]
        return (block[:, 0, 0] * (1 - u) * (1 - w) + block[:, 1, 0] * u * (1 - w)
                + block[:, 0, 1] * (1 - u) * w + block[:, 1, 1] * u * w)

    def current(self, vgs, vds, vsb):
        column = self.column(vds, vsb)
        if vgs < self.vgs[0] - tables.EDGE or vgs > self.vgs[-1] + tables.EDGE:
            raise FinchError(f"{self.name}: VGS = {vgs:.3g} V is outside the table")
        return math.exp(float(np.interp(vgs, self.vgs, column)))

    def gate(self, current, vds, vsb):
        column = self.column(vds, vsb)
        if not current > 0:
            raise FinchError(f"{self.name}: current {current:.3g} A is not positive")
        target = math.log(current)
        if target < column[0] or target > column[-1]:
            raise FinchError(f"{self.name}: {current:.3g} A per finger is outside the table")
        return tables.first_crossing(self.vgs, column, target)

    def least_vds(self, current, vgs, vsb):
        """The least drain-source voltage at which the device still carries a current, from the VDS grid up."""
        values = np.array([self.current(vgs, vds, vsb) for vds in self.vds])
        if values[0] >= current:
            return float(self.vds[0])
        if values[-1] < current:
            raise FinchError(f"{self.name}: {current:.3g} A per finger is not reached at VGS = {vgs:.3g} V")
        return tables.first_crossing(self.vds, np.log(values), math.log(current))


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
    """Tables of the two devices at every corner of the specification, with cached curves."""

    def __init__(self, design, corners, folder):
        self.design = design
        self.corners = {corner.name: corner for corner in corners}
        self.tables = {}
        for corner in corners:
            for device in (design.pfet, design.nfet):
                key = (device.name, corner.process, corner.temp)
                if key not in self.tables:
                    self.tables[key] = tables.load(device.name, corner.process, corner.temp, folder)
        self._curves = {}

    def table(self, device, corner):
        return self.tables[(device.name, corner.process, corner.temp)]

    def drain_curve(self, device, corner, length):
        key = (device.name, corner.name, length, "drain")
        if key not in self._curves:
            self._curves[key] = DrainCurve(self.table(device, corner), length)
        return self._curves[key]

    def curve(self, device, corner, length, vds=None):
        key = (device.name, corner.name, length, None if vds is None else round(vds, 9))
        if key not in self._curves:
            self._curves[key] = Curve(self.table(device, corner), length, vds)
        return self._curves[key]


def _scan(function, grid):
    """Values of a function over a grid, NaN where it leaves the tables."""
    values = []
    for point in grid:
        try:
            values.append(function(point))
        except FinchError:
            values.append(math.nan)
    return np.array(values)


def _fixed_point(step, start, what):
    value = start
    for _ in range(ITERATIONS):
        following = step(value)
        if abs(following - value) < TOLERANCE:
            return following
        value = following
    raise FinchError(f"{what} did not settle in {ITERATIONS} steps")


class Stage:
    """The output stage and the floating control of every slice at one corner, with given sizes and stack biases."""

    def __init__(self, models, sizes, control, corner):
        design = models.design
        self.models = models
        self.design = design
        self.sizes = sizes
        self.control = control
        self.corner = corner
        self.vdd = corner.vdd
        length = design.control_length
        self.mcp = models.drain_curve(design.pfet, corner, length)
        self.mcn = models.drain_curve(design.nfet, corner, length)
        self.mcp_fingers = design.mcp_fingers * design.slices * control.mcp_factor
        self.mcn_fingers = design.mcn_fingers * design.slices
        self.pair = design.pair_current * design.slices
        self.vbp = self.vdd - stack_voltage(models, design.pfet, corner, sizes.mp_length, control.stack_p)
        self.vbn = stack_voltage(models, design.nfet, corner, sizes.mn_length, control.stack_n)

    def _gates(self, share):
        """MP and MN gate voltages with a share of the pair current in the control PMOS."""
        p_finger = self.pair * share / self.mcp_fingers
        n_finger = self.pair * (1 - share) / self.mcn_fingers
        # start from saturation at half a volt across both devices
        v_gp = self.vbp + self.mcp.gate(p_finger, 0.5, min(max(self.vdd - self.vbp - 0.3, 0.0), 1.2))
        v_gn = self.vbn - self.mcn.gate(n_finger, 0.5, min(max(self.vbn - 0.3, 0.0), 1.2))
        least = self.mcp.vds[0]
        for _ in range(ITERATIONS):
            # iterates may cross below the VDS grid before they settle; the answer may not
            vds = max(v_gp - v_gn, least)
            following_p = self.vbp + self.mcp.gate(p_finger, vds, self.vdd - v_gp)
            following_n = self.vbn - self.mcn.gate(n_finger, vds, v_gn)
            # damped, because VGS climbs steeply with falling VDS in triode
            step = max(abs(following_p - v_gp), abs(following_n - v_gn))
            v_gp += 0.8 * (following_p - v_gp)
            v_gn += 0.8 * (following_n - v_gn)
            if step < TOLERANCE:
                if v_gp - v_gn < least - tables.EDGE:
                    raise FinchError(f"control pair at {self.corner.name}: VDS below the table")
                return v_gp, v_gn
        raise FinchError(f"control pair at {self.corner.name} did not settle in {ITERATIONS} steps")

    def solve(self, v_we, load):
        """Gate voltages and currents with the WE node at v_we and a load current drawn out of WE."""
        sizes = self.sizes
        mp = self.models.curve(self.design.pfet, self.corner, sizes.mp_length, self.vdd - v_we)
        mn = self.models.curve(self.design.nfet, self.corner, sizes.mn_length, v_we)

        def share(logit):
            return 1 / (1 + math.exp(-logit))

        def surplus(logit):
            v_gp, v_gn = self._gates(share(logit))
            return sizes.mp_total * mp.current(self.vdd - v_gp, 0.0) - sizes.mn_total * mn.current(v_gn, 0.0) - load

        # the control PMOS share on a logit scale resolves both nearly-off ends
        grid = np.linspace(-16, 16, 17)
        values = _scan(surplus, grid)
        crossing = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
        if crossing.size == 0:
            # the answer may sit between the last valid share and the end of the tables
            grid, values = self._edges(surplus, grid, values)
            crossing = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
        valid = values[np.isfinite(values)]
        if crossing.size == 0 and valid.size and np.all(valid < 0):
            return self._cut_off(mp, mn, v_we, load, "p")
        if crossing.size == 0 and valid.size and np.all(valid > 0):
            return self._cut_off(mp, mn, v_we, load, "n")
        if crossing.size == 0:
            raise FinchError(f"no output stage operating point at {self.corner.name} with WE at {v_we:.3g} V "
                             f"and {load * 1e6:.3g} uA out of WE")
        k = crossing[0]
        logit = brentq(surplus, grid[k], grid[k + 1], xtol=1e-10)
        v_gp, v_gn = self._gates(share(logit))
        i_mcp = self.pair * share(logit)
        return Point(self.corner.name, self.vdd, v_we, load, v_gp, v_gn,
                     sizes.mp_total * mp.current(self.vdd - v_gp, 0.0), sizes.mn_total * mn.current(v_gn, 0.0),
                     i_mcp, self.pair - i_mcp)

    @staticmethod
    def _edges(surplus, grid, values):
        """Add the shares where the tables end, found by bisection, to the scan."""
        finite = np.isfinite(values)
        if not finite.any():
            return grid, values
        extra = []
        first, last = np.flatnonzero(finite)[[0, -1]]
        for inside, outside in ((first, first - 1), (last, last + 1)):
            if 0 <= outside < grid.size:
                good, bad = grid[inside], grid[outside]
                for _ in range(10):
                    middle = (good + bad) / 2
                    try:
                        surplus(middle)
                        good = middle
                    except FinchError:
                        bad = middle
                extra.append((good, surplus(good)))
        if not extra:
            return grid, values
        points = sorted([*zip(grid[finite], values[finite]), *extra])
        return np.array([p[0] for p in points]), np.array([p[1] for p in points])

    def _cut_off(self, mp, mn, v_we, load, polarity):
        """A control device driven below VGS = 0, where the tables end: the other one carries the whole pair current.

        Its leakage at VGS = 0 is at most a few percent of the pair current, and leaving it out gives the least
        idle-device current, never more.
        """
        sizes = self.sizes
        if polarity == "p":
            def step(v_gn):
                i_mn = sizes.mn_total * mn.current(v_gn, 0.0)
                v_gp = self.vdd - mp.gate((load + i_mn) / sizes.mp_total, 0.0)
                if v_gp - v_gn < self.mcn.vds[0] - tables.EDGE:
                    raise FinchError(f"MP cannot source {load * 1e6:.3g} uA above the MN gate at {self.corner.name}")
                return self.vbn - self.mcn.gate(self.pair / self.mcn_fingers, v_gp - v_gn, v_gn)
            v_gn = _fixed_point(step, self.vbn - 0.3, f"MCN at {self.corner.name}")
            i_mn = sizes.mn_total * mn.current(v_gn, 0.0)
            v_gp = self.vdd - mp.gate((load + i_mn) / sizes.mp_total, 0.0)
            if v_gp - self.vbp > self.mcp.vgs[0]:
                raise FinchError(f"no output stage operating point at {self.corner.name}: MCP is not cut off")
            return Point(self.corner.name, self.vdd, v_we, load, v_gp, v_gn, load + i_mn, i_mn, 0.0, self.pair)

        def step(v_gp):
            i_mp = sizes.mp_total * mp.current(self.vdd - v_gp, 0.0)
            v_gn = mn.gate((i_mp - load) / sizes.mn_total, 0.0)
            if v_gp - v_gn < self.mcp.vds[0] - tables.EDGE:
                raise FinchError(f"MN cannot sink {-load * 1e6:.3g} uA below the MP gate at {self.corner.name}")
            return self.vbp + self.mcp.gate(self.pair / self.mcp_fingers, v_gp - v_gn, self.vdd - v_gp)
        v_gp = _fixed_point(step, self.vbp + 0.3, f"MCP at {self.corner.name}")
        i_mp = sizes.mp_total * mp.current(self.vdd - v_gp, 0.0)
        v_gn = mn.gate((i_mp - load) / sizes.mn_total, 0.0)
        if self.vbn - v_gn > self.mcn.vgs[0]:
            raise FinchError(f"no output stage operating point at {self.corner.name}: MCN is not cut off")
        return Point(self.corner.name, self.vdd, v_we, load, v_gp, v_gn, i_mp, i_mp - load, self.pair, 0.0)


def stack_voltage(models, device, corner, length, current):
    """Voltage across a diode stack: one output-type diode under one control-type diode on its source."""
    design = models.design
    fingers = design.stack_fingers
    lower = models.curve(device, corner, length)
    upper = models.curve(device, corner, design.control_length)
    first = lower.gate(current / fingers, 0.0)
    second = upper.gate(current / fingers, first)
    return first + second


def stack_current(models, device, corner, length, voltage):
    """Bias current that gives a diode stack a given voltage."""
    def error(log_current):
        return stack_voltage(models, device, corner, length, math.exp(log_current)) - voltage

    grid = np.linspace(math.log(1e-13), math.log(1e-3), 81)
    values = _scan(error, grid)
    crossing = np.flatnonzero((values[:-1] <= 0) & (values[1:] > 0))
    if crossing.size == 0:
        raise FinchError(f"{device.name} diode stack: no bias current gives {voltage:.3g} V at {corner.name}")
    k = crossing[0]
    return math.exp(brentq(error, grid[k], grid[k + 1], xtol=1e-12))
