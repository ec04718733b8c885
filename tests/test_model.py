"""The sizing model, immuneclock/model.py, on worked values (immuneclock library
specification, section 5: "Unit tests use worked values; a patch that swaps V1
and V2 in Kj, and one that drops the √2 in the noise margin, must each make
them fail").

Where "Modelling of source-coupled logic gates" states a number, the test uses
it, quoting the section. Everywhere else the worked value is derived here step
by step from stated inputs at the paper's equation: each intermediate number
is written as a literal with a comment, each step is checked against the
arithmetic it names, and the model's result is checked against the last
literal. The copy of the paper the project holds lacks its Table I (the 0.35 um
process' parameters) and the printed equation (8), so inputs that are not the
paper's are round numbers chosen for the test, and the tests say so.

The two deliberate bugs of section 5 (tests/patches/model_kj_v1_v2_swapped.patch
and tests/patches/model_nm_no_sqrt2.patch) are applied to a copy of the code,
where the worked-value tests must fail; the same selection run on an
unpatched copy passes.
"""
from __future__ import annotations

import math

import numpy as np
import pytest
from scipy import integrate

import patching
from immuneclock import model
from immuneclock.model import ModelError
from immuneclock.spec import FlowError

REL = 1e-9          # the model against a worked value
STEP = 1e-12        # a written step against the arithmetic it names (literals carry 15 digits)
SQRT2 = math.sqrt(2.0)
AV_ROOT = 1.0 / SQRT2   # below this gain the exact noise margin's root is imaginary

fF = 1e-15
ps = 1e-12


def close(a: float, b: float, rel: float = REL) -> bool:
    return math.isclose(a, b, rel_tol=rel, abs_tol=0.0)


def steps(*pairs: tuple[float, float]) -> None:
    """Each (computed, written) step of a worked value agrees to STEP."""
    for i, (got, written) in enumerate(pairs):
        assert close(got, written, STEP), f"step {i + 1}: {got!r} is not the written {written!r}"


def test_model_error_is_a_flow_error():
    assert issubclass(ModelError, FlowError)


# ------------------------------------------------- section 2.1: R_D, dV, swing

def test_worked_intrinsic_resistance_and_load_resistance():
    """Section 2.1, equation (2): R_int = [mu_eff*C_OX*W/L*(V_DD - |V_T,p|)]^-1;
    then R_D = R_int + R_DS (equation (1) with I_DSAT0/V_SD = 1/R_int, appendix
    A, equation (A4); the copy of the paper prints equation (4) as
    R_int/(1 + R_DS/R_int), which equation (1) does not give, and the model
    follows equation (1)). V_DD = 3.3 V is the paper's (section 2.2); the factor
    mu_eff*C_OX*W/L = 2e-4 A/V^2, |V_T,p| = 0.7 V and R_DS = 150 ohm are chosen
    for the test."""
    k, vdd, vtp, rds = 2e-4, 3.3, 0.7, 150.0
    drive = 2.6                      # V_DD - |V_T,p| = 3.3 - 0.7 V
    k_drive = 5.2e-4                 # 2e-4 A/V^2 * 2.6 V = 5.2e-4 A/V
    r_int = 1923.07692307692         # 1 / 5.2e-4 A/V, ohm
    r_d = 2073.07692307692           # 1923.0769... + 150 ohm
    steps((vdd - vtp, drive), (k * drive, k_drive), (1 / k_drive, r_int), (r_int + rds, r_d))
    assert close(model.intrinsic_resistance(k, drive), r_int)
    assert close(model.load_resistance(r_int, rds), r_d)
    assert close(model.load_resistance(r_int), r_int)          # R_DS defaults to 0


def test_worked_delta_v_and_swing():
    """Section 2.1: dV = R_D*I_B and V_SWING = 2*dV. I_B = 20 uA is the paper's
    (section 2.4's example gate); R_D = 15 kohm is chosen for the test, giving
    a dV inside the paper's 200 to 900 mV (section 2.2)."""
    rd, ib = 15e3, 20e-6
    dv = 0.3                         # 15e3 ohm * 20e-6 A = 0.3 V
    sw = 0.6                         # 2 * 0.3 V
    steps((rd * ib, dv), (2 * dv, sw))
    assert close(model.delta_v(rd, ib), dv)
    assert close(model.swing(rd, ib), sw)


# ------------------------------------------------- section 2.1: g_m and A_V

def test_worked_gm_long_channel_and_gain():
    """Section 2.1: g_m = sqrt(2*mu*C_OX*(W/L)*(I_B/2)) at I_D = I_B/2, and
    A_V = g_m*R_D. I_B = 20 uA (section 2.4); mu_eff*C_OX*W/L = 1.5e-3 A/V^2 and
    R_D = 15 kohm are chosen for the test."""
    k, ib, rd = 1.5e-3, 20e-6, 15e3
    i_d = 1.0e-5                     # I_B/2 = 10 uA
    two_k_id = 3.0e-8                # 2 * 1.5e-3 * 1e-5 = 3e-8 A^2/V^2
    gm = 1.73205080756888e-4         # sqrt(3e-8) S
    av = 2.59807621135332            # 1.732e-4 S * 15e3 ohm
    steps((ib / 2, i_d), (2 * k * i_d, two_k_id), (math.sqrt(two_k_id), gm), (gm * rd, av))
    assert close(model.gm_long_channel(k, ib), gm)
    assert close(model.gain(gm, rd), av)


def test_worked_gain_equals_equation_6():
    """Section 2.1, equation (6): substituting dV = R_D*I_B,
    A_V = dV*sqrt(mu_eff*C_OX*(W/L)/I_B), the same number as g_m*R_D above,
    reached another way."""
    k, ib, rd = 1.5e-3, 20e-6, 15e3
    dv = 0.3                         # 15e3 ohm * 20e-6 A
    ratio = 75.0                     # 1.5e-3 A/V^2 / 20e-6 A = 75 1/V^2
    root = 8.66025403784439          # sqrt(75) 1/V
    av = 2.59807621135332            # 0.3 V * 8.660... 1/V
    steps((rd * ib, dv), (k / ib, ratio), (math.sqrt(ratio), root), (dv * root, av))
    assert close(model.gain(model.gm_long_channel(k, ib), rd), av)
    assert close(model.gain(model.gm_long_channel(k, ib), rd),
                 model.delta_v(rd, ib) * math.sqrt(k / ib))


# ---------------------------------- section 2.1 and appendix B: noise margin

# The exact form, equation (7) / (B5): NM = dV*(1 - sqrt2/A_V*sqrt(1 - 1/(sqrt2*A_V))).
# Per case: dV, A_V, then the steps x = 1/(sqrt2*A_V), inner = 1 - x, root = sqrt(inner),
# lead = sqrt2/A_V, prod = lead*root, and NM = dV*(1 - prod). dV and A_V are chosen for the
# test; A_V = 2 to 7 is the range section 2.2 simulated, 3 is section 2.4's typical value.
NM_EXACT = {
    "av2": (0.3, 2.0,
            0.353553390593274,   # 1/(sqrt2*2)
            0.646446609406726,   # 1 - 0.353553...
            0.804019035475359,   # sqrt(0.646446...)
            0.707106781186548,   # sqrt2/2
            0.568527312187694,   # 0.707106... * 0.804019...
            0.129441806343692),  # 0.3 * (1 - 0.568527...) = 0.3 * 0.431472687812306
    "av3": (0.3, 3.0,
            0.235702260395516,   # 1/(sqrt2*3)
            0.764297739604484,   # 1 - 0.235702...
            0.874241236504252,   # sqrt(0.764297...)
            0.471404520791032,   # sqrt2/3
            0.412121271150046,   # 0.471404... * 0.874241...
            0.176363618654986),  # 0.3 * 0.587878728849954
    "av4": (0.3, 4.0,
            0.176776695296637,   # 1/(sqrt2*4)
            0.823223304703363,   # 1 - 0.176776...
            0.907316540521203,   # sqrt(0.823223...)
            0.353553390593274,   # sqrt2/4
            0.320784839242631,   # 0.353553... * 0.907316...
            0.203764548227211),  # 0.3 * 0.679215160757369
    "av5": (0.3, 5.0,
            0.141421356237310,   # 1/(sqrt2*5)
            0.858578643762690,   # 1 - 0.141421...
            0.926595188721963,   # sqrt(0.858578...)
            0.282842712474619,   # sqrt2/5
            0.262080696544052,   # 0.282842... * 0.926595...
            0.221375791036785),  # 0.3 * 0.737919303455948
    "av7_dv0p2": (0.2, 7.0,
                  0.101015254455221,   # 1/(sqrt2*7)
                  0.898984745544779,   # 1 - 0.101015...
                  0.948148060982450,   # sqrt(0.898984...)
                  0.202030508910442,   # sqrt2/7
                  0.191554835282733,   # 0.202030... * 0.948148...
                  0.161689032943453),  # 0.2 * 0.808445164717267
    "av1": (0.3, 1.0,
            0.707106781186548,   # 1/sqrt2
            0.292893218813452,   # 1 - 0.707106...
            0.541196100146197,   # sqrt(0.292893...)
            1.41421356237310,    # sqrt2/1
            0.765366864730180,   # 1.414213... * 0.541196...
            0.0703899405809461),  # 0.3 * 0.23463313526982
    # just above the least gain, A_V = (1 + 1e-9)/sqrt2: the root nearly vanishes
    "av_root_plus_1e-9": (0.3, (1 + 1e-9) * AV_ROOT,
                          0.999999999,            # 1/(1 + 1e-9), to 1e-18
                          9.99999999e-10,         # 1 - 0.999999999
                          3.16227765858724e-5,    # sqrt(9.99999999e-10)
                          1.999999998,            # sqrt2 * sqrt2/(1 + 1e-9)
                          6.32455531084993e-5,    # 1.999999998 * 3.162277...e-5
                          0.299981026334067),     # 0.3 * (1 - 6.324555...e-5)
}


@pytest.mark.parametrize("case", sorted(NM_EXACT))
def test_worked_noise_margin_exact(case):
    dv, av, x, inner, root, lead, prod, nm = NM_EXACT[case]
    # In floats, 1 - x keeps only about 7 digits as x nears 1 (the near-root case,
    # x = 0.999999999), so that one step is checked to 1e-6 there.
    steps((1 / (SQRT2 * av), x), (math.sqrt(inner), root), (SQRT2 / av, lead),
          (lead * root, prod), (dv * (1 - prod), nm))
    assert close(1 - x, inner, 1e-6 if x > 0.99 else STEP)
    assert close(model.noise_margin(dv, av), nm)


def test_noise_margin_exact_where_the_root_vanishes():
    """At A_V = 1/sqrt2 the exact form's root is zero and NM = dV (equation
    (B5)): the least gain at which the root is real."""
    assert 1.0 - 1.0 / (SQRT2 * AV_ROOT) == 0.0      # the float 1/sqrt2 makes the root exactly 0
    assert close(model.noise_margin(0.3, AV_ROOT), 0.3)


def test_noise_margin_exact_gain_limit():
    """The exact noise margin's root is imaginary below A_V = 1/sqrt2: just past
    the limit it raises, just inside it gives the worked value above."""
    with pytest.raises(ModelError, match="1/sqrt"):
        model.noise_margin(0.3, (1 - 1e-9) * AV_ROOT)
    assert close(model.noise_margin(0.3, (1 + 1e-9) * AV_ROOT), NM_EXACT["av_root_plus_1e-9"][-1])


def test_noise_margin_exact_least_value():
    """The exact form's least value, derived here: with x = 1/(sqrt2*A_V),
    NM/dV = 1 - 2*x*sqrt(1 - x); d/dx [x*sqrt(1 - x)] = 0 at x = 2/3, i.e.
    A_V = 3/(2*sqrt2), where NM = dV*(1 - (4/3)*sqrt(1/3)) = dV*(1 - 4/(3*sqrt3))."""
    av = 1.06066017177982            # 3/(2*sqrt2)
    x = 0.666666666666667            # 1/(sqrt2*1.06066...) = 2/3
    depth = 0.769800358919501        # 2*(2/3)*sqrt(1/3) = 4/(3*sqrt3)
    nm = 0.0690598923241497          # 0.3 * (1 - 0.769800...) = 0.3 * 0.230199641080499
    steps((3 / (2 * SQRT2), av), (1 / (SQRT2 * av), x), (2 * x * math.sqrt(1 - x), depth),
          (0.3 * (1 - depth), nm))
    assert close(model.noise_margin(0.3, av), nm)
    for a in (av * (1 - 1e-3), av * (1 + 1e-3)):        # a least value: greater on both sides
        assert model.noise_margin(0.3, a) > nm


# The approximate form, equation (7) / (B5): NM ~ dV*(1 - sqrt2/A_V). Per case: dV, A_V,
# lead = sqrt2/A_V, 1 - lead, NM.
NM_APPROX = {
    "av2": (0.3, 2.0, 0.707106781186548, 0.292893218813452, 0.0878679656440357),
    "av3": (0.3, 3.0, 0.471404520791032, 0.528595479208968, 0.158578643762690),
    "av4": (0.3, 4.0, 0.353553390593274, 0.646446609406726, 0.193933982822018),
    "av5": (0.3, 5.0, 0.282842712474619, 0.717157287525381, 0.215147186257614),
    "av7_dv0p2": (0.2, 7.0, 0.202030508910442, 0.797969491089558, 0.159593898217912),
    "av10": (0.3, 10.0, 0.141421356237310, 0.858578643762690, 0.257573593128807),
}


@pytest.mark.parametrize("case", sorted(NM_APPROX))
def test_worked_noise_margin_approx(case):
    dv, av, lead, one_minus, nm = NM_APPROX[case]
    steps((SQRT2 / av, lead), (1 - lead, one_minus), (dv * one_minus, nm))
    assert close(model.noise_margin_approx(dv, av), nm)


def test_noise_margin_approx_meets_exact_for_large_gain():
    """Appendix B: the approximate form assumes A_V >> 1/sqrt2. Derived here:
    with x = 1/(sqrt2*A_V), (exact - approx)/dV = 2x*(1 - sqrt(1 - x)) =
    x^2 + x^3/4 + ..., so (exact - approx)*2*A_V^2/dV = 1 + x/4 + ... -> 1."""
    for av in (100.0, 1000.0):
        x = 1 / (SQRT2 * av)
        gap = model.noise_margin(0.3, av) - model.noise_margin_approx(0.3, av)
        assert close(gap * 2 * av ** 2 / 0.3, 1 + x / 4, 1e-4), av


def test_noise_margin_approx_gain_limit():
    """The approximate form needs A_V > 0 only: 0 and just below raise; just
    above gives the formula's number, dV*(1 - sqrt2/A_V) (outside the range
    A_V >> 1/sqrt2 the form is meant for, and not clipped)."""
    for av in (0.0, -1e-30):
        with pytest.raises(ModelError):
            model.noise_margin_approx(0.3, av)
    assert close(model.noise_margin_approx(0.3, 1e-30), 0.3 * (1 - SQRT2 * 1e30))


def test_noise_margin_proportional_to_the_swing():
    """Section 2.1: "By inspection of Equation (7), the noise margin of an SCL
    gate is proportional to the logic swing". The same sentence goes on "and
    roughly equal to it if A_V is in the order of 4-5"; that is no number to
    test against (at A_V = 4 and 5 equation (7) gives 0.679 and 0.738 of dV,
    the worked values above), so no test judges it."""
    for av in (2.0, 4.0, 5.0):
        for f in (model.noise_margin, model.noise_margin_approx):
            assert close(f(0.6, av), 2 * f(0.3, av))
            assert close(f(0.9, av) / 0.9, f(0.2, av) / 0.2)


# -------------------------------------------- section 2.3: the junction factor

# K_j = phi^m/(V2 - V1) * [(phi - V1)^(1-m)/(1-m) - (phi - V2)^(1-m)/(1-m)], section 2.3.
# Per case: phi, m, V1, V2, then e = 1 - m, phi^m, (phi - V1)^e/e, (phi - V2)^e/e, the
# bracket, bracket/(V2 - V1), K_j. All chosen for the test; reverse bias (V1 < V2 <= 0)
# and a swing into forward bias.
KJ = {
    "phi0p8_m0p5_reverse": (0.8, 0.5, -1.2, 0.0,
                            0.5,                  # 1 - 0.5
                            0.894427190999916,    # 0.8^0.5
                            2.82842712474619,     # 2.0^0.5 / 0.5
                            1.78885438199983,     # 0.8^0.5 / 0.5
                            1.03957274274636,     # 2.828427... - 1.788854...
                            0.866310618955299,    # 1.039572... / 1.2
                            0.774851773445586),   # 0.894427... * 0.866310...
    "phi0p9_m1_3_deep_reverse": (0.9, 1 / 3, -3.3, -2.5,
                                 0.666666666666667,   # 1 - 1/3
                                 0.965489384605630,   # 0.9^(1/3)
                                 3.90472799371889,    # 4.2^(2/3) / (2/3) = 2.60315199581259 * 1.5
                                 3.39164615798406,    # 3.4^(2/3) / (2/3) = 2.26109743865604 * 1.5
                                 0.513081835734826,   # 3.904727... - 3.391646...
                                 0.641352294668532,   # 0.513081... / 0.8
                                 0.619218832294929),  # 0.965489... * 0.641352...
    "phi1_m0p25_into_forward": (1.0, 0.25, -1.0, 0.5,
                                0.75,                 # 1 - 0.25
                                1.0,                  # 1.0^0.25
                                2.24239044067657,     # 2.0^0.75 / 0.75 = 1.68179283050743 / 0.75
                                0.792804743335147,    # 0.5^0.75 / 0.75 = 0.594603557501361 / 0.75
                                1.44958569734142,     # 2.242390... - 0.792804...
                                0.966390464894283,    # 1.449585... / 1.5
                                0.966390464894283),   # 1.0 * 0.966390...
    "phi0p7_m0p4_forward": (0.7, 0.4, -0.2, 0.3,
                            0.6,                  # 1 - 0.4
                            0.867040164381123,    # 0.7^0.4
                            1.56456732226595,     # 0.9^0.6 / 0.6 = 0.938740393359569 / 0.6
                            0.961799937271476,    # 0.4^0.6 / 0.6 = 0.577079962362885 / 0.6
                            0.602767384994473,    # 1.564567... - 0.961799...
                            1.20553476998895,     # 0.602767... / 0.5
                            1.04524706513838),    # 0.867040... * 1.205534...
}


@pytest.mark.parametrize("case", sorted(KJ))
def test_worked_kj(case):
    phi, m, v1, v2, e, pm, a, b, bracket, per_volt, k = KJ[case]
    steps((1 - m, e), (phi ** m, pm), ((phi - v1) ** e / e, a), ((phi - v2) ** e / e, b),
          (a - b, bracket), (bracket / (v2 - v1), per_volt), (pm * per_volt, k))
    assert close(model.kj(phi, m, v1, v2), k)


def _average_c_over_c0(phi: float, m: float, v1: float, v2: float) -> float:
    """The average of C(V)/C0 = (1 - V/phi)^-m over [V1, V2] by numerical
    quadrature, an independent derivation of K_j (no closed form used)."""
    val, err = integrate.quad(lambda v: (1.0 - v / phi) ** (-m), v1, v2,
                              epsabs=0.0, epsrel=1e-13, limit=200)
    assert err <= 1e-12 * abs(val), (val, err)
    return val / (v2 - v1)


KJ_QUAD = [KJ[c][:4] for c in sorted(KJ)] + [
    (0.75, 0.33, -1.2, -0.4), (0.6, 0.5, -3.0, 0.0), (0.8, 0.1, -0.5, 0.5),
    (0.8, 0.9, -1.0, 0.7), (0.8, 0.5, -1.2, 0.75), (1.1, 0.45, 0.0, 0.9),
]


@pytest.mark.parametrize("phi,m,v1,v2", KJ_QUAD)
def test_kj_is_the_average_of_c_over_c0_by_quad(phi, m, v1, v2):
    """Section 2.3: K_j turns the zero-bias capacitance into its value
    averaged over the swing V1..V2 (the closed form against quad)."""
    assert close(model.kj(phi, m, v1, v2), _average_c_over_c0(phi, m, v1, v2))


def test_kj_below_one_in_reverse_above_one_forward():
    """A reverse-biased junction (V1 < V2 <= 0) has less capacitance than at
    zero bias (K_j < 1); one swung wholly into forward bias has more."""
    assert 0 < model.kj(0.8, 0.5, -1.2, 0.0) < 1
    assert 0 < model.kj(0.8, 0.5, -3.3, -0.1) < 1
    assert model.kj(0.8, 0.5, 0.1, 0.5) > 1


def test_kj_least_and_greatest_voltage_both_orders():
    """V1 is the least and V2 the greatest direct voltage: on unequal inputs
    the right order gives the worked value, the swapped order raises."""
    phi, m, v1, v2 = KJ["phi0p8_m0p5_reverse"][:4]
    assert close(model.kj(phi, m, v1, v2), KJ["phi0p8_m0p5_reverse"][-1])
    with pytest.raises(ModelError, match="least"):
        model.kj(phi, m, v2, v1)
    with pytest.raises(ModelError, match="least"):
        model.kj(phi, m, -0.5, -0.5)                       # V1 = V2
    with pytest.raises(ModelError, match="least"):
        model.kj(phi, m, -0.5, -0.5 - 1e-9)                # V2 just below V1


def test_kj_narrow_swing_is_the_capacitance_at_its_middle():
    """Just inside V1 < V2: over a swing of 1 uV the average is C(V)/C0 at the
    middle, (1 - V/phi)^-m (to 1e-8: the closed form's bracket, a difference
    of two nearly equal terms, keeps about 9 digits there)."""
    phi, m, vm = 0.8, 0.5, -0.5
    got = model.kj(phi, m, vm - 0.5e-6, vm + 0.5e-6)
    assert close(got, (1 - vm / phi) ** -m, 1e-8)


def test_kj_built_in_potential_limit():
    """A voltage at or past phi raises (for V1 and V2); just below phi passes,
    near the average over [V1, phi]."""
    phi, m = 0.8, 0.5
    for v2 in (phi, phi * (1 + 1e-9), 1.0):
        with pytest.raises(ModelError, match="built-in potential"):
            model.kj(phi, m, -1.2, v2)
    for v1 in (phi, phi * (1 + 1e-9)):
        with pytest.raises(ModelError, match="built-in potential"):
            model.kj(phi, m, v1, v1 + 0.1)
    # Just inside: V2 = phi*(1 - 1e-9). The average over [V1, phi] itself (an integrable
    # end) is phi^m*(phi - V1)^(1-m)/((1-m)*(phi - V1)) = sqrt(0.8)*sqrt(2)/(0.5*2) = sqrt(1.6);
    # stopping 0.8 nV short of phi takes 2*sqrt(0.8e-9)/2.83 ~ 2e-5 of the bracket off it.
    limit = 1.26491106406735         # sqrt(1.6)
    steps((math.sqrt(0.8) * math.sqrt(2.0) / (0.5 * 2.0), limit), (math.sqrt(1.6), limit))
    got = model.kj(phi, m, -1.2, phi * (1 - 1e-9))
    assert got < limit and close(got, limit, 1e-4)


def test_kj_grading_coefficient_limits():
    """m must lie in (0, 1): 0 and 1 and just past them raise; just inside
    passes, near the limits of the closed form at m -> 0 (K_j = 1) and
    m -> 1 (K_j = phi/(V2 - V1) * ln((phi - V1)/(phi - V2)); to 1e-6, as at
    1 - m = 1e-9 the closed form's bracket keeps about 7 digits)."""
    phi, v1, v2 = 0.8, -1.2, 0.0
    for m in (0.0, -1e-9, 1.0, 1.0 + 1e-9, -0.5, 2.0):
        with pytest.raises(ModelError, match="grading coefficient"):
            model.kj(phi, m, v1, v2)
    assert close(model.kj(phi, 1e-9, v1, v2), 1.0, 1e-8)
    m1 = 0.8 / 1.2 * math.log(2.0 / 0.8)     # phi/(V2-V1)*ln((phi-V1)/(phi-V2)) = 0.610840...
    assert close(model.kj(phi, 1 - 1e-9, v1, v2), m1, 1e-6)


# --------------------------------------------- sections 2.3, 2.5: capacitances

A_BULK_MAX_P = 1.34     # appendix A: "for the PMOS transistor in a 0.35-um CMOS process and
                        # V_DD = 3.3 V we get A_bulk,max,p = 1.34"
COX = 4.6e-3            # F/m^2, chosen for the test (the copy of the paper lacks Table I)


def test_worked_cdd():
    """Section 2.3, equation (12): C_dd = 3/4*A_bulk,max*W_eff*L_eff*C_OX, with
    appendix A's A_bulk,max,p = 1.34 and section 2.4's load (W/L)_p = 0.6/0.7 um."""
    w, l = 0.6e-6, 0.7e-6
    wl = 4.2e-13                     # 0.6e-6 m * 0.7e-6 m
    wlc = 1.932e-15                  # 4.2e-13 m^2 * 4.6e-3 F/m^2
    a = 2.58888e-15                  # 1.34 * 1.932e-15 F
    c = 1.94166e-15                  # 0.75 * 2.58888e-15 F
    steps((w * l, wl), (wl * COX, wlc), (A_BULK_MAX_P * wlc, a), (0.75 * a, c))
    assert close(model.cdd(A_BULK_MAX_P, w, l, COX), c)


def test_worked_c_input():
    """Section 2.5, equation (13): C_input = 2/3*W_eff*L_eff*C_OX, with section
    2.4's pair (W/L)_n = 8/0.3 um."""
    w, l = 8e-6, 0.3e-6
    wl = 2.4e-12                     # 8e-6 m * 0.3e-6 m
    wlc = 1.104e-14                  # 2.4e-12 m^2 * 4.6e-3 F/m^2
    c = 7.36e-15                     # 2/3 * 1.104e-14 F
    steps((w * l, wl), (wl * COX, wlc), (2 / 3 * wlc, c))
    assert close(model.c_input(w, l, COX), c)


# ------------------------------------------ section 2.3: the step-input delay

# The half circuit of Figure 3, chosen for the test: R_D = 15 kohm, C_gd,n = 0.8 fF,
# C_db,n = 1.5 fF, C_gd,p = 1.9 fF, C_db,p = 1.1 fF; C_L = 50 fF is one of the paper's
# loads (section 2.4).
RD = 15e3
CGD_N, CDB_N, CGD_P, CDB_P, CL = 0.8 * fF, 1.5 * fF, 1.9 * fF, 1.1 * fF, 50 * fF


def test_step_delay_factor_is_the_papers():
    """Section 2.3: "the resulting delay is 0.69 tau, if a step input waveform
    is applied"; 0.69 is ln 2 (the 50 % point of a first-order step response)
    to two places."""
    assert model.STEP_DELAY == 0.69
    assert round(math.log(2.0), 2) == 0.69


def test_worked_delay():
    """Section 2.3: tau by open-circuit time constants of Figure 3 with an ideal
    step input (every capacitor sees R_D), tau_PD,SCL = 0.69*tau."""
    c = 5.53e-14                     # 0.8 + 1.5 + 1.9 + 1.1 + 50 fF = 55.3 fF
    t = 8.295e-10                    # 15e3 ohm * 55.3e-15 F
    d = 5.72355e-10                  # 0.69 * 829.5 ps
    steps((CGD_N + CDB_N + CGD_P + CDB_P + CL, c), (RD * c, t), (0.69 * t, d))
    assert close(model.output_capacitance(CGD_N, CDB_N, CGD_P, CDB_P, CL), c)
    assert close(model.tau(RD, c), t)
    assert close(model.delay(RD, CGD_N, CDB_N, CGD_P, CDB_P, CL), d)


def _octc_resistance_gate_drain(rs: float, rl: float, gm: float) -> float:
    """The resistance a capacitor from gate to drain sees, by nodal analysis
    of the linear stage (gate to ground through rs, a g_m*v_gs source from
    drain to ground, drain to ground through rl), a test current i_t driven
    into the gate and out of the drain: solves G*v = i for (v_g, v_d)."""
    g = np.array([[1 / rs, 0.0],
                  [gm, 1 / rl]])
    v = np.linalg.solve(g, np.array([1.0, -1.0]))     # i_t = 1 A
    return float(v[0] - v[1])


def test_worked_chain_delay_miller():
    """The project's extension (chain_delay's docstring): each stage's input
    driven through the previous R_D, so the next gate's C_gd counts
    (1 + A_V) times; A_V = 3 is section 2.4's typical gain, C_gs,next = 7.36 fF
    is test_worked_c_input's, C_wire = 2 fF is chosen for the test."""
    av, cgs_next, cgd_next, cw = 3.0, 7.36 * fF, CGD_N, 2 * fF
    miller = 3.2e-15                 # (1 + 3) * 0.8 fF
    c = 1.786e-14                    # 7.36 + 3.2 + 0.8 + 1.5 + 1.9 + 1.1 + 2 fF = 17.86 fF
    t = 2.679e-10                    # 15e3 ohm * 17.86e-15 F
    d = 1.84851e-10                  # 0.69 * 267.9 ps
    steps(((1 + av) * cgd_next, miller), (cgs_next + miller + CGD_N + CDB_N + CGD_P + CDB_P + cw, c),
          (RD * c, t), (0.69 * t, d))
    assert close(model.chain_delay(RD, av, cgs_next, cgd_next, CGD_N, CDB_N, CGD_P, CDB_P, cw), d)
    # the Miller term is visible: from A_V = 1 to A_V = 3 the delay grows by 0.69*R_D*2*C_gd
    d1 = 1.68291e-10                 # 0.69 * 15e3 * (17.86 - 2*0.8) fF
    grow = 1.656e-11                 # 0.69 * 15e3 ohm * 1.6 fF
    steps((0.69 * RD * (c - 2 * cgd_next), d1), (d - d1, grow))
    assert close(model.chain_delay(RD, 1.0, cgs_next, cgd_next, CGD_N, CDB_N, CGD_P, CDB_P, cw), d1)
    assert close(model.chain_delay(RD, av, cgs_next, cgd_next, CGD_N, CDB_N, CGD_P, CDB_P, cw)
                 - model.chain_delay(RD, 1.0, cgs_next, cgd_next, CGD_N, CDB_N, CGD_P, CDB_P, cw),
                 grow, 1e-8)
    # c_wire defaults to 0
    assert close(model.chain_delay(RD, av, cgs_next, cgd_next, CGD_N, CDB_N, CGD_P, CDB_P),
                 0.69 * RD * (c - cw))


def test_chain_delay_equal_stages_by_nodal_analysis():
    """For equal stages the chain's time constant per stage is the
    open-circuit sum with C_gd seeing R_s + R_L + g_m*R_s*R_L = R_D*(2 + A_V),
    here found by nodal analysis (not by the model's formula), C_gs,next
    seeing R_D (source at AC ground) and the output capacitances R_D."""
    av = 3.0
    r_gd = _octc_resistance_gate_drain(RD, RD, av / RD)
    assert close(r_gd, RD * (2 + av), 1e-12)           # 75 kohm
    cgs, cw = 7.36 * fF, 2 * fF
    expected = 0.69 * (RD * cgs + r_gd * CGD_N + RD * (CDB_N + CGD_P + CDB_P + cw))
    assert close(model.chain_delay(RD, av, cgs, CGD_N, CGD_N, CDB_N, CGD_P, CDB_P, cw), expected)


# ------------------------------------------------- section 3: the follower

def test_follower_gain_papers_number():
    """Section 3's footnote: "for the 0.35-um CMOS process used, we get
    g_mb,buf/g_m,buf ~ 0.13, leading to [the gain of equation (14)] = 0.88"."""
    g = 0.884955752212389            # 1/(1 + 0.13) = 1/1.13
    steps((1 / 1.13, g))
    assert close(model.follower_gain(0.13), g)
    assert round(model.follower_gain(0.13), 2) == 0.88


def test_worked_follower_gain_typical_range():
    """Section 3's footnote: "Typical values of g_mb,buf/g_m,buf range from 0.1
    to 0.2"; equation (14) at the ends, and no body effect gives 1."""
    assert close(model.follower_gain(0.1), 0.909090909090909)     # 1/1.1
    assert close(model.follower_gain(0.2), 0.833333333333333)     # 1/1.2
    assert model.follower_gain(0.0) == 1.0


def test_worked_buffer_delay():
    """Section 3, equation (16):
    tau_PD,buf = 0.69*[R_D*(C_gd,buf + C_gs,buf*r/(1 + r)) + (C_L + C_gs,buf)/g_m,buf],
    r = g_mb/g_m = 0.13 (section 3's footnote), C_L = 50 fF (section 2.4); R_D = 15 kohm,
    C_gd,buf = 0.5 fF, C_gs,buf = 3 fF and g_m,buf = 0.2 mS are chosen for the test."""
    r, cgd, cgs, gm = 0.13, 0.5 * fF, 3 * fF, 2e-4
    f = 0.115044247787611            # 0.13/1.13
    a = 3.45132743362832e-16         # 3 fF * 0.115044...
    b = 8.45132743362832e-16         # + 0.5 fF
    c = 1.26769911504425e-11         # * 15e3 ohm, s
    d = 5.3e-14                      # 50 fF + 3 fF
    e = 2.65e-10                     # 53 fF / 2e-4 S, s
    t = 2.77676991150442e-10         # 12.677 ps + 265 ps
    out = 1.91597123893805e-10       # 0.69 * 277.677 ps
    steps((r / (1 + r), f), (cgs * f, a), (a + cgd, b), (RD * b, c), (CL + cgs, d), (d / gm, e),
          (c + e, t), (0.69 * t, out))
    assert close(model.buffer_delay(RD, cgd, cgs, r, gm, CL), out)
    # section 3: C_gs,buf by the Miller theorem with equation (14) is C_gs,buf*(1 - gain)
    assert close(1 - model.follower_gain(r), f)


def test_worked_buffered_delay():
    """Section 3, equation (15): tau_PD,SCL,buf = tau_PD,SCL (equation (8) with
    C_L = 0; here model.delay with C_L = 0) + tau_PD,buf (equation (16))."""
    c0 = 5.3e-15                     # 0.8 + 1.5 + 1.9 + 1.1 fF, C_L = 0
    gate = 5.4855e-11                # 0.69 * 15e3 ohm * 5.3 fF
    follower = 1.91597123893805e-10  # test_worked_buffer_delay's
    total = 2.46452123893805e-10     # 54.855 ps + 191.597 ps
    steps((CGD_N + CDB_N + CGD_P + CDB_P, c0), (0.69 * RD * c0, gate), (gate + follower, total))
    g = model.delay(RD, CGD_N, CDB_N, CGD_P, CDB_P, 0.0)
    f = model.buffer_delay(RD, 0.5 * fF, 3 * fF, 0.13, 2e-4, CL)
    assert close(g, gate) and close(f, follower)
    got = model.buffered_delay(g, f)
    assert set(got) == {"gate", "follower", "total"}
    assert close(got["gate"], gate) and close(got["follower"], follower)
    assert close(got["total"], total)


# ------------------------------------------------ the project's estimates

def test_worked_toggle_rate():
    """toggle_rate's docstring: f = 1/(4*tau*atanh(held/dV)); tau = 100 ps,
    dV = 0.3 V, held = 0.25 V chosen for the test."""
    t, dv, held = 100 * ps, 0.3, 0.25
    ratio = 0.833333333333333        # 0.25/0.3 = 5/6
    at = 1.19894763639919            # atanh(5/6) = ln(11)/2
    period = 4.79579054559674e-10    # 4 * 100 ps * 1.198947...
    f = 2085161957.12123             # 1 / 479.579 ps, Hz
    steps((held / dv, ratio), (math.atanh(ratio), at), (math.log(11) / 2, at), (4 * t * at, period),
          (1 / period, f))
    assert close(model.toggle_rate(t, dv, held), f)


def test_toggle_rate_settled_amplitude_by_recursion():
    """Independent of the tanh form: a first-order stage of time constant tau
    driven by a square wave of +-dV at the model's rate, stepped half period by
    half period with the exact exponential (y -> u + (y - u)*exp(-T/(2*tau))),
    from rest for 200 half periods (the error shrinks 11-fold each), settles
    to a peak of `held`."""
    t, dv, held = 100 * ps, 0.3, 0.25
    period = 1 / model.toggle_rate(t, dv, held)
    k = math.exp(-period / (2 * t))
    y, u = 0.0, dv
    for _ in range(200):
        y = u + (y - u) * k
        u = -u
    assert close(abs(y), held, 1e-12)


def test_toggle_rate_held_limit_both_orders():
    """held must lie below dV: equal and just past raise, just inside passes;
    held and dV in the swapped order raise."""
    t = 100 * ps
    for held in (0.3, 0.3 * (1 + 1e-9), 0.5):
        with pytest.raises(ModelError, match="held"):
            model.toggle_rate(t, 0.3, held)
    f = model.toggle_rate(t, 0.3, 0.3 * (1 - 1e-9))
    # atanh(1 - 1e-9) = ln((2 - 1e-9)/1e-9)/2 = 10.7190...
    assert close(f, 1 / (4 * t * 0.5 * math.log((2 - 1e-9) / 1e-9)), 1e-6)
    assert model.toggle_rate(t, 0.3, 0.25) > 0
    with pytest.raises(ModelError, match="held"):
        model.toggle_rate(t, 0.25, 0.3)


def test_worked_critical_charge():
    """critical_charge's docstring: C_node*dV + I_B*t_strike; C_node = 10 fF,
    dV = 0.3 V, t_strike = 50 ps chosen for the test, I_B = 20 uA (section 2.4)."""
    q_swing = 3e-15                  # 10 fF * 0.3 V
    q_tail = 1e-15                   # 20e-6 A * 50e-12 s
    q = 4e-15                        # 3 fC + 1 fC
    steps((10 * fF * 0.3, q_swing), (20e-6 * 50 * ps, q_tail), (q_swing + q_tail, q))
    assert close(model.critical_charge(10 * fF, 0.3, 20e-6, 50 * ps), q)
    assert close(model.critical_charge(10 * fF, 0.3, 20e-6, 0.0), q_swing)


# ------------------------------------------------------ invalid inputs

# Per function: valid arguments and each argument's kind. "pos" must be > 0, "nonneg"
# >= 0; the others have limits of their own, their just-inside cases tested elsewhere
# (noise_margin's A_V, noise_margin_approx's A_V, kj's m and voltages, toggle_rate's dV
# and held).
FUNCS = {
    "load_resistance": (model.load_resistance, (2000.0, 150.0), ("pos", "nonneg")),
    "intrinsic_resistance": (model.intrinsic_resistance, (2e-4, 2.6), ("pos", "pos")),
    "delta_v": (model.delta_v, (15e3, 20e-6), ("pos", "pos")),
    "swing": (model.swing, (15e3, 20e-6), ("pos", "pos")),
    "gain": (model.gain, (1.7e-4, 15e3), ("pos", "pos")),
    "gm_long_channel": (model.gm_long_channel, (1.5e-3, 20e-6), ("pos", "pos")),
    "noise_margin": (model.noise_margin, (0.3, 3.0), ("pos", "av")),
    "noise_margin_approx": (model.noise_margin_approx, (0.3, 3.0), ("pos", "av_approx")),
    "kj": (model.kj, (0.8, 0.5, -1.2, 0.0), ("pos", "m", "v", "v")),
    "cdd": (model.cdd, (1.34, 0.6e-6, 0.7e-6, COX), ("pos",) * 4),
    "c_input": (model.c_input, (8e-6, 0.3e-6, COX), ("pos",) * 3),
    "output_capacitance": (model.output_capacitance, (CGD_N, CDB_N, CGD_P, CDB_P, CL),
                           ("nonneg",) * 5),
    "tau": (model.tau, (RD, 55.3 * fF), ("pos", "pos")),
    "delay": (model.delay, (RD, CGD_N, CDB_N, CGD_P, CDB_P, CL), ("pos",) + ("nonneg",) * 5),
    "chain_delay": (model.chain_delay, (RD, 3.0, 7.36 * fF, CGD_N, CGD_N, CDB_N, CGD_P, CDB_P, 2 * fF),
                    ("pos", "pos") + ("nonneg",) * 7),
    "follower_gain": (model.follower_gain, (0.13,), ("nonneg",)),
    "buffer_delay": (model.buffer_delay, (RD, 0.5 * fF, 3 * fF, 0.13, 2e-4, CL),
                     ("pos", "nonneg", "nonneg", "nonneg", "pos", "nonneg")),
    "buffered_delay": (model.buffered_delay, (5.4855e-11, 1.916e-10), ("pos", "pos")),
    "toggle_rate": (model.toggle_rate, (100 * ps, 0.3, 0.25), ("pos", "dv", "pos")),
    "critical_charge": (model.critical_charge, (10 * fF, 0.3, 20e-6, 50 * ps),
                        ("pos", "pos", "pos", "nonneg")),
}

NOT_NUMBERS = [math.nan, math.inf, -math.inf, True, False, None, "1"]
PAST = {"pos": [0.0, -1e-30, -1.0], "nonneg": [-1e-30, -1.0], "av": [0.0, -1.0],
        "av_approx": [0.0, -1e-30, -1.0],
        "m": [0.0, 1.0], "v": [], "dv": [0.0, -1.0]}
INSIDE = {"pos": 1e-30, "nonneg": 0.0}


def _bad_cases():
    for name, (_, args, kinds) in FUNCS.items():
        for i, kind in enumerate(kinds):
            for bad in PAST[kind] + NOT_NUMBERS:
                yield pytest.param(name, i, bad, id=f"{name}-{i}-{bad!r}")


def _inside_cases():
    for name, (_, args, kinds) in FUNCS.items():
        for i, kind in enumerate(kinds):
            if kind in INSIDE:
                yield pytest.param(name, i, id=f"{name}-{i}")


def _positive_finite(x) -> bool:
    vals = list(x.values()) if isinstance(x, dict) else [x]
    return all(isinstance(v, float) and math.isfinite(v) and v > 0 for v in vals)


@pytest.mark.parametrize("name", sorted(FUNCS))
def test_valid_arguments_give_a_positive_number(name):
    f, args, _ = FUNCS[name]
    assert _positive_finite(f(*args))


@pytest.mark.parametrize("name,i,bad", list(_bad_cases()))
def test_invalid_input_raises_model_error(name, i, bad):
    """Past each limit (non-positive where > 0 is needed, negative where >= 0
    is), NaN, +-inf, a bool, None or a string: ModelError, never a number."""
    f, args, _ = FUNCS[name]
    args = list(args)
    args[i] = bad
    with pytest.raises(ModelError):
        f(*args)


@pytest.mark.parametrize("name,i", list(_inside_cases()))
def test_input_just_inside_limit_gives_a_positive_number(name, i):
    """Just inside each limit (1e-30 where > 0 is needed, 0 where >= 0 is):
    a finite positive number, never a zero."""
    f, args, kinds = FUNCS[name]
    args = list(args)
    args[i] = INSIDE[kinds[i]]
    assert _positive_finite(f(*args))


def test_zero_capacitance_delay_raises():
    """A half circuit with no capacitance has no delay to form: ModelError,
    not a zero delay."""
    with pytest.raises(ModelError):
        model.delay(RD, 0.0, 0.0, 0.0, 0.0, 0.0)
    with pytest.raises(ModelError):
        model.chain_delay(RD, 3.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0)


# ------------------------------------------------- the deliberate bugs

# patch -> (the -k selection run on the copy, the tests that must fail there)
PATCHES = {
    "model_kj_v1_v2_swapped.patch": (
        "kj and not patch",
        ["test_worked_kj[", "test_kj_is_the_average_of_c_over_c0_by_quad[",
         "test_kj_below_one_in_reverse_above_one_forward", "test_kj_least_and_greatest_voltage_both_orders",
         "test_kj_narrow_swing_is_the_capacitance_at_its_middle"]),
    "model_nm_no_sqrt2.patch": (
        "noise_margin and not patch",
        ["test_worked_noise_margin_exact[", "test_worked_noise_margin_approx[",
         "test_noise_margin_exact_least_value", "test_noise_margin_approx_meets_exact_for_large_gain"]),
}


@pytest.mark.parametrize("patch", sorted(PATCHES))
def test_patched_model_caught(tmp_path, patch):
    """Section 5's deliberate bugs, each applied to a copy of the code: the
    worked-value tests fail there."""
    select, must_fail = PATCHES[patch]
    rc, tail, out = patching.run_patched(tmp_path, patch, ["test_model.py"], select)
    assert rc == 1 and " failed" in tail and "error" not in tail, out[-3000:]
    for name in must_fail:
        assert f"FAILED tests/test_model.py::{name}" in out, (name, out[-3000:])


@pytest.mark.parametrize("patch", sorted(PATCHES))
def test_unpatched_copy_passes_the_same_selection(tmp_path, monkeypatch, patch):
    """The same copy and run as run_patched with the patching step left out:
    the selection passes, so the failures above are the patch's."""
    select, _ = PATCHES[patch]
    monkeypatch.setattr(patching, "apply", lambda p, root: None)
    rc, tail, out = patching.run_patched(tmp_path, patch, ["test_model.py"], select)
    assert rc == 0 and " passed" in tail and "failed" not in tail and "error" not in tail, out[-3000:]
