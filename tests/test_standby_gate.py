"""The standby gate (nodebridge.standby): the current of one slice from all
supplies with SLEEP low, below standby.slice_max at the slow and the typical
corner.  Planted cases are patches to copies of the committed blocks of
tests/cases/standby (trimmed from the post-layout slice bench's standby
logs of a build): just above the limit at one corner while the other
passes, in both directions and through each supply's term; just below at
both; exactly at the limit (fails: the limit is strict).  A missing corner,
block or number fails."""
import shutil

import pytest

from faults import apply
from nodebridge import standby
from nodebridge.sim import SimError

CASES = __import__("pathlib").Path(__file__).parent / "cases" / "standby"
CORNERS = ("typical", "slow")

PLANTED = {  # patch -> corner that must fail (None: passes)
    None: None,
    "standby_vcc_above_slow.patch": "slow",
    "standby_vcc_above_typical.patch": "typical",
    "standby_vdd_above_slow.patch": "slow",
    "standby_vdd_above_typical.patch": "typical",
    "standby_at_limit_slow.patch": "slow",
    "standby_below_both.patch": None,
}


def figures(folder):
    return {c: standby.figures_from_block((folder / f"{c}.txt").read_text()) for c in CORNERS}


@pytest.mark.parametrize("patch", list(PLANTED), ids=lambda p: p or "unpatched")
def test_planted_standby(patch, spec, tmp_path):
    for c in CORNERS:
        shutil.copy(CASES / f"{c}.txt", tmp_path)
    if patch:
        apply(patch, tmp_path)
    figs = figures(tmp_path)
    fails = standby.judge(figs, spec)
    bad = PLANTED[patch]
    if bad is None:
        assert fails == [], fails
    else:
        assert len(fails) == 1 and f"corner {bad}" in fails[0], fails
        other = [c for c in CORNERS if c != bad]
        assert standby.judge(figs, spec, required=other) == []


def test_committed_blocks_are_below_the_limit_with_margin(spec):
    """The blocks as run: more than ten times below the limit (the margin the
    spec's reasoning states)."""
    for c, f in figures(CASES).items():
        assert f["istandby_A"] < spec["supply"]["standby"]["slice_max"] / 10, (c, f)


def test_missing_corner_fails(spec):
    figs = figures(CASES)
    del figs["slow"]
    with pytest.raises(standby.StandbyError):
        standby.judge(figs, spec)


@pytest.mark.parametrize("value", [float("nan"), None, "1e-9"])
def test_garbled_figure_fails(spec, value):
    figs = figures(CASES)
    figs["typical"]["istandby_vdd_A"] = value
    with pytest.raises(standby.StandbyError):
        standby.judge(figs, spec)


def test_garbled_or_cut_block_fails():
    text = (CASES / "slow.txt").read_text()
    for bad in (text.replace("i_vcc = ", "i_vcc = x"), text.split("NB_BEGIN")[0],
                "\n".join(l for l in text.splitlines() if not l.startswith("i_vdd"))):
        with pytest.raises(SimError):
            standby.figures_from_block(bad)


def test_greater_of_the_supplies_counts_in_both_orders(spec):
    """A supply that sinks current (negative) counts with its magnitude, so
    the total is never less than either term, whichever supply carries it."""
    lim = spec["supply"]["standby"]["slice_max"]
    for vcc, vdd in ((1.01 * lim, -1e-12), (-1e-12, 1.01 * lim)):
        f = {c: {"istandby_vcc_A": 1e-12, "istandby_vdd_A": 1e-12} for c in CORNERS}
        f["slow"] = {"istandby_vcc_A": vcc, "istandby_vdd_A": vdd}
        fails = standby.judge(f, spec)
        assert len(fails) == 1 and "corner slow" in fails[0], fails


def test_build_standby_gate(spec):
    import json
    from conftest import REPO
    r = json.loads((REPO / "build" / "slice" / "07_views" / "results.json").read_text())
    assert r["gates"]["standby"]["pass"], r["gates"]["standby"]
    assert standby.judge(r["figures"], spec) == []
