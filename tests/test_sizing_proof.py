import json
import os
import shutil
import subprocess

import pytest

from conftest import ROOT, pdk_root

# one worker runs every test of this file, so that the module's benches run once
pytestmark = pytest.mark.xdist_group("output stage bench")

CORNERS = ("tt", "ss_cold_low", "ff_hot_high")
TOLERANCE = 0.30

# prediction key, bench state and figure
FIGURES = [
    ("iq_mp_ua", "quiescent", "i_mp", 1e6),
    ("iq_mn_ua", "quiescent", "i_mn", 1e6),
    ("gm_mp_us", "quiescent", "gm_mp", 1e6),
    ("gm_mn_us", "quiescent", "gm_mn", 1e6),
    ("idle_mn_source_ua", "source", "i_mn", 1e6),
    ("idle_mp_sink_ua", "sink", "i_mp", 1e6),
    ("iq_fault_ua", "fault", "i_mp", 1e6),
]


@pytest.fixture(scope="session")
def sizing(tmp_path_factory):
    """build/size from make size, or a run of finch size on build/tables into a temporary folder."""
    folder = ROOT / "build/size"
    if not (folder / "channel.json").is_file():
        from finch import sizing as core
        folder = tmp_path_factory.mktemp("size")
        core.run(ROOT / "designs/channel.toml", ROOT / "build/tables", folder, echo=lambda line: None)
    for name in ("channel.json", "output_stage_tb.spice"):
        assert (folder / name).is_file(), f"finch size wrote no {name}"
    return folder


@pytest.fixture(scope="session")
def corners():
    import tomllib
    limits = tomllib.loads((ROOT / "signoff/channel.limits.toml").read_text())
    return {entry["name"]: entry for entry in limits["corner"]}


def run_bench(bench, corner, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, *body = bench.read_text().splitlines()
    models = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = [title, f".lib {models} {corner['process']}", f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}", *body]
    (folder / "bench.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] == "state":
            state = figures.setdefault(words[1], {})
            for key, value in zip(words[2::2], words[3::2]):
                state[key] = float(value)
    assert set(figures) == {"quiescent", "source", "sink", "fault"}, result.stdout[-2000:]
    return figures


@pytest.fixture(scope="module")
def benches(sizing, corners, tmp_path_factory):
    found = {}
    for name in CORNERS:
        found[name] = run_bench(sizing / "output_stage_tb.spice", corners[name], tmp_path_factory.mktemp(name))
    return found


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("key, state, figure, scale", FIGURES, ids=[item[0] for item in FIGURES])
def test_prediction_against_bench(sizing, benches, corner, key, state, figure, scale):
    predicted = json.loads((sizing / "channel.json").read_text())["predictions"][corner][key]
    simulated = benches[corner][state][figure] * scale
    assert simulated > 0, f"{key} at {corner}: the bench gives {simulated:.4g}"
    ratio = predicted / simulated
    assert 1 - TOLERANCE <= ratio <= 1 + TOLERANCE, \
        f"{key} at {corner}: predicted {predicted:.4g}, bench {simulated:.4g}"


def test_bench_holds_the_load(benches):
    # the bench loop must deliver exactly the drive current out of WE
    for corner, states in benches.items():
        source = states["source"]
        sink = states["sink"]
        assert source["i_mp"] - source["i_mn"] == pytest.approx(100e-6, rel=1e-3), corner
        assert sink["i_mn"] - sink["i_mp"] == pytest.approx(100e-6, rel=1e-3), corner
