"""Drawing primitives over klayout.db: rectangles, vias, rails, pin columns,
labels.  Every shape drawn for a net is recorded, so the views (LEF) come
from the same geometry as the GDS."""
import klayout.db as db

from .layers import LAYERS, VIA, ENDCAP


class Drawing:
    """One cell being drawn: its klayout cell and the shapes per net."""

    def __init__(self, layout, name, width, height):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.width = width
        self.height = height
        self.nets = {}        # net -> list of (layer, DBox)
        self.pins = {}        # port -> list of (layer, DBox): the pin shapes
        self.layer_index = {k: layout.layer(*v) for k, v in LAYERS.items()}

    def shapes(self, layer):
        return self.cell.shapes(self.layer_index[layer])


def snap(v, grid=0.005):
    return round(round(v / grid) * grid, 4)


def rect(d, layer, x1, y1, x2, y2, net=None):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    d.shapes(layer).insert(box)
    if net is not None:
        d.nets.setdefault(net, []).append((layer, box))
    return box


def label(d, layer, net, x, y):
    """A text on the layer's text datatype (25): the kit's LVS names nets by it."""
    d.shapes(layer + ".text").insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))


def via(d, lower, cut, upper, x, y, net, lower_long="x", upper_long="x"):
    """A single via with endcap enclosure on both metals along their long axes."""
    h = VIA / 2
    e_lo = (ENDCAP, 0.01) if lower_long == "x" else (0.01, ENDCAP)
    e_up = (ENDCAP, 0.005) if upper_long == "x" else (0.005, ENDCAP)
    rect(d, cut, x - h, y - h, x + h, y + h)
    rect(d, lower, x - h - e_lo[0], y - h - e_lo[1], x + h + e_lo[0], y + h + e_lo[1], net)
    rect(d, upper, x - h - e_up[0], y - h - e_up[1], x + h + e_up[0], y + h + e_up[1], net)


def place(d, pcell, x, y, rot=0, mirror=False):
    d.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(rot, mirror, snap(x), snap(y))))


def rails(d, slice_spec):
    """Every rail and track of the slice (slice.toml [[rails]] and [tracks]),
    full width and labelled, each recorded as its net's pin: a cell that does
    not use a net passes it through, so that abutted cells join every rail
    and track with no routing."""
    for r in slice_spec["rails"] + list(slice_spec["tracks"].values()):
        h = r["width"] / 2
        box = rect(d, r["layer"], 0, r["y"] - h, d.width, r["y"] + h, r["net"])
        label(d, r["layer"], r["net"], d.width / 2, r["y"])
        d.pins.setdefault(r["net"], []).append((r["layer"], box))


def slice_nets(slice_spec):
    """Nets of the slice's rails and tracks, in the spec's order."""
    return [r["net"] for r in slice_spec["rails"] + list(slice_spec["tracks"].values())]


def pin_column(d, pins_spec, net, x, y1, y2):
    """A vertical Metal2 pin column centred on x (on the width grid)."""
    h = pins_spec["width"] / 2
    if y2 - y1 < pins_spec["min_length"] - 1e-9:
        raise ValueError(f"pin {net}: column {y2 - y1:.3f} um shorter than the spec's {pins_spec['min_length']} um")
    box = rect(d, pins_spec["layer"], x - h, y1, x + h, y2, net)
    label(d, pins_spec["layer"], net, x, (y1 + y2) / 2)
    d.pins.setdefault(net, []).append((pins_spec["layer"], box))


def boundary(d):
    rect(d, "prBoundary", 0, 0, d.width, d.height)


def write_gds(layout, cell, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.write_context_info = False
    opt.select_all_cells()
    opt.clear_cells()
    opt.add_cell(cell.cell_index())
    layout.write(str(path), opt)
