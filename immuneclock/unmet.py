"""The unmet list: every item of the immuneclock library specification (sections 2
to 9 and 11) that is not yet built or not met, each with its reason.

The items and their evidence are in spec/coverage.yaml. A row is
`not built` (with its reason), `built`, naming the gates (verdicts of the last
`signoff` or `corners` run) and the tests (pytest node ids, read from the JUnit
XML of the last test run) that show it, or `figure`, one figure of section 11
with its measured value beside the figure. A built row is met only when every
gate it names has a passing verdict and every test it names passed: a missing
verdict, a missing or unreadable result file and a missing test result are
misses, never passes. A figure row is met only when its measured figure meets
the spec data's limit (commitments:); a missing or unreadable figure makes it
unmet with that reason. Failing test cases listed in tests/known_misses.yaml
stay in the suite and show here with their listed reason.

Also shown: every failed verdict and every failed test case that no row names.
The list is printed and never fails CI (the `unmet` command exits 0).
"""
from __future__ import annotations

import itertools
import json
import math
import re
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import spec
from .spec import FlowError

COVERAGE = spec.REPO / "spec" / "coverage.yaml"
VERDICT_FILES = (spec.BUILD / "signoff" / "verdicts.json",
                 spec.BUILD / "corners" / "verdicts.json",
                 spec.BUILD / "ci" / "verdicts.json")
JUNIT = spec.BUILD / "pytest.xml"
MISSES = spec.REPO / "tests" / "known_misses.yaml"

STATUSES = ("built", "not built", "figure")
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


def _rel(p) -> str:
    p = Path(p)
    try:
        return str(p.resolve().relative_to(spec.REPO))
    except ValueError:
        return str(p)


@dataclass
class Row:
    id: str
    section: int
    item: str
    status: str
    reason: str = ""
    gates: list[tuple[str, str, str]] = field(default_factory=list)
    tests: list[str] = field(default_factory=list)
    figure: str = ""                       # status figure: the section 11 figure
    env: dict = field(default_factory=dict)  # its cell and corner


@dataclass
class Miss:
    id: str
    item: str
    reasons: list[str]

    def line(self) -> str:
        return f"UNMET  {self.id}: {self.item} -- {'; '.join(self.reasons)}"


@dataclass
class Report:
    misses: list[Miss]
    notes: list[str]
    rows: int

    def lines(self) -> list[str]:
        out = [m.line() for m in self.misses]
        out += [f"note   {n}" for n in self.notes]
        if self.misses:
            out.append(f"unmet list: {len(self.misses)} items "
                       f"({self.rows} rows of the specification, "
                       f"{self.rows - sum(1 for m in self.misses if not m.id.startswith(('gate:', 'test:')))} met)")
        else:
            out.append("unmet list: empty")
        return out


# ---------------------------------------------------------------- coverage rows

def parse_gate(ref: str) -> tuple[str, str, str]:
    """'gate subject [corner]' -> (gate, subject, corner); corner '-' when absent."""
    parts = str(ref).split()
    if len(parts) == 2:
        return parts[0], parts[1], "-"
    if len(parts) == 3:
        return parts[0], parts[1], parts[2]
    raise FlowError(f"coverage: gate reference must be 'gate subject [corner]': {ref!r}")


def _expand_values(key: str, value, data: dict) -> list[str]:
    if isinstance(value, list):
        return [str(v) for v in value]
    if key == "cell" and value in ("built", "built buffers"):
        cells = data["cells"]
        return sorted((n for n, c in cells.items() if c.get("built")
                       and (value == "built" or c.get("kind") == "buffer")),
                      key=lambda n: cells[n]["order"])
    if key == "corner" and value == "ci":
        return [n for n, c in data["corners"].items() if c["run_by"] == "ci"]
    if key == "corner" and value == "not ci":
        return [n for n, c in data["corners"].items() if c["run_by"] != "ci"]
    if key == "corner" and value == "all":
        return list(data["corners"])
    raise FlowError(f"coverage: cannot expand {key}: {value!r}")


def _subst(text: str, env: dict) -> str:
    def rep(m):
        k = m.group(1)
        if k not in env:
            raise FlowError(f"coverage: unknown placeholder {{{k}}} in {text!r}")
        return env[k]
    return re.sub(r"\{(\w+)\}", rep, str(text))


def load_coverage(path: Path | str = COVERAGE, spec_data: dict | None = None) -> list[Row]:
    """Read the coverage rows, expanding `each` (cell: built|[...], corner:
    ci|not ci|all|[...]) into one row per combination. Malformed data is a FlowError."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"coverage data missing: {path}")
    try:
        doc = yaml.safe_load(path.read_text())
    except yaml.YAMLError as exc:
        raise FlowError(f"coverage data unreadable: {path}: {str(exc).splitlines()[0]}") from exc
    if not isinstance(doc, dict) or not isinstance(doc.get("rows"), list) or not doc["rows"]:
        raise FlowError(f"coverage data has no rows: {path}")
    data = spec_data if spec_data is not None else spec.load()
    rows: list[Row] = []
    for raw in doc["rows"]:
        if not isinstance(raw, dict):
            raise FlowError(f"coverage: a row is not a mapping: {raw!r}")
        missing = [k for k in ("id", "section", "item", "status") if k not in raw]
        if missing:
            raise FlowError(f"coverage: row {raw.get('id', raw)!r} lacks {', '.join(missing)}")
        each = raw.get("each") or {}
        keys = list(each)
        combos = itertools.product(*[_expand_values(k, each[k], data) for k in keys]) if keys else [()]
        for combo in combos:
            env = dict(zip(keys, combo))
            row = Row(id=_subst(raw["id"], env), section=int(raw["section"]),
                      item=_subst(raw["item"], env), status=str(raw["status"]),
                      reason=_subst(raw.get("reason", ""), env),
                      gates=[parse_gate(_subst(g, env)) for g in raw.get("gates", [])],
                      tests=[_subst(t, env) for t in raw.get("tests", [])],
                      figure=str(raw.get("figure", "")), env=env)
            if row.status not in STATUSES:
                raise FlowError(f"coverage: row {row.id}: status must be one of {STATUSES}, not {row.status!r}")
            if row.status == "figure":
                if row.figure not in FIGURES:
                    raise FlowError(f"coverage: row {row.id}: figure must be one of "
                                    f"{sorted(FIGURES)}, not {row.figure!r}")
                need = FIGURES[row.figure][1]
                if sorted(need) != sorted(env):
                    raise FlowError(f"coverage: row {row.id}: figure {row.figure} needs each "
                                    f"over {', '.join(need)}")
            if row.status == "built" and not (row.gates or row.tests):
                raise FlowError(f"coverage: row {row.id} is built but names no gate or test")
            if row.status == "not built" and not row.reason.strip():
                raise FlowError(f"coverage: row {row.id} is not built but gives no reason")
            rows.append(row)
    seen = set()
    for r in rows:
        if r.id in seen:
            raise FlowError(f"coverage: row id {r.id} appears twice")
        seen.add(r.id)
    return rows


# ---------------------------------------------------------------- evidence

def load_verdicts(paths=VERDICT_FILES) -> tuple[dict, list[str]]:
    """{(gate, subject, corner): [ok, ...]} from every verdict file present, and
    notes on files missing or unreadable (an unreadable file gives no verdict)."""
    out: dict[tuple[str, str, str], list[tuple[bool, str, str]]] = {}
    notes = []
    for p in paths:
        p = Path(p)
        if not p.is_file():
            continue
        try:
            items = json.loads(p.read_text())
            if not isinstance(items, list):
                raise ValueError("not a list")
            for v in items:
                key = (str(v["gate"]), str(v["subject"]), str(v.get("corner", "-")))
                ok = v["ok"]
                if not isinstance(ok, bool):
                    raise ValueError(f"verdict ok is not true/false: {v!r}")
                out.setdefault(key, []).append((ok, str(v.get("detail", "")), str(p)))
        except (ValueError, KeyError, TypeError) as exc:
            notes.append(f"verdict file unreadable, none of its verdicts counts: {_rel(p)} ({exc})")
    return out, notes


def junit_key(nodeid: str) -> tuple[str, str]:
    """The (classname, name) pytest's JUnit XML writes for a node id."""
    try:
        from _pytest.junitxml import mangle_test_address
        names = mangle_test_address(nodeid)
    except ImportError:  # pytest absent or its internals moved: same rule
        path, br, params = nodeid.partition("[")
        names = path.split("::")
        names[0] = re.sub(r"\.py$", "", names[0].replace("/", "."))
        names[-1] += br + params
    return ".".join(names[:-1]), names[-1]


def nodeid_of(key: tuple[str, str], root: Path | None = None) -> str:
    """The node id back from a JUnit (classname, name): the longest leading part
    of the classname that is a test file under `root` is the path."""
    root = root or spec.REPO
    parts = key[0].split(".") if key[0] else []
    for i in range(len(parts), 0, -1):
        path = "/".join(parts[:i]) + ".py"
        if (root / path).is_file():
            return "::".join([path, *parts[i:], key[1]])
    return "::".join(x for x in key if x)


def load_junit(path: Path | str = JUNIT) -> tuple[dict | None, str]:
    """{(classname, name): (outcome, message)} with outcome passed, failed, error or
    skipped; None (and why) when the file is missing or unreadable."""
    path = Path(path)
    if not path.is_file():
        return None, f"no test results: {_rel(path)} is missing"
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as exc:
        return None, f"test results unreadable: {_rel(path)} ({exc})"
    rank = {"passed": 0, "skipped": 1, "failed": 2, "error": 3}
    out: dict[tuple[str, str], tuple[str, str]] = {}
    for tc in root.iter("testcase"):
        key = (tc.get("classname", ""), tc.get("name", ""))
        outcome, msg = "passed", ""
        for child in tc:
            tag = child.tag
            if tag in ("failure", "error", "skipped"):
                o = {"failure": "failed", "error": "error", "skipped": "skipped"}[tag]
                if rank[o] > rank[outcome]:
                    outcome = o
                    msg = (child.get("message") or (child.text or "")).strip().splitlines()
                    msg = msg[0][:200] if msg else ""
        prev = out.get(key)
        if prev is None or rank[outcome] > rank[prev[0]]:
            out[key] = (outcome, msg)
    return out, ""


def matching(junit: dict, nodeid: str) -> list[tuple[str, str]]:
    """The JUnit keys of a node id; one without parameters ([...]) stands for
    every parametrized case of that test, a test file's path alone (no '::') for
    every test of that file."""
    if "::" not in nodeid:
        cls = re.sub(r"\.py$", "", nodeid.replace("/", "."))
        return sorted(k for k in junit if k[0] == cls or k[0].startswith(cls + "."))
    key = junit_key(nodeid)
    if "[" in nodeid:
        return [key] if key in junit else []
    cls, name = key
    return sorted(k for k in junit if k[0] == cls and (k[1] == name or k[1].startswith(name + "[")))


def load_misses(path: Path | str = MISSES) -> dict[str, str]:
    """{node id: reason} of the known misses; a missing file is an empty list, a
    malformed one (an entry without a test or a reason) is a FlowError."""
    path = Path(path)
    if not path.is_file():
        return {}
    try:
        doc = yaml.safe_load(path.read_text()) or {}
    except yaml.YAMLError as exc:
        raise FlowError(f"known misses unreadable: {path}: {str(exc).splitlines()[0]}") from exc
    entries = doc.get("misses") if isinstance(doc, dict) else None
    if entries is None:
        entries = []
    if not isinstance(entries, list):
        raise FlowError(f"known misses: 'misses' must be a list in {path}")
    out = {}
    for e in entries:
        if not isinstance(e, dict) or not str(e.get("test", "")).strip() or not str(e.get("reason", "")).strip():
            raise FlowError(f"known misses: each entry needs a test and a reason: {e!r} in {path}")
        out[str(e["test"]).strip()] = " ".join(str(e["reason"]).split())
    return out


# ---------------------------------------------------------------- section 11

@dataclass
class FigureSources:
    """Where the section 11 figures are read: the signoff verdicts (the `table`
    gate's figures "ratios"), the corners verdicts (the `swing` gate's figure
    "swing_per_stage_V" at every corner), the committed cell LEFs and the kit's
    standard-cell LEF (None: the kit's, under $PDK_ROOT)."""
    signoff: Path = VERDICT_FILES[0]
    corners: Path = VERDICT_FILES[1]
    cells: Path = spec.CELLS
    kit_lef: Path | None = None
    proposals: Path = spec.REPO / "spec" / "proposals.yaml"


class Unmet(Exception):
    """A figure that cannot be read: its row is unmet with this reason."""


def _figures_of(path: Path, gate: str, subject: str, corner: str) -> dict:
    path = Path(path)
    if not path.is_file():
        raise Unmet(f"no verdict file {_rel(path)}")
    try:
        items = json.loads(path.read_text())
        if not isinstance(items, list):
            raise ValueError("not a list")
        hits = [v for v in items if isinstance(v, dict) and v.get("gate") == gate
                and v.get("subject") == subject and v.get("corner") == corner]
    except ValueError as exc:
        raise Unmet(f"verdict file unreadable: {_rel(path)} ({exc})") from exc
    if len(hits) != 1:
        raise Unmet(f"{len(hits)} verdicts {gate} {subject} {corner} in {_rel(path)}, expected one")
    f = hits[0].get("figures")
    if not isinstance(f, dict):
        raise Unmet(f"verdict {gate} {subject} {corner} has no figures in {_rel(path)}")
    return f


def _number(x, what: str) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise Unmet(f"{what}: not a measured number ({x!r})")
    return float(x)


def _commit(data: dict, key: str):
    c = (data.get("commitments") or {})
    if key not in c:
        raise Unmet(f"spec data commitments.{key} missing")
    return c[key]


def _drive(data: dict, cell: str) -> str:
    c = data["cells"].get(cell) or {}
    if c.get("kind") == "bias":
        return "bias"
    d = c.get("drive")
    if not d:
        raise Unmet(f"spec data: {cell} names no drive")
    return str(d)


def _ratio(src: FigureSources, cell: str, corner: str, key: str) -> dict:
    f = _figures_of(src.signoff, "table", cell, corner)
    r = f.get("ratios")
    if not isinstance(r, dict):
        raise Unmet(f"table {cell} {corner}: no figure ratios in {_rel(src.signoff)}")
    if key not in r:
        raise Unmet(f"table {cell} {corner}: no ratio {key} in {_rel(src.signoff)}")
    return r


def fig_toggle(data, src, cell, corner) -> tuple[bool, str]:
    limit = _number((_commit(data, "toggle_ratio_min") or {}).get(_drive(data, cell)),
                    f"commitments.toggle_ratio_min.{_drive(data, cell)}")
    x = _number(_ratio(src, cell, corner, "toggle")["toggle"], "toggle ratio")
    return x >= limit, f"measured {x:.3f} times the sg13g2_buf_4 chain's, figure at least {limit:g}"


def fig_didt(data, src, cell, corner) -> tuple[bool, str]:
    limit = _number(_commit(data, "didt_ratio_max"), "commitments.didt_ratio_max")
    x = _number(_ratio(src, cell, corner, "didt")["didt"], "di/dt ratio")
    return x <= limit, (f"measured {x:.4f} of the sg13g2_buf_4 chain's peak |di/dt| "
                        f"(1/{1 / x:.1f})" if x > 0 else f"measured {x:.4f}") + \
        f", figure at most {limit:g} (1/{1 / limit:.0f})"


def fig_crossover(data, src, cell) -> tuple[bool, str]:
    corner = _commit(data, "crossover_corner")
    limit = _number(_commit(data, "crossover_GHz_max"), "commitments.crossover_GHz_max")
    r = _ratio(src, cell, corner, "crossover_GHz")
    x = r["crossover_GHz"]
    if x is None:
        why = r.get("crossover_detail") or "no detail given"
        return False, f"at {corner}: no crossover measured ({why}), figure at most {limit:g} GHz"
    x = _number(x, "crossover_GHz")
    return x <= limit, f"at {corner}: measured {x:.3f} GHz, figure at most {limit:g} GHz"


def lef_area(path: Path, macro: str) -> tuple[float, float]:
    from .table import lef_size
    try:
        return lef_size(path, macro)
    except FlowError as exc:
        raise Unmet(str(exc)) from exc


def fig_area(data, src, cell) -> tuple[bool, str]:
    limit = _number(_commit(data, "area_ratio_max"), "commitments.area_ratio_max")
    drive = _drive(data, cell)
    kit = (_commit(data, "area_kit_cells") or {}).get(drive)
    if not isinstance(kit, list) or not kit:
        raise Unmet(f"spec data commitments.area_kit_cells.{drive} missing")
    try:
        kit_lef = Path(src.kit_lef) if src.kit_lef else spec.kit_file(KIT_LEF)
    except FlowError as exc:
        raise Unmet(str(exc)) from exc
    w, h = lef_area(Path(src.cells) / cell / f"{cell}.lef", cell)
    ref = 0.0
    for k in kit:
        kw, kh = lef_area(kit_lef, k)
        ref += kw * kh
    x = w * h / ref
    names = " + ".join(kit)
    return x <= limit, (f"measured {x:.2f} times ({w * h:.2f} um2 vs {names} {ref:.2f} um2, "
                        f"LEF SIZE), figure at most {limit:g} times")


def worst_deviation(devs: dict) -> tuple[str, float]:
    """(key, deviation) of the greatest |deviation|; ties keep the first key."""
    if not devs:
        raise Unmet("no stage to judge")
    best = None
    for k, d in devs.items():
        if best is None or abs(d) > abs(best[1]):
            best = (k, d)
    return best


def swing_deviations(stages: dict, ref: dict) -> dict:
    """{"stageK least|greatest": relative deviation from the same value at the
    reference corner} over every stage of the reference."""
    if not isinstance(ref, dict) or not ref:
        raise Unmet("no stage swings at the reference corner")
    out = {}
    for st, rv in ref.items():
        v = (stages or {}).get(st)
        if not (isinstance(v, list) and isinstance(rv, list) and len(v) == 2 and len(rv) == 2):
            raise Unmet(f"swing of {st} missing or not [least, greatest]")
        for i, name in enumerate(("least", "greatest")):
            a = _number(v[i], f"swing {st} {name}")
            b = _number(rv[i], f"reference swing {st} {name}")
            if b <= 0:
                raise Unmet(f"reference swing {st} {name} is {b}")
            out[f"{st} {name}"] = (a - b) / b
    return out


def fig_swing(data, src, cell, corner) -> tuple[bool, str]:
    limit = _number(_commit(data, "swing_rel_max"), "commitments.swing_rel_max")
    refc = _commit(data, "swing_reference")
    ref = _figures_of(src.corners, "swing", cell, refc).get("swing_per_stage_V")
    here = _figures_of(src.corners, "swing", cell, corner).get("swing_per_stage_V")
    if not isinstance(here, dict) or not here:
        raise Unmet(f"swing {cell} {corner}: no swing_per_stage_V in {_rel(src.corners)}")
    extra = sorted(set(here) - set(ref or {}))
    if extra:
        raise Unmet(f"swing {cell} {corner}: stages {extra} absent at {refc}")
    k, d = worst_deviation(swing_deviations(here, ref))
    return abs(d) <= limit, (f"measured worst {k} {d:+.1%} from its value at {refc}, "
                             f"figure within \u00b1{limit:.0%}")


def fig_proposal(data, src, drive, corner) -> tuple[bool, str]:
    """The sizing model's aim for a drive's proposal (section 5; spec data
    sizing.min_gain, section 11's swing): its schematic chain's gain at least
    min_gain at sizing.gain_corners (printed at the others), and its least
    stage swing inside the stated window and within swing_rel_max of its
    value at the swing reference corner."""
    try:
        doc = yaml.safe_load(Path(src.proposals).read_text())
        p = doc["proposals"][drive]["simulated"]
    except (OSError, yaml.YAMLError, KeyError, TypeError) as exc:
        raise Unmet(f"proposal {drive}: no simulated figures in {_rel(Path(src.proposals))} ({exc})") from exc
    refc = _commit(data, "swing_reference")
    if corner not in p or refc not in p:
        raise Unmet(f"proposal {drive}: no simulated figures at {corner} or {refc}")
    min_gain = _number((data.get("sizing") or {}).get("min_gain"), "spec data sizing.min_gain")
    gain_corners = (data.get("sizing") or {}).get("gain_corners")
    if not isinstance(gain_corners, list) or not gain_corners:
        raise Unmet("spec data sizing.gain_corners missing")
    judged = corner in gain_corners
    limit = _number(_commit(data, "swing_rel_max"), "commitments.swing_rel_max")
    gain = _number(p[corner].get("gain"), f"proposal {drive} gain at {corner}")
    sw = _number(p[corner].get("swing_least_V"), f"proposal {drive} swing at {corner}")
    ref = _number(p[refc].get("swing_least_V"), f"proposal {drive} swing at {refc}")
    from .sizing import swing_window
    try:
        lo, hi = swing_window(data, refc)
    except (FlowError, KeyError) as exc:
        raise Unmet(f"the buffers' stated swing window at {refc}: {exc}") from exc
    dev = sw / ref - 1
    ok = (gain >= min_gain or not judged) and lo <= sw <= hi and abs(dev) <= limit
    aim = f"aim at least {min_gain:g}" if judged else f"judged at {', '.join(gain_corners)} only"
    return ok, (f"schematic chain: gain {gain:.3f} ({aim}), least stage swing "
                f"{sw:.3f} V (window {lo:g}..{hi:g} V), {dev:+.1%} from {refc} (within \u00b1{limit:.0%})")


def _chain_GHz(src: FigureSources, gate: str, cell: str, corner: str, source: str) -> float:
    f = _figures_of(src.signoff, gate, cell, corner)
    if not f:
        raise Unmet(f"{gate} {cell} {corner} gave no figures in {_rel(src.signoff)} (it could not run)")
    if f.get("source") != source:
        raise Unmet(f"{gate} {cell} {corner}: figures of source {f.get('source')!r}, not {source!r}")
    try:
        x = f["toggle"]["x1"]["GHz"]
    except (KeyError, TypeError) as exc:
        raise Unmet(f"{gate} {cell} {corner}: no greatest toggle rate in {_rel(src.signoff)}") from exc
    return _number(x, f"{gate} {cell} {corner} greatest toggle rate")


def fig_toggle_kept(data, src, cell, corner) -> tuple[bool, str]:
    """Issue 7 of this project, layout for speed: the extracted chain's greatest
    toggle rate (the table gate's, Magic's parasitic-C netlists) over the
    schematic chain's (gate toggle_schematic), at least the spec data's
    measured_table.pex_toggle_kept_min."""
    from .table import kept_min, toggle_kept
    try:
        limit = kept_min(data)
    except FlowError as exc:
        raise Unmet(str(exc)) from exc
    pex = _chain_GHz(src, "table", cell, corner, "pex")
    sch = _chain_GHz(src, "toggle_schematic", cell, corner, "schematic")
    try:
        ok, ratio = toggle_kept(pex, sch, limit)
    except FlowError as exc:
        raise Unmet(str(exc)) from exc
    return ok, (f"extracted chain {pex:.3f} GHz against the schematic chain's {sch:.3f} GHz: "
                f"kept {ratio:.3f}, figure at least {limit:g}")


# figure: (evaluator, the `each` keys its rows need)
FIGURES = {
    "toggle_ratio": (fig_toggle, ("cell", "corner")),
    "didt_ratio": (fig_didt, ("cell", "corner")),
    "power_crossover": (fig_crossover, ("cell",)),
    "area": (fig_area, ("cell",)),
    "proposal": (fig_proposal, ("drive", "corner")),
    "swing": (fig_swing, ("cell", "corner")),
    "toggle_kept": (fig_toggle_kept, ("cell", "corner")),
}


def judge_figure(row: Row, data: dict, src: FigureSources) -> tuple[bool, str]:
    """(met, the measured value beside the figure, or why it cannot be read)."""
    fn, keys = FIGURES[row.figure]
    try:
        return fn(data, src, *[row.env[k] for k in keys])
    except Unmet as exc:
        return False, f"figure not read: {exc}"


# ---------------------------------------------------------------- the list

def compute(rows: list[Row], verdicts: dict, verdict_notes: list[str], junit: dict | None,
            junit_note: str, misses: dict[str, str], figures: FigureSources | None = None,
            spec_data: dict | None = None) -> Report:
    out: list[Miss] = []
    notes = list(verdict_notes)
    named_gates: set = set()
    named_tests: set = set()
    non_ci = set()
    try:
        non_ci = {n for n, c in spec.load()["corners"].items() if c["run_by"] != "ci"}
    except FlowError:
        pass

    by_key = {junit_key(n): n for n in misses}

    def test_problem(nodeid: str) -> str | None:
        if junit is None:
            return f"test {nodeid}: {junit_note}"
        keys = matching(junit, nodeid)
        named_tests.update(keys)
        if not keys:
            return f"test {nodeid}: no result in the last test run"
        bad = [k for k in keys if junit[k][0] != "passed"]
        if not bad:
            return None
        k = bad[0]
        outcome, msg = junit[k]
        name = by_key.get(k) or nodeid_of(k)
        why = (f"test {nodeid}: {len(bad)} of {len(keys)} cases did not pass, first {name} {outcome}"
               if len(keys) > 1 else f"test {nodeid} {outcome}") + (f": {msg}" if msg else "")
        if k in by_key:
            why += f" (known miss: {misses[by_key[k]]})"
        return why

    for r in rows:
        if r.status == "not built":
            out.append(Miss(r.id, r.item, [f"not built: {r.reason}"]))
            continue
        if r.status == "figure":
            met, text = judge_figure(r, spec_data if spec_data is not None else spec.load(),
                                     figures or FigureSources())
            if not met:
                out.append(Miss(r.id, r.item, [text]))
            continue
        reasons = []
        for g in r.gates:
            named_gates.add(g)
            got = verdicts.get(g)
            name = " ".join(x for x in g if x != "-")
            if not got:
                hint = " (run: make corners)" if g[2] in non_ci else ""
                reasons.append(f"gate {name}: no verdict{hint}")
            else:
                bad = [d for ok, d, _ in got if not ok]
                if bad:
                    reasons.append(f"gate {name} failed: {bad[0]}")
        for t in r.tests:
            p = test_problem(t)
            if p:
                reasons.append(p)
        if reasons:
            out.append(Miss(r.id, r.item, reasons))

    for key, got in sorted(verdicts.items()):
        if key in named_gates:
            continue
        bad = [d for ok, d, _ in got if not ok]
        if bad:
            name = " ".join(x for x in key if x != "-")
            out.append(Miss(f"gate:{name}", "a sign-off verdict no row names", [f"failed: {bad[0]}"]))

    if junit is not None:
        for key, (outcome, msg) in sorted(junit.items()):
            if key in named_tests or outcome == "passed":
                continue
            nodeid = by_key.get(key) or nodeid_of(key)
            why = f"{outcome}" + (f": {msg}" if msg else "")
            if key in by_key:
                why += f" (known miss: {misses[by_key[key]]})"
            out.append(Miss(f"test:{nodeid}", "a test case no row names", [why]))
        for nodeid in misses:
            res = junit.get(junit_key(nodeid))
            if res is None:
                notes.append(f"known miss not in the last test run: {nodeid}")
            elif res[0] == "passed":
                notes.append(f"known miss now passes, take it off tests/known_misses.yaml: {nodeid}")
    return Report(out, notes, len(rows))


def report(coverage=COVERAGE, verdict_files=VERDICT_FILES, junit=JUNIT, misses=MISSES,
           spec_data: dict | None = None, figures: FigureSources | None = None) -> Report:
    rows = load_coverage(coverage, spec_data)
    verdicts, vnotes = load_verdicts(verdict_files)
    present = [p for p in verdict_files if Path(p).is_file()]
    if not present:
        vnotes.append("no verdict file: " + ", ".join(_rel(p) for p in verdict_files))
    jres, jnote = load_junit(junit)
    if jres is None:
        vnotes.append(jnote)
    return compute(rows, verdicts, vnotes, jres, jnote, load_misses(misses), figures, spec_data)
