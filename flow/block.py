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

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
TECH_LEF = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
OPENROAD = shutil.which("openroad") or "/usr/local/bin/openroad"
STA = shutil.which("sta") or "/usr/local/bin/sta"
KLAYOUT = shutil.which("klayout") or "/usr/local/bin/klayout"
CORNERS = ("typ", "slow")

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


def write_cdl(top, ports, insts, cells_dir, out):
    """The block's netlist expanded with the cells' CDL (logic cells only: tap/fill/end caps have
    no devices and no signal pins)."""
    used = sorted({c for c, _, _ in insts})
    lines = [f"* {top}: written by flow/block.py from the Verilog netlist and build/cells/*.cdl", ""]
    pinorder = {}
    for c in used:
        text = (Path(cells_dir) / f"{c}.cdl").read_text()
        m = re.search(rf"^\.SUBCKT\s+{c}\s+([^\n]*)", text, re.M | re.I)
        pinorder[c] = m.group(1).split()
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
        lines.append(f"X{name} " + " ".join(nets) + f" {c}")
    lines.append(".ENDS")
    Path(out).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------------------------
# OpenROAD

def floorplan(insts, sizes, rows, util):
    pitch = tech.template("column.pitch")
    row_h = tech.template("slice.height")
    area = sum(sizes[c][0] * sizes[c][1] for c, _, _ in insts)
    cols = math.ceil(area / util / (rows * row_h) / pitch)
    core_w = round(cols * pitch, 3)
    # margin for the core ring: a whole number of columns that is also a whole number of
    # 0.42 tracks and of rows (10.08 um = 21 x 0.48 = 24 x 0.42 = 2 x 5.04)
    unit = row_h * 2
    return core_w, round(rows * row_h, 3), unit, area


def params_tcl(a, v, out, core_w, core_h, margin, fault, stop_pg=False):
    t = tech.template
    row_h = t("slice.height")
    vref_y = tech.track_y(int(t("vref.track")))
    if fault == "vref_off":
        vref_y += t("track.pitch.y")  # one track off: the stripe no longer lies on the VREF pins
    P = {
        "top": a.top, "tech_lef": TECH_LEF, "site_lef": v / "imslice_site.lef", "cell_lef": v / "imslice.lef",
        "lib_typ": v / "imslice_typ.lib", "verilog": Path(a.netlist).resolve(), "out": out,
        "site": t("site.name"), "row_h": row_h, "rows": a.rows,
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


def run(cmd, logfile, env=None, timeout=900):
    e = dict(os.environ, **(env or {}))
    with open(logfile, "w") as fh:
        p = subprocess.Popen([str(c) for c in cmd], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True, env=e, stdin=subprocess.DEVNULL)
        t_end = time.time() + timeout
        for line in p.stdout:
            fh.write(line)
            if line.startswith("[block") or line.startswith("PGCHECK") or line.startswith("ROUTE_DRC"):
                print("    " + line.rstrip(), flush=True)
            if time.time() > t_end:
                p.kill()
                raise FlowError(f"{cmd[0]}: timeout, see {logfile}")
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
    res["pg"] = {n: ("PASS" if re.search(rf"^PGCHECK\S* {n} PASS", text, re.M)
                     and not re.search(rf"^PGCHECK\S* {n} FAIL", text, re.M) else "FAIL")
                 for n in ("VDD", "VSS", "VREF")}
    if "PGCHECK_ROUTED" not in text and "stopped after the power grid check" not in text:
        res["pg"] = {n: "FAIL" for n in res["pg"]}  # the routed design was never checked
    res["pg_msgs"] = re.findall(r"^PGCHECK\S* \S+ FAIL.*$", text, re.M)
    res["errors"] = re.findall(r"^\[ERROR [^\n]*", text, re.M)
    m = re.search(r"Found (\d+) net violations", text)
    res["antenna"] = int(m.group(1)) if m else None
    return res


# ------------------------------------------------------------------------------------------------
# OpenSTA

STA_TCL = """\
read_liberty {lib}
read_verilog {v}
link_design {top}
{spef}
create_clock -name vclk -period {period}
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition {slew} [all_inputs]
set_load {load} [all_outputs]
report_checks -path_delay max -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_tns
exit
"""


def sta(out, top, v, corner, spef, period=10.0):
    tcl = out / f"sta_{corner}.tcl"
    tcl.write_text(STA_TCL.format(lib=v / f"imslice_{corner}.lib", v=out / f"{top}.routed.v", top=top,
                                  spef=f"read_spef {spef}" if spef else "", period=period,
                                  slew=0.05, load=0.005))
    rc, text = run([STA, "-no_init", "-no_splash", "-exit", tcl], out / f"sta_{corner}.log")
    # an unresolved cell shows as "module X not found. Creating black box" (a warning): any warning fails
    warn = [l for l in text.splitlines() if re.search(r"warning|error|black box|not found|unknown", l, re.I)]
    wns = re.search(r"^worst slack max (\S+)", text, re.M)
    arr = re.search(r"^\s*(\S+)\s+data arrival time", text, re.M)
    return {"rc": rc, "warnings": warn, "wns": float(wns.group(1)) if wns else None,
            "arrival": float(arr.group(1)) if arr else None, "period": period}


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


def label(gds, out_gds, top, defpath, fault=None):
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
    # flat top cell for LVS: the cells' rails and wells join only across instances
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
                    help="block_mixed.v uses every cell (DCVS, DSL, interface, Vref bias); block_adder8.v the DCVS cells")
    ap.add_argument("--top", default=None)
    ap.add_argument("--cells", default=str(REPO / "build/cells"))
    ap.add_argument("--views", default=str(REPO / "views/lib") if (REPO / "views/lib/imslice.lef").is_file()
                    else "build", help="directory of imslice.lef/imslice_site.lef/imslice_<corner>.lib, "
                    "or 'build' to regenerate them from build/cells into --out/views")
    ap.add_argument("--out", default=str(REPO / "build/block"))
    ap.add_argument("--rows", type=int, default=6)
    ap.add_argument("--util", type=float, default=0.5)
    ap.add_argument("--report", default=None, help="write the Markdown report (and PNG beside it)")
    ap.add_argument("--skip-signoff", action="store_true")
    ap.add_argument("--note", default="", help="a sentence added to the report (e.g. where the inputs came from)")
    ap.add_argument("--stop-after-pg", action="store_true", help="stop after the power-grid check (tests)")
    ap.add_argument("--reuse", action="store_true", help="keep the routed result of an earlier run in --out")
    ap.add_argument("--fault", choices=("vref_off", "vref_float", "cut_net", "m2_short_gap"))
    ap.add_argument("--place-tcl", help="Tcl that places the instances instead of global placement "
                    "(e.g. flow/slice_rows.tcl: one bit per row)")
    a = ap.parse_args(argv)
    out = Path(a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    res = {"fault": a.fault, "note": a.note}
    try:
        top, ports, insts = parse_netlist(a.netlist)
        a.top = a.top or top
        log(f"netlist {a.netlist}: {len(insts)} instances, {len(ports)} ports")
        bad = check_pairs_true_to_true(insts)
        if bad:
            raise FlowError("pairs not wired true to true: " + "; ".join(bad))
        if a.views == "build":
            v = out / "views"
            log("views (LEF, site LEF, Liberty typ/slow) regenerated into " + str(v))
            build_views(a.cells, v)
        else:
            v = Path(a.views).resolve()
            log(f"views: {v} (committed LEF, site LEF, Liberty typ/slow)")
        res["views"] = str(v.relative_to(REPO)) if v.is_relative_to(REPO) else str(v)
        cd = Path(a.cells).resolve()
        res["cells"] = str(cd.relative_to(REPO)) if cd.is_relative_to(REPO) else str(cd)
        sizes, classes = lef_sizes((v / "imslice.lef").read_text())
        missing_gds = [c for c in sizes if not (Path(a.cells) / f"{c}.gds").is_file()]
        if missing_gds:
            raise FlowError(f"no GDS in {a.cells} for {missing_gds} (run `make cells`)")
        logic = sorted(c for c, k in classes.items() if k == "CORE")
        res["unused_cells"] = sorted(set(logic) - {c for c, _, _ in insts})
        res["cells_without_views"] = sorted(set(library_cells(REPO / "cells")) - set(sizes))
        if res["cells_without_views"]:
            log(f"described cells not in the views yet (not in this block): {res['cells_without_views']}")
        core_w, core_h, margin, area = floorplan(insts, sizes, a.rows, a.util)
        P = params_tcl(a, v, out, core_w, core_h, margin, a.fault, a.stop_after_pg)
        vref_pins = [c for c in sizes if re.search(rf"MACRO {c}\b.*?PIN VREF.*?END {c}",
                                                      (v / "imslice.lef").read_text(), re.S)]
        res["vref_pin_cells"] = vref_pins
        log(f"openroad: core {core_w} x {core_h} um, die {P['die_w']} x {P['die_h']} um")
        t = time.time()
        o = openroad(out, a.reuse)
        res["openroad"] = o
        res["openroad_s"] = round(time.time() - t, 1)
        if a.reuse and (out / "result.json").is_file():
            res["openroad_s"] = json.loads((out / "result.json").read_text()).get("openroad_s", res["openroad_s"])
        if o["rc"] != 0 or not (out / f"{a.top}.def").is_file():
            raise FlowError(f"openroad exit {o['rc']}: {o['errors'][:3]} (see {out / 'openroad.log'})")
        log(f"route DRC {o['route_drc']}, power grid {o['pg']}")
        # parasitics for STA: OpenROAD's extractor with the kit's pattern rules where they lie
        spef = out / f"{a.top}.spef"
        rcx = PLATFORM / "IHP_rcx_patterns.rules"
        (out / "rcx.tcl").write_text(f"read_db {out / (a.top + '.odb')}\n"
                                     f"extract_parasitics -ext_model_file {rcx}\nwrite_spef {spef}\n")
        rc, _ = run([OPENROAD, "-no_init", "-exit", out / "rcx.tcl"], out / "rcx.log")
        res["spef"] = spef.is_file() and rc == 0
        res["sta"] = {}
        for c in CORNERS:
            s = sta(out, a.top, v, c, spef if res["spef"] else None)
            res["sta"][c] = s
            log(f"STA {c}: worst slack {s['wns']} ns (arrival {s['arrival']} ns, period {s['period']} ns), "
                f"{len(s['warnings'])} warnings")
        lib_text = (v / "imslice_typ.lib").read_text()
        untimed = []
        for c in sorted({c for c, _, _ in insts}):
            m = re.search(rf"^  cell \({c}\) \{{(.*?)^  \}}", lib_text, re.S | re.M)
            if m and "timing ()" not in m.group(1):
                untimed.append(c)
        res["untimed_cells"] = untimed
        res["n_insts"] = len(insts)
        lens, placed = wire_lengths(out)
        res["wirelength"] = round(sum(lens.values()), 2)
        res["pairs"] = []
        for t_, c_ in pairs_of(ports, insts):
            lt, lc = lens.get(t_), lens.get(c_)
            if lt is None or lc is None:
                continue
            res["pairs"].append((t_, c_, lt, lc))
        counts = {}
        for _, m, _ in placed:
            counts[m] = counts.get(m, 0) + 1
        res["cell_counts"] = counts
        res["logic_area"] = round(area, 3)
        res["core_area"] = round(core_w * core_h, 3)
        res["util"] = round(area / (core_w * core_h), 4)
        res["core"] = (core_w, core_h)
        write_cdl(a.top, ports, insts, a.cells, out / f"{a.top}.cdl")
        used = sorted({m for _, m, _ in placed})
        gds0 = merge(out, a.top, [Path(a.cells) / f"{c}.gds" for c in used],
                     [TECH_LEF, v / "imslice_site.lef", v / "imslice.lef"])
        gds = out / f"{a.top}_lvs.gds"
        nl = label(gds0, gds, a.top, out / f"{a.top}.def", a.fault)
        log(f"merged GDS {gds} ({nl} labels)")
        if not a.skip_signoff:
            from signoff import common as so
            from concurrent.futures import ThreadPoolExecutor
            log("kit DRC (--no_density) and LVS on the merged GDS, side by side")
            for d_ in (out / "drc", out / "lvs"):
                shutil.rmtree(d_, ignore_errors=True)
            with ThreadPoolExecutor(2) as ex:
                fd = ex.submit(so.drc, gds, a.top, out / "drc")
                fl = ex.submit(so.lvs, gds, a.top, out / f"{a.top}.cdl", out / "lvs")
                d, l_ = fd.result(), fl.result()
            res["drc"] = {"passed": d.passed, "count": d.count, "reason": d.reason}
            res["lvs"] = {"passed": l_.passed, "reason": l_.reason}
            log(d.line())
            log(l_.line())
        if a.report:
            write_report(res, Path(a.report), gds, a.top)
    except FlowError as e:
        res["error"] = str(e)
        log(f"ERROR {e}")
    (out / "result.json").write_text(json.dumps(res, indent=1, default=str) + "\n")
    ok = verdict(res)
    log(("PASS" if not ok else "FAIL: " + "; ".join(ok)) + f" (result {out / 'result.json'})")
    return 0 if not ok else 1


def verdict(res):
    bad = []
    if "error" in res:
        return [res["error"]]
    o = res["openroad"]
    if o["route_drc"] != 0:
        bad.append(f"routing DRC {o['route_drc']}")
    for n, s in o["pg"].items():
        if s != "PASS":
            bad.append(f"check_power_grid {n}")
    for c, s in res["sta"].items():
        if s["rc"] != 0 or s["wns"] is None or s["warnings"]:
            bad.append(f"STA {c}: {s['warnings'][:3] or 'no result'}")
    if res.get("unused_cells"):
        bad.append(f"cells not used: {res['unused_cells']}")
    for k in ("drc", "lvs"):
        if k in res and not res[k]["passed"]:
            bad.append(f"{k.upper()}: {res[k]['reason'][:300]}")
    if "drc" not in res:
        bad.append("sign-off skipped")
    return bad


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
    L = [f"# OpenROAD block: {top}", "",
         f"`make block` (flow/block.py, flow/block.tcl); netlist tests/cases/{top}.v (every cell of the library). Generated; numbers from "
         f"build/block/result.json.", "",
         "| item | value |", "|---|---|",
         f"| cells (netlist / all placed incl. taps, end caps, fills) | {res['n_insts']} / "
         f"{sum(res['cell_counts'].values())} |",
         "| cell mix | " + ", ".join(f"{k} {v}" for k, v in sorted(res['cell_counts'].items())) + " |",
         f"| core | {res['core'][0]} x {res['core'][1]} um ({res['core_area']} um2) |",
         f"| utilisation (logic cells / core) | {res['util'] * 100:.1f} % |",
         f"| routed wire length (signal) | {res['wirelength']} um |",
         f"| routing DRC / antenna | {o['route_drc']} / {o['antenna']} |",
         f"| check_power_grid VDD / VSS / VREF | {o['pg']['VDD']} / {o['pg']['VSS']} / {o['pg']['VREF']} |",
         ]
    for c in CORNERS:
        s = res["sta"][c]
        L.append(f"| worst slack {c} (period {s['period']} ns, worst arrival {s['arrival']} ns) | {s['wns']} ns |")
    src_dir = res["views"] if not Path(res["views"]).is_absolute() else "views/chardata"
    if src_dir.startswith("build"):
        src_dir = "views/chardata"
    try:
        src = subprocess.run(["git", "-C", str(REPO), "log", "-1", "--format=%h %cd", "--date=short", "--",
                              src_dir], capture_output=True, text=True).stdout.strip() or "uncommitted"
        dirty = subprocess.run(["git", "-C", str(REPO), "status", "--porcelain", "--", src_dir],
                               capture_output=True, text=True).stdout.strip()
    except OSError:
        src, dirty = "unknown", ""
    L.append(f"| views (LEF/Liberty) / cell GDS+CDL | {res['views']} / {res['cells']} |")
    L.append(f"| LEF/Liberty source | {src_dir} at {src}{' + local changes' if dirty else ''} "
             "(virtual clock; the period is a reference, not a target) |")
    L += [f"| parasitics | {'OpenROAD extract_parasitics (kit rcx patterns), SPEF' if res['spef'] else 'none (no SPEF)'} |",
          f"| merged-GDS DRC (kit, --no_density) | {res.get('drc', {}).get('reason', 'not run')} |",
          f"| merged-GDS LVS (kit) | {res.get('lvs', {}).get('reason', 'not run')[:200]} |",
          f"| openroad run time | {res['openroad_s']} s |", ""]
    if mism:
        L += [f"True/complement routed length mismatch over {len(rows)} differential pairs: median "
              f"{sorted(mism)[len(mism) // 2]:.0f} %, worst {mism[0]:.0f} % (|Lt - Lc| / max). "
              "The router does not pair nets. Worst five:", "",
              "| true | complement | L true (um) | L compl. (um) | mismatch |", "|---|---|---|---|---|"]
        L += [f"| {t} | {c} | {lt:.1f} | {lc:.1f} | {m:.0f} % |" for t, c, lt, lc, m in rows[:5]]
        L.append("")
    L += ["Vref: the Metal3 stripe on track 6 of every row and the Metal4/Metal5 ring are built as the special net "
          "VREF; " + (f"cells with a VREF pin (all joined, checked by check_power_grid): {', '.join(res['vref_pin_cells'])}." if res["vref_pin_cells"] else
                      "no cell of the library has a VREF pin yet, so check_power_grid on VREF checks only that the "
                      "stripes are joined to the ring (no instance connects)."),
          *([f"Cells described in cells/ but not yet in the views (so not in this block): "
             f"{', '.join(res['cells_without_views'])}."] if res.get("cells_without_views") else []),
          *([f"Cells with no timing arcs in the Liberty (DSL: datasheet instead), so paths through them are not "
             f"timed: {', '.join(res['untimed_cells'])}."] if res.get("untimed_cells") else []),
          "No buffers on the slice site: repair_design, CTS and timing-driven placement are skipped.", "",
          *([res["note"]] if res.get("note") else []), "",
          f"![routed block]({png.name})", ""]
    path.write_text("\n".join(L))


if __name__ == "__main__":
    sys.exit(main())
