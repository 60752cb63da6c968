# ==============================================================================
# test_snm.py  Tests of the largest-square read SNM measurement
# ==============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import snm  # noqa: E402

VDD = 1.2
SWEEP = np.linspace(0, 1, 2401)


def step(x, threshold):
    """Inverter with a 1 mV transition centred on threshold."""
    return VDD * np.clip(0.5 - (x - threshold) / 1e-3, 0, 1)


def write_pair(directory, threshold_q, threshold_qb):
    """Write the two sweep files for inverters switching at the given inputs.

    The inverter driving qb switches at q = threshold_q and the one driving q
    at qb = threshold_qb.
    """
    forced = SWEEP * VDD
    sweeps = {
        "snm_q.dat": (forced, step(forced, threshold_q)),
        "snm_qb.dat": (step(forced, threshold_qb), forced),
    }
    for name, (q, qb) in sweeps.items():
        with open(os.path.join(directory, name), "w") as handle:
            handle.write(" v-sweep        v(xcell.q)     v(xcell.qb)\n")
            for row in zip(SWEEP, q, qb):
                handle.write(" ".join(f"{value:.7e}" for value in row) + "\n")


def run_tool(directory):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "snm.py")],
                          env=dict(os.environ, SIGNOFF_DIR=str(directory)),
                          capture_output=True, text=True)


# Ideal step inverters give lobes of min(tq, VDD - tqb) and min(VDD - tq, tqb)

def test_symmetric_cell_gives_half_supply(tmp_path):
    write_pair(tmp_path, 0.6, 0.6)
    assert snm.read_snm(tmp_path) == pytest.approx(0.6, abs=3e-3)


@pytest.mark.parametrize("threshold_q, threshold_qb, expected", [
    (0.5, 0.8, 0.4),    # lobe sides 0.4 and 0.7
    (0.8, 0.5, 0.4),    # lobe sides 0.7 and 0.4
    (0.45, 0.6, 0.45),  # lobe sides 0.45 and 0.6
    (0.75, 0.6, 0.45),  # lobe sides 0.6 and 0.45
])
def test_unequal_lobes_pick_smaller(tmp_path, threshold_q, threshold_qb, expected):
    write_pair(tmp_path, threshold_q, threshold_qb)
    assert snm.read_snm(tmp_path) == pytest.approx(expected, abs=3e-3)


def test_lobe_sides_in_both_orders():
    forced = SWEEP * VDD
    curve_q = (forced, step(forced, 0.5))
    curve_qb = (step(forced, 0.8), forced)
    first = snm.lobe_sides(curve_q, curve_qb)
    second = snm.lobe_sides(curve_qb, curve_q)
    assert sorted(first) == pytest.approx([0.4, 0.7], abs=3e-3)
    assert second == pytest.approx(first[::-1], abs=3e-3)


def test_tool_prints_millivolts(tmp_path):
    write_pair(tmp_path, 0.5, 0.8)
    result = run_tool(tmp_path)
    assert result.returncode == 0
    name, value = result.stdout.strip().split(" = ")
    assert name == "read_snm_mv"
    assert float(value) == pytest.approx(400, abs=3)


def test_missing_file_fails(tmp_path):
    write_pair(tmp_path, 0.6, 0.6)
    os.remove(tmp_path / "snm_qb.dat")
    result = run_tool(tmp_path)
    assert result.returncode != 0
    assert "snm_qb.dat: missing" in result.stderr
    assert "read_snm_mv" not in result.stdout


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    (" v-sweep v(xcell.qb) v(xcell.q)\n0 0 1.2\n", "header"),
    (" v-sweep        v(xcell.q)     v(xcell.qb)\n0 0 oops\n", "unreadable"),
    (" v-sweep        v(xcell.q)     v(xcell.qb)\n0 0 1.2\n", "rows"),
])
def test_garbled_file_fails(tmp_path, text, message):
    write_pair(tmp_path, 0.6, 0.6)
    (tmp_path / "snm_q.dat").write_text(text)
    result = run_tool(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert "read_snm_mv" not in result.stdout
