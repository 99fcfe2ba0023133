"""Every rule value in tech/sg13g2_rules.tech equals the kit's own value of that rule.

The kit's values are read from its KLayout DRC deck settings (libs.tech/klayout/tech/drc/rule_decks/
sg13g2_tech_default.json, key 'M1_b' for rule M1.b) and, for rules that deck file does not hold
(e.g. Mn.c1), from the kit's pycell technology file (libs.tech/klayout/python/sg13g2_pycell_lib/
sg13g2_tech.json). A value below a minimum rule, above a maximum rule (LU.*), or different from an
exact one is a problem named with the rule, both values and the kit file.

    python -m signoff.kit_rules [tech/sg13g2_rules.tech]     # exit 1 and one line per problem
"""
from __future__ import annotations

import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_FILES = [KIT / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
             KIT / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"]


def kit_values():
    """{rule key: (value, file)} from the kit's files, the DRC deck's first."""
    out = {}
    for f in reversed(KIT_FILES):
        if not f.is_file():
            raise FileNotFoundError(f"kit rule file {f} not found (PDK_ROOT={KIT.parent})")
        d = json.loads(f.read_text())
        d = d.get("drc_rules", d.get("techParams", d))
        for k, v in d.items():
            if isinstance(v, (int, float)):
                out[k] = (float(v), f.name)
    return out


def problems(rules_file=ROOT / "tech/sg13g2_rules.tech", kit=None):
    kit = kit if kit is not None else kit_values()
    bad = []
    for no, raw in enumerate(Path(rules_file).read_text().splitlines(), 1):
        body = raw.split("#", 1)[0].split()
        if not body:
            continue
        name, text = body[0], raw.split("#", 1)[1].strip() if "#" in raw else ""
        where = f"{rules_file}:{no}: {name}"
        try:
            ours = float(body[1])
        except (IndexError, ValueError):
            bad.append(f"{where}: no number")
            continue
        key = name.replace(".", "_")
        if key not in kit:
            bad.append(f"{where}: not found in the kit's rule files ({', '.join(f.name for f in KIT_FILES)})")
            continue
        theirs, src = kit[key]
        if text.startswith("Max."):
            if ours > theirs + 1e-9:
                bad.append(f"{where} {ours:g} is above the kit's maximum {theirs:g} ({src})")
        elif ours < theirs - 1e-9:
            bad.append(f"{where} {ours:g} is below the kit rule {theirs:g} ({src})")
        elif abs(ours - theirs) > 1e-9:
            bad.append(f"{where} {ours:g} differs from the kit's {theirs:g} ({src}): copy the kit's value")
    return bad


if __name__ == "__main__":
    bad = problems(*(sys.argv[1:2] or []))
    for b in bad:
        print(b)
    print(f"[kit_rules] {'FAIL' if bad else 'PASS'}")
    sys.exit(1 if bad else 0)
