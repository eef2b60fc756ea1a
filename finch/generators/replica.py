from finch.generators.params import REPLICA_PORTS
from finch.generators.part import Part


def _regulator(part, polarity, r):
    fet = part.fet
    prefix = f"r{polarity}"
    own, other, output = ("yp", "xp", "cp") if polarity == "p" else ("yn", "xn", "cn")
    tail, fo, fd, v, d, so, sd = (prefix + node for node in ("tail", "fo", "fd", "v", "d", "so", "sd"))
    fet(f"{prefix}t", tail, "vbt", "vss", "vss", r.tail)
    for finger in range(r.input.fingers):
        fet(f"{prefix}a{finger}", fd, own, tail, "vss", r.input, 1)
        fet(f"{prefix}b{finger}", fo, other, tail, "vss", r.input, 1)
    fet(f"{prefix}f1", fo, "vbfp", "vdd", "vdd", r.fold)
    fet(f"{prefix}f2", fd, "vbfp", "vdd", "vdd", r.fold)
    fet(f"{prefix}c1", v, "vbcp", fo, "vdd", r.pcascode)
    fet(f"{prefix}c2", d, "vbcp", fd, "vdd", r.pcascode)
    fet(f"{prefix}k1", v, "vbcn", so, "vss", r.ncascode)
    fet(f"{prefix}k2", d, "vbcn", sd, "vss", r.ncascode)
    fet(f"{prefix}m1", so, d, "vss", "vss", r.mirror)
    fet(f"{prefix}m2", sd, d, "vss", "vss", r.mirror)
    fet(f"{prefix}s", output, v, "vss", "vss", r.second)
    fet(f"{prefix}l", output, "vbfp", "vdd", "vdd", r.second_source)
    part.mim(f"{prefix}cc", output, so, r.capacitor)


def replica_module(r):
    part = Part("replica", REPLICA_PORTS)
    fet = part.fet

    # units with their cascodes and steering switches; unit 0 is the centre unit on the output gate lines
    for unit in range(r.units):
        drain_p, drain_n = ("yp", "yn") if unit == 0 else (f"dp{unit}", f"dn{unit}")
        gate_p, gate_n = ("gp", "gn") if unit == 0 else ("gpc", "gnc")
        for finger in range(r.rp.fingers):
            fet(f"rp{unit}_{finger}", drain_p, gate_p, "vdd", "vdd", r.rp, 1)
        for finger in range(r.rn.fingers):
            fet(f"rn{unit}_{finger}", drain_n, gate_n, "vss", "vss", r.rn, 1)
        to_iout_p, to_dump_p = ("vss", "vdd") if unit == 0 else ("steer", "steerb")
        to_iout_n, to_dump_n = ("vdd", "vss") if unit == 0 else ("steerb", "steer")
        fet(f"cp{unit}", f"kp{unit}", "cp", drain_p, "vdd", r.cascode_p)
        fet(f"tp{unit}", "iout", to_iout_p, f"kp{unit}", "vdd", r.steering_p)
        fet(f"ep{unit}", "vss", to_dump_p, f"kp{unit}", "vdd", r.steering_p)
        fet(f"cn{unit}", f"kn{unit}", "cn", drain_n, "vss", r.cascode_n)
        fet(f"tn{unit}", "iout", to_iout_n, f"kn{unit}", "vss", r.steering_n)
        fet(f"en{unit}", "vdd", to_dump_n, f"kn{unit}", "vss", r.steering_n)

    # gate cut of units 1 to 9
    fet("cutp", "gpc", "cutpg", "gp", "vdd", r.cut_p)
    fet("cutn", "gnc", "cutng", "gn", "vss", r.cut_n)
    above_p, above_n = "vdd", "vss"
    for level in range(r.pull_stack):
        below_p = "gpc" if level == r.pull_stack - 1 else f"pullpm{level}"
        below_n = "gnc" if level == r.pull_stack - 1 else f"pullnm{level}"
        fet(f"pullp{level}", below_p, "pullpg", above_p, "vdd", r.pull_p)
        fet(f"pulln{level}", below_n, "pullng", above_n, "vss", r.pull_n)
        above_p, above_n = below_p, below_n

    # regulating amplifiers onto the cascode gate lines
    _regulator(part, "p", r.regulator_p)
    _regulator(part, "n", r.regulator_n)
    return part.module
