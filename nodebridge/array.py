"""Abutment array: a cell in a column of slices (oriented as slice.toml
says) and side by side with itself, with the tap cell at both ends of every
slice row.  Its reference netlist instantiates the cell and the tap cell by
position, in the port order of their descriptions, so that a port swap in a
cell's .subckt line fails LVS of the array.

Every instance's signal pins are labelled at the top level with their own
net names (A_r0c1 ...), so that the comparison is fixed by name at the top.
"""
import klayout.db as db

from . import draw


def row_trans(row, height, orientation, x=0.0):
    if orientation == "MX" and row % 2:
        return db.DTrans(0, True, x, (row + 1) * height)
    return db.DTrans(0, False, x, row * height)


def rail_net(net, y, row, height, mirrored):
    """Top-level name of a rail: its net and the index of the slice edge it lies on."""
    frac = round(y / height)
    edge = row + (1 - frac if mirrored else frac)
    return f"{net}_e{edge}"


def build(layout, spec, cell_d, cell_ports, tap_d, tap_ports, rows=3, cols=2):
    """Draw the array; return (top cell, reference .subckt text, top port list)."""
    s = spec["slice"]
    H = s["slice"]["height"]
    orient = s["slice"]["column_orientation"]
    name = f"{cell_d.name}_array"
    top = layout.create_cell(name)
    lines, ports = [], []
    layer_text = {k: layout.layer(*v) for k, v in _text_layers().items()}

    def add_label(layer, text, trans, box):
        c = trans * box.center()
        top.shapes(layer_text[layer]).insert(db.DText(text, db.DTrans(db.DVector(c.x, c.y))))
        if text not in ports:
            ports.append(text)

    for r in range(rows):
        mirrored = orient == "MX" and r % 2 == 1
        x = 0.0
        slots = [("t", 0)] + [("c", j) for j in range(cols)] + [("t", 1)]
        for kind, j in slots:
            d = tap_d if kind == "t" else cell_d
            t = row_trans(r, H, orient, x)
            top.insert(db.DCellInstArray(d.cell.cell_index(), t))
            nets = {}
            for port in (tap_ports if kind == "t" else cell_ports):
                shapes = d.pins.get(port)
                if not shapes:
                    raise ValueError(f"{d.name}: port {port} has no pin shape")
                layer, box = shapes[0]
                rails = [rr for rr in s["rails"] if rr["net"] == port]
                tracks = [tr for tr in s["tracks"].values() if tr["net"] == port]
                if rails:
                    net = rail_net(port, rails[0]["y"], r, H, mirrored)
                elif tracks:
                    net = f"{port}_r{r}"
                else:
                    net = f"{port}_r{r}c{j}"
                nets[port] = net
                if kind == "c" or rails:
                    add_label(layer, net, t, box)
            inst = f"X{kind}{r}_{j}"
            order = tap_ports if kind == "t" else cell_ports
            lines.append(f"{inst} {' '.join(nets[p] for p in order)} {d.name}")
            x += d.width
    text = [f".subckt {name} {' '.join(ports)}"] + lines + [f".ends {name}"]
    return top, "\n".join(text) + "\n", ports


def _text_layers():
    from .layers import LAYERS
    return {k[: -len(".text")]: v for k, v in LAYERS.items() if k.endswith(".text")}
