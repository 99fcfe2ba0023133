"""One reader of cell descriptions: the flip-flop and clocked-cell code (characterisation/ffcheck,
clocked_run) reads cells/seq and cells/clocked through views/cellspec, the reader of every view,
and a flip-flop's next state is cellspec's parse of its `function` (pins of several letters, the
state Q). Planted faults: a function naming a pin the cell does not have, a key given twice."""
import itertools
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from characterisation import clocked_run, ffcheck  # noqa: E402
from views.cellspec import ViewError, read_cell  # noqa: E402

SEQ = sorted((ROOT / "cells/seq").glob("*.cell"))


def test_every_seq_and_clocked_cell_is_read_by_cellspec():
    assert len(SEQ) >= 6
    for f in SEQ + clocked_run.cell_files():
        spec = read_cell(f)
        assert ffcheck.cell_keys(f) == {k: v.split() for k, v in spec.keys.items()}, f.name
        assert spec.expr is not None, f"{f.name}: function not parsed"


def test_next_state_of_the_scan_and_enable_flip_flops():
    sdff = ffcheck.next_state(ROOT / "cells/seq/sdff.cell")
    edff = ffcheck.next_state(ROOT / "cells/seq/edff.cell")
    for d, si, se, q in itertools.product((0, 1), repeat=4):
        assert sdff(dict(D=d, SI=si, SE=se, Q=q)) == bool(si if se else d)
        assert edff(dict(D=d, EN=se, Q=q)) == bool(d if se else q)


@pytest.mark.parametrize("edit,what", [(("function  D ", "function  D&X "), "'X' is not an input (D Q)"),
                                       (("wn        0.74", "wn        0.74\nwn        0.80"), "'wn' given twice")])
def test_bad_seq_description_names_file_line_and_cell(tmp_path, edit, what):
    text = (ROOT / "cells/seq/dff_r.cell").read_text()
    assert edit[0] in text
    bad = tmp_path / "dff_r.cell"
    bad.write_text(text.replace(edit[0], edit[1], 1))
    key = edit[0].split()[0]
    line = [i for i, l in enumerate(bad.read_text().splitlines(), 1) if l.split()[:1] == [key]][-1]
    with pytest.raises(ViewError) as e:
        ffcheck.cell_keys(bad)
    assert f"{bad}:{line}: dff_r" in str(e.value) and what in str(e.value), str(e.value)
