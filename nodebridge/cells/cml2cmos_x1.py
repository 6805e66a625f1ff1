"""cml2cmos_x1: CML/ECL to CMOS converter.  A thick-oxide nmos pair (MN1 on
A, MN2 on AN) on a thick-oxide tail MT (gate VBN), a thin-oxide pmos mirror
(MP1 diode, MP2 output) on VDD, a thin-oxide standby pull-up MPS (gate
SLEEP) and a thin-oxide inverter MIP/MIN driving Y.  Fixed placement derived
from the slice spec and the drawn PCells (the solver placer is not built
yet; it is on the unmet list).

Floor plan (x grows to the right, slice from y = 0 (VSS) to 7.56 um (VCC)):

    | MN1 (A) cols 1..6 | MN2 (AN) cols 7..12 |  gate pads, SLEEP riser     |
    |   fingers up, drains OUT | drains DIO   |  MPS MP1 MP2 MIP  (NWell)  |
    | MT (12 fingers, cols 0..12, gates below)| TN (ntap1)            MIN  |
    |                                         | TS (ptap1)                 |

The thick-oxide block lies under one ThickGateOx rectangle: MT's drains
(odd columns, TAIL) run straight up on Metal1 into the sources of MN1 and
MN2, joined by one Metal1 bar in the gap between the rows, which sit one finger pitch to the right of MT so that their sources
meet MT's drains; MT's gates are joined by a GatPoly bar below the channels
(one contact to the bias track), MN1's and MN2's by bars above theirs, each
with one contact under its pin column (A, AN).  The drains reach the thin
side on Metal2: DIO (MN2) along y = 4.84 um, OUT (MN1) along y = 5.30 um.

The thin-oxide pmos stand upright in one NWell, tied to VDD by TN (ntap1)
below MPS and MP1; their sources reach the VDD rail (Metal3) through Via1
and Via2.  MIN sits under MIP with one gate line (OUT); its drain joins
MIP's (Y) on Metal1, and the Y pin column takes it on Metal2.

Distances (SG13G2 Layout Rules): NWell to N+Activ inside ThickGateOx NW.d1
0.62 um, NWell enclosure of P+Activ NW.c 0.31 um, of an NWell tie NW.e
0.24 um, NWell to external N+Activ NW.d 0.31 um (section 5.1); nBuLay (drawn
by the ntap1 PCell) to unrelated N+Activ NBL.e 1.00 um, to unrelated P+Activ
NBL.f 0.50 um, PWell between nBuLay regions of different nets NBL.c 3.20 um
(section 5.3); Activ space Act.b 0.21 um (section 5.5); ThickGateOx to Activ
outside it TGO.b 0.27 um (section 5.7); GatPoly to Activ Gat.d 0.07 um,
between unrelated 3.3 V gates Gat.b1 0.25 um (section 5.8); pSD to N+Activ
pSD.d 0.18 um (section 5.10); Cont on GatPoly to Activ Cnt.e 0.14 um,
GatPoly enclosure of Cont Cnt.d 0.07 um (section 5.14); Metal1 space M1.b
0.18 um (section 5.16); Metal2 space Mn.b 0.21 um (section 5.17).

The slice's tap cell holds an ntap1 tied to VCC whose nBuLay lies 1.05 um
inside its side edge; this cell's NWell keeps NBL.d (2.20 um, nBuLay to an
NWell of another net) from it, and its ntap1 nBuLay keeps 1.60 um from the
top and bottom edges (half of NBL.c, to the mirrored neighbour's).
"""
import klayout.db as db

from .. import draw
from .. import pcells
from ..layers import CONT
from ..pcells import pcell
from ..rules import um

NW_D1 = um("NW.d1")  # NWell to N+Activ inside ThickGateOx (5.1)
NW_C = um("NW.c")  # NWell enclosure of P+Activ outside ThickGateOx (5.1)
NW_D = um("NW.d")  # NWell to N+Activ outside ThickGateOx (5.1)
NBL_E = um("NBL.e")  # nBuLay to unrelated N+Activ (5.3)
NBL_F = um("NBL.f")  # nBuLay to unrelated P+Activ (5.3)
NBL_C_HALF = um("NBL.c") / 2  # half of NBL.c (5.3): to the mirrored neighbour's nBuLay
NBL_D = um("NBL.d")  # PWell between nBuLay and NWell of different nets (5.3)
TAP_NBL_IN = 1.05  # the tap cell's ntap1 nBuLay inside its side edge (slice_tap.py)
ACT_B = um("Act.b")  # Activ space (5.5)
TGO_B = um("TGO.b")  # ThickGateOx to Activ outside it (5.7)
GAT_D = um("Gat.d")  # GatPoly to Activ (5.8)
GAT_B1 = um("Gat.b1")  # unrelated 3.3 V gates (5.8)
PSD_D = um("pSD.d")  # pSD to N+Activ (5.10)
CNT_E = um("Cnt.e")  # Cont on GatPoly to Activ (5.14)
CNT_D = um("Cnt.d")  # GatPoly enclosure of Cont (5.14)
M1_B = um("M1.b")  # Metal1 space (5.16)
MN_B = um("Mn.b")  # Metal2 space (5.17)
MN_D = um("Mn.d")  # Metal2 area (5.17)
PAD = 0.31         # Metal1 pad over a gate contact (M1.d 0.09 um2, 5.16)
MARGIN = 0.01
EPS = 1e-9

# ptap1/ntap1 PCells, relative to their origin (read from the drawn PCells):
# Activ (0,0;0.78,0.78), Metal1 (0.14,0.09;0.64,0.69); ptap1 pSD
# (-0.03,-0.03;0.81,0.81); ntap1 NWell and nBuLay (-0.24,-0.24;1.02,1.02).
TAP = 0.78
TAP_M1 = (0.14, 0.09, 0.64, 0.69)
PTAP_PSD = 0.03
NTAP_NBL = 0.24

Y_DIO = 4.84       # DIO Metal2 line (at the thin side's gate pads)
Y_OUT = 5.30       # OUT Metal2 line
Y_OUT_LO = 3.20    # OUT Metal2 line joining MPS's and MP2's drains
VDD_M2_TOP = 4.40  # top of the Metal2 pads of the VDD via stacks (Mn.d area)


def boxes(layout, cell, layer, x=0.0, y=0.0):
    t = db.DTrans(db.DVector(x, y))
    return sorted((t * b for b in pcells.shapes(layout, cell, layer)), key=lambda b: (b.left, b.bottom))


def gate_pad(d, cx, cy, net, poly=None):
    """One Cont at (cx, cy) with its GatPoly pad (poly: x1, y1, x2, y2 joined
    to it) and a Metal1 pad over it."""
    h = CONT / 2
    draw.rect(d, "GatPoly", cx - h - CNT_D, cy - h - CNT_D, cx + h + CNT_D, cy + h + CNT_D)
    if poly is not None:
        draw.rect(d, "GatPoly", *poly)
    draw.rect(d, "Cont", cx - h, cy - h, cx + h, cy + h)
    draw.rect(d, "Metal1", cx - PAD / 2, cy - PAD / 2, cx + PAD / 2, cy + PAD / 2, net)


def draw_cell(layout, spec, cell):
    s = spec["slice"]
    H = s["slice"]["height"]
    g = s["slice"]["width_grid"]
    e = s["edges"]
    pins = s["pins"]
    dev = cell["devices"]
    rails = {r["net"]: r for r in s["rails"]}
    if rails["VSS"]["y"] != 0 or rails["VCC"]["y"] != H:
        raise ValueError("cml2cmos_x1 expects VSS along y = 0 and VCC along the top edge")
    vss_top = rails["VSS"]["width"] / 2
    vcc_bot = H - rails["VCC"]["width"] / 2
    vdd_y = rails["VDD"]["y"]
    bias_y = s["tracks"]["bias"]["y"]
    sleep_y = s["tracks"]["sleep"]["y"]

    def mos(name, model, ng):
        m = dev[name]
        if m["model"] != model or m["ng"] != ng:
            raise ValueError(f"cml2cmos_x1 draws {name} as {model} with ng = {ng}, cell.toml asks "
                             f"{m['model']} ng = {m['ng']}")
        return pcells.checked_mos(layout, m["w"], m["l"], m["ng"], m["model"])

    mt = mos("MT", "sg13_hv_nmos", 12)
    mn1 = mos("MN1", "sg13_hv_nmos", 5)
    mn2 = mos("MN2", "sg13_hv_nmos", 5)
    if (dev["MN1"]["w"], dev["MN1"]["l"]) != (dev["MN2"]["w"], dev["MN2"]["l"]):
        raise ValueError("cml2cmos_x1 draws MN1 and MN2 alike")
    mp1 = mos("MP1", "sg13_lv_pmos", 1)
    mp2 = mos("MP2", "sg13_lv_pmos", 1)
    mps = mos("MPS", "sg13_lv_pmos", 1)
    mip = mos("MIP", "sg13_lv_pmos", 1)
    mi_n = mos("MIN", "sg13_lv_nmos", 1)

    # ---------------- thick-oxide block ----------------
    a_t = boxes(layout, mt, "Activ")[0]
    tgo_t = boxes(layout, mt, "ThickGateOx")[0]
    cols_t = boxes(layout, mt, "Metal1")
    pitch = cols_t[1].left - cols_t[0].left
    a_n = boxes(layout, mn1, "Activ")[0]
    tgo_n = boxes(layout, mn1, "ThickGateOx")[0]
    p_t = boxes(layout, mt, "GatPoly")
    p_n = boxes(layout, mn1, "GatPoly")
    if len(cols_t) != 13 or len(boxes(layout, mn1, "Metal1")) != 6:
        raise RuntimeError("nmosHV PCell: unexpected finger count for MT or MN")
    mt_x = draw.snap(e["tgo"] - tgo_t.left)
    mt_y = draw.snap(max(e["tgo"] - tgo_t.bottom,
                         vss_top + M1_B + PAD + M1_B - a_t.bottom + 0.005))     # gate pad below MT
    mt_act = db.DBox(mt_x + a_t.left, mt_y + a_t.bottom, mt_x + a_t.right, mt_y + a_t.top)
    # MN1 / MN2 above MT, one and seven pitches to the right: their sources
    # sit on MT's drains.
    mn_y = draw.snap(mt_y + p_t[0].top + GAT_B1 + MARGIN - p_n[0].bottom)
    mn1_x = draw.snap(mt_x + pitch)
    mn2_x = draw.snap(mt_x + 7 * pitch)
    mn_top = mn_y + a_n.top
    if mn_y + tgo_n.top > H - e["tgo"] + EPS:
        raise ValueError("MN1/MN2 reach above the ThickGateOx keep-out")
    tgo_box = (e["tgo"], e["tgo"], mt_act.right + TGO_B, H - e["tgo"])

    # ---------------- thin-oxide side ----------------
    a_p = boxes(layout, mp2, "Activ")[0]             # 0.81 wide, all pmos alike in x
    step = a_p.width() + ACT_B + MARGIN
    x1 = draw.snap(max(mt_act.right + NW_D1 + NW_C, tgo_box[2] + TGO_B))       # MPS
    xs = {"MPS": x1, "MP1": x1 + step, "MP2": x1 + 2 * step, "MIP": x1 + 3 * step}
    p_top = 4.50                                     # pmos Activ tops (sources cross the VDD rail)
    ys = {n: p_top - boxes(layout, c, "Activ")[0].top for n, c in
          (("MPS", mps), ("MP1", mp1), ("MP2", mp2), ("MIP", mip))}
    nw_bot_main = min(ys[n] for n in ys) - NW_C
    # ntap1 below MPS/MP1: nBuLay NBL.e from the thick block's N+Activ, half
    # NBL.c above the bottom edge, pSD.d from MP2's pSD
    tn_x = draw.snap(max(mt_act.right + NBL_E + NTAP_NBL, x1 - NW_C + NTAP_NBL) + MARGIN)
    tn_y = draw.snap(NBL_C_HALF + NTAP_NBL)
    psd_mp2 = boxes(layout, mp2, "pSD", xs["MP2"], ys["MP2"])[0]
    if tn_x + TAP + PSD_D > psd_mp2.left - PSD_D + EPS and tn_y + TAP + PSD_D > psd_mp2.bottom - EPS:
        raise ValueError("the NWell tie reaches MP2's pSD")
    # MIN below MIP: N+Activ NW.d below the NWell
    a_in = boxes(layout, mi_n, "Activ")[0]
    min_y = draw.snap(nw_bot_main - NW_D - MARGIN - a_in.top)
    if min_y + a_in.bottom < vss_top + 0.3:
        raise ValueError("MIN does not fit below the NWell")
    nw = (x1 - NW_C, xs["MIP"] + a_p.right + NW_C)
    # substrate tie left of the NWell tie, above the VSS rail
    ts_x = draw.snap(tgo_box[2] + TGO_B + MARGIN)
    ts_y = 0.30
    if tn_y - NTAP_NBL - (ts_y + TAP) < NBL_F - EPS:
        raise ValueError("substrate tie too close to the NWell tie's nBuLay")

    need = max(nw[1] + NBL_D - TAP_NBL_IN, nw[1] + e["nwell"], xs["MIP"] + a_p.right + 0.5)
    W = round(g * -(-round(need / g, 6) // 1), 6)
    d = draw.Drawing(layout, cell["name"], W, H)
    draw.boundary(d)
    draw.rails(d, s)

    # ---------------- MT ----------------
    draw.place(d, mt, mt_x, mt_y)
    draw.rect(d, "ThickGateOx", *tgo_box)
    cols = [db.DBox(mt_x + c.left, mt_y + c.bottom, mt_x + c.right, mt_y + c.top) for c in cols_t]
    gates_t = [db.DBox(mt_x + p.left, mt_y + p.bottom, mt_x + p.right, mt_y + p.top) for p in p_t]
    for c in cols[0::2]:                                      # sources to VSS
        draw.rect(d, "Metal1", c.left, 0, c.right, c.bottom + 0.2, "VSS")
    for c in cols[1::2]:                                      # drains up into MN's sources (TAIL)
        draw.rect(d, "Metal1", c.left, c.top - 0.2, c.right, mn_y + a_n.bottom + 0.2, "TAIL")
    # one TAIL bar in the gap, M1.b from the fingers ending on both sides
    tb = (mt_act.top + M1_B + 0.005, mn_y + a_n.bottom - M1_B - 0.005)
    if tb[1] - tb[0] < 0.16 - EPS:
        raise ValueError("no room for the TAIL bar between MT and MN1/MN2")
    draw.rect(d, "Metal1", cols[1].left, tb[0], cols[-2].right, tb[1], "TAIL")
    draw.label(d, "Metal1", "TAIL", cols[1].center().x, (tb[0] + tb[1]) / 2)
    # gates: GatPoly bar below the channels, one contact under a drain column
    cy = mt_act.bottom - M1_B - PAD / 2 - 0.005
    if cy - PAD / 2 - vss_top < M1_B - EPS:
        raise ValueError("MT gate contact too close to the VSS rail")
    bar_bot = cy - CONT / 2 - CNT_D
    if bar_bot < tgo_box[1] - EPS:
        raise ValueError("MT gate bar leaves the ThickGateOx")
    draw.rect(d, "GatPoly", gates_t[0].left, bar_bot, gates_t[-1].right, gates_t[0].bottom + 0.05)
    gx = cols[5].center().x
    gate_pad(d, gx, cy, "VBN")
    draw.via(d, "Metal1", "Via1", "Metal2", gx, cy, "VBN", "y", "y")
    draw.rect(d, "Metal2", gx - 0.10, cy - 0.145, gx + 0.10, bias_y + 0.145, "VBN")
    draw.via(d, "Metal2", "Via2", "Metal3", gx, bias_y, "VBN", "y", "x")

    # ---------------- MN1, MN2 ----------------
    draw.place(d, mn1, mn1_x, mn_y)
    draw.place(d, mn2, mn2_x, mn_y)
    # gates: one bar each above the channels, one contact under the pin column
    pcy = draw.snap(mn_top + CNT_E + CONT / 2 + 0.005)
    if pcy + PAD / 2 > vcc_bot - M1_B + EPS or pcy + CONT / 2 + CNT_D > tgo_box[3] - EPS:
        raise ValueError("MN gate contacts do not fit below the VCC rail")
    col_y1 = draw.snap(pcy + 0.145 - 1.10)
    out_x, dio_x = [], []
    for c, x0, net, drains in ((mn1, mn1_x, "A", out_x), (mn2, mn2_x, "AN", dio_x)):
        gp = boxes(layout, c, "GatPoly", x0, mn_y)
        fing = boxes(layout, c, "Metal1", x0, mn_y)          # S, D, S, D, S, D
        drains += [f.center().x for f in fing[1::2]]
        draw.rect(d, "GatPoly", gp[0].left, mn_top + GAT_D, gp[-1].right, pcy + CONT / 2 + CNT_D)
        # the pin column on the grid nearest the gate closest to the pair's middle
        gate = gp[-1] if net == "A" else gp[0]
        px = g * round(gate.center().x / g)
        # pad M1.b from the source/drain fingers ending at mn_top
        near = min(abs(px - PAD / 2 - f.right) if f.right < px else abs(f.left - px - PAD / 2) for f in fing)
        if near < 0.17 - EPS:
            raise ValueError(f"{net} gate pad {near:.3f} um from a finger")
        gate_pad(d, px, pcy, net)
        draw.via(d, "Metal1", "Via1", "Metal2", px, pcy, net, "x", "y")
        draw.pin_column(d, pins, net, px, col_y1, pcy + 0.145)
    if col_y1 - (Y_OUT + 0.10) < MN_B - EPS:
        raise ValueError("A/AN pin columns too close to the OUT line")
    for x in out_x:
        draw.via(d, "Metal1", "Via1", "Metal2", x, Y_OUT, "OUT", "y", "x")
    for x in dio_x:
        draw.via(d, "Metal1", "Via1", "Metal2", x, Y_DIO, "DIO", "y", "x")
    if Y_DIO - 0.145 < mn_y + a_n.bottom - EPS:
        raise ValueError("DIO vias leave MN2's drain fingers")

    # ---------------- pmos in the NWell ----------------
    f = {}
    gp = {}
    for n, c in (("MPS", mps), ("MP1", mp1), ("MP2", mp2), ("MIP", mip)):
        draw.place(d, c, xs[n], ys[n])
        f[n] = boxes(layout, c, "Metal1", xs[n], ys[n])       # left, right column
        gp[n] = boxes(layout, c, "GatPoly", xs[n], ys[n])[0]
    # columns: MPS [S D], MP1 [D S], MP2 [S D], MIP [S D]
    mps_s, mps_d = f["MPS"]
    mp1_d, mp1_s = f["MP1"]
    mp2_s, mp2_d = f["MP2"]
    mip_s, mip_d = f["MIP"]
    nw_box = (nw[0], nw_bot_main, nw[1], p_top + NW_C)
    draw.rect(d, "NWell", *nw_box)
    draw.rect(d, "NWell", nw[0], tn_y - NTAP_NBL, tn_x + TAP + NTAP_NBL, nw_bot_main + 0.1)

    # VDD: MP1 and MP2 sources bridged; MPS's source down to the NWell tie;
    # Via1 + Via2 onto the VDD rail on MPS's, MP2's and MIP's source columns
    draw.rect(d, "Metal1", mp1_s.left, mp1_s.bottom, mp2_s.right, mp1_s.top, "VDD")
    draw.rect(d, "Metal1", mps_s.left, tn_y + TAP_M1[1], mps_s.right, mps_s.top, "VDD")
    draw.rect(d, "Metal1", mps_s.left, tn_y + TAP_M1[1], tn_x + TAP_M1[2], tn_y + TAP_M1[3], "VDD")
    for c in (mps_s, mp2_s, mip_s):
        x = c.center().x
        bottom = tn_y if c is mps_s else c.bottom          # MPS's column runs down to the tie
        if not bottom + 0.145 <= vdd_y <= c.top - 0.145:
            raise RuntimeError("a pmos source column does not cross the VDD rail")
        draw.via(d, "Metal1", "Via1", "Metal2", x, vdd_y, "VDD", "y", "y")
        draw.via(d, "Metal2", "Via2", "Metal3", x, vdd_y, "VDD", "y", "x")
        draw.rect(d, "Metal2", x - 0.105, vdd_y - 0.145, x + 0.105, VDD_M2_TOP, "VDD")   # Mn.d area
    if Y_DIO - 0.10 - VDD_M2_TOP < MN_B - EPS or VDD_M2_TOP - vdd_y + 0.145 < MN_D / 0.21:
        raise ValueError("VDD Metal2 pads: no room for Mn.d below the DIO line")

    # gate pads above the pmos: cy keeps M1.b from the columns ending at p_top
    gcy = draw.snap(p_top + M1_B + PAD / 2 + 0.005)
    # DIO: MP1 and MP2 gates joined by a bar above their sources, contact over
    # the gap, Metal1 over to MP1's drain; Via1 onto the DIO line
    draw.rect(d, "GatPoly", gp["MP1"].left, p_top + GAT_D, gp["MP2"].right, gcy + CONT / 2 + CNT_D)
    dcx = (mp1_s.right + mp2_s.left) / 2
    gate_pad(d, dcx, gcy, "DIO")
    draw.rect(d, "Metal1", mp1_d.left, gcy - PAD / 2, dcx, gcy + PAD / 2, "DIO")
    draw.rect(d, "Metal1", mp1_d.left, mp1_d.top - 0.05, mp1_d.right, gcy, "DIO")
    draw.via(d, "Metal1", "Via1", "Metal2", mp1_d.center().x, gcy, "DIO", "x", "x")
    draw.rect(d, "Metal2", dio_x[0] - 0.145, Y_DIO - 0.10, mp1_d.center().x + 0.145, Y_DIO + 0.10, "DIO")
    if abs(gcy - Y_DIO) > 1e-6:
        raise RuntimeError("DIO line and the pmos gate pads are not at one height")
    draw.label(d, "Metal2", "DIO", (dio_x[-1] + mp1_d.center().x) / 2, Y_DIO)

    # SLEEP: MPS gate contact, Metal1 riser to the sleep track
    sx = gp["MPS"].center().x
    gate_pad(d, sx, gcy, "SLEEP", (gp["MPS"].left, p_top + GAT_D, gp["MPS"].right, gcy))
    draw.rect(d, "Metal1", sx - 0.10, gcy, sx + 0.10, sleep_y + 0.145, "SLEEP")
    draw.via(d, "Metal1", "Via1", "Metal2", sx, sleep_y, "SLEEP", "y", "y")
    draw.via(d, "Metal2", "Via2", "Metal3", sx, sleep_y, "SLEEP", "y", "x")
    draw.rect(d, "Metal2", sx - 0.10, sleep_y - 0.40, sx + 0.10, sleep_y + 0.40, "SLEEP")   # Mn.d area
    if sleep_y - 0.40 - (Y_OUT + 0.10) < MN_B - EPS:
        raise ValueError("SLEEP Metal2 pad too close to the OUT line")
    if dcx - PAD / 2 - (sx + PAD / 2) < M1_B - EPS or mp1_d.left - (sx + 0.155) < M1_B - EPS:
        raise ValueError("SLEEP and DIO Metal1 too close")

    # OUT: MPS's drain down to a Metal2 line over to MP2's drain, up to the
    # OUT line; MIP's gate contact up to it as well
    draw.rect(d, "Metal1", mps_d.left, Y_OUT_LO - 0.145, mps_d.right, mps_d.top, "OUT")
    if Y_OUT_LO + 0.145 + M1_B > min(mp1_s.bottom, mp1_d.bottom) + EPS and mps_d.right + M1_B > mp1_d.left + EPS:
        raise ValueError("MPS drain extension too close to MP1")
    if Y_OUT_LO - 0.145 - (tn_y + TAP_M1[3]) < M1_B - EPS:
        raise ValueError("MPS drain extension too close to the NWell tie")
    for c in (mps_d, mp2_d):
        draw.via(d, "Metal1", "Via1", "Metal2", c.center().x, Y_OUT_LO, "OUT", "y", "x")
    ox = mp2_d.center().x
    draw.rect(d, "Metal2", mps_d.center().x - 0.145, Y_OUT_LO - 0.10, ox + 0.145, Y_OUT_LO + 0.10, "OUT")
    draw.rect(d, "Metal2", ox - 0.10, Y_OUT_LO - 0.10, ox + 0.10, Y_OUT + 0.10, "OUT")
    ix = gp["MIP"].center().x
    gate_pad(d, ix, gcy, "OUT", (gp["MIP"].left, p_top + GAT_D, gp["MIP"].right, gcy))
    draw.via(d, "Metal1", "Via1", "Metal2", ix, gcy, "OUT", "y", "y")
    draw.rect(d, "Metal2", ix - 0.10, gcy - 0.145, ix + 0.10, Y_OUT + 0.10, "OUT")
    draw.rect(d, "Metal2", out_x[0] - 0.145, Y_OUT - 0.10, ix + 0.10, Y_OUT + 0.10, "OUT")
    draw.label(d, "Metal2", "OUT", (out_x[-1] + dio_x[0]) / 2, Y_OUT)
    for a, b in ((mp2_s.center().x, ox), (ox, mip_s.center().x)):
        if b - a - 0.105 - 0.10 < MN_B - EPS:
            raise ValueError("OUT riser too close to a VDD via")

    # ---------------- MIN under MIP ----------------
    draw.place(d, mi_n, xs["MIP"], min_y)
    n_s, n_d = boxes(layout, mi_n, "Metal1", xs["MIP"], min_y)
    n_gp = boxes(layout, mi_n, "GatPoly", xs["MIP"], min_y)[0]
    if abs(n_gp.left - gp["MIP"].left) > 1e-6 or abs(n_d.left - mip_d.left) > 1e-6:
        raise RuntimeError("MIN does not line up under MIP")
    draw.rect(d, "GatPoly", n_gp.left, n_gp.top - 0.05, n_gp.right, gp["MIP"].bottom + 0.05)
    draw.rect(d, "Metal1", n_s.left, 0, n_s.right, n_s.bottom + 0.2, "VSS")
    draw.rect(d, "Metal1", n_d.left, n_d.top - 0.05, n_d.right, mip_d.bottom + 0.05, "Y")
    # Y: Via1 on the join, the pin column on the grid left of it
    yv = (n_d.top + mip_d.bottom) / 2
    yx = n_d.center().x
    px = g * round(yx / g)
    if px > yx + EPS:
        px -= g
    if yx - px > 0.45:
        raise ValueError("no grid x for the Y pin column beside MIN's drain")
    draw.via(d, "Metal1", "Via1", "Metal2", yx, yv, "Y", "y", "x")
    draw.rect(d, "Metal2", px - 0.10, yv - 0.10, yx + 0.145, yv + 0.10, "Y")
    draw.pin_column(d, pins, "Y", px, yv + 0.10 - pins["min_length"], yv + 0.10)

    # ---------------- ties ----------------
    draw.place(d, pcell(layout, "ntap1", {}), tn_x, tn_y)
    draw.place(d, pcell(layout, "ptap1", {}), ts_x, ts_y)
    draw.rect(d, "Metal1", ts_x + TAP_M1[0], 0, ts_x + TAP_M1[2], ts_y + TAP_M1[3], "VSS")
    return d
