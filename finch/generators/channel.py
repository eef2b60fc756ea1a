import io
import os
import pathlib
import re
import time

import hdl21 as h

from finch import netlist
from finch.generators import params
from finch.generators.bias import bias_module
from finch.generators.control import control_module
from finch.generators.output import output_module
from finch.generators.params import SLICE_BITS
from finch.generators.part import MIM_M3
from finch.generators.replica import replica_module
from finch.generators.slice import slice_module

# the shared bias lines of every slice
LINES = ("vbp", "vbn", "vbfp", "vbt", "vbcp", "vbcn")


def channel_module(c):
    top = h.Module(name="channel")
    ports = {name: top.add(h.Port(name=name)) for name in ("VDD", "VSS", "VSET", "WE", "SENSE", "IOUT", "IBIAS")}
    select = top.add(h.Port(name="SLICE", width=SLICE_BITS))
    ports["RANGE"] = top.add(h.Port(name="RANGE"))
    nets = {}

    def net(name):
        if name in ports:
            return ports[name]
        if name not in nets:
            nets[name] = top.add(h.Signal(name=name))
        return nets[name]

    def place(name, module, connections):
        top.add(module(**{port: net(node) if isinstance(node, str) else node for port, node in connections.items()}),
                name=name)

    supplies = {"vdd": "VDD", "vss": "VSS"}
    lines = {line: line for line in LINES}
    place("bias", bias_module(c.bias), {**supplies, "ibias": "IBIAS", **lines, "vsw": "vsw", "vsp": "vsp",
                                        "vsn": "vsn"})
    part = slice_module(c.slice)
    for k in range(c.slices):
        place(f"slice{k}", part, {**supplies, "vset": "VSET", "sense": "SENSE", "gp": "gp", "gn": "gn", **lines,
                                  "swg": "swg", "hold": "hold", "so": "so", "en": f"en{k}", "enb": f"enb{k}"})
    place("output", output_module(c.output), {**supplies, "we": "WE", "gp": "gp", "gn": "gn", "vsp": "vsp",
                                              "vsn": "vsn", "xp": "xp", "xn": "xn"})
    place("replica", replica_module(c.replica), {**supplies, "iout": "IOUT", "gp": "gp", "gn": "gn", "xp": "xp",
                                                 "xn": "xn", "steer": "steer", "steerb": "steerb", "cutpg": "cutp",
                                                 "cutng": "cutn", "pullpg": "pullp", "pullng": "pulln", "vbfp": "vbfp",
                                                 "vbt": "vbt", "vbcp": "vbcp", "vbcn": "vbcn"})
    enables = {f"en{k}": f"en{k}" for k in range(c.slices)} | {f"enb{k}": f"enb{k}" for k in range(c.slices)}
    select = {f"slice_{bit}": select[bit] for bit in reversed(range(SLICE_BITS))}
    place("control", control_module(c.control), {**supplies, **select, "range": "RANGE", "vset": "VSET",
                                                  "vbt": "vbt", "vsw": "vsw", "vbfp": "vbfp", "vbcp": "vbcp",
                                                  "steer": "steer", "steerb": "steerb", "cutp": "cutp", "cutn": "cutn",
                                                  "pullp": "pullp", "pulln": "pulln", "swg": "swg", "hold": "hold",
                                                  **enables})
    for k in range(c.compensation.units):
        unit = MIM_M3(w=c.compensation.side, l=c.compensation.side)
        top.add(unit(p=net("WE"), n=net("so")), name=f"cc{k}")
    return top


def spice(c):
    """The channel netlist as Hdl21 writes it, under the title line instead of its own header.

    Hdl21 quotes every parameter, and ngspice evaluates a quoted value as an expression, which took about seven
    seconds of every load of the channel. Plain numbers are therefore written without their quotes.
    """
    text = io.StringIO()
    h.netlist(channel_module(c), text, fmt="spice")
    text = re.sub(r"=\'([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\'", r"=\1", text.getvalue())
    lines = text.splitlines()
    while lines and (lines[0].startswith("*") or not lines[0].strip()):
        lines.pop(0)
    return netlist.title(c.source, "Hdl21") + "\n\n" + "\n".join(lines) + "\n"


def _shown(path):
    """The sizes file as the title line names it: relative to the working folder when inside it."""
    relative = os.path.relpath(path)
    return path if relative.startswith("..") else relative


def write(sizes="build/size/channel.json", out="build/netlist", echo=print):
    """Both netlists of the channel, written only once both are built."""
    start = time.process_time()
    c = params.load(sizes, _shown(str(sizes)))
    texts = {"channel.spice": spice(c), "channel.plain.spice": netlist.text(c)}
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        partial = out / (name + ".part")
        partial.write_text(text)
        partial.replace(out / name)
    echo("netlist: wrote " + ", ".join(str(out / name) for name in texts)
         + f"; {time.process_time() - start:.1f} s CPU")
