"""Each datasheet figure of every CML-kind cell (cell.toml kind "cml" or
"ecl", in the build order nodebridge.build.CELLS) at every corner column
against the independent second bench (nodebridge.crosscheck, run on the same
netlist in the same build: results.json "xcheck").

Tolerances (relative to the second bench's value), each from a measured
difference between the two methods (second bench on the schematic netlists,
typical and slow) and small enough to catch a figure off by a factor of 2:
  2 %  swing_min_V, itail_A, power_W: op runs against transient plateaus; a
       plateau 1 ns after an edge was within 0.18 % of the op (ecl_buf_x1)
  2 %  istandby_*: op runs both; GMIN moves the sub-pA typical figure: 1e-15 S
       gave 1.9 % (cml_buf_x1) and 2.1 % (ecl_buf_x1) more than 1e-18 S, the
       second bench's (converged within 0.015 % against 1e-21 S)
  2 %  vbc_max_V, vce_max_V, mos_*_max_V: maxima over a transient; the main
       bench's 2 ps maximum step against this bench's 0.2 ps moved them by up
       to 1.2 % (cml_buf_x1, typical)
  2 %  headroom_V, with 5 mV absolute: op against plateau; the figure is a
       difference of two voltages and comes near zero (ecl_buf_x1's load
       tail, slow corner), where a relative bound alone would ask for
       equality.  The main bench's plateau of the ECL-level load's tail had
       not settled to the op within 3.2 mV (46.4 mV at A=1, 49.1 mV at A=0,
       op 49.6 mV in both; build of 2026-12-17, slow corner): 5 mV holds
       that and still catches a factor of 2 or the greatest taken for the
       least (0.74 V)
  5 %  tpd_rise_s, tpd_fall_s: the main bench's time step moved them by 1.3 %
 10 %  trise_s, tfall_s: the main bench's time step moved cml_buf_x1's 3.1 ps
       fall time by 5.8 %
  5 %  max_rate_bps: bisection (its result the highest passing rate, up to
       0.6 % under the crossing) against a fixed list of rates with
       log-linear interpolation (0.05 % from a 1 Gb/s grid, cml_buf_x1 typical)

Planted comparison faults (a factor of 2, a swapped rise and fall or VCC and
VDD, a least taken for a greatest and the reverse) must be caught at every
column; where a cell's own figures make one invisible, the case is a listed
miss (tests/known_misses.toml) with its measured reason, and a listed miss
caught at every column is a stale row that fails."""
import json
import tomllib
from pathlib import Path

import pytest

from nodebridge import views
from nodebridge.build import CELLS
from nodebridge.spec import load_cell, load_spec

REPO = Path(__file__).resolve().parents[1]
SPEC = load_spec()
CML_CELLS = [c for c in CELLS if load_cell(c, SPEC)["kind"] in ("cml", "ecl")]
STATIC = ("swing_min_V", "itail_A", "power_W", "istandby_A", "istandby_vcc_A", "istandby_vdd_A",
          "vbc_max_V", "vce_max_V", "mos_lv_max_V", "mos_hv_max_V", "headroom_V")
TOL = {**{k: 0.02 for k in STATIC},
       "tpd_rise_s": 0.05, "tpd_fall_s": 0.05, "trise_s": 0.10, "tfall_s": 0.10,
       "max_rate_bps": 0.05}
ABS = {"headroom_V": 5e-3}
MOS_MODELS = {"sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv", "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv"}
MISSES = {m["id"] for m in tomllib.loads((REPO / "tests" / "known_misses.toml").read_text())["miss"]}
COLUMNS = ["typical", "slow", "typical (schematic)", "slow (schematic)"]


def compare(sheet, xcheck):
    """Figures of one corner whose difference exceeds the tolerance."""
    bad = []
    for key in sheet:
        if key not in TOL:
            bad.append(f"{key}: no tolerance, not compared")
            continue
        if key not in xcheck:
            bad.append(f"{key}: not measured by the second bench")
            continue
        a, b = sheet[key], xcheck[key]
        if not abs(a - b) <= max(TOL[key] * abs(b), ABS.get(key, 0.0)):
            bad.append(f"{key}: datasheet {a:.4g}, second bench {b:.4g}")
    return bad


def least(per: dict) -> float:
    """The smallest value of {key: value}."""
    if not per:
        raise ValueError("no values")
    return min(per.values())


def greatest(per: dict) -> float:
    """The largest value of {key: value}."""
    if not per:
        raise ValueError("no values")
    return max(per.values())


def of_oxide(per: dict, models: dict, ox: str) -> dict:
    """Entries "<stage>.<instance>@<state>" of per whose MOS (models:
    {"<stage>.<instance>": model}, the main bench's mos_model) is of oxide
    ox ("lv", "hv")."""
    out = {}
    for k, v in per.items():
        dev = k.split("@")[0]
        if dev not in models:
            raise KeyError(f"{k}: no model for {dev}")
        if MOS_MODELS.get(models[dev]) == ox:
            out[k] = v
    return out


def sheet_of(cell):
    p = REPO / "cells" / cell / "datasheet.md"
    if not p.is_file():
        pytest.fail(f"{cell}: no committed datasheet {p}")
    return views.read_datasheet(p.read_text(), load_cell(cell, SPEC)["kind"])


def results_of(cell):
    p = REPO / "build" / cell / "07_views" / "results.json"
    if not p.is_file():
        pytest.fail(f"{cell}: no build results {p}: run `make cells` first")
    return json.loads(p.read_text())


def run_of(results, column):
    """(bench figures, second-bench figures) of a datasheet column."""
    corner, *level = column.split()
    res = results["schematic"] if level else results
    if corner not in res["figures"] or corner not in res["xcheck"]:
        pytest.fail(f"column {column}: no bench or second-bench figures in the build")
    return res["figures"][corner], res["xcheck"][corner]


def test_cml_kind_cells_are_both_buffers():
    assert CML_CELLS == ["cml_buf_x1", "ecl_buf_x1"]


@pytest.mark.parametrize("cell", CML_CELLS)
def test_every_datasheet_figure_is_compared(cell):
    for c, figs in sheet_of(cell).items():
        assert set(figs) <= set(TOL), f"{cell} {c}: figures without a comparison {sorted(set(figs) - set(TOL))}"
        assert figs, f"{cell} {c}: no figures"


@pytest.mark.parametrize("cell", CML_CELLS)
def test_datasheet_columns(cell):
    assert list(sheet_of(cell)) == COLUMNS


@pytest.mark.parametrize("cell", CML_CELLS)
@pytest.mark.parametrize("column", COLUMNS)
def test_datasheet_agrees_with_second_bench(cell, column):
    assert compare(sheet_of(cell)[column], run_of(results_of(cell), column)[1]) == []


@pytest.mark.parametrize("cell", CML_CELLS)
@pytest.mark.parametrize("column", COLUMNS)
def test_datasheet_is_this_builds(cell, column):
    """The committed datasheet holds the figures this build made (4 digits)."""
    built = views.headline(run_of(results_of(cell), column)[0], load_cell(cell, SPEC)["kind"])
    for k, v in sheet_of(cell)[column].items():
        assert v == pytest.approx(built[k], rel=1e-3, abs=0), k


def faults(cell, sheet_c, fig_c, x_c):
    """(id, faulty copy of the corner's datasheet figures) for every planted
    comparison fault; fig_c are the main bench's figures of the column (its
    per-state and per-device values), x_c the second bench's."""
    desc = load_cell(cell, SPEC)
    pre = f"xcheck:{cell}"
    out = [(f"{pre}:{k}:x2", {**sheet_c, k: 2 * sheet_c[k]}) for k in sheet_c]

    def swap(tag, a, b):
        if a in sheet_c and b in sheet_c:
            out.append((f"{pre}:{tag}:swap", {**sheet_c, a: sheet_c[b], b: sheet_c[a]}))
    swap("tpd", "tpd_rise_s", "tpd_fall_s")
    swap("trise", "trise_s", "tfall_s")
    swap("istandby", "istandby_vcc_A", "istandby_vdd_A")
    y, yn = desc["outputs"]
    swings = {s: abs(v[y] - v[yn]) for s, v in fig_c["states"].items()}
    out.append((f"{pre}:swing_min_V:minmax", {**sheet_c, "swing_min_V": greatest(swings)}))
    for key, per in (("vbc_max_V", fig_c["vbc_V"]), ("vce_max_V", fig_c["vce_V"])):
        out.append((f"{pre}:{key}:minmax", {**sheet_c, key: least(per)}))
    for ox in ("lv", "hv"):
        key = f"mos_{ox}_max_V"
        if key in sheet_c:
            out.append((f"{pre}:{key}:minmax",
                        {**sheet_c, key: least(of_oxide(fig_c["mos_v_V"], fig_c["mos_model"], ox))}))
    if "headroom_V" in sheet_c:
        out.append((f"{pre}:headroom_V:minmax", {**sheet_c, "headroom_V": greatest(x_c["headroom_per_V"])}))
    return out


@pytest.mark.parametrize("cell", CML_CELLS)
@pytest.mark.parametrize("column", COLUMNS)
def test_comparison_catches_planted_faults(cell, column):
    wrong = []
    figs, xcheck = run_of(results_of(cell), column)
    for fid, faulty in faults(cell, sheet_of(cell)[column], figs, xcheck):
        if not compare(faulty, xcheck) and fid not in MISSES:
            wrong.append(f"{fid}: not caught and not a listed miss")
    assert wrong == []


def test_listed_misses_are_still_missed():
    """A listed miss that is caught at every column is a stale row; each
    listed crosscheck miss names a planted fault of a CML-kind cell."""
    for fid in (m for m in MISSES if m.startswith("xcheck:")):
        cell = fid.split(":")[1]
        assert cell in CML_CELLS, f"{fid}: no CML-kind cell {cell}"
        sheet, results = sheet_of(cell), results_of(cell)
        caught = []
        for c in COLUMNS:
            figs, xcheck = run_of(results, c)
            caught += [bool(compare(dict(f), xcheck)) for i, f in faults(cell, sheet[c], figs, xcheck) if i == fid]
        assert caught and not all(caught), f"{fid}: listed as a miss but caught at every column"


# ------------------------------------------------ the comparison itself ----

def test_least_and_greatest_on_unequal_values_in_both_orders():
    per = {"dut.Q1@A=1": 0.30, "load.Q2@A=0": 0.34, "dut.Q2@A=0": -0.49}
    for items in (list(per.items()), list(per.items())[::-1]):
        assert least(dict(items)) == -0.49
        assert greatest(dict(items)) == 0.34
    with pytest.raises(ValueError):
        least({})
    with pytest.raises(ValueError):
        greatest({})


def test_of_oxide_picks_devices_by_model():
    models = {"dut.XMT": "sg13_hv_nmos", "load.XMS": "sg13_lv_nmos", "dut.XMS": "sg13_lv_nmos"}
    per = {"dut.XMT@A=1": 1.2, "load.XMS@A=0": 1.5, "dut.XMS@A=1": 0.9}
    assert of_oxide(per, models, "hv") == {"dut.XMT@A=1": 1.2}
    assert of_oxide(per, models, "lv") == {"load.XMS@A=0": 1.5, "dut.XMS@A=1": 0.9}
    assert least(of_oxide(per, models, "lv")) == 0.9 and greatest(of_oxide(per, models, "lv")) == 1.5
    with pytest.raises(KeyError):
        of_oxide({"dut.XMX@A=1": 1.0}, models, "hv")


def synthetic_ref():
    ref = {k: 1.0 for k in TOL}
    ref.update(trise_s=16e-12, tfall_s=4e-12, tpd_rise_s=6e-12, tpd_fall_s=4e-12,
               istandby_vcc_A=2e-10, istandby_vdd_A=3e-12, istandby_A=2.03e-10,
               headroom_V=0.069, max_rate_bps=65e9)
    return ref


def test_comparison_on_unequal_synthetic_figures():
    """Independent of a cell's symmetry: a swap, a doubling, a halving and a
    min-for-max fail, in both directions."""
    ref = synthetic_ref()
    assert compare(dict(ref), ref) == []
    assert compare({**ref, "trise_s": 4e-12, "tfall_s": 16e-12}, ref)
    assert compare({**ref, "tpd_rise_s": 4e-12, "tpd_fall_s": 6e-12}, ref)
    assert compare({**ref, "istandby_vcc_A": 3e-12, "istandby_vdd_A": 2e-10}, ref)
    for k in TOL:
        assert compare({**ref, k: 2 * ref[k]}, ref), k
        assert compare({**ref, k: ref[k] / 2}, ref), k
    assert compare({**ref, "vbc_max_V": 0.5}, ref)
    assert compare({**ref, "swing_min_V": 2.0}, ref)


def test_comparison_tolerance_edges():
    ref = synthetic_ref()
    # within: tpd 4 % off, trise 9 % off, max rate 4 % off, headroom 0.9 mV off
    assert compare({**ref, "tpd_rise_s": 6e-12 * 1.04, "trise_s": 16e-12 * 0.91,
                    "max_rate_bps": 65e9 * 1.04, "headroom_V": 0.0699}, ref) == []
    # beyond
    assert compare({**ref, "tpd_rise_s": 6e-12 * 1.06}, ref)
    assert compare({**ref, "tfall_s": 4e-12 * 1.11}, ref)
    assert compare({**ref, "swing_min_V": 1.021}, ref)
    assert compare({**ref, "max_rate_bps": 65e9 * 0.94}, ref)
    # headroom near zero: the 5 mV floor (the larger of it and 2 %)
    near0 = {**ref, "headroom_V": 0.0464}
    assert compare({**near0, "headroom_V": 0.0496}, near0) == []
    assert compare({**near0, "headroom_V": 0.0515}, near0)
    assert compare({**near0, "headroom_V": 0.0928}, near0)
    assert compare({**near0, "headroom_V": -0.0464}, near0)


def test_figure_without_tolerance_or_measurement_is_reported():
    ref = synthetic_ref()
    assert compare({**ref, "nokey_V": 1.0}, ref) == ["nokey_V: no tolerance, not compared"]
    assert compare(ref, {k: v for k, v in ref.items() if k != "itail_A"}) == \
        ["itail_A: not measured by the second bench"]
