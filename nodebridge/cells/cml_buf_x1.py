"""cml_buf_x1: npn13G2 emitter-coupled pair with rppd loads and a
thick-oxide (sg13_hv_nmos, kit PCell nmosHV) tail.  Fixed placement derived
from the slice spec (the solver placer is not built yet; it is on the unmet
list).

Floor plan (x grows to the right, slice from y = 0 (VSS) to 7.56 um (VCC)):

    | TS | RL2 (Y)  | RL1 (YN) |            |            |
    |                          |  Q1 (A)    |  Q2 (AN)   |
    |  MT (ng fingers, gates   |            |            |
    |  tied below the channel) |            |            |

MT fills the left part: its ThickGateOx keeps edges.tgo from the left and
bottom edges, its sources run down to the VSS rail, its gates are joined by
a GatPoly bar below the channels whose one contact goes up to the bias
track, and each drain takes a Via1 onto the Metal2 strap that joins the
emitters (TAIL).  The loads lie along x above MT (an upright rppd does not
fit above it), with the substrate tie TS at their left on MT's first source
finger.  Y reaches RL2 on a Metal2 line, YN reaches RL1 on Metal1.

Distances (SG13G2 Layout Rules): TRANS to N+Activ npnG2.d 1.21 um (section
6.1.3); ThickGateOx to Activ outside it TGO.b 0.27 um (section 5.7); pSD to
a thick-oxide NFET gate pSD.j1 0.40 um and EXTBlock to pSD EXTB.c 0.31 um
(sections 5.10, 5.12); Metal1 space M1.b 0.18 um (section 5.16).
"""
import klayout.db as db

from .. import draw
from .. import pcells
from ..pcells import pcell
from ..rules import um

# npn13G2 Nx=1 PCell, relative to its origin (the emitter centre), read from
# the drawn PCell: pSD (-3.35,-3.33;3.35,3.78), TRANS (-2.45,-2.43;2.45,2.88),
# outer Activ (substrate-tie ring) (-3.15,-3.13;3.15,3.58), base Metal1
# (-0.975,-1.26;0.975,-1.02), collector Metal1 (-0.925,1.01;0.925,1.25),
# emitter Metal2 (-0.925,-0.785;0.925,0.77).
Q_PSD = (-3.35, -3.33, 3.35, 3.78)
Q_TRANS = (-2.45, -2.43, 2.45, 2.88)
Q_ACTIV = (-3.15, -3.13, 3.15, 3.58)
Q_B_Y = (-1.26, -1.02)
Q_C_Y = (1.01, 1.25)
Q_C_X = (-0.925, 0.925)
Q_E = (-0.925, -0.785, 0.925, 0.77)
Q_PITCH = 5.8

# Rules used for spacings (SG13G2 Layout Rules).
NPNG2_D = um("npnG2.d")  # TRANS to unrelated N+Activ (6.1.3)
TGO_B = um("TGO.b")  # ThickGateOx to Activ outside it (5.7)
PSD_J1 = um("pSD.j1")  # pSD to an NFET gate inside ThickGateOx (5.10)
EXTB_C = um("EXTB.c")  # EXTBlock to pSD (5.12)
M1_B = um("M1.b")  # Metal1 space (5.16)
MN_B = um("Mn.b")  # Metal2 space (5.17)
CNT_D = um("Cnt.d")  # GatPoly enclosure of Cont (5.14)

# ptap1 PCell, relative to its origin: Activ (0,0;0.78,0.78), pSD
# (-0.03,-0.03;0.81,0.81), Metal1 (0.14,0.09;0.64,0.69).
TAP_ACTIV = 0.78
TAP_PSD = (-0.03, 0.81)
TAP_M1 = (0.14, 0.09, 0.64, 0.69)

# nmosHV and rppd geometry is read back from the drawn PCells (pcells.shapes):
# the MOS source/drain fingers are its Metal1 shapes (S, D, S, ..., S for an
# even ng), its gates its GatPoly shapes; rppd terminals are its two Metal1
# shapes.


def up(v, grid):
    """v rounded up to the grid."""
    return round(grid * -(-round(v / grid, 6) // 1), 4)


def boxes(layout, cell, layer, trans):
    return [trans * b for b in pcells.shapes(layout, cell, layer)]


def draw_cell(layout, spec, cell):
    s = spec["slice"]
    H = s["slice"]["height"]
    g = s["slice"]["width_grid"]
    tgo_keep = s["edges"]["tgo"]
    psd_keep = s["edges"]["psd"]
    dev = cell["devices"]

    # --- tail: read back, then placed with its ThickGateOx at the keep-out
    mt = dev["MT"]
    if mt["ng"] % 2:
        raise ValueError("cml_buf_x1 draws its tail with an even ng (sources on both outer fingers)")
    m = pcells.checked_mos(layout, mt["w"], mt["l"], mt["ng"], mt["model"])
    fingers = pcells.shapes(layout, m, "Metal1")
    gates = pcells.shapes(layout, m, "GatPoly")
    activ = pcells.shapes(layout, m, "Activ")[0]
    tgo = pcells.shapes(layout, m, "ThickGateOx")[0]
    if len(fingers) != mt["ng"] + 1 or len(gates) != mt["ng"]:
        raise RuntimeError(f"nmosHV PCell: {len(fingers)} Metal1 fingers, {len(gates)} gates; "
                           f"expected {mt['ng'] + 1} and {mt['ng']}")
    mx = draw.snap(tgo_keep - tgo.left)
    my = draw.snap(tgo_keep - tgo.bottom)
    gate_top = my + gates[0].top
    tgo_top = my + tgo.top

    # --- the pair: Q1 keeps TGO.b from MT's ThickGateOx and npnG2.d from its Activ
    q1x = up(max(mx + tgo.right + TGO_B - Q_ACTIV[0],
                 mx + activ.right + NPNG2_D - Q_TRANS[0],
                 mx + gates[-1].right + PSD_J1 - Q_PSD[0]), s["slice"]["mfg_grid"])
    q2x = q1x + Q_PITCH
    qy = (H - (Q_PSD[3] - Q_PSD[1])) / 2 - Q_PSD[1]      # pSD centred in the slice
    W = up(q2x + Q_TRANS[2] + s["edges"]["trans_side"], g)
    d = draw.Drawing(layout, cell["name"], W, H)
    draw.boundary(d)
    draw.rails(d, s)

    for name, x in (("Q1", q1x), ("Q2", q2x)):
        draw.place(d, pcell(layout, "npn13G2", {"Nx": dev[name]["Nx"]}), x, qy)

    # --- tail: sources down to VSS
    draw.place(d, m, mx, my)
    src, drn = fingers[0::2], fingers[1::2]
    for f in src:
        draw.rect(d, "Metal1", mx + f.left, 0, mx + f.right, my + 0.2, "VSS")

    # gates joined by a GatPoly bar below the channels; its one contact sits
    # under the middle drain (the drains stop at the channel, the sources
    # pass the bar on Metal1) and goes up to the bias track on Metal2.
    gate_bot = my + gates[0].bottom
    cy = my - M1_B - 0.005 - 0.155                       # pad top M1.b below the drain fingers
    bar_bot = cy - 0.08 - CNT_D
    draw.rect(d, "GatPoly", mx + gates[0].left, bar_bot, mx + gates[-1].right, gate_bot)
    f = drn[len(drn) // 2]
    gx = mx + f.center().x
    draw.rect(d, "Cont", gx - 0.08, cy - 0.08, gx + 0.08, cy + 0.08)
    draw.rect(d, "Metal1", gx - 0.155, cy - 0.155, gx + 0.155, cy + 0.155, "VBN")   # M1.d area
    if cy - 0.155 - s["rails"][0]["width"] / 2 < M1_B - 1e-9:
        raise ValueError("tail gate contact too close to the VSS rail")
    draw.via(d, "Metal1", "Via1", "Metal2", gx, cy, "VBN", "y", "y")
    bias = s["tracks"]["bias"]
    draw.rect(d, "Metal2", gx - 0.10, cy - 0.145, gx + 0.10, bias["y"] + 0.145, "VBN")
    draw.via(d, "Metal2", "Via2", "Metal3", gx, bias["y"], "VBN", "y", "x")

    # drains: one Via1 each onto the emitter strap (Metal2), which is TAIL
    ey1, ey2 = qy - 0.25, qy + 0.25
    for f in drn:
        draw.via(d, "Metal1", "Via1", "Metal2", mx + f.center().x, qy, "TAIL", "y", "x")
    draw.rect(d, "Metal2", mx + drn[0].center().x - 0.145, ey1, q2x, ey2, "TAIL")
    draw.label(d, "Metal2", "TAIL", (q1x + q2x) / 2, qy)

    # --- substrate tie above MT's first source finger, which it joins on Metal1
    f0 = src[0]
    tx = draw.snap(max(psd_keep - TAP_PSD[0], mx + f0.right - TAP_M1[2]))
    if tx + TAP_M1[0] > mx + f0.left + 1e-9:
        raise ValueError("substrate tie Metal1 does not cover the first source finger")
    ty = draw.snap(tgo_top + TGO_B)                      # its Activ keeps TGO.b from ThickGateOx
    draw.place(d, pcell(layout, "ptap1", {}), tx, ty)
    draw.rect(d, "Metal1", mx + f0.left, my + f0.top - 0.2, mx + f0.right, ty + TAP_M1[1] + 0.2, "VSS")

    # --- loads along x above MT: RL2 (VCC left, Y right), then RL1 (VCC left, YN right)
    psd_bot = draw.snap(gate_top + PSD_J1 + 0.005)
    x0 = draw.snap(tx + TAP_PSD[1] + EXTB_C)            # EXTBlock of RL2 to the tie's pSD
    rot = db.DTrans(3, False, 0, 0)                       # R270: the body runs along +x
    ends = {}
    for name, net in (("RL2", "Y"), ("RL1", "YN")):
        r = dev[name]
        rc = pcells.checked_rppd(layout, r["w"], r["l"])
        psd = boxes(layout, rc, "pSD", rot)[0]
        ext = boxes(layout, rc, "EXTBlock", rot)[0]
        t = db.DTrans(draw.snap(x0 - min(psd.left, ext.left)), draw.snap(psd_bot - psd.bottom)) * rot
        d.cell.insert(db.DCellInstArray(rc.cell_index(), t))
        a, b = sorted(boxes(layout, rc, "Metal1", t), key=lambda bb: bb.left)   # left and right terminals
        draw.rect(d, "Metal1", a.left, a.bottom, a.right, H, "VCC")
        ends[net] = b
        x0 = draw.snap(x0 + max(psd.width(), ext.width()))

    # Y: Metal2 from RL2's right terminal to the Y pin column of Q2
    pins = s["pins"]
    cy1, cy2 = qy + Q_C_Y[0], qy + Q_C_Y[1]
    cyc = (cy1 + cy2) / 2
    px = {"YN": g * round(q1x / g), "Y": g * round(q2x / g)}
    b = ends["Y"]
    yl = b.center().y
    draw.via(d, "Metal1", "Via1", "Metal2", b.center().x, yl, "Y", "y", "x")
    draw.rect(d, "Metal2", b.center().x, yl - 0.10, px["Y"] + 0.10, yl + 0.10, "Y")
    col_top = cyc - 0.145 + 1.1
    if yl - 0.10 - col_top < MN_B - 1e-9:
        raise ValueError("Y line too close to the YN pin column")
    draw.rect(d, "Metal2", px["Y"] - 0.10, col_top - 0.1, px["Y"] + 0.10, yl, "Y")

    # YN: Metal1 from RL1's right terminal over to Q1's collector stripe
    b = ends["YN"]
    xd = q1x + Q_C_X[0] + 0.175                          # drop onto the stripe, left of the pin via
    draw.rect(d, "Metal1", b.left, b.bottom, xd + 0.30, b.top, "YN")
    draw.rect(d, "Metal1", xd, cy1, xd + 0.30, b.top, "YN")

    # --- pin columns on Metal2 at grid x, Via1 onto base and collector stripes
    by = qy + (Q_B_Y[0] + Q_B_Y[1]) / 2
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
