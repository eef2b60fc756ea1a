import os
import shutil
import subprocess

from conftest import ROOT, pdk_root


def copy_tree(folder):
    for part in ("Makefile", "pyproject.toml", "layout", "cells"):
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, folder / part)
        else:
            shutil.copy(source, folder / part)


def make_layout(folder):
    environment = dict(os.environ, PDK_ROOT=str(pdk_root()))
    return subprocess.run(["make", "layout"], cwd=folder, env=environment, capture_output=True, text=True, timeout=300)


def test_layout_script_writes_gds(tmp_path):
    copy_tree(tmp_path)
    result = make_layout(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "build/gds/replica_core.gds").stat().st_size > 0


def test_script_error_fails_the_build(tmp_path):
    """Magic exits 0 after a script error, so the build must fail on the log."""
    copy_tree(tmp_path)
    script = tmp_path / "layout/replica_core.tcl"
    text = script.read_text()
    script.write_text(text.replace("drc off", "drc off\nno_such_procedure 1", 1))
    result = make_layout(tmp_path)
    assert result.returncode != 0
    assert "no_such_procedure" in result.stdout
    assert not (tmp_path / "build/gds/replica_core.gds").exists()
