import math
from pathlib import Path

import numpy as np
import pytest

from katrim.probes.offset import (
    TAIL_LENGTH,
    TAIL_WIDTH,
    deck,
    expected_largest,
    largest,
    names,
    offsets,
    ordered,
    read,
    sigma,
)
from katrim.spice import SpiceError, corners, run

CASES = Path(__file__).parent / "cases"
GOOD = [-8.150949e-03, -7.478270e-03, -1.088379e-03, -1.486515e-03]

SAMPLES = 200
SHORT = 4
BAND = 0.2
SKEW = 5e-3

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
