#!/usr/bin/env python3
"""The datasheet's curves (make plots): the model's sweeps at every corner with the transistor points
of the model bench, and B's trim transfer from the block runs of the extracted core."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sweeps import SweepError, read_sweep  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold"]
SWEEPS = ROOT / "build" / "sweeps"
RUNS = ROOT / "build" / "signoff" / "eldrix.sim.model" / "spec" / "values.csv"
DOC = ROOT / "doc"
STYLE = {"typical": "k-", "slow_hot": "r--", "slow_cold": "b-.", "fast_cold": "g:"}


def transistor_points():
    """The model bench's transistor figures at each corner, from signoff's values.csv of make model-params."""
    if not RUNS.is_file():
        raise SweepError(f"{RUNS}: no model bench run (make model-params)")
    points = {}
    with open(RUNS, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("bench") == "model":
                points.setdefault(row["corner"], {})[row["figure"]] = float(row["value"])
    missing = [corner for corner in CORNERS if corner not in points]
    if missing:
        raise SweepError(f"{RUNS}: no model bench figures at {', '.join(missing)}")
    return points


def delays(corner):
    path = ROOT / "tests" / "cases" / f"model_{corner}.params"
    for line in path.read_text().splitlines():
        if line.startswith("delay_b "):
            values = [float(word) for word in line.split()[1:]]
            if len(values) != 32:
                raise SweepError(f"{path}: {len(values)} delays, not 32")
            return [(value - values[16]) * 1e12 for value in values]
    raise SweepError(f"{path}: no delay_b line")


def main():
    try:
        points = transistor_points()
        theta = {corner: read_sweep(SWEEPS / f"{corner}_theta.csv", "theta") for corner in CORNERS}
        skew = {corner: read_sweep(SWEEPS / f"{corner}_skew.csv", "skew") for corner in CORNERS}
        trims = {corner: delays(corner) for corner in CORNERS}
    except (SweepError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    # output power and efficiency against theta
    figure, (power, efficiency) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        rows = theta[corner]
        angles = [row["theta_deg"] for row in rows]
        power.plot(angles, [row["pout_dbm"] for row in rows], STYLE[corner], label=corner)
        efficiency.plot(angles, [row["eff_pct"] for row in rows], STYLE[corner], label=corner)
        found = points[corner]
        power.plot([30, 90], [found["pout30_transistor_dbm"], found["pout90_transistor_dbm"]], STYLE[corner][0] + "o")
        vdd = {"typical": 1.2, "slow_hot": 1.08, "slow_cold": 1.08, "fast_cold": 1.32}[corner]
        eff = [100 * 10 ** (found[f"pout{angle}_transistor_dbm"] / 10) * 1e-3 /
               (found[f"supply{angle}_transistor_ma"] * 1e-3 * vdd) for angle in (30, 90)]
        efficiency.plot([30, 90], eff, STYLE[corner][0] + "o")
    power.set_xlabel("theta (deg)")
    power.set_ylabel("output power (dBm)")
    power.set_ylim(-10, 16)
    efficiency.set_xlabel("theta (deg)")
    efficiency.set_ylabel("efficiency (%)")
    power.legend(fontsize=7)
    power.grid(alpha=0.3)
    efficiency.grid(alpha=0.3)
    figure.suptitle("model at code 16 (lines), extracted core (points)", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "pout_eff_theta.png", dpi=100)

    # null after the model's search against skew
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        rows = skew[corner]
        axes.plot([row["skew_ps"] for row in rows], [row["null_db"] for row in rows], STYLE[corner], label=corner)
    axes.axhline(30, color="grey", linewidth=0.8)
    axes.set_xlabel("injected skew (ps, B later)")
    axes.set_ylabel("null at theta = 0 (dB)")
    axes.set_title("model, after its own search with a detector of no offset", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "null_skew.png", dpi=100)

    # trim transfer
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        axes.plot(range(32), trims[corner], STYLE[corner], marker=".", label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("B's delay from code 16 (ps)")
    axes.set_title("extracted core, model bench block runs", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "trim_transfer.png", dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
