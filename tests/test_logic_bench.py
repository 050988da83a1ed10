import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests/logic/eldrix_cal_tb.sv"
RESET_TEST = ROOT / "tests/logic/eldrix_cal_reset_tb.sv"
RTL = ROOT / "rtl/eldrix_cal.sv"
LINEAR_MODEL = ROOT / "tests/cases/linear_eldrix_model.sv"
FORCE_DONE = ROOT / "tests/cases/force_done_unknown.sv"
POLARITY_FAULT = ROOT / "tests/faults/early_polarity.patch"

# 21 skews times 5 offsets
CASES = 105


def simulate(folder, sources, *options):
    binary = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", *options, "-o", str(binary), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def figure(text, name):
    values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert len(values) == 1, text
    return int(values[0])


def reset_samples(text):
    return int(re.search(r"^reset test: (\d+) samples", text, re.MULTILINE).group(1))


def patched_rtl(folder, patch):
    (folder / "rtl").mkdir()
    shutil.copy(RTL, folder / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=folder, check=True)
    return folder / "rtl/eldrix_cal.sv"


# logic bench, around a model with a known balance

def test_bench_passes_a_right_search(tmp_path):
    text = simulate(tmp_path, [BENCH, RTL, LINEAR_MODEL])
    assert figure(text, "failures") == 0
    assert f"{CASES} cases" in text


@pytest.mark.parametrize("shift", [3, -3])
def test_bench_counts_every_case_against_a_wrong_expected_code(tmp_path, shift):
    text = simulate(tmp_path, [BENCH, RTL, LINEAR_MODEL], f"-Peldrix_cal_tb.ExpectedShift={shift}")
    assert figure(text, "failures") == CASES
    assert len(re.findall(r"^FAIL .*final code", text, re.MULTILINE)) == CASES


@pytest.mark.parametrize("limit, failures", [(10, 0), (9, CASES)])
def test_bench_counts_ten_rising_edges_to_done(tmp_path, limit, failures):
    text = simulate(tmp_path, [BENCH, RTL, LINEAR_MODEL], f"-Peldrix_cal_tb.MaxCycles={limit}")
    assert figure(text, "failures") == failures


def test_bench_catches_the_polarity_fault(tmp_path):
    rtl = patched_rtl(tmp_path, POLARITY_FAULT)
    text = simulate(tmp_path, [BENCH, rtl, LINEAR_MODEL])
    assert figure(text, "failures") == CASES


# reset test

def test_reset_test_counts_an_output_held_unknown(tmp_path):
    text = simulate(tmp_path, [RESET_TEST, RTL, FORCE_DONE])
    assert figure(text, "reset_unknowns") == reset_samples(text)


def test_reset_test_counts_a_reset_that_waits_for_the_clock(tmp_path):
    synchronous = tmp_path / "eldrix_cal.sv"
    synchronous.write_text(RTL.read_text().replace("@(posedge clk or negedge rst_n)", "@(posedge clk)"))
    text = simulate(tmp_path, [RESET_TEST, synchronous])
    assert figure(text, "reset_unknowns") > 0


# the script, in a copy of the project with the linear model

@pytest.fixture
def project(tmp_path):
    for path in ["tools/logic_bench.sh", "rtl/eldrix_cal.sv", "tests/logic/eldrix_cal_tb.sv",
                 "tests/logic/eldrix_cal_reset_tb.sv"]:
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, tmp_path / path)
    (tmp_path / "model").mkdir()
    shutil.copy(LINEAR_MODEL, tmp_path / "model/eldrix_model.sv")
    return tmp_path


def run_script(project):
    return subprocess.run([str(project / "tools/logic_bench.sh")], capture_output=True, text=True)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def assert_failed_without_figures(run):
    assert run.returncode != 0
    assert not re.search(r"^\w+ = ", run.stdout, re.MULTILINE), run.stdout


def test_script_prints_both_figures(project):
    run = run_script(project)
    assert run.returncode == 0, run.stderr
    assert re.findall(r"^\w+ = .*$", run.stdout, re.MULTILINE) == ["failures = 0", "reset_unknowns = 0"]


@pytest.mark.parametrize("bench, line", [
    ("eldrix_cal_tb.sv", '$display("failures = %0d", failures);'),
    ("eldrix_cal_reset_tb.sv", '$display("reset_unknowns = %0d", unknowns);'),
])
def test_script_fails_on_a_missing_figure_line(project, bench, line):
    edit(project / "tests/logic" / bench, line, "")
    assert_failed_without_figures(run_script(project))


def test_script_fails_on_a_garbled_figure(project):
    edit(project / "tests/logic/eldrix_cal_tb.sv", '"failures = %0d"', '"failures = %0d%%"')
    assert_failed_without_figures(run_script(project))


def test_script_fails_on_a_twice_printed_figure(project):
    line = '$display("reset_unknowns = %0d", unknowns);'
    edit(project / "tests/logic/eldrix_cal_reset_tb.sv", line, line + line)
    assert_failed_without_figures(run_script(project))


def test_script_fails_when_a_run_stops_with_an_error(project):
    edit(project / "tests/logic/eldrix_cal_reset_tb.sv", "$finish;", '$fatal(1, "stopped");')
    assert_failed_without_figures(run_script(project))


def test_script_fails_when_the_rtl_does_not_compile(project):
    edit(project / "rtl/eldrix_cal.sv", "endmodule", "")
    assert_failed_without_figures(run_script(project))


def test_script_fails_without_the_model(project):
    (project / "model/eldrix_model.sv").unlink()
    assert_failed_without_figures(run_script(project))
