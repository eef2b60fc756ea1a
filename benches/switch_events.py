"""Switch events of the native pair's series switches from the wrdata file of a VSET ramp."""

import argparse
import math
import pathlib
import sys

import numpy as np

COLUMNS = 5
PRE_US = 50.0
SETTLE_US = 150.0
LIMITS = {"toggles": 1, "hysteresis_mv": 20.0, "edge_us": 20.0, "we_move_mv": 1.0, "room_at_open_mv": 50.0}


class EventError(Exception):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise EventError(f"no file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != COLUMNS or not all(math.isfinite(value) for value in values):
            raise EventError(f"line {number} of {path} is not {COLUMNS} numbers")
        rows.append(values)
    if len(rows) < 3:
        raise EventError(f"{path} holds {len(rows)} rows, too few for a ramp")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise EventError(f"time does not rise in {path}")
    return data


def crossings(time, signal, level):
    """Times where signal crosses level, rising and falling, by linear interpolation."""
    above = signal >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times[above[index + 1]], times[~above[index + 1]]


def edge(time, swg, vdd, at, rising):
    """The 10 to 90 % time of the swg edge through its mid crossing at."""
    low_up, low_down = crossings(time, swg, 0.1 * vdd)
    high_up, high_down = crossings(time, swg, 0.9 * vdd)
    start, end = (low_up, high_up) if rising else (high_down, low_down)
    before, after = start[start <= at], end[end >= at]
    if not len(before) or not len(after):
        raise EventError(f"the swg edge at {at * 1e6:.1f} us does not complete inside the file")
    return before[-1], after[0]


def move(time, error, start, stop):
    """Largest departure of error from its straight-line trend before start, over start..stop."""
    window = (time >= start - PRE_US * 1e-6) & (time < start)
    if np.count_nonzero(window) < 2:
        raise EventError(f"fewer than two points in the {PRE_US:.0f} us before the event at {start * 1e6:.1f} us")
    slope, offset = np.polyfit(time[window], error[window], 1)
    span = (time >= start) & (time <= stop)
    return float(np.max(np.abs(error[span] - (slope * time[span] + offset))))


def figures(data, vdd):
    time, vset, we, swg, room = data.T
    error = (we - vset) * 1e3
    ups, downs = crossings(time, swg, vdd / 2)
    events = sorted([(at, "up") for at in ups] + [(at, "down") for at in downs])
    found = {"toggles_up": len(ups), "toggles_down": len(downs)}
    if not len(ups) or not len(downs):
        return found, []
    rows = []
    for k, (at, kind) in enumerate(events):
        start, end = edge(time, swg, vdd, at, kind == "up")
        stop = end + SETTLE_US * 1e-6
        if k + 1 < len(events):
            stop = min(stop, events[k + 1][0])
        rows.append({"kind": kind, "vset_v": float(np.interp(at, time, vset)), "edge_us": (end - start) * 1e6,
                     "we_move_mv": move(time, error, start, stop),
                     "room_mv": float(np.interp(start, time, room)) * 1e3})
    first_up = next(row for row in rows if row["kind"] == "up")
    later_down = [row for row in rows[rows.index(first_up):] if row["kind"] == "down"]
    found["trip_up_v"] = first_up["vset_v"]
    found["trip_down_v"] = (later_down or [row for row in rows if row["kind"] == "down"])[0]["vset_v"]
    found["hysteresis_mv"] = (found["trip_up_v"] - found["trip_down_v"]) * 1e3
    found["edge_us"] = min(row["edge_us"] for row in rows)
    found["we_move_mv"] = max(row["we_move_mv"] for row in rows)
    found["room_at_open_mv"] = min(row["room_mv"] for row in rows if row["kind"] == "up")
    return found, rows


def misses(found, limit_v=None):
    missed = []
    for kind in ("up", "down"):
        if found[f"toggles_{kind}"] != LIMITS["toggles"]:
            missed.append(f"toggles_{kind} = {found[f'toggles_{kind}']}, not {LIMITS['toggles']}")
    if "trip_up_v" not in found:
        return missed
    if found["hysteresis_mv"] < LIMITS["hysteresis_mv"]:
        missed.append(f"hysteresis_mv = {found['hysteresis_mv']:.1f}, below {LIMITS['hysteresis_mv']}")
    if found["edge_us"] < LIMITS["edge_us"]:
        missed.append(f"edge_us = {found['edge_us']:.1f}, below {LIMITS['edge_us']}")
    if found["we_move_mv"] >= LIMITS["we_move_mv"]:
        missed.append(f"we_move_mv = {found['we_move_mv']:.3f}, not below {LIMITS['we_move_mv']}")
    if found["room_at_open_mv"] < LIMITS["room_at_open_mv"]:
        missed.append(f"room_at_open_mv = {found['room_at_open_mv']:.1f}, below {LIMITS['room_at_open_mv']}")
    if limit_v is not None and found["trip_up_v"] >= limit_v:
        missed.append(f"trip_up_v = {found['trip_up_v']:.4f}, not below the switch limit {limit_v}")
    return missed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("wrdata")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--limit", type=float, help="switch limit of the corner in V, which the opening must precede")
    arguments = parser.parse_args(argv)
    try:
        found, rows = figures(read(arguments.wrdata), arguments.vdd)
    except EventError as error:
        print(f"switch_events: {error}", file=sys.stderr)
        return 2
    for name in ("toggles_up", "toggles_down"):
        print(f"{name} = {found[name]}")
    for number, row in enumerate(rows, start=1):
        room = f" room_mv {row['room_mv']:.1f}" if row["kind"] == "up" else ""
        print(f"event_{number} = {row['kind']} vset_v {row['vset_v']:.4f} edge_us {row['edge_us']:.1f} "
              f"we_move_mv {row['we_move_mv']:.3f}{room}")
    for name, digits in (("trip_up_v", 4), ("trip_down_v", 4), ("hysteresis_mv", 1), ("edge_us", 1),
                         ("we_move_mv", 3), ("room_at_open_mv", 1)):
        if name in found:
            print(f"{name} = {found[name]:.{digits}f}")
    missed = misses(found, arguments.limit)
    for line in missed:
        print(f"miss: {line}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
