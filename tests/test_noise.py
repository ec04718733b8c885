"""The noise-margin gate (immuneclock.noise, gate nm; immuneclock library
specification, section 7).

Pure cases feed the finder synthetic transfers vo = a*tanh(b*(vi - off)),
whose unity-slope points are known in closed form, just inside and just past
each of its limits; the least pick is tested on unequal margins in both orders.
Real cases sweep the extracted imc_sclbuf_x1 at typ_1p20V_25C and compare with
the independent bench; damaged or missing netlists and deliberate bugs in the
sweep's helpers must fail."""
from __future__ import annotations

import inspect
import math
import os
import re
from pathlib import Path

import pytest

import patching
from immuneclock import noise, spec, spice
from immuneclock.spec import FlowError

from conftest_sim import CASES

TYP = "typ_1p20V_25C"
H = 0.001                      # the synthetic sweeps' step (V), the real sweep's
A, B = 0.35, 4.4               # a*b = 1.54, about the extracted X1's gain at typ


# ------------------------------------------------------ synthetic transfers ---

def grid(lo: float, hi: float, h: float = H) -> list[float]:
    n = int(round((hi - lo) / h))
    return [lo + k * h for k in range(n + 1)]


def grid_ending(end: float, start: float = -0.6, h: float = H) -> list[float]:
    """A grid on the step h whose last point is exactly `end`."""
    n = int(math.floor((end - start) / h))
    return [end - (n - k) * h for k in range(n + 1)]


def tanh_transfer(vi, a=A, b=B, off=0.0):
    return [a * math.tanh(b * (x - off)) for x in vi]


def unity(a=A, b=B, off=0.0) -> dict:
    """The closed-form unity-slope points of a*tanh(b*(vi - off)) (a*b > 1):
    slope a*b*sech^2(b*u) = 1 at u = acosh(sqrt(a*b))/b."""
    u = math.acosh(math.sqrt(a * b)) / b
    vo = a * math.tanh(b * u)
    vil, vih, vol, voh = off - u, off + u, -vo, vo
    return {"vil": vil, "vih": vih, "vol": vol, "voh": voh, "nmh": voh - vih, "nml": vil - vol}


def test_finder_on_a_symmetric_transfer():
    vi = grid(-0.6, 0.6)
    f = noise.find(vi, tanh_transfer(vi))
    want = unity()
    for k in ("vil", "vih", "vol", "voh", "nmh", "nml"):
        assert f[k] == pytest.approx(want[k], abs=1e-5), k
    assert f["nm"] == pytest.approx(want["nmh"], abs=1e-5)
    assert f["gain_at_0"] == pytest.approx(A * B, rel=1e-4)
    assert f["gain_greatest"] == pytest.approx(A * B, rel=1e-4)
    assert f["points"] == len(vi) == noise.SWEEP_POINTS


# ----------------------------------------------- limits: the greatest gain ---

@pytest.mark.parametrize("gain, ok", [(0.999, False), (1.001, True)])
def test_greatest_gain_around_one(gain, ok):
    """Greatest slope 0.999: no unity points, a failure; 1.001: two points, found."""
    b = 5.0
    vi = grid(-0.6, 0.6)
    vo = tanh_transfer(vi, gain / b, b)
    if not ok:
        with pytest.raises(FlowError, match="never reaches 1"):
            noise.find(vi, vo)
        return
    f = noise.find(vi, vo)
    want = unity(gain / b, b)
    # the slope is nearly flat at its top: 0.1 mV on where it crosses 1
    assert f["vih"] == pytest.approx(want["vih"], abs=1e-4)
    assert f["vil"] == pytest.approx(want["vil"], abs=1e-4)
    assert f["gain_greatest"] > 1.0


def test_inverting_transfer_fails():
    """An inverting stage (slope -1.54 at 0): the buffer's slope never reaches +1."""
    vi = grid(-0.6, 0.6)
    with pytest.raises(FlowError, match="never reaches 1"):
        noise.find(vi, [-y for y in tanh_transfer(vi)])


def test_flat_transfer_fails():
    vi = grid(-0.6, 0.6)
    with pytest.raises(FlowError, match="never reaches 1"):
        noise.find(vi, [0.0] * len(vi))


# ------------------------------------------- limits: crossings near the ends ---

@pytest.mark.parametrize("steps_in, ok", [(1.02, True), (0.98, False)])
def test_high_crossing_near_the_sweep_end(steps_in, ok):
    """The high-side crossing 1.02 steps inside the sweep's last point passes,
    0.98 steps inside (within one step) fails."""
    vih = unity()["vih"]
    vi = grid_ending(vih + steps_in * H)
    vo = tanh_transfer(vi)
    if ok:
        f = noise.find(vi, vo)
        assert f["vih"] == pytest.approx(vih, abs=1e-5)
        assert vi[-1] - f["vih"] > H
    else:
        with pytest.raises(FlowError, match="high-side crossing .* within one step"):
            noise.find(vi, vo)


@pytest.mark.parametrize("steps_in, ok", [(1.02, True), (0.98, False)])
def test_low_crossing_near_the_sweep_start(steps_in, ok):
    vil = unity()["vil"]
    vi = [-x for x in reversed(grid_ending(-vil + steps_in * H))]     # starts at vil - steps_in*H
    assert vi[0] == pytest.approx(vil - steps_in * H, abs=1e-12)
    vo = tanh_transfer(vi)
    if ok:
        f = noise.find(vi, vo)
        assert f["vil"] == pytest.approx(vil, abs=1e-5)
    else:
        with pytest.raises(FlowError, match="low-side crossing .* within one step"):
            noise.find(vi, vo)


@pytest.mark.parametrize("side", ["low", "high"])
def test_crossing_at_or_past_the_end_fails(side):
    """The sweep ends at the unity point (or before it): no crossing on that side."""
    w = unity()
    vi = grid_ending(w["vih"]) if side == "high" else [-x for x in reversed(grid_ending(-w["vil"]))]
    with pytest.raises(FlowError, match=f"(no slope-1 crossing on the {side} side|{side}-side "
                                        f"crossing .* within one step)"):
        noise.find(vi, tanh_transfer(vi))
    vi = grid(-0.12, 0.6) if side == "low" else grid(-0.6, 0.12)        # |VIL| = VIH = 0.153 V
    with pytest.raises(FlowError, match=f"no slope-1 crossing on the {side} side"):
        noise.find(vi, tanh_transfer(vi))


# ----------------------------------------- limits: two crossings on a side ---

def bumped(peak: float):
    """The symmetric transfer plus a small step at vi = 0.45 V sized so that the
    sampled slope's greatest value on the high tail is `peak`."""
    vi = grid(-0.6, 0.6)
    base = tanh_transfer(vi)
    c = 0.01
    # the tail slope of the base at 0.45 V, then the bump's own slope c*d on top
    tail = A * B / math.cosh(B * 0.45) ** 2
    d = (peak - tail) / c
    vo = [y + c * math.tanh(d * (x - 0.45)) for x, y in zip(vi, base)]
    s = [(vo[k + 1] - vo[k]) / H for k in range(len(vi) - 1)]
    tail_peak = max(s[k] for k in range(len(s)) if vi[k] > 0.3)
    return vi, vo, tail_peak


@pytest.mark.parametrize("peak, ok", [(1.02, False), (0.98, True)])
def test_second_crossing_on_one_side(peak, ok):
    """A second hump on the high tail whose slope rises just past 1 gives three
    crossings on that side (undecided, a failure); just under 1, it passes."""
    vi, vo, tail_peak = bumped(peak)
    assert (tail_peak > 1.0) is (not ok), tail_peak
    if ok:
        f = noise.find(vi, vo)
        assert f["vih"] == pytest.approx(unity()["vih"], abs=1e-3)
    else:
        with pytest.raises(FlowError, match="3 slope-1 crossings on the high side.*undecided"):
            noise.find(vi, vo)


def test_second_crossing_on_the_low_side():
    vi, vo, _ = bumped(1.02)
    mirrored_vi = [-x for x in reversed(vi)]
    mirrored_vo = [-y for y in reversed(vo)]
    with pytest.raises(FlowError, match="crossings on the low side.*undecided"):
        noise.find(mirrored_vi, mirrored_vo)


# ------------------------------------------------- limits: unusable input ---

@pytest.mark.parametrize("damage", ["nan_vo", "inf_vi", "none_vo", "unsorted", "repeated", "few",
                                    "lengths"])
def test_unusable_transfer_fails(damage):
    vi = grid(-0.6, 0.6)
    vo = tanh_transfer(vi)
    if damage == "nan_vo":
        vo[300] = float("nan")
    elif damage == "inf_vi":
        vi[900] = float("inf")
    elif damage == "none_vo":
        vo[5] = None
    elif damage == "unsorted":
        vi[400], vi[401] = vi[401], vi[400]
    elif damage == "repeated":
        vi[700] = vi[699]
    elif damage == "few":
        vi, vo = vi[598:602], vo[598:602]
    elif damage == "lengths":
        vo = vo[:-1]
    with pytest.raises(FlowError):
        noise.find(vi, vo)


def test_empty_transfer_fails():
    with pytest.raises(FlowError, match="fewer than"):
        noise.find([], [])


# ----------------------------------------------------- the least margin pick ---

@pytest.mark.parametrize("off, side", [(0.01, "high"), (-0.01, "low")])
def test_least_pick_both_orders(off, side):
    """An input offset of +10 mV makes NMH 20 mV less than NML, -10 mV the reverse:
    NM is the least margin in both orders and its side is named."""
    vi = grid(-0.6, 0.6)
    f = noise.find(vi, tanh_transfer(vi, off=off))
    want = unity(off=off)
    assert f["nmh"] == pytest.approx(want["nmh"], abs=1e-5)
    assert f["nml"] == pytest.approx(want["nml"], abs=1e-5)
    assert abs(f["nmh"] - f["nml"]) == pytest.approx(2 * abs(off), abs=1e-5)
    assert f["nm"] == min(f["nmh"], f["nml"])
    assert f["nm_side"] == side
    assert f["nm"] == (f["nmh"] if side == "high" else f["nml"])


@pytest.mark.parametrize("nmh, nml, side", [(0.05, 0.07, "high"), (0.07, 0.05, "low")])
def test_least_pick_of_numbers_both_orders(nmh, nml, side):
    assert noise.least_margin(nmh, nml) == (0.05, side)


def test_least_pick_tie_names_both():
    assert noise.least_margin(0.06, 0.06) == (0.06, "both")


@pytest.mark.parametrize("order", ["high_less", "low_less"])
def test_check_margins_least_both_orders(order):
    """The independent bench's own least pick, on unequal margins in both orders."""
    if order == "high_less":
        c = noise.check_margins(-0.20, 0.20, -0.28, 0.25)      # NMH 0.05, NML 0.08
        assert (c["nm"], c["nm_side"]) == (pytest.approx(0.05), "high")
    else:
        c = noise.check_margins(-0.20, 0.20, -0.25, 0.28)      # NMH 0.08, NML 0.05
        assert (c["nm"], c["nm_side"]) == (pytest.approx(0.05), "low")


def test_patched_nm_greatest_caught(tmp_path):
    """The deliberate bug tests/patches/noise_nm_greatest.patch (NM takes the
    greatest margin), applied to a copy of the code, makes the least-pick tests
    fail in both orders."""
    rc, tail, out = patching.run_patched(tmp_path, "noise_nm_greatest.patch", ["test_noise.py"],
                                         "least_pick and not tie and not patched",
                                         plugins=("conftest_sim",))
    assert rc == 1 and "4 failed" in tail and "error" not in tail, out[-2000:]


# ----------------------------------------------------- the sweep's reading ---

def write_sweep(path: Path, rows: list[str], header: str = " v-sweep         vo") -> Path:
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def sweep_rows(vi, vo):
    return [f"{x: .8e} {y: .8e}" for x, y in zip(vi, vo)]


def test_read_sweep_reads_every_point(tmp_path):
    vi = grid(-0.6, 0.6)
    p = write_sweep(tmp_path / "s.txt", sweep_rows(vi, tanh_transfer(vi)))
    a, b = noise.read_sweep(p)
    assert len(a) == len(b) == noise.SWEEP_POINTS
    assert a[0] == pytest.approx(-0.6) and a[-1] == pytest.approx(0.6)


@pytest.mark.parametrize("damage", ["garbled", "missing", "nan", "extra_column", "header",
                                    "off_grid", "absent"])
def test_read_sweep_damaged_fails(tmp_path, damage):
    vi = grid(-0.6, 0.6)
    rows = sweep_rows(vi, tanh_transfer(vi))
    header = " v-sweep         vo"
    if damage == "garbled":
        rows[600] = rows[600][:9] + "x" + rows[600][10:]
    elif damage == "missing":
        del rows[321]
    elif damage == "nan":
        rows[10] = f"{vi[10]: .8e} nan"
    elif damage == "extra_column":
        rows[10] += " 1.0"
    elif damage == "header":
        header = " v-sweep         v(outp)"
    elif damage == "off_grid":
        rows[50] = f"{vi[50] + 0.0004: .8e} {0.0: .8e}"
    p = tmp_path / "s.txt"
    if damage != "absent":
        write_sweep(p, rows, header)
    with pytest.raises(FlowError):
        noise.read_sweep(p)


# ------------------------------------------- the independent bench, numbers ---

def tanh_gain(a=A, b=B, off=0.0):
    return lambda xs: [a * b / math.cosh(b * (x - off)) ** 2 for x in xs]


@pytest.mark.parametrize("off", [0.0, 0.01])
def test_bisection_finds_the_unity_points(off):
    calls = []

    def gains(xs):
        calls.append(list(xs))
        return tanh_gain(off=off)(xs)
    b = noise.unity_bisect(gains, 0.6, 20)
    w = unity(off=off)
    assert b["vil"] == pytest.approx(w["vil"], abs=1e-6)
    assert b["vih"] == pytest.approx(w["vih"], abs=1e-6)
    assert b["gain_at_0"] == pytest.approx(tanh_gain(off=off)([0.0])[0])
    assert b["calls"] == len(calls) == 21
    assert calls[0] == [-0.6, 0.0, 0.6] and all(len(c) == 2 for c in calls[1:])


@pytest.mark.parametrize("gain0, ok", [(0.999, False), (1.001, True)])
def test_bisection_gain_at_zero_around_one(gain0, ok):
    g = tanh_gain(gain0 / 5.0, 5.0)
    if ok:
        b = noise.unity_bisect(g, 0.6, 20)
        assert b["vih"] == pytest.approx(unity(gain0 / 5.0, 5.0)["vih"], abs=1e-6)
    else:
        with pytest.raises(FlowError, match="not above 1"):
            noise.unity_bisect(g, 0.6, 20)


@pytest.mark.parametrize("end", [-1, 1])
def test_bisection_gain_at_span_end_not_below_one_fails(end):
    def gains(xs):
        return [1.2 if x == end * 0.3 else y for x, y in zip(xs, tanh_gain()(xs))]
    assert max(tanh_gain()([-0.3, 0.3])) < 1          # the untouched ends are below 1
    with pytest.raises(FlowError, match="not below 1"):
        noise.unity_bisect(gains, 0.3, 20)


def test_bisection_non_finite_gain_fails():
    with pytest.raises(FlowError, match="non-finite"):
        noise.unity_bisect(lambda xs: [float("nan")] * len(xs), 0.6, 20)


@pytest.mark.parametrize("im_rel, ok", [(0.00099, True), (0.00101, False)])
def test_check_gain_imaginary_part_around_its_limit(im_rel, ok):
    """The AC response is taken as the DC slope only while its imaginary part is
    at most 0.1 % of the real part."""
    assert noise.CHECK_IMAG_REL == 0.001
    for re_ in (1.5, -1.5):
        if ok:
            assert noise.check_gain(0.1, re_, im_rel * re_) == re_
        else:
            with pytest.raises(FlowError, match="not a DC slope"):
                noise.check_gain(0.1, re_, im_rel * re_)
    with pytest.raises(FlowError, match="not a DC slope"):
        noise.check_gain(0.1, 0.0, 1e-9)


@pytest.mark.parametrize("off, ok", [(0.00099, True), (0.00101, False), (-0.00099, True),
                                     (-0.00101, False)])
def test_check_unity_around_its_limit(off, ok):
    """The gain at the bisected points within 0.001 of 1, on each side."""
    assert noise.CHECK_UNITY == 0.001
    pts = [{"vi": -0.18, "gain": 1.0}, {"vi": 0.18, "gain": 1.0 + off}]
    if ok:
        noise.check_unity(pts)
    else:
        with pytest.raises(FlowError, match="not within"):
            noise.check_unity(pts)


def test_check_read_missing_or_garbled_fails():
    good = "chk_dc0 = 2.5e-01\nchk_re0 = 1.0e+00\nchk_im0 = 1e-09\n"
    assert noise.check_read(good, 1, "t") == [(0.25, 1.0, 1e-9)]
    with pytest.raises(FlowError, match="chk_im0 missing"):
        noise.check_read(good.replace("chk_im0 = 1e-09\n", ""), 1, "t")
    with pytest.raises(FlowError, match="unparsed"):
        noise.check_read(good.replace("1.0e+00", "1.0e+0x"), 1, "t")
    with pytest.raises(FlowError, match="error"):
        noise.check_read(good + "Error: no such vector\n", 1, "t")
    with pytest.raises(FlowError, match="twice"):
        noise.check_read(good + "chk_re0 = 1.0e+00\n", 1, "t")


# -------------------------------------------------------- the agreement ---

def figures(**kw):
    f = {"vil": -0.187, "vih": 0.187, "vol": -0.256, "voh": 0.256, "gain_at_0": 1.54}
    f.update(kw)
    f.update(noise.check_margins(f["vil"], f["vih"], f["vol"], f["voh"]))
    return f


@pytest.mark.parametrize("dv, ok", [(0.0009, True), (0.0011, False)])
def test_agreement_around_its_voltage_tolerance(dv, ok):
    fails, diffs = noise.compare(figures(vih=0.187 + dv), figures())
    assert (not fails) is ok, fails
    assert diffs["vih"] == pytest.approx(dv)


@pytest.mark.parametrize("rel, ok", [(0.009, True), (0.011, False)])
def test_agreement_around_its_gain_tolerance(rel, ok):
    fails, _ = noise.compare(figures(gain_at_0=1.54 * (1 + rel)), figures())
    assert (not fails) is ok, fails


def test_agreement_catches_a_factor_of_two():
    f = figures()
    half = dict(f, nm=f["nm"] / 2, nmh=f["nmh"] / 2, nml=f["nml"] / 2)
    fails, _ = noise.compare(half, f)
    assert any(s.startswith("nm ") for s in fails), fails


@pytest.mark.parametrize("bug", ["greatest_for_least", "nmh_for_nml"])
def test_agreement_catches_nmh_for_nml_and_greatest_for_least(bug):
    """On unequal margins (NMH 50, NML 80 mV): NMH and NML swapped, or NM taken
    as the greater, disagree with a bench that has them right."""
    f = figures(vil=-0.20, vih=0.20, vol=-0.28, voh=0.25)
    assert (f["nmh"], f["nml"]) == (pytest.approx(0.05), pytest.approx(0.08))
    if bug == "greatest_for_least":
        bad = dict(f, nm=max(f["nmh"], f["nml"]))
    else:
        bad = dict(f, nmh=f["nml"], nml=f["nmh"])
    fails, _ = noise.compare(bad, f)
    assert fails
    assert not noise.compare(f, f)[0]


@pytest.mark.parametrize("key", list(noise.FIGURES) + ["gain_at_0"])
def test_agreement_with_a_figure_missing_fails(key):
    f = figures()
    fails, _ = noise.compare({k: v for k, v in f.items() if k != key}, f)
    assert fails


def test_check_shares_no_code_with_the_sweep():
    """The independent bench's functions name none of the sweep's helpers, the
    repository's deck header or measuring code."""
    parts = [noise.check_netlist, noise.check_port_order, noise.check_levels, noise.check_deck,
             noise.check_read, noise.check_gain, noise.check_unity, noise._CheckBench,
             noise.unity_bisect, noise.check_margins, noise.check]
    src = "\n".join(inspect.getsource(p) for p in parts)
    for name in ("spice", "simulate", "sweep", "sweep_deck", "input_sources", "common_mode",
                 "swing_middle", "_netlist", "find", "read_sweep", "least_margin", "_interp",
                 "_instance", "_finite", "header", "control", "run_deck", "parse_measures",
                 "check_ports"):
        assert not re.search(rf"(?<![\w.]){name}\b", src), name


# --------------------------------------------------------------- real runs ---

def pex_files(request, corner: str) -> dict:
    """{cell: path} of the extracted netlists at `corner`: the simulation step's
    session fixture (pex_netlists, built from source once a session), or, in a
    patched copy of the code (which has no build folder), the checkout's build
    folder named by IMC_TEST_BUILD."""
    base = os.environ.get("IMC_TEST_BUILD")
    if base:
        return {c: Path(base) / "extract" / c / spice.pex_name(c, corner)
                for c in (noise.BIAS, noise.BUFFER)}
    nl = request.getfixturevalue("pex_netlists")
    return {c: nl[(c, corner)] for c in (noise.BIAS, noise.BUFFER)}


@pytest.fixture(scope="module")
def typ_gate(request, tmp_path_factory):
    nl = pex_files(request, TYP)
    return noise.gate(TYP, "pex", tmp_path_factory.mktemp("nm_typ"), netlists=nl)


FIGURE_KEYS = ("nm_V", "nmh_V", "nml_V", "nm_side", "vil_V", "vih_V", "vol_V", "voh_V",
               "gain_at_0", "gain_greatest")


def test_real_gate_typ_agrees(typ_gate):
    """The extracted X1 at typ: a noise margin above zero, a gain above 1 at
    vi = 0, and the independent bench agreeing."""
    v = typ_gate
    assert (v.gate, v.subject, v.corner) == ("nm", noise.BUFFER, TYP)
    assert v.ok, v.detail
    f = v.figures
    assert all(k in f for k in FIGURE_KEYS), sorted(f)
    assert f["nm_V"] > 0 and f["gain_at_0"] > 1
    assert f["nm_V"] == min(f["nmh_V"], f["nml_V"])
    assert f["vil_V"] < 0 < f["vih_V"] and f["vol_V"] < 0 < f["voh_V"]
    assert f["gain_greatest"] >= f["gain_at_0"]
    for k in noise.FIGURES:
        assert abs(f[f"diff_{k}_V"]) <= noise.TOL_V
        assert f[f"check_{k}_V"] == pytest.approx(f[f"{k}_V"], abs=noise.TOL_V)
    assert f["check_gain_at_0"] == pytest.approx(f["gain_at_0"], rel=noise.TOL_GAIN_REL)
    assert f["points"] == noise.SWEEP_POINTS and f["check_runs"] == noise.CHECK_BISECTIONS + 2


def test_real_sweep_reads_every_point(request, tmp_path):
    vi, vo = noise.sweep(TYP, "pex", tmp_path, netlists=pex_files(request, TYP))
    assert len(vi) == len(vo) == noise.SWEEP_POINTS
    assert vo[0] < 0 < vo[-1]                      # positive unate: outp follows inp


SWEEP_PATCHES = ["noise_sweep_vi_scale.patch", "noise_sweep_common_mode.patch"]


@pytest.mark.parametrize("patch", SWEEP_PATCHES)
def test_patched_sweep_helper_makes_the_check_disagree(request, tmp_path, monkeypatch, patch):
    """A deliberate bug in a helper of the sweep (its vi scaling, its common
    mode), applied to a copy of the code, makes the real gate's agreement with
    the independent bench fail."""
    pex_files(request, TYP)                        # the netlists, built before the copy runs
    monkeypatch.setenv("IMC_TEST_BUILD", str(spec.BUILD))
    rc, tail, out = patching.run_patched(tmp_path, patch, ["test_noise.py"],
                                         "test_real_gate_typ_agrees", plugins=("conftest_sim",))
    assert rc == 1 and "1 failed" in tail and "error" not in tail, out[-3000:]
    assert "independent bench disagrees" in out, out[-3000:]


# -------------------------------------------------------------- must fail ---

def test_garbled_netlist_fails_the_gate(tmp_path):
    bad = CASES / f"{noise.BUFFER}_garbled.spice"
    assert bad.is_file()
    v = noise.gate(TYP, "schematic", tmp_path, netlists={noise.BUFFER: bad})
    assert not v.ok and "sweep could not run" in v.detail and "ngspice" in v.detail, v.detail
    with pytest.raises(FlowError, match="ngspice"):
        noise.check(TYP, "schematic", tmp_path, netlists={noise.BUFFER: bad})


@pytest.mark.parametrize("cell", [noise.BIAS, noise.BUFFER])
def test_missing_netlist_fails_the_gate(tmp_path, cell):
    absent = tmp_path / f"{cell}_absent.spice"
    v = noise.gate(TYP, "schematic", tmp_path, netlists={cell: absent})
    assert not v.ok and "netlist missing" in v.detail, v.detail
    with pytest.raises(FlowError, match="netlist missing"):
        noise.check(TYP, "schematic", tmp_path, netlists={cell: absent})


def test_ports_out_of_order_fail(tmp_path):
    src = spice.netlist(noise.BUFFER, "schematic").read_text()
    bad = tmp_path / "x1_ports.spice"
    bad.write_text(src.replace(f".subckt {noise.BUFFER} inp inn", f".subckt {noise.BUFFER} inn inp"))
    assert bad.read_text() != src
    v = noise.gate(TYP, "schematic", tmp_path, netlists={noise.BUFFER: bad})
    assert not v.ok and "spec's order" in v.detail, v.detail
    with pytest.raises(FlowError, match="not the spec data's"):
        noise.check(TYP, "schematic", tmp_path, netlists={noise.BUFFER: bad})


def test_unknown_corner_fails(tmp_path):
    v = noise.gate("nokit_corner", "schematic", tmp_path)
    assert not v.ok and "unknown corner" in v.detail
    with pytest.raises(FlowError, match="unknown corner"):
        noise.check("nokit_corner", "schematic", tmp_path)
