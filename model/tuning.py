# ==============================================================================
# tuning.py    model fc against trim code at each corner
# ==============================================================================
# python3 -m model.tuning [RUN] reads the block records that the model bench
# left under RUN (default build/signoff/mekband) and writes doc/tuning.png and
# build/model/tuning.csv.
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model.cascade import TARGET_FC  # noqa: E402
from model.law import CODES, NOMINAL_CODE, ModelError  # noqa: E402
from model.parameters import load  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss_cold", "ff_hot"]
RECORD = os.path.join("spec", "model", "{corner}", "model_blocks.json")
WINDOW_PCT = 4


def curves(run):
    """{corner: [fc at codes 0..31]} from the model bench's records under run."""
    found = {}
    for corner in CORNERS:
        model, _ = load(os.path.join(run, RECORD.format(corner=corner)))
        found[corner] = [model.centre_frequency(code) for code in CODES]
    return found


def best_code(fcs):
    """The code nearest 1 MHz on a curve and its error in percent."""
    errors = [abs(fc / TARGET_FC - 1) * 100 for fc in fcs]
    code = min(CODES, key=lambda index: errors[index])
    return code, errors[code]


def write_csv(found, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "fc_mhz", "error_pct"])
        for corner, fcs in found.items():
            for code, fc in zip(CODES, fcs):
                writer.writerow([corner, code, f"{fc / 1e6:.6f}", f"{(fc / TARGET_FC - 1) * 100:.4f}"])


def plot(found, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, fcs in found.items():
        axes.plot(list(CODES), [fc / 1e6 for fc in fcs], marker=".", label=corner)
    axes.axhspan(1 - WINDOW_PCT / 100, 1 + WINDOW_PCT / 100, color="grey", alpha=0.15, linewidth=0)
    axes.axvline(NOMINAL_CODE, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlim(0, 31)
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("fc (MHz)")
    axes.set_title("Tuning curve from the model (model bench block records)")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)


def main(run=os.path.join(ROOT, "build", "signoff", "mekband")):
    try:
        found = curves(run)
    except ModelError as error:
        sys.exit(f"tuning: {error}")
    write_csv(found, os.path.join(ROOT, "build", "model", "tuning.csv"))
    plot(found, os.path.join(ROOT, "doc", "tuning.png"))
    for corner, fcs in found.items():
        code, error = best_code(fcs)
        print(f"{corner}: fc16 = {fcs[NOMINAL_CODE] / 1e6:.4f} MHz, span {fcs[0] / 1e6:.4f} to "
              f"{fcs[-1] / 1e6:.4f} MHz, nearest code {code} at {error:.2f} %")


if __name__ == "__main__":
    main(*sys.argv[1:])
