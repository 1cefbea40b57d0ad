import pytest

from conftest import CASES
from ingavar import cli, records, steps


def ideal_table():
    table = {code: 15.0 - 2.0 * min(code, 12) for code in range(16)}
    return table


def test_ideal_ladder():
    figures = steps.gain_steps(ideal_table())
    assert figures == pytest.approx({"gain_max_db": 15.0, "step_min_db": 2.0, "step_max_db": 2.0, "hold_dev_db": 0.0})


@pytest.mark.parametrize("first, second", [(1.4, 2.6), (2.6, 1.4)])
def test_smallest_and_largest_step_in_either_order(first, second):
    table = ideal_table()
    table[4] = table[3] - first
    table[5] = table[4] - second
    for code in range(6, 16):
        table[code] = table[5] - 2.0 * (min(code, 12) - 5)
    figures = steps.gain_steps(table)
    assert figures["step_min_db"] == pytest.approx(1.4)
    assert figures["step_max_db"] == pytest.approx(2.6)


def test_rising_gain_is_a_negative_step():
    table = ideal_table()
    table[7] = table[6] + 0.5
    assert steps.gain_steps(table)["step_min_db"] == pytest.approx(-0.5)


def test_hold_takes_the_largest_difference_either_way():
    table = ideal_table()
    table[13], table[15] = table[12] + 0.02, table[12] - 0.07
    assert steps.gain_steps(table)["hold_dev_db"] == pytest.approx(0.07)


def test_missing_code_fails():
    table = ideal_table()
    del table[9]
    with pytest.raises(ValueError, match=r"codes \[9\]"):
        steps.gain_steps(table)


@pytest.mark.parametrize("low, high", [(14.0, 16.0), (16.0, 14.0)])
def test_worst_over_trims_in_either_order(low, high):
    first = {"gain_max_db": low, "step_min_db": 1.9, "step_max_db": 2.3, "hold_dev_db": 0.01}
    second = {"gain_max_db": high, "step_min_db": 1.6, "step_max_db": 2.1, "hold_dev_db": 0.04}
    worst = steps.worst_over_trims({1: first, 2: second})
    assert worst == pytest.approx({"gain_max_db": 14.0, "step_min_db": 1.6, "step_max_db": 2.3, "hold_dev_db": 0.04})
    assert steps.worst_over_trims({1: second, 2: first}) == pytest.approx(worst)


def test_worst_over_no_trims_fails():
    with pytest.raises(ValueError, match="no trim codes"):
        steps.worst_over_trims({})


def gain_lines(lowest_trim_gain):
    lines = []
    for trim in cli.TRIM_CODES:
        top = lowest_trim_gain if trim == 3 else 15.0
        for code in range(16):
            output = 10 ** ((top - 2.0 * min(code, 12)) / 20) * 0.001
            lines += [f"output{trim}:{code} {output:.9e}", f"input{trim}:{code} 0.001"]
    return lines


def test_gain_records(tmp_path):
    lines = gain_lines(14.5)
    (tmp_path / "gain.txt").write_text("\n".join(lines) + "\n")
    figures = cli.gain(tmp_path)
    assert figures["step_max_db"] == pytest.approx(2.0, abs=1e-6)
    assert figures["gain_max_db"] == pytest.approx(14.5, abs=1e-6)
    assert figures["gain_trim3_db"] == pytest.approx(14.5, abs=1e-6)
    assert figures["gain_trim7_db"] == pytest.approx(15.0, abs=1e-6)
    assert figures["gain_trim_span_db"] == pytest.approx(0.5, abs=1e-6)
    (tmp_path / "gain.txt").write_text("\n".join(line for line in lines if not line.startswith("output5:3 ")))
    with pytest.raises(records.RecordError, match="missing output5:3"):
        cli.gain(tmp_path)
    with pytest.raises(records.RecordError, match="no such record"):
        cli.gain(tmp_path / "absent")


@pytest.mark.parametrize("first, second", [(16.2, 17.9), (17.9, 16.2)])
def test_trim_span_in_either_order(first, second):
    figures = steps.trim_gains({1: first, 4: 17.0, 7: second})
    assert figures["gain_trim1_db"] == pytest.approx(first)
    assert figures["gain_trim7_db"] == pytest.approx(second)
    assert figures["gain_trim_span_db"] == pytest.approx(1.7)


def test_trim_span_of_no_codes_fails():
    with pytest.raises(ValueError, match="no trim codes"):
        steps.trim_gains({})
