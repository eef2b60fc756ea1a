import os
import re
import shutil
import subprocess

import numpy as np
import pytest
import scipy.io

from conftest import ROOT
from finch import FinchError
from finch import pdk
from finch import sweep
from finch import tables

FINCH = ROOT / "build/venv/bin/finch"
DEVICES = tuple(pdk.DEVICES)

# past a limit by far more than the look-up's 1e-9 slack, and far less than a grid step
STEP = 1e-6

# widths in the model bins next to the tabled finger's
NEXT_BIN = (
    ("nfet_01v8_lvt", 0.84),
    ("nfet_01v8_lvt", 4.0),
    ("pfet_01v8_lvt", 4.0),
    ("pfet_01v8_lvt", 7.5),
    ("nfet_03v3_nvt", 3.0),
)

# grid point of the synthetic tables
POINT = {"L": 0.5, "VGS": 0.6, "VDS": 0.8, "VSB": 0.2}
SLOW_ID = 1e-6 * np.exp(4 * POINT["VGS"]) / POINT["L"]


@pytest.fixture(scope="module")
def table(table_of):
    opened = {}

    def opener(device, corner="tt", temp=27):
        key = (device, corner, temp)
        if key not in opened:
            opened[key] = table_of(*key)
        return opened[key]
    return opener


@pytest.fixture(scope="module")
def tt_folder(tables_folder):
    if (tables_folder / tables.MANIFEST).is_file():
        return tables_folder
    return tables_folder / "tt_27"


def assert_cause(error, *parts):
    message = str(error.value)
    assert "\n" not in message, message
    for part in parts:
        assert part in message, message


def middle(device):
    dev = pdk.device(device)
    return dev.lengths[len(dev.lengths) // 2]


def rewrite(source, target, **changes):
    """Copy a table with fields replaced, or dropped where the new value is None."""
    contents = scipy.io.loadmat(source, matlab_compatible=True)
    (name,) = [key for key in contents if not key.startswith("__")]
    record = contents[name]
    fields = {field: record[field][0, 0] for field in record.dtype.names}
    for field, value in changes.items():
        if value is None:
            del fields[field]
        else:
            fields[field] = value
    target.parent.mkdir(parents=True, exist_ok=True)
    scipy.io.savemat(target, {name: fields})


def truncate(source, target):
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, target)
    os.truncate(target, target.stat().st_size // 2)


def finch(*arguments, environment=None):
    return subprocess.run([str(FINCH), *map(str, arguments)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def assert_one_line_error(result, status, *parts):
    assert "Traceback" not in result.stdout + result.stderr, result.stderr
    assert result.returncode == status, result.stderr
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("finch: "), result.stderr
    for part in parts:
        assert part in lines[0], lines[0]


# widths

@pytest.mark.parametrize("device, width", NEXT_BIN)
def test_width_of_next_bin_refused(table, tt_folder, device, width):
    dev = pdk.device(device)
    with pytest.raises(FinchError) as error:
        tables.load(device, "tt", 27, tt_folder, width=width)
    assert_cause(error, device, f"{dev.finger_width:g} um", f"not {width:g} um")

    with pytest.raises(FinchError) as error:
        table(device).lookup("ID", middle(device), 0.8, 0.75, width=width)
    assert_cause(error, device, f"not {width:g} um")

    assert table(device).lookup("ID", middle(device), 0.8, 0.75, width=dev.finger_width) > 0


# grid limits

@pytest.mark.parametrize("end", ("least", "greatest"))
@pytest.mark.parametrize("device", DEVICES)
def test_length_outside_refused(table, device, end):
    lengths = pdk.device(device).lengths
    length = lengths[0] - STEP if end == "least" else lengths[-1] + STEP
    with pytest.raises(FinchError) as error:
        table(device).lookup("ID", length, 0.8, 0.75)
    assert_cause(error, device, f"L = {length:g} um", "outside")


@pytest.mark.parametrize("end", ("least", "greatest"))
@pytest.mark.parametrize("device", DEVICES)
def test_length_ends_accepted(table, device, end):
    lengths = pdk.device(device).lengths
    current = table(device).lookup("ID", lengths[0] if end == "least" else lengths[-1], 0.8, 0.75)
    assert np.isfinite(current) and current > 0


@pytest.mark.parametrize("end", ("least", "greatest"))
@pytest.mark.parametrize("device", DEVICES)
def test_vgs_outside_refused(table, device, end):
    grid = pdk.vgs_grid(pdk.device(device))
    vgs = grid[0] - STEP if end == "least" else grid[-1] + STEP
    with pytest.raises(FinchError) as error:
        table(device).lookup("ID", middle(device), vgs, 0.75)
    assert_cause(error, device, f"VGS = {vgs:g} V", "outside")


@pytest.mark.parametrize("end", ("least", "greatest"))
@pytest.mark.parametrize("device", DEVICES)
def test_vgs_ends_accepted(table, device, end):
    grid = pdk.vgs_grid(pdk.device(device))
    current = table(device).lookup("ID", middle(device), grid[0] if end == "least" else grid[-1], 0.75)
    assert np.isfinite(current) and current > 0


@pytest.mark.parametrize("axis, value", [
    ("VDS", pdk.VDS[0] - STEP),
    ("VDS", pdk.VDS[-1] + STEP),
    ("VSB", pdk.VSB[0] - STEP),
    ("VSB", pdk.VSB[-1] + STEP),
])
@pytest.mark.parametrize("device", DEVICES)
def test_vds_vsb_outside_refused(table, device, axis, value):
    point = {"L": middle(device), "VGS": 0.8, "VDS": 0.75, "VSB": 0.0, axis: value}
    with pytest.raises(FinchError) as error:
        table(device).lookup("ID", **point)
    assert_cause(error, device, f"{axis} = {value:g} V", "outside")


@pytest.mark.parametrize("device", DEVICES)
def test_vds_vsb_ends_accepted(table, device):
    for axis, value in (("VDS", pdk.VDS[0]), ("VDS", pdk.VDS[-1]), ("VSB", pdk.VSB[0]), ("VSB", pdk.VSB[-1])):
        point = {"L": middle(device), "VGS": 0.8, "VDS": 0.75, "VSB": 0.0, axis: value}
        current = table(device).lookup("ID", **point)
        assert np.isfinite(current) and current > 0, point


# corners, kit and device

@pytest.mark.parametrize("corner, temp, cause", [("tf", 27, "corner 'tf'"), ("tt", 25, "at 25 C")])
def test_corner_without_table_refused(tt_folder, corner, temp, cause):
    pdk.check_corner("ss", 27)
    with pytest.raises(FinchError) as error:
        tables.load("nfet_01v8_lvt", corner, temp, tt_folder)
    assert_cause(error, "no table", cause)


def test_unknown_kit_refused():
    for call in (pdk.kit_root, pdk.model_library):
        with pytest.raises(FinchError) as error:
            call("nokit")
        assert_cause(error, "'nokit'")


def test_cli_tables_unknown_kit_exits_before_sweep(tmp_path):
    # an ngspice ahead of the real one on PATH leaves a mark if anything runs it
    mark = tmp_path / "ngspice_ran"
    fake = tmp_path / "bin/ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\ntouch {mark}\nexit 1\n")
    fake.chmod(0o755)
    environment = dict(os.environ, PATH=f"{fake.parent}{os.pathsep}{os.environ['PATH']}")

    folder = tmp_path / "tables"
    result = finch("tables", "--kit", "nokit", "--folder", folder, environment=environment)
    assert_one_line_error(result, 1, "'nokit'")
    assert not mark.exists()
    assert not folder.exists()


def test_unknown_device_refused(tt_folder):
    with pytest.raises(FinchError) as error:
        tables.load("nfet_01v8", "tt", 27, tt_folder)
    assert_cause(error, "no device 'nfet_01v8'")


# table files

def test_missing_table_refused(tmp_path):
    with pytest.raises(FinchError) as error:
        tables.load("nfet_01v8_lvt", "tt", 27, tmp_path)
    assert_cause(error, "table not found", str(tmp_path / "nfet_01v8_lvt/tt_27.mat"))


def test_truncated_table_refused(table, tmp_path):
    target = tables.table_path(tmp_path, "nfet_01v8_lvt", "tt", 27)
    truncate(table("nfet_01v8_lvt").path, target)
    with pytest.raises(FinchError) as error:
        tables.load("nfet_01v8_lvt", "tt", 27, tmp_path)
    assert_cause(error, "unreadable", str(target))


def test_table_without_gm_refused(table, tmp_path):
    target = tables.table_path(tmp_path, "nfet_01v8_lvt", "tt", 27)
    rewrite(table("nfet_01v8_lvt").path, target, GM=None)
    with pytest.raises(FinchError) as error:
        tables.load("nfet_01v8_lvt", "tt", 27, tmp_path)
    assert_cause(error, "lacks GM", str(target))


def test_table_with_text_gm_refused(table, tmp_path):
    target = tables.table_path(tmp_path, "nfet_01v8_lvt", "tt", 27)
    rewrite(table("nfet_01v8_lvt").path, target, GM="garbled")
    with pytest.raises(FinchError) as error:
        tables.load("nfet_01v8_lvt", "tt", 27, tmp_path)
    assert_cause(error, "GM", str(target))


def test_table_of_other_corner_refused(table, tmp_path):
    target = tables.table_path(tmp_path, "nfet_01v8_lvt", "tt", 27)
    rewrite(table("nfet_01v8_lvt").path, target, CORNER="ff", TEMP=85.0)
    with pytest.raises(FinchError) as error:
        tables.load("nfet_01v8_lvt", "tt", 27, tmp_path)
    assert_cause(error, "holds ff at 85 C", "not tt at 27 C")


def test_table_names_its_corner(table):
    opened = table("nfet_01v8_lvt")
    assert opened.corner == "tt"
    assert opened.name == "tt_27"


# VGS from gm/ID and current density

@pytest.mark.parametrize("end", ("least", "greatest"))
@pytest.mark.parametrize("device", DEVICES)
def test_gm_id_outside_refused(table, device, end):
    opened = table(device)
    length = middle(device)
    ratio = opened.lookup("GM_ID", length, opened.axes[1], 0.75, 0.0)
    branch = ratio[int(np.argmax(ratio)):]
    target = branch.min() * (1 - STEP) if end == "least" else branch[0] * (1 + STEP)
    with pytest.raises(FinchError) as error:
        opened.vgs(length, 0.75, 0.0, gm_id=target)
    assert_cause(error, device, f"gm/ID = {target:g} 1/V", "outside")


@pytest.mark.parametrize("device", DEVICES)
def test_gm_id_ends_accepted(table, device):
    opened = table(device)
    length = middle(device)
    grid = opened.axes[1]
    ratio = opened.lookup("GM_ID", length, grid, 0.75, 0.0)
    peak = int(np.argmax(ratio))
    least = peak + int(np.argmin(ratio[peak:]))
    assert opened.vgs(length, 0.75, 0.0, gm_id=ratio[peak]) == pytest.approx(grid[peak], abs=1e-9)
    assert opened.vgs(length, 0.75, 0.0, gm_id=ratio[least]) == pytest.approx(grid[least], abs=1e-9)


@pytest.mark.parametrize("case", ("below", "above", "zero"))
@pytest.mark.parametrize("device", DEVICES)
def test_current_density_outside_refused(table, device, case):
    opened = table(device)
    length = middle(device)
    least, greatest = opened.lookup("ID_W", length, opened.axes[1][[0, -1]], 0.75, 0.0)
    target = {"below": least * (1 - STEP), "above": greatest * (1 + STEP), "zero": 0.0}[case]
    with pytest.raises(FinchError) as error:
        opened.vgs(length, 0.75, 0.0, id_w=target)
    assert_cause(error, device, f"current density {target:g} A/um", "outside")


@pytest.mark.parametrize("device", DEVICES)
def test_current_density_ends_accepted(table, device):
    opened = table(device)
    length = middle(device)
    grid = opened.axes[1]
    least, greatest = opened.lookup("ID_W", length, grid[[0, -1]], 0.75, 0.0)
    assert opened.vgs(length, 0.75, 0.0, id_w=least) == pytest.approx(grid[0], abs=1e-9)
    assert opened.vgs(length, 0.75, 0.0, id_w=greatest) == pytest.approx(grid[-1], abs=1e-9)


@pytest.mark.parametrize("device", DEVICES)
def test_vgs_round_trip(table, device):
    opened = table(device)
    length = middle(device)
    for density in (1e-9, 1e-7, 1e-5):
        vgs = opened.vgs(length, 0.75, 0.2, id_w=density)
        assert opened.lookup("ID_W", length, vgs, 0.75, 0.2) == pytest.approx(density, rel=1e-6)
    for gm_id in (20, 15, 8):
        vgs = opened.vgs(length, 0.75, 0.2, gm_id=gm_id)
        assert opened.lookup("GM_ID", length, vgs, 0.75, 0.2) == pytest.approx(gm_id, rel=2e-3)


# worst corner

@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    """Two tables on the full grid: the fast one has twice the current and the lower threshold."""
    folder = tmp_path_factory.mktemp("synthetic")
    dev = pdk.device("nfet_01v8_lvt")
    vgs = np.array(pdk.vgs_grid(dev))
    shape = (len(dev.lengths), vgs.size, len(pdk.VDS), len(pdk.VSB))
    current = 1e-6 * np.exp(4 * vgs)[None, :] / np.array(dev.lengths)[:, None]

    opened = {}
    for key, corner, temp, scale, threshold in (("slow", "tt", 27, 1.0, 0.45), ("fast", "ff", 85, 2.0, 0.40)):
        quantities = {name: np.ones(shape) for name in sweep.QUANTITIES}
        quantities["ID"] = np.broadcast_to((scale * current)[:, :, None, None], shape)
        quantities["VT"] = np.full(shape, threshold)
        quantities["LOGIC_ID"] = np.full((len(dev.logic_lengths), vgs.size, len(pdk.VDS)), scale * 1e-12)
        tables.save(tables.table_path(folder, dev.name, corner, temp), dev, corner, temp, quantities)
        opened[key] = tables.load(dev.name, corner, temp, folder)
    return opened


@pytest.mark.parametrize("order", ("slow first", "fast first"))
@pytest.mark.parametrize("quantity, pick, winner, value", [
    pytest.param("ID", "least", "slow", SLOW_ID, id="least ID"),
    pytest.param("ID", "greatest", "fast", 2 * SLOW_ID, id="greatest ID"),
    pytest.param("VT", "least", "fast", 0.40, id="least VT"),
    pytest.param("VT", "greatest", "slow", 0.45, id="greatest VT"),
])
def test_worst_corner_picks(synthetic, order, quantity, pick, winner, value):
    listed = [synthetic["slow"], synthetic["fast"]]
    if order == "fast first":
        listed.reverse()
    found, found_value = tables.worst_corner(listed, quantity, pick, **POINT)
    assert found is synthetic[winner]
    assert found_value == pytest.approx(value, rel=1e-9)


def test_worst_corner_of_no_tables_refused():
    with pytest.raises(FinchError) as error:
        tables.worst_corner([], "ID", "least", **POINT)
    assert_cause(error, "no tables")


def test_worst_corner_other_pick_refused(synthetic):
    with pytest.raises(FinchError) as error:
        tables.worst_corner([synthetic["slow"], synthetic["fast"]], "ID", "worst", **POINT)
    assert_cause(error, "least or greatest", "'worst'")


# pygmid

def test_pygmid_reads_the_same_id(table):
    from pygmid import Lookup

    opened = table("nfet_01v8_lvt")
    point = {"L": 0.5, "VGS": 0.4, "VDS": 0.5, "VSB": 0.2}
    index = tuple(int(np.argmin(abs(axis - value))) for axis, value in zip(opened.axes, point.values()))
    for axis, k, value in zip(opened.axes, index, point.values()):
        assert axis[k] == pytest.approx(value, abs=1e-12)

    ours = opened.lookup("ID", **point)
    theirs = float(Lookup(str(opened.path)).lookup("ID", **point))
    assert ours == pytest.approx(opened.data["ID"][index], rel=1e-9)
    assert theirs == pytest.approx(ours, rel=1e-9)


# command line

def test_cli_lookup_prints_id(table, tt_folder):
    result = finch("lookup", "nfet_01v8_lvt", "ID", "--L", 0.5, "--VGS", 0.4, "--VDS", 0.5, "--folder", tt_folder)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    match = re.fullmatch(r"(\S+) A\n", result.stdout)
    assert match, result.stdout
    assert float(match[1]) == pytest.approx(table("nfet_01v8_lvt").lookup("ID", 0.5, 0.4, 0.5), rel=1e-5)


def test_cli_lookup_prints_vgs_at_gm_id(table, tt_folder):
    result = finch("lookup", "nfet_01v8_lvt", "VGS", "--L", 0.5, "--VDS", 0.5, "--gm-id", 15, "--folder", tt_folder)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    match = re.fullmatch(r"(\S+) V\n", result.stdout)
    assert match, result.stdout
    assert float(match[1]) == pytest.approx(table("nfet_01v8_lvt").vgs(0.5, 0.5, gm_id=15), rel=1e-5)


LOOKUP = ("lookup", "nfet_01v8_lvt", "ID", "--L", 0.5, "--VGS", 0.4, "--VDS", 0.5)


@pytest.mark.parametrize("arguments, folder, status, parts", [
    pytest.param(("lookup", "nfet_01v8_lvt", "ID", "--L", 5, "--VGS", 0.4, "--VDS", 0.5), "tables", 1,
                 ("L = 5 um", "outside"), id="length above grid"),
    pytest.param(("lookup", "nfet_01v8_lvt", "ID", "--L", 0.1, "--VGS", 0.4, "--VDS", 0.5), "tables", 1,
                 ("L = 0.1 um", "outside"), id="length below grid"),
    pytest.param(("lookup", "nfet_01v8_lvt", "ID", "--L", "nan", "--VGS", 0.4, "--VDS", 0.5), "tables", 1,
                 ("L is not a number",), id="length not a number"),
    pytest.param((*LOOKUP, "--width", 4), "tables", 1, ("not 4 um",), id="width of next bin"),
    pytest.param((*LOOKUP, "--corner", "tf"), "tables", 1, ("corner 'tf'",), id="corner without table"),
    pytest.param(("lookup", "nfet_01v8", "ID", "--L", 0.5, "--VGS", 0.4, "--VDS", 0.5), "tables", 1,
                 ("no device 'nfet_01v8'",), id="unknown device"),
    pytest.param(("lookup", "nfet_01v8_lvt", "FOO", "--L", 0.5, "--VGS", 0.4, "--VDS", 0.5), "tables", 1,
                 ("'FOO'",), id="unknown quantity"),
    pytest.param(("lookup", "nfet_01v8_lvt", "VGS", "--L", 0.5, "--VDS", 0.5), "tables", 1,
                 ("gm/ID",), id="VGS without gm/ID"),
    pytest.param(("lookup", "nfet_01v8_lvt", "ID", "--L", 0.5, "--VGS", 0.4, "--VDS", "abc"), "tables", 2,
                 ("--VDS", "'abc'"), id="VDS not a number"),
    pytest.param(LOOKUP, "empty", 1, ("table not found",), id="missing table"),
    pytest.param(LOOKUP, "truncated", 1, ("unreadable",), id="truncated table"),
    pytest.param(LOOKUP, "text GM", 1, ("GM",), id="text GM"),
])
def test_cli_failure_is_one_line(table, tt_folder, tmp_path, arguments, folder, status, parts):
    source = table("nfet_01v8_lvt").path
    target = tables.table_path(tmp_path, "nfet_01v8_lvt", "tt", 27)
    if folder == "truncated":
        truncate(source, target)
    elif folder == "text GM":
        rewrite(source, target, GM="garbled")
    result = finch(*arguments, "--folder", tt_folder if folder == "tables" else tmp_path)
    assert_one_line_error(result, status, *parts)


# interrupted save

@pytest.mark.parametrize("failure", (OSError, KeyboardInterrupt))
@pytest.mark.parametrize("previous", (False, True))
def test_failed_save_leaves_no_half_table(tmp_path, monkeypatch, failure, previous):
    dev = pdk.device("nfet_01v8_lvt")
    path = tables.table_path(tmp_path, dev.name, "tt", 27)
    partial = path.with_name(path.name + ".part")
    if previous:
        path.parent.mkdir(parents=True)
        path.write_bytes(b"previous table")
    written = []

    def broken(stream, *arguments, **options):
        stream.write(b"MATLAB 5.0 MAT-file" + bytes(4096))
        stream.flush()
        written.append(partial.stat().st_size)
        raise failure("write cut short")

    monkeypatch.setattr(scipy.io, "savemat", broken)
    with pytest.raises(failure):
        tables.save(path, dev, "tt", 27, {**{name: np.ones((1, 1, 1, 1)) for name in sweep.QUANTITIES},
                                          "LOGIC_ID": np.ones((3, 1, 1))})
    assert written and written[0] > 0
    assert not partial.exists()
    if previous:
        assert path.read_bytes() == b"previous table"
    else:
        assert not path.exists()
