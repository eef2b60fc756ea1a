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
