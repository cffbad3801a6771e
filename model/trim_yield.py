# ==============================================================================
# trim_yield.py    dies within 4 % after the 27 C trim
# ==============================================================================
# python3 -m model.trim_yield CORNERS SAMPLES reads the model bench's block
# records: under CORNERS each process corner at 27 C, 1.8 V and at the four
# supply and temperature extremes, under SAMPLES the mismatch samples at tt.
# It writes build/model/trim_yield.csv and doc/trim_yield.png.
import csv
import glob
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model.cascade import SECTIONS, TARGET_FC  # noqa: E402
from model.law import CODES, NOMINAL_CODE, ModelError  # noqa: E402
from model.parameters import build  # noqa: E402
from tester import trim as tester  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# process coordinate of each corner's devices and passives; the corners are 3 sigma
PROCESS = {"ss_cold": -1.0, "tt": 0.0, "ff_hot": 1.0}
PROCESS_SIGMA = 1 / 3
TRIM_POINT = (27.0, 1.8)
EXTREMES = [(-40.0, 1.62), (-40.0, 1.98), (85.0, 1.62), (85.0, 1.98)]
WINDOW_PCT = 4.0
DIES = 20000
SEED = 1


def records(folder):
    """Block records under a folder, each with its corner stamp."""
    found = []
    for path in sorted(glob.glob(os.path.join(folder, "**", "model_blocks.json"), recursive=True)):
        with open(path) as handle:
            try:
                found.append(json.load(handle))
            except ValueError as error:
                raise ModelError(f"{path}: {error}") from None
    if not found:
        raise ModelError(f"no block records under {folder}")
    return found


def tuning(record):
    """fc at every code and section 1's pole at code 16, which the test-mode count measures."""
    model, _ = build(record)
    return np.array([model.centre_frequency(code) for code in CODES]), model.pole(SECTIONS[0])[0]


def process_tables(folder):
    """{corner: {(temp, vdd): (fc at every code, section 1's f0)}} with every point of the grid present."""
    tables = {}
    for record in records(folder):
        stamp = record["corner"]
        if stamp.get("mismatch"):
            continue
        point = (round(float(stamp["temp"]), 1), round(float(stamp["vdd"]), 2))
        tables.setdefault(stamp["name"], {})[point] = tuning(record)
    for corner in PROCESS:
        missing = [point for point in [TRIM_POINT] + EXTREMES if point not in tables.get(corner, {})]
        if missing:
            raise ModelError(f"no block record of {corner} at {', '.join(f'{t:g} C {v:g} V' for t, v in missing)}")
    return tables


def mismatch_spread(folder, nominal):
    """Covariance of the samples' relative deviations: fc at every code, then section 1's f0."""
    found = [tuning(record) for record in records(folder) if record["corner"].get("mismatch")]
    if len(found) < 3:
        raise ModelError(f"{len(found)} mismatch samples under {folder}, three or more are needed")
    deviations = np.array([np.append(curve / nominal[0] - 1, pole / nominal[1] - 1) for curve, pole in found])
    return deviations, np.cov(deviations, rowvar=False)


def interpolate(tables, process):
    """fc curves and section 1's f0 at every grid point, quadratic in the process through the three corners."""
    corners = sorted(PROCESS, key=PROCESS.get)
    x = np.array([PROCESS[corner] for corner in corners])
    weights = []
    for index in range(3):
        others = [x[other] for other in range(3) if other != index]
        weights.append((process - others[0]) * (process - others[1]) / ((x[index] - others[0]) * (x[index] - others[1])))
    return {point: tuple(sum(weight * tables[corner][point][part] for weight, corner in zip(weights, corners))
                         for part in range(2))
            for point in [TRIM_POINT] + EXTREMES}


def die(tables, covariance, rng):
    """Worst fc error over supply and temperature of one die after the tester's trim, in percent.

    The tester counts section 1's test oscillation, so the count follows
    section 1's f0 and not fc: its constant K_TT holds at the nominal tt die.
    """
    process = float(np.clip(rng.normal(0, PROCESS_SIGMA), -1, 1))
    grid = interpolate(tables, process)
    draw = rng.multivariate_normal(np.zeros(len(CODES) + 1), covariance, method="svd")
    scale, pole_scale = 1 + draw[:-1], 1 + draw[-1]
    nominal_fc, nominal_pole = tables["tt"][TRIM_POINT][0][NOMINAL_CODE], tables["tt"][TRIM_POINT][1]
    oscillation = nominal_fc / tester.K_TT * grid[TRIM_POINT][1] * pole_scale / nominal_pole
    count = int(round(tester.PERIODS * tester.CLOCK_HZ / oscillation))
    try:
        code = tester.procedure(count, True)
    except tester.TrimReject:
        return process, None, float("inf")
    errors = [abs(grid[point][0][code] * scale[code] / TARGET_FC - 1) * 100 for point in [TRIM_POINT] + EXTREMES]
    return process, code, max(errors)


def run(corners, samples, dies=DIES, seed=SEED):
    tables = process_tables(corners)
    deviations, covariance = mismatch_spread(samples, tables["tt"][TRIM_POINT])
    rng = np.random.default_rng(seed)
    results = [die(tables, covariance, rng) for _ in range(dies)]
    return results, covariance, deviations


def write(results, path_csv, path_png):
    os.makedirs(os.path.dirname(path_csv), exist_ok=True)
    errors = np.array([error for _, _, error in results])
    passed = float(np.mean(errors <= WINDOW_PCT))
    with open(path_csv, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["die", "process", "code", "worst_error_pct"])
        for index, (process, code, error) in enumerate(results):
            writer.writerow([index, f"{process:.4f}", "" if code is None else code, f"{error:.4f}"])

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    finite = errors[np.isfinite(errors)]
    axes.hist(finite, bins=60, color="tab:blue")
    axes.axvline(WINDOW_PCT, color="grey", linestyle=":")
    axes.set_xlabel("worst |fc - 1 MHz| over -40 to 85 C, 1.62 to 1.98 V, after trim (%)")
    axes.set_ylabel("dies")
    axes.set_title(f"Trim yield from the model: {passed * 100:.1f} % of {len(errors)} dies within {WINDOW_PCT:g} %")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path_png)
    return passed, float(np.mean(~np.isfinite(errors))), float(np.percentile(finite, 99)) if finite.size else None


def main(corners, samples):
    try:
        results, covariance, deviations = run(corners, samples)
    except (ModelError, KeyError) as error:
        sys.exit(f"trim_yield: {error}")
    passed, rejected, worst = write(results, os.path.join(ROOT, "build", "model", "trim_yield.csv"),
                                    os.path.join(ROOT, "doc", "trim_yield.png"))
    sigma = np.sqrt(np.diag(covariance))
    print(f"mismatch: {deviations.shape[0]} samples, 1 sigma of fc at code 16 {sigma[NOMINAL_CODE] * 100:.2f} %, "
          f"of section 1's f0 {sigma[-1] * 100:.2f} %")
    print(f"trim yield: {passed * 100:.2f} % of {len(results)} dies within {WINDOW_PCT:g} %, "
          f"{rejected * 100:.2f} % rejected by the tester, 99th percentile {worst:.2f} %")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m model.trim_yield CORNERS SAMPLES")
    main(*sys.argv[1:])
