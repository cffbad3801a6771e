# ==============================================================================
# measure.py    filter figures from ngspice results
# ==============================================================================

import math
from pathlib import Path

import numpy as np


# ---- input checks ------------------------------------------------------------

def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    return value


def _record(x_name, x, y_name, y, strict=True):
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{x_name} and {y_name} must be numeric arrays: {error}") from None
    if x.ndim != 1 or y.shape != x.shape:
        raise ValueError(f"{x_name} and {y_name} must be 1-D and of one length, not {x.shape} and {y.shape}")
    if x.size < 2:
        raise ValueError(f"{x_name} holds {x.size} points, at least 2 are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{x_name} or {y_name} holds a value that is not finite")
    steps = np.diff(x)
    if np.any(steps <= 0) if strict else np.any(steps < 0):
        raise ValueError(f"{x_name} must increase")
    return x, y


def _spectrum(freq, gain_db):
    freq, gain_db = _record("freq", freq, "gain_db", gain_db)
    if freq[0] <= 0:
        raise ValueError("freq must be positive")
    return freq, gain_db


def _band(freq, name, band):
    low, high = (_positive(f"{name} edge", edge) for edge in band)
    if low >= high:
        raise ValueError(f"{name} {band} must run from low to high")
    if low < freq[0] or high > freq[-1]:
        raise ValueError(f"{name} {low:g} to {high:g} Hz lies outside the data, {freq[0]:g} to {freq[-1]:g} Hz")
    return low, high


def _in_band(freq, gain_db, low, high):
    inside = (freq > low) & (freq < high)
    return np.concatenate(([gain_at(freq, gain_db, low)], gain_db[inside], [gain_at(freq, gain_db, high)]))


def _crossing(freq, gain_db, level, first, second):
    span = np.log10(freq[second] / freq[first])
    fraction = (level - gain_db[first]) / (gain_db[second] - gain_db[first])
    return freq[first] * 10 ** (fraction * span)


def _uniform(t, y, start, count):
    grid = start + (t[-1] - start) * np.arange(count) / count
    return grid, np.interp(grid, t, y)


# ---- files -------------------------------------------------------------------

def read_wrdata(path, ncols):
    """Array (rows, ncols) from an ngspice wrdata file; ncols counts the x columns too."""
    if isinstance(ncols, bool) or not isinstance(ncols, (int, np.integer)) or ncols < 2 or ncols % 2:
        raise ValueError(f"ncols must be an even count of columns, not {ncols!r}")
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != ncols:
            raise ValueError(f"{path}:{number}: {len(words)} columns, {ncols} expected")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not numeric: {line.strip()[:80]}") from None
        if not all(map(math.isfinite, row)):
            raise ValueError(f"{path}:{number}: a value is not finite: {line.strip()[:80]}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data")
    return np.array(rows)


# ---- frequency response ------------------------------------------------------

def gain_at(freq, gain_db, f):
    """Gain at f, interpolated linearly in log f."""
    freq, gain_db = _spectrum(freq, gain_db)
    f = _positive("f", f)
    if f < freq[0] or f > freq[-1]:
        raise ValueError(f"{f:g} Hz lies outside the data, {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(np.log10(f), np.log10(freq), gain_db))


def centre_frequency(freq, gain_db):
    """Geometric mean of the two edges 3 dB below the passband maximum."""
    freq, gain_db = _spectrum(freq, gain_db)
    peak = int(np.argmax(gain_db))
    level = gain_db[peak] - 3.0
    below = np.flatnonzero(gain_db[:peak] < level)
    above = np.flatnonzero(gain_db[peak:] < level)
    if below.size == 0:
        raise ValueError("the response never falls 3 dB below its maximum under the passband")
    if above.size == 0:
        raise ValueError("the response never falls 3 dB below its maximum over the passband")
    lower = below[-1]
    upper = peak + above[0]
    f_low = _crossing(freq, gain_db, level, lower, lower + 1)
    f_high = _crossing(freq, gain_db, level, upper - 1, upper)
    return math.sqrt(f_low * f_high)


def passband_peak(freq, gain_db, f_ref=1e6):
    """Frequency of the response's maximum, and its height over the gain at f_ref."""
    freq, gain_db = _spectrum(freq, gain_db)
    peak = int(np.argmax(gain_db))
    if peak in (0, freq.size - 1):
        raise ValueError("the response has its maximum at an end of the sweep")
    return _extremum(freq, gain_db, peak), float(gain_db[peak] - gain_at(freq, gain_db, f_ref))


def rejection(freq, gain_db, f_ref=1e6, low=(1e3, 0.45e6), high=(2.2e6, 30e6)):
    """Gain at f_ref minus the highest gain in the low and in the high stopband."""
    freq, gain_db = _spectrum(freq, gain_db)
    reference = gain_at(freq, gain_db, f_ref)
    worst_low = np.max(_in_band(freq, gain_db, *_band(freq, "low band", low)))
    worst_high = np.max(_in_band(freq, gain_db, *_band(freq, "high band", high)))
    return float(reference - worst_low), float(reference - worst_high)


def flatness(freq, gain_db, band=(0.85e6, 1.18e6)):
    """Highest minus lowest gain in the band."""
    freq, gain_db = _spectrum(freq, gain_db)
    inside = _in_band(freq, gain_db, *_band(freq, "band", band))
    return float(np.max(inside) - np.min(inside))


def _extremum(freq, values, index):
    """Vertex of the parabola through three points around index, in log f."""
    x = np.log10(freq[index - 1:index + 2])
    y = values[index - 1:index + 2]
    slopes = np.diff(y) / np.diff(x)
    curvature = (slopes[1] - slopes[0]) / (x[2] - x[0])
    if curvature == 0:
        return float(freq[index])
    vertex = (x[0] + x[1]) / 2 - slopes[0] / (2 * curvature)
    return float(10 ** np.clip(vertex, x[0], x[2]))


def _magnitude(freq, magnitude):
    freq, magnitude = _record("freq", freq, "magnitude", magnitude)
    if freq[0] <= 0:
        raise ValueError("freq must be positive")
    if freq.size < 3:
        raise ValueError(f"freq holds {freq.size} points, at least 3 are needed")
    if np.any(magnitude < 0):
        raise ValueError("magnitude must not be negative")
    return freq, magnitude


def peak_frequency(freq, magnitude, margin_db=3.0):
    """Frequency of the highest magnitude, between sweep points.

    The peak must stand margin_db above both ends of the sweep.
    """
    freq, magnitude = _magnitude(freq, magnitude)
    if np.any(magnitude == 0):
        raise ValueError("magnitude must be positive")
    gain_db = 20 * np.log10(magnitude)
    index = int(np.argmax(gain_db))
    if gain_db[index] - max(gain_db[0], gain_db[-1]) < margin_db:
        raise ValueError(f"no peak {margin_db:g} dB above both ends of the sweep")
    return _extremum(freq, gain_db, index)


def notch_frequency(freq, magnitude, margin_db=6.0):
    """Frequency of the lowest magnitude, between sweep points.

    Power is fitted rather than dB, because it is smooth through a deep notch.
    The notch must lie margin_db below both ends of the sweep.
    """
    freq, magnitude = _magnitude(freq, magnitude)
    index = int(np.argmin(magnitude))
    if magnitude[index] * 10 ** (margin_db / 20) > min(magnitude[0], magnitude[-1]):
        raise ValueError(f"no notch {margin_db:g} dB below both ends of the sweep")
    return _extremum(freq, magnitude ** 2, index)


def pole_and_notch(path):
    """Pole and notch frequencies from a wrdata file of band-pass and notch magnitudes."""
    data = read_wrdata(path, 4)
    if not np.array_equal(data[:, 0], data[:, 2]):
        raise ValueError(f"{path}: the two frequency columns differ")
    return peak_frequency(data[:, 0], data[:, 1]), notch_frequency(data[:, 0], data[:, 3])


# ---- transient ---------------------------------------------------------------

def harmonic_amplitudes(t, y, f0, periods, orders):
    """Amplitudes of the given harmonics of f0 over the last whole periods, by DFT."""
    t, y = _record("t", t, "y", y, strict=False)
    f0 = _positive("f0", f0)
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise ValueError(f"periods must be a positive whole number, not {periods!r}")
    start = t[-1] - periods / f0
    if start < t[0]:
        raise ValueError(f"{periods} periods of {f0:g} Hz need {periods / f0:g} s, the record holds {t[-1] - t[0]:g} s")

    # Resample well above the highest order and above the original density, because
    # ngspice steps are uneven and a DFT needs a uniform grid.
    orders = np.asarray(orders, dtype=int)
    points = np.count_nonzero(t >= start)
    count = int(max(4 * points, 64 * periods * orders.max(), 1024))
    grid, samples = _uniform(t, y, start, count)
    phase = np.exp(-2j * np.pi * np.outer(orders * f0, grid - start))
    return 2 * np.abs(np.sum(phase * samples, axis=1)) / count


def tone_amplitude(t, y, f, periods):
    """Amplitude of the tone at f over the last whole periods of the record."""
    return float(harmonic_amplitudes(t, y, f, periods, [1])[0])


def selectivity_db(t, y, f_pass=1e6, f_stop=(0.3e6, 3e6), window=10e-6):
    """Pass tone amplitude over the larger stop tone, in dB, over the last window."""
    window = _positive("window", window)
    tones = [_positive("f_pass", f_pass), *(_positive("f_stop", f) for f in f_stop)]
    periods = []
    for f in tones:
        whole = round(window * f)
        if whole < 1 or abs(window * f - whole) > 1e-6 * window * f:
            raise ValueError(f"a window of {window:g} s is not a whole number of periods of {f:g} Hz")
        periods.append(whole)
    amplitudes = [tone_amplitude(t, y, f, n) for f, n in zip(tones, periods)]
    stop = max(amplitudes[1:])
    floor = 1e-9 * np.max(np.abs(np.asarray(y, dtype=float)))
    if amplitudes[0] <= floor or stop <= floor:
        raise ValueError("the pass tone or both stop tones are missing, so the ratio has no value")
    return 20 * math.log10(amplitudes[0] / stop)


def peak_deviation(t, y, reference, start):
    """Largest |y - reference| from start to the end of the record."""
    t, y = _record("t", t, "y", y, strict=False)
    reference = _finite("reference", reference)
    start = _finite("start", start)
    late = t >= start
    if start < t[0] or np.count_nonzero(late) < 2:
        raise ValueError(f"start {start:g} s leaves fewer than two points of the record, {t[0]:g} to {t[-1]:g} s")
    return float(np.max(np.abs(y[late] - reference)))


def thd(t, y, f0, periods, harmonics=9):
    """Total harmonic distortion as a ratio, from the 2nd up to the given harmonic."""
    if isinstance(harmonics, bool) or not isinstance(harmonics, (int, np.integer)) or harmonics < 2:
        raise ValueError(f"harmonics must be a whole number of 2 or more, not {harmonics!r}")
    amplitudes = harmonic_amplitudes(t, y, f0, periods, range(1, harmonics + 1))
    if amplitudes[0] <= 1e-9 * np.max(np.abs(np.asarray(y, dtype=float))):
        raise ValueError("the record holds no fundamental")
    return float(math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


# ---- noise and count ---------------------------------------------------------

def integrate_noise(freq, density, band):
    """RMS of a density (per root hertz) over the band, by the trapezoid of its square."""
    freq, density = _record("freq", freq, "density", density)
    if np.any(density < 0):
        raise ValueError("density must not be negative")
    low, high = _band(freq, "band", band)
    inside = (freq > low) & (freq < high)
    square = density ** 2
    edges = np.interp([low, high], freq, square)
    points = np.concatenate(([low], freq[inside], [high]))
    values = np.concatenate(([edges[0]], square[inside], [edges[1]]))
    return float(math.sqrt(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points))))


def count_error_pct(fc_pred, fc_true):
    """Error of the predicted centre frequency in percent of the true one."""
    fc_pred = _positive("fc_pred", fc_pred)
    fc_true = _positive("fc_true", fc_true)
    return abs(fc_pred - fc_true) / fc_true * 100


# ---- test-mode oscillation ---------------------------------------------------

def cycle_peaks(t, y):
    """Times and heights of the positive peak in each cycle between rising zero crossings."""
    t, y = _record("t", t, "y", y, strict=False)
    rising = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    if len(rising) < 3:
        raise ValueError("fewer than three rising zero crossings: no oscillation")
    times, heights = [], []
    for first, second in zip(rising[:-1], rising[1:]):
        k = first + int(np.argmax(y[first:second + 1]))
        times.append(t[k])
        heights.append(y[k])
    return np.array(times), np.array(heights)


def edges(t, y, threshold):
    """Level at the first point, then (time, new level) at each crossing of threshold."""
    t, y = _record("t", t, "y", y, strict=False)
    threshold = _finite("threshold", threshold)
    high = y > threshold
    change = np.nonzero(high[1:] != high[:-1])[0]
    times = t[change] + (threshold - y[change]) * (t[change + 1] - t[change]) / (y[change + 1] - y[change])
    return int(high[0]), [(float(time), int(high[k + 1])) for time, k in zip(times, change)]


def oscillation_frequency(t, y, start):
    """Mean frequency from the rising zero crossings after start."""
    t, y = _record("t", t, "y", y, strict=False)
    rising = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    crossings = t[rising] - y[rising] * (t[rising + 1] - t[rising]) / (y[rising + 1] - y[rising])
    crossings = crossings[crossings >= start]
    if len(crossings) < 3:
        raise ValueError(f"fewer than three rising zero crossings after {start:g} s")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def settling_time(t, y, start, tail=10e-6, tolerance=0.05):
    """Time from start until every later cycle peak stays within tolerance of the settled peak."""
    tail = _positive("tail", tail)
    times, heights = cycle_peaks(t, y)
    late = heights[times >= times[-1] - tail]
    if len(late) < 3:
        raise ValueError("the record ends before the oscillation has a settled tail")
    settled = float(np.median(late))
    if settled <= 0:
        raise ValueError("the settled peak is not positive")
    outside = np.nonzero(np.abs(heights - settled) > tolerance * settled)[0]
    if len(outside) == 0:
        return float(max(times[0] - start, 0.0))
    if outside[-1] == len(heights) - 1:
        raise ValueError("the oscillation has not settled by the end of the record")
    return float(times[outside[-1] + 1] - start)
