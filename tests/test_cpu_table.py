# ==============================================================================
# test_cpu_table.py  Tests of the CPU table of the sign-off runs
# ==============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "cpu_table.py")


def write_run(top, config, bench, run, seconds):
    folder = top / config / "spec" / bench / run
    folder.mkdir(parents=True)
    lines = ["ngspice output", *(f"Total elapsed time (seconds) = {s}" for s in seconds), ""]
    (folder / "run.log").write_text("\n".join(lines))


def run_tool(top):
    return subprocess.run([sys.executable, TOOL, str(top)], capture_output=True, text=True)


def row(output, bench):
    line = next(line for line in output.splitlines() if f" {bench} " in line)
    return [cell.strip() for cell in line.strip("|").split("|")]


@pytest.mark.parametrize("order", [(60.0, 300.0), (300.0, 60.0)])
def test_sums_and_longest_in_either_order(tmp_path, order):
    write_run(tmp_path, "macro", "access", "typ", [order[0]])
    write_run(tmp_path, "macro", "access", "slow", [order[1]])
    write_run(tmp_path, "macro", "split", "typ_sample_1", [30.0])
    result = run_tool(tmp_path)
    assert result.returncode == 0, result.stderr
    assert row(result.stdout, "spec/access") == ["macro", "spec/access", "2", "6.0", "5.0"]
    assert "cpu_total_min = 6.5 " in result.stdout
    assert "cpu_longest_run_min = 5.0 " in result.stdout


def test_last_cumulative_figure_counts(tmp_path):
    write_run(tmp_path, "macro", "snm", "fs", [6.0, 120.0])
    result = run_tool(tmp_path)
    assert row(result.stdout, "spec/snm")[3] == "2.0"


def test_run_without_time_fails(tmp_path):
    write_run(tmp_path, "macro", "access", "typ", [60.0])
    broken = tmp_path / "macro" / "spec" / "wake" / "typ"
    broken.mkdir(parents=True)
    (broken / "run.log").write_text("doAnalyses: TRAN: Timestep too small\n")
    result = run_tool(tmp_path)
    assert result.returncode != 0
    assert "no 'Total elapsed time'" in result.stderr


def test_garbled_time_fails(tmp_path):
    folder = tmp_path / "macro" / "spec" / "access" / "typ"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Total elapsed time (seconds) = lots\n")
    assert run_tool(tmp_path).returncode != 0


def test_missing_or_empty_folder_fails(tmp_path):
    assert run_tool(tmp_path / "nothing").returncode != 0
    assert "no run.log" in run_tool(tmp_path).stderr


def test_fault_log_of_signoff_is_no_run(tmp_path):
    write_run(tmp_path, "sram16x16", "split", "typ", [60.0])
    fault = tmp_path / "sram16x16" / "faults" / "planted"
    fault.mkdir(parents=True)
    (fault / "run.log").write_text("signoff 1.6c: sram16x16\nFAIL  spec\n")
    write_run(fault / "run", "sram16x16", "snm", "fs_sample_1", [30.0])
    result = run_tool(tmp_path)
    assert result.returncode == 0, result.stderr
    assert row(result.stdout, "spec/split")[2] == "1"


def test_command_bench_folder_sums_its_ngspice_logs(tmp_path):
    folder = tmp_path / "sram16x16" / "spec" / "model" / "typ"
    folder.mkdir(parents=True)
    (folder / "front.log").write_text("Circuit: * front\nTotal elapsed time (seconds) = 90\n")
    (folder / "macro.log").write_text("Circuit: * macro\nTotal elapsed time (seconds) = 30\n")
    (folder / "model.log").write_text("VCD info: dumpfile\n")
    (folder / "command.log").write_text("model_access_ns = 1.26\n")
    write_run(tmp_path, "sram16x16", "access", "typ", [60.0])
    result = run_tool(tmp_path)
    assert result.returncode == 0, result.stderr
    assert row(result.stdout, "spec/model") == ["sram16x16", "spec/model", "1", "2.0", "2.0"]
    assert "cpu_total_min = 3.0 " in result.stdout


def test_ngspice_log_of_a_command_without_time_fails(tmp_path):
    folder = tmp_path / "sram16x16" / "spec" / "model" / "typ"
    folder.mkdir(parents=True)
    (folder / "detector.log").write_text("Circuit: * detector\nNo. of Data Rows : 601\n")
    result = run_tool(tmp_path)
    assert result.returncode != 0
    assert "no 'Total elapsed time'" in result.stderr
