"""Block LEF of the laid-out flip-flops (cells/seq/*.cell with `engine v2`), one MACRO each.

    python views/lef_ff.py --cells build/fflib --out build/fflib/imslice_ff.lef

The same writer as every other cell (views/lef.py); the pins come from the description as the
flip-flop netlist writes them: each input as a pair (D, D_N, SI, SI_N ...), CLK, and the
asynchronous RESET_B / SET_B named by the `reset` / `set` keys.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from views import lef  # noqa: E402
from views.cellspec import ViewError  # noqa: E402
from characterisation import ffcheck  # noqa: E402
from views.gdsshapes import read_shapes  # noqa: E402


class FFSpec:
    """What views/lef.py needs of a flip-flop: name, style, pins (D, D_N, ..., CLK, RESET_B / SET_B)."""

    def __init__(self, f):
        k = ffcheck.cell_keys(f)
        self.file, self.style = str(f), "dcvs_ff"
        self.name = k["name"][0]
        self.inputs, self.outputs = k["inputs"], k["outputs"]
        self.input_pins = [p for x in self.inputs for p in (x, x + "_N")] + ["CLK"] + \
            [k[a][0] for a in ("reset", "set") if a in k]
        self.line_of = {}

    def where(self, key=None):
        return f"{self.file}:0: {self.name}"


def laid_out(seq_dir=ROOT / "cells/seq"):
    """The flip-flop descriptions that ask for a layout (`engine v2`)."""
    return [f for f in sorted(Path(seq_dir).glob("*.cell")) if re.search(r"^engine\s+v2\b", f.read_text(), re.M)]


def ff_spec(f):
    return FFSpec(f)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", required=True, help="folder with NAME.gds of each laid-out flip-flop")
    ap.add_argument("--seq", default=str(ROOT / "cells/seq"))
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    macros = []
    try:
        for f in laid_out(a.seq):
            spec = ff_spec(f)
            gds = Path(a.cells) / f"{spec.name}.gds"
            if not gds.is_file():
                raise ViewError(f"{f}:1: {spec.name}: no GDS {gds} (run `make ff-cells`)")
            macros.append(lef.macro_lef(spec, read_shapes(gds, spec.name)))
    except ViewError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    Path(a.out).write_text(lef.library_lef(macros))
    print(f"[lef_ff] {len(macros)} flip-flops -> {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
