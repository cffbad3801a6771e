# ==============================================================================
# overload.py    idle filter after a supply ramp, code 16
# ==============================================================================
import os

import rig
import measure

IDLE_START = 80e-6
IDLE_STOP = 90e-6


def operating_point(corner):
    """IOUT at the operating point with a steady supply, in A."""
    lines = rig.netlist([])
    control = rig.alter_lines(16, corner["vdd"], corner["temp"]) + [
        "op",
        "let iout_op_ua = i(vload) * 1e6",
        'echo "iout_op_ua = $&iout_op_ua"',
    ]
    log = rig.run("overload_op", rig.deck("overload: operating point, code 16", lines, control))
    (iout_op,) = rig.need(rig.figures(log), "iout_op_ua")
    return iout_op * 1e-6


def power_up(corner, iout_op):
    """Largest step of IOUT from its DC value late in the run after a supply ramp."""
    lines = rig.netlist([], supply=rig.supply_wave(True))
    # the supply ramps, so only the trim pins and the temperature are altered
    control = [line for line in rig.alter_lines(16, corner["vdd"], corner["temp"]) if not line.startswith("alter Vdd")]
    control += [
        "save i(vload)",
        f"tran 10n {IDLE_STOP} 0 20n",
        "linearize i(vload)",
        "wrdata overload_ramp_out.txt i(vload)",
    ]
    rig.run("overload_ramp", rig.deck("overload: supply ramp, idle input, code 16", lines, control))
    data = measure.read_wrdata(os.path.join(rig.env("SIGNOFF_DIR"), "overload_ramp_out.txt"), 2)
    return measure.peak_deviation(data[:, 0], data[:, 1], iout_op, IDLE_START)


def body():
    corner = rig.corner()
    rig.emit("ramp_out_dev_ua", power_up(corner, operating_point(corner)) * 1e6, "{:.5f}")


if __name__ == "__main__":
    rig.main(body)
