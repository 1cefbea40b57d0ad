import math

import pytest

from conftest import CASES
from ingavar import cli, noise, records

SOURCE_DENSITY = math.sqrt(4 * 1.380649e-23 * 290 * 50)


def test_noiseless_amplifier_reads_zero():
    assert noise.noise_figure_db(SOURCE_DENSITY * 7.0, 7.0) == pytest.approx(0.0, abs=1e-9)


def test_equal_added_noise_reads_three_decibels():
    total = SOURCE_DENSITY * 7.0 * math.sqrt(2)
    assert noise.noise_figure_db(total, 7.0) == pytest.approx(3.0103, abs=1e-4)


def test_density_is_not_taken_as_power():
    total = SOURCE_DENSITY * 7.0 * 2
    assert noise.noise_figure_db(total, 7.0) == pytest.approx(6.0206, abs=1e-4)


def test_noise_below_the_source_is_refused():
    with pytest.raises(ValueError, match="below the source"):
        noise.noise_figure_db(SOURCE_DENSITY * 3.0, 7.0)


def test_hot_source_is_replaced_by_the_reference():
    # a noiseless amplifier with its source at 317 K still reads 0 dB
    hot = SOURCE_DENSITY * 7.0 * math.sqrt(317 / 290)
    assert noise.noise_figure_db(hot, 7.0, hot) == pytest.approx(0.0, abs=1e-9)
    added = SOURCE_DENSITY * 7.0
    assert noise.noise_figure_db(math.sqrt(hot**2 + added**2), 7.0, hot) == pytest.approx(3.0103, abs=1e-4)


def test_noise_records(tmp_path):
    record = tmp_path / "noise.txt"
    source = SOURCE_DENSITY * 2
    record.write_text(f"onoise {SOURCE_DENSITY * 2 * math.sqrt(2):.9e}\ngain 2.0\nsource {source:.9e}\n")
    assert cli.noise_figure(tmp_path)["nf_db"] == pytest.approx(3.0103, abs=1e-3)
    (tmp_path / "noise.txt").write_text("onoise 1e-9\nsource 1e-9\n")
    with pytest.raises(records.RecordError, match="missing gain"):
        cli.noise_figure(tmp_path)
    with pytest.raises(records.RecordError, match="not a number"):
        cli.noise_figure(CASES / "garbled_noise")


def test_contributions_sum_device_totals_only():
    densities = records.read_ascii_raw(CASES / "noise_raw.txt")
    densities["onoise"] = densities["onoise_spectrum"]
    # a gain of one over the 290 K reference makes each share its density squared over the reference's
    reference = noise.reference_density(1.0)
    devices, blocks = noise.contributions(densities, 1.0)
    expected = {"xdut.xinput.xmcs": 0.25e-18, "xdut.xdmgtr.xr1": 0.09e-18 + 0.16e-18}
    assert devices == pytest.approx({name: value / reference**2 for name, value in expected.items()})
    assert blocks == pytest.approx({"input": 0.25e-18 / reference**2, "dmgtr": 0.25e-18 / reference**2})


def test_elements_placed_in_a_block_count_to_it():
    assert noise.device_of("onoise_r.xdut.xdmgtr.rw12") == ("xdut.xdmgtr.rw12", "dmgtr")
    assert noise.device_of("onoise_m.xdut.xdmgtr.xf18.msky130_fd_pr__nfet_01v8") == ("xdut.xdmgtr.xf18", "dmgtr")
    assert noise.device_of("onoise_r.xpackage_supply.r1") == ("xpackage_supply", "board")
    assert noise.device_of("onoise_rpin_en") == ("rpin_en", "board")


def test_contributions_need_the_source():
    densities = records.read_ascii_raw(CASES / "noise_raw.txt")
    del densities["onoise_rsource"]
    with pytest.raises(ValueError, match="no output noise from the source"):
        noise.contributions(densities, 1.0)


def test_garbled_or_missing_raw_fails(tmp_path):
    with pytest.raises(records.RecordError, match="not a number"):
        records.read_ascii_raw(CASES / "noise_raw_garbled.txt")
    with pytest.raises(records.RecordError, match="no such record"):
        records.read_ascii_raw(tmp_path / "absent.raw")
    cut = (CASES / "noise_raw.txt").read_text().splitlines()[:-2]
    (tmp_path / "cut.raw").write_text("\n".join(cut) + "\n")
    with pytest.raises(records.RecordError, match="9 vectors announced"):
        records.read_ascii_raw(tmp_path / "cut.raw")
