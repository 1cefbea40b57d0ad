import pytest

from ingavar import iip3bench


def test_best_code_at_the_top_is_held():
    assert iip3bench.held_code({2: -12.95, 4: -12.34, 5: -11.95, 6: -11.41, 7: -7.60}) == 7


def test_code_above_within_the_window_is_held():
    assert iip3bench.held_code({1: -1.08, 2: -3.82, 3: -4.77, 4: -5.03, 6: -5.04}) == 2


def test_code_above_outside_the_window_is_not_held():
    assert iip3bench.held_code({2: -6.88, 4: -4.66, 5: -3.41, 6: -1.66, 7: -5.56}) == 6


def test_window_edge_in_both_orders():
    assert iip3bench.held_code({3: -2.0, 4: -5.0}) == 4
    assert iip3bench.held_code({3: -5.0, 4: -2.0}) == 4
    assert iip3bench.held_code({3: -2.0, 4: -5.01}) == 3


def test_only_one_step_up():
    assert iip3bench.held_code({1: 0.0, 2: -0.5, 3: -0.6}) == 2


def test_code_above_not_tried_keeps_the_best():
    assert iip3bench.held_code({2: -3.0, 4: -1.0, 6: -2.0, 3: -2.5}) == 4


def test_empty_search_fails():
    with pytest.raises(RuntimeError):
        iip3bench.held_code({})


def test_fixed_code_unset_or_a_code():
    assert iip3bench.fixed_code(None) is None
    assert iip3bench.fixed_code("") is None
    assert iip3bench.fixed_code("6") == 6


@pytest.mark.parametrize("text", ["0", "8", "six", "6.0"])
def test_fixed_code_refuses_other_text(text):
    with pytest.raises(RuntimeError):
        iip3bench.fixed_code(text)
