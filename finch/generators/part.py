"""Hdl21 module building shared by the part generators."""

import hdl21 as h
from sky130_hdl21.primitives import MIM_M3, NMOS_1p8V_LOW, NMOS_3p3V_NAT, PMOS_1p8V_LOW

from finch.generators.params import KIT

PRIMITIVES = {KIT + "pfet_01v8_lvt": PMOS_1p8V_LOW, KIT + "nfet_01v8_lvt": NMOS_1p8V_LOW,
              KIT + "nfet_03v3_nvt": NMOS_3p3V_NAT}


class Part:
    """An Hdl21 module with its ports in order and its nets made on first use."""

    def __init__(self, name, ports):
        self.module = h.Module(name=name)
        for port in ports:
            self.module.add(h.Port(name=port))

    def net(self, name):
        found = self.module.get(name)
        return found if found is not None else self.module.add(h.Signal(name=name))

    def fet(self, name, drain, gate, source, bulk, fet, fingers=None):
        device = PRIMITIVES[fet.cell](w=fet.width, l=fet.length, m=fet.fingers if fingers is None else fingers)
        self.module.add(device(d=self.net(drain), g=self.net(gate), s=self.net(source), b=self.net(bulk)), name=name)

    def mim(self, name, plus, minus, capacitor):
        for k in range(capacitor.units):
            unit = MIM_M3(w=capacitor.side, l=capacitor.side)
            self.module.add(unit(p=self.net(plus), n=self.net(minus)), name=f"{name}{k}")
