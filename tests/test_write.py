import sys
import threading
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import sizing

from hullguard import write
from hullguard.char.spice import Counter, kit_dir
from hullguard.strike import read_latch
from hullguard.write import PS, Bench, WriteError, range_width, settle_time

VDD = 1.2
TIME = np.linspace(0.0, 4e-9, 401)


def ramp_to(final, at):
    """From 0 V to final in 100 ps, starting at the given time."""
    return np.clip((TIME - at) / 100e-12, 0.0, 1.0) * final


@pytest.mark.parametrize("share, settles", [(0.0999, True), (0.1001, False)])
def test_settle_just_inside_and_outside_the_tolerance(share, settles):
    waves = {"x0": ramp_to(VDD * (1 - share), 1e-9)}
    if settles:
        assert settle_time(TIME, waves, {"x0": 1}, VDD, 0.5e-9) > 0.5e-9
    else:
        with pytest.raises(WriteError, match="does not settle"):
            settle_time(TIME, waves, {"x0": 1}, VDD, 0.5e-9)


def test_node_that_never_settles_fails():
    waves = {"x0": np.full_like(TIME, 0.5 * VDD)}
    with pytest.raises(WriteError, match="x0 does not settle"):
        settle_time(TIME, waves, {"x0": 0}, VDD, 0.0)


def test_settle_time_against_a_hand_figure():
    # the ramp from 0 V enters the band at 0.9 of the supply, 90 ps after it starts
    waves = {"x0": ramp_to(VDD, 1e-9)}
    assert settle_time(TIME, waves, {"x0": 1}, VDD, 0.5e-9) == pytest.approx(590e-12, abs=1e-13)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_settle_time_is_that_of_the_last_node_in_both_orders(order):
    entries = [("x0", ramp_to(VDD, 1e-9)), ("x1", ramp_to(VDD, 2e-9))]
    waves = dict(entries[index] for index in order)
    assert settle_time(TIME, waves, {"x0": 1, "x1": 1}, VDD, 0.0) == pytest.approx(2.09e-9, abs=1e-13)


def test_swing_against_a_hand_figure():
    # writing 1: X0 rises to 0.9 V of 1.2 V, X1 falls to 0.6 V, so X1 has covered half its swing
    ends = {"X0": 0.9, "X1": 0.6}
    assert write.swing(ends, {"X0": 1, "X1": 0}, VDD) == pytest.approx(0.5)


@pytest.mark.parametrize("threshold", [300e-12, 1500e-12])
def test_least_width_lands_just_over_the_threshold(threshold):
    found = write.least_width(lambda width: width >= threshold)
    assert threshold <= found <= threshold * (write.HIGH / write.LOW) ** (1 / 2 ** write.STEPS) * 1.0001


def test_least_width_of_a_latch_that_never_writes_is_none():
    assert write.least_width(lambda width: False) is None


def cell_file(tmp_path, text):
    path = tmp_path / "hg_dice_1.toml"
    path.write_text('[strike]\nstorage = {X0 = 1, X1 = 0, X2 = 1, X3 = 0}\n' + text)
    return path


def test_range_width_read_from_the_cell_file(tmp_path):
    width, storage = range_width(cell_file(tmp_path, "[write]\nrange_width_ps = 250\n"))
    assert width == pytest.approx(250 * PS) and storage["X0"] == 1


@pytest.mark.parametrize("text", ["", "[write]\n", "[write]\nrange_width_ps = -5\n",
                                  "[write]\nrange_width_ps = \"wide\"\n", "[write\nrange_width_ps = 250\n"])
def test_missing_or_garbled_range_width_fails(tmp_path, text):
    with pytest.raises(WriteError):
        range_width(cell_file(tmp_path, text))


def test_missing_cell_file_fails(tmp_path):
    with pytest.raises(WriteError, match="not found"):
        range_width(tmp_path / "none.toml")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert write.main(["hg_dice_1"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def typical(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit_dir() / 'libs.tech' / 'ngspice' / 'models' / 'cornerMOSlv.lib'} mos_tt\n.temp 25\n")
    return Bench(header, VDD, tmp_path / "runs", Counter(), threading.BoundedSemaphore(2))


def schematic(tmp_path, factors):
    netlist = tmp_path / "hg_dice_1.spice"
    netlist.write_text(sizing.scaled((ROOT / "cells" / "hg_dice_1" / "hg_dice_1.spice").read_text(),
                                     "hg_dice_1", factors))
    return read_latch("hg_dice_1", netlist, {"X0": 1, "X1": 0, "X2": 1, "X3": 0})


def test_latch_written_by_a_long_pulse_settles_within_it(tmp_path):
    latch = schematic(tmp_path, {"storage": 1.0, "gate": 2.0, "driver": 1.5})
    found = typical(tmp_path).write(latch, 1, 2000 * PS)
    assert found.written and 0 < found.settle < 2000 * PS + write.JUDGE
    assert found.swing == pytest.approx(1.0, abs=0.01)


def test_unwritable_latch_reports_no_write(tmp_path):
    # minimum transmission gates against storage devices three times as wide
    latch = schematic(tmp_path, {"storage": 3.0, "gate": 0.1, "driver": 1.0})
    found = typical(tmp_path).write(latch, 1, 2000 * PS)
    # the long first pulse cannot store a 0 either, so the write counts as no write with no swing
    assert not found.written and found.settle is None and found.swing == 0.0
    assert write.least_width(lambda width: typical(tmp_path).write(latch, 1, width).written) is None


def test_range_width_of_the_sweep_agrees_with_this_bench(tmp_path):
    # the sweep found 176 ps the slowest write of the drawn hg_dice_1, at ss, 1.08 V, -40 C writing 1, so
    # 0.8 W writes there and half of it must not
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit_dir() / 'libs.tech' / 'ngspice' / 'models' / 'cornerMOSlv.lib'} mos_ss\n.temp -40\n")
    latch = read_latch("hg_dice_1", ROOT / "cells" / "hg_dice_1" / "hg_dice_1.spice",
                       {"X0": 1, "X1": 0, "X2": 1, "X3": 0})
    width, _ = range_width(ROOT / "cells" / "hg_dice_1" / "hg_dice_1.toml")
    results = []
    for share in (write.MARGIN, write.MARGIN / 2):
        bench = Bench(header, 1.08, tmp_path / f"runs{share:g}", Counter(), threading.BoundedSemaphore(1))
        results.append(bench.write(latch, 1, share * width).written)
    assert results == [True, False]


def test_garbled_supply_fails(monkeypatch, capsys, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    assert write.main(["hg_dice_1"]) == 1
    assert "SIGNOFF_VDD is 1.2V, not a number" in capsys.readouterr().err
