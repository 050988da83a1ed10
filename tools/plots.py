#!/usr/bin/env python3
"""The datasheet's curves (make plots): the model's sweeps at every corner with the transistor points
of the model bench, and B's trim transfer from the block runs of the extracted core."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from fourier import MeasurementError  # noqa: E402
from model_bench import parse_figures  # noqa: E402
from sweeps import SweepError, read_sweep  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold"]
SWEEPS = ROOT / "build" / "sweeps"
RUNS = ROOT / "build" / "signoff" / "eldrix.sim.model" / "spec" / "model"
DOC = ROOT / "doc"
STYLE = {"typical": "k-", "slow_hot": "r--", "slow_cold": "b-.", "fast_cold": "g:"}


def transistor_points():
    """The model bench's figures at each corner, from the command logs of make model-params."""
    points = {}
    for corner in CORNERS:
        log = RUNS / corner / "command.log"
        if not log.is_file():
            raise SweepError(f"{log}: no model bench run (make model-params)")
        found = parse_figures(log.read_text())
        needed = [f"{kind}{angle}_transistor_{unit}" for kind, unit in (("pout", "dbm"), ("supply", "ma"))
                  for angle in (30, 90)]
        if any(name not in found for name in needed):
            raise SweepError(f"{log}: lacks one of {', '.join(needed)}")
        points[corner] = found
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


def finish(figure, axes, xlabel, ylabel, title, name):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=100)


def main():
    try:
        points = transistor_points()
        theta = {corner: read_sweep(SWEEPS / f"{corner}_theta.csv", "theta") for corner in CORNERS}
        skew = {corner: read_sweep(SWEEPS / f"{corner}_skew.csv", "skew") for corner in CORNERS}
        trims = {corner: delays(corner) for corner in CORNERS}
    except (SweepError, MeasurementError, OSError) as error:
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
    finish(figure, axes, "injected skew (ps, B later)", "null at theta = 0 (dB)",
           "model, after its own search with a detector of no offset", "null_skew.png")

    # trim transfer
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        axes.plot(range(32), trims[corner], STYLE[corner], marker=".", label=corner)
    finish(figure, axes, "trim code", "B's delay from code 16 (ps)", "extracted core, model bench block runs",
           "trim_transfer.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
