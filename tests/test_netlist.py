import json
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT, run_deck
from finch import netlist
from finch.generators import params

# one worker runs every test of this file, so that the operating points are solved once
pytestmark = pytest.mark.xdist_group("channel netlist")

KIT_CELLS = {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_03v3_nvt",
             "sky130_fd_pr__cap_mim_m3_1"}
PARTS = {"bias", "slice", "output", "replica", "control"}

OPERATING_POINT = """channel operating point bench
vsupply vdd 0 {vdd}
vsetpoint vset 0 0.75
rload we ce 10e3
vce ce 0 0.75
viout iout 0 0.75
ibias vdd ibias 100e-9
vslice2 s2 0 {vdd}
vslice1 s1 0 {vdd}
vslice0 s0 0 0
vrange range 0 0
xchannel vdd 0 vset we we iout ibias s2 s1 s0 range channel
.control
set numdgt=12
op
print all
print i(vsupply)
.endc
.end
"""


def statements(text):
    """Netlist statements with continuation lines joined, comments dropped, quotes removed and spacing and case
    made uniform."""
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [" ".join(each.replace("'", "").lower().split()) for each in joined]


def foreign_elements(text):
    """Statements that are neither a subcircuit's bounds nor an instance of a kit device or of a part."""
    found = []
    for statement in statements(text):
        words = statement.split()
        if words[0] in (".subckt", ".ends"):
            continue
        named = next((k for k, word in enumerate(words) if "=" in word), len(words))
        if not words[0].startswith("x") or named < 2 or words[named - 1] not in KIT_CELLS | PARTS:
            found.append(statement)
    return found


def build(sizes, folder):
    command = [sys.executable, "-m", "finch.cli", "netlist", "--sizes", str(sizes), "--out", str(folder)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))


@pytest.fixture(scope="module")
def netlists(sizing, tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    result = build(sizing / "channel.json", folder)
    assert result.returncode == 0, result.stderr
    return {"hdl21": (folder / "channel.spice").read_text(), "plain": (folder / "channel.plain.spice").read_text()}


def voltages(log):
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\S+) = (\S+)\s*", line)
        if match and "#" not in match.group(1) and not match.group(1).startswith("@"):
            found[match.group(1)] = float(match.group(2))
    supply = re.search(r"^i\(vsupply\) = (\S+)", log, re.M)
    assert supply, log[-2000:]
    return found, -float(supply.group(1))


@pytest.fixture(scope="module")
def operating_points(netlists, tmp_path_factory):
    points = {}
    start = ""
    for name in ("hdl21", "plain"):
        folder = tmp_path_factory.mktemp(f"op_{name}")
        (folder / "channel.spice").write_text(netlists[name])
        (folder / "bench.spice").write_text(OPERATING_POINT.replace(".control", start + ".control"))
        log = run_deck(folder / "bench.spice", folder / "channel.spice", folder)
        # ngspice falls back to a transient op when gmin and source stepping fail, and that one may stop unsettled
        assert "transient op" not in log.lower(), log[-2000:]
        points[name] = voltages(log)
        # the plain netlist starts from the Hdl21 solution, which saves its gmin stepping (about 20 s of CPU);
        # Newton still ends on the plain netlist's own solution
        start = "".join(f".nodeset v({node})={value:.12g}\n" for node, value in points[name][0].items()
                        if not node.startswith(("i(", "v(")))
    return points


def test_writers_agree(netlists):
    hdl21, plain = (statements(netlists[name]) for name in ("hdl21", "plain"))
    assert len(hdl21) == len(plain)
    for left, right in zip(hdl21, plain):
        assert left == right


def test_operating_points_agree(operating_points):
    (hdl21, _), (plain, _) = operating_points["hdl21"], operating_points["plain"]
    assert set(hdl21) == set(plain)
    assert len(hdl21) > 100
    apart = {node: abs(hdl21[node] - plain[node]) for node in hdl21}
    worst = max(apart, key=apart.get)
    assert apart[worst] <= 10e-6, f"{worst}: {hdl21[worst]} V against {plain[worst]} V"


@pytest.mark.parametrize("name", ["hdl21", "plain"])
def test_operating_point_is_sane(operating_points, name):
    nodes, supply = operating_points[name]
    assert abs(nodes["we"] - 0.75) <= 5e-3, f"WE at {nodes['we']} V"
    assert 5e-6 <= supply <= 20e-6, f"{supply * 1e6:.2f} uA from VDD"
    # SLICE 6: slices 0 to 6 conduct, slice 7 is cut
    assert nodes["xchannel.en6"] > 1.4 and nodes["xchannel.en7"] < 0.1


def rebuilt(sizing, folder, change):
    """Both netlists from a copy of channel.json that change has edited, as statements."""
    data = json.loads((sizing / "channel.json").read_text())
    change(data)
    sizes = folder / "channel.json"
    sizes.write_text(json.dumps(data))
    result = build(sizes, folder / "out")
    assert result.returncode == 0, result.stderr
    return {name: statements((folder / "out" / name).read_text()) for name in ("channel.spice", "channel.plain.spice")}


def test_finger_count_reaches_both(sizing, tmp_path):
    fingers = json.loads((sizing / "channel.json").read_text())["slice"]["folding_source"]["fingers"]

    def change(data):
        data["slice"]["folding_source"]["fingers"] = fingers + 1

    for name, found in rebuilt(sizing, tmp_path, change).items():
        folding = [statement for statement in found if statement.startswith(("xf1 ", "xf2 "))]
        assert len(folding) == 2 and all(statement.endswith(f" m={fingers + 1}") for statement in folding), name


def test_unit_finger_count_reaches_both(sizing, tmp_path):
    output = json.loads((sizing / "channel.json").read_text())["output"]
    fingers = output["units"] * (output["mp"]["fingers_per_unit"] + 1)

    def change(data):
        data["output"]["mp"]["fingers_per_unit"] += 1

    for name, found in rebuilt(sizing, tmp_path, change).items():
        for array in ("mp", "rp"):
            assert sum(bool(re.match(rf"x{array}\d+_\d+ ", statement)) for statement in found) == fingers, (name, array)


@pytest.mark.parametrize("case", ["missing", "garbled", "key missing", "bad count", "logic device missing",
                                  "logic device unknown"])
def test_bad_sizes_fail_in_one_line(sizing, tmp_path, case):
    sizes = tmp_path / "channel.json"
    text = (sizing / "channel.json").read_text()
    data = json.loads(text)
    if case == "garbled":
        sizes.write_text(text[:len(text) // 2])
    elif case == "key missing":
        del data["slice"]["tail"]
        sizes.write_text(json.dumps(data))
    elif case == "bad count":
        data["slice"]["mirror"]["fingers"] = "two"
        sizes.write_text(json.dumps(data))
    elif case == "logic device missing":
        del data["logic"]["decoder"]["enb3_n1"]
        sizes.write_text(json.dumps(data))
    elif case == "logic device unknown":
        data["logic"]["range"]["spare_p"] = data["logic"]["range"]["low_p"]
        sizes.write_text(json.dumps(data))
    out = tmp_path / "out"
    result = build(sizes, out)
    assert result.returncode == 1
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and str(sizes) in lines[0], result.stderr
    expected = {"missing": "not found", "garbled": "not valid JSON", "key missing": "slice.tail",
                "bad count": "slice.mirror.fingers", "logic device missing": "logic.decoder.enb3_n1",
                "logic device unknown": "logic.range.spare_p"}[case]
    assert expected in lines[0]
    assert not out.exists() or not any(out.iterdir())


@pytest.mark.parametrize("name", ["hdl21", "plain"])
def test_only_kit_devices_and_parts(netlists, name):
    assert foreign_elements(netlists[name]) == []


@pytest.mark.parametrize("planted", ["rload we so 10e3", "vhold hold 0 0.5", "cpad we 0 1p", "bmeter a 0 v=1",
                                     "xwrong a b c d sky130_fd_pr__pfet_01v8", ".include other.spice"])
def test_scan_finds_ideal_elements(netlists, planted):
    text = netlists["plain"].replace(".ends", f"{planted}\n.ends", 1)
    assert foreign_elements(text) == [planted.lower()]


def test_committed_copy_is_current(sizing):
    from finch.generators import channel

    built = channel.spice(params.load(sizing / "channel.json", "build/size/channel.json"))
    committed = (ROOT / "cells/channel.spice").read_text()
    assert committed.splitlines()[0] == "* channel, generated by finch netlist (Hdl21) from build/size/channel.json"
    assert committed == built


def test_netlists_name_no_absolute_path(netlists):
    for text in netlists.values():
        body = text.split("\n", 1)[1]
        assert not re.search(r"(^|[\s='])/\w+/", body)


def test_plain_writer_imports_no_hdl21():
    probe = "import sys, finch.netlist; print(sorted(name for name in sys.modules if 'hdl21' in name or 'vlsir' in name))"
    result = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, capture_output=True, text=True, timeout=60,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "[]"


def test_title_names_the_sizes_file(netlists):
    for name, text in netlists.items():
        assert re.fullmatch(r"\* channel, generated by finch netlist \((Hdl21|plain writer)\) from \S+channel\.json",
                            text.splitlines()[0]), name
    assert netlist.title("build/size/channel.json", "Hdl21").endswith("from build/size/channel.json")


def test_geometry_is_the_kit_wrappers_own():
    from sky130_hdl21.pdk_data import MosParams

    from finch.generators.params import Fet

    defaults = MosParams()
    for width in (0.42, 2.0, 5.0, 5.6):
        written = Fet("sky130_fd_pr__nfet_01v8_lvt", width, 1.0).diffusion()
        for key, value in written.items():
            expected = eval(getattr(defaults, key).text, {"int": int}, {"nf": 1, "w": width})
            assert float(value) == pytest.approx(expected, rel=1e-5), (key, width)


def test_netlists_carry_numbers_not_expressions(netlists):
    for name, text in netlists.items():
        assert "int(" not in text and "nf+" not in text, name


