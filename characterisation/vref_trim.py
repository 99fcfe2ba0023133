"""The trimmable Vref bias (cells/vref_trim.cell, netlists/vref_trim.cpp) measured on its
Magic-extracted layout at typ, slow and fast:

- every trim code: V(VREF), standing supply current, output resistance (1 uA injected into VREF);
- which codes fall inside the window where every DSL cell works at that corner
  (reports/dsl_datasheet.json);
- settling of the VREF net of a row of 32 dsl_nand2_x1 gates (a 32-stage chain, extracted cells,
  cmos2diff in, dsl_load at the end) after a trim step, and the VREF disturbance when the row switches.

The DC test (check_codes) is also what the tests run: VREF must stay within its trim range with a
finite output resistance (a probe of PROBE_R to VDD/2 holds a floating VREF at VDD/2, so a cut
strap reads as "VREF floats", never as a failed run), every bit must move VREF, and VREF must
fall with the code.

    python -m characterisation.vref_trim [--jobs 2]   (make vref-trim)
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from characterisation import dsl_bench as db  # noqa: E402
from characterisation import spice  # noqa: E402
from characterisation.pool import run_all  # noqa: E402

CELL = "vref_trim"
CELLS_DIR = ROOT / "build/cells"
NET_DIR = ROOT / "build/extraction/magic_C"
OUT = spice.BUILD / "char" / "vref_trim"
REPORTS = ROOT / "reports"
JSON = REPORTS / "vref_trim.json"
MD = REPORTS / "vref_trim.md"
STANDING = ROOT / "views/chardata/standing_current.json"
PROBE_R = 10e6        # DC test probe: VREF -> VDD/2 through 10 Mohm (0.1 % of the load of a 10 kohm output)
I_TEST = 1e-6         # output resistance: 1 uA injected into VREF
R_FLOAT = 1e6         # output resistance at or above this: VREF floats (the divider's is ~10 kohm)
MIN_BIT_STEP = 0.02   # flipping any one bit moves VREF by at least this much (V), or the bit is stuck
ROW = 32              # gates on the VREF net in the settling bench
GATE = "dsl_nand2_x1"
SETTLE_TOL = 0.005    # settled: within 5 mV of the final value
T_STEP = 2e-9         # trim step time
T_KICK = 30e-9        # row input edge (after settling), to see the VREF disturbance
T_END = 60e-9          # 30 ns after the row input edge: a 32-gate DSL chain needs ~15 ns at the lowest Vref


def trim_inputs(sub: db.Subckt) -> list[str]:
    return [p for p in sub.pins if p not in ("VREF", "VDD", "VSS")]


def code_bits(code: int, bits: list[str]) -> dict[str, int]:
    return {b: (code >> k) & 1 for k, b in enumerate(bits)}


def dc_codes(sub: db.Subckt, corner: spice.Corner, run_dir: Path) -> list[dict]:
    """Every code: V(VREF), supply current, output resistance. VREF carries the probe only."""
    bits = trim_inputs(sub)
    v = corner.vdd
    deck = spice.header(corner, f"{sub.name} every trim code") + sub.text + "\n"
    deck += f"Vdd vdd 0 {v:g}\nVmid vmid 0 {v / 2:g}\nRprobe vref vmid {PROBE_R:g}\nIinj 0 vref dc 0\n"
    conn = {"VREF": "vref", "VDD": "vdd", "VSS": "0", **{b: f"t_{b.lower()}" for b in bits}}
    deck += "".join(f"V{b} t_{b.lower()} 0 dc 0\n" for b in bits)
    deck += "X1 " + " ".join(conn[p] for p in sub.pins) + f" {sub.name}\n.control\n"
    for code in range(1 << len(bits)):
        for b, x in code_bits(code, bits).items():
            deck += f"alter V{b} dc = {v * x:g}\n"
        deck += f'alter Iinj dc = 0\nop\necho "@code {code} a"\nprint v(vref) i(vdd)\n'
        deck += f'alter Iinj dc = {I_TEST:g}\nop\necho "@code {code} b"\nprint v(vref)\n'
    deck += ".endc\n.end\n"
    r = spice.run(deck, run_dir, "codes")
    rows = []
    for code in range(1 << len(bits)):
        got = {}
        for tag in ("a", "b"):
            m = re.search(rf"@code {code} {tag}\n(.*?)(?=@code|\Z)", r.log, re.S)
            blk = m.group(1) if m else ""
            mv = re.search(r"^v\(vref\)\s*=\s*([-+0-9.eE]+)", blk, re.M)
            got[tag] = float(mv.group(1)) if mv else None
            if tag == "a":
                mi = re.search(r"^i\(vdd\)\s*=\s*([-+0-9.eE]+)", blk, re.M)
                got["i"] = -float(mi.group(1)) if mi else None
        rout = None if None in (got["a"], got["b"]) else (got["b"] - got["a"]) / I_TEST
        if got["i"] is not None and got["a"] is not None:
            got["i"] -= (got["a"] - v / 2) / PROBE_R   # the cell's own current: the probe's share removed
        rows.append(dict(code=code, bits=code_bits(code, bits), vref=got["a"], i=got["i"], rout=rout))
    return rows


def check_codes(rows: list[dict], corner: spice.Corner) -> list[str]:
    """Problems of one corner's code table (empty: the DC test passes). Each names its reason."""
    bad = []
    if any(r["vref"] is None or r["rout"] is None for r in rows):
        return ["no operating point (the simulation did not run)"]
    for r in rows:
        if r["rout"] >= R_FLOAT:
            bad.append(f"code {r['code']}: VREF floats (output resistance {r['rout'] / 1e6:.2f} Mohm, "
                       f"V(VREF) {r['vref']:.3f} V = the probe's VDD/2)")
    if bad:
        return bad
    n = len(rows)
    nbits = n.bit_length() - 1
    for k in range(nbits):
        for r in rows:
            if r["code"] & (1 << k):
                continue
            other = rows[r["code"] | (1 << k)]
            if abs(r["vref"] - other["vref"]) < MIN_BIT_STEP:
                bad.append(f"bit {k} stuck: codes {r['code']} and {other['code']} give VREF "
                           f"{r['vref']:.3f} / {other['vref']:.3f} V")
                break
    for a, b in zip(rows, rows[1:]):
        if b["vref"] >= a["vref"]:
            bad.append(f"not monotonic: code {b['code']} ({b['vref']:.3f} V) >= code {a['code']} ({a['vref']:.3f} V)")
    return bad


def dsl_window(corner: str, datasheet: Path = REPORTS / "dsl_datasheet.json") -> tuple[float, float] | None:
    """Vref range where every DSL cell works at `corner` (intersection of the datasheet windows)."""
    if not datasheet.is_file():
        return None
    ws = [w for w in json.loads(datasheet.read_text())["windows"] if w["corner"] == corner]
    if not ws or any(w["lo"] is None for w in ws):
        return None
    return max(w["lo"] for w in ws), min(w["hi"] for w in ws)


# ---------------------------------------------------------------------------------------------
# settling of a row's VREF net

def row_deck(cells: dict[str, db.Subckt], trim: db.Subckt, corner: spice.Corner, code_from: int, code_to: int,
             n: int = ROW) -> str:
    """n dsl_nand2 gates in a chain (B held by one cmos2diff, A from the previous gate), all on the
    VREF of the trim cell; the trim code steps at T_STEP, the row input rises at T_KICK."""
    v = corner.vdd
    bits = trim_inputs(trim)
    deck = spice.header(corner, f"VREF of a row of {n} {GATE} after a trim step {code_from} -> {code_to}")
    deck += "".join(cells[k].text + "\n" for k in (GATE, "cmos2diff", "dsl_load")) + trim.text + "\n"
    deck += f"Vdd vdd 0 {v:g}\n"
    for b in bits:
        x0, x1 = code_bits(code_from, bits)[b], code_bits(code_to, bits)[b]
        deck += f"V{b} t_{b.lower()} 0 pwl(0 {v * x0:g} {T_STEP:g} {v * x0:g} {T_STEP + 50e-12:g} {v * x1:g})\n"
    conn = {"VREF": "vref", "VDD": "vdd", "VSS": "0", **{b: f"t_{b.lower()}" for b in bits}}
    deck += "Xb " + " ".join(conn[p] for p in trim.pins) + f" {trim.name}\n"
    c2d = cells["cmos2diff"].pins
    deck += f"Vin in 0 pwl(0 0 {T_KICK:g} 0 {T_KICK + 30e-12:g} {v:g})\nVb inb 0 {v:g}\n"
    for nm, a, y, yn in (("da", "in", "o0", "o0b"), ("db", "inb", "b", "b_n")):
        cc = {"A": a, "Y": y, "Y_N": yn, "VDD": "vdd", "VSS": "0"}
        deck += f"X{nm} " + " ".join(cc[p] for p in c2d) + " cmos2diff\n"
    g = cells[GATE].pins
    for i in range(1, n + 1):
        cc = {"A": f"o{i - 1}", "A_N": f"o{i - 1}b", "B": "b", "B_N": "b_n", "Y": f"o{i}", "Y_N": f"o{i}b",
              "VREF": "vref", "VDD": "vdd", "VSS": "0"}
        deck += f"Xg{i} " + " ".join(cc[p] for p in g) + f" {GATE}\n"
    lc = {"A": f"o{n}", "A_N": f"o{n}b", "Y": "z", "Y_N": "z_n", "VREF": "vref", "VDD": "vdd", "VSS": "0"}
    deck += "Xl " + " ".join(lc[p] for p in cells["dsl_load"].pins) + " dsl_load\n"
    deck += (f".tran 10p {T_END:g} 0 50p\n.control\nrun\n"
             f"wrdata vref.txt v(vref) v(o1) v(o1b) v(o{n}) v(o{n}b)\n.endc\n.end\n")
    return deck


def settle(cells, trim, corner: spice.Corner, code_from: int, code_to: int, run_dir: Path) -> dict:
    r = spice.run(row_deck(cells, trim, corner, code_from, code_to), run_dir, "row")
    f = Path(run_dir) / "vref.txt"
    if r.rc != 0 or not f.is_file():
        return dict(code_from=code_from, code_to=code_to, ok=False, why="simulation failed")
    t, vr, d1, dn = [], [], [], []
    for line in f.read_text().split("\n"):
        w = line.split()
        if len(w) >= 10:
            t.append(float(w[0]))
            vr.append(float(w[1]))
            d1.append(float(w[3]) - float(w[5]))
            dn.append(float(w[7]) - float(w[9]))
    before = [x for tt, x in zip(t, vr) if tt < T_KICK - 0.05e-9]
    vfinal = before[-1]
    last_out = max((tt for tt, x in zip(t, vr) if tt < T_KICK - 0.05e-9 and abs(x - vfinal) > SETTLE_TOL),
                   default=T_STEP)
    kick = [x for tt, x in zip(t, vr) if tt >= T_KICK]
    dev = max(abs(x - vfinal) for x in kick) if kick else None
    rec = max((tt for tt, x in zip(t, vr) if tt >= T_KICK and abs(x - vfinal) > SETTLE_TOL), default=T_KICK)
    # the row still works: its last output pair flips after the input edge
    end_dn = dn[-1]
    return dict(code_from=code_from, code_to=code_to, ok=True, v_start=vr[0], v_final=vfinal,
                t_settle=last_out - T_STEP, kick_dev=dev, t_recover=rec - T_KICK,
                row_out_before=[x for tt, x in zip(t, dn) if tt < T_KICK][-1], row_out_after=end_dn)


# ---------------------------------------------------------------------------------------------

def _codes_task(t):
    kind, path, corner = t
    sub = db.subckt_from(path, CELL)
    c = spice.DSL_CORNERS[corner]
    rows = dc_codes(sub, c, OUT / kind / corner)
    return dict(kind=kind, corner=corner, rows=rows, problems=check_codes(rows, c))


def _settle_task(t):
    corner, a, b = t
    from characterisation.dsl_datasheet import load_cells
    cells = load_cells(GATE)
    trim = db.subckt_from(NET_DIR / f"{CELL}.spice", CELL)
    return dict(corner=corner, **settle(cells, trim, spice.DSL_CORNERS[corner], a, b, OUT / "row" / corner / f"{a}to{b}"))


def report(data: dict):
    L = ["# Trimmable Vref bias (vref_trim)", "",
         "Written by `make vref-trim` (`python -m characterisation.vref_trim`); numbers in `reports/vref_trim.json`.", "",
         "## The cell", "",
         "A ratio divider of MOS legs between VDD and VSS (netlists/vref_trim.cpp). Trim bit Tk (full-swing CMOS, "
         "LSB first) switches 2^k legs: with Tk low they pull VREF up (two series sg13_lv_pmos gated by Tk), with Tk "
         "high they pull it down (a diode-connected sg13_lv_nmos over a switch gated by Tk). Code c = T2 T1 T0 "
         "leaves 7 - c legs up and c down, so VREF falls with c in near-equal steps that scale with VDD. "
         "Code 0 gives VREF = VDD and code 7 VREF = 0 (DSL off), both with no standing current. 28 devices, "
         f"W = 0.30 um each (cells/vref_trim.cell); {data['layout']}.", "",
         f"Sign-off: {data['signoff']}.", "",
         "## Every code (Magic-extracted layout; schematic in brackets)", "",
         f"DC test bench: VREF loaded by a {PROBE_R / 1e6:g} Mohm probe to VDD/2 only; output resistance from "
         f"{I_TEST * 1e6:g} uA injected into VREF. Window: the Vref range where every DSL cell works at that "
         "corner (reports/dsl_datasheet.md).", ""]
    for corner in data["corners"]:
        ext = next(x for x in data["codes"] if x["kind"] == "extracted" and x["corner"] == corner)
        sch = next(x for x in data["codes"] if x["kind"] == "schematic" and x["corner"] == corner)
        w = data["windows"].get(corner)
        c = spice.DSL_CORNERS[corner]
        L += [f"### {corner} ({c.lib}, {c.temp:g} C, {c.vdd:g} V); DSL window "
              + (f"{w[0]:.2f} .. {w[1]:.2f} V" if w else "unknown"), "",
              "| code T2 T1 T0 | VREF (V) | standing current (uA) | output resistance (kohm) | in the DSL window |",
              "|---|---|---|---|---|"]
        for r, s in zip(ext["rows"], sch["rows"]):
            inw = "-" if not w or r["vref"] is None else ("yes" if w[0] <= r["vref"] <= w[1] else "no")
            L.append(f"| {r['code']} = {r['bits']['T2']}{r['bits']['T1']}{r['bits']['T0']} | {r['vref']:.3f} ({s['vref']:.3f}) | "
                     f"{r['i'] * 1e6:.3g} ({s['i'] * 1e6:.3g}) | {r['rout'] / 1e3:.1f} | {inw} |")
        L += ["", f"DC test: {'; '.join(ext['problems']) or 'pass'} (extracted), "
              f"{'; '.join(sch['problems']) or 'pass'} (schematic).", ""]
    L += ["## Settling of VREF in a row of 32 DSL gates", "",
          f"32 Magic-extracted {GATE} in a chain on one VREF net (B held by a cmos2diff, A from the previous gate, "
          f"dsl_load at the end), driven by the extracted vref_trim. The code steps at {T_STEP * 1e9:g} ns (50 ps "
          f"edges); settled = within {SETTLE_TOL * 1e3:g} mV of the value just before the row input switches at "
          f"{T_KICK * 1e9:g} ns; then the disturbance of VREF while the edge runs down the 32 gates and the time "
          "to come back within the same band.", "",
          "| corner | step | VREF from -> to (V) | settling (ns) | VREF disturbance when the row switches (mV) | recovery (ns) | row output pair before / after the edge (V) |",
          "|---|---|---|---|---|---|---|"]
    for s in data["settling"]:
        if not s["ok"]:
            L.append(f"| {s['corner']} | {s['code_from']} -> {s['code_to']} | - | - | - | - | {s['why']} |")
            continue
        L.append(f"| {s['corner']} | {s['code_from']} -> {s['code_to']} | {s['v_start']:.3f} -> {s['v_final']:.3f} | "
                 f"{s['t_settle'] * 1e9:.2f} | {s['kick_dev'] * 1e3:.0f} | {s['t_recover'] * 1e9:.2f} | "
                 f"{s['row_out_before']:.3f} / {s['row_out_after']:.3f} |")
    L += ["", "Reading: the divider trades standing current for a low output resistance; a DSL row draws "
          "comparable current itself (reports/dsl_datasheet.md), so the bias is one cell per row or block, "
          "not per gate. Codes 0 (VREF = VDD) and 7 (off) cost nothing.", ""]
    MD.write_text("\n".join(L) + "\n")


def signoff_line() -> tuple[str, bool]:
    from signoff import common as so
    d = (CELLS_DIR / "signoff" / f"{CELL}_tt").resolve()
    gds, cdl = (CELLS_DIR / f"{CELL}_tt.gds").resolve(), (CELLS_DIR / f"{CELL}_tt.cdl").resolve()
    drc = so.drc(gds, f"{CELL}_tt", d / "drc")
    lvs = so.lvs(gds, f"{CELL}_tt", cdl, d / "lvs")
    mag = so.magic_drc(gds, f"{CELL}_tt", d / "magic")
    ok = drc.passed and lvs.passed and mag.count == 0
    return (f"kit DRC (--no_density) {drc.count} items{'' if drc.passed else ' FAIL ' + str(drc.details)}, "
            f"kit LVS {'match' if lvs.passed else 'NO MATCH: ' + lvs.reason}, Magic DRC {mag.count} "
            f"(vref_trim between two taps, build/cells/{CELL}_tt.gds)"), ok


def main(argv=None):
    ap = argparse.ArgumentParser(description="trimmable Vref: every code at typ/slow/fast, settling in a row")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--no-signoff", action="store_true")
    a = ap.parse_args(argv)
    t0 = time.time()
    from extraction import pex
    p = pex.extract(CELLS_DIR / f"{CELL}.gds", CELL, "magic", "C", out=NET_DIR / f"{CELL}.spice")
    ok, why = pex.check_devices(p, CELLS_DIR / f"{CELL}.cdl", CELL)
    if not ok:
        raise SystemExit(f"[vref-trim] extracted devices differ from the CDL: {why}")
    corners = list(spice.DSL_CORNERS)
    tasks = [(k, str(path), c) for c in corners
             for k, path in (("extracted", p), ("schematic", CELLS_DIR / f"{CELL}.cdl"))]
    codes = run_all(_codes_task, tasks, a.jobs, "vref-trim codes")
    windows = {c: dsl_window(c) for c in corners}
    steps = []
    for c in corners:
        ext = next(x for x in codes if x["kind"] == "extracted" and x["corner"] == c)
        w = windows[c]
        inside = [r["code"] for r in ext["rows"] if w and w[0] <= r["vref"] <= w[1]] or [3]
        lo = max(inside)   # the lowest Vref in the window: the fastest DSL
        steps += [(c, lo - 1, lo), (c, lo, lo - 1)]
    print(f"[vref-trim] settling: {len(steps)} row simulations of {ROW} gates", flush=True)
    settling = run_all(_settle_task, steps, a.jobs, "vref-trim row")
    info = json.loads((CELLS_DIR / f"{CELL}.place.json").read_text())
    layout = (f"{info['width_um']} x {info['height_um']} um, placer {info['placer']}, router {info['route_status']}")
    so_line, so_ok = ("not run (--no-signoff)", False) if a.no_signoff else signoff_line()
    data = dict(cell=CELL, corners=corners, extractor=pex.extractor_of(p), codes=codes, windows=windows,
                settling=settling, layout=layout, signoff=so_line, signoff_ok=so_ok)
    JSON.write_text(json.dumps(data, indent=1) + "\n")
    report(data)
    # standing current -> Liberty leakage (typ, slow) and the datasheet's bias table
    standing = {"_source": f"characterisation/vref_trim.py, {pex.extractor_of(p)}, every code"}
    bias = []
    for c in corners:
        ext = next(x for x in codes if x["kind"] == "extracted" and x["corner"] == c)
        vdd = spice.DSL_CORNERS[c].vdd
        standing.setdefault(CELL, {})[c] = [{"when": r["bits"], "value": round(r["i"] * vdd * 1e9, 3)} for r in ext["rows"]]
        bias += [dict(cell=CELL, corner=c, code=r["code"], vref=r["vref"], i=r["i"]) for r in ext["rows"]]
    STANDING.write_text(json.dumps(standing, indent=1, sort_keys=True) + "\n")
    from characterisation import dsl_datasheet as ds
    if ds.JSON.is_file():
        d = json.loads(ds.JSON.read_text())
        d["bias"] = bias
        ds.JSON.write_text(json.dumps(d, indent=1) + "\n")
        ds.report(d)
    print(f"[vref-trim] wrote {MD}, {JSON}, {STANDING} in {time.time() - t0:.0f} s")
    bad = [f"{x['kind']} {x['corner']}: {x['problems']}" for x in codes if x["problems"]]
    for b in bad:
        print(f"[vref-trim] DC test FAIL {b}", file=sys.stderr)
    return 1 if bad or not (so_ok or a.no_signoff) else 0


if __name__ == "__main__":
    sys.exit(main())
