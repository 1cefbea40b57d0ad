"""Coupling of mid_p to each other net beside that of mid_n to the mirrored net, from a flat extraction.

Usage: python3 layout/neighbours.py EXTRACTED.spice

The mirror of a net swaps its side: gate_main_p and gate_main_n, in_p and in_n, shunt_p<k> and
shunt_n_side<k>. Nets without a side, the shunt_n<k> gates among them, mirror to themselves.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402

MARK_PCT = 2.0
NEIGHBOUR_FF = 1.0


def mirror(net):
    for pattern, replacement in ((r"shunt_p(\d+)", r"shunt_n_side\1"), (r"shunt_n_side(\d+)", r"shunt_p\1"),
                                 (r"(.+)_p", r"\1_n"), (r"(.+)_n", r"\1_p")):
        if re.fullmatch(pattern, net):
            return re.sub(pattern, replacement, net)
    return net


def couplings(circuit, net):
    """Capacitance in fF from net to every other net."""
    found = {}
    for first, second, farads in circuit.capacitors:
        ends = [circuit.net(first), circuit.net(second)]
        if ends.count(net) == 1:
            other = ends[1] if ends[0] == net else ends[0]
            found[other] = found.get(other, 0.0) + farads * 1e15
    return found


def difference(upper, lower):
    if upper == 0:
        return None if lower == 0 else float("inf")
    return 100 * (lower - upper) / upper


def percent(value):
    if value is None:
        return "-"
    return "all" if value == float("inf") else f"{value:+.2f}"


def report(circuit):
    for port in ("mid_p", "mid_n"):
        if port not in circuit.ports:
            raise netlist.NetlistError(f"the subcircuit {circuit.name} has no port {port}")
    upper, lower = couplings(circuit, "mid_p"), couplings(circuit, "mid_n")
    if not upper or not lower:
        raise netlist.NetlistError("the netlist gives mid_p or mid_n no capacitance")

    # rows for every net that either side couples to, named from mid_p's side
    names = set(upper) | {mirror(net) for net in lower}
    names.discard("mid_p")
    rows = sorted(((net, upper.get(net, 0.0), lower.get(mirror(net), 0.0)) for net in names),
                  key=lambda row: -max(row[1], row[2]))
    lines = [f"{'mid_p to':<16} {'fF':>10}   {'mid_n to':<16} {'fF':>10} {'diff %':>8}"]
    worst = None
    for net, to_upper, to_lower in rows:
        change = difference(to_upper, to_lower)
        mark = " *" if change is not None and abs(change) > MARK_PCT else ""
        lines.append(f"{net:<16} {to_upper:>10.3f}   {mirror(net):<16} {to_lower:>10.3f} {percent(change):>8}{mark}")
        if max(to_upper, to_lower) > NEIGHBOUR_FF and change is not None and (worst is None or abs(change) > abs(worst[1])):
            worst = (net, change)
    total_upper, total_lower = sum(upper.values()), sum(lower.values())
    lines.append(f"{'total':<16} {total_upper:>10.3f}   {'total':<16} {total_lower:>10.3f} "
                 f"{percent(difference(total_upper, total_lower)):>8}")
    return lines, worst


def main(argv):
    if len(argv) != 2:
        print("usage: neighbours.py EXTRACTED.spice", file=sys.stderr)
        return 2
    try:
        circuit = netlist.name_ladder(netlist.read(argv[1]))
        lines, worst = report(circuit)
    except netlist.NetlistError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"Coupling of mid_p and of mid_n to mirrored nets in {argv[1]}. The difference is mid_n's less")
    print(f"mid_p's, over mid_p's, and * marks one over {MARK_PCT:g} %.")
    print()
    print("\n".join(lines))
    print()
    if worst is None:
        print(f"No neighbour couples more than {NEIGHBOUR_FF:g} fF to either side.")
    else:
        print(f"Largest difference among neighbours above {NEIGHBOUR_FF:g} fF: {worst[0]} at {percent(worst[1])} %.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
