"""The unmet list (immuneclock.unmet, spec/coverage.yaml) and the known misses
of tests/conftest.py, on made-up inputs: coverage rows, verdict files and JUnit
XML written by the tests into tmp folders."""
from __future__ import annotations

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from immuneclock import flow, spec, unmet
from immuneclock.spec import FlowError

REPO = Path(__file__).resolve().parent.parent


# ------------------------------------------------------------ made-up inputs ---

def write_coverage(d: Path, text: str) -> Path:
    p = d / "coverage.yaml"
    p.write_text(text)
    return p


COVERAGE = """
rows:
  - id: a
    section: 8
    item: gate a on imc_bias
    status: built
    gates: ["drc imc_bias", "swing imc_sclbuf_x1 typ_1p20V_25C"]
  - id: b
    section: 9
    item: fault b caught
    status: built
    tests: ["tests/test_x.py::test_b", "tests/test_x.py::TestK::test_k[p1]"]
  - id: c
    section: 2
    item: parametrized c
    status: built
    tests: ["tests/test_y.py::test_c"]
"""


def write_verdicts(d: Path, items: list[tuple], name="verdicts.json") -> Path:
    p = d / name
    p.write_text(json.dumps([{"gate": g, "subject": s, "ok": ok, "corner": c, "detail": det, "figures": {}}
                             for g, s, c, ok, det in items]))
    return p


def write_junit(d: Path, cases: list[tuple]) -> Path:
    """cases: (classname, name, outcome) with outcome passed/failed/error/skipped."""
    body = []
    for cls, name, outcome in cases:
        inner = {"passed": "", "failed": '<failure message="assert 1 == 2">trace</failure>',
                 "error": '<error message="fixture broke">trace</error>',
                 "skipped": '<skipped message="skipped" />'}[outcome]
        body.append(f'<testcase classname="{cls}" name="{name}" time="0.1">{inner}</testcase>')
    p = d / "pytest.xml"
    p.write_text('<?xml version="1.0" encoding="utf-8"?><testsuites><testsuite name="pytest">'
                 + "".join(body) + "</testsuite></testsuites>")
    return p


GOOD_VERDICTS = [("drc", "imc_bias", "-", True, "0 errors"),
                 ("swing", "imc_sclbuf_x1", "typ_1p20V_25C", True, "in window")]
GOOD_CASES = [("tests.test_x", "test_b", "passed"), ("tests.test_x.TestK", "test_k[p1]", "passed"),
              ("tests.test_y", "test_c[one]", "passed"), ("tests.test_y", "test_c[two]", "passed")]


def run_unmet(tmp_path, verdicts=GOOD_VERDICTS, cases=GOOD_CASES, coverage=COVERAGE, misses=None):
    cov = write_coverage(tmp_path, coverage)
    vf = [write_verdicts(tmp_path, verdicts)] if verdicts is not None else [tmp_path / "none.json"]
    jx = write_junit(tmp_path, cases) if cases is not None else tmp_path / "none.xml"
    mf = tmp_path / "misses.yaml"
    mf.write_text(misses or "misses: []\n")
    rep = unmet.report(cov, vf, jx, mf)
    return rep, rep.lines()


def ids(rep) -> list[str]:
    return [m.id for m in rep.misses]


# ------------------------------------------------------------------ the list ---

def test_all_met_gives_empty_list(tmp_path):
    rep, lines = run_unmet(tmp_path)
    assert rep.misses == []
    assert lines[-1] == "unmet list: empty"


def test_failed_test_of_a_row_shows(tmp_path):
    cases = [c if c[1] != "test_b" else ("tests.test_x", "test_b", "failed") for c in GOOD_CASES]
    rep, lines = run_unmet(tmp_path, cases=cases)
    assert ids(rep) == ["b"]
    assert "tests/test_x.py::test_b failed: assert 1 == 2" in lines[0]
    assert lines[-1] != "unmet list: empty"


@pytest.mark.parametrize("outcome", ["error", "skipped"])
def test_errored_or_skipped_test_is_not_a_pass(tmp_path, outcome):
    cases = [c if c[1] != "test_k[p1]" else ("tests.test_x.TestK", "test_k[p1]", outcome) for c in GOOD_CASES]
    rep, _ = run_unmet(tmp_path, cases=cases)
    assert ids(rep) == ["b"]
    assert outcome in rep.misses[0].reasons[0]


def test_missing_test_result_shows(tmp_path):
    cases = [c for c in GOOD_CASES if c[1] != "test_b"]
    rep, _ = run_unmet(tmp_path, cases=cases)
    assert ids(rep) == ["b"]
    assert "no result" in rep.misses[0].reasons[0]


def test_one_failing_parametrized_case_shows(tmp_path):
    cases = [c if c[1] != "test_c[two]" else ("tests.test_y", "test_c[two]", "failed") for c in GOOD_CASES]
    rep, _ = run_unmet(tmp_path, cases=cases)
    assert ids(rep) == ["c"]
    assert "1 of 2 cases" in rep.misses[0].reasons[0] and "test_c[two]" in rep.misses[0].reasons[0]


def test_gate_missing_from_verdicts_shows(tmp_path):
    rep, lines = run_unmet(tmp_path, verdicts=GOOD_VERDICTS[:1])
    assert ids(rep) == ["a"]
    assert "gate swing imc_sclbuf_x1 typ_1p20V_25C: no verdict" in lines[0]


def test_gate_at_a_corner_not_run_by_ci_says_how_to_run_it(tmp_path):
    cov = COVERAGE.replace('"drc imc_bias", ', '"drc imc_bias", "swing imc_sclbuf_x1 fast_1p32V_m40C", ')
    rep, _ = run_unmet(tmp_path, coverage=cov)
    assert ids(rep) == ["a"]
    assert "(run: make corners)" in rep.misses[0].reasons[0]


def test_failed_gate_shows_with_its_detail(tmp_path):
    bad = [GOOD_VERDICTS[0], ("swing", "imc_sclbuf_x1", "typ_1p20V_25C", False, "0.24 V below 0.25")]
    rep, _ = run_unmet(tmp_path, verdicts=bad)
    assert ids(rep) == ["a"]
    assert "failed: 0.24 V below 0.25" in rep.misses[0].reasons[0]


def test_gate_failed_in_one_file_and_passed_in_another_shows(tmp_path):
    cov = write_coverage(tmp_path, COVERAGE)
    v1 = write_verdicts(tmp_path, GOOD_VERDICTS, "v1.json")
    v2 = write_verdicts(tmp_path, [("drc", "imc_bias", "-", False, "3 errors")], "v2.json")
    jx = write_junit(tmp_path, GOOD_CASES)
    rep = unmet.report(cov, [v1, v2], jx, tmp_path / "nomisses.yaml")
    assert ids(rep) == ["a"]


@pytest.mark.parametrize("text", ["", "{not json", '{"gate": "drc"}', '[{"gate": "drc"}]',
                                  '[{"gate": "drc", "subject": "imc_bias", "ok": "yes"}]'])
def test_unreadable_verdicts_are_no_verdicts(tmp_path, text):
    cov = write_coverage(tmp_path, COVERAGE)
    vf = tmp_path / "verdicts.json"
    vf.write_text(text)
    jx = write_junit(tmp_path, GOOD_CASES)
    rep = unmet.report(cov, [vf], jx, tmp_path / "nomisses.yaml")
    assert ids(rep) == ["a"]
    assert any("unreadable" in n for n in rep.notes)


def test_missing_files_are_misses_never_passes(tmp_path):
    rep, lines = run_unmet(tmp_path, verdicts=None, cases=None)
    assert ids(rep) == ["a", "b", "c"]
    assert any("none.xml is missing" in r for m in rep.misses for r in m.reasons)
    assert lines[-1] != "unmet list: empty"


@pytest.mark.parametrize("text", ["<testsuites><testcase", "not xml at all"])
def test_unreadable_junit_is_a_miss(tmp_path, text):
    cov = write_coverage(tmp_path, COVERAGE)
    vf = write_verdicts(tmp_path, GOOD_VERDICTS)
    jx = tmp_path / "pytest.xml"
    jx.write_text(text)
    rep = unmet.report(cov, [vf], jx, tmp_path / "nomisses.yaml")
    assert ids(rep) == ["b", "c"]
    assert "unreadable" in rep.misses[0].reasons[0]


def test_not_built_row_shows_with_reason(tmp_path):
    cov = COVERAGE + "  - {id: d, section: 5, item: sizing model, status: not built, reason: not written yet}\n"
    rep, lines = run_unmet(tmp_path, coverage=cov)
    assert ids(rep) == ["d"]
    assert lines[0] == "UNMET  d: sizing model -- not built: not written yet"


def test_unnamed_failures_show(tmp_path):
    verdicts = GOOD_VERDICTS + [("lvs", "imc_bias", "-", False, "netlists differ")]
    cases = GOOD_CASES + [("tests.test_z", "test_other", "failed")]
    rep, _ = run_unmet(tmp_path, verdicts=verdicts, cases=cases)
    assert ids(rep) == ["gate:lvs imc_bias", "test:tests.test_z::test_other"]


def test_known_miss_shows_with_its_reason(tmp_path):
    cases = GOOD_CASES + [("tests.test_z", "test_other", "failed")]
    misses = "misses:\n  - {test: tests/test_z.py::test_other, reason: the layout lacks its ring}\n"
    rep, _ = run_unmet(tmp_path, cases=cases, misses=misses)
    assert ids(rep) == ["test:tests/test_z.py::test_other"]
    assert "known miss: the layout lacks its ring" in rep.misses[0].reasons[0]


def test_known_miss_that_passes_is_noted(tmp_path):
    misses = "misses:\n  - {test: tests/test_x.py::test_b, reason: was failing}\n"
    rep, lines = run_unmet(tmp_path, misses=misses)
    assert rep.misses == []
    assert any("now passes" in ln and "tests/test_x.py::test_b" in ln for ln in lines)
    assert lines[-1] == "unmet list: empty"


@pytest.mark.parametrize("text", ["misses:\n  - {test: tests/test_x.py::test_b}\n",
                                  "misses:\n  - {reason: why}\n",
                                  "misses:\n  - {test: tests/test_x.py::test_b, reason: '  '}\n",
                                  "misses: {a: b}\n", "misses: [\n"])
def test_malformed_known_misses_fail(tmp_path, text):
    p = tmp_path / "misses.yaml"
    p.write_text(text)
    with pytest.raises(FlowError):
        unmet.load_misses(p)


@pytest.mark.parametrize("row, word", [
    ("  - {id: a, section: 2, item: x, status: built}\n", "names no gate or test"),
    ("  - {id: e, section: 2, item: x, status: not built}\n", "gives no reason"),
    ("  - {id: e, section: 2, item: x, status: done, tests: [t]}\n", "status"),
    ("  - {id: e, section: 2, status: built, tests: [t]}\n", "lacks item"),
    ("  - {id: e, section: 2, item: x, status: built, gates: [drc]}\n", "gate subject"),
    ("  - {id: 'e.{cell}', section: 2, item: x, status: built, tests: [t], each: {cell: all}}\n", "expand"),
    ("  - {id: 'e.{nope}', section: 2, item: x, status: built, tests: [t]}\n", "placeholder"),
])
def test_malformed_coverage_fails(tmp_path, row, word):
    cov = write_coverage(tmp_path, COVERAGE + row)
    with pytest.raises(FlowError) as e:
        unmet.load_coverage(cov)
    assert word in str(e.value)


def test_each_expands_per_cell_and_corner(tmp_path):
    cov = write_coverage(tmp_path, "rows:\n  - {id: 't.{cell}.{corner}', section: 6, item: '{cell} {corner}', "
                                   "status: built, gates: ['swing {cell} {corner}'], "
                                   "each: {cell: built, corner: ci}}\n")
    rows = unmet.load_coverage(cov)
    assert [r.id for r in rows] == [f"t.{c}.{k}" for c in spec.built_cells() for k in spec.ci_corners()]
    assert rows[0].gates == [("swing", spec.built_cells()[0], spec.ci_corners()[0])]


def test_nodeid_back_from_junit_key(tmp_path):
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "test_x.py").write_text("")
    assert unmet.nodeid_of(("tests.test_x.TestK", "test_k[a]"), tmp_path) == "tests/test_x.py::TestK::test_k[a]"
    assert unmet.nodeid_of(("tests.test_x", "test_b"), tmp_path) == "tests/test_x.py::test_b"
    assert unmet.nodeid_of(("tests.test_gone", "test_b"), tmp_path) == "tests.test_gone::test_b"


def test_junit_key_follows_pytest():
    assert unmet.junit_key("tests/test_x.py::test_b") == ("tests.test_x", "test_b")
    assert unmet.junit_key("tests/test_x.py::TestK::test_k[a-b]") == ("tests.test_x.TestK", "test_k[a-b]")


# ------------------------------------------------------- the real coverage ---

@pytest.fixture(scope="module")
def rows():
    return unmet.load_coverage()


def test_coverage_names_every_cell_section_and_corner(rows):
    ids_ = " ".join(r.id for r in rows)
    assert sorted({r.section for r in rows}) == list(range(2, 10))
    for c in spec.load()["cells"]:
        assert c in ids_, f"no coverage row for cell {c}"
    for k in spec.all_corners():
        for fig in ("swing", "tail", "delay", "toggle_rate", "peak_supply_current"):
            assert f"s6.table.imc_sclbuf_x1.{fig}.{k}" in ids_
        assert f"s6.table.imc_bias.dc.{k}" in ids_


def test_coverage_has_a_row_per_fault_of_section_9(rows):
    s9 = REPO.joinpath("docs", "specification.md").read_text().split("## 9.")[1].split("## 10.")[0]
    bullets = [b for b in s9.splitlines() if b.startswith("- ")]
    # each bullet's faults, split at ';' (and 'or' / 'and' joining two faults)
    faults = sum(len(re.split(r";|, and | or an ", b.split(":")[0])) for b in bullets)
    assert len([r for r in rows if r.section == 9]) >= faults


def test_coverage_names_only_known_gates_and_tests(rows):
    gates = set(flow.GATE_ORDER) | {"ci_time"}
    for r in rows:
        for g, s, k in r.gates:
            assert g in gates, f"{r.id}: unknown gate {g}"
            assert s in spec.built_cells() + [flow.ARRAY, "library"], f"{r.id}: unknown subject {s}"
            assert k == "-" or k in spec.all_corners(), f"{r.id}: unknown corner {k}"
        for t in r.tests:
            path, _, name = t.partition("::")
            f = REPO / path
            assert f.is_file(), f"{r.id}: no test file {path}"
            fn = name.split("::")[-1].split("[")[0]
            assert re.search(rf"(?m)^\s*def {re.escape(fn)}\(", f.read_text()), f"{r.id}: no test {t}"


def test_real_coverage_lists_what_is_not_built(rows, tmp_path):
    rep = unmet.report(unmet.COVERAGE, [tmp_path / "none.json"], tmp_path / "none.xml",
                       tmp_path / "none.yaml")
    not_built = [r.id for r in rows if r.status == "not built"]
    assert not_built and set(not_built) <= set(ids(rep))
    assert "s4.imc_sclbuf_x4" in not_built and "s5.noise_margin_exact_and_approximate" in not_built


# ---------------------------------------------------------- known misses ---

DEMO = """
def test_ok():
    assert 1 == 1

def test_bad():
    assert 1 == 2

def test_other_bad():
    assert 2 == 3
"""


def run_demo(tmp_path: Path, misses: str, keep: str = "all") -> subprocess.CompletedProcess:
    """pytest in a tmp project holding a copy of tests/conftest.py, a demo test
    file and a known-misses file."""
    root = tmp_path / "proj"
    (root / "tests").mkdir(parents=True)
    (root / "pytest.ini").write_text("[pytest]\ntestpaths = tests\n")
    shutil.copy(REPO / "tests" / "conftest.py", root / "tests" / "conftest.py")
    text = DEMO if keep == "all" else DEMO.split("def test_other_bad")[0]
    (root / "tests" / "test_demo.py").write_text(text)
    (root / "tests" / "known_misses.yaml").write_text(misses)
    env = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(REPO), "HOME": str(tmp_path)}
    return subprocess.run([sys.executable, "-m", "pytest", "-p", "no:cacheprovider",
                           f"--junitxml={root / 'pytest.xml'}"], cwd=root, env=env,
                          capture_output=True, text=True, timeout=300)


BOTH = ("misses:\n  - {test: tests/test_demo.py::test_bad, reason: demo reason one}\n"
        "  - {test: tests/test_demo.py::test_other_bad, reason: demo reason two}\n")


def test_listed_failures_do_not_fail_the_run(tmp_path):
    cp = run_demo(tmp_path, BOTH)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    assert "1 passed, 2 missed" in cp.stdout
    assert "MISSED tests/test_demo.py::test_bad: demo reason one" in cp.stdout
    xml = (tmp_path / "proj" / "pytest.xml").read_text()
    assert xml.count("<failure") == 2            # the JUnit XML keeps them as failures


def test_unlisted_failure_fails_the_run(tmp_path):
    one = "misses:\n  - {test: tests/test_demo.py::test_bad, reason: demo reason one}\n"
    cp = run_demo(tmp_path, one)
    assert cp.returncode == 1, cp.stdout + cp.stderr
    assert "1 failed" in cp.stdout and "1 missed" in cp.stdout


def test_no_list_fails_the_run(tmp_path):
    cp = run_demo(tmp_path, "misses: []\n")
    assert cp.returncode == 1, cp.stdout + cp.stderr
    assert "2 failed, 1 passed" in cp.stdout


def test_listed_case_that_passes_is_reported(tmp_path):
    misses = BOTH + "  - {test: tests/test_demo.py::test_ok, reason: was failing}\n"
    cp = run_demo(tmp_path, misses)
    assert cp.returncode == 0, cp.stdout + cp.stderr
    assert "now pass" in cp.stdout and "PASSES tests/test_demo.py::test_ok" in cp.stdout


def test_malformed_list_stops_the_run(tmp_path):
    cp = run_demo(tmp_path, "misses:\n  - {test: tests/test_demo.py::test_bad}\n")
    assert cp.returncode == 4, cp.stdout + cp.stderr
    assert "reason" in cp.stdout + cp.stderr
