"""Bias block: IBIAS mirrored into the slices' reference diodes, the diode stacks and the shift-device gates."""

import dataclasses

import numpy as np

from finch import FinchError
from finch.sizing import solver
from finch.sizing.slice import Device


# the gate line that each branch's load sets, as the benches name it
LINES = {"PMOS master feed": "pm", "P diode stack": "vbp", "folding source reference": "vbfp",
         "PMOS cascode gate": "vbcp", "P shift device gate": "vsp", "N diode stack": "vbn",
         "tail reference": "vbt", "NMOS cascode gate": "vbcn", "tail switch gate": "vsw",
         "N shift device gate": "vsn"}


def p_chain(bank_n, bank_p, lengths, vdd, corner, current):
    """Voltage from VDD down to SP: a pfet diode with its well at VDD, then an nfet diode with its bulk at VSS.

    The nfet's source is SP itself, which sets its body effect, so SP is found by a few passes. NaN where a
    diode leaves its table.
    """
    upper = Device(bank_p, lengths[0], 1).gate(corner, current, None, 0.0)
    lower = Device(bank_n, lengths[1], 1)
    drop = upper + lower.gate(corner, current, None, 0.0)
    for _ in range(4):
        drop = upper + lower.gate(corner, current, None, np.maximum(vdd - np.nan_to_num(drop, nan=vdd), 0.0))
    return drop


def n_chain(bank_n, lengths, corner, current):
    """SN: two stacked nfet diodes from VSS. NaN where a diode leaves its table."""
    lower = Device(bank_n, lengths[0], 1).gate(corner, current, None, 0.0)
    return lower + Device(bank_n, lengths[1], 1).gate(corner, current, None, np.nan_to_num(lower))


@dataclasses.dataclass
class Branch:
    name: str
    side: str
    fingers: int
    target: float
    load: object
    current: np.ndarray = None
    gds: np.ndarray = None
    gm: np.ndarray = None


class Bias:
    """Two mirror masters: an NMOS diode that sinks IBIAS, and a PMOS diode fed from it.

    NMOS outputs pull their loads from VDD and PMOS outputs push theirs to VSS. The diode stacks set the
    quiescent current through a translinear loop, so their ratios are chosen finely enough that the tt
    quiescent current moves by no more than the designs file allows.
    """

    def __init__(self, models, corners, slice_part, sizes, control):
        self.models = models
        self.design = models.design
        self.corners = corners
        self.part = slice_part
        self.sizes = sizes
        self.control = control
        b = self.design.bias
        self.n = models.bank(self.design.nfet)
        self.p = models.bank(self.design.pfet)
        self.ibias = b["ibias"]
        self.every = np.arange(len(models.corners))
        self.vdd = np.array([corner.vdd for corner in models.corners])

    def _loads(self, p_master):
        """Every branch with the voltage across its load, from its rail, at a current.

        The finger counts come from the master search; the PMOS master's own count sets the load of its feed.
        """
        design = self.design
        b = design.bias
        s = design.slice
        part = self.part
        sizes = self.sizes
        unit = self.ibias

        def diode(device):
            return lambda corner, current: device.gate(corner, current, None, 0.0)

        def stacked(device):
            def voltage(corner, current):
                lower = device.gate(corner, current, None, 0.0)
                return lower + device.gate(corner, current, None, np.nan_to_num(lower))
            return voltage

        p_stack = self.p.length_index(sizes.mp_length)
        n_stack = self.n.length_index(sizes.mn_length)
        switch = Device(self.n, part.switch_length, 1)
        chain_p, chain_n = b["shift_chain"]
        p_master_diode = Device(self.p, b["p_length"], p_master)

        def stack(device, length):
            return lambda corner, current: solver.stack_voltage(self.models, device, corner, length, current)

        return [
            Branch("PMOS master feed", "n", None, unit, diode(p_master_diode)),
            Branch("P diode stack", "n", None, self.control.stack_p, stack(design.pfet, p_stack)),
            Branch("folding source reference", "n", None, s["reference"], diode(part.fold_reference)),
            Branch("PMOS cascode gate", "n", None, s["pcascode_bias"], diode(part.pcas_bias)),
            Branch("P shift device gate", "n", None, b["shift"][0],
                   lambda corner, current: p_chain(self.n, self.p, chain_p, self.vdd[corner], corner, current)),
            Branch("N diode stack", "p", None, self.control.stack_n, stack(design.nfet, n_stack)),
            Branch("tail reference", "p", None, s["reference"], diode(part.tail_reference)),
            Branch("NMOS cascode gate", "p", None, s["ncascode_bias"], diode(part.ncas_bias)),
            Branch("tail switch gate", "p", None, s["switch_bias"], stacked(switch)),
            Branch("N shift device gate", "p", None, b["shift"][1],
                   lambda corner, current: n_chain(self.n, chain_n, corner, current)),
        ]

    def _mirror(self, side, master, branch, reference, corner, fingers=None, conductance=False):
        """Current of one branch at one master finger count, with its output VDS set by its load.

        With conductance set, the output's gds there comes too.
        """
        b = self.design.bias
        bank = self.n if side == "n" else self.p
        diode = Device(bank, b[f"{side}_length"], master)
        output = Device(bank, b[f"{side}_length"], branch.fingers if fingers is None else fingers)
        current = reference * output.fingers / master
        for _ in range(3):
            vds = self.vdd[corner] - branch.load(corner, current)
            if np.isnan(vds).any():
                raise FinchError(f"bias branch {branch.name}: its load leaves the tables")
            current = self.part.mirrored(corner, reference, diode, output, vds)
        if not conductance:
            return current
        vgs = diode.gate(corner, reference, None, 0.0)
        scale = current / output.current(corner, vgs, vds, 0.0)
        return current, output.quantity("GDS", corner, vgs, vds, 0.0) * scale, \
            output.quantity("GM", corner, vgs, vds, 0.0) * scale

    def _counts(self, side, master, branches, reference, corner):
        """Finger counts that bring each branch to its target at the first corner, VDS error included."""
        found = []
        for branch in branches:
            fingers = max(int(round(master * branch.target / reference)), 1)
            for _ in range(2):
                gain = self._mirror(side, master, branch, reference, corner, fingers) / (
                    reference * fingers / master)
                fingers = max(int(round(master * branch.target / (reference * float(gain[0])))), 1)
            current = float(self._mirror(side, master, branch, reference, corner, fingers)[0])
            found.append((fingers, current))
        return found

    def _search(self, side, branches, reference, nominal):
        """The least master count whose branches all meet their allowances at the first corner, with them."""
        b = self.design.bias
        stack = {"n": "P diode stack", "p": "N diode stack"}[side]
        own = [branch for branch in branches if branch.side == side]
        best = None
        for master in range(1, b["master_fingers_max"] + 1):
            counts = self._counts(side, master, own, reference, nominal)
            error = {branch.name: abs(current / branch.target - 1) for branch, (_, current) in zip(own, counts)}
            # the stacks set the quiescent current, so they get the finer allowance; the shift-device gate lines
            # only place XP and XN, whose margins the replica step checks with the currents that the block gives
            allowance = {stack: b["stack_error"], "P shift device gate": b["shift_error"],
                         "N shift device gate": b["shift_error"]}
            share = {name: error[name] / allowance.get(name, b["branch_error"]) for name in error}
            excess = max(share.values())
            if best is None or excess < best[3] - 1e-12:
                best = (master, [dataclasses.replace(branch, fingers=fingers) for branch, (fingers, _)
                                 in zip(own, counts)], error, excess, max(share, key=share.get))
            if excess <= 1:
                break
        if best[3] > 1:
            worst = best[4]
            raise FinchError(f"bias: no {side.upper()} master of up to {b['master_fingers_max']} fingers brings "
                             f"every branch within its allowance at {self.corners[0].name}; best {best[0]} "
                             f"fingers, {worst} {best[2][worst] * 100:.2f} % off")
        return best[0], best[1]

    def masters(self):
        """The least master finger counts that bring each branch within its allowance at the first corner.

        Each branch gets the finger count nearest its target with the output's VDS error at that corner taken
        in, so the stacks are right at tt and every branch's error elsewhere is its mirror's own. The PMOS
        master's count sets the voltage across its feed, so the search runs again until that count holds.
        """
        nominal = np.array([self.models.corner_index(self.corners[0])])
        p_master = None
        for _ in range(4):
            branches = self._loads(p_master or 1)
            n_master, n_branches = self._search("n", branches, self.ibias, nominal)
            feed = float(self._mirror("n", n_master, n_branches[0], self.ibias, nominal)[0])
            found, p_branches = self._search("p", branches, feed, nominal)
            if found == p_master:
                break
            p_master = found
        else:
            raise FinchError("bias: the PMOS master count does not settle")
        self.branches = n_branches + p_branches
        return n_master, p_master

    def currents(self, n_master, p_master):
        """Every branch's current at every corner, with its output at VDD less the load voltage across it."""
        every = self.every
        branches = [dataclasses.replace(branch) for branch in self.branches]
        feed = None
        for branch in branches:
            if branch.side == "n":
                branch.current, branch.gds, branch.gm = self._mirror(
                    "n", n_master, branch, np.full(every.size, self.ibias), every, conductance=True)
                if feed is None:
                    feed = branch.current
            else:
                branch.current, branch.gds, branch.gm = self._mirror("p", p_master, branch, feed, every,
                                                                     conductance=True)
        return branches

    def supply(self, branches):
        """Current from VDD at every corner: IBIAS from its reference and every branch."""
        return self.ibias + sum(branch.current for branch in branches)
