"""First-stage slice: native and low-threshold input pairs, tail switch, series switches, folded cascode."""

import dataclasses
import math

import numpy as np

from finch import FinchError
from finch.sizing import solver
from finch.tables import crossing

STATES = ("rest", "source", "sink")
# a device that carries less than this share of its branch current is idle, and has no saturation margin
IDLE_SHARE = 0.01
# the series switches are open where the native pair carries less than this share of the tail
OPEN_SHARE = 0.01


@dataclasses.dataclass(frozen=True)
class Choice:
    native_length: float
    native_fingers: int
    upper_length: float
    upper_fingers: int
    switch_length: float

    def label(self, design):
        native, nfet = design.native, design.nfet
        return (f"native pair {self.native_fingers} x {native.finger_width:g}/{self.native_length:g}, upper pair "
                f"{self.upper_fingers} x {nfet.finger_width:g}/{self.upper_length:g}, tail switch gate from two "
                f"{nfet.finger_width:g}/{self.switch_length:g} diodes")


class Rows:
    """Slice choices laid out one per row, with length indices, for evaluation side by side."""

    def __init__(self, models, choices, repeat=1):
        design = models.design
        native, nfet = models.bank(design.native), models.bank(design.nfet)
        self.native_length = np.repeat([native.length_index(each.native_length) for each in choices], repeat)
        self.native_fingers = np.repeat([each.native_fingers for each in choices], repeat)
        self.upper_length = np.repeat([nfet.length_index(each.upper_length) for each in choices], repeat)
        self.upper_fingers = np.repeat([each.upper_fingers for each in choices], repeat)
        self.switch_length = np.repeat([nfet.length_index(each.switch_length) for each in choices], repeat)


def rising_root(function, low, high, steps=32):
    """Where rising functions cross zero, one per element; the bracket ends where none does."""
    low, high = solver.bisect(function, low, high, steps)
    return (low + high) / 2


def folding_share(cascode, other):
    """Share of a signal current into a folding node that leaves through the PMOS cascode's source.

    cascode is the source admittance of the cascode (gm + gmb + gds, drain held), other the sum of every other
    conductance on the node.
    """
    cascode, other = np.asarray(cascode, dtype=float), np.asarray(other, dtype=float)
    if np.any(cascode <= 0) or np.any(other < 0):
        raise FinchError("folding node: the cascode admittance must be positive and the other conductances "
                         "not negative")
    return cascode / (cascode + other)


def switch_limit(we, margin, share, floor):
    """WE potential where the native pair's margin falls to floor, per row, with its share of the tail there.

    Each row runs up the window. Between the two points around the first fall below floor both are taken as
    linear. Returns the potentials, the shares and where each crossing lies: "inside" the row, "above" it (the
    margin never falls below floor) or "below" it (the first point is already under floor), with NaN for the
    last two.
    """
    we, margin, share = (np.atleast_2d(np.asarray(each, dtype=float)) for each in (we, margin, share))
    if not we.shape == margin.shape == share.shape or we.shape[1] < 2:
        raise FinchError(f"switch limit: WE {we.shape}, margin {margin.shape} and share {share.shape} must be rows "
                         "of two or more points each")
    if not (np.all(np.isfinite(we)) and np.all(np.isfinite(margin)) and np.all(np.isfinite(share))):
        raise FinchError("switch limit: a WE potential, margin or share is missing")
    if np.any(np.diff(we, axis=1) <= 0):
        raise FinchError("switch limit: the WE potentials of a row must rise")
    below = margin < floor
    first = np.argmax(below, axis=1)
    status = np.where(~below.any(axis=1), "above", np.where(first == 0, "below", "inside"))
    rows = np.arange(we.shape[0])
    k = np.maximum(first, 1)
    high, low = margin[rows, k - 1], margin[rows, k]
    fraction = (high - floor) / np.where(high > low, high - low, 1.0)
    potential = we[rows, k - 1] + fraction * (we[rows, k] - we[rows, k - 1])
    at = share[rows, k - 1] + fraction * (share[rows, k] - share[rows, k - 1])
    inside = status == "inside"
    return np.where(inside, potential, np.nan), np.where(inside, at, np.nan), status


def counted_up_to(we, limit, status):
    """The highest WE potential of each row at which the native pair counts.

    That is its limit, or the row's first point where the limit lies below the window, and no bound where it
    lies above.
    """
    return np.where(status == "inside", limit, np.where(status == "below", np.asarray(we)[:, 0], np.inf))


def least_margins(margins, corner, we, state, names):
    """The least margin of each device and where it lies, as (margin, corner, WE, state).

    corner and state are indices into names and STATES, one per condition. The first of equal margins is
    taken, and a device that is idle everywhere is left out.
    """
    least = {}
    for device, values in margins.items():
        if np.all(np.isnan(values)):
            continue
        index = int(np.nanargmin(values))
        least[device] = (float(values[index]), names[corner[index]], float(we[index]), STATES[state[index]])
    return least


class Device:
    """One device type of the slice at one length, read from its bank at many operating points."""

    def __init__(self, bank, length, fingers, index=None):
        self.bank = bank
        self.length = bank.length_index(length) if index is None else index
        self.fingers = fingers

    def current(self, corner, vgs, vds, vsb):
        """Drain current of all fingers; nothing below the table's VGS floor or VDS at or below zero."""
        value, _ = self.bank.current(corner, self.length, vgs, np.maximum(vds, self.bank.vds[0]), vsb)
        value = value * self.fingers * np.minimum(np.maximum(vds, 0.0) / self.bank.vds[0], 1.0)
        return np.where(vgs >= self.bank.vgs[0], value, 0.0)

    def gate(self, corner, current, vds, vsb):
        return self.bank.gate(corner, self.length, current / self.fingers, vds, vsb)

    def quantity(self, name, corner, vgs, vds, vsb):
        value, _ = self.bank.quantity(name, corner, self.length, np.maximum(vgs, self.bank.vgs[0]),
                                      np.maximum(vds, self.bank.vds[0]), vsb)
        return value * (self.fingers if name in ("GM", "GDS", "GMB", "ID") else 1)

    def falling(self, name, corner, vgs, vds, vsb):
        """A quantity that falls steeply with VDS, read between its two VDS grid points on a log scale.

        A linear read overstates the gds of a device near the edge of triode by up to half, because it falls
        almost exponentially over the first grid steps.
        """
        axis = self.bank.vds
        vds = np.clip(vds, axis[0], axis[-1])
        index = np.clip(np.searchsorted(axis, vds, side="right") - 1, 0, axis.size - 2)
        weight = (vds - axis[index]) / (axis[index + 1] - axis[index])
        below = self.quantity(name, corner, vgs, axis[index], vsb)
        above = self.quantity(name, corner, vgs, axis[index + 1], vsb)
        if np.any(below <= 0) or np.any(above <= 0):
            raise FinchError(f"{self.bank.device.name}: {name} must be positive for a log-scale read")
        return below * (above / below) ** weight

    def leakage(self, corner, vgs, vds, vsb):
        """Current below the table's VGS floor, from the subthreshold slope of its first two grid steps."""
        floor = self.bank.vgs[0]
        step = self.bank.vgs[2] - floor
        at_floor, _ = self.bank.current(corner, self.length, floor, np.maximum(vds, self.bank.vds[0]), vsb)
        above, _ = self.bank.current(corner, self.length, floor + step, np.maximum(vds, self.bank.vds[0]), vsb)
        slope = np.log(above / at_floor) / step
        return self.fingers * at_floor * np.exp(slope * np.minimum(vgs - floor, 0.0)), self.fingers * at_floor


class Slice:
    """One slice at every corner, WE potential and output drive state, with the output gates given."""

    def __init__(self, models, corners):
        self.models = models
        self.design = models.design
        self.corners = corners
        design = self.design
        s = design.slice
        self.p = models.bank(design.pfet)
        self.n = models.bank(design.nfet)
        self.nat = models.bank(design.native)
        self.tail = Device(self.n, s["tail_length"], s["tail_fingers"])
        self.fold = Device(self.p, s["fold_length"], s["fold_fingers"])
        self.fold_reference = Device(self.p, s["fold_length"], s["fold_reference_fingers"])
        self.tail_reference = Device(self.n, s["tail_length"], s["tail_reference_fingers"])
        self.pcas = Device(self.p, s["pcascode_length"], s["pcascode_fingers"])
        self.ncas = Device(self.n, s["ncascode_length"], s["ncascode_fingers"])
        self.mirror = Device(self.n, s["mirror_length"], s["mirror_fingers"])
        self.series = Device(self.p, s["series_length"], s["series_fingers"])
        self.pcas_bias = Device(self.p, s["pcascode_bias_length"], s["pcascode_bias_fingers"])
        self.ncas_bias = Device(self.n, s["ncascode_bias_length"], s["ncascode_bias_fingers"])
        self.tail_current = s["tail"]
        self.branch = design.pair_current
        self.fold_current = self.branch + self.tail_current / 2
        self.reference_current = s["reference"]
        self.switch_bias = s["switch_bias"]

    # bias voltages from the bias block's diodes, at each corner index

    def biases(self, corner, rows):
        """VBFP, VBT, VBCP, VBCN and VSW: the gate lines that the bias block gives every slice."""
        vdd = self.vdd(corner)
        reference = self.reference_current
        vbfp = vdd - self.fold_reference.gate(corner, reference, None, 0.0)
        vbt = self.tail_reference.gate(corner, reference, None, 0.0)
        vbcp = vdd - self.pcas_bias.gate(corner, self.design.slice["pcascode_bias"], None, 0.0)
        vbcn = self.ncas_bias.gate(corner, self.design.slice["ncascode_bias"], None, 0.0)
        diode = Device(self.n, None, 1, rows.switch_length)
        lower = diode.gate(corner, self.switch_bias, None, 0.0)
        upper = diode.gate(corner, self.switch_bias, None, np.nan_to_num(lower))
        return {"vbfp": vbfp, "vbt": vbt, "vbcp": vbcp, "vbcn": vbcn, "vsw": lower + upper}

    def vdd(self, corner):
        return np.array([each.vdd for each in self.models.corners])[corner]

    # the folded cascode

    def folded(self, corner, bias, gp, gn):
        """Node voltages of the folded cascode with the output gates at GP and GN and the diode side at D."""
        vdd = self.vdd(corner)
        branch = self.branch

        def fold_node(drain):
            # the PMOS cascode carries the branch current with its gate at VBCP and its drain at the given node
            return rising_root(lambda node: self.pcas.current(corner, node - bias["vbcp"], node - drain, vdd - node)
                               - branch, bias["vbcp"], vdd)

        def cascode_source(drain):
            # the NMOS cascode's source, found as its negative so that the current rises along the search
            return -rising_root(lambda lowered: self.ncas.current(corner, bias["vbcn"] + lowered, drain + lowered,
                                                                  -lowered) - branch,
                                -bias["vbcn"], np.zeros_like(drain))

        source_d = cascode_source(np.full_like(gp, 0.4))
        for _ in range(2):
            d = self.mirror.gate(corner, branch, np.maximum(source_d, self.n.vds[0]), 0.0)
            source_d = cascode_source(np.nan_to_num(d, nan=0.4))
        return {"f_out": fold_node(gp), "f_diode": fold_node(np.nan_to_num(d)), "s_out": cascode_source(gn),
                "s_diode": source_d, "d": d}

    # the input pairs

    def inputs(self, corner, rows, bias, we, fold, tail=None):
        """Tail node T, native source SN, and the currents of the upper pair, the tail switch and the native pair.

        The unknown is T. The upper pair carries what its gate voltage gives, the tail switch and the native
        pair carry the rest of the tail, the native pair then sets SN, and the tail switch must pass that rest
        from SN to T at its gate voltage; that residual falls as T rises. The native pair is inverted on a
        column read at the previous pass's VDS and VSB, and a second pass corrects it.
        """
        native = Device(self.nat, None, 2 * rows.native_fingers, rows.native_length)
        upper = Device(self.n, None, 2 * rows.upper_fingers, rows.upper_length)
        switch = Device(self.n, None, 2 * rows.upper_fingers, rows.upper_length)
        tail = self.tail_current if tail is None else tail
        we = np.asarray(we, dtype=float)
        sn = np.minimum(we + 0.3, fold - 0.2)
        top = np.maximum(bias["vsw"], we)
        # the drop of a closed series switch with the whole tail in the native pair, a bound for any share
        drain = fold - self.series_drop(corner, fold, np.full_like(we, tail / 2))
        for _ in range(3):
            column, _ = native.bank.column(corner, native.length, np.maximum(drain - sn, native.bank.vds[0]),
                                           np.clip(sn, 0.0, native.bank.vsb[-1]))

            def native_source(current):
                target = np.clip(np.log(np.maximum(current, 1e-30) / native.fingers), column[:, 0], column[:, -1])
                return we - crossing(native.bank.vgs, column, target, True)

            def residual(node):
                remainder = tail - upper.current(corner, we - node, fold - node, node)
                return remainder - switch.current(corner, bias["vsw"] - node,
                                                  native_source(np.maximum(remainder, 0.0)) - node, node)

            t = rising_root(residual, np.zeros_like(we), top, steps=30)
            rest = np.maximum(tail - upper.current(corner, we - t, fold - t, t), 0.0)
            sn = native_source(rest)
        i_native = native.current(corner, we - sn, drain - sn, sn)
        i_upper = upper.current(corner, we - t, fold - t, t)
        return {"t": t, "sn": sn, "nd": drain, "i_upper": i_upper, "i_switch": rest, "i_native": i_native,
                "native": native, "upper": upper, "switch": switch}

    def series_drop(self, corner, fold, current):
        """Source-drain voltage of a closed series switch (gate at VSS).

        Below the table's first VDS the switch is a resistor, as Device.current reads it there. The drop at the
        native pair's few hundred nanoamperes is well under a millivolt, and taking the first VDS instead would
        put the native drains 50 mV low.
        """
        vdd = self.vdd(corner)
        floor = self.p.vds[0]
        at_floor = self.series.current(corner, fold, np.full_like(fold, floor), vdd - fold)
        return np.where(current <= at_floor, floor * current / at_floor, rising_root(
            lambda drop: self.series.current(corner, fold, drop, vdd - fold) - current, np.full_like(fold, floor),
            np.full_like(fold, 0.6)))

    # figures of one choice

    def folded_margins(self, corner, bias, fold, gates):
        """VDS above VDSAT of the folded cascode and the control pair, NaN where a control device idles."""
        vdd = self.vdd(corner)
        rows = {}

        def margin(name, device, vgs, vds, vsb, active=True):
            vdsat = device.quantity("VDSAT", corner, vgs, vds, vsb)
            rows[name] = np.where(active, vds - vdsat, np.nan)

        margin("folding source, output side", self.fold, vdd - bias["vbfp"], vdd - fold["f_out"], 0.0)
        margin("folding source, mirror side", self.fold, vdd - bias["vbfp"], vdd - fold["f_diode"], 0.0)
        margin("PMOS cascode, output side", self.pcas, fold["f_out"] - bias["vbcp"], fold["f_out"] - gates["gp"],
               vdd - fold["f_out"])
        margin("PMOS cascode, mirror side", self.pcas, fold["f_diode"] - bias["vbcp"], fold["f_diode"] - fold["d"],
               vdd - fold["f_diode"])
        margin("NMOS cascode, output side", self.ncas, bias["vbcn"] - fold["s_out"], gates["gn"] - fold["s_out"],
               fold["s_out"])
        margin("NMOS cascode, mirror side", self.ncas, bias["vbcn"] - fold["s_diode"], fold["d"] - fold["s_diode"],
               fold["s_diode"])
        margin("NMOS mirror, output side", self.mirror, fold["d"], fold["s_out"], 0.0)
        margin("NMOS mirror, diode side", self.mirror, fold["d"], fold["s_diode"], 0.0)
        control = Device(self.p, self.design.control_length, self.design.mcp_fingers)
        margin("control PMOS", control, gates["gp"] - gates["vbp"], gates["gp"] - gates["gn"], vdd - gates["gp"],
               gates["i_mcp"] >= IDLE_SHARE * self.branch)
        control = Device(self.n, self.design.control_length, self.design.mcn_fingers)
        margin("control NMOS", control, gates["vbn"] - gates["gn"], gates["gp"] - gates["gn"], gates["gn"],
               gates["i_mcn"] >= IDLE_SHARE * self.branch)
        return rows

    def native_margin(self, corner, inputs, we, drain, fold):
        """VDS above VDSAT of the native pair with its series switches closed, whatever its share of the tail.

        inputs were solved with the folding node at fold, and the pair's drains sit the switch drop below drain.
        """
        sn = inputs["sn"]
        native_drain = inputs["nd"] - (fold - drain)
        return native_drain - sn - inputs["native"].quantity("VDSAT", corner, we - sn, native_drain - sn, sn)

    def input_margins(self, corner, bias, inputs, we, drain, fold, limit=np.inf, tail=None):
        """VDS above VDSAT of the tail source and both pairs, NaN where idle.

        drain is the lower of the two folding nodes, where one device of each pair ends, and inputs were solved
        with the folding node at fold. Above limit the series switches are open and the native pair idles. The
        tail switch and the series switches conduct in triode when closed, so they have no margin.
        """
        tail = self.tail_current if tail is None else tail
        t, sn = inputs["t"], inputs["sn"]
        closed = we <= limit
        rows = {}

        def margin(name, device, vgs, vds, vsb, active=True):
            vdsat = device.quantity("VDSAT", corner, vgs, vds, vsb)
            rows[name] = np.where(active, vds - vdsat, np.nan)

        margin("tail source", self.tail, bias["vbt"], t, 0.0)
        margin("upper input pair", inputs["upper"], we - t, drain - t, t, inputs["i_upper"] >= IDLE_SHARE * tail)
        rows["native input pair"] = np.where(closed & (inputs["i_native"] >= IDLE_SHARE * tail),
                                             self.native_margin(corner, inputs, we, drain, fold), np.nan)
        return rows

    def margins(self, corner, bias, fold, inputs, we, gates, limit=np.inf, tail=None):
        """VDS above VDSAT of every device, each as an array over the conditions, NaN where idle."""
        rows = self.folded_margins(corner, bias, fold, gates)
        drain = np.minimum(fold["f_out"], fold["f_diode"])
        rows.update(self.input_margins(corner, bias, inputs, we, drain, fold["f_out"], limit, tail))
        return rows

    def transconductance(self, corner, rows, bias, we, fold, gp, tail=None):
        """Transconductance of one slice at rest, both pairs together, as the current into GP and GN held.

        Each folding node divides the pairs' signal current between the PMOS cascode's source and the node's
        other conductances, the folding source and the pair devices. gp is the cascode's drain.
        """
        inputs = self.inputs(corner, rows, bias, we, fold, tail)
        tail = self.tail_current if tail is None else tail
        vdd = self.vdd(corner)
        t, sn = inputs["t"], inputs["sn"]

        # gm and gds per ID at the operating point times the current, so that a pair pressed into triode or cut
        # off adds little
        def small(device, current, vgs, vds, vsb):
            scale = current / device.quantity("ID", corner, vgs, vds, vsb)
            return (device.quantity("GM", corner, vgs, vds, vsb) * scale,
                    device.quantity("GDS", corner, vgs, vds, vsb) * scale)

        upper_gm, upper_gds = small(inputs["upper"], inputs["i_upper"], we - t, fold - t, t)
        native_gm, native_gds = small(inputs["native"], inputs["i_native"], we - sn, inputs["nd"] - sn, sn)
        # open series switches cut the native drains from the node
        native_gds = np.where(inputs["i_switch"] >= OPEN_SHARE * tail, native_gds, 0.0)

        # folding node
        cascode = sum(self.pcas.quantity(name, corner, fold - bias["vbcp"], fold - gp, vdd - fold)
                      for name in ("GM", "GMB", "GDS"))
        source = self.fold.falling("GDS", corner, vdd - bias["vbfp"], vdd - fold, 0.0)

        # a pair's transconductance is that of one of its two devices, and so is its load on a folding node
        share = folding_share(cascode, source + (upper_gds + native_gds) / 2)
        return share * (upper_gm + native_gm) / 2, inputs

    def handover(self, grid, switch):
        """WE potential where the tail switch and the upper pair share the tail current equally, per row.

        The tail switch current falls along each row of the WE grid, and the crossing is interpolated.
        """
        half = self.tail_current / 2
        rows = np.arange(grid.shape[0])
        below = switch < half
        k = np.clip(np.argmax(below, axis=1), 1, grid.shape[1] - 1)
        high, low = switch[rows, k - 1], switch[rows, k]
        fraction = (high - half) / np.where(high > low, high - low, 1.0)
        value = grid[rows, k - 1] + fraction * (grid[rows, k] - grid[rows, k - 1])
        return np.where(below.any(axis=1) & ~below[:, 0], value, np.nan)

    def leakage(self, corner, rows, bias, we, fold):
        """Current into a folding node through an open series switch with the native pair cut, per side.

        The path runs through the open switch (gate at VDD), the native device and the idle tail switch, so it
        carries at most what the lesser of the two off devices passes. Returns the estimate from the subthreshold
        slope below the tables, and the bound read at VGS = 0.
        """
        vdd = self.vdd(corner)
        inputs = self.inputs(corner, rows, bias, we, fold)
        t = inputs["t"]
        series, series_floor = self.series.leakage(corner, fold - vdd, fold - t, vdd - fold)
        switch, switch_floor = inputs["switch"].leakage(corner, bias["vsw"] - t, fold - t, t)
        return np.minimum(series, switch / 2), np.minimum(series_floor, switch_floor / 2)

    def mirrored(self, corner, reference, diode, output, vds):
        """A mirror output's current: the reference current scaled by fingers and by its own VDS."""
        vgs = diode.gate(corner, reference, None, 0.0)
        at_diode = diode.current(corner, vgs, vgs, 0.0)
        return reference * output.current(corner, vgs, vds, 0.0) / at_diode


@dataclasses.dataclass
class Result:
    choice: Choice
    margins: dict
    least: dict
    gm: dict
    ratio: dict
    handover: dict
    leakage: tuple
    supply: dict
    currents: dict
    failures: list
    folded_failures: list
    # per corner, the native pair's switch limit as (WE, share of the tail, where the crossing lies)
    limit: dict = dataclasses.field(default_factory=dict)
    # per device and corner, the least margin as (margin, WE, state), once the whole window is checked
    by_corner: dict = dataclasses.field(default_factory=dict)

    @property
    def feasible(self):
        return not self.failures


class Sizer:
    """Every slice choice of the designs file against the saturation margins, the gm spread and the leakage.

    Every choice is screened at rest over the window grid, with the pairs' drains at the least folding node of
    any drive state, because a drive state reaches the input side only through that node. The chosen slice is
    then checked in every drive state by window().
    """

    def __init__(self, models, corners, gates):
        self.models = models
        self.design = models.design
        self.corners = corners
        self.names = [each.name for each in corners]
        self.slice = Slice(models, corners)
        self.shape = (len(corners), 3, len(STATES))
        self.corner = np.broadcast_to(np.arange(len(corners))[:, None, None], self.shape).ravel()
        we = [(0.25, corner.vdd / 2, corner.vdd - 0.25) for corner in corners]
        self.we = np.broadcast_to(np.array(we)[:, :, None], self.shape).ravel()
        self.gates = {name: np.asarray(value, dtype=float).ravel() for name, value in gates.items()}
        # the folded cascode does not depend on the input choice
        self.bias = self.slice.biases(self.corner, Rows(models, self.candidates()[:1], self.corner.size))
        self.fold = self.slice.folded(self.corner, self.bias, self.gates["gp"], self.gates["gn"])
        self.rest = np.ravel_multi_index((np.arange(len(corners)), np.ones(len(corners), dtype=int),
                                          np.zeros(len(corners), dtype=int)), self.shape)
        self.drain = np.minimum(self.fold["f_out"], self.fold["f_diode"]).reshape(self.shape).min(axis=(1, 2))

    def candidates(self):
        s = self.design.slice
        return [Choice(native_length, native_fingers, upper_length, upper_fingers, switch_length)
                for native_length in s["native_lengths"] for native_fingers in s["native_fingers"]
                for upper_length in s["upper_lengths"] for upper_fingers in s["upper_fingers"]
                for switch_length in s["switch_lengths"]]

    def grid(self):
        """The WE points of the gm sweep, one row per corner."""
        points = self.design.slice["window_points"]
        return np.array([np.linspace(0.25, each.vdd - 0.25, points) for each in self.corners])

    def evaluate(self, choices):
        design = self.design
        s = design.slice
        part = self.slice
        count = len(choices)
        corners = len(self.corners)

        # transconductance over the window at rest
        points = s["window_points"]
        grid = self.grid()
        sweep_rows = Rows(self.models, choices, corners * points)
        sweep_corner = np.tile(np.repeat(np.arange(corners), points), count)
        rest_index = np.tile(np.repeat(self.rest, points), count)
        sweep_bias = {name: value[rest_index] for name, value in self.bias.items()}
        sweep_bias["vsw"] = part.biases(sweep_corner, sweep_rows)["vsw"]
        sweep_fold = self.fold["f_out"][rest_index]
        sweep_we = np.tile(grid.ravel(), count)
        gm, sweep = part.transconductance(sweep_corner, sweep_rows, sweep_bias, sweep_we, sweep_fold,
                                          self.gates["gp"][rest_index])
        gm = gm.reshape(count, corners, points)
        switch = sweep["i_switch"].reshape(count * corners, points)
        handover = part.handover(np.tile(grid, (count, 1)), switch)
        handover_rows = Rows(self.models, choices, corners)
        handover_corner = np.tile(np.arange(corners), count)
        handover_bias = {name: np.tile(value[self.rest], count) for name, value in self.bias.items()}
        handover_bias["vsw"] = part.biases(handover_corner, handover_rows)["vsw"]
        handover_we = np.nan_to_num(handover, nan=0.75)
        handover_fold = np.tile(self.fold["f_out"][self.rest], count)
        gm_handover, at_handover = part.transconductance(handover_corner, handover_rows, handover_bias, handover_we,
                                                         handover_fold, np.tile(self.gates["gp"][self.rest], count))
        handover = handover.reshape(count, corners)
        gm_handover = gm_handover.reshape(count, corners)

        # saturation of the input side over the window and at the handover, the native pair up to its limit
        native = part.native_margin(sweep_corner, sweep, sweep_we, self.drain[sweep_corner], sweep_fold)
        windows = np.tile(grid, (count, 1))
        limit, share, status = switch_limit(windows, native.reshape(count * corners, points),
                                            sweep["i_native"].reshape(count * corners, points) / part.tail_current,
                                            s["margin"])
        counted = counted_up_to(windows, limit, status)
        screen = part.input_margins(sweep_corner, sweep_bias, sweep, sweep_we, self.drain[sweep_corner], sweep_fold,
                                    np.repeat(counted, points))
        screen_handover = part.input_margins(handover_corner, handover_bias, at_handover, handover_we,
                                             self.drain[handover_corner], handover_fold, counted)
        condition_corner = np.repeat(np.arange(corners), points + 1)
        condition_state = np.zeros(condition_corner.size, dtype=int)
        limit, share, status = (each.reshape(count, corners) for each in (limit, share, status))

        # the cut native pair at the idle corner and the top of the window
        k = self.names.index(design.idle_corner)
        leak_rows = Rows(self.models, choices, 1)
        leak_corner = np.full(count, k)
        leak_bias = {name: np.full(count, value[self.rest][k]) for name, value in self.bias.items()}
        leak_bias["vsw"] = part.biases(leak_corner, leak_rows)["vsw"]
        estimate, bound = part.leakage(leak_corner, leak_rows, leak_bias, np.full(count, self.corners[k].vdd - 0.25),
                                       np.full(count, self.fold["f_out"][self.rest][k]))

        # mirrored currents and supply at rest with WE at VDD/2
        every = np.arange(corners)
        vdd = part.vdd(every)
        fold_current = part.mirrored(every, part.reference_current, part.fold_reference, part.fold,
                                     vdd - self.fold["f_out"][self.rest])

        results = []
        for row, choice in enumerate(choices):
            own = {name: np.column_stack([values.reshape(count, corners, points)[row],
                                          screen_handover[name].reshape(count, corners)[row]]).ravel()
                   for name, values in screen.items()}
            we = np.column_stack([grid, handover_we.reshape(count, corners)[row]]).ravel()
            tail_current = part.mirrored(every, part.reference_current, part.tail_reference, part.tail,
                                         sweep["t"].reshape(count, corners, points)[row, :, points // 2])
            result = self._result(choice, own, (condition_corner, we, condition_state), gm[row], grid,
                                  gm_handover[row], handover[row], (float(estimate[row]), float(bound[row])),
                                  fold_current, tail_current)
            result.limit = {name: (float(limit[row, k]), float(share[row, k]), str(status[row, k]))
                            for k, name in enumerate(self.names)}
            results.append(result)
        return results

    def _missed(self, least):
        """Margin failures of the input side, and those of the folded cascode and control pair."""
        failures, folded = [], []
        for name, (value, corner, we, state) in least.items():
            if value < self.design.slice["margin"]:
                text = f"{name}: {value * 1e3:.0f} mV above VDSAT at {corner}, WE {we:.3f} V, {state}"
                (failures if name in INPUT_DEVICES else folded).append(text)
        for name in ("upper input pair", "native input pair"):
            if name not in least:
                failures.append(f"{name}: never active")
        return failures, folded

    def _result(self, choice, margins, conditions, gm, grid, gm_handover, handover, leakage, fold_current,
                tail_current):
        s = self.design.slice
        part = self.slice
        least = least_margins(margins, *conditions, self.names)
        failures, folded = self._missed(least)
        named, ratio = {}, {}
        middle = grid.shape[1] // 2
        for k, each in enumerate(self.corners):
            values = np.append(gm[k], gm_handover[k])
            ratio[each.name] = float(values.max() / values.min()) if values.min() > 0 else math.inf
            named[each.name] = (float(gm[k, 0]), float(gm[k, middle]), float(gm[k, -1]), float(gm_handover[k]))
        missing = [each.name for k, each in enumerate(self.corners) if np.isnan(handover[k])]
        if missing:
            failures.append("no handover inside the window at " + ", ".join(missing))
        worst, spread = max(ratio.items(), key=lambda item: item[1])
        if spread > s["gm_ratio"]:
            failures.append(f"gm spread over the window: {spread:.2f} at {worst}")
        if leakage[0] > s["leakage_share"] * part.branch:
            failures.append(f"cut native pair leakage at {self.design.idle_corner}: {leakage[0] * 1e9:.2f} nA into "
                            f"a folding node")
        currents = {each.name: {"fold": float(fold_current[k]), "tail": float(tail_current[k]),
                                "branch": float(fold_current[k] - tail_current[k] / 2)}
                    for k, each in enumerate(self.corners)}
        supply = {each.name: 2 * float(fold_current[k]) for k, each in enumerate(self.corners)}
        return Result(choice, margins, least, named, ratio,
                      {each.name: float(handover[k]) for k, each in enumerate(self.corners)},
                      leakage, supply, currents, failures, folded)

    def size(self):
        return self.evaluate(self.candidates())

    # the chosen slice over the whole window

    def _operating(self, choice, we, gates, tail):
        """One choice at WE potentials (a row per corner) in every drive state, flattened over the conditions."""
        part = self.slice
        shape = (*we.shape, len(STATES))
        corner = np.broadcast_to(np.arange(we.shape[0])[:, None, None], shape).ravel()
        point = {"shape": shape, "corner": corner, "we": np.broadcast_to(we[:, :, None], shape).ravel(),
                 "state": np.broadcast_to(np.arange(len(STATES)), shape).ravel(),
                 "gates": {name: np.asarray(value, dtype=float).reshape(shape).ravel()
                           for name, value in gates.items()},
                 "tail": part.tail_current if tail is None else np.asarray(tail, dtype=float)[corner]}
        rows = Rows(self.models, [choice], corner.size)
        point["bias"] = part.biases(corner, rows)
        point["fold"] = part.folded(corner, point["bias"], point["gates"]["gp"], point["gates"]["gn"])
        point["inputs"] = part.inputs(corner, rows, point["bias"], point["we"], point["fold"]["f_out"],
                                      None if tail is None else point["tail"])
        return point

    def _native(self, point):
        """The native pair's margin and tail share in the drive state where its margin is least, per WE point."""
        fold = point["fold"]
        margin = self.slice.native_margin(point["corner"], point["inputs"], point["we"],
                                          np.minimum(fold["f_out"], fold["f_diode"]), fold["f_out"])
        share = point["inputs"]["i_native"] / point["tail"]
        margin, share = margin.reshape(point["shape"]), share.reshape(point["shape"])
        state = np.argmin(margin, axis=2)[..., None]
        return np.take_along_axis(margin, state, 2)[..., 0], np.take_along_axis(share, state, 2)[..., 0]

    def window(self, result, gates_at, tail=None):
        """The chosen slice over the window grid and at its handover, in every drive state.

        gates_at gives the output gates at WE potentials with one row per corner, and tail is the tail current
        per corner, the designed one by default. The native pair's switch limit is found on the grid and its
        bracket is cut into eight twice. Returns the result with the margins, failures and limits of this check
        in place of the screen's.
        """
        s = self.design.slice
        floor = s["margin"]
        grid = self.grid()
        points = grid.shape[1]
        handover = np.array([result.handover[name] for name in self.names])
        we = np.column_stack([grid, np.where(np.isnan(handover), grid[:, points // 2], handover)])
        point = self._operating(result.choice, we, gates_at(we), tail)
        native, share = self._native(point)
        limit, at, status = switch_limit(grid, native[:, :points], share[:, :points], floor)

        # refine inside the bracket around each crossing
        inside = status == "inside"
        k = np.where(inside, np.argmax(native[:, :points] < floor, axis=1), 1)
        rows = np.arange(grid.shape[0])
        ends = [(grid[rows, k - 1], grid[rows, k]), (native[rows, k - 1], native[rows, k]),
                (share[rows, k - 1], share[rows, k])]
        for _ in range(2):
            (low, high), (margin_low, margin_high), (share_low, share_high) = ends
            inner = low[:, None] + (high - low)[:, None] * np.linspace(0, 1, 9)[1:-1]
            margin, part_share = self._native(self._operating(result.choice, inner, gates_at(inner), tail))
            sequence = [np.column_stack([low, inner, high]), np.column_stack([margin_low, margin, margin_high]),
                        np.column_stack([share_low, part_share, share_high])]
            j = np.clip(np.argmax(sequence[1] < floor, axis=1), 1, inner.shape[1] + 1)
            ends = [(each[rows, j - 1], each[rows, j]) for each in sequence]
        fine, fine_share, _ = switch_limit(*(np.column_stack(pair) for pair in ends), floor)
        limit, at = np.where(inside, fine, limit), np.where(inside, fine_share, at)

        # every device with the native pair counted up to its limit
        bound = counted_up_to(grid, limit, status)
        margins = self.slice.margins(point["corner"], point["bias"], point["fold"], point["inputs"], point["we"],
                                     point["gates"], bound[point["corner"]],
                                     None if tail is None else point["tail"])
        conditions = (point["corner"], point["we"], point["state"])
        least = least_margins(margins, *conditions, self.names)
        by_corner = {name: {} for name in margins}
        for k, corner in enumerate(self.names):
            own = point["corner"] == k
            found = least_margins({name: values[own] for name, values in margins.items()},
                                  *(each[own] for each in conditions), self.names)
            for name, (value, _, potential, state) in found.items():
                by_corner[name][corner] = (value, potential, state)
        failures, folded = self._missed(least)
        screened = tuple(f"{name}: " for name in INPUT_DEVICES)
        failures += [text for text in result.failures if not text.startswith(screened)]
        return dataclasses.replace(
            result, margins=margins, least=least, failures=failures, folded_failures=folded, by_corner=by_corner,
            limit={name: (float(limit[k]), float(at[k]), str(status[k])) for k, name in enumerate(self.names)})


# devices whose margin depends on the slice choice; the folded cascode's depend on its bias
INPUT_DEVICES = ("tail source", "upper input pair", "native input pair")


def choose(results):
    """The feasible choice with the least gm spread at its worst corner, then the fewest fingers."""
    feasible = [each for each in results if each.feasible]
    pool = feasible or results
    def key(each):
        fingers = 2 * each.choice.native_fingers + 4 * each.choice.upper_fingers
        return (len(each.failures), round(max(each.ratio.values()), 3), fingers)
    return min(pool, key=key), bool(feasible)
