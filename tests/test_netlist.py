from pathlib import Path

import pytest

from hullguard.layout.netlist import NetlistError, read_cell

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def read_case(name):
    return read_cell(CASES / name, name)


def test_delay_cell_reads():
    cell = read_cell(ROOT / "cells" / "hg_dly2_1", "hg_dly2_1")

    assert cell.ports == ["X", "A", "VDD", "VSS"]
    assert len(cell.transistors) == 8
    assert (cell.power, cell.ground) == ("VDD", "VSS")
    assert cell.pairs == []

    devices = {device.name: device for device in cell.transistors}
    assert [devices[name].kind for name in ("XP1", "XN1")] == ["p", "n"]
    assert (devices["XP1"].drain, devices["XP1"].gate, devices["XP1"].source) == ("n2", "n1", "VDD")
    assert (devices["XP1"].w_nm, devices["XP1"].l_nm) == (1070, 650)
    assert (devices["XN3"].w_nm, devices["XN3"].l_nm) == (740, 130)


def test_pair_and_labels_read():
    cell = read_case("hg_case_inv3")

    assert cell.pairs == [("n1", "X")]
    assert cell.labels == ["n1", "n2"]


@pytest.mark.parametrize("name, words", [
    ("hg_case_three", ["hg_case_three.spice:4", "expected"]),
    ("hg_case_noends", ["hg_case_noends.spice", "no .ends"]),
    ("hg_case_size", ["hg_case_size.spice:2", "'abc'"]),
])
def test_garbled_schematic_fails(name, words):
    with pytest.raises(NetlistError) as caught:
        read_case(name)

    for word in words:
        assert word in str(caught.value)


def test_pair_with_unknown_net_fails():
    with pytest.raises(NetlistError, match="n9") as caught:
        read_case("hg_case_pairnet")

    assert "hg_case_pairnet.toml" in str(caught.value)


def test_pins_differ_from_ports():
    with pytest.raises(NetlistError, match="differ") as caught:
        read_case("hg_case_pins")

    assert "hg_case_pins.toml" in str(caught.value)
    assert "'Z'" in str(caught.value)


def test_missing_cell_file_fails():
    with pytest.raises(NetlistError, match="hg_case_nofile.toml: cell file not found"):
        read_case("hg_case_nofile")


def test_missing_schematic_fails():
    with pytest.raises(NetlistError, match="hg_case_nospice.spice: schematic not found"):
        read_case("hg_case_nospice")


def test_missing_folder_fails():
    with pytest.raises(NetlistError, match="cell file not found"):
        read_case("hg_case_nosuch")


def test_garbled_cell_file_fails():
    with pytest.raises(NetlistError, match="hg_case_toml.toml"):
        read_case("hg_case_toml")


def test_repeated_device_name_fails():
    with pytest.raises(NetlistError, match="XN0"):
        read_case("hg_case_twice")


@pytest.mark.parametrize("name, pair", [("hg_case_pairsame", "['Y', 'Y']"),
                                        ("hg_case_pairthree", "['Y', 'A', 'VSS']")])
def test_pair_not_of_two_nets_fails(name, pair):
    with pytest.raises(NetlistError, match="two different nets") as caught:
        read_case(name)

    assert f"{name}.toml" in str(caught.value)
    assert pair in str(caught.value)


# own routing schedule

def copy_with_layout(tmp_path, lines):
    folder = tmp_path / "hg_case_inv3"
    folder.mkdir()
    for source in (CASES / "hg_case_inv3").iterdir():
        (folder / source.name).write_text(source.read_text())
    config = folder / "hg_case_inv3.toml"
    config.write_text(config.read_text().replace("[layout]\n", "[layout]\n" + "\n".join(lines) + "\n"))
    return read_cell(folder, "hg_case_inv3")


def test_cell_without_own_schedule_takes_the_generator_one():
    from hullguard.layout.__main__ import PLACE_TIMES, SCHEDULE, place_times, schedule

    cell = read_case("hg_case_inv3")
    assert schedule(cell) == SCHEDULE
    assert place_times(cell) == PLACE_TIMES


def test_own_schedule_is_read(tmp_path):
    from hullguard.layout.__main__ import PLACE_TIMES, SCHEDULE, place_times, schedule

    cell = copy_with_layout(tmp_path, ["capacity = [6, 5]", "place_seconds = 60"])
    assert schedule(cell) == ((6, SCHEDULE[0][1]), (5, SCHEDULE[0][1]))
    assert place_times(cell) == (60.0,) + PLACE_TIMES[1:]


@pytest.mark.parametrize("line", ["capacity = []", "capacity = [6, 6, 6, 6, 6, 6]", "capacity = [0]",
                                  "capacity = [6.5]", "capacity = 6", "capacity = [true]",
                                  "place_seconds = 0", "place_seconds = 601", "place_seconds = \"60\""])
def test_garbled_own_schedule_fails(tmp_path, line):
    with pytest.raises(NetlistError, match="capacity|place_seconds"):
        copy_with_layout(tmp_path, [line])
