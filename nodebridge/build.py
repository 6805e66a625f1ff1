"""Build a cell through every sign-off stage, each leaving its reports in a
numbered folder of build/<cell>/:

  <cell>.gds, <cell>_array.gds   01 drawing (and the tap cell's GDS)
  01_netlist/                    xschem netlists (LVS reference, simulation)
  02_drc/<top>/                  kit DRC of the cell, the tap cell, the array
  03_lvs/<top>/                  kit LVS of the cell, the tap cell, the array
  04_pex/                        klayout-pex (2.5D, coupling capacitance)
  05_sim/<corner>[_schematic]/   bench per corner, post-layout and schematic level
  06_xcheck/<corner>[_schematic]/  independent second bench, the same runs
  07_views/                      LEF, Verilog, datasheet, results.json

Usage: python -m nodebridge.build [CELL ...] [--corners ci|all] [--out build]
The spec files are read and checked before anything is written.  Exit code
0 when every gate passed, 1 when a gate failed, 2 on bad spec input, 3 when
a stage could not run.
"""
import argparse
import datetime
import json
import shlex
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from . import array, crosscheck, drc, edges, lvs, pex, schematic, sim, verdict, views
from .cells import DRAW
from .draw import write_gds
from .spec import ROOT, SpecError, load_cell, load_spec

CML_CELLS = ["cml_buf_x1"]


def draw_all(spec, cell, tap, out):
    """01: the cell, the tap cell and the abutment array, written as GDS."""
    ly = db.Layout()
    ly.dbu = 0.001
    d = DRAW[cell["name"]](ly, spec, cell)
    t = DRAW[tap["name"]](ly, spec, tap)
    top, ref, ports = array.build(ly, spec, d, cell["ports"], t, tap["ports"])
    gds = {
        cell["name"]: out / f"{cell['name']}.gds",
        tap["name"]: out.parent / tap["name"] / f"{tap['name']}.gds",
        top.name: out / f"{top.name}.gds",
    }
    write_gds(ly, d.cell, gds[cell["name"]])
    write_gds(ly, t.cell, gds[tap["name"]])
    write_gds(ly, top, gds[top.name])
    return d, t, top.name, ref, gds


def array_reference(cell_cdl, tap_cdl, array_text, path):
    """Reference of the array: the hand-drawn cell netlists with their local
    substrate label SUB turned into a last pin (the array's one substrate
    joins every instance), and the array subckt instantiating them by
    position (array.build)."""
    parts = []
    for f in (cell_cdl, tap_cdl):
        lines = []
        for line in Path(f).read_text().splitlines():
            if line.startswith("**"):
                continue
            if line.lower().startswith(".subckt "):
                line += " SUB"
            lines.append(line)
        parts.append("\n".join(lines))
    body = []
    for line in array_text.splitlines():
        if line.startswith("X"):
            *nets, sub = line.split()
            line = " ".join(nets + ["SUB_ARRAY", sub])
        body.append(line)
    path.write_text("\n".join(parts) + "\n" + "\n".join(body) + "\n")
    return path


def gate(results, name, ok, detail):
    results["gates"][name] = {"pass": bool(ok), "detail": detail}


def build_cell(name, spec, out_root, corners, argv):
    cell = load_cell(name, spec)
    tap = load_cell(spec["slice"]["taps"]["cell"], spec)
    out = Path(out_root) / name
    if out.exists():
        shutil.rmtree(out)          # every stage starts from an empty run folder
    out.mkdir(parents=True)
    results = {"cell": name, "command": argv, "date": datetime.date.today().isoformat(),
               "gates": {}, "figures": {}, "xcheck": {}}

    d, t, array_top, array_text, gds = draw_all(spec, cell, tap, out)
    for dd in (d, t):
        bad = edges.check(dd.layout, dd.cell, dd.width, dd.height, spec)
        gate(results, f"edges:{dd.name}", not bad, bad or "every keep-out held")
    results["area_um2"] = round(d.width * d.height, 4)
    results["width_um"], results["height_um"] = d.width, d.height

    nl = out / "01_netlist"
    sch = ROOT / "cells" / name / f"{name}.sch"
    tap_sch = ROOT / "cells" / tap["name"] / f"{tap['name']}.sch"
    cdl = schematic.netlist(sch, nl, "lvs")
    tap_cdl = schematic.netlist(tap_sch, nl, "lvs")
    sim_net = schematic.netlist(sch, nl, "sim")
    arr_ref = array_reference(cdl, tap_cdl, array_text, nl / f"{array_top}.cdl")

    # 02 DRC and 03 LVS and 04 extraction, side by side (one thread each)
    jobs = {}
    with ThreadPoolExecutor(max_workers=4) as ex:
        for top in (name, tap["name"], array_top):
            jobs["drc:" + top] = ex.submit(drc.check, gds[top], top, out / "02_drc" / top)
        jobs["lvs:" + name] = ex.submit(lvs.check, gds[name], name, cdl, out / "03_lvs" / name)
        jobs["lvs:" + tap["name"]] = ex.submit(lvs.check, gds[tap["name"]], tap["name"], tap_cdl,
                                                out / "03_lvs" / tap["name"])
        jobs["lvs:" + array_top] = ex.submit(lvs.check, gds[array_top], array_top, arr_ref,
                                              out / "03_lvs" / array_top, True)
        jobs["pex"] = ex.submit(pex.run_pex, gds[name], name, out / "04_pex")
        done = {k: f.result() for k, f in jobs.items()}
    for top in (name, tap["name"], array_top):
        v = done["drc:" + top]
        gate(results, f"drc:{top}", not v, v or "clean")
        m = done["lvs:" + top]
        gate(results, f"lvs:{top}", m, "match" if m else "netlists do not match")

    dut = pex.to_ngspice(done["pex"], out / "04_pex" / f"{name}_pex.spice", name, cell["ports"])

    # 05 simulation and 06 the independent bench: post-layout (the extracted
    # netlist) and schematic level (the xschem netlist), every CI corner
    sch = results["schematic"] = {"figures": {}, "xcheck": {}}
    for corner in corners:
        for netlist, res, tag in ((dut, results, corner), (sim_net, sch, f"{corner}_schematic")):
            res["figures"][corner] = sim.run_corner(netlist, name, corner, spec, out / "05_sim" / tag)
            res["xcheck"][corner] = crosscheck.measure(netlist, name, corner, spec, out / "06_xcheck" / tag)
    fails = verdict.judge(results["figures"], spec, cell["function"])
    gate(results, "sim", not fails, fails or "all limits met")
    fails = verdict.judge(sch["figures"], spec, cell["function"])
    gate(results, "sim:schematic", not fails, fails or "all limits met")

    # 07 views
    vdir = out / "07_views"
    vdir.mkdir(parents=True, exist_ok=True)
    results["views"] = views.write_all(d, cell, spec, results, vdir)
    lef_text = (vdir / f"{name}.lef").read_text()
    bad = views.check_lef_pins(lef_text, gds[name], name, cell["ports"])
    gate(results, "lef:pins", not bad, bad or "every pin on its labelled shape")
    for view in (f"{name}.lef", f"{name}.v"):
        committed = ROOT / "cells" / name / view
        diff = views.drift(committed.read_text(), (vdir / view).read_text()) if committed.is_file() \
            else [f"{committed} missing"]
        gate(results, f"view:{view}", not diff, diff[:12] or "equal to the committed view")
    (vdir / "results.json").write_text(json.dumps(results, indent=1, default=str))
    return results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog="python -m nodebridge.build")
    ap.add_argument("cells", nargs="*", default=CML_CELLS)
    ap.add_argument("--corners", choices=["ci", "all"], default="ci")
    ap.add_argument("--out", default=str(ROOT / "build"))
    a = ap.parse_args(argv)
    try:
        spec = load_spec()
        for c in a.cells:
            load_cell(c, spec)
    except SpecError as e:
        print(f"spec error: {e}", file=sys.stderr)
        return 2
    corners = [k for k, c in spec["supply"]["corners"].items() if a.corners == "all" or c["ci"]]
    command = " ".join(["python -m nodebridge.build"] + ([shlex.join(argv)] if argv else []))
    bad = False
    for c in a.cells:
        try:
            r = build_cell(c, spec, a.out, corners, command)
        except Exception as e:  # a stage that cannot run is a failure, never a pass
            print(f"{c}: a stage could not run: {type(e).__name__}: {e}", file=sys.stderr)
            return 3
        for g, v in r["gates"].items():
            print(f"{c}: {g}: {'PASS' if v['pass'] else 'FAIL'} ({v['detail']})")
            bad |= not v["pass"]
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
