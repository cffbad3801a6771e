# ==============================================================================
# model.py    block runs, fitted model and its fc against the transistors
# ==============================================================================
import json
import math
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import rig
import model_design

# the model package, not this file: rig puts the project root first on the path
sys.path.insert(0, rig.ROOT)
from model import ModelError, SECTIONS, build  # noqa: E402
from model.law import NOMINAL_CODE, fit_bank_law, ptat  # noqa: E402
from model.parameters import LOW, POINT  # noqa: E402

# OTA bias per unit at code 16 and 27 C; the sweep spans code 0 to past code 31
UNIT_CURRENT = 0.125e-6
SWEEP = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.25, 1.4, 1.6, 2.0)
BANK_LOAD = 0.6
VG = 0.8
# a terminal's driver in the filter: a cascoded OTA output
DRIVER = ("1meg", "0.3p")
MIXER = (100e3, 0.5e-12)
BLOCK_WORKERS = 2
RECORD = "model_blocks.json"


class Probes:
    """let and echo lines for named figures, and the names to require from the log."""

    def __init__(self):
        self.lines, self.names = [], []

    def value(self, name, expression):
        self.lines += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
        self.names.append(name)

    def complex(self, name, expression):
        self.value(f"{name}_re", f"real({expression})")
        self.value(f"{name}_im", f"imag({expression})")

    def take(self):
        lines, self.lines = self.lines, []
        return lines


def read(values, name):
    (value,) = rig.need(values, name)
    return value


def pair(values, name):
    return [read(values, f"{name}_re"), read(values, f"{name}_im")]


def supply_lines():
    return [
        "Vdd   vdd  0 {vdd}",
        "Vsupr vddr 0 {vdd}",
        "Biref vddr iref i={10u*(temper+273.15)/300.15}",
        "Rref  vdd  iref 10meg",
    ]


def bank_lines(design, code, loads, vdd):
    """The bank at a code, each output into its load or into BANK_LOAD; loads maps port to node."""
    lines = []
    for bit, level in enumerate(rig.code_levels(code, vdd)):
        lines += [f"Vt{bit} t{bit}d 0 {level}", f"Rt{bit} t{bit}d t{bit} 1k"]
    nodes = []
    for port in design.subckt(model_design.BANK, schematic=True).ports:
        if port == "vss":
            nodes.append("0")
        elif port in loads:
            nodes.append(loads[port])
        elif port in ("iref", "vdd") or (port[0] == "t" and port[1:].isdigit()):
            nodes.append(port)
        else:
            nodes.append(port)
            lines.append(f"Vl_{port} {port} 0 {BANK_LOAD}")
    lines.append(f"Xbank {' '.join(nodes)} {model_design.BANK}")
    return lines


def header():
    return [f".include {rig.env('SIGNOFF_HEADER')}", f".include {rig.cells_once()}"]


# ---- design --------------------------------------------------------------------

def read_design():
    design = model_design.Design(rig.cells_once())
    roles, otas, cells = {}, {}, {}
    for section in SECTIONS:
        for role in model_design.ROLES[section.number]:
            cell, ports, params = design.role(section.number, role)
            name = section.role(role)
            bias = design.bias(section.number, ports["ib"])
            if cell in ("ota", "ota2"):
                # one instance a role, so that each draws its own mismatch
                otas[name] = {"cell": cell, "units": int(float(params["units"])),
                              "gain": model_design.spice_number(params.get("gain", "1"))}
                roles[name] = {"ota": name, "bias": bias}
            else:
                cells[name] = {"cell": cell, "params": params, "bias": bias, "ports": ports}
    integrators, wires = {}, {}
    for section in SECTIONS:
        for node in ("z1", "z2"):
            lines, wire = design.integrator_lines(section.number, node, section.role(node))
            integrators[section.role(node)] = {"lines": lines, "wire": wire}
        level = design.subckt(model_design.LEVELS[section.number])
        for node in ("n1", "p2"):
            wires[section.role(node)] = design.capacitance(level, node)
    top = design.subckt(model_design.TOP, schematic=True)
    levels = [design.subckt(model_design.LEVELS[section.number]) for section in SECTIONS]
    wires["s3_x"] = design.capacitance(levels[2], "x")
    wires["s12"] = (design.capacitance(levels[0], "out") + design.capacitance(top, "s12")
                    + design.capacitance(levels[1], "in"))
    wires["s23"] = (design.capacitance(levels[1], "out") + design.capacitance(top, "s23")
                    + design.capacitance(levels[2], "in"))
    wires["iout"] = design.capacitance(levels[2], "out") + design.capacitance(top, "iout")
    wires["vg"] = design.capacitance(top, "vg") + sum(design.capacitance(level, "vg") for level in levels)
    source_cap = MIXER[1] + design.capacitance(top, "iin") + design.capacitance(levels[0], "in")
    follower_in = {role: cells[role]["ports"]["in"] for role in ("s3_f1", "s3_f2")}
    chain = design.chain_lines(3, cells["s3_in"]["ports"]["zc"], list(follower_in.values()), "chain")
    return {"design": design, "roles": roles, "otas": otas, "cells": cells, "integrators": integrators,
            "wires": wires, "source_cap": source_cap, "chain": chain, "chain_ends": follower_in}


# ---- bank: output currents against code -----------------------------------------

def bank_deck(design, vdd):
    outputs = [port for port in design["design"].subckt(model_design.BANK, schematic=True).ports
               if port[0] == "b"]
    probes = Probes()
    control = []
    for code in range(32):
        control += [f"alter Vt{bit} dc={level}" for bit, level in enumerate(rig.code_levels(code, vdd))]
        control.append("op")
        for port in outputs:
            probes.value(f"bank_{port}_{code}", f"i(vl_{port})")
        control += probes.take()
    body = header() + supply_lines() + bank_lines(design["design"], 0, {}, vdd)
    return body, control, probes.names, outputs


# ---- OTAs: Gm against bias, excess phase, admittances, noise ---------------------

def ota_deck(design, temp):
    unit = ptat(UNIT_CURRENT, temp) * 1e6
    body = header() + [".options sparse", "Vdd   vdd  0 {vdd}", f"Vunit unit 0 {unit:.6g}"]
    for key, ota in design["otas"].items():
        outputs = ["o1", "o2"] if ota["cell"] == "ota2" else ["o1"]
        body.append(f"B{key} vdd ib_{key} i=v(unit)*{ota['units']}e-6")
        body.append(f"Vi_{key} i_{key} 0 dc {VG} ac 1")
        body.append(f"Vn_{key} n_{key} 0 dc {VG} ac 0")
        for out in outputs:
            body += [f"V{out}_{key} {out}_{key} 0 dc {VG} ac 0",
                     f"H{out}_{key} n{out}_{key} 0 V{out}_{key} 1", f"R{out}_{key} n{out}_{key} 0 1meg"]
        nodes = " ".join(f"{out}_{key}" for out in outputs)
        body.append(f"X{key} i_{key} n_{key} {nodes} ib_{key} vdd vdd 0 {ota['cell']} units={ota['units']} gain={ota['gain']:g}")

    probes = Probes()
    control = []
    for index, scale in enumerate(SWEEP):
        control += [f"alter Vunit dc={unit * scale:.6g}", "ac lin 1 10k 10k"]
        for key in design["otas"]:
            probes.value(f"gm_{key}_{index}", f"real(i(vo1_{key}))")
        control += probes.take()
    control += [f"alter Vunit dc={unit:.6g}", f"ac lin 1 {POINT:g} {POINT:g}"]
    for key, ota in design["otas"].items():
        probes.complex(f"gmp_{key}", f"i(vo1_{key})")
        probes.complex(f"yin_{key}", f"-i(vi_{key})")
        probes.complex(f"yni_{key}", f"-i(vn_{key})")
        if ota["cell"] == "ota2":
            probes.complex(f"gm2p_{key}", f"i(vo2_{key})")
    control += probes.take()
    for key in design["otas"]:
        control += [f"alter @vi_{key}[acmag]=0", f"alter @vn_{key}[acmag]=1"]
    control.append(f"ac lin 1 {POINT:g} {POINT:g}")
    for key in design["otas"]:
        probes.complex(f"ynn_{key}", f"-i(vn_{key})")
    control += probes.take()
    for key, ota in design["otas"].items():
        control.append(f"alter @vn_{key}[acmag]=0")
        control += [f"alter @v{out}_{key}[acmag]=1" for out in (["o1", "o2"] if ota["cell"] == "ota2" else ["o1"])]
    for label, frequency in (("low", LOW), ("point", POINT)):
        control.append(f"ac lin 1 {frequency:g} {frequency:g}")
        for key, ota in design["otas"].items():
            for out in (["o1", "o2"] if ota["cell"] == "ota2" else ["o1"]):
                probes.complex(f"y{out}{label}_{key}", f"-i(v{out}_{key})")
        control += probes.take()
    for key in design["otas"]:
        control.append(f"noise v(no1_{key}) vi_{key} lin 1 {POINT:g} {POINT:g}")
        probes.value(f"noise_{key}", "onoise_spectrum")
        control += probes.take()
    return body, control, probes.names


# ---- input cells, followers, passives and vref ---------------------------------------

TERMINALS = {"cdi": ["p", "n"], "cdin": ["p", "n"], "conveyor": ["p"], "cfollow": ["in"]}
OUTPUTS = {"cdi": ["z", "zc"], "cdin": ["z"], "conveyor": ["z"], "cfollow": ["out"]}


def cell_deck(design, vdd):
    blocks = design["design"]
    loads = {}
    body = header() + supply_lines() + [".options sparse", f"Vvg   vg 0 {VG}", f"Vret  ret 0 {VG}"]
    for role, cell in design["cells"].items():
        ports = blocks.subckt(cell["cell"], schematic=True).ports
        nodes = []
        for port in ports:
            if port in TERMINALS[cell["cell"]]:
                body += [f"R{port}_{role} s{port}_{role} ret {DRIVER[0]}", f"C{port}_{role} s{port}_{role} 0 {DRIVER[1]}",
                         f"I{port}_{role} 0 s{port}_{role} dc 0 ac 0",
                         f"V{port}_{role} s{port}_{role} {port}_{role} 0"]
                nodes.append(f"{port}_{role}")
            elif port in OUTPUTS[cell["cell"]]:
                body += [f"V{port}_{role} {port}_{role} 0 dc {VG} ac 0",
                         f"H{port}_{role} n{port}_{role} 0 V{port}_{role} 1", f"R{port}_{role} n{port}_{role} 0 1meg"]
                nodes.append(f"{port}_{role}")
            elif port == "ib":
                nodes.append(f"bias_{role}")
                loads[cell["bias"]] = f"bias_{role}"
            elif port == "vg":
                body.append(f"Vg_{role} g_{role} 0 dc {VG} ac 0")
                nodes.append(f"g_{role}")
            else:
                nodes.append({"vss": "0"}.get(port, port))
        params = " ".join(f"{key}={value}" for key, value in cell["params"].items())
        body.append(f"X{role} {' '.join(nodes)} {cell['cell']} {params}")

    # vref on the bank's vr output, loaded by the top's wire on vg
    vref_ports = blocks.subckt("vref", schematic=True).ports
    loads["vr"] = "bias_vref"
    body.append(f"Xvref {' '.join({'vg': 'vgref', 'ib': 'bias_vref', 'vss': '0'}.get(p, p) for p in vref_ports)} vref")
    body.append("Ivref vgref 0 dc 0 ac 0")
    body += bank_lines(blocks, NOMINAL_CODE, loads, vdd)

    for role, data in design["integrators"].items():
        body.append(f"Vp_{role} {role} 0 dc 0 ac 0")
        body += data["lines"]
    ends = design["chain_ends"]
    body.append("Vchain chain_x 0 1")
    body += [f"Vchain_{end} chain_{end} 0 0" for end in ends.values()]
    body += design["chain"]

    probes = Probes()
    control = ["op"]
    for end in ends.values():
        probes.value(f"chain_{end}", f"i(vchain_{end})")
    control += probes.take()

    # one terminal class at a time: every cell's p (and follower input), then n
    for terminal in ("p", "n"):
        excited = [(role, cell) for role, cell in design["cells"].items()
                   if terminal in TERMINALS[cell["cell"]] or (terminal == "p" and cell["cell"] == "cfollow")]
        for role, cell in excited:
            port = terminal if cell["cell"] != "cfollow" else "in"
            control.append(f"alter @i{port}_{role}[acmag]=1")
        if terminal == "p":
            control += [f"alter @vp_{role}[acmag]=1" for role in design["integrators"]]
        control.append(f"ac lin 1 {POINT:g} {POINT:g}")
        for role, cell in excited:
            port = terminal if cell["cell"] != "cfollow" else "in"
            sign = "-" if terminal == "n" else ""
            for out in OUTPUTS[cell["cell"]]:
                probes.complex(f"{role}_{out}_{port}", f"{sign}i(v{out}_{role})/i(v{port}_{role})")
            probes.complex(f"{role}_zin_{port}", f"v({port}_{role})/i(v{port}_{role})")
        control += probes.take()
        if terminal == "p":
            for role in design["integrators"]:
                probes.complex(f"{role}_y", f"-i(vp_{role})")
            control += probes.take()
            control += [f"alter @vp_{role}[acmag]=0" for role in design["integrators"]]
        for role, cell in excited:
            port = terminal if cell["cell"] != "cfollow" else "in"
            control.append(f"alter @i{port}_{role}[acmag]=0")

    # output admittances
    for role, cell in design["cells"].items():
        control += [f"alter @v{out}_{role}[acmag]=1" for out in OUTPUTS[cell["cell"]]]
    for label, frequency in (("low", LOW), ("point", POINT)):
        control.append(f"ac lin 1 {frequency:g} {frequency:g}")
        for role, cell in design["cells"].items():
            for out in OUTPUTS[cell["cell"]]:
                probes.complex(f"{role}_y{out}{label}", f"-i(v{out}_{role})")
        control += probes.take()
    for role, cell in design["cells"].items():
        control += [f"alter @v{out}_{role}[acmag]=0" for out in OUTPUTS[cell["cell"]]]

    # V_VG's loads and vref's output
    control += [f"alter @vg_{role}[acmag]=1" for role in design["cells"]] + ["alter @ivref[acmag]=1"]
    control.append(f"ac lin 1 {POINT:g} {POINT:g}")
    for role in design["cells"]:
        probes.complex(f"{role}_yvg", f"-i(vg_{role})")
    # ivref pulls its AC current out of vgref
    probes.complex("vref_yout", "-1/v(vgref)")
    control += probes.take()
    control += [f"alter @vg_{role}[acmag]=0" for role in design["cells"]] + ["alter @ivref[acmag]=0"]

    # noise at the z or out node, the bank's noise included
    for role, cell in design["cells"].items():
        out, port = OUTPUTS[cell["cell"]][0], TERMINALS[cell["cell"]][0]
        control.append(f"noise v(n{out}_{role}) i{port}_{role} lin 1 {POINT:g} {POINT:g}")
        probes.value(f"{role}_noise", "onoise_spectrum")
        control += probes.take()
    control.append(f"noise v(vgref) ivref lin 1 {POINT:g} {POINT:g}")
    probes.value("vref_noise", "onoise_spectrum")
    control += probes.take()
    return body, control, probes.names


# ---- record ----------------------------------------------------------------------

def mismatch_on():
    with open(rig.env("SIGNOFF_HEADER")) as handle:
        return rig.MISMATCH_ON.search(handle.read()) is not None


def record(design, corner, bank_values, bank_outputs, ota_values, cell_values):
    temp = corner["temp"]
    stamp = dict(corner, mismatch=mismatch_on(), seed=os.environ.get("SIGNOFF_SEED", ""))
    out = {"corner": stamp, "roles": design["roles"]}
    out["bank"] = {"codes": list(range(32)),
                   "outputs": {port: [read(bank_values, f"bank_{port}_{code}") for code in range(32)]
                               for port in bank_outputs}}
    out["otas"] = {}
    unit = ptat(UNIT_CURRENT, temp)
    for key, ota in design["otas"].items():
        entry = {"units": ota["units"], "unit_current": [unit * scale for scale in SWEEP],
                 "gm": [read(ota_values, f"gm_{key}_{index}") for index in range(len(SWEEP))],
                 "gm_point": pair(ota_values, f"gmp_{key}"), "y_in": pair(ota_values, f"yin_{key}"),
                 "y_out": {"low": pair(ota_values, f"yo1low_{key}"), "point": pair(ota_values, f"yo1point_{key}")},
                 "noise": read(ota_values, f"noise_{key}"),
                 "vg_coupling": pair(ota_values, f"yni_{key}"), "vg_load": pair(ota_values, f"ynn_{key}")}
        if ota["cell"] == "ota2":
            entry["gm2_point"] = pair(ota_values, f"gm2p_{key}")
            entry["y_out2"] = {"low": pair(ota_values, f"yo2low_{key}"), "point": pair(ota_values, f"yo2point_{key}")}
        out["otas"][key] = entry
    out["cells"] = {}
    for role, cell in design["cells"].items():
        kind = cell["cell"]
        if kind == "cfollow":
            out["cells"][role] = {"gain": pair(cell_values, f"{role}_out_in"), "z_in": pair(cell_values, f"{role}_zin_in"),
                                  "out": {"low": pair(cell_values, f"{role}_youtlow"),
                                          "point": pair(cell_values, f"{role}_youtpoint")},
                                  "noise": read(cell_values, f"{role}_noise"),
                                  "vg_load": pair(cell_values, f"{role}_yvg")}
            continue
        terminals = TERMINALS[kind]
        entry = {"to_z": {t: pair(cell_values, f"{role}_z_{t}") for t in terminals},
                 "z_in": {t: pair(cell_values, f"{role}_zin_{t}") for t in terminals},
                 "z_out": {"low": pair(cell_values, f"{role}_yzlow"), "point": pair(cell_values, f"{role}_yzpoint")},
                 "noise": read(cell_values, f"{role}_noise"), "vg_load": pair(cell_values, f"{role}_yvg")}
        if "zc" in OUTPUTS[kind]:
            entry["to_zc"] = {t: pair(cell_values, f"{role}_zc_{t}") for t in terminals}
            entry["zc_out"] = {"low": pair(cell_values, f"{role}_yzclow"), "point": pair(cell_values, f"{role}_yzcpoint")}
        out["cells"][role] = entry
    out["integrators"] = {role: {"y_point": pair(cell_values, f"{role}_y"), "wire": data["wire"]}
                          for role, data in design["integrators"].items()}
    out["wires"] = design["wires"]
    ends = design["chain_ends"]
    # R2 leads to the output follower f1, R1 to the dumped follower f2
    out["resistors"] = {"r2": 1 / read(cell_values, f"chain_{ends['s3_f1']}"),
                        "r1": 1 / read(cell_values, f"chain_{ends['s3_f2']}")}
    out["source"] = {"resistance": MIXER[0], "capacitance": design["source_cap"]}
    out["vref"] = {"noise": read(cell_values, "vref_noise"), "output": pair(cell_values, "vref_yout")}
    return out


# ---- bench ---------------------------------------------------------------------------

def run_deck(name, title, body, control, names, nodeset=True):
    """Figures of a deck; first its operating point once, as a nodeset for every later analysis.

    From scratch each analysis's operating point takes about a thousand
    iterations of gmin stepping (1.3 s on the OTA deck); from the nodeset,
    eight.
    """
    if nodeset:
        rig.run(f"{name}_op", rig.deck(f"{title}: operating point", body,
                                       ["set num_threads=1", "op", "set filetype=ascii", f"write {name}_op.raw"]))
        point = rig.raw_operating_point(os.path.join(rig.env("SIGNOFF_DIR"), f"{name}_op.raw"))
        with open(os.path.join(rig.env("SIGNOFF_DIR"), f"{name}_nodeset.inc"), "w") as handle:
            handle.write("\n".join(rig.nodeset_lines(point)) + "\n")
        body = body + [f".include {name}_nodeset.inc"]
    log = rig.run(name, rig.deck(title, body, ["set num_threads=1"] + control))
    values = rig.figures(log)
    rig.need(values, *names)
    return values


def transistor_fc(corner, result):
    try:
        result["fc"] = rig.fc_code16(corner)
    except Exception as error:  # noqa: BLE001 -- reported by the main thread
        result["error"] = error


def body():
    corner = rig.corner()
    design = read_design()

    # the whole filter's AC runs beside the block runs: three ngspice at most
    shared = {}
    whole = threading.Thread(target=transistor_fc, args=(corner, shared))
    whole.start()

    *bank_deck_parts, bank_outputs = bank_deck(design, corner["vdd"])
    with ThreadPoolExecutor(max_workers=BLOCK_WORKERS) as pool:
        ota_run = pool.submit(run_deck, "model_ota", "model: OTA Gm against bias", *ota_deck(design, corner["temp"]))
        cell_run = pool.submit(run_deck, "model_cells", "model: input cells, passives, vref",
                               *cell_deck(design, corner["vdd"]))
        bank_run = pool.submit(run_deck, "model_bank", "model: bank law", *bank_deck_parts, nodeset=False)
        values = {"ota": ota_run.result(), "cell": cell_run.result(), "bank": bank_run.result()}
    whole.join()
    if "error" in shared:
        raise rig.BenchError(f"whole-filter AC at code 16: {shared['error']}")

    blocks = record(design, corner, values["bank"], bank_outputs, values["ota"], values["cell"])
    with open(os.path.join(rig.env("SIGNOFF_DIR"), RECORD), "w") as handle:
        json.dump(blocks, handle, indent=1)
    try:
        filter_model, fits = build(blocks)
        report(filter_model, fits, shared["fc"])
    except ModelError as error:
        raise rig.BenchError(f"model: {error}") from None


def report(filter_model, fits, transistor):
    """Figures of the model at code 16; the fit figures first."""
    reference = filter_model.otas["s3_g12"].ota
    current = filter_model.current_per_unit(filter_model.otas["s3_g12"], NOMINAL_CODE)
    rig.emit("gm_slope_n", reference.law.slope)
    rig.emit("gm_ic", reference.law.inversion(current), "{:.5f}")
    rig.emit("gm_per_ua_us", reference.law.gm(current) / current, "{:.4f}")
    rig.emit("gm_fit_residual_pct", max(fits["gm_residual"].values()) * 100)
    bank = filter_model.bank["b1a"]
    rig.emit("bank_a", bank.a, "{:.5f}")
    rig.emit("bank_b_pct", bank.b * 100, "{:.5f}")
    rig.emit("bank_inom_ua", bank.i_nom * 1e6)
    rig.emit("bank_bend_pct", max(fits["bank_bend"].values()) * 100)

    products = filter_model.gm_rz()
    rig.emit("rz_min_mohm", min(cell.rz for cell in filter_model.cells.values()) / 1e6)
    rig.emit("gm_rz_min", min(products.values()), "{:.1f}")
    terminals = [(role, terminal, cell.terminals[terminal]) for role, cell in filter_model.cells.items()
                 for terminal in cell.terminals]
    rig.emit("x_rin_max_ohm", max(abs(z(2j * math.pi * POINT)) for _, _, z in terminals), "{:.2f}")
    rig.emit("x_lin_max_uh", max(z.inductance for _, _, z in terminals) * 1e6)

    for section in SECTIONS:
        f0, q = filter_model.pole(section)
        rig.emit(f"s{section.number}_f0_mhz", f0 / 1e6, "{:.5f}")
        rig.emit(f"s{section.number}_q", q)
        rig.emit(f"s{section.number}_c_pf", filter_model.integrators[section.role("z1")].capacitance * 1e12)
    rig.emit("s2_fn_f0", filter_model.notch(SECTIONS[1]) / filter_model.pole(SECTIONS[1])[0], "{:.5f}")
    rig.emit("q_error_pct", filter_model.q_error_pct())

    density = filter_model.noise(freq=[POINT])
    for block, value in sorted(density.items()):
        if block != "total":
            rig.emit(f"noise_{block.replace(' ', '_')}_pa", float(value[0]) * 1e12)
    rig.emit("in_density_pa", float(density["total"][0]) * 1e12)
    rig.emit("in_noise_na", filter_model.integrated_noise() * 1e9)

    # the tester's code formula takes fc in proportion to the bank current
    fcs = [filter_model.centre_frequency(code) for code in range(32)]
    law = filter_model.bank["b1a"]
    rig.emit("tuning_bend_pct", max(abs(fc / (fcs[NOMINAL_CODE] * law.relative(code)) - 1)
                                    for code, fc in enumerate(fcs)) * 100)

    model_fc = fcs[NOMINAL_CODE]
    rig.emit("gain_db", float(filter_model.gain_db(freq=[POINT])[0]))
    rig.emit("model_fc_mhz", model_fc / 1e6, "{:.6f}")
    rig.emit("transistor_fc_mhz", transistor / 1e6, "{:.6f}")
    rig.emit("fc_match_pct", abs(model_fc - transistor) / transistor * 100)
    rig.emit("untrimmed_fc_error_pct", filter_model.untrimmed_error_pct())


# ---- the bank's law alone -----------------------------------------------------------

def bank_law():
    """The bank's fitted law and its largest bend, from the bank deck alone."""
    corner = rig.corner()
    design = read_design()
    body_lines, control, names, outputs = bank_deck(design, corner["vdd"])
    values = run_deck("model_bank", "model: bank law", body_lines, control, names, nodeset=False)
    laws, bends = {}, {}
    try:
        for port in outputs:
            laws[port], bends[port] = fit_bank_law(range(32), [read(values, f"bank_{port}_{code}") for code in range(32)])
    except ModelError as error:
        raise rig.BenchError(f"bank law: {error}") from None
    rig.emit("bank_a", laws["b1a"].a, "{:.5f}")
    rig.emit("bank_b_pct", laws["b1a"].b * 100, "{:.5f}")
    rig.emit("bank_bend_pct", max(bends.values()) * 100)


if __name__ == "__main__":
    if sys.argv[1:] == ["bank"]:
        rig.main(bank_law)
    elif sys.argv[1:]:
        print(f"usage: {sys.argv[0]} [bank]", file=sys.stderr)
        sys.exit(2)
    else:
        rig.main(body)
