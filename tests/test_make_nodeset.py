# ==============================================================================
# test_make_nodeset.py  Tests of the operating-point guesses
# ==============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))

from make_nodeset import NodesetError, initial_nodes, nodeset_lines, op_deck, solve_parts, split_parts  # noqa: E402


def point(**nodes):
    return {f"v({name})": np.array([value]) for name, value in nodes.items()}


def run_folder(tmp_path, bench, deck):
    """A signoff run folder holding DECK as its run.sp."""
    run = tmp_path / "run" / "spec" / bench / "typ"
    run.mkdir(parents=True)
    (tmp_path / "run" / "spice").mkdir()
    (tmp_path / "run" / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    (run / "cells.spice").write_text("* cells\n")
    (run / "run.sp").write_text(deck)
    return str(run)


def test_shares_of_the_supply():
    voltages = point(vdd_src=1.2, **{"xdut.vddp": 0.6, "xdut.wl3": 0.0, "xdut.sae": 1.2})
    lines = nodeset_lines(voltages)
    assert ".nodeset v(xdut.vddp)={vdd*0.5000}" in lines
    assert ".nodeset v(xdut.wl3)=0" in lines
    assert ".nodeset v(xdut.sae)={vdd*1.0000}" in lines


def test_other_supply_gives_other_share():
    lines = nodeset_lines(point(vdd_src=1.08, **{"xdut.vddp": 0.54}))
    assert ".nodeset v(xdut.vddp)={vdd*0.5000}" in lines
    lines = nodeset_lines(point(vdd_src=1.32, **{"xdut.vddp": 0.33}))
    assert ".nodeset v(xdut.vddp)={vdd*0.2500}" in lines


def test_initial_and_internal_nodes_left_out():
    voltages = point(vdd_src=1.2, **{"xdut.xarray.xc3_4_q": 1.2, "xdut.xarray.xc3_4_qb": 0.0,
                                     "n.xdut.xm1.nsg13_lv_nmos#si": 0.1, "xdut.bl4": 1.2})
    voltages["i(vvdd)"] = np.array([-1e-3])
    skipped = {"xdut.xarray.xc3_4_q", "xdut.xarray.xc3_4_qb"}
    names = [line.split()[1] for line in nodeset_lines(voltages, skipped=skipped)]
    assert names == ["v(vdd_src)={vdd*1.0000}", "v(xdut.bl4)={vdd*1.0000}"]


def test_supply_node_by_name():
    lines = nodeset_lines(point(vdd_source=1.2, vddp=0.6), supply_node="vdd_source")
    assert ".nodeset v(vddp)={vdd*0.5000}" in lines
    with pytest.raises(NodesetError, match="vdd_src"):
        nodeset_lines(point(vdd_source=1.2, vddp=0.6))


def test_initial_nodes_from_ic_lines():
    lines = [".ic v(xdut.xarray.xc0_0_q)={vdda*1} V(Xdut.xarray.xc0_0_qb)={vdda*0}",
             ".include nodeset/awake.inc", "vic a 0 1", ".ic v(xcell1_3.q)=0"]
    assert initial_nodes(lines) == {"xdut.xarray.xc0_0_q", "xdut.xarray.xc0_0_qb", "xcell1_3.q"}


def test_missing_supply_fails():
    with pytest.raises(NodesetError, match="vdd_src"):
        nodeset_lines(point(**{"xdut.vddp": 1.2}))


def test_dead_supply_fails():
    with pytest.raises(NodesetError):
        nodeset_lines(point(vdd_src=0.0, **{"xdut.vddp": 1.2}))


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(NodesetError, match="missing"):
        op_deck(str(tmp_path / "spec" / "access" / "typ"), str(tmp_path / "work"))


def test_deck_loses_transient_and_old_guesses(tmp_path):
    run = run_folder(tmp_path, "access", "* deck\nv1 a 0 1\n.nodeset v(a)=0.5\n.save v(a)\n"
                     ".meas tran x find v(a) at=1n\n.tran 0.1n 1n\n.end\n")
    path, skipped = op_deck(run, str(tmp_path / "work"))
    deck = open(path).read().splitlines()
    assert deck == ["* deck", "v1 a 0 1", ".op", ".end"]
    assert skipped == set()


def test_control_block_dropped(tmp_path):
    run = run_folder(tmp_path, "split", "* slice\nv1 a 0 1\n.ic v(b)=0\n.control\ntran 10p 3n\nrusage\n.endc\n"
                     "r1 a b 1k\n.end\n")
    path, skipped = op_deck(run, str(tmp_path / "work"))
    assert open(path).read().splitlines() == ["* slice", "v1 a 0 1", ".ic v(b)=0", "r1 a b 1k", ".op", ".end"]
    assert skipped == {"b"}


def test_garbled_deck_fails(tmp_path):
    run = run_folder(tmp_path, "access", "* deck cut short\nv1 a 0 1\n")
    with pytest.raises(NodesetError, match="no .end"):
        op_deck(run, str(tmp_path / "work"))


# ------------------------------------------------------------------------------
# Decks solved in parts
# ------------------------------------------------------------------------------

TWO_PARTS = """* two dividers on one driver
.param vdd=1.2
.subckt half a b
r1 a b 1k
.ends
vdrv vdrv 0 {vdd}
xtop1 vdrv mid1 half
rlow1 mid1 0 1k
cmid1 mid1 0 1p
xtop2 vdrv mid2 half
rlow2 mid2 0 3k
.ic v(mid1)=0.2 v(xtop2.b)=0.9
.op
.end
"""


def test_parts_meet_only_at_the_shared_nets():
    common, parts = split_parts(TWO_PARTS.splitlines(), ["vdrv"])
    assert "vdrv vdrv 0 {vdd}" in common and "r1 a b 1k" in common
    assert parts == [["xtop1 vdrv mid1 half", "rlow1 mid1 0 1k", "cmid1 mid1 0 1p", ".ic v(mid1)=0.2"],
                     ["xtop2 vdrv mid2 half", "rlow2 mid2 0 3k", ".ic v(xtop2.b)=0.9"]]


def test_one_part_or_a_stray_ic_fails():
    with pytest.raises(NodesetError, match="parts"):
        split_parts(TWO_PARTS.splitlines(), ["nosuch"])
    lines = TWO_PARTS.replace(".ic v(mid1)=0.2", ".ic v(xother.q)=0.2").splitlines()
    with pytest.raises(NodesetError, match="xother.q"):
        split_parts(lines, ["vdrv"])


def test_each_part_solved_with_its_ic(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    voltages = solve_parts(TWO_PARTS.splitlines(), str(tmp_path), ["vdrv"])
    # the .ic holds in the first part; the second part's .ic lies on a
    # resistor divider, where ngspice holds it as well
    assert float(voltages["v(mid1)"][0]) == pytest.approx(0.2, abs=1e-3)
    assert float(voltages["v(mid2)"][0]) == pytest.approx(0.9, abs=1e-3)
    assert float(voltages["v(vdrv)"][0]) == pytest.approx(1.2, abs=1e-6)
    assert (tmp_path / "part1" / "op.sp").read_text().count(".tran 1p 1p") == 1


def test_unsolved_part_fails(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    lines = TWO_PARTS.replace("rlow2 mid2 0 3k", "rlow2 mid2 0 nosuchmodel").splitlines()
    with pytest.raises(NodesetError):
        solve_parts(lines, str(tmp_path), ["vdrv"])
