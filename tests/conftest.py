import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (pathlib.Path(root) / "sky130A").is_dir():
        pytest.fail("PDK_ROOT must name the folder that holds sky130A")
    return pathlib.Path(root)


def run_deck(deck, cell_netlist, folder, corner="tt", temp=27, vdd=1.5):
    """Run a bench deck on a cell netlist the way the sign-off runs it: models, supply and cell ahead of the deck."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    models = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    title, *body = pathlib.Path(deck).read_text().splitlines()
    text = [title, f".lib {models} {corner}", f".temp {temp}", f".param vdd={vdd}",
            f".include {pathlib.Path(cell_netlist).resolve()}", *body]
    run = pathlib.Path(folder) / "run.sp"
    run.write_text("\n".join(text) + "\n")
    # the sign-off's start-up settings for sky130; HSPICE mode solves every dc point from a cold start
    (pathlib.Path(folder) / ".spiceinit").write_text(
        f"set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=900)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert "aborted" not in log, log[-2000:]
    return log


# tables that the look-up tests read
TABLE_CORNERS = (("tt", 27), ("ff", 85))


@pytest.fixture(scope="session")
def tables_folder(tmp_path_factory):
    """The CI's build/tables when it is complete and current, else tt 27 C and ff 85 C built once for all workers."""
    import fcntl
    from finch import tables

    pdk_root()
    shared = tmp_path_factory.getbasetemp().parent / "tables"
    shared.mkdir(exist_ok=True)
    with open(shared / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        # one checksum pass over build/tables for all workers
        verdict = shared / "build_tables_current"
        if not verdict.is_file():
            verdict.write_text(str(tables.current(ROOT / "build/tables")))
        if verdict.read_text() == "True":
            return ROOT / "build/tables"
        for corner, temp in TABLE_CORNERS:
            folder = shared / f"{corner}_{temp}"
            if not tables.current(folder, corners=(corner,), temps=(temp,)):
                tables.build(folder, corners=(corner,), temps=(temp,), echo=lambda line: None)
    return shared


@pytest.fixture(scope="session")
def table_of(tables_folder):
    """Opens one table of the session's tables by device, corner and temperature."""
    from finch import tables

    def opener(device, corner, temp):
        folder = tables_folder
        if not (folder / "manifest.json").is_file():
            folder = folder / f"{corner}_{temp}"
        return tables.load(device, corner, temp, folder)
    return opener
