"""Dynamic range per gain code from the behavioural model, one table for each corner's model card.

The noise floor in a 200 kHz channel comes from the model's noise figure, the upper end from its input
1 dB compression point, both as available power of the 50 ohm source. The detector's reading in test
mode is given beside them.
"""

import argparse
import math
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import iip3bench, modelbench, noise, records, spectrum

ROOT = Path(__file__).resolve().parents[2]
OSDI = ROOT / "build/model/ingavar.osdi"
LIMITS = ROOT / "signoff/ingavar.limits.toml"
SCRATCH = ROOT / "build/dynamic_range"

FREQUENCY = 433.92e6
CODES = range(13)
CHANNEL_HZ = 200e3
DETECTOR_DBM = -30.0

# the lowest level gives the small-signal gain; the rest are 1 dB apart through compression
SWEEP_DBM = (-40.0, *np.arange(-25.0, 10.5, 1.0))
SWEEP_STEP = 20e-12
SWEEP_STOP = 100e-9
SWEEP_PERIODS = 16
SETTLED_DB = 0.02
SETTLED_V = 1e-3

PARAMETERS = ["rin", "cin", "a3", "noise_density", "output_noise_density", "output_level", "det_v0", "det_k",
              "det_pole"] + [f"{name}{code}_{unit}" for code in CODES for name, unit in (("gain", "db"), ("phase", "deg"))]


class NotFound(ValueError):
    """A figure that the run gave no point for, such as no compression within the sweep."""


# measuring

def thermal_floor_dbm(bandwidth_hz=CHANNEL_HZ):
    """Available noise power of a resistor at 290 K in the bandwidth, in dBm."""
    return 10 * math.log10(noise.BOLTZMANN * noise.REFERENCE_KELVIN * bandwidth_hz / 1e-3)


def noise_floor_dbm(nf_db, bandwidth_hz=CHANNEL_HZ):
    if bandwidth_hz <= 0 or not math.isfinite(nf_db):
        raise ValueError("the bandwidth must be positive and the noise figure finite")
    return thermal_floor_dbm(bandwidth_hz) + nf_db


def compression_point(levels_dbm, amplitudes, drop_db=1.0):
    """Input level in dBm where the gain has fallen drop_db below its value at the lowest level.

    Levels may come in any order. Where the gain falls through the mark more than once, the lowest
    crossing is taken, since the range ends there.
    """
    levels, amplitudes = np.asarray(levels_dbm, dtype=float), np.asarray(amplitudes, dtype=float)
    if levels.ndim != 1 or levels.shape != amplitudes.shape or len(levels) < 3:
        raise ValueError("a sweep needs three or more levels, each with one amplitude")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(amplitudes))) or np.any(amplitudes <= 0):
        raise ValueError("every level and amplitude must be finite, and every amplitude positive")
    order = np.argsort(levels)
    levels, amplitudes = levels[order], amplitudes[order]
    if np.any(np.diff(levels) <= 0):
        raise ValueError("a level appears twice in the sweep")

    # the amplitude rises by 1 dB for each dB of power while the gain holds
    gain_db = 20 * np.log10(amplitudes) - levels
    compression = gain_db[0] - gain_db
    beyond = np.flatnonzero(compression >= drop_db)
    if len(beyond) == 0:
        raise NotFound(f"no {drop_db:g} dB compression up to {levels[-1]:.1f} dBm "
                       f"(the gain falls {compression.max():.2f} dB at most)")
    upper = beyond[0]
    lower = upper - 1
    share = (drop_db - compression[lower]) / (compression[upper] - compression[lower])
    return float(levels[lower] + share * (levels[upper] - levels[lower]))


def settled_amplitude(time, value, stop, periods=SWEEP_PERIODS, frequency=FREQUENCY, tolerance_db=SETTLED_DB):
    """The tone's amplitude over the last periods before stop, refused if the two halves differ by more than tolerance_db.

    Each half holds whole periods, so that the harmonics of a compressed tone do not leak into the fit.
    """
    if periods < 2 or periods % 2:
        raise ValueError("the window needs an even number of periods")
    start, middle = stop - periods / frequency, stop - periods / 2 / frequency
    first = spectrum.fitted_amplitude(time, value, start, middle, frequency)
    second = spectrum.fitted_amplitude(time, value, middle, stop, frequency)
    if min(first, second) <= 0:
        raise records.RecordError(f"no tone at {frequency:.6g} Hz between {start:.4g} and {stop:.4g} s")
    if abs(20 * math.log10(second / first)) > tolerance_db:
        raise NotFound(f"the output has not settled: its amplitude moves {20 * math.log10(second / first):+.3f} dB "
                       f"between {start:.4g} and {stop:.4g} s")
    return spectrum.fitted_amplitude(time, value, start, stop, frequency)


def settled_mean(time, value, start, stop, tolerance=SETTLED_V):
    """Mean of a reading over [start, stop], refused if the window's two halves differ by more than tolerance."""
    middle = (start + stop) / 2
    first, second = window_mean(time, value, start, middle), window_mean(time, value, middle, stop)
    if abs(second - first) > tolerance:
        raise NotFound(f"the reading has not settled: it moves {1e3 * (second - first):+.2f} mV "
                       f"between {start:.4g} and {stop:.4g} s")
    return window_mean(time, value, start, stop)


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if time[0] > start or time[-1] < stop * (1 - 1e-9) or np.count_nonzero(inside) < 10:
        raise records.RecordError(f"the record does not cover the window {start:.4g} to {stop:.4g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


# reading a run

def read_card(path):
    """The parameters of a model card as modelbench writes it, every one of them present once."""
    path = Path(path)
    if not path.is_file():
        raise records.RecordError(f"{path}: no such model card")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0].split() != [".model", "ingavar_model", "ingavar_model"]:
        raise records.RecordError(f"{path}: the first line is not '.model ingavar_model ingavar_model'")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        found = re.fullmatch(r"\+\s*(\w+)\s*=\s*(\S+)", line)
        if not found:
            raise records.RecordError(f"{path}:{number}: not a parameter line: {line!r}")
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise records.RecordError(f"{path}:{number}: not a number in {line!r}") from None
        if not math.isfinite(value) or name in values:
            raise records.RecordError(f"{path}:{number}: {name} is not finite or given twice")
        values[name] = value
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise records.RecordError(f"{path}: the card lacks {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    return values


def read_sweep(folder, levels_dbm=SWEEP_DBM, stop=SWEEP_STOP):
    """The output amplitude at each level of a sweep run, from level0.txt, level1.txt and so on."""
    amplitudes = []
    for index, _ in enumerate(levels_dbm):
        time, value = records.read_waveform(Path(folder) / f"level{index}.txt")
        amplitudes.append(settled_amplitude(time, value, stop))
    return amplitudes


def read_noise(folder):
    """Gain from rf_in and noise figure for each code, from figures.txt of the noise run."""
    names = [f"{name}{code}" for code in CODES for name in ("gain", "source_gain", "total", "source")]
    found = records.read_figures(Path(folder) / "figures.txt", names)
    return {code: (20 * math.log10(found[f"gain{code}"]),
                   noise.noise_figure_db(found[f"total{code}"], found[f"source_gain{code}"], found[f"source{code}"]))
            for code in CODES}


def read_detector(folder, settle, length):
    """The detector's settled reading for each code, from det0.txt, det1.txt and so on."""
    readings = {}
    for code in CODES:
        time, det = records.read_waveform(Path(folder) / f"det{code}.txt")
        readings[code] = settled_mean(time, det, settle, settle + length)
    return readings


# decks

def corner_conditions(corner):
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text()).get("corner", [])}
    if corner not in corners:
        raise records.RecordError(f"the card's folder names {corner!r}, which is no corner of {LIMITS.name}")
    return corners[corner]["vdd"], corners[corner]["temp"]


def shunt_levels(code, vdd):
    return [0.0 if line < code else vdd for line in range(12)]


def deck(card, vdd, temp, code, source, control, det_en=False, options=()):
    shunts = shunt_levels(code, vdd)
    return "\n".join([
        f"* dynamic range, model at code {code}",
        f".temp {temp}",
        *options,
        f'.include "{card}"',
        f"vsupply vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        f"vdet_en det_en 0 {vdd if det_en else 0}",
        *[f"vshunt{line} shunt_n{line} 0 {level}" for line, level in enumerate(shunts)],
        "nmodel rf_in out_p out_n det " + " ".join(f"shunt_n{line}" for line in range(12)) + " det_en en vdd 0 ingavar_model",
        source,
        *modelbench.MODEL_BOARD,
        ".control",
        f"pre_osdi {OSDI}",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


def code_lines(code, vdd):
    return [f"alter vshunt{line} dc={level}" for line, level in enumerate(shunt_levels(code, vdd))]


def noise_deck(card, vdd, temp):
    control = ["op"]
    for code in CODES:
        control += code_lines(code, vdd) + [
            f"ac lin 1 {FREQUENCY} {FREQUENCY}",
            f"let gain{code} = mag((v(out_p) - v(out_n)) / v(rf_in))",
            f"let source_gain{code} = mag(v(out_p) - v(out_n))",
            f'echo "gain{code} $&gain{code}" >> figures.txt',
            f'echo "source_gain{code} $&source_gain{code}" >> figures.txt',
            f"noise v(out_p, out_n) vsource lin 1 {FREQUENCY} {FREQUENCY} 1",
            f"let total{code} = onoise_spectrum",
            f"let source{code} = onoise_rsource",
            f'echo "total{code} $&total{code}" >> figures.txt',
            f'echo "source{code} $&source{code}" >> figures.txt',
        ]

    # KLU breaks .noise
    return deck(card, vdd, temp, 0, "vsource rf_src 0 dc 0 ac 1", control, options=[".options sparse"])


def sweep_deck(card, vdd, temp, code):
    control = ["set wr_singlescale", "set numdgt=16"]
    for index, level in enumerate(SWEEP_DBM):
        control += [
            f"alterparam emf={iip3bench.tone_emf(level):.9g}",
            "reset",
            f"tran {SWEEP_STEP:g} {SWEEP_STOP:g} 0 {SWEEP_STEP:g}",
            "let output = v(out_p) - v(out_n)",
            f"wrdata level{index}.txt output",
            "destroy all",
        ]
    return deck(card, vdd, temp, code, f"vsource rf_src 0 dc 0 sin(0 {{emf}} {FREQUENCY})", control, options=[".param emf=0"])


def detector_deck(card, vdd, temp, settle, length):
    emf = iip3bench.tone_emf(DETECTOR_DBM)
    step = 50e-12
    control = ["set wr_singlescale", "set numdgt=16"]
    for code in CODES:
        control += code_lines(code, vdd) + [
            f"tran {step:g} {settle + length:.9g} 0 {step:g}",
            f"wrdata det{code}.txt det",
            "destroy all",
        ]
    return deck(card, vdd, temp, 0, f"vsource rf_src 0 dc 0 sin(0 {emf:.9g} {FREQUENCY})", control, det_en=True)


def simulate(folder, text, temp):
    """Runs one deck in its own folder; a failed run raises with the reason and the log's place."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    try:
        return iip3bench.run_ngspice(folder, temp, timeout=900)
    except RuntimeError as error:
        raise NotFound(str(error)) from None


# one corner

def detector_timing(parameters):
    """Settling time and reading window for det, in whole 10 ns so that the run's stop time prints exactly."""
    # the detector settles through one pole; fifteen time constants leave 3e-7 of a step
    tau = 1 / (2 * math.pi * parameters["det_pole"])
    return tuple(math.ceil(time / 10e-9) * 10e-9 for time in (max(400e-9, 15 * tau), max(100e-9, 3 * tau)))


def measure_corner(card, pool):
    """Rows of the corner's table, each a dict of figures or of the reasons they failed."""
    card = Path(card).resolve()
    corner = card.parent.name
    parameters = read_card(card)
    vdd, temp = corner_conditions(corner)
    scratch = SCRATCH / corner
    shutil.rmtree(scratch, ignore_errors=True)
    settle, length = detector_timing(parameters)

    def noise_run():
        return read_noise(simulate(scratch / "noise", noise_deck(card, vdd, temp), temp))

    def detector_run():
        return read_detector(simulate(scratch / "detector", detector_deck(card, vdd, temp, settle, length), temp), settle, length)

    def sweep_run(code):
        folder = simulate(scratch / f"sweep{code}", sweep_deck(card, vdd, temp, code), temp)
        return compression_point(SWEEP_DBM, read_sweep(folder))

    jobs = {"noise": pool.submit(noise_run), "detector": pool.submit(detector_run)}
    jobs |= {code: pool.submit(sweep_run, code) for code in CODES}
    results = {}
    for name, job in jobs.items():
        try:
            results[name] = job.result()
        except (ValueError, KeyError, OSError) as error:
            results[name] = error

    rows = []
    for code in CODES:
        row = {"code": code, "failures": []}
        if isinstance(results["noise"], Exception):
            row["failures"].append(f"noise: {results['noise']}")
        else:
            row["gain_db"], row["nf_db"] = results["noise"][code]
            row["floor_dbm"] = noise_floor_dbm(row["nf_db"])
        if isinstance(results[code], Exception):
            row["failures"].append(f"compression: {results[code]}")
        else:
            row["p1db_dbm"] = results[code]
        if "floor_dbm" in row and "p1db_dbm" in row:
            row["range_db"] = row["p1db_dbm"] - row["floor_dbm"]
        if isinstance(results["detector"], Exception):
            row["failures"].append(f"detector: {results['detector']}")
        else:
            row["det_v"] = results["detector"][code]
        rows.append(row)
    return {"corner": corner, "card": card, "vdd": vdd, "temp": temp, "rows": rows}


# the table

COLUMNS = [("gain_db", "gain dB", "{:.2f}"), ("nf_db", "NF dB", "{:.2f}"), ("floor_dbm", "floor dBm", "{:.2f}"),
           ("p1db_dbm", "P1dB dBm", "{:.2f}"), ("range_db", "range dB", "{:.2f}"), ("det_v", "det V", "{:.4f}")]


def spread(rows, name):
    """Lowest and highest value of a column over the rows that have it, or None if none has it."""
    values = [row[name] for row in rows if name in row]
    return (min(values), max(values)) if values else None


def table(result):
    corner = result["corner"]
    lines = [f"corner {corner} ({result['vdd']:g} V, {result['temp']:g} C), model card {result['card'].relative_to(ROOT) if result['card'].is_relative_to(ROOT) else result['card']}",
             f"{'code':>4} " + " ".join(f"{title:>10}" for _, title, _ in COLUMNS)]
    for row in result["rows"]:
        cells = [form.format(row[name]) if name in row else "failed" for name, _, form in COLUMNS]
        lines.append(f"{row['code']:>4} " + " ".join(f"{cell:>10}" for cell in cells))
        lines += [f"     code {row['code']} failed, {failure}" for failure in row["failures"]]
    for name, title in (("nf_db", "NF"), ("p1db_dbm", "P1dB"), ("range_db", "dynamic range")):
        found = spread(result["rows"], name)
        unit = "dBm" if name.endswith("dbm") else "dB"
        lines.append(f"{corner}: {title} from {found[0]:.2f} to {found[1]:.2f} {unit} over the codes that gave one" if found
                     else f"{corner}: no code gave a {title}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingavar.dynamicrange", description=__doc__.split("\n")[0])
    parser.add_argument("cards", nargs="+", type=Path, help="model_card.spice of each corner, in a folder named after it")
    parser.add_argument("-j", dest="jobs", type=int, default=3, help="ngspice runs side by side")
    args = parser.parse_args(argv)
    if not OSDI.is_file():
        print(f"Error: {OSDI.relative_to(ROOT)} is missing; run 'make model'", file=sys.stderr)
        return 1

    print(f"Dynamic range of the model per code, a noise floor in {CHANNEL_HZ / 1e3:g} kHz "
          f"({thermal_floor_dbm():.2f} dBm plus NF) to the input 1 dB compression point, both as available "
          f"source power, and the detector's reading in test mode for a {DETECTOR_DBM:g} dBm tone.")
    failed = False

    # the corners share one pool of ngspice runs, and wait on it from threads of their own
    with ThreadPoolExecutor(max(1, args.jobs)) as pool, ThreadPoolExecutor(len(args.cards)) as corners:
        jobs = [(card, corners.submit(measure_corner, card, pool)) for card in args.cards]
        for card, job in jobs:
            print()
            try:
                result = job.result()
            except (ValueError, KeyError, OSError) as error:
                print(f"corner {card.parent.name} failed: {error}")
                failed = True
                continue
            print(table(result), flush=True)
            failed |= any(row["failures"] for row in result["rows"])
    if failed:
        print("\nSome corners or rows failed; the reasons are printed above.")
    return int(failed)


if __name__ == "__main__":
    sys.exit(main())
