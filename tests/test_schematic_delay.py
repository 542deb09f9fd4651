import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DECK = ROOT / "cells" / "hg_dly2_1" / "delay.sp"
NAMES = ["tplh", "tphl", "rise_slew", "fall_slew", "delay"]

spec = importlib.util.spec_from_file_location("schematic_delay", ROOT / "tools" / "schematic_delay.py")
schematic_delay = importlib.util.module_from_spec(spec)
spec.loader.exec_module(schematic_delay)
DelayError = schematic_delay.DelayError


def good_text():
    return (CASES / "schematic_delay_typ.txt").read_text()


# parser

def test_good_output():
    values = schematic_delay.parse_measures(good_text(), NAMES)
    assert list(values) == NAMES
    assert values["tplh"] == pytest.approx(388.0281e-12)
    assert values["tphl"] == pytest.approx(410.8419e-12)
    assert values["fall_slew"] == pytest.approx(86.29416e-12)
    assert values["delay"] == pytest.approx(399.435e-12)


def test_truncated_output():
    text = good_text()
    cut = text[:text.index("fall_slew")]
    with pytest.raises(DelayError, match="fall_slew"):
        schematic_delay.parse_measures(cut, NAMES)


def test_failed_measure():
    text = (CASES / "schematic_delay_failed.txt").read_text()
    with pytest.raises(DelayError, match="failed measure"):
        schematic_delay.parse_measures(text, NAMES)


def test_failed_measure_reported_only_on_stderr():
    text = good_text() + "\nError: measure  tplh  trig(TARG) : out of interval\n"
    with pytest.raises(DelayError, match="failed measure"):
        schematic_delay.parse_measures(text, NAMES)


def test_garbled_value():
    text = good_text().replace("3.880281e-10", "3.88028le-10")
    with pytest.raises(DelayError, match="unreadable value for tplh"):
        schematic_delay.parse_measures(text, NAMES)


@pytest.mark.parametrize("value", ["0", "-1e-15", "nan"])
def test_time_not_positive(value):
    text = good_text().replace("3.880281e-10", value)
    with pytest.raises(DelayError, match="not a positive time"):
        schematic_delay.parse_measures(text, NAMES)


def test_smallest_positive_time():
    text = good_text().replace("3.880281e-10", "1e-15")
    assert schematic_delay.parse_measures(text, NAMES)["tplh"] == 1e-15


def test_measure_twice():
    text = good_text() + "tplh = 3.9e-10\n"
    with pytest.raises(DelayError, match="twice"):
        schematic_delay.parse_measures(text, NAMES)


# deck and corners

def test_deck_measures():
    assert schematic_delay.deck_measures(DECK.read_text()) == NAMES


def test_deck_without_measures():
    with pytest.raises(DelayError, match="no .meas"):
        schematic_delay.deck_measures("title\n.end\n", "empty.sp")


def test_corner_table():
    corners = schematic_delay.load_corners()
    assert corners["typ"] == ("tt", 1.2, 25.0)
    assert corners["slow"] == ("ss", 1.08, 125.0)


def test_corner_table_missing(tmp_path):
    with pytest.raises(DelayError, match="missing.toml"):
        schematic_delay.load_corners(tmp_path / "missing.toml")


def test_prepare_slow_kit_deck():
    text = schematic_delay.prepare_deck(DECK.read_text(), "/kit/cells.spice", "sg13g2_dlygate4sd3_1",
                                        "ss", 1.08, 125.0)
    lines = text.splitlines()
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    assert ".include /kit/cells.spice" in lines
    assert ".param supply=1.08" in lines
    assert ".temp 125" in lines
    assert "xdut x a vdd vss sg13g2_dlygate4sd3_1" in lines


def test_prepare_deck_without_temp():
    text = "\n".join(line for line in DECK.read_text().splitlines() if not line.startswith(".temp"))
    with pytest.raises(DelayError, match="one .temp line, found 0"):
        schematic_delay.prepare_deck(text, "cell.spice", "hg_dly2_1", "tt", 1.2, 25.0, "delay.sp")


# runner

def test_missing_netlist(tmp_path, capsys):
    missing = tmp_path / "absent.spice"
    assert schematic_delay.main(["hg_dly2_1", "--netlist", str(missing)]) != 0
    assert "absent.spice" in capsys.readouterr().err


def test_netlist_without_subckt(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other X A VDD VSS\n.ends\n")
    with pytest.raises(DelayError, match="no .subckt hg_dly2_1"):
        schematic_delay.simulate(netlist, "hg_dly2_1", "typ", tmp_path / "run")


def test_ngspice_exit_status(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'tplh = 1e-10'\nexit 3\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    netlist = ROOT / "cells" / "hg_dly2_1" / "hg_dly2_1.spice"
    with pytest.raises(DelayError, match="status 3"):
        schematic_delay.simulate(netlist, "hg_dly2_1", "typ", tmp_path / "run")


def test_hg_dly2_1_typ(tmp_path):
    netlist = ROOT / "cells" / "hg_dly2_1" / "hg_dly2_1.spice"
    values = schematic_delay.simulate(netlist, "hg_dly2_1", "typ", tmp_path / "run")
    assert 380e-12 < values["delay"] < 420e-12
    assert (tmp_path / "run" / ".spiceinit").read_text().endswith("set num_threads=1\n")
