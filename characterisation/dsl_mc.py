"""Monte Carlo of the DSL low levels with the kit's mismatch models.

The kit's cornerMOSlv.lib has a `<corner>_mismatch` section for every corner (mos_tt_mismatch,
mos_ss_mismatch, ...): it includes sg13g2_moslv_mod_mismatch.lib, whose sg13_lv_nmos/pmos draw
delvto, factuo, W and L per instance with agauss (one sigma: delvto 3.9 mV um (n) / 2.2 mV um (p)
over sqrt(W L), ...). Process corners stay fixed; only mismatch varies. ngspice draws a sample with
`setseed <seed>` + `mc_source` (re-reads the deck), so sample k uses seed SEED0 + k and is
reproducible on its own.

Bench: the datasheet's DC bench (cmos2diff per input -> gate -> dsl_load) at the gate's chosen Vref
(the datasheet's fastest at that corner), every input vector, on the netlist-stage CDLs (a DC
operating point: the extracted C changes nothing; internal nodes keep their names). Per sample:

- I/O low level: the low side of Y/Y_N, worst (highest) over the vectors;
- internal low level: the low side of the gate's full-swing nodes g_X/g_X_N, worst over inputs and vectors;
- differential swing: V(Y) - V(Y_N) towards the right value, worst (smallest) over the vectors;
- resolved: every vector right: swing >= MIN_SWING and the load's full-swing outputs right
  (true > 80 % VDD, complement < 20 % VDD).

    python -m characterisation.dsl_mc [--samples 200] [--jobs 2]     (make dsl-mc)
"""
from __future__ import annotations

import argparse
import itertools
import json
import re
import statistics
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from characterisation import dsl_bench as db  # noqa: E402
from characterisation import spice  # noqa: E402
from characterisation.pool import run_all  # noqa: E402

SEED0 = 20261216
CELLS_DIR = ROOT / "build/cells"
OUT = spice.BUILD / "char" / "dsl_mc"
REPORTS = ROOT / "reports"
JSON = REPORTS / "dsl_mc.json"
MD = REPORTS / "dsl_mc.md"
DATASHEET = REPORTS / "dsl_datasheet.json"
GATES = ("dsl_nand2_x1", "dsl_xor2_x1")
CORNERS = ("typ", "slow")
BATCH = 50
FULL_HI, FULL_LO = 0.8, 0.2


def chosen_vref(gate: str, corner: str) -> float:
    w = next(w for w in json.loads(DATASHEET.read_text())["windows"] if w["cell"] == gate and w["corner"] == corner)
    return w["fastest"]


def cdl_cells(gate: str, cells_dir: Path = CELLS_DIR) -> dict[str, db.Subckt]:
    return {c: db.subckt_from(Path(cells_dir) / f"{c}.cdl", c) for c in (gate, "cmos2diff", "dsl_load")}


def mc_deck(cells, gate, inputs, corner: spice.Corner, vref: float, seeds: list[int], mismatch: bool = True,
            with_load: bool = True) -> tuple[str, str]:
    """(circuit file, control file): the control file sources the circuit and loops over the seeds."""
    v = corner.vdd
    c = spice.Corner(corner.name, corner.lib + ("_mismatch" if mismatch else ""), corner.temp, corner.vdd)
    src = {x: "dc 0" for x in inputs}
    circ = db._circuit(cells, gate, c, vref, src, with_load, f"{gate} Monte Carlo of the DSL levels") + ".end\n"
    g_nodes = [f"xg.g_{x.lower()}{s}" for x in inputs for s in ("", "_n")]
    ctl = "* Monte Carlo driver\n.control\nsource circuit.cir\n"
    ctl += "foreach s " + " ".join(str(s) for s in seeds) + "\n  setseed $s\n  mc_source\n"
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        for x, b in zip(inputs, bits):
            ctl += f"  alter V{x} dc = {v if b else 0:g}\n"
        ctl += ("  op\n  echo \"@s $s " + "".join(map(str, bits)) + "\"\n  print v(y) v(y_n)"
                + (" v(z) v(z_n)" if with_load else "") + " " + " ".join(f"v({n})" for n in g_nodes) + "\n")
    ctl += "end\n.endc\n.end\n"
    return circ, ctl


def run_batch(gate: str, corner_name: str, vref: float, seeds: list[int], run_dir: Path,
              cells_dir: Path = CELLS_DIR, mismatch: bool = True, with_load: bool = True) -> list[dict]:
    """Per seed: the worst levels over the vectors, and whether every vector resolved."""
    import os
    import shutil
    import subprocess
    corner = spice.CORNERS[corner_name]
    cells = cdl_cells(gate, cells_dir)
    inputs, truth = db.function_of(gate)
    circ, ctl = mc_deck(cells, gate, inputs, corner, vref, seeds, mismatch, with_load)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "circuit.cir").write_text(circ)
    (run_dir / "mc.sp").write_text(ctl)
    shutil.copy(spice.SPICEINIT, run_dir / ".spiceinit")
    env = dict(os.environ, PDK_ROOT=spice.PDK_ROOT, PDK=spice.PDK, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")
    p = subprocess.run(["ngspice", "-b", "mc.sp"], cwd=run_dir, env=env, capture_output=True, text=True, timeout=3600)
    log = p.stdout + p.stderr
    (run_dir / "mc.log").write_text(log)
    vdd = corner.vdd
    out = []
    for s in seeds:
        io_low, int_low, swing, resolved, n = [], [], [], True, 0
        for bits in itertools.product((0, 1), repeat=len(inputs)):
            tag = "".join(map(str, bits))
            m = re.search(rf"^@s {s} {tag}\n(.*?)(?=^@s |\Z)", log, re.S | re.M)
            if not m:
                continue
            vals = dict((k, float(x)) for k, x in re.findall(r"^(\S+)\s*=\s*([-+0-9.eE]+)", m.group(1), re.M))
            want = db.value(truth, dict(zip(inputs, bits)), inputs)
            yt, yc = (vals["v(y)"], vals["v(y_n)"]) if want else (vals["v(y_n)"], vals["v(y)"])
            io_low.append(yc)
            swing.append(yt - yc)
            for x, b in zip(inputs, bits):
                lo = vals[f"v(xg.g_{x.lower()}_n)"] if b else vals[f"v(xg.g_{x.lower()})"]
                int_low.append(lo)
            ok = yt - yc >= db.MIN_SWING
            if with_load:
                zt, zc = (vals["v(z)"], vals["v(z_n)"]) if want else (vals["v(z_n)"], vals["v(z)"])
                ok = ok and zt > FULL_HI * vdd and zc < FULL_LO * vdd
            resolved = resolved and ok
            n += 1
        if n != 2 ** len(inputs):
            out.append(dict(seed=s, io_low=None, int_low=None, swing=None, resolved=False, why="no operating point"))
            continue
        out.append(dict(seed=s, io_low=max(io_low), int_low=max(int_low), swing=min(swing), resolved=resolved))
    return out


def _task(t):
    gate, corner, vref, seeds = t
    return run_batch(gate, corner, vref, seeds, OUT / gate / corner / f"s{seeds[0]}")


def stats(samples: list[dict]) -> dict:
    good = [s for s in samples if s["swing"] is not None]
    out = dict(n=len(samples), resolved=sum(s["resolved"] for s in samples) / len(samples))
    for k in ("io_low", "int_low", "swing"):
        xs = [s[k] for s in good]
        out[k] = dict(mean=statistics.fmean(xs), sigma=statistics.stdev(xs), min=min(xs), max=max(xs)) if len(xs) > 1 else None
    return out


def problems(samples: list[dict], min_resolved: float = 1.0) -> list[str]:
    """Why a Monte Carlo run cannot stand (empty: it stands): every sample simulated, the mismatch
    models in effect (the samples differ), and the resolved fraction at least `min_resolved`."""
    bad = []
    if any(s["swing"] is None for s in samples):
        bad.append(f"{sum(s['swing'] is None for s in samples)} samples without an operating point")
    good = [s for s in samples if s["swing"] is not None]
    if len(good) > 1 and len({round(s["swing"], 9) for s in good}) == 1:
        bad.append("no spread: every sample gives the same swing (the mismatch models are not in effect)")
    frac = sum(s["resolved"] for s in samples) / max(1, len(samples))
    if frac < min_resolved:
        bad.append(f"resolved fraction {frac:.1%} < {min_resolved:.0%}")
    return bad


def plot(data: dict, path: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    runs = data["runs"]
    fig, ax = plt.subplots(1, 3, figsize=(13, 3.6))
    for r in runs:
        lab = f"{r['cell']} {r['corner']} Vref {r['vref']:.2f}"
        for a, k in zip(ax, ("io_low", "int_low", "swing")):
            a.hist([s[k] * 1e3 for s in r["samples"] if s[k] is not None], bins=30, histtype="step", label=lab)
    for a, t in zip(ax, ("I/O low level (mV), worst vector", "internal low level g_X (mV), worst",
                         "differential swing (mV), worst vector")):
        a.set_title(t, fontsize=9)
        a.grid(alpha=0.3)
    ax[2].axvline(db.MIN_SWING * 1e3, color="grey", lw=0.8)
    ax[0].legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def report(data: dict):
    L = ["# Monte Carlo of the DSL low levels (kit mismatch models)", "",
         "Written by `make dsl-mc` (`python -m characterisation.dsl_mc`); per-sample values in `reports/dsl_mc.json`.", "",
         f"- Models: the kit's `<corner>_mismatch` sections of cornerMOSlv.lib (mos_tt_mismatch, mos_ss_mismatch): "
         "per-device agauss draws of delvto, factuo, W and L (sg13g2_moslv_mod_mismatch.lib); the process corner "
         "itself fixed.",
         f"- Samples: {data['samples']} per cell and corner; sample k uses ngspice `setseed {SEED0} + k` then "
         f"`mc_source` (seeds {SEED0} .. {SEED0 + data['samples'] - 1}; each sample reproducible alone).",
         "- Bench: cmos2diff per input -> gate -> dsl_load, every input vector, DC, netlist-stage CDLs (a DC "
         "operating point: layout C changes nothing). Vref: the datasheet's fastest for the cell at that corner.",
         "- I/O low level: the low one of Y/Y_N; internal: the low one of the gate's full-swing nodes g_X/g_X_N; "
         "swing: V(Y) - V(Y_N) towards the right value. Each is the sample's worst over the vectors (and inputs).",
         f"- Resolved: every vector gives a swing >= {db.MIN_SWING} V and the dsl_load's outputs right at full "
         f"swing (> {FULL_HI:.0%} / < {FULL_LO:.0%} of VDD).", "",
         f"![histograms](dsl_mc.png)", "",
         "| cell | corner | Vref (V) | samples | I/O low mean (mV) | sigma | max | internal low mean (mV) | sigma | max | "
         "swing mean (mV) | sigma | min | resolved |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in data["runs"]:
        s = r["stats"]

        def mv(d, k):
            return "-" if d is None else f"{d[k] * 1e3:.1f}"
        L.append(f"| {r['cell']} | {r['corner']} | {r['vref']:.2f} | {s['n']} | {mv(s['io_low'], 'mean')} | "
                 f"{mv(s['io_low'], 'sigma')} | {mv(s['io_low'], 'max')} | {mv(s['int_low'], 'mean')} | "
                 f"{mv(s['int_low'], 'sigma')} | {mv(s['int_low'], 'max')} | {mv(s['swing'], 'mean')} | "
                 f"{mv(s['swing'], 'sigma')} | {mv(s['swing'], 'min')} | {s['resolved']:.1%} |")
    sig_lo = [r["stats"][k]["sigma"] * 1e3 for r in data["runs"] for k in ("io_low", "int_low") if r["stats"][k]]
    sig_sw = [r["stats"]["swing"]["sigma"] * 1e3 for r in data["runs"] if r["stats"]["swing"]]
    L += ["", f"Reading: at DC the low levels sit a few mV above VSS; mismatch spreads them by "
          f"{min(sig_lo):.1f} to {max(sig_lo):.1f} mV (one sigma), the swing by {min(sig_sw):.1f} to "
          f"{max(sig_sw):.1f} mV, mostly through the high level (Vref - Vthn of the cascode). A DC Monte Carlo "
          "says nothing about the transient collapse below the datasheet's window.", ""]
    MD.write_text("\n".join(L) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description="Monte Carlo of the DSL low levels")
    ap.add_argument("--samples", type=int, default=200)
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    t0 = time.time()
    seeds = [SEED0 + k for k in range(a.samples)]
    tasks = []
    for g in GATES:
        for c in CORNERS:
            vr = chosen_vref(g, c)
            for i in range(0, a.samples, BATCH):
                tasks.append((g, c, vr, seeds[i:i + BATCH]))
    print(f"[dsl-mc] {len(GATES)} cells x {len(CORNERS)} corners x {a.samples} samples in {len(tasks)} batches", flush=True)
    res = run_all(_task, tasks, a.jobs, "dsl-mc")
    runs = []
    for g in GATES:
        for c in CORNERS:
            samples = [s for t, r in zip(tasks, res) if t[0] == g and t[1] == c for s in r]
            runs.append(dict(cell=g, corner=c, vref=chosen_vref(g, c), samples=samples, stats=stats(samples)))
    data = dict(seed0=SEED0, samples=a.samples, runs=runs)
    JSON.write_text(json.dumps(data, indent=0) + "\n")
    plot(data, REPORTS / "dsl_mc.png")
    report(data)
    print(f"[dsl-mc] wrote {MD}, {JSON} in {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
