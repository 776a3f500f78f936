import math

import pytest

from katrim.probes.plate import BITS, checked_waveform, default_waveform, drift, fall
from katrim.probes.trim_unit import OFF_STATE, STATES, effective_step, unit_states

UNIT = 0.1e-15
PLATE_GROUND = 0.2e-15
WIDTH = 0.42
LENGTH = 0.15

AGREEMENT = 0.05
SAME_LOAD = 0.1e-18
UNITS = 2 ** BITS - 1

# Over 20 cycles at ff_hot this bank loses about 0.19 aF a unit and its plates
# climb to 35 to 47 mV, so the bounds allow a factor of about four each way.
DRIFT_CYCLES = 20
DRIFT_PER_UNIT = (-0.8e-18, -0.05e-18)
CLIMB = (0.01, 0.2)


@pytest.fixture(scope="module", params=["tt", "ff_hot"])
def unit(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"trim_unit_{request.param}")
    return unit_states(UNIT, PLATE_GROUND, WIDTH, LENGTH, corner_name=request.param, folder=folder)


@pytest.mark.slow
def test_decoded_step_follows_the_series_formula(unit):
    decoded = unit["decoded"]
    expected = effective_step(UNIT, decoded["plate_cap"])
    assert math.isfinite(decoded["step"]) and decoded["step"] > 0
    assert decoded["step"] == pytest.approx(expected, rel=AGREEMENT)


@pytest.mark.slow
def test_decoded_off_states_agree_and_series_ones_do_not(unit):
    off_states = [state for state in STATES if state != "selected_set"]
    decoded = [unit["decoded"]["states"][state] for state in off_states]
    series = [unit["series"]["states"][state] for state in off_states]
    assert max(decoded) - min(decoded) < SAME_LOAD
    assert max(series) - min(series) > SAME_LOAD
    assert 0 < unit["series"]["step"] < unit["decoded"]["step"]


@pytest.mark.slow
@pytest.mark.parametrize("form", ["decoded", "series"])
def test_off_load_is_below_the_unit_and_on_load_is_the_unit(unit, form):
    result = unit[form]
    assert result["off_load"] == result["states"][OFF_STATE]
    assert 0 < result["off_load"] < UNIT
    assert result["states"]["selected_set"] == pytest.approx(UNIT, rel=AGREEMENT)


def test_effective_step_by_hand():
    assert effective_step(0.1e-15, 0.3e-15) == pytest.approx(0.025e-15, rel=1e-12)


@pytest.mark.parametrize("unit_cap, plate_ground, width", [
    (0.0, PLATE_GROUND, WIDTH),
    (-UNIT, PLATE_GROUND, WIDTH),
    (UNIT, 0.0, WIDTH),
    (UNIT, PLATE_GROUND, 0.0),
    (UNIT, PLATE_GROUND, -WIDTH),
    (float("nan"), PLATE_GROUND, WIDTH),
])
def test_non_positive_sizes_are_refused(tmp_path, unit_cap, plate_ground, width):
    with pytest.raises(ValueError):
        unit_states(unit_cap, plate_ground, width, LENGTH, folder=tmp_path / "unit")
    with pytest.raises(ValueError):
        drift(unit_cap, plate_ground, width, LENGTH, cycles=DRIFT_CYCLES, folder=tmp_path / "plate")
    assert not (tmp_path / "unit").exists() and not (tmp_path / "plate").exists()


def test_effective_step_refuses_a_non_positive_capacitance():
    with pytest.raises(ValueError):
        effective_step(0.0, PLATE_GROUND)
    with pytest.raises(ValueError):
        effective_step(UNIT, -PLATE_GROUND)


def test_default_waveform_falls_over_200_ps():
    pairs = checked_waveform(default_waveform(1.8))
    start, end = fall(pairs)
    assert start == pytest.approx(1e-9) and end == pytest.approx(1.2e-9)


@pytest.mark.parametrize("waveform, reason", [
    ([(0, 1.8), (1e-9, 1.8), (1.2e-9, 0.36), (1.9e-9, 1.8)], "run from 0"),
    ([(0, 1.8), (1e-9, 1.8), (1.2e-9, 0.36), (1.95e-9, 0.36), (4e-9, 1.8)], "run from 0"),
    ([(0, 1.8), (1.2e-9, 0.36), (1e-9, 1.8), (1.95e-9, 0.36), (2e-9, 1.8)], "time order"),
    ([(0, 1.8), (1e-9, 1.8), (1e-9, 0.36), (1.95e-9, 0.36), (2e-9, 1.8)], "time order"),
])
def test_bad_waveforms_are_refused(tmp_path, waveform, reason):
    with pytest.raises(ValueError, match=reason):
        drift(UNIT, PLATE_GROUND, WIDTH, LENGTH, cycles=DRIFT_CYCLES, waveform=waveform, folder=tmp_path)
    assert not any(tmp_path.iterdir())


@pytest.mark.slow
def test_floating_plates_drift_at_ff_hot(tmp_path):
    result = drift(UNIT, PLATE_GROUND, WIDTH, LENGTH, cycles=DRIFT_CYCLES, corner_name="ff_hot", folder=tmp_path)

    # the switches only add to the plate's capacitance to ground
    wiring_only = UNITS * UNIT * PLATE_GROUND / (UNIT + PLATE_GROUND)
    for load in (result["load_first"], result["load_last"]):
        assert math.isfinite(load) and wiring_only < load < UNITS * UNIT

    # plates climb and the load falls
    assert result["plate_first"] == pytest.approx([0.0] * BITS, abs=1e-6)
    assert all(CLIMB[0] < level < CLIMB[1] for level in result["plate_last"])
    assert result["load_change"] == pytest.approx(result["load_last"] - result["load_first"])
    low, high = DRIFT_PER_UNIT
    assert low < result["load_change"] / UNITS < high
