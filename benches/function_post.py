# ==============================================================================
# function_post.py    selectivity of the three-tone transient
# ==============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

WINDOW = 10e-6


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    data = measure.read_wrdata(os.path.join(run_dir, "function_out.txt"), 2)
    t, y = data[:, 0], data[:, 1]
    selectivity = measure.selectivity_db(t, y, 1e6, (0.3e6, 3e6), WINDOW)
    print(f"selectivity_db = {selectivity:.3f}")
    out_ua = measure.tone_amplitude(t, y, 1e6, 10) * 1e6
    print(f"tone_1mhz_ua = {out_ua:.4f}")


if __name__ == "__main__":
    main()
