"""Every logic cell simulated after extraction, at typ and slow, against its Verilog model (issue 14).

The expected outputs come from the committed Verilog (views/lib/imslice.v) run by iverilog, never
from a Python spec. The transistor netlist is the cell's Magic extraction (C) from build/cells.
  * DCVS cells: every input vector, each seen after two different predecessors (all vectors in
    order, then in reverse); Y and Y_N must equal the model's and sit within 10 % of their rails.
  * DSL cells: cmos2diff -> gate -> dsl_load -> diff2cmos, every cell of the chain extracted, at the
    lowest Vref the cells are stated to work at (0.70 V typ, 0.65 V slow; reports/layout.md) and at
    VDD: the logic output equals the model and the DSL pair is apart by the stated swing.
Planted faults: the Verilog model of one cell changed (the mismatch names the cell and the vector),
and the extracted Y / Y_N swapped (every vector fails, named).
"""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from characterisation import spice  # noqa: E402
from extraction import pex  # noqa: E402
from netlists import dc_bench  # noqa: E402
from signoff import reference as ref  # noqa: E402

BUILT = ROOT / "build/cells"
OUT = ROOT / "build/test_postlayout"
VERILOG = ROOT / "views/lib/imslice.v"
DESC = {f.stem: ref.read_cell(f) for f in sorted((ROOT / "cells").glob("*.cell"))}
DCVS = [n for n, d in DESC.items() if d["style"] == "dcvs"]
DSL = [n for n, d in DESC.items() if d["style"] == "dsl"]
INTERFACE = ["cmos2diff", "dsl_load", "diff2cmos"]
VREF_STATED = {"typ": 0.70, "slow": 0.65}
WINDOW = 2e-9
SLEW = 30e-12


def vectors(inputs):
    return [{x: (k >> (len(inputs) - 1 - i)) & 1 for i, x in enumerate(inputs)} for k in range(1 << len(inputs))]


def verilog_truth(cells, verilog=VERILOG, run_dir=OUT / "iverilog"):
    """{cell: {bits tuple: (Y, Y_N)}} from the Verilog models, with complementary input pairs."""
    run_dir.mkdir(parents=True, exist_ok=True)
    tb = ["`timescale 1ns/1ps", "module tb;"]
    body = []
    for k, c in enumerate(cells):
        ins = DESC[c]["inputs"]
        tb.append(f"  reg [{len(ins) - 1}:0] v{k}; wire y{k}, yn{k};")
        conn = ", ".join(f".{x}(v{k}[{len(ins) - 1 - i}]), .{x}_N(~v{k}[{len(ins) - 1 - i}])" for i, x in enumerate(ins))
        tb.append(f"  {c} u{k} ({conn}, .Y(y{k}), .Y_N(yn{k}));")
        for j in range(1 << len(ins)):
            body.append(f"    v{k} = {j}; #5; $display(\"T {c} %b %b %b\", v{k}, y{k}, yn{k});")
    tb += ["  initial begin"] + body + ["    $finish;", "  end", "endmodule"]
    (run_dir / "tb.v").write_text("\n".join(tb) + "\n")
    subprocess.run(["iverilog", "-o", str(run_dir / "sim"), str(verilog), str(run_dir / "tb.v")], check=True,
                   capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(run_dir / "sim")], capture_output=True, text=True, check=True).stdout
    truth = {}
    for c, bits, y, yn in re.findall(r"^T (\S+) ([01]+) (\S) (\S)$", out, re.M):
        truth.setdefault(c, {})[tuple(int(b) for b in bits)] = (y, yn)
    missing = [c for c in cells if len(truth.get(c, {})) != 1 << len(DESC[c]["inputs"])]
    assert not missing, f"the Verilog model gave no full table for {missing}"
    return truth


@pytest.fixture(scope="session")
def extracted():
    names = DCVS + DSL + INTERFACE
    missing = [n for n in names if not (BUILT / f"{n}.gds").is_file()]
    assert not missing, f"build/cells lacks {missing}: run `make cells`"

    def one(n):
        return n, pex.extract(BUILT / f"{n}.gds", n, "magic", "C", out=OUT / "pex" / f"{n}.spice",
                              run_dir=OUT / "pex" / f"run_{n}")
    with ThreadPoolExecutor(2) as ex:
        return dict(ex.map(one, names))


@pytest.fixture(scope="session")
def truth():
    return verilog_truth(DCVS + DSL)


def dcvs_sim(netlist, cell, corner, run_dir):
    """{bits: (V(Y), V(Y_N)) at the end of the window} over every vector, forwards then backwards."""
    c = spice.CORNERS[corner]
    ins = DESC[cell]["inputs"]
    seq = vectors(ins) + vectors(ins)[::-1]
    text = Path(netlist).read_text()
    pins = dc_bench.pins_of(text.replace(".subckt", ".SUBCKT"), cell)
    src = []
    for x in ins:
        for comp in (0, 1):
            lv = [c.vdd * (v[x] ^ comp) for v in seq]
            pts = [f"0 {lv[0]:g}"] + [f"{k * WINDOW + SLEW:.4g} {l:g} {(k + 1) * WINDOW:.4g} {l:g}"
                                      for k, l in enumerate(lv)]
            src.append(f"V{x}{'_N' if comp else ''} {x.lower()}{'_n' if comp else ''} 0 pwl({' '.join(pts)})")
    conn = {x: x.lower() for x in ins} | {x + "_N": x.lower() + "_n" for x in ins}
    conn |= {"Y": "y", "Y_N": "y_n", "VDD": "vdd", "VSS": "0"}
    meas = [f".meas tran y{k} find v(y) at={(k + 1) * WINDOW - 50e-12:.4g}\n"
            f".meas tran yn{k} find v(y_n) at={(k + 1) * WINDOW - 50e-12:.4g}" for k in range(len(seq))]
    deck = (spice.header(c, f"{cell} post-layout against Verilog") + text + "\n"
            + f"Vdd vdd 0 {c.vdd:g}\n" + "\n".join(src) + "\n"
            + "Xdut " + " ".join(conn[p] for p in pins) + f" {cell}\n"
            + "Cy y 0 2f\nCyn y_n 0 2f\n"
            + f".tran 5p {len(seq) * WINDOW:.4g}\n" + "\n".join(meas) + "\n.end\n")
    r = spice.run(deck, run_dir, "post")
    assert r.rc == 0, f"{cell} {corner}: ngspice exit {r.rc}: {r.log[-1500:]}"
    return [(tuple(v[x] for x in ins), r[f"y{k}"], r[f"yn{k}"]) for k, v in enumerate(seq)]


def dcvs_mismatches(rows, table, vdd):
    bad = []
    for bits, y, yn in rows:
        want = table[bits]
        if y is None or yn is None:
            bad.append(f"vector {bits}: no value")
            continue
        got = tuple("1" if v >= 0.9 * vdd else "0" if v <= 0.1 * vdd else "x" for v in (y, yn))
        if got != want:
            bad.append(f"vector {bits}: Y/Y_N {y:.3f}/{yn:.3f} V, Verilog says {want[0]}/{want[1]}")
    return bad


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("cell", DCVS)
def test_dcvs_cell_after_extraction_matches_verilog(extracted, truth, cell, corner):
    rows = dcvs_sim(extracted[cell], cell, corner, OUT / "sim" / f"{cell}_{corner}")
    assert len(rows) == 2 << len(DESC[cell]["inputs"])
    assert dcvs_mismatches(rows, truth[cell], spice.CORNERS[corner].vdd) == []


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("cell", DSL)
def test_dsl_cell_after_extraction_matches_verilog(extracted, truth, cell, corner):
    cdls = {n: Path(extracted[n]).read_text().replace(".subckt", ".SUBCKT") for n in [cell] + INTERFACE}
    ins = DESC[cell]["inputs"]
    vdd = spice.CORNERS[corner].vdd
    for vref in (VREF_STATED[corner], vdd):
        res = dc_bench.dsl_chain(cdls, cell, ins, corner, vref, OUT / "dsl" / f"{cell}_{corner}_{vref}")
        assert len(res) == 1 << len(ins)
        bad = dc_bench.check_dsl(res, lambda bits: int(truth[cell][tuple(bits)][0]), vdd)
        assert bad == [], (vref, bad)


# ---- planted faults -------------------------------------------------------------------------------

def test_fault_verilog_model_changed(tmp_path, extracted):
    """The model of dcvs_nand2_x1 made an AND: the extracted cell now disagrees on every vector, named."""
    v = VERILOG.read_text()
    start = v.index("module dcvs_nand2_x1 ")
    body = v[start:v.index("endmodule", start)]
    assert body.count("wire f = ~(A & B);") == 1
    bad_v = tmp_path / "imslice.v"
    bad_v.write_text(v[:start] + body.replace("wire f = ~(A & B);", "wire f = (A & B);") + v[start + len(body):])
    table = verilog_truth(["dcvs_nand2_x1"], bad_v, tmp_path / "iv")["dcvs_nand2_x1"]
    rows = dcvs_sim(extracted["dcvs_nand2_x1"], "dcvs_nand2_x1", "typ", tmp_path / "sim")
    bad = dcvs_mismatches(rows, table, spice.CORNERS["typ"].vdd)
    assert len(bad) == len(rows), bad
    assert any(b.startswith("vector (1, 1): Y/Y_N 0.0") and "Verilog says 1/0" in b for b in bad), bad


def test_fault_output_labels_swapped_in_the_extracted_netlist(tmp_path, extracted, truth):
    """Y and Y_N exchanged inside the extracted dcvs_xor2_x1 (as if the two output labels were swapped in
    the layout; the port list is untouched): every vector fails, each named."""
    text = Path(extracted["dcvs_xor2_x1"]).read_text()
    swap = {"Y": "Y_N", "Y_N": "Y"}
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            lines.append(line)
        else:
            lines.append(" ".join(swap.get(t, t) for t in line.split()))
    p = tmp_path / "x.spice"
    p.write_text("\n".join(lines) + "\n")
    rows = dcvs_sim(p, "dcvs_xor2_x1", "typ", tmp_path / "sim")
    bad = dcvs_mismatches(rows, truth["dcvs_xor2_x1"], spice.CORNERS["typ"].vdd)
    assert len(bad) == len(rows), bad
    assert bad[1].startswith("vector (0, 1): Y/Y_N 0.0") and bad[1].endswith("Verilog says 1/0"), bad
