# ==============================================================================
# blocks.py    small-signal models of the filter's blocks
# ==============================================================================
from dataclasses import dataclass, field
from typing import Optional

import numpy as np

from model.law import BOLTZMANN, KELVIN, GmLaw, ModelError, finite, positive


@dataclass(frozen=True)
class Transfer:
    """A gain with a small excess phase, written as a pure delay: A exp(-s tau)."""

    gain: float
    delay: float

    def __call__(self, s):
        return self.gain * np.exp(-s * self.delay)

    @classmethod
    def from_point(cls, value, frequency):
        """Gain and delay that give the complex value at one frequency."""
        value = complex(value)
        if value == 0:
            raise ModelError("a transfer of zero has no phase")
        if abs(np.angle(value)) > np.pi / 2:
            raise ModelError(f"a gain of {value:.4g} has the wrong sign or more than 90 degrees of excess phase")
        return cls(gain=abs(value), delay=-np.angle(value) / (2 * np.pi * frequency))


@dataclass(frozen=True)
class Impedance:
    """R + s L: a regulated terminal whose loop gain falls with frequency."""

    resistance: float
    inductance: float

    def __call__(self, s):
        return self.resistance + s * self.inductance

    @classmethod
    def from_point(cls, value, frequency):
        value = complex(value)
        return cls(resistance=value.real, inductance=value.imag / (2 * np.pi * frequency))


@dataclass(frozen=True)
class Admittance:
    """G + s C."""

    conductance: float
    capacitance: float

    def __call__(self, s):
        return self.conductance + s * self.capacitance

    def __add__(self, other):
        return Admittance(self.conductance + other.conductance, self.capacitance + other.capacitance)


NONE = Admittance(0.0, 0.0)


# ---- OTA -------------------------------------------------------------------------

@dataclass(frozen=True)
class Ota:
    """Degenerated OTA: I_o = Gm(I_B) exp(-s tau) (V_inp - V_inn) at each output.

    noise is the input-referred voltage density at the nominal bias, so that
    every output of an ota2 carries it coherently. The current into inn is
    vg_load V_inn + vg_coupling V_inp: inn sits on V_VG.
    """

    units: int
    law: GmLaw
    delay: float
    input_cap: float
    output: Admittance
    noise: float
    vg_coupling: Admittance = NONE
    vg_load: Admittance = NONE
    second: Optional[Transfer] = None
    output2: Optional[Admittance] = None

    def gm(self, current_per_unit):
        return self.units * self.law.gm(current_per_unit)

    def transconductance(self, s, current_per_unit):
        return self.gm(current_per_unit) * np.exp(-s * self.delay)

    def second_output(self, s, current_per_unit):
        if self.second is None:
            raise ModelError(f"the {self.units}-unit OTA has one output")
        return self.transconductance(s, current_per_unit) * self.second(s)


# ---- current cells ------------------------------------------------------------------

@dataclass(frozen=True)
class InputCell:
    """cdi, cdin or conveyor: I_z = alpha_p I_p - alpha_n I_n, terminals at R + sL.

    A conveyor has only p. noise is an equivalent current at p, so that z and
    zc carry it coherently.
    """

    to_z: dict
    terminals: dict
    z_out: Admittance
    noise: float
    to_zc: dict = field(default_factory=dict)
    zc_out: Admittance = NONE
    vg_load: Admittance = NONE

    def __post_init__(self):
        if "p" not in self.to_z or "p" not in self.terminals:
            raise ModelError("an input cell needs at least its p terminal")

    def gain(self, terminal, s, copy=False):
        gains = self.to_zc if copy else self.to_z
        if terminal not in gains:
            raise ModelError(f"the cell has no {terminal} to {'zc' if copy else 'z'} gain")
        return gains[terminal](s)

    def input_impedance(self, terminal, s):
        return self.terminals[terminal](s)

    @property
    def rz(self):
        return 1 / positive("z output conductance", self.z_out.conductance)


@dataclass(frozen=True)
class Follower:
    """cfollow: I_out = kappa I_in, input at R + sL."""

    gain: Transfer
    terminal: Impedance
    output: Admittance
    noise: float
    vg_load: Admittance = NONE


# ---- passive nodes --------------------------------------------------------------------

@dataclass(frozen=True)
class Integrator:
    """Grounded MIM behind its lead resistor, with the node's other capacitance."""

    capacitance: float
    lead: float
    wire: float

    def __post_init__(self):
        positive("integrating capacitance", self.capacitance)
        finite("lead resistance", self.lead)
        finite("wire capacitance", self.wire)

    def admittance(self, s):
        return s * self.capacitance / (1 + s * self.lead * self.capacitance) + s * self.wire


def coupling(terminal_impedance, node_admittance):
    """Share of a current source's output that enters a regulated terminal.

    The terminal's R + sL against the node's capacitance gives the
    x-terminal's parasitic pair of poles.
    """
    return 1 / (1 + terminal_impedance * node_admittance)


def thermal_current(resistance, temp):
    """Thermal noise current density of a resistor, in A/rtHz."""
    return np.sqrt(4 * BOLTZMANN * (temp + KELVIN) / positive("resistance", resistance))
