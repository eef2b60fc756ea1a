from finch.generators.params import BIAS_PORTS
from finch.generators.part import Part


def bias_module(b):
    part = Part("bias", BIAS_PORTS)
    fet = part.fet
    loads = {
        "pm": [("pmaster", "pm", "pm", "vdd", "vdd", b.p_master)],
        "vbp": [("d1p", "p1", "p1", "vdd", "vdd", b.stack_p[0]), ("d2p", "vbp", "vbp", "p1", "vdd", b.stack_p[1])],
        "vbfp": [("fr", "vbfp", "vbfp", "vdd", "vdd", b.fold_reference)],
        "vbcp": [("cb", "vbcp", "vbcp", "vdd", "vdd", b.pcascode_reference)],
        "vsp": [("spa", "spm", "spm", "vdd", "vdd", b.shift_p_chain[0]),
                ("spb", "spm", "spm", "vsp", "vss", b.shift_p_chain[1])],
        "vbn": [("d1n", "n1", "n1", "vss", "vss", b.stack_n[0]), ("d2n", "vbn", "vbn", "n1", "vss", b.stack_n[1])],
        "vbt": [("tr", "vbt", "vbt", "vss", "vss", b.tail_reference)],
        "vbcn": [("nb", "vbcn", "vbcn", "vss", "vss", b.ncascode_reference)],
        "vsw": [("w1", "swm", "swm", "vss", "vss", b.switch_diodes[0]),
                ("w2", "vsw", "vsw", "swm", "vss", b.switch_diodes[1])],
        "vsn": [("sna", "sn1", "sn1", "vss", "vss", b.shift_n_chain[0]),
                ("snb", "vsn", "vsn", "sn1", "vss", b.shift_n_chain[1])],
    }

    # IBIAS into the NMOS master; each branch feeds its line's load
    fet("nmaster", "ibias", "ibias", "vss", "vss", b.n_master)
    for k, branch in enumerate(b.branches):
        if branch.device.p:
            fet(f"b{k}", branch.line, "pm", "vdd", "vdd", branch.device)
        else:
            fet(f"b{k}", branch.line, "ibias", "vss", "vss", branch.device)
        for load in loads[branch.line]:
            fet(*load)
    return part.module
