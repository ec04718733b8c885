"""The LVS gate: netgen with the kit's set-up, plus the port-order check.

`run(cell, layout_netlist, schematic, run_dir)` runs

    netgen -batch lvs "<layout> <cell>" "<schematic> <cell>" \
        $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl <report> -json

and returns one Verdict (gate "lvs"). Netgen exits 0 on every outcome, so the
verdict is read from its files, and both must agree:
- the report (`parse_report`): the last "Final result:" line reads "Circuits
  match uniquely." and no "Property errors were found." follows it; no line of
  the report shows a mismatch (mismatch marks, unmatched nets or pins, property
  errors) and the cell's own comparison is present;
- the JSON (`parse_json`): the cell's comparison is there, with no badnets, no
  badelements, no property errors, no "(no matching pin)", and equal device
  and net counts on both sides.
An empty or truncated report, a missing file, a crash, an unknown cell or an
unparsed result is a failure, never a pass.

What the kit's netgen set-up does (read from the set-up file; see also the
extraction module's docstring):
- sg13_lv_nmos/sg13_lv_pmos: source and drain permutable; parallel devices with
  equal L merge with their W added (one extracted card per finger against one
  schematic card with the total W); W and L compared with a tolerance of 0.01 as
  2|a-b|/(a+b) (the spec data's lvs_tolerance); ng, as, ad, ps, pd deleted from
  the compare (so the schematic's ng is ignored; its W is the total W).
- ptap1/ntap1: permutable ends, merged in series and in parallel, W and L at
  0.01, bulk deleted. Magic's extraction of these cells holds no ptap1/ntap1
  card (ties are connections there), so the schematics hold none either.

Port-order check (`port_order`): netgen compares a flat cell's ports by name, so
two ports swapped in a .subckt line pass netgen; a netlist used by position (a
bench, a parent cell, the Liberty pin order) then wires them wrongly. The check
reads the ordered port list of the cell's .subckt line in the schematic and in
the extracted netlist and requires both to equal the spec data's port list. The
extraction numbers the layout's ports from the spec data by name (a missing
port stops it), so its list equals the spec's unless the extracted file was
changed; a label swap in the layout shows in netgen's compare, where the
labelled nets no longer fit the schematic's."""
from __future__ import annotations

import json
import re
import time
from pathlib import Path

from . import netlist, spec, tools
from .spec import FlowError
from .verdict import Verdict

SETUP = "libs.tech/netgen/ihp-sg13g2_setup.tcl"
PASS_TEXT = "Circuits match uniquely."
# Lines that show a mismatch wherever they stand in a report.
_BAD_MARKS = ("**Mismatch**", "(no matching pin)", "(no matching net)", "(no matching element)",
              "Netlists do not match", "Property errors were found", "with property errors",
              "failed pin matching", "Cells have no pins in common")


def parse_report(text: str, cell: str | None = None) -> tuple[bool, str]:
    """(ok, reason) from netgen's text report."""
    if text is None or not text.strip():
        return False, "empty report"
    lines = text.splitlines()
    finals = [i for i, ln in enumerate(lines) if ln.strip().startswith("Final result:")]
    if not finals:
        return False, "no 'Final result:' line (no verdict; truncated or crashed run)"
    last = finals[-1]
    verdict = lines[last].strip()[len("Final result:"):].strip()
    after = "\n".join(lines[last + 1:])
    if verdict != PASS_TEXT:
        return False, f"netgen final result: {verdict or '(empty)'}"
    if "Property errors were found." in after:
        return False, "netgen: property errors were found (W or L outside the set-up's tolerance)"
    for ln in lines:
        for mark in _BAD_MARKS:
            if mark in ln:
                return False, f"netgen report line shows a mismatch: {ln.strip()[:120]}"
    if cell is not None:
        pat = re.compile(r"^Circuit 1:\s*" + re.escape(cell) + r"\s*\|Circuit 2:\s*"
                         + re.escape(cell) + r"\s*$")
        if not any(pat.match(ln.strip()) for ln in lines):
            return False, f"no comparison of cell {cell} in the report"
        if "Netlists match uniquely." not in text:
            return False, "no 'Netlists match uniquely.' for the cells compared"
    return True, "netgen: circuits match uniquely, no property errors"


def parse_json(text: str, cell: str) -> tuple[bool, str, dict]:
    """(ok, reason, figures) from netgen's -json output."""
    if text is None or not text.strip():
        return False, "empty JSON", {}
    try:
        data = json.loads(text)
    except json.JSONDecodeError as exc:
        return False, f"JSON unreadable: {exc}", {}
    if not isinstance(data, list) or not data or not all(isinstance(d, dict) for d in data):
        return False, "JSON is not a list of comparisons", {}
    top = [d for d in data if d.get("name") == [cell, cell]]
    if len(top) != 1:
        return False, f"JSON holds {len(top)} comparisons of {cell} (want 1)", {}
    for d in data:
        what = "/".join(d.get("name", ["(device class)"]))
        for key in ("badnets", "badelements"):
            if d.get(key):
                return False, f"JSON {what}: {len(d[key])} {key}", {}
        if d.get("properties"):
            return False, f"JSON {what}: {len(d['properties'])} property errors", {}
        pins = d.get("pins", [])
        if "(no matching pin)" in json.dumps(pins):
            return False, f"JSON {what}: a pin has no matching pin", {}
    t = top[0]
    for key in ("devices", "nets", "badnets", "badelements", "pins"):
        if key not in t:
            return False, f"JSON comparison of {cell} has no '{key}'", {}
    dev, nets, pins = t["devices"], t["nets"], t["pins"]
    if not (isinstance(dev, list) and len(dev) == 2 and isinstance(nets, list) and len(nets) == 2
            and isinstance(pins, list) and len(pins) == 2):
        return False, f"JSON comparison of {cell} is not two-sided", {}
    if sorted(map(tuple, dev[0])) != sorted(map(tuple, dev[1])):
        return False, f"JSON devices differ: {dev[0]} vs {dev[1]}", {}
    if nets[0] != nets[1]:
        return False, f"JSON nets differ: {nets[0]} vs {nets[1]}", {}
    if sorted(pins[0]) != sorted(pins[1]):
        return False, f"JSON pins differ: {pins[0]} vs {pins[1]}", {}
    figures = {"devices": {str(k): int(n) for k, n in dev[0]}, "nets": int(nets[0])}
    return True, "netgen JSON: no bad nets, elements, properties or pins", figures


def port_order(cell: str, layout_netlist: Path, schematic: Path) -> tuple[bool, str]:
    """Ordered .subckt ports of the schematic and of the extracted netlist against
    the spec data's order."""
    want = [p["name"] for p in spec.cell(cell)["ports"]]
    problems = []
    for side, path in (("schematic", schematic), ("layout", layout_netlist)):
        got = netlist.subckt(Path(path), cell).ports
        if got != want:
            diff = [f"{i + 1}:{g}" for i, g in enumerate(got) if i >= len(want) or g != want[i]]
            diff += [f"{i + 1}:(none)" for i in range(len(got), len(want))]
            problems.append(f"{side} .subckt ports '{' '.join(got)}' differ from the spec order "
                            f"'{' '.join(want)}' at {', '.join(diff)}")
    if problems:
        return False, "; ".join(problems)
    return True, "ports in the spec order on both sides"


def netgen_cmd(cell: str, layout_netlist: Path, schematic: Path, report: Path) -> list[str]:
    setup = spec.kit_file(SETUP)
    return ["netgen", "-batch", "lvs", f"{Path(layout_netlist).resolve()} {cell}",
            f"{Path(schematic).resolve()} {cell}", str(setup), str(report), "-json"]


def run(cell: str, layout_netlist: Path, schematic: Path, run_dir: Path) -> Verdict:
    """LVS of one cell: netgen's verdict (report and JSON) and the port order."""
    try:
        return _run(cell, Path(layout_netlist), Path(schematic), Path(run_dir))
    except FlowError as exc:
        return Verdict("lvs", cell, False, detail=f"could not decide: {exc}")


def _run(cell: str, layout_netlist: Path, schematic: Path, run_dir: Path) -> Verdict:
    spec.cell(cell)
    for what, p in (("extracted netlist", layout_netlist), ("schematic", schematic)):
        if not p.is_file():
            raise FlowError(f"{what} missing: {p}")
        if p.suffix.lower() == ".cdl":
            raise FlowError(f"{what} {p} ends .cdl, which netgen refuses; name it .spice")
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir.resolve() / f"{cell}.lvs.out"
    jreport = report.with_suffix(".json")
    for old in (report, jreport):
        old.unlink(missing_ok=True)
    ports_ok, ports_why = port_order(cell, layout_netlist, schematic)
    t0 = time.monotonic()
    cp = tools.run(netgen_cmd(cell, layout_netlist, schematic, report), run_dir,
                   log=run_dir / f"{cell}.netgen.log")
    seconds = round(time.monotonic() - t0, 2)
    if not report.is_file():
        tail = (cp.stdout + cp.stderr).strip().splitlines()[-2:]
        raise FlowError(f"netgen wrote no report {report.name}: {' | '.join(tail)}")
    if not jreport.is_file():
        raise FlowError(f"netgen wrote no JSON {jreport.name}")
    rep_ok, rep_why = parse_report(report.read_text(errors="replace"), cell)
    js_ok, js_why, figures = parse_json(jreport.read_text(errors="replace"), cell)
    figures.update({"netgen_s": seconds, "report": str(report)})
    ok, detail = combine((rep_ok, rep_why), (js_ok, js_why), (ports_ok, ports_why))
    return Verdict("lvs", cell, ok, detail=detail, figures=figures)


def combine(report: tuple[bool, str], js: tuple[bool, str], ports: tuple[bool, str]) -> tuple[bool, str]:
    """The gate passes only if netgen's report, its JSON and the port order all pass."""
    parts = (report, js, ports)
    if all(ok for ok, _ in parts):
        return True, f"{report[1]}; {ports[1]}"
    detail = "; ".join(why for ok, why in parts if not ok)
    if report[0] != js[0]:
        detail = f"netgen report and JSON disagree ({report[1]} / {js[1]}); " + detail
    return False, detail


def check_cell(cell: str, gds: Path | None = None) -> Verdict:
    """Magic's LVS extraction of the cell's GDS (default build/layout/<cell>/<cell>.gds)
    into build/extract/<cell>/, then the gate into build/lvs/<cell>/."""
    from . import extract
    try:
        spec.cell(cell)
        g = Path(gds) if gds else spec.BUILD / "layout" / cell / f"{cell}.gds"
        net = extract.extract(g, cell, spec.build_dir("extract", cell), "lvs")
    except FlowError as exc:
        return Verdict("lvs", cell, False, detail=f"could not decide: {exc}")
    return run(cell, net, spec.cell_dir(cell) / f"{cell}.spice", spec.build_dir("lvs", cell))


def main(argv: list[str] | None = None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python3 -m immuneclock.lvs",
                                 description="Magic extraction and the LVS gate of built cells.")
    ap.add_argument("cells", nargs="*", help="cells (default: every built cell)")
    ap.add_argument("--gds", type=Path, help="GDS to read (one cell only)")
    a = ap.parse_args(argv)
    cells = a.cells or spec.built_cells()
    if a.gds and len(cells) != 1:
        ap.error("--gds needs exactly one cell")
    ok = True
    for c in cells:
        v = check_cell(c, a.gds)
        print(v.line())
        ok &= v.ok
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
