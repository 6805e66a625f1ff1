"""verdict.judge_c2c (kind cml2cmos) on made-up figures of two corners: every
term just past its limit at one corner (that corner fails, the other passes)
and just inside it (both pass), each corner in turn; the greatest of the
awake MOS voltages taken whatever the order of the devices."""
import copy

import pytest

from nodebridge import verdict
from nodebridge.spec import load_cell, load_spec

SPEC = load_spec()
CELL = load_cell("cml2cmos_x1", SPEC)
CORNERS = ("typical", "slow")
LIM = SPEC["supply"]["limits"]
I_MAX = SPEC["supply"]["standby"]["slice_max"]
REL = 1e-6          # "just past" / "just inside": one part in a million of the limit


def vdd(corner):
    return SPEC["supply"]["corners"][corner]["cmos_supply"]


def good(corner):
    """Figures of one corner that pass every term with margin."""
    v = vdd(corner)
    return {
        "states": {"A=1": {"Y": v, "i_vcc": 0.0, "i_vdd": 2e-4},
                   "A=0": {"Y": 0.0, "i_vcc": 0.0, "i_vdd": 2e-4}},
        "standby": {"Y": 0.0, "i_vcc": 0.0, "i_vdd": 1e-10},
        "mos_v_V": {"dut.XMN1@A=1": 1.3, "dut.XMN1@A=0": 1.2, "dut.XMIP@A=1": 1.2,
                    "dut.XMIP@A=0": 1.1},
        "mos_model": {"dut.XMN1": "sg13_hv_nmos", "dut.XMIP": "sg13_lv_pmos"},
        "mos_standby_V": {"lv": 1.2, "hv": 2.0},
        "mos_supply_off_V": {"vdd_off": {"lv": 0.0, "hv": 2.0}, "vcc_off": {"lv": 1.2, "hv": 1.2}},
        "istandby_vcc_A": 0.0, "istandby_vdd_A": 1e-10, "istandby_A": 1e-10,
        "tpd_rise_s": 1e-10, "tpd_fall_s": 1e-10, "trise_s": 5e-11, "tfall_s": 4e-11,
    }


def judged(bad_corner, setter):
    figs = {c: good(c) for c in CORNERS}
    setter(figs[bad_corner], bad_corner)
    return verdict.judge_c2c(figs, SPEC, CELL)


def _set(path):
    """A setter of the figure at path (keys) to a value computed from the corner."""
    def outer(value_of):
        def setter(fig, corner):
            d = fig
            for k in path[:-1]:
                d = d[k]
            d[path[-1]] = value_of(corner)
        return setter
    return outer


# term -> (path, value just past the limit, value just inside it, failure word)
TERMS = {
    "function A=1": (("states", "A=1", "Y"), lambda c: 0.9 * vdd(c) * (1 - REL),
                     lambda c: 0.9 * vdd(c) * (1 + REL), "function A=1"),
    "function A=0": (("states", "A=0", "Y"), lambda c: 0.1 * vdd(c) * (1 + REL),
                     lambda c: 0.1 * vdd(c) * (1 - REL), "function A=0"),
    "standby Y": (("standby", "Y"), lambda c: 0.1 * vdd(c) * (1 + REL),
                  lambda c: 0.1 * vdd(c) * (1 - REL), "standby Y"),
    "awake lv": (("mos_v_V", "dut.XMIP@A=0"), lambda c: LIM["mos_lv_max"] * (1 + REL),
                 lambda c: LIM["mos_lv_max"], "MOS"),
    "awake hv": (("mos_v_V", "dut.XMN1@A=0"), lambda c: LIM["mos_hv_max"] * (1 + REL),
                 lambda c: LIM["mos_hv_max"], "MOS"),
    "standby lv": (("mos_standby_V", "lv"), lambda c: LIM["mos_lv_max"] * (1 + REL),
                   lambda c: LIM["mos_lv_max"], "MOS"),
    "standby hv": (("mos_standby_V", "hv"), lambda c: LIM["mos_hv_max"] * (1 + REL),
                   lambda c: LIM["mos_hv_max"], "MOS"),
    "vdd_off lv": (("mos_supply_off_V", "vdd_off", "lv"), lambda c: LIM["mos_lv_max"] * (1 + REL),
                   lambda c: LIM["mos_lv_max"], "MOS"),
    "vdd_off hv": (("mos_supply_off_V", "vdd_off", "hv"), lambda c: LIM["mos_hv_max"] * (1 + REL),
                   lambda c: LIM["mos_hv_max"], "MOS"),
    "vcc_off lv": (("mos_supply_off_V", "vcc_off", "lv"), lambda c: LIM["mos_lv_max"] * (1 + REL),
                   lambda c: LIM["mos_lv_max"], "MOS"),
    "vcc_off hv": (("mos_supply_off_V", "vcc_off", "hv"), lambda c: LIM["mos_hv_max"] * (1 + REL),
                   lambda c: LIM["mos_hv_max"], "MOS"),
    "istandby vdd": (("istandby_vdd_A",), lambda c: I_MAX, lambda c: I_MAX * (1 - REL), "istandby"),
    "istandby vcc": (("istandby_vcc_A",), lambda c: I_MAX - 0.5e-10, lambda c: I_MAX * (1 - REL) - 1e-10,
                     "istandby"),
    **{f"delay {k}": ((k,), lambda c: 0.0, lambda c: 1e-15, "delay")
       for k in verdict.C2C_DELAYS},
}


@pytest.mark.parametrize("bad", CORNERS)
@pytest.mark.parametrize("term", sorted(TERMS))
def test_just_past_the_limit_fails_that_corner_alone(term, bad):
    path, past, _, word = TERMS[term]
    fails = judged(bad, _set(path)(past))
    other = next(c for c in CORNERS if c != bad)
    assert len(fails) == 1, fails
    assert fails[0].startswith(word) and f"corner {bad}" in fails[0], fails
    assert f"corner {other}" not in fails[0]


@pytest.mark.parametrize("bad", CORNERS)
@pytest.mark.parametrize("term", sorted(TERMS))
def test_just_inside_the_limit_passes(term, bad):
    path, _, inside, _ = TERMS[term]
    assert judged(bad, _set(path)(inside)) == []


def test_all_good_passes():
    assert verdict.judge_c2c({c: good(c) for c in CORNERS}, SPEC, CELL) == []


@pytest.mark.parametrize("ox,dev,model,lim", [("lv", "dut.XMIN", "sg13_lv_nmos", "mos_lv_max"),
                                              ("hv", "dut.XMT", "sg13_hv_nmos", "mos_hv_max")])
@pytest.mark.parametrize("first_high", [True, False])
@pytest.mark.parametrize("over", [True, False])
def test_awake_mos_greatest_in_either_order(ox, dev, model, lim, first_high, over):
    """Two devices of one oxide, unequal: the judged value is the greater one,
    whichever comes first in the figures."""
    hi = LIM[lim] * (1 + REL) if over else LIM[lim] * (1 - REL)
    lo = 0.5
    figs = {c: good(c) for c in CORNERS}
    f = figs["slow"]
    f["mos_model"][dev] = model
    old = {k: v for k, v in f["mos_v_V"].items()}
    f["mos_v_V"].clear()
    pairs = [(f"{dev}@A=1", hi), (f"{dev}@A=0", lo)]
    if not first_high:
        pairs.reverse()
    f["mos_v_V"].update(pairs)
    f["mos_v_V"].update(old)
    fails = verdict.judge_c2c(figs, SPEC, CELL)
    if over:
        assert len(fails) == 1 and fails[0].startswith("MOS: corner slow") and dev in fails[0], fails
    else:
        assert fails == []


def test_delay_missing_fails():
    figs = {c: good(c) for c in CORNERS}
    del figs["typical"]["tpd_rise_s"]
    fails = verdict.judge_c2c(figs, SPEC, CELL)
    assert len(fails) == 1 and fails[0].startswith("delay: corner typical"), fails


@pytest.mark.parametrize("drop", ["mos_standby_V", "istandby_vdd_A", "standby", "states"])
def test_missing_figure_raises(drop):
    figs = {c: good(c) for c in CORNERS}
    del figs["slow"][drop]
    with pytest.raises((KeyError, ValueError)):
        verdict.judge_c2c(figs, SPEC, CELL)


def test_non_finite_raises():
    figs = {c: good(c) for c in CORNERS}
    figs["slow"]["mos_standby_V"]["lv"] = float("nan")
    with pytest.raises(ValueError):
        verdict.judge_c2c(figs, SPEC, CELL)


def test_no_corner_raises():
    with pytest.raises(ValueError):
        verdict.judge_c2c({}, SPEC, CELL)


def test_standby_level_follows_cell_toml():
    """A cell whose standby Y is "1" fails a standby Y of 0 V."""
    cell = copy.deepcopy(CELL)
    cell["standby"] = {"Y": "1"}
    fails = verdict.judge_c2c({c: good(c) for c in CORNERS}, SPEC, cell)
    assert sorted(f.split(":")[0] for f in fails) == ["standby Y", "standby Y"]
