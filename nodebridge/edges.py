"""Stage: the slice's edge keep-outs (spec/slice.toml [edges]) on a drawn
cell, so that any two cells abut DRC-clean whatever their neighbours are.

  pSD        every side          >= edges.psd
  NWell      every side          >= edges.nwell
  TRANS      left and right      >= edges.trans_side
  TRANS      bottom and top      >= edges.trans_topbottom
  N+Activ    bottom and top      >= edges.nplus_topbottom   (Activ outside pSD)
  NWell      bottom and top      >= edges.nplus_topbottom
  ThickGateOx every side         >= edges.tgo
  SalBlock   every side          >= edges.salblock
"""
from .layers import region

DBU = 0.001


def keep_outs(spec):
    e = spec["slice"]["edges"]
    return [("pSD", "pSD", "lrbt", e["psd"]),
            ("NWell", "NWell", "lrbt", e["nwell"]),
            ("TRANS", "TRANS", "lr", e["trans_side"]),
            ("TRANS", "TRANS", "bt", e["trans_topbottom"]),
            ("N+Activ", "N+Activ", "bt", e["nplus_topbottom"]),
            ("NWell", "NWell", "bt", e["nplus_topbottom"]),
            ("ThickGateOx", "ThickGateOx", "lrbt", e["tgo"]),
            ("SalBlock", "SalBlock", "lrbt", e["salblock"])]


def check(layout, cell, width, height, spec):
    """Faults (empty when every keep-out holds) of `cell` drawn in a width x height slice."""
    if cell.bbox().empty():
        raise ValueError(f"{cell.name}: nothing drawn, no edge to check")
    regions = {name: region(layout, cell, name) for name in ("pSD", "NWell", "TRANS", "ThickGateOx", "SalBlock")}
    regions["N+Activ"] = region(layout, cell, "Activ") - regions["pSD"]
    faults = []
    for label, name, sides, keep in keep_outs(spec):
        r = regions[name]
        if r.is_empty():
            continue
        b = r.bbox()
        dist = {"l": b.left * DBU, "r": width - b.right * DBU,
                "b": b.bottom * DBU, "t": height - b.top * DBU}
        for s in sides:
            if dist[s] < keep - 1e-9:
                side = {"l": "left", "r": "right", "b": "bottom", "t": "top"}[s]
                faults.append(f"{label} {dist[s]:.3f} um from the {side} edge (keep-out {keep:.3f} um)")
    return faults
