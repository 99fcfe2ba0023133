# extraction/: parasitic extraction (issue 5)

`pex.py` extracts one cell with **Magic** (C, or R+C) or **klayout-pex 2.5D** (CC or RC) and writes an
ngspice subckt that stands in for the schematic CDL in any bench. `run_all.py` is `make pex`.

    from extraction import pex
    p = pex.extract(gds, cell, engine="magic" | "kpex", mode="C" | "RC", cdl=None, out=None, run_dir=None)
    #   -> Path, default build/extraction/<engine>_<mode>/<cell>.spice; cdl defaults to <gds>.cdl
    pex.check_devices(p, cdl, cell)   # (ok, reasons): count, W, L by model and gate net, parallel fingers merged as LVS does
    pex.net_caps(p, cell)             # {net: total fF} (every C touching the net or its R sub-nodes)
    pex.devices(p, cell)              # [(model, d, g, s, b, w_um, l_um)]
    pex.extractor_of(p)               # "magic C only [Magic 8.3.629]" -- name it beside every number
    pex.gate_model(p, cell)           # characterisation.cells.GateModel, logical pins (Y->Q, Y_N->QB)
    pex.functional(p, cell, "typ"|"slow")          # characterisation/benches.py's functional bench on it: (ok, rows)
    pex.schematic_model(cdl, cell) / pex.functional_schematic(cdl, cell, corner)   # CDL, no parasitics
    pex.kpex_available(), pex.magic_available()    # (bool, reason)
    # errors: pex.PexError (bad result: e.g. "CDL pin(s) Y have no extracted port"),
    #         pex.PexUnavailable (extractor not installed; a subclass of PexError)

What the written subckt guarantees:
- `.subckt <cell> <pins in the CDL's order>`; both extractors use their own orders and are reordered by
  name. A CDL pin with no extracted port raises PexError (label missing, moved, or shorted to another pin).
- Devices are X calls to `sg13_lv_nmos` / `sg13_lv_pmos` (both engines give these; klayout-pex writes
  `X$1 ... sub!` and `\$4` names, which are renamed ngspice-safe). An R network's sub-nodes are `<net>__<rest>`.
- Substrate (`sub`, `sub!`, Magic R+C's substrate mesh and node `0`) -> VSS. A well that is only a bulk and
  not a port (no tie in the cell; the tap ties it in a row) -> VDD under pMOS, VSS under nMOS.
- First line: extractor, mode and version.

Set-up: Magic from the system; klayout-pex from `make kpex-setup` (its own venv `.venv-kpex`, Python 3.12
from pyenv, pinned in requirements-kpex.txt). Without that Python the kpex path is skipped and says so.
Measured: Magic ~1 s per cell, klayout-pex ~6 s per cell (30-100 s under a loaded 8-way pool).

Known: klayout-pex runs the kit LVS first and logs "Netlists don't match" on our cells: the cells have no
tie of their own, so the layout's nMOS bulk is `sub!` and the pMOS bulk a floating NWell node `$11`,
where the CDL puts VSS and VDD (read from its lvsdb with signoff.common.read_lvsdb: every mismatch is a
bulk pin). The extraction goes on; pex.py ties substrate and well as above, and our own device check
and functional check judge the result.
