# ==============================================================================
# thd.py    trim, then a full-scale 1 MHz transient
# ==============================================================================
import collections
import os

import rig
import measure

SETTLE = 24e-6
PERIODS = 10


def body():
    corner = rig.corner()
    code, first = rig.trim()
    stop = SETTLE + PERIODS * 1e-6

    levels, meters = rig.metered_levels()
    lines = rig.netlist(["Isig  ret iin sin(0 2u 1meg)"], levels=levels)
    control = rig.probe_control()
    control += rig.alter_lines(code, corner["vdd"], corner["temp"])
    control += [
        "save i(vload) i(vdd) " + " ".join(vector for vector, _, _ in meters),
        f"tran 5n {stop} 0 10n",
        f"meas tran idd_avg avg i(vdd) from={SETTLE} to={stop}",
        'echo "idd = $&idd_avg"',
    ]
    for number, (vector, _, _) in enumerate(meters):
        control.append(f"meas tran meter{number}_avg avg {vector} from={SETTLE} to={stop}")
        control.append(f'echo "meter{number} = $&meter{number}_avg"')
    control += ["linearize i(vload)", "wrdata thd_out.txt i(vload)"]
    log = rig.run("thd", rig.deck("thd: full scale after trim", lines, control))
    values = rig.figures(log)
    rig.check_probe(first["probe_mv"], values)
    (idd,) = rig.need(values, "idd")

    data = measure.read_wrdata(os.path.join(rig.env("SIGNOFF_DIR"), "thd_out.txt"), 2)
    ratio = measure.thd(data[:, 0], data[:, 1], 1e6, PERIODS)
    rig.emit("code", code, "{:d}")
    rig.emit("thd_pct", ratio * 100)
    rig.emit("thd_db", 20 * measure.math.log10(ratio))
    rig.emit("power_mw", abs(idd) * corner["vdd"] * 1e3)
    rig.emit("out_ua", measure.tone_amplitude(data[:, 0], data[:, 1], 1e6, PERIODS) * 1e6)

    # supply current of every leaf, and by kind of leaf
    currents = rig.need(values, *(f"meter{number}" for number in range(len(meters))))
    by_kind = collections.Counter()
    leaves = {path: cell for _, path, cell in meters
              if not any(other.startswith(path + ".") for _, other, _ in meters)}
    for (_, path, cell), current in zip(meters, currents):
        if path in leaves:
            rig.emit(f"idd_{path.replace('.', '_')}_ua", current * 1e6, "{:.2f}")
            by_kind[cell] += current
    for cell, current in sorted(by_kind.items()):
        rig.emit(f"idd_{cell}_ua", current * 1e6, "{:.2f}")
    rig.emit("idd_leaves_ua", sum(by_kind.values()) * 1e6, "{:.2f}")
    rig.emit("idd_ua", abs(idd) * 1e6, "{:.2f}")


if __name__ == "__main__":
    rig.main(body)
