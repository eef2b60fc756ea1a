"""Worst copy error from the data that benches/replica_core.sp writes."""

import math
import os
import sys

COLUMNS = ["sweep", "ratio", "setpoint", "iwe", "iout", "we", "xp_yp", "xn_yn"]
RANGES = {1: (1e-7, 1e-5), 10: (1e-6, 1e-4)}
POINTS_PER_DECADE = 5
SETPOINTS = 3


class BenchDataError(Exception):
    pass


def read_rows(path):
    try:
        with open(path) as data:
            lines = data.read().splitlines()
    except OSError as error:
        raise BenchDataError(f"cannot read {path}: {error.strerror}")

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "v-sweep":
            continue
        if len(fields) != len(COLUMNS):
            raise BenchDataError(f"{path}:{number}: {len(fields)} columns, expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchDataError(f"{path}:{number}: not a number in '{line.strip()}'")
        if not all(math.isfinite(value) for value in values):
            raise BenchDataError(f"{path}:{number}: non-finite value in '{line.strip()}'")
        rows.append(dict(zip(COLUMNS, values)))

    if not rows:
        raise BenchDataError(f"{path}: no data rows")
    return rows


def expected_currents(ratio):
    low, high = RANGES[ratio]
    decades = round(math.log10(high / low))
    return [low * 10 ** (step / POINTS_PER_DECADE) for step in range(decades * POINTS_PER_DECADE + 1)]


def check_coverage(rows):
    """Every ratio, direction and setpoint must be there with all its currents."""
    groups = {}
    for row in rows:
        ratio = round(row["ratio"])
        if ratio not in RANGES or abs(row["ratio"] - ratio) > 1e-9:
            raise BenchDataError(f"unexpected ratio {row['ratio']}")
        if row["iwe"] == 0:
            raise BenchDataError("a point with zero sensor current")
        sense = 1 if row["iwe"] > 0 else -1
        groups.setdefault((ratio, sense, round(row["setpoint"], 6)), []).append(abs(row["iwe"]))

    for ratio in RANGES:
        for sense in (1, -1):
            setpoints = [key[2] for key in groups if key[:2] == (ratio, sense)]
            if len(setpoints) != SETPOINTS:
                raise BenchDataError(f"ratio {ratio}, direction {sense:+d}: {len(setpoints)} WE setpoints, expected {SETPOINTS}")
            for setpoint in setpoints:
                found = sorted(groups[(ratio, sense, setpoint)])
                wanted = expected_currents(ratio)
                if len(found) != len(wanted) or any(abs(a / b - 1) > 1e-6 for a, b in zip(found, wanted)):
                    raise BenchDataError(f"ratio {ratio}, direction {sense:+d}, WE {setpoint} V: currents do not cover the range")


def copy_error_pct(row):
    return abs(row["iout"] * row["ratio"] / row["iwe"] - 1) * 100


def worst(rows, measure):
    """The row with the greatest measure, and that measure."""
    found = None
    for row in rows:
        value = measure(row)
        if found is None or value > found[1]:
            found = (row, value)
    return found


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("replica_core.py: no run folder (SIGNOFF_DIR unset)", file=sys.stderr)
        return 2
    try:
        rows = read_rows(os.path.join(folder, "replica_core.dat"))
        check_coverage(rows)
    except BenchDataError as error:
        print(f"replica_core.py: {error}", file=sys.stderr)
        return 1

    row, error = worst(rows, copy_error_pct)
    print(f"worst copy at ratio {row['ratio']:g}, I_WE {row['iwe']:.4g} A, WE {row['setpoint']:.3f} V")
    print(f"error_pct = {error:.6g}")

    row, offset = worst(rows, lambda row: abs(row["we"] - row["setpoint"]))
    print(f"we_offset_mv = {offset * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
