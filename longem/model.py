import functools
from dataclasses import dataclass

import numpy as np
import sympy

from .network import GROUND, Network
from .params import ParamError


class ModelError(ParamError):
    pass


# SYMBOLS
S = sympy.Symbol("s")
U = sympy.Symbol("u", positive=True)    # sqrt(I2)

BETA1, BETA2 = sympy.symbols("beta1 beta2", positive=True)
KN, KP, K = sympy.symbols("K_N K_P K", positive=True)
RS = sympy.Symbol("R_S", positive=True)

GM2A, GM2B, GM3, GM3A, GM3B = sympy.symbols("g_m2A g_m2B g_m3 g_m3A g_m3B", positive=True)
C1, C2, CP, RB = sympy.symbols("C_1 C_2 C_P R_B", positive=True)
VI = sympy.Symbol("v_i", positive=True)

GM, GME, GO, GD = sympy.symbols("G_m g_me g_o g_d", positive=True)
CG, CD, CC, RZ = sympy.symbols("C_g C_d C_C R_Z", positive=True)
IT = sympy.Symbol("i_t", positive=True)
TAN_MARGIN = sympy.Symbol("t_PM", positive=True)    # tan(90 deg - PM)

# START-UP LIMITS
SENSED_ON_OVERDRIVE = 0.2     # V above VTN with VBN at 0 V
SENSED_OFF_UNDERDRIVE = 0.1   # V below VTN in the running core


def _same(first, second):
    difference = sympy.simplify(first - second)
    if difference == 0:
        return True

    # simplify leaves the square root of a perfect square such as
    # sqrt(Cd^2 + 2 Cd Cg + Cg^2) alone, and a deep factoring takes it out.
    return sympy.simplify(sympy.factor(difference, deep=True)) == 0


def _same_roots(found, expected):
    if len(found) != len(expected):
        return False
    left = list(found)
    for root in expected:
        match = next((index for index, other in enumerate(left) if _same(other, root)), None)
        if match is None:
            return False
        left.pop(match)
    return True


# DC LOOP
@dataclass(frozen=True)
class DcLoop:
    equation: sympy.Expr       # VGS1 - VGS2 - I2 RS, in u = sqrt(I2)
    degenerate: sympy.Expr     # the zero root
    sqrt_i2: sympy.Expr        # the other root
    i2: sympy.Expr
    gm1: sympy.Expr
    i2_general: sympy.Expr     # in K, beta2 and RS
    gm1_rs_ours: sympy.Expr    # in K, with KN = 1


@functools.cache
def dc_loop():
    i2 = U**2
    i1 = KP * i2
    overdrive1 = sympy.sqrt(2 * i1 / BETA1)
    overdrive2 = sympy.sqrt(2 * i2 / (KN * BETA1))
    equation = overdrive1 - (overdrive2 + i2 * RS)

    # With u positive the square roots come out as multiples of u. The equation
    # is then solved in an unrestricted symbol, so that the zero root is kept.
    free = sympy.Symbol("x")
    roots = sympy.solve(equation.subs(U, free), free)
    degenerate = [root for root in roots if root == 0]
    running = [root for root in roots if root != 0]
    if len(degenerate) != 1 or len(running) != 1:
        raise ModelError(f"the DC loop has roots {roots}, not zero and one other")
    sqrt_i2 = running[0]

    gm1 = sympy.sqrt(2 * BETA1 * KP) * sqrt_i2
    general = {BETA1: BETA2 / KN, KP: K / KN}
    i2_general = sympy.simplify((sqrt_i2**2).subs(general))
    gm1_rs_ours = sympy.simplify((gm1 * RS).subs({KN: 1, KP: K}))
    return DcLoop(equation, degenerate[0], sqrt_i2, sqrt_i2**2, gm1, i2_general, gm1_rs_ours)


def _prove_dc_loop_general():
    loop = dc_loop()
    expected = 2 * (sympy.sqrt(K) - 1)**2 / (BETA2 * RS**2)

    # The root is compared as well as its square, because a loop of the wrong
    # sign gives the same I2 with sqrt(I2) negative for K > 1.
    sqrt_i2 = loop.sqrt_i2.subs({BETA1: BETA2 / KN, KP: K / KN})
    return (_same(loop.i2_general, expected)
            and _same(sqrt_i2, sympy.sqrt(2 / BETA2) * (sympy.sqrt(K) - 1) / RS)
            and loop.i2_general.free_symbols == {K, BETA2, RS})


def _prove_dc_loop_notes():
    loop = dc_loop()
    notes = {KP: 1, KN: K}
    current = 2 / (BETA1 * RS**2) * (1 - 1 / sympy.sqrt(K))**2
    gm1 = 2 * (1 - 1 / sympy.sqrt(K)) / RS
    return _same(loop.i2.subs(notes), current) and _same(loop.gm1.subs(notes), gm1)


def _prove_dc_loop_ours():
    loop = dc_loop()
    return (_same(loop.gm1_rs_ours, 2 * sympy.sqrt(K) * (sympy.sqrt(K) - 1))
            and loop.gm1_rs_ours.free_symbols == {K})


# PLAIN LOOP
@dataclass(frozen=True)
class PlainLoop:
    transfer_ratioed: sympy.Expr   # Vo/Vi with gm3A and gm3B
    transfer: sympy.Expr           # Vo/Vi with gm3A = gm3B = gm3
    zeros: tuple
    poles: tuple
    dc_gain: sympy.Expr


def plain_network(gm3a, gm3b):
    network = Network()
    network.voltage_source("vi", "vi", GROUND, VI)
    network.mos("vo", "vo", GROUND, GROUND, gm3a, 0)    # M3A
    network.capacitor("vo", GROUND, C1)
    network.mos("x", "vi", GROUND, GROUND, gm3b, 0)     # M3B
    network.mos("x", "x", GROUND, GROUND, GM2B, 0)      # M2B
    network.capacitor("x", GROUND, C2)
    network.mos("vo", "x", "b", GROUND, GM2A, 0)        # M2A
    network.resistor("b", GROUND, RB)
    network.capacitor("b", GROUND, CP)
    return network


@functools.cache
def plain_loop():
    ratioed = sympy.cancel(plain_network(GM3A, GM3B).solve_symbolic(S)["vo"] / VI)
    transfer = sympy.cancel(plain_network(GM3, GM3).solve_symbolic(S)["vo"] / VI)
    numerator, denominator = sympy.fraction(transfer)
    zeros = tuple(sympy.solve(numerator, S))
    poles = tuple(sympy.solve(denominator, S))
    dc_gain = sympy.simplify(transfer.subs(S, 0))
    return PlainLoop(ratioed, transfer, zeros, poles, dc_gain)


def notes_plain_transfer():
    return ((GM2A / GM2B) * (S * CP * RB + 1)
            / ((S * C1 / GM3 + 1) * (S * C2 / GM2B + 1) * (S * CP * RB + GM2A * RB + 1)))


def _prove_plain_loop_transfer():
    return _same(plain_loop().transfer, notes_plain_transfer())


def _prove_plain_loop_zero():
    return _same_roots(plain_loop().zeros, [-1 / (CP * RB)])


def _prove_plain_loop_poles():
    expected = [-GM3 / C1, -GM2B / C2, -(1 + GM2A * RB) / (CP * RB)]
    return _same_roots(plain_loop().poles, expected)


def _prove_plain_loop_dc_gain():
    return _same(plain_loop().dc_gain, GM2A / (GM2B * (1 + GM2A * RB)))


def _prove_plain_loop_pmos_ratio():
    loop = plain_loop()
    equal = loop.transfer_ratioed.subs({GM3A: GM3, GM3B: GM3})
    scaled = loop.transfer_ratioed.subs(GM3A, GM3) * GM3 / GM3B
    return _same(equal, notes_plain_transfer()) and _same(scaled, notes_plain_transfer())


# C2 INEQUALITY
@dataclass(frozen=True)
class C2Bound:
    plateau: sympy.Expr    # |Vo/Vi| between z1 and p1
    least: sympy.Expr      # C2 must exceed it


@functools.cache
def c2_bound():
    loop = plain_loop()
    (zero,) = loop.zeros
    (dominant,) = [pole for pole in loop.poles if C2 in pole.free_symbols]
    plateau = sympy.simplify(loop.dc_gain * (-dominant) / (-zero))
    (least,) = sympy.solve(plateau - 1, C2)
    if not sympy.diff(plateau, C2).is_negative:
        raise ModelError("the gain plateau does not fall as C2 grows")
    return C2Bound(plateau, sympy.simplify(least))


def _prove_c2_inequality():
    least = c2_bound().least
    return (_same(least, CP * GM2A * RB / (1 + GM2A * RB))
            and _same(sympy.limit(least, RB, sympy.oo), CP))


# REGULATED LOOP
@dataclass(frozen=True)
class RegulatedLoop:
    gain: sympy.Expr           # T(s), the return ratio of the OTA output current
    dc_gain: sympy.Expr
    zero: sympy.Expr
    rz_least: sympy.Expr       # RZ above it keeps the zero in the left half plane
    coefficients: tuple        # a1, a2, a3 of 1 + a1 s + a2 s^2 + a3 s^3
    cc_least: sympy.Expr
    cc_discriminant: sympy.Expr


def regulated_network():
    network = Network()
    network.current_source("it", GROUND, "pg", IT)
    network.conductance("pg", GROUND, GO)
    network.capacitor("pg", GROUND, CG)
    network.vccs("d2", GROUND, "pg", GROUND, GME)    # M4, a rise of pg cuts its current into d2
    network.conductance("d2", GROUND, GD)
    network.capacitor("d2", GROUND, CD)
    network.capacitor("pg", "cz", CC)
    network.resistor("cz", "d2", RZ)
    return network


@functools.cache
def regulated_loop():
    solution = regulated_network().solve_symbolic(S)
    gain = sympy.cancel(-GM * solution["d2"] / IT)
    numerator, denominator = sympy.fraction(gain)
    dc_gain = sympy.simplify(gain.subs(S, 0))

    (zero,) = sympy.solve(numerator, S)
    (rz_least,) = sympy.solve(sympy.fraction(sympy.together(zero))[1], RZ)
    step = sympy.Symbol("delta", positive=True)
    above = sympy.simplify(zero.subs(RZ, rz_least + step))
    below = sympy.simplify(zero.subs(RZ, rz_least / (1 + step)))
    if not (above.is_negative and below.is_positive):
        raise ModelError(f"the zero {zero} does not cross to the left half plane at RZ = {rz_least}")

    terms = sympy.Poly(denominator, S).all_coeffs()[::-1]
    if len(terms) != 4:
        raise ModelError(f"the regulated loop has {len(terms) - 1} poles, not 3")
    coefficients = tuple(sympy.simplify(term / terms[0]) for term in terms[1:])
    a1, a2, _ = coefficients

    # T0 p1 <= p2 tan(90 deg - PM) with p1 = 1/a1 and p2 = a1/a2. Scaled by
    # (go gd)^2 it is a quadratic in CC that opens upwards, and the least CC
    # is its larger root.
    condition = sympy.expand((a1**2 * TAN_MARGIN - dc_gain * a2) * (GO * GD)**2)
    quadratic = sympy.Poly(condition, CC)
    if quadratic.degree() != 2:
        raise ModelError(f"the phase margin condition is of degree {quadratic.degree()} in CC")
    a, b, c = quadratic.all_coeffs()
    discriminant = b**2 - 4 * a * c
    cc_least = (-b + sympy.sqrt(discriminant)) / (2 * a)
    return RegulatedLoop(gain, dc_gain, zero, rz_least, coefficients, cc_least, discriminant)


def miller_cc():
    return GM * (CG + CD) / (GME * TAN_MARGIN)


@functools.cache
def cc_least_ideal():
    """The least CC with go and gd taken to 0 and RZ = 1/gme."""
    least = regulated_loop().cc_least.subs(RZ, 1 / GME)
    return sympy.simplify(sympy.limit(sympy.limit(least, GO, 0), GD, 0))


def _prove_regulated_loop_dc_gain():
    dc_gain = regulated_loop().dc_gain
    return _same(dc_gain, GM * GME / (GO * GD)) and dc_gain.is_positive


def _prove_regulated_loop_zero():
    loop = regulated_loop()
    return _same(loop.zero, GME / (CC * (1 - GME * RZ))) and _same(loop.rz_least, 1 / GME)


def _prove_regulated_loop_coefficients():
    a1, a2, a3 = regulated_loop().coefficients
    scale = GO * GD
    return (_same(a1 * scale, GO * CD + GD * CG + GO * GD * CC * RZ + CC * (GO + GD + GME))
            and _same(a2 * scale, CG * CD + CC * RZ * (GO * CD + GD * CG) + CC * (CG + CD))
            and _same(a3 * scale, CG * CD * CC * RZ))


def _prove_regulated_loop_miller():
    # Without go and gd the bound keeps the CgCd term of a2, so it equals the
    # Miller result only once that exceeds the series capacitance of Cg and Cd.
    # Gm going to infinity is that limit.
    least = cc_least_ideal()
    miller = miller_cc()
    series = CG * CD / (CG + CD)
    closed = miller * (1 + sympy.sqrt(1 + 4 * series / miller)) / 2
    return (_same(least, closed)
            and _same(sympy.limit(least / miller, GM, sympy.oo), 1))


# PROOFS
PROOFS = {
    "dc_loop_general": _prove_dc_loop_general,
    "dc_loop_notes": _prove_dc_loop_notes,
    "dc_loop_ours": _prove_dc_loop_ours,
    "plain_loop_transfer": _prove_plain_loop_transfer,
    "plain_loop_zero": _prove_plain_loop_zero,
    "plain_loop_poles": _prove_plain_loop_poles,
    "plain_loop_dc_gain": _prove_plain_loop_dc_gain,
    "plain_loop_pmos_ratio": _prove_plain_loop_pmos_ratio,
    "c2_inequality": _prove_c2_inequality,
    "regulated_loop_dc_gain": _prove_regulated_loop_dc_gain,
    "regulated_loop_zero": _prove_regulated_loop_zero,
    "regulated_loop_coefficients": _prove_regulated_loop_coefficients,
    "regulated_loop_miller": _prove_regulated_loop_miller,
}


def check(name):
    """True when the proof holds. A proof that cannot be carried out raises ModelError."""
    try:
        return bool(PROOFS[name]())
    except ModelError:
        raise
    except Exception as error:
        raise ModelError(f"{name} could not be carried out ({type(error).__name__}: {error})") from error


def prove():
    held, failed = [], []
    for name in PROOFS:
        try:
            holds = check(name)
        except ModelError as error:
            failed.append(f"{name} ({error})")
            continue
        (held if holds else failed).append(name)
    if failed:
        raise ModelError(f"proofs that do not hold: {', '.join(failed)}")
    return held


# NUMERIC FUNCTIONS
@functools.cache
def _seed_current():
    return sympy.lambdify((K, BETA2, RS), dc_loop().i2_general, "numpy")


@functools.cache
def _gm1_rs():
    return sympy.lambdify((K,), dc_loop().gm1_rs_ours, "numpy")


@functools.cache
def _plain_transfer():
    arguments = (S, GM2A, GM2B, GM3A, GM3B, C1, C2, CP, RB)
    return sympy.lambdify(arguments, plain_loop().transfer_ratioed, "numpy")


@functools.cache
def _cc_least():
    loop = regulated_loop()
    arguments = (GM, GME, GO, GD, CG, CD, RZ, TAN_MARGIN)
    return sympy.lambdify(arguments, (loop.cc_least, loop.cc_discriminant), "numpy")


@functools.cache
def _rz_least():
    return sympy.lambdify((GME,), regulated_loop().rz_least, "numpy")


def _arrays(*values):
    return [np.asarray(value, dtype=float) for value in values]


def seed_current(k, beta2, rs):
    """I2 in A, from K = KN KP, the gain factor of M2 (A/V^2) and RS (ohm)."""
    return _seed_current()(*_arrays(k, beta2, rs))


def gm1_rs(k):
    """gm1 RS of our core, in which M1 and M2 are equal (KN = 1)."""
    return _gm1_rs()(*_arrays(k))


def plain_transfer(frequency, gm2a, gm2b, gm3a, gm3b, c1, c2, cp, rb):
    """Vo/Vi of the plain loop at each frequency (Hz), complex."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return _plain_transfer()(s, *_arrays(gm2a, gm2b, gm3a, gm3b, c1, c2, cp, rb))


def cc_bound(gm, gme, go, gd, cg, cd, rz, phase_margin):
    """The least CC in F for a phase margin in degrees, 0 where any CC meets it."""
    tan_margin = np.tan(np.radians(90.0 - np.asarray(phase_margin, dtype=float)))
    with np.errstate(invalid="ignore"):
        least, discriminant = _cc_least()(*_arrays(gm, gme, go, gd, cg, cd, rz), tan_margin)
    return np.where(discriminant < 0, 0.0, np.maximum(least, 0.0))


def rz_bound(gme):
    """The least RZ in ohm that keeps the zero of the regulated loop in the left half plane."""
    return _rz_least()(*_arrays(gme))


# START-UP MARGINS
def helper_on_margin(vdd, vth1, vth5, vth3):
    """VDD - (VTH1 + VTH5 + |VTH3|) in V, for the notes' start-up helper."""
    return np.asarray(vdd) - (np.asarray(vth1) + np.asarray(vth5) + np.abs(vth3))


def helper_off_margin(vdd, vgs1, vth5, vgs3):
    """(VGS1 + VTH5 + |VGS3|) - VDD in V, so that the helper stays off in the running core."""
    return np.asarray(vgs1) + np.asarray(vth5) + np.abs(vgs3) - np.asarray(vdd)


def sensed_on_margin(su, vtn):
    """su - (VTN + 0.2 V), with su the pull-down gate voltage while VBN is at 0 V."""
    return np.asarray(su) - (np.asarray(vtn) + SENSED_ON_OVERDRIVE)


def sensed_off_margin(su, vtn):
    """(VTN - 0.1 V) - su, with su the pull-down gate voltage in the running core."""
    return np.asarray(vtn) - SENSED_OFF_UNDERDRIVE - np.asarray(su)
