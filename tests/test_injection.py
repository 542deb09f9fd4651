import copy
import importlib.util
import json
import os
import threading
from pathlib import Path

import pytest

from hullguard.char.measure import sample
from hullguard.char.spice import OPTIONS, Counter, Deck, load_corners, run
from hullguard.strike import Bench, read_cell_file, read_latch

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "injection"

spec = importlib.util.spec_from_file_location("injection", ROOT / "tools" / "injection.py")
injection = importlib.util.module_from_spec(spec)
spec.loader.exec_module(injection)

VDD = 1.2
START = 0.2e-9
STOP = 0.5e-9

# the forced node must lie this close to the source's rail at the peak, through the diode and the switch
REACH = 0.02 * VDD

# a pulse that reaches the rail but is over before the other inverter can follow
SHORT = injection.Coupling(rise=2e-12, fall=5e-12)


def kit_netlist():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def bare_deck(lines):
    return Deck("\n".join(["injection test", OPTIONS, f"vvdd vdd 0 {VDD:g}", *lines]) + "\n",
                f"tran 1e-12 {STOP:g} 0 1e-11", STOP)


@pytest.fixture
def injector(tmp_path):
    header = injection.write_header(tmp_path, load_corners(injection.LIMITS)["typ"])
    bench = Bench(header, VDD, tmp_path / "runs", Counter(), threading.BoundedSemaphore(1))
    return injection.Injector(bench, injection.Coupling())


def pair_latch():
    storage, _ = read_cell_file(CASES / "hg_case_pair" / "hg_case_pair.toml")
    return read_latch("hg_case_pair", CASES / "hg_case_pair" / "hg_case_pair.spice", storage)


def main(capsys, *arguments):
    code = injection.main(list(arguments))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# coupling, measured in runs

def test_forced_node_reaches_the_opposite_rail_and_is_let_go(tmp_path):
    coupling = injection.Coupling()
    lines = [injection.switch_model(coupling),
             "rhigh high vdd 10k", "chigh high 0 2f", "rlow low 0 10k", "clow low 0 2f",
             *injection.injection_lines(0, "high", True, VDD, START, coupling),
             *injection.injection_lines(1, "low", False, VDD, START, coupling)]
    signals = ["v(high)", "v(low)", "i(vinject0)", "i(vinject1)"]
    waves = run(bare_deck(lines), tmp_path / "reach", signals, stop=STOP)
    time = waves["time"]
    during = (time >= START) & (time <= START + coupling.length)
    for signal, source, rest, peak in (("v(high)", "i(vinject0)", VDD, 0.0), ("v(low)", "i(vinject1)", 0.0, VDD)):
        assert sample(time, waves[signal], START, signal) == pytest.approx(rest, abs=REACH)
        assert sample(time, waves[signal], START + coupling.rise, signal) == pytest.approx(peak, abs=REACH)
        assert sample(time, waves[signal], STOP, signal) == pytest.approx(rest, abs=REACH)

        # the source only ever pulls its node towards the opposite rail, so a node at 1 only gives it current
        sense = waves[source][during] if rest else -waves[source][during]
        assert sense.min() > -1e-9
        assert sense.max() > 1e-5


def test_open_switch_passes_the_supply_over_roff(tmp_path):
    coupling = injection.Coupling()
    lines = [injection.switch_model(coupling), f"vhold held 0 {2 * VDD:g}",
             *injection.injection_lines(0, "held", True, VDD, START, coupling)]
    waves = run(bare_deck(lines), tmp_path / "off", ["i(vhold)"], stop=STOP)
    expected = VDD / injection.ROFF
    before = sample(waves["time"], waves["i(vhold)"], START / 2)
    after = sample(waves["time"], waves["i(vhold)"], STOP)
    # a ratio, since pytest.approx would also pass anything within its default 1e-12 of the figure
    assert abs(before) / expected == pytest.approx(1, abs=0.01)
    assert abs(after) / expected == pytest.approx(1, abs=0.01)


def test_open_switch_against_the_diode_passes_less(tmp_path):
    coupling = injection.Coupling()
    lines = [injection.switch_model(coupling), "vhold held 0 0",
             *injection.injection_lines(0, "held", True, VDD, START, coupling)]
    waves = run(bare_deck(lines), tmp_path / "reverse", ["i(vhold)"], stop=STOP)
    assert abs(sample(waves["time"], waves["i(vhold)"], STOP)) <= VDD / injection.ROFF


def test_two_way_source_returns_the_node_to_its_level(tmp_path):
    coupling = injection.Coupling(one_way=False)
    lines = [injection.switch_model(coupling), "rhigh high vdd 10k", "chigh high 0 2f",
             *injection.injection_lines(0, "high", True, VDD, START, coupling)]
    waves = run(bare_deck(lines), tmp_path / "two_way", ["v(high)"], stop=STOP)
    middle = START + coupling.rise + 0.5 * coupling.fall
    assert sample(waves["time"], waves["v(high)"], middle) == pytest.approx(0.5 * VDD, abs=REACH)


# judging, on two cross-coupled kit inverters

def test_short_pulse_leaves_the_inverter_pair_recovered(injector):
    injector.coupling = SHORT
    outcome = injector.inject(pair_latch(), 1, ["a"], "short")
    assert outcome.extremes["a"] < REACH
    assert not outcome.upset


def test_full_pulse_upsets_the_inverter_pair(injector):
    outcome = injector.inject(pair_latch(), 1, ["a"], "full")
    assert outcome.extremes["a"] < REACH
    assert outcome.upset, "the full pulse left the pair recovered: the switch returned a to its stored level"


# inputs that fail

@pytest.mark.parametrize("netlist, message", [
    (CASES / "missing.spice", "not found"),
    (CASES / "no_subckt.spice", "no .subckt"),
    (CASES / "unknown_model.spice", "ngspice exited"),
])
def test_broken_kit_netlist_fails(tmp_path, capsys, netlist, message):
    code, _, error = main(capsys, "--kit", str(netlist), "--out", str(tmp_path / "record.json"), "--jobs", "1")
    assert code == 1 and message in error
    assert not (tmp_path / "record.json").exists()


def test_latch_without_its_netlist_fails(tmp_path, capsys):
    code, _, error = main(capsys, "hg_case_pair", "--kit", str(kit_netlist()), "--cells-dir", str(CASES),
                       "--out", str(tmp_path / "record.json"))
    assert code == 1 and "CELL=NETLIST" in error


def test_storage_node_missing_from_the_netlist_fails(tmp_path, capsys):
    code, _, error = main(capsys, f"hg_case_pair={CASES / 'pair_without_b.spice'}", "--kit", str(kit_netlist()),
                       "--cells-dir", str(CASES), "--out", str(tmp_path / "record.json"))
    assert code == 1 and "no net b" in error


def test_garbled_record_fails(tmp_path, capsys):
    record = json.loads((CASES / "record_two_way.json").read_text())
    del record["latches"]["hg_dice_1"]["results"][3]
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    code, _, error = main(capsys, "--report", str(path))
    assert code == 1 and "lacks" in error


# kit latch

def test_recorded_kit_latch_that_recovers_fails(capsys):
    code, _, error = main(capsys, "--report", str(CASES / "record_two_way.json"))
    assert code == 1 and "measures nothing" in error


def test_run_where_the_kit_latch_recovers_fails(tmp_path, capsys, monkeypatch):
    def recovering(injector, latches):
        return {latch.name: [{"nodes": list(nodes), "stored": stored, "upset": False,
                              "extreme_v": {node: 0.0 for node in nodes}}
                             for nodes, stored in injection.cases(latch.storage)] for latch in latches}

    monkeypatch.setattr(injection, "study", recovering)
    out = tmp_path / "record.json"
    code, _, error = main(capsys, "--kit", str(kit_netlist()), "--out", str(out))
    assert code == 1 and "measures nothing" in error
    assert json.loads(out.read_text())["kit_upsets"] is False


def test_report_gives_both_answers_beside_the_paper(tmp_path, capsys):
    record = json.loads((CASES / "record_two_way.json").read_text())
    changed = copy.deepcopy(record)
    for result in changed["latches"]["sg13g2_dlhq_1"]["results"]:
        result["upset"] = result["nodes"] == ["qint"] and result["stored"] == 1
    next(result for result in changed["latches"]["hg_dice_1"]["results"]
         if result["nodes"] == ["X0", "X1"] and result["stored"] == 0)["upset"] = True
    path = tmp_path / "record.json"
    path.write_text(json.dumps(changed))
    code, text, error = main(capsys, "--report", str(path))
    assert code == 0, error
    rows = {}
    for line in text.splitlines():
        if line.startswith("| "):
            rows.setdefault(line.split(" | ")[0].strip("| "), line)
    assert "| YES | NO | YES | NO |" in rows["hg_dice_1"]
    assert "| YES | YES | YES | YES |" in rows["hg_lihl_1"]
    assert "| NO | YES | not in the paper | not in the paper |" in rows["sg13g2_dlhq_1"]
    assert "ron 10 ohm, roff 1e+12 ohm" in text and "with no series resistance" in text and "diode" not in text
