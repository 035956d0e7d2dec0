#!/usr/bin/env python3
# ==============================================================================================
# rbs_model.py  bitline differential and bit-error model
# ==============================================================================================
"""Bitline differential at SAE and the read's bit-error probability.

The selected cell (storing 0 on the BL side) discharges BL while its C1 is high; the fifteen
unselected cells of the column hold the opposite data, so they pull BLB down and push BL up
through their shut access devices. Both lines start at the precharge level when precharge lets
go. With Q the charge taken from a line and V(Q) the line's charge-voltage curve:

    dQ_BL/dt  = I_read(V_BL, V_C1(t)) - N_u * I_leak_BL
    dQ_BLB/dt = I_sel_BLB(V_BLB, V_C1(t)) + N_u * I_leak_BLB
    dV_dev    = V(Q_BLB) - V(Q_BL)                                   at t_SAE

Lines that move during the read couple into BL and BLB through the extracted wire capacitance:

    dV_cpl    = sum_x dV_x * (C_BLB,x - C_BL,x) / C_line

    dV_SAE    = dV_dev + dV_cpl

The sense latch's nodes follow their bitlines through the pass devices until SAE cuts them off,
with the time constant tau of a pass device into its node, so a line still moving at SAE hands
the latch less than its own split:

    dV_SN/dt  = (V_BL - V_SN) / tau,   dV_SNB/dt = (V_BLB - V_SNB) / tau
    dV_latch  = V_SNB - V_SN + dV_cpl                                at t_SAE

The latch's offset, taken on its own nodes, is normal, N(0, sigma_os), and a bit is read wrong
when the offset exceeds the split that reaches the latch:

    p_bit     = Q(dV_latch / sigma_os)
    p_word    = 1 - (1 - p_bit)^16
    p_macro   = 1 - (1 - p_bit)^256                                  every bit read once
    dV_needed = sigma_os * Q^-1(p_target)
"""
import bisect
import math

WORD_BITS = 16
MACRO_BITS = 256
UNSELECTED_CELLS = 15


# --- tables ----------------------------------------------------------------------------------

def interpolate(xs, ys, x):
    """Linear interpolation on increasing xs, held at the ends."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    hi = bisect.bisect_right(xs, x)
    lo = hi - 1
    w = (x - xs[lo]) / (xs[hi] - xs[lo])
    return ys[lo] + w * (ys[hi] - ys[lo])


class CellTable:
    """Current into a cell from one bitline against (V_BL, V_C1), on a rectangular grid."""

    def __init__(self, v_bl, v_c1, current):
        if len(current) != len(v_c1) or any(len(row) != len(v_bl) for row in current):
            raise ValueError("cell table: current grid does not match its axes")
        for axis, name in ((v_bl, "V_BL"), (v_c1, "V_C1")):
            if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
                raise ValueError(f"cell table: {name} axis must increase")
        self.v_bl, self.v_c1, self.current = list(v_bl), list(v_c1), current

    def __call__(self, v_bl, v_c1):
        rows = self.v_c1
        if v_c1 <= rows[0]:
            return interpolate(self.v_bl, self.current[0], v_bl)
        if v_c1 >= rows[-1]:
            return interpolate(self.v_bl, self.current[-1], v_bl)
        k = bisect.bisect_right(rows, v_c1) - 1
        w = (v_c1 - rows[k]) / (rows[k + 1] - rows[k])
        lower = interpolate(self.v_bl, self.current[k], v_bl)
        upper = interpolate(self.v_bl, self.current[k + 1], v_bl)
        return lower + w * (upper - lower)


class Bitline:
    """Charge-voltage curve of one bitline: charge taken from the precharge level against V."""

    def __init__(self, charge, voltage):
        if len(charge) != len(voltage) or len(charge) < 2:
            raise ValueError("bitline: charge and voltage must pair up, two points at least")
        if any(b <= a for a, b in zip(charge, charge[1:])):
            raise ValueError("bitline: charge must increase")
        if any(b >= a for a, b in zip(voltage, voltage[1:])):
            raise ValueError("bitline: voltage must fall as charge is taken")
        self.charge, self.voltage = list(charge), list(voltage)

    def v(self, q):
        return interpolate(self.charge, self.voltage, q)

    def capacitance(self, v_top, v_bottom):
        """Mean capacitance between two levels (farads)."""
        falling_q = list(reversed(self.charge))
        rising_v = list(reversed(self.voltage))
        dq = interpolate(rising_v, falling_q, v_bottom) - interpolate(rising_v, falling_q, v_top)
        return dq / (v_top - v_bottom)


# --- bitline differential --------------------------------------------------------------------

def develop(cell, cell_blb, bitline, c1_t, c1_v, t_release, t_sae, i_leak_bl, i_leak_blb,
            unselected=UNSELECTED_CELLS, step=1e-12, tau=None):
    """V_BL and V_BLB at t_SAE, by the two line equations (fourth-order Runge-Kutta); with the
    pass devices' time constant tau, also the latch nodes V_SN and V_SNB."""
    if not t_sae > t_release:
        raise ValueError("SAE must come after precharge lets go")
    if tau is not None and not tau > 0:
        raise ValueError("the pass devices' time constant must be positive")

    def rates(t, y):
        q_bl, q_blb, v_sn, v_snb = y
        v_c1 = interpolate(c1_t, c1_v, t)
        v_bl, v_blb = bitline.v(q_bl), bitline.v(q_blb)
        d_bl = cell(v_bl, v_c1) - unselected * i_leak_bl
        d_blb = cell_blb(v_blb, v_c1) + unselected * i_leak_blb
        if tau is None:
            return d_bl, d_blb, 0.0, 0.0
        return d_bl, d_blb, (v_bl - v_sn) / tau, (v_blb - v_snb) / tau

    def ahead(y, k, h):
        return [a + h * b for a, b in zip(y, k)]

    t, y = t_release, [0.0, 0.0, bitline.v(0.0), bitline.v(0.0)]
    while t < t_sae:
        h = min(step, t_sae - t)
        k1 = rates(t, y)
        k2 = rates(t + h / 2, ahead(y, k1, h / 2))
        k3 = rates(t + h / 2, ahead(y, k2, h / 2))
        k4 = rates(t + h, ahead(y, k3, h))
        y = [a + h / 6 * (b1 + 2 * b2 + 2 * b3 + b4) for a, b1, b2, b3, b4 in zip(y, k1, k2, k3, k4)]
        t += h
    if tau is None:
        return bitline.v(y[0]), bitline.v(y[1])
    return bitline.v(y[0]), bitline.v(y[1]), y[2], y[3]


def coupling(aggressors, c_line):
    """Differential that moving neighbours add: aggressors are (C_BL,x, C_BLB,x, dV_x)."""
    return sum(dv * (c_blb - c_bl) for c_bl, c_blb, dv in aggressors) / c_line


# --- bit-error probability -------------------------------------------------------------------

def log_q(x):
    """Natural log of the normal tail Q(x) = P(Z > x), also far beyond double's range."""
    if x < 30:
        return math.log(0.5 * math.erfc(x / math.sqrt(2)))
    return -x * x / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log1p(-1 / x**2 + 3 / x**4)


def q_inverse(p):
    """x with Q(x) = p, for 0 < p < 0.5."""
    if not 0 < p < 0.5:
        raise ValueError("q_inverse: p must lie in (0, 0.5)")
    lo, hi, target = 0.0, 100.0, math.log(p)
    for _ in range(200):
        mid = (lo + hi) / 2
        if log_q(mid) > target:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def log10_any_of(log_p_bit, bits):
    """log10 of 1 - (1 - p)^bits, from ln p, without losing a tiny p to rounding."""
    p = math.exp(log_p_bit)
    if p < 1e-12:
        return (log_p_bit + math.log(bits)) / math.log(10)
    return math.log10(1 - (1 - p) ** bits)


def error_rates(dv_latch, sigma_os):
    """log10 of the bit, word and macro error probabilities of one read, from the split that
    reaches the latch and the latch's offset on its own nodes."""
    if sigma_os <= 0:
        raise ValueError("offset sigma must be positive")
    log_p = log_q(dv_latch / sigma_os)
    return {"bit": log_p / math.log(10),
            "word": log10_any_of(log_p, WORD_BITS),
            "macro": log10_any_of(log_p, MACRO_BITS)}


def dv_needed(sigma_os, p_target=1e-12):
    """Split on the latch nodes at SAE that gives a bit-error probability of p_target."""
    return sigma_os * q_inverse(p_target)
