"""The Liberty cross-check, both layers, into one report (`make liberty-check`).

    python -m signoff.liberty_xcheck --corners typ slow fast [--report reports/liberty_check.md]
        [--gds-dir build/cells] [--lib-dir views/lib] [--jobs N] [--write-cache]

Real-driver layer: signoff/liberty_check.py (every entry kind where real drivers and receivers put a
cell; typ every cell, slow and fast three). Exact layer: signoff/liberty_exact.py (every point of every
timing table of the full-swing cells at typ, slow and fast, ideal ramps at the tables' own index
points), with its step study and its calibration on kit cells (signoff/liberty_exact_kit.py). Exit 1
when an entry of either layer fails, 2 when a check could not run.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from characterisation import spice  # noqa: E402
from extraction import pex  # noqa: E402
from signoff import liberty_check as real  # noqa: E402
from signoff import liberty_check_lib as libm  # noqa: E402
from signoff import liberty_exact as exact  # noqa: E402
from signoff import liberty_exact_kit as kit  # noqa: E402

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", nargs="+", default=["typ", "slow", "fast"], choices=list(spice.CORNERS))
    ap.add_argument("--gds-dir", default=str(REPO / "build/cells"))
    ap.add_argument("--lib-dir", default=str(REPO / "views/lib"))
    ap.add_argument("--cache-dir", default=str(exact.CACHE_DIR))
    ap.add_argument("--write-cache", action="store_true", help="the cache files then hold this run's benches")
    ap.add_argument("--report")
    ap.add_argument("--jobs", type=int)
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        libs = {c: libm.read((Path(a.lib_dir) / f"imslice_{c}.lib").read_text()) for c in a.corners}
        meas = real.simulate(a.corners, a.gds_dir, a.lib_dir, jobs=a.jobs, cache_dir=a.cache_dir,
                             write_cache=a.write_cache)
        rows = {c: real.compare(libs[c], meas[c]) for c in a.corners}
        xmeas = exact.simulate(a.corners, a.gds_dir, a.lib_dir, a.jobs, a.cache_dir, a.write_cache)
        xrows = {c: exact.compare(libs[c], xmeas[c]) for c in a.corners}
        res = {c: exact.resolution(libs[c], xmeas[c]) for c in a.corners}
        study = None
        if "typ" in a.corners:
            study = exact.step_study(a.gds_dir, a.lib_dir, jobs=a.jobs, cache_dir=Path(a.cache_dir) / "study",
                                     write_cache=a.write_cache)
        cal = kit.run(jobs=a.jobs, cache_dir=a.cache_dir, write_cache=a.write_cache)
    except (pex.PexError, libm.LibError, OSError) as e:
        print(f"[liberty-check] error: {e}", file=sys.stderr)
        return 2
    text = real.report(rows, meas, None) + "\n" + exact.report_section(xrows, xmeas, res, study, kit.section(cal),
                                                                    f"`make liberty-check` at commit {kit.run_commit()}")
    if a.report:
        Path(a.report).write_text(text)
        print(f"[liberty-check] wrote {a.report}")
    nbad = 0
    for layer, rs in (("real-driver", rows), ("exact", xrows)):
        for c, r in rs.items():
            bad = [x for x in r if not x.ok]
            nbad += len(bad)
            print(f"[liberty-check] {layer} {c}: {len(r) - len(bad)} of {len(r)} entries pass")
            for x in bad[:20]:
                print(f"  {x.msg}")
    if study and study["max_change"] > 0.005:
        print(f"[liberty-check] step study: halving the step moved a value by {study['max_change'] * 100:.3f} % (> 0.5 %)")
        nbad += 1
    print(f"[liberty-check] {time.time() - t0:.0f} s")
    return 1 if nbad else 0


if __name__ == "__main__":
    sys.exit(main())
