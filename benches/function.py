# ==============================================================================
# function.py    whole filter, three tones, transient at code 16
# ==============================================================================
import os

import rig
import measure

TONE = "0.6u"
WINDOW = 10e-6
IDLE_START = 80e-6
IDLE_STOP = 90e-6


def power_up(corner, iout_op):
    """Idle filter after a supply ramp: largest step of IOUT from its DC value late in the run."""
    lines = rig.netlist([], supply=rig.supply_wave(True))
    # the supply ramps, so only the trim pins and the temperature are altered
    control = [line for line in rig.alter_lines(16, corner["vdd"], corner["temp"]) if not line.startswith("alter Vdd")]
    control += [
        "save i(vload)",
        f"tran 10n {IDLE_STOP} 0 20n",
        "linearize i(vload)",
        "wrdata function_ramp_out.txt i(vload)",
    ]
    rig.run("function_ramp", rig.deck("function: supply ramp, idle input, code 16", lines, control))
    data = measure.read_wrdata(os.path.join(rig.env("SIGNOFF_DIR"), "function_ramp_out.txt"), 2)
    return measure.peak_deviation(data[:, 0], data[:, 1], iout_op, IDLE_START)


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
        "let iout_op_ua = i(vload) * 1e6",
        'echo "iout_op_ua = $&iout_op_ua"',
        'echo "vin_offset_mv = $&vin_offset_mv"',
        'echo "iout_dc_ua = $&iout_dc_ua"',
        'echo "vg_v = $&vg_v"',
        'echo "iin_dc_ua = $&iin_dc_ua"',
        "tran 5n 60u 0 20n",
        "linearize i(vload)",
        "wrdata function_out.txt i(vload)",
    ]
    log = rig.run("function", rig.deck("function: three tones at code 16", lines, control))
    values = rig.figures(log)
    for name, value in zip(("vin_offset_mv", "iout_dc_ua", "vg_v", "iin_dc_ua"),
                           rig.need(values, "vin_offset_mv", "iout_dc_ua", "vg_v", "iin_dc_ua")):
        rig.emit(name, value, "{:.5f}")
    (iout_op,) = rig.need(values, "iout_op_ua")

    data = measure.read_wrdata(os.path.join(rig.env("SIGNOFF_DIR"), "function_out.txt"), 2)
    t, y = data[:, 0], data[:, 1]
    rig.emit("selectivity_db", measure.selectivity_db(t, y, 1e6, (0.3e6, 3e6), WINDOW), "{:.3f}")
    rig.emit("tone_1mhz_ua", measure.tone_amplitude(t, y, 1e6, 10) * 1e6)
    rig.emit("ramp_out_dev_ua", power_up(corner, iout_op * 1e-6) * 1e6, "{:.5f}")


if __name__ == "__main__":
    rig.main(body)
