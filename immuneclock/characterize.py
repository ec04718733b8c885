"""Characterization of imc_sclbuf_x1 for its Liberty views (immuneclock library
specification, section 6).

Per corner and netlist source ("schematic": the hand-written netlists, "pex":
Magic's extraction with parasitic capacitance) two ngspice decks are run:

1. levels: a DC operating point of a four-stage X1 chain on one bias cell, its
   first stage driven to full levels; the fourth stage's outputs give the
   settled high and low level of an X1 output at the corner.
2. tables: one transient deck holding nine benches, one per (input transition,
   output load) table point, each with its own bias cell driving the X1's vbn,
   plus one bench for the capacitance of vbn. Every bench drives inp and inn
   with complementary linear ramps between the settled levels, of equal
   transition, one rising and one falling edge of inp.

Definitions (also written into the Liberty header):
- input transition: 20-80 % time of the ramp on inp (and inn); the full ramp
  lasts transition / 0.6.
- delay (cell_rise, cell_fall): from the crossing of inp and inn to the crossing
  of outp and outn (differential crossings). outp rises when inp rises
  (positive_unate); outn rises when inp falls (negative_unate); so outn's
  cell_rise is the same crossing as outp's cell_fall and vice versa.
- transition (rise_transition, fall_transition): 20-80 % of the output's own
  settled swing, on that output alone (single-ended).
- output load: a grounded capacitor of the stated value on each of outp and
  outn (both loaded equally).
- pin capacitance of inp and inn: the charge delivered by the pin's source over
  one whole switching edge at the middle table point (the edge and the settling
  after it, until the next edge), divided by the swing; rise for inp rising,
  fall for inp falling.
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

# Table indices: input transition (ps, 20-80 %) and output load per pin (fF).
# The chain's own operating point (one X1 input: 6.6-7.1 fF on the schematic,
# 10-10.7 fF extracted; an X1 pair's transition into it: 57-130 ps) lies inside
# both ranges.
SLEWS_PS = (10.0, 80.0, 160.0)
LOADS_FF = (0.0, 10.0, 20.0)
# The table point at which the pin capacitances of inp and inn are measured.
CAP_POINT = (1, 1)            # (slew index, load index)
VBN_STEP_V = 0.010
SLEW_FULL = 0.6               # 20-80 % of a linear ramp is 0.6 of its length

# Bench timing (s): the edges sit after the DC start, each followed by a whole
# settling window.
T_RISE = 250e-12
T_FALL = 1250e-12
T_STOP = 2250e-12
T_STEP = 0.1e-12
T_MAX = 0.2e-12
SETTLE_CHECK = 0.02           # settled level before an edge within 2 % of the swing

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
    slews_ps: list
    loads_ff: list
    # tables[pin][kind] = rows over slews, columns over loads, in ps
    tables: dict = field(default_factory=dict)
    # caps[pin] = {"rise": fF, "fall": fF}
    caps: dict = field(default_factory=dict)
    # static_ua[state] = the X1's own VDD current (uA), state "high" (inp high)
    # and "low" (inp low), inputs at the settled levels
    static_ua: dict = field(default_factory=dict)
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


def table_deck(corner: str, nets: dict[str, Path], vhi: float, vlo: float,
               slews_ps=SLEWS_PS, loads_ff=LOADS_FF) -> tuple[str, list[str]]:
    """The characterization deck and the names of its measurements."""
    sw = vhi - vlo
    lo, hi = vlo + 0.2 * sw, vlo + 0.8 * sw
    mid = vlo + 0.5 * sw
    lines = ["VDD vdd 0 {vdd}"]
    meas: list[str] = []
    for i, s in enumerate(slews_ps):
        for j, c in enumerate(loads_ff):
            k = f"{i}{j}"
            sp, sn = ramp_pair([(T_RISE, s * 1e-12, +1), (T_FALL, s * 1e-12, -1)], vhi, vlo, False)
            lines += [f"XB{k} vb{k} vdd 0 imc_bias",
                      f"VP{k} ip{k} 0 {sp}",
                      f"VN{k} in{k} 0 {sn}",
                      f"X{k} ip{k} in{k} op{k} on{k} vb{k} vdd 0 imc_sclbuf_x1",
                      f"CP{k} op{k} 0 {c * 1e-15:.6g}",
                      f"CN{k} on{k} 0 {c * 1e-15:.6g}",
                      f"BI{k} di{k} 0 V=V(ip{k})-V(in{k})",
                      f"BO{k} do{k} 0 V=V(op{k})-V(on{k})"]
            before = s * 1e-12 / SLEW_FULL / 2 + 10e-12
            meas += [
                # settled levels just before each edge's ramp starts
                f"meas tran sp0_{k} find v(op{k}) at={T_RISE - before:.6g}",
                f"meas tran sn0_{k} find v(on{k}) at={T_RISE - before:.6g}",
                f"meas tran sp1_{k} find v(op{k}) at={T_FALL - before:.6g}",
                f"meas tran sn1_{k} find v(on{k}) at={T_FALL - before:.6g}",
                f"meas tran sp2_{k} find v(op{k}) at={T_STOP - 2e-12:.6g}",
                # delays between differential crossings
                f"meas tran dr_{k} trig v(di{k}) val=0 rise=1 targ v(do{k}) val=0 rise=1",
                f"meas tran df_{k} trig v(di{k}) val=0 fall=1 targ v(do{k}) val=0 fall=1",
                # 20-80 % transitions on each output
                f"meas tran trp_{k} trig v(op{k}) val={lo:.6g} rise=1 targ v(op{k}) val={hi:.6g} rise=1",
                f"meas tran tfp_{k} trig v(op{k}) val={hi:.6g} fall=1 targ v(op{k}) val={lo:.6g} fall=1",
                f"meas tran trn_{k} trig v(on{k}) val={lo:.6g} rise=1 targ v(on{k}) val={hi:.6g} rise=1",
                f"meas tran tfn_{k} trig v(on{k}) val={hi:.6g} fall=1 targ v(on{k}) val={lo:.6g} fall=1",
                # which output moved first in each direction (sense check)
                f"meas tran xp_{k} when v(op{k})={mid:.6g} rise=1",
                f"meas tran xn_{k} when v(on{k})={mid:.6g} rise=1",
            ]
            if (i, j) == CAP_POINT:
                t0r = T_RISE - s * 1e-12 / SLEW_FULL / 2 - 5e-12
                t0f = T_FALL - s * 1e-12 / SLEW_FULL / 2 - 5e-12
                meas += [
                    f"meas tran qpr integ i(VP{k}) from={t0r:.6g} to={t0f:.6g}",
                    f"meas tran qpf integ i(VP{k}) from={t0f:.6g} to={T_STOP:.6g}",
                    f"meas tran qnr integ i(VN{k}) from={t0r:.6g} to={t0f:.6g}",
                    f"meas tran qnf integ i(VN{k}) from={t0f:.6g} to={T_STOP:.6g}",
                ]
    # vbn: a step on top of the bias cell's own VBN (copied by an ideal buffer),
    # the X1's inputs held in one settled state, outputs at the middle load.
    cl = loads_ff[CAP_POINT[1]] * 1e-15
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


def characterize(corner: str, source: str = "schematic", run_dir: Path | None = None,
                 override: dict | None = None) -> Characterization:
    """Measure the Liberty figures of imc_sclbuf_x1 at a corner; FlowError when a
    deck crashes, a measurement is missing, an output did not settle or an
    output moved the wrong way."""
    c = spec.corner(corner)
    spec.cell(CELL)
    run_dir = Path(run_dir) if run_dir else spec.build_dir("views", f"{CELL}/{corner}_{source}")
    nets = netlists(source, corner, override)
    t0 = time.perf_counter()
    vhi, vlo = levels(corner, nets, run_dir)
    static = static_currents(corner, nets, vhi, vlo, run_dir)
    deck, names = table_deck(corner, nets, vhi, vlo)
    r = spice.run_deck(deck, run_dir, "tables", names)
    sw = vhi - vlo
    ps = 1e12
    tables = {p: {k: [[0.0] * len(LOADS_FF) for _ in SLEWS_PS] for k in KINDS} for p, _ in ARCS}
    for i in range(len(SLEWS_PS)):
        for j in range(len(LOADS_FF)):
            k = f"{i}{j}"
            for name, want in ((f"sp0_{k}", vlo), (f"sn0_{k}", vhi), (f"sp1_{k}", vhi),
                               (f"sn1_{k}", vlo), (f"sp2_{k}", vlo)):
                if abs(r[name] - want) > SETTLE_CHECK * sw:
                    raise FlowError(f"{corner} bench {k}: {name} = {r[name]:.4f} V, "
                                    f"settled level {want:.4f} V expected (outputs not settled "
                                    f"or moving the wrong way)")
            # sense: outp's first rise lies in the inp-rising edge's window,
            # outn's first rise in the inp-falling edge's window
            half = SLEWS_PS[i] * 1e-12 / SLEW_FULL / 2
            if not (T_RISE - half < r[f"xp_{k}"] < T_FALL - half < r[f"xn_{k}"]):
                raise FlowError(f"{corner} bench {k}: outputs do not follow inp "
                                f"(outp up at {r[f'xp_{k}']:.4g}, outn up at {r[f'xn_{k}']:.4g})")
            dr, df = r[f"dr_{k}"] * ps, r[f"df_{k}"] * ps
            tables["outp"]["cell_rise"][i][j] = dr
            tables["outp"]["cell_fall"][i][j] = df
            tables["outn"]["cell_rise"][i][j] = df
            tables["outn"]["cell_fall"][i][j] = dr
            tables["outp"]["rise_transition"][i][j] = r[f"trp_{k}"] * ps
            tables["outp"]["fall_transition"][i][j] = r[f"tfp_{k}"] * ps
            tables["outn"]["rise_transition"][i][j] = r[f"trn_{k}"] * ps
            tables["outn"]["fall_transition"][i][j] = r[f"tfn_{k}"] * ps
    for p in tables:
        for kind in KINDS:
            for row in tables[p][kind]:
                for v in row:
                    if not v > 0:
                        raise FlowError(f"{corner}: {p} {kind} not positive ({v})")
    ff = 1e15
    # The pin's source delivers charge into the pin: -i(V) in ngspice's sign.
    # 'rise' is the edge on which that pin rises: inp at T_RISE, inn at T_FALL.
    caps = {
        "inp": {"rise": -r["qpr"] / sw * ff, "fall": r["qpf"] / sw * ff},
        "inn": {"rise": -r["qnf"] / sw * ff, "fall": r["qnr"] / sw * ff},
        "vbn": {"rise": -r["qvr"] / VBN_STEP_V * ff, "fall": r["qvf"] / VBN_STEP_V * ff},
    }
    for pin, d in caps.items():
        for e, v in d.items():
            if not v > 0:
                raise FlowError(f"{corner}: capacitance of {pin} ({e}) not positive ({v})")
    return Characterization(
        cell=CELL, corner=corner, source=source,
        netlists=[str(nets[BIAS]), str(nets[CELL])],
        vdd=float(c["vdd"]), temp=float(c["temp"]), vhi=vhi, vlo=vlo,
        slews_ps=list(SLEWS_PS), loads_ff=list(LOADS_FF), tables=tables, caps=caps,
        static_ua=static, runtime_s=time.perf_counter() - t0)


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
