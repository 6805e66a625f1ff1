"""Stage: the kit's KLayout LVS (run_lvs.py) against a reference netlist.

run_lvs.py exits 0 on a mismatch, so the verdict is read from its log: a
pass needs exit code 0, the line "Congratulations! Netlists match" and no
"Netlists don't match".  Any other outcome, including no verdict at all, is
a failure."""
from pathlib import Path

from .kitrun import run_script

SCRIPT = ("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
TIMEOUT_S = 1800
MATCH = "Congratulations! Netlists match"
NO_MATCH = "Netlists don't match"


class LVSError(RuntimeError):
    pass


def run(gds, top, netlist, run_dir, deep=False):
    for f in (gds, netlist):
        if not Path(f).is_file():
            raise LVSError(f"{f}: missing")
    args = [f"--layout={Path(gds).resolve()}", f"--topcell={top}", f"--netlist={Path(netlist).resolve()}"]
    if deep:
        args.append("--run_mode=deep")
    return run_script(SCRIPT, args, run_dir, "lvs_stdout.txt", TIMEOUT_S, LVSError)


def verdict(returncode, log):
    """True on a match; False on a mismatch; raises when there is no verdict."""
    log = Path(log)
    if not log.is_file():
        raise LVSError(f"{log}: no LVS log")
    text = log.read_text(errors="replace")
    match, nomatch = MATCH in text, NO_MATCH in text
    if match and nomatch:
        raise LVSError(f"{log}: both a match and a mismatch reported")
    if returncode != 0:
        raise LVSError(f"{log}: run_lvs.py failed (exit {returncode})")
    if not (match or nomatch):
        raise LVSError(f"{log}: no LVS verdict in the log")
    return match


def check(gds, top, netlist, run_dir, deep=False):
    rc, log = run(gds, top, netlist, run_dir, deep)
    return verdict(rc, log)
