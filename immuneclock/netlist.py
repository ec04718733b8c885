"""Reading SPICE netlists: Magic's ext2spice output and the cells' schematics.

Only what the extraction and LVS steps need: each .subckt's ordered ports and
its element lines (continuations joined, comments dropped). A netlist that
cannot be read raises FlowError; nothing here guesses."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .spec import FlowError

_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
       "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?([a-z]*)$", re.I)


def value(text: str, unit: str | None = None) -> float:
    """A SPICE number with an optional scale suffix: '4u' -> 4e-6, '0.45p' -> 4.5e-13.
    SPICE ignores letters after the scale; with `unit` given (e.g. 'f' for a
    capacitance), any letters there must be that unit, else FlowError."""
    m = _NUM.match(text.strip())
    if not m:
        raise FlowError(f"not a SPICE number: {text!r}")
    if unit is not None and m.group(3) and m.group(3).lower() != unit.lower():
        raise FlowError(f"not a SPICE number in {unit}: {text!r}")
    scale = _SI[m.group(2).lower()] if m.group(2) else 1.0
    return float(m.group(1)) * scale


@dataclass
class Element:
    name: str                   # e.g. X0, XM1, C3
    nodes: list[str]            # for X: the connections; for C/R: the two ends
    ref: str                    # for X: the subcircuit or model called; for C/R: ''
    params: dict[str, str] = field(default_factory=dict)
    value: str = ""             # for C/R: the value token

    @property
    def kind(self) -> str:
        return self.name[0].upper()


@dataclass
class Subckt:
    name: str
    ports: list[str]
    elements: list[Element] = field(default_factory=list)


def logical_lines(text: str) -> list[str]:
    """Join '+' continuation lines; drop comments ('*' lines and '$'/';' tails) and blanks."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        s = line.lstrip()
        if not s or s.startswith("*"):
            continue
        for mark in (" $ ", " ; "):
            if mark in s:
                s = s.split(mark, 1)[0].rstrip()
        if s.startswith("+"):
            if not out:
                raise FlowError("netlist starts with a continuation line")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def _element(line: str, where: str) -> Element:
    toks = line.split()
    name = toks[0]
    pos = [t for t in toks[1:] if "=" not in t]
    params = {}
    for t in toks[1:]:
        if "=" in t:
            k, v = t.split("=", 1)
            params[k.lower()] = v
    # params must all come after the positional tokens
    first_param = next((i for i, t in enumerate(toks[1:]) if "=" in t), len(toks) - 1)
    if any("=" not in t for t in toks[1 + first_param:]):
        raise FlowError(f"{where}: positional token after a parameter in: {line}")
    k = name[0].upper()
    if k == "X":
        if len(pos) < 2:
            raise FlowError(f"{where}: X line without nodes and subcircuit: {line}")
        return Element(name, pos[:-1], pos[-1], params)
    if k in "CR":
        if len(pos) != 3:
            raise FlowError(f"{where}: {k} line is not '<name> n1 n2 value': {line}")
        return Element(name, pos[:2], "", params, pos[2])
    # any other element (M, D, Q, N, V, I ...) is kept with its raw tokens;
    # callers decide whether it is allowed
    return Element(name, pos, "", params)


def read(text: str, where: str = "netlist") -> dict[str, Subckt]:
    """Every .subckt of a netlist by name (exact case)."""
    subs: dict[str, Subckt] = {}
    cur: Subckt | None = None
    for line in logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            if cur is not None:
                raise FlowError(f"{where}: .subckt {line.split()[1:2]} inside .subckt {cur.name}")
            toks = line.split()
            if len(toks) < 2:
                raise FlowError(f"{where}: .subckt without a name")
            ports = [t for t in toks[2:] if "=" not in t]
            cur = Subckt(toks[1], ports)
        elif low.startswith(".ends"):
            if cur is None:
                raise FlowError(f"{where}: .ends without .subckt")
            if cur.name in subs:
                raise FlowError(f"{where}: .subckt {cur.name} defined twice")
            subs[cur.name] = cur
            cur = None
        elif low.startswith("."):
            continue            # .global, .param, .include ... outside the checks
        elif cur is not None:
            cur.elements.append(_element(line, where))
        # element lines outside a .subckt are ignored (none in our netlists)
    if cur is not None:
        raise FlowError(f"{where}: .subckt {cur.name} has no .ends (truncated?)")
    return subs


def read_file(path: Path) -> dict[str, Subckt]:
    p = Path(path)
    if not p.is_file():
        raise FlowError(f"netlist missing: {p}")
    return read(p.read_text(), str(p))


def subckt(path: Path, cell: str) -> Subckt:
    subs = read_file(path)
    if cell not in subs:
        raise FlowError(f"no .subckt {cell} in {path} (found: {', '.join(subs) or 'none'})")
    return subs[cell]


def flat_devices(subs: dict[str, Subckt], top: str, _depth: int = 0) -> list[tuple[str, Element]]:
    """(path, element) for every non-subcircuit element under `top`, descending
    through X lines that call a .subckt of the same netlist."""
    if _depth > 50:
        raise FlowError(f"subcircuit nesting too deep under {top}")
    out = []
    for e in subs[top].elements:
        if e.kind == "X" and e.ref in subs:
            out += [(f"{e.name}/{p}", d) for p, d in flat_devices(subs, e.ref, _depth + 1)]
        else:
            out.append((e.name, e))
    return out
