"""Re-simulate one arc of each DCVS cell and compare it with the committed Liberty table.

    python views/check_resim.py --lib views/lib/imslice_typ.lib --corner typ [--only CELL..]
        [--netlist CELL=extracted.spice ...] [--tol 0.10] [--jobs N]

For every cell: input = the first input, grid point = the centre of the table (slew index_1[mid],
load index_2[mid]); the bench is views/characterise.py's arc_deck, run on a fresh Magic extraction
(extraction/pex.py, Magic C, default), the schematic CDL (--source schematic) or the netlist given. The
Y and Y_N delays and transitions of that point are compared with the Liberty tables by
compare_liberty's rule |lib - sim| <= tol * |sim|. Exit 1 on any difference.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from characterisation import pool, spice  # noqa: E402
from views import libparse  # noqa: E402
from views.cellspec import ViewError, read_cell  # noqa: E402
from views.characterise import _run, arc_deck, netlist_for, ngspice_subckt  # noqa: E402


def _task(t):
    r = _run(t)
    return r["meas"], r["rc"], r["dir"]


def lib_tables(lib_text):
    root = libparse.parse(lib_text)
    out = {}
    for cg in root.sub("cell"):
        for pg in cg.sub("pin"):
            for tg in pg.sub("timing"):
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    for g in tg.sub(kind):
                        out[(cg.args[0], pg.args[0], tg.attr("related_pin"), kind)] = (
                            libparse.floats(g.attr("index_1"))[0], libparse.floats(g.attr("index_2"))[0],
                            libparse.floats(g.attr("values")))
    return out


def check(lib, corner_name, cells_dir, gds_dir, only=None, netlists=None, tol=0.10, jobs=None,
          source="extracted") -> list:
    tabs = lib_tables(Path(lib).read_text())
    corner = spice.CORNERS[corner_name]
    netlists = netlists or {}
    tasks, meta = [], []
    for f in sorted(Path(cells_dir).glob("*.cell")):
        spec = read_cell(f)
        if not spec.is_logic or (only and spec.name not in only):
            continue
        x = spec.inputs[0]
        key = (spec.name, spec.out_true, x, "cell_rise")
        if key not in tabs:
            raise ViewError(f"{f}:0: {spec.name}: no {x}->{spec.out_true} arc in {lib}")
        i1, i2, _ = tabs[key]
        mi, mj = len(i1) // 2, len(i2) // 2
        cdl = netlist_for(spec, gds_dir, source, netlists.get(spec.name),
                          spice.run_dir_for("views_resim", "pex"))
        text, sub, pins = ngspice_subckt(cdl.read_text())
        args = (spec, text, sub, pins, corner, x, i1[mi], i2[mj])
        _, f0, f1 = arc_deck(*args)
        tasks.append(("arc", spec.name, corner_name, args, spice.run_dir_for("views_resim", corner_name, spec.name)))
        meta.append((spec, x, mi, mj, f0, f1, cdl))
    diffs = []
    for (spec, x, mi, mj, f0, f1, cdl), (me, rc, rdir) in zip(meta, pool.run_all(_task, tasks, jobs, "resim")):
        if rc != 0 or any(v is None for v in me.values()):
            diffs.append(f"{spec.name}: re-simulation failed in {rdir}")
            continue
        for tag in ("r", "f"):
            y_rises = (f1 > f0) if tag == "r" else (f0 > f1)
            for node, pin, rises in (("y", spec.out_true, y_rises), ("yn", spec.out_comp, not y_rises))[:2 if spec.out_comp else 1]:
                for kind, m in ((("cell_rise" if rises else "cell_fall"), f"d_{node}_{tag}"),
                                (("rise_transition" if rises else "fall_transition"), f"t_{node}_{tag}")):
                    table = tabs[(spec.name, pin, x, kind)][2][mi][mj]
                    sim = me[m] * 1e9
                    ok = abs(table - sim) <= tol * abs(sim)
                    print(f"[resim] {spec.name} {x}->{pin} {kind}: table {table:.4g} ns, sim {sim:.4g} ns "
                          f"({(table - sim) / sim * 100:+.1f} %) {'ok' if ok else 'OUT OF BOUND'} [{cdl.name}]")
                    if not ok:
                        diffs.append(f"{spec.name}: {x}->{pin} {kind} table {table:.4g} ns vs re-simulated "
                                     f"{sim:.4g} ns (> {tol * 100:g} %)")
    return diffs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lib", required=True)
    ap.add_argument("--corner", required=True, choices=sorted(spice.CORNERS))
    ap.add_argument("--cells", default=str(REPO / "cells"))
    ap.add_argument("--gds-dir", default=str(REPO / "build/cells"))
    ap.add_argument("--only", nargs="*")
    ap.add_argument("--netlist", nargs="*", default=[])
    ap.add_argument("--tol", type=float, default=0.10)
    ap.add_argument("--source", choices=("extracted", "schematic"), default="extracted",
                    help="netlist to re-simulate when --netlist does not name one")
    ap.add_argument("--jobs", type=int)
    a = ap.parse_args(argv)
    try:
        d = check(a.lib, a.corner, a.cells, a.gds_dir, a.only, dict(x.split("=", 1) for x in a.netlist),
                  a.tol, a.jobs, a.source)
    except ViewError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for x in d:
        print(f"check_resim: {x}", file=sys.stderr)
    print(f"check_resim: {len(d)} difference(s)")
    return 1 if d else 0


if __name__ == "__main__":
    sys.exit(main())
