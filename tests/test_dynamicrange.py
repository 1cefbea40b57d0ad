import math

import numpy as np
import pytest

from ingavar import dynamicrange, iip3bench, records

FREQUENCY = dynamicrange.FREQUENCY

# vsat tanh(v / vsat) has a3 = -1 / (3 vsat^2) and loses 1 dB at v = 0.71270 vsat, so A^2 |a3| = 0.16931 there
TANH_SQUARE_TIMES_A3 = 0.71270**2 / 3


def tanh_fundamental(amplitude, vsat):
    phase = np.arange(4096) * 2 * np.pi / 4096
    shaped = vsat * np.tanh(amplitude * np.sin(phase) / vsat)
    return 2 * abs(np.fft.rfft(shaped)[1]) / len(phase)


def tanh_sweep(levels_dbm, a3, divider=0.5, gain=4.0):
    vsat = math.sqrt(-1 / (3 * a3))
    return [gain * tanh_fundamental(divider * iip3bench.tone_emf(level), vsat) for level in levels_dbm]


def expected_tanh_point(a3, divider=0.5):
    emf = math.sqrt(TANH_SQUARE_TIMES_A3 / -a3) / divider
    return 10 * math.log10(emf**2 / (8 * 50) / 1e-3)


def test_thermal_floor_in_a_channel():
    assert dynamicrange.thermal_floor_dbm(200e3) == pytest.approx(-120.97, abs=0.01)
    assert dynamicrange.noise_floor_dbm(5.0) == pytest.approx(-115.97, abs=0.01)
    assert dynamicrange.noise_floor_dbm(5.0, 2e6) == pytest.approx(-105.97, abs=0.01)
    with pytest.raises(ValueError):
        dynamicrange.noise_floor_dbm(5.0, 0.0)


def test_tanh_compresses_at_its_known_point():
    a3 = -9.0
    levels = dynamicrange.SWEEP_DBM
    found = dynamicrange.compression_point(levels, tanh_sweep(levels, a3))
    assert found == pytest.approx(expected_tanh_point(a3), abs=0.03)

    # a pure cubic would compress 0.67 dB lower, at A^2 |a3| = 0.145
    cubic = 10 * math.log10((math.sqrt(0.145 / -a3) / 0.5) ** 2 / 400 / 1e-3)
    assert found - cubic == pytest.approx(0.67, abs=0.05)


def test_sweep_in_either_order():
    levels = np.arange(-30.0, 10.5, 1.0)
    amplitudes = tanh_sweep(levels, -20.0)
    rising = dynamicrange.compression_point(levels, amplitudes)
    falling = dynamicrange.compression_point(levels[::-1], amplitudes[::-1])
    shuffled = np.random.default_rng(3).permutation(len(levels))
    assert falling == rising
    assert dynamicrange.compression_point(levels[shuffled], np.array(amplitudes)[shuffled]) == rising


def test_the_lowest_crossing_is_taken():
    levels = np.arange(-20.0, 1.0, 1.0)
    loss_db = np.zeros(len(levels))

    # a dip of 1.5 dB at -12 dBm ahead of the real compression from -4 dBm
    loss_db[levels == -12] = 1.5
    loss_db[levels >= -4] = (levels[levels >= -4] + 4) * 0.5
    amplitudes = 10 ** ((levels - loss_db) / 20)
    assert dynamicrange.compression_point(levels, amplitudes) == pytest.approx(-12 - 1 / 3)
    assert dynamicrange.compression_point(levels[::-1], amplitudes[::-1]) == pytest.approx(-12 - 1 / 3)


def test_spread_over_unequal_rows_skips_failed_ones():
    rows = [{"code": 0, "range_db": 101.5}, {"code": 1, "range_db": 97.25}, {"code": 2, "failures": ["x"]},
            {"code": 3, "range_db": 99.0}]
    assert dynamicrange.spread(rows, "range_db") == (97.25, 101.5)
    assert dynamicrange.spread(rows, "nf_db") is None


def test_no_compression_is_reported():
    levels = np.arange(-40.0, -20.0, 1.0)
    with pytest.raises(dynamicrange.NotFound, match="no 1 dB compression up to -21.0 dBm"):
        dynamicrange.compression_point(levels, tanh_sweep(levels, -9.0))


@pytest.mark.parametrize("levels, amplitudes", [
    ([-30, -20, -20, -10], [1, 2, 3, 4]),
    ([-30, -20, -10], [1, float("nan"), 3]),
    ([-30, -20, -10], [1, 0, 3]),
    ([-30, -20], [1, 2]),
    ([-30, -20, -10], [1, 2]),
])
def test_garbled_sweep_is_refused(levels, amplitudes):
    with pytest.raises(ValueError):
        dynamicrange.compression_point(levels, amplitudes)


def write_run(folder, levels, a3, stop=dynamicrange.SWEEP_STOP, divider=0.5, gain=4.0):
    """Waveforms as the sweep deck's wrdata writes them, a compressed tone with its harmonics on an offset."""
    vsat = math.sqrt(-1 / (3 * a3))
    time = np.arange(0, stop + 1e-15, dynamicrange.SWEEP_STEP)
    for index, level in enumerate(levels):
        amplitude = divider * iip3bench.tone_emf(level)
        value = 0.01 + gain * vsat * np.tanh(amplitude * np.sin(2 * np.pi * FREQUENCY * time + 0.4) / vsat)
        np.savetxt(folder / f"level{index}.txt", np.column_stack([time, value]), fmt="%.9e")


def test_run_read_from_its_records(tmp_path):
    levels = np.array([-40.0, *np.arange(-20.0, 4.5, 1.0)])
    write_run(tmp_path, levels, -9.0)
    amplitudes = dynamicrange.read_sweep(tmp_path, levels)
    assert dynamicrange.compression_point(levels, amplitudes) == pytest.approx(expected_tanh_point(-9.0), abs=0.03)


def test_truncated_run_is_refused(tmp_path):
    levels = [-20.0, -10.0, 0.0]
    write_run(tmp_path, levels, -9.0)
    lines = (tmp_path / "level2.txt").read_text().splitlines()
    (tmp_path / "level2.txt").write_text("\n".join(lines[: len(lines) * 3 // 4]) + "\n")
    with pytest.raises(records.RecordError, match="does not cover"):
        dynamicrange.read_sweep(tmp_path, levels)


def test_garbled_or_missing_run_is_refused(tmp_path):
    levels = [-20.0, -10.0, 0.0]
    write_run(tmp_path, levels, -9.0)
    text = (tmp_path / "level1.txt").read_text().replace("e-", "x-", 1)
    (tmp_path / "level1.txt").write_text(text)
    with pytest.raises(records.RecordError, match="not a number"):
        dynamicrange.read_sweep(tmp_path, levels)
    (tmp_path / "level1.txt").unlink()
    with pytest.raises(records.RecordError, match="no such record"):
        dynamicrange.read_sweep(tmp_path, levels)


def test_unsettled_tone_is_refused():
    time = np.arange(0, 100e-9, 20e-12)
    growing = (1 + 2e6 * time) * np.sin(2 * np.pi * FREQUENCY * time)
    with pytest.raises(dynamicrange.NotFound, match="not settled"):
        dynamicrange.settled_amplitude(time, growing, time[-1])
    steady = 0.3 * np.sin(2 * np.pi * FREQUENCY * time)
    assert dynamicrange.settled_amplitude(time, steady, time[-1]) == pytest.approx(0.3, rel=1e-4)


def test_unsettled_reading_is_refused():
    time = np.arange(0, 600e-9, 50e-12)
    assert dynamicrange.settled_mean(time, 0.5 - 0.1 * np.exp(-time / 30e-9), 400e-9, 500e-9) == pytest.approx(0.5, abs=1e-6)
    with pytest.raises(dynamicrange.NotFound, match="not settled"):
        dynamicrange.settled_mean(time, 0.5 - 0.1 * np.exp(-time / 300e-9), 400e-9, 500e-9)
    with pytest.raises(records.RecordError, match="does not cover"):
        dynamicrange.settled_mean(time, time, 500e-9, 700e-9)


def card_text():
    values = {name: 1.0 for name in dynamicrange.PARAMETERS} | {"a3": -9.1, "det_pole": 5.1e6}
    return ".model ingavar_model ingavar_model\n" + "\n".join(f"+ {name}={value:.6g}" for name, value in values.items()) + "\n"


def test_card_is_read(tmp_path):
    (tmp_path / "model_card.spice").write_text(card_text())
    values = dynamicrange.read_card(tmp_path / "model_card.spice")
    assert values["a3"] == -9.1 and values["det_pole"] == 5.1e6 and len(values) == len(dynamicrange.PARAMETERS)


def test_truncated_card_is_refused(tmp_path):
    lines = card_text().splitlines()
    (tmp_path / "model_card.spice").write_text("\n".join(lines[:20]) + "\n")
    with pytest.raises(records.RecordError, match="lacks"):
        dynamicrange.read_card(tmp_path / "model_card.spice")


@pytest.mark.parametrize("old, new, message", [
    ("+ a3=-9.1", "+ a3=-9.1.2", "not a number"),
    ("+ a3=-9.1", "a3=-9.1", "not a parameter line"),
    ("+ a3=-9.1", "+ a3=nan", "not finite"),
    ("+ rin=1", "+ rin=1\n+ rin=2", "given twice"),
    (".model ingavar_model ingavar_model", ".model other other", "first line"),
])
def test_garbled_card_is_refused(tmp_path, old, new, message):
    (tmp_path / "model_card.spice").write_text(card_text().replace(old, new, 1))
    with pytest.raises(records.RecordError, match=message):
        dynamicrange.read_card(tmp_path / "model_card.spice")


def test_noise_figures_are_read(tmp_path):
    source = math.sqrt(4 * 1.380649e-23 * 290 * 50) * 2
    lines = []
    for code in dynamicrange.CODES:
        lines += [f"gain{code} 4", f"source_gain{code} 2", f"total{code} {source * math.sqrt(2):.9e}", f"source{code} {source:.9e}"]
    (tmp_path / "figures.txt").write_text("\n".join(lines) + "\n")
    found = dynamicrange.read_noise(tmp_path)
    assert found[12] == pytest.approx((20 * math.log10(4), 3.0103), abs=1e-3)

    # a run that stopped after code 11
    (tmp_path / "figures.txt").write_text("\n".join(lines[:-4]) + "\n")
    with pytest.raises(records.RecordError, match="missing gain12"):
        dynamicrange.read_noise(tmp_path)


def test_detector_timing_prints_exactly():
    # a stop time of 6.97958e-07 s once ended the run short of the reading window
    settle, length = dynamicrange.detector_timing({"det_pole": 4.10458e6})
    tau = 1 / (2 * math.pi * 4.10458e6)
    assert settle >= 15 * tau and length >= 3 * tau
    assert float(f"{settle + length:g}") == pytest.approx(settle + length, rel=1e-12)
    assert round((settle + length) / 10e-9, 9) == round((settle + length) / 10e-9)
