from pathlib import Path

import pytest

from hullguard.layout.place import Device, make_placement
from hullguard.layout.template import Template
from hullguard.wiring import FF, Coefficients, Reach, WiringError, fit, reaches, read_wiring

CASES = Path(__file__).resolve().parent / "cases" / "wiring"
NETS = ["y", "a", "VDD", "VSS"]


def test_capacitors_of_a_net_are_summed():
    # a: 0.15 to VSS, 0.25 to y and 0.10 written as A to VDD; y: 0.25 to a and 0.30 to VSS
    wiring = read_wiring(CASES / "summed.spice", NETS, ["a", "y"])
    assert wiring.totals["a"] / FF == pytest.approx(0.50)
    assert wiring.totals["y"] / FF == pytest.approx(0.55)


def test_capacitor_to_a_net_outside_the_cell_is_counted_and_left_out():
    wiring = read_wiring(CASES / "summed.spice", NETS, ["a"])
    assert wiring.ignored == 1 and wiring.capacitors == 5


def test_listed_node_without_a_capacitor_fails():
    with pytest.raises(WiringError, match="no capacitance on y"):
        read_wiring(CASES / "bare.spice", NETS, ["a", "y"])


def test_garbled_capacitance_fails():
    with pytest.raises(WiringError, match="about1f"):
        read_wiring(CASES / "garbled.spice", NETS, ["a"])


def test_capacitor_line_without_a_value_fails(tmp_path):
    netlist = tmp_path / "short.spice"
    netlist.write_text(".subckt wire_case y a VDD VSS\nC0 a VSS\n.ends\n")
    with pytest.raises(WiringError, match="without two nets and a value"):
        read_wiring(netlist, NETS, ["a"])


def test_netlist_without_capacitors_fails(tmp_path):
    netlist = tmp_path / "none.spice"
    netlist.write_text(".subckt wire_case y a VDD VSS\nX0 y a VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n.ends\n")
    with pytest.raises(WiringError, match="no capacitor"):
        read_wiring(netlist, NETS, ["a"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(WiringError, match="not found"):
        read_wiring(tmp_path / "none.spice", NETS, ["a"])


@pytest.mark.parametrize("flipped, span", [(False, 1275), (True, 1785)])
def test_span_of_a_two_terminal_net(flipped, span):
    # the gate of XB is at lattice column 7 and the drain of XA at column 2, or at 0 when XA is flipped:
    # two terminals, 5 or 7 steps of 255 nm
    template = Template()
    devices = [Device("XA", "n", "mid", "a", "VSS", 420, 130, "XA"),
               Device("XB", "n", "y", "mid", "VSS", 420, 130, "XB")]
    placement = make_placement("case", devices, template, {"XA": 0, "XB": 3}, {"XA": flipped, "XB": False})
    found = reaches(placement, template, {"VSS"})
    assert template.lattice == 255
    assert found["mid"] == Reach(2, span)
    assert found["mid"].span_um == pytest.approx(span / 1000)


def test_shared_diffusion_counts_once():
    template = Template()
    devices = [Device("XA", "n", "mid", "a", "VSS", 420, 130, "XA"),
               Device("XB", "n", "y", "b", "mid", 420, 130, "XB")]
    placement = make_placement("case", devices, template, {"XA": 0, "XB": 1}, {"XA": False, "XB": False})
    assert reaches(placement, template, {"VSS"})["mid"] == Reach(1, 0)


def test_fit_recovers_exact_coefficients():
    rows = [(Reach(terminals, span), (0.3 * terminals + 0.2 * span / 1000) * FF)
            for terminals, span in ((2, 1000), (5, 3000), (8, 12000))]
    coefficients = fit(rows)
    assert coefficients.per_terminal / FF == pytest.approx(0.3)
    assert coefficients.per_um / FF == pytest.approx(0.2)


def test_fit_keeps_coefficients_at_or_above_zero():
    # capacitance that falls with span would need a negative coefficient
    rows = [(Reach(4, 1000), 2.0 * FF), (Reach(4, 9000), 1.0 * FF), (Reach(6, 1000), 3.0 * FF)]
    coefficients = fit(rows)
    assert coefficients.per_terminal >= 0 and coefficients.per_um >= 0


def test_fit_on_terminals_alone():
    # the free fit wants a negative span coefficient; terminals alone give 30 / 68 fF per terminal
    rows = [(Reach(4, 1000), 2.0 * FF), (Reach(4, 9000), 1.0 * FF), (Reach(6, 1000), 3.0 * FF)]
    coefficients = fit(rows)
    assert coefficients.per_um == 0 and coefficients.per_terminal / FF == pytest.approx(30 / 68)


def test_fit_on_span_alone():
    # the free fit wants a negative terminal coefficient; span alone gives 28.5 / 26 fF per um
    rows = [(Reach(6, 1000), 1.0 * FF), (Reach(2, 5000), 5.5 * FF)]
    coefficients = fit(rows)
    assert coefficients.per_terminal == 0 and coefficients.per_um / FF == pytest.approx(28.5 / 26)


def test_fit_on_one_net_fails():
    with pytest.raises(WiringError, match="too few"):
        fit([(Reach(3, 1000), 1.0 * FF)])


def test_estimate_of_a_reach():
    coefficients = Coefficients(0.25 * FF, 0.5 * FF, 9)
    assert coefficients.estimate(Reach(4, 2000)) / FF == pytest.approx(2.0)
