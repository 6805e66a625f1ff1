"""The job bodies of one cell (the graph that calls them: nodebridge.build.graph).

A Group holds what the jobs of one cell hand each other: its description,
its run folder build/<cell>/, its results (written to
07_views/results.json when the graph has run) and what the drawing made.
Each body is a call of the project's stage functions, writing only into its
own run folder of build/<cell>/ (the numbered folders of nodebridge.build).
In-process KLayout work (drawing, pictures, the XOR, the LEF pin check)
holds KLAYOUT, one at a time; the kit's scripts, kpex, xschem and ngspice
are processes of their own and run side by side.
"""
from __future__ import annotations

import threading
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import array, drc, edges, funcheck, kinds, kitxor, lvs, pex, pictures, schematic, views
from . import timing_views
from .cells import DRAW
from .draw import write_gds
from .spec import ROOT

KLAYOUT = threading.Lock()       # klayout.db / klayout.lay objects, one job at a time
SLICE_ROWS = 3


class GateBook(dict):
    """results["gates"]: remembers which job wrote each gate (the job of the
    writing thread, from graph.run's `local`)."""
    local = threading.local()

    def __init__(self, *a, **k):
        super().__init__(*a, **k)
        self.by_job = {}

    def __setitem__(self, key, value):
        super().__setitem__(key, value)
        self.by_job.setdefault(getattr(GateBook.local, "job", None), []).append(key)

    def failed_of(self, job):
        return [f"{k}: {str(self[k]['detail'])[:300]}" for k in dict.fromkeys(self.by_job.get(job, []))
                if not self[k]["pass"]]


@dataclass
class Group:
    name: str
    desc: dict
    out: Path
    results: dict
    made: dict = field(default_factory=dict)     # what one job leaves for the next


def gate(results, name, ok, detail):
    results["gates"][name] = {"pass": bool(ok), "detail": detail}


def picture(results, gds, top, png):
    """A PNG of the layout (not committed; README says where it is)."""
    try:
        with KLAYOUT:
            pictures.png(gds, top, png)
        gate(results, f"picture:{top}", True, str(png))
    except Exception as e:  # a picture that cannot be made fails its gate
        gate(results, f"picture:{top}", False, f"could not run: {type(e).__name__}: {e}")


# ------------------------------------------------------------------ 01
def draw_tap(spec, tap, out):
    """The tap cell alone, build/<tap>/<tap>.gds: the file every cell's DRC,
    LVS and XOR of the tap cell read."""
    with KLAYOUT:
        ly = db.Layout()
        ly.dbu = 0.001
        t = DRAW[tap["name"]](ly, spec, tap)
        path = Path(out) / f"{tap['name']}.gds"
        write_gds(ly, t.cell, path)
    return path


def draw(g, spec, tap, tap_gds):
    """01: the cell and its abutment array (tap | cell | cell | tap, three
    slices) as GDS; the rails gate of the array, the edges gates, the area."""
    name, results, out = g.name, g.results, g.out
    with KLAYOUT:
        ly = db.Layout()
        ly.dbu = 0.001
        d = DRAW[name](ly, spec, g.desc)
        t = DRAW[tap["name"]](ly, spec, tap)
        row = [(t, tap["ports"]), (d, g.desc["ports"]), (d, g.desc["ports"]), (t, tap["ports"])]
        top, ref, _ = array.build(ly, spec, row, rows=SLICE_ROWS, name=f"{name}_array")
        gds = {name: out / f"{name}.gds", tap["name"]: Path(tap_gds), top.name: out / f"{top.name}.gds"}
        write_gds(ly, d.cell, gds[name])
        write_gds(ly, top, gds[top.name])
        rails = array.rail_faults(ly, top, spec, row, SLICE_ROWS)
        # The kit LVS deck purges nets that reach no device, so a pass-through
        # rail or track cut in one cell is invisible to it: this gate extracts
        # the drawn metal and wants one net per rail and track in each slice.
        gate(results, f"rails:{top.name}", not rails, rails or "one net per rail and track in each slice")
        for dd in (d, t):
            bad = edges.check(dd.layout, dd.cell, dd.width, dd.height, spec)
            gate(results, f"edges:{dd.name}", not bad, bad or "every keep-out held")
    results["area_um2"] = round(d.width * d.height, 4)
    results["width_um"], results["height_um"] = d.width, d.height
    g.made.update(d=d, gds=gds, array_top=top.name, array_text=ref)


def kit_xor(g, tap):
    """No cell is a copy of a kit cell: XOR of Activ, GatPoly and Metal1
    against every cell of the kit's standard-cell GDS, eight orientations."""
    gds = g.made["gds"]
    try:
        with KLAYOUT:
            kx = kitxor.run({g.name: (gds[g.name], g.name), tap: (gds[tap], tap)}, g.out / "08_kitxor")
        gate(g.results, "kitxor", kx["pass"], kx["detail"] if kx["pass"] else kx["matches"])
    except Exception as e:  # a check that cannot run fails
        gate(g.results, "kitxor", False, f"could not run: {type(e).__name__}: {e}")


def netlists(g, tap, shared):
    """01_netlist: the hand-drawn schematics' netlists (LVS reference of the
    cell and the tap cell, simulation netlist)."""
    nl = g.out / "01_netlist"
    cdl = schematic.netlist(ROOT / "cells" / g.name / f"{g.name}.sch", nl, "lvs")
    tap_cdl = schematic.netlist(ROOT / "cells" / tap / f"{tap}.sch", nl, "lvs")
    sim_net = schematic.netlist(ROOT / "cells" / g.name / f"{g.name}.sch", nl, "sim")
    shared[g.name].update(sch=sim_net, cdl=cdl, tap_cdl=tap_cdl)


# ------------------------------------------------------------------ 02-04
def drc_job(g, top):
    v = drc.check(g.made["gds"][top], top, g.out / "02_drc" / top)
    gate(g.results, f"drc:{top}", not v, v or "clean")


def lvs_job(g, top, shared):
    s = shared[g.name]
    if top == g.name:
        ok = lvs.check(g.made["gds"][top], top, s["cdl"], g.out / "03_lvs" / top)
    elif top == g.made["array_top"]:
        tap = next(k for k in g.made["gds"] if k not in (g.name, top))
        ref = array.reference({g.name: s["cdl"], tap: s["tap_cdl"]}, g.made["array_text"],
                              g.out / "01_netlist" / f"{top}.cdl")
        ok = lvs.check(g.made["gds"][top], top, ref, g.out / "03_lvs" / top, True)
    else:
        ok = lvs.check(g.made["gds"][top], top, s["tap_cdl"], g.out / "03_lvs" / top)
    gate(g.results, f"lvs:{top}", ok, "match" if ok else "netlists do not match")


def pex_job(g, shared):
    """04: klayout-pex, then the netlist the benches read."""
    raw = pex.run_pex(g.made["gds"][g.name], g.name, g.out / "04_pex", pex.mode_for(g.desc))
    shared[g.name]["pex"] = pex.to_ngspice(raw, g.out / "04_pex" / f"{g.name}_pex.spice", g.name,
                                           g.desc["ports"], g.desc["passthrough"])


# ------------------------------------------------------------------ 05-06
def bench_job(g, spec, shared, key, corner, second):
    """One (level, corner, bench) simulation; its figures into g.made."""
    folder = "06_xcheck" if second else "05_sim"
    suffix = "" if key == "pex" else "_schematic"
    g.made[("bench", key, corner, second)] = kinds.bench(
        second, g.desc["kind"], g.name, key, corner, spec, shared, g.out / folder / (corner + suffix))


def verdict_job(g, spec, corners):
    done = {(k, c, s): g.made[("bench", k, c, s)] for k, _ in kinds.LEVELS for c in corners
            for s in (False, True)}
    kinds.record(g.desc, spec, corners, done, g.results)


# ------------------------------------------------------------------ 07
def liberty_job(g, spec, shared, corner):
    timing_views.liberty_corner(g.desc, spec, shared, corner, g.out, g.results)


def libxcheck_job(g, spec, shared, corner):
    timing_views.libxcheck_corner(g.desc, spec, shared, corner, g.out, g.results)


def sta_job(g, corner):
    timing_views.sta_corner(corner, g.out, g.results)


def kit_job(g, spec, shared, corner):
    timing_views.kit_corner(g.desc, spec, shared, corner, g.out, g.results)


def pincap_job(g, spec, shared, corner):
    timing_views.pins_corner(g.desc, spec, shared[g.name].get("pex"), g.out, g.results,
                             g.results["area_um2"], corner)


def pincapx_job(g, spec, shared, corner):
    timing_views.pincapx_corner(g.desc, spec, shared[g.name]["pex"], g.out, g.results, corner)


def views_job(g, spec):
    """07: LEF, Verilog, datasheet; the LEF's pins on their shapes; LEF and
    Verilog equal to the committed views."""
    name, results = g.name, g.results
    vdir = g.out / "07_views"
    vdir.mkdir(parents=True, exist_ok=True)
    results["views"] = views.write_all(g.made["d"], g.desc, spec, results, vdir)
    lef_text = (vdir / f"{name}.lef").read_text()
    with KLAYOUT:
        bad = views.check_lef_pins(lef_text, g.made["gds"][name], name, g.desc["ports"])
    gate(results, "lef:pins", not bad, bad or "every pin on its labelled shape")
    for view in (f"{name}.lef", f"{name}.v"):
        diff = views.against_committed(ROOT / "cells" / name / view, (vdir / view).read_text())
        gate(results, f"view:{view}", not diff, diff[:12] or "equal to the committed view")


def function_job(g, spec):
    """function:<corner>: the post-layout levels of every input state and of
    standby give the logic values of the Verilog view under Icarus Verilog
    (nodebridge.funcheck): CMOS levels for the CML-to-CMOS converter, CML
    levels (against the corner's CML supply and the spec's swing) for the
    CMOS-to-CML one."""
    cell, results = g.desc, g.results
    vfile, run_dir = g.out / "07_views" / f"{g.name}.v", g.out / "07_function"
    try:
        c2l = cell["kind"] == "cmos2cml"
        model = (funcheck.verilog_states_cml if c2l else funcheck.verilog_states)(vfile, cell, run_dir)
        for corner, f in results["figures"].items():
            k = spec["supply"]["corners"][corner]
            if c2l:
                bench = {st: f["states"][st] for st in ("A=1", "A=0")}
                bench.update({f"standby {st}": f["standby"][st] for st in ("A=0", "A=1")})
                bad = funcheck.compare_cml(model, bench, k["cml_supply"], spec["supply"]["cml"]["swing"])
            else:
                bench = {st: f["states"][st]["Y"] for st in ("A=1", "A=0")}
                bench["standby"] = f["standby"]["Y"]
                bad = funcheck.compare(model, bench, k["cmos_supply"])
            gate(results, f"function:{corner}", not bad, bad or f"post-layout levels equal the Verilog model {model}")
    except Exception as e:
        gate(results, "function", False, f"could not run: {type(e).__name__}: {e}")
