"""`make views` stops, naming what is missing, before Python or Magic runs.

Each test runs the real Makefile in a temporary copy of the repository's
Makefile with stand-in cells, so that a layout already built in the repository
cannot make the target up to date, and nothing here reaches Magic.
"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
MAKE = shutil.which("make")


@pytest.fixture
def tree(tmp_path):
    assert MAKE, "make not found on PATH"
    shutil.copy(REPO / "Makefile", tmp_path / "Makefile")
    (tmp_path / "cells").mkdir()
    for cell in ("vco_ota", "vco_cmp", "vco_bias", "vco_vi"):
        (tmp_path / "cells" / f"{cell}.spice").write_text(f"* stand-in for {cell}\n")
    (tmp_path / "designs" / "vco").mkdir(parents=True)
    (tmp_path / "designs" / "vco" / "layout.py").write_text("# stand-in\n")
    (tmp_path / "gibsize").mkdir()
    for name in ("netlist.py", "design.py"):
        (tmp_path / "gibsize" / name).write_text("# stand-in\n")
    return tmp_path


@pytest.fixture
def fake_pdk(tmp_path):
    """A PDK_ROOT holding only the magicrc path, so the magicrc guard passes."""
    root = tmp_path / "pdk"
    rc = root / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    rc.parent.mkdir(parents=True)
    rc.write_text("# stand-in\n")
    return root


def path_without(program):
    """PATH with every folder that holds `program` left out."""
    folders = os.environ.get("PATH", "").split(os.pathsep)
    return os.pathsep.join(d for d in folders if d and not (Path(d) / program).exists())


def make_views(tree, env):
    # PY points at nothing: if a guard let the recipe through, Python would fail with another message.
    return subprocess.run(
        [MAKE, "-C", str(tree), "views", "PY=/nonexistent/python"],
        capture_output=True, text=True, env=env, timeout=60,
    )


def test_views_without_pdk_root_names_it(tree):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    result = make_views(tree, env)
    assert result.returncode != 0
    assert "make views: PDK_ROOT is not set" in result.stderr
    assert not (tree / "build" / "layout").exists()


def test_views_without_magicrc_names_it(tree, tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = make_views(tree, env)
    assert result.returncode != 0
    assert "sky130A.magicrc not found" in result.stderr


def test_views_without_magic_on_path_names_it(tree, fake_pdk):
    env = dict(os.environ, PDK_ROOT=str(fake_pdk), PATH=path_without("magic"))
    assert shutil.which("magic", path=env["PATH"]) is None
    result = make_views(tree, env)
    assert result.returncode != 0
    assert "make views: magic not found on PATH" in result.stderr
    assert not (tree / "build" / "layout").exists()


def test_views_with_everything_present_passes_the_guards(tree, fake_pdk, tmp_path):
    # A stand-in magic on PATH and a stand-in kit: the guards let the recipe through, and it
    # stops at the next step, the layout writer (PY points at nothing), never at a guard.
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    stub = bin_dir / "magic"
    stub.write_text("#!/bin/sh\necho 'stand-in magic must not run' >&2\nexit 1\n")
    stub.chmod(0o755)
    env = dict(os.environ, PDK_ROOT=str(fake_pdk), PATH=f"{bin_dir}{os.pathsep}{path_without('magic')}")
    result = make_views(tree, env)
    assert result.returncode != 0
    assert "make views:" not in result.stderr
    assert "/nonexistent/python -m gibsize.layout --design vco vco_" in result.stdout
    assert "stand-in magic must not run" not in result.stderr


@pytest.mark.parametrize("source", ["cells/vco_vi.spice", "designs/vco/layout.py", "gibsize/netlist.py",
                                    "gibsize/design.py"])
def test_gds_is_remade_when_what_draws_it_changes(tree, source):
    gds = tree / "build" / "gds" / "vco_vi.gds"
    gds.parent.mkdir(parents=True)
    gds.write_text("stand-in\n")
    old = gds.stat().st_mtime - 100
    for path in [tree / "cells" / "vco_vi.spice", tree / "designs/vco/layout.py", tree / "gibsize/netlist.py",
                 tree / "gibsize/design.py"]:
        os.utime(path, (old, old))
    up_to_date = subprocess.run([MAKE, "-C", str(tree), "-q", "build/gds/vco_vi.gds"], capture_output=True)
    assert up_to_date.returncode == 0
    os.utime(tree / source, None)
    stale = subprocess.run([MAKE, "-C", str(tree), "-q", "build/gds/vco_vi.gds"], capture_output=True)
    assert stale.returncode == 1
