"""The command line: bad input gives one line 'immuneclock: error: ...', exit 2,
no traceback, and changes no file under cells/ (immuneclock library
specification, section 8; the flow's commands).

Each case runs `python3 -m immuneclock` in a copy of the repository's sources
in a tmp folder, so the copy's cells/ is the one watched."""
from __future__ import annotations

import hashlib
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import patching
from immuneclock import spec

REPO = Path(__file__).resolve().parent.parent
COPIED = ("immuneclock", "spec", "cells", "templates", "docs")


@pytest.fixture(scope="module")
def repo_copy(tmp_path_factory) -> Path:
    root = tmp_path_factory.mktemp("cli") / "repo"
    root.mkdir()
    for name in COPIED:
        src = REPO / name
        if src.is_dir():
            shutil.copytree(src, root / name, ignore=shutil.ignore_patterns("__pycache__"))
    return root


def tree_hash(d: Path) -> dict[str, str]:
    return {str(p.relative_to(d)): hashlib.sha256(p.read_bytes()).hexdigest()
            for p in sorted(d.rglob("*")) if p.is_file()}


def run(repo: Path, *args: str, env: dict | None = None) -> subprocess.CompletedProcess:
    e = dict(os.environ)
    e.pop("PYTHONPATH", None)
    if env is not None:
        e.update(env)
        for k, v in env.items():
            if v is None:
                e.pop(k)
    return subprocess.run([sys.executable, "-m", "immuneclock", *args], cwd=repo, env=e,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)


def assert_one_line_error(cp: subprocess.CompletedProcess, *words: str) -> str:
    assert cp.returncode == 2, (cp.returncode, cp.stdout, cp.stderr)
    lines = cp.stderr.splitlines()
    assert len(lines) == 1, cp.stderr
    assert lines[0].startswith("immuneclock: error: "), lines[0]
    assert "Traceback" not in cp.stderr + cp.stdout
    for w in words:
        assert w in lines[0], (w, lines[0])
    return lines[0]


def test_copy_runs_its_own_sources(repo_copy):
    """The copy imports its own package (so cells/ below is the copy's)."""
    cp = run(repo_copy, "cells")
    assert cp.returncode == 0, cp.stderr
    assert cp.stdout.split() == spec.built_cells()
    code = "import immuneclock.spec as s; print(s.REPO)"
    out = subprocess.run([sys.executable, "-c", code], cwd=repo_copy, capture_output=True, text=True)
    assert Path(out.stdout.strip()) == repo_copy


UNKNOWN_CELL = [
    ("build", "imc_nosuch"),
    ("layout", "imc_nosuch"),
    ("drc", "imc_nosuch"),
    ("lvs", "imc_nosuch"),
    ("extract", "imc_nosuch"),
    ("simulate", "imc_nosuch", "typ_1p20V_25C"),
]


@pytest.mark.parametrize("args", UNKNOWN_CELL, ids=[a[0] for a in UNKNOWN_CELL])
def test_unknown_cell_exits_2_with_one_line(repo_copy, args):
    before = tree_hash(repo_copy / "cells")
    cp = run(repo_copy, *args)
    assert_one_line_error(cp, "unknown cell", "imc_nosuch")
    assert tree_hash(repo_copy / "cells") == before


def test_cell_not_built_in_this_release_exits_2(repo_copy):
    before = tree_hash(repo_copy / "cells")
    cp = run(repo_copy, "layout", "imc_sclbuf_x4")
    assert_one_line_error(cp, "imc_sclbuf_x4", "not built")
    assert tree_hash(repo_copy / "cells") == before


def test_unknown_corner_exits_2_with_one_line(repo_copy):
    cp = run(repo_copy, "simulate", "imc_sclbuf_x1", "nocorner_1p0V")
    assert_one_line_error(cp, "unknown corner", "nocorner_1p0V")


@pytest.mark.parametrize("args", [("build",), ("signoff",), ("corners",), ("layout", "imc_bias"),
                                  ("drc", "imc_bias")], ids=lambda a: "-".join(a))
def test_missing_kit_path_exits_2_with_one_line(repo_copy, tmp_path, args):
    """PDK_ROOT pointing at an empty folder: one line naming the missing kit
    path, exit 2, nothing under cells/ changed."""
    before = tree_hash(repo_copy / "cells")
    empty = tmp_path / "nopdk"
    empty.mkdir()
    cp = run(repo_copy, *args, env={"PDK_ROOT": str(empty)})
    assert_one_line_error(cp, "kit path missing", str(empty))
    assert tree_hash(repo_copy / "cells") == before


def test_unset_kit_path_exits_2_with_one_line(repo_copy):
    before = tree_hash(repo_copy / "cells")
    cp = run(repo_copy, "build", env={"PDK_ROOT": None})
    assert_one_line_error(cp, "PDK_ROOT")
    assert tree_hash(repo_copy / "cells") == before


def test_bad_arguments_exit_2_with_one_line(repo_copy):
    assert_one_line_error(run(repo_copy, "nosuchcommand"), "invalid choice")
    assert_one_line_error(run(repo_copy), "required")
    assert_one_line_error(run(repo_copy, "build", "-j", "0"), "jobs")
    assert_one_line_error(run(repo_copy, "build", "-j", "many"), "invalid int")


def test_template_that_makes_magic_fail_installs_nothing(tmp_path):
    """`build` in a copy whose sclbuf template has a deliberate bug (the patch of
    the layout tests): one line naming the failing step, exit 2, nothing under
    cells/ changed, no view of the failed cell written."""
    root = tmp_path / "repo"
    root.mkdir()
    for name in COPIED:
        if (REPO / name).is_dir():
            shutil.copytree(REPO / name, root / name, ignore=shutil.ignore_patterns("__pycache__"))
    patching.apply("layout_template_broken_command.patch", root)
    before = tree_hash(root / "cells")
    cp = run(root, "build")
    assert_one_line_error(cp, "layout:imc_sclbuf_x1", "magic exited")
    assert tree_hash(root / "cells") == before
    assert not (root / "build" / "layout" / "imc_sclbuf_x1" / "imc_sclbuf_x1.gds").exists()


def test_unmet_runs_without_the_kit(repo_copy, tmp_path):
    """The unmet list needs no kit and no earlier run: every gate and test is
    then a miss, never a pass."""
    empty = tmp_path / "nopdk"
    empty.mkdir()
    cp = run(repo_copy, "unmet", "--verdicts", str(tmp_path / "none.json"),
             "--junit", str(tmp_path / "none.xml"), env={"PDK_ROOT": str(empty)})
    assert cp.returncode == 0, cp.stderr
    lines = cp.stdout.splitlines()
    assert lines[-1].startswith("unmet list: ") and lines[-1] != "unmet list: empty"
    assert any("no verdict" in ln for ln in lines)
    assert any("none.xml is missing" in ln for ln in lines)
