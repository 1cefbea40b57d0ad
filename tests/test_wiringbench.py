import pytest

from ingavar import wiringbench


def complete_log():
    lines = []
    for core in wiringbench.CORES:
        lines += [f"op_tail_{core} = 1e-3", f"op_aux_p_{core} = 5e-4", f"op_aux_n_{core} = 5e-4", f"op_supply_{core} = 2e-3"]
    for label in [f"code{code}" for code in range(wiringbench.CODES)] + ["common"]:
        common = label == "common"
        lines += [f"{label}_source_diff = {0 if common else 1},0", f"{label}_source_common = {1 if common else 0},0"]
        for core in wiringbench.CORES:
            gain = 0.01 if common else 10 ** (-int(label[4:]) / 20)
            lines += [f"{label}_out_{core} = {gain},0", f"{label}_in_{core} = 1,0"]
    return "\n".join(lines) + "\n"


def test_figures_from_a_complete_run():
    out = wiringbench.figures(wiringbench.read_values(complete_log()))
    assert out["tail_ma"] == pytest.approx(1.0)
    assert out["gain12_schematic_db"] == pytest.approx(-12.0)
    assert out["step_min_db"] == pytest.approx(1.0) and out["step_max_db"] == pytest.approx(1.0)
    assert out["cm_rejection_db"] == pytest.approx(40.0)
    assert out["aux_error_pct"] == pytest.approx(0.0)


def test_missing_figure_fails():
    text = complete_log().replace("code7_out_drawn", "code7_lost_drawn")
    with pytest.raises(wiringbench.BenchError, match="no code7_out_drawn"):
        wiringbench.figures(wiringbench.read_values(text))


def test_value_printed_twice_fails():
    with pytest.raises(wiringbench.BenchError, match="twice"):
        wiringbench.read_values(complete_log() + "op_tail_drawn = 2e-3\n")


def test_unparsed_value_fails():
    with pytest.raises(wiringbench.BenchError, match="unparsed"):
        wiringbench.read_values("code3_out_drawn = out_drawn\n")


def test_currents_that_miss_the_supply_fail():
    text = complete_log().replace("op_supply_drawn = 2e-3", "op_supply_drawn = 3e-3")
    with pytest.raises(wiringbench.BenchError, match="supply current"):
        wiringbench.figures(wiringbench.read_values(text))
