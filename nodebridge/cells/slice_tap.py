"""slice_tap: the slice-end tap cell of the tap policy (slice.toml [taps]):
a ptap1 tied to its rail at the bottom and an ntap1 tied to its rail at the
top, as small as the slice's edge keep-outs allow.

Width: the ntap1's NWell (1.26 um, with nBuLay of the same size) keeps
1.00 um from both side edges, so that a neighbour's N+Activ at its own edge
keeps SG13G2 Layout Rules, section 5.3, NBL.e (1.00 um nBuLay to unrelated
N+Activ); this also keeps the slice's NWell edge rule (edges.nwell).
"""
from .. import draw
from ..pcells import pcell

NTAP_NWELL = (-0.24, 1.02)   # ntap1 NWell/nBuLay extent around its 0.78 um Activ
PTAP_PSD = (-0.03, 0.81)     # ptap1 pSD extent around its 0.78 um Activ


def draw_cell(layout, spec, cell):
    s = spec["slice"]
    H = s["slice"]["height"]
    g = s["slice"]["width_grid"]
    taps = s["taps"]
    keep = max(1.00, s["edges"]["nwell"])
    need = 2 * keep + (NTAP_NWELL[1] - NTAP_NWELL[0])
    W = g * -(-round(need / g, 6) // 1)
    d = draw.Drawing(layout, cell["name"], W, H)
    draw.boundary(d)
    draw.rails(d, s)
    rail_y = {r["net"]: r["y"] for r in s["rails"] if r["layer"] == "Metal1"}

    ax = W / 2 - 0.39                       # both taps centred in x
    # ptap1: substrate tie next to its rail
    py = max(s["edges"]["psd"] - PTAP_PSD[0], 0.30) if rail_y[taps["ptap1"]] == 0 else None
    # ntap1: NWell keeps edges.nwell from the rail edge
    ny_top = H - s["edges"]["nwell"] - NTAP_NWELL[1]
    if py is None or rail_y[taps["ntap1"]] != H:
        raise ValueError("slice_tap expects the ptap1 rail at y = 0 and the ntap1 rail at the top")
    p = pcell(layout, "ptap1", {})
    draw.place(d, p, ax, py)
    draw.rect(d, "Metal1", ax + 0.14, 0, ax + 0.64, py + 0.69, taps["ptap1"])
    n = pcell(layout, "ntap1", {})
    ny = draw.snap(ny_top)
    draw.place(d, n, ax, ny)
    draw.rect(d, "Metal1", ax + 0.14, ny + 0.09, ax + 0.64, H, taps["ntap1"])
    return d
