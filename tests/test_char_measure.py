from types import SimpleNamespace

import numpy as np
import pytest

from hullguard.char import characterise
from hullguard.char.bench import Wave, full_ramp
from hullguard.char.characterise import (constraint_table, gray_code, neighbour_guess, pick_slowest,
                                         width_table)
from hullguard.char.measure import (bisect, crossing, drive, follow, integral, lockstep, seek, slowest,
                                    transition)
from hullguard.char.spice import CharError, Corner, Counter, Deck, read_waves, run

NS = 1e-9


def ramp_wave(start, length, vdd=1.2, stop=10 * NS):
    time = np.linspace(0, stop, 1001)
    values = np.clip((time - start) / length, 0, 1) * vdd
    return time, values


# crossing finder

def test_crossing_just_inside_the_window():
    time, values = ramp_wave(2 * NS, 1 * NS)
    moment = crossing(time, values, 0.6, True, 0, 2.5 * NS + 1e-13)
    assert moment == pytest.approx(2.5 * NS, abs=1e-13)


def test_crossing_just_outside_the_window_fails():
    time, values = ramp_wave(2 * NS, 1 * NS)
    with pytest.raises(CharError, match="does not rise"):
        crossing(time, values, 0.6, True, 0, 2.5 * NS - 1e-12)


def test_crossing_before_the_window_is_not_taken():
    time, values = ramp_wave(2 * NS, 1 * NS)
    with pytest.raises(CharError):
        crossing(time, values, 0.6, True, 2.5 * NS + 1e-12, 9 * NS)


def test_wave_that_never_crosses_fails():
    time = np.linspace(0, 10 * NS, 101)
    values = np.full_like(time, 0.5)
    with pytest.raises(CharError, match="does not fall"):
        crossing(time, values, 0.6, False, 0, 10 * NS)


def test_falling_sense_is_not_taken_for_rising():
    time, values = ramp_wave(2 * NS, 1 * NS)
    with pytest.raises(CharError):
        crossing(time, values, 0.6, False, 0, 10 * NS)


def test_transition_of_a_straight_ramp():
    time, values = ramp_wave(2 * NS, 1 * NS)
    middle, slew = transition(time, values, True, 0, 10 * NS, 1.2)
    assert middle == pytest.approx(2.5 * NS, rel=1e-9)
    assert slew == pytest.approx(0.6 * NS, rel=1e-9)


def test_full_ramp_has_the_given_twenty_to_eighty_time():
    assert full_ramp(0.0966) * 0.6 == pytest.approx(0.0966 * NS)


def test_integral_of_a_constant_current_is_charge():
    time = np.linspace(0, 10 * NS, 11)
    current = np.full_like(time, 2e-6)
    assert integral(time, current, 1.5 * NS, 3.5 * NS) == pytest.approx(4e-15)


def test_integral_outside_the_run_fails():
    time = np.linspace(0, 10 * NS, 11)
    with pytest.raises(CharError):
        integral(time, time, 5 * NS, 11 * NS)


# searches: a probe passes at or above the boundary

def boundary(value):
    return lambda probe: probe >= value


def test_bisect_keeps_the_boundary_inside():
    bracket = drive(bisect(0.0, 1.0, 6), boundary(0.3))
    assert bracket.failed < 0.3 <= bracket.passed
    assert bracket.width == pytest.approx(1 / 64)


@pytest.mark.parametrize("start", [-0.5, 0.9])
def test_seek_from_a_failing_or_a_passing_start(start):
    bracket = drive(seek(start, 0.05, 12), boundary(0.213))
    assert bracket.failed < 0.213 <= bracket.passed
    assert bracket.width < 0.005
    assert bracket.steps == 12


@pytest.mark.parametrize("guess", [0.10, 0.30])
def test_follow_from_a_bracket_below_or_above_the_boundary(guess):
    bracket = drive(follow(guess, 0.1, 4), boundary(0.2))
    assert bracket.failed < 0.2 <= bracket.passed
    assert bracket.steps <= 4


def test_follow_that_cannot_bracket_in_its_steps_fails():
    with pytest.raises(CharError, match="held no change"):
        drive(follow(0.0, 0.01, 4), boundary(1.0))


def test_seek_where_every_run_passes_fails():
    with pytest.raises(CharError, match="no change"):
        drive(seek(0.0, 0.05, 6), lambda value: True)


def test_lockstep_runs_searches_together():
    calls = []

    def probe_all(probes):
        calls.append(dict(probes))
        return {key: probes[key] >= limit for key, limit in (("a", 0.2), ("b", 0.6)) if key in probes}

    results = lockstep({"a": bisect(0.0, 1.0, 3), "b": bisect(0.0, 1.0, 5)}, probe_all)
    assert len(calls) == 5
    assert set(calls[-1]) == {"b"}
    assert results["a"].failed < 0.2 <= results["a"].passed
    assert results["b"].failed < 0.6 <= results["b"].passed


def test_lockstep_missing_result_fails():
    with pytest.raises(CharError, match="no result"):
        lockstep({"a": bisect(0.0, 1.0, 3)}, lambda probes: {})


def test_neighbour_guess_extrapolates_along_the_slews():
    slews = (0.0, 1.0, 2.0, 4.0)
    values = {(0, 0): 0.1, (1, 0): 0.2}
    guess, width = neighbour_guess(values, slews, 2, 0)
    assert guess == pytest.approx(0.3)
    assert width >= 0.03


# constraint and width tables

CASE_RUNNER = SimpleNamespace(cell=SimpleNamespace(name="hg_case"))
SETUP_HOLD = {("setup", "rise"): 0.12, ("setup", "fall"): 0.31, ("hold", "rise"): -0.07, ("hold", "fall"): 0.55}


def test_constraint_searches_keep_their_own_tables(monkeypatch):
    monkeypatch.setattr(characterise, "constraint_cycles", lambda runner, i, j, probes, tag:
                        {key: value >= SETUP_HOLD[key] for key, value in probes.items()})
    tables = constraint_table(CASE_RUNNER)

    for (kind, edge), limit in SETUP_HOLD.items():
        for row in tables[f"{kind}_{edge}"]:
            for point in row:
                assert point["failed"] < limit <= point["value"], (kind, edge)

    # stepping out from 0, setup rise turns at 0.15 after 3 runs and hold fall at 0.75 after 5
    first = tables["setup_rise"][0][0]
    assert first["steps"] == 10
    assert first["value"] - first["failed"] == pytest.approx(0.1 / 2 ** 7)
    first = tables["hold_fall"][0][0]
    assert first["steps"] == 10
    assert first["value"] - first["failed"] == pytest.approx(0.4 / 2 ** 5)


def test_width_searches_keep_their_own_tables(monkeypatch):
    limits = {1: 0.23, 0: 0.71}
    monkeypatch.setattr(characterise, "width_cycles", lambda runner, j, probes, tag:
                        {value: width >= limits[value] for value, width in probes.items()})
    tables = width_table(CASE_RUNNER)

    for value, limit in limits.items():
        assert len(tables[str(value)]) == 4
        for point in tables[str(value)]:
            assert point["failed"] < limit <= point["value"], value

    # stepping out from 0.2, writing 1 turns at 0.3 after 2 runs and writing 0 at 0.9 after 4
    assert tables["1"][0]["value"] - tables["1"][0]["failed"] == pytest.approx(0.1 / 2 ** 8)
    assert tables["0"][0]["value"] - tables["0"][0]["failed"] == pytest.approx(0.4 / 2 ** 6)


# worst of states

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_slowest_state_in_both_orders(order):
    delays = {"slow": 0.52, "fast": 0.31}
    state, delay, _ = slowest([(name, delays[name], None) for name in order])
    assert state == "slow" and delay == 0.52


def test_slowest_of_nothing_fails():
    with pytest.raises(CharError):
        slowest([])


def test_slowest_rejects_a_missing_delay():
    with pytest.raises(CharError):
        slowest([("a", float("nan"), None), ("b", 0.1, None)])


@pytest.mark.parametrize("first", ["B=0", "B=1"])
def test_pick_slowest_takes_the_slew_of_the_slower_state(first):
    def point(delay, slew):
        edge = {"delay": delay, "transition": slew, "energy": 0.01}
        return {"rise": edge, "fall": edge}

    runs = {"B=0": [point(0.4, 0.05)] * 49, "B=1": [point(0.3, 0.09)] * 49}
    runs = {first: runs[first], **runs}
    chosen = pick_slowest(runs)[0]["rise"]
    assert chosen["state"] == "B=0" and chosen["transition"] == 0.05


def test_gray_code_visits_every_state_once():
    states = gray_code(["A", "B", "C"])
    assert len({tuple(state.values()) for state in states}) == 8


# waveforms from ngspice

SIGNALS = ["v(x)", "i(vvdd)"]
GOOD = "time v(x) i(vvdd)\n0 0 -1e-9\n1e-9 0.6 -2e-9\n2e-9 1.2 -1e-9\n"


def test_waves_are_read():
    waves = read_waves(GOOD, SIGNALS, stop=2e-9)
    assert waves["v(x)"][1] == 0.6


def test_truncated_waves_fail():
    with pytest.raises(CharError, match="ends at"):
        read_waves(GOOD.rsplit("\n", 2)[0] + "\n", SIGNALS, stop=2e-9)


def test_garbled_waves_fail():
    with pytest.raises(CharError, match="unreadable"):
        read_waves(GOOD.replace("0.6", "0.6x"), SIGNALS, stop=2e-9)


def test_short_row_fails():
    with pytest.raises(CharError, match="columns"):
        read_waves(GOOD.replace("0.6 ", ""), SIGNALS, stop=2e-9)


def test_wrong_columns_fail():
    with pytest.raises(CharError, match="columns"):
        read_waves(GOOD.replace("v(x)", "v(y)"), SIGNALS, stop=2e-9)


def test_empty_output_fails():
    with pytest.raises(CharError, match="empty"):
        read_waves("", SIGNALS)


# stimuli

def test_short_pulse_is_a_triangle():
    wave = Wave(0)
    length = full_ramp(1.0)
    wave.pulse(5 * NS, length / 2, 1.0)
    peak = max(level for _, level in wave.points)
    assert peak == pytest.approx(0.75)


def test_overlapping_edges_fail():
    wave = Wave(0)
    wave.move(1 * NS, 0.6, 1)
    with pytest.raises(CharError, match="overlaps"):
        wave.move(1.5 * NS, 0.6, 0)


def test_library_name_of_a_corner():
    assert Corner("typ", "tt", 1.2, 25).library == "hullguard_typ_1p20V_25C"
    assert Corner("slow", "ss", 1.08, 125).library == "hullguard_slow_1p08V_125C"


# whole runs

RC_DECK = """rc step
vin in 0 pwl(0 0 1n 0 1.1n 1.2)
r1 in out 1k
c1 out 0 1p
"""


def test_run_reads_the_waveforms_and_counts_it(tmp_path):
    counter = Counter()
    waves = run(Deck(RC_DECK, "tran 1p 6n 0 10p", 6e-9), tmp_path / "rc", ["v(out)"], counter, 6e-9)
    middle, _ = transition(waves["time"], waves["v(out)"], True, 0, 6e-9, 1.2)
    # a 1 ns RC time constant puts the 50 % point ln 2 ns after the step's middle
    assert middle == pytest.approx(1.05e-9 + np.log(2) * 1e-9, rel=0.02)
    assert counter.runs == 1
    assert (tmp_path / "rc" / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")


def test_run_of_a_broken_deck_fails(tmp_path):
    with pytest.raises(CharError, match="not a valid resistor"):
        run(Deck(RC_DECK.replace("r1 in out 1k", "r1 in out"), "tran 1p 6n 0 10p", 6e-9), tmp_path / "rc",
            ["v(out)"], None, 6e-9)
