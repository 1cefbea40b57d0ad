import numpy as np
import pytest

from ingavar import logicbench, records

VDD = 1.8
SCHEDULE = logicbench.Schedule()
GAINS = [15.0 - 2 * code for code in range(13)]
LEVELS = [0.3 + 0.06 * 10 ** (-code / 10) for code in range(13)]

# the logic answers an edge about 2 ns late
LAG = 2e-9


def sequence_record(codes=None, done_after=13, levels=LEVELS, step=100e-12):
    """A record of the whole bench: test mode with the given code after each edge count, then gain codes 0 to 15."""
    codes = codes or [min(count, 12) for count in range(14)]
    time = np.arange(0, SCHEDULE.stop + step / 2, step)
    edges = np.searchsorted(np.array(SCHEDULE.strobe_edges) + LAG, time, side="right")
    testing = (time >= SCHEDULE.test_rise + LAG) & (time < SCHEDULE.test_fall + LAG)
    pins = np.clip(np.floor((time - SCHEDULE.test_fall - LAG) / SCHEDULE.normal_period), 0, 15).astype(int)
    code = np.where(testing, np.array(codes)[edges], np.minimum(pins, 12))

    rf_in = 0.01 * np.sin(2 * np.pi * logicbench.FREQUENCY * time)
    output = 10 ** (np.array(GAINS)[code] / 20) * rf_in
    det = np.where(testing, np.array(levels)[code], 0.0)
    done = np.where(testing & (edges >= done_after), VDD, 0.0)
    det_en = np.where(testing, VDD, 0.0)
    shunts = np.array([np.where(code > k, 0.0, VDD) for k in range(12)])
    return logicbench.Record(time, det, done, det_en, shunts, output, rf_in)


def failures_of(record):
    return logicbench.failures(record, SCHEDULE, VDD, GAINS)


def write_record(path, record, rows=None):
    columns = [record.det, record.done, record.det_en, *record.shunts, record.output, record.rf_in]
    table = np.column_stack([record.time, *columns])[:rows]
    np.savetxt(path, table, fmt="%.10e")


def test_correct_sequence_passes():
    assert failures_of(sequence_record()) == []


def test_done_one_edge_early_fails():
    found = failures_of(sequence_record(done_after=12))
    assert any(line.startswith("done") for line in found)


def test_done_absent_fails():
    assert any("never rises" in line for line in failures_of(sequence_record(done_after=99)))


def test_repeated_code_fails():
    codes = [0, 1, 2, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12]
    found = failures_of(sequence_record(codes=codes))
    assert any("code 2 after 3 strobe edges" in line for line in found)


def test_det_rising_at_one_step_fails():
    levels = list(LEVELS)
    levels[9] = levels[8] + 0.001
    found = failures_of(sequence_record(levels=levels))
    assert found and all("det does not fall from code 8 to 9" in line for line in found)


def test_wrong_gain_fails():
    record = sequence_record()
    late = record.time > SCHEDULE.gain_changes[5]
    record.output[late] *= 1.1
    assert any("normal mode: gain pins 5" in line for line in failures_of(record))


def test_record_reads_back(tmp_path):
    record = sequence_record()
    path = tmp_path / "record.txt"
    write_record(path, record)
    assert failures_of(logicbench.read_record(path)) == []


def test_truncated_line_raises(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, sequence_record(), rows=200)
    text = path.read_text()
    path.write_text(text[: len(text) - 40])
    with pytest.raises(records.RecordError):
        logicbench.read_record(path)


def test_short_record_raises(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, sequence_record(), rows=30000)
    with pytest.raises(records.RecordError):
        failures_of(logicbench.read_record(path))


def test_garbled_record_raises(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, sequence_record(), rows=200)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(records.RecordError):
        logicbench.read_record(path)


def test_gap_in_record_raises(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, sequence_record(), rows=200)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:50] + lines[80:]) + "\n")
    with pytest.raises(records.RecordError, match="gap"):
        logicbench.read_record(path)


def test_missing_record_raises(tmp_path):
    with pytest.raises(records.RecordError):
        logicbench.read_record(tmp_path / "record.txt")


def test_model_gains_are_read(tmp_path):
    assert logicbench.model_gains()[0] > logicbench.model_gains()[12]
    path = tmp_path / "model.va"
    path.write_text("parameter real gain0_db = 15, gain1_db = 13;\n")
    with pytest.raises(records.RecordError):
        logicbench.model_gains(path)
