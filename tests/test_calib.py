import pytest

from katrim import calib, offset, trials


@pytest.mark.parametrize("vos, trip_full, expected", [
    (5e-3, -15e-3, 15e-3),
    (-5e-3, 15e-3, 15e-3),
    (5e-3, -0.1e-3, 0.1e-3),
    (-5e-3, 0.1e-3, 0.1e-3),
    (5e-3, 0.1e-3, -0.1e-3),
    (-5e-3, -0.1e-3, -0.1e-3),
    (20e-3, 0.0, 0.0),
    (-20e-3, 0.0, 0.0),
    (0.0, -20e-3, 20e-3),
])
def test_cover_of_both_signs_at_the_range_end_and_just_past_it(vos, trip_full, expected):
    assert calib.cover(vos, trip_full) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("vos, trip_full", [(float("nan"), 0.0), (0.0, float("inf")), (None, 0.0), ("1", 0.0)])
def test_cover_fails_on_a_garbled_figure(vos, trip_full):
    with pytest.raises(calib.CalibError):
        calib.cover(vos, trip_full)


class Sample:
    """A mismatch sample with an offset and a trim that moves the trip point by a step a code."""

    def __init__(self, vos, step=0.33e-3):
        self.vos = vos
        self.step = step
        self.codes = []

    def __call__(self, difference, code):
        self.codes.append(code)
        return 1 if difference > self.vos + self.step * code else -1


@pytest.mark.parametrize("vos", [-12.3e-3, -0.2e-3, 0.2e-3, 12.3e-3])
def test_a_covered_sample_of_either_sign(vos):
    sample = Sample(vos)
    figures = calib.measure(sample)
    expected = 63 * 0.33 - abs(1e3 * vos)
    assert figures["cover_mv"] == pytest.approx(expected, abs=0.01)
    assert figures["code_full"] == (-63 if vos > 0 else 63)
    assert set(sample.codes) == {0, figures["code_full"]}


@pytest.mark.parametrize("vos", [-24e-3, 24e-3])
def test_a_sample_past_the_range_gives_a_negative_cover(vos):
    figures = calib.measure(Sample(vos))
    assert figures["cover_mv"] == pytest.approx(63 * 0.33 - 24, abs=0.01)
    assert figures["cover_mv"] < 0


@pytest.mark.parametrize("vos", [-180e-3, 180e-3])
def test_an_offset_far_past_the_search_window_is_still_measured(vos):
    figures = calib.measure(Sample(vos))
    assert figures["vos_mv"] == pytest.approx(1e3 * vos, abs=0.01)
    assert figures["cover_mv"] < -150


def test_the_calib_and_offset_benches_fail_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert calib.main() == 1
    assert offset.main() == 1
    assert capsys.readouterr().err.count("not run by signoff") == 2


def test_a_band_of_the_wrong_sign_beside_the_offset_fails_the_sample():
    def banded(difference, code):
        if code == 0 and 1.5e-3 < difference < 2.5e-3:
            return -1
        return 1 if difference > 1e-3 + 0.33e-3 * code else -1

    with pytest.raises(trials.TrialError, match="not monotonic"):
        calib.measure(banded)
