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

# least VGS of the logic-width current, reached along the subthreshold slope below the grid
LOGIC_VGS_FLOOR = -1.6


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
    if device.logic_lengths:
        if "LOGIC_ID" not in table:
            raise FinchError(f"{device.name} {corner} {temp} C: the sweep gave no LOGIC_ID")
        structure["INFO"] += (f"; LOGIC_ID is the drain current of one {device.logic_width} um device at VSB = 0 "
                              "on the (LOGIC_L, VGS, VDS) grid")
        structure["LOGIC_W"] = device.logic_width
        structure["LOGIC_L"] = np.array(device.logic_lengths, dtype=float).reshape(-1, 1)
        structure["LOGIC_ID"] = np.asarray(table["LOGIC_ID"], dtype=float)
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


def _stamp(kit):
    """What every table of a folder shares: format, kit, models and simulator."""
    return {
        "format": FORMAT,
        "kit": kit,
        "models_sha256": _models_checksum(kit),
        "ngspice": sweep.ngspice_version(),
    }


def _deck_checksum(dev, corner, temp, kit):
    return hashlib.sha256((sweep.deck(dev, corner, temp, kit) + sweep.SPICEINIT).encode()).hexdigest()


def _entry_name(device_name, corner, temp):
    return f"{device_name}/{pdk.table_name(corner, temp)}.mat"


def product(corners=pdk.CORNERS, temps=pdk.TEMPERATURES):
    """Every (process corner, temperature) pair of two lists."""
    return [(corner, temp) for corner in corners for temp in temps]


def _checked_pairs(pairs):
    """The pairs once each, in the given order, each with a table in the device list's grid."""
    found = []
    for corner, temp in pairs:
        pdk.check_corner(corner, temp)
        pair = (str(corner), int(temp))
        if pair not in found:
            found.append(pair)
    if not found:
        raise FinchError("no corner and temperature to table")
    return found


def limits_pairs(limits_path):
    """The (process, temperature) pairs of the [[corner]] entries of a limits file, once each, in file order."""
    from finch.sizing import design

    return _checked_pairs((corner.process, corner.temp) for corner in design.corners(limits_path))


def _read_manifest(folder):
    path = pathlib.Path(folder) / MANIFEST
    try:
        manifest = json.loads(path.read_text())
    except (OSError, ValueError):
        return None
    if not isinstance(manifest, dict):
        return None
    if not isinstance(manifest.get("tables"), dict) or not isinstance(manifest.get("grid"), dict):
        return None
    return manifest


def _listed(folder):
    """Names of the tables that a folder's manifest lists, whether current or not."""
    manifest = _read_manifest(folder)
    every = {_entry_name(name, corner, temp) for name in pdk.DEVICES for corner, temp in product()}
    return set() if manifest is None else every & set(manifest["tables"])


def _held(folder, stamp, kit, verify=None):
    """Manifest entries of the tables in a folder that are current: same models, simulator, grid and deck,
    and a file whose checksum matches.

    Only the files named in verify, or every file when it is None, are read for their checksum; the others
    must exist. An entry kept unread still holds the checksum of its table as built, which later checks read.
    """
    manifest = _read_manifest(folder)
    if manifest is None or any(manifest.get(key) != value for key, value in stamp.items()):
        return {}
    held = {}
    for name, entry in manifest["tables"].items():
        try:
            dev = pdk.device(entry["device"])
            corner, temp = entry["corner"], entry["temp_c"]
            pdk.check_corner(corner, temp)
            if name != _entry_name(dev.name, corner, temp):
                continue
            if manifest["grid"].get(dev.name) != _grid([dev])[dev.name]:
                continue
            if entry["deck_sha256"] != _deck_checksum(dev, corner, temp, kit):
                continue
            file = pathlib.Path(folder) / name
            if not file.is_file() or ((verify is None or name in verify) and _checksum(file) != entry["sha256"]):
                continue
        except (FinchError, KeyError, TypeError):
            continue
        held[name] = entry
    return held


def _write_manifest(folder, stamp, entries, build=None):
    """Write the manifest of the tables a folder holds, atomically; no entry leaves no manifest."""
    path = pathlib.Path(folder) / MANIFEST
    if not entries:
        path.unlink(missing_ok=True)
        return None
    order = {_entry_name(name, corner, temp): index for index, (name, (corner, temp)) in
             enumerate((name, pair) for name in pdk.DEVICES for pair in product())}
    names = sorted(entries, key=lambda name: order.get(name, len(order)))
    devices = [pdk.device(name) for name in pdk.DEVICES if any(entries[n]["device"] == name for n in names)]
    manifest = dict(stamp, grid=_grid(devices), tables={name: entries[name] for name in names})
    if build is not None:
        manifest["build"] = build
    partial = path.with_name(MANIFEST + ".part")
    try:
        partial.write_text(json.dumps(manifest, indent=1) + "\n")
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)
    return manifest


def held(folder=DEFAULT_FOLDER, kit=pdk.KIT):
    """(device, corner, temperature) of every table in the folder that its manifest vouches for and that is current."""
    return {(entry["device"], entry["corner"], entry["temp_c"]) for entry in _held(folder, _stamp(kit), kit).values()}


def current(folder=DEFAULT_FOLDER, devices=None, corners=pdk.CORNERS, temps=pdk.TEMPERATURES, kit=pdk.KIT,
            pairs=None):
    """True when the folder holds every asked table, current with the models, grid and decks.

    The tables asked are each device at each pair, or at every corner and temperature of the two lists when
    no pairs are given. Tables of the folder outside that set do not matter.
    """
    devices = [pdk.device(name) for name in (devices or pdk.DEVICES)]
    try:
        asked = _checked_pairs(product(corners, temps) if pairs is None else pairs)
    except FinchError:
        return False
    names = {_entry_name(dev.name, corner, temp) for dev in devices for corner, temp in asked}
    return names <= set(_held(folder, _stamp(kit), kit, verify=names))


def build(folder=DEFAULT_FOLDER, devices=None, corners=pdk.CORNERS, temps=pdk.TEMPERATURES,
          jobs=None, kit=pdk.KIT, force=False, echo=print, pairs=None):
    """Sweep each device at each pair, or at every corner and temperature of the two lists, one ngspice per worker.

    Tables that the folder already holds current are kept, and so are its current tables outside the asked
    set; the manifest lists every table the folder then holds and is rewritten after each sweep.
    """
    folder = pathlib.Path(folder)
    devices = [pdk.device(name) for name in (devices or pdk.DEVICES)]
    pairs = _checked_pairs(product(corners, temps) if pairs is None else pairs)
    stamp = _stamp(kit)
    asked = {_entry_name(dev.name, corner, temp): (dev, corner, temp) for dev in devices for corner, temp in pairs}
    held_entries = _held(folder, stamp, kit, verify=set(asked))
    work = [item for name, item in asked.items() if force or name not in held_entries]
    if not work:
        echo(f"tables: {folder} holds the {len(asked)} tables current, nothing to do")
        return None

    # tables about to be swept leave the manifest first, so that an interrupted build vouches only for
    # what it kept and what it finished
    swept = {name for name, item in asked.items() if item in work}
    entries = {name: entry for name, entry in held_entries.items() if name not in swept}
    folder.mkdir(parents=True, exist_ok=True)
    stale = _listed(folder) - set(entries) - swept
    _write_manifest(folder, stamp, entries)
    # listed tables that are no longer current and not asked for go, so the folder holds only what it lists
    for name in sorted(stale):
        (folder / name).unlink(missing_ok=True)
    if stale:
        echo(f"tables: removed {len(stale)} tables that are no longer current")
    jobs = jobs or len(os.sched_getaffinity(0))
    kept = len(asked) - len(work)
    echo(f"tables: {len(work)} sweeps on {jobs} workers" + (f", {kept} tables current and kept" if kept else ""))
    start = time.monotonic()
    summed = 0.0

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
                entries[_entry_name(dev.name, corner, temp)] = {
                    "device": dev.name, "corner": corner, "temp_c": temp, "sha256": _checksum(path),
                    "deck_sha256": _deck_checksum(dev, corner, temp, kit)}
                _write_manifest(folder, stamp, entries)
                echo(f"tables: {dev.name} {pdk.table_name(corner, temp)} in {elapsed:.1f} s, "
                     f"{done} done, {len(work) - done} left")
        except BaseException:
            for future in futures:
                future.cancel()
            raise

    wall = time.monotonic() - start
    manifest = _write_manifest(folder, stamp, entries,
                               build={"wall_s": round(wall, 1), "sweeps_s": round(summed, 1), "workers": jobs,
                                      "swept": len(work)})
    echo(f"tables: wall time {wall:.1f} s, sum of sweeps {summed:.1f} s, speed-up {summed / wall:.1f}; "
         f"{folder} holds {len(entries)} tables")
    return manifest


# look-up

def crossing(axis, column, target, inside, start=None):
    """First crossing of each row of a rising log(ID) column with its target, NaN where none lies inside.

    The first crossing from below is taken, because the gmin floor leaves the lowest currents flat. With start
    the axis begins there, as for a diode, whose VDS enters the table above the VGS floor.
    """
    column = np.atleast_2d(column)
    shape = column.shape[:-1]
    if start is not None:
        keep = axis >= start - EDGE
        axis = axis[keep]
        column = column[..., keep]
    table = column.reshape(-1, column.shape[-1])
    target = np.broadcast_to(np.asarray(target, dtype=float), shape).reshape(-1)
    inside = np.broadcast_to(inside, shape).reshape(-1)
    above = table >= target[:, None]
    index = above.argmax(axis=1)
    # argmax gives 0 where no point is above, so a crossing exists where it moved or the first point is above
    found = ((index > 0) | above[:, 0]) & inside & (table[:, 0] <= target)
    rows = np.arange(table.shape[0])
    lower = np.minimum(np.maximum(index - 1, 0), axis.size - 2)
    low = table[rows, lower]
    high = table[rows, lower + 1]
    fraction = np.where(index == 0, 0.0, (target - low) / np.where(high > low, high - low, 1.0))
    value = np.where(index == 0, axis[0], axis[lower] + fraction * (axis[lower + 1] - axis[lower]))
    return np.where(found, value, np.nan).reshape(shape or (1,))


def first_crossing(axis, logs, target):
    """Axis value where a rising log(current) first reaches a target that lies within it."""
    return float(crossing(axis, logs, target, True)[0])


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

        def field(name, squeeze=True):
            if name not in record.dtype.names:
                raise FinchError(f"table {self.path} lacks {name}")
            return np.squeeze(record[name][0, 0]) if squeeze else record[name][0, 0]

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

        # logic-width current
        self.logic_width = None
        self.logic_lengths = np.empty(0)
        self.logic_log = None
        if self.device.logic_lengths:
            width = np.atleast_1d(number("LOGIC_W", field("LOGIC_W")))
            if width.size != 1 or not abs(width[0] - self.device.logic_width) <= EDGE:
                raise FinchError(f"table {self.path}: LOGIC_W is not the {self.device.logic_width:g} um "
                                 "of the device list")
            lengths = np.atleast_1d(number("LOGIC_L", field("LOGIC_L")))
            if lengths.ndim != 1 or not np.all(np.isfinite(lengths)) or not np.all(np.diff(lengths) > 0):
                raise FinchError(f"table {self.path}: LOGIC_L is not a rising list of lengths")
            # read unsqueezed, so that a single logic length keeps its axis
            values = number("LOGIC_ID", field("LOGIC_ID", squeeze=False))
            shape = (lengths.size, self.axes[1].size, self.axes[2].size)
            if values.shape != shape:
                raise FinchError(f"table {self.path}: LOGIC_ID has shape {values.shape}, expected {shape}")
            if not np.all(np.isfinite(values)):
                raise FinchError(f"table {self.path}: LOGIC_ID holds non-finite values")
            if np.any(values <= 0):
                raise FinchError(f"table {self.path}: LOGIC_ID is not positive everywhere")
            self.logic_width = float(width[0])
            self.logic_lengths = lengths
            self.logic_log = np.log(values)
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

    def logic_current(self, length, vgs, vds):
        """Drain current of one logic-width device at VSB = 0, at a tabled logic length."""
        if self.logic_log is None:
            raise FinchError(f"{self.device.name} has no logic-width data")
        row = logic_index(self.device.name, self.logic_lengths, length)
        result = logic_interpolate(self.device.name, self.logic_log, row, self.axes[1], self.axes[2], vgs, vds)
        return float(result.reshape(-1)[0]) if result.size == 1 else result


def logic_index(device_name, lengths, length):
    """Index of each length among the tabled logic lengths."""
    length = np.asarray(length, dtype=float)
    if not np.all(np.isfinite(length)):
        raise FinchError("L is not a number")
    match = np.abs(length[..., None] - lengths) < EDGE
    found = match.any(axis=-1)
    if not np.all(found):
        tabled = ", ".join(f"{value:g}" for value in lengths)
        raise FinchError(f"L = {length[~found].flat[0]:g} um is not a logic length of {device_name} "
                         f"(tabled: {tabled} um)")
    return match.argmax(axis=-1)


def _cell(axis, value):
    """Lower grid index and weight, with the value clipped to the axis."""
    clipped = np.minimum(np.maximum(value, axis[0]), axis[-1])
    index = np.minimum(np.maximum(np.searchsorted(axis, clipped, side="right") - 1, 0), axis.size - 2)
    return index, (clipped - axis[index]) / (axis[index + 1] - axis[index])


def logic_interpolate(device_name, logs, row, vgs_axis, vds_axis, vgs, vds):
    """Logic-width drain current from rows of log(ID) over (VGS, VDS), one row index per point.

    Linear in log(ID) on the grid. Below the VGS axis the current follows the subthreshold slope of the
    first two grid steps down to LOGIC_VGS_FLOOR, and below the VDS axis it falls linearly to zero at VDS = 0.
    """
    row, vgs, vds = np.broadcast_arrays(row, np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float))
    for name, values, least, greatest in (("VGS", vgs, LOGIC_VGS_FLOOR, vgs_axis[-1]),
                                          ("VDS", vds, 0.0, vds_axis[-1])):
        if not np.all(np.isfinite(values)):
            raise FinchError(f"{name} is not a number")
        if values.size and (values.min() < least - EDGE or values.max() > greatest + EDGE):
            outside = values.min() if values.min() < least - EDGE else values.max()
            raise FinchError(f"{name} = {outside:g} V is outside the {device_name} logic-width range "
                             f"({least:g} to {greatest:g} V)")

    d, v = _cell(vds_axis, vds)

    def column(g):
        return logs[row, g, d] * (1 - v) + logs[row, g, d + 1] * v

    g, u = _cell(vgs_axis, vgs)
    log = column(g) * (1 - u) + column(g + 1) * u
    below = vgs < vgs_axis[0]
    if np.any(below):
        floor = column(np.zeros_like(g))
        slope = (column(np.full_like(g, 2)) - floor) / (vgs_axis[2] - vgs_axis[0])
        log = np.where(below, floor + slope * (vgs - vgs_axis[0]), log)
    return np.exp(log) * np.minimum(np.maximum(vds, 0.0) / vds_axis[0], 1.0)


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
