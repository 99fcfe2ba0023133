"""tech/sg13g2_rules.tech against the kit's own rule values (signoff/kit_rules.py), with planted faults:
a rule set below the kit's minimum, a maximum rule raised, a rule name the kit does not have."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from signoff import kit_rules  # noqa: E402

RULES = ROOT / "tech/sg13g2_rules.tech"


def _edited(tmp_path, old, new):
    text = RULES.read_text()
    assert text.count(old) == 1, old
    p = tmp_path / "rules.tech"
    p.write_text(text.replace(old, new))
    return p


def test_every_rule_equals_the_kit_value():
    assert kit_rules.problems() == []


def test_fault_rule_below_the_kit_minimum(tmp_path):
    (p,) = kit_rules.problems(_edited(tmp_path, "M1.b    0.18", "M1.b    0.17"))
    assert "M1.b 0.17 is below the kit rule 0.18 (sg13g2_tech_default.json)" in p, p


def test_fault_rule_found_only_in_the_pycell_file(tmp_path):
    (p,) = kit_rules.problems(_edited(tmp_path, "Mn.c1   0.05", "Mn.c1   0.04"))
    assert "Mn.c1 0.04 is below the kit rule 0.05 (sg13g2_tech.json)" in p, p


def test_fault_maximum_rule_raised(tmp_path):
    (p,) = kit_rules.problems(_edited(tmp_path, "LU.a    20.00", "LU.a    25.00"))
    assert "LU.a 25 is above the kit's maximum 20" in p, p


def test_fault_unknown_rule_name(tmp_path):
    (p,) = kit_rules.problems(_edited(tmp_path, "Act.a   0.15", "Act.zz  0.15"))
    assert "Act.zz: not found in the kit's rule files" in p, p
