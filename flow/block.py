"""imslice OpenROAD block flow: views -> floorplan/PDN/place/route (openroad) -> OpenSTA typ/slow
-> merged GDS (def2stream.py) -> kit DRC (--no_density) and LVS -> reports/block.md.

    python flow/block.py [--netlist tests/cases/block_adder8.v] [--top block_adder8]
                         [--out build/block] [--rows 6] [--util 0.5] [--report reports/block.md]
                         [--skip-signoff] [--fault NAME]

Every technology number comes from tech/tech.py (site, pitches, rail width, Vref track, tap
spacing); the kit's files are used where they lie ($PDK_ROOT, $FLOW_HOME). Exit 0 only when every
check passes: 0 routing DRC, check_power_grid on VDD/VSS/VREF, STA with no unresolved cell at both
corners, merged-GDS DRC 0 errors and LVS match.

--fault plants one fault (tests only): vref_off (Vref stripes off track 6), vref_float (Vref
stripes stop short of the ring), cut_net (a signal wire
removed from the merged GDS before LVS), m2_short_gap (a Metal2 notch below M2.b added before DRC).
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from tech import tech  # noqa: E402
sys.path.insert(0, str(REPO / "flow"))
import block_checks as checks  # noqa: E402
import block_sim  # noqa: E402
import block_sta  # noqa: E402
import spec_check  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
TECH_LEF = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
OPENROAD = shutil.which("openroad") or "/usr/local/bin/openroad"
STA = shutil.which("sta") or "/usr/local/bin/sta"
KLAYOUT = shutil.which("klayout") or "/usr/local/bin/klayout"
CORNERS = tuple(tech.timing_spec()["corners"].values)  # the timing spec's corners (tech/timing.tech)

T0 = time.time()


def log(msg):
    print(f"[block {time.time() - T0:6.1f} s] {msg}", flush=True)


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------------------
# library views

def library_cells(desc_dir):
    from views.cellspec import read_cell
    return {s.name: s for s in (read_cell(f) for f in sorted(Path(desc_dir).glob("*.cell")))}


def build_views(cells_dir, out):
    """Views of every described cell that has a built GDS (cells still being written are left out
    and reported)."""
    from views import build_views as bv
    desc = Path(out) / "desc"
    shutil.rmtree(desc, ignore_errors=True)
    desc.mkdir(parents=True)
    for f in sorted((REPO / "cells").glob("*.cell")):
        if (Path(cells_dir) / f"{f.stem}.gds").is_file():
            (desc / f.name).symlink_to(f)
    return bv.build(cells_dir, out, desc, REPO / "views/chardata", physical=False)


def lef_sizes(lef_text):
    sizes, cls = {}, {}
    for m in re.finditer(r"MACRO (\S+)(.*?)END \1", lef_text, re.S):
        s = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", m.group(2))
        c = re.search(r"CLASS ([^;]+);", m.group(2))
        sizes[m.group(1)] = (float(s.group(1)), float(s.group(2)))
        cls[m.group(1)] = c.group(1).strip()
    return sizes, cls


# ------------------------------------------------------------------------------------------------
# the block netlist (structural Verilog, one module, named port connections)

def parse_netlist(path):
    text = re.sub(r"//[^\n]*", "", Path(path).read_text())
    mod = re.search(r"module\s+(\w+)\s*\((.*?)\);(.*?)endmodule", text, re.S)
    if not mod:
        raise FlowError(f"{path}: no module")
    top, body = mod.group(1), mod.group(3)
    ports = []  # (name, direction) bit-blasted, in declaration order
    for m in re.finditer(r"\b(input|output|inout)\s*(\[(\d+):(\d+)\])?\s*([^;]+);", body):
        names = [n.strip() for n in m.group(5).split(",")]
        for n in names:
            if m.group(2):
                hi, lo = int(m.group(3)), int(m.group(4))
                for i in range(lo, hi + 1):
                    ports.append((f"{n}[{i}]", m.group(1)))
            else:
                ports.append((n, m.group(1)))
    insts = []
    for m in re.finditer(r"^\s*(\w+)\s+(\w+)\s*\((\s*(?:\..*?)?)\)\s*;", body, re.S | re.M):
        if m.group(1) in ("input", "output", "inout", "wire", "module", "assign"):
            continue
        conns = dict((p, n.strip()) for p, n in re.findall(r"\.(\w+)\s*\(\s*([^)]*?)\s*\)", m.group(3)))
        insts.append((m.group(1), m.group(2), conns))
    return top, ports, insts


def pairs_of(ports, insts):
    """Differential net pairs (true, complement): nets on pins X / X_N of the same instance."""
    pairs = set()
    for _, _, conns in insts:
        for p, n in conns.items():
            if p + "_N" in conns:
                pairs.add((n, conns[p + "_N"]))
    return sorted(pairs)


def check_pairs_true_to_true(insts):
    """Every pair wired true to true: if net t is on pin X of one cell and net c on X_N, then
    nowhere is t on an X_N pin or c on an X pin."""
    role = {}
    bad = []
    for cell, name, conns in insts:
        for p, n in conns.items():
            r = "c" if p.endswith("_N") else "t"
            if role.setdefault(n, r) != r:
                bad.append(f"{name}.{p}: net {n} used as both true and complement")
    return bad


def cell_file(dirs, cell, ext):
    """NAME.ext from the first of `dirs` that has it (build/cells, then the flip-flops' build/fflib)."""
    dirs = [dirs] if isinstance(dirs, (str, Path)) else dirs
    for d in dirs:
        if (Path(d) / f"{cell}.{ext}").is_file():
            return Path(d) / f"{cell}.{ext}"
    return Path(dirs[0]) / f"{cell}.{ext}"


def write_cdl(top, ports, insts, cells_dir, out, bulk_pins=False):
    """The block's netlist expanded with the cells' CDL (logic cells only: tap/fill/end caps have
    no devices and no signal pins).

    bulk_pins=True (the hierarchical LVS reference): a cell has no well tie of its own (the tap
    cell ties NWell to VDD and the substrate to VSS in every row), so each cell's extracted
    subcircuit has its NWell and substrate as two more pins. The reference says the same: every
    pMOS bulk on the cell pin NW, every nMOS bulk on SUB, and the block joins NW to VDD and SUB to
    VSS, as the taps do. A row whose wells were not tied would then not match."""
    used = sorted({c for c, _, _ in insts})
    lines = [f"* {top}: written by flow/block.py from the Verilog netlist and build/cells/*.cdl"
             + (" (cells with bulk pins NW, SUB for hierarchical LVS)" if bulk_pins else ""), ""]
    pinorder, has_dev = {}, {}
    for c in used:
        text = cell_file(cells_dir, c, "cdl").read_text()
        m = re.search(rf"^\.SUBCKT\s+{c}\s+([^\n]*)", text, re.M | re.I)
        pinorder[c] = m.group(1).split()
        has_dev[c] = bool(re.search(r"^M", text, re.M))
        if bulk_pins and has_dev[c]:
            body = []
            for line in text.strip().splitlines():
                w = line.split()
                if w and w[0].upper() == ".SUBCKT":
                    line += " NW SUB"
                elif w and w[0][:1] in "Mm":
                    w[4] = "NW" if "pmos" in w[5] else "SUB"
                    line = " ".join(w)
                body.append(line)
            text = "\n".join(body)
        lines.append(text.strip())
        lines.append("")
    supplies = ["VDD", "VSS"] + (["VREF"] if any("VREF" in p for p in pinorder.values()) else [])
    names = [p for p, _ in ports] + supplies
    lines.append(f".SUBCKT {top} " + " ".join(names))
    for c, name, conns in insts:
        nets = [conns.get(p, p) if p not in supplies else p for p in pinorder[c]]
        missing = [p for p in pinorder[c] if p not in conns and p not in supplies]
        if missing:
            raise FlowError(f"instance {name} ({c}): pins {missing} not connected")
        if bulk_pins and has_dev[c]:
            nets += ["VDD", "VSS"]
        lines.append(f"X{name} " + " ".join(nets) + f" {c}")
    lines.append(".ENDS")
    Path(out).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------------------------
# OpenROAD

ASPECT = 3.0  # core width / height when the rows are not given


def floorplan(insts, sizes, rows, util):
    """Core from the netlist's cell area (at utilisation util) and its widest cell: rows (when not
    given) make the core ASPECT times as wide as tall; then columns are added until the gap between two taps
    (one tap per tap.max.spacing, the same columns in every row) and next to an end cap holds the
    widest cell with a column to spare (else detailed placement fails, DPL-0036)."""
    pitch = tech.template("column.pitch")
    row_h = tech.template("slice.height")
    area = sum(sizes[c][0] * sizes[c][1] for c, _, _ in insts)
    widest = max(sizes[c][0] for c, _, _ in insts)
    if not rows:  # a core three times as wide as tall: block_mixed routed in 4 min on 6 rows, not in 12 on 10
        rows = max(2, round(math.sqrt(area / util / ASPECT) / row_h))
    cols = math.ceil(area / util / (rows * row_h) / pitch)
    tap_w = sizes["tap"][0]
    cap_w = max(sizes["endcap_left"][0], sizes["endcap_right"][0])
    spacing = tech.template("tap.max.spacing")
    # A cell wider than the longest end segment (half a tap spacing less half a tap and an end cap:
    # 18.0 um; dff_r is 17.76 + a column) can only sit between two taps: then the segment between
    # two taps must hold it (two taps per row or more), the end segments take the narrower cells.
    end_max = spacing / 2 - tap_w / 2 - cap_w
    if widest + pitch > spacing - tap_w:
        raise FlowError(f"the widest cell ({widest} um) does not fit between two taps {spacing} um apart")
    while True:
        core_w = cols * pitch
        ntap = math.ceil(core_w / spacing)
        end_seg = core_w / ntap / 2 - tap_w / 2 - cap_w  # between the end cap and the first tap
        mid_seg = core_w / ntap - tap_w                   # between two taps
        if end_seg >= widest + pitch or (widest + pitch > end_max and ntap >= 2 and mid_seg >= widest + pitch):
            break
        cols += 1
    core_w = round(cols * pitch, 3)
    # margin for the core ring: a whole number of columns that is also a whole number of
    # 0.42 tracks and of rows (10.08 um = 21 x 0.48 = 24 x 0.42 = 2 x 5.04)
    unit = row_h * 2
    return core_w, round(rows * row_h, 3), unit, area, rows, widest


def params_tcl(a, v, out, core_w, core_h, margin, fault, stop_pg=False):
    t = tech.template
    row_h = t("slice.height")
    vref_y = tech.track_y(int(t("vref.track")))
    if fault == "vref_off":
        vref_y += t("track.pitch.y")  # one track off: the stripe no longer lies on the VREF pins
    P = {
        "top": a.top, "tech_lef": TECH_LEF, "site_lef": v / "imslice_site.lef", "cell_lef": " ".join(map(str, getattr(a, "cell_lefs", [v / "imslice.lef"]))),
        "lib_typ": " ".join(map(str, getattr(a, "libs", {}).get("typ", [v / "imslice_typ.lib"]))), "verilog": Path(a.netlist).resolve(), "out": out,
        "site": t("site.name"), "row_h": row_h, "rows": a.rows,
        "has_vref": 1 if a.has_vref else 0, "pg_nets": "VDD VSS VREF" if a.has_vref else "VDD VSS",
        "core_w": core_w, "core_h": core_h, "margin": margin,
        "die_w": round(core_w + 2 * margin, 3), "die_h": round(core_h + 2 * margin, 3),
        "grid_layers": "Metal1 Metal2 Metal3 Metal4 Metal5", "kit_track_layers": "TopMetal1 TopMetal2",
        "col_offset": t("column.offset"), "col_pitch": t("column.pitch"),
        "trk_offset": t("track.offset.y"), "trk_pitch": t("track.pitch.y"),
        "tap": "tap", "tap_distance": t("tap.max.spacing"),
        "endcap_left": "endcap_left", "endcap_right": "endcap_right",
        "fillers": "fill_4 fill_2 fill_1",
        "pin_hor_layer": "Metal3", "pin_ver_layer": t("pin.layer"),
        "rail_width": t("rail.width"),
        "vref_track": int(t("vref.track")), "vref_layer": "Metal3", "vref_width": tech.rule("Mn.a"),
        "vref_offset": round(vref_y, 3),
        # ring in the margin: Metal5 horizontal, Metal4 vertical (kit preferred directions)
        "ring_layers": "Metal5 Metal4", "ring_vlayer": "Metal4", "ring_width": 1.0, "ring_spacing": 0.6,
        "ring_offset": 0.84,
        "place_tcl": getattr(a, "place_tcl", None) or "",
        "route_layers": "Metal2-Metal5", "fault": fault or "none", "stop": "pg" if stop_pg else "none", "threads": 2, "density": a.util + 0.1,
    }
    lines = [f"set P({k}) {{{val}}}" for k, val in P.items()]
    (out / "params.tcl").write_text("\n".join(lines) + "\n")
    return P


def run(cmd, logfile, env=None):
    """No wall-clock guard: OpenROAD is bounded by its own iteration limits (global_placement's,
    detailed_route -droute_end_iter in flow/block.tcl). The old guard was read only between output
    lines, so it never fired on the router's silent stubborn-tile iterations anyway."""
    e = dict(os.environ, **(env or {}))
    with open(logfile, "w") as fh:
        p = subprocess.Popen([str(c) for c in cmd], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True, env=e, stdin=subprocess.DEVNULL)
        for line in p.stdout:
            fh.write(line)
            if line.startswith("[block") or line.startswith("PGCHECK") or line.startswith("ROUTE_DRC"):
                print("    " + line.rstrip(), flush=True)
        rc = p.wait()
    return rc, Path(logfile).read_text(errors="replace")


def openroad(out, reuse=False):
    if reuse and (out / "openroad.log").is_file():
        text = (out / "openroad.log").read_text()
        rc = 0 if "] done" in text else 1
    else:
        rc, text = run([OPENROAD, "-no_init", "-exit", REPO / "flow/block.tcl"], out / "openroad.log",
                       env={"BLOCK_PARAMS": str(out / "params.tcl")})
    res = {"rc": rc}
    m = re.search(r"^ROUTE_DRC (\d+)", text, re.M)
    res["route_drc"] = int(m.group(1)) if m else None
    nets = ("VDD", "VSS", "VREF") if re.search(r"^PGCHECK\S* VREF", text, re.M) else ("VDD", "VSS")
    res["pg"] = {n: ("PASS" if re.search(rf"^PGCHECK\S* {n} PASS", text, re.M)
                     and not re.search(rf"^PGCHECK\S* {n} FAIL", text, re.M) else "FAIL")
                 for n in nets}
    if "PGCHECK_ROUTED" not in text and "stopped after the power grid check" not in text:
        res["pg"] = {n: "FAIL" for n in res["pg"]}  # the routed design was never checked
    res["pg_msgs"] = re.findall(r"^PGCHECK\S* \S+ FAIL.*$", text, re.M)
    res["errors"] = re.findall(r"^\[ERROR [^\n]*", text, re.M)
    m = re.search(r"Found (\d+) net violations", text)
    res["antenna"] = int(m.group(1)) if m else None
    return res


# ------------------------------------------------------------------------------------------------
# OpenSTA

def sta(out, top, v, corner, spef=None, spec=None):
    """OpenSTA of <out>/<top>.routed.v at one corner of the timing spec (flow/block_sta.py): the
    corner's Liberty files from the views directory v, spef {rc set: path} or None."""
    _, ports, _ = parse_netlist(Path(out) / f"{top}.routed.v")
    return block_sta.run_corner(out, top, v, corner, spec or block_sta.load(), ports, spef, run=run)


# ------------------------------------------------------------------------------------------------
# merge and sign-off

def merge(out, top, gds_list, lefs):
    """def2stream.py with the platform's KLayout technology, its LEF list filled in (build/ only)."""
    gds = out / f"{top}.gds"
    lyt = (PLATFORM / "sg13g2.lyt").read_text()
    lyt = re.sub(r"<lef-files>.*?</lef-files>", "".join(f"<lef-files>{l}</lef-files>" for l in lefs), lyt)
    lyt = re.sub(r"<base-path>.*?</base-path>", f"<base-path>{PLATFORM}</base-path>", lyt)
    (out / "merge.lyt").write_text(lyt)
    cmd = [KLAYOUT, "-zz", "-rd", f"design_name={top}", "-rd", f"in_def={out / (top + '.def')}",
           "-rd", f"in_files={' '.join(str(g) for g in gds_list)}", "-rd", "seal_file=",
           "-rd", f"out_file={gds}", "-rd", f"tech_file={out / 'merge.lyt'}",
           "-rd", f"layer_map={PLATFORM / 'sg13g2.map'}", "-r", FLOW_HOME / "util/def2stream.py"]
    rc, text = run(cmd, out / "def2stream.log")
    if rc != 0 or not gds.is_file():
        raise FlowError(f"def2stream failed (exit {rc}), see {out / 'def2stream.log'}")
    return gds


def label(gds, out_gds, top, defpath, fault=None, flat=True):
    """Top-level net names for LVS: every IO pin's name on its pin layer's text datatype, and
    VDD/VSS/VREF on one of their special wires (from the routed DEF)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    dbu = ly.dbu
    d = Path(defpath).read_text()
    units = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", d).group(1))
    pins = re.search(r"^PINS \d+ ;(.*?)^END PINS", d, re.S | re.M).group(1)
    n = 0
    for blk in re.split(r"\n\s*- ", pins):
        m = re.match(r"(\S+)\s+\+ NET (\S+)", blk)
        lm = re.search(r"\+ LAYER (\w+) \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", blk)
        pm = re.search(r"\+ PLACED \( (-?\d+) (-?\d+) \) (\w+)", blk)
        if not (m and lm and pm):
            continue
        layer = lm.group(1)
        x, y = int(pm.group(1)) / units, int(pm.group(2)) / units
        if f"{layer}.text" not in tech.LAYERS:
            continue
        li = ly.layer(*tech.layer(f"{layer}.text"))
        cell.shapes(li).insert(kdb.DText(m.group(2).replace("\\", ""), kdb.DTrans(x, y)))
        n += 1
    for net, layer in (("VDD", "Metal1"), ("VSS", "Metal1"), ("VREF", "Metal3")):
        sec = re.search(rf"^\s*- {net}\b(.*?);\s*$", d.split("SPECIALNETS", 1)[1], re.S | re.M)
        w = re.search(rf"(?:NEW|ROUTED) {layer} (\d+) \+ SHAPE (?:FOLLOWPIN|STRIPE) \( (-?\d+) (-?\d+) \) \( (\S+) (\S+) \)",
                      sec.group(1)) if sec else None
        if not w:
            continue
        x0, y0 = int(w.group(2)), int(w.group(3))
        x1 = int(w.group(4)) if w.group(4) != "*" else x0
        y1 = int(w.group(5)) if w.group(5) != "*" else y0
        li = ly.layer(*tech.layer(f"{layer}.text"))
        cell.shapes(li).insert(kdb.DText(net, kdb.DTrans((x0 + x1) / 2 / units, (y0 + y1) / 2 / units)))
        # a pin shape under the label (on the wire, half its width square) so that Magic makes the
        # supply a port of the block as the kit deck does from the label
        xc, yc, hw = (x0 + x1) / 2 / units, (y0 + y1) / 2 / units, int(w.group(1)) / units / 4
        cell.shapes(ly.layer(*tech.layer(f"{layer}.pin"))).insert(kdb.DBox(xc - hw, yc - hw, xc + hw, yc + hw))
        n += 1
    if fault == "cut_net":
        # a 0.6 um gap in the longest top-level Metal2 wire of a signal route
        li = ly.layer(*tech.layer("Metal2"))
        margin_y = 2 * tech.template("slice.height")
        best = None
        for s in cell.shapes(li).each():
            b = s.dbbox()
            inner = b.bottom > margin_y and b.top < cell.dbbox().top - margin_y  # not an IO pin's wire
            if inner and b.height() > 3 and b.width() < 0.4 and (best is None or b.height() > best.dbbox().height()):
                best = s
        b = best.dbbox()
        yc = b.center().y
        cell.shapes(li).erase(best)
        cell.shapes(li).insert(kdb.DBox(b.left, b.bottom, b.right, yc - 0.3))
        cell.shapes(li).insert(kdb.DBox(b.left, yc + 0.3, b.right, b.top))
    if fault == "m2_short_gap":
        # two Metal2 stubs 0.10 um apart (M2.b is 0.21) in the die margin
        li = ly.layer(*tech.layer("Metal2"))
        cell.shapes(li).insert(kdb.DBox(1.0, 1.0, 1.2, 3.0))
        cell.shapes(li).insert(kdb.DBox(1.3, 1.0, 1.5, 3.0))
    if not flat:  # hierarchical: the cells stay subcircuits with their own pin labels
        ly.write(str(out_gds))
        return n
    # flat top cell (extraction for simulation): the cells' rails and wells join only across instances
    for c in ly.each_cell():
        if c.cell_index() != cell.cell_index():
            for li in ly.layer_indexes():
                for s in list(c.shapes(li).each(kdb.Shapes.STexts)):
                    c.shapes(li).erase(s)
    cell.flatten(-1, True)
    for c in [c for c in ly.each_cell() if c.cell_index() != cell.cell_index()]:
        ly.delete_cell(c.cell_index())
    ly.write(str(out_gds))
    return n


def wire_lengths(out):
    lens, insts = {}, []
    for line in (out / "wirelength.csv").read_text().splitlines():
        p = line.split()
        if len(p) >= 3 and p[0] == "drt:":
            lens[p[1].replace("\\", "")] = float(p[2])
    for line in (out / "metrics.tcl.txt").read_text().splitlines():
        p = line.split()
        if p[0] == "inst":
            insts.append((p[1], p[2], p[3]))
    return lens, insts


def render_png(gds, top, png, max_px=900):
    sys.path.insert(0, str(REPO))
    from layout import write_gds
    write_gds.png(gds, top, png, max_px, aspect=0.6)


# ------------------------------------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", default=str(REPO / "tests/cases/block_mixed.v"),
                    help="any structural Verilog netlist of library cells (block_mixed.v uses every cell)")
    ap.add_argument("--top", default=None)
    ap.add_argument("--cells", default=str(REPO / "build/cells"))
    ap.add_argument("--ff-cells", default=str(REPO / "build/fflib"),
                    help="GDS and CDL of the laid-out flip-flops (make ff-cells); their LEF and Liberty are "
                    "imslice_ff.lef / imslice_ff_<corner>.lib beside imslice.lef")
    ap.add_argument("--views", default=str(REPO / "views/lib") if (REPO / "views/lib/imslice.lef").is_file()
                    else "build", help="directory of imslice.lef/imslice_site.lef/imslice_<corner>.lib, "
                    "or 'build' to regenerate them from build/cells into --out/views")
    ap.add_argument("--out", default=None, help="default build/block/<top>")
    ap.add_argument("--rows", type=int, default=0, help="rows (0: from the cell area, about square)")
    ap.add_argument("--util", type=float, default=0.5)
    ap.add_argument("--report", default=None, help="write the Markdown report (and PNG beside it)")
    ap.add_argument("--skip-signoff", action="store_true")
    ap.add_argument("--vectors", default=None, help="vector file for the post-layout simulation "
                    "(default: the netlist's name with .vec, when it exists)")
    ap.add_argument("--sim-corners", nargs="*", default=["typ", "slow"])
    ap.add_argument("--note", default="", help="a sentence added to the report (e.g. where the inputs came from)")
    ap.add_argument("--stop-after-pg", action="store_true", help="stop after the power-grid check (tests)")
    ap.add_argument("--reuse", action="store_true", help="keep the routed result of an earlier run in --out")
    ap.add_argument("--spec", default=None, help="the timing spec (default tech/timing.tech)")
    ap.add_argument("--fault", choices=("vref_off", "vref_float", "cut_net", "m2_short_gap", "tap_shift"))
    ap.add_argument("--place-tcl", help="Tcl that places the instances instead of global placement "
                    "(e.g. flow/slice_rows.tcl: one bit per row)")
    a = ap.parse_args(argv)
    res = {"fault": a.fault, "note": a.note, "netlist": _rel(Path(a.netlist).resolve()), "commit": _commit()}
    out = None
    try:
        top, ports, insts = parse_netlist(a.netlist)
        a.top = a.top or top
        out = Path(a.out or REPO / "build/block" / a.top).resolve()
        out.mkdir(parents=True, exist_ok=True)
        res["top"] = a.top
        log(f"netlist {a.netlist}: {len(insts)} instances, {len(ports)} ports")
        bad = check_pairs_true_to_true(insts)
        if bad:
            raise FlowError("pairs not wired true to true: " + "; ".join(bad))
        if a.views == "build":
            v = out / "views"
            log("views (LEF, site LEF, Liberty typ/slow/fast) regenerated into " + str(v))
            build_views(a.cells, v)
            # the flip-flops' views come from their own flow (make ff-lef, ff-char): the committed ones
            for f in sorted((REPO / "views/lib").glob("imslice_ff*")):
                shutil.copy(f, v / f.name)
        else:
            v = Path(a.views).resolve()
            log(f"views: {v} (committed LEF, site LEF, Liberty)")
        res["views"] = _rel(v)
        try:
            spec = block_sta.load(a.spec)
        except (block_sta.SpecError, tech.TechError) as e:
            raise FlowError(f"timing spec: {e}") from None
        res["spec"] = _rel(Path(spec["corners"].file))
        res["liberty_headers"] = block_sta.header_mismatches(spec, v)
        cd = Path(a.cells).resolve()
        res["cells"] = _rel(cd)
        dirs = [a.cells, a.ff_cells]
        # the flip-flops' own LEF (views/lib/imslice_ff.lef) joins the library when it is there
        cell_lefs = [v / "imslice.lef"] + ([v / "imslice_ff.lef"] if (v / "imslice_ff.lef").is_file() else [])
        lef_text = "".join(f.read_text() for f in cell_lefs)
        sizes, classes = lef_sizes(lef_text)
        used = sorted({c for c, _, _ in insts})
        unknown = [c for c in used if c not in sizes]
        if unknown:
            raise FlowError(f"{a.netlist}: cells {unknown} are not in the library ({v / 'imslice.lef'})")
        missing_gds = [c for c in set(used) | {"tap", "endcap_left", "endcap_right", "fill_1", "fill_2", "fill_4"}
                       if not cell_file(dirs, c, "gds").is_file()]
        if missing_gds:
            raise FlowError(f"no GDS in {a.cells} or {a.ff_cells} for {sorted(missing_gds)} (run `make cells`)")
        res["cells_without_views"] = sorted(set(library_cells(REPO / "cells")) - set(sizes))
        core_w, core_h, margin, area, rows, widest = floorplan(insts, sizes, a.rows, a.util)
        a.rows = rows
        vref_pins = [c for c in used if re.search(rf"MACRO {c}\n.*?PIN VREF.*?END {c}\n", lef_text, re.S)]
        a.has_vref = bool(vref_pins)
        res["vref_pin_cells"] = vref_pins
        res["antenna_lef_pins"] = len(re.findall(r"ANTENNA(?:GATE|DIFF)AREA", lef_text))
        res["floorplan"] = {"rows": rows, "widest_cell_um": widest, "core": [core_w, core_h]}
        a.cell_lefs = cell_lefs
        a.libs = {c: [v / n for n in spec[f"corner.{c}.liberty"].values] for c in spec["corners"].values}
        lost = [str(p) for ls in a.libs.values() for p in ls if not p.is_file()]
        if lost:
            raise FlowError(f"{spec['corners'].file}: Liberty files the timing spec names are not in {v}: {lost}")
        P = params_tcl(a, v, out, core_w, core_h, margin, a.fault, a.stop_after_pg)
        log(f"openroad: {rows} rows, core {core_w} x {core_h} um (widest cell {widest} um), die {P['die_w']} x "
            f"{P['die_h']} um, Vref stripes: {'yes (' + ', '.join(vref_pins) + ')' if vref_pins else 'none (no VREF pin)'}")
        t = time.time()
        o = openroad(out, a.reuse)
        res["openroad"] = o
        res["openroad_s"] = round(time.time() - t, 1)
        if a.reuse and (out / "result.json").is_file():
            res["openroad_s"] = json.loads((out / "result.json").read_text()).get("openroad_s", res["openroad_s"])
        if a.stop_after_pg:
            raise Stop()
        if o["rc"] != 0 or not (out / f"{a.top}.def").is_file():
            raise FlowError(f"openroad exit {o['rc']}: {o['errors'][:3]} (see {out / 'openroad.log'})")
        log(f"route DRC {o['route_drc']}, power grid {o['pg']}")
        res["taps"] = checks.taps_aligned(out / f"{a.top}.def")
        log(f"taps: {res['taps']['reason']}")
        # parasitics: the kit's one RC set, and each RC set of the timing spec scaled from it
        spefs = block_sta.extract_rc(out, a.top, spec, run)
        res["spef"] = {k: (_rel(p) if p else None) for k, p in spefs.items()}
        res["sta"], res["sta_applied"] = {}, {}
        for c in spec["corners"].values:
            s = block_sta.run_corner(out, a.top, v, c, spec, ports, spefs, run=run)
            res["sta"][c] = s
            try:
                res["sta_applied"][c] = spec_check.check(out, a.top, c, spec["corners"].file)
            except spec_check.CheckError as e:
                res["sta_applied"][c] = [f"the spec check cannot run: {e}"]
            log(f"STA {c}: " + ("NO TIMED PATH" if s["setup"]["no_paths"] else
                                f"setup WNS {s['setup']['wns']} ns ({s['path']}), hold WNS {s['hold']['wns']} ns")
                + f", {len(s['limit_violations'])} limit violations, {len(s['warnings'])} warnings"
                + (f", {len(res['sta_applied'][c])} values not as the spec" if res["sta_applied"][c] else ""))
        lib_text = (v / "imslice_typ.lib").read_text()
        res["dsl_vref"] = {}
        for c in spec["corners"].values:   # the corners this run timed (--spec may name others)
            m = re.search(r"voltage_map \(VREF, ([-+0-9.eE]+)\)", (v / f"imslice_{c}.lib").read_text())
            if m and res.get("vref_pin_cells"):
                res["dsl_vref"][c] = float(m.group(1))
        res["untimed_cells"] = [c for c in used if (m := re.search(rf"^  cell \({c}\) \{{(.*?)^  \}}", lib_text, re.S | re.M))
                                and "timing ()" not in m.group(1) and re.search(r"^    pin \(", m.group(1), re.M)]
        res["n_insts"] = len(insts)
        lens, placed = wire_lengths(out)
        res["wirelength"] = round(sum(lens.values()), 2)
        res["pairs"] = [(t_, c_, lens[t_], lens[c_]) for t_, c_ in pairs_of(ports, insts) if t_ in lens and c_ in lens]
        counts = {}
        for _, m, _ in placed:
            counts[m] = counts.get(m, 0) + 1
        res["cell_counts"] = counts
        res["logic_area"] = round(area, 3)
        res["core_area"] = round(core_w * core_h, 3)
        res["util"] = round(area / (core_w * core_h), 4)
        res["core"] = (core_w, core_h)
        write_cdl(a.top, ports, insts, dirs, out / f"{a.top}.cdl")
        write_cdl(a.top, ports, insts, dirs, out / f"{a.top}_lvs.cdl", bulk_pins=True)
        placed_masters = sorted({m for _, m, _ in placed})
        gds0 = merge(out, a.top, [cell_file(dirs, c, "gds") for c in placed_masters],
                     [TECH_LEF, v / "imslice_site.lef", *cell_lefs])
        gds = out / f"{a.top}_lvs.gds"
        nl = label(gds0, gds, a.top, out / f"{a.top}.def", a.fault, flat=False)
        log(f"merged GDS {gds} ({nl} labels), hierarchical")
        if not a.skip_signoff:
            from signoff import common as so
            from concurrent.futures import ThreadPoolExecutor
            log("kit DRC (--no_density), kit LVS and Magic/netgen LVS (hierarchical) on the merged GDS, side by side")
            for d_ in ("drc", "lvs", "lvs_netgen"):
                shutil.rmtree(out / d_, ignore_errors=True)
            with ThreadPoolExecutor(2) as ex:
                fd = ex.submit(so.drc, gds, a.top, out / "drc")
                fl = ex.submit(checks.lvs_kit, gds, a.top, out / f"{a.top}_lvs.cdl", out / "lvs")
                d = fd.result()
                l_ = fl.result()
                n_ = checks.lvs_netgen(gds, a.top, out / f"{a.top}_lvs.cdl", out / "lvs_netgen")
            res["drc"] = {"passed": d.passed, "count": d.count, "reason": d.reason}
            res["lvs"] = {"passed": l_.passed, "reason": l_.reason}
            res["lvs_netgen"] = {"passed": n_.passed, "reason": n_.reason}
            for r_ in (d, l_, n_):
                log(r_.line())
        vec = Path(a.vectors) if a.vectors else Path(a.netlist).with_suffix(".vec")
        res["vectors"] = _rel(vec.resolve()) if vec.is_file() else None
        if vec.is_file() and a.sim_corners:
            res["sim"] = block_sim.run(gds, a.top, ports, a.netlist, vec, out / "sim", a.sim_corners,
                                       lib_v=v / "imslice.v", log=log)
        if a.report:
            write_report(res, Path(a.report), gds, a.top)
    except Stop:
        pass
    except (FlowError, block_sim.SimError) as e:
        res["error"] = str(e)
        log(f"ERROR {e}")
    ok = verdict(res)
    res["checks"] = ok
    if out is not None:
        (out / "result.json").write_text(json.dumps(res, indent=1, default=str) + "\n")
    for name, (state, why) in ok.items():
        log(f"{name:<24} {state}  {why}")
    failed = [k for k, (s, _) in ok.items() if s == "FAIL"]
    log(("PASS" if not failed else "FAIL: " + ", ".join(failed)) + (f" (result {out / 'result.json'})" if out else ""))
    if res.get("sta"):   # the run ends with the STA section, one row per corner
        print(block_sta.section(res.get("top"), res["sta"], res.get("spec")), flush=True)
    return 0 if not failed else 1


class Stop(Exception):
    """--stop-after-pg: the run ends after the power-grid check."""


def _rel(p):
    p = Path(p)
    return str(p.relative_to(REPO)) if p.is_relative_to(REPO) else str(p)


def verdict(res):
    """One verdict per check: {check: ("PASS" | "FAIL" | "n/a", reason)}. A check that could not run
    because an earlier step failed is a FAIL naming that step."""
    v = {}
    if "error" in res:
        v["flow"] = ("FAIL", res["error"])
    o = res.get("openroad")
    if o is None:
        v.setdefault("flow", ("FAIL", "openroad did not run"))
        return v
    for n, s in o["pg"].items():
        v[f"power grid {n}"] = (s, "check_power_grid" + (": " + "; ".join(m for m in o.get("pg_msgs", []) if f" {n} " in m)[:200]
                                                         if s != "PASS" else ""))
    if "VREF" not in o["pg"]:
        v["power grid VREF"] = ("n/a", "no cell with a VREF pin: no Vref stripe")
    if "route_drc" not in o or o.get("route_drc") is None:
        if "sta" in res or "error" in res:
            v["routing DRC"] = ("FAIL", "no routing result")
        return v
    v["routing DRC"] = ("PASS" if o["route_drc"] == 0 else "FAIL", f"{o['route_drc']} violations")
    if o.get("antenna") is not None or "taps" in res:
        n_ant = o.get("antenna")
        v["antenna (check_antennas)"] = (
            ("FAIL", "the LEF has no ANTENNAGATEAREA/ANTENNADIFFAREA: check_antennas has nothing to check")
            if not res.get("antenna_lef_pins") else
            ("FAIL", "no check_antennas result") if n_ant is None else
            ("PASS" if n_ant == 0 else "FAIL", f"{n_ant} net violations ({res['antenna_lef_pins']} antenna values in the LEF)"))
    if "taps" in res:
        v["taps aligned"] = ("PASS" if res["taps"]["passed"] else "FAIL", res["taps"]["reason"])
    if "liberty_headers" in res and "sta" in res:
        h = res["liberty_headers"]
        v["Liberty corners (spec)"] = ("FAIL", "; ".join(h)[:300]) if h else (
            "PASS", "every Liberty file's operating conditions are its corner's in the timing spec")
    for c, s in res.get("sta", {}).items():
        v.update(block_sta.verdict(c, s, res.get("untimed_cells", [])))
        d = res.get("sta_applied", {}).get(c)
        if d is not None:
            v[f"STA {c} applied = spec"] = ("FAIL", "; ".join(d)[:300]) if d else (
                "PASS", "OpenSTA holds every value of the timing spec")
    for k, name in (("drc", "merged DRC (kit)"), ("lvs", "LVS kit (hierarchical)"), ("lvs_netgen", "LVS netgen (hierarchical)")):
        if k in res:
            v[name] = ("PASS" if res[k]["passed"] else "FAIL", res[k].get("reason", "")[:300])
        elif "sta" in res:
            v[name] = ("FAIL", "sign-off skipped")
    sim = res.get("sim")
    if sim:
        for c, s in sim["corners"].items():
            v[f"post-layout sim {c}"] = ("PASS" if s["passed"] else "FAIL", s["reason"])
        v["Verilog reference"] = ("PASS" if sim["reference"]["passed"] else "FAIL", sim["reference"]["reason"])
    elif "drc" in res:
        v["post-layout sim"] = ("n/a", "vectors given, no corner simulated (--sim-corners)" if res.get("vectors")
                                else "no vector file beside the netlist")
    return v


def path_delay(s):
    """The worst setup path's delay from its input port (arrival less the input delay), or its arrival
    when it starts at a register."""
    st = s.get("setup", {})
    if st.get("arrival") is None:
        return None
    c = s.get("corner")
    d = s.get("values", {}).get(f"corner.{c}.input.delay.max", 0.0) if st.get("start") and "/" not in st["start"] else 0.0
    return round(st["arrival"] - d, 4)


def _pulse_cells(s):
    pw = s.get("pulse_width") or {}
    if not pw.get("reported") or pw.get("unread"):
        return "not read | not read"
    rows = pw["rows"]
    have = {(x["pin"], x["side"]) for x in rows}
    lost = sum((p, side) not in have for p in pw["clock_pins"] for side in ("high", "low"))
    return (f"{min(x['slack'] for x in rows):.4f}" if rows else "no clock pin") + f" | {lost}"


def _range_cell(s):
    rg = s.get("ranges") or {}
    if "error" in rg or "outside" not in rg:
        return "not read"
    return f"{len({x['at'] for x in rg['outside']})} of {rg['lookups']}"


def range_rows(res):
    """Markdown: every table lookup outside its Liberty table's range, one row per instance pin pair,
    cell, arc, variable and side (its edges and max/min analyses merged), the value at each corner."""
    corners = list(res.get("sta", {}))
    groups = {}
    for c, s in res.get("sta", {}).items():
        for x in (s.get("ranges") or {}).get("outside", []):
            k = (x["from"], x["to"], x["cell"], x["arc"], x["variable"], x["side"], x["end"])
            g = groups.setdefault(k, {})
            pick = max if x["side"] == "above" else min
            g[c] = pick(g.get(c, x["value"]), x["value"])
    if not groups:
        return []
    L = ["Table lookups outside their Liberty table's range (OpenSTA extrapolates them; flow/sta_ranges.py reads "
         "report_dcalc of every timing arc, late and early): one row per pin pair, arc, table variable and side, "
         "the furthest value at each corner ('-': inside there). Each corner with any is on the list of figures "
         "not yet met (reports/unmet.md).", "",
         "| from | to | cell | arc | variable | side | table end | " + " | ".join(corners) + " |",
         "|---|---|---|---|---|---|---|" + "---|" * len(corners)]
    for k in sorted(groups):
        g = groups[k]
        L.append(f"| {k[0]} | {k[1]} | {k[2]} | {k[3]} | {k[4]} | {k[5]} | {k[6]:g} | "
                 + " | ".join(f"{g[c]:g}" if c in g else "-" for c in corners) + " |")
    return L + [""]


def sta_table(res):
    """Markdown: one row per corner of the timing spec."""
    f = lambda x: "-" if x is None else f"{x:.4f}"  # noqa: E731
    L = [f"STA per corner, set up from the timing spec ({res.get('spec', 'tech/timing.tech')}): setup (max) and hold "
         "(min) slack, every limit violator (max slew / capacitance / fanout: the spec's and the Liberty's own pin limits), "
         "the Liberty files and parasitics OpenSTA read.", "",
         "| corner | clock period (ns) | setup WNS (ns) | setup TNS (ns) | hold WNS (ns) | hold TNS (ns) | "
         "limit violations | pulse width least slack (ns) | clock pin phases without a minimum | lookups outside tables | "
         "worst setup path | Liberty | parasitics |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, s in res.get("sta", {}).items():
        lv = s["limit_violations"]
        kinds = {}
        for x in lv:
            kinds[x["check"]] = kinds.get(x["check"], 0) + 1
        clk = s["values"].get("clock.port")
        L.append(f"| {c} | {s['period']:g} ({'virtual' if clk == block_sta.VIRTUAL else clk}) | {f(s['setup']['wns'])} | "
                 f"{f(s['setup']['tns'])} | {f(s['hold']['wns'])} | {f(s['hold']['tns'])} | {len(lv)}"
                 + (f" ({', '.join(f'{k} {n}' for k, n in kinds.items())})" if kinds else "") + " | "
                 + _pulse_cells(s) + " | " + _range_cell(s) + " | "
                 + (f"{s['setup']['start']} -> {s['setup']['end']}" if s['setup']['start'] else "none") + " | "
                 + ", ".join(Path(p).name for p in s["liberty"]) + f" | {Path(s['spef']).name if s['spef'] else 'none'} |")
    L.append("")
    worst = [(c, x) for c, s in res.get("sta", {}).items() for x in s["limit_violations"]]
    if worst:
        L += ["Worst limit violators (three per corner and check; the list of figures not yet met holds each "
              "corner that has any: reports/unmet.md):", "",
              "| corner | check | pin | value | limit |", "|---|---|---|---|---|"]
        seen = {}
        for c, x in worst:
            k = (c, x["check"])
            seen[k] = seen.get(k, 0) + 1
            if seen[k] <= 3:
                L.append(f"| {c} | {x['check']} | {x['pin']} | {x['value']:g} | {x['limit']:g} |")
        L.append("")
    return L


def _commit():
    """The commit the run is made from (read when the run starts), '+ changes' when the work tree's
    tracked files differ from it."""
    from signoff import common as so
    return so.run_commit(untracked=False)


def write_report(res, path, gds, top):
    png = path.with_suffix(".png")
    render_png(gds, top, png)
    o = res["openroad"]
    rows = []
    for t_, c_, lt, lc in res["pairs"]:
        mx = max(lt, lc)
        rows.append((t_, c_, lt, lc, abs(lt - lc) / mx * 100 if mx else 0.0))
    rows.sort(key=lambda r: -r[4])
    mism = [r[4] for r in rows]
    ok = verdict(res)
    failed = [k for k, (s, _) in ok.items() if s == "FAIL"]
    L = [f"# OpenROAD block: {top}", "",
         f"`make block NETLIST={res['netlist']}` (flow/block.py, flow/block.tcl) at commit {res.get('commit', 'unknown')}. Generated; numbers from "
         f"build/block/{top}/result.json. Verdict: **{'PASS' if not failed else 'FAIL (' + ', '.join(failed) + ')'}**.", "",
         "| check | verdict | detail |", "|---|---|---|"]
    L += [f"| {k} | {s} | {why.replace('|', '/')[:240]} |" for k, (s, why) in ok.items()]
    L += ["", "| item | value |", "|---|---|",
          f"| netlist | {res['netlist']} |",
          f"| cells (netlist / all placed incl. taps, end caps, fills) | {res['n_insts']} / "
          f"{sum(res['cell_counts'].values())} |",
          "| cell mix | " + ", ".join(f"{k} {v}" for k, v in sorted(res['cell_counts'].items())) + " |",
          f"| floorplan | {res['floorplan']['rows']} rows, core {res['core'][0]} x {res['core'][1]} um "
          f"({res['core_area']} um2), widest cell {res['floorplan']['widest_cell_um']} um |",
          f"| utilisation (logic cells / core) | {res['util'] * 100:.1f} % |",
          f"| routed wire length (signal) | {res['wirelength']} um |",
          f"| routing DRC / antenna (OpenROAD check_antennas) | {o['route_drc']} / {o['antenna']} |"]
    L += [f"| views (LEF/Liberty) / cell GDS+CDL | {res['views']} / {res['cells']} |",
          f"| parasitics for STA | OpenROAD extract_parasitics with the kit's one RC set (rcx patterns), scaled per "
          f"RC set by adjust_rc as the timing spec says: {', '.join(Path(p).name for p in res['spef'].values() if p)} |",
          f"| openroad run time | {res['openroad_s']} s |"]
    sim = res.get("sim")
    if sim:
        L.append(f"| post-layout simulation | {sim['extraction']}; vectors {res['vectors']} ({sim['n_vectors']}), "
                 f"{sim['period_ns']} ns each; reference: {sim['reference']['tool']} on the Verilog netlist |")
    L.append("")
    L += sta_table(res)
    L += range_rows(res)
    if sim:
        st = [(c, s.get("settle_ns")) for c, s in sim["corners"].items() if s.get("settle_ns") is not None]
        if st:
            L += ["Latest output edge after an input change in the post-layout simulation (VDD/2 crossing, "
                  "from the vector's input edge), beside OpenSTA's worst setup path on the Liberty "
                  "(its arrival less the input delay; the spec's input transition and output load, SPEF):", "",
                  "| corner | post-layout, latest output edge (ns) | STA worst path (ns) | STA / post-layout |",
                  "|---|---|---|---|"]
            for c, x in st:
                a = path_delay(res["sta"].get(c, {}))
                L.append(f"| {c} | {x} | {a} | {a / x:.2f} |" if a and x else f"| {c} | {x} | {a} | - |")
            L += ["", "Below 1, STA is optimistic against the extracted block at that corner (a Liberty hole "
                  "to read before trusting its slack); the two benches differ in input edges and loads."]
            L.append("")
        for c, s in sim["corners"].items():
            if s.get("mismatches"):
                L += [f"Post-layout simulation at {c}: first mismatches:", "",
                      "| vector | expected | simulated |", "|---|---|---|"]
                L += [f"| {m['inputs']} | {m['expected']} | {m['got']} |" for m in s["mismatches"][:8]]
                L.append("")
    if mism:
        L += [f"True/complement routed length mismatch over {len(rows)} differential pairs: median "
              f"{sorted(mism)[len(mism) // 2]:.0f} %, worst {mism[0]:.0f} % (|Lt - Lc| / max). "
              "The router does not pair nets.", ""]
    L += [("Vref: Metal3 stripe on track 6 of every row and the core ring as the special net VREF, joining the VREF "
           f"pins of {', '.join(res['vref_pin_cells'])}." if res["vref_pin_cells"] else
           "Vref: no cell of this netlist has a VREF pin, so no Vref stripe or ring is built."),
          *([f"Cells with signal pins but no timing arcs in the Liberty, so paths through them are not "
             f"timed: {', '.join(res['untimed_cells'])}."] if res.get("untimed_cells") else []),
          *([f"DSL timing: the Liberty's DSL arcs hold at VREF = "
             + " / ".join(f"{c} {x:g}" for c, x in res["dsl_vref"].items())
             + " V (vref_bias's level at each corner, views/dsl_arcs.py); at any other Vref the DSL datasheet "
               "(reports/dsl_datasheet.md) applies."] if res.get("dsl_vref") else []),
          "", *([res["note"], ""] if res.get("note") else []),
          f"![routed block]({png.name})", ""]
    path.write_text("\n".join(L))


if __name__ == "__main__":
    sys.exit(main())
