"""The corners, temperatures, supplies, currents and limits that the benches
and gates use are the spec files' values; the limits in the spec files are
the values of the documents they cite.  The spec is read here with tomllib
on its own, not through nodebridge.spec."""
import filecmp
import os
import re
import tomllib
from pathlib import Path

import pytest

from conftest import REPO, CELL

SPEC = {n: tomllib.loads((REPO / "spec" / f"{n}.toml").read_text()) for n in ("slice", "supply", "bounds")}
REFS = REPO.parent / "shared" / "references"


def num(q):
    value, unit = q.split()
    return float(value) * {"V": 1, "mV": 1e-3, "A": 1, "uA": 1e-6, "C": 1, "um": 1}[unit]


def deck_lines(path):
    return [l.strip() for l in Path(path).read_text().splitlines()]


def corners():
    return [c for c, v in SPEC["supply"]["corners"].items() if v["ci"]]


def check_deck(path, corner, supply_re, bias_re):
    c = SPEC["supply"]["corners"][corner]
    lines = deck_lines(path)
    libs = sorted(l.split()[1:] for l in lines if l.lower().startswith(".lib "))
    assert libs == sorted([["cornerHBT.lib", c["hbt"]], ["cornerMOSlv.lib", c["mos"]], ["cornerMOShv.lib", c["mos"]],
                           ["cornerRES.lib", c["res"]]]), (path, libs)
    temps = [float(l.split()[1]) for l in lines if l.lower().startswith(".temp")]
    assert temps == [num(c["temp"])], (path, temps)
    vcc = [float(m.group(1)) for l in lines if (m := re.fullmatch(supply_re, l))]
    assert vcc == [num(c["cml_supply"])], (path, vcc)
    ibias = [float(m.group(1)) for l in lines if (m := re.fullmatch(bias_re, l))]
    assert ibias == [pytest.approx(num(SPEC["supply"]["cml"]["tail_current"]))], (path, ibias)
    levels = set()
    for l in lines:
        if "PWL(" in l and l.split()[0].upper().startswith("V"):
            vals = [float(v) for v in l.split("PWL(")[1].rstrip(")").split()]
            levels |= {round(v, 6) for v in vals[1::2]}
    hi, sw = num(c["cml_supply"]), num(SPEC["supply"]["cml"]["swing"])
    assert levels == {round(hi, 6), round(hi - sw, 6)}, (path, levels)
    assert "set num_threads=1" in lines, path


@pytest.mark.parametrize("corner", corners())
def test_main_bench_uses_spec(build_dir, corner):
    check_deck(build_dir / "05_sim" / corner / f"{CELL}_{corner}.sp", corner,
               r"VCML vcc 0 (\S+)", r"IREF 0 vbn (\S+)")


@pytest.mark.parametrize("corner", corners())
def test_second_bench_uses_spec(build_dir, corner):
    check_deck(build_dir / "06_xcheck" / corner / "tran.sp", corner,
               r"VCC vcc 0 DC (\S+)", r"IBIAS vcc vbn DC (\S+)")


@pytest.mark.parametrize("corner", corners())
def test_kit_spiceinit_beside_each_deck(build_dir, corner):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    for d in (build_dir / "05_sim" / corner, build_dir / "06_xcheck" / corner):
        assert filecmp.cmp(d / ".spiceinit", kit, shallow=False), d


def test_ci_corners_are_typical_and_slow():
    assert corners() == ["typical", "slow"]
    assert set(SPEC["supply"]["corners"]) == {"typical", "slow", "fast"}


def test_results_cover_ci_corners(results):
    assert sorted(results["figures"]) == sorted(corners()) == sorted(results["xcheck"])


def test_verdict_limits_are_the_spec(spec):
    lim = SPEC["supply"]["limits"]
    for k in ("bvceo", "mos_lv_max", "vbc_max"):
        assert spec["supply"]["limits"][k] == num(lim[k])
    assert spec["supply"]["cml"]["steer_temp"] == num(SPEC["supply"]["cml"]["steer_temp"]) == 125


# ---- limits in the spec files against the documents they cite
def ref_text(name):
    p = REFS / name
    assert p.is_file(), f"reference document text missing: {p}"
    return " ".join(p.read_text(errors="replace").split())


def test_bvceo_is_process_spec_minimum():
    t = ref_text("sg13g2-process-specification.txt")
    m = re.search(r"NPN13G2_BVCEO V (\d+\.\d+) (\d+\.\d+)", t)
    assert m and num(SPEC["supply"]["limits"]["bvceo"]) == float(m.group(1))


def test_thin_oxide_rating_is_process_spec_value():
    t = ref_text("sg13g2-process-specification.txt")
    m = re.search(r"2\.1 NMOS VGS ≤ (\d+),(\d+) V @ 125°C", t)
    assert m and num(SPEC["supply"]["limits"]["mos_lv_max"]) == float(f"{m.group(1)}.{m.group(2)}")


@pytest.mark.parametrize("rule,key,scale", [
    ("npnG2.d", ("edges", "trans_side"), 1.0),
    ("pSD.b", ("edges", "psd"), 0.5),
    ("NW.b1", ("edges", "nwell"), 0.5),
    ("TGO.e", ("edges", "tgo"), 0.5),
    ("Mn.a", ("pins", "width"), 1.0),
])
def test_layout_limits_are_layout_rules(rule, key, scale):
    t = ref_text("sg13g2-layout-rules.txt")
    m = re.search(re.escape(rule) + r" [A-Za-z(].*?(\d+\.\d+)", t)
    assert m, rule
    assert num(SPEC["slice"][key[0]][key[1]]) == pytest.approx(scale * float(m.group(1))), rule


def test_grid_is_layout_rules_grid():
    t = ref_text("sg13g2-layout-rules.txt")
    assert "All features are on a drawing grid of 5 nm (0.005 µm)" in t
    assert num(SPEC["slice"]["slice"]["mfg_grid"]) == 0.005


def test_thick_oxide_rating_and_lengths_are_process_spec_values():
    """mos_hv_max is the HV-NMOS/HV-PMOS VGS rating, and the thick-oxide gate
    length minimums of bounds.toml are the lengths the rating holds for."""
    t = ref_text("sg13g2-process-specification.txt")
    found = re.findall(r"2\.[45] HV-([NP])MOS VGS ≤ (\d),(\d)V \(Maximum\) @ 27°C for LG ≥ (\d),(\d+) µm", t)
    assert len(found) == 2, found
    for kind, v1, v2, l1, l2 in found:
        assert num(SPEC["supply"]["limits"]["mos_hv_max"]) == float(f"{v1}.{v2}")
        model = "sg13_hv_nmos" if kind == "N" else "sg13_hv_pmos"
        assert num(SPEC["bounds"][model]["l"][0]) == float(f"{l1}.{l2}"), model


def test_tolerances_and_standby_limit_are_the_spec(spec):
    s = SPEC["supply"]
    frac = lambda q: float(q.split()[0]) / 100 if q.split()[1] == "%" else None
    assert spec["supply"]["cml"]["tail_current_tol"] == pytest.approx(frac(s["cml"]["tail_current_tol"]))
    assert spec["supply"]["cml"]["swing_tol"] == pytest.approx(frac(s["cml"]["swing_tol"]))
    assert spec["supply"]["bias"]["tail_current_tol"] == pytest.approx(frac(s["bias"]["tail_current_tol"]))
    assert spec["supply"]["standby"]["slice_max"] == pytest.approx(num(s["standby"]["slice_max"]))


def test_swing_tolerance_covers_the_rppd_sheet_spread():
    """The swing tolerance is said to come from the rppd sheet resistance
    spread (SG13G2 Process Specification, section 2.8): it must be at least
    that spread and not wider than the spread plus the width delta."""
    t = ref_text("sg13g2-process-specification.txt")
    m = re.search(r"Sheet Resistance RSRPPD\W*(\d+) (\d+) (\d+)", t)
    assert m, "RSRPPD row not found"
    lo, typ, hi = (float(g) for g in m.groups())
    spread = max(typ - lo, hi - typ) / typ
    tol = float(SPEC["supply"]["cml"]["swing_tol"].split()[0]) / 100
    assert spread <= tol <= spread + 0.08, (spread, tol)
