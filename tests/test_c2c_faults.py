"""The mission's fault "true and complement inputs of cml2cmos_x1 swapped":
a patch to a copy of the cell's drawer (tests/patches/c2c_inputs_swapped.patch,
MN1's gate drawn on the AN pin, MN2's on A), which must be caught.

Which gates catch it (run here, on the damaged copy):
  LVS       the kit LVS of the cell against its hand-drawn schematic fails
            (MN1's gate net is AN in the layout, A in the schematic);
  sim       the post-layout bench (nodebridge.bench_c2c, driven by
            ecl_buf_x1's extracted netlist) at the typical and slow corners:
            Y is the complement of A in both states, so the function check of
            the verdict (verdict.judge_c2c) fails;
  function  the same levels against the Verilog model (nodebridge.funcheck):
            both awake states differ.
The kit DRC stays clean on the damaged cell (the pin columns stay where they
were; only which gate each input reaches changes), so DRC does not catch it."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from faults import patched_gds
from nodebridge import drc, funcheck, lvs, pex, verdict
from nodebridge.bench_c2c import run_corner
from nodebridge.spec import load_cell

CELL = "cml2cmos_x1"
PATCH = "c2c_inputs_swapped.patch"
CORNERS = ("typical", "slow")


@pytest.fixture(scope="module")
def damaged(tmp_path_factory, spec):
    repo = __import__("conftest").REPO
    build = repo / "build" / CELL
    desc = load_cell(CELL, spec)
    tmp = tmp_path_factory.mktemp("c2c_swap")
    sims = {c: tmp_path_factory.mktemp(f"sim_{c}") for c in CORNERS}   # not in the threads
    gds = patched_gds(tmp, PATCH, CELL)
    out = {"lvs": lvs.check(gds, CELL, build / "01_netlist" / f"{CELL}.cdl", tmp / "lvs"),
           "drc": drc.check(gds, CELL, tmp / "drc")}
    net = pex.to_ngspice(pex.run_pex(gds, CELL, tmp / "pex", pex.mode_for(desc)), tmp / f"{CELL}_pex.spice",
                         CELL, desc["ports"], desc["passthrough"])
    drv = repo / "build" / "ecl_buf_x1" / "04_pex" / "ecl_buf_x1_pex.spice"
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as ex:
        figs = dict(zip(CORNERS, ex.map(lambda c: run_corner(net, CELL, c, spec, sims[c], driver=drv,
                                                              max_rate=False), CORNERS)))
    out["figs"] = figs
    out["judge"] = verdict.judge_c2c(figs, spec, desc)
    out["model"] = funcheck.verilog_states(repo / "cells" / CELL / f"{CELL}.v", desc, tmp / "fn")
    return out


def test_drc_stays_clean(damaged):
    assert damaged["drc"] == {}, damaged["drc"]


def test_lvs_catches_it(damaged):
    assert damaged["lvs"] is False, "LVS matched the cell with its inputs swapped"


@pytest.mark.parametrize("corner", CORNERS)
def test_post_layout_function_catches_it(damaged, corner):
    f = damaged["figs"][corner]
    assert not f["function_ok"]["A=1"] and not f["function_ok"]["A=0"], f["states"]
    assert any(corner in line and "A=1" in line for line in damaged["judge"]), damaged["judge"]
    assert any(corner in line and "A=0" in line for line in damaged["judge"]), damaged["judge"]


@pytest.mark.parametrize("corner", CORNERS)
def test_verilog_function_check_catches_it(damaged, spec, corner):
    f = damaged["figs"][corner]
    bench = {"A=1": f["states"]["A=1"]["Y"], "A=0": f["states"]["A=0"]["Y"], "standby": f["standby"]["Y"]}
    bad = funcheck.compare(damaged["model"], bench, spec["supply"]["corners"][corner]["cmos_supply"])
    assert [b.split(":")[0] for b in bad] == ["A=1", "A=0"], bad
