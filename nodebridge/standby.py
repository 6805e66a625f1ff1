"""The standby gate: with SLEEP low, the current one slice draws from all
its supplies together (the magnitudes of the currents of VCC and VDD
added) stays below standby.slice_max (spec/supply.toml) at
the slow corner (125 C, as the mission asks) and at the typical corner, so
that the gate spans both CI corners.

The figures come from the slice bench's standby run (nodebridge.bench_slice:
istandby_vcc_A, istandby_vdd_A and their sum istandby_A).  A corner that is
required and missing, or a current that is not a finite positive number,
raises: a standby figure that could not be made is never a pass."""
import math

REQUIRED = ("typical", "slow")


class StandbyError(RuntimeError):
    pass


def judge(figs_by_corner: dict, spec: dict, required=REQUIRED) -> list[str]:
    """Failure lines (empty: pass), one per corner whose standby current is
    at or above the limit."""
    limit = spec["supply"]["standby"]["slice_max"]
    out = []
    for corner in required:
        if corner not in figs_by_corner:
            raise StandbyError(f"standby: corner {corner} not simulated")
        f = figs_by_corner[corner]
        parts = {}
        for k in ("istandby_vcc_A", "istandby_vdd_A"):
            v = f.get(k)
            if not isinstance(v, (int, float)) or not math.isfinite(v):
                raise StandbyError(f"standby: corner {corner}: {k} = {v!r}")
            parts[k] = v
        # A supply that takes current in (a negative figure) still counts with
        # its magnitude: the sum never understates what the slice draws.
        total = abs(parts["istandby_vcc_A"]) + abs(parts["istandby_vdd_A"])
        if not total > 0:
            raise StandbyError(f"standby: corner {corner}: total {total!r} A is not positive")
        if not total < limit:
            out.append(f"standby: corner {corner}: {total * 1e9:.2f} nA from all supplies "
                       f"(VCC {parts['istandby_vcc_A'] * 1e9:.2f} nA, VDD {parts['istandby_vdd_A'] * 1e9:.2f} nA) "
                       f">= limit {limit * 1e9:.1f} nA")
    return out


def figures_from_block(text):
    """The standby figures of one corner from a measurement block that holds
    the slice bench's standby supply currents alone (i_vcc, i_vdd; the
    planted cases of tests/cases/standby are such blocks, trimmed from the
    slice bench's standby logs)."""
    from .sim import parse_measurements
    v = parse_measurements(text, ["i_vcc", "i_vdd"])
    return {"istandby_vcc_A": v["i_vcc"], "istandby_vdd_A": v["i_vdd"],
            "istandby_A": abs(v["i_vcc"]) + abs(v["i_vdd"])}
