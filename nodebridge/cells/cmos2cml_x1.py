"""cmos2cml_x1: CMOS to CML converter.  A thin-oxide nmos pair (M1 on A, M2
on AN) on a thick-oxide tail MT (gate VBN), thick-oxide cascodes MC1, MC2
(gate CG) into rppd loads RL1, RL2 on VCC, keep-alive MK1, MK2 (gate VBN), a
thin-oxide inverter MIP/MIN on VDD for AN and a thick-oxide switch of CG
(MPU, MSG, MPB, MBD), two substrate ties (TS, TS2) and two NWell ties (TNC
to VCC, TND to VDD).  Fixed placement derived from the slice spec and the
drawn PCells (the solver placer is not built yet; it is on the unmet list).

Floor plan (x grows to the right, slice from y = 0 (VSS) to 7.56 um (VCC)):

    | TNC MPU  MPB  | MC1 (YN, D1)      MC2 (Y, D2)   | RL1 RL2 |        |
    |   (NWell VCC) |   gates CG joined above         |         | M1 M2  MIP TND
    |   MSG   MBD   | MK1  MT (TAIL, 8 fingers)  MK2  |         |        MIN
    |        TS     |   gates VBN joined below        |         |  TS2   |
    |<--------- one ThickGateOx ------------------->|

Thick-oxide block: the switch of CG sits left in two columns, each a pmos
above an nmos with their gates on one GatPoly line (MPU/MSG on SLEEP, MPB/MBD
on SLB), the pmos in one NWell tied to VCC by TNC.  The keep-alive MK1 and
MK2 sit with their drains under a source finger of MC1 and MC2 and join it
on Metal1.  Horizontal Metal2 lines across the block: TAIL (MT drains) at
Y_TAIL, YN and Y (cascode drains) at Y_YN, Y_Y, D1 and D2 (cascode sources)
at Y_D1, Y_D2; the cascodes' gate CG goes left to MPB/MBD at Y_CG.  The
loads stand upright right of the block, their VCC terminals up to the rail.
The thin-oxide side: M1, M2 upright with their sources on the TAIL line and
drains up to the D1/D2 lines, gate contacts below (A, AN); the inverter MIN
under MIP on one set of gate lines, A from below, AN on Metal1 to M2's gate.

Distances (SG13G2 Layout Rules): NWell enclosure of P+Activ NW.c 0.31 um,
NWell to N+Activ NW.d 0.31 um and inside ThickGateOx NW.d1 0.62 um (section
5.1); nBuLay (drawn by the ntap1 PCell) to unrelated N+Activ NBL.e 1.00 um,
to P+Activ NBL.f 0.50 um, between nBuLay of different nets NBL.c 3.20 um
(section 5.3); Activ space Act.b 0.21 um (section 5.5); ThickGateOx to Activ
outside it TGO.b 0.27 um (section 5.7); pSD to N+Activ pSD.d 0.18 um, to an
NFET gate pSD.j 0.30 um and inside ThickGateOx pSD.j1 0.40 um (section 5.10);
Cont on GatPoly to Activ Cnt.e 0.14 um, GatPoly enclosure of Cont Cnt.d
0.07 um (section 5.14); Metal1 space M1.b 0.18 um (section 5.16); Metal2
space Mn.b 0.21 um (section 5.17); every N+Activ within 20 um of a substrate
tie, LU.b (section 7.2).  Edge keep-outs: spec/slice.toml [edges]; the VDD
tie's nBuLay keeps NBL.c less 1.05 um from the right edge, as the slice
tap's VCC tie's nBuLay sits 1.05 um inside its side edge.
"""
import klayout.db as db

from .. import draw
from .. import pcells
from ..layers import CONT
from ..pcells import pcell
from ..rules import um

NW_C = um("NW.c")  # NWell enclosure of P+Activ (5.1)
NW_D = um("NW.d")  # NWell to N+Activ outside ThickGateOx (5.1)
NW_D1 = um("NW.d1")  # NWell to N+Activ inside ThickGateOx (5.1)
NW_E1 = um("NW.e1")  # NWell enclosure of an NWell tie inside ThickGateOx (5.1)
NBL_E = um("NBL.e")  # nBuLay to unrelated N+Activ (5.3)
NBL_F = um("NBL.f")  # nBuLay to unrelated P+Activ (5.3)
NBL_C = um("NBL.c")  # nBuLay to nBuLay of another net (5.3)
TAP_NBL_IN = 1.05  # the tap cell's ntap1 nBuLay inside its side edge (slice_tap.py)
TGO_B = um("TGO.b")  # ThickGateOx to Activ outside it (5.7)
PSD_D = um("pSD.d")  # pSD to N+Activ (5.10)
PSD_J1 = um("pSD.j1")  # pSD to an NFET gate inside ThickGateOx (5.10)
CNT_E = um("Cnt.e")  # Cont on GatPoly to Activ (5.14)
CNT_D = um("Cnt.d")  # GatPoly enclosure of Cont (5.14)
M1_B = um("M1.b")  # Metal1 space (5.16)
MN_B = um("Mn.b")  # Metal2 space (5.17)
PAD = 0.31         # Metal1 pad over a gate contact (M1.d 0.09 um2, 5.16)
M2_PAD = 0.37      # half height of a 0.20 um Metal2 pad of a via stack (Mn.d 0.144 um2, 5.17)
MARGIN = 0.02
EPS = 1e-9

# ntap1/ptap1 PCells, relative to their origin (read from the drawn PCells):
# Activ (0,0;0.78,0.78), Metal1 (0.14,0.09;0.64,0.69), ntap1 NWell and
# nBuLay (-0.24,-0.24;1.02,1.02), ptap1 pSD (-0.03,-0.03;0.81,0.81).
TAP = 0.78
TAP_M1 = (0.14, 0.09, 0.64, 0.69)
NTAP_NBL = 0.24

# Heights of the Metal2 lines across the thick block (um).
Y_TAIL = 3.50
Y_YN = 4.85
Y_Y = 5.30
Y_D1 = 5.75
Y_D2 = 6.20
Y_SLB = 3.20       # SLB Metal1 line and contact of the MPB/MBD gate line


def bx(layout, cell, layer, x, y):
    """Boxes of a PCell layer moved to (x, y), sorted by x then y."""
    t = db.DTrans(db.DVector(x, y))
    return sorted((t * b for b in pcells.shapes(layout, cell, layer)), key=lambda b: (b.left, b.bottom))


def gate_pad(d, cx, cy, net):
    """One Cont at (cx, cy) with its GatPoly pad and a Metal1 pad over it."""
    h = CONT / 2
    draw.rect(d, "GatPoly", cx - h - CNT_D, cy - h - CNT_D, cx + h + CNT_D, cy + h + CNT_D)
    draw.rect(d, "Cont", cx - h, cy - h, cx + h, cy + h)
    draw.rect(d, "Metal1", cx - PAD / 2, cy - PAD / 2, cx + PAD / 2, cy + PAD / 2, net)


def up(v, grid):
    return round(grid * -(-round(v / grid, 6) // 1), 4)


class Dev:
    """A placed MOS PCell: its fingers (Metal1), gates (GatPoly) and Activ."""

    def __init__(self, d, layout, cell, x, y):
        self.cell = cell
        self.x, self.y = draw.snap(x), draw.snap(y)
        draw.place(d, cell, self.x, self.y)
        self.f = bx(layout, cell, "Metal1", self.x, self.y)
        self.g = bx(layout, cell, "GatPoly", self.x, self.y)
        self.a = bx(layout, cell, "Activ", self.x, self.y)[0]


def draw_cell(layout, spec, cell):
    s = spec["slice"]
    H = s["slice"]["height"]
    g = s["slice"]["width_grid"]
    e = s["edges"]
    pins = s["pins"]
    dev = cell["devices"]
    rails = {r["net"]: r for r in s["rails"]}
    if rails["VSS"]["y"] != 0 or rails["VCC"]["y"] != H:
        raise ValueError("cmos2cml_x1 expects VSS along y = 0 and VCC along the top edge")
    vss_top = rails["VSS"]["width"] / 2
    vcc_bot = H - rails["VCC"]["width"] / 2
    vdd_y = rails["VDD"]["y"]
    bias_y = s["tracks"]["bias"]["y"]
    sleep_y = s["tracks"]["sleep"]["y"]
    tgo_top = H - e["tgo"]
    nw_top = H - e["nwell"]

    def mos(name, model, ng):
        m = dev[name]
        if m["model"] != model or m["ng"] != ng:
            raise ValueError(f"cmos2cml_x1 draws {name} as {model} with ng = {ng}, cell.toml asks "
                             f"{m['model']} ng = {m['ng']}")
        return pcells.checked_mos(layout, m["w"], m["l"], m["ng"], m["model"])

    c_mt, c_mc1, c_mc2 = mos("MT", "sg13_hv_nmos", 8), mos("MC1", "sg13_hv_nmos", 6), mos("MC2", "sg13_hv_nmos", 6)
    c_mk1, c_mk2 = mos("MK1", "sg13_hv_nmos", 1), mos("MK2", "sg13_hv_nmos", 1)
    c_mpu, c_msg = mos("MPU", "sg13_hv_pmos", 1), mos("MSG", "sg13_hv_nmos", 1)
    c_mpb, c_mbd = mos("MPB", "sg13_hv_pmos", 1), mos("MBD", "sg13_hv_nmos", 1)
    c_m1, c_m2 = mos("M1", "sg13_lv_nmos", 4), mos("M2", "sg13_lv_nmos", 4)
    c_mip, c_min = mos("MIP", "sg13_lv_pmos", 4), mos("MIN", "sg13_lv_nmos", 4)
    for a, b in (("MC1", "MC2"), ("MK1", "MK2"), ("M1", "M2"), ("RL1", "RL2")):
        if (dev[a]["w"], dev[a]["l"]) != (dev[b]["w"], dev[b]["l"]):
            raise ValueError(f"cmos2cml_x1 draws {a} and {b} alike")

    def act(c):
        return pcells.shapes(layout, c, "Activ")[0]

    def tgo(c):
        return pcells.shapes(layout, c, "ThickGateOx")[0]

    # ---------------- heights ----------------
    # MT's ThickGateOx at the bottom keep-out; MC1/MC2's at the top one.
    mt_y = draw.snap(e["tgo"] - tgo(c_mt).bottom)
    mc_y = draw.snap(tgo_top - tgo(c_mc1).top)
    if mt_y + act(c_mt).top + 0.18 + 0.25 > mc_y - 0.18 + EPS:
        raise ValueError("MT and MC1/MC2 gates too close (Gat.b1)")
    if not (mt_y + act(c_mt).bottom < Y_TAIL - 0.145 and Y_TAIL + 0.145 < mt_y + act(c_mt).top):
        raise ValueError("TAIL line leaves MT's drain fingers")
    mc_bot, mc_top = mc_y + act(c_mc1).bottom, mc_y + act(c_mc1).top
    for yl in (Y_YN, Y_Y, Y_D1, Y_D2):
        if not mc_bot + 0.145 - EPS <= yl <= mc_top - 0.145 + EPS:
            raise ValueError("a Metal2 line of the cascodes leaves their fingers")

    # ---------------- x placement ----------------
    # switch of CG, left: pmos Activ NW.c1 (PCell NWell) inside the NWell keep-out
    nw_l = e["nwell"]
    pnw_pu = pcells.shapes(layout, c_mpu, "NWell")[0]
    pnw_pb = pcells.shapes(layout, c_mpb, "NWell")[0]
    x_col1 = draw.snap(nw_l - pnw_pu.left)                     # MPU / MSG
    mpb_y = draw.snap(nw_top - pnw_pb.top)                     # MPB: NWell at the top keep-out
    mpu_y = draw.snap(mpb_y - 1.09 - act(c_mpu).top)           # MPU below MPB's level
    x_col2 = draw.snap(x_col1 + act(c_mpu).right + 0.50)       # MPB / MBD right of MPU (pSD.b corners)
    nw_box = (nw_l, mpu_y + pnw_pu.bottom, x_col2 + pnw_pb.right, nw_top)
    n_top = nw_box[1] - NW_D1                                  # N+Activ top below the NWell
    msg_y = draw.snap(n_top - act(c_msg).top)
    mbd_y = draw.snap(n_top - act(c_mbd).top)

    # MC1 NW.d1 from the NWell; MK1's drain under MC1's second source finger
    mc1_x = draw.snap(nw_box[2] + NW_D1 + 0.08)
    f_mc = pcells.shapes(layout, c_mc1, "Metal1")
    mc2_x = draw.snap(mc1_x + act(c_mc1).right + 0.40)
    f_mk = pcells.shapes(layout, c_mk1, "Metal1")              # S, D
    mk1_x = draw.snap(mc1_x + f_mc[2].left - f_mk[1].left)
    mk2_x = draw.snap(mc2_x + f_mc[6].left - f_mk[1].left)
    mt_x = draw.snap(mk1_x + act(c_mk1).right + 0.34)
    if mt_x + act(c_mt).right + 0.30 > mk2_x + EPS:
        raise ValueError("MT does not fit between MK1 and MK2")
    tgo_box = (e["tgo"], e["tgo"], mc2_x + act(c_mc2).right + TGO_B + 0.03, tgo_top)

    # loads right of the block: pSD.j1 from MC2's and MK2's gates
    rp = pcells.checked_rppd(layout, dev["RL1"]["w"], dev["RL1"]["l"])
    r_psd = pcells.shapes(layout, rp, "pSD")[0]
    r_ext = pcells.shapes(layout, rp, "EXTBlock")[0]
    r_m1 = sorted(pcells.shapes(layout, rp, "Metal1"), key=lambda b: b.bottom)      # N (bottom), P (top)
    last_gate = mc2_x + pcells.shapes(layout, c_mc2, "GatPoly")[-1].right
    rl1_x = draw.snap(max(last_gate + PSD_J1, tgo_box[2]) - min(r_psd.left, r_ext.left) + 0.05)
    rpitch = min(r_psd.width(), r_ext.width())                 # pSD and EXTBlock of the two merge
    rl2_x = draw.snap(rl1_x + rpitch)
    rl_y = draw.snap(min(H - e["psd"] - r_psd.top, vcc_bot + 0.3 - r_m1[1].top))
    # the loads' lower terminals sit between the YN and Y lines: RL1's is drawn
    # down over the YN line, RL2's up over the Y line (Metal1, one Via1 each)
    if not (Y_YN < rl_y + r_m1[0].bottom and rl_y + r_m1[0].top < Y_Y + 0.145):
        raise ValueError("the loads' terminals do not lie between the YN and Y lines")

    # thin side: M1, M2 (pSD.d from the loads' pSD), then MIN under MIP, then TND
    m_y = draw.snap(Y_TAIL - 0.50)
    m1_x = draw.snap(rl2_x + r_psd.right + PSD_D + 0.30)
    m2_x = draw.snap(m1_x + act(c_m1).right + 0.30)
    inv_x = draw.snap(m2_x + act(c_m2).right + NW_D + NW_C + MARGIN)
    mip_y = draw.snap(m_y - 0.10)
    min_y = draw.snap(mip_y - NW_C - NW_D - act(c_min).top)
    tnd_x = draw.snap(inv_x + act(c_mip).right + NBL_F + NTAP_NBL + MARGIN)
    tnd_y = draw.snap(vdd_y - 0.095 - 0.01 - TAP_M1[1])        # its Metal1 takes the VDD via stack
    if tnd_y - NTAP_NBL - (min_y + act(c_min).top) < NBL_E - 0.10 - EPS and \
            ((tnd_x - NTAP_NBL - (inv_x + act(c_min).right)) ** 2 +
             (tnd_y - NTAP_NBL - (min_y + act(c_min).top)) ** 2) ** 0.5 < NBL_E + EPS:
        raise ValueError("VDD tie's nBuLay too close to MIN")
    nbl_r = tnd_x + TAP + NTAP_NBL
    need = max(nbl_r + NBL_C - TAP_NBL_IN, nbl_r + e["nwell"])
    W = up(need, g)

    d = draw.Drawing(layout, cell["name"], W, H)
    draw.boundary(d)
    draw.rails(d, s)
    draw.rect(d, "ThickGateOx", *tgo_box)

    # ================= switch of CG =================
    mpu = Dev(d, layout, c_mpu, x_col1, mpu_y)
    msg = Dev(d, layout, c_msg, x_col1, msg_y)
    mpb = Dev(d, layout, c_mpb, x_col2, mpb_y)
    # MBD's drain finger under MPB's (their gate lengths differ)
    mbd_dx = pcells.shapes(layout, c_mpb, "Metal1")[1].left - pcells.shapes(layout, c_mbd, "Metal1")[1].left
    mbd = Dev(d, layout, c_mbd, x_col2 + mbd_dx, mbd_y)
    draw.rect(d, "NWell", *nw_box)
    # gate lines: MSG up into MPU (SLEEP), MBD up into MPB (SLB)
    draw.rect(d, "GatPoly", msg.g[0].left, msg.g[0].top - 0.05, msg.g[0].right, mpu.g[0].bottom + 0.05)
    draw.rect(d, "GatPoly", mpb.g[0].left, mbd.g[0].top - 0.05, mpb.g[0].right, mpb.g[0].bottom + 0.05)
    # sources: pmos up to VCC, nmos down to VSS
    for p in (mpu, mpb):
        draw.rect(d, "Metal1", p.f[0].left, p.f[0].top - 0.05, p.f[0].right, H, "VCC")
    for n in (msg, mbd):
        draw.rect(d, "Metal1", n.f[0].left, 0, n.f[0].right, n.f[0].bottom + 0.05, "VSS")
    # SLB: MSG's and MPU's drains and the MPB/MBD gate line, on Metal1 at Y_SLB
    sx = mpb.g[0].center().x
    if not (mbd.a.top + CNT_E + CONT / 2 <= Y_SLB + EPS and Y_SLB + CONT / 2 + CNT_E <= mpu.a.bottom + EPS):
        raise ValueError("SLB contact does not fit between the rows")
    gate_pad(d, sx, Y_SLB, "SLB")
    draw.rect(d, "Metal1", msg.f[1].left, msg.f[1].top - 0.05, msg.f[1].right, Y_SLB + 0.10, "SLB")
    draw.rect(d, "Metal1", mpu.f[1].left, Y_SLB - 0.10, mpu.f[1].right, mpu.f[1].bottom + 0.05, "SLB")
    draw.rect(d, "Metal1", msg.f[1].left, Y_SLB - 0.10, sx, Y_SLB + 0.10, "SLB")
    draw.label(d, "Metal1", "SLB", (msg.f[1].right + mpu.f[1].left) / 2, Y_SLB)
    # SLEEP: contact on MPU's gate above it, Metal2 up to the sleep track
    ux = mpu.g[0].center().x
    uy = draw.snap(mpu.a.top + CNT_E + CONT / 2 + 0.01)
    draw.rect(d, "GatPoly", mpu.g[0].left, mpu.g[0].top - 0.05, mpu.g[0].right, uy)
    gate_pad(d, ux, uy, "SLEEP")
    draw.via(d, "Metal1", "Via1", "Metal2", ux, uy, "SLEEP", "y", "y")
    draw.rect(d, "Metal2", ux - 0.10, uy, ux + 0.10, sleep_y + 0.145, "SLEEP")
    draw.via(d, "Metal2", "Via2", "Metal3", ux, sleep_y, "SLEEP", "y", "x")
    # CG: MBD's and MPB's drains joined on Metal1, up to the CG line
    cgx = mpb.f[1].center().x
    if abs(mbd.f[1].center().x - cgx) > 1e-6:
        raise RuntimeError("MBD's drain is not under MPB's")
    if mpb.f[1].left - (sx + PAD / 2) < M1_B - EPS:
        raise ValueError("SLB pad too close to the CG line")
    mc_gate_top = mc_y + pcells.shapes(layout, c_mc1, "GatPoly")[0].top
    y_cg = draw.snap(mc_top + CNT_E + CONT / 2 + 0.005)
    if y_cg + CONT / 2 + CNT_D > tgo_top + EPS or y_cg + PAD / 2 > vcc_bot - M1_B + EPS:
        raise ValueError("CG contacts do not fit below the VCC rail")
    draw.rect(d, "Metal1", mbd.f[1].left, mbd.f[1].bottom, mbd.f[1].right, y_cg + 0.145, "CG")
    draw.via(d, "Metal1", "Via1", "Metal2", cgx, y_cg, "CG", "y", "x")

    # ---------------- VCC NWell tie, top left, on MPU's source ----------------
    # inside ThickGateOx the NWell encloses the tie by NW.e1 (0.62 um, 5.1).
    # The DRC deck adds a generated nBuLay inside a wide NWell (the NWell
    # shrunk by 1.5 um, then grown by 0.5 um); the tie's own nBuLay lies over
    # that region, 1.6 um inside the NWell's left edge, so that their union
    # keeps NBL.a (1.00 um width, 5.3): at the NWell keep-out's 1.52 um a neck
    # of 0.905 um between the two was measured (DRC, 2026-12-18).
    tn_x = draw.snap(nw_box[0] + 1.6)
    tn_y = draw.snap(nw_top - NW_E1 - TAP)
    if tn_y - NTAP_NBL - mpu.a.top < NBL_F - EPS or mpb.a.left - (tn_x + TAP + NTAP_NBL) < NBL_F - EPS:
        raise ValueError("VCC tie's nBuLay too close to MPU or MPB")
    if uy + PAD / 2 + M1_B > tn_y + TAP_M1[1] + EPS and ux - PAD / 2 < tn_x + TAP_M1[2] + M1_B:
        raise ValueError("SLEEP pad too close to the VCC tie")
    draw.place(d, pcell(layout, "ntap1", {}), tn_x, tn_y)
    draw.rect(d, "Metal1", tn_x + TAP_M1[0], tn_y + TAP_M1[1], tn_x + TAP_M1[2], H, "VCC")

    # ================= MK1, MT, MK2 (gates VBN) =================
    mt = Dev(d, layout, c_mt, mt_x, mt_y)
    mk1 = Dev(d, layout, c_mk1, mk1_x, mt_y)
    mk2 = Dev(d, layout, c_mk2, mk2_x, mt_y)
    mc1 = Dev(d, layout, c_mc1, mc1_x, mc_y)
    mc2 = Dev(d, layout, c_mc2, mc2_x, mc_y)
    # sources to VSS
    for f in [mk1.f[0], mk2.f[0]] + mt.f[0::2]:
        draw.rect(d, "Metal1", f.left, 0, f.right, f.bottom + 0.05, "VSS")
    # gate bar below, one contact under MT's middle drain, up to the bias track
    cy = draw.snap(mt.a.bottom - M1_B - PAD / 2 - 0.005)
    if cy - PAD / 2 - vss_top < M1_B - EPS or cy - CONT / 2 - CNT_D < e["tgo"] - EPS:
        raise ValueError("VBN gate contact does not fit above the VSS rail")
    draw.rect(d, "GatPoly", mk1.g[0].left, cy - CONT / 2 - CNT_D, mk2.g[0].right, mt.g[0].bottom + 0.05)
    gx = mt.f[1::2][len(mt.f[1::2]) // 2].center().x
    gate_pad(d, gx, cy, "VBN")
    draw.via(d, "Metal1", "Via1", "Metal2", gx, cy, "VBN", "y", "y")
    draw.rect(d, "Metal2", gx - 0.10, cy - 0.145, gx + 0.10, bias_y + 0.145, "VBN")
    draw.via(d, "Metal2", "Via2", "Metal3", gx, bias_y, "VBN", "y", "x")
    # substrate tie between MBD and MK1, above the VSS rail: pSD.d from both
    # N+Activ, pSD.j1 from their gates
    ts_x = draw.snap((mbd.a.right + mk1.a.left) / 2 - TAP / 2)
    ts_y = 0.30
    if ts_x - 0.03 - mbd.a.right < PSD_D + 0.2 or mk1.g[0].left - (ts_x + TAP + 0.03) < PSD_J1 - EPS:
        raise ValueError("no room for the substrate tie between MBD and MK1")
    draw.place(d, pcell(layout, "ptap1", {}), ts_x, ts_y)
    draw.rect(d, "Metal1", ts_x + TAP_M1[0], 0, ts_x + TAP_M1[2], ts_y + TAP_M1[3], "VSS")
    # keep-alive drains up into the cascodes' source fingers (D1, D2)
    for k, c, f in ((mk1, mc1, mc1.f[2]), (mk2, mc2, mc2.f[6])):
        if abs(k.f[1].left - f.left) > 1e-6:
            raise RuntimeError("keep-alive drain not under a cascode source")
        draw.rect(d, "Metal1", f.left, k.f[1].top - 0.05, f.right, f.bottom + 0.05)
    # MT drains onto the TAIL line
    for f in mt.f[1::2]:
        draw.via(d, "Metal1", "Via1", "Metal2", f.center().x, Y_TAIL, "TAIL", "y", "x")

    # ================= MC1, MC2 (gates CG) =================
    # gate bar above, CG contact between two fingers of MC1
    draw.rect(d, "GatPoly", mc1.g[0].left, mc_gate_top - 0.05, mc2.g[-1].right, y_cg + CONT / 2 + CNT_D)
    cgc = mc1.g[0].center().x
    gate_pad(d, cgc, y_cg, "CG")
    draw.via(d, "Metal1", "Via1", "Metal2", cgc, y_cg, "CG", "y", "x")
    draw.rect(d, "Metal2", cgx - 0.145, y_cg - 0.10, cgc + 0.145, y_cg + 0.10, "CG")
    draw.label(d, "Metal2", "CG", (cgx + cgc) / 2, y_cg)
    for c, src, drn in ((mc1, "D1", "YN"), (mc2, "D2", "Y")):
        ys, yd = (Y_D1, Y_YN) if c is mc1 else (Y_D2, Y_Y)
        for f in c.f[0::2]:
            draw.via(d, "Metal1", "Via1", "Metal2", f.center().x, ys, src, "y", "x")
        for f in c.f[1::2]:
            draw.via(d, "Metal1", "Via1", "Metal2", f.center().x, yd, drn, "y", "x")

    # ================= loads =================
    rl = {}
    for name, x in (("RL1", rl1_x), ("RL2", rl2_x)):
        draw.place(d, rp, x, rl_y)
        n_t, p_t = (db.DBox(b.left + x, b.bottom + rl_y, b.right + x, b.top + rl_y) for b in r_m1)
        draw.rect(d, "Metal1", p_t.left, p_t.bottom, p_t.right, H, "VCC")
        rl[name] = n_t
    # YN: RL1's terminal down to the YN line; Y: RL2's up to the Y line
    t = rl["RL1"]
    draw.rect(d, "Metal1", t.left, Y_YN - 0.145, t.right, t.top, "YN")
    ynx = t.center().x
    draw.via(d, "Metal1", "Via1", "Metal2", ynx, Y_YN, "YN", "x", "x")
    t = rl["RL2"]
    draw.rect(d, "Metal1", t.left, t.bottom, t.right, Y_Y + 0.145, "Y")
    yx = t.center().x
    draw.via(d, "Metal1", "Via1", "Metal2", yx, Y_Y, "Y", "x", "x")
    # Metal2 lines: YN from MC1's first drain to RL1, Y from MC2's to RL2
    px = {"YN": g * round(ynx / g), "Y": g * round(yx / g)}
    if px["Y"] - px["YN"] < 0.20 + MN_B - EPS:
        raise ValueError("Y and YN pin columns too close")
    draw.rect(d, "Metal2", mc1.f[1].center().x - 0.145, Y_YN - 0.10, max(ynx + 0.145, px["YN"] + 0.10),
              Y_YN + 0.10, "YN")
    draw.rect(d, "Metal2", mc2.f[1].center().x - 0.145, Y_Y - 0.10, max(yx + 0.145, px["Y"] + 0.10),
              Y_Y + 0.10, "Y")
    if Y_YN + 0.10 - pins["min_length"] - (Y_TAIL + 0.10) < MN_B - EPS:
        raise ValueError("no room for the YN pin column above the TAIL line")
    draw.pin_column(d, pins, "YN", px["YN"], Y_YN + 0.10 - pins["min_length"], Y_YN + 0.10)
    draw.pin_column(d, pins, "Y", px["Y"], Y_Y + 0.10 - pins["min_length"], Y_Y + 0.10)
    if px["YN"] - 0.10 < mc2.f[-1].center().x + 0.145 + MN_B - EPS:
        raise ValueError("YN pin column too close to MC2's vias")

    # ================= M1, M2 =================
    m1 = Dev(d, layout, c_m1, m1_x, m_y)
    m2 = Dev(d, layout, c_m2, m2_x, m_y)
    if m1.a.left - tgo_box[2] < TGO_B - EPS:
        raise ValueError("M1 too close to the ThickGateOx")
    for m, yl, net in ((m1, Y_D1, "D1"), (m2, Y_D2, "D2")):
        for f in m.f[0::2]:
            draw.via(d, "Metal1", "Via1", "Metal2", f.center().x, Y_TAIL, "TAIL", "y", "x")
        for f in m.f[1::2]:
            draw.rect(d, "Metal1", f.left, f.top - 0.05, f.right, yl + 0.145, net)
            draw.via(d, "Metal1", "Via1", "Metal2", f.center().x, yl, net, "y", "x")
    draw.rect(d, "Metal2", mt.f[1].center().x - 0.145, Y_TAIL - 0.10, m2.f[-1].center().x + 0.145,
              Y_TAIL + 0.10, "TAIL")
    draw.label(d, "Metal2", "TAIL", (mk2.a.right + rl1_x) / 2, Y_TAIL)
    draw.rect(d, "Metal2", mc1.f[0].center().x - 0.145, Y_D1 - 0.10, m1.f[-2].center().x + 0.145,
              Y_D1 + 0.10, "D1")
    draw.rect(d, "Metal2", mc2.f[0].center().x - 0.145, Y_D2 - 0.10, m2.f[-2].center().x + 0.145,
              Y_D2 + 0.10, "D2")
    draw.label(d, "Metal2", "D1", (mk2.a.right + rl1_x) / 2, Y_D1)
    draw.label(d, "Metal2", "D2", (mk2.a.right + rl1_x) / 2, Y_D2)
    # gates: bar below each, one contact (A for M1, AN for M2)
    gy = draw.snap(m_y - M1_B - PAD / 2 - 0.005)
    for m, net in ((m1, "A"), (m2, "AN")):
        draw.rect(d, "GatPoly", m.g[0].left, gy - CONT / 2 - CNT_D, m.g[-1].right, m.g[0].bottom + 0.05)
    ax = g * round(m1.g[1].right / g)
    anx = m2.g[1].right
    gate_pad(d, ax, gy, "A")
    gate_pad(d, anx, gy, "AN")

    # second substrate tie below M1/M2 (LU.b, section 7.2: N+Activ within 20 um of a tie)
    t2x = draw.snap(m2.a.left - TAP / 2)
    t2y = 0.30
    if gy - CONT / 2 - CNT_D - (t2y + TAP + 0.03) < 0.30 - EPS:
        raise ValueError("second substrate tie too close to the M1/M2 gate bars (pSD.j)")
    draw.place(d, pcell(layout, "ptap1", {}), t2x, t2y)
    draw.rect(d, "Metal1", t2x + TAP_M1[0], 0, t2x + TAP_M1[2], t2y + TAP_M1[3], "VSS")

    # ================= inverter: MIN under MIP, then the VDD tie =================
    mip = Dev(d, layout, c_mip, inv_x, mip_y)
    mn = Dev(d, layout, c_min, inv_x, min_y)
    for a_, b_ in zip(mn.g, mip.g):
        if abs(a_.left - b_.left) > 1e-6:
            raise RuntimeError("MIN's gates do not line up under MIP's")
        draw.rect(d, "GatPoly", a_.left, a_.top - 0.05, a_.right, b_.bottom + 0.05)
    for f in mn.f[0::2]:
        draw.rect(d, "Metal1", f.left, 0, f.right, f.bottom + 0.05, "VSS")
    for fn, fp in zip(mn.f[1::2], mip.f[1::2]):
        draw.rect(d, "Metal1", fn.left, fn.top - 0.05, fn.right, fp.bottom + 0.05, "AN")
    # AN over to M2's gate pad, on Metal1 in the gap between MIN and MIP
    any_ = draw.snap((mn.a.top + mip.a.bottom) / 2)
    if any_ - 0.10 - mn.a.top < M1_B - EPS or mip.a.bottom - (any_ + 0.10) < M1_B - 0.005:
        raise ValueError("AN line does not fit between MIN and MIP")
    draw.rect(d, "Metal1", anx - PAD / 2, any_ - 0.10, mn.f[-2].right, any_ + 0.10, "AN")
    draw.rect(d, "Metal1", anx - PAD / 2, gy - PAD / 2, anx + PAD / 2, any_ + 0.10, "AN")
    draw.label(d, "Metal1", "AN", (m2.a.right + mip.a.left) / 2, any_)
    # MIP's sources onto the VDD rail
    for f in mip.f[0::2]:
        if not f.bottom + 0.145 <= vdd_y <= f.top - 0.145:
            raise RuntimeError("an MIP source finger does not cross the VDD rail")
        draw.via(d, "Metal1", "Via1", "Metal2", f.center().x, vdd_y, "VDD", "y", "y")
        draw.via(d, "Metal2", "Via2", "Metal3", f.center().x, vdd_y, "VDD", "y", "x")
        draw.rect(d, "Metal2", f.center().x - 0.10, vdd_y - M2_PAD, f.center().x + 0.10, vdd_y + M2_PAD, "VDD")
    # A: MIN's gates from below, Metal2 over to the pin column under M1's gate pad
    iy = draw.snap(mn.a.bottom - M1_B - PAD / 2 - 0.005)
    if iy - PAD / 2 - vss_top < M1_B - EPS:
        raise ValueError("MIN gate contact too close to the VSS rail")
    draw.rect(d, "GatPoly", mn.g[0].left, iy - CONT / 2 - CNT_D, mn.g[-1].right, mn.g[0].bottom + 0.05)
    ix = mn.f[1].center().x
    gate_pad(d, ix, iy, "A")
    draw.via(d, "Metal1", "Via1", "Metal2", ix, iy, "A", "y", "x")
    draw.via(d, "Metal1", "Via1", "Metal2", ax, gy, "A", "y", "y")
    draw.rect(d, "Metal2", ax - 0.10, iy - 0.10, ix + 0.145, iy + 0.10, "A")
    draw.pin_column(d, pins, "A", ax, iy - 0.10, gy + 0.145)
    # NWell of MIP joined to the VDD tie's; the tie's Metal1 takes a via stack
    draw.place(d, pcell(layout, "ntap1", {}), tnd_x, tnd_y)
    pnw = bx(layout, c_mip, "NWell", inv_x, mip_y)[0]
    draw.rect(d, "NWell", pnw.right - 0.10, tnd_y - NTAP_NBL, tnd_x, tnd_y + TAP + NTAP_NBL)
    tx = tnd_x + (TAP_M1[0] + TAP_M1[2]) / 2
    draw.via(d, "Metal1", "Via1", "Metal2", tx, vdd_y, "VDD", "y", "y")
    draw.via(d, "Metal2", "Via2", "Metal3", tx, vdd_y, "VDD", "y", "x")
    draw.rect(d, "Metal2", tx - 0.10, vdd_y - M2_PAD, tx + 0.10, vdd_y + M2_PAD, "VDD")
    return d
