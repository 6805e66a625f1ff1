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

from .spec import load_cell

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
NGSPICE_TIMEOUT_S = 900
KIT = "ihp-sg13g2"

FIGURES = ("swing_min_V", "vbc_max_V", "vce_max_V", "itail_A",
           "tpd_rise_s", "tpd_fall_s", "trise_s", "tfall_s")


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
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise CrosscheckError(f"continuation line without a start: {raw!r}")
            out[-1] += " " + s[1:]
        else:
            out.append(s)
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


def read_cell(cell: str, spec: dict) -> dict:
    """Ports, bias-device size and HBT count of a cell from its checked description."""
    desc = load_cell(cell, spec)
    bias = desc["bias"]
    tails = [d for d in desc["devices"].values()
             if d["model"] == "sg13_lv_nmos" and d["nets"].get("G") == bias]
    if len(tails) != 1:
        raise CrosscheckError(f"{desc['path']}: expected one sg13_lv_nmos with G={bias}, found {len(tails)}")
    t = tails[0]
    return {"ports": list(desc["ports"]),
            "mos_w": t["w"] * 1e-6, "mos_l": t["l"] * 1e-6, "mos_ng": int(t.get("ng", 1)),
            "n_hbt": sum(1 for d in desc["devices"].values() if d["model"] == "npn13G2")}


# Nets of the bench at the pins of the DUT and of its load stage.
DUT_PINS = {"A": "a", "AN": "an", "Y": "y", "YN": "yn", "VBN": "vbn", "VCC": "vcc", "VSS": "vss_dut"}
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


def timing_figures(t, vin, vout, edges: list[float], t_stop: float,
                   span: float = SETTLE_SPAN_S, tol: float = SETTLE_TOL) -> dict:
    """Delays and transition times of a differential output vout for a
    differential input vin switching at the given edge start times.

    Each edge k owns [edges[k], next edge or t_stop]; its settled levels are
    the plateaus just before its start and just before its end.  The output
    direction (not the input's) names the edge rise or fall."""
    bounds = list(edges) + [t_stop]
    out: dict[str, float] = {}
    for k in range(len(edges)):
        t0, t1 = bounds[k], bounds[k + 1]
        in0, _ = plateau(t, vin, t0 - span, t0)
        in1, _ = plateau(t, vin, t1 - span, t1)
        out0, pp0 = plateau(t, vout, t0 - span, t0)
        out1, pp1 = plateau(t, vout, t1 - span, t1)
        if not in0 * in1 < 0:
            raise CrosscheckError(f"input does not change sign over edge at {t0} s")
        if not out0 * out1 < 0:
            raise CrosscheckError(f"output does not change sign over edge at {t0} s ({out0}, {out1})")
        step = abs(out1 - out0)
        if max(pp0, pp1) > tol * step:
            raise CrosscheckError(f"output not settled around edge at {t0} s (p-p {max(pp0, pp1)} V)")
        in_dir = "up" if in1 > in0 else "down"
        out_dir = "up" if out1 > out0 else "down"
        t_in = crossing(t, vin, 0.0, in_dir, t0, t1)
        t_out = crossing(t, vout, 0.0, out_dir, t_in, t1)
        name = "rise" if out_dir == "up" else "fall"
        if f"tpd_{name}_s" in out:
            raise CrosscheckError(f"two output edges going {out_dir}")
        out[f"tpd_{name}_s"] = t_out - t_in
        out[f"t{name}_s"] = transition_time(t, vout, min(out0, out1), max(out0, out1), out_dir, t0, t1)
    missing = {"tpd_rise_s", "tpd_fall_s", "trise_s", "tfall_s"} - set(out)
    if missing:
        raise CrosscheckError(f"no edge for {sorted(missing)}")
    return out


def dc_figures(states: list[dict], hbts: list[tuple[str, str, str, str]]) -> dict:
    """DC figures from op results, one dict of node values per input state.

    states[i] maps 'v(node)' and 'i(vmeas)' to floats; hbts lists
    (name, C node, B node, E node) of every HBT (DUT and load)."""
    if len(states) < 2 or not hbts:
        raise CrosscheckError("need two input states and at least one HBT")
    v = lambda s, n: s[f"v({n})"]
    swing = min(abs(v(s, "y") - v(s, "yn")) for s in states)
    vbc = max(v(s, b) - v(s, c) for s in states for _, c, b, _e in hbts)
    vce = max(v(s, c) - v(s, e) for s in states for _, c, _b, e in hbts)
    itail = sum(s["i(vmeas)"] for s in states) / len(states)
    return {"swing_min_V": swing, "vbc_max_V": vbc, "vce_max_V": vce, "itail_A": itail}


# ---------------------------------------------------------------- bench ----

def _render(template: str, **fields) -> str:
    return string.Template(template).substitute(fields)


def measure(dut: Path, cell: str, corner: str, spec: dict, run_dir: Path,
            *, input_edge_s: float = INPUT_EDGE_S) -> dict:
    """Measure the figures of `cell` (netlist file `dut`) at a spec corner.

    Runs three ngspice decks in run_dir: op with A low, op with A high, and
    a PWL transient.  Returns FIGURES in SI units."""
    cond = corner_conditions(spec, corner)
    desc = read_cell(cell, spec)
    ports, body = read_subckt(Path(dut), cell)
    if sorted(p.upper() for p in ports) != sorted(p.upper() for p in desc["ports"]):
        raise CrosscheckError(f"DUT ports {ports} differ from cell.toml {desc['ports']}")
    dut_hbts = hbt_terminals(body)
    if len(dut_hbts) != desc["n_hbt"]:
        raise CrosscheckError(f"DUT has {len(dut_hbts)} npn13G2 calls, cell.toml {desc['n_hbt']}")
    hbts = []
    for inst, pins in (("xdut", DUT_PINS), ("xload", LOAD_PINS)):
        for name, c, b, e in dut_hbts:
            hbts.append((f"{inst}.{name.lower()}",) + tuple(bench_node(n, ports, pins, inst) for n in (c, b, e)))

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CrosscheckError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise CrosscheckError(f"kit .spiceinit not found at {spiceinit}")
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

    def nodeset(a_high: bool) -> str:
        y, yn = (vhi, vlo) if a_high else (vlo, vhi)
        return f"v(y)={y:.6g} v(yn)={yn:.6g} v(ly)={y:.6g} v(lyn)={yn:.6g}"

    def run(name: str, out: str, **fields) -> dict[str, np.ndarray]:
        deck = run_dir / f"{name}.sp"
        outfile = run_dir / out
        outfile.unlink(missing_ok=True)
        deck.write_text(_render(template, analysis=name, outfile=out, **common, **fields))
        run_ngspice(deck, cond["temp_c"])
        return read_wrdata(outfile)

    start = time.monotonic()
    nodes = sorted({"a", "an", "y", "yn"} | {n for h in hbts for n in h[1:]})
    dc_vectors = " ".join(f"v({n})" for n in nodes) + " i(vmeas)"
    states = []
    for a_high in (False, True):
        va, van = (vhi, vlo) if a_high else (vlo, vhi)
        cols = run(f"op_a_{'high' if a_high else 'low'}", f"op_a_{'high' if a_high else 'low'}.txt",
                   va=f"DC {va:.9g}", van=f"DC {van:.9g}", nodeset=nodeset(a_high),
                   command="op", vectors=dc_vectors)
        state = {k: float(c[0]) for k, c in cols.items() if len(c) == 1}
        if len(state) != len(cols):
            raise CrosscheckError("op wrdata has more than one row")
        for k in [f"v({n})" for n in nodes] + ["i(vmeas)"]:
            if k not in state:
                raise CrosscheckError(f"op wrdata lacks {k}")
        if abs(state["v(a)"] - va) > 1e-9 or abs(state["v(an)"] - van) > 1e-9:
            raise CrosscheckError("op input levels differ from the held state")
        states.append(state)
    figures = dc_figures(states, hbts)

    e = input_edge_s
    ta, tb = EDGE_RISE_S, EDGE_FALL_S

    def pwl(v0: float, v1: float) -> str:
        pts = [(0, v0), (ta, v0), (ta + e, v1), (tb, v1), (tb + e, v0), (STOP_S, v0)]
        return "PWL(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in pts) + ")"

    cols = run("tran", "tran.txt", va=pwl(vlo, vhi), van=pwl(vhi, vlo), nodeset=nodeset(False),
               command=f"tran {TRAN_STEP_S:.6g} {STOP_S:.6g} 0 {TRAN_MAX_STEP_S:.6g}",
               vectors="v(a) v(an) v(y) v(yn)")
    for k in ("time", "v(a)", "v(an)", "v(y)", "v(yn)"):
        if k not in cols:
            raise CrosscheckError(f"tran wrdata lacks {k}")
    t = cols["time"]
    vin, vout = cols["v(a)"] - cols["v(an)"], cols["v(y)"] - cols["v(yn)"]
    if not (t[0] == 0 and t[-1] >= STOP_S * (1 - 1e-9) and np.all(np.diff(t) > 0)):
        raise CrosscheckError("tran time axis incomplete or not increasing")
    # The transient's settled states must match the op solutions.
    for t_end, state in ((ta, states[0]), (tb, states[1]), (STOP_S, states[0])):
        lvl, _ = plateau(t, vout, t_end - SETTLE_SPAN_S, t_end)
        dc = state["v(y)"] - state["v(yn)"]
        if abs(lvl - dc) > DC_TRAN_TOL * abs(dc):
            raise CrosscheckError(f"tran plateau {lvl} V before {t_end} s differs from op {dc} V")
    figures.update(timing_figures(t, vin, vout, [ta, tb], STOP_S))

    for k in FIGURES:
        if k not in figures or not math.isfinite(figures[k]):
            raise CrosscheckError(f"figure {k} missing or not finite: {figures.get(k)}")
    if figures["itail_A"] <= 0 or figures["swing_min_V"] <= 0:
        raise CrosscheckError(f"implausible sign: {figures}")
    (run_dir / "wall_time_s.txt").write_text(f"{time.monotonic() - start:.3f}\n")
    return {k: float(figures[k]) for k in FIGURES}
