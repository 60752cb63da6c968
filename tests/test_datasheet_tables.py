# ==============================================================================
# test_datasheet_tables.py  Tests of the datasheet table generator
# ==============================================================================

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_tables as tables  # noqa: E402

CONFIG = """
[[spec]]
name   = "split_inputs"
figure = "split.split_input_mv"
min    = 100
unit   = "mV"

[[spec]]
name   = "read_flips"
figure = "split.read_flips"
max    = 0
"""

VALUES = """row,where,value,unit,netlist
split_inputs,sf sample 1,120.5,mV,schematic
split_inputs,sf sample 2,101.25,mV,schematic
split_inputs,typ sample 1,150,mV,schematic
read_flips,sf sample 1,0,,schematic
read_flips,sf sample 2,2,,schematic
"""


def make_run(tmp_path, values=VALUES):
    (tmp_path / "signoff").mkdir()
    config = tmp_path / "signoff" / "macro.toml"
    config.write_text(CONFIG)
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(values)
    report = {"verdict": "FAIL", "version": "x",
              "checks": {"spec": {"items": [{"name": "split_inputs", "status": "pass"},
                                            {"name": "read_flips", "status": "fail"}]}}}
    (run / "report.json").write_text(json.dumps(report))
    return config, run


# ------------------------------------------------------------------------------
# Corners and worst samples
# ------------------------------------------------------------------------------
def test_corner_of_sample_and_statistic():
    assert tables.corner_of("sf sample 12") == "sf"
    assert tables.corner_of("typ, sigma of 100 samples") == "typ"
    assert tables.corner_of("fast") == "fast"


def test_corner_of_unknown_fails():
    with pytest.raises(ValueError):
        tables.corner_of("nokit sample 1")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_follows_the_limit_in_both_orders(order):
    rows = [{"name": "low_is_bad", "min": 100}, {"name": "high_is_bad", "max": 0}]
    values = [
        {"row": "low_is_bad", "where": "sf sample 1", "value": "180", "unit": "mV", "netlist": "s"},
        {"row": "low_is_bad", "where": "sf sample 2", "value": "90", "unit": "mV", "netlist": "s"},
        {"row": "high_is_bad", "where": "sf sample 1", "value": "0", "unit": "", "netlist": "s"},
        {"row": "high_is_bad", "where": "sf sample 2", "value": "3", "unit": "", "netlist": "s"},
    ][::order]
    worst = tables.worst_by_corner(values, rows)
    assert worst[("low_is_bad", "sf")][0] == 90
    assert worst[("high_is_bad", "sf")][0] == 3


def test_row_missing_from_configuration_fails():
    with pytest.raises(ValueError):
        tables.worst_by_corner([{"row": "other", "where": "typ", "value": "1", "unit": "", "netlist": "s"}],
                               [{"name": "split_inputs", "min": 100}])


# ------------------------------------------------------------------------------
# Record and tables
# ------------------------------------------------------------------------------
def test_record_keeps_worst_and_status(tmp_path):
    config, run = make_run(tmp_path)
    out = tmp_path / "record.csv"
    tables.record(run, config, out, "a test run")
    record = tables.read_record(out)
    assert float(record[("split_inputs", "sf")]["value"]) == pytest.approx(101.25)
    assert float(record[("split_inputs", "typ")]["value"]) == pytest.approx(150)
    assert float(record[("read_flips", "sf")]["value"]) == 2
    assert record[("read_flips", "sf")]["status"] == "fail"
    made = tables.tables(config, out)
    text = "\n".join(made["project_rows"])
    assert "101.2" in text and "150.0" in text and "missed" in text


def test_record_without_values_fails(tmp_path):
    config, run = make_run(tmp_path, values="row,where,value,unit,netlist\n")
    with pytest.raises(ValueError):
        tables.record(run, config, tmp_path / "record.csv", "empty")


def test_record_of_missing_run_fails(tmp_path):
    config, _ = make_run(tmp_path)
    with pytest.raises(FileNotFoundError):
        tables.record(tmp_path / "nothing", config, tmp_path / "record.csv", "missing")


def test_row_without_label_fails(tmp_path):
    config, run = make_run(tmp_path)
    config.write_text(CONFIG + '\n[[spec]]\nname = "unlabelled"\nfigure = "x.y"\nmax = 1\n')
    out = tmp_path / "record.csv"
    out.write_text("row,corner,value,unit,netlist,status\nunlabelled,typ,1,,schematic,pass\n")
    with pytest.raises(KeyError):
        tables.tables(config, out)


# ------------------------------------------------------------------------------
# Markers
# ------------------------------------------------------------------------------
def test_fill_replaces_only_between_markers():
    text = "Intro.\n\n.. table-start: demo\n\nold\n\n.. table-end: demo\n\nAfter.\n"
    filled = tables.fill(text, ".rst", {"demo": ["new one", "new two"]})
    assert filled == "Intro.\n\n.. table-start: demo\n\nnew one\nnew two\n\n.. table-end: demo\n\nAfter.\n"
    assert tables.fill(filled, ".rst", {"demo": ["new one", "new two"]}) == filled


def test_fill_without_end_marker_fails():
    with pytest.raises(ValueError):
        tables.fill(".. table-start: demo\n\nold\n", ".rst", {"demo": ["x"]})


def test_fill_with_unknown_table_fails():
    with pytest.raises(KeyError):
        tables.fill("<!-- table-start: other -->\n<!-- table-end: other -->\n", ".md", {"demo": ["x"]})


def test_fill_without_markers_fails():
    with pytest.raises(ValueError):
        tables.fill("no tables here\n", ".md", {"demo": ["x"]})


# ------------------------------------------------------------------------------
# Pin timing record
# ------------------------------------------------------------------------------
PIN_TABLE = """=========================== ========= =========
Figure                      slow (ns) fast (ns)
=========================== ========= =========
A, CE, WE setup             0.613     0.175
D setup                     0.102     -0.048
=========================== ========= =========
"""


def test_pin_record_keeps_both_corners(tmp_path):
    table = tmp_path / "table.rst"
    table.write_text(PIN_TABLE)
    out = tmp_path / "pins.csv"
    tables.pin_record(table, out, "a test run")
    text = out.read_text()
    assert '"A, CE, WE setup",0.613,0.175' in text
    assert "D setup,0.102,-0.048" in text


def test_pin_record_garbled_line_fails(tmp_path):
    table = tmp_path / "table.rst"
    table.write_text(PIN_TABLE.replace("0.102     -0.048", "fast"))
    with pytest.raises(ValueError):
        tables.pin_record(table, tmp_path / "pins.csv", "garbled")


def test_round_up_to_ten_picoseconds_both_signs():
    assert tables.round_up(0.613, 0.01) == pytest.approx(0.62)
    assert tables.round_up(-0.048, 0.01) == pytest.approx(-0.04)
    assert tables.round_up(0.65, 0.01) == pytest.approx(0.65)


# ------------------------------------------------------------------------------
# The committed documents
# ------------------------------------------------------------------------------
def test_documents_equal_the_generator_output():
    differ = tables.write(ROOT / "signoff" / "sram16x16.toml", ROOT / "doc" / "runs" / "sram16x16.csv",
                          ROOT / "doc" / "runs" / "pin_timing.csv",
                          [ROOT / "doc" / "datasheet.rst", ROOT / "README.md"], check=True)
    assert differ == []
