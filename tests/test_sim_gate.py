"""Simulation gate of the CML-kind cells (nodebridge.bench_cml, nodebridge.verdict).

Planted faults of the figures are patches (tests/patches/sim_*.patch, written
by tests/cases/sim/make_patches.py) to copies of real measurement blocks
(tests/cases/sim/<cell>/: schematic-level runs of both CI corners, trimmed
from their ngspice logs, with the netlists they were run on): each gate has a
case just past its limit that fails at one corner while the other passes, in
both directions, and a case just inside that passes.  Planted faults of the
netlists (a collector/emitter swap of a pair HBT, a tail finger's source on
the substrate net) are patches to copies of netlists, simulated here.  A run
that dies, an input removed or garbled, raises SimError."""
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from faults import apply
from nodebridge import bench_cml, sim, verdict
from nodebridge.spec import load_cell

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "sim"
PATCHES = REPO / "tests" / "patches"
CORNERS = ("typical", "slow")
OP_DECKS = ("standby", "vdd_off", "vcc_off")
MISSES = {m["id"] for m in tomllib.loads((REPO / "tests" / "known_misses.toml").read_text())["miss"]}


def both(name, checks, cell="cml_buf_x1"):
    """Patch name at each CI corner -> (cell, failing corner or None, checks that fail)."""
    return {f"{name}_{c}.patch": (cell, c if checks else None, checks) for c in CORNERS}


PLANTED = {   # patch -> (cell, corner whose verdict gains failures, the checks that fail there)
    **both("sim_swing_below", {"swing", "logic", "swing_tol"}),
    **both("sim_swing_above", {"swing_tol"}),        # the steering limit passes; the tolerance does not
    **both("sim_swing_tol_high", {"swing_tol"}), **both("sim_swing_tol_high_in", set()),
    **both("sim_swing_tol_low", {"swing_tol"}), **both("sim_swing_tol_low_in", set()),
    **both("sim_itail_high", {"itail"}), **both("sim_itail_high_in", set()),
    **both("sim_itail_low", {"itail"}), **both("sim_itail_low_in", set()),
    **both("sim_vbc_above", {"VBC"}), **both("sim_vbc_at", set()),
    **both("sim_vce_at", {"VCE"}), **both("sim_vce_below", set()),
    **both("sim_mos_hv_above", {"MOS"}), **both("sim_mos_hv_at", set()),
    **both("sim_standby_mos_above", {"MOS"}), **both("sim_standby_mos_at", set()),
    **both("sim_vdd_off_mos_above", {"MOS"}), **both("sim_vdd_off_mos_at", set()),
    **both("sim_vcc_off_mos_above", {"MOS"}), **both("sim_vcc_off_mos_at", set()),
    **both("sim_region_vbc_above", {"region"}), **both("sim_region_vbc_at", set()),
    **both("sim_region_vbe_below", {"region"}), **both("sim_region_vbe_above", set()),
    **both("sim_standby_above", {"standby"}), **both("sim_standby_at", set()),
    "sim_headroom_below_slow.patch": ("cml_buf_x1", "slow", {"headroom"}),
    "sim_headroom_above_slow.patch": ("cml_buf_x1", None, set()),
    "sim_headroom_below_typical.patch": ("cml_buf_x1", None, set()),   # reported, judged at slow only
    **both("sim_ecl_vce_dut", {"VCE"}, "ecl_buf_x1"),
    **both("sim_ecl_vce_drv", {"VCE"}, "ecl_buf_x1"),
    **both("sim_ecl_vce_load_follower", {"VCE"}, "ecl_buf_x1"),
    **both("sim_ecl_vce_load_pair", set(), "ecl_buf_x1"),     # reported as load_vce_max_V
    **both("sim_ecl_region_follower", {"region"}, "ecl_buf_x1"),
}
NETLIST_PATCHES = {"sim_ce_swap_pex.patch", "sim_ce_swap_sch.patch", "sim_tail_sub_pex.patch"}


def stages_of(folder, spec, cell, rate=False):
    desc = load_cell(cell, spec)
    drv = folder / cell / "cml_buf_x1.spice" if desc["kind"] == "ecl" else None
    return desc, bench_cml.bench_stages(desc, spec, folder / cell / f"{cell}.spice", drv, rate=rate)


def figures_from(folder, spec, cell, corners=CORNERS):
    """{corner: figures} of a cell from the blocks in folder/<cell>/."""
    desc, stages = stages_of(folder, spec, cell)
    out = {}
    for c in corners:
        plan = bench_cml.tran_plan(stages, spec, c)
        f = bench_cml.figures(sim.parse_measurements((folder / cell / f"{c}.txt").read_text(),
                                                     plan["names"]), plan)
        plans = {d: bench_cml.op_plan(stages, spec, c, d) for d in OP_DECKS}
        vals = {d: sim.parse_measurements((folder / cell / f"{c}_{d}.txt").read_text(), p["names"])
                for d, p in plans.items()}
        f.update(bench_cml.standby_figures(vals["standby"], plans["standby"]))
        f.update(bench_cml.supply_off_figures(vals, plans))
        out[c] = f
    return out, desc


def check_names(lines):
    return {ln.split(":")[0] for ln in lines}


@pytest.mark.parametrize("patch", list(PLANTED), ids=lambda p: p)
def test_planted_figures(patch, spec, tmp_path):
    cell, bad, checks = PLANTED[patch]
    base_figs, desc = figures_from(CASES, spec, cell)
    base = verdict.judge(base_figs, spec, desc["function"])
    shutil.copytree(CASES, tmp_path / "sim")
    apply(patch, tmp_path / "sim")
    figs, _ = figures_from(tmp_path / "sim", spec, cell)
    fails = verdict.judge(figs, spec, desc["function"])
    new = [f for f in fails if f not in base]
    assert [f for f in base if f not in fails] == [], "a failure of the unpatched blocks went away"
    if bad is None:
        assert new == [], new
        return
    assert check_names(new) == checks, new
    assert all(f"corner {bad} " in f or f"corner {bad}:" in f for f in new), new
    other = [c for c in CORNERS if c != bad]
    alone = verdict.judge({c: figs[c] for c in other}, spec, desc["function"])
    assert alone == verdict.judge({c: base_figs[c] for c in other}, spec, desc["function"])


def test_ecl_load_pair_vce_is_reported_apart(spec, tmp_path):
    shutil.copytree(CASES, tmp_path / "sim")
    apply("sim_ecl_vce_load_pair_typical.patch", tmp_path / "sim")
    figs, _ = figures_from(tmp_path / "sim", spec, "ecl_buf_x1")
    assert figs["typical"]["load_vce_max_V"] == 2.0
    assert figs["typical"]["load_vce_max_key"].startswith("load.XQ1@")
    assert figs["typical"]["vce_max_V"] < spec["supply"]["limits"]["bvceo"]


def test_every_block_patch_is_planted():
    files = {p.name for p in PATCHES.glob("sim_*.patch")}
    assert files == set(PLANTED) | NETLIST_PATCHES


def test_unpatched_blocks(spec):
    """cml_buf_x1 passes at both corners; ecl_buf_x1 fails only the headroom
    of its load's tail at the slow corner (input at ECL levels), and its
    load's pair VCE at ECL levels is reported apart (load_vce_max_V), above
    bvceo and outside the VCE gate."""
    figs, desc = figures_from(CASES, spec, "cml_buf_x1")
    assert verdict.judge(figs, spec, desc["function"]) == []
    assert "load_vce_max_V" not in figs["typical"]
    figs, desc = figures_from(CASES, spec, "ecl_buf_x1")
    fails = verdict.judge(figs, spec, desc["function"])
    assert fails and all(f.startswith("headroom: corner slow load.XMT@") for f in fails), fails
    bvceo = spec["supply"]["limits"]["bvceo"]
    for c in CORNERS:
        f = figs[c]
        assert f["load_vce_max_V"] > bvceo and f["load_vce_max_key"].startswith("load.XQ")
        assert not any(k.startswith(("load.XQ1@", "load.XQ2@")) for k in f["vce_V"])
        assert any(k.startswith("load.XQ3@") for k in f["vce_V"])       # the load's followers stay gated
        assert f["vce_max_V"] < bvceo


# ------------------------------------------------------------ inputs removed or garbled
def block_cases(spec):
    """(block path, expected names) of every committed block."""
    out = []
    for cell in ("cml_buf_x1", "ecl_buf_x1"):
        _, stages = stages_of(CASES, spec, cell)
        for c in CORNERS:
            out.append((CASES / cell / f"{c}.txt", bench_cml.tran_plan(stages, spec, c)["names"]))
            for d in OP_DECKS:
                out.append((CASES / cell / f"{c}_{d}.txt", bench_cml.op_plan(stages, spec, c, d)["names"]))
    _, stages = stages_of(CASES, spec, "cml_buf_x1", rate=True)
    out.append((CASES / "cml_buf_x1" / "typical_rate_64e9.txt",
                bench_cml.rate_plan(stages, spec, "typical", 64e9)["names"]))
    return out


def test_block_without_measurements_fails(spec):
    for path, names in block_cases(spec):
        text = path.read_text()
        assert sim.parse_measurements(text, names)
        first = next(ln for ln in text.splitlines() if " = " in ln)
        with pytest.raises(sim.SimError):
            sim.parse_measurements(text.split("NB_BEGIN")[0], names)
        with pytest.raises(sim.SimError):                       # a line removed
            sim.parse_measurements(text.replace(first + "\n", ""), names)
        with pytest.raises(sim.SimError):                       # a value garbled
            sim.parse_measurements(text.replace(first, first.replace(" = ", " = x")), names)
        with pytest.raises(sim.SimError):                       # a value not finite
            sim.parse_measurements(text.replace(first, first.split(" = ")[0] + " = nan"), names)
        with pytest.raises(sim.SimError):                       # a failed measurement
            sim.parse_measurements(text + "meas tran x failed!\n", names)


def test_rate_block_least_swing(spec):
    _, stages = stages_of(CASES, spec, "cml_buf_x1", rate=True)
    names = bench_cml.rate_plan(stages, spec, "typical", 64e9)["names"]
    v = sim.parse_measurements((CASES / "cml_buf_x1" / "typical_rate_64e9.txt").read_text(), names)
    assert bench_cml.rate_swing(v) == min([v[f"rp{k}"] for k in range(4)] + [-v[f"rn{k}"] for k in range(4)])


# ------------------------------------------------------------ real runs
def test_ngspice_run_that_dies_fails(spec, tmp_path):
    dut = tmp_path / "dut.spice"
    text = (CASES / "cml_buf_x1" / "cml_buf_x1.spice").read_text()
    dut.write_text(text + ".include nosuchfile_h4.spice\n")       # ngspice stops on it
    with pytest.raises(sim.SimError):
        sim.run_corner(dut, "cml_buf_x1", "typical", spec, tmp_path / "run", max_rate=False)


def test_empty_dut_fails(spec, tmp_path):
    dut = tmp_path / "dut.spice"
    dut.write_text("")
    with pytest.raises(sim.SimError):
        sim.run_corner(dut, "cml_buf_x1", "typical", spec, tmp_path / "run")


def test_ecl_without_driver_fails(spec, tmp_path):
    with pytest.raises(sim.SimError):
        sim.run_corner(CASES / "ecl_buf_x1" / "ecl_buf_x1.spice", "ecl_buf_x1", "typical", spec,
                       tmp_path / "run", max_rate=False)


def test_psp103_vdss_is_the_saturation_voltage(tmp_path):
    """The headroom reads PSP103's operating-point values vds and vdss: on one
    sg13_hv_nmos (24/0.6 um, VGS 1.0 V) VDS - VDSAT is negative at VDS = 0.1 V
    (linear region), positive at 1.0 V, and equals PSP103's own vsat."""
    from nodebridge.sim import lib_lines
    cs = {"mos": "mos_tt", "hbt": "hbt_typ", "res": "res_typ"}
    p = "@n.xm.nsg13_hv_nmos"
    sim.prepare_run_dir(tmp_path)
    names = ["hd", "vsat", "ids"]
    out = {}
    for vds in (0.1, 1.0):
        deck = "\n".join(["* vdss", lib_lines(cs), ".temp 27", "VG g 0 1.0", f"VD d 0 {vds}",
                          "XM d g 0 0 sg13_hv_nmos w=24u l=0.6u ng=6", ".control", "set num_threads=1",
                          "op", f"let hd = {p}[vds] - {p}[vdss]", f"let vsat = {p}[vsat]",
                          f"let ids = {p}[ids]", "echo NB_BEGIN", "print hd", "print vsat", "print ids",
                          "echo NB_END", ".endc", ".end", ""])
        log = sim.run_deck(sim.find_ngspice(), tmp_path, f"vdss_{vds}", deck)
        out[vds] = sim.parse_measurements(log, names)
    assert out[0.1]["hd"] < 0 < out[1.0]["hd"]
    for v in out.values():
        assert v["hd"] == pytest.approx(v["vsat"], abs=1e-6)
        assert 0 < v["ids"] < 1e-3


def run_both(netlist, spec, run):
    return {c: sim.run_corner(netlist, "cml_buf_x1", c, spec, run / c, max_rate=False) for c in CORNERS}


def test_ce_swap_of_a_pair_hbt_schematic_is_caught(spec, tmp_path):
    """The unpatched schematic-level netlist passes; with XQ2's collector and
    emitter swapped the region check fails at both corners on XQ2 itself."""
    desc = load_cell("cml_buf_x1", spec)
    shutil.copy(CASES / "cml_buf_x1" / "cml_buf_x1.spice", tmp_path)
    assert verdict.judge(run_both(tmp_path / "cml_buf_x1.spice", spec, tmp_path / "ok"),
                         spec, desc["function"]) == []
    apply("sim_ce_swap_sch.patch", tmp_path)
    fails = verdict.judge(run_both(tmp_path / "cml_buf_x1.spice", spec, tmp_path / "bad"),
                          spec, desc["function"])
    for c in CORNERS:
        assert any(f.startswith(f"region: corner {c} dut.XQ2@A=0: off, expected on") for f in fails), fails


def test_ce_swap_of_a_pair_hbt_extracted_is_caught(spec, build_dir, tmp_path):
    desc = load_cell("cml_buf_x1", spec)
    shutil.copy(build_dir / "04_pex" / "cml_buf_x1_pex.spice", tmp_path)
    apply("sim_ce_swap_pex.patch", tmp_path)
    fails = verdict.judge(run_both(tmp_path / "cml_buf_x1_pex.spice", spec, tmp_path / "run"),
                          spec, desc["function"])
    for c in CORNERS:
        assert any(f.startswith(f"region: corner {c} dut.X_11@A=0: off, expected on") for f in fails), fails


def test_tail_finger_source_on_sub_is_a_listed_miss(spec, build_dir, tmp_path):
    """Listed miss sim:tail_source_on_sub: the planted netlist passes the
    verdict (and the test fails once it is caught, so the row is never stale)."""
    desc = load_cell("cml_buf_x1", spec)
    shutil.copy(build_dir / "04_pex" / "cml_buf_x1_pex.spice", tmp_path)
    apply("sim_tail_sub_pex.patch", tmp_path)
    figs = run_both(tmp_path / "cml_buf_x1_pex.spice", spec, tmp_path / "run")
    caught = bool(verdict.judge(figs, spec, desc["function"]))
    assert "sim:tail_source_on_sub" in MISSES
    assert not caught, "the planted tail fault is caught now: drop it from tests/known_misses.toml"


# ------------------------------------------------------------ the build's results
def test_build_sim_gate(results):
    assert results["gates"]["sim"]["pass"], results["gates"]["sim"]
    assert set(results["figures"]) >= set(CORNERS)


def verilog_outputs(tmp_path, states):
    """Y and YN of the committed Verilog model for each input state {"A": a, "AN": an}."""
    lines = ["`timescale 1ps/1fs", "module tb;", "  reg a, an;", "  wire y, yn;",
             "  cml_buf_x1 dut (.A(a), .AN(an), .Y(y), .YN(yn));",
             "  initial begin"]
    for s in states:
        lines += [f"    a = {s['A']}; an = {s['AN']}; #100;", '    $display("OUT %b %b", y, yn);']
    lines += ["    $finish;", "  end", "endmodule"]
    tb = tmp_path / "tb.v"
    tb.write_text("\n".join(lines) + "\n")
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-gspecify", "-o", str(vvp), str(tb),
                    str(REPO / "cells" / "cml_buf_x1" / "cml_buf_x1.v")], check=True)
    out = subprocess.run(["vvp", str(vvp)], check=True, capture_output=True, text=True).stdout
    return [tuple(ln.split()[1:]) for ln in out.splitlines() if ln.startswith("OUT ")]


def test_post_layout_states_match_the_verilog_model(results, tmp_path):
    """In both input states of every corner the simulated outputs (the higher
    leg is 1) equal what the Verilog view gives for the same inputs."""
    checked = 0
    for corner, fig in results["figures"].items():
        names = list(fig["states"])
        states = [verdict.parse_state(n) for n in names]
        inputs = [{"A": s["A"], "AN": 1 - s["A"]} for s in states]
        model = verilog_outputs(tmp_path, inputs)
        for name, (y, yn) in zip(names, model):
            lv = fig["states"][name]
            sim_y = "1" if lv["Y"] > lv["YN"] else "0"
            sim_yn = "1" if lv["YN"] > lv["Y"] else "0"
            assert (sim_y, sim_yn) == (y, yn), f"{corner} {name}: sim {sim_y}{sim_yn}, Verilog {y}{yn}"
            checked += 1
    assert checked == 2 * len(results["figures"])
