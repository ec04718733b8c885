"""Node capacitance of a buffer's nets, the extraction against the schematic:
where extraction costs the chain its speed (issue 7 of this project, "layout
for speed"; immuneclock library specification, sections 6 and 11).

One input, (cell, corner); one result, `measure(cell, corner)`:

- Netlists: the cell's schematic (cells/<cell>/<cell>.spice) and Magic's
  parasitic-C extraction in the corner's style (spice.netlist(cell, "pex",
  corner)), with the bias cell's netlist of the same source.
- Operating point: one imc_bias drives vbn, VDD at the corner's supply, VSS at
  0, the inputs held at the chain's SCL levels (simulate.input_swing: common
  mode vdd - vsw/2, inp and inn at +-vsw/2 around it) in each settled state:
  "inp_high" (inp high, inn low) and "inn_high" (the other). `op` gives every
  net's DC value: the ports and each internal net of the schematic (tail).
- Capacitance: the cell alone (no bias cell), every held net (the ports and
  the schematic's internal nets, brought out as extra ports of a copy of the
  netlist) on an ideal source at its own DC value; the measured net's source
  carries AC 1 V on top. Its current is jwC plus a conductance, so
  C = -Im(I(source))/(2*pi*f) at FREQ_HZ (100 MHz), the net's whole capacitance
  to every other net and to the substrate (the others held, so no Miller
  gain). It must be flat: the values at 10 MHz and 1 GHz within FLAT_REL of the
  one at 100 MHz, else FlowError. Measured nets (NETS of a buffer): the signal
  ports (inp, inn, outp, outn, vbn) and the internal nets (tail).
- Wiring: the extraction's own capacitor cards (modelcheck.capacitors, the
  project's reader), summed per net, coupling cards counted on both nets. The
  rest of the difference pex - schematic is the devices' (the extracted
  junction areas and perimeters, ad/as/pd/ps, against the model's defaults for
  the schematic's fingers, and the overlaps): device = pex - schematic - wiring.
- Rows per net: schematic, pex, difference, wiring, device, each the mean of
  the two settled states (per state in "states"), fF; `largest`: the net of
  the greatest difference.
- Mirror checks on the extraction: |C(outp) - C(outn)| with the states
  mirrored (outp in inp_high against outn in inn_high, and the other pair; the
  greater) and |C(inp) - C(inn)| likewise, and the same on the wiring cards.
  `mirror_ok` when each is within MIRROR_TOL_FF (reported; the layout's
  outp/outn and inp/inn wiring is drawn mirror-symmetric, so a symmetric
  extraction gives equal cards).

Independent check (`check`): the same capacitances by a second way that shares
no deck-writing or measuring code with the figure: its own deck (its own model
lines, the cell's element lines written flat at the top level from the
project's reader so every net is a top-level node, its own sources), its own
operating point (printed by `echo` lines and read here), then one transient in
which every held net sits on a PWL source at its DC value and each measured
net in turn takes a small triangle (RAMP_MV up over RAMP_PS, held, down over
RAMP_PS); the source currents are written by `wrdata` and read in numpy: over
the middle half of each ramp the mean current up and down, C = (I_up -
I_down) / (2 * slope) (the conductance's part, equal at equal voltages,
cancels). `gate` compares each net, state and source within CHECK_REL or
CHECK_ABS_FF. tests/patches/netcap_*.patch plant a bug in the figure's
helpers, and the tests show that the check then disagrees.

Units: fF, V, Hz.
"""
from __future__ import annotations

import hashlib
import math
import re
from pathlib import Path

import numpy as np

from . import modelcheck, netlist, simulate, spec, spice, tools
from .spec import FlowError
from .verdict import Verdict

X1 = simulate.X1
BIAS = simulate.BIAS
SOURCES = ("schematic", "pex")
STATES = ("inp_high", "inn_high")
FREQ_HZ = 100e6                  # the figure's frequency
FLAT_HZ = (10e6, 1e9)            # ... flat between these
FLAT_REL = 0.01                  # within 1 % of the 100 MHz value
MIRROR_TOL_FF = 0.01             # mirror checks: equal within this
# The independent check's ramp: RAMP_MV in RAMP_PS (a slope of 0.5 mV/ps, 1 uA
# per fF), held HOLD_PS at each end, each net in its own window of WINDOW_PS,
# written on a fixed step of CHECK_STEP_PS.
RAMP_MV = 10.0
RAMP_PS = 20.0
HOLD_PS = 20.0
WINDOW_PS = 100.0
CHECK_STEP_PS = 0.2
CHECK_REL = 0.02                 # figure against check: 2 % ...
CHECK_ABS_FF = 0.02              # ... or 0.02 fF, the larger


def _sha(p: Path) -> str:
    return hashlib.sha256(Path(p).read_bytes()).hexdigest()


# --------------------------------------------------------------- the nets ---

def _elements(path: Path, cell: str, source: str) -> netlist.Subckt:
    """The cell's .subckt, every element a device call (X) or, in an
    extraction, a capacitor (C); any other line was not understood: FlowError."""
    sub = netlist.subckt(Path(path), cell)
    allowed = "XC" if source == "pex" else "X"
    for e in sub.elements:
        if e.kind not in allowed:
            raise FlowError(f"{path}: line not understood in .subckt {cell} "
                            f"(a {source} netlist holds {' and '.join(allowed)} cards): {e.name}")
    if not any(e.kind == "X" for e in sub.elements):
        raise FlowError(f"{path}: no device in .subckt {cell}")
    return sub


def _nodes(sub: netlist.Subckt) -> list[str]:
    seen: dict[str, str] = {}
    for e in sub.elements:
        for n in e.nodes:
            seen.setdefault(n.lower(), n)
    return list(seen.values())


def nets(cell: str, corner: str, netlists: dict | None = None) -> dict:
    """The nets of a cell: "ports" (spec data order), "internal" (the schematic's
    nets that are no port: tail), "measured" (signal ports and internal nets),
    "held" (every port and internal net) and, per source, "free" (nodes of that
    netlist that are no net of the schematic: left free, listed). A schematic
    net missing from the extraction: FlowError."""
    ports = [p["name"] for p in spec.cell(cell)["ports"]]
    paths = {s: _path(cell, s, corner, netlists) for s in SOURCES}
    subs = {s: _elements(paths[s], cell, s) for s in SOURCES}
    for s in SOURCES:
        got = [p.lower() for p in subs[s].ports]
        if got != [p.lower() for p in ports]:
            raise FlowError(f"{paths[s]}: .subckt {cell} ports {subs[s].ports}, spec data {ports}")
    low_ports = {p.lower() for p in ports}
    internal = [n for n in _nodes(subs["schematic"]) if n.lower() not in low_ports and n != "0"]
    pex_nodes = {n.lower() for n in _nodes(subs["pex"])} | low_ports
    missing = [n for n in internal if n.lower() not in pex_nodes]
    if missing:
        raise FlowError(f"{paths['pex']}: net {', '.join(missing)} of the schematic is missing "
                        f"from the extraction")
    signal = [p["name"] for p in spec.cell(cell)["ports"] if p.get("use") == "signal"]
    sch_low = {n.lower() for n in internal} | low_ports
    free = {s: sorted(n for n in _nodes(subs[s]) if n.lower() not in sch_low) for s in SOURCES}
    return {"ports": ports, "internal": internal, "measured": signal + internal,
            "held": ports + internal, "free": free, "paths": paths}


def _path(cell: str, source: str, corner: str, netlists: dict | None) -> Path:
    key = (cell, source)
    if netlists and key in netlists:
        p = Path(netlists[key])
        if not p.is_file():
            raise FlowError(f"netlist missing: {p}")
        return p
    return spice.netlist(cell, source, corner)


def levels(corner: str) -> dict[str, dict[str, float]]:
    """{state: {"inp": V, "inn": V}}: the chain's SCL levels (simulate.input_swing)."""
    vdd = float(spec.corner(corner)["vdd"])
    vsw = simulate.input_swing(corner)
    hi, lo = vdd, vdd - vsw
    return {"inp_high": {"inp": hi, "inn": lo}, "inn_high": {"inp": lo, "inn": hi}}


# ------------------------------------------------------------- the figure ---

def held_copy(path: Path, cell: str, extra: list[str], out: Path) -> Path:
    """A copy of the netlist whose .subckt <cell> also has the nets `extra` as
    ports (after its own, in that order), renamed <cell>_held."""
    lines = Path(path).read_text().splitlines()
    idx = [i for i, ln in enumerate(lines)
           if len(ln.split()) >= 2 and ln.split()[0].lower() == ".subckt"
           and ln.split()[1].lower() == cell.lower()]
    if len(idx) != 1:
        raise FlowError(f"{path}: {len(idx)} .subckt {cell} lines, expected one")
    i = idx[0]
    j = i + 1
    while j < len(lines) and lines[j].lstrip().startswith("+"):
        j += 1
    ports = netlist.subckt(Path(path), cell).ports
    lines[i:j] = [f".subckt {cell}_held " + " ".join(ports + list(extra))]
    Path(out).write_text("\n".join(lines) + "\n")
    got = netlist.subckt(Path(out), f"{cell}_held").ports
    if [p.lower() for p in got] != [p.lower() for p in ports + list(extra)]:
        raise FlowError(f"{out}: held copy has ports {got}")
    return Path(out)


def _vname(net: str) -> str:
    return f"vh_{net.lower()}"


def op_deck(cell: str, corner: str, source: str, state: str, n: dict, held: Path) -> tuple[str, list[str]]:
    """The operating point: the cell (its held copy) with one imc_bias on vbn,
    the inputs at the state's levels. Returns (deck, measurement names)."""
    lv = levels(corner)[state]
    bias = n["bias_path"]
    deck = spice.header(corner, [bias, held], f"{cell} operating point ({source}, {state})")
    node = {p: f"n_{p.lower()}" for p in n["held"]}
    deck += f"VDDS {node['VDD']} 0 {{vdd}}\nVSSS {node['VSS']} 0 0\n"
    deck += f"VINP {node['inp']} 0 {lv['inp']:.6g}\nVINN {node['inn']} 0 {lv['inn']:.6g}\n"
    bports = [p["name"] for p in spec.cell(BIAS)["ports"]]
    deck += "XB " + " ".join(node[p] for p in bports) + f" {BIAS}\n"
    deck += "XC " + " ".join(node[p] for p in n["held"]) + f" {cell}_held\n"
    body = ["op"] + [f"let op_{p.lower()} = v({node[p]})" for p in n["held"]]
    body += [f"print op_{p.lower()}" for p in n["held"]]
    return deck + spice.control("\n".join(body)), [f"op_{p.lower()}" for p in n["held"]]


def ac_deck(cell: str, corner: str, source: str, state: str, n: dict, held: Path,
            op: dict[str, float]) -> tuple[str, list[str]]:
    """Every held net on its own source at its DC value; each measured net in
    turn with AC 1 V (alter acmag), an AC analysis at 10 MHz, 100 MHz and
    1 GHz. Returns (deck, measurement names c_<net>_<0|1|2>)."""
    deck = spice.header(corner, [held], f"{cell} node capacitance ({source}, {state})")
    node = {p: f"n_{p.lower()}" for p in n["held"]}
    deck += "".join(f"{_vname(p)} {node[p]} 0 DC {op[p]:.9g} AC 0\n" for p in n["held"])
    deck += "XC " + " ".join(node[p] for p in n["held"]) + f" {cell}_held\n"
    body, names = [], []
    for p in n["measured"]:
        v = _vname(p)
        body += [f"alter @{v}[acmag]=1", ac_analysis(),
                 f"let c_{p.lower()} = {ac_capacitance(v)}"]
        for k in range(3):
            body += [f"let c_{p.lower()}_{k} = c_{p.lower()}[{k}]", f"print c_{p.lower()}_{k}"]
            names.append(f"c_{p.lower()}_{k}")
        body.append(f"alter @{v}[acmag]=0")
    return deck + spice.control("\n".join(body)), names


def ac_analysis() -> str:
    """One point a decade: 10 MHz, 100 MHz (the figure), 1 GHz."""
    return f"ac dec 1 {FLAT_HZ[0]:.6g} {FLAT_HZ[1]:.6g}"


def ac_capacitance(vsrc: str) -> str:
    """C = Im(I into the net)/(2 pi f); ngspice's i(V) flows into the source's +
    node, out of the net."""
    return f"real(-imag(i({vsrc}))/(2*pi*frequency))"


def flat(c: dict[int, float], what: str) -> float:
    """The 100 MHz value (F) once the 10 MHz and 1 GHz ones lie within FLAT_REL of it."""
    mid = c[1]
    if not (math.isfinite(mid) and mid > 0):
        raise FlowError(f"{what}: capacitance at {FREQ_HZ:.3g} Hz is {mid!r}, not a positive number")
    for k in (0, 2):
        if not abs(c[k] / mid - 1) <= FLAT_REL:
            raise FlowError(f"{what}: not flat: {c[k] * 1e15:.4f} fF at {FLAT_HZ[k // 2]:.3g} Hz "
                            f"against {mid * 1e15:.4f} fF at {FREQ_HZ:.3g} Hz (past {FLAT_REL:.0%})")
    return mid


def measure_source(cell: str, corner: str, source: str, rd: Path, n: dict) -> dict:
    """{state: {"op": {net: V}, "C_fF": {net: fF}}} of one netlist source."""
    d = Path(rd) / source
    d.mkdir(parents=True, exist_ok=True)
    held = held_copy(n["paths"][source], cell, n["internal"], d / f"{cell}_held.spice")
    n = dict(n, bias_path=_path(BIAS, source, corner, n.get("netlists")))
    out = {}
    for state in STATES:
        deck, names = op_deck(cell, corner, source, state, n, held)
        m = spice.run_deck(deck, d, f"op_{state}", names)
        op = {p: m[f"op_{p.lower()}"] for p in n["held"]}
        deck, names = ac_deck(cell, corner, source, state, n, held, op)
        m = spice.run_deck(deck, d, f"ac_{state}", names)
        cs = {p: flat({k: m[f"c_{p.lower()}_{k}"] for k in range(3)}, f"{source} {p} ({state})") * 1e15
              for p in n["measured"]}
        out[state] = {"op": op, "C_fF": cs}
    return out


def wiring_by_net(path: Path, cell: str, nets_: list[str]) -> dict[str, dict[str, float]]:
    """{net: {other net: fF}}: each net's wiring cards by the net at their other
    end (modelcheck.wiring_by_net), the greatest first."""
    by = modelcheck.wiring_by_net(path, cell, nets_)
    return {x: dict(sorted(((o, c * 1e15) for o, c in d.items()), key=lambda kv: -kv[1]))
            for x, d in by.items()}


def wiring(path: Path, cell: str, nets_: list[str]) -> dict[str, float]:
    """{net: fF} of the extraction's capacitor cards touching each net, a
    coupling card counted on both of its nets."""
    return {x: sum(d.values()) for x, d in wiring_by_net(path, cell, nets_).items()}


def mirror(c: dict[str, dict[str, float]], a: str, b: str) -> float:
    """|C(a) - C(b)| with the states mirrored (a in inp_high against b in
    inn_high, and a in inn_high against b in inp_high), the greater (fF)."""
    return max(abs(c["inp_high"][a] - c["inn_high"][b]), abs(c["inn_high"][a] - c["inp_high"][b]))


def rows(sch: dict, pex: dict, wires: dict, measured: list[str]) -> dict:
    """Per net: schematic, pex, difference, wiring, device (fF), each the mean
    of the two states."""
    out = {}
    for p in measured:
        s = sum(sch[k]["C_fF"][p] for k in STATES) / len(STATES)
        x = sum(pex[k]["C_fF"][p] for k in STATES) / len(STATES)
        out[p] = {"schematic_fF": s, "pex_fF": x, "diff_fF": x - s, "wiring_fF": wires[p],
                  "device_fF": x - s - wires[p]}
    return out


def largest(rows_: dict) -> tuple[str, float]:
    """(net, difference) of the greatest pex - schematic difference; ties keep
    the first net."""
    if not rows_:
        raise FlowError("no net measured")
    best = None
    for p, r in rows_.items():
        if best is None or r["diff_fF"] > best[1]:
            best = (p, r["diff_fF"])
    return best


def measure(cell: str, corner: str, run_dir=None, *, netlists: dict | None = None) -> dict:
    """Every measured net's capacitance, schematic against pex, at one corner.
    netlists: {(cell, source): path} replaces a netlist (the bias cell's too)."""
    spec.corner(corner)
    rd = Path(run_dir) if run_dir else spec.BUILD / "netcap" / cell / corner
    rd.mkdir(parents=True, exist_ok=True)
    n = nets(cell, corner, netlists)
    n["netlists"] = netlists
    per = {s: measure_source(cell, corner, s, rd, n) for s in SOURCES}
    cs = {s: {k: per[s][k]["C_fF"] for k in STATES} for s in SOURCES}
    wires = wiring(n["paths"]["pex"], cell, n["measured"])
    rw = rows(per["schematic"], per["pex"], wires, n["measured"])
    big = largest(rw)
    mir = {}
    for pair, (a, b) in (("out", ("outp", "outn")), ("in", ("inp", "inn"))):
        if a in n["measured"] and b in n["measured"]:
            mir[pair] = {"nets": [a, b], "pex_fF": mirror(cs["pex"], a, b),
                         "wiring_fF": abs(wires[a] - wires[b])}
    return {"cell": cell, "corner": corner, "freq_Hz": FREQ_HZ, "flat_Hz": list(FLAT_HZ),
            "flat_rel": FLAT_REL, "levels_V": levels(corner), "nets": n["measured"],
            "held": n["held"], "free": n["free"],
            "netlists": {s: {"path": str(n["paths"][s]), "sha256": _sha(n["paths"][s])} for s in SOURCES},
            "states": per, "rows": rw,
            "wiring_by_net_fF": wiring_by_net(n["paths"]["pex"], cell, n["measured"]), "largest": {"net": big[0], "diff_fF": big[1]},
            "mirror": mir, "mirror_tol_fF": MIRROR_TOL_FF,
            "mirror_ok": all(m["pex_fF"] <= MIRROR_TOL_FF and m["wiring_fF"] <= MIRROR_TOL_FF
                             for m in mir.values())}


# -------------------------------------------------------- independent check ---

_ECHO = re.compile(r"^IMCQ\s+(\S+)\s+(\S+)\s*$")


def _flat_lines(path: Path, cell: str, prefix: str, names: dict[str, str]) -> list[str]:
    """The cell's elements written at the top level: each node named in `names`
    (every port must be) takes that name, every other node and every element
    name gets `prefix`."""
    sub = netlist.subckt(Path(path), cell)
    m = {p.lower(): v for p, v in names.items()}
    miss = [q for q in sub.ports if q.lower() not in m]
    if miss:
        raise FlowError(f"check: {path} .subckt {cell}: no top-level node for port {', '.join(miss)}")
    out = []
    for e in sub.elements:
        nodes = [m.get(x.lower(), x if x == "0" else f"{prefix}{x}") for x in e.nodes]
        name = f"{e.name[0]}{prefix}{e.name}"
        if e.kind == "X":
            out.append(" ".join([name] + nodes + [e.ref] + [f"{k}={v}" for k, v in e.params.items()]))
        elif e.kind == "C":
            out.append(" ".join([name] + nodes + [e.value]))
        else:
            raise FlowError(f"check: {path}: element {e.name} is neither a device call nor a capacitor")
    return out


def _check_head(corner: str, title: str) -> list[str]:
    c = spec.corner(corner)
    return [f"* netcap check: {title}", f".lib cornerMOSlv.lib {c['models']}", f".temp {c['temp']}"]


def _check_run(deck: str, d: Path, name: str) -> str:
    d.mkdir(parents=True, exist_ok=True)
    p = d / f"{name}.sp"
    p.write_text(deck)
    cp = tools.ngspice(p, log=d / f"{name}.log", check=False)
    out = cp.stdout + "\n" + cp.stderr
    if cp.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b", out):
        raise FlowError(f"check: ngspice failed on {p}")
    return out


def check_op(cell: str, corner: str, source: str, state: str, paths: dict, held: list[str],
             d: Path) -> dict[str, float]:
    """The check's own operating point: {net: V} of every held net."""
    c = spec.corner(corner)
    vdd = float(c["vdd"])
    st = spec.cell(X1)["stated"][corner]["swing"]
    vsw = round((float(st[0]) + float(st[1])) / 2, 6)
    hi_in, lo_in = vdd, vdd - vsw
    ins = {"inp": hi_in, "inn": lo_in} if state == "inp_high" else {"inp": lo_in, "inn": hi_in}
    top = {p: ("0" if p == "VSS" else f"q{p.lower()}") for p in held}
    lines = _check_head(corner, f"{cell} {source} {state} operating point")
    lines += _flat_lines(paths[BIAS], BIAS, "b_", {"vbn": top["vbn"], "VDD": top["VDD"], "VSS": "0"})
    lines += _flat_lines(paths[cell], cell, "c_", top)
    lines += [f"VSUP {top['VDD']} 0 {vdd}", f"VIP {top['inp']} 0 {ins['inp']}",
              f"VIN {top['inn']} 0 {ins['inn']}"]
    ctl = [".control", "set num_threads=1", "op"]
    for p in held:
        if p != "VSS":
            ctl += [f"let q = v({top[p]})", f"echo IMCQ {p} $&q"]
    ctl += ["quit", ".endc", ".end"]
    out = _check_run("\n".join(lines + ctl) + "\n", d, f"chk_op_{state}")
    got = {"VSS": 0.0}
    for ln in out.splitlines():
        mm = _ECHO.match(ln.strip())
        if mm:
            try:
                got[mm.group(1)] = float(mm.group(2))
            except ValueError as exc:
                raise FlowError(f"check: unreadable value {ln!r}") from exc
    miss = [p for p in held if p not in got]
    if miss:
        raise FlowError(f"check: no operating point of {', '.join(miss)} ({source}, {state})")
    return got


def check_ramps(cell: str, corner: str, source: str, state: str, paths: dict, held: list[str],
                measured: list[str], op: dict[str, float], d: Path) -> dict[str, float]:
    """{net: fF}: each measured net's triangle in its own window, the others on
    their DC values; the source currents read back in numpy."""
    dv = RAMP_MV * 1e-3
    top = {p: ("qvss" if p == "VSS" else f"q{p.lower()}") for p in held}
    lines = _check_head(corner, f"{cell} {source} {state} ramps")
    lines += _flat_lines(paths[cell], cell, "c_", top)
    t_end = WINDOW_PS * len(measured) + HOLD_PS
    for p in held:
        v0 = op[p]
        pts = [(0.0, v0)]
        if p in measured:
            t0 = HOLD_PS + WINDOW_PS * measured.index(p)
            pts += [(t0, v0), (t0 + RAMP_PS, v0 + dv), (t0 + RAMP_PS + HOLD_PS, v0 + dv),
                    (t0 + 2 * RAMP_PS + HOLD_PS, v0)]
        pts.append((t_end, v0))
        lines.append(f"VQ{p} {top[p]} 0 PWL(" + " ".join(f"{t:.4f}p {v:.9f}" for t, v in pts) + ")")
    data = d / f"chk_{state}.txt"
    data.unlink(missing_ok=True)
    lines.append(".option method=gear")
    ctl = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
           f"tran {CHECK_STEP_PS}p {t_end}p 0 {CHECK_STEP_PS}p",
           f"wrdata {data} " + " ".join(f"i(vq{p.lower()})" for p in measured), "quit", ".endc", ".end"]
    _check_run("\n".join(lines + ctl) + "\n", d, f"chk_ramp_{state}")
    t, cols = _read_columns(data, [f"i(vq{p.lower()})" for p in measured])
    slope = dv / (RAMP_PS * 1e-12)
    out = {}
    for p in measured:
        t0 = (HOLD_PS + WINDOW_PS * measured.index(p)) * 1e-12
        i_net = -cols[f"i(vq{p.lower()})"]            # into the net
        up = _mean(t, i_net, t0 + RAMP_PS * 0.25e-12, t0 + RAMP_PS * 0.75e-12)
        t1 = t0 + (RAMP_PS + HOLD_PS) * 1e-12
        down = _mean(t, i_net, t1 + RAMP_PS * 0.25e-12, t1 + RAMP_PS * 0.75e-12)
        out[p] = (up - down) / (2 * slope) * 1e15
    return out


def _read_columns(path: Path, names: list[str]) -> tuple[np.ndarray, dict]:
    if not path.is_file():
        raise FlowError(f"check: no waveforms written: {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise FlowError(f"check: empty waveforms: {path}")
    head = lines[0].split()
    try:
        a = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as exc:
        raise FlowError(f"check: unreadable waveforms {path}: {exc}") from exc
    if a.ndim != 2 or a.shape[1] != len(head) or a.shape[0] < 10:
        raise FlowError(f"check: waveforms {path} have shape {a.shape}, header {head}")
    low = [h.lower() for h in head]
    cols = {}
    for n in names:
        if n.lower() not in low:
            raise FlowError(f"check: no column {n} in {path} ({head})")
        cols[n] = a[:, low.index(n.lower())]
    return a[:, 0], cols


def _mean(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    """The time average of y over [a, b] (trapezoids on the samples inside)."""
    sel = (t >= a) & (t <= b)
    if sel.sum() < 5:
        raise FlowError(f"check: fewer than 5 samples between {a:.3g} and {b:.3g} s")
    ts, ys = t[sel], y[sel]
    return float(np.sum((ys[1:] + ys[:-1]) / 2 * np.diff(ts)) / (ts[-1] - ts[0]))


def check(cell: str, corner: str, run_dir=None, *, netlists: dict | None = None) -> dict:
    """{source: {state: {net: fF}}} by the check's own benches."""
    spec.corner(corner)
    rd = Path(run_dir) if run_dir else spec.BUILD / "netcap" / cell / corner
    n = nets(cell, corner, netlists)
    out = {}
    for s in SOURCES:
        paths = {cell: n["paths"][s], BIAS: _path(BIAS, s, corner, netlists)}
        d = rd / f"check_{s}"
        out[s] = {}
        for state in STATES:
            op = check_op(cell, corner, s, state, paths, n["held"], d)
            out[s][state] = check_ramps(cell, corner, s, state, paths, n["held"], n["measured"], op, d)
    return out


def agree(fig: dict, chk: dict) -> dict:
    """Each net, state and source: the figure against the check, within
    CHECK_REL of the check or CHECK_ABS_FF, the larger. Returns {"ok", "pairs",
    "worst", "bad"}; a value missing on either side is not ok."""
    pairs, bad = {}, []
    for s in SOURCES:
        for state in STATES:
            for p in fig["nets"]:
                a = (((fig.get("states") or {}).get(s) or {}).get(state) or {}).get("C_fF", {}).get(p)
                b = ((chk.get(s) or {}).get(state) or {}).get(p)
                key = f"{s} {state} {p}"
                if not (simulate._finite(a) and simulate._finite(b)):
                    bad.append(f"{key}: not measured ({a!r} vs {b!r})")
                    continue
                tol = max(CHECK_REL * abs(b), CHECK_ABS_FF)
                pairs[key] = {"figure_fF": a, "check_fF": b, "diff_fF": a - b, "tol_fF": tol,
                              "ok": abs(a - b) <= tol}
                if not pairs[key]["ok"]:
                    bad.append(f"{key} {a:.4f} vs {b:.4f} fF (tol {tol:.4f})")
    worst = None
    for k, v in pairs.items():
        if worst is None or abs(v["diff_fF"]) / v["tol_fF"] > abs(pairs[worst]["diff_fF"]) / pairs[worst]["tol_fF"]:
            worst = k
    return {"ok": not bad and bool(pairs), "pairs": pairs, "worst": worst, "bad": bad}


def gate(corner: str, run_dir=None, cell: str = X1, *, netlists: dict | None = None) -> Verdict:
    """The per-net capacitance at one corner with its check (gate `netcap`):
    it passes when every net's figure agrees with the check. The figures are
    reported, not limits."""
    rd = Path(run_dir) if run_dir else spec.BUILD / "netcap" / cell / corner
    try:
        r = measure(cell, corner, rd, netlists=netlists)
        c = check(cell, corner, rd, netlists=netlists)
    except FlowError as e:
        return Verdict("netcap", cell, False, corner, f"could not run: {e}")
    ag = agree(r, c)
    r["check"] = {"method": f"transient ramps of {RAMP_MV:g} mV in {RAMP_PS:g} ps, others held",
                  **ag, "values": c}
    big, mir = r["largest"], r["mirror"]
    row = r["rows"][big["net"]]
    detail = (f"largest difference pex - schematic on {big['net']} {big['diff_fF']:+.3f} fF "
              f"({row['schematic_fF']:.3f} -> {row['pex_fF']:.3f} fF; wiring {row['wiring_fF']:.3f}, "
              f"device {row['device_fF']:+.3f}); mirror " +
              ", ".join(f"{k} {m['pex_fF']:.4f} fF" for k, m in mir.items()) +
              f"; {len(ag['pairs']) - len(ag['bad'])} of {len(ag['pairs'])} agree with the check")
    if ag["bad"]:
        detail += "; disagree: " + "; ".join(ag["bad"][:3])
    return Verdict("netcap", cell, ag["ok"], corner, detail, r)


# ------------------------------------------------------------------ report ---

def table_lines(r: dict) -> list[str]:
    """The per-net markdown table of a measure() result (fF)."""
    out = ["| net | schematic (fF) | pex (fF) | difference (fF) | wiring (fF) | device part (fF) |",
           "|---|---|---|---|---|---|"]
    for p, x in r["rows"].items():
        out.append(f"| {p} | {x['schematic_fF']:.3f} | {x['pex_fF']:.3f} | {x['diff_fF']:+.3f} | "
                   f"{x['wiring_fF']:.3f} | {x['device_fF']:+.3f} |")
    return out
