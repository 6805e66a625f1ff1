"""Verdict over the figures of nodebridge.sim.run_corner, per corner.

Checks (each failure line names the corner, the device or state, the value
and the limit):
  logic    in every state the output that the cell's function sets to 1 is
           above its complement by at least the steering limit
  swing    least swing over all corners > ln(99) kT/q at the spec's steer_temp
           (full steering of an emitter-coupled pair, 99:1)
  VBC      greatest base-collector voltage over corners, states, devices
           <= vbc_max
  VCE      greatest collector-emitter voltage < bvceo
  MOS      greatest terminal-pair voltage of a tail nmos < mos_lv_max
Limits come from the spec (supply.toml, [cml] and [limits]), which cites
their sources.
"""
from __future__ import annotations

import math
import re

from nodebridge.spec import steering_limit


def _finite(values: dict) -> dict:
    if not values:
        raise ValueError("no values to compare")
    for k, v in values.items():
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ValueError(f"{k}: not a finite number: {v!r}")
    return values


def least(values: dict) -> tuple:
    """(key, value) of the smallest value."""
    key = min(_finite(values), key=lambda k: values[k])
    return key, values[key]


def greatest(values: dict) -> tuple:
    """(key, value) of the largest value."""
    key = max(_finite(values), key=lambda k: values[k])
    return key, values[key]


def per_device(figures_by_corner: dict, figure: str) -> dict:
    """{(corner, "<stage>.<device>@<state>"): value} over all corners."""
    return {(corner, key): v
            for corner, fig in figures_by_corner.items()
            for key, v in fig[figure].items()}


def parse_state(state: str) -> dict:
    """"A=1" or "A=1,B=0" -> {"A": 1, "B": 0}."""
    out = {}
    for part in state.split(","):
        m = re.fullmatch(r"\s*(\w+)\s*=\s*([01])\s*", part)
        if not m:
            raise ValueError(f"state {state!r} is not NAME=0|1[,NAME=0|1]")
        out[m.group(1)] = int(m.group(2))
    return out


def evaluate(expr: str, inputs: dict) -> int:
    """Logic value of a function expression: NAME or !NAME."""
    m = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", expr)
    if not m or m.group(2) not in inputs:
        raise ValueError(f"cannot evaluate {expr!r} over inputs {sorted(inputs)}")
    v = inputs[m.group(2)]
    return 1 - v if m.group(1) else v


def expected_high_low(function: dict, inputs: dict) -> tuple[str, str]:
    """Names of the output at 1 and of the output at 0 in one state."""
    vals = {out: evaluate(expr, inputs) for out, expr in function.items()}
    high = [o for o, v in vals.items() if v == 1]
    low = [o for o, v in vals.items() if v == 0]
    if len(high) != 1 or len(low) != 1:
        raise ValueError(f"function {function} is not one differential output pair")
    return high[0], low[0]


def _states_complete(states: dict, function: dict) -> None:
    names = sorted({re.sub(r"[!\s]", "", e) for e in function.values()})
    want = {",".join(f"{n}={(i >> k) & 1}" for k, n in enumerate(names))
            for i in range(2 ** len(names))}
    got = {",".join(f"{n}={v}" for n, v in sorted(parse_state(s).items())) for s in states}
    if got != want:
        raise ValueError(f"states {sorted(states)} do not cover {sorted(want)}")


def judge(figures_by_corner: dict, spec: dict, function: dict) -> list[str]:
    """Failure lines over all corners; an empty list is a pass."""
    if not figures_by_corner:
        raise ValueError("no corners to judge")
    s = spec["supply"]
    steer = steering_limit(s["cml"]["steer_temp"])
    vbc_max = s["limits"]["vbc_max"]
    bvceo = s["limits"]["bvceo"]
    mos_max = s["limits"]["mos_lv_max"]
    failures = []

    for corner, fig in figures_by_corner.items():
        _states_complete(fig["states"], function)
        for state, levels in fig["states"].items():
            high, low = expected_high_low(function, parse_state(state))
            diff = levels[high] - levels[low]
            _finite({f"{corner} {state}": diff})
            if not diff >= steer:
                failures.append(
                    f"logic: corner {corner} state {state}: V({high})-V({low}) = "
                    f"{diff * 1e3:.1f} mV, function needs >= +{steer * 1e3:.1f} mV")

    (corner,), v = least({(c,): f["swing_min_V"] for c, f in figures_by_corner.items()})
    if not v > steer:
        failures.append(f"swing: corner {corner}: least swing {v * 1e3:.1f} mV <= "
                        f"ln(99) kT/q = {steer * 1e3:.1f} mV")

    (corner, dev), v = greatest(per_device(figures_by_corner, "vbc_V"))
    if not v <= vbc_max:
        failures.append(f"VBC: corner {corner} {dev}: {v:.4f} V > vbc_max {vbc_max:.4f} V")

    (corner, dev), v = greatest(per_device(figures_by_corner, "vce_V"))
    if not v < bvceo:
        failures.append(f"VCE: corner {corner} {dev}: {v:.4f} V >= bvceo {bvceo:.4f} V")

    (corner, dev), v = greatest(per_device(figures_by_corner, "mos_v_V"))
    if not v < mos_max:
        failures.append(f"MOS: corner {corner} {dev}: {v:.4f} V >= mos_lv_max {mos_max:.4f} V")
    return failures
