"""The CI cost table: CPU seconds per cell and gate, and a projection of CI's
time on a machine of 2 cores (immuneclock library specification, section 8:
"CI ends within 60 minutes on a machine of 2 cores").

Inputs, each written by the run that made it (a missing or unreadable one is a
failure, never a zero):
- build/signoff/cpu.json and build/corners/cpu.json: per flow task, its CPU
  seconds (the tool processes it ran, with their children, plus its own Python
  thread) and wall seconds (immuneclock/flow.py, immuneclock/tools.py);
- build/ci/pytest_cpu.json: the test session's CPU seconds, per test file
  (tests/conftest.py, written when IMC_PYTEST_CPU names the file).

A task's name is <step>:<subject>[:<corner>]; its subject is a built cell, or
shared (the abutment array, the chain benches of every cell at one corner, a
kit reference cell). The projection:
- the flow's steps share the cores of the CI machine (the spec data's
  limits.ci_cores; the flow runs them in parallel), so their CPU seconds count
  at ci_cores to a second of wall time, at best;
- the tests run one after the other on one core, so theirs count in full;
- a library of PROJECT_CELLS cells: one bias cell at the bias cells' mean, the
  rest at the mean of the cells with timing; the shared steps and the tests
  grow with the cell count (scaled by PROJECT_CELLS / built cells).
It is an estimate from this run's measured CPU, printed beside the limit; the
time of the run itself is judged by the ci_time verdict.
"""
from __future__ import annotations

import json
from pathlib import Path

from . import spec
from .spec import FlowError

CPU_FILES = {"signoff": spec.BUILD / "signoff" / "cpu.json",
             "corners": spec.BUILD / "corners" / "cpu.json"}
PYTEST_CPU = spec.BUILD / "ci" / "pytest_cpu.json"
PROJECT_CELLS = 20        # the library's size once built (section 4: about 20 cells)
SHARED = "shared"


def _load(path: Path) -> dict:
    if not Path(path).is_file():
        raise FlowError(f"CPU record missing: {path}")
    try:
        data = json.loads(Path(path).read_text())
    except ValueError as e:
        raise FlowError(f"CPU record unreadable: {path}: {e}") from e
    if not isinstance(data, dict):
        raise FlowError(f"CPU record unreadable: {path}")
    return data


def _secs(x, what: str) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not x >= 0:
        raise FlowError(f"{what}: not a number of seconds ({x!r})")
    return float(x)


def split(task: str, cells: list[str]) -> tuple[str, str]:
    """(step, subject) of a flow task name; the subject is a built cell or SHARED."""
    parts = task.split(":")
    if len(parts) < 2 or not parts[0]:
        raise FlowError(f"flow task name not understood: {task!r}")
    step, subject = parts[0], parts[1]
    return step, subject if subject in cells else SHARED


def table(runs: dict[str, dict], cells: list[str]) -> dict:
    """{subject: {step: CPU seconds}} summed over the runs' tasks."""
    out: dict[str, dict[str, float]] = {}
    for run, tasks in runs.items():
        for name, rec in tasks.items():
            if not isinstance(rec, dict):
                raise FlowError(f"{run}: task {name}: record unreadable")
            step, subject = split(name, cells)
            key = step if run == "signoff" else f"{step} ({run})"
            row = out.setdefault(subject, {})
            row[key] = row.get(key, 0.0) + _secs(rec.get("cpu_s"), f"{run} {name} cpu_s")
    return out


def ci_cores() -> int:
    n = spec.limits().get("ci_cores")
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise FlowError(f"spec data limits.ci_cores is not a whole number of cores: {n!r}")
    return n


def projection(per: dict[str, dict[str, float]], tests_cpu: float, cells: list[str],
               timing: list[str], n_cells: int = PROJECT_CELLS, cores: int | None = None) -> dict:
    """Wall minutes on `cores` cores (the CI machine's, ci_cores(), by default):
    for the built library and for n_cells cells."""
    cores = ci_cores() if cores is None else cores
    if not cells:
        raise FlowError("no built cell")
    cell_cpu = {c: sum(per.get(c, {}).values()) for c in cells}
    shared = sum(per.get(SHARED, {}).values())
    flow_now = sum(cell_cpu.values()) + shared
    now_min = (flow_now / cores + tests_cpu) / 60
    t_cells = [c for c in cells if c in timing]
    b_cells = [c for c in cells if c not in timing]
    if not t_cells or not b_cells:
        raise FlowError("the projection needs a built cell with timing and one without")
    t_mean = sum(cell_cpu[c] for c in t_cells) / len(t_cells)
    b_mean = sum(cell_cpu[c] for c in b_cells) / len(b_cells)
    scale = n_cells / len(cells)
    flow_n = b_mean + (n_cells - 1) * t_mean + shared * scale
    n_min = (flow_n / cores + tests_cpu * scale) / 60
    return {"cores": cores, "built_cells": len(cells), "flow_cpu_s": flow_now,
            "tests_cpu_s": tests_cpu, "minutes_now": now_min,
            "cell_cpu_s": cell_cpu, "shared_cpu_s": shared,
            "timing_cell_mean_cpu_s": t_mean, "bias_cell_mean_cpu_s": b_mean,
            "project_cells": n_cells, "flow_cpu_s_projected": flow_n,
            "tests_cpu_s_projected": tests_cpu * scale, "minutes_projected": n_min}


def report(cpu_files: dict[str, Path] | None = None, pytest_cpu: Path = PYTEST_CPU) -> tuple[list[str], dict]:
    cells = spec.built_cells()
    timing = [c for c in cells if spec.cell(c).get("arcs")]
    runs = {k: _load(p) for k, p in (cpu_files or CPU_FILES).items()}
    tests = _load(pytest_cpu)
    tests_cpu = _secs(tests.get("total_cpu_s"), f"{pytest_cpu} total_cpu_s")
    by_file = tests.get("by_file")
    if not isinstance(by_file, dict) or not by_file:
        raise FlowError(f"{pytest_cpu}: no test file recorded")
    per = table(runs, cells)
    pr = projection(per, tests_cpu, cells, timing)
    limit = spec.limits().get("ci_minutes")
    lines = ["CI cost: CPU seconds per cell and step (immuneclock library specification, section 8)",
             "", "| subject | step | CPU s |", "|---|---|---|"]
    for subject in cells + [SHARED]:
        row = per.get(subject, {})
        for step, s in sorted(row.items(), key=lambda kv: -kv[1]):
            lines.append(f"| {subject} | {step} | {s:.1f} |")
        lines.append(f"| {subject} | all steps | {sum(row.values()):.1f} |")
    lines += ["", "| test file | CPU s |", "|---|---|"]
    for f, s in sorted(by_file.items(), key=lambda kv: -kv[1]):
        lines.append(f"| {f} | {_secs(s, f):.1f} |")
    lines.append(f"| all tests | {tests_cpu:.1f} |")
    lines += ["",
              f"this library ({pr['built_cells']} cells) on {pr['cores']} cores: flow "
              f"{pr['flow_cpu_s']:.0f} CPU-s / {pr['cores']} + tests {pr['tests_cpu_s']:.0f} CPU-s "
              f"(one core) = {pr['minutes_now']:.1f} min (limit {limit} min)",
              f"projection for {pr['project_cells']} cells on {pr['cores']} cores: one bias cell "
              f"{pr['bias_cell_mean_cpu_s']:.0f} CPU-s + {pr['project_cells'] - 1} cells with timing at "
              f"{pr['timing_cell_mean_cpu_s']:.0f} CPU-s + shared steps and tests scaled by "
              f"{pr['project_cells']}/{pr['built_cells']} = {pr['minutes_projected']:.1f} min "
              f"(limit {limit} min; an estimate, not a verdict)"]
    return lines, pr


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python3 -m immuneclock cost")
    ap.parse_args(argv)
    lines, pr = report()
    print("\n".join(lines))
    out = spec.BUILD / "ci" / "cost.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(pr, indent=1))
    return 0
