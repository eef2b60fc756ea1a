"""Step 3: the WE amplifier's loop as a linear network, the compensation capacitor and the slice count per load."""

import dataclasses
import math

import numpy as np

from finch import FinchError
from finch.sizing.bias import LINES
from finch.sizing import network
from finch.sizing import slice as slices
from finch.sizing import solver
from finch.sizing.slice import Device

RATIOS = (1, 10)
# amplifier bench cases with the native pair's series switches held closed at rest (corner, WE); at 0.985 V
# the pair sits in triode at ss_hot_low with the switches still closed
CLOSED_CASES = (("ss_hot_low", 0.90), ("ss_hot_low", 0.985))


def triode(device, corner, vgs, vds, vsb):
    """Drain current and gds of all fingers below the tables' VDS floor, and the current at the floor.

    Below the floor the current follows I_sat (1 - exp(-VDS / V_x)), with V_x fitted so that the form meets
    the table at its first two VDS points. V_x is a few UT for a weakly inverted device and near the overdrive
    of a strongly inverted switch.
    """
    bank = device.bank
    first, second = bank.vds[0], bank.vds[1]
    if not math.isclose(second, 2 * first):
        raise FinchError(f"{bank.device.name}: the triode form needs the second VDS point at twice the first")
    at_first, _ = bank.current(corner, device.length, vgs, first, vsb)
    at_second, _ = bank.current(corner, device.length, vgs, second, vsb)
    # the form gives I(2 V) / I(V) = 1 + exp(-V / V_x)
    decay = np.clip(at_second / at_first - 1, 1e-6, 1 - 1e-6)
    knee = -first / np.log(decay)
    saturated = at_first / (1 - decay) * device.fingers
    vds = np.clip(vds, 0.0, first)
    return saturated * -np.expm1(-vds / knee), saturated * np.exp(-vds / knee) / knee, at_first * device.fingers


def drain_current(device, corner, vgs, vds, vsb):
    """Drain current of all fingers, from the triode form below the tables' VDS floor."""
    bank = device.bank
    vgs = np.clip(vgs, bank.vgs[0], bank.vgs[-1])
    vsb = np.clip(vsb, bank.vsb[0], bank.vsb[-1])
    tabled, _ = bank.current(corner, device.length, vgs, np.clip(vds, bank.vds[0], bank.vds[-1]), vsb)
    low = vds < bank.vds[0]
    if not np.any(low):
        return tabled * device.fingers
    below, _, _ = triode(device, corner, vgs, vds, vsb)
    return np.where(low, below, tabled * device.fingers)


def small_signal(device, corner, vgs, vds, vsb, scale=1.0):
    """gm, gds, gmb and the capacitances of a device at its operating point, as magnitudes, times scale.

    Below the tables' VDS floor, gm and gmb scale with the drain current of the triode form, and gds is its
    slope; the capacitances stay those at the floor.
    """
    bank = device.bank
    vgs = np.clip(vgs, bank.vgs[0], bank.vgs[-1])
    low = np.asarray(vds) < bank.vds[0]
    vsb = np.clip(vsb, bank.vsb[0], bank.vsb[-1])

    def read(name):
        return bank.quantity(name, corner, device.length, vgs, np.clip(vds, bank.vds[0], bank.vds[-1]),
                             vsb)[0] * device.fingers * scale

    cgg, cgs, cgd, cdd = read("CGG"), read("CGS"), read("CGD"), read("CDD")
    found = {"gm": read("GM"), "gds": read("GDS"), "gmb": read("GMB"), "cgs": cgs, "cgd": cgd,
             "cgb": np.maximum(cgg - cgs - cgd, 0.0), "cdb": np.maximum(cdd - cgd, 0.0)}
    if np.any(low):
        current, gds, at_floor = triode(device, corner, vgs, vds, vsb)
        share = current / at_floor
        found["gm"] = np.where(low, found["gm"] * share, found["gm"])
        found["gmb"] = np.where(low, found["gmb"] * share, found["gmb"])
        found["gds"] = np.where(low, gds * scale, found["gds"])
    return found


@dataclasses.dataclass
class Load:
    name: str
    series: float
    shunt: float
    capacitance: float

    @property
    def resistance(self):
        return self.series + self.shunt


class Loop:
    """The amplifier at every condition of one load, with the sizes of steps 1 and 2."""

    def __init__(self, sizer, evaluation, outcome):
        self.sizer = sizer
        self.design = sizer.design
        self.models = sizer.models
        self.corners = sizer.corners
        self.evaluation = evaluation
        self.outcome = outcome
        self.part = outcome.part
        self.choice = outcome.chosen.choice
        loop = self.design.loop
        self.frequencies = np.logspace(loop["start_decade"], loop["stop_decade"],
                                       int(round((loop["stop_decade"] - loop["start_decade"])
                                                 * loop["points_per_decade"])) + 1)

    def conditions(self, load):
        """Every corner, WE potential and DC sensor current: none, and the most the load allows either way."""
        most = self.design.loop["window"] / load.resistance
        rows = [(k, we, current) for k, corner in enumerate(self.corners)
                for we in (0.25, corner.vdd / 2, corner.vdd - 0.25) for current in (0.0, most, -most)]
        return rows

    def operating(self, rows):
        """Operating points of the output stage and one slice at each condition."""
        sizer = self.sizer
        design = self.design
        part = self.part
        evaluation = self.evaluation
        corner = np.array([row[0] for row in rows])
        we = np.array([row[1] for row in rows])
        load = np.array([row[2] for row in rows])
        case = solver.Case.of(self.models, evaluation.sizes, evaluation.control, corner, we, load)
        solution = sizer.stage.solve(case)
        failed = [reason for reason in solution.failure if reason]
        if failed:
            raise FinchError(f"loop operating point: {failed[0]}")
        vbp, vbn = sizer.stage.bias(case)
        choice_rows = slices.Rows(self.models, [self.choice], corner.size)
        bias = part.biases(corner, choice_rows)
        fold = part.folded(corner, bias, solution.v_gp, solution.v_gn)
        inputs = part.inputs(corner, choice_rows, bias, we, fold["f_out"])
        return {"corner": corner, "we": we, "load": load, "vdd": part.vdd(corner), "gp": solution.v_gp,
                "gn": solution.v_gn, "i_mcp": solution.i_mcp / design.slices,
                "i_mcn": solution.i_mcn / design.slices, "vbp": vbp, "vbn": vbn, "bias": bias, "fold": fold,
                "inputs": inputs}

    def devices(self, op, closed=None):
        """Small-signal figures of every device at each condition, per finger count of one slice or the stage.

        closed holds the native pair's series switches closed (True) or open (False) at every condition; by
        default the tail share decides, as the switch control would.
        """
        design = self.design
        part = self.part
        sizes = self.evaluation.sizes
        corner = op["corner"]
        vdd, we, gp, gn = op["vdd"], op["we"], op["gp"], op["gn"]
        fold, inputs, bias = op["fold"], op["inputs"], op["bias"]
        p, n, nat = self.models.bank(design.pfet), self.models.bank(design.nfet), self.models.bank(design.native)
        s = design.slice
        choice = self.choice
        fo, fd, d, so, sd = fold["f_out"], fold["f_diode"], fold["d"], fold["s_out"], fold["s_diode"]
        t, sn, nd = inputs["t"], inputs["sn"], inputs["nd"]
        closed = self.closed(inputs) if closed is None else np.broadcast_to(closed, we.shape)
        gate = np.where(closed, 0.0, vdd)
        found = {
            "mp": small_signal(Device(p, sizes.mp_length, sizes.mp_total), corner, vdd - gp, vdd - we, 0.0),
            "mn": small_signal(Device(n, sizes.mn_length, sizes.mn_total), corner, gn, we, 0.0),
            "p_unit": small_signal(Device(p, sizes.mp_length, sizes.mp_fingers), corner, vdd - gp, vdd - we, 0.0),
            "n_unit": small_signal(Device(n, sizes.mn_length, sizes.mn_fingers), corner, gn, we, 0.0),
            "p_cut": small_signal(Device(p, design.loop["cut_switch_length"][0], 1), corner, 0.0, vdd - gp, 0.0),
            "n_cut": small_signal(Device(n, design.loop["cut_switch_length"][1], 1), corner, 0.0, gn, 0.0),
            "mcp": small_signal(Device(p, design.control_length, design.mcp_fingers), corner, gp - op["vbp"],
                                gp - gn, vdd - gp),
            "mcn": small_signal(Device(n, design.control_length, design.mcn_fingers), corner, op["vbn"] - gn,
                                gp - gn, gn),
        }
        fold_device = Device(p, s["fold_length"], part.fold.fingers)
        found["fold_out"] = small_signal(fold_device, corner, vdd - bias["vbfp"], vdd - fo, 0.0)
        found["fold_diode"] = small_signal(fold_device, corner, vdd - bias["vbfp"], vdd - fd, 0.0)
        pcas = Device(p, s["pcascode_length"], s["pcascode_fingers"])
        found["pcas_out"] = small_signal(pcas, corner, fo - bias["vbcp"], fo - gp, vdd - fo)
        found["pcas_diode"] = small_signal(pcas, corner, fd - bias["vbcp"], fd - d, vdd - fd)
        ncas = Device(n, s["ncascode_length"], s["ncascode_fingers"])
        found["ncas_out"] = small_signal(ncas, corner, bias["vbcn"] - so, gn - so, so)
        found["ncas_diode"] = small_signal(ncas, corner, bias["vbcn"] - sd, d - sd, sd)
        mirror = Device(n, s["mirror_length"], s["mirror_fingers"])
        found["mirror_out"] = small_signal(mirror, corner, d, so, 0.0)
        found["mirror_diode"] = small_signal(mirror, corner, d, sd, 0.0)
        upper = Device(n, choice.upper_length, choice.upper_fingers)
        native = Device(nat, choice.native_length, choice.native_fingers)
        found["upper_out"] = small_signal(upper, corner, we - t, fo - t, t)
        found["upper_diode"] = small_signal(upper, corner, we - t, fd - t, t)
        series = Device(p, s["series_length"], s["series_fingers"])
        source, drains = self.native_pair(op, native, closed)
        found["switch"] = small_signal(Device(n, choice.upper_length, 2 * choice.upper_fingers), corner,
                                       bias["vsw"] - t, source - t, t)
        found["tail"] = small_signal(part.tail, corner, bias["vbt"], t, 0.0)
        for name, level, drain in (("out", fo, drains[0]), ("diode", fd, drains[1])):
            found[f"native_{name}"] = small_signal(native, corner, we - source, drain - source, source)
            figures = small_signal(series, corner, level - gate, level - drain, vdd - level)
            # a closed switch sits at a few microvolts and enters as a conductance with no gm
            figures["gm"] = np.where(closed, 0.0, figures["gm"])
            figures["gmb"] = np.where(closed, 0.0, figures["gmb"])
            found[f"series_{name}"] = figures

        # gate lines with their diodes and feeds; a stacked diode's source is a node of its own
        diodes = {}
        stacks = ((p, sizes.mp_length, self.evaluation.control.stack_p), (n, sizes.mn_length,
                                                                         self.evaluation.control.stack_n))
        for (line, middle), (bank, length, current) in zip((("VBP", "P1"), ("VBN", "N1")), stacks):
            lower = Device(bank, length, design.stack_fingers)
            upper_diode = Device(bank, design.control_length, design.stack_fingers)
            v_lower = lower.gate(corner, current, None, 0.0)
            v_upper = upper_diode.gate(corner, current, None, np.nan_to_num(v_lower))
            diodes[line] = [(middle, small_signal(lower, corner, v_lower, v_lower, 0.0)),
                            (line, small_signal(upper_diode, corner, v_upper, v_upper, v_lower))]
        for line, device, current in (("VBFP", part.fold_reference, part.reference_current),
                                      ("VBCP", part.pcas_bias, s["pcascode_bias"]),
                                      ("VBT", part.tail_reference, part.reference_current),
                                      ("VBCN", part.ncas_bias, s["ncascode_bias"])):
            vgs = device.gate(corner, current, None, 0.0)
            diodes[line] = [(line, small_signal(device, corner, vgs, vgs, 0.0))]
        diode = Device(n, choice.switch_length, 1)
        v_lower = diode.gate(corner, part.switch_bias, None, 0.0)
        v_upper = diode.gate(corner, part.switch_bias, None, np.nan_to_num(v_lower))
        diodes["VSW"] = [("W1", small_signal(diode, corner, v_lower, v_lower, 0.0)),
                         ("VSW", small_signal(diode, corner, v_upper, v_upper, v_lower))]
        found["diodes"] = diodes
        found["feed_gds"] = {line: self.feed(line, corner) for line in self.FEEDS}
        # the PMOS master, whose gate line the PMOS outputs share, follows VDD only as far as its feed allows
        feed = next(each for each in self.outcome.branches if each.name == "PMOS master feed")
        master = Device(p, design.bias["p_length"], self.outcome.masters[1])
        vgs = master.gate(corner, feed.current[corner], None, 0.0)
        found["master"] = (small_signal(master, corner, vgs, vgs, 0.0), feed.gds[corner])
        found["feed_gm"] = {node: self.feed(node, corner, "gm") for node in self.FEEDS}
        found["gate"] = gate
        found["corner"] = corner
        return found

    def build(self, figures, index, load, count, capacitor, ratio, sense):
        """The network of every row: a condition (index into the figures), slice count, capacitor and ratio.

        The capacitor takes its value at each row's corner.
        """
        design = self.design
        units = self.evaluation.sizes.units

        def take(name):
            return {key: value[index] for key, value in figures[name].items()}

        def scaled(name, factor):
            return {key: value[index] * factor for key, value in figures[name].items()}

        unknown = ["WE", "GP", "GN", "FO", "FD", "D", "SO", "SD", "T", "SN", "NA", "NB", "VBP", "VBN", "VBFP",
                   "VBCP", "VBT", "VBCN", "VSW", "PM", "P1", "N1", "W1"]
        if load.shunt > 0 and load.capacitance > 0:
            unknown.append("RN")
        known = ["VDD", "VSS", "VSET", "CE", "SWG", "DRAIN"] + (["SENSE"] if sense == "SENSE" else [])
        net = network.Network(index.size, unknown, known)
        count = np.asarray(count, dtype=float)
        on = np.where(np.asarray(ratio) == 1, units, 1)
        cut = np.where(np.asarray(ratio) == 1, 0.0, 1.0)

        # output stage, with the replica gates on GP and GN; at 10:1 the nine cut units hang on the gate
        # lines through open series switches
        net.mosfet("WE", "GP", "VDD", "VDD", take("mp"))
        net.mosfet("WE", "GN", "VSS", "VSS", take("mn"))
        net.mosfet("DRAIN", "GP", "VDD", "VDD", scaled("p_unit", on))
        net.mosfet("DRAIN", "GN", "VSS", "VSS", scaled("n_unit", on))
        p_cut, n_cut = take("p_cut"), take("n_cut")
        net.capacitance("GP", "VDD", (p_cut["cdb"] + p_cut["cgd"]) * cut)
        net.capacitance("GN", "VSS", (n_cut["cdb"] + n_cut["cgd"]) * cut)

        # control pairs of the active slices, the folded cascode and the input pairs
        net.mosfet("GN", "VBP", "GP", "VDD", scaled("mcp", count))
        net.mosfet("GP", "VBN", "GN", "VSS", scaled("mcn", count))
        net.mosfet("FO", "VBFP", "VDD", "VDD", scaled("fold_out", count))
        net.mosfet("FD", "VBFP", "VDD", "VDD", scaled("fold_diode", count))
        net.mosfet("GP", "VBCP", "FO", "VDD", scaled("pcas_out", count))
        net.mosfet("D", "VBCP", "FD", "VDD", scaled("pcas_diode", count))
        net.mosfet("GN", "VBCN", "SO", "VSS", scaled("ncas_out", count))
        net.mosfet("D", "VBCN", "SD", "VSS", scaled("ncas_diode", count))
        net.mosfet("SO", "D", "VSS", "VSS", scaled("mirror_out", count))
        net.mosfet("SD", "D", "VSS", "VSS", scaled("mirror_diode", count))
        net.mosfet("FO", "VSET", "T", "VSS", scaled("upper_out", count))
        net.mosfet("FD", sense, "T", "VSS", scaled("upper_diode", count))
        net.mosfet("SN", "VSW", "T", "VSS", scaled("switch", count))
        net.mosfet("T", "VBT", "VSS", "VSS", scaled("tail", count))
        net.mosfet("NA", "VSET", "SN", "VSS", scaled("native_out", count))
        net.mosfet("NB", sense, "SN", "VSS", scaled("native_diode", count))
        net.mosfet("NA", "SWG", "FO", "VDD", scaled("series_out", count))
        net.mosfet("NB", "SWG", "FD", "VDD", scaled("series_diode", count))

        # gate lines: each diode chain from its rail, and the branch that feeds it: an NMOS output from the
        # master that IBIAS holds, or a PMOS output whose gate is the PMOS master's line
        master, feed = figures["master"]
        net.mosfet("PM", "PM", "VDD", "VDD", {key: value[index] for key, value in master.items()})
        net.conductance("PM", "VSS", feed[index])
        zero = np.zeros(index.size)
        for line, chain in figures["diodes"].items():
            rail = "VDD" if line in ("VBP", "VBFP", "VBCP") else "VSS"
            source = rail
            for node, small in chain:
                net.mosfet(node, node, source, rail, {key: value[index] for key, value in small.items()})
                source = node
            if rail == "VDD":
                net.conductance(line, "VSS", figures["feed_gds"][line][index])
            else:
                net.mosfet(line, "PM", "VDD", "VDD", {"gm": figures["feed_gm"][line][index],
                                                      "gds": figures["feed_gds"][line][index], "gmb": zero,
                                                      "cgs": zero, "cgd": zero, "cgb": zero, "cdb": zero})

        # load, pad and compensation
        net.capacitance("WE", "VSS", design.loop["pad"])
        if "RN" in unknown:
            net.conductance("WE", "RN", 1 / load.series)
            net.conductance("RN", "CE", 1 / load.shunt)
            net.capacitance("RN", "CE", load.capacitance)
        else:
            net.conductance("WE", "CE", 1 / load.resistance)
        net.capacitance("WE", "SO", capacitor.at(figures["corner"][index]))
        if sense == "SENSE":
            # the SENSE gates still load WE when the loop is closed through them
            upper, native = scaled("upper_diode", count), scaled("native_diode", count)
            net.capacitance("WE", "VSS", sum(upper[key] + native[key] for key in ("cgs", "cgd", "cgb")))
        return net

    def closed(self, inputs):
        """The series switches are closed while the native pair carries a share of the tail."""
        return inputs["i_switch"] >= slices.OPEN_SHARE * self.part.tail_current

    def native_pair(self, op, native, closed):
        """Source and the two drains of the native pair, at each condition.

        Slice.inputs takes both drains at one folding node and reads the pair on the tables, which start at a
        VDS of 50 mV, so near the top of the window, where the pair reaches triode, it puts the source too high.
        Behind closed switches each drain is here its own folding node less the drop of half the pair current
        across the switch, and the source is solved so that the two devices, each at its own VDS, carry what
        the tail switch passes. Behind open switches the pair keeps the figures of Slice.inputs.
        """
        inputs = op["inputs"]
        source = np.array(inputs["sn"], dtype=float)
        drains = [np.array(inputs["nd"], dtype=float) for _ in range(2)]
        rows = np.flatnonzero(closed)
        if rows.size == 0:
            return source, drains
        corner, we = op["corner"][rows], op["we"][rows]
        current = inputs["i_switch"][rows]
        levels = []
        for drain, level in zip(drains, (op["fold"]["f_out"][rows], op["fold"]["f_diode"][rows])):
            drain[rows] = level - self.part.series_drop(corner, level, current / 2)
            levels.append(drain[rows])
        top = np.minimum(*levels)
        bottom = np.minimum(np.nan_to_num(source[rows], nan=0.0), top) - 0.3

        def excess(lowered):
            return sum(drain_current(native, corner, we + lowered, level + lowered, -lowered)
                       for level in levels) - current

        low, high = solver.bisect(excess, -top, -bottom, 16)
        source[rows] = -(low + high) / 2
        return source, drains

    # the lines that the slices and the control pairs hang on, by the branch that feeds each
    FEEDS = {LINES[name].upper(): name for name in ("P diode stack", "N diode stack", "folding source reference",
                                                         "PMOS cascode gate", "tail reference", "NMOS cascode gate",
                                                         "tail switch gate")}

    def feed(self, node, corner, figure="gds"):
        """Output conductance, or gm, of the bias branch that feeds a gate line."""
        branch = next(each for each in self.outcome.branches if each.name == self.FEEDS[node])
        return getattr(branch, figure)[corner]

    def figures(self, load, figures, index, count, capacitor, ratio):
        """Unity-gain frequency, phase margin, loop gain and rejection at the rejection frequency, per row."""
        frequency = self.design.loop["rejection_hz"]
        net = self.build(figures, index, load, count, capacitor, ratio, "SENSE")
        solution = net.solve(self.frequencies, {"SENSE": 1.0})
        returned = -net.voltage(solution, "WE")
        ugf, margin = network.crossover(self.frequencies, returned)
        gain = np.abs(network.at(self.frequencies, returned, frequency))
        net = self.build(figures, index, load, count, capacitor, ratio, "WE")
        supply = net.solve(np.array([frequency]), {"VDD": 1.0, "SWG": np.where(figures["gate"][index] > 0, 1.0, 0.0)})
        rejection = -20 * np.log10(np.abs(net.voltage(supply, "WE")[:, 0]))
        return ugf, margin, 20 * np.log10(gain), rejection


@dataclasses.dataclass
class Choice:
    """The slice count of one load at one compensation capacitor, with its worst figures."""
    load: Load
    slices: int
    capacitor: solver.Capacitor
    margin: tuple
    rejection: tuple
    ugf: tuple
    gain: tuple
    failures: list
    table: dict
    # (corner index, WE, sensor current, ratio) of the least phase margin
    margin_row: tuple = None

    @property
    def feasible(self):
        return not self.failures


def describe(row, corners):
    corner, we, current, ratio = row
    return f"{corners[corner].name}, WE {we:.3f} V, {current * 1e6:+.3g} uA, {ratio}:1"


def worst_index(values, pick):
    """Where the least or greatest finite value lies; NaN counts as the worst."""
    values = np.asarray(values, dtype=float)
    if np.isnan(values).any():
        return int(np.flatnonzero(np.isnan(values))[0])
    return int(np.argmin(values) if pick == "least" else np.argmax(values))


def worst(values, rows, corners, pick):
    """The least or greatest finite value and the condition it belongs to; NaN counts as the worst."""
    k = worst_index(values, pick)
    return float(np.asarray(values, dtype=float)[k]), describe(rows[k], corners)


def size(loop):
    """The least compensation capacitor of the designs file with a slice count for every load.

    A load's count is the one with the most loop gain at 10 kHz at its worst condition among those that keep
    the phase margin and the rejection; the report shows every count tried. The capacitors are tried from the
    least up, each drawn in MIM units and taken at each corner's capacitor setting.
    """
    design = loop.design
    requirement = design.loop
    counts = np.arange(1, design.slices + 1)
    prepared = {}
    for name, series, shunt, capacitance in requirement["loads"]:
        load = Load(name, series, shunt, capacitance)
        rows = loop.conditions(load)
        op = loop.operating(rows)
        prepared[name] = (load, rows, loop.devices(op))

    choices = {}
    for nominal in sorted(requirement["compensation"]):
        capacitor = loop.models.capacitor(nominal)
        picked = {}
        for name, (load, rows, figures) in prepared.items():
            grid = [(count, ratio) for count in counts for ratio in RATIOS]
            index = np.tile(np.arange(len(rows)), len(grid))
            count = np.repeat([item[0] for item in grid], len(rows))
            ratio = np.repeat([item[1] for item in grid], len(rows))
            values = loop.figures(load, figures, index, count, capacitor, ratio)
            ugf, margin, gain, rejection = (value.reshape(counts.size, len(RATIOS) * len(rows)) for value in values)
            conditions = [(row[0], row[1], row[2], each) for each in RATIOS for row in rows]
            tried = []
            for k, each in enumerate(counts):
                least_margin = worst(margin[k], conditions, loop.corners, "least")
                least_rejection = worst(rejection[k], conditions, loop.corners, "least")
                failures = judge(least_margin, least_rejection, requirement)
                table = per_corner(loop.corners, conditions, ugf[k], margin[k], gain[k], rejection[k])
                tried.append(Choice(load, int(each), capacitor, least_margin, least_rejection,
                                    worst(ugf[k], conditions, loop.corners, "least"),
                                    worst(gain[k], conditions, loop.corners, "least"), failures, table,
                                    conditions[worst_index(margin[k], "least")]))
            picked[name] = (pick(tried), tried)
        choices[capacitor] = picked
        if all(best.feasible for best, _ in picked.values()):
            return capacitor, picked, choices
    # no capacitor serves every load: the one that leaves the fewest loads missed
    capacitor = min(choices, key=lambda key: (sum(not best.feasible for best, _ in choices[key].values()),
                                              key.nominal))
    return capacitor, choices[capacitor], choices


def judge(margin, rejection, requirement):
    """The requirements that a worst phase margin and a worst rejection miss, each with its condition."""
    failures = []
    if not margin[0] >= requirement["phase_margin"] + requirement["model_excess"]:
        failures.append(f"phase margin {margin[0]:.1f} deg at {margin[1]}")
    if not rejection[0] >= requirement["rejection"]:
        failures.append(f"rejection {rejection[0]:.1f} dB at {rejection[1]}")
    return failures


def pick(tried):
    """The feasible count with the most loop gain at 10 kHz at its worst condition, which is as much as the phase
    margin allows; else the count that misses the fewest requirements, with the most phase margin."""
    feasible = [each for each in tried if each.feasible]
    if feasible:
        return max(feasible, key=lambda each: (round(each.gain[0], 6), -each.slices))
    return min(tried, key=lambda each: (len(each.failures),
                                        -each.margin[0] if math.isfinite(each.margin[0]) else math.inf))


def per_corner(corners, conditions, ugf, margin, gain, rejection):
    """Worst phase margin with its condition, least unity-gain frequency, gain and rejection, per corner."""
    table = {}
    for k, corner in enumerate(corners):
        rows = [i for i, row in enumerate(conditions) if row[0] == k]
        sub = [conditions[i] for i in rows]
        table[corner.name] = {
            "margin": worst(margin[rows], sub, corners, "least"),
            "ugf": worst(ugf[rows], sub, corners, "least"),
            "gain": worst(gain[rows], sub, corners, "least"),
            "rejection": worst(rejection[rows], sub, corners, "least"),
        }
    return table


def bench_figures(loop, capacitor, picked, rows, closed=None):
    """Predicted amplifier bench figures at rows of (corner index, WE, 0), per load: one dict per row, by ratio.

    closed holds the native pair's series switches as Loop.devices takes it.
    """
    figures = loop.devices(loop.operating(rows), closed=closed)
    grid = np.tile(np.arange(len(rows)), len(RATIOS))
    ratio = np.repeat(RATIOS, len(rows))
    found = {}
    for name, series, shunt, capacitance in loop.design.loop["loads"]:
        best, _ = picked[name]
        ugf, margin, gain, rejection = loop.figures(Load(name, series, shunt, capacitance), figures, grid,
                                                    best.slices, capacitor, ratio)
        found[name] = [{} for _ in rows]
        for at, (k, each) in enumerate(zip(grid, ratio)):
            found[name][k][f"ratio{each}"] = {
                "ugf_hz": round(float(ugf[at]), 1), "margin_deg": round(float(margin[at]), 2),
                "gain_10k_db": round(float(gain[at]), 2), "supply_gain_db": round(float(-rejection[at]), 2)}
    return found


def proof(loop, capacitor, picked, corners):
    """Predicted bench figures at rest with WE at VDD/2, per load, corner and ratio, for the amplifier bench."""
    index = [loop.models.corner_index(corner) for corner in corners]
    found = bench_figures(loop, capacitor, picked, [(k, loop.corners[k].vdd / 2, 0.0) for k in index])
    return {name: {corner.name: values[k] for k, corner in enumerate(corners)} for name, values in found.items()}


def closed_proof(loop, capacitor, picked):
    """Predicted bench figures at rest with the native pair's series switches held closed, per load, corner,
    WE potential of CLOSED_CASES and ratio, for build/size/amplifier_closed_tb.spice."""
    rows = []
    for name, we in CLOSED_CASES:
        if name not in loop.sizer.by_name:
            raise FinchError(f"closed-switch proof: no corner {name} in the limits file")
        rows.append((loop.models.corner_index(loop.sizer.by_name[name]), we, 0.0))
    found = {}
    for load, values in bench_figures(loop, capacitor, picked, rows, closed=True).items():
        for (corner, we), figures in zip(CLOSED_CASES, values):
            found.setdefault(load, {}).setdefault(corner, {})[f"{we:.3f}"] = figures
    return found
