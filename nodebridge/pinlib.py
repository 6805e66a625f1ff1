"""Pin-only Liberty files of the cells that have no timing arcs: every cell
but the CMOS-output converter (cml2cmos_x1, whose Liberty with arcs is
nodebridge.liberty's).  A flow needs a Liberty view of every cell it places,
and the standard cells that drive a pin of these cells need its capacitance.

Why no arcs: the outputs of cml_buf_x1, ecl_buf_x1 and cmos2cml_x1 are
current-mode (a differential swing of about 300 mV near the CML supply), and
cml_bias_sleep's output is the analog bias line VBN: a Liberty arc models a
full-swing output between the thresholds of its library (50 % delay,
20-80 % slew of the CMOS supply), which these outputs never cross.  slice_tap
has no logic.  So these files declare the pins (direction, pg_pin) and the
capacitance of the pins that the CMOS side drives, and no timing, power or
leakage groups.

Measured pins (measured_pins): a cell's CMOS-level inputs (kind cmos2cml:
its inputs, 0 to the CMOS supply) and its SLEEP pin where SLEEP reaches a
device (not a pass-through).  A pass-through rail or track gets no
capacitance (its wire lies inside the cell's LEF obstruction and pins, and
the flow's extraction does not see inside the cell): written as a comment.

Method (transient charge), per corner on the cell's extracted netlist: the
pin driven by an ideal source with a linear ramp 0 -> VDD whose 20-80 %
time is spec/timing.toml [compare] input_transition, held HOLD, and back;
C = charge delivered by the source over the edge's window / VDD.
rise_capacitance from the rising edge, fall_capacitance from the falling
one, capacitance the greater of the two.  The rest of the cell in its awake
state: VCC and VDD at the corner's supplies, SLEEP at VDD (when SLEEP is
not the pin measured), other CMOS inputs low, VBN from the spec's tail
current into a diode-connected sg13_hv_nmos 24/0.6 um ng=6 (a cml_buf_x1
tail, as nodebridge.charz) unless the cell drives VBN itself (then VBN is
the cell's unloaded output).  The independent check is
nodebridge.xcheck_pincap (small-signal capacitance integrated over a DC
sweep of the pin).
"""
from __future__ import annotations

from pathlib import Path

from nodebridge import graph, liberty, sim
from nodebridge.sim import SimError, corner_settings, lib_lines, read_subckt
from nodebridge.views import pin_use

REF = "sg13_hv_nmos w=24u l=0.6u ng=6"
SLEW_FRACTION = 0.6      # 20-80 % of a linear ramp = 0.6 x its 0-100 % time
T_START = 100e-12
HOLD = 2e-9
TSTEP = 1e-12
WINDOW = 4           # charge window: the ramp and three ramp times after it
C_RANGE = (1e-17, 1e-11)   # a pin capacitance outside (10 aF, 10 pF) is a failed run
DIRECTION = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}


def measured_pins(cell: dict, spec: dict) -> list[str]:
    """Pins whose capacitance the file carries, in port order."""
    sleep = spec["slice"]["tracks"]["sleep"]["net"]
    out = []
    for p in cell["ports"]:
        if p in cell.get("passthrough", []) or p in cell["outputs"]:
            continue
        if (cell["kind"] == "cmos2cml" and p in cell["inputs"]) or p == sleep:
            out.append(p)
    return out


def node_map(cell: dict, spec: dict, pin: str) -> dict:
    """Bench node of every port while `pin` is measured (node "pin")."""
    nets = spec["supply"]["nets"]
    bias = spec["slice"]["tracks"]["bias"]["net"]
    sleep = spec["slice"]["tracks"]["sleep"]["net"]
    m = {}
    for p in cell["ports"]:
        if p == pin:
            m[p] = "pin"
        elif p == nets["ground"]:
            m[p] = "0"
        elif p == nets["cml"]:
            m[p] = "vcc"
        elif p in (nets["cmos"], sleep):
            m[p] = "vdd"
        elif p == bias:
            m[p] = "vbn_out" if p in cell["outputs"] else "vbn"
        else:
            m[p] = f"n_{p.lower()}"       # outputs open; other inputs below
    return m


def _dut(dut: Path, cell: dict, m: dict) -> str:
    nl = read_subckt(Path(dut), cell["name"])
    if [p.upper() for p in nl["ports"]] != [p.upper() for p in cell["ports"]]:
        raise SimError(f".subckt {cell['name']} ports {nl['ports']} differ from cell.toml {cell['ports']}")
    up = {k.upper(): v for k, v in m.items()}
    return f"xdut {' '.join(up[p.upper()] for p in nl['ports'])} {cell['name']}"


def deck(dut: Path, cell: dict, spec: dict, corner: str, pin: str) -> tuple[str, list[str]]:
    cs = corner_settings(spec, corner)
    slew = spec["timing"]["compare"]["input_transition"]
    ramp = slew / SLEW_FRACTION
    t1, t2 = T_START, T_START + ramp + HOLD
    t3 = t2 + ramp + HOLD
    m = node_map(cell, spec, pin)
    lines = [f"* {cell['name']}: capacitance of pin {pin}, corner {corner} (nodebridge.pinlib)",
             lib_lines(cs), f".include {Path(dut).resolve()}", f".temp {cs['temp']:.6g}",
             f"VCML vcc 0 {cs['vcc']:.6g}", f"VCMOS vdd 0 {cs['vdd']:.6g}"]
    if "vbn" in m.values():
        lines += [f"IREF 0 vbn {cs['itail']:.6g}", f"XMREF vbn vbn 0 0 {REF}"]
    for p, n in m.items():       # other inputs of the cell: low
        if n.startswith("n_") and p in cell["inputs"]:
            lines.append(f"VLOW_{p} {n} 0 0")
    v = cs["vdd"]
    lines += [f"VPIN pin 0 PWL(0 0 {t1:.6g} 0 {t1 + ramp:.6g} {v:.6g} {t2:.6g} {v:.6g} "
              f"{t2 + ramp:.6g} 0 {t3:.6g} 0)", _dut(dut, cell, m),
              ".control", "set num_threads=1", f"tran {TSTEP:.3g} {t3:.6g}",
              # i(vpin) flows from + through the source: negative while it charges the pin
              f"meas tran q_rise integ i(vpin) from={t1:.6g} to={t1 + WINDOW * ramp:.6g}",
              f"meas tran q_fall integ i(vpin) from={t2:.6g} to={t2 + WINDOW * ramp:.6g}",
              f"let c_rise = -q_rise / {v:.6g}", f"let c_fall = q_fall / {v:.6g}",
              "echo NB_BEGIN", "print c_rise c_fall", "echo NB_END", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["c_rise", "c_fall"]


def measure(dut: Path, cell: dict, spec: dict, corner: str, run_dir: Path) -> dict:
    """{pin: {"rise": F, "fall": F}} of the measured pins at one corner."""
    def one(pin):
        text, names = deck(dut, cell, spec, corner, pin)
        rd = sim.prepare_run_dir(Path(run_dir) / corner / pin)
        vals = sim.parse_measurements(sim.run_deck(sim.find_ngspice(), rd, "cap", text), names)
        for k in names:
            if not C_RANGE[0] < vals[k] < C_RANGE[1]:
                raise SimError(f"{cell['name']} {pin} {k} = {vals[k]:.4g} F outside {C_RANGE}")
        return {"rise": vals["c_rise"], "fall": vals["c_fall"]}
    pins = measured_pins(cell, spec)
    return dict(zip(pins, graph.points(one, pins)))       # the pins side by side


def text(cell: dict, spec: dict, corner: str, caps: dict, area_um2: float) -> str:
    """The pin-only Liberty text of one corner (library <cell>_<corner>)."""
    cs = corner_settings(spec, corner)
    figs = {"corner": corner, "temp": cs["temp"], "vdd": cs["vdd"], "vcc": cs["vcc"]}
    name = cell["name"]
    L = [f"/* node-bridge: {name}, corner {corner} ({cs['temp']:g} C, VDD {cs['vdd']:g} V, "
         f"VCC {cs['vcc']:g} V).",
         "   Written by nodebridge/pinlib.py: pins only, NO timing arcs (the outputs are",
         "   current-mode or analog and never cross this library's thresholds; see",
         "   nodebridge/pinlib.py).  Capacitances from ngspice runs on the cell's extracted",
         "   netlist; pins without one are pass-throughs or are driven by other project cells. */"]
    L += liberty.head_lines(f"{name}_{corner}", liberty.library_name(name, figs), figs)
    L += [f"  cell ({name}) {{", f"    area : {liberty._g(area_um2)};",
          "    dont_touch : true;", "    dont_use : true;"]
    pg = {"POWER": "primary_power", "GROUND": "primary_ground"}
    for p in cell["ports"]:
        direction, use = pin_use(p, cell, spec)
        if use in pg:
            L += [f"    pg_pin ({p}) {{", f"      voltage_name : {p};", f"      pg_type : {pg[use]};", "    }"]
    for p in cell["ports"]:
        direction, use = pin_use(p, cell, spec)
        if use in pg:
            continue
        L += [f"    pin ({p}) {{", f'      direction : "{DIRECTION[direction]}";']
        if p in caps:
            c = caps[p]
            L += [f"      capacitance : {liberty._g(max(c['rise'], c['fall']) / liberty.PF)};",
                  f"      rise_capacitance : {liberty._g(c['rise'] / liberty.PF)};",
                  f"      fall_capacitance : {liberty._g(c['fall'] / liberty.PF)};"]
        elif p in cell.get("passthrough", []):
            L.append("      /* pass-through rail or track: no capacitance written */")
        elif direction == "INPUT":
            L.append("      /* driven by another project cell: no capacitance written */")
        L.append("    }")
    L += ["  }", "}"]
    return "\n".join(L) + "\n"


def write(cell: dict, spec: dict, caps_by_corner: dict, area_um2: float, out_dir: Path) -> dict:
    """<cell>_<corner>.lib per corner in out_dir; returns {corner: path}."""
    out = {}
    for corner, caps in caps_by_corner.items():
        p = Path(out_dir) / f"{cell['name']}_{corner}.lib"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text(cell, spec, corner, caps, area_um2))
        out[corner] = p
    return out
