"""Characterization of imc_sclbuf_x1 for its Liberty views (immuneclock library
specification, section 6).

Per corner and netlist source ("schematic": the hand-written netlists, "pex":
Magic's extraction with parasitic capacitance) two ngspice decks are run:

1. levels: a DC operating point of a four-stage X1 chain on one bias cell, its
   first stage driven to full levels; the fourth stage's outputs give the
   settled high and low level of an X1 output at the corner.
2. tables: one transient deck holding one bench per table row (ROWS) and one
   for the capacitance of vbn. A row's input pair is made by X1 stages, as in
   use: linear ramps drive pre-driver stages, they a driver, and the driver's
   outputs are the inputs of one X1 under test per table load (LOADS), one
   rising and one falling edge of inp.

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
# by m x fanout more X1 inputs (receivers); the driver's input comes from
# PRE_STAGES pre-driver stages of m_pre X1 in parallel each, the first fed by
# complementary linear ramps of PRE_RAMP_PS (20-80 %), so that the driver is
# itself driven by an X1 driven by an X1. (m_pre, m, fanout): the fastest row
# a driver sized 12 driving the row's inputs, then sized 3 driving them and 0,
# 3 and 9 receivers. index_1 of each table is the measured 20-80 % transition of
# the input pair (differential) on the edge of inp the table describes (see
# edge_of), so a rising-edge table and a falling-edge table carry their own
# index_1. Every X1 of a row sits on the row's one imc_bias cell, as the X1 of a
# block share one.
ROWS = ((24, 12, 0), (3, 3, 0), (3, 3, 1), (3, 3, 3))
PRE_RAMP_PS = 20.0
PRE_STAGES = 2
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

# Bench timing (s): the pre-drivers' edges sit after the DC start, each followed
# by a whole settling window.
T_RISE = 250e-12
T_FALL = 1750e-12
T_STOP = 3250e-12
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
    # rows[i] = [m_pre, m, fanout] of row i's pre-driver and driver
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
             override: dict | None = None) -> dict[str, Path]:
    """The bias cell's and the X1's netlists of a source; `override` maps a cell to
    another netlist file (a damaged copy in a test)."""
    out = {}
    for c in (BIAS, CELL):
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


def row_drivers(rows=ROWS) -> list[tuple[int, int, int]]:
    """(m_pre, m, fanout) of each table row, checked: m_pre and m whole numbers of
    at least 1, fanout a whole number of at least 0."""
    out = []
    for mp, m, f in rows:
        if any(int(x) != x for x in (mp, m, f)) or mp < 1 or m < 1 or f < 0:
            raise FlowError(f"table row drivers m_pre={mp}, m={m}, fanout {f}: whole numbers, "
                            f"m_pre and m >= 1, fanout >= 0")
        out.append((int(mp), int(m), int(f)))
    return out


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

    Row i: PRE_STAGES pre-driver stages (m_pre X1 in parallel each), the first
    fed by complementary linear ramps of PRE_RAMP_PS, drive the row's driver (m
    X1 in parallel, loaded by m x fanout receiver X1); the driver's outputs are
    the inputs (inp on its outp, inn on its outn) of one X1 per load of the
    table, each with its load (receiver X1 and capacitors). Every X1 of a row
    sits on the row's one bias cell."""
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
    for i, (mp, m, cx) in enumerate(row_drivers(rows)):
        sp, sn = ramp_pair([(T_RISE, pre, +1), (T_FALL, pre, -1)], vhi, vlo, False)
        lines += [f"XBR{i} vbr{i} vdd 0 imc_bias",
                  f"VA{i} a{i}_0 0 {sp}",
                  f"VB{i} b{i}_0 0 {sn}",
                  *[f"XQ{i}_{q} a{i}_{q} b{i}_{q} a{i}_{q + 1} b{i}_{q + 1} vbr{i} vdd 0 imc_sclbuf_x1 m={mp}"
                    for q in range(PRE_STAGES - 1)],
                  f"XP{i} a{i}_{PRE_STAGES - 1} b{i}_{PRE_STAGES - 1} c{i} e{i} vbr{i} vdd 0 imc_sclbuf_x1 m={mp}",
                  f"XD{i} c{i} e{i} ip{i} in{i} vbr{i} vdd 0 imc_sclbuf_x1 m={m}",
                  f"BI{i} di{i} 0 V=V(ip{i})-V(in{i})"]
        if cx:
            lines += [f"XF{i} ip{i} in{i} fp{i} fn{i} vbr{i} vdd 0 imc_sclbuf_x1 m={m * cx}",
                      *receiver_load(f"fp{i}", f"fn{i}", f"vbr{i}", m * cx, f"F{i}")]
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
            lines += [f"X{k} {pin_p} {pin_n} op{k} on{k} vbr{i} vdd 0 imc_sclbuf_x1",
                      f"CP{k} op{k} 0 {c * 1e-15:.6g}",
                      f"CN{k} on{k} 0 {c * 1e-15:.6g}",
                      f"BO{k} do{k} 0 V=V(op{k})-V(on{k})"]
            if nx:
                lines += [f"XR{k} op{k} on{k} rp{k} rn{k} vbr{i} vdd 0 imc_sclbuf_x1 m={nx}",
                          *receiver_load(f"rp{k}", f"rn{k}", f"vbr{i}", nx, f"R{k}")]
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
    nets = netlists(source, corner, override)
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
