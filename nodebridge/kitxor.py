"""No copy of a kit cell: XOR of Activ, GatPoly and Metal1 between each project
cell and every cell of the kit's standard-cell GDS.

A project cell equals a kit cell when, under one of the eight orientations
(rotations by 0/90/180/270 degrees, with and without a mirror, about the
project cell's origin), its flattened and merged Activ, GatPoly and Metal1
shapes XOR to nothing against the kit cell's flattened and merged shapes on
the same layers, both cells aligned on their own origin (no shift is tried).
A cell with no shapes on any of the three layers is never counted as equal:
two cells that are both empty on these layers are not a copy of each other.

Before any XOR, a pre-filter compares, layer by layer, the merged area (the
same under every orientation) and the bounding box after the orientation;
only a kit cell that agrees on all three layers is XORed.

Any failure to read the kit GDS or a project GDS raises: a check that cannot
run fails, it never passes.

    python -m nodebridge.kitxor [--run-dir D] GDS:TOP [GDS:TOP ...]
    exit 0: no project cell equals a kit cell; 1: a match; 3: could not run.
"""
import argparse
import sys
import tempfile
import time
from pathlib import Path

from .layers import LAYERS
from .spec import kit_file

COMPARED = ("Activ", "GatPoly", "Metal1")
KIT_GDS = ("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
# (name, rotation in quarter turns, mirror at the x axis first)
ORIENTATIONS = (
    ("R0", 0, False), ("R90", 1, False), ("R180", 2, False), ("R270", 3, False),
    ("MX", 0, True), ("MX.R90", 1, True), ("MY", 2, True), ("MY.R90", 3, True),
)


def kit_gds():
    """Path of the kit's standard-cell GDS; raises if it is missing."""
    return kit_file(*KIT_GDS)


def _read(path):
    import klayout.db as db
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"GDS missing: {path}")
    ly = db.Layout()
    ly.read(str(path))          # raises RuntimeError on an unreadable file
    if ly.cells() == 0:
        raise ValueError(f"GDS has no cells: {path}")
    return ly


def cell_layers(ly, cell, dbu):
    """Merged Regions of the three compared layers of `cell` (flattened),
    in units of `dbu` (a project layout on another grid is scaled)."""
    import klayout.db as db
    out = {}
    for name in COMPARED:
        li = ly.find_layer(*LAYERS[name])
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        if abs(ly.dbu - dbu) > 1e-12:
            r = r.transformed(db.ICplxTrans(ly.dbu / dbu))
        out[name] = r.merged()
    return out


def _sig(regions):
    """Per-layer (area, bbox) of merged Regions."""
    return {n: (r.area(), r.bbox()) for n, r in regions.items()}


def is_empty(regions):
    return all(r.is_empty() for r in regions.values())


def load_kit(path=None):
    """{kit cell name: (regions, signature)} for every cell of the kit GDS and
    its database unit. Raises if the GDS is unreadable or no cell has any
    shape on the compared layers."""
    ly = _read(path or kit_gds())
    kit = {}
    for c in ly.each_cell():
        regs = cell_layers(ly, c, ly.dbu)
        kit[c.name] = (regs, _sig(regs))
    if all(is_empty(r) for r, _ in kit.values()):
        raise ValueError(f"kit GDS has no shapes on {', '.join(COMPARED)}: {path}")
    return kit, ly.dbu


def project_layers(path, top, dbu):
    """Merged Regions of a project cell (top cell `top` of GDS `path`)."""
    ly = _read(path)
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"no cell {top} in {path}")
    return cell_layers(ly, cell, dbu)


def equal(a, b):
    """True when every compared layer of Regions a and b XORs to nothing and
    they are not both empty on all layers."""
    if is_empty(a) or is_empty(b):
        return False
    return all((a[n] ^ b[n]).is_empty() for n in COMPARED)


def match_cell(regions, kit):
    """Kit cells equal to a project cell under some orientation.
    Returns (matches [(kit cell, orientation)], comparisons, XORs run)."""
    import klayout.db as db
    matches, compared, xors = [], 0, 0
    if is_empty(regions):
        return matches, 0, 0
    area = {n: r.area() for n, r in regions.items()}
    box = {n: r.bbox() for n, r in regions.items()}
    for oname, rot, mirror in ORIENTATIONS:
        t = db.Trans(rot, mirror, 0, 0)
        sig = {n: (area[n], box[n].transformed(t) if not box[n].empty() else box[n])
               for n in COMPARED}
        moved = None
        for kname, (kregs, ksig) in kit.items():
            compared += 1
            if any(sig[n] != ksig[n] for n in COMPARED):
                continue
            if moved is None:
                moved = {n: r.transformed(t) for n, r in regions.items()}
            xors += 1
            if equal(moved, kregs):
                matches.append((kname, oname))
    return matches, compared, xors


def run(cells, run_dir, kit_path=None):
    """Compare each project cell {name: (GDS path, top cell)} with every kit
    cell; write run_dir/kitxor.txt. Raises when a GDS cannot be read."""
    t0 = time.monotonic()
    if not cells:
        raise ValueError("no project cells given")
    kit, dbu = load_kit(kit_path)
    matches, compared, xors = [], 0, 0
    lines = []
    for name, (path, top) in cells.items():
        regs = project_layers(path, top, dbu)
        m, c, x = match_cell(regs, kit)
        compared += c
        xors += x
        matches += [{"cell": name, "kit_cell": k, "orientation": o} for k, o in m]
        state = "no shapes on the compared layers" if is_empty(regs) else \
            (", ".join(f"{k} {o}" for k, o in m) or "no kit cell equal")
        lines.append(f"{name} ({Path(path).name}:{top}): {state}")
    secs = time.monotonic() - t0
    detail = (f"{len(cells)} cells x {len(kit)} kit cells x {len(ORIENTATIONS)} orientations: "
              f"{compared} comparisons, {xors} XORed after the area/bbox pre-filter, "
              f"{len(matches)} equal ({secs:.2f} s)")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "kitxor.txt").write_text(
        f"XOR of {', '.join(COMPARED)} against the kit standard-cell GDS "
        f"{'/'.join(KIT_GDS)}\n" + "\n".join(lines) + "\n" + detail + "\n")
    return {"pass": not matches, "matches": matches, "compared": compared,
            "kit_cells": len(kit), "detail": detail}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m nodebridge.kitxor")
    ap.add_argument("cells", nargs="+", metavar="GDS:TOP")
    ap.add_argument("--run-dir", default=None, help="report folder (default: a new temporary folder)")
    a = ap.parse_args(argv)
    try:
        cells = {}
        for arg in a.cells:
            path, sep, top = arg.rpartition(":")
            if not sep or not path or not top:
                raise ValueError(f"expected GDS:TOP, got {arg}")
            cells[top] = (Path(path), top)
        run_dir = Path(a.run_dir) if a.run_dir else Path(tempfile.mkdtemp(prefix="kitxor_"))
        res = run(cells, run_dir)
    except Exception as e:  # a check that cannot run fails
        print(f"kitxor: could not run: {type(e).__name__}: {e}", file=sys.stderr)
        return 3
    for m in res["matches"]:
        print(f"MATCH {m['cell']} = {m['kit_cell']} ({m['orientation']})")
    print(res["detail"])
    print(f"report: {run_dir / 'kitxor.txt'}")
    return 0 if res["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
