# ==============================================================================
# bq_hpn.py    section 2 alone: notch over pole frequency
# ==============================================================================
import os

import rig
import measure

FIXTURE = ["biasbank", "vref", "cdi"]


def fixture_includes():
    """Bias and load cells that the netlist under test does not already define.

    The schematic of bq_hpn brings cdi along as its subcircuit, while the
    extracted layout is flat, so the load's cdi is included only in that case.
    """
    listed = rig.defined_cells(rig.env("SIGNOFF_NETLIST"))
    return [f".include {rig.ROOT}/cells/{cell}.spice" for cell in FIXTURE if cell not in listed]


def body():
    lines = [
        f".include {rig.env('SIGNOFF_HEADER')}",
        f".include {rig.env('SIGNOFF_NETLIST')}",
    ]
    lines += fixture_includes()
    lines += [
        "* supply, PTAT reference, trim code 16",
        "Vdd   vdd  0 {vdd}",
        "Vsupr vddr 0 {vdd}",
        "Biref vddr iref i={10u*(temper+273.15)/300.15}",
        "Rref  vdd  iref 10meg",
        "Rt0   t0   0   1k",
        "Rt1   t1   0   1k",
        "Rt2   t2   0   1k",
        "Rt3   t3   0   1k",
        "Rt4   vdd  t4  1k",
        "* bank and reference, outputs of the other sections into 0.8 V",
        "XB    iref t0 t1 t2 t3 t4",
        "+     rest rest rest b2a b2b b2q b2z rest rest rest rest rest",
        "+     rest rest c2a c2b c3a rest rest rest vr rest vdd 0 biasbank",
        "Vrest rest 0 0.8",
        "XR    vg vr vdd 0 vref",
        "* section 2, fed as by section 1 through 100 kOhm",
        "Vret  ret  0   0.8",
        "Rsrc  ret  in  100k",
        "Csrc  in   0   0.5p",
        "Iac   ret  in  dc 0 ac 1",
        "Xdut  in out vg b2a b2b b2q b2z c2a c2b vdd 0 bq_hpn",
        "* load: section 3's input cell, its n input fed through 100 kOhm",
        "Rln   ret  ln  100k",
        "Cln   ln   0   0.5p",
        "Vlz   lz   0   0.8",
        "Vlzc  lzc  0   0.8",
        "XL    out ln lz lzc vg c3a vdd 0 cdi sinkp=17 sinkn=30 leg=18",
    ]

    # 4000 points a decade, 0.058 % apart, over the notch and the pole
    control = [
        "save v(xdut.z1) i(vlz)",
        "ac dec 4000 200k 2meg",
        "let band = mag(v(xdut.z1))",
        "let notch = mag(i(vlz))",
        "wrdata bq_hpn_ac.txt band notch",
    ]
    rig.run("bq_hpn", rig.deck("bq_hpn: pole and notch of section 2", lines, control))

    try:
        f0, fn = measure.pole_and_notch(os.path.join(rig.env("SIGNOFF_DIR"), "bq_hpn_ac.txt"))
    except (OSError, ValueError) as error:
        raise rig.BenchError(str(error)) from None
    rig.emit("f0_mhz", f0 / 1e6, "{:.6f}")
    rig.emit("fn_mhz", fn / 1e6, "{:.6f}")
    rig.emit("fn_f0", fn / f0, "{:.6f}")


if __name__ == "__main__":
    rig.main(body)
