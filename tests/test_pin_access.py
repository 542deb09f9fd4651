import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BAR = CASES / "pin_access_bar" / "hg_case_bar.lef"
NEAR = CASES / "pin_access_near" / "hg_case_near.lef"
PAD = CASES / "pin_access_pad" / "hg_case_pad.lef"
GARBLED = CASES / "pin_access_garbled" / "hg_case_garbled.lef"
CUT = CASES / "pin_access_garbled" / "hg_case_cut.lef"
LANE = CASES / "pin_access_lane" / "hg_case_lane.lef"
SHUT = CASES / "pin_access_lane" / "hg_case_shut.lef"

spec = importlib.util.spec_from_file_location("pin_access", ROOT / "tools" / "pin_access.py")
pin_access = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pin_access)


def run(tmp_path, *lefs, extra=(), env=None):
    words = [word for lef in lefs for word in ("--lef", str(lef))]
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "pin_access.py"), *words, "--out", str(tmp_path / "work"), *extra],
                            cwd=ROOT, capture_output=True, text=True, timeout=1800, env=env)
    return result.returncode, result.stdout.splitlines()


def test_openroad_is_on_path():
    assert shutil.which("openroad"), "OpenROAD is needed by these tests"


# committed cells

def test_every_committed_cell_passes(tmp_path):
    lefs = sorted((ROOT / "lef").glob("*.lef"))
    code, lines = run(tmp_path, *lefs)
    counts = [line for line in lines if line.startswith("hg_")]

    assert code == 0, lines
    assert {line.split()[0] for line in counts} == {lef.stem for lef in lefs}
    assert all(line.split()[2] == "14/14" for line in counts), counts
    assert lines[-1] == "PIN ACCESS PASS"


# made-up cells

def test_bar_between_obstructions_fails(tmp_path):
    code, lines = run(tmp_path, BAR)
    assert code == 1, lines
    assert lines[0].startswith("hg_case_bar A 0/14 no access point (DRT-0073) at r0_hg_case_bar ")
    assert lines[-1] == "PIN ACCESS FAIL: hg_case_bar/A"


def test_pin_just_below_via_pad_height_fails(tmp_path):
    code, lines = run(tmp_path, NEAR)
    assert code == 1, lines
    assert lines[0].startswith("hg_case_near A 0/14 no access point (DRT-0073)")
    assert lines[-1] == "PIN ACCESS FAIL: hg_case_near/A"


def test_pin_as_tall_as_via_pad_passes(tmp_path):
    code, lines = run(tmp_path, PAD)
    assert code == 0, lines
    assert lines[0] == "hg_case_pad A 14/14"
    assert lines[-1] == "PIN ACCESS PASS"
    points = (tmp_path / "work" / "round1" / "access_points.txt").read_text().splitlines()
    assert len(points) == 14 and all(line.split()[2] == "1" for line in points)


def test_failing_cell_leaves_other_cell_counted(tmp_path):
    code, lines = run(tmp_path, BAR, PAD)
    assert code == 1, lines
    assert lines[0].startswith("hg_case_bar A 0/14 ")
    assert lines[1] == "hg_case_pad A 14/14"
    assert lines[-1] == "PIN ACCESS FAIL: hg_case_bar/A"


def test_via_needs_two_clear_rows_one_way(tmp_path):
    # the detailed router tries each via with a Metal2 stub 0.7 um along the track, so the
    # bar passes with two clear rows above it and fails with one clear row either side
    code, lines = run(tmp_path, LANE, SHUT)
    assert code == 1, lines
    assert lines[0] == "hg_case_lane A 14/14"
    assert lines[1].startswith("hg_case_shut A ") and "no access point (DRT-0073)" in lines[1]
    assert lines[-1] == "PIN ACCESS FAIL: hg_case_shut/A"


# inputs that cannot be checked

def test_missing_lef_fails(tmp_path):
    code, lines = run(tmp_path, CASES / "pin_access_pad" / "hg_case_none.lef")
    assert code == 2
    assert lines[-1].startswith("PIN ACCESS FAIL: ") and "cannot read" in lines[-1]


def test_garbled_lef_fails_in_openroad(tmp_path):
    code, lines = run(tmp_path, GARBLED)
    assert code == 2
    assert lines[-1].startswith("PIN ACCESS FAIL: openroad exit 1") and "ODB-0292" in lines[-1]


def test_cut_lef_fails(tmp_path):
    code, lines = run(tmp_path, CUT)
    assert code == 2
    assert lines[-1] == f"PIN ACCESS FAIL: {CUT}: MACRO hg_case_cut is not closed"


def test_missing_openroad_fails(tmp_path):
    code, lines = run(tmp_path, PAD, env={**os.environ, "PATH": str(tmp_path)})
    assert code == 2
    assert lines[-1] == "PIN ACCESS FAIL: openroad is not on PATH"


def test_wrong_platform_fails(tmp_path):
    code, lines = run(tmp_path, PAD, extra=["--platform", str(tmp_path / "nokit")])
    assert code == 2
    assert lines[-1].startswith("PIN ACCESS FAIL: ") and "is missing" in lines[-1]


# log reading

def test_pattern_error_marks_every_pin_of_the_instance():
    log = "[ERROR DRT-0085] Valid access pattern combination not found for \nr4_hg_dice_1\nError: pin_access.tcl, 8 DRT-0085\n"
    connected = [("r4_hg_dice_1", "Q"), ("r4_hg_dice_1", "GATE"), ("r5_hg_dice_1", "Q")]
    failures = pin_access.read_failures(log, connected)
    assert failures == {("r4_hg_dice_1", "Q"): pin_access.NO_PATTERN, ("r4_hg_dice_1", "GATE"): pin_access.NO_PATTERN}


def test_pattern_error_naming_unknown_instance_fails():
    log = "[ERROR DRT-0085] Valid access pattern combination not found for \nr9_other\nError: pin_access.tcl, 8 DRT-0085\n"
    with pytest.raises(pin_access.CheckError):
        pin_access.read_failures(log, [("r4_hg_dice_1", "Q")])


def test_stop_without_named_pin_fails():
    with pytest.raises(pin_access.CheckError):
        pin_access.read_failures("[ERROR DRT-0073] No access point\nError: pin_access.tcl, 8 DRT-0073\n", [("r0_hg_case_bar", "A")])
