"""Tests of the implant enclosure check on small layouts with known answers"""
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "check_implants.py"
CASES = ROOT / "tests" / "cases" / "implants"

# Types out a case, one box a line ("layer x0 y0 x1 y1" in um, "cell NAME" starts
# another top cell), as GDS with the kit's layer numbers
WRITER = r"""
import sys
import klayout.db as db
LAYERS = {"diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44), "met1": (68, 20),
          "poly": (66, 20), "npc": (95, 20)}
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("case")
for line in open(sys.argv[1]):
    words = line.split("#")[0].split()
    if not words:
        continue
    if words[0] == "cell":
        cell = layout.create_cell(words[1])
        continue
    x0, y0, x1, y1 = (int(round(float(v) * 1000)) for v in words[1:])
    cell.shapes(layout.layer(*LAYERS[words[0]])).insert(db.Box(x0, y0, x1, y1))
layout.write(sys.argv[2])
"""


def python_exe():
    path = os.environ.get("PYTHON_EXE")
    if not path:
        pytest.fail("PYTHON_EXE, a Python with the klayout module, is not set")
    return path


def gds(tmp_path, case):
    target = tmp_path / (case + ".gds")
    subprocess.run([python_exe(), "-c", WRITER, str(CASES / (case + ".txt")), str(target)], check=True)
    return target


def check(*paths):
    result = subprocess.run([python_exe(), str(SCRIPT)] + [str(p) for p in paths],
                            capture_output=True, text=True)
    return result.returncode, result.stdout


def found(stdout):
    """(rule, (x0, y0, x1, y1)) of every violation line"""
    items = []
    for line in stdout.splitlines():
        if " from (" in line:
            rule = line.split()[2].rstrip(":")
            numbers = line.split(" from (")[1].replace(")", "").replace(" to (", ",").split(",")
            items.append((rule, tuple(float(v) for v in numbers)))
    return items


def test_clean_case_passes(tmp_path):
    status, stdout = check(gds(tmp_path, "clean"))
    assert status == 0, stdout
    assert found(stdout) == []
    assert "case: 0 violations" in stdout
    assert stdout.strip().endswith("PASS")


def test_flush_rail_gives_both_ends(tmp_path):
    status, stdout = check(gds(tmp_path, "flush_rail"))
    assert status == 1
    assert found(stdout) == [("psd.5a", (0.0, -0.145, 0.125, 0.145)), ("psd.5a", (4.605, -0.145, 4.73, 0.145))]
    assert stdout.strip().endswith("FAIL")


def test_short_enclosures_give_their_bands(tmp_path):
    status, stdout = check(gds(tmp_path, "short"))
    assert status == 1
    # 0.12 um leaves a 5 nm band; flush leaves 0.125 um; 0.065 um leaves 0.06 um
    assert found(stdout) == [
        ("nsd.5a", (4.94, 0.0, 5.0, 0.5)),
        ("nsd.5a", (2.0, 0.375, 3.0, 0.5)),
        ("psd.5a", (0.0, 0.0, 0.005, 0.5)),
    ]
    assert "case: 3 violations" in stdout


def test_only_butting_edges_are_excused(tmp_path):
    # The top band of the butting diffusion is excused within 0.125 um of the butting edge only
    status, stdout = check(gds(tmp_path, "near_not_butting"))
    assert status == 1
    assert found(stdout) == [
        ("nsd.5a", (2.55, 0.0, 2.65, 0.5)),
        ("psd.5a", (2.4, 0.0, 2.5, 0.5)),
        ("psd.5a", (0.0, 0.475, 0.475, 0.5)),
    ]


def test_npc_near_or_over_a_gate_fails(tmp_path):
    status, stdout = check(gds(tmp_path, "npc_gate"))
    assert status == 1
    # 0.085 um above, an overlap, 0 um, 0.0849 um at a corner (two edge pairs) and 0.085 um
    # to the left fail; 0.09 um above, 0.0905 um at a corner and npc over field poly pass
    assert found(stdout) == [
        ("npc.4", (12.55, -0.067, 12.61, 0.007)),
        ("npc.4", (12.543, -0.06, 12.617, 0.0)),
        ("npc.4", (18.315, 0.02, 18.4, 0.45)),
        ("npc.4", (6.4, 0.45, 6.55, 0.5)),
        ("npc.4", (0.37, 0.5, 0.58, 0.585)),
        ("npc.4", (9.31, 0.5, 9.64, 0.5)),
    ]
    lines = [line for line in stdout.splitlines() if " from (" in line]
    assert [line.split(" npc.4: ")[1].split(" from (")[0] for line in lines] == [
        "npc is 0.0849 um from a gate, less than 0.090 um,",
        "npc is 0.0849 um from a gate, less than 0.090 um,",
        "npc is 0.0850 um from a gate, less than 0.090 um,",
        "npc overlaps a gate",
        "npc is 0.0850 um from a gate, less than 0.090 um,",
        "npc is 0.0000 um from a gate, less than 0.090 um,",
    ]
    assert "case: 6 violations" in stdout
    assert stdout.strip().endswith("FAIL")


def test_every_layout_is_judged_and_the_worst_status_kept(tmp_path):
    clean, flush = gds(tmp_path, "clean"), gds(tmp_path, "flush_rail")
    for order in ((clean, flush), (flush, clean)):
        status, stdout = check(*order)
        assert status == 1
        assert len(found(stdout)) == 2
        assert stdout.count("violations") == 2
    status, stdout = check(flush, tmp_path / "missing.gds")
    assert status == 2
    assert len(found(stdout)) == 2
    assert stdout.strip().endswith("ERROR")


def test_missing_layout_fails(tmp_path):
    status, stdout = check(tmp_path / "missing.gds")
    assert status == 2
    assert "no such layout" in stdout


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text((CASES / "clean.txt").read_text())
    status, stdout = check(garbled)
    assert status == 2
    assert "can't read the layout" in stdout


def test_layout_without_diffusion_fails(tmp_path):
    status, stdout = check(gds(tmp_path, "metal_only"))
    assert status == 2
    assert "no diffusion or tap" in stdout


def test_two_top_cells_fail(tmp_path):
    status, stdout = check(gds(tmp_path, "two_tops"))
    assert status == 2
    assert "2 top cells" in stdout


def test_no_layout_given_fails():
    status, _ = check()
    assert status == 2
