import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402
from fourier import MeasurementError  # noqa: E402

Z0 = 38.0
LOAD = 50.0
VDD = 1.2


def ideal(folder, **changes):
    """Parameters of two ideal squares into lossless quarter-wave sections, 1 ps a code in B."""
    y = LOAD / Z0 ** 2
    parameters = {
        "freq": 2.45e9, "vdd": VDD, "ron_a": 1e-3, "cnode_a": 0.0, "edge_a": 0.0, "delay_a": 100e-12,
        "ron_b": 1e-3, "cnode_b": 0.0, "edge_b": 0.0,
        "delay_b": [100e-12 + (code - 16) * 1e-12 for code in range(32)],
        "y11": complex(y, 0), "y12": complex(y, 0), "y21": complex(y, 0), "y22": complex(y, 0),
        "ta": complex(0, -LOAD / Z0), "tb": complex(0, -LOAD / Z0), "qswitch": 0.0, "istatic": 1e-3, "kappa": 0.0,
    }
    parameters.update(changes)
    path = folder / "ideal.params"
    model_bench.write_parameters(parameters, path, "ideal")
    return path


def test_output_follows_sin_squared(tmp_path):
    params = ideal(tmp_path)
    peak = model_bench.run_model(tmp_path, params, 90, 16)
    backoff = model_bench.run_model(tmp_path, params, 30, 16)
    envelope = 2 * LOAD / Z0 * 2 * VDD / math.pi
    assert peak["pout_dbm"] == pytest.approx(10 * math.log10(envelope ** 2 / 100 / 1e-3), abs=0.01)
    assert peak["pout_dbm"] - backoff["pout_dbm"] == pytest.approx(6.021, abs=0.01)
    # all of the output comes from vdd, with the 1 mA of the small blocks on top
    assert peak["supply_ma"] == pytest.approx(envelope ** 2 / 100 / VDD * 1e3 + 1.0, rel=1e-3)


def test_search_follows_the_skew(tmp_path):
    params = ideal(tmp_path)
    later = model_bench.run_model(tmp_path, params, 90, 16, skew=8)
    assert later["balance_code"] == pytest.approx(8.0, abs=0.01)
    assert later["search_code"] == 7
    assert later["null_code"] == pytest.approx(8.0, abs=0.02)
    earlier = model_bench.run_model(tmp_path, params, 90, 16, skew=-4.5)
    assert earlier["balance_code"] == pytest.approx(20.5, abs=0.01)
    assert earlier["search_code"] == 20
    offset = model_bench.run_model(tmp_path, params, 90, 16, offset=1)
    assert offset["balance_code"] == pytest.approx(15.0, abs=0.01)


def test_edges_and_resistance_lower_the_output(tmp_path):
    (tmp_path / "soft").mkdir()
    soft = ideal(tmp_path / "soft", edge_a=60e-12, edge_b=60e-12, ron_a=3.0, ron_b=3.0)
    stiff = ideal(tmp_path)
    # in phase each node sees 2 LOAD / Z0^2 behind 3 ohm, and the edges keep sinc(pi f t) of the square
    x = math.pi * 2.45e9 * 60e-12
    expected = 20 * math.log10(math.sin(x) / x / (1 + 2 * LOAD / Z0 ** 2 * 3.0))
    lost = model_bench.run_model(tmp_path, soft, 90, 16)["pout_dbm"] - model_bench.run_model(tmp_path, stiff, 90, 16)["pout_dbm"]
    assert lost == pytest.approx(expected, abs=0.01)


def test_missing_parameter_fails(tmp_path):
    params = ideal(tmp_path)
    params.write_text("\n".join(line for line in params.read_text().splitlines() if not line.startswith("istatic")))
    with pytest.raises(MeasurementError):
        model_bench.run_model(tmp_path, params, 30, 16)


def test_short_delay_list_fails(tmp_path):
    params = ideal(tmp_path)
    params.write_text(params.read_text().replace("delay_b ", "delay_b 1e-10\nqx ", 1))
    with pytest.raises(MeasurementError):
        model_bench.run_model(tmp_path, params, 30, 16)


def test_load_susceptance_delays_each_square(tmp_path):
    # +-30 mS of compensation at theta = 90 and 0.1 ps a mS delay A by 3 ps and advance B by 3 ps
    y = LOAD / Z0 ** 2
    params = ideal(tmp_path, y11=complex(y, 0.030), y22=complex(y, -0.030), kappa=1e-10)
    found = model_bench.run_model(tmp_path, params, 90, 16)
    assert found["balance_code"] == pytest.approx(22.0, abs=0.05)
