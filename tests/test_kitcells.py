"""nodebridge.kitcells: the kit cells from their Liberty and from the ngspice
bench on the kit's schematic netlists.  Every kit figure here is read from the
kit's files at run time; the numbers typed below are tolerances and loose
sanity ranges only."""
import math

import pytest

from nodebridge import kitcells, libparse
from nodebridge.sim import SimError
from nodebridge.spec import load_spec

CELLS = ("sg13g2_inv_1", "sg13g2_buf_1")
CORNERS = ("typical", "slow")

# Bench vs. Liberty, relative: |bench / liberty - 1| <= tolerance.  Largest
# deviations measured on inv_1/buf_1 at typical and slow (2026-12, this kit):
# delays 7.0 %, output transitions 17.6 % (the bench's linear input ramp gives
# faster output edges than the Liberty), per-cycle energy 2.5 %, mean leakage
# 18.5 % and single-state leakage 28 % (inv_1 typical, input high: the kit
# library is at 25 C, the bench at the spec's 27 C, and the kit's typical
# Liberty gives the off pmos 82 pW against 60 pW from its models).  Every
# tolerance stays below 0.5, so a factor of 2 either way fails.
TOL = {"tpd": 0.10, "slew": 0.25, "energy_cycle": 0.10, "leak_mean": 0.30, "leak_state": 0.35}
# Rise and fall of one figure count as told apart where the Liberty values
# differ by more than SEP relative; then the bench must order them the same
# way (this catches a rise/fall swap that the tolerances alone would not).
# Too close to tell apart, so not checked for order (measured on the kit's
# Liberty): buf_1 delays (1.3 % typical, 0.7 % slow) and the internal energy
# per edge of both cells (0.4 to 1.6 %); the single edges of the energy are
# not compared at all (see the kitcells docstring: the two sources split the
# cycle's energy between the edges differently).
SEP = 0.05


@pytest.fixture(scope="module")
def spec():
    return load_spec()


@pytest.fixture(scope="module")
def figures(spec, tmp_path_factory):
    out = {}
    for corner in CORNERS:
        for cell in CELLS:
            d = tmp_path_factory.mktemp(f"{corner}_{cell}")
            out[corner, cell] = (kitcells.from_liberty(cell, corner, spec),
                                 kitcells.bench(cell, corner, d, spec=spec))
    return out


def test_compare_point_from_spec(spec):
    tin, cl = kitcells.compare_point(spec)
    raw = spec["timing"]["compare"]
    assert (tin, cl) == (raw["input_transition"], raw["output_load"])
    assert set(raw["cells"]) == set(CELLS)


def test_from_liberty_reads_kit_files(spec):
    tin, cl = kitcells.compare_point(spec)
    for corner in CORNERS:
        lib = libparse.parse(kitcells.liberty_path(corner))
        si = libparse.to_si(lib)
        for cell in CELLS:
            f = kitcells.from_liberty(cell, corner, spec)
            assert f["library"] == lib["name"]
            c = lib["cells"][cell]
            assert f["area_um2"] == c["area"]
            out = [p for p, d in c["pins"].items() if d["direction"] == "output"][0]
            tab = c["pins"][out]["timing"][0]["tables"]
            assert f["tpd_rise_s"] == libparse.interp(tab["cell_rise"], tin / si["time_s"],
                                                      cl / si["cap_F"]) * si["time_s"]
            assert f["leakage_source"] == "cell_leakage_power"
            assert f["leakage_W"] == c["cell_leakage_power"] * si["leakage_W"]
            # loose sanity ranges only
            assert 1 < f["area_um2"] < 50
            for k in ("tpd_rise_s", "tpd_fall_s", "trise_s", "tfall_s"):
                assert 5e-12 < f[k] < 500e-12, (cell, corner, k, f[k])
            for k in ("energy_rise_J", "energy_fall_J"):
                assert 1e-17 < f[k] < 1e-13, (cell, corner, k, f[k])
            assert 1e-13 < f["leakage_W"] < 1e-8
        slow, typ = (kitcells.from_liberty("sg13g2_inv_1", c, spec) for c in ("slow", "typical"))
        assert slow["tpd_rise_s"] > typ["tpd_rise_s"] and slow["leakage_W"] > typ["leakage_W"]


def _rel(b, l):
    return abs(b / l - 1)


def _state_of(when, pin):
    """'in_low' / 'in_high' of a Liberty leakage when-expression."""
    terms = when.replace(" ", "").split("&")
    if f"!{pin}" in terms:
        return "in_low"
    if pin in terms:
        return "in_high"
    raise AssertionError(f"when {when!r} does not name {pin}")


def _check_order(lib_r, lib_f, b_r, b_f, what):
    if abs(lib_r - lib_f) / (0.5 * (lib_r + lib_f)) <= SEP:
        return "too close"
    assert (b_r > b_f) == (lib_r > lib_f), f"{what}: rise/fall ordered differently"
    return "checked"


def test_bench_agrees_with_liberty(figures):
    order = {}
    for (corner, cell), (L, B) in figures.items():
        w = f"{cell} {corner}"
        for k in ("tpd_rise_s", "tpd_fall_s"):
            assert _rel(B[k], L[k]) <= TOL["tpd"], (w, k, B[k], L[k])
        for k in ("trise_s", "tfall_s"):
            assert _rel(B[k], L[k]) <= TOL["slew"], (w, k, B[k], L[k])
        assert _rel(B["energy_cycle_J"], L["energy_cycle_J"]) <= TOL["energy_cycle"], \
            (w, B["energy_cycle_J"], L["energy_cycle_J"])
        assert _rel(B["leakage_W"], L["leakage_W"]) <= TOL["leak_mean"], (w, B["leakage_W"], L["leakage_W"])
        pin = kitcells.arc(kitcells.kit_library(corner), cell)["input"]
        lib_states = {_state_of(s, pin): v for s, v in L["leakage_states_W"].items()}
        assert set(lib_states) == set(B["leakage_states_W"]) == {"in_low", "in_high"}
        for s, v in lib_states.items():
            assert _rel(B["leakage_states_W"][s], v) <= TOL["leak_state"], (w, s, B["leakage_states_W"][s], v)
        order[w, "tpd"] = _check_order(L["tpd_rise_s"], L["tpd_fall_s"], B["tpd_rise_s"], B["tpd_fall_s"], w)
        order[w, "slew"] = _check_order(L["trise_s"], L["tfall_s"], B["trise_s"], B["tfall_s"], w)
        order[w, "leak"] = _check_order(lib_states["in_high"], lib_states["in_low"],
                                        B["leakage_states_W"]["in_high"], B["leakage_states_W"]["in_low"], w)
        assert B["area_um2"] == L["area_um2"]
        for k in kitcells.KEYS:
            assert isinstance(B[k], float) and math.isfinite(B[k]), (w, k)
    # the inverter's delays are told apart and order-checked at typical
    assert order["sg13g2_inv_1 typical", "tpd"] == "checked"
    assert all(order[f"{c} {k}", "slew"] == "checked" for c in CELLS for k in CORNERS)


def test_tolerances_catch_factor_two_and_swap(figures):
    """The checks above applied to doctored bench figures must fail."""
    L, B = figures["typical", "sg13g2_inv_1"]
    for k in ("tpd_rise_s", "trise_s", "tfall_s"):
        tol = TOL["tpd"] if k.startswith("tpd") else TOL["slew"]
        assert _rel(2 * B[k], L[k]) > tol and _rel(0.5 * B[k], L[k]) > tol
    assert _rel(2 * B["energy_cycle_J"], L["energy_cycle_J"]) > TOL["energy_cycle"]
    assert _rel(0.5 * B["leakage_W"], L["leakage_W"]) > TOL["leak_mean"]
    with pytest.raises(AssertionError):
        _check_order(L["tpd_rise_s"], L["tpd_fall_s"], B["tpd_fall_s"], B["tpd_rise_s"], "swap")
    with pytest.raises(AssertionError):
        _check_order(L["trise_s"], L["tfall_s"], B["tfall_s"], B["trise_s"], "swap")


def test_missing_kit_netlist_raises(tmp_path, monkeypatch, spec):
    with pytest.raises(SimError):
        kitcells.kit_dut("sg13g2_inv_1", "typical", netlist=tmp_path / "none.spice")
    empty = tmp_path / "pdk"
    (empty / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(empty))
    with pytest.raises(SimError):
        kitcells.kit_netlist()
    with pytest.raises(SimError):
        kitcells.bench("sg13g2_inv_1", "typical", tmp_path / "run", spec=spec)
