"""The sequencer bench: the co-simulated RTL steps the behavioural model through the test mode and every gain code.

Runs under signoff as a command bench. The record is checked against the tester's timing, and
each broken expectation is printed as a failure.
"""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import iip3bench, modelbench, records, spectrum, testmode
from .records import RecordError

ROOT = Path(__file__).resolve().parents[2]
FREQUENCY = 433.92e6
TONE_DBM = -30.0
LAST_CODE = 12
CODES = 16
EDGES = 13
READ_WINDOW = 50e-9

# the logic answers within a few nanoseconds, through d_cosim and the buf_2 drivers
ANSWER = 10e-9

# the model at -30 dBm compresses by under 0.1 dB, so its gain at each code is met within this
GAIN_TOLERANCE_DB = 0.2

# At 23 steps a carrier cycle, det and the gain read within 3 uV and 0.001 dB of what 20 ps steps
# give, in a quarter of the time. Output interpolated to a grid (.options interp) lost whole
# stretches of the record once the largest step was let grow past the grid.
STEP = 100e-12

COLUMNS = ["det", "done", "det_en", *(f"shunt_n{k}" for k in range(12)), "output", "rf_in"]


@dataclass(frozen=True)
class Schedule:
    """Tester times, each the start of a 200 ps edge."""

    en_rise: float = 50e-9
    test_rise: float = 100e-9
    entry: float = 1e-6
    period: float = 200e-9
    normal_period: float = 100e-9
    edge: float = 200e-12

    @property
    def first_edge(self):
        return self.test_rise + self.entry

    @property
    def strobe_edges(self):
        return [self.first_edge + n * self.period for n in range(EDGES)]

    @property
    def test_fall(self):
        # a last period after the 13th edge
        return self.first_edge + EDGES * self.period

    @property
    def gain_changes(self):
        return [self.test_fall + code * self.normal_period for code in range(CODES)]

    @property
    def stop(self):
        return self.test_fall + CODES * self.normal_period


@dataclass
class Record:
    time: np.ndarray
    det: np.ndarray
    done: np.ndarray
    det_en: np.ndarray
    shunts: np.ndarray
    output: np.ndarray
    rf_in: np.ndarray


def read_record(path):
    """The written waveform, with time strictly rising."""
    table = records.read_columns(path, 1 + len(COLUMNS))
    time = table[:, 0]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not rise through the record")
    if np.max(np.diff(time)) > STEP * (1 + 1e-6):
        raise RecordError(f"{path}: the record has a gap of {np.max(np.diff(time)):.4g} s, over the {STEP:.4g} s step")
    column = {name: table[:, 1 + index] for index, name in enumerate(COLUMNS)}
    shunts = np.array([column[f"shunt_n{k}"] for k in range(12)])
    return Record(time, column["det"], column["done"], column["det_en"], shunts, column["output"], column["rf_in"])


def model_gains(path=ROOT / "model/ingavar.va"):
    """The model's default gain in dB at codes 0 to 12."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such model")
    found = {}
    for number, value in re.findall(r"\bgain(\d+)_db\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)", path.read_text()):
        if int(number) in found:
            raise RecordError(f"{path}: gain{number}_db given twice")
        found[int(number)] = float(value)
    if sorted(found) != list(range(LAST_CODE + 1)):
        raise RecordError(f"{path}: expected gain0_db to gain{LAST_CODE}_db, found {sorted(found)}")
    return [found[code] for code in range(LAST_CODE + 1)]


def crossings(time, value, level, start, stop):
    """Times and directions (+1 rising, -1 falling) where value crosses level within [start, stop]."""
    if time[0] > start or time[-1] < stop:
        raise RecordError(f"the record does not cover {start:.4g} to {stop:.4g} s")
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], value[inside] - level
    above = v > 0
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        share = v[index] / (v[index] - v[index + 1])
        found.append((float(t[index] + share * (t[index + 1] - t[index])), 1 if above[index + 1] else -1))
    return found


def code_before(record, stop, vdd):
    """The thermometer code in the 50 ns before stop, or None where the lines are no thermometer."""
    levels = [testmode.window_mean(record.time, line, stop - READ_WINDOW, stop) for line in record.shunts]
    return testmode.thermometer_code(levels, vdd / 2)


def det_before(record, stop):
    return testmode.window_mean(record.time, record.det, stop - READ_WINDOW, stop)


def gain_before(record, stop):
    """Gain from rf_in to the differential output in dB over whole carrier cycles before stop."""
    start = stop - np.floor(READ_WINDOW * FREQUENCY) / FREQUENCY
    output = spectrum.fitted_amplitude(record.time, record.output, start, stop, FREQUENCY)
    source = spectrum.fitted_amplitude(record.time, record.rf_in, start, stop, FREQUENCY)
    if source <= 0 or output <= 0:
        raise RecordError(f"no carrier between {start:.4g} and {stop:.4g} s")
    return float(20 * np.log10(output / source))


def test_mode_readings(record, schedule, vdd):
    """Code and det at the end of each strobe period, from code 0 before the first edge to one period after the 13th."""
    stops = [schedule.first_edge + n * schedule.period for n in range(EDGES + 1)]
    return [{"code": code_before(record, stop, vdd), "det": det_before(record, stop)} for stop in stops]


def normal_readings(record, schedule, vdd):
    """Code and gain at the end of each gain code's period after test falls."""
    stops = [change + schedule.normal_period for change in schedule.gain_changes]
    return [{"code": code_before(record, stop, vdd), "gain_db": gain_before(record, stop)} for stop in stops]


def test_mode_failures(readings):
    failures = []
    if len(readings) != EDGES + 1:
        raise RecordError(f"expected {EDGES + 1} test-mode readings, found {len(readings)}")
    for count, reading in enumerate(readings):
        expected = min(count, LAST_CODE)
        if reading["code"] != expected:
            failures.append(f"test mode: code {reading['code']} after {count} strobe edges, expected {expected}")
    for code in range(LAST_CODE):
        above, below = readings[code]["det"], readings[code + 1]["det"]
        if below >= above:
            failures.append(f"test mode: det does not fall from code {code} to {code + 1} "
                            f"({1000 * above:.4f} mV to {1000 * below:.4f} mV)")
    return failures


def pulse_failures(name, time, value, level, start, rise, fall, stop):
    """One rise within ANSWER after rise, one fall within ANSWER after fall, low otherwise from start to stop."""
    failures = []
    if np.interp(start, time, value) > level:
        failures.append(f"{name} is high at {1e6 * start:.4f} us, before it should rise")
    found = crossings(time, value, level, start, stop)
    rises = [moment for moment, direction in found if direction > 0]
    falls = [moment for moment, direction in found if direction < 0]
    for moments, edge, word in ((rises, rise, "rises"), (falls, fall, "falls")):
        timely = [moment for moment in moments if edge < moment <= edge + ANSWER]
        if not timely:
            failures.append(f"{name} never {word} within {1e9 * ANSWER:.0f} ns after {1e6 * edge:.4f} us")
        for moment in moments:
            if moment not in timely[:1]:
                failures.append(f"{name} {word} at {1e6 * moment:.4f} us, expected once within "
                                f"{1e9 * ANSWER:.0f} ns after {1e6 * edge:.4f} us")
    return failures


def normal_failures(readings, gains):
    failures = []
    if len(readings) != CODES:
        raise RecordError(f"expected {CODES} normal-mode readings, found {len(readings)}")
    for code, reading in enumerate(readings):
        expected = min(code, LAST_CODE)
        if reading["code"] != expected:
            failures.append(f"normal mode: gain pins {code} give code {reading['code']}, expected {expected}")
        if abs(reading["gain_db"] - gains[expected]) > GAIN_TOLERANCE_DB:
            failures.append(f"normal mode: gain pins {code} give {reading['gain_db']:.3f} dB, "
                            f"the model's code {expected} gives {gains[expected]:.3f} dB")
    return failures


def failures(record, schedule, vdd, gains):
    """Every broken expectation of the record, each as one line."""
    level = vdd / 2
    found = test_mode_failures(test_mode_readings(record, schedule, vdd))
    done_at = schedule.strobe_edges[-1]
    start = schedule.en_rise + ANSWER
    found += pulse_failures("done", record.time, record.done, level, start, done_at, schedule.test_fall, schedule.stop)
    found += pulse_failures("det_en", record.time, record.det_en, level, start, schedule.test_rise, schedule.test_fall, schedule.stop)
    found += normal_failures(normal_readings(record, schedule, vdd), gains)
    return found


def edges_pwl(changes, schedule):
    """A PWL source through (time, level) changes, each a ramp of one edge from the level before."""
    points = [(0.0, "0")]
    level = "0"
    for moment, new in changes:
        points += [(moment, level), (moment + schedule.edge, new)]
        level = new
    return "pwl(" + " ".join(f"{moment:.12g} {value}" for moment, value in points) + ")"


def deck(schedule):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = "{vdd}"
    shunts = " ".join(f"shunt_n{k}" for k in range(12))
    strobe = [change for moment in schedule.strobe_edges
              for change in ((moment, vdd), (moment + schedule.period / 2, "0"))]
    gains = [[(moment, vdd if code >> bit & 1 else "0") for code, moment in enumerate(schedule.gain_changes)
              if code and (code >> bit & 1) != ((code - 1) >> bit & 1)] for bit in range(4)]
    emf = iip3bench.tone_emf(TONE_DBM)
    pins = {
        "en": [(schedule.en_rise, vdd)],
        "test": [(schedule.test_rise, vdd), (schedule.test_fall, "0")],
        "strobe": strobe,
        **{f"gain{bit}": gains[bit] for bit in range(4)},
    }
    lines = [
        "* sequencer bench",
        f'.include "{header}"',
        f'.include "{netlist}"',
        '.include "logic_cosim.spice"',

        # model with its default parameters, and the co-simulated RTL
        ".model ingavar_model ingavar_model",
        f"nmodel rf_in out_p out_n det {shunts} det_en en vdd vss ingavar_model",
        f"xlogic vdd vss en test strobe gain0 gain1 gain2 gain3 {shunts} det_en done ingavar_logic",

        # the logic's output drivers are the kit's transistors, so the die's rails come through the package
        f'.include "{ROOT}/benches/package.spice"',
        "vsupply supply 0 {vdd}",
        "xpackage_supply supply vdd vss package_supply",

        # tone from 50 ohm, and the loads
        f"vsource rf_src 0 sin(0 {emf:.6g} {FREQUENCY:.8g})",
        *modelbench.MODEL_BOARD,

        # tester pins through 100 ohm
        *(line for pin, changes in pins.items()
          for line in (f"v{pin} {pin}_drive 0 {edges_pwl(changes, schedule)}", f"rpin_{pin} {pin}_drive {pin} 100")),

        ".control",
        "set num_threads=1",
        f"save det done det_en {shunts} out_p out_n rf_in",
        f"tran {STEP:.12g} {schedule.stop:.12g} 0 {STEP:.12g}",
        "let output = v(out_p) - v(out_n)",
        "set wr_singlescale",
        "set numdgt=16",
        "wrdata record.txt " + " ".join(name if name == "output" else f"v({name})" for name in COLUMNS),
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    schedule = Schedule()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    temperature = float(os.environ["SIGNOFF_TEMP"])
    gains = model_gains()
    folder = iip3bench.simulate("sequence", deck(schedule), temperature)
    record = read_record(folder / "record.txt")

    for count, reading in enumerate(test_mode_readings(record, schedule, vdd)):
        print(f"strobe edges {count}: code {reading['code']}, det {1000 * reading['det']:.4f} mV")
    done_at = schedule.strobe_edges[-1]
    for moment, direction in crossings(record.time, record.done, vdd / 2, done_at, schedule.test_fall):
        if direction > 0:
            print(f"done rises {1e9 * (moment - done_at):.3f} ns after the 13th strobe edge")
    for code, reading in enumerate(normal_readings(record, schedule, vdd)):
        print(f"gain pins {code}: code {reading['code']}, gain {reading['gain_db']:.3f} dB")

    found = failures(record, schedule, vdd, gains)
    for failure in found:
        print(f"failure: {failure}")
    print(f"failures = {len(found)}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, RecordError, KeyError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
