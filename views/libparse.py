"""A small Liberty reader: groups, simple and complex attributes. Enough to read back what
views/liberty.py writes (and most library files) for comparisons."""
from __future__ import annotations

import re
from dataclasses import dataclass, field

_TOK = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+)', re.S)


@dataclass
class Group:
    kind: str
    args: list
    attrs: list = field(default_factory=list)    # (name, value | [values])
    groups: list = field(default_factory=list)

    def attr(self, name, default=None):
        for k, v in self.attrs:
            if k == name:
                return v
        return default

    def sub(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]


def _tokens(text):
    for m in _TOK.finditer(text):
        s, p, w = m.group(1), m.group(2), m.group(3)
        if s is not None:
            yield s[1:-1].replace("\\\n", "")
        elif p is not None:
            yield p
        elif w is not None:
            yield w


def parse(text: str) -> Group:
    toks = list(_tokens(text))
    pos = 0

    def args():
        nonlocal pos
        assert toks[pos] == "("
        pos += 1
        out = []
        while toks[pos] != ")":
            if toks[pos] != ",":
                out.append(toks[pos])
            pos += 1
        pos += 1
        return out

    def body(g):
        nonlocal pos
        while toks[pos] != "}":
            name = toks[pos]
            pos += 1
            if toks[pos] == ":":
                pos += 1
                val = toks[pos]
                pos += 1
                if toks[pos] == ";":
                    pos += 1
                g.attrs.append((name, val))
            elif toks[pos] == "(":
                a = args()
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    child = Group(name, a)
                    body(child)
                    g.groups.append(child)
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g.attrs.append((name, a))
            else:
                raise ValueError(f"liberty: unexpected token {toks[pos]!r} after {name!r}")
        pos += 1

    kind = toks[pos]
    pos += 1
    a = args()
    assert toks[pos] == "{"
    pos += 1
    root = Group(kind, a)
    body(root)
    return root


def floats(v) -> list:
    """Numbers of an index_/values attribute (list of quoted comma-separated rows)."""
    if isinstance(v, str):
        v = [v]
    out = []
    for row in v:
        out.append([float(x) for x in row.replace(",", " ").split()])
    return out
