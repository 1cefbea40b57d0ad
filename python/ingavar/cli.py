"""Figures for the benches' post scripts, printed as 'name = value'."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import linearity, noise, records, settling, spectrum, steps, testmode, wholecircuit


TRIM_CODES = range(1, 8)


def gain(folder):
    names = [f"{part}{trim}:{code}" for trim in TRIM_CODES for code in range(16) for part in ("output", "input")]
    figures = records.read_figures(Path(folder) / "gain.txt", names)
    by_trim = {}
    for trim in TRIM_CODES:
        table = {code: 20 * np.log10(figures[f"output{trim}:{code}"] / figures[f"input{trim}:{code}"]) for code in range(16)}
        by_trim[trim] = steps.gain_steps(table)
        print(f"trim {trim}: " + " ".join(f"{name} {value:.4f}" for name, value in by_trim[trim].items()))
    figures = steps.worst_over_trims(by_trim)
    figures.update(steps.trim_gains({trim: table["gain_max_db"] for trim, table in by_trim.items()}))
    return figures


def noise_figure(folder):
    figures = records.read_figures(Path(folder) / "noise.txt", ["onoise", "gain", "source"])
    return {"nf_db": noise.noise_figure_db(figures["onoise"], figures["gain"], figures["source"])}


def iip3(record, tone_dbm):
    time, value = records.read_waveform(record)
    return linearity.iip3_dbm(time, value, tone_dbm)


def test_sequence(folder, first_edge, period, vdd):
    table = records.read_columns(Path(folder) / "testmode.txt", 15)
    time, det, done, shunts = table[:, 0], table[:, 1], table[:, 2], table[:, 3:].T
    readings = testmode.read_sequence(time, det, done, shunts, first_edge, period, vdd)
    for k, reading in enumerate(readings):
        print(f"reading {k}: det {reading['det']:.4f} V, code {reading['code']}, done {int(reading['done'])}")
    return testmode.figures(readings)


def tone_gain(folder, start, stop, frequency):
    table = records.read_columns(Path(folder) / "tone.txt", 3)
    time, output, source = table[:, 0], table[:, 1], table[:, 2]
    ratio = spectrum.fitted_amplitude(time, output, start, stop, frequency) / spectrum.fitted_amplitude(time, source, start, stop, frequency)
    return {"gain_db": 20 * np.log10(ratio)}


def startup(folder, triggers):
    worst = 0.0
    for number, trigger in enumerate(triggers, 1):
        path = Path(folder) / f"startup{number}.txt"
        table = records.read_columns(path, len(path.read_text().split("\n", 1)[0].split()) if path.is_file() else 2)
        if table.shape[1] < 2:
            raise records.RecordError(f"{path}: no current in the record")
        for column in range(1, table.shape[1]):
            seconds = settling.settling_time(table[:, 0], table[:, column], trigger)
            print(f"ramp {number}, current {column}: {seconds * 1e6:.3f} us")
            worst = max(worst, seconds)
    return {"startup_us": worst * 1e6}


def long_run(folder, codes_start, code_period, off, enabled, test, after_test):
    record = records.read_columns(Path(folder) / "long.txt", 7)
    schedule = {
        "codes": [(codes_start + k * code_period + code_period / 3, codes_start + (k + 1) * code_period) for k in range(16)],
        "off": off, "enabled": enabled, "test": test, "after_test": after_test,
    }
    count, found, gains = wholecircuit.long_run_faults(record, schedule)
    print("gains: " + " ".join(f"{gain:.2f}" for gain in gains))
    for fault in found:
        print(f"fault: {fault}")
    return {"faults": count}


def window(text):
    start, stop = (float(part) for part in text.split(","))
    if stop <= start:
        raise argparse.ArgumentTypeError(f"window {text} ends before it starts")
    return start, stop


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ingavar.cli")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("gain").add_argument("folder")
    one = commands.add_parser("testmode")
    one.add_argument("folder")
    one.add_argument("--first-edge", type=float, required=True)
    one.add_argument("--period", type=float, default=200e-9)
    one.add_argument("--vdd", type=float, required=True)
    one = commands.add_parser("tone")
    one.add_argument("folder")
    one.add_argument("--start", type=float, required=True)
    one.add_argument("--stop", type=float, required=True)
    one.add_argument("--frequency", type=float, default=433.92e6)
    one = commands.add_parser("startup")
    one.add_argument("folder")
    one.add_argument("--trigger", type=float, action="append", required=True)
    one = commands.add_parser("long")
    one.add_argument("folder")
    one.add_argument("--codes-start", type=float, required=True)
    one.add_argument("--code-period", type=float, required=True)
    for name in ("off", "enabled", "test", "after-test"):
        one.add_argument(f"--{name}", type=window, required=True)
    options = parser.parse_args(arguments)

    try:
        if options.command == "gain":
            figures = gain(options.folder)
        elif options.command == "testmode":
            figures = test_sequence(options.folder, options.first_edge, options.period, options.vdd)
        elif options.command == "tone":
            figures = tone_gain(options.folder, options.start, options.stop, options.frequency)
        elif options.command == "startup":
            figures = startup(options.folder, options.trigger)
        else:
            figures = long_run(options.folder, options.codes_start, options.code_period, options.off,
                               options.enabled, options.test, options.after_test)
    except (records.RecordError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
