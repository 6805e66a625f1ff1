"""The job bodies of the slice (build/slice/) and of the routed block
(build/block/); the graph that calls them: nodebridge.build.graph.

The slice: the row SLICE abutted, in a column of SLICE_ROWS slices oriented
as slice.toml says: kit DRC, kit LVS against a reference that instantiates
the cells' hand-drawn netlists by position, the slice bench on the cells'
netlists joined (post-layout and schematic level, one job per level and
corner), the standby gate at the typical and slow corners, the tap cell's
views.  The block: nodebridge.block_flow (OpenROAD-flow-scripts, kit DRC
and LVS of the merged GDS, OpenSTA at the CI corners), then its picture.
"""
from __future__ import annotations

import json

import klayout.db as db

from . import array, bench_slice, drc, lvs, standby, timing_views, views
from .cell_jobs import KLAYOUT, SLICE_ROWS, gate, picture
from .cells import DRAW
from .draw import write_gds
from .spec import ROOT, load_cell

SLICE = ["slice_tap", "cml_bias_sleep", "cmos2cml_x1", "cml_buf_x1", "ecl_buf_x1", "cml2cmos_x1", "slice_tap"]
LEVEL = {"post-layout": "pex", "schematic": "sch"}


def draw(g, spec):
    """The slice row and the column of SLICE_ROWS slices, the tap cell alone
    (its views), as GDS; the rails gate of the column."""
    out, results = g.out, g.results
    with KLAYOUT:
        ly = db.Layout()
        ly.dbu = 0.001
        made = {}
        for name in dict.fromkeys(SLICE):
            desc = load_cell(name, spec)
            made[name] = (DRAW[name](ly, spec, desc), desc)
        row = [(made[n][0], made[n][1]["ports"]) for n in SLICE]
        top, ref_text, _ = array.build(ly, spec, row, rows=SLICE_ROWS, name="slice_column")
        write_gds(ly, top, out / "slice_column.gds")
        one, _, _ = array.build(ly, spec, row, rows=1, name="slice_row")
        write_gds(ly, one, out / "slice_row.gds")
        rails = array.rail_faults(ly, top, spec, row, SLICE_ROWS)
        tap = spec["slice"]["taps"]["cell"]
        write_gds(ly, made[tap][0].cell, out / f"{tap}.gds")
    gate(results, "rails:slice_column", not rails, rails or "one net per rail and track in each slice")
    results["width_um"] = round(sum(made[n][0].width for n in SLICE), 4)
    results["height_um"] = SLICE_ROWS * spec["slice"]["slice"]["height"]
    g.made.update(made=made, ref_text=ref_text, tap=tap)


def lvs_job(g, spec, shared):
    cdl = {n: shared[n]["cdl"] for n in dict.fromkeys(SLICE) if n != g.made["tap"]}
    cdl[g.made["tap"]] = next(v["tap_cdl"] for v in shared.values() if "tap_cdl" in v)
    ref = array.reference(cdl, g.made["ref_text"], g.out / "01_netlist" / "slice_column.cdl")
    ok = lvs.check(g.out / "slice_column.gds", "slice_column", ref, g.out / "03_lvs", True)
    gate(g.results, "lvs:slice_column", ok, "match" if ok else "netlists do not match")


def drc_job(g):
    v = drc.check(g.out / "slice_column.gds", "slice_column", g.out / "02_drc")
    gate(g.results, "drc:slice_column", not v, v or "clean")


def bench_job(g, spec, shared, level, corner):
    nets = {k: shared[c][LEVEL[level]] for k, c in bench_slice.CELLS.items()}
    tag = corner if level == "post-layout" else f"{corner}_schematic"
    g.made[("bench", level, corner)] = bench_slice.run_corner(nets, corner, spec, g.out / "05_sim" / tag)


def verdict_job(g, spec, corners):
    """Gates sim, standby (post-layout) and sim:schematic, standby:schematic."""
    results = g.results
    figs = {lv: {c: g.made[("bench", lv, c)] for c in corners} for lv in LEVEL}
    for lv in LEVEL:
        fails = bench_slice.judge(figs[lv], spec)
        gate(results, "sim" if lv == "post-layout" else "sim:schematic", not fails, fails or "all limits met")
        fails = standby.judge(figs[lv], spec)
        gate(results, "standby" if lv == "post-layout" else "standby:schematic", not fails,
             fails or f"below {spec['supply']['standby']['slice_max'] * 1e9:.0f} nA at "
                       f"{', '.join(standby.REQUIRED)}")
    results["figures"] = figs["post-layout"]
    results["schematic"] = {"figures": figs["schematic"]}


def tap_views(g, spec):
    """The tap cell's views (it has no bench): LEF and Verilog, gated like a
    cell's; its pin-only Liberty."""
    out, results, tap = g.out, g.results, g.made["tap"]
    t, tdesc = g.made["made"][tap]
    vdir = out / "07_views"
    vdir.mkdir(parents=True, exist_ok=True)
    with KLAYOUT:
        texts = ((f"{tap}.lef", views.lef(t, tdesc, spec)), (f"{tap}.v", views.verilog(tdesc, {})))
    for view, text in texts:
        (vdir / view).write_text(text)
        diff = views.against_committed(ROOT / "cells" / tap / view, text)
        gate(results, f"view:{view}", not diff, diff[:12] or "equal to the committed view")
    timing_views.pins_stage(tdesc, spec, None, out, results, round(t.width * t.height, 4))
    with KLAYOUT:
        bad = views.check_lef_pins((vdir / f"{tap}.lef").read_text(), out / f"{tap}.gds", tap, tdesc["ports"])
    gate(results, f"lef:pins:{tap}", not bad, bad or "every pin on its labelled shape")


def report(g, spec):
    """07_views/slice.md: the slice's short report, after every other job of the slice."""
    vdir = g.out / "07_views"
    vdir.mkdir(parents=True, exist_ok=True)
    results = dict(g.results, gates=dict(sorted(g.results["gates"].items())))
    (vdir / "slice.md").write_text(views.slice_report(spec, results))


# ------------------------------------------------------------------ the block
def block_flow_job(g, spec, out_root):
    """The routed block (nodebridge.block_flow): its gates into g.results."""
    from . import block_flow
    r = block_flow.run(spec, out_root, g.out)
    g.made["flow"] = r
    for k, v in r.items():
        if k == "gates":
            for name, gv in v.items():
                g.results["gates"][name] = gv
        else:
            g.results[k] = v


def block_picture(g, spec):
    from . import block_flow
    design = block_flow.block_spec(spec)["design"]
    picture(g.results, g.out / "01_signoff" / f"{design}.gds", design, g.out / "block.png")


def block_results(g, corners):
    """build/block/results.json and 07_views/results.json (the unmet list
    reads every build/<name>/07_views/results.json: the block's gates, and
    its timing figures per corner that it timed)."""
    r = dict(g.results, gates=dict(sorted(g.results["gates"].items())))
    (g.out / "results.json").write_text(json.dumps(r, indent=1, default=str))
    figs = r.get("figures", {})
    summary = dict(r, figures={c: figs[f"sta:{c}"] for c in corners if f"sta:{c}" in figs}, block=figs)
    (g.out / "07_views").mkdir(exist_ok=True)
    (g.out / "07_views" / "results.json").write_text(json.dumps(summary, indent=1, default=str))
