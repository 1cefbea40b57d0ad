"""The noise bench: the iip3 bench's trim search, then .noise at code 0 with the chosen code held.

Runs under signoff as a command bench. The search decks are the iip3 bench's own, so the same
devices and draw choose the same code. The noise decks start from an operating point, so the
logic is the synthesised netlist of kit cells there.
"""

import os
import sys

from . import cli, iip3bench, noise, records

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FREQUENCY = 433.92e6
LISTED_TEMPS = (27.0, 85.0)
LISTED_DEVICES = 8


def deck(trim, temp):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    root, kit = iip3bench.ROOT, os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [
        f"* noise run, trim {trim}, {temp} C",
        f'.include "{header}"',
        f".temp {temp}",
        f'.include "{netlist}"',
        # the cells that signoff supplies come first, so the kit library's copies of them are ignored
        f'.include "{kit}/{KIT_CELLS}"',
        f'.include "{root}/chain/ingavar.spice"',
        f'.include "{root}/build/logic/ingavar_logic_gates.spice"',
        f'.include "{root}/benches/board.spice"',
        f'.include "{root}/benches/static_pins.spice"',
        f".param code=0 trim={trim}",
        "vsource rf_src 0 dc 0 ac 1",
        "vstrobe strobe_drive 0 0",
        # KLU breaks .noise
        ".options sparse",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        "let gain = mag(v(out_p) - v(out_n))",
        'echo "gain $&gain" > noise.txt',
        f"noise v(out_p, out_n) vsource lin 1 {FREQUENCY} {FREQUENCY} 1",
        "setplot noise1",
        "set filetype=ascii",
        "write noise.raw",
        "let onoise = onoise_spectrum",
        "let source = onoise_rsource",
        'echo "onoise $&onoise" >> noise.txt',
        'echo "source $&source" >> noise.txt',
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(name, trim, temp):
    folder = iip3bench.simulate(name, deck(trim, temp), temp, cosim=False)
    nf_db = cli.noise_figure(folder)["nf_db"]
    gain = records.read_figures(folder / "noise.txt", ["gain", "onoise", "source"])["gain"]
    devices, blocks = noise.contributions(records.read_ascii_raw(folder / "noise.raw"), gain)
    return nf_db, devices, blocks


def main():
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    chosen, _ = iip3bench.search()

    runs = {corner_temp: measure("corner", chosen, corner_temp)}
    print(f"trim_code = {chosen}")
    print(f"nf_db = {runs[corner_temp][0]:.4f}")

    # contributions as F - 1 at both listed temperatures, at the corner's devices and supply
    for temp in LISTED_TEMPS:
        if temp not in runs:
            runs[temp] = measure(f"listed{temp:g}", chosen, temp)
        listed_db, devices, blocks = runs[temp]
        print(f"nf_{temp:g}c_db = {listed_db:.4f}")
        print(f"contributions at {temp:g} C, F - 1 by block: "
              + ", ".join(f"{block} {share:.3f}" for block, share in sorted(blocks.items(), key=lambda item: -item[1])))
        largest = sorted(devices.items(), key=lambda item: -item[1])[:LISTED_DEVICES]
        print(f"contributions at {temp:g} C, largest devices: " + ", ".join(f"{device} {share:.3f}" for device, share in largest))

if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
