# ==============================================================================
# test_model.py    the filter model: known answers and bad inputs
# ==============================================================================

import copy
import json
import math
import pathlib

import numpy as np
import pytest

from benches import measure
from model import build, cascade, law, sections
from model.blocks import Admittance, Integrator, Transfer, thermal_current
from model.law import ModelError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
RECORD = CASES / "model_blocks_tt.json"


def record():
    with open(RECORD) as handle:
        return json.load(handle)


# ---- ideal biquads -------------------------------------------------------------------

def test_band_pass_peak_is_unity_at_f0():
    w0 = 2 * math.pi * 1e6
    assert abs(sections.band_pass(1j * w0, w0, 3.939)) == pytest.approx(1, abs=1e-12)
    assert abs(sections.band_pass(1j * w0 * 1.1, w0, 3.939)) < 0.99


def test_band_pass_edges_and_centre():
    f0, q = 1e6, 3.939
    freq = np.logspace(5, 7, 20001)
    gain = 20 * np.log10(np.abs(sections.band_pass(2j * np.pi * freq, 2 * np.pi * f0, q)))
    fc = measure.centre_frequency(freq, gain)
    assert fc == pytest.approx(f0, rel=1e-4)

    # the -3 dB edges are f0 (sqrt(1 + 1/4Q^2) -+ 1/2Q), f0/Q apart
    low = f0 * (math.sqrt(1 + 1 / (4 * q * q)) - 1 / (2 * q))
    high = f0 * (math.sqrt(1 + 1 / (4 * q * q)) + 1 / (2 * q))
    edge = np.interp(-3.0103, gain[: np.argmax(gain)], freq[: np.argmax(gain)])
    assert edge == pytest.approx(low, rel=1e-3)
    assert high - low == pytest.approx(f0 / q, rel=1e-9)


def test_notch_sections_null_at_their_zero():
    w0, wn = 2 * math.pi * 0.786e6, 2 * math.pi * 0.4161e6
    assert abs(sections.high_pass_notch(1j * wn, w0, 8.656, wn)) < 1e-12
    w0, wn = 2 * math.pi * 1.2723e6, 2 * math.pi * 2.4035e6
    assert abs(sections.low_pass_notch(1j * wn, w0, 8.656, wn)) < 1e-12
    # the low-pass notch passes 1 at DC and R1/(R1 + R2) far above
    assert abs(sections.low_pass_notch(1e-3j, w0, 8.656, wn)) == pytest.approx(1, rel=1e-9)
    assert abs(sections.low_pass_notch(1e12j, w0, 8.656, wn)) == pytest.approx((w0 / wn) ** 2, rel=1e-6)


# ---- section as built against the ideal ----------------------------------------------

def built(kind, s, gm, gm11, capacitance, rz, gm_out=None, share=None):
    y = s * capacitance + 1 / rz
    ones = np.ones_like(s)
    terms = dict(kind=kind, y1=y, y2=y, g11=gm11 * ones, g12=gm * ones, g22=gm * ones,
                 g_out=(gm11 if gm_out is None else gm_out) * ones, alpha_p=ones, a=ones, b=ones)
    if kind != "bp":
        terms.update(alpha_pc=ones, c=ones)
    if kind == "lpn":
        terms["share"] = share * ones
    return sections.Biquad(**terms)


@pytest.mark.parametrize("kind", ["bp", "hpn", "lpn"])
def test_infinite_gm_rz_gives_the_ideal_section(kind):
    gm, capacitance, q = 230e-6, 36e-12, 8.656
    w0 = gm / capacitance
    s = 2j * np.pi * np.logspace(5, 7, 101)
    if kind == "bp":
        ideal = -sections.band_pass(s, w0, q)
        section = built(kind, s, gm, gm / q, capacitance, 1e15)
    elif kind == "hpn":
        ratio = 0.28
        ideal = sections.high_pass_notch(s, w0, q, w0 * math.sqrt(ratio))
        section = built(kind, s, gm, gm / q, capacitance, 1e15, gm_out=ratio * gm)
    else:
        share = 1 / 3.568
        ideal = sections.low_pass_notch(s, w0, q, w0 / math.sqrt(share))
        section = built(kind, s, gm, gm / q, capacitance, 1e15, gm_out=gm, share=share)
    assert np.max(np.abs(section.transfer() / ideal - 1)) < 1e-6


def test_finite_gm_rz_lowers_q_as_one_over_gm_rz():
    gm, capacitance, q = 230e-6, 36e-12, 8.656
    w0 = gm / capacitance
    found = []
    for product in (300.0, 3000.0, 3e5):
        determinant = (lambda s, rz=product / gm: built("bp", s, gm, gm / q, capacitance, rz).determinant())
        found.append(sections.pole(determinant, w0)[1])
    # two lossy integrators add 2/(gm Rz) to 1/Q to first order
    for product, q_found in zip((300.0, 3000.0, 3e5), found):
        assert 1 / q_found == pytest.approx(1 / q + 2 / product, rel=2e-3)
    assert found[0] < found[1] < found[2] < q


def test_pole_finds_omega0_and_q_of_a_quadratic():
    w0, q = 2 * math.pi * 1.3e6, 5.0
    w, found = sections.pole(lambda s: 3.0 * (s * s + s * w0 / q + w0 * w0), 2 * math.pi * 1e6)
    assert w == pytest.approx(w0, rel=1e-9)
    assert found == pytest.approx(q, rel=1e-6)
    with pytest.raises(ModelError):
        sections.pole(lambda s: s * s + s + (2 * math.pi * 50e6) ** 2, 2 * math.pi * 1e6)


def test_lead_resistor_gives_phase_lead_of_omega_r_c():
    node = Integrator(capacitance=44e-12, lead=75.0, wire=0.0)
    w = 2 * math.pi * 1e6
    impedance = 1 / node.admittance(1j * w)
    assert impedance.real == pytest.approx(75.0, rel=1e-9)
    assert -1 / (w * impedance.imag) == pytest.approx(44e-12, rel=1e-9)


def test_transfer_from_point_keeps_gain_and_phase():
    value = 0.9889 * np.exp(-1j * math.radians(0.79))
    transfer = Transfer.from_point(value, 1e6)
    assert transfer(2j * math.pi * 1e6) == pytest.approx(value, rel=1e-12)
    assert transfer.delay == pytest.approx(math.radians(0.79) / (2 * math.pi * 1e6), rel=1e-12)


# ---- Gm law ---------------------------------------------------------------------------

def test_thermal_voltage_at_27_c():
    assert law.thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-3)


def test_gm_law_weak_inversion_limit():
    gm_law = law.GmLaw(slope=1.47, i_spec=1e-6, temp=27)
    current = 1e-13
    assert gm_law.gm(current) * 1.47 * law.thermal_voltage(27) / current == pytest.approx(1, rel=1e-6)


def test_gm_law_strong_inversion_goes_as_root_current():
    gm_law = law.GmLaw(slope=1.47, i_spec=1e-9, temp=27)
    assert gm_law.gm(4e-4) / gm_law.gm(1e-4) == pytest.approx(2, rel=2e-3)


def test_gm_fit_recovers_known_parameters():
    truth = law.GmLaw(slope=1.47, i_spec=0.72e-6, temp=-40)
    currents = 0.125e-6 * np.array([0.5, 0.7, 1.0, 1.4, 2.0])
    fitted, residual = law.fit_gm_law(currents, truth.gm(currents), -40)
    assert fitted.slope == pytest.approx(1.47, rel=1e-4)
    assert fitted.i_spec == pytest.approx(0.72e-6, rel=1e-3)
    assert residual < 1e-6


@pytest.mark.parametrize("currents, gms", [
    ([1e-7, 2e-7], [2e-6, 4e-6]),
    ([1e-7, 2e-7, 2e-7], [2e-6, 4e-6, 4e-6]),
    ([1e-7, 2e-7, 4e-7], [2e-6, -4e-6, 8e-6]),
    ([1e-7, 2e-7, 4e-7], [2e-6, float("nan"), 8e-6]),
])
def test_gm_fit_refuses_bad_sweeps(currents, gms):
    with pytest.raises(ModelError):
        law.fit_gm_law(currents, gms, 27)


# ---- bank law --------------------------------------------------------------------------

def test_bank_fit_recovers_the_law():
    codes = list(range(32))
    currents = [10e-6 * (0.747 + 0.0158 * code) for code in codes]
    bank, bend = law.fit_bank_law(codes, currents)
    assert bank.a == pytest.approx(0.747 / (0.747 + 16 * 0.0158), rel=1e-9)
    assert bank.b * bank.i_nom == pytest.approx(10e-6 * 0.0158, rel=1e-9)
    assert bank.current(16) == pytest.approx(bank.i_nom, rel=1e-12)
    assert bend < 1e-12


@pytest.mark.parametrize("code", [-1, 32, 16.0, True, "16"])
def test_bank_refuses_codes_outside_five_bits(code):
    bank = law.BankLaw(i_nom=10e-6, a=0.747, b=0.0158)
    with pytest.raises(ModelError):
        bank.current(code)


# ---- noise ------------------------------------------------------------------------------

def test_thermal_noise_of_the_mixer_source():
    assert thermal_current(100e3, 27) == pytest.approx(0.4070e-12, rel=1e-3)


# ---- the model from a record of block runs --------------------------------------------------

def test_record_builds_a_model_near_1_mhz():
    model, fits = build(record())
    fc = model.centre_frequency()
    assert 0.95e6 < fc < 1.1e6
    assert max(fits["gm_residual"].values()) < 0.01
    noise = model.noise(freq=[1e6])
    parts = sum(value[0] ** 2 for block, value in noise.items() if block != "total")
    assert noise["total"][0] == pytest.approx(math.sqrt(parts), rel=1e-12)


def test_code_moves_fc_along_the_bank_law():
    model, _ = build(record())
    low, nominal, high = (model.centre_frequency(code) for code in (0, 16, 31))
    assert low < nominal < high
    # fc follows Gm, which follows the bias less than linearly at this inversion
    assert 0.6 < (low / nominal) / model.bank["b1a"].relative(0) < 1.05


def test_q_error_picks_the_worst_section(monkeypatch):
    model, _ = build(record())
    designs = [section.q for section in cascade.SECTIONS]
    for errors in ([0.05, -0.10, 0.02], [-0.10, 0.02, 0.05]):
        values = {section.number: (section.f0, section.q * (1 + error))
                  for section, error in zip(cascade.SECTIONS, errors)}
        monkeypatch.setattr(model, "pole", lambda section, code=16, values=values: values[section.number])
        assert model.q_error_pct() == pytest.approx(10.0, rel=1e-9)
    assert designs == [3.939, 8.656, 8.656]


def test_gm_rz_names_each_integrator():
    model, _ = build(record())
    products = model.gm_rz()
    assert sorted(products) == ["s1_z1", "s1_z2", "s2_z1", "s2_z2", "s3_z1", "s3_z2"]
    assert all(750 < value < 1e6 for value in products.values())


@pytest.mark.parametrize("path", [
    ("otas", "s1_g12", "gm"),
    ("cells", "s2_in", "to_z", "n"),
    ("cells", "s3_f1", "noise"),
    ("integrators", "s1_z2"),
    ("bank", "outputs", "b1a"),
    ("vref", "output"),
    ("wires", "vg"),
    ("corner", "temp"),
])
def test_missing_block_figure_fails(path):
    data = record()
    parent = data
    for key in path[:-1]:
        parent = parent[key]
    del parent[path[-1]]
    with pytest.raises(ModelError):
        build(data)


@pytest.mark.parametrize("path, value", [
    (("otas", "s1_g12", "gm", 3), "2.3e-4 uS"),
    (("otas", "s2_g22", "gm", 3), float("nan")),
    (("cells", "s1_in", "z_out", "low"), [4e-8]),
    (("cells", "s1_in", "noise"), 0.0),
    (("integrators", "s3_z1", "y_point"), [0.0, -2e-4]),
    (("resistors", "r2"), -30e3),
    (("roles", "s2_g21", "bias"), "b9z"),
    (("bank", "outputs", "b3a", 16), None),
    (("bank", "outputs"), {}),
    (("roles",), 5),
    (("cells", "s3_in", "to_z", "n"), [-0.9977, 0.0065]),
])
def test_garbled_block_figure_fails(path, value):
    data = record()
    parent = data
    for key in path[:-1]:
        parent = parent[key]
    parent[path[-1]] = value
    with pytest.raises(ModelError):
        build(data)


def test_record_is_not_changed_by_building():
    data = record()
    before = copy.deepcopy(data)
    build(data)
    assert data == before


def test_admittance_adds_terms():
    total = Admittance(1e-8, 2e-15) + Admittance(3e-8, 5e-15)
    assert total.conductance == pytest.approx(4e-8)
    assert total.capacitance == pytest.approx(7e-15)


# ---- trim yield -------------------------------------------------------------------------

def synthetic_tables(slope):
    """fc in proportion to the bank current, 8 % off at the process corners, +-slope at the extremes."""
    from model import trim_yield

    codes = np.arange(32)
    law = 1e6 * (47 + codes) / 63
    tables = {}
    for corner, process in trim_yield.PROCESS.items():
        tables[corner] = {}
        for index, point in enumerate([trim_yield.TRIM_POINT] + trim_yield.EXTREMES):
            drift = 0 if index == 0 else slope * (-1) ** index
            curve = law * (1 + 0.08 * process) * (1 + drift)
            tables[corner][point] = (curve, curve[16] * 0.98)
    return tables


def test_interpolation_passes_through_the_corners():
    from model import trim_yield

    tables = synthetic_tables(0.0)
    for corner, process in trim_yield.PROCESS.items():
        found = trim_yield.interpolate(tables, process)
        assert np.allclose(found[trim_yield.TRIM_POINT][0], tables[corner][trim_yield.TRIM_POINT][0], rtol=1e-12)
    middle = trim_yield.interpolate(tables, 0.5)[trim_yield.TRIM_POINT]
    assert np.allclose(middle[0], tables["tt"][trim_yield.TRIM_POINT][0] * 1.04, rtol=1e-12)
    assert middle[1] == pytest.approx(tables["tt"][trim_yield.TRIM_POINT][1] * 1.04, rel=1e-12)


@pytest.mark.parametrize("drift, expected", [(0.01, 1.0), (0.06, 0.0)])
def test_trim_yield_counts_dies_inside_the_window(drift, expected):
    from model import trim_yield

    tables = synthetic_tables(drift)
    rng = np.random.default_rng(3)
    results = [trim_yield.die(tables, np.zeros((33, 33)), rng) for _ in range(200)]
    errors = np.array([error for _, _, error in results])
    assert np.mean(errors <= trim_yield.WINDOW_PCT) == pytest.approx(expected)


# ---- design reading of the model bench ------------------------------------------------

def design_module():
    from benches import rig  # noqa: F401  puts benches/ on the path for model_design

    from benches import model_design
    return model_design


@pytest.mark.parametrize("text, value", [("60f", 60e-15), ("3.5376e-13", 3.5376e-13), ("1meg", 1e6),
                                         ("10k", 1e4), ("0.5p", 0.5e-12), ("2", 2.0)])
def test_spice_number_known_values(text, value):
    assert design_module().spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "f60", "1.2.3p", "abc"])
def test_spice_number_refuses_garbled_text(text):
    model_design = design_module()
    with pytest.raises(model_design.rig.BenchError):
        model_design.spice_number(text)


def test_design_reads_sizes_bias_and_passives_from_the_levels():
    model_design = design_module()
    root = pathlib.Path(__file__).resolve().parent.parent
    design = model_design.Design(str(root / "levels" / "bq_hpn.spice"))

    # section 3's damping OTA sits inside the mcdta level
    cell, ports, params = design.role(3, "g11")
    assert (cell, params["units"], design.bias(3, ports["ib"])) == ("ota", "11", "b3q")
    cell, ports, params = design.role(1, "in")
    assert (cell, params["sinkn"], design.bias(1, ports["ib"])) == ("cdin", "36", "c1a")

    lines, wire = design.integrator_lines(2, "z1", "s2_z1")
    assert len(lines) == 26 and lines[0].split()[1:3] == ["s2_z1", "s2_z1_r"]
    assert wire == 0.0
    assert design.integrator_lines(1, "z1", "s1_z1")[1] == pytest.approx(60e-15)

    chain = design.chain_lines(3, "x", ["r1", "r2"], "chain")
    assert len(chain) == 25
    assert design.capacitance(design.subckt("bq_bp"), "n1") == pytest.approx(40e-15)
