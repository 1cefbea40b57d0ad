import math

import numpy as np
import pytest

from ingavar import modelbench, records


def complex_figures(name, value):
    return {f"{name}_re": value.real, f"{name}_im": value.imag}


def block_figures(input_gain=7.0, dmgtr_gain=2.0, buffer_gain=0.8, step=10 ** (-2 / 20)):
    """Figures of the three block benches, with each code 2 dB under the one before."""
    stage = {"in_dc": 1.4, "out_dc": 0.79, "total": 5e-9, "source": 3e-9, "iip3_amplitude": 0.5}
    stage.update(complex_figures("port", 0.5 + 0j))
    stage.update(complex_figures("admittance", complex(0.02, 2 * math.pi * modelbench.FREQUENCY * 3e-12)))
    dmgtr = {"out_dc": 0.79, "total": 8e-9, "total12": 4e-9, "iip3_amplitude": 2.0}
    for code in modelbench.CODES:
        stage.update(complex_figures(f"input{code}", complex(0, input_gain)))
        dmgtr.update(complex_figures(f"dmgtr{code}", dmgtr_gain * step**code + 0j))
        dmgtr.update(complex_figures(f"buffer{code}", buffer_gain + 0j))
    detector = {"det_v0": 0.37, "det_k": 18.0, "det_pole": 5e6}
    return stage, dmgtr, detector


def test_parameters_multiply_the_blocks():
    stage, dmgtr, detector = block_figures()
    values = modelbench.parameters(stage, dmgtr, detector)
    assert values["gain0_db"] == pytest.approx(20 * math.log10(7 * 2 * 0.8))
    assert values["gain12_db"] == pytest.approx(values["gain0_db"] - 24)
    assert values["phase0_deg"] == pytest.approx(90)
    assert values["rin"] == pytest.approx(50)
    assert values["cin"] == pytest.approx(3e-12)


def test_third_order_coefficient_adds_both_stages():
    stage, dmgtr, detector = block_figures()

    # at rf_in the DMGTR stage's intercept of 2 V is 2 / 7 V, and the input stage's 0.5 V
    expected = -4 / 3 * (1 / 0.5**2 + 7**2 / 2**2)
    assert modelbench.parameters(stage, dmgtr, detector)["a3"] == pytest.approx(expected)

    # a more linear DMGTR stage leaves the input stage's own coefficient
    dmgtr["iip3_amplitude"] = 1e6
    assert modelbench.parameters(stage, dmgtr, detector)["a3"] == pytest.approx(-4 / 3 / 0.5**2)


def test_noise_splits_into_following_and_fixed_parts():
    stage, dmgtr, detector = block_figures()
    first, last = (2 * 0.8) ** 2, (2 * 0.8 * 10 ** (-24 / 20)) ** 2
    following, fixed = 3e-9**2, 2e-9**2
    dmgtr["total"] = math.sqrt(first * following + fixed)
    dmgtr["total12"] = math.sqrt(last * following + fixed)
    values = modelbench.parameters(stage, dmgtr, detector)
    assert values["output_noise_density"] == pytest.approx(2e-9, rel=1e-6)
    stage_noise = (5e-9**2 - 3e-9**2) / 7**2
    assert values["noise_density"] == pytest.approx(math.sqrt(stage_noise + following / 7**2), rel=1e-6)


def detector_record(v0=0.37, gain=18.0, tau=30e-9, levels=(0.05, 0.07)):
    time = np.arange(0, 900e-9 + 1e-12, 50e-12)
    target = np.where(time < 300.2e-9, v0, np.where(time < 600.2e-9, v0 + gain * levels[0]**2, v0 + gain * levels[1]**2))
    det = np.empty_like(time)
    det[0] = v0
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        det[index] = det[index - 1] + (target[index] - det[index - 1]) * (1 - math.exp(-step / tau))
    return time, det


def test_detector_figures_known_answer():
    time, det = detector_record()
    found = modelbench.detector_figures(time, det)
    assert found["det_v0"] == pytest.approx(0.37, abs=1e-6)
    assert found["det_k"] == pytest.approx(18.0, rel=1e-3)
    assert found["det_pole"] == pytest.approx(1 / (2 * math.pi * 30e-9), rel=0.01)


def test_detector_that_falls_with_amplitude_fails():
    time, det = detector_record(gain=-18.0)
    with pytest.raises(RuntimeError):
        modelbench.detector_figures(time, det)


def test_truncated_detector_record_fails():
    time, det = detector_record()
    keep = time < 550e-9
    with pytest.raises(records.RecordError):
        modelbench.detector_figures(time[keep], det[keep])


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1e-6, 1001)
    assert modelbench.window_mean(time, 2 + time / 1e-6, 0.2e-6, 0.4e-6) == pytest.approx(2.3, abs=1e-3)


def test_window_mean_outside_the_record_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(records.RecordError):
        modelbench.window_mean(time, time, 0.9e-6, 1.1e-6)
