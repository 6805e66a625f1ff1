"""ngspice bench of the CML-kind cells cml_buf_x1 and ecl_buf_x1, per corner.

Benches (template benches/cml_stage.sp, shared helpers in nodebridge.sim):
  cml_buf_x1  ideal differential input (high = the corner's CML supply, low =
              supply - cml.swing) -> DUT -> LOAD (one identical cml_buf_x1,
              outputs open).
  ecl_buf_x1  ideal input -> DRV (the cml_buf_x1 netlist of the same level:
              post-layout for a post-layout run) -> DUT -> LOAD (one identical
              ecl_buf_x1, outputs open, whose input sits at ECL levels).
Bias: every stage's VBN from one diode-connected reference of the DUT tail's
model and size (cell.toml, the MOS whose drain is the pair's emitter net) fed
by the ideal cml.tail_current.  Every stage's VDD and SLEEP (pass-through
pins) sit on the corner's cmos_supply, SLEEP = VDD.  The DUT's CML and CMOS
supply pins each go through a 0 V sense source.  The corner libraries are
cornerMOSlv.lib and cornerMOShv.lib (both), cornerHBT.lib, cornerRES.lib.

Every device-level figure is taken from the devices of the simulated netlists
themselves (nodebridge.sim.read_subckt), each with its own terminals and the
bulk net its line gives; keys are "<stage>.<instance>@<state>" with stage
drv, dut or load, instance as written in the netlist and state "A=1"/"A=0"
(the ideal input's state).

Decks per corner, each with its log in run_dir:
  <cell>_<corner>             transient, bit pattern BITS at BIT_PERIOD
  <cell>_<corner>_standby     operating point, bias off (VBN at the ground
                              net), both ideal inputs at the CML supply (the
                              driving stage asleep), both supplies up
  <cell>_<corner>_vdd_off     the same with the CMOS supply at 0 V
  <cell>_<corner>_vcc_off     the same with the CML supply (and so both ideal
                              inputs) at 0 V, the CMOS supply up
  <cell>_<corner>_rate<k>     transients of the max-rate search (below);
                              for cml_buf_x1 these have a DRV stage too (a
                              second copy of the DUT netlist), so that the
                              DUT of both cells sees the edges of a real stage
The operating-point decks run with gmin = OP_GMIN (see there).

Max rate (max_rate_bps), the definition: the highest bit rate of an
alternating 1010... pattern at which the least differential swing at the
load's input (the DUT's V(Y)-V(YN)) still exceeds ln(99) kT/q at
cml.steer_temp (125 C: 157.7 mV).  Bench: ideal input -> DRV (cml_buf_x1 of
the same netlist level) -> DUT -> LOAD, bias and supplies as in the transient
deck, at the corner's temperature and supply.  The ideal input alternates
starting with 1, with linear edges (0-100 %) of RATE_EDGE of a bit; after
settling bits (at least RATE_SETTLE_BITS and at least RATE_SETTLE_S long)
RATE_MEAS_PERIODS periods are measured; the least swing is the least, over
those periods, of the period's greatest V(Y)-V(YN) and of minus its least
(rate_swing).  Search (max_rate_search), in rounds: a grid of three
points between RATE_LO_BPS and RATE_HI_BPS side by side, then one point a
round in the bracket, RATE_STEPS halvings of log(rate) in all (the rates a
bisection of as many steps reaches); a bound is run only when the last
bracket ends on it (RATE_LO_BPS must exceed the limit, RATE_HI_BPS must
not); the figure is the highest rate that passed (below the true value by
at most a factor (RATE_HI_BPS/RATE_LO_BPS)^(2^-RATE_STEPS), 0.54 %),
max_rate_steps every (rate, least swing) run.  A fixed count of runs (11,
and a bound where the bracket ends on it), no time limit.

Figures of one corner (SI units):
  states        {"A=1": {Y, YN, <internal nets>, "itail"}, "A=0": {...}}: DUT
                averages over a settled plateau (second half of the second bit
                of a two-bit run that starts at an input edge)
  swing_min_V   least |V(Y) - V(YN)| of the DUT (the load's input) over the
                two plateaus
  itail_A       DUT tail current, mean of the plateaus: the sum of the drain
                currents (PSP103 operating-point value ids) of the DUT's MOS
                devices with a drain or source on the pair's emitter net
  power_W       CML supply x DUT CML supply current, mean of the plateaus
  idd_A         DUT CMOS supply current (VDD and SLEEP pins), mean of the
                plateaus
  vbc_V, vce_V  {key: V}: VBC = V(B)-V(C), VCE = V(C)-V(E) of every HBT of
                every stage, each the MAXIMUM over the whole transient while
                the input is in that state (edges and overshoot included);
                vce_V leaves out the LOAD's pair HBTs of an ecl_buf_x1 bench
                (input at ECL levels): those are in load_vce_V, with their
                greatest in load_vce_max_V and its key in load_vce_max_key
                (ecl only)
  vbc_max_V, vce_max_V   the greatest of vbc_V, vce_V
  mos_v_V       {key: V}: greatest |V| of the pairs GS GD DS GB DB SB of every
                MOS of every stage, maximum over the state's window
  mos_model     {"<stage>.<instance>": model} of those MOS
  mos_max_V     greatest of mos_v_V
  mos_lv_max_V, mos_hv_max_V   greatest of mos_v_V over thin- / thick-oxide
                devices; a key is present only when the bench has a device
                of that oxide
  hbt_vbe_V, hbt_vbc_V   {key: V}: plateau VBE and VBC of every HBT
  hbt_region    {key: "on"|"off"} from each HBT's own plateau VBE and VBC
                (nodebridge.verdict.hbt_region): "on" when forward-active,
                i.e. VBE > VBC, VBC <= limits.vbc_max and, for a device of an
                emitter-coupled pair, VBE above the VBE of the pair's other
                device(s); else "off"
  hbt_expected  {key: "on"|"off"}: a pair device is on when its base is the
                stage input at logic 1, a follower is on in every state.
                Netlist HBTs are matched to cell.toml devices by their base
                net, pairs are the cell.toml HBTs on the inputs sharing an
                emitter net
  headroom_dev_V {key: V}: plateau VDS - VDSAT of every MOS whose gate is the
                bias net (tail and follower sources) of every stage, VDS and
                VDSAT as the PSP103 operating-point values vds and vdss
                (both in the device's operating mode)
  headroom_V    least of headroom_dev_V (> 0: every source saturated)
  tpd_rise_s    DUT input V(A)-V(AN) zero crossing to output V(Y)-V(YN) zero
                crossing, output going up; tpd_fall_s the same going down
                (differential; the DUT's own input, i.e. DRV's output for ecl)
  trise_s, tfall_s   single-ended 20-80 % rise / 80-20 % fall of the DUT's
                V(Y) between its own plateau levels; each within (0, one bit)
  istandby_vcc_A, istandby_vdd_A   DUT current from the CML / CMOS supply in
                the standby deck (positive = into the DUT, as ngspice prints
                a source's current from its + node through the source; the
                sense sources run from the supply to the pin); istandby_A
                their sum.  The CML one must be > 0, the CMOS one >= 0 (the
                CML cells' VDD pin reaches no device), else SimError; so must
                V(VBN) be 0 within OP_VBN_TOL_V
  mos_standby_V {"lv"|"hv": V}: greatest MOS terminal-pair voltage of every
                stage in the standby deck, per oxide present;
                mos_standby_at the key of each
  mos_supply_off_V  {"vdd_off": {oxide: V}, "vcc_off": {oxide: V}} from the
                two supply-off decks; mos_supply_off_at their keys
  max_rate_bps  (when asked) see "Max rate" above; max_rate_steps the
                rates run and their least swings, in run order
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from nodebridge import graph, sim, verdict
from nodebridge.sim import (HBT_MODELS, MOS_MODELS, MOS_PAIRS, SimError, corner_settings,
                            fill_template, first_edge, lib_lines, mos_opvar, number, oxide,
                            parse_measurements, plateau, pwl, read_subckt, runs)
from nodebridge.spec import load_cell, steering_limit

TEMPLATE = sim.REPO / "benches" / "cml_stage.sp"
DRIVER_CELL = "cml_buf_x1"        # the stage between the ideal input and an ecl DUT

# Fixed stimulus of the transient deck: 1 ns per bit, 10 ps edges, no randomness.
BITS = (0, 0, 1, 1, 0, 0, 1, 0)
BIT_PERIOD = 1e-9
EDGE = 10e-12
TSTEP = 1e-12
TMAXSTEP = 2e-12
VBE_GUESS = 0.85         # V, starting guesses for .nodeset only
VGS_GUESS = 0.95
# GMIN (S) of the operating-point decks; the transients keep ngspice's default
# (1e-12 S).  GMIN is a conductance ngspice puts across device junctions; next
# to the leakage of the thick-oxide tails it is not negligible: on a
# development extraction of cml_buf_x1 (2026-12-17) the standby CML supply
# current at the fast corner was 1.785e-14 A with 1e-15 S, 1.341e-14 A with
# 1e-18 S and 1.352e-14 A with 1e-21 S (typical: 2.306e-13, 2.2665e-13 and
# 2.2663e-13 A; slow: 2.2152e-10 A with 1e-15 and 1e-18 S).
OP_GMIN = 1e-18
OP_VBN_TOL_V = 1e-9      # V(VBN) of the operating-point decks must be 0 within this
OP_CASES = {             # deck -> (CML supply on, CMOS supply on)
    "standby": (True, True), "vdd_off": (True, False), "vcc_off": (False, True)}

# Max-rate search (max_rate_search): fixed bounds, fixed number of steps.
RATE_LO_BPS = 1e9
RATE_HI_BPS = 256e9
RATE_STEPS = 10          # halvings of log(rate) between the two bounds
RATE_GRID_HALVINGS = 2   # the first round: three points side by side
RATE_ROUND_HALVINGS = 1  # each further round: one point (the build's slots are
                         # full while the searches run: a point more per round
                         # lengthens the build; see README, "The build as one graph")
RATE_SETTLE_BITS = 16    # alternating 1010..., starting with 1: settling bits,
RATE_SETTLE_S = 200e-12  # at least this long, then
RATE_MEAS_PERIODS = 4    # 4 periods (8 bits) measured
RATE_EDGE = 0.2          # input edge (0-100 %, linear) as a fraction of the bit
RATE_STEP = 0.01         # transient step and largest step as a fraction of the bit


def _name(text: str) -> str:
    """A lower-case vector name fragment of a net or instance name."""
    s = re.sub(r"\W", "_", text).lower()
    if not s:
        raise SimError(f"cannot name a vector after {text!r}")
    return s


def _v(node: str) -> str:
    """ngspice expression of a node's voltage (the ground node 0 is no vector)."""
    return "0" if node == "0" else f"v({node})"


# ------------------------------------------------------------ cell structure
def output_polarity(desc: dict) -> int:
    """+1 when outputs[0] follows inputs[0] (buffer), -1 when it inverts."""
    (a, an), (y, yn) = desc["inputs"], desc["outputs"]
    f = {k: v.replace(" ", "") for k, v in desc["function"].items()}
    if f.get(y) == a and f.get(yn) == "!" + a:
        return 1
    if f.get(y) == "!" + a and f.get(yn) == a:
        return -1
    raise SimError(f"function {desc['function']} is not a one-input differential function")


def toml_hbts(desc: dict) -> dict:
    return {n: d["nets"] for n, d in desc["devices"].items() if d["model"] in HBT_MODELS}


def pair_emitters(desc: dict) -> set:
    """Emitter nets of the cell.toml HBTs whose bases are the cell's inputs."""
    ins = set(desc["inputs"])
    e = {t["E"] for t in toml_hbts(desc).values() if t["B"] in ins}
    if len(e) != 1:
        raise SimError(f"{desc['name']}: expected one emitter-coupled pair on the inputs, "
                       f"found emitter nets {sorted(e)}")
    return e


def reference_device(desc: dict) -> tuple[str, str]:
    """(model, "w= l= ng=") of the tail: the one cell.toml MOS whose drain is
    the pair's emitter net."""
    tails = [d for d in desc["devices"].values()
             if d["model"] in MOS_MODELS and d["nets"]["D"] in pair_emitters(desc)]
    if len(tails) != 1:
        raise SimError(f"{desc['name']}: expected one tail MOS, found {len(tails)}")
    d = tails[0]
    um = 1e-6   # nodebridge.spec.load_cell gives sizes in um
    return d["model"], (f"w={number(d['w'], 'w') * um:.6g} l={number(d['l'], 'l') * um:.6g} "
                        f"ng={int(d.get('ng', 1))}")


def _same(a: str, b: str) -> bool:
    return a.upper() == b.upper()


def _net_of(netlist: dict, toml_net: str) -> str | None:
    """The netlist's spelling of a cell.toml net (nets compare case-blind)."""
    hits = [n for n in netlist["nets"] if _same(n, toml_net)]
    if len(hits) > 1:
        raise SimError(f"net {toml_net} spelt {hits} in one netlist")
    return hits[0] if hits else None


# ------------------------------------------------------------------ stages
def bench_stages(desc: dict, spec: dict, dut: Path, driver: Path | None,
                 rate: bool = False) -> list[dict]:
    """The chain of stages of the bench: [drv,] dut, load.  An ecl cell
    always has DRV (the cml_buf_x1 netlist `driver`); a cml cell has one only
    in the max-rate decks (rate=True), where DRV is a second copy of the DUT
    netlist.

    Each stage: name, cell, desc, netlist (read_subckt), nodes {netlist net:
    bench node}, inp/out (bench nodes of inputs[0,1] / outputs[0,1]),
    polarity."""
    nets = spec["supply"]["nets"]
    chain = []
    if desc["kind"] == "ecl":
        if driver is None:
            raise SimError(f"{desc['name']}: an ecl bench needs the {DRIVER_CELL} netlist (driver=)")
        chain.append(("drv", load_cell(DRIVER_CELL, spec), Path(driver)))
    elif desc["kind"] != "cml":
        raise SimError(f"{desc['name']}: kind {desc['kind']!r} is not cml or ecl")
    elif driver is not None:
        raise SimError(f"{desc['name']}: a cml bench takes no driver netlist")
    elif rate:
        chain.append(("drv", desc, Path(dut)))
    chain += [("dut", desc, Path(dut)), ("load", desc, Path(dut))]
    stages, inp = [], ("a", "an")
    for name, d, path in chain:
        netlist = read_subckt(path, d["name"])
        if [p.upper() for p in netlist["ports"]] != [p.upper() for p in d["ports"]]:
            raise SimError(f"{path}: .subckt {d['name']} ports {netlist['ports']} differ "
                           f"from cell.toml {d['ports']}")
        out = ("y", "yn") if name == "dut" else (f"{name}_y", f"{name}_yn")
        supply = {nets["cml"]: "vcc_dut" if name == "dut" else "vcc",
                  nets["cmos"]: "vdd_dut" if name == "dut" else "vdd",
                  nets["ground"]: "0"}
        nodes = {}
        for p in netlist["ports"]:
            tp = next(q for q in d["ports"] if _same(q, p))
            if tp in d["inputs"]:
                nodes[p] = inp[d["inputs"].index(tp)]
            elif tp in d["outputs"]:
                nodes[p] = out[d["outputs"].index(tp)]
            elif tp == d["bias"]:
                nodes[p] = "vbn"
            elif tp in supply:
                nodes[p] = supply[tp]
            elif tp in d["passthrough"]:          # SLEEP: awake, on the CMOS supply
                nodes[p] = supply[nets["cmos"]]
            else:
                raise SimError(f"{d['name']}: port {tp} has no place in the bench")
        for n in netlist["nets"] - set(netlist["ports"]):
            nodes[n] = f"x{name}.{n.lower()}"
        for inner in d.get("internal", []):
            if _net_of(netlist, inner) is None:
                raise SimError(f"{path}: no net {inner} (cell.toml internal) in .subckt {d['name']}")
        stages.append({"name": name, "cell": d["name"], "desc": d, "netlist": netlist,
                       "path": path, "nodes": nodes, "inp": inp, "out": out,
                       "polarity": output_polarity(d)})
        inp = out
    return stages


def stage_logic(stages: list[dict], state: int) -> dict:
    """Logic value of inputs[0] of every stage when the ideal input is `state`."""
    out, v = {}, state
    for st in stages:
        out[st["name"]] = v
        v = v if st["polarity"] > 0 else 1 - v
    return out


def devices(stage: dict, models) -> dict:
    """{instance: {"model", "nets": {terminal: bench node}, "raw": {terminal: net}}}."""
    out = {}
    for n, d in stage["netlist"]["devices"].items():
        if d["model"] in models:
            out[n] = {"model": d["model"], "raw": d["nets"],
                      "nets": {t: stage["nodes"][net] for t, net in d["nets"].items()}}
    return out


def bias_mos(stage: dict) -> dict:
    """MOS devices of a stage whose gate is the bias net (tail and follower sources)."""
    bias = stage["desc"]["bias"]
    out = {n: d for n, d in devices(stage, MOS_MODELS).items() if _same(d["raw"]["G"], bias)}
    if not out:
        raise SimError(f"{stage['path']}: no MOS gated by {bias}")
    return out


def tail_mos(stage: dict) -> dict:
    """MOS devices of a stage with a drain or source on the pair's emitter net."""
    em = pair_emitters(stage["desc"])
    out = {n: d for n, d in devices(stage, MOS_MODELS).items()
           if any(_same(d["raw"][t], e) for t in ("D", "S") for e in em)}
    if not out:
        raise SimError(f"{stage['path']}: no MOS on the pair's emitter net {sorted(em)}")
    return out


def hbt_roles(stage: dict) -> dict:
    """{instance: (cell.toml device, base net, pair group or None)} of each
    netlist HBT, matched to the cell.toml HBT with the same base net."""
    toml = toml_hbts(stage["desc"])
    ins = stage["desc"]["inputs"]
    out = {}
    for n, d in stage["netlist"]["devices"].items():
        if d["model"] not in HBT_MODELS:
            continue
        hits = [t for t, nets in toml.items() if _same(nets["B"], d["nets"]["B"])]
        if len(hits) != 1:
            raise SimError(f"{stage['path']}: HBT {n} with base {d['nets']['B']} matches "
                           f"cell.toml devices {hits}, not exactly one")
        nets = toml[hits[0]]
        group = nets["E"] if nets["B"] in ins else None
        out[n] = (hits[0], nets["B"], group)
    return out


def expected_region(stage: dict, role: tuple, logic: int) -> str:
    """"on"/"off" of an HBT of a stage whose inputs[0] is at `logic`."""
    _, base, group = role
    if group is None:
        return "on"                       # follower
    ins = stage["desc"]["inputs"]
    return "on" if (logic if base == ins[0] else 1 - logic) == 1 else "off"


def stage_guess(stage: dict, logic: int, in_high: float, cs: dict) -> dict:
    """Starting levels (cell.toml net -> V) of a stage whose inputs[0] is at
    `logic` and whose input high level is in_high: pair emitters one vBE
    below in_high, the on device's collector one swing below the CML supply
    and the off one's at it, follower emitters one vBE below their base."""
    desc = stage["desc"]
    a, an = desc["inputs"]
    base_val = {a: logic, an: 1 - logic}
    level = {}
    hb = toml_hbts(desc)
    for t in hb.values():
        if t["B"] in base_val:
            level[t["E"]] = in_high - VBE_GUESS
            level[t["C"]] = cs["vcc"] - cs["swing"] if base_val[t["B"]] else cs["vcc"]
    for t in hb.values():
        if t["B"] not in base_val and t["B"] in level:
            level[t["E"]] = level[t["B"]] - VBE_GUESS
    return level


def nodeset(stages: list[dict], first_bit: int, cs: dict) -> str:
    parts = [f"v(vbn)={VGS_GUESS:.6g}"]
    logic = stage_logic(stages, first_bit)
    in_high = cs["vcc"]
    for st in stages:
        level = stage_guess(st, logic[st["name"]], in_high, cs)
        for net, v in level.items():
            nl = _net_of(st["netlist"], net)
            if nl is not None and st["nodes"][nl] not in ("0",):
                parts.append(f"v({st['nodes'][nl]})={v:.6g}")
        y, yn = st["desc"]["outputs"]
        if y not in level or yn not in level:
            raise SimError(f"{st['cell']}: no starting level of its outputs from cell.toml")
        in_high = max(level[y], level[yn])
    # a node set twice (a stage's output is the next one's input) keeps one value
    seen, out = set(), []
    for p in parts:
        node = p.split("=")[0]
        if node not in seen:
            seen.add(node)
            out.append(p)
    return " ".join(out)


# ---------------------------------------------------------------- plans
def _max_pairs(lines: list, vec: str, nets: dict) -> None:
    """let vec = the greatest |V| of the MOS terminal pairs, elementwise."""
    terms = []
    for k, (p, m) in enumerate(MOS_PAIRS):
        t = f"{vec}_p{k}"
        lines.append(f"let {t} = abs({_v(nets[p])} - {_v(nets[m])})")
        terms.append(t)
    acc = terms[0]
    for k, t in enumerate(terms[1:], 1):
        nxt = f"{vec}_m{k}" if k < len(terms) - 1 else vec
        lines.append(f"let {nxt} = ({acc} gt {t}) * {acc} + ({acc} le {t}) * {t}")
        acc = nxt


def tran_plan(stages: list[dict], spec: dict, corner: str) -> dict:
    """Control-block lines of the transient deck, the names it prints and how
    to read them back (figures())."""
    cs = corner_settings(spec, corner)
    dut = next(s for s in stages if s["name"] == "dut")
    desc = dut["desc"]
    (y, yn) = desc["outputs"]
    pol = dut["polarity"]
    lines = [f"let din = {_v(dut['inp'][0])} - {_v(dut['inp'][1])}",
             f"let dout = {_v(dut['out'][0])} - {_v(dut['out'][1])}"]
    names: list[str] = []
    saves: list[str] = []

    def meas(name: str, body: str) -> None:
        lines.append(f"meas tran {name} {body}")
        names.append(name)

    tails = tail_mos(dut)
    ids = [mos_opvar("dut", n, d["model"], "ids") for n, d in tails.items()]
    saves += ids
    lines.append("let itail_dut = " + " + ".join(ids))
    level_nets = [y, yn] + list(desc.get("internal", []))
    state_name = {v: f"{desc['inputs'][0]}={v}" for v in (1, 0)}
    hbt_keys, mos_keys, hd_keys = [], [], []
    for st in stages:
        for n, d in devices(st, HBT_MODELS).items():
            tag = f"{st['name']}_{_name(n)}"
            t = d["nets"]
            lines.append(f"let vbe_{tag} = {_v(t['B'])} - {_v(t['E'])}")
            lines.append(f"let vbc_{tag} = {_v(t['B'])} - {_v(t['C'])}")
            lines.append(f"let vce_{tag} = {_v(t['C'])} - {_v(t['E'])}")
            hbt_keys.append((st["name"], n, tag))
        for n, d in devices(st, MOS_MODELS).items():
            tag = f"{st['name']}_{_name(n)}"
            _max_pairs(lines, f"mos_{tag}", d["nets"])
            mos_keys.append((st["name"], n, tag, d["model"]))
        for n, d in bias_mos(st).items():
            tag = f"{st['name']}_{_name(n)}"
            vds = mos_opvar(st["name"], n, d["model"], "vds")
            vdss = mos_opvar(st["name"], n, d["model"], "vdss")
            saves += [vds, vdss]
            lines.append(f"let hd_{tag} = {vds} - {vdss}")
            hd_keys.append((st["name"], n, tag))

    # plateau levels and currents
    for val in (1, 0):
        t0, t1 = plateau(val, BITS, BIT_PERIOD)
        win = f"from={t0:.6g} to={t1:.6g}"
        for net in level_nets:
            nl = _net_of(dut["netlist"], net)
            meas(f"s{val}_{_name(net)}", f"AVG {_v(dut['nodes'][nl])} {win}")
        meas(f"s{val}_itail", f"AVG itail_dut {win}")
        meas(f"s{val}_icc", f"AVG i(vsense_vcc) {win}")
        meas(f"s{val}_idd", f"AVG i(vsense_vdd) {win}")
        for _, _, tag in hbt_keys:
            meas(f"s{val}_vbe_{tag}", f"AVG vbe_{tag} {win}")
            meas(f"s{val}_vbc_{tag}", f"AVG vbc_{tag} {win}")
        for _, _, tag in hd_keys:
            meas(f"s{val}_hd_{tag}", f"AVG hd_{tag} {win}")

    # Delays (differential) and 20-80 % edges (single-ended, of V(Y) between
    # its own plateaus).  Y goes up at the input edge of the same direction
    # for a buffer, at the opposite one for an inverting cell.
    hi, lo = (1, 0) if pol > 0 else (0, 1)
    ylo, yhi = f"s{lo}_{_name(y)}", f"s{hi}_{_name(y)}"
    lines.append(f"let y20 = {ylo} + 0.2 * ({yhi} - {ylo})")
    lines.append(f"let y80 = {ylo} + 0.8 * ({yhi} - {ylo})")
    for out_dir, tag in (("RISE", "up"), ("FALL", "dn")):
        in_rising = (out_dir == "RISE") == (pol > 0)
        td = first_edge(in_rising, BITS, BIT_PERIOD) - 0.5 * BIT_PERIOD
        in_dir = "RISE" if in_rising else "FALL"
        meas(f"tpd_{tag}", f"TRIG din VAL=0 {in_dir}=1 TD={td:.6g} "
                           f"TARG dout VAL=0 {out_dir}=1 TD={td:.6g}")
        meas(f"ty20_{tag}", f"WHEN {_v(dut['out'][0])}=$&y20 {out_dir}=1 TD={td:.6g}")
        meas(f"ty80_{tag}", f"WHEN {_v(dut['out'][0])}=$&y80 {out_dir}=1 TD={td:.6g}")

    # device voltages, maximum per state window
    tstop = len(BITS) * BIT_PERIOD
    windowed = []  # (meas name, figure, key@state)
    vectors = [(f"vbc_{tag}", "vbc_V", f"{s}.{n}") for s, n, tag in hbt_keys]
    vectors += [(f"vce_{tag}", "vce_V", f"{s}.{n}") for s, n, tag in hbt_keys]
    vectors += [(f"mos_{tag}", "mos_v_V", f"{s}.{n}") for s, n, tag, _ in mos_keys]
    for vec, fig, key in vectors:
        for k, (val, t0, t1) in enumerate(runs(BITS, BIT_PERIOD)):
            name = f"{vec}_w{k}"
            meas(name, f"MAX {vec} from={t0:.6g} to={min(t1, tstop):.6g}")
            windowed.append((name, fig, f"{key}@{state_name[val]}"))

    # HBT roles, expected regions, pairs
    roles, expected = {}, {}
    for st in stages:
        r = hbt_roles(st)
        for val in (1, 0):
            logic = stage_logic(stages, val)[st["name"]]
            for n, role in r.items():
                expected[f"{st['name']}.{n}@{state_name[val]}"] = expected_region(st, role, logic)
        for n, role in r.items():
            roles[f"{st['name']}.{n}"] = (st["name"], role)
    load_pair = set()
    if desc["kind"] == "ecl":
        load = next(s for s in stages if s["name"] == "load")
        load_pair = {f"load.{n}" for n, role in hbt_roles(load).items() if role[2] is not None}
    return {"kind": "tran", "lines": lines, "names": names, "saves": saves,
            "windowed": windowed, "polarity": pol, "level_nets": level_nets,
            "state_name": state_name, "settings": cs, "hbt_keys": hbt_keys,
            "hd_keys": hd_keys, "mos_model": {f"{s}.{n}": m for s, n, _, m in mos_keys},
            "roles": roles, "expected": expected, "load_pair": sorted(load_pair),
            "outputs": (y, yn), "vbc_max": spec["supply"]["limits"]["vbc_max"]}


def op_plan(stages: list[dict], spec: dict, corner: str, case: str) -> dict:
    """Control-block lines of an operating-point deck (OP_CASES) and its names:
    op_icc, op_idd (DUT supply currents), op_vbn, and op_mos_<stage>_<dev>
    (greatest terminal-pair voltage of each MOS)."""
    if case not in OP_CASES:
        raise SimError(f"unknown operating-point case {case!r}")
    lines = ["let op_icc = i(vsense_vcc)", "let op_idd = i(vsense_vdd)", "let op_vbn = v(vbn)"]
    names = ["op_icc", "op_idd", "op_vbn"]
    mos = {}
    for st in stages:
        for n, d in devices(st, MOS_MODELS).items():
            vec = f"op_mos_{st['name']}_{_name(n)}"
            _max_pairs(lines, vec, d["nets"])
            names.append(vec)
            mos[vec] = (f"{st['name']}.{n}", d["model"])
    return {"kind": "op", "case": case, "lines": lines, "names": names, "mos": mos,
            "settings": corner_settings(spec, corner)}


def rate_plan(stages: list[dict], spec: dict, corner: str, rate: float) -> dict:
    """Transient of the max-rate search at `rate` (bit/s), on the stages of
    bench_stages(..., rate=True): the ideal input alternates 1010...
    (starting with 1, linear edges of RATE_EDGE of a bit), settling bits
    (an even number, at least RATE_SETTLE_BITS and RATE_SETTLE_S long), then
    RATE_MEAS_PERIODS periods; printed: rp<k> / rn<k> = the greatest / least
    V(Y)-V(YN) of the DUT (the load's input) over measured period k."""
    rate = number(rate, "rate")
    if not RATE_LO_BPS / 2 <= rate <= RATE_HI_BPS * 2:
        raise SimError(f"rate {rate:g} bit/s outside the search's bounds")
    dut = next(s for s in stages if s["name"] == "dut")
    bit = 1.0 / rate
    settle = 2 * math.ceil(max(RATE_SETTLE_BITS, RATE_SETTLE_S / bit) / 2)
    n_bits = settle + 2 * RATE_MEAS_PERIODS
    lines = [f"let dout = {_v(dut['out'][0])} - {_v(dut['out'][1])}"]
    names = []
    for k in range(RATE_MEAS_PERIODS):
        t0 = (settle + 2 * k) * bit
        win = f"from={t0:.9g} to={t0 + 2 * bit:.9g}"
        lines.append(f"meas tran rp{k} MAX dout {win}")
        lines.append(f"meas tran rn{k} MIN dout {win}")
        names += [f"rp{k}", f"rn{k}"]
    return {"kind": "rate", "rate": rate, "bit": bit, "lines": lines, "names": names,
            "bits": tuple(1 - (i % 2) for i in range(n_bits)),
            "settings": corner_settings(spec, corner)}


# ---------------------------------------------------------------- decks
def instance(stage: dict) -> str:
    nl = stage["netlist"]
    return f"x{stage['name']} " + " ".join(stage["nodes"][p] for p in nl["ports"]) + \
        f" {stage['cell']}"


def make_deck(stages: list[dict], cell: str, corner: str, plan: dict) -> str:
    """A deck of the plan's kind (tran, rate or op) from the template."""
    cs = plan["settings"]
    dut = next(s for s in stages if s["name"] == "dut")
    first = stages[0]
    includes = []
    for st in stages:
        p = str(Path(st["path"]).resolve())
        if re.search(r"\s", p):
            raise SimError(f"netlist path with white space: {p}")
        if p not in includes:
            includes.append(p)
    kind = plan["kind"]
    if kind == "rate":
        bits, period = plan["bits"], plan["bit"]
        edge, tstep = RATE_EDGE * period, RATE_STEP * period
        tmax, pattern = tstep, f"alternating, {1 / period:.6g} bit/s"
    else:
        bits, period, edge, tstep, tmax = BITS, BIT_PERIOD, EDGE, TSTEP, TMAXSTEP
        pattern = f"bit pattern {''.join(map(str, BITS))}, {BIT_PERIOD:.6g} s per bit"
    tran = kind in ("tran", "rate")
    vcc, vdd = cs["vcc"], cs["vdd"]
    if kind == "op":
        on_cc, on_dd = OP_CASES[plan["case"]]
        vcc, vdd = (vcc if on_cc else 0.0), (vdd if on_dd else 0.0)
    ref_model, ref_params = reference_device(dut["desc"])
    levels_p = (cs["vcc"] - cs["swing"], cs["vcc"])
    levels_n = (cs["vcc"], cs["vcc"] - cs["swing"])
    values = {
        "cell": cell, "corner": corner,
        "deck": plan.get("case", kind),
        "stages": ", ".join(f"{s['name']} = {s['cell']}" for s in stages),
        "libs": lib_lines(cs),
        "includes": "\n".join(f".include {p}" for p in includes),
        "temp": f"{cs['temp']:.6g}", "vcc": f"{vcc:.6g}", "vdd": f"{vdd:.6g}",
        "tran": "" if tran else "*", "op": "*" if tran else "",
        "itail": f"{cs['itail']:.6g}", "ref_model": ref_model, "ref_params": ref_params,
        "pattern": pattern, "in_p": first["inp"][0], "in_n": first["inp"][1],
        "pwl_p": pwl(levels_p, bits, period, edge), "pwl_n": pwl(levels_n, bits, period, edge),
        "instances": "\n".join(instance(s) for s in stages),
        "nodeset": nodeset(stages, bits[0], cs),
        "saves": ("save all " + " ".join(plan["saves"])) if plan.get("saves") else "",
        "tstep": f"{tstep:.6g}", "tstop": f"{len(bits) * period:.9g}", "tmaxstep": f"{tmax:.6g}",
        "gmin": f"{OP_GMIN:.6g}",
        "measures": "\n".join(plan["lines"]),
        "prints": "\n".join(f"print {n}" for n in plan["names"]),
    }
    return fill_template(TEMPLATE.read_text(), values)


# ---------------------------------------------------------------- figures
def edge_time(t_from: float, t_to: float, what: str) -> float:
    """t_to - t_from, which must lie in (0, one bit period); else SimError."""
    dt = t_to - t_from
    if not 0 < dt < BIT_PERIOD:
        raise SimError(f"{what} = {dt:.4g} s is not within (0, {BIT_PERIOD:g}) s: "
                       "the 20 % and 80 % crossings are not of one edge")
    return dt


def _greatest(d: dict) -> tuple[str, float]:
    if not d:
        raise SimError("no values to take the greatest of")
    k = max(d, key=lambda x: d[x])
    return k, d[k]


def _least(d: dict) -> tuple[str, float]:
    if not d:
        raise SimError("no values to take the least of")
    k = min(d, key=lambda x: d[x])
    return k, d[k]


def figures(values: dict, plan: dict) -> dict:
    """The transient deck's figures from its parsed values (see the module doc)."""
    y, yn = plan["outputs"]
    cs = plan["settings"]
    sn = plan["state_name"]
    states = {}
    for val in (1, 0):
        st = {net: values[f"s{val}_{_name(net)}"] for net in plan["level_nets"]}
        st["itail"] = values[f"s{val}_itail"]
        states[sn[val]] = st
    dev: dict[str, dict] = {"vbc_V": {}, "vce_V": {}, "mos_v_V": {}}
    for name, fig, key in plan["windowed"]:
        v = values[name]
        dev[fig][key] = max(v, dev[fig].get(key, -math.inf))
    load_vce = {k: v for k, v in dev["vce_V"].items() if k.split("@")[0] in plan["load_pair"]}
    vce = {k: v for k, v in dev["vce_V"].items() if k not in load_vce}
    vbe_p, vbc_p, hd = {}, {}, {}
    for val in (1, 0):
        for s, n, tag in plan["hbt_keys"]:
            vbe_p[f"{s}.{n}@{sn[val]}"] = values[f"s{val}_vbe_{tag}"]
            vbc_p[f"{s}.{n}@{sn[val]}"] = values[f"s{val}_vbc_{tag}"]
        for s, n, tag in plan["hd_keys"]:
            hd[f"{s}.{n}@{sn[val]}"] = values[f"s{val}_hd_{tag}"]
    region = {}
    for key in vbe_p:
        dev_key, state = key.split("@")
        stage, (toml_dev, _, group) = plan["roles"][dev_key]
        partners = [vbe_p[f"{k}@{state}"] for k, (s2, (t2, _, g2)) in plan["roles"].items()
                    if s2 == stage and group is not None and g2 == group and t2 != toml_dev]
        if group is not None and not partners:
            raise SimError(f"{dev_key}: pair device without a partner in the netlist")
        region[key] = verdict.hbt_region(vbe_p[key], vbc_p[key], partners, plan["vbc_max"])
    icc = [values["s1_icc"], values["s0_icc"]]
    out = {
        "states": states,
        "swing_min_V": min(abs(s[y] - s[yn]) for s in states.values()),
        "vbc_V": dev["vbc_V"], "vce_V": vce, "mos_v_V": dev["mos_v_V"],
        "mos_model": dict(plan["mos_model"]),
        "vbc_max_V": _greatest(dev["vbc_V"])[1], "vce_max_V": _greatest(vce)[1],
        "mos_max_V": _greatest(dev["mos_v_V"])[1],
        "hbt_vbe_V": vbe_p, "hbt_vbc_V": vbc_p, "hbt_region": region,
        "hbt_expected": dict(plan["expected"]),
        "headroom_dev_V": hd, "headroom_V": _least(hd)[1],
        "itail_A": (values["s1_itail"] + values["s0_itail"]) / 2,
        "power_W": cs["vcc"] * sum(icc) / 2,
        "idd_A": (values["s1_idd"] + values["s0_idd"]) / 2,
        "tpd_rise_s": values["tpd_up"], "tpd_fall_s": values["tpd_dn"],
        "trise_s": edge_time(values["ty20_up"], values["ty80_up"], "trise_s"),
        "tfall_s": edge_time(values["ty80_dn"], values["ty20_dn"], "tfall_s"),
    }
    for ox in ("lv", "hv"):
        per = {k: v for k, v in dev["mos_v_V"].items()
               if oxide(plan["mos_model"][k.split("@")[0]]) == ox}
        if per:
            out[f"mos_{ox}_max_V"] = _greatest(per)[1]
    if plan["load_pair"]:
        if not load_vce:
            raise SimError("no VCE of the load's pair devices")
        out["load_vce_V"] = load_vce
        out["load_vce_max_key"], out["load_vce_max_V"] = _greatest(load_vce)
    return out


def op_mos(values: dict, plan: dict) -> tuple[dict, dict]:
    """({oxide: greatest terminal-pair V}, {oxide: key}) of an op deck."""
    per: dict[str, dict] = {}
    for vec, (key, model) in plan["mos"].items():
        per.setdefault(oxide(model), {})[key] = values[vec]
    best = {ox: _greatest(d) for ox, d in per.items()}
    return {ox: v for ox, (_, v) in best.items()}, {ox: k for ox, (k, _) in best.items()}


def op_check(values: dict, case: str) -> None:
    """V(VBN) on the ground net and finite supply currents, else SimError."""
    for name in ("op_icc", "op_idd", "op_vbn"):
        if name not in values or not math.isfinite(values[name]):
            raise SimError(f"{case}: {name} missing or not finite")
    if abs(values["op_vbn"]) > OP_VBN_TOL_V:
        raise SimError(f"{case}: V(VBN) = {values['op_vbn']:.4g} V, not on the ground net")


def standby_figures(values: dict, plan: dict) -> dict:
    """istandby_* and mos_standby_* from the standby deck's values."""
    op_check(values, "standby")
    icc, idd = values["op_icc"], values["op_idd"]
    if not icc > 0:
        raise SimError(f"standby CML supply current {icc:.4g} A is not positive")
    if not idd >= 0:
        raise SimError(f"standby CMOS supply current {idd:.4g} A is negative")
    v, at = op_mos(values, plan)
    return {"istandby_vcc_A": icc, "istandby_vdd_A": idd, "istandby_A": icc + idd,
            "mos_standby_V": v, "mos_standby_at": at}


def supply_off_figures(by_case: dict, plans: dict) -> dict:
    """mos_supply_off_V / _at from the vdd_off and vcc_off decks' values."""
    v_out, at_out = {}, {}
    for case in ("vdd_off", "vcc_off"):
        op_check(by_case[case], case)
        v_out[case], at_out[case] = op_mos(by_case[case], plans[case])
    return {"mos_supply_off_V": v_out, "mos_supply_off_at": at_out}


def rate_swing(values: dict) -> float:
    """Least swing of a rate deck: the least, over the measured periods, of
    the period's greatest V(Y)-V(YN) and of minus its least (a cell that does
    not toggle gives a negative value)."""
    sw = []
    for k in range(RATE_MEAS_PERIODS):
        sw += [values[f"rp{k}"], -values[f"rn{k}"]]
    return min(sw)


def rate_stem(stem: str, rate: float) -> str:
    """The deck name of one point of the max-rate search, by its rate."""
    return f"{stem}_rate_{rate / 1e9:.6f}G"


def max_rate_search(swing_at, limit: float, lo_bps: float = RATE_LO_BPS, hi_bps: float = RATE_HI_BPS,
                    steps: int = RATE_STEPS, grid: int = RATE_GRID_HALVINGS,
                    per_round: int = RATE_ROUND_HALVINGS) -> tuple[float, list]:
    """Highest rate of the alternating pattern whose least swing exceeds limit.

    swing_at(rate) -> least swing (V); the points of a round run side by
    side (nodebridge.graph.points), so it must name its run folders or
    decks by the rate.  Fixed count, in rounds: the first round (the grid)
    runs the 2^grid - 1 points that split log(rate) between lo_bps and
    hi_bps into 2^grid equal parts; each further round splits the bracket
    (the highest passing point below the lowest failing one, and that
    failing point; a bound stands for a pass below and a fail above) into
    2^per_round parts, until `steps` halvings of log(hi_bps / lo_bps) are
    done (a last round may split in fewer parts).  The points are those a
    bisection of `steps` halvings could visit, and the bracket after the
    last round is the one it reaches when the swing falls as the rate
    rises: the same rate.  A bound is run only when the last bracket ends
    on it (lo_bps must pass, hi_bps must fail): a bracket between two run
    points has a pass below it and a fail above it already.
    Returns (the lower end of the last bracket, [(rate, swing), ...] round
    by round, rates rising, then the bound runs); SimError when a bound
    gives the wrong answer (the rate lies outside the bounds)."""
    runs, lo, hi, done, first = [], lo_bps, hi_bps, 0, True
    while done < steps:
        b = min(grid if first else per_round, steps - done)
        inner = [lo * (hi / lo) ** (k / 2 ** b) for k in range(1, 2 ** b)]
        swings = graph.points(swing_at, inner)
        runs += list(zip(inner, swings))
        pts = [(lo, True)] + [(r, s > limit) for r, s in zip(inner, swings)] + [(hi, False)]
        i = next(k for k, (_, ok) in enumerate(pts) if not ok)
        lo, hi, done, first = pts[i - 1][0], pts[i][0], done + b, False
    ends = [r for r in (lo_bps, hi_bps) if r in (lo, hi)]
    for r, s in zip(ends, graph.points(swing_at, ends)):
        runs.append((r, s))
        if r == lo_bps and not s > limit:
            raise SimError(f"least swing {s:.4g} V at {lo_bps:g} bit/s is not above "
                           f"{limit:.4g} V: the max rate is below the search's lower bound")
        if r == hi_bps and s > limit:
            raise SimError(f"least swing {s:.4g} V at {hi_bps:g} bit/s is above "
                           f"{limit:.4g} V: the max rate is above the search's upper bound")
    return lo, runs


# ---------------------------------------------------------------- running
def run_corner(dut: Path, cell: str, corner: str, spec: dict, run_dir: Path,
               driver: Path | None = None, max_rate: bool = True) -> dict:
    """All decks of one corner (see the module doc); returns the figures."""
    desc = load_cell(cell, spec)
    stages = bench_stages(desc, spec, Path(dut), driver)
    ngspice = sim.find_ngspice()
    run_dir = sim.prepare_run_dir(Path(run_dir))
    stem = f"{cell}_{corner}"

    def tran():
        plan = tran_plan(stages, spec, corner)
        log = sim.run_deck(ngspice, run_dir, stem, make_deck(stages, cell, corner, plan))
        return figures(parse_measurements(log, plan["names"]), plan)

    def op(case):
        p = op_plan(stages, spec, corner, case)
        log = sim.run_deck(ngspice, run_dir, f"{stem}_{case}", make_deck(stages, cell, corner, p))
        return parse_measurements(log, p["names"]), p

    def rate():
        rate_stages = bench_stages(desc, spec, Path(dut), driver, rate=True)

        def swing_at(r):
            p = rate_plan(rate_stages, spec, corner, r)
            log = sim.run_deck(ngspice, run_dir, rate_stem(stem, r), make_deck(rate_stages, cell, corner, p))
            return rate_swing(parse_measurements(log, p["names"]))

        limit = steering_limit(spec["supply"]["cml"]["steer_temp"])
        return max_rate_search(swing_at, limit)

    # the transient, the operating points and the max-rate search side by side
    parts = graph.side_by_side(tran, lambda: graph.points(op, OP_CASES), *([rate] if max_rate else []))
    out = parts[0]
    ops = dict(zip(OP_CASES, parts[1]))
    op_values, op_plans = {c: v for c, (v, _) in ops.items()}, {c: p for c, (_, p) in ops.items()}
    out.update(standby_figures(op_values["standby"], op_plans["standby"]))
    out.update(supply_off_figures(op_values, op_plans))
    if max_rate:
        out["max_rate_bps"], out["max_rate_steps"] = parts[2]
    return out
