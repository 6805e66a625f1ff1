"""cml_buf_x1: npn13G2 emitter-coupled pair with rppd loads and an
sg13_lv_nmos tail.  Fixed placement derived from the slice spec (the solver
placer is not built yet; it is on the unmet list).

Floor plan (x grows to the right, slice from y = 0 (VSS) to 7.56 um (VCC)):

    | RL1 (top) |            |            | RL2 (top)  |
    |           |  Q1 (A)    |  Q2 (AN)   |            |
    | MT (bottom)|           |            | TS (bottom)|

Q1 and Q2 are centred in the slice height; their guard rings merge at a
5.8 um pitch (kit-notes).  The emitters are joined by a Metal2 strap that
runs left to the tail drain.  Distances to the HBT's TRANS layer follow
SG13G2 Layout Rules, section 6.1.3 (npnG2.d 1.21 um to N+Activ, npnG2.d1/d2
0.90 um to GatPoly/SalBlock).
"""
from .. import draw
from .. import pcells
from ..pcells import pcell

# npn13G2 Nx=1 PCell, relative to its origin (the emitter centre), read from
# the drawn PCell: pSD (-3.35,-3.33;3.35,3.78), TRANS (-2.45,-2.43;2.45,2.88),
# base Metal1 (-0.975,-1.26;0.975,-1.02), collector Metal1 (-0.925,1.01;0.925,1.25),
# emitter Metal2 (-0.925,-0.785;0.925,0.77).
Q_PSD = (-3.35, -3.33, 3.35, 3.78)
Q_TRANS = (-2.45, -2.43, 2.45, 2.88)
Q_B_Y = (-1.26, -1.02)
Q_C_Y = (1.01, 1.25)
Q_E = (-0.925, -0.785, 0.925, 0.77)
Q_PITCH = 5.8

# rppd and sg13_lv_nmos geometry is read back from the drawn PCells
# (pcells.shapes): rppd terminals are its two Metal1 shapes, the nmos
# source/drain fingers its Metal1 shapes (S, D, S for ng = 2) and its gates
# its GatPoly shapes.


def cell_width(spec, q1x):
    """Width on the slice grid: right column (RL2, TS) beside Q2."""
    g = spec["slice"]["slice"]["width_grid"]
    need = q1x + Q_PITCH + Q_PSD[2] + 0.31 + 0.18 + 0.9 + 0.24
    return g * -(-round(need / g, 6) // 1)


def draw_cell(layout, spec, cell):
    s = spec["slice"]
    H = s["slice"]["height"]
    g = s["slice"]["width_grid"]
    dev = cell["devices"]

    # Left column: tail nmos at the bottom, RL1 at the top.
    mx, my = 0.30, 0.62
    mt = dev["MT"]
    if mt["ng"] != 2:
        raise ValueError("cml_buf_x1 draws its tail with ng = 2 (source, drain, source)")
    m = pcells.checked_mos(layout, mt["w"], mt["l"], mt["ng"])
    fingers = pcells.shapes(layout, m, "Metal1")           # S, D, S
    gates = pcells.shapes(layout, m, "GatPoly")
    activ = pcells.shapes(layout, m, "Activ")[0]
    if len(fingers) != 3 or len(gates) != 2:
        raise RuntimeError(f"nmos PCell: {len(fingers)} Metal1 fingers, {len(gates)} gates; expected 3 and 2")
    top = my + activ.top
    # Q1: its TRANS keeps npnG2.d (1.21 um) from the tail's N+Activ; on the grid.
    q1x = g * -(-round((mx + activ.right + 1.21 - Q_TRANS[0]) / g, 6) // 1)
    q2x = q1x + Q_PITCH
    qy = (H - (Q_PSD[3] - Q_PSD[1])) / 2 - Q_PSD[1]      # pSD centred in the slice
    W = cell_width(spec, q1x)
    d = draw.Drawing(layout, cell["name"], W, H)
    draw.boundary(d)
    draw.rails(d, s)

    # --- the pair
    q = pcell(layout, "npn13G2", {"Nx": dev["Q1"]["Nx"]})
    draw.place(d, q, q1x, qy)
    q = pcell(layout, "npn13G2", {"Nx": dev["Q2"]["Nx"]})
    draw.place(d, q, q2x, qy)

    # --- tail nmos and its gate to the bias track
    draw.place(d, m, mx, my)
    src1, drn, src2 = fingers
    for f in (src1, src2):                                  # sources down to VSS
        draw.rect(d, "Metal1", mx + f.left, 0, mx + f.right, my + 0.2, "VSS")
    g1, g2 = gates
    draw.rect(d, "GatPoly", mx + g1.left, my + g1.top, mx + g2.right, my + g1.top + 0.30)   # joins the gates
    gx, gy = mx + g1.center().x, my + g1.top + 0.15
    draw.rect(d, "Cont", gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
    draw.rect(d, "Metal1", gx - 0.155, gy - 0.155, gx + 0.155, gy + 0.155, "VBN")   # M1.d area
    draw.via(d, "Metal1", "Via1", "Metal2", gx, gy, "VBN", "y", "y")
    bias = s["tracks"]["bias"]
    draw.rect(d, "Metal2", gx - 0.10, bias["y"] - 0.145, gx + 0.10, gy + 0.145, "VBN")
    draw.via(d, "Metal2", "Via2", "Metal3", gx, bias["y"], "VBN", "y", "x")

    # --- tail drain up to the emitter strap (Metal2)
    ey1, ey2 = qy - 0.25, qy + 0.25
    dx, dy = mx + drn.center().x, qy
    draw.rect(d, "Metal1", mx + drn.left, top - 0.2, mx + drn.right, dy, "TAIL")
    draw.via(d, "Metal1", "Via1", "Metal2", dx, dy, "TAIL", "y", "x")
    draw.rect(d, "Metal2", dx - 0.145, ey1, q2x, ey2, "TAIL")
    draw.label(d, "Metal2", "TAIL", (q1x + q2x) / 2, qy)

    # --- loads: RL1 left, RL2 right, top terminal to VCC, bottom to the collectors
    cy1, cy2 = qy + Q_C_Y[0], qy + Q_C_Y[1]
    ry = H - s["edges"]["psd"] - 0.61 - dev["RL1"]["l"]
    ry = draw.snap(ry - 0.0025)
    rx1 = 0.44
    rx2 = W - 0.24 - 0.70
    for name, rx, qx, net in (("RL1", rx1, q1x, "YN"), ("RL2", rx2, q2x, "Y")):
        r = dev[name]
        rc = pcells.checked_rppd(layout, r["w"], r["l"])
        lo, hi = pcells.shapes(layout, rc, "Metal1")           # bottom and top terminals
        draw.place(d, rc, rx, ry)
        draw.rect(d, "Metal1", rx + hi.left, ry + hi.bottom, rx + hi.right, H, "VCC")
        draw.rect(d, "Metal1", rx + lo.left, cy1, rx + lo.right, ry + lo.top, net)
        if qx > rx:
            draw.rect(d, "Metal1", rx + lo.left, cy1, qx, cy2, net)
        else:
            draw.rect(d, "Metal1", qx, cy1, rx + lo.right, cy2, net)

    # --- substrate tie beside the right load
    t = pcell(layout, "ptap1", {})
    tx, ty = W - 0.24 - 0.81, 0.50
    draw.place(d, t, tx, ty)
    draw.rect(d, "Metal1", tx + 0.14, 0, tx + 0.64, ty + 0.69, "VSS")

    # --- pin columns on Metal2 at grid x, Via1 onto base and collector stripes
    pins = s["pins"]
    by = qy + (Q_B_Y[0] + Q_B_Y[1]) / 2
    cyc = (cy1 + cy2) / 2
    e_bot, e_top = qy + Q_E[1], qy + Q_E[3]
    for net, qx, kind in (("A", q1x, "B"), ("AN", q2x, "B"), ("YN", q1x, "C"), ("Y", q2x, "C")):
        x = g * round(qx / g)
        if kind == "B":
            draw.via(d, "Metal1", "Via1", "Metal2", x, by, net, "x", "y")
            y2 = by + 0.145
            draw.pin_column(d, pins, net, x, min(y2 - pins["min_length"], y2 - 1.1), y2)
            if y2 + 0.21 > e_bot + 1e-9:
                raise ValueError("base pin column too close to the emitter Metal2")
        else:
            draw.via(d, "Metal1", "Via1", "Metal2", x, cyc, net, "x", "y")
            y1 = cyc - 0.145
            draw.pin_column(d, pins, net, x, y1, y1 + 1.1)
            if y1 - 0.21 < e_top - 1e-9:
                raise ValueError("collector pin column too close to the emitter Metal2")
    return d
