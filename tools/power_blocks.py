#!/usr/bin/env python3
"""DC power by block, RF power and efficiency of eldrix at theta = 90 and 30 (power_blocks bench)."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from fourier import CYCLES, LOAD_OHM, MeasurementError, average, column, fundamental, read_schedule, read_waves, setting  # noqa: E402

THETAS = (90, 30)
# largest change of the DC power or the output from the first half of a window to the second
SETTLED = 0.005

# figure name and supply current column of each block
BLOCKS = (
    ("drive_a", "i(vdrive_a)"),
    ("drive_b", "i(vdrive_b)"),
    ("switch_a", "i(vswitch_a)"),
    ("switch_b", "i(vswitch_b)"),
    ("trim", "i(vtrim)"),
    ("detector", "i(vdetector)"),
    ("limiter", "i(vlimiter)"),
)


def _check_settled(time, supply_current, rf, freq, end, theta):
    """Refuse a window whose halves differ, since its figures would depend on where it lies."""
    half = CYCLES // 2
    stops = (end - half / freq, end)
    dc = [average(time, supply_current, freq, stop, cycles=half, least=half) for stop in stops]
    out = [abs(fundamental(time, rf, freq, stop, cycles=half, least=half)) ** 2 for stop in stops]
    for name, (early, late) in (("DC power", dc), ("output", out)):
        if abs(late - early) > SETTLED * abs(late):
            raise MeasurementError(f"the {name} at theta = {theta} moves by {100 * (late - early) / late:+.2f}% "
                                   f"between the halves of its window, so it has not settled")


def window_figures(waves, schedule, theta):
    """Figures over the ten cycles that end at theta<theta>_end."""
    time = waves["time"]
    freq, supply = setting(schedule, "freq"), setting(schedule, "vdd")
    end = setting(schedule, f"theta{theta}_end")
    found = {}

    supply_current = sum(column(waves, current) for _, current in BLOCKS)
    _check_settled(time, supply_current, column(waves, "v(rf)"), freq, end, theta)

    # DC power of each block
    total = 0.0
    for block, current in BLOCKS:
        watts = -supply * average(time, column(waves, current), freq, end)
        if watts <= 0:
            raise MeasurementError(f"the {block} supply delivers no power at theta = {theta} ({watts * 1e3:.3g} mW)")
        found[f"{block}{theta}_mw"] = watts * 1e3
        total += watts
    found[f"pdc{theta}_mw"] = total * 1e3

    # RF power into the combiner and into the load
    out_a, out_b = column(waves, "v(out_a)"), column(waves, "v(out_b)")
    delivered = out_a * column(waves, "i(vsense_a)") + out_b * column(waves, "i(vsense_b)")
    into_combiner = average(time, delivered, freq, end)
    if into_combiner <= 0:
        raise MeasurementError(f"no power enters the combiner at theta = {theta} ({into_combiner * 1e3:.3g} mW)")
    into_load = abs(fundamental(time, column(waves, "v(rf)"), freq, end)) ** 2 / (2 * LOAD_OHM)
    if into_load <= 0:
        raise MeasurementError(f"the output has no fundamental at theta = {theta}")
    found[f"combiner_in{theta}_mw"] = into_combiner * 1e3
    found[f"pout{theta}_mw"] = into_load * 1e3
    found[f"pout{theta}_dbm"] = 10 * math.log10(into_load / 1e-3)
    found[f"eff{theta}_pct"] = 100 * into_load / total

    # phase of node B's fundamental against node A's, in (-180, 180]
    node_a = fundamental(time, out_a, freq, end)
    node_b = fundamental(time, out_b, freq, end)
    if node_a == 0 or node_b == 0:
        raise MeasurementError(f"a node has no fundamental at theta = {theta}")
    found[f"phase_b{theta}_deg"] = math.degrees(np.angle(node_b / node_a))
    return found


def figures(waves, schedule):
    found = {"code": setting(schedule, "code"), "lag30_deg": setting(schedule, "lag30")}
    for theta in THETAS:
        found.update(window_figures(waves, schedule, theta))
    return found


def folder_figures(folder):
    return figures(read_waves(folder / "waves.dat"), read_schedule(folder / "windows.txt"))


def table(folders):
    """The figures of several runs side by side, a column a run folder."""
    columns = [folder_figures(folder) for folder in folders]
    names = list(columns[0])
    width = max(len(name) for name in names)
    heads = [folder.name for folder in folders]
    cell = max(10, *(len(head) for head in heads))
    lines = [" " * width + "".join(f"  {head:>{cell}}" for head in heads)]
    for name in names:
        lines.append(f"{name:<{width}}" + "".join(f"  {run[name]:>{cell}.2f}" for run in columns))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", type=Path, nargs="+", help="run folders holding waves.dat and windows.txt")
    parser.add_argument("--table", action="store_true", help="print the runs side by side")
    args = parser.parse_args(argv)
    if len(args.folders) > 1 and not args.table:
        parser.error("several folders need --table")
    try:
        if args.table:
            print(table(args.folders))
            return 0
        found = folder_figures(args.folders[0])
    except MeasurementError as error:
        print(f"power_blocks: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
