"""The build as one graph of jobs, run over a fixed number of slots.

A job is one unit of work: a cell's drawing, its netlists, DRC or LVS of one
top, its extraction, one (level, corner, bench) simulation, ...  It has a
group (the cell, "slice" or "block"), a step name, the names of the jobs
whose outputs it reads (`needs`), the files it reads that those jobs wrote
(`inputs`, checked before it starts) and a function.  The graph itself, which
job needs which, is written in one place: nodebridge.build.graph.

Why a Python executor and not a Makefile with `make -j`: the jobs hand each
other Python objects (a drawn cell, a bench's figures, the netlist paths of
a driver cell) and are calls of the project's stage functions; as make
targets each would be a process of its own that loads the spec, the kit's
PCell library and the previous jobs' results from files again.  A slot pool
in the one process also lets a search job run its points side by side
(`points`) on slots shared with every other job.

Slots: `run(jobs, slots=N)` lets at most N jobs work at once (N: the
machine's cores by default).  A job that runs the points of a search
(`points(fn, items)`) gives its own slot back while it waits and each point
takes a slot, so at most N things run and no job waits while holding one.

A job passes when its function returns without raising and every gate it
recorded passed (`fails` returned by the function: a list of lines, empty
when it passed).  A job that fails or cannot run fails every job that needs
it, directly or not: each of those is reported "not run: <job> failed" and
counts as failed.  The run's outcome is returned; nothing is skipped.

Progress: one line per finished job, `[k/N] <group> <step> <seconds> PASS|FAIL`
(with the reason after a FAIL), and at the end the timing table (stage and
group: jobs, the sum of their wall times, first start to last end).
"""
from __future__ import annotations

import os
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable


class GraphError(ValueError):
    """The graph itself is wrong (a duplicate or unknown job name, a cycle):
    nothing is run."""


@dataclass
class Job:
    group: str
    step: str
    fn: Callable[[], list]
    needs: tuple = ()
    inputs: tuple = ()               # files, or a callable that returns them when the job starts
    stage: str = ""                  # the timing table's stage (default: the step up to its first ':')

    @property
    def name(self) -> str:
        return f"{self.group} {self.step}"

    def stage_name(self) -> str:
        return self.stage or self.step.split(":")[0]


@dataclass
class Outcome:
    status: str                      # PASS, FAIL or NOT RUN
    seconds: float = 0.0
    detail: list = field(default_factory=list)
    start: float = 0.0
    end: float = 0.0
    raised: bool = False


# ------------------------------------------------------------------ slots
class Slots:
    """At most `n` holders at once; a thread knows whether it holds one."""

    def __init__(self, n: int):
        if not isinstance(n, int) or n < 1:
            raise GraphError(f"slots must be a whole number of at least 1, not {n!r}")
        self.n = n
        self._sem = threading.Semaphore(n)
        self._local = threading.local()

    def held(self) -> bool:
        return getattr(self._local, "held", False)

    def acquire(self):
        self._sem.acquire()
        self._local.held = True

    def release(self):
        self._local.held = False
        self._sem.release()

    # the scheduler takes a slot for a job that another thread will run
    def take(self):
        self._sem.acquire()

    def release_taken(self):
        self._sem.release()

    def adopt(self):
        self._local.held = True


_DEFAULT = Slots(os.cpu_count() or 1)
_active = [_DEFAULT]


def slots() -> Slots:
    """The slots of the graph now running (outside a run: one per core)."""
    return _active[-1]


def points(fn: Callable, items) -> list:
    """fn(item) for every item side by side, each holding a slot; results in
    the order of items.  The calling thread gives back its own slot while it
    waits.  Every point runs to its end; then the first exception (in the
    order of items) is raised."""
    items = list(items)
    if not items:
        return []
    pool = slots()
    mine = pool.held()
    if mine:
        pool.release()

    def one(item):
        pool.acquire()
        try:
            return fn(item)
        finally:
            pool.release()
    try:
        with ThreadPoolExecutor(max_workers=len(items)) as ex:
            futs = [ex.submit(one, it) for it in items]
            errors = [f.exception() for f in futs]
        for e in errors:
            if e is not None:
                raise e
        return [f.result() for f in futs]
    finally:
        if mine:
            pool.acquire()


def side_by_side(*fns: Callable) -> list:
    """f() for every f given, side by side (points); results in order."""
    return points(lambda f: f(), fns)


# ------------------------------------------------------------------ checks
def check(jobs: list[Job]) -> dict[str, Job]:
    """{name: job}; GraphError on a duplicate name, a need that names no job,
    or a cycle (named by its jobs)."""
    by = {}
    for j in jobs:
        if j.name in by:
            raise GraphError(f"job {j.name!r} is defined twice")
        by[j.name] = j
    for j in jobs:
        for n in j.needs:
            if n not in by:
                raise GraphError(f"job {j.name!r} needs {n!r}, which is no job of the graph")
    state = {}                       # 1 on the path, 2 done

    def visit(name, path):
        state[name] = 1
        for n in by[name].needs:
            if state.get(n) == 1:
                cyc = path[path.index(n):] + [n]
                raise GraphError("the graph has a cycle: " + " -> ".join(cyc))
            if state.get(n) is None:
                visit(n, path + [n])
        state[name] = 2
    for j in jobs:
        if state.get(j.name) is None:
            visit(j.name, [j.name])
    return by


def _missing_inputs(job: Job) -> list[str]:
    files = job.inputs() if callable(job.inputs) else job.inputs
    bad = []
    for f in files:
        p = Path(f)
        if not p.is_file():
            bad.append(f"input {p} missing")
        elif p.stat().st_size == 0:
            bad.append(f"input {p} is empty")
    return bad


# ------------------------------------------------------------------ running
def ranks(jobs: list[Job], cost: Callable[[Job], float]) -> dict[str, float]:
    """Each job's rank: its own cost plus the greatest rank among the jobs
    that need it (the longest chain of estimated work it starts)."""
    by = check(jobs)
    dependants = {name: [] for name in by}
    for j in jobs:
        for d in j.needs:
            dependants[d].append(j.name)
    memo = {}

    def rank(name):
        if name not in memo:
            memo[name] = cost(by[name]) + max((rank(d) for d in dependants[name]), default=0.0)
        return memo[name]
    return {name: rank(name) for name in by}


def run(jobs: list[Job], slots_n: int | None = None, log: Callable[[str], None] = print,
        local=None, cost: Callable[[Job], float] | None = None) -> dict[str, Outcome]:
    """Run the graph; returns {job name: Outcome}.  A free slot goes to the
    ready job of greatest rank (`ranks`, with the estimated cost of each
    job; without `cost`, to the first ready job in the order of `jobs`).
    `local` (a threading.local) gets the attribute `job` (the running job's
    name) in each job's thread, for the gate book of nodebridge.build."""
    by = check(jobs)
    n = slots_n or os.cpu_count() or 1
    pool = Slots(n)
    order = [j.name for j in jobs]
    if cost is not None:
        rk = ranks(jobs, cost)
        order.sort(key=lambda name: -rk[name])          # stable: ties keep the given order
    dependants = {name: [] for name in by}
    for j in jobs:
        for d in j.needs:
            dependants[d].append(j.name)
    waiting = {j.name: set(j.needs) for j in jobs}
    out: dict[str, Outcome] = {}
    lock = threading.Lock()
    done_ev = threading.Condition(lock)
    t0 = time.monotonic()
    total = len(jobs)

    def report(name):
        o, j = out[name], by[name]
        k = len(out)
        why = "" if o.status == "PASS" else " " + "; ".join(str(x) for x in o.detail[:3])[:400]
        log(f"[{k}/{total}] {j.group} {j.step} {o.seconds:.1f} {'PASS' if o.status == 'PASS' else 'FAIL'}{why}")

    def not_run(name, cause):
        # every job that needs `name`, directly or not, is failed without running
        for d in dependants[name]:
            if d in out:
                continue
            now = time.monotonic() - t0
            out[d] = Outcome("NOT RUN", 0.0, [f"not run: {cause} failed"], now, now)
            report(d)
            not_run(d, cause)

    def work(name):
        # the scheduler took this job's slot; this thread holds it now
        job = by[name]
        pool.adopt()
        if local is not None:
            local.job = name
        start = time.monotonic() - t0
        try:
            bad = _missing_inputs(job)
            raised = False
            if not bad:
                try:
                    res = job.fn()
                    bad = list(res or [])
                except Exception as e:     # a job that cannot run fails
                    bad, raised = [f"could not run: {type(e).__name__}: {e}"], True
        except Exception as e:             # its inputs could not be listed
            bad, raised = [f"could not run: {type(e).__name__}: {e}"], True
        finally:
            if local is not None:
                local.job = None
            pool.release()
        end = time.monotonic() - t0
        with lock:
            out[name] = Outcome("FAIL" if bad else "PASS", end - start, bad, start, end, raised)
            report(name)
            if bad:
                not_run(name, name)
            done_ev.notify_all()

    def ready():
        return [n for n in order if n not in started and n not in out
                and all(d in out and out[d].status == "PASS" for d in waiting[n])]

    _active.append(pool)
    started = set()
    try:
        with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as ex:
            while True:
                with lock:
                    while len(out) < total and not ready():
                        done_ev.wait()
                    if len(out) == total:
                        break
                pool.take()                # a free slot first, then the first ready job in order
                with lock:
                    r = ready()
                    if not r:
                        pool.release_taken()
                        continue
                    started.add(r[0])
                ex.submit(work, r[0])
    finally:
        _active.pop()
    return {name: out[name] for name in order}


# ------------------------------------------------------------------ timing
def timing_table(jobs: list[Job], out: dict[str, Outcome], wall: float, slots_n: int) -> str:
    """Markdown: wall time per stage and per group (jobs, sum of the jobs'
    wall times, first start to last end), the total, the slot count."""
    def rows(key):
        agg = {}
        for j in jobs:
            o = out.get(j.name)
            if o is None or o.status == "NOT RUN":
                continue
            a = agg.setdefault(key(j), [0, 0.0, float("inf"), 0.0])
            a[0] += 1
            a[1] += o.seconds
            a[2], a[3] = min(a[2], o.start), max(a[3], o.end)
        return [f"| {k} | {a[0]} | {a[1]:.1f} | {a[2]:.1f} | {a[3]:.1f} | {a[3] - a[2]:.1f} |"
                for k, a in agg.items()]
    busy = sum(o.seconds for o in out.values())
    failed = [n for n, o in out.items() if o.status != "PASS"]
    head = "| {} | jobs | sum of job times (s) | first start (s) | last end (s) | span (s) |\n|---|---|---|---|---|---|"
    return "\n".join([
        "# Build timing", "",
        f"Wall time {wall:.1f} s over {slots_n} slots; {len(out)} jobs, {len(failed)} failed or not run; "
        f"the jobs' times add up to {busy:.1f} s (on average {busy / wall if wall else 0:.2f} jobs at once).",
        "A search job's time includes its points, which ran on slots of their own.", "",
        "## By stage", "", head.format("stage"), *rows(lambda j: j.stage_name()), "",
        "## By cell", "", head.format("cell"), *rows(lambda j: j.group), ""])
