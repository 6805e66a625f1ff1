"""Writes the planted cases of the bias bench (tests/patches/bias_*.patch).

Measurement-block cases, from the committed blocks tests/cases/bias/<corner>.txt,
each checked against the verdict before it is written: one figure of one
corner moved just past its limit (the verdict must fail that corner alone) or
just inside it (the verdict must pass).

Netlist cases (bias_nl_*), on the xschem simulation netlist of
cells/cml_bias_sleep/cml_bias_sleep.sch: the gate of the sleep switch MSW or
of the pull-down MPD left open (its own net) or tied to VSS or VCC, the
schematic-level stand-ins of a removed gate contact and a cut gate.

Run after re-trimming the blocks or changing the schematic:
python3 tests/bias_patches.py
"""
import difflib
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from nodebridge import bench_bias, verdict  # noqa: E402
from nodebridge.spec import load_cell, load_spec, steering_limit  # noqa: E402

CASES = REPO / "tests" / "cases" / "bias"
PATCHES = REPO / "tests" / "patches"
CORNERS = ("typical", "slow")


def fmt(v: float) -> str:
    return f"{v:.6e}"


def edit(text: str, values: dict) -> str:
    out = []
    for line in text.splitlines():
        name = line.split(" = ")[0]
        out.append(f"{name} = {fmt(values[name])}" if name in values else line)
    missing = set(values) - {l.split(" = ")[0] for l in text.splitlines()}
    if missing:
        raise KeyError(f"not in the block: {sorted(missing)}")
    return "\n".join(out) + "\n"


def parsed(text: str, corner: str, spec: dict) -> dict:
    pl = bench_bias.plan(load_cell("cml_bias_sleep", spec), load_cell("cml_buf_x1", spec),
                         spec, corner)
    return bench_bias.parse_measurements(text, pl["names"]), pl


def cases(spec: dict) -> list[tuple[str, str, dict, str, str | None]]:
    """(patch name, corner, {name: new value}, what it does, failing check or None)."""
    s = spec["supply"]
    steer = steering_limit(s["cml"]["steer_temp"])
    tail, tol = s["cml"]["tail_current"], s["bias"]["tail_current_tol"]
    slice_max = s["standby"]["slice_max"]
    hv = s["limits"]["mos_hv_max"]
    vtol = s["bias"]["vbn_sleep_max"]
    out = []
    for c in CORNERS:
        values, pl = parsed((CASES / f"{c}.txt").read_text(), c, spec)
        # one pair of bias.MSW in the window "wake" of A=1
        msw = next(i for i, d in enumerate(pl["mos"]) if d["key"] == "bias.MSW")
        j = next(j for j, (_, i) in enumerate(pl["pairs"]) if i == msw)
        pair = f"a1_m{j}_wake"
        vcc_node = pl["op_nodes"].index("vcc_bias")
        others = sum(values[f"sb_{p}_{cell}"] for p in ("icc", "idd") for cell in bench_bias.STAGES
                     if (p, cell) != ("icc", "load"))
        y = values["a1_y"]
        out += [
            (f"bias_vbn_sleep_above_{c}", c, {"sb_vbn": vtol * 1.0001},
             f"sets V(VBN) asleep to {vtol * 1.0001 * 1e3:.4f} mV, just above the "
             f"{vtol * 1e3:g} mV tolerance", "vbn_sleep"),
            (f"bias_vbn_sleep_below_{c}", c, {"sb_vbn": vtol * 0.9999},
             f"sets V(VBN) asleep to {vtol * 0.9999 * 1e3:.4f} mV, just below the tolerance", None),
            (f"bias_tail_off_above_{c}", c, {"sb_itail": slice_max * 1.00001},
             f"sets the tail current asleep to {slice_max * 1.00001:.6e} A, just above "
             "standby.slice_max", "tail_off"),
            (f"bias_tail_off_below_{c}", c, {"sb_itail": slice_max * 0.99999},
             f"sets the tail current asleep to {slice_max * 0.99999:.6e} A, just below "
             "standby.slice_max", None),
            (f"bias_itail_above_{c}", c, {"a1_itail": tail * (1 + tol) * 1.00001,
                                          "a0_itail": tail * (1 + tol) * 1.00001},
             f"sets the awake tail current of both states to {tail * (1 + tol) * 1.00001:.6e} A, "
             f"just above cml.tail_current + {tol * 100:g} %", "itail"),
            (f"bias_itail_below_top_{c}", c, {"a1_itail": tail * (1 + tol) * 0.99999,
                                              "a0_itail": tail * (1 + tol) * 0.99999},
             f"sets the awake tail current of both states to {tail * (1 + tol) * 0.99999:.6e} A, "
             "just inside the upper bound", None),
            (f"bias_itail_below_{c}", c, {"a1_itail": tail * (1 - tol) * 0.99999,
                                          "a0_itail": tail * (1 - tol) * 0.99999},
             f"sets the awake tail current of both states to {tail * (1 - tol) * 0.99999:.6e} A, "
             f"just below cml.tail_current - {tol * 100:g} %", "itail"),
            (f"bias_itail_above_bottom_{c}", c, {"a1_itail": tail * (1 - tol) * 1.00001,
                                                 "a0_itail": tail * (1 - tol) * 1.00001},
             f"sets the awake tail current of both states to {tail * (1 - tol) * 1.00001:.6e} A, "
             "just inside the lower bound", None),
            (f"bias_swing_below_{c}", c, {"a1_yn": y - (steer - 3e-6)},
             f"sets the awake swing of state A=1 to about {(steer - 3e-6) * 1e3:.4f} mV, just below "
             f"ln(99) kT/q at 125 C ({steer * 1e3:.4f} mV)", "swing"),
            (f"bias_swing_above_{c}", c, {"a1_yn": y - (steer + 3e-6)},
             f"sets the awake swing of state A=1 to about {(steer + 3e-6) * 1e3:.4f} mV, just above "
             "ln(99) kT/q at 125 C", None),
            (f"bias_mos_above_{c}", c, {pair: hv + 1e-5},
             f"sets one terminal pair of the sleep switch MSW (window wake, A=1) to "
             f"{hv + 1e-5:.5f} V, just above limits.mos_hv_max", "MOS"),
            (f"bias_mos_at_{c}", c, {pair: hv},
             f"sets one terminal pair of MSW (window wake, A=1) to {hv:.5f} V, at "
             "limits.mos_hv_max (within it)", None),
            (f"bias_supply_off_above_{c}", c, {f"vdd_off_n{vcc_node}": hv + 1e-5},
             f"sets the bias cell's VCC pin with VDD off to {hv + 1e-5:.5f} V (MPU's gate-source "
             "pair just above limits.mos_hv_max)", "MOS"),
            (f"bias_supply_off_at_{c}", c, {f"vdd_off_n{vcc_node}": hv},
             f"sets the bias cell's VCC pin with VDD off to {hv:.5f} V (at limits.mos_hv_max)", None),
            (f"bias_standby_above_{c}", c, {"sb_icc_load": slice_max * 1.00001 - others},
             f"sets the load's standby current so that all supplies give {slice_max * 1.00001:.6e} A, "
             "just above standby.slice_max", "standby"),
            (f"bias_standby_below_{c}", c, {"sb_icc_load": slice_max * 0.99999 - others},
             f"sets the load's standby current so that all supplies give {slice_max * 0.99999:.6e} A, "
             "just below standby.slice_max", None),
            (f"bias_wake_unmeasured_{c}", c, {"a1_wake_ok": 0.0, "a1_t_in": -1.0},
             "marks the wake time of state A=1 as not measured (the deck's guard flag 0)", "timing"),
        ]
    return out


def write(spec: dict) -> list[str]:
    names = []
    for name, corner, values, what, check in cases(spec):
        old = (CASES / f"{corner}.txt").read_text()
        new = edit(old, values)
        figs = {c: bench_bias.figures(*parsed(new if c == corner else
                                              (CASES / f"{c}.txt").read_text(), c, spec))
                for c in CORNERS}
        fails = verdict.judge_bias(figs, spec)
        if check is None:
            assert fails == [], (name, fails)
        else:
            assert fails and all(f.startswith(f"{check}: corner {corner}") for f in fails), (name, fails)
        kind = "control case" if check is None else "planted fault"
        verdict_text = ("the verdict passes" if check is None
                        else f"the verdict must fail corner {corner} ({check}) and pass the other")
        head = (f"Deliberate test bug file, {kind} (applied by tests/test_bias_bench.py to copies of "
                f"the measurement blocks in tests/cases/bias): at corner {corner} it {what}; the "
                f"other corner is left as run, so {verdict_text}.\n\n")
        diff = difflib.unified_diff(old.splitlines(True), new.splitlines(True),
                                    f"a/{corner}.txt", f"b/{corner}.txt")
        (PATCHES / f"{name}.patch").write_text(head + "".join(diff))
        names.append(name)
    return names


NETLIST_CASES = {  # name: (device line start, gate net now, what it does)
    "bias_nl_msw_gate_open": ("XMSW ", "SLB", "MSW_G", "leaves the gate of the sleep switch MSW on a "
                              "net of its own (no DC path), as a removed gate contact does"),
    "bias_nl_msw_gate_vss": ("XMSW ", "SLB", "VSS", "ties the gate of the sleep switch MSW to VSS "
                             "(switch always on)"),
    "bias_nl_msw_gate_vcc": ("XMSW ", "SLB", "VCC", "ties the gate of the sleep switch MSW to VCC "
                             "(switch always off)"),
    "bias_nl_mpd_gate_open": ("XMPD ", "SLB", "MPD_G", "leaves the gate of the pull-down MPD on a "
                              "net of its own (no DC path), as a cut gate does"),
    "bias_nl_mpd_gate_vss": ("XMPD ", "SLB", "VSS", "ties the gate of the pull-down MPD to VSS "
                             "(pull-down never on)"),
    "bias_nl_mpd_gate_vcc": ("XMPD ", "SLB", "VCC", "ties the gate of the pull-down MPD to VCC "
                             "(pull-down always on)"),
}


def netlist_patch(text: str, start: str, old_gate: str, new_gate: str) -> str:
    """The netlist with the gate (second net) of the device line `start` changed."""
    lines = text.splitlines(True)
    hits = [i for i, l in enumerate(lines) if l.startswith(start)]
    if len(hits) != 1:
        raise ValueError(f"{len(hits)} lines start with {start!r}")
    w = lines[hits[0]].split(" ")
    if w[2] != old_gate:
        raise ValueError(f"{start.strip()}: gate {w[2]!r}, expected {old_gate!r}")
    w[2] = new_gate
    lines[hits[0]] = " ".join(w)
    return "".join(lines)


def write_netlist_patches(tmp: Path) -> list[str]:
    from nodebridge import schematic
    nl = schematic.netlist(REPO / "cells" / "cml_bias_sleep" / "cml_bias_sleep.sch", tmp, "sim")
    old = nl.read_text()
    names = []
    for name, (start, g0, g1, what) in NETLIST_CASES.items():
        new = netlist_patch(old, start, g0, g1)
        head = (f"Deliberate test bug file, planted fault (applied by tests/test_bias_bench.py to a "
                f"copy of the xschem simulation netlist of cml_bias_sleep): it {what}.\n\n")
        diff = difflib.unified_diff(old.splitlines(True), new.splitlines(True),
                                    "a/cml_bias_sleep.spice", "b/cml_bias_sleep.spice")
        (PATCHES / f"{name}.patch").write_text(head + "".join(diff))
        names.append(name)
    return names


if __name__ == "__main__":
    import tempfile
    for n in write(load_spec()):
        print(n)
    with tempfile.TemporaryDirectory() as d:
        for n in write_netlist_patches(Path(d)):
            print(n)
