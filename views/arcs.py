"""Arcs of a combinational cell on every sensitising vector: conditional arcs, the worst-case
default arc, and the internal-energy bookkeeping. Shared by the characterisers of views/
(characterise.py: DCVS and full-swing interface cells; dsl_arcs.py: the DSL cells).

Why every vector: the delay of an input depends on the state of the others (dcvs_maj3_x2 B->Y_N
falls in 0.023 or 0.048 ns at the table's first point, by vector). Liberty gets one conditional
arc per sensitising vector (`when`, and `sdf_cond` for SDF, as the kit writes them) and a default
arc with no condition whose every entry is the largest over the vectors, so a timer that ignores
conditions is never optimistic. Its timing_sense is the vectors' common sense, or non_unate.

Internal energy of one event (an input and its complement switching, both outputs answering):
supply energy over the event's window, less the static power over it, less C_load x VDD^2 for each
loaded full-swing output that rises (a power tool books that as switching power). The split between
an input's rising and falling event is bookkeeping: when an output is charged partly through the
Miller capacitance from the input's driver, one event comes out below zero and the other above by
the same amount. Where an event is below zero its deficit is carried by the other event of the same
input cycle (same vector, slew and load), so the cycle's total is kept and neither is negative; a
cycle whose total is below zero is an error. Each output's internal_power carries the event energy
divided by the number of outputs the cell has, so the sum over the outputs is the event's energy.
"""
from __future__ import annotations

import itertools

from views.cellspec import ViewError

FLIP = {"positive_unate": "negative_unate", "negative_unate": "positive_unate", "non_unate": "non_unate"}
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")


def sensitising_vectors(spec, x) -> list:
    """Every vector of the other inputs for which the function depends on x: [({inp: v}, f0, f1)],
    f0/f1 the output with x = 0 / 1. In truth-table order (the first is the old single vector)."""
    out = []
    for vec, f in spec.truth_table():
        if vec[x] == 0:
            f1 = int(spec.evaluate(dict(vec, **{x: 1})))
            if f1 != f:
                out.append(({k: v for k, v in vec.items() if k != x}, f, f1))
    if not out:
        raise ViewError(f"{spec.where('function')}: output does not depend on input {x}")
    return out


def other_states(spec, x) -> list:
    """Every vector of the other inputs, in truth-table order (for the input capacitance, largest over
    all states; cells without a function, such as vref_trim's bits, too)."""
    others = [o for o in spec.inputs if o != x]
    return [dict(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others))]


def when_text(spec, vec: dict) -> str:
    """Liberty `when` of a vector of inputs: 'A&!A_N&!C&C_N' (differential), 'A&!C' (single-ended)."""
    terms = []
    for x in spec.inputs:
        if x not in vec:
            continue
        terms.append(x if vec[x] else f"!{x}")
        if not spec.single_ended_inputs:
            terms.append(f"!{x}_N" if vec[x] else f"{x}_N")
    return "&".join(terms)


def sdf_cond_text(spec, vec: dict) -> str:
    """The same condition as a Verilog expression, for sdf_cond and the specify `if`."""
    terms = []
    for x in spec.inputs:
        if x not in vec:
            continue
        terms.append(f"{x} == 1'b{vec[x]}")
        if not spec.single_ended_inputs:
            terms.append(f"{x}_N == 1'b{1 - vec[x]}")
    return " && ".join(terms)


def vector_sense(f0, f1) -> str:
    return "positive_unate" if f1 > f0 else "negative_unate"


def worst(tables: list) -> list:
    """Elementwise largest of equally shaped 2-D tables."""
    return [[max(t[i][j] for t in tables) for j in range(len(tables[0][0]))] for i in range(len(tables[0]))]


def carry_deficit(e_r: list, e_f: list, where: str) -> tuple[list, list]:
    """Rising/falling event energies of one input cycle (2-D tables, J): a negative entry is moved to
    the other event of the same point, the pair's sum kept; a negative sum is an error."""
    r = [row[:] for row in e_r]
    f = [row[:] for row in e_f]
    for i in range(len(r)):
        for j in range(len(r[0])):
            s = r[i][j] + f[i][j]
            if s < 0:
                raise ViewError(f"{where}: internal energy of the input cycle at point ({i}, {j}) is "
                                f"{s * 1e15:.3g} fJ, below zero")
            if r[i][j] < 0:
                r[i][j], f[i][j] = 0.0, s
            elif f[i][j] < 0:
                r[i][j], f[i][j] = s, 0.0
    return r, f


def build_arcs(spec, x, per_vector: list, outputs: list, ns, pj) -> list:
    """Liberty arcs of input x. per_vector: [(vec, f0, f1, tabs)] with tabs keyed
    '<node>_r', '<node>_f' (delay of that output's rise/fall), 't<node>_r', 't<node>_f'
    (transition), 'e_r', 'e_f' (event energy in J, keyed by the edge of the first output, already
    non-negative per point); outputs: [(pin, node)] with the true output first.
    ns / pj: unit conversions of a 2-D table (s -> ns, J -> pJ per output)."""
    n_out = len(outputs)
    senses = {vector_sense(f0, f1) for _, f0, f1, _ in per_vector}
    default_sense = senses.pop() if len(senses) == 1 else "non_unate"
    arcs = []
    for k, (out_pin, node) in enumerate(outputs):
        comp = k > 0   # the complement output: its sense and energy edges are the true output's flipped
        cond = []
        for vec, f0, f1, t in per_vector:
            sense = vector_sense(f0, f1)
            er, ef = (t["e_f"], t["e_r"]) if comp else (t["e_r"], t["e_f"])
            cond.append({"when": vec, "timing_sense": FLIP[sense] if comp else sense,
                         "cell_rise": t[f"{node}_r"], "cell_fall": t[f"{node}_f"],
                         "rise_transition": t[f"t{node}_r"], "fall_transition": t[f"t{node}_f"],
                         "rise_power": er, "fall_power": ef})
        dflt = {"timing_sense": FLIP[default_sense] if comp else default_sense}
        for key in TIMING + POWER:
            dflt[key] = worst([c[key] for c in cond])
        pins = [(x, False)] if spec.single_ended_inputs else [(x, False), (x + "_N", True)]
        if not any(c["when"] for c in cond):   # a one-input cell: the default arc is the only one
            cond = []
        for pin, inverted in pins:
            for c in [dflt] + cond:
                sense = FLIP[c["timing_sense"]] if inverted else c["timing_sense"]
                arc = {"related_pin": pin, "pin": out_pin, "timing_sense": sense}
                if "when" in c:
                    arc["when"] = c["when"]
                for key in TIMING:
                    arc[key] = ns(c[key])
                for key in POWER:
                    arc[key] = pj([[v / n_out for v in row] for row in c[key]])
                arcs.append(arc)
    return arcs


def check_liberty_arcs(lib_text: str, specs: list, corner: str = "?") -> list:
    """Structure of the conditional arcs in a Liberty text, against the cells' functions: for every
    output and related pin of a cell with arcs, one conditional arc per sensitising vector (none for
    a one-input cell) with that vector's timing_sense, and a default arc whose every table entry is
    the largest over the conditional arcs and whose sense is theirs or non_unate. [] when it holds."""
    from views import libparse
    from views.liberty import when_of
    cells = {g.args[0]: g for g in libparse.parse(lib_text).sub("cell")}
    diffs = []
    for spec in specs:
        cg = cells.get(spec.name)
        if cg is None or not any(pg.sub("timing") for pg in cg.sub("pin")):
            continue
        outs = [spec.out_true] + ([spec.out_comp] if spec.out_comp else [])
        for k, out in enumerate(outs):
            pg = cg.sub("pin", out)
            groups = pg[0].sub("timing") if pg else []
            for x in spec.inputs:
                vectors = sensitising_vectors(spec, x)
                pins = [(x, False)] if spec.single_ended_inputs else [(x, False), (x + "_N", True)]
                for pin, inv in pins:
                    where = f"{spec.name}: {pin}->{out} ({corner})"
                    mine = [g for g in groups if g.attr("related_pin") == pin]
                    dflt = [g for g in mine if when_of(g) is None]
                    cond = {tuple(sorted(when_of(g).items())): g for g in mine if when_of(g) is not None}
                    want = {tuple(sorted(v.items())): (f0, f1) for v, f0, f1 in vectors if v}
                    if len(dflt) != 1:
                        diffs.append(f"{where}: {len(dflt)} default arcs, not 1")
                        continue
                    if set(cond) != set(want) or len(cond) != len(mine) - 1:
                        diffs.append(f"{where}: conditional arcs {sorted(cond)} are not the sensitising "
                                     f"vectors {sorted(want)}")
                        continue
                    senses = set()
                    for key, g in cond.items():
                        s = vector_sense(*want[key])
                        s = FLIP[s] if (k > 0) != inv else s
                        senses.add(s)
                        if g.attr("timing_sense") != s:
                            diffs.append(f"{where} when {dict(key)}: timing_sense {g.attr('timing_sense')}, "
                                         f"the function gives {s}")
                    if cond:
                        s = senses.pop() if len(senses) == 1 else "non_unate"
                        if dflt[0].attr("timing_sense") != s:
                            diffs.append(f"{where} default: timing_sense {dflt[0].attr('timing_sense')}, not {s}")
                        for t in TIMING:
                            got = libparse.floats(dflt[0].sub(t)[0].attr("values"))
                            big = worst([libparse.floats(g.sub(t)[0].attr("values")) for g in cond.values()])
                            bad = [(i, j) for i in range(len(big)) for j in range(len(big[0]))
                                   if abs(got[i][j] - big[i][j]) > 1e-9]
                            if bad:
                                i, j = bad[0]
                                diffs.append(f"{where} default: {t}[{i}][{j}] = {got[i][j]:g}, the worst "
                                             f"vector's is {big[i][j]:g} ({len(bad)} entries differ)")
    return diffs
