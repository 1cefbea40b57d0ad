"""Reading of Magic's flat extractions of the core, for the wiring and symmetry checks.

A node's net is its name up to the first '__' or '.', which is how Magic's resistance extraction
and signoff's copy of it name the nodes of one net. The switch nodes of the ladder carry no label
in the project's own extraction, so they are named here from the switch and strips around them.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

SEGMENTS = 12


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict


@dataclass
class Circuit:
    name: str
    ports: list
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    renamed: dict = field(default_factory=dict)

    def net(self, node):
        base = re.split(r"__|\.", node, maxsplit=1)[0]
        return self.renamed.get(base, base)

    def nodes(self):
        found = set()
        for _, first, second, _ in self.resistors:
            found.update((first, second))
        for device in self.devices:
            found.update(device.nodes)
        return found


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * scale.get(match[2], 1.0)


def read(path):
    """The first subcircuit of a flat netlist, with its resistors, capacitors and X devices."""
    text = Path(path).read_text().replace("\n+", " ")
    circuit = None
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and circuit is None:
            circuit = Circuit(words[1], words[2:])
        elif head == ".ends" and circuit is not None:
            return circuit
        elif circuit is None:
            continue
        elif head.startswith("r"):
            circuit.resistors.append((words[0], words[1], words[2], number(words[3])))
        elif head.startswith("c"):
            circuit.capacitors.append((words[1], words[2], number(words[3])))
        elif head.startswith("x"):
            # parameter values may hold quoted expressions with spaces
            first_param = next((i for i, word in enumerate(words) if "=" in word), len(words))
            plain = words[1:first_param]
            params = dict(word.lower().split("=", 1) for word in words[first_param:] if "=" in word)
            circuit.devices.append(Device(words[0], plain[:-1], plain[-1], params))
    raise NetlistError(f"{path} holds no complete .subckt")


def is_strip(device):
    return device.model.startswith("sky130_fd_pr__res_high_po")


def is_transistor(device):
    return re.search(r"__[np]fet_", device.model) is not None


def name_ladder(circuit):
    """Names the switch nodes shunt_p<k> and shunt_n_side<k> where the extraction left them unlabelled."""
    strips = {}
    for device in filter(is_strip, circuit.devices):
        first, second = (circuit.net(node) for node in device.nodes[:2])
        strips.setdefault(first, set()).add(second)
        strips.setdefault(second, set()).add(first)
    for device in filter(is_transistor, circuit.devices):
        gate = circuit.net(device.nodes[1])
        match = re.fullmatch(r"shunt_n(\d+)", gate)
        if not match:
            continue
        for node in (device.nodes[0], device.nodes[2]):
            net = circuit.net(node)
            if net.startswith("shunt_"):
                continue
            ends = strips.get(net, set())
            if ends == {"mid_p"}:
                circuit.renamed[net] = f"shunt_p{match[1]}"
            elif ends == {"mid_n"}:
                circuit.renamed[net] = f"shunt_n_side{match[1]}"
    return circuit
