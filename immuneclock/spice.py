"""ngspice decks: the kit's corner models, netlists of the cells, measurements.

A deck is written into its own run folder with the kit's .spiceinit beside it,
runs on one thread, and prints each `.meas` result; a measurement that is
missing or failed, or a run that crashes, raises FlowError (never a zero)."""
from __future__ import annotations

import re
from pathlib import Path

from . import spec, tools
from .spec import FlowError

SOURCES = ("schematic", "pex")


def pex_name(cell: str, corner: str | None = None) -> str:
    """File name of Magic's parasitic-C netlist: <cell>.pex.spice for the nominal
    style ngspice(), <cell>.pex.<variant>.spice for the corner's RC variant."""
    v = spec.rc_variant(corner) if corner else ""
    return f"{cell}.pex.{v}.spice" if v else f"{cell}.pex.spice"


def netlist(cell: str, source: str, corner: str | None = None) -> Path:
    """The netlist of a cell: its schematic (written from the specification, not
    derived from the layout), or Magic's extraction with
    parasitic capacitance in the style paired with `corner` (section 2's corner-RC
    pairs; the nominal style when no corner is given)."""
    spec.cell(cell)
    if source == "schematic":
        p = spec.cell_dir(cell) / f"{cell}.spice"
    elif source == "pex":
        p = spec.BUILD / "extract" / cell / pex_name(cell, corner)
    else:
        raise FlowError(f"unknown netlist source '{source}' (known: {', '.join(SOURCES)})")
    if not p.is_file():
        raise FlowError(f"netlist missing: {p}")
    return p


def header(corner: str, netlists: list[Path], title: str = "immuneclock bench") -> str:
    c = spec.corner(corner)
    lines = [f"* {title} at {corner}",
             f".lib cornerMOSlv.lib {c['models']}",
             f".temp {c['temp']}",
             f".param vdd={c['vdd']}"]
    lines += [f".include {p.resolve()}" for p in netlists]
    return "\n".join(lines) + "\n"


def control(body: str) -> str:
    """A .control block on one thread; `body` holds the analyses and `meas` lines."""
    return ".control\nset num_threads=1\n" + body.strip() + "\nquit\n.endc\n.end\n"


_MEAS = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")


def run_deck(deck_text: str, run_dir: Path, name: str, expect: list[str]) -> dict[str, float]:
    """Write and run a deck; return the named measurements, every one of `expect`
    present and numeric, or raise FlowError."""
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / f"{name}.sp"
    deck.write_text(deck_text)
    cp = tools.ngspice(deck, log=run_dir / f"{name}.log", check=False)
    out = cp.stdout + "\n" + cp.stderr
    if cp.returncode != 0:
        raise FlowError(f"ngspice exited {cp.returncode} on {deck}")
    return parse_measures(out, expect, str(deck))


_MEAS_FAILED = re.compile(r"(?i)^\s*error:\s*measure\s+(\S+)\s+when\(WHEN\)\s*:\s*out of interval\s*$")


def parse_measures(out: str, expect: list[str], where: str = "ngspice output") -> dict[str, float]:
    got: dict[str, float] = {}
    failed = set()
    names = {e.lower() for e in expect}
    rest = []
    for line in out.splitlines():
        low = line.strip().lower()
        m = _MEAS.match(line)
        if m:
            got[m.group(1).lower()] = float(m.group(2))
        for e in expect:
            if low.startswith(e.lower()) and ("failed" in low or "out of interval" in low):
                failed.add(e.lower())
        # ngspice 45 reports a `meas ... when` whose condition never occurs in
        # the run as "Error: measure <name> when(WHEN) : out of interval": that
        # measurement failed (and is reported missing below); any other error
        # line stays an error of the run
        f = _MEAS_FAILED.match(line)
        if f and f.group(1).lower() in names:
            failed.add(f.group(1).lower())
            continue
        rest.append(line)
    text = "\n".join(rest)
    if re.search(r"(?im)^\s*(error|fatal)[: ]", text) or "simulation interrupted" in out.lower():
        raise FlowError(f"ngspice reported an error in {where}")
    missing = [e for e in expect if e.lower() not in got or e.lower() in failed]
    if missing:
        raise FlowError(f"measurement missing or failed in {where}: {', '.join(missing)}")
    return {e: got[e.lower()] for e in expect}


def stage_delay_meas(vecs: list[str], level, nth: int = 1, td: str | None = None) -> tuple[list[str], list[str]]:
    """`meas tran` lines for the delay of every stage of a chain: stage k from
    vector vecs[k-1] crossing `level` to vecs[k] crossing it, on the nth rising
    and the nth falling crossing (after `td` if given). Returns (lines, names):
    names dr<k> and df<k>, for stage_delays()."""
    at = f" td={td}" if td is not None else ""
    lines, names = [], []
    for k in range(1, len(vecs)):
        for edge, tag in (("rise", "dr"), ("fall", "df")):
            lines.append(f"meas tran {tag}{k} trig {vecs[k-1]} val={level}{at} {edge}={nth} "
                         f"targ {vecs[k]} val={level}{at} {edge}={nth}")
            names.append(f"{tag}{k}")
    return lines, names


def stage_delays(m: dict[str, float], stages: int) -> dict[int, dict[str, float]]:
    """{stage: {"rise": ps, "fall": ps}} from the measurements of stage_delay_meas()."""
    return {k: {"rise": m[f"dr{k}"] * 1e12, "fall": m[f"df{k}"] * 1e12}
            for k in range(1, stages + 1)}
