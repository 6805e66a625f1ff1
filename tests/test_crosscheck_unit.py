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


def two_edges(t, ts1, ts2, tau_up, tau_down, lo, hi, first_up):
    """Single-pole step at ts1 and back at ts2 between lo and hi."""
    if first_up:
        a, b = rc_step(t, ts1, tau_up, lo, hi), rc_step(t, ts2, tau_down, hi, lo)
    else:
        a, b = rc_step(t, ts1, tau_down, hi, lo), rc_step(t, ts2, tau_up, lo, hi)
    return np.where(t < ts2, a, b)


def synthetic(tau_r, tau_f, d_r, d_f, invert=False, swing=0.3, edge=20 * PS,
              y_tau=None, y_lo=1.7, y_hi=2.0):
    """Differential input switching up at 0.5 ns and down at 1.5 ns; the
    differential output vout is a single-pole response (tau_r up, tau_f down)
    starting d after the input's zero crossing; the single-ended output y
    steps between y_lo and y_hi in the same direction at the same start, with
    its own time constants y_tau = (up, down), by default vout's."""
    t = np.arange(0, 2.5e-9 + 0.05 * PS, 0.1 * PS)
    vin = ramp(t, 0.5e-9, edge, -swing, swing) + ramp(t, 1.5e-9, edge, 0, -2 * swing)
    first_up = not invert
    d1, d2 = (d_r, d_f) if first_up else (d_f, d_r)
    ts1 = 0.5e-9 + edge / 2 + d1
    ts2 = 1.5e-9 + edge / 2 + d2
    vout = two_edges(t, ts1, ts2, tau_r, tau_f, -swing, swing, first_up)
    ty_r, ty_f = y_tau or (tau_r, tau_f)
    y = two_edges(t, ts1, ts2, ty_r, ty_f, y_lo, y_hi, first_up)
    return t, vin, vout, y


EDGES = [0.5e-9, 1.5e-9]
STOP = 2.5e-9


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
    # Y: slow rise, fast fall; the differential output has other time
    # constants, so trise/tfall must come from Y and tpd from Y-YN.
    tau_r, tau_f, d_r, d_f = 8 * PS, 6 * PS, 3 * PS, 7 * PS
    t, vin, vout, y = synthetic(tau_r, tau_f, d_r, d_f, y_tau=(12 * PS, 4 * PS))
    f = cc.timing_figures(t, vin, vout, y, EDGES, STOP)
    assert f["trise_s"] == pytest.approx(LN4 * 12 * PS, rel=2e-3)
    assert f["tfall_s"] == pytest.approx(LN4 * 4 * PS, rel=2e-3)
    assert f["tpd_rise_s"] == pytest.approx(d_r + LN2 * tau_r, rel=2e-3)
    assert f["tpd_fall_s"] == pytest.approx(d_f + LN2 * tau_f, rel=2e-3)
    assert f["trise_s"] > 2 * f["tfall_s"]


def test_fast_rise_slow_fall_not_swapped():
    t, vin, vout, y = synthetic(8 * PS, 6 * PS, 3 * PS, 7 * PS, y_tau=(4 * PS, 12 * PS))
    f = cc.timing_figures(t, vin, vout, y, EDGES, STOP)
    assert f["trise_s"] == pytest.approx(LN4 * 4 * PS, rel=2e-3)
    assert f["tfall_s"] == pytest.approx(LN4 * 12 * PS, rel=2e-3)
    assert f["tfall_s"] > 2 * f["trise_s"]


def test_single_ended_levels_are_y_own():
    # The same Y shape at another offset and step gives the same times; the
    # 20-80 % levels follow Y's own settled levels, not 0 V or the differential's.
    a = synthetic(8 * PS, 6 * PS, 3 * PS, 7 * PS, y_tau=(12 * PS, 4 * PS))
    b = synthetic(8 * PS, 6 * PS, 3 * PS, 7 * PS, y_tau=(12 * PS, 4 * PS), y_lo=1.45, y_hi=1.62)
    fa = cc.timing_figures(*a, EDGES, STOP)
    fb = cc.timing_figures(*b, EDGES, STOP)
    for k in ("trise_s", "tfall_s"):
        assert fa[k] == pytest.approx(fb[k], rel=1e-6)


def test_edges_named_by_output_direction():
    # An inverting output falls at the input's rising edge: that edge is the fall.
    tau_r, tau_f, d_r, d_f = 8 * PS, 6 * PS, 3 * PS, 7 * PS
    t, vin, vout, y = synthetic(tau_r, tau_f, d_r, d_f, invert=True, y_tau=(12 * PS, 4 * PS))
    f = cc.timing_figures(t, vin, vout, y, EDGES, STOP)
    assert f["trise_s"] == pytest.approx(LN4 * 12 * PS, rel=2e-3)
    assert f["tfall_s"] == pytest.approx(LN4 * 4 * PS, rel=2e-3)
    assert f["tpd_fall_s"] == pytest.approx(d_f + LN2 * tau_f, rel=2e-3)
    assert f["tpd_rise_s"] == pytest.approx(d_r + LN2 * tau_r, rel=2e-3)


def test_y_against_differential_direction_raises():
    # Y falling where Y-YN rises (YN taken for Y) is garbled data.
    t, vin, vout, _ = synthetic(8 * PS, 6 * PS, 3 * PS, 7 * PS)
    _, _, _, y_inv = synthetic(8 * PS, 6 * PS, 3 * PS, 7 * PS, invert=True)
    with pytest.raises(cc.CrosscheckError):
        cc.timing_figures(t, vin, vout, y_inv, EDGES, STOP)


def test_output_that_never_switches_raises():
    t, vin, vout, y = synthetic(10 * PS, 10 * PS, 5 * PS, 5 * PS)
    with pytest.raises(cc.CrosscheckError):
        cc.timing_figures(t, vin, np.full_like(t, -0.3), y, EDGES, STOP)
    with pytest.raises(cc.CrosscheckError):
        cc.timing_figures(t, vin, vout, np.full_like(t, 1.7), EDGES, STOP)


def test_output_with_offset_and_no_zero_crossing_raises():
    t, vin, vout, y = synthetic(10 * PS, 10 * PS, 5 * PS, 5 * PS)
    with pytest.raises(cc.CrosscheckError):
        cc.timing_figures(t, vin, vout + 0.5, y, EDGES, STOP)


def test_unsettled_output_raises():
    # Time constant far longer than the plateau: not settled before the next edge.
    t, vin, vout, y = synthetic(300 * PS, 10 * PS, 5 * PS, 5 * PS)
    with pytest.raises(cc.CrosscheckError):
        cc.timing_figures(t, vin, vout, y, EDGES, STOP)
    # The differential output settles, Y alone does not.
    t, vin, vout, y = synthetic(10 * PS, 10 * PS, 5 * PS, 5 * PS, y_tau=(300 * PS, 10 * PS))
    with pytest.raises(cc.CrosscheckError):
        cc.timing_figures(t, vin, vout, y, EDGES, STOP)


# ------------------------------------------------------------ DC figures ----

def test_dc_figures_min_swing_mean_current_and_power():
    low = {"v(y)": 1.70, "v(yn)": 2.00, "i(vmeas)": 4.0e-4, "i(vccmeas)": 3.9e-4}
    high = {"v(y)": 2.00, "v(yn)": 1.72, "i(vmeas)": 4.2e-4, "i(vccmeas)": 4.1e-4}
    for states in ([low, high], [high, low]):
        f = cc.dc_figures(states, 2.0)
        assert set(f) == {"swing_min_V", "itail_A", "power_W"}
        assert f["swing_min_V"] == pytest.approx(0.28)      # min of 0.30 and 0.28
        assert f["itail_A"] == pytest.approx(4.1e-4)
        assert f["power_W"] == pytest.approx(2.0 * 4.0e-4)   # VCC x mean supply current


def test_dc_figures_need_two_complete_states():
    ok = {"v(y)": 1.0, "v(yn)": 0.0, "i(vmeas)": 1.0, "i(vccmeas)": 1.0}
    with pytest.raises(cc.CrosscheckError):
        cc.dc_figures([ok], 2.0)
    with pytest.raises(cc.CrosscheckError):
        cc.dc_figures([ok, {k: v for k, v in ok.items() if k != "i(vccmeas)"}], 2.0)
    with pytest.raises(cc.CrosscheckError):
        cc.dc_figures([ok, dict(ok, **{"i(vccmeas)": math.nan})], 2.0)


# ------------------------------------------------------------ device stress ----

HBTS = [("q1", "c1", "b1", "e"), ("q2", "c2", "b2", "e")]
MOSS = [("m1", "d1", "g1", "s1", "sub1"), ("m2", "d2", "g2", "s2", "sub2")]


def stress_waves():
    """Waveforms whose greatest VBC is on q2 at sample 3 (0.45 V), greatest
    VCE on q1 at sample 1 (1.30 V), greatest MOS pair |V| is V(D)-V(S) =
    -1.55 V on m2 at sample 2 (a negative pair).  Each greatest value sits at
    a middle sample; the other device of each kind peaks lower elsewhere."""
    t = np.arange(5) * PS
    return {"time": t,
            "v(e)": np.array([1.0, 0.9, 1.0, 1.0, 1.0]),
            "v(c1)": np.array([1.7, 2.2, 1.9, 1.7, 1.7]),    # VCE q1: 0.7 1.3 0.9 0.7 0.7
            "v(b1)": np.array([1.8, 1.9, 2.0, 1.9, 1.8]),    # VBC q1: 0.1 -0.3 0.1 0.2 0.1
            "v(c2)": np.array([1.9, 1.9, 1.9, 1.5, 1.9]),    # VCE q2: 0.9 1.0 0.9 0.5 0.9
            "v(b2)": np.array([1.8, 1.8, 1.9, 1.95, 1.8]),   # VBC q2: -.1 -.1 0 0.45 -.1
            # m1: greatest |V| 1.2 (DS, DB) at sample 1
            "v(d1)": np.array([1.0, 1.2, 1.1, 1.0, 1.0]),
            "v(g1)": np.full(5, 0.85), "v(s1)": np.zeros(5), "v(sub1)": np.zeros(5),
            # m2: 1.0 (DS, DB) except sample 2, where S sits 1.55 V above D
            "v(d2)": np.array([1.0, 1.0, 0.0, 1.0, 1.0]),
            "v(g2)": np.array([0.85, 0.85, 0.8, 0.85, 0.85]),
            "v(s2)": np.array([0.0, 0.0, 1.55, 0.0, 0.0]),
            "v(sub2)": np.array([0.0, 0.0, 0.8, 0.0, 0.0])}


def test_stress_takes_greatest_over_devices_and_time_in_both_orders():
    w = stress_waves()
    for hbts in (HBTS, HBTS[::-1]):
        for moss in (MOSS, MOSS[::-1]):
            f = cc.stress_figures(w, hbts, moss)
            assert f["vbc_max_V"] == pytest.approx(0.45)
            assert f["vce_max_V"] == pytest.approx(1.30)
            assert f["mos_max_V"] == pytest.approx(1.55)    # |V(D2)-V(S2)|, a negative pair
    # Reversed in time as well: the greatest, not the first or the last sample.
    rev = {k: v[::-1] for k, v in w.items()}
    f = cc.stress_figures(rev, HBTS, MOSS)
    assert (f["vbc_max_V"], f["vce_max_V"], f["mos_max_V"]) == pytest.approx((0.45, 1.30, 1.55))


def test_stress_counts_every_terminal_pair_including_bulk():
    t = np.arange(3) * PS
    base = {"v(d)": np.full(3, 1.0), "v(g)": np.full(3, 0.8), "v(s)": np.zeros(3), "v(b)": np.zeros(3)}
    hb = {"v(c)": np.full(3, 1.8), "v(bb)": np.full(3, 1.6), "v(e)": np.full(3, 1.0)}
    moss = [("m", "d", "g", "s", "b")]
    hbts = [("q", "c", "bb", "e")]
    assert cc.stress_figures({**base, **hb}, hbts, moss)["mos_max_V"] == pytest.approx(1.0)  # DS, DB
    # Bulk pulled down: only the pairs to the bulk grow (GS, GD, DS stay at most 1.0 V).
    w = {**base, **hb, "v(b)": np.array([0.0, -1.4, 0.0])}
    assert cc.stress_figures(w, hbts, moss)["mos_max_V"] == pytest.approx(2.4)   # DB
    w = {**base, **hb, "v(g)": np.array([0.8, 2.1, 0.8])}
    assert cc.stress_figures(w, hbts, moss)["mos_max_V"] == pytest.approx(2.1)   # GS, GB


def test_stress_of_op_scalars():
    state = {"v(e)": 1.16, "v(c1)": 1.70, "v(b1)": 2.00, "v(c2)": 2.00, "v(b2)": 1.70,
             "v(d1)": 1.16, "v(d2)": 1.16, "v(g1)": 0.85, "v(g2)": 0.85, "v(s1)": 0.0, "v(s2)": 0.0,
             "v(sub1)": 0.0, "v(sub2)": 0.0}
    f = cc.stress_figures(state, HBTS, MOSS)
    assert f == pytest.approx({"vbc_max_V": 0.30, "vce_max_V": 0.84, "mos_max_V": 1.16})


def test_stress_missing_or_nan_vector_raises():
    w = stress_waves()
    with pytest.raises(cc.CrosscheckError):
        cc.stress_figures({k: v for k, v in w.items() if k != "v(sub2)"}, HBTS, MOSS)
    w["v(c2)"] = np.array([1.9, np.nan, 1.9, 1.5, 1.9])
    with pytest.raises(cc.CrosscheckError):
        cc.stress_figures(w, HBTS, MOSS)
    with pytest.raises(cc.CrosscheckError):
        cc.stress_figures(stress_waves(), [], MOSS)
    with pytest.raises(cc.CrosscheckError):
        cc.stress_figures(stress_waves(), HBTS, [])


def test_op_stress_must_not_exceed_transient():
    tran = {"vbc_max_V": 0.33, "vce_max_V": 0.98, "mos_max_V": 1.19}
    cc.check_op_within({"vbc_max_V": 0.31, "vce_max_V": 0.84, "mos_max_V": 1.19}, tran)
    for k in tran:
        with pytest.raises(cc.CrosscheckError):
            cc.check_op_within(dict(tran, **{k: tran[k] + 0.01}), tran)


def test_figures_are_exactly_the_datasheet_keys():
    assert set(cc.FIGURES) == {"swing_min_V", "itail_A", "power_W", "tpd_rise_s", "tpd_fall_s",
                               "trise_s", "tfall_s", "vbc_max_V", "vce_max_V", "mos_max_V"}
    assert len(cc.FIGURES) == 10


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
    assert cc.mos_terminals(body) == [("XMT", "TAIL", "VBN", "VSS", "VSS", pytest.approx(4e-6), pytest.approx(0.5e-6))]
    with pytest.raises(cc.CrosscheckError):
        cc.read_subckt(p, "nocell")


def test_extracted_tail_fingers_and_substrate(tmp_path):
    # The form of the extracted netlist: two fingers, bulk on the internal SUB net.
    p = tmp_path / "pex.sp"
    p.write_text(".subckt cml_buf_x1 A AN Y YN VBN VCC VSS\n"
                 "X_1 VSS SUB ptap1\n"
                 "X_4 TAIL VBN VSS SUB sg13_lv_nmos w=2e-06 l=5e-07 as=6.8e-13 ng=1\n"
                 "X_5 VSS VBN TAIL SUB sg13_lv_nmos w=2e-06 l=5e-07 ng=1 m=1\n"
                 "X_6 YN A TAIL SUB npn13G2 le=9e-07 we=7e-08 Nx=1\n"
                 "Cext_1 A AN 0.00537015f\n.ends cml_buf_x1\n")
    ports, body = cc.read_subckt(p, "cml_buf_x1")
    mos = cc.mos_terminals(body)
    assert [m[:5] for m in mos] == [("X_4", "TAIL", "VBN", "VSS", "SUB"), ("X_5", "VSS", "VBN", "TAIL", "SUB")]
    assert sum(m[5] for m in mos) == pytest.approx(4e-6)
    assert cc.bench_node("SUB", ports, cc.DUT_PINS, "xdut") == "xdut.sub"
    assert cc.bench_node("VCC", ports, cc.DUT_PINS, "xdut") == "vcc_dut"
    assert cc.bench_node("VSS", ports, cc.LOAD_PINS, "xload") == "vss_load"


def test_mos_call_with_wrong_nets_or_garbled_size_raises():
    with pytest.raises(cc.CrosscheckError):
        cc.mos_terminals([["X_4", "TAIL", "VBN", "VSS", "sg13_lv_nmos", "w=2e-06", "l=5e-07"]])
    with pytest.raises(cc.CrosscheckError):
        cc.mos_terminals([["X_4", "TAIL", "VBN", "VSS", "SUB", "sg13_lv_nmos", "w=2x", "l=5e-07"]])
    with pytest.raises(cc.CrosscheckError):
        cc.mos_terminals([["X_4", "TAIL", "VBN", "VSS", "SUB", "sg13_lv_nmos", "l=5e-07"]])


def test_spice_number():
    assert cc.spice_number("2e-06") == pytest.approx(2e-6)
    assert cc.spice_number("4u") == pytest.approx(4e-6)
    assert cc.spice_number("0.5U") == pytest.approx(0.5e-6)
    assert cc.spice_number("1meg") == pytest.approx(1e6)
    assert cc.spice_number("3m") == pytest.approx(3e-3)
    for bad in ("", "u", "4uu", "{w}", "nan", "2e-06x"):
        with pytest.raises(cc.CrosscheckError):
            cc.spice_number(bad)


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


# ------------------------------------------------------------ standby ----

def standby_file(tmp_path, i_vcc="1.32997783e-09", vbn="0.00000000e+00"):
    """A one-row op wrdata file in the form of the standby run (A=1, bias off)."""
    p = tmp_path / "op_standby.txt"
    p.write_text(" vcc             v(a)            v(an)           v(vbn)          v(vcc_dut)      "
                 "v(y)            v(yn)           i(vmeas)        i(vccmeas)     \n"
                 f" 2.00000000e+00  2.00000000e+00  1.70000000e+00  {vbn}  2.00000000e+00  "
                 f"2.00000000e+00  1.99999901e+00  1.31666744e-09  {i_vcc} \n")
    return p


def test_standby_current_parsed_from_op_wrdata(tmp_path):
    keys = ["v(a)", "v(an)", "v(vbn)", "v(vcc_dut)", "i(vmeas)", "i(vccmeas)"]
    state = cc.op_state(cc.read_wrdata(standby_file(tmp_path)), keys)
    # Positive: current from the supply into the DUT's VCC pin, as for power_W.
    assert cc.standby_current(state) == pytest.approx(1.32997783e-9, rel=1e-12)
    assert cc.STANDBY == "istandby_A" and cc.STANDBY not in cc.FIGURES
    with pytest.raises(cc.CrosscheckError):
        cc.op_state(cc.read_wrdata(standby_file(tmp_path)), keys + ["v(xdut.tail)"])


def test_standby_current_negative_zero_nonfinite_missing_raises(tmp_path):
    for bad in ("-1.32997783e-09", "0.00000000e+00", "-0.00000000e+00"):
        state = cc.op_state(cc.read_wrdata(standby_file(tmp_path, i_vcc=bad)), [])
        with pytest.raises(cc.CrosscheckError):
            cc.standby_current(state)
    ok = {"v(vbn)": 0.0, "i(vccmeas)": 1e-9}
    for v in (math.nan, math.inf, -math.inf):
        with pytest.raises(cc.CrosscheckError):
            cc.standby_current(dict(ok, **{"i(vccmeas)": v}))
    for k in ok:
        with pytest.raises(cc.CrosscheckError):
            cc.standby_current({q: x for q, x in ok.items() if q != k})
    # A non-finite value in the file itself is caught while reading it.
    with pytest.raises(cc.CrosscheckError):
        cc.read_wrdata(standby_file(tmp_path, i_vcc="nan"))


def test_standby_current_needs_bias_off():
    # VBN at a bias voltage: the tail conducts, the run is not standby.
    with pytest.raises(cc.CrosscheckError):
        cc.standby_current({"v(vbn)": 0.85, "i(vccmeas)": 4.1e-4})
    with pytest.raises(cc.CrosscheckError):
        cc.standby_current({"v(vbn)": 1e-6, "i(vccmeas)": 1e-9})
    assert cc.standby_current({"v(vbn)": 0.0, "i(vccmeas)": 3e-12}) == pytest.approx(3e-12)


def test_template_bias_column_on_and_off():
    # Normal runs hold the mirror and leave the sleep source a comment; the
    # standby run comments the mirror out and ties VBN to the ground net.
    fields = dict(cell="c", corner="typical", analysis="x", mos="mos_tt", hbt="hbt_typ", res="res_typ",
                  temp="27", vcc="2", va="DC 2", van="DC 1.7", itail="0.0004", mos_w="4e-06",
                  mos_l="5e-07", mos_ng=2, dut_nets="", load_nets="", nodeset="v(y)=2",
                  command="op", outfile="o.txt", vectors="v(y)")

    def live(text):
        return [l.split()[0].upper() for l in text.splitlines() if l.strip() and not l.startswith("*")]

    on = live(cc._render(cc.TEMPLATE.read_text(), mirror="", sleep="* ", **fields))
    off = live(cc._render(cc.TEMPLATE.read_text(), mirror="* ", sleep="", **fields))
    assert {"IBIAS", "XMB"} <= set(on) and "VSLEEP" not in on
    assert "VSLEEP" in off and not {"IBIAS", "XMB"} & set(off)
    assert set(on) - {"IBIAS", "XMB"} == set(off) - {"VSLEEP"}
    sleep = [l for l in cc._render(cc.TEMPLATE.read_text(), mirror="* ", sleep="", **fields).splitlines()
             if l.startswith("VSLEEP")]
    assert sleep == ["VSLEEP vbn 0 DC 0"]
