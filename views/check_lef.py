"""Check a block LEF against the cell GDS: every LEF pin lies exactly on its GDS pin shapes
(same net, same layer, same geometry: an XOR of the two is empty), no GDS pin is missing from
the LEF, and SIZE equals prBoundary.

    python -m views.check_lef --lef views/lib/imslice.lef --gds-dir build/cells [--cells a b]
Exit status 1 and one line per difference when anything disagrees.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from views.cellspec import ViewError  # noqa: E402
from views.gdsshapes import read_shapes  # noqa: E402


def parse_lef(text: str) -> dict:
    """{macro: {"size": (w, h), "pins": {net: {layer: [("RECT"|"POLYGON", [floats])]}},
    "obs": {layer: [...]}}}. Only the statements the writer emits are understood."""
    macros = {}
    cur = pin = None
    layer = None
    in_obs = False
    for lineno, raw in enumerate(text.splitlines(), 1):
        tok = raw.replace(";", " ").split()
        if not tok:
            continue
        k = tok[0]
        if k == "MACRO":
            cur = macros.setdefault(tok[1], {"size": None, "pins": {}, "obs": {}, "line": lineno})
        elif cur is None:
            continue
        elif k == "SIZE":
            cur["size"] = (float(tok[1]), float(tok[3]))
        elif k == "PIN":
            pin = tok[1]
            cur["pins"].setdefault(pin, {})
        elif k == "OBS":
            in_obs = True
        elif k == "LAYER" and len(tok) == 2:
            layer = tok[1]
        elif k in ("RECT", "POLYGON"):
            nums = [float(x) for x in tok[1:]]
            tgt = cur["obs"] if in_obs else cur["pins"][pin]
            tgt.setdefault(layer, []).append((k, nums))
        elif k == "END" and len(tok) == 2 and tok[1] == pin:
            pin = None
        elif k == "END" and len(tok) == 1 and in_obs:
            in_obs = False
        elif k == "END" and len(tok) == 2 and tok[1] in macros and macros[tok[1]] is cur:
            cur = None
    return macros


def _region(shapes, dbu):
    r = db.Region()
    for kind, n in shapes:
        q = [round(v / dbu) for v in n]
        if kind == "RECT":
            r.insert(db.Box(q[0], q[1], q[2], q[3]))
        else:
            r.insert(db.Polygon([db.Point(q[i], q[i + 1]) for i in range(0, len(q), 2)]))
    return r.merged()


def compare_macro(name: str, lef_macro: dict, gds) -> list:
    """Differences between one LEF macro and the GDS file `gds`; [] when they agree."""
    diffs = []
    sh = read_shapes(gds, name)
    dbu = sh.dbu
    want = (round(sh.width * dbu, 6), round(sh.height * dbu, 6))
    if lef_macro["size"] is None or tuple(round(v, 6) for v in lef_macro["size"]) != want:
        diffs.append(f"{name}: SIZE {lef_macro['size']} but prBoundary is {want}")
    for net, layers in lef_macro["pins"].items():
        if net not in sh.pins:
            diffs.append(f"{name}: LEF pin {net} has no labelled shape in the GDS")
            continue
        for layer, shapes in layers.items():
            g = db.Region()
            for p in sh.pins[net].get(layer, []):
                g.insert(p)
            x = _region(shapes, dbu) ^ g.merged()
            if not x.is_empty():
                diffs.append(f"{name}: pin {net} on {layer} differs from its GDS shape by "
                             f"{x.area() * dbu * dbu:.4f} um2 at {x.bbox().to_dtype(dbu)}")
    for net, layers in sh.pins.items():
        for layer in layers:
            if layer not in lef_macro["pins"].get(net, {}):
                diffs.append(f"{name}: GDS pin {net} on {layer} missing from the LEF")
    return diffs


def check(lef_path, gds_dir, cells=None) -> list:
    macros = parse_lef(Path(lef_path).read_text())
    diffs = []
    for name in cells or sorted(macros):
        if name not in macros:
            diffs.append(f"{name}: no MACRO in {lef_path}")
            continue
        try:
            diffs += compare_macro(name, macros[name], Path(gds_dir) / f"{name}.gds")
        except ViewError as e:
            diffs.append(str(e))
    return diffs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lef", required=True)
    ap.add_argument("--gds-dir", required=True)
    ap.add_argument("--cells", nargs="*")
    a = ap.parse_args(argv)
    diffs = check(a.lef, a.gds_dir, a.cells)
    for d in diffs:
        print(f"check_lef: {d}", file=sys.stderr)
    print(f"check_lef: {len(diffs)} difference(s)")
    return 1 if diffs else 0


if __name__ == "__main__":
    sys.exit(main())
