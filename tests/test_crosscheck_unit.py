"""Unit tests of nodebridge/crosscheck.py on synthetic data (no ngspice).

Some checks are plain functions taking the module under test (check_*), so
that test_planted_crossing_sample_fault can run them on a copy of
crosscheck.py with a planted fault (tests/patches/crosscheck_crossing_sample.patch)
and see them fail."""
import importlib.util
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nodebridge import crosscheck as cc  # noqa: E402
from faults import apply  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
PS = 1e-12
# Every pytest.approx here has abs=0 (and rel 1e-6 unless given): its default
# absolute tolerance (1e-12)
# is larger than a picosecond figure and would pass a 30 % error.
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
    assert cc.crossing(t, v, 0.25, "up", 0, 3) == pytest.approx(1.25, rel=1e-6, abs=0)
    assert cc.crossing(t, 1 - v, 0.25, "down", 0, 3) == pytest.approx(1.75, rel=1e-6, abs=0)


def check_crossing_on_ramp(m):
    """A ramp over several samples (unequal steps between them), so that the
    sample after the crossing's pair differs from the pair's second one: the
    interpolation must use the two samples either side of the level."""
    t = np.arange(12.0)
    v = np.clip((t - 2.0) / 6.0, 0.0, 1.0) ** 1.5          # 2 .. 8, curved
    for level in (0.1, 0.25, 0.5, 0.8):
        i = int(np.flatnonzero(v >= level)[0]) - 1
        exact = t[i] + (level - v[i]) / (v[i + 1] - v[i])
        assert m.crossing(t, v, level, "up", 0, 11) == pytest.approx(exact, rel=1e-12, abs=0)
        assert m.crossing(t, 1 - v, 1 - level, "down", 0, 11) == pytest.approx(exact, rel=1e-12, abs=0)
    # a straight ramp: the crossing of 25 % of 0..1 over t = 2..8 lies at 3.5
    lin = np.clip((t - 2.0) / 6.0, 0.0, 1.0)
    assert m.crossing(t, lin, 0.25, "up", 0, 11) == pytest.approx(3.5, rel=1e-12, abs=0)


def check_transition_time_on_ramp(m):
    """20-80 % of a straight ramp sampled 6 times over its edge: 0.6 x the
    edge, for a rise and a fall."""
    t = np.arange(12.0) * PS
    up = 1.7 + 0.3 * np.clip((t - 2 * PS) / (6 * PS), 0.0, 1.0)
    assert m.transition_time(t, up, 1.7, 2.0, "up", 0, t[-1]) == pytest.approx(3.6 * PS, rel=1e-9, abs=0)
    down = 3.7 - up
    assert m.transition_time(t, down, 1.7, 2.0, "down", 0, t[-1]) == pytest.approx(3.6 * PS, rel=1e-9, abs=0)


def test_crossing_on_ramp():
    check_crossing_on_ramp(cc)


def test_transition_time_on_ramp():
    check_transition_time_on_ramp(cc)


def load_patched(tmp_path, patch):
    """crosscheck.py copied under tmp_path/nodebridge, the patch applied, and
    loaded as a module of the package nodebridge (its relative imports)."""
    (tmp_path / "nodebridge").mkdir()
    shutil.copy(REPO / "nodebridge" / "crosscheck.py", tmp_path / "nodebridge" / "crosscheck.py")
    apply(patch, tmp_path)
    spec = importlib.util.spec_from_file_location("nodebridge._crosscheck_patched",
                                                  tmp_path / "nodebridge" / "crosscheck.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_planted_crossing_sample_fault(tmp_path):
    """§8 of the issue: the interpolation taking the sample after next
    (d[i + 2]) moved timing figures by about 1 % and passed the step test
    above; the ramp checks catch it, the step test does not."""
    bad = load_patched(tmp_path, "crosscheck_crossing_sample.patch")
    assert (REPO / "nodebridge" / "crosscheck.py").read_text() != \
        (tmp_path / "nodebridge" / "crosscheck.py").read_text()
    with pytest.raises(AssertionError):
        check_crossing_on_ramp(bad)
    with pytest.raises(AssertionError):
        check_transition_time_on_ramp(bad)
    # the flat-after-the-step waveform alone does not see it
    t, v = np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, 0.0, 1.0, 1.0])
    assert bad.crossing(t, v, 0.25, "up", 0, 3) == pytest.approx(1.25, rel=1e-6, abs=0)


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
    assert cc.transition_time(t, up, -0.3, 0.3, "up", 0, t[-1]) == pytest.approx(LN4 * 10 * PS, rel=1e-3, abs=0)
    assert cc.transition_time(t, down, -0.3, 0.3, "down", 0, t[-1]) == pytest.approx(LN4 * 4 * PS, rel=1e-3, abs=0)
    with pytest.raises(cc.CrosscheckError):
        cc.transition_time(t, up, 0.3, -0.3, "up", 0, t[-1])


# ---------------------------------------------------------- edge timing ----

def test_slow_rise_fast_fall_not_swapped():
    # Y: slow rise, fast fall; the differential output has other time
    # constants, so trise/tfall must come from Y and tpd from Y-YN.
    tau_r, tau_f, d_r, d_f = 8 * PS, 6 * PS, 3 * PS, 7 * PS
    t, vin, vout, y = synthetic(tau_r, tau_f, d_r, d_f, y_tau=(12 * PS, 4 * PS))
    f = cc.timing_figures(t, vin, vout, y, EDGES, STOP)
    assert f["trise_s"] == pytest.approx(LN4 * 12 * PS, rel=2e-3, abs=0)
    assert f["tfall_s"] == pytest.approx(LN4 * 4 * PS, rel=2e-3, abs=0)
    assert f["tpd_rise_s"] == pytest.approx(d_r + LN2 * tau_r, rel=2e-3, abs=0)
    assert f["tpd_fall_s"] == pytest.approx(d_f + LN2 * tau_f, rel=2e-3, abs=0)
    assert f["trise_s"] > 2 * f["tfall_s"]


def test_fast_rise_slow_fall_not_swapped():
    t, vin, vout, y = synthetic(8 * PS, 6 * PS, 3 * PS, 7 * PS, y_tau=(4 * PS, 12 * PS))
    f = cc.timing_figures(t, vin, vout, y, EDGES, STOP)
    assert f["trise_s"] == pytest.approx(LN4 * 4 * PS, rel=2e-3, abs=0)
    assert f["tfall_s"] == pytest.approx(LN4 * 12 * PS, rel=2e-3, abs=0)
    assert f["tfall_s"] > 2 * f["trise_s"]


def test_single_ended_levels_are_y_own():
    # The same Y shape at another offset and step gives the same times; the
    # 20-80 % levels follow Y's own settled levels, not 0 V or the differential's.
    a = synthetic(8 * PS, 6 * PS, 3 * PS, 7 * PS, y_tau=(12 * PS, 4 * PS))
    b = synthetic(8 * PS, 6 * PS, 3 * PS, 7 * PS, y_tau=(12 * PS, 4 * PS), y_lo=1.45, y_hi=1.62)
    fa = cc.timing_figures(*a, EDGES, STOP)
    fb = cc.timing_figures(*b, EDGES, STOP)
    for k in ("trise_s", "tfall_s"):
        assert fa[k] == pytest.approx(fb[k], rel=1e-6, abs=0)


def test_edges_named_by_output_direction():
    # An inverting output falls at the input's rising edge: that edge is the fall.
    tau_r, tau_f, d_r, d_f = 8 * PS, 6 * PS, 3 * PS, 7 * PS
    t, vin, vout, y = synthetic(tau_r, tau_f, d_r, d_f, invert=True, y_tau=(12 * PS, 4 * PS))
    f = cc.timing_figures(t, vin, vout, y, EDGES, STOP)
    assert f["trise_s"] == pytest.approx(LN4 * 12 * PS, rel=2e-3, abs=0)
    assert f["tfall_s"] == pytest.approx(LN4 * 4 * PS, rel=2e-3, abs=0)
    assert f["tpd_fall_s"] == pytest.approx(d_f + LN2 * tau_f, rel=2e-3, abs=0)
    assert f["tpd_rise_s"] == pytest.approx(d_r + LN2 * tau_r, rel=2e-3, abs=0)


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
    low = {"v(y)": 1.70, "v(yn)": 2.00, "itail": 4.0e-4, "i(vccmeas)": 3.9e-4}
    high = {"v(y)": 2.00, "v(yn)": 1.72, "itail": 4.2e-4, "i(vccmeas)": 4.1e-4}
    for states in ([low, high], [high, low]):
        f = cc.dc_figures(states, 2.0)
        assert set(f) == {"swing_min_V", "itail_A", "power_W"}
        assert f["swing_min_V"] == pytest.approx(0.28, rel=1e-6, abs=0)      # min of 0.30 and 0.28
        assert f["itail_A"] == pytest.approx(4.1e-4, rel=1e-6, abs=0)
        assert f["power_W"] == pytest.approx(2.0 * 4.0e-4, rel=1e-6, abs=0)   # VCC x mean supply current


def test_dc_figures_need_two_complete_states():
    ok = {"v(y)": 1.0, "v(yn)": 0.0, "itail": 1.0, "i(vccmeas)": 1.0}
    with pytest.raises(cc.CrosscheckError):
        cc.dc_figures([ok], 2.0)
    with pytest.raises(cc.CrosscheckError):
        cc.dc_figures([ok, {k: v for k, v in ok.items() if k != "i(vccmeas)"}], 2.0)
    with pytest.raises(cc.CrosscheckError):
        cc.dc_figures([ok, dict(ok, **{"i(vccmeas)": math.nan})], 2.0)


def test_headroom_is_the_least_in_both_orders():
    per = {"dut.XMT@A=0": (1.16, 0.31), "load.XMT@A=0": (0.40, 0.33), "dut.XMF1@A=1": (0.90, 0.20)}
    for items in (list(per.items()), list(per.items())[::-1]):
        assert cc.headroom(dict(items)) == pytest.approx(0.07, rel=1e-6, abs=0)       # load's tail, not 0.85 or 0.70
    # below saturation the figure is negative, not clipped
    assert cc.headroom({"a": (0.30, 0.34), "b": (0.50, 0.30)}) == pytest.approx(-0.04, rel=1e-6, abs=0)
    assert cc.headroom({"b": (0.50, 0.30), "a": (0.30, 0.34)}) == pytest.approx(-0.04, rel=1e-6, abs=0)
    with pytest.raises(cc.CrosscheckError):
        cc.headroom({})
    with pytest.raises(cc.CrosscheckError):
        cc.headroom({"a": (math.nan, 0.3)})


# ------------------------------------------------------------ device stress ----

HBTS = [("q1", "c1", "b1", "e"), ("q2", "c2", "b2", "e")]
MOSS = [("m1", "d1", "g1", "s1", "sub1", "hv"), ("m2", "d2", "g2", "s2", "sub2", "hv")]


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
            assert set(f) == {"vbc_max_V", "vce_max_V", "mos_hv_max_V"}
            assert f["vbc_max_V"] == pytest.approx(0.45, rel=1e-6, abs=0)
            assert f["vce_max_V"] == pytest.approx(1.30, rel=1e-6, abs=0)
            assert f["mos_hv_max_V"] == pytest.approx(1.55, rel=1e-6, abs=0)    # |V(D2)-V(S2)|, a negative pair
    # Reversed in time as well: the greatest, not the first or the last sample.
    rev = {k: v[::-1] for k, v in w.items()}
    f = cc.stress_figures(rev, HBTS, MOSS)
    assert (f["vbc_max_V"], f["vce_max_V"], f["mos_hv_max_V"]) == pytest.approx((0.45, 1.30, 1.55), rel=1e-6, abs=0)


def test_mos_stress_per_oxide_in_both_orders():
    # m1 thin oxide (1.2 V), m2 thick oxide (1.55 V): each oxide keeps its own greatest.
    w = stress_waves()
    mixed = [MOSS[0][:5] + ("lv",), MOSS[1]]
    for moss in (mixed, mixed[::-1]):
        assert cc.mos_stress(w, moss) == pytest.approx({"lv": 1.2, "hv": 1.55}, rel=1e-6, abs=0)
        f = cc.stress_figures(w, HBTS, moss)
        assert (f["mos_lv_max_V"], f["mos_hv_max_V"]) == pytest.approx((1.2, 1.55), rel=1e-6, abs=0)
    swapped = [MOSS[0][:5] + ("hv",), MOSS[1][:5] + ("lv",)]
    for moss in (swapped, swapped[::-1]):
        assert cc.mos_stress(w, moss) == pytest.approx({"hv": 1.2, "lv": 1.55}, rel=1e-6, abs=0)


def test_stress_counts_every_terminal_pair_including_bulk():
    base = {"v(d)": np.full(3, 1.0), "v(g)": np.full(3, 0.8), "v(s)": np.zeros(3), "v(b)": np.zeros(3)}
    hb = {"v(c)": np.full(3, 1.8), "v(bb)": np.full(3, 1.6), "v(e)": np.full(3, 1.0)}
    moss = [("m", "d", "g", "s", "b", "hv")]
    hbts = [("q", "c", "bb", "e")]
    assert cc.stress_figures({**base, **hb}, hbts, moss)["mos_hv_max_V"] == pytest.approx(1.0, rel=1e-6, abs=0)  # DS, DB
    # Bulk pulled down: only the pairs to the bulk grow (GS, GD, DS stay at most 1.0 V).
    w = {**base, **hb, "v(b)": np.array([0.0, -1.4, 0.0])}
    assert cc.stress_figures(w, hbts, moss)["mos_hv_max_V"] == pytest.approx(2.4, rel=1e-6, abs=0)   # DB
    w = {**base, **hb, "v(g)": np.array([0.8, 2.1, 0.8])}
    assert cc.stress_figures(w, hbts, moss)["mos_hv_max_V"] == pytest.approx(2.1, rel=1e-6, abs=0)   # GS, GB


def test_stress_of_op_scalars():
    state = {"v(e)": 1.16, "v(c1)": 1.70, "v(b1)": 2.00, "v(c2)": 2.00, "v(b2)": 1.70,
             "v(d1)": 1.16, "v(d2)": 1.16, "v(g1)": 0.85, "v(g2)": 0.85, "v(s1)": 0.0, "v(s2)": 0.0,
             "v(sub1)": 0.0, "v(sub2)": 0.0}
    f = cc.stress_figures(state, HBTS, MOSS)
    assert f == pytest.approx({"vbc_max_V": 0.30, "vce_max_V": 0.84, "mos_hv_max_V": 1.16}, rel=1e-6, abs=0)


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
    tran = {"vbc_max_V": 0.33, "vce_max_V": 0.98, "mos_hv_max_V": 1.19}
    cc.check_op_within({"vbc_max_V": 0.31, "vce_max_V": 0.84, "mos_hv_max_V": 1.19}, tran)
    for k in tran:
        with pytest.raises(cc.CrosscheckError):
            cc.check_op_within(dict(tran, **{k: tran[k] + 0.01}), tran)
    with pytest.raises(cc.CrosscheckError):
        cc.check_op_within({"mos_lv_max_V": 0.1}, tran)


def test_figure_keys_are_the_figure_contract():
    contract = {"swing_min_V", "itail_A", "power_W", "tpd_rise_s", "tpd_fall_s", "trise_s", "tfall_s",
                "vbc_max_V", "vce_max_V", "istandby_A", "istandby_vcc_A", "istandby_vdd_A",
                "max_rate_bps", "headroom_V"}
    assert set(cc.figure_keys(["hv"])) == contract | {"mos_hv_max_V"}
    assert set(cc.figure_keys(["lv", "hv"])) == contract | {"mos_hv_max_V", "mos_lv_max_V"}
    assert set(cc.figure_keys(["lv"])) == contract | {"mos_lv_max_V"}
    assert len(cc.figure_keys(["hv"])) == len(set(cc.figure_keys(["hv"])))


# ------------------------------------------------------------ maximum rate ----

def alternating(rate, amp_hi, amp_lo, bits=32, points=400, grow=0.0):
    """Samples of a differential alternating output: a sine of period two
    bits peaking at +amp_hi and -amp_lo, times (1 + grow x t/stop)."""
    tb = 1 / rate
    t = np.linspace(0, bits * tb, bits * points + 1)
    s = np.sin(np.pi * t / tb + 0.3)
    v = np.where(s > 0, amp_hi * s, amp_lo * s) * (1 + grow * t / t[-1])
    return t, v


def test_least_swing_takes_the_smaller_side_in_both_polarities():
    t, v = alternating(20e9, 0.30, 0.20)
    assert cc.least_swing(t, v, 0.0, 1e-10, 16) == pytest.approx(0.20, rel=1e-4, abs=0)
    assert cc.least_swing(t, -v, 0.0, 1e-10, 16) == pytest.approx(0.20, rel=1e-4, abs=0)
    t, v = alternating(20e9, 0.20, 0.30)
    assert cc.least_swing(t, v, 0.0, 1e-10, 16) == pytest.approx(0.20, rel=1e-4, abs=0)
    # an output that never crosses zero has a negative least swing
    assert cc.least_swing(t, v + 0.5, 0.0, 1e-10, 16) < 0


def test_least_swing_is_the_least_period_in_both_orders():
    # amplitude growing over time: the least is the first period; shrinking: the last
    t, v = alternating(20e9, 0.30, 0.30, grow=0.5)
    grow = cc.least_swing(t, v, 0.0, 1e-10, 16)
    shrink = cc.least_swing(t, v[::-1], 0.0, 1e-10, 16)
    assert grow == pytest.approx(shrink, rel=1e-3, abs=0)
    assert grow < 0.30 * 1.05
    with pytest.raises(cc.CrosscheckError):
        cc.least_swing(t, v, 0.0, 1e-10, 17)          # beyond the samples
    with pytest.raises(cc.CrosscheckError):
        cc.least_swing(t[::80], v[::80], 0.0, 1e-10, 16)   # 10 or 11 samples per period


def test_rate_halves_and_bits():
    t, v = alternating(20e9, 0.25, 0.24)
    cols = {"time": t, "v(y)": 1.85 + v / 2, "v(yn)": 1.85 - v / 2}
    assert cc.rate_halves(cols, 20e9, 32) == pytest.approx((0.24, 0.24), rel=1e-4, abs=0)
    t, v = alternating(20e9, 0.25, 0.25, grow=0.2)
    cols = {"time": t, "v(y)": 1.85 + v / 2, "v(yn)": 1.85 - v / 2}
    a, b = cc.rate_halves(cols, 20e9, 32)
    assert a < b                                   # growing: the first half is the smaller
    with pytest.raises(cc.CrosscheckError):
        cc.rate_halves({k: c[: len(c) // 2] for k, c in cols.items()}, 20e9, 32)
    with pytest.raises(cc.CrosscheckError):
        cc.rate_halves(cols, 20e9, 32, judged=30)
    # settling: at least RATE_SETTLE_BITS and RATE_SETTLE_S, an even count
    assert cc.rate_bits(1e9) == cc.RATE_SETTLE_BITS + cc.RATE_JUDGED_BITS
    assert cc.rate_bits(200e9) == 80 + cc.RATE_JUDGED_BITS          # 400 ps of 5 ps bits
    assert all(cc.rate_bits(r) % 2 == 0 for r in cc.RATES_BPS)


def test_rate_figure_needs_settled_runs():
    limit = 0.1577
    rates = list(cc.RATES_BPS)
    s = rolloff(rates)
    halves = [(x, x) for x in s]
    r, sw = cc.rate_figure(rates, halves, limit)
    assert r == pytest.approx(cc.max_rate(rates, s, limit), rel=1e-12, abs=0) and sw == s
    # the least of both halves counts, in both orders
    k = next(i for i, x in enumerate(s) if x < limit) - 1          # last rate above
    for pair in ((s[k], s[k] + 0.0005), (s[k] + 0.0005, s[k])):
        h = list(halves)
        h[k] = pair
        assert cc.rate_figure(rates, h, limit)[0] == pytest.approx(r, rel=1e-12, abs=0)
    # a rate of the interpolation not steady: raises; one far from the crossing may creep
    h = list(halves)
    h[k] = (s[k], s[k] + 0.002)
    with pytest.raises(cc.CrosscheckError):
        cc.rate_figure(rates, h, limit)
    h = list(halves)
    h[-1] = (s[-1], s[-1] + 0.002)
    assert cc.rate_figure(rates, h, limit)[0] == pytest.approx(r, rel=1e-12, abs=0)
    # halves on both sides of the limit anywhere: raises
    h = list(halves)
    h[0] = (limit - 0.001, limit + 0.001)
    with pytest.raises(cc.CrosscheckError):
        cc.rate_figure(rates, h, limit)
    with pytest.raises(cc.CrosscheckError):
        cc.rate_figure(rates, halves[1:], limit)


def rolloff(rates, s0=0.31, rc=45e9):
    """Least swing of a single-pole roll-off: s0 / sqrt(1 + (r/rc)^2)."""
    return [s0 / math.sqrt(1 + (r / rc) ** 2) for r in rates]


def test_max_rate_interpolates_the_crossing():
    limit = 0.1577
    exact = 45e9 * math.sqrt((0.31 / limit) ** 2 - 1)          # 76.2 Gb/s
    rates = list(cc.RATES_BPS)
    r = cc.max_rate(rates, rolloff(rates), limit)
    assert r == pytest.approx(exact, rel=2e-3, abs=0)
    # neither grid point: between the last one above and the first one below
    above = max(x for x, s in zip(rates, rolloff(rates)) if s > limit)
    assert above < r < min(x for x in rates if x > above)


def test_max_rate_in_both_orders_and_with_peaking():
    limit = 0.1577
    rates = list(cc.RATES_BPS)
    s = rolloff(rates)
    r = cc.max_rate(rates, s, limit)
    assert cc.max_rate(rates[::-1], s[::-1], limit) == pytest.approx(r, rel=1e-12, abs=0)
    # peaking above the low-rate swing before the roll-off changes nothing
    peaked = [x * (1.1 if 20e9 <= q <= 30e9 else 1.0) for q, x in zip(rates, s)]
    assert cc.max_rate(rates, peaked, limit) == pytest.approx(r, rel=1e-12, abs=0)
    # a lower corner frequency gives a lower rate, not the same one
    assert cc.max_rate(rates, rolloff(rates, rc=30e9), limit) < 0.7 * r


def test_max_rate_raises_outside_the_list_or_when_swing_returns():
    limit = 0.1577
    rates = list(cc.RATES_BPS)
    with pytest.raises(cc.CrosscheckError):
        cc.max_rate(rates, rolloff(rates, s0=0.15), limit)        # below at the lowest rate
    with pytest.raises(cc.CrosscheckError):
        cc.max_rate(rates, rolloff(rates, rc=400e9), limit)       # above at the highest rate
    s = rolloff(rates)
    s[-1] = 0.2                                                   # back above the limit
    with pytest.raises(cc.CrosscheckError):
        cc.max_rate(rates, s, limit)
    with pytest.raises(cc.CrosscheckError):
        cc.max_rate([10e9, 10e9], [0.3, 0.1], limit)


def test_rate_list_and_counts():
    rates = sorted(cc.RATES_BPS)
    assert len(set(rates)) == len(rates) and rates[0] <= 1e9 and rates[-1] >= 200e9
    assert all(b / a <= 1.15 for a, b in zip(rates, rates[1:]) if a >= 10e9)
    assert all(b / a <= 2.0 for a, b in zip(rates, rates[1:]))
    assert 0 < cc.RATE_EDGE < 0.5
    assert cc.RATE_JUDGED_BITS % 4 == 0 and cc.RATE_SETTLE_BITS >= 4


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
    assert d["v(y)"][1] == pytest.approx(1.8, rel=1e-6, abs=0)


# ------------------------------------------------------------ standby ----

def standby_file(tmp_path, i_vcc="2.21933582e-13", i_vdd="0.00000000e+00", vbn="0.00000000e+00"):
    """A one-row op wrdata file in the form of the standby run (bias off)."""
    p = tmp_path / "op_standby.txt"
    p.write_text(" vcc             v(a)            v(an)           v(vbn)          v(vcc_dut)      "
                 "v(y)            v(yn)           i(vmeas)        i(vccmeas)      i(vddmeas)\n"
                 f" 2.00000000e+00  2.00000000e+00  2.00000000e+00  {vbn}  2.00000000e+00  "
                 f"2.00000000e+00  1.99999901e+00  1.31666744e-13  {i_vcc}  {i_vdd}\n")
    return p


def test_standby_currents_parsed_from_op_wrdata(tmp_path):
    keys = ["v(a)", "v(an)", "v(vbn)", "v(vcc_dut)", "i(vmeas)", "i(vccmeas)", "i(vddmeas)"]
    state = cc.op_state(cc.read_wrdata(standby_file(tmp_path, i_vdd="3.0e-12")), keys)
    # Positive: current from the supply into the DUT's pin, as for power_W.
    f = cc.standby_currents(state)
    assert f["istandby_vcc_A"] == pytest.approx(2.21933582e-13, rel=1e-12, abs=0)
    assert f["istandby_vdd_A"] == pytest.approx(3.0e-12, rel=1e-12, abs=0)
    assert f["istandby_A"] == pytest.approx(2.21933582e-13 + 3.0e-12, rel=1e-12, abs=0)
    assert set(cc.STANDBY) == set(f)
    with pytest.raises(cc.CrosscheckError):
        cc.op_state(cc.read_wrdata(standby_file(tmp_path)), keys + ["v(xdut.tail)"])


def test_standby_vcc_and_vdd_not_swapped():
    f = cc.standby_currents({"v(vbn)": 0.0, "i(vccmeas)": 5e-10, "i(vddmeas)": 2e-12})
    g = cc.standby_currents({"v(vbn)": 0.0, "i(vccmeas)": 2e-12, "i(vddmeas)": 5e-10})
    assert (f["istandby_vcc_A"], f["istandby_vdd_A"]) == (5e-10, 2e-12)
    assert (g["istandby_vcc_A"], g["istandby_vdd_A"]) == (2e-12, 5e-10)
    assert f["istandby_A"] == g["istandby_A"]


def test_standby_current_negative_zero_nonfinite_missing_raises(tmp_path):
    for bad in ("-1.32997783e-09", "0.00000000e+00", "-0.00000000e+00"):
        state = cc.op_state(cc.read_wrdata(standby_file(tmp_path, i_vcc=bad)), [])
        with pytest.raises(cc.CrosscheckError):
            cc.standby_currents(state)
    # a pass-through VDD carries exactly 0 A: allowed; a negative one is not
    state = cc.op_state(cc.read_wrdata(standby_file(tmp_path, i_vdd="0.00000000e+00")), [])
    assert cc.standby_currents(state)["istandby_vdd_A"] == 0.0
    state = cc.op_state(cc.read_wrdata(standby_file(tmp_path, i_vdd="-1.0e-12")), [])
    with pytest.raises(cc.CrosscheckError):
        cc.standby_currents(state)
    ok = {"v(vbn)": 0.0, "i(vccmeas)": 1e-9, "i(vddmeas)": 0.0}
    for k in ("i(vccmeas)", "i(vddmeas)"):
        for v in (math.nan, math.inf, -math.inf):
            with pytest.raises(cc.CrosscheckError):
                cc.standby_currents(dict(ok, **{k: v}))
    for k in ok:
        with pytest.raises(cc.CrosscheckError):
            cc.standby_currents({q: x for q, x in ok.items() if q != k})
    with pytest.raises(cc.CrosscheckError):
        cc.read_wrdata(standby_file(tmp_path, i_vcc="nan"))


def test_standby_current_needs_bias_off():
    with pytest.raises(cc.CrosscheckError):
        cc.standby_currents({"v(vbn)": 1.03, "i(vccmeas)": 4.1e-4, "i(vddmeas)": 0.0})
    with pytest.raises(cc.CrosscheckError):
        cc.standby_currents({"v(vbn)": 1e-6, "i(vccmeas)": 1e-9, "i(vddmeas)": 0.0})
    assert cc.standby_currents({"v(vbn)": 0.0, "i(vccmeas)": 3e-12, "i(vddmeas)": 0.0})["istandby_A"] \
        == pytest.approx(3e-12, rel=1e-6, abs=0)


TEMPLATE_FIELDS = dict(cell="c", corner="typical", analysis="x", mos="mos_tt", hbt="hbt_typ", res="res_typ",
                       temp="27", vcc="2", vdd="1.2", va="DC 2", van="DC 1.7", itail="0.0004",
                       tail_model="sg13_hv_nmos", mos_w="2.4e-05", mos_l="6e-07", mos_ng=6,
                       driver_include="* no driver stage", src_p="a", src_n="an",
                       stages="XDUT a an y yn vbn vcc_dut vss_dut vdd_dut vdd_dut c",
                       nodeset="v(y)=2", command="op")


def live(text):
    return [l.split()[0].upper() for l in text.splitlines() if l.strip() and not l.startswith("*")]


def test_template_bias_column_on_and_off():
    # Normal runs hold the mirror and leave the sleep source a comment; the
    # standby run comments the mirror out and ties VBN to the ground net.
    tpl = cc.TEMPLATE.read_text()
    on = live(cc._render(tpl, mirror="", sleep="* ", **TEMPLATE_FIELDS))
    off = live(cc._render(tpl, mirror="* ", sleep="", **TEMPLATE_FIELDS))
    assert {"IBIAS", "XMB"} <= set(on) and "VSLEEP" not in on
    assert "VSLEEP" in off and not {"IBIAS", "XMB"} & set(off)
    assert set(on) - {"IBIAS", "XMB"} == set(off) - {"VSLEEP"}
    text = cc._render(tpl, mirror="", sleep="", **TEMPLATE_FIELDS)
    assert [l for l in text.splitlines() if l.startswith("VSLEEP")] == ["VSLEEP vbn 0 DC 0"]
    assert "XMB vbn vbn 0 0 sg13_hv_nmos w=2.4e-05 l=6e-07 ng=6" in text.splitlines()


def test_template_loads_both_mos_libraries_and_both_supplies():
    text = cc._render(cc.TEMPLATE.read_text(), mirror="", sleep="* ", **TEMPLATE_FIELDS).splitlines()
    assert ".lib cornerMOSlv.lib mos_tt" in text and ".lib cornerMOShv.lib mos_tt" in text
    assert ".lib cornerHBT.lib hbt_typ" in text and ".lib cornerRES.lib res_typ" in text
    assert "VCC vcc 0 DC 2" in text and "VDD vdd 0 DC 1.2" in text
    assert {"VCCMEAS vcc vcc_dut DC 0", "VDDMEAS vdd vdd_dut DC 0", "VMEAS vss_dut 0 DC 0"} <= set(text)
    assert "set num_threads=1" in text


# ------------------------------------------------------- spec and netlist ----

def test_corner_conditions_from_spec():
    from nodebridge.spec import load_spec
    spec = load_spec()
    for name in ("typical", "slow"):
        c, k = cc.corner_conditions(spec, name), spec["supply"]["corners"][name]
        assert (c["mos"], c["hbt"], c["res"], c["temp_c"]) == (k["mos"], k["hbt"], k["res"], k["temp"])
        assert (c["vcc"], c["vdd"]) == (k["cml_supply"], k["cmos_supply"])
        assert c["itail"] == spec["supply"]["cml"]["tail_current"] and c["swing"] == spec["supply"]["cml"]["swing"]
    c = cc.corner_conditions(spec, "slow")
    assert (c["mos"], c["hbt"], c["res"]) == ("mos_ss", "hbt_wcs", "res_wcs")
    assert c["temp_c"] == pytest.approx(125, rel=1e-6, abs=0)
    assert c["itail"] == pytest.approx(4e-4, rel=1e-6, abs=0) and c["swing"] == pytest.approx(0.3, rel=1e-6, abs=0)
    assert c["limit"] == pytest.approx(0.157658, abs=1e-6)     # ln(99) kT/q at 125 C
    with pytest.raises(cc.CrosscheckError):
        cc.corner_conditions(spec, "nocorner")


def test_subckt_parse_and_bench_nodes(tmp_path):
    p = tmp_path / "dut.sp"
    p.write_text("* test\n.subckt other X Y\nXQ9 X Y X Y npn13G2\n.ends\n"
                 ".subckt cml_buf_x1 A AN Y YN\n+ VBN VCC VSS VDD SLEEP\n"
                 "XQ1 YN A TAIL VSS npn13G2 Nx = 1\n"
                 "XQ2 Y AN net_e VSS\n+ npn13G2 Nx=1\n"
                 "XMT TAIL VBN VSS VSS sg13_hv_nmos w=24u l=0.6u ng=6\n.ends cml_buf_x1\n")
    ports, body = cc.read_subckt(p, "cml_buf_x1")
    assert ports == ["A", "AN", "Y", "YN", "VBN", "VCC", "VSS", "VDD", "SLEEP"]
    hbts = cc.hbt_terminals(body)
    assert hbts == [("XQ1", "YN", "A", "TAIL"), ("XQ2", "Y", "AN", "net_e")]
    pins = {"A": "a", "AN": "an", "Y": "y", "YN": "yn", "VBN": "vbn", "VCC": "vcc_dut", "VSS": "vss_dut",
            "VDD": "vdd_dut", "SLEEP": "vdd_dut"}
    assert cc.bench_node("TAIL", ports, pins, "xdut") == "xdut.tail"
    assert cc.bench_node("yn", ports, pins, "xdut") == "yn"
    [m] = cc.mos_terminals(body)
    assert (m["inst"], m["model"], m["D"], m["G"], m["S"], m["B"]) == ("XMT", "sg13_hv_nmos", "TAIL", "VBN", "VSS", "VSS")
    assert (m["w"], m["l"]) == pytest.approx((24e-6, 0.6e-6), rel=1e-6, abs=0)
    with pytest.raises(cc.CrosscheckError):
        cc.read_subckt(p, "nocell")


def structures():
    from nodebridge.spec import load_cell, load_spec
    spec = load_spec()
    return spec, {c: (load_cell(c, spec), cc.cell_structure(load_cell(c, spec))) for c in ("cml_buf_x1", "ecl_buf_x1")}


def test_cell_structure_of_both_cells():
    _, s = structures()
    cml, ecl = s["cml_buf_x1"][1], s["ecl_buf_x1"][1]
    assert (cml["tail"], cml["biased"], cml["n_hbt"], cml["oxides"]) == ("MT", ["MT"], 2, ["hv"])
    assert (ecl["tail"], ecl["biased"], ecl["n_hbt"], ecl["oxides"]) == ("MT", ["MF1", "MF2", "MT"], 4, ["hv"])
    assert ecl["mos"]["MT"]["w"] == pytest.approx(24e-6, rel=1e-6, abs=0) and ecl["mos"]["MF1"]["w"] == pytest.approx(6e-6, rel=1e-6, abs=0)


EXTRACTED_ECL = """.subckt ecl_buf_x1 A AN Y YN VBN VCC VSS VDD SLEEP
X_1 VSS SUB ptap1
X_4 TAIL VBN VSS SUB sg13_hv_nmos w=4e-06 l=6e-07 as=6.8e-13 ng=1
X_5 VSS VBN TAIL SUB sg13_hv_nmos w=4e-06 l=6e-07 ng=1 m=1
X_6 TAIL VBN VSS SUB sg13_hv_nmos w=8e-06 l=6e-07 ng=1
X_7 VSS VBN TAIL SUB sg13_hv_nmos w=4e-06 l=6e-07 ng=1 m=2
X_8 Y VBN VSS SUB sg13_hv_nmos w=3e-06 l=6e-07 ng=1
X_9 VSS VBN Y SUB sg13_hv_nmos w=3e-06 l=6e-07 ng=1
X_10 YN VBN VSS SUB sg13_hv_nmos w=6e-06 l=6e-07 ng=2
X_11 CN A TAIL SUB npn13G2 le=9e-07 we=7e-08 Nx=1
Cext_1 A AN 0.00537015f
.ends ecl_buf_x1
"""


def test_extracted_fingers_match_the_description(tmp_path):
    _, s = structures()
    struct = s["ecl_buf_x1"][1]
    p = tmp_path / "pex.sp"
    p.write_text(EXTRACTED_ECL)
    ports, body = cc.read_subckt(p, "ecl_buf_x1")
    by = cc.match_mos(cc.mos_terminals(body), struct)
    assert sorted(c["inst"] for c in by["MT"]) == ["X_4", "X_5", "X_6", "X_7"]
    assert [c["inst"] for c in by["MF1"]] in (["X_8", "X_9"], ["X_9", "X_8"])
    assert [c["inst"] for c in by["MF2"]] == ["X_10"]
    # a lost finger, a wrong length, a call on no device of the cell
    for bad in (EXTRACTED_ECL.replace("X_9 VSS VBN Y SUB sg13_hv_nmos w=3e-06", "X_9 VSS VBN Y SUB sg13_hv_nmos w=2e-06"),
                EXTRACTED_ECL.replace("X_6 TAIL VBN VSS SUB sg13_hv_nmos w=8e-06 l=6e-07", "X_6 TAIL VBN VSS SUB sg13_hv_nmos w=8e-06 l=5e-07"),
                EXTRACTED_ECL.replace("X_10 YN VBN", "X_10 CP VBN"),
                EXTRACTED_ECL.replace("X_10 YN VBN VSS SUB sg13_hv_nmos", "X_10 YN VBN VSS SUB sg13_lv_nmos"),
                EXTRACTED_ECL.replace("X_10 YN VBN VSS SUB sg13_hv_nmos w=6e-06 l=6e-07 ng=2\n", "")):
        p.write_text(bad)
        with pytest.raises(cc.CrosscheckError):
            cc.match_mos(cc.mos_terminals(cc.read_subckt(p, "ecl_buf_x1")[1]), struct)


def test_stage_pins_tie_sleep_to_vdd_awake_and_to_ground_asleep():
    spec, s = structures()
    desc = s["ecl_buf_x1"][0]
    nodes = {"A": "a", "AN": "an", "Y": "y", "YN": "yn", "VCC": "vcc_dut", "VSS": "vss_dut", "VDD": "vdd_dut"}
    awake = cc.stage_pins(desc, spec, nodes, True)
    asleep = cc.stage_pins(desc, spec, nodes, False)
    assert awake == {"A": "a", "AN": "an", "Y": "y", "YN": "yn", "VBN": "vbn", "VCC": "vcc_dut",
                     "VSS": "vss_dut", "VDD": "vdd_dut", "SLEEP": "vdd_dut"}
    assert asleep == dict(awake, SLEEP="0")


def test_level_guess_of_both_cells():
    spec, s = structures()
    g = cc.level_guess(s["ecl_buf_x1"][0], spec, {"A": 2.0, "AN": 1.7}, 2.0, 0.3)
    assert (g["CN"], g["CP"]) == pytest.approx((1.7, 2.0), rel=1e-6, abs=0)          # Q1 (base A, the higher) on
    assert (g["TAIL"], g["Y"], g["YN"]) == pytest.approx((1.15, 1.15, 0.85), rel=1e-6, abs=0)
    g = cc.level_guess(s["ecl_buf_x1"][0], spec, {"A": 1.7, "AN": 2.0}, 2.0, 0.3)
    assert (g["CN"], g["CP"], g["Y"], g["YN"]) == pytest.approx((2.0, 1.7, 0.85, 1.15), rel=1e-6, abs=0)
    g = cc.level_guess(s["cml_buf_x1"][0], spec, {"A": 1.15, "AN": 0.85}, 2.0, 0.3)
    assert (g["Y"], g["YN"], g["TAIL"]) == pytest.approx((2.0, 1.7, 0.30), rel=1e-6, abs=0)


def test_mos_call_with_wrong_nets_or_garbled_size_raises():
    with pytest.raises(cc.CrosscheckError):
        cc.mos_terminals([["X_4", "TAIL", "VBN", "VSS", "sg13_hv_nmos", "w=2e-06", "l=5e-07"]])
    with pytest.raises(cc.CrosscheckError):
        cc.mos_terminals([["X_4", "TAIL", "VBN", "VSS", "SUB", "sg13_hv_nmos", "w=2x", "l=5e-07"]])
    with pytest.raises(cc.CrosscheckError):
        cc.mos_terminals([["X_4", "TAIL", "VBN", "VSS", "SUB", "sg13_lv_nmos", "l=5e-07"]])


def test_spice_number():
    assert cc.spice_number("2e-06") == pytest.approx(2e-6, rel=1e-6, abs=0)
    assert cc.spice_number("4u") == pytest.approx(4e-6, rel=1e-6, abs=0)
    assert cc.spice_number("0.5U") == pytest.approx(0.5e-6, rel=1e-6, abs=0)
    assert cc.spice_number("1meg") == pytest.approx(1e6, rel=1e-6, abs=0)
    assert cc.spice_number("3m") == pytest.approx(3e-3, rel=1e-6, abs=0)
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


def test_read_stage_labels_pair_and_bias_devices(tmp_path):
    spec, s = structures()
    desc = s["ecl_buf_x1"][0]
    p = tmp_path / "pex.sp"
    p.write_text(EXTRACTED_ECL.replace("X_11 CN A TAIL SUB npn13G2 le=9e-07 we=7e-08 Nx=1\n",
                                       "X_11 CN A TAIL SUB npn13G2 Nx=1\nX_12 CP AN TAIL SUB npn13G2 Nx=1\n"
                                       "X_13 VCC CP Y SUB npn13G2 Nx=1\nX_14 VCC CN YN SUB npn13G2 Nx=1\n"))
    st = cc.read_stage("load", desc, p, spec)
    assert st["pair"] == ["load.X_11", "load.X_12"]                  # bases on the inputs A, AN
    assert ("load.X_13", "vcc", "xload.cp", "ly") in st["hbts"]       # follower: C on the supply, E the output
    assert [b["label"] for b in st["biased"]] == ["load.X_4", "load.X_5", "load.X_6", "load.X_7",
                                                  "load.X_8", "load.X_9", "load.X_10"]
    b5 = next(b for b in st["biased"] if b["label"] == "load.X_5")
    assert (b5["D"], b5["S"], b5["opvar"]) == ("vss_load", "xload.tail", "@n.xload.x_5.nsg13_hv_nmos")
    assert {m[5] for m in st["moss"]} == {"hv"}
    lines = cc.instance_lines([st], spec, True).split()
    assert lines == ["XLOAD", "y", "yn", "ly", "lyn", "vbn", "vcc", "vss_load", "vdd", "vdd", "ecl_buf_x1"]
    assert cc.instance_lines([st], spec, False).split()[-2] == "0"   # SLEEP at the ground net asleep
    with pytest.raises(cc.CrosscheckError):                          # a netlist with one HBT fewer
        p.write_text(EXTRACTED_ECL)
        cc.read_stage("load", desc, p, spec)
