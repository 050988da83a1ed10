import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402
from fourier import MeasurementError, fundamental  # noqa: E402

FREQ = 2.45e9
OMEGA = 2 * math.pi * FREQ


def trapezoid(time, edge, delay=0.0):
    phase = (time - delay) * FREQ % 1.0
    ramp = edge * FREQ
    return np.clip(np.minimum(phase / ramp, (0.5 + ramp - phase) / ramp), 0, 1)


def test_carrier_phasor_matches_a_sampled_trapezoid():
    time = np.arange(0, 12 / FREQ, 0.2e-12)
    measured = fundamental(time, trapezoid(time, 37.5e-12), FREQ, time[-1])
    expected = model_bench.carrier_phasor()
    assert cmath.phase(measured / expected) == pytest.approx(0, abs=2e-3)


def test_edge_for_inverts_sinc():
    ratio = math.sin(math.pi * FREQ * 40e-12) / (math.pi * FREQ * 40e-12)
    assert model_bench.edge_for(ratio) == pytest.approx(40e-12, rel=1e-6)


def branch(ron, cnode, edge, delay, z_load, vdd=1.2):
    """A branch's square and its node and load current into z_load, by the model's own equations."""
    x = math.pi * FREQ * edge
    square = 2 * vdd / math.pi * math.sin(x) / x * cmath.exp(-1j * OMEGA * delay) * model_bench.carrier_phasor()
    node = square / (1 + 1j * OMEGA * ron * cnode + ron / z_load)
    return square, node, node / z_load


@pytest.mark.parametrize("ron, cnode", [(3.0, 0.8e-12), (6.0, 0.4e-12)])
def test_branch_parameters_recover_a_known_source(ron, cnode):
    square, node1, current1 = branch(ron, cnode, 40e-12, 120e-12, 45 + 35j)
    _, node2, current2 = branch(ron, cnode, 40e-12, 125e-12, 14 - 6j)
    found = model_bench.branch_parameters(node1, current1, node2, current2, cnode, 1.2, model_bench.carrier_phasor())
    assert found["ron"] == pytest.approx(ron, rel=1e-6)
    assert found["edge"] == pytest.approx(40e-12, rel=1e-5)
    assert found["delays"][0] == pytest.approx(120e-12, rel=1e-6)
    assert found["delays"][1] == pytest.approx(125e-12, rel=1e-6)
    assert abs(found["square"] - square) < 1e-6


def test_branch_parameters_refuse_a_square_above_the_ideal():
    _, node1, current1 = branch(3.0, 0.8e-12, 40e-12, 0, 45 + 35j)
    _, node2, current2 = branch(3.0, 0.8e-12, 40e-12, 0, 14)
    with pytest.raises(MeasurementError):
        model_bench.branch_parameters(2 * node1, 2 * current1, 2 * node2, 2 * current2, 0.8e-12, 1.2,
                                      model_bench.carrier_phasor())


def test_switch_resistance_needs_two_different_loads():
    _, node, current = branch(3.0, 0.8e-12, 40e-12, 0, 14)
    with pytest.raises(MeasurementError):
        model_bench.switch_resistance(node, current, node, current, 0.8e-12)


def test_node_currents_use_the_two_port_in_order():
    two_port = {"y11": 1.0, "y12": 2.0, "y21": 3.0, "y22": 5.0}
    currents = model_bench.node_currents({"a": 1.0, "b": 10.0}, two_port)
    assert currents == {"a": 21.0, "b": 53.0}


def test_lag_is_positive_for_a_later_wave():
    a = 1.0 + 0j
    b = cmath.exp(-1j * OMEGA * 5e-12)
    assert model_bench.lag(a, b) == pytest.approx(5e-12)
    assert model_bench.lag(b, a) == pytest.approx(-5e-12)


def test_code_sources_step_each_bit():
    segments = model_bench.code_schedule()
    text = model_bench.code_sources(segments, 1.2)
    assert text.count("pwl(") == 5
    # bit 4 is high for code 16 at the start, low from code 0 until code 16 begins
    bit4 = next(line for line in text.splitlines() if line.startswith("vt4"))
    values = [float(word) for word in bit4.split("pwl(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    start16 = next(start for code, start, _ in segments[1:] if code == 16)
    assert levels[0] == 1.2
    assert np.interp(start16 - 1e-12, times, levels) == 0
    assert np.interp(start16 + 30e-12, times, levels) == 1.2


def test_code_delays_follow_a_known_step():
    segments = model_bench.code_schedule()
    time = np.arange(0, segments[-1][2] + 1e-12, 1e-12)
    delay = np.zeros_like(time)
    for code, start, end in segments[1:]:
        delay[(time >= start) & (time < end)] = code * 0.9e-12
    waves = {"time": time, "v(out_a)": trapezoid(time, 20e-12), "v(out_b)": trapezoid(time, 20e-12, delay)}
    found = model_bench.code_delays(waves, segments)
    assert found[0] == pytest.approx(0, abs=0.02e-12)
    assert found[31] == pytest.approx(31 * 0.9e-12, abs=0.05e-12)
    assert np.all(np.diff(found) > 0.8e-12)


def test_two_port_file_must_be_whole(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("y11 1e-3 2e-3\ny12 0 1\ny21 0 1\ny22 1 0\nta 0 -1\ntb 0 -1\n")
    assert model_bench.read_two_port(good)["y11"] == complex(1e-3, 2e-3)
    missing = tmp_path / "missing.txt"
    missing.write_text("y11 1e-3 2e-3\n")
    with pytest.raises(MeasurementError):
        model_bench.read_two_port(missing)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("y11 1e-3\n")
    with pytest.raises(MeasurementError):
        model_bench.read_two_port(garbled)
    with pytest.raises(MeasurementError):
        model_bench.read_two_port(tmp_path / "absent.txt")


def test_held_file_must_be_whole(tmp_path):
    good = tmp_path / "held.txt"
    good.write_text("cnode_a 8.06e-13\ncnode_b 8.01e-13\nron_small_a 2.42\n")
    assert model_bench.read_held(good)["cnode_b"] == 8.01e-13
    missing = tmp_path / "missing.txt"
    missing.write_text("cnode_a 8.06e-13\n")
    with pytest.raises(MeasurementError):
        model_bench.read_held(missing)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("cnode_a 8.06e-13 fF\ncnode_b 8.01e-13\n")
    with pytest.raises(MeasurementError):
        model_bench.read_held(garbled)
