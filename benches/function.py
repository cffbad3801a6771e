# ==============================================================================
# function.py    whole filter, three tones, transient at code 16
# ==============================================================================
import os

import rig
import measure

TONE = "0.6u"
WINDOW = 10e-6


def body():
    corner = rig.corner()
    lines = rig.netlist([
        f"Isig  ret iin sin(0 {TONE} 1meg)",
        f"Isl   ret iin sin(0 {TONE} 0.3meg)",
        f"Ish   ret iin sin(0 {TONE} 3meg)",
    ])
    control = rig.alter_lines(16, corner["vdd"], corner["temp"]) + [
        "save v(iin) v(xdut.vg) i(vload)",
        "op",
        "let vin_offset_mv = abs(v(iin) - v(xdut.vg)) * 1000",
        "let iout_dc_ua = abs(i(vload)) * 1e6",
        "let vg_v = v(xdut.vg)",
        "let iin_dc_ua = abs(v(iin) - 0.8) / 100e3 * 1e6",
        'echo "vin_offset_mv = $&vin_offset_mv"',
        'echo "iout_dc_ua = $&iout_dc_ua"',
        'echo "vg_v = $&vg_v"',
        'echo "iin_dc_ua = $&iin_dc_ua"',
        "tran 5n 40u 0 20n",
        "linearize i(vload)",
        "wrdata function_out.txt i(vload)",
    ]
    log = rig.run("function", rig.deck("function: three tones at code 16", lines, control))
    values = rig.figures(log)
    for name, value in zip(("vin_offset_mv", "iout_dc_ua", "vg_v", "iin_dc_ua"),
                           rig.need(values, "vin_offset_mv", "iout_dc_ua", "vg_v", "iin_dc_ua")):
        rig.emit(name, value, "{:.5f}")

    data = measure.read_wrdata(os.path.join(rig.env("SIGNOFF_DIR"), "function_out.txt"), 2)
    t, y = data[:, 0], data[:, 1]
    rig.emit("selectivity_db", measure.selectivity_db(t, y, 1e6, (0.3e6, 3e6), WINDOW), "{:.3f}")
    rig.emit("tone_1mhz_ua", measure.tone_amplitude(t, y, 1e6, 10) * 1e6)


if __name__ == "__main__":
    rig.main(body)
