"""ngspice versus the Verilog model on a four-stage X1 chain (immuneclock library
specification, section 8: "ngspice on the extracted netlist matches the Verilog
model at typ_1p20V_25C and slow_1p08V_125C").

The same input sequence, a fixed list of EDGES edges at the spacings SPACINGS_PS,
goes to
(a) ngspice: stages 1 to 4 of imc_sclbuf_x1, each loaded by the next one's
    input, the fourth by a fifth X1; one imc_bias drives every vbn. So that
    every judged stage is driven by an X1 and drives the input of a loaded X1,
    as the model's operating point assumes, the chain has more X1 that are not
    judged: PRE_STAGES X1 driven by complementary ramps between the corner's
    settled levels (of the chain's own input transition from the Liberty file,
    verilog.operating_point) drive stage 0, which drives stage 1; a sixth X1
    loads the fifth. The Liberty tables hold the edges of a settled X1 chain
    (immuneclock/characterize.py), and a ramp's shape takes several X1 to
    settle (at slow_1p08V_125C on the extracted netlists the 4th, 6th and 8th
    X1 after 20 ps ramps took 61.92, 61.50 and 61.33 ps against the settled
    61.21 ps, characterize.py's docstring), so the ramps are PRE_STAGES + 1
    stages away from the first judged one. Each stage's edge time is the
    crossing of its outp and outn.
(b) iverilog/vvp: the same chain of X1 of the Verilog model, the corner chosen
    by its define; each stage's edge times are its outp and outn events, the
    first pre-driver's input the input sequence itself.

Every stage must give the same sequence of edges (count and direction) in both,
and each edge's stage delay (its time minus the previous stage's) of the model,
on outp and on outn, must lie within the arc tolerance of the ngspice one: the
larger of arc_rel of the delay and arc_abs_ps (spec data limits). A missing
simulator, a crash, an unparsed output line or a different edge count fails."""
from __future__ import annotations

import re
import time
from pathlib import Path

from . import characterize, liberty, spec, spice, tools, verilog
from .characterize import CELL
from .spec import FlowError
from .verdict import Verdict

STAGES = 4
# Spacing between successive input edges (ps). A fixed-delay model holds for
# settled edges: on the extracted netlist at slow_1p08V_125C an X1 output
# settles (its stage delay within 1 % of the settled one) about 600 ps after an
# edge, and edges 300 ps apart came out 7-9 % faster than settled ones; so the
# spacings are 600 ps (0.83 GHz toggle) and more.
SPACINGS_PS = (800, 600, 1000, 600, 700, 600, 900, 600)
PRE_STAGES = 2           # X1 between the ramps and stage 0, not judged
T_FIRST_PS = 700.0       # after the model's start-up (x -> 0/1) has crossed every X1
T_TAIL_PS = 700.0      # after the last input edge: it crosses the pre-drivers and stages 0-4
EDGES = len(SPACINGS_PS) + 1
HYST = 0.25            # a crossing counts once the difference passes 25 % of the swing
TRAN_STEP = "0.1p"
# The largest internal time step; ngspice's steps are bound by it over the whole
# run, so the run's cost goes with 1/TRAN_MAX. Measured on the extracted (pex)
# chain at both CI corners against 0.5 ps: 5 ps moved every judged stage delay by
# at most 2.6 % of its tolerance (0.053 ps) and took 3.3 CPU-s a corner instead
# of 26 (2 ps: 1.4 %; 10 ps: 6.7 %). tests/test_vcompare_step.py holds each
# delay at this step within a tenth of its tolerance of the 0.5 ps run.
TRAN_MAX = "5p"
TRAN_MAX_REF = "0.5p"


def stimulus(spacings=SPACINGS_PS, first: float = T_FIRST_PS) -> list[tuple[float, int]]:
    """The input edges: (time ps, +1 rising inp / -1 falling inp), inp starting low."""
    out = []
    t = first
    d = +1
    for s in list(spacings) + [None]:
        out.append((t, d))
        d = -d
        if s is not None:
            t += s
    return out


def tolerance(delay_ps: float, lim: dict | None = None) -> float:
    """The arc tolerance: the larger of arc_rel of the delay and arc_abs_ps."""
    lim = lim or spec.limits()
    return max(lim["arc_rel"] * abs(delay_ps), lim["arc_abs_ps"])


# ------------------------------------------------------------------ ngspice

def spice_chain(corner: str, source: str, run_dir: Path, edges, slews: tuple[float, float],
                override: dict | None = None) -> dict:
    """Run the ngspice chain; returns {"input": the input pair's edges, "edges":
    [stage 0..4: [(t ps, dir)]], "vhi", "vlo", "runtime_s"}."""
    run_dir = Path(run_dir)
    t0 = time.perf_counter()
    nets = characterize.netlists(source, corner, override)
    vhi, vlo = characterize.levels(corner, nets, run_dir)
    ramp = [(t * 1e-12, (slews[0] if d > 0 else slews[1]) * 1e-12, d) for t, d in edges]
    sp, sn = characterize.ramp_pair(ramp, vhi, vlo, start_high=False)
    tstop = (edges[-1][0] + T_TAIL_PS) * 1e-12
    lines = ["VDD vdd 0 {vdd}", "XB vbn vdd 0 imc_bias", f"VP sip 0 {sp}", f"VN sin 0 {sn}"]
    prev = ("sip", "sin")
    for j in range(1, PRE_STAGES + 1):
        lines.append(f"XPRE{j} {prev[0]} {prev[1]} q{j}p q{j}n vbn vdd 0 imc_sclbuf_x1")
        prev = (f"q{j}p", f"q{j}n")
    lines.append(f"X0 {prev[0]} {prev[1]} s0p s0n vbn vdd 0 imc_sclbuf_x1")
    for k in range(1, STAGES + 3):        # stages 1-4, the fifth as load, the sixth as its load
        lines.append(f"X{k} s{k - 1}p s{k - 1}n s{k}p s{k}n vbn vdd 0 imc_sclbuf_x1")
    for k in range(0, STAGES + 1):
        lines.append(f"BD{k} d{k} 0 V=V(s{k}p)-V(s{k}n)")
    data = run_dir / "chain_wave.txt"
    if data.exists():
        data.unlink()
    lines.append("BDI di 0 V=V(sip)-V(sin)")
    vecs = "v(di) " + " ".join(f"v(d{k})" for k in range(STAGES + 1))
    deck = (spice.header(corner, [nets[characterize.BIAS], nets[CELL]], "imc_sclbuf_x1 chain vs Verilog")
            + "\n".join(lines) + "\n"
            + spice.control(f"tran {TRAN_STEP} {tstop:.6g} 0 {TRAN_MAX}\nwrdata {data.name} {vecs}\n"))
    spice.run_deck(deck, run_dir, "chain", [])
    if not data.is_file():
        raise FlowError(f"ngspice wrote no waveform: {data}")
    waves = _read_wrdata(data, STAGES + 2)
    h = HYST * (vhi - vlo)
    out = [crossings(t, v, h) for t, v in waves]
    return {"input": out[0], "edges": out[1:], "vhi": vhi, "vlo": vlo,
            "runtime_s": time.perf_counter() - t0}


def _read_wrdata(path: Path, n: int) -> list[tuple[list[float], list[float]]]:
    cols: list[list[float]] = []
    for ln, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 2 * n:
            raise FlowError(f"{path}:{ln}: {len(parts)} columns, {2 * n} expected")
        try:
            cols.append([float(x) for x in parts])
        except ValueError:
            raise FlowError(f"{path}:{ln}: unparsed line {line[:60]!r}") from None
    if len(cols) < 10:
        raise FlowError(f"{path}: {len(cols)} rows")
    return [([r[2 * k] * 1e12 for r in cols], [r[2 * k + 1] for r in cols]) for k in range(n)]


def crossings(t: list[float], v: list[float], h: float) -> list[tuple[float, int]]:
    """Zero crossings of a differential waveform with hysteresis h: an edge counts
    once the signal passes +h (rising) or -h (falling) after the other side; its
    time is the last zero crossing before that, linearly interpolated."""
    if h <= 0:
        raise FlowError("hysteresis must be positive")
    state = 1 if v[0] > 0 else -1
    last = None
    out = []
    for i in range(1, len(v)):
        a, b = v[i - 1], v[i]
        if (a < 0 <= b) or (a > 0 >= b):
            last = t[i - 1] + (0 - a) * (t[i] - t[i - 1]) / (b - a) if b != a else t[i]
        if state < 0 and b > h:
            out.append((last, +1))
            state = 1
        elif state > 0 and b < -h:
            out.append((last, -1))
            state = -1
    return out


# ------------------------------------------------------------------ iverilog

def verilog_chain(model: Path, corner: str, run_dir: Path, edges) -> dict:
    """Run the Verilog chain; returns parse_vvp's edges."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    model = Path(model)
    if not model.is_file():
        raise FlowError(f"Verilog model missing: {model}")
    tb = run_dir / "chain_tb.v"
    lines = ["`timescale 1ps/10fs", "module imc_chain_tb;", "  reg inp;",
             f"  wire [{STAGES + 2}:0] p, n;", f"  wire [{PRE_STAGES}:0] qp, qn;",
             "  assign qp[0] = inp;", "  assign qn[0] = ~inp;"]
    for j in range(1, PRE_STAGES + 1):
        lines.append(f"  {CELL} xpre{j} (.inp(qp[{j - 1}]), .inn(qn[{j - 1}]), .outp(qp[{j}]), "
                     f".outn(qn[{j}]), .vbn(1'b0), .VDD(), .VSS());")
    lines.append(f"  {CELL} x0 (.inp(qp[{PRE_STAGES}]), .inn(qn[{PRE_STAGES}]), .outp(p[0]), .outn(n[0]), "
                 ".vbn(1'b0), .VDD(), .VSS());")
    for k in range(1, STAGES + 3):
        lines.append(f"  {CELL} x{k} (.inp(p[{k - 1}]), .inn(n[{k - 1}]), .outp(p[{k}]), "
                     f".outn(n[{k}]), .vbn(1'b0), .VDD(), .VSS());")
    lines.append('  always @(inp) $display("IMC_EDGE i p %b %0.3f", inp, $realtime);')
    for k in range(0, STAGES + 1):
        lines.append(f'  always @(p[{k}]) $display("IMC_EDGE {k} p %b %0.3f", p[{k}], $realtime);')
        lines.append(f'  always @(n[{k}]) $display("IMC_EDGE {k} n %b %0.3f", n[{k}], $realtime);')
    lines.append("  initial begin")
    lines.append("    inp = 1'b0;")
    now = 0.0
    for t, d in edges:
        lines.append(f"    #({t - now:.3f}) inp = 1'b{1 if d > 0 else 0};")
        now = t
    lines += [f"    #({T_TAIL_PS:.3f}) $display(\"IMC_END %0.3f\", $realtime);", "    $finish;",
              "  end", "endmodule", ""]
    tb.write_text("\n".join(lines))
    exe = run_dir / "chain_tb.vvp"
    if exe.exists():
        exe.unlink()
    tools.run(["iverilog", "-g2005", "-gspecify", "-D", verilog.define(corner), "-o", exe.name,
               tb.name, str(model.resolve())], run_dir, log=run_dir / "iverilog.log")
    cp = tools.run(["vvp", "-n", exe.name], run_dir, log=run_dir / "vvp.log")
    return parse_vvp(cp.stdout, edges)


def parse_vvp(out: str, edges) -> dict:
    """Edges from the testbench's IMC_ lines: {"input": [...], "p": [stage 0..4],
    "n": [stage 0..4]}. Every IMC_ line must parse, the run must reach IMC_END,
    and no value may be x or z after the first input edge; events before it
    (the initial x -> 0/1) are dropped."""
    first = edges[0][0]
    ev = {"input": [], "p": [[] for _ in range(STAGES + 1)], "n": [[] for _ in range(STAGES + 1)]}
    last = {}
    ended = False
    for line in out.splitlines():
        s = line.strip()
        if re.search(r"\b(error|fatal)\b", s, re.I):
            raise FlowError(f"vvp reported: {s}")
        if not s.startswith("IMC_"):
            continue
        m = re.fullmatch(r"IMC_EDGE (\d+|i) ([pn]) ([01xzXZ]) ([0-9]+\.[0-9]+)", s)
        if m:
            k = m.group(1)
            side, val, t = m.group(2), m.group(3).lower(), float(m.group(4))
            if k != "i" and int(k) > STAGES:
                raise FlowError(f"unparsed vvp line (stage {k}): {s}")
            key = (k, side)
            if t < first:
                last[key] = val
                continue
            if val not in "01":
                raise FlowError(f"stage {k} {side} is {val} at {t} ps")
            prev = last.get(key)
            if prev == val:
                continue
            if prev not in ("0", "1"):
                raise FlowError(f"stage {k} {side} had no 0/1 value before its edge at {t} ps")
            e = (t, +1 if val == "1" else -1)
            if k == "i":
                ev["input"].append(e)
            else:
                ev[side][int(k)].append(e)
            last[key] = val
            continue
        if re.fullmatch(r"IMC_END ([0-9]+\.[0-9]+)", s):
            ended = True
            continue
        raise FlowError(f"unparsed vvp line: {s}")
    if not ended:
        raise FlowError("vvp did not reach the end of the input sequence")
    return ev


# ------------------------------------------------------------------ verdict

def judge(corner: str, edges, sp: dict, vl: dict, lim: dict | None = None) -> Verdict:
    """The same edges at every stage (input, stage 0 and the judged stages 1-4),
    and each stage delay of the model (outp and outn) of stages 1-4 within the
    arc tolerance of ngspice's. `sp` is spice_chain's result, `vl` verilog_chain's."""
    lim = lim or spec.limits()
    subject = CELL

    def fail(msg):
        return Verdict("vcompare", subject, False, corner, msg)

    want = [d for _, d in edges]
    try:
        se, vp, vn = sp["edges"], vl["p"], vl["n"]
        lists = [("ngspice input", sp["input"], 1), ("Verilog input", vl["input"], 1)]
    except (KeyError, TypeError):
        return fail("edge lists missing")
    if len(se) != STAGES + 1 or len(vp) != STAGES + 1 or len(vn) != STAGES + 1:
        return fail("stage lists incomplete")
    for k in range(0, STAGES + 1):
        lists += [(f"stage {k} ngspice", se[k], 1), (f"stage {k} Verilog outp", vp[k], 1),
                  (f"stage {k} Verilog outn", vn[k], -1)]
    for name, got, sign in lists:
        if len(got) != len(want):
            return fail(f"{name}: {len(got)} edges, {len(want)} expected")
        if [d for _, d in got] != [sign * d for d in want]:
            return fail(f"{name}: edge directions differ from the input's")
    worst = (-1.0, "")
    figs = {"edges": len(want), "stages": STAGES, "delays": {}}
    for k in range(1, STAGES + 1):
        ds, dp, dn = [], [], []
        for j in range(len(want)):
            d_s = se[k][j][0] - se[k - 1][j][0]
            d_p = vp[k][j][0] - vp[k - 1][j][0]
            d_n = vn[k][j][0] - vp[k - 1][j][0]
            ds.append(round(d_s, 3))
            dp.append(round(d_p, 3))
            dn.append(round(d_n, 3))
            tol = tolerance(d_s, lim)
            for side, d_v in (("outp", d_p), ("outn", d_n)):
                r = abs(d_v - d_s) / tol
                if r > worst[0]:
                    worst = (r, f"stage {k} edge {j + 1} {side}: model {d_v:.3f} ps, "
                                f"ngspice {d_s:.3f} ps, tolerance {tol:.3f} ps")
        figs["delays"][f"stage{k}"] = {"ngspice": ds, "outp": dp, "outn": dn}
    ok = 0.0 <= worst[0] <= 1.0
    figs["worst_ratio"] = round(worst[0], 4)
    return Verdict("vcompare", subject, ok, corner,
                   f"{len(want)} edges x {STAGES} stages; worst error/tolerance {worst[0]:.3f} "
                   f"({worst[1]})", figs)


def gate(corner: str, source: str = "pex", run_dir: Path | None = None,
         model: Path | None = None, lib: Path | None = None,
         override: dict | None = None) -> Verdict:
    """The ngspice-versus-Verilog gate at a corner; every failure to run is a FAIL."""
    run_dir = Path(run_dir) if run_dir else spec.build_dir("views", f"{CELL}/vcompare_{corner}_{source}")
    try:
        model = Path(model) if model else verilog.model_path()
        lib = Path(lib) if lib else liberty.lib_path(corner)
        op = verilog.operating_point(liberty.read(lib))
        edges = stimulus()
        sp = spice_chain(corner, source, run_dir, edges, (op["slew_up_ps"], op["slew_dn_ps"]), override)
        vl = verilog_chain(model, corner, run_dir, edges)
    except FlowError as e:
        return Verdict("vcompare", CELL, False, corner, f"could not decide: {e}")
    v = judge(corner, edges, sp, vl)
    v.figures["spice_runtime_s"] = round(sp["runtime_s"], 2)
    v.figures["source"] = source
    return v
