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

# rppd, relative to its origin: pSD x (-0.18, 0.68), y (-0.61, l+0.61);
# terminal Metal1 x (0.02, 0.48), y (-0.43, -0.13) and (l+0.13, l+0.43).
# sg13_lv_nmos ng=2: Activ (0, 0; 2.06, w/ng); fingers S, D, S on Metal1 at
# x 0.07, 0.95, 1.83 (0.16 wide); gates x (0.34, 0.84) and (1.22, 1.72),
# GatPoly from -0.18 to w/ng+0.18.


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
    used = set(cell["ports"])

    # Left column: tail nmos at the bottom, RL1 at the top.
    mx, my = 0.30, 0.62
    mt = dev["MT"]
    finger = mt["w"] / mt["ng"]
    # Q1: its TRANS keeps npnG2.d (1.21 um) from the tail's N+Activ; on the grid.
    q1x = g * -(-round((mx + 2.06 + 1.21 - Q_TRANS[0]) / g, 6) // 1)
    q2x = q1x + Q_PITCH
    qy = (H - (Q_PSD[3] - Q_PSD[1])) / 2 - Q_PSD[1]      # pSD centred in the slice
    W = cell_width(spec, q1x)
    d = draw.Drawing(layout, cell["name"], W, H)
    draw.boundary(d)
    draw.rails(d, s, used)

    # --- the pair
    q = pcell(layout, "npn13G2", {"Nx": dev["Q1"]["Nx"]})
    draw.place(d, q, q1x, qy)
    q = pcell(layout, "npn13G2", {"Nx": dev["Q2"]["Nx"]})
    draw.place(d, q, q2x, qy)

    # --- tail nmos and its gate to the bias track
    m = pcell(layout, "nmos", {"model": "sg13_lv_nmos", "w": f"{mt['w']}u", "l": f"{mt['l']}u", "ng": mt["ng"]})
    draw.place(d, m, mx, my)
    top = my + finger
    for sx in (0.07, 1.83):                                   # sources down to VSS
        draw.rect(d, "Metal1", mx + sx, 0, mx + sx + 0.16, my + 0.2, "VSS")
    draw.rect(d, "GatPoly", mx + 0.34, top + 0.18, mx + 1.72, top + 0.48)   # joins the two gates
    gy = top + 0.33
    draw.rect(d, "Cont", mx + 0.51, gy - 0.08, mx + 0.67, gy + 0.08)
    draw.rect(d, "Metal1", mx + 0.435, gy - 0.155, mx + 0.745, gy + 0.155, "VBN")   # M1.d area
    draw.via(d, "Metal1", "Via1", "Metal2", mx + 0.59, gy, "VBN", "y", "y")
    bias = s["tracks"]["bias"]
    draw.rect(d, "Metal2", mx + 0.49, bias["y"] - 0.145, mx + 0.69, gy + 0.145, "VBN")
    draw.via(d, "Metal2", "Via2", "Metal3", mx + 0.59, bias["y"], "VBN", "y", "x")
    draw.track(d, bias)

    # --- tail drain up to the emitter strap (Metal2)
    ey1, ey2 = qy - 0.25, qy + 0.25
    dy = qy
    draw.rect(d, "Metal1", mx + 0.95, top - 0.2, mx + 1.11, dy, "TAIL")
    draw.via(d, "Metal1", "Via1", "Metal2", mx + 1.03, dy, "TAIL", "y", "x")
    draw.rect(d, "Metal2", mx + 0.885, ey1, q2x, ey2, "TAIL")
    draw.label(d, "Metal2", "TAIL", (q1x + q2x) / 2, qy)

    # --- loads: RL1 left, RL2 right, top terminal to VCC, bottom to the collectors
    cy1, cy2 = qy + Q_C_Y[0], qy + Q_C_Y[1]
    ry = H - s["edges"]["psd"] - 0.61 - dev["RL1"]["l"]
    ry = draw.snap(ry - 0.0025)
    rx1 = 0.44
    rx2 = W - 0.24 - 0.70
    for name, rx, qx, net in (("RL1", rx1, q1x, "YN"), ("RL2", rx2, q2x, "Y")):
        r = dev[name]
        rc = pcell(layout, "rppd", {"w": f"{r['w']}u", "l": f"{r['l']}u", "b": 0})
        draw.place(d, rc, rx, ry)
        draw.rect(d, "Metal1", rx + 0.02, ry + r["l"] + 0.13, rx + 0.48, H, "VCC")
        draw.rect(d, "Metal1", rx + 0.02, cy1, rx + 0.48, ry - 0.13, net)
        if qx > rx:
            draw.rect(d, "Metal1", rx + 0.02, cy1, qx, cy2, net)
        else:
            draw.rect(d, "Metal1", qx, cy1, rx + 0.48, cy2, net)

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
