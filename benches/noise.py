# ==============================================================================
# noise.py    trim, then input-referred noise from .noise
# ==============================================================================
import os

import rig
import measure

BAND = (0.85e6, 1.18e6)


def body():
    corner = rig.corner()
    code, first = rig.trim()

    # KLU breaks .noise, so this deck uses the Sparse solver
    lines = rig.netlist(["Iac   ret iin dc 0 ac 1"]) + [
        ".options sparse",
        "Hsense onode 0 Vload 1",
        "Rsense onode 0 1meg",
    ]
    control = rig.probe_control()
    control += rig.alter_lines(code, corner["vdd"], corner["temp"])
    control += [
        "noise v(onode) Iac dec 100 0.8meg 1.25meg",
        "setplot noise1",
        "wrdata noise_in.txt inoise_spectrum",
    ]
    log = rig.run("noise", rig.deck("noise: .noise after trim", lines, control))
    rig.check_probe(first["probe_mv"], rig.figures(log))

    data = measure.read_wrdata(os.path.join(rig.env("SIGNOFF_DIR"), "noise_in.txt"), 2)
    total = measure.integrate_noise(data[:, 0], data[:, 1], BAND)
    rig.emit("code", code, "{:d}")
    rig.emit("in_noise_na", total * 1e9)
    rig.emit("in_density_pa", measure.gain_at(data[:, 0], data[:, 1], 1e6) * 1e12)


if __name__ == "__main__":
    rig.main(body)
