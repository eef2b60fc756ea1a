"""Devices of the slice disable and of the control part, which no sizing step draws.

Each is listed as (name, drain, gate, source, bulk), or (name, plus, minus) for a MIM capacitor, and takes its size
from the table of channel.json's logic section with the same name. The Hdl21 generators and the plain writer draw
these lists as they stand.
"""

import dataclasses


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    size: object


# slice disable: each bias line reaches the slice through a link and is pulled off behind it; the output branch joins
# the shared gate lines and cascode source through links
SLICE_DISABLE = (
    ("linkn_vbt", "vbt", "en", "vbt_slice", "vss"),
    ("pull_vbt", "vbt_slice", "enb", "vss", "vss"),
    ("linkn_vbcn", "vbcn", "en", "vbcn_slice", "vss"),
    ("pull_vbcn", "vbcn_slice", "enb", "vss", "vss"),
    ("linkn_vbn", "vbn", "en", "vbn_slice", "vss"),
    ("linkp_vbn", "vbn", "enb", "vbn_slice", "vdd"),
    ("pull_vbn", "vbn_slice", "enb", "vss", "vss"),
    ("linkn_vbp", "vbp", "en", "vbp_slice", "vss"),
    ("linkp_vbp", "vbp", "enb", "vbp_slice", "vdd"),
    ("pull_vbp", "vbp_slice", "en", "vdd", "vdd"),
    ("linkp_vbfp", "vbfp", "enb", "vbfp_slice", "vdd"),
    ("pull_vbfp", "vbfp_slice", "en", "vdd", "vdd"),
    ("linkp_vbcp", "vbcp", "enb", "vbcp_slice", "vdd"),
    ("pull_vbcp", "vbcp_slice", "en", "vdd", "vdd"),
    ("pull_fo", "fo", "enb", "vss", "vss"),
    ("pull_fd", "fd", "enb", "vss", "vss"),
    ("pull_d", "d", "enb", "vss", "vss"),
    ("linkn_gp", "gp_slice", "en", "gp", "vss"),
    ("linkp_gp", "gp_slice", "enb", "gp", "vdd"),
    ("linkn_gn", "gn_slice", "en", "gn", "vss"),
    ("linkp_gn", "gn_slice", "enb", "gn", "vdd"),
    ("linkn_so", "so_slice", "en", "so", "vss"),
)


# the cut pair's tail held high while the series switches are open
SLICE_HOLD = (
    ("h", "vdd", "swg", "sn", "vss"),
)


def _gates():
    """SLICE decoder: enb<k> falls once SLICE reaches k, and an inverter drives en<k> from it."""
    devices = [
        ("en0_tie", "en0", "vss", "vdd", "vdd"),
        ("enb0_tie", "enb0", "vdd", "vss", "vss"),
        # NOR3
        ("enb1_p0", "enb1_0", "slice_2", "vdd", "vdd"), ("enb1_n0", "enb1", "slice_2", "vss", "vss"),
        ("enb1_p1", "enb1_1", "slice_1", "enb1_0", "vdd"), ("enb1_n1", "enb1", "slice_1", "vss", "vss"),
        ("enb1_p2", "enb1", "slice_0", "enb1_1", "vdd"), ("enb1_n2", "enb1", "slice_0", "vss", "vss"),
        # NOR2
        ("enb2_p0", "enb2_0", "slice_2", "vdd", "vdd"), ("enb2_n0", "enb2", "slice_2", "vss", "vss"),
        ("enb2_p1", "enb2", "slice_1", "enb2_0", "vdd"), ("enb2_n1", "enb2", "slice_1", "vss", "vss"),
        # AOI21: not (slice_2 or slice_1 and slice_0)
        ("enb3_p0", "enb3_p", "slice_2", "vdd", "vdd"), ("enb3_p1", "enb3", "slice_1", "enb3_p", "vdd"),
        ("enb3_p2", "enb3", "slice_0", "enb3_p", "vdd"), ("enb3_n0", "enb3", "slice_1", "enb3_n", "vss"),
        ("enb3_n1", "enb3_n", "slice_0", "vss", "vss"), ("enb3_n2", "enb3", "slice_2", "vss", "vss"),
        # inverter
        ("enb4_p", "enb4", "slice_2", "vdd", "vdd"), ("enb4_n", "enb4", "slice_2", "vss", "vss"),
        # OAI21: not (slice_2 and (slice_1 or slice_0))
        ("enb5_p0", "enb5", "slice_2", "vdd", "vdd"), ("enb5_p1", "enb5_p", "slice_1", "vdd", "vdd"),
        ("enb5_p2", "enb5", "slice_0", "enb5_p", "vdd"), ("enb5_n0", "enb5_n", "slice_2", "vss", "vss"),
        ("enb5_n1", "enb5", "slice_1", "enb5_n", "vss"), ("enb5_n2", "enb5", "slice_0", "enb5_n", "vss"),
        # NAND2
        ("enb6_p0", "enb6", "slice_2", "vdd", "vdd"), ("enb6_n0", "enb6", "slice_2", "enb6_0", "vss"),
        ("enb6_p1", "enb6", "slice_1", "vdd", "vdd"), ("enb6_n1", "enb6_0", "slice_1", "vss", "vss"),
        # NAND3
        ("enb7_p0", "enb7", "slice_2", "vdd", "vdd"), ("enb7_n0", "enb7", "slice_2", "enb7_0", "vss"),
        ("enb7_p1", "enb7", "slice_1", "vdd", "vdd"), ("enb7_n1", "enb7_0", "slice_1", "enb7_1", "vss"),
        ("enb7_p2", "enb7", "slice_0", "vdd", "vdd"), ("enb7_n2", "enb7_1", "slice_0", "vss", "vss"),
    ]
    for k in range(1, 8):
        devices += [(f"en{k}_p", f"en{k}", f"enb{k}", "vdd", "vdd"), (f"en{k}_n", f"en{k}", f"enb{k}", "vss", "vss")]
    return tuple(devices)


DECODER = _gates()

# RANGE logic: steering lines switch at once; the cut switches close slowly through starved stages on MIM loads,
# and each pull follows its cut switch through an interlock
RANGE = (
    ("low_p", "low", "range", "vdd", "vdd"), ("low_n", "low", "range", "vss", "vss"),
    ("high_p", "high", "low", "vdd", "vdd"), ("high_n", "high", "low", "vss", "vss"),
    ("steer_p", "steer", "low", "vdd", "vdd"), ("steer_n", "steer", "low", "vss", "vss"),
    ("steerb_p", "steerb", "high", "vdd", "vdd"), ("steerb_n", "steerb", "high", "vss", "vss"),
    ("cutp_up", "cutp", "low", "vdd", "vdd"), ("cutp_down", "cutp", "low", "cutp_tail", "vss"),
    ("cutp_source", "cutp_tail", "vbt", "vss", "vss"),
    ("cutn_down", "cutn", "high", "vss", "vss"), ("cutn_up", "cutn", "high", "cutn_tail", "vdd"),
    ("cutn_source", "cutn_tail", "vbfp", "vdd", "vdd"),
    ("pullp_p0", "pullp", "high", "vdd", "vdd"), ("pullp_p1", "pullp", "cutp", "vdd", "vdd"),
    ("pullp_n0", "pullp", "high", "pullp_0", "vss"), ("pullp_n1", "pullp_0", "cutp", "pullp_1", "vss"),
    ("pullp_source0", "pullp_1", "vbt", "pullp_2", "vss"), ("pullp_source1", "pullp_2", "vbt", "pullp_3", "vss"),
    ("pullp_source2", "pullp_3", "vbt", "vss", "vss"),
    ("pulln_n0", "pulln", "low", "vss", "vss"), ("pulln_n1", "pulln", "cutn", "vss", "vss"),
    ("pulln_p0", "pulln", "low", "pulln_0", "vdd"), ("pulln_p1", "pulln_0", "cutn", "pulln_1", "vdd"),
    ("pulln_source0", "pulln_1", "vbfp", "pulln_2", "vdd"), ("pulln_source1", "pulln_2", "vbfp", "vdd", "vdd"),
    ("cap_cutp", "cutp", "vss"),
    ("cap_cutn", "cutn", "vss"),
)

# switch control: a replica of one native device under a copy of the folding source trips a comparator while the
# folding node still has about 0.1 V of room; its driver moves swg slowly, and the tail-switch gates (hold) follow vsw
# while the series switches are closed and fall to VSS while they are open
SWITCH_CONTROL = (
    ("rta", "rt", "vbt", "t1", "vss"),
    ("rtb", "t1", "vbt", "t2", "vss"),
    ("rtc", "t2", "vbt", "t3", "vss"),
    ("rtd", "t3", "vbt", "t4", "vss"),
    ("rte", "t4", "vbt", "vss", "vss"),
    ("ru", "vdd", "vset", "rt", "vss"),
    ("rwa", "rsa", "vsw", "rt", "vss"),
    ("rwb", "rsb", "vsw", "rt", "vss"),
    ("rna", "rf", "vset", "rsa", "vss"),
    ("rnb", "vdd", "vset", "rsb", "vss"),
    ("rfa", "rf", "vbfp", "f1", "vdd"),
    ("rfb", "f1", "vbfp", "vdd", "vdd"),
    # the cascode copy runs at about a tenth of the slice cascode's density, so rf sits below the folding node and
    # the replica's room is spent while the pair still has about 0.1 V
    ("rc", "cb", "vbcp", "rf", "vdd"),
    ("rd", "cb", "cb", "vss", "vss"),

    # comparator; the rsa side is 12:2 while closed and 6:2 while open, and the steered fingers keep their current,
    # so cs sees no charge step when the state changes
    ("q1", "x1", "rsa", "cs", "vss"),
    ("q1h", "ch", "rsa", "cs", "vss"),
    ("qc", "x1", "closed", "ch", "vss"),
    ("qo", "vdd", "opened", "ch", "vss"),
    ("q2", "x2", "rsb", "cs", "vss"),
    ("ct", "cs", "cb", "vss", "vss"),
    ("p1", "x1", "x1", "vdd", "vdd"),
    ("p2", "x2", "x1", "vdd", "vdd"),
    # the extra sink while closed latches y, and the gate capacitor on y keeps the schmitt's output step from
    # carrying y back across its threshold
    ("p3", "y", "x2", "vdd", "vdd"),
    ("n3", "y", "cb", "vss", "vss"),
    ("n5", "y", "closed", "yl", "vss"),
    ("n4", "yl", "cb", "vss", "vss"),
    ("yc", "vss", "y", "vss", "vss"),

    # schmitt inverter
    ("sp1", "su", "y", "vdd", "vdd"),
    ("sp2", "closed", "y", "su", "vdd"),
    ("sp3", "vss", "closed", "su", "vdd"),
    ("sn1", "sd", "y", "vss", "vss"),
    ("sn2", "closed", "y", "sd", "vss"),
    ("sn3", "vdd", "closed", "sd", "vss"),
    ("op", "opened", "closed", "vdd", "vdd"),
    ("on", "opened", "closed", "vss", "vss"),

    # local bias of the driver and the hold line; no switched device may hang on vbfp or vbt, or have its source on
    # cb, because a source that swings by the supply kicks the gate line and makes each event ring
    ("dra", "pb", "cb", "r1", "vss"),
    ("drb", "r1", "cb", "vss", "vss"),
    ("dd", "pb", "pb", "vdd", "vdd"),
    ("de", "nb", "pb", "vdd", "vdd"),
    ("nd", "nb", "nb", "vss", "vss"),

    # switch gate driver
    ("dp", "drive_p", "closed", "vdd", "vdd"),
    ("dl", "swg", "pb", "drive_p", "vdd"),
    ("dn", "swg", "closed", "drive_n", "vss"),
    ("dm", "drive_n", "cb", "vss", "vss"),

    # hold is charged from vsw through a mirror of a few nA, because a plain pass device drew the charge of the eight
    # tail-switch gates from vsw at once, dipped it by 0.1 V and made the replica reopen the switches
    ("gra", "gh", "nb", "g1", "vss"),
    ("grb", "g1", "nb", "vss", "vss"),
    ("gd", "gh", "gh", "vsw", "vdd"),
    ("gl", "hold_p", "gh", "vsw", "vdd"),
    ("hp", "hold", "swg", "hold_p", "vdd"),
    ("hn", "hold", "swg", "hold_n", "vss"),
    ("hm", "hold_n", "nb", "vss", "vss"),
)

# the control part's groups, in the order they are drawn, by their logic section name
CONTROL = {"decoder": DECODER, "range": RANGE, "switch_control": SWITCH_CONTROL}

def devices(listing, sizes):
    return [Device(name, tuple(nodes), sizes[name]) for name, *nodes in listing]
