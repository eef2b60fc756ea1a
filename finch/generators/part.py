"""Hdl21 module building shared by the part generators."""

import hdl21 as h
from sky130_hdl21.primitives import MIM_M3, NMOS_1p8V_LOW, NMOS_3p3V_NAT, PMOS_1p8V_LOW

from finch.generators.params import KIT, Mim

PRIMITIVES = {KIT + "pfet_01v8_lvt": PMOS_1p8V_LOW, KIT + "nfet_01v8_lvt": NMOS_1p8V_LOW,
              KIT + "nfet_03v3_nvt": NMOS_3p3V_NAT}


class Part:
    """An Hdl21 module with its ports in order and its nets made on first use."""

    def __init__(self, name, ports):
        self.module = h.Module(name=name)
        self.nets = {port: self.module.add(h.Port(name=port)) for port in ports}
        self.instances = set()

    def net(self, name):
        if name in self.instances:
            raise ValueError(f"{self.module.name}: net {name} has the name of an instance")
        if name not in self.nets:
            self.nets[name] = self.module.add(h.Signal(name=name))
        return self.nets[name]

    def add(self, instance, name):
        # Hdl21 keeps nets and instances in one namespace and lets a later one shadow the earlier
        if name in self.nets or name in self.instances:
            raise ValueError(f"{self.module.name}: instance {name} has the name of a net or another instance")
        self.instances.add(name)
        self.module.add(instance, name=name)

    def fet(self, name, drain, gate, source, bulk, fet, fingers=None):
        geometry = {key: h.Literal(text) for key, text in fet.diffusion().items()}
        device = PRIMITIVES[fet.cell](w=fet.width, l=fet.length, **geometry,
                                      m=fet.fingers if fingers is None else fingers)
        self.add(device(d=self.net(drain), g=self.net(gate), s=self.net(source), b=self.net(bulk)), name)

    def mim(self, name, plus, minus, capacitor):
        for k in range(capacitor.units):
            unit = MIM_M3(w=capacitor.side, l=capacitor.side)
            self.add(unit(p=self.net(plus), n=self.net(minus)), f"{name}{k}")

    def device(self, device):
        if isinstance(device.size, Mim):
            self.mim(device.name, *device.nodes, device.size)
        else:
            self.fet(device.name, *device.nodes, device.size)
