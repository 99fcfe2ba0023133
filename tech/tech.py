"""Reader for the three technology files in tech/ (rules, layers, slice template).

Python stages (layout writer, LEF writer, flow scripts) import this module; the C++ side
reads the same files through tech.hpp. A malformed line is an error naming file and line.
"""
from pathlib import Path

TECH_DIR = Path(__file__).resolve().parent


class TechError(ValueError):
    pass


def _read(name):
    path = TECH_DIR / name
    rows = {}
    for lineno, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        parts = line.split()
        if parts[0] in rows:
            raise TechError(f"{path}:{lineno}: '{parts[0]}' defined twice")
        rows[parts[0]] = parts[1:]
        if not rows[parts[0]]:
            raise TechError(f"{path}:{lineno}: '{parts[0]}' has no value")
    return rows


def _num(v):
    try:
        return float(v)
    except ValueError:
        return v


RULES = {k: float(v[0]) for k, v in _read("sg13g2_rules.tech").items()}
LAYERS = {k: (int(v[0]), int(v[1])) for k, v in _read("layers.tech").items()}
TEMPLATE = {k: _num(v[0]) for k, v in _read("slice_template.tech").items()}


def rule(name):
    """Value of a kit rule in um (or um2); unknown names are an error, never a default."""
    if name not in RULES:
        raise TechError(f"tech/sg13g2_rules.tech: no rule named '{name}'")
    return RULES[name]


def layer(name):
    if name not in LAYERS:
        raise TechError(f"tech/layers.tech: no layer named '{name}'")
    return LAYERS[name]


def template(name):
    if name not in TEMPLATE:
        raise TechError(f"tech/slice_template.tech: no entry named '{name}'")
    return TEMPLATE[name]


def track_y(k):
    """y of horizontal track k in an unflipped slice."""
    return round(template("track.offset.y") + k * template("track.pitch.y"), 3)


def column_x(i):
    """x of column centre i."""
    return round(template("column.offset") + i * template("column.pitch"), 3)


def nmos_ymax():
    """Highest nMOS Activ edge: the NWell edge less NW.d."""
    return round(template("nwell.y") - rule("NW.d"), 3)


def pmos_ymin():
    """Lowest pMOS Activ edge: the NWell edge plus NW.c."""
    return round(template("nwell.y") + rule("NW.c"), 3)


# ---- block timing spec (tech/timing.tech): every value carries its reason --------------------------

class TimingEntry(tuple):
    """(values, file, line, reason) of one line of the timing spec."""
    __slots__ = ()

    def __new__(cls, values, file, line, reason):
        return super().__new__(cls, (tuple(values), str(file), line, reason))

    values = property(lambda s: s[0])
    file = property(lambda s: s[1])
    line = property(lambda s: s[2])
    reason = property(lambda s: s[3])

    def where(self):
        return f"{self.file}:{self.line}"


def timing_spec(path=None):
    """{name: TimingEntry} of a timing spec (default tech/timing.tech). A line without a reason after
    '#', a name given twice or a name without a value is an error naming file and line."""
    path = Path(path) if path else TECH_DIR / "timing.tech"
    rows = {}
    for lineno, raw in enumerate(path.read_text().splitlines(), 1):
        text, _, reason = raw.partition("#")
        parts = text.split()
        if not parts:
            continue
        if parts[0] in rows:
            raise TechError(f"{path}:{lineno}: '{parts[0]}' defined twice (first at line {rows[parts[0]].line})")
        if len(parts) < 2:
            raise TechError(f"{path}:{lineno}: '{parts[0]}' has no value")
        if not reason.strip():
            raise TechError(f"{path}:{lineno}: '{parts[0]}' has no reason (write '# why' after the value)")
        rows[parts[0]] = TimingEntry(parts[1:], path, lineno, reason.strip())
    return rows
