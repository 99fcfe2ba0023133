"""Kit sign-off calls used by the layout tests (until signoff.common lands): KLayout DRC with
--no_density, KLayout LVS judged from the log/lvsdb, Magic full DRC. Never waives anything."""
import os
import re
import subprocess
import xml.etree.ElementTree as ET
from pathlib import Path

K = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KPY = os.environ.get("KIT_PY", "/opt/eda/bin/python")


def drc(gds, cell, run_dir):
    """Kit KLayout DRC (--no_density, --mp=1). Returns {rule: count}; raises if the deck did not run."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [KPY, str(K / "libs.tech/klayout/tech/drc/run_drc.py"), f"--path={gds}", f"--topcell={cell}",
           "--no_density", "--mp=1", f"--run_dir={run_dir}"]
    r = subprocess.run(cmd, capture_output=True, text=True)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise RuntimeError(f"DRC did not run on {gds}:\n{r.stdout[-2000:]}\n{r.stderr[-2000:]}")
    counts = {}
    for db_ in dbs:
        root = ET.parse(db_).getroot()
        for item in root.iter("item"):
            cat = item.findtext("category", "?").strip("'")
            counts[cat] = counts.get(cat, 0) + 1
    return counts


def lvs(gds, cdl, cell, run_dir):
    """Kit KLayout LVS. Returns (match, log tail). The deck exits 0 even on a mismatch: read the log."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [KPY, str(K / "libs.tech/klayout/tech/lvs/run_lvs.py"), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={cell}", "--run_mode=deep", f"--run_dir={run_dir}"]
    r = subprocess.run(cmd, capture_output=True, text=True)
    log = r.stdout + r.stderr
    for f in run_dir.glob("*.log"):
        log += f.read_text(errors="replace")
    ok = "Congratulations! Netlists match" in log and "don't match" not in log
    return ok, log[-3000:]


MAGIC_TCL = """gds read {gds}
load {cell}
select top cell
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
puts "IMSLICE_DRC_COUNT $n"
drc listall why
quit -noprompt
"""


def magic_drc(gds, cell, run_dir):
    """Magic full DRC count (-1 if Magic did not report)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    tcl = run_dir / "drc.tcl"
    tcl.write_text(MAGIC_TCL.format(gds=Path(gds).resolve(), cell=cell))
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(K / "libs.tech/magic/ihp-sg13g2.magicrc"),
                        str(tcl)], capture_output=True, text=True, cwd=run_dir, stdin=subprocess.DEVNULL, timeout=300)
    out = r.stdout + r.stderr
    m = re.findall(r"IMSLICE_DRC_COUNT (\d+)", out)
    (run_dir / "magic.log").write_text(out)
    if not m:
        # `drc list count total` prints nothing when there is no error cell in some versions
        return (0 if "IMSLICE_DRC_COUNT" in out else -1), out[-2000:]
    return int(m[-1]), out[-2000:]
