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


def write_run(folder, iterations, points, analysis, load, name="run.log"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text("ngspice chatter\n" + REPORT.format(iterations=iterations, points=points,
                                                                   analysis=analysis, load=load))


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
    write_run(tmp_path / "column_read" / "tt" / "sample2", 300, 30, 30.0, 20.0, "column_read.log")
    write_run(tmp_path / "column_read" / "tt" / "sample0", 100, 10, 10.0, 5.0, "column_read.log")
    write_run(tmp_path / "column_read" / "tt" / "sample1", 200, 20, 20.0, 10.0, "column_read.log")
    write_run(tmp_path / "checkerboard" / "ss_cold", 6000, 1300, 600.0, 450.0)
    runs = cpu_table.collect(tmp_path)
    assert len(runs[("column_read", "tt")]) == 3
    table = cpu_table.rst_table(runs, "test")
    assert "     - 200\n" in table and "     - 20 s\n" in table and "     - 1.0 min" in table
    assert "     - 6000\n" in table and "     - 10.0 min" in table
    assert "11.0 CPU-minutes" in table


def test_missing_line_fails(tmp_path):
    print("checking a report without its iteration count")
    folder = tmp_path / "power" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Transient timepoints = 5\nTotal analysis time (seconds) = 1\nTransient load time = 1\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(tmp_path)


def test_garbled_line_fails():
    print("checking a garbled value")
    with pytest.raises(cpu_table.TableError):
        cpu_table.parse_rusage(REPORT.format(iterations="12x", points=1, analysis=1, load=1))


def test_empty_folder_fails(tmp_path):
    print("checking a folder with no run log")
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(tmp_path)
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(tmp_path / "missing")
