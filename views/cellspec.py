"""Python reader of the cell descriptions (cells/*.cell) for the view writers.

The format is the one documented at the top of netlists/netlist.hpp: "key value..." lines,
'#' starts a comment. Only the keys the views need are interpreted here; every other key is
kept as text. Errors name file, line and cell, as the C++ reader does.

The function grammar is the synthesiser's (synthesis/expr.cpp), lowest to highest precedence:
  or := xor (('+'|'|') xor)*   xor := and ('^' and)*
  and := unary (('&'|'*'|'.'|juxtaposition) unary)*
  unary := ('!'|'~') unary | atom "'"*    atom := VAR | '0' | '1' | '(' or ')'
A variable is one letter followed by optional digits; it names an input case-insensitively.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field
from pathlib import Path

# characterised into Liberty (NLDM arcs): the DCVS logic, the DCVS buffer and the full-swing
# interface cells cmos2dcvs and diff2cmos
LOGIC_STYLES = ("dcvs", "dcvs_buf", "cmos2dcvs", "diff2cmos")
DIFF_STYLES = ("dcvs", "dsl")     # differential logic: Y = f, Y_N = !f (Verilog)
PHYSICAL_STYLES = ("tap", "fill", "endcap_left", "endcap_right")
# Interface cells whose function is fixed by the style (cells/README.md): the true output follows
# input A. cmos2diff: single-ended A -> Y = A, Y_N = !A; diff2cmos: the pair A/A_N -> Y = A;
# dsl_load: the pair A/A_N (open drains of the last DSL stage) -> Y = A, Y_N = !A.
# cmos2dcvs: single-ended A -> full-swing Y = A, Y_N = !A; dcvs_buf: the pair A/A_N -> Y = A, Y_N = !A.
STYLE_FUNCTION = {"cmos2diff": "A", "diff2cmos": "A", "dsl_load": "A", "cmos2dcvs": "A", "dcvs_buf": "A"}
SINGLE_ENDED_IN = ("cmos2diff", "cmos2dcvs", "vref_trim")   # vref_trim: full-swing CMOS trim bits


class ViewError(ValueError):
    """Bad input for a view writer: the message names file, line and cell."""


@dataclass
class CellSpec:
    file: str
    name: str = ""
    style: str = ""
    function: str = ""
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    keys: dict = field(default_factory=dict)
    line_of: dict = field(default_factory=dict)
    expr: tuple | None = None   # parsed function (AST)

    def where(self, key=None):
        line = self.line_of.get(key, 0) if key else 0
        return f"{self.file}:{line}: {self.name or '?'}"

    @property
    def is_logic(self):
        return self.style in LOGIC_STYLES

    @property
    def is_physical(self):
        return self.style in PHYSICAL_STYLES

    @property
    def single_ended_inputs(self):
        return self.style in SINGLE_ENDED_IN

    @property
    def input_pins(self):
        """Input pins in pin order: A, A_N, B, B_N, ... (cmos2diff: A, B, ... single-ended)."""
        if self.single_ended_inputs:
            return list(self.inputs)
        return [p for x in self.inputs for p in (x, x + "_N")]

    @property
    def out_true(self):
        return self.outputs[0] if self.outputs else "Y"

    @property
    def out_comp(self):
        """The complement output, or None for a single-ended output (diff2cmos)."""
        return self.outputs[1] if len(self.outputs) > 1 else None

    def evaluate(self, values: dict) -> bool:
        return _eval(self.expr, values)

    def truth_table(self):
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            vec = dict(zip(self.inputs, bits))
            yield vec, int(self.evaluate(vec))


def read_cell(path) -> CellSpec:
    path = Path(path)
    spec = CellSpec(file=str(path))
    try:
        text = path.read_text()
    except OSError as e:
        raise ViewError(f"{path}:0: cannot read cell description: {e}") from None
    for lineno, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        key, _, rest = line.partition(" ")
        rest = rest.strip()
        if key in spec.keys:
            raise ViewError(f"{path}:{lineno}: {spec.keys.get('name', '?')}: '{key}' given twice")
        if not rest:
            raise ViewError(f"{path}:{lineno}: {spec.keys.get('name', '?')}: '{key}' has no value")
        spec.keys[key] = rest
        spec.line_of[key] = lineno
    for need in ("name", "style"):
        if need not in spec.keys:
            raise ViewError(f"{path}:0: {spec.keys.get('name', '?')}: missing '{need}'")
    spec.name = spec.keys["name"]
    spec.style = spec.keys["style"]
    spec.function = spec.keys.get("function", "")
    spec.inputs = spec.keys.get("inputs", "").split()
    spec.outputs = spec.keys.get("outputs", "").split()
    if spec.style in STYLE_FUNCTION and not spec.function:
        if spec.inputs != ["A"]:
            raise ViewError(f"{spec.where('inputs')}: style {spec.style} has the one input A")
        spec.expr = ("var", "A")
        return spec
    if spec.is_logic or (spec.function and spec.outputs):
        for need in ("function", "inputs", "outputs"):
            if need not in spec.keys:
                raise ViewError(f"{spec.where()}: style {spec.style} needs '{need}'")
        if len(spec.outputs) != 2:
            raise ViewError(f"{spec.where('outputs')}: a differential cell has two outputs (true, complement)")
        try:
            spec.expr = parse_expr(spec.function, spec.inputs)
        except ViewError as e:
            raise ViewError(f"{spec.where('function')}: {e}") from None
    return spec


# ------------------------------------------------------------------ expressions
# AST: ("var", name) | ("const", 0|1) | ("not", a) | ("and", a, b) | ("or", a, b) | ("xor", a, b)

def parse_expr(s: str, inputs: list) -> tuple:
    by_lower = {x.lower(): x for x in inputs}
    i = 0

    def err(what):
        raise ViewError(f"cannot parse function '{s}': {what} at column {i + 1}")

    def ws():
        nonlocal i
        while i < len(s) and s[i].isspace():
            i += 1

    def p_or():
        nonlocal i
        a = p_xor()
        ws()
        while i < len(s) and s[i] in "+|":
            i += 1
            a = ("or", a, p_xor())
            ws()
        return a

    def p_xor():
        nonlocal i
        a = p_and()
        ws()
        while i < len(s) and s[i] == "^":
            i += 1
            a = ("xor", a, p_and())
            ws()
        return a

    def starts_unary():
        ws()
        return i < len(s) and (s[i].isalpha() or s[i] in "(!~01")

    def p_and():
        nonlocal i
        a = p_unary()
        while True:
            ws()
            if i < len(s) and s[i] in "&*.":
                i += 1
            elif not starts_unary():
                break
            a = ("and", a, p_unary())
        return a

    def p_unary():
        nonlocal i
        ws()
        if i < len(s) and s[i] in "!~":
            i += 1
            return ("not", p_unary())
        a = p_atom()
        ws()
        while i < len(s) and s[i] == "'":
            i += 1
            a = ("not", a)
            ws()
        return a

    def p_atom():
        nonlocal i
        ws()
        if i >= len(s):
            err("unexpected end")
        c = s[i]
        if c == "(":
            i += 1
            a = p_or()
            ws()
            if i >= len(s) or s[i] != ")":
                err("missing ')'")
            i += 1
            return a
        if c in "01":
            i += 1
            return ("const", int(c))
        if c.isalpha():
            j = i + 1
            while j < len(s) and s[j].isdigit():
                j += 1
            name = s[i:j]
            if name.lower() not in by_lower:
                err(f"'{name}' is not an input ({' '.join(inputs)})")
            i = j
            return ("var", by_lower[name.lower()])
        err(f"unexpected character '{c}'")

    tree = p_or()
    ws()
    if i != len(s):
        err("trailing text")
    return tree


def _eval(t, v):
    op = t[0]
    if op == "var":
        return bool(v[t[1]])
    if op == "const":
        return bool(t[1])
    if op == "not":
        return not _eval(t[1], v)
    a, b = _eval(t[1], v), _eval(t[2], v)
    return {"and": a and b, "or": a or b, "xor": a != b}[op]


def to_text(t, style: str) -> str:
    """Render an AST as Verilog ('verilog': ~ & | ^) or Liberty ('liberty': ! & | ^)."""
    neg = "~" if style == "verilog" else "!"
    op = t[0]
    if op == "var":
        return t[1]
    if op == "const":
        return ("1'b%d" % t[1]) if style == "verilog" else str(t[1])
    if op == "not":
        inner = to_text(t[1], style)
        return f"{neg}{inner}" if t[1][0] in ("var", "const", "and", "or", "xor") else f"{neg}({inner})"
    sym = {"and": "&", "or": "|", "xor": "^"}[op]
    return f"({to_text(t[1], style)} {sym} {to_text(t[2], style)})"


def unateness(spec: CellSpec, pin: str) -> str:
    """Liberty timing_sense of the true output with respect to true input `pin`."""
    pos = neg = False
    for vec, f in spec.truth_table():
        if vec[pin] == 0:
            g = spec.evaluate(dict(vec, **{pin: 1}))
            pos |= g > f
            neg |= g < f
    if pos and neg:
        return "non_unate"
    return "negative_unate" if neg else "positive_unate"


def find_cells(cells_dir) -> list:
    return sorted(Path(cells_dir).glob("*.cell"))
