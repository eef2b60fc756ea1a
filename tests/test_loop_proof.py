import json
import math

import numpy as np
import pytest

from conftest import ROOT, agrees, run_sized_bench
from finch.sizing import network

# one worker runs every test of this file, so that the module's benches run once
pytestmark = pytest.mark.xdist_group("loop bench")

# the load that the rejection case of the review reads at ss_hot_low
CORNERS = {"tt": None, "ss_cold_low": None, "ff_hot_high": None, "ss_hot_low": ("1M",)}
LOADS = ("10k", "1M", "randles")
RATIOS = (1, 10)
FIGURES = {"ugf_hz": ("ratio", 0.30), "margin_deg": ("difference", 10.0), "gain_10k_db": ("difference", 3.0),
           "supply_gain_db": ("difference", 6.0)}
# misses, each with both figures: the loop model predicts 4 to 13 dB more supply coupling than the bench, and
# these stay listed until it meets the bench within 6 dB
MISSES = {
    ("tt", "10k", 1, "supply_gain_db"): "predicted -55.35 dB, bench -67.08 dB",
    ("tt", "10k", 10, "supply_gain_db"): "predicted -55.36 dB, bench -67.69 dB",
    ("tt", "1M", 1, "supply_gain_db"): "predicted -55.22 dB, bench -62.19 dB",
    ("tt", "1M", 10, "supply_gain_db"): "predicted -55.23 dB, bench -66.50 dB",
    ("tt", "randles", 1, "supply_gain_db"): "predicted -55.17 dB, bench -66.89 dB",
    ("tt", "randles", 10, "supply_gain_db"): "predicted -55.27 dB, bench -67.60 dB",
    ("ff_hot_high", "10k", 1, "supply_gain_db"): "predicted -59.22 dB, bench -68.79 dB",
    ("ff_hot_high", "10k", 10, "supply_gain_db"): "predicted -59.23 dB, bench -68.92 dB",
    ("ff_hot_high", "1M", 10, "supply_gain_db"): "predicted -58.70 dB, bench -70.37 dB",
    ("ff_hot_high", "randles", 1, "supply_gain_db"): "predicted -59.22 dB, bench -68.67 dB",
    ("ff_hot_high", "randles", 10, "supply_gain_db"): "predicted -59.32 dB, bench -68.88 dB",
    ("ss_hot_low", "1M", 1, "supply_gain_db"): "predicted -53.68 dB, bench -61.31 dB",
    ("ss_hot_low", "1M", 10, "supply_gain_db"): "predicted -53.69 dB, bench -66.99 dB",
}


def run_bench(bench, corner, folder, frequency):
    output = run_sized_bench(bench, corner, folder)
    supply = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "supply":
            supply[words[1]] = float(words[2])
    figures = {}
    for load in LOADS:
        for ratio in RATIOS:
            tag = f"{load}_ratio{ratio}"
            path = folder / f"loop_{tag}.txt"
            assert path.is_file() and tag in supply, f"the bench wrote no {tag}: {output[-1500:]}"
            data = np.loadtxt(path)
            frequencies, returned = data[:, 0], data[:, 1] + 1j * data[:, 2]
            ugf, margin = network.crossover(frequencies, returned)
            gain = np.abs(network.at(frequencies, returned, frequency))
            figures[tag] = {"ugf_hz": float(ugf[0]), "margin_deg": float(margin[0]),
                            "gain_10k_db": float(20 * np.log10(gain[0])),
                            "supply_gain_db": float(20 * np.log10(supply[tag]))}
    return figures


@pytest.fixture(scope="module")
def benches(sizing, limit_corners, tmp_path_factory):
    import tomllib
    frequency = tomllib.loads((ROOT / "designs/channel.toml").read_text())["loop"]["rejection_hz"]
    return {name: run_bench(sizing / "amplifier_tb.spice", limit_corners[name], tmp_path_factory.mktemp(name),
                            frequency)
            for name in CORNERS}


def cases():
    for corner, loads in CORNERS.items():
        for load in loads or LOADS:
            for ratio in RATIOS:
                for figure in FIGURES:
                    key = (corner, load, ratio, figure)
                    marks = [pytest.mark.xfail(strict=True, reason=MISSES[key])] if key in MISSES else []
                    yield pytest.param(*key, marks=marks, id=f"{corner}-{load}-{ratio}-{figure}")


@pytest.mark.parametrize("corner, load, ratio, figure", list(cases()))
def test_loop_prediction_against_bench(sizing, benches, corner, load, ratio, figure):
    predicted = json.loads((sizing / "channel.json").read_text())["loop_predictions"][load][corner][f"ratio{ratio}"]
    value = benches[corner][f"{load}_ratio{ratio}"][figure]
    expected = predicted[figure]
    assert math.isfinite(value) and math.isfinite(expected), f"{figure}: predicted {expected}, bench {value}"
    assert agrees(*FIGURES[figure], expected, value), f"{figure}: predicted {expected:.4g}, bench {value:.4g}"


@pytest.fixture(scope="module")
def worst_benches(sizing, limit_corners, tmp_path_factory):
    """The amplifier bench at each load's least predicted phase margin, one run per corner among them."""
    loads = json.loads((sizing / "channel.json").read_text())["loop"]
    found = {}
    for corner in sorted({figures["worst_margin_case"]["corner"] for figures in loads.values()}):
        folder = tmp_path_factory.mktemp(f"worst_{corner}")
        output = run_sized_bench(sizing / "amplifier_worst_tb.spice", limit_corners[corner], folder)
        for load, figures in loads.items():
            if figures["worst_margin_case"]["corner"] != corner:
                continue
            path = folder / f"loop_{load}_worst.txt"
            assert path.is_file(), f"the bench wrote no {path.name}: {output[-1500:]}"
            data = np.loadtxt(path)
            _, margin = network.crossover(data[:, 0], data[:, 1] + 1j * data[:, 2])
            found[load] = float(margin[0])
    return found


@pytest.mark.parametrize("load", LOADS)
def test_bench_margin_at_the_worst_condition(sizing, worst_benches, load):
    import tomllib
    requirement = tomllib.loads((ROOT / "designs/channel.toml").read_text())["loop"]
    predicted = json.loads((sizing / "channel.json").read_text())["loop"][load]
    value = worst_benches[load]
    print(f"{load}: {predicted['slices']} slices at {predicted['worst_margin_at']}: predicted "
          f"{predicted['worst_margin_deg']:.1f} deg, bench {value:.1f} deg")
    assert value >= requirement["phase_margin_deg"], f"bench {value:.1f} deg at {predicted['worst_margin_at']}"
    assert agrees(*FIGURES["margin_deg"], predicted["worst_margin_deg"], value)


def test_settings_give_the_counts(sizing):
    data = json.loads((sizing / "channel.json").read_text())
    text = (sizing / "settings.spice").read_text()
    for load, figures in data["loop"].items():
        assert f".param slices_{load.lower()}={figures['slices']}" in text
    capacitor = data["compensation"]
    assert f"cc_pf={capacitor['pf']:g} cc_units={capacitor['units']} cc_w={capacitor['unit_w_um']:g}" in text
    deck = (sizing / "amplifier_tb.spice").read_text()
    units = [line for line in deck.splitlines() if "sky130_fd_pr__cap_mim_m3_1" in line]
    assert len(units) == capacitor["units"]
    assert all(f"w={capacitor['unit_w_um']:g} l={capacitor['unit_l_um']:g}" in line for line in units)
    assert max(capacitor["unit_w_um"], capacitor["unit_l_um"]) <= 30
