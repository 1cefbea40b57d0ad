"""List every DC via and strap of the drawn core against the kit's current limits at 90 C.

The layout script writes one line per item (name, net, current in mA, layer, cuts or width in um)
from its own figures. The limits are the DCCURRENTDENSITY lines of the kit's technology LEF: mA per
cut for a via layer, mA per um of width for a metal.
"""

import os
import re
import sys

MARGIN = 2.0
LEF_NAMES = {"mcon": "mcon", "via1": "via", "via2": "via2", "via3": "via3", "via4": "via4",
             "metal1": "met1", "metal2": "met2", "metal3": "met3", "metal4": "met4", "metal5": "met5"}


def limits(lef):
    found, layer = {}, None
    for line in open(lef):
        words = line.split()
        if len(words) >= 2 and words[0] == "LAYER" and words[1] != "LEF58_TYPE":
            layer = words[1]
        elif words[:2] == ["DCCURRENTDENSITY", "AVERAGE"] and layer:
            found[layer] = float(words[2])
    return found


def main(record, lef):
    per_unit = limits(lef)
    rows = []
    for number, line in enumerate(open(record), 1):
        if not line.strip():
            continue
        match = re.match(r"(.+?)\s+(\S+)\s+([\d.]+)\s+(\S+)\s+([\d.]+)$", line.rstrip())
        if not match:
            sys.exit(f"{record}:{number}: unreadable line: {line.rstrip()}")
        item, net, ma, layer, amount = match.groups()
        if layer not in LEF_NAMES or LEF_NAMES[layer] not in per_unit:
            sys.exit(f"{record}:{number}: no current limit for layer {layer}")
        ma, amount = float(ma), float(amount)
        if amount <= 0 or ma <= 0:
            sys.exit(f"{record}:{number}: no cuts, width or current: {line.rstrip()}")
        limit = amount * per_unit[LEF_NAMES[layer]]
        rows.append((limit / ma, item, net, ma, layer, amount, limit))
    if not rows:
        sys.exit(f"{record}: no items")

    print(f"Every DC via and strap of the core from {record}, against {os.path.basename(lef)}")
    print(f"(DCCURRENTDENSITY AVERAGE at Tj = 90 C), least margin first; a margin under {MARGIN:g} is a miss.\n")
    print(f"{'item':30} {'net':12} {'mA':>7} {'layer':7} {'cuts/um':>8} {'limit mA':>9} {'margin':>7}")
    for margin, item, net, ma, layer, amount, limit in sorted(rows):
        mark = "" if margin >= MARGIN else "  miss"
        print(f"{item:30} {net:12} {ma:7.3f} {layer:7} {amount:8g} {limit:9.3f} {margin:7.2f}{mark}")
    misses = [row for row in rows if row[0] < MARGIN]
    least = min(rows)
    print(f"\n{len(rows)} items, least margin {least[0]:.2f} ({least[1]}, {least[4]}); {len(misses)} under {MARGIN:g}.")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
