"""Session fixtures and damaged-netlist makers of the simulation step (loaded as a
plugin by tests/conftest.py).

- pex_netlists: Magic's parasitic-C netlists of imc_bias and imc_sclbuf_x1 for the
  CI corners, built from source once a session (layout, then extraction).
- sim_gate(source, corner): the simulation gate's verdicts, run once a session per
  netlist source and corner.
- inswap / drain_cut / garble: damaged copies of a netlist's text (section 9's
  swapped inputs, an inner node cut, a garbled file that crashes ngspice).
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from immuneclock import simulate, spec, spice

SIM_CELLS = (simulate.BIAS, simulate.X1)
CASES = Path(__file__).resolve().parent / "cases"


# --------------------------------------------------------- damaged copies ---

def _subckt_span(lines: list[str], cell: str) -> tuple[int, int]:
    start = end = None
    for i, ln in enumerate(lines):
        tok = ln.split()
        if start is None and len(tok) >= 2 and tok[0].lower() == ".subckt" \
                and tok[1].lower() == cell.lower():
            start = i
        elif start is not None and tok and tok[0].lower() == ".ends":
            end = i
            break
    if start is None or end is None:
        raise AssertionError(f"no .subckt {cell} ... .ends in the netlist")
    while start + 1 < end and lines[start + 1].startswith("+"):
        start += 1                       # the header's continuation lines
    return start, end


def inswap(text: str, cell: str = simulate.X1) -> str:
    """inp and inn swapped inside the buffer (every device and parasitic of the
    body; the .subckt line unchanged): the buffer inverts."""
    lines = text.splitlines()
    a, b = _subckt_span(lines, cell)
    swap = {"inp": "inn", "inn": "inp"}
    pat = re.compile(r"(?i)(?<![\w#.])(inp|inn)(?![\w#])")
    n = 0
    for i in range(a + 1, b):
        new = pat.sub(lambda m: swap[m.group(1).lower()], lines[i])
        n += new != lines[i]
        lines[i] = new
    if n == 0:
        raise AssertionError("inswap changed nothing")
    return "\n".join(lines) + "\n"


def drain_cut(text: str, cell: str = simulate.X1, gate: str = "inp") -> str:
    """The first node (drain) of every device whose gate is `gate` moved to a net
    of its own, one per device (an extraction lists some fingers source first;
    a shared new net would leave two fingers in series): the pair's inp side
    carries no current."""
    lines = text.splitlines()
    a, b = _subckt_span(lines, cell)
    n = 0
    for i in range(a + 1, b):
        tok = lines[i].split()
        if len(tok) > 5 and tok[0][0].lower() in "xm" and tok[2].lower() == gate.lower():
            n += 1
            tok[1] = f"cut_drain{n}"
            lines[i] = " ".join(tok)
    if n == 0:
        raise AssertionError(f"no device with gate {gate}")
    return "\n".join(lines) + "\n"


def garble(text: str, cell: str = simulate.X1) -> str:
    """The file cut in the middle of its second device line: no .ends."""
    lines = text.splitlines()
    a, b = _subckt_span(lines, cell)
    devs = [i for i in range(a + 1, b) if lines[i].strip()[:1].lower() in ("x", "m")]
    if len(devs) < 2:
        raise AssertionError("fewer than two devices")
    i = devs[1]
    return "\n".join(lines[:i] + [lines[i][: len(lines[i]) // 3]]) + "\n"


DAMAGE = {"inswap": inswap, "drain_cut": drain_cut, "garbled": garble}


def damaged_copy(source: str, corner: str, kind: str, out_dir: Path) -> Path:
    """A damaged copy of X1's netlist of `source` at `corner`: the committed case
    under tests/cases/ for the schematic, made from the extraction for pex."""
    if source == "schematic":
        p = CASES / f"{simulate.X1}_{kind}.spice"
        assert p.is_file(), f"case missing: {p}"
        return p
    good = spice.netlist(simulate.X1, source, corner)
    out = Path(out_dir) / f"{simulate.X1}_{source}_{corner}_{kind}.spice"
    out.write_text(DAMAGE[kind](good.read_text()))
    return out


# --------------------------------------------------------------- fixtures ---

def _build_pex() -> dict:
    """Every cell rebuilt from source (section 8): layout, then Magic's
    parasitic-C extraction; the netlists the CI corners use."""
    from immuneclock import extract, layout
    for cell in SIM_CELLS:
        res = layout.build(cell)
        for corner in spec.ci_corners():
            extract.extract(res.gds, cell, spec.build_dir("extract", cell), "pex", corner=corner)
    return {(cell, corner): spice.netlist(cell, "pex", corner)
            for cell in SIM_CELLS for corner in spec.ci_corners()}


@pytest.fixture(scope="session")
def pex_netlists():
    return _build_pex()


@pytest.fixture(scope="session")
def sim_source(request):
    """Returns a function that makes `source` ready to simulate (pex: extracted)."""
    def ready(source: str) -> str:
        if source == "pex":
            request.getfixturevalue("pex_netlists")
        return source
    return ready


@pytest.fixture(scope="session")
def sim_gate(tmp_path_factory, sim_source):
    """sim_gate(source, corner) -> list[Verdict], each run once a session."""
    cache: dict = {}

    def run(source: str, corner: str):
        key = (source, corner)
        if key not in cache:
            sim_source(source)
            rd = tmp_path_factory.mktemp(f"sim_{source}_{corner}")
            cache[key] = simulate.gate(corner, source, rd)
        return cache[key]
    return run
