"""Build every cell through every sign-off stage, then the slice and the
routed block, as one graph of jobs over all cores (nodebridge.graph).  Each
stage leaves its reports in a numbered folder of build/<cell>/
(build/slice/, build/block/):

  <cell>.gds, <cell>_array.gds   01 drawing (the tap cell: build/slice_tap/)
  01_netlist/                    xschem netlists (LVS reference, simulation)
  02_drc/<top>/                  kit DRC of the cell, the tap cell, the array
  03_lvs/<top>/                  kit LVS of the cell, the tap cell, the array
  04_pex/                        klayout-pex (2.5D: RC without an HBT, else coupling capacitance)
  05_sim/<corner>[_schematic]/   bench per corner, post-layout and schematic level
  06_xcheck/<corner>[_schematic]/  independent second bench, the same runs
  07_views/                      LEF, Verilog, datasheet, results.json (and the
                                 Liberty files, 07_views/liberty/)
  08_kitxor/                     XOR against every cell of the kit's standard cells

The graph (function `graph`, the one place it is written): per cell

  draw <- slice_tap draw          netlist
  picture, kitxor, drc:<top> x3 <- draw
  lvs:<top> x3 <- draw, netlist   pex <- draw, tools kpex (klayout-pex's venv, installed once)
  sim|xcheck:<corner>[_schematic] <- pex (post-layout) or netlist (schematic),
                                     and the same job of the driver or load cell (kinds.DRIVER)
  verdict <- every sim and xcheck job of the cell
  liberty:<corner> <- pex, ecl_buf_x1 pex   (cml2cmos_x1; then libxcheck, sta, kit per corner)
  pincap:<corner> <- pex                    (the cells without arcs; then
                                             pincapx, its second bench, where it has measured pins)
  views <- verdict, every liberty/libxcheck/sta/kit/pincap/pincapx job, draw
  function <- views                         (the two converters)

the slice: draw; picture x3, drc, tap views <- draw; lvs <- draw and every
cell's netlist; sim:<corner>[_schematic] <- the slice cells' pex or netlist
jobs; verdict <- the slice's sims; report <- every slice job.  The block:
flow <- every slice cell's draw and netlist (it reads their GDS and
hand-drawn netlists, and the committed LEF and Liberty files, whose
equality with the regenerated ones the views jobs gate); picture <- flow.

Each cell's results.json (07_views/) is written when the graph has run,
whatever failed: a job that raised without writing a gate, or that was not
run because a job it needs failed, stands in it as a failed gate named
after the job.  Progress: one line per finished job; at the end the timing
table, also written to build/timing.md.

Usage: python -m nodebridge.build [CELL ...] [--corners ci|all] [--out build]
       [--no-slice] [--no-block] [-j N]
The spec files are read and checked before anything is written.  Exit code
0 when every job passed, 1 when a gate failed (or a job was not run for
it), 2 on bad spec input or a wrong graph, 3 when a job could not run.
"""
import argparse
import datetime
import json
import os
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import cell_jobs as cj
from . import graph as gr
from . import charz, kinds, pinlib, slice_jobs as sj
from .cell_jobs import GateBook, Group
from .graph import Job
from .spec import ROOT, SpecError, load_cell, load_spec

CELLS = ["cml_buf_x1", "cmos2cml_x1", "cml_bias_sleep", "ecl_buf_x1", "cml2cmos_x1"]
SLICE = sj.SLICE


def install_kpex(run_dir):
    """klayout-pex's venv (tools/install_kpex.sh, which does nothing when it
    works already): a job of the graph, so that the drawings, netlists and
    schematic-level benches run while a clean clone installs it."""
    run_dir.mkdir(parents=True, exist_ok=True)
    log = run_dir / "install_kpex.log"
    with open(log, "w") as f:
        p = subprocess.run(["bash", str(ROOT / "tools" / "install_kpex.sh")], stdout=f, stderr=subprocess.STDOUT)
    if p.returncode != 0:
        raise RuntimeError(f"tools/install_kpex.sh exit {p.returncode}; see {log}")


def new_results(name, argv, **more):
    return {"cell": name, "command": argv, "date": datetime.date.today().isoformat(), "gates": GateBook(), **more}


def gated(g, body, *args):
    """A job function: body(g, *args), then the failed gates it wrote."""
    def fn():
        body(g, *args)
        return g.results["gates"].failed_of(GateBook.local.job)
    return fn


def cell_jobs(g, spec, corners, shared, tap):
    """The jobs of one cell (see the module doc).  A job lists the files it
    reads that the jobs it needs wrote (graph: a missing one fails it)."""
    n, kind = g.name, g.desc["kind"]
    J = lambda step, body, *args, needs=(), stage="", inputs=(): Job(n, step, gated(g, body, *args),
                                                                     tuple(needs), inputs, stage=stage)
    arr = f"{n}_array"
    gds = lambda *tops: lambda: [g.made["gds"][t] for t in tops]
    jobs = [J("draw", cj.draw, spec, tap["desc"], tap["gds"], needs=[f"{tap['name']} draw"], inputs=[tap["gds"]]),
            J("netlist", cj.netlists, tap["name"], shared),
            J("picture", lambda g_: cj.picture(g_.results, g_.made["gds"][n], n, g_.out / f"{n}.png"),
              needs=[f"{n} draw"]),
            J("kitxor", cj.kit_xor, tap["name"], needs=[f"{n} draw"]),
            J("pex", cj.pex_job, shared, needs=[f"{n} draw", "tools kpex"], inputs=gds(n))]
    for top, ref in ((n, "cdl"), (tap["name"], "tap_cdl"), (arr, "cdl")):
        jobs.append(J(f"drc:{top}", cj.drc_job, top, needs=[f"{n} draw"], inputs=gds(top)))
        jobs.append(J(f"lvs:{top}", cj.lvs_job, top, shared, needs=[f"{n} draw", f"{n} netlist"],
                      inputs=lambda top=top, ref=ref: [g.made["gds"][top], shared[n][ref]]))
    other = kinds.DRIVER.get(kind)
    benches = []
    for key, suffix in kinds.LEVELS:
        src = "pex" if key == "pex" else "netlist"
        for corner in corners:
            for second, step in ((False, "sim"), (True, "xcheck")):
                needs = [f"{n} {src}"] + ([f"{other} {src}"] if other else [])
                nets = lambda key=key: [shared[c][key] for c in (n, other) if c]
                benches.append(J(f"{step}:{corner}{suffix}", cj.bench_job, spec, shared, key, corner, second,
                                 needs=needs, stage=f"{step}{suffix and ':schematic'}", inputs=nets))
    jobs += benches
    jobs.append(J("verdict", cj.verdict_job, spec, corners, needs=[b.name for b in benches]))
    timing = []
    if kind == "cml2cmos":
        for c in charz.ci_corners(spec):
            timing.append(J(f"liberty:{c}", cj.liberty_job, spec, shared, c,
                            needs=[f"{n} pex", f"{kinds.DRIVER[kind]} pex"]))
            timing.append(J(f"libxcheck:{c}", cj.libxcheck_job, spec, shared, c, needs=[f"{n} liberty:{c}"]))
            timing.append(J(f"sta:{c}", cj.sta_job, c, needs=[f"{n} liberty:{c}"]))
            timing.append(J(f"kit:{c}", cj.kit_job, spec, shared, c, needs=[f"{n} liberty:{c}"]))
    else:
        pins = pinlib.measured_pins(g.desc, spec)
        for c in charz.ci_corners(spec):
            timing.append(J(f"pincap:{c}", cj.pincap_job, spec, shared, c,
                            needs=[f"{n} draw"] + ([f"{n} pex"] if pins else [])))
            if pins:
                timing.append(J(f"pincapx:{c}", cj.pincapx_job, spec, shared, c, needs=[f"{n} pincap:{c}"]))
    jobs += timing
    jobs.append(J("views", cj.views_job, spec, needs=[f"{n} verdict", f"{n} draw"] + [t.name for t in timing]))
    if kind in ("cml2cmos", "cmos2cml"):
        jobs.append(J("function", cj.function_job, spec, needs=[f"{n} views"]))
    return jobs


def tap_desc(spec):
    return load_cell(spec["slice"]["taps"]["cell"], spec)


def slice_jobs(g, spec, corners, shared):
    J = lambda step, body, *args, needs=(), stage="": Job("slice", step, gated(g, body, *args),
                                                          tuple(needs), stage=stage)
    cells = list(dict.fromkeys(c for c in SLICE if c != spec["slice"]["taps"]["cell"]))
    pics = [J(f"picture:{top}", lambda g_, top=top: cj.picture(g_.results, g_.out / f"{top}.gds", top,
                                                               g_.out / f"{top}.png"), needs=["slice draw"])
            for top in ("slice_row", "slice_column", spec["slice"]["taps"]["cell"])]
    jobs = [J("draw", sj.draw, spec), *pics,
            J("drc:slice_column", sj.drc_job, needs=["slice draw"]),
            J("lvs:slice_column", sj.lvs_job, spec, shared, needs=["slice draw"] + [f"{c} netlist" for c in cells]),
            J("tap views", sj.tap_views, spec, needs=["slice draw"], stage="views")]
    sims = []
    for level, key in sj.LEVEL.items():
        src = "pex" if key == "pex" else "netlist"
        for corner in corners:
            suffix = "" if key == "pex" else "_schematic"
            sims.append(J(f"sim:{corner}{suffix}", sj.bench_job, spec, shared, level, corner,
                          needs=[f"{c} {src}" for c in sj.bench_slice.CELLS.values()],
                          stage=f"sim{suffix and ':schematic'}"))
    jobs += sims
    jobs.append(J("verdict", sj.verdict_job, spec, corners, needs=[s.name for s in sims]))
    jobs.append(J("report", sj.report, spec, needs=[j.name for j in jobs]))
    return jobs


def block_jobs(g, spec, corners, out_root):
    cells = list(dict.fromkeys(SLICE))
    J = lambda step, body, *args, needs=(): Job("block", step, gated(g, body, *args), tuple(needs))
    tap = spec["slice"]["taps"]["cell"]
    needs = [f"{c} draw" for c in cells if c != tap] + [f"{c} netlist" for c in cells if c != tap]
    return [J("flow", sj.block_flow_job, spec, out_root, needs=needs + [f"{tap} draw"]),
            J("picture", sj.block_picture, spec, needs=["block flow"])]


def graph(spec, names, corners, out_root, argv, with_slice=True, with_block=True):
    """(jobs, groups): the whole build as jobs; groups {name: Group} hold the
    cells' (the slice's, the block's) results."""
    out_root = Path(out_root)
    tap = tap_desc(spec)
    tap_out = out_root / tap["name"]
    tapinfo = {"name": tap["name"], "desc": tap, "gds": tap_out / f"{tap['name']}.gds"}
    groups, shared = {}, {}
    jobs = [Job(tap["name"], "draw", lambda: (cj.draw_tap(spec, tap, tap_out), [])[1]),
            Job("tools", "kpex", lambda: (install_kpex(out_root / "tools"), [])[1], stage="install")]
    for n in sorted(names, key=lambda c: CELLS.index(c) if c in CELLS else 99):
        desc = load_cell(n, spec)
        groups[n] = Group(n, desc, out_root / n, new_results(n, argv, kind=desc["kind"], figures={}, xcheck={}))
        shared[n] = {}
        jobs += cell_jobs(groups[n], spec, corners, shared, tapinfo)
    if with_slice and set(CELLS) <= set(names):
        groups["slice"] = Group("slice", {}, out_root / "slice",
                                new_results("slice", argv, kind="slice", figures={}, row=SLICE))
        jobs += slice_jobs(groups["slice"], spec, corners, shared)
        if with_block:
            groups["block"] = Group("block", {}, out_root / "block", new_results("block", argv))
            jobs += block_jobs(groups["block"], spec, corners, out_root)
    return jobs, groups


# Estimated wall time of one job (s) by group and stage, for the order in
# which ready jobs take free slots (graph.ranks: the longest chain of work
# first).  From the timing table of a build on this machine kind
# (build/timing.md, 2026-12-18); an estimate orders jobs, it limits nothing.
COST = {"draw": 1, "netlist": 1, "picture": 1, "kitxor": 1, "drc": 25, "lvs": 8, "pex": 30,
        "sim": 150, "xcheck": 100, "sim:schematic": 45, "xcheck:schematic": 30, "verdict": 0,
        "liberty": 120, "libxcheck": 60, "sta": 5, "kit": 60, "pincap": 60, "pincapx": 60, "views": 2, "function": 5,
        "report": 0, "flow": 330, "install": 60}
COST_GROUP = {"cml2cmos_x1": 3.0, "cmos2cml_x1": 2.0}      # the converters' benches run longest


def cost(job):
    return COST.get(job.stage_name(), 10) * (COST_GROUP.get(job.group, 1.0)
                                            if job.stage_name().startswith(("sim", "xcheck")) else 1.0)


def finish(jobs, outcome, groups, corners):
    """Every group's results.json, with a failed gate for each of its jobs
    that raised without writing one or was not run."""
    for j in jobs:
        o = outcome[j.name]
        g = groups.get(j.group)
        if g is None or o.status == "PASS":
            continue
        wrote = g.results["gates"].by_job.get(j.name)
        if o.status == "NOT RUN" or (o.raised and not wrote):
            g.results["gates"][f"job:{j.step}"] = {"pass": False, "detail": "; ".join(o.detail)}
    for name, g in groups.items():
        if name == "block":
            if g.out.is_dir():
                sj.block_results(g, corners)
            continue
        r = dict(g.results, gates=dict(sorted(g.results["gates"].items())))
        (g.out / "07_views").mkdir(parents=True, exist_ok=True)
        (g.out / "07_views" / "results.json").write_text(json.dumps(r, indent=1, default=str))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog="python -m nodebridge.build")
    ap.add_argument("cells", nargs="*", default=CELLS)
    ap.add_argument("--corners", choices=["ci", "all"], default="ci")
    ap.add_argument("--out", default=str(ROOT / "build"))
    ap.add_argument("--no-slice", action="store_true", help="build the cells only")
    ap.add_argument("--no-block", action="store_true", help="leave out the routed block")
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1,
                    help="jobs at once (default: the machine's cores)")
    a = ap.parse_args(argv)
    try:
        spec = load_spec()
        for c in a.cells:
            load_cell(c, spec)
    except SpecError as e:
        print(f"spec error: {e}", file=sys.stderr)
        return 2
    if a.jobs < 1:
        print(f"-j {a.jobs}: at least one job at a time", file=sys.stderr)
        return 2
    corners = [k for k, c in spec["supply"]["corners"].items() if a.corners == "all" or c["ci"]]
    command = " ".join(["python -m nodebridge.build"] + ([shlex.join(argv)] if argv else []))
    try:
        jobs, groups = graph(spec, a.cells, corners, a.out, command, not a.no_slice, not a.no_block)
        gr.check(jobs)
    except (SpecError, gr.GraphError) as e:
        print(f"build graph: {e}", file=sys.stderr)
        return 2
    out_root = Path(a.out)
    for name in list(groups) + [tap_desc(spec)["name"], "tools"]:
        d = out_root / name
        if d.exists():
            shutil.rmtree(d)          # every job starts from an empty run folder
        d.mkdir(parents=True)
    t0 = time.monotonic()
    outcome = gr.run(jobs, a.jobs, log=lambda s: print(s, flush=True), local=GateBook.local, cost=cost)
    wall = time.monotonic() - t0
    finish(jobs, outcome, groups, corners)
    table = gr.timing_table(jobs, outcome, wall, a.jobs)
    (out_root / "timing.md").write_text(table)
    print(table)
    failed = {n: o for n, o in outcome.items() if o.status != "PASS"}
    for n, o in failed.items():
        print(f"FAILED {n}: {'; '.join(str(x) for x in o.detail)[:2000]}", file=sys.stderr)
    if any(o.raised for o in failed.values()):
        return 3
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
