"""Independent second measurement of a CML-kind cell's figures (kinds "cml"
and "ecl": cml_buf_x1, ecl_buf_x1).

Written apart from the main bench, with a different method, so that a test
can compare every datasheet figure with this one.

Bench (benches/crosscheck.sp, filled in here): the DUT's outputs drive one
identical stage (the load); a cell of kind "cml" takes the ideal
differential input (high = CML supply, low = supply - cml.swing); a cell of
kind "ecl" is driven by a cml_buf_x1 netlist of the same level (the driver,
DRIVER), which takes the ideal input.  VBN of every stage comes from an
ideal current of cml.tail_current into a diode-connected device of the DUT
tail's model and size (the reference mirror).  VCC = the corner's
cml_supply, VDD = its cmos_supply; every pass-through port other than VDD
(SLEEP) is tied to the stage's VDD node when awake and to the ground net in
the standby run.  The DUT's VCC, VDD and VSS leads run through 0 V sources
(VCCMEAS, VDDMEAS, VMEAS).  Kit corner libraries (cornerMOSlv.lib and
cornerMOShv.lib with the same section, cornerHBT.lib, cornerRES.lib),
`.temp` and supplies from the spec corner; the kit's `.spiceinit` beside
the deck; PDK=ihp-sg13g2; one ngspice thread; batch mode; no time limit.
Device figures cover every stage of the bench (driver, DUT, load), labels
"<stage>.<netlist instance>", as the main bench (nodebridge.bench_cml).

Figures (SI units) and how each is measured here:

* swing_min_V, itail_A, power_W, headroom_V, states: one ngspice `op` per
  held input state (A=1, A=0), not transient plateaus.  swing_min_V = least
  |V(Y)-V(YN)| of the DUT over both states.  itail_A = the DUT tail's
  drain current, the PSP operating-point value `ids` summed over every
  model call of the tail (the MOS gated by the bias pin whose channel ends
  on the pair's emitter net), mean of both states; the DUT's VSS lead must
  carry the sum of the `ids` of all its bias-gated MOS (for an ecl cell the
  tail and both follower sources) within VSS_LEAD_TOL.  power_W = CML
  supply x current of VCCMEAS, mean of both states.  headroom_V = least
  |V(D)-V(S)| (node voltages) - vdss (PSP's drain saturation voltage) over
  every model call of every MOS gated by the bias pin (tails and follower
  sources) of every stage, both states.
* tpd_rise_s, tpd_fall_s, trise_s, tfall_s: a transient with PWL inputs
  (INPUT_EDGE_S linear edges) whose waveforms are written with ngspice
  `wrdata` and measured here with numpy (linear interpolation of threshold
  crossings), not with `.meas`.  Delays are differential, from the DUT's
  input V(A)-V(AN) zero crossing (for an ecl cell the driver's output) to
  its output V(Y)-V(YN) zero crossing; rise and fall times are
  single-ended on V(Y), 20-80 % and 80-20 % between its own settled levels.
  Every edge is named by the output's direction.
* vbc_max_V, vce_max_V, mos_hv_max_V (and mos_lv_max_V when a stage has
  thin-oxide devices): greatest VBC = V(B)-V(C) and VCE = V(C)-V(E) over
  every npn13G2, and greatest |V| between any two terminals (MOS_PAIRS,
  bulk = the net the netlist gives) of every MOS of that oxide, over every
  sample of the whole transient, edges included; the op values of both
  held states must not exceed them.  The load's pair HBTs of an ecl bench
  (input at ECL levels) are left out of vce_max_V and reported apart as
  load_vce_max_V, as in the main bench.
* istandby_vcc_A, istandby_vdd_A, istandby_A: one more `op` with the bias
  off: the reference mirror left out, VBN held on the ground net by a 0 V
  source, SLEEP of every stage at the ground net, both ideal inputs at the
  CML supply (the driving stage asleep; in the ecl bench the driver's own
  tail is off too).  The currents of VCCMEAS and VDDMEAS, positive from the
  supply into the DUT pin (ngspice counts a source's current positive from
  its + node through the source to its - node; both run from the supply to
  the DUT); istandby_A is their sum.  This run alone lowers GMIN to
  STANDBY_GMIN (1e-18 S, default 1e-12 S; see there).  The VCC part must be positive;
  the VDD part must not be negative (a pass-through VDD carries exactly 0 A
  at DC).  mos_standby_V = {oxide: greatest MOS terminal-pair |V| of every
  stage} of the same run.
* max_rate_bps: the ideal input is an alternating pattern 0101... (PULSE
  sources, linear edges of RATE_EDGE of the bit starting at each bit
  boundary, the first bit 0 held from the op) at each bit rate of the fixed
  list RATES_BPS, in RATE_DECKS decks run side by side, consecutive rates
  in each (`alter` between transients): RATE_JUDGED_BITS
  judged bits after RATE_SETTLE_BITS, and at least RATE_SETTLE_S, of
  settling.  As in the main bench the DUT is driven by a stage of the chain
  (a cml DUT by a copy of itself, an ecl DUT by the driver), not by the
  ideal source.  From the wrdata samples of the judged bits, cut into whole
  periods (two bits): the least swing at the load's input is the least over
  those periods of min(max V(Y)-V(YN), -min V(Y)-V(YN)).  The first and the
  second half of those bits must lie on the same side of the limit, and
  for the two rates the interpolation uses agree within RATE_STEADY_TOL of
  the limit (settled).  The limit is ln(99) kT/q at cml.steer_temp
  (nodebridge.spec.steering_limit).  max_rate_bps is the bit rate where the
  least swing meets the limit, interpolated linearly in log(bit rate)
  between the last rate of the list above the limit and the next one; it
  raises when the lowest rate is not above it, the highest rate still is,
  or the swing comes back above the limit at a higher rate.  The main
  bench bisects over the bit rate on
  .meas of its transient swing; this is a grid, wrdata and numpy.

Every failure raises CrosscheckError: a missing tool or file, an ngspice
error or non-zero exit, a missing or empty wrdata file, a waveform without
the expected crossing, a plateau that has not settled, a non-finite value,
a DUT netlist whose devices differ from its cell.toml.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import string
import subprocess
import time
from pathlib import Path

import numpy as np

from . import graph
from .spec import kit_file, load_cell, steering_limit
from .spice import statements

REPO = Path(__file__).resolve().parents[1]
TEMPLATE = REPO / "benches" / "crosscheck.sp"
KIT = "ihp-sg13g2"

# The stage that drives a DUT of each kind (None: the ideal source).
DRIVER = {"cml": None, "ecl": "cml_buf_x1"}

# Transient: the input holds its low state (from the DC solution) until
# EDGE_RISE_S, ramps up in INPUT_EDGE_S (0-100 %, linear), holds until
# EDGE_FALL_S, ramps down, holds until STOP_S.
INPUT_EDGE_S = 10e-12
EDGE_RISE_S = 0.5e-9
EDGE_FALL_S = 1.5e-9
STOP_S = 2.5e-9
TRAN_STEP_S = 0.1e-12
TRAN_MAX_STEP_S = 0.2e-12
# A plateau is the last SETTLE_SPAN_S before an edge (or the stop); it is
# settled when its peak-to-peak is below SETTLE_TOL of the output step.
SETTLE_SPAN_S = 0.1e-9
SETTLE_TOL = 0.002
# Transient plateaus must agree with the DC solution of the same state.
DC_TRAN_TOL = 0.01
# A stress figure (VBC, VCE, MOS terminal pair) of a held op state may exceed
# the transient's maximum by at most this much (numerical difference between
# the op and the transient's settled solution), else the runs disagree.
OP_STRESS_TOL_V = 1e-3
# The DUT's VSS lead against the sum of its bias-gated MOS currents.
VSS_LEAD_TOL = 1e-3

# Maximum rate: bit rates of the alternating pattern, in b/s (fixed list:
# neighbours at most 1.15 apart from 10 to 200 Gb/s, a factor 2 or less
# below).  Input edges (0-100 %, linear) of RATE_EDGE of the bit, as the
# main bench's pattern.
RATES_BPS = tuple(r * 1e9 for r in (1, 2, 4, 7, 10, 11, 12, 13, 14, 16, 18, 20, 22, 25, 28, 32, 36,
                                     40, 45, 50, 56, 63, 71, 80, 90, 100, 112, 125, 140, 160, 180, 200))
RATE_DECKS = 8            # the rates in this many decks, run side by side
RATE_EDGE = 0.2
RATE_SETTLE_BITS = 16     # bits before the judged ones, the first held from the op,
RATE_SETTLE_S = 400e-12   # and at least this long (the swing still creeps after
                          # 16 bits at 100 Gb/s and above: 0.1 mV per period)
RATE_JUDGED_BITS = 16     # the last bits, judged in whole periods
RATE_POINTS_PER_BIT = 100  # transient maximum step = bit / this (against 200:
                          # cml_buf_x1's typical max rate 94.64 / 94.73 Gb/s)
RATE_STEADY_TOL = 0.005   # of the limit: halves of the judged bits must agree

# The standby current is a leakage of 0.2 pA (typical) to 0.4 nA (slow): the
# solver's own junction conductance (GMIN, 1e-12 S by default) is lowered.
# Measured on the schematic netlists at typical: 1e-15 S gave 1.9 % (cml_buf_x1)
# and 2.1 % (ecl_buf_x1) more than 1e-18 S; 1e-18 S and 1e-21 S agree within
# 0.015 %; at slow 1e-15 S and 1e-18 S agree within 0.002 % (cml_buf_x1).
STANDBY_GMIN = 1e-18
# VBN of the standby run must sit on the ground net within this.
STANDBY_VBN_TOL_V = 1e-9
VBE_GUESS = 0.85          # V, starting guesses for .nodeset only
VGS_GUESS = 1.0

HBT = "npn13G2"
MOS_OXIDE = {"sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv", "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv"}
# Terminal pairs of a MOS device whose voltage magnitude counts for mos_*_max_V.
MOS_PAIRS = (("G", "S"), ("G", "D"), ("D", "S"), ("D", "B"), ("G", "B"), ("S", "B"))

BASE = ("swing_min_V", "itail_A", "power_W", "tpd_rise_s", "tpd_fall_s", "trise_s", "tfall_s",
        "vbc_max_V", "vce_max_V", "istandby_A", "istandby_vcc_A", "istandby_vdd_A",
        "max_rate_bps", "headroom_V")
STANDBY = ("istandby_A", "istandby_vcc_A", "istandby_vdd_A")


def mos_key(ox: str) -> str:
    return f"mos_{ox}_max_V"


def figure_keys(oxides) -> tuple[str, ...]:
    """Scalar figures of a cell whose MOS devices have these oxides ("lv", "hv")."""
    return BASE + tuple(mos_key(o) for o in ("lv", "hv") if o in set(oxides))


class CrosscheckError(RuntimeError):
    """The crosscheck could not produce a figure."""


# ---------------------------------------------------------------- spec ----

def corner_conditions(spec: dict, corner: str) -> dict:
    """Bench conditions of one corner from the checked spec (nodebridge.spec.load_spec)."""
    sup = spec["supply"]
    if corner not in sup["corners"]:
        raise CrosscheckError(f"spec has no corner {corner!r}")
    c = sup["corners"][corner]
    return {"mos": c["mos"], "hbt": c["hbt"], "res": c["res"], "temp_c": c["temp"],
            "vcc": c["cml_supply"], "vdd": c["cmos_supply"], "swing": sup["cml"]["swing"],
            "itail": sup["cml"]["tail_current"], "limit": steering_limit(sup["cml"]["steer_temp"])}


# ----------------------------------------------------------- netlists ----

def _logical_lines(text: str) -> list[str]:
    """Statements (nodebridge.spice.statements) without inline ';' and ' $ '
    comments, with spaces around '=' removed."""
    bare = "\n".join(raw.split(";")[0].split(" $ ")[0].rstrip() for raw in text.splitlines())
    try:
        out = [s for _, s in statements(bare, "DUT netlist")]
    except ValueError as e:
        raise CrosscheckError(str(e)) from None
    return [re.sub(r"\s*=\s*", "=", l) for l in out]


def read_subckt(path: Path, cell: str) -> tuple[list[str], list[list[str]]]:
    """Ports and element lines (as token lists) of `.subckt <cell>` in a file."""
    if not Path(path).is_file():
        raise CrosscheckError(f"netlist {path} not found")
    lines = _logical_lines(Path(path).read_text())
    ports: list[str] | None = None
    body: list[list[str]] = []
    for line in lines:
        tok = line.split()
        low = tok[0].lower()
        if ports is None:
            if low == ".subckt" and len(tok) > 1 and tok[1].lower() == cell.lower():
                ports = [t for t in tok[2:] if "=" not in t]
            continue
        if low.startswith(".ends"):
            return ports, body
        if low.startswith(".subckt"):
            raise CrosscheckError(f"nested .subckt inside {cell} in {path}")
        body.append(tok)
    raise CrosscheckError(f"no complete .subckt {cell} in {path}")


def _calls(body: list[list[str]], model: str):
    """(token list, positional names without the model) of every X call of model."""
    for tok in body:
        if not tok[0].lower().startswith("x"):
            continue
        names = [t for t in tok[1:] if "=" not in t]
        if names and names[-1].lower() == model.lower():
            yield tok, names[:-1]


def hbt_terminals(body: list[list[str]]) -> list[tuple[str, str, str, str]]:
    """(instance, C, B, E) nets of every npn13G2 subcircuit call in a body."""
    out = []
    for tok, nets in _calls(body, HBT):
        if len(nets) != 4:
            raise CrosscheckError(f"npn13G2 call {tok[0]} has {len(nets)} nets, expected 4 (c b e bn)")
        out.append((tok[0], nets[0], nets[1], nets[2]))
    return out


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "t": 1e12, "": 1.0}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


def spice_number(text: str) -> float:
    """'2e-06' -> 2e-6, '4u' -> 4e-6, '1meg' -> 1e6; anything else raises."""
    m = _NUMBER.fullmatch(text.strip())
    if not m:
        raise CrosscheckError(f"cannot read {text!r} as a SPICE number")
    return float(m.group(1)) * _SCALE[(m.group(2) or "").lower()]


def mos_terminals(body: list[list[str]]) -> list[dict]:
    """Every MOS subcircuit call of the kit (MOS_OXIDE) in a body:
    {"inst", "model", "D", "G", "S", "B", "w" (x m, total over fingers, m), "l" (m)}."""
    out = []
    for model in MOS_OXIDE:
        for tok, nets in _calls(body, model):
            if len(nets) != 4:
                raise CrosscheckError(f"{model} call {tok[0]} has {len(nets)} nets, expected 4 (d g s b)")
            params = {}
            for t in tok[1:]:
                if "=" in t:
                    k, v = t.split("=", 1)
                    params[k.lower()] = v
            for k in ("w", "l"):
                if k not in params:
                    raise CrosscheckError(f"{model} call {tok[0]} has no {k}=")
            w = spice_number(params["w"]) * spice_number(params.get("m", "1"))
            out.append({"inst": tok[0], "model": model, **dict(zip("DGSB", nets)),
                        "w": w, "l": spice_number(params["l"])})
    return out


def _channel(d: dict) -> frozenset:
    return frozenset((d["D"].upper(), d["S"].upper()))


def cell_structure(desc: dict) -> dict:
    """From a checked cell description (nodebridge.spec.load_cell): the HBT
    count, its MOS devices ({name: {model, D, G, S, w, l, ng}}, sizes in m),
    the tail (the MOS gated by the bias pin whose channel ends on the
    emitter net of the HBTs whose base is an input) and the bias-gated MOS."""
    bias = desc["bias"]
    devs = desc["devices"]
    hbts = {n: d for n, d in devs.items() if d["model"] == HBT}
    moss = {n: {"model": d["model"], **d["nets"], "w": d["w"] * 1e-6, "l": d["l"] * 1e-6,
                "ng": int(d.get("ng", 1))}
            for n, d in devs.items() if d["model"] in MOS_OXIDE}
    emitters = {d["nets"]["E"] for d in hbts.values() if d["nets"]["B"] in desc["inputs"]}
    if len(emitters) != 1:
        raise CrosscheckError(f"{desc['path']}: the input HBTs share no one emitter net ({sorted(emitters)})")
    tail_net = emitters.pop()
    biased = sorted(n for n, d in moss.items() if d["G"] == bias)
    tails = [n for n in biased if tail_net in (moss[n]["D"], moss[n]["S"])]
    if len(tails) != 1:
        raise CrosscheckError(f"{desc['path']}: expected one MOS with G={bias} on {tail_net}, found {tails}")
    return {"n_hbt": len(hbts), "mos": moss, "tail": tails[0], "biased": biased,
            "oxides": sorted({MOS_OXIDE[d["model"]] for d in moss.values()})}


def match_mos(calls: list[dict], struct: dict) -> dict:
    """{description device: [netlist calls]}: every MOS call of the netlist
    belongs to the description's device of the same model, gate and channel
    nets (drain and source either way round, as an extractor writes
    fingers); the calls' widths add up to the device's and each has its l.
    Raises on a call without a device or a device whose calls differ."""
    out = {n: [] for n in struct["mos"]}
    for c in calls:
        hit = [n for n, d in struct["mos"].items()
               if d["model"] == c["model"] and d["G"].upper() == c["G"].upper()
               and _channel(d) == _channel(c)]
        if len(hit) != 1:
            raise CrosscheckError(f"{c['model']} call {c['inst']} ({c['D']} {c['G']} {c['S']}) "
                                  f"matches {len(hit)} devices of the cell description")
        out[hit[0]].append(c)
    for n, d in struct["mos"].items():
        cs = out[n]
        if not cs:
            raise CrosscheckError(f"device {n} ({d['model']}) has no call in the netlist")
        w = sum(c["w"] for c in cs)
        if abs(w - d["w"]) > 1e-6 * d["w"]:
            raise CrosscheckError(f"device {n}: width {w} m over its calls, cell.toml {d['w']} m")
        for c in cs:
            if abs(c["l"] - d["l"]) > 1e-6 * d["l"]:
                raise CrosscheckError(f"device {n}: call {c['inst']} has l={c['l']}, cell.toml {d['l']}")
    return out


def bench_node(net: str, ports: list[str], pins: dict, instance: str) -> str:
    """ngspice node name of a subcircuit net seen from the bench."""
    for p in ports:
        if p.lower() == net.lower():
            return pins[p.upper()]
    return f"{instance}.{net.lower()}"


def stage_pins(desc: dict, spec: dict, nodes: dict, awake: bool) -> dict:
    """{PORT: bench node} of one stage.  nodes gives the bench nodes of the
    stage's inputs "A", "AN", outputs "Y", "YN" and its "VCC", "VSS", "VDD"
    nodes; the bias pin goes to vbn; every other pass-through port (SLEEP)
    to the VDD node when awake, to the ground net asleep."""
    nets = spec["supply"]["nets"]
    (a, an), (y, yn) = desc["inputs"], desc["outputs"]
    role = {a: nodes["A"], an: nodes["AN"], y: nodes["Y"], yn: nodes["YN"], desc["bias"]: "vbn",
            nets["cml"]: nodes["VCC"], nets["ground"]: nodes["VSS"], nets["cmos"]: nodes["VDD"]}
    out = {}
    for p in desc["ports"]:
        if p in role:
            out[p.upper()] = role[p]
        elif p in desc["passthrough"]:
            out[p.upper()] = nodes["VDD"] if awake else "0"
        else:
            raise CrosscheckError(f"{desc['name']}: port {p} has no place in the bench")
    return out


def level_guess(desc: dict, spec: dict, inputs: dict, vcc: float, swing: float) -> dict:
    """Starting guesses of one stage's nets for .nodeset: {net: V} for the
    given input levels, the CML supply on the loads, each emitter one
    VBE_GUESS below its highest base, each input HBT's collector a swing
    below the supply when its base is the higher input, else at it."""
    nets = spec["supply"]["nets"]
    g = {nets["cml"]: vcc, nets["ground"]: 0.0, **inputs}
    hbts = [d["nets"] for d in desc["devices"].values() if d["model"] == HBT]
    for _ in range(len(hbts) + 1):
        for e in {h["E"] for h in hbts} - set(g):
            bases = [h["B"] for h in hbts if h["E"] == e]
            if all(b in g for b in bases):
                g[e] = max(g[b] for b in bases) - VBE_GUESS
        for h in hbts:
            if h["C"] in g or h["B"] not in inputs:
                continue
            peers = [p["B"] for p in hbts if p["E"] == h["E"] and p["B"] in inputs]
            g[h["C"]] = vcc - swing if g[h["B"]] >= max(g[b] for b in peers) else vcc
    return g


# -------------------------------------------------------------- ngspice ----

_BAD = re.compile(r"\berror\b|abort|timestep too small|singular matrix|iteration limit"
                  r"|fatal|could not|can't|cannot|not found|unknown (subckt|model|parameter|device)",
                  re.IGNORECASE)
_TEMP_LINE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


def check_log(text: str, temp_c: float) -> None:
    """Raise on any ngspice error line or a temperature other than asked."""
    bad = [l for l in text.splitlines() if _BAD.search(l)]
    if bad:
        raise CrosscheckError("ngspice reported: " + " | ".join(bad[:5]))
    temps = [float(m) for m in _TEMP_LINE.findall(text)]
    if not temps:
        raise CrosscheckError("ngspice log has no 'Doing analysis at TEMP' line")
    if any(abs(t - temp_c) > 1e-6 for t in temps):
        raise CrosscheckError(f"ngspice ran at TEMP {temps}, asked {temp_c}")


def run_ngspice(deck: Path, temp_c: float) -> None:
    """ngspice -b on the deck in its folder (no time limit); log beside it."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise CrosscheckError("ngspice not found on PATH")
    env = dict(os.environ, PDK=KIT)
    proc = subprocess.run([exe, "-b", deck.name], cwd=deck.parent, env=env,
                          capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    deck.with_suffix(".log").write_text(text)
    if proc.returncode != 0:
        bad = [l.strip() for l in text.splitlines() if _BAD.search(l)]
        raise CrosscheckError(f"ngspice exit {proc.returncode} on {deck}: " + " | ".join(bad[:5]))
    check_log(text, temp_c)


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """Columns of a wrdata file (wr_vecnames, wr_singlescale) by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise CrosscheckError(f"wrdata file {path} missing")
    lines = [l for l in path.read_text().splitlines() if l.strip()]
    if len(lines) < 2:
        raise CrosscheckError(f"wrdata file {path} is empty")
    names = [n.lower() for n in lines[0].split()]
    try:
        rows = [[float(x) for x in l.split()] for l in lines[1:]]
    except ValueError as e:
        raise CrosscheckError(f"wrdata file {path}: unparsed line ({e})") from e
    if any(len(r) != len(names) for r in rows):
        raise CrosscheckError(f"wrdata file {path}: row length differs from header")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise CrosscheckError(f"wrdata file {path} holds a non-finite value")
    return {n: data[:, i] for i, n in enumerate(names)}


# ------------------------------------------------------------- measures ----

def crossing(t: np.ndarray, v: np.ndarray, level: float, direction: str,
             t_from: float, t_to: float) -> float:
    """First time in [t_from, t_to] where v crosses level going up or down,
    by linear interpolation between the two samples either side."""
    t = np.asarray(t, dtype=float)
    d = np.asarray(v, dtype=float) - level
    if direction == "up":
        hit = (d[:-1] < 0) & (d[1:] >= 0)
    elif direction == "down":
        hit = (d[:-1] > 0) & (d[1:] <= 0)
    else:
        raise CrosscheckError(f"direction {direction!r}")
    hit &= (t[1:] >= t_from) & (t[:-1] <= t_to)
    for i in np.flatnonzero(hit):
        tc = t[i] + (t[i + 1] - t[i]) * (-d[i]) / (d[i + 1] - d[i])
        if t_from <= tc <= t_to:
            return float(tc)
    raise CrosscheckError(f"no {direction} crossing of {level:.6g} between {t_from:.6g} and {t_to:.6g} s")


def transition_time(t, v, low: float, high: float, direction: str,
                    t_from: float, t_to: float, lo: float = 0.2, hi: float = 0.8) -> float:
    """20-80 % rise (direction up) or 80-20 % fall (down) time between the
    settled levels low < high."""
    if not high > low:
        raise CrosscheckError(f"levels low={low} high={high}: no step")
    v_lo, v_hi = low + lo * (high - low), low + hi * (high - low)
    first, second = (v_lo, v_hi) if direction == "up" else (v_hi, v_lo)
    ta = crossing(t, v, first, direction, t_from, t_to)
    tb = crossing(t, v, second, direction, ta, t_to)
    if not tb > ta:
        raise CrosscheckError(f"transition time {tb - ta} s is not positive")
    return tb - ta


def plateau(t, v, t_from: float, t_to: float) -> tuple[float, float]:
    """Mean and peak-to-peak of v over [t_from, t_to]."""
    t = np.asarray(t)
    sel = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(sel) < 2:
        raise CrosscheckError(f"fewer than 2 samples between {t_from} and {t_to} s")
    w = np.asarray(v)[sel]
    return float(w.mean()), float(w.max() - w.min())


def edge_levels(t, v, t0: float, t1: float, what: str,
                span: float = SETTLE_SPAN_S, tol: float = SETTLE_TOL) -> tuple[float, float]:
    """Settled levels of v before and after the edge that owns [t0, t1]: the
    plateaus just before t0 and just before t1.  Raises when v does not step
    or a plateau's peak-to-peak exceeds tol of the step."""
    v0, pp0 = plateau(t, v, t0 - span, t0)
    v1, pp1 = plateau(t, v, t1 - span, t1)
    step = abs(v1 - v0)
    if not step > 0:
        raise CrosscheckError(f"{what} does not step over the edge at {t0} s ({v0}, {v1})")
    if max(pp0, pp1) > tol * step:
        raise CrosscheckError(f"{what} not settled around the edge at {t0} s "
                              f"(p-p {max(pp0, pp1)} V, step {step} V)")
    return v0, v1


def timing_figures(t, vin, vout, y, edges: list[float], t_stop: float,
                   span: float = SETTLE_SPAN_S, tol: float = SETTLE_TOL) -> dict:
    """Delays of the differential output vout for the differential input vin,
    and single-ended rise and fall times of the output y, for an input
    switching at the given edge start times.

    Each edge k owns [edges[k], next edge or t_stop]; its settled levels are
    the plateaus just before its start and just before its end.  The output
    direction (not the input's) names the edge rise or fall; y must go the
    same way as vout at every edge.  tpd is vin's zero crossing to vout's;
    trise/tfall are 20-80 %/80-20 % of y between y's own settled levels."""
    bounds = list(edges) + [t_stop]
    out: dict[str, float] = {}
    for k in range(len(edges)):
        t0, t1 = bounds[k], bounds[k + 1]
        in0, _ = plateau(t, vin, t0 - span, t0)
        in1, _ = plateau(t, vin, t1 - span, t1)
        if not in0 * in1 < 0:
            raise CrosscheckError(f"input does not change sign over edge at {t0} s")
        out0, out1 = edge_levels(t, vout, t0, t1, "differential output", span, tol)
        if not out0 * out1 < 0:
            raise CrosscheckError(f"output does not change sign over edge at {t0} s ({out0}, {out1})")
        y0, y1 = edge_levels(t, y, t0, t1, "single-ended output", span, tol)
        in_dir = "up" if in1 > in0 else "down"
        out_dir = "up" if out1 > out0 else "down"
        y_dir = "up" if y1 > y0 else "down"
        if y_dir != out_dir:
            raise CrosscheckError(f"at the edge at {t0} s Y goes {y_dir} but Y-YN goes {out_dir}")
        name = "rise" if out_dir == "up" else "fall"
        if f"tpd_{name}_s" in out:
            raise CrosscheckError(f"two output edges going {out_dir}")
        t_in = crossing(t, vin, 0.0, in_dir, t0, t1)
        t_out = crossing(t, vout, 0.0, out_dir, t_in, t1)
        out[f"tpd_{name}_s"] = t_out - t_in
        out[f"t{name}_s"] = transition_time(t, y, min(y0, y1), max(y0, y1), y_dir, t0, t1)
    missing = {"tpd_rise_s", "tpd_fall_s", "trise_s", "tfall_s"} - set(out)
    if missing:
        raise CrosscheckError(f"no edge for {sorted(missing)}")
    return out


def _vector(values: dict, node: str) -> np.ndarray:
    key = f"v({node})"
    if key not in values:
        raise CrosscheckError(f"no vector {key}")
    a = np.atleast_1d(np.asarray(values[key], dtype=float))
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise CrosscheckError(f"vector {key} is empty or not finite")
    return a


def mos_stress(values: dict, moss: list[tuple]) -> dict:
    """{oxide: greatest |V| between any two terminals (MOS_PAIRS)} over every
    MOS (name, D, G, S, B, oxide) and every sample."""
    out: dict[str, float] = {}
    for m in moss:
        node = dict(zip("DGSB", m[1:5]))
        for x, z in MOS_PAIRS:
            v = float(np.max(np.abs(_vector(values, node[x]) - _vector(values, node[z]))))
            out[m[5]] = max(out.get(m[5], -math.inf), v)
    return out


def stress_figures(values: dict, hbts: list[tuple[str, str, str, str]], moss: list[tuple],
                   vce_hbts: list[tuple[str, str, str, str]] | None = None) -> dict:
    """Greatest device stress over every device and every sample.

    values maps 'v(node)' to a float (an op state) or to an array (a
    waveform, all of one length); hbts lists (name, C, B, E) nodes of every
    npn13G2, moss (name, D, G, S, B, oxide) of every MOS; vce_hbts the HBTs
    whose VCE counts (default: hbts).  Returns the greatest VBC =
    V(B)-V(C), the greatest VCE = V(C)-V(E) and, per oxide present, the
    greatest |V| between any two MOS terminals (mos_<ox>_max_V)."""
    vce_hbts = hbts if vce_hbts is None else vce_hbts
    if not hbts or not vce_hbts or not moss:
        raise CrosscheckError("need at least one HBT and one MOS device")
    vbc = max(float(np.max(_vector(values, b) - _vector(values, c))) for _, c, b, _e in hbts)
    vce = max(float(np.max(_vector(values, c) - _vector(values, e))) for _, c, _b, e in vce_hbts)
    out = {"vbc_max_V": vbc, "vce_max_V": vce}
    out.update({mos_key(ox): v for ox, v in mos_stress(values, moss).items()})
    return out


def check_op_within(op: dict, tran: dict, tol: float = OP_STRESS_TOL_V) -> None:
    """Raise if a stress figure of a held op state exceeds the transient's."""
    for k, v in op.items():
        if k not in tran:
            raise CrosscheckError(f"op stress {k} has no transient counterpart")
        if not v <= tran[k] + tol:
            raise CrosscheckError(f"op {k} {v} V exceeds the transient's maximum {tran[k]} V")


def dc_figures(states: list[dict], vcc: float) -> dict:
    """Swing, tail current and power from op results, one dict per input state.

    states[i] maps 'v(y)', 'v(yn)', 'itail' (DUT tail current) and
    'i(vccmeas)' (DUT VCC lead) to floats; vcc is the CML supply voltage."""
    if len(states) < 2:
        raise CrosscheckError("need two input states")
    for s in states:
        for k in ("v(y)", "v(yn)", "itail", "i(vccmeas)"):
            if k not in s or not math.isfinite(s[k]):
                raise CrosscheckError(f"op state lacks {k} or it is not finite")
    swing = min(abs(s["v(y)"] - s["v(yn)"]) for s in states)
    itail = sum(s["itail"] for s in states) / len(states)
    isupply = sum(s["i(vccmeas)"] for s in states) / len(states)
    return {"swing_min_V": swing, "itail_A": itail, "power_W": vcc * isupply}


def headroom(per_call: dict) -> float:
    """Least VDS - VDSAT of {label: (vds, vdsat)}; raises on none or a non-finite one."""
    if not per_call:
        raise CrosscheckError("no bias-gated MOS for the headroom")
    vals = []
    for k, (vds, vdsat) in per_call.items():
        if not (math.isfinite(vds) and math.isfinite(vdsat)):
            raise CrosscheckError(f"headroom of {k}: vds {vds}, vdsat {vdsat}")
        vals.append(vds - vdsat)
    return min(vals)


def standby_currents(state: dict) -> dict:
    """istandby_vcc_A, istandby_vdd_A and their sum istandby_A from the
    standby op state ('v(vbn)', 'i(vccmeas)', 'i(vddmeas)').  Raises unless
    VBN sits on the ground net, the VCC current is positive and the VDD
    current is not negative."""
    for k in ("v(vbn)", "i(vccmeas)", "i(vddmeas)"):
        if k not in state or not math.isfinite(state[k]):
            raise CrosscheckError(f"standby op state lacks {k} or it is not finite")
    if abs(state["v(vbn)"]) > STANDBY_VBN_TOL_V:
        raise CrosscheckError(f"standby VBN is {state['v(vbn)']} V, not on the ground net: bias not off")
    icc, idd = float(state["i(vccmeas)"]), float(state["i(vddmeas)"])
    if not icc > 0:
        raise CrosscheckError(f"standby VCC current {icc} A is not positive")
    if not idd >= 0:
        raise CrosscheckError(f"standby VDD current {idd} A is negative")
    return {"istandby_vcc_A": icc, "istandby_vdd_A": idd, "istandby_A": icc + idd}


def op_state(cols: dict, keys: list[str]) -> dict:
    """Scalars of a one-row op wrdata file; raises on more rows or a missing key."""
    state = {k: float(c[0]) for k, c in cols.items() if len(c) == 1}
    if len(state) != len(cols):
        raise CrosscheckError("op wrdata has more than one row")
    for k in keys:
        if k not in state:
            raise CrosscheckError(f"op wrdata lacks {k}")
    return state


def least_swing(t, vout, t_from: float, period: float, n: int) -> float:
    """Least swing of a periodic differential waveform: vout over n whole
    periods from t_from; per period min(max vout, -min vout); the least over
    the periods.  Raises when the samples do not reach the last period's end
    or a period holds fewer than 20 samples."""
    t, vout = np.asarray(t, dtype=float), np.asarray(vout, dtype=float)
    if n < 1 or t[-1] < (t_from + n * period) * (1 - 1e-9):
        raise CrosscheckError(f"samples end at {t[-1]} s, before {n} periods of {period} s from {t_from} s")
    out = math.inf
    for k in range(n):
        a, b = t_from + k * period, t_from + (k + 1) * period
        sel = (t >= a) & (t <= b)
        if np.count_nonzero(sel) < 20:
            raise CrosscheckError(f"fewer than 20 samples in the period from {a} s")
        w = vout[sel]
        out = min(out, float(w.max()), float(-w.min()))
    return out


def max_rate(rates, swings, limit: float) -> float:
    """Bit rate where the least swing meets the limit: linear interpolation
    in log(rate) between the last rate above the limit and the next one.
    Rates in any order (sorted here, each once).  Raises when the lowest rate
    is not above the limit, the highest still is, or the swing comes back
    above it at a higher rate."""
    pts = sorted(zip((float(r) for r in rates), (float(s) for s in swings)))
    if len(pts) < 2 or len({r for r, _ in pts}) != len(pts):
        raise CrosscheckError(f"need distinct rates, got {[r for r, _ in pts]}")
    if not all(math.isfinite(s) and r > 0 for r, s in pts):
        raise CrosscheckError(f"non-finite swing or rate in {pts}")
    above = [s > limit for _, s in pts]
    if not above[0]:
        raise CrosscheckError(f"least swing {pts[0][1]} V at the lowest rate {pts[0][0]:g} b/s "
                              f"is not above the limit {limit} V")
    if above[-1]:
        raise CrosscheckError(f"least swing {pts[-1][1]} V at the highest rate {pts[-1][0]:g} b/s "
                              f"is still above the limit {limit} V")
    k = above.index(False)
    if any(above[k:]):
        raise CrosscheckError(f"least swing comes back above the limit above {pts[k][0]:g} b/s: {pts}")
    (r0, s0), (r1, s1) = pts[k - 1], pts[k]
    x = math.log(r0) + (s0 - limit) / (s0 - s1) * (math.log(r1) - math.log(r0))
    return math.exp(x)


def rate_bits(rate: float) -> int:
    """Bits of the rate run: RATE_JUDGED_BITS after at least
    RATE_SETTLE_BITS and RATE_SETTLE_S of settling (an even count)."""
    settle = max(RATE_SETTLE_BITS, math.ceil(RATE_SETTLE_S * rate * (1 - 1e-9)))
    return settle + settle % 2 + RATE_JUDGED_BITS


def rate_halves(cols: dict, rate: float, bits: int, judged: int = RATE_JUDGED_BITS) -> tuple[float, float]:
    """Least swings (least_swing) of the first and of the second half of the
    last `judged` bits of one rate run (wrdata columns time, v(y), v(yn))."""
    for k in ("time", "v(y)", "v(yn)"):
        if k not in cols:
            raise CrosscheckError(f"rate wrdata lacks {k}")
    t, v = cols["time"], cols["v(y)"] - cols["v(yn)"]
    tb = 1.0 / rate
    stop = bits * tb
    if not (t[0] == 0 and t[-1] >= stop * (1 - 1e-9) and np.all(np.diff(t) > 0)):
        raise CrosscheckError(f"rate {rate:g} b/s: time axis incomplete or not increasing")
    if judged % 4 or judged > bits - 4:
        raise CrosscheckError(f"judged bits {judged} must be a multiple of 4 and leave 4 bits to settle")
    t0 = stop - judged * tb
    half = judged // 4                      # periods of two bits in each half
    return (least_swing(t, v, t0, 2 * tb, half), least_swing(t, v, t0 + 2 * half * tb, 2 * tb, half))


def rate_figure(rates, halves, limit: float, steady_tol: float = RATE_STEADY_TOL) -> tuple[float, list]:
    """max_rate_bps and the least swing per rate from the two halves of each
    rate's judged bits.  Both halves of a rate must lie on the same side of
    the limit, and those of the two rates the interpolation uses must agree
    within steady_tol x limit (settled); else raises."""
    if len(rates) != len(halves):
        raise CrosscheckError("one pair of halves per rate")
    for r, (a, b) in zip(rates, halves):
        if (a > limit) != (b > limit):
            raise CrosscheckError(f"rate {r:g} b/s: least swing {a} V then {b} V across the limit: not settled")
    swings = [min(a, b) for a, b in halves]
    rate = max_rate(rates, swings, limit)
    pts = sorted(zip(rates, halves))
    lo = max(i for i, (r, _) in enumerate(pts) if r < rate)
    for r, (a, b) in pts[lo:lo + 2]:
        if abs(a - b) > steady_tol * limit:
            raise CrosscheckError(f"rate {r:g} b/s: least swing {a} V then {b} V: not steady")
    return rate, swings


# ---------------------------------------------------------------- bench ----

def _render(template: str, **fields) -> str:
    return string.Template(template).substitute(fields)


def _check_ports(ports: list[str], desc: dict, what: str) -> None:
    if [p.upper() for p in ports] != [p.upper() for p in desc["ports"]]:
        raise CrosscheckError(f"{what} ports {ports} differ from cell.toml {desc['ports']}")


# Bench nodes of each stage's inputs, outputs and supply pins.
STAGE_NODES = {
    "drv": {"A": "ia", "AN": "ian", "Y": "a", "YN": "an", "VCC": "vcc", "VSS": "0", "VDD": "vdd"},
    "dut": {"A": "a", "AN": "an", "Y": "y", "YN": "yn", "VCC": "vcc_dut", "VSS": "vss_dut", "VDD": "vdd_dut"},
    "load": {"A": "y", "AN": "yn", "Y": "ly", "YN": "lyn", "VCC": "vcc", "VSS": "vss_load", "VDD": "vdd"},
}


def read_stage(name: str, desc: dict, netlist: Path, spec: dict) -> dict:
    """One stage of the bench: its cell description, netlist ports and
    devices checked against cell.toml, and the bench nodes of its devices
    (awake): hbts [(label, C, B, E)], pair [labels of the HBTs whose base is
    an input], moss [(label, D, G, S, B, oxide)], biased [{label, dev, D, S,
    opvar}] for every MOS call gated by the bias pin.  Labels are
    "<stage>.<netlist instance>"."""
    struct = cell_structure(desc)
    ports, body = read_subckt(Path(netlist), desc["name"])
    _check_ports(ports, desc, f"{name} netlist {netlist}")
    calls = hbt_terminals(body)
    if len(calls) != struct["n_hbt"]:
        raise CrosscheckError(f"{netlist}: {len(calls)} npn13G2 calls, cell.toml {struct['n_hbt']}")
    by_dev = match_mos(mos_terminals(body), struct)
    inst = f"x{name}"
    pins = stage_pins(desc, spec, STAGE_NODES[name], True)
    node = lambda net: bench_node(net, ports, pins, inst)
    inputs = {i.upper() for i in desc["inputs"]}
    st = {"name": name, "desc": desc, "struct": struct, "ports": ports, "netlist": Path(netlist),
          "hbts": [], "pair": [], "moss": [], "biased": []}
    for q, c, b, e in calls:
        st["hbts"].append((f"{name}.{q}", node(c), node(b), node(e)))
        if b.upper() in inputs:
            st["pair"].append(f"{name}.{q}")
    for dev, cs in by_dev.items():
        for c in cs:
            d, g, s, bulk = (node(c[t]) for t in "DGSB")
            label = f"{name}.{c['inst']}"
            st["moss"].append((label, d, g, s, bulk, MOS_OXIDE[c["model"]]))
            if dev in struct["biased"]:
                st["biased"].append({"label": label, "dev": dev, "D": d, "S": s,
                                     "opvar": f"@n.{inst}.{c['inst'].lower()}.n{c['model']}"})
    return st


def instance_lines(stages: list[dict], spec: dict, awake: bool) -> str:
    """X lines of the stages; SLEEP on the stage's VDD node awake, at the ground net asleep."""
    lines = []
    for st in stages:
        p = stage_pins(st["desc"], spec, STAGE_NODES[st["name"]], awake)
        lines.append(f"X{st['name'].upper()} " + " ".join(p[q.upper()] for q in st["ports"]) +
                     f" {st['desc']['name']}")
    return "\n".join(lines)


def chain_nodeset(stages: list[dict], spec: dict, vhi: float, swing: float, a_high: bool,
                  awake: bool = True) -> str:
    """.nodeset of the stages' output and inner nets for the first stage's
    input state A=a_high (awake), or for the whole chain off (no tail
    current: every collector at the supply, both inputs at it)."""
    guess: dict[str, float] = {}
    vin = (vhi, vhi) if not awake else ((vhi, vhi - swing) if a_high else (vhi - swing, vhi))
    for st in stages:
        d = st["desc"]
        (a, an), (y, yn) = d["inputs"], d["outputs"]
        g = level_guess(d, spec, {a: vin[0], an: vin[1]}, vhi, swing if awake else 0.0)
        p = stage_pins(d, spec, STAGE_NODES[st["name"]], awake)
        for net in [y, yn] + list(d["internal"]):
            if net in g:
                guess[bench_node(net, st["ports"], p, f"x{st['name']}")] = g[net]
        vin = (g[y], g[yn])
    if awake:
        guess["vbn"] = VGS_GUESS
    return " ".join(f"v({n})={v:.6g}" for n, v in sorted(guess.items()))


def measure(dut: Path, cell: str, corner: str, spec: dict, run_dir: Path,
            *, driver: Path | None = None, input_edge_s: float = INPUT_EDGE_S,
            rates=RATES_BPS) -> dict:
    """Measure the figures of `cell` (netlist file `dut`) at a spec corner.

    driver: the netlist of the stage DRIVER[kind] of the same level (kind
    "ecl"), None for kind "cml".  Runs in run_dir: op with A low, op with A
    high, op in standby, the PWL transient and the rate deck.  Returns the
    scalar figures of figure_keys (SI units) and beside them "states",
    "mos_standby_V" ({oxide: V}), "headroom_per_V" ({stage.call@state: V}),
    "load_vce_max_V" (ecl: the load pair's greatest VCE, left out of
    vce_max_V) and "rate_swing" ([[bit rate, least swing], ...])."""
    cond = corner_conditions(spec, corner)
    desc = load_cell(cell, spec)
    kind = desc["kind"]
    if kind not in DRIVER:
        raise CrosscheckError(f"{cell}: kind {kind!r} is not a CML-kind cell")
    drv_cell = DRIVER[kind]
    if (drv_cell is None) != (driver is None):
        raise CrosscheckError(f"{cell} (kind {kind}) takes driver {drv_cell}, given {driver}")
    dut_st = read_stage("dut", desc, dut, spec)
    load_st = read_stage("load", desc, dut, spec)
    stages = ([read_stage("drv", load_cell(drv_cell, spec), driver, spec)] if drv_cell else []) + [dut_st, load_st]
    # the rate deck of a cml cell: a copy of the DUT drives it (no ideal input at its pins)
    rate_stages = stages if drv_cell else [read_stage("drv", desc, dut, spec)] + stages
    struct = dut_st["struct"]

    hbts = [h for st in stages for h in st["hbts"]]
    # An ecl load's pair takes its input at ECL levels: its VCE is kept apart (load_vce_max_V).
    load_pair = set(load_st["pair"]) if kind == "ecl" else set()
    vce_hbts = [h for h in hbts if h[0] not in load_pair]
    moss = [m for st in stages for m in st["moss"]]
    biased = [b for st in stages for b in st["biased"]]

    spiceinit = kit_file("libs.tech", "ngspice", ".spiceinit")
    if not TEMPLATE.is_file():
        raise CrosscheckError(f"bench template {TEMPLATE} not found")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit, run_dir / ".spiceinit")
    shutil.copyfile(dut, run_dir / "dut.sp")
    if drv_cell:
        shutil.copyfile(driver, run_dir / "driver.sp")
    template = TEMPLATE.read_text()

    vhi, vlo, swing = cond["vcc"], cond["vcc"] - cond["swing"], cond["swing"]
    src = lambda sts: ("ia", "ian") if sts[0]["name"] == "drv" else ("a", "an")
    src_p, src_n = src(stages)
    tail = struct["mos"][struct["tail"]]
    common = dict(cell=cell, corner=corner, mos=cond["mos"], hbt=cond["hbt"], res=cond["res"],
                  temp=f"{cond['temp_c']:g}", vcc=f"{vhi:.9g}", vdd=f"{cond['vdd']:.9g}",
                  itail=f"{cond['itail']:.9g}", tail_model=tail["model"],
                  mos_w=f"{tail['w']:.9g}", mos_l=f"{tail['l']:.9g}", mos_ng=tail["ng"],
                  driver_include=".include driver.sp" if drv_cell else "* no driver stage",
                  src_p=src_p, src_n=src_n, mirror="", sleep="* ", stages=instance_lines(stages, spec, True))

    def run(name: str, out: str, **fields) -> dict[str, np.ndarray]:
        deck = run_dir / f"{name}.sp"
        outfile = run_dir / out
        outfile.unlink(missing_ok=True)
        deck.write_text(_render(template, analysis=name, **{**common, **fields}))
        run_ngspice(deck, cond["temp_c"])
        return read_wrdata(outfile)

    def control(analysis: str, outfile: str, vectors: list[str], lets: list[str] = ()) -> str:
        return "\n".join([analysis, *lets, f"wrdata {outfile} {' '.join(vectors)}"])

    start = time.monotonic()
    stress_nodes = {n for h in hbts for n in h[1:]} | {n for m in moss for n in m[1:5]}
    if "0" in stress_nodes:
        stress_nodes.discard("0")
    nodes = sorted({src_p, src_n, "a", "an", "y", "yn", "vbn", "vcc_dut", "vdd_dut"} | stress_nodes)
    currents = ["i(vmeas)", "i(vccmeas)", "i(vddmeas)"]
    lets, mos_vecs = [], []
    for k, b in enumerate(biased):
        lets += [f"let mb{k}_ids = {b['opvar']}[ids]", f"let mb{k}_vdss = {b['opvar']}[vdss]"]
        mos_vecs += [f"mb{k}_ids", f"mb{k}_vdss"]
    op_vectors = [f"v({n})" for n in nodes] + currents + mos_vecs

    def with_ground(values: dict) -> dict:
        """values with v(0) (the driver's VSS pin) added: 0 V, the shape of v(a)."""
        return {**values, "v(0)": np.zeros_like(np.asarray(values["v(a)"], dtype=float))}

    states, op_stress, head = [], [], {}
    for a_high in (False, True):
        va, van = (vhi, vlo) if a_high else (vlo, vhi)
        tag = "high" if a_high else "low"
        cols = run(f"op_a_{tag}", f"op_a_{tag}.txt", va=f"DC {va:.9g}", van=f"DC {van:.9g}",
                   nodeset=chain_nodeset(stages, spec, vhi, swing, a_high),
                   command=control("op", f"op_a_{tag}.txt", op_vectors, lets))
        state = with_ground(op_state(cols, op_vectors))
        if abs(state[f"v({src_p})"] - va) > 1e-9 or abs(state[f"v({src_n})"] - van) > 1e-9:
            raise CrosscheckError("op input levels differ from the held state")
        if abs(state["v(vcc_dut)"] - vhi) > 1e-9 or abs(state["v(vdd_dut)"] - cond["vdd"]) > 1e-9:
            raise CrosscheckError("DUT supply pins differ from the supplies in op")
        ids = {b["label"]: abs(state[f"mb{k}_ids"]) for k, b in enumerate(biased)}
        state["itail"] = sum(ids[b["label"]] for b in dut_st["biased"] if b["dev"] == struct["tail"])
        dut_biased = sum(ids[b["label"]] for b in dut_st["biased"])
        if abs(state["i(vmeas)"] - dut_biased) > VSS_LEAD_TOL * dut_biased:
            raise CrosscheckError(f"DUT VSS lead {state['i(vmeas)']} A differs from its bias-gated "
                                  f"MOS currents {dut_biased} A")
        for k, b in enumerate(biased):
            vds = abs(state[f"v({b['D']})"] - state[f"v({b['S']})"])
            head[f"{b['label']}@A={int(a_high)}"] = (vds, state[f"mb{k}_vdss"])
        states.append(state)
        op_stress.append(stress_figures(state, hbts, moss, vce_hbts))
    figures = dc_figures(states, vhi)
    figures["headroom_V"] = headroom(head)
    y, yn = desc["outputs"]
    dut_pins = stage_pins(desc, spec, STAGE_NODES["dut"], True)
    figures["states"] = {
        f"{desc['inputs'][0]}={int(h)}": {
            **{net: s[f"v({bench_node(net, dut_st['ports'], dut_pins, 'xdut')})"] for net in [y, yn] + desc["internal"]},
            "itail": s["itail"]}
        for h, s in zip((False, True), states)}

    # Standby: mirror left out, VBN held on the ground net, SLEEP at the
    # ground net, both inputs at the CML supply.
    sb_vectors = [f"v({n})" for n in nodes] + currents
    cols = run("op_standby", "op_standby.txt", va=f"DC {vhi:.9g}", van=f"DC {vhi:.9g}",
               mirror="* ", sleep="", stages=instance_lines(stages, spec, False),
               nodeset=chain_nodeset(stages, spec, vhi, swing, True, awake=False),
               command=control(f"option gmin={STANDBY_GMIN:g}\nop", "op_standby.txt", sb_vectors))
    sb = with_ground(op_state(cols, sb_vectors))
    if abs(sb[f"v({src_p})"] - vhi) > 1e-9 or abs(sb[f"v({src_n})"] - vhi) > 1e-9:
        raise CrosscheckError("standby op input levels differ from the CML supply")
    if abs(sb["v(vcc_dut)"] - vhi) > 1e-9:
        raise CrosscheckError("DUT VCC pin differs from the CML supply in the standby op")
    figures.update(standby_currents(sb))
    figures["mos_standby_V"] = mos_stress(sb, moss)

    # Transient for timing and stress.
    e = input_edge_s
    ta, tb = EDGE_RISE_S, EDGE_FALL_S

    def pwl(v0: float, v1: float) -> str:
        pts = [(0, v0), (ta, v0), (ta + e, v1), (tb, v1), (tb + e, v0), (STOP_S, v0)]
        return "PWL(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in pts) + ")"

    tran_nodes = sorted({"a", "an", "y", "yn"} | stress_nodes)
    cols = run("tran", "tran.txt", va=pwl(vlo, vhi), van=pwl(vhi, vlo),
               nodeset=chain_nodeset(stages, spec, vhi, swing, False),
               command=control(f"tran {TRAN_STEP_S:.6g} {STOP_S:.6g} 0 {TRAN_MAX_STEP_S:.6g}", "tran.txt",
                               [f"v({n})" for n in tran_nodes]))
    for k in ["time"] + [f"v({n})" for n in tran_nodes]:
        if k not in cols:
            raise CrosscheckError(f"tran wrdata lacks {k}")
    cols = with_ground(cols)
    t = cols["time"]
    yv = cols["v(y)"]
    vin, vout = cols["v(a)"] - cols["v(an)"], yv - cols["v(yn)"]
    if not (t[0] == 0 and t[-1] >= STOP_S * (1 - 1e-9) and np.all(np.diff(t) > 0)):
        raise CrosscheckError("tran time axis incomplete or not increasing")
    for t_end, state in ((ta, states[0]), (tb, states[1]), (STOP_S, states[0])):
        dc = state["v(y)"] - state["v(yn)"]
        lvl, _ = plateau(t, vout, t_end - SETTLE_SPAN_S, t_end)
        if abs(lvl - dc) > DC_TRAN_TOL * abs(dc):
            raise CrosscheckError(f"tran plateau {lvl} V before {t_end} s differs from op {dc} V")
        lvl_y, _ = plateau(t, yv, t_end - SETTLE_SPAN_S, t_end)
        if abs(lvl_y - state["v(y)"]) > DC_TRAN_TOL * abs(dc):
            raise CrosscheckError(f"tran V(Y) {lvl_y} V before {t_end} s differs from op {state['v(y)']} V")
    figures.update(timing_figures(t, vin, vout, yv, [ta, tb], STOP_S))
    stress = stress_figures(cols, hbts, moss, vce_hbts)
    for op in op_stress:
        check_op_within(op, stress)
    figures.update(stress)
    if load_pair:
        figures["load_vce_max_V"] = stress_figures(cols, [h for h in hbts if h[0] in load_pair], moss)["vce_max_V"]

    # Maximum rate: the rates of the list in RATE_DECKS decks run side by
    # side (nodebridge.graph.points), consecutive rates in each (`alter`
    # between transients), input edges RATE_EDGE of the bit, the DUT driven
    # by a stage of its own kind.
    rates = sorted(rates)
    rsrc_p, rsrc_n = src(rate_stages)
    for k in range(len(rates)):
        (run_dir / f"rate_{k:02d}.txt").unlink(missing_ok=True)

    def rate_deck(ks):
        cmds = ["save v(y) v(yn)"]
        for k in ks:
            tbit = 1.0 / rates[k]
            re_ = RATE_EDGE * tbit
            for name, (v0, v1) in (("va", (vlo, vhi)), ("van", (vhi, vlo))):
                cmds.append(f"alter @{name}[pulse] = [ {v0:.15g} {v1:.15g} {tbit:.15g} {re_:.15g} "
                            f"{re_:.15g} {tbit - re_:.15g} {2 * tbit:.15g} ]")
            cmds += [f"tran {tbit / (2 * RATE_POINTS_PER_BIT):.15g} {rate_bits(rates[k]) * tbit:.15g} 0 "
                     f"{tbit / RATE_POINTS_PER_BIT:.15g}",
                     f"wrdata rate_{k:02d}.txt v(y) v(yn)", "destroy all"]
        first, fe = 1.0 / rates[ks[0]], RATE_EDGE / rates[ks[0]]
        pulse = lambda v0, v1: (f"PULSE({v0:.15g} {v1:.15g} {first:.15g} {fe:.15g} {fe:.15g} "
                                f"{first - fe:.15g} {2 * first:.15g})")
        deck = run_dir / f"rate_deck{ks[0]:02d}.sp"
        deck.write_text(_render(template, analysis="rate", **{
            **common, "src_p": rsrc_p, "src_n": rsrc_n, "stages": instance_lines(rate_stages, spec, True),
            "driver_include": common["driver_include"], "va": pulse(vlo, vhi), "van": pulse(vhi, vlo),
            "nodeset": chain_nodeset(rate_stages, spec, vhi, swing, False), "command": "\n".join(cmds)}))
        run_ngspice(deck, cond["temp_c"])

    n = len(rates)
    graph.points(rate_deck, [list(range(n))[i * n // RATE_DECKS:(i + 1) * n // RATE_DECKS]
                             for i in range(RATE_DECKS) if (i + 1) * n // RATE_DECKS > i * n // RATE_DECKS])
    halves = [rate_halves(read_wrdata(run_dir / f"rate_{k:02d}.txt"), r, rate_bits(r))
              for k, r in enumerate(rates)]
    figures["max_rate_bps"], swings = rate_figure(rates, halves, cond["limit"])
    figures["rate_swing"] = [[r, s] for r, s in zip(rates, swings)]
    figures["headroom_per_V"] = {k: v[0] - v[1] for k, v in head.items()}

    keys = figure_keys(sorted({m[5] for m in moss}))
    for k in keys:
        if k not in figures or not math.isfinite(figures[k]):
            raise CrosscheckError(f"figure {k} missing or not finite: {figures.get(k)}")
    for k in ("itail_A", "swing_min_V", "power_W", "max_rate_bps") + tuple(k for k in keys if k.startswith("mos_")):
        if not figures[k] > 0:
            raise CrosscheckError(f"implausible sign: {k} = {figures[k]}")
    (run_dir / "wall_time_s.txt").write_text(f"{time.monotonic() - start:.3f}\n")
    extra = ("states", "mos_standby_V", "headroom_per_V", "rate_swing") + (("load_vce_max_V",) if load_pair else ())
    return {**{k: float(figures[k]) for k in keys}, **{k: figures[k] for k in extra}}
