"""The unmet list: every item of the immuneclock library specification (sections 2
to 9) that is not yet built or not met, each with its reason.

The items and their evidence are in spec/coverage.yaml. A row is either
`not built` (with its reason) or `built`, naming the gates (verdicts of the last
`signoff` or `corners` run) and the tests (pytest node ids, read from the JUnit
XML of the last test run) that show it. A row is met only when every gate it
names has a passing verdict and every test it names passed: a missing verdict,
a missing or unreadable result file and a missing test result are misses, never
passes. Failing test cases listed in tests/known_misses.yaml stay in the suite
and show here with their listed reason.

Also shown: every failed verdict and every failed test case that no row names.
"""
from __future__ import annotations

import itertools
import json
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

STATUSES = ("built", "not built")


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
    if key == "cell" and value == "built":
        cells = data["cells"]
        return sorted((n for n, c in cells.items() if c.get("built")), key=lambda n: cells[n]["order"])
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
                      tests=[_subst(t, env) for t in raw.get("tests", [])])
            if row.status not in STATUSES:
                raise FlowError(f"coverage: row {row.id}: status must be one of {STATUSES}, not {row.status!r}")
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
    every parametrized case of that test."""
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


# ---------------------------------------------------------------- the list

def compute(rows: list[Row], verdicts: dict, verdict_notes: list[str], junit: dict | None,
            junit_note: str, misses: dict[str, str]) -> Report:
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
           spec_data: dict | None = None) -> Report:
    rows = load_coverage(coverage, spec_data)
    verdicts, vnotes = load_verdicts(verdict_files)
    present = [p for p in verdict_files if Path(p).is_file()]
    if not present:
        vnotes.append("no verdict file: " + ", ".join(_rel(p) for p in verdict_files))
    jres, jnote = load_junit(junit)
    if jres is None:
        vnotes.append(jnote)
    return compute(rows, verdicts, vnotes, jres, jnote, load_misses(misses))
