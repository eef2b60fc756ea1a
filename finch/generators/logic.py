"""Transistors of the control part, which both the Hdl21 generator and the plain writer draw as listed here."""

import dataclasses

from finch.generators.params import SLICE_BITS


@dataclasses.dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    fet: object


# pull-down networks of the decoder gates: enb<k> is low while SLICE >= k; a tuple is ("s" | "p", branches...)
DECODER = {
    1: ("p", "slice_2", "slice_1", "slice_0"),
    2: ("p", "slice_2", "slice_1"),
    3: ("p", "slice_2", ("s", "slice_1", "slice_0")),
    4: "slice_2",
    5: ("s", "slice_2", ("p", "slice_1", "slice_0")),
    6: ("s", "slice_2", "slice_1"),
    7: ("s", "slice_2", "slice_1", "slice_0"),
}


def _dual(network):
    if isinstance(network, str):
        return network
    kind, *branches = network
    return ("p" if kind == "s" else "s", *(_dual(branch) for branch in branches))


def _network(devices, network, top, bottom, prefix, fet, rail):
    """Devices of a series-parallel network from top to bottom, named prefix0, prefix1 and so on."""
    if isinstance(network, str):
        drain, source = (bottom, top) if fet.p else (top, bottom)
        devices.append(Transistor(f"{prefix}{len(devices)}", drain, network, source, rail, fet))
        return
    kind, *branches = network
    if kind == "p":
        for branch in branches:
            _network(devices, branch, top, bottom, prefix, fet, rail)
        return
    for k, branch in enumerate(branches):
        below = bottom if k == len(branches) - 1 else f"{prefix}m{len(devices)}"
        _network(devices, branch, top, below, prefix, fet, rail)
        top = below


def transistors(control):
    p, n = control.gate_p, control.gate_n
    found = []

    def inverter(name, output, source):
        found.extend([Transistor(f"{name}p", output, source, "vdd", "vdd", p),
                      Transistor(f"{name}n", output, source, "vss", "vss", n)])

    # range buffers and the series switch gate
    inverter("rb", "rangeb", "range_in")
    inverter("ra", "range", "rangeb")
    inverter("sg", "swg", "vdd")

    # thermometer decoder; slice 0 always conducts
    inverter("e0b", "enb0", "vdd")
    for k in range(1, 2 ** SLICE_BITS):
        pull_down, pull_up = [], []
        _network(pull_down, DECODER[k], f"enb{k}", "vss", f"d{k}n", n, "vss")
        _network(pull_up, _dual(DECODER[k]), "vdd", f"enb{k}", f"d{k}p", p, "vdd")
        found.extend(pull_up + pull_down)
    for k in range(2 ** SLICE_BITS):
        inverter(f"e{k}", f"en{k}", f"enb{k}")
    return found
