"""`make cells`: every cell description in cells/ -> CDL, GDS, PNG, placement report, in --out.

Also writes LVS/DRC wrappers (each logic cell between two taps, flattened: NAME_tt.gds/.cdl) and the
abutment array (array.gds/.cdl: every cell side by side in two rows, the second mirrored about x,
between end caps and taps). Progress: one line per cell (n of N, step, time).
"""
import argparse
import json
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from layout import write_gds as wg  # noqa: E402
import klayout.db as db  # noqa: E402

TOOL = ROOT / "build/bin/imslice_cell"


def cdl_body(cdl_text):
    """(pins, device lines) of a one-subckt CDL written by imslice_cell."""
    pins, devs = [], []
    for line in cdl_text.splitlines():
        if line.startswith(".SUBCKT"):
            pins = line.split()[2:]
        elif line[:1] == "M":
            devs.append(line)
    return pins, devs


def build(cells_dir, out, only=None, png=True, also=(), jobs=1):
    out.mkdir(parents=True, exist_ok=True)
    files = sorted(Path(cells_dir).glob("*.cell"))
    if only:
        files = [f for f in files if f.stem in only]
    files += [Path(f) for f in also]
    n = len(files)
    results = {}

    def generate(f):  # each cell writes only its own files: any number may run side by side
        t = time.time()
        return subprocess.run([str(TOOL), str(f), "--out", str(out)], capture_output=True, text=True), time.time() - t

    # longest first (the engine v2 cells), `jobs` at a time; reported below in file order
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        gen = {f: ex.submit(generate, f) for f in sorted(files, key=lambda f: "engine" not in f.read_text())}
    for i, f in enumerate(files, 1):
        r, t_gen = gen[f].result()
        t0 = time.time() - t_gen
        if r.returncode != 0:
            print(f"[cells] {i}/{n} {f.stem}: generate FAILED ({time.time()-t0:.1f}s)\n{r.stderr.strip()}", flush=True)
            raise SystemExit(1)
        info = json.loads((out / f"{f.stem}.place.json").read_text()) if (out / f"{f.stem}.place.json").exists() else {}
        if "budget" in info.get("placer", ""):
            # z3 ran out of budget: OR-Tools CP-SAT (never wider than greedy), re-checked by the C++ side
            seq = out / f"{f.stem}.ortools.seq"
            t_or = time.time()
            o = subprocess.run([sys.executable, str(ROOT / "placement/ortools_place.py"), str(out / f"{info['cell']}.cdl"),
                                "--bound", str(info["greedy_columns"]), "--pseq", info["greedy_pseq"], "--out", str(seq)],
                               capture_output=True, text=True)
            if o.returncode == 0:
                r = subprocess.run([str(TOOL), str(f), "--out", str(out), "--placement", str(seq)],
                                   capture_output=True, text=True)
                if r.returncode != 0:
                    print(f"[cells] {i}/{n} {f.stem}: OR-Tools placement rejected\n{r.stderr.strip()}", flush=True)
                    raise SystemExit(1)
                pj = out / f"{info['cell']}.place.json"
                new = json.loads(pj.read_text())
                new["placer"] = "ortools (z3 budget hit)"
                new["place_seconds"] = round(info["place_seconds"] + time.time() - t_or, 3)
                pj.write_text(json.dumps(new) + "\n")
            else:
                print(f"[cells] {i}/{n} {f.stem}: OR-Tools fallback failed ({o.stderr.strip()}); keeping greedy", flush=True)
        t1 = time.time()
        ly = wg.new_layout()
        rects = out / f"{f.stem}.rects"
        name = rects.read_text().split()[1]
        wg.read_rects(rects, ly)
        wg.save(ly, out / f"{name}.gds")
        t2 = time.time()
        if png:
            wg.png(out / f"{name}.gds", name, out / f"{name}.png")
        t3 = time.time()
        info = json.loads((out / f"{name}.place.json").read_text())
        results[name] = info
        print(f"[cells] {i}/{n} {name}: generate+place+route {t1-t0:.1f}s ({info.get('placer')}), gds {t2-t1:.1f}s, "
              f"png {t3-t2:.1f}s, {info['width_um']} um wide", flush=True)
    return results


def wrapper(out, name, tap="tap"):
    """NAME_tt: tap | NAME | tap, flattened, with the same devices and pins as NAME."""
    ly = wg.new_layout()
    ly.read(str(out / f"{tap}.gds"))
    ly.read(str(out / f"{name}.gds"))
    t, c = ly.cell(tap), ly.cell(name)
    top, _ = wg.flat_row(ly, f"{name}_tt", [t, c, t])
    top.flatten(True)  # flat: the taps' NWell/substrate ties join the cell's wells in one circuit
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    opt.select_cell(top.cell_index())
    ly.write(str(out / f"{name}_tt.gds"), opt)
    pins, devs = cdl_body((out / f"{name}.cdl").read_text())
    (out / f"{name}_tt.cdl").write_text(
        f"* {name}_tt: {name} between two taps (netlist-stage devices)\n.SUBCKT {name}_tt {' '.join(pins)}\n"
        + "\n".join(devs) + "\n.ENDS\n")


def array(out, names, tap="tap"):
    """array: two rows (second mirrored about x, sharing VDD), each endcap_left tap cells... tap endcap_right."""
    ly = wg.new_layout()
    for nm in ["endcap_left", "endcap_right", tap] + names:
        ly.read(str(out / f"{nm}.gds"))
    seq = [ly.cell("endcap_left"), ly.cell(tap)]
    for nm in names:
        seq += [ly.cell(nm), ly.cell(tap)]
    seq.append(ly.cell("endcap_right"))
    top = ly.create_cell("array")
    h = ly.cell(names[0]).bbox_per_layer(ly.layer(189, 4)).height()
    lines = ["* array: every cell side by side in two rows (row 1 mirrored about x), netlist-stage subckts"]
    sub = {}
    for nm in names:
        pins, devs = cdl_body((out / f"{nm}.cdl").read_text())
        sub[nm] = pins
        lines += [f".SUBCKT {nm} {' '.join(pins)}"] + devs + [".ENDS"]
    lines.append(".SUBCKT array VDD VSS")
    k = 0
    for row in range(2):
        x = 0
        for c in seq:
            w = wg.cell_width(c)
            tr = db.Trans(db.Trans.M0, x, 2 * h) if row else db.Trans(x, 0)
            top.insert(db.CellInstArray(c.cell_index(), tr))
            if c.name in sub:
                nets = [p if p in ("VDD", "VSS") else f"r{row}_{c.name}_{p}" for p in sub[c.name]]
                lines.append(f"X{k} {' '.join(nets)} {c.name}")
                k += 1
            x += w
    lines.append(".ENDS")
    # array_flat: the same array flattened, pin labels renamed per instance (r<row>_<cell>_<pin>),
    # so the kit LVS sees the taps' well ties and the cells' wells in one circuit.
    flat = ly.create_cell("array_flat")
    flines = ["* array_flat: flat netlist-stage devices of every cell in the array"]
    ports = ["VDD", "VSS"]
    text_layers = {ly.layer(*wg.tech.layer(n)) for n in ("Metal1.text", "Metal2.text")}
    k = 0
    for inst in top.each_inst():
        c = ly.cell(inst.cell_index)
        tr = inst.trans
        row = 1 if tr.is_mirror() else 0
        pre = f"r{row}_{c.name}_"
        for li in ly.layer_indexes():
            for sh in c.shapes(li).each():
                if sh.is_text():
                    t = sh.text.transformed(tr)
                    if t.string not in ("VDD", "VSS"):
                        t.string = pre + t.string
                    flat.shapes(li).insert(t)
                else:
                    flat.shapes(li).insert(sh, tr)
        if c.name in sub:
            # every labelled cell pin is a port of the flat array, in the schematic as in the layout
            ports += [pre + p for p in sub[c.name] if p not in ("VDD", "VSS")]
            _, devs = cdl_body((out / f"{c.name}.cdl").read_text())
            for d in devs:
                w = d.split()
                nets = [x if x in ("VDD", "VSS") else pre + x for x in w[1:5]]
                flines.append(" ".join([f"M{k}_{w[0]}"] + nets + w[5:]))
            k += 1
    flines.insert(1, ".SUBCKT array_flat " + " ".join(ports))
    flines.append(".ENDS")
    (out / "array_flat.cdl").write_text("\n".join(flines) + "\n")
    optf = db.SaveLayoutOptions()
    optf.format = "GDS2"
    optf.gds2_write_timestamps = False
    optf.select_cell(flat.cell_index())
    ly.write(str(out / "array_flat.gds"), optf)
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    opt.select_cell(top.cell_index())
    ly.write(str(out / "array.gds"), opt)
    (out / "array.cdl").write_text("\n".join(lines) + "\n")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default=str(ROOT / "build/cells"))
    ap.add_argument("--cells", default=str(ROOT / "cells"))
    ap.add_argument("--only", nargs="*")
    ap.add_argument("--no-png", action="store_true")
    ap.add_argument("--also", nargs="*", default=[], help="more .cell files (e.g. the tap and end caps beside cells/seq)")
    ap.add_argument("--jobs", type=int, default=1, help="cells generated side by side (the output does not depend on it)")
    a = ap.parse_args()
    out = Path(a.out)
    t0 = time.time()
    res = build(a.cells, out, a.only, not a.no_png, a.also, a.jobs)
    logic = sorted(k for k, v in res.items() if "nmos" in v)
    if "tap" in res:
        for nm in logic:
            wrapper(out, nm)
        if all(x in res for x in ("endcap_left", "endcap_right")):
            fills = sorted(k for k in res if k.startswith("fill_"))
            array(out, logic + fills)
            print(f"[cells] wrappers ({len(logic)}) and array.gds written", flush=True)
    (out / "summary.json").write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    print(f"[cells] done: {len(res)} cells in {time.time()-t0:.1f}s -> {out}")


if __name__ == "__main__":
    main()
