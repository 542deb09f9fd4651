import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("latch_bench", ROOT / "tools" / "latch_bench.py")
latch_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(latch_bench)
DelayError = latch_bench.DelayError
Search = latch_bench.Search

SLOW = latch_bench.Point("slow", "ss", 1.08, 125.0)
TYP = latch_bench.Point("typ", "tt", 1.2, 25.0)


def threshold(least, calls):
    def writes(width):
        calls.append(width)
        return width >= least
    return writes


# bisection

@pytest.mark.parametrize("least", [60.0, 700.0])
def test_bisection(least):
    # the first probe (200 ps) writes for 60 ps and fails for 700 ps
    calls = []
    search = latch_bench.least_width(threshold(least, calls))
    assert calls[0] == latch_bench.HIGH_PS
    assert (calls[1] >= least) == (least == 60.0)
    assert len(calls) == latch_bench.STEPS + 1
    assert least <= search.written < least * 1.01
    assert search.failed < least
    assert search.text() == f"{search.written:.1f} ps"


def test_high_bound_does_not_write():
    calls = []
    search = latch_bench.least_width(threshold(5000.0, calls))
    assert calls == [latch_bench.HIGH_PS]
    assert search.written is None
    assert search.text() == "no write"


def test_every_probe_writes():
    search = latch_bench.least_width(threshold(1.0, []))
    assert search.failed is None
    assert search.text().startswith("<= ")


# picks

@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two(order):
    pair = [Search(120.0, 119.0), Search(340.0, 338.0)][::order]
    assert latch_bench.worst(pair).written == 340.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_with_no_write(order):
    pair = [Search(120.0, 119.0), Search(None, None)][::order]
    assert latch_bench.worst(pair).text() == "no write"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_with_untested(order):
    pair = [Search(None, None), Search(None, None, "1 not held after the setup pulse")][::order]
    assert latch_bench.worst(pair).text() == "not tested (1 not held after the setup pulse)"


# write deck

def test_write_deck():
    deck = latch_bench.write_deck(latch_bench.STORAGE["hg_dice_1"], 0, 1, 150.0)
    lines = deck.splitlines()
    assert ".ic v(xdut.x0)=0 v(xdut.x1)={supply} v(xdut.x2)=0 v(xdut.x3)={supply}" in lines
    assert ".meas tran end_x3 find v(xdut.x3) at=7.1500n" in lines
    assert ".meas tran held_q find v(q) at=4.9000n" in lines
    prepared = latch_bench.prepare(deck, "/cells/hg_dice_1.spice", "hg_dice_1", SLOW)
    assert "xdut q d gate vdd vss hg_dice_1" in prepared.splitlines()
    assert ".lib cornerMOSlv.lib mos_ss" in prepared.splitlines()


def test_point_from_text():
    point = latch_bench.point_from_text("fs,1.08,-40")
    assert (point.name, point.process, point.vdd, point.temp) == ("fs_1.08V_-40C", "fs", 1.08, -40.0)


@pytest.mark.parametrize("text", ["fs,1.08", "nokit,1.08,25", "fs,high,25"])
def test_point_from_bad_text(text):
    with pytest.raises(Exception, match="PROCESS,VDD,TEMP|not a corner"):
        latch_bench.point_from_text(text)


# recorded ngspice output through a stand-in ngspice

@pytest.fixture
def replay(tmp_path, monkeypatch):
    output = tmp_path / "output.txt"
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\ncat {output}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")

    def probe(text):
        output.write_text(text)
        bench = latch_bench.Bench(tmp_path / "runs")
        target = latch_bench.targets_for(["hg_dice_1"])[0]
        return bench.probe(target, SLOW, 1, 2000.0, tmp_path / "runs" / "write1_00")
    return probe


def recorded():
    return (CASES / "latch_bench_write.txt").read_text()


def test_recorded_write(replay):
    assert replay(recorded()) is True


def test_old_value_not_held(replay):
    text = recorded().replace("held_x1             =  1.080000e+00", "held_x1             =  6.1e-01")
    with pytest.raises(latch_bench.NotHeld, match="0 not held"):
        replay(text)


def test_old_value_kept(replay):
    text = recorded().replace("end_x0              =  1.080000e+00", "end_x0              =  2.539921e-06")
    assert replay(text) is False


def test_truncated_output(replay):
    text = recorded()
    with pytest.raises(DelayError, match="no result for end_x3, held_q, end_q"):
        replay(text[:text.index("end_x3")])


def test_garbled_output(replay):
    with pytest.raises(DelayError, match="unreadable value for end_x2"):
        replay(recorded().replace("end_x2              =  1.080000e+00", "end_x2              =  1.08O000e+00"))


def test_failed_measure(replay):
    text = recorded().replace("end_q               =  1.080000e+00", "end_q               =   failed")
    with pytest.raises(DelayError, match="failed measure"):
        replay(text)


def test_no_output(replay):
    with pytest.raises(DelayError, match="no result for held_x0"):
        replay("")


# one real run of the kit latch

def test_kit_latch_writes(tmp_path):
    bench = latch_bench.Bench(tmp_path)
    target = latch_bench.targets_for([latch_bench.KIT_LATCH])[0]
    assert bench.probe(target, TYP, 1, latch_bench.HIGH_PS, tmp_path / "write1_00")
    assert bench.runs == 1
    assert (tmp_path / "write1_00" / ".spiceinit").read_text().endswith("set num_threads=1\n")


# voltages and charges

def test_levels_may_be_zero_or_negative():
    text = "held_x0 = -5.157074e-05\nend_x0 = 0\n"
    values = latch_bench.schematic_delay.parse_measures(text, ["held_x0", "end_x0"], positive=False)
    assert values == {"held_x0": -5.157074e-05, "end_x0": 0.0}


def test_level_not_a_number():
    with pytest.raises(DelayError, match="not a finite number"):
        latch_bench.schematic_delay.parse_measures("end_x0 = nan\n", ["end_x0"], positive=False)


# command line

def test_missing_netlist(tmp_path, capsys):
    assert latch_bench.main(["write", "hg_dice_1", "--netlist", str(tmp_path / "absent.spice")]) == 1
    assert "absent.spice" in capsys.readouterr().err


def test_cell_without_storage(capsys):
    assert latch_bench.main(["gate", "sg13g2_inv_1"]) == 1
    assert "no storage nodes known" in capsys.readouterr().err
