"""Extracted FO4 delay of every DCVS x1 cell: layout engine v1 beside v2 beside the kit cells of the
same function, all Magic-extracted (C) the same way, at typ and slow; and the drive ratio of each x2
and x4 (driving 16 x1 inputs) against sg13g2_nand2_1 / sg13g2_nand2_2 on the same bench.

    python -m characterisation.fo4_extracted [--jobs 2]      (make fo4) -> reports/fo4.md, reports/fo4.json

Bench: characterisation.benches.dcvs_fo4_deck, unchanged: ideal source -> two stages of the DUT's kind
(the second at fan-out 4) -> DUT -> n loads; FO4 = 4 loads of the DUT's kind; drive = 16 x1 loads. The
delay is the mean of Q rise, Q fall, QB rise, QB fall (input at VDD/2 to output at VDD/2).

The kit gives one polarity per cell, so a user who needs both adds an inverter: the kit side is a
subckt of Magic-extracted kit cells with the DCVS cell's pins (complement inputs left open):
  nand2: Q = sg13g2_nand2_1(A, B), QB = sg13g2_inv_1(Q)
  xor2:  Q = sg13g2_xor2_1(A, B),  QB = sg13g2_inv_1(Q)
  maj3:  Q = sg13g2_nand2_1(sg13g2_nand2_1(A, B), sg13g2_o21ai_1(A, B, C)), QB = sg13g2_inv_1(Q)
  (the issue's area reference for maj3: the kit has no majority cell)
  drive: nand2_2 + inv_2 against nand2_1 + inv_1 (the reference for x2 and x4: the kit has no nand2_4).
The kit cells are extracted from the kit's own GDS (read where it lies, never copied).

x1 cells are rebuilt from the same cells/*_x1.cell with `engine v1` and with `engine v2` into build/fo4/v1, v2 (only
the engine line differs); the x2 and x4 cells are the library's (build/cells).
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from characterisation import benches, spice  # noqa: E402
from characterisation.cells import GateModel, dcvs_extracted  # noqa: E402
from characterisation.pool import run_all  # noqa: E402
from extraction import pex  # noqa: E402

KIT_GDS = spice.KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_CDL = spice.KIT / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
OUT = spice.BUILD / "fo4"
REPORT = ROOT / "reports" / "fo4.md"
JSON = ROOT / "reports" / "fo4.json"
KINDS = ("nand2", "xor2", "maj3")
CORNERS = ("typ", "slow")
PERIOD_FO4 = benches.PERIOD
PERIOD_16 = 10e-9
KIT_CELLS = ("sg13g2_nand2_1", "sg13g2_nand2_2", "sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_xor2_1", "sg13g2_o21ai_1")
# each xN against x1, both driving 16 x1 inputs, beside sg13g2_nand2_1 / sg13g2_nand2_2 (issue 9's reference
# for x2 and x4 alike: the kit has no nand2_4)
DRIVES = (2, 4)

# kit composites with the DCVS pins: (subckt, kind, [cards with {A} {B} {C} {Q} {QB} nets])
KIT_COMPOSITE = {
    "kit_nand2_1": ("nand2", ["Xn Q A B VDD VSS sg13g2_nand2_1", "Xi QB Q VDD VSS sg13g2_inv_1"]),
    "kit_nand2_2": ("nand2", ["Xn Q A B VDD VSS sg13g2_nand2_2", "Xi QB Q VDD VSS sg13g2_inv_2"]),
    "kit_xor2_1": ("xor2", ["Xx Q A B VDD VSS sg13g2_xor2_1", "Xi QB Q VDD VSS sg13g2_inv_1"]),
    "kit_maj3_1": ("maj3", ["Xab nab A B VDD VSS sg13g2_nand2_1", "Xo no A B C VDD VSS sg13g2_o21ai_1",
                            "Xq Q nab no VDD VSS sg13g2_nand2_1", "Xi QB Q VDD VSS sg13g2_inv_1"]),
}
KIT_NOTE = {"kit_nand2_1": "sg13g2_nand2_1 + inv_1", "kit_nand2_2": "sg13g2_nand2_2 + inv_2",
            "kit_xor2_1": "sg13g2_xor2_1 + inv_1",
            "kit_maj3_1": "sg13g2_nand2_1 x2 + o21ai_1 + inv_1"}


def log(msg):
    print(f"[fo4] {msg}", flush=True)


def build_engine(cells_dir: Path, out: Path, engine: str) -> Path:
    """The x1 cell files with `engine <engine>` (the only line changed), built into out (GDS + CDL)."""
    src = out / "cells"
    shutil.rmtree(out, ignore_errors=True)
    src.mkdir(parents=True, exist_ok=True)
    for f in sorted(cells_dir.glob("dcvs_*_x1.cell")):
        text = re.sub(r"^engine\s.*\n", "", f.read_text(), flags=re.M) + f"engine    {engine}\n"
        (src / f.name).write_text(text)
    r = subprocess.run([sys.executable, str(ROOT / "layout/build_cells.py"), "--cells", str(src), "--out", str(out),
                        "--no-png"], capture_output=True, text=True)
    if r.returncode:
        raise SystemExit(f"[fo4] {engine} build failed:\n{r.stdout}{r.stderr}")
    return out


def engine_of(place_json: Path) -> str:
    return json.loads(place_json.read_text()).get("engine", "v1")


def extract_dcvs(gds_dir: Path, cell: str, tag: str) -> GateModel:
    p = pex.extract(gds_dir / f"{cell}.gds", cell, "magic", "C", out=OUT / tag / f"{cell}.spice",
                    run_dir=OUT / "runs" / tag / cell)
    m = pex.gate_model(p, cell)
    m.subckt = cell
    return m


def _renamed(path: Path, old: str, new: str) -> Path:
    """The extracted subckt under another name (v1 and v2 of one cell in one deck)."""
    q = path.with_name(f"{new}.spice")
    q.write_text(re.sub(rf"\b{old}\b", new, path.read_text()))
    return q


def kit_models(out: Path = OUT, composite: dict = KIT_COMPOSITE) -> dict[str, GateModel]:
    """Magic-C extraction of every kit cell used, then one composite subckt per kind."""
    defs = []
    for c in KIT_CELLS:
        p = pex.extract(KIT_GDS, c, "magic", "C", cdl=KIT_CDL, out=out / "kit" / f"{c}.spice",
                        run_dir=out / "runs" / "kit" / c)
        defs.append(p)
    text = "".join(f'.include "{p}"\n' for p in defs)
    pins_of = {"nand2": ["A", "A_N", "B", "B_N"], "xor2": ["A", "A_N", "B", "B_N"],
               "maj3": ["A", "A_N", "B", "B_N", "C", "C_N"]}
    for name, (kind, cards) in composite.items():
        text += f".subckt {name} {' '.join(pins_of[kind] + ['Q', 'QB', 'VDD', 'VSS'])}\n" + "\n".join(cards) + "\n.ends\n"
    f = out / "kit" / "kit_all.spice"   # one file: a deck with two composites includes it once
    f.write_text(text)
    models = {}
    for name, (kind, _) in composite.items():
        m = dcvs_extracted(f"dcvs_{kind}", f, name, pins_of[kind] + ["Q", "QB", "VDD", "VSS"])
        m.note = f"kit {KIT_NOTE[name]} (Magic C)"
        models[name] = m
    return models


def _sim(task):
    return sim(*task)


def sim(label, model, load, n, corner, root=OUT):
    """One bench: the DUT `model` driving n copies of `load` (None: of itself) at `corner`."""
    d = root / "sim" / f"{label}_{corner}"
    # 16 loads: an x1 needs more than the FO4 bench's 2 ns half period at slow, so this bench runs
    # at a 10 ns period (both sides, kit too); the FO4 rows keep the bench's own 4 ns
    benches.PERIOD = PERIOD_16 if n == 16 else PERIOD_FO4
    benches.TSTOP = benches.T0 + 2 * benches.PERIOD + 0.2e-9
    t = benches.dcvs_fo4(model, spice.CORNERS[corner], d, load=load, n_loads=n)
    return {"label": label, "corner": corner, "ok": t.ok,
            "delay_ps": None if t.avg is None else round(t.avg * 1e12, 1),
            "edges_ps": [None if x is None else round(x * 1e12, 1) for x in (t.q_rise, t.q_fall, t.qb_rise, t.qb_fall)]}


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--cells", default=str(ROOT / "build/cells"), help="library build (v2 where the cell says so)")
    ap.add_argument("--cell-files", default=str(ROOT / "cells"))
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    t0 = time.time()
    lib = Path(a.cells)
    log("1 of 4: x1 DCVS cells rebuilt with engine v1 and v2 into build/fo4/v1, build/fo4/v2")
    edir = {e: build_engine(Path(a.cell_files), OUT / e, e) for e in ("v1", "v2")}
    log(f"2 of 4: Magic C extraction (v1, library, kit) ({time.time() - t0:.0f} s)")
    models, engines = {}, {}
    for kind in KINDS:
        for x in (1,) + DRIVES:
            cell = f"dcvs_{kind}_x{x}"
            engines[cell] = engine_of(lib / f"{cell}.place.json")
            models[(cell, "lib")] = extract_dcvs(lib, cell, "lib")
            if x > 1:   # v1 cannot route a real x2 or x4 (the reason engine v2 exists): x1 only
                log(f"  {cell}: library {engines[cell]}  ({time.time() - t0:.0f} s)")
                continue
            for e in ("v1", "v2"):
                p1 = extract_dcvs(edir[e], cell, e)
                q = _renamed(OUT / e / f"{cell}.spice", cell, f"{cell}_{e}")
                m1 = dcvs_extracted(f"dcvs_{kind}", q, f"{cell}_{e}", p1.pins)
                m1.note = f"{e} extracted"
                models[(cell, e)] = m1
            log(f"  {cell}: library {engines[cell]}, v1, v2 ({time.time() - t0:.0f} s)")
    kit = kit_models()
    log(f"3 of 4: ngspice FO4 and 16-load benches, typ and slow ({time.time() - t0:.0f} s)")
    tasks = []
    for corner in CORNERS:
        for kind in KINDS:
            x1 = f"dcvs_{kind}_x1"
            tasks.append((f"{x1}/v1/fo4", models[(x1, "v1")], None, 4, corner))
            tasks.append((f"{x1}/v2/fo4", models[(x1, "v2")], None, 4, corner))
            tasks.append((f"kit_{kind}_1/kit/fo4", kit[f"kit_{kind}_1"], None, 4, corner))
            tasks.append((f"{x1}/lib/16", models[(x1, "lib")], models[(x1, "lib")], 16, corner))
            for x in DRIVES:
                xn = f"dcvs_{kind}_x{x}"
                tasks.append((f"{xn}/lib/16", models[(xn, "lib")], models[(x1, "lib")], 16, corner))
        tasks.append(("kit_nand2_1/kit/16", kit["kit_nand2_1"], kit["kit_nand2_1"], 16, corner))
        # kit_all.spice holds every composite: the load's definition is already in the deck
        tasks.append(("kit_nand2_2/kit/16", kit["kit_nand2_2"], replace(kit["kit_nand2_1"], text="", include=None), 16, corner))
    res = run_all(_sim, tasks, a.jobs, "fo4")
    log(f"4 of 4: report ({time.time() - t0:.0f} s)")
    r = {f"{x['label']}/{x['corner']}": x for x in res}
    write(r, engines)
    log(f"done in {time.time() - t0:.0f} s -> {REPORT.relative_to(ROOT)}")


def _d(r, key):
    x = r.get(key)
    return None if not x or not x["ok"] else x["delay_ps"]


def rows(r, engines):
    """(fo4 rows, drive rows) as dicts: the numbers the report and targets.json read."""
    fo4, drive = [], []
    for corner in CORNERS:
        for kind in KINDS:
            x1 = f"dcvs_{kind}_x1"
            v1, v2, kit = (_d(r, f"{x1}/v1/fo4/{corner}"), _d(r, f"{x1}/v2/fo4/{corner}"),
                           _d(r, f"kit_{kind}_1/kit/fo4/{corner}"))
            lib = v2 if engines[x1] == "v2" else v1
            fo4.append({"cell": x1, "corner": corner, "engine": engines[x1], "v1_ps": v1, "v2_ps": v2, "lib_ps": lib,
                        "kit": KIT_NOTE[f"kit_{kind}_1"], "kit_ps": kit,
                        "lib_over_kit": None if not (lib and kit) else round(lib / kit, 2),
                        "v2_over_v1": None if not (v2 and v1) else round(v2 / v1, 3)})
        for x in DRIVES:
            k1, k2 = _d(r, f"kit_nand2_1/kit/16/{corner}"), _d(r, f"kit_nand2_2/kit/16/{corner}")
            kit_ratio = None if not (k1 and k2) else round(k1 / k2, 3)
            for kind in KINDS:
                cell = f"dcvs_{kind}_x{x}"
                d1, d2 = _d(r, f"dcvs_{kind}_x1/lib/16/{corner}"), _d(r, f"{cell}/lib/16/{corner}")
                ratio = None if not (d1 and d2) else round(d1 / d2, 3)
                drive.append({"cell": cell, "drive": x, "corner": corner, "engine": engines[cell],
                              "x1_ps": d1, "xn_ps": d2, "ratio": ratio, "kit_x1_ps": k1, "kit_xn_ps": k2,
                              "kit_ratio": kit_ratio,
                              "met": "yes" if ratio and kit_ratio and ratio >= kit_ratio else "no"})
    return fo4, drive


def _f(x):
    return "fail" if x is None else f"{x:g}"


def write(r, engines):
    fo4, drive = rows(r, engines)
    JSON.write_text(json.dumps({"fo4": fo4, "drive": drive, "raw": r}, indent=1, sort_keys=True) + "\n")
    L = ["# Extracted FO4 delay: engine v1, engine v2, kit", "",
         "Written by `make fo4` (characterisation/fo4_extracted.py). Every netlist is Magic-extracted (C, "
         "`ext2spice cthresh 0`) from its GDS: our cells from build/ (v1 rebuilt from the same cell file "
         "with `engine v1`), the kit cells from the kit's own sg13g2_stdcell.gds. Bench: "
         "characterisation.benches.dcvs_fo4_deck (ideal source, two stages of the DUT's kind, the DUT, its "
         "loads). Delay = mean of the four edges (Q rise/fall, QB rise/fall) at VDD/2, in ps. The kit side "
         "gives both polarities as a user needs them: the cell plus an inverter (complement inputs unused).",
         "", "## FO4 of every DCVS x1 cell", "",
         "| cell | corner | library engine | v1 ps | v2 ps | v2 / v1 | library ps | kit cells | kit ps | library / kit |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for x in fo4:
        L.append(f"| {x['cell']} | {x['corner']} | {x['engine']} | {_f(x['v1_ps'])} | {_f(x['v2_ps'])} | {_f(x['v2_over_v1'])} | "
                 f"{_f(x['lib_ps'])} | {x['kit']} | {_f(x['kit_ps'])} | {_f(x['lib_over_kit'])} |")
    for x in DRIVES:
        L += ["", f"## Drive: x{x} and x1 each driving 16 x1 inputs", "",
              f"Target (issue 9): x1 delay / x{x} delay at least the kit's sg13g2_nand2_1 / sg13g2_nand2_2 ratio on "
              "the same bench (nand2_2 + inv_2 against nand2_1 + inv_1, each driving 16 nand2_1 + inv_1 inputs"
              + ("; the kit has no nand2_4, so x4 meets the x2 reference). " if x == 4 else "). ") +
              "This bench runs at a 10 ns period (an x1 driving 16 inputs needs more than 2 ns per edge at slow).", "",
              f"| cell | corner | engine | x1 ps | x{x} ps | x1 / x{x} | kit nand2_1 ps | kit nand2_2 ps | kit ratio | met |",
              "|---|---|---|---|---|---|---|---|---|---|"]
        for d in (d for d in drive if d["drive"] == x):
            L.append(f"| {d['cell']} | {d['corner']} | {d['engine']} | {_f(d['x1_ps'])} | {_f(d['xn_ps'])} | {_f(d['ratio'])} | "
                     f"{_f(d['kit_x1_ps'])} | {_f(d['kit_xn_ps'])} | {_f(d['kit_ratio'])} | {d['met']} |")
    REPORT.write_text("\n".join(L) + "\n")


if __name__ == "__main__":
    main()
