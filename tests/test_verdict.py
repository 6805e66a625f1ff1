"""Verdict over CML bench figures, the strict parser of ngspice results and
the figure assembly of nodebridge.sim.

No ngspice here: the figures and measured values are made up around the
limits of the spec.
"""
import math
from pathlib import Path

import pytest

from nodebridge import sim, verdict
from nodebridge.spec import load_cell, load_spec

SPEC = load_spec()                   # floats: V, A, C
LIMITS = SPEC["supply"]["limits"]
VBC_MAX = LIMITS["vbc_max"]
BVCEO = LIMITS["bvceo"]
MOS_MAX = LIMITS["mos_lv_max"]
STEER = verdict.steering_limit(SPEC["supply"]["cml"]["steer_temp"])
FUNCTION = {"Y": "A", "YN": "!A"}
DEVICES = ["dut.Q1", "dut.Q2", "load.Q1", "load.Q2"]
STATES = ["A=1", "A=0"]
MV = 1e-3


def figure(swing=0.30, vbc=0.30, vce=0.90, mos=1.10, worst_key=None):
    """A passing figure dict; worst_key (e.g. "load.Q2@A=0") gets the given
    vbc/vce, every other HBT key gets 0.1 V less; MOS likewise on dut.MT@A=1."""
    vcc = 2.0
    states = {"A=1": {"Y": vcc, "YN": vcc - swing, "TAIL": 1.16, "itail": 4e-4},
              "A=0": {"Y": vcc - swing, "YN": vcc, "TAIL": 1.16, "itail": 4e-4}}
    keys = [f"{d}@{s}" for d in DEVICES for s in STATES]
    worst_key = worst_key or keys[0]
    vbc_v = {k: (vbc if k == worst_key else vbc - 0.1) for k in keys}
    vce_v = {k: (vce if k == worst_key else vce - 0.1) for k in keys}
    mos_keys = [f"{st}.MT@{s}" for st in ("dut", "load") for s in STATES]
    mos_v = {k: (mos if k == "dut.MT@A=1" else mos - 0.1) for k in mos_keys}
    return {"states": states, "swing_min_V": swing, "vbc_V": vbc_v, "vce_V": vce_v,
            "mos_v_V": mos_v, "vbc_max_V": vbc, "vce_max_V": vce, "mos_max_V": mos,
            "itail_A": 4e-4, "power_W": 8e-4,
            "tpd_rise_s": 5e-12, "tpd_fall_s": 5e-12, "trise_s": 1.6e-11, "tfall_s": 4e-12}


def judge(typical, slow):
    return verdict.judge({"typical": typical, "slow": slow}, SPEC, FUNCTION)


def lines(failures, check):
    return [f for f in failures if f.startswith(check + ":")]


# ------------------------------------------------------------ steering limit
def test_steering_limit_at_125_c():
    # ln(99) = 4.5951, kT/q = 34.310 mV at 398.15 K
    assert verdict.steering_limit(125.0) == pytest.approx(0.15766, abs=5e-5)
    assert STEER == pytest.approx(0.15766, abs=5e-5)   # spec steer_temp is 125 C


def test_steering_limit_scales_with_absolute_temperature():
    assert verdict.steering_limit(27.0) == pytest.approx(0.1577 * 300.15 / 398.15, rel=2e-3)


# ------------------------------------------------------------ worst values
def test_least_both_orders():
    assert verdict.least({"typical": 0.20, "slow": 0.30}) == ("typical", 0.20)
    assert verdict.least({"typical": 0.30, "slow": 0.20}) == ("slow", 0.20)


def test_greatest_both_orders():
    assert verdict.greatest({"dut.Q1@A=1": 0.35, "load.Q2@A=0": 0.31}) == ("dut.Q1@A=1", 0.35)
    assert verdict.greatest({"dut.Q1@A=1": 0.31, "load.Q2@A=0": 0.35}) == ("load.Q2@A=0", 0.35)


def test_worst_value_refuses_nan_and_empty():
    with pytest.raises(ValueError):
        verdict.greatest({"a": 0.1, "b": math.nan})
    with pytest.raises(ValueError):
        verdict.least({})


def test_least_swing_over_corners_both_orders():
    low = STEER - 1 * MV
    f = judge(figure(swing=low), figure(swing=0.30))
    assert len(lines(f, "swing")) == 1 and "typical" in lines(f, "swing")[0]
    f = judge(figure(swing=0.30), figure(swing=low))
    assert len(lines(f, "swing")) == 1 and "slow" in lines(f, "swing")[0]


def test_greatest_vbc_over_states_and_devices_both_orders():
    high = VBC_MAX + 1 * MV
    for key in ("dut.Q1@A=1", "load.Q2@A=0"):
        f = judge(figure(vbc=high, worst_key=key), figure())
        assert len(lines(f, "VBC")) == 1, f
        assert "typical" in lines(f, "VBC")[0] and key in lines(f, "VBC")[0]


# ------------------------------------------------------------ limits, just inside / outside
def test_passing_figures_pass():
    assert judge(figure(), figure()) == []


def test_swing_just_above_steering_limit_passes():
    ok = STEER + 1 * MV
    assert judge(figure(swing=ok), figure(swing=ok)) == []


def test_swing_just_below_steering_limit_fails_one_corner_each_way():
    low, ok = STEER - 1 * MV, STEER + 1 * MV
    f = judge(figure(swing=low), figure(swing=ok))
    assert lines(f, "swing") and "typical" in lines(f, "swing")[0]
    f = judge(figure(swing=ok), figure(swing=low))
    assert lines(f, "swing") and "slow" in lines(f, "swing")[0]


def test_vbc_around_limit_each_way():
    below, above = VBC_MAX - 1 * MV, VBC_MAX + 1 * MV
    assert judge(figure(vbc=below), figure(vbc=below)) == []
    f = judge(figure(vbc=above), figure(vbc=below))
    assert len(f) == 1 and f[0].startswith("VBC:") and "typical" in f[0]
    f = judge(figure(vbc=below), figure(vbc=above))
    assert len(f) == 1 and f[0].startswith("VBC:") and "slow" in f[0]


def test_vce_around_limit_each_way():
    below, above = BVCEO - 1 * MV, BVCEO + 1 * MV
    assert judge(figure(vce=below), figure(vce=below)) == []
    f = judge(figure(vce=above), figure(vce=below))
    assert len(f) == 1 and f[0].startswith("VCE:") and "typical" in f[0]
    f = judge(figure(vce=below), figure(vce=above))
    assert len(f) == 1 and f[0].startswith("VCE:") and "slow" in f[0]


def test_mos_around_limit_each_way():
    below, above = MOS_MAX - 1 * MV, MOS_MAX + 1 * MV
    assert judge(figure(mos=below), figure(mos=below)) == []
    f = judge(figure(mos=above), figure(mos=below))
    assert len(f) == 1 and f[0].startswith("MOS:") and "typical" in f[0] and "dut.MT@A=1" in f[0]
    f = judge(figure(mos=below), figure(mos=above))
    assert len(f) == 1 and f[0].startswith("MOS:") and "slow" in f[0]


# ------------------------------------------------------------ logic function
def test_logic_mismatch_fails():
    bad = figure()
    bad["states"]["A=1"]["Y"], bad["states"]["A=1"]["YN"] = 1.7, 2.0   # Y low while A=1
    f = judge(figure(), bad)
    assert len(lines(f, "logic")) == 1
    assert "slow" in lines(f, "logic")[0] and "A=1" in lines(f, "logic")[0]


def test_state_just_below_steering_limit_fails_logic():
    f = judge(figure(), figure(swing=STEER - 1 * MV))
    assert len(lines(f, "logic")) == 2 and all("slow" in x for x in lines(f, "logic"))
    assert judge(figure(), figure(swing=STEER + 1 * MV)) == []


def test_inverting_function_reads_the_other_way():
    f = verdict.judge({"typical": figure()}, SPEC, {"Y": "!A", "YN": "A"})
    assert len(lines(f, "logic")) == 2


def test_missing_state_raises():
    bad = figure()
    del bad["states"]["A=0"]
    with pytest.raises(ValueError):
        judge(figure(), bad)


# ------------------------------------------------------------ ngspice output parsing
GOOD = """Circuit: * bench
The temperature limiting function received NaN.
tpd_up              =  4.732282e-12 targ=  2.0e-09 trig=  2.0e-09
NB_BEGIN
tpd_up = 4.732282e-12
s1_y = 1.999587e+00
NB_END
"""


def test_parse_good_block():
    v = sim.parse_measurements(GOOD, ["tpd_up", "s1_y"])
    assert v == {"tpd_up": 4.732282e-12, "s1_y": 1.999587}


def test_parse_missing_measurement_raises():
    with pytest.raises(sim.SimError):
        sim.parse_measurements(GOOD, ["tpd_up", "s1_y", "s0_y"])


def test_parse_failed_measurement_raises():
    text = GOOD.replace("NB_END", "NB_END\n meas tran s0_y avg v(y) failed!")
    with pytest.raises(sim.SimError):
        sim.parse_measurements(text, ["tpd_up", "s1_y"])


def test_parse_garbled_measurement_raises():
    for bad in ("s1_y = 1.99x", "s1_y = nan", "s1_y = inf", "s1_y =",
                "Warning from checkvalid: vector s1_y is not available or has zero length."):
        text = GOOD.replace("s1_y = 1.999587e+00", bad)
        with pytest.raises(sim.SimError):
            sim.parse_measurements(text, ["tpd_up", "s1_y"])


def test_parse_error_or_missing_block_raises():
    with pytest.raises(sim.SimError):
        sim.parse_measurements(GOOD.replace("Circuit", "Error: no such vector"), ["tpd_up", "s1_y"])
    with pytest.raises(sim.SimError):
        sim.parse_measurements(GOOD.replace("NB_END\n", ""), ["tpd_up", "s1_y"])


# ------------------------------------------------------------ sim figure assembly
CELL = "cml_buf_x1"


def plan_and_values(ty, hbt=0.3):
    """The bench's plan for CELL at typical, and made-up values for its names;
    ty = {"ty20_up": t, ...} sets the single-ended edge crossings."""
    desc = load_cell(CELL, SPEC)
    plan = sim.measure_plan(desc, SPEC, "typical")
    values = {n: 1.0 for n in plan["names"]}
    values.update({"s1_y": 2.0, "s0_y": 1.7, "s1_yn": 1.7, "s0_yn": 2.0,
                   "s1_itail": 4e-4, "s0_itail": 4e-4, "s1_icc": 4e-4, "s0_icc": 4e-4,
                   "tpd_up": 5e-12, "tpd_dn": 5e-12})
    for k, (name, fig, key) in enumerate(plan["windowed"]):
        values[name] = hbt + 1e-3 * k
    values.update(ty)
    return desc, plan, values


def test_edges_are_single_ended_on_the_first_output():
    desc, plan, _ = plan_and_values({})
    y = desc["outputs"][0].lower()
    text = "\n".join(plan["lines"])
    assert f"let y20 = s0_{y} + 0.2 * (s1_{y} - s0_{y})" in text   # buffer: Y high at A=1
    assert f"let y80 = s0_{y} + 0.8 * (s1_{y} - s0_{y})" in text
    assert f"WHEN v({y})=$&y20 RISE=1" in text and f"WHEN v({y})=$&y80 FALL=1" in text
    assert "dout=$&" not in text                                 # no differential edge left
    assert "TARG dout VAL=0 RISE=1" in text                      # delays stay differential


def test_figures_single_ended_edges_and_maxima():
    ty = {"ty20_up": 2.004e-9, "ty80_up": 2.020e-9, "ty80_dn": 4.005e-9, "ty20_dn": 4.009e-9}
    desc, plan, values = plan_and_values(ty)
    f = sim.figures(values, plan, desc)
    assert f["trise_s"] == pytest.approx(16e-12)
    assert f["tfall_s"] == pytest.approx(4e-12)
    for key, per in (("vbc_max_V", "vbc_V"), ("vce_max_V", "vce_V"), ("mos_max_V", "mos_v_V")):
        assert f[key] == max(f[per].values())
        assert f[key] == max(values[n] for n, fig, _ in plan["windowed"] if fig == per)


def test_figures_refuse_edges_of_two_different_transitions():
    for bad in ({"ty20_up": 2.02e-9, "ty80_up": 2.004e-9},     # 80 % before 20 %
                {"ty20_up": 2.004e-9, "ty80_up": 3.5e-9}):     # more than a bit apart
        ty = {"ty80_dn": 4.005e-9, "ty20_dn": 4.009e-9, **bad}
        desc, plan, values = plan_and_values(ty)
        with pytest.raises(sim.SimError):
            sim.figures(values, plan, desc)


def test_corner_settings_need_the_loaded_spec():
    cs = sim.corner_settings(SPEC, "typical")
    assert cs["vcc"] == 2.0 and cs["itail"] == pytest.approx(4e-4) and cs["temp"] == 27.0
    raw = {"supply": {"corners": {"typical": {"mos": "mos_tt", "hbt": "hbt_typ", "res": "res_typ",
                                              "temp": "27 C", "cml_supply": "2.00 V"}},
                      "cml": {"tail_current": "400 uA", "swing": "300 mV"}}}
    with pytest.raises(sim.SimError):
        sim.corner_settings(raw, "typical")


def test_tail_device_size_from_the_loaded_cell():
    desc = load_cell(CELL, SPEC)          # sizes in um as floats
    assert sim.tail_mos_params(desc) == "w=4e-06 l=5e-07 ng=2"


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_figures_maxima_over_windows_both_orders(order):
    """The greatest VBC/VCE/MOS over windows and devices, with values laid out
    in ascending and in descending order, must not come out as the least."""
    ty = {"ty20_up": 2.004e-9, "ty80_up": 2.020e-9, "ty80_dn": 4.005e-9, "ty20_dn": 4.009e-9}
    desc, plan, values = plan_and_values(ty)
    n = len(plan["windowed"])
    for k, (name, fig, key) in enumerate(plan["windowed"]):
        values[name] = 0.3 + 1e-3 * (k if order == 1 else n - k)
    f = sim.figures(values, plan, desc)
    for key, per in (("vbc_max_V", "vbc_V"), ("vce_max_V", "vce_V"), ("mos_max_V", "mos_v_V")):
        vals = [values[nm] for nm, fig, _ in plan["windowed"] if fig == per]
        assert f[key] == max(vals) and f[key] > min(vals)


@pytest.mark.parametrize("first,second", [(0.31, 0.29), (0.29, 0.31)])
def test_figures_least_swing_over_states_both_orders(first, second):
    ty = {"ty20_up": 2.004e-9, "ty80_up": 2.020e-9, "ty80_dn": 4.005e-9, "ty20_dn": 4.009e-9}
    desc, plan, values = plan_and_values(ty)
    values.update({"s1_y": 2.0, "s1_yn": 2.0 - first, "s0_y": 2.0 - second, "s0_yn": 2.0})
    f = sim.figures(values, plan, desc)
    assert f["swing_min_V"] == pytest.approx(0.29)


# ------------------------------------------------------------ standby deck (bias off)
def active(deck):
    """The lines of a deck that are not comments."""
    return [ln.strip() for ln in deck.splitlines() if ln.strip() and not ln.lstrip().startswith("*")]


@pytest.mark.parametrize("corner,temp,vcc,vlow", [("typical", "27", "2", "1.7"),
                                                  ("slow", "125", "1.8", "1.5")])
def test_standby_deck_plans_supply_current_with_bias_off(corner, temp, vcc, vlow):
    desc = load_cell(CELL, SPEC)
    deck, plan = sim.make_standby_deck(Path("dut.spice"), CELL, corner, SPEC, desc)
    act = active(deck)
    assert plan["names"] == ["sb_icc", "sb_vbn"]
    assert "let sb_icc = i(vsense_vcc)" in act and "print sb_icc" in act
    assert "let sb_vbn = v(vbn)" in act and "print sb_vbn" in act
    assert "VSENSE_VCC vcc vcc_dut 0" in act                  # the source behind power_W
    assert "VSLEEP vbn 0 0" in act                            # VBN on the ground net
    assert f"VIN_P a 0 {vcc}" in act and f"VIN_N an 0 {vlow}" in act   # held at A=1
    assert f".temp {temp}" in act and f"VCML vcc 0 {vcc}" in act
    assert "op" in act and "option gmin=1e-15" in act
    assert not [ln for ln in act if ln.split()[0] in ("IREF", "XMREF", ".nodeset", "tran")]
    assert "xdut a an y yn vbn vcc_dut vss_dut cml_buf_x1" in act
    assert "xload y yn load_y load_yn vbn vcc vss_load cml_buf_x1" in act


def test_bench_deck_keeps_the_bias_mirror_and_no_standby_lines():
    desc = load_cell(CELL, SPEC)
    deck, _ = sim.make_deck(Path("dut.spice"), CELL, "typical", SPEC, desc)
    act = active(deck)
    assert "IREF 0 vbn 0.0004" in act and "XMREF vbn vbn 0 0 sg13_lv_nmos w=4e-06 l=5e-07 ng=2" in act
    assert "VSLEEP vbn 0 0" not in act and "op" not in act
    assert not [ln for ln in act if ln.startswith("option")]
    assert [ln for ln in act if ln.startswith("tran ")] and [ln for ln in act if ln.startswith(".nodeset")]
    assert [ln for ln in act if ln.startswith("VIN_P a 0 PWL(")]


STANDBY_LOG = """Circuit: * node-bridge cml stage bench: cml_buf_x1 at corner typical, standby deck
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
NB_BEGIN
sb_icc = 1.324843e-09
sb_vbn = 0.000000e+00
NB_END
"""


def standby_names():
    return sim.standby_plan(load_cell(CELL, SPEC), SPEC, "typical")["names"]


def test_standby_current_is_parsed():
    v = sim.parse_measurements(STANDBY_LOG, standby_names())
    assert sim.standby_current(v) == 1.324843e-09


def test_standby_measurement_missing_raises():
    for line in ("sb_icc = 1.324843e-09\n", "sb_vbn = 0.000000e+00\n"):
        with pytest.raises(sim.SimError):
            sim.parse_measurements(STANDBY_LOG.replace(line, ""), standby_names())
    failed = STANDBY_LOG.replace("NB_BEGIN", "op simulation(s) aborted\nNB_BEGIN")
    with pytest.raises(sim.SimError):
        sim.parse_measurements(failed, standby_names())
    for values in ({"sb_vbn": 0.0}, {"sb_icc": 1e-9}, {}):
        with pytest.raises(sim.SimError):
            sim.standby_current(values)


@pytest.mark.parametrize("icc,vbn", [(-1e-12, 0.0), (0.0, 0.0), (math.nan, 0.0), (math.inf, 0.0),
                                     (1e-9, 0.75), (1e-9, math.nan)])
def test_standby_current_not_positive_or_bias_on_raises(icc, vbn):
    with pytest.raises(sim.SimError):
        sim.standby_current({"sb_icc": icc, "sb_vbn": vbn})
