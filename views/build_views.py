"""Write every view of every built cell: block LEF (+ the site LEF), Verilog and Liberty.

    python views/build_views.py --cells build/cells --out views/lib
        [--desc cells] [--chardata views/chardata] [--physical-data]

Cells are those described in --desc (cells/*.cell); each must have <cell>.gds in --cells.
Outputs in --out: imslice_site.lef, imslice.lef (one MACRO per cell), imslice.v, and
imslice_<corner>.lib for every corner directory in --chardata (cells with data only: the DCVS
logic cells, the physical-only cells and the untimed ones). --physical-data first writes the
geometry-only data files (area from the GDS prBoundary, supply pins from the GDS labels) of the
tap/fill/end-cap cells and of every cell that is not characterised (not dcvs) into every corner.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from views import antenna, lef, liberty, verilog  # noqa: E402
from views.cellspec import ViewError, read_cell  # noqa: E402
from views.gdsshapes import read_shapes  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
CORNERS = ("typ", "slow", "fast")
# Standing supply current of untimed cells that draw one (the Vref bias cells), measured by
# characterisation/vref_trim.py on the extracted layout: {cell: {corner: [{"when", "value" nW}]}}.
STANDING = REPO / "views/chardata/standing_current.json"


def log(msg):
    print(f"[views] {msg}", flush=True)


def specs_for(gds_dir, desc_dir):
    specs = {}
    for f in sorted(Path(desc_dir).glob("*.cell")):
        s = read_cell(f)
        specs[s.name] = s
    out = []
    for name, s in specs.items():
        g = Path(gds_dir) / f"{name}.gds"
        if not g.is_file():
            raise ViewError(f"{s.file}:{s.line_of.get('name', 0)}: {name}: no GDS {g} (run `make cells`)")
        out.append((s, g))
    return out, specs


def lef_macro(spec, gds, shapes=None) -> str:
    """The cell's LEF macro: shapes from its GDS, antenna areas from the CDL beside it."""
    shapes = shapes or read_shapes(gds, spec.name)
    cdl = Path(gds).with_suffix(".cdl")
    ant = antenna.pin_areas(cdl.read_text(), spec.input_pins + spec.outputs) if cdl.is_file() else None
    return lef.macro_lef(spec, shapes, ant)


def write_if_changed(path: Path, text: str):
    old = path.read_text() if path.is_file() else None
    if old != text:
        path.write_text(text)
    return old != text


def physical_data(spec, shapes, corner) -> dict | None:
    """Geometry-only data: physical-only cells, and untimed cells (no characterisation: not dcvs)."""
    area = round(shapes.width * shapes.dbu * shapes.height * shapes.dbu, 6)
    src = {"area": "GDS prBoundary (views/build_views.py --physical-data)"}
    if spec.is_physical:
        return {"cell": spec.name, "corner": corner, "area": area, "physical_only": True, "source": src}
    if not spec.is_logic:
        pg = [p for p in ("VDD", "VSS", "VREF") if p in shapes.pins]
        d = {"cell": spec.name, "corner": corner, "area": area, "untimed": True, "pg_pins": pg,
             "source": dict(src, pg_pins="GDS labels")}
        standing = json.loads(STANDING.read_text()) if STANDING.is_file() else {}
        if corner in standing.get(spec.name, {}):
            d["leakage"] = standing[spec.name][corner]
            d["source"]["leakage"] = f"{STANDING.relative_to(REPO)} ({standing['_source']})"
        return d
    return None


def build(gds_dir, out_dir, desc_dir, chardata_dir, physical=False) -> list:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    pairs, _ = specs_for(gds_dir, desc_dir)
    if not pairs:
        raise ViewError(f"{gds_dir}:0: ?: no cell GDS found")
    written = []
    macros = []
    t0 = time.time()
    for k, (spec, g) in enumerate(pairs, 1):
        shapes = read_shapes(g, spec.name)
        macros.append(lef_macro(spec, g, shapes))
        log(f"LEF {k}/{len(pairs)} {spec.name} ({shapes.width * shapes.dbu:g} x {shapes.height * shapes.dbu:g} um, "
            f"{len(shapes.pins)} pins)")
        if physical and physical_data(spec, shapes, "typ") is not None:
            for c in CORNERS:
                f = Path(chardata_dir) / c / f"{spec.name}.json"
                f.parent.mkdir(parents=True, exist_ok=True)
                new = physical_data(spec, shapes, c)
                if f.is_file() and not spec.is_physical:  # keep what views/untimed_char.py and dsl_arcs.py measured
                    old = json.loads(f.read_text())
                    if abs(old.get("area", -1) - new["area"]) < 1e-6:
                        # every measured key and its provenance (netlist hashes) stays; the geometry is refreshed,
                        # and a standing current from views/chardata/standing_current.json wins over a measured one
                        merged = dict(old, pg_pins=new["pg_pins"], source=dict(old.get("source", {})))
                        for k in ("area", "pg_pins", "leakage"):
                            if k in new["source"]:
                                merged["source"][k] = new["source"][k]
                        if "leakage" in new:
                            merged["leakage"] = new["leakage"]
                        if "dsl" not in old:   # no arcs of views/dsl_arcs.py: the cell stays untimed
                            merged["untimed"] = True
                        new = merged
                write_if_changed(f, json.dumps(new, indent=1) + "\n")
    files = {"imslice_site.lef": lef.site_lef(), "imslice.lef": lef.library_lef(macros),
             "imslice.v": verilog.library([s for s, _ in pairs], chardata_dir)}
    for c in CORNERS:
        cdir = Path(chardata_dir) / c
        data = liberty.gather(desc_dir, chardata_dir, c) if cdir.is_dir() else []
        if any(not d.get("physical_only") and not d.get("untimed") for _, d in data):
            files[f"imslice_{c}.lib"] = liberty.library(c, data)
            log(f"Liberty {c}: {len(data)} cells")
        else:
            log(f"Liberty {c}: no characterised logic cell in {cdir}; not written")
    for name, text in files.items():
        changed = write_if_changed(out_dir / name, text)
        written.append(out_dir / name)
        log(f"{'wrote' if changed else 'unchanged'} {out_dir / name}")
    log(f"{len(pairs)} cells in {time.time() - t0:.1f} s")
    return written


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", default=str(REPO / "build/cells"), help="directory of built <cell>.gds")
    ap.add_argument("--out", default=str(REPO / "views/lib"))
    ap.add_argument("--desc", default=str(REPO / "cells"), help="directory of cell descriptions")
    ap.add_argument("--chardata", default=str(REPO / "views/chardata"))
    ap.add_argument("--physical-data", action="store_true")
    a = ap.parse_args(argv)
    try:
        build(a.cells, a.out, a.desc, a.chardata, a.physical_data)
    except ViewError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
