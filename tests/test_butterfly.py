"""Tests of the hold SNM post-script"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "butterfly.py"
CASES = ROOT / "tests" / "cases"
V = 1.2          # the retention rail of the main row
STEP = 1e-3      # the deck's sweep step


def sweep():
    return [round(i * STEP, 6) for i in range(round(V / STEP) + 1)]


def step_inverter(trip):
    """Ideal inverter: V below trip, 0 from trip on (trip on the grid)."""
    return lambda x: V if x < trip - 1e-9 else 0.0


def linear_inverter(gain, mid=V / 2):
    """Straight line of slope -gain through (mid, mid), clipped to the rails."""
    return lambda x: min(V, max(0.0, mid - gain * (x - mid)))


def write(folder, name, function, fmt="{:.10e}  {:.10e}"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text("".join(" " + fmt.format(x, function(x)) + " \n" for x in sweep()))


def butterfly(folder, inverter_q, inverter_qb):
    """inverter_q drives qb from q (the q-forced sweep), inverter_qb drives q from qb."""
    write(folder, "snm_q.dat", inverter_q)
    write(folder, "snm_qb.dat", inverter_qb)
    return folder


def run(folder=None, env_dir=None, cwd=None):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    args = [sys.executable, str(SCRIPT)] + ([str(folder)] if folder is not None else [])
    return subprocess.run(args, capture_output=True, text=True, env=env, cwd=cwd or ROOT)


def figures(done):
    assert done.returncode == 0, done.stderr
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return {name: float(value) for name, value in found.items()}


# known answers

def test_symmetric_steps_give_half_the_rail(tmp_path):
    # Two ideal inverters switching at V/2: each lobe is a V/2 square.
    got = figures(run(butterfly(tmp_path, step_inverter(0.6), step_inverter(0.6))))
    assert got["snm_mv"] == pytest.approx(600, abs=2)
    assert got["snm_q0_mv"] == pytest.approx(600, abs=2)
    assert got["snm_q1_mv"] == pytest.approx(600, abs=2)


@pytest.mark.parametrize("gain, expected_mv", [(2, 300), (4, 450), (10, 540)])
def test_straight_line_inverters(tmp_path, gain, expected_mv):
    # Lines of slope -g through (V/2, V/2), clipped at the rails. By hand: the square
    # has its lower-left corner on curve B at q = 0, qb = V/2 (1 + 1/g), and its
    # upper-right corner at the knee of curve A, q = V/2 (1 - 1/g), qb = V,
    # so its side is V/2 (1 - 1/g): 300 mV for g = 2.
    got = figures(run(butterfly(tmp_path, linear_inverter(gain), linear_inverter(gain))))
    assert expected_mv == pytest.approx(600 * (1 - 1 / gain))
    assert got["snm_mv"] == pytest.approx(expected_mv, abs=1)
    assert got["snm_q0_mv"] == pytest.approx(expected_mv, abs=1)
    assert got["snm_q1_mv"] == pytest.approx(expected_mv, abs=1)


def test_asymmetric_steps(tmp_path):
    # Steps at t1 = 0.4 (q to qb) and t2 = 0.5 (qb to q). The q-low lobe is the box
    # q in [0, t1], qb in [t2, V]: side min(t1, V - t2) = 400 mV. The q-high lobe is
    # q in [t1, V], qb in [0, t2]: side min(V - t1, t2) = 500 mV.
    got = figures(run(butterfly(tmp_path, step_inverter(0.4), step_inverter(0.5))))
    assert got["snm_q0_mv"] == pytest.approx(400, abs=2)
    assert got["snm_q1_mv"] == pytest.approx(500, abs=2)
    assert got["snm_mv"] == pytest.approx(400, abs=2)


def test_swapped_files_give_the_same_smaller_lobe(tmp_path):
    # Asymmetric linear inverters given in both orders: the lobes trade places and
    # the smaller one stays.
    first = linear_inverter(3, mid=0.5)
    second = linear_inverter(6, mid=0.65)
    one = figures(run(butterfly(tmp_path / "one", first, second)))
    two = figures(run(butterfly(tmp_path / "two", second, first)))
    assert one["snm_q0_mv"] != pytest.approx(one["snm_q1_mv"], abs=20)
    assert two["snm_mv"] == pytest.approx(one["snm_mv"], abs=0.01)
    assert two["snm_q0_mv"] == pytest.approx(one["snm_q1_mv"], abs=0.01)
    assert two["snm_q1_mv"] == pytest.approx(one["snm_q0_mv"], abs=0.01)


def test_monostable_reads_zero(tmp_path):
    # The qb-to-q inverter is stuck high: the only state is q high, and the q-low lobe
    # has closed, so the figure is about 0 however big the other lobe is.
    got = figures(run(butterfly(tmp_path, step_inverter(0.6), lambda x: V)))
    assert got["snm_q1_mv"] == pytest.approx(600, abs=2)
    assert abs(got["snm_mv"]) < 1


def test_real_curves_from_the_deck():
    # Sample 1 of hold_snm at fs_hot (VDDA 1.2 V), as ngspice wrote it. A brute-force
    # search over squares on a 2.5 mV grid, every side checked against both curves,
    # found 520.77 and 524.25 mV, lower bounds a little under the exact figures.
    got = figures(run(CASES / "fs_hot_sample1"))
    assert 520.7 <= got["snm_q0_mv"] <= 522
    assert 524.2 <= got["snm_q1_mv"] <= 525.5
    assert got["snm_mv"] == got["snm_q0_mv"]


def test_run_folder_from_signoff_dir(tmp_path):
    butterfly(tmp_path / "run", step_inverter(0.6), step_inverter(0.6))
    got = figures(run(env_dir=tmp_path / "run", cwd=tmp_path))
    assert got["snm_mv"] == pytest.approx(600, abs=2)


# loud failures

def fails(done):
    assert done.returncode != 0
    assert "snm_mv" not in done.stdout
    return done.stderr


def test_no_folder_at_all(tmp_path):
    # No argument and no SIGNOFF_DIR: no fallback to the current directory, even if
    # it holds good curves.
    butterfly(tmp_path, step_inverter(0.6), step_inverter(0.6))
    assert "SIGNOFF_DIR" in fails(run(cwd=tmp_path))


@pytest.mark.parametrize("name", ["snm_q.dat", "snm_qb.dat"])
def test_missing_file(tmp_path, name):
    butterfly(tmp_path, step_inverter(0.6), step_inverter(0.6))
    (tmp_path / name).unlink()
    assert "missing" in fails(run(tmp_path))


@pytest.mark.parametrize("name", ["snm_q.dat", "snm_qb.dat"])
def test_empty_file(tmp_path, name):
    butterfly(tmp_path, step_inverter(0.6), step_inverter(0.6))
    (tmp_path / name).write_text("")
    assert "empty" in fails(run(tmp_path))


@pytest.mark.parametrize("garble", [
    " 6.0000000000e-01  4.2e-01 x\n",         # a third word
    " 6.0000000000e-01  4.2e-0l\n",           # a letter for a digit
    " 6.0000000000e-01\n",                    # a lost column
    " 6.0000000000e-01  nan\n",               # no value
    "v(xcell.qb)\n",                          # a header where numbers belong
])
def test_garbled_line(tmp_path, garble):
    butterfly(tmp_path, step_inverter(0.6), step_inverter(0.6))
    lines = (tmp_path / "snm_qb.dat").read_text().splitlines(keepends=True)
    lines[600] = garble
    (tmp_path / "snm_qb.dat").write_text("".join(lines))
    fails(run(tmp_path))


def test_truncated_file(tmp_path):
    butterfly(tmp_path, step_inverter(0.6), step_inverter(0.6))
    lines = (tmp_path / "snm_q.dat").read_text().splitlines(keepends=True)
    (tmp_path / "snm_q.dat").write_text("".join(lines[:5]))
    fails(run(tmp_path))


def test_sweeps_of_different_ranges(tmp_path):
    # A q-forced sweep to 1.2 V beside a qb-forced one cut at 0.6 V is no butterfly.
    butterfly(tmp_path, step_inverter(0.6), step_inverter(0.6))
    lines = (tmp_path / "snm_qb.dat").read_text().splitlines(keepends=True)
    (tmp_path / "snm_qb.dat").write_text("".join(lines[:601]))
    assert "range" in fails(run(tmp_path))


def test_unsorted_sweep(tmp_path):
    butterfly(tmp_path, step_inverter(0.6), step_inverter(0.6))
    lines = (tmp_path / "snm_q.dat").read_text().splitlines(keepends=True)
    lines[10], lines[11] = lines[11], lines[10]
    (tmp_path / "snm_q.dat").write_text("".join(lines))
    assert "rise" in fails(run(tmp_path))

