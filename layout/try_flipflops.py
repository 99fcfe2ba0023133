"""Try the layout engine on every flip-flop (cells/seq/*.cell) and record what happens.

    python layout/try_flipflops.py [--out build/fflayout] [--report reports/flipflops_layout.md]

`make cells` does not build cells/seq: this script runs build/bin/imslice_cell on each flip-flop
(one at a time) and writes the exact outcome (placer, columns, router status, or the error line) so the
day the engine places them is seen at once. A flip-flop that lays out is NOT signed off here.
"""
import argparse
import json
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "build/bin/imslice_cell"
COLUMN_UM, HEIGHT_UM = 0.48, 5.04
TARGET_UM2 = {"dff_r": 52.62, "sdff": 63.50}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default=str(ROOT / "build/fflayout"))
    ap.add_argument("--report", default=str(ROOT / "reports/flipflops_layout.md"))
    a = ap.parse_args()
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    files = sorted((ROOT / "cells/seq").glob("*.cell"))
    rows = []
    for i, f in enumerate(files, 1):
        t0 = time.time()
        r = subprocess.run([str(TOOL), str(f), "--out", str(out)], capture_output=True, text=True)
        dt = time.time() - t0
        msg = (r.stderr.strip().splitlines() or [""])[-1]
        m = re.search(r"at widths (\d+)\.\.(\d+)", msg)
        if r.returncode == 0:
            info = json.loads((out / f"{f.stem}.place.json").read_text())
            area = info["width_um"] * HEIGHT_UM
            rows.append((f.stem, "placed and routed (not signed off)", f"{info['columns']}", f"{area:.2f}", info.get("placer", "")))
        else:
            cols = f"{m.group(1)} (tried up to {m.group(2)})" if m else "–"
            area = f"{int(m.group(1)) * COLUMN_UM * HEIGHT_UM:.2f} (had it routed)" if m else "–"
            rows.append((f.stem, "FAILED: " + msg.split(": ", 2)[-1], cols, area, ""))
        print(f"[try_flipflops] {i} of {len(files)} {f.stem}: {rows[-1][1]} ({dt:.1f} s)", flush=True)
    text = ["# Flip-flop layouts with the current engine\n\n",
            "Written by `python layout/try_flipflops.py` (`build/bin/imslice_cell` on each `cells/seq/*.cell`). "
            "The engine places one nMOS row and one pMOS row of a single W each and routes Metal1/Metal2 on the "
            "tracks between them; a flip-flop of 27-35 devices with several widths is beyond it "
            "(multi-row placement and folded devices are being added on another branch). Area targets: "
            + ", ".join(f"{k} <= {v} um2" for k, v in TARGET_UM2.items()) + ".\n\n",
            "| cell | outcome | single-row width tried (columns of 0.48 um) | area at that width (um2, 5.04 um high) |\n|---|---|---|---|\n"]
    text += [f"| {c} | {o} | {n} | {ar} |\n" for c, o, n, ar, _ in rows]
    Path(a.report).write_text("".join(text))
    print(f"[try_flipflops] wrote {a.report}")


if __name__ == "__main__":
    main()
