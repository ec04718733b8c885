"""The cross-check's own bench (the `xcheck` gate, immuneclock/report.py).

It measures the figures of the simulation gate (immuneclock/simulate.py) a
second way and shares no measuring, netlist-writing or stimulus code with it:
its own deck writer, its own stimulus, its own measuring points and its own
reading of the results.

- Netlists: Magic's parasitic-C extraction of imc_bias and imc_sclbuf_x1 in the
  style the spec data pairs with the corner (corner_rc), found by this module.
- Circuit: one imc_bias and five imc_sclbuf_x1 in a chain (stage 5 loads the
  fourth), each cell on its own VDD and its own VSS source. The tail current of
  a stage is read at its VSS source (the current leaving through its tail),
  the reference current at the bias cell's VSS source; the simulation gate
  reads both at the VDD sources.
- Stimulus: two piecewise-linear sources, one per input of stage 1, each
  between vdd and vdd - vsw (vsw: the middle of X1's stated swing window),
  crossing in 20 ps ramps; the settled states come from a DC sweep of both
  sources.
- Reading: ngspice writes the waveforms and the DC points to text files
  (wrdata); this module finds the zero crossings of each stage's differential
  output by linear interpolation and pairs each input crossing with the next
  output crossing of the same sense.

Units: V, uA, ps.
"""
from __future__ import annotations

import math
from pathlib import Path

from . import spec, tools
from .spec import FlowError

BIAS = "imc_bias"
X1 = "imc_sclbuf_x1"
STAGES = 4                 # the stages whose figures are checked; stage 5 is the load
EDGE_PS = 20.0             # the input ramp
T0_PS = 150.0              # the first rising input edge
HALF_PS = 500.0            # half the input period
CYCLES = 2                 # the delays are read on the last cycle's edges
STEP_PS = 0.5              # the transient's greatest step (a count: STOP/STEP steps)
STOP_PS = T0_PS + 2 * HALF_PS * CYCLES


def pex_file(cell: str, corner: str) -> Path:
    """build/extract/<cell>/<cell>.pex[.<variant>].spice, the variant read from
    the spec data's corner_rc entry of the corner."""
    style = (spec.load().get("corner_rc") or {}).get(corner)
    if not isinstance(style, str) or not style.startswith("ngspice(") or not style.endswith(")"):
        raise FlowError(f"xbench: no extraction style for {corner} in the spec data: {style!r}")
    variant = style[len("ngspice("):-1]
    name = f"{cell}.pex.{variant}.spice" if variant else f"{cell}.pex.spice"
    p = spec.BUILD / "extract" / cell / name
    if not p.is_file():
        raise FlowError(f"xbench: netlist missing: {p}")
    return p


def vsw_of(corner: str) -> float:
    w = ((spec.load()["cells"][X1].get("stated") or {}).get(corner) or {}).get("swing")
    if not (isinstance(w, list) and len(w) == 2):
        raise FlowError(f"xbench: no stated swing window of {X1} at {corner}")
    return (float(w[0]) + float(w[1])) / 2


def _pwl(t_lo: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.4f}p {v:.6f}" for t, v in t_lo) + ")"


def stimulus(vdd: float, vsw: float) -> tuple[list, list]:
    """(inp, inn) piecewise-linear points: inp starts low (vdd - vsw), inn high;
    each half period they swap in an EDGE_PS ramp."""
    hi, lo = vdd, vdd - vsw
    p, n = [(0.0, lo)], [(0.0, hi)]
    t, up = T0_PS, True
    while t < STOP_PS:
        a, b = (lo, hi) if up else (hi, lo)
        p += [(t, a), (t + EDGE_PS, b)]
        n += [(t, b), (t + EDGE_PS, a)]
        t += HALF_PS
        up = not up
    return p, n


def deck(corner: str, netlists: dict[str, Path], stage_netlists: dict[int, Path] | None = None) -> str:
    """The bench's ngspice deck (text). stage_netlists: {stage: path} puts another
    X1 netlist (its .subckt named as given in the file) at one stage."""
    c = spec.load()["corners"].get(corner)
    if not c:
        raise FlowError(f"xbench: unknown corner {corner}")
    vdd, vsw = float(c["vdd"]), vsw_of(corner)
    inc = [netlists[BIAS], netlists[X1]]
    sub = {k: X1 for k in range(1, STAGES + 2)}
    for k, (path, name) in (stage_netlists or {}).items():
        inc.append(Path(path))
        sub[k] = name
    out = [f"* xcheck bench {corner}: imc_bias and five imc_sclbuf_x1, own VSS meters",
           f".lib cornerMOSlv.lib {c['models']}",
           f".temp {c['temp']}"]
    out += [f".include {Path(p).resolve()}" for p in inc]
    p, n = stimulus(vdd, vsw)
    out += [f"VMB_DD bdd 0 {vdd}", "VMB_SS bss 0 0", f"XREF nbias bdd bss {BIAS}",
            f"VIP a0p 0 DC {vdd - vsw:.6f} {_pwl(p)}",
            f"VIN a0n 0 DC {vdd:.6f} {_pwl(n)}"]
    for k in range(1, STAGES + 2):
        out += [f"VMD{k} dd{k} 0 {vdd}", f"VMS{k} ss{k} 0 0",
                f"XS{k} a{k-1}p a{k-1}n a{k}p a{k}n nbias dd{k} ss{k} {sub[k]}"]
    difs = " ".join(f"v(a{k}p)-v(a{k}n)" for k in range(0, STAGES + 1))
    tails = " ".join(f"i(vms{k})" for k in range(1, STAGES + 1))
    out += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=9",
            f"dc VIP {vdd - vsw:.6f} {vdd:.6f} {vsw:.6f} VIN {vdd - vsw:.6f} {vdd:.6f} {vsw:.6f}",
            f"wrdata xb_dc.txt v(a0p) v(a0n) {difs} {tails} i(vmb_ss) v(nbias)",
            f"tran {STEP_PS}p {STOP_PS}p 0 {STEP_PS}p",
            f"wrdata xb_tran.txt {difs}",
            "quit", ".endc", ".end"]
    return "\n".join(out) + "\n"


def read_table(path: Path, ncols: int) -> list[list[float]]:
    """The rows of a wrdata file (one scale column, then one per vector); a
    missing file, a short row or a non-number is a FlowError."""
    p = Path(path)
    if not p.is_file():
        raise FlowError(f"xbench: ngspice wrote no {p.name}")
    rows = []
    for ln in p.read_text(errors="replace").splitlines():
        tok = ln.split()
        if not tok:
            continue
        try:
            vals = [float(x) for x in tok]
        except ValueError:
            if rows:
                raise FlowError(f"xbench: unreadable line in {p.name}: {ln[:80]!r}")
            continue                      # the header of vector names
        if len(vals) != ncols or not all(math.isfinite(x) for x in vals):
            raise FlowError(f"xbench: {len(vals)} columns in {p.name}, expected {ncols}")
        rows.append(vals)
    if not rows:
        raise FlowError(f"xbench: {p.name} holds no rows")
    return rows


def crossings(t: list[float], y: list[float], rising: bool) -> list[float]:
    """Times where y crosses zero upwards (rising) or downwards, by linear
    interpolation between the written points."""
    out = []
    for i in range(1, len(t)):
        a, b = y[i - 1], y[i]
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (0 - a) / (b - a) if b != a else t[i])
    return out


def edge_delays(t: list[float], vin: list[float], vout: list[float], t_from: float) -> dict:
    """{"rise": ps, "fall": ps}: from the first input crossing after t_from to the
    first output crossing of the same sense after it, within half a period."""
    out = {}
    for name, rising in (("rise", True), ("fall", False)):
        ti = [x for x in crossings(t, vin, rising) if x >= t_from]
        if not ti:
            raise FlowError(f"xbench: no {name} input crossing after {t_from} ps")
        to = [x for x in crossings(t, vout, rising) if x > ti[0]]
        if not to or to[0] - ti[0] >= HALF_PS:
            raise FlowError(f"xbench: no {name} output crossing within half a period")
        out[name] = to[0] - ti[0]
    return out


def run(corner: str, run_dir: Path, *, netlists: dict | None = None,
        stage_netlists: dict | None = None) -> dict:
    """The bench at one corner. Returns {"vbn": V, "iref": {high, low} uA,
    "stages": {k: {"swing": {high, low} V, "itail": {high, low} uA,
    "delay": {rise, fall} ps}}} for stages 1..4 (high: inp above inn at stage 1)."""
    nl = {k: Path(v) for k, v in (netlists or {}).items()}
    for c in (BIAS, X1):               # the extraction only where no netlist is given
        if c not in nl:
            nl[c] = pex_file(c, corner)
    for p in nl.values():
        if not Path(p).is_file():
            raise FlowError(f"xbench: netlist missing: {p}")
    rd = Path(run_dir)
    rd.mkdir(parents=True, exist_ok=True)
    for f in ("xb_dc.txt", "xb_tran.txt"):
        (rd / f).unlink(missing_ok=True)
    sp = rd / "xbench.sp"
    sp.write_text(deck(corner, nl, stage_netlists))
    cp = tools.ngspice(sp, log=rd / "xbench.log", check=False)
    if cp.returncode != 0:
        raise FlowError(f"xbench: ngspice exited {cp.returncode} on {sp}")

    n = STAGES + 1
    # dc columns: scale, v(a0p), v(a0n), dif0..dif4, tail1..4, iref, vbn
    dc = read_table(rd / "xb_dc.txt", 1 + 2 + n + STAGES + 2)
    states = {}
    for r in dc:
        d0 = r[3]
        if abs(r[1] - r[2]) < 1e-9:
            continue                       # both inputs equal: not a settled state
        st = "high" if d0 > 0 else "low"
        if st in states:
            raise FlowError("xbench: two DC points of one state")
        states[st] = r
    if set(states) != {"high", "low"}:
        raise FlowError(f"xbench: DC states found: {sorted(states)}")
    tr = read_table(rd / "xb_tran.txt", 1 + n)
    t = [r[0] * 1e12 for r in tr]
    if not t or t[-1] < STOP_PS * 0.999:
        raise FlowError(f"xbench: the transient ends at {t[-1] if t else 0:.1f} ps, not {STOP_PS} ps")
    t_from = T0_PS + 2 * HALF_PS * (CYCLES - 1) - 1.0
    stages = {}
    for k in range(1, STAGES + 1):
        stages[k] = {
            "swing": {s: abs(states[s][3 + k]) for s in states},
            "itail": {s: states[s][3 + n + k - 1] * 1e6 for s in states},
            "delay": edge_delays(t, [r[k] for r in tr], [r[k + 1] for r in tr], t_from),
        }
    vbn = {s: states[s][-1] for s in states}
    return {"corner": corner, "vbn": vbn["high"], "vbn_states": vbn,
            "iref": {s: states[s][-2] * 1e6 for s in states}, "stages": stages,
            "netlists": {k: str(v) for k, v in nl.items()}}
