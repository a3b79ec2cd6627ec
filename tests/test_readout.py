"""Tests of the read-cycle readout"""
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import readout  # noqa: E402

VDD = 1.8
STEP = 0.05e-9


def clock_wave(time, edges_ns):
    wave = np.zeros_like(time)
    for edge in edges_ns:
        wave += VDD * np.clip((time - (edge * 1e-9 - 0.1e-9)) / 0.2e-9, 0, 1)
        wave -= VDD * np.clip((time - (edge * 1e-9 + 9.9e-9)) / 0.2e-9, 0, 1)
    return wave


def step_wave(time, start_level, steps):
    """A waveform that ramps over 0.2 ns to each (time_ns, level) step."""
    wave = np.full_like(time, start_level * VDD)
    for time_ns, level in steps:
        target = level * VDD
        ramp = np.clip((time - time_ns * 1e-9) / 0.2e-9, 0, 1)
        wave = np.where(time >= time_ns * 1e-9, wave[np.searchsorted(time, time_ns * 1e-9)] * (1 - ramp) + target * ramp, wave)
    return wave


def write_waves(path, time, waves):
    names = ["time"] + list(waves)
    rows = np.column_stack([time] + [waves[name] for name in waves])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def make_case(tmp_path, q_delay_ns, word=0x5555, wrong_bit=None):
    """One read at 40 ns; every Q moves from the complement to word after q_delay_ns."""
    time = np.arange(0, 70e-9, STEP)
    waves = {"v(clk)": clock_wave(time, [40.0, 60.0])}
    for bit in range(16):
        final = (word >> bit) & 1
        if bit == wrong_bit:
            final ^= 1
        waves[f"v(q{bit})"] = step_wave(time, 1 - ((word >> bit) & 1), [(40.0 + q_delay_ns, final)])
    write_waves(tmp_path / "q.txt", time, waves)
    plan = {"reads": [{"edge_ns": 40.0, "sample_ns": 59.9, "address": 0, "word": word}]}
    return plan


def test_known_access_time(tmp_path):
    print("checking a 3 ns access with a 0.2 ns Q edge")
    plan = make_case(tmp_path, 3.0)
    errors, access = readout.evaluate(plan, readout.load_waves(tmp_path / "q.txt"), VDD)
    assert errors == 0
    # Q enters its 10% band 0.18 ns into its 0.2 ns ramp
    assert access == pytest.approx(3.18, abs=0.06)


def test_access_time_scales(tmp_path):
    print("checking that a doubled delay doubles the access time")
    plan = make_case(tmp_path, 6.0)
    errors, access = readout.evaluate(plan, readout.load_waves(tmp_path / "q.txt"), VDD)
    assert errors == 0
    assert access == pytest.approx(6.18, abs=0.06)


def test_wrong_bit_counts_and_takes_the_whole_cycle(tmp_path):
    print("checking a single wrong bit")
    plan = make_case(tmp_path, 3.0, wrong_bit=7)
    errors, access = readout.evaluate(plan, readout.load_waves(tmp_path / "q.txt"), VDD)
    assert errors == 1
    assert access == pytest.approx(19.9, abs=0.1)


def test_inverted_word_is_all_errors(tmp_path):
    print("checking a swapped expected word")
    plan = make_case(tmp_path, 3.0, word=0x5555)
    plan["reads"][0]["word"] = 0xAAAA
    errors, _ = readout.evaluate(plan, readout.load_waves(tmp_path / "q.txt"), VDD)
    assert errors == 16


def test_worst_of_two_reads_in_both_orders(tmp_path):
    print("checking that the later of two unequal reads is taken in either order")
    time = np.arange(0, 90e-9, STEP)
    for delays in ((2.0, 4.0), (4.0, 2.0)):
        waves = {"v(clk)": clock_wave(time, [40.0, 60.0, 80.0])}
        for bit in range(16):
            level = (0x5555 >> bit) & 1
            waves[f"v(q{bit})"] = step_wave(time, 1 - level, [(40.0 + delays[0], level), (60.0 + delays[1], 1 - level)])
        write_waves(tmp_path / "q.txt", time, waves)
        plan = {"reads": [{"edge_ns": 40.0, "sample_ns": 59.9, "word": 0x5555},
                          {"edge_ns": 60.0, "sample_ns": 79.9, "word": 0xAAAA}]}
        errors, access = readout.evaluate(plan, readout.load_waves(tmp_path / "q.txt"), VDD)
        assert errors == 0
        assert access == pytest.approx(4.18, abs=0.06)


def run_script(tmp_path, plan):
    (tmp_path / "plan.json").write_text(json.dumps(plan))
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "readout.py"), str(tmp_path / "plan.json")],
                          env=environment, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    print("checking the printed figures")
    plan = make_case(tmp_path, 3.0)
    result = run_script(tmp_path, plan)
    assert result.returncode == 0, result.stderr
    assert "errors = 0" in result.stdout
    assert "access_ns = 3.1" in result.stdout or "access_ns = 3.2" in result.stdout


def test_missing_file_fails(tmp_path):
    print("checking a missing waveform file")
    plan = {"reads": [{"edge_ns": 40.0, "sample_ns": 59.9, "word": 0x5555}]}
    result = run_script(tmp_path, plan)
    assert result.returncode != 0
    assert "errors =" not in result.stdout


def test_garbled_file_fails(tmp_path):
    print("checking a garbled waveform file")
    plan = make_case(tmp_path, 3.0)
    text = (tmp_path / "q.txt").read_text().splitlines()
    text[10] = text[10].replace("e", "x", 1)
    (tmp_path / "q.txt").write_text("\n".join(text) + "\n")
    result = run_script(tmp_path, plan)
    assert result.returncode != 0


def test_missing_output_column_fails(tmp_path):
    print("checking a waveform file without one Q")
    plan = make_case(tmp_path, 3.0)
    lines = (tmp_path / "q.txt").read_text().splitlines()
    cut = [" ".join(line.split()[:-1]) for line in lines]
    (tmp_path / "q.txt").write_text("\n".join(cut) + "\n")
    result = run_script(tmp_path, plan)
    assert result.returncode != 0


def test_short_run_fails(tmp_path):
    print("checking a run that stops before the read is sampled")
    plan = make_case(tmp_path, 3.0)
    plan["reads"][0]["sample_ns"] = 80.0
    result = run_script(tmp_path, plan)
    assert result.returncode != 0


def make_wake_case(tmp_path, words, ready_at_edge=2):
    """SLEEP falls at 35 ns, reads at 40, 60, 80 and 100 ns, READY rises before edge ready_at_edge.

    words maps an edge index to the word that Q takes 3 ns after that edge.
    """
    time = np.arange(0, 130e-9, STEP)
    edges = [40.0, 60.0, 80.0, 100.0]
    held, retained = 0xA5A5, 0x5A5A
    waves = {"v(clk)": clock_wave(time, edges + [120.0]),
             "v(sleep)": step_wave(time, 1, [(34.9, 0)]),
             "v(ready)": step_wave(time, 0, [(edges[ready_at_edge] - 10.0, 1)])}
    for bit in range(16):
        steps = [(edges[index] + 3.0, (word >> bit) & 1) for index, word in sorted(words.items())]
        waves[f"v(q{bit})"] = step_wave(time, (held >> bit) & 1, steps)
    write_waves(tmp_path / "q.txt", time, waves)
    reads = [{"edge_ns": edge, "sample_ns": edge + 19.9, "word": retained} for edge in edges]
    return {"sleep_fall_ns": 35.0, "held_word": held, "retained_word": retained, "wake_reads": reads}


def test_wake_time_known_answer(tmp_path):
    print("checking a wake-up whose retained word settles 3.18 ns after the 80 ns edge")
    plan = make_wake_case(tmp_path, {2: 0x5A5A})
    wake, faults = readout.evaluate_wake(plan, readout.load_waves(tmp_path / "q.txt"), VDD)
    assert faults == 0
    # SLEEP crosses half of VDD 0.1 ns into its edge at 34.9 ns
    assert wake == pytest.approx(80.0 + 3.18 - 35.0, abs=0.1)


def test_wake_time_one_cycle_later(tmp_path):
    print("checking that a read one cycle later adds 20 ns")
    plan = make_wake_case(tmp_path, {3: 0x5A5A}, ready_at_edge=3)
    wake, faults = readout.evaluate_wake(plan, readout.load_waves(tmp_path / "q.txt"), VDD)
    assert faults == 0
    assert wake == pytest.approx(100.0 + 3.18 - 35.0, abs=0.1)


def test_wrong_read_after_ready_is_a_fault(tmp_path):
    print("checking a wrong read accepted with READY high, then a correct one")
    plan = make_wake_case(tmp_path, {1: 0x5A5B, 3: 0x5A5A}, ready_at_edge=1)
    wake, faults = readout.evaluate_wake(plan, readout.load_waves(tmp_path / "q.txt"), VDD)
    assert faults == 2
    result = run_script(tmp_path, plan)
    assert result.returncode != 0
    assert "wake_ns" not in result.stdout


def test_q_change_before_ready_is_a_fault(tmp_path):
    print("checking a Q change while the macro is still clamped")
    plan = make_wake_case(tmp_path, {0: 0x0000, 2: 0x5A5A})
    _, faults = readout.evaluate_wake(plan, readout.load_waves(tmp_path / "q.txt"), VDD)
    assert faults == 2


def test_wake_missing_ready_fails(tmp_path):
    print("checking a waveform file without READY")
    plan = make_wake_case(tmp_path, {2: 0x5A5A})
    lines = (tmp_path / "q.txt").read_text().splitlines()
    names = lines[0].split()
    column = names.index("v(ready)")
    cut = [" ".join(value for index, value in enumerate(line.split()) if index != column) for line in lines]
    (tmp_path / "q.txt").write_text("\n".join(cut) + "\n")
    result = run_script(tmp_path, plan)
    assert result.returncode != 0


def make_lines(tmp_path, timings, rows=2, stuck_row=None):
    """Word lines and PRE_N for one access a cycle at 40, 60, ... ns.

    Each timing is (row, line rise, line fall, PRE_N fall) in ns after the edge;
    PRE_N rises 0.5 ns after the edge. Ramps take 0.2 ns, so a line is below 10%
    of VDD 0.18 ns after its fall starts and PRE_N below 90% 0.02 ns after its own.
    """
    time = np.arange(0, 40e-9 + 20e-9 * len(timings) + 10e-9, STEP / 5)
    waves = {"v(xcore.pre_n)": np.zeros_like(time)}
    for row in range(rows):
        waves[f"v(xcore.wl{row})"] = np.zeros_like(time)
        waves[f"v(xcore.rwl{row})"] = np.zeros_like(time)
    steps = []
    accesses = []
    for cycle, (row, rise, fall, precharge_fall) in enumerate(timings):
        edge = 40.0 + 20.0 * cycle
        accesses.append({"edge_ns": edge, "kind": "write" if cycle % 2 == 0 else "read"})
        name = f"v(xcore.wl{row})" if cycle % 2 == 0 else f"v(xcore.rwl{row})"
        line_steps = [(edge + rise, 1)] + ([] if row == stuck_row else [(edge + fall, 0)])
        waves[name] = np.maximum(waves[name], step_wave(time, 0, line_steps))
        steps += [(edge + 0.5, 1), (edge + precharge_fall, 0)]
    waves["v(xcore.pre_n)"] = step_wave(time, 0, steps)
    write_waves(tmp_path / "lines.txt", time, waves)
    return {"rows": rows, "cycle_ns": 20.0, "accesses": accesses}


def test_known_precharge_gap(tmp_path):
    print("checking a 0.3 ns gap between the word line and PRE_N")
    plan = make_lines(tmp_path, [(1, 2.0, 6.0, 6.46)])
    gaps = readout.precharge_gaps(plan, readout.load_waves(tmp_path / "lines.txt"), VDD)
    assert gaps == [pytest.approx(0.30, abs=0.02)]


def test_precharge_before_word_line_is_negative(tmp_path):
    print("checking PRE_N that falls before the word line")
    plan = make_lines(tmp_path, [(0, 2.0, 6.5, 6.0)])
    gaps = readout.precharge_gaps(plan, readout.load_waves(tmp_path / "lines.txt"), VDD)
    assert gaps == [pytest.approx(-0.66, abs=0.02)]


@pytest.mark.parametrize("order", [(0.2, 0.8), (0.8, 0.2)])
def test_smallest_gap_in_both_orders(tmp_path, order):
    print(f"checking gaps of {order[0]} and {order[1]} ns in that order")
    timings = [(0, 2.0, 6.0, 6.16 + order[0]), (1, 2.0, 6.0, 6.16 + order[1])]
    plan = make_lines(tmp_path, timings)
    gaps = readout.precharge_gaps(plan, readout.load_waves(tmp_path / "lines.txt"), VDD)
    assert min(gaps) == pytest.approx(0.2, abs=0.02)
    assert len(gaps) == 2


def test_line_left_up_fails(tmp_path):
    print("checking a word line that never falls")
    plan = make_lines(tmp_path, [(1, 2.0, 6.0, 6.5)], stuck_row=1)
    with pytest.raises(readout.ReadoutError):
        readout.precharge_gaps(plan, readout.load_waves(tmp_path / "lines.txt"), VDD)


def test_missing_line_fails(tmp_path):
    print("checking a plan with more rows than the waveform file")
    plan = make_lines(tmp_path, [(1, 2.0, 6.0, 6.5)])
    plan["rows"] = 3
    with pytest.raises(readout.ReadoutError):
        readout.precharge_gaps(plan, readout.load_waves(tmp_path / "lines.txt"), VDD)


def test_script_prints_gap_and_fails_without_lines(tmp_path):
    print("checking the printed gap, then a run without lines.txt")
    plan = make_case(tmp_path, 3.0)
    plan.update(make_lines(tmp_path, [(1, 2.0, 6.0, 6.46)]))
    result = run_script(tmp_path, plan)
    assert result.returncode == 0, result.stderr
    assert "pre_gap_ns = 0.30" in result.stdout or "pre_gap_ns = 0.29" in result.stdout
    assert "accesses = 1" in result.stdout
    (tmp_path / "lines.txt").unlink()
    result = run_script(tmp_path, plan)
    assert result.returncode != 0
    assert "pre_gap_ns" not in result.stdout
