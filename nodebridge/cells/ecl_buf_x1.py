"""ecl_buf_x1: cml_buf_x1's npn13G2 pair with rppd loads and a thick-oxide
tail, plus an npn13G2 emitter follower on each collector (Q3 on CP gives Y,
Q4 on CN gives YN), each pulled down by a thick-oxide current source on VBN.
Fixed placement derived from the slice spec (the solver placer is not built
yet; it is on the unmet list).

Floor plan (x grows to the right, slice from y = 0 (VSS) to 7.56 um (VCC)):

    | TS  RL2 (CP)    |       |       |       |       | RL1 (CN)     |
    |                 |  Q1   |  Q2   |  Q3   |  Q4   | MF2 (YN)     |
    | MT (6 fingers,  |  (A)  |  (AN) |  (Y)  |  (YN) | MF1 (Y)      |
    |  gates below)   |       |       |       |       | (turned 90)  |

The four npn13G2 sit in one row at a 5.8 um pitch (their guard rings merge,
kit-notes), centred in the slice height.  MT (left) is drawn as cml_buf_x1
draws its tail: sources down to VSS, gates joined by a GatPoly bar below the
channels with one contact up to the bias track, each drain a Via1 onto the
Metal2 strap that joins Q1's and Q2's emitters (TAIL).  MF1 and MF2 (right)
are turned by 90 degrees so that their 3 um fingers run along x: one on top
of the other, sources joined by a Metal1 bar on their left that runs down to
VSS, gates joined by a GatPoly bar on their right with one contact stacked up
to the bias track.  The loads lie along x in the bands above MT and above MF2,
the substrate tie TS above MT's first source finger.

Nets: CP leaves Q2's collector to the right on Metal1 and drops on Metal2
between Q2 and Q3 onto Q3's base; RL2 reaches it on Metal1 over Q1.  CN
leaves Q1's collector on a Metal2 riser, runs right on Metal2 over Q2..Q4 to
RL1, and drops between Q3 and Q4 onto Q4's base.  Y and YN are the follower
emitters (Metal2 in the PCell), joined on Metal2 to the drains of MF1 (below
Q4's base level) and MF2 (at the top of Q4's emitter).  Q3's and Q4's
collectors go straight up to the VCC rail on Metal1.

Distances (SG13G2 Layout Rules): TRANS to N+Activ npnG2.d 1.21 um and
GatPoly/SalBlock to TRANS npnG2.d1/d2 0.90 um (section 6.1.3); ThickGateOx to
Activ outside it TGO.b 0.27 um (section 5.7); pSD to a thick-oxide NFET gate
pSD.j1 0.40 um and pSD to N+Activ pSD.d 0.18 um (section 5.10); EXTBlock to
pSD EXTB.c 0.31 um (section 5.12); SalBlock to Activ/GatPoly Sal.d 0.20 um
(section 5.13); GatPoly enclosure of Cont Cnt.d 0.07 um and Cont on GatPoly
to Activ Cnt.e 0.14 um (section 5.14); Metal1 space M1.b 0.18 um (section
5.16); Metal2 space Mn.b 0.21 um (section 5.17).  Edge keep-outs from
spec/slice.toml [edges].
"""
import klayout.db as db

from .. import draw
from .. import pcells
from ..pcells import pcell
from .cml_buf_x1 import Q_B_Y, Q_C_Y, Q_E, Q_PITCH, Q_PSD, Q_TRANS
from ..rules import um

NPNG2_D = um("npnG2.d")  # TRANS to unrelated N+Activ (6.1.3)
NPNG2_D1 = um("npnG2.d1")  # GatPoly and SalBlock to TRANS (6.1.3, npnG2.d1/d2)
TGO_B = um("TGO.b")  # ThickGateOx to Activ outside it (5.7)
PSD_J1 = um("pSD.j1")  # pSD to an NFET gate inside ThickGateOx (5.10)
PSD_D = um("pSD.d")  # pSD to unrelated N+Activ (5.10)
EXTB_C = um("EXTB.c")  # EXTBlock to pSD (5.12)
SAL_D = um("Sal.d")  # SalBlock to unrelated Activ or GatPoly (5.13)
CNT_D = um("Cnt.d")  # GatPoly enclosure of Cont (5.14)
CNT_E = um("Cnt.e")  # Cont on GatPoly to Activ (5.14)
M1_B = um("M1.b")  # Metal1 space (5.16)
MN_B = um("Mn.b")  # Metal2 space (5.17)
EPS = 1e-9

# ptap1 PCell, relative to its origin, read from the drawn PCell: Activ
# (0,0;0.78,0.78), pSD (-0.03,-0.03;0.81,0.81), Metal1 (0.14,0.09;0.64,0.69).
TAP_PSD = (-0.03, 0.81)
TAP_M1 = (0.14, 0.09, 0.64, 0.69)

MF_GAP = 0.30      # Activ gap between MF1 and MF2 (Act.b 0.21 um, section 5.5)
CN_Y = 5.60        # the CN Metal2 line over the follower row (above the collectors)


def up(v, grid):
    """v rounded up to the grid."""
    return grid * -(-round(v / grid, 6) // 1)


def boxes(layout, cell, layer, trans):
    """A PCell's merged boxes of a layer, as placed by trans."""
    return [trans * b for b in pcells.shapes(layout, cell, layer)]


def extent(bxs):
    b = db.DBox()
    for x in bxs:
        b += x
    return b


def hv_nmos(layout, dev):
    if dev["model"] != "sg13_hv_nmos":
        raise ValueError(f"ecl_buf_x1 draws sg13_hv_nmos current sources, not {dev['model']}")
    return pcells.checked_mos(layout, dev["w"], dev["l"], dev["ng"], dev["model"])


def draw_cell(layout, spec, cell):
    s = spec["slice"]
    H = s["slice"]["height"]
    g = s["slice"]["width_grid"]
    edges = s["edges"]
    dev = cell["devices"]
    for name in ("Q1", "Q2", "Q3", "Q4"):
        if dev[name]["model"] != "npn13G2" or dev[name]["Nx"] != 1:
            raise ValueError("ecl_buf_x1 draws four npn13G2 with Nx = 1 (the geometry of cml_buf_x1)")
    if dev["MT"]["ng"] % 2 or dev["MF1"]["ng"] != 2 or dev["MF2"]["ng"] != 2:
        raise ValueError("ecl_buf_x1 draws MT with an even ng and MF1, MF2 with ng = 2 (S, D, S)")
    rails = {r["net"]: r for r in s["rails"]}
    vss_top = rails["VSS"]["y"] + rails["VSS"]["width"] / 2
    vcc_bot = rails["VCC"]["y"] - rails["VCC"]["width"] / 2
    bias = s["tracks"]["bias"]
    pins = s["pins"]

    # ---------------------------------------------------------------- tail MT
    m = hv_nmos(layout, dev["MT"])
    fingers = pcells.shapes(layout, m, "Metal1")
    gates = pcells.shapes(layout, m, "GatPoly")
    activ = pcells.shapes(layout, m, "Activ")[0]
    tgo = pcells.shapes(layout, m, "ThickGateOx")[0]
    if len(fingers) != dev["MT"]["ng"] + 1 or len(gates) != dev["MT"]["ng"]:
        raise RuntimeError(f"nmosHV PCell: {len(fingers)} Metal1 fingers, {len(gates)} gates for MT")
    mx = draw.snap(edges["tgo"] - tgo.left)
    my = draw.snap(edges["tgo"] - tgo.bottom)
    mt = db.DTrans(db.DVector(mx, my))
    m_activ, m_tgo = mt * activ, mt * tgo
    m_gates = [mt * b for b in gates]
    m_src, m_drn = [mt * f for f in fingers[0::2]], [mt * f for f in fingers[1::2]]

    # ------------------------------------------------------------ npn row
    qp = pcell(layout, "npn13G2", {"Nx": 1})
    q_activ = extent(pcells.shapes(layout, qp, "Activ"))       # the substrate-tie ring's outside
    q_trans = extent(pcells.shapes(layout, qp, "TRANS"))
    q_psd = extent(pcells.shapes(layout, qp, "pSD"))
    drawn = (q_trans.left, q_trans.bottom, q_trans.right, q_trans.top, q_psd.left, q_psd.bottom, q_psd.right, q_psd.top)
    if any(abs(a - b) > 1e-6 for a, b in zip(drawn, Q_TRANS + Q_PSD)):
        raise RuntimeError("npn13G2 PCell differs from cml_buf_x1's recorded geometry")
    q1x = draw.snap(max(m_tgo.right + TGO_B - q_activ.left,
                        m_activ.right + NPNG2_D - Q_TRANS[0],
                        m_activ.right + PSD_D - Q_PSD[0],
                        max(b.right for b in m_gates) + PSD_J1 - Q_PSD[0],
                        edges["trans_side"] - Q_TRANS[0]) + 0.0049)
    qx = [q1x + k * Q_PITCH for k in range(4)]                  # Q1, Q2, Q3, Q4
    qy = (H - (Q_PSD[3] - Q_PSD[1])) / 2 - Q_PSD[1]             # pSD centred in the slice
    T4 = qx[3] + Q_TRANS[2]                                     # Q4's TRANS, right side

    # ------------------------------------------- current sources MF1, MF2 (R90)
    f = hv_nmos(layout, dev["MF1"])
    if (dev["MF2"]["w"], dev["MF2"]["l"]) != (dev["MF1"]["w"], dev["MF1"]["l"]):
        raise ValueError("ecl_buf_x1 draws MF1 and MF2 alike")
    rot = db.DTrans(1, False, 0, 0)                              # fingers along x
    f_activ = boxes(layout, f, "Activ", rot)[0]
    f_tgo = boxes(layout, f, "ThickGateOx", rot)[0]
    f_gates = sorted(boxes(layout, f, "GatPoly", rot), key=lambda b: b.bottom)
    f_fing = sorted(boxes(layout, f, "Metal1", rot), key=lambda b: b.bottom)   # S, D, S
    if len(f_fing) != 3 or len(f_gates) != 2:
        raise RuntimeError(f"nmosHV PCell: {len(f_fing)} Metal1 fingers, {len(f_gates)} gates for MF")
    # Activ left: npnG2.d from TRANS, pSD.j1 (the gates span the Activ along
    # x) and pSD.d from Q4's pSD, TGO.b from Q4's substrate-tie Activ,
    # npnG2.d1 for the gate ends.
    xm = draw.snap(max(T4 + NPNG2_D,
                       qx[3] + Q_PSD[2] + max(PSD_J1, PSD_D),
                       qx[3] + q_activ.right + TGO_B + (f_activ.left - f_tgo.left),
                       T4 + NPNG2_D1 + (f_activ.left - min(b.left for b in f_gates))) + 0.0049)
    ym1 = draw.snap(edges["tgo"] + (f_activ.bottom - f_tgo.bottom))
    ym2 = draw.snap(ym1 + f_activ.height() + MF_GAP)
    mf = {}
    for name, ym in (("MF1", ym1), ("MF2", ym2)):
        t = db.DTrans(db.DVector(xm - f_activ.left, ym - f_activ.bottom)) * rot
        mf[name] = (t, boxes(layout, f, "Activ", t)[0], sorted(boxes(layout, f, "Metal1", t), key=lambda b: b.bottom),
                    sorted(boxes(layout, f, "GatPoly", t), key=lambda b: b.bottom), boxes(layout, f, "ThickGateOx", t)[0])
    fa_right = mf["MF1"][1].right
    g_right = max(b.right for b in mf["MF1"][3])                 # gate ends on the right
    mf_tgo_right = max(mf["MF1"][4].right, mf["MF2"][4].right)
    # the gate bar right of the fingers: contact with its Metal1 pad M1.b from the fingers
    bar_x1 = g_right
    gcx = draw.snap(fa_right + M1_B + 0.005 + 0.155)
    bar_x2 = draw.snap(gcx + 0.08 + CNT_D)
    if gcx - 0.08 - fa_right < CNT_E - EPS:
        raise ValueError("MF gate contact too close to the Activ (Cnt.e)")

    # ------------------------------------------------------------ loads, RL1
    rl = {n: pcells.checked_rppd(layout, dev[n]["w"], dev[n]["l"]) for n in ("RL1", "RL2")}
    rrot = db.DTrans(3, False, 0, 0)                              # R270: the body along +x

    def load_box(rc):
        psd = boxes(layout, rc, "pSD", rrot)[0]
        ext = boxes(layout, rc, "EXTBlock", rrot)[0]
        sal = boxes(layout, rc, "SalBlock", rrot)[0]
        poly = extent(boxes(layout, rc, "GatPoly", rrot))
        return psd, ext, sal, poly

    psd1, ext1, sal1, poly1 = load_box(rl["RL1"])
    # RL1 above MF2: left end EXTB.c from Q4's pSD and npnG2.d1 from TRANS;
    # bottom pSD.j1 / pSD.d / Sal.d from MF2's gates and Activ.
    mf2_a, mf2_g = mf["MF2"][1], mf["MF2"][3]
    x_l = max(qx[3] + Q_PSD[2] + EXTB_C - ext1.left, T4 + NPNG2_D1 - min(poly1.left, sal1.left))
    y_b = max(max(b.top for b in mf2_g) + PSD_J1 - psd1.bottom, mf2_a.top + PSD_D - psd1.bottom,
              mf2_a.top + SAL_D - sal1.bottom, max(b.top for b in mf2_g) + SAL_D - sal1.bottom)
    y_t = H - edges["psd"] - max(psd1.top, ext1.top)
    if y_b > y_t + EPS:
        raise ValueError("no room for RL1 above MF2")
    t_rl1 = db.DTrans(db.DVector(draw.snap(x_l + 0.0049), draw.snap((y_b + y_t) / 2))) * rrot
    rl1_ext = boxes(layout, rl["RL1"], "EXTBlock", t_rl1)[0]
    rl1_psd = boxes(layout, rl["RL1"], "pSD", t_rl1)[0]

    W = up(max(T4 + edges["trans_side"], mf_tgo_right + edges["tgo"], bar_x2 + edges["tgo"],
               max(rl1_ext.right, rl1_psd.right) + edges["psd"]), g)
    d = draw.Drawing(layout, cell["name"], W, H)
    draw.boundary(d)
    draw.rails(d, s)

    # ------------------------------------------------------------- place npn
    for x in qx:                                                # Q1, Q2, Q3, Q4
        draw.place(d, qp, x, qy)
    by = qy + (Q_B_Y[0] + Q_B_Y[1]) / 2
    cy1, cy2 = qy + Q_C_Y[0], qy + Q_C_Y[1]
    cyc = (cy1 + cy2) / 2
    e_bot, e_top = qy + Q_E[1], qy + Q_E[3]

    # ------------------------------------------------------------- MT
    d.cell.insert(db.DCellInstArray(m.cell_index(), mt))
    for b in m_src:                                             # sources down to VSS
        draw.rect(d, "Metal1", b.left, 0, b.right, b.bottom + 0.2, "VSS")
    # gates joined below the channels; one contact under a drain finger (the
    # drains stop at the channel), its pad M1.b below the drain fingers
    gate_bot = min(b.bottom for b in m_gates)
    cy = draw.snap(m_activ.bottom - M1_B - 0.005 - 0.155)
    bar_bot = cy - 0.08 - CNT_D
    if cy - 0.155 - vss_top < M1_B - EPS:
        raise ValueError("MT gate contact too close to the VSS rail")
    if bar_bot < m_tgo.bottom - EPS:
        raise ValueError("MT gate bar leaves its ThickGateOx")
    draw.rect(d, "GatPoly", m_gates[0].left, bar_bot, m_gates[-1].right, gate_bot)
    gx = m_drn[0].center().x
    draw.rect(d, "Cont", gx - 0.08, cy - 0.08, gx + 0.08, cy + 0.08)
    draw.rect(d, "Metal1", gx - 0.155, cy - 0.155, gx + 0.155, cy + 0.155, "VBN")   # M1.d area
    draw.via(d, "Metal1", "Via1", "Metal2", gx, cy, "VBN", "y", "y")
    draw.rect(d, "Metal2", gx - 0.10, cy - 0.145, gx + 0.10, bias["y"] + 0.145, "VBN")
    draw.via(d, "Metal2", "Via2", "Metal3", gx, bias["y"], "VBN", "y", "x")
    # drains: one Via1 each onto the emitter strap (Metal2), which is TAIL
    ey1, ey2 = qy - 0.25, qy + 0.25
    for b in m_drn:
        draw.via(d, "Metal1", "Via1", "Metal2", b.center().x, qy, "TAIL", "y", "x")
    draw.rect(d, "Metal2", m_drn[0].center().x - 0.145, ey1, qx[1], ey2, "TAIL")
    draw.label(d, "Metal2", "TAIL", (qx[0] + qx[1]) / 2, qy)

    # ------------------------------------------ substrate tie above MT's first source
    s0 = m_src[0]
    tx = draw.snap(max(edges["psd"] - TAP_PSD[0], s0.right - TAP_M1[2]))
    if tx + TAP_M1[0] > s0.left + EPS:
        raise ValueError("substrate tie Metal1 does not cover MT's first source finger")
    ty = draw.snap(max(m_tgo.top + TGO_B, max(b.top for b in m_gates) + PSD_J1 - TAP_PSD[0]) + 0.0049)
    draw.place(d, pcell(layout, "ptap1", {}), tx, ty)
    draw.rect(d, "Metal1", s0.left, s0.top - 0.2, s0.right, ty + TAP_M1[1] + 0.2, "VSS")

    # ------------------------------------------ RL2 above MT, next to Q1
    psd2, ext2, sal2, poly2 = load_box(rl["RL2"])
    x_r = min(qx[0] + Q_PSD[0] - EXTB_C - ext2.right, qx[0] + Q_TRANS[0] - NPNG2_D1 - max(poly2.right, sal2.right))
    if x_r + min(ext2.left, psd2.left) < tx + TAP_PSD[1] + EXTB_C - EPS:
        raise ValueError("no room for RL2 between the substrate tie and Q1")
    mt_gtop = max(b.top for b in m_gates)
    y_b = max(m_activ.top + PSD_J1 - psd2.bottom, m_activ.top + SAL_D - sal2.bottom,
              mt_gtop + SAL_D - sal2.bottom, m_tgo.top - poly2.bottom)
    y_t = H - edges["psd"] - max(psd2.top, ext2.top)
    if y_b > y_t + EPS:
        raise ValueError("no room for RL2 above MT")
    t_rl2 = db.DTrans(db.DVector(draw.snap(x_r - 0.0049), draw.snap((y_b + y_t) / 2))) * rrot

    ends = {}
    for name, t, net in (("RL2", t_rl2, "CP"), ("RL1", t_rl1, "CN")):
        d.cell.insert(db.DCellInstArray(rl[name].cell_index(), t))
        a, b = sorted(boxes(layout, rl[name], "Metal1", t), key=lambda bb: bb.left)
        vcc, sig = (a, b) if name == "RL2" else (b, a)          # VCC on the outer end
        draw.rect(d, "Metal1", vcc.left, vcc.bottom, vcc.right, H, "VCC")
        if sig.top > vcc_bot - M1_B + EPS:
            raise ValueError(f"{name}: its {net} terminal is too close to the VCC rail")
        ends[net] = sig

    # ------------------------------------------------------------- CP
    # RL2's right terminal on Metal1 over Q1 down to Q2's collector stripe
    b = ends["CP"]
    draw.rect(d, "Metal1", b.left, b.bottom, qx[1] + 0.15, b.top, "CP")
    draw.rect(d, "Metal1", qx[1] - 0.15, cy1, qx[1] + 0.15, b.top, "CP")
    # Q2's collector stripe right to the gap, down on Metal2, onto Q3's base stripe
    xg = qx[1] + Q_PITCH / 2
    draw.rect(d, "Metal1", qx[1], cy1, xg + 0.145, cy2, "CP")
    draw.via(d, "Metal1", "Via1", "Metal2", xg, cyc, "CP", "x", "y")
    draw.rect(d, "Metal2", xg - 0.10, by - 0.145, xg + 0.10, cyc + 0.145, "CP")
    draw.via(d, "Metal1", "Via1", "Metal2", xg, by, "CP", "x", "y")
    draw.rect(d, "Metal1", xg - 0.145, qy + Q_B_Y[0], qx[2], qy + Q_B_Y[1], "CP")
    draw.label(d, "Metal2", "CP", xg, (by + cyc) / 2)

    # ------------------------------------------------------------- CN
    # Q1's collector up on Metal2 to the CN line, right to RL1, down between
    # Q3 and Q4 onto Q4's base stripe
    xc = qx[0]
    if cyc - 0.145 - e_top < MN_B - EPS:
        raise ValueError("CN riser too close to Q1's emitter Metal2")
    if CN_Y - 0.10 - (cyc + 0.145) < MN_B - EPS:
        raise ValueError("CN line too close to the CP drop between Q2 and Q3")
    draw.via(d, "Metal1", "Via1", "Metal2", xc, cyc, "CN", "x", "y")
    b = ends["CN"]
    xr = b.center().x
    draw.rect(d, "Metal2", xc - 0.10, cyc - 0.145, xc + 0.10, CN_Y + 0.10, "CN")
    draw.rect(d, "Metal2", xc - 0.10, CN_Y - 0.10, xr + 0.10, CN_Y + 0.10, "CN")
    draw.via(d, "Metal1", "Via1", "Metal2", xr, b.center().y, "CN", "x", "y")
    draw.rect(d, "Metal2", xr - 0.10, CN_Y - 0.10, xr + 0.10, b.center().y + 0.145, "CN")
    xg = qx[2] + Q_PITCH / 2
    draw.rect(d, "Metal2", xg - 0.10, by - 0.145, xg + 0.10, CN_Y + 0.10, "CN")
    draw.via(d, "Metal1", "Via1", "Metal2", xg, by, "CN", "x", "y")
    draw.rect(d, "Metal1", xg - 0.145, qy + Q_B_Y[0], qx[3], qy + Q_B_Y[1], "CN")
    draw.label(d, "Metal2", "CN", (qx[1] + qx[2]) / 2, CN_Y)

    # ------------------------------------------- follower collectors to VCC
    for x in qx[2:]:
        draw.rect(d, "Metal1", x - 0.25, cy1, x + 0.25, H, "VCC")

    # ------------------------------------------------------------- MF1, MF2
    for name in ("MF1", "MF2"):
        d.cell.insert(db.DCellInstArray(f.cell_index(), mf[name][0]))
    sx2 = draw.snap(xm - M1_B - 0.02)                            # source bar, M1.b from the drains
    sx1 = sx2 - 0.22
    srcs = [mf[n][2][k] for n in ("MF1", "MF2") for k in (0, 2)]
    draw.rect(d, "Metal1", sx1, 0, sx2, max(b.top for b in srcs), "VSS")
    for b in srcs:
        draw.rect(d, "Metal1", sx1, b.bottom, b.left + 0.2, b.top, "VSS")
    # gates: GatPoly bar on the right, one contact stacked up to the bias track
    lo = min(b.bottom for b in mf["MF1"][3])
    hi = max(b.top for b in mf["MF2"][3])
    if not lo + CNT_D + 0.08 <= bias["y"] <= hi - CNT_D - 0.08:
        raise ValueError("the bias track does not cross MF's gate bar")
    draw.rect(d, "GatPoly", bar_x1 - 0.05, lo, bar_x2, hi)
    gy = bias["y"]
    draw.rect(d, "Cont", gcx - 0.08, gy - 0.08, gcx + 0.08, gy + 0.08)
    draw.rect(d, "Metal1", gcx - 0.155, gy - 0.155, gcx + 0.155, gy + 0.155, "VBN")
    draw.via(d, "Metal1", "Via1", "Metal2", gcx, gy, "VBN", "y", "y")
    draw.via(d, "Metal2", "Via2", "Metal3", gcx, gy, "VBN", "y", "x")
    draw.rect(d, "Metal2", gcx - 0.10, gy - 0.40, gcx + 0.10, gy + 0.40, "VBN")   # Mn.d area
    # drains
    dxm = draw.snap(xm + f_activ.width() / 2)
    dy = {n: mf[n][2][1].center().y for n in ("MF1", "MF2")}
    for n, net in (("MF1", "Y"), ("MF2", "YN")):
        draw.via(d, "Metal1", "Via1", "Metal2", dxm, dy[n], net, "x", "x")

    # ------------------------------------------------------------- pins
    px = {"A": g * round(qx[0] / g), "AN": g * round(qx[1] / g),
          "Y": g * round(qx[2] / g), "YN": g * round(qx[3] / g)}
    for net in ("A", "AN"):
        x = px[net]
        draw.via(d, "Metal1", "Via1", "Metal2", x, by, net, "x", "y")
        y2 = by + 0.145
        draw.pin_column(d, pins, net, x, min(y2 - pins["min_length"], y2 - 1.1), y2)
        if y2 + MN_B > e_bot + EPS:
            raise ValueError("base pin column too close to the emitter Metal2")
    for net, q in (("Y", qx[2]), ("YN", qx[3])):
        if abs(px[net] - q) + pins["width"] / 2 > Q_E[2] + EPS:
            raise ValueError(f"{net} pin column leaves the emitter")
    # Y: the pin column from Q3's emitter down to MF1's drain line, which
    # runs right below Q4's base level
    yl = dy["MF1"]
    if yl + 0.10 + MN_B > by - 0.145 + EPS:
        raise ValueError("Y line too close to the CN drop onto Q4's base")
    draw.pin_column(d, pins, "Y", px["Y"], yl - 0.10, e_top)
    draw.rect(d, "Metal2", px["Y"] - 0.10, yl - 0.10, dxm + 0.145, yl + 0.10, "Y")
    # YN: the pin column over Q4's emitter; MF2's drain line joins the emitter's top
    yl = dy["MF2"]
    if yl + 0.10 + MN_B > CN_Y - 0.10 + EPS or yl - 0.10 > e_top - EPS:
        raise ValueError("YN line does not meet Q4's emitter or is too close to the CN line")
    draw.pin_column(d, pins, "YN", px["YN"], e_bot, e_top)
    draw.rect(d, "Metal2", qx[3] - 0.10, e_top - 0.20, dxm + 0.145, yl + 0.10, "YN")
    return d
