# ==============================================================================
# count.py    test-mode count against the untrimmed AC centre frequency
# ==============================================================================

import rig
import measure
from tester import trim as tester


def body():
    corner = rig.corner()
    result = rig.test_mode_run("count", corner["temp"], corner["vdd"], 16)
    rig.emit("count", result["count"], "{:d}")
    rig.emit("done", int(result["done"]), "{:d}")

    record = measure.read_wrdata(result["z1_file"], 2)
    t, z1 = record[:, 0], record[:, 1]
    startup = measure.settling_time(t, z1, rig.TEST_RISE)
    f_osc = measure.oscillation_frequency(t, z1, result["end"] - 20e-6)
    rig.emit("startup_us", startup * 1e6)
    rig.emit("f_osc_mhz", f_osc / 1e6, "{:.5f}")

    fc = rig.fc_code16(corner)
    rig.emit("fc_mhz", fc / 1e6, "{:.5f}")
    rig.emit("k_ratio", fc / f_osc, "{:.5f}")

    # the trim range is the tester's concern; the row judges the prediction itself
    predicted = tester.characterise_fc(result["count"], result["done"])
    rig.emit("fc_pred_mhz", predicted / 1e6, "{:.5f}")
    rig.emit("count_error_pct", measure.count_error_pct(predicted, fc))


if __name__ == "__main__":
    rig.main(body)
