"""Run the kit DRC (--no_density), Magic full DRC and kit LVS on every built cell, in parallel.

Logic cells are checked as NAME_tt (between two taps); tap, fill and end caps alone; then the array.
Writes OUT/signoff.json: {target: {"drc": {rule: n}, "magic": n, "lvs": bool|null}}.
The kit DRC of all targets is one run_drc.py run (signoff/drc_batch.py: ~40 s of fixed cost a run),
side by side with the Magic DRC and LVS runs of the cells.
"""
import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from signoff import common as so  # noqa: E402
from signoff import drc_batch  # noqa: E402


def targets(out):
    s = json.loads((out / "summary.json").read_text())
    t = []
    for name, info in sorted(s.items()):
        if "nmos" in info:
            t.append((f"{name}_tt", True))
        else:
            t.append((name, False))
    if (out / "array.gds").exists():
        t.append(("array", False))       # hierarchical: DRC
        t.append(("array_flat", True))   # flat, per-instance pin names: LVS (and DRC again)
    return t


def one(out, name, with_lvs, drc_future):
    t0 = time.time()
    gds = out / f"{name}.gds"
    res = {}
    res["magic"] = so.magic_drc(gds, name, out / "signoff" / name / "magic").count
    res["lvs"] = so.lvs(gds, name, out / f"{name}.cdl", out / "signoff" / name / "lvs").passed if with_lvs else None
    res["seconds"] = round(time.time() - t0, 1)
    drc = drc_future.result()[name]
    # a DRC that did not run is a failure, never an empty (clean) rule table
    res["drc"] = drc.details if drc.details or drc.passed else {"tool error": 1}
    print(f"[signoff] {name}: DRC {sum(res['drc'].values())} {res['drc'] or ''} magic {res['magic']} "
          f"LVS {res['lvs']} ({res['seconds']}s)", flush=True)
    return name, res


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default=str(ROOT / "build/cells"))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--only", nargs="*")
    a = ap.parse_args()
    out = Path(a.out)
    ts = [x for x in targets(out) if not a.only or x[0] in a.only]
    with ThreadPoolExecutor(a.jobs) as ex:
        drc = ex.submit(drc_batch.drc_many, [(out / f"{n}.gds", n) for n, _ in ts], out / "signoff" / "drc_batch")
        res = dict(ex.map(lambda x: one(out, *x, drc), ts))
    (out / "signoff.json").write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    bad = [k for k, v in res.items() if v["drc"] or v["magic"] != 0 or v["lvs"] is False]
    print(f"[signoff] {len(res) - len(bad)}/{len(res)} clean; failing: {bad}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
