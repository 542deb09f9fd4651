import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import latch_bench
import sizing
from sizing import Result, SizingError, pick, scaled, worst_skewed

KEYS = [(point.name, value) for point in sizing.WRITE_POINTS for value in (1, 0)]


def result(pair, slowest, missing=None, sites=None, routed=None):
    writes = {key: 100.0 for key in KEYS}
    writes[KEYS[3]] = slowest
    if missing:
        writes[missing] = None
    return Result({"storage": 1.0, "gate": 1.0, "driver": 1.0}, writes, pair, sites=sites, routed=routed)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pick_of_the_best_accepted_point_in_both_orders(order):
    points = [result(20.0, 300.0), result(30.0, 400.0)]
    assert pick([points[index] for index in order]) is points[1]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pick_takes_the_smaller_width_near_the_best_charge(order):
    points = [result(29.0, 300.0), result(30.0, 400.0)]
    assert pick([points[index] for index in order]) is points[0]


def test_point_that_writes_everywhere_but_once_is_refused():
    almost = result(50.0, 200.0, missing=KEYS[7])
    assert almost.refused == [f"{KEYS[7][0]} {KEYS[7][1]}"] and almost.width_ps is None
    good = result(20.0, 300.0)
    assert pick([almost, good]) is good


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_point_just_over_the_width_bound_is_never_picked(order):
    # W = slowest / 0.8: 800.8 ps gives 1001 ps, over the bound; 799.2 ps gives 999 ps
    points = [result(50.0, 800.8), result(20.0, 799.2)]
    assert points[0].over_bound and not points[1].over_bound
    assert pick([points[index] for index in order]) is points[1]


def test_every_point_over_the_width_bound_fails():
    with pytest.raises(SizingError, match="at most 1000 ps"):
        pick([result(50.0, 800.8)])


def test_no_accepted_point_fails():
    with pytest.raises(SizingError, match="no sweep point"):
        pick([result(50.0, 200.0, missing=KEYS[0])])


def test_range_width_is_the_slowest_write_over_the_margin():
    assert result(20.0, 400.0).width_ps == pytest.approx(500.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_skewed_point_in_both_orders(order):
    entries = [(("sf_1.08V_-40C", 1), 300.0), (("fs_1.08V_-40C", 1), 420.0)]
    writes = dict([entries[index] for index in order])
    writes[("ss_1.08V_-40C", 1)] = 900.0
    assert worst_skewed(writes) == ("fs_1.08V_-40C", 1)


def test_scaled_widths_on_the_grid():
    text = scaled((ROOT / "cells" / "hg_dice_1" / "hg_dice_1.spice").read_text(), "hg_dice_1",
                  {"storage": 1.4, "gate": 1.0, "driver": 1.5})
    assert "XP0 X0 X3 VDD VDD sg13_lv_pmos w=0.91u" in text
    assert "XDP2 d_int d_n VDD VDD sg13_lv_pmos w=3.36u" in text
    assert "XT1P X0 gate_b1 d_int VDD sg13_lv_pmos w=1.12u" in text


@pytest.mark.parametrize("cell", sorted(sizing.GROUPS))
def test_committed_schematic_is_at_its_factors(cell):
    folder = ROOT / "cells" / cell
    sizing.check_drawn((folder / f"{cell}.spice").read_text(), cell, sizing.drawn_factors(folder, cell))


def test_schematic_off_its_factors_fails():
    folder = ROOT / "cells" / "hg_dice_1"
    text = (folder / "hg_dice_1.spice").read_text().replace("XT1N X0 gate1 d_int VSS sg13_lv_nmos w=1.70u",
                                                            "XT1N X0 gate1 d_int VSS sg13_lv_nmos w=1.75u")
    with pytest.raises(SizingError, match="1.75u"):
        sizing.check_drawn(text, "hg_dice_1", sizing.drawn_factors(folder, "hg_dice_1"))


def test_scaled_schematic_without_a_device_fails():
    text = (ROOT / "cells" / "hg_dice_1" / "hg_dice_1.spice").read_text().replace("XN3 ", "XM3 ")
    with pytest.raises(SizingError, match="XN3"):
        scaled(text, "hg_dice_1", {"storage": 1.0, "gate": 1.0, "driver": 1.0})


def test_unwritable_latch_reports_no_write(tmp_path):
    # minimum transmission gates against storage devices three times as wide
    text = scaled((ROOT / "cells" / "hg_dice_1" / "hg_dice_1.spice").read_text(), "hg_dice_1",
                  {"storage": 3.0, "gate": 0.1, "driver": 1.0})
    netlist = tmp_path / "hg_dice_1.spice"
    netlist.write_text(text)
    bench = latch_bench.Bench(tmp_path / "runs")
    target = latch_bench.Target("hg_dice_1", netlist, "weak")
    search = bench.write(target, sizing.WRITE_POINTS[2], 1)
    assert search.written is None


@pytest.mark.parametrize("offset, expected", [(0.107, True), (0.109, False)])
def test_write_judge_at_its_tolerance(offset, expected):
    values = {"end_x0": 1.08 - offset, "end_x1": 0.0}
    assert latch_bench.settled(values, {"xdut.x0": 1, "xdut.x1": 0}, 1.08, "end") is expected


def test_node_that_never_settles_gives_no_width():
    assert latch_bench.least_width(lambda width: False).written is None


def samples(written):
    return {"point": "fs_1.08V_-40C", "value": 1, "width_ps": 100.0, "written": written, "samples": 100}


def test_ranked_order_follows_pick():
    points = [result(20.0, 300.0), result(30.0, 400.0), result(29.0, 200.0), result(10.0, 100.0, missing=KEYS[0])]
    assert sizing.ranked(points) == [points[2], points[1], points[0]]


def test_choose_skips_a_point_that_fails_in_mismatch():
    points = [result(20.0, 300.0), result(30.0, 400.0)]
    chosen, tried = sizing.choose(points, lambda point: samples(59 if point is points[1] else 100))
    assert chosen is points[0] and [entry[0] for entry in tried] == [points[1], points[0]]


def test_choose_gives_none_when_every_candidate_fails():
    points = [result(20.0 + index, 300.0) for index in range(6)]
    chosen, tried = sizing.choose(points, lambda point: samples(99))
    assert chosen is None and len(tried) == sizing.CANDIDATES


def test_point_from_text():
    assert sizing.point_from_text("1,1.5,2") == {"storage": 1.0, "gate": 1.5, "driver": 2.0}


@pytest.mark.parametrize("text", ["1,1.5", "1,x,2", "1,0,2", ""])
def test_garbled_point_fails(text):
    import argparse
    with pytest.raises(argparse.ArgumentTypeError):
        sizing.point_from_text(text)


def test_given_points_are_each_tried_and_none_chosen():
    points = [result(20.0, 300.0), result(30.0, 400.0), result(10.0, 100.0, missing=KEYS[0])]
    chosen, tried = sizing.try_each(points, lambda point: samples(100))
    assert chosen is None and [entry[0] for entry in tried] == [points[1], points[0]]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_point_just_over_the_area_goal_yields_to_one_that_fits(order):
    # the goal of 46.3 um2 allows 25 sites; 26 is just over
    points = [result(40.0, 300.0, sites=26), result(20.0, 300.0, sites=25)]
    assert pick([points[index] for index in order], sites=25) is points[1]


def test_point_over_the_area_goal_is_picked_when_none_fits():
    points = [result(40.0, 300.0, sites=27), result(20.0, 300.0, sites=26)]
    assert pick(points, sites=25) is points[0]


def test_ranked_order_puts_the_points_that_fit_first():
    points = [result(40.0, 300.0, sites=27), result(20.0, 300.0, sites=25), result(30.0, 200.0, sites=24)]
    assert sizing.ranked(points, sites=25) == [points[2], points[1], points[0]]


def test_area_goal_in_sites():
    from hullguard.layout.template import Template
    assert sizing.area_sites("hg_dice_1", Template()) == 25


def test_area_goal_missing_fails(tmp_path):
    from hullguard.layout.template import Template
    limits = tmp_path / "limits.toml"
    limits.write_text('[[goal]]\nfigure = "hg_dly2_1.area_um2"\nmax = 16.33\n')
    with pytest.raises(SizingError, match="no single area goal"):
        sizing.area_sites("hg_dice_1", Template(), limits)


def test_scaled_from_the_first_widths():
    # the first transmission gates are 0.85 and 1.12 um, so gate 3 gives three 0.85 um and three 1.12 um fingers
    text = scaled((ROOT / "cells" / "hg_dice_1" / "hg_dice_1.spice").read_text(), "hg_dice_1",
                  {"storage": 0.5, "gate": 3.0, "driver": 2.0})
    assert "XT1N X0 gate1 d_int VSS sg13_lv_nmos w=2.55u" in text
    assert "XT1P X0 gate_b1 d_int VDD sg13_lv_pmos w=3.36u" in text
    assert "XDP2 d_int d_n VDD VDD sg13_lv_pmos w=4.48u" in text
    assert "XN0 X0 X1 VSS VSS sg13_lv_nmos w=0.30u" in text


@pytest.mark.parametrize("width, kind, expected", [(2125, "n", 2130), (2120, "n", 2115), (1275, "n", 1280),
                                                    (2805, "p", 2805), (170, "n", 300)])
def test_finger_width_splits_evenly(width, kind, expected):
    from hullguard.layout.template import Template
    assert sizing.finger_width(width, kind, Template()) == expected


def test_wired_schematic_loads_each_net_before_ends():
    text = ".subckt cell Q D GATE VDD VSS\nXN0 Q D VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n.ends\n"
    out = sizing.wired(text, "cell", {"X0": 2.5e-15, "d_int": 7.25e-15}, "VSS")
    assert out.splitlines()[-3:] == ["cwire_X0 X0 VSS 2.5000f", "cwire_d_int d_int VSS 7.2500f", ".ends"]


def test_wired_schematic_without_ends_fails():
    with pytest.raises(SizingError, match="no .ends"):
        sizing.wired(".subckt cell Q D GATE VDD VSS\n", "cell", {"X0": 1e-15}, "VSS")


def test_cell_file_without_sizing_table_fails(tmp_path):
    (tmp_path / "hg_dice_1.toml").write_text('name = "hg_dice_1"\n')
    with pytest.raises(SizingError, match=r"\[sizing\]"):
        sizing.drawn_factors(tmp_path, "hg_dice_1")


def inverter_build(tmp_path, width, routed=True):
    """hg_case_inv1 with a [sizing] table, its placement record and an extraction of the given NMOS width."""
    import json
    import shutil
    from hullguard.layout.netlist import read_cell
    from hullguard.layout.place import place, to_json
    from hullguard.layout.template import Template
    template = Template()
    folder = tmp_path / "hg_case_inv1"
    shutil.copytree(ROOT / "tests" / "cases" / "hg_case_inv1", folder)
    with open(folder / "hg_case_inv1.toml", "a") as toml:
        toml.write("\n[sizing]\nstorage = 1.0\ngate = 1.0\ndriver = 1.0\n")
    placement = place(read_cell(folder), template, d_min=0, pairs=[])
    record = tmp_path / "record.json"
    record.write_text(json.dumps(dict(to_json(placement, template), routed=routed)))
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt hg_case_inv1 Y A VDD VSS\n"
                         f"X0 Y A VSS VSS sg13_lv_nmos w={width}u l=0.13u\n"
                         "X1 Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u\n"
                         "C0 Y VSS 1.2f\nC1 A VSS 0.8f\n.ends\n")
    return folder, record, extracted, template


def test_calibration_on_the_committed_cell(tmp_path):
    folder, record, extracted, template = inverter_build(tmp_path, 0.42)
    calibration = sizing.calibrate("hg_case_inv1", folder, record, extracted, template, ["Y", "A"])
    assert [row[0] for row in calibration.rows] == ["Y", "A"]
    assert calibration.rows[0][2] == pytest.approx(1.2e-15)


def test_calibration_on_a_placement_that_did_not_route_fails(tmp_path):
    folder, record, extracted, template = inverter_build(tmp_path, 0.42, routed=False)
    with pytest.raises(SizingError, match="did not route"):
        sizing.calibrate("hg_case_inv1", folder, record, extracted, template, ["Y", "A"])


def test_calibration_on_an_extraction_of_another_cell_fails(tmp_path):
    # the extraction's NMOS is 0.52 um wide, where the schematic has 0.42 um
    folder, record, extracted, template = inverter_build(tmp_path, 0.52)
    with pytest.raises(SizingError, match="not of the committed cell"):
        sizing.calibrate("hg_case_inv1", folder, record, extracted, template, ["Y", "A"])


def test_calibration_without_a_placement_record_fails(tmp_path):
    from hullguard.layout.template import Template
    with pytest.raises(SizingError, match="not found"):
        sizing.calibrate("hg_dice_1", ROOT / "cells" / "hg_dice_1", tmp_path / "none.json",
                         tmp_path / "none.spice", Template())


def test_calibration_table_net_by_net():
    from hullguard.wiring import Coefficients, Reach
    rows = [("X0", Reach(4, 2000), 2.0e-15), ("d_int", Reach(8, 4000), 5.0e-15)]
    calibration = sizing.Calibration(Coefficients(0.25e-15, 0.5e-15, 2), rows, 0, 2,
                                     {"storage": 1.0, "gate": 2.0, "driver": 2.0})
    lines = sizing.calibration_table(calibration)
    assert lines[-3] == "| X0 | 4 | 2.000 | 2.00 | 2.00 | 1.00 |"
    assert lines[-1] == "| all | | | 7.00 | 6.00 | 0.86 |"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_point_without_a_route_yields_to_one_that_routes(order):
    points = [result(40.0, 300.0, routed=False), result(20.0, 300.0, routed=True)]
    assert pick([points[index] for index in order]) is points[1]


def test_point_without_a_route_is_picked_when_none_routes():
    points = [result(40.0, 300.0, routed=False), result(20.0, 300.0, routed=False)]
    assert pick(points) is points[0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_charge_just_under_the_near_share_is_not_near(order):
    # 95 % of 30 fC is 28.5 fC, so 28.4 fC loses in spite of its smaller W
    points = [result(30.0, 400.0), result(28.4, 300.0)]
    assert pick([points[index] for index in order]) is points[0]


def test_loads_of_every_wired_net():
    from hullguard.wiring import Coefficients
    found = {net: (4, 2000) for net in sizing.WIRED["hg_dice_1"]}
    loads = sizing.loads_for("hg_dice_1", found, Coefficients(0.25e-15, 0.5e-15, 9))
    assert loads["d_int"] == pytest.approx(2.0e-15) and sorted(loads) == sorted(sizing.WIRED["hg_dice_1"])


def test_loads_without_a_wired_net_fail():
    from hullguard.wiring import Coefficients
    found = {net: (4, 2000) for net in sizing.WIRED["hg_dice_1"] if net != "gate2"}
    with pytest.raises(SizingError, match="no terminal of gate2"):
        sizing.loads_for("hg_dice_1", found, Coefficients(0.25e-15, 0.5e-15, 9))


def test_load_of_zero_fails():
    # a fit on span alone gives nothing to a net whose terminals share one column
    from hullguard.wiring import Coefficients
    found = {net: (4, 2000) for net in sizing.WIRED["hg_dice_1"]}
    found["gate1"] = (1, 0)
    with pytest.raises(SizingError, match="gate1 is not above zero"):
        sizing.loads_for("hg_dice_1", found, Coefficients(0.0, 0.5e-15, 9))


def test_point_without_a_route_takes_the_first_placement(tmp_path, monkeypatch):
    import shutil
    from hullguard.layout.route import RouteError
    folder = tmp_path / "hg_case_inv3"
    shutil.copytree(ROOT / "tests" / "cases" / "hg_case_inv3", folder)

    def refuse(*arguments, **keywords):
        raise RouteError("hg_case_inv3: no route for 3 placements")

    monkeypatch.setattr(sizing, "build_cell", refuse)
    layout = sizing.layout_of(folder, "hg_case_inv3")
    assert layout["routed"] is False and layout["reaches"]["n1"][0] >= 2
