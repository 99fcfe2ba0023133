"""Block LEF from a cell's GDS (physical shapes) and its description (pin directions, class).

    python -m views.lef --cell cells/X.cell --gds build/cells/X.gds --out X.lef
Also writes the site LEF (SITE imslice_site CLASS CORE ; SYMMETRY Y ; SIZE 0.48 BY 5.04) from
tech/slice_template.tech.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tech import tech  # noqa: E402
from views.cellspec import CellSpec, ViewError, read_cell  # noqa: E402
from views.gdsshapes import CellShapes, read_shapes  # noqa: E402

CLASS = {"tap": "CORE WELLTAP", "fill": "CORE SPACER",
         "endcap_left": "ENDCAP PRE", "endcap_right": "ENDCAP POST"}
POWER = {"VDD": ("INOUT", "POWER", True), "VSS": ("INOUT", "GROUND", True),
         "VREF": ("INOUT", "POWER", False)}


def site_name() -> str:
    return str(tech.template("site.name"))


def um(v_dbu: int, dbu: float) -> str:
    """A coordinate in um with no trailing zeros (dbu grid, so exact to the dbu's decimals)."""
    s = f"{v_dbu * dbu:.6f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def site_lef() -> str:
    w = tech.template("column.pitch")
    h = tech.template("slice.height")
    return ("VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
            f"SITE {site_name()}\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE {w:g} BY {h:g} ;\n"
            f"END {site_name()}\n\nEND LIBRARY\n")


def _geom(poly, dbu, indent):
    b = poly.bbox()
    if poly.is_box():
        return f"{indent}RECT {um(b.left, dbu)} {um(b.bottom, dbu)} {um(b.right, dbu)} {um(b.top, dbu)} ;\n"
    pts = " ".join(f"{um(p.x, dbu)} {um(p.y, dbu)}" for p in poly.each_point_hull())
    return f"{indent}POLYGON {pts} ;\n"


def pin_direction(spec: CellSpec, net: str):
    if net in POWER:
        return POWER[net]
    if net in spec.outputs:
        return ("OUTPUT", "SIGNAL", False)
    if net in spec.inputs or net in spec.input_pins:
        return ("INPUT", "SIGNAL", False)
    raise ViewError(f"{spec.where('inputs')}: GDS pin '{net}' is neither an input, an output nor a rail")


def macro_lef(spec: CellSpec, shapes: CellShapes, antenna: dict | None = None) -> str:
    """antenna: {pin: (gate area, diffusion area)} (views/antenna.py) for ANTENNAGATEAREA/DIFFAREA."""
    dbu = shapes.dbu
    for need in ("VDD", "VSS"):
        if need not in shapes.pins:
            raise ViewError(f"{spec.where()}: GDS has no {need} rail label")
    missing = [p for p in spec.input_pins + spec.outputs if p not in shapes.pins]
    if missing:
        raise ViewError(f"{spec.where('inputs')}: pins {' '.join(missing)} have no labelled shape in the GDS")
    cls = CLASS.get(spec.style, "CORE")
    o = [f"MACRO {spec.name}\n", f"  CLASS {cls} ;\n", "  ORIGIN 0 0 ;\n",
         f"  FOREIGN {spec.name} 0 0 ;\n",
         f"  SIZE {um(shapes.width, dbu)} BY {um(shapes.height, dbu)} ;\n",
         "  SYMMETRY X Y ;\n", f"  SITE {site_name()} ;\n"]
    order = spec.input_pins + spec.outputs
    nets = sorted(shapes.pins, key=lambda n: (order.index(n) if n in order else len(order), n))
    for net in nets:
        d, use, abut = pin_direction(spec, net)
        o.append(f"  PIN {net}\n    DIRECTION {d} ;\n    USE {use} ;\n")
        if abut:
            o.append("    SHAPE ABUTMENT ;\n")
        if antenna and net in antenna and use == "SIGNAL":
            ga, da = antenna[net]
            if ga > 0:
                o.append(f"    ANTENNAGATEAREA {ga:g} ;\n")
            if da > 0:
                o.append(f"    ANTENNADIFFAREA {da:g} ;\n")
        o.append("    PORT\n")
        for layer in sorted(shapes.pins[net]):
            o.append(f"      LAYER {layer} ;\n")
            o += [_geom(p, dbu, "        ") for p in shapes.pins[net][layer]]
        o.append("    END\n")
        o.append(f"  END {net}\n")
    if shapes.obs:
        o.append("  OBS\n")
        for layer in sorted(shapes.obs):
            o.append(f"    LAYER {layer} ;\n")
            o += [_geom(p, dbu, "      ") for p in shapes.obs[layer]]
        o.append("  END\n")
    o.append(f"END {spec.name}\n")
    return "".join(o)


def library_lef(macros: list) -> str:
    return ("VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
            + "\n".join(macros) + "\nEND LIBRARY\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--site-out")
    a = ap.parse_args(argv)
    try:
        spec = read_cell(a.cell)
        Path(a.out).write_text(library_lef([macro_lef(spec, read_shapes(a.gds, spec.name))]))
        if a.site_out:
            Path(a.site_out).write_text(site_lef())
    except ViewError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
