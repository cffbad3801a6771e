# ==============================================================================
# cascade.py    the three-section cascade at a corner and a code
# ==============================================================================
import math
from dataclasses import dataclass

import numpy as np

from benches import measure
from model.blocks import coupling, thermal_current
from model.law import NOMINAL_CODE, ModelError, check_code
from model.sections import Biquad, pole

# the whole-filter AC of the transistor benches: 100 points a decade, 0.1 to 10 MHz
GRID = np.logspace(5, 7, 201)
TARGET_FC = 1e6
NOISE_BAND = (0.85e6, 1.18e6)
VG_ITERATIONS = 60
VG_TOLERANCE = 1e-10


@dataclass(frozen=True)
class Section:
    """Roles of one biquad: its cells, OTAs (by role) and nodes."""

    kind: str
    number: int
    f0: float
    q: float
    output_node: str

    def role(self, name):
        return f"s{self.number}_{name}"


# Li's cascade, Table 1; output nodes as named in the analog top
SECTIONS = (
    Section("bp", 1, 1.0e6, 3.939, "s12"),
    Section("hpn", 2, 0.786e6, 8.656, "s23"),
    Section("lpn", 3, 1.2723e6, 8.656, "iout"),
)
NOTCHES = {2: 0.4161e6, 3: 2.4035e6}
# the output OTA of each section: the damping ota2's second output, g21, g22's second output
OUTPUT_ROLE = {1: ("g11", True), 2: ("g21", False), 3: ("g22", True)}
# the z node that each OTA reads
READS = {"g11": 0, "g12": 0, "g22": 1, "g21": 1}


@dataclass(frozen=True)
class OtaUse:
    ota: object
    bias: str


def ota_roles(section):
    return ["g11", "g12", "g22"] + (["g21"] if section.kind == "hpn" else [])


@dataclass
class FilterModel:
    """Block parameters at one corner, fitted from that corner's block runs.

    Every OTA reads its z node against V_VG, and vref holds V_VG through an
    RC filter, so V_VG carries a little of every z node's swing (about 1.5 %
    at 1 MHz). The sections are therefore solved together, by iteration on
    V_VG.
    """

    corner: str
    temp: float
    vdd: float
    bank: dict
    otas: dict
    cells: dict
    followers: dict
    integrators: dict
    wires: dict
    resistors: dict
    source: tuple
    vref_output: object
    vref_noise: float

    # ---- bias ----------------------------------------------------------------------

    def current_per_unit(self, use, code):
        """Bias of one OTA unit: its bank output's current over the OTA's units."""
        return self.bank[use.bias].current(code) / use.ota.units

    def gm(self, role, code=NOMINAL_CODE):
        use = self.otas[role]
        return use.ota.gm(self.current_per_unit(use, code))

    def transconductance(self, role, s, code, second=False):
        use = self.otas[role]
        current = self.current_per_unit(use, code)
        if second:
            return use.ota.second_output(s, current)
        return use.ota.transconductance(s, current)

    def ota_output(self, role, second=False):
        ota = self.otas[role].ota
        return ota.output2 if second else ota.output

    # ---- sections -----------------------------------------------------------------

    def biquad(self, section, code, s):
        role = section.role
        cell, conveyor = self.cells[role("in")], self.cells[role("conv")]
        g11 = self.transconductance(role("g11"), s, code)
        g12 = self.transconductance(role("g12"), s, code)
        g22 = self.transconductance(role("g22"), s, code)
        out_role, second = OUTPUT_ROLE[section.number]
        g_out = self.transconductance(role(out_role), s, code, second)

        # z nodes: MIM behind its lead, wires, the cell's z output, OTA gates
        y1 = self.integrators[role("z1")].admittance(s) + cell.z_out(s)
        y2 = self.integrators[role("z2")].admittance(s) + conveyor.z_out(s)
        for name in ota_roles(section):
            gate = s * self.otas[role(name)].ota.input_cap
            if READS[name]:
                y2 = y2 + gate
            else:
                y1 = y1 + gate

        # x nodes: OTA outputs into the regulated terminals
        y_n1 = self.ota_output(role("g11"))(s) + self.ota_output(role("g22"))(s) + s * self.wires[role("n1")]
        y_p2 = self.ota_output(role("g12"))(s) + s * self.wires[role("p2")]
        t_n1 = coupling(cell.input_impedance("n", s), y_n1)
        t_p2 = coupling(conveyor.input_impedance("p", s), y_p2)

        terms = dict(kind=section.kind, y1=y1, y2=y2, g11=g11, g12=g12, g22=g22, g_out=g_out,
                     alpha_p=cell.gain("p", s), a=cell.gain("n", s) * t_n1, b=conveyor.gain("p", s) * t_p2)
        if section.kind != "bp":
            terms["alpha_pc"] = cell.gain("p", s, copy=True)
            terms["c"] = cell.gain("n", s, copy=True) * t_n1
        if section.kind == "lpn":
            terms["share"] = self.follower_share(section, s)
        return Biquad(**terms)

    def follower_share(self, section, s):
        """Share of I_zc that reaches the output: R2 and f1 against R1 and f2 at node x."""
        role = section.role
        f1, f2 = self.followers[role("f1")], self.followers[role("f2")]
        branch2 = 1 / (self.resistors["r2"] + f1.terminal(s))
        branch1 = 1 / (self.resistors["r1"] + f2.terminal(s))
        node = self.cells[role("in")].zc_out(s) + s * self.wires[role("x")]
        return f1.gain(s) * branch2 / (branch2 + branch1 + node)

    def output_admittance(self, section, s):
        """Admittance of a section's output node, without the next input."""
        role = section.role
        out_role, second = OUTPUT_ROLE[section.number]
        node = self.ota_output(role(out_role), second)(s) + s * self.wires[section.output_node]
        if section.kind == "hpn":
            node = node + self.cells[role("in")].zc_out(s)
        return node

    def source_admittance(self, s):
        resistance, capacitance = self.source
        return 1 / resistance + s * capacitance

    def couplings(self, s):
        """Share of each section's input current that enters its cell's p terminal."""
        shares = [coupling(self.cells["s1_in"].input_impedance("p", s), self.source_admittance(s))]
        for before, after in zip(SECTIONS[:-1], SECTIONS[1:]):
            terminal = self.cells[after.role("in")].input_impedance("p", s)
            shares.append(coupling(terminal, self.output_admittance(before, s)))
        return shares

    # ---- V_VG --------------------------------------------------------------------

    def vg_admittance(self, s):
        """vref's output, the top's wire and every gate and cell on V_VG."""
        total = self.vref_output(s) + s * self.wires["vg"]
        for section in SECTIONS:
            for name in ota_roles(section):
                total = total + self.otas[section.role(name)].ota.vg_load(s)
        for cell in list(self.cells.values()) + list(self.followers.values()):
            total = total + cell.vg_load(s)
        return total

    def vg_injection(self, section, code, s, vg):
        """The OTAs read z - V_VG, and the mixer's p terminal follows V_VG."""
        role = section.role
        out_role, second = OUTPUT_ROLE[section.number]
        g = {name: self.transconductance(role(name), s, code) for name in ("g11", "g12", "g22")}
        injection = dict(j_n1=-(g["g11"] + g["g22"]) * vg, j_p2=-g["g12"] * vg,
                         j_out=-self.transconductance(role(out_role), s, code, second) * vg)
        return injection

    def vg_current(self, section, s, v1, v2):
        """Current that the OTAs' gate coupling drives out of V_VG from their z nodes."""
        total = 0
        for name in ota_roles(section):
            total = total + self.otas[section.role(name)].ota.vg_coupling(s) * (v2 if READS[name] else v1)
        return total

    # ---- the cascade ----------------------------------------------------------------

    def solve(self, code, s, i_in=0, injections=None, vg_drive=0):
        """IOUT for a current into IIN, injections inside the sections and a voltage behind vref.

        injections maps a section number to Biquad.solve keywords. V_VG is
        iterated from zero: the sections are solved with the last V_VG, and
        the new V_VG is the OTAs' coupled current over the node's admittance.
        """
        injections = injections or {}
        biquads = [self.biquad(section, code, s) for section in SECTIONS]
        shares = self.couplings(s)
        y_vg = self.vg_admittance(s)
        y_vref = self.vref_output(s)
        y_source = self.source_admittance(s)
        vg = np.zeros_like(s)
        for _ in range(VG_ITERATIONS):
            current, coupled = None, 0
            for section, biquad, share in zip(SECTIONS, biquads, shares):
                terms = self.vg_injection(section, code, s, vg)
                for key, value in injections.get(section.number, {}).items():
                    terms[key] = terms.get(key, 0) + value
                if current is None:
                    drive = share * (i_in - vg * y_source)
                else:
                    drive = share * current
                terms["i_p"] = drive + terms.get("i_p", 0)
                v1, v2, current = biquad.solve(**terms)
                coupled = coupled + self.vg_current(section, s, v1, v2)
            updated = (y_vref * vg_drive - coupled) / y_vg
            change = np.max(np.abs(updated - vg))
            scale = np.max(np.abs(updated)) + np.max(np.abs(vg_drive)) + 1e-30
            vg = updated
            if change <= VG_TOLERANCE * scale:
                return current
        raise ModelError(f"V_VG did not settle in {VG_ITERATIONS} iterations")

    def response(self, code=NOMINAL_CODE, freq=GRID):
        """IOUT / IIN with the mixer's 100 kOhm source, complex, on freq."""
        code = check_code(code)
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        return self.solve(code, s, i_in=np.ones_like(s))

    def gain_db(self, code=NOMINAL_CODE, freq=GRID):
        return 20 * np.log10(np.abs(self.response(code, freq)))

    def centre_frequency(self, code=NOMINAL_CODE):
        """fc as the transistor benches define it, on the same grid."""
        try:
            return measure.centre_frequency(GRID, self.gain_db(code))
        except ValueError as error:
            raise ModelError(f"model response at code {code}: {error}") from None

    def untrimmed_error_pct(self):
        return abs(self.centre_frequency(NOMINAL_CODE) / TARGET_FC - 1) * 100

    # ---- section figures ---------------------------------------------------------------

    def pole(self, section, code=NOMINAL_CODE):
        """f0 in Hz and Q of a section alone, V_VG held, from its determinant."""
        w0, q = pole(lambda s: self.biquad(section, code, s).determinant(), 2 * np.pi * section.f0)
        return w0 / (2 * np.pi), q

    def notch(self, section, code=NOMINAL_CODE, points=4000):
        """Frequency of the deepest point of a notch section's own transfer, V_VG held."""
        if section.number not in NOTCHES:
            raise ModelError(f"section {section.number} has no notch")
        freq = NOTCHES[section.number] * np.logspace(-0.15, 0.15, points)
        magnitude = np.abs(self.biquad(section, code, 2j * np.pi * freq).transfer())
        index = int(np.argmin(magnitude))
        if index in (0, points - 1):
            raise ModelError(f"section {section.number}'s notch lies outside 0.7 to 1.4 times its design value")
        return float(freq[index])

    def q_error_pct(self, code=NOMINAL_CODE):
        """Largest |Q / Q_design - 1| over the sections, in percent."""
        return max(abs(self.pole(section, code)[1] / section.q - 1) * 100 for section in SECTIONS)

    def gm_rz(self, code=NOMINAL_CODE):
        """gm x Rz of each integrator: the OTA that reads the node against the node's cell."""
        products = {}
        for section in SECTIONS:
            role = section.role
            products[role("z1")] = self.gm(role("g12"), code) * self.cells[role("in")].rz
            products[role("z2")] = self.gm(role("g22"), code) * self.cells[role("conv")].rz
        return products

    # ---- noise ----------------------------------------------------------------------

    def noise_sources(self, code, s, shares):
        """(block, section, injections): each block's noise as currents at its nodes.

        An OTA's input-referred voltage reaches every output coherently; it is
        scaled from its nominal bias as 1/sqrt(gm).
        """
        sources = [("mixer source", 1, dict(i_p=shares[0] * thermal_current(self.source[0], self.temp)))]
        for section in SECTIONS:
            role = section.role
            number = section.number
            out_role, second = OUTPUT_ROLE[number]

            def voltage_noise(name, output=False):
                scale = math.sqrt(self.gm(role(name), NOMINAL_CODE) / self.gm(role(name), code))
                return self.otas[role(name)].ota.noise * scale * self.transconductance(role(name), s, code, output)

            sources.append((role("in"), number, dict(i_p=self.cells[role("in")].noise)))
            sources.append((role("conv"), number, dict(j_p2=self.cells[role("conv")].noise)))
            sources.append((role("g12"), number, dict(j_p2=voltage_noise("g12"))))
            for name in ("g11", "g22"):
                injection = dict(j_n1=voltage_noise(name))
                if out_role == name:
                    injection["j_out"] = voltage_noise(name, second)
                sources.append((role(name), number, injection))
            if out_role == "g21":
                sources.append((role("g21"), number, dict(j_out=voltage_noise("g21"))))
            if section.kind == "lpn":
                share = self.follower_share(section, s)
                kappa = self.followers[role("f1")].gain(s)
                sources.append((role("f1"), number, dict(j_out=self.followers[role("f1")].noise * kappa)))
                sources.append(("r1", number, dict(j_out=share * thermal_current(self.resistors["r1"], self.temp))))
                sources.append(("r2", number,
                                dict(j_out=(kappa - share) * thermal_current(self.resistors["r2"], self.temp))))
        return sources

    def noise(self, code=NOMINAL_CODE, freq=GRID):
        """Input-referred noise density (A/rtHz) on freq: each block's and the whole cascade's.

        Not modelled: the followers' own input noise at f2 (dumped to VDD) and
        the bank's noise on the OTA tails, which only reaches the output
        through the pairs' mismatch.
        """
        code = check_code(code)
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        total = np.abs(self.solve(code, s, i_in=np.ones_like(s)))
        densities = {}
        for block, number, injection in self.noise_sources(code, s, self.couplings(s)):
            densities[block] = np.abs(self.solve(code, s, injections={number: injection})) / total
        densities["vref"] = np.abs(self.solve(code, s, vg_drive=self.vref_noise * np.ones_like(s))) / total
        densities["total"] = np.sqrt(sum(value ** 2 for value in densities.values()))
        return densities

    def integrated_noise(self, code=NOMINAL_CODE, band=NOISE_BAND, points=200):
        freq = np.linspace(band[0], band[1], points)
        return measure.integrate_noise(freq, self.noise(code, freq)["total"], band)
