"""Stage 07 of a CMOS-output cell (kind cml2cmos): its timing views and
their checks, after the benches.

  07_views/liberty/<cell>_<corner>.lib   Liberty per CI corner from the
                                         extracted netlist (nodebridge.charz,
                                         nodebridge.liberty), driven at the
                                         levels of ecl_buf_x1's extracted netlist
  07_liberty/                            the characterisation runs
  07_libxcheck/                          the independent re-simulation (xcheck_lib)
  07_sta/<corner>/                       OpenSTA beside the kit's library (nodebridge.sta)
  07_kit/<cell>_<corner>/                the kit cells' bench (nodebridge.kitcells)

Gates (results["gates"]):
  liberty:<corner>:committed   the committed cells/<cell>/<cell>_<corner>.lib
                               equals the regenerated one (1 % or 0.5 ps)
  liberty:<corner>:xcheck      the independent re-simulation agrees with the
                               tables (off-grid arc within 5 % or 2 ps; each
                               entry type; unateness)
  sta:<corner>                 OpenSTA read both libraries without a warning,
                               its report parsed, slack met and no limit
                               violated
  kit:<corner>                 the side-by-side figures of the kit's cells
                               were computed from both sources
Every stage that cannot run is a failed gate, never a pass.
"""
from pathlib import Path

from . import charz, graph, kitcells, libparse, liberty, pinlib, sta, xcheck_lib, xcheck_pincap
from .spec import ROOT


DRIVER = "ecl_buf_x1"     # the converter's Liberty is characterised at its output levels


def _gate(results, name, ok, detail):
    results["gates"][name] = {"pass": bool(ok), "detail": detail}


def liberty_corner(cell, spec, shared, corner, out, results):
    """The converter's Liberty at one corner from its extracted netlist,
    driven at the levels of ecl_buf_x1's (nodebridge.charz), into
    07_views/liberty/; gate liberty:<corner>:committed (the committed file
    equals it); the typical file's delays at the comparison point go to
    results["lib_delays"] (the Verilog view's specify block)."""
    name = cell["name"]
    dut, drv = shared[name]["pex"], shared[DRIVER]["pex"]
    try:
        figs = charz.characterise(dut, corner, spec, out / "07_liberty", drv)
        figs["area_um2"] = results["area_um2"]     # the drawn cell's width x height
        path = liberty.write(charz.CELL, {corner: figs}, out / "07_views" / "liberty")[corner]
    except Exception as e:
        _gate(results, f"liberty:{corner}:committed", False, f"could not run: {type(e).__name__}: {e}")
        return
    try:
        diff = liberty.compare_committed(ROOT / "cells" / name / path.name, path)
    except Exception as e:
        diff = [f"could not compare: {type(e).__name__}: {e}"]
    _gate(results, f"liberty:{corner}:committed", not diff, diff[:12] or "equal to the committed Liberty")
    results.setdefault("liberty", {})[corner] = str(path)
    if corner == "typical":
        tin, load = spec["timing"]["compare"]["input_transition"], spec["timing"]["compare"]["output_load"]
        d = liberty.specify_delays(path, name, tin, load)
        results["lib_delays"] = dict(d, at=(tin, load), file=path.name)


def _lib_of(results, corner):
    path = results.get("liberty", {}).get(corner)
    if path is None:
        raise RuntimeError(f"no Liberty file of corner {corner}")
    return Path(path)


def libxcheck_corner(cell, spec, shared, corner, out, results):
    """Gate liberty:<corner>:xcheck: the independent re-simulation
    (nodebridge.xcheck_lib) agrees with the corner's tables."""
    try:
        meas = xcheck_lib.measure(shared[cell["name"]]["pex"], corner, spec, out / "07_libxcheck",
                                  shared[DRIVER]["pex"])
        fails = xcheck_lib.judge(_lib_of(results, corner), meas)
    except Exception as e:
        fails = [f"could not run: {type(e).__name__}: {e}"]
    _gate(results, f"liberty:{corner}:xcheck", not fails, fails[:12] or "tables agree with the second bench")


def sta_corner(corner, out, results):
    """Gate sta:<corner>: OpenSTA with the regenerated Liberty beside the kit's library."""
    try:
        r = sta.run(corner, _lib_of(results, corner), out / "07_sta" / corner)
        results.setdefault("sta", {})[corner] = {k: r[k] for k in ("slack_s", "arrival_s", "required_s",
                                                                    "delay_through_cell_s") if k in r}
        _gate(results, f"sta:{corner}", sta.corner_met(r), f"slack {r['slack_s'] * 1e12:.1f} ps, delay through "
                                                           f"the cell {r['delay_through_cell_s'] * 1e12:.1f} ps")
    except Exception as e:
        _gate(results, f"sta:{corner}", False, f"could not run: {type(e).__name__}: {e}")


def c2c_dut(name, dut, corner, spec, lv):
    """The converter as a DUT of nodebridge.kitcells.bench: the bench's
    single-ended ramp `in` (0 -> VDD -> 0) becomes the differential input,
    A = low + (high - low) v(in)/VDD and AN its mirror image between the ECL
    levels lv of the driver (charz.levels), so the same 20-80 % transition
    and the same 50 % crossing (A = AN where v(in) = VDD/2) apply; VCC at the
    corner's CML supply, VBN from the spec tail current into a tail-sized
    diode as in charz, SLEEP at VDD.  The VCC source current is not counted
    by the bench (it measures VDD only); the converter draws none from VCC
    (a pass-through)."""
    cs = charz.corner_settings(spec, corner)
    hi, lo = lv["high"], lv["low"]

    def write(ctx):
        vdd = ctx["vdd"]
        line = charz.dut_line(dut, spec, {"A": "a", "AN": "an", "Y": "out", "VBN": "vbn", "VCC": "vcc",
                                          "VSS": "vss", "VDD": "vdd", "SLEEP": "vdd"})
        return {"lines": "\n".join([
            f".include {Path(dut).resolve()}",
            f"VIN in 0 DC 0 PWL({ctx['pwl']})",
            f"BA a 0 V = {lo:.6g} + {hi - lo:.6g} * v(in) / {vdd:.6g}",
            f"BAN an 0 V = {hi:.6g} - {hi - lo:.6g} * v(in) / {vdd:.6g}",
            f"VCML vcc 0 {cs['vcc']:.6g}",
            f"IREF 0 vbn {cs['itail']:.6g}", f"XMREF vbn vbn 0 0 {charz.REF}",
            line]),
            "in": "in", "inverting": False,
            "set_low": ["alter vin dc=0"], "set_high": [f"alter vin dc={vdd:.6g}"]}
    return write


def kit_corner(cell, spec, shared, c, out, results):
    """The kit's cells and the converter at the comparison point, one corner,
    from their Liberty files and from the same ngspice bench
    (nodebridge.kitcells); gate kit:<corner>."""
    name = cell["name"]
    tin, load = spec["timing"]["compare"]["input_transition"], spec["timing"]["compare"]["output_load"]
    try:
        kit = list(spec["timing"]["compare"]["cells"])
        lv = charz.levels(shared[DRIVER]["pex"], c, spec, out / "07_kit" / f"levels_{c}")
        dut = c2c_dut(name, shared[name]["pex"], c, spec, lv)
        benches = graph.points(lambda k: kitcells.bench(k, c, out / "07_kit" / f"{k}_{c}", spec=spec,
                                                        dut=dut if k == name else None), kit + [name])
        side = {k: {"liberty": kitcells.from_liberty(k, c, spec), "bench": b} for k, b in zip(kit, benches)}
        side[name] = {"bench": benches[-1], "liberty": own_liberty(_lib_of(results, c), name, tin, load)}
        results.setdefault("kit", {})[c] = side
        _gate(results, f"kit:{c}", True, "kit cells measured from both sources")
    except Exception as e:
        _gate(results, f"kit:{c}", False, f"could not run: {type(e).__name__}: {e}")


def own_liberty(path, name, tin, load):
    """The converter's figures at the comparison point from its own Liberty
    file (kitcells.figures_at on its A arc); leakage_W is the mean of the
    awake states, the static power of the current-mode front end, not
    the file's cell_leakage_power (which averages in the standby state)."""
    lib = libparse.parse(path)
    f = kitcells.figures_at(lib, name, kitcells.arc(lib, name, "A"), tin, load)
    awake = {w: v for w, v in f["leakage_states_W"].items() if w and not w.startswith("!SLEEP")}
    if not awake:
        raise kitcells.SimError(f"{path}: no awake leakage states")
    f["leakage_W"], f["leakage_source"] = sum(awake.values()) / len(awake), "mean_of_awake_states"
    return f


def pins_stage(cell, spec, dut, out, results, area_um2):
    """pins_corner and pincapx_corner at every CI corner (the tap cell's
    views in the slice stage)."""
    for c in charz.ci_corners(spec):
        pins_corner(cell, spec, dut, out, results, area_um2, c)
        if pinlib.measured_pins(cell, spec):
            pincapx_corner(cell, spec, dut, out, results, c)


def pins_corner(cell, spec, dut, out, results, area_um2, c):
    """Stage 07 of a cell without timing arcs, one CI corner: its pin-only
    Liberty (nodebridge.pinlib) into 07_views/liberty/, compared with the
    committed file (gate liberty:<corner>:committed).  `dut` is the
    extracted netlist (None for a cell with no measured pin)."""
    name = cell["name"]
    pins = pinlib.measured_pins(cell, spec)
    libdir = out / "07_views" / "liberty"
    try:
        caps = pinlib.measure(dut, cell, spec, c, out / "07_pincap") if pins else {}
        path = pinlib.write(cell, spec, {c: caps}, area_um2, libdir)[c]
        diff = liberty.compare_committed(ROOT / "cells" / name / path.name, path)
    except Exception as e:
        _gate(results, f"liberty:{c}:committed", False, f"could not run: {type(e).__name__}: {e}")
        return
    _gate(results, f"liberty:{c}:committed", not diff, diff[:12] or "equal to the committed Liberty")
    results.setdefault("liberty", {})[c] = str(path)


def pincapx_corner(cell, spec, dut, out, results, c):
    """Gate liberty:<corner>:pincap: the second bench
    (nodebridge.xcheck_pincap) agrees with the pin capacitances of the
    corner's pin-only Liberty (pins_corner's file)."""
    name, pins = cell["name"], pinlib.measured_pins(cell, spec)
    try:
        fails = xcheck_pincap.judge(_lib_of(results, c), name,
                                    xcheck_pincap.measure(dut, cell, spec, c, pins, out / "07_pincapx"))
    except Exception as e:
        fails = [f"could not run: {type(e).__name__}: {e}"]
    _gate(results, f"liberty:{c}:pincap", not fails,
          fails[:12] or f"capacitance of {', '.join(pins)} agrees with the second bench")
