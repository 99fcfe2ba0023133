"""Liberty text surgery for planted faults (not a test file itself): the group spans of a
views/lib/imslice_<corner>.lib text, and edits of their tables and attributes in a copy."""
import re


def _span(lines, i):
    """Index of the line closing the group opened on line i."""
    depth = 0
    for j in range(i, len(lines)):
        depth += lines[j].count("{") - lines[j].count("}")
        if depth == 0:
            return j
    raise AssertionError(f"group at line {i} not closed")


def _children(lines, s, e, kind):
    """(start, end) of the groups `kind (...) {` directly inside lines[s..e]."""
    out, i = [], s + 1
    while i < e:
        if lines[i].strip().startswith(f"{kind} (") and lines[i].rstrip().endswith("{"):
            j = _span(lines, i)
            out.append((i, j))
            i = j + 1
        elif lines[i].rstrip().endswith("{"):
            i = _span(lines, i) + 1
        else:
            i += 1
    return out


def _attr(lines, s, e, name):
    for k in range(s + 1, e):
        m = re.match(rf"\s*{name} : \"?([^\";]*)\"?;", lines[k])
        if m:
            return m.group(1)
    return None


def cell_span(lines, cell):
    i = next(k for k, ln in enumerate(lines) if ln.strip() == f"cell ({cell}) {{")
    return i, _span(lines, i)


def groups(lines, cell, pin, kind="timing", related=None, when="any"):
    """Groups of `kind` on output `pin` of `cell`, by related pin and `when` ('default' = none)."""
    s, e = cell_span(lines, cell)
    ps, pe = next(g for g in _children(lines, s, e, "pin") if lines[g[0]].strip() == f"pin ({pin}) {{")
    out = []
    for gs, ge in _children(lines, ps, pe, kind):
        w = _attr(lines, gs, ge, "when")
        if related and _attr(lines, gs, ge, "related_pin") != related:
            continue
        if when == "default" and w is not None or when not in ("any", "default") and w != when:
            continue
        out.append((gs, ge))
    return out


def _values(lines, gs, ge, table):
    """Line indices of the value rows of `table` inside a group."""
    t = next(k for k in range(gs, ge) if lines[k].strip().startswith(f"{table} ("))
    te = _span(lines, t)
    return [k for k in range(t, te) if lines[k].strip().startswith('"')]


def scale_table(lines, span, table, k):
    for i in _values(lines, *span, table):
        nums = re.findall(r'"([^"]*)"', lines[i])[0]
        new = ", ".join(f"{float(x) * k:.7g}" for x in nums.split(","))
        lines[i] = lines[i].replace(f'"{nums}"', f'"{new}"')


def copy_table(lines, src, dst, table):
    for a, b in zip(_values(lines, *src, table), _values(lines, *dst, table)):
        lines[b] = lines[a]


def set_attr(lines, span, name, value):
    for k in range(span[0] + 1, span[1]):
        if re.match(rf"\s*{name} : ", lines[k]):
            lines[k] = re.sub(rf"({name} : )\"?[^\";]*\"?;", lambda m: f"{m.group(1)}{value};", lines[k])
            return
    raise AssertionError(f"no {name} in lines {span}")


def pin_span(lines, cell, pin):
    s, e = cell_span(lines, cell)
    return next(g for g in _children(lines, s, e, "pin") if lines[g[0]].strip() == f"pin ({pin}) {{")


def leak_span(lines, cell, when):
    s, e = cell_span(lines, cell)
    return next(g for g in _children(lines, s, e, "leakage_power") if _attr(lines, *g, "when") == when)


def scale_point(lines, span, table, i, j, k):
    """Multiply the value at row i, column j of `table` in the group at span by k."""
    row = _values(lines, *span, table)[i]
    nums = re.findall(r'"([^"]*)"', lines[row])[0]
    vals = [x.strip() for x in nums.split(",")]
    vals[j] = f"{float(vals[j]) * k:.7g}"
    lines[row] = lines[row].replace(f'"{nums}"', '"' + ", ".join(vals) + '"')
