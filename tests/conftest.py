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


# tables that the look-up tests read; both are corners of signoff/channel.limits.toml, whose 21 tables are
# the ones that CI builds (make corner-tables), and test_tables_subset.py checks that they stay so
TABLE_CORNERS = (("tt", 27), ("ff", 85))


@pytest.fixture(scope="session")
def tables_folder(tmp_path_factory):
    """build/tables when it holds all 45 tables current; else a folder with a subfolder per pair of TABLE_CORNERS.

    A subfolder links to the tables of build/tables when it holds that pair current, as after CI's
    make corner-tables, and otherwise to tables built once for all workers.
    """
    import fcntl
    import json
    from finch import pdk
    from finch import tables

    pdk_root()
    build = ROOT / "build/tables"
    base = tmp_path_factory.getbasetemp()
    # the session's own folder is shared by its xdist workers; the built tables may outlive it
    session = (base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base) / "session_tables"
    shared = base.parent / "tables"
    shared.mkdir(exist_ok=True)
    session.mkdir(exist_ok=True)
    with open(shared / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        # one checksum pass over build/tables for all workers of the session
        verdict = session / "build_tables_held.json"
        if not verdict.is_file():
            verdict.write_text(json.dumps(sorted(tables.held(build))))
        held = {tuple(entry) for entry in json.loads(verdict.read_text())}
        if all((device, corner, temp) in held for device in pdk.DEVICES
               for corner, temp in tables.product()):
            return build
        for corner, temp in TABLE_CORNERS:
            name = pdk.table_name(corner, temp)
            source = build
            if not all((device, corner, temp) in held for device in pdk.DEVICES):
                source = shared / "built" / name
                if not tables.current(source, pairs=[(corner, temp)]):
                    tables.build(source, pairs=[(corner, temp)], echo=lambda line: None)
            for device in pdk.DEVICES:
                link = tables.table_path(session / name, device, corner, temp)
                if not link.is_symlink():
                    link.parent.mkdir(parents=True, exist_ok=True)
                    link.symlink_to(tables.table_path(source, device, corner, temp))
    return session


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
