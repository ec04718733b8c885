"""The model against the extracted simulation (immuneclock/modelcheck.py,
`python3 -m immuneclock model`; immuneclock library specification, section 5:
"Its error against the extracted simulation is printed for every cell and
corner, never gated").

Made-up verdicts and parameters (tests/modelcases.py), no simulation: the
simulated figures read from the verdicts (mean, least and greatest, in both
orders), the error arithmetic and the 20 % mark just past and just inside,
the attributions (the delay term of greatest effect, the gain's off term, the
noise margin's inputs or form), each in both orders, the wiring read from a
netlist's C cards, a missing verdicts file (exit 2, one line), a missing nm
verdict ("not measured (gate nm not run)", never a zero), the report's section
and its check. A deliberate bug (tests/patches/modelcheck_pick_least.patch)
makes the pick tests fail. One real run of the command at typ_1p20V_25C on the
baseline build (ngspice operating points only)."""
from __future__ import annotations

import json
import math
from pathlib import Path

import pytest

import modelcases as mc
import patching
from immuneclock import model as mdl
from immuneclock import modelcheck, report, spec
from immuneclock.spec import FlowError

CI = spec.ci_corners()
TYP = "typ_1p20V_25C"
CELL = mc.CELL


def _write(tmp_path: Path, vs, run_corners=CI) -> Path:
    d = tmp_path / "signoff"
    d.mkdir(parents=True, exist_ok=True)
    (d / "verdicts.json").write_text(json.dumps(vs))
    (d / "run.json").write_text(json.dumps({"command": "python3 -m immuneclock signoff",
                                            "commit": "0123456789ab", "corners": run_corners}))
    return d


# ------------------------------------------------------------ reading ---

def test_reads_the_simulated_figures_from_a_verdicts_file(tmp_path):
    swings = {1: (0.331, 0.332), 2: (0.330, 0.330), 3: (0.329, 0.3295), 4: (0.328, 0.3285)}
    itails = {1: (97.0, 97.2), 2: (97.4, 97.4), 3: (97.6, 97.5), 4: (97.8, 97.9)}
    delays = {1: (30.0, 31.0), 2: (40.0, 41.0), 3: (42.0, 43.0), 4: (44.0, 45.0)}
    d = _write(tmp_path, mc.verdicts(CI, swings=swings, itails=itails, delays=delays))
    vs = modelcheck.read_verdicts(d / "verdicts.json")
    s = modelcheck.simulated(vs, CELL, TYP)
    assert s["swing"]["mean"] == pytest.approx(sum(sum(v) for v in swings.values()) / 8)
    assert s["itail"]["mean"] == pytest.approx(sum(sum(v) for v in itails.values()) / 8 * 1e-6)
    assert s["delay_step"]["mean"] == pytest.approx(30.5e-12)
    assert s["delay_chain"]["mean"] == pytest.approx((40 + 41 + 42 + 43 + 44 + 45) / 6 * 1e-12)
    assert s["delay_chain"]["n"] == 6 and s["delay_step"]["n"] == 2
    assert s["gain"] is None and s["nm"] is None and s["nm_why"] == modelcheck.NM_NOT_RUN


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_least_and_greatest_in_both_orders(order):
    """Unequal values over the stages in both orders: the least and the
    greatest (and where) of each simulated figure; swapped places fail."""
    vals = [1.0, 2.0, 3.0, 4.0] if order == "rising" else [4.0, 3.0, 2.0, 1.0]
    lo_k, hi_k = (1, 4) if order == "rising" else (4, 1)
    swings = {k: (0.30 + 0.01 * v, 0.30 + 0.01 * v) for k, v in zip(mc.STAGES, vals)}
    itails = {k: (90 + v, 90 + v) for k, v in zip(mc.STAGES, vals)}
    delays = {k: (40 + v, 40 + v) for k, v in zip(mc.STAGES, vals)}
    s = modelcheck.simulated(mc.verdicts([TYP], swings=swings, itails=itails, delays=delays), CELL, TYP)
    assert s["swing"]["least"] == pytest.approx(0.31) and s["swing"]["greatest"] == pytest.approx(0.34)
    assert s["swing"]["least_at"].startswith(f"stage{lo_k} ")
    assert s["swing"]["greatest_at"].startswith(f"stage{hi_k} ")
    assert s["itail"]["least"] == pytest.approx(91e-6) and s["itail"]["greatest"] == pytest.approx(94e-6)
    # stages 2-4 only for the chain delay
    chain = [v for k, v in zip(mc.STAGES, vals) if k != 1]
    assert s["delay_chain"]["least"] == pytest.approx((40 + min(chain)) * 1e-12)
    assert s["delay_chain"]["greatest"] == pytest.approx((40 + max(chain)) * 1e-12)
    r = modelcheck.compare(CELL, TYP, s, mc.evaluated(), mc.WIRES, {"source": "x", "netlist": "y",
                           "design": mc.DESIGN, "held_V": 0.25, "strike_s": 5e-11})
    row = [ln for ln in modelcheck.table([r]) if "| swing dV" in ln][0]
    assert "| 0.3100..0.3400 |" in row


def test_error_is_model_minus_simulated_over_simulated():
    assert modelcheck.error(1.1, 1.0) == pytest.approx(0.1)
    assert modelcheck.error(0.9, 1.0) == pytest.approx(-0.1)
    assert modelcheck.error(None, 1.0) is None and modelcheck.error(1.0, None) is None
    assert modelcheck.error(1.0, 0.0) is None
    r = mc.row(TYP, mc.verdicts([TYP], nm=True))
    f = {x["key"]: x for x in r["figures"]}
    figs = mc.evaluated()["figures"]
    assert f["swing"]["model"] == figs["dv_V"] and f["swing"]["sim"] == pytest.approx(0.33)
    assert f["swing"]["error"] == pytest.approx((figs["dv_V"] - 0.33) / 0.33)
    assert f["gain"]["error"] == pytest.approx((figs["gain"] - 1.6) / 1.6)
    assert f["nm"]["error"] == pytest.approx((figs["nm_V"] - 0.12) / 0.12)
    assert f["nm_approx"]["error"] == pytest.approx((figs["nm_approx_V"] - 0.12) / 0.12)
    assert f["delay_step"]["error"] == pytest.approx((figs["delay_s"] - 42e-12) / 42e-12)
    assert f["delay_chain"]["error"] == pytest.approx((figs["chain_delay_s"] - 42e-12) / 42e-12)


@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("m, past", [(1.01, True), (0.99, False)])
def test_twenty_percent_mark_just_past_and_just_inside(side, m, past):
    """The swing's simulated value set so the error is +-(20 % * m): just past
    is marked (and gets a breakdown), just inside is not. Marked, never judged."""
    dv = mc.PARAMS["dv"]
    sim = dv / (1 + side * modelcheck.BOUND * m)
    r = mc.row(TYP, mc.verdicts([TYP], swings={k: (sim, sim) for k in mc.STAGES}))
    f = {x["key"]: x for x in r["figures"]}["swing"]
    assert f["error"] == pytest.approx(side * modelcheck.BOUND * m)
    assert f["past_bound"] is past
    assert ("swing" in r["breakdowns"]) is past
    line = [ln for ln in modelcheck.table([r]) if "| swing dV" in ln][0]
    assert line.endswith("| yes |" if past else "| no |")
    assert "PASS" not in line and "FAIL" not in line


# ------------------------------------------------------- not measured ---

def test_missing_nm_verdict_is_not_measured_never_zero():
    r = mc.row(TYP, mc.verdicts([TYP], nm=False))
    f = {x["key"]: x for x in r["figures"]}
    for k in ("gain", "nm", "nm_approx"):
        assert f[k]["sim"] is None and f[k]["error"] is None and f[k]["past_bound"] is None
        assert f[k]["sim_why"] == "not measured (gate nm not run)"
    rows = [ln for ln in modelcheck.table([r]) if "| gain" in ln or "| noise margin" in ln]
    assert len(rows) == 3
    for ln in rows:
        cells = [c.strip() for c in ln.strip("|").split("|")]
        assert cells[4] == "not measured (gate nm not run)", ln
        assert cells[5:] == ["", "", ""], ln
    # the delay breakdown's Miller term, weighted by the measured gain, is not measured either
    b = r["breakdowns"]["delay_step"]
    assert "miller_next" in b["unmeasured"] and b["all_measured_s"] is None
    t = {x["name"]: x for x in b["terms"]}["miller_next"]
    assert t["measured_F"] is None and t["effect_s"] is None
    assert b["pick"] != "miller_next"
    assert "not measured (gate nm not run)" in "\n".join(modelcheck.breakdown_lines(r))


def test_nm_verdict_read_when_present():
    vs = mc.verdicts([TYP])
    vs.append(mc.nm_verdict(TYP, gain=-1.7, nm=0.11))
    s = modelcheck.simulated(vs, CELL, TYP)
    assert s["gain"] == pytest.approx(1.7) and s["nm"] == pytest.approx(0.11) and s["nm_why"] is None


def test_nm_failed_without_figures_is_not_measured_passed_without_is_unreadable():
    vs = mc.verdicts([TYP])
    vs.append({"gate": "nm", "subject": CELL, "corner": TYP, "ok": False, "detail": "could not run: a | b",
               "figures": {}})
    s = modelcheck.simulated(vs, CELL, TYP)
    assert s["gain"] is None and s["nm_why"].startswith("not measured (gate nm failed: could not run")
    r = mc.row(TYP, vs)
    for ln in modelcheck.table([r])[2:]:
        assert ln.count("|") == 9, ln
    vs[-1]["ok"] = True
    with pytest.raises(FlowError, match="without gain_at_0"):
        modelcheck.simulated(vs, CELL, TYP)


@pytest.mark.parametrize("damage", ["no_swing", "no_delay", "stage_missing", "not_a_number", "twice"])
def test_unreadable_simulated_figures_fail(damage):
    vs = mc.verdicts([TYP])
    if damage == "no_swing":
        vs = [v for v in vs if v["gate"] != "swing"]
    elif damage == "no_delay":
        vs = [v for v in vs if v["gate"] != "delay"]
    elif damage == "stage_missing":
        del vs[0]["figures"]["swing_per_stage_V"]["stage3"]
    elif damage == "not_a_number":
        vs[1]["figures"]["delay_ps"]["2"]["rise"] = None
    else:
        vs.append(dict(vs[0]))
    with pytest.raises(FlowError):
        modelcheck.simulated(vs, CELL, TYP)


def test_model_that_cannot_form_says_so_never_zero():
    sim = modelcheck.simulated(mc.verdicts([TYP]), CELL, TYP)
    r = modelcheck.compare(CELL, TYP, sim, {"error": "load drops -0.1 V at the tail current: no swing"},
                           mc.WIRES, {"source": "x", "netlist": "y", "design": mc.DESIGN,
                                      "held_V": 0.25, "strike_s": 5e-11})
    assert r["figures"] == [] and "no swing" in r["model_error"]
    (ln,) = modelcheck.table([r])[2:]
    assert "the model cannot form it: load drops" in ln and " 0.0000 " not in ln
    assert f"{CELL} at {TYP}: I_B = 97.40 uA" in modelcheck.text([r])


# ------------------------------------------------------- attribution ---

def _terms(effects: list[float]) -> list[dict]:
    return [{"name": f"t{i}", "effect_s": e} for i, e in enumerate(effects)]


@pytest.mark.parametrize("effects, want", [
    ([5e-12, 1e-12, -2e-12, 0.5e-12], "t0"),         # the largest first
    ([0.5e-12, 1e-12, -2e-12, 5e-12], "t3"),         # the largest last
    ([1e-12, -6e-12, 2e-12, 3e-12], "t1"),           # the largest negative, in the middle
    ([None, 1e-12, 3e-12, None], "t2"),              # unmeasured terms left out
])
def test_pick_greatest_effect(effects, want):
    assert modelcheck.pick(_terms(effects)) == want


@pytest.mark.parametrize("where", ["first", "last"])
def test_pick_delay_term_in_both_orders(where):
    """Two made-up breakdowns, the term of greatest effect first in one and last
    in the other: the breakdown names it, and its effects sum to the model's
    delay minus the delay with every term measured."""
    base = [("a", 2e-15, 1.9e-15), ("b", 1e-15, 1.2e-15), ("c", 0.5e-15, 0.5e-15)]
    big = ("big", 0.0, 3e-15)
    rows = [big] + base if where == "first" else base + [big]
    terms = [{"name": n, "model_is": n, "measured_is": n, "model_F": m, "measured_F": x}
             for n, m, x in rows]
    rd, rd_meas, d_sim = 3400.0, 3380.0, 40e-12
    b = modelcheck.delay_breakdown(terms, rd, rd_meas, d_sim)
    assert b["pick"] == "big" and b["pick_toward_error"] == "big"    # the model below: -0.69*R_D*3 fF
    eff = {t["name"]: t["effect_s"] for t in b["terms"]}
    assert eff["big"] == pytest.approx(mdl.STEP_DELAY * rd * -3e-15)
    d_model = mdl.STEP_DELAY * rd * sum(t["model_F"] for t in terms)
    total = sum(eff.values()) + b["r_d"]["effect_s"]
    assert total == pytest.approx(d_model - b["all_measured_s"])
    assert b["measured_effects_s"] == pytest.approx(total) and b["gap_s"] == pytest.approx(d_model - d_sim)
    assert b["all_measured_s"] == pytest.approx(mdl.STEP_DELAY * rd_meas * sum(x for _, _, x in rows))


@pytest.mark.parametrize("effects, sign, want", [
    ([5e-12, -1e-12, -2e-12, 0.5e-12], -1, "t2"),    # the greatest term the other way, first
    ([-2e-12, -1e-12, 0.5e-12, 5e-12], -1, "t0"),    # ... last
    ([-5e-12, 1e-12, 2e-12, -0.5e-12], 1, "t2"),
    ([-5e-12, -1e-12, None, -0.5e-12], 1, None),     # no term toward the error
])
def test_pick_toward_the_error_in_both_orders(effects, sign, want):
    assert modelcheck.pick(_terms(effects), sign=sign) == want


def test_pick_r_d_when_it_moves_the_delay_most():
    terms = [{"name": "a", "model_is": "a", "measured_is": "a", "model_F": 10e-15, "measured_F": 10.1e-15}]
    b = modelcheck.delay_breakdown(terms, 4000.0, 3000.0, 40e-12)
    assert b["pick"] == "r_d"


@pytest.mark.parametrize("form", ["step", "chain"])
def test_delay_terms_sum_to_each_form(form):
    """Each form's terms times 0.69*R_D give the model's delay (the breakdown
    reads the model); the chain form's measured Miller term uses the measured
    gain, the step form leaves it out of the model."""
    ev = mc.evaluated()
    terms = modelcheck.delay_terms(form, ev["params"], ev["figures"], 1.6, mc.WIRES)
    got = mdl.STEP_DELAY * mc.PARAMS["rd"] * sum(t["model_F"] for t in terms)
    want = ev["figures"]["delay_s" if form == "step" else "chain_delay_s"]
    assert got == pytest.approx(want, rel=1e-12)
    t = {x["name"]: x for x in terms}
    cgd = mc.PARAMS["cgd_n_int"] + mc.PARAMS["cgdol_n"]
    assert t["miller_next"]["measured_F"] == pytest.approx(2.6 * cgd)
    assert t["miller_next"]["model_F"] == (0.0 if form == "step" else
                                           pytest.approx((1 + ev["figures"]["gain"]) * cgd))
    assert t["wire_out"]["measured_F"] == pytest.approx(1.16e-15)
    assert t["wire_in"]["measured_F"] == pytest.approx(6.4e-16)
    assert t["cgd_p"]["measured_F"] == pytest.approx(mc.PARAMS["cgd_p_op"] + mc.PARAMS["cgdol_p"])
    assert t["cdb_n"]["measured_F"] == mc.PARAMS["cjd_n_op"]


def test_delay_breakdown_with_the_gain_measured_names_the_miller_term():
    """With the nm verdict's gain, the next gate's C_gd (which the paper's
    step form leaves out) is measured and, at these numbers, moves the delay most."""
    r = mc.row(TYP, mc.verdicts([TYP], nm=True, delays={k: (45.0, 45.0) for k in mc.STAGES}))
    b = r["breakdowns"]["delay_step"]
    assert b["unmeasured"] == [] and b["pick"] == "miller_next"
    text = "\n".join(modelcheck.breakdown_lines(r))
    assert "The term that moves the delay most: the next gate's C_gd (Miller-weighted)" in text


@pytest.mark.parametrize("which", ["r_d", "g_m"])
def test_gain_off_term_in_both_orders(which):
    """R_D far from the small-signal resistance while g_m*R_ss matches the
    measured gain: R_D is off; R_D equal to it while the measured gain is far
    from g_m*R_ss: g_m is off."""
    p = mc.params()
    r_ss = 1 / (p["gds_p"] + p["gds_n"])
    if which == "r_d":
        p["rd"], meas = 1.5 * r_ss, p["gm"] * r_ss * 1.02
    else:
        p["rd"], meas = 1.02 * r_ss, p["gm"] * r_ss / 1.5
    b = modelcheck.gain_breakdown(p, meas)
    assert b["off"] == which
    assert b["rd_factor"] * b["gm_factor"] == pytest.approx(p["gm"] * p["rd"] / meas)


@pytest.mark.parametrize("off", ["dv", "gain"])
def test_nm_inputs_off_names_the_input_in_both_orders(off):
    dv_meas, a_meas = 0.33, 1.6
    nm_sim = mdl.noise_margin(dv_meas, a_meas)
    dv_model, a_model = (0.50, 1.62) if off == "dv" else (0.331, 3.0)
    b = modelcheck.nm_breakdown("exact", dv_model, a_model, dv_meas, a_meas, nm_sim)
    assert b["closes"] and b["off"] == off
    assert b["cases"]["both"]["error"] == pytest.approx(0.0, abs=1e-12)


def test_nm_form_off_when_the_measured_inputs_do_not_close_it():
    b = modelcheck.nm_breakdown("approx", 0.33, 1.6, 0.33, 1.6, 0.20)
    assert not b["closes"] and b["off"] == "form"
    b = modelcheck.nm_breakdown("exact", 0.33, 0.5, 0.33, 0.6, 0.20)    # no real value
    assert b["cases"]["both"]["nm_V"] is None and b["off"] == "form"


def test_patched_pick_least_caught(tmp_path):
    """tests/patches/modelcheck_pick_least.patch makes pick() name the term of
    least effect: the pick tests fail on that copy."""
    rc, tail, out = patching.run_patched(tmp_path, "modelcheck_pick_least.patch",
                                         ["test_modelcheck.py"], "pick and not patched",
                                         extra=("modelcases.py",))
    assert rc == 1 and " failed" in tail and "error" not in tail, out[-2000:]


# ------------------------------------------------------------- wiring ---

NETLIST = """* made-up extraction
.subckt imc_sclbuf_x1 inp inn outp outn vbn VDD VSS
X0 outp VSS VDD VDD sg13_lv_pmos w=0.75u l=0.13u
C0 outn tail 0.34f
C1 outp VSS 0.3f
C2 outp outn 0.2f $ **FLOATING
C3 outp inn
+ 0.1f
C4 inp VSS 2e-16
C5 inp inn 0.22fF
C6 VDD VSS 1p
.ends
.subckt other a outp
C9 outp a 5p
.ends
"""


def test_wiring_sums_every_capacitor_on_each_net(tmp_path):
    p = tmp_path / "x.spice"
    p.write_text(NETLIST)
    w = modelcheck.wiring(p, CELL, ["outp", "outn"])
    assert w["outp"] == pytest.approx(0.6e-15) and w["outn"] == pytest.approx(0.54e-15)
    w = modelcheck.wiring(p, CELL, ["inp", "inn"])
    assert w["inp"] == pytest.approx(0.42e-15) and w["inn"] == pytest.approx(0.32e-15)


@pytest.mark.parametrize("bad, match", [
    ("C1 outp VSS 0.3q", "unreadable"), ("C1 outp VSS", "unreadable"),
    ("C1 outp VSS -0.3f", "negative")])
def test_wiring_unreadable_card_fails(tmp_path, bad, match):
    p = tmp_path / "x.spice"
    p.write_text(NETLIST.replace("C1 outp VSS 0.3f", bad))
    with pytest.raises(FlowError, match=match):
        modelcheck.wiring(p, CELL, ["outp", "outn"])


def test_wiring_without_capacitors_or_ports_fails(tmp_path):
    p = tmp_path / "x.spice"
    p.write_text("\n".join(ln for ln in NETLIST.splitlines()[:8] if not ln.startswith(("C", "+")))
                 + "\n.ends\n")
    with pytest.raises(FlowError, match="no capacitor card"):
        modelcheck.wiring(p, CELL, ["outp"])
    p.write_text(NETLIST)
    with pytest.raises(FlowError, match="not a port"):
        modelcheck.wiring(p, CELL, ["tail"])
    with pytest.raises(FlowError):
        modelcheck.wiring(tmp_path / "none.spice", CELL, ["outp"])


def test_capacitor_values_with_unit_suffix(tmp_path):
    """Magic writes values like 0.34172f; a kit netlist may write 2pF or 1e-15."""
    p = tmp_path / "c.spice"
    p.write_text(f".subckt {CELL} outp outn\nC0 outp 0 0.34172f\nC1 outn 0 1e-15\nC2 outp outn 2pF\n"
                 ".ends\n")
    assert modelcheck.capacitors(p, CELL) == [("outp", "0", pytest.approx(0.34172e-15)),
                                              ("outn", "0", pytest.approx(1e-15)),
                                              ("outp", "outn", pytest.approx(2e-12))]
    p.write_text(f".subckt {CELL} outp outn\nC0 outp 0 f0.3\n.ends\n")
    with pytest.raises(FlowError):
        modelcheck.capacitors(p, CELL)


def test_sizes_and_inputs_from_the_spec_data():
    d = modelcheck.design(CELL)
    assert d == {"pair": {"w": 2.5, "l": 0.13, "nf": 2}, "load": {"w": 0.75, "l": 0.13, "nf": 1}}
    assert modelcheck.buffers() == [CELL]
    assert modelcheck.held_level(CELL, TYP) == 0.25
    assert modelcheck.strike_s() == pytest.approx(50e-12)
    assert modelcheck.port_nets(CELL, "out") == ["outp", "outn"]


# ------------------------------------------------------------ the command ---

def _cli(args, capsys):
    from immuneclock import __main__ as cli
    rc = cli.main(args)
    return rc, capsys.readouterr()


@pytest.mark.parametrize("damage", ["missing", "garbled", "not_a_list"])
def test_missing_or_unreadable_verdicts_exit_2(tmp_path, capsys, damage):
    d = tmp_path / "signoff"
    d.mkdir()
    if damage == "garbled":
        (d / "verdicts.json").write_text("[{\"gate\": ")
    elif damage == "not_a_list":
        (d / "verdicts.json").write_text("{\"gate\": \"swing\"}")
    rc, cap = _cli(["model", "--signoff", str(d), "--out", str(tmp_path / "out")], capsys)
    assert rc == 2
    lines = cap.err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("immuneclock: error: ")
    assert ("no verdicts" if damage == "missing" else "unreadable") in lines[0]
    assert not (tmp_path / "out" / "model.json").exists()


def test_missing_swing_verdict_exits_2(tmp_path, capsys):
    vs = [v for v in mc.verdicts(CI) if not (v["gate"] == "swing" and v["corner"] == TYP)]
    d = _write(tmp_path, vs)
    rc, cap = _cli(["model", "--signoff", str(d), "--corner", TYP, "--out", str(tmp_path / "o")], capsys)
    assert rc == 2 and "no swing verdict" in cap.err and len(cap.err.strip().splitlines()) == 1


def test_real_command_at_typ(tmp_path, capsys):
    """The command on the baseline build (build/signoff, build/extract) at
    typ_1p20V_25C, written to tmp_path: the table's rows, model.json, the
    simulated figures equal to the verdicts' means, the errors their arithmetic."""
    rc, cap = _cli(["model", "--corner", TYP, "--out", str(tmp_path)], capsys)
    assert rc == 0, cap.err
    doc = json.loads((tmp_path / "model.json").read_text())
    assert doc["corners"] == [TYP] and len(doc["rows"]) == 1
    r = doc["rows"][0]
    assert r["cell"] == CELL and r["corner"] == TYP and "model_error" not in r
    vs = modelcheck.read_verdicts(modelcheck.SIGNOFF_DIR / "verdicts.json")
    sw = modelcheck.find(vs, "swing", CELL, TYP)["figures"]
    itails = [x for st in sw["itail_uA"].values() for x in st.values()]
    assert r["ib_A"] == pytest.approx(sum(itails) / len(itails) * 1e-6, rel=1e-12)
    dl = modelcheck.find(vs, "delay", CELL, TYP)["figures"]["delay_ps"]
    chain = [dl[str(k)][e] for k in (2, 3, 4) for e in ("rise", "fall")]
    f = {x["key"]: x for x in r["figures"]}
    assert f["delay_chain"]["sim"] == pytest.approx(sum(chain) / 6 * 1e-12, rel=1e-12)
    for x in r["figures"]:
        if x["sim"] is not None and x["model"] is not None:
            assert x["error"] == pytest.approx((x["model"] - x["sim"]) / x["sim"])
        assert x["model"] is None or math.isfinite(x["model"])
    # the model's swing is R_D*I_B of a load at the measured tail current: within 20 % here
    assert abs(f["swing"]["error"]) < 0.2
    if modelcheck.find(vs, "nm", CELL, TYP) is None:
        assert f["gain"]["sim_why"] == modelcheck.NM_NOT_RUN
    out = cap.out
    assert "| cell | corner | figure | model | extracted simulation |" in out
    for x in r["figures"]:
        assert f"| {CELL} | {TYP} | {x['label']} |" in out
    assert all(w > 0 for g in r["wires_F"].values() for w in g.values())
    for key, b in r["breakdowns"].items():
        assert key in modelcheck.FIGURES
        if key.startswith("delay"):
            assert b["pick"] is not None and "The term that moves the delay most" in out
    assert "fast_1p32V_m40C" not in out


# ------------------------------------------------------------ the report ---

def test_report_section_names_the_run_and_holds_the_table():
    run = {"command": "python3 -m immuneclock signoff", "commit": "0123456789ab", "corners": CI}
    lines = report.model_section(mc.doc(CI), run)
    text = "\n".join(lines)
    assert lines[0] == "## Model against extraction (immuneclock library specification, section 5)"
    assert "Made by `python3 -m immuneclock model` at commit 0123456789ab," in text
    for c in CI:
        assert f"| {CELL} | {c} | swing dV = R_D*I_B (V) |" in text
        assert f"| {CELL} | {c} | delay, the chain form (ps) |" in text
    assert "not measured (gate nm not run)" in text


def test_report_section_needs_every_corner():
    run = {"command": "python3 -m immuneclock signoff", "commit": "0123456789ab", "corners": CI}
    with pytest.raises(FlowError, match="no row"):
        report.model_section(mc.doc(CI[:1]), run)


def test_report_check_covers_the_model_lines():
    """A model figure moved past 1 % in the committed copy fails the check,
    inside 1 % passes; the model's commit is set aside like the run's."""
    run = {"command": "python3 -m immuneclock signoff", "commit": "0123456789ab", "corners": CI}
    text = "\n".join(report.model_section(mc.doc(CI), run))
    row = [ln for ln in text.splitlines() if ln.startswith(f"| {CELL} | {CI[0]} | swing dV")][0]
    model_v = row.split("|")[4].strip()
    for m, ok in ((1.02, False), (1.005, True)):
        moved = text.replace(row, row.replace(f"| {model_v} |", f"| {float(model_v) * m:.5f} |", 1), 1)
        assert moved != text
        assert (report.compare_reports(moved, text) == []) == ok
    other = text.replace("at commit 0123456789ab,", "at commit fedcba987654,")
    assert other != text and report.compare_reports(other, text) == []


def test_model_record_from_other_verdicts_fails(tmp_path):
    d = _write(tmp_path, mc.verdicts(CI))
    p = tmp_path / "model.json"
    p.write_text(json.dumps(mc.doc(CI, d / "verdicts.json")))
    assert modelcheck.load(p, d / "verdicts.json")["rows"]
    (d / "verdicts.json").write_text(json.dumps(mc.verdicts(CI)[:-1]))
    with pytest.raises(FlowError, match="other verdicts"):
        modelcheck.load(p, d / "verdicts.json")
    with pytest.raises(FlowError, match="missing or unreadable"):
        modelcheck.load(tmp_path / "none.json", d / "verdicts.json")


def test_other_corners_from_the_corners_run_or_said_not_simulated(tmp_path, capsys):
    """A corner outside the signoff run comes from the corners run's verdicts
    (made up here, at sf_1p20V_25C); without that file it is listed as not
    simulated, never dropped."""
    sf = "sf_1p20V_25C"
    rc, cap = _cli(["model", "--corner", sf, "--corners-dir", str(tmp_path / "none"),
                    "--out", str(tmp_path / "a")], capsys)
    assert rc == 0, cap.err
    assert f"{CELL} at {sf}: not simulated: " in cap.out
    doc = json.loads((tmp_path / "a" / "model.json").read_text())
    assert doc["rows"] == [] and doc["not_simulated"][0]["corner"] == sf
    cd = tmp_path / "corners"
    cd.mkdir()
    (cd / "verdicts.json").write_text(json.dumps(mc.verdicts([sf])))
    rc, cap = _cli(["model", "--corner", sf, "--corners-dir", str(cd), "--out", str(tmp_path / "b")], capsys)
    assert rc == 0, cap.err
    (r,) = json.loads((tmp_path / "b" / "model.json").read_text())["rows"]
    assert r["corner"] == sf and r["source"] == str(cd / "verdicts.json")
    assert r["ib_A"] == pytest.approx(97.4e-6)
    assert f"| {CELL} | {sf} | swing dV = R_D*I_B (V) |" in cap.out
