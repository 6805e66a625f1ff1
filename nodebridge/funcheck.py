"""The function of a CMOS-output cell against its Verilog model: Icarus
Verilog simulates the cell's .v (the view the build writes) in every input
state and in standby, and the levels the post-layout bench measured must
give the same logic values.

verilog_states(vfile, cell, run_dir) -> {"A=1": "1", "A=0": "0", "standby": "0"}
compare(model, bench_states, vdd) -> list of mismatches (empty: equal)

A bench level is 1 above 90 % of VDD, 0 below 10 %, and x between.  A
missing iverilog or vvp, a compile error or an output line that is not
understood raises: the check never passes without running.
"""
import re
import shutil
import subprocess
from pathlib import Path

HIGH, LOW = 0.9, 0.1
STATES = {"A=1": (1, 0, 1), "A=0": (0, 1, 1), "standby": (1, 1, 0)}   # (A, AN, SLEEP)


def _tool(name):
    path = shutil.which(name)
    if not path:
        raise RuntimeError(f"{name} not found on PATH")
    return path


def verilog_states(vfile, cell, run_dir):
    """Logic value of the cell's output in each state of STATES, by iverilog."""
    (a, an), (y,) = cell["inputs"], cell["outputs"]
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    others = [p for p in cell["ports"] if p not in (a, an, y, "SLEEP")]
    # SLEEP is an inout of the cell (a track of the slice): driven through a wire
    lines = ["`timescale 1ps/1fs", "module tb;", f"  reg {a}, {an}, sleep_r;", f"  wire {y};",
             "  wire SLEEP = sleep_r;"]
    lines += [f"  wire {p};" for p in others]
    conn = ", ".join(f".{p}({p})" for p in cell["ports"])
    lines += [f"  {cell['name']} dut ({conn});", "  initial begin"]
    for st, (va, vn, sl) in STATES.items():
        lines += [f"    {a} = {va}; {an} = {vn}; sleep_r = {sl}; #1000;",
                  f'    $display("NB_STATE {st} %b", {y});']
    lines += ["    $finish;", "  end", "endmodule", ""]
    tb = run_dir / "tb.v"
    tb.write_text("\n".join(lines))
    out = run_dir / "tb.vvp"
    p = subprocess.run([_tool("iverilog"), "-gspecify", "-o", str(out), str(tb), str(vfile)],
                       capture_output=True, text=True, timeout=120)
    if p.returncode:
        raise RuntimeError(f"iverilog failed on {vfile}: {p.stderr.strip()}")
    p = subprocess.run([_tool("vvp"), "-n", str(out)], capture_output=True, text=True, timeout=120)
    (run_dir / "vvp.log").write_text(p.stdout + p.stderr)
    if p.returncode:
        raise RuntimeError(f"vvp failed: {p.stderr.strip()}")
    got = {}
    for line in p.stdout.splitlines():
        m = re.fullmatch(r"NB_STATE (\S+) ([01xz])", line.strip())
        if m:
            got[m.group(1)] = m.group(2)
        elif line.strip() and not line.startswith(("VCD", "tb.v:")) and "$finish" not in line:
            raise RuntimeError(f"vvp output line not understood: {line!r}")
    missing = [s for s in STATES if s not in got]
    if missing:
        raise RuntimeError(f"vvp printed no value for {missing}")
    return got


def level(v, vdd):
    return "1" if v > HIGH * vdd else "0" if v < LOW * vdd else "x"


def compare(model, bench, vdd):
    """bench: {state: Y voltage}; model: verilog_states(); mismatches as text."""
    out = []
    for st in STATES:
        if st not in bench:
            out.append(f"{st}: no bench level")
            continue
        got = level(bench[st], vdd)
        if got != model[st]:
            out.append(f"{st}: bench Y = {bench[st]:.3f} V ({got}), Verilog model {model[st]}")
    return out
