# ==============================================================================
# test_flow_report.py  Tests of the flow bench's report reader
# ==============================================================================

import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import flow_report  # noqa: E402
from flow_report import ReportError  # noqa: E402


def sta_text(corner="slow", setup="4.7315", hold="0.0210", **counts):
    figures = {"setup_violations": 0, "hold_violations": 0, "slew_violations": 0,
               "capacitance_violations": 0, "fanout_violations": 0}
    figures.update(counts)
    lines = ["Startpoint: pd (input port clocked by clk)", "             4.7315   slack (MET)",
             f"corner = {corner}", f"worst_setup_ns = {setup}", f"worst_hold_ns = {hold}"]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


SYNTH = """\
module sequencer(clk, pd, q);
  input clk;
  input pd;
  output q;
  wire n1;
  sg13g2_inv_1 _1_ (
    .A(pd),
    .Y(n1)
  );
  sg13g2_dfrbpq_1 _2_ (
    .CLK(clk),
    .D(n1),
    .Q(q),
    .RESET_B(pd)
  );
endmodule
"""

ROUTED = """\
module sequencer (clk,
    pd,
    q);
 input clk;
 input pd;
 output q;

 wire n1;

 sg13g2_inv_1 _1_ (.Y(n1),
    .A(pd));
 sg13g2_dfrbpq_1 _2_ (.RESET_B(pd),
    .D(n1),
    .Q(q),
    .CLK(clk));
endmodule
"""


def def_text(components):
    body = "".join(f"    - {name} {master} + PLACED ( 0 0 ) N ;\n" for name, master in components)
    return f"DESIGN sequencer ;\nCOMPONENTS {len(components)} ;\n{body}END COMPONENTS\nEND DESIGN\n"


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def test_sta_figures_read():
    values = flow_report.parse_sta(sta_text(hold="-0.1802", hold_violations=7), "slow")
    assert values["worst_setup_ns"] == pytest.approx(4.7315)
    assert values["worst_hold_ns"] == pytest.approx(-0.1802)
    assert values["hold_violations"] == 7


@pytest.mark.parametrize("setup, hold, worst", [("0.5", "0.2", 0.2), ("0.2", "0.5", 0.2),
                                               ("-0.3", "0.1", -0.3), ("0.1", "-0.3", -0.3)])
def test_worst_slack_either_order(setup, hold, worst):
    assert flow_report.worst_slack(flow_report.parse_sta(sta_text(setup=setup, hold=hold), "slow")) == worst


def test_sta_other_corner_fails():
    with pytest.raises(ReportError, match="fast"):
        flow_report.parse_sta(sta_text(corner="slow"), "fast")


def test_sta_missing_figure_fails():
    text = "\n".join(line for line in sta_text().splitlines() if not line.startswith("worst_hold"))
    with pytest.raises(ReportError, match="worst_hold_ns"):
        flow_report.parse_sta(text, "slow")


@pytest.mark.parametrize("hold", ["INF", "1e30", "garbled"])
def test_sta_unconstrained_or_garbled_fails(hold):
    with pytest.raises(ReportError):
        flow_report.parse_sta(sta_text(hold=hold), "slow")


# ------------------------------------------------------------------------------
# Routing and layout checks
# ------------------------------------------------------------------------------

def test_route_metrics():
    text = json.dumps({"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 1})
    assert flow_report.route_metrics(text) == {"route_drc": 3, "antenna_nets": 1}


@pytest.mark.parametrize("text", ["{", json.dumps({"detailedroute__route__drc_errors": 0})])
def test_route_metrics_garbled_or_short_fails(text):
    with pytest.raises(ReportError):
        flow_report.route_metrics(text)


def test_route_markers_counted():
    text = ("violation type: Short\n\tsrcs: net:a net:b\n\tbbox = ( 1, 1 ) - ( 2, 2 ) on Layer Metal2\n"
            "violation type: Metal Spacing\n\tsrcs: net:a\n\tbbox = ( 1, 1 ) - ( 2, 2 ) on Layer Metal3\n")
    assert flow_report.count_route_markers(text) == 2
    assert flow_report.count_route_markers("") == 0


def test_drc_items_counted():
    item = "<item><category>'M1.b'</category><values><value>edge-pair: (0,0;1,0)</value></values></item>"
    text = f"<?xml version='1.0'?>\n<report-database>\n<items>\n{item}\n{item}\n</items>\n</report-database>\n"
    assert flow_report.count_drc_items(text) == 2


def test_drc_truncated_fails():
    with pytest.raises(ReportError):
        flow_report.count_drc_items("<report-database>\n<items>\n<item>")


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

BASE = [("FILLER_0_0", "sg13g2_fill_2"), ("_1_", "sg13g2_inv_1"), ("_2_", "sg13g2_dfrbpq_1")]


def count_uncovered(components=BASE, routed=ROUTED, synth=SYNTH):
    return flow_report.uncovered(components, flow_report.instances(routed), flow_report.instances(synth))


def test_same_cells_uncovered_none():
    assert count_uncovered() == []


def test_added_buffer_uncovered():
    routed = ROUTED.replace("endmodule", " sg13g2_buf_4 clkbuf_0 (.A(clk),\n    .X(n2));\nendmodule")
    names = count_uncovered(BASE + [("clkbuf_0", "sg13g2_buf_4")], routed)
    assert names == ["clkbuf_0 (sg13g2_buf_4)"]


def test_fill_and_tie_aside_decap_not():
    components = BASE + [("FILLER_1_0", "sg13g2_fill_1"), ("TIE_1", "sg13g2_tielo"), ("DECAP_1", "sg13g2_decap_4")]
    assert count_uncovered(components) == ["DECAP_1 (sg13g2_decap_4)"]


def test_resized_cell_uncovered():
    components = [("_1_", "sg13g2_inv_2"), ("_2_", "sg13g2_dfrbpq_1")]
    routed = ROUTED.replace("sg13g2_inv_1", "sg13g2_inv_2")
    assert len(count_uncovered(components, routed)) == 1


def test_rewired_pin_uncovered():
    routed = ROUTED.replace(".RESET_B(pd)", ".RESET_B(n1)")
    assert count_uncovered(routed=routed) == ["_2_ (sg13g2_dfrbpq_1)"]


def test_lost_cell_counted():
    names = count_uncovered(BASE[:2])
    assert names == ["_2_ (sg13g2_dfrbpq_1, not in the routed design)"]


def test_def_count_mismatch_fails():
    text = def_text(BASE).replace("COMPONENTS 3", "COMPONENTS 4")
    with pytest.raises(ReportError, match="4 components"):
        flow_report.def_components(text)


def test_def_without_components_fails():
    with pytest.raises(ReportError):
        flow_report.def_components("DESIGN sequencer ;\nEND DESIGN\n")


# ------------------------------------------------------------------------------
# Whole report
# ------------------------------------------------------------------------------

def write_run(tmp_path, synth=SYNTH, drc_errors=0, hold_fast="-0.0400"):
    results, reports, logs = (tmp_path / name for name in ("results", "reports", "logs"))
    for folder in (results, reports, logs):
        folder.mkdir()
    (results / "1_2_yosys.v").write_text(SYNTH)
    (results / "6_final.v").write_text(ROUTED)
    (results / "6_final.def").write_text(def_text(BASE))
    (reports / "5_route_drc.rpt").write_text("")
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": drc_errors,
                                                     "detailedroute__antenna__violating__nets": 0}))
    (tmp_path / "sta_slow.log").write_text(sta_text("slow", setup="4.7315", hold="0.0210"))
    (tmp_path / "sta_fast.log").write_text(sta_text("fast", setup="4.8830", hold=hold_fast, slew_violations=1))
    (tmp_path / "drc.lyrdb").write_text("<report-database>\n<items>\n</items>\n</report-database>\n")
    (tmp_path / "synth.v").write_text(synth)
    return ["--results", str(results), "--reports", str(reports), "--logs", str(logs),
            "--sta-slow", str(tmp_path / "sta_slow.log"), "--sta-fast", str(tmp_path / "sta_fast.log"),
            "--drc", str(tmp_path / "drc.lyrdb"), "--synth", str(tmp_path / "synth.v")]


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in output.splitlines() if " = " in line and not line.startswith("#")}


def test_report_figures(tmp_path, capsys):
    assert flow_report.main(write_run(tmp_path, drc_errors=2)) == 0
    values = figures(capsys.readouterr().out)
    assert values == {"violations": 3, "slack_slow_ns": 0.021, "slack_fast_ns": -0.04, "uncovered_cells": 0}


def test_stale_flow_fails(tmp_path, capsys):
    args = write_run(tmp_path, synth=SYNTH.replace("sg13g2_inv_1", "sg13g2_inv_2"))
    assert flow_report.main(args) == 1
    assert "stale" in capsys.readouterr().err


def test_missing_report_fails(tmp_path):
    args = write_run(tmp_path)
    os.remove(tmp_path / "reports" / "5_route_drc.rpt")
    assert flow_report.main(args) == 1
