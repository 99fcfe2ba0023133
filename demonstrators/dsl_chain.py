"""The ten-stage DSL NAND chain of the mission's step 5, as one abutted row, extracted whole.

Row (left to right, one flat GDS): endcap_left, tap, cmos2diff, dsl_nand2_x1 x 10 (a tap after
gates 2, 5 and 8: taps at most 80 columns apart), dsl_load, tap, endcap_right. The cells abut, so
VDD, VSS and the Metal3 VREF stripe (drawn across the whole row on the Vref track, as the block
flow does) are shared as drawn. The inter-cell signal wires (gate k's Y/Y_N to gate k+1's A/A_N,
B_N to VSS, B held high by its own load) are not drawn: they are joined in the bench, ideally. Each
cell's pin labels are renamed <stage>_<pin> so the extraction keeps them apart.

The row is signed off (kit DRC, kit LVS against the row CDL made from the cells' netlist-stage
CDLs) and extracted with Magic (C); the chain bench is chains.py's: input edges at T0 and T0 + HALF,
delay from gate 1's output to gate 9's (differential zero crossings, 8 gate delays), supply power in
both quiet states at DC (.op) and over the last QUIET of each HALF (5 ns after the edge). The row has
one supply: the power is the row's (cmos2diff, ten gates, dsl_load).
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from characterisation import spice  # noqa: E402
from characterisation.dsl_bench import MIN_SWING  # noqa: E402
from layout import write_gds as wg  # noqa: E402
from tech import tech  # noqa: E402

GATE = "dsl_nand2_x1"
N = 10
ROW = "dsl_chain_row"
RAILS = ("VDD", "VSS", "VREF")
OUT = spice.BUILD / "char" / "dsl_chain"
DATASHEET = ROOT / "reports/dsl_datasheet.json"
JSON = ROOT / "reports/dsl_chain.json"     # the numbers of the chain report's DSL section


def sequence() -> list[tuple[str, str]]:
    """(tag, cell) left to right."""
    seq = [("el", "endcap_left"), ("t0", "tap"), ("d", "cmos2diff")]
    for k in range(1, N + 1):
        seq.append((f"g{k}", GATE))
        if k in (2, 5, 8):
            seq.append((f"t{k}", "tap"))
    return seq + [("l", "dsl_load"), ("t11", "tap"), ("er", "endcap_right")]


def _cdl(cells_dir: Path, cell: str) -> tuple[list[str], list[str]]:
    pins, devs = [], []
    for line in (cells_dir / f"{cell}.cdl").read_text().splitlines():
        if line.startswith(".SUBCKT"):
            pins = line.split()[2:]
        elif line[:1] == "M":
            devs.append(line)
    return pins, devs


def build_row(cells_dir: Path, out: Path) -> tuple[Path, Path]:
    """Flat GDS and CDL of the row (see module doc)."""
    out.mkdir(parents=True, exist_ok=True)
    src = db.Layout()
    for cell in sorted({c for _, c in sequence()}):
        src.read(str(cells_dir / f"{cell}.gds"))
    ly = wg.new_layout()
    top = ly.create_cell(ROW)
    text_layers = {src.layer(*tech.layer(n)) for n in ("Metal1.text", "Metal2.text", "Metal3.text")}
    x = 0
    ports, lines = [], []
    for tag, name in sequence():
        c = src.cell(name)
        tr = db.Trans(x, 0)
        for li in src.layer_indexes():
            info = src.get_info(li)
            dst = ly.layer(info.layer, info.datatype)
            for sh in c.shapes(li).each():
                if sh.is_text():
                    t = sh.text.transformed(tr)
                    if t.string == "VREF":
                        continue            # one VREF label on the row stripe below
                    if t.string not in RAILS:
                        t.string = f"{tag}_{t.string}"
                    top.shapes(dst).insert(t)
                elif li not in text_layers:
                    top.shapes(dst).insert(sh.polygon.transformed(tr) if sh.is_polygon() else sh.box.transformed(tr))
        if (cells_dir / f"{name}.cdl").is_file():
            pins, devs = _cdl(cells_dir, name)
            ports += [f"{tag}_{p}" for p in pins if p not in RAILS]
            for d in devs:
                w = d.split()
                nets = [n if n in RAILS else f"{tag}_{n}" for n in w[1:5]]
                lines.append(" ".join([f"M{tag}_{w[0]}"] + nets + w[5:]))
        x += wg.cell_width(c)
    # the Vref stripe across the row (Metal3, track 6), with its pin and one label
    y = round(tech.track_y(int(tech.template("vref.track"))) * 1000)
    h = round(tech.rule("Mn.a") * 1000) // 2
    for lname in ("Metal3", "Metal3.pin"):
        top.shapes(ly.layer(*tech.layer(lname))).insert(db.Box(0, y - h, x, y + h))
    top.shapes(ly.layer(*tech.layer("Metal3.text"))).insert(db.Text("VREF", db.Trans(x // 2, y)))
    ports += ["VREF", "VDD", "VSS"]
    gds, cdl = out / f"{ROW}.gds", out / f"{ROW}.cdl"
    wg.save(ly, gds)
    cdl.write_text(f"* {ROW}: netlist-stage devices of every cell in the row (pins <stage>_<pin>)\n"
                   f".SUBCKT {ROW} {' '.join(ports)}\n" + "\n".join(lines) + "\n.ENDS\n")
    return gds, cdl


def signoff_row(gds: Path, cdl: Path, out: Path) -> dict:
    from signoff import common as so
    d = so.drc(gds.resolve(), ROW, (out / "drc").resolve())
    l_ = so.lvs(gds.resolve(), ROW, cdl.resolve(), (out / "lvs").resolve())
    return dict(drc=d.count if d.count >= 0 else None, drc_details=d.details, drc_pass=d.passed,
                lvs=l_.passed, lvs_reason=l_.reason)


def extract_row(gds: Path, cdl: Path, out: Path) -> Path:
    from extraction import pex
    p = pex.extract(gds, ROW, "magic", "C", cdl=cdl, out=out / f"{ROW}_magic_C.spice", run_dir=out / "magic_run")
    ok, why = pex.check_devices(p, cdl, ROW)
    if not ok:
        raise SystemExit(f"[dsl-chain] extracted row differs from its CDL: {why[:5]}")
    return p


def fastest_vref(corner: str, datasheet: Path = DATASHEET) -> float:
    w = next(w for w in json.loads(datasheet.read_text())["windows"] if w["cell"] == GATE and w["corner"] == corner)
    if w["fastest"] is None:
        raise SystemExit(f"[dsl-chain] {datasheet}: {GATE} works nowhere at {corner}")
    return w["fastest"]


def chain_deck(row_spice: Path, corner: spice.Corner, vref: float, with_load: bool = True) -> str:
    """chains.py's bench on the extracted row: the input pulses, gate k's A/A_N = gate k-1's Y/Y_N."""
    from demonstrators.chains import HALF, QUIET, SLEW, T0  # same bench as the static/DCVS chains
    from extraction.pex import subckt_pins
    v = corner.vdd
    pins = subckt_pins(row_spice.read_text(), ROW)
    net = {"VDD": "vdd", "VSS": "0", "VREF": "vref", "d_A": "in", "d_Y": "o0", "d_Y_N": "o0b"}
    for k in range(1, N + 1):
        net.update({f"g{k}_A": f"o{k - 1}", f"g{k}_A_N": f"o{k - 1}b", f"g{k}_B": f"bh{k}", f"g{k}_B_N": "0",
                    f"g{k}_Y": f"o{k}", f"g{k}_Y_N": f"o{k}b"})
    if with_load:
        net.update({"l_A": f"o{N}", "l_A_N": f"o{N}b", "l_Y": "z", "l_Y_N": "z_n"})
    else:   # planted fault: the end load's inputs left open (its cells still in the row)
        net.update({"l_A": "nc_la", "l_A_N": "nc_lan", "l_Y": "z", "l_Y_N": "z_n"})
    missing = [p for p in pins if p not in net]
    if missing:
        raise ValueError(f"{row_spice}: {ROW}: no bench net for pins {missing}")
    per = 2 * HALF
    deck = spice.header(corner, f"{N}-stage dsl NAND chain, extracted row, Vref {vref:g}")
    deck += f'.include "{row_spice.resolve()}"\n'
    deck += (f"Vdd vdd 0 {v:g}\nVref vref 0 {vref:g}\n"
             f"Vin in 0 pulse(0 {v:g} {T0:g} {SLEW:g} {SLEW:g} {HALF - SLEW:.4g} {per:.4g})\n")
    deck += "Xrow " + " ".join(net[p] for p in pins) + f" {ROW}\n"
    deck += f"Bd1 d1 0 V=v(o1)-v(o1b)\nBd9 d9 0 V=v(o9)-v(o9b)\nBd10 d10 0 V=v(o10)-v(o10b)\n"
    meas = []
    for name, td in (("td_fall", T0), ("td_rise", T0 + HALF)):
        meas.append(f".meas tran {name} trig v(d1) val=0 cross=1 td={td:.4g} targ v(d9) val=0 cross=1 td={td:.4g}")
    for k, t_end in (("a", T0 + HALF), ("b", T0 + 2 * HALF)):
        meas += [f".meas tran i_{k} avg i(vdd) from={t_end - QUIET:.4g} to={t_end - 0.01e-9:.4g}",
                 f".meas tran d9_{k} find v(d9) at={t_end - 0.01e-9:.4g}",
                 f".meas tran d10_{k} find v(d10) at={t_end - 0.01e-9:.4g}"]
    deck += f".tran 5p {T0 + 2 * HALF:.4g} 0 20p\n" + "\n".join(meas) + "\n"
    # DC: the two quiet states
    deck += ".control\nrun\n"
    for k, lvl in (("a", v), ("b", 0)):
        deck += f"alter Vin dc = {lvl:g}\nop\necho \"@dc {k}\"\nprint i(vdd) v(d9)\n"
    return deck + ".endc\n.end\n"


def measure(row_spice: Path, corner_name: str, vref: float, run_dir: Path, with_load: bool = True) -> dict:
    import re
    from demonstrators.chains import HALF
    c = spice.CORNERS[corner_name]
    r = spice.run(chain_deck(row_spice, c, vref, with_load), run_dir, "chain")
    tr, tf = r["td_rise"], r["td_fall"]
    ok_t = all(x is not None and 0 < x < HALF for x in (tr, tf))
    out = dict(corner=corner_name, vref=vref, td_rise=tr if ok_t else None, td_fall=tf if ok_t else None,
               td=(tr + tf) / 2 if ok_t else None)
    for k in ("a", "b"):
        i = r[f"i_{k}"]
        out[f"p5_{k}"] = None if i is None else -i * c.vdd
        out[f"d9_{k}"] = r[f"d9_{k}"]
        out[f"d10_{k}"] = r[f"d10_{k}"]
        m = re.search(rf"@dc {k}\n.*?^i\(vdd\)\s*=\s*([-+0-9.eE]+).*?^v\(d9\)\s*=\s*([-+0-9.eE]+)", r.log, re.S | re.M)
        out[f"pdc_{k}"] = -float(m.group(1)) * c.vdd if m else None
        out[f"d9dc_{k}"] = float(m.group(2)) if m else None
    # gate 9 follows the input (8 inversions from gate 1, which inverts): state a (input high) -> d9 < 0
    bad = []
    if not ok_t:
        bad.append("no delay: gate 9's pair does not cross after both edges")
    for k, sign in (("a", -1), ("b", 1)):
        for g, sg in ((9, sign), (10, -sign)):   # gate 10's pair needs the end load
            d = out[f"d{g}_{k}"]
            if d is None or d * sg < MIN_SWING:
                bad.append(f"swing: gate {g} pair {d if d is None else round(d, 3)} V in state {k} "
                           f"(needs {sg * MIN_SWING:+} V)")
    out["problems"] = bad
    out["ok"] = r.rc == 0 and not bad
    return out


def run(cells_dir: Path = ROOT / "build/cells", corners=("typ", "slow"), extra_vrefs=True, out: Path = OUT) -> dict:
    """Build, sign off and extract the row; the chain at each corner's fastest Vref (and at VDD)."""
    gds, cdl = build_row(cells_dir, out)
    so = signoff_row(gds, cdl, out / "signoff")
    p = extract_row(gds, cdl, out)
    rows = []
    for c in corners:
        vrs = [fastest_vref(c)] + ([spice.CORNERS[c].vdd] if extra_vrefs else [])
        for vr in vrs:
            rows.append(dict(fastest=vr == vrs[0], **measure(p, c, vr, out / c / f"v{vr:.3f}")))
    from extraction.pex import extractor_of
    return dict(row=ROW, cells=[c for _, c in sequence()], signoff=so, netlist=str(p.relative_to(ROOT)),
                extractor=extractor_of(p), rows=rows)


def section(data: dict, others: list[dict] = ()) -> list[str]:
    """Markdown for the chain report; `others`: chains.py's rows (static, DCVS) for the ratios."""
    from demonstrators.chains import ns, scaled, v3
    so = data["signoff"]
    nw = scaled(1e6)   # uW
    L = ["## DSL chain: one abutted row, extracted whole", "",
         f"`{data['row']}`: " + ", ".join(data["cells"]) + ". VDD, VSS and the Metal3 VREF stripe are shared "
         "as drawn; the inter-cell signal wires are joined in the bench (not drawn, no wire parasitics). "
         f"Kit DRC {so['drc']} items, kit LVS {'match' if so['lvs'] else 'NO MATCH (' + so['lvs_reason'] + ')'}; "
         f"netlist `{data['netlist']}` ({data['extractor']}). Same bench as above: input edges 5 ns apart, "
         "t_d from gate 1's output to gate 9's (differential zero crossings), B held high (B_N to VSS). "
         "Vref: the datasheet's fastest for dsl_nand2_x1 at that corner (reports/dsl_datasheet.md), and VDD.", "",
         "Power: the row's one supply (cmos2diff + ten gates + dsl_load), in both quiet states: at DC (.op) "
         "and averaged over the last 1 ns of each 5 ns state (as the static and DCVS chains).", "",
         "| corner | Vref (V) | t_d (ns) | t_d rise | t_d fall | P DC, input high (uW) | P DC, input low (uW) | "
         "P 4-5 ns after the edge, high (uW) | same, low (uW) | gate 9 / gate 10 pair, input high (V) | ok |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in data["rows"]:
        L.append(f"| {r['corner']} | {r['vref']:.2f}{' (fastest)' if r['fastest'] else ''} | {ns(r['td'])} | "
                 f"{ns(r['td_rise'])} | {ns(r['td_fall'])} | {nw(r['pdc_a'])} | {nw(r['pdc_b'])} | "
                 f"{nw(r['p5_a'])} | {nw(r['p5_b'])} | "
                 f"{v3(r['d9_a'])} / {v3(r['d10_a'])} | "
                 f"{'yes' if r['ok'] else 'NO: ' + '; '.join(r['problems'])} |")
    L.append("")
    for r in data["rows"]:
        if not r["fastest"] or r["td"] is None:
            continue
        # the kit chain on equal terms when it is there (demonstrators/kit_chain.py: one abutted row, Magic C)
        kit = next((x["label"] for x in others if x["label"] == "sg13g2_nand2_1 row (Magic C)"), "sg13g2_nand2_1")
        ref = {o["style"]: o for o in others if o["corner"] == r["corner"] and o["td"]
               and o["label"] in (kit,) + tuple(x["label"] for x in others if x["style"] == "dcvs")}
        parts = [f"{st} {ref[st]['label']} {ref[st]['td'] * 1e9:.3f} ns ({r['td'] / ref[st]['td']:.2f} x)"
                 for st in ("static", "dcvs") if st in ref]
        p5 = (r["p5_a"] + r["p5_b"]) / 2
        pdc = (r["pdc_a"] + r["pdc_b"]) / 2
        L.append(f"- {r['corner']}, Vref {r['vref']:.2f} V: DSL t_d {r['td'] * 1e9:.3f} ns against " + ", ".join(parts)
                 + f". Its power 4-5 ns after an edge is {p5 / pdc:.0f} times its DC power.")
    return L + [""]
