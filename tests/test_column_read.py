"""Tests of the column read-margin measurement"""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import column_read  # noqa: E402

VDD = 1.8


def search_steps(threshold, rbl=1.8, vref_offset=0.0):
    """Bisection steps of an ideal amplifier that reads 1 once VREF passes threshold."""
    lo, hi = rbl - column_read.SEARCH_SPAN, rbl + column_read.SEARCH_SPAN
    steps = []
    for step in range(column_read.SEARCH_STEPS):
        level = (lo + hi) / 2
        decision = 1 if level > threshold else 0
        steps.append((step, level, rbl, level + vref_offset, decision))
        if decision:
            hi = level
        else:
            lo = level
    return steps


def test_known_margin_high_side():
    print("checking a +20 mV offset against 300 mV and 600 mV distances")
    steps = search_steps(threshold=1.78)
    figures = column_read.margin_from(1.8, 0.95, 1.55, 1.85, 1.55, steps, VDD)
    assert figures["offset"] == pytest.approx(0.020, abs=0.001)
    assert figures["d_high"] == pytest.approx(0.300, abs=1e-9)
    assert figures["d_low"] == pytest.approx(0.600, abs=1e-9)
    assert figures["swing"] == pytest.approx(0.850, abs=1e-9)
    assert figures["margin"] == pytest.approx(0.280, abs=0.001)


def test_sign_of_offset_moves_the_binding_side():
    print("checking that a negative offset helps the high side and hurts the low side")
    steps = search_steps(threshold=1.83)
    figures = column_read.margin_from(1.8, 1.50, 1.55, 1.80, 1.55, steps, VDD)
    assert figures["offset"] == pytest.approx(-0.030, abs=0.001)
    # d_high - offset = 0.28, d_low + offset = 0.02
    assert figures["margin"] == pytest.approx(0.020, abs=0.001)


def test_smaller_side_taken_in_both_orders():
    print("checking that the smaller distance binds whichever side it is on")
    steps = search_steps(threshold=1.80)
    high_small = column_read.margin_from(1.8, 1.0, 1.55, 1.65, 1.55, steps, VDD)
    low_small = column_read.margin_from(1.8, 1.45, 1.55, 1.95, 1.55, steps, VDD)
    assert high_small["margin"] == pytest.approx(0.100, abs=0.001)
    assert low_small["margin"] == pytest.approx(0.100, abs=0.001)


def test_vref_at_the_pin_is_used():
    print("checking that the offset uses VREF at the amplifier, not the source level")
    steps = search_steps(threshold=1.78, vref_offset=-0.005)
    figures = column_read.margin_from(1.8, 0.95, 1.55, 1.85, 1.55, steps, VDD)
    assert figures["offset"] == pytest.approx(0.025, abs=0.001)


def test_no_flip_in_range_fails():
    print("checking an amplifier that never flips")
    steps = [(step, level, 1.8, level, 0) for step, level, _, _, _ in search_steps(1.78)]
    with pytest.raises(column_read.ColumnReadError):
        column_read.margin_from(1.8, 0.95, 1.55, 1.85, 1.55, steps, VDD)


def test_undecided_step_away_from_threshold_fails():
    print("checking a search step with no decision below a decided 0")
    steps = search_steps(1.78)
    steps.append((len(steps), 1.70, 1.8, 1.70, -1))
    with pytest.raises(column_read.ColumnReadError):
        column_read.margin_from(1.8, 0.95, 1.55, 1.85, 1.55, steps, VDD)


def test_undecided_step_at_threshold_is_kept():
    print("checking a metastable step inside the final bracket")
    steps = search_steps(1.78)
    steps.append((len(steps), 1.7801, 1.8, 1.7801, -1))
    figures = column_read.margin_from(1.8, 0.95, 1.55, 1.85, 1.55, steps, VDD)
    assert figures["offset"] == pytest.approx(0.020, abs=0.001)


def output_text(main_values, steps):
    lines = ["some ngspice chatter", "main_result " + " ".join(f"{value:.6e}" for value in main_values)]
    lines += ["search_result " + " ".join(f"{value:.6e}" for value in step) for step in steps]
    return "\n".join(lines) + "\n"


def test_parse_known_output():
    print("checking the parser on a known ngspice output")
    text = output_text([62e-9, 82e-9, 1.8, 0.95, 1.55, 1.85, 1.55, 1.8, 0.0], search_steps(1.78))
    figures = column_read.parse_results(text, VDD)
    assert figures["margin"] == pytest.approx(0.280, abs=0.001)


def test_parse_wrong_read_fails():
    print("checking that a slice reading back the wrong data fails")
    text = output_text([62e-9, 82e-9, 1.8, 0.95, 1.55, 1.85, 1.55, 0.0, 0.0], search_steps(1.78))
    with pytest.raises(column_read.ColumnReadError):
        column_read.parse_results(text, VDD)


def test_parse_missing_and_garbled_fail():
    print("checking missing and garbled output")
    good = output_text([62e-9, 82e-9, 1.8, 0.95, 1.55, 1.85, 1.55, 1.8, 0.0], search_steps(1.78))
    with pytest.raises(column_read.ColumnReadError):
        column_read.parse_results(good.replace("main_result", "main_resulx"), VDD)
    with pytest.raises(column_read.ColumnReadError):
        column_read.parse_results(good.replace("search_result 3", "search_result x"), VDD)
    with pytest.raises(column_read.ColumnReadError):
        column_read.parse_results(good.replace("main_result 6.2", "main_result nan 6.2"), VDD)
    truncated = "\n".join(good.splitlines()[:-1]) + "\n"
    with pytest.raises(column_read.ColumnReadError):
        column_read.parse_results(truncated, VDD)


def test_script_without_environment_fails():
    print("checking the command outside signoff")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "column_read.py")],
                            env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "margin_mv" not in result.stdout


def test_undecided_step_serves_as_the_lower_bound():
    print("checking a search whose only step below the threshold stayed undecided")
    steps = [(0, 1.80, 1.8, 1.80, 1), (1, 1.76, 1.8, 1.76, -1), (2, 1.78, 1.8, 1.78, 1), (3, 1.77, 1.8, 1.77, 1)]
    figures = column_read.margin_from(1.8, 0.95, 1.55, 1.85, 1.55, steps, VDD)
    assert figures["offset"] == pytest.approx(0.035, abs=0.001)


def test_undecided_step_below_a_zero_is_ignored():
    print("checking a slow decision 6 mV under the threshold, as seen at ss_cold")
    steps = [(0, 1.69046, 1.68983, 1.69085, 1), (1, 1.67046, 1.68982, 1.67084, 0),
             (2, 1.68046, 1.68973, 1.68084, -1), (3, 1.68546, 1.68985, 1.68585, 0),
             (4, 1.68796, 1.69017, 1.68836, 1), (5, 1.68671, 1.68982, 1.68710, 1)]
    figures = column_read.margin_from(1.62, 0.0127, 1.3702, 1.69046, 1.37021, steps, 1.62)
    # threshold between VREF 1.68585 and 1.68710 at the pin, RBL about 1.68984
    assert figures["offset"] == pytest.approx(1.68984 - 1.686475, abs=0.0005)
    assert figures["resolution"] == pytest.approx(0.00125, abs=1e-5)
