"""Independent second measurement of the cmos2cml bench's figures
(nodebridge.bench_c2l), with its own decks, stimulus and measurement code,
so that the two can be compared (compare()).

Same circuit as the main bench: the DUT netlist (cmos2cml_x1) with its Y, YN
on the A, AN of one cml_buf_x1 netlist `load` of the same level (the load's
outputs open); VBN from cml.tail_current into a diode-connected device of
the DUT tail's model and size (here: the widest VBN-gated MOS of the
cell description), shared by both cells; A an ideal source
between 0 V and VDD with linear edges whose 20-80 % time is spec/timing.toml
[compare] input_transition (0-100 % = that / 0.6); SLEEP at VDD awake.  It
is measured another way:

* Supplies: the DUT's VCC and VDD pins each on their own source (VCCD, VDDD)
  and the load's on others (VCCL, VDDL); no sense sources.  The DUT's
  current from a supply is minus its own source's current (ngspice counts a
  source's current positive from its + node through the source).
* Levels and currents of the awake states: one `op` per held input (A=1, A=0)
  instead of transient plateaus, read back with wrdata: Y, YN, their
  difference, the supply currents, the tail current (PSP ids of the VBN-gated
  MOS on the channel net where the VBN-gated MOS are widest, tail_of:
  another rule than the main bench's, the same devices where small
  keep-alive sources sit beside the tail) and V(VBN).  swing_min_V / swing_max_V: the
  least / greatest |V(Y)-V(YN)| of the two; steer_margin_V the least of
  +diff (A=1) and -diff (A=0) minus ln(99) kT/q at cml.steer_temp.
* Times: one transient with A a single PULSE (up at EDGE_UP_S, down at
  EDGE_DN_S), every sample written with wrdata and measured with numpy
  (linear interpolation between samples): tpd_rise_s / tpd_fall_s from V(A)
  crossing 50 % of VDD to the zero crossing of V(Y)-V(YN), named by the
  direction of V(Y)-V(YN); trise_s / tfall_s the difference between 20 % and
  80 % of its step between the two op levels.
* HBT and MOS stress: VBC, VCE of every DUT npn13G2 and the greatest |V| of
  every terminal pair of every DUT MOS over every sample of that transient
  and the awake ops (vbc_max_V, vce_max_V, mos_lv_max_V, mos_hv_max_V), and
  per operating case of bench_c2l.CASES other than the awake ones, one `op`
  each (vbc_case_V, vce_case_V, mos_case_V: {case: V} / {case: {oxide: V}}).
* Standby: the op of each asleep case (SLEEP and VBN at 0 V), standby[A=a]
  {Y, YN, i_vcc, i_vdd} and the istandby_* of the state with the greater
  |i_vcc| + |i_vdd|.
* max_rate_bps: the same definition as the main bench (alternating 1010...
  on A starting with 1, edges RATE_EDGE of a bit 0-100 %, least over
  RATE_PERIODS periods after the settling bits of the least of the period's
  greatest V(Y)-V(YN) and minus its least, above ln(99) kT/q), found on a
  grid instead of by bisection: every rate of RATES_COARSE, then
  FINE_STEPS rates evenly spaced in log(rate) inside the coarse bracket, the
  figure interpolated linearly in log(rate) between the last passing and
  the first failing fine rate; PULSE sources, wrdata, numpy.
* Netlists: every MOS and HBT call of the DUT read here (nodebridge.spice.
  statements), the total MOS width per model checked against the cell
  description.

Every failure raises XcheckError (nodebridge.xcheck_bias): a missing file or
tool, an ngspice error line, a run at another temperature, a missing vector
or crossing, a non-finite value, a rate grid that does not bracket the
limit.
"""
from __future__ import annotations

import math
import re
import shutil
from pathlib import Path

import numpy as np

from . import graph
from .sim import corner_settings, lib_lines, spiceinit
from .spec import load_cell, steering_limit
from .spice import statements
from .xcheck_bias import XcheckError, check_finite, crossing, read_wrdata, run_ngspice, spice_number, vector

CELL_KIND = "cmos2cml"
LOAD_CELL = "cml_buf_x1"
PORTS = ("A", "Y", "YN", "VBN", "VCC", "VSS", "VDD", "SLEEP")
PINS = {"A": "pa", "Y": "outp", "YN": "outn", "VBN": "bias", "VCC": "vccd", "VSS": "0",
        "VDD": "vddd", "SLEEP": "slp"}
INST = "xc2l"
EDGE_UP_S = 1.0e-9
EDGE_DN_S = 3.0e-9
STOP_S = 5.0e-9
TRAN_STEP_S = 0.5e-12
TRAN_MAX_STEP_S = 0.5e-12
SLEW_FRACTION = 0.6
GMIN_S = 1e-18
VBN_TOL_V = 1e-9
# (VCC on, VDD on, A, SLEEP, bias on): bench_c2l.CASES, written out again here
CASES = {
    "A=1": (1, 1, 1, 1, 1), "A=0": (1, 1, 0, 1, 1),
    "asleep A=0": (1, 1, 0, 0, 0), "asleep A=1": (1, 1, 1, 0, 0),
    "vdd_off": (1, 0, 0, 0, 0),
    "vcc_off A=0 SLEEP=0": (0, 1, 0, 0, 0), "vcc_off A=1 SLEEP=0": (0, 1, 1, 0, 0),
    "vcc_off A=0 SLEEP=1": (0, 1, 0, 1, 0), "vcc_off A=1 SLEEP=1": (0, 1, 1, 1, 0),
}
# The grid: 4 to 64 Gb/s in octaves (cmos2cml_x1's max rate was 11.9 to
# 40.8 Gb/s over corners and levels, 2026-12-18; a rate outside the grid
# raises), then FINE_STEPS - 1 rates inside the bracketing octave.  Eight
# runs in two rounds, the rates of a round side by side (a post-layout run
# takes about 40 s on this machine).
RATES_COARSE = tuple(1e9 * 2 ** k for k in range(2, 7))  # 4 ... 64 Gb/s
FINE_STEPS = 4
RATE_SETTLE_BITS = 16
RATE_SETTLE_S = 200e-12
RATE_PERIODS = 4
RATE_EDGE = 0.2
RATE_STEP = 0.01       # of a bit: the main bench's step (bench_cml.RATE_STEP); 0.005 took twice as long
MOS_OXIDE = {"sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv", "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv"}
PAIRS = (("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b"))


# ------------------------------------------------------------- netlist
def wire_name(net: str) -> str:
    """The net a sub-node of an RC extraction belongs to: klayout-pex names
    the sub-nodes of net N "N__<part>" (A__P8_GatPoly); other names stand
    for themselves."""
    return net.split("__", 1)[0]


def read_dut(path: Path, cell: str) -> dict:
    """{"ports", "mos": [{inst, model, d, g, s, b, w, cd, cg, cs}], "hbt":
    [{inst, c, b, e}]}; d g s b the nodes as netlisted, cd cg cs the nets of
    the whole wire (wire_name).  Every wire resistor (R line) must join
    sub-nodes of one net."""
    path = Path(path)
    if not path.is_file():
        raise XcheckError(f"netlist {path} not found")
    try:
        stmts = statements(path.read_text(), str(path))
    except ValueError as e:
        raise XcheckError(str(e)) from None
    ports, mos, hbt, inside = None, [], [], False
    for _, s in stmts:
        tok = re.sub(r"\s*=\s*", "=", s).split()
        key = tok[0].lower()
        if key == ".lib":
            raise XcheckError(f"{path}: .lib line; the bench sets the corner")
        if key == ".subckt" and len(tok) > 1 and tok[1].lower() == cell.lower():
            ports, inside = [t for t in tok[2:] if "=" not in t], True
            continue
        if not inside:
            continue
        if key.startswith(".ends"):
            return {"ports": ports, "mos": mos, "hbt": hbt}
        names = [t for t in tok[1:] if "=" not in t]
        if key.startswith("r"):
            if len(names) < 3 or wire_name(names[0].lower()) != wire_name(names[1].lower()):
                raise XcheckError(f"{path}: {tok[0]} joins two nets or is garbled: {s!r}")
            continue
        if not key.startswith("x") or not names:
            continue
        model = names[-1].lower()
        par = dict(t.lower().split("=", 1) for t in tok[1:] if "=" in t)
        if model in MOS_OXIDE:
            if len(names) != 5:
                raise XcheckError(f"{path}: {tok[0]}: {len(names) - 1} nets, expected d g s b")
            if "w" not in par:
                raise XcheckError(f"{path}: {tok[0]} has no w=")
            w = spice_number(par["w"]) * spice_number(par.get("m", "1"))
            nets = dict(zip("dgsb", (n.lower() for n in names[:4])))
            mos.append({"inst": tok[0].lower(), "model": model, "w": w, **nets,
                        **{f"c{t}": wire_name(nets[t]) for t in "dgs"}})
        elif model == "npn13g2":
            if len(names) != 5:
                raise XcheckError(f"{path}: {tok[0]}: {len(names) - 1} nets, expected c b e s")
            hbt.append({"inst": tok[0].lower(), **dict(zip("cbe", (n.lower() for n in names[:3])))})
    raise XcheckError(f"{path}: no complete .subckt {cell}")


def check_widths(mos: list[dict], desc: dict) -> None:
    """Total MOS width per model equals the cell description's."""
    want: dict[str, float] = {}
    for d in desc["devices"].values():
        if d["model"] in MOS_OXIDE:
            want[d["model"]] = want.get(d["model"], 0.0) + d["w"] * 1e-6
    got: dict[str, float] = {}
    for m in mos:
        got[m["model"]] = got.get(m["model"], 0.0) + m["w"]
    if set(got) != set(want) or any(abs(got[k] - want[k]) > 1e-6 * want[k] for k in want):
        raise XcheckError(f"{desc['name']}: MOS width per model {got} differs from cell.toml {want}")


def tail_of(dut: dict) -> list[dict]:
    """The VBN-gated MOS on the channel net (other than VSS) where the
    VBN-gated MOS have the greatest total width: the tail sinks the cell's
    current, keep-alive sources beside it are a small fraction of it."""
    ports = {p.upper(): p.lower() for p in dut["ports"]}
    vbn, vss = ports["VBN"], ports["VSS"]
    width: dict[str, float] = {}
    for m in dut["mos"]:
        if m["cg"] == vbn:
            for n in {m["cd"], m["cs"]} - {vss}:
                width[n] = width.get(n, 0.0) + m["w"]
    if not width:
        raise XcheckError("no VBN-gated MOS in the DUT")
    net = max(width, key=lambda n: width[n])
    if sum(1 for w in width.values() if w == width[net]) > 1:
        raise XcheckError(f"VBN-gated widths per net {width}: no one greatest (tail)")
    return [m for m in dut["mos"] if m["cg"] == vbn and net in (m["cd"], m["cs"])]


def node(net: str, ports: list[str]) -> str:
    for p in ports:
        if p.lower() == net:
            return PINS[p.upper()]
    return f"{INST}.{net}"


# ------------------------------------------------------------- measures
def time_ordered(cols: dict) -> dict:
    """The wrdata columns with repeated time points (ngspice writes a
    breakpoint twice at times) reduced to their last sample; a time that
    goes back raises."""
    t = vector(cols, "time")
    dt = np.diff(t)
    if np.any(dt < 0):
        raise XcheckError("time goes back in a transient's samples")
    keep = np.append(dt > 0, True)
    return {k: v[keep] for k, v in cols.items()}


def least_period_swing(t: np.ndarray, vd: np.ndarray, t0: float, period: float, n: int) -> float:
    """Least over n periods from t0 of min(max vd, -min vd) in the period."""
    out = []
    for k in range(n):
        a, b = t0 + k * period, t0 + (k + 1) * period
        sel = (t >= a) & (t <= b)
        if np.count_nonzero(sel) < 4:
            raise XcheckError(f"fewer than 4 samples in [{a:.6g}, {b:.6g}] s")
        out.append(min(float(np.max(vd[sel])), -float(np.min(vd[sel]))))
    return min(out)


def interpolate_rate(points: list[tuple[float, float]], limit: float) -> float:
    """Rate where the least swing falls through the limit, linear in
    log(rate) between the last passing and the first failing point; the
    points must pass, then fail, once."""
    pts = sorted(points)
    above = [s > limit for _, s in pts]
    if not above or not above[0] or above[-1]:
        raise XcheckError(f"rates {pts} do not bracket the limit {limit:.4g} V")
    k = above.index(False)
    if any(above[k:]):
        raise XcheckError(f"least swing back above the limit above {pts[k][0]:g} b/s: {pts}")
    (r0, s0), (r1, s1) = pts[k - 1], pts[k]
    return math.exp(math.log(r0) + (s0 - limit) / (s0 - s1) * (math.log(r1) - math.log(r0)))


# ------------------------------------------------------------- the bench
def measure(dut: Path, cell: str, corner: str, spec: dict, run_dir: Path, load: Path,
            max_rate: bool = True, cells_dir: Path | None = None) -> dict:
    """The figures of the module doc at one corner."""
    desc = load_cell(cell, spec, cells_dir)
    if desc["kind"] != CELL_KIND:
        raise XcheckError(f"{cell}: kind {desc['kind']!r} is not {CELL_KIND}")
    fn = {k: v.replace(" ", "") for k, v in desc["function"].items()}
    if fn not in ({"Y": "A", "YN": "!A"}, {"Y": "!A", "YN": "A"}):
        raise XcheckError(f"{cell}: function {desc['function']}")
    sign = 1.0 if fn["Y"] == "A" else -1.0
    cs = corner_settings(spec, corner)
    vcc, vdd = cs["vcc"], cs["vdd"]
    steer = steering_limit(spec["supply"]["cml"]["steer_temp"])
    edge = spec["timing"]["compare"]["input_transition"] / SLEW_FRACTION

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit(), run_dir / ".spiceinit")
    shutil.copyfile(dut, run_dir / "dut_cell.sp")
    shutil.copyfile(load, run_dir / "load_cell.sp")
    d = read_dut(dut, cell)
    if tuple(p.upper() for p in d["ports"]) != PORTS:
        raise XcheckError(f"{dut}: ports {d['ports']} are not {PORTS}")
    check_widths(d["mos"], desc)
    ports = d["ports"]
    ld = load_cell(LOAD_CELL, spec)
    lpins = {"A": "outp", "AN": "outn", "Y": "ly", "YN": "lyn", "VBN": "bias", "VCC": "vccl",
             "VSS": "0", "VDD": "vddl", "SLEEP": "slp"}
    if [p.upper() for p in ld["ports"]] != list(lpins):
        raise XcheckError(f"{LOAD_CELL}: ports {ld['ports']} are not {list(lpins)}")
    load_line = "XLOAD " + " ".join(lpins[p.upper()] for p in ld["ports"]) + f" {LOAD_CELL}"
    dut_line = f"{INST.upper()} " + " ".join(PINS[p.upper()] for p in ports) + f" {cell}"
    mt = max((d for d in desc["devices"].values()
              if d["model"] in MOS_OXIDE and d["nets"]["G"] == "VBN"), key=lambda d: d["w"])
    ref_model, ref_params = mt["model"], f"w={mt['w'] * 1e-6:.9g} l={mt['l'] * 1e-6:.9g} ng={int(mt.get('ng', 1))}"
    hbts = [{"inst": h["inst"], **{t: node(h[t], ports) for t in "cbe"}} for h in d["hbt"]]
    moses = [{"inst": m["inst"], "ox": MOS_OXIDE[m["model"]],
              **{t: node(m[t], ports) for t in "dgsb"}} for m in d["mos"]]
    tail = tail_of(d)
    itail_expr = " + ".join(f"@n.{INST}.{m['inst']}.n{m['model']}[ids]" for m in tail)

    def run(name, *, case=None, a_src, command, vectors, lets=()):
        vcc_on, vdd_on, _, sl, bias_on = CASES[case] if case else (1, 1, None, 1, 1)
        vc, vd_ = (vcc if vcc_on else 0.0), (vdd if vdd_on else 0.0)
        out = run_dir / f"{name}.txt"
        out.unlink(missing_ok=True)
        bias = (f"IB 0 bias DC {cs['itail']:.9g}\nXDIODE bias bias 0 0 {ref_model} {ref_params}"
                if bias_on else "VBIASOFF bias 0 DC 0")
        text = "\n".join([
            f"* cmos2cml second bench (nodebridge/xcheck_c2l.py): {cell}, {corner}, {name}",
            lib_lines(cs), ".include dut_cell.sp", ".include load_cell.sp", f".temp {cs['temp']:.6g}",
            f"VCCD vccd 0 DC {vc:.9g}", f"VDDD vddd 0 DC {vd_:.9g}",
            f"VCCL vccl 0 DC {vc:.9g}", f"VDDL vddl 0 DC {vd_:.9g}",
            f"VSLP slp 0 DC {sl * vd_:.9g}", bias, f"VPA pa 0 {a_src(vd_)}",
            dut_line, load_line,
            ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
            command, *lets, f"wrdata {out.name} {vectors}", ".endc", ".end", ""])
        deck = run_dir / f"{name}.sp"
        deck.write_text(text)
        run_ngspice(deck, cs["temp"])
        return read_wrdata(out)

    nodes = sorted({h[t] for h in hbts for t in "cbe"} | {m[t] for m in moses for t in "dgsb"}
                   - {"0"})
    volts = " ".join(f"v({n})" for n in nodes)
    op = f"option gmin={GMIN_S:g}\nop"

    def col(cols, n):
        return vector(cols, "v(0)") if n == "0" else vector(cols, f"v({n})")

    def stress(cols):
        """({hbt: (vbc, vce)}, {oxide: greatest pair |V|}) over every sample."""
        hb = {h["inst"]: (float(np.max(col(cols, h["b"]) - col(cols, h["c"]))),
                          float(np.max(col(cols, h["c"]) - col(cols, h["e"])))) for h in hbts}
        ox: dict[str, float] = {}
        for m in moses:
            for p, q in PAIRS:
                v = float(np.max(np.abs(col(cols, m[p]) - col(cols, m[q]))))
                ox[m["ox"]] = max(v, ox.get(m["ox"], -math.inf))
        return hb, ox

    fig: dict = {"states": {}, "vbc_case_V": {}, "vce_case_V": {}, "mos_case_V": {}, "standby": {}}
    awake_hb, awake_ox = [], []
    for case, (_, _, a_val, _, _) in CASES.items():
        cols = run("op_" + re.sub(r"\W", "_", case).lower(), case=case,
                   a_src=lambda v, a_val=a_val: f"DC {a_val * v:.9g}", command=op,
                   vectors=f"i(vccd) i(vddd) v(outp) v(outn) v(bias) itail {volts}",
                   lets=[f"let itail = {itail_expr}"])
        y, yn = float(vector(cols, "v(outp)")[0]), float(vector(cols, "v(outn)")[0])
        icc, idd = -float(vector(cols, "i(vccd)")[0]), -float(vector(cols, "i(vddd)")[0])
        hb, ox = stress(cols)
        if case in ("A=1", "A=0"):
            fig["states"][case] = {"Y": y, "YN": yn, "diff": y - yn, "i_vcc": icc, "i_vdd": idd,
                                   "itail": float(vector(cols, "itail")[0]),
                                   "vbn": float(vector(cols, "v(bias)")[0])}
            awake_hb.append(hb)
            awake_ox.append(ox)
            continue
        if abs(float(vector(cols, "v(bias)")[0])) > VBN_TOL_V:
            raise XcheckError(f"{case}: VBN not on the ground net")
        if hb:
            fig["vbc_case_V"][case] = max(v[0] for v in hb.values())
            fig["vce_case_V"][case] = max(v[1] for v in hb.values())
        fig["mos_case_V"][case] = ox
        if case.startswith("asleep"):
            fig["standby"][case.split()[1]] = {"Y": y, "YN": yn, "i_vcc": icc, "i_vdd": idd}

    st = fig["states"]
    d1, d0 = st["A=1"]["diff"], st["A=0"]["diff"]
    fig["swing_min_V"] = min(abs(d1), abs(d0))
    fig["swing_max_V"] = max(abs(d1), abs(d0))
    fig["steer_margin_V"] = min(sign * d1, -sign * d0) - steer
    fig["function_ok"] = {"A=1": sign * d1 >= steer, "A=0": -sign * d0 >= steer}
    fig["itail_A"] = (st["A=1"]["itail"] + st["A=0"]["itail"]) / 2
    fig["icc_A"] = (st["A=1"]["i_vcc"] + st["A=0"]["i_vcc"]) / 2
    fig["idd_A"] = (st["A=1"]["i_vdd"] + st["A=0"]["i_vdd"]) / 2
    fig["power_W"] = vcc * fig["icc_A"] + vdd * fig["idd_A"]
    sb = fig["standby"]
    worst = max(sb, key=lambda s: abs(sb[s]["i_vcc"]) + abs(sb[s]["i_vdd"]))
    fig["istandby_state"] = worst
    fig["istandby_vcc_A"], fig["istandby_vdd_A"] = sb[worst]["i_vcc"], sb[worst]["i_vdd"]
    fig["istandby_A"] = abs(sb[worst]["i_vcc"]) + abs(sb[worst]["i_vdd"])

    pulse = (f"PULSE(0 {{v:.9g}} {EDGE_UP_S:.9g} {edge:.9g} {edge:.9g} "
             f"{EDGE_DN_S - EDGE_UP_S - edge:.9g} 1)")
    cols = time_ordered(run("tran", a_src=lambda v: pulse.format(v=v),
                            command=f"tran {TRAN_STEP_S:g} {STOP_S:.9g} 0 {TRAN_MAX_STEP_S:g}",
                            vectors=f"v(pa) v(outp) v(outn) {volts}"))
    t = vector(cols, "time")
    if not (t[0] == 0 and t[-1] >= STOP_S * (1 - 1e-9) and np.all(np.diff(t) > 0)):
        raise XcheckError("tran: time axis incomplete or not increasing")
    va = vector(cols, "v(pa)")
    vd = vector(cols, "v(outp)") - vector(cols, "v(outn)")
    half = 0.5 * (EDGE_DN_S - EDGE_UP_S)
    lo, hi = min(d0, d1), max(d0, d1)                 # the differential's levels (ops)
    for at, a_up in ((EDGE_UP_S, True), (EDGE_DN_S, False)):
        w0, w1 = at - half, at + half
        d_up = a_up == (sign > 0)
        tag = "rise" if d_up else "fall"                  # named by V(Y)-V(YN)'s direction
        t_a = crossing(t, va, 0.5 * vdd, a_up, w0, w1)
        t_0 = crossing(t, vd, 0.0, d_up, w0, w1)
        t20 = crossing(t, vd, lo + 0.2 * (hi - lo), d_up, w0, w1)
        t80 = crossing(t, vd, lo + 0.8 * (hi - lo), d_up, w0, w1)
        fig[f"tpd_{tag}_s"] = t_0 - t_a
        fig[f"t{tag}_s"] = (t80 - t20) if d_up else (t20 - t80)
    hb, ox = stress(cols)
    awake_hb.append(hb)
    awake_ox.append(ox)
    fig["hbt_count"] = len(hbts)
    if hbts:
        fig["vbc_max_V"] = max([v[0] for h in awake_hb for v in h.values()]
                               + list(fig["vbc_case_V"].values()))
        fig["vce_max_V"] = max([v[1] for h in awake_hb for v in h.values()]
                               + list(fig["vce_case_V"].values()))
    for o in {k for x in awake_ox for k in x}:
        fig[f"mos_{o}_max_V"] = max(x[o] for x in awake_ox if o in x)

    if max_rate:
        def swing_at(rate):
            bit = 1.0 / rate
            settle = 2 * math.ceil(max(RATE_SETTLE_BITS, RATE_SETTLE_S / bit) / 2)
            n = settle + 2 * RATE_PERIODS
            e = RATE_EDGE * bit
            src = lambda v: f"PULSE({v:.9g} 0 {bit:.9g} {e:.9g} {e:.9g} {bit - e:.9g} {2 * bit:.9g})"
            c = time_ordered(run(f"rate_{rate / 1e9:.6f}G", a_src=src,
                                 command=f"tran {RATE_STEP * bit:.6g} {n * bit:.9g} 0 "
                                         f"{RATE_STEP * bit:.6g}",
                                 vectors="v(outp) v(outn)"))
            tt = vector(c, "time")
            if not tt[-1] >= n * bit * (1 - 1e-6):
                raise XcheckError(f"rate {rate:g}: time axis incomplete")
            return least_period_swing(tt, vector(c, "v(outp)") - vector(c, "v(outn)"),
                                      settle * bit, 2 * bit, RATE_PERIODS)

        # two rounds, each one's rates side by side (nodebridge.graph.points)
        coarse = list(zip(RATES_COARSE, graph.points(swing_at, RATES_COARSE)))
        interpolate_rate(coarse, steer)            # raises unless bracketed
        k = [s > steer for _, s in coarse].index(False)
        r0, r1 = coarse[k - 1][0], coarse[k][0]
        inner = [r0 * (r1 / r0) ** (j / FINE_STEPS) for j in range(1, FINE_STEPS)]
        mid = list(zip(inner, graph.points(swing_at, inner)))
        fine = [coarse[k - 1]] + mid + [coarse[k]]
        fig["max_rate_bps"] = interpolate_rate(fine, steer)
        steps = coarse + mid
        fig["max_rate_steps"] = steps
    fig["load"] = f"{LOAD_CELL} netlist"

    check_finite(fig)
    return fig


# ----------------------------------------------------------- comparison
# Tolerances between bench_c2l (main) and this bench: (relative to this
# bench's value, absolute floor).  Greatest differences measured on
# cmos2cml_x1 of 2026-12-18 (thick-oxide cascodes) at the typical, slow and
# fast corners, schematic level (xschem netlist, loaded by cml_buf_x1's
# xschem netlist) and post-layout (klayout-pex RC extraction, loaded by
# cml_buf_x1's CC extraction):
#   transient plateau against op: swing_min_V 9e-5, swing_max_V 7e-4 (the
#     greatest run's plateau has not quite settled), steer_margin_V 2e-4,
#     itail 1.2e-5, Y/YN/diff 24 uV, the VCC current 9e-5
#   op against op: supply currents awake 6e-6, standby currents 2.6e-3 (the
#     VCC part at 0.05 to 0.1 pA), per-case MOS maxima 5e-8 V
#   transient against transient (2 ps against 0.5 ps largest step, .meas
#     against numpy): tpd 2.7e-3, trise/tfall 2.1e-3, MOS maxima 1.3e-3
#   bisection against grid and interpolation: max_rate_bps 5.3e-3 (a 1-256
#     Gb/s grid with eight fine steps at half the present time step,
#     against 1-256 Gb/s and ten bisections); 1.04e-2 with the present
#     4-64 Gb/s grid, four fine steps and the main bench's 4-64 Gb/s and
#     eight bisections (typical and slow, both levels, CI build of
#     2026-12-18 on commit b15a1c0)
# Each bound is at least four times the measured difference and catches a
# factor of 2 (or 1/2) on the figure; the rise/fall pairs differ by 9 to 80 %
# on this cell (a swapped pair is caught by the 5 % and 10 % bounds), a
# swapped Y/YN changes the sign of diff.  The awake VDD current (0.1 to 3 nA)
# is compared op against op: the transient's current at that level is solver
# noise (+-100 nA samples at the slow corner), its plateau mean was of the
# other sign at the slow corner (-0.75 nA against +0.65 nA).
COMPARE_TOL = {
    "swing_min_V": (0.02, 1e-3), "swing_max_V": (0.02, 1e-3), "steer_margin_V": (0.03, 2e-3),
    "itail_A": (0.02, 0.0), "icc_A": (0.01, 1e-12), "idd_A": (0.01, 1e-12),
    "power_W": (0.02, 1e-11),
    "tpd_rise_s": (0.05, 0.0), "tpd_fall_s": (0.05, 0.0),
    "trise_s": (0.10, 0.0), "tfall_s": (0.10, 0.0),
    "vbc_max_V": (0.02, 0.0), "vce_max_V": (0.02, 0.0),
    "mos_lv_max_V": (0.02, 0.0), "mos_hv_max_V": (0.02, 0.0),
    "istandby_A": (0.05, 1e-18), "istandby_vcc_A": (0.05, 1e-18), "istandby_vdd_A": (0.05, 1e-18),
    "max_rate_bps": (0.05, 0.0),
}
STATE_TOL = {"Y": (0.01, 5e-3), "YN": (0.01, 5e-3), "diff": (0.02, 2e-3),
             "i_vcc": (0.01, 1e-12), "i_vdd": (0.01, 1e-12), "itail": (0.02, 0.0),
             "vbn": (0.01, 1e-3)}
STANDBY_TOL = {"Y": (1e-3, 1e-3), "YN": (1e-3, 1e-3), "i_vcc": (0.05, 1e-18),
               "i_vdd": (0.05, 1e-18)}
CASE_TOL = (0.01, 1e-3)       # op against op: per-case HBT and MOS maxima
TRAN_ICC_TOL = (0.02, 0.0)    # the main bench's transient plateau of the VCC current against the op


def _close(a, b, tol: float, floor: float) -> bool:
    return (isinstance(a, (int, float)) and isinstance(b, (int, float))
            and not isinstance(a, bool) and not isinstance(b, bool)
            and math.isfinite(a) and math.isfinite(b) and abs(a - b) <= tol * abs(b) + floor)


def compare(main: dict, second: dict, max_rate: bool = True) -> list[str]:
    """Figures of one corner on which bench_c2l (main) and this bench
    (second) disagree beyond their tolerance; empty = agreement.  A figure
    missing on either side is a disagreement (max_rate=False leaves out
    max_rate_bps, for runs without the search)."""
    bad = []
    if main.get("hbt_count") != second.get("hbt_count"):
        bad.append(f"hbt_count: main bench {main.get('hbt_count')!r}, second bench "
                   f"{second.get('hbt_count')!r}")
    for key, (tol, floor) in COMPARE_TOL.items():
        if key == "max_rate_bps" and not max_rate:
            continue
        if key in ("vbc_max_V", "vce_max_V") and main.get("hbt_count") == 0 \
                and second.get("hbt_count") == 0 and key not in main and key not in second:
            continue
        a, b = main.get(key), second.get(key)
        if not _close(a, b, tol, floor):
            bad.append(f"{key}: main bench {a!r}, second bench {b!r} (tolerance {tol:g} + {floor:g})")
    for name, tols in (("states", STATE_TOL), ("standby", STANDBY_TOL)):
        ms, ss = main.get(name) or {}, second.get(name) or {}
        if set(ms) != set(ss) or not ms:
            bad.append(f"{name}: main bench {sorted(ms)}, second bench {sorted(ss)}")
        for st in sorted(set(ms) & set(ss)):
            for k, (tol, floor) in tols.items():
                a, b = ms[st].get(k), ss[st].get(k)
                if not _close(a, b, tol, floor):
                    bad.append(f"{name}[{st}][{k}]: main bench {a!r}, second bench {b!r}")
    for st in sorted(set(main.get("states") or {}) & set(second.get("states") or {})):
        a = main["states"][st].get("i_vcc_tran")
        b = second["states"][st].get("i_vcc")
        if not _close(a, b, *TRAN_ICC_TOL):
            bad.append(f"states[{st}]: main bench's transient VCC current {a!r}, second bench's "
                       f"operating point {b!r}")
    for k in ("function_ok", "load"):
        if main.get(k) != second.get(k):
            bad.append(f"{k}: main bench {main.get(k)!r}, second bench {second.get(k)!r}")
    # per operating case (not awake): the main bench's per-device keys, greatest per case
    cases = [c for c in CASES if c not in ("A=1", "A=0")]
    for fig in ("vbc", "vce"):
        per = main.get(f"{fig}_V") or {}
        if not per and not second.get(f"{fig}_case_V") and main.get("hbt_count") == 0:
            continue
        for case in cases:
            vals = [v for k, v in per.items() if k.rsplit("@", 1)[-1] == case]
            a = max(vals) if vals else None
            b = (second.get(f"{fig}_case_V") or {}).get(case)
            if not _close(a, b, *CASE_TOL):
                bad.append(f"{fig} {case}: main bench {a!r}, second bench {b!r}")
    for case in cases:
        ma = (main.get("mos_case_V") or {}).get(case) or {}
        sa = (second.get("mos_case_V") or {}).get(case) or {}
        if set(ma) != set(sa) or not ma:
            bad.append(f"mos {case}: oxides {sorted(ma)} / {sorted(sa)}")
        for ox in sorted(set(ma) & set(sa)):
            if not _close(ma[ox], sa[ox], *CASE_TOL):
                bad.append(f"mos {case} {ox}: main bench {ma[ox]!r}, second bench {sa[ox]!r}")
    return bad
