"""The tune bench on cells whose operating point ngspice once solved to a spurious state.

tests/cases/op_spurious/ holds the cells of candidate cand0 of `gibsize size designs/vco/spec.yaml` at
commit 912c408 (written by that run into build/size/cand0/cells and copied here). With the plan's short
form (an operating point with the timing capacitor at a threshold by .ic), ngspice solved the tune
bench's 0.5 V point at ff 85 degC to a state with nodes far outside the supply, from which the
oscillator never ran (the run failed: its measures found no edge); the res_xhigh_po body's expression
admits such solutions. The benches now start from a supply ramp, which cannot reach that state; this
test keeps the case: the tune bench must run on these cells at ff 85 degC and print its figures.
"""
import shutil
from pathlib import Path

import pytest

from gibsize.corners import find_corner, read_corners, write_header
from gibsize.ngspice import run_deck

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("vco_bias", "vco_vi", "vco_ota", "vco_cmp", "vco")


def test_tune_at_ff_85_runs_on_the_cand0_cells(tmp_path):
    assert shutil.which("ngspice"), "ngspice not found on PATH: this test needs it"
    corner = find_corner(read_corners(ROOT / "signoff/vco.limits.toml"), "ff")
    write_header(corner, tmp_path / "corner.spice")
    lines = ["* tune at ff 85 degC on the cand0 cells", f".include {tmp_path / 'corner.spice'}", ".temp 85",
             ".param vdd=1.8"]
    lines += [f".include {ROOT / 'tests/cases/op_spurious' / (c + '.spice')}" for c in CELLS]
    deck = tmp_path / "tune_run.sp"
    deck.write_text("\n".join(lines) + "\n" + (ROOT / "benches/tune.sp").read_text())
    figures = run_deck(deck, tmp_path / "run", ["f_vmin_khz", "f_vmax_khz", "idd_max_ua"])
    assert 20 < figures["f_vmin_khz"] < figures["f_vmax_khz"] < 1000 and figures["idd_max_ua"] < 10
