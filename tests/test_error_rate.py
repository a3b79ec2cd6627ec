"""Tests of the model's error-rate count"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import error_rate  # noqa: E402

READS = 200_000


def test_one_sigma_margin_on_the_stored_zero():
    print("checking a stored-0 margin of one sigma: 15.9% of half the reads fail, none of the stored 1")
    zero, one = error_rate.count_errors(1.0, 1e9, 0.0, 1.0, READS, 1)
    assert zero == pytest.approx(0.5 * 0.158655 * READS, rel=0.03)
    assert one == 0


def test_offset_sign_and_side():
    print("checking that a positive mean offset narrows the high side and widens the low side")
    zero, one = error_rate.count_errors(2.0, 2.0, 1.0, 1.0, READS, 2)
    assert zero == pytest.approx(0.5 * 0.158655 * READS, rel=0.03)
    assert one == pytest.approx(0.5 * 0.001350 * READS, rel=0.25)
    zero, one = error_rate.count_errors(2.0, 2.0, -1.0, 1.0, READS, 2)
    assert one > 50 * max(zero, 1)


def test_same_seed_same_count():
    print("checking that a seed repeats its count")
    assert error_rate.count_errors(1.0, 1.0, 0.0, 1.0, 10_000, 5) == error_rate.count_errors(1.0, 1.0, 0.0, 1.0,
                                                                                            10_000, 5)


def test_bad_spread_fails():
    print("checking a spread of zero and no reads")
    with pytest.raises(ValueError):
        error_rate.count_errors(1.0, 1.0, 0.0, 0.0, 10, 1)
    with pytest.raises(ValueError):
        error_rate.count_errors(1.0, 1.0, 0.0, 1.0, 0, 1)
