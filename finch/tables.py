"""gm/ID tables: build, storage in the starter kit's layout, and look-up."""

import concurrent.futures
import hashlib
import json
import math
import os
import pathlib
import time

import numpy as np
import scipy.io
from scipy.interpolate import RegularGridInterpolator

from finch import FinchError
from finch import pdk
from finch import sweep

DEFAULT_FOLDER = pathlib.Path("build/tables")
MANIFEST = "manifest.json"
FORMAT = "gm/ID starter kit structure, MATLAB 5, uncompressed"
AXES = ("L", "VGS", "VDS", "VSB")

# interpolated in log(ID), per unit of ID, or as they are
PER_ID = ("GM", "GDS", "GMB")
DIRECT = ("VT", "VDSAT", "CGG", "CGS", "CGD", "CDD")

UNITS = {"ID": "A", "GM": "S", "GDS": "S", "GMB": "S", "VT": "V", "VDSAT": "V",
         "CGG": "F", "CGS": "F", "CGD": "F", "CDD": "F",
         "GM_ID": "1/V", "GM_GDS": "", "ID_W": "A/um", "FT": "Hz", "GDS_ID": "1/V", "GMB_GM": ""}

# slack on the grid edges, far below a grid step
EDGE = 1e-9


def table_path(folder, device_name, corner, temp):
    return pathlib.Path(folder) / device_name / f"{pdk.table_name(corner, temp)}.mat"


# storage

def save(path, device, corner, temp, table):
    """Write a table atomically as a MATLAB structure named after the device."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    structure = {
        "INFO": f"{device.name}, {pdk.KIT} {corner} corner, {temp} C, one finger of {device.finger_width} um; "
                "L and W in um; VGS, VDS and VSB as magnitudes; ID out of the drain for a pfet",
        "CORNER": corner,
        "TEMP": float(temp),
        "W": device.finger_width,
        "NFING": 1.0,
        "L": np.array(device.lengths, dtype=float).reshape(-1, 1),
        "VGS": np.array(pdk.vgs_grid(device)).reshape(-1, 1),
        "VDS": np.array(pdk.VDS).reshape(-1, 1),
        "VSB": np.array(pdk.VSB).reshape(-1, 1),
    }
    structure.update({name: table[name] for name in sweep.QUANTITIES})
    partial = path.with_name(path.name + ".part")
    try:
        with open(partial, "wb") as stream:
            scipy.io.savemat(stream, {device.name: structure}, oned_as="column")
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


def _checksum(path):
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def _models_checksum(kit):
    root = pdk.model_library(kit).parent
    digest = hashlib.sha256()
    for name in pdk.MODEL_FILES:
        path = root / name
        if not path.is_file():
            raise FinchError(f"model file not found: {path}")
        digest.update(name.encode())
        digest.update(_checksum(path).encode())
    return digest.hexdigest()


def _grid(devices):
    return {dev.name: {"finger_width_um": dev.finger_width, "lengths_um": list(dev.lengths),
                       "vgs_v": [pdk.vgs_grid(dev)[0], pdk.VGS_MAX, pdk.VGS_STEP],
                       "vds_v": list(pdk.VDS), "vsb_v": list(pdk.VSB)} for dev in devices}


def _stamp(devices, corners, temps, kit):
    return {
        "format": FORMAT,
        "kit": kit,
        "models_sha256": _models_checksum(kit),
        "ngspice": sweep.ngspice_version(),
        "decks_sha256": hashlib.sha256("".join(
            sweep.deck(dev, corner, temp, kit) + sweep.SPICEINIT
            for dev in devices for corner in corners for temp in temps).encode()).hexdigest(),
        "grid": _grid(devices),
        "corners": list(corners),
        "temperatures_c": list(temps),
    }


def _up_to_date(folder, stamp):
    path = pathlib.Path(folder) / MANIFEST
    try:
        manifest = json.loads(path.read_text())
    except (OSError, ValueError):
        return False
    if any(manifest.get(key) != value for key, value in stamp.items()):
        return False
    files = manifest.get("tables_sha256", {})
    expected = {f"{dev}/{pdk.table_name(c, t)}.mat" for dev in stamp["grid"]
                for c in stamp["corners"] for t in stamp["temperatures_c"]}
    if set(files) != expected:
        return False
    for name, digest in files.items():
        file = pathlib.Path(folder) / name
        if not file.is_file() or _checksum(file) != digest:
            return False
    return True


def current(folder=DEFAULT_FOLDER, devices=None, corners=pdk.CORNERS, temps=pdk.TEMPERATURES, kit=pdk.KIT):
    """True when the folder holds every asked table and its manifest matches the models, grid and decks."""
    devices = [pdk.device(name) for name in (devices or pdk.DEVICES)]
    return _up_to_date(folder, _stamp(devices, corners, temps, kit))


def build(folder=DEFAULT_FOLDER, devices=None, corners=pdk.CORNERS, temps=pdk.TEMPERATURES,
          jobs=None, kit=pdk.KIT, force=False, echo=print):
    """Sweep every device at every corner and temperature, one ngspice per worker."""
    folder = pathlib.Path(folder)
    devices = [pdk.device(name) for name in (devices or pdk.DEVICES)]
    for corner in corners:
        for temp in temps:
            pdk.check_corner(corner, temp)
    stamp = _stamp(devices, corners, temps, kit)
    if not force and _up_to_date(folder, stamp):
        echo(f"tables: {folder} matches its manifest, nothing to do")
        return None

    (folder / MANIFEST).unlink(missing_ok=True)
    work = [(dev, corner, temp) for dev in devices for corner in corners for temp in temps]
    jobs = jobs or len(os.sched_getaffinity(0))
    echo(f"tables: {len(work)} sweeps on {jobs} workers")
    start = time.monotonic()
    summed = 0.0
    checksums = {}

    def one(dev, corner, temp):
        run_folder = folder / "run" / dev.name / pdk.table_name(corner, temp)
        table, elapsed = sweep.run(dev, corner, temp, run_folder, kit)
        path = table_path(folder, dev.name, corner, temp)
        save(path, dev, corner, temp, table)
        return path, elapsed

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(one, *item): item for item in work}
        try:
            for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
                dev, corner, temp = futures[future]
                path, elapsed = future.result()
                summed += elapsed
                checksums[str(path.relative_to(folder))] = _checksum(path)
                echo(f"tables: {dev.name} {pdk.table_name(corner, temp)} in {elapsed:.1f} s, "
                     f"{done} done, {len(work) - done} left")
        except BaseException:
            for future in futures:
                future.cancel()
            raise

    wall = time.monotonic() - start
    manifest = dict(stamp, tables_sha256=dict(sorted(checksums.items())),
                    build={"wall_s": round(wall, 1), "sweeps_s": round(summed, 1), "workers": jobs})
    partial = folder / (MANIFEST + ".part")
    partial.write_text(json.dumps(manifest, indent=1) + "\n")
    os.replace(partial, folder / MANIFEST)
    echo(f"tables: wall time {wall:.1f} s, sum of sweeps {summed:.1f} s, speed-up {summed / wall:.1f}")
    return manifest


# look-up

def first_crossing(axis, logs, target):
    """Axis value where a rising log(current) first reaches a target, between grid points.

    The first crossing from below is taken, because the gmin floor leaves the lowest currents flat.
    The caller keeps the target within the column.
    """
    above = int(np.argmax(logs >= target))
    if above == 0:
        return float(axis[0])
    fraction = (target - logs[above - 1]) / (logs[above] - logs[above - 1])
    return float(axis[above - 1] + fraction * (axis[above] - axis[above - 1]))


class Table:
    """One device at one corner and temperature, read from its .mat file."""

    def __init__(self, path, device_name=None):
        self.path = pathlib.Path(path)
        if not self.path.is_file():
            raise FinchError(f"table not found: {self.path}")
        try:
            contents = scipy.io.loadmat(self.path)
        except Exception as error:
            raise FinchError(f"table {self.path} is unreadable ({type(error).__name__})") from None
        names = [key for key in contents if not key.startswith("__")]
        if len(names) != 1:
            raise FinchError(f"table {self.path} holds {len(names)} variables, expected one structure")
        self.device = pdk.device(names[0])
        if device_name is not None and device_name != self.device.name:
            raise FinchError(f"table {self.path} holds {self.device.name}, not {device_name}")
        record = contents[names[0]]
        if record.dtype.names is None:
            raise FinchError(f"table {self.path} holds no structure")

        def field(name):
            if name not in record.dtype.names:
                raise FinchError(f"table {self.path} lacks {name}")
            return np.squeeze(record[name][0, 0])

        def number(name, value):
            try:
                return np.asarray(value, dtype=float)
            except (TypeError, ValueError):
                raise FinchError(f"table {self.path}: {name} is not numeric") from None

        self.corner = str(field("CORNER"))
        self.temp = int(round(float(number("TEMP", field("TEMP")))))
        self.width = float(number("W", field("W")))
        if abs(self.width - self.device.finger_width) > EDGE:
            raise FinchError(f"table {self.path} is at {self.width:g} um fingers, "
                             f"the device list has {self.device.finger_width:g} um")
        self.axes = tuple(np.atleast_1d(number(name, field(name))) for name in AXES)
        for name, axis in zip(AXES, self.axes):
            if axis.size < 2 or not np.all(np.diff(axis) > 0):
                raise FinchError(f"table {self.path}: axis {name} is not rising")
        shape = tuple(axis.size for axis in self.axes)
        self.data = {}
        for name in sweep.QUANTITIES:
            values = number(name, field(name))
            if values.shape != shape:
                raise FinchError(f"table {self.path}: {name} has shape {values.shape}, expected {shape}")
            if not np.all(np.isfinite(values)):
                raise FinchError(f"table {self.path}: {name} holds non-finite values")
            self.data[name] = values
        if np.any(self.data["ID"] <= 0):
            raise FinchError(f"table {self.path}: ID is not positive everywhere")
        self._interpolators = {}

    @property
    def name(self):
        return pdk.table_name(self.corner, self.temp)

    def __repr__(self):
        return f"Table({self.device.name} {self.name})"

    def _interpolator(self, quantity):
        if quantity not in self._interpolators:
            if quantity == "ID":
                values = np.log(self.data["ID"])
            elif quantity in PER_ID:
                values = self.data[quantity] / self.data["ID"]
            elif quantity in DIRECT:
                values = self.data[quantity]
            else:
                raise FinchError(f"no quantity {quantity!r} in the tables")
            self._interpolators[quantity] = RegularGridInterpolator(self.axes, values, method="linear")
        return self._interpolators[quantity]

    def check_width(self, width):
        if width is not None and abs(float(width) - self.width) > EDGE:
            raise FinchError(f"{self.device.name} is tabled at {self.width:g} um fingers only, not {float(width):g} um")

    def _point(self, L, VGS, VDS, VSB):
        point = []
        for name, value, axis in zip(AXES, (L, VGS, VDS, VSB), self.axes):
            values = np.atleast_1d(np.asarray(value, dtype=float))
            if not np.all(np.isfinite(values)):
                raise FinchError(f"{name} is not a number")
            if values.min() < axis[0] - EDGE or values.max() > axis[-1] + EDGE:
                outside = values.min() if values.min() < axis[0] - EDGE else values.max()
                unit = "um" if name == "L" else "V"
                raise FinchError(f"{name} = {outside:g} {unit} is outside the {self.device.name} table "
                                 f"({axis[0]:g} to {axis[-1]:g} {unit})")
            point.append(np.clip(values, axis[0], axis[-1]))
        return np.broadcast_arrays(*point)

    def _base(self, quantity, point):
        grid = np.stack([p.ravel() for p in point], axis=-1)
        values = self._interpolator(quantity)(grid)
        if quantity == "ID":
            values = np.exp(values)
        elif quantity in PER_ID:
            values = values * np.exp(self._interpolator("ID")(grid))
        return values.reshape(point[0].shape)

    def lookup(self, quantity, L, VGS, VDS, VSB=0.0, width=None):
        """A quantity, or a ratio such as GM_ID, at one point or along arrays of points."""
        self.check_width(width)
        point = self._point(L, VGS, VDS, VSB)
        quantity = quantity.upper()
        if quantity == "ID_W":
            result = self._base("ID", point) / self.width
        elif quantity == "FT":
            result = self._base("GM", point) / (2 * math.pi * self._base("CGG", point))
        elif "_" in quantity:
            numerator, denominator = quantity.split("_", 1)
            result = self._base(numerator, point) / self._base(denominator, point)
        else:
            result = self._base(quantity, point)
        if not np.all(np.isfinite(result)):
            raise FinchError(f"{quantity} is not finite at this point")
        return float(result[0]) if result.size == 1 else result

    def vgs(self, L, VDS, VSB=0.0, gm_id=None, id_w=None, width=None):
        """VGS at a given gm/ID (above the gm/ID peak) or at a given current density in A/um."""
        self.check_width(width)
        if (gm_id is None) == (id_w is None):
            raise FinchError("give exactly one of gm/ID and current density")
        grid = self.axes[1]
        point = self._point(L, grid, VDS, VSB)
        if id_w is not None:
            target = float(id_w)
            density = self._base("ID", point) / self.width
            if not target > 0 or target < density[0] or target > density[-1]:
                raise FinchError(f"current density {target:g} A/um is outside the {self.device.name} table "
                                 f"at this L, VDS and VSB ({density[0]:.3g} to {density[-1]:.3g} A/um)")
            return first_crossing(grid, np.log(density), math.log(target))
        target = float(gm_id)
        ratio = self._base("GM", point) / self._base("ID", point)
        peak = int(np.argmax(ratio))
        branch = ratio[peak:]
        if not math.isfinite(target) or target > branch[0] or target < branch.min():
            raise FinchError(f"gm/ID = {target:g} 1/V is outside the {self.device.name} table "
                             f"at this L, VDS and VSB ({branch.min():.3g} to {branch[0]:.3g} 1/V)")
        below = int(np.argmax(branch <= target))
        if below == 0:
            return float(grid[peak])
        high, low = branch[below - 1], branch[below]
        fraction = (high - target) / (high - low)
        return float(grid[peak + below - 1] + fraction * (grid[peak + below] - grid[peak + below - 1]))


def load(device_name, corner, temp, folder=DEFAULT_FOLDER, width=None):
    dev = pdk.device(device_name)
    pdk.check_corner(corner, temp)
    table = Table(table_path(folder, dev.name, corner, temp), dev.name)
    if (table.corner, table.temp) != (corner, temp):
        raise FinchError(f"table {table.path} holds {table.corner} at {table.temp} C, not {corner} at {temp} C")
    table.check_width(width)
    return table


def load_all(device_name, folder=DEFAULT_FOLDER, corners=pdk.CORNERS, temps=pdk.TEMPERATURES):
    return [load(device_name, corner, temp, folder) for corner in corners for temp in temps]


def worst_corner(tables, quantity, pick, **point):
    """The table whose value of a quantity at a point is the least or the greatest, and that value."""
    if pick not in ("least", "greatest"):
        raise FinchError(f"pick must be least or greatest, not {pick!r}")
    if not tables:
        raise FinchError("no tables to pick a worst corner from")
    choose = min if pick == "least" else max
    values = [(table.lookup(quantity, **point), table) for table in tables]
    value, table = choose(values, key=lambda item: item[0])
    return table, value
