import json
import re
from pathlib import Path

import pytest

from katrim import trials, trim

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
BANK = re.search(r"^bank_cell = (\w+)$", (ROOT / "Makefile").read_text(), re.M).group(1)
EXTRACTED = ROOT / "build" / "extracted" / f"{BANK}.spice"


def binary(step=0.5e-3, offset=0.0, negative_step=None):
    negative_step = step if negative_step is None else negative_step
    return {code: offset + (step if code > 0 else negative_step) * code for code in trim.CODES}


def test_a_perfect_binary_transfer():
    figures = trim.transfer_figures(binary(step=0.5e-3, offset=1e-3))
    assert figures["step_mv"] == pytest.approx(0.5)
    assert figures["least_step_mv"] == pytest.approx(0.5)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["range_pos_mv"] == pytest.approx(31.5)
    assert figures["range_neg_mv"] == pytest.approx(31.5)
    assert figures["vos_mv"] == pytest.approx(1.0)


def test_both_signs_give_their_own_ranges():
    figures = trim.transfer_figures(binary(step=0.5e-3, negative_step=0.4e-3))
    assert figures["range_pos_mv"] == pytest.approx(31.5)
    assert figures["range_neg_mv"] == pytest.approx(25.2)
    assert figures["mean_step_mv"] == pytest.approx(0.45)
    assert figures["dnl_lsb"] == pytest.approx(0.5 / 0.45 - 1)
    assert figures["step_code"] > 0 and figures["least_step_code"] <= 0


def test_a_missing_code_is_a_step_of_nothing():
    trips = binary()
    for code in range(20, 64):
        trips[code] -= 0.5e-3
    figures = trim.transfer_figures(trips)
    assert figures["least_step_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["least_step_code"] == 20
    assert figures["dnl_lsb"] == pytest.approx(1, abs=0.02)
    assert figures["dnl_lsb"] > 0.5


def test_a_transfer_that_turns_back_fails_its_bounds():
    trips = binary()
    for code in range(32, 64):
        trips[code] -= 0.8e-3
    figures = trim.transfer_figures(trips)
    assert figures["least_step_mv"] == pytest.approx(-0.3)
    assert figures["least_step_code"] == 32
    assert figures["least_step_mv"] < 0
    assert figures["dnl_lsb"] > 1


@pytest.mark.parametrize("first, second", [(10, -10), (-10, 10)])
def test_unequal_steps_pick_the_largest_and_the_worst_dnl(first, second):
    trips = binary()
    for code in trim.CODES:
        if code >= first:
            trips[code] += 0.3e-3
        if code >= second:
            trips[code] += 0.2e-3
    figures = trim.transfer_figures(trips)
    assert figures["step_mv"] == pytest.approx(0.8)
    assert figures["step_code"] == first
    assert figures["dnl_code"] == first


@pytest.mark.parametrize("positive_first", [True, False])
def test_unequal_settling_picks_the_worst(positive_first):
    larger, smaller = 0.04e-3, 0.02e-3
    found = {63: (30e-3, (30e-3 + (larger if positive_first else smaller), 30e-3, 30e-3)),
             -63: (-30e-3, (-30e-3, -30e-3 - (smaller if positive_first else larger), -30e-3))}
    figures = trim.settle_figures(found)
    assert figures["settle_mv"] == pytest.approx(0.04)
    assert figures["settle_code"] == (63 if positive_first else -63)
    assert figures["settle_cycle"] == (1 if positive_first else 2)


@pytest.mark.parametrize("found", [{63: (0.03, (0.03, 0.03, 0.03))}, {63: (0.03, (0.03,)), -63: (-0.03, (-0.03,))}])
def test_settling_needs_both_full_codes_and_every_cycle(found):
    with pytest.raises(trim.TrimError, match="settling"):
        trim.settle_figures(found)


@pytest.mark.parametrize("move, passes", [(0.099e-3, True), (0.101e-3, False)])
def test_settling_just_either_side_of_the_goal(move, passes):
    found = {63: (30e-3, (30e-3 - move, 30e-3, 30e-3)), -63: (-30e-3, (-30e-3, -30e-3, -30e-3))}
    assert (trim.settle_figures(found)["settle_mv"] <= 0.1) is passes


@pytest.mark.parametrize("change", ["missing", "extra", "nan"])
def test_an_incomplete_or_garbled_transfer_fails(change):
    trips = binary()
    if change == "missing":
        del trips[17]
    elif change == "extra":
        trips[64] = 0.04
    else:
        trips[5] = float("nan")
    with pytest.raises(trim.TrimError):
        trim.transfer_figures(trips)


def test_a_transfer_that_moves_down_fails():
    with pytest.raises(trim.TrimError, match="mean step"):
        trim.transfer_figures(binary(step=-0.5e-3))


@pytest.mark.parametrize("factor, passes", [(0.999, False), (1.001, True)])
def test_range_ratio_just_either_side_of_the_goal(factor, passes):
    positive, negative = trim.range_goals("ss_cold")
    step = factor * positive / 63 * 1e-3
    ratios = trim.ratios(trim.transfer_figures(binary(step=step)), "ss_cold")
    assert (ratios["range_pos_ratio"] >= 1) is passes
    assert ratios["range_pos_ratio"] == pytest.approx(factor)
    assert ratios["range_neg_ratio"] == pytest.approx(factor * positive / negative)


def test_range_goals_of_a_corner_that_does_not_exist_fail():
    with pytest.raises(trim.TrimError, match="nokit_corner"):
        trim.range_goals("nokit_corner")


class Chain:
    """A transfer with a dip at the carry from 31 to 32, counted by decisions, which can give one decision of the
    wrong sense at a chosen code and call."""

    def __init__(self, step=0.5e-3, dip=0.0, wrong=None):
        self.trips = binary(step=step, offset=0.7e-3)
        for code in range(32, 64):
            self.trips[code] -= dip
        self.calls = 0
        self.at_code = {}
        self.wrong = wrong

    def __call__(self, difference, code):
        self.calls += 1
        self.at_code[code] = self.at_code.get(code, 0) + 1
        sense = 1 if difference > self.trips[code] else -1
        if self.wrong == (code, self.at_code[code]):
            return -sense
        return sense


def test_the_chain_measures_every_code_within_its_share_of_a_step():
    model = Chain()
    trips, searched_again = trim.transfer(model)
    window = 2 * 0.5e-3
    for code in trim.CODES:
        assert trips[code] == pytest.approx(model.trips[code], abs=window / trim.SHARE)
    assert searched_again == []
    assert model.calls < 126 * 9 + 40


def test_the_chain_measures_a_step_that_turns_back():
    model = Chain(dip=0.9e-3)
    trips, _ = trim.transfer(model)
    figures = trim.transfer_figures(trips)
    assert figures["least_step_code"] == 32
    assert figures["least_step_mv"] == pytest.approx(-0.4, abs=0.03)


@pytest.mark.parametrize("code", [51, -20])
def test_one_wrong_decision_a_quarter_step_away_is_searched_again(code):
    model = Chain(wrong=(code, 2))
    trips, searched_again = trim.transfer(model)
    assert searched_again == [code]
    assert trips[code] == pytest.approx(model.trips[code], abs=3 * 1e-3 / trim.SHARE)


@pytest.mark.xfail(strict=True, reason=(
    "a wrong decision in the last trials of a search moves the result by less than the check's sixteenth of the "
    "window, so the check passes it and the step beside it carries the error"))
def test_a_wrong_decision_in_the_last_trial_is_found():
    model = Chain(wrong=(51, 6))
    trips, searched_again = trim.transfer(model)
    assert searched_again == [51]


def trips_file(path, trips, found=None, repeat=0.0, searched_again=()):
    found = found or {code: (trips[code], (trips[code],) * 3) for code in (63, -63)}
    trim.write_trips(path, trips, found, repeat, searched_again)
    return path


def test_trips_file_reads_back(tmp_path):
    trips = binary(offset=0.2e-3)
    path = trips_file(tmp_path / "trim_trips.txt", trips, repeat=0.21e-3, searched_again=(5, -7))
    read, found, repeat, searched_again = trim.read_trips(path)
    assert read == pytest.approx(trips, abs=1e-9)
    assert set(found) == {63, -63} and len(found[63][1]) == 3
    assert searched_again == [5, -7]
    figures = trim.all_figures(read, found, repeat, searched_again, "tt")
    assert figures["repeat_mv"] == pytest.approx(0.01, abs=1e-6)
    assert figures["searched_again"] == 2


@pytest.mark.parametrize("case", ["trim_trips_garbled.txt", "trim_trips_doubled.txt", "trim_trips_no_repeat.txt",
                                  "trim_trips_no_search_list.txt"])
def test_a_garbled_trips_file_fails(case):
    with pytest.raises(trim.TrimError):
        trim.read_trips(CASES / case)


def test_a_missing_trips_file_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="cannot read"):
        trim.read_trips(tmp_path / "trim_trips.txt")


def test_collect_fails_on_a_run_without_trips(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(trim.TrimError, match="no trim_trips.txt"):
        trim.collect(tmp_path, tmp_path / "runs.json")


def test_the_bench_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def effective_unit(extracted):
    """Cu Cu / (Cu + Cp) of bit 0 from the extracted array: Cu its coupling to the top plate and Cp the rest of its
    capacitance."""
    unit = others = 0.0
    for line in extracted.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].startswith("C") and "plate0" in fields[1:3]:
            value = float(fields[3])
            if "top" in fields[1:3]:
                unit += value
            else:
                others += value
    assert unit > 0 and others > 0
    return unit * unit / (unit + others)


def test_the_step_at_tt_against_the_sizing_reports_sensitivity():
    """Hand calculation: the step is the trip point's sensitivity to capacitance on the drain, 1.651 mV/fF at tt in
    the sizing report, times the effective unit Cu Cu / (Cu + Cp) of the extracted array, 0.455 fF, which gives
    0.750 mV against the bench's mean step of 0.511 mV, a ratio of 0.68. The extracted capacitors leave out the bit
    switch's junction and overlap at the plate, about 0.32 fF, which would bring the unit to 0.365 fF and the ratio
    to 0.85. A bound of 0.55 to 1.1 holds the ratio and catches a factor of two either way."""
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing: run make prelayout first")
    sensitivity = 1.651
    predicted = sensitivity * 1e15 * effective_unit(EXTRACTED)
    assert predicted == pytest.approx(0.750, abs=0.01)
    runs = json.loads((ROOT / "doc" / "trim_runs.json").read_text())
    measured = runs["tt"]["figures"]["mean_step_mv"]
    assert 0.55 < measured / predicted < 1.1, (measured, predicted)


def test_the_trim_runs_hold_the_figures_of_their_transfers():
    runs = json.loads((ROOT / "doc" / "trim_runs.json").read_text())
    assert set(runs) == {"tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"}
    for corner, run in runs.items():
        trips = {int(code): 1e-3 * value for code, value in run["trips_mv"].items()}
        figures = trim.transfer_figures(trips)
        for name in ("step_mv", "dnl_lsb", "range_pos_mv", "range_neg_mv"):
            assert run["figures"][name] == pytest.approx(figures[name], abs=1e-5), (corner, name)


def test_the_step_bound_in_the_configuration_is_the_sizing_target():
    configuration = (ROOT / "signoff" / "comparator.toml").read_text()
    target = re.search(r"^step_mv = ([\d.]+)$", (ROOT / "katrim" / "sizing_result.toml").read_text(), re.M)
    assert re.search(rf'figure = "trim.step_mv"\nmax = {target.group(1)}\n', configuration)
