"""Tests of the column read-margin measurement"""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import column_read  # noqa: E402

STUB = ROOT / "tests" / "cases" / "column_read_stub.spice"
VDD = 1.8
KICK = 0.086
CLAMP = 0.9
ONE_LEVEL = 0.02
NOMINAL = VDD - column_read.VREF_BELOW_VDD
SEED_HIGH = VDD + KICK - NOMINAL


# Stub slice in ngspice, running the real control block

def stub_deck(shift_high, shift_low, undecided=0.0, vdd=VDD, clamp=CLAMP, full_low=False, silent=None):
    """The column_read control block on an ideal amplifier with known thresholds."""
    program = column_read.high_program()
    edges = [program.edge_ns(cycle) for cycle in range(len(program.operations)) if cycle != silent]
    pulses = " ".join(f"{edge + 1.7:.3f}n 0 {edge + 1.9:.3f}n {vdd} {edge + 4.4:.3f}n {vdd} {edge + 4.6:.3f}n 0"
                      for edge in edges)
    lines = [
        "column_read stub slice",
        f".param vdd={vdd} vret=1.2 shift_high={shift_high} shift_low={shift_low} undecided={undecided}",
        f".param kick={KICK} clamp={clamp} one_level={ONE_LEVEL}",
        f".include {STUB}",
        ".csparam vdd_v={vdd}",
        f"vsae sae 0 pwl(0 0 {pulses})",
    ]
    # Keep the sources of the slice's stimulus and leave out its drivers
    lines += [line for line in column_read.stimulus_lines(program) if line.startswith(("v", "rv"))]
    lines += column_read.control_lines(column_read.SCHEMATIC_LATCH, full_low)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_stub(tmp_path, shift_high, shift_low, undecided=0.0, vdd=VDD, clamp=CLAMP, full_low=False, silent=None):
    deck = tmp_path / "stub.sp"
    deck.write_text(stub_deck(shift_high, shift_low, undecided, vdd, clamp, full_low, silent))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    if silent is None:
        assert column_read.log_failure(0, result.stdout + result.stderr) is None, result.stdout + result.stderr
    return result.stdout + result.stderr


def probes_of(text, side):
    return [row[1] for row in column_read.number_lines(text, f"probe_{side}", len(column_read.PROBE_FIELDS))]


def test_stub_high_side_binds(tmp_path):
    print("checking a stub with a high-side flip at 366.3 mV and a low-side flip at 650 mV")
    text = run_stub(tmp_path, 0.3663, 0.65)
    figures = column_read.parse_results(text, VDD)
    assert 0.3643 <= figures["shift_high"] < 0.3663
    assert figures["shift_low"] is None
    assert figures["margin"] == figures["shift_high"]
    assert figures["d_high"] == pytest.approx(SEED_HIGH, abs=1e-4)
    assert figures["d_low"] == pytest.approx(NOMINAL - ONE_LEVEL, abs=1e-4)
    assert figures["latch_one"] == pytest.approx(CLAMP, abs=1e-4)
    assert figures["latch_high"] == pytest.approx(SEED_HIGH, abs=1e-4)
    assert figures["latch_low"] == pytest.approx(NOMINAL - CLAMP, abs=1e-4)
    assert probes_of(text, "low") == [figures["shift_high"]]
    assert figures["reads"] == len(probes_of(text, "high")) + 1


def test_stub_bracket_widens(tmp_path):
    print("checking a flip 30 mV above the seed, outside the first 8 mV window")
    text = run_stub(tmp_path, SEED_HIGH + 0.0303, 0.65)
    figures = column_read.parse_results(text, VDD)
    shifts = probes_of(text, "high")
    assert shifts[0] == pytest.approx(SEED_HIGH, abs=1e-4)
    assert max(shifts) > SEED_HIGH + 2 * column_read.FIRST_STEP
    assert SEED_HIGH + 0.0283 <= figures["shift_high"] < SEED_HIGH + 0.0303


def test_stub_far_flip_takes_few_reads(tmp_path):
    print("checking that a flip 100 mV above the seed is found within 11 reads")
    text = run_stub(tmp_path, SEED_HIGH + 0.1003, 0.65)
    figures = column_read.parse_results(text, VDD)
    assert SEED_HIGH + 0.0983 <= figures["shift_high"] < SEED_HIGH + 0.1003
    assert len(probes_of(text, "high")) <= 11


def test_stub_flip_below_the_seed(tmp_path):
    print("checking a flip 21 mV below the seed, where the bracket widens downwards")
    text = run_stub(tmp_path, SEED_HIGH - 0.0213, 0.65)
    figures = column_read.parse_results(text, VDD)
    assert min(probes_of(text, "high")) < SEED_HIGH - 2 * column_read.FIRST_STEP
    assert SEED_HIGH - 0.0233 <= figures["shift_high"] < SEED_HIGH - 0.0213


def test_stub_low_side_binds(tmp_path):
    print("checking a stub whose low side flips at 203.7 mV, under the high side's 366.3 mV")
    text = run_stub(tmp_path, 0.3663, 0.2037)
    figures = column_read.parse_results(text, VDD)
    assert 0.3643 <= figures["shift_high"] < 0.3663
    assert 0.2017 <= figures["shift_low"] < 0.2037
    assert figures["margin"] == figures["shift_low"]
    low = probes_of(text, "low")
    assert low[0] == figures["shift_high"]
    assert figures["reads"] == len(probes_of(text, "high")) + len(low)


def test_stub_low_side_gallops_from_its_seed(tmp_path):
    print("checking a low-side flip 5.3 mV above its seed of 190 mV, far under the failed check")
    text = run_stub(tmp_path, 0.3663, 0.1953, clamp=NOMINAL - 0.19)
    figures = column_read.parse_results(text, VDD)
    low = probes_of(text, "low")
    assert low[1] == pytest.approx(0.19, abs=1e-4)
    assert 0.1933 <= figures["shift_low"] < 0.1953
    assert len(low) <= 6


@pytest.mark.parametrize("high, low, binding", [(0.3403, 0.3347, "low"), (0.3347, 0.3403, "high")])
def test_stub_unequal_shifts_in_both_orders(tmp_path, high, low, binding):
    print(f"checking a high-side flip at {high * 1e3:.1f} mV and a low-side flip at {low * 1e3:.1f} mV")
    figures = column_read.parse_results(run_stub(tmp_path, high, low), VDD)
    smaller = min(high, low)
    assert smaller - 0.002 <= figures["margin"] < smaller
    assert (figures["shift_low"] is None) == (binding == "high")
    assert figures["margin"] == figures[f"shift_{binding}"]


def test_stub_no_bracket_within_a_quarter_of_vdd(tmp_path):
    print("checking a high side that still reads 0 at a shift of VDD/4")
    text = run_stub(tmp_path, 0.6, 0.65)
    assert max(probes_of(text, "high")) == pytest.approx(VDD / 4, abs=1e-6)
    with pytest.raises(column_read.ColumnReadError, match="quarter of VDD"):
        column_read.parse_results(text, VDD)


def test_stub_limit_follows_vdd(tmp_path):
    print("checking a flip at 420 mV, inside VDD/4 at 1.8 V and outside it at 1.62 V")
    figures = column_read.parse_results(run_stub(tmp_path, 0.4203, 0.65), VDD)
    assert 0.4183 <= figures["shift_high"] < 0.4203
    with pytest.raises(column_read.ColumnReadError, match="quarter of VDD"):
        column_read.parse_results(run_stub(tmp_path, 0.4203, 0.65, vdd=1.62), 1.62)


def test_stub_flip_at_nominal_fails(tmp_path):
    print("checking an amplifier that reads a stored 0 as 1 at the nominal VREF")
    with pytest.raises(column_read.ColumnReadError, match="nominal VREF"):
        column_read.parse_results(run_stub(tmp_path, -0.01, 0.65), VDD)


def test_stub_undecided_probe_counts_as_failed(tmp_path):
    print("checking that reads left undecided within 3 mV of the threshold count as failed reads")
    threshold = SEED_HIGH + 0.0043
    figures = column_read.parse_results(run_stub(tmp_path, threshold, 0.65, undecided=0.003), VDD)
    assert threshold - 0.003 - column_read.RESOLUTION <= figures["shift_high"] < threshold - 0.003


# Known ngspice output, written out here

MAIN = {"t_sae_zero": 33.8e-9, "t_sae_fall_zero": 36.5e-9, "t_sae_one": 73.8e-9, "rbl_pre": 1.80,
        "rbl_one": 0.03, "vref_one": 1.55, "latch_one": 1.05, "rbl_zero": 1.92, "vref_zero": 1.55,
        "q_one": 1.8, "q_zero": 0.0, "seed_high": 0.35, "seed_low": 0.5}


def output_text(high, low, main=None, high_status=column_read.FOUND, low_status=None):
    """ngspice output from (shift, value) probes of each side."""
    values = dict(MAIN, **(main or {}))
    lines = ["some ngspice chatter",
             "main_result " + " ".join(f"{values[name]:.6e}" for name in column_read.MAIN_FIELDS)]
    for side, probes, status in [("high", high, high_status), ("low", low, low_status)]:
        for index, (shift, value) in enumerate(probes):
            lines.append(f"probe_{side} {index} {shift:.6f} 1.9 {1.55 + shift:.6f} 1.0 {value}")
        if status is not None:
            lines.append(f"search_end_{side} {status} {len(probes)}")
    return "\n".join(lines) + "\n"


HIGH = [(0.37, 1), (0.362, 0), (0.366, 1), (0.364, 0)]


def test_known_figures():
    print("checking every figure against hand-computed values")
    text = output_text(HIGH, [(0.364, 1)], low_status=column_read.CHECKED)
    figures = column_read.parse_results(text, VDD)
    assert figures["d_high"] == pytest.approx(0.370, abs=1e-9)
    assert figures["d_low"] == pytest.approx(1.520, abs=1e-9)
    assert figures["latch_one"] == pytest.approx(1.05, abs=1e-9)
    assert figures["latch_high"] == pytest.approx(0.35, abs=1e-9)
    assert figures["latch_low"] == pytest.approx(0.5, abs=1e-9)
    assert figures["swing"] == pytest.approx(1.770, abs=1e-9)
    assert figures["shift_high"] == pytest.approx(0.364, abs=1e-9)
    assert figures["margin"] == pytest.approx(0.364, abs=1e-9)
    assert figures["reads"] == 5
    report = column_read.report_lines(figures)
    assert "margin_mv = 364.0" in report
    assert not any(line.startswith("shift_low_mv") for line in report)
    assert any("low side" in line and "=" not in line for line in report)


def test_low_side_search_binds():
    print("checking a low side found at 300 mV under a high side at 364 mV")
    low = [(0.364, 0), (0.356, 0), (0.34, 0), (0.308, 0), (0.244, 1), (0.276, 1), (0.292, 1), (0.3, 1), (0.304, 0),
           (0.302, 0)]
    text = output_text(HIGH, low, low_status=column_read.FOUND)
    figures = column_read.parse_results(text, VDD)
    assert figures["shift_low"] == pytest.approx(0.300, abs=1e-9)
    assert figures["margin"] == pytest.approx(0.300, abs=1e-9)
    assert "shift_low_mv = 300.0" in column_read.report_lines(figures)


def test_non_monotonic_decisions_fail():
    print("checking a correct read above a flip on each side")
    high = [(0.37, 1), (0.362, 0), (0.366, 1), (0.364, 0), (0.38, 0)]
    with pytest.raises(column_read.ColumnReadError, match="not monotonic"):
        column_read.parse_results(output_text(high, [(0.364, 1)], low_status=column_read.CHECKED), VDD)
    low = [(0.364, 0), (0.2, 1), (0.202, 0), (0.4, 1)]
    with pytest.raises(column_read.ColumnReadError, match="not monotonic"):
        column_read.parse_results(output_text(HIGH, low, low_status=column_read.FOUND), VDD)


def test_wide_bracket_fails():
    print("checking a final bracket of 4 mV")
    high = [(0.37, 1), (0.362, 0), (0.366, 1)]
    with pytest.raises(column_read.ColumnReadError, match="wider"):
        column_read.parse_results(output_text(high, [(0.362, 1)], low_status=column_read.CHECKED), VDD)


def test_undecided_probe_bounds_the_shift():
    print("checking that an undecided probe closes the bracket as a failed read, above and below a correct one")
    high = [(0.365, -1), (0.364, 0), (0.3645, 0)]
    figures = column_read.parse_results(output_text(high, [(0.3645, 1)], low_status=column_read.CHECKED), VDD)
    assert figures["shift_high"] == pytest.approx(0.3645, abs=1e-9)
    with pytest.raises(column_read.ColumnReadError, match="not monotonic"):
        column_read.parse_results(output_text([(0.364, -1), (0.365, 0), (0.366, 1)], [(0.365, 1)],
                                              low_status=column_read.CHECKED), VDD)


def test_search_status_fails():
    print("checking each failure status of the deck")
    for status, message in [(column_read.NO_BRACKET, "quarter of VDD"), (column_read.FLIPPED_AT_NOMINAL, "nominal"),
                            (column_read.PROBES_EXHAUSTED, "reads")]:
        with pytest.raises(column_read.ColumnReadError, match=message):
            column_read.parse_results(output_text(HIGH, [], high_status=status), VDD)


def test_low_side_must_start_at_the_high_shift():
    print("checking a low-side check at another shift than the high side's")
    with pytest.raises(column_read.ColumnReadError, match="did not start"):
        column_read.parse_results(output_text(HIGH, [(0.37, 1)], low_status=column_read.CHECKED), VDD)


def test_low_check_and_search_must_agree():
    print("checking a passed low-side check that was searched all the same")
    low = [(0.364, 1), (0.372, 0), (0.368, 1), (0.37, 0)]
    with pytest.raises(column_read.ColumnReadError, match="disagree"):
        column_read.parse_results(output_text(HIGH, low, low_status=column_read.CHECKED), VDD)
    with pytest.raises(column_read.ColumnReadError, match="disagree"):
        column_read.parse_results(output_text(HIGH, [(0.364, 1)], low_status=column_read.FOUND), VDD)


def test_wrong_read_back_fails():
    print("checking that a slice reading back the wrong data fails")
    for wrong in [{"q_one": 0.0}, {"q_zero": 1.8}]:
        text = output_text(HIGH, [(0.364, 1)], main=wrong, low_status=column_read.CHECKED)
        with pytest.raises(column_read.ColumnReadError, match="read back"):
            column_read.parse_results(text, VDD)


def test_short_sense_enable_fails():
    print("checking an SAE pulse of 0.8 ns, too short to sample the amplifier in")
    text = output_text(HIGH, [(0.364, 1)], main={"t_sae_fall_zero": 34.6e-9}, low_status=column_read.CHECKED)
    with pytest.raises(column_read.ColumnReadError, match="SAE"):
        column_read.parse_results(text, VDD)


def test_missing_and_garbled_output_fails():
    print("checking missing and garbled lines")
    good = output_text(HIGH, [(0.364, 1)], low_status=column_read.CHECKED)
    column_read.parse_results(good, VDD)
    broken = {
        "no main line": good.replace("main_result", "main_resulx"),
        "two main lines": good + good.splitlines()[1] + "\n",
        "garbled main line": good.replace("main_result 3", "main_result nan 3"),
        "garbled probe": good.replace("probe_high 2 0.366000", "probe_high 2 0.36x"),
        "missing probe": good.replace("probe_high 1 0.362000 1.9 1.912000 1.0 0\n", ""),
        "no end line": good.replace("search_end_high", "search_edn_high"),
        "no low side": "\n".join(line for line in good.splitlines() if "_low" not in line) + "\n",
        "empty": "",
    }
    for name, text in broken.items():
        print(f"  {name}")
        assert text != good
        with pytest.raises(column_read.ColumnReadError):
            column_read.parse_results(text, VDD)


def test_latch_nodes_of_both_netlists():
    print("checking the latch node names of the schematic and the extracted column")
    schematic = (ROOT / "cells" / "bearf_column.spice").read_text()
    assert column_read.latch_nodes(schematic) == ("xcol.xsa.s", "xcol.xsa.sb")
    extracted = "X38 xsa_s SAE rbl VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\nX41 xsa_sb SAE VREF VDD pfet\n"
    assert column_read.latch_nodes(extracted) == ("xcol.xsa_s", "xcol.xsa_sb")
    with pytest.raises(column_read.ColumnReadError):
        column_read.latch_nodes("X1 a b c d nfet\n")


def test_cell_nodes_of_both_netlists():
    print("checking the cell node names of the schematic and the extracted column")
    schematic = (ROOT / "cells" / "bearf_column.spice").read_text()
    assert column_read.cell_nodes(schematic, 10) == ("xcol.xcell10.q", "xcol.xcell10.qb")
    extracted = "X44 xcell10_q WL10 BL VSS nfet\nX92 VDDA xcell10_qb xcell10_q VDD pfet\n"
    assert column_read.cell_nodes(extracted, 10) == ("xcol.xcell10_q", "xcol.xcell10_qb")
    # a row that the netlist lacks, and a neighbour's nets, must not pass
    with pytest.raises(column_read.ColumnReadError):
        column_read.cell_nodes(extracted, 5)
    with pytest.raises(column_read.ColumnReadError):
        column_read.cell_nodes("X1 xcell1_q a b c nfet\n", 10)


def test_preload_stores_zero_and_one():
    print("checking that the preload stores 0 in the stored-0 row and 1 in the stored-1 row")
    schematic = (ROOT / "cells" / "bearf_column.spice").read_text()
    lines = column_read.preload_lines(schematic)
    zero, one = column_read.ROW_ZERO, column_read.ROW_ONE
    assert f".ic v(xcol.xcell{zero}.q)=0 v(xcol.xcell{zero}.qb)={{vdd}}" in lines
    assert f".ic v(xcol.xcell{one}.q)={{vdd}} v(xcol.xcell{one}.qb)=0" in lines
    assert len([line for line in lines if line.startswith(".ic")]) == 2


def test_script_without_environment_fails():
    print("checking the command outside signoff")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "column_read.py")],
                            env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "margin_mv" not in result.stdout


def test_model_lines_give_agreement():
    print("checking agreement of a model margin of 300 mV against 330 mV of transistors, and the reverse")
    prediction = column_read.bearf_model.Prediction(
        rows=16, vdd=VDD, rbl_high=1.9, rbl_low=0.5, latch_low=0.9, d_high=0.32, d_low=0.65, offset=0.02,
        margin_high=0.30, margin_low=0.67, margin=0.30, margin_3sigma=None, error_rate_log10=None)
    lines = column_read.model_lines(prediction, 0.33, None, 2.5)
    assert "agreement_pct = 9.09" in lines and "high_agreement_pct = 9.09" in lines
    assert "model_margin_high_mv = 300.0" in lines and "model_margin_low_mv = 670.0" in lines
    assert "model_margin_mv = 300.0" in lines and "model_cpu_s = 2.5" in lines
    assert "binding_side_agrees = 1" in lines
    reverse = column_read.model_lines(prediction, 0.27, None, 2.5)
    assert "agreement_pct = 11.11" in reverse and "high_agreement_pct = 11.11" in reverse
    with pytest.raises(ValueError):
        column_read.model_lines(prediction, 0.0, None, 2.5)


def test_stub_full_low_side_search(tmp_path):
    print("checking a low side searched in full from its seed, flip at 420.3 mV under a high side at 366.3 mV")
    text = run_stub(tmp_path, 0.3663, 0.4203, full_low=True)
    figures = column_read.parse_results(text, VDD, full_low=True)
    assert probes_of(text, "low")[0] == pytest.approx(NOMINAL - CLAMP, abs=1e-4)
    assert 0.4183 <= figures["shift_low"] < 0.4203
    assert figures["margin"] == figures["shift_high"]
    with pytest.raises(column_read.ColumnReadError, match="high side's shift"):
        column_read.parse_results(text, VDD)


def test_full_low_side_must_be_found():
    print("checking that a low side searched in full may not stop at a check")
    text = output_text(HIGH, [(0.5, 1)], main={"seed_low": 0.5}, low_status=column_read.CHECKED)
    with pytest.raises(column_read.ColumnReadError, match="unknown search status"):
        column_read.parse_results(text, VDD, full_low=True)


def test_low_side_agreement_line():
    print("checking the low-side agreement of a searched low side, 320 mV of model against 300 mV")
    prediction = column_read.bearf_model.Prediction(
        rows=16, vdd=VDD, rbl_high=1.9, rbl_low=0.5, latch_low=0.9, d_high=0.37, d_low=0.30, offset=0.02,
        margin_high=0.35, margin_low=0.32, margin=0.32, margin_3sigma=None, error_rate_log10=None)
    lines = column_read.model_lines(prediction, 0.40, 0.30, 1.0)
    assert "low_agreement_pct = 6.67" in lines and "high_agreement_pct = 12.50" in lines
    assert "agreement_pct = 6.67" in lines
    assert not any(line.startswith("low_agreement") for line in column_read.model_lines(prediction, 0.30, None, 1.0))


def side_prediction(margin_high, margin_low):
    return column_read.bearf_model.Prediction(
        rows=16, vdd=VDD, rbl_high=1.9, rbl_low=0.5, latch_low=0.9, d_high=0.37, d_low=0.30, offset=0.02,
        margin_high=margin_high, margin_low=margin_low, margin=min(margin_high, margin_low), margin_3sigma=None,
        error_rate_log10=None)


def test_binding_side_in_both_orders():
    print("checking the binding side where the model and the transistors pick the same and the other side")
    # transistors: stored-1 side binds at 312 mV; the model puts it at 518 mV and binds on stored-0
    wrong = column_read.model_lines(side_prediction(0.35, 0.518), 0.36, 0.312, 1.0)
    assert "binding_side = 1" in wrong and "model_binding_side = 0" in wrong
    assert "binding_side_agrees = 0" in wrong
    assert "agreement_pct = 12.18" in wrong and "low_agreement_pct = 66.03" in wrong
    # the same sample with the model right about the side
    right = column_read.model_lines(side_prediction(0.35, 0.30), 0.36, 0.312, 1.0)
    assert "binding_side = 1" in right and "model_binding_side = 1" in right
    assert "binding_side_agrees = 1" in right
    # the stored-0 side binds where the stored-1 side was only checked, and the model says stored-1
    checked = column_read.model_lines(side_prediction(0.35, 0.30), 0.36, None, 1.0)
    assert "binding_side = 0" in checked and "binding_side_agrees = 0" in checked


def test_probe_without_sae_fails_the_run(tmp_path):
    print("checking a stub whose third read has no SAE, so its probe has no measure of its own")
    text = run_stub(tmp_path, 0.3663, 0.65, silent=2)
    assert column_read.log_failure(0, text) is not None
    assert f"search_end_high {column_read.SAE_MISSING}" in text
    with pytest.raises(column_read.ColumnReadError, match="SAE did not fire"):
        column_read.parse_results(text, VDD)


def test_failed_measure_in_log_fails():
    print("checking that a failed measure, an error line or an exit code voids the run")
    clean = "No. of Data Rows : 108\nt_sae = 2.1e-08\nsearch_end_high 1 6\n"
    assert column_read.log_failure(0, clean) is None
    measure = clean + "\n meas tran t_sae when v(sae)=0.9 rise=1 td=1.2e-07 failed!\n"
    assert "failed" in column_read.log_failure(0, measure)
    error = clean + "Error: measure  t_sae  when(WHEN) : out of interval\n"
    assert "out of interval" in column_read.log_failure(0, error)
    assert column_read.log_failure(1, clean) == "exit code 1"


def test_failed_measure_fixture_fails():
    print("checking the log of a failed measure from ngspice itself")
    log = (ROOT / "tests" / "cases" / "failed_measure.log").read_text()
    assert column_read.log_failure(0, log) is not None



# Newton iterations of the slice's session

def test_newton_iterations_known_count():
    print("reading a known iteration count among other lines")
    text = "Transient iterations = 6000\nTotal iterations = 6600\nmain_result 1 2\n"
    assert column_read.newton_iterations(text) == 6600


@pytest.mark.parametrize("text", ["no count here\n", "Total iterations = many\n",
                                  "Total iterations = 10\nTotal iterations = 20\n"])
def test_newton_iterations_missing_garbled_or_doubled_fails(text):
    print(f"expecting no iteration count from {text!r}")
    with pytest.raises(column_read.ColumnReadError):
        column_read.newton_iterations(text)


def test_stub_session_prints_one_iteration_count(tmp_path):
    print("checking that the control block prints one count for both transients")
    text = run_stub(tmp_path, 0.3663, 0.65)
    assert column_read.newton_iterations(text) > 0
