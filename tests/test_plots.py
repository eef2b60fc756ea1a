import subprocess
import sys

import pytest

from conftest import ROOT, TABLE_CORNERS
from finch import FinchError, cli, pdk, plots, tables

PNG = b"\x89PNG\r\n\x1a\n"
KINDS = ("gm_id_density", "gm_gds", "ft", "leakage")
EVERY = [(corner, temp) for corner in pdk.CORNERS for temp in pdk.TEMPERATURES]


def complete(folder):
    """The fixture gives build/tables with its manifest, or tt 27 C and ff 85 C each in a folder of its own."""
    return (folder / "manifest.json").is_file()


def present(folder):
    return EVERY if complete(folder) else list(TABLE_CORNERS)


def source(folder, device, corner, temp):
    if complete(folder):
        return tables.table_path(folder, device, corner, temp)
    return tables.table_path(folder / pdk.table_name(corner, temp), device, corner, temp)


def linked(tables_folder, folder, pairs, devices=tuple(pdk.DEVICES)):
    """A table folder of symbolic links to some of the session's tables."""
    for device in devices:
        for corner, temp in pairs:
            link = tables.table_path(folder, device, corner, temp)
            link.parent.mkdir(parents=True, exist_ok=True)
            link.symlink_to(source(tables_folder, device, corner, temp))
    return folder


def assert_png(path):
    data = path.read_bytes()
    assert len(data) > 10_000, path
    assert data.startswith(PNG), path


def one_line(text):
    lines = text.splitlines()
    assert len(lines) == 1, text
    assert lines[0].startswith("finch: "), text
    return lines[0]


def session_tables(tables_folder, folder):
    """The folder and options that chart every device over the session's tables.

    CI builds the corners of the limits file only, so without all 15 the charts overlay tt 27 C and ff 85 C.
    """
    if complete(tables_folder):
        return tables_folder, []
    return linked(tables_folder, folder, TABLE_CORNERS), ["--limits", str(ROOT / "tests/cases/limits_two_corners.toml")]


def test_plot_writes_every_chart(tables_folder, tmp_path):
    folder, options = session_tables(tables_folder, tmp_path / "tables")
    out = tmp_path / "plots"
    result = subprocess.run([sys.executable, "-m", "finch.cli", "plot", "--folder", str(folder),
                             "--out", str(out), *options], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    expected = {f"{kind}_{device}.png" for kind in KINDS for device in pdk.DEVICES}
    assert "gm_id_density_nfet_01v8_lvt.png" in expected and "leakage_pfet_01v8_lvt.png" in expected
    # nothing else, no temporary file left behind
    assert {path.name for path in out.iterdir()} == expected
    for name in expected:
        assert_png(out / name)


def test_plot_draws_only_the_named_charts(tables_folder, tmp_path, capsys):
    folder, options = session_tables(tables_folder, tmp_path / "tables")
    out = tmp_path / "plots"
    status = cli.main(["plot", "--folder", str(folder), "--out", str(out), *options,
                       "--chart", "leakage_pfet_01v8_lvt", "--chart", "gm_id_density_nfet_01v8_lvt.png"])
    assert status == 0, capsys.readouterr().err
    assert {path.name for path in out.iterdir()} == {"leakage_pfet_01v8_lvt.png", "gm_id_density_nfet_01v8_lvt.png"}
    for path in out.iterdir():
        assert_png(path)


def test_chart_over_the_corners_present(tables_folder, tmp_path):
    """A subset of corners is drawn only when asked for by name, and the chart says which corners it holds."""
    folder = linked(tables_folder, tmp_path / "tables", TABLE_CORNERS)
    out = tmp_path / "plots"
    written = plots.draw(folder, out, ["leakage_nfet_01v8_lvt", "ft_pfet_01v8_lvt"], corners=TABLE_CORNERS,
                         jobs=1, echo=lambda line: None)
    assert [path.name for path in written] == ["leakage_nfet_01v8_lvt.png", "ft_pfet_01v8_lvt.png"]
    assert {path.name for path in out.iterdir()} == {path.name for path in written}
    for path in written:
        assert_png(path)
    assert plots._describe(list(TABLE_CORNERS)) == "2 of 15 corners: tt 27 C, ff 85 C"


def test_unknown_chart_is_one_line(tables_folder, tmp_path, capsys):
    out = tmp_path / "plots"
    status = cli.main(["plot", "--folder", str(tables_folder), "--out", str(out), "--chart", "no_such_chart"])
    assert status == 1
    line = one_line(capsys.readouterr().err)
    assert "no chart 'no_such_chart'" in line
    assert not out.exists()


def test_unknown_chart_from_the_command(tables_folder, tmp_path):
    result = subprocess.run([sys.executable, "-m", "finch.cli", "plot", "--folder", str(tables_folder),
                             "--out", str(tmp_path / "plots"), "--chart", "gm_id_density_nfet_05v0_nvt"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "no chart 'gm_id_density_nfet_05v0_nvt'" in one_line(result.stderr)


def test_missing_table_fails(tables_folder, tmp_path, capsys):
    """Every corner of the device is needed; the first missing table is named and no chart is written."""
    pairs = present(tables_folder)
    dropped = pairs[-1]
    folder = linked(tables_folder, tmp_path / "tables", [pair for pair in pairs if pair != dropped],
                    devices=("nfet_01v8_lvt",))
    missing = [pair for pair in EVERY if pair not in pairs or pair == dropped]
    out = tmp_path / "plots"
    status = cli.main(["plot", "--folder", str(folder), "--out", str(out), "--chart", "gm_gds_nfet_01v8_lvt"])
    assert status == 1
    line = one_line(capsys.readouterr().err)
    first = tables.table_path(folder, "nfet_01v8_lvt", *missing[0])
    assert f"{len(missing)} of the 15 tables" in line
    assert str(first) in line
    assert not out.exists()


def test_missing_folder_fails(tmp_path, capsys):
    status = cli.main(["plot", "--folder", str(tmp_path / "nowhere"), "--out", str(tmp_path / "plots")])
    assert status == 1
    assert "table folder not found" in one_line(capsys.readouterr().err)
    assert not (tmp_path / "plots").exists()


def test_failed_write_leaves_the_old_chart(tmp_path, monkeypatch):
    from matplotlib.figure import Figure

    path = tmp_path / "leakage_nfet_01v8_lvt.png"
    path.write_bytes(b"old chart")

    def broken(self, stream, **options):
        stream.write(PNG + b"half")
        raise OSError(28, "No space left on device")

    figure = Figure()
    monkeypatch.setattr(Figure, "savefig", broken)
    with pytest.raises(FinchError, match="No space left on device"):
        plots._write(figure, path)
    assert path.read_bytes() == b"old chart"
    assert [entry.name for entry in tmp_path.iterdir()] == [path.name]
