import json
import shutil
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from char_report import Library, ReportError, lookup, main, read_record  # noqa: E402

CASE = ROOT / "tests" / "cases" / "char_report"
PAIRS = ["hg_case_latch=kit_latch", "hg_case_buf=kit_buf"]

# share of the way from 0.0186 to 0.51636 ns at 0.0966 ns
SHARE = 0.078 / 0.49776


def arguments(ours_typ=None, ours_slow=None, kit_typ=None, kit_slow=None, record=None, pairs=PAIRS, corners=None):
    files = {
        "typ": (ours_typ or CASE / "ours_typ.lib", kit_typ or CASE / "kit_typ.lib"),
        "slow": (ours_slow or CASE / "ours_slow.lib", kit_slow or CASE / "kit_slow.lib"),
    }
    argv = ["--run", "make report on case, 8 cores", "--record", str(record or CASE / "char")]
    for corner in corners or files:
        ours, kit = files[corner]
        argv += ["--lib", f"{corner}={ours}", "--kit", f"{corner}={kit}"]
    return argv + list(pairs)


def report(capsys, **changes):
    assert main(arguments(**changes)) == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    return captured.out


def fails(capsys, *words, **changes):
    assert main(arguments(**changes)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("char_report: ")
    for word in words:
        assert word in captured.err, captured.err
    return captured.err


def row(text, cell, label):
    section = text.split(f"## {cell} beside ")[1].split("\n## ")[0]
    for line in section.splitlines():
        if line.startswith(f"| {label} |"):
            return [item.strip() for item in line.strip().strip("|").split("|")][1:]
    raise AssertionError(f"no row {label} under {cell}")


def altered(tmp_path, name, old, new, count=1):
    source = (CASE / name).read_text()
    assert source.count(old) >= count, old
    path = tmp_path / name
    path.write_text(source.replace(old, new, count))
    return path


def records(tmp_path):
    folder = tmp_path / "char"
    shutil.copytree(CASE / "char", folder)
    return folder


def case_library(text):
    return Library("case.lib", parse_liberty(text))


# lookup

def test_delay_read_at_index_values(capsys):
    # 0.0966 ns is the second entry of index_1 and 0.0234 pF the first of index_2,
    # so a swapped lookup reads 302.0 ps and a fixed middle point 312.0 ps
    text = report(capsys)
    assert row(text, "hg_case_latch", "D to Q combinational cell_rise (ps)")[:2] == ["311.0", "155.5"]
    assert row(text, "hg_case_latch", "GATE to Q rising_edge cell_fall (ps)")[0] == "611.0"
    assert row(text, "hg_case_latch", "GATE to Q fall_power (fJ)")[0] == "41.10"


def test_index_taken_from_template_when_table_has_none(capsys):
    text = report(capsys)
    assert row(text, "hg_case_buf", "A to X combinational cell_rise (ps)")[:2] == ["111.0", "125.0"]


def test_lookup_follows_template_variables():
    library = case_library("""library (case) {
      lu_table_template (load_first) {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
        index_1 ("0.001, 0.0234");
        index_2 ("0.0966, 0.174, 0.3294");
      }
      cell (case) { pin (X) { timing () { cell_rise (load_first) {
        values ("1, 2, 3", "4, 5, 6");
      } } } }
    }""")
    table = library.top.groups[1].groups[0].groups[0].groups[0]
    assert lookup(table, library, "case") == 4


def test_setup_interpolated_between_indices(capsys):
    # corners 100, 200, 300 and 500 ps around the point, so 100 + 300 s + 100 s^2 ps
    text = report(capsys)
    assert 100 + 300 * SHARE + 100 * SHARE ** 2 == pytest.approx(149.46616, abs=1e-5)
    assert row(text, "hg_case_latch", "D setup_falling to GATE rise_constraint (ps)")[:3] == ["149.5", "120.0", "1.25"]

    library = case_library((CASE / "ours_typ.lib").read_text())
    cell = library.cell("hg_case_latch")
    data = [pin for pin in cell.get_groups("pin") if pin.args[0] == "D"][0]
    setup = [timing for timing in data.get_groups("timing") if timing.get("timing_type") == "setup_falling"][0]
    assert lookup(setup.get_groups("rise_constraint")[0], library, "case", True) == pytest.approx(0.14946616, abs=1e-8)


def test_pulse_width_interpolated_between_indices(capsys):
    # 200 ps and 600 ps at the first two indices
    text = report(capsys)
    assert 200 + 400 * SHARE == pytest.approx(262.681, abs=1e-3)
    assert row(text, "hg_case_latch", "GATE min_pulse_width rise_constraint (ps)")[:2] == ["262.7", "304.8"]


def test_missing_index_value_fails(tmp_path, capsys):
    table_index = '          index_2 ("0.0234, 0.039, 0.0648");'
    ours = altered(tmp_path, "ours_typ.lib", table_index, table_index.replace("0.0234", "0.025"))
    fails(capsys, "hg_case_latch", "D to Q combinational", "cell_rise", "0.0234", ours_typ=ours)


def test_missing_index_value_in_kit_fails(tmp_path, capsys):
    kit = altered(tmp_path, "kit_slow.lib", '"0.0186, 0.0966, 0.174"', '"0.0186, 0.1, 0.174"', count=2)
    fails(capsys, "kit_slow.lib", "0.0966", kit_slow=kit)


def test_constraint_point_outside_index_fails(tmp_path, capsys):
    ours = altered(tmp_path, "ours_typ.lib", '          index_1 ("0.0186, 0.51636, 1.263, 2.5074");',
                   '          index_1 ("0.1, 0.51636, 1.263, 2.5074");')
    fails(capsys, "hold_falling", "outside the index", ours_typ=ours)


ONE_AXIS = """library (case) {
  lu_table_template (one_axis) {
    variable_1 : input_net_transition;
    index_1 (%s);
  }
  cell (case) { pin (X) { timing () { cell_rise (one_axis) {
    %s
    values ("1, 2, 3");
  } } } }
}"""


@pytest.mark.parametrize("template_index, table_index", [
    ('"0.0186, 0.0966, 0.174"', 'index_1 ("0.0186, 0.0966, 0.174", "0.3294");'),
    ("", ""),
], ids=["two rows", "no row"])
def test_index_of_other_than_one_row_fails(template_index, table_index):
    library = case_library(ONE_AXIS % (template_index, table_index))
    table = library.top.groups[1].groups[0].groups[0].groups[0]
    with pytest.raises(ReportError, match="no index_1"):
        lookup(table, library, "case")


# report

def test_first_line_says_generated(capsys):
    first = report(capsys).splitlines()[0]
    assert first.startswith("<!-- generated by tools/char_report.py")
    assert "make report on case, 8 cores" in first


def test_ratio_is_ours_over_kit(capsys):
    # 311.0 ps over 155.5 ps, and 81.648 um2 over 30.8448 um2
    text = report(capsys)
    assert row(text, "hg_case_latch", "D to Q combinational cell_rise (ps)") == ["311.0", "155.5", "2.00",
                                                                                 "466.0", "233.0", "2.00"]
    assert row(text, "hg_case_latch", "area (um2)")[2] == "2.65"
    assert row(text, "hg_case_latch", "D capacitance (fF)")[:3] == ["2.100", "2.300", "0.91"]


def test_corners_in_their_own_columns(capsys):
    text = report(capsys)
    assert row(text, "hg_case_buf", "cell_leakage_power (pW)") == ["378.4", "399.9", "0.95", "1811.2", "1811.3", "1.00"]
    assert "| figure | typ | kit typ | typ ratio | slow | kit slow | slow ratio |" in text


def test_kit_cell_without_arc_prints_none(capsys):
    text = report(capsys, pairs=["hg_case_latch=kit_buf"])
    assert row(text, "hg_case_latch", "D setup_falling to GATE rise_constraint (ps)")[:3] == ["149.5", "none", "none"]
    assert row(text, "hg_case_latch", "D to Q combinational cell_rise (ps)")[1] == "none"
    assert row(text, "hg_case_latch", "area (um2)")[:2] == ["81.65", "16.33"]


def test_cost_table(capsys):
    text = report(capsys)
    assert "| hg_case_latch | slow | all | 32 | 21.00 |" in text
    assert "| hg_case_latch | slow | constraint | 14 | 11.00 |" in text
    assert "| hg_case_buf | typ | a | 9 | 0.45 |" in text
    assert "| all cells | all corners | all | 82 | 37.25 |" in text


# liberty failures

def test_missing_liberty_fails(tmp_path, capsys):
    fails(capsys, "nosuch.lib", "not found", kit_typ=tmp_path / "nosuch.lib")


def test_missing_cell_fails(capsys):
    fails(capsys, "no cell kit_nosuch", pairs=["hg_case_latch=kit_nosuch"])


def test_cell_missing_from_one_corner_fails(tmp_path, capsys):
    ours = altered(tmp_path, "ours_slow.lib", "cell (hg_case_buf)", "cell (hg_case_other)")
    fails(capsys, "ours_slow.lib", "no cell hg_case_buf", ours_slow=ours)


def test_arc_missing_from_one_corner_fails(tmp_path, capsys):
    ours = altered(tmp_path, "ours_slow.lib", "timing_type : rising_edge;", "timing_type : falling_edge;")
    fails(capsys, "hg_case_latch", "GATE to Q rising_edge cell_rise", ours_slow=ours)


def test_garbled_liberty_fails(tmp_path, capsys):
    path = tmp_path / "ours_typ.lib"
    path.write_text((CASE / "ours_typ.lib").read_text()[:-40])
    fails(capsys, "ours_typ.lib", "cannot parse", ours_typ=path)


def test_garbled_table_fails(tmp_path, capsys):
    ours = altered(tmp_path, "ours_typ.lib", '"0.311, 0.312, 0.313"', '"0.311, 0.3l2, 0.313"')
    fails(capsys, "not a list of numbers", ours_typ=ours)


def test_other_time_unit_fails(tmp_path, capsys):
    kit = altered(tmp_path, "kit_typ.lib", 'time_unit : "1ns";', 'time_unit : "1ps";')
    fails(capsys, "time_unit", kit_typ=kit)


def test_corners_must_match(capsys):
    argv = arguments(corners=["typ"]) + ["--kit", f"slow={CASE / 'kit_slow.lib'}"]
    assert main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "corners" in captured.err


# record failures

def test_garbled_record_fails(tmp_path, capsys):
    folder = records(tmp_path)
    path = folder / "hg_case_buf" / "slow.json"
    path.write_text(path.read_text()[:30])
    fails(capsys, "slow.json", "not JSON", record=folder)


def test_missing_record_fails(tmp_path, capsys):
    folder = records(tmp_path)
    (folder / "hg_case_latch" / "typ.json").unlink()
    fails(capsys, "typ.json", "not found", record=folder)


@pytest.mark.parametrize("change, words", [
    (lambda record: record.pop("cpu_s"), ["no entry cpu_s"]),
    (lambda record: record.update(runs="30"), ["runs"]),
    (lambda record: record["cost"]["d_q"].update(runs=8), ["add up to 29"]),
    (lambda record: record.update(cell="hg_case_buf"), ["hg_case_buf", "not hg_case_latch"]),
    (lambda record: record.update(cost=[]), ["cost"]),
])
def test_wrong_record_fails(tmp_path, capsys, change, words):
    folder = records(tmp_path)
    path = folder / "hg_case_latch" / "typ.json"
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))
    fails(capsys, "typ.json", *words, record=folder)


def test_read_record_gives_kinds():
    runs, cpu, kinds = read_record(CASE / "char", "hg_case_buf", "typ")
    assert (runs, cpu) == (10, 30.0)
    assert kinds == {"a": (9, 27.0), "leakage": (1, 3.0)}


def test_read_record_raises_report_error(tmp_path):
    with pytest.raises(ReportError, match="not found"):
        read_record(tmp_path, "hg_case_buf", "typ")
