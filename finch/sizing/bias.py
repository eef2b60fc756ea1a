"""Bias block: IBIAS mirrored into the slices' reference diodes, the diode stacks and the shift-device gates."""

import dataclasses

import numpy as np

from finch import FinchError
from finch.sizing import solver
from finch.sizing.slice import Device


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

    def _loads(self, n_master, p_master):
        """Every branch with its finger count and the voltage across its load, from its rail, at a current."""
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
        shift_p = Device(self.p, b["shift_length"][0], 1)
        shift_n = Device(self.n, b["shift_length"][1], 1)
        p_master_diode = Device(self.p, b["p_length"], p_master)

        def count(master, target):
            return max(int(round(master * target / unit)), 1)

        return [
            Branch("PMOS master feed", "n", n_master, unit, diode(p_master_diode)),
            Branch("P diode stack", "n", count(n_master, self.control.stack_p), self.control.stack_p,
                   lambda corner, current: solver.stack_voltage(self.models, design.pfet, corner, p_stack, current)),
            Branch("folding source reference", "n", count(n_master, s["reference"]), s["reference"],
                   diode(part.fold_reference)),
            Branch("PMOS cascode gate", "n", count(n_master, s["pcascode_bias"]), s["pcascode_bias"],
                   diode(part.pcas_bias)),
            Branch("P shift device gate", "n", count(n_master, b["shift"][0]), b["shift"][0], diode(shift_p)),
            Branch("N diode stack", "p", count(p_master, self.control.stack_n), self.control.stack_n,
                   lambda corner, current: solver.stack_voltage(self.models, design.nfet, corner, n_stack, current)),
            Branch("tail reference", "p", count(p_master, s["reference"]), s["reference"],
                   diode(part.tail_reference)),
            Branch("NMOS cascode gate", "p", count(p_master, s["ncascode_bias"]), s["ncascode_bias"],
                   diode(part.ncas_bias)),
            Branch("tail switch gate", "p", count(p_master, s["switch_bias"]), s["switch_bias"], stacked(switch)),
            Branch("N shift device gate", "p", count(p_master, b["shift"][1]), b["shift"][1], diode(shift_n)),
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

    def masters(self):
        """The least master finger counts that bring each diode stack within the allowance at the first corner.

        Each branch gets the finger count nearest its target with the output's VDS error at that corner taken
        in, so the stacks are right at tt and every branch's error elsewhere is its mirror's own.
        """
        b = self.design.bias
        nominal = np.array([self.models.corner_index(self.corners[0])])
        branches = self._loads(1, 1)
        chosen = {}
        for side, stack in (("n", "P diode stack"), ("p", "N diode stack")):
            own = [branch for branch in branches if branch.side == side]
            if side == "p":
                feed = self._mirror("n", chosen["n"][0], chosen["n"][1][0], self.ibias, nominal)
                reference = float(feed[0])
            else:
                reference = self.ibias
            best = None
            for master in range(1, b["master_fingers_max"] + 1):
                counts = self._counts(side, master, own, reference, nominal)
                if side == "n":
                    own[0].fingers = counts[0][0]
                error = {branch.name: abs(current / branch.target - 1) for branch, (_, current) in zip(own, counts)}
                # the stacks set the quiescent current, so they get the finer allowance
                share = {name: error[name] / (b["stack_error"] if name == stack else b["branch_error"])
                         for name in error}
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
            chosen[side] = best
        self.branches = chosen["n"][1] + chosen["p"][1]
        return chosen["n"][0], chosen["p"][0]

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
