"""ngspice bench of a node-bridge CML cell: two decks per corner.

The deck is made from the template benches/cml_stage.sp: the DUT netlist is
driven by an ideal differential source (high = the CML supply, low = supply
minus the spec's swing), loaded by a second instance of the same subcircuit
whose outputs are open, and biased from a diode-connected reference nmos of the
tail device's size fed by the spec's tail current.  All figures come from
ngspice `meas` commands in the deck's control block; their printed values are
parsed strictly (see parse_measurements): anything missing, failed or garbled
raises, nothing is ever read as zero.

A second deck from the same template, the standby deck, runs one DC
operating point with the bias off (see istandby_A below); it has its own log
and is parsed with the same parse_measurements.

Figures returned by run_corner (SI units):
  states        {"A=1": {"Y", "YN", "TAIL", "itail"}, "A=0": {...}}: averages
                over a settled plateau (the second half of the second bit of a
                two-bit run that starts at an input edge)
  swing_min_V   least |V(Y) - V(YN)| of the two plateaus
  vbc_V, vce_V  {"<stage>.<device>@<state>": V}: VBC = V(B) - V(C) and
                VCE = V(C) - V(E) of every HBT of DUT and load; each is the
                MAXIMUM over the whole transient while the input is in that
                state (from the input edge entering the state to the next edge,
                so edges and overshoot are included), not a plateau value
  mos_v_V       same keys for each tail nmos: the greatest |V| of the pairs GS,
                GD, DS, GB, DB, SB over the same windows (bulk = the ground net)
  itail_A       DUT tail current (0 V source in its ground), mean of the plateaus
  power_W       CML supply x DUT supply current (0 V source), mean of the plateaus
  vbc_max_V, vce_max_V, mos_max_V
                the greatest value of vbc_V, vce_V, mos_v_V over all their keys
  istandby_A    DUT supply current with the bias off (standby deck): the
                current of the same 0 V source in the DUT's CML supply lead
                as for power_W, from a DC operating point at the corner's
                temperature and supply, with VBN of DUT and load held at the
                ground net by a 0 V source (no reference mirror) and the
                input held in the state A=1 (first input high).  Sign:
                ngspice counts a voltage source's current positive from its
                + node through the source to its - node; the sense source
                runs from the supply (+) to the DUT pin (-), so a positive
                value is current from the supply into the DUT, the same sign
                as the current behind power_W; it is used as printed, not
                converted.  Leakage only (pA to nA); zero, negative or
                non-finite raises SimError, as does VBN off the ground net.
                This op alone runs with gmin = STANDBY_GMIN (see there).
  tpd_rise_s    input V(A)-V(AN) zero crossing to output V(Y)-V(YN) zero
                crossing, output going up; tpd_fall_s the same, output going
                down (both differential)
  trise_s       SINGLE-ENDED 20-80 % rise of V(Y), Y = the first of the cell's
                outputs, between the low and the high plateau of V(Y) itself
                (its averages in "states"), at the edge where Y rises;
                tfall_s the 80-20 % fall of V(Y) at the edge where Y falls.
                The differential edges of a symmetric cell are alike while
                the single-ended rise and fall of one leg can differ
                severalfold; a user of one output leg sees the single-ended
                ones.  Each must lie between 0 and one bit period, else
                SimError.

The spec is the dict of nodebridge.spec.load_spec() (numbers already floats in
V, A, C) and the cell description comes from nodebridge.spec.load_cell (sizes
in um as floats).
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from nodebridge.spec import kit_file, load_cell

REPO = Path(__file__).resolve().parents[1]
TEMPLATE = REPO / "benches" / "cml_stage.sp"

# Fixed stimulus: 1 ns per bit, 10 ps edges, no randomness.
BITS = (0, 0, 1, 1, 0, 0, 1, 0)
BIT_PERIOD = 1e-9
EDGE = 10e-12
TSTEP = 1e-12
TMAXSTEP = 2e-12
TIMEOUT_S = 900
VBE_GUESS = 0.85         # V, starting guesses for .nodeset only
VGS_GUESS = 0.75          # generous; reaching it is a failure
STAGES = ("dut", "load")
HBT_MODELS = ("npn13G2",)
MOS_MODELS = ("sg13_lv_nmos",)
MOS_PAIRS = (("G", "S"), ("G", "D"), ("D", "S"), ("G", "B"), ("D", "B"), ("S", "B"))
STANDBY_BIT = 1           # input state held in the standby deck (A=1)
# GMIN (S) of the standby op only; the bench deck keeps ngspice's default
# (1e-12 S).  GMIN is a conductance ngspice puts in parallel with device
# junctions; at the default it is not negligible next to leakage: on the
# extracted cml_buf_x1 at the fast corner the standby current was 2.000e-10 A
# with the default and 1.944e-10 A with 1e-15 S (typical: 1.3300e-09 A and
# 1.3248e-09 A); going from 1e-15 S to 1e-18 S changed it by less than 0.003 %.
STANDBY_GMIN = 1e-15
STANDBY_VBN_TOL_V = 1e-9  # VBN of the standby op must sit on the ground net within this

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimError(RuntimeError):
    """The bench could not produce a figure."""


# ---------------------------------------------------------------- spec access
def number(value, what: str) -> float:
    """A finite float from the loaded spec or cell (nodebridge.spec converts
    "<number> <unit>" to floats); anything else raises SimError."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise SimError(f"{what} = {value!r} is not a number: pass the spec of "
                       "nodebridge.spec.load_spec()")
    return float(value)


def corner_settings(spec: dict, corner: str) -> dict:
    """Corner libraries and the numbers the deck needs (V, A, degrees C)."""
    s = spec["supply"]
    c = s["corners"][corner]
    return {"mos": c["mos"], "hbt": c["hbt"], "res": c["res"],
            "temp": number(c["temp"], f"corners.{corner}.temp"),
            "vcc": number(c["cml_supply"], f"corners.{corner}.cml_supply"),
            "itail": number(s["cml"]["tail_current"], "cml.tail_current"),
            "swing": number(s["cml"]["swing"], "cml.swing")}


# ------------------------------------------------------------ cell structure
def output_polarity(desc: dict) -> int:
    """+1 when outputs[0] follows inputs[0] (buffer), -1 when it inverts."""
    (a, an), (y, yn) = desc["inputs"], desc["outputs"]
    f = {k: v.replace(" ", "") for k, v in desc["function"].items()}
    if f.get(y) == a and f.get(yn) == "!" + a:
        return 1
    if f.get(y) == "!" + a and f.get(yn) == a:
        return -1
    raise SimError(f"function {desc['function']} is not a one-input differential CML function")


def stage_nodes(desc: dict, spec: dict) -> dict:
    """For each stage, subckt net name -> bench node name."""
    nets = spec["supply"]["nets"]
    (a, an), (y, yn) = desc["inputs"], desc["outputs"]
    known = {a, an, y, yn, desc["bias"], nets["cml"], nets["ground"]}
    if set(desc["ports"]) != known or len(desc["ports"]) != len(known):
        raise SimError(f"ports {desc['ports']} are not inputs, outputs, bias and supplies")
    common = {desc["bias"]: "vbn"}
    dut = {a: a.lower(), an: an.lower(), y: y.lower(), yn: yn.lower(),
           nets["cml"]: "vcc_dut", nets["ground"]: "vss_dut", **common}
    load = {a: y.lower(), an: yn.lower(), y: "load_" + y.lower(), yn: "load_" + yn.lower(),
            nets["cml"]: "vcc", nets["ground"]: "vss_load", **common}
    out = {}
    for stage, m in (("dut", dut), ("load", load)):
        for inner in desc.get("internal", []):
            m[inner] = f"x{stage}.{inner.lower()}"
        out[stage] = m
    return out


def device_terminals(desc: dict, spec: dict) -> dict:
    """{"hbt": {name: {C,B,E}}, "mos": {name: {D,G,S,B}}} as subckt net names."""
    ground = spec["supply"]["nets"]["ground"]
    hbt, mos = {}, {}
    for name, dev in desc["devices"].items():
        if dev["model"] in HBT_MODELS:
            hbt[name] = {t: dev["nets"][t] for t in ("C", "B", "E")}
        elif dev["model"] in MOS_MODELS:
            mos[name] = {t: dev["nets"][t] for t in ("D", "G", "S")}
            mos[name]["B"] = dev["nets"].get("B", ground)
    if not hbt or not mos:
        raise SimError("cell has no npn13G2 or no sg13_lv_nmos device")
    return {"hbt": hbt, "mos": mos}


def tail_mos_params(desc: dict) -> str:
    mos = [d for d in desc["devices"].values() if d["model"] in MOS_MODELS]
    if len(mos) != 1:
        raise SimError(f"expected one tail nmos, found {len(mos)}")
    d = mos[0]
    um = 1e-6   # nodebridge.spec.load_cell gives sizes in um
    return (f"w={number(d['w'], 'w') * um:.6g} l={number(d['l'], 'l') * um:.6g} "
            f"ng={int(d.get('ng', 1))}")


def subckt_ports(netlist_text: str, cell: str) -> list[str]:
    """Port names of `.subckt <cell>` in a netlist (continuation lines joined)."""
    joined = re.sub(r"\n\+", " ", netlist_text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [w for w in words[2:] if "=" not in w]
    raise SimError(f"no .subckt {cell} in the DUT netlist")


def check_dut(dut: Path, cell: str, desc: dict) -> None:
    text = Path(dut).read_text()
    if re.search(r"^\s*\.lib\b", text, re.I | re.M):
        raise SimError(f"{dut} has .lib lines; the bench sets the corner libraries")
    ports = subckt_ports(text, cell)
    if [p.upper() for p in ports] != [p.upper() for p in desc["ports"]]:
        raise SimError(f"{dut}: .subckt {cell} ports {ports} differ from cell.toml {desc['ports']}")


# ------------------------------------------------------------------ stimulus
def runs(bits=BITS, period=BIT_PERIOD) -> list[tuple[int, float, float]]:
    """(value, start, end) of each run of equal bits."""
    out, start = [], 0
    for i in range(1, len(bits) + 1):
        if i == len(bits) or bits[i] != bits[start]:
            out.append((bits[start], start * period, i * period))
            start = i
    return out


def plateau(value: int, bits=BITS, period=BIT_PERIOD) -> tuple[float, float]:
    """Settled window: last bit of the first run (>= 2 bits) of value after an edge."""
    for v, t0, t1 in runs(bits, period):
        if v == value and t0 > 0 and t1 - t0 >= 2 * period - 1e-18:
            return t1 - 0.5 * period, t1 - 0.05 * period
    raise SimError(f"bit pattern has no settled run of {value}")


def first_edge(rising: bool, bits=BITS, period=BIT_PERIOD) -> float:
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1] and bool(bits[i]) == rising:
            return i * period
    raise SimError("bit pattern lacks an edge")


def pwl(levels: tuple[float, float], bits=BITS, period=BIT_PERIOD, edge=EDGE) -> str:
    """PWL points for a source at levels[bit]."""
    pts = [(0.0, levels[bits[0]])]
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1]:
            t = i * period
            pts += [(t, levels[bits[i - 1]]), (t + edge, levels[bits[i]])]
    pts.append((len(bits) * period, levels[bits[-1]]))
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)


# ---------------------------------------------------------------- the deck
def fill_template(template: str, values: dict) -> str:
    """Replace every {{key}}; a missing or an unused key raises."""
    keys = set(re.findall(r"\{\{(\w+)\}\}", template))
    if keys != set(values):
        raise SimError(f"template keys {sorted(keys)} != values {sorted(values)}")
    for k, v in values.items():
        template = template.replace("{{" + k + "}}", str(v))
    return template


def _v(node: str) -> str:
    return f"v({node})"


def measure_plan(desc: dict, spec: dict, corner: str) -> dict:
    """Control-block lines and the names they print, plus how to read them back."""
    cs = corner_settings(spec, corner)
    nodes = stage_nodes(desc, spec)
    devs = device_terminals(desc, spec)
    pol = output_polarity(desc)
    (a, an), (y, yn) = desc["inputs"], desc["outputs"]
    d = nodes["dut"]
    lines = [f"let din = {_v(d[a])} - {_v(d[an])}",
             f"let dout = {_v(d[y])} - {_v(d[yn])}"]
    names: list[str] = []

    def meas(name: str, body: str) -> None:
        lines.append(f"meas tran {name} {body}")
        names.append(name)

    # plateau levels
    level_nodes = {n: d[n] for n in [y, yn] + list(desc.get("internal", []))}
    for val in (1, 0):
        t0, t1 = plateau(val)
        win = f"from={t0:.6g} to={t1:.6g}"
        for net, node in level_nodes.items():
            meas(f"s{val}_{net.lower()}", f"AVG {_v(node)} {win}")
        meas(f"s{val}_itail", f"AVG i(vsense_vss) {win}")
        meas(f"s{val}_icc", f"AVG i(vsense_vcc) {win}")

    # Delays (differential) and 20-80 % edges (single-ended, of V(Y) between
    # its own plateaus).  Y goes up at the input edge of the same direction
    # for a buffer, at the opposite one for an inverting cell.
    hi, lo = (1, 0) if pol > 0 else (0, 1)
    ylo, yhi = f"s{lo}_{y.lower()}", f"s{hi}_{y.lower()}"
    lines.append(f"let y20 = {ylo} + 0.2 * ({yhi} - {ylo})")
    lines.append(f"let y80 = {ylo} + 0.8 * ({yhi} - {ylo})")
    for out_dir, tag in (("RISE", "up"), ("FALL", "dn")):
        in_rising = (out_dir == "RISE") == (pol > 0)
        td = first_edge(in_rising) - 0.5 * BIT_PERIOD
        in_dir = "RISE" if in_rising else "FALL"
        meas(f"tpd_{tag}", f"TRIG din VAL=0 {in_dir}=1 TD={td:.6g} "
                           f"TARG dout VAL=0 {out_dir}=1 TD={td:.6g}")
        meas(f"ty20_{tag}", f"WHEN {_v(d[y])}=$&y20 {out_dir}=1 TD={td:.6g}")
        meas(f"ty80_{tag}", f"WHEN {_v(d[y])}=$&y80 {out_dir}=1 TD={td:.6g}")

    # device voltages, maximum per state window
    windows = runs()
    tstop = len(BITS) * BIT_PERIOD
    vectors = {}   # vector -> (figure, key)
    state_name = {v: f"{a}={v}" for v in (1, 0)}
    for stage in STAGES:
        n = nodes[stage]
        for q, t in devs["hbt"].items():
            for fig, (p, m) in (("vbc_V", ("B", "C")), ("vce_V", ("C", "E"))):
                vec = f"{fig[:3]}_{stage}_{q.lower()}"
                lines.append(f"let {vec} = {_v(n[t[p]])} - {_v(n[t[m]])}")
                vectors[vec] = (fig, f"{stage}.{q}")
        for mname, t in devs["mos"].items():
            for p, m in MOS_PAIRS:
                vec = f"mos_{stage}_{mname.lower()}_{p.lower()}{m.lower()}"
                lines.append(f"let {vec} = abs({_v(n[t[p]])} - {_v(n[t[m]])})")
                vectors[vec] = ("mos_v_V", f"{stage}.{mname}")
    windowed = []  # (meas name, figure, key@state)
    for vec, (fig, key) in vectors.items():
        for k, (val, t0, t1) in enumerate(windows):
            name = f"{vec}_w{k}"
            to = min(t1, tstop)
            meas(name, f"MAX {vec} from={t0:.6g} to={to:.6g}")
            windowed.append((name, fig, f"{key}@{state_name[val]}"))
    return {"lines": lines, "names": names, "windowed": windowed, "polarity": pol,
            "level_nets": list(level_nodes), "state_name": state_name,
            "settings": cs, "nodes": nodes}


def nodeset(desc: dict, nodes: dict, cs: dict, pol: int) -> str:
    """Starting guess of the operating point: outputs of both stages at the
    levels of the first bit of the pattern, the bias and the inner nodes near
    their values (without them the fast corner at -40 C needs gmin stepping)."""
    y, yn = desc["outputs"]
    high_y = (BITS[0] == 1) == (pol > 0)
    vy = cs["vcc"] if high_y else cs["vcc"] - cs["swing"]
    vyn = cs["vcc"] - cs["swing"] if high_y else cs["vcc"]
    parts = [f"v(vbn)={VGS_GUESS:.6g}"]
    for stage in STAGES:
        parts.append(f"v({nodes[stage][y]})={vy:.6g}")
        parts.append(f"v({nodes[stage][yn]})={vyn:.6g}")
        for inner in desc.get("internal", []):          # the emitters, one vBE below the input high
            parts.append(f"v({nodes[stage][inner]})={cs['vcc'] - VBE_GUESS:.6g}")
    return " ".join(parts)


def instance(stage: str, cell: str, ports: list[str], nodes: dict) -> str:
    return f"x{stage} " + " ".join(nodes[stage][p] for p in ports) + f" {cell}"


def standby_plan(desc: dict, spec: dict, corner: str) -> dict:
    """Control-block lines of the standby deck (after its `op`) and the names
    they print: sb_icc = DUT supply current, sb_vbn = V(VBN) (must be 0)."""
    nodes = stage_nodes(desc, spec)
    lines = ["let sb_icc = i(vsense_vcc)",
             f"let sb_vbn = {_v(nodes['dut'][desc['bias']])}"]
    return {"lines": lines, "names": ["sb_icc", "sb_vbn"],
            "settings": corner_settings(spec, corner), "nodes": nodes,
            "polarity": output_polarity(desc)}


def standby_current(values: dict) -> float:
    """istandby_A from the parsed values of the standby deck; raises SimError
    on a missing or non-finite value, VBN off the ground net, or a current
    that is not > 0 (positive = from the supply into the DUT, as printed)."""
    for name in ("sb_icc", "sb_vbn"):
        if name not in values or not math.isfinite(values[name]):
            raise SimError(f"standby measurement {name} missing or not finite")
    if abs(values["sb_vbn"]) > STANDBY_VBN_TOL_V:
        raise SimError(f"standby V(VBN) = {values['sb_vbn']:.4g} V, not on the ground net")
    i = values["sb_icc"]
    if not i > 0:
        raise SimError(f"standby supply current {i:.4g} A is not positive")
    return float(i)


def fill_deck(dut: Path, cell: str, corner: str, desc: dict, plan: dict, standby: bool) -> str:
    """The bench deck (standby False) or the standby deck from the template."""
    cs, nodes = plan["settings"], plan["nodes"]
    a, an = desc["inputs"]
    levels_p = (cs["vcc"] - cs["swing"], cs["vcc"])    # V(A) at bit 0, bit 1
    levels_n = (cs["vcc"], cs["vcc"] - cs["swing"])
    dut_path = str(Path(dut).resolve())
    if re.search(r"\s", dut_path):
        raise SimError(f"DUT path with white space: {dut_path}")
    values = {
        "cell": cell, "corner": corner,
        "mos": cs["mos"], "hbt": cs["hbt"], "res": cs["res"],
        "dut": dut_path, "temp": f"{cs['temp']:.6g}",
        "vcc": f"{cs['vcc']:.6g}", "itail": f"{cs['itail']:.6g}",
        "mos_params": tail_mos_params(desc),
        "bits": "".join(map(str, BITS)), "bit_period": f"{BIT_PERIOD:.6g}",
        "in_p": nodes["dut"][a], "in_n": nodes["dut"][an],
        "pwl_p": pwl(levels_p), "pwl_n": pwl(levels_n),
        "deck": "standby" if standby else "bench",
        "bench": "*" if standby else "", "standby": "" if standby else "*",
        "held_state": f"{a}={STANDBY_BIT}",
        "held_p": f"{levels_p[STANDBY_BIT]:.6g}", "held_n": f"{levels_n[STANDBY_BIT]:.6g}",
        "standby_gmin": f"{STANDBY_GMIN:.6g}",
        "dut_instance": instance("dut", cell, desc["ports"], nodes),
        "load_instance": instance("load", cell, desc["ports"], nodes),
        "nodeset": nodeset(desc, nodes, cs, plan["polarity"]),
        "tstep": f"{TSTEP:.6g}", "tstop": f"{len(BITS) * BIT_PERIOD:.6g}",
        "tmaxstep": f"{TMAXSTEP:.6g}",
        "measures": "\n".join(plan["lines"]),
        "prints": "\n".join(f"print {n}" for n in plan["names"]),
    }
    return fill_template(TEMPLATE.read_text(), values)


def make_deck(dut: Path, cell: str, corner: str, spec: dict, desc: dict) -> tuple[str, dict]:
    """The transient bench deck and its measure plan."""
    plan = measure_plan(desc, spec, corner)
    return fill_deck(dut, cell, corner, desc, plan, standby=False), plan


def make_standby_deck(dut: Path, cell: str, corner: str, spec: dict,
                      desc: dict) -> tuple[str, dict]:
    """The standby deck (bias off, DC operating point) and its plan."""
    plan = standby_plan(desc, spec, corner)
    return fill_deck(dut, cell, corner, desc, plan, standby=True), plan


# ------------------------------------------------------------------ parsing
_BAD_LINE = re.compile(r"^\s*error\b|\bfailed\b|timestep too small|simulation\(s\) aborted"
                       r"|no such vector|not available", re.I)


def parse_measurements(text: str, expected: list[str]) -> dict:
    """Values printed between NB_BEGIN and NB_END as `name = number`.

    Raises SimError on an ngspice error or failed measurement anywhere in the
    text, a missing block, a line in the block that is not `name = number`, a
    non-finite value, a duplicate, an unexpected or a missing name."""
    for line in text.splitlines():
        if _BAD_LINE.search(line):
            raise SimError(f"ngspice reported: {line.strip()}")
    lines = [ln.strip() for ln in text.splitlines()]
    if lines.count("NB_BEGIN") != 1 or lines.count("NB_END") != 1:
        raise SimError("measurement block NB_BEGIN/NB_END missing or repeated")
    i0, i1 = lines.index("NB_BEGIN"), lines.index("NB_END")
    if i1 < i0:
        raise SimError("NB_END before NB_BEGIN")
    want = {n.lower() for n in expected}
    out: dict[str, float] = {}
    for line in lines[i0 + 1:i1]:
        if not line:
            continue
        m = re.fullmatch(rf"(\w+)\s*=\s*({_NUMBER})", line)
        if not m:
            raise SimError(f"unparsed line in measurement block: {line!r}")
        name, value = m.group(1).lower(), float(m.group(2))
        if not math.isfinite(value):
            raise SimError(f"{name} is not finite: {line!r}")
        if name in out:
            raise SimError(f"{name} printed twice")
        if name not in want:
            raise SimError(f"unexpected measurement {name}")
        out[name] = value
    missing = sorted(want - set(out))
    if missing:
        raise SimError(f"missing measurements: {missing}")
    return out


def edge_time(t_from: float, t_to: float, what: str) -> float:
    """t_to - t_from, which must lie in (0, one bit period); else SimError."""
    dt = t_to - t_from
    if not 0 < dt < BIT_PERIOD:
        raise SimError(f"{what} = {dt:.4g} s is not within (0, {BIT_PERIOD:g}) s: "
                       "the 20 % and 80 % crossings are not of one edge")
    return dt


def figures(values: dict, plan: dict, desc: dict) -> dict:
    """Assemble the figure dict from parsed measurement values."""
    y, yn = desc["outputs"]
    cs = plan["settings"]
    states = {}
    for val in (1, 0):
        st = {net: values[f"s{val}_{net.lower()}"] for net in plan["level_nets"]}
        st["itail"] = values[f"s{val}_itail"]
        states[plan["state_name"][val]] = st
    dev: dict[str, dict] = {"vbc_V": {}, "vce_V": {}, "mos_v_V": {}}
    for name, fig, key in plan["windowed"]:
        v = values[name]
        dev[fig][key] = max(v, dev[fig].get(key, -math.inf))
    icc = [values["s1_icc"], values["s0_icc"]]
    return {
        "states": states,
        "swing_min_V": min(abs(s[y] - s[yn]) for s in states.values()),
        "vbc_V": dev["vbc_V"], "vce_V": dev["vce_V"], "mos_v_V": dev["mos_v_V"],
        "vbc_max_V": max(dev["vbc_V"].values()),
        "vce_max_V": max(dev["vce_V"].values()),
        "mos_max_V": max(dev["mos_v_V"].values()),
        "itail_A": (values["s1_itail"] + values["s0_itail"]) / 2,
        "power_W": cs["vcc"] * sum(icc) / 2,
        "tpd_rise_s": values["tpd_up"], "tpd_fall_s": values["tpd_dn"],
        "trise_s": edge_time(values["ty20_up"], values["ty80_up"], "trise_s"),
        "tfall_s": edge_time(values["ty80_dn"], values["ty20_dn"], "tfall_s"),
    }


# ------------------------------------------------------------------- running
def spiceinit() -> Path:
    return kit_file("libs.tech", "ngspice", ".spiceinit")


def run_deck(ngspice: str, run_dir: Path, stem: str, deck: str) -> str:
    """Write run_dir/<stem>.sp, run ngspice in batch mode with the log
    run_dir/<stem>.log and return the log text; raises SimError on a timeout,
    a non-zero exit or a missing log."""
    deck_path = run_dir / f"{stem}.sp"
    log_path = run_dir / f"{stem}.log"
    deck_path.write_text(deck)
    if log_path.exists():
        log_path.unlink()
    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        proc = subprocess.run([ngspice, "-b", deck_path.name, "-o", log_path.name],
                              cwd=run_dir, env=env, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as e:
        raise SimError(f"ngspice timed out after {TIMEOUT_S} s on {deck_path}") from e
    if proc.returncode != 0:
        raise SimError(f"ngspice exit {proc.returncode} on {deck_path}: {proc.stderr[-2000:]}")
    if not log_path.is_file():
        raise SimError(f"ngspice wrote no log {log_path}")
    return log_path.read_text(errors="replace")


def run_corner(dut: Path, cell: str, corner: str, spec: dict, run_dir: Path) -> dict:
    """Simulate the DUT netlist at one corner; return its figures.

    Runs the bench deck <cell>_<corner>.sp, then the standby deck
    <cell>_<corner>_standby.sp, each with its own log in run_dir.
    spec is the dict of nodebridge.spec.load_spec(); the cell description is
    read with nodebridge.spec.load_cell(cell, spec)."""
    desc = load_cell(cell, spec)
    check_dut(Path(dut), cell, desc)
    deck, plan = make_deck(Path(dut), cell, corner, spec, desc)
    sb_deck, sb_plan = make_standby_deck(Path(dut), cell, corner, spec, desc)
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SimError("ngspice not found")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit(), run_dir / ".spiceinit")
    values = parse_measurements(run_deck(ngspice, run_dir, f"{cell}_{corner}", deck),
                                plan["names"])
    out = figures(values, plan, desc)
    sb_values = parse_measurements(
        run_deck(ngspice, run_dir, f"{cell}_{corner}_standby", sb_deck), sb_plan["names"])
    out["istandby_A"] = standby_current(sb_values)
    return out
