"""Session fixtures and damaged-input makers of the layout, DRC and LEF-check
steps (tests/test_layout.py, tests/test_drc.py, tests/test_lefcheck.py).

- layout_cells: every built cell rebuilt from source once a session into
  build/layout/<cell>/ (layout.build); {cell: LayoutResult}.
- layout_array: the abutment array build/layout/imc_array/imc_array.gds, once.
- drc_real: the kit's DRC on each cell and on the array once a session, run in
  build/drc/<subject>/; {subject: (Verdict, report path)}.
- Makers of damaged copies (each written where the test says): a Metal1 sliver
  that closes an exact-rule spacing by a given amount; LEF copies with a pin
  rectangle moved.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db
import pytest

from immuneclock import drc, layout, spec

ARRAY = layout.ARRAY
M1_SPACE = 0.18          # the kit's M1.b (min. Metal1 space), µm


@pytest.fixture(scope="session")
def layout_cells():
    return {c: layout.build(c) for c in spec.built_cells()}


@pytest.fixture(scope="session")
def layout_array(layout_cells):
    return layout.build_array()


@pytest.fixture(scope="session")
def drc_real(layout_cells, layout_array, tmp_path_factory):
    """The DRC runs go to a session tmp folder (not build/drc/, which the flow
    writes), so a flow run beside the tests cannot replace their reports."""
    out = {}
    subjects = [(c, Path(r.gds)) for c, r in layout_cells.items()] + [(ARRAY, Path(layout_array))]
    for name, gds in subjects:
        run_dir = tmp_path_factory.mktemp(f"drc_{name}")
        v = drc.run(gds, name, run_dir)
        out[name] = (v, drc.report_path(gds, name, run_dir))
    return out


# --------------------------------------------------------------- GDS damage ---

def exact_spacings(gds: Path, cell: str, layer=layout.METAL1, space_um: float = M1_SPACE):
    """Edge pairs of `layer` in the cell (flattened) whose distance is exactly the
    rule value: found by a check at rule + 1 nm, none of them by one at the rule."""
    lay, top = layout.gds_top(gds, cell)
    reg = layout._region(lay, top, layer).merged()
    d = round(space_um * 1000)
    at = reg.space_check(d + 1, False, db.Metrics.Projection)
    under = reg.space_check(d, False, db.Metrics.Projection)
    return [ep for ep in at.each()], under.count(), reg


def sliver_for(ep: "db.EdgePair", gap_nm: int) -> "db.Box":
    """A rectangle on the first edge's side of an exact-rule edge pair, over their
    common run, that brings the spacing down by gap_nm."""
    e1, e2 = ep.first, ep.second
    b1, b2 = e1.bbox(), e2.bbox()
    if b1.height() == 0 and b2.height() == 0:          # horizontal edges: y spacing
        x0, x1 = max(b1.left, b2.left), min(b1.right, b2.right)
        y = b1.bottom
        sign = 1 if b2.bottom > y else -1
        return db.Box(x0, min(y, y + sign * gap_nm), x1, max(y, y + sign * gap_nm))
    x0, x1 = b1.left, b2.left                           # vertical edges: x spacing
    y0, y1 = max(b1.bottom, b2.bottom), min(b1.top, b2.top)
    sign = 1 if x1 > x0 else -1
    return db.Box(min(x0, x0 + sign * gap_nm), y0, max(x0, x0 + sign * gap_nm), y1)


def longest_exact_pair(gds: Path, cell: str):
    pairs, n_under, _ = exact_spacings(gds, cell)
    assert n_under == 0, "the cell already has a Metal1 spacing under the rule"
    assert pairs, "no Metal1 spacing exactly at the rule in the cell"

    def run(ep):
        s = sliver_for(ep, 1)
        return max(s.width(), s.height())
    return max(pairs, key=lambda ep: (run(ep), str(ep)))


def add_shapes(src: Path, dst: Path, cell: str, boxes: list["db.Box"], layer=layout.METAL1) -> Path:
    lay, top = layout.gds_top(src, cell)
    li = lay.layer(*layer)
    for b in boxes:
        top.shapes(li).insert(b)
    dst.parent.mkdir(parents=True, exist_ok=True)
    lay.write(str(dst))
    return dst


# --------------------------------------------------------------- LEF damage ---

def move_pin(lef_text: str, pin: str, dx: float = 0.0, dy: float = 0.0, decimals: int = 3) -> str:
    """The LEF text with every RECT of PIN `pin` moved by (dx, dy) µm, written
    with `decimals` decimals."""
    out, inside = [], False
    for line in lef_text.splitlines(keepends=True):
        s = line.split()
        if s[:2] == ["PIN", pin]:
            inside = True
        elif s[:2] == ["END", pin]:
            inside = False
        elif inside and s and s[0] == "RECT":
            v = [float(x) for x in s[1:5]]
            v = [v[0] + dx, v[1] + dy, v[2] + dx, v[3] + dy]
            indent = line[:len(line) - len(line.lstrip())]
            line = indent + "RECT " + " ".join(f"{x:.{decimals}f}" for x in v) + " ;\n"
        out.append(line)
    text = "".join(out)
    assert text != lef_text or (dx == 0 and dy == 0), f"pin {pin} not found"
    return text


def set_size(lef_text: str, w: float, h: float) -> str:
    return re.sub(r"SIZE [0-9.]+ BY [0-9.]+ ;", f"SIZE {w:.3f} BY {h:.3f} ;", lef_text)
