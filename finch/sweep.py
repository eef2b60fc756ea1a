"""ngspice sweeps of one device at one corner and temperature."""

import os
import pathlib
import subprocess
import time

import numpy as np

from finch import FinchError
from finch import pdk

# ngspice operating-point parameters read for every instance
PARAMETERS = ("gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "capbd")

QUANTITIES = ("ID", "GM", "GDS", "GMB", "VT", "VDSAT", "CGG", "CGS", "CGD", "CDD")

# the sign-off's start-up settings for sky130, so that bin choice and convergence match its runs
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

def instance(length_index, vsb_index):
    return f"x{length_index}_{vsb_index}"


def logic_meter(length_index):
    return f"vml{length_index}"


def deck(dev, corner, temp, kit=pdk.KIT):
    pdk.check_corner(corner, temp)
    sign = 1 if dev.polarity == "n" else -1
    vgs = pdk.vgs_grid(dev)
    lines = [
        f"{dev.name} {corner} {temp} C, finger width {dev.finger_width} um",
        f".lib {pdk.model_library(kit)} {corner}",
        f".temp {temp}",
        "vg g 0 0",
        "vd d 0 0",
    ]
    for j, vsb in enumerate(pdk.VSB):
        lines.append(f"vb{j} b{j} 0 {-sign * vsb:g}")

    saves = []
    for i, length in enumerate(dev.lengths):
        for j, _ in enumerate(pdk.VSB):
            name = instance(i, j)
            lines.append(f"vm{i}_{j} d d{i}_{j} 0")
            lines.append(f"{name} d{i}_{j} g 0 b{j} {dev.subcircuit} w={dev.finger_width} l={length}")
            saves.append(f"i(vm{i}_{j})")
            saves.extend(f"@m.{name}.m{dev.subcircuit}[{p}]" for p in PARAMETERS)

    # logic-width devices at VSB = 0, with only their meter current saved to keep the sweep cheap
    for k, length in enumerate(dev.logic_lengths):
        lines.append(f"{logic_meter(k)} d dl{k} 0")
        lines.append(f"xl{k} dl{k} g 0 0 {dev.subcircuit} w={dev.logic_width} l={length}")
        saves.append(f"i({logic_meter(k)})")

    vgs_step = sign * pdk.VGS_STEP
    vds_step = sign * (pdk.VDS[1] - pdk.VDS[0])
    lines += [
        ".control",
        "set filetype=binary",
        "save " + " ".join(saves),
        f"dc vg {sign * vgs[0]:g} {sign * vgs[-1]:g} {vgs_step:g} vd {sign * pdk.VDS[0]:g} {sign * pdk.VDS[-1]:g} {vds_step:g}",
        "write sweep.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Read a binary ngspice raw file of one real plot into a dict of vectors."""
    try:
        blob = pathlib.Path(path).read_bytes()
    except OSError as error:
        raise FinchError(f"cannot read {path}: {error.strerror}") from None
    marker = b"Binary:\n"
    split = blob.find(marker)
    if split < 0:
        raise FinchError(f"{path}: no binary section")
    header = blob[:split].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                name = parts[1].lower()
                # ngspice wraps device parameters of voltage type in v()
                if name.startswith("v(@") and name.endswith(")"):
                    name = name[2:-1]
                names.append(name)
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise FinchError(f"{path}: expected a real plot, found flags {fields.get('Flags')!r}")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise FinchError(f"{path}: header lacks the variable or point count") from None
    if count != len(names):
        raise FinchError(f"{path}: header names {len(names)} variables, expected {count}")
    data = blob[split + len(marker):]
    if len(data) != 8 * count * points:
        raise FinchError(f"{path}: {len(data)} bytes of data, expected {8 * count * points}")
    values = np.frombuffer(data, dtype="<f8").reshape(points, count)
    return {name: values[:, k] for k, name in enumerate(names)}


def quantities(dev, vectors):
    """Table quantities on the (L, VGS, VDS, VSB) grid from the raw vectors, and for a device with logic
    lengths LOGIC_ID on the (logic L, VGS, VDS) grid."""
    vgs = pdk.vgs_grid(dev)
    shape = (len(dev.lengths), len(vgs), len(pdk.VDS), len(pdk.VSB))
    points = len(vgs) * len(pdk.VDS)
    sign = 1 if dev.polarity == "n" else -1
    table = {name: np.empty(shape) for name in QUANTITIES}

    def vector(name):
        try:
            values = vectors[name]
        except KeyError:
            raise FinchError(f"sweep output lacks {name}") from None
        if values.size != points:
            raise FinchError(f"sweep output has {values.size} points of {name}, expected {points}")
        # ngspice runs VGS in the inner loop
        return values.reshape(len(pdk.VDS), len(vgs)).T

    for i, _ in enumerate(dev.lengths):
        for j, _ in enumerate(pdk.VSB):
            device_name = f"@m.{instance(i, j)}.m{dev.subcircuit}".lower()
            p = {name: vector(f"{device_name}[{name}]") for name in PARAMETERS}
            table["ID"][i, :, :, j] = sign * vector(f"i(vm{i}_{j})")
            table["GM"][i, :, :, j] = p["gm"]
            table["GDS"][i, :, :, j] = p["gds"]
            table["GMB"][i, :, :, j] = p["gmbs"]
            table["VT"][i, :, :, j] = p["vth"]
            table["VDSAT"][i, :, :, j] = p["vdsat"]
            # terminal capacitances, overlap included (ngspice reports it apart); gate-bulk overlap is below 1e-20 F
            table["CGG"][i, :, :, j] = p["cgg"] + p["cgso"] + p["cgdo"]
            table["CGS"][i, :, :, j] = -p["cgs"] + p["cgso"]
            table["CGD"][i, :, :, j] = -p["cgd"] + p["cgdo"]
            table["CDD"][i, :, :, j] = p["cdd"] + p["cgdo"] + p["capbd"]

    if dev.logic_lengths:
        table["LOGIC_ID"] = np.stack([sign * vector(f"i({logic_meter(k)})") for k, _ in enumerate(dev.logic_lengths)])

    for name, values in table.items():
        if not np.all(np.isfinite(values)):
            raise FinchError(f"sweep of {dev.name} gave non-finite {name}")
    for name, kind in (("ID", "a drain current"), ("LOGIC_ID", "a logic-width drain current")):
        if name in table and np.any(table[name] <= 0):
            low = table[name].min()
            raise FinchError(f"sweep of {dev.name} gave {kind} of {low:.3g} A, not positive")
    return table


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except FileNotFoundError:
        raise FinchError("ngspice is not on PATH") from None
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise FinchError("ngspice -v printed no version")


def run(dev, corner, temp, folder, kit=pdk.KIT):
    """Run one sweep in its own folder and return its table and run time in seconds."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.sp").write_text(deck(dev, corner, temp, kit))
    (folder / ".spiceinit").write_text(SPICEINIT)
    raw = folder / "sweep.raw"
    raw.unlink(missing_ok=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    start = time.monotonic()
    try:
        with open(folder / "sweep.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise FinchError("ngspice is not on PATH") from None
    elapsed = time.monotonic() - start
    log_text = (folder / "sweep.log").read_text(errors="replace")
    if result.returncode != 0 or "error" in log_text.lower():
        raise FinchError(f"{dev.name} {corner} {temp} C: ngspice failed, see {folder / 'sweep.log'}")
    try:
        table = quantities(dev, read_raw(raw))
    finally:
        raw.unlink(missing_ok=True)
    return table, elapsed
