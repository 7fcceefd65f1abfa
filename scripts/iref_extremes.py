"""The I2-equivalent's least and greatest value at each supply and temperature extreme, from signoff's
values.csv of the iref bench (signoff sim or signoff run), one table row per corner and extreme.

    python3 scripts/iref_extremes.py VALUES.CSV [VALUES.CSV ...]

Reads the rows iref_i2eq_cold_3v0, iref_i2eq_cold_3v6, iref_i2eq_hot_3v0 and iref_i2eq_hot_3v6 (-40 / 125 C,
3.0 / 3.6 V; signoff/readpath.toml). Exits non-zero on a missing file, a file without such rows, a line it
cannot read, or a value that is not a number.
"""

import csv
import math
import re
import sys

EXTREMES = {"iref_i2eq_cold_3v0": (-40, 3.0), "iref_i2eq_cold_3v6": (-40, 3.6),
            "iref_i2eq_hot_3v0": (125, 3.0), "iref_i2eq_hot_3v6": (125, 3.6)}
WHERE = re.compile(r"^(\S+) sample (\d+)$")


def extremes(paths):
    """{(corner, temp, vdd): (least, greatest, count)} over the samples."""
    seen = {}
    for path in paths:
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
        got = 0
        for row in rows:
            if row.get("row") not in EXTREMES:
                continue
            m = WHERE.match(row.get("where") or "")
            if not m:
                raise ValueError(f"{path}: cannot read where = {row.get('where')!r}")
            value = float(row["value"])
            if not math.isfinite(value):
                raise ValueError(f"{path}: {row['row']} {row['where']}: value {row['value']!r}")
            key = (m.group(1), *EXTREMES[row["row"]])
            seen.setdefault(key, {})[int(m.group(2))] = value
            got += 1
        if not got:
            raise ValueError(f"{path}: no iref_i2eq_cold_* or iref_i2eq_hot_* row")
    return {k: (min(v.values()), max(v.values()), len(v)) for k, v in seen.items()}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print(__doc__)
        return 2
    try:
        table = extremes(argv)
    except (OSError, ValueError, KeyError) as e:
        print(f"iref_extremes: {e}", file=sys.stderr)
        return 1
    print("| corner | temp (C) | VDD (V) | samples | least I2-eq (uA) | greatest I2-eq (uA) |")
    print("|---|---|---|---|---|---|")
    for (corner, temp, vdd), (lo, hi, n) in sorted(table.items()):
        print(f"| {corner} | {temp:g} | {vdd:g} | {n} | {lo:.2f} | {hi:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
