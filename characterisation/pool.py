"""Process pool with progress lines (n of N, label, elapsed)."""
from __future__ import annotations

import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed


def jobs_default() -> int:
    return int(os.environ.get("JOBS", os.cpu_count() or 1))


def run_all(fn, tasks: list, jobs: int | None = None, label: str = "sim") -> list:
    """fn(task) for every task on a process pool; results in task order; prints progress."""
    jobs = jobs or jobs_default()
    out = [None] * len(tasks)
    t0 = time.time()
    n = len(tasks)
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(fn, t): i for i, t in enumerate(tasks)}
        for k, f in enumerate(as_completed(futs), 1):
            i = futs[f]
            out[i] = f.result()
            if k == n or k % max(1, n // 20) == 0:
                print(f"[{label}] {k} of {n} done, {time.time() - t0:.0f} s elapsed "
                      f"({jobs} workers)", file=sys.stderr, flush=True)
    return out
