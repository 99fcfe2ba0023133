"""ngspice bench infrastructure: corners as data, deck writing, batch runs, .meas parsing.

A deck is plain SPICE text. run() writes it into a run dir under build/, copies the kit's
.spiceinit beside it, runs `ngspice -b` with PDK_ROOT/PDK exported, and returns the .meas
values (None for a measurement ngspice could not make).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = "ihp-sg13g2"
KIT = Path(PDK_ROOT) / PDK
SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"
STDCELL_SPICE = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
REPO = Path(__file__).resolve().parents[1]
BUILD = REPO / "build"


@dataclass(frozen=True)
class Corner:
    name: str
    lib: str      # section of cornerMOSlv.lib
    temp: float   # deg C
    vdd: float    # V


# The only place corners are defined.
CORNERS = {
    "typ": Corner("typ", "mos_tt", 27.0, 1.2),
    "slow": Corner("slow", "mos_ss", 125.0, 1.08),
    # fast: as the kit's fast_1p32V_m40C Liberty (mos_ff, -40 C, 1.32 V)
    "fast": Corner("fast", "mos_ff", -40.0, 1.32),
}
# Skewed corner for the DCVS latch fight only (slow nMOS tree against fast pMOS latch), hot and
# low supply as the slow corner: used for the latch failure ratio, not for timing.
FIGHT_CORNERS = {
    "sf": Corner("sf", "mos_sf", 125.0, 1.08),
}
ALL_CORNERS = {**CORNERS, **FIGHT_CORNERS}
# The DSL datasheet adds the fast corner (fast n and p, cold, high supply): where Vthn is lowest
# and the DSL high level Vref - Vthn the highest.
DSL_CORNERS = {**CORNERS, "fast": Corner("fast", "mos_ff", -40.0, 1.32)}


def header(corner: Corner, title: str = "imslice bench") -> str:
    """Model library, temperature and options for a deck at `corner`."""
    return (f"* {title} -- corner {corner.name}: {corner.lib} {corner.temp:g} C {corner.vdd:g} V\n"
            f".lib cornerMOSlv.lib {corner.lib}\n"
            f".temp {corner.temp:g}\n"
            f".option reltol=1e-4 abstol=1e-13 vntol=1e-7\n"
            f".param vdd={corner.vdd:g}\n")


_MEAS_DECL = re.compile(r"^\s*\.meas(?:ure)?\s+\w+\s+(\w+)", re.I | re.M)
_MEAS_VAL = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)", re.M)


def meas_names(deck: str) -> list[str]:
    return [m.lower() for m in _MEAS_DECL.findall(deck)]


def parse_meas(stdout: str, names: list[str]) -> dict[str, float | None]:
    """Values of the named measurements in ngspice's batch output; None where absent or failed."""
    found: dict[str, float] = {}
    for name, val in _MEAS_VAL.findall(stdout):
        if name.lower() in names:
            try:
                found[name.lower()] = float(val)
            except ValueError:
                pass
    return {n: found.get(n) for n in names}


@dataclass
class Result:
    meas: dict[str, float | None]
    rc: int
    run_dir: Path
    log: str = field(repr=False, default="")

    @property
    def ok(self) -> bool:
        return self.rc == 0 and all(v is not None for v in self.meas.values())

    def __getitem__(self, k: str) -> float | None:
        return self.meas[k.lower()]


def run(deck: str, run_dir: Path | str, name: str = "bench", timeout: float = 600,
        reuse: bool | None = None) -> Result:
    """Write `deck` to run_dir/name.sp, run ngspice in batch mode there, parse the .meas lines.
    reuse: when run_dir already holds this very deck and its log, parse that log instead."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if not deck.rstrip().lower().endswith(".end"):
        deck = deck.rstrip() + "\n.end\n"
    sp = run_dir / f"{name}.sp"
    if reuse is None:
        reuse = os.environ.get("CHAR_REUSE") == "1"
    lg, rcf = run_dir / f"{name}.log", run_dir / f"{name}.rc"
    if reuse and sp.exists() and lg.exists() and sp.read_text() == deck:
        log = lg.read_text()
        if rcf.exists():
            rc = int(rcf.read_text())
        else:
            rc = 0 if "Total analysis time" in log else 1
        return Result(parse_meas(log, meas_names(deck)), rc, run_dir, log)
    sp.write_text(deck)
    # the kit's .spiceinit, plus one thread per run (OMP_NUM_THREADS alone still gave ngspice two)
    (run_dir / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
    # OMP_WAIT_POLICY=passive: with the kit's OSDI models, two ngspice runs on two cores spin-wait
    # on each other and a 0.2 s transient took 61 s (measured under taskset -c 6,7); passive: 0.3 s.
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK=PDK, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")
    p = subprocess.run(["ngspice", "-b", sp.name], cwd=run_dir, env=env,
                       capture_output=True, text=True, timeout=timeout)
    log = p.stdout + "\n" + p.stderr
    lg.write_text(log)
    rcf.write_text(str(p.returncode))
    return Result(parse_meas(p.stdout, meas_names(deck)), p.returncode, run_dir, log)


def run_dir_for(*parts: str) -> Path:
    return BUILD.joinpath("char", *parts)
