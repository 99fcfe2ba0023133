#!/usr/bin/env python3
"""CLI for common.lvs: --gds F --cell C --netlist N | --all DIR. Exit 0 PASS, 1 FAIL, 2 bad input."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from signoff import common  # noqa: E402

if __name__ == "__main__":
    sys.exit(common.cli("lvs", common.lvs, True))
