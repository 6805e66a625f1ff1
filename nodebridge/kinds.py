"""Stages 05 (bench) and 06 (independent second bench) of a cell, by its
kind (cell.toml `kind`), at every corner asked, post-layout (the extracted
netlist) and schematic level (the xschem netlist), each judged by the
shared verdict.

  cml   cml_buf_x1: nodebridge.sim / nodebridge.crosscheck, ideal input and
        bias, one identical stage as its load
  ecl   ecl_buf_x1: the same benches, driven by cml_buf_x1's netlist of the
        same level (built before it)
  bias  cml_bias_sleep: nodebridge.bench_bias / nodebridge.xcheck_bias, the
        cell biasing one cml_buf_x1 tail (cml_buf_x1's netlist of the same level)
"""
from . import bench_bias, crosscheck, sim, verdict, xcheck_bias

LEVELS = (("pex", ""), ("sch", "_schematic"))
DRIVER = {"ecl": "cml_buf_x1", "bias": "cml_buf_x1"}


def _gate(results, name, fails):
    results["gates"][name] = {"pass": not fails, "detail": fails or "all limits met"}


def simulate(cell, spec, corners, shared, out, results):
    name, kind = cell["name"], cell["kind"]
    if kind not in ("cml", "ecl", "bias"):
        raise ValueError(f"{name}: no bench for kind {kind!r}")
    sch = results["schematic"] = {"figures": {}, "xcheck": {}}
    for key, suffix in LEVELS:
        res = results if key == "pex" else sch
        other = DRIVER.get(kind)
        if other and other not in shared:
            raise RuntimeError(f"{name}: its bench needs {other}, which was not built before it")
        for corner in corners:
            tag = corner + suffix
            run, xrun = out / "05_sim" / tag, out / "06_xcheck" / tag
            dut = shared[name][key]
            if kind == "bias":
                buf = shared[other][key]
                res["figures"][corner] = bench_bias.run_corner(dut, buf, corner, spec, run)
                res["xcheck"][corner] = xcheck_bias.measure(dut, buf, corner, spec, xrun)
            else:
                drv = shared[other][key] if other else None
                res["figures"][corner] = sim.run_corner(dut, name, corner, spec, run, driver=drv)
                res["xcheck"][corner] = crosscheck.measure(dut, name, corner, spec, xrun, driver=drv)
        label = "sim" if key == "pex" else "sim:schematic"
        if kind == "bias":
            _gate(results, label, verdict.judge_bias(res["figures"], spec))
        else:
            _gate(results, label, verdict.judge(res["figures"], spec, cell))
