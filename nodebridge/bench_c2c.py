"""ngspice bench of the CML/ECL-to-CMOS converter (kind "cml2cmos",
cml2cmos_x1), per corner.

Bench (decks written here; shared helpers from nodebridge.sim and
nodebridge.bench_cml):
  driver given   ideal differential CML input (high = the corner's CML
                 supply, low = supply - cml.swing) -> DRV (the ecl_buf_x1
                 netlist `driver`, of the same level as the DUT: post-layout
                 for a post-layout run) -> DUT (its A, AN at ECL levels)
  driver=None    ideal ECL-level sources on the DUT's A, AN: high = CML
                 supply - ECL_SHIFT_V, low = that - cml.swing (a stated
                 stimulus, not a simulated follower); the standby and
                 supply-off decks then hold both DUT inputs at the level
                 given below under "driver=None"
Load on Y: one capacitor of spec/timing.toml [compare] output_load to the
ground net.
Bias: VBN from the spec's tail current (cml.tail_current) into one
diode-connected reference of ecl_buf_x1's tail model and size (its cell.toml
MOS whose drain is the pair's emitter net): the VBN that the slice's bias
line gives an ecl_buf_x1 tail, so the driver's tail carries the spec current
and the DUT's tail MT (cell.toml: 1.5 x a buffer tail) its own share.
VDD = the corner's cmos_supply, VCC = its cml_supply; the DUT's VCC and VDD
pins each go through a 0 V sense source from the supply (+) to the pin (-):
ngspice counts a source's current positive from + through the source, so
positive is current into the DUT.  SLEEP of DUT and DRV: a source at VDD
(awake) or at the ground net (standby).  Corner libraries: nodebridge.sim.
lib_lines (thin- and thick-oxide MOS, HBT, resistors).  Every deck sets
num_threads=1.

Decks per corner, each with its log in run_dir:
  <cell>_<corner>           transient, bit pattern BITS at BIT_PERIOD, EDGE
                            linear edges of the ideal source
  <cell>_<corner>_standby   operating point, bias off (VBN held on the ground
                            net by a 0 V source), SLEEP low, DRV's inputs both
                            at the CML supply (its own driver, a cml_buf_x1,
                            asleep: its loads pull both outputs to the
                            supply), so the DUT's inputs sit where the asleep
                            DRV leaves them (simulated, read back as
                            standby_inputs_V)
  <cell>_<corner>_vdd_off   the same with the CMOS supply at 0 V
  <cell>_<corner>_vcc_off   CML supply at 0 V, CMOS supply up, SLEEP at VDD
                            (the CMOS side awake, as nodebridge.bench_slice's
                            vcc_off run), VBN held at the ground net, DRV's
                            inputs at 0 V
  <cell>_<corner>_rate<k>   transients of the max-rate search
  driver=None: the operating-point decks hold both DUT inputs at the CML
  supply (standby, vdd_off; the highest level an asleep follower's emitter
  can take, its collector being on that supply) and at 0 V (vcc_off).
The operating-point decks run with GMIN = bench_cml.OP_GMIN (1e-18 S; see
there); the transients keep ngspice's default.  No .nodeset is written: the
prototype netlist's operating points were found without one at the typical
and slow corners.  A log with a convergence failure raises SimError
(nodebridge.sim.parse_measurements: only a dynamic gmin stepping failure
that ngspice completed by true gmin or source stepping is accepted).

Figures of one corner (SI units), DUT only unless said:
  states        {"A=1": {"Y": V, "i_vcc": A, "i_vdd": A, "A": V, "AN": V},
                "A=0": {...}}: averages over the settled plateau
                (nodebridge.sim.plateau) of V(Y), the DUT's supply currents
                and its input levels
  function_ok   {"A=1": bool, "A=0": bool}: V(Y) above FUNC_HIGH x VDD where
                the function (cell.toml) sets Y to 1, below FUNC_LOW x VDD
                where it sets it to 0
  power_W       {"A=1": W, "A=0": W}: VCC x i_vcc + VDD x i_vdd of the state
  tpd_rise_s    DUT input V(A)-V(AN) zero crossing to V(Y) crossing 50 % of
                VDD, Y rising; tpd_fall_s the same with Y falling
  trise_s, tfall_s   V(Y) from 20 % to 80 % of VDD rising / 80 % to 20 %
                falling; each within (0, one bit)
  mos_v_V       {"dut.<instance>@<state>": V} greatest |V| of the pairs GS GD
                DS GB DB SB of every DUT MOS (bulk: the net its line gives),
                maximum over the whole transient while the input is in that
                state (edges included); mos_model {"dut.<instance>": model}
  mos_lv_max_V, mos_hv_max_V   greatest of mos_v_V per oxide (awake)
  standby       {"Y": V, "i_vcc": A, "i_vdd": A} of the standby deck
  standby_inputs_V {"A": V, "AN": V} of the standby deck (from the asleep DRV)
  istandby_vcc_A, istandby_vdd_A, istandby_A   standby deck's DUT supply
                currents and their sum; i_vcc must be >= 0 (the VCC pin is a
                pass-through), i_vdd > 0, V(VBN) 0 within OP_VBN_TOL_V, else
                SimError
  mos_standby_V {"lv": V, "hv": V} greatest DUT MOS terminal-pair voltage in
                the standby deck (mos_standby_at: the device)
  mos_supply_off_V  {"vdd_off": {"lv", "hv"}, "vcc_off": {...}} the same for
                the supply-off decks (mos_supply_off_at)
  max_rate_bps  highest bit rate of an alternating 1010... pattern (from the
                ideal source, through DRV when given) at which V(Y) still
                goes above FUNC_HIGH x VDD and below FUNC_LOW x VDD in every
                measured period: bench_cml.max_rate_search (fixed count:
                RATE_STEPS halvings between RATE_LO_BPS and RATE_HI_BPS) on the margin
                min over periods of min(max V(Y) - FUNC_HIGH VDD,
                FUNC_LOW VDD - min V(Y)), passing when > 0; max_rate_steps
                the (rate, margin) runs in order
  driver        "ecl_buf_x1 netlist" or "ideal ECL sources"
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from nodebridge import bench_cml, graph, sim, verdict
from nodebridge.sim import (MOS_MODELS, SimError, corner_settings, first_edge, lib_lines,
                            oxide, parse_measurements, plateau, pwl, read_subckt, runs)
from nodebridge.spec import load_cell

KIND = "cml2cmos"
DRIVER_CELL = "ecl_buf_x1"

BITS = (0, 0, 1, 1, 0, 0, 1, 0)
BIT_PERIOD = 1e-9
EDGE = 10e-12
TSTEP = 1e-12
TMAXSTEP = 2e-12
# Ideal ECL level shift of driver=None: one vBE of an npn13G2 follower, the
# 0.85 V starting guess of bench_cml (cell.toml of cml2cmos_x1: ECL levels
# 1.0-1.3 V at the typical corner's 2.10 V supply).  A stimulus choice only.
ECL_SHIFT_V = 0.85
# Function thresholds of V(Y) as fractions of VDD: the verdict's (figure
# contract of kind cml2cmos).
FUNC_HIGH = verdict.C2C_FUNC_HIGH
FUNC_LOW = verdict.C2C_FUNC_LOW
OP_GMIN = bench_cml.OP_GMIN
OP_VBN_TOL_V = bench_cml.OP_VBN_TOL_V
OP_CASES = ("standby", "vdd_off", "vcc_off")
# The search's bounds and halvings: 4 to 16 Gb/s in 8 halvings of log(rate),
# the grid of bench_cml's 1 to 256 Gb/s in 10 (steps of 1/128 octave): the
# same points and the same last bracket, so the same rate, where it lies
# between 4 and 16 Gb/s (this cell's max rate was 4.6 to 7.3 Gb/s over
# corners and levels, 2026-12-18; a rate outside raises).  Its run at the
# 256 Gb/s bound took 7.5 min post-layout at the slow corner, 2026-12-18.
RATE_LO_BPS, RATE_HI_BPS, RATE_STEPS = 4e9, 16e9, 8
# max-rate decks: settling, measured periods, edges and steps (fractions of a bit)
RATE_SETTLE_BITS = 16
RATE_SETTLE_S = 2e-9
RATE_MEAS_PERIODS = 4
RATE_EDGE = 0.2
RATE_STEP = 0.01


def _same(a: str, b: str) -> bool:
    return a.upper() == b.upper()


def polarity(desc: dict) -> int:
    """+1 when outputs[0] follows inputs[0], -1 when it inverts it."""
    (a, _), (y,) = desc["inputs"], desc["outputs"]
    f = desc["function"].get(y, "").replace(" ", "")
    if f == a:
        return 1
    if f == "!" + a:
        return -1
    raise SimError(f"{desc['name']}: function {desc['function']} is not Y = A or Y = !A")


def state_name(desc: dict, val: int) -> str:
    return f"{desc['inputs'][0]}={val}"


# ------------------------------------------------------------------ stages
def stage(name: str, desc: dict, path: Path, nodes: dict) -> dict:
    """One subcircuit instance: its netlist (read_subckt, ports checked
    against cell.toml) and {netlist net: bench node}; nodes maps cell.toml
    port names to bench nodes."""
    netlist = read_subckt(Path(path), desc["name"])
    if [p.upper() for p in netlist["ports"]] != [p.upper() for p in desc["ports"]]:
        raise SimError(f"{path}: .subckt {desc['name']} ports {netlist['ports']} differ from "
                       f"cell.toml {desc['ports']}")
    m = {}
    for p in netlist["ports"]:
        tp = next(q for q in desc["ports"] if _same(q, p))
        if tp not in nodes:
            raise SimError(f"{desc['name']}: port {tp} has no place in the bench")
        m[p] = nodes[tp]
    for n in netlist["nets"] - set(netlist["ports"]):
        m[n] = f"x{name}.{n.lower()}"
    return {"name": name, "desc": desc, "path": Path(path), "netlist": netlist, "nodes": m}


def bench_stages(desc: dict, spec: dict, dut: Path, driver: Path | None) -> list[dict]:
    """[drv,] dut with their bench nodes: ideal input in_p/in_n, DUT inputs
    a/an, output y, vbn, supplies vcc/vdd (DUT: vcc_dut/vdd_dut), sleep."""
    if desc["kind"] != KIND:
        raise SimError(f"{desc['name']}: kind {desc['kind']!r} is not {KIND}")
    nets = spec["supply"]["nets"]
    (a, an), (y,) = desc["inputs"], desc["outputs"]
    out = []
    if driver is not None:
        d = load_cell(DRIVER_CELL, spec)
        (da, dan), (dy, dyn) = d["inputs"], d["outputs"]
        nodes = {da: "in_p", dan: "in_n", dy: "a", dyn: "an", d["bias"]: "vbn",
                 nets["cml"]: "vcc", nets["cmos"]: "vdd", nets["ground"]: "0", "SLEEP": "sleep"}
        out.append(stage("drv", d, driver, nodes))
    nodes = {a: "a", an: "an", y: "y", desc["bias"]: "vbn", nets["cml"]: "vcc_dut",
             nets["cmos"]: "vdd_dut", nets["ground"]: "0", "SLEEP": "sleep"}
    out.append(stage("dut", desc, dut, nodes))
    for inner in desc.get("internal", []):
        if not any(_same(n, inner) for n in out[-1]["netlist"]["nets"]):
            raise SimError(f"{dut}: no net {inner} (cell.toml internal) in .subckt {desc['name']}")
    return out


def dut_mos(stages: list[dict]) -> dict:
    """{instance: {"model", "nets": {terminal: bench node}}} of the DUT's MOS."""
    st = next(s for s in stages if s["name"] == "dut")
    out = {n: {"model": d["model"], "nets": {t: st["nodes"][net] for t, net in d["nets"].items()}}
           for n, d in st["netlist"]["devices"].items() if d["model"] in MOS_MODELS}
    if not out:
        raise SimError(f"{st['path']}: no MOS in the DUT")
    return out


def _tag(text: str) -> str:
    return re.sub(r"\W", "_", text).lower()


# ------------------------------------------------------------------ decks
def deck(stages: list[dict], cell: str, corner: str, spec: dict, case: str, body: list[str],
         bits=None, period=None, edge=None, tstep=None, tmax=None) -> str:
    """A deck: case "tran"/"rate" (transient of `bits`) or one of OP_CASES
    (operating point); body = control lines after the analysis."""
    cs = corner_settings(spec, corner)
    tran = case in ("tran", "rate")
    if not tran and case not in OP_CASES:
        raise SimError(f"unknown deck case {case!r}")
    vcc = 0.0 if case == "vcc_off" else cs["vcc"]
    vdd = 0.0 if case == "vdd_off" else cs["vdd"]
    sleep = vdd if (tran or case == "vcc_off") else 0.0
    has_drv = stages[0]["name"] == "drv"
    ref_model, ref_params = bench_cml.reference_device(load_cell(DRIVER_CELL, spec))
    load = spec["timing"]["compare"]["output_load"]
    lines = [f"* node-bridge {KIND} bench: {cell} at corner {corner}, {case} deck",
             "* written by nodebridge/bench_c2c.py",
             lib_lines(cs)]
    for p in dict.fromkeys(str(s["path"].resolve()) for s in stages):
        if re.search(r"\s", p):
            raise SimError(f"netlist path with white space: {p}")
        lines.append(f".include {p}")
    lines += [f".temp {cs['temp']:.6g}",
              f"VCML vcc 0 {vcc:.6g}", f"VCMOS vdd 0 {vdd:.6g}",
              "VSENSE_VCC vcc vcc_dut 0", "VSENSE_VDD vdd vdd_dut 0",
              f"VSLEEP sleep 0 {sleep:.6g}"]
    if tran:
        lines += [f"IREF 0 vbn {cs['itail']:.6g}", f"XMREF vbn vbn 0 0 {ref_model} {ref_params}"]
    else:
        lines += ["VBNOFF vbn 0 0"]
    inp = ("in_p", "in_n") if has_drv else ("a", "an")
    if tran:
        hi = cs["vcc"] if has_drv else cs["vcc"] - ECL_SHIFT_V
        lo = hi - cs["swing"]
        lines += [f"VIN_P {inp[0]} 0 PWL({pwl((lo, hi), bits, period, edge)})",
                  f"VIN_N {inp[1]} 0 PWL({pwl((hi, lo), bits, period, edge)})"]
    else:
        level = 0.0 if case == "vcc_off" else cs["vcc"]
        lines += [f"VIN_P {inp[0]} 0 {level:.6g}", f"VIN_N {inp[1]} 0 {level:.6g}"]
    for s in stages:
        nl = s["netlist"]
        lines.append(f"x{s['name']} " + " ".join(s["nodes"][p] for p in nl["ports"])
                     + f" {s['desc']['name']}")
    lines.append(f"CLOAD y 0 {load:.6g}")
    lines += [".control", "set num_threads=1"]
    if tran:
        lines.append(f"tran {tstep:.6g} {len(bits) * period:.9g} 0 {tmax:.6g}")
    else:
        lines += [f"option gmin={OP_GMIN:.6g}", "op"]
    return "\n".join(lines + body + [".endc", ".end", ""])


def _print(body: list[str], names: list[str]) -> list[str]:
    return body + ["echo NB_BEGIN"] + [f"print {n}" for n in names] + ["echo NB_END"]


def tran_plan(stages: list[dict], spec: dict, corner: str) -> dict:
    """Control lines and names of the transient deck."""
    cs = corner_settings(spec, corner)
    desc = stages[-1]["desc"]
    pol = polarity(desc)
    vdd = cs["vdd"]
    lines, names, windowed = ["let din = v(a) - v(an)"], [], []

    def meas(name, body):
        lines.append(f"meas tran {name} {body}")
        names.append(name)

    for val in (1, 0):
        t0, t1 = plateau(val, BITS, BIT_PERIOD)
        win = f"from={t0:.6g} to={t1:.6g}"
        for tag, vec in (("y", "v(y)"), ("a", "v(a)"), ("an", "v(an)"),
                         ("icc", "i(vsense_vcc)"), ("idd", "i(vsense_vdd)")):
            meas(f"s{val}_{tag}", f"AVG {vec} {win}")
    for out_dir, tag in (("RISE", "up"), ("FALL", "dn")):
        in_rising = (out_dir == "RISE") == (pol > 0)
        td = first_edge(in_rising, BITS, BIT_PERIOD) - 0.5 * BIT_PERIOD
        in_dir = "RISE" if in_rising else "FALL"
        meas(f"tpd_{tag}", f"TRIG din VAL=0 {in_dir}=1 TD={td:.6g} "
                           f"TARG v(y) VAL={0.5 * vdd:.6g} {out_dir}=1 TD={td:.6g}")
        meas(f"ty20_{tag}", f"WHEN v(y)={0.2 * vdd:.6g} {out_dir}=1 TD={td:.6g}")
        meas(f"ty80_{tag}", f"WHEN v(y)={0.8 * vdd:.6g} {out_dir}=1 TD={td:.6g}")
    tstop = len(BITS) * BIT_PERIOD
    mos = dut_mos(stages)
    for n, d in mos.items():
        vec = f"mos_{_tag(n)}"
        bench_cml._max_pairs(lines, vec, d["nets"])
        for k, (val, t0, t1) in enumerate(runs(BITS, BIT_PERIOD)):
            name = f"{vec}_w{k}"
            meas(name, f"MAX {vec} from={t0:.6g} to={min(t1, tstop):.6g}")
            windowed.append((name, f"dut.{n}@{state_name(desc, val)}"))
    return {"lines": _print(lines, names), "names": names, "windowed": windowed,
            "mos_model": {f"dut.{n}": d["model"] for n, d in mos.items()},
            "settings": cs, "desc": desc}


def edge_time(t_from: float, t_to: float, what: str) -> float:
    dt = t_to - t_from
    if not 0 < dt < BIT_PERIOD:
        raise SimError(f"{what} = {dt:.4g} s is not within (0, {BIT_PERIOD:g}) s")
    return dt


def function_ok(desc: dict, val: int, y: float, vdd: float) -> bool:
    """V(Y) on the level the function sets for inputs[0] = val."""
    want = val if polarity(desc) > 0 else 1 - val
    return y > FUNC_HIGH * vdd if want else y < FUNC_LOW * vdd


def tran_figures(values: dict, plan: dict) -> dict:
    cs, desc = plan["settings"], plan["desc"]
    a, an = desc["inputs"]
    states, ok, power = {}, {}, {}
    for val in (1, 0):
        sn = state_name(desc, val)
        st = {"Y": values[f"s{val}_y"], "i_vcc": values[f"s{val}_icc"],
              "i_vdd": values[f"s{val}_idd"], a: values[f"s{val}_a"], an: values[f"s{val}_an"]}
        states[sn] = st
        ok[sn] = function_ok(desc, val, st["Y"], cs["vdd"])
        power[sn] = cs["vcc"] * st["i_vcc"] + cs["vdd"] * st["i_vdd"]
    mos_v: dict[str, float] = {}
    for name, key in plan["windowed"]:
        mos_v[key] = max(values[name], mos_v.get(key, -math.inf))
    out = {"states": states, "function_ok": ok, "power_W": power,
           "tpd_rise_s": values["tpd_up"], "tpd_fall_s": values["tpd_dn"],
           "trise_s": edge_time(values["ty20_up"], values["ty80_up"], "trise_s"),
           "tfall_s": edge_time(values["ty80_dn"], values["ty20_dn"], "tfall_s"),
           "mos_v_V": mos_v, "mos_model": dict(plan["mos_model"])}
    for ox in ("lv", "hv"):
        per = [v for k, v in mos_v.items() if oxide(plan["mos_model"][k.split("@")[0]]) == ox]
        if per:
            out[f"mos_{ox}_max_V"] = max(per)
    return out


def op_plan(stages: list[dict]) -> dict:
    lines = ["let op_icc = i(vsense_vcc)", "let op_idd = i(vsense_vdd)", "let op_vbn = v(vbn)",
             "let op_y = v(y)", "let op_a = v(a)", "let op_an = v(an)"]
    names = ["op_icc", "op_idd", "op_vbn", "op_y", "op_a", "op_an"]
    mos = {}
    for n, d in dut_mos(stages).items():
        vec = f"op_mos_{_tag(n)}"
        bench_cml._max_pairs(lines, vec, d["nets"])
        names.append(vec)
        mos[vec] = (f"dut.{n}", d["model"])
    return {"lines": _print(lines, names), "names": names, "mos": mos}


def op_mos(values: dict, plan: dict) -> tuple[dict, dict]:
    per: dict[str, dict] = {}
    for vec, (key, model) in plan["mos"].items():
        per.setdefault(oxide(model), {})[key] = values[vec]
    v, at = {}, {}
    for ox, d in per.items():
        at[ox] = max(d, key=lambda k: d[k])
        v[ox] = d[at[ox]]
    return v, at


def op_check(values: dict, case: str) -> None:
    if abs(values["op_vbn"]) > OP_VBN_TOL_V:
        raise SimError(f"{case}: V(VBN) = {values['op_vbn']:.4g} V, not on the ground net")


def rate_plan(stages: list[dict], spec: dict, corner: str, rate: float) -> dict:
    """Alternating 1010... at `rate`; prints yp<k>/yn<k>, the greatest / least
    V(Y) of measured period k."""
    rate = sim.number(rate, "rate")
    bit = 1.0 / rate
    settle = 2 * math.ceil(max(RATE_SETTLE_BITS, RATE_SETTLE_S / bit) / 2)
    n_bits = settle + 2 * RATE_MEAS_PERIODS
    lines, names = [], []
    for k in range(RATE_MEAS_PERIODS):
        t0 = (settle + 2 * k) * bit
        win = f"from={t0:.9g} to={t0 + 2 * bit:.9g}"
        lines += [f"meas tran yp{k} MAX v(y) {win}", f"meas tran yn{k} MIN v(y) {win}"]
        names += [f"yp{k}", f"yn{k}"]
    return {"lines": _print(lines, names), "names": names, "bit": bit,
            "bits": tuple(1 - (i % 2) for i in range(n_bits)),
            "vdd": corner_settings(spec, corner)["vdd"]}


def rate_margin(values: dict, vdd: float) -> float:
    """Least margin of V(Y) beyond the function thresholds over the periods."""
    m = []
    for k in range(RATE_MEAS_PERIODS):
        m += [values[f"yp{k}"] - FUNC_HIGH * vdd, FUNC_LOW * vdd - values[f"yn{k}"]]
    return min(m)


# ---------------------------------------------------------------- running
def run_corner(dut: Path, cell: str, corner: str, spec: dict, run_dir: Path,
               driver: Path | None = None, max_rate: bool = True) -> dict:
    """Every deck of one corner (module doc); returns the figures."""
    desc = load_cell(cell, spec)
    stages = bench_stages(desc, spec, Path(dut), Path(driver) if driver is not None else None)
    ngspice = sim.find_ngspice()
    run_dir = sim.prepare_run_dir(Path(run_dir))
    stem = f"{cell}_{corner}"
    cs = corner_settings(spec, corner)

    def tran():
        plan = tran_plan(stages, spec, corner)
        text = deck(stages, cell, corner, spec, "tran", plan["lines"], BITS, BIT_PERIOD, EDGE,
                    TSTEP, TMAXSTEP)
        return tran_figures(parse_measurements(sim.run_deck(ngspice, run_dir, stem, text),
                                               plan["names"]), plan)

    op = op_plan(stages)

    def op_case(case):
        log = sim.run_deck(ngspice, run_dir, f"{stem}_{case}",
                           deck(stages, cell, corner, spec, case, op["lines"]))
        v = parse_measurements(log, op["names"])
        op_check(v, case)
        return v

    def rate():
        def margin_at(r):
            p = rate_plan(stages, spec, corner, r)
            text = deck(stages, cell, corner, spec, "rate", p["lines"], p["bits"], p["bit"],
                        RATE_EDGE * p["bit"], RATE_STEP * p["bit"], RATE_STEP * p["bit"])
            log = sim.run_deck(ngspice, run_dir, bench_cml.rate_stem(stem, r), text)
            return rate_margin(parse_measurements(log, p["names"]), cs["vdd"])
        return bench_cml.max_rate_search(margin_at, 0.0, RATE_LO_BPS, RATE_HI_BPS, RATE_STEPS)

    # the transient, the operating points and the max-rate search side by side
    parts = graph.side_by_side(tran, lambda: graph.points(op_case, OP_CASES), *([rate] if max_rate else []))
    out = parts[0]
    out["driver"] = f"{DRIVER_CELL} netlist" if driver is not None else "ideal ECL sources"
    vals = dict(zip(OP_CASES, parts[1]))
    sb = vals["standby"]
    if not sb["op_icc"] >= 0:
        raise SimError(f"standby VCC pin current {sb['op_icc']:.4g} A is negative")
    if not sb["op_idd"] > 0:
        raise SimError(f"standby VDD current {sb['op_idd']:.4g} A is not positive")
    a, an = desc["inputs"]
    out["standby"] = {"Y": sb["op_y"], "i_vcc": sb["op_icc"], "i_vdd": sb["op_idd"]}
    out["standby_inputs_V"] = {a: sb["op_a"], an: sb["op_an"]}
    out["istandby_vcc_A"], out["istandby_vdd_A"] = sb["op_icc"], sb["op_idd"]
    out["istandby_A"] = sb["op_icc"] + sb["op_idd"]
    out["mos_standby_V"], out["mos_standby_at"] = op_mos(sb, op)
    out["mos_supply_off_V"], out["mos_supply_off_at"] = {}, {}
    for case in ("vdd_off", "vcc_off"):
        out["mos_supply_off_V"][case], out["mos_supply_off_at"][case] = op_mos(vals[case], op)

    if max_rate:
        out["max_rate_bps"], out["max_rate_steps"] = parts[2]
    return out
