"""First-stage slice: native and low-threshold input pairs, tail switch, series switches, folded cascode."""

import dataclasses
import math

import numpy as np

from finch.sizing import solver
from finch.tables import crossing

STATES = ("rest", "source", "sink")
# a device that carries less than this share of its full current is idle, and has no saturation margin
IDLE_SHARE = 0.05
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
        return value * (self.fingers if name in ("GM", "GDS", "ID") else 1)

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

    def margins(self, corner, bias, fold, inputs, we, gates):
        """VDS above VDSAT of every active device, each as an array over the conditions, NaN where idle."""
        vdd = self.vdd(corner)
        tail = self.tail_current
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
        margin("tail source", self.tail, bias["vbt"], inputs["t"], 0.0)
        t, sn = inputs["t"], inputs["sn"]
        margin("upper input pair", inputs["upper"], we - t, fold["f_out"] - t, t,
               inputs["i_upper"] >= IDLE_SHARE * tail)
        margin("native input pair", inputs["native"], we - sn, inputs["nd"] - sn, sn,
               inputs["i_native"] >= IDLE_SHARE * tail)
        control = Device(self.p, self.design.control_length, self.design.mcp_fingers)
        margin("control PMOS", control, gates["gp"] - gates["vbp"], gates["gp"] - gates["gn"], vdd - gates["gp"],
               gates["i_mcp"] >= IDLE_SHARE * self.branch)
        control = Device(self.n, self.design.control_length, self.design.mcn_fingers)
        margin("control NMOS", control, gates["vbn"] - gates["gn"], gates["gp"] - gates["gn"], gates["gn"],
               gates["i_mcn"] >= IDLE_SHARE * self.branch)
        return rows

    def transconductance(self, corner, rows, bias, we, fold, tail=None):
        """Transconductance of one slice, both pairs together, at rest."""
        inputs = self.inputs(corner, rows, bias, we, fold, tail)
        t, sn = inputs["t"], inputs["sn"]
        # gm/ID at the operating point times the current, so that a pair pressed into triode or cut off adds little
        upper = inputs["i_upper"] * inputs["upper"].quantity("GM", corner, we - t, fold - t, t) / \
            inputs["upper"].quantity("ID", corner, we - t, fold - t, t)
        native = inputs["i_native"] * inputs["native"].quantity("GM", corner, we - sn, inputs["nd"] - sn, sn) / \
            inputs["native"].quantity("ID", corner, we - sn, inputs["nd"] - sn, sn)
        # a pair's transconductance is that of one of its two devices
        return (upper + native) / 2, inputs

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

    @property
    def feasible(self):
        return not self.failures


class Sizer:
    """Every slice choice of the designs file against the saturation margins, the gm spread and the leakage."""

    def __init__(self, models, corners, gates):
        self.models = models
        self.design = models.design
        self.corners = corners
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

    def candidates(self):
        s = self.design.slice
        return [Choice(native_length, native_fingers, upper_length, upper_fingers, switch_length)
                for native_length in s["native_lengths"] for native_fingers in s["native_fingers"]
                for upper_length in s["upper_lengths"] for upper_fingers in s["upper_fingers"]
                for switch_length in s["switch_lengths"]]

    def where(self, index):
        c, w, state = np.unravel_index(index, self.shape)
        corner = self.corners[c]
        we = (0.25, corner.vdd / 2, corner.vdd - 0.25)[w]
        return corner.name, we, STATES[state]

    def evaluate(self, choices):
        design = self.design
        s = design.slice
        part = self.slice
        count = len(choices)
        size = self.corner.size
        corners = len(self.corners)

        # every operating condition of every choice
        rows = Rows(self.models, choices, size)
        corner = np.tile(self.corner, count)
        bias = {name: np.tile(value, count) for name, value in self.bias.items()}
        bias.update(part.biases(corner, rows))
        fold = {name: np.tile(value, count) for name, value in self.fold.items()}
        we = np.tile(self.we, count)
        gates = {name: np.tile(value, count) for name, value in self.gates.items()}
        inputs = part.inputs(corner, rows, bias, we, fold["f_out"])
        margins = part.margins(corner, bias, fold, inputs, we, gates)

        # transconductance over the window at rest
        points = s["window_points"]
        grid = np.array([np.linspace(0.25, each.vdd - 0.25, points) for each in self.corners])
        sweep_rows = Rows(self.models, choices, corners * points)
        sweep_corner = np.tile(np.repeat(np.arange(corners), points), count)
        rest_index = np.tile(np.repeat(self.rest, points), count)
        sweep_bias = {name: value[rest_index] for name, value in self.bias.items()}
        sweep_bias["vsw"] = part.biases(sweep_corner, sweep_rows)["vsw"]
        sweep_fold = self.fold["f_out"][rest_index]
        gm, sweep = part.transconductance(sweep_corner, sweep_rows, sweep_bias, np.tile(grid.ravel(), count),
                                          sweep_fold)
        gm = gm.reshape(count, corners, points)
        switch = sweep["i_switch"].reshape(count * corners, points)
        handover = part.handover(np.tile(grid, (count, 1)), switch)
        handover_rows = Rows(self.models, choices, corners)
        handover_corner = np.tile(np.arange(corners), count)
        handover_bias = {name: np.tile(value[self.rest], count) for name, value in self.bias.items()}
        handover_bias["vsw"] = part.biases(handover_corner, handover_rows)["vsw"]
        gm_handover, _ = part.transconductance(handover_corner, handover_rows, handover_bias,
                                               np.nan_to_num(handover, nan=0.75),
                                               np.tile(self.fold["f_out"][self.rest], count))
        handover = handover.reshape(count, corners)
        gm_handover = gm_handover.reshape(count, corners)

        # the cut native pair at the idle corner and the top of the window
        k = [each.name for each in self.corners].index(design.idle_corner)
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
            span = slice(row * size, (row + 1) * size)
            own = {name: values[span] for name, values in margins.items()}
            tail_current = part.mirrored(every, part.reference_current, part.tail_reference, part.tail,
                                         inputs["t"][span][self.rest])
            results.append(self._result(choice, own, gm[row], grid, gm_handover[row], handover[row],
                                        (float(estimate[row]), float(bound[row])), fold_current, tail_current))
        return results

    def _result(self, choice, margins, gm, grid, gm_handover, handover, leakage, fold_current, tail_current):
        s = self.design.slice
        part = self.slice
        failures, folded = [], []
        least = {}
        for name, values in margins.items():
            if np.all(np.isnan(values)):
                continue
            index = int(np.nanargmin(values))
            least[name] = (float(values[index]), *self.where(index))
            if values[index] < s["margin"]:
                where = least[name]
                text = (f"{name}: {where[0] * 1e3:.0f} mV above VDSAT at {where[1]}, WE {where[2]:.3f} V, "
                        f"{where[3]}")
                (failures if name in INPUT_DEVICES else folded).append(text)
        for name in ("upper input pair", "native input pair"):
            if name not in least:
                failures.append(f"{name}: never active")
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
