import importlib.util
import os
import re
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


# energy deck and figure

def test_energy_deck():
    deck = latch_bench.energy_deck(latch_bench.STORAGE["hg_dice_1"], 1)
    lines = deck.splitlines()
    assert lines[0] == "latch write energy of 1 over 0, GATE high 1000 ps"
    assert "vd d 0 pwl(0.0000n 0 4.0000n 0 4.0200n {supply})" in lines
    assert ("vgate gate 0 pwl(0.0000n 0 0.2000n 0 0.2200n {supply} 3.2000n {supply} 3.2200n 0 "
            "4.9900n 0 5.0100n {supply} 5.9900n {supply} 6.0100n 0)") in lines
    assert ".ic v(xdut.x0)=0 v(xdut.x1)={supply} v(xdut.x2)=0 v(xdut.x3)={supply}" in lines
    assert ".tran 1p 8.1000n" in lines
    assert ".meas tran charge integ i(vdd) from=3.9000n to=8.0000n" in lines
    assert ".meas tran quiet_before avg i(vdd) from=3.6000n to=3.9000n" in lines
    assert ".meas tran quiet_after avg i(vdd) from=7.8000n to=8.0000n" in lines
    assert ".meas tran end_x1 find v(xdut.x1) at=8.0000n" in lines
    kit = latch_bench.energy_deck(latch_bench.STORAGE[latch_bench.KIT_LATCH], 0).splitlines()
    assert ".ic v(xdut.qint)={supply}" in kit
    assert ".meas tran end_qint find v(xdut.qint) at=8.0000n" in kit


# a write window of 3.9 to 8.0 ns
START, STOP = 3.9e-9, 8.0e-9


def pulse_measures(leakage_before=1e-9, leakage_after=1e-9):
    """i(vdd) measures of a 100 uA, 1 ns pulse over the given leakage on either side."""
    length = STOP - START
    leaked = (leakage_before + leakage_after) / 2 * length
    return {"charge": -(100e-6 * 1e-9 + leaked), "quiet_before": -leakage_before, "quiet_after": -leakage_after}


def test_energy_of_a_current_pulse():
    # 100 uA for 1 ns from 1.2 V is 120 fJ, over a leakage of 1 nA
    assert latch_bench.write_energy(pulse_measures(), 1.2, START, STOP, 0) == pytest.approx(120.0, rel=1e-9)


def test_energy_of_writing_a_one_leaves_out_the_load():
    # q rising takes 23.4 fF times 1.2 V from the supply, 33.7 fJ on top of the 120 fJ pulse
    values = pulse_measures()
    values["charge"] -= 23.4e-15 * 1.2
    assert latch_bench.write_energy(values, 1.2, START, STOP, 1) == pytest.approx(120.0, rel=1e-9)


def test_energy_with_uneven_leakage():
    # 1 and 3 nA on either side are taken off as 2 nA over the whole window
    values = pulse_measures(1e-9, 3e-9)
    assert latch_bench.write_energy(values, 1.2, START, STOP, 0) == pytest.approx(120.0, rel=1e-9)


@pytest.mark.parametrize("side", ["quiet_before", "quiet_after"])
def test_energy_with_current_left_at_a_window_end_fails(side):
    # 10 uA still flows at one end of the window, where 1 nA leaks at the other
    values = pulse_measures()
    values[side] = -10e-6
    with pytest.raises(latch_bench.BenchError, match="does not hold exactly one write"):
        latch_bench.write_energy(values, 1.2, START, STOP, 0)


@pytest.mark.parametrize("step, fails", [(4.8e-7, False), (5.0e-7, True)])
def test_energy_at_the_leakage_share(step, fails):
    # 120 fJ allows 1.2 fJ of doubt, which is half a step of 488 nA over 4.1 ns at 1.2 V
    values = pulse_measures(1e-9, 1e-9 + step)
    if fails:
        with pytest.raises(latch_bench.BenchError, match="does not hold exactly one write"):
            latch_bench.write_energy(values, 1.2, START, STOP, 0)
    else:
        assert latch_bench.write_energy(values, 1.2, START, STOP, 0) == pytest.approx(120.0, rel=1e-9)


@pytest.mark.parametrize("name", latch_bench.ENERGY_MEASURES)
def test_energy_with_a_measure_missing_fails(name):
    values = pulse_measures()
    del values[name]
    with pytest.raises(latch_bench.BenchError, match=f"no value for {name}"):
        latch_bench.write_energy(values, 1.2, START, STOP, 0)


def test_negative_energy_fails():
    values = pulse_measures()
    values["charge"] = -values["charge"]
    with pytest.raises(latch_bench.BenchError, match="negative"):
        latch_bench.write_energy(values, 1.2, START, STOP, 0)


def test_point_from_text():
    point = latch_bench.point_from_text("fs,1.08,-40")
    assert (point.name, point.process, point.vdd, point.temp) == ("fs_1.08V_-40C", "fs", 1.08, -40.0)


@pytest.mark.parametrize("text", ["fs,1.08", "nokit,1.08,25", "fs,high,25"])
def test_point_from_bad_text(text):
    with pytest.raises(Exception, match="PROCESS,VDD,TEMP|not a corner"):
        latch_bench.point_from_text(text)


# recorded ngspice output through a stand-in ngspice

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    output = tmp_path / "output.txt"
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\ncat {output}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    return output


@pytest.fixture
def replay(tmp_path, stand_in):
    def probe(text):
        stand_in.write_text(text)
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


@pytest.fixture
def replay_energy(tmp_path, stand_in):
    def energy(text):
        stand_in.write_text(text)
        bench = latch_bench.Bench(tmp_path / "runs")
        target = latch_bench.targets_for(["hg_dice_1"])[0]
        return bench.energy(target, TYP, 1)
    return energy


def recorded_energy():
    return (CASES / "latch_bench_energy.txt").read_text()


def test_recorded_energy(replay_energy):
    # 97.6568 fC from 1.2 V, less 0.377 nA of leakage over 4.1 ns and the 23.4 fF load taken to 1.2 V
    assert replay_energy(recorded_energy()) == pytest.approx(117.1863 - 33.696, abs=1e-4)


def test_energy_of_a_value_not_written(replay_energy):
    text = recorded_energy().replace("end_q               =  1.200000e+00", "end_q               =  5.430471e-08")
    with pytest.raises(latch_bench.BenchError, match="energy1: 1 not written"):
        replay_energy(text)


def test_energy_run_with_current_left(replay_energy):
    text = recorded_energy().replace("quiet_after         =  -3.622565e-10", "quiet_after         =  -2.5e-06")
    with pytest.raises(latch_bench.BenchError, match="energy1: supply current 2500 nA"):
        replay_energy(text)


# one real run of the kit latch

def test_kit_latch_writes(tmp_path):
    bench = latch_bench.Bench(tmp_path)
    target = latch_bench.targets_for([latch_bench.KIT_LATCH])[0]
    assert bench.probe(target, TYP, 1, latch_bench.HIGH_PS, tmp_path / "write1_00")
    assert bench.runs == 1
    assert (tmp_path / "write1_00" / ".spiceinit").read_text().endswith("set num_threads=1\n")


def test_dice_latch_write_energy(tmp_path, capsys):
    bench = latch_bench.Bench(tmp_path)
    targets = latch_bench.targets_for(["hg_dice_1"])
    points = latch_bench.corner_points(["typ"])
    assert latch_bench.run_energy(bench, targets, points, 2)
    assert bench.runs == 2

    line = capsys.readouterr().out.strip()
    found = re.fullmatch(r"energy hg_dice_1 typ \(tt, 1.2 V, 25 C\): 0 (\S+) fJ, 1 (\S+) fJ, mean (\S+) fJ", line)
    assert found, line
    for energy in map(float, found.groups()):
        assert 10.0 < energy < 3000.0

    # the storage and q end at the written value
    for new in (0, 1):
        expected = latch_bench.levels(latch_bench.STORAGE["hg_dice_1"], new)
        names = [f"end_{latch_bench.measure_name(node)}" for node in expected]
        log = (tmp_path / "hg_dice_1" / "typ" / f"energy{new}" / f"energy{new}.log").read_text()
        values = latch_bench.schematic_delay.parse_measures(log, names, positive=False)
        assert latch_bench.settled(values, expected, 1.2, "end")


def test_write_energy_against_a_finer_step(tmp_path):
    # a second run at half the time step must agree within 1 %
    bench = latch_bench.Bench(tmp_path)
    target = latch_bench.targets_for(["hg_dice_1"])[0]
    point = latch_bench.corner_points(["typ"])[0]
    coarse = bench.energy(target, point, 1)

    storage = latch_bench.STORAGE["hg_dice_1"]
    deck = latch_bench.prepare(latch_bench.energy_deck(storage, 1, step_ps=0.5), target.netlist, "hg_dice_1", point)
    values = bench.run(deck, tmp_path / "fine", latch_bench.ENERGY_MEASURES, positive=False)
    start, stop = latch_bench.energy_window()
    fine = latch_bench.write_energy(values, point.vdd, start * 1e-9, stop * 1e-9, 1)
    assert coarse == pytest.approx(fine, rel=0.01)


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
