import re
import threading
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from hullguard.char import bench
from hullguard.char.bench import Runner, Trace, Wave, constraint_cycles, leakage, named
from hullguard.char.cell import read_area, read_cell, read_ports
from hullguard.char.spice import CharError

NS = 1e-9
ROOT = Path(__file__).resolve().parent.parent


def trace(supply_ua, input_ua=None, output_v=None, vdd=1.2, leakage_w=1.2e-9):
    """A run of 10 ns in 1 ps steps with the given supply and input currents (functions of time in ns)."""
    time = np.linspace(0, 10 * NS, 10001)
    nanoseconds = time / NS
    cell = SimpleNamespace(node=str.lower, output="X", inputs=["A"])
    waves = {"time": time, "i(vvdd)": -np.vectorize(supply_ua)(nanoseconds) * 1e-6,
             "i(va)": -np.vectorize(input_ua or (lambda t: 0.0))(nanoseconds) * 1e-6,
             "v(x)": np.vectorize(output_v or (lambda t: 0.0))(nanoseconds), "v(a)": np.zeros_like(time)}
    runner = SimpleNamespace(cell=cell, vdd=vdd, state_leakage=lambda levels: leakage_w)
    return Trace(runner, waves)


LOW, HIGH = {"A": 0, "X": 0}, {"A": 1, "X": 1}


def test_energy_of_a_current_pulse():
    # 100 uA for 1 ns from 1.2 V is 120 fJ, over a leakage of 1 nA
    run = trace(lambda t: 100.0 + 0.001 if 2 <= t < 3 else 0.001)
    energy = run.energy(1 * NS, 5 * NS, LOW, HIGH)
    assert energy * 1e3 == pytest.approx(120.0, rel=1e-3)


def test_energy_less_the_charge_of_a_rising_load():
    # 10 fF taken from 0 to 1.2 V holds 12 fC, which the supply gives at 1.2 V
    run = trace(lambda t: 100.0 if 2 <= t < 3 else 0.001, output_v=lambda t: min(max(t - 2, 0), 1) * 1.2)
    energy = run.energy(1 * NS, 5 * NS, LOW, HIGH, load_pf=0.01, output_rises=True)
    assert energy * 1e3 == pytest.approx(120.0 - 14.4, rel=1e-3)


def test_energy_with_another_edge_at_the_window_start_fails():
    # the window opens while an earlier edge still draws current
    run = trace(lambda t: 100.0 if 2 <= t < 3 or 0.8 <= t < 1.0 else 0.001)
    with pytest.raises(CharError, match="exactly one edge"):
        run.energy(1 * NS, 5 * NS, LOW, HIGH)


def test_energy_of_an_edge_cut_short_fails():
    run = trace(lambda t: 100.0 if 2 <= t < 5.5 else 0.001)
    with pytest.raises(CharError, match="exactly one edge"):
        run.energy(1 * NS, 5 * NS, LOW, HIGH)


def test_capacitance_is_charge_over_swing():
    # 2.4 fC into the pin over a 1.2 V swing is 2 fF
    run = trace(lambda t: 0.0, lambda t: 2.4 if 2 <= t < 3 else 0.0)
    assert run.capacitance("A", 1 * NS, 5 * NS) == pytest.approx(0.002, rel=1e-3)


def test_bench_errors_name_the_run_folder():
    @named
    def bench(runner, tag):
        raise CharError("bad edge")

    with pytest.raises(CharError, match="build/char/x/typ/d_q/i0_j0: bad edge"):
        bench(SimpleNamespace(folder=Path("build/char/x/typ")), "d_q/i0_j0")


# run lengths and expected levels

def test_run_goes_a_short_tail_past_the_last_window(monkeypatch):
    decks = []
    monkeypatch.setattr(bench, "header", lambda corner, netlist: "* header")
    monkeypatch.setattr(bench, "run", lambda deck, *rest: decks.append(deck) or {"time": None})
    cell = SimpleNamespace(name="hg_case", netlist="hg_case.spice", instance=lambda: "xdut x a vdd vss hg_case",
                           node=str.lower, output="X", inputs=["A"])
    runner = Runner(cell, SimpleNamespace(name="typ", vdd=1.2), "build/char", None, threading.Lock())

    runner.simulate("d_q/i0_j0", {"A": Wave(0)}, 0.001, 3 * NS, 50e-12)

    # 3 ns and a 0.05 ns tail
    assert decks[0].tran == "tran 5e-12 3.05e-09 0 5e-11"


def fake_runner(**members):
    return SimpleNamespace(folder=Path("build/char"), settle=lambda load_pf: 1 * NS,
                           cell=SimpleNamespace(output="Q"), note=lambda tag, probes: None, **members)


def test_leakage_windows_are_the_last_nanosecond_of_each_state():
    runs, windows = [], []

    def simulate(tag, waves, load_pf, stop, step, options=""):
        runs.append(stop)
        return SimpleNamespace(leakage=lambda begin, end: windows.append((begin, end)) or 1e-10)

    states = [("!A", {"A": 0}, {"A": 0, "X": 1}), ("A", {"A": 1}, {"A": 1, "X": 0})]
    found = leakage(fake_runner(simulate=simulate), states, "leakage")

    # states held 3 ns each, read over their last 1 ns
    assert [round(stop / NS, 6) for stop in runs] == [6.0]
    assert [(round(begin / NS, 6), round(end / NS, 6)) for begin, end in windows] == [(2.0, 3.0), (5.0, 6.0)]
    assert found == [{"when": "!A", "value": 100.0}, {"when": "A", "value": 100.0}]


def test_constraint_run_expects_new_value_after_setup_and_old_after_hold():
    runs, checks = [], []

    def simulate(tag, waves, load_pf, stop, step, options=""):
        runs.append(stop)
        return SimpleNamespace(at=lambda pin, moment, high: checks.append((pin, round(moment / NS, 6), high)) or True)

    probes = {("setup", "rise"): 0.1, ("setup", "fall"): 0.1, ("hold", "rise"): 0.1, ("hold", "fall"): 0.1}
    constraint_cycles(fake_runner(simulate=simulate), 0, 0, probes, "constraint/i0_j0/s0")

    # with 0.031 ns ramps and a 1 ns write, each check is 1 ns after the later of the GATE and D edges
    assert checks == [("Q", 2.4465, 1), ("Q", 4.793, 0), ("Q", 7.1395, 0), ("Q", 9.486, 1)]
    assert [round(stop / NS, 6) for stop in runs] == [9.586]


# cell files

def write_case(folder, function="A", pins=None, ports="X A VDD VSS"):
    pins = pins or {"X": "output", "A": "input", "VDD": "power", "VSS": "ground"}
    table = [f'name = "hg_case"', f'function = "{function}"', "", "[pins]"]
    table += [f'{pin} = "{kind}"' for pin, kind in pins.items()]
    (folder / "cell.toml").write_text("\n".join(table) + "\n")
    (folder / "cell.spice").write_text(f"* case\n.subckt hg_case {ports}\n.ends\n")
    (folder / "cell.lef").write_text("MACRO hg_case\n  SIZE 0.96 BY 3.78 ;\nEND hg_case\n")
    return folder / "cell.spice", folder / "cell.toml", folder / "cell.lef"


def test_cell_file_is_read(tmp_path):
    cell = read_cell("hg_case", *write_case(tmp_path))
    assert cell.kind == "combinational" and cell.inputs == ["A"] and cell.output == "X"
    assert cell.area == pytest.approx(3.6288)
    assert cell.instance() == "xdut x a vdd vss hg_case"


def test_inverting_function_has_a_negative_side_state(tmp_path):
    cell = read_cell("hg_case", *write_case(tmp_path, function="!A"))
    assert cell.side_states("A") == [({}, False)]


def test_side_states_of_a_two_input_gate(tmp_path):
    pins = {"X": "output", "A": "input", "B": "input", "VDD": "power", "VSS": "ground"}
    cell = read_cell("hg_case", *write_case(tmp_path, function="A&B", pins=pins, ports="X A B VDD VSS"))
    assert cell.side_states("A") == [({"B": 1}, True)]


def test_function_naming_an_unknown_pin_fails(tmp_path):
    with pytest.raises(CharError, match="not inputs"):
        read_cell("hg_case", *write_case(tmp_path, function="A&C"))


def test_ports_that_differ_from_the_pins_fail(tmp_path):
    with pytest.raises(CharError, match="differ"):
        read_cell("hg_case", *write_case(tmp_path, ports="X A VDD GND"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="not found"):
        read_ports(tmp_path / "none.spice", "hg_case")


def test_lef_without_size_fails(tmp_path):
    (tmp_path / "cell.lef").write_text("MACRO hg_case\nEND hg_case\n")
    with pytest.raises(CharError, match="SIZE"):
        read_area(tmp_path / "cell.lef", "hg_case")


def test_project_cells_are_read():
    cell = read_cell("hg_dice_1", ROOT / "cells" / "hg_dice_1" / "hg_dice_1.spice",
                     ROOT / "cells" / "hg_dice_1" / "hg_dice_1.toml", ROOT / "lef" / "hg_dice_1.lef")
    # a whole number of 0.48 um sites at the 3.78 um row height, as the LEF's SIZE line gives
    width, height = map(float, re.search(r"SIZE (\S+) BY (\S+) ;", (ROOT / "lef" / "hg_dice_1.lef").read_text()).groups())
    assert cell.kind == "latch" and sorted(cell.inputs) == ["D", "GATE"]
    assert height == 3.78 and round(width / 0.48, 6) == round(width / 0.48)
    assert cell.area == pytest.approx(width * height)
