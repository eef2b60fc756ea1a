"""Charts of the gm/ID tables, every corner and temperature of a device overlaid, for a look before sizing."""

import concurrent.futures
import dataclasses
import math
import multiprocessing
import os
import pathlib
import secrets
import time

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.ticker import FixedLocator, FormatStrFormatter, LogLocator, NullLocator

from finch import FinchError
from finch import pdk
from finch import tables

# the bias of every chart; VDS and VSB are magnitudes, as in the tables
VDS = 0.75
VSB = 0.0
DPI = 110
# the sweeps leave ngspice's default gmin in parallel with the junctions, so no drain current falls below VDS times it
GMIN = 1e-12

CORNER_COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
TEMPERATURE_STYLES = {-40: (0, (1, 1.5)), 27: "-", 85: (0, (5, 2))}
TEMPERATURE_NAMES = {-40: "dotted", 27: "solid", 85: "dashed"}

# lengths in the panels of the gm/ID against current density chart
DENSITY_PANELS = 4

KINDS = {
    "gm_id_density": "gm/ID against current density",
    "gm_gds": "gm/gds against gm/ID",
    "ft": "fT against gm/ID",
    "leakage": "ID at VGS = 0 against length",
}


def chart_names(devices=None):
    return [f"{kind}_{name}" for name in (devices or pdk.DEVICES) for kind in KINDS]


def _pick(charts):
    """The (kind, device) pairs asked for, in the order of chart_names; a kind alone means every device."""
    every = {f"{kind}_{name}": (kind, name) for name in pdk.DEVICES for kind in KINDS}
    if charts is None:
        return list(every.values())
    if not charts:
        raise FinchError("no chart asked for")
    asked = set()
    for chart in charts:
        chart = str(chart).strip()
        chart = chart[:-4] if chart.endswith(".png") else chart
        if chart in every:
            asked.add(every[chart])
        elif chart in KINDS:
            asked.update((chart, name) for name in pdk.DEVICES)
        else:
            raise FinchError(f"no chart {chart!r}; charts are KIND_DEVICE with KIND one of {', '.join(KINDS)} "
                             f"and DEVICE one of {', '.join(pdk.DEVICES)}, or a KIND alone for every device")
    return [pair for pair in every.values() if pair in asked]


def _pairs(corners):
    if corners is None:
        return [(corner, temp) for corner in pdk.CORNERS for temp in pdk.TEMPERATURES]
    pairs = []
    for corner, temp in corners:
        pdk.check_corner(corner, int(temp))
        if (corner, int(temp)) not in pairs:
            pairs.append((corner, int(temp)))
    if not pairs:
        raise FinchError("no corner asked for")
    order = {(c, t): i for i, (c, t) in enumerate((c, t) for c in pdk.CORNERS for t in pdk.TEMPERATURES)}
    return sorted(pairs, key=order.get)


@dataclasses.dataclass
class Curves:
    """The slice of one table at the charts' VDS and VSB: arrays on (L, VGS)."""
    device: pdk.Device
    corner: str
    temp: int
    width: float
    L: np.ndarray
    VGS: np.ndarray
    ID: np.ndarray
    GM: np.ndarray
    GDS: np.ndarray
    CGG: np.ndarray

    @property
    def style(self):
        return {"color": CORNER_COLOURS[self.corner], "linestyle": TEMPERATURE_STYLES[self.temp]}

    def above_peak(self, row):
        """Indices of the VGS grid from the gm/ID peak up, the branch that a gm/ID sizing uses."""
        ratio = self.GM[row] / self.ID[row]
        return slice(int(np.argmax(ratio)), None)

    def leakage(self):
        column = _index(self.VGS, 0.0, "VGS", self)
        return self.ID[:, column]


def _index(axis, value, name, where):
    hits = np.flatnonzero(np.abs(axis - value) <= tables.EDGE)
    if hits.size != 1:
        raise FinchError(f"{name} = {value:g} V is not on the grid of {where}")
    return int(hits[0])


def _curves(folder, device_name, corner, temp):
    table = tables.load(device_name, corner, temp, folder)
    L, VGS, VDS_axis, VSB_axis = table.axes
    j = _index(VDS_axis, VDS, "VDS", table)
    k = _index(VSB_axis, VSB, "VSB", table)
    if table.temp != temp:
        raise FinchError(f"table {table.path} is at {table.temp} C, not {temp} C")
    picked = {name: np.array(table.data[name][:, :, j, k]) for name in ("ID", "GM", "GDS", "CGG")}
    return Curves(table.device, table.corner, table.temp, table.width, L.copy(), VGS.copy(), **picked)


def _load(folder, wanted, pairs):
    """Slices of the tables that the charts need, each device at every asked corner, or a refusal that names a gap."""
    paths = {(name, corner, temp): tables.table_path(folder, name, corner, temp)
             for name in wanted for corner, temp in pairs}
    missing = [path for path in paths.values() if not path.is_file()]
    if missing:
        raise FinchError(f"{len(missing)} of the {len(paths)} tables that the charts overlay are missing, "
                         f"first {missing[0]}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(8, len(paths))) as pool:
        slices = dict(zip(paths, pool.map(lambda key: _curves(folder, *key), paths)))
    loaded = {}
    for name in wanted:
        group = [slices[(name, corner, temp)] for corner, temp in pairs]
        if any(not np.array_equal(curves.L, group[0].L) for curves in group):
            raise FinchError(f"the {name} tables in {folder} differ in their lengths")
        loaded[name] = group
    return loaded


# drawing

def _describe(pairs):
    full = [(c, t) for c in pdk.CORNERS for t in pdk.TEMPERATURES]
    if pairs == full:
        return (f"all {len(full)} corners: {' '.join(pdk.CORNERS)} at "
                f"{', '.join(str(t) for t in pdk.TEMPERATURES)} C")
    return f"{len(pairs)} of {len(full)} corners: " + ", ".join(f"{c} {t} C" for c, t in pairs)


def _gate(device):
    return "VSG" if device.polarity == "p" else "VGS"


def _bias(device):
    if device.polarity == "p":
        return f"VSD = {VDS:g} V, VBS = {VSB:g} V (magnitudes)"
    return f"VDS = {VDS:g} V, VSB = {VSB:g} V"


def _legend(figure, group, heavy=None, extra=()):
    corners = [c for c in pdk.CORNERS if any(curves.corner == c for curves in group)]
    temps = [t for t in pdk.TEMPERATURES if any(curves.temp == t for curves in group)]
    handles = [Line2D([], [], color=CORNER_COLOURS[c], linewidth=2, label=c) for c in corners]
    handles += [Line2D([], [], color="grey", linestyle=TEMPERATURE_STYLES[t], linewidth=1.5,
                       label=f"{t} C ({TEMPERATURE_NAMES[t]})") for t in temps]
    if heavy is not None:
        handles.append(Line2D([], [], color=CORNER_COLOURS[heavy[0]], linestyle=TEMPERATURE_STYLES[heavy[1]],
                              linewidth=3.5, label=f"{heavy[0]} {heavy[1]} C, heaviest"))
    handles += list(extra)
    width = figure.get_figwidth()
    columns = len(handles) if width >= 1.3 * len(handles) else math.ceil(len(handles) / 2)
    figure.legend(handles=handles, loc="outside lower center", ncols=columns, title="colour: process corner; "
                  "line style: temperature", fontsize=9, title_fontsize=9, frameon=False)


def _figure(panels, columns, panel_size=(3.6, 3.1), sharey=False):
    rows = math.ceil(panels / columns)
    figure = Figure(figsize=(panel_size[0] * columns + 1.8, panel_size[1] * rows + 0.9), dpi=DPI,
                    layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.subplots(rows, columns, sharex=True, sharey=sharey, squeeze=False).ravel()
    for extra in axes[panels:]:
        extra.set_visible(False)
    for shown in axes[:panels]:
        shown.grid(True, which="major", color="0.85", linewidth=0.6)
        shown.tick_params(labelbottom=True)
    return figure, axes[:panels]


def _some_lengths(lengths, count):
    """Indices of about count lengths evenly spread in log L, always the shortest and the longest."""
    if len(lengths) <= count:
        return list(range(len(lengths)))
    logs = np.log(lengths)
    targets = np.linspace(logs[0], logs[-1], count)
    return sorted({int(np.argmin(np.abs(logs - target))) for target in targets})


def _label_rows(axes, columns, text):
    for number, ax in enumerate(axes):
        if number % columns == 0:
            ax.set_ylabel(text)


def _density(device, group, pairs):
    lengths = group[0].L
    rows = _some_lengths(lengths, DENSITY_PANELS)
    figure, axes = _figure(len(rows), 2, panel_size=(4.6, 3.4), sharey=True)
    for ax, row in zip(axes, rows):
        for curves in group:
            ax.semilogx(curves.ID[row] / curves.width, curves.GM[row] / curves.ID[row], linewidth=1.1, **curves.style)
        ax.set_title(f"L = {lengths[row]:g} um", fontsize=10)
        ax.set_xlabel("ID/W (A/um)")
        # a tick a decade: minor ticks over ten decades cost more drawing time than they help reading
        ax.xaxis.set_major_locator(LogLocator(numticks=20))
        ax.xaxis.set_minor_locator(NullLocator())
    _label_rows(axes, 2, "gm/ID (1/V)")
    axes[0].set_ylim(bottom=0)
    shown = ", ".join(f"{lengths[row]:g}" for row in rows)
    figure.suptitle(f"{device.name}: gm/ID against current density, {_bias(device)}, "
                    f"{_gate(device)} {group[0].VGS[0]:g} to {group[0].VGS[-1]:g} V\n"
                    f"L = {shown} um: the shortest, the longest and {len(rows) - 2} between, "
                    f"of {len(lengths)} tabled; {_describe(pairs)}", fontsize=10)
    _legend(figure, group)
    return figure


def _per_length(device, group, pairs, quantity):
    lengths = group[0].L
    columns = 5 if len(lengths) > 6 else 3
    figure, axes = _figure(len(lengths), columns, sharey=(quantity == "ft"))
    for row, ax in enumerate(axes):
        for curves in group:
            branch = curves.above_peak(row)
            gm_id = curves.GM[row, branch] / curves.ID[row, branch]
            if quantity == "ft":
                ax.semilogy(gm_id, curves.GM[row, branch] / (2 * math.pi * curves.CGG[row, branch]),
                            linewidth=1.1, **curves.style)
            else:
                ax.plot(gm_id, curves.GM[row, branch] / curves.GDS[row, branch], linewidth=1.1, **curves.style)
        ax.set_title(f"L = {lengths[row]:g} um", fontsize=10)
        ax.set_xlabel("gm/ID (1/V)")
        if quantity == "ft":
            ax.yaxis.set_major_locator(LogLocator(numticks=20))
            ax.yaxis.set_minor_locator(NullLocator())
    axes[0].set_xlim(left=0)
    if quantity != "ft":
        for ax in axes:
            ax.set_ylim(bottom=0)
    if quantity == "ft":
        _label_rows(axes, columns, "fT = gm/(2 pi CGG) (Hz)")
        what = "transit frequency fT = gm/(2 pi CGG)"
    else:
        _label_rows(axes, columns, "gm/gds")
        what = "intrinsic gain gm/gds"
    figure.suptitle(f"{device.name}: {what} against gm/ID at each tabled length, {_bias(device)}, "
                    f"{_gate(device)} from the gm/ID peak to {group[0].VGS[-1]:g} V\n{_describe(pairs)}", fontsize=10)
    _legend(figure, group)
    return figure


def _leakage(device, group, pairs):
    lengths = group[0].L
    figure = Figure(figsize=(9.5, 5.6), dpi=DPI, layout="constrained")
    FigureCanvasAgg(figure)
    ax = figure.subplots()
    heavy = ("ff", 85)
    for curves in group:
        strong = (curves.corner, curves.temp) == heavy
        ax.loglog(curves.L, curves.leakage(), marker="o", markersize=4 if strong else 2.5,
                  linewidth=3.5 if strong else 1.1, zorder=3 if strong else 2, **curves.style)
    floor = VDS * GMIN
    near_floor = min(curves.leakage().min() for curves in group) < 30 * floor
    if near_floor:
        ax.axhline(floor, color="0.6", linewidth=4, alpha=0.35, zorder=1)
    ax.xaxis.set_major_locator(FixedLocator(lengths))
    ax.xaxis.set_major_formatter(FormatStrFormatter("%g"))
    ax.xaxis.set_minor_locator(NullLocator())
    ax.tick_params(axis="x", labelrotation=45 if len(lengths) > 8 else 0)
    ax.grid(True, which="major", color="0.85", linewidth=0.6)
    ax.grid(True, which="minor", axis="y", color="0.93", linewidth=0.4)
    ax.set_xlabel("L (um)")
    ax.set_ylabel(f"ID at VGS = 0, one {device.finger_width:g} um finger (A)")
    figure.suptitle(f"{device.name}: ID at VGS = 0 against length (leakage), {_bias(device)}\n"
                    f"{_describe(pairs)}{'; ff 85 C drawn heaviest' if heavy in pairs else ''}\n{_greatest(group)}"
                    + (f"\nthe device is tabled from VGS = {device.vgs_min:g} V: at VGS = 0 it conducts"
                       if device.vgs_min < 0 else ""), fontsize=10)
    floor_note = Line2D([], [], color="0.6", linewidth=4, alpha=0.35,
                        label=f"floor: VDS x {GMIN * 1e12:g} pS = {floor:.2g} A (ngspice's default gmin)")
    _legend(figure, group, heavy=heavy if heavy in pairs else None, extra=[floor_note] if near_floor else [])
    return figure


def _greatest(group):
    """Which corner leaks most, by runs of lengths."""
    lengths = group[0].L
    values = np.array([curves.leakage() for curves in group])
    top = np.argmax(values, axis=0)
    runs = []
    for row, index in enumerate(top):
        if runs and runs[-1][0] == index:
            runs[-1][2] = row
        else:
            runs.append([index, row, row])
    parts = []
    for index, first, last in runs:
        span = f"{lengths[first]:g}" if first == last else f"{lengths[first]:g} to {lengths[last]:g}"
        parts.append(f"{group[index].corner} {group[index].temp} C at L = {span} um "
                     f"({values[index, first]:.2g} A at {lengths[first]:g} um)")
    return "greatest: " + "; ".join(parts)


def _write(figure, path):
    """Save a chart under a temporary name beside it, then rename it into place."""
    partial = path.with_name(f".{path.name}.{os.getpid()}.{secrets.token_hex(4)}.part")
    try:
        with open(partial, "xb") as stream:
            figure.savefig(stream, format="png", dpi=DPI)
        os.replace(partial, path)
    except OSError as error:
        raise FinchError(f"cannot write {path}: {error.strerror or error}") from None
    finally:
        partial.unlink(missing_ok=True)


def _chart(kind, device, group, pairs, path):
    """Draw one chart and write it; runs in a worker process."""
    if kind == "gm_id_density":
        figure = _density(device, group, pairs)
    elif kind == "leakage":
        figure = _leakage(device, group, pairs)
    else:
        figure = _per_length(device, group, pairs, kind)
    _write(figure, path)
    return path


def draw(folder=tables.DEFAULT_FOLDER, out=None, charts=None, corners=None, jobs=None, echo=print):
    """Draw the named charts, or all of them, from the tables in folder into out as PNG files.

    Each chart overlays every corner and temperature of its device; corners, a list of (corner, temperature)
    pairs, narrows that set on purpose and the chart titles say so. A missing table is a refusal, never a gap.
    """
    start = time.monotonic()
    picked = _pick(charts)
    pairs = _pairs(corners)
    folder = pathlib.Path(folder)
    out = folder / "plots" if out is None else pathlib.Path(out)
    if not folder.is_dir():
        raise FinchError(f"table folder not found: {folder}")
    wanted = [name for name in pdk.DEVICES if any(device == name for _, device in picked)]
    loaded = _load(folder, wanted, pairs)
    try:
        out.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise FinchError(f"cannot make the chart folder {out}: {error.strerror or error}") from None
    jobs = max(1, min(jobs or len(os.sched_getaffinity(0)), len(picked)))
    work = [(kind, pdk.device(name), loaded[name], pairs, out / f"{kind}_{name}.png") for kind, name in picked]
    written = []
    if jobs == 1:
        for item in work:
            written.append(_chart(*item))
            echo(f"plot: {written[-1]}")
    else:
        # a fresh interpreter per worker: Agg drawing holds the GIL, and forking a threaded process is unsafe
        context = multiprocessing.get_context("spawn")
        with concurrent.futures.ProcessPoolExecutor(max_workers=jobs, mp_context=context) as pool:
            futures = [pool.submit(_chart, *item) for item in work]
            try:
                for future in concurrent.futures.as_completed(futures):
                    written.append(future.result())
                    echo(f"plot: {written[-1]}")
            except BaseException:
                for future in futures:
                    future.cancel()
                raise
    written.sort(key=[item[-1] for item in work].index)
    echo(f"plot: {len(written)} charts in {out} in {time.monotonic() - start:.1f} s")
    return written
