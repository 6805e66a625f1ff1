"""The mission's fault "the sleep switch's gate contact removed" and the
issue's "VBN not pulled to VSS in standby (the pull-down's gate cut)":
each is a patch to a copy of cml_bias_sleep's drawer (tests/patches), and
each must be caught.

Which gates catch them (run here, on the damaged copies):
  LVS   the kit LVS of the cell against its hand-drawn schematic fails (the
        gate net of MSW, or of MPD, is no longer SLB);
  sim   the post-layout bias bench refuses the extracted netlist: a MOS gate
        with no DC path, whose operating point ngspice would only guess,
        stops the bench (a check that cannot run fails the build).
The kit DRC stays clean on both: neither fault is a spacing fault.  What
each fault does to the figures when the floating gate is tied one way or
the other is in tests/test_bias_bench.py (netlist-level cases)."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from faults import patched_gds
from nodebridge import drc, lvs, pex
from nodebridge.bench_bias import run_corner
from nodebridge.sim import SimError
from nodebridge.spec import load_cell

CELL = "cml_bias_sleep"
FAULTS = ["lvs_sleep_gate_contact.patch", "lvs_pulldown_gate_cut.patch"]


@pytest.fixture(scope="module")
def damaged(tmp_path_factory, spec):
    ports = load_cell(CELL, spec)
    build = __import__("conftest").REPO / "build" / CELL

    tmps = {p: tmp_path_factory.mktemp(p.replace(".", "_")) for p in FAULTS}   # not in the threads

    def one(patch):
        tmp = tmps[patch]
        gds = patched_gds(tmp, patch, CELL)
        out = {"lvs": lvs.check(gds, CELL, build / "01_netlist" / f"{CELL}.cdl", tmp / "lvs"),
               "drc": drc.check(gds, CELL, tmp / "drc")}
        net = pex.to_ngspice(pex.run_pex(gds, CELL, tmp / "pex"), tmp / f"{CELL}_pex.spice", CELL,
                             ports["ports"], ports["passthrough"])
        buf = __import__("conftest").REPO / "build" / "cml_buf_x1" / "04_pex" / "cml_buf_x1_pex.spice"
        try:
            run_corner(net, buf, "typical", spec, tmp / "sim")
            out["sim"] = "ran"
        except SimError as e:
            out["sim"] = str(e)
        return out
    with ThreadPoolExecutor(max_workers=len(FAULTS)) as ex:
        return dict(zip(FAULTS, ex.map(one, FAULTS)))


@pytest.mark.parametrize("patch", FAULTS)
def test_lvs_catches_it(damaged, patch):
    assert damaged[patch]["lvs"] is False, f"{patch}: LVS matched the damaged cell"


@pytest.mark.parametrize("patch", FAULTS)
def test_post_layout_bench_refuses_the_floating_gate(damaged, patch):
    assert "no DC path" in damaged[patch]["sim"], damaged[patch]["sim"]


@pytest.mark.parametrize("patch", FAULTS)
def test_drc_stays_clean(damaged, patch):
    assert damaged[patch]["drc"] == {}, damaged[patch]["drc"]
