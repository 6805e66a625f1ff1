"""The standby levels (and the standby currents of a standby table) that the
second benches' compare() judges, one figure at a time, just past its
tolerance (reported, and alone) and just inside it (not reported), with the
second bench's value above and below the main bench's.

The step is tol * |second bench's value| + floor, times (1 + REL) past and
(1 - REL) inside; the main bench's value is moved, so the second bench's
value, on which the tolerance rests, stays as it is.  The step rests on the
tolerances written out in TOL below, not on the modules' tables read at run
time: a table entry raised (or lowered) in a module fails that figure's
cases.  test_every_standby_entry_has_cases fails for a table entry without
cases.

Figures (no build, no ngspice):
* cmos2cml_x1 (xcheck_c2l.compare): the main bench's figures from the
  stored measurement blocks of its typical run (tests/cases/c2l), the same
  dict on both sides (the per-case HBT keys of the second bench are not
  needed: the cell has no HBT).
* cml2cmos_x1 (xcheck_c2c.compare): made-up figures, the standby levels and
  currents of the size of cells/cml2cmos_x1/datasheet.md's typical column;
  the standby VCC current is 0.1 pA here (the cell's is 0) so that its
  relative tolerance counts.
* cml_bias_sleep (xcheck_bias.compare): the main bench's figures from the
  stored measurement block of its typical run (tests/cases/bias).
The CML buffers' comparison (tests/test_xcheck.py compare, on the figures
of nodebridge.crosscheck) judges no standby level and is not covered here."""
import copy
import functools
from pathlib import Path

import pytest

from nodebridge import bench_bias, bench_c2l, xcheck_bias, xcheck_c2c, xcheck_c2l
from nodebridge.sim import parse_measurements
from nodebridge.spec import load_cell, load_spec, steering_limit

SPEC = load_spec()
CASES = Path(__file__).parent / "cases"
# Small enough that a tenfold change of either part of a tolerance (the
# relative part or the floor) moves the bound by more than REL of the step
# on these figures.
REL = 1e-9

# (relative, floor) of each judged figure as the modules state them:
# xcheck_c2l.STANDBY_TOL, xcheck_c2c.STANDBY_TOL, the literal bound of the
# standby input levels in xcheck_c2c.compare, xcheck_bias.COMPARE_TOL with
# xcheck_bias.ABS_FLOOR["V"].
TOL = {
    "cmos2cml": {"Y": (1e-3, 1e-3), "YN": (1e-3, 1e-3), "i_vcc": (0.05, 1e-18), "i_vdd": (0.05, 1e-18)},
    "cml2cmos": {"Y": (0.05, 5e-3), "i_vcc": (0.05, 1e-18), "i_vdd": (0.05, 1e-18)},
    "cml2cmos inputs": {"A": (0.02, 5e-3), "AN": (0.02, 5e-3)},
    "bias": {"vbn_sleep_V": (0.05, 1e-12)},
}


@functools.lru_cache(maxsize=None)
def _c2l_figures() -> dict:
    stored = CASES / "c2l"
    desc = load_cell("cmos2cml_x1", SPEC)
    sts = bench_c2l.stages(desc, SPEC, stored / "cmos2cml_x1_sch.spice", stored / "cml_buf_x1.spice")
    plan = bench_c2l.tran_plan(sts, SPEC, "typical")
    op = bench_c2l.op_plan(sts, SPEC, "typical")
    steer = steering_limit(SPEC["supply"]["cml"]["steer_temp"])
    f = bench_c2l.tran_figures(parse_measurements((stored / "typical" / "tran.txt").read_text(),
                                                  plan["names"]), plan, steer)
    by = {c: parse_measurements((stored / "typical" / f"{bench_c2l._tag(c)}.txt").read_text(), op["names"])
          for c in bench_c2l.CASES}
    return bench_c2l.case_figures(f, by, op)


def _c2c_figures() -> dict:
    return {
        "tpd_rise_s": 1.1e-10, "tpd_fall_s": 0.9e-10, "trise_s": 5e-11, "tfall_s": 4e-11,
        "istandby_vcc_A": 1e-13, "istandby_vdd_A": 1.187e-10, "istandby_A": 1.188e-10,
        "mos_lv_max_V": 1.25, "mos_hv_max_V": 2.2,
        "states": {"A=1": {"Y": 1.2, "i_vcc": 0.0, "i_vdd": 2e-4},
                   "A=0": {"Y": 1e-6, "i_vcc": 0.0, "i_vdd": 2.1e-4}},
        "standby": {"Y": 6.889e-08, "i_vcc": 1e-13, "i_vdd": 1.187e-10},
        "standby_inputs_V": {"A": 1.9, "AN": 1.9},
        "driver": "ecl_buf_x1 netlist",
    }


@functools.lru_cache(maxsize=None)
def _bias_figures() -> dict:
    return bench_bias.figures_from_log((CASES / "bias" / "typical.txt").read_text(), "typical", SPEC)


# kind -> (main bench's figures, compare)
KINDS = {
    "cmos2cml": (_c2l_figures, lambda m, s: xcheck_c2l.compare(m, s, max_rate=False)),
    "cml2cmos": (_c2c_figures, xcheck_c2c.compare),
    "bias": (_bias_figures, xcheck_bias.compare),
}

# (kind, tolerance group, path of the figure in the dict, start of its line in compare's answer)
ITEMS = ([("cmos2cml", "cmos2cml", ("standby", st, k), f"standby[{st}][{k}]:")
          for st in ("A=0", "A=1") for k in TOL["cmos2cml"]]
         + [("cml2cmos", "cml2cmos", ("standby", k), f"standby[{k}]:") for k in TOL["cml2cmos"]]
         + [("cml2cmos", "cml2cmos inputs", ("standby_inputs_V", p), f"standby_inputs_V[{p}]:")
            for p in TOL["cml2cmos inputs"]]
         + [("bias", "bias", ("vbn_sleep_V",), "vbn_sleep_V:")])


def _moved(kind, group, path, second_above: bool, factor: float):
    """(main, second): the main bench's value at path moved by the step
    times factor, below the second bench's value (second_above) or above it."""
    main = copy.deepcopy(KINDS[kind][0]())
    second = copy.deepcopy(main)
    *up, last = path
    m = main
    for k in up:
        m = m[k]
    b = m[last]
    tol, floor = TOL[group][last]
    step = (tol * abs(b) + floor) * factor
    m[last] = b - step if second_above else b + step
    return main, second


def test_unmoved_figures_agree():
    for kind, (figures, compare) in KINDS.items():
        main = figures()
        assert compare(main, copy.deepcopy(main)) == [], kind


def test_every_standby_entry_has_cases():
    assert set(xcheck_c2l.STANDBY_TOL) == set(TOL["cmos2cml"])
    assert set(xcheck_c2c.STANDBY_TOL) == set(TOL["cml2cmos"])
    assert set(_c2c_figures()["standby_inputs_V"]) == set(TOL["cml2cmos inputs"])
    assert set(_c2l_figures()["standby"]) == {"A=0", "A=1"}


@pytest.mark.parametrize("second_above", [True, False], ids=["second_above", "second_below"])
@pytest.mark.parametrize("kind,group,path,line", ITEMS, ids=[f"{i[0]}:{'/'.join(i[2])}" for i in ITEMS])
def test_just_past_the_tolerance_is_reported_alone(kind, group, path, line, second_above):
    main, second = _moved(kind, group, path, second_above, 1 + REL)
    bad = KINDS[kind][1](main, second)
    assert len(bad) == 1 and bad[0].startswith(line), bad


@pytest.mark.parametrize("second_above", [True, False], ids=["second_above", "second_below"])
@pytest.mark.parametrize("kind,group,path,line", ITEMS, ids=[f"{i[0]}:{'/'.join(i[2])}" for i in ITEMS])
def test_just_inside_the_tolerance_is_not_reported(kind, group, path, line, second_above):
    main, second = _moved(kind, group, path, second_above, 1 - REL)
    assert KINDS[kind][1](main, second) == []
