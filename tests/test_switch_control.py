import json
import re
import resource
import tomllib

import numpy as np
import pytest

import nodesets
import switch_events
from conftest import ROOT, run_deck

NETLIST = ROOT / "cells/channel.spice"
BENCH = "switch_control"
NATIVE = "@m.xchannel.xslice0.xn1.msky130_fd_pr__nfet_03v3_nvt"
# opening and closing VSET of the switch control's own trip bench (V); the ramp spans them
TRIPS = {"tt": (0.9656, 0.9277), "ss_hot_low": (0.8527, 0.8017), "ff_hot_high": (0.8371, 0.8022)}
# the load and the active slices; both follow each other in one transient, so the netlist is read once a corner
LOADS = {"10k": (10e3, 7), "1M": (1e6, 2)}
SPAN = 0.025
# the ramp runs fast up to this far short of a trip and slowly past it, so that every event sees the slow rate
LEAD = 0.010
SLOW = 0.1
FAST = 5.0
STEP = 0.5e-6
HOLD = 20e-6
SETTLE = 50e-6
SUPPLY_LIMIT = 0.1e-6
# an event must come this long after the fast ramp ends, for the trend fit before its edge and the loop to settle
LEAD_TIME = 20e-6 + switch_events.PRE_US * 1e-6

# listed misses, by corner, load and figure
MISSES = {("ff_hot_high", "1M", "edge"): "swg rises in 18.9 us with two slices on 1 MOhm at ff_hot_high, against 20 us"}


def start_corners():
    table = tomllib.loads((ROOT / "signoff/channel.limits.toml").read_text())
    return {entry["name"]: entry for entry in table["corner"] if entry["name"] in TRIPS}


def section(start, up, down):
    """VSET points of one pass: a hold, up past the opening, a hold, down past the closing, a hold.

    Also returns the hold windows at rest in each state and the starts of the two slow parts."""
    low, high = down - SPAN, up + SPAN
    points = [(start, low)]

    def to(level, rate=None):
        time, last = points[-1]
        points.append((time + (HOLD if rate is None else abs(level - last) * 1e-3 / rate), level))
        return points[-1][0]

    closed = (start, to(low))
    rising = to(up - LEAD, FAST)
    to(high, SLOW)
    opened = (points[-1][0], to(high))
    # the turn at the top stays slow for 5 mV, so that a late opening still settles at the slow rate
    to(high - 0.005, SLOW)
    falling = to(down + LEAD, FAST)
    to(low, SLOW)
    to(low)
    return points, {"closed": closed, "opened": opened, "rising": rising, "falling": falling}


def timeline(name):
    up, down = TRIPS[name]
    first, first_marks = section(0.0, up, down)
    switch = first[-1][0]
    second, second_marks = section(switch + SETTLE, up, down)
    return first + second, switch, {"10k": first_marks, "1M": second_marks}


def code(slices, vdd):
    return [((slices - 1) >> bit & 1) * vdd for bit in (2, 1, 0)]


def circuit(corner):
    vdd = corner["vdd"]
    points, switch, _ = timeline(corner["name"])
    (first, first_slices), (second, second_slices) = LOADS["10k"], LOADS["1M"]
    sources = []
    for bit, before, after in zip((2, 1, 0), code(first_slices, vdd), code(second_slices, vdd)):
        sources.append(f"vslice{bit} slice_{bit} 0 pwl(0 {before} {switch:.9g} {before} {switch + 10e-9:.9g} {after})")
    return "\n".join([
        f"switch control ramp at {corner['name']}, {first_slices} slices on 10 kOhm, then {second_slices} on 1 MOhm",
        "vsupply vdd 0 {vdd}",
        "vsetsource vset 0 pwl(" + " ".join(f"{time:.9g} {level:.6g}" for time, level in points) + ")",
        "* the counter electrode follows VSET, so the load carries no DC current through the ramp",
        "ece ce 0 vset 0 1",
        f"bload we ce i = v(we, ce) / (time < {switch:.9g} ? {first:g} : {second:g})",
        "cwe we 0 5p",
        "viout iout 0 0.75",
        "ibias vdd ibias 100n",
        *sources,
        "vrange range 0 0",
        "xchannel vdd 0 vset we we iout ibias slice_2 slice_1 slice_0 range channel",
    ]) + "\n"


def control_devices(text):
    """Instances of the control part with a drain, source or body on its vdd pin, as (name, nodes, model)."""
    match = re.search(r"(?ims)^\.subckt\s+control\b(.*?)^\.ends", text)
    if not match:
        raise ValueError("no subcircuit control in the netlist")
    found = []
    for line in re.sub(r"\n\+", " ", match.group(1)).splitlines():
        words = [word for word in line.lower().split() if "=" not in word]
        if not words or not words[0].startswith("x") or "fet" not in words[-1]:
            continue
        name, nodes, model = words[0], words[1:-1], words[-1]
        if len(nodes) != 4:
            raise ValueError(f"control instance {name} has {len(nodes)} nodes")
        if "vdd" in (nodes[0], nodes[2], nodes[3]):
            found.append((name, nodes, model))
    if not found:
        raise ValueError("no device of the control part reaches vdd")
    return found


def supply_terms(devices):
    """Terms of the current into the control part's vdd pins, one for each drain, source or body on vdd.

    They add the model's channel current id and junction currents ibd and ibs, whose signs are reversed for a
    pfet. Gate, GIDL and impact-ionisation currents are left out, because over the part they sum to below 1 fA
    at ff_hot_high."""
    terms = []
    for name, (drain, _, source, body), model in devices:
        device = f"@m.xchannel.xcontrol.{name}.m{model}"
        current, bulk_drain, bulk_source = (f"{device}[{key}]" for key in ("id", "ibd", "ibs"))
        sign, other = ("-", "+") if "pfet" in model else ("+", "-")
        if drain == "vdd":
            terms.append(f"{sign} ({current} - {bulk_drain})")
        if source == "vdd":
            terms.append(f"{other} ({current} + {bulk_source})")
        if body == "vdd":
            terms.append(f"{sign} ({bulk_drain} + {bulk_source})")
    return terms


def control(corner, devices):
    points, _, _ = timeline(corner["name"])
    terms = supply_terms(devices)
    saved = sorted(set(re.findall(r"@[^\s\[]+\[\w+\]", " ".join(terms))))
    parts = [terms[start:start + 20] for start in range(0, len(terms), 20)]
    return "\n".join([
        nodesets.include(BENCH, corner["name"]),
        f".save v(vset) v(we) v(xchannel.swg) {NATIVE}[vds] {NATIVE}[vdsat]", *(f".save {vector}" for vector in saved),
        "* the trapezoidal rule leaves the latch nodes ringing after each event, which shows in the WE move and",
        "* in the control part's supply current until the next breakpoint",
        ".option method=gear",
        ".control", "set wr_singlescale",
        f"tran {STEP:g} {points[-1][0]:.9g} 0 {STEP:g}",
        f"let room = {NATIVE}[vds] - {NATIVE}[vdsat]",
        *(f"let supply{k} = 0 {' '.join(part)}" for k, part in enumerate(parts)),
        "let control_supply = " + " + ".join(f"supply{k}" for k in range(len(parts))),
        "wrdata ramp.txt v(vset) v(we) v(xchannel.swg) room control_supply",
        ".endc", ".end"]) + "\n"


def mean(time, value, window):
    keep = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"fewer than two points from {window[0] * 1e6:.0f} to {window[1] * 1e6:.0f} us")
    return float(np.mean(value[keep]))


def figures(data, vdd, switch, marks):
    """Switch events, their times and the control part's supply current at rest, for each load."""
    found = {}
    for load, part in (("10k", data[data[:, 0] < switch]), ("1M", data[data[:, 0] >= switch])):
        events, rows = switch_events.figures(part[:, :5], vdd)
        time, supply = part[:, 0], part[:, 5]
        ups, downs = switch_events.crossings(time, part[:, 3], vdd / 2)
        windows = marks[load]
        events.update(rows=rows, times={"up": list(ups), "down": list(downs)},
                      slow_from={"up": windows["rising"], "down": windows["falling"]},
                      supply_closed_a=mean(time, supply, windows["closed"]),
                      supply_opened_a=mean(time, supply, windows["opened"]))
        found[load] = events
    return found


def ramp(corner, folder):
    devices = control_devices(NETLIST.read_text())
    deck = folder / "ramp.spice"
    deck.write_text(circuit(corner) + control(corner, devices))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run_deck(deck, NETLIST, folder, corner)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    data = np.loadtxt(folder / "ramp.txt", ndmin=2)
    if data.shape[1] != 6 or len(data) < 100:
        raise ValueError(f"ramp.txt holds {data.shape} values, not six columns of a ramp")
    _, switch, marks = timeline(corner["name"])
    found = figures(data, corner["vdd"], switch, marks)
    found["start"] = nodesets.stepped(log)
    print(f"switch control ramp at {corner['name']}: {cpu:.1f} s of CPU")
    for load in LOADS:
        entry = found[load]
        events = "; ".join(f"{row['kind']} at {row['vset_v']:.4f} V, edge {row['edge_us']:.1f} us, WE move "
                           f"{row['we_move_mv']:.3f} mV" for row in entry["rows"])
        print(f"  {load}: {events}; room {entry.get('room_at_open_mv', float('nan')):.1f} mV; control supply "
              f"{entry['supply_closed_a'] * 1e9:.1f} nA closed, {entry['supply_opened_a'] * 1e9:.1f} nA open")
    return found


def group(name):
    return pytest.mark.xdist_group(f"switch control {name}")


def case(name, load, figure=None):
    marks = [group(name)]
    if (name, load, figure) in MISSES:
        marks.append(pytest.mark.xfail(strict=True, reason=MISSES[name, load, figure]))
    return pytest.param(name, load, marks=marks, id=f"{name}-{load}")


CASES = {figure: [case(name, load, figure) for name in TRIPS for load in LOADS]
         for figure in ("toggles", "slow", "limit", "room", "hysteresis", "edge", "move", "supply")}


@pytest.fixture(scope="module")
def runs(limit_corners, tmp_path_factory):
    found = {}

    def figures_of(name):
        if name not in found:
            try:
                found[name] = ramp(limit_corners[name], tmp_path_factory.mktemp(f"switch_{name}"))
            except Exception as error:
                found[name] = error
        # a failed run fails every test of its corner, without a run of its own
        if isinstance(found[name], Exception):
            raise found[name]
        return found[name]
    return figures_of


@pytest.fixture(scope="module")
def limits(sizing):
    return {name: entry["we_v"] for name, entry in
            json.loads((sizing / "channel.json").read_text())["slice"]["native_switch_limit"].items()}


def settled(runs, name, load, *keys):
    found = runs(name)
    # a transient op may stop before swg and the hold line settle
    fallback = [note for note in found["start"] if "transient op" in note.lower()]
    assert not fallback, f"no operating point at {name}: {fallback}"
    entry = found[load]
    missing = [key for key in keys if key not in entry]
    assert not missing, f"{entry['toggles_up']} openings and {entry['toggles_down']} closings give no {missing[0]}"
    return entry


@pytest.mark.parametrize("name", [pytest.param(name, marks=group(name)) for name in TRIPS])
def test_start_point_is_current(runs, name):
    notes = runs(name)["start"]
    assert not notes, f"the stored start point no longer fits, so python tests/nodesets.py {BENCH} --corner {name} " \
                      f"must be run: {notes}"


@pytest.mark.parametrize("name, load", CASES["toggles"])
def test_one_toggle_each_way(runs, name, load):
    found = settled(runs, name, load)
    assert (found["toggles_up"], found["toggles_down"]) == (1, 1), \
        f"{found['toggles_up']} openings and {found['toggles_down']} closings"


@pytest.mark.parametrize("name, load", CASES["slow"])
def test_events_fall_in_the_slow_ramp(runs, name, load):
    found = settled(runs, name, load)
    late = []
    for kind in ("up", "down"):
        start = found["slow_from"][kind]
        late += [f"{kind} at {(time - start) * 1e6:.0f} us" for time in found["times"][kind]
                 if time - start < LEAD_TIME]
    assert not late, f"events less than {LEAD_TIME * 1e6:.0f} us into the slow ramp: {', '.join(late)}"


@pytest.mark.parametrize("name, load", CASES["limit"])
def test_opening_before_the_switch_limit(runs, limits, name, load):
    found = settled(runs, name, load, "trip_up_v")
    assert found["trip_up_v"] < limits[name], \
        f"opens at {found['trip_up_v']:.4f} V, the switch limit is {limits[name]:.4f} V"


@pytest.mark.parametrize("name, load", CASES["room"])
def test_native_room_at_the_opening(runs, name, load):
    found = settled(runs, name, load, "room_at_open_mv")
    limit = switch_events.LIMITS["room_at_open_mv"]
    assert found["room_at_open_mv"] >= limit, f"VDS - VDSAT {found['room_at_open_mv']:.1f} mV at the opening"


@pytest.mark.parametrize("name, load", CASES["hysteresis"])
def test_hysteresis(runs, name, load):
    found = settled(runs, name, load, "hysteresis_mv")
    assert found["hysteresis_mv"] >= switch_events.LIMITS["hysteresis_mv"], \
        f"opens at {found['trip_up_v']:.4f} V, closes at {found['trip_down_v']:.4f} V"


@pytest.mark.parametrize("name, load", CASES["edge"])
def test_swg_edges(runs, name, load):
    found = settled(runs, name, load, "edge_us")
    edges = ", ".join(f"{row['kind']} {row['edge_us']:.1f} us" for row in found["rows"])
    assert found["edge_us"] >= switch_events.LIMITS["edge_us"], f"swg edges {edges}"


@pytest.mark.parametrize("name, load", CASES["move"])
def test_we_move_at_each_event(runs, name, load):
    found = settled(runs, name, load, "we_move_mv")
    moves = ", ".join(f"{row['kind']} {row['we_move_mv']:.3f} mV" for row in found["rows"])
    assert found["we_move_mv"] < switch_events.LIMITS["we_move_mv"], f"WE moves {moves}"


@pytest.mark.parametrize("name, load", CASES["supply"])
def test_control_supply_at_rest(runs, name, load):
    found = settled(runs, name, load)
    closed, opened = found["supply_closed_a"], found["supply_opened_a"]
    assert max(closed, opened) <= SUPPLY_LIMIT, f"{closed * 1e9:.1f} nA closed, {opened * 1e9:.1f} nA open"


# checks of the bench's own parts

def test_section_spans_both_trips():
    points, marks = section(0.0, 0.9656, 0.9277)
    levels = [level for _, level in points]
    assert min(levels) == pytest.approx(0.9277 - SPAN) and max(levels) == pytest.approx(0.9656 + SPAN)
    rates = {round(abs(after[1] - before[1]) / (after[0] - before[0])) for before, after in zip(points, points[1:])
             if after[1] != before[1]}
    assert rates == {SLOW * 1e3, FAST * 1e3}
    assert marks["rising"] < marks["opened"][0] < marks["falling"]


def test_slice_codes():
    assert code(7, 1.5) == [1.5, 1.5, 0] and code(2, 1.5) == [0, 0, 1.5] and code(8, 1.0) == [1.0, 1.0, 1.0]


NETLIST_PART = """.SUBCKT control
+ vdd vss vset swg
xp1
+ x1 x1 vdd vdd
+ sky130_fd_pr__pfet_01v8_lvt
+ w='5.6' l='2' m='1'
xn1 vdd vset rs vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1
xn2 swg vset rs vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1
xg x1 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1
xc0 x1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ENDS
"""


def test_control_devices_on_vdd():
    assert [(name, nodes) for name, nodes, _ in control_devices(NETLIST_PART)] == \
        [("xp1", ["x1", "x1", "vdd", "vdd"]), ("xn1", ["vdd", "vset", "rs", "vss"])]


@pytest.mark.parametrize("text", ["", NETLIST_PART.replace("control", "other"),
                                  NETLIST_PART.replace("+ x1 x1 vdd vdd", "+ x1 x1 vdd"),
                                  NETLIST_PART.replace("vdd vdd", "y y").replace("xn1 vdd", "xn1 y")])
def test_control_devices_of_a_wrong_netlist_fail(text):
    with pytest.raises(ValueError):
        control_devices(text)


def test_supply_terms_by_pin():
    devices = control_devices(NETLIST_PART)
    terms = supply_terms(devices)
    pfet = "@m.xchannel.xcontrol.xp1.msky130_fd_pr__pfet_01v8_lvt"
    nfet = "@m.xchannel.xcontrol.xn1.msky130_fd_pr__nfet_01v8_lvt"
    assert terms == [f"+ ({pfet}[id] + {pfet}[ibs])", f"- ({pfet}[ibd] + {pfet}[ibs])", f"+ ({nfet}[id] - {nfet}[ibd])"]


def test_supply_at_rest_reads_its_window():
    time = np.linspace(0, 100e-6, 101)
    supply = np.where(time < 50e-6, 60e-9, 250e-9)
    assert mean(time, supply, (0, 40e-6)) == pytest.approx(60e-9)
    assert mean(time, supply, (60e-6, 100e-6)) == pytest.approx(250e-9)
    with pytest.raises(ValueError):
        mean(time, supply, (200e-6, 300e-6))
