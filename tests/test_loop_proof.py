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
# misses, each with both figures: at ff_hot_high the loop model predicts 8 to 14 dB less supply coupling than
# the bench, and these stay listed until it meets the bench within 6 dB
MISSES = {
    ("ff_hot_high", "10k", 1, "supply_gain_db"): "predicted -80.68 dB, bench -70.84 dB",
    ("ff_hot_high", "10k", 10, "supply_gain_db"): "predicted -80.46 dB, bench -71.61 dB",
    ("ff_hot_high", "1M", 1, "supply_gain_db"): "predicted -77.47 dB, bench -63.14 dB",
    ("ff_hot_high", "randles", 1, "supply_gain_db"): "predicted -79.23 dB, bench -70.76 dB",
    ("ff_hot_high", "randles", 10, "supply_gain_db"): "predicted -79.14 dB, bench -71.00 dB",
}
# the amplifier bench with VSET moved from VDD/2 and the native pair's series switches held closed, as the
# bench holds them; at ss_hot_low and 0.985 V the pair carries a few percent of the tail in triode
CLOSED = (("ss_hot_low", "0.900"), ("ss_hot_low", "0.985"))
CLOSED_MISSES = {
    ("ss_hot_low", "0.900", "10k", 10): "predicted -63.01 dB, bench -70.52 dB",
    ("ss_hot_low", "0.900", "randles", 1): "predicted -62.80 dB, bench -69.00 dB",
    ("ss_hot_low", "0.900", "randles", 10): "predicted -62.93 dB, bench -70.67 dB",
}


def run_bench(bench, corner, folder, frequency, tags=None):
    """Figures of each tag that the amplifier bench ran; by default every load at both ratios at rest."""
    output = run_sized_bench(bench, corner, folder)
    supply = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "supply":
            supply[words[1]] = float(words[2])
    figures = {}
    for tag in tags or [f"{load}_ratio{ratio}" for load in LOADS for ratio in RATIOS]:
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


def rejection_frequency():
    import tomllib
    return tomllib.loads((ROOT / "designs/channel.toml").read_text())["loop"]["rejection_hz"]


@pytest.fixture(scope="module")
def benches(sizing, limit_corners, tmp_path_factory):
    return {name: run_bench(sizing / "amplifier_tb.spice", limit_corners[name], tmp_path_factory.mktemp(name),
                            rejection_frequency())
            for name in CORNERS}


@pytest.fixture(scope="module")
def closed_benches(sizing, limit_corners, tmp_path_factory):
    """The closed-switch cases of the amplifier bench by (corner, WE), one run per corner among them."""
    found = {}
    for corner in sorted({corner for corner, _ in CLOSED}):
        places = [we for each, we in CLOSED if each == corner]
        tags = [f"{load}_ratio{ratio}_{we}" for we in places for load in LOADS for ratio in RATIOS]
        figures = run_bench(sizing / "amplifier_closed_tb.spice", limit_corners[corner],
                            tmp_path_factory.mktemp(f"closed_{corner}"), rejection_frequency(), tags)
        for we in places:
            found[(corner, we)] = {tag[:-len(we) - 1]: value for tag, value in figures.items() if tag.endswith(we)}
    return found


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
        own = [load for load, figures in loads.items() if figures["worst_margin_case"]["corner"] == corner]
        figures = run_bench(sizing / "amplifier_worst_tb.spice", limit_corners[corner],
                            tmp_path_factory.mktemp(f"worst_{corner}"), rejection_frequency(),
                            [f"{load}_worst" for load in own])
        found.update({load: figures[f"{load}_worst"]["margin_deg"] for load in own})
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


def closed_cases():
    for corner, we in CLOSED:
        for load in LOADS:
            for ratio in RATIOS:
                key = (corner, we, load, ratio)
                marks = [pytest.mark.xfail(strict=True, reason=CLOSED_MISSES[key])] if key in CLOSED_MISSES else []
                yield pytest.param(*key, marks=marks, id=f"{corner}-{we}-{load}-{ratio}")


@pytest.mark.parametrize("corner, we, load, ratio", list(closed_cases()))
def test_closed_switch_supply_gain_against_bench(sizing, closed_benches, corner, we, load, ratio):
    predicted = json.loads((sizing / "channel.json").read_text())["loop_predictions_closed"]
    expected = predicted[load][corner][we][f"ratio{ratio}"]["supply_gain_db"]
    value = closed_benches[(corner, we)][f"{load}_ratio{ratio}"]["supply_gain_db"]
    assert math.isfinite(value) and math.isfinite(expected), f"predicted {expected}, bench {value}"
    assert agrees(*FIGURES["supply_gain_db"], expected, value), f"predicted {expected:.2f} dB, bench {value:.2f} dB"


def test_closed_switch_cases_are_the_predicted_ones(sizing):
    from finch.sizing import loop
    predicted = json.loads((sizing / "channel.json").read_text())["loop_predictions_closed"]
    assert {(corner, f"{we:.3f}") for corner, we in loop.CLOSED_CASES} == set(CLOSED)
    for load in LOADS:
        assert {(corner, we) for corner, places in predicted[load].items() for we in places} == set(CLOSED)


# the native pair on the amplifier bench at ss_hot_low with WE at 0.985 V: VGS, VSB and the VDS of each device
TRIODE = {"vgs": -0.319, "vsb": 1.304, "vds": (0.0154, 0.0103)}


def test_native_triode_form_against_ngspice(sizing, sizer, limit_corners, tmp_path):
    # the loop model solves the pair's source for its current, so gds per drain current is the figure it uses
    from finch.sizing import loop
    from finch.sizing.slice import Device
    design = sizer.design
    length = json.loads((sizing / "channel.json").read_text())["slice"]["native_pair"]["length_um"]
    vgs, vsb, vds = TRIODE["vgs"], TRIODE["vsb"], TRIODE["vds"]
    lines = ["native device below the tables' VDS floor", f"vg g 0 {vsb + vgs}", f"vs s 0 {vsb}"]
    for k, each in enumerate(vds):
        lines += [f"vd{k} d{k} 0 {vsb + each}",
                  f"xn{k} d{k} g s 0 sky130_fd_pr__{design.native.name} w={design.native.finger_width} l={length:g}"]
    lines += [".control", "op"]
    lines += [f"echo device {k} $&@m.xn{k}.msky130_fd_pr__{design.native.name}[id] "
              f"$&@m.xn{k}.msky130_fd_pr__{design.native.name}[gds]" for k in range(len(vds))]
    lines += [".endc", ".end"]
    (tmp_path / "native.spice").write_text("\n".join(lines) + "\n")
    output = run_sized_bench(tmp_path / "native.spice", limit_corners["ss_hot_low"], tmp_path)
    bench = {int(words[1]): float(words[3]) / float(words[2]) for words in map(str.split, output.splitlines())
             if len(words) == 4 and words[0] == "device"}
    assert sorted(bench) == list(range(len(vds))), output[-1500:]
    device = Device(sizer.models.bank(design.native), length, 1)
    corner = sizer.models.corner_index(sizer.by_name["ss_hot_low"])
    current, gds, _ = loop.triode(device, corner, vgs, np.array(vds), vsb)
    for k, each in enumerate(vds):
        predicted = gds[k] / current[k]
        assert agrees("ratio", 0.10, predicted, bench[k]), \
            f"VDS {each * 1e3:.1f} mV: gds/ID {predicted:.1f} /V from the triode form, {bench[k]:.1f} /V in ngspice"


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
