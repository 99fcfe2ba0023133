"""Parasitic extraction of one cell with Magic (C, or R+C) or klayout-pex (2.5D, CC or RC), as an
ngspice subckt that the benches can use in place of the schematic CDL.

    from extraction import pex
    p = pex.extract("build/cells/dcvs_nand2_x1.gds", "dcvs_nand2_x1", engine="magic", mode="RC")
    # -> build/extraction/magic_RC/dcvs_nand2_x1.spice
    ok, why = pex.check_devices(p, "build/cells/dcvs_nand2_x1.cdl", "dcvs_nand2_x1")
    caps = pex.net_caps(p, "dcvs_nand2_x1")      # {net: total C in fF, every cap touching the net}
    model = pex.gate_model(p, "dcvs_nand2_x1")   # characterisation.cells.GateModel (Y->Q, Y_N->QB)

The written subckt
  * has the CDL's pin order (the extractors use their own: ports are reordered by name). A CDL pin
    with no extracted port, or an extracted port that is not a CDL pin, raises PexError;
  * holds X calls to the kit's sg13_lv_nmos / sg13_lv_pmos (both engines give these) that ngspice
    simulates with the kit models, R cards (RC mode) and C cards;
  * has the substrate node (Magic `sub`, klayout-pex `sub!`, Magic RC's substrate resistor mesh and
    global node 0) mapped to VSS. A well node that is only a device bulk and not a port (the cell has
    no tie of its own; the tap cell ties it in a row) is tied to VDD under pMOS and to VSS under
    nMOS. A node that is the bulk of both kinds raises PexError. Resistors and capacitors whose two
    ends then fall on one node are dropped.
  * names its first comment line with the extractor, mode and version, so every number that comes
    from it can say where it came from.
Node names are made ngspice-safe (kpex writes `\\$4`, `Y.$2.Metal1`, `sub!`; Magic writes `a_1_2#`).

Engines: `magic` = Magic 8.3 with the kit magicrc (`extract all`, `ext2spice cthresh 0`; RC adds
`extract do resistance`, `extresist all`, `ext2spice extresist on`). `kpex` = klayout-pex 2.5D from
its own Python 3.12 venv (.venv-kpex, made by `make kpex-setup`); mode C -> `--mode CC`.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter, defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
OUT = BUILD / "extraction"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MAGICRC = KIT / "libs.tech/magic/ihp-sg13g2.magicrc"
MAGIC = os.environ.get("MAGIC", "magic")
KPEX = Path(os.environ.get("KPEX", ROOT / ".venv-kpex/bin/kpex"))
ENGINES = ("magic", "kpex")
MODES = ("C", "RC")
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
SUBSTRATE = {"sub", "sub!", "0", "gnd!"}
TIMEOUT = 600


class PexError(RuntimeError):
    """Extraction failed or its result cannot stand for the cell; the message names cell and why."""


class PexUnavailable(PexError):
    """The extractor is not installed on this machine (e.g. the kpex venv is missing)."""


def kpex_available() -> tuple[bool, str]:
    if not KPEX.is_file():
        return False, (f"klayout-pex not installed ({KPEX} missing): run `make kpex-setup` "
                       "(needs /root/.pyenv/versions/3.12.1/bin/python)")
    return True, str(KPEX)


def magic_available() -> tuple[bool, str]:
    w = shutil.which(MAGIC)
    return (w is not None, w or f"{MAGIC} not on PATH")


# ---------------------------------------------------------------------------------------------
# SPICE text handling

def cards(text: str) -> list[str]:
    """Logical lines: continuations joined, comments (* lines, ** and $ tails) dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.split("**")[0].rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.startswith("+"):
            if out:
                out[-1] += " " + s[1:].strip()
            continue
        out.append(s.strip())
    return out


def subckt_pins(text: str, cell: str) -> list[str]:
    for c in cards(text):
        t = c.split()
        if t[0].lower() == ".subckt" and len(t) > 1 and t[1].lower() == cell.lower():
            return [p for p in t[2:] if "=" not in p]
    raise PexError(f"{cell}: no .subckt {cell} in the netlist")


def _num(s: str) -> float:
    """SPICE number with suffix -> float (1.3e-07, 0.13u, 500.00n, 0.165p, 2f, 1meg)."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", s.strip())
    if not m:
        raise ValueError(f"not a number: {s}")
    v, suf = float(m.group(1)), m.group(2).lower()
    mult = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
    for k in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if suf.startswith(k):
            return v * mult[k]
    return v


def _params(tokens) -> dict:
    out = {}
    for t in tokens:
        if "=" in t:
            k, v = t.split("=", 1)
            out[k.lower()] = v
    return out


def read_subckt(text: str, cell: str):
    """(pins, devices, resistors, capacitors) of .subckt cell in a flat netlist.
    devices: [(name, d, g, s, b, model, {param: str})]; R/C: [(name, n1, n2, value_str)]."""
    pins, devs, rs, cs = None, [], [], []
    inside = False
    for c in cards(text):
        t = c.split()
        head = t[0].lower()
        if head == ".subckt":
            inside = len(t) > 1 and t[1].lower() == cell.lower()
            if inside:
                pins = [p for p in t[2:] if "=" not in p]
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if not inside or head.startswith("."):
            continue
        k = head[0]
        if k in "xm":
            pos = [x for x in t[1:] if "=" not in x]
            if len(pos) < 5:
                raise PexError(f"{cell}: cannot read device card: {c}")
            d, g, s, b, model = pos[:5]
            devs.append((t[0], d, g, s, b, model, _params(t[1:])))
        elif k == "r":
            rs.append((t[0], t[1], t[2], t[3] if len(t) > 3 and "=" not in t[3] else _params(t).get("r", "0")))
        elif k == "c":
            cs.append((t[0], t[1], t[2], t[3]))
        else:
            raise PexError(f"{cell}: unexpected card in extracted netlist: {c}")
    if pins is None:
        raise PexError(f"{cell}: no .subckt {cell} in the extracted netlist")
    return pins, devs, rs, cs


def base(node: str) -> str:
    """Net a sub-node belongs to: Magic RC `Y.t0`/`Y.n1` and kpex RC `Y.$2.Metal1`/`\\$4.P1.nSD` -> Y."""
    n = node.lstrip("\\")
    return n.split(".")[0] if "." in n else n


def _safe_part(s: str) -> str:
    s = s.replace("$", "n").replace(".", "_").replace("#", "").replace("!", "")
    s = re.sub(r"[^A-Za-z0-9_]", "_", s).strip("_")
    s = re.sub(r"__+", "_", s)
    return s if s and not s[0].isdigit() else "n" + s


def _safe(node: str) -> str:
    """ngspice-safe name; a sub-node of an R network becomes <net>__<rest>, so its net stays readable."""
    n = node.lstrip("\\")
    b = base(n)
    rest = n[len(b) + 1:]
    return _safe_part(b) + ("__" + _safe_part(rest) if rest else "")


# ---------------------------------------------------------------------------------------------
# normalisation: pin order, substrate, wells, safe names

def normalise(raw: str, cell: str, cdl_pins: list[str], engine: str, mode: str, note: str = "") -> str:
    ext_pins, devs, rs, cs = read_subckt(raw, cell)
    if not devs:
        raise PexError(f"{cell}: {engine} {mode}: no devices extracted")
    cdl_upper = {p.upper(): p for p in cdl_pins}
    port_of = {}     # extracted port name -> CDL pin
    sub_ports = []
    for p in ext_pins:
        bp = p.lstrip("\\")
        if bp.upper() in cdl_upper:
            port_of[p] = cdl_upper[bp.upper()]
        elif bp.lower() in SUBSTRATE:
            sub_ports.append(p)
    missing = [p for p in cdl_pins if p not in port_of.values()]
    if missing:
        raise PexError(f"{cell}: {engine} {mode}: CDL pin(s) {', '.join(missing)} have no extracted port "
                       f"(extracted ports: {' '.join(ext_pins)}) -- a pin label is missing, moved off its net, "
                       f"or shorted onto another pin's net")
    # bulk analysis by net (base name)
    used_dgs = set()
    bulk_kind = defaultdict(set)
    for _, d, g, s, b, model, _p in devs:
        used_dgs.update(base(x) for x in (d, g, s))
        if model.lower() == PMOS:
            bulk_kind[base(b)].add("VDD")
        elif model.lower() == NMOS:
            bulk_kind[base(b)].add("VSS")
        else:
            raise PexError(f"{cell}: {engine}: unexpected device model {model}")
    port_bases = {base(p) for p in port_of}
    tie = {}
    for nb, kinds in bulk_kind.items():
        if nb in port_bases or nb in used_dgs or nb.lower() in SUBSTRATE:
            continue
        if len(kinds) != 1:
            raise PexError(f"{cell}: {engine}: well node {nb} is the bulk of both nMOS and pMOS")
        tie[nb] = next(iter(kinds))
    vss = next(p for p in cdl_pins if p.upper() == "VSS") if "VSS" in cdl_upper else None
    vdd = next(p for p in cdl_pins if p.upper() == "VDD") if "VDD" in cdl_upper else None
    if vss is None:
        raise PexError(f"{cell}: the CDL has no VSS pin to take the substrate")
    names = {}
    taken = set(cdl_pins)

    def m(node):
        if node in names:
            return names[node]
        b = base(node)
        if node in port_of:
            r = port_of[node]
        elif node.lower() in SUBSTRATE or b.lower() in SUBSTRATE:
            r = vss
        elif b in tie:
            r = vss if tie[b] == "VSS" else vdd
            if r is None:
                raise PexError(f"{cell}: well {b} needs a VDD pin")
        else:
            r = _safe(node)
            if r in taken or r.upper() in cdl_upper:
                r = "x" + r
            k = r
            i = 1
            while k in taken:
                k, i = f"{r}_{i}", i + 1
            r = k
            taken.add(r)
        names[node] = r
        return r

    out = [f"* {cell}: extracted by {engine} ({'C only' if mode == 'C' else 'R+C'}) {note}".rstrip(),
           f"* written by extraction/pex.py: pins in CDL order, substrate -> {vss}; wells tied: "
           + (", ".join(f"{k}->{v}" for k, v in sorted(tie.items())) or "none"),
           f".subckt {cell} " + " ".join(cdl_pins)]
    # Magic lists the same devices, resistors and capacitors in a varying order from run to run:
    # sort each kind (ends sorted too) and number it afterwards, so one GDS gives one netlist text.
    dl = sorted(f"{m(d)} {m(g)} {m(s)} {m(b)} {model.lower()} " + " ".join(f"{k}={v}" for k, v in p.items())
                for _, d, g, s, b, model, p in devs)
    out += [f"XM{i} {t}" for i, t in enumerate(dl)]
    rl = sorted((*sorted((m(a), m(b_))), v) for _, a, b_, v in rs)
    out += [f"R{i} {a} {b_} {v}" for i, (a, b_, v) in enumerate(x for x in rl if x[0] != x[1])]
    cl = sorted((*sorted((m(a), m(b_))), v) for _, a, b_, v in cs)
    out += [f"C{i} {a} {b_} {v}" for i, (a, b_, v) in enumerate(x for x in cl if x[0] != x[1] and _num(x[2]) != 0)]
    out.append(f".ends {cell}")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------------------------------------
# the extractors

def _magic_version():
    try:
        p = subprocess.run([MAGIC, "-dnull", "-noconsole", "--version"], capture_output=True, text=True, timeout=30)
        return (p.stdout.strip().splitlines() or ["?"])[0]
    except (OSError, subprocess.TimeoutExpired):
        return "?"


def _run_magic(gds: Path, cell: str, mode: str, d: Path) -> tuple[str, str]:
    ok, why = magic_available()
    if not ok:
        raise PexUnavailable(f"{cell}: magic: {why}")
    rc_lines = ("extract do resistance\n" if mode == "RC" else "")
    post = ("extresist tolerance 10\nextresist all\next2spice extresist on\next2spice rthresh 0\n"
            if mode == "RC" else "")
    script = (f"gds read {{{gds}}}\nload {{{cell}}}\nselect top cell\nextract do local\n{rc_lines}"
              f"extract all\n{post}ext2spice cthresh 0\next2spice subcircuit top on\n"
              f"ext2spice -o {{{cell}_magic.spice}}\nquit -noprompt\n")
    (d / "run.tcl").write_text(script)
    with open(d / "magic.log", "w") as log:
        try:
            p = subprocess.run([MAGIC, "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "run.tcl"], cwd=d,
                               stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=TIMEOUT,
                               env=dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2"))
        except subprocess.TimeoutExpired:
            raise PexError(f"{cell}: magic {mode}: timeout after {TIMEOUT} s (log {d / 'magic.log'})") from None
    out = d / f"{cell}_magic.spice"
    logtxt = (d / "magic.log").read_text(errors="replace")
    if p.returncode != 0 or not out.is_file():
        tail = " | ".join(logtxt.strip().splitlines()[-5:])
        raise PexError(f"{cell}: magic {mode}: extraction failed (exit {p.returncode}): {tail}")
    return out.read_text(errors="replace"), f"Magic {_magic_version()}"


def _run_kpex(gds: Path, cell: str, mode: str, d: Path, cdl: Path) -> tuple[str, str]:
    ok, why = kpex_available()
    if not ok:
        raise PexUnavailable(f"{cell}: {why}")
    cmd = [str(KPEX), "--pdk", "ihp-sg13g2", "--2.5D", "--mode", "CC" if mode == "C" else "RC",
           "--gds", str(gds), "--schematic", str(cdl), "--cell", cell, "--out-dir", str(d / "out")]
    with open(d / "kpex.log", "w") as log:
        try:
            p = subprocess.run(cmd, cwd=d, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                               timeout=TIMEOUT, env=dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2",
                                                         COLUMNS="200"))
        except subprocess.TimeoutExpired:
            raise PexError(f"{cell}: kpex {mode}: timeout after {TIMEOUT} s") from None
    outs = sorted((d / "out").glob(f"*/{cell}_k25d_pex_netlist.spice"))
    if p.returncode != 0 or not outs:
        tail = " | ".join((d / "kpex.log").read_text(errors="replace").strip().splitlines()[-5:])
        raise PexError(f"{cell}: kpex {mode}: extraction failed (exit {p.returncode}): {tail}")
    ver = "?"
    try:
        ver = subprocess.run([str(KPEX.parent / "python"), "-c",
                              "import importlib.metadata as m; print(m.version('klayout-pex'))"],
                             capture_output=True, text=True, timeout=60).stdout.strip() or "?"
    except (OSError, subprocess.TimeoutExpired):
        pass
    return outs[0].read_text(errors="replace"), f"klayout-pex {ver} 2.5D"


def extract(gds, cell, engine="magic", mode="C", cdl=None, out=None, run_dir=None) -> Path:
    """Extract `cell` of `gds` with `engine` ('magic' | 'kpex') in `mode` ('C' | 'RC') and write an
    ngspice subckt with the CDL's pin order. Returns its path (default
    build/extraction/<engine>_<mode>/<cell>.spice). Raises PexError (PexUnavailable when the
    extractor is not installed)."""
    if engine not in ENGINES:
        raise ValueError(f"engine must be one of {ENGINES}, not {engine!r}")
    if mode not in MODES:
        raise ValueError(f"mode must be one of {MODES}, not {mode!r}")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise PexError(f"{cell}: GDS {gds} not found")
    cdl = Path(cdl).resolve() if cdl else gds.with_suffix(".cdl")
    if not cdl.is_file():
        raise PexError(f"{cell}: CDL {cdl} not found (pass cdl=)")
    cdl_pins = subckt_pins(cdl.read_text(errors="replace"), cell)
    tag = f"{engine}_{mode}"
    d = Path(run_dir) if run_dir else OUT / "runs" / tag / cell
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    if engine == "magic":
        raw, ver = _run_magic(gds, cell, mode, d)
    else:
        raw, ver = _run_kpex(gds, cell, mode, d, cdl)
    (d / "raw.spice").write_text(raw)
    text = normalise(raw, cell, cdl_pins, engine, mode, f"[{ver}] from {gds.name}")
    out = Path(out) if out else OUT / tag / f"{cell}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


# ---------------------------------------------------------------------------------------------
# reading results: devices, caps, models for the benches

def extractor_of(path) -> str:
    first = Path(path).read_text(errors="replace").splitlines()[0]
    m = re.search(r"extracted by (\w+) \(([^)]*)\)\s*(\[[^\]]*\])?", first)
    return f"{m.group(1)} {m.group(2)} {m.group(3) or ''}".strip() if m else "unknown"


def _fingers(devs, cell, ports):
    """Counter of (model, gate net or 'internal', total W um, L um) over every group of parallel
    devices: the same model, gate, source/drain pair and L (a device the layout engine folds into
    fingers is one such group, as LVS merges it). Fingers (ng, m) count in the group's total W."""
    groups = defaultdict(float)
    for _, d, g, s, b, model, p in devs:
        w = _num(p.get("w", "0")) * 1e6
        l_ = _num(p.get("l", "0")) * 1e6
        mult = int(round(_num(p.get("m", "1"))))
        net = [x.split("__")[0] for x in (d, g, s)]   # an R network's sub-node belongs to its net
        groups[(model.lower(), net[1], frozenset((net[0], net[2])), round(l_, 4))] += w * mult
    c = Counter()
    for (model, g, _, l_), w in groups.items():
        c[(model, g if g in ports else "internal", round(w, 4), l_)] += 1
    return c


def devices(path, cell):
    """[(model, d, g, s, b, w_um, l_um)] of an extracted (or any flat SPICE/CDL) subckt."""
    _, devs, _, _ = read_subckt(Path(path).read_text(errors="replace"), cell)
    return [(m.lower(), d, g, s, b, _num(p.get("w", "0")) * 1e6, _num(p.get("l", "0")) * 1e6)
            for _, d, g, s, b, m, p in devs]


def check_devices(extracted, cdl, cell) -> tuple[bool, list[str]]:
    """The extracted devices match the CDL's in count and W (and L), grouped by model and gate net
    (a port name, or 'internal'). Parallel devices (a folded device's fingers, ng, m) are merged
    into one of their total W on both sides, as LVS merges them."""
    cdl_text = Path(cdl).read_text(errors="replace")
    pins, cdevs, _, _ = read_subckt(cdl_text, cell)
    epins, edevs, _, _ = read_subckt(Path(extracted).read_text(errors="replace"), cell)
    want, got = _fingers(cdevs, cell, set(pins)), _fingers(edevs, cell, set(epins))
    why = []
    if sum(want.values()) != sum(got.values()):
        why.append(f"device count: CDL {sum(want.values())}, extracted {sum(got.values())}")
    for k in sorted(set(want) | set(got)):
        if want[k] != got[k]:
            model, gate, w, l_ = k
            why.append(f"{model} gate {gate} W={w:g}u L={l_:g}u: CDL {want[k]}, extracted {got[k]}")
    return not why, why


def net_caps(path, cell) -> dict[str, float]:
    """Total capacitance in fF on each net (sum of every C card with one end on the net or one of
    its R sub-nodes; coupling counted in full). Keys: the subckt's pins and internal nets."""
    pins, _, _, cs = read_subckt(Path(path).read_text(errors="replace"), cell)
    tot = defaultdict(float)

    def net(n):
        # sub-nodes written by normalise() are <net>__<rest>
        return n.split("__")[0]
    for _, a, b, v in cs:
        f = _num(v) * 1e15
        na, nb = net(a), net(b)
        if na == nb:
            continue
        tot[na] += f
        tot[nb] += f
    return dict(tot)


def pair_cap(path, cell, a, b) -> float:
    """Capacitance in fF between net a and net b (sub-nodes included)."""
    _, _, _, cs = read_subckt(Path(path).read_text(errors="replace"), cell)
    return sum(_num(v) for _, x, y, v in cs if {x.split("__")[0], y.split("__")[0]} == {a, b}) * 1e15


LOGICAL = {"Y": "Q", "Y_N": "QB"}


def dcvs_kind(cell: str) -> str:
    """dcvs_nand2_x1[_tt] -> dcvs_nand2 (the characterisation's spec key)."""
    m = re.match(r"(dcvs_[a-z0-9]+?)_x\d+", cell)
    if not m:
        raise PexError(f"{cell}: not a DCVS cell name")
    return m.group(1)


def gate_model(path, cell):
    """A characterisation.cells.GateModel of the extracted netlist, in logical pin names (Y -> Q,
    Y_N -> QB), for characterisation.benches (functional, dcvs_fo4 ...)."""
    sys.path.insert(0, str(ROOT))
    from characterisation import cells as chcells
    pins = subckt_pins(Path(path).read_text(errors="replace"), cell)
    m = chcells.dcvs_extracted(dcvs_kind(cell), path, cell, [LOGICAL.get(p, p) for p in pins])
    m.note = f"extracted ({extractor_of(path)}) {Path(path).name}"
    return m


def functional(path, cell, corner="typ", run_dir=None):
    """characterisation/benches.py's functional bench (every input vector after one of the opposite output; Q, QB
    within 10 % of the rails) on the extracted netlist. Returns (ok, rows)."""
    from characterisation import benches, spice
    c = spice.CORNERS[corner]
    d = Path(run_dir) if run_dir else OUT / "func" / Path(path).parent.name / f"{cell}_{corner}"
    return benches.functional(gate_model(path, cell), c, d)


def schematic_model(cdl, cell, run_dir=None):
    """The CDL itself as a GateModel (M cards -> X calls to the kit models, by signoff.common's
    cdl_to_spice): the pre-layout reference the extracted results are set beside."""
    sys.path.insert(0, str(ROOT))
    from characterisation import cells as chcells
    from signoff.common import cdl_to_spice
    text = Path(cdl).read_text(errors="replace")
    d = Path(run_dir) if run_dir else OUT / "schematic"
    d.mkdir(parents=True, exist_ok=True)
    sp = d / f"{cell}.spice"
    sp.write_text(cdl_to_spice(text))
    m = chcells.dcvs_extracted(dcvs_kind(cell), sp, cell, [LOGICAL.get(p, p) for p in subckt_pins(text, cell)])
    m.note = f"schematic {Path(cdl).name} (no parasitics)"
    return m


def functional_schematic(cdl, cell, corner="typ", run_dir=None):
    """The same functional bench on the CDL with no parasitics. Returns (ok, rows)."""
    from characterisation import benches, spice
    d = Path(run_dir) if run_dir else OUT / "func" / "schematic" / f"{cell}_{corner}"
    return benches.functional(schematic_model(cdl, cell), spice.CORNERS[corner], d)
