"""Flip-flops (cells/seq): netlists from the synthesiser, functional checks at typ and slow, the three
planted faults each caught for its named reason, the 4-bit scan register shifting the pattern of
tests/cases, the Liberty/Verilog views (regenerate equal, OpenSTA reads them with no warning, one
clk->Q and one setup entry of every flip-flop re-simulate within 10 %, a halved delay is caught).
The functional checks and planted faults run on the schematic netlists; the Liberty and its re-simulation
use the Magic-extracted layouts of the laid-out flip-flops (build/fflib): all six."""
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "tests"))

from characterisation import ffbench, ffcheck, ffchar, fffaults, ffvariants, spice  # noqa: E402
from demonstrators import scanreg  # noqa: E402
from views import check_resim_ff, liberty_ff, verilog_ff  # noqa: E402
from test_views import sta_messages  # noqa: E402

SEQ = REPO / "cells/seq"
CELLS = ffchar.CELLS
TOOL = REPO / "build/bin/imslice_netlist"
OUT = spice.BUILD / "test_ff"
JOBS = 2


def netlist(cell_file: Path) -> Path:
    return ffvariants.netlist(cell_file, OUT / "cdl")


def model(cell_file: Path, cdl_text: str | None = None, tag: str = "") -> ffbench.FFModel:
    cdl = netlist(cell_file)
    if cdl_text is not None:
        name = cdl.stem + tag
        cdl = OUT / "faults" / f"{name}.cdl"
        cdl.parent.mkdir(parents=True, exist_ok=True)
        cdl.write_text(re.sub(r"^\.SUBCKT (\S+)", f".SUBCKT {name}", cdl_text, flags=re.M))
    return ffbench.cdl_model(cdl)


def par(fn, items):
    with ThreadPoolExecutor(JOBS) as ex:
        return list(ex.map(fn, items))


# ------------------------------------------------------------------ netlist stage
def test_every_flipflop_netlists_with_its_pins():
    for c in CELLS:
        text = netlist(SEQ / f"{c}.cell").read_text()
        pins = re.search(r"^\.SUBCKT \S+ (.*)$", text, re.M).group(1).split()
        k = ffcheck.cell_keys(SEQ / f"{c}.cell")
        want = [x for p in k["inputs"] for x in (p, p + "_N")] + ["CLK"] + [k[x][0] for x in ("reset", "set") if x in k] \
            + ["Q", "Q_N", "VDD", "VSS"]
        assert pins == want, c
        assert all(ln.split()[5] in ("sg13_lv_nmos", "sg13_lv_pmos") for ln in text.splitlines() if ln[:1] == "M")
        assert all("l=130.00n" in ln for ln in text.splitlines() if ln[:1] == "M")


def test_scan_mux_is_in_the_synthesised_tree():
    """sdff's trees come from the synthesiser: SE and SE_N gate tree devices under x1/x2, no mux cell."""
    text = netlist(SEQ / "sdff.cell").read_text()
    tree = [ln.split() for ln in text.splitlines() if ln.startswith("MNT")]
    gates = {d[2] for d in tree}
    assert {"D", "D_N", "SI", "SI_N", "SE", "SE_N"} <= gates
    assert len(tree) == 6   # shared SE/SE_N branch points: 2 + 4 data devices


def test_bad_function_names_file_line_cell():
    r = subprocess.run([str(TOOL), str(REPO / "tests/cases/ff_bad_function.cell"), "--out", str(OUT)],
                       capture_output=True, text=True)
    assert r.returncode == 1
    assert "ff_bad_function.cell:7: ff_bad: 'EN' is neither an input nor Q" in r.stderr


# ------------------------------------------------------------------ function
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_functional_every_flipflop(corner):
    cells = CELLS if corner == "typ" else ["dff_rs", "sdff_rs"]
    res = par(lambda c: (c, ffcheck.check(model(SEQ / f"{c}.cell"), SEQ / f"{c}.cell", spice.CORNERS[corner])), cells)
    bad = {c: r.failures[:3] for c, r in res if not r.ok}
    assert not bad, bad
    assert all(r.cycles >= 6 for _, r in res)


def _fault(cell_file, fault, tag):
    cdl = netlist(cell_file).read_text()
    return ffcheck.check(model(cell_file, fault(cdl), tag), cell_file, spice.CORNERS["typ"])


def test_fault_se_d_swapped_in_sdff():
    r = _fault(SEQ / "sdff.cell", fffaults.swap_se_d, "_sed")
    assert not r.ok
    assert any(f.startswith("capture:") and "SE=0 path (D)" in f for f in r.failures), r.failures[:4]


def test_fault_set_reset_swapped_in_dff_rs():
    r = _fault(SEQ / "dff_rs.cell", fffaults.swap_set_reset, "_sr")
    assert not r.ok
    assert any(f.startswith("async: RESET_B low") and "Q=1" in f for f in r.failures), r.failures[:4]


def test_fault_missing_slave_clock_inversion():
    cf = SEQ / "study/dff_r_ms.cell"
    good = ffcheck.check(model(cf), cf, spice.CORNERS["typ"])
    assert good.ok, good.failures[:3]
    r = _fault(cf, fffaults.drop_slave_clock_inversion, "_ck")
    assert not r.ok
    assert r.reasons == {"hold"} and all("changed while CLK low" in f for f in r.failures), r.failures[:4]


# ------------------------------------------------------------------ 4-bit scan register
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_scan_register_shifts_the_pattern(corner):
    shift, parw = scanreg.read_pattern()
    ours = scanreg.models()[0]
    ok, bad = scanreg.shift_ok(ours, spice.CORNERS[corner], 2e-9, shift, parw)
    assert ok, bad


def test_scan_register_catches_a_wrong_pattern_bit():
    """The bench's own fault: the expected stream with one bit flipped must be reported."""
    shift, parw = scanreg.read_pattern()
    ours = scanreg.models()[0]
    d, expect = scanreg.deck(ours, spice.CORNERS["typ"], 2e-9, shift, parw)
    flipped = list(shift)
    flipped[3] ^= 1
    _, want2 = scanreg.deck(ours, spice.CORNERS["typ"], 2e-9, flipped, parw)
    assert [e[2] for e in expect] != [e[2] for e in want2]
    ok, bad = scanreg.shift_ok(ours, spice.CORNERS["typ"], 2e-9, shift, parw, want_par=[1 - b for b in parw])
    assert not ok and len(bad) == 4 and all(b.startswith("parallel load") for b in bad), bad


# ------------------------------------------------------------------ views
LIB = REPO / "views/lib"


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_ff_liberty_regenerates_and_sta_reads_it(corner, tmp_path):
    want = liberty_ff.write(corner, REPO / "views/chardata_ff", liberty_ff.cells_for(corner))
    assert (LIB / f"imslice_ff_{corner}.lib").read_text() == want, "run python -m views.liberty_ff"
    assert sta_messages([LIB / f"imslice_ff_{corner}.lib"], tmp_path) == []


def test_ff_verilog_regenerates_and_compiles(tmp_path):
    out = tmp_path / "ff.v"
    subprocess.run([sys.executable, "-m", "views.verilog_ff", "--out", str(out)], cwd=REPO, check=True)
    assert (LIB / "imslice_ff.v").read_text() == out.read_text()
    tb = tmp_path / "tb.v"
    tb.write_text("""`timescale 1ns/1ps
module tb; reg D=0, SI=1, SE=0, CLK=0, R=1, S=1; wire Q, QN;
sdff_rs u (.D(D), .D_N(~D), .SI(SI), .SI_N(~SI), .SE(SE), .SE_N(~SE), .CLK(CLK), .RESET_B(R), .SET_B(S), .Q(Q), .Q_N(QN));
initial begin
 #1 D=1; #1 CLK=1; #1 CLK=0; #1 if (Q!==1) $display("FAIL d");
 SE=1; SI=0; #1 CLK=1; #1 CLK=0; #1 if (Q!==0) $display("FAIL si");
 S=0; #1 if (Q!==1) $display("FAIL set"); R=0; #1 if (Q!==0) $display("FAIL reset wins"); R=1; S=1;
 #1 $display("DONE"); $finish; end
endmodule
""")
    subprocess.run(["iverilog", "-o", str(tmp_path / "sim"), str(out), str(tb)], check=True)
    r = subprocess.run(["vvp", str(tmp_path / "sim")], capture_output=True, text=True)
    assert "DONE" in r.stdout and "FAIL" not in r.stdout, r.stdout
    assert re.search(r"\$setup\(D, posedge CLK", out.read_text()) and "$recovery(posedge RESET_B" in out.read_text()


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_ff_liberty_resimulates_within_10_percent(corner):
    bad = check_resim_ff.run(LIB / f"imslice_ff_{corner}.lib", corner, JOBS)
    assert bad == [], bad


def test_ff_resim_catches_a_halved_delay(tmp_path):
    text = (LIB / "imslice_ff_typ.lib").read_text()
    e = check_resim_ff.entries(text, ["dff_r"])[0]
    lib = check_resim_ff.libparse.parse(text)
    # halve every value of the dff_r CLK->Q cell_rise table
    start = text.index("cell (dff_r)")
    i = text.index("cell_rise (", text.index('related_pin : "CLK"', text.index("pin (Q)", start)))
    j = text.index(");", text.index("values (", i))
    block = text[i:j]
    vals = re.sub(r"(\d+\.\d+(?:e-?\d+)?)", lambda m: repr(float(m.group(1)) / 2), block[block.index("values ("):])
    bad_text = text[:i] + block[:block.index("values (")] + vals + text[j:]
    assert check_resim_ff.entries(bad_text, ["dff_r"])[0]["clkq"] == pytest.approx(e["clkq"] / 2)
    p = tmp_path / "bad.lib"
    p.write_text(bad_text)
    bad = check_resim_ff.run(p, "typ", JOBS, cells=["dff_r"])
    assert any("dff_r: clk->Q rise" in b for b in bad), bad


# ------------------------------------------------------------------ committed report numbers
def test_study_numbers_resimulate():
    """One point of reports/flipflops_study.json re-simulated: clk->Q rise of dff_r and of the kit's dfrbp_1 (typ)."""
    data = json.loads((REPO / "reports/flipflops_study.json").read_text())
    for name, m in (("dff_r", model(SEQ / "dff_r.cell")), ("sg13g2_dfrbp_1", ffbench.kit_model("sg13g2_dfrbp_1"))):
        want = data[name]["typ"]["clkq_rise"]
        got = ffbench.clkq(m, spice.CORNERS["typ"], "rise")
        assert got == pytest.approx(want, rel=0.02), (name, got, want)


def test_scan_register_fmax_resimulates():
    """reports/scanreg.json: ours shifts right at its reported shortest period and fails 3 % below it (typ)."""
    r = json.loads((REPO / "reports/scanreg.json").read_text())["sdff/typ"]
    shift, parw = scanreg.read_pattern()
    ours = scanreg.models()[0]
    assert scanreg.shift_ok(ours, spice.CORNERS["typ"], r["tmin_s"], shift, parw)[0]
    assert not scanreg.shift_ok(ours, spice.CORNERS["typ"], 0.97 * r["tmin_s"], shift, parw)[0]
