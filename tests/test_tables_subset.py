"""Tables of a set of (process, temperature) pairs: the corners of a limits file, and the manifest of a subset.

The builds here run a stand-in for the ngspice sweep that returns a one-point table, so they test the
bookkeeping without simulating.
"""

import json
import subprocess

import numpy as np
import pytest

from conftest import ROOT, TABLE_CORNERS
from finch import FinchError
from finch import cli
from finch import pdk
from finch import sweep
from finch import tables

FINCH = ROOT / "build/venv/bin/finch"
LIMITS = ROOT / "signoff/channel.limits.toml"
TWO_CORNERS = ROOT / "tests/cases/limits_two_corners.toml"
NFET = "nfet_01v8_lvt"

# the process and temperature of each corner of signoff/channel.limits.toml: the 21 tables that CI builds
SIGNOFF_PAIRS = [("tt", 27), ("ss", -40), ("ss", 85), ("ff", -40), ("ff", 85), ("sf", 27), ("fs", 27)]


@pytest.fixture
def swept(monkeypatch):
    """Stands in for ngspice; lists the (device, corner, temperature) of every sweep it is asked for."""
    calls = []

    def run(dev, corner, temp, folder, kit=pdk.KIT):
        calls.append((dev.name, corner, temp))
        table = {name: np.full((1, 1, 1, 1), float(len(calls))) for name in sweep.QUANTITIES}
        if dev.logic_lengths:
            table["LOGIC_ID"] = np.full((len(dev.logic_lengths), 1, 1), float(len(calls)))
        return table, 0.01

    monkeypatch.setattr(sweep, "run", run)
    return calls


def quiet(line):
    pass


def listed(folder):
    return list(json.loads((folder / tables.MANIFEST).read_text())["tables"])


def finch(*arguments):
    return subprocess.run([str(FINCH), *map(str, arguments)], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)


def one_line(result, status):
    assert "Traceback" not in result.stderr, result.stderr
    assert result.returncode == status, result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("finch: "), result.stderr
    return lines[0]


# pairs of a limits file

def test_signoff_limits_give_the_ci_pairs():
    assert tables.limits_pairs(LIMITS) == SIGNOFF_PAIRS


def test_table_tests_read_only_ci_pairs():
    assert set(TABLE_CORNERS) <= set(SIGNOFF_PAIRS)


def test_limits_case_gives_its_two_pairs():
    assert tables.limits_pairs(TWO_CORNERS) == [("tt", 27), ("ff", 85)]


def test_corners_of_one_pair_give_it_once(tmp_path):
    path = tmp_path / "limits.toml"
    text = TWO_CORNERS.read_text().replace('process = "ff"', 'process = "tt"').replace("temp = 85", "temp = 27")
    path.write_text(text)
    assert tables.limits_pairs(path) == [("tt", 27)]


@pytest.mark.parametrize("text, cause", [
    pytest.param(None, "limits file not found", id="missing"),
    pytest.param("[[corner]\nname = ", "is not valid TOML", id="garbled"),
    pytest.param('kind = "analog"\n', "lists no [[corner]]", id="no corner"),
    pytest.param('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.5\n', "lacks name, process, vdd or temp",
                 id="no temperature"),
    pytest.param('[[corner]]\nname = "hot"\nprocess = "tt"\nvdd = 1.5\ntemp = 100\n', "no table at 100 C",
                 id="temperature without table"),
])
def test_bad_limits_file_is_one_line(tmp_path, text, cause):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    folder = tmp_path / "tables"
    result = finch("tables", "--limits", path, "--folder", folder)
    line = one_line(result, 1)
    assert cause in line, line
    assert result.stdout == ""
    assert not folder.exists()


def test_limits_with_corner_is_refused(tmp_path):
    result = finch("tables", "--limits", TWO_CORNERS, "--corner", "tt", "--folder", tmp_path / "tables")
    assert "--limits" in one_line(result, 2)
    assert not (tmp_path / "tables").exists()


def test_cli_builds_the_pairs_of_a_limits_file(tmp_path, swept, capsys):
    folder = tmp_path / "tables"
    assert cli.main(["tables", "--limits", str(TWO_CORNERS), "--device", NFET, "--folder", str(folder)]) == 0
    # the sweeps finish in any order; the manifest lists its tables in the device list's order
    assert sorted(swept) == sorted([(NFET, "tt", 27), (NFET, "ff", 85)])
    assert listed(folder) == [f"{NFET}/tt_27.mat", f"{NFET}/ff_85.mat"]
    assert "2 sweeps" in capsys.readouterr().out


# a folder that holds a subset

def test_current_of_a_subset(tmp_path, swept):
    folder = tmp_path / "tables"
    tables.build(folder, devices=[NFET], pairs=[("tt", 27)], echo=quiet)
    assert swept == [(NFET, "tt", 27)]
    assert listed(folder) == [f"{NFET}/tt_27.mat"]
    assert tables.current(folder, devices=[NFET], pairs=[("tt", 27)])
    assert not tables.current(folder, devices=[NFET], pairs=[("ff", 85)])
    assert not tables.current(folder, devices=[NFET], pairs=[("tt", 27), ("ff", 85)])
    assert not tables.current(folder, devices=[NFET])
    assert not tables.current(folder, pairs=[("tt", 27)])
    assert tables.held(folder) == {(NFET, "tt", 27)}


@pytest.mark.parametrize("first, second", [
    pytest.param([("tt", 27)], [("tt", 27), ("ff", 85)], id="subset then superset"),
    pytest.param([("tt", 27), ("ff", 85)], [("ff", 85)], id="superset then subset"),
])
def test_second_set_sweeps_only_what_is_missing(tmp_path, swept, first, second):
    folder = tmp_path / "tables"
    tables.build(folder, devices=[NFET], pairs=first, echo=quiet)
    swept.clear()
    before = (folder / tables.MANIFEST).read_bytes()
    tables.build(folder, devices=[NFET], pairs=second, echo=quiet)
    assert swept == [(NFET, corner, temp) for corner, temp in second if (corner, temp) not in first]
    union = set(first) | set(second)
    assert set(listed(folder)) == {f"{NFET}/{pdk.table_name(*pair)}.mat" for pair in union}
    assert tables.current(folder, devices=[NFET], pairs=sorted(union))
    if not swept:
        assert (folder / tables.MANIFEST).read_bytes() == before


def test_matching_set_is_a_no_op(tmp_path, swept):
    folder = tmp_path / "tables"
    tables.build(folder, devices=[NFET], pairs=[("tt", 27)], echo=quiet)
    manifest = folder / tables.MANIFEST
    before = manifest.read_bytes(), manifest.stat().st_mtime_ns
    said = []
    assert tables.build(folder, devices=[NFET], pairs=[("tt", 27)], echo=said.append) is None
    assert swept == [(NFET, "tt", 27)]
    assert "nothing to do" in said[0]
    assert (manifest.read_bytes(), manifest.stat().st_mtime_ns) == before


def test_changed_table_is_swept_again_alone(tmp_path, swept):
    folder = tmp_path / "tables"
    tables.build(folder, devices=[NFET], pairs=[("tt", 27), ("ff", 85)], echo=quiet)
    path = tables.table_path(folder, NFET, "ff", 85)
    path.write_bytes(path.read_bytes()[:-1] + b"x")
    assert tables.current(folder, devices=[NFET], pairs=[("tt", 27)])
    assert not tables.current(folder, devices=[NFET], pairs=[("ff", 85)])
    swept.clear()
    tables.build(folder, devices=[NFET], pairs=[("tt", 27), ("ff", 85)], echo=quiet)
    assert swept == [(NFET, "ff", 85)]
    assert tables.current(folder, devices=[NFET], pairs=[("tt", 27), ("ff", 85)])


def test_stale_table_leaves_the_folder(tmp_path, swept):
    folder = tmp_path / "tables"
    tables.build(folder, devices=[NFET], pairs=[("tt", 27), ("ff", 85)], echo=quiet)
    manifest = json.loads((folder / tables.MANIFEST).read_text())
    manifest["tables"][f"{NFET}/ff_85.mat"]["deck_sha256"] = "0" * 64
    (folder / tables.MANIFEST).write_text(json.dumps(manifest))
    tables.build(folder, devices=[NFET], pairs=[("ss", 27)], echo=quiet)
    assert listed(folder) == [f"{NFET}/tt_27.mat", f"{NFET}/ss_27.mat"]
    assert not tables.table_path(folder, NFET, "ff", 85).exists()


def test_interrupted_build_lists_only_finished_tables(tmp_path, swept, monkeypatch):
    folder = tmp_path / "tables"
    tables.build(folder, devices=[NFET], pairs=[("tt", 27)], echo=quiet)
    stand_in = sweep.run

    def failing(dev, corner, temp, run_folder, kit=pdk.KIT):
        if (corner, temp) == ("ff", 85):
            raise FinchError("ngspice failed")
        return stand_in(dev, corner, temp, run_folder, kit)

    monkeypatch.setattr(sweep, "run", failing)
    with pytest.raises(FinchError):
        tables.build(folder, devices=[NFET], pairs=[("tt", 27), ("ff", 85)], jobs=1, echo=quiet)
    assert listed(folder) == [f"{NFET}/tt_27.mat"]
    assert tables.current(folder, devices=[NFET], pairs=[("tt", 27)])
    assert not (folder / (tables.MANIFEST + ".part")).exists()


def test_pair_without_table_is_refused_before_any_sweep(tmp_path, swept):
    with pytest.raises(FinchError, match="no table at 100 C"):
        tables.build(tmp_path / "tables", devices=[NFET], pairs=[("tt", 27), ("tt", 100)], echo=quiet)
    assert swept == []
    assert not (tmp_path / "tables").exists()
    assert not tables.current(tmp_path / "tables", devices=[NFET], pairs=[("tt", 100)])
