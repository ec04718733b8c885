"""The measured table's rows for imc_sclbuf_x1, with the kit's sg13g2_buf_4 beside
it on equal terms (immuneclock library specification, section 6), and the ratios
of section 11.

The chains (one ngspice run each, one thread, a fixed step, a fixed stop time):
- X1: the four-stage chain of immuneclock/simulate.py (`simulate.chain_circuit`):
  one imc_bias, four imc_sclbuf_x1 each loaded by the next one's input, the fourth
  by a fifth; an ideal differential source at SCL levels (the middle of the stated
  swing window, differential -vsw..+vsw) drives the first.
- buf_4: four sg13g2_buf_4, each loaded by the next one's input, the fourth by a
  fifth; an ideal source 0..vdd drives the first. The sg13g2_buf_4 netlist is the
  one Magic extracts from the kit's own layout of sg13g2_buf_4 in the extraction
  style of the corner (section 2's corner-RC pairs), the same extraction as the
  library's cells: build/extract/sg13g2_buf_4/<spice.pex_name> (`buf4_pex`); the
  kit's SPICE netlist has no parasitics and is not used.
Both inputs have the same edge: a linear ramp of EDGE_PS (the same transition
time at both inputs). Every chain stage and the bias cell has its own VDD source;
"the chain's supply current" is the sum over the bias cell (X1 only) and stages
1-4 (the fifth, the load, is left out in both chains).

Toggle rate. A run at frequency f on the fixed step TOGGLE_STEP_PS (2 ps: the
least margins at the edge moved by at most 0.08 mV (X1) and 2 mV (buf_4)
from 1 ps, a few MHz at the margins' slopes of about 75-90 mV/GHz and
1.5 V/GHz; the runs cost 29 % and 52 % less): settle_cycles(chain, f) cycles
after the first input edge, then MEASURED_CYCLES cycles. The X1 chain settles
for at least SETTLE_NS["x1"] (its bias settles over nanoseconds: at 3.1 GHz,
pex, typ, its least margin was -3.74, -1.32, -0.76 and -0.67 mV after 3, 6, 10
and 16 settling cycles; at 1.53 GHz, slow, 0.83, 1.89 and 2.07 mV after 3, 6
and 12: 2 ns leaves about 1 mV, about 13 MHz); the buf_4 chain for at least
SETTLE_NS["buf4"] (at 3.7 GHz, typ, its least margin was 12.3, 79.0, 80.4 and
80.4 mV after 1, 2, 3 and 6 cycles; at 2.2 GHz, slow, 26.8, 50.9, 50.9 and
50.8 mV); each at least SETTLE_MIN_CYCLES cycles. In each measured cycle and at
each stage 1-4 the output's greatest and least value over the cycle (ngspice
`meas MAX/MIN`). The X1 chain holds the stated swing when in every measured
cycle every stage's differential output V(outp)-V(outn) reaches at least +lo
and at most -lo, lo the lower limit of the stated swing window (spec data,
cells.imc_sclbuf_x1.stated.<corner>.swing). The buf_4 chain has no stated
swing; it holds its (rail-to-rail) swing when every stage's output reaches at
least (1-r)*vdd and at most r*vdd, r = measured_table.cmos_rail_fraction of the
spec data. The search is count-limited: the frequency grid GRID_GHZ (1.5 GHz
apart: the runs at low clocks are the longest) in rising order until the first
frequency that does not hold (the first bracket; a grid whose first point
fails, or that never fails, is an error), then bisections of the bracket until
it is RESOLUTION_GHZ wide (at most REFINE_STEPS); the greatest toggle rate is
the bracket's held end, the resolution its width.

Supply current. At the stated clock (spec data measured_table.clock_GHz), with
measured_table.extra_load_fF added to every output of stages 1-4 of both chains
(both outputs of an X1, the output of a buf_4: "equal load" is the same extra
capacitance per output on top of each chain's own next-stage input; the two
cells' own inputs differ, and a clock net adds wire capacitance to every output
alike), over SUPPLY_MEASURED cycles after SUPPLY_SETTLE, by ngspice in the deck:
the peak (`meas MAX`), the least (`meas MIN`) and the average (`meas AVG`) of
the chain's supply current, peak/average, and the peak |di/dt|: the greatest
change of the supply current over any DIDT_WINDOW_PS interval of the measured
cycles divided by DIDT_WINDOW_PS (ngspice vector arithmetic on the samples of
the fixed step, `option interp`; the deck prints the first and last sample's
time and a sample off the step is an error). A point derivative of the sampled
current is not a measurement: the ideal sources' ramp corners couple into the
first stage's supply, and its peak grew from 67 to 126 mA/ns (buf_4 chain, typ,
schematic) when the step was halved, while the 5 ps difference quotient moved
by 1 %. The same run measures each stage's delay (mid-level crossing to
mid-level crossing: V(outp)-V(outn) = 0 for X1, vdd/2 for buf_4), each edge
timed from the previous stage's: the input's first crossing after the start of
the measured cycles, then stage k's first crossing after stage k-1's (`meas WHEN
... td=` the previous crossing), so a chain whose four delays add up to more
than the time from the input's last edge to the window is paired right; a
delay outside (0, half a period) or a stage edge that never comes is an error.
The run also checks that both chains hold their swing at the clock (a chain
that does not reach the clock gives no supply figure).

Power crossover (section 6): the lowest clock at which the X1 chain draws no
more average supply current than the buf_4 chain at equal load. The X1 chain's
average current is flat in the clock (constant tail currents; its capacitive
currents average to zero over whole cycles), so its value at the stated clock
is used; the buf_4 chain's grows with the clock (a fixed charge per cycle). The
supply bench of the buf_4 chain is run at clocks in rising order until the
first clock where it draws at least the X1 chain's average, then bisected
like the toggle search to CROSS_RESOLUTION_GHZ; the clocks are CROSS_RESOLUTION_GHZ/2 below and above
the prediction from buf_4's charge per cycle at the stated clock (X1's current
over it), then on up in CROSS_STEP_GHZ steps (at typ, pex, the prediction was
2.351 GHz and the crossover 2.382 GHz). Every clock run must hold the
buf_4 chain's swing: when it stops holding below the crossover, the figure is
"no crossover below buf_4's greatest toggle rate at equal load" (None, with the
clock where it stopped), not a crash. When the X1 chain draws no more already
at the stated clock, the figure is that clock ("at or below").

Ratios (section 11), in the result's "ratios": X1/buf_4 of the greatest toggle
rate, of the peak |di/dt|, of the area (LEF SIZE; X1 from its committed LEF,
buf_4 from the kit's), imc_bias's area over buf_4's, and the crossover (GHz or
None) with its detail.

Independent checks. Each figure is compared with a second simulation that
shares no measuring, netlist-writing or stimulus code with it: the check bench
(`check_deck`) writes its own deck (its own model lines, supply sources, cell
instances from the spec data's port names, load capacitors and a PWL stimulus
computed in Python; not circuit(), simulate.chain_circuit, spice.header or the
PULSE source), runs ngspice to write the waveforms (wrdata, vector names in a
header line) and measures them in Python (numpy; not ngspice `meas`):
- peak and least supply current, peak/average: the written supply current's
  greatest and least sample and its charge over the measured cycles divided by
  their time, at the stated clock and equal load (TOL_RUN);
- average supply current: that charge per cycle times the clock (TOL_RUN);
- peak |di/dt|: `window_didt` on the written current (TOL_RUN);
- delay per stage: linear-interpolated crossings of the written outputs, each
  stage's edge the first after the previous stage's (`wave_delays`), TOL_RUN;
- greatest toggle rate: the check bench (no extra load, CHECK_SETTLE_NS of
  settling) must hold the swing at (1 - TOL_TOGGLE) times the figure and not
  hold it at (1 + TOL_TOGGLE) times the first frequency that failed; its held
  test is numpy's greatest and least per stage and cycle against levels read
  from the spec data here;
- power crossover: the check bench's buf_4 chain must draw at least the check
  bench's X1 chain (run at the crossover clock, which also tests that X1's
  current is flat) at (1 + TOL_CROSS) times the crossover and less at (1 -
  TOL_CROSS) times the last clock below it; with no crossover, the buf_4 check
  bench must not hold its swing at (1 + TOL_CROSS) times the clock where the
  figure's stopped, and draw less than X1 at (1 - TOL_CROSS) times the last one
  held.
Every tolerance is below 1/2, so a figure off by a factor of 2 either way
fails. tests/patches/table_*.patch plant a bug in each helper of a figure
(circuit, spice.header, _tran, _extreme_meas, supply_meas, edge_meas,
edge_delays) and of a check (check_deck, _read_waves, window_didt,
wave_delays), and the tests show that the check then disagrees with the figure
(for _tran: the figure is not made). The figures no longer use
spice.stage_delay_meas or spice.stage_delays, and no check uses circuit(),
simulate.chain_circuit, spice.header, _tran or any `meas` line.

The toggle rate kept after extraction (issue 7 of this project, layout for
speed): `toggle_gate(corner, "schematic")` measures the X1 chain alone on the
cells' schematics (toggle_rate with chains ("x1",), then check_toggle), gate
`toggle_schematic`; the table gate's figure is the extracted one, and
`toggle_kept` judges extracted / schematic against the spec data's
measured_table.pex_toggle_kept_min (`kept_min`), a figure of the unmet list.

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
BIAS = simulate.BIAS
BUF4 = "sg13g2_buf_4"
CHAINS = ("x1", "buf4")
STAGES = simulate.STAGES                 # stages 1..4 are measured; 5 is the load
LOAD_STAGE = simulate.LOAD_STAGE
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
BUF4_PORTS = ["x", "a", "vdd", "vss"]

EDGE_PS = simulate.T_EDGE_PS             # both chains' input ramp (0-100 %)
DELAY_PS = simulate.T_DELAY_PS           # the first input edge
SETTLE_NS = {"x1": 2.0, "buf4": 0.8}     # toggle runs: settle at least this long ...
SETTLE_MIN_CYCLES = {"x1": 2, "buf4": 1}  # ... and at least this many cycles
MEASURED_CYCLES = 3
STEP_PS = 1.0                            # fixed step of the supply benches and checks
TOGGLE_STEP_PS = 2.0                     # fixed step of the toggle-rate runs

GRID_GHZ = (1.0, 2.5, 4.0, 5.5, 7.0, 8.5, 10.0)     # 1.5 GHz apart
RESOLUTION_GHZ = 1.0 / 32                # 31.25 MHz
REFINE_STEPS = 8                         # bisections of the bracket, at most

SUPPLY_SETTLE = 3                        # the supply bench: cycles before ...
SUPPLY_MEASURED = 2                      # ... and cycles measured at the clock
DIDT_WINDOW_PS = 5.0                     # di/dt: the supply current's change over
                                         # 5 ps (a quarter of the input edge)
CROSS_STEP_GHZ = 0.5                     # the crossover's grid from the clock up
CROSS_MAX_GHZ = 10.0
CROSS_RESOLUTION_GHZ = 1.0 / 32
CROSS_STEPS = 6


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


def buf4_pex(corner: str) -> Path:
    """The sg13g2_buf_4 netlist Magic extracted from the kit's layout in the
    corner's extraction style: build/extract/sg13g2_buf_4/<spice.pex_name>.
    Missing: FlowError."""
    spec.corner(corner)
    p = spec.BUILD / "extract" / BUF4 / spice.pex_name(BUF4, corner)
    if not p.is_file():
        raise FlowError(f"netlist missing: {p} (the extraction of {BUF4} from the kit's "
                        f"layout in the style of {corner})")
    return p


def buf4_netlist(corner: str, path=None) -> Path:
    """The sg13g2_buf_4 netlist of the benches at a corner: `buf4_pex(corner)`, or
    `path`; its sg13g2_buf_4 must have the ports X A VDD VSS in that order."""
    p = Path(path) if path is not None else buf4_pex(corner)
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


def settle_cycles(chain: str, f_ghz: float) -> int:
    """Settling cycles of a toggle run of a chain at f_ghz: SETTLE_NS[chain] of
    time, at least SETTLE_MIN_CYCLES[chain]."""
    if chain not in SETTLE_NS:
        raise FlowError(f"unknown chain '{chain}' (known: {', '.join(CHAINS)})")
    return max(SETTLE_MIN_CYCLES[chain], math.ceil(SETTLE_NS[chain] * f_ghz - 1e-9))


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
        nb = buf4_netlist(corner, netlists.get(BUF4) if netlists else None)
        deck = spice.header(corner, [nb], f"{BUF4} four-stage chain (extracted from the kit's layout)")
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


def window_ps(f_ghz: float, settle: int = SUPPLY_SETTLE,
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
              step_ps: float = TOGGLE_STEP_PS, extra_fF: float = 0.0, settle: int | None = None,
              measured: int = MEASURED_CYCLES, netlists: dict | None = None,
              name: str | None = None) -> dict:
    """One transient of a chain at f_ghz: {(stage, cycle): (greatest, least)} of
    each stage's output over each measured cycle (V). settle None: settle_cycles."""
    name = name or f"{chain}_{f_ghz:.6g}GHz"
    rd = Path(run_dir) / name
    rd.mkdir(parents=True, exist_ok=True)
    deck, vec = circuit(chain, corner, source, rd, f_ghz, extra_fF, netlists=netlists)
    settle = settle_cycles(chain, f_ghz) if settle is None else settle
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


def search(holds: Callable, grid, steps: int, resolution: float = 0.0) -> dict:
    """Count-limited search for the greatest frequency that holds. holds(f)
    returns a bool, or (bool, margin) with margin >= 0 when it holds and < 0
    when not (recorded). The grid in rising order until the first point that
    does not hold (the first bracket), then at most `steps` bisections of the
    bracket, stopping once it is no wider than `resolution` (0: every step).
    At most len(grid) + steps calls. The lowest grid point not holding, or no
    grid point failing, raises FlowError (no bracket, no figure)."""
    g = [float(x) for x in grid]
    if len(g) < 2 or any(not simulate._finite(x) or x <= 0 for x in g) \
            or any(b <= a for a, b in zip(g, g[1:])):
        raise FlowError(f"search grid must be two or more rising positive numbers: {grid!r}")
    if not isinstance(steps, int) or isinstance(steps, bool) or steps < 0:
        raise FlowError(f"refinement steps must be a count >= 0: {steps!r}")
    if not simulate._finite(resolution) or resolution < 0:
        raise FlowError(f"resolution must be a number >= 0: {resolution!r}")
    evaluated: list[tuple[float, bool]] = []
    margin: dict[float, float | None] = {}

    def ev(f: float) -> bool:
        r = holds(f)
        m = None
        if isinstance(r, tuple) and len(r) == 2:
            r, m = r
            if not simulate._finite(m) or (m >= 0) != (r is True):
                raise FlowError(f"undecided at {f:g}: margin {m!r} with {r!r}")
        if not isinstance(r, bool):
            raise FlowError(f"undecided at {f:g}: {r!r}")
        evaluated.append((f, r))
        margin[f] = m
        return r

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
    n = 0
    while n < steps and hi - lo > resolution:
        f = (lo + hi) / 2
        n += 1
        if ev(f):
            lo = f
        else:
            hi = f
    return {"greatest": lo, "first_fail": hi, "resolution": hi - lo,
            "evaluated": evaluated, "runs": len(evaluated)}


# ------------------------------------------------------------ toggle rate ---

def toggle_rate(corner: str, source: str = "pex", run_dir=None, *, chains=CHAINS,
                grid=GRID_GHZ, steps: int = REFINE_STEPS, resolution: float = RESOLUTION_GHZ,
                step_ps: float = TOGGLE_STEP_PS, settle: int | None = None,
                measured: int = MEASURED_CYCLES, netlists: dict | None = None) -> dict:
    """The greatest toggle rate (GHz) of each chain, each stage loaded by the next
    cell's input only (no extra load). Per chain: GHz (the held end of the last
    bracket), first_fail_GHz, resolution_GHz, runs, the least margin (V) at both
    ends, and every evaluated frequency. settle None: settle_cycles per run."""
    spec.corner(corner)
    rd = _run_dir(run_dir, source, corner, "toggle")
    out = {"corner": corner, "source": source, "step_ps": step_ps,
           "settle": settle if settle is not None else "settle_cycles(chain, f)",
           "measured": measured, "grid_GHz": list(grid), "steps": steps,
           "target_resolution_GHz": resolution}
    for chain in chains:
        high, low = levels(chain, corner)
        judged: dict[float, dict] = {}

        def holds(f: float, chain=chain, high=high, low=low, judged=judged):
            ex = swing_run(chain, corner, source, f, rd, step_ps=step_ps, settle=settle,
                           measured=measured, netlists=netlists)
            judged[f] = judge_held(ex, high, low)
            return judged[f]["ok"], judged[f]["margin"]

        try:
            s = search(holds, grid, steps, resolution)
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

def supply_meas(supply: str, t0: float, stop: float, step_ps: float,
                window: float = DIDT_WINDOW_PS) -> tuple[list[str], list[str]]:
    """ngspice lines of the supply figures over [t0, stop] (ps) of a run on the
    fixed step: ipk (MAX), imin (MIN), iavg (AVG) of the supply current (A), and
    didt (A/s): the greatest |i(t + window) - i(t)| / window over the samples
    of the step inside [t0, stop]; tsa and tsb, the times of the first and last
    of them (s), for the caller to check that the samples are on the step."""
    k = int(round(window / step_ps))
    if k < 1 or abs(k * step_ps - window) > 1e-9 * window:
        raise FlowError(f"di/dt window {window} ps is not a whole number of {step_ps} ps steps")
    i0, i1 = math.ceil(t0 / step_ps - 1e-9), math.floor(stop / step_ps + 1e-9)
    n = i1 - i0 + 1
    if n < k + 2:
        raise FlowError(f"no {window} ps window inside {t0}..{stop} ps")
    a, b = f"{_num(t0)}p", f"{_num(stop)}p"
    lines = [f"let isup = {supply}",
             f"meas tran ipk max isup from={a} to={b}",
             f"meas tran imin min isup from={a} to={b}",
             f"meas tran iavg avg isup from={a} to={b}",
             f"let isw = isup[{i0},{i1}]",
             f"let idw = abs(isw[{k},{n - 1}] - isw[0,{n - 1 - k}])",
             f"let didt = vecmax(idw)/{_num(window)}e-12",
             f"let tsa = time[{i0}]",
             f"let tsb = time[{i1}]",
             "print didt tsa tsb"]
    return lines, ["ipk", "imin", "iavg", "didt", "tsa", "tsb"]


def edge_meas(outs: list[str], level: float, after_ps: float) -> tuple[list[str], list[str]]:
    """ngspice lines timing one rising and one falling edge through a chain:
    c<e>0, the input's (outs[0]) first crossing of `level` after after_ps, and
    c<e>k, stage k's first crossing after stage k-1's (td = the previous
    measurement), e in r (rise) and f (fall). Returns (lines, names)."""
    lines, names = [], []
    for e, edge in (("r", "rise"), ("f", "fall")):
        for k, v in enumerate(outs):
            td = f"{_num(after_ps)}p" if k == 0 else f"$&c{e}{k - 1}"
            lines.append(f"meas tran c{e}{k} when {v}={_num(level)} {edge}=1 td={td}")
            names.append(f"c{e}{k}")
    return lines, names


def edge_delays(m: dict, stages: int, half_period_ps: float) -> dict:
    """{stage: {"rise": ps, "fall": ps}} from the crossing times of edge_meas:
    stage k's crossing minus stage k-1's. A delay outside (0, half a period)
    raises FlowError (edges not paired)."""
    out = {}
    for k in range(1, stages + 1):
        d = {}
        for e, edge in (("r", "rise"), ("f", "fall")):
            x = (m[f"c{e}{k}"] - m[f"c{e}{k - 1}"]) * 1e12
            if not 0 < x < half_period_ps:
                raise FlowError(f"stage {k} {edge} delay {x:.1f} ps outside (0, "
                                f"{half_period_ps:.0f}) ps: edges not paired")
            d[edge] = x
        out[k] = d
    return out


def supply_run(chain: str, corner: str, source: str, f_ghz: float, extra_fF: float,
               run_dir: Path, *, step_ps: float = STEP_PS, settle: int = SUPPLY_SETTLE,
               measured: int = SUPPLY_MEASURED, netlists: dict | None = None,
               name: str | None = None) -> dict:
    """One transient of a chain at f_ghz with extra_fF on every output of stages
    1-4, measured by ngspice in the deck: the chain's supply current over the
    measured cycles (peak, least and average, uA; peak |di/dt|, mA/ns), every
    stage's rising and falling delay (ps; the input's first edges after the
    start of the measured cycles, each stage's edge the first after the previous
    stage's; the run goes on until they can reach stage 4) and the extremes of
    every stage's output per measured cycle."""
    name = name or f"{chain}_supply_{f_ghz:.6g}GHz_{_num(step_ps)}ps"
    rd = Path(run_dir) / name
    rd.mkdir(parents=True, exist_ok=True)
    deck, vec = circuit(chain, corner, source, rd, f_ghz, extra_fF, netlists=netlists)
    t0, per, stop = window_ps(f_ghz, settle, measured)
    # the edges timed start in the first measured cycle; the run goes on until
    # the falling one reaches stage 4 with every delay below half a period
    end = max(stop, t0 + 2.5 * per + EDGE_PS)
    body = [_tran(step_ps, math.ceil(end / step_ps - 1e-9) * step_ps)]
    lines, expect = supply_meas(vec["supply"], t0, stop, step_ps)
    body += lines
    eb, ee = _extreme_meas(vec, t0, per, measured)
    body += eb
    expect += ee
    body.append(f"let out0 = {vec['out'][0]}")
    lines, names = edge_meas([f"out{k}" for k in range(0, STAGES + 1)], vec["mid"], t0)
    body += lines
    expect += names
    m = spice.run_deck(deck + spice.control("\n".join(body)), rd, name, expect)
    for key, want in (("tsa", math.ceil(t0 / step_ps - 1e-9) * step_ps),
                      ("tsb", math.floor(stop / step_ps + 1e-9) * step_ps)):
        if abs(m[key] * 1e12 - want) > 1e-3 * step_ps:
            raise FlowError(f"{chain} supply run: sample at {m[key] * 1e12:.4f} ps, expected "
                            f"{want:.4f} ps: the output is not on the fixed {step_ps} ps step")
    delays = edge_delays(m, STAGES, per / 2)
    return {"peak_uA": m["ipk"] * 1e6, "least_uA": m["imin"] * 1e6,
            "avg_uA": m["iavg"] * 1e6, "didt_mA_per_ns": m["didt"] * 1e-6,
            "delay_ps": delays, "extremes": _extremes(m, measured)}


def _mean_delay(delays: dict) -> float:
    xs = [d[e] for d in delays.values() for e in ("rise", "fall")]
    return sum(xs) / len(xs)


def supply_peak(corner: str, source: str = "pex", run_dir=None, *, chains=CHAINS,
                step_ps: float = STEP_PS, settle: int = SUPPLY_SETTLE,
                measured: int = SUPPLY_MEASURED, netlists: dict | None = None,
                f_ghz: float | None = None) -> dict:
    """The supply-current row at the stated clock (or f_ghz) and equal load (spec
    data measured_table): per chain peak, least and average supply current (uA),
    peak/average, peak |di/dt| (mA/ns), delay per stage (ps, and the mean over
    stages 1-4 and both edges). A chain that does not hold its swing at the clock
    raises FlowError: it gives no figure."""
    spec.corner(corner)
    td = table_data()
    f = td["clock_GHz"] if f_ghz is None else f_ghz
    rd = _run_dir(run_dir, source, corner, "supply")
    out = {"corner": corner, "source": source, "clock_GHz": f,
           "extra_load_fF": td["extra_load_fF"], "step_ps": step_ps,
           "settle": settle, "measured": measured}
    for chain in chains:
        r = supply_run(chain, corner, source, f, td["extra_load_fF"], rd,
                       step_ps=step_ps, settle=settle, measured=measured, netlists=netlists)
        held = judge_held(r.pop("extremes"), *levels(chain, corner))
        if not held["ok"]:
            raise FlowError(f"the {chain} chain does not hold its swing at the clock "
                            f"{f} GHz at {corner} ({source}): {held['detail']}")
        if not r["avg_uA"] > 0:
            raise FlowError(f"the {chain} chain's average supply current {r['avg_uA']} uA "
                            f"is not positive")
        r["peak_over_avg"] = r["peak_uA"] / r["avg_uA"]
        r["delay_mean_ps"] = _mean_delay(r["delay_ps"])
        r["held_margin_V"] = held["margin"]
        out[chain] = r
    return out


# ---------------------------------------------------------- power crossover ---

def crossover_pick(points, x1_uA: float) -> dict:
    """The power crossover from the buf_4 chain's runs, on numbers. points: (GHz,
    buf_4 average uA or None when the chain did not hold its swing there), in
    any order; x1_uA: the X1 chain's average (flat in the clock). The crossover
    is the lowest clock where buf_4 held and drew at least x1_uA, every clock
    below it held and drew less; below is the greatest of those. A clock below it
    where buf_4 did not hold (or no clock where it drew as much) gives GHz None,
    with `stopped` the lowest such clock. Non-finite numbers raise FlowError."""
    if not simulate._finite(x1_uA) or x1_uA <= 0:
        raise FlowError(f"X1 average current {x1_uA!r} is not a positive number")
    pts = []
    for f, i in points:
        if not simulate._finite(f) or f <= 0 or (i is not None and not simulate._finite(i)):
            raise FlowError(f"crossover point not measured: {f!r}, {i!r}")
        pts.append((float(f), i))
    if not pts:
        raise FlowError("no crossover point measured")
    pts.sort(key=lambda p: p[0])
    below = None
    for f, i in pts:
        if i is None:
            return {"GHz": None, "below_GHz": below, "stopped_GHz": f}
        if i >= x1_uA:
            return {"GHz": f, "below_GHz": below, "stopped_GHz": None}
        below = f
    return {"GHz": None, "below_GHz": below, "stopped_GHz": None}


def crossover(corner: str, source: str, run_dir, supply: dict, *,
              netlists: dict | None = None, steps: int = CROSS_STEPS,
              resolution: float = CROSS_RESOLUTION_GHZ, settle: int | None = None,
              measured: int | None = None) -> dict:
    """The power crossover (section 6) from `supply` (a supply_peak result with
    both chains): the buf_4 chain's supply bench at equal load just below and
    just above the clock at which its charge per cycle at the stated clock would
    draw the X1 chain's current, then on up in CROSS_STEP_GHZ steps to
    CROSS_MAX_GHZ until the first bracket, refined (see the module docstring).
    Returns GHz (None: no crossover below the clock where buf_4 stopped holding), resolution_GHz, the X1 average used, every run, detail."""
    clock, load = supply["clock_GHz"], supply["extra_load_fF"]
    x1 = supply["x1"]["avg_uA"]
    settle = supply["settle"] if settle is None else settle
    measured = supply["measured"] if measured is None else measured
    rd = _run_dir(run_dir, source, corner, "crossover")
    runs: dict[float, dict] = {clock: {"avg_uA": supply["buf4"]["avg_uA"], "held": True}}
    base = {"x1_avg_uA": x1, "clock_GHz": clock, "extra_load_fF": load,
            "method": "buf_4 chain's average current vs clock from its supply bench; "
                      "X1's (flat) at the stated clock"}
    if supply["buf4"]["avg_uA"] >= x1:
        return dict(base, GHz=clock, below_GHz=None, resolution_GHz=None, runs=runs,
                    detail=f"X1 draws no more than buf_4 already at the stated clock "
                           f"{clock:g} GHz: the crossover is at or below it")
    high, low = levels("buf4", corner)

    def holds(f: float):
        try:
            r = supply_run("buf4", corner, source, f, load, rd, settle=settle,
                           measured=measured, netlists=netlists,
                           name=f"buf4_cross_{f:.6g}GHz")
        except FlowError as e:
            if "edges not paired" not in str(e) and "measurement missing" not in str(e):
                raise
            runs[f] = {"avg_uA": None, "held": False, "detail": str(e)}
            return False, -1.0
        held = judge_held(r["extremes"], high, low)
        runs[f] = {"avg_uA": r["avg_uA"], "held": held["ok"], "margin_V": held["margin"]}
        if not held["ok"]:
            return False, -1.0
        m = (x1 - r["avg_uA"]) / x1
        return (True, m) if m > 0 else (False, min(m, -1e-12))

    # buf_4's charge per cycle at the clock predicts the crossover (its current
    # grows about linearly with the clock); the grid tries just below and just
    # above the prediction, then goes on up in CROSS_STEP_GHZ steps
    pred = clock * x1 / supply["buf4"]["avg_uA"]
    h = resolution / 2
    grid = [clock]
    if pred - h > clock:
        grid.append(pred - h)
    f = max(pred + h, clock + resolution)
    while f <= CROSS_MAX_GHZ:
        grid.append(f)
        f += CROSS_STEP_GHZ
    search_note = ""
    try:
        m0 = (x1 - supply["buf4"]["avg_uA"]) / x1
        s = search(lambda f: (True, m0) if f == clock else holds(f), grid, steps, resolution)
    except FlowError as e:
        if "no bracket" not in str(e):
            raise
        search_note = f" ({e})"
    pick = crossover_pick([(f, r["avg_uA"] if r["held"] else None) for f, r in runs.items()], x1)
    if pick["GHz"] is not None:
        detail = (f"{pick['GHz']:.3f} GHz (X1 {x1:.1f} uA flat; buf_4 "
                  f"{runs[pick['GHz']]['avg_uA']:.1f} uA there, "
                  f"{runs[pick['below_GHz']]['avg_uA']:.1f} uA at {pick['below_GHz']:.3f} GHz)")
        res = pick["GHz"] - pick["below_GHz"]
    elif pick["stopped_GHz"] is not None:
        detail = (f"no crossover below buf_4's greatest toggle rate at equal load: the buf_4 "
                  f"chain stops holding its swing at {pick['stopped_GHz']:.3f} GHz, where X1 "
                  f"({x1:.1f} uA) still draws more")
        res = None
    else:
        detail = (f"no crossover up to {pick['below_GHz']:g} GHz: X1 ({x1:.1f} uA) draws more "
                  f"at every clock run{search_note}")
        res = None
    return dict(base, GHz=pick["GHz"], below_GHz=pick["below_GHz"],
                stopped_GHz=pick["stopped_GHz"], resolution_GHz=res, runs=runs, detail=detail,
                predicted_GHz=pred)


# ------------------------------------------------------------------ checks ---
# The check bench: its own deck, stimulus and measurement (module docstring,
# "Independent checks"). Tolerances are relative and below 1/2.
TOL_RUN = 0.05                           # the check bench's figures at the clock
TOL_TOGGLE = 0.05                        # the toggle bracket's margin
TOL_CROSS = 0.05                         # the crossover bracket's margin
CHECK_SETTLE_NS = 2.0                    # the check bench's settling at a toggle point


def compare(value: float, reference: float, tol: float) -> dict:
    """ok when |value/reference - 1| <= tol (limit included); a missing or
    non-finite figure, or a zero reference, is not ok."""
    if not (simulate._finite(value) and simulate._finite(reference)) or reference == 0:
        return {"value": value, "reference": reference, "ratio": None, "tol": tol, "ok": False}
    ratio = float(value) / float(reference)
    return {"value": float(value), "reference": float(reference), "ratio": ratio, "tol": tol,
            "ok": bool(abs(ratio - 1) <= tol + 1e-12)}


def check_levels(chain: str, corner: str) -> tuple[float, float]:
    """The check bench's held levels, read from the spec data here (not levels())."""
    c = spec.corner(corner)
    if chain == "x1":
        lo = float(spec.cell(X1)["stated"][corner]["swing"][0])
        return lo, -lo
    r = float(spec.load()["measured_table"]["cmos_rail_fraction"])
    return float(c["vdd"]) * (1 - r), float(c["vdd"]) * r


def _pwl(t_stop: float, per: float, lo: float, hi: float) -> str:
    """PWL points (ps, V) of a clock from lo to hi: first edge at DELAY_PS, each
    edge EDGE_PS long, high from the end of the rise to half a period after its
    start; written from the period, not from a PULSE source."""
    pts = [(0.0, lo)]
    i = 0
    while DELAY_PS + i * per < t_stop:
        ts = DELAY_PS + i * per
        pts += [(ts, lo), (ts + EDGE_PS, hi), (ts + per / 2, hi), (ts + per / 2 + EDGE_PS, lo)]
        i += 1
    pts.append((max(t_stop, pts[-1][0]) + per, lo))
    return "PWL(" + " ".join(f"{t:.4f}p {v:.6f}" for t, v in pts) + ")"


def check_deck(chain: str, corner: str, f_ghz: float, extra_fF: float, cells: dict,
               stop_ps: float, data: Path, step_ps: float = STEP_PS) -> str:
    """The check bench's deck: the chain at f_ghz with extra_fF on every output of
    stages 1-4, a PWL clock, a transient on the fixed step to stop_ps, and wrdata
    of every stage's output (o0..o4) and every supply's current (is*) into
    `data`. cells: {cell name: netlist path}."""
    c = spec.corner(corner)
    vdd = float(c["vdd"])
    per = 1000.0 / f_ghz
    if not per / 2 > EDGE_PS:
        raise FlowError(f"{f_ghz} GHz: half period not longer than the {EDGE_PS} ps edge")
    lines = [f"* check bench: {chain} chain at {corner}, {f_ghz:g} GHz, {extra_fF:g} fF",
             f".lib cornerMOSlv.lib {c['models']}", f".temp {c['temp']}"]
    used = (BIAS, X1) if chain == "x1" else (BUF4,)
    lines += [f".include {Path(cells[n]).resolve()}" for n in used]
    sup = []
    if chain == "x1":
        st = spec.cell(X1)["stated"][corner]["swing"]
        vsw = round((float(st[0]) + float(st[1])) / 2, 6)
        cm = vdd - vsw / 2
        lines += [f"VIP q0p 0 {_pwl(stop_ps, per, cm - vsw / 2, cm + vsw / 2)}",
                  f"VIM q0n 0 {_pwl(stop_ps, per, cm + vsw / 2, cm - vsw / 2)}",
                  f"VSUPB supb 0 DC {vdd}"]
        sup.append("vsupb")
        bias_ports = [p["name"] for p in spec.cell(BIAS)["ports"]]
        lines.append("XCB " + " ".join({"vbn": "nbias", "VDD": "supb", "VSS": "0"}[p]
                                       for p in bias_ports) + f" {BIAS}")
        ports = [p["name"] for p in spec.cell(X1)["ports"]]
        for k in range(1, LOAD_STAGE + 1):
            node = {"inp": f"q{k-1}p", "inn": f"q{k-1}n", "outp": f"q{k}p", "outn": f"q{k}n",
                    "vbn": "nbias", "VDD": f"sup{k}", "VSS": "0"}
            lines += [f"VSUP{k} sup{k} 0 DC {vdd}",
                      f"XC{k} " + " ".join(node[p] for p in ports) + f" {X1}"]
            if k <= STAGES:
                sup.append(f"vsup{k}")
                if extra_fF > 0:
                    lines += [f"CX{k}p q{k}p 0 {extra_fF:g}f", f"CX{k}n q{k}n 0 {extra_fF:g}f"]
        outs = [f"v(q{k}p)-v(q{k}n)" for k in range(STAGES + 1)]
    elif chain == "buf4":
        lines.append(f"VA a0 0 {_pwl(stop_ps, per, 0.0, vdd)}")
        for k in range(1, LOAD_STAGE + 1):
            lines += [f"VSUP{k} sup{k} 0 DC {vdd}", f"XC{k} a{k} a{k-1} sup{k} 0 {BUF4}"]
            if k <= STAGES:
                sup.append(f"vsup{k}")
                if extra_fF > 0:
                    lines.append(f"CX{k} a{k} 0 {extra_fF:g}f")
        outs = [f"v(a{k})" for k in range(STAGES + 1)]
    else:
        raise FlowError(f"unknown chain '{chain}' (known: {', '.join(CHAINS)})")
    ctl = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
           "option interp", f"tran {step_ps:g}p {stop_ps:.4f}p 0 {step_ps:g}p"]
    ctl += [f"let o{k} = {v}" for k, v in enumerate(outs)]
    ctl += [f"let is{j} = -i({s})" for j, s in enumerate(sup)]
    ctl += [f"wrdata {data} " + " ".join([f"o{k}" for k in range(len(outs))]
                                          + [f"is{j}" for j in range(len(sup))]),
            "quit", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def _read_waves(path: Path, step_ps: float, stop_ps: float) -> dict:
    """The check bench's wrdata file (a header of vector names, one time column):
    {"t": ps, name: values}; every row finite, on the fixed step from 0 to
    stop_ps, else FlowError."""
    import numpy as np
    p = Path(path)
    if not p.is_file():
        raise FlowError(f"ngspice wrote no data: {p}")
    lines = p.read_text().splitlines()
    if not lines:
        raise FlowError(f"{p}: no data")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise FlowError(f"unparsed header in {p}: {lines[0][:80]!r}")
    rows = []
    for ln in lines[1:]:
        if not ln.strip():
            continue
        try:
            xs = [float(t) for t in ln.split()]
        except ValueError as e:
            raise FlowError(f"unparsed line in {p}: {ln[:80]!r}") from e
        if len(xs) != len(names) or not all(math.isfinite(x) for x in xs):
            raise FlowError(f"unparsed line in {p}: {ln[:80]!r}")
        rows.append(xs)
    if not rows:
        raise FlowError(f"{p}: no data")
    a = np.array(rows)
    t = a[:, 0] * 1e12
    n = int(round(stop_ps / step_ps)) + 1
    if len(t) != n or np.max(np.abs(t - np.arange(n) * step_ps)) > 1e-3 * step_ps:
        raise FlowError(f"{p}: {len(t)} rows not on the fixed {step_ps} ps step to {stop_ps} ps")
    out = {"t": t}
    for j, name in enumerate(names[1:], start=1):
        out[name] = a[:, j]
    return out


def window_didt(t_ps, i_a, t0: float, stop: float, step_ps: float,
                window_ps: float = DIDT_WINDOW_PS) -> float:
    """The greatest |i(t + window) - i(t)| / window over the windows inside
    [t0, stop], in mA/ns, from a current i_a (A) sampled on the fixed step t_ps
    (ps). Samples off the step raise FlowError."""
    k = int(round(window_ps / step_ps))
    if k < 1 or abs(k * step_ps - window_ps) > 1e-9 * window_ps:
        raise FlowError(f"di/dt window {window_ps} ps is not a whole number of {step_ps} ps steps")
    t_ps, i_a = list(t_ps), list(i_a)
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


def crossings(t, v, level: float, rising: bool) -> list[float]:
    """Every crossing time of `level` by v(t), linear-interpolated, in order."""
    out = []
    for j in range(len(t) - 1):
        a, b = v[j] - level, v[j + 1] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            out.append(float(t[j] + (level - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j])))
    return out


def wave_delays(cross: dict, after: float, half_period: float) -> dict:
    """The check's per-stage delays from crossing lists, on numbers. cross:
    {edge ("rise"/"fall"): [times of stage 0 (the input), 1, ... n]}; the
    input's first crossing after `after`, then each stage's first crossing after
    the previous stage's. A stage without one, or a delay outside (0,
    half_period), raises FlowError. Returns {stage: {edge: delay}}."""
    out: dict[int, dict] = {}
    for edge, per_stage in cross.items():
        prev = after
        for k, times in enumerate(per_stage):
            nxt = [x for x in times if x > prev]
            if not nxt:
                raise FlowError(f"stage {k} has no {edge} edge after {prev:.1f} ps: edges not paired")
            t = min(nxt)
            if k > 0:
                d = t - prev
                if not 0 < d < half_period:
                    raise FlowError(f"stage {k} {edge} delay {d:.1f} ps outside (0, "
                                    f"{half_period:.0f}) ps: edges not paired")
                out.setdefault(k, {})[edge] = d
            prev = t
    return out


def wave_figures(w: dict, t0: float, per: float, measured: int, mid: float,
                 step_ps: float) -> dict:
    """The check bench's figures from its waves (numpy): supply peak, least,
    average (charge over the measured cycles over their time), peak/average,
    peak |di/dt| (window_didt), per-stage delays (wave_delays), and each stage's
    (greatest, least) per measured cycle. Delays that cannot be paired give
    "delay_error" (the message) instead of "delay_ps"."""
    import numpy as np
    t = w["t"]
    stop = t0 + measured * per
    isup = sum(w[k] for k in w if k.startswith("is"))
    sel = (t >= t0 - 1e-6) & (t <= stop + 1e-6)
    if sel.sum() < 3:
        raise FlowError(f"no samples in {t0}..{stop} ps")
    ts, iw = t[sel], isup[sel]
    charge = float(np.sum((iw[1:] + iw[:-1]) / 2 * np.diff(ts)))     # A*ps
    avg = charge / float(ts[-1] - ts[0])
    ext = {}
    for k in range(1, STAGES + 1):
        for c in range(measured):
            s = (t >= t0 + c * per - 1e-6) & (t <= t0 + (c + 1) * per + 1e-6)
            ext[(k, c)] = (float(w[f"o{k}"][s].max()), float(w[f"o{k}"][s].min()))
    cross = {e: [crossings(t, w[f"o{k}"], mid, e == "rise") for k in range(STAGES + 1)]
             for e in ("rise", "fall")}
    out = {"peak_uA": float(iw.max()) * 1e6, "least_uA": float(iw.min()) * 1e6,
           "avg_uA": avg * 1e6, "peak_over_avg": float(iw.max()) / avg,
           "didt_mA_per_ns": float(window_didt(t, isup, t0, stop, step_ps)), "extremes": ext}
    try:
        out["delay_ps"] = wave_delays(cross, t0, per / 2)
    except FlowError as e:
        out["delay_error"] = str(e)
    return out


def check_run(chain: str, corner: str, f_ghz: float, extra_fF: float, cells: dict,
              run_dir: Path, settle: int, measured: int, step_ps: float = STEP_PS) -> dict:
    """One run of the check bench, measured in Python (wave_figures), with the
    held verdict against check_levels: `held`, `held_margin_V`."""
    name = f"check_{chain}_{f_ghz:.6g}GHz_{extra_fF:g}fF"
    rd = Path(run_dir) / name
    rd.mkdir(parents=True, exist_ok=True)
    per = 1000.0 / f_ghz
    t0 = DELAY_PS + settle * per
    stop = t0 + measured * per
    # the edges of the first measured cycle end within two periods of its fall
    end = math.ceil(max(stop, t0 + 3 * per) / step_ps - 1e-9) * step_ps
    data = rd / "waves.txt"
    data.unlink(missing_ok=True)
    spice.run_deck(check_deck(chain, corner, f_ghz, extra_fF, cells, end, data, step_ps),
                   rd, name, [])
    w = _read_waves(data, step_ps, end)
    mid = 0.0 if chain == "x1" else float(spec.corner(corner)["vdd"]) / 2
    r = wave_figures(w, t0, per, measured, mid, step_ps)
    high, low = check_levels(chain, corner)
    m = min(min(g - high, low - lst) for g, lst in r["extremes"].values())
    r["held"] = bool(m >= 0)
    r["held_margin_V"] = float(m)
    return r


def _check_settle(f_ghz: float) -> int:
    return max(2, math.ceil(CHECK_SETTLE_NS * f_ghz - 1e-9))


def check_toggle(corner: str, run_dir, toggle: dict, cells: dict) -> dict:
    """The toggle rates of `toggle` (a toggle_rate result) against the check bench
    (no extra load, CHECK_SETTLE_NS of settling, the same measured cycles): it
    must hold the swing at (1 - TOL_TOGGLE) x the figure and not at
    (1 + TOL_TOGGLE) x the first frequency that failed."""
    rd = Path(run_dir) / "check_toggle"
    out = {}
    for chain in CHAINS:
        if chain not in toggle:
            continue
        t = toggle[chain]
        f_lo, f_hi = t["GHz"] * (1 - TOL_TOGGLE), t["first_fail_GHz"] * (1 + TOL_TOGGLE)
        lo = check_run(chain, corner, f_lo, 0.0, cells, rd, _check_settle(f_lo), toggle["measured"])
        hi = check_run(chain, corner, f_hi, 0.0, cells, rd, _check_settle(f_hi), toggle["measured"])
        ok = bool(lo["held"]) and not hi["held"]
        out[f"toggle_{chain}"] = {
            "value": t["GHz"], "reference": [f_lo, f_hi], "ratio": None, "tol": TOL_TOGGLE,
            "held_low": bool(lo["held"]), "held_high": bool(hi["held"]),
            "margin_low_V": lo["held_margin_V"], "margin_high_V": hi["held_margin_V"], "ok": ok,
            "method": (f"check bench holds at {f_lo:.3f} GHz "
                       f"({'yes' if lo['held'] else 'NO'}, {lo['held_margin_V'] * 1000:.1f} mV) and "
                       f"not at {f_hi:.3f} GHz ({'NO' if hi['held'] else 'yes'}, "
                       f"{hi['held_margin_V'] * 1000:.1f} mV)")}
    return out


def compare_delays(fig: dict, chk: dict | None, tol: float, error: str | None = None) -> dict:
    """The mean delay compared, and every stage and edge within tol too (a
    swapped edge or stage fails); chk None (the check could not pair its edges)
    is not ok."""
    if not chk:
        return {"value": _mean_delay(fig), "reference": None, "ratio": None, "tol": tol,
                "ok": False, "detail": error or "no delays"}
    c = compare(_mean_delay(fig), _mean_delay(chk), tol)
    worst, wr = None, 0.0
    for k, d in fig.items():
        for e, x in d.items():
            r = compare(x, (chk.get(k) or {}).get(e), tol)
            dev = abs(r["ratio"] - 1) if r["ratio"] is not None else math.inf
            if worst is None or dev > wr:
                worst, wr = f"stage{k}.{e}", dev
            if not r["ok"]:
                c["ok"] = False
    c["worst"] = worst
    c["worst_deviation"] = wr
    return c


def check_supply(corner: str, run_dir, supply: dict, cells: dict) -> tuple[dict, dict]:
    """The supply row of `supply` (a supply_peak result) against one check-bench
    run per chain at the same clock, load and cycles (TOL_RUN each). Returns
    (checks, the check runs)."""
    rd = Path(run_dir) / "check_supply"
    f, load = supply["clock_GHz"], supply["extra_load_fF"]
    out, runs = {}, {}
    for chain in CHAINS:
        if chain not in supply:
            continue
        m = supply[chain]
        r = check_run(chain, corner, f, load, cells, rd, supply["settle"], supply["measured"])
        runs[chain] = r
        for key, fig in (("peak", "peak_uA"), ("least", "least_uA"), ("avg", "avg_uA"),
                         ("didt", "didt_mA_per_ns"), ("peak_over_avg", "peak_over_avg")):
            c = compare(m[fig], r[fig], TOL_RUN)
            c["method"] = {"peak": "check bench: greatest sample",
                           "least": "check bench: least sample",
                           "avg": "check bench: charge per cycle times the clock",
                           "didt": "check bench: 5 ps differences in numpy",
                           "peak_over_avg": "check bench: greatest sample over charge per cycle"}[key]
            if not r["held"]:
                c["ok"] = False
                c["method"] += f"; the check bench does not hold the swing ({r['held_margin_V']:.4f} V)"
            out[f"{key}_{chain}"] = c
        c = compare_delays(m["delay_ps"], r.get("delay_ps"), TOL_RUN, r.get("delay_error"))
        c["method"] = "check bench: numpy crossings, each stage after the previous"
        out[f"delay_{chain}"] = c
    return out, runs


def check_crossover(corner: str, run_dir, cross: dict, x1_at_clock: dict | None,
                    buf4_at_clock: dict | None, cells: dict, settle: int, measured: int) -> dict:
    """The crossover of `cross` (a crossover result) against the check bench: see
    the module docstring. x1_at_clock, buf4_at_clock: the check bench's runs at the
    stated clock (check_supply's)."""
    rd = Path(run_dir) / "check_crossover"
    load, clock = cross["extra_load_fF"], cross["clock_GHz"]
    base = {"value": cross["GHz"], "ratio": None, "tol": TOL_CROSS}

    def b4(f: float) -> dict:
        return check_run("buf4", corner, f, load, cells, rd, settle, measured)

    if cross["GHz"] is not None and cross["GHz"] == clock:
        if not (x1_at_clock and buf4_at_clock):
            return dict(base, reference=None, ok=False, method="no check run at the clock")
        ok = bool(buf4_at_clock["avg_uA"] >= x1_at_clock["avg_uA"])
        return dict(base, reference=clock, ok=ok,
                    method=(f"check bench at the clock: buf_4 {buf4_at_clock['avg_uA']:.1f} uA, "
                            f"X1 {x1_at_clock['avg_uA']:.1f} uA"))
    if cross["GHz"] is not None:
        fc = cross["GHz"]
        x1 = check_run("x1", corner, fc, load, cells, rd, settle, measured)
        hi = b4(fc * (1 + TOL_CROSS))
        lo = b4(cross["below_GHz"] * (1 - TOL_CROSS))
        ok = bool(hi["held"] and lo["held"] and hi["avg_uA"] >= x1["avg_uA"] > lo["avg_uA"])
        return dict(base, reference=[cross["below_GHz"] * (1 - TOL_CROSS), fc * (1 + TOL_CROSS)],
                    ok=ok, x1_check_uA=x1["avg_uA"],
                    method=(f"check bench: X1 {x1['avg_uA']:.1f} uA at {fc:.3f} GHz; buf_4 "
                            f"{hi['avg_uA']:.1f} uA at {fc * (1 + TOL_CROSS):.3f} GHz (must be "
                            f"at least), {lo['avg_uA']:.1f} uA at "
                            f"{cross['below_GHz'] * (1 - TOL_CROSS):.3f} GHz (must be less)"))
    parts, ok = [], True
    ref = []
    if cross.get("stopped_GHz") is not None:
        f = cross["stopped_GHz"] * (1 + TOL_CROSS)
        r = b4(f)
        ok = bool(ok and not r["held"])
        ref.append(f)
        parts.append(f"buf_4 {'holds' if r['held'] else 'does not hold'} its swing at {f:.3f} GHz "
                     "(must not)")
    if cross.get("below_GHz") is not None:
        x1 = x1_at_clock["avg_uA"] if x1_at_clock else None
        f = cross["below_GHz"] * (1 - TOL_CROSS)
        r = b4(f)
        ok = bool(ok and x1 is not None and r["held"] and r["avg_uA"] < x1)
        ref.append(f)
        parts.append(f"buf_4 {r['avg_uA']:.1f} uA at {f:.3f} GHz, X1 "
                     f"{x1 if x1 is not None else float('nan'):.1f} uA at the clock (must be less)")
    else:
        ok = False
    return dict(base, reference=ref, ok=ok, method="check bench: " + "; ".join(parts))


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
    """imc_sclbuf_x1 and imc_bias from their committed LEF, sg13g2_buf_4 from the
    kit's LEF; the library's cells must be the template's height and whole sites."""
    site = spec.template()["site"]["width"]
    out = {}
    for key, cell in (("x1", X1), ("bias", BIAS)):
        w, h = lef_size(spec.cell_dir(cell) / f"{cell}.lef", cell)
        if abs(h - spec.cell_height()) > 1e-6 or abs(w / site - round(w / site)) > 1e-6:
            raise FlowError(f"{cell} LEF SIZE {w} BY {h} is not whole {site} um sites by "
                            f"the template height {spec.cell_height()}")
        out[key] = {"w": w, "h": h, "um2": w * h}
    wb, hb = lef_size(spec.kit_file(KIT_LEF), BUF4)
    out["buf4"] = {"w": wb, "h": hb, "um2": wb * hb}
    return out


def ratios(toggle: dict, supply: dict, area: dict, cross: dict) -> dict:
    """Section 11's ratios, X1 over buf_4 (the keys the unmet list reads):
    toggle, didt, area, area_bias (imc_bias over buf_4), crossover_GHz (None: no
    crossover) and crossover_detail."""
    return {"toggle": toggle["x1"]["GHz"] / toggle["buf4"]["GHz"],
            "didt": supply["x1"]["didt_mA_per_ns"] / supply["buf4"]["didt_mA_per_ns"],
            "area": area["x1"]["um2"] / area["buf4"]["um2"],
            "area_bias": area["bias"]["um2"] / area["buf4"]["um2"],
            "crossover_GHz": cross["GHz"], "crossover_detail": cross["detail"]}


# ------------------------------------------------------------ measurement ---

# Coarse settings for the tests: the frequency grid (1 GHz apart) refined to
# 0.25 GHz, 2 measured cycles in the toggle-rate runs, 2 settling cycles and 1
# measured cycle in the supply bench, the crossover refined to 0.25 GHz.
QUICK = {"grid": (1.5, 2.5, 3.5, 4.5, 5.5, 6.5, 7.5), "steps": 4, "resolution": 0.25,
         "measured": 2, "supply_settle": 2, "supply_measured": 1, "cross_resolution": 0.25}


def _snapshot(source: str, corner: str, rd: Path, netlists: dict | None,
              cells: tuple[str, ...] = (BIAS, X1, BUF4)) -> dict:
    """Copies of the netlists the measurement uses (of `cells`: X1, imc_bias and
    sg13g2_buf_4), so a netlist rebuilt during the run cannot mix two versions;
    their sha256 in the result."""
    d = rd / "netlists"
    d.mkdir(parents=True, exist_ok=True)
    snap, sums = {}, {}
    for cell in cells:
        if netlists and cell in netlists:
            src = Path(netlists[cell])
        elif cell == BUF4:
            src = buf4_pex(corner)
        else:
            src = spice.netlist(cell, source, corner)
        if not src.is_file():
            raise FlowError(f"netlist missing: {src}")
        dst = d / src.name
        shutil.copy(src, dst)
        snap[cell] = dst
        sums[cell] = {"path": str(src), "sha256": hashlib.sha256(dst.read_bytes()).hexdigest()}
    return {"netlists": snap, "sums": sums}


def measure(corner: str, source: str = "pex", run_dir=None, *, quick: bool = False,
            netlists: dict | None = None) -> dict:
    """Every row at one corner with its checks: toggle, supply, crossover, checks,
    area, ratios, the netlists' sha256 (a netlist that changed during the run is
    marked, and the result does not pass), and the run's wall time in seconds
    (reported, never a limit). quick: the tests' coarse settings QUICK."""
    import time
    start = time.monotonic()
    spec.corner(corner)
    rd = Path(run_dir) if run_dir else spec.BUILD / "table" / f"{source}_{corner}"
    rd.mkdir(parents=True, exist_ok=True)
    snap = _snapshot(source, corner, rd, netlists)
    nl = snap["netlists"]
    buf4_netlist(corner, nl[BUF4])
    kw = dict(grid=QUICK["grid"], steps=QUICK["steps"], resolution=QUICK["resolution"],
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
    ckw = dict(resolution=QUICK["cross_resolution"]) if quick else {}
    cross = timed("crossover", crossover, corner, source, rd, sup, netlists=nl, **ckw)
    crd = rd / "check"
    checks = timed("check_toggle", check_toggle, corner, crd, tog, nl)
    sc, sruns = timed("check_supply", check_supply, corner, crd, sup, nl)
    checks.update(sc)
    checks["crossover"] = timed("check_crossover", check_crossover, corner, crd, cross,
                                sruns.get("x1"), sruns.get("buf4"), nl,
                                sup["settle"], sup["measured"])
    for cell, s in snap["sums"].items():
        p = Path(s["path"])
        if not p.is_file() or hashlib.sha256(p.read_bytes()).hexdigest() != s["sha256"]:
            s["changed_during_run"] = True
    area = areas()
    return {"corner": corner, "source": source, "quick": quick, "toggle": tog,
            "supply": sup, "crossover": cross, "checks": checks, "area": area,
            "ratios": ratios(tog, sup, area, cross), "netlists": snap["sums"],
            "seconds": round(time.monotonic() - start, 1), "seconds_by_phase": phases}


def passed(result: dict) -> bool:
    ch = result.get("checks") or {}
    return bool(ch) and all(c.get("ok") is True for c in ch.values()) and not any(
        s.get("changed_during_run") for s in (result.get("netlists") or {}).values())


def gate(corner: str, source: str = "pex", run_dir=None) -> Verdict:
    """The measured table at one corner as a verdict (gate `table`): it passes
    when every row was measured and every figure agrees with its independent
    check. The figures are measurements, reported, not limits; the ratios are in
    the verdict's figures under "ratios"."""
    try:
        r = measure(corner, source, run_dir)
    except FlowError as e:
        return Verdict("table", X1, False, corner, f"[{source}] could not run: {e}")
    ck = r["checks"]
    bad = sorted(k for k, c in ck.items() if c.get("ok") is not True)
    changed = sorted(c for c, s in r["netlists"].items() if s.get("changed_during_run"))
    tg, sp, ra = r["toggle"], r["supply"], r["ratios"]
    cx = ra["crossover_GHz"]
    detail = (f"[{source}] greatest toggle rate X1 {tg['x1']['GHz']:.3f} GHz, buf_4 "
              f"{tg['buf4']['GHz']:.3f} GHz; at {sp['clock_GHz']:g} GHz peak supply current X1 "
              f"{sp['x1']['peak_uA']:.1f} uA (peak/average {sp['x1']['peak_over_avg']:.3f}), buf_4 "
              f"{sp['buf4']['peak_uA']:.1f} uA ({sp['buf4']['peak_over_avg']:.3f}); power crossover "
              f"{'none' if cx is None else f'{cx:.3f} GHz'}; X1/buf_4 toggle {ra['toggle']:.3f}, "
              f"di/dt {ra['didt']:.4f}, area {ra['area']:.2f}, bias area {ra['area_bias']:.2f}; "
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
    verdict = "PASS" if c.get("ok") else "FAIL"
    if not simulate._finite(c.get("reference")):
        return f"{c.get('method', '')}, tol {_f(c.get('tol'), 3)} {verdict}"
    return (f"{_f(c.get('reference'), nd)} ({c.get('method', '')}; ratio "
            f"{_f(c.get('ratio'), 3)}, tol {_f(c.get('tol'), 3)}) {verdict}")


def report(results) -> str:
    """A markdown table per corner: the toggle rate of both chains, peak, least and
    average supply current, peak/average and peak |di/dt| of both chains at the
    stated clock and equal load, delay per stage, the power crossover, the
    cells' areas, each figure's independent check, and the ratios of section 11.
    `results`: a list (or {corner: result}) of measure() results."""
    rs = list(results.values()) if isinstance(results, dict) else list(results)
    order = {c: i for i, c in enumerate(spec.all_corners())}
    parts = []
    for r in sorted(rs, key=lambda r: (order.get(r["corner"], len(order)), r["source"])):
        tg, sp, ck, ar = r["toggle"], r["supply"], r["checks"], r["area"]
        f, load = sp["clock_GHz"], sp["extra_load_fF"]
        x, b = sp["x1"], sp["buf4"]
        cr, ra = r["crossover"], r["ratios"]
        sums = r.get("netlists") or {}
        nl = ", ".join(f"{c} {s['sha256'][:12]}{' CHANGED DURING RUN' if s.get('changed_during_run') else ''}"
                       for c, s in sums.items())
        n_ok = sum(1 for c in ck.values() if c.get("ok"))
        cx = "none" if cr["GHz"] is None else f"{cr['GHz']:.3f}"
        parts.append(
            f"### {r['corner']} ({r['source']}{', coarse test grid' if r.get('quick') else ''})\n\n"
            f"Netlists (sha256): {nl}. The sg13g2_buf_4 netlist is Magic's extraction of the kit's "
            f"layout in the corner's style. Checks: {n_ok} of {len(ck)} pass. "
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
            f"| power crossover (GHz): lowest clock where X1 draws no more average current "
            f"than buf_4, {_num(load)} fF | {cx}: {cr['detail']} | (buf_4 runs: "
            + ", ".join(f"{float(g):.3f} GHz {'n/a' if v['avg_uA'] is None else _f(v['avg_uA'], 1)}"
                        f"{'' if v['held'] else ' not held'}"
                        for g, v in sorted(cr["runs"].items(), key=lambda kv: float(kv[0]))) +
            f") | {_chk(ck.get('crossover'), 3)} | |\n"
            f"| area (um^2), LEF SIZE | {_f(ar['x1']['um2'], 2)} ({_num(ar['x1']['w'])} x "
            f"{_num(ar['x1']['h'])}); imc_bias {_f(ar['bias']['um2'], 2)} | "
            f"{_f(ar['buf4']['um2'], 2)} ({_num(ar['buf4']['w'])} x "
            f"{_num(ar['buf4']['h'])}, the kit's LEF) | read, not simulated | read, not simulated |\n\n"
            "| section 11 | X1 / buf_4 |\n|---|---|\n"
            f"| ratio: greatest toggle rate | {_f(ra['toggle'], 3)} |\n"
            f"| ratio: peak abs di/dt | {_f(ra['didt'], 4)} |\n"
            f"| ratio: area (LEF SIZE) | {_f(ra['area'], 2)} |\n"
            f"| ratio: imc_bias area / buf_4 area | {_f(ra['area_bias'], 2)} |\n"
            f"| power crossover (GHz), not a ratio | {'none' if ra['crossover_GHz'] is None else _f(ra['crossover_GHz'], 3)} |\n")
    return "\n".join(parts)


def main(argv=None) -> int:
    import argparse
    import json
    ap = argparse.ArgumentParser(prog="python3 -m immuneclock.table",
                                 description="the measured table of the four-stage "
                                             "imc_sclbuf_x1 chain beside sg13g2_buf_4")
    ap.add_argument("--source", default="pex", choices=spice.SOURCES)
    ap.add_argument("--corner", action="append",
                    help="a corner of the spec data (repeatable; default: the CI corners)")
    ap.add_argument("--quick", action="store_true",
                    help="the tests' coarse settings (resolution 0.25 GHz, fewer cycles)")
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


# ------------------------------------------- the toggle rate kept after extraction ---

def kept_min(data: dict | None = None) -> float:
    """measured_table.pex_toggle_kept_min of the spec data: the fraction of the
    schematic chain's greatest toggle rate the extracted chain keeps, at least
    (issue 7 of this project, layout for speed)."""
    d = (data if data is not None else spec.load()).get("measured_table") or {}
    x = d.get("pex_toggle_kept_min")
    if not simulate._finite(x) or not 0 < x <= 1:
        raise FlowError(f"measured_table.pex_toggle_kept_min is not a number in (0, 1]: {x!r}")
    return float(x)


def toggle_kept(pex_GHz, schematic_GHz, limit: float) -> tuple[bool, float]:
    """(met, ratio): the extracted chain's greatest toggle rate over the
    schematic chain's, met when at least `limit` (the limit included). A value
    that is not a positive number raises FlowError."""
    for name, x in (("extracted", pex_GHz), ("schematic", schematic_GHz), ("limit", limit)):
        if not simulate._finite(x) or x <= 0:
            raise FlowError(f"toggle kept: the {name} figure is not a positive number: {x!r}")
    ratio = float(pex_GHz) / float(schematic_GHz)
    return bool(ratio >= limit), ratio


def toggle_gate(corner: str, source: str = "schematic", run_dir=None) -> Verdict:
    """The X1 chain's greatest toggle rate on one netlist source alone (no
    buf_4 chain; toggle_rate's search and check_toggle's bench): gate
    `toggle_<source>`, which passes when the check bench brackets the figure.
    The signoff runs it on the schematic (`toggle_schematic`), so the unmet
    list sets the table gate's extracted figure against it (figure
    toggle_kept); it writes <run_dir>/toggle.json too."""
    import json
    import time
    gate_name = f"toggle_{source}"
    start = time.monotonic()
    rd = Path(run_dir) if run_dir else spec.BUILD / "toggle" / f"{source}_{corner}"
    try:
        spec.corner(corner)
        rd.mkdir(parents=True, exist_ok=True)
        snap = _snapshot(source, corner, rd, None, cells=(BIAS, X1))
        nl, sums = snap["netlists"], snap["sums"]
        tg = toggle_rate(corner, source, rd, chains=("x1",), netlists=nl)
        ck = check_toggle(corner, rd, tg, nl)
    except FlowError as e:
        return Verdict(gate_name, X1, False, corner, f"[{source}] could not run: {e}")
    c = ck.get("toggle_x1") or {}
    r = {"corner": corner, "source": source, "toggle": tg, "checks": ck, "netlists": sums,
         "seconds": round(time.monotonic() - start, 1)}
    (rd / "toggle.json").write_text(json.dumps(r, indent=1, default=str))
    ok = c.get("ok") is True
    return Verdict(gate_name, X1, ok, corner,
                   f"[{source}] greatest toggle rate X1 {tg['x1']['GHz']:.3f} GHz (next "
                   f"{tg['x1']['first_fail_GHz']:.3f} fails); {c.get('method', 'check not run')}", r)
