#!/usr/bin/env python3
"""The bias study: a bias for X1 (and X4) that holds the chain's swing at all
five corners (immuneclock library specification, section 11: "Swing: every
stage within +-15 % of its value at typ_1p20V_25C, at every corner of section
2"). docs/bias-study.md is written from this script's output.

Schematic level only (the kit's PSP models, no layout). Every search is a
fixed grid; every ngspice run is one thread (tools.ngspice: the kit's
.spiceinit beside the deck, PDK=ihp-sg13g2) and counted; a run past RUN_LIMIT,
a failed run, a missing or unparsed value raises FlowError.

Steps (python3 tools/bias_study.py [--survey] [--out DIR] [--jobs N]):

1. tables: per corner, one DC sweep of an ideal vbn (VBN_FROM..VBN_TO, VBN_STEP)
   under a four-stage X1 chain and a four-stage X4 chain (each stage loaded by
   the next, a fifth stage loading the fourth, the first driven by an ideal
   differential source of the stated swing's middle at the common mode
   VDD - dV/2), the X1 tail 7.58/0.5 nf 4 and the X4 tail 30.23/0.5 nf 16 of
   spec/proposals.yaml: each stage's swing |V(outp) - V(outn)| and the tail
   current against vbn. A bias is then judged by its vbn alone at each corner
   (a tail's gate draws no DC current).
2. survey (--survey): the variants tried, each on its own fixed grid, bias
   operating points only; each variant judged with the tail width left free
   (the tail scaled for the drive's current at typ): the least worst-corner
   error the variant reaches on its grid.
3. search: the chosen topology (replica MR, shunt MS, diode MD) on the fixed
   GRID with the tails as proposed (7.58 and 30.23 um): for each diode,
   replica length and shunt, the replica width that puts vbn at typ where the
   X1 tail carries 100 uA (interpolated on the grid's widths, rounded to
   0.01 um); pick: the least worst X1 error over the five corners, then the
   smaller device Activ area.
4. verify: the pick's sizes in full decks per corner (the bias feeding a
   four-stage X1 chain and a four-stage X4 chain, two DC states): every
   stage's swing, its error against typ, the tail currents, the bias's own
   supply current and vbn; the gain at 0 differential input (the noise-margin
   DC sweep of immuneclock/noise.py, one bias feeding one X1); start-up (VDD
   ramped 0 to VDD in 1 ns from every node at 0 V, 1 and 8 X1 tails on vbn);
   W perturbations (each device's W x0.95 and x1.05, every W -0.02 and +0.02 um);
   and the repo's own chain bench (immuneclock/simulate.chain, its own deck
   writer and header) on netlists written by immuneclock/oppoint.device_line,
   each stage's swing within XCHECK_V of this script's.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from immuneclock import noise, oppoint, simulate, spec, tools  # noqa: E402
from immuneclock.spec import FlowError  # noqa: E402

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C", "sf_1p20V_25C", "fs_1p20V_25C")
TYP = CORNERS[0]
RUN_LIMIT = 600                 # ngspice runs in one invocation, at most
REL_AIM = 0.12                  # the study's aim: every stage within +-12 % of typ (X1)
REL_SPEC = 0.15                 # section 11: +-15 % (X4 is held to this)
WINDOW = (0.25, 0.45)           # the stated swing window, per side (V)
MIN_GAIN = 1.4                  # the chain's gain at typ (sizing.min_gain)
ITAIL_X1 = 100e-6               # the X1 tail current at typ (sizing.drives.X1)
ITAIL_X4 = 400e-6
VSW = 0.35                      # the ideal source's swing: the middle of the stated window
STAGES = 4                      # judged stages; stage 5 loads the fourth
OVERSHOOT_MAX = 0.05            # start-up: vbn never above its final value by more than 5 %
SETTLE_REL = 0.01               # settling band for the start-up time
XCHECK_V = 0.5e-3               # agreement of each stage's swing with immuneclock/simulate.chain

# Sizes (um) kept from spec/proposals.yaml.
X1 = {"pair": (2.5, 0.13, 2), "load": (0.75, 0.13, 1), "tail": (7.58, 0.5, 4)}
X4 = {"pair": (10.0, 0.13, 5), "load": (3.04, 0.13, 2), "tail": (30.23, 0.5, 16)}
PROPOSED_BIAS = [("MR", "p", "vbn", "VSS", "VDD", "VDD", 1.16, 0.2, 1),
                 ("MD", "n", "vbn", "vbn", "VSS", "VSS", 10.0, 0.5, 5)]

# The ideal-vbn tables: a count of steps, never a time.
VBN_FROM, VBN_TO, VBN_STEP = 0.35, 0.70, 0.001
# Bias candidates per operating-point deck (the op's cost grows faster than the count).
CHUNK = 360

# The chosen topology's fixed grid.
GRID = {
    "diode": [(2.5, 0.5, 1), (2.5, 0.5, 3), (3.0, 0.5, 1), (3.0, 0.5, 3)],
    "replica_l": [0.3, 0.35, 0.4],
    "shunt": [(0.3, l) for l in (1.0, 1.1, 1.2, 1.3, 1.4, 1.5)],
    "replica_w": [round(0.5 + 0.1 * k, 2) for k in range(10)],      # 0.5 .. 1.4
}

# Activ of a device as the templates draw it (templates/common.tcl.j2): contacted
# end regions sd_end = Cnt.c + Cnt.a + Cnt.f, inner regions sd_in = 2 Cnt.f + Cnt.a.
SD_END, SD_IN = 0.07 + 0.16 + 0.11, 2 * 0.11 + 0.16


def activ_um2(w: float, l: float, nf: int = 1) -> float:
    return (w / nf) * (2 * SD_END + nf * l + (nf - 1) * SD_IN)


# ------------------------------------------------------------------ picks ---

def _pick(values: dict, better, what: str) -> tuple:
    """(key, value) of the best value by better(candidate, best); on a tie the
    first key. Raises on an empty dict or a non-finite value (never a zero)."""
    if not values:
        raise FlowError(f"no {what}s")
    best = None
    for k, v in values.items():
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise FlowError(f"{what} of {k} is not a number: {v!r}")
        if best is None or better(v, best[1]):
            best = (k, v)
    return best


def worst(errors: dict) -> tuple:
    """(key, error) of the greatest |error|; on a tie the first key."""
    return _pick(errors, lambda v, b: abs(v) > abs(b), "error")


def least(values: dict) -> tuple:
    """(key, value) of the least value; on a tie the first key."""
    return _pick(values, lambda v, b: v < b, "value")


def judge_swing(swings: dict, ref: dict, rel_max: float, window=WINDOW) -> dict:
    """swings {corner: {stage_state: V}}, ref {stage_state: V} at typ. Every
    stage's error against typ; the worst (corner, stage, error); held when every
    |error| <= rel_max and every swing lies inside the window."""
    errs, outside = {}, []
    for c, sw in swings.items():
        for k, v in sw.items():
            if k not in ref or not ref[k] > 0:
                raise FlowError(f"no typ swing for {k}")
            errs[(c, k)] = v / ref[k] - 1
            if not window[0] <= v <= window[1]:
                outside.append((c, k, v))
    (wc, wk), we = worst(errs)
    return {"errors": errs, "worst": (wc, wk, we), "outside": outside,
            "held": abs(we) <= rel_max and not outside}


# ----------------------------------------------------------------- decks ---

class Runner:
    """ngspice runs, counted; RUN_LIMIT is never passed."""

    def __init__(self, out: Path, limit: int = RUN_LIMIT):
        self.out, self.limit, self.count = Path(out), limit, 0
        self._lock = threading.Lock()

    def charge(self) -> None:
        """Count one run (refused past the limit)."""
        with self._lock:
            if self.count >= self.limit:
                raise FlowError(f"more than {self.limit} ngspice runs")
            self.count += 1

    def run(self, text: str, rel: str) -> str:
        self.charge()
        deck = self.out / rel
        deck.parent.mkdir(parents=True, exist_ok=True)
        for f in deck.parent.glob("*.txt"):
            f.unlink()
        deck.write_text(text)
        cp = tools.ngspice(deck, log=deck.with_suffix(".log"), check=False)
        out = cp.stdout + "\n" + cp.stderr
        low = out.lower()
        if cp.returncode != 0 or "error" in low or "simulation interrupted" in low \
                or "too many args" in low:
            tail = " | ".join(out.strip().splitlines()[-6:])
            raise FlowError(f"ngspice failed on {deck}: {tail}")
        return out


def header(corner: str, title: str) -> str:
    c = spec.corner(corner)
    return (f"* bias study: {title} at {corner}\n.lib cornerMOSlv.lib {c['models']}\n"
            f".temp {c['temp']}\n.param vdd={c['vdd']}\n")


def control(body: str) -> str:
    return ".control\nset num_threads=1\n" + body.strip() + "\nquit\n.endc\n.end\n"


def dev(name, kind, d, g, s, b, w, l, nf=1) -> str:
    model = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}[kind]
    return f"X{name} {d} {g} {s} {b} {model} w={w:.6g}u l={l:.6g}u ng={int(nf)}\n"


def buffer_sub(name: str, sz: dict) -> str:
    return (f".subckt {name} inp inn outp outn vbn vdd vss\n"
            + dev("M1", "n", "outn", "inp", "tail", "vss", *sz["pair"])
            + dev("M2", "n", "outp", "inn", "tail", "vss", *sz["pair"])
            + dev("M3", "p", "outn", "vss", "vdd", "vdd", *sz["load"])
            + dev("M4", "p", "outp", "vss", "vdd", "vdd", *sz["load"])
            + dev("MT", "n", "tail", "vbn", "vss", "vss", *sz["tail"])
            + f".ends {name}\n")


def bias_sub(name: str, devices) -> str:
    """devices: (name, kind, d, g, s, b, w, l, nf) on nets vbn, VDD, VSS (+ internal)."""
    return (f".subckt {name} vbn VDD VSS\n" + "".join(dev(*d) for d in devices)
            + f".ends {name}\n")


def chain_lines(tag: str, sub: str, vbn: str, supply: str = "{vdd}") -> str:
    """A four-stage chain of `sub` (a fifth stage loads the fourth), each stage
    on its own supply source V<tag><k>; input from s0p/s0n of the common source."""
    s = f"E{tag}P {tag}s0p cm d 0 0.5\nE{tag}N {tag}s0n cm d 0 -0.5\n"
    for k in range(1, STAGES + 2):
        s += f"V{tag}{k} {tag}vdd{k} 0 {supply}\n"
        s += f"X{tag}{k} {tag}s{k-1}p {tag}s{k-1}n {tag}s{k}p {tag}s{k}n {vbn} {tag}vdd{k} 0 {sub}\n"
    return s


def read_data(path: Path, names: list[str], rows: int) -> dict:
    """A wrdata file with a header of vector names: every named column, `rows`
    rows, every value finite; else FlowError."""
    p = Path(path)
    if not p.is_file():
        raise FlowError(f"ngspice wrote no data: {p}")
    lines = [ln for ln in p.read_text().splitlines() if ln.strip()]
    if not lines:
        raise FlowError(f"{p}: empty")
    head = lines[0].split()
    cols = {}
    for n in names:
        if n not in head:
            raise FlowError(f"{p}: no column {n} (header {' '.join(head)})")
        cols[n] = head.index(n)
    data = {n: [] for n in names}
    for ln in lines[1:]:
        tok = ln.split()
        if len(tok) != len(head):
            raise FlowError(f"unparsed line in {p}: {ln[:80]!r}")
        try:
            vals = [float(t) for t in tok]
        except ValueError:
            raise FlowError(f"unparsed line in {p}: {ln[:80]!r}") from None
        if not all(math.isfinite(v) for v in vals):
            raise FlowError(f"non-finite value in {p}: {ln[:80]!r}")
        for n in names:
            data[n].append(vals[cols[n]])
    if len(lines) - 1 != rows:
        raise FlowError(f"{p}: {len(lines) - 1} rows, not {rows}")
    return data


def read_prints(out: str, names: list[str]) -> dict:
    """`print` lines `name = value` for every name; else FlowError."""
    got = {}
    for ln in out.splitlines():
        if "=" not in ln:
            continue
        k, _, v = ln.partition("=")
        try:
            got[k.strip().lower()] = float(v.split()[0])
        except (ValueError, IndexError):
            continue
    miss = [n for n in names if n.lower() not in got or not math.isfinite(got[n.lower()])]
    if miss:
        raise FlowError(f"values missing from ngspice's output: {', '.join(miss[:5])}")
    return {n: got[n.lower()] for n in names}


# ---------------------------------------------------------------- tables ---

def tables(run: Runner, jobs: int) -> dict:
    """{corner: {"vbn": [...], "x1": {"sw": [[stage1..4] per point], "it": [...]}, "x4": ...}}"""
    npts = int(round((VBN_TO - VBN_FROM) / VBN_STEP)) + 1

    def one(c):
        rd = f"tables/{c}/t.sp"
        data = (run.out / rd).parent.resolve() / "t.txt"
        body = (header(c, "X1 and X4 chains against an ideal vbn") + buffer_sub("bx1", X1)
                + buffer_sub("bx4", X4) + f"VCM cm 0 {{vdd-{VSW / 2}}}\nVD d 0 {VSW}\n"
                + "VBN vbn 0 0.45\n" + chain_lines("a", "bx1", "vbn") + chain_lines("b", "bx4", "vbn"))
        names, lets = [], []
        for t in "ab":
            for k in range(1, STAGES + 1):
                lets.append(f"let {t}sw{k} = v({t}s{k}p)-v({t}s{k}n)")
                names.append(f"{t}sw{k}")
            lets.append(f"let {t}it = -i(v{t}2)")
            names.append(f"{t}it")
        body += control(f"set wr_singlescale\nset wr_vecnames\ndc VBN {VBN_FROM} {VBN_TO} {VBN_STEP}\n"
                        + "\n".join(lets) + f"\nwrdata {data} " + " ".join(names))
        run.run(body, rd)
        d = read_data(data, ["v-sweep"] + names, npts)
        return {"vbn": d["v-sweep"],
                "x1": {"sw": [list(r) for r in zip(*[d[f"asw{k}"] for k in range(1, STAGES + 1)])], "it": d["ait"]},
                "x4": {"sw": [list(r) for r in zip(*[d[f"bsw{k}"] for k in range(1, STAGES + 1)])], "it": d["bit"]}}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(zip(CORNERS, pool.map(one, CORNERS)))


def _rising(it) -> int:
    """Index of the last point of the table's rising part (the tail current
    flattens and falls once the tail leaves saturation)."""
    it = np.asarray(it)
    d = np.diff(it)
    n = int(np.argmax(d <= 0)) if np.any(d <= 0) else len(it) - 1
    if n < 2:
        raise FlowError("the tail current does not rise with vbn")
    return n


def at_current(tab: dict, drive: str, i: float) -> list[float]:
    """Each stage's swing where the drive's tail carries i (A)."""
    it = np.asarray(tab[drive]["it"])
    n = _rising(it)
    if not it[0] <= i <= it[n]:
        raise FlowError(f"{i * 1e6:.1f} uA outside the table's {it[0] * 1e6:.1f}..{it[n] * 1e6:.1f} uA")
    sw = np.asarray(tab[drive]["sw"])
    return [float(np.interp(i, it[:n + 1], sw[:n + 1, k])) for k in range(STAGES)]


def current_at(tab: dict, drive: str, vbn: float) -> float:
    return float(np.interp(vbn, tab["vbn"], tab[drive]["it"]))


def vbn_for(tab: dict, drive: str, i: float) -> float:
    it = np.asarray(tab[drive]["it"])
    n = _rising(it)
    return float(np.interp(i, it[:n + 1], np.asarray(tab["vbn"])[:n + 1]))


def judge_vbn(tabs: dict, vbns: dict, free_tail: bool) -> dict:
    """A bias judged by its vbn per corner (tables): X1 and X4 stage swings and
    errors against typ. free_tail: each tail scaled for its drive's current at
    typ (the variant's best with the tail width left free); else the tails as
    proposed."""
    out = {}
    for drive, itarget in (("x1", ITAIL_X1), ("x4", ITAIL_X4)):
        s = itarget / current_at(tabs[TYP], drive, vbns[TYP]) if free_tail else 1.0
        sw = {c: at_current(tabs[c], drive, s * current_at(tabs[c], drive, vbns[c])) for c in CORNERS}
        ref = {f"stage{k + 1}": sw[TYP][k] for k in range(STAGES)}
        j = judge_swing({c: {f"stage{k + 1}": v for k, v in enumerate(sw[c])} for c in CORNERS}, ref,
                        REL_AIM if drive == "x1" else REL_SPEC)
        out[drive] = {"tail_scale": s, "swing": sw, "worst": j["worst"], "held": j["held"],
                      "itail_uA": {c: 1e6 * s * current_at(tabs[c], drive, vbns[c]) for c in CORNERS}}
    return out


# ------------------------------------------------------- bias candidates ---

def op_biases(run: Runner, cands: dict, tag: str, jobs: int) -> dict:
    """cands {key: [devices]} (nets vbn, VDD, VSS, internals): each bias alone
    on its own supply, one operating point per corner and chunk. Returns
    {corner: {key: {"vbn": V, "ib_uA": uA}}}."""
    keys = list(cands)
    chunks = [keys[i:i + CHUNK] for i in range(0, len(keys), CHUNK)]

    def one(job):
        c, n, ks = job
        body = header(c, f"{tag} bias operating points")
        names = []
        for k in ks:
            body += f"V{k} {k}_vdd 0 {{vdd}}\n"
            for d in cands[k]:
                nets = [{"vbn": f"{k}_vbn", "VDD": f"{k}_vdd", "VSS": "0"}.get(x, f"{k}_{x}") for x in d[2:6]]
                body += dev(f"{k}{d[0]}", d[1], *nets, *d[6:])
            names += [f"v({k}_vbn)", f"{k}_ib"]
        lets = "".join(f"let {k}_ib = -i(v{k})\n" for k in ks)
        prints = "".join("print " + " ".join(names[i:i + 40]) + "\n" for i in range(0, len(names), 40))
        out = run.run(body + control("op\n" + lets + prints), f"{tag}/{c}/op{n}.sp")
        got = read_prints(out, names)
        return c, {k: {"vbn": got[f"v({k}_vbn)"], "ib_uA": got[f"{k}_ib"] * 1e6} for k in ks}

    jobs_ = [(c, n, ks) for c in CORNERS for n, ks in enumerate(chunks)]
    res = {c: {} for c in CORNERS}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for c, d in pool.map(one, jobs_):
            res[c].update(d)
    return res


def shunt_bias(rw, rl, sw, sl, dw, dl, dnf):
    """The chosen topology: MR the load replica (PMOS, gate at VSS) from VDD into
    vbn; MS an NMOS from vbn to VSS with its gate at VDD (in triode: a
    conductance that grows with VDD and with a fast NMOS); MD the mirror diode."""
    return [("MR", "p", "vbn", "VSS", "VDD", "VDD", rw, rl, 1),
            ("MS", "n", "vbn", "VDD", "VSS", "VSS", sw, sl, 1),
            ("MD", "n", "vbn", "vbn", "VSS", "VSS", dw, dl, dnf)]


def area(devices) -> float:
    return sum(activ_um2(d[6], d[7], d[8]) for d in devices)


# The variants tried (step 2), each a fixed grid: name -> (description, [(key, devices)]).
def variants() -> dict:
    v = {}
    two = []
    for rl in (0.13, 0.2, 0.3, 0.5):
        for f in np.geomspace(0.25, 2.5, 10):
            rw = round(float(f) * rl / 0.2, 2)
            for dw, dl, dnf in ((10, 0.5, 5), (10, 1.0, 5), (4, 1.0, 2), (10, 2.0, 5), (20, 1.0, 10)):
                if rw >= 0.15:
                    two.append([("MR", "p", "vbn", "VSS", "VDD", "VDD", rw, rl, 1),
                                ("MD", "n", "vbn", "vbn", "VSS", "VSS", dw, dl, dnf)])
    v["replica+diode"] = ("replica (gate VSS) into the diode: replica W/L, diode W/L/nf", two)
    three = {"series pair replica": [], "replica gate at vbn": [], "series NMOS diode": [],
             "PMOS diode beside the replica": []}
    for rl in (0.13, 0.2, 0.5):
        for f in np.geomspace(0.3, 4, 7):
            rw = round(float(f) * rl / 0.2, 2)
            if rw < 0.15:
                continue
            for dw, dl, dnf in ((10, 0.5, 5), (10, 1.0, 5), (4, 0.5, 2)):
                D = ("MD", "n", "vbn", "vbn", "VSS", "VSS", dw, dl, dnf)
                for pw in (1.0, 4.0):
                    nfp = max(1, round(pw / 2))
                    three["series pair replica"].append(
                        [("MR", "p", "a", "VSS", "VDD", "VDD", rw, rl, 1),
                         ("MP", "n", "a", "VDD", "vbn", "VSS", pw, 0.13, nfp), D])
                    three["series NMOS diode"].append(
                        [("MR", "p", "a", "VSS", "VDD", "VDD", rw, rl, 1),
                         ("MP", "n", "a", "a", "vbn", "VSS", pw, 0.13, nfp), D])
                three["replica gate at vbn"].append([("MR", "p", "vbn", "vbn", "VDD", "VDD", rw, rl, 1), D])
                for qw in (0.5, 2.0):
                    three["PMOS diode beside the replica"].append(
                        [("MR", "p", "vbn", "VSS", "VDD", "VDD", rw, rl, 1),
                         ("MQ", "p", "vbn", "vbn", "VDD", "VDD", qw, 0.5, 1), D])
    v["series pair replica"] = ("replica, then an NMOS with its gate at VDD (the pair device), then the diode",
                                three["series pair replica"])
    v["replica gate at vbn"] = ("replica with its gate on vbn (a PMOS diode over the NMOS diode)",
                                three["replica gate at vbn"])
    v["series NMOS diode"] = ("replica, then a diode-connected NMOS, then the diode", three["series NMOS diode"])
    v["PMOS diode beside the replica"] = ("replica and a PMOS diode (gate vbn) in parallel into the diode",
                                          three["PMOS diode beside the replica"])
    sh = []
    for rl in (0.13, 0.2, 0.3):
        for f in np.geomspace(0.6, 4, 6):
            rw = round(float(f) * rl / 0.2, 2)
            for s in ((0.15, 4.0), (0.15, 2.0), (0.15, 1.0), (0.3, 1.0), (0.3, 0.5), (0.6, 0.5)):
                for dw, dl, dnf in ((10, 0.5, 5), (10, 1.0, 5)):
                    sh.append(shunt_bias(rw, rl, *s, dw, dl, dnf))
    v["NMOS shunt (gate VDD)"] = ("replica into the diode, and an NMOS from vbn to VSS with its gate at VDD", sh)
    return v


def survey(run: Runner, tabs: dict, jobs: int) -> dict:
    vs = variants()
    cands, owner = {}, {}
    for name, (_, lst) in vs.items():
        for devs in lst:
            k = f"c{len(cands)}"
            cands[k], owner[k] = devs, name
    ops = op_biases(run, cands, "survey", jobs)
    best = {}
    for k, devs in cands.items():
        vb = {c: ops[c][k]["vbn"] for c in CORNERS}
        if vb[TYP] > 0.6:            # the tail out of saturation: not a bias point
            continue
        try:
            j = judge_vbn(tabs, vb, free_tail=True)
        except FlowError:
            continue
        e = abs(j["x1"]["worst"][2])
        if owner[k] not in best or e < best[owner[k]]["err"]:
            best[owner[k]] = {"err": e, "worst": j["x1"]["worst"], "x4_worst": j["x4"]["worst"],
                              "devices": devs, "tail_w_um": round(X1["tail"][0] * j["x1"]["tail_scale"], 2),
                              "ib_typ_uA": ops[TYP][k]["ib_uA"]}
    ops0 = op_biases(run, {"p0": PROPOSED_BIAS}, "survey_proposed", jobs)
    proposed = judge_vbn(tabs, {c: ops0[c]["p0"]["vbn"] for c in CORNERS}, free_tail=False)
    return {"variants": {n: {"description": vs[n][0], "grid": len(vs[n][1]), **best.get(n, {})} for n in vs},
            "proposed": {"worst": proposed["x1"]["worst"], "x4_worst": proposed["x4"]["worst"]}}


# ---------------------------------------------------------------- search ---

def search(run: Runner, tabs: dict, jobs: int) -> dict:
    cands, meta = {}, {}
    for di in GRID["diode"]:
        for rl in GRID["replica_l"]:
            for s in GRID["shunt"]:
                for rw in GRID["replica_w"]:
                    k = f"g{len(cands)}"
                    cands[k] = shunt_bias(rw, rl, *s, *di)
                    meta[k] = (di, rl, s, rw)
    ops = op_biases(run, cands, "search", jobs)
    vb0 = vbn_for(tabs[TYP], "x1", ITAIL_X1)
    groups = {}
    for k, (di, rl, s, rw) in meta.items():
        groups.setdefault((di, rl, s), []).append((rw, k))
    rows = []
    for (di, rl, s), lst in groups.items():
        lst.sort()
        rws = np.array([w for w, _ in lst])
        vt = np.array([ops[TYP][k]["vbn"] for _, k in lst])
        if not (np.all(np.diff(vt) > 0) and vt[0] < vb0 < vt[-1]):
            continue
        rw = round(float(np.interp(vb0, vt, rws)), 2)
        vbs = {c: float(np.interp(rw, rws, [ops[c][k]["vbn"] for _, k in lst])) for c in CORNERS}
        try:
            j = judge_vbn(tabs, vbs, free_tail=False)
        except FlowError:
            continue
        devs = shunt_bias(rw, rl, *s, *di)
        if not j["x4"]["held"]:
            continue
        rows.append({"devices": devs, "err": abs(j["x1"]["worst"][2]), "worst": j["x1"]["worst"],
                     "x4_worst": j["x4"]["worst"], "area_um2": area(devs), "held": j["x1"]["held"]})
    if not rows:
        raise FlowError("no candidate of the grid holds X4 within +-15 %")
    rows.sort(key=lambda r: (round(r["err"], 4), r["area_um2"]))
    return {"candidates": len(cands), "interpolated": len(rows), "pick": rows[0], "next": rows[1:6],
            "vbn_typ_target": vb0}


# ---------------------------------------------------------------- verify ---

def verify_chains(run: Runner, devices, jobs: int) -> dict:
    """Full decks: the bias feeding a four-stage X1 and a four-stage X4 chain,
    two DC states (the source at -VSW and +VSW)."""
    def one(c):
        rd = f"verify/{c}/chains.sp"
        data = (run.out / rd).parent.resolve() / "c.txt"
        body = (header(c, "bias with X1 and X4 chains") + buffer_sub("bx1", X1) + buffer_sub("bx4", X4)
                + bias_sub("bias", devices) + f"VCM cm 0 {{vdd-{VSW / 2}}}\nVD d 0 {VSW}\n"
                + "VB vddb 0 {vdd}\nXB vbn vddb 0 bias\n"
                + chain_lines("a", "bx1", "vbn") + chain_lines("b", "bx4", "vbn"))
        names, lets = ["vbnv", "ibias"], ["let vbnv = v(vbn)", "let ibias = -i(vb)"]
        for t in "ab":
            for k in range(1, STAGES + 1):
                lets += [f"let {t}sw{k} = v({t}s{k}p)-v({t}s{k}n)", f"let {t}it{k} = -i(v{t}{k})"]
                names += [f"{t}sw{k}", f"{t}it{k}"]
        body += control(f"set wr_singlescale\nset wr_vecnames\ndc VD {-VSW} {VSW} {2 * VSW}\n"
                        + "\n".join(lets) + f"\nwrdata {data} " + " ".join(names))
        run.run(body, rd)
        d = read_data(data, ["v-sweep"] + names, 2)
        if not (abs(d["v-sweep"][0] + VSW) < 1e-9 and abs(d["v-sweep"][1] - VSW) < 1e-9):
            raise FlowError(f"chain states at {d['v-sweep']}, not -/+{VSW}")
        r = {"vbn": d["vbnv"][1], "ibias_uA": d["ibias"][1] * 1e6}
        for t, drive in (("a", "x1"), ("b", "x4")):
            r[drive] = {"swing": {f"stage{k}.{st}": abs(d[f"{t}sw{k}"][i])
                                  for k in range(1, STAGES + 1) for i, st in ((1, "high"), (0, "low"))},
                        "itail_uA": float(np.mean([d[f"{t}it{k}"][i] for k in range(1, STAGES + 1) for i in (0, 1)])) * 1e6}
        return r

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        res = dict(zip(CORNERS, pool.map(one, CORNERS)))
    for drive, rel in (("x1", REL_AIM), ("x4", REL_SPEC)):
        j = judge_swing({c: res[c][drive]["swing"] for c in CORNERS}, res[TYP][drive]["swing"], rel)
        res[drive + "_judged"] = {"worst": j["worst"], "held": j["held"], "outside": j["outside"],
                                  "errors": {f"{c}|{k}": e for (c, k), e in j["errors"].items()}}
    return res


def repo_netlists(devices, d: Path) -> dict:
    """The netlists for the repo's benches, written by immuneclock/oppoint.device_line."""
    d.mkdir(parents=True, exist_ok=True)
    n, p = oppoint.NMOS, oppoint.PMOS
    z = lambda t: {"w": t[0], "l": t[1], "nf": t[2]}
    buf = (".subckt imc_sclbuf_x1 inp inn outp outn vbn VDD VSS\n"
           + oppoint.device_line("M1", n, "outn", "inp", "tail", "VSS", z(X1["pair"]))
           + oppoint.device_line("M2", n, "outp", "inn", "tail", "VSS", z(X1["pair"]))
           + oppoint.device_line("M3", p, "outn", "VSS", "VDD", "VDD", z(X1["load"]))
           + oppoint.device_line("M4", p, "outp", "VSS", "VDD", "VDD", z(X1["load"]))
           + oppoint.device_line("MT", n, "tail", "vbn", "VSS", "VSS", z(X1["tail"])) + ".ends imc_sclbuf_x1\n")
    bia = (".subckt imc_bias vbn VDD VSS\n"
           + "".join(oppoint.device_line(x[0], n if x[1] == "n" else p, *x[2:6], z(x[6:9])) for x in devices)
           + ".ends imc_bias\n")
    (d / "imc_sclbuf_x1.spice").write_text(buf)
    (d / "imc_bias.spice").write_text(bia)
    return {"imc_sclbuf_x1": d / "imc_sclbuf_x1.spice", "imc_bias": d / "imc_bias.spice"}


def gains(run: Runner, devices, jobs: int) -> dict:
    """The gain at 0 differential input and the noise margin per corner: the
    noise-margin DC sweep (immuneclock/noise.py sweep and find) of one bias
    feeding one X1."""
    def one(c):
        rd = run.out / "gain" / c
        nl = repo_netlists(devices, rd / "netlists")
        run.charge()
        vi, vo = noise.sweep(c, "schematic", rd, netlists=nl)
        f = noise.find(vi, vo)
        return {"gain": f["gain_at_0"], "nm_V": f["nm"]}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(zip(CORNERS, pool.map(one, CORNERS)))


def crosscheck(run: Runner, devices, mine: dict, jobs: int) -> dict:
    """The repo's own chain bench (immuneclock/simulate.chain) on the same sizes:
    every stage's swing within XCHECK_V of verify_chains's."""
    def one(c):
        rd = run.out / "xcheck" / c
        nl = repo_netlists(devices, rd / "netlists")
        run.charge()
        ch = simulate.chain(c, "schematic", rd, netlists=nl)
        theirs = {f"stage{k}.{s}": ch["stages"][k]["swing"][s] for k in ch["stages"] for s in simulate.STATES}
        diff = {k: theirs[k] - mine[c]["x1"]["swing"][k] for k in theirs}
        return {"greatest_diff_V": worst(diff), "iref_uA": ch["iref"]["high"],
                "itail_uA": float(np.mean([ch["stages"][k]["itail"][s] for k in ch["stages"] for s in simulate.STATES]))}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        res = dict(zip(CORNERS, pool.map(one, CORNERS)))
    bad = [c for c in CORNERS if abs(res[c]["greatest_diff_V"][1]) > XCHECK_V]
    return {"corners": res, "agree": not bad, "disagree": bad}


def startup(run: Runner, devices, jobs: int) -> dict:
    """VDD ramped 0 -> VDD in 1 ns, every node at 0 V at t = 0 (uic), 1 or 8 X1
    on vbn with inputs at VDD and VDD - VSW: vbn's final value, its greatest
    overshoot over the final value, and the last time it is outside +-SETTLE_REL."""
    T_STOP, T_STEP, T_MAX = 20e-9, 1e-12, 10e-12
    npts = None

    def one(job):
        c, ntail = job
        rd = f"startup/{c}_{ntail}/s.sp"
        data = (run.out / rd).parent.resolve() / "s.txt"
        body = (header(c, f"start-up with {ntail} X1 tails") + buffer_sub("bx1", X1) + bias_sub("bias", devices)
                + "VR vdd 0 PWL(0 0 1n {vdd})\nXB vbn vdd 0 bias\n"
                + f"BINP inp 0 V=v(vdd)\nBINN inn 0 V=max(v(vdd)-{VSW}, 0)\n"
                + "".join(f"XU{k} inp inn op{k} on{k} vbn vdd 0 bx1\n" for k in range(ntail)))
        body += control(f"set wr_singlescale\nset wr_vecnames\ntran {T_STEP} {T_STOP} 0 {T_MAX} uic\n"
                        f"linearize v(vbn)\nwrdata {data} v(vbn)")
        run.run(body, rd)
        p = Path(data)
        if not p.is_file():
            raise FlowError(f"ngspice wrote no data: {p}")
        rows = len([ln for ln in p.read_text().splitlines() if ln.strip()]) - 1
        d = read_data(p, ["time", "v(vbn)"], rows)
        t, v = np.array(d["time"]), np.array(d["v(vbn)"])
        if len(t) < 100 or abs(t[-1] - T_STOP) > 1e-12:
            raise FlowError(f"start-up transient ended at {t[-1] if len(t) else None} s, not {T_STOP} s")
        fin = float(v[-1])
        over = float(np.max(v) - fin) / fin
        out_band = np.nonzero(np.abs(v - fin) > SETTLE_REL * fin)[0]
        settle = float(t[out_band[-1]]) if len(out_band) else 0.0
        return {"vbn_final": fin, "overshoot_rel": over, "settle_1pct_s": settle,
                "ok": over <= OVERSHOOT_MAX and settle < T_STOP / 2}

    jobs_ = [(c, n) for c in CORNERS for n in (1, 8)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        res = list(pool.map(one, jobs_))
    return {f"{c}|{n}": r for (c, n), r in zip(jobs_, res)}


def perturbed(run: Runner, tabs: dict, devices, jobs: int) -> dict:
    """Each device's W x0.95 and x1.05 alone, every W -0.02 and +0.02 um: the
    worst X1 and X4 errors (tables, tails as proposed) and the X1 tail at typ."""
    cands = {"nom": devices}
    for i, d in enumerate(devices):
        for tag, f in (("m", 0.95), ("p", 1.05)):
            cands[f"{d[0].lower()}{tag}"] = [x if j != i else x[:6] + (round(x[6] * f, 4),) + x[7:]
                                            for j, x in enumerate(devices)]
    for tag, dw in (("wm", -0.02), ("wp", 0.02)):
        cands[tag] = [x[:6] + (round(x[6] + dw * x[8], 4),) + x[7:] for x in devices]
    ops = op_biases(run, cands, "perturbed", jobs)
    out = {}
    for k in cands:
        j = judge_vbn(tabs, {c: ops[c][k]["vbn"] for c in CORNERS}, free_tail=False)
        out[k] = {"x1_worst": j["x1"]["worst"], "x4_worst": j["x4"]["worst"],
                  "x1_itail_typ_uA": j["x1"]["itail_uA"][TYP]}
    return out


# ---------------------------------------------------------------- report ---

def markdown(res: dict) -> str:
    L = []
    if "survey" in res:
        s = res["survey"]
        L += ["### Variants tried (tables; tail width free)", "",
              "| variant | grid | least worst X1 error | at | X4 there | its sizes (W/L/nf, um) |",
              "|---|---|---|---|---|---|"]
        w = s["proposed"]["worst"]
        L.append(f"| proposed replica 1.16/0.2 + diode 10/0.5 nf5 (tails as proposed) | 1 | "
                 f"{w[2] * 100:+.1f} % | {w[0]} {w[1]} | {s['proposed']['x4_worst'][2] * 100:+.1f} % | |")
        for n, v in s["variants"].items():
            if "err" not in v:
                L.append(f"| {n}: {v['description']} | {v['grid']} | none judged | | | |")
                continue
            sizes = ", ".join(f"{d[0]} {d[6]:g}/{d[7]:g}/{d[8]}" for d in v["devices"])
            L.append(f"| {n}: {v['description']} | {v['grid']} | {v['worst'][2] * 100:+.1f} % | "
                     f"{v['worst'][0]} {v['worst'][1]} | {v['x4_worst'][2] * 100:+.1f} % | {sizes}; tail {v['tail_w_um']} |")
        L.append("")
    p = res["pick"]
    L += ["### Chosen bias", "", "| name | model | w | l | nf | d | g | s | b |", "|---|---|---|---|---|---|---|---|---|"]
    for d in p["devices"]:
        L.append(f"| {d[0]} | sg13_lv_{'nmos' if d[1] == 'n' else 'pmos'} | {d[6]:g} | {d[7]:g} | {d[8]} | "
                 f"{d[2]} | {d[3]} | {d[4]} | {d[5]} |")
    L += ["", f"Device Activ: {p['area_um2']:.2f} um2 "
          f"({', '.join(f'{d[0]} {activ_um2(d[6], d[7], d[8]):.2f}' for d in p['devices'])}).", ""]
    v = res["verify"]
    L += ["### Corner table (full decks)", "",
          "| corner | X1 swing stage 1..4 (V, high state) | X1 worst error | X1 tail (uA) | X4 worst error | X4 tail (uA) | bias current (uA) | vbn (V) | gain at 0 |",
          "|---|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        e1 = worst({k: e for k, e in v["x1_judged"]["errors"].items() if k.startswith(c + "|")})
        e4 = worst({k: e for k, e in v["x4_judged"]["errors"].items() if k.startswith(c + "|")})
        sw = " / ".join(f"{v[c]['x1']['swing'][f'stage{k}.high']:.4f}" for k in range(1, STAGES + 1))
        L.append(f"| {c} | {sw} | {e1[1] * 100:+.1f} % | {v[c]['x1']['itail_uA']:.1f} | {e4[1] * 100:+.1f} % | "
                 f"{v[c]['x4']['itail_uA']:.1f} | {v[c]['ibias_uA']:.1f} | {v[c]['vbn']:.4f} | "
                 f"{res['gain'][c]['gain']:.3f} |")
    w1, w4 = v["x1_judged"]["worst"], v["x4_judged"]["worst"]
    L += ["", f"X1 worst: {w1[2] * 100:+.2f} % at {w1[0]} {w1[1]} (aim +-{REL_AIM * 100:.0f} %: "
          f"{'held' if v['x1_judged']['held'] else 'NOT held'}); X4 worst: {w4[2] * 100:+.2f} % at {w4[0]} {w4[1]} "
          f"(+-{REL_SPEC * 100:.0f} %: {'held' if v['x4_judged']['held'] else 'NOT held'}).", ""]
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(REPO / "build" / "biasstudy" / "run"))
    ap.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    ap.add_argument("--survey", action="store_true", help="also run the variants' grids (step 2)")
    a = ap.parse_args(argv)
    out = Path(a.out)
    run = Runner(out)
    try:
        res = {}
        tabs = tables(run, a.jobs)
        if a.survey:
            res["survey"] = survey(run, tabs, a.jobs)
        s = search(run, tabs, a.jobs)
        res["search"] = {k: s[k] for k in ("candidates", "interpolated", "next", "vbn_typ_target")}
        res["pick"] = s["pick"]
        devs = [tuple(d) for d in s["pick"]["devices"]]
        res["verify"] = verify_chains(run, devs, a.jobs)
        res["gain"] = gains(run, devs, a.jobs)
        res["startup"] = startup(run, devs, a.jobs)
        res["perturbed"] = perturbed(run, tabs, devs, a.jobs)
        res["xcheck"] = crosscheck(run, devs, res["verify"], a.jobs)
        res["runs"] = run.count
    except FlowError as e:
        print(f"bias_study: error: {e} (after {run.count} ngspice runs)", file=sys.stderr)
        return 2
    out.mkdir(parents=True, exist_ok=True)
    (out / "result.json").write_text(json.dumps(res, indent=1, default=str))
    print(markdown(res))
    ok = (res["verify"]["x1_judged"]["held"] and res["verify"]["x4_judged"]["held"]
          and res["gain"][TYP]["gain"] >= MIN_GAIN and res["xcheck"]["agree"]
          and all(r["ok"] for r in res["startup"].values()))
    print(f"ngspice runs: {run.count}; {'all aims met' if ok else 'an aim is NOT met'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
