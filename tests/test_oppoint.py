"""The sizing model's parameters from PSP operating points (immuneclock/oppoint.py;
immuneclock library specification, section 5)."""
from __future__ import annotations

import math

import numpy as np
import pytest

from immuneclock import model, oppoint
from immuneclock.spec import FlowError

TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
X1 = {"pair": {"w": 4.0, "l": 0.13, "nf": 2}, "load": {"w": 0.75, "l": 0.13, "nf": 1}}


# ------------------------------------------------------------ parsing ---

def test_parse_every_printed_vector():
    prints = [("a.pair", "gm", "@n.xa_p.nsg13_lv_nmos[gm]"), ("a.node", "vo", "v(a_o)")]
    out = "junk\n@n.xa_p.nsg13_lv_nmos[gm] = 6.1e-04\nv(a_o) = 1.06e+00\n"
    assert oppoint.parse(out, prints, "x") == {"a.pair": {"gm": 6.1e-4}, "a.node": {"vo": 1.06}}


@pytest.mark.parametrize("out", ["v(a_o) = 1.0\n", "@n.xa_p.nsg13_lv_nmos[gm] = nan\nv(a_o) = 1.0\n",
                                 "@n.xa_p.nsg13_lv_nmos[gm] = 1e-3x\nv(a_o) = 1.0\n", ""])
def test_parse_missing_or_garbled_vector_fails(out):
    prints = [("a.pair", "gm", "@n.xa_p.nsg13_lv_nmos[gm]"), ("a.node", "vo", "v(a_o)")]
    with pytest.raises(FlowError):
        oppoint.parse(out, prints, "x")


def test_probe_names_and_sizes_are_checked():
    d = oppoint.Deck(TYP)
    d.stage("a", X1["pair"], X1["load"], 1e-4)
    with pytest.raises(FlowError):
        d.stage("a", X1["pair"], X1["load"], 1e-4)          # a name twice
    with pytest.raises(FlowError):
        d.stage("B", X1["pair"], X1["load"], 1e-4)          # not lower case
    with pytest.raises(FlowError):
        d.stage("c", {"w": 0.2, "l": 0.13, "nf": 2}, X1["load"], 1e-4)   # 0.1 um fingers
    with pytest.raises(FlowError):
        d.stage("e", X1["pair"], X1["load"], 0.0)


# ------------------------------------------------------- junction fit ---

def _cj(phi, m, c0, vr):
    return [c0 / (1 + v / phi) ** m for v in vr]


@pytest.mark.parametrize("phi, m", [(0.7, 0.3), (0.9, 0.5), (0.5, 0.2)])
def test_fit_junction_recovers_phi_and_m(phi, m):
    vr = list(np.linspace(0, 1.2, 7))
    f = oppoint.fit_junction(vr, _cj(phi, m, 1e-15, vr))
    assert f["phi"] == pytest.approx(phi, rel=1e-4)
    assert f["m"] == pytest.approx(m, rel=1e-4)
    assert f["cj0"] == pytest.approx(1e-15, rel=1e-6)
    assert f["fit_rel"] < 1e-6


@pytest.mark.parametrize("cj", [[1e-15, 1e-15], [1e-15, 0.9e-15, -1], [1e-15, 1.1e-15, 1.2e-15],
                                [1e-15, float("nan"), 0.8e-15]])
def test_fit_junction_that_cannot_be_made_fails(cj):
    with pytest.raises(FlowError):
        oppoint.fit_junction(list(np.linspace(0, 1.2, len(cj))), cj)


def test_fit_junction_at_its_bounds_fails():
    vr = list(np.linspace(0, 1.2, 7))
    with pytest.raises(FlowError, match="bounds"):
        oppoint.fit_junction(vr, _cj(0.7, 0.995, 1e-15, vr))      # m past the 0.98 bound


# ------------------------------------------------------- real devices ---

@pytest.fixture(scope="module")
def x1_typ(tmp_path_factory):
    d = {"x1": dict(X1, ib=100e-6)}
    return oppoint.evaluate(TYP, d, tmp_path_factory.mktemp("op"), held=0.25, strike_s=50e-12)["x1"]


def test_real_operating_point_parameters(x1_typ):
    p, f = x1_typ["params"], x1_typ["figures"]
    # C_OX per area from lp_epsrox/lp_tox: the toolchain notes' 15.4 fF/um^2 (NMOS, tt)
    assert p["cox_n"] == pytest.approx(15.4e-3, rel=0.02)
    assert p["weff_n"] == pytest.approx(2 * p["weff_n_finger"])
    assert 0.3 < p["dv"] < 0.4                            # one load at 100 uA
    assert p["rd"] == pytest.approx(p["dv"] / 100e-6)
    assert 1.0 < p["a_bulk_p"] < 1.5
    assert 0.3 < p["junction_n"]["phi"] < 1.5 and 0.05 < p["junction_n"]["m"] < 0.9
    assert f["gain"] == pytest.approx(p["gm"] * p["rd"])
    assert f["nm_V"] == pytest.approx(model.noise_margin(p["dv"], f["gain"]))
    assert f["chain_delay_s"] > f["delay_s"] > 0
    assert 0 < f["kj_n"] < 1 and 0 < f["kj_p"] < 1


def test_real_slow_corner_drops_more_at_the_same_current(tmp_path, x1_typ):
    s = oppoint.evaluate(SLOW, {"x1": dict(X1, ib=50e-6)}, tmp_path, held=0.25, strike_s=50e-12)["x1"]
    assert "figures" in s, s.get("error")
    # at half the current the slow load still drops about as much as typ at 100 uA
    assert 0.5 * x1_typ["params"]["dv"] < s["params"]["dv"] < 1.5 * x1_typ["params"]["dv"]


def test_real_load_that_cannot_carry_the_current_gives_no_figures(tmp_path):
    s = oppoint.evaluate(SLOW, {"x1": dict(X1, ib=400e-6)}, tmp_path, held=0.25, strike_s=50e-12)["x1"]
    assert "error" in s and "figures" not in s
