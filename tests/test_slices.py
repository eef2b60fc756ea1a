import json
import math
import resource
import tomllib

import pytest

import nodesets
from conftest import ROOT, run_deck

NETLIST = ROOT / "cells/channel.spice"
PORTS = ["vdd", "vss", "vset", "we", "sense", "iout", "ibias", "slice_2", "slice_1", "slice_0", "range"]
PFET = "sky130_fd_pr__pfet_01v8_lvt"
# the output quiescent current may move by this much between one and eight active slices
LIMIT_PCT = 5.0
BENCH = "slices"
# eight slices at the operating point, then one from SWITCH on in a transient, because a second op would start
# again from the stored nodesets, which fit eight slices; one slice is read over the last WINDOW and must have
# moved by less than SETTLED_PCT since an earlier window
SWITCH = 1e-6
STOP = 100e-6
WINDOW = 20e-6
SETTLED_PCT = 0.05


def start_corners():
    table = tomllib.loads((ROOT / "signoff/channel.limits.toml").read_text())
    return {entry["name"]: entry for entry in table["corner"]}


CORNERS = list(start_corners())


def statements(text):
    """Netlist statements in lower case, continuation lines joined and comments dropped."""
    joined = []
    for raw in text.lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError("netlist starts with a continuation line")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subcircuits(text):
    cells, current = {}, None
    for statement in statements(text):
        words = statement.split()
        if words[0] == ".subckt":
            current = cells[words[1]] = {"ports": [word for word in words[2:] if "=" not in word], "instances": []}
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            current["instances"].append(words)
    return cells


def parameters(words):
    found = {}
    for word in words:
        key, sign, value = word.partition("=")
        if sign:
            found[key] = value.strip("'\"")
    return found


def mp_devices(text, top="channel"):
    """The output part's MP devices as (path below the channel instance, device count).

    MP is every pfet_01v8_lvt whose gate is on gp, source on VDD and drain on xp, resolved to the nets of
    the top cell; replica unit 0 shares the gate but not the drain, and SP the drain but not the gate.
    """
    cells = subcircuits(text)
    if top not in cells:
        raise ValueError(f"no subcircuit {top}")
    if cells[top]["ports"] != PORTS:
        raise ValueError(f"{top} has ports {cells[top]['ports']}, not {PORTS}")
    found = []

    def walk(cell, nets, path):
        for words in cells[cell]["instances"]:
            positional = [word for word in words if "=" not in word]
            name, nodes, model = positional[0], positional[1:-1], positional[-1]
            resolved = [nets.get(node, f"{path}{node}") for node in nodes]
            here = f"{path}{name}"
            if model in cells:
                if len(nodes) != len(cells[model]["ports"]):
                    raise ValueError(f"{here} has {len(nodes)} nodes for the {len(cells[model]['ports'])} of {model}")
                walk(model, dict(zip(cells[model]["ports"], resolved)), f"{here}.")
            elif not model.startswith("sky130_fd_pr__"):
                raise ValueError(f"{here} instantiates {model}, which is neither a subcircuit nor a kit device")
            elif model == PFET:
                if len(nodes) != 4:
                    raise ValueError(f"{here} has {len(nodes)} nodes")
                drain, gate, source, _ = (net.rsplit(".", 1)[-1] for net in resolved)
                if (drain, gate, source) == ("xp", "gp", "vdd"):
                    values = parameters(words)
                    found.append((here, int(float(values.get("m", 1))) * int(float(values.get("mult", 1)))))

    walk(top, {port: port for port in PORTS}, "")
    if not found:
        raise ValueError("no pfet between VDD and xp with its gate on gp")
    return found


def figure(log, name):
    """One value printed as name = value; a missing or unreadable one is an error."""
    values = [line.partition(" = ")[2].split() for line in log.splitlines() if line.strip().startswith(f"{name} = ")]
    if len(values) != 1 or not values[0]:
        raise ValueError(f"{name} is printed {len(values)} times")
    value = float(values[0][0])
    if not math.isfinite(value):
        raise ValueError(f"{name} is {values[0][0]}")
    return value


def move_pct(first, second):
    """Greatest over least of two currents, less one, in percent."""
    if not (math.isfinite(first) and math.isfinite(second)) or min(first, second) <= 0:
        raise ValueError(f"currents {first} and {second} must be positive")
    return (max(first, second) / min(first, second) - 1) * 100


def circuit(corner):
    vdd = corner["vdd"]
    sources = [f"vslice{bit} slice_{bit} 0 pwl(0 {vdd} {SWITCH:g} {vdd} {SWITCH + 10e-9:.9g} 0)" for bit in (2, 1, 0)]
    return "\n".join([
        f"output quiescent current at {corner['name']}, eight slices and then one",
        "vsupply vdd 0 {vdd}", "ibias vdd ibias 1e-07", "vset vset 0 {vdd/2}", "cpad we 0 5p", "viout iout 0 0.75",
        *sources, "vrange range 0 0",
        "xchannel vdd 0 vset we we iout ibias slice_2 slice_1 slice_0 range channel"]) + "\n"


def control(corner, devices):
    current = " + ".join(f"abs(@m.xchannel.{path}.m{PFET}[id])" for path, _ in devices)
    return "\n".join([
        nodesets.include(BENCH, corner["name"]),
        ".save v(we) " + " ".join(f"@m.xchannel.{path}.m{PFET}[id]" for path, _ in devices),
        ".control", f"tran 1u {STOP:g}", f"let mp = {current}", "let eight = mp[0]", "echo eight_slices = $&eight",
        f"meas tran one_average avg mp from={STOP - WINDOW:g} to={STOP:g}",
        f"meas tran one_earlier avg mp from={STOP - 3 * WINDOW:g} to={STOP - 2 * WINDOW:g}",
        "echo one_slice = $&one_average", "echo one_slice_earlier = $&one_earlier", ".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def devices(sizing):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing")
    found = mp_devices(NETLIST.read_text())
    output = json.loads((sizing / "channel.json").read_text())["output"]
    assert sum(count for _, count in found) == output["units"] * output["mp"]["fingers_per_unit"]
    return found


@pytest.fixture(scope="module")
def runs(limit_corners, devices, tmp_path_factory):
    found = {}

    def log_of(name):
        if name not in found:
            corner, folder = limit_corners[name], tmp_path_factory.mktemp(f"slices_{name}")
            (folder / "iq_slices.sp").write_text(circuit(corner) + control(corner, devices))
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            found[name] = run_deck(folder / "iq_slices.sp", NETLIST, folder, corner)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
            print(f"slices at {name}: {cpu:.1f} s of CPU")
        return found[name]
    return log_of


def group(name):
    return pytest.param(name, marks=pytest.mark.xdist_group(f"slices {name}"))


@pytest.mark.parametrize("name", [group(name) for name in CORNERS])
def test_quiescent_current_over_slices(runs, name):
    log = runs(name)
    assert not [note for note in nodesets.stepped(log) if "transient op" in note.lower()], "no operating point"
    eight, one, earlier = figure(log, "eight_slices"), figure(log, "one_slice"), figure(log, "one_slice_earlier")
    print(f"{name}: {eight * 1e6:.4f} uA at eight, {one * 1e6:.4f} uA at one, {earlier * 1e6:.4f} uA earlier")
    assert move_pct(one, earlier) <= SETTLED_PCT, \
        f"{name}: one slice still moves, {earlier * 1e6:.4f} uA and then {one * 1e6:.4f} uA"
    assert move_pct(one, eight) <= LIMIT_PCT, f"{name}: {one * 1e6:.4f} uA at one slice, {eight * 1e6:.4f} uA at eight"


@pytest.mark.parametrize("name", [group(name) for name in CORNERS])
def test_start_point_is_current(runs, name):
    notes = nodesets.stepped(runs(name))
    assert not notes, f"the stored start point no longer fits, so python tests/nodesets.py {BENCH} --corner {name} " \
                      f"must be run: {notes}"


# checks of the measurement itself

CHANNEL = """* Hdl21 style: continuations, quoted parameters
.SUBCKT output
+ vdd vss gp gn xp xn we vsp vsn
xmp0
+ xp gp vdd vdd
+ sky130_fd_pr__pfet_01v8_lvt
+ w='5.6' l='2' nf='1' mult='1' m='2'
xmp1 xp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=2 m=2
xsp we vsp xp vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.5 m=12
xmn0 xn gn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=3
.ENDS
.subckt replica vdd gp yp
xrp0 yp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=2 m=2
.ends
.subckt channel VDD VSS VSET WE SENSE IOUT IBIAS SLICE_2 SLICE_1 SLICE_0 RANGE
xoutput vdd vss gp gn xp xn we vsp vsn output
xreplica vdd gp yp replica
.ends
"""


def test_move_just_past_the_limit_fails():
    assert move_pct(1.0, 1.0501) > LIMIT_PCT
    assert move_pct(1.0, 1.0499) <= LIMIT_PCT


def test_move_is_the_same_in_both_orders():
    assert move_pct(2.0e-6, 2.2e-6) == pytest.approx(10.0)
    assert move_pct(2.2e-6, 2.0e-6) == pytest.approx(10.0)


@pytest.mark.parametrize("pair", [(0.0, 1e-6), (-1e-6, 1e-6), (float("nan"), 1e-6), (1e-6, float("inf"))])
def test_move_of_unusable_currents_fails(pair):
    with pytest.raises(ValueError):
        move_pct(*pair)


def test_figure_reads_one_value():
    assert figure("Note: op\none_slice = 1.62e-06\n", "one_slice") == pytest.approx(1.62e-6)


@pytest.mark.parametrize("log", ["", "one_slice = \n", "one_slice = abc\n", "one_slice = nan\n",
                                 "one_slice = 1e-6\none_slice = 2e-6\n"])
def test_figure_missing_or_garbled_fails(log):
    with pytest.raises(ValueError):
        figure(log, "one_slice")


def test_mp_devices_finds_the_output_units_only():
    assert mp_devices(CHANNEL) == [("xoutput.xmp0", 2), ("xoutput.xmp1", 2)]


@pytest.mark.parametrize("change", [
    ("xoutput vdd vss gp gn xp xn we vsp vsn output", "xoutput vdd vss gp gn xq xn we vsp vsn output"),
    (".subckt channel VDD VSS VSET WE SENSE IOUT IBIAS SLICE_2 SLICE_1 SLICE_0 RANGE", ".subckt channel VDD VSS"),
    ("xreplica vdd gp yp replica", "xreplica vdd gp yp replica_missing"),
    ("xreplica vdd gp yp replica", "xreplica vdd gp replica"),
    ("xmp0\n", "+ xmp0\n"),
])
def test_mp_devices_of_a_wrong_netlist_fails(change):
    with pytest.raises(ValueError):
        mp_devices(CHANNEL.replace(*change))


def test_mp_devices_of_an_empty_netlist_fails():
    with pytest.raises(ValueError):
        mp_devices("")
