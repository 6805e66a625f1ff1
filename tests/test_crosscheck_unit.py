"""Unit tests of nodebridge/crosscheck.py on synthetic data (no ngspice)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nodebridge import crosscheck as cc  # noqa: E402

PS = 1e-12
LN2, LN4 = math.log(2), math.log(4)


def ramp(t, t0, edge, v0, v1):
    """Linear ramp v0 -> v1 starting at t0, lasting edge."""
    return v0 + (v1 - v0) * np.clip((t - t0) / edge, 0, 1)


def rc_step(t, ts, tau, v0, v1):
    """Single-pole step v0 -> v1 starting at ts."""
    x = np.clip(t - ts, 0, None)
    return v1 + (v0 - v1) * np.exp(-x / tau)


def synthetic(tau_r, tau_f, d_r, d_f, invert=False, swing=0.3, edge=20 * PS):
    """Differential input switching up at 0.5 ns and down at 1.5 ns; output
    a single-pole response starting d after the input's zero crossing."""
    t = np.arange(0, 2.5e-9 + 0.05 * PS, 0.1 * PS)
    vin = ramp(t, 0.5e-9, edge, -swing, swing) + ramp(t, 1.5e-9, edge, 0, -2 * swing)
    s = -1 if invert else 1
    first = (tau_f, d_f) if invert else (tau_r, d_r)
    second = (tau_r, d_r) if invert else (tau_f, d_f)
    ts1 = 0.5e-9 + edge / 2 + first[1]
    ts2 = 1.5e-9 + edge / 2 + second[1]
    vout = np.where(t < ts2, rc_step(t, ts1, first[0], -s * swing, s * swing),
                    rc_step(t, ts2, second[0], s * swing, -s * swing))
    return t, vin, vout


# ------------------------------------------------------------ crossings ----

def test_crossing_interpolates_linearly():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.0, 1.0, 1.0])
    assert cc.crossing(t, v, 0.25, "up", 0, 3) == pytest.approx(1.25)
    assert cc.crossing(t, 1 - v, 0.25, "down", 0, 3) == pytest.approx(1.75)


def test_crossing_respects_direction_and_window():
    t = np.linspace(0, 1, 11)
    v = t.copy()
    with pytest.raises(cc.CrosscheckError):
        cc.crossing(t, v, 0.5, "down", 0, 1)
    with pytest.raises(cc.CrosscheckError):
        cc.crossing(t, v, 0.5, "up", 0.6, 1)
    with pytest.raises(cc.CrosscheckError):
        cc.crossing(t, v, 0.5, "sideways", 0, 1)


def test_no_crossing_raises():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(cc.CrosscheckError):
        cc.crossing(t, np.full_like(t, 0.1), 0.0, "up", 0, 1e-9)


def test_transition_time_of_single_pole_edges():
    t = np.arange(0, 200 * PS, 0.05 * PS)
    up = rc_step(t, 20 * PS, 10 * PS, -0.3, 0.3)
    down = rc_step(t, 20 * PS, 4 * PS, 0.3, -0.3)
    assert cc.transition_time(t, up, -0.3, 0.3, "up", 0, t[-1]) == pytest.approx(LN4 * 10 * PS, rel=1e-3)
    assert cc.transition_time(t, down, -0.3, 0.3, "down", 0, t[-1]) == pytest.approx(LN4 * 4 * PS, rel=1e-3)
    with pytest.raises(cc.CrosscheckError):
        cc.transition_time(t, up, 0.3, -0.3, "up", 0, t[-1])


# ---------------------------------------------------------- edge timing ----

def test_slow_rise_fast_fall_not_swapped():
    tau_r, tau_f, d_r, d_f = 12 * PS, 4 * PS, 3 * PS, 7 * PS
    t, vin, vout = synthetic(tau_r, tau_f, d_r, d_f)
    f = cc.timing_figures(t, vin, vout, [0.5e-9, 1.5e-9], 2.5e-9)
    assert f["trise_s"] == pytest.approx(LN4 * tau_r, rel=2e-3)
    assert f["tfall_s"] == pytest.approx(LN4 * tau_f, rel=2e-3)
    assert f["tpd_rise_s"] == pytest.approx(d_r + LN2 * tau_r, rel=2e-3)
    assert f["tpd_fall_s"] == pytest.approx(d_f + LN2 * tau_f, rel=2e-3)
    assert f["trise_s"] > 2 * f["tfall_s"]


def test_edges_named_by_output_direction():
    # An inverting output falls at the input's rising edge: that edge is the fall.
    tau_r, tau_f, d_r, d_f = 12 * PS, 4 * PS, 3 * PS, 7 * PS
    t, vin, vout = synthetic(tau_r, tau_f, d_r, d_f, invert=True)
    f = cc.timing_figures(t, vin, vout, [0.5e-9, 1.5e-9], 2.5e-9)
    assert f["trise_s"] == pytest.approx(LN4 * tau_r, rel=2e-3)
    assert f["tfall_s"] == pytest.approx(LN4 * tau_f, rel=2e-3)
    assert f["tpd_fall_s"] == pytest.approx(d_f + LN2 * tau_f, rel=2e-3)


def test_output_that_never_switches_raises():
    t, vin, _ = synthetic(10 * PS, 10 * PS, 5 * PS, 5 * PS)
    with pytest.raises(cc.CrosscheckError):
        cc.timing_figures(t, vin, np.full_like(t, -0.3), [0.5e-9, 1.5e-9], 2.5e-9)


def test_output_with_offset_and_no_zero_crossing_raises():
    t, vin, vout = synthetic(10 * PS, 10 * PS, 5 * PS, 5 * PS)
    with pytest.raises(cc.CrosscheckError):
        cc.timing_figures(t, vin, vout + 0.5, [0.5e-9, 1.5e-9], 2.5e-9)


def test_unsettled_output_raises():
    # Time constant far longer than the plateau: not settled before the next edge.
    t, vin, vout = synthetic(300 * PS, 10 * PS, 5 * PS, 5 * PS)
    with pytest.raises(cc.CrosscheckError):
        cc.timing_figures(t, vin, vout, [0.5e-9, 1.5e-9], 2.5e-9)


# ------------------------------------------------------------ DC figures ----

def test_dc_figures_take_min_swing_and_max_junction_voltages():
    hbts = [("q1", "yn", "a", "tail"), ("q2", "y", "an", "tail")]
    low = {"v(y)": 1.70, "v(yn)": 2.00, "v(a)": 1.70, "v(an)": 2.00, "v(tail)": 1.15, "i(vmeas)": 4.0e-4}
    high = {"v(y)": 2.00, "v(yn)": 1.72, "v(a)": 2.00, "v(an)": 1.70, "v(tail)": 1.16, "i(vmeas)": 4.2e-4}
    f = cc.dc_figures([low, high], hbts)
    assert f["swing_min_V"] == pytest.approx(0.28)      # min of 0.30 and 0.28
    assert f["vbc_max_V"] == pytest.approx(0.30)        # q2 in state low: 2.00 - 1.70
    assert f["vce_max_V"] == pytest.approx(0.85)        # q2 in state low: 2.00 - 1.15
    assert f["itail_A"] == pytest.approx(4.1e-4)


def test_dc_figures_need_two_states():
    with pytest.raises(cc.CrosscheckError):
        cc.dc_figures([{"v(y)": 1.0, "v(yn)": 0.0, "i(vmeas)": 1.0}], [("q", "y", "yn", "y")])


# ------------------------------------------------------------ wrdata files ----

def test_missing_wrdata_file_raises(tmp_path):
    with pytest.raises(cc.CrosscheckError):
        cc.read_wrdata(tmp_path / "absent.txt")


def test_empty_wrdata_file_raises(tmp_path):
    p = tmp_path / "empty.txt"
    p.write_text("")
    with pytest.raises(cc.CrosscheckError):
        cc.read_wrdata(p)
    p.write_text(" time            v(y)\n")
    with pytest.raises(cc.CrosscheckError):
        cc.read_wrdata(p)


def test_nan_or_ragged_wrdata_raises(tmp_path):
    p = tmp_path / "nan.txt"
    p.write_text(" time v(y)\n 0.0 1.0\n 1e-12 nan\n")
    with pytest.raises(cc.CrosscheckError):
        cc.read_wrdata(p)
    p.write_text(" time v(y)\n 0.0 1.0\n 1e-12\n")
    with pytest.raises(cc.CrosscheckError):
        cc.read_wrdata(p)


def test_wrdata_parsed_by_name(tmp_path):
    p = tmp_path / "ok.txt"
    p.write_text(" time            v(Y)            i(vmeas)\n"
                 " 0.00000000e+00  1.70000000e+00  4.0e-04\n"
                 " 1.00000000e-12  1.80000000e+00  4.1e-04\n")
    d = cc.read_wrdata(p)
    assert list(d) == ["time", "v(y)", "i(vmeas)"]
    assert d["v(y)"][1] == pytest.approx(1.8)


# ------------------------------------------------------- spec and netlist ----

def test_corner_conditions_from_spec():
    from nodebridge.spec import load_spec
    spec = load_spec()
    c = cc.corner_conditions(spec, "slow")
    assert (c["mos"], c["hbt"], c["res"]) == ("mos_ss", "hbt_wcs", "res_wcs")
    assert c["vcc"] == pytest.approx(1.8) and c["temp_c"] == pytest.approx(125)
    assert c["itail"] == pytest.approx(4e-4) and c["swing"] == pytest.approx(0.3)
    with pytest.raises(cc.CrosscheckError):
        cc.corner_conditions(spec, "nocorner")


def test_subckt_parse_and_bench_nodes(tmp_path):
    p = tmp_path / "dut.sp"
    p.write_text("* test\n.subckt other X Y\nXQ9 X Y X Y npn13G2\n.ends\n"
                 ".subckt cml_buf_x1 A AN Y YN\n+ VBN VCC VSS\n"
                 "XQ1 YN A TAIL VSS npn13G2 Nx = 1\n"
                 "XQ2 Y AN net_e VSS\n+ npn13G2 Nx=1\n"
                 "XMT TAIL VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2\n.ends cml_buf_x1\n")
    ports, body = cc.read_subckt(p, "cml_buf_x1")
    assert ports == ["A", "AN", "Y", "YN", "VBN", "VCC", "VSS"]
    hbts = cc.hbt_terminals(body)
    assert hbts == [("XQ1", "YN", "A", "TAIL"), ("XQ2", "Y", "AN", "net_e")]
    assert cc.bench_node("TAIL", ports, cc.DUT_PINS, "xdut") == "xdut.tail"
    assert cc.bench_node("yn", ports, cc.LOAD_PINS, "xload") == "lyn"
    assert cc.bench_node("A", ports, cc.LOAD_PINS, "xload") == "y"
    with pytest.raises(cc.CrosscheckError):
        cc.read_subckt(p, "nocell")


def test_check_log():
    good = "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\n"
    cc.check_log(good, 125.0)
    with pytest.raises(cc.CrosscheckError):
        cc.check_log(good, 27.0)
    with pytest.raises(cc.CrosscheckError):
        cc.check_log(good + "Error: unknown subckt: xdut.xmt\n", 125.0)
    with pytest.raises(cc.CrosscheckError):
        cc.check_log(good + "doAnalyses: TRAN:  Timestep too small\n", 125.0)
    with pytest.raises(cc.CrosscheckError):
        cc.check_log("No. of Data Rows : 1\n", 125.0)
