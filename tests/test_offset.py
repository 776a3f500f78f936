import math
import re
from pathlib import Path

import numpy as np
import pytest

from katrim.probes import comparator
from katrim.probes.offset import (
    MATCHED,
    REACH,
    STEPS,
    TAIL_LENGTH,
    TAIL_WIDTH,
    deck,
    direct_deck,
    direct_offsets,
    expected_largest,
    largest,
    names,
    offsets,
    ordered,
    pair_sigma,
    preamp_deck,
    preamp_names,
    preamp_offsets,
    read,
    read_direct,
    read_preamp,
    sigma,
    split,
    whole,
)
from katrim.spice import SpiceError, corners, run

CASES = Path(__file__).parent / "cases"
GOOD = [-8.150949e-03, -7.478270e-03, -1.088379e-03, -1.486515e-03]

SAMPLES = 200
SHORT = 4
BAND = 0.2
SKEW = 5e-3

PROBE = comparator.Sizes(input_width=24, input_length=0.35, input_fingers=6, tail_width=8, tail_fingers=8,
                         stacked_width=2, stacked_length=0.15)
SMALLEST = PROBE.with_values(input_width=4, input_length=0.15, input_fingers=1)
LEVEL = 0.28
PREAMP_INPUT = [-1.580298e-03, 2.714691e-03, -1.716873e-03, 1.947582e-03]
PREAMP_STACKED = [-1.305937e-02, 1.879087e-02, -3.065090e-03, 3.872619e-02]
DIRECT = [0.00328125, -0.0109688]

# the trip point's move per volt in series with stacked_p's gate, from comparator.trip_deck at tt
REFERRAL = -0.44

PELGROM = [
    pytest.param((4, 0.15), (16, 0.15), id="w4_w16_at_l0p15"),
    pytest.param((4, 0.15), (4, 0.5), id="l0p15_l0p5_at_w4", marks=pytest.mark.xfail(
        strict=False, raises=AssertionError,
        reason="the measured sigma ratio of 4/0.15 to 4/0.5 um is 2.44 against 1.83 from 1/sqrt(WL), 34 % over, "
               "since the kit multiplies its threshold mismatch by 0.064/L + 0.992 and 0.056/(W*L) + 0.999 "
               "on top of the area law")),
]


@pytest.fixture(scope="module")
def monte_carlo(tmp_path_factory):
    runs = {}

    def measured(width, length, samples=SAMPLES, seed=1):
        key = (width, length, samples, seed)
        if key not in runs:
            folder = tmp_path_factory.mktemp(f"offset_w{width:g}_l{length:g}_n{samples}_seed{seed}")
            runs[key] = offsets(width, length, samples=samples, seed=seed, folder=folder)
        return runs[key]

    return measured


@pytest.mark.slow
@pytest.mark.parametrize("small, large", PELGROM)
def test_sigma_scales_with_inverse_root_area(monte_carlo, small, large):
    first, second = monte_carlo(*small), monte_carlo(*large)
    assert first.size == second.size == SAMPLES

    measured = sigma(first) / sigma(second)
    predicted = math.sqrt(large[0] * large[1] / (small[0] * small[1]))
    assert abs(measured / predicted - 1) <= BAND, (
        f"sigma {sigma(first) * 1e3:.2f} mV at {small} and {sigma(second) * 1e3:.2f} mV at {large}, "
        f"ratio {measured:.3f} against {predicted:.3f}")


@pytest.mark.slow
def test_same_seed_gives_same_offsets(monte_carlo, tmp_path):
    again = offsets(4, 0.15, samples=SHORT, seed=1, folder=tmp_path)
    assert np.array_equal(again, monte_carlo(4, 0.15, SHORT, 1))


@pytest.mark.slow
def test_other_seed_gives_other_offsets(monte_carlo, tmp_path):
    other = offsets(4, 0.15, samples=SHORT, seed=2, folder=tmp_path)
    assert np.all(other != monte_carlo(4, 0.15, SHORT, 1))


@pytest.mark.slow
def test_offset_is_the_input_that_balances_the_currents(monte_carlo, tmp_path):
    # Lifting the gate of device a in sample 1 by the skew must move that sample's offset down by as much.
    text = deck(4, 0.15, 1, TAIL_WIDTH, TAIL_LENGTH, SHORT, 1, corners()["tt"])
    text = text.replace("xa_1 da_1 inp ", "xa_1 da_1 lifted ")
    text = text.replace(".control", f"vskew lifted inp {SKEW}\n.control")
    skewed = ordered(run(text, tmp_path, names(SHORT)), SHORT)

    plain = monte_carlo(4, 0.15, SHORT, 1)
    assert skewed[0] == pytest.approx(plain[0] - SKEW, abs=1e-6)
    assert np.array_equal(skewed[1:], plain[1:])


def test_deck_holds_one_pair_and_tail_per_sample():
    text = deck(8, 0.5, 4, TAIL_WIDTH, TAIL_LENGTH, 3, 7, corners()["ss_cold"])
    lines = text.splitlines()

    assert lines[1] == ".option seed=7"
    assert lines[2].startswith(".lib ") and lines[2].endswith(" ss_mm")
    assert sum(line.startswith("xa_") for line in lines) == 3
    assert sum(line.startswith("xb_") for line in lines) == 3
    assert sum(line.startswith("xtail_") for line in lines) == 3
    assert "xb_3 db_3 inn s_3 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4" in lines
    assert "xtail_3 s_3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.76 l=0.15" in lines
    assert sum(line.startswith("meas dc offset_") for line in lines) == 3


@pytest.mark.parametrize("samples, sweep, step", [(0, 0.06, 1e-3), (4, 0.06, 0), (4, 0.06, 0.1), (4, -0.06, 1e-3)])
def test_deck_refuses_a_bad_sweep(samples, sweep, step):
    with pytest.raises(ValueError):
        deck(4, 0.15, 1, TAIL_WIDTH, TAIL_LENGTH, samples, 1, corners()["tt"], sweep, step)


def test_good_output_reads_in_sample_order():
    values = read((CASES / "offset_good.txt").read_text(), SHORT)
    assert values.tolist() == GOOD


@pytest.mark.parametrize("case, message", [
    ("offset_missing.txt", "did not print offset_3"),
    ("offset_garbled.txt", "offset_2 is not a number"),
    ("offset_error.txt", "ngspice reported: Error: unknown subckt"),
    ("offset_no_crossing.txt", "meas dc offset_1 when .* failed"),
])
def test_bad_output_raises(case, message):
    with pytest.raises(SpiceError, match=message):
        read((CASES / case).read_text(), SHORT)


@pytest.mark.parametrize("output, message", [
    ("", "printed nothing"),
    ("offset_1 = 1e-3\noffset_1 = 2e-3\n", "printed twice"),
    ("offset_1 = nan\n", "not finite"),
])
def test_bad_inline_output_raises(output, message):
    with pytest.raises(SpiceError, match=message):
        read(output, 1)


def test_more_samples_than_printed_raises():
    with pytest.raises(SpiceError, match="did not print offset_5"):
        read((CASES / "offset_good.txt").read_text(), 5)


def test_sigma_is_the_sample_deviation():
    assert sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))


@pytest.mark.parametrize("values", [[], [1e-3], [1e-3, math.nan], [1e-3, math.inf]])
def test_sigma_refuses_too_few_or_non_finite_values(values):
    with pytest.raises(ValueError):
        sigma(values)


@pytest.mark.parametrize("values, expected", [
    ([1e-3, 4e-3], 4e-3),
    ([4e-3, 1e-3], 4e-3),
    ([2e-3, -5e-3, 3e-3], 5e-3),
    ([-5e-3, 2e-3, 3e-3], 5e-3),
])
def test_largest_is_the_largest_magnitude(values, expected):
    assert largest(values) == expected


@pytest.mark.parametrize("values", [[], [1e-3, math.nan]])
def test_largest_refuses_empty_or_non_finite_values(values):
    with pytest.raises(ValueError):
        largest(values)


def test_expected_largest_of_one_and_two_samples():
    assert expected_largest(3e-3, 1) == pytest.approx(3e-3 * math.sqrt(2 / math.pi), rel=1e-9)
    assert expected_largest(3e-3, 2) == pytest.approx(3e-3 * 2 / math.sqrt(math.pi), rel=1e-9)


@pytest.mark.parametrize("count", [40, 500])
def test_expected_largest_against_a_seeded_draw(count):
    draws = np.random.default_rng(11).normal(0, 2e-3, size=(4000, count))
    drawn = np.abs(draws).max(axis=1).mean()
    assert expected_largest(2e-3, count) == pytest.approx(drawn, rel=0.03)


@pytest.mark.parametrize("deviation, count", [(0, 40), (-1e-3, 40), (math.nan, 40), (1e-3, 0), (1e-3, 2.5)])
def test_expected_largest_refuses_bad_arguments(deviation, count):
    with pytest.raises(ValueError):
        expected_largest(deviation, count)


def test_pair_sigma_against_the_kit_formula_by_hand():
    # 2/0.15 um: 3.356 mV / sqrt(0.3) * 1.41867 * 1.0875 * 1.18567, times sqrt(2) for the pair
    assert pair_sigma(2, 0.15) == pytest.approx(15.8507e-3, rel=1e-4)
    assert pair_sigma(4, 0.15) / pair_sigma(4, 0.5) == pytest.approx(2.44, rel=0.02)


def test_sweeps_reach_eight_sigmas_of_the_smallest_pairs():
    text = preamp_deck(SMALLEST, LEVEL, 1, 1, corners()["tt"])
    sweeps = {words[1]: (float(words[2]), float(words[3]), float(words[4]))
              for words in (line.split() for line in text.splitlines()) if words[0] == "dc"}
    for source, width, length in (("vinput", 4, 0.15), ("vstacked", 2, 0.15)):
        start, stop, step = sweeps[source]
        assert start == pytest.approx(-stop) and stop >= 8 * pair_sigma(width, length)
        assert (stop - start) / step == pytest.approx(STEPS, rel=1e-3)
    assert REACH >= 8


def test_preamp_deck_holds_one_input_pair_tail_and_stacked_pair_per_sample():
    text = preamp_deck(PROBE, 0.25, 3, 7, corners()["ss_cold"])
    lines = text.splitlines()

    assert lines[1] == ".option seed=7"
    assert lines[2].startswith(".lib ") and lines[2].endswith(" ss_mm")
    for device in ("xinput_p_", "xinput_n_", "xtail_", "xstacked_p_", "xstacked_n_"):
        assert sum(line.startswith(device) for line in lines) == 3
    starts = ["xinput_p_3 drain_p_3 inp source_3 0 sky130_fd_pr__nfet_01v8 w=24 l=0.35 nf=6 ",
              "xinput_n_3 drain_n_3 inn source_3 0 sky130_fd_pr__nfet_01v8 w=24 l=0.35 nf=6 ",
              "xtail_3 source_3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ",
              "xstacked_p_3 dp_3 gate_p level 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ",
              "xstacked_n_3 dn_3 gate_n level 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 "]
    for start in starts:
        assert sum(line.startswith(start) for line in lines) == 1, start
    for line in ["vdd vdd 0 {supply}", "vlevel level 0 0.25", "vhold hold 0 {supply-0.3}", "vgate gate 0 {supply-0.3}",
                 "vdrain_p_3 drain_p_3 level 0", "vdrain_n_3 drain_n_3 level 0", "vhold_p_3 dp_3 hold 0",
                 "vhold_n_3 dn_3 hold 0"]:
        assert line in lines
    assert sum(line.startswith("meas dc input_") for line in lines) == 3
    assert sum(line.startswith("meas dc stacked_") for line in lines) == 3
    assert "mult=" not in text


def test_preamp_deck_without_stacked_mismatch_matches_only_the_stacked_pair():
    lines = preamp_deck(PROBE, LEVEL, 2, 1, corners()["tt"], stacked_mismatch=False).splitlines()
    marked = [line.split()[0] for line in lines if line.endswith(f" mult={MATCHED:g}")]
    assert marked == ["xstacked_p_1", "xstacked_n_1", "xstacked_p_2", "xstacked_n_2"]
    assert lines[2].endswith(" tt_mm")


@pytest.mark.parametrize("change", [
    {"samples": 0}, {"samples": 2.5}, {"input_span": 0}, {"stacked_span": -1e-3}, {"input_span": math.nan},
    {"steps": 0}, {"steps": 1}, {"drain_level": 0}, {"drain_level": 1.6},
])
def test_preamp_deck_refuses_bad_arguments(change):
    arguments = {"sizes": PROBE, "drain_level": LEVEL, "samples": SHORT, "seed": 1, "corner": corners()["tt"]}
    with pytest.raises(ValueError):
        preamp_deck(**arguments | change)


def test_preamp_output_reads_in_sample_order():
    first, second = read_preamp((CASES / "offset_preamp_good.txt").read_text(), SHORT)
    assert first.tolist() == PREAMP_INPUT
    assert second.tolist() == PREAMP_STACKED


@pytest.mark.parametrize("case, message", [
    ("offset_preamp_missing.txt", "did not print stacked_3"),
    ("offset_preamp_garbled.txt", "input_2 is not a number"),
])
def test_bad_preamp_output_raises(case, message):
    with pytest.raises(SpiceError, match=message):
        read_preamp((CASES / case).read_text(), SHORT)


@pytest.mark.slow
def test_stacked_pair_without_mismatch_gives_a_smaller_sigma(tmp_path):
    plain = preamp_offsets(PROBE, LEVEL, samples=SHORT, seed=1, folder=tmp_path / "plain")
    matched = preamp_offsets(PROBE, LEVEL, samples=SHORT, seed=1, folder=tmp_path / "matched", stacked_mismatch=False)

    assert sigma(matched[1]) < 1e-4 * sigma(plain[1])
    assert matched[0] == pytest.approx(plain[0], abs=1e-9)
    assert sigma(whole(*matched, REFERRAL)) < sigma(whole(*plain, REFERRAL))


@pytest.mark.slow
def test_a_sample_that_does_not_cross_fails_the_run(tmp_path):
    # Input 2 and stacked 4 of seed 1 lie outside these spans and the other samples inside.
    text = preamp_deck(PROBE, LEVEL, SHORT, 1, corners()["tt"], input_span=2.3e-3, stacked_span=30e-3)
    with pytest.raises(SpiceError, match=r"meas dc input_2 when .* failed"):
        run(text, tmp_path, preamp_names(SHORT))

    output = (tmp_path / "ngspice.txt").read_text()
    assert re.findall(r"meas dc (\w+) when .* failed", output) == ["input_2", "stacked_4"]
    assert re.findall(r"^(stacked_\d) += ", output, re.MULTILINE) == ["stacked_1", "stacked_2", "stacked_3"]


@pytest.mark.parametrize("input_offset, stacked_offset, referral, expected", [
    (2e-3, 10e-3, -0.1, 3e-3),
    (2e-3, -10e-3, -0.1, 1e-3),
    (-1e-3, 4e-3, 0.25, -2e-3),
    (-1e-3, -4e-3, 0.25, 0.0),
])
def test_whole_adds_the_referred_stacked_offset(input_offset, stacked_offset, referral, expected):
    assert whole([input_offset], [stacked_offset], referral)[0] == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("input_offsets, stacked_offsets, referral", [
    ([1e-3, 2e-3], [1e-3], -0.1),
    ([], [], -0.1),
    ([1e-3, math.nan], [1e-3, 2e-3], -0.1),
    ([1e-3, 2e-3], [math.inf, 2e-3], -0.1),
    ([1e-3, 2e-3], [1e-3, 2e-3], math.nan),
    ([1e-3, 2e-3], [1e-3, 2e-3], -math.inf),
])
def test_whole_refuses_unequal_or_non_finite_values(input_offsets, stacked_offsets, referral):
    with pytest.raises(ValueError):
        whole(input_offsets, stacked_offsets, referral)


def test_direct_deck_holds_one_subcircuit_and_a_copy_with_its_own_trip_source_per_sample():
    text = direct_deck(PROBE, 3, 5, corners()["ff_hot"], steps=7, span=0.02)
    lines = text.splitlines()

    assert lines[1] == ".option seed=5"
    assert lines[2].startswith(".lib ") and lines[2].endswith(" ff_mm")
    assert sum(line.startswith(".subckt core ") for line in lines) == 1
    assert [line.split()[0] for line in lines if line.split()[-1:] == ["core"]] == [
        "xsample_1", "xsample_2", "xsample_3"]
    assert [line for line in lines if line.startswith("vtrip_")] == [
        "vtrip_1 trip_1 0 0", "vtrip_2 trip_2 0 0", "vtrip_3 trip_3 0 0"]
    assert comparator.trial_clock().strip() in lines

    # one transient a trial and a second only where a copy has not resolved, every copy read and moved
    loop = text[text.index("repeat 7"):text.rindex("  destroy\nend")]
    assert sum(line.startswith("  tran ") for line in loop.splitlines()) == 1
    assert sum(line.startswith("    tran ") for line in loop.splitlines()) == 1
    assert loop.index("  if retry > 0") < loop.index("    tran ")
    for sample in (1, 2, 3):
        assert f"alter vtrip_{sample} dc = middle_{sample}" in loop
        read = comparator.TRIAL_STOP - comparator.READ_BEFORE_END
        assert f"meas tran latch_{sample} find latch_{sample}_difference at={read:g}" in loop
        assert f"let high_{sample} = middle_{sample}" in loop
        assert f"error: trip point of sample_{sample} at the lower end" in text
        assert f"error: trip point of sample_{sample} at the upper end" in text
        assert f'echo "direct_{sample} = $&direct_{sample}"' in lines


@pytest.mark.parametrize("change", [{"samples": 0}, {"span": 0}, {"span": -0.03}, {"span": math.inf}, {"steps": 0}])
def test_direct_deck_refuses_bad_arguments(change):
    arguments = {"sizes": PROBE, "samples": 2, "seed": 1, "corner": corners()["tt"]}
    with pytest.raises(ValueError):
        direct_deck(**arguments | change)


@pytest.mark.parametrize("change", [{"copies": 0}, {"workers": 0}, {"samples": 0}, {"span": 0}])
def test_direct_offsets_refuses_bad_arguments_before_running(change, tmp_path):
    arguments = {"samples": 2, "folder": tmp_path}
    with pytest.raises(ValueError):
        direct_offsets(PROBE, **arguments | change)
    assert not any(tmp_path.iterdir())


def test_direct_decks_share_out_the_samples_with_seeds_counting_up():
    assert split(10, 4, 5) == [(4, 5), (4, 6), (2, 7)]
    assert split(3, 4, 1) == [(3, 1)]


def test_direct_output_reads_in_sample_order():
    assert read_direct((CASES / "offset_direct_good.txt").read_text(), 2).tolist() == DIRECT


@pytest.mark.parametrize("case, message", [
    ("offset_direct_missing.txt", "did not print direct_1"),
    ("offset_direct_garbled.txt", "direct_2 is not a number"),
    ("offset_direct_unresolved.txt", "trial of sample_2 did not resolve"),
])
def test_bad_direct_output_raises(case, message):
    with pytest.raises(SpiceError, match=message):
        read_direct((CASES / case).read_text(), 2)


@pytest.mark.slow
def test_direct_run_gives_finite_offsets_within_its_span(tmp_path):
    # After three steps the search refuses a trip point in the outer quarter of its interval on either side, so
    # the span is wide for the copies of seed 1, at about 3 and -11 mV.
    values = direct_offsets(PROBE, samples=2, seed=1, steps=3, span=0.08, copies=2, workers=1, folder=tmp_path)
    assert values.shape == (2,)
    assert np.all(np.isfinite(values))
    assert np.all((values > -comparator.SKEW * 0.08) & (values < 0.08))


@pytest.mark.slow
def test_direct_run_fails_when_the_span_is_too_small(tmp_path):
    with pytest.raises(SpiceError, match="at the (lower|upper) end of its search"):
        direct_offsets(PROBE, samples=1, seed=1, steps=3, span=1e-4, copies=1, workers=1, folder=tmp_path)
