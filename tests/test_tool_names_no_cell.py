"""Nothing under gibsize/ names a cell of the oscillator, except in comments: the floor plans,
netlists and models that name cells belong to designs/vco/."""

import io
import re
import tokenize
from pathlib import Path

import pytest

GIBSIZE = Path(__file__).resolve().parents[1] / "gibsize"
CELLS = ("vco_ota", "vco_cmp", "vco_bias", "vco_vi", "vco_cap")
TOP = "vco"


def named_cells(source):
    """(line, cell) of every cell name in SOURCE's code and strings, docstrings included."""
    found = []
    pattern = re.compile(r"(?<![A-Za-z0-9])(" + "|".join(CELLS) + r")(?![A-Za-z0-9])")
    for token in tokenize.generate_tokens(io.StringIO(source).readline):
        if token.type == tokenize.COMMENT:
            continue
        if token.type in (tokenize.NAME, tokenize.STRING):
            found += [(token.start[0], match) for match in pattern.findall(token.string)]
            body = token.string.strip("\"'rbfRBF")
            if token.type == tokenize.STRING and body == TOP:
                found.append((token.start[0], TOP))
    return found


@pytest.mark.parametrize("path", sorted(GIBSIZE.rglob("*.py")), ids=lambda p: str(p.relative_to(GIBSIZE)))
def test_no_cell_named_outside_comments(path):
    assert named_cells(path.read_text()) == []


def test_the_scan_sees_code_strings_and_docstrings_but_not_comments():
    source = ('"""Plans of vco_bias."""\n'
              'PLANS = {"vco_cmp": 1}  # vco_ota in a comment\n'
              'name = "vco"\n'
              'path = "signoff/vco.toml"\n'
              'def plan_vco_vi(sub):\n    return sub\n')
    assert named_cells(source) == [(1, "vco_bias"), (2, "vco_cmp"), (3, "vco"), (5, "vco_vi")]
