"""Simulation gate: the verdict over the post-layout figures of both CI
corners.  Planted faults are patches to copies of real measurement blocks
(tests/cases/sim, trimmed from the ngspice logs of a build): a swing just
below ln(99) kT/q fails and one just above passes, a VBC just past vbc_max
fails and one at it passes, each with one corner failing while the other
passes, in both directions.  A run that dies or prints no measurement fails."""
import shutil

import pytest

from faults import apply
from nodebridge import sim, verdict
from nodebridge.spec import load_cell

CASES = __import__("pathlib").Path(__file__).parent / "cases" / "sim"
CORNERS = ("typical", "slow")

PLANTED = {  # patch -> corner whose verdict must fail (None: all pass)
    None: None,
    "sim_swing_below_typical.patch": "typical",
    "sim_swing_below_slow.patch": "slow",
    "sim_swing_above_typical.patch": None,
    "sim_swing_above_slow.patch": None,
    "sim_vbc_above_typical.patch": "typical",
    "sim_vbc_above_slow.patch": "slow",
    "sim_vbc_at_typical.patch": None,
    "sim_vbc_at_slow.patch": None,
}


def figures_from(folder, spec):
    cell = load_cell("cml_buf_x1", spec)
    out = {}
    for c in CORNERS:
        plan = sim.measure_plan(cell, spec, c)
        values = sim.parse_measurements((folder / f"{c}.txt").read_text(), plan["names"])
        out[c] = sim.figures(values, plan, cell)
    return out, cell


@pytest.mark.parametrize("patch", list(PLANTED), ids=lambda p: p or "unpatched")
def test_planted_figures(patch, spec, tmp_path):
    for c in CORNERS:
        shutil.copy(CASES / f"{c}.txt", tmp_path)
    if patch:
        apply(patch, tmp_path)
    figs, cell = figures_from(tmp_path, spec)
    fails = verdict.judge(figs, spec, cell["function"])
    bad = PLANTED[patch]
    if bad is None:
        assert fails == [], fails
    else:
        assert fails, f"{patch}: the verdict passed"
        assert all(f"corner {bad}" in f for f in fails), fails
        other = [c for c in CORNERS if c != bad]
        assert verdict.judge({c: figs[c] for c in other}, spec, cell["function"]) == []


def test_build_sim_gate(results):
    assert results["gates"]["sim"]["pass"], results["gates"]["sim"]
    assert set(results["figures"]) >= set(CORNERS)


def test_block_without_measurements_fails(spec):
    cell = load_cell("cml_buf_x1", spec)
    plan = sim.measure_plan(cell, spec, "typical")
    text = (CASES / "typical.txt").read_text()
    with pytest.raises(sim.SimError):
        sim.parse_measurements(text.split("NB_BEGIN")[0], plan["names"])
    with pytest.raises(sim.SimError):
        sim.parse_measurements(text.replace("s1_y = ", "s1_y = garbled "), plan["names"])
    with pytest.raises(sim.SimError):
        sim.parse_measurements("\n".join(l for l in text.splitlines() if not l.startswith("tpd_up")),
                               plan["names"])


def test_ngspice_run_that_dies_fails(spec, tmp_path):
    dut = tmp_path / "dut.spice"
    dut.write_text(".subckt cml_buf_x1 A AN Y YN VBN VCC VSS\nXQ1 YN A TAIL VSS nosuchmodel\n.ends\n")
    with pytest.raises(sim.SimError):
        sim.run_corner(dut, "cml_buf_x1", "typical", spec, tmp_path / "run")


def test_empty_dut_fails(spec, tmp_path):
    dut = tmp_path / "dut.spice"
    dut.write_text("")
    with pytest.raises(sim.SimError):
        sim.run_corner(dut, "cml_buf_x1", "typical", spec, tmp_path / "run")


def verilog_outputs(tmp_path, states):
    """Y and YN of the committed Verilog model for each input state {"A": a, "AN": an}."""
    import subprocess
    from conftest import REPO
    lines = ["`timescale 1ps/1fs", "module tb;", "  reg a, an;", "  wire y, yn, vbn, vcc, vss;",
             "  cml_buf_x1 dut (.A(a), .AN(an), .Y(y), .YN(yn), .VBN(vbn), .VCC(vcc), .VSS(vss));",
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
    return [tuple(l.split()[1:]) for l in out.splitlines() if l.startswith("OUT ")]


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
