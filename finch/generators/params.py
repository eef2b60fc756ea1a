"""Parameter classes of the channel's parts, filled from the sizes that finch size wrote into channel.json."""

import dataclasses
import json
import math
import pathlib

from finch import FinchError
from finch.generators import logic

KIT = "sky130_fd_pr__"
FETS = ("pfet_01v8_lvt", "nfet_01v8_lvt", "nfet_03v3_nvt")
MIM = KIT + "cap_mim_m3_1"
SLICE_BITS = 3
# diffusion length beside each gate in sky130-hdl21's default expressions
DIFFUSION_UM = 0.29


@dataclasses.dataclass(frozen=True)
class Fet:
    cell: str
    width: float
    length: float
    fingers: int = 1

    @property
    def p(self):
        return self.cell.startswith(KIT + "pfet")

    def diffusion(self):
        """Drain and source areas, perimeters and squares of one finger, in the order the kit's wrapper takes them.

        These are sky130-hdl21's default expressions at nf = 1, evaluated here, because ngspice spends about nine
        seconds expanding the quoted expressions of the whole channel at every load of the netlist.
        """
        w = self.width
        area = f"{w * DIFFUSION_UM:.6g}"
        perimeter = f"{2 * (w + DIFFUSION_UM):.6g}"
        squares = f"{DIFFUSION_UM / w:.6g}"
        return {"ad": area, "As": area, "pd": perimeter, "ps": perimeter, "nrd": squares, "nrs": squares}


@dataclasses.dataclass(frozen=True)
class Mim:
    side: float
    units: int


@dataclasses.dataclass(frozen=True)
class SliceParams:
    tail: Fet
    upper: Fet
    tail_switch: Fet
    native: Fet
    series: Fet
    fold: Fet
    pcascode: Fet
    ncascode: Fet
    mirror: Fet
    mcp: Fet
    mcn: Fet
    # the tail hold's and the disable's devices by name
    hold: dict
    disable: dict


@dataclasses.dataclass(frozen=True)
class OutputParams:
    units: int
    # one finger each; fingers counts the fingers of a unit
    mp: Fet
    mn: Fet
    shift_p: Fet
    shift_n: Fet


@dataclasses.dataclass(frozen=True)
class RegulatorParams:
    input: Fet
    tail: Fet
    fold: Fet
    pcascode: Fet
    ncascode: Fet
    mirror: Fet
    second: Fet
    second_source: Fet
    capacitor: Mim


@dataclasses.dataclass(frozen=True)
class ReplicaParams:
    units: int
    # one finger each, as the output units
    rp: Fet
    rn: Fet
    cascode_p: Fet
    cascode_n: Fet
    steering_p: Fet
    steering_n: Fet
    cut_p: Fet
    cut_n: Fet
    pull_p: Fet
    pull_n: Fet
    pull_stack: int
    regulator_p: RegulatorParams
    regulator_n: RegulatorParams


@dataclasses.dataclass(frozen=True)
class Branch:
    name: str
    line: str
    device: Fet


@dataclasses.dataclass(frozen=True)
class BiasParams:
    n_master: Fet
    p_master: Fet
    branches: tuple
    stack_p: tuple
    stack_n: tuple
    fold_reference: Fet
    pcascode_reference: Fet
    tail_reference: Fet
    ncascode_reference: Fet
    switch_diodes: tuple
    shift_p_chain: tuple
    shift_n_chain: tuple


@dataclasses.dataclass(frozen=True)
class ControlParams:
    # each group's devices by name
    decoder: dict
    range: dict
    switch_control: dict


@dataclasses.dataclass(frozen=True)
class ChannelParams:
    source: str
    slices: int
    slice: SliceParams
    output: OutputParams
    replica: ReplicaParams
    bias: BiasParams
    control: ControlParams
    compensation: Mim



# the lines that the bias block's branches feed, in the slice and part port names
BIAS_LINES = ("pm", "vbp", "vbn", "vbfp", "vbt", "vbcp", "vbcn", "vsw", "vsp", "vsn")


class _Reader:
    def __init__(self, path, data):
        self.path = path
        self.data = data

    def fail(self, key, what):
        raise FinchError(f"{self.path}: {key} {what}")

    def value(self, key):
        node = self.data
        for part in key.split("."):
            if isinstance(node, list) and part.isdigit() and int(part) < len(node):
                node = node[int(part)]
            elif isinstance(node, dict) and part in node:
                node = node[part]
            else:
                self.fail(key, "is missing")
        return node

    def number(self, key):
        value = self.value(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            self.fail(key, f"must be a positive number, not {value!r}")
        return float(value)

    def count(self, key):
        value = self.value(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            self.fail(key, f"must be a whole number of 1 or more, not {value!r}")
        return value

    def text(self, key):
        value = self.value(key)
        if not isinstance(value, str) or not value:
            self.fail(key, "must be a name")
        return value

    def device(self, key):
        name = self.text(key)
        if name not in FETS:
            self.fail(key, f"names {name!r}, which is not one of {', '.join(FETS)}")
        return KIT + name

    def kind(self, kind):
        """Kit cell and finger width of one of the devices table's entries."""
        return self.device(f"devices.{kind}.device"), self.number(f"devices.{kind}.finger_um")

    def fet(self, key, kind=None, fingers="fingers", length="length_um"):
        """A sized device: its own device and finger width where channel.json gives them, else the devices table's."""
        entry = self.value(key)
        if kind is None or (isinstance(entry, dict) and "device" in entry):
            cell, width = self.device(f"{key}.device"), self.number(f"{key}.finger_um")
        else:
            cell, width = self.kind(kind)
        return Fet(cell, width, self.number(f"{key}.{length}"), self.count(f"{key}.{fingers}"))

    def mim(self, key):
        if not isinstance(self.value(key), dict):
            self.fail(key, "must be a table")
        if "device" in self.value(key) and self.text(f"{key}.device").removeprefix(KIT) != MIM.removeprefix(KIT):
            self.fail(f"{key}.device", f"must be {MIM.removeprefix(KIT)}")
        side = self.number(f"{key}.unit_w_um")
        if self.number(f"{key}.unit_l_um") != side:
            self.fail(f"{key}.unit_l_um", "must equal unit_w_um")
        return Mim(side, self.count(f"{key}.units"))


def _sized(read, group, listing):
    """The sizes of a logic group's devices, one entry for each device of its list and no other."""
    key = f"logic.{group}"
    entries = read.value(key)
    if not isinstance(entries, dict):
        read.fail(key, "must be a table of devices")
    names = [name for name, *_ in listing]
    for name in entries:
        if name not in names:
            read.fail(f"{key}.{name}", "is not a device of the generators")
    return {name: read.mim(f"{key}.{name}") if len(nodes) == 2 else read.fet(f"{key}.{name}")
            for name, *nodes in listing}


def _slice(read):
    upper = read.fet("slice.upper_pair")
    return SliceParams(
        tail=read.fet("slice.tail", "nfet"),
        upper=upper,
        tail_switch=Fet(upper.cell, upper.width, read.number("slice.tail_switch.length_um"),
                        read.count("slice.tail_switch.fingers")),
        native=read.fet("slice.native_pair"),
        series=read.fet("slice.series", "pfet"),
        fold=read.fet("slice.folding_source", "pfet"),
        pcascode=read.fet("slice.pcascode", "pfet"),
        ncascode=read.fet("slice.ncascode", "nfet"),
        mirror=read.fet("slice.mirror", "nfet"),
        mcp=read.fet("control.mcp", fingers="fingers_per_slice"),
        mcn=read.fet("control.mcn", fingers="fingers_per_slice"),
        hold=_sized(read, "slice_hold", logic.SLICE_HOLD),
        disable=_sized(read, "slice_disable", logic.SLICE_DISABLE))


def _output(read):
    mp = read.fet("output.mp", fingers="fingers_per_unit")
    mn = read.fet("output.mn", fingers="fingers_per_unit")
    return OutputParams(read.count("output.units"), mp, mn, read.fet("replica.shift_p"), read.fet("replica.shift_n"))


def _regulator(read, key):
    parts = {name: read.fet(f"{key}.{name}") for name in ("input", "tail", "folding_source", "pcascode", "ncascode",
                                                          "mirror", "second", "second_source")}
    parts["fold"] = parts.pop("folding_source")
    return RegulatorParams(**parts, capacitor=read.mim(f"{key}.compensation"))


def _replica(read, output):
    pull = {}
    for side in ("p", "n"):
        key = f"replica.cut.pull_{side}"
        pull[side] = Fet(read.device(f"{key}.device"), read.number(f"{key}.width_um"),
                         read.number(f"{key}.length_um"))
    return ReplicaParams(
        units=output.units,
        rp=output.mp,
        rn=output.mn,
        cascode_p=read.fet("replica.cascode_p"),
        cascode_n=read.fet("replica.cascode_n"),
        steering_p=read.fet("replica.steering_p"),
        steering_n=read.fet("replica.steering_n"),
        cut_p=read.fet("replica.cut.switch_p"),
        cut_n=read.fet("replica.cut.switch_n"),
        pull_p=pull["p"],
        pull_n=pull["n"],
        pull_stack=read.count("replica.cut.pull_p.stacked"),
        regulator_p=_regulator(read, "replica.regulator_p"),
        regulator_n=_regulator(read, "replica.regulator_n"))


def _chain(read, key, kinds):
    lengths = read.value(f"{key}.lengths_um")
    if not isinstance(lengths, list) or len(lengths) != len(kinds):
        read.fail(f"{key}.lengths_um", f"must list {len(kinds)} lengths")
    fingers = read.count(f"{key}.fingers")
    return tuple(Fet(*read.kind(kind), read.number(f"{key}.lengths_um.{k}"), fingers) for k, kind in enumerate(kinds))


def _bias(read):
    n_cell, n_width = read.kind("nfet")
    p_cell, p_width = read.kind("pfet")
    n_length = read.number("bias.n_master.length_um")
    p_length = read.number("bias.p_master.length_um")
    entries = read.value("bias.branches")
    if not isinstance(entries, list) or not entries:
        read.fail("bias.branches", "must list the branches")
    branches = []
    for k in range(len(entries)):
        key = f"bias.branches.{k}"
        side = read.text(f"{key}.side")
        line = read.text(f"{key}.line")
        if line not in BIAS_LINES or side not in ("n", "p"):
            read.fail(key, f"feeds {line!r} from side {side!r}, which the bias part does not draw")
        cell, width, length = (n_cell, n_width, n_length) if side == "n" else (p_cell, p_width, p_length)
        branches.append(Branch(read.text(f"{key}.name"), line, Fet(cell, width, length, read.count(f"{key}.fingers"))))
    if sorted(branch.line for branch in branches) != sorted(BIAS_LINES):
        read.fail("bias.branches", f"must feed each of {', '.join(BIAS_LINES)} once")
    diode = read.number("slice.tail_switch.gate_diode_length_um")
    diode_fingers = read.count("slice.tail_switch.gate_diode_fingers")
    return BiasParams(
        n_master=Fet(n_cell, n_width, n_length, read.count("bias.n_master.fingers")),
        p_master=Fet(p_cell, p_width, p_length, read.count("bias.p_master.fingers")),
        branches=tuple(branches),
        stack_p=_chain(read, "control.stack_p", ("pfet", "pfet")),
        stack_n=_chain(read, "control.stack_n", ("nfet", "nfet")),
        fold_reference=read.fet("bias.references.folding_source", "pfet"),
        pcascode_reference=read.fet("bias.references.pcascode", "pfet"),
        tail_reference=read.fet("bias.references.tail", "nfet"),
        ncascode_reference=read.fet("bias.references.ncascode", "nfet"),
        switch_diodes=(Fet(n_cell, n_width, diode, diode_fingers),) * 2,
        shift_p_chain=_chain(read, "bias.shift_p_chain", ("pfet", "nfet")),
        shift_n_chain=_chain(read, "bias.shift_n_chain", ("nfet", "nfet")))


def _control(read):
    return ControlParams(**{group: _sized(read, group, listing) for group, listing in logic.CONTROL.items()})


def load(path, name=None):
    """The channel's parameters from a channel.json; name is how the netlists' first lines call the file."""
    path = pathlib.Path(path)
    shown = name or str(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FinchError(f"{shown} not found; finch size writes it") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FinchError(f"{shown} cannot be read ({error.__class__.__name__})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise FinchError(f"{shown} is not valid JSON (line {error.lineno}, column {error.colno})") from None
    if not isinstance(data, dict):
        raise FinchError(f"{shown} holds no table of sizes")
    read = _Reader(shown, data)
    slices = read.count("control.slices")
    if slices != 2 ** SLICE_BITS:
        read.fail("control.slices", f"is {slices}, but the {SLICE_BITS}-bit SLICE port selects {2 ** SLICE_BITS}")
    output = _output(read)
    return ChannelParams(
        source=shown,
        slices=slices,
        slice=_slice(read),
        output=output,
        replica=_replica(read, output),
        bias=_bias(read),
        control=_control(read),
        compensation=read.mim("compensation"))


# port order of every part; the channel's own ports are the interface of the cell
CHANNEL_PORTS = ("VDD", "VSS", "VSET", "WE", "SENSE", "IOUT", "IBIAS", "SLICE_2", "SLICE_1", "SLICE_0", "RANGE")
SLICE_PORTS = ("vdd", "vss", "vset", "sense", "gp", "gn", "vbp", "vbn", "vbfp", "vbt", "vbcp", "vbcn", "swg", "hold",
               "so", "en", "enb")
OUTPUT_PORTS = ("vdd", "vss", "we", "gp", "gn", "vsp", "vsn", "xp", "xn")
REPLICA_PORTS = ("vdd", "vss", "iout", "gp", "gn", "xp", "xn", "steer", "steerb", "cutpg", "cutng", "pullpg", "pullng",
                 "vbfp", "vbt", "vbcp", "vbcn")
BIAS_PORTS = ("vdd", "vss", "ibias", "vbp", "vbn", "vbfp", "vbt", "vbcp", "vbcn", "vsw", "vsp", "vsn")
CONTROL_PORTS = ("vdd", "vss", "slice_2", "slice_1", "slice_0", "range", "vset", "vbt", "vsw", "vbfp", "vbcp",
                 "steer", "steerb", "cutp", "cutn", "pullp", "pulln", "swg", "hold",
                 *(f"en{k}" for k in range(2 ** SLICE_BITS)), *(f"enb{k}" for k in range(2 ** SLICE_BITS)))
