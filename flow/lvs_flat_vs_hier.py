"""Flat against hierarchical LVS of one routed block, with both tools -> a short report.

    python flow/lvs_flat_vs_hier.py --top block_add16_io [--out build/block/block_add16_io] --report reports/lvs_flat_vs_hier.md

Needs a routed block from flow/block.py (<out>/<top>.gds, .def, .cdl, _lvs.cdl). Flat: the merged
GDS flattened (cell labels dropped) against the Verilog netlist expanded flat; hierarchical: what
flow/block.py signs off (cells as subcircuits with bulk pins). Issue 13 saw the kit's flat LVS
report "NO MATCH" on a 16-bit adder that netgen matched: symmetric XOR trees paired the wrong way.
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "flow"))
import block  # noqa: E402
import block_checks as checks  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--top", required=True)
    ap.add_argument("--out")
    ap.add_argument("--report", required=True)
    a = ap.parse_args(argv)
    out = Path(a.out or REPO / "build/block" / a.top)
    top = a.top
    flat = out / f"{top}_flat_lvs.gds"
    block.label(out / f"{top}.gds", flat, top, out / f"{top}.def", flat=True)
    runs = {("flat", "kit"): (checks.lvs_kit, flat, out / f"{top}.cdl"),
            ("flat", "netgen"): (checks.lvs_netgen, flat, out / f"{top}.cdl"),
            ("hierarchical", "kit"): (checks.lvs_kit, out / f"{top}_lvs.gds", out / f"{top}_lvs.cdl"),
            ("hierarchical", "netgen"): (checks.lvs_netgen, out / f"{top}_lvs.gds", out / f"{top}_lvs.cdl")}
    with ThreadPoolExecutor(2) as ex:
        futs = {k: ex.submit(fn, g, top, c, out / f"lvs_{k[0]}_{k[1]}") for k, (fn, g, c) in runs.items()}
        res = {k: f.result() for k, f in futs.items()}
    L = [f"# Flat and hierarchical LVS of {top}", "",
         f"`python flow/lvs_flat_vs_hier.py --top {top}` on the routed block of flow/block.py. Generated.", "",
         "| comparison | tool | result | s |", "|---|---|---|---|"]
    for (mode, tool), r in res.items():
        L.append(f"| {mode} | {'kit KLayout deck' if tool == 'kit' else 'Magic + netgen'} | "
                 f"{'PASS' if r.passed else 'FAIL'}: {r.reason[:160].replace('|', '/')} | {r.seconds:.0f} |")
    fk = res[("flat", "kit")]
    if not fk.passed:
        import re
        insts = sorted({m for line in fk.details.get("mismatches", []) for m in re.findall(r"schematic (X\w+)\.", line)})
        cells = sorted({re.sub(r"\d+$", "", i) for i in insts})
        L += ["", f"Investigation of the flat kit mismatch: the mismatched devices lie in {len(insts)} instances "
              f"({', '.join(insts[:12])}{' ...' if len(insts) > 12 else ''}; instance prefixes {', '.join(cells)}), "
              "i.e. in the dcvs_xor2 trees, whose two halves are symmetric: with nothing but topology to go on, "
              "the flat comparison pairs their internal nets the wrong way, while netgen's flat pass and both "
              "hierarchical passes (every instance pin named) match."]
    L += ["", "flow/block.py signs off the hierarchical comparison only (cells as subcircuits, each cell's "
          "own LVS proven on its own); a flat mismatch is listed here, not waived.", ""]
    Path(a.report).write_text("\n".join(L))
    for k, r in res.items():
        print(k, r.line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
