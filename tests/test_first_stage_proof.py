import json
import pathlib

import pytest

from conftest import ROOT, run_sized_bench

# one worker runs every test of this file, so that the module's benches run once
pytestmark = pytest.mark.xdist_group("first-stage bench")

CORNERS = ("tt", "ss_cold_low", "ff_hot_high")
TOLERANCE = 0.30
POINTS = ("low", "middle", "high")


def run_bench(bench, corner, folder):
    output = run_sized_bench(bench, corner, folder, timeout=600)
    figures = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] in ("point", "branch"):
            point = figures.setdefault(words[1], {})
            for key, value in zip(words[2::2], words[3::2]):
                point[key] = float(value)
    assert set(figures) == set(POINTS), output[-2000:]
    for name, point in figures.items():
        assert "gm_total" in point and "i_slice1" in point, f"{name}: {point}"
    return figures


@pytest.fixture(scope="module")
def benches(sizing, limit_corners, tmp_path_factory):
    return {name: run_bench(sizing / "first_stage_tb.spice", limit_corners[name], tmp_path_factory.mktemp(name))
            for name in CORNERS}


def simulated(data, bench, key):
    """A bench figure under the name of its prediction, in the prediction's unit."""
    middle = bench["middle"]
    if key.startswith("gm_"):
        return bench[key.split("_")[1]]["gm_total"] * 1e6
    if key == "slice_supply_ua":
        return -middle["i_slice1"] * 1e6
    if key == "first_stage_supply_ua":
        return -(middle["i_slice1"] + middle["i_slices"] + middle["i_bias"]) * 1e6
    meter = key.split("_")[1]
    assert meter in data["first_stage_meters"], key
    return middle[meter] * 1e9


# the bias block has ten branches, each with its meter
KEYS = ("gm_low_us", "gm_middle_us", "gm_high_us", "slice_supply_ua", "first_stage_supply_ua",
        *(f"branch_vm{k}_na" for k in range(10)))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("key", KEYS)
def test_prediction_against_bench(sizing, benches, corner, key):
    data = json.loads((sizing / "channel.json").read_text())
    predicted = data["first_stage_predictions"][corner][key]
    value = simulated(data, benches[corner], key)
    assert value > 0, f"{key} at {corner}: the bench gives {value:.4g}"
    ratio = predicted / value
    assert 1 - TOLERANCE <= ratio <= 1 + TOLERANCE, f"{key} at {corner}: predicted {predicted:.4g}, bench {value:.4g}"


# gm against the bench at a tighter ratio
CLOSE = 0.10


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("point", POINTS)
def test_transconductance_close_to_bench(sizing, benches, corner, point):
    data = json.loads((sizing / "channel.json").read_text())
    key = f"gm_{point}_us"
    predicted = data["first_stage_predictions"][corner][key]
    value = simulated(data, benches[corner], key)
    assert value > 0, f"{key} at {corner}: the bench gives {value:.4g}"
    assert abs(predicted / value - 1) <= CLOSE, f"{key} at {corner}: predicted {predicted:.4g}, bench {value:.4g}"


def test_every_prediction_is_compared(sizing):
    data = json.loads((sizing / "channel.json").read_text())
    for corner in CORNERS:
        assert set(data["first_stage_predictions"][corner]) == set(KEYS), corner
    assert len(data["bias"]["branches"]) == len(data["first_stage_meters"]) == 10


def test_bench_output_at_rest(benches):
    # the servo must leave the output stage with no current into the held WE, so the gates sit at rest
    for corner, points in benches.items():
        for name, point in points.items():
            assert abs(point["i_we"]) < 1e-6, f"{corner} {name}: {point['i_we']:.3g} A into WE"


# the native pair at its switch limit, with the series switches closed

LIMIT_CORNER = "ss_hot_low"
# VDS less VDSAT of the native pair there, against the designs file's margin
LIMIT_TOLERANCE = 0.020


def limit_deck(bench, folder, we, native, nfet):
    """The first-stage bench with WE held at one potential, printing both native devices and the tail source."""
    text = pathlib.Path(bench).read_text()
    reads = [f"{key}{k} $&@m.xs1.xn{k}.m{native}[{key}]" for k in (1, 2) for key in ("vds", "vdsat", "id")]
    control = [".control", f"alter vwe dc = {we}", "alter vswg dc = 0", "op",
               f"echo native {' '.join(reads)} tail $&@m.xs1.xt.m{nfet}[id]", ".endc", ".end"]
    path = pathlib.Path(folder) / "limit_tb.spice"
    path.write_text(text[:text.index("\n.control\n")] + "\n" + "\n".join(control) + "\n")
    return path


def test_native_pair_at_its_switch_limit(sizing, limit_corners, tmp_path):
    from finch import pdk
    from finch.sizing import design as design_file

    data = json.loads((sizing / "channel.json").read_text())
    limit = data["slice"]["native_switch_limit"][LIMIT_CORNER]
    assert limit["crossing"] == "inside the window", limit
    native = pdk.device(data["slice"]["native_pair"]["device"]).subcircuit
    nfet = pdk.device(data["slice"]["upper_pair"]["device"]).subcircuit
    deck = limit_deck(sizing / "first_stage_tb.spice", tmp_path, limit["we_v"], native, nfet)
    output = run_sized_bench(deck, limit_corners[LIMIT_CORNER], tmp_path, timeout=600)
    lines = [line.split() for line in output.splitlines() if line.startswith("native ")]
    assert len(lines) == 1, output[-2000:]
    figures = {key: float(value) for key, value in zip(lines[0][1::2], lines[0][2::2])}
    assert len(figures) == 7, lines[0]

    required = design_file.Design(ROOT / "designs/channel.toml").slice["margin"]
    margin = min(figures[f"vds{k}"] - figures[f"vdsat{k}"] for k in (1, 2))
    assert abs(margin - required) <= LIMIT_TOLERANCE, (
        f"WE {limit['we_v']} V: the bench reads {margin * 1e3:.1f} mV above VDSAT, predicted {required * 1e3:g} mV")
    share = (figures["id1"] + figures["id2"]) / figures["tail"]
    ratio = limit["tail_share"] / share
    assert 1 - TOLERANCE <= ratio <= 1 + TOLERANCE, f"tail share predicted {limit['tail_share']:.4f}, bench {share:.4f}"
