# ==============================================================================
# trimmed.py    tester trim at 27 C, then AC at the corner
# ==============================================================================
import os

import rig
import measure


def response(name):
    data = measure.read_wrdata(os.path.join(rig.env("SIGNOFF_DIR"), name), 2)
    return data[:, 0], data[:, 1]


def body():
    corner = rig.corner()
    code, first = rig.trim()

    # trim point first, then the corner, in one session on one sample; at
    # 27 C and 1.8 V the corner's sweep serves for both
    at_point = (corner["vdd"], corner["temp"]) == (rig.TRIM_VDD, rig.TRIM_T)
    lines = rig.netlist(["Iac   ret iin dc 0 ac 1"])
    control = rig.probe_control()
    control += rig.alter_lines(code, rig.TRIM_VDD, rig.TRIM_T)
    if not at_point:
        control += ["ac dec 100 100k 10meg", "let gain = db(i(vload))", "wrdata trimmed_point_ac.txt gain"]
        control += rig.alter_lines(code, corner["vdd"], corner["temp"])
    control += ["ac dec 100 1k 30meg", "let gain = db(i(vload))", "wrdata trimmed_ac.txt gain"]
    log = rig.run("trimmed", rig.deck("trimmed: AC after trim", lines, control))
    rig.check_probe(first["probe_mv"], rig.figures(log))

    freq, gain = response("trimmed_ac.txt" if at_point else "trimmed_point_ac.txt")
    fc_point = measure.centre_frequency(freq, gain)
    freq, gain = response("trimmed_ac.txt")
    fc = measure.centre_frequency(freq, gain)
    rej_low, rej_high = measure.rejection(freq, gain)
    peak, peak_over = measure.passband_peak(freq, gain)
    rig.emit("code", code, "{:d}")
    rig.emit("count16", first["count"], "{:d}")
    rig.emit("offset_abs_mv", abs(first["probe_mv"]))
    rig.emit("fc_point_mhz", fc_point / 1e6, "{:.5f}")
    rig.emit("fc_point_error_pct", abs(fc_point - 1e6) / 1e6 * 100)
    rig.emit("fc_mhz", fc / 1e6, "{:.5f}")
    rig.emit("fc_error_pct", abs(fc - 1e6) / 1e6 * 100)
    rig.emit("peak_mhz", peak / 1e6, "{:.5f}")
    rig.emit("peak_over_1mhz_db", peak_over)
    rig.emit("gain_db", measure.gain_at(freq, gain, 1e6))
    rig.emit("passband_var_db", measure.flatness(freq, gain))
    rig.emit("rej_low_db", rej_low)
    rig.emit("rej_high_db", rej_high)


if __name__ == "__main__":
    rig.main(body)
