from finch.generators import logic
from finch.generators.params import CONTROL_PORTS
from finch.generators.part import Part


def control_module(c):
    part = Part("control", CONTROL_PORTS)
    for each in logic.transistors(c):
        part.fet(each.name, each.drain, each.gate, each.source, each.bulk, each.fet)
    return part.module
