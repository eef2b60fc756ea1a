import json

import pytest

from conftest import run_sized_bench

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


def run_bench(bench, corner, folder):
    output = run_sized_bench(bench, corner, folder)
    figures = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] == "state":
            state = figures.setdefault(words[1], {})
            for key, value in zip(words[2::2], words[3::2]):
                state[key] = float(value)
    assert set(figures) == {"quiescent", "source", "sink", "fault"}, output[-2000:]
    return figures


@pytest.fixture(scope="module")
def benches(sizing, limit_corners, tmp_path_factory):
    found = {}
    for name in CORNERS:
        found[name] = run_bench(sizing / "output_stage_tb.spice", limit_corners[name],
                                tmp_path_factory.mktemp(name))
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
