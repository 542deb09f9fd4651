from pathlib import Path

from hullguard.layout.netlist import read_cell
from hullguard.layout.place import SEED, Geometry, construct, fingers, pair_terms
from hullguard.layout.template import Template

CASES = Path(__file__).resolve().parent / "cases"


def test_rejected_placement_is_not_constructed_again():
    # the chain of three inverters also packs in mirror order, at the same width
    cell = read_cell(CASES / "hg_case_inv3", "hg_case_inv3")
    template = Template()
    devices = fingers(cell, template)
    terms = pair_terms(devices, cell.pairs, 2000, Geometry(template))

    starts, flips, steps = construct(devices, template, terms, SEED)
    again = construct(devices, template, terms, SEED, cuts=[{"start": starts, "flip": flips}])

    assert again is not None
    assert (again[0], again[1]) != (starts, flips)
    assert again[2] == steps
