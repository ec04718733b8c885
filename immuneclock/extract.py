"""Magic extraction of a cell's GDS: the LVS netlist and the parasitic-C netlist.

`extract(gds, cell, out_dir, mode)` reads the GDS in Magic batch (`gds read`,
`load <cell>`), makes the spec data's ports the cell's ports in the spec's order
(`port <name> index N`), runs `extract all` and writes one SPICE netlist:

- mode "lvs": `ext2spice lvs; ext2spice` -> <cell>.lvs.spice, for netgen.
- mode "pex": `ext2spice cthresh 0`, flat, as a .subckt -> <cell>.pex.spice
  (or <cell>.pex.<variant>.spice, see below), for ngspice with the kit's models.

What Magic's extraction of the kit holds (its extraction styles ngspice(),
ngspice(hrhc), ngspice(lrlc), ... in the kit's Magic technology):
- Devices: sg13_lv_nmos and sg13_lv_pmos as X-cards (the style's msubcircuit
  devices) with w, l, ad, as, pd, ps: one device per finger, no ng and no m.
  These cards call the kit's model subcircuits, so the netlist simulates in
  ngspice with cornerMOSlv.lib as it is.
- Ties: an Activ/pSD tie outside NWell reads from GDS as a substrate contact and
  an Activ/nSD tie in NWell as a well contact; both only connect (the bulk node
  joins the rail through them). ptap1/ntap1 devices are extracted only in the
  style's (lvs) variant and only from ties marked as isolated (SUBCUT, DNWell),
  which these cells do not have, so neither netlist holds a ptap1 or ntap1 card
  and the schematics hold none. A cell without its tie has its bulk on a
  separate net ("sub" or a well net), which LVS reports.
- Parasitics (mode "pex" only): capacitance alone, no resistance (`extresist` is
  not run). Area, perimeter (fringe) and sidewall coupling capacitance within
  the style's halo; `ext2spice cthresh 0` keeps every capacitor however small
  (the coupling threshold is 0 fF). Capacitance to the substrate ends on the
  substrate node, which is VSS through the ptap ties.
- The corner-RC pairs of the spec data (corner_rc) name the style of each device
  corner: ngspice() (nominal C) is written to <cell>.pex.spice, a variant such as
  ngspice(hrhc) (high C) to <cell>.pex.hrhc.spice; `extract(..., corner=...)`
  picks the corner's style.

Each netlist is checked after writing, and any failure raises FlowError: the
.subckt exists, its ports are the spec data's ports in the spec's order, every
element is a MOS card of the spec data's devices (plus capacitors in mode "pex"),
and the MOS count per model equals the spec data's finger count (sum of nf).
A kit cell the library is compared with (immuneclock.kitcell) is extracted by
the same script, with its ports and its netlist check given by the caller.

Ports: a GDS holds labels and pin shapes, no port list; Magic decides which
labels are ports, and their numbers, from the order of the records, so the same
layout rewritten by KLayout reads differently (a plain Metal1 net label such as
"tail" then comes back as port 0). The extraction therefore takes the ports from
the spec data: each spec port must be a port label of the cell (else FlowError),
numbered in the spec's order; any other label Magic read as a port is kept as a
plain label (`port remove`; its net keeps the name; listed in the log as
IMC_PORTS_DEMOTED). Whether the LEF has extra pins is the LEF check's matter.

Magic traps handled here: Magic exits 0 on a Tcl error (the script is wrapped in
catch and `quit 1`, and prints a completion marker that is required); `extract
path` elsewhere than the working folder makes ext2spice write nothing without an
error (Magic runs in a work folder next to the output); `port <name> index` on a
name that is no port does nothing (the script checks the names first); an old
netlist is removed before the run so that it cannot be read as a new one."""
from __future__ import annotations

import re
import time
from collections import Counter
from pathlib import Path
from typing import Callable

from . import netlist, spec, spice, tools
from .spec import FlowError

MODES = ("lvs", "pex")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
NOMINAL_STYLE = "ngspice()"
DONE_MARK = "IMC_EXTRACT_DONE"


def style_of(corner: str | None) -> str:
    """Magic extraction style for a device corner (spec data corner_rc)."""
    if corner is None:
        return NOMINAL_STYLE
    style = spec.rc_style(corner)
    if not re.fullmatch(r"ngspice\((|[a-z]+)\)", style):
        raise FlowError(f"unknown extraction style {style!r} for corner {corner}")
    return style


def out_name(cell: str, mode: str, corner: str | None = None) -> str:
    if mode == "lvs":
        if corner is not None:
            raise FlowError("the LVS netlist has one style (ngspice()); no corner applies")
        return f"{cell}.lvs.spice"
    if mode == "pex":
        style_of(corner)
        return spice.pex_name(cell, corner)
    raise FlowError(f"unknown extraction mode '{mode}' (known: {', '.join(MODES)})")


def _tcl_word(s: str) -> str:
    if not re.fullmatch(r"[A-Za-z0-9_./+\-()]+", s):
        raise FlowError(f"name not allowed in a Magic script: {s!r}")
    return "{" + s + "}"


def script(gds: Path, cell: str, ports: list[str], mode: str, style: str, out: Path) -> str:
    """The Magic batch script (Tcl) for one extraction."""
    plist = " ".join(_tcl_word(p) for p in ports)
    if mode == "lvs":
        spice = ["ext2spice lvs"]
    else:
        spice = ["ext2spice format ngspice", "ext2spice cthresh 0",
                 "ext2spice rthresh infinite", "ext2spice hierarchy off",
                 "ext2spice subcircuit top on"]
    body = "\n".join([
        f"gds read {_tcl_word(str(gds))}",
        f"set cell {_tcl_word(cell)}",
        "if {[lsearch -exact [cellname list allcells] $cell] < 0} {",
        "    error \"cell $cell is not in the GDS (cells: [cellname list allcells])\"}",
        "load $cell",
        "select top cell",
        "box 0 0 0 0",
        "# ports as read from the GDS",
        "set idx {}; set names {}",
        "set p [port first]",
        "while {$p >= 0} { lappend idx $p; lappend names [port $p name]; set p [port $p next] }",
        "puts \"IMC_PORTS_READ: $names\"",
        f"set order [list {plist}]",
        "foreach n $order { if {[lsearch -exact $names $n] < 0} {",
        "    error \"port $n of the spec data is not a port of $cell (ports: $names)\"} }",
        "# move every port out of the way, then number the spec's ports 1..N",
        "set off 1000; foreach p $idx { if {$p + 1000 > $off} { set off [expr {$p + 1000}] } }",
        "foreach p $idx { port $p index [expr {$p + $off}] }",
        "# a port that is no port of the spec data stays a plain label (its net keeps the name)",
        "set extra {}",
        "foreach n $names { if {[lsearch -exact $order $n] < 0 && [lsearch -exact $extra $n] < 0} {",
        "    lappend extra $n } }",
        "foreach n $extra { port $n remove }",
        "puts \"IMC_PORTS_DEMOTED: $extra\"",
        "set i 0; foreach n $order { port $n index [incr i] }",
        f"extract style {style}",
        "extract all",
        *spice,
        f"ext2spice -o {_tcl_word(str(out))}",
        f"puts \"{DONE_MARK}\"",
    ])
    return ("if {[catch {\n" + body + "\n} err]} {\n"
            "    puts stderr \"IMC_EXTRACT_ERROR: $err\"\n    quit 1 -noprompt\n}\n"
            "quit -noprompt\n")


def pex_styles() -> list[str]:
    """Every style the corner-RC pairs name, the nominal ngspice() first."""
    styles = [NOMINAL_STYLE]
    for corner in spec.all_corners():
        st = style_of(corner)
        if st not in styles:
            styles.append(st)
    return styles


def style_name(cell: str, style: str) -> str:
    """File name of the pex netlist in `style`: <cell>.pex.spice for ngspice(),
    <cell>.pex.<variant>.spice for ngspice(<variant>) (spice.pex_name by corner)."""
    variant = style[len("ngspice("):-1]
    return f"{cell}.pex.{variant}.spice" if variant else f"{cell}.pex.spice"


def extract(gds: Path, cell: str, out_dir: Path | None = None, mode: str = "lvs",
            corner: str | None = None, *, ports: list[str] | None = None,
            check: Callable[[Path, str], list[str]] | None = None) -> Path:
    """Extract `cell` from `gds`; return the checked netlist (see module docstring).

    mode "lvs": <cell>.lvs.spice. mode "pex" with a corner: the netlist of that
    corner's style; without one: the netlists of every style the corner-RC pairs
    name (ngspice() and each variant), returning the nominal <cell>.pex.spice.
    out_dir defaults to build/extract/<cell>/.

    ports and check: for a cell that is none of the library's (a kit cell the
    library is compared with, immuneclock.kitcell), its ports in order and the
    check of its netlist, check(path, mode) -> problems (empty: it passes); a
    library cell's come from the spec data (check_netlist)."""
    if ports is None:
        c = spec.cell(cell)
        if "ports" not in c or "devices" not in c:
            raise FlowError(f"cell {cell} has no ports/devices in the spec data (not built)")
        ports = [p["name"] for p in c["ports"]]
        def check(path: Path, mode: str, cell: str = cell) -> list[str]:
            return check_netlist(path, cell, mode)
    elif check is None or not ports:
        raise FlowError(f"{cell}: ports given without a netlist check (or no ports)")
    if mode not in MODES:
        raise FlowError(f"unknown extraction mode '{mode}' (known: {', '.join(MODES)})")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise FlowError(f"GDS missing: {gds}")
    out_dir = Path(out_dir) if out_dir is not None else spec.build_dir("extract", cell)
    out_dir = out_dir.resolve()
    if mode == "lvs":
        return _extract_one(gds, cell, out_dir, "lvs", NOMINAL_STYLE, out_name(cell, "lvs"), ports, check)
    if corner is not None:
        return _extract_one(gds, cell, out_dir, "pex", style_of(corner), out_name(cell, "pex", corner),
                            ports, check)
    nominal = None
    for st in pex_styles():
        p = _extract_one(gds, cell, out_dir, "pex", st, style_name(cell, st), ports, check)
        nominal = nominal or p
    return nominal


def _extract_one(gds: Path, cell: str, out_dir: Path, mode: str, style: str, name: str,
                 ports: list[str], check: Callable[[Path, str], list[str]]) -> Path:
    out = out_dir / name
    work = out_dir / (name[:-len(".spice")] + ".work")
    work.mkdir(parents=True, exist_ok=True)
    for old in [out, *work.glob("*.ext")]:
        old.unlink(missing_ok=True)
    tcl = work / "extract.tcl"
    tcl.write_text(script(gds, cell, ports, mode, style, out))
    t0 = time.monotonic()
    cp = tools.magic(tcl, work, log=work / "magic.log")
    seconds = time.monotonic() - t0
    text = cp.stdout + "\n" + cp.stderr
    if "IMC_EXTRACT_ERROR" in text:
        raise FlowError(f"Magic extraction of {cell} failed: "
                        + text.split("IMC_EXTRACT_ERROR:", 1)[1].strip().splitlines()[0])
    if DONE_MARK not in cp.stdout:
        raise FlowError(f"Magic did not finish the extraction script of {cell} (see {work}/magic.log)")
    if f"Extraction style is now \"{style}\"" not in cp.stdout:
        raise FlowError(f"Magic did not take the extraction style {style} (see {work}/magic.log)")
    if not out.is_file() or out.stat().st_size == 0:
        raise FlowError(f"Magic wrote no netlist {out} (see {work}/magic.log)")
    shorts = re.findall(r'Ports "([^"]+)" and "([^"]+)" are electrically shorted', text)
    if shorts:
        raise FlowError(f"{cell}: ports shorted in the layout: "
                        + ", ".join(f"{a}-{b}" for a, b in sorted(set(shorts))))
    problems = check(out, mode)
    if problems:
        raise FlowError(f"extracted netlist {out} fails its checks: " + "; ".join(problems))
    (work / "seconds").write_text(f"{seconds:.2f}\n")
    return out


def expected_fingers(cell: str) -> Counter:
    """Devices (fingers) per model from the spec data: one device per finger."""
    want: Counter = Counter()
    for dname, d in spec.cell(cell)["devices"].items():
        if d["model"] not in MOS_MODELS:
            raise FlowError(f"{cell}.{dname}: model {d['model']} is not extracted as a MOS")
        nf = d.get("nf")
        if not isinstance(nf, int) or nf < 1:
            raise FlowError(f"{cell}.{dname}: nf missing or not a positive whole number")
        want[d["model"]] += nf
    return want


def mos_count(path: Path, cell: str) -> tuple[Counter, list[str]]:
    """(MOS devices per model, problems) of a netlist's .subckt `cell`, flattened."""
    subs = netlist.read_file(path)
    if cell not in subs:
        return Counter(), [f"no .subckt {cell} (found: {', '.join(subs) or 'none'})"]
    got: Counter = Counter()
    problems = []
    for where, e in netlist.flat_devices(subs, cell):
        if e.kind == "X" and e.ref in MOS_MODELS:
            if len(e.nodes) != 4:
                problems.append(f"{where}: {len(e.nodes)} nodes on a MOS card")
            for key in ("w", "l"):
                if key not in e.params:
                    problems.append(f"{where}: no {key}=")
            if "ng" in e.params or "m" in e.params:
                problems.append(f"{where}: ng/m on an extracted finger")
            got[e.ref] += 1
        elif e.kind == "C":
            got["C"] += 1
        else:
            problems.append(f"{where}: element {e.ref or e.kind} is none of {', '.join(MOS_MODELS)}")
    return got, problems


def netlist_problems(path: Path, cell: str, ports: list[str], mode: str) -> tuple[list[str], Counter | None]:
    """The checks every extracted netlist gets, a library cell's or a kit
    cell's: the mode known, the file there, the .subckt with `ports` in that
    order, every element a MOS card of the kit's models or a capacitor, and
    capacitors in mode pex, none in mode lvs. Returns (problems, the element
    counts of mos_count, or None when the netlist could not be read)."""
    if mode not in MODES:
        return [f"unknown mode {mode}"], None
    p = Path(path)
    if not p.is_file():
        return [f"netlist missing: {p}"], None
    try:
        sub = netlist.subckt(p, cell)
        got, problems = mos_count(p, cell)
    except FlowError as exc:
        return [str(exc)], None
    if sub.ports != ports:
        problems.append(f"ports {' '.join(sub.ports)} differ from the expected order {' '.join(ports)}")
    if mode == "lvs" and got["C"]:
        problems.append(f"{got['C']} capacitors in the LVS netlist")
    if mode == "pex" and not got["C"]:
        problems.append("no parasitic capacitor in the pex netlist")
    return problems, got


def check_netlist(path: Path, cell: str, mode: str) -> list[str]:
    """Problems of an extracted netlist of a library cell (empty list: it
    passes): netlist_problems with the spec data's ports, and the MOS count per
    model equal to the spec data's fingers."""
    try:
        ports = [x["name"] for x in spec.cell(cell)["ports"]]
        want = expected_fingers(cell)
    except FlowError as exc:
        return [str(exc)]
    problems, got = netlist_problems(path, cell, ports, mode)
    if got is None:
        return problems
    for m in MOS_MODELS:
        if got[m] != want[m]:
            problems.append(f"{got[m]} {m} devices, spec data has {want[m]} fingers")
    return problems
