#!/usr/bin/env python3
"""Model bench: block runs of the extracted core and the combiner at one corner, the model's
parameters fitted to them, and the model's output power at theta = 30 against the transistors'."""

import argparse
import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from fourier import MeasurementError, average, fundamental, power_dbm, read_schedule, read_waves  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
FREQ = 2.45e9
EDGE = 37.5e-12
SETTLE_CYCLES = 8
CODE_CYCLES = 3
CODES = 32
THETA30_STOP = 10e-9
LOAD_OHM = 45.0
LOAD_H = 2.27e-9
BLOCK_F = 100e-12
LOADED_STOP = 4.5e-9
PEAK_STOP = 6e-9
WINDOW_CYCLES = 4


# schedule of the open run

def code_schedule():
    """(code, start, end) of each segment: code 16 to settle, then every code in turn."""
    period = 1 / FREQ
    segments = [(16, 0.0, SETTLE_CYCLES * period)]
    for code in range(CODES):
        start = segments[-1][2]
        segments.append((code, start, start + CODE_CYCLES * period))
    return segments


def code_sources(segments, vdd, ramp=20e-12):
    """PWL sources t0..t4 that step through the segments' codes."""
    lines = []
    for bit in range(5):
        points = []
        for code, start, _ in segments:
            level = vdd * ((code >> bit) & 1)
            if points and points[-1][1] != level:
                points.append((start, points[-1][1]))
                points.append((start + ramp, level))
            elif not points:
                points.append((0.0, level))
        text = " ".join(f"{time:.6e} {level:.4g}" for time, level in points)
        lines.append(f"vt{bit} t{bit} 0 pwl({text})")
    lines.append(f".param stop={segments[-1][2]:.6e}")
    lines.append(f".csparam stop={segments[-1][2]:.6e}")
    return "\n".join(lines) + "\n"


# fits

def carrier_phasor(freq=FREQ, edge=EDGE):
    """Fundamental phasor of the unit trapezoid that carrier A is (high from edge*f/2 to 0.5 + edge*f/2 of a cycle)."""
    centre = (0.5 + edge * freq) / 2 / freq
    return cmath.exp(-2j * math.pi * freq * centre)


def node_currents(nodes, two_port, freq=FREQ):
    """Fundamental current from each node into the combiner, from the node phasors and its two-port."""
    a, b = nodes["a"], nodes["b"]
    return {"a": two_port["y11"] * a + two_port["y12"] * b, "b": two_port["y21"] * a + two_port["y22"] * b}


def switch_resistance(node1, current1, node2, current2, cnode, freq=FREQ):
    """Large-signal switch resistance of a branch: the R for which one square, behind R and the node
    capacitance, gives both measured nodes. A square is v (1 + j w R C) + R i for a node v driving
    i into its load, so R makes the two squares equally large. The first sign change from 10 mohm up
    is taken."""
    omega = 2 * math.pi * freq

    def excess(ron):
        grow = 1 + 1j * omega * ron * cnode
        return abs(node1 * grow + ron * current1) - abs(node2 * grow + ron * current2)

    grid = np.geomspace(1e-2, 1e2, 401)
    values = [excess(ron) for ron in grid]
    for index in range(len(grid) - 1):
        if values[index] * values[index + 1] < 0:
            low, high = grid[index], grid[index + 1]
            break
    else:
        raise MeasurementError(f"no switch resistance from 10 mohm to 100 ohm fits both loads "
                               f"({abs(node1):.4g} V and {abs(node2):.4g} V at the node)")
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if excess(middle) * excess(low) > 0 else (low, middle)
    return math.sqrt(low * high)


def branch_parameters(node1, current1, node2, current2, cnode, vdd, reference, freq=FREQ):
    """Switch resistance, edge time and the delays of a branch's square under two loads.

    The square's amplitude is (2 VDD / pi) sinc(pi f t_edge). Its delay against the reference phasor
    is given for each load, because the stage's timing moves with its load."""
    omega = 2 * math.pi * freq
    ron = switch_resistance(node1, current1, node2, current2, cnode, freq)
    grow = 1 + 1j * omega * ron * cnode
    squares = (node1 * grow + ron * current1, node2 * grow + ron * current2)
    ratio = abs(squares[0]) / (2 * vdd / math.pi)
    if not 0.3 < ratio <= 1.02:
        raise MeasurementError(f"the branch's square has {ratio:.3f} of 2 VDD / pi, outside 0.3 to 1.02")
    delays = [-cmath.phase(square / reference) / omega % (1 / freq) for square in squares]
    return {"ron": ron, "edge": edge_for(min(ratio, 1.0), freq), "delays": delays, "square": squares[0]}


def edge_for(ratio, freq=FREQ):
    """Edge time whose trapezoid keeps ratio of the square's fundamental: sinc(pi f t) = ratio, by bisection."""
    low, high = 0.0, 1 / freq
    for _ in range(60):
        middle = (low + high) / 2
        x = math.pi * freq * middle
        value = math.sin(x) / x if x else 1.0
        low, high = (middle, high) if value > ratio else (low, middle)
    return (low + high) / 2


def lag(a, b, freq=FREQ):
    """How far phasor b lags phasor a (s), within half a period."""
    return -cmath.phase(b / a) / (2 * math.pi * freq)


def square_power(square, node, ron):
    """Power that a square's fundamental delivers through its switch resistance."""
    return (square * ((square - node) / ron).conjugate()).real / 2


def read_two_port(path):
    """The combiner's y11 y12 y21 y22 ta tb from its AC run, 'name re,im' or 'name re im' a line."""
    if not Path(path).is_file():
        raise MeasurementError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.replace(",", " ").split()
        if not words:
            continue
        try:
            if len(words) != 3:
                raise ValueError
            found[words[0]] = complex(float(words[1]), float(words[2]))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: expected 'name re im', found {line.strip()[:60]}") from None
    missing = [name for name in ("y11", "y12", "y21", "y22", "ta", "tb") if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return found


def code_delays(waves, segments, freq=FREQ):
    """B's lag behind A (s) over the last cycle of each code's segment."""
    time, out_a, out_b = waves["time"], waves["v(out_a)"], waves["v(out_b)"]
    delays = {}
    for code, _, end in segments[1:]:
        a = fundamental(time, out_a, freq, end, cycles=1, least=1)
        b = fundamental(time, out_b, freq, end, cycles=1, least=1)
        delays[code] = lag(a, b, freq)
    return [delays[code] for code in range(CODES)]


def read_held(path):
    """Node capacitance of each branch from the held stages' AC run, 'name number' a line."""
    found = read_schedule(path)
    for name in ("cnode_a", "cnode_b"):
        if not 0 < found.get(name, -1) < 1e-10:
            raise MeasurementError(f"{path}: no plausible {name} ({found.get(name)})")
    return found


def wrap(time, freq=FREQ):
    """A time difference brought within half a period."""
    period = 1 / freq
    return (time + period / 2) % period - period / 2


def fit(open_waves, loaded_waves, peak_waves, two_port, held, segments, vdd, freq=FREQ):
    """The model's parameters from the open and loaded runs of the core, the whole stage at theta = 90,
    and the AC runs.

    Each square's delay moves with its node's load susceptance B (the load current moves the node
    while both switches are off), as delay0 + kappa B. The core into a series R-L much like a branch's
    load at theta = 30 (B near -11 mS) and the whole stage at theta = 90 (B near +10 and -35 mS at
    typical) are the two loads of each branch. They give its switch resistance, its square and two
    points on that line."""
    omega = 2 * math.pi * freq
    period = 1 / freq
    code16_end = next(end for code, _, end in segments[1:] if code == 16)
    reference = carrier_phasor(freq)
    z_load = LOAD_OHM + 1j * omega * LOAD_H + 1 / (1j * omega * BLOCK_F)
    opened, loaded, peak = {}, {}, {}
    for branch in "ab":
        node = f"v(out_{branch})"
        opened[branch] = fundamental(open_waves["time"], open_waves[node], freq, code16_end, CODE_CYCLES - 1, least=1)
        loaded[branch] = fundamental(loaded_waves["time"], loaded_waves[node], freq, loaded_waves["time"][-1],
                                     WINDOW_CYCLES, least=1)
        peak[branch] = fundamental(peak_waves["time"], peak_waves[node], freq, peak_waves["time"][-1],
                                   WINDOW_CYCLES, least=1)
    peak_currents = node_currents(peak, two_port, freq)

    parameters = {"freq": freq, "vdd": vdd}
    found, b_loaded, b_peak = {}, {}, {}
    for branch in "ab":
        current = loaded[branch] / z_load
        found[branch] = branch_parameters(loaded[branch], current, peak[branch], peak_currents[branch],
                                          held[f"cnode_{branch}"], vdd, reference, freq)
        b_loaded[branch] = (current / loaded[branch]).imag
        b_peak[branch] = (peak_currents[branch] / peak[branch]).imag

    # one kappa for both stages, which are drawn as mirror images, by least squares over the two
    spread = sum((b_peak[b] - b_loaded[b]) ** 2 for b in "ab")
    if spread < 25e-6:
        raise MeasurementError(f"the two loads differ by only {math.sqrt(spread) * 1e3:.2g} mS over both nodes")
    kappa = sum(wrap(found[b]["delays"][1] - found[b]["delays"][0], freq) * (b_peak[b] - b_loaded[b])
                for b in "ab") / spread
    for branch in "ab":
        parameters[f"ron_{branch}"] = found[branch]["ron"]
        parameters[f"cnode_{branch}"] = held[f"cnode_{branch}"]
        parameters[f"edge_{branch}"] = found[branch]["edge"]
        parameters[f"delay_{branch}"] = found[branch]["delays"][0] - kappa * b_loaded[branch]
    parameters["kappa"] = kappa

    # B's delay at each code: its lag behind A in the open run, tied to the fitted delay at code 16.
    # The open run's figures come from its code 16 step, well after the limiters have started.
    delays = code_delays(open_waves, segments, freq)
    delay_b16 = parameters.pop("delay_b")
    parameters["delay_b"] = [delay_b16 + delay - delays[16] for delay in delays]
    parameters.update(two_port)

    # supply: the limiters are the static part, the core less its squares' power the switching charge
    core = -average(open_waves["time"], open_waves["i(vdd)"], freq, code16_end, CODE_CYCLES - 1, least=1)
    limiters = -average(open_waves["time"], open_waves["i(vlimiter)"], freq, code16_end, CODE_CYCLES - 1, least=1)
    if core <= 0 or limiters <= 0:
        raise MeasurementError(f"the supplies deliver no current (core {core:.3g} A, limiters {limiters:.3g} A)")
    squares_current = 0
    for branch in "ab":
        ron = parameters[f"ron_{branch}"]
        square = opened[branch] * (1 + 1j * omega * ron * parameters[f"cnode_{branch}"])
        squares_current += square_power(square, opened[branch], ron) / vdd
    parameters["qswitch"] = (core - squares_current) * period
    parameters["istatic"] = limiters
    if parameters["qswitch"] <= 0:
        raise MeasurementError("the core draws less than its squares deliver with the outputs open")
    return parameters, delays


def write_parameters(parameters, path, corner):
    lines = [f"# eldrix model parameters at {corner}, generated by tools/model_bench.py (make model-params) "
             "from block runs of the extracted core"]
    for name, value in parameters.items():
        if name == "delay_b":
            lines.append("delay_b " + " ".join(f"{delay:.6e}" for delay in value))
        elif isinstance(value, complex):
            lines.append(f"{name} {value.real:.9e} {value.imag:.9e}")
        else:
            lines.append(f"{name} {value:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


# runs

def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = sorted(osdi.glob("*.osdi"))
    if not models:
        raise MeasurementError(f"no compiled device models in {osdi}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {model}" for model in models]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(template, folder, header, netlist, extra="", name=None):
    """Write a deck from benches/model/TEMPLATE.sp with the corner's header and netlist, run it, and
    rename what it wrote (TEMPLATE.dat or .txt) after the run's own name."""
    name = name or template
    body = (DECKS / f"{template}.sp").read_text().split("\n", 1)
    body[1] = body[1].replace(".include carriers.inc", f".include {DECKS / 'carriers.inc'}")
    deck = folder / f"{name}.sp"
    includes = f".include {header}\n.include {netlist}\n.include {ROOT / 'cells' / 'eldrix.spice'}\n"
    deck.write_text(body[0] + "\n" + includes + extra + body[1])
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "error" in text.lower().replace("reltol", ""):
        bad = [line for line in text.splitlines() if "error" in line.lower()][:3]
        raise MeasurementError(f"ngspice failed on {name}.sp (exit {result.returncode}): {' / '.join(bad)}")
    if name != template:
        for suffix in (".dat", ".txt"):
            if (folder / f"{template}{suffix}").is_file():
                (folder / f"{template}{suffix}").replace(folder / f"{name}{suffix}")


def run_model(folder, params, theta, code, skew=0.0, offset=0.0):
    """The model at one point; it is built once in each run folder."""
    build = folder / "model.vvp"
    if not build.is_file():
        sources = [ROOT / "model" / "eldrix_model.sv", ROOT / "model" / "eldrix_model_run.sv"]
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(build)] + [str(s) for s in sources],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise MeasurementError(f"the model does not compile: {compiled.stderr.strip()[-200:]}")
    result = subprocess.run(["vvp", "-n", str(build), f"+params={params}", f"+theta={theta}", f"+code={code}",
                             f"+skew={skew}", f"+offset={offset}"],
                            capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise MeasurementError(f"the model failed: {result.stdout.strip()[-200:]}")
    return parse_figures(result.stdout)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        words = line.split(" = ")
        if len(words) == 2:
            try:
                figures[words[0].strip()] = float(words[1])
            except ValueError:
                raise MeasurementError(f"not a figure: {line.strip()[:60]}") from None
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, corner = float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_CORNER", "unnamed")
    except (KeyError, ValueError) as error:
        print(f"model_bench: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 1
    try:
        spiceinit(folder)
        segments = code_schedule()
        run_deck("open", folder, header, netlist, code_sources(segments, vdd))
        run_deck("loaded", folder, header, netlist, f".param load={LOAD_OHM} inductance={LOAD_H:.4e} stop={LOADED_STOP:.4e}\n")
        run_deck("stage", folder, header, netlist, f".param theta=90 stop={PEAK_STOP:.4e}\n", "peak")
        run_deck("stage", folder, header, netlist, f".param theta=30 stop={THETA30_STOP:.4e}\n", "theta30")
        run_deck("combiner", folder, header, netlist)
        run_deck("held", folder, header, netlist)

        parameters, delays = fit(read_waves(folder / "open.dat"), read_waves(folder / "loaded.dat"),
                                 read_waves(folder / "peak.dat"),
                                 read_two_port(folder / "combiner.txt"), read_held(folder / "held.txt"), segments, vdd)
        params = folder / "model.params"
        write_parameters(parameters, params, corner)

        stage = read_waves(folder / "theta30.dat")
        pout = power_dbm(fundamental(stage["time"], stage["v(rf)"], FREQ, stage["time"][-1]))
        supply = -average(stage["time"], stage["i(vdd)"], FREQ, stage["time"][-1])
        peak = read_waves(folder / "peak.dat")
        pout90 = power_dbm(fundamental(peak["time"], peak["v(rf)"], FREQ, peak["time"][-1], WINDOW_CYCLES, least=1))
        supply90 = -average(peak["time"], peak["i(vdd)"], FREQ, peak["time"][-1], WINDOW_CYCLES, least=1)
        model = run_model(folder, params, 30, 16)
        model90 = run_model(folder, params, 90, 16)
    except MeasurementError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    steps = np.diff(delays)
    lsb = (delays[-1] - delays[0]) / (CODES - 1)
    figures = {
        "ron_a_ohm": parameters["ron_a"], "ron_b_ohm": parameters["ron_b"],
        "cnode_a_ff": parameters["cnode_a"] * 1e15, "cnode_b_ff": parameters["cnode_b"] * 1e15,
        "edge_a_ps": parameters["edge_a"] * 1e12, "edge_b_ps": parameters["edge_b"] * 1e12,
        "kappa_ps_per_ms": parameters["kappa"] * 1e9,
        "qswitch_pc": parameters["qswitch"] * 1e12, "istatic_ma": parameters["istatic"] * 1e3,
        "trim_lsb_ps": lsb * 1e12, "trim_min_step_lsb": steps.min() / lsb, "trim_max_step_lsb": steps.max() / lsb,
        "pout30_transistor_dbm": pout, "pout30_model_dbm": model["pout_dbm"],
        "pout30_error_db": abs(model["pout_dbm"] - pout),
        "pout90_transistor_dbm": pout90, "pout90_model_dbm": model90["pout_dbm"],
        "supply90_transistor_ma": supply90 * 1e3, "supply90_model_ma": model90["supply_ma"],
        "supply30_transistor_ma": supply * 1e3, "supply30_model_ma": model["supply_ma"],
        "search_code": model["search_code"], "null_code": model["null_code"], "null_db": model["null_db"],
    }
    print("model bench: the core (output stages, trim cells, detector) is the extracted netlist; "
          "the limiters and the combiner are schematics")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
