"""Read the test runner's closing line from a CI log: fail when there is none, or when it shows a
skipped (or deselected, xfailed, xpassed) test. No test may skip: a missing tool is an install step.

    python -m signoff.ci_closing LOG      # prints the line; exit 0, or 1 naming what is wrong
"""
import re
import sys
from pathlib import Path

CLOSING = re.compile(r"^=*\s*((\d+ (passed|failed|errors?|skipped|deselected|xfailed|xpassed|warnings?),? ?)+)"
                     r"in [0-9.]+s( \(\d+:\d\d:\d\d\))?\s*=*$")


def closing_line(text):
    lines = [l.strip() for l in text.splitlines() if CLOSING.match(l.strip())]
    return lines[-1] if lines else None


def problems(text):
    line = closing_line(text)
    if line is None:
        return None, ["no pytest closing line ('N passed in S s') in the log"]
    bad = [f"{m.group(1)} {m.group(2)}" for m in re.finditer(r"(\d+) (skipped|deselected|xfailed|xpassed)", line)]
    return line, [f"the test runner reports {b}: no test may skip" for b in bad]


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    line, bad = problems(Path(argv[0]).read_text(errors="replace"))
    print(f"[ci] closing line: {line}")
    for b in bad:
        print(f"[ci] FAIL: {b}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
