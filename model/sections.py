# ==============================================================================
# sections.py    biquad transfer functions, ideal and as built
# ==============================================================================
from dataclasses import dataclass

import numpy as np

from model.law import ModelError

KINDS = ("bp", "hpn", "lpn")


# ---- ideal sections ------------------------------------------------------------------
# "Current-Mode Sixth-Order Elliptic Band-Pass Filter Using MCDTAs", Section 2.2,
# equations (4), (10) and (16), with omega0 = gm/C and Q = gm/gm11.

def band_pass(s, w0, q):
    return -(s * w0 / q) / (s * s + s * w0 / q + w0 * w0)


def high_pass_notch(s, w0, q, wn):
    return (s * s + wn * wn) / (s * s + s * w0 / q + w0 * w0)


def low_pass_notch(s, w0, q, wn):
    """The high-pass share R1/(R1 + R2) equals (w0/wn)^2."""
    return (s * s * (w0 / wn) ** 2 + w0 * w0) / (s * s + s * w0 / q + w0 * w0)


# ---- section as built ------------------------------------------------------------------

@dataclass
class Biquad:
    """Two integrators on the grid s, every term already evaluated there.

    Node equations (currents out of the blocks, into the nodes):
        Y1 V1 = alpha_p I_p - a (g11 V1 + g22 V2 + j_n1) + j_z1
        Y2 V2 = b (g12 V1 + j_p2) + j_z2
    with a = alpha_n T_n1 and b = alpha_p2 T_p2, the cells' current gains
    times the shares of the OTA currents that reach the regulated terminals.
    The Z-copy carries I_zc = alpha_pc I_p - c (g11 V1 + g22 V2 + j_n1),
    c = alpha_nc T_n1. The outputs are
        bp:  I_out = g_out V1
        hpn: I_out = I_zc + g_out V2
        lpn: I_out = g_out V2 + share I_zc
    """

    kind: str
    y1: np.ndarray
    y2: np.ndarray
    g11: np.ndarray
    g12: np.ndarray
    g22: np.ndarray
    g_out: np.ndarray
    alpha_p: np.ndarray
    a: np.ndarray
    b: np.ndarray
    alpha_pc: np.ndarray = 0
    c: np.ndarray = 0
    share: np.ndarray = 0

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ModelError(f"section kind {self.kind!r} is none of {', '.join(KINDS)}")

    def determinant(self):
        return self.y1 * self.y2 + self.a * self.g11 * self.y2 + self.a * self.b * self.g12 * self.g22

    def solve(self, i_p=0, j_n1=0, j_z1=0, j_p2=0, j_z2=0, j_zc=0, j_out=0):
        """V1, V2 and the output current for a current i_p into p and injections at the inner nodes."""
        d = self.determinant()
        v1 = (self.y2 * (self.alpha_p * i_p - self.a * j_n1 + j_z1) - self.a * self.g22 * (self.b * j_p2 + j_z2)) / d
        v2 = (self.b * (self.g12 * v1 + j_p2) + j_z2) / self.y2
        if self.kind == "bp":
            return v1, v2, self.g_out * v1 + j_out
        i_zc = self.alpha_pc * i_p - self.c * (self.g11 * v1 + self.g22 * v2 + j_n1) + j_zc
        if self.kind == "hpn":
            return v1, v2, i_zc + self.g_out * v2 + j_out
        return v1, v2, self.g_out * v2 + self.share * i_zc + j_out

    def transfer(self):
        return self.solve(i_p=1)[2]


def pole(determinant, w_guess):
    """omega0 and Q of the pole pair of a determinant D(s) known on the j omega axis.

    For D = k (s^2 + s w0/Q + w0^2), Re D crosses zero at w0 with slope
    -2 k w0, and Im D there is k w0^2/Q. The crossing is found by bisection
    within a factor of three of w_guess.
    """

    def real(w):
        return float(np.real(determinant(1j * w)))

    low, high = w_guess / 3, w_guess * 3
    if real(low) * real(high) > 0:
        raise ModelError(f"no pole within a factor of three of {w_guess / (2 * np.pi):.4g} Hz")
    for _ in range(100):
        middle = np.sqrt(low * high)
        if real(low) * real(middle) <= 0:
            high = middle
        else:
            low = middle
    w0 = np.sqrt(low * high)
    step = w0 * 1e-5
    slope = (real(w0 + step) - real(w0 - step)) / (2 * step)
    imaginary = float(np.imag(determinant(1j * w0)))
    if imaginary == 0:
        raise ModelError("the pole pair has no damping")
    return w0, abs(w0 * slope / (2 * imaginary))
