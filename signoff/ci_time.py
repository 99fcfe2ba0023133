"""Per-file test time of two CI runs, side by side, as a Markdown table (reports/ci_time.md).

    CI=true PYTEST_ADDOPTS=--junitxml=/tmp/after.xml taskset -c 0,1 bash .ci/run
    python -m signoff.ci_time --run before=/tmp/before.xml --run after=/tmp/after.xml [--out reports/ci_time.md]

A file's time is the sum of its tests' times (setup + call + teardown, as pytest's JUnit XML gives
them): the time of the worker that ran it, since `--dist loadfile` runs each file on one worker.
"""
from __future__ import annotations

import argparse
import sys
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path


def per_file(xml_path) -> tuple[Counter, Counter]:
    """({file: seconds}, {file: tests}) from a pytest JUnit XML file."""
    secs, n = Counter(), Counter()
    for tc in ET.parse(xml_path).iter("testcase"):
        f = tc.get("classname", "").split(".")[-1] + ".py"
        secs[f] += float(tc.get("time") or 0)
        n[f] += 1
    if not n:
        raise ValueError(f"{xml_path}: no testcase in this JUnit XML")
    return secs, n


def table(runs: list[tuple[str, Path]]) -> str:
    data = [(label, *per_file(p)) for label, p in runs]
    files = sorted(set().union(*(s for _, s, _ in data)), key=lambda f: -data[0][1][f])
    head = "| file | " + " | ".join(f"{label} (min) | tests" for label, _, _ in data) + " |"
    rows = [head, "|---|" + "---|---|" * len(data)]
    for f in files:
        rows.append(f"| {f} | " + " | ".join(f"{s[f] / 60:.1f} | {n[f]}" for _, s, n in data) + " |")
    rows.append("| **sum (worker-minutes)** | " + " | ".join(f"**{sum(s.values()) / 60:.1f}** | {sum(n.values())}"
                                                       for _, s, n in data) + " |")
    return "\n".join(rows) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--run", action="append", required=True, help="LABEL=junit.xml (in column order)")
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    runs = []
    for r in a.run:
        if "=" not in r:
            print(f"error: --run {r}: give LABEL=path", file=sys.stderr)
            return 2
        label, path = r.split("=", 1)
        runs.append((label, Path(path)))
    try:
        text = table(runs)
    except (OSError, ValueError, ET.ParseError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    if a.out:
        Path(a.out).write_text(text)
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
