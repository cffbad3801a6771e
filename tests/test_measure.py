# ==============================================================================
# test_measure.py    measurement code known answers and bad input
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from benches import measure

CASES = Path(__file__).resolve().parent / "cases"


# ---- test signals ------------------------------------------------------------

def bandpass_db(freq, f0=1e6, q=4.0):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    return 20 * np.log10(np.abs(s * w0 / q / (s ** 2 + s * w0 / q + w0 ** 2)))


def piecewise_db(nodes, freq):
    node_freq, node_db = zip(*nodes)
    return np.interp(np.log10(freq), np.log10(node_freq), node_db)


def grid(nodes, per_decade=50):
    """Log grid from the first to the last node that holds every node."""
    node_freq = [f for f, _ in nodes]
    decades = math.log10(node_freq[-1] / node_freq[0])
    freq = np.logspace(math.log10(node_freq[0]), math.log10(node_freq[-1]), int(decades * per_decade) + 1)
    return np.unique(np.concatenate((freq, node_freq)))


def uneven_time(stop, count, seed=1):
    rng = np.random.default_rng(seed)
    return np.unique(np.concatenate(([0.0, stop], rng.uniform(0, stop, count))))


def asymmetric_db(freq, offset=12.93):
    """Flat 0.9 to 1.1 MHz with a 1 dB dip, 20 dB/decade below and 40 dB/decade above."""
    shape = np.minimum(0, 20 * np.log10(freq / 0.9e6)) + np.minimum(0, -40 * np.log10(freq / 1.1e6))
    dip = -np.maximum(0, 1 - np.abs(np.log10(freq / 1e6)) / 0.02)
    return offset + shape + dip


# ---- read_wrdata -------------------------------------------------------------

def test_read_wrdata_ngspice_file():
    data = measure.read_wrdata(CASES / "wrdata_rc_ac.txt", 4)
    assert data.shape == (9, 4)
    assert np.array_equal(data[:, 0], data[:, 2])
    row = np.flatnonzero(data[:, 0] == 1e6)[0]
    assert data[row, 1] == pytest.approx(-10 * math.log10(2), abs=1e-6)
    assert data[row, 3] == pytest.approx(-math.pi / 4, abs=1e-6)
    assert data[-1, 1] == pytest.approx(-10 * math.log10(1 + 100 ** 2), abs=1e-6)


def test_read_wrdata_missing_file():
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(CASES / "no_such_file.txt", 4)


@pytest.mark.parametrize("name", ["wrdata_empty.txt", "wrdata_text.txt", "wrdata_columns.txt", "wrdata_nan.txt"])
def test_read_wrdata_garbled(name):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / name, 4)


@pytest.mark.parametrize("ncols", [2, 6, 3, 0, True, 4.0])
def test_read_wrdata_wrong_column_count(ncols):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "wrdata_rc_ac.txt", ncols)


# ---- gain_at -----------------------------------------------------------------

def test_gain_at_interpolates_in_log_frequency():
    freq, gain = [1e5, 1e6, 1e7], [0.0, 20.0, 0.0]
    assert measure.gain_at(freq, gain, 10 ** 5.5) == pytest.approx(10.0, abs=1e-12)
    assert measure.gain_at(freq, gain, 10 ** 6.25) == pytest.approx(15.0, abs=1e-12)
    assert measure.gain_at(freq, gain, 1e6) == pytest.approx(20.0, abs=1e-12)


def test_gain_at_rc_file():
    data = measure.read_wrdata(CASES / "wrdata_rc_ac.txt", 4)
    assert measure.gain_at(data[:, 0], data[:, 1], 1e6) == pytest.approx(-3.0103, abs=1e-4)


@pytest.mark.parametrize("f", [1e4, 2e7, 0, -1e6, float("nan"), None])
def test_gain_at_outside_or_garbled_frequency(f):
    with pytest.raises(ValueError):
        measure.gain_at([1e5, 1e6, 1e7], [0.0, 20.0, 0.0], f)


@pytest.mark.parametrize("freq, gain", [
    ([1e5, 1e6, 1e7], [0.0, 20.0]),
    ([1e5, 1e7, 1e6], [0.0, 20.0, 0.0]),
    ([1e5, 1e6, float("nan")], [0.0, 20.0, 0.0]),
    ([1e5, 1e6, 1e7], [0.0, float("nan"), 0.0]),
    ([0.0, 1e6, 1e7], [0.0, 20.0, 0.0]),
    ([1e6], [0.0]),
    (["a", "b"], [0.0, 1.0]),
])
def test_gain_at_garbled_curve(freq, gain):
    with pytest.raises(ValueError):
        measure.gain_at(freq, gain, 1e6)


# ---- passband_peak -----------------------------------------------------------

def parabola_db(freq, f_peak, top=13.0, curve=400.0):
    return top - curve * np.log10(freq / f_peak) ** 2


@pytest.mark.parametrize("f_peak", [0.8e6, 1.25e6])
def test_passband_peak_known_lobe(f_peak):
    freq = np.logspace(5, 7, 401)
    frequency, over = measure.passband_peak(freq, parabola_db(freq, f_peak))
    assert frequency == pytest.approx(f_peak, rel=1e-6)
    assert over == pytest.approx(400 * np.log10(1.25) ** 2, abs=0.01)


def test_passband_peak_at_the_reference_is_zero():
    freq = np.logspace(5, 7, 401)
    frequency, over = measure.passband_peak(freq, bandpass_db(freq))
    assert frequency == pytest.approx(1e6, rel=1e-4)
    assert over == pytest.approx(0.0, abs=1e-3)


def test_passband_peak_garbled():
    freq = np.logspace(5, 7, 401)
    with pytest.raises(ValueError, match="end of the sweep"):
        measure.passband_peak(freq, -np.log10(freq))
    with pytest.raises(ValueError, match="outside the data"):
        measure.passband_peak(freq, parabola_db(freq, 0.8e6), f_ref=50e6)
    gain = parabola_db(freq, 0.8e6)
    gain[7] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        measure.passband_peak(freq, gain)
    with pytest.raises(ValueError, match="increase"):
        measure.passband_peak(freq[::-1].copy(), parabola_db(freq, 0.8e6))


# ---- centre_frequency --------------------------------------------------------

def test_centre_frequency_ideal_bandpass():
    freq = np.logspace(4, 8, 4001)
    assert measure.centre_frequency(freq, bandpass_db(freq)) == pytest.approx(1e6, rel=1e-5)
    assert measure.centre_frequency(freq, bandpass_db(freq, f0=1.2e6, q=2)) == pytest.approx(1.2e6, rel=1e-5)


def test_centre_frequency_asymmetric_edges():
    freq = np.unique(np.concatenate((np.logspace(4, 8, 801), [0.9e6, 1.1e6, 1e6 * 10 ** -0.02, 1e6 * 10 ** 0.02, 1e6])))
    f_low = 0.9e6 * 10 ** (-3 / 20)
    f_high = 1.1e6 * 10 ** (3 / 40)
    expected = math.sqrt(f_low * f_high)
    assert measure.centre_frequency(freq, asymmetric_db(freq)) == pytest.approx(expected, rel=1e-9)
    assert measure.centre_frequency(freq, asymmetric_db(freq, offset=-7.0)) == pytest.approx(expected, rel=1e-9)


def test_centre_frequency_missing_edge():
    freq = np.logspace(4, 8, 401)
    highpass = np.minimum(0, 20 * np.log10(freq / 1e6))
    with pytest.raises(ValueError, match="over the passband"):
        measure.centre_frequency(freq, highpass)
    with pytest.raises(ValueError, match="under the passband"):
        measure.centre_frequency(freq, highpass[::-1].copy())


# ---- rejection ---------------------------------------------------------------

LOW_WORSE = [(1e3, -50), (0.3e6, -30), (0.45e6, -45), (0.6e6, -10), (1e6, 0), (1.6e6, -10),
             (2.2e6, -45), (5e6, -40), (30e6, -60), (1e8, -70)]
HIGH_WORSE = [(1e3, -50), (0.3e6, -40), (0.45e6, -45), (0.6e6, -10), (1e6, 0), (1.6e6, -10),
              (2.2e6, -45), (5e6, -30), (30e6, -60), (1e8, -70)]


@pytest.mark.parametrize("nodes, expected", [(LOW_WORSE, (30.0, 40.0)), (HIGH_WORSE, (40.0, 30.0))])
def test_rejection_both_orders(nodes, expected):
    freq = grid(nodes)
    low, high = measure.rejection(freq, piecewise_db(nodes, freq))
    assert (low, high) == pytest.approx(expected, abs=1e-9)


def test_rejection_reference_frequency():
    freq = grid(LOW_WORSE)
    low, high = measure.rejection(freq, piecewise_db(LOW_WORSE, freq), f_ref=1.6e6)
    assert (low, high) == pytest.approx((20.0, 30.0), abs=1e-9)


def test_rejection_takes_band_edge_between_samples():
    freq = np.array([1e3, 0.4e6, 1e6, 2e6, 40e6])
    gain = np.array([-60.0, -50.0, 0.0, -50.0, -60.0])
    edge_low = -50 + 50 * math.log10(0.45 / 0.4) / math.log10(1 / 0.4)
    edge_high = -50 - 10 * math.log10(2.2 / 2) / math.log10(40 / 2)
    low, high = measure.rejection(freq, gain)
    assert low == pytest.approx(-edge_low, abs=1e-9)
    assert high == pytest.approx(-edge_high, abs=1e-9)


def test_rejection_band_outside_data():
    freq = np.logspace(5, 8, 301)
    with pytest.raises(ValueError, match="low band"):
        measure.rejection(freq, bandpass_db(freq))
    with pytest.raises(ValueError, match="high band"):
        measure.rejection(freq, bandpass_db(freq), low=(1e5, 0.45e6), high=(2.2e6, 3e8))


# ---- flatness ----------------------------------------------------------------

def test_flatness_known_ripple():
    nodes = [(1e5, -30), (0.8e6, 5), (0.85e6, 0), (0.9e6, -1.0), (1e6, 0.5), (1.1e6, -0.2),
             (1.18e6, 0.3), (1.3e6, -8), (1e7, -40)]
    freq = grid(nodes)
    assert measure.flatness(freq, piecewise_db(nodes, freq)) == pytest.approx(1.5, abs=1e-9)
    assert measure.flatness(freq, piecewise_db(nodes, freq), band=(0.9e6, 1.1e6)) == pytest.approx(1.5, abs=1e-9)
    assert measure.flatness(freq, piecewise_db(nodes, freq), band=(1e6, 1.18e6)) == pytest.approx(0.7, abs=1e-9)


def test_flatness_ideal_bandpass_edges():
    freq = np.logspace(5, 7, 2001)
    gain = bandpass_db(freq)
    expected = -min(bandpass_db(np.array([0.85e6, 1.18e6])))
    assert measure.flatness(freq, gain) == pytest.approx(expected, abs=1e-3)


def test_flatness_band_outside_data():
    freq = np.logspace(6.1, 7, 101)
    with pytest.raises(ValueError):
        measure.flatness(freq, bandpass_db(freq))


# ---- pole and notch ------------------------------------------------------------

def section(freq, f0=0.786e6, fn=0.4161e6, q=8.656):
    """Band-pass and high-pass notch magnitudes of one biquad."""
    s = 2j * np.pi * freq
    w0, wn = 2 * np.pi * f0, 2 * np.pi * fn
    denominator = s ** 2 + s * w0 / q + w0 ** 2
    return np.abs(s * w0 / q / denominator), np.abs((s ** 2 + wn ** 2) / denominator)


SWEEP = np.logspace(math.log10(0.2e6), math.log10(2e6), 401)


def test_pole_and_notch_between_sweep_points():
    band, notch = section(SWEEP)
    assert measure.peak_frequency(SWEEP, band) == pytest.approx(0.786e6, rel=1e-4)
    assert measure.notch_frequency(SWEEP, notch) == pytest.approx(0.4161e6, rel=1e-4)


def test_pole_and_notch_follow_the_section():
    band, notch = section(SWEEP, f0=0.9e6, fn=0.3e6)
    assert measure.peak_frequency(SWEEP, band) == pytest.approx(0.9e6, rel=1e-4)
    assert measure.notch_frequency(SWEEP, notch) == pytest.approx(0.3e6, rel=1e-4)


def test_peak_of_the_notch_output_is_not_the_notch():
    _, notch = section(SWEEP)
    assert measure.peak_frequency(SWEEP, notch) > 0.786e6


def test_band_pass_has_no_notch():
    band, _ = section(SWEEP)
    with pytest.raises(ValueError, match="no notch"):
        measure.notch_frequency(SWEEP, band)


def test_monotonic_response_has_no_peak():
    with pytest.raises(ValueError, match="no peak"):
        measure.peak_frequency(SWEEP, SWEEP / 1e6)
    with pytest.raises(ValueError, match="no peak"):
        measure.peak_frequency(SWEEP, np.ones_like(SWEEP))


@pytest.mark.parametrize("freq, magnitude", [
    (SWEEP[::-1], section(SWEEP)[0]),
    (SWEEP, np.where(SWEEP > 1e6, np.nan, section(SWEEP)[0])),
    (SWEEP, -section(SWEEP)[0]),
    (SWEEP[:-1], section(SWEEP)[0]),
    (SWEEP[:2], section(SWEEP)[0][:2]),
    (SWEEP, ["peak"] * SWEEP.size),
])
def test_pole_and_notch_garbled(freq, magnitude):
    with pytest.raises(ValueError):
        measure.peak_frequency(freq, magnitude)
    with pytest.raises(ValueError):
        measure.notch_frequency(freq, magnitude)


def test_pole_and_notch_file(tmp_path):
    band, notch = section(SWEEP)
    path = tmp_path / "ac.txt"
    path.write_text("".join(f"{f:.9e} {b:.9e} {f:.9e} {n:.9e}\n" for f, b, n in zip(SWEEP, band, notch)))
    f0, fn = measure.pole_and_notch(path)
    assert fn / f0 == pytest.approx(0.4161 / 0.786, rel=2e-4)


def test_pole_and_notch_file_garbled(tmp_path):
    band, notch = section(SWEEP)
    path = tmp_path / "ac.txt"
    path.write_text("".join(f"{f:.9e} {b:.9e} {2 * f:.9e} {n:.9e}\n" for f, b, n in zip(SWEEP, band, notch)))
    with pytest.raises(ValueError, match="frequency columns"):
        measure.pole_and_notch(path)
    path.write_text("".join(f"{f:.9e} {b:.9e}\n" for f, b in zip(SWEEP, band)))
    with pytest.raises(ValueError):
        measure.pole_and_notch(path)
    with pytest.raises(FileNotFoundError):
        measure.pole_and_notch(tmp_path / "missing.txt")


# ---- tones -------------------------------------------------------------------

def test_tone_amplitude_end_of_uneven_record():
    t = uneven_time(40e-6, 20000)
    startup = np.where(t < 20e-6, 3.0, 1.0)
    y = 0.3 + startup * (0.7 * np.sin(2 * np.pi * 1e6 * t + 0.4) + 0.2 * np.sin(2 * np.pi * 3e6 * t + 1.0))
    assert measure.tone_amplitude(t, y, 1e6, 10) == pytest.approx(0.7, rel=1e-3)
    assert measure.tone_amplitude(t, y, 3e6, 30) == pytest.approx(0.2, rel=1e-3)
    assert measure.tone_amplitude(t, y, 2e6, 20) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("periods", [41, 0, 2.5, None])
def test_tone_amplitude_bad_window(periods):
    t = uneven_time(40e-6, 2000)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, np.sin(2 * np.pi * 1e6 * t), 1e6, periods)


def test_tone_amplitude_garbled_record():
    t = uneven_time(40e-6, 2000)
    y = np.sin(2 * np.pi * 1e6 * t)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t[::-1], y, 1e6, 10)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, np.where(t > 35e-6, np.nan, y), 1e6, 10)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, y[:-1], 1e6, 10)


# ---- power-up ------------------------------------------------------------------

def test_peak_deviation_known():
    t = uneven_time(20e-6, 4000)
    y = 0.2 + np.where(t < 10e-6, 5.0, 0.3) * np.sin(2 * np.pi * 1e6 * t)
    assert measure.peak_deviation(t, y, 0.2, 10e-6) == pytest.approx(0.3, rel=1e-2)
    assert measure.peak_deviation(t, y, -0.2, 10e-6) == pytest.approx(0.7, rel=1e-2)
    assert measure.peak_deviation(t, y, 0.2, 0.0) == pytest.approx(5.0, rel=1e-2)


@pytest.mark.parametrize("start", [20e-6, 25e-6, -1e-6, float("nan")])
def test_peak_deviation_bad_start(start):
    t = np.linspace(0, 20e-6, 201)
    with pytest.raises(ValueError):
        measure.peak_deviation(t, np.zeros_like(t), 0.0, start)


def test_peak_deviation_garbled():
    t = np.linspace(0, 20e-6, 201)
    y = np.sin(2 * np.pi * 1e6 * t)
    with pytest.raises(ValueError):
        measure.peak_deviation(t, np.where(t > 15e-6, np.nan, y), 0.0, 10e-6)
    with pytest.raises(ValueError):
        measure.peak_deviation(t, y[:-1], 0.0, 10e-6)
    with pytest.raises(ValueError):
        measure.peak_deviation(t, y, None, 10e-6)


def three_tones(low, high, seed=2):
    t = uneven_time(30e-6, 30000, seed)
    y = (np.sin(2 * np.pi * 1e6 * t) + low * np.sin(2 * np.pi * 0.3e6 * t + 0.5)
         + high * np.sin(2 * np.pi * 3e6 * t + 1.5))
    return t, y


@pytest.mark.parametrize("low, high", [(0.02, 0.01), (0.01, 0.02)])
def test_selectivity_takes_larger_stop_tone(low, high):
    t, y = three_tones(low, high)
    assert measure.selectivity_db(t, y) == pytest.approx(20 * math.log10(1 / 0.02), abs=0.01)


def test_selectivity_known_ratio():
    t, y = three_tones(0.01, 0.001)
    assert measure.selectivity_db(t, y) == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("window", [10.5e-6, 40e-6, 0, -10e-6])
def test_selectivity_bad_window(window):
    t, y = three_tones(0.01, 0.01)
    with pytest.raises(ValueError):
        measure.selectivity_db(t, y, window=window)


def test_selectivity_without_stop_tones():
    t = uneven_time(30e-6, 3000)
    with pytest.raises(ValueError):
        measure.selectivity_db(t, np.zeros_like(t))


# ---- thd ---------------------------------------------------------------------

def distorted(third=0.0, fifth=0.0, tenth=0.0):
    t = uneven_time(20e-6, 40000, 3)
    w = 2 * np.pi * 1e6
    y = (0.2 + np.sin(w * t) + third * np.sin(3 * w * t + 0.3) + fifth * np.sin(5 * w * t + 1.1)
         + tenth * np.sin(10 * w * t))
    return t, y


def test_thd_one_percent_third():
    t, y = distorted(third=0.01)
    assert measure.thd(t, y, 1e6, 10) == pytest.approx(0.01, abs=2e-4)


def test_thd_sums_harmonics():
    t, y = distorted(third=0.01, fifth=0.005)
    assert measure.thd(t, y, 1e6, 10) == pytest.approx(math.hypot(0.01, 0.005), abs=2e-4)


def test_thd_highest_harmonic():
    t, y = distorted(third=0.01, tenth=0.02)
    assert measure.thd(t, y, 1e6, 10) == pytest.approx(0.01, abs=2e-4)
    assert measure.thd(t, y, 1e6, 10, harmonics=10) == pytest.approx(math.hypot(0.01, 0.02), abs=2e-4)
    assert measure.thd(t, y, 1e6, 10, harmonics=2) == pytest.approx(0.0, abs=2e-4)


@pytest.mark.parametrize("harmonics", [1, 0, 2.0, None])
def test_thd_bad_harmonics(harmonics):
    t, y = distorted(third=0.01)
    with pytest.raises(ValueError):
        measure.thd(t, y, 1e6, 10, harmonics=harmonics)


def test_thd_no_fundamental():
    t = uneven_time(20e-6, 2000)
    with pytest.raises(ValueError):
        measure.thd(t, np.ones_like(t), 1e6, 10)


# ---- noise -------------------------------------------------------------------

def test_integrate_noise_white():
    freq = np.logspace(0, 8, 801)
    density = np.full_like(freq, 10e-12)
    assert measure.integrate_noise(freq, density, (1e3, 1e6)) == pytest.approx(10e-12 * math.sqrt(999e3), rel=1e-9)


def test_integrate_noise_squares_before_integrating():
    freq = np.logspace(0, 8, 801)
    density = 1e-12 * np.sqrt(freq)
    expected = 1e-12 * math.sqrt((1e12 - 1e6) / 2)
    assert measure.integrate_noise(freq, density, (1e3, 1e6)) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("band", [(1e3, 1e9), (0.1, 1e3), (1e6, 1e3), (None, 1e6)])
def test_integrate_noise_bad_band(band):
    freq = np.logspace(0, 8, 81)
    with pytest.raises(ValueError):
        measure.integrate_noise(freq, np.full_like(freq, 1e-12), band)


def test_integrate_noise_garbled_density():
    freq = np.logspace(0, 8, 81)
    with pytest.raises(ValueError):
        measure.integrate_noise(freq, np.full_like(freq, -1e-12), (1e3, 1e6))
    with pytest.raises(ValueError):
        measure.integrate_noise(freq, np.full(80, 1e-12), (1e3, 1e6))


# ---- count error -------------------------------------------------------------

def test_count_error_pct_relative_to_true():
    assert measure.count_error_pct(1.01e6, 1e6) == pytest.approx(1.0, abs=1e-9)
    assert measure.count_error_pct(0.99e6, 1e6) == pytest.approx(1.0, abs=1e-9)
    assert measure.count_error_pct(1e6, 0.8e6) == pytest.approx(25.0, abs=1e-9)
    assert measure.count_error_pct(0.8e6, 1e6) == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("pred, true", [(0, 1e6), (1e6, 0), (float("nan"), 1e6), (1e6, None), ("1e6", 1e6)])
def test_count_error_pct_garbled(pred, true):
    with pytest.raises(ValueError):
        measure.count_error_pct(pred, true)


# ---- test-mode oscillation -----------------------------------------------------

def growing_sine(t, f=1e6, start=1e-6, tau=4e-6, peak=0.1):
    """Sine that starts at start and grows to peak with time constant tau."""
    envelope = np.where(t > start, peak * (1 - np.exp(-(t - start) / tau)), 0.0)
    return envelope * np.sin(2 * np.pi * f * (t - start)) + 1e-9 * (t <= start) * np.sin(2 * np.pi * f * t)


def test_oscillation_frequency_known():
    t = uneven_time(40e-6, 40000)
    y = np.sin(2 * np.pi * 0.93e6 * t)
    assert measure.oscillation_frequency(t, y, 10e-6) == pytest.approx(0.93e6, rel=2e-4)


def test_settling_time_known():
    # 5 % of the peak is reached after tau ln(20) = 12.0 us for tau = 4 us
    t = np.linspace(0, 80e-6, 80001)
    y = growing_sine(t)
    settled = measure.settling_time(t, y, 1e-6)
    assert settled == pytest.approx(4e-6 * math.log(20), abs=0.6e-6)


def test_settling_time_scales_with_tau():
    t = np.linspace(0, 120e-6, 120001)
    fast = measure.settling_time(t, growing_sine(t, tau=2e-6), 1e-6)
    slow = measure.settling_time(t, growing_sine(t, tau=6e-6), 1e-6)
    assert slow == pytest.approx(3 * fast, rel=0.15)


def test_settling_time_not_settled_fails():
    t = np.linspace(0, 30e-6, 30001)
    with pytest.raises(ValueError):
        measure.settling_time(t, growing_sine(t, tau=20e-6), 1e-6)


def test_no_oscillation_fails():
    t = np.linspace(0, 30e-6, 3001)
    with pytest.raises(ValueError):
        measure.cycle_peaks(t, 1e-3 * np.ones_like(t))
    with pytest.raises(ValueError):
        measure.oscillation_frequency(t, np.sin(2 * np.pi * 1e6 * t), 29.5e-6)


# ---- threshold edges ---------------------------------------------------------

def test_edges_known_times_and_directions():
    t = np.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6])
    y = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    first, changes = measure.edges(t, y, 0.9)
    assert first == 0
    assert [level for _, level in changes] == [1, 0]
    assert changes[0][0] == pytest.approx(0.5e-6)
    assert changes[1][0] == pytest.approx(2.5e-6)


def test_edges_interpolate_at_the_threshold_not_the_midpoint():
    t = np.array([0.0, 1e-6])
    first, changes = measure.edges(t, np.array([0.0, 1.8]), 0.45)
    assert changes[0][0] == pytest.approx(0.25e-6)
    first, changes = measure.edges(t, np.array([1.8, 0.0]), 0.45)
    assert first == 1 and changes == [(pytest.approx(0.75e-6), 0)]


def test_edges_garbled_input_fails():
    with pytest.raises(ValueError):
        measure.edges([0.0, 1e-6], [0.0, float("nan")], 0.9)
    with pytest.raises(ValueError):
        measure.edges([0.0], [0.0], 0.9)
    with pytest.raises(ValueError):
        measure.edges([0.0, 1e-6], [0.0, 1.8], None)
