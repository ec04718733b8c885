"""The unmet list (immuneclock.unmet, spec/coverage.yaml) and the known misses
of tests/conftest.py, on made-up inputs: coverage rows, verdict files and JUnit
XML written by the tests into tmp folders."""
from __future__ import annotations

import copy
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import yaml

from immuneclock import flow, kitcell, spec, unmet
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
    assert sorted({r.section for r in rows}) == list(range(2, 10)) + [11]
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
            known = spec.built_cells() + [flow.ARRAY, "library"] + list(kitcell.references())
            if g == "proposal":               # the sizing model's proposals name the drive's cell
                known = [n for n, c in spec.load()["cells"].items() if c.get("kind") == "buffer"]
            assert s in known, f"{r.id}: unknown subject {s}"
            assert k == "-" or k in spec.all_corners(), f"{r.id}: unknown corner {k}"
        for t in r.tests:
            path, _, name = t.partition("::")
            f = REPO / path
            assert f.is_file(), f"{r.id}: no test file {path}"
            if not name:                      # the whole file
                assert re.search(r"(?m)^def test_", f.read_text()), f"{r.id}: no test in {path}"
                continue
            fn = name.split("::")[-1].split("[")[0]
            assert re.search(rf"(?m)^\s*def {re.escape(fn)}\(", f.read_text()), f"{r.id}: no test {t}"


def test_real_coverage_lists_what_is_not_built(rows, tmp_path):
    rep = unmet.report(unmet.COVERAGE, [tmp_path / "none.json"], tmp_path / "none.xml",
                       tmp_path / "none.yaml")
    not_built = [r.id for r in rows if r.status == "not built"]
    assert not_built and set(not_built) <= set(ids(rep))
    assert "s4.imc_sclbuf_x4" in not_built and "s7.upset_simulation" in not_built


# ------------------------------------------- section 11: the figure rows ---

X1 = "imc_sclbuf_x1"
BIAS = "imc_bias"
CI = spec.ci_corners()
ALL = spec.all_corners()
LIM = spec.load()["commitments"]

FIG_COVERAGE = """
rows:
  - {id: 'tg.{cell}.{corner}', section: 11, item: toggle, status: figure, figure: toggle_ratio,
     each: {cell: built buffers, corner: ci}}
  - {id: 'di.{cell}.{corner}', section: 11, item: didt, status: figure, figure: didt_ratio,
     each: {cell: built buffers, corner: ci}}
  - {id: 'cr.{cell}', section: 11, item: crossover, status: figure, figure: power_crossover,
     each: {cell: built buffers}}
  - {id: 'ar.{cell}', section: 11, item: area, status: figure, figure: area, each: {cell: built}}
  - {id: 'sw.{cell}.{corner}', section: 11, item: swing, status: figure, figure: swing,
     each: {cell: built buffers, corner: all}}
"""

GOOD_RATIOS = {"toggle": 1.3, "didt": 0.02, "area": 3.0, "area_bias": 2.0, "crossover_GHz": 1.5,
               "crossover_detail": "lowest clock of equal average current"}
TYP_SWING = {f"stage{k}": [0.33, 0.34] for k in range(1, 5)}


def fig_files(d: Path, ratios=None, swings=None, x1_size=(8.0, 1.0), bias_size=(6.0, 1.0),
              kit="sg13g2_buf_4", drop=()) -> unmet.FigureSources:
    """Made-up sources of the figure rows: the signoff verdicts with the table
    gate's ratios per CI corner, the corners verdicts with the swing per stage at
    every corner, the cells' LEFs and a kit LEF whose sg13g2_buf_4 is 2 um2."""
    ratios = ratios or {c: dict(GOOD_RATIOS) for c in CI}
    swings = swings or {c: copy.deepcopy(TYP_SWING) for c in ALL}
    so = [{"gate": "table", "subject": X1, "corner": c, "ok": True, "detail": "",
           "figures": {"ratios": r}} for c, r in ratios.items()]
    co = [{"gate": "swing", "subject": X1, "corner": c, "ok": True, "detail": "",
           "figures": {"swing_per_stage_V": s}} for c, s in swings.items()]
    (d / "signoff.json").write_text(json.dumps(so))
    (d / "corners.json").write_text(json.dumps(co))
    for cell, (w, h) in ((X1, x1_size), (BIAS, bias_size)):
        if cell in drop:
            continue
        (d / "cells" / cell).mkdir(parents=True, exist_ok=True)
        (d / "cells" / cell / f"{cell}.lef").write_text(
            f"MACRO {cell}\n  CLASS BLOCK ;\n  SIZE {w} BY {h} ;\nEND {cell}\n")
    (d / "kit.lef").write_text(f"MACRO {kit}\n  CLASS CORE ;\n  SIZE 2 BY 1 ;\nEND {kit}\n")
    return unmet.FigureSources(d / "signoff.json", d / "corners.json", d / "cells", d / "kit.lef")


def run_figs(tmp_path, src: unmet.FigureSources, coverage=FIG_COVERAGE):
    cov = write_coverage(tmp_path, coverage)
    rep = unmet.report(cov, [tmp_path / "none.json"], tmp_path / "none.xml", tmp_path / "none.yaml",
                       figures=src)
    return {m.id: m.reasons[0] for m in rep.misses}


def test_figure_rows_all_met(tmp_path):
    assert run_figs(tmp_path, fig_files(tmp_path)) == {}


def _ratios(key, value, corner=None):
    out = {c: dict(GOOD_RATIOS) for c in CI}
    for c in ([corner] if corner else CI):
        out[c][key] = value
    return out


# (figure row prefix, ratios key, at the limit (met), just past it (unmet))
RATIO_CASES = {
    "toggle": ("tg", "toggle", LIM["toggle_ratio_min"]["X1"], LIM["toggle_ratio_min"]["X1"] * 0.999),
    "toggle_inside": ("tg", "toggle", LIM["toggle_ratio_min"]["X1"] * 1.001, None),
    "didt": ("di", "didt", LIM["didt_ratio_max"], LIM["didt_ratio_max"] * 1.001),
    "didt_inside": ("di", "didt", LIM["didt_ratio_max"] * 0.999, None),
}


@pytest.mark.parametrize("case", sorted(RATIO_CASES))
def test_ratio_rows_at_and_just_past_the_limit(tmp_path, case):
    pre, key, ok_value, bad_value = RATIO_CASES[case]
    got = run_figs(tmp_path, fig_files(tmp_path, ratios=_ratios(key, ok_value)))
    assert not [i for i in got if i.startswith(pre + ".")], got
    if bad_value is not None:
        got = run_figs(tmp_path, fig_files(tmp_path, ratios=_ratios(key, bad_value)))
        mine = {i: r for i, r in got.items() if i.startswith(pre + ".")}
        assert sorted(mine) == sorted(f"{pre}.{X1}.{c}" for c in CI)
        assert all("measured" in r and f"{bad_value:.3f}"[:4] in r for r in mine.values()), mine


@pytest.mark.parametrize("failing", CI)
@pytest.mark.parametrize("key, bad", [("toggle", 0.8), ("didt", 0.06)])
def test_ratio_one_corner_fails_the_other_passes(tmp_path, failing, key, bad):
    got = run_figs(tmp_path, fig_files(tmp_path, ratios=_ratios(key, bad, failing)))
    pre = {"toggle": "tg", "didt": "di"}[key]
    assert [i for i in got if i.startswith(pre + ".")] == [f"{pre}.{X1}.{failing}"]


@pytest.mark.parametrize("value, met", [(LIM["crossover_GHz_max"], True),
                                        (LIM["crossover_GHz_max"] * 0.999, True),
                                        (LIM["crossover_GHz_max"] * 1.001, False), (None, False)])
def test_crossover_row(tmp_path, value, met):
    """Judged at typ_1p20V_25C only: the slow corner's crossover does not count."""
    r = _ratios("crossover_GHz", value, LIM["crossover_corner"])
    r[[c for c in CI if c != LIM["crossover_corner"]][0]]["crossover_GHz"] = 9.0
    got = run_figs(tmp_path, fig_files(tmp_path, ratios=r))
    assert (f"cr.{X1}" not in got) == met, got
    if value is None:
        assert "no crossover measured (lowest clock of equal average current)" in got[f"cr.{X1}"]


@pytest.mark.parametrize("cell", [X1, BIAS])
@pytest.mark.parametrize("width, met", [(8.0, True), (7.99, True), (8.01, False)])
def test_area_row_at_and_just_past_four_times(tmp_path, cell, width, met):
    """The kit's sg13g2_buf_4 of 2 um2 in the made-up kit LEF: 8 um2 is 4 times."""
    sizes = {"x1_size": (width, 1.0)} if cell == X1 else {"bias_size": (width, 1.0)}
    got = run_figs(tmp_path, fig_files(tmp_path, **sizes))
    assert (f"ar.{cell}" not in got) == met, got
    if not met:
        assert "measured 4.00 times" in got[f"ar.{cell}"] or "measured 4.01 times" in got[f"ar.{cell}"]


def _swings(corner, stage, value, which=1):
    s = {c: copy.deepcopy(TYP_SWING) for c in ALL}
    s[corner][f"stage{stage}"][which] = value
    return s


@pytest.mark.parametrize("corner", [c for c in ALL if c != LIM["swing_reference"]])
@pytest.mark.parametrize("side", [-1, 1])
def test_swing_row_at_and_just_past_fifteen_percent(tmp_path, corner, side):
    """One stage of one corner moved just inside and just past 15 % of its typ
    value, on each side: only that corner's row fails."""
    ref = TYP_SWING["stage3"][1]
    rel = LIM["swing_rel_max"]
    got = run_figs(tmp_path, fig_files(tmp_path, swings=_swings(corner, 3, ref * (1 + side * rel * 0.999))))
    assert not [i for i in got if i.startswith("sw.")], got
    got = run_figs(tmp_path, fig_files(tmp_path, swings=_swings(corner, 3, ref * (1 + side * rel * 1.001))))
    assert [i for i in got if i.startswith("sw.")] == [f"sw.{X1}.{corner}"]
    assert "stage3 greatest" in got[f"sw.{X1}.{corner}"]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_deviation_both_orders(order):
    """The greatest |deviation| is picked, whichever comes first; a pick of the
    least (or of the most negative alone) fails here."""
    items = [("stage1 least", 0.05), ("stage2 greatest", -0.2), ("stage3 least", 0.1)]
    if order:
        items.reverse()
    assert unmet.worst_deviation(dict(items)) == ("stage2 greatest", -0.2)
    items = [("a", -0.01), ("b", 0.12)]
    if order:
        items.reverse()
    assert unmet.worst_deviation(dict(items)) == ("b", 0.12)


@pytest.mark.parametrize("order", [0, 1])
def test_swing_worst_over_stages_judged(tmp_path, order):
    """Two stages off at one corner, one inside and one past the limit, in both
    orders of the stages: the row fails naming the one past."""
    s = {c: copy.deepcopy(TYP_SWING) for c in ALL}
    c = CI[1]
    stages = [("stage1", 0.33 * 1.1), ("stage2", 0.33 * 0.7)]
    if order:
        stages.reverse()
        s[c] = {k: s[c][k] for k in reversed(list(s[c]))}
    for st, v in stages:
        s[c][st][0] = v
    got = run_figs(tmp_path, fig_files(tmp_path, swings=s))
    assert [i for i in got if i.startswith("sw.")] == [f"sw.{X1}.{c}"]
    assert "stage2 least -30.0%" in got[f"sw.{X1}.{c}"]


@pytest.mark.parametrize("damage", ["no_signoff", "no_ratios", "ratio_null", "ratio_text",
                                    "no_corners", "corner_missing", "typ_missing", "stage_missing",
                                    "no_cell_lef", "kit_cell_missing", "two_verdicts"])
def test_missing_figure_is_unmet_with_its_reason(tmp_path, damage):
    src = fig_files(tmp_path)
    so = json.loads(src.signoff.read_text())
    co = json.loads(src.corners.read_text())
    want = {"no_signoff": "tg.", "no_ratios": "tg.", "ratio_null": "tg.", "ratio_text": "di.",
            "no_corners": "sw.", "corner_missing": "sw.", "typ_missing": "sw.", "stage_missing": "sw.",
            "no_cell_lef": "ar.", "kit_cell_missing": "ar.", "two_verdicts": "tg."}[damage]
    if damage == "no_signoff":
        src.signoff.unlink()
    elif damage == "no_ratios":
        del so[0]["figures"]["ratios"]
    elif damage == "ratio_null":
        so[0]["figures"]["ratios"]["toggle"] = None
    elif damage == "ratio_text":
        so[0]["figures"]["ratios"]["didt"] = "0.02"
    elif damage == "no_corners":
        src.corners.unlink()
    elif damage == "corner_missing":
        co = [v for v in co if v["corner"] != "fs_1p20V_25C"]
    elif damage == "typ_missing":
        co = [v for v in co if v["corner"] != LIM["swing_reference"]]
    elif damage == "stage_missing":
        del co[1]["figures"]["swing_per_stage_V"]["stage2"]
    elif damage == "no_cell_lef":
        (src.cells / X1 / f"{X1}.lef").unlink()
    elif damage == "kit_cell_missing":
        src.kit_lef.write_text("MACRO sg13g2_buf_8\n  SIZE 2 BY 1 ;\nEND sg13g2_buf_8\n")
    elif damage == "two_verdicts":
        so.append(copy.deepcopy(so[0]))
    if src.signoff.is_file():
        src.signoff.write_text(json.dumps(so))
    if src.corners.is_file():
        src.corners.write_text(json.dumps(co))
    got = run_figs(tmp_path, src)
    mine = {i: r for i, r in got.items() if i.startswith(want)}
    assert mine, got
    assert all(r.startswith("figure not read:") for r in mine.values()), mine


@pytest.mark.parametrize("row, word", [
    ("  - {id: e, section: 11, item: x, status: figure, figure: nosuch, each: {cell: built}}\n", "figure must be"),
    ("  - {id: 'e.{cell}', section: 11, item: x, status: figure, figure: toggle_ratio, each: {cell: built}}\n",
     "needs each over cell, corner"),
    ("  - {id: e, section: 11, item: x, status: figure}\n", "figure must be"),
])
def test_malformed_figure_row_fails(tmp_path, row, word):
    cov = write_coverage(tmp_path, COVERAGE + row)
    with pytest.raises(FlowError) as e:
        unmet.load_coverage(cov)
    assert word in str(e.value)


def test_real_coverage_has_the_section_11_rows(rows):
    ids_ = {r.id for r in rows}
    for c in CI:
        for f in ("toggle_ratio", "didt_ratio", "critical_charge"):
            assert f"s11.{f}.{X1}.{c}" in ids_
    for c in ALL:
        assert f"s11.swing.{X1}.{c}" in ids_
    assert {f"s11.power_crossover.{X1}", f"s11.area.{X1}", f"s11.area.{BIAS}"} <= ids_
    qc = [r for r in rows if r.id.startswith("s11.critical_charge.")]
    assert qc and all(r.status == "not built" for r in qc)


def test_unmet_command_lists_figures_and_exits_zero(tmp_path, capsys):
    """The unmet rows are printed; they do not fail CI (exit 0)."""
    from immuneclock import __main__ as cli
    cov = write_coverage(tmp_path, FIG_COVERAGE)
    rc = cli.main(["unmet", "--coverage", str(cov), "--verdicts", str(tmp_path / "none.json"),
                   "--junit", str(tmp_path / "none.xml")])
    out = capsys.readouterr().out
    assert rc == 0
    assert f"UNMET  ar.{X1}" in out or f"ar.{X1}" not in out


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


# ------------------------------------------- a whole test file as evidence ---

def test_a_test_file_alone_stands_for_every_test_in_it(tmp_path):
    cases = [("tests.test_x", "test_b", "passed"), ("tests.test_x.TestK", "test_k[p1]", "passed"),
             ("tests.test_xy", "test_c", "failed"), ("tests.test_y", "test_d", "failed")]
    junit, why = unmet.load_junit(write_junit(tmp_path, cases))
    assert not why
    assert unmet.matching(junit, "tests/test_x.py") == [("tests.test_x", "test_b"),
                                                        ("tests.test_x.TestK", "test_k[p1]")]
    assert unmet.matching(junit, "tests/test_y.py") == [("tests.test_y", "test_d")]
    assert unmet.matching(junit, "tests/test_z.py") == []


# ------------------------------------------- the sizing model's proposals ---

def _proposal_src(tmp_path, sims: dict):
    p = tmp_path / "proposals.yaml"
    p.write_text(yaml.safe_dump({"run": {}, "proposals": {"X1": {"simulated": sims}}}))
    return unmet.FigureSources(tmp_path / "s.json", tmp_path / "c.json", tmp_path, tmp_path / "k.lef", p)


def _sims(**at):
    base = {c: {"gain": 1.5, "swing_least_V": 0.35} for c in spec.all_corners()}
    for c, d in at.items():
        base[c].update(d)
    return base


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
@pytest.mark.parametrize("gain, met", [(1.4, True), (1.3999, False)])
def test_proposal_aim_gain_just_inside_and_past(tmp_path, corner, gain, met):
    data = dict(spec.load())
    data["sizing"] = dict(data["sizing"], gain_corners=[corner])
    sims = _sims(**{corner: {"gain": gain}})
    src = _proposal_src(tmp_path, sims)
    ok, text = unmet.fig_proposal(data, src, "X1", corner)
    assert ok == met, text
    assert unmet.fig_proposal(data, src, "X1", "fast_1p32V_m40C")[0]     # the rest are met
    # a corner outside gain_corners prints its gain and does not judge it
    other = "slow_1p08V_125C" if corner == "typ_1p20V_25C" else "typ_1p20V_25C"
    sims2 = _sims(**{other: {"gain": 1.0}})
    ok2, text2 = unmet.fig_proposal(data, _proposal_src(tmp_path, sims2), "X1", other)
    assert ok2 and "gain 1.000 (judged at" in text2
    assert unmet.fig_proposal(spec.load(), src, "X1", "fast_1p32V_m40C")[0]     # the rest are met


@pytest.mark.parametrize("factor, met", [(0.8501, True), (0.8499, False), (1.1499, True), (1.1501, False)])
def test_proposal_aim_swing_deviation_just_inside_and_past(tmp_path, factor, met):
    sims = _sims(slow_1p08V_125C={"swing_least_V": 0.35 * factor})
    src = _proposal_src(tmp_path, sims)
    ok, text = unmet.fig_proposal(spec.load(), src, "X1", "slow_1p08V_125C")
    assert ok == met, text
    assert unmet.fig_proposal(spec.load(), src, "X1", "fast_1p32V_m40C")[0]


@pytest.mark.parametrize("value", [0.2499, 0.4501])
def test_proposal_aim_window_each_side(tmp_path, value):
    data = dict(spec.load())
    data["commitments"] = dict(data["commitments"], swing_rel_max=1.0)   # the window alone judges
    sims = _sims(slow_1p08V_125C={"swing_least_V": value})
    ok, text = unmet.fig_proposal(data, _proposal_src(tmp_path, sims), "X1", "slow_1p08V_125C")
    assert not ok and "window" in text


def test_proposal_aim_missing_figures_is_unmet(tmp_path):
    sims = _sims()
    del sims["slow_1p08V_125C"]
    with pytest.raises(unmet.Unmet):
        unmet.fig_proposal(spec.load(), _proposal_src(tmp_path, sims), "X1", "slow_1p08V_125C")
    with pytest.raises(unmet.Unmet):
        unmet.fig_proposal(spec.load(), _proposal_src(tmp_path, sims), "X9", "typ_1p20V_25C")
    src = unmet.FigureSources(tmp_path / "s", tmp_path / "c", tmp_path, tmp_path / "k", tmp_path / "none.yaml")
    with pytest.raises(unmet.Unmet):
        unmet.fig_proposal(spec.load(), src, "X1", "typ_1p20V_25C")
    sims = _sims(slow_1p08V_125C={"gain": float("nan")})
    with pytest.raises(unmet.Unmet):
        unmet.fig_proposal(spec.load(), _proposal_src(tmp_path, sims), "X1", "slow_1p08V_125C")


# ----------------------------------- the toggle rate kept after extraction ---
# Issue 7 of this project (layout for speed): figure toggle_kept, the table
# gate's extracted X1 toggle rate over gate toggle_schematic's, at least
# measured_table.pex_toggle_kept_min.

KEPT_COVERAGE = """
rows:
  - {id: 'tk.{cell}.{corner}', section: 6, item: toggle kept, status: figure, figure: toggle_kept,
     each: {cell: built buffers, corner: ci}}
"""
KEPT = spec.load()["measured_table"]["pex_toggle_kept_min"]


def kept_files(d: Path, pex: dict, sch: dict, drop=(), source=None) -> unmet.FigureSources:
    """Made-up signoff verdicts: the table gate's and gate toggle_schematic's
    greatest toggle rate of the X1 chain per CI corner (None: no figure)."""
    so = []
    for c in CI:
        for gate, src, ghz in (("table", "pex", pex[c]), ("toggle_schematic", "schematic", sch[c])):
            if (gate, c) in drop:
                continue
            f = {} if ghz is None else {"source": (source or {}).get(gate, src),
                                        "toggle": {"x1": {"GHz": ghz}}}
            so.append({"gate": gate, "subject": X1, "corner": c, "ok": True, "detail": "", "figures": f})
    (d / "signoff.json").write_text(json.dumps(so))
    return unmet.FigureSources(d / "signoff.json", d / "corners.json", d / "cells", d / "kit.lef")


def run_kept(tmp_path, src):
    return run_figs(tmp_path, src, KEPT_COVERAGE)


@pytest.mark.parametrize("corner", CI)
@pytest.mark.parametrize("m, met", [(1.0, True), (1.001, True), (0.999, False)])
def test_toggle_kept_at_and_just_past_the_limit(tmp_path, corner, m, met):
    """One corner's extracted rate at, just above and just below
    pex_toggle_kept_min times the schematic's: only that corner's row moves."""
    sch = {c: 5.0 for c in CI}
    pex = {c: 5.0 for c in CI}
    pex[corner] = 5.0 * KEPT * m
    got = run_kept(tmp_path, kept_files(tmp_path, pex, sch))
    assert (f"tk.{X1}.{corner}" not in got) == met, got
    assert [i for i in got if not i.endswith(corner)] == []
    if not met:
        assert f"kept {KEPT * m:.3f}, figure at least {KEPT:g}" in got[f"tk.{X1}.{corner}"]


@pytest.mark.parametrize("order", [0, 1])
def test_toggle_kept_ratio_order_both_ways(tmp_path, order):
    """Unequal rates in both orders: met when the extracted chain is the faster
    (ratio 1.25), unmet when slower (0.8): a ratio taken the wrong way round
    fails one of the two."""
    a, b = (4.0, 5.0) if order else (5.0, 4.0)
    got = run_kept(tmp_path, kept_files(tmp_path, {c: a for c in CI}, {c: b for c in CI}))
    assert (got == {}) == (a > b), got
    if a < b:
        assert all(f"extracted chain {a:.3f} GHz against the schematic chain's {b:.3f} GHz" in r
                   for r in got.values())


@pytest.mark.parametrize("case", ["no_table", "no_schematic", "no_figure", "wrong_source", "zero"])
def test_toggle_kept_unreadable_is_unmet(tmp_path, case):
    pex = {c: 4.0 for c in CI}
    sch = {c: 4.5 for c in CI}
    kw = {}
    if case == "no_table":
        kw["drop"] = [("table", CI[0])]
    elif case == "no_schematic":
        kw["drop"] = [("toggle_schematic", CI[0])]
    elif case == "no_figure":
        sch[CI[0]] = None
    elif case == "wrong_source":
        kw["source"] = {"toggle_schematic": "pex"}
    else:
        pex[CI[0]] = 0.0
    got = run_kept(tmp_path, kept_files(tmp_path, pex, sch, **kw))
    assert f"tk.{X1}.{CI[0]}" in got and "figure not read" in got[f"tk.{X1}.{CI[0]}"], got
    if case == "no_figure":
        assert "gave no figures" in got[f"tk.{X1}.{CI[0]}"]


def test_toggle_kept_rows_in_the_coverage():
    rows = [r for r in unmet.load_coverage() if r.status == "figure" and r.figure == "toggle_kept"]
    assert sorted(r.env["corner"] for r in rows) == sorted(CI)
    assert all(r.env["cell"] == X1 and r.section == 6 for r in rows)
