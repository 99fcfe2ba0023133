"""The technology files parse, every rule carries a kit rule name, and the template is self-consistent."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tech import tech  # noqa: E402

RULE_NAME = re.compile(r"^(Act|Gat|NW|pSD|Cnt|M1|Mn|V1|Vn|LU)\.[a-z][0-9]?$|^grid$")


def test_every_rule_has_a_kit_name_and_a_text():
    for raw in (ROOT / "tech/sg13g2_rules.tech").read_text().splitlines():
        body = raw.split("#", 1)[0].split()
        if not body:
            continue
        assert RULE_NAME.match(body[0]), f"not a kit rule name: {body[0]}"
        assert "#" in raw and raw.split("#", 1)[1].strip(), f"rule {body[0]} has no text beside it"


def test_rule_name_check_rejects_a_made_up_name():
    assert not RULE_NAME.match("MySpace.x")


def test_template_fits_the_rules():
    h = tech.template("slice.height")
    assert h == pytest.approx(12 * tech.template("track.pitch.y"))
    # Metal2 at the column pitch: width + space must fit
    assert tech.rule("Mn.a") + tech.rule("Mn.b") <= tech.template("column.pitch")
    assert tech.rule("M1.a") + tech.rule("M1.b") <= tech.template("track.pitch.y")
    # the nMOS and pMOS halves are both non-empty
    assert tech.nmos_ymax() > tech.template("rail.width") / 2
    assert tech.pmos_ymin() < h - tech.template("rail.width") / 2
    # Vref track is not a rail track
    k = int(tech.template("vref.track"))
    assert 0 < k < 12
    # taps close enough for latch-up
    assert tech.template("tap.max.spacing") / 2 <= min(tech.rule("LU.a"), tech.rule("LU.b"))


def test_unknown_rule_is_an_error():
    with pytest.raises(tech.TechError, match="no rule named"):
        tech.rule("Act.zz")
