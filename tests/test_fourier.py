import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import fourier  # noqa: E402
from fourier import MeasurementError  # noqa: E402

FREQ = 2.45e9
PERIOD = 1 / FREQ


def sampled(wave, cycles=14, step=1e-12):
    time = np.arange(0, cycles * PERIOD, step)
    return time, wave(time)


def cosine(amplitude, degrees):
    return lambda time: amplitude * np.cos(2 * math.pi * FREQ * time + math.radians(degrees))


def write_waves(folder, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n"
    (folder / "waves.dat").write_text(text)


# known sines

def test_amplitude_and_phase_of_a_known_cosine():
    time, wave = sampled(cosine(2.0, 30.0))
    phasor = fourier.fundamental(time, wave, FREQ, time[-1])
    assert abs(phasor) == pytest.approx(2.0, rel=2e-3)
    assert math.degrees(np.angle(phasor)) == pytest.approx(30.0, abs=0.2)


def test_sine_lags_cosine_by_90_degrees():
    time, wave = sampled(lambda t: np.sin(2 * math.pi * FREQ * t))
    assert math.degrees(np.angle(fourier.fundamental(time, wave, FREQ, time[-1]))) == pytest.approx(-90.0, abs=0.2)


def test_later_wave_has_more_negative_phase():
    time, early = sampled(cosine(1.0, 0.0))
    late = cosine(1.0, 0.0)(time - 10e-12)
    shift = np.angle(fourier.fundamental(time, late, FREQ, time[-1]) / fourier.fundamental(time, early, FREQ, time[-1]))
    assert math.degrees(shift) == pytest.approx(-360 * FREQ * 10e-12, abs=0.1)


def test_square_wave_fundamental_is_four_over_pi():
    time, wave = sampled(lambda t: np.where(np.sin(2 * math.pi * FREQ * t) >= 0, 1.0, -1.0), step=0.2e-12)
    assert abs(fourier.fundamental(time, wave, FREQ, time[-1])) == pytest.approx(4 / math.pi, rel=3e-3)


def test_offset_and_harmonics_are_rejected():
    time, wave = sampled(lambda t: 0.6 + cosine(0.5, 0.0)(t) + cosine(0.3, 40.0)(2 * t))
    assert abs(fourier.fundamental(time, wave, FREQ, time[-1])) == pytest.approx(0.5, rel=2e-3)


def test_uneven_time_steps():
    time = np.sort(np.concatenate((np.arange(0, 12 * PERIOD, 3e-12), np.random.default_rng(5).uniform(0, 12 * PERIOD, 2000))))
    phasor = fourier.fundamental(time, cosine(1.5, -45.0)(time), FREQ, time[-1])
    assert abs(phasor) == pytest.approx(1.5, rel=2e-3)
    assert math.degrees(np.angle(phasor)) == pytest.approx(-45.0, abs=0.3)


def test_power_of_one_volt_into_50_ohm_is_10_dbm():
    assert fourier.power_dbm(1.0) == pytest.approx(10.0, abs=1e-9)


# windows

def test_window_before_the_waveform_starts_fails():
    time, wave = sampled(cosine(1.0, 0.0), cycles=8)
    with pytest.raises(MeasurementError, match="outside"):
        fourier.fundamental(time, wave, FREQ, time[-1])


def test_window_past_the_end_fails():
    time, wave = sampled(cosine(1.0, 0.0))
    with pytest.raises(MeasurementError, match="outside"):
        fourier.fundamental(time, wave, FREQ, time[-1] + 2 * PERIOD)


def test_fewer_than_ten_cycles_fails():
    time, wave = sampled(cosine(1.0, 0.0))
    with pytest.raises(MeasurementError, match="10 cycles"):
        fourier.fundamental(time, wave, FREQ, time[-1], cycles=5)


def test_coarse_sampling_fails():
    time, wave = sampled(cosine(1.0, 0.0), step=PERIOD / 3)
    with pytest.raises(MeasurementError, match="too few"):
        fourier.fundamental(time, wave, FREQ, time[-1])


# files

def write_schedule(folder, lines):
    (folder / "windows.txt").write_text("".join(f"{name} {value}\n" for name, value in lines.items()))


def test_fixed_power_figures_from_files(tmp_path):
    time, rf = sampled(cosine(math.sqrt(0.1 * 2 * 50), 10.0))
    write_waves(tmp_path, {"time": time, "v(rf)": rf, "i(vdd)": np.full_like(time, -0.2)})
    write_schedule(tmp_path, {"freq": FREQ, "vdd": 1.2, "measure_end": time[-1]})
    figures = fourier.fixed_power_figures(fourier.read_waves(tmp_path / "waves.dat"), fourier.read_schedule(tmp_path / "windows.txt"))
    assert figures["pout_dbm"] == pytest.approx(20.0, abs=0.02)
    assert figures["pdc_mw"] == pytest.approx(240.0, rel=1e-6)
    assert figures["eff_pct"] == pytest.approx(100 * 100 / 240, rel=5e-3)


# windows placed from done

DONE = 5e-9
STEP = 1e-9
SETTLED = 2e-9
WINDOW = 10 * PERIOD


def calibrated_run(done=DONE, amplitudes=(2.0, 1.0, 0.02), currents=(-0.1, -0.05, -0.04), stop=None):
    """A run whose done rises at done, with the output and supply current of each angle held from
    the moment the source reaches it, on the schedule that schedule() gives."""
    schedule = power_schedule(len(amplitudes))
    last = f"theta{('90', '30', '0')[len(amplitudes) - 1]}_end"
    stop = stop if stop is not None else done + schedule[last] + 0.2e-9
    time = np.arange(0, stop, 1e-12)
    since = time - done
    steps = [schedule[f"theta{theta}_end"] + STEP / 2 for theta in ("90", "30")][:len(amplitudes) - 1]
    segment = np.searchsorted(np.array(steps), since)
    amplitude = np.array(amplitudes)[segment]
    current = np.array(currents)[segment]
    return {"time": time, "v(rf)": amplitude * np.cos(2 * math.pi * FREQ * time + 0.3), "i(vdd)": current,
            "v(done)": np.clip((time - done) / 50e-12 + 0.5, 0, 1) * 1.2}, schedule


def power_schedule(windows=3):
    schedule = {"freq": FREQ, "vdd": 1.2, "theta90_from": 0.0, "theta90_end": SETTLED + WINDOW}
    schedule["theta30_from"] = schedule["theta90_end"] + STEP
    schedule["theta30_end"] = schedule["theta30_from"] + SETTLED + WINDOW
    schedule["theta0_from"] = schedule["theta30_end"] + STEP
    schedule["theta0_end"] = schedule["theta0_from"] + SETTLED + WINDOW
    if windows < 3:
        del schedule["theta0_from"], schedule["theta0_end"]
    return schedule


def test_done_rise_is_interpolated_at_half_the_supply():
    waves, _ = calibrated_run(done=5.123e-9)
    assert fourier.done_rise(waves, 1.2) == pytest.approx(5.123e-9, abs=1e-13)


def test_second_rise_of_done():
    waves, _ = calibrated_run()
    waves["v(done)"] = np.where((waves["time"] > 8e-9) & (waves["time"] < 9e-9), 0.0, waves["v(done)"])
    assert fourier.done_rise(waves, 1.2, rise=2) == pytest.approx(9e-9, abs=2e-12)
    with pytest.raises(MeasurementError, match="rose 2 times, not 3"):
        fourier.done_rise(waves, 1.2, rise=3)


def test_power_figures_at_both_angles():
    waves, schedule = calibrated_run(amplitudes=(math.sqrt(0.1 * 2 * 50), math.sqrt(0.01 * 2 * 50)),
                                     currents=(-0.2, -0.05))
    figures = fourier.power_figures(waves, schedule)
    assert figures["pout90_dbm"] == pytest.approx(20.0, abs=0.02)
    assert figures["pout30_dbm"] == pytest.approx(10.0, abs=0.02)
    assert figures["pdc90_mw"] == pytest.approx(240.0, rel=1e-6)
    assert figures["pdc30_mw"] == pytest.approx(60.0, rel=1e-6)
    assert figures["eff90_pct"] == pytest.approx(100 * 100 / 240, rel=5e-3)
    assert figures["eff30_pct"] == pytest.approx(100 * 10 / 60, rel=5e-3)
    assert figures["done_ns"] == pytest.approx(DONE * 1e9, abs=1e-3)
    assert figures["theta90_start_ns"] == pytest.approx((DONE + SETTLED) * 1e9, abs=1e-3)


def test_windows_follow_a_later_done():
    waves, schedule = calibrated_run(done=DONE + 1.5e-9, amplitudes=(2.0, 1.0), currents=(-0.1, -0.05))
    figures = fourier.power_figures(waves, schedule)
    assert figures["pout30_dbm"] == pytest.approx(fourier.power_dbm(1.0), abs=0.02)
    assert figures["theta30_start_ns"] == pytest.approx((DONE + 1.5e-9 + schedule["theta30_from"] + SETTLED) * 1e9, abs=1e-3)


def test_system_figures_keep_their_order():
    waves, schedule = calibrated_run()
    figures = fourier.BENCHES["system"](waves, schedule)
    assert figures["backoff_db"] == pytest.approx(20 * math.log10(2.0), abs=0.02)
    assert figures["null_db"] == pytest.approx(20 * math.log10(100.0), abs=0.05)

    waves, schedule = calibrated_run(amplitudes=(0.02, 1.0, 2.0))
    assert fourier.BENCHES["system"](waves, schedule)["null_db"] == pytest.approx(-40.0, abs=0.05)


def test_done_too_late_for_its_window_fails():
    """One more clock of wait before done: the run ends before the theta = 30 window would close."""
    waves, schedule = calibrated_run(done=DONE + 1 / 153e6, amplitudes=(2.0, 1.0), currents=(-0.1, -0.05),
                                     stop=DONE + power_schedule(2)["theta30_end"] + 0.2e-9)
    with pytest.raises(MeasurementError, match="too late for the theta30 window"):
        fourier.power_figures(waves, schedule)


def test_run_without_done_fails():
    waves, schedule = calibrated_run(amplitudes=(2.0, 1.0), currents=(-0.1, -0.05))
    waves["v(done)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasurementError, match="done never rose"):
        fourier.power_figures(waves, schedule)


def test_done_that_stops_short_of_half_the_supply_never_rose():
    waves, schedule = calibrated_run(amplitudes=(2.0, 1.0), currents=(-0.1, -0.05))
    waves["v(done)"] = waves["v(done)"] * 0.45
    with pytest.raises(MeasurementError, match="done never rose"):
        fourier.power_figures(waves, schedule)


def test_window_too_soon_after_done_fails():
    waves, schedule = calibrated_run(amplitudes=(2.0, 1.0), currents=(-0.1, -0.05))
    schedule["theta90_end"] = WINDOW + 0.5e-9
    with pytest.raises(MeasurementError, match="theta90 window starts 0.500 ns after done"):
        fourier.power_figures(waves, schedule)


def test_window_too_soon_after_a_step_fails():
    waves, schedule = calibrated_run()
    schedule["theta0_from"] = schedule["theta0_end"] - WINDOW - 1e-9
    with pytest.raises(MeasurementError, match="theta0 window starts 1.000 ns after the source reached theta0"):
        fourier.BENCHES["system"](waves, schedule)


def test_recal_windows_follow_the_first_and_second_done():
    time = np.arange(0, 40e-9, 1e-12)
    first, pulse, second = 3e-9, 13e-9, 25e-9
    done = np.where(((time > first) & (time < pulse)) | (time > second), 1.2, 0.0)
    amplitude = np.where(time < pulse, 0.5, 2.0)
    waves = {"time": time, "v(rf)": amplitude * np.cos(2 * math.pi * FREQ * time), "v(done)": done}
    schedule = {"freq": FREQ, "vdd": 1.2, "theta30_done": 1, "theta30_from": 1e-9, "theta30_end": pulse - first,
                "theta90_done": 2, "theta90_from": 0.0, "theta90_end": SETTLED + WINDOW}
    figures = fourier.BENCHES["recal"](waves, schedule)
    assert figures["p30_dbm"] == pytest.approx(fourier.power_dbm(0.5), abs=0.02)
    assert figures["p90_dbm"] == pytest.approx(fourier.power_dbm(2.0), abs=0.02)
    assert figures["theta90_start_ns"] == pytest.approx((second + SETTLED) * 1e9, abs=2e-3)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such"):
        fourier.read_waves(tmp_path / "waves.dat")


def test_garbled_line_fails(tmp_path):
    (tmp_path / "waves.dat").write_text("time v(rf)\n0 1\n1e-12 x7\n2e-12 1\n")
    with pytest.raises(MeasurementError, match=":3:"):
        fourier.read_waves(tmp_path / "waves.dat")


def test_short_row_fails(tmp_path):
    (tmp_path / "waves.dat").write_text("time v(rf) i(vdd)\n0 1 2\n1e-12 1\n")
    with pytest.raises(MeasurementError, match="expected 3"):
        fourier.read_waves(tmp_path / "waves.dat")


def test_missing_column_fails():
    waves, schedule = calibrated_run(amplitudes=(2.0, 1.0), currents=(-0.1, -0.05))
    del waves["i(vdd)"]
    with pytest.raises(MeasurementError, match="no column i\\(vdd\\)"):
        fourier.power_figures(waves, schedule)


def test_missing_done_column_fails():
    waves, schedule = calibrated_run()
    del waves["v(done)"]
    with pytest.raises(MeasurementError, match="no column v\\(done\\)"):
        fourier.BENCHES["system"](waves, schedule)


def test_garbled_schedule_fails(tmp_path):
    (tmp_path / "windows.txt").write_text("freq 2.45e9\nmeasure_end\n")
    with pytest.raises(MeasurementError, match=":2:"):
        fourier.read_schedule(tmp_path / "windows.txt")


def test_missing_schedule_line_fails():
    waves, schedule = calibrated_run()
    del schedule["theta30_from"]
    with pytest.raises(MeasurementError, match="theta30_from"):
        fourier.BENCHES["system"](waves, schedule)


def test_command_fails_on_an_empty_folder(tmp_path, capsys):
    assert fourier.main(["power", str(tmp_path)]) == 1
    assert "no such" in capsys.readouterr().err


def test_command_prints_figures(tmp_path, capsys):
    waves, schedule = calibrated_run(amplitudes=(1.0, 0.5), currents=(-0.01, -0.005))
    write_waves(tmp_path, {name: values[::2] for name, values in waves.items()})
    write_schedule(tmp_path, schedule)
    assert fourier.main(["power", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["pout90_dbm"]) == pytest.approx(10.0, abs=0.01)
    assert float(printed["pdc90_mw"]) == pytest.approx(12.0, rel=1e-6)
    assert float(printed["eff90_pct"]) == pytest.approx(100 / 12 * 10, abs=0.3)
    assert float(printed["pout30_dbm"]) == pytest.approx(10.0 - 20 * math.log10(2), abs=0.01)


def test_command_refuses_a_run_without_done(tmp_path, capsys):
    waves, schedule = calibrated_run(amplitudes=(1.0, 0.5), currents=(-0.01, -0.005))
    waves["v(done)"] = np.zeros_like(waves["time"])
    write_waves(tmp_path, {name: values[::2] for name, values in waves.items()})
    write_schedule(tmp_path, schedule)
    assert fourier.main(["power", str(tmp_path)]) == 1
    assert "done never rose" in capsys.readouterr().err


# null and alignment codes

def null_runs(null_code, align_code, codes=(4, 16, 28), floor=0.0):
    """Runs whose output at theta = 0 is 10 mV a code from null_code, plus a floor in quadrature,
    and whose out_b lags out_a by 1 ps a code before align_code."""
    time = np.arange(0, 40 * PERIOD, 1e-12)
    split = 20 * PERIOD
    runs = []
    for code in codes:
        late = (code - align_code) * 1e-12
        rf_zero = cosine(0.01 * (code - null_code), 25.0)(time) + cosine(floor, 115.0)(time)
        rf = np.where(time < split, cosine(1.0, 0.0)(time), rf_zero)
        runs.append((code, {"time": time, "v(rf)": rf, "v(out_a)": cosine(0.7, 10.0)(time),
                            "v(out_b)": cosine(0.7, 10.0)(time + late)}))
    return runs, {"freq": FREQ, "theta90_end": split - PERIOD, "theta0_end": time[-1]}


def test_null_and_alignment_codes_of_a_known_stage():
    runs, schedule = null_runs(17.3, 9.6)
    figures = fourier.null_figures(runs, schedule)
    assert figures["null_code"] == pytest.approx(17.3, abs=0.02)
    assert figures["align_code"] == pytest.approx(9.6, abs=0.02)
    assert figures["step_codes"] == pytest.approx(7.7, abs=0.03)


def test_null_code_does_not_depend_on_the_order_of_runs():
    runs, schedule = null_runs(12.0, 20.5)
    figures = fourier.null_figures(runs[::-1], schedule)
    assert figures["null_code"] == pytest.approx(12.0, abs=0.02)
    assert figures["align_code"] == pytest.approx(20.5, abs=0.02)
    assert figures["step_codes"] == pytest.approx(-8.5, abs=0.03)


def test_null_floor_from_a_quadrature_residue():
    runs, schedule = null_runs(15.0, 15.0, floor=0.001)
    assert fourier.null_figures(runs, schedule)["null_floor_db"] == pytest.approx(60.0, abs=0.1)


def test_null_outside_the_search_fails():
    runs, schedule = null_runs(80.0, 15.0)
    with pytest.raises(MeasurementError, match="no minimum"):
        fourier.null_figures(runs, schedule)


def test_null_runs_with_a_repeated_code_fail():
    runs, schedule = null_runs(15.0, 15.0, codes=(4, 16, 16))
    with pytest.raises(MeasurementError, match="three different codes"):
        fourier.null_figures(runs, schedule)


def test_null_command_fails_on_a_missing_run(tmp_path, capsys):
    runs, schedule = null_runs(15.0, 15.0)
    for index, (code, waves) in enumerate(runs[:2]):
        names = list(waves)
        rows = np.column_stack([waves[name] for name in names])[::4]
        (tmp_path / f"waves{index}.dat").write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.10e}" for v in row) for row in rows))
    lines = [f"freq {FREQ}", f"theta90_end {schedule['theta90_end']}", f"theta0_end {schedule['theta0_end']}"]
    lines += [f"code{index} {code}" for index, (code, waves) in enumerate(runs)]
    (tmp_path / "windows.txt").write_text("\n".join(lines) + "\n")
    assert fourier.main(["null", str(tmp_path)]) == 1
    assert "waves2.dat: no such" in capsys.readouterr().err
