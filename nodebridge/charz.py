"""Liberty characterisation benches of cml2cmos_x1 (ngspice, one thread per run).

characterise(dut, corner, spec, run_dir, driver=...) returns the
figures of one corner that nodebridge.liberty writes.  Every run has its own
folder under run_dir/<corner>/ with the kit's .spiceinit (nodebridge.sim); a
run that fails or prints a garbled measurement raises SimError.

Input levels (ECL levels).  The inputs A, AN are the outputs of an
ecl_buf_x1.  The levels are taken from an operating point of the driver
netlist (`driver`, the ecl_buf_x1 netlist of the build, post-layout) with
ideal CML inputs (one at the corner's CML supply, the other cml.swing below),
its VBN from the bench reference below: high = V(Y), low = V(YN) of the
driver.  The grid decks then drive A and AN from ideal sources between those
two levels.

Bias.  VBN: the ideal cml.tail_current into a diode-connected sg13_hv_nmos
W=24u L=0.6u ng=6 (a cml_buf_x1 tail's device and size, as
nodebridge.bench_cml does).  VDD and SLEEP on the corner's cmos_supply
(awake), VCC on the corner's cml_supply (a pass-through of the cell).  The
DUT's VDD (with SLEEP) and VCC pins each go through a 0 V sense source.

NLDM grid (spec/timing.toml [liberty]): index_1 input_transition (each of A
and AN a linear ramp whose 20-80 % time is the index value, so 0-100 % =
index / 0.6, the two ramps in opposite directions and simultaneous), index_2
output_load (an ideal capacitor from Y to VSS).  One transient per grid
point: A rises (Y rises), then A falls (Y falls), each edge followed by
HOLD of settling.  Measured (ngspice .meas on the deck's vectors):
  cell_rise / cell_fall   V(A)-V(AN) zero crossing to V(Y) = 50 % of VDD
  rise_transition         V(Y) 20 % -> 80 % of VDD; fall_transition 80 % -> 20 %
  rise_power / fall_power energy per output edge, J: the integral over the
      edge's window (ramp start to the next ramp start or the end) of
      VDD x I(VDD pin and SLEEP) + VCC x I(VCC pin), minus the static part
      (the supply power of the state before the edge up to the input zero
      crossing and of the state after it from then on; the static powers are
      the averages over the last STATIC_WIN of each settled state), and, for
      the rising edge, minus C_load x VDD^2 (the energy the supply delivers to
      the load capacitor, which a timing tool counts as switching power; the
      kit's Liberty tables leave it out too: their values do not grow with the
      load).
The AN arc is the same differential event seen from AN: its NLDM tables are
the same measurements, its unateness negative (AN falling with A rising
gives Y rising).  Internal energy is written once, under the A arc, so that a
power tool that sees both inputs toggle counts it once.

Pin capacitance of A and AN (method): the charge into the pin from its
source over each edge's window, at the grid point (timing.compare
input_transition, timing.compare output_load) = (50 ps, 5 fF), divided by the
pin's voltage step: C = Q_in / (V_end - V_start).  It includes the Miller
charge of the pair's drain swing.  rise_capacitance is from the pin's rising
edge, fall_capacitance from its falling edge.

Leakage (operating points, gmin OP_GMIN): supply power VDD x I_VDD + VCC x
I_VCC of the DUT in the states
  "A&!AN&SLEEP"  awake, A high, AN low (ideal sources at the ECL levels)
  "!A&AN&SLEEP"  awake, A low, AN high
  "!SLEEP"       standby: VBN held at VSS by a 0 V source, SLEEP at VSS, both
                 inputs at the CML supply (where an asleep ecl_buf_x1's
                 outputs float towards)
The awake states include the static current of the current-mode front end
(the tail through the pmos mirror): written as leakage_power of those states.

VBN and SLEEP pin capacitances: small-signal, from an AC analysis at AC_FREQ
at the awake operating point (A low): C = Im(I_pin) / (2 pi f) of a 1 V AC
source in series with the pin.
"""
from __future__ import annotations

from functools import partial
from pathlib import Path

from nodebridge import graph, sim
from nodebridge.sim import SimError, corner_settings, lib_lines, parse_measurements, read_subckt
from nodebridge.spec import load_cell

CELL = "cml2cmos_x1"
DRIVER_CELL = "ecl_buf_x1"
DRIVER_NETLIST = sim.REPO / "build" / DRIVER_CELL / "04_pex" / f"{DRIVER_CELL}_pex.spice"
REF = "sg13_hv_nmos w=24u l=0.6u ng=6"   # VBN reference diode (a cml_buf_x1 tail)
SLEW_FRACTION = 0.6      # 20-80 % of a linear ramp = 0.6 x its 0-100 % time
T_START = 100e-12        # first ramp starts here
HOLD = 1.5e-9            # settling after each ramp's start plus its length
STATIC_WIN = 200e-12     # static supply current: average over the last STATIC_WIN
TSTEP = 0.5e-12
OP_GMIN = 1e-18          # as nodebridge.bench_cml.OP_GMIN
AC_FREQ = 1e6


# ------------------------------------------------------------------ helpers
def _nodes(netlist: dict, desc: dict, mapping: dict) -> str:
    """Bench nodes of the netlist's ports, in its port order (names compare
    case-blind with cell.toml)."""
    if [p.upper() for p in netlist["ports"]] != [p.upper() for p in desc["ports"]]:
        raise SimError(f".subckt {desc['name']} ports {netlist['ports']} differ from "
                       f"cell.toml {desc['ports']}")
    return " ".join(mapping[p.upper()] for p in netlist["ports"])


def dut_line(dut: Path, spec: dict, mapping: dict) -> str:
    desc = load_cell(CELL, spec)
    nl = read_subckt(Path(dut), CELL)
    return f"xdut {_nodes(nl, desc, mapping)} {CELL}"


def _head(title: str, cs: dict, includes: list[Path]) -> list[str]:
    out = [f"* {title}", lib_lines(cs)]
    for p in includes:
        p = Path(p).resolve()
        if any(c.isspace() for c in str(p)):
            raise SimError(f"netlist path with white space: {p}")
        out.append(f".include {p}")
    out.append(f".temp {cs['temp']:.6g}")
    return out


def _supplies(cs: dict, vbn_on: bool = True) -> list[str]:
    out = [f"VCML vcc 0 {cs['vcc']:.6g}", f"VCMOS vdd 0 {cs['vdd']:.6g}",
           "VSENSE_VCC vcc vcc_dut 0", "VSENSE_VDD vdd vdd_dut 0"]
    if vbn_on:
        out += [f"IREF 0 vbn {cs['itail']:.6g}", f"XMREF vbn vbn 0 0 {REF}"]
    else:
        out += ["VBNOFF vbn 0 0"]
    return out


DUT_MAP = {"A": "a", "AN": "an", "Y": "y", "VBN": "vbn", "VCC": "vcc_dut", "VSS": "0",
           "VDD": "vdd_dut", "SLEEP": "vdd_dut"}


def _run(run_dir: Path, stem: str, deck: str, names: list[str]) -> dict:
    run_dir = sim.prepare_run_dir(run_dir)
    log = sim.run_deck(sim.find_ngspice(), run_dir, stem, deck)
    return parse_measurements(log, names)


# ------------------------------------------------------------------ levels
def levels(driver: Path, corner: str, spec: dict, run_dir: Path) -> dict:
    """ECL levels from an operating point of the driver netlist (see the
    module doc): {"high", "low", "vbn"} in V."""
    cs = corner_settings(spec, corner)
    desc = load_cell(DRIVER_CELL, spec)
    nl = read_subckt(Path(driver), DRIVER_CELL)
    m = {"A": "ia", "AN": "ian", "Y": "ey", "YN": "eyn", "VBN": "vbn", "VCC": "vcc_dut",
         "VSS": "0", "VDD": "vdd", "SLEEP": "vdd"}
    lines = _head(f"{DRIVER_CELL} output levels, corner {corner}", cs, [driver])
    lines += _supplies(cs)
    lines += [f"VIA ia 0 {cs['vcc']:.6g}", f"VIAN ian 0 {cs['vcc'] - cs['swing']:.6g}",
              f"xdrv {_nodes(nl, desc, m)} {DRIVER_CELL}",
              ".control", "set num_threads=1", "op",
              "let lv_high = v(ey)", "let lv_low = v(eyn)", "let lv_vbn = v(vbn)",
              "echo NB_BEGIN", "print lv_high", "print lv_low", "print lv_vbn", "echo NB_END",
              ".endc", ".end"]
    v = _run(Path(run_dir), f"levels_{corner}", "\n".join(lines) + "\n",
             ["lv_high", "lv_low", "lv_vbn"])
    if not v["lv_high"] - v["lv_low"] > 0.5 * cs["swing"]:
        raise SimError(f"driver levels high {v['lv_high']:.4g} V, low {v['lv_low']:.4g} V: "
                       "less than half the CML swing apart")
    return {"high": v["lv_high"], "low": v["lv_low"], "vbn": v["lv_vbn"]}


# ------------------------------------------------------------------ grid point
def point_times(slew: float) -> dict:
    ramp = slew / SLEW_FRACTION
    t1 = T_START
    t2 = t1 + ramp + HOLD
    tend = t2 + ramp + HOLD
    return {"ramp": ramp, "t1": t1, "t2": t2, "tend": tend}


def point_deck(dut: Path, corner: str, spec: dict, lv: dict, slew: float, load: float) -> tuple[str, list]:
    cs = corner_settings(spec, corner)
    t = point_times(slew)
    hi, lo, vdd = lv["high"], lv["low"], cs["vdd"]
    r, t1, t2, te = t["ramp"], t["t1"], t["t2"], t["tend"]
    pa = f"0 {lo:.6g} {t1:.6g} {lo:.6g} {t1 + r:.6g} {hi:.6g} {t2:.6g} {hi:.6g} {t2 + r:.6g} {lo:.6g}"
    pn = f"0 {hi:.6g} {t1:.6g} {hi:.6g} {t1 + r:.6g} {lo:.6g} {t2:.6g} {lo:.6g} {t2 + r:.6g} {hi:.6g}"
    lines = _head(f"{CELL} NLDM point, corner {corner}, input 20-80 % {slew:.4g} s, "
                  f"load {load:.4g} F", cs, [dut])
    lines += _supplies(cs)
    lines += [f"VA a 0 PWL({pa})", f"VAN an 0 PWL({pn})",
              dut_line(dut, spec, DUT_MAP), f"CLOAD y 0 {load:.6g}"]
    tmax = min(2e-12, r / 20)
    ms = [
        "let vdiff = v(a) - v(an)",
        f"let pw = {vdd:.6g} * i(vsense_vdd) + {cs['vcc']:.6g} * i(vsense_vcc)",
        f"meas tran tx_up WHEN vdiff=0 RISE=1",
        f"meas tran tx_dn WHEN vdiff=0 FALL=1",
        f"meas tran ty50_up WHEN v(y)={0.5 * vdd:.6g} RISE=1",
        f"meas tran ty50_dn WHEN v(y)={0.5 * vdd:.6g} FALL=1",
        f"meas tran ty20_up WHEN v(y)={0.2 * vdd:.6g} RISE=1",
        f"meas tran ty80_up WHEN v(y)={0.8 * vdd:.6g} RISE=1",
        f"meas tran ty80_dn WHEN v(y)={0.8 * vdd:.6g} FALL=1",
        f"meas tran ty20_dn WHEN v(y)={0.2 * vdd:.6g} FALL=1",
        f"meas tran e_up INTEG pw from={t1:.9g} to={t2:.9g}",
        f"meas tran e_dn INTEG pw from={t2:.9g} to={te:.9g}",
        f"meas tran p_s0 AVG pw from={t1 - STATIC_WIN / 2:.9g} to={t1:.9g}",
        f"meas tran p_s1 AVG pw from={t2 - STATIC_WIN:.9g} to={t2:.9g}",
        f"meas tran p_s0b AVG pw from={te - STATIC_WIN:.9g} to={te:.9g}",
        f"meas tran qa_up INTEG i(va) from={t1:.9g} to={t2:.9g}",
        f"meas tran qa_dn INTEG i(va) from={t2:.9g} to={te:.9g}",
        f"meas tran qan_up INTEG i(van) from={t1:.9g} to={t2:.9g}",
        f"meas tran qan_dn INTEG i(van) from={t2:.9g} to={te:.9g}",
    ]
    names = [m.split()[2] for m in ms if m.startswith("meas")]
    lines += [".control", "set num_threads=1",
              f"tran {TSTEP:.6g} {te:.9g} 0 {tmax:.6g}"] + ms
    lines += ["echo NB_BEGIN"] + [f"print {n}" for n in names] + ["echo NB_END", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def point_figures(v: dict, slew: float, load: float, lv: dict, cs: dict) -> dict:
    """Figures of one grid point from its measurements (SI units)."""
    t = point_times(slew)
    vdd, dv = cs["vdd"], lv["high"] - lv["low"]
    out = {"cell_rise": v["ty50_up"] - v["tx_up"], "cell_fall": v["ty50_dn"] - v["tx_dn"],
           "rise_transition": v["ty80_up"] - v["ty20_up"],
           "fall_transition": v["ty20_dn"] - v["ty80_dn"]}
    for k, x in out.items():
        if not 0 < x < HOLD:
            raise SimError(f"{k} = {x:.4g} s at ({slew:.3g} s, {load:.3g} F) is not within "
                           f"(0, {HOLD:g}) s: the crossings are not of one edge")
    if not t["t1"] < v["tx_up"] < t["t2"] < v["tx_dn"] < t["tend"]:
        raise SimError("input zero crossings outside their edge windows")
    # static part: state before the edge up to the input crossing, state after from then on
    st_up = v["p_s0"] * (v["tx_up"] - t["t1"]) + v["p_s1"] * (t["t2"] - v["tx_up"])
    st_dn = v["p_s1"] * (v["tx_dn"] - t["t2"]) + v["p_s0b"] * (t["tend"] - v["tx_dn"])
    out["rise_power"] = v["e_up"] - st_up - load * vdd ** 2
    out["fall_power"] = v["e_dn"] - st_dn
    # charge into a pin = -i(source) (ngspice: source current flows from + through it)
    out["q"] = {"A": {"rise": -v["qa_up"] / dv, "fall": -v["qa_dn"] / -dv},
                "AN": {"fall": -v["qan_up"] / -dv, "rise": -v["qan_dn"] / dv}}
    out["static_W"] = {"A=0": v["p_s0"], "A=1": v["p_s1"]}
    return out


def run_point(dut, corner, spec, lv, slew, load, run_dir) -> dict:
    cs = corner_settings(spec, corner)
    deck, names = point_deck(Path(dut), corner, spec, lv, slew, load)
    v = _run(Path(run_dir), "point", deck, names)
    return point_figures(v, slew, load, lv, cs)


# ------------------------------------------------------------------ leakage
LEAK_STATES = ("A&!AN&SLEEP", "!A&AN&SLEEP", "!SLEEP")


def leak_deck(dut: Path, corner: str, spec: dict, lv: dict, state: str) -> tuple[str, list]:
    cs = corner_settings(spec, corner)
    awake = state != "!SLEEP"
    lines = _head(f"{CELL} leakage, corner {corner}, state {state}", cs, [dut])
    lines += _supplies(cs, vbn_on=awake)
    if state == "A&!AN&SLEEP":
        va, van = lv["high"], lv["low"]
    elif state == "!A&AN&SLEEP":
        va, van = lv["low"], lv["high"]
    elif state == "!SLEEP":
        va = van = cs["vcc"]
    else:
        raise SimError(f"unknown leakage state {state!r}")
    m = dict(DUT_MAP)
    if not awake:
        m["SLEEP"] = "sleep"
        lines.append("VSLP sleep 0 0")
    lines += [f"VA a 0 {va:.6g}", f"VAN an 0 {van:.6g}", dut_line(dut, spec, m)]
    lines += [".control", "set num_threads=1", f"option gmin={OP_GMIN:.6g}", "op",
              f"let lk_p = {cs['vdd']:.6g} * i(vsense_vdd) + {cs['vcc']:.6g} * i(vsense_vcc)",
              "let lk_vbn = v(vbn)",
              "echo NB_BEGIN", "print lk_p", "print lk_vbn", "echo NB_END", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["lk_p", "lk_vbn"]


def run_leak(dut, corner, spec, lv, state, run_dir) -> float:
    deck, names = leak_deck(Path(dut), corner, spec, lv, state)
    v = _run(Path(run_dir), "leak", deck, names)
    if state == "!SLEEP" and abs(v["lk_vbn"]) > 1e-9:
        raise SimError(f"standby: V(VBN) = {v['lk_vbn']:.4g} V, not at VSS")
    if not v["lk_p"] > 0:
        raise SimError(f"leakage power {v['lk_p']:.4g} W in state {state} is not positive")
    return v["lk_p"]


# ------------------------------------------------------------ bias/sleep caps
def ac_cap_deck(dut: Path, corner: str, spec: dict, lv: dict, pin: str) -> tuple[str, list]:
    cs = corner_settings(spec, corner)
    lines = _head(f"{CELL} small-signal capacitance of {pin}, corner {corner}", cs, [dut])
    lines += _supplies(cs)
    m = dict(DUT_MAP)
    if pin == "VBN":
        m["VBN"] = "pin"
        lines.append("VACP vbn pin DC 0 AC 1")
    elif pin == "SLEEP":
        m["SLEEP"] = "pin"
        lines.append("VACP vdd pin DC 0 AC 1")
    else:
        raise SimError(f"no AC capacitance bench for pin {pin}")
    lines += [f"VA a 0 {lv['low']:.6g}", f"VAN an 0 {lv['high']:.6g}", dut_line(dut, spec, m)]
    # VACP sits from the driving node (+) to the pin (-): the pin's AC voltage is -1 V,
    # the current through VACP (+ to -) flows into the pin; C = |Im(I)| / (2 pi f)
    lines += [".control", "set num_threads=1", f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}",
              f"let cp = imag(i(vacp)) / (2 * 3.141592653589793 * {AC_FREQ:g})",
              "let c_pin = cp",
              "echo NB_BEGIN", "print c_pin", "echo NB_END", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["c_pin"]


def run_ac_cap(dut, corner, spec, lv, pin, run_dir) -> float:
    deck, names = ac_cap_deck(Path(dut), corner, spec, lv, pin)
    c = abs(_run(Path(run_dir), "ac", deck, names)["c_pin"])
    if not 1e-18 < c < 1e-11:
        raise SimError(f"{pin} capacitance {c:.4g} F outside (1 aF, 10 pF)")
    return c


# ------------------------------------------------------------------ corner
def characterise(dut: Path, corner: str, spec: dict, run_dir: Path,
                 driver: Path = DRIVER_NETLIST) -> dict:
    """All figures of one corner (see the module doc), SI units:
    corner, temp, vdd, vcc, levels, index_1 (s), index_2 (F), cell_rise,
    cell_fall, rise_transition, fall_transition (s), rise_power, fall_power
    (J), tables as lists of rows over index_1 of columns over index_2;
    cap {"A": {"rise", "fall"}, "AN": {...}} (F), cap_VBN, cap_SLEEP (F),
    leakage {when: W}."""
    cs = corner_settings(spec, corner)
    lib = spec["timing"]["liberty"]
    slews, loads = list(lib["input_transition"]), list(lib["output_load"])
    cmp_ = spec["timing"]["compare"]
    if cmp_["input_transition"] not in slews or cmp_["output_load"] not in loads:
        raise SimError("timing.compare point is not on the Liberty grid")
    run_dir = Path(run_dir) / corner
    run_dir.mkdir(parents=True, exist_ok=True)
    lv = levels(Path(driver), corner, spec, run_dir / "levels")
    work = {}                # every point side by side (nodebridge.graph.points)
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            work[("pt", i, j)] = (run_point, dut, corner, spec, lv, s, c, run_dir / f"pt_s{i}_l{j}")
    for k, st in enumerate(LEAK_STATES):
        work[("lk", st)] = (run_leak, dut, corner, spec, lv, st, run_dir / f"leak{k}")
    for pin in ("VBN", "SLEEP"):
        work[("ac", pin)] = (run_ac_cap, dut, corner, spec, lv, pin, run_dir / f"ac_{pin}")
    res = dict(zip(work, graph.side_by_side(*(partial(f, *args) for f, *args in work.values()))))
    out = {"cell": CELL, "corner": corner, "temp": cs["temp"], "vdd": cs["vdd"],
           "vcc": cs["vcc"], "levels": lv, "index_1": slews, "index_2": loads}
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                "rise_power", "fall_power"):
        out[key] = [[res[("pt", i, j)][key] for j in range(len(loads))]
                    for i in range(len(slews))]
    ref = res[("pt", slews.index(cmp_["input_transition"]), loads.index(cmp_["output_load"]))]
    out["cap"] = ref["q"]
    for pin, edges in out["cap"].items():
        for e, c in edges.items():
            if not 0 < c < 1e-12:
                raise SimError(f"{pin} {e} capacitance {c:.4g} F outside (0, 1 pF)")
    out["cap_VBN"], out["cap_SLEEP"] = res[("ac", "VBN")], res[("ac", "SLEEP")]
    out["leakage"] = {st: res[("lk", st)] for st in LEAK_STATES}
    return out


# ------------------------------------------------------------------ entry
def ci_corners(spec: dict) -> list[str]:
    """The corners of spec/supply.toml with ci = true, in file order."""
    out = [c for c, v in spec["supply"]["corners"].items() if v.get("ci") is True]
    if not out:
        raise SimError("no corner with ci = true in spec/supply.toml")
    return out


def liberty_files(dut: Path, spec: dict, out_dir: Path, run_dir: Path,
                  driver: Path = DRIVER_NETLIST,
                  corners: list[str] | None = None, area_um2: float | None = None) -> dict:
    """Characterise the netlist `dut` at every ci corner (or `corners`) and
    write one Liberty file per corner into out_dir (nodebridge.liberty.write),
    with the cell's area when area_um2 is given; returns {corner: path}."""
    from nodebridge import liberty
    figs = {c: characterise(Path(dut), c, spec, Path(run_dir), Path(driver))
            for c in (corners or ci_corners(spec))}
    for f in figs.values():
        f["area_um2"] = area_um2          # the drawn cell's width x height (None: not written)
    return liberty.write(CELL, figs, Path(out_dir))


def main(argv=None) -> int:
    import argparse
    from nodebridge.spec import load_spec
    ap = argparse.ArgumentParser(description=f"Liberty files of {CELL} from its netlist")
    ap.add_argument("netlist", help=f"the {CELL} netlist (post-layout in the build)")
    ap.add_argument("out_dir", help="folder of the Liberty files")
    ap.add_argument("--run-dir", required=True, help="folder of the ngspice runs")
    ap.add_argument("--driver", default=str(DRIVER_NETLIST),
                    help=f"the {DRIVER_CELL} netlist whose output levels drive the inputs")
    ap.add_argument("--corner", action="append", help="a corner (default: every ci corner)")
    a = ap.parse_args(argv)
    paths = liberty_files(Path(a.netlist), load_spec(), Path(a.out_dir), Path(a.run_dir),
                          Path(a.driver), a.corner)
    for c, p in paths.items():
        print(f"{c}: {p}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
