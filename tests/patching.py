"""Deliberate test bugs: a patch under tests/patches/ applied to a copy of the
project, never to the product. Each patch's first line says it is a deliberate
test bug."""
from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
PATCHES = REPO / "tests" / "patches"
CODE = ("immuneclock", "spec", "cells", "templates")


def apply(patch: str, root: Path) -> None:
    """Apply tests/patches/<patch> to the copy at `root` (patch -p1), cleanly."""
    p = PATCHES / patch
    assert p.read_text().startswith("# deliberate test bug:"), p
    cp = subprocess.run(["patch", "-p1", "-d", str(root), "-i", str(p)], capture_output=True, text=True)
    assert cp.returncode == 0, cp.stdout + cp.stderr


def copy_code(root: Path, dirs=CODE) -> Path:
    for d in dirs:
        shutil.copytree(REPO / d, root / d, ignore=shutil.ignore_patterns("__pycache__"))
    return root


def run_patched(root: Path, patch: str, test_files: list[str], select: str,
                plugins: tuple[str, ...] = (), extra: tuple[str, ...] = ()) -> tuple[int, str, str]:
    """Copy the code and the named test files (and their conftest plugins) into
    `root`, apply the patch, run `pytest -k select` there. Returns (exit code, the
    summary line, stdout)."""
    copy_code(root)
    (root / "tests").mkdir()
    for f in list(test_files) + [f"{p}.py" for p in plugins] + list(extra) + ["patching.py"]:
        src = REPO / "tests" / f
        if src.is_dir():
            shutil.copytree(src, root / "tests" / f)
        else:
            shutil.copy(src, root / "tests" / f)
    (root / "tests" / "conftest.py").write_text(
        "import sys, pathlib\n"
        "T = pathlib.Path(__file__).resolve().parent\n"
        "sys.path[:0] = [str(T.parent), str(T)]\n"
        f"pytest_plugins = {list(plugins)!r}\n")
    apply(patch, root)
    cp = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                         *[f"tests/{f}" for f in test_files], "-k", select],
                        cwd=root, capture_output=True, text=True)
    out = cp.stdout.strip()
    tail = out.splitlines()[-1] if out else cp.stderr
    return cp.returncode, tail, cp.stdout
