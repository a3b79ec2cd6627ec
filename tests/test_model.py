"""Tests of the read-margin model"""
import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import bearf_model  # noqa: E402
from model_blocks import Blocks  # noqa: E402

VDD = 1.8
VREF = VDD - 0.25
GRID = [0.0, 0.5, 1.0, 1.5, 2.0]


def hand_blocks(**changes):
    """A column with 20 uA of read current, 40 fF of RBL, no leakage and 100 mV of kick.

    By hand, a stored 0 sits at 1.8 + 0.02 + 0.03 + 0.05 = 1.90 V at SAE, 350 mV above
    VREF, and a stored 1 falls from 1.85 V by 20 uA * 1 ns / 40 fF = 0.5 V to 1.35 V,
    then rises by 0.05 V to 1.40 V, 150 mV under VREF. An offset of +20 mV leaves
    330 mV on the high side and 170 mV on the low side.
    """
    blocks = Blocks(
        vdd=VDD,
        rbl_volts=GRID,
        cell_current=[20e-6] * len(GRID),
        leak_one=[0.0] * len(GRID),
        leak_zero=[0.0] * len(GRID),
        cap_volts=GRID,
        column_cap=[40e-15] * len(GRID),
        periphery_cap=[8e-15] * len(GRID),
        cell_cap=[0.3e-15] * len(GRID),
        kick_precharge=0.02,
        kick_read_line=0.03,
        kick_sense_enable=0.05,
        delay=1e-9,
        clamp=0.9,
        offsets=[0.02, 0.01, 0.03],
    )
    return replace(blocks, **changes)


def test_hand_worked_case():
    print("checking the hand-worked column: high side 330 mV, low side 170 mV")
    prediction = bearf_model.predict(hand_blocks())
    assert prediction.rbl_high == pytest.approx(1.90, abs=1e-6)
    assert prediction.d_high == pytest.approx(0.35, abs=1e-6)
    assert prediction.rbl_low == pytest.approx(1.40, abs=1e-4)
    assert prediction.latch_low == pytest.approx(1.40, abs=1e-4)
    assert prediction.d_low == pytest.approx(0.15, abs=1e-4)
    assert prediction.margin_high == pytest.approx(0.33, abs=1e-4)
    assert prediction.margin_low == pytest.approx(0.17, abs=1e-4)
    assert prediction.margin == pytest.approx(0.17, abs=1e-4)
    assert prediction.binding == "low"


def test_twice_the_current():
    print("checking that twice the read current takes the stored 1 twice as far")
    prediction = bearf_model.predict(hand_blocks(cell_current=[40e-6] * len(GRID)))
    assert prediction.rbl_low == pytest.approx(0.90, abs=1e-4)
    assert prediction.margin_low == pytest.approx(VREF - 0.90 + 0.02, abs=1e-4)


def test_twice_the_capacitance():
    print("checking that twice the RBL capacitance halves the stored 1's fall")
    prediction = bearf_model.predict(hand_blocks(column_cap=[80e-15] * len(GRID)))
    assert prediction.rbl_low == pytest.approx(1.65, abs=1e-4)
    assert prediction.margin_low == pytest.approx(VREF - 1.65 + 0.02, abs=1e-4)
    assert prediction.d_high == pytest.approx(0.35, abs=1e-6)


@pytest.mark.parametrize("offset, high, low", [(0.02, 0.33, 0.17), (-0.02, 0.37, 0.13)])
def test_offset_sign(offset, high, low):
    print(f"checking an offset of {offset * 1e3:+.0f} mV on both sides")
    prediction = bearf_model.predict(hand_blocks(), offset=offset)
    assert prediction.margin_high == pytest.approx(high, abs=1e-4)
    assert prediction.margin_low == pytest.approx(low, abs=1e-4)


def test_zero_kick_gives_the_reference_distance():
    print("checking that a kick of zero leaves RBL at VDD, 250 mV above VREF")
    blocks = hand_blocks(kick_precharge=0.0, kick_read_line=0.0, kick_sense_enable=0.0,
                         leak_one=[1e-15] * len(GRID), leak_zero=[1e-15] * len(GRID))
    assert bearf_model.predict(blocks).d_high == pytest.approx(0.25, abs=1e-6)


def test_clamp_holds_the_latch_input():
    print("checking that a stored 1 under the clamp level is seen at the clamp level")
    prediction = bearf_model.predict(hand_blocks(cell_current=[100e-6] * len(GRID)))
    assert prediction.rbl_low < 0.9
    assert prediction.latch_low == pytest.approx(0.9)
    assert prediction.d_low == pytest.approx(VREF - 0.9)


@pytest.mark.parametrize("clamp, binding", [(1.3, "low"), (0.6, "high")])
def test_smaller_side_binds_in_both_orders(clamp, binding):
    print(f"checking that the smaller side binds with a clamp level of {clamp} V")
    blocks = hand_blocks(cell_current=[100e-6] * len(GRID), clamp=clamp)
    prediction = bearf_model.predict(blocks)
    assert prediction.binding == binding
    assert prediction.margin == min(prediction.margin_high, prediction.margin_low)


def test_rows_scale_capacitance_kick_and_leakage():
    print("checking 64 rows: 136 fF of RBL, the kick by 40/136 and 63 rows of leakage")
    blocks = hand_blocks(leak_one=[1e-9] * len(GRID), leak_zero=[1e-9] * len(GRID))
    assert bearf_model.rbl_capacitance(blocks, 1.0, 64) == pytest.approx(8e-15 + 64 * 2e-15)
    kicks = bearf_model.kicks(blocks, 64)
    assert sum(kicks) == pytest.approx(0.1 * 40 / 136)
    assert bearf_model.leakage(blocks, 1.0, 64) == pytest.approx(63e-9)
    prediction = bearf_model.predict(blocks, rows=64)
    droop = 63e-9 * 1e-9 / 136e-15
    assert prediction.rbl_high == pytest.approx(VDD + 0.1 * 40 / 136 - droop, abs=1e-6)


def test_leakage_ratio_of_the_two_stored_values():
    print("checking the leakage ratio of two stored values, in both orders")
    blocks = hand_blocks(leak_one=[2e-12] * len(GRID), leak_zero=[1e-12] * len(GRID))
    assert bearf_model.leakage_data_ratio(blocks) == pytest.approx(2.0)
    blocks = hand_blocks(leak_one=[1e-12] * len(GRID), leak_zero=[2e-12] * len(GRID))
    assert bearf_model.leakage_data_ratio(blocks) == pytest.approx(2.0)


def test_error_rate_at_two_sigma():
    print("checking the error rate with the high side 2 sigma from the mean offset")
    sigma = 0.01
    rate = bearf_model.error_rate_log10(0.02 + 2 * sigma, 10.0, 0.02, sigma)
    assert 10 ** rate == pytest.approx(0.5 * 0.02275, rel=1e-3)
    swapped = bearf_model.error_rate_log10(10.0, -0.02 + 2 * sigma, 0.02, sigma)
    assert swapped == pytest.approx(rate, abs=1e-9)


def test_error_rate_far_tail():
    print("checking the tail beyond 40 sigma against its asymptote")
    expected = (-800 - math.log(40 * math.sqrt(2 * math.pi))) / math.log(10)
    assert bearf_model.tail_log10(40.0) == pytest.approx(expected, rel=1e-3)
    assert bearf_model.tail_log10(29.9) == pytest.approx((-29.9 ** 2 / 2 - math.log(29.9 * math.sqrt(2 * math.pi)))
                                                         / math.log(10), abs=0.01)


def test_offset_statistics_need_a_spread():
    print("checking that one amplifier or equal offsets give no spread")
    with pytest.raises(ValueError):
        bearf_model.offset_statistics([0.01])
    with pytest.raises(ValueError):
        bearf_model.offset_statistics([0.01, 0.01])
    mean, sigma = bearf_model.offset_statistics([0.01, 0.03])
    assert mean == pytest.approx(0.02)
    assert sigma == pytest.approx(0.01 * math.sqrt(2))


def test_agreement():
    print("checking agreement_pct in both directions and against a zero margin")
    assert bearf_model.agreement_pct(0.33, 0.30) == pytest.approx(10.0)
    assert bearf_model.agreement_pct(0.27, 0.30) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        bearf_model.agreement_pct(0.3, 0.0)


def test_one_amplifier_gives_margins_without_spread():
    print("checking a sample with one measured amplifier: margins, and no spread or error rate")
    prediction = bearf_model.predict(hand_blocks(offsets=[0.02]))
    assert prediction.margin_high == pytest.approx(0.330, abs=1e-4)
    assert prediction.margin_low == pytest.approx(0.170, abs=1e-4)
    assert prediction.margin_3sigma is None and prediction.error_rate_log10 is None

