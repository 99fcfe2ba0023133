"""The lookahead slice's placement (demonstrators/adder8.rows_of): every cell that reads a chain carry
c_i (i even: the next carry ao21, the maj3 of c_i+1, the sum xor of bit i) sits in one slice row, the
row of bit i; the chain's speed in the routed block depends on it (reports/clocked.md). Planted
fault: the carry ao21 back in the odd row is caught by name."""
from __future__ import annotations

from demonstrators import adder8 as ad


def carry_rows_split(rows, insts):
    """[(carry, {row: [instances]})] for each chain carry whose readers span more than one row."""
    row_of = {name: r for r, names in enumerate(rows) for name in names}
    bad = []
    for c in ("cin", "c2", "c4", "c6"):
        readers = [n for _, n, cn in insts if any(v == c for p, v in cn.items() if p not in ("Y", "Y_N"))]
        where = {}
        for n in readers:
            where.setdefault(row_of[n], []).append(n)
        if len(where) != 1:
            bad.append((c, where))
    return bad


def test_chain_carry_readers_share_one_row():
    insts = ad.slice_instances("lookahead")
    rows = ad.rows_of("lookahead")
    assert sorted(n for r in rows for n in r) == sorted(n for _, n, _ in insts)
    assert carry_rows_split(rows, insts) == []
    for i in range(0, 8, 2):   # and that row is bit i's (one carry bit per slice row)
        assert {f"xc{i + 2}", f"xc{i + 1}", f"xs{i}", f"xp{i}"} <= set(rows[i])


def test_fault_carry_cell_in_the_odd_row_is_caught():
    insts = ad.slice_instances("lookahead")
    rows = [list(r) for r in ad.rows_of("lookahead")]
    rows[2].remove("xc4")
    rows[3].append("xc4")      # the placement before: c_i+2's ao21 in the odd row
    bad = carry_rows_split(rows, insts)
    assert [c for c, _ in bad] == ["c2"] and bad[0][1] == {2: ["xc3", "xs2"], 3: ["xc4"]}, bad
