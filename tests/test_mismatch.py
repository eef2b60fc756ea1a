import math
import os
import re
import shutil
import statistics
import subprocess

import pytest

from conftest import pdk_root
from finch import FinchError
from finch import mismatch

# coefficients as models_global.spice of the installed kit sets them; the native's delvto scales its
# draw by 1.37*(0.026*10/w+0.974)
HAND = [
    ("pfet_01v8_lvt", 5.6, 2.0, 1.089e-2 / math.sqrt(5.6 * 2.0)),
    ("nfet_01v8_lvt", 2.0, 2.0, 5.456e-3 / 2),
    ("nfet_03v3_nvt", 5.0, 0.5, 1.37 * (0.026 * 10 / 5 + 0.974) * 6.0e-3 / math.sqrt(5.0 * 0.5)),
]

INSTANCES = 200
SEED = 1


@pytest.mark.parametrize("device, width, length, expected", HAND)
def test_hand_figures(device, width, length, expected):
    sigma = mismatch.threshold_sigma(device, width, length, kit_root=pdk_root() / "sky130A")
    assert sigma == pytest.approx(expected, rel=1e-6)


# synthetic kit

LIBRARY = """* synthetic library
.lib tt
.param MC_MM_SWITCH=0
.endl tt

.lib tt_mm
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.include "continuous/models_global.spice"
.include continuous/models_fet.spice
.endl tt_mm
"""

GLOBAL = """.param
+ sw_mm_vth0_test = 5.0m ; test coefficient
+ sw_offset_test = {0.5*sw_mm_vth0_test}
"""

FET = """.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_offset_test+sw_mm_vth0_test*mismatch_factor*mc_mm_switch*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}

Mtest  d g s b test_model l = {l} w = {w} nf = {nf}
* + deltox = 0
+ delvto = {DELVTO}
.model test_model nmos level = 54
.ends
"""


def synthetic_kit(folder, delvto, global_file=True, switch=1):
    combined = folder / "libs.tech/combined"
    (combined / "continuous").mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(LIBRARY.replace("MC_MM_SWITCH=1", f"MC_MM_SWITCH={switch}"))
    if global_file:
        (combined / "continuous/models_global.spice").write_text(GLOBAL)
    (combined / "continuous/models_fet.spice").write_text(FET.replace("DELVTO", delvto))
    return folder


def test_synthetic_kit(tmp_path):
    kit = synthetic_kit(tmp_path, "-0.01+2**1*swx_vth*(0.5*2/w+0.5)")
    sigma = mismatch.threshold_sigma("nfet_01v8_lvt", 4.0, 1.0, kit_root=kit)
    assert sigma == pytest.approx(2 * 5.0e-3 / 2 * (0.5 * 2 / 4 + 0.5), rel=1e-12)


@pytest.mark.parametrize("device, delvto, global_file, switch, message", [
    ("nodevice", "swx_vth", True, 1, "no subcircuit sky130_fd_pr__nodevice"),
    ("nfet_01v8_lvt", "swx_vth", False, 1, "models_global.spice"),
    ("nfet_01v8_lvt", "swx_vth+sw_missing_offset", True, 1, "parameter sw_missing_offset is not defined"),
    ("nfet_01v8_lvt", "cbrt(swx_vth)", True, 1, "unknown function cbrt()"),
    ("nfet_01v8_lvt", "swx_vth > 0", True, 1, "cannot read '> 0'"),
    ("nfet_01v8_lvt", "sw_offset_test", True, 1, "0 mismatch draws"),
    ("nfet_01v8_lvt", "swx_vth", True, 0, "leaves delvto unchanged"),
])
def test_refusals(tmp_path, device, delvto, global_file, switch, message):
    kit = synthetic_kit(tmp_path, delvto, global_file, switch)
    with pytest.raises(FinchError) as refusal:
        mismatch.threshold_sigma(device, 2.0, 2.0, kit_root=kit)
    assert message in str(refusal.value)
    assert "\n" not in str(refusal.value)


def test_missing_library(tmp_path):
    with pytest.raises(FinchError, match="model file not found"):
        mismatch.threshold_sigma("nfet_01v8_lvt", 2.0, 2.0, kit_root=tmp_path)


# ngspice

def test_pfet_mirror_spread(tmp_path):
    """The spread of ln(ID) over 200 instances in weak inversion, divided by gm/ID, against threshold_sigma."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    subcircuit = "sky130_fd_pr__pfet_01v8_lvt"

    # one instance per device, because the copies of an m=N instance share one draw
    lines = [f"pfet_01v8_lvt threshold mismatch, {INSTANCES} instances",
             f".lib {pdk_root() / 'sky130A/libs.tech/combined/sky130.lib.spice'} tt_mm",
             f".option seed={SEED}",
             "vs s 0 1.5",
             "vg g 0 1.2",
             "vd d 0 1.0"]
    for index in range(INSTANCES):
        lines += [f"vsense{index} d d{index} 0", f"x{index} d{index} g s s {subcircuit} w=5.6 l=2"]
    lines += [".control", "op"]
    lines += [f"print i(vsense{index}) @m.x{index}.m{subcircuit}[gm] @m.x{index}.m{subcircuit}[delvto]"
              for index in range(INSTANCES)]
    lines += [".endc", ".end"]
    (tmp_path / "spread.sp").write_text("\n".join(lines) + "\n")

    # the seed goes in the deck as an option: set rndseed in .spiceinit does not fix the AGAUSS draws of
    # ngspice-45, which then differ from run to run
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "spread.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600, env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    def column(pattern):
        values = {int(index): float(value) for index, value in re.findall(pattern, result.stdout, re.MULTILINE)}
        assert sorted(values) == list(range(INSTANCES)), result.stdout[-2000:]
        return [values[index] for index in range(INSTANCES)]

    currents = [abs(value) for value in column(r"^i\(vsense(\d+)\) = (\S+)$")]
    transconductances = column(r"^@m\.x(\d+)\.m\S+\[gm\] = (\S+)$")
    shifts = column(r"^@m\.x(\d+)\.m\S+\[delvto\] = (\S+)$")

    sigma = mismatch.threshold_sigma("pfet_01v8_lvt", 5.6, 2.0, kit_root=pdk_root() / "sky130A")
    gm_id = statistics.mean(gm / current for gm, current in zip(transconductances, currents))
    from_currents = statistics.stdev(math.log(current) for current in currents) / gm_id
    assert from_currents == pytest.approx(sigma, rel=0.15)
    assert statistics.stdev(shifts) == pytest.approx(sigma, rel=0.15)
