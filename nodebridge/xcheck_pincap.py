"""Independent check of the pin capacitances of nodebridge.pinlib: its own
deck and its own measurement (nothing shared with pinlib but the corner
settings, the netlist reader, the run helpers of nodebridge.sim and the
wrdata reader of nodebridge.crosscheck).

Method: the pin driven through a series sense resistor RS from an ideal
source with two trapezoid pulses (a pulse source, not pinlib's PWL),
rising and falling edges of the same 20-80 % time; the source's node and
the pin's node written by `wrdata`; the pin current is (V(src) - V(pin)) /
RS, integrated here with numpy (trapezoid) over the same window as pinlib
(the edge and three edge times after it), divided by the corner's VDD.
RS = 10 Ohm moves the pin's edge by RS x C, well under a picosecond for the
pin capacitances here (< 100 fF).  The rest of the cell sits as in pinlib
(awake, VBN from a 400 uA reference diode, other inputs low).  The figures
are compared edge by edge: rise with rise_capacitance, fall with
fall_capacitance, and capacitance with the greater of the two.

judge(): each value of the file within TOL of this bench's.  TOL is 3 %:
the two benches simulate the same edge, so what remains is the time step
and the sense resistor; a factor of two, the rise and fall values swapped
(they differ by 10 to 25 % on the pins measured) and capacitance written as
the lesser of the two all fail.  A pin of the file without a figure here,
or a figure without a pin in the file, fails.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from nodebridge import graph, libparse, sim
from nodebridge.crosscheck import read_wrdata
from nodebridge.sim import SimError, corner_settings, lib_lines, read_subckt

RS = 10.0
TOL = 0.03
SLEW_FRACTION = 0.6       # 20-80 % of a linear edge = 0.6 x its 0-100 % time
WINDOW = 4                # the edge and three edge times after it (as pinlib)
LEAD = 150e-12            # first edge starts here
GAP = 2e-9                # from each edge's start to the next
STEP = 0.5e-12
REF_DIODE = "sg13_hv_nmos w=24u l=0.6u ng=6"


def _ports(dut: Path, cell: dict, spec: dict, pin: str) -> str:
    nets = spec["supply"]["nets"]
    trk = spec["slice"]["tracks"]
    nl = read_subckt(Path(dut), cell["name"])
    if [p.upper() for p in nl["ports"]] != [p.upper() for p in cell["ports"]]:
        raise SimError(f"{cell['name']}: netlist ports {nl['ports']} != cell.toml {cell['ports']}")
    out = []
    for p in cell["ports"]:
        if p == pin:
            out.append("xpin")
        elif p == nets["ground"]:
            out.append("0")
        elif p == nets["cml"]:
            out.append("xvcc")
        elif p in (nets["cmos"], trk["sleep"]["net"]):
            out.append("xvdd")
        elif p == trk["bias"]["net"]:
            out.append("xbias_o" if p in cell["outputs"] else "xbias")
        elif p in cell["inputs"]:
            out.append("0")               # other inputs low
        else:
            out.append(f"xo_{p.lower()}")
    return " ".join(out)


def deck(dut: Path, cell: dict, spec: dict, corner: str, pin: str, data: Path) -> str:
    cs = corner_settings(spec, corner)
    edge = spec["timing"]["compare"]["input_transition"] / SLEW_FRACTION
    width = GAP - edge
    return "\n".join([
        f"* {cell['name']}.{pin}: charge through a sense resistor, corner {corner} (xcheck_pincap)",
        lib_lines(cs), f".include {Path(dut).resolve()}", f".temp {cs['temp']:.6g}",
        f"VX1 xvcc 0 {cs['vcc']:.6g}", f"VX2 xvdd 0 {cs['vdd']:.6g}",
        f"IX3 0 xbias {cs['itail']:.6g}", f"XREF xbias xbias 0 0 {REF_DIODE}",
        f"VXP xsrc 0 PULSE(0 {cs['vdd']:.6g} {LEAD:.6g} {edge:.6g} {edge:.6g} {width:.6g} {2 * GAP:.6g})",
        f"RXS xsrc xpin {RS:g}",
        f"xcell {_ports(dut, cell, spec, pin)} {cell['name']}",
        ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
        f"tran {STEP:.3g} {LEAD + 2 * GAP:.6g} 0 {STEP:.3g}",
        f"wrdata {data.name} v(xsrc) v(xpin)", ".endc", ".end"]) + "\n"


def charges(t, vsrc, vpin, vdd, edge) -> dict:
    """{"rise": F, "fall": F}: charge into the pin over each edge's window / vdd."""
    i = (np.asarray(vsrc) - np.asarray(vpin)) / RS
    out = {}
    for key, start, sign in (("rise", LEAD, 1.0), ("fall", LEAD + GAP, -1.0)):
        m = (t >= start) & (t <= start + WINDOW * edge)
        if m.sum() < 20:
            raise SimError(f"{key} window holds {int(m.sum())} samples")
        out[key] = sign * float(np.trapezoid(i[m], t[m])) / vdd
    return out


def measure(dut: Path, cell: dict, spec: dict, corner: str, pins: list[str], run_dir: Path) -> dict:
    """{pin: {"rise": F, "fall": F}} at one corner."""
    cs = corner_settings(spec, corner)
    edge = spec["timing"]["compare"]["input_transition"] / SLEW_FRACTION

    def one(pin):
        rd = sim.prepare_run_dir(Path(run_dir) / corner / pin)
        data = rd / "xcap.dat"
        if data.exists():
            data.unlink()
        log = sim.run_deck(sim.find_ngspice(), rd, "xcap", deck(dut, cell, spec, corner, pin, data))
        bad = [ln.strip() for ln in sim.converged(log).splitlines() if sim._BAD_LINE.search(ln)]
        if bad:
            raise SimError(f"ngspice reported: {bad[0]}")
        w = read_wrdata(data)
        try:
            t, vs, vp = w["time"], w["v(xsrc)"], w["v(xpin)"]
        except KeyError as e:
            raise SimError(f"{data}: column {e} missing") from e
        c = charges(t, vs, vp, cs["vdd"], edge)
        if not all(1e-17 < v < 1e-11 for v in c.values()):
            raise SimError(f"{cell['name']}.{pin}: capacitance outside (10 aF, 10 pF): {c}")
        return c
    return dict(zip(pins, graph.points(one, pins)))      # the pins side by side


def judge(lib_path: Path, cell: str, figures: dict) -> list[str]:
    """Failures of the file's pin capacitances against this bench's figures."""
    try:
        c = libparse.one(libparse.groups(lib_path), "cell", cell)
    except libparse.LibertyError as e:
        return [str(e)]
    fails, have = [], set()
    for g in libparse.sub(c, "pin"):
        pin = g["args"][0]
        if not any(k.endswith("capacitance") for k, _ in g["attrs"]):
            continue
        have.add(pin)
        if pin not in figures:
            fails.append(f"{pin}: capacitance in the file but no independent figure")
            continue
        f = figures[pin]
        ref = {"capacitance": max(f["rise"], f["fall"]), "rise_capacitance": f["rise"],
               "fall_capacitance": f["fall"]}
        for k, r in ref.items():
            try:
                val = float(libparse.attr(g, k)) * 1e-12
            except (libparse.LibertyError, TypeError, ValueError) as e:
                fails.append(f"{pin}.{k}: unreadable ({e})")
                continue
            if not abs(val - r) <= TOL * r:
                fails.append(f"{pin}.{k}: {val:.4g} F vs second bench {r:.4g} F (beyond {TOL:.0%})")
    for pin in sorted(set(figures) - have):
        fails.append(f"{pin}: independent figure but no capacitance in the file")
    return fails
