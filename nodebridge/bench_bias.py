"""ngspice bench of the bias cell (cml_bias_sleep) driving one cml_buf_x1 tail.

One deck per corner from the template benches/bias.sp: the bias cell's VBN
drives the tail gate of DUT, a cml_buf_x1 whose input is held by ideal
sources (high = the CML supply, low = supply - cml.swing) and whose outputs
are loaded by a second cml_buf_x1 (LOAD) on the same VBN.  SLEEP (0 or the
corner's CMOS supply; low = standby) drives the bias cell and the
pass-through SLEEP pins of both buffers; the buffers' VDD pins are on the CMOS
supply.  Every supply lead of every cell has its own 0 V sense source.

The deck runs, in one ngspice process:
  two transients, input held at A=1 and then at A=0, each with SLEEP low for
  SLEEP0_S, rising (SLEEP_EDGE_S, linear), high for AWAKE_S, falling, low for
  ASLEEP_S;
  a DC operating point in standby (SLEEP low, A=1);
  DC operating points with one supply at 0 V (VDD off: SLEEP low, A=1;
  VCC off: both inputs at 0 V, SLEEP low and then high);
the operating points with GMIN = STANDBY_GMIN, the transients with ngspice's
default; every analysis starts from the guess V(VBN) = 0 (.nodeset).
All numbers come from ngspice `meas` (transients) and `let` (operating
points) printed between NB_BEGIN and NB_END and read with
nodebridge.sim.parse_measurements: anything missing, failed or garbled
raises, nothing is read as zero.

Figures returned by run_corner (SI units):
  states          {"A=1": {...}, "A=0": {...}}: per held input state, the
                  awake plateau (average over the last AWAKE_PLATEAU of the
                  awake window) of VBN, Y, YN and the tail current "itail",
                  and that state's "t_wake_s", "t_off_s"
  vbn_awake_V     V(VBN) awake, mean of the two states' plateaus
  itail_awake_A   DUT tail current awake (current of the 0 V source in the
                  DUT's VSS lead: the tail device's source and the DUT's
                  substrate tie), mean of the two states' plateaus
  swing_min_V     least |V(Y) - V(YN)| (DUT outputs = the load's input) of
                  the two awake plateaus
  vbn_sleep_V, itail_sleep_A
                  V(VBN) and the same DUT VSS-lead current at the standby
                  operating point (SLEEP low, A=1, GMIN = STANDBY_GMIN)
  istandby_vcc_A, istandby_vdd_A, istandby_A
                  current from the CML supply, from the CMOS supply and from
                  both, into the bias cell and both buffers together, at the
                  standby operating point (sense sources run from the supply
                  (+) to the pin (-); ngspice counts a source's current
                  positive from + through the source to -, so positive is
                  current into the cells; used as printed)
  istandby_cell_A {"vcc": A, "vdd": A, "all": A}: the same for the bias
                  cell alone
  t_wake_s        SLEEP crossing 50 % of the CMOS supply going up, to the
                  last time the tail current enters the band of
                  bias.settle_band around its awake plateau; greatest of the
                  two input states
  t_off_s         SLEEP crossing 50 % going down, to the last time the tail
                  current falls below OFF_FRACTION of its awake plateau;
                  greatest of the two states
  mos_v_V         {"<stage>.<device>@<window>,A=<k>": V}: greatest |V| of
                  the terminal pairs GS GD DS GB DB SB of every MOS of the
                  cell descriptions (bulk: the device's B net, the ground net
                  where cell.toml gives none), maximum over the window:
                  "asleep" (before SLEEP rises), "wake" (SLEEP rising and
                  high), "off" (SLEEP falling and low)
  mos_lv_max_V, mos_hv_max_V
                  greatest mos_v_V over the thin-oxide (sg13_lv_*) and the
                  thick-oxide (sg13_hv_*) devices; a key is present only
                  when the cell descriptions hold a device of that oxide;
                  mos_max_at {oxide: key of mos_v_V}
  mos_supply_off_V {"vdd_off": {oxide: V}, "vcc_off": {oxide: V}}: the
                  same greatest pair voltage at the supply-off operating
                  points (vcc_off: greatest of SLEEP low and high);
                  mos_supply_off_at the device of each
  icc_awake_A     {"bias": A, "dut": A}: CML supply current of the bias cell
                  and of the DUT, awake, mean of the states (reported only)
  unmeasured      {"t_wake_s" | "t_off_s": reason}: a time that does not
                  exist in this run (the figure is then None; the verdict
                  turns every entry into a failure line).  The deck measures
                  a wake time only where the awake tail plateau is positive,
                  the asleep current lies below the band and the current
                  stays within SETTLED x band of its plateau over the second
                  half of the awake window; an off time only where the tail
                  current stays below the off level over the second half of
                  the asleep window.

SimError is raised where a figure cannot be produced: a netlist whose
.subckt ports differ from cell.toml, that has .lib lines, or in which a MOS
gate has no DC path (a net reaching only MOS gates and capacitors, whose
operating point is undefined; the run names the device and net), an ngspice
error or failed measurement, a missing or garbled value, a measured time outside
(0, half its window), a CML-supply standby current that is not positive, a
CMOS-supply one that is negative (the cells' VDD pins reach no device, so 0
is a valid value).

Entry point of the build: run_corner(bias_netlist, buf_netlist, corner,
spec, run_dir) -> figures; spec is nodebridge.spec.load_spec().
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from nodebridge.sim import (SimError, corner_settings, fill_template, find_ngspice, number, parse_measurements,
                            prepare_run_dir, run_deck)
from nodebridge.spec import load_cell

REPO = Path(__file__).resolve().parents[1]
TEMPLATE = REPO / "benches" / "bias.sp"
BIAS_CELL = "cml_bias_sleep"
BUF_CELL = "cml_buf_x1"

# Stimulus and transient (fixed, no randomness).
SLEEP0_S = 20e-9          # SLEEP low before it rises (the transient starts from the DC solution)
AWAKE_S = 100e-9          # SLEEP high
ASLEEP_S = 100e-9         # SLEEP low after it falls
SLEEP_EDGE_S = 50e-12     # 0-100 % ramp of SLEEP
TSTEP_S = 10e-12
TMAXSTEP_S = 50e-12
AWAKE_PLATEAU = 0.2       # awake plateau: the last 20 % of the awake window
SETTLED = 0.1             # over the window's second half the tail current stays within SETTLED x band
OFF_FRACTION = 0.01       # t_off ends at 1 % of the awake tail current (FIGURES.md)
# GMIN (S) of the standby and supply-off operating points (ngspice default
# 1e-12 S, which the transients keep).  GMIN is a conductance ngspice puts
# beside device junctions; the standby currents here are fA to nA.  On
# hand-written schematic netlists of both cells at the typical corner the DUT
# VSS-lead current was 4.221e-12 A with 1e-12 S, 2.206e-13 A with 1e-15 S,
# 2.1660e-13 A with 1e-18 S and 2.1660e-13 A with 1e-21 S.
STANDBY_GMIN = 1e-18
STATES = (1, 0)           # input states, in the order the deck runs them
WINDOWS = ("asleep", "wake", "off")
MOS_OXIDE = {"sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv",
             "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv"}
MOS_PAIRS = (("G", "S"), ("G", "D"), ("D", "S"), ("G", "B"), ("D", "B"), ("S", "B"))
OFF_GROUPS = ("vdd_off", "vcc_off_s0", "vcc_off_s1")
STAGES = {"bias": "xbias", "dut": "xdut", "load": "xload"}


# ------------------------------------------------------------------ spec
def conditions(spec: dict, corner: str) -> dict:
    """The corner's settings (nodebridge.sim.corner_settings) and the wake-up
    settle band (bias.settle_band)."""
    return dict(corner_settings(spec, corner),
                band=number(spec["supply"]["bias"]["settle_band"], "bias.settle_band"))


def times() -> dict:
    """Edges and windows of each transient (s)."""
    t_up = SLEEP0_S
    t_dn = t_up + SLEEP_EDGE_S + AWAKE_S
    stop = t_dn + SLEEP_EDGE_S + ASLEEP_S
    return {"up": t_up, "dn": t_dn, "stop": stop,
            "windows": {"asleep": (0.0, t_up), "wake": (t_up, t_dn), "off": (t_dn, stop)},
            "plateau": (t_dn - AWAKE_PLATEAU * AWAKE_S, t_dn),
            "settled": (t_dn - 0.5 * AWAKE_S, t_dn),
            "off_tail": (stop - 0.5 * ASLEEP_S, stop)}


def sleep_pwl(vdd: float) -> str:
    t = times()
    pts = [(0.0, 0.0), (t["up"], 0.0), (t["up"] + SLEEP_EDGE_S, vdd),
           (t["dn"], vdd), (t["dn"] + SLEEP_EDGE_S, 0.0), (t["stop"], 0.0)]
    return " ".join(f"{a:.6g} {b:.6g}" for a, b in pts)


# ------------------------------------------------------------ structure
def stage_nodes(bias: dict, buf: dict, spec: dict) -> dict:
    """For each stage, cell net name -> bench node name."""
    nets = spec["supply"]["nets"]
    cml, cmos, gnd = nets["cml"], nets["cmos"], nets["ground"]
    if list(bias["inputs"]) != ["SLEEP"] or len(bias["outputs"]) != 1:
        raise SimError(f"{BIAS_CELL}: expected input SLEEP and one output, got "
                       f"{bias['inputs']} {bias['outputs']}")
    (vbn,) = bias["outputs"]
    (a, an), (y, yn) = buf["inputs"], buf["outputs"]
    if buf.get("bias") is None or "SLEEP" not in buf["ports"]:
        raise SimError(f"{BUF_CELL}: no bias pin or no SLEEP pin")
    m = {"bias": {vbn: "vbn", "SLEEP": "sleep", cml: "vcc_bias", gnd: "vss_bias", cmos: "vdd_bias"},
         "dut": {a: "a", an: "an", y: "y", yn: "yn", buf["bias"]: "vbn", "SLEEP": "sleep",
                 cml: "vcc_dut", gnd: "vss_dut", cmos: "vdd_dut"},
         "load": {a: "y", an: "yn", y: "load_y", yn: "load_yn", buf["bias"]: "vbn",
                  "SLEEP": "sleep", cml: "vcc_load", gnd: "vss_load", cmos: "vdd_load"}}
    for stage, desc in (("bias", bias), ("dut", buf), ("load", buf)):
        if set(desc["ports"]) != set(m[stage]) or len(desc["ports"]) != len(m[stage]):
            raise SimError(f"{desc['name']}: ports {desc['ports']} are not the bench's "
                           f"{sorted(m[stage])}")
        for inner in desc.get("internal", []):
            m[stage][inner] = f"{STAGES[stage]}.{inner.lower()}"
    return m


def mos_devices(bias: dict, buf: dict, spec: dict, nodes: dict) -> list[dict]:
    """Every MOS of the bias cell, DUT and load: key, oxide, D G S B bench nodes."""
    gnd = spec["supply"]["nets"]["ground"]
    out = []
    for stage, desc in (("bias", bias), ("dut", buf), ("load", buf)):
        for name, dev in desc["devices"].items():
            if dev["model"] not in MOS_OXIDE:
                continue
            term = {t: dev["nets"][t] for t in ("D", "G", "S")}
            term["B"] = dev["nets"].get("B", gnd)
            for t, net in term.items():
                if net not in nodes[stage]:
                    raise SimError(f"{desc['name']}.{name}: net {net} of {t} is neither a port "
                                   "nor a labelled internal net (cell.toml internal)")
            out.append({"key": f"{stage}.{name}", "oxide": MOS_OXIDE[dev["model"]],
                        "nodes": {t: nodes[stage][net] for t, net in term.items()}})
    if not out:
        raise SimError("no MOS device in the cell descriptions")
    return out


def _subckt_ports(text: str, cell: str, path) -> list[str]:
    from nodebridge.spice import statements
    try:
        stmts = [s for _, s in statements(text, str(path))]
    except ValueError as e:
        raise SimError(str(e)) from None
    for s in stmts:
        w = s.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == cell.lower():
            return [x for x in w[2:] if "=" not in x]
    raise SimError(f"{path}: no .subckt {cell}")


def floating_gates(text: str, cell: str, path) -> list[str]:
    """"<instance>: <net>" for every MOS gate of `.subckt <cell>` whose net
    reaches neither a port nor any terminal other than MOS gates and
    capacitor plates: a gate with no DC path, whose operating point is
    undefined (ngspice stops on a singular matrix there)."""
    from nodebridge.spice import statements
    try:
        stmts = [s for _, s in statements(text, str(path))]
    except ValueError as e:
        raise SimError(str(e)) from None
    ports, body = None, []
    for s in stmts:
        w = re.sub(r"\s*=\s*", "=", s).split()
        if ports is None:
            if w[0].lower() == ".subckt" and len(w) > 1 and w[1].lower() == cell.lower():
                ports = {x.lower() for x in w[2:] if "=" not in x}
            continue
        if w[0].lower().startswith(".ends"):
            break
        body.append(w)
    if ports is None:
        raise SimError(f"{path}: no .subckt {cell}")
    dc_nets, gates = set(ports), []
    for w in body:
        names = [x.lower() for x in w[1:] if "=" not in x]
        kind = w[0][0].lower()
        if kind in "xm" and names and names[-1] in MOS_OXIDE and len(names) == 5:
            d, g, s_, b = names[:4]
            dc_nets |= {d, s_, b}
            gates.append((w[0], g))
        elif kind == "c" or kind == "*" or kind == ".":
            continue
        else:
            dc_nets |= set(names[:-1] if kind == "x" else names[:2] if kind == "r" else names)
    return [f"{inst}: {net}" for inst, net in gates if net not in dc_nets]


def check_netlist(path: Path, cell: str, desc: dict) -> str:
    """Absolute path of a netlist whose .subckt <cell> has cell.toml's port order."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"netlist {path} not found")
    text = path.read_text()
    if re.search(r"^\s*\.lib\b", text, re.I | re.M):
        raise SimError(f"{path} has .lib lines; the bench sets the corner libraries")
    ports = _subckt_ports(text, cell, path)
    if [p.upper() for p in ports] != [p.upper() for p in desc["ports"]]:
        raise SimError(f"{path}: .subckt {cell} ports {ports} differ from cell.toml {desc['ports']}")
    floating = floating_gates(text, cell, path)
    if floating:
        raise SimError(f"{path}: MOS gate with no DC path (floating) in {cell}: "
                       + ", ".join(floating))
    full = str(path.resolve())
    if re.search(r"\s", full):
        raise SimError(f"netlist path with white space: {full}")
    return full


# ------------------------------------------------------------- the plan
def plan(bias: dict, buf: dict, spec: dict, corner: str) -> dict:
    """Control-block text of every group, the names it prints, how to read them."""
    cs = conditions(spec, corner)
    nodes = stage_nodes(bias, buf, spec)
    mos = mos_devices(bias, buf, spec, nodes)
    t = times()
    (y, yn) = buf["outputs"]
    pairs = []                                  # (vector, device index)
    for i, d in enumerate(mos):
        for p, q in MOS_PAIRS:
            pairs.append((f"abs(v({d['nodes'][p]}) - v({d['nodes'][q]}))", i))
    groups: dict[str, tuple[list[str], list[str]]] = {}
    windowed = []                               # (name, state, device index, window)
    itail = "i(vsense_vss_dut)"
    for k in STATES:
        p = f"a{k}_"
        lines: list[str] = []
        names: list[str] = []

        def meas(name, body):
            lines.append(f"meas tran {p}{name} {body}")
            names.append(p + name)

        pl = "from={:.6g} to={:.6g}".format(*t["plateau"])
        meas("itail", f"AVG {itail} {pl}")
        meas("vbn", f"AVG v(vbn) {pl}")
        meas("y", f"AVG v({nodes['dut'][y]}) {pl}")
        meas("yn", f"AVG v({nodes['dut'][yn]}) {pl}")
        meas("icc_bias", f"AVG i(vsense_vcc_bias) {pl}")
        meas("icc_dut", f"AVG i(vsense_vcc_dut) {pl}")
        meas("i0", "MAX {} from={:.6g} to={:.6g}".format(itail, *t["windows"]["asleep"]))
        lines.append(f"let {p}dev_v = abs({itail} - {p}itail)")
        meas("idev", "MAX {}dev_v from={:.6g} to={:.6g}".format(p, *t["settled"]))
        meas("ioff", "MAX {} from={:.6g} to={:.6g}".format(itail, *t["off_tail"]))
        half = f"{0.5 * cs['vdd']:.6g}"
        meas("ts_up", f"WHEN v(sleep)={half} RISE=1")
        meas("ts_dn", f"WHEN v(sleep)={half} FALL=1")
        # t_in / t_off exist only where their crossing does (guards, see wake_guard/off_guard):
        # otherwise the flag is 0 and the time -1, which figures() does not read as a time.
        band, off = cs["band"], OFF_FRACTION
        lines.append(f"let {p}band = abs({itail} - {p}itail) - {band:.6g} * {p}itail")
        lines.append(f"let {p}off_level = {off:.6g} * {p}itail")
        lines += [f"let {p}wake_ok = 0", f"let {p}t_in = -1",
                  f"if {p}itail > 0",
                  f"if {p}i0 < {1 - band:.6g} * {p}itail",
                  f"if {p}idev < {SETTLED * band:.6g} * {p}itail",
                  f"let {p}wake_ok = 1",
                  "meas tran {}t_in WHEN {}band=0 FALL=LAST from={:.6g} to={:.6g}".format(
                      p, p, *t["windows"]["wake"]),
                  "end", "end", "end",
                  f"let {p}off_ok = 0", f"let {p}t_off = -1",
                  f"if {p}itail > 0",
                  f"if {p}ioff < {p}off_level",
                  f"let {p}off_ok = 1",
                  "meas tran {}t_off WHEN {}={}off_level FALL=LAST from={:.6g} to={:.6g}".format(
                      p, itail, p, *t["windows"]["off"]),
                  "end", "end"]
        names += [p + n for n in ("wake_ok", "t_in", "off_ok", "t_off")]
        for j, (vec, i) in enumerate(pairs):
            lines.append(f"let {p}m{j} = {vec}")
            for w in WINDOWS:
                t0, t1 = t["windows"][w]
                meas(f"m{j}_{w}", f"MAX {p}m{j} from={t0:.6g} to={t1:.6g}")
                windowed.append((f"{p}m{j}_{w}", k, i, w))
        groups[f"a{k}"] = (lines, names)
    sb = {"sb_vbn": "v(vbn)", "sb_itail": itail}
    for cell in STAGES:
        sb[f"sb_icc_{cell}"] = f"i(vsense_vcc_{cell})"
        sb[f"sb_idd_{cell}"] = f"i(vsense_vdd_{cell})"
    groups["sb"] = ([f"let {n} = {e}" for n, e in sb.items()], list(sb))
    op_nodes = sorted({n for d in mos for n in d["nodes"].values()})
    for g in OFF_GROUPS:
        names = [f"{g}_n{i}" for i in range(len(op_nodes))]
        groups[g] = ([f"let {n} = v({node})" for n, node in zip(names, op_nodes)], names)
    return {"settings": cs, "nodes": nodes, "mos": mos, "pairs": pairs, "groups": groups,
            "windowed": windowed, "op_nodes": op_nodes, "times": t,
            "names": [n for _, names in groups.values() for n in names]}


def instance(stage: str, cell: str, ports: list[str], nodes: dict) -> str:
    return f"{STAGES[stage]} " + " ".join(nodes[stage][p] for p in ports) + f" {cell}"


def make_deck(bias_netlist: Path, buf_netlist: Path, corner: str, spec: dict,
              bias: dict, buf: dict) -> tuple[str, dict]:
    pl = plan(bias, buf, spec, corner)
    cs, nodes = pl["settings"], pl["nodes"]
    t = pl["times"]
    a, an = buf["inputs"]
    hi, lo = cs["vcc"], cs["vcc"] - cs["swing"]
    g = pl["groups"]
    values = {
        "bias_cell": BIAS_CELL, "buf_cell": BUF_CELL, "corner": corner,
        "mos": cs["mos"], "hbt": cs["hbt"], "res": cs["res"], "temp": f"{cs['temp']:.6g}",
        "bias_netlist": check_netlist(bias_netlist, BIAS_CELL, bias),
        "buf_netlist": check_netlist(buf_netlist, BUF_CELL, buf),
        "vcc": f"{cs['vcc']:.6g}", "vdd": f"{cs['vdd']:.6g}",
        "sleep_plan": f"{SLEEP0_S * 1e9:g} ns low, {SLEEP_EDGE_S * 1e12:g} ps edges, "
                      f"{AWAKE_S * 1e9:g} ns high, {ASLEEP_S * 1e9:g} ns low",
        "standby_gmin": f"{STANDBY_GMIN:.6g}", "sleep_pwl": sleep_pwl(cs["vdd"]),
        "in_p": nodes["dut"][a], "in_n": nodes["dut"][an],
        "in_p_1": f"{hi:.6g}", "in_n_1": f"{lo:.6g}", "in_p_0": f"{lo:.6g}", "in_n_0": f"{hi:.6g}",
        "bias_instance": instance("bias", BIAS_CELL, bias["ports"], nodes),
        "dut_instance": instance("dut", BUF_CELL, buf["ports"], nodes),
        "load_instance": instance("load", BUF_CELL, buf["ports"], nodes),
        "tstep": f"{TSTEP_S:.6g}", "tstop": f"{t['stop']:.6g}", "tmaxstep": f"{TMAXSTEP_S:.6g}",
        "measures_a1": "\n".join(g["a1"][0]), "measures_a0": "\n".join(g["a0"][0]),
    }
    for name in ("sb",) + OFF_GROUPS:
        values[f"lets_{name}"] = "\n".join(g[name][0])
    for name in ("a1", "a0", "sb") + OFF_GROUPS:
        values[f"prints_{name}"] = "\n".join(f"print {n}" for n in g[name][1])
    return fill_template(TEMPLATE.read_text(), values), pl


# ------------------------------------------------------------- figures
def greatest(values: dict):
    """(key, value) of the largest finite value; raises on none or a non-finite one."""
    if not values:
        raise SimError("no values")
    for k, v in values.items():
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise SimError(f"{k}: not a finite number: {v!r}")
    k = max(values, key=lambda x: values[x])
    return k, values[k]


def least(values: dict):
    """(key, value) of the smallest finite value."""
    k, _ = greatest({x: -v for x, v in values.items()})
    return k, values[k]


def _span(dt: float, limit: float, what: str) -> float:
    if not 0 < dt < limit:
        raise SimError(f"{what} = {dt:.4g} s is not within (0, {limit:.4g}) s")
    return dt


def wake_reason(values: dict, p: str, cs: dict) -> str:
    """Why the deck measured no wake time (its guard: awake plateau > 0, asleep
    current below the band, settled within SETTLED x band)."""
    it = values[p + "itail"]
    return (f"no wake time: awake tail current {it:.4g} A, asleep {values[p + 'i0']:.4g} A, "
            f"moving by {values[p + 'idev']:.4g} A over the second half of the awake window "
            f"(band {cs['band']:g}, settled within {SETTLED * cs['band']:g} of the plateau)")


def off_reason(values: dict, p: str, cs: dict) -> str:
    """Why the deck measured no off time (its guard: awake plateau > 0 and the
    tail current below OFF_FRACTION of it over the second half of the asleep window)."""
    return (f"no off time: tail current {values[p + 'ioff']:.4g} A over the second half of the "
            f"asleep window, not below {OFF_FRACTION:g} x the awake {values[p + 'itail']:.4g} A")


def figures(values: dict, pl: dict) -> dict:
    """The figure dict from the parsed values of one corner's deck."""
    cs, mos = pl["settings"], pl["mos"]
    states, unmeasured = {}, {}
    for k in STATES:
        p = f"a{k}_"
        itail = values[p + "itail"]
        st = {"VBN": values[p + "vbn"], "Y": values[p + "y"], "YN": values[p + "yn"],
              "itail": itail, "icc_bias": values[p + "icc_bias"], "icc_dut": values[p + "icc_dut"]}
        for fig, flag, t_name, t_from, limit, why in (
                ("t_wake_s", "wake_ok", "t_in", "ts_up", 0.5 * AWAKE_S, wake_reason),
                ("t_off_s", "off_ok", "t_off", "ts_dn", 0.5 * ASLEEP_S, off_reason)):
            ok = values[p + flag]
            if ok == 1:
                st[fig] = _span(values[p + t_name] - values[p + t_from], limit, f"A={k} {fig}")
            elif ok == 0:
                st[fig] = None
                unmeasured.setdefault(fig, []).append(f"A={k}: " + why(values, p, cs))
            else:
                raise SimError(f"{p}{flag} = {ok!r}, not 0 or 1")
        states[f"A={k}"] = st
    mos_v: dict[str, float] = {}
    for name, k, i, w in pl["windowed"]:
        key = f"{mos[i]['key']}@{w},A={k}"
        mos_v[key] = max(values[name], mos_v.get(key, -math.inf))
    oxide = {d["key"]: d["oxide"] for d in mos}

    def by_oxide(per_key: dict) -> tuple[dict, dict]:
        """({oxide: greatest V}, {oxide: its key}) over the oxides present."""
        v, at = {}, {}
        for ox in sorted(set(oxide.values())):
            at[ox], v[ox] = greatest({k: x for k, x in per_key.items()
                                      if oxide[k.split("@")[0]] == ox})
        return v, at

    off = {}
    for g in OFF_GROUPS:
        v = {node: values[f"{g}_n{i}"] for i, node in enumerate(pl["op_nodes"])}
        off[g] = {f"{d['key']}@{g}": max(abs(v[d["nodes"][p]] - v[d["nodes"][q]])
                                         for p, q in MOS_PAIRS) for d in mos}
    vdd_off, vdd_off_at = by_oxide(off["vdd_off"])
    vcc_off, vcc_off_at = by_oxide({**off["vcc_off_s0"], **off["vcc_off_s1"]})
    awake, awake_at = by_oxide(mos_v)
    sb = {c: (values[f"sb_icc_{c}"], values[f"sb_idd_{c}"]) for c in STAGES}
    icc = sum(a for a, _ in sb.values())
    idd = sum(b for _, b in sb.values())
    if not icc > 0:
        raise SimError(f"standby CML-supply current {icc:.4g} A is not positive")
    if not idd >= 0:
        raise SimError(f"standby CMOS-supply current {idd:.4g} A is negative")
    st = list(states.values())
    return {
        "states": states,
        "vbn_awake_V": sum(s["VBN"] for s in st) / len(st),
        "itail_awake_A": sum(s["itail"] for s in st) / len(st),
        "swing_min_V": least({n: abs(s["Y"] - s["YN"]) for n, s in states.items()})[1],
        "vbn_sleep_V": values["sb_vbn"], "itail_sleep_A": values["sb_itail"],
        "istandby_vcc_A": icc, "istandby_vdd_A": idd, "istandby_A": icc + idd,
        "istandby_cell_A": {"vcc": sb["bias"][0], "vdd": sb["bias"][1],
                            "all": sb["bias"][0] + sb["bias"][1]},
        "t_wake_s": _greatest_time(states, "t_wake_s"),
        "t_off_s": _greatest_time(states, "t_off_s"),
        "unmeasured": {k: "; ".join(v) for k, v in unmeasured.items()},
        "mos_v_V": mos_v, "mos_max_at": awake_at,
        **{f"mos_{ox}_max_V": x for ox, x in awake.items()},
        "mos_supply_off_V": {"vdd_off": vdd_off, "vcc_off": vcc_off},
        "mos_supply_off_at": {"vdd_off": vdd_off_at, "vcc_off": vcc_off_at},
        "icc_awake_A": {"bias": sum(s["icc_bias"] for s in st) / len(st),
                        "dut": sum(s["icc_dut"] for s in st) / len(st)},
    }


def _greatest_time(states: dict, fig: str):
    """Greatest of the states' times; None when a state has none (see "unmeasured")."""
    v = {n: s[fig] for n, s in states.items()}
    return None if any(x is None for x in v.values()) else greatest(v)[1]


# ------------------------------------------------------------- running
def run_corner(bias_netlist: Path, buf_netlist: Path, corner: str, spec: dict,
               run_dir: Path) -> dict:
    """Simulate the bias cell with one cml_buf_x1 tail at one corner; return its figures.

    Writes run_dir/bias_<corner>.sp and its log run_dir/bias_<corner>.log."""
    bias = load_cell(BIAS_CELL, spec)
    buf = load_cell(BUF_CELL, spec)
    deck, pl = make_deck(Path(bias_netlist), Path(buf_netlist), corner, spec, bias, buf)
    ngspice = find_ngspice()
    run_dir = prepare_run_dir(run_dir)
    log = run_deck(ngspice, run_dir, f"bias_{corner}", deck)
    return figures(parse_measurements(log, pl["names"]), pl)


def figures_from_log(text: str, corner: str, spec: dict) -> dict:
    """Figures from the text of a log (or a measurement block trimmed from one)."""
    bias = load_cell(BIAS_CELL, spec)
    buf = load_cell(BUF_CELL, spec)
    pl = plan(bias, buf, spec, corner)
    return figures(parse_measurements(text, pl["names"]), pl)
