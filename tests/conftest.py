"""The test session's shared set-up.

- Loads every tests/conftest_<area>.py (each flow step's session fixtures) as a
  plugin, so they all load with the suite.
- Known misses (tests/known_misses.yaml): a failing test case listed there with
  its reason stays in the suite, is reported as MISSED (and printed by the unmet
  list), and does not fail the run; any failure not listed fails the run; a
  listed case that passes is reported so it can be taken off the list.
- CPU: with IMC_PYTEST_CPU set to a file path, the CPU seconds of each test
  file (this process and the tools it ran, set-up and tear-down included) and
  the session's total are written there as JSON, for the CI cost table
  (python3 -m immuneclock cost). Nothing is written without it.
- Fixtures: `repo` (the repository root), `spec_data` (the spec data as read),
  `spec_copy` (a writable copy of the spec data's file in a tmp folder).
"""
from __future__ import annotations

import json
import os
import resource
import shutil
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
REPO = TESTS.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))
if str(TESTS) not in sys.path:
    sys.path.insert(0, str(TESTS))

from immuneclock import spec, unmet  # noqa: E402

pytest_plugins = sorted(p.stem for p in TESTS.glob("conftest_*.py"))

KNOWN_MISSES = TESTS / "known_misses.yaml"


# ------------------------------------------------------------ known misses ---

def pytest_configure(config):
    try:
        config._imc_misses = unmet.load_misses(KNOWN_MISSES)
    except spec.FlowError as exc:
        raise pytest.UsageError(str(exc)) from exc
    config._imc_failed = {}       # nodeid -> first failing phase's last line
    config._imc_passed = set()


def pytest_report_teststatus(report, config):
    misses = getattr(config, "_imc_misses", {})
    if report.failed and report.nodeid in misses:
        return "missed", "m", ("MISSED", {"yellow": True})
    return None


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    cfg = item.config
    if rep.failed:
        crash = getattr(getattr(rep.longrepr, "reprcrash", None), "message", "")
        text = (crash or rep.longreprtext or "").strip().splitlines()
        cfg._imc_failed.setdefault(rep.nodeid, f"{rep.when}: {text[0] if text else 'failed'}")
    elif rep.when == "call" and rep.passed:
        cfg._imc_passed.add(rep.nodeid)


@pytest.hookimpl(tryfirst=True)
def pytest_sessionfinish(session, exitstatus):
    cfg = session.config
    misses = getattr(cfg, "_imc_misses", {})
    failed = getattr(cfg, "_imc_failed", {})
    if failed and int(exitstatus) == int(pytest.ExitCode.TESTS_FAILED) \
            and all(n in misses for n in failed):
        session.exitstatus = pytest.ExitCode.OK


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    misses = getattr(config, "_imc_misses", {})
    failed = getattr(config, "_imc_failed", {})
    passed = getattr(config, "_imc_passed", set())
    tr = terminalreporter
    listed_failed = [n for n in failed if n in misses]
    now_passing = [n for n in misses if n in passed and n not in failed]
    if listed_failed:
        tr.section("known misses (listed in tests/known_misses.yaml; they do not fail the run)")
        for n in listed_failed:
            tr.line(f"MISSED {n}: {misses[n]} [{failed[n]}]")
    if now_passing:
        tr.section("known misses that now pass: take them off tests/known_misses.yaml")
        for n in now_passing:
            tr.line(f"PASSES {n}")


# ------------------------------------------------------------------ CPU ---

def _cpu_now() -> float:
    a = resource.getrusage(resource.RUSAGE_SELF)
    b = resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    c0 = _cpu_now()
    yield
    per = item.config.__dict__.setdefault("_imc_cpu", {})
    f = item.nodeid.split("::", 1)[0]
    per[f] = per.get(f, 0.0) + _cpu_now() - c0


def pytest_sessionstart(session):
    session.config._imc_cpu_start = _cpu_now()


@pytest.hookimpl(trylast=True)
def pytest_unconfigure(config):
    path = os.environ.get("IMC_PYTEST_CPU")
    if not path or not hasattr(config, "_imc_cpu_start"):
        return
    per = getattr(config, "_imc_cpu", {})
    data = {"total_cpu_s": round(_cpu_now() - config._imc_cpu_start, 2),
            "by_file": {k: round(v, 2) for k, v in sorted(per.items())}}
    try:
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(json.dumps(data, indent=1))
    except OSError as exc:
        print(f"conftest: could not write the tests' CPU record {path}: {exc}", file=sys.stderr)


# ---------------------------------------------------------------- fixtures ---

@pytest.fixture(scope="session")
def repo() -> Path:
    return REPO


@pytest.fixture(scope="session")
def spec_data() -> dict:
    return spec.load()


@pytest.fixture
def spec_copy(tmp_path) -> Path:
    p = tmp_path / "immuneclock.yaml"
    shutil.copy(spec.SPEC_FILE, p)
    return p
