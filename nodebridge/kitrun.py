"""Run one of the kit's KLayout scripts (run_drc.py, run_lvs.py) in a fresh
run folder with $PYTHON_EXE, its output kept in a log of the folder."""
import os
import subprocess
from pathlib import Path

from .spec import kit_file


def run_script(script, args, run_dir, log_name, timeout_s, error):
    """Returns (exit code, log path); raises `error` on a used run folder or a time-out."""
    run_dir = Path(run_dir)
    if run_dir.exists() and any(run_dir.iterdir()):
        raise error(f"{run_dir}: run folder not empty (the kit script reads every report in it)")
    run_dir.mkdir(parents=True, exist_ok=True)
    py = os.environ.get("PYTHON_EXE") or "python3"
    cmd = [py, str(kit_file(*script))] + list(args) + [f"--run_dir={run_dir.resolve()}"]
    log = run_dir / log_name
    try:
        with open(log, "w") as f:
            p = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise error(f"{script[-1]} timed out after {timeout_s} s; see {log}") from None
    return p.returncode, log
