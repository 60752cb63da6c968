# ==============================================================================
# test_model_table.py  Tables of the model document from bench logs
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "model"))

import model_table  # noqa: E402

FIGURES = {
    "t_wl_ns": 0.788315, "t_rwl_ns": 0.0978875, "c_rbl_ff": 6.18138, "v_pre_v": 1.2, "v_trip_v": 0.659195,
    "i_rep_ua": 156.721, "i_cell_ua": 58.4648, "c_bl_ff": 35.5393, "t_sae_ns": 0.125892, "t_q0_ns": 0.367922,
    "tau_sa_ns": 0.0108586, "t_vddp_ns": 5.92432, "model_t_rbl_ns": 0.0703, "model_split_mv": 322.7,
    "model_t_q_ns": 0.3822, "model_access_ns": 1.367, "transistor_access_ns": 1.3704,
    "access_error_pct": 0.255, "params_stale_pct": 0.004, "cpu_total_s": 180.4,
}


def write_run(root, name, corner, figures, extra=""):
    folder = root / name
    log = folder / "spec" / "model" / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("# block runs\n" + "".join(f"{key} = {value}\n" for key, value in figures.items()) + extra)
    return folder


def test_known_tables(tmp_path):
    typ = write_run(tmp_path, "mv_typ", "typ", FIGURES)
    slow = write_run(tmp_path, "mv_slow", "slow", dict(FIGURES, model_access_ns=2.1, t_wl_ns=1.03))
    text = model_table.tables([slow, typ])
    lines = text.splitlines()
    assert lines[3].split() == ["typ", "1.367", "1.370", "0.26", "0.00", "180", "mv_typ"]
    assert lines[4].split()[:2] == ["slow", "2.100"]
    assert "V_split   0.323  0.323" in text
    assert "t_wl      0.788  1.030" in text


def test_missing_figure_fails(tmp_path):
    figures = dict(FIGURES)
    del figures["params_stale_pct"]
    folder = write_run(tmp_path, "mv_typ", "typ", figures)
    with pytest.raises(model_table.TableError):
        model_table.tables([folder])


def test_conflicting_figure_fails(tmp_path):
    folder = write_run(tmp_path, "mv_typ", "typ", FIGURES, extra="model_access_ns = 9.9\n")
    with pytest.raises(model_table.TableError):
        model_table.tables([folder])


def test_two_runs_of_one_corner_fail(tmp_path):
    first = write_run(tmp_path, "a", "typ", FIGURES)
    second = write_run(tmp_path, "b", "typ", FIGURES)
    with pytest.raises(model_table.TableError):
        model_table.tables([first, second])


def test_folder_without_log_fails(tmp_path):
    with pytest.raises(model_table.TableError):
        model_table.tables([tmp_path])
