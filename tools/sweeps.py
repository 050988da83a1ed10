#!/usr/bin/env python3
"""Summary of the model's sweeps (make sweeps): figures against theta, the null against skew,
and the search over skews and detector offsets, at each corner."""

import argparse
import csv
import math
import sys
from pathlib import Path

NULL_DB = 30.0
SWEEPS = {
    "theta": ["theta_deg", "pout_dbm", "supply_ma", "eff_pct", "code"],
    "skew": ["skew_ps", "search_code", "balance_code", "null_code", "null_db"],
    "search": ["skew_ps", "offset_ps", "search_code", "balance_code", "null_db"],
}


class SweepError(Exception):
    pass


def read_sweep(path, kind):
    """Rows of a sweep's table as dictionaries of floats, with its header checked."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such sweep")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != SWEEPS[kind]:
        raise SweepError(f"{path}: the header is not {','.join(SWEEPS[kind])}")
    table = []
    for number, row in enumerate(rows[1:], start=2):
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise SweepError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(SWEEPS[kind]) or not all(map(math.isfinite, values)):
            raise SweepError(f"{path}:{number}: expected {len(SWEEPS[kind])} finite numbers")
        table.append(dict(zip(SWEEPS[kind], values)))
    if not table:
        raise SweepError(f"{path}: holds no rows")
    return table


def at_theta(table, theta):
    for row in table:
        if row["theta_deg"] == theta:
            return row
    raise SweepError(f"the theta sweep has no row at {theta}")


def null_window(table, least=NULL_DB):
    """The widest run of skews around 0 over which the null is at least least dB, or None."""
    rows = sorted(table, key=lambda row: row["skew_ps"])
    centre = min(range(len(rows)), key=lambda index: abs(rows[index]["skew_ps"]))
    if rows[centre]["null_db"] < least:
        return None
    low = high = centre
    while low > 0 and rows[low - 1]["null_db"] >= least:
        low -= 1
    while high < len(rows) - 1 and rows[high + 1]["null_db"] >= least:
        high += 1
    return rows[low]["skew_ps"], rows[high]["skew_ps"]


def search_misses(table, least=NULL_DB):
    """Grid cases whose null, after the model's own search, is under least dB."""
    return [row for row in table if row["null_db"] < least]


def summary(folder, corner):
    theta = read_sweep(Path(folder) / f"{corner}_theta.csv", "theta")
    skew = read_sweep(Path(folder) / f"{corner}_skew.csv", "skew")
    grid = read_sweep(Path(folder) / f"{corner}_search.csv", "search")
    peak, backoff = at_theta(theta, 90), at_theta(theta, 30)
    window = null_window(skew)
    misses = search_misses(grid)
    within8 = [row["null_db"] for row in skew if abs(row["skew_ps"]) <= 8]
    return {
        "pout90_dbm": peak["pout_dbm"], "pout30_dbm": backoff["pout_dbm"],
        "backoff_db": peak["pout_dbm"] - backoff["pout_dbm"],
        "eff90_pct": peak["eff_pct"], "eff30_pct": backoff["eff_pct"],
        "null_window_ps": "none" if window is None else f"{window[0]:+.1f} to {window[1]:+.1f}",
        "null_within_8ps_db": min(within8),
        "search_misses": f"{len(misses)} of {len(grid)}",
        "worst_search_null_db": min(row["null_db"] for row in grid),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)
    try:
        for corner in args.corners:
            figures = summary(args.folder, corner)
            print(corner + ": " + ", ".join(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}"
                                           for name, value in figures.items()))
    except SweepError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
