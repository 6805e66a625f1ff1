"""cml_bias_sleep: the slice's tail reference (VBN) with its sleep switch,
all MOS thick oxide (kit PCells nmosHV/pmosHV), two rppd in series.
Fixed placement derived from the slice spec and the drawn PCells (the solver
placer is not built yet; it is on the unmet list).

Floor plan (x grows to the right, slice from y = 0 (VSS) to 7.56 um (VCC)):

    | MLS MPD |  NWell: MSW (fingers along x)  MPU  TN |
    |         |                                        |
    | MREF    |  RREF1 (X .. XM)                       |
    |         |  RREF2 (VBN .. XM)                  TS |

The nmos column (MREF below, MLS and MPD above it) lies under one
ThickGateOx region joined to the pmos NWell's; the pmos NWell holds MSW,
MPU and the NWell tie TN (ntap1, tied to VCC); the resistors lie along x
below it, joined at their right ends (XM), with the substrate tie TS (ptap1,
tied to VSS) to their right.  VBN reaches the bias track through Via2 at
MREF's drain and at RREF2's end; the gates of MLS and MPU reach the sleep
track through Via2.  Local wiring is Metal1 and Metal2; Metal3 carries only
the slice's rails and tracks (draw.rails).

Distances (SG13G2 Layout Rules): ThickGateOx to Activ outside it TGO.b
0.27 um (section 5.7); NWell to N+Activ inside ThickGateOx NW.d1 0.62 um and
NWell enclosure of an NWell tie NW.e 0.24 um (section 5.1); Activ space
Act.b 0.21 um (section 5.5); GatPoly to Activ Gat.d 0.07 um, between
unrelated 3.3 V gates Gat.b1 0.25 um (section 5.8); pSD to N+Activ pSD.d
0.18 um, to a thick-oxide NFET gate pSD.j1 0.40 um (section 5.10); EXTBlock to pSD EXTB.c
0.31 um (section 5.12); SalBlock space Sal.b 0.42 um (section 5.13); Cont on
GatPoly to Activ Cnt.e 0.14 um, GatPoly enclosure of Cont Cnt.d 0.07 um
(section 5.14); Metal1 space M1.b 0.18 um (section 5.16).
"""
import klayout.db as db

from .. import draw
from .. import pcells
from ..layers import CONT
from ..pcells import pcell
from ..rules import um

TGO_B = um("TGO.b")  # ThickGateOx to Activ outside it (5.7)
NW_D1 = um("NW.d1")  # NWell to N+Activ inside ThickGateOx (5.1)
NW_E = um("NW.e")  # NWell enclosure of an NWell tie outside ThickGateOx (5.1)
ACT_B = um("Act.b")  # Activ space (5.5)
GAT_D = um("Gat.d")  # GatPoly to Activ (5.8)
GAT_B1 = um("Gat.b1")  # unrelated 3.3 V gates (5.8)
PSD_D = um("pSD.d")  # pSD to N+Activ in PWell (5.10)
PSD_J1 = um("pSD.j1")  # pSD to an NFET gate inside ThickGateOx (5.10)
EXTB_C = um("EXTB.c")  # EXTBlock to pSD (5.12)
SAL_B = um("Sal.b")  # SalBlock space (5.13)
CNT_E = um("Cnt.e")  # Cont on GatPoly to Activ (5.14)
CNT_D = um("Cnt.d")  # GatPoly enclosure of Cont (5.14)
M1_B = um("M1.b")  # Metal1 space (5.16)
PAD = 0.31         # Metal1 pad over a gate contact: 0.31 x 0.31 um >= M1.d 0.09 um2 (5.16)
MARGIN = 0.01      # added to a spacing computed at its limit

# ptap1/ntap1 PCells, relative to their origin (read from the drawn PCells):
# Activ (0,0;0.78,0.78), Metal1 (0.14,0.09;0.64,0.69); ptap1 pSD
# (-0.03,-0.03;0.81,0.81); ntap1 NWell and nBuLay (-0.24,-0.24;1.02,1.02).
TAP = 0.78
TAP_M1 = (0.14, 0.09, 0.64, 0.69)
PTAP_PSD = 0.03
NTAP_NWELL = 0.24

R90 = 1            # DTrans rotation code: 90 degrees counter-clockwise


def moved(box, rot, x, y):
    """A PCell box as placed with draw.place(d, pcell, x, y, rot)."""
    return db.DTrans(rot, False, x, y) * box


def boxes(layout, cell, layer, rot=0, x=0.0, y=0.0):
    return sorted((moved(b, rot, x, y) for b in pcells.shapes(layout, cell, layer)),
                  key=lambda b: (b.left, b.bottom))


def bbox(layout, cell, layer, rot=0, x=0.0, y=0.0):
    out = db.DBox()
    for b in boxes(layout, cell, layer, rot, x, y):
        out += b
    return out


def gate_contact(d, poly_x1, poly_x2, cx, cy, net):
    """A GatPoly pad joined to a gate, one Cont at (cx, cy), a Metal1 pad over it."""
    h = CONT / 2
    draw.rect(d, "GatPoly", poly_x1, cy - h - CNT_D, poly_x2, cy + h + CNT_D)
    draw.rect(d, "Cont", cx - h, cy - h, cx + h, cy + h)
    draw.rect(d, "Metal1", cx - PAD / 2, cy - PAD / 2, cx + PAD / 2, cy + PAD / 2, net)


def draw_cell(layout, spec, cell):
    s = spec["slice"]
    H = s["slice"]["height"]
    g = s["slice"]["width_grid"]
    e = s["edges"]
    dev = cell["devices"]
    rail_y = {r["net"]: r["y"] for r in s["rails"]}
    rail_w = {r["net"]: r["width"] for r in s["rails"]}
    bias_y = s["tracks"]["bias"]["y"]
    sleep_y = s["tracks"]["sleep"]["y"]
    if rail_y["VSS"] != 0 or rail_y["VCC"] != H:
        raise ValueError("cml_bias_sleep expects VSS along y = 0 and VCC along the top edge")
    vss_top = rail_y["VSS"] + rail_w["VSS"] / 2

    def mos(name, n_fingers=None):
        m = dev[name]
        if n_fingers is not None and m["ng"] != n_fingers:
            raise ValueError(f"cml_bias_sleep draws {name} with ng = {n_fingers}, cell.toml asks {m['ng']}")
        return pcells.checked_mos(layout, m["w"], m["l"], m["ng"], m["model"])

    mref = mos("MREF", 2)
    mls = mos("MLS", 1)
    mpd = mos("MPD", 1)
    msw = mos("MSW", 2)
    mpu = mos("MPU", 1)
    for name in ("RREF1", "RREF2"):
        if dev[name]["w"] != dev["RREF1"]["w"] or dev[name]["l"] != dev["RREF1"]["l"]:
            raise ValueError("cml_bias_sleep stacks RREF1 and RREF2 of one size")
    rref = pcells.checked_rppd(layout, dev["RREF1"]["w"], dev["RREF1"]["l"])

    # ---------------- nmos column (upright, fingers along y) ----------------
    # MREF at the bottom: its ThickGateOx keeps edges.tgo from the left and
    # bottom edges.
    a0 = bbox(layout, mref, "Activ")
    t0 = bbox(layout, mref, "ThickGateOx")
    mref_x = draw.snap(e["tgo"] + a0.left - t0.left)
    mref_y = draw.snap(e["tgo"] + a0.bottom - t0.bottom)
    mref_act = bbox(layout, mref, "Activ", 0, mref_x, mref_y)
    mref_tgo = bbox(layout, mref, "ThickGateOx", 0, mref_x, mref_y)
    mref_poly = boxes(layout, mref, "GatPoly", 0, mref_x, mref_y)
    mref_m1 = boxes(layout, mref, "Metal1", 0, mref_x, mref_y)          # S, D, S
    if len(mref_m1) != 3 or len(mref_poly) != 2:
        raise RuntimeError(f"MREF PCell: {len(mref_m1)} Metal1 fingers, {len(mref_poly)} gates; expected 3 and 2")

    # MLS above MREF, its ThickGateOx edges.tgo below the top edge; MPD to
    # its right, tops aligned.
    a1 = bbox(layout, mls, "Activ")
    t1 = bbox(layout, mls, "ThickGateOx")
    p1 = bbox(layout, mls, "GatPoly")
    mls_x = mref_x
    mls_y = draw.snap(H - e["tgo"] - (t1.top - a1.top) - a1.top)
    low = max(mref_poly[0].top + GAT_B1 + (a1.bottom - p1.bottom),
              mref_act.top + ACT_B)
    if mls_y + a1.bottom < low - 1e-9:
        raise ValueError(f"MLS ({mls_y + a1.bottom:.3f}) does not fit above MREF (needs {low:.3f})")
    mls_act = bbox(layout, mls, "Activ", 0, mls_x, mls_y)
    mls_poly = boxes(layout, mls, "GatPoly", 0, mls_x, mls_y)[0]
    mls_m1 = boxes(layout, mls, "Metal1", 0, mls_x, mls_y)              # S, D
    a2 = bbox(layout, mpd, "Activ")
    mpd_x = draw.snap(mls_act.right + ACT_B + MARGIN - a2.left)
    mpd_y = draw.snap(mls_act.top - a2.top)
    mpd_act = bbox(layout, mpd, "Activ", 0, mpd_x, mpd_y)
    mpd_poly = boxes(layout, mpd, "GatPoly", 0, mpd_x, mpd_y)[0]
    mpd_m1 = boxes(layout, mpd, "Metal1", 0, mpd_x, mpd_y)              # S, D
    mpd_tgo = bbox(layout, mpd, "ThickGateOx", 0, mpd_x, mpd_y)
    mls_tgo = bbox(layout, mls, "ThickGateOx", 0, mls_x, mls_y)

    # ---------------- pmos NWell (MSW and MPU lying along x) ----------------
    nw_left = draw.snap(max(mpd_act.right, mls_act.right) + NW_D1)
    nw_top = H - e["nwell"]
    wn = bbox(layout, msw, "NWell", R90)
    msw_x = draw.snap(nw_left - wn.left)
    msw_y = draw.snap(nw_top - wn.top)
    msw_act = bbox(layout, msw, "Activ", R90, msw_x, msw_y)
    msw_nw = bbox(layout, msw, "NWell", R90, msw_x, msw_y)
    msw_poly = boxes(layout, msw, "GatPoly", R90, msw_x, msw_y)
    msw_m1 = sorted(boxes(layout, msw, "Metal1", R90, msw_x, msw_y), key=lambda b: b.bottom)  # S, D, S
    if len(msw_m1) != 3 or len(msw_poly) != 2:
        raise RuntimeError(f"MSW PCell: {len(msw_m1)} Metal1 fingers, {len(msw_poly)} gates; expected 3 and 2")
    poly_end = max(p.right for p in msw_poly)
    # VCC bar (Metal1, 0.20 um wide) joining MSW's sources beyond its gate ends
    bar = (poly_end, poly_end + 0.20)
    au = bbox(layout, mpu, "Activ", R90)
    pu = bbox(layout, mpu, "GatPoly", R90)
    wu = bbox(layout, mpu, "NWell", R90)
    mpu_x = draw.snap(poly_end + GAT_B1 + (au.left - pu.left) - au.left)
    mpu_y = draw.snap(nw_top - wu.top)
    mpu_act = bbox(layout, mpu, "Activ", R90, mpu_x, mpu_y)
    mpu_poly = bbox(layout, mpu, "GatPoly", R90, mpu_x, mpu_y)
    mpu_nw = bbox(layout, mpu, "NWell", R90, mpu_x, mpu_y)
    mpu_tgo = bbox(layout, mpu, "ThickGateOx", R90, mpu_x, mpu_y)
    mpu_m1 = sorted(boxes(layout, mpu, "Metal1", R90, mpu_x, mpu_y), key=lambda b: b.bottom)  # S, D
    # NWell tie right of MPU, outside ThickGateOx by TGO.b, centred in the
    # NWell's height: the DRC deck derives nBuLay 1.00 um inside a wide NWell
    # (sized -1.495 um, then +0.495 um), and the tie's own nBuLay must merge
    # with it along a full edge (NBL.a 1.00 um width, NBL.b 1.50 um space,
    # SG13G2 Layout Rules, section 5.3).
    tn_x = draw.snap(max(mpu_tgo.right, msw_act.right) + TGO_B)
    tn_y = draw.snap((msw_nw.bottom + nw_top) / 2 - TAP / 2)
    if tn_y - NTAP_NWELL < msw_nw.bottom + 1.0 - 1e-9 or tn_y + TAP + NTAP_NWELL > nw_top - 1.0 + 1e-9:
        raise ValueError("the NWell tie's nBuLay does not fit inside the NWell's derived nBuLay")
    nw_right = tn_x + TAP + NTAP_NWELL

    # ---------------- resistors along x below the NWell ----------------
    rr = bbox(layout, rref, "pSD", R90)                 # pSD; EXTBlock is 0.02 wider across
    rx_ = bbox(layout, rref, "EXTBlock", R90)
    body = bbox(layout, rref, "SalBlock", R90)
    rt = boxes(layout, rref, "Metal1", R90)             # left, right terminal
    # pSD left end: pSD.d from MREF's N+Activ, pSD.j1 from its gates, outside its ThickGateOx
    r_x = draw.snap(max(mref_act.right + PSD_D, mref_poly[-1].right + PSD_J1,
                        mref_tgo.right + MARGIN) - rr.left)
    # lower resistor: its terminals keep M1.b from the VSS rail; its EXTBlock
    # keeps edges.psd from the edge (EXTB.c to a neighbour's pSD at edges.psd)
    # and its SalBlock half of Sal.b (a mirrored neighbour's SalBlock may lie
    # as close to the common edge; slice.toml [edges] has no SalBlock entry)
    r_lo = draw.snap(max(vss_top + M1_B - rt[0].bottom, e["psd"] - rx_.bottom,
                         SAL_B / 2 - body.bottom) + MARGIN)
    # upper resistor: SalBlock and EXTBlock space Sal.b from the lower one
    r_hi = draw.snap(r_lo + (body.top - body.bottom) + SAL_B + MARGIN)
    if r_hi + rx_.top > mpu_nw.bottom - 1e-9:
        raise ValueError("the resistor stack reaches the pmos NWell")
    r_right = r_x + rr.right                            # pSD/EXTBlock right end
    # substrate tie right of the resistors: its pSD keeps EXTB.c from their EXTBlock
    ts_x = draw.snap(r_x + rx_.right + EXTB_C + PTAP_PSD)
    ts_y = draw.snap(e["psd"] + PTAP_PSD + MARGIN)

    need = max(ts_x + TAP + PTAP_PSD + e["psd"], nw_right + e["nwell"], r_right + e["psd"])
    W = round(g * -(-round(need / g, 6) // 1), 6)
    d = draw.Drawing(layout, cell["name"], W, H)
    draw.boundary(d)
    draw.rails(d, s)

    # ---------------- nmos column ----------------
    draw.place(d, mref, mref_x, mref_y)
    draw.place(d, mls, mls_x, mls_y)
    draw.place(d, mpd, mpd_x, mpd_y)
    # one ThickGateOx region over the column, joined to the pmos NWell's
    tgo_top = max(mls_tgo.top, mpd_tgo.top)
    draw.rect(d, "ThickGateOx", mref_tgo.left, mref_tgo.bottom, mref_tgo.right, mref_tgo.top)
    draw.rect(d, "ThickGateOx", mref_tgo.left, msw_nw.bottom, nw_left, tgo_top)
    if msw_nw.bottom > mref_tgo.top + 1e-9:
        raise ValueError("ThickGateOx of MREF and of the column above it do not meet")

    # MREF: sources down to VSS, gates joined below the channels, one contact
    # under the drain: gate = drain = VBN.
    s1, dr, s2 = mref_m1
    for f in (s1, s2):
        draw.rect(d, "Metal1", f.left, 0, f.right, f.top, "VSS")
    gy = mref_act.bottom - CNT_E - CONT / 2
    if gy + CONT / 2 + CNT_D > mref_act.bottom - GAT_D + 1e-9:
        raise RuntimeError("MREF gate bar would reach its Activ (Gat.d)")
    gate_contact(d, mref_poly[0].left, mref_poly[1].right, dr.center().x, gy, "VBN")
    if gy - PAD / 2 < vss_top + M1_B - 1e-9:
        raise ValueError("MREF gate contact too close to the VSS rail")
    draw.rect(d, "Metal1", dr.left, gy, dr.right, dr.top, "VBN")
    # VBN: Via1 and Via2 on MREF's drain at the bias track
    vx = dr.center().x
    draw.via(d, "Metal1", "Via1", "Metal2", vx, bias_y, "VBN", "y", "y")
    draw.via(d, "Metal2", "Via2", "Metal3", vx, bias_y, "VBN", "y", "x")

    # MLS: source down to MREF's first source (VSS), gate contact above its
    # channel to the sleep track, drain (SLB) up on Metal2.
    ls, ld = mls_m1
    if abs(ls.center().x - s1.center().x) > 1e-6:
        raise RuntimeError("MLS source finger does not line up with MREF's first source")
    draw.rect(d, "Metal1", ls.left, s1.top - 0.05, ls.right, ls.bottom, "VSS")
    cy = mls_act.top + CNT_E + CONT / 2
    gate_contact(d, mls_poly.left, mls_poly.right, mls_poly.center().x, cy, "SLEEP")
    sx = mls_poly.center().x
    draw.via(d, "Metal1", "Via1", "Metal2", sx, cy, "SLEEP", "x", "y")
    draw.rect(d, "Metal2", sx - 0.10, sleep_y - 0.145, sx + 0.10, cy + 0.145, "SLEEP")
    draw.via(d, "Metal2", "Via2", "Metal3", sx, sleep_y, "SLEEP", "y", "x")

    # MPD: source to MREF's second source (VSS), gate (SLB) contact above its
    # channel, drain to VBN on Metal2.
    ps, pdn = mpd_m1
    jy = s2.top - 0.05
    draw.rect(d, "Metal1", ps.left, jy, ps.right, ps.bottom, "VSS")
    draw.rect(d, "Metal1", ps.left, jy, s2.right, jy + 0.20, "VSS")
    if ps.left - M1_B < mls_m1[1].right - 1e-9:
        raise ValueError("MPD source too close to MLS drain")
    gate_contact(d, mpd_poly.left, mpd_poly.right, mpd_poly.center().x, cy, "SLB")
    # SLB on Metal2 along y = cy: MPD gate, MLS drain, MSW gates, MPU drain
    slb_y = cy
    px = mpd_poly.center().x
    draw.via(d, "Metal1", "Via1", "Metal2", px, slb_y, "SLB", "x", "x")
    # MLS's drain: Via1 at the sleep track's height, Metal2 up to the SLB line
    ldx = ld.center().x
    ldy = sleep_y
    draw.via(d, "Metal1", "Via1", "Metal2", ldx, ldy, "SLB", "y", "y")
    draw.rect(d, "Metal2", ldx - 0.10, ldy - 0.145, ldx + 0.10, slb_y + 0.10, "SLB")
    if ldx - 0.10 - (sx + 0.10) < 0.21 - 1e-9:
        raise ValueError("SLB and SLEEP Metal2 too close at MLS")
    # VBN from MPD's drain down to MREF's drain stack on Metal2
    pdx = pdn.center().x
    vby = mpd_act.bottom + 0.17          # the via's Metal1 (0.29 um along y) inside the finger
    draw.via(d, "Metal1", "Via1", "Metal2", pdx, vby, "VBN", "y", "x")
    draw.rect(d, "Metal2", vx - 0.10, vby - 0.10, pdx, vby + 0.10, "VBN")
    draw.rect(d, "Metal2", vx - 0.10, bias_y - 0.145, vx + 0.10, vby + 0.10, "VBN")
    if (ldy - 0.145) - (vby + 0.145) < 0.21 - 1e-9:
        raise ValueError("VBN and SLB Metal2 too close at MLS")

    # ---------------- pmos NWell ----------------
    draw.place(d, msw, msw_x, msw_y, R90)
    draw.place(d, mpu, mpu_x, mpu_y, R90)
    t = pcell(layout, "ntap1", {})
    draw.place(d, t, tn_x, tn_y)
    draw.rect(d, "NWell", nw_left, msw_nw.bottom, nw_right, nw_top)
    ms1, msd, ms2 = msw_m1
    # MSW sources: extended right to a VCC bar up to the rail; MPU source joins it
    for f in (ms1, ms2):
        draw.rect(d, "Metal1", f.right - 0.05, f.bottom, bar[1], f.top, "VCC")
    us, ud = mpu_m1
    draw.rect(d, "Metal1", bar[0], us.bottom, bar[1], H, "VCC")
    draw.rect(d, "Metal1", bar[0], us.bottom, us.right, us.top, "VCC")
    if bar[0] - msd.right < M1_B - 1e-9:
        raise ValueError("VCC bar too close to MSW's drain finger")
    if ud.left - bar[1] < M1_B - 1e-9:
        raise ValueError("VCC bar too close to MPU's drain finger")
    # MSW gates: GatPoly bar left of the channels, one contact between the
    # drain and the upper source finger
    gx = msw_act.left - CNT_E - CONT / 2
    gbar = (gx - CONT / 2 - CNT_D, msw_act.left - GAT_D)
    draw.rect(d, "GatPoly", gbar[0], msw_poly[0].bottom, gbar[1], msw_poly[1].top)
    gcy = (msd.top + ms2.bottom) / 2
    gate_contact(d, gbar[0], gbar[1], gx, gcy, "SLB")
    draw.via(d, "Metal1", "Via1", "Metal2", gx, gcy, "SLB", "y", "y")
    # MPU gate: contact right of its channel
    mcx = mpu_act.right + CNT_E + CONT / 2
    mcy = (msd.top + ms2.bottom) / 2
    gate_contact(d, mpu_poly.right - 0.05, mcx + CONT / 2 + CNT_D, mcx, mcy, "SLEEP")
    draw.via(d, "Metal1", "Via1", "Metal2", mcx, mcy, "SLEEP", "y", "y")
    draw.rect(d, "Metal2", mcx - 0.10, mcy - 0.145, mcx + 0.10, sleep_y + 0.145, "SLEEP")
    draw.via(d, "Metal2", "Via2", "Metal3", mcx, sleep_y, "SLEEP", "y", "x")
    # SLB: MPU drain -> Metal2 along the drain's y to the MSW gate contact,
    # then up to the Metal2 line at slb_y that reaches MPD's gate and MLS's drain
    ux = ud.left + 0.145
    uy = ud.center().y
    draw.via(d, "Metal1", "Via1", "Metal2", ux, uy, "SLB", "x", "x")
    draw.rect(d, "Metal2", gx - 0.10, uy - 0.10, ux + 0.145, uy + 0.10, "SLB")
    draw.rect(d, "Metal2", gx - 0.10, gcy - 0.145, gx + 0.10, slb_y + 0.10, "SLB")
    draw.rect(d, "Metal2", ldx - 0.10, slb_y - 0.10, gx + 0.10, slb_y + 0.10, "SLB")
    draw.label(d, "Metal2", "SLB", (px + gx) / 2, slb_y)
    if (mcx - 0.10) - (ux + 0.145) < 0.21 - 1e-9:
        raise ValueError("SLB and SLEEP Metal2 too close at MPU")
    # NWell tie to VCC
    draw.rect(d, "Metal1", tn_x + TAP_M1[0], tn_y + TAP_M1[1], tn_x + TAP_M1[2], H, "VCC")

    # ---------------- resistors ----------------
    draw.place(d, rref, r_x, r_lo, R90)      # RREF2: VBN (left) .. XM (right)
    draw.place(d, rref, r_x, r_hi, R90)      # RREF1: X (left) .. XM (right)
    lt, rtm = rt
    # XM: the right terminals joined on Metal1.  Not labelled: a label makes
    # a top-level pin in the extracted netlist, which keeps the kit deck from
    # joining the two resistors in series as it does in the reference (where
    # XM is no port).
    draw.rect(d, "Metal1", r_x + rtm.left, r_lo + rtm.bottom, r_x + rtm.right, r_hi + rtm.top, "XM")
    # VBN: RREF2's left terminal up to the bias track
    tx = r_x + lt.center().x
    ty2 = r_lo + lt.center().y
    draw.via(d, "Metal1", "Via1", "Metal2", tx, ty2, "VBN", "y", "y")
    draw.rect(d, "Metal2", tx - 0.10, ty2 - 0.145, tx + 0.10, bias_y + 0.145, "VBN")
    draw.via(d, "Metal2", "Via2", "Metal3", tx, bias_y, "VBN", "y", "x")
    # X: RREF1's left terminal to MSW's drain on Metal2
    ty1 = r_hi + lt.center().y
    xx = gx + 0.70
    draw.via(d, "Metal1", "Via1", "Metal2", tx, ty1, "X", "y", "x")
    draw.rect(d, "Metal2", tx - 0.145, ty1 - 0.10, xx + 0.10, ty1 + 0.10, "X")
    draw.rect(d, "Metal2", xx - 0.10, ty1 - 0.10, xx + 0.10, msd.center().y, "X")
    draw.via(d, "Metal1", "Via1", "Metal2", xx, msd.center().y, "X", "x", "y")
    draw.label(d, "Metal2", "X", (tx + xx) / 2, ty1)
    if xx - 0.145 < msw_act.left - 1e-9:
        raise ValueError("X via not on MSW's drain finger")

    # ---------------- substrate tie ----------------
    p = pcell(layout, "ptap1", {})
    draw.place(d, p, ts_x, ts_y)
    draw.rect(d, "Metal1", ts_x + TAP_M1[0], 0, ts_x + TAP_M1[2], ts_y + TAP_M1[3], "VSS")
    return d
