# ==============================================================================
# test_model_measure.py  Tests of the model bench's measurements
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "model"))

import kit_verilog                                      # noqa: E402
import model_bench                                      # noqa: E402
import model_measure as measure                         # noqa: E402
import model_stimulus                                   # noqa: E402


# ------------------------------------------------------------------------------
# ngspice logs and data files
# ------------------------------------------------------------------------------

LOG = """
t_wl                =  6.426518e-10 targ=  5.727188e-09 trig=  5.084536e-09
q_rbl               =   -4.26619e-15 from=  1.00000e-09 to=  1.16405e-09
split0              =  3.064611e-01
"""


def test_measures_read_with_sign_and_exponent():
    values = measure.parse_measures(LOG, ["t_wl", "q_rbl", "split0"])
    assert values["t_wl"] == pytest.approx(6.426518e-10)
    assert values["q_rbl"] == pytest.approx(-4.26619e-15)
    assert values["split0"] == pytest.approx(0.3064611)


def test_missing_or_failed_measure_fails():
    with pytest.raises(measure.MeasureError):
        measure.parse_measures(LOG, ["t_wl", "t_sae"])
    with pytest.raises(measure.MeasureError):
        measure.parse_measures("t_sae = failed\n", ["t_sae"])


def test_measure_printed_twice_differently_fails():
    with pytest.raises(measure.MeasureError):
        measure.parse_measures("a = 1\na = 2\n", ["a"])


def test_wrdata_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 0.0 1.0 0.0 5.0\n 0.1 2.0 0.1 6.0\n 0.2 3.0 0.2 7.0\n")
    assert measure.read_columns(path, 2) == [[0.0, 0.1, 0.2], [1.0, 2.0, 3.0], [5.0, 6.0, 7.0]]


def test_garbled_or_short_wrdata_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 0.0 1.0\n 0.1 nan?\n 0.2 3.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, 1)
    path.write_text(" 0.0 1.0 2.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, 1)


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def test_crossing_of_a_falling_curve():
    # an inverter-like curve, 1.2 V until 0.5, falling to 0 at 0.7
    x = [0.1 * i for i in range(13)]
    y = [1.2 if v <= 0.5 else max(0.0, 1.2 - (v - 0.5) * 6.0) for v in x]
    assert measure.crossing(x, y, 0.6) == pytest.approx(0.6, abs=1e-9)


def test_no_crossing_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossing([0.0, 1.0], [0.0, 0.1], 0.6)


def test_effective_current_of_a_linear_current():
    # I = k V, so the time from 1.2 to 0.6 on C is C ln(2) / k
    k = 100e-6
    voltage = [0.01 * i for i in range(121)]
    current = [-k * v for v in voltage]
    expected = 0.6 / (math.log(2.0) / k)
    assert measure.effective_current(voltage, current, 0.6, 1.2) == pytest.approx(expected, rel=1e-3)


def test_effective_current_of_a_constant_current():
    voltage = [0.05 * i for i in range(25)]
    assert measure.effective_current(voltage, [2e-5] * 25, 0.5, 1.1) == pytest.approx(2e-5)


def test_effective_current_outside_the_sweep_fails():
    voltage = [0.4 + 0.1 * i for i in range(9)]
    with pytest.raises(measure.MeasureError):
        measure.effective_current(voltage, [1e-5] * 9, 0.3, 1.2)
    with pytest.raises(measure.MeasureError):
        measure.effective_current(voltage, [1e-5] * 9, 0.9, 0.6)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert measure.worst([0.3, 0.5]) == 0.5
    assert measure.worst([0.5, 0.3]) == 0.5
    assert measure.worst([0.3, 0.5], largest=False) == 0.3
    assert measure.worst([0.5, 0.3], largest=False) == 0.3
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([0.1, float("nan")])


def test_sense_fit_recovers_its_parameters():
    t_q0, tau, v_pre = 0.30, 0.035, 1.2
    t_small = t_q0 + tau * math.log(v_pre / 0.24)
    t_large = t_q0 + tau * math.log(v_pre / 0.60)
    assert measure.fit_sense(v_pre, 0.24, t_small, 0.60, t_large) == pytest.approx((t_q0, tau))


def test_sense_fit_refuses_swapped_runs():
    # the larger split resolving later means the runs are swapped or wrong
    with pytest.raises(measure.MeasureError):
        measure.fit_sense(1.2, 0.24, 0.30, 0.60, 0.35)
    with pytest.raises(measure.MeasureError):
        measure.fit_sense(1.2, 0.60, 0.35, 0.24, 0.30)


def test_sense_fit_flat_or_saturated_gives_no_slope():
    # both splits at or beyond the precharge level, or the same time within 1 %
    assert measure.fit_sense(1.2, 0.76, 0.4824, 1.77, 0.4837) == pytest.approx((0.4837, 0.0))
    assert measure.fit_sense(1.2, 0.30, 0.4830, 0.70, 0.4837) == pytest.approx((0.4837, 0.0))
    # one split saturated: the fit runs to the precharge level
    t_q0, tau = measure.fit_sense(1.2, 0.60, 0.45, 1.50, 0.40)
    assert tau == pytest.approx(0.05 / math.log(2.0)) and t_q0 == pytest.approx(0.40)


def parameters(scale=1.0):
    return {name: (index + 1) * 0.1 * scale for index, (name, _) in enumerate(measure.PARAMETERS)}


def test_parameters_written_and_read_back(tmp_path):
    path = tmp_path / "typ.svh"
    measure.write_params(path, parameters(), "generated by a test")
    assert path.read_text().splitlines()[0] == "// typ.svh  generated by a test"
    assert measure.read_params(path) == pytest.approx(parameters())


def test_parameter_file_missing_a_name_fails(tmp_path):
    path = tmp_path / "typ.svh"
    measure.write_params(path, parameters(), "generated by a test")
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "C_BL_FF" not in line))
    with pytest.raises(measure.MeasureError):
        measure.read_params(path)


def test_stale_share_is_the_largest_difference():
    fresh = parameters()
    committed = dict(fresh)
    committed["T_SAE_NS"] = fresh["T_SAE_NS"] * 1.2
    committed["C_BL_FF"] = fresh["C_BL_FF"] * 0.95
    assert measure.stale_pct(fresh, committed) == pytest.approx(20.0 / 1.2)
    assert measure.stale_pct(committed, fresh) == pytest.approx(20.0 / 1.2)
    assert measure.stale_pct(fresh, fresh) == 0.0
    zero = dict(fresh, TAU_SA_NS=0.0)
    assert measure.stale_pct(zero, fresh) == pytest.approx(100.0)


# ------------------------------------------------------------------------------
# Netlists and stimulus
# ------------------------------------------------------------------------------

TOP = """.subckt sram16x16 CLK CE WE A0 D0 Q0 PD RST_N READY VDD VDDA VSS
xpower CLK PD RST_N SLEEP CLAMP READY VDD VDDP VSS power_control
xclkbuf CLKP CLK VDDP VSS sg13g2_buf_8
.ends sram16x16
"""


def test_periphery_block_takes_the_power_control_out():
    block = model_bench.periphery_block(TOP)
    assert block.splitlines()[0] == ".subckt periphery_block CLK CE WE A0 D0 Q0 SLEEP CLAMP READY VDD VDDA VSS"
    assert "xheader SLEEP VDD VDDP VSS header" in block
    assert "power_control" not in block


def test_periphery_block_without_power_control_fails():
    with pytest.raises(measure.MeasureError):
        model_bench.periphery_block(TOP.replace("xpower CLK PD RST_N SLEEP CLAMP READY VDD VDDP VSS power_control\n", ""))


def test_stimulus_reads_the_opposite_word_then_the_word():
    text = model_stimulus.stimulus(0x5555)
    # row 0 holds the inverse, row 15 the word
    assert ".ic v(xdut.xarray.xc0_0_q)={vdda*0}" in text
    assert ".ic v(xdut.xarray.xc15_0_q)={vdda*1}" in text
    assert ".ic v(xdut.xarray.xc15_1_q)={vdda*0}" in text
    # address rises after edge 1, so edge 2 at 25 ns reads row 15
    assert "va0_in a0_in 0 pwl(0n 0 16n 0 16.1n {vdd})" in text
    assert "td=24n rise=1 targ v(q15) val='vdd/2' td=25n cross=1" in text
    # Q0 is checked low before the measured edge and high at the end
    assert "wrong_first0 param='abs(q_first0 - 0*vdd)" in text
    assert "wrong_second0 param='abs(q_second0 - 1*vdd)" in text


def test_kit_copy_drops_each_ifnone_with_its_path():
    text = "specify\n\t\tifnone \n\t\t\t(posedge A => (X : A)) = (0,0);\n\t\t(A => X) = 0;\nendspecify\n"
    stripped, removed = kit_verilog.strip_ifnone(text)
    assert removed == 1
    assert "posedge A" not in stripped and "(A => X)" in stripped
    with pytest.raises(ValueError):
        kit_verilog.strip_ifnone("ifnone\n")


# ------------------------------------------------------------------------------
# Plot of the corners
# ------------------------------------------------------------------------------

def model_run(folder, corner, model, transistor):
    log = folder / "spec" / "model" / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(f"SIGNOFF_CORNER = {corner}\nmodel_access_ns = {model}\ntransistor_access_ns = {transistor}\n"
                   f"access_error_pct = {abs(model - transistor) / transistor * 100:.3f}\n")


def test_plot_table_takes_each_corner_from_its_run(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
    import model_plot
    model_run(tmp_path / "mdl_typ", "typ", 1.20, 1.30)
    model_run(tmp_path / "mdl_slow", "slow", 2.10, 2.00)
    table = model_plot.corner_figures([tmp_path / "mdl_typ", tmp_path / "mdl_slow"], ["typ", "slow"])
    assert table["typ"]["model_access_ns"] == 1.20 and table["typ"]["run"] == "mdl_typ"
    assert table["slow"]["transistor_access_ns"] == 2.00 and table["slow"]["run"] == "mdl_slow"
    with pytest.raises(measure.MeasureError):
        model_plot.corner_figures([tmp_path / "mdl_typ"], ["typ", "fast"])
