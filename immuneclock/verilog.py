"""Verilog models whose delays come from the Liberty files (immuneclock library
specification, section 6): imc_sclbuf_x1, and the bias cell, which has no logic
and no delays (render_bias).

cells/imc_sclbuf_x1/imc_sclbuf_x1.v: a behavioural buffer (outp follows inp,
outn its complement) with a specify block per corner, selected by a define
(`IMC_TYP_1P20V_25C`, `IMC_SLOW_1P08V_125C`, ...; typ_1p20V_25C when none is given).

Each delay is the Liberty table at the chain's own operating point: the load is
the next X1's input pair (the mean of its inp and inn capacitances on each
output), and the input transition is the one an X1 pair gives into that load (operating_point
says how). Tables are interpolated bilinearly (as OpenSTA does); the fixed
point is iterated at most MAX_ITER times.

cells/imc_bias/imc_bias.v: the bias cell's ports in the spec's order, written
from its Liberty files (their pins: vbn an output without timing). vbn is an
analog bias voltage; in a gate-level simulation the model drives it with a
constant 1 ("bias present"), so every vbn net has a defined value, never z or
x, and a vbn left unconnected to a bias cell shows as z. Several bias cells on
one net drive the same value. The X1 model ignores vbn."""
from __future__ import annotations

import re
from pathlib import Path

from . import liberty, spec
from .characterize import CELL
from .spec import FlowError

MAX_ITER = 200
FIX_TOL_PS = 1e-6
DIGITS = 2          # delays written to 0.01 ps (the timescale's precision is 10 fs)
SPECPARAMS = ("tpr", "tpf", "tnr", "tnf")


def define(corner: str) -> str:
    spec.corner(corner)
    return "IMC_" + corner.upper()


def model_path(cell: str = CELL) -> Path:
    return spec.cell_dir(cell) / f"{cell}.v"


def harmonic(a: float, b: float) -> float:
    return 2.0 / (1.0 / a + 1.0 / b)


def fixed_point(step, start: float, what: str) -> float:
    """The transition s with s = step(s), by iteration from `start`; FlowError when
    it leaves the table or does not settle within MAX_ITER steps."""
    s = start
    for _ in range(MAX_ITER):
        nxt = step(s)
        if abs(nxt - s) <= FIX_TOL_PS:
            return nxt
        s = nxt
    raise FlowError(f"{what}: the chain's transition does not settle in {MAX_ITER} steps")


def operating_point(lib: dict, cell: str = CELL) -> dict:
    """Load, transitions and the four delays of the chain's operating point (ps, fF).

    A rising differential edge at an X1's input is outp rising and outn falling of
    the X1 before it; the two sides cross with the sum of their slopes, so the
    edge's transition is the harmonic mean of the two 20-80 % times (the
    tables hold the pair's differential transition, the same on both outputs,
    which the mean gives back). The chain's rising-edge transition s_up is the
    fixed point s_up = H(outp rise_transition(s_up, C_inp), outn
    fall_transition(s_up, C_inn)); the falling-edge one s_dn likewise."""
    c_inp = liberty.pin_cap(lib, "inp", cell=cell)
    c_inn = liberty.pin_cap(lib, "inn", cell=cell)
    # The tables hold equal loads on both outputs and a delay is the crossing of
    # the pair, one event for both outputs: the pair's load is the mean of the
    # next X1's two input capacitances, on both outputs.
    cp = cn = (c_inp + c_inn) / 2
    if liberty.arc(lib, "outp", cell)["timing_sense"] != "positive_unate" or \
       liberty.arc(lib, "outn", cell)["timing_sense"] != "negative_unate":
        raise FlowError(f"{lib['library']}: outp must be positive_unate and outn negative_unate from inp")
    t = {(pin, k): liberty.table(lib, pin, k, cell)
         for pin in ("outp", "outn") for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    idx = t[("outp", "rise_transition")]["index_1"]
    start = idx[len(idx) // 2]
    s_up = fixed_point(lambda s: harmonic(liberty.interp(t[("outp", "rise_transition")], s, cp),
                                          liberty.interp(t[("outn", "fall_transition")], s, cn)),
                       start, f"{lib['library']} rising edge")
    s_dn = fixed_point(lambda s: harmonic(liberty.interp(t[("outp", "fall_transition")], s, cp),
                                          liberty.interp(t[("outn", "rise_transition")], s, cn)),
                       start, f"{lib['library']} falling edge")
    return {"load_ff": cp, "c_inp_ff": c_inp, "c_inn_ff": c_inn, "slew_up_ps": s_up, "slew_dn_ps": s_dn,
            # inp rising (s_up): outp rises, outn falls; inp falling (s_dn): the reverse
            "tpr": liberty.interp(t[("outp", "cell_rise")], s_up, cp),
            "tnf": liberty.interp(t[("outn", "cell_fall")], s_up, cn),
            "tpf": liberty.interp(t[("outp", "cell_fall")], s_dn, cp),
            "tnr": liberty.interp(t[("outn", "cell_rise")], s_dn, cn)}


BIAS_VALUE = "1'b1"


def _port_decls(cell: str) -> tuple[list[str], list[str]]:
    """The module header's port list (the spec's order) and its declarations."""
    ports = spec.cell(cell)["ports"]
    names = [p["name"] for p in ports]
    decls = []
    for d in ("input", "output", "inout"):
        group = [p["name"] for p in ports if p["direction"] == d]
        if group:
            decls.append(f"  {d} {', '.join(group)};")
    return names, decls


def render_bias(libs: dict[str, Path], cell: str) -> str:
    """The model of a cell with no logic (the bias cell), from its Liberty files:
    each file must hold the cell with the spec's signal pins, in the spec's
    directions, and no timing; the model drives each output with BIAS_VALUE."""
    if spec.cell(cell).get("arcs"):
        raise FlowError(f"{cell} has timing arcs: it needs the timed model")
    if not libs:
        raise FlowError(f"no Liberty file for the model of {cell}")
    names, decls = _port_decls(cell)
    sig = {p["name"]: p["direction"] for p in spec.cell(cell)["ports"] if p.get("use", "signal") == "signal"}
    outs = [n for n, d in sig.items() if d == "output"]
    rows = []
    for corner, path in libs.items():
        lib = liberty.read(path)
        c = lib["cells"].get(cell)
        if c is None:
            raise FlowError(f"{Path(path).name}: no cell {cell}")
        got = {n: p["direction"] for n, p in c["pins"].items()}
        if got != sig:
            raise FlowError(f"{Path(path).name}: pins of {cell} {got}, spec data {sig}")
        timed = [n for n, p in c["pins"].items() if p["timing"]]
        if timed:
            raise FlowError(f"{Path(path).name}: timing on {', '.join(timed)} of {cell}, a cell with no logic")
        rows.append(f"//   {corner}: static power (cell_leakage_power) {c['leakage_power']:.2f} nW")
    lines = [
        f"// {cell}: behavioural model (immuneclock library specification, section 6).",
        "// Written by immuneclock.verilog from the Liberty files",
        "// " + ", ".join(Path(libs[c]).name for c in libs) + ".",
        f"// {cell} has no logic and no timing arcs (its Liberty files have none; its",
        "// stated DC test stands instead of timing). " + ", ".join(outs) + " is an analog bias",
        f"// voltage: the model drives it with a constant {BIAS_VALUE} (\"bias present\"), so a",
        "// gate-level simulation sees a defined value on every bias net (a net left",
        "// without a bias cell stays z). Bias cells sharing a net drive the same value.",
        "// The imc_sclbuf_x1 model ignores vbn. VDD and VSS carry no logic here.",
        "// From the Liberty files:",
        *rows,
        "`timescale 1ps/10fs", "`celldefine",
        f"module {cell} ({', '.join(names)});", *decls,
        *[f"  assign {o} = {BIAS_VALUE};" for o in outs],
        "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def render(ops: dict[str, dict], libs: dict[str, Path], cell: str = CELL) -> str:
    corners = list(ops)
    default = "typ_1p20V_25C" if "typ_1p20V_25C" in ops else corners[0]
    lines = [
        f"// {cell}: behavioural model with Liberty delays (immuneclock library",
        "// specification, section 6). Written by immuneclock.verilog from the Liberty",
        "// files " + ", ".join(Path(libs[c]).name for c in corners) + ".",
        "// outp follows inp (positive unate), outn is its complement (negative unate);",
        "// as in the Liberty view the pair is timed from the true input inp, and inn,",
        "// vbn, VDD, VSS carry no logic here.",
        "// Delays: each Liberty table at the chain's own operating point, interpolated",
        "// bilinearly: load = the mean of the next X1's inp and inn capacitances on both",
        "// outputs (the tables hold equal loads, and a delay is the pair's crossing);",
        "// input transition = the chain's own: the fixed point s = H(one output's",
        "// rise_transition(s), the other's fall_transition(s)) at those loads, H the",
        "// harmonic mean (the two sides of a differential edge cross with the sum of",
        "// their slopes; the tables hold the pair's transition, the same for both).",
        f"// Corner by define: {', '.join('`' + define(c) for c in corners)}; "
        f"{default} when none is given.",
    ]
    for c in corners:
        op = ops[c]
        lines.append(f"//   {c}: load {op['load_ff']:.4f} fF (inp {op['c_inp_ff']:.4f}, inn {op['c_inn_ff']:.4f}); "
                     f"input transition rising {op['slew_up_ps']:.3f} ps, falling {op['slew_dn_ps']:.3f} ps")
    lines += ["`timescale 1ps/10fs", "`celldefine",
              f"module {cell} (inp, inn, outp, outn, vbn, VDD, VSS);",
              "  input inp, inn;", "  output outp, outn;", "  input vbn;", "  inout VDD, VSS;",
              "  buf (outp, inp);", "  not (outn, inp);", "  specify"]
    first = True
    for c in corners:
        if c == default:
            continue
        lines.append(("`ifdef " if first else "`elsif ") + define(c))
        lines.append("    " + _specparams(ops[c]))
        first = False
    if first:
        lines.append("    " + _specparams(ops[default]))
    else:
        lines += ["`else", "    " + _specparams(ops[default]), "`endif"]
    lines += ["    (inp => outp) = (tpr, tpf);", "    (inp => outn) = (tnr, tnf);",
              "  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def _specparams(op: dict) -> str:
    return "specparam " + ", ".join(f"{k} = {op[k]:.{DIGITS}f}" for k in SPECPARAMS) + ";"


def write(libs: dict[str, Path] | None = None, out: Path | None = None, cell: str = CELL) -> Path:
    """Write the model of `cell` from its Liberty files of the CI corners (or
    `libs`): the timed model for a cell with arcs, render_bias for one with none."""
    if libs is None:
        libs = {c: liberty.lib_path(c, cell) for c in spec.ci_corners()}
    if spec.cell(cell).get("arcs"):
        text = render({c: operating_point(liberty.read(p), cell) for c, p in libs.items()}, libs, cell)
    else:
        text = render_bias(libs, cell)
    out = Path(out) if out else model_path(cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def read_delays(path: Path) -> dict[str, dict[str, float]]:
    """The specparams per define in a written model ('default' for the `else
    branch or a model without branches)."""
    p = Path(path)
    if not p.is_file():
        raise FlowError(f"Verilog model missing: {p}")
    out: dict[str, dict[str, float]] = {}
    key = "default"
    for ln in p.read_text().splitlines():
        m = re.match(r"^`(ifdef|elsif)\s+(\S+)", ln)
        if m:
            key = m.group(2)
            continue
        if ln.startswith("`else"):
            key = "default"
            continue
        m = re.match(r"^\s*specparam\s+(.*);\s*$", ln)
        if m:
            d = {}
            for part in m.group(1).split(","):
                k, _, v = part.partition("=")
                d[k.strip()] = float(v)
            if set(d) != set(SPECPARAMS):
                raise FlowError(f"{p}: specparams {sorted(d)}")
            out[key] = d
    if not out:
        raise FlowError(f"{p}: no specparam line")
    return out
