"""Stages 05 (bench) and 06 (independent second bench) of a cell, by its
kind (cell.toml `kind`), at every corner asked, post-layout (the extracted
netlist) and schematic level (the xschem netlist), each judged by the
shared verdict.  `bench` is one (level, corner, bench) job of the build
graph (nodebridge.build), `record` the cell's verdict job after them.

  cml   cml_buf_x1: nodebridge.sim / nodebridge.crosscheck, ideal input and
        bias, one identical stage as its load
  ecl   ecl_buf_x1: the same benches, driven by cml_buf_x1's netlist of the
        same level
  cml2cmos  cml2cmos_x1: nodebridge.bench_c2c / nodebridge.xcheck_c2c, driven
        by ecl_buf_x1's netlist of the same level, judged
        by verdict.judge_c2c
  bias  cml_bias_sleep: nodebridge.bench_bias / nodebridge.xcheck_bias, the
        cell biasing one cml_buf_x1 tail (cml_buf_x1's netlist of the same level)
  cmos2cml  cmos2cml_x1: nodebridge.bench_c2l / nodebridge.xcheck_c2l, an
        ideal CMOS ramp on A, loaded by cml_buf_x1's netlist of the same level
        judged by verdict.judge_c2l
"""
from . import bench_bias, bench_c2c, crosscheck, sim, verdict, xcheck_bias, xcheck_c2c

LEVELS = (("pex", ""), ("sch", "_schematic"))
KINDS = ("cml", "ecl", "bias", "cml2cmos", "cmos2cml")
DRIVER = {"ecl": "cml_buf_x1", "bias": "cml_buf_x1", "cml2cmos": "ecl_buf_x1",
          "cmos2cml": "cml_buf_x1"}      # for cmos2cml the other cell is the load


def _gate(results, name, fails):
    results["gates"][name] = {"pass": not fails, "detail": fails or "all limits met"}


def bench(second, kind, name, key, corner, spec, shared, run):
    """The figures of one level (key "pex" or "sch") and corner from the
    main bench (second False) or the independent second bench (second
    True): one job of the build graph, which runs after the netlists it
    reads (the cell's and its driver's or load's, DRIVER)."""
    if kind not in KINDS:
        raise ValueError(f"{name}: no bench for kind {kind!r}")
    other = DRIVER.get(kind)
    dut = shared[name][key]
    if kind == "bias":
        fn = xcheck_bias.measure if second else bench_bias.run_corner
        return fn(dut, shared[other][key], corner, spec, run)
    drv = shared[other][key] if other else None
    if kind == "cmos2cml":
        from . import bench_c2l, xcheck_c2l
        fn = xcheck_c2l.measure if second else bench_c2l.run_corner
        return fn(dut, name, corner, spec, run, load=drv)
    if kind == "cml2cmos":
        fn = xcheck_c2c.measure if second else bench_c2c.run_corner
        return fn(dut, name, corner, spec, run, driver=drv)
    fn = crosscheck.measure if second else sim.run_corner
    return fn(dut, name, corner, spec, run, driver=drv)


def record(cell, spec, corners, done, results):
    """The figures of every (level, corner) into results (post-layout) and
    results["schematic"] (schematic level), done[(key, corner, second)]
    being the figures of `bench`; then the verdict per level (gates sim and
    sim:schematic) and the unmet figures."""
    name, kind = cell["name"], cell["kind"]
    if kind not in KINDS:
        raise ValueError(f"{name}: no bench for kind {kind!r}")
    sch = results["schematic"] = {"figures": {}, "xcheck": {}}
    for key, _ in LEVELS:
        res = results if key == "pex" else sch
        for corner in corners:
            res["figures"][corner] = done[(key, corner, False)]
            res["xcheck"][corner] = done[(key, corner, True)]
        label = "sim" if key == "pex" else "sim:schematic"
        if kind == "bias":
            _gate(results, label, verdict.judge_bias(res["figures"], spec))
        elif kind == "cml2cmos":
            _gate(results, label, verdict.judge_c2c(res["figures"], spec, cell))
        elif kind == "cmos2cml":
            for corner, f in res["figures"].items():      # the datasheet's standby drop below VCC
                f["vcc_V"] = sim.corner_settings(spec, corner)["vcc"]
            _gate(results, label, verdict.judge_c2l(res["figures"], spec, cell))
        else:
            _gate(results, label, verdict.judge(res["figures"], spec, cell))
    results["unmet_figures"] = unmet_figures(results, spec)


def unmet_figures(results, spec):
    """Figures of the mission's invariants that the run did not meet but no
    gate judges (each printed by the unmet list): cmos2cml_x1's tail current
    and tail headroom (verdict.c2l_reported), and the VCE of the load's pair
    of an ECL bench, driven at ECL levels (nodebridge.bench_cml: the load's
    pair is kept out of the VCE gate and reported as load_vce_max_V)."""
    out = []
    bvceo = spec["supply"]["limits"]["bvceo"]
    if results.get("kind") == "cmos2cml":
        # the CMOS-input stage's tail current and headroom (verdict.c2l_reported)
        for level, figs in (("post-layout", results["figures"]), ("schematic", results["schematic"]["figures"])):
            for line in verdict.c2l_reported(figs, spec):
                term, corner = line.split(":")[0], line.split("corner ")[1].split(":")[0].split()[0]
                out.append({"id": f"{term}:{corner}:{level}", "text": f"{line} ({level})"})
    for level, figs in (("post-layout", results["figures"]), ("schematic", results["schematic"]["figures"])):
        for corner, f in figs.items():
            v = f.get("load_vce_max_V")
            if v is not None and not v < bvceo:
                out.append({"id": f"load_vce:{corner}:{level}",
                            "text": f"VCE of the load's pair driven at ECL levels ({f.get('load_vce_max_key')}) "
                                    f"{v:.3f} V >= BVCEO {bvceo:.2f} V at {corner} ({level}): an identical "
                                    f"stage's off transistor sits two vBE below its collector on the supply"})
    return out
