import os
import threading
from pathlib import Path

import numpy as np
import pytest

from hullguard import strike
from hullguard.char.spice import read_waves
from hullguard.strike import (FALL, KIT_LATCH, KIT_STORAGE, RISE, TOLERANCE, Bench, StrikeError, amplitude,
                              Critical, critical, least, read_latch, recovered, reference,
                              shared_reference)

ROOT = Path(__file__).resolve().parent.parent
DICE = ROOT / "cells" / "hg_dice_1" / "hg_dice_1.spice"
STORAGE = {"X0": 1, "X1": 0, "X2": 1, "X3": 0}


def kit_netlist():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


@pytest.fixture
def bench(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n.lib cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.2\n")
    return Bench(header, 1.2, tmp_path / "runs", None, threading.BoundedSemaphore(os.cpu_count() or 1))


# charge

def test_amplitude_integrates_to_the_charge():
    assert amplitude(50.0) * (FALL - RISE) == pytest.approx(50e-15)


def test_delivered_charge_is_checked_in_every_run(bench):
    dice = read_latch("hg_dice_1", DICE, STORAGE)
    assert not bench.upset(dice, 1, ["X0"], 50.0, "x0_50")


def test_charge_over_the_fall_constant_alone_fails(bench, monkeypatch):
    monkeypatch.setattr(strike, "amplitude", lambda charge: charge * 1e-15 / FALL)
    dice = read_latch("hg_dice_1", DICE, STORAGE)
    with pytest.raises(StrikeError, match="delivered"):
        bench.upset(dice, 1, ["X0"], 50.0, "x0_50")


# sense and reference, on the kit latch's schematic

def test_swapped_sense_recovers_where_the_right_one_upsets(bench):
    kit = read_latch(KIT_LATCH, kit_netlist(), KIT_STORAGE)
    assert not bench.struck(kit, 1, [("qint", False, 200.0)], "wrong_sense")
    right = critical(lambda charge: bench.upset(kit, 1, ["qint"], charge, f"right/{charge:.4g}"))
    assert not right.top and right.charge < 200.0


def test_reference_is_confirmed_below_and_above(bench):
    kit = read_latch(KIT_LATCH, kit_netlist(), KIT_STORAGE)
    qref, found = reference(bench, kit)
    assert qref == min(result.charge for result in found.values())
    assert not bench.upset(kit, 1, ["qint"], 0.9 * qref, "check_below")
    assert bench.upset(kit, 1, ["qint"], 1.1 * qref, "check_above")


# reference shared by the benches of both latches at one corner

def counted_reference(monkeypatch):
    calls = []

    def searched(bench, kit):
        calls.append(bench.header)
        return 9.5, {("qint", 1): Critical(9.5, False, 12), ("qint_b", 0): Critical(200.0, True, 2)}

    monkeypatch.setattr(strike, "reference", searched)
    return calls


def test_reference_is_searched_once_per_corner(bench, tmp_path, monkeypatch):
    calls = counted_reference(monkeypatch)
    kit = read_latch(KIT_LATCH, kit_netlist(), KIT_STORAGE)
    first = shared_reference(bench, kit, tmp_path / "store")
    second = shared_reference(bench, kit, tmp_path / "store")
    assert len(calls) == 1
    assert first[2] is False and second[2] is True
    assert second[0] == 9.5 and second[1][("qint_b", 0)].top


def test_another_corner_searches_again(bench, tmp_path, monkeypatch):
    calls = counted_reference(monkeypatch)
    kit = read_latch(KIT_LATCH, kit_netlist(), KIT_STORAGE)
    shared_reference(bench, kit, tmp_path / "store")
    slow = tmp_path / "slow.spice"
    slow.write_text(bench.header.read_text().replace("mos_tt", "mos_ss"))
    bench.header = slow
    shared_reference(bench, kit, tmp_path / "store")
    assert len(calls) == 2


def test_benches_with_their_own_header_files_share_the_search(bench, tmp_path, monkeypatch):
    calls = counted_reference(monkeypatch)
    kit = read_latch(KIT_LATCH, kit_netlist(), KIT_STORAGE)
    shared_reference(bench, kit, tmp_path / "store")
    other = tmp_path / "lihl" / "header.spice"
    other.parent.mkdir()
    other.write_text(bench.header.read_text())
    bench.header = other
    assert shared_reference(bench, kit, tmp_path / "store")[2] is True
    assert len(calls) == 1


def test_changed_model_file_searches_again(bench, tmp_path, monkeypatch):
    calls = counted_reference(monkeypatch)
    kit = read_latch(KIT_LATCH, kit_netlist(), KIT_STORAGE)
    models = tmp_path / "models"
    models.mkdir()
    (models / "inner.lib").write_text("* inner models\n")
    (models / "outer.lib").write_text(".include inner.lib\n")
    bench.header.write_text(bench.header.read_text() + f".lib {models / 'outer.lib'} mos_tt\n")
    shared_reference(bench, kit, tmp_path / "store")
    shared_reference(bench, kit, tmp_path / "store")
    (models / "inner.lib").write_text("* inner models, changed\n")
    shared_reference(bench, kit, tmp_path / "store")
    assert len(calls) == 2


def test_garbled_reference_record_fails(bench, tmp_path, monkeypatch):
    counted_reference(monkeypatch)
    kit = read_latch(KIT_LATCH, kit_netlist(), KIT_STORAGE)
    shared_reference(bench, kit, tmp_path / "store")
    record = next((tmp_path / "store").glob("*.json"))
    record.write_text('{"qref": 9.5, "found": [["qint", 1]]}\n')
    with pytest.raises(StrikeError, match="garbled"):
        shared_reference(bench, kit, tmp_path / "store")


# searches and picks

def test_reference_search_that_upsets_with_no_charge_fails():
    with pytest.raises(StrikeError, match="no charge"):
        critical(lambda charge: True)


def test_latch_that_upsets_with_no_charge_has_no_critical_charge():
    calls = []

    def upsets(charge):
        calls.append(charge)
        return True

    found = critical(upsets, held=False)
    assert found.charge == 0.0 and not found.top and calls == [0.0]


def test_search_that_recovers_at_the_top_takes_two_runs():
    calls = []
    result = critical(lambda charge: calls.append(charge) or False)
    assert result.top and result.charge == 200.0 and calls == [0.0, 200.0]


def test_search_finds_the_boundary_within_one_percent():
    result = critical(lambda charge: charge >= 23.0)
    assert not result.top and 23.0 <= result.charge < 23.0 * 1.01


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_least_in_both_orders(order):
    values = {"a": 11.3, "b": 27.5}
    assert least({name: values[name] for name in order}) == ("a", 11.3)


def test_least_of_nothing_fails():
    with pytest.raises(StrikeError):
        least({})


# recovery judge at the judging time

@pytest.mark.parametrize("offset, expected", [(TOLERANCE * 1.2 - 0.001, True), (TOLERANCE * 1.2 + 0.001, False)])
def test_recovery_judge_at_its_tolerance(offset, expected):
    time = np.linspace(0, 3.2e-9, 33)
    voltages = {"X0": np.full_like(time, 1.2 - offset), "X1": np.zeros_like(time)}
    assert recovered(time, voltages, {"X0": 1, "X1": 0}, 3.2e-9, 1.2) is expected


# broken inputs

def test_truncated_output_fails(bench, monkeypatch):
    def truncated(deck, folder, signals, counter, stop):
        text = "time " + " ".join(signals) + "\n" + "0 " + " ".join(["0"] * len(signals)) + "\n"
        text += "1e-9 " + " ".join(["0"] * len(signals)) + "\n"
        return read_waves(text, signals, "wave.txt", stop)

    monkeypatch.setattr(strike, "run", truncated)
    dice = read_latch("hg_dice_1", DICE, STORAGE)
    with pytest.raises(StrikeError, match="ends at"):
        bench.upset(dice, 1, ["X0"], 50.0, "short")


def test_netlist_without_x2_fails(tmp_path):
    netlist = tmp_path / "dice.spice"
    netlist.write_text(DICE.read_text().replace("X2", "X9"))
    with pytest.raises(StrikeError, match="no net X2"):
        read_latch("hg_dice_1", netlist, STORAGE)


def test_cell_file_without_strike_table_fails(tmp_path):
    (tmp_path / "cell.toml").write_text('name = "hg_case"\n')
    with pytest.raises(StrikeError, match="strike"):
        strike.read_cell_file(tmp_path / "cell.toml")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert strike.main(["hg_dice_1", "--kit", str(kit_netlist())]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
