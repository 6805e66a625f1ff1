"""Side-by-side figures of the kit's own cells (issue 6, section 3).

The datasheet sets the project's CMOS-output cells beside the kit's
sg13g2_inv_1 and sg13g2_buf_1 at the comparison point of spec/timing.toml
[compare] (input transition, output load).  Two sources give the same keys:

  from_liberty(cell, corner)        the kit's Liberty file of the corner
  bench(cell, corner, run_dir)      ngspice on the kit's schematic netlist
                                    (.include'd from $PDK_ROOT, never copied)

Figures (SI units), "rise"/"fall" always name the OUTPUT edge:
  area_um2        cell area (Liberty `area`; the bench takes it from the
                  kit Liberty of the corner too, a netlist has no area; None
                  for a cell that library does not have)
  tpd_rise_s      50 % of the input to 50 % of the rising output
  tpd_fall_s      50 % of the input to 50 % of the falling output
  trise_s         rising output transition, 20 % to 80 % of VDD
  tfall_s         falling output transition, 80 % to 20 % of VDD
  energy_rise_J   internal energy of a rising output edge
  energy_fall_J   internal energy of a falling output edge
  leakage_W       static power, mean over the input states
The input transition is the 20-80 % time of a linear ramp (the full 0-100 %
ramp is input_transition / 0.6), the same definition as the kit Liberty's
slew thresholds (slew_lower/upper_threshold_pct 20/80, delay thresholds 50 %).

Liberty: delays and transitions are the cell_rise/cell_fall/rise_transition/
fall_transition tables of the output pin's arc from the input pin,
interpolated (nodebridge.libparse.interp) at (input transition, load);
energies are the internal_power rise_power/fall_power tables at the same
point times the library's energy unit (voltage_unit^2 x capacitive_load_unit,
as OpenSTA reads it); leakage_W is cell_leakage_power where the cell has it
(leakage_source "cell_leakage_power"), else the mean of its when-states
(leakage_source "mean_of_states").

Bench: VDD and VSS ideal at the spec corner's cmos_supply, the corner's
model libraries and temperature (nodebridge.sim.corner_settings), the input a
linear PWL ramp low -> high at T_RISE_IN and high -> low at T_FALL_IN, a
capacitor of the compare load from the output to ground.  Delays and
transitions are ngspice `meas` crossings.  The energy of an edge is
VDD x (charge drawn from the VDD source over ENERGY_WINDOW after the input
edge starts) minus the leakage of the state after the edge x the window; of
a rising output the energy C_L x VDD^2 that the supply delivers into the load
capacitor is then taken off (it is the switching energy, which Liberty keeps
out of internal_power), so energy_rise_J = E_VDD(rise) - C_L VDD^2 and
energy_fall_J = E_VDD(fall).  Leakage is VDD x the VDD-source current at an
operating point (GMIN 1e-18 S) with the input held low and held high
(leakage_states_W, keyed "in_low"/"in_high"); leakage_W is their mean.
The energy the input source delivers is not counted (the part of the gate
charge that flows on through the cell's VDD lead is).
energy_cycle_J = energy_rise_J + energy_fall_J (both sources).

The split of the internal energy between the two edges is a convention, and
the two sources split differently: on the VDD current the gate-coupling
charge of an inverter flows back into VDD on the output fall (a negative
energy_fall_J), while the kit Liberty gives two nearly equal values.  On
sg13g2_inv_1/buf_1 (typical and slow) the per-cycle sums energy_cycle_J of
the two sources agreed within 2.5 %, the single edges did not (bench /
Liberty 0.6 to 2.7, and the inverter's fall negative on the bench): compare
energy_cycle_J.

One ngspice run per call, one thread, in its own run_dir.  A missing kit
file, an ngspice failure or a missing measurement raises SimError.

The device side of the bench is swappable: `dut` is a function that writes the
stimulus and instance lines (see kit_dut); the lead's own cells plug in there.
"""
from __future__ import annotations

from pathlib import Path

from nodebridge import libparse
from nodebridge.sim import (SimError, corner_settings, find_ngspice, lib_lines,
                            parse_measurements, prepare_run_dir, read_subckt, run_deck)
from nodebridge.spec import SpecError, kit_file, load_spec

# Kit Liberty of each spec corner.  The kit's typical library is at 25 C while
# the spec's typical corner is 27 C (spec/supply.toml [corners.typical]); the
# slow library is at 125 C and 1.08 V like the spec's slow corner.
KIT_LIBERTY = {
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
}
KIT_LIB_DIR = ("libs.ref", "sg13g2_stdcell", "lib")
KIT_NETLIST = ("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

# Bench timing (s).  The kit cells settle within 0.3 ns at 5 fF.
T_RISE_IN = 1e-9          # start of the input's rising ramp
T_FALL_IN = 4e-9          # start of the input's falling ramp
T_STOP = 7e-9
ENERGY_WINDOW = 2.5e-9    # charge integrated from 50 ps before the edge start
ENERGY_LEAD = 50e-12
T_MAXSTEP = 2e-12
LEAK_GMIN = 1e-18         # S, the leakage operating points only

KEYS = ("area_um2", "tpd_rise_s", "tpd_fall_s", "trise_s", "tfall_s",
        "energy_rise_J", "energy_fall_J", "leakage_W")

_libs: dict = {}


# ------------------------------------------------------------------ Liberty
def liberty_path(corner: str) -> Path:
    if corner not in KIT_LIBERTY:
        raise SimError(f"no kit Liberty paired with corner {corner!r}")
    try:
        return kit_file(*KIT_LIB_DIR, KIT_LIBERTY[corner])
    except SpecError as e:
        raise SimError(str(e)) from None


def kit_library(corner: str) -> dict:
    """The parsed kit Liberty of the corner (read once per process)."""
    p = liberty_path(corner)
    if p not in _libs:
        _libs[p] = libparse.parse(p)
    return _libs[p]


def compare_point(spec: dict | None = None) -> tuple[float, float]:
    """(input transition 20-80 % in s, output load in F) of spec/timing.toml [compare]."""
    c = (spec or load_spec())["timing"]["compare"]
    return float(c["input_transition"]), float(c["output_load"])


def arc(lib: dict, cell: str, input_pin: str | None = None) -> dict:
    """The single input -> output arc of a one-input kit cell, or of the
    input `input_pin` of a cell with several inputs:
    {"input", "output", "timing", "power", "sense"}."""
    if cell not in lib["cells"]:
        raise SimError(f"no cell {cell} in {lib['name']}")
    pins = lib["cells"][cell]["pins"]
    ins = [p for p, d in pins.items() if d["direction"] == "input"]
    if input_pin is not None:
        if input_pin not in ins:
            raise SimError(f"{cell}: no input pin {input_pin} (inputs {ins})")
        ins = [input_pin]
    outs = [p for p, d in pins.items() if d["direction"] == "output"]
    if len(ins) != 1 or len(outs) != 1:
        raise SimError(f"{cell}: needs one input and one output pin, has {ins} / {outs}")
    o = pins[outs[0]]
    t = [a for a in o["timing"] if a["related_pin"] == ins[0] and a["timing_type"] == "combinational"]
    pw = [a for a in o["internal_power"] if a["related_pin"] == ins[0]]
    if len(t) != 1 or len(pw) != 1:
        raise SimError(f"{cell}: {len(t)} timing arcs and {len(pw)} internal_power groups "
                       f"from {ins[0]} to {outs[0]}, expected one each")
    sense = t[0]["timing_sense"]
    if sense not in ("positive_unate", "negative_unate"):
        raise SimError(f"{cell}: timing_sense {sense!r}")
    return {"input": ins[0], "output": outs[0], "timing": t[0], "power": pw[0], "sense": sense}


def from_liberty(cell: str, corner: str, spec: dict | None = None) -> dict:
    """The figures of a kit cell from the kit Liberty of `corner` at the compare point."""
    lib = kit_library(corner)
    tin, cl = compare_point(spec)
    return figures_at(lib, cell, arc(lib, cell), tin, cl)


def figures_at(lib: dict, cell: str, a: dict, tin: float, cl: float) -> dict:
    """The figures of `cell`'s arc `a` (arc()) in the parsed library `lib`
    at input transition tin (s) and load cl (F)."""
    si = libparse.to_si(lib)
    x1, x2 = tin / si["time_s"], cl / si["cap_F"]
    need_t = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    need_p = ("rise_power", "fall_power")
    for k in need_t:
        if k not in a["timing"]["tables"]:
            raise SimError(f"{cell}: no {k} table")
    for k in need_p:
        if k not in a["power"]["tables"]:
            raise SimError(f"{cell}: no {k} table")
    T = lambda k: libparse.interp(a["timing"]["tables"][k], x1, x2) * si["time_s"]
    E = lambda k: libparse.interp(a["power"]["tables"][k], x1, x2) * si["energy_J"]
    c = lib["cells"][cell]
    states = {s["when"]: s["value"] * si["leakage_W"] for s in c["leakage"]}
    if c["cell_leakage_power"] is not None:
        leak, src = c["cell_leakage_power"] * si["leakage_W"], "cell_leakage_power"
    elif states:
        leak, src = sum(states.values()) / len(states), "mean_of_states"
    else:
        raise SimError(f"{cell}: no leakage in {lib['name']}")
    return {"area_um2": c["area"], "tpd_rise_s": T("cell_rise"), "tpd_fall_s": T("cell_fall"),
            "trise_s": T("rise_transition"), "tfall_s": T("fall_transition"),
            "energy_rise_J": E("rise_power"), "energy_fall_J": E("fall_power"),
            "energy_cycle_J": E("rise_power") + E("fall_power"),
            "leakage_W": leak, "leakage_source": src, "leakage_states_W": states,
            "library": lib["name"], "input_transition_s": tin, "output_load_F": cl}


# ------------------------------------------------------------------ bench
def ramp_pwl(vdd: float, tin_2080: float) -> str:
    """PWL points of the input: 0 V, up at T_RISE_IN, down at T_FALL_IN,
    each a linear ramp of tin_2080 / 0.6 (0-100 %)."""
    full = tin_2080 / 0.6
    pts = [(0.0, 0.0), (T_RISE_IN, 0.0), (T_RISE_IN + full, vdd),
           (T_FALL_IN, vdd), (T_FALL_IN + full, 0.0), (T_STOP, 0.0)]
    return " ".join(f"{t:.9g} {v:.9g}" for t, v in pts)


def kit_netlist() -> Path:
    try:
        return kit_file(*KIT_NETLIST)
    except SpecError as e:
        raise SimError(str(e)) from None


def kit_dut(cell: str, corner: str = "typical", netlist: Path | None = None):
    """The DUT writer of a kit cell: include the kit netlist, drive the
    Liberty input pin with the ramp.

    A DUT writer is called as dut(ctx) with ctx = {"vdd": V, "pwl": PWL text
    of the input ramp 0 -> vdd -> 0, "out": output node the bench loads,
    "vdd_node", "vss_node"} and returns {"lines": deck lines (sources,
    includes, instance), "in": node whose v() crosses vdd/2 on the input
    edges, "inverting": bool, "set_low"/"set_high": control lines that hold
    the input low/high for an operating point}."""
    net = Path(netlist) if netlist is not None else kit_netlist()
    sub = read_subckt(net, cell)          # raises on a missing file or cell
    a = arc(kit_library(corner), cell)
    conn = {a["input"]: "in", a["output"]: "out", "VDD": "vdd", "VSS": "vss"}
    if set(sub["ports"]) != set(conn):
        raise SimError(f"{cell}: netlist ports {sub['ports']} do not match Liberty pins "
                       f"{sorted(conn)}")

    def write(ctx):
        nodes = " ".join(conn[p] for p in sub["ports"])
        return {"lines": "\n".join([f".include {net}",
                                    f"VIN in 0 DC 0 PWL({ctx['pwl']})",
                                    f"XDUT {nodes} {cell}"]),
                "in": "in", "inverting": a["sense"] == "negative_unate",
                "set_low": ["alter vin dc=0"], "set_high": [f"alter vin dc={ctx['vdd']:.6g}"]}
    return write


def deck_text(cell: str, corner: str, spec: dict, dut) -> tuple[str, list[str], dict]:
    cs = corner_settings(spec, corner)
    vdd = cs["vdd"]
    tin, cl = compare_point(spec)
    d = dut({"vdd": vdd, "pwl": ramp_pwl(vdd, tin), "out": "out",
             "vdd_node": "vdd", "vss_node": "vss"})
    mid, lo, hi = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    inv = d["inverting"]
    vin = f"v({d['in']})"
    out_after_rise = "FALL=1" if inv else "RISE=1"
    out_after_fall = "RISE=1" if inv else "FALL=1"
    m = [
        f"meas tran tin_rise TRIG {vin} VAL={lo:.6g} RISE=1 TARG {vin} VAL={hi:.6g} RISE=1",
        f"meas tran tin_fall TRIG {vin} VAL={hi:.6g} FALL=1 TARG {vin} VAL={lo:.6g} FALL=1",
        f"meas tran d_inrise TRIG {vin} VAL={mid:.6g} RISE=1 TARG v(out) VAL={mid:.6g} {out_after_rise}",
        f"meas tran d_infall TRIG {vin} VAL={mid:.6g} FALL=1 TARG v(out) VAL={mid:.6g} {out_after_fall}",
        f"meas tran trise TRIG v(out) VAL={lo:.6g} RISE=1 TARG v(out) VAL={hi:.6g} RISE=1",
        f"meas tran tfall TRIG v(out) VAL={hi:.6g} FALL=1 TARG v(out) VAL={lo:.6g} FALL=1",
        "meas tran q_inrise INTEG i(vdd_src) from={:.9g} to={:.9g}".format(
            T_RISE_IN - ENERGY_LEAD, T_RISE_IN - ENERGY_LEAD + ENERGY_WINDOW),
        "meas tran q_infall INTEG i(vdd_src) from={:.9g} to={:.9g}".format(
            T_FALL_IN - ENERGY_LEAD, T_FALL_IN - ENERGY_LEAD + ENERGY_WINDOW),
        "meas tran vout_end FIND v(out) AT={:.9g}".format(T_STOP),
        "meas tran vout_mid FIND v(out) AT={:.9g}".format(T_FALL_IN),
    ]
    names = ["tin_rise", "tin_fall", "d_inrise", "d_infall", "trise", "tfall",
             "q_inrise", "q_infall", "vout_end", "vout_mid", "i_low", "i_high"]
    deck = "\n".join([
        f"* kit-cell bench: {cell} at {corner} (nodebridge.kitcells)",
        lib_lines(cs),
        f".temp {cs['temp']:.6g}",
        f"VDD_SRC vdd 0 DC {vdd:.6g}",
        "VSS_SRC vss 0 DC 0",
        d["lines"],
        f"CL out 0 {cl:.6g}",
        ".control",
        "set num_threads=1",
        f"tran {T_MAXSTEP / 2:.6g} {T_STOP:.9g} 0 {T_MAXSTEP:.6g}",
        "set p_tran = $curplot",
        *m,
        f"option gmin={LEAK_GMIN:g}",
        *d["set_low"], "op", "set p_low = $curplot", "let i_low = -i(vdd_src)",
        *d["set_high"], "op", "set p_high = $curplot", "let i_high = -i(vdd_src)",
        "echo NB_BEGIN",
        "setplot $p_tran",
        *[f"print {n}" for n in names[:-2]],
        "setplot $p_low", "print i_low",
        "setplot $p_high", "print i_high",
        "echo NB_END",
        ".endc",
        ".end", ""])
    return deck, names, {"vdd": vdd, "tin": tin, "cl": cl, "inverting": inv}


def bench(cell: str, corner: str, run_dir, dut=None, spec: dict | None = None) -> dict:
    """The figures of `cell` from one ngspice run at the spec corner `corner`
    (see the module docstring); `dut` defaults to kit_dut(cell, corner)."""
    spec = spec or load_spec()
    if dut is None:
        dut = kit_dut(cell, corner)
    deck, names, p = deck_text(cell, corner, spec, dut)
    run_dir = prepare_run_dir(Path(run_dir))
    log = run_deck(find_ngspice(), run_dir, "kitcell", deck)
    r = parse_measurements(log, names)
    vdd, tin, cl = p["vdd"], p["tin"], p["cl"]
    for k in ("tin_rise", "tin_fall"):
        if abs(r[k] - tin) > 0.01 * tin:
            raise SimError(f"input ramp {k} = {r[k]:.4g} s, not the compare transition {tin:.4g} s")
    # the output must sit at its static levels between and after the edges
    v_mid, v_end = (0.0, vdd) if p["inverting"] else (vdd, 0.0)
    for name, want in (("vout_mid", v_mid), ("vout_end", v_end)):
        if abs(r[name] - want) > 0.01 * vdd:
            raise SimError(f"output {name} = {r[name]:.4g} V, expected {want:.4g} V")
    leak = {"in_low": vdd * r["i_low"], "in_high": vdd * r["i_high"]}
    for k, v in leak.items():
        if not v > 0:
            raise SimError(f"leakage {k} = {v!r} W is not positive")
    # state after the input rise is in_high, after the input fall in_low
    e_inrise = -vdd * r["q_inrise"] - leak["in_high"] * ENERGY_WINDOW
    e_infall = -vdd * r["q_infall"] - leak["in_low"] * ENERGY_WINDOW
    if p["inverting"]:
        e_outrise_vdd, e_outfall_vdd = e_infall, e_inrise
        tpd_rise, tpd_fall = r["d_infall"], r["d_inrise"]
    else:
        e_outrise_vdd, e_outfall_vdd = e_inrise, e_infall
        tpd_rise, tpd_fall = r["d_inrise"], r["d_infall"]
    lib = kit_library(corner) if corner in KIT_LIBERTY else None
    area = lib["cells"][cell]["area"] if lib and cell in lib["cells"] else None
    return {"area_um2": area, "tpd_rise_s": tpd_rise, "tpd_fall_s": tpd_fall,
            "trise_s": r["trise"], "tfall_s": r["tfall"],
            "energy_rise_J": e_outrise_vdd - cl * vdd * vdd, "energy_fall_J": e_outfall_vdd,
            "energy_cycle_J": e_outrise_vdd - cl * vdd * vdd + e_outfall_vdd,
            "energy_vdd_rise_J": e_outrise_vdd, "energy_vdd_fall_J": e_outfall_vdd,
            "leakage_W": 0.5 * (leak["in_low"] + leak["in_high"]), "leakage_states_W": leak,
            "input_transition_s": tin, "output_load_F": cl, "vdd_V": vdd}
