"""Write the planted simulation-gate faults tests/patches/sim_*.patch from the
measurement blocks of this folder (run from the repository: python
tests/cases/sim/make_patches.py).  Each patch sets one or two printed values
of one block just past, or just inside, one limit of spec/supply.toml;
tests/test_sim_gate.py applies each to a copy of this folder and states what
the verdict must say.  Values are printed as ngspice prints them (%.6e).
Rerun after the blocks are replaced; the netlist patches (sim_*_pex.patch,
sim_*_sch.patch) are not written here."""
import difflib
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[2]
sys.path.insert(0, str(REPO))

from nodebridge.spec import load_spec, steering_limit  # noqa: E402

MV, UA = 1e-3, 1e-6
HEAD = ("Deliberate test bug (a planted fault, applied by tests/test_sim_gate.py to a copy of "
        "the measurement blocks in tests/cases/sim; never part of the product).")


def read(rel):
    out = {}
    for line in (HERE / rel).read_text().splitlines():
        if " = " in line:
            k, v = line.split(" = ")
            out[k.strip()] = float(v)
    return out


def patch(name, rel, changes, what):
    """Write tests/patches/<name>.patch setting the values `changes` in `rel`."""
    old = (HERE / rel).read_text().splitlines(keepends=True)
    new = []
    seen = set()
    for line in old:
        key = line.split(" = ")[0].strip() if " = " in line else None
        if key in changes:
            line = f"{key} = {changes[key]:.6e}\n"
            seen.add(key)
        new.append(line)
    if seen != set(changes):
        raise SystemExit(f"{name}: {sorted(set(changes) - seen)} not in {rel}")
    diff = difflib.unified_diff(old, new, f"a/{rel}", f"b/{rel}", n=3)
    text = f"{HEAD}\n{what}\n\ndiff --git a/{rel} b/{rel}\n" + "".join(diff)
    (REPO / "tests" / "patches" / f"sim_{name}.patch").write_text(text)


def main():
    s = load_spec()["supply"]
    lim, cml = s["limits"], s["cml"]
    steer = steering_limit(cml["steer_temp"])
    sw, swt = cml["swing"], cml["swing_tol"]
    it, itt = cml["tail_current"], cml["tail_current_tol"]
    sb = s["standby"]["slice_max"]
    for c in ("typical", "slow"):
        cb = f"cml_buf_x1/{c}.txt"
        v = read(cb)

        def swing(name, x, what):
            patch(f"{name}_{c}", cb, {"s1_yn": v["s1_y"] - x},
                  f"At corner {c} it sets the DUT's swing in state A=1 to {x * 1e3:.2f} mV; {what}.")

        swing("swing_below", steer - 0.1 * MV,
              f"ln(99) kT/q at 125 C is {steer * 1e3:.2f} mV (fails swing, logic and swing_tol)")
        swing("swing_above", steer + 0.1 * MV,
              f"ln(99) kT/q at 125 C is {steer * 1e3:.2f} mV (passes swing and logic, fails swing_tol)")
        for side, sign in (("high", 1), ("low", -1)):
            edge = sw * (1 + sign * swt)
            swing(f"swing_tol_{side}", edge + sign * 0.1 * MV,
                  f"cml.swing {sw * 1e3:g} mV +- {swt * 100:g} % ends at {edge * 1e3:.2f} mV (fails swing_tol)")
            swing(f"swing_tol_{side}_in", edge - sign * 0.1 * MV,
                  f"cml.swing {sw * 1e3:g} mV +- {swt * 100:g} % ends at {edge * 1e3:.2f} mV (passes)")
            edge = it * (1 + sign * itt)
            for tag, x in (("", edge + sign * 0.1 * UA), ("_in", edge - sign * 0.1 * UA)):
                patch(f"itail_{side}{tag}_{c}", cb, {"s1_itail": x, "s0_itail": x},
                      f"At corner {c} it sets the DUT tail current of both states to {x * 1e6:.2f} uA; "
                      f"cml.tail_current {it * 1e6:g} uA +- {itt * 100:g} % ends at {edge * 1e6:.2f} uA.")
        for name, key, x, lname, lv in (
                ("vbc_above", "vbc_load_xq1_w2", lim["vbc_max"] + 0.1 * MV, "vbc_max", lim["vbc_max"]),
                ("vbc_at", "vbc_load_xq1_w2", lim["vbc_max"], "vbc_max", lim["vbc_max"]),
                ("vce_at", "vce_dut_xq2_w1", lim["bvceo"], "bvceo", lim["bvceo"]),
                ("vce_below", "vce_dut_xq2_w1", lim["bvceo"] - 0.1 * MV, "bvceo", lim["bvceo"]),
                ("mos_hv_above", "mos_dut_xmt_w1", lim["mos_hv_max"] + 0.1 * MV, "mos_hv_max", lim["mos_hv_max"]),
                ("mos_hv_at", "mos_dut_xmt_w1", lim["mos_hv_max"], "mos_hv_max", lim["mos_hv_max"]),
                ("region_vbc_above", "s1_vbc_dut_xq1", lim["vbc_max"] + 0.1 * MV, "vbc_max", lim["vbc_max"]),
                ("region_vbc_at", "s1_vbc_dut_xq1", lim["vbc_max"], "vbc_max", lim["vbc_max"])):
            patch(f"{name}_{c}", cb, {key: x},
                  f"At corner {c} it sets {key} (a window maximum or plateau value of the transient deck) "
                  f"to {x:.6f} V against {lname} {lv:.4f} V (spec/supply.toml).")
        for name, x in (("region_vbe_below", v["s1_vbe_dut_xq2"] - 0.1 * MV),
                        ("region_vbe_above", v["s1_vbe_dut_xq2"] + 0.1 * MV)):
            patch(f"{name}_{c}", cb, {"s1_vbe_dut_xq1": x},
                  f"At corner {c} it sets the plateau VBE of dut.XQ1 at A=1 (the on device) to {x:.6f} V, "
                  f"0.1 mV {'below' if 'below' in name else 'above'} that of its pair partner dut.XQ2 "
                  f"({v['s1_vbe_dut_xq2']:.6f} V).")
        for deck in ("standby", "vdd_off", "vcc_off"):
            for tag, x in (("above", lim["mos_hv_max"] + 0.1 * MV), ("at", lim["mos_hv_max"])):
                patch(f"{deck}_mos_{tag}_{c}", f"cml_buf_x1/{c}_{deck}.txt", {"op_mos_dut_xmt": x},
                      f"At corner {c} it sets the greatest terminal-pair voltage of dut.XMT in the {deck} "
                      f"deck to {x:.6f} V against mos_hv_max {lim['mos_hv_max']:.4f} V.")
        for tag, x in (("above", sb + 1e-4 * UA), ("at", sb)):
            patch(f"standby_{tag}_{c}", f"cml_buf_x1/{c}_standby.txt", {"op_icc": x},
                  f"At corner {c} it sets the standby CML supply current to {x:.7g} A against "
                  f"standby.slice_max {sb:g} A (the CMOS one is 0 A in this block).")
    for c, tag, x in (("slow", "below", -0.1 * MV), ("slow", "above", 0.1 * MV), ("typical", "below", -0.1 * MV)):
        patch(f"headroom_{tag}_{c}", f"cml_buf_x1/{c}.txt", {"s1_hd_dut_xmt": x},
              f"At corner {c} it sets VDS - VDSAT of dut.XMT at A=1 to {x * 1e3:+.1f} mV; headroom is "
              f"judged (> 0) at the slow corner only.")
    for c in ("typical", "slow"):
        eb = f"ecl_buf_x1/{c}.txt"
        for name, key, x, what in (
                ("ecl_vce_dut", "vce_dut_xq3_w0", lim["bvceo"], "a DUT follower"),
                ("ecl_vce_drv", "vce_drv_xq1_w1", lim["bvceo"], "a driver pair device"),
                ("ecl_vce_load_follower", "vce_load_xq3_w0", lim["bvceo"], "a load follower"),
                ("ecl_vce_load_pair", "vce_load_xq1_w1", 2.0, "a load pair device (input at ECL levels; "
                 "reported as load_vce_max_V, not gated)"),
                ("ecl_region_follower", "s1_vbc_dut_xq3", lim["vbc_max"] + 0.1 * MV, "the plateau VBC of a "
                 "DUT follower (region)")):
            patch(f"{name}_{c}", eb, {key: x},
                  f"At corner {c} it sets {key}, {what}, to {x:.6f} V (bvceo {lim['bvceo']:.2f} V, "
                  f"vbc_max {lim['vbc_max']:.2f} V).")


if __name__ == "__main__":
    main()
