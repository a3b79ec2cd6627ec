"""Tests of the bench CPU table"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import cpu_table  # noqa: E402

REPORT = """Total iterations = {iterations}
Transient timepoints = {points}
Total analysis time (seconds) = {analysis}
Transient load time = {load}
"""


def write_run(folder, iterations, points, analysis, load):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("ngspice chatter\n" + REPORT.format(iterations=iterations, points=points,
                                                                       analysis=analysis, load=load))


def write_command(folder, cpu_s):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(f"running deck\nmargin_mv = 300.0\ncpu_s = {cpu_s}\n")


def test_known_report():
    print("checking one rusage report")
    totals = cpu_table.parse_rusage(REPORT.format(iterations=6094, points=1341, analysis=89.5, load=63.4))
    assert totals == {"iterations": 6094, "points": 1341, "load_s": 63.4, "analysis_s": 89.5}


def test_reports_of_one_session_add_up():
    print("checking that two analyses in one log are summed")
    text = REPORT.format(iterations=100, points=10, analysis=2.0, load=1.0) * 2
    assert cpu_table.parse_rusage(text)["analysis_s"] == pytest.approx(4.0)


def test_median_of_samples_and_total(tmp_path):
    print("checking the median and the total over three samples, in both orders")
    write_command(tmp_path / "column_read" / "tt_sample_2", 30.0)
    write_command(tmp_path / "column_read" / "tt_sample_10", 10.0)
    write_command(tmp_path / "column_read" / "tt_sample_1", 20.0)
    write_run(tmp_path / "checkerboard" / "ss_cold", 6000, 1300, 600.0, 450.0)
    runs, unmeasured = cpu_table.collect(tmp_path)
    assert len(runs[("column_read", "tt")]) == 3 and not unmeasured
    table = cpu_table.rst_table(runs, unmeasured, "test")
    assert "     - 20 s\n     - 1.0 min" in table
    assert "     - 6000\n" in table and "     - 600 s\n     - 10.0 min" in table
    assert "11.0 CPU-minutes" in table


def test_runs_without_a_report_are_listed(tmp_path):
    print("checking that a bench whose runs print no CPU time is named, not dropped")
    write_run(tmp_path / "power" / "tt", 100, 10, 5.0, 3.0)
    (tmp_path / "hold_snm" / "tt_sample_1").mkdir(parents=True)
    (tmp_path / "hold_snm" / "tt_sample_1" / "run.log").write_text("snm_mv = 300\n")
    runs, unmeasured = cpu_table.collect(tmp_path)
    assert unmeasured == {"hold_snm": 1}
    assert "hold_snm (1 runs)" in cpu_table.rst_table(runs, unmeasured, "test")


def test_garbled_lines_fail(tmp_path):
    print("checking a garbled iteration count and a garbled cpu_s")
    with pytest.raises(cpu_table.TableError):
        cpu_table.parse_rusage(REPORT.format(iterations="12x", points=1, analysis=1, load=1))
    folder = tmp_path / "column_read" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("cpu_s = 3.x\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(tmp_path)


def test_empty_folder_fails(tmp_path):
    print("checking a folder with no run log")
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(tmp_path)
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(tmp_path / "missing")


# Newton iterations over a whole sign-off

def test_iteration_total_over_configurations(tmp_path):
    print("adding the iterations of deck runs and of a command bench over two configurations")
    write_run(tmp_path / "bearf" / "spec" / "checkerboard" / "tt", 22782, 4402, 400.0, 280.0)
    write_run(tmp_path / "column" / "spec" / "column_rw" / "tt", 3000, 900, 10.0, 5.0)
    folder = tmp_path / "bearf" / "spec" / "column_read" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("margin_mv = 300.0\nnewton_iterations = 6600\ncpu_s = 20.0\n")
    write_command(tmp_path / "bearf" / "spec" / "model_check" / "tt", 3.0)
    total, counted, uncounted = cpu_table.iteration_total(tmp_path)
    assert (total, counted) == (22782 + 3000 + 6600, 3)
    assert uncounted == {"model_check": 1}
    line = cpu_table.iteration_line(tmp_path)
    assert line.startswith("Newton iterations: 32382 in 3 ngspice runs")
    assert "model_check (1)" in line


def test_iteration_total_of_a_garbled_count_fails(tmp_path):
    print("expecting a garbled iteration count to fail")
    folder = tmp_path / "bearf" / "spec" / "column_read" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("newton_iterations = many\ncpu_s = 20.0\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.iteration_total(tmp_path)


def test_iteration_total_without_runs_fails(tmp_path):
    print("expecting a sign-off folder with no spec folder to fail")
    with pytest.raises(cpu_table.TableError):
        cpu_table.iteration_total(tmp_path)
