"""Edge keep-out gate (spec/slice.toml [edges]).  Planted cases on a
synthetic cell: each layer's keep-out one grid step (5 nm) short fails and
exactly met passes, on every side it applies to."""
import klayout.db as db
import pytest

from nodebridge import edges
from nodebridge.layers import LAYERS

W, H = 10.0, 7.56


def one_shape(layer, x1, y1, x2, y2, psd_around=False):
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("t")
    c.shapes(ly.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    return ly, c


def cases(spec):
    out = []
    for label, name, sides, keep in edges.keep_outs(spec):
        layer = "Activ" if name == "N+Activ" else name
        for s in sides:
            for short in (0.005, 0.0):
                d = keep - short
                box = {"l": (d, 3.0, d + 1.0, 4.0), "r": (W - d - 1.0, 3.0, W - d, 4.0),
                       "b": (4.0, d, 5.0, d + 1.0), "t": (4.0, H - d - 1.0, 5.0, H - d)}[s]
                out.append((label, layer, s, short, box, keep))
    return out


def test_every_keep_out_fails_just_past_and_passes_at(spec):
    wrong = []
    for label, layer, side, short, box, keep in cases(spec):
        ly, c = one_shape(layer, *box)
        faults = edges.check(ly, c, W, H, spec)
        # only the faults of the rule under test (a layer may have two rules)
        name = {"l": "left", "r": "right", "b": "bottom", "t": "top"}[side]
        mine = [f for f in faults if f.startswith(label) and f"the {name} edge (keep-out {keep:.3f}" in f]
        if short and not mine:
            wrong.append(f"{label} {short} um past the keep-out at side {side} was not caught")
        if not short and mine:
            wrong.append(f"{label} exactly at the keep-out at side {side} failed: {mine}")
    assert wrong == []


def test_build_edges_gates(results):
    for g in ("edges:cml_buf_x1", "edges:slice_tap"):
        assert results["gates"][g]["pass"], results["gates"][g]


def test_p_activ_is_not_n_activ(spec):
    ly, c = one_shape("Activ", 4.0, 0.0, 5.0, 1.0)
    c.shapes(ly.layer(*LAYERS["pSD"])).insert(db.DBox(3.8, 0.2, 5.2, 1.2))
    faults = edges.check(ly, c, W, H, spec)
    assert [f for f in faults if f.startswith("N+Activ")] == [f"N+Activ 0.000 um from the bottom edge (keep-out 0.100 um)"]


def test_empty_cell_fails(spec):
    ly = db.Layout()
    c = ly.create_cell("empty")
    with pytest.raises(ValueError):
        edges.check(ly, c, W, H, spec)
