"""Planted faults on a flip-flop's CDL (made by code, never committed as netlists). Each returns
the damaged CDL text; the functional check (ffcheck) must fail for the fault's named reason."""
from __future__ import annotations

import re


def _swap_nets(cdl: str, pairs: dict[str, str], only: str | None = None) -> str:
    """Swap net names on device lines (not on the .SUBCKT pin list): the wiring inside the cell is
    crossed, the pins keep their names. only: regex of device names to touch."""
    out = []
    for ln in cdl.splitlines():
        if ln[:1] == "M" and (only is None or re.match(only, ln.split()[0])):
            f = ln.split()
            f[1:4] = [pairs.get(x, x) for x in f[1:4]]
            ln = " ".join(f)
        out.append(ln)
    return "\n".join(out) + "\n"


def swap_se_d(cdl: str) -> str:
    """sdff: SE and D swapped (and their complements)."""
    if " SE " not in cdl.split("\n", 2)[1] + " ":
        raise ValueError("cell has no SE pin")
    return _swap_nets(cdl, {"SE": "D", "D": "SE", "SE_N": "D_N", "D_N": "SE_N"})


def swap_set_reset(cdl: str) -> str:
    """dff_rs: SET_B and RESET_B swapped inside the cell."""
    return _swap_nets(cdl, {"SET_B": "RESET_B", "RESET_B": "SET_B"})


def drop_slave_clock_inversion(cdl: str) -> str:
    """Master-slave (topology ms): the slave latch is wired without its clock inversion, so it sees
    the master's phase (CLK and clk_n exchanged on its trees) and opens together with the master."""
    if not re.search(r"^MNL\d+ .* clk_n ", cdl, re.M):
        raise ValueError("no slave-latch device gated by clk_n (not a master-slave flip-flop)")
    return _swap_nets(cdl, {"clk_n": "CLK", "CLK": "clk_n"}, only=r"MNL\d+$")
