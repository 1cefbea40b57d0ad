"""The iip3 bench: trim search at 1.8 V and 27 C, then IIP3 with the chosen code held.

Runs under signoff as a command bench. Every deck has the same devices in the same
order, so every run keeps the corner's one mismatch draw.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import linearity, records

TONE_DBM = -30.0
SEARCH_VDD, SEARCH_TEMP = 1.8, 27.0
FIRST_CODES = (2, 4, 6)
STEP_UP_DB = 3.0
ROOT = Path(__file__).resolve().parents[2]


def tone_emf(dbm):
    # available power of a 50 ohm source is EMF^2 / (8 R)
    return (8 * 50 * 1e-3 * 10 ** (dbm / 10)) ** 0.5


def deck(trim, vdd=None, temp=None):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    emf = tone_emf(TONE_DBM)
    lines = [
        f"* iip3 run, trim {trim}",
        f'.include "{header}"',
        *([f".temp {temp}"] if temp is not None else []),
        *([f".param vdd={vdd}"] if vdd is not None else []),
        f'.include "{netlist}"',
        f'.include "{ROOT}/chain/ingavar.spice"',
        '.include "logic_cosim.spice"',
        f'.include "{ROOT}/benches/board.spice"',
        f'.include "{ROOT}/benches/static_pins.spice"',
        f".param code=0 trim={trim}",
        f"vsource rf_src tone_mid 0 sin(0 {emf:.6g} 430e6)",
        f"vsource_high tone_mid 0 0 sin(0 {emf:.6g} 440e6)",
        # the co-simulated logic drives its outputs only after an input event, and strobe does nothing in normal mode
        "vstrobe strobe_drive 0 pulse(0 {vdd} 10p 200p 200p 0.5n 1u 1)",
        ".control",
        "set num_threads=1",
        "save out_p out_n",
        "tran 15p 200n 0 15p",
        "let output = v(out_p) - v(out_n)",
        "set wr_singlescale",
        "set numdgt=16",
        "wrdata record.txt output",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(name, text, temperature, cosim=True):
    """Runs one deck in its own folder and returns the folder, failing on any ngspice error."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    run_folder = folder / name
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "run.sp").write_text(text)

    # ngspice lowers the case of a sim_args path, so the logic is reached through a link here
    if cosim:
        link = run_folder / "ingavar_ctrl.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(ROOT / "build/logic/ingavar_ctrl.vvp")
        logic = (ROOT / "chain/logic_cosim.spice").read_text()
        if "$ROOT/build/logic/ingavar_ctrl.vvp" not in logic:
            raise RuntimeError("chain/logic_cosim.spice no longer names $ROOT/build/logic/ingavar_ctrl.vvp")
        logic = logic.replace("$ROOT/build/logic/ingavar_ctrl.vvp", "./ingavar_ctrl.vvp")
        (run_folder / "logic_cosim.spice").write_text(logic)
    return run_ngspice(run_folder, temperature)


def run_ngspice(folder, temperature, timeout=None):
    """Runs folder/run.sp in batch mode, failing on any ngspice error or a run at another temperature."""
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice had not finished after {timeout:g} s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", log):
        raise RuntimeError(f"ngspice failed in {folder}; see run.log")
    used = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if used != {float(temperature)}:
        raise RuntimeError(f"{folder} ran at {sorted(used)} C, not {temperature} C")
    return folder


def run(name, text, temperature):
    run_folder = simulate(name, text, temperature)
    time, value = records.read_waveform(run_folder / "record.txt")
    return linearity.iip3_dbm(time, value, TONE_DBM)


def fixed_code(text):
    """The trim code that INGAVAR_TRIM holds in place of the search, or None where it is unset."""
    if text is None or text == "":
        return None
    if not re.fullmatch(r"[1-7]", text.strip()):
        raise RuntimeError(f"INGAVAR_TRIM must be a trim code from 1 to 7, not {text!r}")
    return int(text)


def search():
    """The trim code to hold, from IIP3 at 1.8 V and 27 C coarse to fine, and every code tried.

    INGAVAR_TRIM holds one code without searching, for records that compare views of one circuit
    at the code that the corner holds, where a search on the core with its wiring resistance would
    take hours.
    """
    fixed = fixed_code(os.environ.get("INGAVAR_TRIM"))
    if fixed is not None:
        print(f"search: trim {fixed} held by INGAVAR_TRIM")
        return fixed, {}
    tried = {}
    for code in FIRST_CODES:
        tried[code] = run(f"search{code}", deck(code, SEARCH_VDD, SEARCH_TEMP), SEARCH_TEMP)
        print(f"search: trim {code} gives {tried[code]:.2f} dBm")
    best = max(tried, key=tried.get)
    for code in (best - 1, best + 1):
        if 1 <= code <= 7 and code not in tried:
            tried[code] = run(f"search{code}", deck(code, SEARCH_VDD, SEARCH_TEMP), SEARCH_TEMP)
            print(f"search: trim {code} gives {tried[code]:.2f} dBm")
    return held_code(tried), tried


def held_code(tried):
    """The best code tried, or the code above it where that gives up at most STEP_UP_DB of IIP3.

    One code more auxiliary current raises the gain and lowers the noise figure, which the parts
    that peak at the bottom of the trim line need more than their IIP3 margin.
    """
    if not tried:
        raise RuntimeError("the trim search tried no code")
    best = max(tried, key=tried.get)
    above = best + 1
    if above in tried and tried[above] >= tried[best] - STEP_UP_DB:
        return above
    return best


def at_search_conditions():
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    return abs(vdd - SEARCH_VDD) < 1e-9 and abs(temp - SEARCH_TEMP) < 1e-9


def main():
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    chosen, tried = search()

    # held code, and the auxiliary pair off, at the corner's own supply and temperature
    held = tried[chosen] if chosen in tried and at_search_conditions() else run("held", deck(chosen), corner_temp)
    off = run("off", deck(0), corner_temp)
    print(f"trim_code = {chosen}")
    print(f"iip3_dbm = {held:.4f}")
    print(f"iip3_off_dbm = {off:.4f}")
    print(f"dmgtr_db = {held - off:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, records.RecordError, KeyError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
