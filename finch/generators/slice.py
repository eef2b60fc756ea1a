from finch.generators.params import SLICE_PORTS
from finch.generators.part import Part


def slice_module(s):
    part = Part("slice", SLICE_PORTS)
    fet = part.fet

    # input pairs, tail and tail switch
    fet("t", "tail", "tg", "vss", "vss", s.tail)
    fet("u1", "fo", "vset", "tail", "vss", s.upper)
    fet("u2", "fd", "sense", "tail", "vss", s.upper)
    fet("sw", "sn", "vsw", "tail", "vss", s.tail_switch)
    fet("n1", "na", "vset", "sn", "vss", s.native)
    fet("n2", "nb", "sense", "sn", "vss", s.native)
    fet("s1", "na", "swg", "fo", "vdd", s.series)
    fet("s2", "nb", "swg", "fd", "vdd", s.series)

    # folded cascode and floating control pair
    fet("f1", "fo", "fg", "vdd", "vdd", s.fold)
    fet("f2", "fd", "fg", "vdd", "vdd", s.fold)
    fet("c1", "gp", "vbcp", "fo", "vdd", s.pcascode)
    fet("c2", "d", "vbcp", "fd", "vdd", s.pcascode)
    fet("mcp", "gn", "pg", "gp", "vdd", s.mcp)
    fet("mcn", "gp", "ng", "gn", "vss", s.mcn)
    fet("k1", "gn", "vbcn", "so", "vss", s.ncascode)
    fet("k2", "d", "vbcn", "sd", "vss", s.ncascode)
    fet("m1", "so", "d", "vss", "vss", s.mirror)
    fet("m2", "sd", "d", "vss", "vss", s.mirror)

    # disable: gates cut from the shared bias lines and pulled off
    fet("wt", "tg", "en", "vbt", "vss", s.enable_n)
    fet("pt", "tg", "enb", "vss", "vss", s.enable_n)
    fet("wf", "fg", "enb", "vbfp", "vdd", s.enable_p)
    fet("pf", "fg", "en", "vdd", "vdd", s.enable_p)
    fet("wp", "pg", "en", "vbp", "vss", s.enable_n)
    fet("pp", "pg", "en", "vdd", "vdd", s.enable_p)
    fet("wn", "ng", "enb", "vbn", "vdd", s.enable_p)
    fet("pn", "ng", "enb", "vss", "vss", s.enable_n)
    return part.module
