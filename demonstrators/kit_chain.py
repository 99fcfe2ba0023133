"""The kit's ten-stage sg13g2_nand2_1 chain extracted the same way as ours (reports/chains_extracted.md):

- row: ten sg13g2_nand2_1 abutted in one row of the kit's GDS (instanced where they lie, flattened
  into build/ only), each cell's labels renamed g<k>_<pin> (VDD, VSS shared as drawn), signed off
  (kit DRC, kit LVS against the kit's own CDL) and Magic-extracted (C) whole; the inter-cell signal
  wires are joined in the bench, as in our DSL row (demonstrators/dsl_chain.py);
- cell: sg13g2_nand2_1 Magic-extracted (C) alone, one model for all ten gates, as our DCVS chain
  uses its one extracted cell.

Bench: demonstrators/chains.py's (input edges 5 ns apart, t_d from gate 1's output to gate 9's,
B tied high, gate 10 unloaded, power of the ten gates).
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from characterisation import spice  # noqa: E402
from characterisation.cells import GateModel  # noqa: E402
from demonstrators import chains  # noqa: E402

CELL = "sg13g2_nand2_1"
ROW = "kit_nand2_chain_row"
STD = spice.KIT / "libs.ref/sg13g2_stdcell"
GDS = STD / "gds/sg13g2_stdcell.gds"
CDL = STD / "cdl/sg13g2_stdcell.cdl"
LEF = STD / "lef/sg13g2_stdcell.lef"
OUT = spice.BUILD / "char" / "kit_chain"
RAILS = ("VDD", "VSS")
ROW_LABEL = f"{CELL} row (Magic C)"
CELL_LABEL = f"{CELL} (cell Magic C)"


def cell_pins() -> list[str]:
    m = re.search(rf"^\.SUBCKT {CELL} (.*)$", CDL.read_text(), re.M | re.I)
    return m.group(1).split()


def build_row(out: Path = OUT, n: int = chains.N) -> tuple[Path, Path]:
    out.mkdir(parents=True, exist_ok=True)
    src = db.Layout()
    src.read(str(GDS))
    kit = src.cell(CELL)
    pitch = round(chains.lef_area(LEF, CELL) / 3.78 * 1000)     # LEF SIZE width (rows are 3.78 um)
    ly = db.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell(ROW)
    for k in range(1, n + 1):
        tr = db.Trans(db.Trans.R0, (k - 1) * pitch, 0)
        for li in src.layer_indexes():
            info = src.get_info(li)
            dst = ly.layer(info.layer, info.datatype)
            for sh in kit.shapes(li).each():
                if sh.is_text():
                    t = sh.text.transformed(tr)
                    if t.string not in RAILS:
                        t.string = f"g{k}_{t.string}"
                    top.shapes(dst).insert(t)
                else:
                    top.shapes(dst).insert(sh.polygon.transformed(tr))
    gds = out / f"{ROW}.gds"
    ly.write(str(gds))
    pins = cell_pins()
    body = re.search(rf"^\.SUBCKT {CELL} .*?^\.ENDS", CDL.read_text(), re.M | re.S | re.I).group(0)
    ports = [f"g{k}_{p}" for k in range(1, n + 1) for p in pins if p not in RAILS] + list(RAILS)
    inst = [f"Xg{k} " + " ".join(p if p in RAILS else f"g{k}_{p}" for p in pins) + f" {CELL}" for k in range(1, n + 1)]
    cdl = out / f"{ROW}.cdl"
    cdl.write_text(f"* {ROW}: {n} x {CELL}, the kit's own CDL\n{body}\n.SUBCKT {ROW} {' '.join(ports)}\n"
                   + "\n".join(inst) + "\n.ENDS\n")
    return gds, cdl


def signoff_row(gds: Path, cdl: Path, out: Path) -> dict:
    from signoff import common as so
    d = so.drc(gds.resolve(), ROW, (out / "drc").resolve())
    l_ = so.lvs(gds.resolve(), ROW, cdl.resolve(), (out / "lvs").resolve())
    return dict(drc=d.count if d.count >= 0 else None, drc_pass=d.passed, lvs=l_.passed, lvs_reason=l_.reason)


def extract_row(gds: Path, cdl: Path, out: Path = OUT) -> Path:
    from extraction import pex
    return pex.extract(gds, ROW, "magic", "C", cdl=cdl, out=out / f"{ROW}_magic_C.spice", run_dir=out / "magic_row")


def cell_model(out: Path = OUT) -> GateModel:
    from extraction import pex
    p = pex.extract(GDS, CELL, "magic", "C", cdl=CDL, out=out / f"{CELL}_magic_C.spice", run_dir=out / "magic_cell")
    return GateModel(CELL, pex.subckt_pins(p.read_text(), CELL), include=p.resolve(), note=f"kit {CELL}, Magic C")


def row_deck(row_spice: Path, corner: spice.Corner, drop_stage: int | None = None, half: float = chains.HALF) -> str:
    """chains.chain_deck (static) with the ten gate instances replaced by the one extracted row.
    drop_stage (tests only): that gate's A left open instead of on the previous output."""
    from extraction.pex import subckt_pins
    dummy = GateModel(CELL, cell_pins(), text="", note="extracted kit row")
    deck = chains.chain_deck([dummy] * chains.N, corner, "static", half)
    pins = subckt_pins(row_spice.read_text(), ROW)
    net = {"VDD": "vch", "VSS": "0"}
    for k in range(1, chains.N + 1):
        net.update({f"g{k}_A": f"o{k - 1}" if k != drop_stage else "nc_a", f"g{k}_B": "vdd", f"g{k}_Y": f"o{k}"})
    missing = [p for p in pins if p not in net]
    if missing:
        raise ValueError(f"{row_spice}: {ROW}: no bench net for pins {missing}")
    lines = [ln for ln in deck.splitlines() if not ln.startswith("Xg")]
    k = next(i for i, ln in enumerate(lines) if ln.startswith(".tran"))
    blk = [f'.include "{row_spice.resolve()}"', "Xrow " + " ".join(net[p] for p in pins) + f" {ROW}"]
    return "\n".join(lines[:k] + blk + lines[k:]) + "\n"


def run_row(corner: str, row_spice: Path, out: Path = OUT, drop_stage=None) -> dict:
    c = spice.CORNERS[corner]
    r = chains.measure(None, c, "static", out / corner / ("row" if drop_stage is None else f"row_drop{drop_stage}"),
                       deck=lambda half: row_deck(row_spice, c, drop_stage, half))
    return dict(label=ROW_LABEL, style="static", corner=corner, note=f"extracted {ROW}", **r.__dict__)


def run_cell(corner: str, model: GateModel, out: Path = OUT) -> dict:
    r = chains.measure([model] * chains.N, spice.CORNERS[corner], "static", out / corner / "cell")
    return dict(label=CELL_LABEL, style="static", corner=corner, note=model.note, **r.__dict__)


def run(corners=("typ", "slow"), out: Path = OUT) -> tuple[list[dict], dict]:
    gds, cdl = build_row(out)
    so = signoff_row(gds, cdl, out / "signoff")
    p = extract_row(gds, cdl, out)
    m = cell_model(out)
    rows = []
    for c in corners:
        rows.append(run_cell(c, m, out))
        rows.append(run_row(c, p, out))
    return rows, dict(signoff=so, netlist=str(p.relative_to(ROOT)))


def section(info: dict) -> list[str]:
    so = info["signoff"]
    return ["## Kit chain extracted the same way", "",
            f"`{ROW_LABEL}`: ten {CELL} abutted in one row of the kit's GDS, extracted whole by Magic (C) "
            f"(`{info['netlist']}`; kit DRC {so['drc']} items, kit LVS {'match' if so['lvs'] else 'NO MATCH (' + str(so['lvs_reason']) + ')'}); "
            "the signal wires between the cells are joined in the bench, as in the DSL row below. "
            f"`{CELL_LABEL}`: the kit cell extracted alone, one model for the ten gates, as the DCVS chain above uses "
            "its one extracted cell. Both rows are in the results table; the equal-terms ratios: DCVS (cell extracted) "
            f"against `{CELL_LABEL}`, the DSL row against `{ROW_LABEL}`.", ""]
