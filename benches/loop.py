#!/usr/bin/env python3
# ==============================================================================
# loop.py    loop gain of every regulated input, Middlebrook probe
# ==============================================================================
"""Command bench: phase margin of the cdi, cdin, conveyor and cfollow input loops.

Each loop amplifier's sensing gate (instance XMsense_<terminal>) is moved to a
new port of a bench copy of the cell, and a series voltage probe and a shunt
current probe are placed between that port and the terminal.  The netlist that
signoff hands over is read, never changed.
"""

import cmath
import math
import os
import re
import subprocess
import sys

import model_design
import rig

# ------------------------------------------------------------------------------
# Loops, sources and bias
# ------------------------------------------------------------------------------

IB_UA = 4.0

# The regulated terminals of each cell; its sizes come from its instances in
# the levels (uses).
LOOPS = {
    "cdi":      {"ports": ["p", "n", "z", "zc", "vg", "ib", "vdd", "vss"], "terminals": ["p", "n"]},
    "cdin":     {"ports": ["p", "n", "z", "vg", "ib", "vdd", "vss"],       "terminals": ["p", "n"]},
    "conveyor": {"ports": ["p", "z", "vg", "ib", "vdd", "vss"],            "terminals": ["p"]},
    "cfollow":  {"ports": ["in", "out", "vg", "ib", "vdd", "vss"],         "terminals": ["in"]},
}

# Worst sources at a terminal: the filter input and an OTA output.
SOURCES = {
    "r100k": ("100k", "0.5p"),
    "ota":   ("20Meg", "0.3p"),
}

# Wiring and n-well capacitance of the terminal, not in the schematic: n1 and
# p2 of the drawn section 2 carry 0.50 and 0.44 pF in its extraction.
C_TERMINAL = "500f"

OUTPUTS = {"z", "zc", "out"}


def uses(design):
    """{cell: [(parameters, output tied to VDD)]}: every size at which the
    sections' schematics place a cell of LOOPS, once each."""
    found = {cell: [] for cell in LOOPS}
    for section, roles in model_design.ROLES.items():
        for role in roles:
            cell, ports, values = design.role(section, role)
            if cell in found:
                use = (" ".join(f"{key}={value}" for key, value in sorted(values.items())),
                       any(ports.get(port) == "vdd" for port in OUTPUTS))
                if use not in found[cell]:
                    found[cell].append(use)
    missing = [cell for cell, sizes in found.items() if not sizes]
    if missing:
        raise rig.BenchError(f"no instance of {', '.join(missing)} in the sections")
    return found


def fail(message):
    print(f"loop.py: {message}", file=sys.stderr)
    sys.exit(1)


def subckt_text(netlist, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*", netlist, re.M | re.S | re.I)
    if not match:
        fail(f"cell {cell} is not in {os.environ.get('SIGNOFF_NETLIST')}")
    return match.group(0)


def cut(subckt, cell, terminal):
    """Bench copy of the cell with the sensing gate on an extra port."""
    lines = subckt.splitlines()
    device = f"xmsense_{terminal}"
    hits = [k for k, line in enumerate(lines) if line.split() and line.split()[0].lower() == device]
    if len(hits) != 1:
        fail(f"{cell}: expected one instance {device}, found {len(hits)}")
    tokens = lines[hits[0]].split()
    if tokens[2] != terminal:
        fail(f"{cell}: {device} senses {tokens[2]}, not {terminal}")
    tokens[2] = "probe_sense"
    lines[hits[0]] = " ".join(tokens)
    name = f"{cell}_cut_{terminal}"
    header = lines[0].split()
    header[1] = name
    first = next((k for k, token in enumerate(header) if "=" in token), len(header))
    lines[0] = " ".join(header[:first] + ["probe_sense"] + header[first:])
    lines[-1] = f".ends {name}"
    return name, "\n".join(lines)


def deck(header, subckt, name, cell, terminal, source, use, temp, data):
    use, dump = use
    r_src, c_src = SOURCES[source]
    ptat = (float(temp) + 273.15) / 300.15
    pins = []
    body = []
    for port in LOOPS[cell]["ports"]:
        if port == "vss":
            pins.append("0")
        elif port in OUTPUTS and dump:
            # an output tied to VDD in its section, as section 3's R1 follower
            pins.append("vdd")
        elif port in OUTPUTS:
            pins.append(port)
            body.append(f"V{port} {port} 0 0.8")
        else:
            pins.append(port)
    for other in LOOPS[cell]["terminals"]:
        if other != terminal:
            body.append(f"R{other} {other} vsrc 100k")
            body.append(f"C{other} {other} 0 0.5p")
            body.append(f"Cx{other} {other} 0 {C_TERMINAL}")
    body = "\n".join(body)
    return f"""* loop gain {cell} {terminal} {source}
.include {header}
{subckt}
Vdd vdd 0 {{vdd}}
Vref vref 0 0.8
Rvg vref vg 10k
Vsrc vsrc 0 0.8
Iib vdd ib {IB_UA * ptat:.4f}u
Rs {terminal} vsrc {r_src}
Cs {terminal} 0 {c_src}
Cx {terminal} 0 {C_TERMINAL}
{body}
Vprobe sense {terminal} dc 0 ac 0
Iprobe 0 {terminal} dc 0 ac 0
X1 {' '.join(pins)} sense {name} {use}
.control
set num_threads=1
op
alter @Vprobe[acmag] = 1
ac dec 40 1k 3g
alter @Vprobe[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 40 1k 3g
let v_ret = ac1.v({terminal})
let v_fwd = ac1.v(sense)
let i_fwd = -ac2.i(Vprobe)
let t_v = -v_ret / v_fwd
let t_i = (1 - i_fwd) / i_fwd
let loop = (t_v * t_i - 1) / (2 + t_v + t_i)
wrdata {data} loop
.endc
.end
"""


def margin(path):
    """Crossover frequency and phase margin from the probe's loop gain."""
    freq, gain = [], []
    with open(path) as handle:
        for line in handle:
            cols = line.split()
            if len(cols) >= 3:
                freq.append(float(cols[0]))
                gain.append(complex(float(cols[1]), float(cols[2])))
    if len(freq) < 10:
        fail(f"{path}: no loop gain written")
    if gain[0].real <= 1:
        fail(f"{path}: loop gain at {freq[0]:g} Hz is {gain[0]:.3g}, not a negative-feedback loop")
    phase, last = [], 0.0
    for value in gain:
        angle = cmath.phase(value)
        angle += 2 * math.pi * round((last - angle) / (2 * math.pi))
        phase.append(angle)
        last = angle
    for k in range(len(freq) - 1):
        a, b = abs(gain[k]), abs(gain[k + 1])
        if a >= 1 > b:
            share = math.log(a) / math.log(a / b)
            crossing = freq[k] * (freq[k + 1] / freq[k]) ** share
            angle = phase[k] + share * (phase[k + 1] - phase[k])
            return crossing, 180 + math.degrees(angle), abs(gain[0])
    fail(f"{path}: loop gain never falls through 1")


def main():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        if not os.environ.get(key):
            fail(f"{key} is not set")
    header = os.environ["SIGNOFF_HEADER"]
    workdir = os.environ["SIGNOFF_DIR"]
    temp = os.environ["SIGNOFF_TEMP"]
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    try:
        sizes = uses(model_design.Design(os.environ["SIGNOFF_NETLIST"]))
    except rig.BenchError as error:
        fail(str(error))

    results = {}
    for cell, spec in LOOPS.items():
        subckt = subckt_text(netlist, cell)
        for terminal in spec["terminals"]:
            name, copy = cut(subckt, cell, terminal)
            for index, use in enumerate(sizes[cell]):
                for source in SOURCES:
                    tag = f"{cell}_{terminal}_{source}_use{index}"
                    data = os.path.join(workdir, f"loop_{tag}.txt")
                    path = os.path.join(workdir, f"loop_{tag}.sp")
                    if os.path.exists(data):
                        os.remove(data)
                    with open(path, "w") as handle:
                        handle.write(deck(header, copy, name, cell, terminal, source, use, temp, data))
                    run = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
                    with open(path[:-3] + ".log", "w") as handle:
                        handle.write(run.stdout + run.stderr)
                    if run.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", run.stdout + run.stderr, re.M):
                        fail(f"ngspice failed on {path}")
                    if not os.path.exists(data):
                        fail(f"ngspice wrote no loop gain for {path}")
                    results[tag] = margin(data)

    worst = {}
    for tag, (crossing, pm, dc_gain) in results.items():
        cell, terminal = tag.split("_")[:2]
        loop = f"{cell}_{terminal}"
        if loop not in worst or pm < worst[loop][1]:
            worst[loop] = (crossing, pm, dc_gain)
    for loop, (crossing, pm, dc_gain) in worst.items():
        print(f"pm_{loop}_deg = {pm:.2f}")
        print(f"crossover_{loop}_mhz = {crossing / 1e6:.2f}")
        print(f"dc_gain_{loop} = {dc_gain:.1f}")
    print(f"phase_margin_deg = {min(pm for _, pm, _ in worst.values()):.2f}")


if __name__ == "__main__":
    main()
