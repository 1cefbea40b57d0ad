"""The dmgtr_wiring bench: the core as signoff extracts it beside its schematic, in one ngspice run.

Runs under signoff as a command bench. Both cores share the ideal bias voltages, the supply and the
gain code, and each has its own tail reference, 200 ohm drive and buffer load. Currents are summed
over the fingers that the netlist gives each transistor, so the bench reads any extraction.
"""

import math
import os
import re
import sys
from pathlib import Path

from .iip3bench import run_ngspice

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))
import netlist  # noqa: E402

FREQUENCY = 433.92e6
CODES = 13
CORES = ("drawn", "schematic")
SUPPLY_MATCH_PCT = 1.0

# transistors by drain and gate net, as in cells/ingavar_dmgtr.sch
CURRENTS = {"tail": ("tail", "itail"), "aux_p": ("aux_drain_p", "gate_aux_p"), "aux_n": ("aux_drain_n", "gate_aux_n")}


class BenchError(Exception):
    pass


def schematic_copy(folder):
    text = (ROOT / "build/cells/ingavar_dmgtr.spice").read_text()
    renamed, count = re.subn(r"(?m)^\.subckt ingavar_dmgtr\b", ".subckt ingavar_dmgtr_schematic", text)
    if count != 1:
        raise BenchError("build/cells/ingavar_dmgtr.spice holds no single .subckt ingavar_dmgtr")
    path = folder / "ingavar_dmgtr_schematic.spice"
    path.write_text(renamed)
    return path


def bias_copy(folder):
    """The ideal bias, with a second tail reference for the schematic's core."""
    text = (ROOT / "benches/blocks/dmgtr_ideal_bias.spice").read_text()
    reference = re.search(r"(?m)^iref\s+vdd\s+itail\s+(\S+)\s*$", text)
    if not reference:
        raise BenchError("benches/blocks/dmgtr_ideal_bias.spice has no 'iref vdd itail' line")
    path = folder / "ideal_bias.spice"
    path.write_text(text + f"iref_schematic vdd itail_schematic {reference[1]}\n")
    return path


def probes(path, instance):
    """ngspice expressions for the drain current of each transistor in CURRENTS, summed over its fingers."""
    circuit = netlist.read(path)
    found = {name: [] for name in CURRENTS}
    for device in filter(netlist.is_transistor, circuit.devices):
        drain, gate, source = (circuit.net(node) for node in device.nodes[:3])
        for name, (want_drain, want_gate) in CURRENTS.items():
            if gate != want_gate or want_drain not in (drain, source):
                continue
            # Magic lists some fingers source first, and BSIM4's id keeps its sign either way round
            found[name].append(f"+ abs(@m.{instance}.{device.name.lower()}.m{device.model}[id])")
    for name, terms in found.items():
        if not terms:
            raise BenchError(f"{path} has no transistor with drain {CURRENTS[name][0]} and gate {CURRENTS[name][1]}")
    return found


def core_lines(core, subcircuit):
    shunts = " ".join(f"shunt_n{k}" for k in range(netlist.SEGMENTS))
    itail = "itail" if core == "drawn" else "itail_schematic"
    return [
        f"vmeter_{core} vdd vdd_{core} 0",
        f"rsource_p_{core} source_p in_p_{core} 200",
        f"rsource_n_{core} source_n in_n_{core} 200",
        f"x{core} vdd_{core} vss in_p_{core} in_n_{core} mid_p_{core} mid_n_{core} vaux vcas_aux vcm_main {itail}",
        f"+ {shunts} {subcircuit}",
        f"xfollower_p_{core} mid_p_{core} vss sky130_fd_pr__cap_mim_m3_1 W=5.25 L=5.25",
        f"xfollower_n_{core} mid_n_{core} vss sky130_fd_pr__cap_mim_m3_1 W=5.25 L=5.25",
        f"cwire_load_p_{core} mid_p_{core} vss 20f",
        f"cwire_load_n_{core} mid_n_{core} vss 20f",
    ]


def code_lines(code):
    """Sources of the gain code: the decoder pulls shunt_n<k> low for every k below the code."""
    return [f"alter vshunt{k} dc={0 if k < code else '$high'}" for k in range(netlist.SEGMENTS)]


def ac_lines(label):
    # a fresh plot for each run, so that a failed analysis leaves no old vectors to compute on
    lines = ["destroy all", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
             "let source_diff = v(source_p) - v(source_n)", "let source_common = (v(source_p) + v(source_n)) / 2",
             f"echo {label}_source_diff = $&source_diff", f"echo {label}_source_common = $&source_common"]
    for core in CORES:
        lines += [f"let out_{core} = v(mid_p_{core}) - v(mid_n_{core})",
                  f"let in_{core} = v(in_p_{core}) - v(in_n_{core})",
                  f"echo {label}_out_{core} = $&out_{core}", f"echo {label}_in_{core} = $&in_{core}"]
    return lines


def deck(netlist_path, schematic_path, bias_path):
    header = os.environ["SIGNOFF_HEADER"]
    lines = [
        "* dmgtr_wiring: the drawn core beside its schematic",
        f'.include "{header}"',
        f'.include "{netlist_path}"',
        f'.include "{schematic_path}"',
        f'.include "{bias_path}"',
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "vsource_p source_p 0 dc 1.4 ac 0.5",
        "vsource_n source_n 0 dc 1.4 ac 0.5 180",
        *(f"vshunt{k} shunt_n{k} 0 {{vdd}}" for k in range(netlist.SEGMENTS)),
        *core_lines("drawn", "ingavar_dmgtr"),
        *core_lines("schematic", "ingavar_dmgtr_schematic"),
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        "save vdd source_p source_n " + " ".join(f"{node}_{core}" for core in CORES for node in ("mid_p", "mid_n", "in_p", "in_n"))
        + " " + " ".join(f"vmeter_{core}#branch" for core in CORES),
        "op",
    ]
    for core, path in (("drawn", netlist_path), ("schematic", schematic_path)):
        for name, terms in probes(path, f"x{core}").items():
            lines.append(f"let {name}_{core} = 0")
            lines += [f"let {name}_{core} = {name}_{core} {term}" for term in terms]
            lines.append(f"echo op_{name}_{core} = $&{name}_{core}")
        lines += [f"let supply_{core} = i(vmeter_{core})", f"echo op_supply_{core} = $&supply_{core}"]
    lines += ["let high = v(vdd)", 'set high = "$&high"']
    for code in range(CODES):
        lines += code_lines(code) + ac_lines(f"code{code}")

    # common-mode drive at code 0
    lines += code_lines(0) + ["alter vsource_n acphase=0"] + ac_lines("common")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_values(log):
    values = {}
    for match in re.finditer(r"(?m)^(\w+) = (.+)$", log):
        words = match[2].replace(",", " ").split()
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"unparsed value line: {match[0]}") from None
        if match[1] in values:
            raise BenchError(f"{match[1]} printed twice")
        values[match[1]] = complex(*numbers) if len(numbers) == 2 else numbers[0]
    return values


def figures(values):
    def value(name):
        if name not in values or not all(map(math.isfinite, (values[name].real, values[name].imag))):
            raise BenchError(f"the run gave no {name}")
        return values[name]

    out = {}
    for core in CORES:
        suffix = "" if core == "drawn" else "_schematic"
        tail, aux_p, aux_n, supply = (value(f"op_{name}_{core}").real for name in ("tail", "aux_p", "aux_n", "supply"))
        if abs(tail + aux_p + aux_n - supply) > SUPPLY_MATCH_PCT / 100 * supply:
            raise BenchError(f"the {core} core's tail and auxiliary currents add up to {1e3 * (tail + aux_p + aux_n):.4f} mA, "
                             f"not its supply current of {1e3 * supply:.4f} mA")
        out[f"tail{suffix}_ma"] = 1e3 * tail
        out[f"aux_p{suffix}_ma"] = 1e3 * aux_p
        out[f"aux_n{suffix}_ma"] = 1e3 * aux_n
        out[f"supply{suffix}_ma"] = 1e3 * supply

        gains = []
        for code in range(CODES):
            if abs(value(f"code{code}_source_common")) > 1e-9:
                raise BenchError(f"the drive at code {code} is not differential")
            gains.append(20 * math.log10(abs(value(f"code{code}_out_{core}") / value(f"code{code}_in_{core}"))))
            out[f"gain{code}{suffix}_db"] = gains[-1]
        steps = [before - after for before, after in zip(gains, gains[1:])]
        out[f"step_min{suffix}_db"] = min(steps)
        out[f"step_max{suffix}_db"] = max(steps)

        if abs(value("common_source_diff")) > 1e-9:
            raise BenchError("the common-mode drive is not common")
        differential = abs(value(f"code0_out_{core}") / value("code0_source_diff"))
        common = abs(value(f"common_out_{core}") / value("common_source_common"))
        if common == 0:
            raise BenchError(f"the {core} core's differential output for a common-mode input is exactly zero")
        out[f"cm_rejection{suffix}_db"] = 20 * math.log10(differential / common)

    out["tail_error_pct"] = 100 * (out["tail_ma"] / out["tail_schematic_ma"] - 1)
    errors = [100 * (out[f"aux_{side}_ma"] / out[f"aux_{side}_schematic_ma"] - 1) for side in ("p", "n")]
    out["aux_error_pct"] = max(errors, key=abs)
    return out


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    text = deck(netlist_path, schematic_copy(folder), bias_copy(folder))
    run_folder = folder / "wiring"
    run_folder.mkdir(exist_ok=True)
    (run_folder / "run.sp").write_text(text)
    run_ngspice(run_folder, float(os.environ["SIGNOFF_TEMP"]))
    out = figures(read_values((run_folder / "run.log").read_text()))
    order = ["tail_ma", "tail_schematic_ma", "tail_error_pct", "aux_p_ma", "aux_n_ma", "aux_p_schematic_ma",
             "aux_n_schematic_ma", "aux_error_pct", "supply_ma", "supply_schematic_ma"]
    order += [f"gain{code}{suffix}_db" for code in range(CODES) for suffix in ("", "_schematic")]
    order += ["step_min_db", "step_max_db", "step_min_schematic_db", "step_max_schematic_db",
              "cm_rejection_db", "cm_rejection_schematic_db"]
    for name in order:
        print(f"{name} = {out[name]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, BenchError, netlist.NetlistError, KeyError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
