"""Bias bench of cml_bias_sleep (nodebridge.bench_bias), its verdict
(nodebridge.verdict.judge_bias) and its second bench (nodebridge.xcheck_bias).

Planted faults:
* patches to copies of real measurement blocks (tests/cases/bias, trimmed
  from the ngspice logs of schematic-level runs): every check's figure just
  past its limit fails that corner alone and just inside passes, at each CI
  corner in turn;
* a missing or garbled block fails;
* patches to a copy of the xschem netlist of cml_bias_sleep: the sleep
  switch's gate or the pull-down's gate left open or tied off.
The two benches run on the xschem netlists of both cells at both CI corners
and must agree, tightly enough to catch any figure doubled and the awake and
asleep values swapped."""
import math
import shutil
from pathlib import Path

import pytest

from faults import PATCHES, REPO, apply
from nodebridge import bench_bias, schematic, verdict, xcheck_bias
from nodebridge.sim import SimError
from nodebridge.spec import load_cell

CASES = Path(__file__).parent / "cases" / "bias"
CORNERS = ("typical", "slow")

# patch -> (corner whose verdict must fail, check named by every failure line); None: all pass
PLANTED = {None: None}
for _c in CORNERS:
    PLANTED.update({
        f"bias_vbn_sleep_above_{_c}.patch": (_c, "vbn_sleep"),
        f"bias_vbn_sleep_below_{_c}.patch": None,
        f"bias_tail_off_above_{_c}.patch": (_c, "tail_off"),
        f"bias_tail_off_below_{_c}.patch": None,
        f"bias_itail_above_{_c}.patch": (_c, "itail"),
        f"bias_itail_below_top_{_c}.patch": None,
        f"bias_itail_below_{_c}.patch": (_c, "itail"),
        f"bias_itail_above_bottom_{_c}.patch": None,
        f"bias_swing_below_{_c}.patch": (_c, "swing"),
        f"bias_swing_above_{_c}.patch": None,
        f"bias_mos_above_{_c}.patch": (_c, "MOS"),
        f"bias_mos_at_{_c}.patch": None,
        f"bias_supply_off_above_{_c}.patch": (_c, "MOS"),
        f"bias_supply_off_at_{_c}.patch": None,
        f"bias_standby_above_{_c}.patch": (_c, "standby"),
        f"bias_standby_below_{_c}.patch": None,
        f"bias_wake_unmeasured_{_c}.patch": (_c, "timing"),
    })

# netlist patch -> checks whose lines the verdict must give at corner typical,
# or the text the bench's SimError must hold
NETLIST_FAULTS = {
    "bias_nl_msw_gate_open.patch": "XMSW: msw_g",
    "bias_nl_mpd_gate_open.patch": "XMPD: mpd_g",
    # the switch always on: asleep, MPD holds VBN at 0.59 V against the
    # reference current and the tail leaks 2.84 uA, 0.74 % of its awake
    # 383 uA (typical, schematic level, 2 x 9.75 um reference, 2026-12-18),
    # so the turn-off time (tail below 1 % of awake) is measured and the
    # timing term passes; with the 19 um reference the leak stayed above 1 %
    # and the timing term failed too
    "bias_nl_msw_gate_vss.patch": {"vbn_sleep", "tail_off", "standby"},
    "bias_nl_msw_gate_vcc.patch": {"itail", "swing", "timing"},
    "bias_nl_mpd_gate_vss.patch": {"vbn_sleep"},
    "bias_nl_mpd_gate_vcc.patch": {"itail", "swing"},
}


def block_figures(folder: Path, spec, corners=CORNERS) -> dict:
    return {c: bench_bias.figures_from_log((folder / f"{c}.txt").read_text(), c, spec)
            for c in corners}


# ------------------------------------------------------ measurement blocks
def test_every_bias_patch_is_planted():
    on_disk = {p.name for p in PATCHES.glob("bias_*.patch")}
    assert on_disk == (set(PLANTED) - {None}) | set(NETLIST_FAULTS)


@pytest.mark.parametrize("patch", list(PLANTED), ids=lambda p: p or "unpatched")
def test_planted_blocks(patch, spec, tmp_path):
    for c in CORNERS:
        shutil.copy(CASES / f"{c}.txt", tmp_path)
    if patch:
        apply(patch, tmp_path)
    figs = block_figures(tmp_path, spec)
    fails = verdict.judge_bias(figs, spec)
    if PLANTED[patch] is None:
        assert fails == [], fails
        return
    corner, check = PLANTED[patch]
    assert fails, f"{patch}: the verdict passed"
    assert all(f.startswith(f"{check}: corner {corner}") for f in fails), fails
    other = [c for c in CORNERS if c != corner]
    assert verdict.judge_bias({c: figs[c] for c in other}, spec) == []


def _block(corner: str) -> str:
    return (CASES / f"{corner}.txt").read_text()


@pytest.mark.parametrize("garble", [
    lambda t: t.split("NB_BEGIN")[0],                                  # no block
    lambda t: t.replace("NB_END", ""),                                 # no end
    lambda t: t.replace("sb_vbn = ", "sb_vbn = garbled "),             # unparsed value
    lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("a1_t_off ")),  # missing
    lambda t: t.replace("NB_END", "a1_itail = 1.0e-04\nNB_END"),       # printed twice
    lambda t: t.replace("NB_END", "a1_extra = 1.0\nNB_END"),           # unexpected
    lambda t: t + "\nError: measure a1_t_in failed\n",                 # an ngspice failure
    lambda t: t.replace("a1_wake_ok = 1.000000e+00", "a1_wake_ok = 5.000000e-01"),  # flag not 0/1
    lambda t: t.replace("a1_t_in = ", "a1_t_in = 9"),                  # wake time beyond its window
], ids=["no_block", "no_end", "garbled", "missing", "twice", "unexpected", "failed",
        "flag", "window"])
def test_missing_or_garbled_block_fails(garble, spec):
    with pytest.raises(SimError):
        bench_bias.figures_from_log(garble(_block("typical")), "typical", spec)


def _set(text: str, values: dict) -> str:
    out = []
    for line in text.splitlines():
        name = line.split(" = ")[0]
        out.append(f"{name} = {values[name]:.6e}" if name in values else line)
    return "\n".join(out)


def test_least_and_greatest_on_unequal_values_in_both_orders():
    for d in ({"a": 1.0, "b": 2.0}, {"a": 2.0, "b": 1.0}):
        assert bench_bias.greatest(d)[1] == 2.0 and bench_bias.least(d)[1] == 1.0
    with pytest.raises(SimError):
        bench_bias.greatest({"a": 1.0, "b": math.nan})
    with pytest.raises(SimError):
        bench_bias.least({})


@pytest.mark.parametrize("small", ["a1", "a0"])
def test_block_figures_take_least_swing_and_greatest_times(small, spec):
    """Unequal states, either one the smaller: the swing is the least, the
    wake and off times and the MOS voltage the greatest."""
    text = _block("typical")
    v = bench_bias.parse_measurements(text, bench_bias.plan(
        *[load_cell(c, spec) for c in ("cml_bias_sleep", "cml_buf_x1")], spec, "typical")["names"])
    big = "a0" if small == "a1" else "a1"
    hi_y, lo_y = (f"{small}_y", f"{small}_yn") if small == "a1" else (f"{small}_yn", f"{small}_y")
    edits = {lo_y: v[hi_y] - 0.2,                                      # swing 0.2 V in `small`
             f"{big}_t_in": v[f"{big}_ts_up"] + 3e-9,                  # wake 3 ns in `big`
             f"{small}_t_in": v[f"{small}_ts_up"] + 1e-9,
             f"{big}_t_off": v[f"{big}_ts_dn"] + 9e-9,
             f"{small}_t_off": v[f"{small}_ts_dn"] + 2e-9,
             f"{big}_m0_asleep": 2.9, f"{small}_m0_asleep": 2.5}
    f = bench_bias.figures_from_log(_set(text, edits), "typical", spec)
    assert f["swing_min_V"] == pytest.approx(0.2, abs=2e-6)
    assert f["t_wake_s"] == pytest.approx(3e-9, rel=1e-5)
    assert f["t_off_s"] == pytest.approx(9e-9, rel=1e-5)
    assert f["mos_hv_max_V"] == pytest.approx(2.9)


# ------------------------------------------------------------- netlists
@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    out = tmp_path_factory.mktemp("bias_netlists")
    return {c: schematic.netlist(REPO / "cells" / c / f"{c}.sch", out, "sim")
            for c in ("cml_bias_sleep", "cml_buf_x1")}


@pytest.fixture(scope="module")
def runs(netlists, spec, tmp_path_factory):
    """{corner: (bias bench figures, second bench figures)} on the xschem netlists."""
    out = {}
    for c in CORNERS:
        d = tmp_path_factory.mktemp(f"bias_{c}")
        args = (netlists["cml_bias_sleep"], netlists["cml_buf_x1"], c, spec)
        out[c] = (bench_bias.run_corner(*args, d / "bench"), xcheck_bias.measure(*args, d / "xcheck"))
    return out


@pytest.mark.parametrize("corner", CORNERS)
def test_schematic_level_verdict(runs, spec, corner):
    assert verdict.judge_bias({corner: runs[corner][0]}, spec) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_benches_agree(runs, corner):
    assert xcheck_bias.compare(*runs[corner]) == []


def planted_comparison_faults(fig: dict) -> list[tuple[str, dict]]:
    """(id, faulty copy) of the bias bench's figures: each figure doubled,
    awake and asleep swapped.  A figure that is exactly 0 is not doubled
    (doubling leaves it as it is); the test asserts which ones those are."""
    out = []
    for k in xcheck_bias.COMPARE_TOL:
        if fig[k] != 0:
            out.append((f"{k}:x2", {**fig, k: 2 * fig[k]}))
    for k in ("mos_lv_max_V", "mos_hv_max_V"):
        if k in fig:
            out.append((f"{k}:x2", {**fig, k: 2 * fig[k]}))
    for case in ("vdd_off", "vcc_off"):
        for ox, v in fig["mos_supply_off_V"][case].items():
            off = {**fig["mos_supply_off_V"], case: {**fig["mos_supply_off_V"][case], ox: 2 * v}}
            out.append((f"mos_supply_off_V:{case}:{ox}:x2", {**fig, "mos_supply_off_V": off}))
    cell = fig["istandby_cell_A"]
    out.append(("istandby_cell_A:x2", {**fig, "istandby_cell_A": {k: 2 * v for k, v in cell.items()}}))
    out.append(("awake_asleep:swap", {**fig, "vbn_awake_V": fig["vbn_sleep_V"],
                                      "vbn_sleep_V": fig["vbn_awake_V"],
                                      "itail_awake_A": fig["itail_sleep_A"],
                                      "itail_sleep_A": fig["itail_awake_A"]}))
    out.append(("wake_off:swap", {**fig, "t_wake_s": fig["t_off_s"], "t_off_s": fig["t_wake_s"]}))
    return out


@pytest.mark.parametrize("corner", CORNERS)
def test_comparison_catches_planted_faults(runs, corner):
    fig, second = runs[corner]
    zero = {k for k in xcheck_bias.COMPARE_TOL if fig[k] == 0}
    assert zero == {"istandby_vdd_A"}, zero        # the buffers' and bias cell's VDD pins reach no device
    missed = [i for i, faulty in planted_comparison_faults(fig) if not xcheck_bias.compare(faulty, second)]
    assert missed == []


@pytest.mark.parametrize("patch", list(NETLIST_FAULTS))
def test_netlist_faults(patch, netlists, spec, tmp_path):
    shutil.copy(netlists["cml_bias_sleep"], tmp_path)
    apply(patch, tmp_path)
    bias = tmp_path / "cml_bias_sleep.spice"
    want = NETLIST_FAULTS[patch]
    if isinstance(want, str):
        with pytest.raises(SimError, match=want):
            bench_bias.run_corner(bias, netlists["cml_buf_x1"], "typical", spec, tmp_path / "run")
        return
    fig = bench_bias.run_corner(bias, netlists["cml_buf_x1"], "typical", spec, tmp_path / "run")
    fails = verdict.judge_bias({"typical": fig}, spec)
    assert {f.split(":")[0] for f in fails} == want, fails


def test_ngspice_run_that_dies_fails(spec, tmp_path, netlists):
    bad = tmp_path / "cml_bias_sleep.spice"
    bad.write_text(".subckt cml_bias_sleep VBN SLEEP VCC VSS VDD\nXM1 VBN VBN VSS VSS nosuchmodel\n.ends\n")
    with pytest.raises(SimError):
        bench_bias.run_corner(bad, netlists["cml_buf_x1"], "typical", spec, tmp_path / "run")
    with pytest.raises(xcheck_bias.XcheckError):
        xcheck_bias.measure(bad, netlists["cml_buf_x1"], "typical", spec, tmp_path / "x")


def test_wrong_ports_fail(spec, tmp_path, netlists):
    bad = tmp_path / "cml_bias_sleep.spice"
    bad.write_text(netlists["cml_bias_sleep"].read_text().replace(
        ".subckt cml_bias_sleep VBN SLEEP VCC VSS VDD", ".subckt cml_bias_sleep SLEEP VBN VCC VSS VDD"))
    with pytest.raises(SimError, match="ports"):
        bench_bias.run_corner(bad, netlists["cml_buf_x1"], "typical", spec, tmp_path / "run")
