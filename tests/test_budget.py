import json

import pytest

from katrim import sizing
from katrim.probes import budget, comparator


def test_node_power_against_a_hand_value():
    # 10 fF raised by 1.8 V from 1.8 V at 500 MHz draws 10e-15 * 1.8 * 1.8 * 5e8 = 16.2 uW
    assert budget.node_power_uw(10.0, 1.8, 1.8, 5e8) == pytest.approx(16.2)
    assert budget.node_power_uw(10.0, 0.9, 1.8) == pytest.approx(8.1)


@pytest.mark.parametrize("arguments", [(-1.0, 1.8, 1.8), (10.0, -0.1, 1.8), (10.0, 1.8, 0.0)])
def test_node_power_refuses_bad_arguments(arguments):
    with pytest.raises(budget.BudgetError):
        budget.node_power_uw(*arguments)


def waves(columns, step=0.1e-9, start=1e-9, stop=9e-9):
    """wrdata text of time and value pairs, one pair a column, sampled from functions of time."""
    lines = []
    count = int(round((stop - start) / step))
    for index in range(count + 1):
        time = start + index * step
        lines.append(" ".join(f"{time:.6e} {column(time):.6e}" for column in columns))
    return "\n".join(lines) + "\n"


def clocked(time):
    """Falls to 0.2 V in each evaluation and resets to 1.7 V in each reset phase."""
    phase = (time - 1e-9) % 2e-9
    return 0.2 if phase < 1e-9 else 1.7


def alternating(time):
    """An output that rises in every other cycle and falls in the others."""
    cycle = int((time - 1e-9) // 2e-9)
    return 1.8 if cycle % 2 == 0 else 0.0


def test_rises_count_one_reset_a_cycle_and_half_an_output_swing():
    found = budget.rises(waves([clocked, alternating], stop=11.05e-9), 2, start=3e-9)
    assert found[0] == pytest.approx(1.5)
    assert found[1] == pytest.approx(0.9)


@pytest.mark.parametrize("small_first", [True, False])
def test_rise_takes_the_largest_move_in_either_order(small_first):
    def node(time):
        phase = (time - 1e-9) % 2e-9
        first, second = (0.3, 1.2) if small_first else (1.2, 0.3)
        if phase < 0.5e-9:
            return 0.0
        if phase < 1e-9:
            return first
        if phase < 1.5e-9:
            return 0.0
        return second

    assert budget.rises(waves([node], stop=7.05e-9), 1, start=3e-9)[0] == pytest.approx(1.2)


@pytest.mark.parametrize("text, message", [
    ("", "no points"),
    ("1e-9 0.5 1e-9\n", "3 fields, not 2"),
    ("1e-9 0.5\n1.1e-9 nan_volts\n", "not numeric"),
    ("1e-9 0.5\n2e-9 0.6\n", "before one cycle"),
])
def test_rises_fail_on_bad_waveforms(text, message):
    with pytest.raises(budget.BudgetError, match=message):
        budget.rises(text, 1)


def test_every_switched_node_has_one_line():
    nodes = dict(budget.nodes(comparator.Sizes(), 0))
    assert nodes["clock_buffered"] == "vdd_clock"
    assert nodes["drain_p"] == "vdd_preamp"
    assert nodes["plate_pulse"] == "vdd_plate"
    assert nodes["xn_buffered"] == "vdd_logic"
    assert not any(node.startswith("plate_p") and node[7:].isdigit() for node in nodes)
    stopped = dict(budget.nodes(comparator.Sizes(stop_width=16.0), 0))
    assert stopped["running"] == "vdd_logic" and stopped["tail_bottom"] == "vdd_preamp"


def test_an_unknown_node_fails():
    with pytest.raises(budget.BudgetError, match="0 supply lines"):
        budget.line_of("nokit_node")


def test_lines_leave_the_measured_power_less_the_budget():
    found = {"nodes": [{"line": "vdd_clock", "power_uw": 40.0}, {"line": "vdd_clock", "power_uw": 30.0}],
             "measured": {f"{line}_uw": 10.0 for line in comparator.SUPPLIES}}
    found["measured"]["vdd_clock_uw"] = 80.0
    table = budget.lines(found)
    assert table["vdd_clock"] == {"budget_uw": 70.0, "measured_uw": 80.0, "left_uw": pytest.approx(10.0)}
    assert table["vdd_latch"]["budget_uw"] == 0.0
    del found["measured"]["vdd_plate_uw"]
    with pytest.raises(budget.BudgetError, match="vdd_plate"):
        budget.lines(found)


def test_selected_bank_carries_the_difference_of_the_loads():
    found = {"nodes": [{"node": "drain_p", "line": "vdd_preamp", "rise_v": 1.25}]}
    row = budget.selected_bank(found, 63, 0.77, 0.4, 2.0)
    # 63 units of 0.37 fF raised by 1.25 V from 2 V at 500 MHz, 23.31e-15 * 1.25 * 2 * 5e8 = 29.14 uW
    assert row["reset_ff"] == pytest.approx(23.31)
    assert row["power_uw"] == pytest.approx(29.14, rel=1e-3)
    assert row["line"] == "vdd_preamp"
    assert budget.selected_bank(found, 0, 0.77, 0.4, 2.0)["power_uw"] == 0.0
    with pytest.raises(budget.BudgetError):
        budget.selected_bank(found, 63, 0.3, 0.4, 2.0)
    with pytest.raises(budget.BudgetError, match="0 rows of drain_p"):
        budget.selected_bank({"nodes": []}, 63, 0.77, 0.4, 2.0)


def test_clock_line_by_hand_against_the_measured_line():
    # The clock line charges clock_bar and clock_buffered through the full supply once a cycle, so C V^2 f with the
    # budget run's capacitances and no measured rise has to come within 20 % of the line the same run measured.
    run = json.loads(sizing.RUNS.read_text())["runs"]["budget_ff_hot_code_0"]
    supply = json.loads(sizing.RUNS.read_text())["corners"]["ff_hot"]["vdd"]
    rows = {row["node"]: row for row in run["nodes"]}
    capacitance = sum((rows[node]["reset_ff"] + rows[node]["decided_ff"]) / 2 for node in ("clock_bar",
                                                                                        "clock_buffered"))
    hand = capacitance * 1e-15 * supply ** 2 * 500e6 * 1e6
    assert hand == pytest.approx(run["measured"]["vdd_clock_uw"], rel=0.2)
