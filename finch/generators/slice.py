from finch.generators import logic
from finch.generators.params import SLICE_PORTS
from finch.generators.part import Part


def slice_module(s):
    part = Part("slice", SLICE_PORTS)
    fet = part.fet

    # input pairs, tail and tail switch
    fet("t", "tail", "vbt_slice", "vss", "vss", s.tail)
    fet("u1", "fo", "vset", "tail", "vss", s.upper)
    fet("u2", "fd", "sense", "tail", "vss", s.upper)
    fet("sw", "sn", "hold", "tail", "vss", s.tail_switch)
    fet("n1", "na", "vset", "sn", "vss", s.native)
    fet("n2", "nb", "sense", "sn", "vss", s.native)
    fet("s1", "na", "swg", "fo", "vdd", s.series)
    fet("s2", "nb", "swg", "fd", "vdd", s.series)

    # folded cascode and floating control pair, on the slice's own copies of the bias lines
    fet("f1", "fo", "vbfp_slice", "vdd", "vdd", s.fold)
    fet("f2", "fd", "vbfp_slice", "vdd", "vdd", s.fold)
    fet("c1", "gp_slice", "vbcp_slice", "fo", "vdd", s.pcascode)
    fet("c2", "d", "vbcp_slice", "fd", "vdd", s.pcascode)
    fet("mcp", "gn", "vbp_slice", "gp", "vdd", s.mcp)
    fet("mcn", "gp", "vbn_slice", "gn", "vss", s.mcn)
    fet("k1", "gn_slice", "vbcn_slice", "so_slice", "vss", s.ncascode)
    fet("k2", "d", "vbcn_slice", "sd", "vss", s.ncascode)
    fet("m1", "so_slice", "d", "vss", "vss", s.mirror)
    fet("m2", "sd", "d", "vss", "vss", s.mirror)

    # tail hold and disable
    for device in logic.devices(logic.SLICE_HOLD, s.hold) + logic.devices(logic.SLICE_DISABLE, s.disable):
        part.device(device)
    return part.module
