"""The laid-out 4-bit scan register (demonstrators/scanreg_layout.py), Magic-extracted (C), on the bench
of demonstrators/scanreg.py: the pattern of tests/cases/scan_pattern.txt shifted in through SI and read
on Q3, then loaded in parallel through D0..D3, at typ and slow; the shortest period (bisection to 1 ps).

    python -m demonstrators.scanreg_extracted [--lib build/scanreg] [--jobs 2]
        -> reports/scanreg_extracted.md, reports/scanreg_extracted.json

The block is extracted as one cell (its four sdff and the Metal4/Metal5 wiring between them); the
same deck as the schematic bench, with the four bit instances replaced by the one extracted block.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from characterisation import ffbench, pool, spice  # noqa: E402
from demonstrators import scanreg as sr  # noqa: E402
from demonstrators import scanreg_layout as srl  # noqa: E402

REPO = spice.REPO
BITS = sr.BITS


def block_nets():
    """Bench nets in the order of the block's ports (scanreg4.cdl)."""
    m = {"SI": "si", "SI_N": "si_n", "SE": "se", "SE_N": "se_n", "CLK": "clk", "VDD": "vdd", "VSS": "0"}
    for i in range(BITS):
        m.update({f"D{i}": f"d{i}", f"D{i}_N": f"d{i}_n", f"Q{i}": f"q{i}", f"Q{i}_N": f"qn{i}"})
    return m


def deck(extracted: Path, ports: list, corner, period, shift, par, want_par=None):
    """The schematic bench's deck (demonstrators/scanreg.deck) with the block in place of the bits."""
    dummy = ffbench.FFModel(name="scanreg4 extracted", subckt="unused", text="",
                            pins=["D", "D_N", "SI", "SI_N", "SE", "SE_N", "CLK", "Q", "Q_N", "VDD", "VSS"])
    d, expect = sr.deck(dummy, corner, period, shift, par, want_par)
    lines = [ln for ln in d.splitlines() if not ln.startswith("Xb")]
    nets = block_nets()
    blk = [f'.include "{extracted}"', "Xblk " + " ".join(nets[p] for p in ports) + f" {srl.NAME}"]
    k = next(i for i, ln in enumerate(lines) if ln.startswith(".tran"))
    return "\n".join(lines[:k] + blk + lines[k:]) + "\n", expect


def shift_ok(extracted, ports, corner, period, shift, par, want_par=None):
    d, expect = deck(extracted, ports, corner, period, shift, par, want_par)
    return sr.run_and_check(d, expect, corner, "scanreg_extracted", corner.name)


def fmax_task(task):
    extracted, ports, cname = task
    c = spice.CORNERS[cname]
    shift, par = sr.read_pattern()
    ok2, bad = shift_ok(extracted, ports, c, 2e-9, shift, par)
    if not ok2:
        return {"ok_2ns": False, "fails": bad, "tmin_s": None, "fmax_hz": None}
    lo, hi = 50e-12, 2e-9
    n = 0
    while hi - lo > 1e-12:
        mid = (lo + hi) / 2
        n += 1
        print(f"[scanreg_extracted] {cname}: bisection step {n}, {mid * 1e12:.0f} ps", flush=True)
        if shift_ok(extracted, ports, c, mid, shift, par)[0]:
            hi = mid
        else:
            lo = mid
    return {"ok_2ns": True, "fails": [], "tmin_s": hi, "fmax_hz": 1 / hi}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lib", default=str(REPO / "build/scanreg"))
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    from extraction import pex
    gds = Path(a.lib) / f"{srl.NAME}.gds"
    ext = pex.extract(gds, srl.NAME, "magic", "C", out=Path(a.lib) / f"{srl.NAME}.magic_C.spice")
    ports = pex.subckt_pins(ext.read_text(), srl.NAME)
    tasks = [(ext, ports, cn) for cn in spice.CORNERS]
    res = pool.run_all(fmax_task, tasks, jobs=a.jobs, label="scanreg_extracted")
    data = {cn: r for (_, _, cn), r in zip(tasks, res)}
    (REPO / "reports/scanreg_extracted.json").write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    sch = json.loads((REPO / "reports/scanreg.json").read_text())
    shift, par = sr.read_pattern()
    info = json.loads((Path(a.lib) / f"{srl.NAME}.json").read_text()) if (Path(a.lib) / f"{srl.NAME}.json").is_file() else {}
    out = ["# 4-bit scan register, laid out and Magic-extracted\n\n",
           "Written by `python -m demonstrators.scanreg_extracted` (numbers: `reports/scanreg_extracted.json`). Layout: "
           "`make scanreg-layout` (four sdff of engine v2, one per slice row, odd rows mirrored; CLK/SE/SE_N on Metal5, "
           "the scan chain on Metal4, rails strapped on Metal3)"
           + (f", {info['width_um']} x {info['height_um']} um = {info['area_um2']} um2" if info else "")
           + ". Extracted as one block by Magic (C). Bench and pattern as `reports/scanreg.md` (shift "
           + " ".join(map(str, shift)) + ", parallel " + " ".join(map(str, par)) + "); the schematic rows beside it "
           "are from `reports/scanreg.json`.\n\n",
           "| register | corner | pattern at 2 ns | shortest period (ps) | max shift frequency (GHz) |\n|---|---|---|---|---|\n"]
    for cn in spice.CORNERS:
        r = data[cn]
        tmin = "–" if r["tmin_s"] is None else f"{r['tmin_s'] * 1e12:.0f}"
        fmax = "–" if r["fmax_hz"] is None else f"{r['fmax_hz'] / 1e9:.2f}"
        out.append(f"| 4 x sdff, extracted block | {cn} | {'correct' if r['ok_2ns'] else 'WRONG: ' + '; '.join(r['fails'][:3])} "
                   f"| {tmin} | {fmax} |\n")
        for k, v in sorted(sch.items()):
            if k.endswith("/" + cn):
                t = "–" if v["tmin_s"] is None else f"{v['tmin_s'] * 1e12:.0f}"
                f = "–" if v["fmax_hz"] is None else f"{v['fmax_hz'] / 1e9:.2f}"
                out.append(f"| 4 x {k.split('/')[0]}, schematic | {cn} | {'correct' if v['ok_2ns'] else 'WRONG'} | {t} | {f} |\n")
    ratios = [data[cn]["tmin_s"] / sch[f"sdff/{cn}"]["tmin_s"] for cn in spice.CORNERS
              if data[cn]["tmin_s"] and sch.get(f"sdff/{cn}", {}).get("tmin_s")]
    ratio = f"{min(ratios):.1f}-{max(ratios):.1f}x" if ratios else "a multiple of"
    out.append("\n" + "The kit register on these terms (four sg13g2_sdfbbp_1 routed by OpenROAD, merged with the kit GDS and "
               "Magic-extracted the same way) is in `reports/scanreg_kit_extracted.md`; the schematic rows above are not "
               f"equal terms. Our extracted block needs {ratio} the period of our own schematic register: the sense "
               "amplifier evaluates only while CLK is high, and extracted its outputs sb / rb carry 5-6 fF of wiring on top "
               "of their devices' gate and diffusion capacitance (about 1 fF of it between the two), so the evaluation and "
               "the Q crossing that must fit in that half period take longer (where the time goes, and the sizes chosen for it: "
               "`reports/ffspeed.md`).\n")
    (REPO / "reports/scanreg_extracted.md").write_text("".join(out))
    print("".join(out))


if __name__ == "__main__":
    main()
