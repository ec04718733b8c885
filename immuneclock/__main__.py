"""python3 -m immuneclock <command> [args]

Commands (immuneclock library specification, section 8 for the gates):
  build [CELL ...]        every view from source, then install the committed views
  signoff                 every gate on every built cell and CI corner (exit 1 on a failure)
  corners                 the simulation and noise-margin gates at all five corners
  unmet                   the unmet list: what the specification asks that is not built or met
  cells                   the built cells, one a line
  layout CELL | array     one step of the flow, into build/<step>/<cell>/
  drc CELL|imc_array, lefcheck CELL, extract CELL [--mode lvs|pex], lvs CELL,
  hardening CELL, kitxor CELL, simulate CELL CORNER [--source schematic|pex],
  ci-time START           the 'CI ends within 60 minutes' verdict since epoch START
  cost                    CPU seconds per cell and step, the tests' CPU, and CI's time
                          projected on 2 cores (section 8)
  sizing [DRIVE ...] [--write]  the sizing model sizes each drive (section 5) and its
                          schematic chain is simulated at all five corners; --write
                          records the proposals in spec/proposals.yaml
  model                   the sizing model against the extracted simulation: every built
                          buffer and corner, the error printed, never gated (section 5);
                          writes build/model/model.json
  report [--check]        write docs/report.md from build/signoff; --check: compare the
                          committed one with it (exit 1 on a difference)

Bad input (an unknown cell or corner, a missing kit path, a step that cannot run)
prints one line 'immuneclock: error: ...' and exits 2; nothing under cells/ changes.
A gate that fails exits 1.
"""
from __future__ import annotations

import argparse
import sys
import traceback
from pathlib import Path

from . import flow, spec
from .spec import FlowError
from .verdict import Verdict

PROG = "immuneclock"


class BadInput(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):          # one line, exit 2 (argparse prints usage too)
        raise BadInput(message)


def _verdicts(vs: list[Verdict]) -> int:
    for v in vs:
        print(v.line(), flush=True)
    bad = sum(1 for v in vs if not v.ok)
    return 1 if bad or not vs else 0


def _layout_result(cell: str):
    """The layout step's outputs in build/layout/<cell>/ (the layout command makes them)."""
    d = spec.BUILD / "layout" / cell
    gds, lef = d / f"{cell}.gds", d / f"{cell}.lef"
    if not gds.is_file():
        raise FlowError(f"layout missing: {gds} (run: python3 -m {PROG} layout {cell})")
    return gds, lef


def _built(cell: str) -> str:
    spec.cell(cell)
    if cell not in spec.built_cells():
        raise FlowError(f"cell {cell} is not built in this release (built: {', '.join(spec.built_cells())})")
    return cell


def cmd_build(a) -> int:
    plan = flow.build(a.cells or None, a.jobs)
    for dst in plan:
        print(f"installed {dst.relative_to(spec.REPO)}")
    print(f"build: {len(plan)} views installed from source")
    return 0


def cmd_signoff(a) -> int:
    vs = flow.signoff(a.jobs)
    rc = _verdicts(vs)
    bad = sum(1 for v in vs if not v.ok)
    print(f"signoff: {len(vs)} verdicts, {bad} failed ({flow.SIGNOFF_DIR.relative_to(spec.REPO)}/verdicts.json)")
    return rc


def cmd_corners(a) -> int:
    vs = flow.corners(a.jobs)
    rc = _verdicts(vs)
    bad = sum(1 for v in vs if not v.ok)
    print(f"corners: {len(vs)} verdicts, {bad} failed ({flow.CORNERS_DIR.relative_to(spec.REPO)}/verdicts.json)")
    try:
        from . import simulate
        print(simulate.report(vs))
    except Exception as exc:  # the table is a report, the verdicts above decide
        print(f"corners: no table ({flow.one_line(exc)})")
    return rc


def cmd_unmet(a) -> int:
    from . import unmet
    kw = {}
    if a.coverage:
        kw["coverage"] = Path(a.coverage)
    if a.verdicts:
        kw["verdict_files"] = [Path(p) for p in a.verdicts]
    if a.junit:
        kw["junit"] = Path(a.junit)
    if a.misses:
        kw["misses"] = Path(a.misses)
    for line in unmet.report(**kw).lines():
        print(line)
    return 0


def cmd_cells(a) -> int:
    for c in spec.built_cells():
        print(c)
    return 0


def cmd_layout(a) -> int:
    _built(a.cell)
    spec.kit_root()
    res = flow._layout(a.cell)
    print(f"layout {a.cell}: {res.gds} {res.lef}")
    return 0


def cmd_array(a) -> int:
    spec.kit_root()
    print(f"layout {flow.ARRAY}: {flow._array()}")
    return 0


def cmd_drc(a) -> int:
    spec.kit_root()
    if a.cell == flow.ARRAY:
        gds = spec.BUILD / "layout" / flow.ARRAY / f"{flow.ARRAY}.gds"
        if not gds.is_file():
            raise FlowError(f"layout missing: {gds} (run: python3 -m {PROG} array)")
    else:
        gds, _ = _layout_result(_built(a.cell))
    v = flow.step_fn("drc", "run")(gds, a.cell, spec.build_dir("drc", a.cell))
    return _verdicts(flow._one(v, "drc", a.cell))


def cmd_lefcheck(a) -> int:
    spec.kit_root()
    gds, lef = _layout_result(_built(a.cell))
    v = flow.step_fn("lefcheck", "check")(a.cell, lef, gds)
    return _verdicts(flow._one(v, "lefcheck", a.cell))


def cmd_extract(a) -> int:
    spec.kit_root()
    gds, _ = _layout_result(_built(a.cell))
    for mode in (["lvs", "pex"] if a.mode == "both" else [a.mode]):
        print(f"extract {a.cell} {mode}: {flow._extract(a.cell, gds, mode)}")
    return 0


def cmd_lvs(a) -> int:
    spec.kit_root()
    _built(a.cell)
    net = spec.BUILD / "extract" / a.cell / f"{a.cell}.lvs.spice"
    if not net.is_file():
        raise FlowError(f"extraction missing: {net} (run: python3 -m {PROG} extract {a.cell} --mode lvs)")
    v = flow.step_fn("lvs", "run")(a.cell, net, spec.CELLS / a.cell / f"{a.cell}.spice",
                                   spec.build_dir("lvs", a.cell))
    return _verdicts(flow._one(v, "lvs", a.cell))


def cmd_hardening(a) -> int:
    spec.kit_root()
    gds, _ = _layout_result(_built(a.cell))
    return _verdicts(flow._one(flow.step_fn("hardening", "check")(a.cell, gds), "hardening", a.cell))


def cmd_kitxor(a) -> int:
    spec.kit_root()
    gds, _ = _layout_result(_built(a.cell))
    return _verdicts(flow._one(flow.step_fn("kitxor", "check")(gds, [a.cell]), "kitxor", a.cell))


def cmd_simulate(a) -> int:
    _built(a.cell)
    spec.corner(a.corner)
    spec.kit_root()
    vs = flow.step_fn("simulate", "gate")(a.corner, a.source,
                                          spec.BUILD / "simulate" / f"{a.source}_{a.corner}")
    mine = [v for v in vs if v.subject == a.cell]
    if not mine:
        raise FlowError(f"the simulation gate gave no verdict for {a.cell} at {a.corner}")
    return _verdicts(mine)


def cmd_ci_time(a) -> int:
    return _verdicts([flow.ci_time(a.start)])


def cmd_cost(a) -> int:
    from . import cost
    return cost.main([])


def cmd_sizing(a) -> int:
    from . import sizing
    from . import tools
    drives = a.drives or list(sizing.data()["drives"])
    commit = tools.git_commit(spec.REPO)
    props = sizing.run(drives, spec.BUILD / "sizing", a.jobs or 1)
    print(sizing.text(props))
    if a.write:
        print(f"written {sizing.write(props, commit).relative_to(spec.REPO)}")
    return 0


def cmd_model(a) -> int:
    from . import modelcheck
    kw = {}
    for name, arg in (("signoff_dir", a.signoff), ("corners_dir", a.corners_dir), ("out_dir", a.out),
                      ("extract_dir", a.extract)):
        if arg:
            kw[name] = Path(arg)
    doc = modelcheck.run(a.corner or None, **kw)
    print(f"Model against extraction. {modelcheck.header(doc)}")
    print()
    print("\n".join(modelcheck.notes()))
    print()
    print(modelcheck.text(doc["rows"], doc["not_simulated"]), end="")
    out = Path(kw.get("out_dir", modelcheck.OUT_DIR)) / "model.json"
    print(f"model: wrote {out}")
    return 0


def cmd_report(a) -> int:
    from . import report
    return report.main(["--check"] if a.check else [])


def parser() -> Parser:
    p = Parser(prog=f"python3 -m {PROG}", formatter_class=argparse.RawDescriptionHelpFormatter,
               description="The immuneclock flow: build, sign-off gates, the unmet list.",
               epilog=__doc__.split("\n", 2)[2])
    sub = p.add_subparsers(dest="command", metavar="command", parser_class=Parser)
    sub.required = True

    def jobs(sp):
        sp.add_argument("-j", "--jobs", type=int, default=None,
                        help=f"parallel steps (default {flow.default_jobs()}, at most the number of cores)")

    sp = sub.add_parser("build", help="every view from source; install the committed views")
    sp.add_argument("cells", nargs="*", metavar="CELL")
    jobs(sp)
    sp.set_defaults(fn=cmd_build)
    sp = sub.add_parser("signoff", help="every gate on every built cell and CI corner")
    jobs(sp)
    sp.set_defaults(fn=cmd_signoff)
    sp = sub.add_parser("corners", help="the simulation and noise-margin gates at all five corners")
    jobs(sp)
    sp.set_defaults(fn=cmd_corners)
    sp = sub.add_parser("unmet", help="the unmet list")
    sp.add_argument("--coverage")
    sp.add_argument("--verdicts", action="append", help="a verdicts.json (repeatable)")
    sp.add_argument("--junit")
    sp.add_argument("--misses")
    sp.set_defaults(fn=cmd_unmet)
    sp = sub.add_parser("cells", help="the built cells")
    sp.set_defaults(fn=cmd_cells)
    for name, fn in (("layout", cmd_layout), ("drc", cmd_drc), ("lefcheck", cmd_lefcheck),
                     ("lvs", cmd_lvs), ("hardening", cmd_hardening), ("kitxor", cmd_kitxor)):
        sp = sub.add_parser(name, help=f"the {name} step on one cell")
        sp.add_argument("cell", metavar="CELL")
        sp.set_defaults(fn=fn)
    sp = sub.add_parser("array", help="the abutment array's layout: the built cells abutting "
                                     "and among the kit's cells")
    sp.set_defaults(fn=cmd_array)
    sp = sub.add_parser("extract", help="Magic's extraction of one cell")
    sp.add_argument("cell", metavar="CELL")
    sp.add_argument("--mode", choices=("lvs", "pex", "both"), default="both")
    sp.set_defaults(fn=cmd_extract)
    sp = sub.add_parser("simulate", help="the simulation gate's verdicts of one cell at one corner")
    sp.add_argument("cell", metavar="CELL")
    sp.add_argument("corner", metavar="CORNER")
    sp.add_argument("--source", choices=("schematic", "pex"), default="pex")
    sp.set_defaults(fn=cmd_simulate)
    sp = sub.add_parser("model", help="the sizing model against the extracted simulation (printed, "
                                      "never gated)")
    sp.add_argument("--corner", action="append", metavar="CORNER",
                    help="a corner of the spec data (repeatable; default: every corner)")
    sp.add_argument("--signoff", metavar="DIR", help="the signoff run's folder (default build/signoff)")
    sp.add_argument("--corners-dir", metavar="DIR", help="the corners run's folder (default build/corners)")
    sp.add_argument("--extract", metavar="DIR", help="the extractions (default build/extract)")
    sp.add_argument("--out", metavar="DIR", help="where model.json and the decks go (default build/model)")
    sp.set_defaults(fn=cmd_model)
    sp = sub.add_parser("report", help="write docs/report.md from the last signoff's verdicts")
    sp.add_argument("--check", action="store_true",
                    help="compare the committed docs/report.md with the regenerated one (exit 1 "
                         "on a difference, the first one printed)")
    sp.set_defaults(fn=cmd_report)
    sp = sub.add_parser("sizing", help="the sizing model sizes the drives; their schematic chains simulated")
    sp.add_argument("drives", nargs="*", help="drives of spec data sizing.drives (default: all)")
    sp.add_argument("--write", action="store_true", help="write spec/proposals.yaml")
    sp.add_argument("-j", "--jobs", type=int, default=None)
    sp.set_defaults(fn=cmd_sizing)
    sp = sub.add_parser("cost", help="CPU seconds per cell and step; CI's time projected on 2 cores")
    sp.set_defaults(fn=cmd_cost)
    sp = sub.add_parser("ci-time", help="the CI time verdict since an epoch time")
    sp.add_argument("start", type=float)
    sp.set_defaults(fn=cmd_ci_time)
    return p


def main(argv: list[str] | None = None) -> int:
    try:
        a = parser().parse_args(argv)
        return a.fn(a)
    except (FlowError, BadInput) as exc:
        msg = " ".join(str(exc).split())
    except KeyboardInterrupt:
        msg = "interrupted"
    except Exception as exc:  # a bug: still one line, the traceback kept in build/
        trace = spec.BUILD / "flow" / "traceback.txt"
        try:
            trace.parent.mkdir(parents=True, exist_ok=True)
            trace.write_text(traceback.format_exc())
            where = f" (traceback: {trace})"
        except OSError:
            where = ""
        msg = f"internal error {flow.one_line(exc)}{where}"
    print(f"{PROG}: error: {msg}", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
