#!/usr/bin/env python3
"""Fundamental, output power and efficiency of eldrix from ngspice transients."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

CYCLES = 10
LOAD_OHM = 50.0

# The least time from done, or from the end of a step of the source's angle, to the start of a
# window. The output changes by under 0.01 dB a cycle across done, and is within 0.1 dB a cycle
# 2 ns after a 1 ns step to theta = 30 (system bench, extracted core, slow_hot and typical).
# The benches wait longer after a step: 2.5 ns, and 3 ns before the null.
SETTLE = 2e-9


class MeasurementError(Exception):
    pass


def read_waves(path):
    """Columns of a file written by wrdata with wr_singlescale and wr_vecnames, keyed by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasurementError(f"{path}: the first line must name the columns, starting with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise MeasurementError(f"{path}:{number}: expected {len(names)} finite numbers, found {line.strip()[:60]}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: holds no waveform")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name: table[:, index] for index, name in enumerate(names)}


def read_schedule(path):
    """The deck's window ends and settings, one 'name value' a line."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such schedule file")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), start=1):
        if not line.strip():
            continue
        words = line.split()
        try:
            found[words[0]] = float(words[1])
        except (IndexError, ValueError):
            raise MeasurementError(f"{path}:{number}: expected 'name number', found {line.strip()[:60]}") from None
        if len(words) != 2 or not math.isfinite(found[words[0]]):
            raise MeasurementError(f"{path}:{number}: expected 'name number', found {line.strip()[:60]}")
    return found


def _window(time, end, freq, cycles, least=CYCLES):
    if cycles < least:
        raise MeasurementError(f"a window needs at least {least} cycles, not {cycles}")
    start = end - cycles / freq
    tolerance = 1e-3 / freq
    if start < time[0] - tolerance or end > time[-1] + tolerance:
        raise MeasurementError(f"the window {start * 1e9:.3f} to {end * 1e9:.3f} ns lies outside the waveform "
                               f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    samples = np.count_nonzero((time >= start) & (time <= end))
    if samples < 8 * cycles:
        raise MeasurementError(f"only {samples} samples in the window, too few for a Fourier over {cycles} cycles")
    return start


def _integral(time, values, start, end):
    """Trapezoidal integral from start to end, with the ends interpolated."""
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return np.trapezoid(samples, points) if hasattr(np, "trapezoid") else np.trapz(samples, points)


def fundamental(time, values, freq, end, cycles=CYCLES, least=CYCLES):
    """Phasor of the fundamental over the cycles that end at end: v = |p| cos(2 pi f t + angle(p)).

    Power figures take ten settled cycles. A block run that steps a setting may take fewer (least)."""
    start = _window(time, end, freq, cycles, least)
    omega = 2 * math.pi * freq
    dense = np.union1d(time, np.linspace(start, end, 64 * cycles + 1))
    wave = np.interp(dense, time, values)
    span = end - start
    real = _integral(dense, wave * np.cos(omega * dense), start, end) * 2 / span
    imag = -_integral(dense, wave * np.sin(omega * dense), start, end) * 2 / span
    return complex(real, imag)


def average(time, values, freq, end, cycles=CYCLES, least=CYCLES):
    start = _window(time, end, freq, cycles, least)
    return _integral(time, values, start, end) / (end - start)


def power_dbm(phasor, load=LOAD_OHM):
    watts = abs(phasor) ** 2 / (2 * load)
    if watts <= 0:
        raise MeasurementError("the output has no fundamental")
    return 10 * math.log10(watts / 1e-3)


def column(waves, name):
    if name not in waves:
        raise MeasurementError(f"the waveform file has no column {name} (it has {', '.join(waves)})")
    return waves[name]


def setting(schedule, name):
    if name not in schedule:
        raise MeasurementError(f"the schedule has no line '{name}'")
    return schedule[name]


def done_rise(waves, vdd, rise=1):
    """Time of the rise-th rising crossing of v(done) through half the supply, interpolated."""
    time, done = waves["time"], column(waves, "v(done)")
    high = done > vdd / 2
    edges = np.flatnonzero(~high[:-1] & high[1:])
    if len(edges) < rise:
        which = "never rose" if not len(edges) else f"rose {len(edges)} times, not {rise}"
        raise MeasurementError(f"done {which} in the run, which ends at {time[-1] * 1e9:.3f} ns")
    k = edges[rise - 1]
    return time[k] + (vdd / 2 - done[k]) * (time[k + 1] - time[k]) / (done[k + 1] - done[k])


def placed_windows(waves, schedule, names):
    """The ends of the named windows, each placed from a measured rise of done.

    The schedule gives, for a window NAME, the rise of done that it follows (NAME_done, 1 if
    absent), when the source has settled at its angle (NAME_from, seconds after that rise) and
    when the window ends (NAME_end, seconds after that rise). A window that would end past the
    run, or that starts less than SETTLE after its angle was reached, is refused."""
    time, freq, vdd = waves["time"], setting(schedule, "freq"), setting(schedule, "vdd")
    ends = {}
    for name in names:
        rise = int(schedule.get(f"{name}_done", 1))
        done = done_rise(waves, vdd, rise)
        end = done + setting(schedule, f"{name}_end")
        start = end - CYCLES / freq
        reached = done + setting(schedule, f"{name}_from")
        if end > time[-1] + 1e-3 / freq:
            raise MeasurementError(f"done rose at {done * 1e9:.3f} ns, too late for the {name} window, which would end "
                                   f"at {end * 1e9:.3f} ns, past the run's end at {time[-1] * 1e9:.3f} ns")
        if start - reached < SETTLE - 1e-12:
            since = "done" if reached == done else f"the source reached {name}"
            raise MeasurementError(f"the {name} window starts {(start - reached) * 1e9:.3f} ns after {since}, "
                                   f"less than the {SETTLE * 1e9:g} ns that the stage takes to settle")
        ends[name] = end
    return ends


def power_figures(waves, schedule, names=("theta90", "theta30")):
    """Output power, DC power and efficiency in each window after calibration."""
    time, freq = waves["time"], setting(schedule, "freq")
    rf, supply_current = column(waves, "v(rf)"), column(waves, "i(vdd)")
    found = {"done_ns": done_rise(waves, setting(schedule, "vdd")) * 1e9}
    for name, end in placed_windows(waves, schedule, names).items():
        theta = name.removeprefix("theta")
        pout, pdc, eff = _power(time, rf, supply_current, freq, end, setting(schedule, "vdd"))
        found.update({f"{name}_start_ns": (end - CYCLES / freq) * 1e9,
                      f"pout{theta}_dbm": pout, f"pdc{theta}_mw": pdc, f"eff{theta}_pct": eff})
    return found


def _power(time, rf, supply_current, freq, end, vdd):
    """Output power (dBm), DC power (mW) and efficiency (%) over the window that ends at end."""
    pout = power_dbm(fundamental(time, rf, freq, end))
    supply = -average(time, supply_current, freq, end) * vdd
    if supply <= 0:
        raise MeasurementError(f"the supply delivers no power ({supply * 1e3:.3g} mW)")
    return pout, supply * 1e3, 100 * 10 ** (pout / 10) * 1e-3 / supply


def fixed_power_figures(waves, schedule):
    """Output power, DC power and efficiency over the last window of a run with no calibration."""
    pout, pdc, eff = _power(waves["time"], column(waves, "v(rf)"), column(waves, "i(vdd)"), setting(schedule, "freq"),
                            setting(schedule, "measure_end"), setting(schedule, "vdd"))
    return {"pout_dbm": pout, "pdc_mw": pdc, "eff_pct": eff}


def window_figures(waves, schedule, names):
    """Output in each window after calibration, and the back-off and null where their windows are there."""
    time, freq, rf = waves["time"], setting(schedule, "freq"), column(waves, "v(rf)")
    found = {"done_ns": done_rise(waves, setting(schedule, "vdd")) * 1e9}
    for name, end in placed_windows(waves, schedule, names).items():
        found[f"{name}_start_ns"] = (end - CYCLES / freq) * 1e9
        found[f"p{name.removeprefix('theta')}_dbm"] = power_dbm(fundamental(time, rf, freq, end))
    if "p30_dbm" in found and "p90_dbm" in found:
        found["backoff_db"] = found["p90_dbm"] - found["p30_dbm"]
    if "p0_dbm" in found:
        found["null_db"] = found["p90_dbm"] - found["p0_dbm"]
    return found


def _quadratic_through(codes, values):
    """Coefficients (constant first) of the quadratic through three (code, value) points, complex values allowed."""
    if len(set(codes)) != 3:
        raise MeasurementError(f"a fit needs three different codes, not {codes}")
    matrix = np.vander(np.asarray(codes, dtype=float), 3, increasing=True)
    return np.linalg.solve(matrix, np.asarray(values))


def null_figures(runs, schedule):
    """Null and alignment codes from runs at fixed trim codes, each a (code, waves) pair.

    The output at theta = 0 and the phase of out_b against out_a at theta = 90 are each taken
    as quadratic in the code. The null code minimises the first; the alignment code zeroes the second."""
    freq = setting(schedule, "freq")
    codes, nulls, phases, peaks = [], [], [], []
    for code, waves in runs:
        time = waves["time"]
        codes.append(code)
        nulls.append(fundamental(time, column(waves, "v(rf)"), freq, setting(schedule, "theta0_end")))
        end = setting(schedule, "theta90_end")
        a = fundamental(time, column(waves, "v(out_a)"), freq, end)
        b = fundamental(time, column(waves, "v(out_b)"), freq, end)
        phases.append(math.degrees(np.angle(b / a)))
        peaks.append(abs(fundamental(time, column(waves, "v(rf)"), freq, end)))
    order = np.argsort(codes)
    codes = [codes[i] for i in order]
    null_fit = _quadratic_through(codes, [nulls[i] for i in order])
    phase_fit = _quadratic_through(codes, [phases[i] for i in order])

    grid = np.linspace(codes[0] - 32, codes[-1] + 32, 12801)
    residue = np.abs(np.polynomial.polynomial.polyval(grid, null_fit))
    null_code = grid[np.argmin(residue)]
    if null_code in (grid[0], grid[-1]):
        raise MeasurementError("the output at theta = 0 has no minimum within 32 codes of the runs")
    roots = [root.real for root in np.roots(phase_fit[::-1]) if abs(root.imag) < 1e-9]
    if not roots:
        raise MeasurementError("the phase of out_b against out_a never crosses zero")
    align_code = min(roots, key=lambda root: abs(root - codes[1]))
    peak = float(np.mean(peaks))
    return {"null_code": null_code, "align_code": align_code, "step_codes": null_code - align_code,
            "null_floor_db": 20 * math.log10(peak / max(residue.min(), 1e-12 * peak))}


def read_null_runs(folder, schedule):
    """The (code, waves) pairs named code0, code1, ... in the schedule, from waves0.dat, waves1.dat, ..."""
    runs = []
    while f"code{len(runs)}" in schedule:
        runs.append((schedule[f"code{len(runs)}"], read_waves(folder / f"waves{len(runs)}.dat")))
    if len(runs) != 3:
        raise MeasurementError(f"the null bench needs three runs, and the schedule names {len(runs)}")
    return runs


BENCHES = {
    "power": power_figures,
    "core_power": fixed_power_figures,
    "system": lambda waves, schedule: window_figures(waves, schedule, ("theta90", "theta30", "theta0")),
    "recal": lambda waves, schedule: window_figures(waves, schedule, ("theta30", "theta90")),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=(*BENCHES, "null"))
    parser.add_argument("folder", type=Path, help="the run folder holding waves.dat and windows.txt")
    args = parser.parse_args(argv)
    try:
        schedule = read_schedule(args.folder / "windows.txt")
        if args.bench == "null":
            figures = null_figures(read_null_runs(args.folder, schedule), schedule)
        else:
            figures = BENCHES[args.bench](read_waves(args.folder / "waves.dat"), schedule)
    except MeasurementError as error:
        print(f"fourier: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
