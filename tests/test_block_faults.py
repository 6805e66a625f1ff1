"""Planted faults of the routed block, each on a copy, each caught.  The
routed result of the build (build/block) is reused: only the input check,
the kit DRC/LVS of a damaged copy of the merged GDS, OpenSTA, or the
flow's first stage run again.

- a LEF pin of one cell moved off its drawn shape: the block's input check;
- a Liberty delay halved (the hand-written test Liberty of cml2cmos_x1,
  tests/cases/sta): the block's timing through cml2cmos_x1 changes;
- a routed net cut in the merged GDS: the kit LVS fails;
- a Metal4 spacing one grid step below M4.b in the merged GDS: the kit DRC
  fails; the same box at the rule passes.  The DRC of these damaged copies
  runs the main rule set alone (--disable_extra_rules) to save time; the
  build's own gate ran both rule sets on the undamaged block;
- the block's inputs removed or garbled (no LEF, a missing Liberty, a
  truncated Liberty, a garbled Verilog so that synthesis fails): the gate
  fails, and with a bad input the flow does not start."""
import json
import os
import shutil
import subprocess
import sys

import pytest

from blockcase import block_dir, flow_results, inputs, results, specs
from conftest import REPO
from faults import apply, copy_repo
from nodebridge import block_flow, block_sta

TEST_LIB = REPO / "tests" / "cases" / "sta" / "cml2cmos_x1_typical.lib"


# ------------------------------------------------------------ the build's own gates (the controls)

def test_build_gates_pass():
    """The undamaged block: inputs, flow, kit DRC, kit LVS and OpenSTA at both
    CI corners pass in this build, and its picture was made."""
    g = results()["gates"]
    for name in ("block:inputs", "block:flow", "block:drc", "block:lvs", "block:sta:typical",
                 "block:sta:slow", "picture:nb_block"):
        assert name in g, f"gate {name} did not run"
        assert g[name]["pass"], (name, g[name])


def test_build_sta_verdicts_follow_the_report():
    """Each corner's gate is the judge of its parsed report; the report holds
    a path into cmos2cml_x1.A and one from cml2cmos_x1's inputs through Y."""
    spec, bspec = specs()
    r = results()
    for c in bspec["corners"]:
        fig = r["figures"][f"sta:{c}"]
        fails = block_sta.judge({c: {"setup_slack_s": fig["setup_slack_ps"] * 1e-12,
                                     "hold_slack_s": fig["hold_slack_ps"] * 1e-12,
                                     "limit_violations": fig["limit_violations"]}},
                                {**bspec, "corners": {c: bspec["corners"][c]}})
        assert r["gates"][f"block:sta:{c}"]["pass"] is (not fails), (c, fails, r["gates"][f"block:sta:{c}"])
        for k in ("MAX", "MIN"):
            assert fig["into"][k].split()[0].split("/")[0].endswith("_c2l") and \
                fig["into"][k].split()[0].endswith("/A"), fig["into"]
            assert fig["through"][k].split()[0].split("/")[0].endswith("_c2c"), fig["through"]


# ------------------------------------------------------------ inputs

def test_lef_pin_moved_is_caught(tmp_path):
    spec, _ = specs()
    inp = inputs()
    assert block_flow.check_inputs(inp, spec) == []
    copy = tmp_path / "copy"
    (copy / "cells" / "cml_buf_x1").mkdir(parents=True)
    shutil.copy(inp["cml_buf_x1"]["lef"], copy / "cells" / "cml_buf_x1")
    apply("block_lef_pin_moved.patch", copy)
    damaged = dict(inp, cml_buf_x1={**inp["cml_buf_x1"], "lef": copy / "cells" / "cml_buf_x1" / "cml_buf_x1.lef"})
    faults = block_flow.check_inputs(damaged, spec)
    assert len(faults) == 1 and "cml_buf_x1: pin A: Metal2 rect 8.46" in faults[0] and \
        "not on drawn Metal2" in faults[0], faults


def cells_copy(tmp_path):
    """A copy of the cells' views the build used (LEF, Liberty)."""
    root = tmp_path / "cells"
    for cell, files in inputs().items():
        (root / cell).mkdir(parents=True)
        for f in [files["lef"]] + list(files["lib"].values()):
            shutil.copy(f, root / cell)
    return root


@pytest.mark.parametrize("gone,word", [("cml_buf_x1/cml_buf_x1.lef", "LEF missing"),
                                       ("cml2cmos_x1/cml2cmos_x1_slow.lib", "Liberty (slow) missing")])
def test_missing_input_fails_before_the_flow(tmp_path, gone, word):
    spec, _ = specs()
    roots = results()["roots"]
    cells = cells_copy(tmp_path)
    (cells / gone).unlink()
    r = block_flow.run(spec, roots["build"], tmp_path / "out", cells_root=cells, verilog=roots["verilog"])
    g = r["gates"]["block:inputs"]
    assert g["pass"] is False and any(word in f for f in g["detail"]), g
    assert list(r["gates"]) == ["block:inputs"] and not (tmp_path / "out" / "01_orfs").exists()


def test_garbled_liberty_is_caught(tmp_path):
    """A truncated Liberty (the existing damaged test input sta_lib_truncated.patch)."""
    spec, _ = specs()
    copy = tmp_path / "copy"
    (copy / "tests" / "cases" / "sta").mkdir(parents=True)
    shutil.copy(TEST_LIB, copy / "tests" / "cases" / "sta")
    apply("sta_lib_truncated.patch", copy)
    inp = inputs()
    lib = copy / "tests" / "cases" / "sta" / TEST_LIB.name
    damaged = dict(inp, cml2cmos_x1={**inp["cml2cmos_x1"], "lib": {**inp["cml2cmos_x1"]["lib"], "typical": lib}})
    faults = block_flow.check_inputs(damaged, spec)
    assert len(faults) == 1 and "cml2cmos_x1: Liberty (typical) unreadable" in faults[0], faults


def test_verilog_without_a_slice_cell_is_caught(tmp_path):
    """A slice cell's instance gone from the Verilog: the input check names it
    (the flow places and constrains the column's instances by name)."""
    _, bspec = specs()
    src = results()["roots"]["verilog"]
    assert block_flow.check_verilog(src, bspec) == []
    lines = open(src).read().splitlines(True)
    kept = [l for l in lines if not l.lstrip().startswith("ecl_buf_x1 s3_ebuf ")]
    assert len(kept) == len(lines) - 1
    (tmp_path / "nb_block.v").write_text("".join(kept))
    faults = block_flow.check_verilog(tmp_path / "nb_block.v", bspec)
    assert any("no instance s3_ebuf of ecl_buf_x1" in f for f in faults) and \
        any("3 instances of ecl_buf_x1" in f for f in faults), faults


def test_garbled_verilog_fails_the_flow(tmp_path, monkeypatch):
    spec, _ = specs()
    roots = results()["roots"]
    # the flow's yosys writes its command history under $HOME/.local/state:
    # a home folder of this test's own, not the user's
    (tmp_path / "home").mkdir()
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    (tmp_path / "block").mkdir()
    shutil.copy(roots["verilog"], tmp_path / "block" / "nb_block.v")
    apply("block_verilog_garbled.patch", tmp_path)
    r = block_flow.run(spec, roots["build"], tmp_path / "out", cells_root=roots["cells"],
                       verilog=tmp_path / "block" / "nb_block.v")
    assert r["gates"]["block:inputs"]["pass"] is True
    g = r["gates"]["block:flow"]
    assert g["pass"] is False and "flow stage synth failed" in g["detail"], g
    assert "nb_block.v:" in g["detail"] and "ERROR: syntax error" in g["detail"], g   # the garbled input
    assert "block:drc" not in r["gates"] and "block:lvs" not in r["gates"]


# ------------------------------------------------------------ timing

def test_liberty_delay_halved_changes_the_timing(tmp_path):
    spec, bspec = specs()
    res = flow_results(bspec)
    copy = tmp_path / "copy"
    (copy / "tests" / "cases" / "sta").mkdir(parents=True)
    shutil.copy(TEST_LIB, copy / "tests" / "cases" / "sta")
    apply("block_lib_delay_halved.patch", copy)
    inp = inputs()
    runs = {}
    for name, lib in (("base", TEST_LIB), ("halved", copy / "tests" / "cases" / "sta" / TEST_LIB.name)):
        i = dict(inp, cml2cmos_x1={**inp["cml2cmos_x1"], "lib": {**inp["cml2cmos_x1"]["lib"], "typical": lib}})
        runs[name] = block_sta.run_corner(spec, bspec, i, res, "typical", tmp_path / name)

    def through(r):
        p = r["paths"]["MAX_THROUGH"]
        d = [incr for desc, incr, _ in p["path"] if desc.endswith("/Y (cml2cmos_x1)")]
        assert len(d) == 1, p["path"]
        return p["slack_s"], d[0]
    s0, d0 = through(runs["base"])
    s1, d1 = through(runs["halved"])
    # The worst path may pass another slice's converter once the delays are
    # halved (its load and the capture clock's latency differ a little): the
    # delay through cml2cmos_x1 is about half, the slack grows by about that.
    assert d1 == pytest.approx(d0 / 2, rel=0.05), (d0, d1)
    assert s1 - s0 > 0.4 * d0 > 10e-12, (s0, s1, d0, d1)


# ------------------------------------------------------------ the merged GDS, damaged copies

def signoff_copy(tmp_path, patch, what):
    """The copy's sign-off GDS writer (the patch applied) on the build's
    merged GDS, then the kit LVS (against the build's reference) or the kit
    DRC (main rules); returns the verdict."""
    spec, bspec = specs()
    res = flow_results(bspec)
    copy = copy_repo(tmp_path / "repo")
    apply(patch, copy)
    ports = block_flow.block_ports(bspec) + list(block_flow.SUPPLY_PINS)
    ref = block_dir() / "01_signoff" / f"{bspec['design']}.cdl"
    script = f"""
import json
from pathlib import Path
from nodebridge import block_signoff, drc, lvs
gds = Path({str(tmp_path / 'damaged.gds')!r})
block_signoff.label_gds(Path({str(res / '6_final.gds')!r}), gds, {bspec['design']!r}, {ports!r})
if {what!r} == "lvs":
    v = lvs.check(gds, {bspec['design']!r}, Path({str(ref)!r}), Path({str(tmp_path / 'lvs')!r}), deep=True)
else:
    v = drc.check(gds, {bspec['design']!r}, Path({str(tmp_path / 'drc')!r}), extra=False)
print("VERDICT " + json.dumps(v))
"""
    env = dict(os.environ, PYTHONPATH=str(copy))
    p = subprocess.run([sys.executable, "-c", script], cwd=copy, env=env, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr[-3000:]
    line = [l for l in p.stdout.splitlines() if l.startswith("VERDICT ")]
    assert len(line) == 1, p.stdout[-2000:]
    return json.loads(line[0][len("VERDICT "):])


def test_net_cut_fails_lvs(tmp_path):
    assert results()["gates"]["block:lvs"]["pass"]          # the undamaged block matches
    assert signoff_copy(tmp_path, "block_net_cut.patch", "lvs") is False


@pytest.mark.parametrize("patch,rules", [("block_m4_space_below.patch", {"M4.b"}),
                                         ("block_m4_space_at.patch", set())])
def test_spacing_in_merged_gds(tmp_path, patch, rules):
    assert results()["gates"]["block:drc"]["pass"]          # the undamaged block is clean
    assert set(signoff_copy(tmp_path, patch, "drc")) == rules
