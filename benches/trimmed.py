# ==============================================================================
# trimmed.py    tester trim at 27 C, then AC at the corner
# ==============================================================================
import os

import rig
import measure


def body():
    corner = rig.corner()
    code, first = rig.trim()

    lines = rig.netlist(["Iac   ret iin dc 0 ac 1"])
    control = rig.probe_control()
    control += rig.alter_lines(code, corner["vdd"], corner["temp"])
    control += ["ac dec 100 1k 30meg", "let gain = db(i(vload))", "wrdata trimmed_ac.txt gain"]
    log = rig.run("trimmed", rig.deck("trimmed: AC after trim", lines, control))
    rig.check_probe(first["probe_mv"], rig.figures(log))

    data = measure.read_wrdata(os.path.join(rig.env("SIGNOFF_DIR"), "trimmed_ac.txt"), 2)
    freq, gain = data[:, 0], data[:, 1]
    fc = measure.centre_frequency(freq, gain)
    rej_low, rej_high = measure.rejection(freq, gain)
    rig.emit("code", code, "{:d}")
    rig.emit("count16", first["count"], "{:d}")
    rig.emit("fc_mhz", fc / 1e6, "{:.5f}")
    rig.emit("fc_error_pct", abs(fc - 1e6) / 1e6 * 100)
    rig.emit("gain_db", measure.gain_at(freq, gain, 1e6))
    rig.emit("passband_var_db", measure.flatness(freq, gain))
    rig.emit("rej_low_db", rej_low)
    rig.emit("rej_high_db", rej_high)


if __name__ == "__main__":
    rig.main(body)
