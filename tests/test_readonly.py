"""A read-only checkout passes: tests never write into the source tree (house
rules). The DRC and LEF-check tests (tests/test_drc.py, tests/test_lefcheck.py),
which wrote their damaged cases under tests/cases/, run on a copy of the
project (immuneclock/, spec/, cells/, templates/, tests/, pytest.ini) in which
every file and folder is read-only; its build/ is a link to a writable tmp
folder, the flow's product folder that their session fixtures rebuild the
layouts into. Run as root, the run drops the capabilities that let root write
through file modes (setpriv), so a write into the copy is refused, not
silently made. The run must pass, and every path of the copy must be the same
after it (no file written, added or removed)."""
from __future__ import annotations

import hashlib
import os
import shutil
import stat
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
COPIED = ("immuneclock", "spec", "cells", "templates", "tests")
COPIED_FILES = ("pytest.ini",)
RO_TESTS = ("tests/test_drc.py", "tests/test_lefcheck.py")
DROPPED_CAPS = "-dac_override,-dac_read_search,-fowner"


def tree(root: Path) -> dict[str, str]:
    """Every path under root (links not followed): a file's sha256, 'dir', or
    'link -> target'."""
    out = {}
    for d, dirs, files in os.walk(root, followlinks=False):
        for n in dirs + files:
            p = Path(d) / n
            rel = str(p.relative_to(root))
            if p.is_symlink():
                out[rel] = f"link -> {os.readlink(p)}"
            elif p.is_dir():
                out[rel] = "dir"
            else:
                out[rel] = hashlib.sha256(p.read_bytes()).hexdigest()
    return out


def set_writable(root: Path, writable: bool) -> None:
    """chmod u+w / a-w on root and everything under it (links not followed)."""
    w = stat.S_IWUSR | stat.S_IWGRP | stat.S_IWOTH
    for d, dirs, files in os.walk(root, followlinks=False):
        for p in [Path(d)] + [Path(d) / n for n in dirs + files]:
            if p.is_symlink():
                continue
            mode = p.stat().st_mode
            p.chmod((mode | stat.S_IWUSR) if writable else (mode & ~w))


def unprivileged(cmd: list[str]) -> list[str]:
    """The command run so that file modes bind it: as root, under setpriv with
    the write-through-modes capabilities dropped; a missing setpriv fails."""
    if os.geteuid() != 0:
        return cmd
    setpriv = shutil.which("setpriv")
    assert setpriv, "running as root and setpriv is missing: a read-only copy cannot be enforced"
    return [setpriv, "--bounding-set", DROPPED_CAPS, "--", *cmd]


def readonly_copy(tmp_path: Path) -> Path:
    root = tmp_path / "checkout"
    root.mkdir()
    for d in COPIED:
        shutil.copytree(REPO / d, root / d, ignore=shutil.ignore_patterns("__pycache__"))
    for f in COPIED_FILES:
        shutil.copy(REPO / f, root / f)
    build = tmp_path / "build"
    build.mkdir()
    (root / "build").symlink_to(build, target_is_directory=True)
    set_writable(root, False)
    return root


def test_drc_and_lefcheck_pass_in_a_readonly_checkout(tmp_path):
    root = readonly_copy(tmp_path)
    try:
        before = tree(root)
        assert "tests/cases" in before and "build" in before
        env = {**os.environ, "PYTHONDONTWRITEBYTECODE": "1"}
        # the copy does refuse a write (else the run below proves nothing)
        probe = subprocess.run(unprivileged([sys.executable, "-c",
                                             "open('tests/cases/probe.txt', 'w')"]),
                               cwd=root, env=env, capture_output=True, text=True)
        assert probe.returncode != 0 and "Permission denied" in probe.stderr, probe.stderr
        cp = subprocess.run(unprivileged([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                                          "--basetemp", str(tmp_path / "basetemp"), *RO_TESTS]),
                            cwd=root, env=env, capture_output=True, text=True)
        out = cp.stdout.strip()
        tail = out.splitlines()[-1] if out else cp.stderr
        print(tail)
        assert cp.returncode == 0, out[-4000:] + cp.stderr[-2000:]
        assert " passed" in tail and "failed" not in tail and "error" not in tail, tail
        assert tree(root) == before
        assert (tmp_path / "build" / "layout").is_dir()    # the fixtures did build, into the link
    finally:
        set_writable(root, True)
