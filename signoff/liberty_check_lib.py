"""The Liberty side of signoff/liberty_check.py: a cell library read into plain data (SI units), NLDM
tables with bilinear lookup, and `when` conditions as input vectors.

Reads both forms of views/lib/imslice_<corner>.lib: one timing group per (related pin, output), or
conditional groups (`when`, `sdf_cond`) beside one default group (no `when`).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

from views import libparse

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
# units this reader converts (the header must say these, else LibError)
UNITS = {"time_unit": ("1ns", 1e-9), "leakage_power_unit": ("1nW", 1e-9)}


class LibError(ValueError):
    """The Liberty cannot be read as this check needs it; the message says where."""


class OutOfRange(ValueError):
    """A lookup point outside a table's index range."""


@dataclass
class Table:
    index_1: list      # input slew, s
    index_2: list      # load, F
    values: list       # rows over index_1, SI (s or J)

    def lookup(self, slew: float, load: float) -> float:
        """Bilinear interpolation inside the index range; OutOfRange outside it."""
        i1, i2 = self.index_1, self.index_2
        tol1, tol2 = 1e-6 * i1[-1], 1e-6 * i2[-1]
        if not (i1[0] - tol1 <= slew <= i1[-1] + tol1):
            raise OutOfRange(f"slew {slew * 1e9:.4g} ns outside index_1 {i1[0] * 1e9:g}..{i1[-1] * 1e9:g} ns")
        if not (i2[0] - tol2 <= load <= i2[-1] + tol2):
            raise OutOfRange(f"load {load * 1e15:.4g} fF outside index_2 {i2[0] * 1e15:g}..{i2[-1] * 1e15:g} fF")
        a, u = _bracket(i1, slew)
        b, w = _bracket(i2, load)
        v = self.values
        return ((1 - u) * (1 - w) * v[a][b] + u * (1 - w) * v[a + 1][b]
                + (1 - u) * w * v[a][b + 1] + u * w * v[a + 1][b + 1])


def _bracket(index, x):
    """(k, fraction) with index[k] <= x <= index[k+1] (clamped to the ends)."""
    k = 0
    while k < len(index) - 2 and x > index[k + 1]:
        k += 1
    span = index[k + 1] - index[k]
    return k, min(1.0, max(0.0, (x - index[k]) / span))


@dataclass
class Arc:
    """A timing or internal_power group of output `pin` from `related`."""
    pin: str
    related: str
    when: dict | None        # {input pin: 0|1} of the condition; None = default group
    when_text: str
    sense: str = ""
    tables: dict = field(default_factory=dict)

    @property
    def label(self) -> str:
        return f"when {self.when_text}" if self.when is not None else "default"


@dataclass
class Cell:
    name: str
    pins: dict = field(default_factory=dict)      # input pin -> {rise_capacitance, fall_capacitance, capacitance} (F)
    leakage: list = field(default_factory=list)   # [(when dict, when text, W)]
    cell_leakage: float | None = None             # W
    timing: list = field(default_factory=list)    # [Arc]
    power: list = field(default_factory=list)     # [Arc] (tables rise_power / fall_power, J)
    outputs: list = field(default_factory=list)


@dataclass
class Library:
    cells: dict
    thresholds: dict     # input / output / slew_lower / slew_upper, %
    vdd: float
    vref: float | None
    dsl_convention: str  # the header comment that states the DSL pin convention ('' when absent)


def parse_when(text: str) -> dict:
    """'A&!A_N&!C&C_N' -> {'A': 1, 'A_N': 0, 'C': 0, 'C_N': 1}; a conjunction of literals only."""
    out = {}
    for lit in text.replace(" ", "").split("&"):
        m = re.fullmatch(r"(!?)([A-Za-z_][A-Za-z0-9_]*)", lit)
        if not m:
            raise LibError(f"when '{text}': not a conjunction of pin literals")
        out[m.group(2)] = 0 if m.group(1) else 1
    return out


def _unit(root, name):
    want, scale = UNITS[name]
    got = root.attr(name)
    if got is None or got.replace(" ", "") != want:
        raise LibError(f"{name} is {got!r}; this check reads {want}")
    return scale


def _table(g, xs, vs):
    i1, i2 = libparse.floats(g.attr("index_1"))[0], libparse.floats(g.attr("index_2"))[0]
    vals = libparse.floats(g.attr("values"))
    if len(vals) != len(i1) or any(len(r) != len(i2) for r in vals):
        raise LibError(f"{g.kind}: values are not {len(i1)} x {len(i2)}")
    return Table([x * xs for x in i1], [x * 1e-12 for x in i2], [[x * vs for x in r] for r in vals])


def read(text: str) -> Library:
    """Liberty text -> Library (SI units: s, F, W, J)."""
    root = libparse.parse(text)
    ts = _unit(root, "time_unit")
    ls = _unit(root, "leakage_power_unit")
    cap = root.attr("capacitive_load_unit")
    if not cap or [c.lower() for c in cap] != ["1", "pf"]:
        raise LibError(f"capacitive_load_unit is {cap}; this check reads (1, pf)")
    th = {}
    for key, attr in (("input", "input_threshold_pct_rise"), ("output", "output_threshold_pct_rise"),
                      ("slew_lower", "slew_lower_threshold_pct_rise"), ("slew_upper", "slew_upper_threshold_pct_rise")):
        v = root.attr(attr)
        if v is None or root.attr(attr.replace("_rise", "_fall")) != v:
            raise LibError(f"{attr} missing or different for rise and fall")
        th[key] = float(v)
    vmap = {a[0]: float(a[1]) for k, a in root.attrs if k == "voltage_map"}
    if "VDD" not in vmap:
        raise LibError("no voltage_map (VDD, ...)")
    m = next((c for c in re.findall(r"/\*.*?\*/", text[:6000], re.S) if "differential zero crossing" in c), None)
    cells = {}
    for g in root.sub("cell"):
        cells[g.args[0]] = _cell(g, ts, ls)
    return Library(cells, th, vmap["VDD"], vmap.get("VREF"), m or "")


def _cell(g, ts, ls) -> Cell:
    c = Cell(g.args[0])
    v = g.attr("cell_leakage_power")
    c.cell_leakage = float(v) * ls if v is not None else None
    for lg in g.sub("leakage_power"):
        w = lg.attr("when")
        c.leakage.append((parse_when(w) if w else {}, w or "", float(lg.attr("value")) * ls))
    for p in g.sub("pin"):
        name = p.args[0]
        if p.attr("direction") == "input":
            c.pins[name] = {k: float(p.attr(k)) * 1e-12 for k in ("capacitance", "rise_capacitance", "fall_capacitance")
                            if p.attr(k) is not None}
            continue
        c.outputs.append(name)
        for t in p.sub("timing"):
            w = t.attr("when")
            arc = Arc(name, t.attr("related_pin"), parse_when(w) if w else None, w or "", t.attr("timing_sense") or "")
            for k in TABLES:
                sub = t.sub(k)
                if sub:
                    arc.tables[k] = _table(sub[0], ts, ts)
            c.timing.append(arc)
        for t in p.sub("internal_power"):
            w = t.attr("when")
            arc = Arc(name, t.attr("related_pin"), parse_when(w) if w else None, w or "")
            for k in POWER_TABLES:
                sub = t.sub(k)
                if sub:
                    arc.tables[k] = _table(sub[0], ts, 1e-12)   # energy: pF x V^2 = pJ
            c.power.append(arc)
    return c
