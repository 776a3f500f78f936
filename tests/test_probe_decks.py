import pytest

from katrim import spice
from katrim.probes import comparator

SUPPLY = 1.8
HALF = SUPPLY / 2


def latch_deck(expression):
    """A deck whose latch outputs are behavioural sources of the trial input, with no kit models, for the bisection."""
    return "\n".join([
        "synthetic latch for the bisection",
        "vtrip trip 0 0",
        f"bxp xp_bisect 0 v={HALF} + ({expression})",
        f"bxn xn_bisect 0 v={HALF} - ({expression})",
        ".control",
        comparator.bisection("bisect", SUPPLY, 13, 0.08),
        ".endc",
        ".end",
        ""])


def test_bisection_finds_the_trip_point_of_a_resolving_latch(tmp_path):
    figures = spice.run(latch_deck(f"{HALF} * tanh((v(trip) - 2.5e-3) * 1e7)"), tmp_path, comparator.TRIP_FIGURES)
    assert figures["trip_mv"] == pytest.approx(2.5, abs=figures["trip_width_uv"] * 1e-3)
    assert figures["trip_width_uv"] < 20


def test_an_unresolved_trial_stops_the_run(tmp_path):
    # DR18: the outputs separate by only 0.2 V, well short of half the supply, so no trial may be read
    with pytest.raises(spice.SpiceError, match="exited with 3"):
        spice.run(latch_deck("0.1 * tanh((v(trip) - 2.5e-3) * 1e7)"), tmp_path, comparator.TRIP_FIGURES)
    assert "did not resolve" in (tmp_path / "ngspice.txt").read_text()


def test_a_latch_that_resolves_only_late_stops_the_run(tmp_path):
    # the outputs part only after the read time of the trial, as a slow latch at ss_cold would
    late = comparator.TRIAL_STOP + 1e-9
    with pytest.raises(spice.SpiceError, match="exited with 3"):
        spice.run(latch_deck(f"{HALF} * tanh((v(trip) - 2.5e-3) * 1e7) * (time > {late:g} ? 1 : 0.01)"), tmp_path,
                  comparator.TRIP_FIGURES)


def test_a_trial_on_the_trip_point_is_tried_again_a_nudge_above(tmp_path):
    # The first trial of the search sits at 4 mV, exactly on this latch's trip point, where its outputs stay apart by
    # nothing. The trial runs again 1 uV higher, resolves high, and the search goes on to the trip point.
    first = (-comparator.SKEW * 0.08 + 0.08) / 2
    deck = latch_deck(f"{HALF} * tanh((v(trip) - ({first!r})) * 1e7)")
    figures = spice.run(deck, tmp_path, comparator.TRIP_FIGURES)
    assert figures["trip_mv"] == pytest.approx(1e3 * first, abs=figures["trip_width_uv"] * 1e-3)


def test_a_trial_still_unresolved_after_the_nudge_stops_the_run(tmp_path):
    # the outputs stay apart by nothing within 10 uV of the trip point, wider than the nudge
    first = (-comparator.SKEW * 0.08 + 0.08) / 2
    expression = f"(abs(v(trip) - ({first!r})) < 1e-5 ? 0 : {HALF} * tanh((v(trip) - ({first!r})) * 1e7))"
    with pytest.raises(spice.SpiceError, match="exited with 3"):
        spice.run(latch_deck(expression), tmp_path, comparator.TRIP_FIGURES)
    assert "did not resolve" in (tmp_path / "ngspice.txt").read_text()


def test_a_direct_deck_nudges_only_in_a_second_run():
    text = comparator.trial([("sample_1", "latch_1", "middle_1", "vtrip_1"),
                             ("sample_2", "latch_2", "middle_2", "vtrip_2")], SUPPLY)
    transient = f"tran {comparator.TRIAL_STEP:g} {comparator.TRIAL_STOP:g}"
    assert [line.strip() for line in text.splitlines()].count(transient) == 2
    assert f"let middle_2 = middle_2 + {comparator.NUDGE:g}" in text
    assert text.index("if retry > 0") < text.index("did not resolve")


@pytest.mark.parametrize("trip", [0.085, -0.075])
def test_a_trip_point_outside_the_search_stops_the_run(tmp_path, trip):
    with pytest.raises(spice.SpiceError, match="exited with 3"):
        spice.run(latch_deck(f"{HALF} * tanh((v(trip) - ({trip})) * 1e7)"), tmp_path, comparator.TRIP_FIGURES)
    assert "end of its search" in (tmp_path / "ngspice.txt").read_text()


def test_trials_are_read_after_the_long_evaluation():
    text = comparator.bisection("bisect", SUPPLY, 13, 0.08)
    read = comparator.TRIAL_STOP - comparator.READ_BEFORE_END
    assert f"at={read:g}" in text
    assert read > 3e-9 + 4e-9
    assert f"{comparator.TRIAL_STOP:g} {{supply}}" in comparator.trial_clock()


def outputs_deck(outp, outn, after=3e-9):
    """Two piecewise-linear outputs, with the later crossing of the two measured after a clock edge at 3 ns."""
    return "\n".join([
        "synthetic outputs for the decision time",
        f"voutp outp 0 pwl({outp})",
        f"voutn outn 0 pwl({outn})",
        "rload_p outp 0 1meg",
        "rload_n outn 0 1meg",
        ".control",
        "tran 1p 5n",
        "let clock_edge = 3e-9",
        comparator.later_crossing("order", "outp", "outn", HALF, after, "clock_edge"),
        ".endc",
        ".end",
        ""])


FALLING = "0 1.8 3.4n 1.8 3.5n 0 5n 0"
RISING_LATE = "0 0 3.55n 0 3.65n 1.8 5n 1.8"
RISING_EARLY = "0 0 3.3n 0 3.4n 1.8 5n 1.8"


def test_decision_time_when_the_rising_output_switches_last(tmp_path):
    # DR19: outp crosses half the supply at 3.45 ns and outn at 3.60 ns, so the decision takes 600 ps
    figures = spice.run(outputs_deck(FALLING, RISING_LATE), tmp_path, ["order_ps", "order_skew_ps"])
    assert figures["order_ps"] == pytest.approx(600, abs=0.5)
    assert figures["order_skew_ps"] == pytest.approx(150, abs=0.5)


def test_decision_time_when_the_falling_output_switches_last(tmp_path):
    # outn crosses at 3.35 ns and outp at 3.45 ns, so the decision takes 450 ps
    figures = spice.run(outputs_deck(FALLING, RISING_EARLY), tmp_path, ["order_ps", "order_skew_ps"])
    assert figures["order_ps"] == pytest.approx(450, abs=0.5)
    assert figures["order_skew_ps"] == pytest.approx(100, abs=0.5)


def test_decision_time_in_both_orders_of_the_ports(tmp_path):
    figures = spice.run(outputs_deck(RISING_LATE, FALLING), tmp_path, ["order_ps"])
    assert figures["order_ps"] == pytest.approx(600, abs=0.5)


def test_a_missing_crossing_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="failed"):
        spice.run(outputs_deck(FALLING, "0 0 5n 0"), tmp_path, ["order_ps"])


def test_a_crossing_before_the_clock_edge_does_not_count(tmp_path):
    # outn rose before the edge and stays high, so only outp crosses afterwards
    with pytest.raises(spice.SpiceError, match="failed"):
        spice.run(outputs_deck(FALLING, "0 0 2n 0 2.1n 1.8 5n 1.8"), tmp_path, ["order_ps"])
