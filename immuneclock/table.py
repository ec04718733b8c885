"""The measured table's last two rows for imc_sclbuf_x1, with the kit's sg13g2_buf_4
beside it (immuneclock library specification, section 6):

- greatest toggle rate: the highest frequency at which a four-stage chain of the
  cell, each loaded by the next cell's input, still holds the stated swing;
- peak supply current of that chain beside a chain of sg13g2_buf_4 at equal load.

The chains (one ngspice run each, one thread, a fixed step, a fixed stop time):
- X1: the four-stage chain of immuneclock/simulate.py (`simulate.chain_circuit`):
  one imc_bias, four imc_sclbuf_x1 each loaded by the next one's input, the fourth
  by a fifth; an ideal differential source at SCL levels (the middle of the stated
  swing window, differential -vsw..+vsw) drives the first.
- buf_4: four sg13g2_buf_4 (the kit's SPICE netlist, included from the kit), each
  loaded by the next one's input, the fourth by a fifth; an ideal source 0..vdd
  drives the first.
Both inputs have the same edge: a linear ramp of EDGE_PS (the same transition
time at both inputs). Every chain stage and the bias cell has its own VDD source;
"the chain's supply current" is the sum over the bias cell (X1 only) and stages
1-4 (the fifth, the load, is left out in both chains).

Toggle rate. A run at frequency f: SETTLE_CYCLES cycles after the first input
edge, then MEASURED_CYCLES cycles; in each measured cycle and at each stage 1-4
the output's greatest and least value over the cycle (ngspice `meas MAX/MIN`).
The X1 chain holds the stated swing when in every measured cycle every stage's
differential output V(outp)-V(outn) reaches at least +lo and at most -lo, lo the
lower limit of the stated swing window (spec data, cells.imc_sclbuf_x1.stated.
<corner>.swing). The buf_4 chain has no stated swing; it holds its (rail-to-rail)
swing when every stage's output reaches at least (1-r)*vdd and at most r*vdd,
r = measured_table.cmos_rail_fraction of the spec data. The search is count-
limited: the frequency grid GRID_GHZ in rising order until the first frequency
that does not hold (the first bracket; a grid whose first point fails, or that
never fails, is an error), then BISECT_STEPS bisections of that bracket; the
greatest toggle rate is the bracket's held end, the resolution its width.

Supply current. At the stated clock (spec data measured_table.clock_GHz), with
measured_table.extra_load_fF added to every output of stages 1-4 of both chains
(both outputs of an X1, the output of a buf_4: "equal load" is the same extra
capacitance per output on top of each chain's own next-stage input; the two
cells' own inputs differ, and a clock net adds wire capacitance to every output
alike), over SUPPLY_MEASURED cycles after SUPPLY_SETTLE: the peak, the least and
the average
of the chain's supply current, peak/average, and the peak |di/dt|: the
greatest change of the supply current over any DIDT_WINDOW_PS interval of the
measured cycles divided by DIDT_WINDOW_PS (the current written on the fixed
step, `option interp`, and differenced here). A point derivative of the sampled
current is not a measurement: the ideal sources' ramp corners couple into the
first stage's supply, and its peak grew from 67 to 126 mA/ns (buf_4 chain, typ,
schematic) when the step was halved, while the 5 ps difference quotient moved
by 1 %. The same run measures each stage's delay (mid-level crossing to
mid-level crossing: V(outp)-V(outn) = 0 for X1, vdd/2 for buf_4) and checks that
both chains hold their swing at the clock (a chain that does not reach the clock
gives no supply figure).

Independent checks (section "checks" below) and the report table are at the end.
Units: GHz, ps, V, uA, mA/ns, fF, um^2.
"""
from __future__ import annotations

import hashlib
import math
import re
import shutil
from pathlib import Path
from typing import Callable

from . import simulate, spec, spice
from .spec import FlowError
from .verdict import Verdict

X1 = simulate.X1
BUF4 = "sg13g2_buf_4"
CHAINS = ("x1", "buf4")
STAGES = simulate.STAGES                 # stages 1..4 are measured; 5 is the load
LOAD_STAGE = simulate.LOAD_STAGE
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
BUF4_PORTS = ["x", "a", "vdd", "vss"]

EDGE_PS = simulate.T_EDGE_PS             # both chains' input ramp (0-100 %)
DELAY_PS = simulate.T_DELAY_PS           # the first input edge
SETTLE_CYCLES = 6
MEASURED_CYCLES = 3
STEP_PS = 1.0                            # fixed step of every transient

GRID_GHZ = tuple(round(1.0 + 0.5 * i, 3) for i in range(19))    # 1.0 .. 10.0
BISECT_STEPS = 4                         # resolution 0.5 GHz / 2**4 = 31.25 MHz

SUPPLY_SETTLE = 3                        # the supply bench: cycles before ...
SUPPLY_MEASURED = 2                      # ... and cycles measured at the clock
DIDT_WINDOW_PS = 5.0                     # di/dt: the supply current's change over
                                         # 5 ps (a quarter of the input edge)


# ----------------------------------------------------------------- inputs ---

def table_data() -> dict:
    """measured_table of the spec data: clock_GHz, extra_load_fF, cmos_rail_fraction."""
    d = spec.load().get("measured_table")
    if not isinstance(d, dict):
        raise FlowError("spec data has no measured_table")
    out = {}
    for k in ("clock_GHz", "extra_load_fF", "cmos_rail_fraction"):
        x = d.get(k)
        if not simulate._finite(x) or x < 0:
            raise FlowError(f"measured_table.{k} is not a number >= 0: {x!r}")
        out[k] = float(x)
    if out["clock_GHz"] <= 0 or not 0 < out["cmos_rail_fraction"] < 0.5:
        raise FlowError(f"measured_table out of range: {d!r}")
    return out


def swing_low(corner: str) -> float:
    """The lower limit of X1's stated swing window at a corner (V)."""
    lo, _ = simulate._window(simulate.stated(X1, corner).get("swing"), "swing")
    return lo


def levels(chain: str, corner: str) -> tuple[float, float]:
    """(high, low): a stage holds its swing when its output reaches >= high and
    <= low in every measured cycle."""
    if chain == "x1":
        lo = swing_low(corner)
        return lo, -lo
    if chain == "buf4":
        r = table_data()["cmos_rail_fraction"]
        vdd = float(spec.corner(corner)["vdd"])
        return (1 - r) * vdd, r * vdd
    raise FlowError(f"unknown chain '{chain}' (known: {', '.join(CHAINS)})")


def buf4_netlist(path=None) -> Path:
    """The kit's standard-cell SPICE netlist (included, never copied), or `path`;
    its sg13g2_buf_4 must have the ports X A VDD VSS in that order."""
    p = Path(path) if path is not None else spec.kit_file(KIT_SPICE)
    if not p.is_file():
        raise FlowError(f"netlist missing: {p}")
    ports = [x.lower() for x in simulate.subckt_ports(p, BUF4)]
    if ports != BUF4_PORTS:
        raise FlowError(f"{p}: .subckt {BUF4} ports {ports}, expected {BUF4_PORTS}")
    return p


def _num(x: float) -> str:
    return f"{x:.6g}"


def period_ps(f_ghz: float) -> float:
    if not simulate._finite(f_ghz) or f_ghz <= 0:
        raise FlowError(f"frequency is not a positive number: {f_ghz!r}")
    return 1000.0 / f_ghz


# ----------------------------------------------------------------- decks ---

def circuit(chain: str, corner: str, source: str, rd: Path, f_ghz: float,
            extra_fF: float = 0.0, *, netlists: dict | None = None) -> tuple[str, dict]:
    """A chain's circuit (no analyses) driven at f_ghz. Returns the deck text and
    its vectors: 'out' {k: expression of stage k's output, k = 0 the input},
    'supply' (the chain's VDD current, A), 'mid' (the output's crossing level)."""
    if extra_fF < 0:
        raise FlowError(f"extra load {extra_fF} fF is negative")
    per = period_ps(f_ghz)
    width = per / 2 - EDGE_PS
    if width <= 0:
        raise FlowError(f"{f_ghz} GHz: half period {per / 2:.1f} ps is not longer than "
                        f"the {EDGE_PS} ps input edge")
    if chain == "x1":
        deck, _vsw = simulate.chain_circuit(corner, source, rd, netlists=netlists,
                                            delay_ps=DELAY_PS, edge_ps=EDGE_PS,
                                            width_ps=width, period_ps=per)
        if extra_fF > 0:
            deck += "".join(f"CL{k}{s} s{k}{s} 0 {_num(extra_fF)}f\n"
                            for k in range(1, STAGES + 1) for s in "pn")
        out = {k: f"v(s{k}p)-v(s{k}n)" for k in range(0, STAGES + 1)}
        supply = "-(" + "+".join(["i(vb)"] + [f"i(v{k})" for k in range(1, STAGES + 1)]) + ")"
        return deck, {"out": out, "supply": supply, "mid": 0.0}
    if chain == "buf4":
        spec.corner(corner)
        nb = buf4_netlist(netlists.get(BUF4) if netlists else None)
        deck = spice.header(corner, [nb], f"{BUF4} four-stage chain (kit netlist)")
        deck += "".join(f"V{k} vdd{k} 0 {{vdd}}\n" for k in range(1, LOAD_STAGE + 1))
        deck += (f"VIN b0 0 DC 0 PULSE(0 {{vdd}} {_num(DELAY_PS)}p {_num(EDGE_PS)}p "
                 f"{_num(EDGE_PS)}p {_num(width)}p {_num(per)}p)\n")
        deck += "".join(f"X{k} b{k} b{k-1} vdd{k} 0 {BUF4}\n" for k in range(1, LOAD_STAGE + 1))
        if extra_fF > 0:
            deck += "".join(f"CL{k} b{k} 0 {_num(extra_fF)}f\n" for k in range(1, STAGES + 1))
        out = {k: f"v(b{k})" for k in range(0, STAGES + 1)}
        supply = "-(" + "+".join(f"i(v{k})" for k in range(1, STAGES + 1)) + ")"
        return deck, {"out": out, "supply": supply,
                      "mid": float(spec.corner(corner)["vdd"]) / 2}
    raise FlowError(f"unknown chain '{chain}' (known: {', '.join(CHAINS)})")


def window_ps(f_ghz: float, settle: int = SETTLE_CYCLES,
              measured: int = MEASURED_CYCLES) -> tuple[float, float, float]:
    """(start of the measured cycles, period, stop time) in ps."""
    per = period_ps(f_ghz)
    if settle < 1 or measured < 1:
        raise FlowError(f"cycle counts must be >= 1 (settle {settle}, measured {measured})")
    t0 = DELAY_PS + settle * per
    return t0, per, t0 + measured * per


def _tran(step_ps: float, stop_ps: float) -> str:
    """A transient on a fixed step: the output written on the step (`option interp`)
    and no internal step longer than it."""
    if not step_ps > 0:
        raise FlowError(f"time step {step_ps} ps is not positive")
    return f"option interp\ntran {_num(step_ps)}p {_num(stop_ps)}p 0 {_num(step_ps)}p"


def _extreme_meas(vec: dict, t0: float, per: float, measured: int) -> tuple[list, list]:
    body, expect = [], []
    for k in range(1, STAGES + 1):
        body.append(f"let out{k} = {vec['out'][k]}")
        for i in range(measured):
            a, b = t0 + i * per, t0 + (i + 1) * per
            for fn, tag in (("max", "mx"), ("min", "mn")):
                body.append(f"meas tran {tag}{k}c{i} {fn} out{k} from={_num(a)}p to={_num(b)}p")
                expect.append(f"{tag}{k}c{i}")
    return body, expect


def _extremes(m: dict, measured: int) -> dict:
    return {(k, i): (m[f"mx{k}c{i}"], m[f"mn{k}c{i}"])
            for k in range(1, STAGES + 1) for i in range(measured)}


def swing_run(chain: str, corner: str, source: str, f_ghz: float, run_dir: Path, *,
              step_ps: float = STEP_PS, extra_fF: float = 0.0, settle: int = SETTLE_CYCLES,
              measured: int = MEASURED_CYCLES, netlists: dict | None = None,
              name: str | None = None) -> dict:
    """One transient of a chain at f_ghz: {(stage, cycle): (greatest, least)} of
    each stage's output over each measured cycle (V)."""
    name = name or f"{chain}_{f_ghz:.6g}GHz"
    rd = Path(run_dir) / name
    rd.mkdir(parents=True, exist_ok=True)
    deck, vec = circuit(chain, corner, source, rd, f_ghz, extra_fF, netlists=netlists)
    t0, per, stop = window_ps(f_ghz, settle, measured)
    body, expect = _extreme_meas(vec, t0, per, measured)
    m = spice.run_deck(deck + spice.control("\n".join([_tran(step_ps, stop)] + body)),
                       rd, name, expect)
    return _extremes(m, measured)


# ---------------------------------------------------------------- judging ---

def judge_held(extremes: dict, high: float, low: float) -> dict:
    """The held-swing judge on numbers. extremes: {(stage, cycle): (greatest,
    least)} of each stage's output over each measured cycle. Held when every
    greatest >= high and every least <= low (the limits included). Returns ok,
    the least margin (V; negative when not held) and where it is. No values, or
    a value that is not a finite number, raise FlowError: a missing measurement
    is never judged."""
    if not extremes:
        raise FlowError("no stage output measured")
    if not (simulate._finite(high) and simulate._finite(low)) or low >= high:
        raise FlowError(f"held-swing levels not ordered numbers: high {high!r}, low {low!r}")
    margins = {}
    for key, pair in extremes.items():
        if not isinstance(pair, (tuple, list)) or len(pair) != 2 \
                or not all(simulate._finite(x) for x in pair):
            raise FlowError(f"output of stage/cycle {key} not measured: {pair!r}")
        g, lst = pair
        k, i = key
        margins[f"stage{k}.cycle{i}.up"] = g - high
        margins[f"stage{k}.cycle{i}.down"] = low - lst
    (at, least), _ = simulate.least_greatest(margins)
    ok = least >= 0
    return {"ok": ok, "margin": least, "at": at, "values": len(extremes),
            "detail": (f"held: least margin {least * 1000:.1f} mV at {at}" if ok else
                       f"not held: {at} misses its level by {-least * 1000:.1f} mV")}


def search(holds: Callable[[float], bool], grid, steps: int) -> dict:
    """Count-limited search for the greatest frequency that holds: the grid in
    rising order until the first point that does not hold (the first bracket),
    then `steps` bisections of that bracket. At most len(grid) + steps calls.
    The lowest grid point not holding, or no grid point failing, raises
    FlowError (no bracket, no figure)."""
    g = [float(x) for x in grid]
    if len(g) < 2 or any(not simulate._finite(x) or x <= 0 for x in g) \
            or any(b <= a for a, b in zip(g, g[1:])):
        raise FlowError(f"search grid must be two or more rising positive numbers: {grid!r}")
    if not isinstance(steps, int) or steps < 0:
        raise FlowError(f"bisection steps must be a count >= 0: {steps!r}")
    evaluated: list[tuple[float, bool]] = []

    def ev(f: float) -> bool:
        ok = holds(f)
        if not isinstance(ok, bool):
            raise FlowError(f"undecided at {f:g}: {ok!r}")
        evaluated.append((f, ok))
        return ok

    if not ev(g[0]):
        raise FlowError(f"does not hold at the grid's lowest point {g[0]:g}")
    lo, hi = g[0], None
    for f in g[1:]:
        if ev(f):
            lo = f
        else:
            hi = f
            break
    if hi is None:
        raise FlowError(f"holds at every grid point up to {g[-1]:g}: no bracket")
    for _ in range(steps):
        mid = (lo + hi) / 2
        if ev(mid):
            lo = mid
        else:
            hi = mid
    return {"greatest": lo, "first_fail": hi, "resolution": hi - lo,
            "evaluated": evaluated, "runs": len(evaluated)}


# ------------------------------------------------------------ toggle rate ---

def toggle_rate(corner: str, source: str = "pex", run_dir=None, *, chains=CHAINS,
                grid=GRID_GHZ, steps: int = BISECT_STEPS, step_ps: float = STEP_PS,
                settle: int = SETTLE_CYCLES, measured: int = MEASURED_CYCLES,
                netlists: dict | None = None) -> dict:
    """The greatest toggle rate (GHz) of each chain, each stage loaded by the next
    cell's input only (no extra load). Per chain: GHz (the held end of the last
    bracket), first_fail_GHz, resolution_GHz, runs, the least margin (V) at both
    ends, and every evaluated frequency."""
    spec.corner(corner)
    rd = _run_dir(run_dir, source, corner, "toggle")
    out = {"corner": corner, "source": source, "step_ps": step_ps, "settle": settle,
           "measured": measured, "grid_GHz": list(grid), "steps": steps}
    for chain in chains:
        high, low = levels(chain, corner)
        judged: dict[float, dict] = {}

        def holds(f: float, chain=chain, high=high, low=low, judged=judged) -> bool:
            ex = swing_run(chain, corner, source, f, rd, step_ps=step_ps, settle=settle,
                           measured=measured, netlists=netlists)
            judged[f] = judge_held(ex, high, low)
            return judged[f]["ok"]

        try:
            s = search(holds, grid, steps)
        except FlowError as e:
            raise FlowError(f"toggle rate of the {chain} chain at {corner} ({source}): {e}") from e
        out[chain] = {"GHz": s["greatest"], "first_fail_GHz": s["first_fail"],
                      "resolution_GHz": s["resolution"], "runs": s["runs"],
                      "levels_V": [high, low],
                      "margin_at_GHz_V": judged[s["greatest"]]["margin"],
                      "margin_at_first_fail_V": judged[s["first_fail"]]["margin"],
                      "evaluated": [(f, ok, judged[f]["margin"]) for f, ok in s["evaluated"]]}
    return out


def _run_dir(run_dir, source: str, corner: str, bench: str) -> Path:
    d = Path(run_dir) if run_dir else spec.BUILD / "table" / f"{source}_{corner}"
    d = d / bench
    d.mkdir(parents=True, exist_ok=True)
    return d


# ---------------------------------------------------------- supply current ---

def supply_run(chain: str, corner: str, source: str, f_ghz: float, extra_fF: float,
               run_dir: Path, *, step_ps: float = STEP_PS, settle: int = SUPPLY_SETTLE,
               measured: int = SUPPLY_MEASURED, netlists: dict | None = None,
               name: str | None = None) -> dict:
    """One transient of a chain at f_ghz with extra_fF on every output of stages
    1-4: the chain's supply current over the measured cycles (peak, least and
    average, uA; peak |di/dt|, mA/ns), every stage's rising and falling delay (ps,
    the output's mid-level crossing after the input's, first edges of the
    measured cycles) and the extremes of every stage's output per measured cycle."""
    name = name or f"{chain}_supply_{f_ghz:.6g}GHz_{_num(step_ps)}ps"
    rd = Path(run_dir) / name
    rd.mkdir(parents=True, exist_ok=True)
    deck, vec = circuit(chain, corner, source, rd, f_ghz, extra_fF, netlists=netlists)
    t0, per, stop = window_ps(f_ghz, settle, measured)
    a, b = f"{_num(t0)}p", f"{_num(stop)}p"
    data = rd / "supply.txt"
    body = [_tran(step_ps, stop),
            f"let isup = {vec['supply']}",
            f"meas tran ipk max isup from={a} to={b}",
            f"meas tran imin min isup from={a} to={b}",
            f"meas tran iavg avg isup from={a} to={b}",
            f"wrdata {data} isup"]
    expect = ["ipk", "imin", "iavg"]
    eb, ee = _extreme_meas(vec, t0, per, measured)
    body += eb
    expect += ee
    mid = _num(vec["mid"])
    body.append(f"let out0 = {vec['out'][0]}")
    lines, names = spice.stage_delay_meas([f"out{k}" for k in range(0, STAGES + 1)], mid, 1, a)
    body += lines
    expect += names
    m = spice.run_deck(deck + spice.control("\n".join(body)), rd, name, expect)
    delays = spice.stage_delays(m, STAGES)
    for k, d in delays.items():
        for e, x in d.items():
            if not 0 < x < per / 2:
                raise FlowError(f"{chain} stage {k} {e} delay {x:.1f} ps outside (0, "
                                f"{per / 2:.0f}) ps: edges not paired")
    t, i = _read_wrdata(data, 1, None, scale=True)
    return {"peak_uA": m["ipk"] * 1e6, "least_uA": m["imin"] * 1e6,
            "avg_uA": m["iavg"] * 1e6,
            "didt_mA_per_ns": window_didt([x * 1e12 for x in t], i, t0, stop, step_ps),
            "delay_ps": delays, "extremes": _extremes(m, measured)}


def window_didt(t_ps: list, i_a: list, t0: float, stop: float, step_ps: float,
                window_ps: float = DIDT_WINDOW_PS) -> float:
    """The greatest |i(t + window) - i(t)| / window over the windows inside
    [t0, stop], in mA/ns, from a current i_a (A) sampled on the fixed step t_ps
    (ps). Samples off the step raise FlowError."""
    k = int(round(window_ps / step_ps))
    if k < 1 or abs(k * step_ps - window_ps) > 1e-9 * window_ps:
        raise FlowError(f"di/dt window {window_ps} ps is not a whole number of {step_ps} ps steps")
    if len(t_ps) != len(i_a) or len(t_ps) < k + 2:
        raise FlowError("supply current: too few samples")
    for a, b in zip(t_ps, t_ps[1:]):
        if abs((b - a) - step_ps) > 1e-3 * step_ps:
            raise FlowError(f"supply current not on the fixed {step_ps} ps step ({a} to {b} ps)")
    tol = 1e-3 * step_ps
    best = None
    for j in range(len(t_ps) - k):
        if t_ps[j] >= t0 - tol and t_ps[j + k] <= stop + tol:
            d = abs(i_a[j + k] - i_a[j]) / window_ps
            best = d if best is None or d > best else best
    if best is None:
        raise FlowError(f"no {window_ps} ps window inside {t0}..{stop} ps")
    return best * 1e6


def _mean_delay(delays: dict) -> float:
    xs = [d[e] for d in delays.values() for e in ("rise", "fall")]
    return sum(xs) / len(xs)


def supply_peak(corner: str, source: str = "pex", run_dir=None, *, chains=CHAINS,
                step_ps: float = STEP_PS, settle: int = SUPPLY_SETTLE,
                measured: int = SUPPLY_MEASURED, netlists: dict | None = None) -> dict:
    """The supply-current row at the stated clock and equal load (spec data
    measured_table): per chain peak, least and average supply current (uA),
    peak/average, peak |di/dt| (mA/ns), delay per stage (ps, and the mean over
    stages 1-4 and both edges). A chain that does not hold its swing at the clock
    raises FlowError: it gives no figure."""
    spec.corner(corner)
    td = table_data()
    rd = _run_dir(run_dir, source, corner, "supply")
    out = {"corner": corner, "source": source, "clock_GHz": td["clock_GHz"],
           "extra_load_fF": td["extra_load_fF"], "step_ps": step_ps,
           "settle": settle, "measured": measured}
    for chain in chains:
        r = supply_run(chain, corner, source, td["clock_GHz"], td["extra_load_fF"], rd,
                       step_ps=step_ps, settle=settle, measured=measured, netlists=netlists)
        held = judge_held(r.pop("extremes"), *levels(chain, corner))
        if not held["ok"]:
            raise FlowError(f"the {chain} chain does not hold its swing at the stated clock "
                            f"{td['clock_GHz']} GHz at {corner} ({source}): {held['detail']}")
        if not r["avg_uA"] > 0:
            raise FlowError(f"the {chain} chain's average supply current {r['avg_uA']} uA "
                            f"is not positive")
        r["peak_over_avg"] = r["peak_uA"] / r["avg_uA"]
        r["delay_mean_ps"] = _mean_delay(r["delay_ps"])
        r["held_margin_V"] = held["margin"]
        out[chain] = r
    return out


# ------------------------------------------------------------------ checks ---
# Each reported figure against an independent simulation, with a relative
# tolerance below 1/2 so that a figure off by a factor of 2 either way fails
# (the project's rule: a ratio of 2 or 1/2 lies outside 1 +- tol for tol < 0.5).
#
# - X1 toggle rate and delay: a macromodel of the chain computed in Python
#   (numpy), not by ngspice's transient or this module's pulse source: each stage
#   is its static transfer curve (a DC sweep of the chain, V(out k) against
#   V(out k-1)) followed by one pole (an AC analysis of the chain at the balanced
#   point: the -3 dB frequency of |V(out k)/V(out k-1)|). A limiting stage whose
#   speed is set by its output node's RC is this model to first order; it leaves
#   out the pair's gate-drain feed-through, higher poles and the capacitances'
#   voltage dependence, hence TOL_MODEL.
# - buf_4 toggle rate: the narrowest single pulse (50 % to 50 % width W, high and
#   low, each from a settled chain) that every stage passes at full swing, found
#   by the same count-limited search over 1/(2W); a periodic train at f is a run
#   of such pulses of width 1/(2f), and a CMOS chain that reaches its rails
#   starts every pulse from the same settled state, so both limits agree to
#   within the pulse's start-up (TOL_PULSE). buf_4 delay: a single edge each way
#   from a settled chain (a piecewise-linear source) at the equal load.
# - Peak and least supply current, peak/average and peak |di/dt|: the supply
#   bench again at half the step (STEP_PS / 2), TOL_STEP: a 20 ps edge sampled
#   at 1 ps is resolved to about 1 %, so a step error beyond 10 % is a fault.
# - Average supply current: X1 against the chain's DC operating point (the tail
#   and reference currents are constant; the capacitive currents average to
#   zero over whole cycles), TOL_DC; buf_4 against the charge drawn in one whole
#   cycle at a quarter of the clock (INTEG) times the clock (CMOS takes a fixed
#   charge per cycle while it reaches its rails), TOL_CHARGE.
TOL_MODEL = 0.25
TOL_PULSE = 0.15
TOL_STEP = 0.10
TOL_DC = 0.05
TOL_CHARGE = 0.10
MODEL_DT_PS = 0.2                        # the macromodel's fixed step
DC_SPAN_V = 0.6                          # the transfer sweep, -span..+span
DC_STEP_V = 0.005
PULSE_GAP_PS = 800                       # settling before each single pulse
EDGE_GAP_PS = 1000                       # settling before each single edge


def compare(value: float, reference: float, tol: float) -> dict:
    """ok when |value/reference - 1| <= tol (limit included); a missing or
    non-finite figure, or a zero reference, is not ok."""
    if not (simulate._finite(value) and simulate._finite(reference)) or reference == 0:
        return {"value": value, "reference": reference, "ratio": None, "tol": tol, "ok": False}
    ratio = value / reference
    return {"value": value, "reference": reference, "ratio": ratio, "tol": tol,
            "ok": abs(ratio - 1) <= tol + 1e-12}


def _read_wrdata(path: Path, nvec: int, rows: int | None,
                 scale: bool = False) -> list[list[float]]:
    """ngspice wrdata columns (scale, value) per vector -> nvec value columns
    (with the scale first when `scale`); `rows` the expected count, if given."""
    if not path.is_file():
        raise FlowError(f"ngspice wrote no data: {path}")
    cols: list[list[float]] = [[] for _ in range(nvec)]
    sc: list[float] = []
    for ln in path.read_text().splitlines():
        if not ln.strip():
            continue
        try:
            xs = [float(t) for t in ln.split()]
        except ValueError as e:
            raise FlowError(f"unparsed line in {path}: {ln[:80]!r}") from e
        if len(xs) != 2 * nvec or not all(math.isfinite(x) for x in xs):
            raise FlowError(f"unparsed line in {path}: {ln[:80]!r}")
        sc.append(xs[0])
        for j in range(nvec):
            cols[j].append(xs[2 * j + 1])
    if rows is not None and len(cols[0]) != rows:
        raise FlowError(f"{path}: {len(cols[0])} rows, expected {rows}")
    if not cols[0]:
        raise FlowError(f"{path}: no data")
    return [sc] + cols if scale else cols


def x1_transfer(corner: str, source: str, run_dir: Path, *, netlists: dict | None = None) -> dict:
    """Each X1 stage's static transfer from a DC sweep of the chain's input:
    {k: (V(out k-1) rising, V(out k))} for k = 1..4."""
    rd = Path(run_dir) / "x1_dc"
    rd.mkdir(parents=True, exist_ok=True)
    deck, vec = circuit("x1", corner, source, rd, table_data()["clock_GHz"], netlists=netlists)
    data = rd / "transfer.txt"
    rows = int(round(2 * DC_SPAN_V / DC_STEP_V)) + 1
    body = [f"dc VD {_num(-DC_SPAN_V)} {_num(DC_SPAN_V)} {_num(DC_STEP_V)}"]
    body += [f"let d{k} = {vec['out'][k]}" for k in range(STAGES + 1)]
    body += ["let npt = length(d0)", "print npt",
             f"wrdata {data} " + " ".join(f"d{k}" for k in range(STAGES + 1))]
    m = spice.run_deck(deck + spice.control("\n".join(body)), rd, "x1_dc", ["npt"])
    if round(m["npt"]) != rows:
        raise FlowError(f"transfer sweep gave {m['npt']} points, expected {rows}")
    d = _read_wrdata(data, STAGES + 1, rows)
    out = {}
    for k in range(1, STAGES + 1):
        pairs = sorted(zip(d[k - 1], d[k]))
        out[k] = ([p[0] for p in pairs], [p[1] for p in pairs])
    return out


def x1_poles(corner: str, source: str, run_dir: Path, extra_fF: float = 0.0, *,
             netlists: dict | None = None) -> dict:
    """Each X1 stage's pole from an AC analysis of the chain at its balanced point
    (input differential 0): {k: {'f3dB_GHz', 'gain'}} of |V(out k)/V(out k-1)|."""
    rd = Path(run_dir) / f"x1_ac_{_num(extra_fF)}fF"
    rd.mkdir(parents=True, exist_ok=True)
    deck, vec = circuit("x1", corner, source, rd, table_data()["clock_GHz"], extra_fF,
                        netlists=netlists)
    body = ["alter VD dc=0", "alter @VD[acmag]=1", "ac dec 100 1e7 1e12"]
    expect = []
    for k in range(1, STAGES + 1):
        body += [f"let h{k} = abs(({vec['out'][k]})/({vec['out'][k-1]}))",
                 f"let g{k} = h{k}[0]", f"let hn{k} = h{k}/g{k}",
                 f"meas ac f3db{k} when hn{k}=0.7071068 fall=1"]
        expect += [f"g{k}", f"f3db{k}"]
    body.append("print " + " ".join(f"g{k}" for k in range(1, STAGES + 1)))
    m = spice.run_deck(deck + spice.control("\n".join(body)), rd, "x1_ac", expect)
    out = {}
    for k in range(1, STAGES + 1):
        if not (m[f"f3db{k}"] > 0 and m[f"g{k}"] > 1):
            raise FlowError(f"stage {k}: no pole or no gain (gain {m[f'g{k}']}, "
                            f"f3dB {m[f'f3db{k}']} Hz)")
        out[k] = {"f3dB_GHz": m[f"f3db{k}"] / 1e9, "gain": m[f"g{k}"]}
    return out


def model_chain(f_ghz: float, transfer: dict, poles: dict, vsw: float, settle: int,
                measured: int, dt: float = MODEL_DT_PS):
    """The macromodel's waveforms: time (ps), input and each stage's output (V),
    the input a trapezoid of period 1000/f_ghz ps written here from the
    frequency (not through this module's PULSE source)."""
    import numpy as np
    T = 1e3 / f_ghz
    t = np.arange(0.0, DELAY_PS + (settle + measured) * T + dt / 2, dt)
    ph = np.mod(t - DELAY_PS, T)
    half = T / 2
    x = np.interp(ph, [0, EDGE_PS, half, half + EDGE_PS, T], [-vsw, vsw, vsw, -vsw, -vsw])
    x[t < DELAY_PS] = -vsw
    outs = []
    prev = x
    for k in range(1, STAGES + 1):
        xs, ys = transfer[k]
        tgt = np.interp(prev, xs, ys)
        tau = 1e3 / (2 * math.pi * poles[k]["f3dB_GHz"])
        a = math.exp(-dt / tau)
        v = np.empty_like(tgt)
        acc = float(tgt[0])
        b = 1 - a
        for i, g in enumerate(tgt.tolist()):
            acc = a * acc + b * g
            v[i] = acc
        outs.append(v)
        prev = v
    return t, x, outs


def model_extremes(t, outs, t0: float, per: float, measured: int) -> dict:
    ex = {}
    for k, v in enumerate(outs, start=1):
        for i in range(measured):
            sel = (t >= t0 + i * per - 1e-9) & (t <= t0 + (i + 1) * per + 1e-9)
            ex[(k, i)] = (float(v[sel].max()), float(v[sel].min()))
    return ex


def _crossing(t, v, level: float, after: float, rising: bool) -> float:
    import numpy as np
    s = v - level
    idx = np.nonzero((t[1:] > after) & ((s[:-1] < 0) & (s[1:] >= 0) if rising
                                         else (s[:-1] > 0) & (s[1:] <= 0)))[0]
    if len(idx) == 0:
        raise FlowError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after} ps")
    i = int(idx[0])
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def model_delays(t, x, outs, t0: float) -> dict:
    """Each model stage's rising and falling delay (ps) at the first edges after t0."""
    wave = [x] + list(outs)
    out = {}
    for k in range(1, STAGES + 1):
        d = {}
        for e, rising in (("rise", True), ("fall", False)):
            a = _crossing(t, wave[k - 1], 0.0, t0, rising)
            b = _crossing(t, wave[k], 0.0, a, rising)
            d[e] = b - a
        out[k] = d
    return out


def pulse_run(corner: str, width_ps: float, run_dir: Path, *, step_ps: float = STEP_PS,
              netlists: dict | None = None) -> dict:
    """The buf_4 chain (no extra load) driven by one high pulse and then one low
    pulse of 50 %-to-50 % width width_ps, each after PULSE_GAP_PS of settling:
    {(stage, 0): (greatest during the high pulse, least during the low pulse)}."""
    if not width_ps > EDGE_PS:
        raise FlowError(f"pulse width {width_ps} ps not longer than the edge {EDGE_PS} ps")
    name = f"buf4_pulse_{width_ps:.6g}ps"
    rd = Path(run_dir) / name
    rd.mkdir(parents=True, exist_ok=True)
    vdd = float(spec.corner(corner)["vdd"])
    deck, vec = circuit("buf4", corner, "kit", rd, table_data()["clock_GHz"], netlists=netlists)
    deck = "\n".join(ln for ln in deck.splitlines() if not ln.startswith("VIN ")) + "\n"
    e, w, g = EDGE_PS, width_ps, PULSE_GAP_PS
    t1 = g                                   # high pulse from 0
    t2 = t1 + w + e + g                      # rise to stay high
    t3 = t2 + e + g                          # low pulse from vdd
    stop = t3 + w + e + g
    pts = [(0, 0), (t1, 0), (t1 + e, vdd), (t1 + w, vdd), (t1 + w + e, 0), (t2, 0),
           (t2 + e, vdd), (t3, vdd), (t3 + e, 0), (t3 + w, 0), (t3 + w + e, vdd)]
    deck += "VIN b0 0 PWL(" + " ".join(f"{_num(a)}p {_num(b)}" for a, b in pts) + ")\n"
    body = [_tran(step_ps, stop)]
    expect = []
    for k in range(1, STAGES + 1):
        body += [f"meas tran hi{k} max {vec['out'][k]} from={_num(t1)}p to={_num(t2)}p",
                 f"meas tran lo{k} min {vec['out'][k]} from={_num(t3)}p to={_num(stop)}p"]
        expect += [f"hi{k}", f"lo{k}"]
    m = spice.run_deck(deck + spice.control("\n".join(body)), rd, name, expect)
    return {(k, 0): (m[f"hi{k}"], m[f"lo{k}"]) for k in range(1, STAGES + 1)}


def edge_run(corner: str, extra_fF: float, run_dir: Path, *, step_ps: float = STEP_PS,
             netlists: dict | None = None) -> dict:
    """The buf_4 chain at extra_fF per output driven by one rising and one falling
    edge, each after EDGE_GAP_PS: each stage's delay (ps), mid-level to mid-level."""
    name = f"buf4_edges_{_num(extra_fF)}fF"
    rd = Path(run_dir) / name
    rd.mkdir(parents=True, exist_ok=True)
    vdd = float(spec.corner(corner)["vdd"])
    deck, vec = circuit("buf4", corner, "kit", rd, table_data()["clock_GHz"], extra_fF,
                        netlists=netlists)
    deck = "\n".join(ln for ln in deck.splitlines() if not ln.startswith("VIN ")) + "\n"
    e, g = EDGE_PS, EDGE_GAP_PS
    pts = [(0, 0), (g, 0), (g + e, vdd), (2 * g, vdd), (2 * g + e, 0)]
    deck += "VIN b0 0 PWL(" + " ".join(f"{_num(a)}p {_num(b)}" for a, b in pts) + ")\n"
    body = [_tran(step_ps, 3 * g)]
    expect = []
    lines, names = spice.stage_delay_meas([vec["out"][k] for k in range(STAGES + 1)], _num(vdd / 2))
    body += lines
    expect += names
    m = spice.run_deck(deck + spice.control("\n".join(body)), rd, name, expect)
    return spice.stage_delays(m, STAGES)


def x1_dc_supply(corner: str, source: str, run_dir: Path, *, netlists: dict | None = None) -> float:
    """The X1 chain's supply current (uA, bias cell and stages 1-4) at its DC
    operating point (input at -vsw)."""
    rd = Path(run_dir) / "x1_op"
    rd.mkdir(parents=True, exist_ok=True)
    deck, vec = circuit("x1", corner, source, rd, table_data()["clock_GHz"], netlists=netlists)
    body = ["op", f"let isup = {vec['supply']}", "print isup"]
    m = spice.run_deck(deck + spice.control("\n".join(body)), rd, "x1_op", ["isup"])
    return m["isup"] * 1e6


def buf4_charge(corner: str, f_ghz: float, run_dir: Path, extra_fF: float, *,
                step_ps: float = STEP_PS, netlists: dict | None = None) -> float:
    """The buf_4 chain's supply charge (fC) over one whole cycle at f_ghz, after
    one settling cycle (ngspice INTEG)."""
    name = f"buf4_charge_{f_ghz:.6g}GHz"
    rd = Path(run_dir) / name
    rd.mkdir(parents=True, exist_ok=True)
    deck, vec = circuit("buf4", corner, "kit", rd, f_ghz, extra_fF, netlists=netlists)
    t0, per, stop = window_ps(f_ghz, 1, 1)
    body = [_tran(step_ps, stop), f"let isup = {vec['supply']}",
            f"meas tran q integ isup from={_num(t0)}p to={_num(stop)}p"]
    m = spice.run_deck(deck + spice.control("\n".join(body)), rd, name, ["q"])
    return m["q"] * 1e15


def _search_tol(tol: float, a: dict, b: dict | None = None) -> float:
    """A check's tolerance plus each search's resolution relative to its value."""
    t = tol + a["resolution_GHz"] / a["GHz"]
    if b:
        t += b["resolution_GHz"] / b["GHz"]
    return t


def check_toggle(corner: str, source: str, run_dir, toggle: dict, *,
                 netlists: dict | None = None, pulse_grid=GRID_GHZ,
                 pulse_steps: int = BISECT_STEPS) -> dict:
    """The toggle rates of `toggle` (a toggle_rate result) against the independent
    methods: the X1 macromodel (searched on GRID_GHZ with BISECT_STEPS, the same
    cycles) and the buf_4 single-pulse limit."""
    rd = _run_dir(run_dir, source, corner, "check_toggle")
    out = {}
    settle, measured = toggle["settle"], toggle["measured"]
    if "x1" in toggle:
        tr = x1_transfer(corner, source, rd, netlists=netlists)
        poles = x1_poles(corner, source, rd, 0.0, netlists=netlists)
        vsw = simulate.input_swing(corner)
        high, low = levels("x1", corner)

        def holds(f: float) -> bool:
            t, _x, outs = model_chain(f, tr, poles, vsw, settle, measured)
            t0, per, _ = window_ps(f, settle, measured)
            return judge_held(model_extremes(t, outs, t0, per, measured), high, low)["ok"]

        s = search(holds, GRID_GHZ, BISECT_STEPS)
        ref = {"GHz": s["greatest"], "resolution_GHz": s["resolution"]}
        c = compare(toggle["x1"]["GHz"], ref["GHz"],
                    _search_tol(TOL_MODEL, toggle["x1"], ref))
        c.update(method="macromodel: DC transfer + AC pole per stage", poles=poles,
                 reference_resolution_GHz=s["resolution"])
        out["toggle_x1"] = c
    if "buf4" in toggle:
        high, low = levels("buf4", corner)

        def holds_p(f: float) -> bool:
            return judge_held(pulse_run(corner, 500.0 / f, rd, step_ps=toggle["step_ps"],
                                        netlists=netlists), high, low)["ok"]

        s = search(holds_p, pulse_grid, pulse_steps)
        ref = {"GHz": s["greatest"], "resolution_GHz": s["resolution"]}
        c = compare(toggle["buf4"]["GHz"], ref["GHz"],
                    _search_tol(TOL_PULSE, toggle["buf4"], ref))
        c.update(method="single pulse: 1/(2 W) of the narrowest pulse passed",
                 least_width_ps=500.0 / s["greatest"], reference_resolution_GHz=s["resolution"])
        out["toggle_buf4"] = c
    return out


def check_supply(corner: str, source: str, run_dir, supply: dict, *,
                 netlists: dict | None = None) -> dict:
    """The supply row of `supply` (a supply_peak result) against the half-step
    bench, the X1 DC operating point, the buf_4 charge per cycle, and the delays
    against the X1 macromodel (TOL_MODEL) and the buf_4 single edges (TOL_STEP:
    the same edge from the same settled state in a different bench)."""
    rd = _run_dir(run_dir, source, corner, "check_supply")
    f, load = supply["clock_GHz"], supply["extra_load_fF"]
    half = supply["step_ps"] / 2
    out = {}
    for chain in CHAINS:
        if chain not in supply:
            continue
        m = supply[chain]
        h = supply_run(chain, corner, source, f, load, rd, step_ps=half,
                       settle=supply["settle"], measured=supply["measured"], netlists=netlists)
        out[f"peak_{chain}"] = compare(m["peak_uA"], h["peak_uA"], TOL_STEP)
        out[f"least_{chain}"] = compare(m["least_uA"], h["least_uA"], TOL_STEP)
        out[f"didt_{chain}"] = compare(m["didt_mA_per_ns"], h["didt_mA_per_ns"], TOL_STEP)
        out[f"peak_over_avg_{chain}"] = compare(m["peak_over_avg"],
                                                h["peak_uA"] / h["avg_uA"], TOL_STEP)
        for k in (f"peak_{chain}", f"least_{chain}", f"didt_{chain}", f"peak_over_avg_{chain}"):
            out[k]["method"] = f"supply bench at {_num(half)} ps step"
    if "x1" in supply:
        out["avg_x1"] = compare(supply["x1"]["avg_uA"],
                                x1_dc_supply(corner, source, rd, netlists=netlists), TOL_DC)
        out["avg_x1"]["method"] = "DC operating point"
        tr = x1_transfer(corner, source, rd, netlists=netlists)
        poles = x1_poles(corner, source, rd, load, netlists=netlists)
        st, ms = supply["settle"], supply["measured"]
        t, x, outs = model_chain(f, tr, poles, simulate.input_swing(corner), st, ms)
        t0, _per, _ = window_ps(f, st, ms)
        out["delay_x1"] = compare(supply["x1"]["delay_mean_ps"],
                                  _mean_delay(model_delays(t, x, outs, t0)), TOL_MODEL)
        out["delay_x1"]["method"] = "macromodel at the equal load"
    if "buf4" in supply:
        q = buf4_charge(corner, f / 4, rd, load, step_ps=supply["step_ps"], netlists=netlists)
        out["avg_buf4"] = compare(supply["buf4"]["avg_uA"], q * f, TOL_CHARGE)
        out["avg_buf4"]["method"] = f"charge per cycle at {_num(f / 4)} GHz times the clock"
        d = edge_run(corner, load, rd, step_ps=supply["step_ps"], netlists=netlists)
        out["delay_buf4"] = compare(supply["buf4"]["delay_mean_ps"], _mean_delay(d), TOL_STEP)
        out["delay_buf4"]["method"] = "single edges from a settled chain"
    return out


# -------------------------------------------------------------------- area ---

def lef_size(path: Path, macro: str) -> tuple[float, float]:
    """(width, height) in um of MACRO `macro`'s SIZE in a LEF file."""
    p = Path(path)
    if not p.is_file():
        raise FlowError(f"LEF missing: {p}")
    text = p.read_text(errors="replace")
    m = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$",
                  text)
    if not m:
        raise FlowError(f"no MACRO {macro} in {p}")
    s = re.search(r"(?m)^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", m.group(1))
    if not s:
        raise FlowError(f"MACRO {macro} in {p} has no SIZE")
    w, h = float(s.group(1)), float(s.group(2))
    if not (w > 0 and h > 0):
        raise FlowError(f"MACRO {macro} in {p}: SIZE {w} BY {h}")
    return w, h


def areas() -> dict:
    """imc_sclbuf_x1 from its committed LEF, sg13g2_buf_4 from the kit's LEF;
    X1's height must be the template's and its width whole sites."""
    wx, hx = lef_size(spec.cell_dir(X1) / f"{X1}.lef", X1)
    site = spec.template()["site"]["width"]
    if abs(hx - spec.cell_height()) > 1e-6 or abs(wx / site - round(wx / site)) > 1e-6:
        raise FlowError(f"{X1} LEF SIZE {wx} BY {hx} is not whole {site} um sites by "
                        f"the template height {spec.cell_height()}")
    wb, hb = lef_size(spec.kit_file(KIT_LEF), BUF4)
    return {"x1": {"w": wx, "h": hx, "um2": wx * hx}, "buf4": {"w": wb, "h": hb, "um2": wb * hb}}


# ------------------------------------------------------------ measurement ---

# Coarse settings for the tests: the frequency grid and bisection steps
# (resolution 0.25 GHz), 3 settling and 2 measured cycles in the toggle-rate runs,
# 2 settling cycles and 1 measured cycle in the supply bench.
QUICK = {"grid": (1.5, 2.5, 3.5, 4.5, 5.5, 6.5, 7.5), "steps": 2, "settle": 3, "measured": 2,
         "supply_settle": 2, "supply_measured": 1}


def _snapshot(source: str, corner: str, rd: Path, netlists: dict | None) -> dict:
    """Copies of the X1 and bias netlists the measurement uses, so a netlist rebuilt
    during the run cannot mix two versions; their sha256 in the result."""
    d = rd / "netlists"
    d.mkdir(parents=True, exist_ok=True)
    snap, sums = {}, {}
    for cell in (simulate.BIAS, X1):
        src = Path(netlists[cell]) if netlists and cell in netlists else \
            spice.netlist(cell, source, corner)
        if not src.is_file():
            raise FlowError(f"netlist missing: {src}")
        dst = d / src.name
        shutil.copy(src, dst)
        snap[cell] = dst
        sums[cell] = {"path": str(src), "sha256": hashlib.sha256(dst.read_bytes()).hexdigest()}
    if netlists and BUF4 in netlists:
        snap[BUF4] = netlists[BUF4]
    return {"netlists": snap, "sums": sums}


def measure(corner: str, source: str = "pex", run_dir=None, *, quick: bool = False,
            netlists: dict | None = None) -> dict:
    """Both rows at one corner with their checks: toggle, supply, checks, area, the
    netlists' sha256 (a netlist that changed during the run is marked, and the
    result does not pass), and the run's wall time in seconds (reported, never a
    limit). quick: the tests' coarse settings QUICK."""
    import time
    start = time.monotonic()
    spec.corner(corner)
    rd = Path(run_dir) if run_dir else spec.BUILD / "table" / f"{source}_{corner}"
    rd.mkdir(parents=True, exist_ok=True)
    snap = _snapshot(source, corner, rd, netlists)
    nl = snap["netlists"]
    kw = dict(grid=QUICK["grid"], steps=QUICK["steps"], settle=QUICK["settle"],
              measured=QUICK["measured"]) if quick else {}
    phases = {}

    def timed(name, fn, *args, **kwargs):
        t = time.monotonic()
        res = fn(*args, **kwargs)
        phases[name] = round(time.monotonic() - t, 1)
        return res

    tog = timed("toggle", toggle_rate, corner, source, rd, netlists=nl, **kw)
    skw = dict(settle=QUICK["supply_settle"], measured=QUICK["supply_measured"]) if quick else {}
    sup = timed("supply", supply_peak, corner, source, rd, netlists=nl, **skw)
    checks = timed("check_toggle", check_toggle, corner, source, rd, tog, netlists=nl,
                   pulse_grid=QUICK["grid"] if quick else GRID_GHZ,
                   pulse_steps=QUICK["steps"] if quick else BISECT_STEPS)
    checks.update(timed("check_supply", check_supply, corner, source, rd, sup, netlists=nl))
    for cell, s in snap["sums"].items():
        p = Path(s["path"])
        if not p.is_file() or hashlib.sha256(p.read_bytes()).hexdigest() != s["sha256"]:
            s["changed_during_run"] = True
    return {"corner": corner, "source": source, "quick": quick, "toggle": tog,
            "supply": sup, "checks": checks, "area": areas(), "netlists": snap["sums"],
            "seconds": round(time.monotonic() - start, 1), "seconds_by_phase": phases}


def passed(result: dict) -> bool:
    ch = result.get("checks") or {}
    return bool(ch) and all(c.get("ok") is True for c in ch.values()) and not any(
        s.get("changed_during_run") for s in (result.get("netlists") or {}).values())


def gate(corner: str, source: str = "pex", run_dir=None) -> Verdict:
    """The measured table's two rows at one corner as a verdict (gate `table`):
    it passes when both rows were measured and every figure agrees with its
    independent check. The figures are measurements, reported, not limits."""
    try:
        r = measure(corner, source, run_dir)
    except FlowError as e:
        return Verdict("table", X1, False, corner, f"[{source}] could not run: {e}")
    ck = r["checks"]
    bad = sorted(k for k, c in ck.items() if c.get("ok") is not True)
    changed = sorted(c for c, s in r["netlists"].items() if s.get("changed_during_run"))
    tg, sp = r["toggle"], r["supply"]
    detail = (f"[{source}] greatest toggle rate X1 {tg['x1']['GHz']:.3f} GHz, buf_4 "
              f"{tg['buf4']['GHz']:.3f} GHz; at {sp['clock_GHz']:g} GHz peak supply current X1 "
              f"{sp['x1']['peak_uA']:.1f} uA (peak/average {sp['x1']['peak_over_avg']:.3f}), buf_4 "
              f"{sp['buf4']['peak_uA']:.1f} uA ({sp['buf4']['peak_over_avg']:.3f}); "
              f"{len(ck) - len(bad)} of {len(ck)} independent checks agree")
    if bad:
        detail += f"; disagree: {', '.join(bad)}"
    if changed:
        detail += f"; netlist changed during the run: {', '.join(changed)}"
    return Verdict("table", X1, passed(r), corner, detail, r)


# ----------------------------------------------------------------- report ---

def _f(x, nd: int) -> str:
    return f"{x:.{nd}f}" if simulate._finite(x) else "n/a"


def _chk(c: dict | None, nd: int) -> str:
    if not c:
        return "not run"
    r = c.get("ratio")
    return (f"{_f(c.get('reference'), nd)} ({c.get('method', '')}; ratio "
            f"{_f(r, 3)}, tol {_f(c.get('tol'), 3)}) {'PASS' if c.get('ok') else 'FAIL'}")


def report(results) -> str:
    """A markdown table per corner: the toggle rate of both chains, peak, least and
    average supply current, peak/average and peak |di/dt| of both chains at the
    stated clock and equal load, delay per stage, the cells' areas, and each
    figure's independent check. `results`: a list (or {corner: result}) of
    measure() results."""
    rs = list(results.values()) if isinstance(results, dict) else list(results)
    order = {c: i for i, c in enumerate(spec.all_corners())}
    parts = []
    for r in sorted(rs, key=lambda r: (order.get(r["corner"], len(order)), r["source"])):
        tg, sp, ck, ar = r["toggle"], r["supply"], r["checks"], r["area"]
        f, load = sp["clock_GHz"], sp["extra_load_fF"]
        x, b = sp["x1"], sp["buf4"]
        sums = r.get("netlists") or {}
        nl = ", ".join(f"{c} {s['sha256'][:12]}{' CHANGED DURING RUN' if s.get('changed_during_run') else ''}"
                       for c, s in sums.items())
        n_ok = sum(1 for c in ck.values() if c.get("ok"))
        parts.append(
            f"### {r['corner']} ({r['source']}{', coarse test grid' if r.get('quick') else ''})\n\n"
            f"Netlists (sha256): {nl}. Checks: {n_ok} of {len(ck)} pass. "
            f"Run: {_f(r.get('seconds'), 0)} s.\n\n"
            "| figure | imc_sclbuf_x1 chain | sg13g2_buf_4 chain | independent check X1 | independent check buf_4 |\n"
            "|---|---|---|---|---|\n"
            f"| greatest toggle rate (GHz), each stage loaded by the next cell only "
            f"| {_f(tg['x1']['GHz'], 3)} (next {_f(tg['x1']['first_fail_GHz'], 3)} fails) "
            f"| {_f(tg['buf4']['GHz'], 3)} (next {_f(tg['buf4']['first_fail_GHz'], 3)} fails) "
            f"| {_chk(ck.get('toggle_x1'), 3)} | {_chk(ck.get('toggle_buf4'), 3)} |\n"
            f"| peak supply current (uA) at {_num(f)} GHz, {_num(load)} fF per output "
            f"| {_f(x['peak_uA'], 1)} | {_f(b['peak_uA'], 1)} "
            f"| {_chk(ck.get('peak_x1'), 1)} | {_chk(ck.get('peak_buf4'), 1)} |\n"
            f"| average supply current (uA) | {_f(x['avg_uA'], 1)} | {_f(b['avg_uA'], 1)} "
            f"| {_chk(ck.get('avg_x1'), 1)} | {_chk(ck.get('avg_buf4'), 1)} |\n"
            f"| peak / average | {_f(x['peak_over_avg'], 3)} | {_f(b['peak_over_avg'], 3)} "
            f"| {_chk(ck.get('peak_over_avg_x1'), 3)} | {_chk(ck.get('peak_over_avg_buf4'), 3)} |\n"
            f"| least supply current (uA) | {_f(x['least_uA'], 1)} | {_f(b['least_uA'], 1)} "
            f"| {_chk(ck.get('least_x1'), 1)} | {_chk(ck.get('least_buf4'), 1)} |\n"
            f"| peak abs di/dt (mA/ns) | {_f(x['didt_mA_per_ns'], 3)} | {_f(b['didt_mA_per_ns'], 3)} "
            f"| {_chk(ck.get('didt_x1'), 3)} | {_chk(ck.get('didt_buf4'), 3)} |\n"
            f"| delay per stage (ps), mean of stages 1-4, rise and fall, at {_num(f)} GHz, "
            f"{_num(load)} fF | {_f(x['delay_mean_ps'], 1)} | {_f(b['delay_mean_ps'], 1)} "
            f"| {_chk(ck.get('delay_x1'), 1)} | {_chk(ck.get('delay_buf4'), 1)} |\n"
            f"| area (um^2), LEF SIZE | {_f(ar['x1']['um2'], 2)} ({_num(ar['x1']['w'])} x "
            f"{_num(ar['x1']['h'])}) | {_f(ar['buf4']['um2'], 2)} ({_num(ar['buf4']['w'])} x "
            f"{_num(ar['buf4']['h'])}, the kit's LEF) | read, not simulated | read, not simulated |\n")
    return "\n".join(parts)


def main(argv=None) -> int:
    import argparse
    import json
    ap = argparse.ArgumentParser(prog="python3 -m immuneclock.table",
                                 description="greatest toggle rate and peak supply current of "
                                             "the four-stage imc_sclbuf_x1 chain beside sg13g2_buf_4")
    ap.add_argument("--source", default="pex", choices=spice.SOURCES)
    ap.add_argument("--corner", action="append",
                    help="a corner of the spec data (repeatable; default: the CI corners)")
    ap.add_argument("--quick", action="store_true",
                    help="the tests' coarse grid (resolution 0.25 GHz, fewer cycles)")
    a = ap.parse_args(argv)
    results, ok = [], True
    for c in a.corner or spec.ci_corners():
        try:
            r = measure(c, a.source, quick=a.quick)
        except FlowError as e:
            print(f"FAIL  table {c} ({a.source}): {e}")
            ok = False
            continue
        rd = spec.BUILD / "table" / f"{a.source}_{c}"
        (rd / "table.json").write_text(json.dumps(r, indent=1, default=str))
        results.append(r)
        ok = ok and passed(r)
    if results:
        text = report(results)
        print(text)
        out = spec.BUILD / "table" / f"report_{a.source}.md"
        out.write_text(text)
    return 0 if ok and results else 1


if __name__ == "__main__":
    raise SystemExit(main())
