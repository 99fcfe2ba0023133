"""`make cells-time`: the whole library (`make cells`: cells/ and the flip-flops of cells/seq) built
twice from clean cell outputs on two cores (taskset -c 0,1, JOBS=2), the generator already compiled.
Writes the wall time of each build and whether both gave the same GDS bytes, cell by cell, to
reports/cells_build.json and reports/cells_build.md (issue 9: under 2 minutes, deterministic).
"""
import argparse
import hashlib
import json
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ("build/cells", "build/fflib")


def digests():
    d = {}
    for o in OUT:
        for g in sorted((ROOT / o).glob("*.gds")):
            d[f"{o}/{g.name}"] = hashlib.sha256(g.read_bytes()).hexdigest()
    return d


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    subprocess.run(["make", "-s", "build", "JOBS=2"], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    runs = []
    for k in (1, 2):
        for o in OUT:
            shutil.rmtree(ROOT / o, ignore_errors=True)
        t0 = time.time()
        r = subprocess.run(["taskset", "-c", "0,1", "make", "cells", "JOBS=2"], cwd=ROOT, capture_output=True, text=True)
        secs = round(time.time() - t0, 1)
        if r.returncode != 0:
            sys.exit(f"[cells-time] build {k} failed:\n{r.stdout[-3000:]}\n{r.stderr[-3000:]}")
        runs.append({"seconds": secs, "gds": digests()})
        print(f"[cells-time] build {k} of 2: {secs} s, {len(runs[-1]['gds'])} GDS files", flush=True)
    a, b = runs[0]["gds"], runs[1]["gds"]
    differ = sorted(k for k in set(a) | set(b) if a.get(k) != b.get(k))
    load = Path("/proc/loadavg").read_text().split()[0]
    res = {"seconds": [r["seconds"] for r in runs], "max_seconds": max(r["seconds"] for r in runs),
           "gds_files": len(a), "differ": differ, "deterministic": not differ, "load_at_end": float(load)}
    (ROOT / "reports/cells_build.json").write_text(json.dumps(res, indent=1) + "\n")
    md = ("# Library build time and determinism\n\n"
          "Written by `make cells-time` (layout/build_time.py): `taskset -c 0,1 make cells JOBS=2` twice from clean "
          "cell outputs (build/cells, build/fflib; the generator compiled beforehand), on a machine shared with other "
          f"jobs (load {load} at the end). Target (issue 9): under 120 s, the same GDS bytes both times.\n\n"
          "| build | seconds | GDS files | identical to build 1 |\n|---|---|---|---|\n"
          f"| 1 | {runs[0]['seconds']} | {len(a)} | |\n"
          f"| 2 | {runs[1]['seconds']} | {len(b)} | {'yes' if not differ else 'no: ' + ', '.join(differ)} |\n")
    (ROOT / "reports/cells_build.md").write_text(md)
    print(md)
    return 0 if not differ else 1


if __name__ == "__main__":
    sys.exit(main())
