"""Independent second measurement of a CML buffer cell's figures.

Written apart from the main simulation bench, with a different method, so
that a test can compare every datasheet figure with this one:

* Swing, tail current and power come from one ngspice `op` run per held
  input state, not from transient plateaus.  Power is the CML supply voltage
  times the current of a 0 V source in the DUT's VCC lead, mean of the two
  states.
* Timing comes from a transient with PWL inputs whose waveforms are written
  with ngspice `wrdata` and measured here with numpy (linear interpolation of
  threshold crossings), not with `.meas`.  Delays are differential
  (V(A)-V(AN) zero crossing to V(Y)-V(YN) zero crossing); rise and fall
  times are single-ended on V(Y) (20-80 % and 80-20 % between its own settled
  levels).  Every edge is named by the output's direction.
* Device stress (greatest VBC and VCE of the four npn13G2, greatest
  terminal-pair magnitude of the tail sg13_lv_nmos of DUT and load) is the
  maximum over every sample of the whole transient, edges included; the op
  values of both held states must not exceed it.
* Standby current (istandby_A, returned beside the keys of FIGURES) is the
  current of the same 0 V source in the DUT's VCC lead from one more `op`
  run with the bias off: the reference mirror left out, VBN of DUT and load
  held on the ground net by a 0 V source (the sleep switch), input held at
  A=1.  Sign: positive when current flows from the supply into the DUT's VCC
  pin (ngspice counts a voltage source's current positive from its + node
  through the source to its - node; VCCMEAS runs from the supply to the DUT
  pin), the same sign as the current behind power_W.  It is leakage (pA to
  nA); a negative, zero or non-finite value raises.  This run alone lowers
  ngspice's GMIN to STANDBY_GMIN (1e-15 S, default 1e-12 S), so that the
  solver's own conductances add under 0.01 % to the leakage.

Bench conditions (benches/crosscheck.sp): ideal differential input, high =
CML supply, low = supply - swing; the DUT outputs drive one identical stage;
VBN from a diode-connected sg13_lv_nmos of the tail device's size fed by an
ideal current of the spec's tail current; kit corner libraries, `.temp` and
supply from the spec corner; the kit's `.spiceinit` beside the deck;
PDK=ihp-sg13g2; one ngspice thread; batch mode.

Every failure raises CrosscheckError: a missing tool or file, an ngspice
error or non-zero exit, a missing or empty wrdata file, a waveform without
the expected crossing, a plateau that has not settled, a non-finite value.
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

from .spec import kit_file, load_cell
from .spice import statements

REPO = Path(__file__).resolve().parents[1]
TEMPLATE = REPO / "benches" / "crosscheck.sp"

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
NGSPICE_TIMEOUT_S = 900
KIT = "ihp-sg13g2"

FIGURES = ("swing_min_V", "itail_A", "power_W", "vbc_max_V", "vce_max_V", "mos_max_V",
           "tpd_rise_s", "tpd_fall_s", "trise_s", "tfall_s")
# Returned by measure() beside FIGURES: DUT supply current with the bias off.
STANDBY = "istandby_A"
# The standby current is a leakage of pA to nA: the solver's own conductance
# to ground (GMIN, 1e-12 S by default) is lowered so that it adds under 0.01 %.
STANDBY_GMIN = 1e-15
# VBN of the standby run must sit on the ground net within this.
STANDBY_VBN_TOL_V = 1e-9
STRESS = ("vbc_max_V", "vce_max_V", "mos_max_V")
# Terminal pairs of a MOS device whose voltage magnitude counts for mos_max_V.
MOS_PAIRS = (("G", "S"), ("G", "D"), ("D", "S"), ("D", "B"), ("G", "B"), ("S", "B"))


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
            "vcc": c["cml_supply"], "swing": sup["cml"]["swing"], "itail": sup["cml"]["tail_current"]}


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
        raise CrosscheckError(f"DUT netlist {path} not found")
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


def hbt_terminals(body: list[list[str]]) -> list[tuple[str, str, str, str]]:
    """(instance, C, B, E) nets of every npn13G2 subcircuit call in a body."""
    out = []
    for tok in body:
        if not tok[0].lower().startswith("x"):
            continue
        names = [t for t in tok[1:] if "=" not in t]
        if names and names[-1].lower() == "npn13g2":
            nets = names[:-1]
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


def mos_terminals(body: list[list[str]]) -> list[tuple[str, str, str, str, str, float, float]]:
    """(instance, D, G, S, B, w x m, l) of every sg13_lv_nmos subcircuit call
    in a body; w is the call's total width over its fingers, in metres."""
    out = []
    for tok in body:
        if not tok[0].lower().startswith("x"):
            continue
        names = [t for t in tok[1:] if "=" not in t]
        if not (names and names[-1].lower() == "sg13_lv_nmos"):
            continue
        nets = names[:-1]
        if len(nets) != 4:
            raise CrosscheckError(f"sg13_lv_nmos call {tok[0]} has {len(nets)} nets, expected 4 (d g s b)")
        params = {}
        for t in tok[1:]:
            if "=" in t:
                k, v = t.split("=", 1)
                params[k.lower()] = v
        for k in ("w", "l"):
            if k not in params:
                raise CrosscheckError(f"sg13_lv_nmos call {tok[0]} has no {k}=")
        w = spice_number(params["w"]) * spice_number(params.get("m", "1"))
        out.append((tok[0], nets[0], nets[1], nets[2], nets[3], w, spice_number(params["l"])))
    return out


def read_cell(cell: str, spec: dict) -> dict:
    """Ports, bias-device size and HBT count of a cell from its checked description."""
    desc = load_cell(cell, spec)
    bias = desc["bias"]
    tails = [d for d in desc["devices"].values()
             if d["model"] == "sg13_lv_nmos" and d["nets"].get("G") == bias]
    if len(tails) != 1:
        raise CrosscheckError(f"{desc['path']}: expected one sg13_lv_nmos with G={bias}, found {len(tails)}")
    t = tails[0]
    return {"ports": list(desc["ports"]), "bias": bias,
            "mos_w": t["w"] * 1e-6, "mos_l": t["l"] * 1e-6, "mos_ng": int(t.get("ng", 1)),
            "n_hbt": sum(1 for d in desc["devices"].values() if d["model"] == "npn13G2")}


# Nets of the bench at the pins of the DUT and of its load stage.
DUT_PINS = {"A": "a", "AN": "an", "Y": "y", "YN": "yn", "VBN": "vbn", "VCC": "vcc_dut", "VSS": "vss_dut"}
LOAD_PINS = {"A": "y", "AN": "yn", "Y": "ly", "YN": "lyn", "VBN": "vbn", "VCC": "vcc", "VSS": "vss_load"}


def bench_node(net: str, ports: list[str], pins: dict, instance: str) -> str:
    """ngspice node name of a subcircuit net seen from the bench."""
    for p in ports:
        if p.lower() == net.lower():
            return pins[p.upper()]
    return f"{instance}.{net.lower()}"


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
    exe = shutil.which("ngspice")
    if exe is None:
        raise CrosscheckError("ngspice not found on PATH")
    env = dict(os.environ, PDK=KIT)
    try:
        proc = subprocess.run([exe, "-b", deck.name], cwd=deck.parent, env=env,
                              capture_output=True, text=True, timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired as e:
        raise CrosscheckError(f"ngspice timed out after {NGSPICE_TIMEOUT_S} s on {deck}") from e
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
    by linear interpolation between samples."""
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


def stress_figures(values: dict, hbts: list[tuple[str, str, str, str]],
                   moss: list[tuple[str, str, str, str, str]]) -> dict:
    """Greatest device stress over every device and every sample.

    values maps 'v(node)' to a float (an op state) or to an array (a
    waveform, all of one length); hbts lists (name, C, B, E) nodes of every
    npn13G2, moss (name, D, G, S, B) nodes of every tail sg13_lv_nmos.
    Returns the greatest VBC = V(B)-V(C), the greatest VCE = V(C)-V(E) and
    the greatest |V| between any two MOS terminals (MOS_PAIRS)."""
    if not hbts or not moss:
        raise CrosscheckError("need at least one HBT and one MOS device")
    vbc = max(float(np.max(_vector(values, b) - _vector(values, c))) for _, c, b, _e in hbts)
    vce = max(float(np.max(_vector(values, c) - _vector(values, e))) for _, c, _b, e in hbts)
    mos = -math.inf
    for m in moss:
        node = dict(zip("DGSB", m[1:5]))
        for x, z in MOS_PAIRS:
            mos = max(mos, float(np.max(np.abs(_vector(values, node[x]) - _vector(values, node[z])))))
    return {"vbc_max_V": vbc, "vce_max_V": vce, "mos_max_V": mos}


def check_op_within(op: dict, tran: dict, tol: float = OP_STRESS_TOL_V) -> None:
    """Raise if a stress figure of a held op state exceeds the transient's."""
    for k in STRESS:
        if not op[k] <= tran[k] + tol:
            raise CrosscheckError(f"op {k} {op[k]} V exceeds the transient's maximum {tran[k]} V")


def dc_figures(states: list[dict], vcc: float) -> dict:
    """Swing, tail current and power from op results, one dict per input state.

    states[i] maps 'v(y)', 'v(yn)', 'i(vmeas)' (DUT VSS lead) and
    'i(vccmeas)' (DUT VCC lead) to floats; vcc is the CML supply voltage."""
    if len(states) < 2:
        raise CrosscheckError("need two input states")
    for s in states:
        for k in ("v(y)", "v(yn)", "i(vmeas)", "i(vccmeas)"):
            if k not in s or not math.isfinite(s[k]):
                raise CrosscheckError(f"op state lacks {k} or it is not finite")
    swing = min(abs(s["v(y)"] - s["v(yn)"]) for s in states)
    itail = sum(s["i(vmeas)"] for s in states) / len(states)
    isupply = sum(s["i(vccmeas)"] for s in states) / len(states)
    return {"swing_min_V": swing, "itail_A": itail, "power_W": vcc * isupply}


def standby_current(state: dict) -> float:
    """DUT supply current with the bias off, from the standby op state.

    state maps 'v(vbn)' and 'i(vccmeas)' (0 V source in the DUT VCC lead,
    positive from the supply into the DUT pin) to floats.  Raises unless VBN
    sits on the ground net and the current is finite and positive."""
    for k in ("v(vbn)", "i(vccmeas)"):
        if k not in state or not math.isfinite(state[k]):
            raise CrosscheckError(f"standby op state lacks {k} or it is not finite")
    if abs(state["v(vbn)"]) > STANDBY_VBN_TOL_V:
        raise CrosscheckError(f"standby VBN is {state['v(vbn)']} V, not on the ground net: bias not off")
    i = float(state["i(vccmeas)"])
    if not i > 0:
        raise CrosscheckError(f"standby supply current {i} A is not positive")
    return i


def op_state(cols: dict, keys: list[str]) -> dict:
    """Scalars of a one-row op wrdata file; raises on more rows or a missing key."""
    state = {k: float(c[0]) for k, c in cols.items() if len(c) == 1}
    if len(state) != len(cols):
        raise CrosscheckError("op wrdata has more than one row")
    for k in keys:
        if k not in state:
            raise CrosscheckError(f"op wrdata lacks {k}")
    return state


# ---------------------------------------------------------------- bench ----

def _render(template: str, **fields) -> str:
    return string.Template(template).substitute(fields)


def measure(dut: Path, cell: str, corner: str, spec: dict, run_dir: Path,
            *, input_edge_s: float = INPUT_EDGE_S) -> dict:
    """Measure the figures of `cell` (netlist file `dut`) at a spec corner.

    Runs four ngspice decks in run_dir: op with A low, op with A high, op
    in standby (bias off, A high) and a PWL transient.  Returns FIGURES and
    STANDBY (istandby_A) in SI units."""
    cond = corner_conditions(spec, corner)
    desc = read_cell(cell, spec)
    ports, body = read_subckt(Path(dut), cell)
    if sorted(p.upper() for p in ports) != sorted(p.upper() for p in desc["ports"]):
        raise CrosscheckError(f"DUT ports {ports} differ from cell.toml {desc['ports']}")
    dut_hbts = hbt_terminals(body)
    if len(dut_hbts) != desc["n_hbt"]:
        raise CrosscheckError(f"DUT has {len(dut_hbts)} npn13G2 calls, cell.toml {desc['n_hbt']}")
    dut_mos = mos_terminals(body)
    if not dut_mos:
        raise CrosscheckError("DUT has no sg13_lv_nmos call")
    for inst, _d, g, _s, _b, _w, l in dut_mos:
        if g.upper() != desc["bias"].upper():
            raise CrosscheckError(f"sg13_lv_nmos {inst} has gate {g}, not the bias pin {desc['bias']}")
        if abs(l - desc["mos_l"]) > 1e-6 * desc["mos_l"]:
            raise CrosscheckError(f"sg13_lv_nmos {inst} has l={l}, cell.toml {desc['mos_l']}")
    w_sum = sum(m[5] for m in dut_mos)
    if abs(w_sum - desc["mos_w"]) > 1e-6 * desc["mos_w"]:
        raise CrosscheckError(f"DUT tail width {w_sum} m over its sg13_lv_nmos calls, cell.toml {desc['mos_w']}")
    hbts, moss = [], []
    for inst, pins in (("xdut", DUT_PINS), ("xload", LOAD_PINS)):
        for name, *nets in dut_hbts:
            hbts.append((f"{inst}.{name.lower()}",) + tuple(bench_node(n, ports, pins, inst) for n in nets))
        for name, *rest in dut_mos:
            moss.append((f"{inst}.{name.lower()}",) + tuple(bench_node(n, ports, pins, inst) for n in rest[:4]))

    spiceinit = kit_file("libs.tech", "ngspice", ".spiceinit")
    if not TEMPLATE.is_file():
        raise CrosscheckError(f"bench template {TEMPLATE} not found")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit, run_dir / ".spiceinit")
    shutil.copyfile(dut, run_dir / "dut.sp")
    template = TEMPLATE.read_text()

    vhi, vlo = cond["vcc"], cond["vcc"] - cond["swing"]
    common = dict(cell=cell, corner=corner, mos=cond["mos"], hbt=cond["hbt"], res=cond["res"],
                  temp=f"{cond['temp_c']:g}", vcc=f"{vhi:.9g}", itail=f"{cond['itail']:.9g}",
                  mos_w=f"{desc['mos_w']:.9g}", mos_l=f"{desc['mos_l']:.9g}", mos_ng=desc["mos_ng"],
                  dut_nets=" ".join(DUT_PINS[p.upper()] for p in ports),
                  load_nets=" ".join(LOAD_PINS[p.upper()] for p in ports))
    # Bias on: the reference mirror feeds VBN; the sleep source is a comment.
    bias_on = dict(mirror="", sleep="* ")

    def nodeset(a_high: bool) -> str:
        y, yn = (vhi, vlo) if a_high else (vlo, vhi)
        # emitters one vBE (0.85 V guess) below the input high, bias near a VGS (0.75 V guess);
        # without them the fast corner at -40 C needs gmin stepping
        inner = " ".join(f"v({e})={vhi - 0.85:.6g}" for e in sorted({h[3] for h in hbts}))
        return f"v(y)={y:.6g} v(yn)={yn:.6g} v(ly)={y:.6g} v(lyn)={yn:.6g} v(vbn)=0.75 {inner}"

    def run(name: str, out: str, **fields) -> dict[str, np.ndarray]:
        deck = run_dir / f"{name}.sp"
        outfile = run_dir / out
        outfile.unlink(missing_ok=True)
        deck.write_text(_render(template, analysis=name, outfile=out, **{**common, **bias_on, **fields}))
        run_ngspice(deck, cond["temp_c"])
        return read_wrdata(outfile)

    start = time.monotonic()
    stress_nodes = {n for d in hbts + moss for n in d[1:]}
    nodes = sorted({"a", "an", "y", "yn", DUT_PINS["VCC"], DUT_PINS["VBN"]} | stress_nodes)
    dc_vectors = " ".join(f"v({n})" for n in nodes) + " i(vmeas) i(vccmeas)"
    states, op_stress = [], []
    for a_high in (False, True):
        va, van = (vhi, vlo) if a_high else (vlo, vhi)
        cols = run(f"op_a_{'high' if a_high else 'low'}", f"op_a_{'high' if a_high else 'low'}.txt",
                   va=f"DC {va:.9g}", van=f"DC {van:.9g}", nodeset=nodeset(a_high),
                   command="op", vectors=dc_vectors)
        state = op_state(cols, [f"v({n})" for n in nodes] + ["i(vmeas)", "i(vccmeas)"])
        if abs(state["v(a)"] - va) > 1e-9 or abs(state["v(an)"] - van) > 1e-9:
            raise CrosscheckError("op input levels differ from the held state")
        if abs(state[f"v({DUT_PINS['VCC']})"] - vhi) > 1e-9:
            raise CrosscheckError("DUT VCC pin differs from the CML supply in op")
        states.append(state)
        op_stress.append(stress_figures(state, hbts, moss))
    figures = dc_figures(states, vhi)

    # Standby: mirror left out, VBN held on the ground net, A=1.  Start guess:
    # no tail current, so no drop on the loads; VBN is fixed by its source.
    cols = run("op_standby", "op_standby.txt", va=f"DC {vhi:.9g}", van=f"DC {vlo:.9g}",
               mirror="* ", sleep="",
               nodeset=f"v(y)={vhi:.6g} v(yn)={vhi:.6g} v(ly)={vhi:.6g} v(lyn)={vhi:.6g}",
               command=f"option gmin={STANDBY_GMIN:g}\nop", vectors=dc_vectors)
    sb = op_state(cols, [f"v({n})" for n in nodes] + ["i(vmeas)", "i(vccmeas)"])
    if abs(sb["v(a)"] - vhi) > 1e-9 or abs(sb["v(an)"] - vlo) > 1e-9:
        raise CrosscheckError("standby op input levels differ from the held state A=1")
    if abs(sb[f"v({DUT_PINS['VCC']})"] - vhi) > 1e-9:
        raise CrosscheckError("DUT VCC pin differs from the CML supply in the standby op")
    istandby = standby_current(sb)

    e = input_edge_s
    ta, tb = EDGE_RISE_S, EDGE_FALL_S

    def pwl(v0: float, v1: float) -> str:
        pts = [(0, v0), (ta, v0), (ta + e, v1), (tb, v1), (tb + e, v0), (STOP_S, v0)]
        return "PWL(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in pts) + ")"

    tran_nodes = sorted({"a", "an", "y", "yn"} | stress_nodes)
    cols = run("tran", "tran.txt", va=pwl(vlo, vhi), van=pwl(vhi, vlo), nodeset=nodeset(False),
               command=f"tran {TRAN_STEP_S:.6g} {STOP_S:.6g} 0 {TRAN_MAX_STEP_S:.6g}",
               vectors=" ".join(f"v({n})" for n in tran_nodes))
    for k in ["time"] + [f"v({n})" for n in tran_nodes]:
        if k not in cols:
            raise CrosscheckError(f"tran wrdata lacks {k}")
    t = cols["time"]
    y = cols["v(y)"]
    vin, vout = cols["v(a)"] - cols["v(an)"], y - cols["v(yn)"]
    if not (t[0] == 0 and t[-1] >= STOP_S * (1 - 1e-9) and np.all(np.diff(t) > 0)):
        raise CrosscheckError("tran time axis incomplete or not increasing")
    # The transient's settled states must match the op solutions.
    for t_end, state in ((ta, states[0]), (tb, states[1]), (STOP_S, states[0])):
        dc = state["v(y)"] - state["v(yn)"]
        lvl, _ = plateau(t, vout, t_end - SETTLE_SPAN_S, t_end)
        if abs(lvl - dc) > DC_TRAN_TOL * abs(dc):
            raise CrosscheckError(f"tran plateau {lvl} V before {t_end} s differs from op {dc} V")
        lvl_y, _ = plateau(t, y, t_end - SETTLE_SPAN_S, t_end)
        if abs(lvl_y - state["v(y)"]) > DC_TRAN_TOL * abs(dc):
            raise CrosscheckError(f"tran V(Y) {lvl_y} V before {t_end} s differs from op {state['v(y)']} V")
    figures.update(timing_figures(t, vin, vout, y, [ta, tb], STOP_S))
    stress = stress_figures(cols, hbts, moss)
    for op in op_stress:
        check_op_within(op, stress)
    figures.update(stress)

    for k in FIGURES:
        if k not in figures or not math.isfinite(figures[k]):
            raise CrosscheckError(f"figure {k} missing or not finite: {figures.get(k)}")
    if figures["itail_A"] <= 0 or figures["swing_min_V"] <= 0 or figures["power_W"] <= 0 \
            or figures["mos_max_V"] <= 0:
        raise CrosscheckError(f"implausible sign: {figures}")
    (run_dir / "wall_time_s.txt").write_text(f"{time.monotonic() - start:.3f}\n")
    return {**{k: float(figures[k]) for k in FIGURES}, STANDBY: istandby}
