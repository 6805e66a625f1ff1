"""Independent re-simulation of the cml2cmos_x1 Liberty files.

measure(dut, corner, spec, run_dir, driver) runs this module's own decks
(its own stimulus and measurement code, nothing shared with
nodebridge.charz but the corner settings and library lines of
nodebridge.sim); judge(lib_path, measured) compares a Liberty file of that
corner with them and returns a list of failures (empty = pass); run() does
both over corners.

Decks (one ngspice thread each, every deck in its own folder):
* Levels: an operating point of the driver netlist (an ecl_buf_x1, ideal
  inputs at the CML supply and cml.swing below, VBN from the spec's tail
  current into a diode-connected sg13_hv_nmos W=24u L=0.6u ng=6), read from
  `print` lines: high = its Y, low = its YN.
* Transients: the DUT's supplies each from its own source (no sense
  sources; a cell's supply current is minus its source's current), A and AN
  from PULSE sources between the levels (linear edges of 0-100 % time =
  input transition / 0.6, A rising and AN falling together, then back), a
  capacitor on Y; every vector written with wrdata (TMAX_STEP) and measured
  here with numpy (linear interpolation between samples): delays from the
  A/AN crossing to Y at 50 % of VDD, slews 20-80 % of VDD, pin charge by
  trapezoidal integration of the input source's current, edge energy as the
  supply energy minus the static supply power (the averages over the last
  STATIC_WIN of each state, split at the input crossing) minus, for the
  rising edge, C_load x VDD^2.
* Leakage: one operating point per when state (awake: A/AN at the levels;
  !SLEEP: VBN and SLEEP at VSS, both inputs at the CML supply), power from
  `print` lines of the source currents.

Checks of judge() (each entry of each corner and arc):
* OFFGRID (geometric midpoints of the index intervals OFFGRID_CELL) against
  the bilinear interpolation of cell_rise, cell_fall, rise_transition,
  fall_transition of both arcs: within max(5 % of the table value, 2 ps).
* GRID points: the same four tables at GRID_POINTS within max(2 %, 1 ps)
  (tight: the table must hold the measurement there), internal energy
  (rise_power, fall_power of the A arc) within POWER_REL, pin capacitance
  of A and AN (rise_capacitance, fall_capacitance at the point
  timing.compare, capacitance = the larger of the two) within CAP_REL.
* timing_sense of each arc from the measured direction of Y when A rises.
* Every leakage_power state within LEAK_REL, cell_leakage_power = mean.
Which entries these catch: a factor of 2 in any entry; rise and fall
swapped where the two differ by more than the limit (delays and slews at the
GRID point (10 ps, 2 fF) differ by 7 to 23 % on the prototype netlist,
internal energy by 14 to 80 %, leakage of the two awake states by 4 to 9 %);
a swapped unateness; one corner's values in another corner's file (min for
max: the slow delays are 40 to 80 % above the typical ones).
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from nodebridge import graph, libparse, liberty, sim
from nodebridge.sim import SimError, corner_settings, lib_lines, read_subckt
from nodebridge.spec import load_cell

CELL = "cml2cmos_x1"
DRIVER_CELL = "ecl_buf_x1"
REF = "sg13_hv_nmos w=24u l=0.6u ng=6"
OFFGRID_CELL = ((20e-12, 50e-12), (10e-15, 20e-15))     # (index_1 interval, index_2 interval)
GRID_POINTS = ((10e-12, 2e-15), (50e-12, 5e-15))
OFF_REL, OFF_ABS = 0.05, 2e-12
GRID_REL, GRID_ABS = 0.02, 1e-12
POWER_REL = 0.05
CAP_REL = 0.05
LEAK_REL = 0.02
SETTLE = 1.5e-9
START = 150e-12
STATIC_WIN = 200e-12
TMAX_STEP = 1e-12
GMIN = 1e-18
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def offgrid_point() -> tuple[float, float]:
    (a, b), (c, d) = OFFGRID_CELL
    return math.sqrt(a * b), math.sqrt(c * d)


def _ports(path: Path, cell: str, spec: dict, nodes: dict) -> str:
    desc = load_cell(cell, spec)
    nl = read_subckt(Path(path), cell)
    got = [p.upper() for p in nl["ports"]]
    if got != [p.upper() for p in desc["ports"]]:
        raise SimError(f"{path}: ports {nl['ports']} are not cell.toml's {desc['ports']}")
    return " ".join(nodes[p] for p in got)


def _deck(title, cs, includes, body, control) -> str:
    inc = []
    for p in includes:
        p = Path(p).resolve()
        if re.search(r"\s", str(p)):
            raise SimError(f"white space in {p}")
        inc.append(f".include {p}")
    return "\n".join([f"* xcheck_lib: {title}", lib_lines(cs)] + inc + [f".temp {cs['temp']:g}"]
                     + body + [".control", "set num_threads=1"] + control + [".endc", ".end", ""])


def _printed(log: str, names: list[str]) -> dict:
    """`name = number` lines of print commands; every name once."""
    for line in log.splitlines():
        if re.search(r"^\s*error|\bfailed\b|timestep too small|aborted", line, re.I) \
                and "gmin stepping" not in line.lower():
            raise SimError(f"ngspice reported: {line.strip()}")
    out = {}
    for n in names:
        hits = re.findall(rf"^\s*{re.escape(n)}\s*=\s*({_NUM})\s*$", log, re.M | re.I)
        if len(hits) != 1:
            raise SimError(f"{n}: {len(hits)} printed values")
        out[n] = float(hits[0])
    return out


def _go(run_dir: Path, stem: str, deck: str) -> str:
    run_dir = sim.prepare_run_dir(Path(run_dir))
    return sim.run_deck(sim.find_ngspice(), run_dir, stem, deck)


# ------------------------------------------------------------------ decks
def levels(driver: Path, cs: dict, spec: dict, run_dir: Path) -> tuple[float, float]:
    nodes = {"A": "pa", "AN": "pan", "Y": "oy", "YN": "oyn", "VBN": "bias", "VCC": "rail",
             "VSS": "0", "VDD": "cmos", "SLEEP": "cmos"}
    body = [f"VRAIL rail 0 {cs['vcc']:g}", f"VCMOS cmos 0 {cs['vdd']:g}",
            f"IB 0 bias {cs['itail']:g}", f"XD bias bias 0 0 {REF}",
            f"VPA pa 0 {cs['vcc']:g}", f"VPAN pan 0 {cs['vcc'] - cs['swing']:g}",
            f"XECL {_ports(driver, DRIVER_CELL, spec, nodes)} {DRIVER_CELL}"]
    log = _go(run_dir, "xlv", _deck("driver levels", cs, [driver], body,
                                    ["op", "print v(oy)", "print v(oyn)"]))
    v = _printed(log, ["v(oy)", "v(oyn)"])
    return v["v(oy)"], v["v(oyn)"]


def _crossing(t, y, level, rising, after):
    s = y - level
    idx = np.nonzero((t[:-1] >= after) & ((s[:-1] < 0) & (s[1:] >= 0) if rising
                                          else (s[:-1] > 0) & (s[1:] <= 0)))[0]
    if not len(idx):
        raise SimError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after:.4g} s")
    k = idx[0]
    return t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def _integral(t, y, t0, t1):
    m = (t >= t0) & (t <= t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]))
    return float(np.trapezoid(yy, tt))


def transient(dut: Path, cs: dict, spec: dict, lv: tuple, slew: float, load: float,
              run_dir: Path) -> dict:
    hi, lo = lv
    edge = slew / 0.6
    per = 2 * (edge + SETTLE)
    nodes = {"A": "ina", "AN": "inb", "Y": "out", "VBN": "bias", "VCC": "railc", "VSS": "0",
             "VDD": "raild", "SLEEP": "raild"}
    body = [f"VRC railc 0 {cs['vcc']:g}", f"VRD raild 0 {cs['vdd']:g}",
            f"IB 0 bias {cs['itail']:g}", f"XD bias bias 0 0 {REF}",
            f"VINA ina 0 PULSE({lo:.6g} {hi:.6g} {START:g} {edge:g} {edge:g} {SETTLE:g} {per * 2:g})",
            f"VINB inb 0 PULSE({hi:.6g} {lo:.6g} {START:g} {edge:g} {edge:g} {SETTLE:g} {per * 2:g})",
            f"XC2C {_ports(dut, CELL, spec, nodes)} {CELL}", f"CY out 0 {load:g}"]
    tstop = START + per
    ctl = [f"tran {TMAX_STEP / 2:g} {tstop:g} 0 {TMAX_STEP:g}",
           "wrdata xtr.dat v(ina) v(inb) v(out) i(vrd) i(vrc) i(vina) i(vinb)"]
    run_dir = Path(run_dir)
    _go(run_dir, "xtr", _deck(f"transient {slew:g} s {load:g} F", cs, [dut], body, ctl))
    try:
        d = np.loadtxt(run_dir / "xtr.dat")
    except (OSError, ValueError) as e:
        raise SimError(f"wrdata output unreadable: {e}") from None
    if d.ndim != 2 or d.shape[1] != 14:
        raise SimError(f"wrdata output has shape {d.shape}, expected 14 columns")
    t = d[:, 0]
    va, vb, vy = d[:, 1], d[:, 3], d[:, 5]
    p = cs["vdd"] * -d[:, 7] + cs["vcc"] * -d[:, 9]
    ia, ib = -d[:, 11], -d[:, 13]                      # into the pins
    vdd = cs["vdd"]
    t_up_edge, t_dn_edge, t_end = START, START + edge + SETTLE, tstop
    x_up = _crossing(t, va - vb, 0.0, True, t_up_edge - 1e-12)
    x_dn = _crossing(t, va - vb, 0.0, False, t_dn_edge - 1e-12)
    y_before = float(np.interp(t_up_edge, t, vy))
    y_after = float(np.interp(t_dn_edge, t, vy))
    y_rises_with_a = y_after > y_before
    if abs(y_after - y_before) < 0.5 * vdd:
        raise SimError(f"Y moved {y_after - y_before:.3g} V on the A edge: not a full swing")
    # Y edge that follows the A-rising edge and the one after the A-falling edge
    up_rise = y_rises_with_a
    m = {}
    for tag, x0, rising in (("ev1", x_up, up_rise), ("ev2", x_dn, not up_rise)):
        t50 = _crossing(t, vy, 0.5 * vdd, rising, x0 - edge)
        t20 = _crossing(t, vy, 0.2 * vdd, rising, x0 - edge)
        t80 = _crossing(t, vy, 0.8 * vdd, rising, x0 - edge)
        m[tag] = {"delay": t50 - x0, "slew": abs(t80 - t20), "y_rising": rising}
    ps0 = _integral(t, p, t_up_edge - STATIC_WIN / 2, t_up_edge) / (STATIC_WIN / 2)
    ps1 = _integral(t, p, t_dn_edge - STATIC_WIN, t_dn_edge) / STATIC_WIN
    ps2 = _integral(t, p, t_end - STATIC_WIN, t_end) / STATIC_WIN
    e1 = _integral(t, p, t_up_edge, t_dn_edge) - ps0 * (x_up - t_up_edge) - ps1 * (t_dn_edge - x_up)
    e2 = _integral(t, p, t_dn_edge, t_end) - ps1 * (x_dn - t_dn_edge) - ps2 * (t_end - x_dn)
    dv = hi - lo
    rise_ev = "ev1" if m["ev1"]["y_rising"] else "ev2"
    fall_ev = "ev2" if rise_ev == "ev1" else "ev1"
    energy = {"ev1": e1, "ev2": e2}
    energy[rise_ev] -= load * vdd ** 2
    return {
        "a_positive": y_rises_with_a,
        "cell_rise": m[rise_ev]["delay"], "cell_fall": m[fall_ev]["delay"],
        "rise_transition": m[rise_ev]["slew"], "fall_transition": m[fall_ev]["slew"],
        "rise_power": energy[rise_ev], "fall_power": energy[fall_ev],
        "cap": {"A": {"rise": _integral(t, ia, t_up_edge, t_dn_edge) / dv,
                      "fall": _integral(t, ia, t_dn_edge, t_end) / -dv},
                "AN": {"fall": _integral(t, ib, t_up_edge, t_dn_edge) / -dv,
                       "rise": _integral(t, ib, t_dn_edge, t_end) / dv}},
    }


def leakage(dut: Path, cs: dict, spec: dict, lv: tuple, state: str, run_dir: Path) -> float:
    hi, lo = lv
    awake = state != "!SLEEP"
    nodes = {"A": "ina", "AN": "inb", "Y": "out", "VBN": "bias", "VCC": "railc", "VSS": "0",
             "VDD": "raild", "SLEEP": "raild" if awake else "slp"}
    va, vb = {"A&!AN&SLEEP": (hi, lo), "!A&AN&SLEEP": (lo, hi),
              "!SLEEP": (cs["vcc"], cs["vcc"])}[state]
    body = [f"VRC railc 0 {cs['vcc']:g}", f"VRD raild 0 {cs['vdd']:g}",
            f"VINA ina 0 {va:.6g}", f"VINB inb 0 {vb:.6g}",
            f"XC2C {_ports(dut, CELL, spec, nodes)} {CELL}"]
    body += ([f"IB 0 bias {cs['itail']:g}", f"XD bias bias 0 0 {REF}"] if awake
             else ["VB0 bias 0 0", "VS0 slp 0 0"])
    log = _go(run_dir, "xlk", _deck(f"leakage {state}", cs, [dut], body,
                                   [f"option gmin={GMIN:g}", "op", "print i(vrc)", "print i(vrd)"]))
    v = _printed(log, ["i(vrc)", "i(vrd)"])
    return cs["vcc"] * -v["i(vrc)"] + cs["vdd"] * -v["i(vrd)"]


def measure(dut: Path, corner: str, spec: dict, run_dir: Path, driver: Path) -> dict:
    """Every independent figure of one corner (SI units)."""
    cs = corner_settings(spec, corner)
    run_dir = Path(run_dir) / corner
    lv = levels(Path(driver), cs, spec, run_dir / "levels")
    pts = {"offgrid": offgrid_point()}
    for k, g in enumerate(GRID_POINTS):
        pts[f"grid{k}"] = g
    states = ("A&!AN&SLEEP", "!A&AN&SLEEP", "!SLEEP")
    work = [("tran", name, lambda name=name, s=s, c=c: transient(Path(dut), cs, spec, lv, s, c, run_dir / name))
            for name, (s, c) in pts.items()]
    work += [("leakage", st, lambda k=k, st=st: leakage(Path(dut), cs, spec, lv, st, run_dir / f"leak{k}"))
             for k, st in enumerate(states)]
    res = graph.side_by_side(*(w[2] for w in work))     # every run side by side
    out = {"corner": corner, "levels": lv, "points": pts, "tran": {}, "leakage": {}}
    for (kind, name, _), v in zip(work, res):
        out[kind][name] = v
    return out


# ------------------------------------------------------------------ judging
def _check(fails, what, lib_v, meas_v, rel, absl=0.0):
    lim = max(rel * abs(lib_v), absl)
    if not abs(lib_v - meas_v) <= lim:
        fails.append(f"{what}: Liberty {lib_v:.5g}, independent {meas_v:.5g}, limit {lim:.3g}")


def judge(lib_path: Path, meas: dict, cell: str = CELL) -> list[str]:
    """Failures of one corner's Liberty file against measure()'s figures."""
    corner = meas["corner"]
    try:
        lib = libparse.groups(lib_path)
        c = libparse.one(lib, "cell", cell)
        arcs = {rel: liberty.timing_of(lib, cell, rel) for rel in ("A", "AN")}
        y = libparse.one(c, "pin", "Y")
        pw = [g for g in libparse.sub(y, "internal_power")
              if libparse.attr(g, "related_pin") == "A"]
        if len(pw) != 1:
            raise libparse.LibertyError(f"{len(pw)} internal_power groups related to A")
        tabs = {rel: {k: libparse.table(libparse.one(t, k)) for k in liberty.TIME_TABLES}
                for rel, t in arcs.items()}
        ptabs = {k: libparse.table(libparse.one(pw[0], k)) for k in liberty.POWER_TABLES}
        pins = {p: libparse.one(c, "pin", p) for p in ("A", "AN")}
        caps = {p: {k: float(libparse.attr(g, k)) * liberty.PF
                    for k in ("capacitance", "rise_capacitance", "fall_capacitance")}
                for p, g in pins.items()}
        leaks = {libparse.attr(g, "when"): float(libparse.attr(g, "value")) * liberty.PW
                 for g in libparse.sub(c, "leakage_power")}
        cell_leak = float(libparse.attr(c, "cell_leakage_power")) * liberty.PW
        senses = {rel: libparse.attr(t, "timing_sense") for rel, t in arcs.items()}
    except (libparse.LibertyError, ValueError) as e:
        return [f"{corner}: Liberty {lib_path} unreadable: {e}"]
    fails: list[str] = []
    want = {"A": "positive_unate" if meas["tran"]["offgrid"]["a_positive"] else "negative_unate"}
    want["AN"] = "negative_unate" if want["A"] == "positive_unate" else "positive_unate"
    for rel in ("A", "AN"):
        if senses[rel] != want[rel]:
            fails.append(f"{corner} arc {rel}: timing_sense {senses[rel]}, measured {want[rel]}")

    def at(tab, s, ld):
        i1, i2, rows = tab
        return libparse.interp({"index_1": i1, "index_2": i2, "values": rows},
                               s / liberty.NS, ld / liberty.PF, inside=True)

    for name, (s, ld) in meas["points"].items():
        m = meas["tran"][name]
        rel_, abs_ = (OFF_REL, OFF_ABS) if name == "offgrid" else (GRID_REL, GRID_ABS)
        for rel in ("A", "AN"):
            for k in liberty.TIME_TABLES:
                _check(fails, f"{corner} arc {rel} {k} at ({s * 1e12:.4g} ps, {ld * 1e15:.4g} fF)",
                       at(tabs[rel][k], s, ld) * liberty.NS, m[k], rel_, abs_)
        if name != "offgrid":
            for k in liberty.POWER_TABLES:
                _check(fails, f"{corner} internal {k} at ({s * 1e12:.4g} ps, {ld * 1e15:.4g} fF)",
                       at(ptabs[k], s, ld) * liberty.PJ, m[k], POWER_REL)
    cmp_ = (float(meas["points"]["grid1"][0]), float(meas["points"]["grid1"][1]))
    mc = meas["tran"]["grid1"]["cap"]
    for p in ("A", "AN"):
        for k, e in (("rise_capacitance", "rise"), ("fall_capacitance", "fall")):
            _check(fails, f"{corner} pin {p} {k} at ({cmp_[0] * 1e12:g} ps, {cmp_[1] * 1e15:g} fF)",
                   caps[p][k], mc[p][e], CAP_REL)
        _check(fails, f"{corner} pin {p} capacitance (larger of rise and fall)",
               caps[p]["capacitance"], max(mc[p].values()), CAP_REL)
    if set(leaks) != set(meas["leakage"]):
        fails.append(f"{corner}: leakage when states {sorted(leaks)} != {sorted(meas['leakage'])}")
    for w, v in meas["leakage"].items():
        if w in leaks:
            _check(fails, f"{corner} leakage_power when {w}", leaks[w], v, LEAK_REL)
    _check(fails, f"{corner} cell_leakage_power (mean of the states)", cell_leak,
           sum(meas["leakage"].values()) / len(meas["leakage"]), LEAK_REL)
    return fails


def run(libs_by_corner: dict, dut: Path, spec: dict, run_dir: Path, driver: Path) -> list[str]:
    """measure() and judge() for every corner given ({corner: Liberty path})."""
    fails = []
    for corner, path in libs_by_corner.items():
        fails += judge(Path(path), measure(Path(dut), corner, spec, Path(run_dir), Path(driver)))
    return fails
