# ==============================================================================
# parameters.py    the model's parameters fitted from block runs
# ==============================================================================
import json
import math

import numpy as np

from model.blocks import Admittance, Follower, Impedance, InputCell, Integrator, Ota, Transfer
from model.cascade import SECTIONS, FilterModel, OtaUse
from model.law import ModelError, finite, fit_bank_law, fit_gm_law, positive

# every complex block figure is taken at these frequencies
LOW = 100e3
POINT = 1e6


def entry(record, *path):
    """The part of the record at path; a missing one raises ModelError."""
    value = record
    for key in path:
        if not isinstance(value, dict) or key not in value:
            raise ModelError(f"block figure {'.'.join(path)} is missing")
        value = value[key]
    return value


def mapping(record, *path):
    """A non-empty table of the record, such as every OTA or every bank output."""
    value = entry(record, *path)
    if not isinstance(value, dict) or not value:
        raise ModelError(f"block figure {'.'.join(path)} must be a non-empty table")
    return value


def figure(record, *path):
    """A number from the record; a missing or garbled figure raises ModelError."""
    return finite(".".join(path), entry(record, *path))


def series(record, *path):
    value = entry(record, *path)
    if not isinstance(value, list) or not value:
        raise ModelError(f"block figure {'.'.join(path)} must be a list of numbers")
    return [finite(f"{'.'.join(path)}[{index}]", item) for index, item in enumerate(value)]


def point(record, *path):
    """A complex figure stored as [real, imaginary]."""
    values = series(record, *path)
    if len(values) != 2:
        raise ModelError(f"block figure {'.'.join(path)} must be [real, imaginary]")
    return complex(values[0], values[1])


def admittance(record, *path):
    """G from the 100 kHz point, C from the 1 MHz point."""
    low, high = point(record, *path, "low"), point(record, *path, "point")
    return Admittance(conductance=low.real, capacitance=high.imag / (2 * math.pi * POINT))


def admittance_at_point(record, *path):
    """G and C both from the 1 MHz point."""
    value = point(record, *path)
    return Admittance(conductance=value.real, capacitance=value.imag / (2 * math.pi * POINT))


# ---- blocks ------------------------------------------------------------------------

def ota(record, key, temp):
    data = entry(record, "otas", key)
    units = int(figure(record, "otas", key, "units"))
    currents = np.asarray(series(record, "otas", key, "unit_current"))
    gms = np.asarray(series(record, "otas", key, "gm")) / units
    law, residual = fit_gm_law(currents, gms, temp)
    gm_point = point(record, "otas", key, "gm_point")
    if gm_point.real <= 0:
        raise ModelError(f"OTA {key}: Gm at {POINT:g} Hz has the wrong sign")
    transfer = Transfer.from_point(gm_point, POINT)
    noise = positive(f"otas.{key}.noise", figure(record, "otas", key, "noise")) / abs(gm_point)
    terms = dict(units=units, law=law, delay=transfer.delay,
                 input_cap=point(record, "otas", key, "y_in").imag / (2 * math.pi * POINT),
                 output=admittance(record, "otas", key, "y_out"), noise=noise,
                 vg_coupling=admittance_at_point(record, "otas", key, "vg_coupling"),
                 vg_load=admittance_at_point(record, "otas", key, "vg_load"))
    if "gm2_point" in data:
        terms["second"] = Transfer.from_point(point(record, "otas", key, "gm2_point") / gm_point, POINT)
        terms["output2"] = admittance(record, "otas", key, "y_out2")
    return Ota(**terms), residual


def input_cell(record, role):
    data = entry(record, "cells", role)
    to_z = {terminal: Transfer.from_point(point(record, "cells", role, "to_z", terminal), POINT)
            for terminal in data.get("to_z", {})}
    to_zc = {terminal: Transfer.from_point(point(record, "cells", role, "to_zc", terminal), POINT)
             for terminal in data.get("to_zc", {})}
    terminals = {terminal: Impedance.from_point(point(record, "cells", role, "z_in", terminal), POINT)
                 for terminal in data.get("z_in", {})}
    if set(terminals) != set(to_z):
        raise ModelError(f"cell {role}: terminals {sorted(terminals)} against gains {sorted(to_z)}")
    noise = positive(f"cells.{role}.noise", figure(record, "cells", role, "noise"))
    terms = dict(to_z=to_z, to_zc=to_zc, terminals=terminals, z_out=admittance(record, "cells", role, "z_out"),
                 noise=noise / to_z["p"].gain, vg_load=admittance_at_point(record, "cells", role, "vg_load"))
    if to_zc:
        terms["zc_out"] = admittance(record, "cells", role, "zc_out")
    return InputCell(**terms)


def follower(record, role):
    gain = Transfer.from_point(point(record, "cells", role, "gain"), POINT)
    return Follower(gain=gain, terminal=Impedance.from_point(point(record, "cells", role, "z_in"), POINT),
                    output=admittance(record, "cells", role, "out"),
                    noise=positive(f"cells.{role}.noise", figure(record, "cells", role, "noise")) / gain.gain,
                    vg_load=admittance_at_point(record, "cells", role, "vg_load"))


def integrator(record, role):
    """Lead resistance and capacitance from the network's admittance at 1 MHz."""
    impedance = 1 / point(record, "integrators", role, "y_point")
    if impedance.imag >= 0:
        raise ModelError(f"integrator {role} is not capacitive at {POINT:g} Hz")
    return Integrator(capacitance=-1 / (2 * math.pi * POINT * impedance.imag), lead=impedance.real,
                      wire=figure(record, "integrators", role, "wire"))


# ---- the whole model -----------------------------------------------------------------

def build(record):
    """FilterModel and its fit figures from a record of block runs at one corner."""
    if not isinstance(record, dict):
        raise ModelError("the block record must be a mapping")
    temp = figure(record, "corner", "temp")
    vdd = positive("corner.vdd", figure(record, "corner", "vdd"))
    name = entry(record, "corner", "name")
    if not isinstance(name, str) or not name:
        raise ModelError(f"block figure corner.name must name the corner, not {name!r}")

    codes = [int(code) for code in series(record, "bank", "codes")]
    bank, bends = {}, {}
    for output in mapping(record, "bank", "outputs"):
        bank[output], bends[output] = fit_bank_law(codes, series(record, "bank", "outputs", output))

    otas, residuals = {}, {}
    for key in mapping(record, "otas"):
        otas[key], residuals[key] = ota(record, key, temp)

    uses = {}
    for role in mapping(record, "roles"):
        key, bias = entry(record, "roles", role, "ota"), entry(record, "roles", role, "bias")
        if key not in otas:
            raise ModelError(f"role {role} names OTA {key!r}, which has no block figures")
        if bias not in bank:
            raise ModelError(f"role {role} is biased from {bias!r}, which the bank run does not give")
        uses[role] = OtaUse(otas[key], bias)
    needed = [section.role(name) for section in SECTIONS for name in ("g11", "g12", "g22")] + ["s2_g21"]
    missing = [role for role in needed if role not in uses]
    if missing:
        raise ModelError(f"no OTA for role {', '.join(missing)}")

    cells = {section.role(name): input_cell(record, section.role(name))
             for section in SECTIONS for name in ("in", "conv")}
    followers = {role: follower(record, role) for role in ("s3_f1", "s3_f2")}
    integrators = {section.role(node): integrator(record, section.role(node))
                   for section in SECTIONS for node in ("z1", "z2")}
    wire_nodes = [section.role(node) for section in SECTIONS for node in ("n1", "p2")]
    wire_nodes += ["s3_x", "vg"] + [section.output_node for section in SECTIONS]
    wires = {node: figure(record, "wires", node) for node in wire_nodes}
    resistors = {name: positive(f"resistors.{name}", figure(record, "resistors", name)) for name in ("r1", "r2")}
    source = (positive("source.resistance", figure(record, "source", "resistance")),
              figure(record, "source", "capacitance"))

    model = FilterModel(corner=name, temp=temp, vdd=vdd, bank=bank, otas=uses, cells=cells, followers=followers,
                        integrators=integrators, wires=wires, resistors=resistors, source=source,
                        vref_output=admittance_at_point(record, "vref", "output"),
                        vref_noise=positive("vref.noise", figure(record, "vref", "noise")))
    return model, {"gm_residual": residuals, "bank_bend": bends}


def load(path):
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read block record {path}: {error}") from None
    return build(record)
