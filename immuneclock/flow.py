"""The flow: every view rebuilt from source, every sign-off gate, the committed views.

immuneclock library specification, section 8: every cell is rebuilt from source,
then judged (DRC on each cell and on the abutment array, LVS, the extracted
simulation at the CI corners, the committed views against the regenerated ones).

Each step is one call into its module (layout, extract, drc, lvs, lefcheck,
hardening, kitxor, simulate, noise, characterize, liberty, verilog, vcompare)
with one input and one verdict, in its own run folder under build/. Steps that
do not depend on each other run in parallel on a small pool of threads, each
step one tool process at a time (at most the number of cores; 2 by default,
since the CI machine may have only 2 cores).

- regenerate(): layout of each built cell and the array, extraction (LVS and
  parasitic C), Liberty at the CI corners and the Verilog model of every built
  cell (the bias cell's without timing), into build/.
- build(): regenerate(), then install the committed views into cells/<cell>/;
  nothing is installed unless every step succeeded.
- signoff(): regenerate() and every gate on every built cell and CI corner; the
  committed views are compared with the regenerated ones, never overwritten.
- corners(): the simulation gate and the noise-margin gate (nm) at every
  corner of the spec data.

A step that raises fails: in signoff its gates fail with the reason; in build
the whole command stops with that reason and installs nothing.
"""
from __future__ import annotations

import importlib
import json
import os
import shutil
import sys
import tempfile
import threading
import time
import traceback
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path
from typing import Any, Callable

from . import spec, tools
from .spec import FlowError
from .verdict import Verdict, dump

ARRAY = "imc_array"
SIGNOFF_DIR = spec.BUILD / "signoff"
CORNERS_DIR = spec.BUILD / "corners"

# Gate order in the printed list (any other gate name sorts after these).
GATE_ORDER = ("rebuild", "drc", "lefcheck", "lef", "lvs", "hardening", "kitxor",
              "bias_dc", "swing", "itail", "polarity", "delay", "nm", "liberty", "sta", "arc",
              "bench_tim", "bench_cap", "bench_leak", "vcompare", "kitref", "table", "toggle_schematic",
              "netcap", "sizing", "proposal", "xcheck")


def default_jobs() -> int:
    return max(1, min(2, os.cpu_count() or 1))


def check_jobs(jobs: int | None) -> int:
    cores = os.cpu_count() or 1
    if jobs is None:
        return default_jobs()
    if jobs < 1 or jobs > cores:
        raise FlowError(f"jobs must be between 1 and the number of cores ({cores}), not {jobs}")
    return jobs


# ---------------------------------------------------------------- step modules

def step_module(name: str):
    """immuneclock.<name>; a module that is not there is a FlowError (the step
    cannot run, so its gates fail), never a silent skip."""
    try:
        return importlib.import_module(f"{__package__}.{name}")
    except ModuleNotFoundError as exc:
        if exc.name in (f"{__package__}.{name}", name):
            raise FlowError(f"flow step module immuneclock.{name} is missing") from exc
        raise


def step_fn(module: str, name: str) -> Callable:
    mod = step_module(module)
    fn = getattr(mod, name, None)
    if not callable(fn):
        raise FlowError(f"immuneclock.{module} has no {name}()")
    return fn


def view_cells() -> list[str]:
    """Built cells with Liberty and Verilog views: every built cell (section 6);
    a cell with no logic gets views without timing."""
    return list(spec.built_cells())


def timing_cells() -> list[str]:
    """View cells with timing arcs: the ones with delay tables, an arc to
    re-simulate, independent timing and capacitance benches and a Verilog model
    with delays."""
    return [c for c in view_cells() if spec.cell(c).get("arcs")]


def kit_refs(cells: list[str]) -> list[str]:
    """The kit cells the measured table compares with (spec data kit_references),
    extracted from the kit's layout when a timing cell is among `cells`
    (immuneclock library specification, section 6, equal terms)."""
    return list(step_fn("kitcell", "references")()) if set(cells) & set(timing_cells()) else []


# The characterization of each view cell: its function in immuneclock.characterize
# and the cells whose extracted netlists its benches use.
CHARACTERIZE = {"imc_sclbuf_x1": ("characterize", ("imc_bias", "imc_sclbuf_x1")),
                "imc_bias": ("characterize_bias", ("imc_bias",))}


def liberty_name(cell: str, corner: str) -> str:
    return f"{cell}__{corner}.lib"


def verilog_name(cell: str) -> str:
    return f"{cell}.v"


# ---------------------------------------------------------------- the task pool

@dataclass
class Task:
    name: str
    fn: Callable[[dict], Any]          # called with the results of finished tasks
    deps: tuple[str, ...] = ()


@dataclass
class Outcome:
    ok: bool
    value: Any = None
    error: str = ""
    cause: str = ""        # the task that really failed (itself, or one it waited on)
    reason: str = ""       # that task's own error
    cpu_s: float = 0.0     # CPU seconds: its tool processes and its own thread's Python
    wall_s: float = 0.0


def one_line(exc: BaseException) -> str:
    text = " ".join(str(exc).split())
    if isinstance(exc, FlowError):
        return text or "FlowError"
    return f"{type(exc).__name__}: {text}" if text else type(exc).__name__


def run_tasks(tasks: list[Task], jobs: int, log: Callable[[str], None] | None = None,
              stop_on_failure: bool = False) -> dict[str, Outcome]:
    """Run the tasks on `jobs` threads, each once its dependencies have succeeded.
    A task whose dependency failed is not run and fails with that reason; with
    stop_on_failure, no task starts after the first failure (those left fail as
    not run)."""
    by_name = {t.name: t for t in tasks}
    if len(by_name) != len(tasks):
        raise FlowError("two flow tasks share a name")
    for t in tasks:
        for d in t.deps:
            if d not in by_name:
                raise FlowError(f"flow task {t.name} depends on unknown task {d}")
    done: dict[str, Outcome] = {}
    pending = list(tasks)
    running: dict = {}

    def call(t: Task, inputs: dict) -> Outcome:
        t0 = time.perf_counter()
        c0 = time.thread_time()
        try:
            with tools.cpu_scope(t.name):
                value = t.fn(inputs)
            out = Outcome(True, value)
        except FlowError as exc:
            out = Outcome(False, error=one_line(exc))
        except Exception as exc:  # a bug or a missing module in a step: it fails
            tb = traceback.format_exc()
            trace = spec.BUILD / "flow" / "tracebacks" / f"{t.name.replace(':', '_')}.txt"
            trace.parent.mkdir(parents=True, exist_ok=True)
            trace.write_text(tb)
            out = Outcome(False, error=f"internal error {one_line(exc)} (traceback: {trace})")
        out.wall_s = time.perf_counter() - t0
        out.cpu_s = time.thread_time() - c0 + tools.tool_cpu(t.name)
        if log:
            log(f"flow: {t.name} {'done' if out.ok else 'FAILED'} in {out.wall_s:.1f} s "
                f"({out.cpu_s:.1f} CPU-s)" + ("" if out.ok else f": {out.error}"))
        return out

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        while pending or running:
            progressed = True
            while progressed:
                progressed = False
                for t in list(pending):
                    failed = [d for d in t.deps if d in done and not done[d].ok]
                    first = next((n for n, o in done.items() if not o.ok), None)
                    if stop_on_failure and first and not failed:
                        f = done[first]
                        done[t.name] = Outcome(False, error=f"not run: stopped after {f.cause} failed: {f.reason}",
                                               cause=f.cause, reason=f.reason)
                        pending.remove(t)
                        progressed = True
                    elif failed:
                        f = done[failed[0]]
                        done[t.name] = Outcome(False, error=f"not run: {f.cause} failed: {f.reason}",
                                               cause=f.cause, reason=f.reason)
                        pending.remove(t)
                        progressed = True
                    elif all(d in done for d in t.deps) and len(running) < jobs:
                        inputs = {d: done[d].value for d in t.deps}
                        running[pool.submit(call, t, inputs)] = t
                        pending.remove(t)
            if not running:
                if pending:    # nothing runs, nothing can start: a cycle
                    raise FlowError("flow tasks wait on each other: " + ", ".join(t.name for t in pending))
                break
            finished, _ = wait(list(running), return_when=FIRST_COMPLETED)
            for f in finished:
                t = running.pop(f)
                out = f.result()
                if not out.ok:
                    out.cause, out.reason = t.name, out.error
                done[t.name] = out
    return done


# ---------------------------------------------------------------- regeneration

def _layout(cell: str):
    return step_fn("layout", "build")(cell, out_dir=spec.build_dir("layout", cell))


def _array(sources: dict[str, Path] | None = None):
    kw = {"sources": sources} if sources else {}
    return Path(step_fn("layout", "build_array")(out_dir=spec.build_dir("layout", ARRAY), **kw))


def _extract(cell: str, gds: Path, mode: str) -> Path:
    return Path(step_fn("extract", "extract")(Path(gds), cell, spec.build_dir("extract", cell), mode))


def _char(cell: str, corner: str) -> Path:
    """Liberty of `cell` at one corner from its parasitic-C netlist, into
    build/views/<cell>/."""
    if cell not in CHARACTERIZE:
        raise FlowError(f"no characterization for {cell} (Liberty views of: {', '.join(CHARACTERIZE)})")
    ch = step_fn("characterize", CHARACTERIZE[cell][0])(corner, "pex",
                                                         spec.build_dir("views", f"{cell}/{corner}_pex"))
    lib = Path(step_fn("liberty", "write")(ch, spec.build_dir("views", cell) / liberty_name(cell, corner)))
    if not lib.is_file():
        raise FlowError(f"view not written: {lib}")
    return lib


def _views(cell: str, libs: dict[str, Path]) -> dict:
    """The Verilog model of `cell` from its regenerated Liberty files. Returns
    {file name: path} of every regenerated view but the LEF."""
    v = Path(step_fn("verilog", "write")(libs, spec.build_dir("views", cell) / verilog_name(cell), cell=cell))
    if not v.is_file():
        raise FlowError(f"view not written: {v}")
    files = {liberty_name(cell, k): p for k, p in libs.items()}
    files[verilog_name(cell)] = v
    return files


def regen_tasks(cells: list[str], with_array: bool = True, with_views: bool = True) -> list[Task]:
    """Layout and extraction of `cells`, the array, and the views of the view
    cells among them (whose benches use every built cell's extraction, so those
    cells are laid out and extracted too)."""
    tasks: list[Task] = []
    views = [c for c in cells if c in view_cells()] if with_views else []
    extracted = list(cells) + [c for c in spec.built_cells() if views and c not in cells]
    for c in extracted:
        tasks.append(Task(f"layout:{c}", lambda r, c=c: _layout(c)))
        tasks.append(Task(f"extract-lvs:{c}", lambda r, c=c: _extract(c, r[f"layout:{c}"].gds, "lvs"),
                          (f"layout:{c}",)))
        # the same run folder as the LVS extraction: one Magic run at a time there
        tasks.append(Task(f"extract-pex:{c}", lambda r, c=c: _extract(c, r[f"layout:{c}"].gds, "pex"),
                          (f"layout:{c}", f"extract-lvs:{c}")))
    if with_array and set(spec.built_cells()) <= set(extracted):
        # from the cells' layouts of this run (the array holds every built cell)
        tasks.append(Task(f"layout:{ARRAY}", lambda r: _array({c: Path(r[f"layout:{c}"].gds) for c in extracted}),
                          tuple(f"layout:{c}" for c in extracted)))
    for n in kit_refs(views):
        tasks.append(Task(f"extract-pex:{n}", lambda r, n=n: step_fn("kitcell", "extract")(n)))
    pex_all = tuple(f"extract-pex:{c}" for c in spec.built_cells())
    for c in views:
        chars = []
        needs = tuple(f"extract-pex:{x}" for x in CHARACTERIZE[c][1]) if c in CHARACTERIZE else pex_all
        for k in spec.ci_corners():
            tasks.append(Task(f"char:{c}:{k}", lambda r, c=c, k=k: _char(c, k), needs))
            chars.append(f"char:{c}:{k}")
        tasks.append(Task(f"views:{c}", lambda r, c=c, chars=tuple(chars): _views(
            c, {n.split(":")[2]: r[n] for n in chars}), tuple(chars)))
    return tasks


def regenerated_files(cell: str, results: dict[str, Outcome]) -> dict[str, Path]:
    """The views of `cell` that build installs: {file name in cells/<cell>/: source}."""
    files = {f"{cell}.lef": Path(results[f"layout:{cell}"].value.lef)}
    if f"views:{cell}" in results:
        files.update(results[f"views:{cell}"].value)
    return files


# ---------------------------------------------------------------- gates

def _one(v, gate: str, subject: str, corner: str = "-") -> list[Verdict]:
    """A step's single verdict under the flow's own gate, subject and corner."""
    if not isinstance(v, Verdict):
        raise FlowError(f"step of gate {gate} returned {type(v).__name__}, not a Verdict")
    v.gate, v.subject, v.corner = gate, subject, corner
    return [v]


def compare_text(gate: str, cell: str, committed: Path, regenerated: Path, corner: str = "-") -> Verdict:
    """The committed view equals the regenerated one, line for line."""
    if not committed.is_file():
        return Verdict(gate, cell, False, corner, f"committed view missing: {committed}")
    if not regenerated.is_file():
        return Verdict(gate, cell, False, corner, f"regenerated view missing: {regenerated}")
    a = committed.read_text().splitlines()
    b = regenerated.read_text().splitlines()
    for i, (x, y) in enumerate(zip(a, b), 1):
        if x != y:
            return Verdict(gate, cell, False, corner,
                           f"{committed.name} differs from the regenerated one at line {i}: "
                           f"{x.strip()!r} vs {y.strip()!r}")
    if len(a) != len(b):
        return Verdict(gate, cell, False, corner,
                       f"{committed.name} has {len(a)} lines, the regenerated one {len(b)}")
    return Verdict(gate, cell, True, corner, f"{committed.name} equals the regenerated one ({len(a)} lines)")


def views_fn(name: str) -> Callable:
    """A Liberty consistency gate: in immuneclock.views_check, else in liberty."""
    try:
        return step_fn("views_check", name)
    except FlowError:
        return step_fn("liberty", name)


def _lib_compare(cell: str, corner: str, regenerated: Path) -> Verdict:
    committed = spec.CELLS / cell / liberty_name(cell, corner)
    if not committed.is_file():
        raise FlowError(f"committed Liberty missing: {committed}")
    return views_fn("compare")(committed, regenerated)


def _arc(cell: str, corner: str) -> Verdict:
    committed = spec.CELLS / cell / liberty_name(cell, corner)
    if not committed.is_file():
        raise FlowError(f"committed Liberty missing: {committed}")
    return views_fn("arc_resim")(corner, committed, source="pex",
                                 run_dir=spec.build_dir("arc", f"{cell}/{corner}"))


def _bench(cell: str, corner: str, which: str) -> Verdict:
    """An independent bench of the committed Liberty file's timing or capacitance entries."""
    committed = spec.CELLS / cell / liberty_name(cell, corner)
    if not committed.is_file():
        raise FlowError(f"committed Liberty missing: {committed}")
    return views_fn(f"bench_{which}")(corner, committed, source="pex",
                                      run_dir=spec.build_dir("bench", f"{cell}/{corner}_{which}"))


def _committed_lib(cell: str, corner: str) -> Path:
    committed = spec.CELLS / cell / liberty_name(cell, corner)
    if not committed.is_file():
        raise FlowError(f"committed Liberty missing: {committed}")
    return committed


def _sta(cell: str, corner: str) -> Verdict:
    """The committed Liberty file read by OpenSTA (pins, area, leakage, arcs)."""
    return step_fn("liberty", "sta_check")(_committed_lib(cell, corner),
                                           spec.build_dir("sta", f"{cell}/{corner}"), corner, cell=cell)


def _bench_leak(cell: str, corner: str) -> Verdict:
    """The independent bench of the committed Liberty file's static power."""
    return views_fn("bench_leakage")(corner, _committed_lib(cell, corner), source="pex",
                                     run_dir=spec.build_dir("bench", f"{cell}/{corner}_leakage"), cell=cell)


def _vcompare(cell: str, corner: str) -> Verdict:
    return step_fn("vcompare", "gate")(corner, "pex", spec.build_dir("vcompare", f"{cell}/{corner}"))


def _sim(corner: str, root: Path) -> list[Verdict]:
    vs = step_fn("simulate", "gate")(corner, "pex", root / "simulate" / corner)
    if not isinstance(vs, list) or not vs or not all(isinstance(v, Verdict) for v in vs):
        raise FlowError(f"the simulation gate at {corner} returned no verdicts")
    return vs


def _nm(cell: str, corner: str, root: Path) -> list[Verdict]:
    """The noise-margin gate of a timing cell at one corner (immuneclock/noise.py),
    its run folder root/nm/<cell>/<corner>."""
    return _one(step_fn("noise", "gate")(corner, "pex", root / "nm" / cell / corner, cell=cell),
                "nm", cell, corner)


# The gates the simulation step reports per corner, and on which cell: a step
# that fails before reporting fails all of them.
SIM_GATES = (("bias_dc", "imc_bias"), ("swing", "imc_sclbuf_x1"), ("itail", "imc_sclbuf_x1"),
             ("polarity", "imc_sclbuf_x1"), ("delay", "imc_sclbuf_x1"))


def gate_tasks(cells: list[str], corners: list[str], root: Path) -> tuple[list[Task], dict]:
    """Gate tasks and, per task, the verdict keys it stands for (so a task that
    fails before it judges still gives a failed verdict under each key)."""
    tasks: list[Task] = []
    keys: dict[str, list[tuple[str, str, str]]] = {}

    def add(name, fn, deps, vkeys):
        tasks.append(Task(name, fn, deps))
        keys[name] = vkeys

    pex_all = tuple(f"extract-pex:{x}" for x in spec.built_cells())
    kit_pex = tuple(f"extract-pex:{n}" for n in kit_refs(cells))
    for n in kit_refs(cells):
        add(f"kitref:{n}", lambda r, n=n: _one(step_fn("kitcell", "gate")(n), "kitref", n),
            (f"extract-pex:{n}",), [("kitref", n, "-")])
    for c in cells:
        lay = f"layout:{c}"
        add(f"drc:{c}", lambda r, c=c: _one(step_fn("drc", "run")(
            Path(r[f"layout:{c}"].gds), c, spec.build_dir("drc", c)), "drc", c),
            (lay,), [("drc", c, "-")])
        add(f"lefcheck:{c}", lambda r, c=c: _one(step_fn("lefcheck", "check")(
            c, Path(r[f"layout:{c}"].lef), Path(r[f"layout:{c}"].gds)), "lefcheck", c),
            (lay,), [("lefcheck", c, "-")])
        add(f"lef:{c}", lambda r, c=c: [compare_text("lef", c, spec.CELLS / c / f"{c}.lef",
                                                    Path(r[f"layout:{c}"].lef))],
            (lay,), [("lef", c, "-")])
        add(f"lvs:{c}", lambda r, c=c: _one(step_fn("lvs", "run")(
            c, Path(r[f"extract-lvs:{c}"]), spec.CELLS / c / f"{c}.spice", spec.build_dir("lvs", c)),
            "lvs", c), (f"extract-lvs:{c}",), [("lvs", c, "-")])
        add(f"hardening:{c}", lambda r, c=c: _one(step_fn("hardening", "check")(
            c, Path(r[f"layout:{c}"].gds)), "hardening", c), (lay,), [("hardening", c, "-")])
        add(f"kitxor:{c}", lambda r, c=c: _one(step_fn("kitxor", "check")(
            Path(r[f"layout:{c}"].gds), [c]), "kitxor", c), (lay,), [("kitxor", c, "-")])
        if c in view_cells():
            for k in corners:
                add(f"liberty:{c}:{k}", lambda r, c=c, k=k: _one(_lib_compare(
                    c, k, r[f"char:{c}:{k}"]), "liberty", c, k),
                    (f"char:{c}:{k}",), [("liberty", c, k)])
                add(f"sta:{c}:{k}", lambda r, c=c, k=k: _one(_sta(c, k), "sta", c, k), (), [("sta", c, k)])
                add(f"bench_leak:{c}:{k}", lambda r, c=c, k=k: _one(_bench_leak(c, k), "bench_leak", c, k),
                    pex_all, [("bench_leak", c, k)])
        if c in timing_cells():
            for k in corners:
                add(f"arc:{c}:{k}", lambda r, c=c, k=k: _one(_arc(c, k), "arc", c, k),
                    pex_all, [("arc", c, k)])
                for which, gate in (("timing", "bench_tim"), ("capacitance", "bench_cap")):
                    add(f"{gate}:{c}:{k}", lambda r, c=c, k=k, which=which, gate=gate: _one(
                        _bench(c, k, which), gate, c, k), pex_all, [(gate, c, k)])
                add(f"vcompare:{c}:{k}", lambda r, c=c, k=k: _one(_vcompare(c, k), "vcompare", c, k),
                    pex_all, [("vcompare", c, k)])
                add(f"nm:{c}:{k}", lambda r, c=c, k=k: _nm(c, k, root), pex_all, [("nm", c, k)])
                add(f"table:{c}:{k}", lambda r, c=c, k=k: _one(step_fn("table", "gate")(
                    k, "pex", spec.build_dir("table", f"{c}/{k}")), "table", c, k),
                    pex_all + kit_pex, [("table", c, k)])
                # issue 7, layout for speed: the schematic chain's toggle rate (the
                # table's extracted one set against it in the unmet list) and each
                # net's capacitance, extraction against schematic
                add(f"toggle_schematic:{c}:{k}", lambda r, c=c, k=k: _one(step_fn("table", "toggle_gate")(
                    k, "schematic", spec.build_dir("toggle_schematic", f"{c}/{k}")), "toggle_schematic", c, k),
                    (), [("toggle_schematic", c, k)])
                add(f"netcap:{c}:{k}", lambda r, c=c, k=k: _one(step_fn("netcap", "gate")(
                    k, spec.build_dir("netcap", f"{c}/{k}"), cell=c), "netcap", c, k),
                    pex_all, [("netcap", c, k)])
    add(f"drc:{ARRAY}", lambda r: _one(step_fn("drc", "run")(
        Path(r[f"layout:{ARRAY}"]), ARRAY, spec.build_dir("drc", ARRAY)), "drc", ARRAY),
        (f"layout:{ARRAY}",), [("drc", ARRAY, "-")])
    for k in corners:
        add(f"simulate:{k}", lambda r, k=k: _sim(k, root), pex_all,
            [(g, s, k) for g, s in SIM_GATES if s in spec.built_cells()])
    for name, fn, vkeys in proposal_tasks(corners, root):
        add(name, fn, (), vkeys)
    add("sizing:library", lambda r: _one(step_fn("sizing", "choice_gate")(root / "sizing_gate"),
                                         "sizing", "library"), (), [("sizing", "library", "-")])
    return tasks, keys


def proposal_tasks(corners: list[str], root: Path) -> list[tuple]:
    """The committed proposal of every drive the sizing model sizes (spec data
    sizing.drives; spec/proposals.yaml) at each corner: gate 'proposal' on the
    drive's cell (immuneclock/sizing.py gate). Schematic benches only."""
    out = []
    for d in step_fn("sizing", "data")()["drives"]:
        cell = step_fn("sizing", "drive_cell")(d)
        for k in corners:
            out.append((f"proposal:{d}:{k}", lambda r, d=d, k=k, cell=cell: _one(
                step_fn("sizing", "gate")(d, k, root / "proposal"), "proposal", cell, k),
                [("proposal", cell, k)]))
    return out


def rebuild_verdicts(cells: list[str], results: dict[str, Outcome]) -> list[Verdict]:
    """One verdict per cell (and the array): every view rebuilt from source."""
    out = []
    for c in cells + [ARRAY]:
        steps = [n for n in results if n.split(":")[1] == c and n.split(":")[0]
                 in ("layout", "extract-lvs", "extract-pex", "char", "views")]
        bad = [n for n in steps if not results[n].ok]
        if bad:
            out.append(Verdict("rebuild", c, False, "-", f"{bad[0]}: {results[bad[0]].error}"))
        else:
            out.append(Verdict("rebuild", c, True, "-", "rebuilt from source: " + ", ".join(steps)))
    return out


def collect(gate_keys: dict, results: dict[str, Outcome]) -> list[Verdict]:
    verdicts: list[Verdict] = []
    for name, vkeys in gate_keys.items():
        out = results[name]
        if out.ok:
            verdicts.extend(out.value)
            got = {(v.gate, v.subject, v.corner) for v in out.value}
            for g, s, k in vkeys:
                if (g, s, k) not in got:
                    verdicts.append(Verdict(g, s, False, k, f"{name} gave no verdict for it"))
        else:
            for g, s, k in vkeys:
                verdicts.append(Verdict(g, s, False, k, out.error))
    return verdicts


def sort_verdicts(vs: list[Verdict]) -> list[Verdict]:
    cells = spec.built_cells()
    corners = spec.all_corners()

    def key(v: Verdict):
        s = cells.index(v.subject) if v.subject in cells else len(cells)
        g = GATE_ORDER.index(v.gate) if v.gate in GATE_ORDER else len(GATE_ORDER)
        k = corners.index(v.corner) if v.corner in corners else -1
        return (s, v.subject, g, v.gate, k, v.corner)
    return sorted(vs, key=key)


# ---------------------------------------------------------------- commands

_LOG_LOCK = threading.Lock()


def _log(msg: str) -> None:
    """Progress of the steps, on stdout (stderr holds only a command's error line)."""
    with _LOG_LOCK:
        sys.stdout.write(msg + "\n")
        sys.stdout.flush()


def build(cells: list[str] | None = None, jobs: int | None = None, log=_log) -> dict[str, Path]:
    """Every view from source, then install the committed views into cells/.
    Returns {installed path: source}. Raises FlowError (installing nothing) if
    any step failed."""
    jobs = check_jobs(jobs)
    spec.kit_root()
    cells = _cells(cells)
    results = run_tasks(regen_tasks(cells), jobs, log, stop_on_failure=True)
    bad = [n for n, o in results.items() if not o.ok]
    if bad:
        o = results[bad[0]]
        raise FlowError(f"{o.cause}: {o.reason}")
    plan: dict[Path, Path] = {}
    for c in cells:
        for name, src in regenerated_files(c, results).items():
            if not Path(src).is_file():
                raise FlowError(f"regenerated view missing: {src}")
            plan[spec.CELLS / c / name] = Path(src)
    for c in cells:                               # the LEF (and the site LEF) into cells/
        step_fn("layout", "install")(c, lef=Path(results[f"layout:{c}"].value.lef))
    for dst, src in plan.items():
        if dst.name != verilog_name(dst.parent.name):
            install_file(src, dst)
    for dst in [d for d in plan if d.name == verilog_name(d.parent.name)]:
        # the committed model is written from the committed Liberty files (it
        # names the files it was written from)
        c = dst.parent.name
        libs = {k: spec.CELLS / c / liberty_name(c, k) for k in spec.ci_corners()}
        src = Path(step_fn("verilog", "write")(libs, spec.build_dir("views", f"{c}/committed") / verilog_name(c),
                                               cell=c))
        plan[dst] = src
        install_file(src, dst)
    return plan


def install_file(src: Path, dst: Path) -> bool:
    """Copy `src` to `dst` whole (a temporary file renamed into place); a file
    already equal is left untouched. Returns whether it changed."""
    if dst.is_file() and dst.read_bytes() == src.read_bytes():
        return False
    dst.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{dst.name}.", dir=dst.parent)
    os.close(fd)
    try:
        shutil.copyfile(src, tmp)
        os.replace(tmp, dst)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)
    return True


def _cells(cells: list[str] | None) -> list[str]:
    built = spec.built_cells()
    if not cells:
        return built
    for c in cells:
        spec.cell(c)
        if c not in built:
            raise FlowError(f"cell {c} is not built in this release (built: {', '.join(built)})")
    return list(cells)


def signoff(jobs: int | None = None, out_dir: Path = SIGNOFF_DIR, log=_log) -> list[Verdict]:
    """Every gate on every built cell and CI corner; writes out_dir/verdicts.json."""
    jobs = check_jobs(jobs)
    spec.kit_root()
    commit = tools.git_commit(spec.REPO)
    cells = spec.built_cells()
    corners = spec.ci_corners()
    out_dir.mkdir(parents=True, exist_ok=True)
    gates, keys = gate_tasks(cells, corners, spec.BUILD)
    results = run_tasks(regen_tasks(cells) + gates, jobs, log)
    verdicts = sort_verdicts(rebuild_verdicts(cells, results) + collect(keys, results))
    xv, xres = xcheck_verdicts(verdicts, corners, jobs, log)
    verdicts += xv
    results.update(xres)
    dump(verdicts, out_dir / "verdicts.json")
    write_json({"command": "python3 -m immuneclock signoff", "commit": commit,
                "corners": corners, "jobs": jobs}, out_dir / "run.json")
    write_json(task_cpu(results), out_dir / "cpu.json")
    return verdicts


def task_cpu(results: dict[str, Outcome]) -> dict:
    """{task name: {"cpu_s", "wall_s", "ok"}} of a run, for the CI cost table."""
    return {n: {"cpu_s": round(o.cpu_s, 2), "wall_s": round(o.wall_s, 2), "ok": o.ok}
            for n, o in results.items()}


def xcheck_verdicts(verdicts: list[Verdict], corners: list[str], jobs: int = 1,
                    log=None) -> tuple[list[Verdict], dict[str, Outcome]]:
    """The report's figures against their independent benches (immuneclock/report.py),
    one verdict per CI corner when the X1 buffer is built; each corner one flow
    task (xcheck:<cell>:<corner>, its CPU counted like the others'). Returns the
    verdicts and the tasks' outcomes."""
    x1 = "imc_sclbuf_x1"
    if x1 not in spec.built_cells():
        return [], {}
    as_dicts = [v.to_json() for v in verdicts]
    tasks = [Task(f"xcheck:{x1}:{c}", lambda r, c=c: step_fn("report", "crosscheck")(as_dicts, c))
             for c in corners]
    res = run_tasks(tasks, jobs, log)
    out = []
    for c in corners:
        o = res[f"xcheck:{x1}:{c}"]
        if o.ok and isinstance(o.value, Verdict):
            out.append(o.value)
        else:
            why = o.error if not o.ok else f"returned {type(o.value).__name__}, not a Verdict"
            out.append(Verdict("xcheck", x1, False, c, f"could not run: {why}"))
    return out, res


def corners(jobs: int | None = None, out_dir: Path = CORNERS_DIR, log=_log) -> list[Verdict]:
    """The simulation gate and the noise-margin gate of every timing cell (nm) at
    every corner of the spec data, on the parasitic-C netlists (rebuilt from
    source first), and the committed proposals of the sizing model (gate
    'proposal', schematic benches) at the corners outside CI's (signoff judges
    them at CI's); writes out_dir/verdicts.json."""
    jobs = check_jobs(jobs)
    spec.kit_root()
    cells = spec.built_cells()
    out_dir.mkdir(parents=True, exist_ok=True)
    keys: dict = {}
    tasks = regen_tasks(cells, with_array=False, with_views=False)
    pex_all = tuple(f"extract-pex:{c}" for c in cells)
    for k in spec.all_corners():
        tasks.append(Task(f"simulate:{k}", lambda r, k=k: _sim(k, spec.BUILD / "corners"), pex_all))
        keys[f"simulate:{k}"] = [(g, s, k) for g, s in SIM_GATES if s in cells]
        for c in timing_cells():
            tasks.append(Task(f"nm:{c}:{k}", lambda r, c=c, k=k: _nm(c, k, spec.BUILD / "corners"),
                              pex_all))
            keys[f"nm:{c}:{k}"] = [("nm", c, k)]
    # the proposals at the corners signoff does not run (signoff's verdicts stand at the others)
    for name, fn, vkeys in proposal_tasks([k for k in spec.all_corners() if k not in spec.ci_corners()],
                                          spec.BUILD / "corners"):
        tasks.append(Task(name, fn))
        keys[name] = vkeys
    results = run_tasks(tasks, jobs, log)
    verdicts = sort_verdicts(collect(keys, results))
    dump(verdicts, out_dir / "verdicts.json")
    write_json(task_cpu(results), out_dir / "cpu.json")
    return verdicts


def ci_time(start_epoch: float, now: float | None = None, out_dir: Path = spec.BUILD / "ci",
            cost: dict | None = None) -> Verdict:
    """Section 8, "CI ends within 60 minutes on a machine of 2 cores": the time
    from `start_epoch` to now on this machine, and this run's estimate on the
    CI machine's cores (`cost`, the record of `python3 -m immuneclock cost`,
    build/ci/cost.json: the flow's CPU seconds shared by the cores plus the
    tests' on one core), each against the spec data's ci_minutes. A missing
    estimate fails."""
    limit = spec.limits().get("ci_minutes")
    if not isinstance(limit, (int, float)) or limit <= 0:
        raise FlowError("spec data limits.ci_minutes missing or not a positive number")
    now = time.time() if now is None else now
    minutes = (now - float(start_epoch)) / 60.0
    if minutes < 0:
        raise FlowError(f"start time lies {-minutes:.1f} minutes in the future")
    if cost is None:
        p = out_dir / "cost.json"
        try:
            cost = json.loads(p.read_text())
        except (OSError, ValueError) as e:
            raise FlowError(f"no CI cost record {p} (run: python3 -m immuneclock cost): {e}") from e
    est, cores = cost.get("minutes_now") if isinstance(cost, dict) else None, \
        cost.get("cores") if isinstance(cost, dict) else None
    if isinstance(est, bool) or not isinstance(est, (int, float)) or not est >= 0 \
            or not isinstance(cores, int):
        raise FlowError(f"CI cost record has no estimate: {cost!r}")
    ok_wall, ok_est = minutes <= limit, est <= limit
    v = Verdict("ci_time", "library", ok_wall and ok_est, "-",
                f"{minutes:.1f} min up to the unmet list on {os.cpu_count()} cores "
                f"({'within' if ok_wall else 'past'} ci_minutes {limit}); estimated {est:.1f} min on "
                f"{cores} cores ({'within' if ok_est else 'past'})",
                {"minutes": round(minutes, 2), "estimate_minutes": round(est, 2),
                 "estimate_cores": cores, "limit": limit})
    out_dir.mkdir(parents=True, exist_ok=True)
    dump([v], out_dir / "verdicts.json")
    return v


def write_json(obj, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(obj, indent=1))
