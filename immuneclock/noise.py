"""Noise margin of the SCL buffer from a DC sweep of its extracted netlist (gate `nm`).

immuneclock library specification, section 7: "Noise margin comes from a
simulated DC sweep at the dVo/dVi = -1 points and is compared with the model."
The definition is the one of "Modelling of source-coupled logic gates",
appendix B: the two input voltages where the transfer's slope has magnitude 1,
the outputs there, and the margins between them. The paper's gate is an
inverter (slope -1 at those points); the buffer is positive unate (outp
follows inp), so its points are where dVo/dVi = +1:

    VIL, VIH   the low-side and high-side input where dVo/dVi = 1
    VOL, VOH   vo(VIL), vo(VIH)
    NMH = VOH - VIH,  NML = VIL - VOL,  NM = the least of the two (its side named)

Four parts, each a function:
- sweep(): one ngspice DC sweep (one run, one thread) of one imc_bias feeding
  vbn of one buffer, the buffer's inputs differential around the common mode a
  driving stage gives (vcm = VDD - dV/2, dV the middle of the cell's stated
  swing window; inp = vcm + vi/2, inn = vcm - vi/2), vi on a fixed step over a
  fixed span, the outputs loaded by nothing; vo = V(outp) - V(outn).
- find(): on numbers only, the two unity-slope points of a sampled transfer
  and the figures above; every case it cannot decide raises FlowError (never a
  zero margin).
- check(): an independent bench sharing no measuring, deck-writing or stimulus
  code with sweep() and find(): its own netlist lookup, port reading, deck
  writer and header, its own stimulus (operating points with a small-signal AC
  analysis at one low frequency at chosen vi, set by `alter`, no DC sweep) and
  its own reading of ngspice's printed values; the unity-gain points are found
  by count-limited bisection on the small-signal gain.
- gate(): sweep, find and check at one corner, judged: passes when the finder
  succeeds and the independent bench agrees within the stated tolerance.

Units: volts; gains in V/V.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from . import simulate, spec, spice
from .spec import FlowError
from .verdict import Verdict

# The cells: every function takes the buffer cell's name (default BUFFER); the
# bias cell feeds its vbn.
BIAS = "imc_bias"
BUFFER = "imc_sclbuf_x1"

GATE = "nm"

# The sweep: vi from -SWEEP_STEPS to +SWEEP_STEPS steps of STEP_V (counts, so a
# fixed number of points: 2 * SWEEP_STEPS + 1).
STEP_V = 0.001
SWEEP_STEPS = 600
SPAN_V = STEP_V * SWEEP_STEPS
SWEEP_POINTS = 2 * SWEEP_STEPS + 1

# The finder's least number of points (two slopes on each side of the greatest).
MIN_POINTS = 5

# The independent bench: its own span (bracket ends), the number of halvings of
# each bracket, and the small-signal frequency (far below any pole of the
# unloaded stage, so the AC gain is the DC slope; its imaginary part must stay
# under CHECK_IMAG_REL of the real part). After the bisection, the gain at the
# two points found must be within CHECK_UNITY of 1.
CHECK_SPAN_V = 0.6
CHECK_BISECTIONS = 20          # each bracket halved 20 times: 0.6 V / 2**20 = 0.57 uV
CHECK_FREQ_HZ = 1.0e3
CHECK_IMAG_REL = 1.0e-3
CHECK_UNITY = 1.0e-3

# Agreement of the sweep's figures with the independent bench. Measured on the
# extracted X1 at typ_1p20V_25C and slow_1p08V_125C the two agree within
# 0.007 mV on VIL, VIH, VOL, VOH and the margins and within 0.001 % on the gain
# at 0 (the sweep's 1 mV step and linear interpolation against the bisection's
# 0.6 uV). The tolerances are over 100 times that spread and far tighter than
# a factor of two on any figure (NM is 69 mV at typ and 45 mV at slow, VIH 187
# and 156 mV, the gain 1.54 and 1.40): at typ a doubled input scale puts NM
# 110 mV off and a common mode half a swing low 18.6 mV off. NMH and NML
# of the symmetric buffer differ by under 0.001 mV, so a swap of the two, or a
# greatest pick for the least, is not visible here; the finder's tests on
# unequal synthetic transfers catch those.
TOL_V = 0.001                  # 1 mV on VIL, VIH, VOL, VOH, NMH, NML and NM
TOL_GAIN_REL = 0.01            # 1 % on the gain at vi = 0

FIGURES = ("vil", "vih", "vol", "voh", "nmh", "nml", "nm")


# ----------------------------------------------------------------- inputs ---

def swing_middle(cell: str, corner: str) -> float:
    """dV: the middle of the cell's stated swing window at the corner (spec data
    cells.<cell>.stated.<corner>.swing)."""
    spec.corner(corner)
    st = ((spec.cell(cell).get("stated") or {}).get(corner) or {}).get("swing")
    if not isinstance(st, (list, tuple)) or len(st) != 2:
        raise FlowError(f"no stated swing window [lo, hi] for {cell} at {corner} in the spec data")
    lo, hi = float(st[0]), float(st[1])
    if not (math.isfinite(lo) and math.isfinite(hi) and 0 < lo <= hi):
        raise FlowError(f"stated swing window of {cell} at {corner} is not ordered: {st!r}")
    return (lo + hi) / 2


def common_mode(vdd: float, dv: float) -> float:
    """The inputs' common mode a driving stage gives: VDD - dV/2."""
    return vdd - dv / 2


def input_sources(vcm: float) -> str:
    """The sweep's stimulus: VI (node vi) the swept differential input; inp =
    vcm + vi/2 and inn = vcm - vi/2 by controlled sources around VCM (node cm)."""
    return (f"VCM cm 0 {vcm:.9g}\n"
            "VI vi 0 0\n"
            "EINP inp cm vi 0 0.5\n"
            "EINN inn cm vi 0 -0.5\n")


def _netlist(cell: str, source: str, corner: str, netlists: dict | None) -> Path:
    """A cell's netlist: the override {cell: path} or spice.netlist (the corner's
    extraction style for pex); its ports in the spec's order (the simulation
    gate's own lookup)."""
    return simulate._netlist(cell, source, corner, netlists)


def _instance(name: str, cell: str, nodes: dict) -> str:
    ports = [p["name"] for p in spec.cell(cell)["ports"]]
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise FlowError(f"no node for port(s) {', '.join(missing)} of {cell}")
    return f"{name} " + " ".join(nodes[p] for p in ports) + f" {cell}\n"


def _run_dir(run_dir, cell: str, source: str, corner: str, part: str) -> Path:
    d = Path(run_dir) if run_dir else spec.BUILD / "nm" / cell / f"{source}_{corner}"
    d = d / part
    d.mkdir(parents=True, exist_ok=True)
    return d


# ------------------------------------------------------------------ sweep ---

def sweep_deck(corner: str, files: list[Path], cell: str, vcm: float, data: Path,
               source: str = "pex") -> str:
    """The DC sweep's deck: the corner's header, the bias cell on VB (node vddb)
    feeding vbn, the buffer on VX (node vddx), its outputs open, the inputs from
    input_sources(vcm); one `dc` of VI on the fixed step, vo written to `data`."""
    deck = spice.header(corner, files, f"{cell} noise-margin DC sweep ({source})")
    deck += "VB vddb 0 {vdd}\nVX vddx 0 {vdd}\nVS vss 0 0\n"
    deck += input_sources(vcm)
    deck += _instance("XB", BIAS, {"vbn": "vbn", "VDD": "vddb", "VSS": "vss"})
    deck += _instance("XU", cell, {"inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn",
                                   "vbn": "vbn", "VDD": "vddx", "VSS": "vss"})
    deck += spice.control(f"""
set wr_singlescale
set wr_vecnames
dc VI {-SPAN_V:.9g} {SPAN_V:.9g} {STEP_V:.9g}
let vo = v(outp)-v(outn)
let npt = length(vo)
print npt
wrdata {Path(data).resolve()} vo
""")
    return deck


def read_sweep(path: Path, points: int = SWEEP_POINTS, step: float = STEP_V,
               span: float = SPAN_V) -> tuple[list[float], list[float]]:
    """The sweep's data file (header 'v-sweep vo', one row per point): vi and vo.
    Every row must parse into two finite numbers, there must be `points` rows,
    and vi must sit on the fixed grid -span + k*step; else FlowError."""
    p = Path(path)
    if not p.is_file():
        raise FlowError(f"ngspice wrote no sweep data: {p}")
    lines = [ln for ln in p.read_text().splitlines() if ln.strip()]
    if not lines:
        raise FlowError(f"{p}: no sweep data")
    if lines[0].split() != ["v-sweep", "vo"]:
        raise FlowError(f"unparsed header in {p}: {lines[0][:80]!r}")
    vi, vo = [], []
    for ln in lines[1:]:
        tok = ln.split()
        try:
            a, b = (float(t) for t in tok) if len(tok) == 2 else (None, None)
        except ValueError:
            a = b = None
        if a is None or not (math.isfinite(a) and math.isfinite(b)):
            raise FlowError(f"unparsed line in {p}: {ln[:80]!r}")
        vi.append(a)
        vo.append(b)
    if len(vi) != points:
        raise FlowError(f"{p}: {len(vi)} sweep points, not {points}")
    for k, x in enumerate(vi):
        if abs(x - (-span + k * step)) > 1e-3 * step:
            raise FlowError(f"{p}: point {k} at vi = {x} V is off the {step} V grid from {-span} V")
    return vi, vo


def sweep(corner: str, source: str = "pex", run_dir=None, netlists: dict | None = None,
          cell: str = BUFFER) -> tuple[list[float], list[float]]:
    """One ngspice DC sweep of one bias cell feeding one buffer: returns (vi, vo)
    in V, every point read from the run's data file."""
    c = spec.corner(corner)
    vcm = common_mode(float(c["vdd"]), swing_middle(cell, corner))
    nb = _netlist(BIAS, source, corner, netlists)
    nx = _netlist(cell, source, corner, netlists)
    rd = _run_dir(run_dir, cell, source, corner, "sweep")
    data = rd / "sweep.txt"
    if data.exists():
        data.unlink()
    deck = sweep_deck(corner, [nb, nx], cell, vcm, data, source)
    m = spice.run_deck(deck, rd, "sweep", ["npt"])
    if round(m["npt"]) != SWEEP_POINTS:
        raise FlowError(f"the DC sweep gave {m['npt']:g} points, not {SWEEP_POINTS}")
    return read_sweep(data)


# ----------------------------------------------------------------- finder ---

def _finite(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def least_margin(nmh: float, nml: float) -> tuple[float, str]:
    """NM, the least of NMH and NML, and its side ('high', 'low'; 'both' when equal)."""
    if nmh < nml:
        return nmh, "high"
    if nml < nmh:
        return nml, "low"
    return nmh, "both"


def _crossings(m: list[float], s: list[float], lo: int, hi: int) -> list[float]:
    """Where the slopes s (at the midpoints m) cross 1 between indices lo and hi
    (inclusive), each located by linear interpolation between its two slopes."""
    out = []
    for i in range(lo, hi):
        a, b = s[i] - 1.0, s[i + 1] - 1.0
        if (a < 0) != (b < 0):
            out.append(m[i] + (1.0 - s[i]) * (m[i + 1] - m[i]) / (s[i + 1] - s[i]))
    return out


def find(vi, vo) -> dict:
    """The unity-slope points of a sampled positive-unate transfer vo(vi), on
    numbers only. The slope is taken between neighbouring points (at their
    midpoints); on each side of the greatest slope there must be exactly one
    crossing of slope 1, located by linear interpolation, farther than one step
    from the sweep's end. Returns vil, vih, vol, voh, nmh, nml, nm, nm_side,
    gain_at_0, gain_greatest, gain_greatest_at (V, V/V).

    Raises FlowError when it cannot decide: too few points, a non-finite value,
    vi not strictly rising, a greatest slope not above 1 (no unity points), no
    crossing on a side, two or more crossings on a side, a crossing at or
    within one step of the sweep's end, vi = 0 outside the sweep."""
    vi, vo = list(vi), list(vo)
    if len(vi) != len(vo):
        raise FlowError(f"transfer: {len(vi)} inputs but {len(vo)} outputs")
    if len(vi) < MIN_POINTS:
        raise FlowError(f"transfer: {len(vi)} points, fewer than {MIN_POINTS}")
    bad = [k for k, (a, b) in enumerate(zip(vi, vo)) if not (_finite(a) and _finite(b))]
    if bad:
        raise FlowError(f"transfer: non-finite value at point {bad[0]}")
    for k in range(len(vi) - 1):
        if not vi[k + 1] > vi[k]:
            raise FlowError(f"transfer: vi not strictly rising at point {k + 1} "
                            f"({vi[k]} then {vi[k + 1]} V)")
    m = [(vi[k] + vi[k + 1]) / 2 for k in range(len(vi) - 1)]
    s = [(vo[k + 1] - vo[k]) / (vi[k + 1] - vi[k]) for k in range(len(vi) - 1)]
    g = max(range(len(s)), key=lambda k: (s[k], -k))     # the first greatest slope
    if not s[g] > 1.0:
        raise FlowError(f"the slope never reaches 1 (greatest dVo/dVi {s[g]:.4g} at "
                        f"{m[g]:.4g} V, least {min(s):.4g}): no unity-gain points")
    found = {}
    for side, lo, hi in (("low", 0, g), ("high", g, len(s) - 1)):
        xs = _crossings(m, s, lo, hi)
        if not xs:
            end = "start" if side == "low" else "end"
            raise FlowError(f"no slope-1 crossing on the {side} side: the slope is still >= 1 "
                            f"at the sweep's {end}")
        if len(xs) > 1:
            raise FlowError(f"{len(xs)} slope-1 crossings on the {side} side "
                            f"({', '.join(f'{x:.4g}' for x in xs)} V): undecided")
        found[side] = xs[0]
    vil, vih = found["low"], found["high"]
    if vil - vi[0] <= vi[1] - vi[0]:
        raise FlowError(f"the low-side crossing at {vil:.5g} V is at or within one step of the "
                        f"sweep's start {vi[0]:.5g} V")
    if vi[-1] - vih <= vi[-1] - vi[-2]:
        raise FlowError(f"the high-side crossing at {vih:.5g} V is at or within one step of the "
                        f"sweep's end {vi[-1]:.5g} V")
    if not m[0] <= 0.0 <= m[-1]:
        raise FlowError(f"vi = 0 lies outside the slopes' span {m[0]:.4g}..{m[-1]:.4g} V")
    vol, voh = _interp(vil, vi, vo), _interp(vih, vi, vo)
    nmh, nml = voh - vih, vil - vol
    nm, side = least_margin(nmh, nml)
    return {"vil": vil, "vih": vih, "vol": vol, "voh": voh, "nmh": nmh, "nml": nml,
            "nm": nm, "nm_side": side, "gain_at_0": _interp(0.0, m, s),
            "gain_greatest": s[g], "gain_greatest_at": m[g], "points": len(vi)}


def _interp(x: float, xs: list[float], ys: list[float]) -> float:
    """y(x) by linear interpolation on rising xs (x inside [xs[0], xs[-1]])."""
    if not xs[0] <= x <= xs[-1]:
        raise FlowError(f"{x} outside {xs[0]}..{xs[-1]}")
    lo, hi = 0, len(xs) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if xs[mid] <= x:
            lo = mid
        else:
            hi = mid
    t = (x - xs[lo]) / (xs[hi] - xs[lo])
    return ys[lo] + t * (ys[hi] - ys[lo])


# --------------------------------------------------- the independent bench ---
# Nothing below uses the code above: its own netlist lookup and port reading,
# its own deck and header, its own stimulus and its own reading of the output.

def check_netlist(cell: str, source: str, corner: str, netlists: dict | None = None) -> Path:
    """The check's own lookup: the override, else the cell's schematic
    (cells/<cell>/<cell>.spice) or Magic's parasitic-C extraction in the style
    the spec data pairs with the corner (build/extract/<cell>/<cell>.pex[.<v>].spice)."""
    if netlists and cell in netlists:
        p = Path(netlists[cell])
    elif source == "schematic":
        p = spec.CELLS / cell / f"{cell}.spice"
    elif source == "pex":
        style = (spec.load().get("corner_rc") or {}).get(corner)
        if not isinstance(style, str) or not (style.startswith("ngspice(") and style.endswith(")")):
            raise FlowError(f"check: no extraction style for {corner} in the spec data: {style!r}")
        v = style[len("ngspice("):-1]
        p = spec.BUILD / "extract" / cell / (f"{cell}.pex.{v}.spice" if v else f"{cell}.pex.spice")
    else:
        raise FlowError(f"check: unknown netlist source '{source}'")
    if not p.is_file():
        raise FlowError(f"check: netlist missing: {p}")
    return p


def check_port_order(path: Path, cell: str) -> list[str]:
    """The .subckt line of `cell` in the file (continuations joined); its port
    names must be the spec data's, in its order."""
    joined: list[str] = []
    for raw in Path(path).read_text(errors="replace").splitlines():
        if raw[:1] == "+" and joined:
            joined[-1] += " " + raw[1:]
        else:
            joined.append(raw)
    want = [p["name"] for p in (spec.load()["cells"].get(cell) or {}).get("ports") or []]
    for ln in joined:
        tok = ln.split()
        if len(tok) > 1 and tok[0].lower() == ".subckt" and tok[1].lower() == cell.lower():
            got = [t for t in tok[2:] if "=" not in t]
            if [t.lower() for t in got] != [t.lower() for t in want] or not want:
                raise FlowError(f"check: {path}: ports of {cell} ({' '.join(got)}) are not the "
                                f"spec data's ({' '.join(want)})")
            return want
    raise FlowError(f"check: no .subckt {cell} in {path}")


def check_levels(cell: str, corner: str) -> tuple[float, float]:
    """(vdd, common mode) read from the spec data: the corner's supply and the
    supply less half the middle of the cell's stated swing window."""
    data = spec.load()
    c = (data.get("corners") or {}).get(corner)
    if not c:
        raise FlowError(f"check: unknown corner {corner}")
    w = (((data["cells"].get(cell) or {}).get("stated") or {}).get(corner) or {}).get("swing")
    try:
        lo, hi = float(w[0]), float(w[1])
    except (TypeError, ValueError, IndexError) as e:
        raise FlowError(f"check: no stated swing of {cell} at {corner}: {w!r}") from e
    vdd = float(c["vdd"])
    return vdd, vdd - 0.25 * (lo + hi)


def check_deck(corner: str, cell: str, files: dict, points: list[tuple[float, float]]) -> str:
    """The check's deck: one supply VSUP for both cells, the inputs two DC
    sources VIP and VIM carrying AC 0.5 and 0.5 at 180 degrees (a unit
    differential small signal); for each point (inp, inn) both set by `alter`,
    an operating point (the differential output printed as chk_dc<j>) and a
    one-frequency AC analysis (its real and imaginary part as chk_re<j>, chk_im<j>).
    files: {cell name: netlist path}."""
    data = spec.load()
    c = data["corners"][corner]
    vdd = float(c["vdd"])
    lines = [f"* nm check bench: {cell} at {corner}, {len(points)} operating points",
             f".lib cornerMOSlv.lib {c['models']}",
             f".temp {c['temp']}"]
    lines += [f".include {Path(files[n]).resolve()}" for n in (BIAS, cell)]
    lines += [f"VSUP sup 0 DC {vdd!r}",
              f"VIP ip 0 DC {points[0][0]!r} AC 0.5",
              f"VIM im 0 DC {points[0][1]!r} AC 0.5 180"]
    bias_map = {"vbn": "nb", "VDD": "sup", "VSS": "0"}
    cell_map = {"inp": "ip", "inn": "im", "outp": "op", "outn": "om", "vbn": "nb",
                "VDD": "sup", "VSS": "0"}
    for inst, name, mp in (("XCB", BIAS, bias_map), ("XCU", cell, cell_map)):
        ports = [p["name"] for p in data["cells"][name]["ports"]]
        if any(p not in mp for p in ports):
            raise FlowError(f"check: a port of {name} has no node: {ports}")
        lines.append(f"{inst} " + " ".join(mp[p] for p in ports) + f" {name}")
    ctl = [".control", "set num_threads=1", "set numdgt=10"]
    for j, (a, b) in enumerate(points):
        ctl += [f"alter vip dc = {a!r}", f"alter vim dc = {b!r}", "op",
                f"let chk_dc{j} = v(op)-v(om)", f"print chk_dc{j}",
                f"ac lin 1 {CHECK_FREQ_HZ:g} {CHECK_FREQ_HZ:g}",
                f"let chk_re{j} = real(v(op)-v(om))", f"let chk_im{j} = imag(v(op)-v(om))",
                f"print chk_re{j}", f"print chk_im{j}"]
    ctl += ["quit", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


_CHK = re.compile(r"^\s*(chk_(?:dc|re|im)\d+)\s*=\s*(\S+)\s*$")


def check_read(out: str, n: int, where: str) -> list[tuple[float, float, float]]:
    """Per point j: (chk_dc, chk_re, chk_im) from ngspice's printed lines, each
    printed once and a finite number; an error line fails."""
    if re.search(r"(?im)^\s*(error|fatal)\b", out) or "simulation interrupted" in out.lower():
        raise FlowError(f"check: ngspice reported an error in {where}")
    got: dict[str, float] = {}
    for ln in out.splitlines():
        mm = _CHK.match(ln)
        if not mm:
            continue
        name = mm.group(1)
        try:
            x = float(mm.group(2))
        except ValueError as e:
            raise FlowError(f"check: unparsed value in {where}: {ln.strip()!r}") from e
        if name in got or not math.isfinite(x):
            raise FlowError(f"check: {name} printed twice or not finite in {where}")
        got[name] = x
    rows = []
    for j in range(n):
        keys = [f"chk_{k}{j}" for k in ("dc", "re", "im")]
        miss = [k for k in keys if k not in got]
        if miss:
            raise FlowError(f"check: {', '.join(miss)} missing in {where}")
        rows.append(tuple(got[k] for k in keys))
    return rows


def check_gain(vi: float, re_: float, im: float) -> float:
    """The slope dVo/dVi from the AC response at the check's frequency: its real
    part, when the imaginary part is at most CHECK_IMAG_REL of it (else the
    response is not a DC slope: FlowError)."""
    if not abs(im) <= CHECK_IMAG_REL * abs(re_):
        raise FlowError(f"check: at vi = {vi:.6g} V the AC gain {re_:.4g}{im:+.3g}j is not "
                        f"a DC slope at {CHECK_FREQ_HZ:g} Hz")
    return re_


def check_unity(points: list[dict]) -> None:
    """The bisection's points must have a gain within CHECK_UNITY of 1."""
    for p in points:
        if not abs(p["gain"] - 1.0) <= CHECK_UNITY:
            raise FlowError(f"check: gain {p['gain']:.5g} at the bisected point {p['vi']:.6g} V, "
                            f"not within {CHECK_UNITY:g} of 1")


class _CheckBench:
    """Runs the check's decks, one ngspice run (one thread) per call, counted."""

    def __init__(self, corner: str, cell: str, files: dict, rd: Path):
        self.corner, self.cell, self.files, self.rd = corner, cell, files, rd
        self.vdd, self.vcm = check_levels(cell, corner)
        self.runs = 0

    def points(self, vis: list[float]) -> list[dict]:
        from . import tools
        pts = [(self.vcm + x / 2, self.vcm - x / 2) for x in vis]
        deck = self.rd / f"check_{self.runs:02d}.sp"
        self.runs += 1
        deck.write_text(check_deck(self.corner, self.cell, self.files, pts))
        cp = tools.ngspice(deck, log=deck.with_suffix(".log"), check=False)
        if cp.returncode != 0:
            raise FlowError(f"check: ngspice exited {cp.returncode} on {deck}")
        rows = check_read(cp.stdout + "\n" + cp.stderr, len(pts), str(deck))
        return [{"vi": x, "vo": dc, "gain": check_gain(x, re_, im)}
                for x, (dc, re_, im) in zip(vis, rows)]

    def gains(self, vis: list[float]) -> list[float]:
        return [p["gain"] for p in self.points(vis)]


def _real(x) -> bool:
    """A finite number (the check's own test of its values)."""
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def unity_bisect(gains, span: float = CHECK_SPAN_V, count: int = CHECK_BISECTIONS) -> dict:
    """The two points where the small-signal gain is 1, on numbers: gains(list of
    vi) -> list of gains. The gain at vi = 0 must be above 1 and at -span and
    +span below 1; then each bracket ([-span, 0], [0, span]) is halved `count`
    times, both sides in one call each time. Returns vil, vih (the final
    brackets' middles), gain_at_0 and the number of calls."""
    if count < 1 or not span > 0:
        raise FlowError("check: bisection needs a positive span and count")
    g_lo, g0, g_hi = gains([-span, 0.0, span])
    if not all(_real(x) for x in (g_lo, g0, g_hi)):
        raise FlowError("check: non-finite gain")
    if not g0 > 1.0:
        raise FlowError(f"check: gain {g0:.4g} at vi = 0, not above 1: no unity-gain points")
    for x, gx in ((-span, g_lo), (span, g_hi)):
        if not gx < 1.0:
            raise FlowError(f"check: gain {gx:.4g} at vi = {x:g} V, not below 1: "
                            f"no unity point inside the check's span")
    lo = [-span, 0.0]          # gain < 1 at lo[0], > 1 at lo[1]
    hi = [0.0, span]           # gain > 1 at hi[0], < 1 at hi[1]
    calls = 1
    for _ in range(count):
        a, b = (lo[0] + lo[1]) / 2, (hi[0] + hi[1]) / 2
        ga, gb = gains([a, b])
        calls += 1
        if not (_real(ga) and _real(gb)):
            raise FlowError("check: non-finite gain")
        lo[1 if ga > 1.0 else 0] = a
        hi[0 if gb > 1.0 else 1] = b
    return {"vil": (lo[0] + lo[1]) / 2, "vih": (hi[0] + hi[1]) / 2, "gain_at_0": g0,
            "calls": calls}


def check_margins(vil: float, vih: float, vol: float, voh: float) -> dict:
    """The check's margins from its four voltages: NMH = VOH - VIH, NML = VIL - VOL,
    NM the smaller (its side named; 'both' when equal)."""
    nmh, nml = voh - vih, vil - vol
    nm = min(nmh, nml)
    side = "both" if nmh == nml else ("high" if nm == nmh else "low")
    return {"nmh": nmh, "nml": nml, "nm": nm, "nm_side": side}


def check(corner: str, source: str = "pex", run_dir=None, netlists: dict | None = None,
          cell: str = BUFFER) -> dict:
    """The independent bench: VIL, VIH (count-limited bisection of the AC gain to
    1), VOL, VOH (operating points there), NMH, NML, NM and the gain at vi = 0.
    Raises FlowError if it cannot run or decide."""
    if corner not in (spec.load().get("corners") or {}):
        raise FlowError(f"check: unknown corner {corner}")
    files = {}
    for n in (BIAS, cell):
        files[n] = check_netlist(n, source, corner, netlists)
        check_port_order(files[n], n)
    rd = Path(run_dir) if run_dir else spec.BUILD / "nm" / cell / f"{source}_{corner}"
    rd = rd / "check"
    rd.mkdir(parents=True, exist_ok=True)
    bench = _CheckBench(corner, cell, files, rd)
    b = unity_bisect(bench.gains)
    at = bench.points([b["vil"], b["vih"]])
    check_unity(at)
    out = {"vil": b["vil"], "vih": b["vih"], "vol": at[0]["vo"], "voh": at[1]["vo"],
           "gain_at_0": b["gain_at_0"], "gain_at_vil": at[0]["gain"], "gain_at_vih": at[1]["gain"],
           "runs": bench.runs, "vcm": bench.vcm}
    out.update(check_margins(out["vil"], out["vih"], out["vol"], out["voh"]))
    return out


# ------------------------------------------------------------------ judge ---

def compare(fig: dict, chk: dict, tol_v: float = TOL_V,
            tol_gain_rel: float = TOL_GAIN_REL) -> tuple[list[str], dict]:
    """The sweep's figures against the check's: each of VIL, VIH, VOL, VOH, NMH,
    NML, NM within tol_v (V), the gain at 0 within tol_gain_rel (relative).
    Returns (disagreements, {figure: difference sweep - check})."""
    fails, diffs = [], {}
    for k in FIGURES:
        a, b = fig.get(k), chk.get(k)
        if not (_finite(a) and _finite(b)):
            fails.append(f"{k} not measured by both")
            continue
        diffs[k] = a - b
        if abs(a - b) > tol_v:
            fails.append(f"{k} {a * 1e3:.2f} mV vs the check's {b * 1e3:.2f} mV "
                         f"(off by {abs(a - b) * 1e3:.2f} > {tol_v * 1e3:g} mV)")
    a, b = fig.get("gain_at_0"), chk.get("gain_at_0")
    if not (_finite(a) and _finite(b)) or b == 0:
        fails.append("gain at 0 not measured by both")
    else:
        diffs["gain_at_0"] = a - b
        rel = abs(a - b) / abs(b)
        if rel > tol_gain_rel:
            fails.append(f"gain at 0 {a:.4g} vs the check's {b:.4g} (off by {rel * 100:.2f} % "
                         f"> {tol_gain_rel * 100:g} %)")
    return fails, diffs


def gate(corner: str, source: str = "pex", run_dir=None, netlists: dict | None = None,
         cell: str = BUFFER) -> Verdict:
    """The nm gate at one corner: the DC sweep, its unity-slope points and margins,
    and the independent bench's agreement. A step that cannot run fails with its
    reason."""
    v = Verdict(GATE, cell, False, corner, figures={"source": source})
    tag = f"[{source}] "
    try:
        spec.corner(corner)
        vi, vo = sweep(corner, source, run_dir, netlists, cell)
    except FlowError as e:
        v.detail = f"{tag}sweep could not run: {e}"
        return v
    try:
        f = find(vi, vo)
    except FlowError as e:
        v.detail = f"{tag}no noise margin from the sweep: {e}"
        return v
    v.figures.update({"nm_V": f["nm"], "nmh_V": f["nmh"], "nml_V": f["nml"], "nm_side": f["nm_side"],
                      "vil_V": f["vil"], "vih_V": f["vih"], "vol_V": f["vol"], "voh_V": f["voh"],
                      "gain_at_0": f["gain_at_0"], "gain_greatest": f["gain_greatest"],
                      "gain_greatest_at_V": f["gain_greatest_at"], "points": f["points"],
                      "step_V": STEP_V, "span_V": SPAN_V})
    try:
        c = check(corner, source, run_dir, netlists, cell)
    except FlowError as e:
        v.detail = f"{tag}independent bench could not run: {e}"
        return v
    fails, diffs = compare(f, c)
    v.figures.update({f"check_{k}_V": c[k] for k in FIGURES})
    v.figures.update({"check_nm_side": c["nm_side"], "check_gain_at_0": c["gain_at_0"],
                      "check_runs": c["runs"]})
    v.figures.update({f"diff_{k}" + ("" if k == "gain_at_0" else "_V"): d for k, d in diffs.items()})
    v.figures.update({"tol_V": TOL_V, "tol_gain_rel": TOL_GAIN_REL})
    summary = (f"NM {f['nm'] * 1e3:.1f} mV ({f['nm_side']} side; NMH {f['nmh'] * 1e3:.1f}, "
               f"NML {f['nml'] * 1e3:.1f} mV), VIL/VIH {f['vil'] * 1e3:.1f}/{f['vih'] * 1e3:.1f} mV, "
               f"VOL/VOH {f['vol'] * 1e3:.1f}/{f['voh'] * 1e3:.1f} mV, gain {f['gain_at_0']:.3f} at 0 "
               f"(greatest {f['gain_greatest']:.3f})")
    v.ok = not fails
    v.detail = tag + (f"{summary}; independent bench disagrees: " + "; ".join(fails) if fails else
                      f"{summary}; independent bench agrees within {TOL_V * 1e3:g} mV and "
                      f"{TOL_GAIN_REL * 100:g} %")
    return v


def main(argv=None) -> int:
    import argparse
    import time
    ap = argparse.ArgumentParser(prog="python3 -m immuneclock.noise",
                                 description="noise margin of the SCL buffer from a DC sweep")
    ap.add_argument("--source", default="pex", choices=spice.SOURCES)
    ap.add_argument("--cell", default=BUFFER)
    ap.add_argument("--corner", action="append",
                    help="a corner of the spec data (repeatable; default: the CI corners)")
    a = ap.parse_args(argv)
    ok = True
    for c in a.corner or spec.ci_corners():
        t0 = time.perf_counter()
        v = gate(c, a.source, cell=a.cell)
        print(v.line() + f"  ({time.perf_counter() - t0:.1f} s)")
        ok = ok and v.ok
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
