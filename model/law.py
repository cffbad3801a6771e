# ==============================================================================
# law.py    Gm against bias current and the bank's code law
# ==============================================================================
import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
CODES = range(32)
NOMINAL_CODE = 16


class ModelError(ValueError):
    pass


def finite(name, value):
    """value as a float; anything else than a finite number raises ModelError."""
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"{name} must be finite, not {value!r}")
    return float(value)


def positive(name, value):
    value = finite(name, value)
    if value <= 0:
        raise ModelError(f"{name} must be positive, not {value!r}")
    return value


def thermal_voltage(temp):
    """k T / q in volts at temp in degrees C."""
    return BOLTZMANN * (finite("temperature", temp) + KELVIN) / CHARGE


def ptat(value, temp):
    """A PTAT quantity scaled from 27 C to temp."""
    return value * (temp + KELVIN) / (27 + KELVIN)


# ---- Gm against bias current --------------------------------------------------

def inversion_factor(ic):
    """gm n U_T / I of the EKV interpolation: 1 in weak inversion, 1/sqrt(IC) in strong."""
    return 1 / (0.5 + np.sqrt(0.25 + ic))


@dataclass(frozen=True)
class GmLaw:
    """gm = I / (n U_T) x 1 / (0.5 + sqrt(0.25 + I / I_spec)), per bias unit.

    n lumps the slope factor with the degeneration, so it is an effective
    slope of the whole OTA and not of its input pair alone.
    """

    slope: float
    i_spec: float
    temp: float

    def __post_init__(self):
        positive("slope factor", self.slope)
        positive("specific current", self.i_spec)
        finite("temperature", self.temp)

    def gm(self, current):
        current = np.asarray(current, dtype=float)
        if np.any(current <= 0):
            raise ModelError("bias current must be positive")
        return current / (self.slope * thermal_voltage(self.temp)) * inversion_factor(current / self.i_spec)

    def inversion(self, current):
        return current / self.i_spec


def _intercept(log_gm, currents, i_spec, temp):
    shape = np.log(currents / thermal_voltage(temp) * inversion_factor(currents / i_spec))
    offset = np.mean(log_gm - shape)
    return offset, log_gm - shape - offset


def fit_gm_law(currents, gms, temp):
    """GmLaw and the largest relative residual from a sweep of gm against bias current.

    For a given I_spec the best 1/n is a mean in log space, so only I_spec is
    searched, first on a grid and then by golden section.
    """
    currents = np.asarray([positive("bias current", value) for value in currents])
    gms = np.asarray([positive("transconductance", value) for value in gms])
    if currents.size < 3 or currents.size != gms.size:
        raise ModelError(f"a Gm law needs three or more points, got {currents.size} currents and {gms.size} gm")
    if np.unique(currents).size != currents.size:
        raise ModelError("the bias currents of a Gm sweep must differ")
    log_gm = np.log(gms)

    def cost(log_spec):
        return float(np.sum(_intercept(log_gm, currents, math.exp(log_spec), temp)[1] ** 2))

    grid = np.linspace(math.log(currents.min()) - 9, math.log(currents.max()) + 9, 181)
    best = int(np.argmin([cost(value) for value in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if cost(first) < cost(second):
            high = second
        else:
            low = first
    i_spec = math.exp((low + high) / 2)
    offset, residual = _intercept(log_gm, currents, i_spec, temp)
    law = GmLaw(slope=math.exp(-offset), i_spec=i_spec, temp=temp)
    return law, float(np.max(np.abs(np.expm1(residual))))


# ---- bias bank ------------------------------------------------------------------

def check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 31:
        raise ModelError(f"trim code must be a whole number from 0 to 31, not {code!r}")
    return int(code)


@dataclass(frozen=True)
class BankLaw:
    """I = I_nom (a + b code), with I_nom the current at code 16."""

    i_nom: float
    a: float
    b: float

    def __post_init__(self):
        positive("I_nom", self.i_nom)
        positive("bank step b", self.b)
        finite("bank offset a", self.a)

    def current(self, code):
        return self.i_nom * (self.a + self.b * check_code(code))

    def relative(self, code):
        return self.current(code) / self.i_nom


def fit_bank_law(codes, currents):
    """BankLaw and its largest bend (|residual| / I_nom) from currents at several codes."""
    codes = np.asarray([check_code(code) for code in codes], dtype=float)
    currents = np.asarray([positive("bank current", value) for value in currents])
    if codes.size < 3 or codes.size != currents.size or np.unique(codes).size < 3:
        raise ModelError("a bank law needs three or more distinct codes, each with its current")
    slope, intercept = np.polyfit(codes, currents, 1)
    i_nom = intercept + slope * NOMINAL_CODE
    law = BankLaw(i_nom=float(i_nom), a=float(intercept / i_nom), b=float(slope / i_nom))
    bend = np.max(np.abs(currents - (intercept + slope * codes))) / i_nom
    return law, float(bend)
