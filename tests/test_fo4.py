"""reports/fo4.md (make fo4): extracted FO4 of the DCVS x1 cells beside engine v1 and the kit, and the
x2 and x4 drive ratios against sg13g2_nand2_1 / sg13g2_nand2_2. Cheap checks: one committed point re-simulated
from a fresh extraction, the kit composites realise their functions (and a miswired one is caught), the
drive verdict turns on the kit ratio, and the report's tables carry the JSON's numbers."""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from characterisation import benches, spice  # noqa: E402
from characterisation import fo4_extracted as fo4  # noqa: E402
from extraction import pex  # noqa: E402

DATA = json.loads(fo4.JSON.read_text())
BUILT = ROOT / "build" / "cells"


def test_one_committed_point_resimulates(tmp_path):
    """dcvs_xor2_x1 as the library builds it, at typ: extracted again from build/cells, same bench."""
    (row,) = [r for r in DATA["fo4"] if r["cell"] == "dcvs_xor2_x1" and r["corner"] == "typ"]
    assert row["engine"] == json.loads((BUILT / "dcvs_xor2_x1.place.json").read_text()).get("engine", "v1")
    p = pex.extract(BUILT / "dcvs_xor2_x1.gds", "dcvs_xor2_x1", "magic", "C", out=tmp_path / "x.spice",
                    run_dir=tmp_path / "run")
    got = fo4.sim("xor2", pex.gate_model(p, "dcvs_xor2_x1"), None, 4, "typ", root=tmp_path)
    assert got["ok"], got
    assert abs(got["delay_ps"] - row["lib_ps"]) <= 0.02 * row["lib_ps"], (got["delay_ps"], row["lib_ps"])


def test_kit_composites_realise_their_functions(tmp_path):
    kit = fo4.kit_models(tmp_path)
    for name, m in kit.items():
        ok, rows = benches.functional(m, spice.CORNERS["typ"], tmp_path / "func" / name)
        assert ok, (name, [r for r in rows if not r.ok])


def test_fault_miswired_kit_composite_is_caught(tmp_path):
    """o21ai's B1 on B instead of C: Q = AB + B(A+B) = B, no longer the majority."""
    bad = {"kit_maj3_1": ("maj3", ["Xab nab A B VDD VSS sg13g2_nand2_1", "Xo no A B B VDD VSS sg13g2_o21ai_1",
                                   "Xq Q nab no VDD VSS sg13g2_nand2_1", "Xi QB Q VDD VSS sg13g2_inv_1"])}
    m = fo4.kit_models(tmp_path, bad)["kit_maj3_1"]
    ok, rows = benches.functional(m, spice.CORNERS["typ"], tmp_path / "func")
    assert not ok
    wrong = [r.vector for r in rows if not r.ok]
    # exactly the vectors where B differs from maj(A, B, C): A = C != B
    assert wrong and all(v["A"] == v["C"] != v["B"] for v in wrong), wrong


def _raw(x1, xn, k1=320.0, kn=214.0, corner="typ"):
    """Every drive (x2, x4) at delay xn against x1, the kit's nand2_2 at kn against nand2_1 at k1."""
    def e(label, d):
        return {"label": label, "corner": corner, "ok": d is not None, "delay_ps": d, "edges_ps": []}
    r = {f"kit_nand2_1/kit/16/{corner}": e("k1", k1), f"kit_nand2_2/kit/16/{corner}": e("kn", kn)}
    for kind in fo4.KINDS:
        r[f"dcvs_{kind}_x1/lib/16/{corner}"] = e("a", x1)
        for x in fo4.DRIVES:
            r[f"dcvs_{kind}_x{x}/lib/16/{corner}"] = e("b", xn)
    return r


def test_drive_verdict_turns_on_the_kit_ratio():
    eng = {f"dcvs_{k}_x{x}": "v2" for k in fo4.KINDS for x in (1,) + fo4.DRIVES}
    _, ok = fo4.rows(_raw(700.0, 400.0), eng)          # 1.75 >= 1.495
    _, slow = fo4.rows(_raw(700.0, 600.0), eng)        # 1.17 < 1.495
    _, failed = fo4.rows(_raw(None, 400.0), eng)       # x1 did not switch: no ratio, not met
    typ = [d for d in ok if d["corner"] == "typ"]
    assert typ and all(d["met"] == "yes" for d in typ)
    assert {d["cell"] for d in typ} == {f"dcvs_{k}_x{x}" for k in fo4.KINDS for x in fo4.DRIVES}
    assert all(d["met"] == "no" for d in slow if d["corner"] == "typ")
    assert all(d["met"] == "no" and d["ratio"] is None for d in failed if d["corner"] == "typ")


def test_report_tables_carry_the_json_numbers():
    md = fo4.REPORT.read_text()
    for d in DATA["drive"]:
        line = f"| {d['cell']} | {d['corner']} | {d['engine']} | {fo4._f(d['x1_ps'])} | {fo4._f(d['xn_ps'])} | {fo4._f(d['ratio'])} |"
        assert line in md, line
    for d in DATA["fo4"]:
        assert f"| {d['cell']} | {d['corner']} | {d['engine']} | {fo4._f(d['v1_ps'])} | {fo4._f(d['v2_ps'])} |" in md
