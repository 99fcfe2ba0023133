"""`make clocked-cells`: the clocked (precharged) DCVS cells (cells/clocked/*.cell) and the tap, fill and
end-cap cells they tile with, built by the same generator as `make cells`, into build/clocked/cells.

Writes per cell NAME.cdl/.gds/.png/.place.json, the NAME_tt wrappers (cell between two taps, what DRC
and LVS check), array.gds / array_flat.gds (every clocked cell in two rows, the second mirrored) and
summary.json, so layout/signoff_cells.py --out build/clocked/cells signs them off as every cell.
A cell that does not place or route stops the build with the generator's message (the cell, the
track range and the widths tried).
"""
import argparse
import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from layout import build_cells as bc  # noqa: E402

PHYSICAL = ["tap", "fill_1", "fill_2", "fill_4", "endcap_left", "endcap_right"]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default=str(ROOT / "build/clocked/cells"))
    ap.add_argument("--only", nargs="*", help="clocked cells to build (default: every cells/clocked/*.cell)")
    ap.add_argument("--no-png", action="store_true")
    ap.add_argument("--jobs", type=int, default=1, help="cells generated side by side (the output does not depend on it)")
    a = ap.parse_args(argv)
    out = Path(a.out)
    t0 = time.time()
    res = bc.build(ROOT / "cells", out, PHYSICAL, png=False)
    res.update(bc.build(ROOT / "cells/clocked", out, a.only, not a.no_png, jobs=a.jobs))
    logic = sorted(k for k, v in res.items() if "nmos" in v)
    for nm in logic:
        bc.wrapper(out, nm)
    bc.array(out, logic + ["fill_1", "fill_2", "fill_4"])
    (out / "summary.json").write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    print(f"[clocked cells] {len(logic)} clocked cells, wrappers and array in {time.time() - t0:.1f}s -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
