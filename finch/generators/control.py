from finch.generators import logic
from finch.generators.params import CONTROL_PORTS
from finch.generators.part import Part


def control_module(c):
    part = Part("control", CONTROL_PORTS)
    for group, listing in logic.CONTROL.items():
        for device in logic.devices(listing, getattr(c, group)):
            part.device(device)
    return part.module
