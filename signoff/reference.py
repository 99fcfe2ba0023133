"""Independent LVS references: a transistor netlist for each logic cell, written from the cell's
function by a second route that shares no code with netlists/, synthesis/ or views/cellspec.py.

    python -m signoff.reference cells/dcvs_nand2_x1.cell [--tt] > ref.cdl

Route (kept deliberately different from the K-map synthesiser):
  * the cell file is read here for five keys only (name, style, function, inputs, outputs) and the
    two widths (wn, wp); the function is parsed by this module's own recursive-descent parser
    (! before & before ^ before |, '+' also means OR);
  * the nMOS tree pair is a reduced ordered binary decision diagram of f: the last input sits at the
    root next to VSS, the first input next to the outputs; a node of input X is a source node with
    X leading to its 1-child and X_N to its 0-child; terminal f = 1 is the node Y_N (pulled low when
    f = 1) and terminal f = 0 is Y. Equal sub-functions share one node, so shared trees come out shared;
  * DCVS: the cross-coupled pMOS latch on Y / Y_N. DSL (thesis fig 4.4): per input X the load
    pMOS VDD -> g_X gated by X_N (and VDD -> g_X_N by X), cascode nMOS g_X -> X gated by VREF; the
    trees are gated by g_X / g_X_N and pull the open drains Y / Y_N;
  * the interface and bias cells, which have no logic function, are written out by hand below from
    their circuit (thesis fig 4.5 for cmos2diff, a DCVS buffer and inverter for diff2cmos, the DSL
    end load, the diode stack of vref_bias).
Device W is the total width of a device (a folded device is parallel fingers: LVS adds them up).
"""
from __future__ import annotations

import re
import sys
from pathlib import Path


class RefError(RuntimeError):
    pass


# ---------------------------------------------------------------- the cell file: only what we need
def read_cell(path):
    path = Path(path)
    d = {}
    for i, raw in enumerate(path.read_text().splitlines(), 1):
        w = raw.split("#", 1)[0].split()
        if not w:
            continue
        if w[0] in ("name", "style", "function"):
            d[w[0]] = "".join(w[1:])
        elif w[0] in ("inputs", "outputs"):
            d[w[0]] = w[1:]
        elif w[0] in ("wn", "wp"):
            try:
                d[w[0]] = float(w[1])
            except (IndexError, ValueError):
                raise RefError(f"{path}:{i}: cell {d.get('name', '?')}: '{w[0]}' needs a number") from None
    for k in ("name", "style"):
        if k not in d:
            raise RefError(f"{path}: no '{k}' line")
    return d


# ---------------------------------------------------------------- expressions: ! & ^ | (+ = |)
def parse(expr, names):
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[!&^|+()01]", expr)
    if "".join(toks) != re.sub(r"\s+", "", expr):
        raise RefError(f"function '{expr}': characters outside ! & ^ | + ( ) and names")
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take(t=None):
        tok = peek()
        if tok is None or (t and tok != t):
            raise RefError(f"function '{expr}': expected {t or 'more'} at token {pos[0] + 1}")
        pos[0] += 1
        return tok

    def atom():
        t = take()
        if t == "!":
            a = atom()
            return lambda v: 1 - a(v)
        if t == "(":
            e = orx()
            take(")")
            return e
        if t in ("0", "1"):
            return lambda v, c=int(t): c
        if t not in names:
            raise RefError(f"function '{expr}': '{t}' is not an input ({' '.join(names)})")
        return lambda v, n=t: v[n]

    def binary(sub, ops, f):
        def p():
            a = sub()
            while peek() in ops:
                take()
                b = sub()
                a = (lambda x, y: lambda v: f(x(v), y(v)))(a, b)
            return a
        return p

    andx = binary(atom, ("&",), lambda a, b: a & b)
    xorx = binary(andx, ("^",), lambda a, b: a ^ b)
    orx = binary(xorx, ("|", "+"), lambda a, b: a | b)
    e = orx()
    if peek() is not None:
        raise RefError(f"function '{expr}': unexpected '{peek()}'")
    return e


# ---------------------------------------------------------------- ROBDD -> differential nMOS trees
def bdd_trees(f, inputs, gate=lambda x: x, w=0.5):
    """Devices (name, model, d, g, s, w) of the tree pair. Nodes are keyed by the sub-function's truth
    table over the remaining inputs, so equal sub-functions share a node (reduced, ordered)."""
    order = list(reversed(inputs))  # root (next to VSS) = last input
    devs, names = [], {}

    def table(fixed):
        free = [x for x in inputs if x not in fixed]
        out = []
        for k in range(1 << len(free)):
            v = dict(fixed)
            v.update({x: (k >> i) & 1 for i, x in enumerate(free)})
            out.append(f(v))
        return tuple(out), free

    def node(level, fixed, root=False):
        tab, free = table(fixed)
        if all(t == 1 for t in tab):
            return "Y_N"
        if all(t == 0 for t in tab):
            return "Y"
        while True:   # skip inputs the sub-function does not depend on
            x = order[level]
            t1, _ = table({**fixed, x: 1})
            t0, _ = table({**fixed, x: 0})
            if t1 != t0:
                break
            fixed = {**fixed, x: 0}
            level += 1
        key = (tuple(sorted(free)), tab)
        if key in names:
            return names[key]
        me = "VSS" if root else f"t{len(names)}"
        names[key] = me
        hi = node(level + 1, {**fixed, x: 1})
        lo = node(level + 1, {**fixed, x: 0})
        devs.append((f"MT{len(devs)}", "sg13_lv_nmos", hi, gate(x), me, w))
        devs.append((f"MT{len(devs)}", "sg13_lv_nmos", lo, gate(x + "_N"), me, w))
        return me

    root = node(0, {}, root=True)
    if root != "VSS":
        raise RefError("constant function: no tree")
    return devs


def _nmos(n, d, g, s, w):
    return (n, "sg13_lv_nmos", d, g, s, w)


def _pmos(n, d, g, s, w):
    return (n, "sg13_lv_pmos", d, g, s, w)


def reference(cell):
    """(pins, devices) of the cell's reference circuit."""
    st, name = cell["style"], cell["name"]
    wn, wp = cell.get("wn"), cell.get("wp")
    ins, outs = cell.get("inputs", []), cell.get("outputs", [])
    if st in ("dcvs", "dsl"):
        f = parse(cell["function"], ins)
        pins = [p for x in ins for p in (x, x + "_N")] + ["Y", "Y_N"] + (["VREF"] if st == "dsl" else []) + ["VDD", "VSS"]
        if outs != ["Y", "Y_N"]:
            raise RefError(f"cell {name}: outputs {outs}: the reference writes Y Y_N")
        if st == "dcvs":
            devs = bdd_trees(f, ins, w=wn)
            devs += [_pmos("ML0", "Y", "Y_N", "VDD", wp), _pmos("ML1", "Y_N", "Y", "VDD", wp)]
        else:
            devs = []
            for x in ins:
                devs += [_pmos(f"MLP{x}", f"g_{x}", f"{x}_N", "VDD", wp), _pmos(f"MLP{x}_N", f"g_{x}_N", x, "VDD", wp),
                         _nmos(f"MLC{x}", f"g_{x}", "VREF", x, wn), _nmos(f"MLC{x}_N", f"g_{x}_N", "VREF", f"{x}_N", wn)]
            devs += bdd_trees(f, ins, gate=lambda g: f"g_{g}", w=wn)
        return pins, devs
    a = ins[0] if ins else None
    if st == "cmos2diff":   # inverter makes !A; Y pulled low when A = 0, Y_N when A = 1
        return [a, "Y", "Y_N", "VDD", "VSS"], [
            _pmos("MI0", "ab", a, "VDD", wp), _nmos("MI1", "ab", a, "VSS", wn),
            _nmos("MO0", "Y", "ab", "VSS", wn), _nmos("MO1", "Y_N", a, "VSS", wn)]
    if st == "diff2cmos":   # DCVS buffer (pull-downs + cross-coupled pMOS), then an inverter: Y = A
        return [a, a + "_N", "Y", "VDD", "VSS"], [
            _nmos("MB0", "t", a + "_N", "VSS", wn), _nmos("MB1", "c", a, "VSS", wn),
            _pmos("MB2", "t", "c", "VDD", wp), _pmos("MB3", "c", "t", "VDD", wp),
            _pmos("MO0", "Y", "c", "VDD", wp), _nmos("MO1", "Y", "c", "VSS", wn)]
    if st == "dsl_load":    # the DSL input load alone: Y follows A at full swing
        return [a, a + "_N", "Y", "Y_N", "VREF", "VDD", "VSS"], [
            _pmos("ML0", "Y", a + "_N", "VDD", wp), _pmos("ML1", "Y_N", a, "VDD", wp),
            _nmos("ML2", "Y", "VREF", a, wn), _nmos("ML3", "Y_N", "VREF", a + "_N", wn)]
    if st == "vref_bias":   # diode pMOS from VDD over two diode nMOS to VSS
        return ["VREF", "VDD", "VSS"], [
            _pmos("MD0", "VREF", "VREF", "VDD", wp), _nmos("MD1", "VREF", "VREF", "m", wn),
            _nmos("MD2", "m", "m", "VSS", wn)]
    raise RefError(f"cell {name}: style {st} has no reference (no devices?)")


def cdl(cell, subckt=None):
    pins, devs = reference(cell)
    sub = subckt or cell["name"]
    out = [f"* {sub}: independent reference (signoff/reference.py), not from netlists/ or the layout",
           f".SUBCKT {sub} {' '.join(pins)}"]
    for n, model, d, g, s, w in devs:
        bulk = "VDD" if model.endswith("pmos") else "VSS"
        out.append(f"{n} {d} {g} {s} {bulk} {model} m=1 w={w * 1000:.2f}n l=130.00n ng=1")
    return "\n".join(out + [".ENDS"]) + "\n"


def has_reference(path):
    return read_cell(path)["style"] in ("dcvs", "dsl", "cmos2diff", "diff2cmos", "dsl_load", "vref_bias")


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="independent reference CDL of a cell")
    ap.add_argument("cell")
    ap.add_argument("--tt", action="store_true", help="name the subckt NAME_tt (the cell between taps)")
    a = ap.parse_args(argv)
    try:
        c = read_cell(a.cell)
        sys.stdout.write(cdl(c, c["name"] + "_tt" if a.tt else None))
    except RefError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
