import math

import pytest

import replica_core
from conftest import ROOT, run_deck

# one worker runs every test of this file, so that the module's benches run once
pytestmark = pytest.mark.xdist_group("replica core bench")

HEADER = "v-sweep ratio setpoint iwe iout we xp_yp xn_yn"


def full_grid(vdd=1.5):
    """Rows for every point the bench sweeps, each an exact copy."""
    rows = []
    for ratio, (low, _) in replica_core.RANGES.items():
        for sense in (1, -1):
            for setpoint in (0.25, vdd / 2, vdd - 0.25):
                for step in range(11):
                    current = sense * low * 10 ** (step / 5)
                    rows.append([math.log10(abs(current)), ratio, setpoint, current, current / ratio, setpoint, 0.0, 0.0])
    return rows


def write(folder, rows, header=True):
    lines = [HEADER] if header else []
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / "replica_core.dat").write_text("\n".join(lines) + "\n")


def figures(folder, capsys):
    status = replica_core.main(["replica_core.py", str(folder)])
    printed = capsys.readouterr()
    values = {}
    for line in printed.out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return status, values, printed.err


def test_exact_copy_reads_zero(tmp_path, capsys):
    write(tmp_path, full_grid())
    status, values, _ = figures(tmp_path, capsys)
    assert status == 0
    assert values["error_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("scale, expected", [(1.0201, 2.01), (1.0199, 1.99), (0.9799, 2.01)])
def test_one_point_near_the_limit(tmp_path, capsys, scale, expected):
    rows = full_grid()
    rows[40][4] *= scale
    write(tmp_path, rows)
    status, values, _ = figures(tmp_path, capsys)
    assert status == 0
    assert values["error_pct"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.01, 1.05), (1.05, 1.01)])
def test_worst_is_picked_in_either_order(tmp_path, capsys, first, second):
    rows = full_grid()
    rows[3][4] *= first
    rows[100][4] *= second
    write(tmp_path, rows)
    _, values, _ = figures(tmp_path, capsys)
    assert values["error_pct"] == pytest.approx(5, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.251, 0.2535), (0.2535, 0.251)])
def test_largest_we_offset_in_either_order(tmp_path, capsys, first, second):
    rows = full_grid()
    rows[0][5] = first
    rows[1][5] = second
    write(tmp_path, rows)
    _, values, _ = figures(tmp_path, capsys)
    assert values["we_offset_mv"] == pytest.approx(3.5, abs=1e-6)


def test_repeated_headers_are_read(tmp_path, capsys):
    rows = full_grid()
    lines = []
    for start in range(0, len(rows), 11):
        lines.append(HEADER)
        lines += [" ".join(f"{value:.9e}" for value in row) for row in rows[start:start + 11]]
    (tmp_path / "replica_core.dat").write_text("\n".join(lines) + "\n")
    status, values, _ = figures(tmp_path, capsys)
    assert status == 0 and "error_pct" in values


def test_missing_file_fails(tmp_path, capsys):
    status, values, error = figures(tmp_path, capsys)
    assert status != 0 and not values
    assert "cannot read" in error


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert replica_core.main(["replica_core.py"]) != 0
    assert "error_pct" not in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["text", "short", "nan", "empty", "missing_points", "missing_setpoint", "zero_current", "bad_ratio"])
def test_damaged_data_fails(tmp_path, capsys, damage):
    rows = full_grid()
    if damage == "text":
        write(tmp_path, rows)
        path = tmp_path / "replica_core.dat"
        path.write_text(path.read_text().replace("e-07", "e-O7", 1))
    elif damage == "short":
        write(tmp_path, rows)
        path = tmp_path / "replica_core.dat"
        lines = path.read_text().splitlines()
        lines[5] = " ".join(lines[5].split()[:-2])
        path.write_text("\n".join(lines) + "\n")
    else:
        if damage == "nan":
            rows[7][4] = float("nan")
        elif damage == "empty":
            rows = []
        elif damage == "missing_points":
            del rows[20]
        elif damage == "missing_setpoint":
            del rows[0:11]
        elif damage == "zero_current":
            rows[0][3] = 0.0
        elif damage == "bad_ratio":
            for row in rows[:11]:
                row[1] = 100
        write(tmp_path, rows)
    status, values, error = figures(tmp_path, capsys)
    assert status != 0
    assert "error_pct" not in values
    assert error


def test_twelve_tenths_replica_reads_twenty_percent(tmp_path, capsys):
    """A replica six fingers wide against five in its output unit copies 12/10, so the error is 20 % by the finger ratio."""
    run_deck(ROOT / "benches/replica_core.sp", ROOT / "tests/cases/replica_core_12_10.spice", tmp_path)
    status, values, _ = figures(tmp_path, capsys)
    assert status == 0
    assert values["error_pct"] == pytest.approx(20, abs=0.5)


@pytest.fixture(scope="module")
def cell_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("replica_core_tt")
    log = run_deck(ROOT / "benches/replica_core.sp", ROOT / "cells/replica_core.spice", folder)
    return folder, log


def gmin_stepped_points(log):
    return log.count("Starting dynamic gmin stepping")


def test_cell_figure_matches_the_tanh_bench(cell_run, capsys):
    """The tanh bench amplifiers read 0.011894 % on the schematic at tt; changing the amplifiers must not move it."""
    folder, _ = cell_run
    status, values, _ = figures(folder, capsys)
    assert status == 0
    assert values["error_pct"] == pytest.approx(0.011894, abs=0.01)


def test_dc_points_rarely_step_gmin(cell_run):
    """The tanh bench amplifiers stepped gmin at all 132 points; the clamped ones at 59 of them."""
    _, log = cell_run
    assert gmin_stepped_points(log) <= 66
    assert "source stepping" not in log


@pytest.mark.xfail(strict=True, reason="listed miss: 59 of 132 dc points still step gmin on the schematic at tt")
def test_dc_points_never_step_gmin(cell_run):
    _, log = cell_run
    assert gmin_stepped_points(log) == 0
