"""Post-layout functional simulation of a routed block (flow/block.py calls run()):

1. the merged GDS flattened and extracted by Magic with parasitic capacitance (extraction/pex.py,
   the extraction the library is characterised on), pins in the block CDL's order;
2. ngspice at each corner (characterisation/spice.py: kit models, corner VDD and temperature):
   the input ports driven vector after vector (50 ps edges), every output port read at the end of
   each vector's period; a bit passes only beyond 80 % of VDD for 1 or below 20 % for 0;
3. the same vectors through the Verilog netlist with the library's Verilog models
   (views/lib/imslice.v) in iverilog: the reference.
Both are compared with the expected outputs written in the vector file, so a library hole (a cell
whose Verilog model is right but whose transistors cannot drive the next cell) fails here.

Vector file (tests/cases/<top>.vec):
    period_ns 4            # one vector every 4 ns
    inputs a b cin         # port names (buses by name, values as unsigned integers)
    outputs s cout
    3 5 0 : 8 0            # inputs : expected outputs
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from characterisation import spice  # noqa: E402
from extraction import pex  # noqa: E402

EDGE_NS = 0.05
# ngspice's default tolerances (reltol 1e-3) and the KLU solver: logic levels at the end of a
# vector need no more, and the block's matrix is large and sparse
SIM_OPTIONS = ".option reltol=1e-3 abstol=1e-12 vntol=1e-6 klu"
HI, LO = 0.8, 0.2


class SimError(RuntimeError):
    """Bad vector file or a tool that did not run; the message names the file."""


def read_vectors(path, ports):
    """-> (period_ns, [(input name, [bit names])], [(output name, [bit names])], [(ins, outs)])."""
    path = Path(path)
    widths = {}
    for p, _ in ports:
        m = re.match(r"(\w+)\[(\d+)\]$", p)
        name, bit = (m.group(1), int(m.group(2))) if m else (p, None)
        widths.setdefault(name, []).append(p if bit is not None else p)
    for k in widths:
        widths[k] = sorted(widths[k], key=lambda s: int(re.search(r"\[(\d+)\]", s).group(1)) if "[" in s else 0)
    period, ins, outs, rows = None, None, None, []
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        w = line.split()
        if w[0] == "period_ns":
            period = float(w[1])
        elif w[0] in ("inputs", "outputs"):
            bad = [x for x in w[1:] if x not in widths]
            if bad:
                raise SimError(f"{path}:{n}: ports {bad} are not ports of the netlist")
            lst = [(x, widths[x]) for x in w[1:]]
            if w[0] == "inputs":
                ins = lst
            else:
                outs = lst
        else:
            if ins is None or outs is None or ":" not in line:
                raise SimError(f"{path}:{n}: expected 'IN.. : OUT..' after the inputs and outputs lines")
            a, b = line.split(":")
            iv, ov = [int(x, 0) for x in a.split()], [int(x, 0) for x in b.split()]
            if len(iv) != len(ins) or len(ov) != len(outs):
                raise SimError(f"{path}:{n}: {len(iv)} inputs / {len(ov)} outputs, the header names "
                               f"{len(ins)} / {len(outs)}")
            rows.append((iv, ov))
    if period is None or not rows:
        raise SimError(f"{path}:0: needs period_ns and at least one vector")
    return period, ins, outs, rows


def bits_of(value, names):
    return {b: (value >> i) & 1 for i, b in enumerate(names)}


def node(port):
    return "p_" + re.sub(r"\W", "_", port)


def flatten(gds_hier, top, out):
    """Flat copy of the hierarchical merged GDS, cell labels dropped (the top labels name the nets)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds_hier))
    cell = ly.cell(top)
    for c in ly.each_cell():
        if c.cell_index() != cell.cell_index():
            for li in ly.layer_indexes():
                for s in list(c.shapes(li).each(kdb.Shapes.STexts)):
                    c.shapes(li).erase(s)
    cell.flatten(-1, True)
    for c in [c for c in ly.each_cell() if c.cell_index() != cell.cell_index()]:
        ly.delete_cell(c.cell_index())
    ly.write(str(out))
    return out


def deck(sub_path, top, pins, corner, period, ins, outs, rows):
    c = spice.CORNERS[corner]
    v = c.vdd
    T, e = period * 1e-9, EDGE_NS * 1e-9
    text = pex.cards(Path(sub_path).read_text())
    # SIM_OPTIONS after the header's: a whole block at the header's reltol 1e-4 took 4.3 min for 120 ns
    L = [spice.header(c, f"post-layout simulation of {top}"), SIM_OPTIONS, "\n".join(text), f"Vdd vdd 0 {v:g}"]
    bits_in = [b for _, names in ins for b in names]
    for b in bits_in:
        pts, prev = [], None
        for k, (iv, _) in enumerate(rows):
            val = {}
            for (name, names), x in zip(ins, iv):
                val.update(bits_of(x, names))
            lvl = v if val[b] else 0.0
            if prev is None:
                pts.append(f"0 {lvl:g}")
            elif lvl != prev:
                pts += [f"{k * T:.6g} {prev:g}", f"{k * T + e:.6g} {lvl:g}"]
            prev = lvl
        L.append(f"V{node(b)} {node(b)} 0 pwl({' '.join(pts)})")
    conn = {"VDD": "vdd", "VSS": "0", "VREF": "vref"}
    L.append("Xblk " + " ".join(conn.get(p, node(p)) for p in pins) + f" {top}")
    meas = []
    for k in range(len(rows)):
        for _, names in outs:
            for b in names:
                meas.append(f".meas tran v{k}_{node(b)} find v({node(b)}) at={(k + 0.95) * T:.6g}")
                if k:  # last crossing of VDD/2 in the vector's window: how long the outputs took to settle
                    meas.append(f".meas tran c{k}_{node(b)} when v({node(b)})={v / 2:g} cross=LAST "
                                f"from={k * T:.6g} to={(k + 0.95) * T:.6g}")
    L += [f".tran {min(10e-12, T / 200):.3g} {len(rows) * T:.6g}", *meas, ".end"]
    return "\n".join(L) + "\n"


def simulate(sub_path, top, pins, corner, period, ins, outs, rows, run_dir):
    d = deck(sub_path, top, pins, corner, period, ins, outs, rows)
    r = spice.run(d, run_dir, f"sim_{corner}")
    v = spice.CORNERS[corner].vdd
    mism, nodata = [], []
    for k, (iv, ov) in enumerate(rows):
        got, ok = [], True
        for (name, names), want in zip(outs, ov):
            val, known = 0, True
            for i, b in enumerate(names):
                x = r.meas.get(f"v{k}_{node(b)}".lower())
                if x is None:
                    nodata.append(b)
                    known = False
                    continue
                if x > HI * v:
                    val |= 1 << i
                elif x >= LO * v:
                    known = False  # neither level: a bit stuck between the rails
            got.append(val if known else "X")
            ok &= known and val == want
        if not ok:
            mism.append({"vector": k, "inputs": iv, "expected": ov, "got": got})
    settle = [r.meas.get(f"c{k}_{node(b)}".lower()) for k in range(1, len(rows)) for _, names in outs for b in names]
    settle = [(x - k * period * 1e-9) for x, k in zip(settle, [k for k in range(1, len(rows)) for _, ns in outs for _ in ns])
              if x is not None]
    passed = r.rc == 0 and not mism and not nodata
    reason = (f"{len(rows)} of {len(rows)} vectors right" if passed else
              f"ngspice exit {r.rc}" if r.rc != 0 else
              f"no value for {sorted(set(nodata))[:4]}" if nodata else
              f"{len(mism)} of {len(rows)} vectors wrong (first: inputs {mism[0]['inputs']} expected "
              f"{mism[0]['expected']} got {mism[0]['got']})")
    return {"passed": passed, "reason": reason, "mismatches": mism, "run_dir": str(run_dir),
            "settle_ns": round(max(settle) * 1e9, 3) if settle else None}


def reference(netlist, top, lib_v, period, ins, outs, rows, run_dir):
    """iverilog on the Verilog netlist with the library models: same vectors, same comparison."""
    if shutil.which("iverilog") is None:
        return {"passed": False, "reason": "iverilog not installed", "tool": "iverilog"}
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    T = period
    tb = ["`timescale 1ns/1ps", "module tb;"]
    for name, names in ins:
        tb.append(f"  reg [{len(names) - 1}:0] {name};")
    for name, names in outs:
        tb.append(f"  wire [{len(names) - 1}:0] {name};")
    conn = ", ".join(f".{n}({n})" for n, _ in ins + outs)
    tb.append(f"  {top} dut ({conn});")
    tb.append("  initial begin")
    for k, (iv, _) in enumerate(rows):
        tb.append("    " + " ".join(f"{n} = {x};" for (n, _), x in zip(ins, iv)) + f" #{T * 0.95:g};")
        tb.append(f'    $display("V {k} ' + " ".join("%0d" if True else "" for _ in outs) + '", '
                  + ", ".join(n for n, _ in outs) + f"); #{T * 0.05:g};")
    tb += ["    $finish;", "  end", "endmodule"]
    (run_dir / "tb.v").write_text("\n".join(tb) + "\n")
    p = subprocess.run(["iverilog", "-gspecify", "-o", str(run_dir / "sim"), str(lib_v), str(netlist),
                        str(run_dir / "tb.v")], capture_output=True, text=True)
    if p.returncode != 0:
        return {"passed": False, "reason": f"iverilog: {p.stderr.strip()[:200]}", "tool": "iverilog"}
    q = subprocess.run(["vvp", "-n", str(run_dir / "sim")], capture_output=True, text=True)
    (run_dir / "vvp.log").write_text(q.stdout + q.stderr)
    got = {}
    for line in q.stdout.splitlines():
        w = line.split()
        if w and w[0] == "V":
            got[int(w[1])] = [int(x) if x.isdigit() else "X" for x in w[2:]]
    mism = [{"vector": k, "inputs": iv, "expected": ov, "got": got.get(k)} for k, (iv, ov) in enumerate(rows)
            if got.get(k) != ov]
    reason = (f"{len(rows)} of {len(rows)} vectors right" if not mism else
              f"{len(mism)} of {len(rows)} vectors wrong (first: inputs {mism[0]['inputs']} expected "
              f"{mism[0]['expected']} got {mism[0]['got']})")
    return {"passed": not mism, "reason": reason, "mismatches": mism, "tool": "iverilog (views/lib/imslice.v models)"}


def run(gds_hier, top, ports, netlist, vec, out, corners, lib_v=None, log=print):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    period, ins, outs, rows = read_vectors(vec, ports)
    lib_v = Path(lib_v or Path(gds_hier).parent / "views" / "imslice.v")
    if not lib_v.is_file():
        lib_v = REPO / "views/lib/imslice.v"
    ref = reference(netlist, top, lib_v, period, ins, outs, rows, out / "iverilog")
    log(f"Verilog reference ({lib_v.name}): {ref['reason']}")
    flat = flatten(gds_hier, top, out / f"{top}_flat.gds")
    cdl = Path(gds_hier).parent / f"{top}.cdl"
    try:
        sub = pex.extract(flat, top, "magic", "C", cdl=cdl, out=out / f"{top}_pex.spice", run_dir=out / "magic")
    except pex.PexError as e:
        raise SimError(f"extraction of {flat} failed: {e}") from e
    pins = pex.subckt_pins(sub.read_text(), top)
    res = {"extraction": "Magic C (extraction/pex.py) of the flattened merged GDS", "n_vectors": len(rows),
           "period_ns": period, "reference": ref, "corners": {}}
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as ex:  # the corners side by side (one ngspice each)
        futs = {c: ex.submit(simulate, sub, top, pins, c, period, ins, outs, rows, out / c) for c in corners}
        for c in corners:
            res["corners"][c] = futs[c].result()
            log(f"post-layout simulation {c}: {res['corners'][c]['reason']}")
    return res
