"""Wiring resistance of each shunt ladder segment and of the loads, from a resistance extraction.

Usage: python3 layout/ladder_wiring.py EXTRACTED.spice

For segment k the network keeps every wire resistor, the strips of segment k at their model value
and the fingers of switch k as shorts. The resistance from mid_p to mid_n, less the same with every
wire shorted, is the wiring of both halves. It is split between the halves by the power that each
side's wires and strips take for one ampere, so the two halves add up to the whole.
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402

LIMIT_PCT = 1.0
LAYOUT = Path(__file__).resolve().parent


class WiringError(Exception):
    pass


def solve(branches, first, second):
    """Resistance from first to second of branches (node, node, ohms), where ohms None is a short.

    Returns the resistance and the voltage of every node for one ampere from first to second.
    """
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b, ohms in branches:
        root(a), root(b)
        if ohms is None:
            parent[root(a)] = root(b)
        elif ohms <= 0:
            raise WiringError(f"branch {a} {b} has {ohms} ohm")
    for port in (first, second):
        if port not in parent:
            raise WiringError(f"the network has no node {port}")

    # nodes joined by shorts share one index
    roots = sorted({root(node) for node in parent})
    index = {node: i for i, node in enumerate(roots)}
    rows, cols, values = [], [], []
    for a, b, ohms in branches:
        i, j = index[root(a)], index[root(b)]
        if ohms is None or i == j:
            continue
        g = 1.0 / ohms
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        values += [g, g, -g, -g]
    size = len(roots)
    matrix = coo_matrix((values, (rows, cols)), shape=(size, size)).tocsr()

    start, end = index[root(first)], index[root(second)]
    if start == end:
        return 0.0, {node: 0.0 for node in parent}
    _, component = connected_components(matrix, directed=False)
    if component[start] != component[end]:
        raise WiringError(f"no path from {first} to {second}")

    # one ampere into first, second grounded, only the part that holds both
    kept = np.flatnonzero((component == component[start]) & (np.arange(size) != end))
    current = np.zeros(len(kept))
    current[np.searchsorted(kept, start)] = 1.0
    voltage = np.zeros(size)
    voltage[kept] = spsolve(matrix[kept][:, kept].tocsc(), current)
    if not np.all(np.isfinite(voltage)):
        raise WiringError(f"the solve from {first} to {second} gave no finite voltages")
    return float(voltage[start]), {node: float(voltage[index[root(node)]]) for node in parent}


def power(branches, voltage):
    """Power in each resistive branch for the voltages of one ampere, in the order of branches."""
    return [0.0 if ohms is None else (voltage[a] - voltage[b]) ** 2 / ohms for a, b, ohms in branches]


def model_ohms(device, pdk_root):
    """A res_high_po strip's resistance at the nominal corner, rcon + l * rsheet, over m."""
    path = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_pr/spice" / f"{device.model}.model.spice"
    if not path.exists():
        raise WiringError(f"no model file {path} for {device.name}")
    text = path.read_text()
    found = {name: re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", text) for name in ("rcon", "rsheet")}
    if not all(found.values()):
        raise WiringError(f"{path} gives no rcon or rsheet")
    if "l" not in device.params:
        raise WiringError(f"strip {device.name} has no length")
    length = netlist.number(device.params["l"])
    return (float(found["rcon"][1]) + length * float(found["rsheet"][1])) / netlist.number(device.params.get("m", "1"))


def parallel(values):
    return 1.0 / sum(1.0 / value for value in values)


class Ladder:
    def __init__(self, circuit, pdk_root):
        self.circuit = circuit
        self.pdk_root = pdk_root
        for port in ("mid_p", "mid_n", "vdd"):
            if port not in circuit.ports:
                raise WiringError(f"the subcircuit {circuit.name} has no port {port}")
        if not circuit.resistors:
            raise WiringError("the netlist holds no wire resistors; extract it with parasitics = \"rc\"")
        self.wires = [(a, b, ohms) for _, a, b, ohms in circuit.resistors]
        self.strips = [device for device in circuit.devices if netlist.is_strip(device)]
        self.switches = [device for device in circuit.devices if netlist.is_transistor(device)]

    def nets(self, device, count=2):
        return frozenset(self.circuit.net(node) for node in device.nodes[:count])

    def strips_between(self, first, second):
        return [device for device in self.strips if self.nets(device) == {first, second}]

    def path(self, halves, fingers, first, second):
        """Wiring of a path of strip halves, each a (name, nets, strips), between two ports."""
        strips = [(device.nodes[0], device.nodes[1], model_ohms(device, self.pdk_root))
                  for _, _, group in halves for device in group]
        shorts = [(device.nodes[0], device.nodes[2], None) for device in fingers]
        branches = self.wires + strips + shorts
        whole, voltage = solve(branches, first, second)
        bare, _ = solve([(a, b, None) for a, b, _ in self.wires] + strips + shorts, first, second)

        # each side's share of the power for one ampere
        taken = power(branches, voltage)
        sides = []
        for name, nets, group in halves:
            device = parallel([model_ohms(strip, self.pdk_root) for strip in group])
            share = sum(p for (a, b, _), p in zip(branches, taken)
                        if self.circuit.net(a) in nets and self.circuit.net(b) in nets)
            sides.append({"side": name, "strips": len(group), "device": device, "wiring": share - device,
                          "widths": [width(strip) for strip in group]})
        device_sum = sum(side["device"] for side in sides)
        if abs(bare - device_sum) > 1e-6 * device_sum:
            raise WiringError(f"with the wires shorted {first} to {second} is {bare:.4f} ohm, not the strips' {device_sum:.4f}")
        if abs(sum(taken) - whole) > 1e-6 * whole:
            raise WiringError(f"the power from {first} to {second} does not add up to its resistance")
        if abs(sum(side["wiring"] for side in sides) - (whole - bare)) > 1e-6 * whole:
            raise WiringError(f"the wiring from {first} to {second} lies partly on other nets")

        # the switch's own diffusion and contacts: the wires that end on a finger's terminal
        ends = {node for device in fingers for node in (device.nodes[0], device.nodes[2])}
        if ends:
            inner = [(a, b, None if a in ends or b in ends else ohms) for a, b, ohms in self.wires]
            rest, _ = solve(inner + strips + shorts, first, second)
            for side in sides:
                side["terminals"] = (whole - rest) / len(sides)
        else:
            for side in sides:
                side["terminals"] = 0.0
        return sides

    def segment(self, k):
        upper = self.strips_between("mid_p", f"shunt_p{k}")
        lower = self.strips_between("mid_n", f"shunt_n_side{k}")
        fingers = [device for device in self.switches
                   if self.circuit.net(device.nodes[1]) == f"shunt_n{k}"
                   and self.nets(device, 3) - {f"shunt_n{k}"} == {f"shunt_p{k}", f"shunt_n_side{k}"}]
        for what, found in (("mid_p strips", upper), ("mid_n strips", lower), ("switch fingers", fingers)):
            if not found:
                raise WiringError(f"segment {k} has no {what} in the netlist")
        return self.path([("mid_p", {"mid_p", f"shunt_p{k}"}, upper),
                          ("mid_n", {"mid_n", f"shunt_n_side{k}"}, lower)], fingers, "mid_p", "mid_n")

    def load(self, side):
        group = self.strips_between(side, "vdd")
        if not group:
            raise WiringError(f"no load strips from {side} to vdd in the netlist")
        return self.path([(side, {side, "vdd"}, group)], [], side, "vdd")

    def widths(self):
        return sorted({width(device) for device in self.strips if self.nets(device) & {"mid_p", "mid_n"}})


def width(device):
    """A strip's width in um, from the kit's model name such as sky130_fd_pr__res_high_po_5p73."""
    return device.model.rsplit("_", 1)[1].replace("p", ".")


def lone_strip_heads(width, pdk_root):
    """Wiring that Magic's resistance extraction gives the heads of one lone strip, both heads together."""
    magicrc = Path(pdk_root) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with tempfile.TemporaryDirectory() as folder:
        for step in ("draw", "extract"):
            done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(LAYOUT / "lone_strip.tcl")],
                                  cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300,
                                  env={**os.environ, "LONE_STRIP_STEP": step, "LONE_STRIP_WIDTH": width})
            if done.returncode != 0 or "LONE STRIP DONE" not in done.stdout:
                raise WiringError(f"Magic failed to {step} the lone strip:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        circuit = netlist.read(Path(folder) / "lone_strip.spice")
    strips = [device for device in circuit.devices if netlist.is_strip(device)]
    if len(strips) != 1 or not circuit.resistors:
        raise WiringError("the lone strip's extraction holds no strip or no head resistance")
    strip = strips[0]
    branches = [(a, b, ohms) for _, a, b, ohms in circuit.resistors]
    ends = [(strip.nodes[0], strip.nodes[1], 1000.0)]
    whole, _ = solve(branches + ends, "head_top", "head_bottom")
    bare, _ = solve([(a, b, None) for a, b, _ in branches] + ends, "head_top", "head_bottom")
    return whole - bare


def table(ladder, heads):
    lines = [f"{'segment':<8} {'strips':>6} {'half ohm':>10} {'mid_p wiring':>13} {'%':>6} "
             f"{'mid_n wiring':>13} {'%':>6} {'less heads %':>13} {'drawn %':>8}  result"]
    rows = [(str(k), ladder.segment(k)) for k in range(netlist.SEGMENTS)]
    rows.append(("loads", ladder.load("mid_p") + ladder.load("mid_n")))
    misses = 0
    for label, (upper, lower) in rows:
        strips = f"{upper['strips']}" if upper["strips"] == lower["strips"] else f"{upper['strips']}/{lower['strips']}"
        same = abs(upper["device"] - lower["device"]) < 1e-9 * upper["device"]
        device = f"{upper['device']:.2f}" if same else f"{upper['device']:.2f}/{lower['device']:.2f}"
        percent = [100 * side["wiring"] / side["device"] for side in (upper, lower)]
        beyond = [100 * (side["wiring"] - parallel([heads[w] for w in side["widths"]])) / side["device"]
                  for side in (upper, lower)]
        drawn = [value - 100 * side["terminals"] / side["device"] for value, side in zip(beyond, (upper, lower))]
        verdict = "pass" if max(percent) < LIMIT_PCT else "miss"
        misses += verdict == "miss"
        lines.append(f"{label:<8} {strips:>6} {device:>10} {upper['wiring']:>13.3f} {percent[0]:>6.2f} "
                     f"{lower['wiring']:>13.3f} {percent[1]:>6.2f} {max(beyond):>13.2f} {max(drawn):>8.2f}  {verdict}")
    return lines, misses


def main(argv):
    if len(argv) != 2:
        print("usage: ladder_wiring.py EXTRACTED.spice", file=sys.stderr)
        return 2
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        ladder = Ladder(netlist.read(argv[1]), pdk_root)
        heads = {size: lone_strip_heads(size, pdk_root) for size in ladder.widths()}
        lines, misses = table(ladder, heads)
    except (WiringError, netlist.NetlistError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    print(f"Wiring of each ladder half and load in {argv[1]}, res_high_po at the nominal corner")
    print(f"(rcon + l * rsheet per strip), against {LIMIT_PCT:g} % of the half. Ohm unless marked.")
    print()
    print("\n".join(lines))
    print()
    for size, ohms in heads.items():
        print(f"A lone {size} um strip's heads take {ohms:.3f} ohm in Magic's extraction, which the model's rcon "
              "already holds. The wiring above counts them twice, and 'less heads %' takes them out.")
    print("'drawn %' also takes out the wires that end on a switch finger's drain or source, the diffusion and")
    print("contacts that the extraction draws from each finger's terminal, and leaves the wiring that the script draws.")
    print(f"{misses} of {netlist.SEGMENTS + 1} paths miss {LIMIT_PCT:g} %.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
