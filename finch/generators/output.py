from finch.generators.params import OUTPUT_PORTS
from finch.generators.part import Part


def output_module(o):
    part = Part("output", OUTPUT_PORTS)
    for unit in range(o.units):
        for finger in range(o.mp.fingers):
            part.fet(f"mp{unit}_{finger}", "xp", "gp", "vdd", "vdd", o.mp, 1)
        for finger in range(o.mn.fingers):
            part.fet(f"mn{unit}_{finger}", "xn", "gn", "vss", "vss", o.mn, 1)
    part.fet("sp", "we", "vsp", "xp", "vdd", o.shift_p)
    part.fet("sn", "we", "vsn", "xn", "vss", o.shift_n)
    return part.module
