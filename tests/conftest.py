import os
import pathlib
import re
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


def model_lines(corner):
    """The model lines of a limits file's corner (a dict with process and, where set, res and cap), built as the
    sign-off builds its header: the process's fet parameters with the corner's resistor and capacitor files.
    A true "mismatch" entry draws each device's mismatch, as the kit's _mm sections do."""
    from finch import pdk
    pdk_root()
    return pdk.model_header(corner["process"], corner.get("res"), corner.get("cap"), corner.get("mismatch", False))


TT = {"name": "tt", "process": "tt", "vdd": 1.5, "temp": 27}


def run_deck(deck, cell_netlist, folder, corner=TT):
    """Run a bench deck on a cell netlist the way the sign-off runs it: models, supply and cell ahead of the deck."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, *body = pathlib.Path(deck).read_text().splitlines()
    text = [title, *model_lines(corner), f".temp {corner['temp']}", f".param vdd={corner['vdd']}",
            f".include {pathlib.Path(cell_netlist).resolve()}", *body]
    run = pathlib.Path(folder) / "run.sp"
    run.write_text("\n".join(text) + "\n")
    # the sign-off's start-up settings for sky130
    (pathlib.Path(folder) / ".spiceinit").write_text(
        f"set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                            timeout=900)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert "aborted" not in log, log[-2000:]
    return log


def run_sized_bench(bench, corner, folder, timeout=900, header=()):
    """Run a bench that finch size wrote at one corner of the limits file, the way the sign-off runs ngspice.

    header holds more lines for after the corner lines. Returns the bench's printed output.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, *body = pathlib.Path(bench).read_text().splitlines()
    lines = [title, *model_lines(corner), f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}", *header, *body]
    folder = pathlib.Path(folder)
    (folder / "bench.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=timeout, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def agrees(kind, tolerance, expected, value):
    """A prediction against a bench figure: within a ratio of it, or within a difference."""
    if kind == "ratio":
        return abs(expected / value - 1) <= tolerance
    return abs(expected - value) <= tolerance


def case_variant(case, folder, name, **values):
    """A copy of a designs case with some keys set to new values, each of which must be a line of the case."""
    text = pathlib.Path(case).read_text()
    for key, value in values.items():
        text, count = re.subn(rf"(?m)^{key} = .*$", f"{key} = {value}", text)
        assert count == 1, f"{key} is not a line of the case"
    path = pathlib.Path(folder) / name
    path.write_text(text)
    return path


@pytest.fixture(scope="session")
def sizing(tmp_path_factory):
    """build/size from make size, or a run of finch size on build/tables into a temporary folder."""
    folder = ROOT / "build/size"
    if not (folder / "channel.json").is_file():
        from finch import sizing as core
        folder = tmp_path_factory.mktemp("size")
        core.run(ROOT / "designs/channel.toml", ROOT / "build/tables", folder, echo=lambda line: None)
    for name in ("channel.json", "output_stage_tb.spice", "first_stage_tb.spice", "amplifier_tb.spice",
                 "amplifier_worst_tb.spice", "amplifier_closed_tb.spice", "settings.spice", "replica_tb.spice",
                 "replica_mismatch_tb.spice", "regulation_tb.spice"):
        assert (folder / name).is_file(), f"finch size wrote no {name}"
    return folder


@pytest.fixture(scope="session")
def limit_corners():
    """The corners of signoff/channel.limits.toml by name."""
    import tomllib
    limits = tomllib.loads((ROOT / "signoff/channel.limits.toml").read_text())
    return {entry["name"]: entry for entry in limits["corner"]}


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


# the chosen channel, rebuilt from build/size; each module's own fixture `sized` reads build/size/channel.json
# and checks that it holds the steps the module needs

@pytest.fixture(scope="module")
def sizer():
    from finch.sizing import output_stage
    from finch.sizing import design as design_file
    from finch.sizing import solver

    tables = ROOT / "build/tables"
    if not (tables / "manifest.json").is_file():
        pytest.fail(f"no gm/ID tables in {tables}")
    design = design_file.Design(ROOT / "designs/channel.toml")
    corners = design_file.corners(ROOT / design.limits)
    return output_stage.Sizer(design, corners, solver.Models(design, corners, tables))


@pytest.fixture(scope="module")
def evaluation(sizer, sized):
    from finch.sizing import output_stage
    from finch.sizing import solver

    output, control = sized["output"], sized["control"]
    sizes = solver.Sizes(output["units"], output["mp"]["length_um"], output["mp"]["fingers_per_unit"],
                         output["mn"]["length_um"], output["mn"]["fingers_per_unit"])
    minimum = (control["idle_minimum"]["p"], control["idle_minimum"]["n"])
    group = output_stage.Group(sizer.models, [sizes], [minimum])
    result, = sizer.evaluate(group, [control["mcp_share"]], [output["quiescent_ua"] * 1e-6])
    assert result.feasible, result.failures
    return result


@pytest.fixture(scope="module")
def outcome(sizer, evaluation):
    from finch.sizing import first_stage

    return first_stage.size(sizer, evaluation)
