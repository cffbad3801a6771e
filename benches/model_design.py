# ==============================================================================
# model_design.py    block sizes, bias outputs and passives from the netlists
# ==============================================================================
import os
import re
from dataclasses import dataclass

import rig

LEVELS = {1: "bq_bp", 2: "bq_hpn", 3: "bq_lpn"}
TOP = "mekband"
BANK = "biasbank"

# instance of each role in its section; a dot steps into a level below
ROLES = {
    1: {"in": "Xc1", "conv": "Xc2", "g11": "Xg11", "g12": "Xg12", "g22": "Xg22"},
    2: {"in": "Xc1", "conv": "Xc2", "g11": "Xg11", "g12": "Xg12", "g22": "Xg22", "g21": "Xg21"},
    3: {"in": "Xm1.Xcdi", "conv": "Xc2", "g11": "Xm1.Xg1", "g12": "Xm1.Xg2", "g22": "Xg22", "f1": "Xf1",
        "f2": "Xf2"},
}
# instances of the sections in the analog top
SECTION_INSTANCES = {1: "Xs1", 2: "Xs2", 3: "Xs3"}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise rig.BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: list
    defaults: dict
    lines: list


def parse_instance(line):
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if not positional:
        raise rig.BenchError(f"instance without nodes: {line}")
    return Instance(words[0], positional[:-1], positional[-1].lower(), {k.lower(): v for k, v in params.items()})


def read_subckts(path):
    """{name: Subckt} of a netlist, comments dropped and continuations joined."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise rig.BenchError(f"cannot read {path}: {error}") from None
    found, current = {}, None
    for line in rig.logical_lines(text):
        line = line.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = Subckt(words[1].lower(), ports, {k.lower(): v for k, v in defaults.items()}, [])
        elif head.startswith(".ends"):
            if current is None:
                raise rig.BenchError(f"{path}: .ends without .subckt")
            found[current.name] = current
            current = None
        elif current is not None and not head.startswith("."):
            current.lines.append(line)
    if current is not None:
        raise rig.BenchError(f"{path}: {current.name} has no .ends")
    return found


class Design:
    """The filter as the netlists describe it: leaves, levels and the netlist under test."""

    def __init__(self, netlist):
        self.subckts = {}
        for folder in ("cells", "levels"):
            for name in sorted(os.listdir(os.path.join(rig.ROOT, folder))):
                if name.endswith(".spice"):
                    self.subckts.update(read_subckts(os.path.join(rig.ROOT, folder, name)))
        # sizes and topology come from the schematics; the passives and wires
        # of a drawn level from the netlist under test, which holds its extraction
        self.schematic = dict(self.subckts)
        self.subckts.update(read_subckts(netlist))

    def subckt(self, name, schematic=False):
        table = self.schematic if schematic else self.subckts
        if name.lower() not in table:
            raise rig.BenchError(f"no subcircuit {name} in the netlists")
        return table[name.lower()]

    # ---- instances -------------------------------------------------------------------

    def instance(self, parent, name):
        # exact case: bq_bp holds both Xc1 (a cell) and XC1 (its MIM)
        found = [parse_instance(line) for line in parent.lines if line.split()[0] == name]
        if len(found) != 1:
            raise rig.BenchError(f"{parent.name}: {len(found)} instances named {name}")
        return found[0]

    def role(self, section, role):
        """(leaf instance, its port-to-net map in the section, its parameters) of a role."""
        parent = self.subckt(LEVELS[section], schematic=True)
        nets = {port: port for port in parent.ports}
        params = {}
        *outer, name = ROLES[section][role].split(".")
        for step in outer:
            inst = self.instance(parent, step)
            child = self.subckt(inst.cell, schematic=True)
            nets = {port: nets.get(node, node) for port, node in zip(child.ports, inst.nodes)}
            params = {**child.defaults, **{k: resolve(v, params) for k, v in inst.params.items()}}
            parent = child
        inst = self.instance(parent, name)
        leaf = self.subckt(inst.cell, schematic=True)
        if len(leaf.ports) != len(inst.nodes):
            raise rig.BenchError(f"{inst.name}: {len(inst.nodes)} nodes for the {len(leaf.ports)} ports of {leaf.name}")
        ports = {port: nets.get(node, node) for port, node in zip(leaf.ports, inst.nodes)}
        values = {**leaf.defaults, **{k: resolve(v, params) for k, v in inst.params.items()}}
        return inst.cell, ports, values

    def top_net(self, section, port):
        """Net of the analog top that a section's port is wired to."""
        top = self.subckt(TOP, schematic=True)
        inst = self.instance(top, SECTION_INSTANCES[section])
        ports = self.subckt(inst.cell, schematic=True).ports
        wiring = dict(zip(ports, inst.nodes))
        if port not in wiring:
            raise rig.BenchError(f"{port} is no port of {inst.cell}")
        return wiring[port]

    def bank_output(self, net):
        """biasbank port that drives a net of the analog top."""
        top = self.subckt(TOP, schematic=True)
        bank = [parse_instance(line) for line in top.lines if parse_instance(line).cell == BANK]
        if len(bank) != 1:
            raise rig.BenchError(f"{TOP} holds {len(bank)} instances of {BANK}")
        wiring = dict(zip(bank[0].nodes, self.subckt(BANK, schematic=True).ports))
        if net not in wiring:
            raise rig.BenchError(f"net {net} of {TOP} is no output of {BANK}")
        return wiring[net]

    def bias(self, section, pin_net):
        return self.bank_output(self.top_net(section, pin_net))

    # ---- passives ---------------------------------------------------------------------

    def capacitance(self, subckt, node):
        """Sum of the capacitor elements on a node, each taken as grounded."""
        total = 0.0
        for line in subckt.lines:
            words = line.split()
            if words[0][0] in "cC" and node in words[1:3] and words[1] != words[2]:
                total += spice_number(words[3])
        return total

    def integrator_lines(self, section, node, prefix):
        """Lead resistor, MIM and the capacitors behind the lead, renamed for a deck of their own."""
        subckt = self.subckt(LEVELS[section])
        leads = [parse_instance(line) for line in subckt.lines if line[0] in "xX" and kit_resistor(line)
                 and node in parse_instance(line).nodes[:2]]
        if len(leads) != 1:
            raise rig.BenchError(f"{subckt.name}: {len(leads)} resistors on {node}, one lead expected")
        behind = [other for other in leads[0].nodes[:2] if other != node][0]
        rename = {node: prefix, behind: f"{prefix}_r", "vss": "0"}
        lines = [renamed(leads[0], rename, prefix)]
        for line in subckt.lines:
            words = line.split()
            if line[0] in "xX" and "cap_mim" in line.lower() and behind in parse_instance(line).nodes:
                lines.append(renamed(parse_instance(line), rename, prefix))
            elif words[0][0] in "cC" and behind in words[1:3]:
                lines.append(f"C{prefix}_{words[0]} {prefix}_r 0 {words[3]}")
        return lines, self.capacitance(subckt, node)

    def chain_lines(self, section, start, ends, prefix):
        """The resistors from start to the end nodes, renamed; other kit resistors are left out."""
        subckt = self.subckt(LEVELS[section])
        resistors = [parse_instance(line) for line in subckt.lines if line[0] in "xX" and kit_resistor(line)]
        reached, frontier, chain = {start}, [start], []
        while frontier:
            node = frontier.pop()
            for inst in resistors:
                if node in inst.nodes[:2] and inst not in chain:
                    chain.append(inst)
                    for other in inst.nodes[:2]:
                        if other not in reached and other not in ends:
                            reached.add(other)
                            frontier.append(other)
        rename = {"vss": "0", start: f"{prefix}_{start}", **{end: f"{prefix}_{end}" for end in ends}}
        return [renamed(inst, rename, prefix, keep=True) for inst in chain]


def resolve(value, params):
    """A parameter value, with {name} taken from the parent instance."""
    match = re.fullmatch(r"\{\s*(\w+)\s*\}", value)
    if not match:
        return value
    if match.group(1).lower() not in params:
        raise rig.BenchError(f"parameter {value} is not given by the parent instance")
    return params[match.group(1).lower()]


def kit_resistor(line):
    return re.search(r"sky130_fd_pr__res_", line, re.I) is not None


def renamed(inst, rename, prefix, keep=False):
    nodes = []
    for node in inst.nodes:
        if node in rename:
            nodes.append(rename[node])
        elif keep:
            nodes.append(f"{prefix}_{node}")
        else:
            raise rig.BenchError(f"{inst.name} reaches node {node}, outside its integrator")
    params = " ".join(f"{key}={value}" for key, value in inst.params.items())
    return f"X{prefix}_{inst.name} {' '.join(nodes)} {inst.cell} {params}"
