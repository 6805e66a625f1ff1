"""Abutment arrays: a row of drawn cells (left to right, e.g. slice_tap | cell
| cell | slice_tap, or a whole slice) repeated in a column of slices
oriented as slice.toml says, and the LVS reference that instantiates the
cells' hand-drawn netlists by position, in the port order of their
descriptions (so that a port swap in a cell's .subckt line fails LVS of the
array).

Labels at the top level:
  - every rail and track of a slice row is ONE net of the reference (one
    per slice edge for the rails on an edge, which mirrored neighbours
    share) and carries one label, on the last cell of the row that has
    the port, so that only the drawn metal, never a second label of the
    same name, can join the cells along the row;
  - every signal pin of every instance is labelled with its own net name
    (A_r0c1 ...), so that the comparison is fixed by name at the top.

The kit's LVS deck calls `purge` on the extracted layout netlist in its RF
MOS model mapping (rule_decks/rfmos_model_mapping.lvs), before any run
option applies.  In runs of the kit LVS here (deep mode, with and without
--no_simplify) the extracted netlist held no net for a rail or track that
reaches no device, and a 0.5 um gap in the SLEEP track of cml_buf_x1 or in
the VDD rail of slice_tap left the array matching; a gap that cuts a net
between devices, or between the devices and the one label, failed it.  So
rail_faults() checks the rails and tracks on the drawn metal itself
(KLayout net extraction over Metal1 to Metal3 and their vias): one net per
rail and track in each slice, reaching both side edges and the middle of
every cell of the row, and no two of them one net.  The array gate is the
kit LVS and rail_faults() together.
"""
from pathlib import Path

import klayout.db as db

from .layers import LAYERS


def row_trans(row, height, orientation, x=0.0):
    if orientation == "MX" and row % 2:
        return db.DTrans(0, True, x, (row + 1) * height)
    return db.DTrans(0, False, x, row * height)


def slice_net(spec, port, row):
    """Top-level name of a rail or track port in slice row `row`: rails on a
    slice edge are named by the edge's index in the column (mirrored
    neighbours share them), every other rail and track by its row; None for
    a port on no rail or track."""
    s = spec["slice"]
    H = s["slice"]["height"]
    mirrored = s["slice"]["column_orientation"] == "MX" and row % 2 == 1
    for r in s["rails"] + list(s["tracks"].values()):
        if r["net"] != port:
            continue
        if abs(r["y"]) < 1e-9 or abs(r["y"] - H) < 1e-9:
            frac = 1 if r["y"] > 0 else 0
            return f"{port}_e{row + (1 - frac if mirrored else frac)}"
        return f"{port}_r{row}"
    return None


def build(layout, spec, row, rows=3, name=None):
    """Draw `rows` slices of the row [(Drawing, ports), ...]; return (top
    cell, reference .subckt text (array only, see reference()), top port list)."""
    s = spec["slice"]
    H = s["slice"]["height"]
    orient = s["slice"]["column_orientation"]
    if not row:
        raise ValueError("an array row needs at least one cell")
    for d, _ in row:
        if abs(d.height - H) > 1e-9:
            raise ValueError(f"{d.name}: height {d.height} um, not the slice's {H} um")
    name = name or f"{row[0][0].name}_array"
    top = layout.create_cell(name)
    text_layer = {k[: -len(".text")]: layout.layer(*v) for k, v in LAYERS.items() if k.endswith(".text")}
    lines, ports = [], []
    last = {port: k for k, (_, cell_ports) in enumerate(row) for port in cell_ports}   # last cell with the port

    def add_label(layer, net, trans, box):
        c = trans * box.center()
        top.shapes(text_layer[layer]).insert(db.DText(net, db.DTrans(db.DVector(c.x, c.y))))
        ports.append(net)

    for r in range(rows):
        x = 0.0
        for k, (d, cell_ports) in enumerate(row):
            t = row_trans(r, H, orient, x)
            top.insert(db.DCellInstArray(d.cell.cell_index(), t))
            nets = []
            for port in cell_ports:
                shapes = d.pins.get(port)
                if not shapes:
                    raise ValueError(f"{d.name}: port {port} has no pin shape")
                layer, box = shapes[0]
                net = slice_net(spec, port, r)
                if net is None:
                    net = f"{port}_r{r}c{k}"
                    add_label(layer, net, t, box)
                elif net not in ports and k == last[port]:
                    add_label(layer, net, t, box)     # the one label of this rail or track
                nets.append(net)
            lines.append(f"X{r}_{k} {' '.join(nets)} {d.name}")
            x += d.width
    text = [f".subckt {name} {' '.join(ports)}"] + lines + [f".ends {name}"]
    return top, "\n".join(text) + "\n", ports


def reference(cdl_by_cell, array_text, path):
    """Write the array's LVS reference to `path`: the hand-drawn cell netlists
    ({cell name: .cdl path}) with their local substrate label SUB turned into
    a last pin (the array's one substrate joins every instance), then the
    array subckt of build() instantiating them by position."""
    parts = []
    for cell, f in cdl_by_cell.items():
        lines = []
        found = False
        for line in Path(f).read_text().splitlines():
            if line.startswith("**"):
                continue
            if line.lower().startswith(".subckt "):
                if line.split()[1] != cell:
                    raise ValueError(f"{f}: .subckt {line.split()[1]}, expected {cell}")
                found = True
                line += " SUB"
            lines.append(line)
        if not found:
            raise ValueError(f"{f}: no .subckt line")
        parts.append("\n".join(lines))
    body = []
    for line in array_text.splitlines():
        if line.startswith("X"):
            *nets, cell = line.split()
            if cell not in cdl_by_cell:
                raise ValueError(f"array instance of {cell}: no netlist given")
            line = " ".join(nets + ["SUB_ARRAY", cell])
        body.append(line)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts) + "\n" + "\n".join(body) + "\n")
    return path


# Metal connectivity of the rail check: every layer and via the cells draw
# from Metal1 up (nodebridge.layers).
METAL_STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
PROBE_INSET = 0.0025     # um inside a cell's side edge: half the 5 nm grid


def rail_faults(layout, top, spec, row, rows=3):
    """Faults (empty when none) of the rails and tracks of the array `top`
    drawn by build() from `row` and `rows`: nets extracted flat from the
    metal stack; each rail and track of each slice row is probed on its
    centre line at both side edges and the middle of every cell, and all
    probes must hit one net; no two different rails or tracks may be one
    net (a rail on a slice edge is one net for the two slices that share it)."""
    s = spec["slice"]
    H = s["slice"]["height"]
    orient = s["slice"]["column_orientation"]
    l2n = db.LayoutToNetlist(top.name, layout.dbu)
    regs = {}
    for name in METAL_STACK:
        li = layout.find_layer(*LAYERS[name])
        regs[name] = db.Region() if li is None else db.Region(top.begin_shapes_rec(li))
        l2n.register(regs[name], name)
    for a, b in zip(METAL_STACK, METAL_STACK[1:]):
        l2n.connect(regs[a])
        l2n.connect(regs[a], regs[b])
    l2n.connect(regs[METAL_STACK[-1]])
    l2n.extract_netlist()

    faults, owner = [], {}
    xs = [0.0]
    for d, _ in row:
        xs.append(xs[-1] + d.width)
    for r in range(rows):
        trans = row_trans(r, H, orient)
        for e in s["rails"] + list(s["tracks"].values()):
            net_name = slice_net(spec, e["net"], r)
            y = (trans * db.DPoint(0, e["y"])).y
            found = set()
            for k, (d, _) in enumerate(row):
                for x in (xs[k] + PROBE_INSET, (xs[k] + xs[k + 1]) / 2, xs[k + 1] - PROBE_INSET):
                    net = l2n.probe_net(regs[e["layer"]], db.DPoint(x, y))
                    if net is None:
                        faults.append(f"{net_name}: no {e['layer']} at ({x:.4f}, {y:.3f}) in {d.name} (slot {k})")
                    else:
                        found.add(net.cluster_id)
            if len(found) > 1:
                faults.append(f"{net_name}: {len(found)} nets along the row, not one")
            for cid in found:
                if owner.setdefault(cid, net_name) != net_name:
                    faults.append(f"{net_name} and {owner[cid]} are one net")
    return faults


def main(argv=None):
    """python -m nodebridge.array NAME OUT_DIR CELL [CELL ...] [--rows N]:
    draw the row of cells (left to right) in a column of N slices (default
    3) as OUT_DIR/NAME.gds, its LVS reference from the cells' schematics as
    OUT_DIR/NAME.cdl, and the rail check's faults as OUT_DIR/NAME_rails.json."""
    import argparse
    import json

    from . import schematic
    from .cells import DRAW
    from .draw import write_gds
    from .spec import ROOT, load_cell, load_spec

    ap = argparse.ArgumentParser(prog="python -m nodebridge.array")
    ap.add_argument("name")
    ap.add_argument("out_dir", type=Path)
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--rows", type=int, default=3)
    a = ap.parse_args(argv)
    spec = load_spec()
    ly = db.Layout()
    ly.dbu = 0.001
    made = {}
    for n in dict.fromkeys(a.cells):
        desc = load_cell(n, spec)
        made[n] = (DRAW[n](ly, spec, desc), desc)
    row = [(made[n][0], made[n][1]["ports"]) for n in a.cells]
    top, text, _ = build(ly, spec, row, rows=a.rows, name=a.name)
    out = a.out_dir.resolve()
    write_gds(ly, top, out / f"{a.name}.gds")
    cdl = {n: schematic.netlist(ROOT / "cells" / n / f"{n}.sch", out / "01_netlist", "lvs") for n in made}
    reference(cdl, text, out / f"{a.name}.cdl")
    (out / f"{a.name}_rails.json").write_text(json.dumps(rail_faults(ly, top, spec, row, a.rows), indent=1))
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
