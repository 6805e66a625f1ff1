"""Verdict over CML-kind bench figures, the strict parser of ngspice results,
the netlist reader and the figure assembly of nodebridge.bench_cml.

No ngspice here: figures and measured values are made up around the limits
of the spec; bench plans come from the netlists in tests/cases/sim.
"""
import math
from pathlib import Path

import pytest

from nodebridge import bench_cml, sim, verdict
from nodebridge.spec import load_cell, load_spec

SPEC = load_spec()                   # floats: V, A, C
S = SPEC["supply"]
LIMITS = S["limits"]
VBC_MAX, BVCEO = LIMITS["vbc_max"], LIMITS["bvceo"]
LV_MAX, HV_MAX = LIMITS["mos_lv_max"], LIMITS["mos_hv_max"]
STEER = verdict.steering_limit(S["cml"]["steer_temp"])
I_NOM, I_TOL = S["cml"]["tail_current"], S["cml"]["tail_current_tol"]
SW_NOM, SW_TOL = S["cml"]["swing"], S["cml"]["swing_tol"]
SB_MAX = S["standby"]["slice_max"]
FUNCTION = {"Y": "A", "YN": "!A"}
DEVICES = ["dut.Q1", "dut.Q2", "load.Q1", "load.Q2"]
STATES = ["A=1", "A=0"]
MV, UA = 1e-3, 1e-6
CASES = Path(__file__).parent / "cases" / "sim"


def figure(swing=0.30, vbc=0.30, vce=0.90, mos=1.10, worst_key=None, mos_lv=None, itail=4e-4,
           headroom=0.5, standby=1e-9, mos_sb=None, off=None):
    """A passing figure dict; worst_key (e.g. "load.Q2@A=0") gets the given
    vbc/vce, every other HBT key 0.1 V less; the hv MOS dut.MT@A=1 gets mos,
    the others 0.1 V less; mos_lv adds a thin-oxide device dut.ML@A=1."""
    vcc = 2.0
    states = {"A=1": {"Y": vcc, "YN": vcc - swing, "TAIL": 1.16, "itail": itail},
              "A=0": {"Y": vcc - swing, "YN": vcc, "TAIL": 1.16, "itail": itail}}
    keys = [f"{d}@{s}" for d in DEVICES for s in STATES]
    worst_key = worst_key or keys[0]
    vbc_v = {k: (vbc if k == worst_key else vbc - 0.1) for k in keys}
    vce_v = {k: (vce if k == worst_key else vce - 0.1) for k in keys}
    mos_keys = [f"{st}.MT@{s}" for st in ("dut", "load") for s in STATES]
    mos_v = {k: (mos if k == "dut.MT@A=1" else mos - 0.1) for k in mos_keys}
    model = {"dut.MT": "sg13_hv_nmos", "load.MT": "sg13_hv_nmos"}
    if mos_lv is not None:
        mos_v["dut.ML@A=1"] = mos_lv
        model["dut.ML"] = "sg13_lv_nmos"
    on = {"A=1": "Q1", "A=0": "Q2"}
    region = {k: ("on" if k.split("@")[0].endswith(on[k.split("@")[1]]) else "off") for k in keys}
    hd = {f"{st}.MT@{s}": headroom + (0.1 if st == "load" else 0) for st in ("dut", "load") for s in STATES}
    return {"states": states, "swing_min_V": swing, "vbc_V": vbc_v, "vce_V": vce_v,
            "mos_v_V": mos_v, "mos_model": model, "vbc_max_V": vbc, "vce_max_V": vce, "mos_max_V": mos,
            "hbt_region": region, "hbt_expected": dict(region),
            "hbt_vbe_V": {k: 0.8 for k in keys}, "hbt_vbc_V": {k: 0.3 for k in keys},
            "headroom_dev_V": hd, "headroom_V": min(hd.values()),
            "itail_A": itail, "power_W": 8e-4, "istandby_A": standby,
            "mos_standby_V": mos_sb or {"hv": 1.7},
            "mos_supply_off_V": off or {"vdd_off": {"hv": 1.7}, "vcc_off": {"hv": 0.0}},
            "tpd_rise_s": 5e-12, "tpd_fall_s": 5e-12, "trise_s": 1.6e-11, "tfall_s": 4e-12}


def judge(typical, slow):
    return verdict.judge({"typical": typical, "slow": slow}, SPEC, FUNCTION)


def lines(failures, check):
    return [f for f in failures if f.startswith(check + ":")]


def fails_at(f, check, corner):
    """f holds exactly one failure, of `check`, at `corner`."""
    return len(f) == 1 and f[0].startswith(check + ":") and f"corner {corner}" in f[0]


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


def test_greatest_mos_per_oxide_both_orders():
    """A thin-oxide device over its limit fails while a thick-oxide one twice
    as high passes (each judged against its own oxide), in both corners' order."""
    lv_bad, hv_ok = LV_MAX + 1 * MV, 2 * LV_MAX
    for t, s, bad in ((figure(mos=hv_ok, mos_lv=lv_bad), figure(), "typical"),
                      (figure(), figure(mos=hv_ok, mos_lv=lv_bad), "slow")):
        f = judge(t, s)
        assert fails_at(f, "MOS", bad) and "dut.ML@A=1" in f[0] and "mos_lv_max" in f[0], f
    assert judge(figure(mos=hv_ok, mos_lv=LV_MAX), figure(mos=hv_ok, mos_lv=LV_MAX)) == []


def test_least_headroom_over_devices_both_orders():
    for order in (1, -1):
        f = figure()
        f["headroom_dev_V"] = dict(list({"dut.MT@A=1": 0.2, "load.MT@A=1": -1e-4}.items())[::order])
        out = judge(figure(), f)
        assert fails_at(out, "headroom", "slow") and "load.MT@A=1" in out[0]


# ------------------------------------------------------------ limits, just inside / outside
def test_passing_figures_pass():
    assert judge(figure(), figure()) == []


def test_swing_just_above_steering_limit_passes_steering():
    ok = STEER + 1 * MV
    f = judge(figure(swing=ok), figure(swing=ok))
    assert not lines(f, "swing") and not lines(f, "logic")


def test_swing_just_below_steering_limit_fails_one_corner_each_way():
    low, ok = STEER - 1 * MV, STEER + 1 * MV
    f = judge(figure(swing=low), figure(swing=ok))
    assert lines(f, "swing") and "typical" in lines(f, "swing")[0]
    f = judge(figure(swing=ok), figure(swing=low))
    assert lines(f, "swing") and "slow" in lines(f, "swing")[0]


@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
def test_swing_tolerance_each_side_each_way(sign):
    edge = SW_NOM * (1 + sign * SW_TOL)
    out, inn = edge + sign * 0.1 * MV, edge - sign * 0.1 * MV
    assert judge(figure(swing=inn), figure(swing=inn)) == []
    f = judge(figure(swing=out), figure(swing=inn))
    assert len(f) == 2 and all(x.startswith("swing_tol: corner typical") for x in f)   # both states
    f = judge(figure(swing=inn), figure(swing=out))
    assert len(f) == 2 and all(x.startswith("swing_tol: corner slow") for x in f)


@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
def test_tail_current_tolerance_each_side_each_way(sign):
    edge = I_NOM * (1 + sign * I_TOL)
    out, inn = edge + sign * 0.1 * UA, edge - sign * 0.1 * UA
    assert judge(figure(itail=inn), figure(itail=inn)) == []
    assert fails_at(judge(figure(itail=out), figure(itail=inn)), "itail", "typical")
    assert fails_at(judge(figure(itail=inn), figure(itail=out)), "itail", "slow")


def test_vbc_around_limit_each_way():
    below, above = VBC_MAX - 1 * MV, VBC_MAX + 1 * MV
    assert judge(figure(vbc=below), figure(vbc=below)) == []
    assert judge(figure(vbc=VBC_MAX), figure(vbc=VBC_MAX)) == []
    assert fails_at(judge(figure(vbc=above), figure(vbc=below)), "VBC", "typical")
    assert fails_at(judge(figure(vbc=below), figure(vbc=above)), "VBC", "slow")


def test_vce_around_limit_each_way():
    below = BVCEO - 1 * MV
    assert judge(figure(vce=below), figure(vce=below)) == []
    assert fails_at(judge(figure(vce=BVCEO), figure(vce=below)), "VCE", "typical")
    assert fails_at(judge(figure(vce=below), figure(vce=BVCEO)), "VCE", "slow")


def test_mos_hv_around_limit_each_way():
    above = HV_MAX + 1 * MV
    assert judge(figure(mos=HV_MAX), figure(mos=HV_MAX)) == []
    f = judge(figure(mos=above), figure(mos=HV_MAX))
    assert fails_at(f, "MOS", "typical") and "dut.MT@A=1" in f[0]
    assert fails_at(judge(figure(mos=HV_MAX), figure(mos=above)), "MOS", "slow")


def test_mos_lv_around_limit_each_way():
    above = LV_MAX + 1 * MV
    assert judge(figure(mos_lv=LV_MAX), figure(mos_lv=LV_MAX)) == []
    assert fails_at(judge(figure(mos_lv=above), figure(mos_lv=LV_MAX)), "MOS", "typical")
    assert fails_at(judge(figure(mos_lv=LV_MAX), figure(mos_lv=above)), "MOS", "slow")


@pytest.mark.parametrize("ox,lim", [("hv", HV_MAX), ("lv", LV_MAX)])
def test_standby_and_supply_off_mos_each_way(ox, lim):
    above = lim + 1 * MV
    at = {"hv": 1.0, ox: lim}
    assert judge(figure(mos_sb=at), figure(mos_sb=at)) == []
    for case in ("standby", "vdd_off", "vcc_off"):
        def fig(v):
            vals = {"hv": 1.0, ox: v}
            if case == "standby":
                return figure(mos_sb=vals)
            off = {"vdd_off": {"hv": 1.0}, "vcc_off": {"hv": 0.0}}
            off[case] = vals
            return figure(off=off)
        assert judge(fig(lim), fig(lim)) == []
        f = judge(fig(above), fig(lim))
        assert fails_at(f, "MOS", "typical") and case in f[0] and ox in f[0], f
        assert fails_at(judge(fig(lim), fig(above)), "MOS", "slow")


def test_supply_off_needs_both_cases():
    with pytest.raises(ValueError):
        judge(figure(off={"vdd_off": {"hv": 1.0}}), figure())
    with pytest.raises(ValueError):
        judge(figure(mos_sb={"xv": 1.0}), figure())


def test_headroom_judged_at_slow_only():
    assert judge(figure(headroom=1e-4), figure(headroom=1e-4)) == []
    assert fails_at(judge(figure(), figure(headroom=-1e-4)), "headroom", "slow")
    assert judge(figure(headroom=-1e-4), figure()) == []          # typical: reported only
    assert fails_at(judge(figure(), figure(headroom=0.0)), "headroom", "slow")


def test_standby_current_each_way():
    assert judge(figure(standby=SB_MAX), figure(standby=SB_MAX)) == []
    above = SB_MAX * (1 + 1e-4)
    assert fails_at(judge(figure(standby=above), figure()), "standby", "typical")
    assert fails_at(judge(figure(), figure(standby=above)), "standby", "slow")


def test_region_mismatch_fails_each_way():
    bad = figure()
    bad["hbt_region"]["dut.Q2@A=0"] = "off"
    f = judge(bad, figure())
    assert fails_at(f, "region", "typical") and "dut.Q2@A=0" in f[0]
    assert fails_at(judge(figure(), bad), "region", "slow")
    missing = figure()
    del missing["hbt_region"]["dut.Q2@A=0"]
    with pytest.raises(ValueError):
        judge(missing, figure())


def test_missing_figure_raises():
    for key in ("itail_A", "headroom_V", "istandby_A", "mos_standby_V", "hbt_region", "mos_model"):
        bad = figure()
        del bad[key]
        with pytest.raises((KeyError, ValueError)):
            judge(figure(), bad)
    bad = figure()
    bad["itail_A"] = math.nan
    with pytest.raises(ValueError):
        judge(figure(), bad)


# ------------------------------------------------------------ HBT region rule
def test_hbt_region_rule_at_its_limits():
    r = verdict.hbt_region
    assert r(0.84, VBC_MAX, [0.54], VBC_MAX) == "on"
    assert r(0.84, VBC_MAX + 1e-4, [0.54], VBC_MAX) == "off"
    assert r(0.5401, 0.3, [0.54], VBC_MAX) == "on"
    assert r(0.54, 0.3, [0.54], VBC_MAX) == "off"            # not above its partner
    assert r(0.5399, 0.3, [0.54], VBC_MAX) == "off"
    assert r(0.30, 0.31, [], VBC_MAX) == "off"               # VBC above VBE: not forward-active
    assert r(0.80, -0.2, [], VBC_MAX) == "on"                # follower, no partner
    with pytest.raises(ValueError):
        r(math.nan, 0.3, [], VBC_MAX)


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
    assert not lines(judge(figure(), figure(swing=STEER + 1 * MV)), "logic")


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


# ------------------------------------------------------------ netlist reader
NETLIST = """* test
.subckt cml_buf_x1 A AN Y YN VBN VCC VSS VDD SLEEP
XQ1 YN A TAIL SUB npn13G2 Nx=1
XMT TAIL VBN VSS SUB sg13_hv_nmos w=24u
+ l=0.6u ng=6
C1 A SUB 1f
.ends
"""


def test_read_subckt(tmp_path):
    p = tmp_path / "n.spice"
    p.write_text(NETLIST)
    n = sim.read_subckt(p, "cml_buf_x1")
    assert n["ports"][:2] == ["A", "AN"] and len(n["ports"]) == 9
    assert n["devices"]["XQ1"] == {"model": "npn13G2", "nets": {"C": "YN", "B": "A", "E": "TAIL", "S": "SUB"}}
    assert n["devices"]["XMT"]["nets"] == {"D": "TAIL", "G": "VBN", "S": "VSS", "B": "SUB"}


@pytest.mark.parametrize("bad", [
    NETLIST.replace("npn13G2 Nx=1", "nosuchmodel Nx=1"),          # unknown device
    NETLIST.replace("YN A TAIL SUB", "YN A TAIL"),                 # a net missing
    NETLIST.replace(".subckt cml_buf_x1", ".subckt other"),       # no such subckt
    ".lib cornerHBT.lib hbt_typ\n" + NETLIST,                     # corner set by the netlist
    NETLIST.replace("C1 A SUB 1f", "XQ1 Y AN TAIL SUB npn13G2"),  # duplicate instance
    NETLIST.replace("C1 A SUB 1f", "Q9 Y AN TAIL npnmodel"),      # a device the bench cannot read
    NETLIST.replace(".ends\n", ""),                               # no .ends
    ""])
def test_read_subckt_refuses(tmp_path, bad):
    p = tmp_path / "n.spice"
    p.write_text(bad)
    with pytest.raises(sim.SimError):
        sim.read_subckt(p, "cml_buf_x1")
    with pytest.raises(sim.SimError):
        sim.read_subckt(tmp_path / "missing.spice", "cml_buf_x1")


# ------------------------------------------------------------ bench plans and figure assembly
CELL = "cml_buf_x1"


def stages(cell=CELL, rate=False):
    desc = load_cell(cell, SPEC)
    drv = CASES / cell / "cml_buf_x1.spice" if cell == "ecl_buf_x1" else None
    return desc, bench_cml.bench_stages(desc, SPEC, CASES / cell / f"{cell}.spice", drv, rate=rate)


EDGES = {"ty20_up": 2.004e-9, "ty80_up": 2.020e-9, "ty80_dn": 4.005e-9, "ty20_dn": 4.009e-9}


def plan_and_values(ty=EDGES, cell=CELL):
    """The transient plan of `cell` at typical and made-up values for its names."""
    desc, st = stages(cell)
    plan = bench_cml.tran_plan(st, SPEC, "typical")
    values = {n: 1.0 for n in plan["names"]}
    values.update({"s1_y": 2.0, "s0_y": 1.7, "s1_yn": 1.7, "s0_yn": 2.0,
                   "s1_itail": 4e-4, "s0_itail": 4e-4, "s1_icc": 4e-4, "s0_icc": 4e-4,
                   "tpd_up": 5e-12, "tpd_dn": 5e-12})
    for n in plan["names"]:
        if n.startswith(("s1_vbe_", "s0_vbe_")):
            values[n] = 0.8
        if n.startswith(("s1_vbc_", "s0_vbc_")):
            values[n] = -0.3
    # the pair's off device: lower VBE
    for v, off in ((1, "xq2"), (0, "xq1")):
        for k in list(values):
            if k.startswith(f"s{v}_vbe_") and k.endswith(f"_{off}"):
                values[k] = 0.5
    for k, (name, fig, key) in enumerate(plan["windowed"]):
        values[name] = 0.3 + 1e-3 * k
    values.update(ty)
    return desc, plan, values


def test_edges_are_single_ended_on_the_first_output():
    desc, plan, _ = plan_and_values()
    text = "\n".join(plan["lines"])
    assert "let y20 = s0_y + 0.2 * (s1_y - s0_y)" in text   # buffer: Y high at A=1
    assert "let y80 = s0_y + 0.8 * (s1_y - s0_y)" in text
    assert "WHEN v(y)=$&y20 RISE=1" in text and "WHEN v(y)=$&y80 FALL=1" in text
    assert "TARG dout VAL=0 RISE=1" in text                  # delays stay differential


def test_figures_single_ended_edges_and_maxima():
    desc, plan, values = plan_and_values()
    f = bench_cml.figures(values, plan)
    assert f["trise_s"] == pytest.approx(16e-12)
    assert f["tfall_s"] == pytest.approx(4e-12)
    for key, per in (("vbc_max_V", "vbc_V"), ("vce_max_V", "vce_V"), ("mos_max_V", "mos_v_V")):
        assert f[key] == max(f[per].values())
        assert f[key] == max(values[n] for n, fig, _ in plan["windowed"] if fig == per)
    assert f["mos_hv_max_V"] == f["mos_max_V"] and "mos_lv_max_V" not in f
    assert all(r == f["hbt_expected"][k] for k, r in f["hbt_region"].items())


def test_figures_refuse_edges_of_two_different_transitions():
    for bad in ({"ty20_up": 2.02e-9, "ty80_up": 2.004e-9},     # 80 % before 20 %
                {"ty20_up": 2.004e-9, "ty80_up": 3.5e-9}):     # more than a bit apart
        desc, plan, values = plan_and_values({**EDGES, **bad})
        with pytest.raises(sim.SimError):
            bench_cml.figures(values, plan)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_figures_maxima_over_windows_both_orders(order):
    """The greatest VBC/VCE/MOS over windows and devices, with values laid out
    in ascending and in descending order, must not come out as the least."""
    desc, plan, values = plan_and_values()
    n = len(plan["windowed"])
    for k, (name, fig, key) in enumerate(plan["windowed"]):
        values[name] = 0.3 + 1e-3 * (k if order == 1 else n - k)
    f = bench_cml.figures(values, plan)
    for key, per in (("vbc_max_V", "vbc_V"), ("vce_max_V", "vce_V"), ("mos_max_V", "mos_v_V")):
        vals = [values[nm] for nm, fig, _ in plan["windowed"] if fig == per]
        assert f[key] == max(vals) and f[key] > min(vals)


@pytest.mark.parametrize("first,second", [(0.31, 0.29), (0.29, 0.31)])
def test_figures_least_swing_over_states_both_orders(first, second):
    desc, plan, values = plan_and_values()
    values.update({"s1_y": 2.0, "s1_yn": 2.0 - first, "s0_y": 2.0 - second, "s0_yn": 2.0})
    f = bench_cml.figures(values, plan)
    assert f["swing_min_V"] == pytest.approx(0.29)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_least_headroom_both_orders(order):
    desc, plan, values = plan_and_values()
    hd = [n for n in plan["names"] if "_hd_" in n]
    assert len(hd) == 4                                        # dut and load tail, two states
    for k, n in enumerate(hd[::order]):
        values[n] = 0.1 * k - 0.05
    f = bench_cml.figures(values, plan)
    assert f["headroom_V"] == pytest.approx(-0.05) == min(f["headroom_dev_V"].values())


def test_ecl_load_pair_vce_apart_greatest_both_orders():
    desc, plan, values = plan_and_values(cell="ecl_buf_x1")
    pair = [n for n, fig, key in plan["windowed"] if fig == "vce_V" and key.startswith(("load.XQ1@", "load.XQ2@"))]
    for order in (1, -1):
        for k, n in enumerate(pair[::order]):
            values[n] = 1.5 + 0.01 * k
        f = bench_cml.figures(values, plan)
        assert f["load_vce_max_V"] == pytest.approx(1.5 + 0.01 * (len(pair) - 1))
        assert not any(k.startswith(("load.XQ1@", "load.XQ2@")) for k in f["vce_V"])
        assert f["vce_max_V"] < 1.5


def test_expected_regions_of_both_benches():
    _, plan, _ = plan_and_values()
    e = plan["expected"]
    assert e["dut.XQ1@A=1"] == e["dut.XQ2@A=0"] == e["load.XQ1@A=1"] == "on"
    assert e["dut.XQ2@A=1"] == e["dut.XQ1@A=0"] == "off"
    _, plan, _ = plan_and_values(cell="ecl_buf_x1")
    e = plan["expected"]
    assert {k.split("@")[0] for k in e} == {f"{s}.XQ{i}" for s in ("dut", "load") for i in (1, 2, 3, 4)} | \
        {"drv.XQ1", "drv.XQ2"}
    assert all(v == "on" for k, v in e.items() if k.split("@")[0].endswith(("XQ3", "XQ4")))
    assert e["drv.XQ1@A=0"] == e["load.XQ1@A=0"] == "off" and e["load.XQ2@A=0"] == "on"


def test_region_from_own_terminal_voltages():
    """A pair device whose VBE is below its partner's comes out off."""
    desc, plan, values = plan_and_values()
    values["s1_vbe_dut_xq1"] = 0.49                           # partner dut.XQ2 at 0.5
    f = bench_cml.figures(values, plan)
    assert f["hbt_region"]["dut.XQ1@A=1"] == "off" and f["hbt_region"]["dut.XQ2@A=1"] == "on"


# ------------------------------------------------------------ operating-point decks
def op_values(plan, icc=1e-10, idd=0.0, vbn=0.0, mos=None):
    v = {"op_icc": icc, "op_idd": idd, "op_vbn": vbn}
    for k, n in enumerate(plan["names"][3:]):
        v[n] = (mos or {}).get(n, 1.0 + 0.01 * k)
    return v


@pytest.mark.parametrize("order", [1, -1])
def test_standby_mos_greatest_both_orders(order):
    _, st = stages("ecl_buf_x1")
    plan = bench_cml.op_plan(st, SPEC, "typical", "standby")
    names = plan["names"][3:]
    vals = {n: 1.0 + 0.1 * k for k, n in enumerate(names[::order])}
    f = bench_cml.standby_figures(op_values(plan, mos=vals), plan)
    top = max(vals, key=vals.get)
    assert f["mos_standby_V"] == {"hv": max(vals.values())}
    assert f["mos_standby_at"]["hv"] == plan["mos"][top][0]
    assert f["istandby_A"] == f["istandby_vcc_A"] + f["istandby_vdd_A"]


@pytest.mark.parametrize("icc,idd,vbn", [(0.0, 0.0, 0.0), (-1e-12, 0.0, 0.0), (1e-9, -1e-15, 0.0),
                                         (math.nan, 0.0, 0.0), (1e-9, 0.0, 0.75), (1e-9, 0.0, math.inf)])
def test_standby_current_refused(icc, idd, vbn):
    _, st = stages()
    plan = bench_cml.op_plan(st, SPEC, "typical", "standby")
    with pytest.raises(sim.SimError):
        bench_cml.standby_figures(op_values(plan, icc, idd, vbn), plan)


def test_supply_off_figures_per_case():
    _, st = stages()
    plans = {d: bench_cml.op_plan(st, SPEC, "slow", d) for d in ("vdd_off", "vcc_off")}
    vals = {"vdd_off": op_values(plans["vdd_off"], mos={"op_mos_dut_xmt": 2.0}),
            "vcc_off": op_values(plans["vcc_off"], mos={"op_mos_load_xmt": 0.5, "op_mos_dut_xmt": 0.1})}
    f = bench_cml.supply_off_figures(vals, plans)
    assert f["mos_supply_off_V"] == {"vdd_off": {"hv": 2.0}, "vcc_off": {"hv": 0.5}}
    assert f["mos_supply_off_at"] == {"vdd_off": {"hv": "dut.XMT"}, "vcc_off": {"hv": "load.XMT"}}
    del vals["vcc_off"]["op_vbn"]
    with pytest.raises(sim.SimError):
        bench_cml.supply_off_figures(vals, plans)


# ------------------------------------------------------------ max rate
@pytest.mark.parametrize("order", [1, -1])
def test_rate_swing_least_both_orders(order):
    peaks = [0.30, 0.25, 0.28, 0.31][::order]
    v = {}
    for k in range(bench_cml.RATE_MEAS_PERIODS):
        v[f"rp{k}"], v[f"rn{k}"] = peaks[k], -peaks[::-1][k] - 0.01
    assert bench_cml.rate_swing(v) == pytest.approx(0.25)
    v["rn0"] = 0.02                                   # an output that does not swing below zero
    assert bench_cml.rate_swing(v) == pytest.approx(-0.02)


def test_max_rate_search_fixed_count_and_result():
    limit, f_max = STEER, 73.4e9
    calls = []

    def swing(rate):
        calls.append(rate)
        return limit * (1 + 0.5 * math.log(f_max / rate))         # falls with the rate
    rate, steps = bench_cml.max_rate_search(swing, limit)
    # a grid of three points, then one point a round: 3 + 8 runs; no bound
    # run, the last bracket lying between two run points
    assert bench_cml.RATE_GRID_HALVINGS == 2 and bench_cml.RATE_ROUND_HALVINGS == 1
    assert len(calls) == len(steps) == 3 + bench_cml.RATE_STEPS - 2 == 11
    assert sorted(calls) == sorted(r for r, _ in steps)
    assert bench_cml.RATE_LO_BPS not in calls and bench_cml.RATE_HI_BPS not in calls
    assert all(s == limit * (1 + 0.5 * math.log(f_max / r)) for r, s in steps)
    ratio = (bench_cml.RATE_HI_BPS / bench_cml.RATE_LO_BPS) ** (1 / 2 ** bench_cml.RATE_STEPS)
    assert f_max / ratio <= rate <= f_max
    assert swing(rate) > limit


def bisection(swing, limit, lo, hi, steps):
    """A sequential bisection of log(rate), both bounds taken as run."""
    for _ in range(steps):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if swing(mid) > limit else (lo, mid)
    return lo


@pytest.mark.parametrize("f_max", [1.001e9, 1.7e9, 9.9e9, 73.4e9, 128.1e9, 255.9e9])
@pytest.mark.parametrize("steps, grid, per_round", [(8, 2, 1), (10, 2, 1), (10, 2, 2), (9, 3, 2), (8, 1, 1)])
def test_max_rate_search_rounds_reach_the_bisection_rate(f_max, steps, grid, per_round):
    """The rounds end on the rate a bisection of as many halvings reaches,
    for a swing that falls with the rate (within rounding of the powers),
    whatever the grid and the points per round; the runs are the rounds'
    points and a bound only where the last bracket ends on it."""
    def swing(rate):
        return STEER * (1 + 0.5 * math.log(f_max / rate))
    lo, hi = bench_cml.RATE_LO_BPS, bench_cml.RATE_HI_BPS
    rate, runs = bench_cml.max_rate_search(swing, STEER, lo, hi, steps, grid, per_round)
    assert rate == pytest.approx(bisection(swing, STEER, lo, hi, steps), rel=1e-12)
    count, left, h = 0, steps, grid
    while left > 0:
        count, left, h = count + 2 ** min(h, left) - 1, left - min(h, left), per_round
    last = (hi / lo) ** (2.0 ** -steps)                # the ratio of the last bracket
    ends = [r for r, _ in runs if r in (lo, hi)]
    assert len(runs) == count + len(ends)
    assert ends == ([lo] if rate == lo else []) + ([hi] if rate * last > hi * (1 - 1e-9) else [])


@pytest.mark.parametrize("f_max, bound", [(1.003e9, "lo"), (255.5e9, "hi")])
def test_max_rate_search_runs_a_bound_only_where_the_bracket_ends(f_max, bound):
    """A max rate in the first or last step of the grid: the bracket ends
    on that bound, which is run (and passes, or fails); the other is not."""
    calls = []

    def swing(rate):
        calls.append(rate)
        return STEER * (1 + 0.5 * math.log(f_max / rate))
    rate, runs = bench_cml.max_rate_search(swing, STEER)
    lo, hi = bench_cml.RATE_LO_BPS, bench_cml.RATE_HI_BPS
    if bound == "lo":
        assert rate == lo and calls.count(lo) == 1 and hi not in calls
        assert runs[-1] == (lo, swing(lo))
    else:
        assert hi in calls and lo not in calls and runs[-1][0] == hi
        assert rate == pytest.approx(hi / (hi / lo) ** (1 / 2 ** bench_cml.RATE_STEPS))


def test_max_rate_search_refuses_bounds():
    with pytest.raises(sim.SimError, match="below the search's lower bound"):
        bench_cml.max_rate_search(lambda r: 0.1, STEER)            # fails at the low bound
    with pytest.raises(sim.SimError, match="above the search's upper bound"):
        bench_cml.max_rate_search(lambda r: 0.3, STEER)            # passes at the high bound
    # just outside each bound: every inner point fails (passes), and so does the bound
    lo, hi = bench_cml.RATE_LO_BPS, bench_cml.RATE_HI_BPS
    with pytest.raises(sim.SimError, match="below the search's lower bound"):
        bench_cml.max_rate_search(lambda r: STEER * (1 + 0.5 * math.log(0.999 * lo / r)), STEER)
    with pytest.raises(sim.SimError, match="above the search's upper bound"):
        bench_cml.max_rate_search(lambda r: STEER * (1 + 0.5 * math.log(1.001 * hi / r)), STEER)


def test_rate_plan_settles_then_measures():
    _, st = stages(rate=True)
    assert [s["name"] for s in st] == ["drv", "dut", "load"]
    for rate in (bench_cml.RATE_LO_BPS, 100e9, bench_cml.RATE_HI_BPS):
        p = bench_cml.rate_plan(st, SPEC, "typical", rate)
        bits = p["bits"]
        assert bits[:4] == (1, 0, 1, 0) and len(bits) % 2 == 0
        settle = len(bits) - 2 * bench_cml.RATE_MEAS_PERIODS
        assert settle >= bench_cml.RATE_SETTLE_BITS and settle / rate >= bench_cml.RATE_SETTLE_S * (1 - 1e-9)
    with pytest.raises(sim.SimError):
        bench_cml.rate_plan(st, SPEC, "typical", 1e15)


# ------------------------------------------------------------ decks
def active(deck):
    """The lines of a deck that are not comments."""
    return [ln.strip() for ln in deck.splitlines() if ln.strip() and not ln.lstrip().startswith("*")]


def test_corner_settings_need_the_loaded_spec():
    cs = sim.corner_settings(SPEC, "typical")
    c = SPEC["supply"]["corners"]["typical"]
    assert cs["vcc"] == c["cml_supply"] and cs["vdd"] == c["cmos_supply"] and cs["itail"] == pytest.approx(4e-4) and cs["temp"] == 27.0
    raw = {"supply": {"corners": {"typical": {"mos": "mos_tt", "hbt": "hbt_typ", "res": "res_typ",
                                              "temp": "27 C", "cml_supply": "2.00 V", "cmos_supply": "1.2 V"}},
                      "cml": {"tail_current": "400 uA", "swing": "300 mV"}}}
    with pytest.raises(sim.SimError):
        sim.corner_settings(raw, "typical")
    with pytest.raises(sim.SimError):
        sim.corner_settings(SPEC, "nocorner")


def test_reference_device_is_the_tail_from_the_cell():
    assert bench_cml.reference_device(load_cell(CELL, SPEC)) == ("sg13_hv_nmos", "w=2.4e-05 l=6e-07 ng=6")
    assert bench_cml.reference_device(load_cell("ecl_buf_x1", SPEC)) == ("sg13_hv_nmos", "w=2.4e-05 l=6e-07 ng=6")


@pytest.mark.parametrize("cell", ["cml_buf_x1", "ecl_buf_x1"])
def test_tran_deck(cell):
    desc, st = stages(cell)
    plan = bench_cml.tran_plan(st, SPEC, "slow")
    act = active(bench_cml.make_deck(st, cell, "slow", plan))
    for lib in ("cornerMOSlv.lib mos_ss", "cornerMOShv.lib mos_ss", "cornerHBT.lib hbt_wcs", "cornerRES.lib res_wcs"):
        assert f".lib {lib}" in act
    c = SPEC["supply"]["corners"]["slow"]
    assert f"VCML vcc 0 {c['cml_supply']:.6g}" in act and f"VCMOS vdd 0 {c['cmos_supply']:.6g}" in act
    assert f".temp {c['temp']:.6g}" in act
    assert "IREF 0 vbn 0.0004" in act and "XMREF vbn vbn 0 0 sg13_hv_nmos w=2.4e-05 l=6e-07 ng=6" in act
    assert "VSLEEP vbn 0 0" not in act and "op" not in act
    assert [ln for ln in act if ln.startswith("tran ")] and [ln for ln in act if ln.startswith(".nodeset")]
    inst = [ln for ln in act if ln.startswith("x")]
    if cell == "cml_buf_x1":
        assert inst == ["xdut a an y yn vbn vcc_dut 0 vdd_dut vdd_dut cml_buf_x1",
                        "xload y yn load_y load_yn vbn vcc 0 vdd vdd cml_buf_x1"]
    else:
        assert inst == ["xdrv a an drv_y drv_yn vbn vcc 0 vdd vdd cml_buf_x1",
                        "xdut drv_y drv_yn y yn vbn vcc_dut 0 vdd_dut vdd_dut ecl_buf_x1",
                        "xload y yn load_y load_yn vbn vcc 0 vdd vdd ecl_buf_x1"]
    assert "let itail_dut = @n.xdut.xmt.nsg13_hv_nmos[ids]" in act


@pytest.mark.parametrize("case,vcc_on,vdd_on", [("standby", True, True), ("vdd_off", True, False),
                                                 ("vcc_off", False, True)])
def test_op_decks(case, vcc_on, vdd_on):
    c = SPEC["supply"]["corners"]["typical"]
    vcc = f"{c['cml_supply']:.6g}" if vcc_on else "0"
    vdd = f"{c['cmos_supply']:.6g}" if vdd_on else "0"
    _, st = stages("ecl_buf_x1")
    plan = bench_cml.op_plan(st, SPEC, "typical", case)
    act = active(bench_cml.make_deck(st, "ecl_buf_x1", "typical", plan))
    assert f"VCML vcc 0 {vcc}" in act and f"VCMOS vdd 0 {vdd}" in act
    assert f"VIN_P a 0 {vcc}" in act and f"VIN_N a 0 {vcc}".replace(" a ", " an ") in act   # driver asleep
    assert "VSLEEP vbn 0 0" in act and "op" in act and "option gmin=1e-18" in act
    assert not [ln for ln in act if ln.split()[0] in ("IREF", "XMREF", ".nodeset", "tran")]
    assert "let op_icc = i(vsense_vcc)" in act and "let op_idd = i(vsense_vdd)" in act
    assert len(plan["mos"]) == 7                              # drv tail, dut and load tail and followers


def test_judge_takes_the_cell_description():
    desc = load_cell(CELL, SPEC)
    assert verdict.judge({"typical": figure()}, SPEC, desc) == []
    bad = figure()
    bad["states"]["A=1"]["Y"], bad["states"]["A=1"]["YN"] = 1.7, 2.0
    assert verdict.judge({"typical": bad}, SPEC, desc) == verdict.judge({"typical": bad}, SPEC, FUNCTION) != []
