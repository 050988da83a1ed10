import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import power_blocks  # noqa: E402
from fourier import MeasurementError  # noqa: E402

FREQ = 2.45e9
PERIOD = 1 / FREQ
OMEGA = 2 * math.pi * FREQ
SUPPLY = 1.2
STEP = 12 * PERIOD
END = 24 * PERIOD

# supply currents in mA, drawn from each supply (so negative in ngspice's sign)
CURRENTS = {"i(vdrive_a)": 8.0, "i(vdrive_b)": 7.0, "i(vswitch_a)": 15.0, "i(vswitch_b)": 14.0,
            "i(vtrim)": 2.0, "i(vdetector)": 1.0, "i(vlimiter)": 0.5}


def run(phase_30=-120.0, sense_phase=30.0, rf_30=0.5, currents=CURRENTS):
    """theta = 90 until STEP, then theta = 30: B's node at phase_30 against A's, rf at rf_30 V."""
    time = np.linspace(0, END, round(END / 0.5e-12) + 1)
    after = time >= STEP
    shift = np.where(after, math.radians(phase_30), 0.0)
    rf_peak = np.where(after, rf_30, 1.0)
    waves = {
        "time": time,
        "v(out_a)": 0.6 + 0.7 * np.cos(OMEGA * time),
        "v(out_b)": 0.6 + 0.7 * np.cos(OMEGA * time + shift),
        "v(rf)": rf_peak * np.cos(OMEGA * time),
        "i(vsense_a)": 0.02 * np.cos(OMEGA * time + math.radians(sense_phase)),
        "i(vsense_b)": 0.02 * np.cos(OMEGA * time + shift + math.radians(sense_phase)),
    }
    for column, milliamps in currents.items():
        # a ripple at the carrier's harmonics, which whole cycles average out
        waves[column] = -milliamps * 1e-3 * (1 + 0.5 * np.sin(2 * OMEGA * time))
    schedule = {"freq": FREQ, "vdd": SUPPLY, "code": 12, "lag30": 120, "theta90_end": STEP, "theta30_end": END}
    return waves, schedule


def write_run(folder, waves, schedule):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows)
    (folder / "waves.dat").write_text(text + "\n")
    (folder / "windows.txt").write_text("".join(f"{name} {value:.10g}\n" for name, value in schedule.items()))


# known answers

def test_block_power_is_supply_times_mean_current():
    found = power_blocks.figures(*run())
    assert found["drive_a90_mw"] == pytest.approx(9.6, rel=1e-3)
    assert found["switch_b30_mw"] == pytest.approx(16.8, rel=1e-3)
    assert found["limiter30_mw"] == pytest.approx(0.6, rel=1e-3)
    assert found["pdc90_mw"] == pytest.approx(1.2 * 47.5, rel=1e-3)


def test_output_and_efficiency():
    found = power_blocks.figures(*run())
    assert found["pout90_mw"] == pytest.approx(10.0, rel=2e-3)
    assert found["pout90_dbm"] == pytest.approx(10.0, abs=0.01)
    assert found["pout30_mw"] == pytest.approx(2.5, rel=2e-3)
    assert found["eff30_pct"] == pytest.approx(100 * 2.5 / 57.0, rel=2e-3)


def test_power_into_the_combiner_counts_the_current_phase():
    # each port: 0.7 V by 20 mA, 30 degrees apart, so 7 mW cos 30; the DC on the node adds nothing
    found = power_blocks.figures(*run())
    assert found["combiner_in90_mw"] == pytest.approx(2 * 7 * math.cos(math.radians(30)), rel=2e-3)
    assert found["combiner_in30_mw"] == pytest.approx(found["combiner_in90_mw"], rel=2e-3)


def test_node_phase_of_b_against_a():
    found = power_blocks.figures(*run())
    assert found["phase_b90_deg"] == pytest.approx(0.0, abs=0.2)
    assert found["phase_b30_deg"] == pytest.approx(-120.0, abs=0.2)


def test_b_leading_reads_positive():
    assert power_blocks.figures(*run(phase_30=133.0))["phase_b30_deg"] == pytest.approx(133.0, abs=0.2)


# refusals

def test_supply_that_takes_power_fails():
    currents = dict(CURRENTS, **{"i(vtrim)": -2.0})
    with pytest.raises(MeasurementError, match="trim supply delivers no power"):
        power_blocks.figures(*run(currents=currents))


def test_combiner_that_returns_power_fails():
    with pytest.raises(MeasurementError, match="no power enters the combiner"):
        power_blocks.figures(*run(sense_phase=150.0))


def test_missing_supply_column_fails():
    waves, schedule = run()
    del waves["i(vdetector)"]
    with pytest.raises(MeasurementError, match="no column i\\(vdetector\\)"):
        power_blocks.figures(waves, schedule)


def test_missing_window_fails():
    waves, schedule = run()
    del schedule["theta30_end"]
    with pytest.raises(MeasurementError, match="theta30_end"):
        power_blocks.figures(waves, schedule)


def test_unsettled_window_fails():
    waves, schedule = run()
    time = waves["time"]
    waves["v(rf)"] = waves["v(rf)"] * np.where(time >= STEP, 1 + (time - STEP) / (END - STEP) * 0.1, 1.0)
    with pytest.raises(MeasurementError, match="not settled"):
        power_blocks.figures(waves, schedule)


def test_truncated_run_fails():
    waves, schedule = run()
    keep = waves["time"] < END - 3 * PERIOD
    with pytest.raises(MeasurementError, match="outside"):
        power_blocks.figures({name: values[keep] for name, values in waves.items()}, schedule)


# files

def test_main_prints_figures(tmp_path, capsys):
    write_run(tmp_path, *run())
    assert power_blocks.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["eff90_pct"]) == pytest.approx(100 * 10 / 57.0, rel=2e-3)


def test_garbled_waveform_file_fails(tmp_path, capsys):
    write_run(tmp_path, *run())
    lines = (tmp_path / "waves.dat").read_text().splitlines()
    lines[500] = lines[500][:20] + " nan"
    (tmp_path / "waves.dat").write_text("\n".join(lines))
    assert power_blocks.main([str(tmp_path)]) == 1
    assert "waves.dat:501" in capsys.readouterr().err


def test_missing_schedule_fails(tmp_path, capsys):
    write_run(tmp_path, *run())
    (tmp_path / "windows.txt").unlink()
    assert power_blocks.main([str(tmp_path)]) == 1
    assert "no such schedule file" in capsys.readouterr().err


def test_table_puts_runs_side_by_side(tmp_path, capsys):
    for name, rf_30 in (("typical_code_12.0", 0.5), ("slow_hot_code_18.0", 0.4)):
        (tmp_path / name).mkdir()
        write_run(tmp_path / name, *run(rf_30=rf_30))
    assert power_blocks.main(["--table", str(tmp_path / "typical_code_12.0"), str(tmp_path / "slow_hot_code_18.0")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["typical_code_12.0", "slow_hot_code_18.0"]
    row = next(line for line in lines if line.startswith("pout30_mw"))
    assert [float(word) for word in row.split()[1:]] == pytest.approx([2.5, 1.6], rel=2e-3)


def test_table_with_a_missing_run_fails(tmp_path, capsys):
    (tmp_path / "typical").mkdir()
    write_run(tmp_path / "typical", *run())
    assert power_blocks.main(["--table", str(tmp_path / "typical"), str(tmp_path / "slow_hot")]) == 1
    assert "no such" in capsys.readouterr().err
