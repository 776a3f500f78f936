import json
import math
import re
import subprocess
from pathlib import Path

import pytest

from katrim import spice, tau

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DECK = ROOT / "benches" / "tau.spice"
OVERDRIVES = [10 * 10 ** (3 * index / 11) for index in range(12)]
SMALL_SIGNAL = {"latch_level_mv": 896.0, "latch_imbalance_mv": 0.0, "latch_gm_us": 460.0, "latch_c_ff": 22.7,
                "latch_cg_ps": 49.35, "stacked_level_mv": 1500.0, "stacked_drain_mv": 480.0, "stacked_gm_us": 2017.0,
                "stacked_c_ff": 21.2, "stacked_cg_ps": 10.52}
TRIPS = {"trip_positive_uv": -0.08, "trip_negative_uv": 0.08, "trip_width_uv": 0.15}


def regenerating(intercept=650.0, slope=40.0, bend_uv=None, bent_slope=None):
    """Decision time against overdrive in uV, a line in ln(V) that may turn to another slope past bend_uv."""
    def time(overdrive):
        if bend_uv is None or overdrive <= bend_uv:
            return intercept - slope * math.log(overdrive / 10)
        return intercept - slope * math.log(bend_uv / 10) - bent_slope * math.log(overdrive / bend_uv)
    return time


def run_text(positive, negative=None, edge=3000.0, later="outp", small_signal=None, overdrives=OVERDRIVES):
    """A run log as the bench prints it, with each sense's decision time at the later output named by later and the
    earlier output 20 ps before it."""
    negative = negative or positive
    lines = [f"{name} = {value}" for name, value in {**SMALL_SIGNAL, **(small_signal or {}), **TRIPS}.items()]
    for sense, curve in (("positive", positive), ("negative", negative)):
        for index, overdrive in enumerate(overdrives):
            crossing = edge + curve(overdrive)
            crossings = {"outp": crossing - 20, "outn": crossing - 20}
            crossings[later] = crossing
            lines += [f"{sense}_overdrive_uv_{index} = {overdrive}", f"{sense}_edge_ps_{index} = {edge}",
                      f"{sense}_outp_ps_{index} = {crossings['outp']}", f"{sense}_outn_ps_{index} = {crossings['outn']}"]
    lines.append(f"points = {len(overdrives)}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("later", ["outp", "outn"])
def test_fit_recovers_tau_at_the_later_output_of_both_senses(later):
    figures = tau.evaluate(run_text(regenerating(slope=40), regenerating(slope=42), later=later))
    assert figures["tau_positive_ps"] == pytest.approx(40, rel=1e-9)
    assert figures["tau_negative_ps"] == pytest.approx(42, rel=1e-9)
    assert figures["fit_points_positive"] == 12
    assert figures["fit_low_uv"] == pytest.approx(10)
    assert figures["fit_high_uv"] == pytest.approx(1e4)


def test_decision_time_is_taken_at_the_later_output():
    figures = tau.read_run(run_text(regenerating(), later="outn"))
    points = tau.decision_times(figures, "positive")
    assert points[0] == pytest.approx((10, 650))


def test_fit_leaves_out_the_curved_segment_at_large_overdrive():
    curve = regenerating(slope=40, bend_uv=500, bent_slope=20)
    line = tau.straight_fit(tau.decision_times(tau.read_run(run_text(curve)), "positive"))
    assert line.tau_ps == pytest.approx(40, rel=1e-9)
    assert line.high_uv <= 500
    assert line.high_uv > 300


def test_straight_fit_takes_a_slope_just_inside_the_tolerance_and_not_one_just_past_it():
    points = [(10, 700.0), (20, 700 - 40 * math.log(2)), (40, 700 - 80 * math.log(2))]
    inside = points + [(80, points[-1][1] - 40 * 1.14 * math.log(2))]
    past = points + [(80, points[-1][1] - 40 * 1.16 * math.log(2))]
    assert tau.straight_fit(inside).count == 4
    assert tau.straight_fit(past).count == 3


def test_fit_fails_on_fewer_than_three_points():
    with pytest.raises(tau.TauError, match="3 points"):
        tau.straight_fit([(10, 700.0), (20, 670.0)])


def test_fit_fails_on_a_slope_of_the_wrong_sign():
    with pytest.raises(tau.TauError, match="does not fall"):
        tau.straight_fit([(10, 600.0), (20, 630.0), (40, 660.0), (80, 690.0)])


def test_ratio_is_the_fit_over_the_latch_c_over_gm():
    figures = tau.evaluate(run_text(regenerating(slope=39.48)))
    assert figures["ratio"] == pytest.approx(39.48 / 49.35, rel=1e-9)
    assert figures["latch_cg_ps"] == 49.35


@pytest.mark.parametrize("slopes, worse", [((40.0, 62.0), 62.0), ((62.0, 40.0), 62.0), ((37.0, 64.0), 37.0),
                                           ((64.0, 37.0), 37.0)])
def test_ratio_takes_the_sense_farther_from_the_latch_in_both_orders(slopes, worse):
    # 40/49.35 is 0.81 and 62/49.35 is 1.26, so 62 lies farther on a log scale; 37/49.35 is 0.75 and 64/49.35 is 1.30
    text = run_text(regenerating(slope=slopes[0]), regenerating(slope=slopes[1]))
    figures = tau.evaluate(text)
    assert figures["tau_ps"] == pytest.approx(worse)
    assert figures["ratio"] == pytest.approx(worse / 49.35)


def test_p_err_against_a_hand_calculation_below_the_sweep():
    # 650 ps at 10 uV and 40 ps a neper reach 1000 ps at 10 uV exp(-350/40) = 1.5846e-3 uV, on each side, so
    # p_err = 2 (1.5846e-3 uV) / 400 mV = 7.923e-9
    figures = tau.evaluate(run_text(regenerating(intercept=650, slope=40)))
    assert figures["metastable_positive_uv"] == pytest.approx(1.5846e-3, rel=1e-4)
    assert figures["p_err"] == pytest.approx(7.923e-9, rel=1e-3)


def test_p_err_against_a_hand_calculation_inside_the_sweep():
    # a time of 1100 ps at 10 uV falling 60 ps a neper crosses 1000 ps at 10 uV exp(100/60) = 52.94 uV, which lies
    # between two points, and the two senses add: (52.94 + 52.94) uV / 400 mV = 2.647e-4
    figures = tau.evaluate(run_text(regenerating(intercept=1100, slope=60)))
    assert figures["metastable_negative_uv"] == pytest.approx(52.94, rel=1e-3)
    assert figures["p_err"] == pytest.approx(2.647e-4, rel=1e-3)


def test_p_err_fails_when_no_point_decides_within_half_a_period():
    with pytest.raises(tau.TauError, match="above half a period"):
        tau.evaluate(run_text(regenerating(intercept=1500, slope=20)))


def test_p_err_formula_is_the_metastable_span_over_the_full_input_range():
    assert tau.error_probability(1.0, 1.0) == pytest.approx(1e-5 / 2)
    assert tau.error_probability(3.0, 1.0) == pytest.approx(1e-5)
    with pytest.raises(tau.TauError):
        tau.error_probability(-1.0, 1.0)


def test_handover_is_where_the_slope_comes_nearer_the_stacked_pair():
    # the border between 49.35 ps and 10.52 ps on a log scale is 22.8 ps
    curve = regenerating(slope=40, bend_uv=1000, bent_slope=15)
    figures = tau.evaluate(run_text(curve))
    assert 1000 < figures["handover_positive_uv"] < 3000
    assert tau.evaluate(run_text(regenerating(slope=40)))["handover_positive_uv"] == pytest.approx(1e4)


def test_a_missing_crossing_fails():
    text = run_text(regenerating()).replace("positive_outn_ps_4 = ", "positive_outn_ps_4_moved = ")
    with pytest.raises(tau.TauError, match="positive_outn_ps_4"):
        tau.evaluate(text)


def test_an_output_that_does_not_cross_after_the_edge_fails():
    text = re.sub(r"negative_outp_ps_2 = \S+", "negative_outp_ps_2 = 2990", run_text(regenerating()))
    with pytest.raises(tau.TauError, match="not after the clock edge"):
        tau.evaluate(text)


def test_a_garbled_figure_fails():
    text = re.sub(r"positive_edge_ps_3 = \S+", "positive_edge_ps_3 = 3.0e-9ps", run_text(regenerating()))
    with pytest.raises(tau.TauError, match="not a number"):
        tau.evaluate(text)


def test_an_ngspice_error_in_the_log_fails():
    with pytest.raises(tau.TauError, match="reported"):
        tau.evaluate(run_text(regenerating()) + "Error: measure outp_read when(WHEN) : out of interval\n")


def test_a_resolved_latch_in_the_held_run_fails():
    with pytest.raises(tau.TauError, match="resolved state"):
        tau.evaluate(run_text(regenerating(), small_signal={"latch_imbalance_mv": 812.0}))


def test_a_held_pair_that_does_not_regenerate_fails():
    with pytest.raises(tau.TauError, match="does not regenerate"):
        tau.evaluate(run_text(regenerating(), small_signal={"stacked_gm_us": -15.0}))


def test_the_committed_run_case_gives_the_figures_of_its_sweep():
    figures = tau.evaluate((CASES / "tau_run.txt").read_text())
    assert 0.7 < figures["ratio"] < 1.43
    assert figures["fit_points_positive"] >= 3


def test_post_fails_without_a_log(tmp_path):
    with pytest.raises(tau.TauError, match="cannot read"):
        tau.post(tmp_path)


def test_the_bench_sweeps_twelve_points_from_10_uv_to_10_mv():
    text = DECK.read_text()
    assert re.search(r"^let points = 12$", text, re.MULTILINE)
    assert re.search(r"^let least_overdrive = 1e-5$", text, re.MULTILINE)
    assert re.search(r"^let decades = 3$", text, re.MULTILINE)
    assert re.search(r"^cload_p outp 0 25f", text, re.MULTILINE)
    assert re.search(r"^cload_n outn 0 25f", text, re.MULTILINE)


def small_signal_lines():
    """The bench's own lines that turn the latch's differential response into gm, C and C/gm."""
    text = DECK.read_text()
    frequency = re.findall(r"^let test_frequency = .*$", text, re.MULTILINE)
    analysis = re.findall(r"^ac lin 1 .*$", text, re.MULTILINE)
    latch = re.findall(r"^let latch_(?:admittance|gm_us|c_ff|cg_ps) = .*$", text, re.MULTILINE)
    assert len(frequency) == 1 and analysis and len(latch) == 4
    return frequency + analysis[:1] + latch


@pytest.mark.slow
def test_small_signal_lines_give_c_over_gm_of_a_known_inverter_pair(tmp_path):
    # two cross-coupled inverters as their small-signal model, each a transconductance of 100 uS from the other's
    # output and 10 fF on its own, with 1 GOhm to ground; by hand gm = 100 uS - 1 nS and C/gm = 10 fF / 99.999 uS
    # = 100.001 ps
    deck = "\n".join([
        "inverter pair of known C/gm",
        "gpair_p xdut.xp 0 xdut.xn 0 100u",
        "gpair_n xdut.xn 0 xdut.xp 0 100u",
        "cpair_p xdut.xp 0 10f",
        "cpair_n xdut.xn 0 10f",
        "rpair_p xdut.xp 0 1g",
        "rpair_n xdut.xn 0 1g",
        "iinject_p 0 xdut.xp dc 0 ac 1",
        "iinject_n 0 xdut.xn dc 0 ac 1 180",
        ".control",
        *small_signal_lines(),
        'echo "latch_gm_us = $&latch_gm_us"',
        'echo "latch_c_ff = $&latch_c_ff"',
        'echo "latch_cg_ps = $&latch_cg_ps"',
        ".endc",
        ".end",
    ])
    (tmp_path / "pair.sp").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", "pair.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = spice.parse(result.stdout, ("latch_gm_us", "latch_c_ff", "latch_cg_ps"))
    assert figures["latch_gm_us"] == pytest.approx(99.999, rel=1e-4)
    assert figures["latch_c_ff"] == pytest.approx(10, rel=1e-4)
    assert figures["latch_cg_ps"] == pytest.approx(100.001, rel=1e-4)


def test_the_committed_drawing_is_drawn_from_the_committed_figures():
    corners = json.loads(tau.RESULTS.read_text())["corners"]
    assert tau.DRAWING.read_text() == tau.plot(corners)


def test_the_drawing_fails_without_collected_figures(tmp_path):
    assert tau.main(["--out", str(tmp_path / "missing.json"), "--plot", str(tmp_path / "curves.svg")]) == 1
