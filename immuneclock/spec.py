"""The library's spec data (spec/immuneclock.yaml) and the kit's paths."""
from __future__ import annotations

import functools
import os
from pathlib import Path

import yaml

REPO = Path(__file__).resolve().parent.parent
SPEC_FILE = REPO / "spec" / "immuneclock.yaml"
BUILD = REPO / "build"
CELLS = REPO / "cells"
TEMPLATES = REPO / "templates"


class FlowError(Exception):
    """A step could not run or could not decide: always a failure, never a pass."""


@functools.lru_cache(maxsize=None)
def load(path: str | None = None) -> dict:
    p = Path(path) if path else SPEC_FILE
    if not p.is_file():
        raise FlowError(f"spec data missing: {p}")
    with open(p) as f:
        data = yaml.safe_load(f)
    if not isinstance(data, dict) or "cells" not in data:
        raise FlowError(f"spec data unreadable: {p}")
    return data


def cell(name: str) -> dict:
    cells = load()["cells"]
    if name not in cells:
        raise FlowError(f"unknown cell '{name}' (known: {', '.join(sorted(cells))})")
    c = dict(cells[name])
    c["name"] = name
    return c


def built_cells() -> list[str]:
    cells = load()["cells"]
    return sorted((n for n, c in cells.items() if c.get("built")), key=lambda n: cells[n]["order"])


def corner(name: str) -> dict:
    corners = load()["corners"]
    if name not in corners:
        raise FlowError(f"unknown corner '{name}' (known: {', '.join(corners)})")
    c = dict(corners[name])
    c["name"] = name
    return c


def ci_corners() -> list[str]:
    return [n for n, c in load()["corners"].items() if c["run_by"] == "ci"]


def all_corners() -> list[str]:
    return list(load()["corners"])


def rc_style(corner_name: str) -> str:
    """The Magic extraction style paired with a device corner (section 2)."""
    corner(corner_name)
    style = load()["corner_rc"].get(corner_name)
    if not style:
        raise FlowError(f"no corner-RC pair for {corner_name}")
    return style


def rc_variant(corner_name: str) -> str:
    """'' for ngspice(), 'hrhc' for ngspice(hrhc), ..."""
    style = rc_style(corner_name)
    if not (style.startswith("ngspice(") and style.endswith(")")):
        raise FlowError(f"unknown extraction style {style!r} for {corner_name}")
    return style[len("ngspice("):-1]


def template() -> dict:
    return load()["template"]


def limits() -> dict:
    return load()["limits"]


def cell_height() -> float:
    t = template()
    return round(t["track"] * t["height_tracks"], 4)


def kit_root() -> Path:
    """$PDK_ROOT/ihp-sg13g2; a missing kit is a one-line error."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FlowError("PDK_ROOT is not set: the kit ihp-sg13g2 cannot be found")
    kit = Path(root) / load()["library"]["kit"]
    if not (kit / "libs.tech").is_dir():
        raise FlowError(f"kit path missing: {kit}/libs.tech")
    return kit


def kit_file(rel: str) -> Path:
    p = kit_root() / rel
    if not p.exists():
        raise FlowError(f"kit file missing: {p}")
    return p


def cell_dir(name: str) -> Path:
    """Where a cell's committed views live: cells/<name>/."""
    cell(name)
    return CELLS / name


def build_dir(step: str, name: str) -> Path:
    d = BUILD / step / name
    d.mkdir(parents=True, exist_ok=True)
    return d
