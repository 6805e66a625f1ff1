"""ngspice bench of the CMOS-to-CML converter (kind "cmos2cml",
cmos2cml_x1), per corner.

Bench (decks written here; shared helpers from nodebridge.sim and
nodebridge.bench_cml):
  ideal CMOS source on A -> DUT (the cmos2cml_x1 netlist `dut`) -> LOAD (one
  cml_buf_x1 netlist `load`, of the same level as the DUT: post-layout for a
  post-layout run; its A on the DUT's Y, its AN on YN, its outputs open, as
  nodebridge.bench_cml leaves its load's outputs).
Stimulus: a linear ramp on A between 0 V and the corner's VDD whose 20-80 %
time is spec/timing.toml [compare] input_transition (50 ps), i.e. 0-100 % in
input_transition / 0.6 (83.3 ps); bit pattern BITS at BIT_PERIOD.
Bias: VBN from the spec's tail current (cml.tail_current) into one
diode-connected reference of the DUT tail's model and size (reference_device:
the cell.toml MOS that tail_devices finds on the cell description, as
nodebridge.bench_cml references a cml cell's own tail), shared by the DUT's
tail (and its other VBN-gated devices) and the load's tail (cml_buf_x1's,
24/0.6 um as the DUT's).
Supplies: VCC = the corner's cml_supply, VDD = its cmos_supply; the DUT's VCC
and VDD pins each through a 0 V sense source from the supply (+) to the pin
(-): ngspice counts a source's current positive from + through the source,
so positive is current into the DUT.  The load's supplies come from the
supply nodes directly.  SLEEP of DUT and load: one source, VDD awake.
Corner libraries: nodebridge.sim.lib_lines (thin- and thick-oxide MOS, HBT,
resistors).  Every deck sets num_threads=1.

Decks per corner, each with its log in run_dir (stem <cell>_<corner>):
  _tran            transient, BITS at BIT_PERIOD, TSTEP / TMAXSTEP
  _<case>          one operating point per CASES entry (below), GMIN =
                   OP_GMIN (bench_cml.OP_GMIN, 1e-18 S)
  _rate<k>         transients of the max-rate search
CASES (the states every limit is judged in):
  A=1, A=0               awake (SLEEP = VDD, VBN from the reference), A held
  asleep A=0, asleep A=1 SLEEP = 0, VBN held at 0 V by a source, supplies up
  vdd_off                VDD at 0 V, VCC up, A = 0, SLEEP = 0, VBN = 0 (every
                         CMOS-level signal at 0 V with its supply)
  vcc_off A=a SLEEP=s    VCC at 0 V, VDD up, VBN = 0 (the bias line's
                         reference runs from VCC), a and s each 0 and 1
In the decks with VBN from the reference a .nodeset puts VBN at 0.95 V and
Y, YN at the levels of the held (first) input bit (a starting guess only).
A log with a convergence failure or any ngspice error raises SimError
(nodebridge.sim.parse_measurements); so does a measurement block that is
missing, garbled or incomplete.

Figures of one corner (SI units), the DUT's devices only ("dut.<instance>"
as the netlist names them); cases after "@":
  states        {"A=1": {"Y", "YN", "diff", "A", "itail", "vbn", "i_vcc_tran",
                "i_vdd_tran", "i_vcc", "i_vdd"}, "A=0": {...}}: averages over
                the settled plateau (nodebridge.sim.plateau) of the transient
                (diff = V(Y)-V(YN); i_vcc_tran, i_vdd_tran the DUT's supply
                currents there), and i_vcc, i_vdd the DUT's static supply
                currents from the awake operating point of the state: at
                the nA level of the VDD current the transient's current is
                solver noise (samples of +-100 nA, plateau means of either
                sign at the slow corner, 2026-12-18), the operating point is
                the static figure
  function_ok   {"A=1": bool, "A=0": bool}: diff at least steer_limit_V in
                the direction the function sets (Y follows A: + for A=1)
  steer_limit_V ln(99) kT/q at cml.steer_temp
  swing_runs_V  {"run<k>@A=<v>": V}: mean of V(Y)-V(YN) over the end of
                every run of equal bits ([end - 0.5 bit, end - 0.05 bit]):
                each state after each edge
  swing_min_V, swing_max_V   least / greatest |swing_runs_V| (at the load's
                inputs)
  steer_margin_V  least over the runs of (diff for A=1, -diff for A=0)
                minus steer_limit_V
  itail_A       DUT tail current, mean of the plateaus: the PSP ids of the
                VBN-gated MOS whose channel ends on the pair's common source
                (tail_devices); icc_A, idd_A the DUT's static VCC / VDD
                currents awake (states i_vcc, i_vdd), mean of the two states
                (icc_A must be > 0: the sense check); power_W = VCC icc_A +
                VDD idd_A
  headroom_dev_V {"dut.<inst>@A=v": V} plateau VDS - VDSAT (PSP vds, vdss)
                of every VBN-gated DUT MOS; headroom_V the least
  hbt_count     number of npn13G2 calls in the DUT netlist
  vbc_V, vce_V  {"dut.<inst>@<case>": V}: VBC = V(B)-V(C), VCE = V(C)-V(E)
                of every DUT npn13G2, greatest over the case (A=1/A=0: the
                transient's windows of that state, edges included, and the
                awake operating point); vbc_max_V / vce_max_V the greatest,
                vbc_max_key / vce_max_key where (these four only when
                hbt_count > 0; both dicts empty when it is 0)
  mos_v_V       {"dut.<inst>@A=v": V} greatest |V| of the pairs GS GD DS GB
                DB SB (bulk as netlisted), awake (transient windows and the
                awake operating point); mos_model {"dut.<inst>": model};
                mos_lv_max_V / mos_hv_max_V the greatest per oxide present
  mos_all_V     {"dut.<inst>@<case>": V} the same pair maximum of every DUT
                MOS in every case (the awake ones as mos_v_V)
  mos_case_V, mos_case_at   {case: {oxide: V}} greatest per oxide in every
                case (the awake ones as mos_v_V), and the device
  mos_standby_V, mos_standby_at   {oxide: V} greatest over the asleep cases
  mos_supply_off_V, mos_supply_off_at   {"vdd_off": {oxide: V}, "vcc_off":
                {...}} greatest over each one's cases
  tpd_rise_s    V(A) crossing 50 % of VDD to the zero crossing of V(Y)-V(YN)
                at the load's inputs, V(Y)-V(YN) rising (A rising when Y
                follows A); tpd_fall_s the same, V(Y)-V(YN) falling
  trise_s, tfall_s   the differential V(Y)-V(YN) between 20 % and 80 % of its
                step between its low and its high plateau level, rising /
                falling; each within (0, one bit)
  standby       {"A=0": {"Y", "YN", "i_vcc", "i_vdd"}, "A=1": {...}} of the
                asleep cases
  istandby_vcc_A, istandby_vdd_A   of the asleep A state with the greater
                |i_vcc| + |i_vdd| (istandby_state), istandby_A that sum
  max_rate_bps  highest bit rate of an alternating 1010... on A (linear
                edges, 0-100 % = RATE_EDGE of a bit, from 0 V to VDD) at which
                the least differential swing at the load's inputs over
                bench_cml.RATE_MEAS_PERIODS periods stays above
                ln(99) kT/q at cml.steer_temp: the cml bench's definition
                and search (bench_cml.max_rate_search, rate_swing);
                max_rate_steps the (rate, least swing) runs in order
  load          "cml_buf_x1 netlist"; input_slew_s the 20-80 % time of A
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from nodebridge import bench_cml, graph, sim
from nodebridge.bench_cml import _greatest, _least
from nodebridge.sim import (HBT_MODELS, MOS_MODELS, SimError, corner_settings, first_edge,
                            lib_lines, mos_opvar, number, oxide, parse_measurements, plateau, pwl,
                            read_subckt, runs)
from nodebridge.spec import load_cell, steering_limit
from nodebridge.spice import statements

KIND = "cmos2cml"
LOAD_CELL = "cml_buf_x1"
# Port order of the .subckt line (the cell brief fixes it; the block relies on it).
PORTS = ["A", "Y", "YN", "VBN", "VCC", "VSS", "VDD", "SLEEP"]
NODES = {"A": "a", "Y": "y", "YN": "yn", "VBN": "vbn", "VCC": "vcc_dut", "VSS": "0",
         "VDD": "vdd_dut", "SLEEP": "sleep"}

BITS = (0, 0, 1, 1, 0, 0, 1, 0)
BIT_PERIOD = 1e-9
TSTEP = 1e-12
TMAXSTEP = 2e-12
SLEW_FRACTION = 0.6        # 20-80 % of a linear ramp is 0.6 of its 0-100 % time
VBN_GUESS = 0.95           # V, .nodeset only
OP_GMIN = bench_cml.OP_GMIN
OP_VBN_TOL_V = bench_cml.OP_VBN_TOL_V
RATE_EDGE = bench_cml.RATE_EDGE
RATE_STEP = bench_cml.RATE_STEP
# The search's bounds and bisections: 4 to 64 Gb/s (this cell's max rate was
# 11.9 to 40.8 Gb/s over corners and levels, 2026-12-18; a rate outside
# raises), 8 halvings of log(rate): within 16^(1/256) - 1 = 1.1 % below
# the true value, in 9 runs in seven rounds (bench_cml.max_rate_search; a
# post-layout run takes about 25 s).
RATE_LO_BPS, RATE_HI_BPS, RATE_STEPS = 4e9, 64e9, 8

# case -> (VCC on, VDD on, A, SLEEP, bias on); A and SLEEP are logic levels of VDD
CASES = {
    "A=1": (True, True, 1, 1, True),
    "A=0": (True, True, 0, 1, True),
    "asleep A=0": (True, True, 0, 0, False),
    "asleep A=1": (True, True, 1, 0, False),
    "vdd_off": (True, False, 0, 0, False),
    "vcc_off A=0 SLEEP=0": (False, True, 0, 0, False),
    "vcc_off A=1 SLEEP=0": (False, True, 1, 0, False),
    "vcc_off A=0 SLEEP=1": (False, True, 0, 1, False),
    "vcc_off A=1 SLEEP=1": (False, True, 1, 1, False),
}
AWAKE = ("A=1", "A=0")
ASLEEP = ("asleep A=0", "asleep A=1")


def group(case: str) -> str:
    """The limit group of a case: awake, standby, vdd_off or vcc_off."""
    if case in AWAKE:
        return "awake"
    if case in ASLEEP:
        return "standby"
    return case.split()[0]


def _same(a: str, b: str) -> bool:
    return a.upper() == b.upper()


def _tag(text: str) -> str:
    s = re.sub(r"\W", "_", text).lower()
    if not s:
        raise SimError(f"cannot name a vector after {text!r}")
    return s


def _v(node: str) -> str:
    return "0" if node == "0" else f"v({node})"


# ------------------------------------------------------------------ cells
def check_desc(desc: dict) -> int:
    """The cell description of a cmos2cml cell against the brief's fixed
    interface; returns +1 when Y follows A, -1 when it inverts it."""
    if desc.get("kind") != KIND:
        raise SimError(f"{desc.get('name')}: kind {desc.get('kind')!r} is not {KIND}")
    if [p.upper() for p in desc["ports"]] != PORTS:
        raise SimError(f"{desc['name']}: ports {desc['ports']} are not {PORTS}")
    if desc.get("inputs") != ["A"] or desc.get("outputs") != ["Y", "YN"] or desc.get("bias") != "VBN":
        raise SimError(f"{desc['name']}: inputs/outputs/bias {desc.get('inputs')} "
                       f"{desc.get('outputs')} {desc.get('bias')} are not [A] [Y, YN] VBN")
    f = {k: str(v).replace(" ", "") for k, v in desc.get("function", {}).items()}
    if f == {"Y": "A", "YN": "!A"}:
        return 1
    if f == {"Y": "!A", "YN": "A"}:
        return -1
    raise SimError(f"{desc['name']}: function {desc.get('function')} is not Y = A, YN = !A "
                   "(or the inverse)")


def stages(desc: dict, spec: dict, dut: Path, load: Path) -> list[dict]:
    """[dut, load] with {netlist net: bench node}."""
    check_desc(desc)
    ld = load_cell(LOAD_CELL, spec)
    nets = spec["supply"]["nets"]
    (la, lan), (ly, lyn) = ld["inputs"], ld["outputs"]
    load_nodes = {la: "y", lan: "yn", ly: "load_y", lyn: "load_yn", ld["bias"]: "vbn",
                  nets["cml"]: "vcc", nets["cmos"]: "vdd", nets["ground"]: "0", "SLEEP": "sleep"}
    out = []
    for name, d, path, nodes in (("dut", desc, dut, NODES), ("load", ld, load, load_nodes)):
        nl = read_subckt(Path(path), d["name"])
        if [p.upper() for p in nl["ports"]] != [p.upper() for p in d["ports"]]:
            raise SimError(f"{path}: .subckt {d['name']} ports {nl['ports']} differ from "
                           f"{d['ports']}")
        m = {}
        for p in nl["ports"]:
            hit = [q for q in nodes if _same(q, p)]
            if len(hit) != 1:
                raise SimError(f"{d['name']}: port {p} has no place in the bench")
            m[p] = nodes[hit[0]]
        for n in nl["nets"] - set(nl["ports"]):
            m[n] = f"x{name}.{n.lower()}"
        out.append({"name": name, "desc": d, "path": Path(path), "netlist": nl, "nodes": m,
                    "wired": wired(Path(path), d["name"], nl)})
    return out


def dut_devices(st: dict, models) -> dict:
    """{instance: {"model", "nets": {terminal: bench node}, "raw": {terminal: net}}}."""
    return {n: {"model": d["model"], "raw": d["nets"],
                "nets": {t: st["nodes"][net] for t, net in d["nets"].items()}}
            for n, d in st["netlist"]["devices"].items() if d["model"] in models}


def wired(path: Path, cell: str, netlist: dict) -> dict:
    """A copy of the netlist (read_subckt) whose device nets are those of
    the whole wire: an RC extraction splits a net into sub-nodes joined by
    wire resistors (R lines, e.g. A, A__P8_GatPoly), which the structural
    rules below must see as one net.  Each group of nets joined by R lines
    is named by its port (a group holding two ports raises: a short) or else
    by its shortest name.  Device instances keep their names."""
    text = Path(path).read_text()
    try:
        stmts = statements(text, str(path))
    except ValueError as e:
        raise SimError(str(e)) from None
    parent: dict[str, str] = {}

    def find(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n
    inside = False
    for no, st in stmts:
        w = st.split()
        head = w[0].lower()
        if head == ".subckt":
            inside = len(w) > 1 and w[1].lower() == cell.lower()
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if inside and head[0] == "r":
            if len(w) < 4:
                raise SimError(f"{path}:{no}: resistor line without two nets and a value: {st!r}")
            a, b = find(w[1]), find(w[2])
            if a != b:
                parent[a] = b
    groups: dict[str, list] = {}
    for n in netlist["nets"] | set(parent):
        groups.setdefault(find(n), []).append(n)
    name = {}
    for members in groups.values():
        ports = [m for m in members if m in netlist["ports"]]
        if len(ports) > 1:
            raise SimError(f"{path}: ports {sorted(ports)} joined by wire resistors")
        rep = ports[0] if ports else min(members, key=lambda m: (len(m), m))
        for m in members:
            name[m] = rep
    return {"ports": list(netlist["ports"]), "nets": set(name.values()),
            "devices": {n: {"model": d["model"], "nets": {t: name.get(x, x) for t, x in d["nets"].items()}}
                        for n, d in netlist["devices"].items()}}


def bias_devices(netlist: dict) -> dict:
    """MOS of the netlist whose gate is the port VBN."""
    vbn = next(p for p in netlist["ports"] if _same(p, "VBN"))
    out = {n: d for n, d in netlist["devices"].items()
           if d["model"] in MOS_MODELS and d["nets"]["G"] == vbn}
    if not out:
        raise SimError("no MOS gated by VBN in the DUT")
    return out


def tail_devices(netlist: dict) -> dict:
    """The tail: the VBN-gated MOS with a channel end (D or S) on the pair's
    common source.  The pair's complementary input is a net that a MOS gated
    by A drives from its channel (the cell's inverter) and that gates another
    MOS; the common source is the net, other than the supplies, that is a
    channel end both of an nmos gated by A and of an nmos gated by that
    complementary input.  Fingers of one device (separate calls in an
    extraction, D and S either way round) all count; an RC extraction's
    netlist is read through wired().  Raises unless exactly one such net
    exists."""
    ports = {p.upper(): p for p in netlist["ports"]}
    a, vbn = ports["A"], ports["VBN"]
    rails = {ports["VSS"], ports["VDD"], ports["VCC"]}
    mos = {n: d for n, d in netlist["devices"].items() if d["model"] in MOS_MODELS}

    def ends(d):
        return {d["nets"]["D"], d["nets"]["S"]}
    gates = {d["nets"]["G"] for d in mos.values()}
    by_a = [d for d in mos.values() if d["nets"]["G"] == a]
    comp = set().union(set(), *[ends(d) for d in by_a]) & gates - rails - {a, vbn}
    nmos = [d for d in mos.values() if d["model"].endswith("nmos")]
    side_a = set().union(set(), *[ends(d) for d in nmos if d["nets"]["G"] == a])
    side_c = set().union(set(), *[ends(d) for d in nmos if d["nets"]["G"] in comp])
    common = side_a & side_c - rails
    if len(common) != 1:
        raise SimError(f"the pair's common source is not one net: {sorted(common)} "
                       f"(complementary input {sorted(comp)})")
    (net,) = common
    out = {n: d for n, d in bias_devices(netlist).items() if net in ends(d)}
    if not out:
        raise SimError(f"no VBN-gated MOS on the pair's common source {net}")
    return out


def reference_device(desc: dict) -> tuple[str, str]:
    """(model, "w= l= ng=") of the DUT's tail from its cell description: the
    one cell.toml MOS that tail_devices picks on the description's devices."""
    devs = {n: {"model": d["model"], "nets": d["nets"]} for n, d in desc["devices"].items()
            if d["model"] in MOS_MODELS}
    tails = tail_devices({"ports": desc["ports"], "devices": devs})
    if len(tails) != 1:
        raise SimError(f"{desc['name']}: expected one tail MOS in cell.toml, found {sorted(tails)}")
    d = desc["devices"][next(iter(tails))]
    um = 1e-6   # nodebridge.spec.load_cell gives sizes in um
    return d["model"], (f"w={number(d['w'], 'w') * um:.6g} l={number(d['l'], 'l') * um:.6g} "
                        f"ng={int(d.get('ng', 1))}")


# ------------------------------------------------------------------ decks
def deck(sts: list[dict], cell: str, corner: str, spec: dict, case: str, body: list[str],
         bits=None, period=None, edge=None, tstep=None, tmax=None, saves=()) -> str:
    """A deck: case "tran"/"rate" (transient of `bits`, A from 0 V to VDD)
    or one of CASES (operating point); body = control lines after the
    analysis; saves = vectors saved besides all node voltages and source
    currents (operating-point values of the transient)."""
    cs = corner_settings(spec, corner)
    tran = case in ("tran", "rate")
    if tran:
        vcc_on, vdd_on, a_val, sleep_val, bias_on = True, True, None, 1, True
    elif case in CASES:
        vcc_on, vdd_on, a_val, sleep_val, bias_on = CASES[case]
    else:
        raise SimError(f"unknown deck case {case!r}")
    vcc = cs["vcc"] if vcc_on else 0.0
    vdd = cs["vdd"] if vdd_on else 0.0
    ref_model, ref_params = reference_device(sts[0]["desc"])
    lines = [f"* node-bridge {KIND} bench: {cell} at corner {corner}, {case} deck",
             "* written by nodebridge/bench_c2l.py", lib_lines(cs)]
    for p in dict.fromkeys(str(s["path"].resolve()) for s in sts):
        if re.search(r"\s", p):
            raise SimError(f"netlist path with white space: {p}")
        lines.append(f".include {p}")
    lines += [f".temp {cs['temp']:.6g}",
              f"VCML vcc 0 {vcc:.6g}", f"VCMOS vdd 0 {vdd:.6g}",
              "VSENSE_VCC vcc vcc_dut 0", "VSENSE_VDD vdd vdd_dut 0",
              f"VSLEEP sleep 0 {sleep_val * vdd:.6g}"]
    if bias_on:
        lines += [f"IREF 0 vbn {cs['itail']:.6g}", f"XMREF vbn vbn 0 0 {ref_model} {ref_params}"]
    else:
        lines += ["VBNOFF vbn 0 0"]
    if tran:
        lines.append(f"VA a 0 PWL({pwl((0.0, vdd), bits, period, edge)})")
        first = bits[0]
    else:
        lines.append(f"VA a 0 {a_val * vdd:.6g}")
        first = a_val
    for s in sts:
        nl = s["netlist"]
        lines.append(f"x{s['name']} " + " ".join(s["nodes"][p] for p in nl["ports"])
                     + f" {s['desc']['name']}")
    if bias_on:
        pol = check_desc(sts[0]["desc"])
        y_hi = first if pol > 0 else 1 - first
        lines.append(f".nodeset v(vbn)={VBN_GUESS:.6g} "
                     f"v(y)={vcc - cs['swing'] * (1 - y_hi):.6g} v(yn)={vcc - cs['swing'] * y_hi:.6g}")
    lines += [".control", "set num_threads=1"]
    if saves:
        lines.append("save all " + " ".join(saves))
    if tran:
        lines.append(f"tran {tstep:.6g} {len(bits) * period:.9g} 0 {tmax:.6g}")
    else:
        lines += [f"option gmin={OP_GMIN:.6g}", "op"]
    return "\n".join(lines + body + [".endc", ".end", ""])


def _print(body: list[str], names: list[str]) -> list[str]:
    return body + ["echo NB_BEGIN"] + [f"print {n}" for n in names] + ["echo NB_END"]


def _hbt_lets(lines: list, dut: dict) -> list[tuple[str, str]]:
    """let vbc_<tag>, vce_<tag> of every DUT HBT; [(instance, tag)]."""
    out = []
    for n, d in dut_devices(dut, HBT_MODELS).items():
        tag = _tag(n)
        t = d["nets"]
        lines.append(f"let vbc_{tag} = {_v(t['B'])} - {_v(t['C'])}")
        lines.append(f"let vce_{tag} = {_v(t['C'])} - {_v(t['E'])}")
        out.append((n, tag))
    return out


def input_edge(spec: dict) -> float:
    """0-100 % time of the linear ramp whose 20-80 % time is the compare slew."""
    return number(spec["timing"]["compare"]["input_transition"], "input_transition") / SLEW_FRACTION


def tran_plan(sts: list[dict], spec: dict, corner: str) -> dict:
    """Control lines of the transient deck, the names it prints and how to
    read them back (tran_figures)."""
    cs = corner_settings(spec, corner)
    dut = sts[0]
    pol = check_desc(dut["desc"])
    vdd = cs["vdd"]
    lines = ["let vd = v(y) - v(yn)"]
    names: list[str] = []

    def meas(name, body):
        lines.append(f"meas tran {name} {body}")
        names.append(name)

    tails = tail_devices(dut["wired"])
    ids = [mos_opvar("dut", n, d["model"], "ids") for n, d in tails.items()]
    saves = list(ids)
    lines.append("let itail_dut = " + " + ".join(ids))
    hd = []
    for n, d in bias_devices(dut["wired"]).items():
        vds, vdss = (mos_opvar("dut", n, d["model"], p) for p in ("vds", "vdss"))
        saves += [vds, vdss]
        lines.append(f"let hd_{_tag(n)} = {vds} - {vdss}")
        hd.append((n, _tag(n)))
    hbts = _hbt_lets(lines, dut)
    mos = dut_devices(dut, MOS_MODELS)
    for n, d in mos.items():
        bench_cml._max_pairs(lines, f"mos_{_tag(n)}", d["nets"])

    for val in (1, 0):
        t0, t1 = plateau(val, BITS, BIT_PERIOD)
        win = f"from={t0:.6g} to={t1:.6g}"
        for key, vec in (("y", "v(y)"), ("yn", "v(yn)"), ("d", "vd"), ("a", "v(a)"),
                         ("icc", "i(vsense_vcc)"), ("idd", "i(vsense_vdd)"),
                         ("itail", "itail_dut"), ("vbn", "v(vbn)")):
            meas(f"s{val}_{key}", f"AVG {vec} {win}")
        for _, tag in hd:
            meas(f"s{val}_hd_{tag}", f"AVG hd_{tag} {win}")
    run_keys = []
    for k, (val, t0, t1) in enumerate(runs(BITS, BIT_PERIOD)):
        meas(f"r{k}", f"AVG vd from={t1 - 0.5 * BIT_PERIOD:.6g} to={t1 - 0.05 * BIT_PERIOD:.6g}")
        run_keys.append((f"r{k}", f"run{k}@A={val}", val))
    # the differential between its low and its high plateau level; edges
    # named by the differential's direction (up: V(Y)-V(YN) rising, at A
    # rising when Y follows A)
    hi, lo = (1, 0) if pol > 0 else (0, 1)
    lines.append(f"let d20 = s{lo}_d + 0.2 * (s{hi}_d - s{lo}_d)")
    lines.append(f"let d80 = s{lo}_d + 0.8 * (s{hi}_d - s{lo}_d)")
    for d_dir, tag in (("RISE", "up"), ("FALL", "dn")):
        a_rising = (d_dir == "RISE") == (pol > 0)
        a_dir = "RISE" if a_rising else "FALL"
        td = first_edge(a_rising, BITS, BIT_PERIOD) - 0.5 * BIT_PERIOD
        meas(f"tpd_{tag}", f"TRIG v(a) VAL={0.5 * vdd:.6g} {a_dir}=1 TD={td:.6g} "
                           f"TARG vd VAL=0 {d_dir}=1 TD={td:.6g}")
        meas(f"t20_{tag}", f"WHEN vd=$&d20 {d_dir}=1 TD={td:.6g}")
        meas(f"t80_{tag}", f"WHEN vd=$&d80 {d_dir}=1 TD={td:.6g}")
    windowed = []
    tstop = len(BITS) * BIT_PERIOD
    vectors = [(f"vbc_{tag}", "vbc_V", n) for n, tag in hbts]
    vectors += [(f"vce_{tag}", "vce_V", n) for n, tag in hbts]
    vectors += [(f"mos_{_tag(n)}", "mos_v_V", n) for n in mos]
    for vec, fig, n in vectors:
        for k, (val, t0, t1) in enumerate(runs(BITS, BIT_PERIOD)):
            name = f"{vec}_w{k}"
            meas(name, f"MAX {vec} from={t0:.6g} to={min(t1, tstop):.6g}")
            windowed.append((name, fig, f"dut.{n}@A={val}"))
    return {"saves": saves, "control": _print(lines, names),
            "names": names, "windowed": windowed, "runs": run_keys,
            "hd": [(f"dut.{n}", tag) for n, tag in hd], "polarity": pol,
            "mos_model": {f"dut.{n}": d["model"] for n, d in mos.items()}, "settings": cs}


def op_plan(sts: list[dict], spec: dict, corner: str) -> dict:
    """Control lines of an operating-point deck and its names."""
    dut = sts[0]
    lines = ["let op_icc = i(vsense_vcc)", "let op_idd = i(vsense_vdd)", "let op_vbn = v(vbn)",
             "let op_y = v(y)", "let op_yn = v(yn)", "let op_a = v(a)"]
    names = ["op_icc", "op_idd", "op_vbn", "op_y", "op_yn", "op_a"]
    hbt = {}
    for n, tag in _hbt_lets(lines, dut):
        names += [f"vbc_{tag}", f"vce_{tag}"]
        hbt[n] = tag
    mos = {}
    for n, d in dut_devices(dut, MOS_MODELS).items():
        vec = f"mos_{_tag(n)}"
        bench_cml._max_pairs(lines, vec, d["nets"])
        names.append(vec)
        mos[n] = (vec, d["model"])
    cs = corner_settings(spec, corner)
    return {"control": _print(lines, names), "names": names, "hbt": hbt, "mos": mos,
            "vcc": cs["vcc"], "vdd": cs["vdd"]}


def rate_plan(spec: dict, corner: str, rate: float) -> dict:
    """Alternating 1010... on A at `rate` (starting with 1); prints rp<k> /
    rn<k>, the greatest / least V(Y)-V(YN) of measured period k (the names
    of bench_cml.rate_swing)."""
    rate = number(rate, "rate")
    bit = 1.0 / rate
    settle = 2 * math.ceil(max(bench_cml.RATE_SETTLE_BITS, bench_cml.RATE_SETTLE_S / bit) / 2)
    n_bits = settle + 2 * bench_cml.RATE_MEAS_PERIODS
    lines, names = ["let vd = v(y) - v(yn)"], []
    for k in range(bench_cml.RATE_MEAS_PERIODS):
        t0 = (settle + 2 * k) * bit
        win = f"from={t0:.9g} to={t0 + 2 * bit:.9g}"
        lines += [f"meas tran rp{k} MAX vd {win}", f"meas tran rn{k} MIN vd {win}"]
        names += [f"rp{k}", f"rn{k}"]
    return {"control": _print(lines, names), "names": names, "bit": bit,
            "bits": tuple(1 - (i % 2) for i in range(n_bits))}


# ---------------------------------------------------------------- figures
def edge_time(t_from: float, t_to: float, what: str) -> float:
    dt = t_to - t_from
    if not 0 < dt < BIT_PERIOD:
        raise SimError(f"{what} = {dt:.4g} s is not within (0, {BIT_PERIOD:g}) s")
    return dt


def tran_figures(values: dict, plan: dict, steer: float) -> dict:
    """Figures of the transient deck from its parsed values."""
    pol = plan["polarity"]
    states, ok = {}, {}
    for val in (1, 0):
        st = {"Y": values[f"s{val}_y"], "YN": values[f"s{val}_yn"], "diff": values[f"s{val}_d"],
              "A": values[f"s{val}_a"], "i_vcc_tran": values[f"s{val}_icc"],
              "i_vdd_tran": values[f"s{val}_idd"], "itail": values[f"s{val}_itail"],
              "vbn": values[f"s{val}_vbn"]}
        states[f"A={val}"] = st
        sign = pol if val else -pol
        ok[f"A={val}"] = sign * st["diff"] >= steer
    swing_runs, margins = {}, []
    for name, key, val in plan["runs"]:
        swing_runs[key] = values[name]
        margins.append((pol if val else -pol) * values[name] - steer)
    per: dict[str, dict] = {"vbc_V": {}, "vce_V": {}, "mos_v_V": {}}
    for name, fig, key in plan["windowed"]:
        per[fig][key] = max(values[name], per[fig].get(key, -math.inf))
    hd = {f"{dev}@A={val}": values[f"s{val}_hd_{tag}"] for dev, tag in plan["hd"] for val in (1, 0)}
    return {
        "states": states, "function_ok": ok, "steer_limit_V": steer,
        "swing_runs_V": swing_runs,
        "swing_min_V": min(abs(v) for v in swing_runs.values()),
        "swing_max_V": max(abs(v) for v in swing_runs.values()),
        "steer_margin_V": min(margins),
        "itail_A": (states["A=1"]["itail"] + states["A=0"]["itail"]) / 2,
        "headroom_dev_V": hd, "headroom_V": _least(hd)[1],
        "vbc_V": per["vbc_V"], "vce_V": per["vce_V"], "mos_v_V": per["mos_v_V"],
        "mos_model": dict(plan["mos_model"]),
        "tpd_rise_s": values["tpd_up"], "tpd_fall_s": values["tpd_dn"],
        "trise_s": edge_time(values["t20_up"], values["t80_up"], "trise_s"),
        "tfall_s": edge_time(values["t80_dn"], values["t20_dn"], "tfall_s"),
    }


def op_check(values: dict, case: str) -> None:
    """V(VBN) on the ground net in the bias-off cases, else SimError."""
    if not CASES[case][4] and abs(values["op_vbn"]) > OP_VBN_TOL_V:
        raise SimError(f"{case}: V(VBN) = {values['op_vbn']:.4g} V, not on the ground net")


def case_figures(out: dict, by_case: dict, plan: dict) -> dict:
    """Merge the operating points of every case into the transient's figures
    (out, changed in place and returned)."""
    if set(by_case) != set(CASES):
        raise SimError(f"operating points {sorted(by_case)} are not the cases {sorted(CASES)}")
    model = out["mos_model"]
    mos_case: dict[str, dict] = {}
    for case, vals in by_case.items():
        op_check(vals, case)
        for n, tag in plan["hbt"].items():
            for fig, vec in (("vbc_V", f"vbc_{tag}"), ("vce_V", f"vce_{tag}")):
                key = f"dut.{n}@{case}"
                out[fig][key] = max(vals[vec], out[fig].get(key, -math.inf))
        for n, (vec, _) in plan["mos"].items():
            key = f"dut.{n}@{case}"
            if case in AWAKE:
                out["mos_v_V"][key] = max(vals[vec], out["mos_v_V"].get(key, -math.inf))
            else:
                mos_case.setdefault(case, {})[key] = vals[vec]
    for case in AWAKE:
        mos_case[case] = {k: v for k, v in out["mos_v_V"].items() if k.endswith(f"@{case}")}
    out["mos_all_V"] = {k: v for case in CASES for k, v in mos_case[case].items()}
    out["mos_case_V"], out["mos_case_at"] = {}, {}
    for case in CASES:
        by_ox: dict[str, dict] = {}
        for key, v in mos_case[case].items():
            by_ox.setdefault(oxide(model[key.split("@")[0]]), {})[key] = v
        out["mos_case_at"][case] = {ox: _greatest(d)[0] for ox, d in by_ox.items()}
        out["mos_case_V"][case] = {ox: _greatest(d)[1] for ox, d in by_ox.items()}
    for ox in ("lv", "hv"):
        vals = [v[ox] for c, v in out["mos_case_V"].items() if c in AWAKE and ox in v]
        if vals:
            out[f"mos_{ox}_max_V"] = max(vals)
    out["hbt_count"] = len(plan["hbt"])
    for fig in ("vbc", "vce"):
        if plan["hbt"]:
            out[f"{fig}_max_key"], out[f"{fig}_max_V"] = _greatest(out[f"{fig}_V"])
        elif out[f"{fig}_V"]:
            raise SimError(f"{fig}_V without an HBT in the DUT")

    def grouped(g):
        cases = [c for c in CASES if group(c) == g]
        v, at = {}, {}
        for c in cases:
            for ox, x in out["mos_case_V"][c].items():
                if ox not in v or x > v[ox]:
                    v[ox], at[ox] = x, out["mos_case_at"][c][ox]
        return v, at
    out["mos_standby_V"], out["mos_standby_at"] = grouped("standby")
    out["mos_supply_off_V"], out["mos_supply_off_at"] = {}, {}
    for g in ("vdd_off", "vcc_off"):
        out["mos_supply_off_V"][g], out["mos_supply_off_at"][g] = grouped(g)
    for case in AWAKE:
        st = out["states"][case]
        st["i_vcc"], st["i_vdd"] = by_case[case]["op_icc"], by_case[case]["op_idd"]
    icc = (out["states"]["A=1"]["i_vcc"] + out["states"]["A=0"]["i_vcc"]) / 2
    idd = (out["states"]["A=1"]["i_vdd"] + out["states"]["A=0"]["i_vdd"]) / 2
    if not icc > 0:
        raise SimError(f"awake DUT current from VCC {icc:.4g} A is not positive (sense sources?)")
    out["icc_A"], out["idd_A"] = icc, idd
    out["power_W"] = plan["vcc"] * icc + plan["vdd"] * idd
    sb = {}
    for case in ASLEEP:
        v = by_case[case]
        sb[case.split()[1]] = {"Y": v["op_y"], "YN": v["op_yn"], "i_vcc": v["op_icc"],
                               "i_vdd": v["op_idd"]}
    out["standby"] = sb
    state = max(sb, key=lambda s: abs(sb[s]["i_vcc"]) + abs(sb[s]["i_vdd"]))
    out["istandby_state"] = state
    out["istandby_vcc_A"], out["istandby_vdd_A"] = sb[state]["i_vcc"], sb[state]["i_vdd"]
    out["istandby_A"] = abs(sb[state]["i_vcc"]) + abs(sb[state]["i_vdd"])
    return out


# ---------------------------------------------------------------- running
def run_corner(dut: Path, cell: str, corner: str, spec: dict, run_dir: Path, load: Path,
               max_rate: bool = True, cells_dir: Path | None = None) -> dict:
    """Every deck of one corner (module doc); returns the figures.  dut and
    load are netlists of one level (schematic or post-layout); cells_dir
    (default: the repository's cells/) holds <cell>/cell.toml."""
    desc = load_cell(cell, spec, cells_dir)
    sts = stages(desc, spec, Path(dut), Path(load))
    ngspice = sim.find_ngspice()
    run_dir = sim.prepare_run_dir(Path(run_dir))
    stem = f"{cell}_{corner}"
    steer = steering_limit(spec["supply"]["cml"]["steer_temp"])
    edge = input_edge(spec)

    def tran():
        plan = tran_plan(sts, spec, corner)
        text = deck(sts, cell, corner, spec, "tran", plan["control"], BITS, BIT_PERIOD, edge,
                    TSTEP, TMAXSTEP, saves=plan["saves"])
        return tran_figures(parse_measurements(sim.run_deck(ngspice, run_dir, f"{stem}_tran", text),
                                               plan["names"]), plan, steer)
    op = op_plan(sts, spec, corner)

    def op_case(case):
        log = sim.run_deck(ngspice, run_dir, f"{stem}_{_tag(case)}",
                           deck(sts, cell, corner, spec, case, op["control"]))
        return parse_measurements(log, op["names"])

    def rate():
        def swing_at(r):
            p = rate_plan(spec, corner, r)
            text = deck(sts, cell, corner, spec, "rate", p["control"], p["bits"], p["bit"],
                        RATE_EDGE * p["bit"], RATE_STEP * p["bit"], RATE_STEP * p["bit"])
            log = sim.run_deck(ngspice, run_dir, bench_cml.rate_stem(stem, r), text)
            return bench_cml.rate_swing(parse_measurements(log, p["names"]))
        return bench_cml.max_rate_search(swing_at, steer, RATE_LO_BPS, RATE_HI_BPS, RATE_STEPS)

    # the transient, the operating points and the max-rate search side by side
    cases = list(CASES)
    parts = graph.side_by_side(tran, lambda: graph.points(op_case, cases), *([rate] if max_rate else []))
    out = parts[0]
    case_figures(out, dict(zip(cases, parts[1])), op)
    out["load"] = f"{LOAD_CELL} netlist"
    out["input_slew_s"] = edge * SLEW_FRACTION
    if max_rate:
        out["max_rate_bps"], out["max_rate_steps"] = parts[2]
    return out
