"""Simulation results cached by the digest of everything that feeds them (both layers of the Liberty
cross-check: signoff/liberty_exact_bench.py, signoff/liberty_check.py).

A key is the sha256 of a run's own inputs (its deck, or the canonical text of its bench arguments)
together with tools_digest() (ngspice's version, every file of the kit's ngspice set-up: models, OSDI
and .spiceinit, and characterisation/spice.py, which writes the corner header and runs ngspice) and
the text of the bench file that builds and measures the run. A changed input misses and is simulated;
`make liberty-check` writes the cache files (signoff/sim_cache), the tests read them.
"""
from __future__ import annotations

import functools
import hashlib
import json
import subprocess
from pathlib import Path

from characterisation import spice

FMT = 7    # significant digits a cached number keeps


@functools.lru_cache(maxsize=1)
def tools_digest() -> str:
    """ngspice's version, the kit's ngspice files and characterisation/spice.py. A missing ngspice raises
    (a check that cannot run fails)."""
    h = hashlib.sha256()
    p = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    ver = [ln for ln in (p.stdout + p.stderr).splitlines() if "ngspice-" in ln.lower()]
    if not ver:
        raise RuntimeError(f"ngspice -v gave no version (exit {p.returncode})")
    h.update(ver[0].encode())
    kit = spice.KIT / "libs.tech/ngspice"     # models/, osdi/ and .spiceinit (2.6 MB)
    files = sorted(f for f in kit.rglob("*") if f.is_file())
    if not files:
        raise RuntimeError(f"no model files under {kit}")
    for f in files:
        h.update(str(f.relative_to(kit)).encode())
        h.update(hashlib.sha256(f.read_bytes()).digest())
    h.update(Path(spice.__file__).read_bytes())
    return h.hexdigest()


def digest(*parts: str) -> str:
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def rounded(res):
    """A result with every float to FMT significant digits (what the cache keeps)."""
    if isinstance(res, dict):
        return {k: rounded(v) for k, v in res.items()}
    if isinstance(res, (list, tuple)):
        return [rounded(v) for v in res]
    if isinstance(res, float):
        return float(f"{res:.{FMT}g}")
    return res


class Cache:
    """digest -> result, one JSON file; `used` collects the digests a run asked for."""

    def __init__(self, path=None):
        self.path = Path(path) if path else None
        self.data = json.loads(self.path.read_text()) if self.path and self.path.is_file() else {}
        self.used, self.hits, self.misses = set(), 0, 0

    def get(self, key):
        self.used.add(key)
        if key in self.data:
            self.hits += 1
            return self.data[key]
        self.misses += 1
        return None

    def put(self, key, res):
        self.data[key] = rounded(res)

    def save(self, keep_unused=False):
        keep = self.data if keep_unused else {k: v for k, v in self.data.items() if k in self.used}
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.path.write_text(json.dumps(dict(sorted(keep.items())), separators=(",", ":")) + "\n")
