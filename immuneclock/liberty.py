"""Liberty views, one per cell and CI corner (immuneclock library specification,
section 6): the writer (jinja2 templates: templates/liberty.lib.j2 for
imc_sclbuf_x1, templates/liberty_bias.lib.j2 for the bias cell, which has no
logic and so no timing; both include templates/liberty_library.lib.j2), a reader
that parses every figure, table interpolation, and the OpenSTA load checks.

Files: cells/<cell>/<cell>__<corner>.lib, library <cell>__<corner> (the file's
stem). Each cell ships as a LEF block with Liberty files of its own; a library
name is unique per file, since OpenSTA warns ("library ... already exists") when
two files read into one session name the same library.
Units: time 1 ps, capacitance 1 fF, voltage 1 V, current 1 uA, power 1 nW.
Every cell carries cell_leakage_power: VDD times its static supply current (the
tail current of an SCL buffer, the reference current of the bias cell), which
the cell draws all the time."""
from __future__ import annotations

import math
import re
from pathlib import Path

import jinja2

from . import spec, tools
from .characterize import (ARCS, CAP_POINT, CELL, KINDS, PRE_RAMP_PS, PRE_STAGES, RECEIVER_LOAD_FF,
                           VBN_STEP_V,
                           BiasCharacterization, Characterization, definitions, edge_of,
                           static_current)
from .spec import FlowError
from .verdict import Verdict

TEMPLATE = "liberty.lib.j2"
BIAS_TEMPLATE = "liberty_bias.lib.j2"
TABLE_TEMPLATE = "imc_delay"
INPUT_PINS = ("inp", "inn", "vbn")
# The pins whose input transition the tables index (max_transition on each).
TIMED_INPUTS = ("inp", "inn")
FUNCTIONS = {"outp": "inp", "outn": "!inp"}
RELATED = "inp"


# ---------------------------------------------------------------- paths, area

def lib_path(corner: str, cell: str = CELL) -> Path:
    spec.corner(corner)
    return spec.cell_dir(cell) / f"{cell}__{corner}.lib"


def lib_name(corner: str, cell: str = CELL) -> str:
    """The library's name: the file's stem, <cell>__<corner>."""
    spec.corner(corner)
    spec.cell(cell)
    return f"{cell}__{corner}"


def lef_path(cell: str = CELL) -> Path:
    return spec.BUILD / "layout" / cell / f"{cell}.lef"


def lef_area(cell: str = CELL, lef: Path | None = None) -> float:
    """Area (um^2) from SIZE w BY h of the cell's MACRO in its LEF; FlowError when
    the LEF or its SIZE is missing."""
    p = Path(lef) if lef else lef_path(cell)
    if not p.is_file():
        raise FlowError(f"LEF missing (area of the Liberty view): {p}")
    text = p.read_text()
    m = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                  text, re.M | re.S)
    if not m:
        raise FlowError(f"no MACRO {cell} in {p}")
    s = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", m.group(1), re.M)
    if not s:
        raise FlowError(f"no SIZE in MACRO {cell} of {p}")
    w, h = float(s.group(1)), float(s.group(2))
    if not (w > 0 and h > 0):
        raise FlowError(f"SIZE {w} BY {h} in {p}")
    return w * h


# ---------------------------------------------------------------- writer

def pin_capacitance(rise: float, fall: float) -> float:
    """A pin's capacitance: the greater of its rise and fall measurement."""
    return max(rise, fall)


def fmt_t(v: float) -> str:
    return f"{v:.3f}"


def fmt_c(v: float) -> str:
    return f"{v:.4f}"


def fmt_p(v: float) -> str:
    return f"{v:.2f}"


def static_power_nw(vdd: float, current_ua: float) -> float:
    """Static power in nW (the Liberty files' leakage_power_unit): VDD x current."""
    return vdd * current_ua * 1e3


def _env() -> jinja2.Environment:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(spec.TEMPLATES)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    env.filters["fmt_t"] = fmt_t
    env.filters["fmt_c"] = fmt_c
    return env


def output_pins(cell: str) -> list[str]:
    """A cell's signal outputs, in the spec's port order."""
    return [p["name"] for p in spec.cell(cell)["ports"]
            if p["direction"] == "output" and p.get("use", "signal") == "signal"]


def render_bias(ch: BiasCharacterization, area: float, lef: Path) -> str:
    """The Liberty text of a cell with no logic (the bias cell): pg pins, its
    outputs without timing, area and static power."""
    c = spec.corner(ch.corner)
    if spec.cell(ch.cell).get("arcs"):
        raise FlowError(f"{ch.cell} has timing arcs: its Liberty view needs a timing characterization")
    if not ch.idd_ua > 0:
        raise FlowError(f"{ch.cell} at {ch.corner}: supply current {ch.idd_ua} uA, not positive")
    return _env().get_template(BIAS_TEMPLATE).render(
        libname=lib_name(ch.corner, ch.cell), cell=ch.cell, corner=ch.corner, models=c["models"],
        vdd=ch.vdd, temp=ch.temp, source=ch.source, netlists=[Path(p).name for p in ch.netlists],
        vbn=ch.vbn, idd=ch.idd_ua, leakage=static_power_nw(ch.vdd, ch.idd_ua),
        lef=Path(lef).name, area=area, outputs=output_pins(ch.cell), fmt_p=fmt_p)


def max_transition(slews: dict) -> float:
    """The input pins' max_transition: the least of the tables' last input
    transition index (the rising-edge and the falling-edge tables each have
    their own index_1), so that no table is read past its last row."""
    if not slews or any(not xs for xs in slews.values()):
        raise FlowError(f"no input-transition index: {slews}")
    return min(xs[-1] for xs in slews.values())


def load_limit(loads: list[float], row: list[float], limit: float) -> float:
    """The greatest load up to which one table row (a transition over `loads`)
    stays within `limit`, read as OpenSTA reads the table (linear between
    points): the last load if the row never passes the limit, else the load of
    its first crossing. FlowError when the row starts above the limit."""
    if row[0] > limit:
        raise FlowError(f"transition {row[0]:g} ps at load {loads[0]:g} fF already above "
                        f"max_transition {limit:g} ps")
    for a in range(len(loads) - 1):
        if row[a + 1] > limit:
            return loads[a] + (limit - row[a]) / (row[a + 1] - row[a]) * (loads[a + 1] - loads[a])
    return loads[-1]


def rows_within(index: list[float], values: list[list[float]], limit: float) -> list[list[float]]:
    """The rows of a table an input transition up to `limit` reads: every row
    whose index is at most the limit and, when the limit lies inside the
    index, the row interpolated at the limit (linear, as OpenSTA reads it)."""
    rows = [r for x, r in zip(index, values) if x <= limit]
    for a in range(len(index) - 1):
        if index[a] < limit < index[a + 1]:
            f = (limit - index[a]) / (index[a + 1] - index[a])
            rows.append([u * (1 - f) + w * f for u, w in zip(values[a], values[a + 1])])
    if not rows:
        raise FlowError(f"max_transition {limit:g} ps below the table's first row ({index[0]:g} ps)")
    return rows


def max_capacitance(tables: dict, loads: list[float], limit: float) -> float:
    """An output pin's max_capacitance: the least, over its rise_transition and
    fall_transition tables ({kind: {"index_1", "values"}}) and every row an
    input transition up to `limit` reads (rows_within), of load_limit; floored
    to the file's 0.0001 fF so the written value keeps the limit."""
    best = None
    for kind in ("rise_transition", "fall_transition"):
        t = tables[kind]
        for row in rows_within(t["index_1"], t["values"], limit):
            c = load_limit(loads, row, limit)
            best = c if best is None else min(best, c)
    if best is None:
        raise FlowError("no transition table")
    return math.floor(best * 1e4 + 1e-6) / 1e4


def _rounded(x):
    if isinstance(x, list):
        return [_rounded(v) for v in x]
    return float(fmt_t(x))


def limits(ch: Characterization) -> dict:
    """max_transition of the timed inputs and max_capacitance of each output,
    from the tables as written (rounded as in the file)."""
    slews = {e: _rounded(list(xs)) for e, xs in ch.slews_ps.items()}
    mt = max_transition(slews)
    loads = [float(fmt_c(c)) for c in ch.loads_ff]
    return {"max_transition": mt,
            "max_capacitance": {pin: max_capacitance(
                {k: {"index_1": slews[edge_of(pin, k)], "values": _rounded(ch.tables[pin][k])}
                 for k in ("rise_transition", "fall_transition")}, loads, mt) for pin, _ in ARCS}}


def header_values() -> dict:
    """The library header's measurement attributes from the spec data's
    liberty: section."""
    d = definitions()
    v = {}
    for e in ("rise", "fall"):
        v[f"input_threshold_pct_{e}"] = float(d["delay_threshold_pct"])
        v[f"output_threshold_pct_{e}"] = float(d["delay_threshold_pct"])
        v[f"slew_lower_threshold_pct_{e}"] = float(d["slew_lower_pct"])
        v[f"slew_upper_threshold_pct_{e}"] = float(d["slew_upper_pct"])
    v["slew_derate_from_library"] = float(d["slew_derate"])
    return v


def render(ch: Characterization | BiasCharacterization, area: float, lef: Path) -> str:
    if isinstance(ch, BiasCharacterization):
        return render_bias(ch, area, lef)
    env = _env()
    c = spec.corner(ch.corner)
    st = ch.static_ua or {}
    if set(st) != {"high", "low"} or not all(isinstance(v, (int, float)) and v > 0 for v in st.values()):
        raise FlowError(f"{ch.cell} at {ch.corner}: static currents of both states missing ({st})")
    if set(ch.slews_ps) != {"rise", "fall"}:
        raise FlowError(f"{ch.cell} at {ch.corner}: input-transition index of both edges of inp missing")
    lim = limits(ch)
    inputs = []
    for pin in INPUT_PINS:
        d = ch.caps[pin]
        inputs.append({"name": pin, "rise": d["rise"], "fall": d["fall"],
                       "cap": pin_capacitance(d["rise"], d["fall"]),
                       "max_transition": lim["max_transition"] if pin in TIMED_INPUTS else None})
    outputs = [{"name": pin, "function": FUNCTIONS[pin], "related": RELATED, "sense": sense,
                "max_capacitance": lim["max_capacitance"][pin],
                "tables": [{"kind": k, "index_1": ch.slews_ps[edge_of(pin, k)], "values": ch.tables[pin][k]}
                           for k in KINDS]}
               for pin, sense in ARCS]
    return env.get_template(TEMPLATE).render(
        libname=lib_name(ch.corner, ch.cell), cell=ch.cell, corner=ch.corner, models=c["models"],
        vdd=ch.vdd, temp=ch.temp, source=ch.source, netlists=[Path(p).name for p in ch.netlists],
        vhi=ch.vhi, vlo=ch.vlo, slews=ch.slews_ps, loads=ch.loads_ff, rows=ch.rows,
        pre_ramp=PRE_RAMP_PS, pre_stages=PRE_STAGES, receiver_load=RECEIVER_LOAD_FF,
        header=header_values(), max_transition=lim["max_transition"],
        cap_row=CAP_POINT[0], cap_load=CAP_POINT[1], load_parts=ch.loads,
        vbn_step_mv=VBN_STEP_V * 1000, lef=Path(lef).name, area=area,
        template_name=TABLE_TEMPLATE, inputs=inputs, outputs=outputs,
        static=st, leakage=static_power_nw(ch.vdd, static_current(st["high"], st["low"])),
        fmt_t=fmt_t, fmt_c=fmt_c, fmt_p=fmt_p)


def write(ch: Characterization | BiasCharacterization, out: Path | None = None, lef: Path | None = None) -> Path:
    """Write the Liberty file of a characterization (area from the LEF)."""
    lef = Path(lef) if lef else lef_path(ch.cell)
    area = lef_area(ch.cell, lef)
    out = Path(out) if out else lib_path(ch.corner, ch.cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(ch, area, lef))
    read(out)      # the writer's own output must parse completely
    return out


# ---------------------------------------------------------------- reader

_TOKEN = re.compile(r'''\s*(?:(/\*.*?\*/)|(//[^\n]*)|("(?:[^"\\]|\\.)*")|([(){}:;,])|(\\\n)|([^\s(){}:;,"]+))''',
                    re.S)


def _tokens(text: str, where: str) -> list[str]:
    out = []
    pos = 0
    n = len(text)
    while pos < n:
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                break
            raise FlowError(f"{where}: unreadable text at offset {pos}: {text[pos:pos + 30]!r}")
        pos = m.end()
        if m.group(1) or m.group(2) or m.group(5):
            continue
        tok = m.group(3) or m.group(4) or m.group(6)
        if tok:
            out.append(tok)
    return out


class _Parser:
    def __init__(self, toks: list[str], where: str):
        self.t = toks
        self.i = 0
        self.where = where

    def err(self, msg: str):
        ctx = " ".join(self.t[max(0, self.i - 5):self.i + 5])
        raise FlowError(f"{self.where}: {msg} near '{ctx}'")

    def peek(self):
        return self.t[self.i] if self.i < len(self.t) else None

    def take(self, want: str | None = None) -> str:
        if self.i >= len(self.t):
            self.err("unexpected end of file")
        tok = self.t[self.i]
        if want is not None and tok != want:
            self.err(f"'{want}' expected, '{tok}' found")
        self.i += 1
        return tok

    def statements(self, closing: bool) -> dict:
        g = {"attrs": {}, "complex": {}, "groups": []}
        while True:
            tok = self.peek()
            if tok is None:
                if closing:
                    self.err("missing '}'")
                return g
            if tok == "}":
                if not closing:
                    self.err("unmatched '}'")
                self.take()
                return g
            name = self.take()
            if not re.match(r"^[A-Za-z_][A-Za-z0-9_.]*$", name):
                self.err(f"attribute or group name expected, '{name}' found")
            nxt = self.take()
            if nxt == ":":
                val = self.take()
                if val in ("(", ")", "{", "}", ":", ";", ","):
                    self.err(f"value of '{name}' missing")
                self.take(";")
                if name in g["attrs"]:
                    self.err(f"'{name}' given twice")
                g["attrs"][name] = _unquote(val)
            elif nxt == "(":
                args = []
                while self.peek() != ")":
                    a = self.take()
                    if a in ("(", "{", "}", ":", ";"):
                        self.err(f"'{a}' inside the arguments of '{name}'")
                    if a != ",":
                        args.append(_unquote(a))
                self.take(")")
                if self.peek() == "{":
                    self.take()
                    sub = self.statements(True)
                    sub["type"] = name
                    sub["args"] = args
                    g["groups"].append(sub)
                else:
                    self.take(";")
                    g["complex"].setdefault(name, []).append(args)
            else:
                self.err(f"':' or '(' expected after '{name}'")


def _unquote(s: str) -> str:
    return s[1:-1] if len(s) >= 2 and s[0] == '"' and s[-1] == '"' else s


def _num(s: str, what: str, where: str) -> float:
    try:
        v = float(s)
    except ValueError:
        raise FlowError(f"{where}: {what} is not a number: {s!r}") from None
    if v != v or v in (float("inf"), float("-inf")):
        raise FlowError(f"{where}: {what} is not finite: {s!r}")
    return v


def _nums(s: str, what: str, where: str) -> list[float]:
    parts = [p.strip() for p in s.split(",")]
    if not parts or any(p == "" for p in parts):
        raise FlowError(f"{where}: {what} has an empty entry: {s!r}")
    return [_num(p, what, where) for p in parts]


def parse(text: str, where: str = "liberty") -> dict:
    """The raw group tree of a Liberty text; FlowError when empty or garbled."""
    if not text.strip():
        raise FlowError(f"{where}: empty Liberty file")
    p = _Parser(_tokens(text, where), where)
    top = p.statements(False)
    libs = [g for g in top["groups"] if g["type"] == "library"]
    if len(libs) != 1 or top["attrs"] or top["complex"] or len(top["groups"]) != 1:
        raise FlowError(f"{where}: exactly one library group expected at the top")
    return libs[0]


REQUIRED_LIB = ("delay_model", "time_unit", "voltage_unit", "current_unit",
                "leakage_power_unit", "nom_voltage", "nom_temperature")


def read(path: Path) -> dict:
    """Every figure of a Liberty file, as
    {"library", "attrs", "units", "voltage_map", "templates",
     "cells": {cell: {"area", "pg_pins": {name: type},
                      "pins": {pin: {"direction", "capacitance", "rise_capacitance",
                                     "fall_capacitance", "max_capacitance", "function",
                                     "timing": {related: {"timing_sense",
                                        kind: {"index_1", "index_2", "values"}}}}}}}}.
    An empty, garbled or incomplete file raises FlowError."""
    p = Path(path)
    if not p.is_file():
        raise FlowError(f"Liberty file missing: {p}")
    where = str(p)
    lib = parse(p.read_text(errors="replace"), where)
    if len(lib["args"]) != 1:
        raise FlowError(f"{where}: library name missing")
    out = {"library": lib["args"][0], "attrs": {}, "units": {}, "voltage_map": {},
           "templates": {}, "cells": {}}
    for a in REQUIRED_LIB:
        if a not in lib["attrs"]:
            raise FlowError(f"{where}: library attribute {a} missing")
    if lib["attrs"]["time_unit"] != "1ps":
        raise FlowError(f"{where}: time_unit {lib['attrs']['time_unit']} (1ps expected)")
    if lib["attrs"]["leakage_power_unit"] != "1nW":
        raise FlowError(f"{where}: leakage_power_unit {lib['attrs']['leakage_power_unit']} (1nW expected)")
    cu = lib["complex"].get("capacitive_load_unit")
    if not cu or [x.strip().lower() for x in cu[0]] != ["1", "ff"]:
        raise FlowError(f"{where}: capacitive_load_unit (1, ff) expected, found {cu}")
    for k, v in lib["attrs"].items():
        if k.startswith(("nom_", "input_threshold", "output_threshold", "slew_")) or k == "default_max_transition":
            out["attrs"][k] = _num(v, k, where)
        else:
            out["attrs"][k] = v
    out["units"] = {"time": "1ps", "capacitance": "1ff", "power": "1nW",
                    "voltage": lib["attrs"]["voltage_unit"], "current": lib["attrs"]["current_unit"]}
    for args in lib["complex"].get("voltage_map", []):
        if len(args) != 2:
            raise FlowError(f"{where}: voltage_map {args}")
        out["voltage_map"][args[0]] = _num(args[1], "voltage_map", where)
    for g in lib["groups"]:
        if g["type"] == "lu_table_template":
            t = {"variable_1": g["attrs"].get("variable_1"), "variable_2": g["attrs"].get("variable_2")}
            for ix in ("index_1", "index_2"):
                if ix not in g["complex"]:
                    raise FlowError(f"{where}: template {g['args']} without {ix}")
                t[ix] = _nums(g["complex"][ix][0][0], ix, where)
            out["templates"][g["args"][0]] = t
        elif g["type"] == "cell":
            out["cells"][g["args"][0]] = _read_cell(g, out["templates"], where)
    if not out["cells"]:
        raise FlowError(f"{where}: no cell group")
    return out


def _read_cell(g: dict, templates: dict, where: str) -> dict:
    name = g["args"][0]
    w = f"{where}: cell {name}"
    if "area" not in g["attrs"]:
        raise FlowError(f"{w}: area missing")
    if "cell_leakage_power" not in g["attrs"]:
        raise FlowError(f"{w}: cell_leakage_power missing")
    cell = {"area": _num(g["attrs"]["area"], "area", w),
            "leakage_power": _num(g["attrs"]["cell_leakage_power"], "cell_leakage_power", w),
            "pg_pins": {}, "pins": {}}
    if cell["leakage_power"] < 0:
        raise FlowError(f"{w}: cell_leakage_power negative: {cell['leakage_power']}")
    timed = timed_outputs(name)
    for sub in g["groups"]:
        if sub["type"] == "pg_pin":
            if "pg_type" not in sub["attrs"] or "voltage_name" not in sub["attrs"]:
                raise FlowError(f"{w}: pg_pin {sub['args']} incomplete")
            cell["pg_pins"][sub["args"][0]] = sub["attrs"]["pg_type"]
        elif sub["type"] == "pin":
            pn = sub["args"][0]
            pw = f"{w} pin {pn}"
            if pn in cell["pins"]:
                raise FlowError(f"{pw}: given twice")
            d = sub["attrs"].get("direction")
            if d not in ("input", "output", "inout"):
                raise FlowError(f"{pw}: direction {d!r}")
            pin = {"direction": d, "timing": {}}
            for a in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance",
                      "max_transition"):
                if a in sub["attrs"]:
                    pin[a] = _num(sub["attrs"][a], a, pw)
            if "function" in sub["attrs"]:
                pin["function"] = sub["attrs"]["function"]
            if d == "input" and "capacitance" not in pin:
                raise FlowError(f"{pw}: capacitance missing")
            for t in sub["groups"]:
                if t["type"] != "timing":
                    continue
                rel = t["attrs"].get("related_pin")
                if not rel:
                    raise FlowError(f"{pw}: timing without related_pin")
                if rel in pin["timing"]:
                    raise FlowError(f"{pw}: two timing groups from {rel}")
                arc = {"timing_sense": t["attrs"].get("timing_sense")}
                if arc["timing_sense"] not in ("positive_unate", "negative_unate", "non_unate"):
                    raise FlowError(f"{pw}: timing_sense {arc['timing_sense']!r}")
                for tb in t["groups"]:
                    arc[tb["type"]] = _read_table(tb, templates, f"{pw} {tb['type']}")
                pin["timing"][rel] = arc
            if d == "output" and not pin["timing"] and pn in timed:
                raise FlowError(f"{pw}: output without timing")
            if pin["timing"] and pn not in timed:
                raise FlowError(f"{pw}: timing on an output the spec data gives no arc")
            cell["pins"][pn] = pin
    return cell


def timed_outputs(cell: str):
    """The outputs of a cell that carry timing: the targets of its arcs in the spec
    data (none for a cell with no logic). A cell the spec data does not know
    gets the strict rule: every output pin must carry timing."""
    try:
        c = spec.cell(cell)
    except FlowError:
        return _Every()
    return {a["to"] for a in c.get("arcs") or []}


class _Every:
    def __contains__(self, item) -> bool:
        return True


def _read_table(tb: dict, templates: dict, w: str) -> dict:
    tname = tb["args"][0] if tb["args"] else None
    tmpl = templates.get(tname, {})
    t = {}
    for ix in ("index_1", "index_2"):
        if ix in tb["complex"]:
            t[ix] = _nums(tb["complex"][ix][0][0], ix, w)
        elif ix in tmpl:
            t[ix] = list(tmpl[ix])
        else:
            raise FlowError(f"{w}: {ix} missing")
        if any(b <= a for a, b in zip(t[ix], t[ix][1:])):
            raise FlowError(f"{w}: {ix} not increasing: {t[ix]}")
    if "values" not in tb["complex"]:
        raise FlowError(f"{w}: values missing")
    rows = [_nums(r, "values", w) for r in tb["complex"]["values"][0]]
    if len(rows) != len(t["index_1"]) or any(len(r) != len(t["index_2"]) for r in rows):
        raise FlowError(f"{w}: values are {len(rows)} rows of {[len(r) for r in rows]}, "
                        f"index sizes {len(t['index_1'])} x {len(t['index_2'])}")
    t["values"] = rows
    return t


def figures(path: Path) -> dict[str, object]:
    """Every entry of a Liberty file under a path-like key (groups with their
    names, then the attribute; table rows and list entries indexed), numbers as
    floats, the rest as strings. The file must also pass read()."""
    read(path)
    lib = parse(Path(path).read_text(errors="replace"), str(path))
    out: dict[str, object] = {}

    def val(v: str):
        try:
            return float(v)
        except ValueError:
            return v

    def walk(g: dict, base: str):
        key = f"{base}/{g['type']}({','.join(g['args'])})"
        n = 1
        while key in out:           # a second group of the same type and name
            n += 1
            key = f"{base}/{g['type']}({','.join(g['args'])})#{n}"
        out[key] = "group"
        for k, v in g["attrs"].items():
            out[f"{key}/{k}"] = val(v)
        for k, calls in g["complex"].items():
            for n, args in enumerate(calls):
                ck = f"{key}/{k}" + (f"#{n}" if len(calls) > 1 else "")
                if k == "values":
                    for i, row in enumerate(args):
                        for jj, x in enumerate(row.split(",")):
                            out[f"{ck}[{i}][{jj}]"] = val(x.strip())
                elif len(args) == 1 and "," in args[0]:
                    for i, x in enumerate(args[0].split(",")):
                        out[f"{ck}[{i}]"] = val(x.strip())
                else:
                    for i, x in enumerate(args):
                        out[f"{ck}({i})"] = val(x.strip())
        for sub in g["groups"]:
            walk(sub, key)
    walk(lib, "")
    return out


def is_time_figure(key: str) -> bool:
    """Figures in ps: table values and input-transition indices, the transition limit."""
    if key.endswith("/default_max_transition"):
        return True
    if "/lu_table_template(" in key:
        return "/index_1[" in key
    if "/timing(" in key:
        return "/values[" in key or "/index_1[" in key
    return False


# ---------------------------------------------------------------- the file's own limits

def header_problems(lib: dict) -> list[str]:
    """The header's measurement attributes against the spec data's liberty:
    section and the characterization's measurement (its slew thresholds and
    delay level, characterize.slew_fractions and delay_fraction); one line per
    attribute that differs or is missing."""
    from .characterize import delay_fraction, slew_fractions
    want = header_values()
    lo, hi = slew_fractions()
    measured = {"slew_lower_threshold_pct_rise": lo * 100, "slew_lower_threshold_pct_fall": lo * 100,
                "slew_upper_threshold_pct_rise": hi * 100, "slew_upper_threshold_pct_fall": hi * 100}
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall"):
        measured[k] = delay_fraction() * 100
    out = []
    for k, v in want.items():
        got = lib["attrs"].get(k)
        if not isinstance(got, float):
            out.append(f"{k} missing")
        elif abs(got - v) > 1e-9:
            out.append(f"{k} {got:g}, spec data {v:g}")
        elif k in measured and abs(got - measured[k]) > 1e-9:
            out.append(f"{k} {got:g}, the characterization measures at {measured[k]:g}")
    return out


def limit_problems(lib: dict, cell: str = CELL) -> list[str]:
    """The file's limits against its own tables: the timed inputs' max_transition
    equal, equal to the least last input-transition index of the tables (so no
    table is read past its last row) and to default_max_transition; each
    output's max_capacitance within the load index, and at it every row an input
    transition up to max_transition reads (rows_within) of the pin's
    rise_transition and fall_transition tables within max_transition. One line
    per problem."""
    out = []
    try:
        c = lib["cells"][cell]
    except KeyError:
        return [f"no cell {cell}"]
    mts = {p: c["pins"].get(p, {}).get("max_transition") for p in TIMED_INPUTS}
    if any(v is None for v in mts.values()):
        return [f"max_transition missing on {[p for p, v in mts.items() if v is None]}"]
    if len(set(mts.values())) != 1:
        out.append(f"max_transition differs between inputs: {mts}")
    mt = min(mts.values())
    tables = {(p, k): table(lib, p, k, cell) for p, _ in ARCS for k in KINDS}
    last = min(t["index_1"][-1] for t in tables.values())
    if abs(mt - last) > 0.0005:
        out.append(f"max_transition {mt:g} ps, the tables' least last input transition {last:g} ps")
    dmt = lib["attrs"].get("default_max_transition")
    if dmt is None or abs(dmt - mt) > 0.0005:
        out.append(f"default_max_transition {dmt}, max_transition {mt:g} ps")
    for p, _ in ARCS:
        mc = c["pins"].get(p, {}).get("max_capacitance")
        if mc is None:
            out.append(f"{p}: max_capacitance missing")
            continue
        for k in ("rise_transition", "fall_transition"):
            t = tables[(p, k)]
            if not t["index_2"][0] <= mc <= t["index_2"][-1]:
                out.append(f"{p}: max_capacitance {mc:g} fF outside the {k} table's loads")
                continue
            try:
                rows = rows_within(t["index_1"], t["values"], mt)
            except FlowError as e:
                out.append(f"{p} {k}: {e}")
                continue
            for row in rows:
                v = interp({"index_1": [0.0, 1.0], "index_2": t["index_2"], "values": [row, row]}, 0.0, mc)
                if v > mt + 1e-6:
                    out.append(f"{p} {k}: {v:.3f} ps at max_capacitance {mc:g} fF, "
                               f"above max_transition {mt:g} ps")
    return out


# ---------------------------------------------------------------- tables

def _bracket(xs: list[float], x: float, what: str) -> tuple[int, float]:
    if not xs[0] <= x <= xs[-1]:
        raise FlowError(f"{what} {x:.4g} outside the table ({xs[0]:g} to {xs[-1]:g})")
    for n in range(len(xs) - 1):
        if x <= xs[n + 1]:
            return n, (x - xs[n]) / (xs[n + 1] - xs[n])
    return len(xs) - 2, 1.0


def interp(table: dict, slew: float, load: float) -> float:
    """Bilinear interpolation in a table at (input transition ps, load fF), the
    way OpenSTA interpolates between table points; outside the table is an error."""
    i, fi = _bracket(table["index_1"], slew, "input transition")
    j, fj = _bracket(table["index_2"], load, "load")
    v = table["values"]
    a = v[i][j] * (1 - fj) + v[i][j + 1] * fj
    b = v[i + 1][j] * (1 - fj) + v[i + 1][j + 1] * fj
    return a * (1 - fi) + b * fi


def arc(lib: dict, pin: str, cell: str = CELL, related: str = RELATED) -> dict:
    try:
        return lib["cells"][cell]["pins"][pin]["timing"][related]
    except KeyError:
        raise FlowError(f"no timing arc {related} -> {pin} of {cell} in {lib['library']}") from None


def table(lib: dict, pin: str, kind: str, cell: str = CELL) -> dict:
    a = arc(lib, pin, cell)
    if kind not in a:
        raise FlowError(f"no {kind} table on {pin} of {cell} in {lib['library']}")
    return a[kind]


def pin_cap(lib: dict, pin: str, attr: str = "capacitance", cell: str = CELL) -> float:
    try:
        return lib["cells"][cell]["pins"][pin][attr]
    except KeyError:
        raise FlowError(f"no {attr} on pin {pin} of {cell} in {lib['library']}") from None


# ---------------------------------------------------------------- OpenSTA

# The arcs are timed at one input transition and load inside every timing
# table of the cell (sta_probe): the middle of the range all tables share.
# OpenSTA holds a leakage figure in single precision (a relative step of 6e-8).
STA_LEAKAGE_REL = 1e-6
# OpenSTA holds the area in single precision too (a step of 8e-6 at 100 um^2).
STA_AREA_ABS = 1e-4
# OpenSTA's arrival against the table interpolated here (the arrivals are
# printed to 0.0001 ps).
STA_ARRIVAL_PS = 0.01
EDGES_RF = ("rise", "fall")


def _sta_bad_lines(out: str) -> list[str]:
    """The lines of OpenSTA's output that are errors or warnings (and the
    script's own IMC_ERROR)."""
    return [ln for ln in out.splitlines()
            if re.match(r"^\s*(Error|Warning)\b", ln) or ln.startswith("IMC_ERROR")]


def _sta_run(script: str, run_dir: Path) -> tuple[int, str, list[str]]:
    """Run a Tcl script in OpenSTA (`sta`); returns (exit code, output, the lines
    that are errors or warnings). FlowError when sta cannot run."""
    (run_dir / "check.tcl").write_text(script)
    cp = tools.run(["sta", "-no_init", "-no_splash", "-exit", "check.tcl"], run_dir,
                   log=run_dir / "sta.log", check=False)
    out = cp.stdout + cp.stderr
    return cp.returncode, out, _sta_bad_lines(out)


def _tcl(body: str) -> str:
    return f"""
if {{[catch {{
{body}
}} err]}} {{
  puts "IMC_ERROR $err"
  exit 1
}}
exit 0
"""


def sta_probe(lib: dict, cell: str) -> tuple[float, float]:
    """(input transition ps, load fF) at which sta_report times the arcs: the
    middle of the index_1 range and of the index_2 range that every timing
    table of `cell` covers (so OpenSTA and interp() both interpolate inside
    every table). A cell whose tables share no range is a FlowError."""
    lo1 = lo2 = -math.inf
    hi1 = hi2 = math.inf
    n = 0
    try:
        pins = lib["cells"][cell]["pins"]
    except KeyError:
        raise FlowError(f"no cell {cell} in {lib.get('library', '?')}") from None
    for pin in pins.values():
        for a in (pin.get("timing") or {}).values():
            for t in a.values():
                if not isinstance(t, dict) or "index_1" not in t:
                    continue
                n += 1
                lo1, hi1 = max(lo1, t["index_1"][0]), min(hi1, t["index_1"][-1])
                lo2, hi2 = max(lo2, t["index_2"][0]), min(hi2, t["index_2"][-1])
    if not n:
        raise FlowError(f"{cell}: no timing table to time the arcs in")
    if not (lo1 <= hi1 and lo2 <= hi2):
        raise FlowError(f"{cell}: the timing tables share no input transition and load range")
    return (lo1 + hi1) / 2, (lo2 + hi2) / 2


def _sta_pins(cell: str) -> tuple[list[str], list[str], list[tuple[str, str]]]:
    """(signal inputs, signal outputs, arcs (from, to)) of a cell in the spec data."""
    c = spec.cell(cell)
    sig = [q for q in c["ports"] if q.get("use", "signal") == "signal"]
    ins = [q["name"] for q in sig if q["direction"] == "input"]
    outs = [q["name"] for q in sig if q["direction"] != "input"]
    return ins, outs, [(a["from"], a["to"]) for a in c.get("arcs") or []]


def sta_report(path: Path, run_dir: Path, libname: str, cell: str,
               probe: tuple[float, float] | None = None) -> tuple[int, str]:
    """OpenSTA (`sta`) reads a Liberty file, links a one-cell design (each signal
    pin of `cell` on a top-level port of its name) and prints what it made of it,
    one IMC_ line a figure: IMC_CELLS (cells of library `libname`), IMC_AREA,
    IMC_DIR <pin> <direction>, IMC_LEAKAGE (W, from its power report) and, for
    each arc of the spec data and each output edge, IMC_ARRIVAL <from> <to>
    <rise|fall> <ps> at the input transition and load `probe` (sta_probe of the
    file by default). Returns (exit code, output); FlowError when sta cannot run.
    The output is judged by sta_judge."""
    p = Path(path).resolve()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    ins, outs, arcs = _sta_pins(cell)
    decl = [f"  input {', '.join(ins)};"] if ins else []
    decl += [f"  output {', '.join(outs)};"] if outs else []
    (run_dir / "top.v").write_text(
        f"module top ({', '.join(ins + outs)});\n" + "\n".join(decl) + "\n"
        f"  {cell} u1 ({', '.join(f'.{q}({q})' for q in ins + outs)});\nendmodule\n")
    body = [f"  read_liberty {p}",
            f'  puts "IMC_CELLS [llength [get_lib_cells {libname}/*]]"',
            f"  read_verilog {run_dir / 'top.v'}",
            "  link_design top",
            f'  puts "IMC_AREA [get_property [get_lib_cells {libname}/{cell}] area]"']
    for q in ins + outs:
        body.append(f'  puts "IMC_DIR {q} [get_property [get_lib_pins {libname}/{cell}/{q}] direction]"')
    body.append('  puts "IMC_LEAKAGE [lindex [sta::instance_power [get_cells u1] [sta::cmd_scene]] 2]"')
    if arcs:
        slew, load = probe if probe is not None else sta_probe(read(p), cell)
        body += ["  create_clock -name vclk -period 10000",
                 f"  set_input_delay 0 -clock vclk [get_ports {{{' '.join(ins)}}}]",
                 f"  set_output_delay 0 -clock vclk [get_ports {{{' '.join(outs)}}}]",
                 f"  set_input_transition {slew:.6g} [get_ports {{{' '.join(ins)}}}]",
                 f"  set_load {load:.6g} [get_ports {{{' '.join(outs)}}}]"]
        for frm, to in arcs:
            for rf in EDGES_RF:
                body += [f"  set path [find_timing_paths -from [get_ports {frm}] -{rf}_to [get_ports {to}] -unconstrained]",
                         f'  if {{[llength $path] != 1}} {{ error "no path {frm} -> {to} ({rf})" }}',
                         f'  puts "IMC_ARRIVAL {frm} {to} {rf} [sta::format_time [[lindex $path 0] data_arrival_time] 4]"']
    rc, out, _ = _sta_run(_tcl("\n".join(body)), run_dir)
    return rc, out


def _sta_number(s: str) -> float | None:
    """A finite number, or None (garbled)."""
    try:
        v = float(s)
    except ValueError:
        return None
    return v if v == v and abs(v) != float("inf") else None


def sta_area(printed: float, area: float) -> str | None:
    """OpenSTA's area against the file's (STA_AREA_ABS): None when equal, else why not."""
    if not abs(printed - area) <= STA_AREA_ABS:
        return f"area: OpenSTA {printed:.6f}, file {area:.6f} (limit {STA_AREA_ABS:g})"
    return None


def sta_directions(printed: dict[str, str], file: dict[str, str | None], pins: list[str]) -> list[str]:
    """Each pin's direction in OpenSTA against the file's: the pins that differ."""
    fails = []
    for q in pins:
        want = file.get(q)
        if want is None:
            fails.append(f"pin {q} of the spec data is not in the file")
        elif printed.get(q) != want:
            fails.append(f"pin {q}: OpenSTA direction {printed.get(q)}, file {want}")
    return fails


def sta_leakage(printed_w: float, file_nw: float) -> str | None:
    """OpenSTA's leakage power (W) against the file's cell_leakage_power (nW),
    relative STA_LEAKAGE_REL; a file figure that is not positive fails."""
    want_w = file_nw * 1e-9
    if not want_w > 0 or not abs(printed_w - want_w) <= STA_LEAKAGE_REL * abs(want_w):
        return f"leakage: OpenSTA {printed_w:.9g} W, file {want_w:.9g} W (relative limit {STA_LEAKAGE_REL:g})"
    return None


def sta_arrivals(printed: dict, table_ps: dict) -> tuple[list[str], tuple[float, object] | None]:
    """OpenSTA's arrival of each arc edge against the table's, both {(from, to,
    rise|fall): ps}: (failures, (greatest difference, its key)). Every edge of
    the table must be printed; the greatest difference must be within
    STA_ARRIVAL_PS."""
    fails = []
    worst = None
    for key, want in table_ps.items():
        if key not in printed:
            fails.append(f"OpenSTA printed no arrival for {key[0]} -> {key[1]} {key[2]}")
            continue
        d = abs(printed[key] - want)
        if worst is None or d > worst[0]:
            worst = (d, key)
    if worst is not None and not worst[0] <= STA_ARRIVAL_PS:
        d, key = worst
        fails.append(f"arrival vs table: greatest difference {d:.4f} ps at {key[0]} -> {key[1]} "
                     f"{key[2]} (limit {STA_ARRIVAL_PS})")
    return fails, worst


_STA_LINE = re.compile(r"^IMC_(CELLS|AREA|DIR|LEAKAGE|ARRIVAL)\b(.*)$")


def sta_judge(out: str, lib: dict, cell: str, rc: int = 0, corner: str = "-", name: str = "",
              probe: tuple[float, float] | None = None) -> Verdict:
    """The verdict on OpenSTA's output `out` (sta_report) against `lib` (read() of
    the Liberty file): exit code 0, no error or warning, every IMC_ line read and
    each figure printed once; the cell found; area (sta_area), each pin's
    direction (sta_directions), the leakage power (sta_leakage) and each arc
    edge's arrival against the table interpolated here (sta_arrivals) as the
    file's, at `probe` (sta_probe of `lib` by default). Garbled, missing or
    repeated lines fail."""
    k = corner
    subject = cell
    where = f"OpenSTA read {name or lib.get('library', '?')}"
    if not isinstance(out, str) or not out.strip():
        return Verdict("sta_lib", subject, False, k, f"{where}: no OpenSTA output")
    bad = _sta_bad_lines(out)
    if rc != 0 or bad:
        return Verdict("sta_lib", subject, False, k, f"OpenSTA exit {rc}: " + " | ".join(bad[:3]))
    try:
        c = lib["cells"][cell]
    except (KeyError, TypeError):
        return Verdict("sta_lib", subject, False, k, f"{where}: no cell {cell} in the file")
    ins, outs, arcs = _sta_pins(cell)
    pins = ins + outs
    lines: dict[str, list[str]] = {}
    fails = []
    for ln in out.splitlines():
        if ln.startswith("IMC_"):
            m = _STA_LINE.match(ln.rstrip())
            if not m:
                fails.append(f"unparsed OpenSTA line {ln[:60]!r}")
                continue
            lines.setdefault(m.group(1), []).append(m.group(2).strip())

    def once(tag: str, what: str) -> float | None:
        vals = lines.get(tag, [])
        if len(vals) != 1:
            fails.append(f"OpenSTA printed {len(vals)} {what} lines (1 expected)")
            return None
        v = _sta_number(vals[0])
        if v is None:
            fails.append(f"OpenSTA's {what} is not a number: {vals[0]!r}")
        return v

    n = once("CELLS", "cell count")
    if n is not None and not (n >= 1 and n == int(n)):
        fails.append(f"OpenSTA found {n:g} cells in the library")
    figs: dict = {}
    area = once("AREA", "area")
    if area is not None:
        figs["area"] = {"sta": area, "liberty": c["area"]}
        why = sta_area(area, c["area"])
        if why:
            fails.append(why)
    dirs: dict[str, str] = {}
    for v in lines.get("DIR", []):
        parts = v.split()
        if len(parts) != 2 or parts[0] not in pins or parts[0] in dirs:
            fails.append(f"unparsed or repeated OpenSTA direction line {v!r}")
            continue
        dirs[parts[0]] = parts[1]
    fails += sta_directions(dirs, {q: c["pins"].get(q, {}).get("direction") for q in pins}, pins)
    leak = once("LEAKAGE", "leakage power")
    if leak is not None:
        figs["leakage_W"] = {"sta": leak, "liberty": c["leakage_power"] * 1e-9}
        why = sta_leakage(leak, c["leakage_power"])
        if why:
            fails.append(why)
    got: dict = {}
    for v in lines.get("ARRIVAL", []):
        parts = v.split()
        key = tuple(parts[:3])
        x = _sta_number(parts[3]) if len(parts) == 4 else None
        if x is None or key[2] not in EDGES_RF or key[:2] not in arcs or key in got:
            fails.append(f"unparsed or repeated OpenSTA arrival line {v!r}")
            continue
        got[key] = x
    want: dict = {}
    slew = load = None
    if arcs:
        try:
            slew, load = probe if probe is not None else sta_probe(lib, cell)
        except FlowError as e:
            fails.append(str(e))
    for frm, to in (arcs if slew is not None else []):
        for rf in EDGES_RF:
            try:
                a = arc(lib, to, cell, frm)
                if f"cell_{rf}" not in a:
                    raise FlowError(f"no cell_{rf} table on {to} of {cell}")
                want[(frm, to, rf)] = interp(a[f"cell_{rf}"], slew, load)
            except FlowError as e:
                fails.append(str(e))
    for key in want:
        if key in got:
            figs[f"{key[1]}_{key[2]}"] = {"sta": got[key], "table": round(want[key], 4)}
    afails, worst = sta_arrivals(got, want)
    fails += afails
    if fails:
        return Verdict("sta_lib", subject, False, k, f"{where}: " + "; ".join(fails[:3]), figs)
    timing = (f"arrival vs table at {slew:.4g} ps, {load:.4g} fF: greatest difference "
              f"{worst[0]:.4f} ps at {worst[1][0]} -> {worst[1][1]} {worst[1][2]} (limit {STA_ARRIVAL_PS})"
              if worst else "no timing arcs (no logic)")
    return Verdict("sta_lib", subject, True, k,
                   f"{where}: area, {len(pins)} pin directions, leakage "
                   f"{figs['leakage_W']['sta']:.6g} W as the file's; {timing}", figs)


def sta_check(path: Path, run_dir: Path, corner: str | None = None, cell: str | None = None) -> Verdict:
    """Load one cell's Liberty file in OpenSTA (sta_report) and judge what
    OpenSTA made of it against the file (sta_judge): no error or warning, the
    cell found, each pin's direction and the area as the file's, the cell's
    leakage power from OpenSTA's power report equal to cell_leakage_power
    (STA_LEAKAGE_REL), and for each arc of the spec data (inp -> outp, inp ->
    outn) OpenSTA's delay at one input transition and load equal to the table
    interpolated here (STA_ARRIVAL_PS). `cell`: the cell to check (the file's
    only cell when not given)."""
    p = Path(path).resolve()
    subject = cell or CELL
    k = corner or "-"
    try:
        lib = read(p)
        if cell is None:
            if len(lib["cells"]) != 1:
                raise FlowError(f"{p.name} holds {len(lib['cells'])} cells; name the one to check")
            cell = next(iter(lib["cells"]))
        subject = cell
        if cell not in lib["cells"]:
            raise FlowError(f"no cell {cell} in {p.name}")
        spec.cell(cell)
        probe = sta_probe(lib, cell) if spec.cell(cell).get("arcs") else None
        rc, out = sta_report(p, run_dir, lib["library"], cell, probe)
    except FlowError as e:
        return Verdict("sta_lib", subject, False, k, str(e))
    return sta_judge(out, lib, cell, rc, k, p.name, probe)


def sta_read_all(paths: list[Path], run_dir: Path) -> Verdict:
    """Every given Liberty file read into one OpenSTA session: no error or
    warning (two files naming one library would warn), and every cell of every
    file found in its library."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        if not paths:
            raise FlowError("no Liberty file given")
        libs = {Path(q).resolve(): read(q) for q in paths}
    except FlowError as e:
        return Verdict("sta_all", "library", False, "-", str(e))
    body = [f"  read_liberty {q}" for q in libs]
    for q, lib in libs.items():
        body.append(f'  puts "IMC_LIB {lib["library"]} [llength [get_lib_cells {lib["library"]}/*]]"')
    try:
        rc, out, bad = _sta_run(_tcl("\n".join(body)), run_dir)
    except FlowError as e:
        return Verdict("sta_all", "library", False, "-", str(e))
    if rc != 0 or bad:
        return Verdict("sta_all", "library", False, "-", f"OpenSTA exit {rc}: " + " | ".join(bad[:3]))
    got = dict(re.findall(r"^IMC_LIB (\S+) (\d+)$", out, re.M))
    fails = [f"{lib['library']}: OpenSTA found {got.get(lib['library'])} cells, the file {len(lib['cells'])}"
             for lib in libs.values() if got.get(lib["library"]) != str(len(lib["cells"]))]
    if fails:
        return Verdict("sta_all", "library", False, "-", "; ".join(fails))
    return Verdict("sta_all", "library", True, "-",
                   f"OpenSTA read {len(libs)} Liberty files in one session, no error or warning; "
                   f"{sum(len(x['cells']) for x in libs.values())} cells found")
