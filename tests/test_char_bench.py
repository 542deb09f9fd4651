from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from hullguard.char.bench import Trace, named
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
    # 58 sites of 0.48 um at the 3.78 um row height
    assert cell.kind == "latch" and sorted(cell.inputs) == ["D", "GATE"] and cell.area == pytest.approx(58 * 0.48 * 3.78)
