"""Characterization of imc_sclbuf_x1 for its Liberty views (immuneclock library
specification, section 6).

Per corner and netlist source ("schematic": the schematics, written from the
specification, not derived from the layout; "pex": Magic's extraction with
parasitic capacitance) two ngspice decks are run:

1. levels: a DC operating point of a four-stage X1 chain on one bias cell, its
   first stage driven to full levels; the fourth stage's outputs give the
   settled high and low level of an X1 output at the corner.
2. tables: one transient deck holding one bench per table row (ROWS) and one
   for the capacitance of vbn. A row's input pair is made by X1 stages, as in
   use: linear ramps drive a pre-driver chain of PRE_STAGES X1 stages shared by
   every row, which drives each row's driver, and the driver's outputs are the inputs of
   one X1 under test per table load (LOADS), one rising and one falling edge of
   inp. One row (m = the number of loads, no fanout) at the load of one X1
   input is an X1 in a chain of X1: driven by an X1 that drives one X1 input
   and is driven the same way, loading one X1 input that drives an X1; that is
   the point the Verilog model takes its delays from (verilog.operating_point).

Why the tables are made this way (measured on the extracted netlists at
slow_1p08V_125C, delays at the load of one X1 input, "delay @ input
transition" in ps). In a long chain of X1 fed by 20 ps ramps the stage delay
settles to 61.21 @ 160.4 (the 14th X1); the former tables (two pre-driver
stages of 3 X1 and a driver of 3 X1 for the four X1 under test, each row on a
bias cell of its own) held 63.00 @ 162.5, and the Verilog model took 63.22 @ 167
from them: vcompare's chain ran 3-4 % faster than the model. The causes:
- the input edge's shape: an X1's delay depends on the shape of its input edge,
  not only on its 20-80 % transition, and an edge settles to a chain's shape
  only over several X1 after a ramp. In the chain, the 4th, 6th, 8th X1 took
  61.92 @ 144.7, 61.50 @ 155.9, 61.33 @ 159.0: the delay falls while the
  transition grows. The former row was the 4th X1 after its ramps (63.00);
  with six pre-driver stages it took 62.26 @ 175.4.
- the driver's size: 3 X1 driving four X1 inputs made a slower, later edge than
  X1 driving one X1 input each; 4 X1 for the four, six pre-driver stages: 61.30
  @ 160.1.
- the bias cell shared by a whole row: every X1 of a row switches at once and
  kicks one bias cell's vbn, where a chain's X1 switch one after the other. In
  this deck, with a bias cell per row: 61.72 @ 160.7; with one bias cell M wide
  for the whole deck (M copies of a bias cell with its chain of PRE_STAGES X1
  and 1/M of the rows' X1, about ten X1 each, as vcompare's chain has): 61.23 @
  158.8; with an ideal vbn: 61.08 @ 154.5.
Measured and found small: the receivers' own loads (8 fF instead of 16 fF on
each receiver's X1: 0.05 ps less); the spacing of the two edges (rise and fall
agree within 0.03 ps; a gap of 1500 instead of 1800 ps moves no delay at one X1
input and 0.22 ps at the heaviest load); the pre-driver chain's depth beyond six
stages (eight: 61.12 @ 159.4, 0.2 % less); the interpolation between rows (the
model now takes 61.43 @ 162.5, between rows at 158.8 and 212.1 ps, against the
chain's settled 61.21 @ 160.4); the delay measurement (differential crossings
in both). vcompare on the extracted netlists went from 1.113 to 0.504 of its
tolerance at slow_1p08V_125C and from 0.775 to 0.198 at typ_1p20V_25C.

Definitions (also written into the Liberty header; the thresholds are the spec
data's, its liberty: section):
- input transition (index_1): 20-80 % time of the input pair's differential
  signal inp - inn (of its settled swing, from -swing to +swing), measured at
  the inputs of the row's X1 under test, on inp's rising edge for the tables
  of that edge and on its falling edge for the others (see edge_of). OpenSTA
  takes an input's transition from the driving output's transition table, so
  the input transition and the output transition are the same measure.
- delay (cell_rise, cell_fall): from the crossing of inp and inn to the crossing
  of outp and outn (differential crossings). outp rises when inp rises
  (positive_unate); outn rises when inp falls (negative_unate); so outn's
  cell_rise is the same crossing as outp's cell_fall and vice versa.
- transition (rise_transition, fall_transition): 20-80 % time of the output
  pair's differential signal outp - outn: outp's rise_transition and outn's
  fall_transition are the same edge (inp rising), outp's fall_transition and
  outn's rise_transition the other.
- output load (index_2): on each of outp and outn (both loaded equally) the
  inputs of n receiver X1 and a grounded capacitor; its value is n times the
  Liberty capacitance of an X1 input plus the capacitor.
- pin capacitance of inp and inn: the charge delivered into the pin over one
  whole switching edge at the table point CAP_POINT (the edge and the settling
  after it, until the next edge), divided by the settled swing; rise for the
  pin's rising edge, fall for its falling edge.
- pin capacitance of vbn: the charge delivered into vbn over a +10 mV (rise)
  and a -10 mV (fall) step on top of the bias cell's own VBN, divided by 10 mV,
  with the inputs held in one settled state.
- static current (the Liberty file's cell_leakage_power is VDD times it): a third
  deck, a DC operating point of one bias cell and two X1 on it, each X1 on its
  own supply with its inputs at the settled levels, one in each state (inp high,
  inp low); the X1's VDD current in each state. SCL steers its tail current all
  the time, so this is the cell's static power, switching or not; the figure
  written is the greater of the two states.

The bias cell (imc_bias) has no logic and no timing (section 6: a stated DC test
instead). Its characterization (characterize_bias) is one DC operating point of
the bias cell alone on its own supply (vbn drives only gates, which draw no DC
current): VBN and the cell's VDD current, whose product with VDD is its static
power.
"""
from __future__ import annotations

import inspect
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import spec, spice
from .spec import FlowError

CELL = "imc_sclbuf_x1"
BIAS = "imc_bias"

# Table rows: the input edges an X1 driver stage really makes, in the setting
# it is used in: driving X1 inputs. Row i's input pair is the output of a driver
# of m X1 in parallel (one X1 sized m times, by ngspice's instance multiplier),
# loaded on each side by the row's X1 under test (one per load of the table) and
# by m x fanout more X1 inputs (receivers). Every row's driver is driven by the
# same pre-driver chain: PRE_STAGES stages of M X1 in parallel each, M the sum
# of the rows' m, so that every pre-driver stage drives exactly as many X1
# inputs as it has X1 (a chain of X1, M copies wide), the first fed by
# complementary linear ramps of PRE_RAMP_PS (20-80 %). (m, fanout): the fastest
# row a driver sized 12 driving the row's four X1 under test; the row of the
# chain's own operating point a driver sized 4 driving the four (an X1 driving
# one X1 input, driven by an X1 driving one X1 input, and so on); then the same
# driver with 1 and 3 receivers per X1. index_1 of each table is the measured
# 20-80 % transition of the input pair (differential) on the edge of inp the
# table describes (see edge_of), so a rising-edge table and a falling-edge
# table carry their own index_1.
# Every X1 of the deck sits on one bias cell M wide. Why the pre-driver chain,
# the drivers' sizes and the shared bias cell: see the module docstring.
ROWS = ((12, 0), (4, 0), (4, 1), (4, 3))
PRE_RAMP_PS = 20.0
PRE_STAGES = 6
# Table index_2, the load on each output: (X1 inputs, grounded capacitor fF).
# Each X1 input is a receiver X1 driving one more X1 (its outputs carrying
# RECEIVER_LOAD_FF each); its value in index_2 is the Liberty capacitance of an
# X1 input (the mean of inp's and inn's, measured in the same deck), as OpenSTA
# adds a driven pin's capacitance to the net's load.
LOADS = ((0, 0.0), (1, 0.0), (1, 8.0), (1, 20.0))
RECEIVER_LOAD_FF = 8.0
# The table point at which the pin capacitances of inp and inn are measured.
CAP_POINT = (1, 1)            # (row, load index)
VBN_STEP_V = 0.010
SLEW_FULL = 0.6               # 20-80 % of a linear ramp is 0.6 of its length

# Bench timing (s): the ramps start just after the DC start (the deck starts
# settled); each edge is followed by a whole settling window, from the ramp
# through the pre-driver chain (about 400 ps at slow_1p08V_125C) to the X1 under
# test's settled level: at slow_1p08V_125C on the extracted netlists the worst
# settled level (SETTLE_CHECK) was 0.29 of its limit with a gap of 1800 ps and
# 0.81 with 1600 ps.
T_RISE = 50e-12
T_FALL = 1750e-12
T_STOP = 3450e-12
T_STEP = 0.5e-12
T_MAX = 1e-12
SETTLE_CHECK = 0.02           # settled level before an edge within 2 % of the swing


def definitions() -> dict:
    """The Liberty measurement definitions of the spec data (its liberty:
    section): delay thresholds, slew thresholds, slew derate."""
    d = spec.load().get("liberty")
    if not isinstance(d, dict):
        raise FlowError("spec data has no liberty: section (the Liberty measurement definitions)")
    return d


def delay_fraction() -> float:
    """The delay threshold as a fraction of the differential swing (spec data,
    liberty.delay_threshold_pct): 0.5 is the crossing of the pair's two sides."""
    f = float(definitions()["delay_threshold_pct"]) / 100
    if not 0 < f < 1:
        raise FlowError(f"delay threshold {f:.0%}: between 0 and 100 %")
    return f


def slew_fractions() -> tuple[float, float]:
    """The lower and upper slew thresholds as fractions of the swing (spec data,
    liberty.slew_lower_pct and slew_upper_pct)."""
    d = definitions()
    lo, hi = float(d["slew_lower_pct"]) / 100, float(d["slew_upper_pct"]) / 100
    if not 0 < lo < hi < 1:
        raise FlowError(f"slew thresholds {lo:.0%} and {hi:.0%}: 0 < lower < upper < 100 %")
    return lo, hi


ARCS = (("outp", "positive_unate"), ("outn", "negative_unate"))
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class Characterization:
    cell: str
    corner: str
    source: str
    netlists: list
    vdd: float
    temp: float
    vhi: float
    vlo: float
    # slews_ps[edge] = the rows' input transitions (ps, differential) on inp's
    # "rise" and "fall" edge: index_1 of the tables of that edge
    slews_ps: dict
    loads_ff: list
    # tables[pin][kind] = rows over slews, columns over loads, in ps
    tables: dict = field(default_factory=dict)
    # caps[pin] = {"rise": fF, "fall": fF}
    caps: dict = field(default_factory=dict)
    # static_ua[state] = the X1's own VDD current (uA), state "high" (inp high)
    # and "low" (inp low), inputs at the settled levels
    static_ua: dict = field(default_factory=dict)
    # rows[i] = [m, fanout] of row i's driver (the pre-driver chain is pre_size(rows) wide)
    rows: list = field(default_factory=list)
    # loads[j] = [X1 inputs, capacitor fF] of load j (loads_ff[j] its index_2 value)
    loads: list = field(default_factory=list)
    runtime_s: float = 0.0

    def to_json(self) -> dict:
        return asdict(self)


@dataclass
class BiasCharacterization:
    """The bias cell's Liberty figures at a corner: VBN (V) and its VDD current
    (uA), from a DC operating point of the cell alone on its supply."""
    cell: str
    corner: str
    source: str
    netlists: list
    vdd: float
    temp: float
    vbn: float
    idd_ua: float
    runtime_s: float = 0.0

    def to_json(self) -> dict:
        return asdict(self)


def static_current(high: float, low: float) -> float:
    """The X1's static current written into its Liberty file: the greater of its
    VDD currents in the two settled states."""
    return max(high, low)


def netlists(source: str, corner: str | None = None,
             override: dict | None = None, cells: tuple[str, ...] = (BIAS, CELL)) -> dict[str, Path]:
    """The netlists of `cells` (the bias cell's and the X1's) of a source;
    `override` maps a cell to another netlist file (a damaged copy in a test)."""
    out = {}
    for c in cells:
        if override and c in override:
            p = Path(override[c])
            if not p.is_file():
                raise FlowError(f"netlist missing: {p}")
            out[c] = p
        else:
            out[c] = _netlist(c, source, corner)
    return out


def _netlist(cell: str, source: str, corner: str | None) -> Path:
    if "corner" in inspect.signature(spice.netlist).parameters:
        return spice.netlist(cell, source, corner=corner)
    return spice.netlist(cell, source)


def pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def ramp_pair(edges: list[tuple[float, float, int]], vhi: float, vlo: float,
              start_high: bool) -> tuple[str, str]:
    """PWL sources for inp and inn: `edges` = (crossing time s, 20-80 % transition s,
    direction of inp +1/-1); inp starts high if start_high. Complementary ramps,
    each centred on its crossing time."""
    vp = vhi if start_high else vlo
    vn = vlo if start_high else vhi
    pp = [(0.0, vp)]
    pn = [(0.0, vn)]
    for t, s, d in edges:
        half = s / SLEW_FULL / 2
        newp = vhi if d > 0 else vlo
        newn = vlo if d > 0 else vhi
        if (newp == vp):
            raise FlowError("stimulus edge does not change inp")
        pp += [(t - half, vp), (t + half, newp)]
        pn += [(t - half, vn), (t + half, newn)]
        vp, vn = newp, newn
    return pwl(pp), pwl(pn)


def levels(corner: str, nets: dict[str, Path], run_dir: Path) -> tuple[float, float]:
    """Settled high and low level of an X1 output at the corner (the fourth stage
    of a chain whose first stage is driven to VDD and VDD-0.45 V)."""
    deck = spice.header(corner, [nets[BIAS], nets[CELL]], "imc_sclbuf_x1 settled levels")
    deck += "\n".join([
        "VDD vdd 0 {vdd}",
        "XB vbn vdd 0 imc_bias",
        "VIP l0p 0 {vdd}",
        "VIN l0n 0 {vdd-0.45}",
        "X1 l0p l0n l1p l1n vbn vdd 0 imc_sclbuf_x1",
        "X2 l1p l1n l2p l2n vbn vdd 0 imc_sclbuf_x1",
        "X3 l2p l2n l3p l3n vbn vdd 0 imc_sclbuf_x1",
        "X4 l3p l3n l4p l4n vbn vdd 0 imc_sclbuf_x1",
        ""])
    deck += spice.control("op\nlet lvhi = v(l4p)\nlet lvlo = v(l4n)\nprint lvhi lvlo\n")
    r = spice.run_deck(deck, run_dir, "levels", ["lvhi", "lvlo"])
    vhi, vlo = r["lvhi"], r["lvlo"]
    if not vhi > vlo:
        raise FlowError(f"levels at {corner}: high {vhi} not above low {vlo}")
    return vhi, vlo


def static_deck(corner: str, nets: dict[str, Path], vhi: float, vlo: float) -> tuple[str, list[str]]:
    """One bias cell and two X1 on its vbn, each X1 on its own supply, inputs held
    at the settled levels: XH with inp high, XL with inp low; a DC operating point
    gives each X1's VDD current."""
    deck = spice.header(corner, [nets[BIAS], nets[CELL]], "imc_sclbuf_x1 static current")
    deck += "\n".join([
        "VB vddb 0 {vdd}",
        "VXH vddh 0 {vdd}",
        "VXL vddl 0 {vdd}",
        "XB vbn vddb 0 imc_bias",
        f"VHP hp 0 {vhi:.6g}",
        f"VHN hn 0 {vlo:.6g}",
        f"VLP lp 0 {vlo:.6g}",
        f"VLN ln 0 {vhi:.6g}",
        "XH hp hn hop hon vbn vddh 0 imc_sclbuf_x1",
        "XL lp ln lop lon vbn vddl 0 imc_sclbuf_x1",
        ""])
    names = ["ixh", "ixl", "dxh", "dxl"]
    deck += spice.control("op\nlet ixh = -i(vxh)\nlet ixl = -i(vxl)\n"
                          "let dxh = v(hop)-v(hon)\nlet dxl = v(lop)-v(lon)\n"
                          "print " + " ".join(names) + "\n")
    return deck, names


def static_currents(corner: str, nets: dict[str, Path], vhi: float, vlo: float,
                    run_dir: Path) -> dict[str, float]:
    """{state: the X1's VDD current in uA}; FlowError when a current is not
    positive or an output is not in the state its inputs set."""
    deck, names = static_deck(corner, nets, vhi, vlo)
    r = spice.run_deck(deck, run_dir, "static", names)
    if not (r["dxh"] > 0 > r["dxl"]):
        raise FlowError(f"static current at {corner}: outputs not in the states their inputs set "
                        f"(inp high: {r['dxh']:.4f} V, inp low: {r['dxl']:.4f} V differential)")
    out = {"high": r["ixh"] * 1e6, "low": r["ixl"] * 1e6}
    for st, v in out.items():
        if not v > 0:
            raise FlowError(f"static current at {corner}, inp {st}: {v} uA, not positive")
    return out


def row_drivers(rows=ROWS) -> list[tuple[int, int]]:
    """(m, fanout) of each table row, checked: m a whole number of at least 1,
    fanout a whole number of at least 0."""
    out = []
    for r in rows:
        if len(r) != 2:
            raise FlowError(f"table row {r}: (m, fanout) expected")
        m, f = r
        if any(int(x) != x for x in (m, f)) or m < 1 or f < 0:
            raise FlowError(f"table row driver m={m}, fanout {f}: whole numbers, m >= 1, fanout >= 0")
        out.append((int(m), int(f)))
    return out


def pre_size(rows=ROWS) -> int:
    """M, the X1 in parallel of each pre-driver stage: the sum of the rows' m, so
    that the last pre-driver stage drives as many X1 inputs as it has X1."""
    return sum(m for m, _ in row_drivers(rows))


def load_points(loads=LOADS) -> list[tuple[int, float]]:
    """(X1 inputs, capacitor fF) of each load of the table, checked."""
    out = []
    for n, c in loads:
        if int(n) != n or n < 0 or c < 0:
            raise FlowError(f"table load {n} X1 inputs and {c} fF: a whole number >= 0 and >= 0 fF")
        out.append((int(n), float(c)))
    return out


def load_index(loads, c_in: float) -> list[float]:
    """index_2: each load's X1 inputs at c_in fF each plus its capacitor; FlowError
    unless it increases."""
    xs = [n * c_in + c for n, c in loads]
    if not all(b > a for a, b in zip(xs, xs[1:])):
        raise FlowError(f"load index does not increase: {xs}")
    return xs


def receiver_load(p: str, n: str, vb: str, m: int, tag: str) -> list[str]:
    """The load on receivers' outputs (p, n): m X1 whose outputs carry
    RECEIVER_LOAD_FF each."""
    return [f"XS{tag} {p} {n} s{tag}p s{tag}n {vb} vdd 0 imc_sclbuf_x1 m={m}",
            f"CSP{tag} s{tag}p 0 {m * RECEIVER_LOAD_FF * 1e-15:.6g}",
            f"CSN{tag} s{tag}n 0 {m * RECEIVER_LOAD_FF * 1e-15:.6g}"]


def table_deck(corner: str, nets: dict[str, Path], vhi: float, vlo: float,
               rows=ROWS, loads=LOADS) -> tuple[str, list[str]]:
    """The characterization deck and the names of its measurements.

    The pre-driver chain: PRE_STAGES stages of M X1 in parallel each (M =
    pre_size(rows)), the first fed by complementary linear ramps of
    PRE_RAMP_PS, the last driving every row's driver. Row i: its driver (m X1
    in parallel, loaded by m x fanout receiver X1); the driver's outputs are
    the inputs (inp on its outp, inn on its outn) of one X1 per load of the
    table, each with its load (receiver X1 and capacitors). Every X1 of the
    deck sits on one bias cell M wide."""
    lo_f, hi_f = slew_fractions()
    sw = vhi - vlo
    mid = vlo + 0.5 * sw          # one side's middle (the sense check)
    # the differential pair's levels, its swing from -sw to +sw: the slew
    # thresholds and the delay level (0 V, the crossing, at 50 %)
    dlo, dhi = -sw + 2 * lo_f * sw, -sw + 2 * hi_f * sw
    dx = -sw + 2 * delay_fraction() * sw
    pre = PRE_RAMP_PS * 1e-12
    before = pre / SLEW_FULL / 2 + 10e-12
    lines = ["VDD vdd 0 {vdd}"]
    meas: list[str] = []
    drivers = row_drivers(rows)
    mq = pre_size(drivers)
    sp, sn = ramp_pair([(T_RISE, pre, +1), (T_FALL, pre, -1)], vhi, vlo, False)
    # one bias cell M wide for every X1 of the deck: M copies of a bias cell
    # with its pre-driver chain of PRE_STAGES X1 and 1/M of the rows' X1
    lines += [f"XBQ vbq vdd 0 imc_bias m={mq}",
              f"VA a_0 0 {sp}",
              f"VB b_0 0 {sn}",
              *[f"XQ{q} a_{q} b_{q} a_{q + 1} b_{q + 1} vbq vdd 0 imc_sclbuf_x1 m={mq}"
                for q in range(PRE_STAGES)]]
    qp, qn = f"a_{PRE_STAGES}", f"b_{PRE_STAGES}"
    for i, (m, cx) in enumerate(drivers):
        lines += [f"XD{i} {qp} {qn} ip{i} in{i} vbq vdd 0 imc_sclbuf_x1 m={m}",
                  f"BI{i} di{i} 0 V=V(ip{i})-V(in{i})"]
        if cx:
            lines += [f"XF{i} ip{i} in{i} fp{i} fn{i} vbq vdd 0 imc_sclbuf_x1 m={m * cx}",
                      *receiver_load(f"fp{i}", f"fn{i}", f"vbq", m * cx, f"F{i}")]
        meas += [
            # the row's input transitions (index_1): the input pair's 20-80 % time
            f"meas tran sir_{i} trig v(di{i}) val={dlo:.6g} rise=1 targ v(di{i}) val={dhi:.6g} rise=1",
            f"meas tran sif_{i} trig v(di{i}) val={dhi:.6g} fall=1 targ v(di{i}) val={dlo:.6g} fall=1",
            # the input pair's crossings (sense check)
            f"meas tran xir_{i} when v(di{i})={dx:.6g} rise=1",
            f"meas tran xif_{i} when v(di{i})={dx:.6g} fall=1",
        ]
        for j, (nx, c) in enumerate(load_points(loads)):
            k = f"{i}{j}"
            pin_p, pin_n = f"ip{i}", f"in{i}"
            if (i, j) == CAP_POINT:
                # ammeters into the DUT's inputs (charge for the pin capacitance)
                lines += [f"VMP{k} ip{i} jp{k} 0", f"VMN{k} in{i} jn{k} 0"]
                pin_p, pin_n = f"jp{k}", f"jn{k}"
            lines += [f"X{k} {pin_p} {pin_n} op{k} on{k} vbq vdd 0 imc_sclbuf_x1",
                      f"CP{k} op{k} 0 {c * 1e-15:.6g}",
                      f"CN{k} on{k} 0 {c * 1e-15:.6g}",
                      f"BO{k} do{k} 0 V=V(op{k})-V(on{k})"]
            if nx:
                lines += [f"XR{k} op{k} on{k} rp{k} rn{k} vbq vdd 0 imc_sclbuf_x1 m={nx}",
                          *receiver_load(f"rp{k}", f"rn{k}", f"vbq", nx, f"R{k}")]
            meas += [
                # settled levels before each edge's ramps start, and at the end
                f"meas tran sp0_{k} find v(op{k}) at={T_RISE - before:.6g}",
                f"meas tran sn0_{k} find v(on{k}) at={T_RISE - before:.6g}",
                f"meas tran sp1_{k} find v(op{k}) at={T_FALL - before:.6g}",
                f"meas tran sn1_{k} find v(on{k}) at={T_FALL - before:.6g}",
                f"meas tran sp2_{k} find v(op{k}) at={T_STOP - 2e-12:.6g}",
                # delays between differential crossings
                f"meas tran dr_{k} trig v(di{i}) val={dx:.6g} rise=1 targ v(do{k}) val={dx:.6g} rise=1",
                f"meas tran df_{k} trig v(di{i}) val={dx:.6g} fall=1 targ v(do{k}) val={dx:.6g} fall=1",
                # 20-80 % transitions of the output pair
                f"meas tran tr_{k} trig v(do{k}) val={dlo:.6g} rise=1 targ v(do{k}) val={dhi:.6g} rise=1",
                f"meas tran tf_{k} trig v(do{k}) val={dhi:.6g} fall=1 targ v(do{k}) val={dlo:.6g} fall=1",
                # which output moved first in each direction (sense check)
                f"meas tran xp_{k} when v(op{k})={mid:.6g} rise=1",
                f"meas tran xn_{k} when v(on{k})={mid:.6g} rise=1",
            ]
            if (i, j) == CAP_POINT:
                t0r, t0f = T_RISE - before, T_FALL - before
                meas += [
                    f"meas tran qpr integ i(VMP{k}) from={t0r:.6g} to={t0f:.6g}",
                    f"meas tran qpf integ i(VMP{k}) from={t0f:.6g} to={T_STOP:.6g}",
                    f"meas tran qnr integ i(VMN{k}) from={t0r:.6g} to={t0f:.6g}",
                    f"meas tran qnf integ i(VMN{k}) from={t0f:.6g} to={T_STOP:.6g}",
                ]
    # vbn: a step on top of the bias cell's own VBN (copied by an ideal buffer),
    # the X1's inputs held in one settled state, outputs open.
    cl = 0.0
    st = 10e-12
    lines += ["XBV vbb vdd 0 imc_bias",
              "EBV vbc 0 vbb 0 1",
              "VSV vbv vbc " + pwl([(0, 0), (T_RISE, 0), (T_RISE + st, VBN_STEP_V),
                                    (T_FALL, VBN_STEP_V), (T_FALL + st, 0)]),
              f"VPV ipv 0 {vhi:.6g}",
              f"VNV inv 0 {vlo:.6g}",
              "XV ipv inv opv onv vbv vdd 0 imc_sclbuf_x1",
              f"CPV opv 0 {cl:.6g}",
              f"CNV onv 0 {cl:.6g}"]
    meas += [f"meas tran qvr integ i(VSV) from={T_RISE - 5e-12:.6g} to={T_FALL - 5e-12:.6g}",
             f"meas tran qvf integ i(VSV) from={T_FALL - 5e-12:.6g} to={T_STOP:.6g}"]
    names = [m.split()[2] for m in meas]
    body = (spice.header(corner, [nets[BIAS], nets[CELL]], "imc_sclbuf_x1 characterization")
            + "\n".join(lines) + "\n"
            + spice.control(f"tran {T_STEP:.3g} {T_STOP:.6g} 0 {T_MAX:.3g}\n" + "\n".join(meas)))
    return body, names


def input_load(caps: dict) -> float:
    """The load of one X1 input in index_2: the mean of the Liberty capacitance
    (the greater of rise and fall) of inp and of inn."""
    from .liberty import pin_capacitance
    return (pin_capacitance(caps["inp"]["rise"], caps["inp"]["fall"])
            + pin_capacitance(caps["inn"]["rise"], caps["inn"]["fall"])) / 2


def check_slews(slews: dict, corner: str = "-") -> None:
    """FlowError unless the rows' input transitions of each edge are positive and
    increase (index_1 of a table must)."""
    for e, xs in slews.items():
        if not (xs and xs[0] > 0 and all(b > a for a, b in zip(xs, xs[1:]))):
            raise FlowError(f"{corner}: the rows' input transitions on inp's {e} edge do not "
                            f"increase: {[round(x, 2) for x in xs]} ps")


def edge_of(pin: str, kind: str) -> str:
    """The edge of inp ("rise" or "fall") a table of an output describes: outp
    follows inp, outn is its complement."""
    out_rises = kind in ("cell_rise", "rise_transition")
    sense = dict(ARCS)[pin]
    return "rise" if out_rises == (sense == "positive_unate") else "fall"


def characterize(corner: str, source: str = "schematic", run_dir: Path | None = None,
                 override: dict | None = None, rows=ROWS) -> Characterization:
    """Measure the Liberty figures of imc_sclbuf_x1 at a corner; FlowError when a
    deck crashes, a measurement is missing, an output did not settle, an output
    moved the wrong way or the rows' input transitions do not increase."""
    c = spec.corner(corner)
    spec.cell(CELL)
    run_dir = Path(run_dir) if run_dir else spec.build_dir("views", f"{CELL}/{corner}_{source}")
    nets = netlists(source, corner, override)
    t0 = time.perf_counter()
    vhi, vlo = levels(corner, nets, run_dir)
    static = static_currents(corner, nets, vhi, vlo, run_dir)
    drivers = row_drivers(rows)
    deck, names = table_deck(corner, nets, vhi, vlo, drivers)
    r = spice.run_deck(deck, run_dir, "tables", names)
    sw = vhi - vlo
    ps = 1e12
    nr, nl = len(drivers), len(load_points())
    slews = {"rise": [r[f"sir_{i}"] * ps for i in range(nr)],
             "fall": [r[f"sif_{i}"] * ps for i in range(nr)]}
    check_slews(slews, corner)
    tables = {p: {k: [[0.0] * nl for _ in range(nr)] for k in KINDS} for p, _ in ARCS}
    for i in range(nr):
        for j in range(nl):
            k = f"{i}{j}"
            for name, want in ((f"sp0_{k}", vlo), (f"sn0_{k}", vhi), (f"sp1_{k}", vhi),
                               (f"sn1_{k}", vlo), (f"sp2_{k}", vlo)):
                if abs(r[name] - want) > SETTLE_CHECK * sw:
                    raise FlowError(f"{corner} bench {k}: {name} = {r[name]:.4f} V, "
                                    f"settled level {want:.4f} V expected (outputs not settled "
                                    f"or moving the wrong way)")
            # sense: outp's first rise lies in the window of inp's rising edge,
            # outn's first rise in that of inp's falling edge
            if not (T_RISE < r[f"xir_{i}"] < T_FALL < r[f"xif_{i}"]
                    and T_RISE < r[f"xp_{k}"] < T_FALL < r[f"xn_{k}"]):
                raise FlowError(f"{corner} bench {k}: outputs do not follow inp "
                                f"(outp up at {r[f'xp_{k}']:.4g}, outn up at {r[f'xn_{k}']:.4g})")
            dr, df = r[f"dr_{k}"] * ps, r[f"df_{k}"] * ps
            tables["outp"]["cell_rise"][i][j] = dr
            tables["outp"]["cell_fall"][i][j] = df
            tables["outn"]["cell_rise"][i][j] = df
            tables["outn"]["cell_fall"][i][j] = dr
            tr, tf = r[f"tr_{k}"] * ps, r[f"tf_{k}"] * ps
            tables["outp"]["rise_transition"][i][j] = tr
            tables["outp"]["fall_transition"][i][j] = tf
            tables["outn"]["rise_transition"][i][j] = tf
            tables["outn"]["fall_transition"][i][j] = tr
    for p in tables:
        for kind in KINDS:
            for row in tables[p][kind]:
                for v in row:
                    if not v > 0:
                        raise FlowError(f"{corner}: {p} {kind} not positive ({v})")
    ff = 1e15
    # The ammeters carry the current into the DUT's pins: +i(V) in ngspice's sign.
    # 'rise' is the edge on which that pin rises: inp on the first edge, inn on
    # the second.
    caps = {
        "inp": {"rise": r["qpr"] / sw * ff, "fall": -r["qpf"] / sw * ff},
        "inn": {"rise": r["qnf"] / sw * ff, "fall": -r["qnr"] / sw * ff},
        "vbn": {"rise": -r["qvr"] / VBN_STEP_V * ff, "fall": r["qvf"] / VBN_STEP_V * ff},
    }
    for pin, d in caps.items():
        for e, v in d.items():
            if not v > 0:
                raise FlowError(f"{corner}: capacitance of {pin} ({e}) not positive ({v})")
    c_in = input_load(caps)
    return Characterization(
        cell=CELL, corner=corner, source=source,
        netlists=[str(nets[BIAS]), str(nets[CELL])],
        vdd=float(c["vdd"]), temp=float(c["temp"]), vhi=vhi, vlo=vlo,
        slews_ps=slews, loads_ff=load_index(load_points(), c_in), tables=tables, caps=caps,
        static_ua=static, rows=[list(d) for d in drivers], loads=[list(x) for x in load_points()],
        runtime_s=time.perf_counter() - t0)


def characterize_bias(corner: str, source: str = "schematic", run_dir: Path | None = None,
                      override: dict | None = None) -> BiasCharacterization:
    """The bias cell's figures at a corner: one DC operating point of imc_bias
    alone on its own supply (vbn drives only gates); VBN and the VDD current.
    FlowError when the deck fails or the current or VBN is not positive."""
    c = spec.corner(corner)
    spec.cell(BIAS)
    run_dir = Path(run_dir) if run_dir else spec.build_dir("views", f"{BIAS}/{corner}_{source}")
    nets = netlists(source, corner, override, cells=(BIAS,))   # the bias cell alone (the flow waits on its extraction only)
    t0 = time.perf_counter()
    deck = spice.header(corner, [nets[BIAS]], "imc_bias static current")
    deck += "VB vddb 0 {vdd}\nXB vbn vddb 0 imc_bias\n"
    deck += spice.control("op\nlet vbnv = v(vbn)\nlet ibias = -i(vb)\nprint vbnv ibias\n")
    r = spice.run_deck(deck, run_dir, "bias_static", ["vbnv", "ibias"])
    vdd = float(c["vdd"])
    if not 0 < r["vbnv"] < vdd:
        raise FlowError(f"imc_bias at {corner}: VBN {r['vbnv']} V, not between 0 and VDD")
    idd = r["ibias"] * 1e6
    if not idd > 0:
        raise FlowError(f"imc_bias at {corner}: VDD current {idd} uA, not positive")
    return BiasCharacterization(
        cell=BIAS, corner=corner, source=source, netlists=[str(nets[BIAS])],
        vdd=vdd, temp=float(c["temp"]), vbn=r["vbnv"], idd_ua=idd,
        runtime_s=time.perf_counter() - t0)
