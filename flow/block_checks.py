"""Checks of a routed block that flow/block.py runs after OpenROAD (one verdict each):

- taps_aligned(def): the tap cells sit in the same columns in every row. Taps one column apart in
  neighbouring rows break the straight pSD/NWell edges and the tie distances (LU.a, LU.b, pSD.l
  in the merged DRC, as place_tapcells' staggered taps did); flow/block.tcl places them so by
  construction, and this reads the routed DEF to prove it.
- lvs_kit / lvs_netgen: LVS of the hierarchical merged GDS against the block CDL (the Verilog
  netlist with every cell as a .SUBCKT): the cells stay subcircuits on both sides, so an
  instance's pins are compared pin by pin and a symmetric XOR tree cannot be paired the wrong way
  (a flat comparison of the 16-bit adder did: kit "NO MATCH" where netgen matched). The kit's
  KLayout deck (signoff.common.lvs) and Magic extraction + netgen (signoff.common.magic_lvs) both.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from signoff import common as so  # noqa: E402


def tap_positions(defpath):
    """{row y (dbu): sorted tap x (dbu)} from the COMPONENTS of a DEF."""
    text = Path(defpath).read_text()
    comps = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M).group(1)
    rows = {}
    for m in re.finditer(r"-\s+(\S+)\s+tap\s+\+\s+(?:FIXED|PLACED|FIRM|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", comps):
        rows.setdefault(int(m.group(3)), []).append(int(m.group(2)))
    return {y: sorted(xs) for y, xs in sorted(rows.items())}


def taps_aligned(defpath):
    rows = tap_positions(defpath)
    if not rows:
        return {"passed": False, "reason": "no tap cell in the DEF", "rows": {}}
    ref_y, ref = next(iter(rows.items()))
    bad = [(y, xs) for y, xs in rows.items() if xs != ref]
    units = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", Path(defpath).read_text()).group(1))
    if bad:
        y, xs = bad[0]
        moved = sorted(set(xs) ^ set(ref))
        return {"passed": False, "rows": {str(k): v for k, v in rows.items()},
                "reason": f"{len(bad)} of {len(rows)} rows have taps in other columns than the row at y = "
                          f"{ref_y / units:g} um (row y = {y / units:g} um: x = "
                          f"{', '.join(f'{x / units:g}' for x in moved)} um)"}
    return {"passed": True, "rows": {str(k): v for k, v in rows.items()},
            "reason": f"{len(ref)} taps per row in the same columns in all {len(rows)} rows"}


def lvs_kit(gds, top, cdl, rundir):
    return so.lvs(gds, top, cdl, rundir)


def lvs_netgen(gds, top, cdl, rundir):
    return so.magic_lvs(gds, top, cdl, rundir)
