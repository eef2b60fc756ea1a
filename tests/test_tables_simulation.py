import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import pdk_root

# device, length, VGS between grid points with gm/ID near 15, at VDS = 0.5 V
MODERATE = [
    ("nfet_01v8_lvt", 0.5, 0.615),
    ("pfet_01v8_lvt", 1.0, 0.485),
    ("nfet_03v3_nvt", 0.7, 0.055),
]

# ID at VGS = 0 at ff and 85 C, the lengths of the replica core and the input pair
LEAKAGE = [
    ("nfet_01v8_lvt", 0.5),
    ("pfet_01v8_lvt", 2.0),
    ("nfet_03v3_nvt", 0.7),
]

TOLERANCE = {"ID": 0.02, "GM": 0.02, "GDS": 0.10, "CGG": 0.10}

# one logic-width device at ff and 85 C: device, length, VGS, VDS and the limit on the look-up error;
# the third point lies between grid points on both voltage axes, and the last below the VGS grid
LOGIC = [
    ("pfet_01v8_lvt", 2.0, 0.0, 0.3, 0.02),
    ("nfet_01v8_lvt", 1.0, 0.0, 0.75, 0.02),
    ("pfet_01v8_lvt", 2.0, 0.055, 0.325, 0.02),
    ("pfet_01v8_lvt", 2.0, -0.1, 0.75, 0.25),
]


def operating_point(folder, device, corner, temp, length, vgs, vds, vsb, width=None):
    """ID, gm and gds from an ngspice operating point, and CGG from the gate current of a 1 MHz AC run.

    The device is one finger of the tabled width unless another width is given.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    from finch import pdk

    dev = pdk.device(device)
    sign = 1 if dev.polarity == "n" else -1
    model = f"@m.xdut.m{dev.subcircuit}"
    deck = f"""{device} operating point
.lib {pdk_root() / 'sky130A/libs.tech/combined/sky130.lib.spice'} {corner}
.temp {temp}
vg g 0 dc {sign * vgs} ac 1
vd d 0 {sign * vds}
vb b 0 {-sign * vsb}
vsense d drain 0
xdut drain g 0 b {dev.subcircuit} w={width or dev.finger_width} l={length}
.control
op
print i(vsense) {model}[gm] {model}[gds]
ac lin 1 1e6 1e6
print -imag(i(vg))/(2*pi*1e6)
.endc
.end
"""
    (folder / "op.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = [float(match) for match in re.findall(r"^(?:i\(vsense\)|@m\S+|-imag\S+) = (\S+)$", result.stdout, re.MULTILINE)]
    assert len(values) == 4, result.stdout[-2000:]
    current, gm, gds, cgg = values
    return {"ID": sign * current, "GM": gm, "GDS": gds, "CGG": cgg}


@pytest.mark.parametrize("device, length, vgs", MODERATE)
def test_moderate_inversion(device, length, vgs, table_of, tmp_path):
    table = table_of(device, "tt", 27)
    assert min(abs(vgs - v) for v in table.axes[1]) > 0.004, "VGS must lie between grid points"
    reference = operating_point(tmp_path, device, "tt", 27, length, vgs, 0.5, 0.0)
    gm_id = reference["GM"] / reference["ID"]
    assert 8 < gm_id < 20, f"not in moderate inversion: gm/ID = {gm_id:.1f}"
    for quantity, tolerance in TOLERANCE.items():
        looked_up = table.lookup(quantity, length, vgs, 0.5, 0.0)
        error = looked_up / reference[quantity] - 1
        assert abs(error) < tolerance, f"{quantity}: table {looked_up:.4g}, ngspice {reference[quantity]:.4g}"


# one worker takes every point, so that the deck of ff_points runs once
@pytest.mark.xdist_group("ff points")
@pytest.mark.parametrize("device, length", LEAKAGE)
def test_leakage_ff_hot(device, length, ff_points, table_of):
    table = table_of(device, "ff", 85)
    reference = ff_points[("leakage", device, length)]
    looked_up = table.lookup("ID", length, 0.0, 0.5, 0.0)
    assert abs(looked_up / reference - 1) < 0.10, f"table {looked_up:.4g} A, ngspice {reference:.4g} A"


def test_source_bulk_between_grid_points(table_of, tmp_path):
    # the weak-inversion case of review R13: 0.229 uA at VSB = 0.3 V, halfway between grid points
    table = table_of("nfet_01v8_lvt", "tt", 27)
    assert 0.3 not in [round(v, 3) for v in table.axes[3]]
    reference = operating_point(tmp_path, "nfet_01v8_lvt", "tt", 27, 0.5, 0.5, 0.5, 0.3)
    assert reference["GM"] / reference["ID"] > 20, "not in weak inversion"
    looked_up = table.lookup("ID", 0.5, 0.5, 0.5, 0.3)
    assert abs(looked_up / reference["ID"] - 1) < 0.05, f"table {looked_up:.4g} A, ngspice {reference['ID']:.4g} A"
    assert math.isclose(reference["ID"], 0.229e-6, rel_tol=0.02)


@pytest.fixture(scope="module")
def ff_points(tmp_path_factory):
    """Drain currents of every LEAKAGE and LOGIC point from one ngspice run at ff and 85 C, each device with its own
    sources: the tabled finger at VGS = 0 and VDS = 0.5 V, and the logic-width devices at their points."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    from finch import pdk

    folder = tmp_path_factory.mktemp("ff")
    points = [(("leakage", device, length), device, pdk.device(device).finger_width, length, 0.0, 0.5)
              for device, length in LEAKAGE]
    points += [(k, device, pdk.device(device).logic_width, length, vgs, vds)
               for k, (device, length, vgs, vds, _) in enumerate(LOGIC)]
    lines = ["operating points at ff and 85 C", f".lib {pdk_root() / 'sky130A/libs.tech/combined/sky130.lib.spice'} ff",
             ".temp 85"]
    for k, (_, device, width, length, vgs, vds) in enumerate(points):
        dev = pdk.device(device)
        sign = 1 if dev.polarity == "n" else -1
        lines += [f"vg{k} g{k} 0 {sign * vgs}", f"vd{k} d{k} 0 {sign * vds}", f"vm{k} d{k} n{k} 0",
                  f"x{k} n{k} g{k} 0 0 {dev.subcircuit} w={width} l={length}"]
    lines += [".control", "op", *(f"print i(vm{k})" for k in range(len(points))), ".endc", ".end"]
    (folder / "points.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "points.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = {int(k): float(value) for k, value in re.findall(r"^i\(vm(\d+)\) = (\S+)$", result.stdout, re.MULTILINE)}
    assert sorted(found) == list(range(len(points))), result.stdout[-2000:]
    return {key: (1 if pdk.device(device).polarity == "n" else -1) * found[k]
            for k, (key, device, *_) in enumerate(points)}


@pytest.mark.xdist_group("ff points")
@pytest.mark.parametrize("index", range(len(LOGIC)), ids=[f"{item[0]}-{item[1]}-{item[2]}-{item[3]}" for item in LOGIC])
def test_logic_width_ff_hot(index, ff_points, table_of):
    device, length, vgs, vds, tolerance = LOGIC[index]
    table = table_of(device, "ff", 85)
    looked_up = table.logic_current(length, vgs, vds)
    reference = ff_points[index]
    assert abs(looked_up / reference - 1) < tolerance, f"table {looked_up:.4g} A, ngspice {reference:.4g} A"
