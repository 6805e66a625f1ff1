"""Each datasheet figure against the independent second bench
(nodebridge.crosscheck, run on the same extracted netlist in this build).

The committed datasheet (cells/<cell>/datasheet.md) is compared with the
build's second bench: static figures within 2 %, timing within 10 %.  The
comparison must catch a figure off by a factor of 2, a swapped rise and
fall, and a least taken for a greatest; where a cell's own symmetry makes a
fault invisible, the case is a listed miss (tests/known_misses.toml)."""
import tomllib
from pathlib import Path

import pytest

from nodebridge import views

REPO = Path(__file__).resolve().parents[1]
STATIC = ("swing_min_V", "itail_A", "power_W", "istandby_A", "vbc_max_V", "vce_max_V", "mos_max_V")
TIMING = ("tpd_rise_s", "tpd_fall_s", "trise_s", "tfall_s")
TOL = {**{k: 0.02 for k in STATIC}, **{k: 0.10 for k in TIMING}}
MISSES = {m["id"] for m in tomllib.loads((REPO / "tests" / "known_misses.toml").read_text())["miss"]}


def compare(sheet, xcheck):
    """Figures of one corner whose relative difference exceeds the tolerance."""
    bad = []
    for key, tol in TOL.items():
        a, b = sheet[key], xcheck[key]
        if not abs(a - b) <= tol * abs(b):
            bad.append(f"{key}: datasheet {a:.4g}, second bench {b:.4g}")
    return bad


@pytest.fixture(scope="module")
def sheet():
    return views.read_datasheet((REPO / "cells" / "cml_buf_x1" / "datasheet.md").read_text())


def test_every_datasheet_figure_is_compared(sheet):
    for c, figs in sheet.items():
        assert set(figs) == set(TOL), f"{c}: datasheet figures {sorted(figs)} vs compared {sorted(TOL)}"


COLUMNS = ["typical", "slow", "typical (schematic)", "slow (schematic)"]


def run_of(results, column):
    """(bench figures, second-bench figures) of a datasheet column."""
    corner, *level = column.split()
    res = results["schematic"] if level else results
    return res["figures"][corner], res["xcheck"][corner]


def test_datasheet_columns(sheet):
    assert list(sheet) == COLUMNS


@pytest.mark.parametrize("column", COLUMNS)
def test_datasheet_agrees_with_second_bench(sheet, results, column):
    assert compare(sheet[column], run_of(results, column)[1]) == []


@pytest.mark.parametrize("column", COLUMNS)
def test_datasheet_is_this_builds(sheet, results, column):
    """The committed datasheet holds the figures this build made (4 digits)."""
    built = views.headline(run_of(results, column)[0])
    for k, v in sheet[column].items():
        assert v == pytest.approx(built[k], rel=1e-3), k


def faults(sheet_c, fig_c):
    """(id, faulty copy of the corner's datasheet figures) for every planted comparison fault."""
    out = []
    for k in TOL:
        out.append((f"xcheck:{k}:x2", {**sheet_c, k: 2 * sheet_c[k]}))
    out.append(("xcheck:tpd:swap", {**sheet_c, "tpd_rise_s": sheet_c["tpd_fall_s"], "tpd_fall_s": sheet_c["tpd_rise_s"]}))
    out.append(("xcheck:trise:swap", {**sheet_c, "trise_s": sheet_c["tfall_s"], "tfall_s": sheet_c["trise_s"]}))
    swings = [abs(s["Y"] - s["YN"]) for s in fig_c["states"].values()]
    out.append(("xcheck:swing_min_V:minmax", {**sheet_c, "swing_min_V": max(swings)}))
    for key, per in (("vbc_max_V", "vbc_V"), ("vce_max_V", "vce_V"), ("mos_max_V", "mos_v_V")):
        out.append((f"xcheck:{key}:minmax", {**sheet_c, key: min(fig_c[per].values())}))
    return out


@pytest.mark.parametrize("column", COLUMNS)
def test_comparison_catches_planted_faults(sheet, results, column):
    wrong = []
    figs, xcheck = run_of(results, column)
    for fid, faulty in faults(sheet[column], figs):
        caught = bool(compare(faulty, xcheck))
        if not caught and fid not in MISSES:
            wrong.append(f"{fid}: not caught and not a listed miss")
    assert wrong == []


def test_listed_misses_are_still_missed(sheet, results):
    """A listed miss that is caught at every corner is a stale row."""
    for fid in MISSES:
        caught = [bool(compare(dict(f), run_of(results, c)[1]))
                  for c in COLUMNS
                  for i, f in faults(sheet[c], run_of(results, c)[0]) if i == fid]
        assert caught and not all(caught), f"{fid}: listed as a miss but caught at every corner"


def test_comparison_on_unequal_synthetic_figures():
    """Independent of this cell's symmetry: a swap, a doubling and a min-for-max fail."""
    ref = {k: 1.0 for k in TOL}
    ref.update(trise_s=16e-12, tfall_s=4e-12, tpd_rise_s=6e-12, tpd_fall_s=4e-12)
    assert compare(dict(ref), ref) == []
    assert compare({**ref, "trise_s": 4e-12, "tfall_s": 16e-12}, ref)
    assert compare({**ref, "tpd_rise_s": 4e-12, "tpd_fall_s": 6e-12}, ref)
    assert compare({**ref, "vbc_max_V": 0.5}, ref)
    assert compare({**ref, "swing_min_V": 2.0}, ref)
