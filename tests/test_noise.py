import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy import signal, special

from katrim import noise, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DECK = ROOT / "benches" / "noise.spice"
BOLTZMANN = 1.380649e-23
LEVEL_SIGMAS = (-1.5, -0.9, -0.3, 0.3, 0.9, 1.5)


def sizing_lines():
    """The bench's own trnoise sizing, the lines that set the noise step and the amplitude."""
    lines = [line for line in DECK.read_text().splitlines() if re.match(r"let (noise_step|amplitude) = (?!0$)", line)]
    assert len(lines) == 2, "the bench must size its trnoise sources in two lines"
    return lines


def test_trnoise_source_matches_the_density_it_was_sized_for(tmp_path):
    density = 4.6e-9
    integration = 159e-12
    samples = 16384
    deck = "\n".join([
        "trnoise source alone",
        "vnoise out 0 dc 0 trnoise(0 0 0 0)",
        "rload out 0 1k",
        ".control",
        "set num_threads=1",
        "let period = 2e-9",
        f"let integration = {integration:g}",
        f"let density_floor = {density ** 2:g}",
        *sizing_lines(),
        "alter @vnoise[trnoise] = [ $&amplitude $&noise_step 0 0 ]",
        f"let stop = {samples} * noise_step",
        "tran $&noise_step $&stop",
        "linearize v(out)",
        "wrdata samples.txt v(out)",
        'echo "noise_step = $&noise_step"',
        ".endc",
        ".end",
    ])
    (tmp_path / "sizing.sp").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", "sizing.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    step = float(re.search(r"^noise_step = (\S+)", result.stdout, re.MULTILINE).group(1))
    values = np.loadtxt(tmp_path / "samples.txt")[16:, 1]

    assert step <= integration / 10
    assert 2e-9 / step == pytest.approx(round(2e-9 / step), abs=1e-3)
    assert round(2e-9 / step) % 2 == 1

    # each of the two sources carries half of the differential density
    target = density ** 2 / 2
    assert np.var(values) == pytest.approx(target / (2 * step), rel=0.1)
    frequencies, spectrum = signal.welch(values, fs=1 / step, nperseg=256)
    band = (frequencies > 0.05 / step) & (frequencies < 0.4 / step)
    assert np.mean(spectrum[band]) == pytest.approx(target, rel=0.1)


def test_prediction_against_a_hand_value():
    # (4.6 nV)^2 = 2.116e-17 V^2/Hz, over 2 x 159 ps = 3.18e-10 s, is 6.654e-8 V^2, or 258.0 uV rms
    assert noise.prediction_uv(4.6, 159.0) == pytest.approx(257.96, abs=0.05)


def test_prediction_halves_for_four_times_the_time():
    assert noise.prediction_uv(4.6, 4 * 159.0) == pytest.approx(noise.prediction_uv(4.6, 159.0) / 2)


@pytest.mark.parametrize("density, time", [(0.0, 159.0), (4.6, 0.0), (-4.6, 159.0)])
def test_prediction_refuses_bad_arguments(density, time):
    with pytest.raises(noise.NoiseError):
        noise.prediction_uv(density, time)


def synthetic_counts(sigma, offset, predicted, count, seed):
    generator = np.random.default_rng(seed)
    levels = np.array([predicted * level for level in LEVEL_SIGMAS])
    probability = special.ndtr((levels - offset) / sigma)
    highs = generator.binomial(count, probability)
    return levels, highs, count - highs


@pytest.mark.parametrize("offset", [60.0, -60.0])
@pytest.mark.parametrize("predicted", [200.0, 320.0])
def test_probit_fit_recovers_sigma_and_offset(offset, predicted):
    fit = noise.probit_fit(*synthetic_counts(250.0, offset, predicted, 167, seed=11))
    assert abs(fit.sigma_uv - 250.0) < 3 * fit.sigma_error_uv
    assert abs(fit.offset_uv - offset) < 3 * fit.sigma_uv / math.sqrt(1002) * 1.5


def test_probit_error_follows_the_count():
    # 167 decisions at each of six levels at -1.5 to +1.5 sigma leave about 1.7 / sqrt(1002), 5.4 %, on sigma
    levels = np.array([250.0 * level for level in LEVEL_SIGMAS])
    relative = noise.relative_error(levels, np.full(6, 167), 0.0, 250.0)
    assert relative == pytest.approx(1.70 / math.sqrt(1002), rel=0.03)
    assert noise.relative_error(levels, np.full(6, 40), 0.0, 250.0) == pytest.approx(relative * math.sqrt(167 / 40))


def test_probit_fit_scatter_over_seeds_matches_its_error():
    fits = [noise.probit_fit(*synthetic_counts(250.0, 0.0, 250.0, 167, seed)) for seed in range(40)]
    sigmas = np.array([fit.sigma_uv for fit in fits])
    expected = np.mean([fit.sigma_error_uv for fit in fits])
    assert np.std(sigmas) == pytest.approx(expected, rel=0.35)
    assert np.mean(sigmas) == pytest.approx(250.0, rel=0.03)


@pytest.mark.parametrize("highs, lows", [
    ([40] * 6, [0] * 6),
    ([0] * 6, [40] * 6),
])
def test_probit_fit_refuses_one_sided_data(highs, lows):
    with pytest.raises(noise.NoiseError):
        noise.probit_fit([-300, -180, -60, 60, 180, 300], highs, lows)


def test_probit_fit_refuses_a_single_level():
    with pytest.raises(noise.NoiseError):
        noise.probit_fit([0.0], [20], [20])
    with pytest.raises(noise.NoiseError):
        noise.probit_fit([5.0, 5.0], [20, 21], [20, 19])


def test_probit_fit_refuses_a_falling_curve():
    levels, highs, lows = synthetic_counts(250.0, 0.0, 250.0, 167, seed=3)
    with pytest.raises(noise.NoiseError, match="not monotonic"):
        noise.probit_fit(levels, lows, highs)


def test_probit_fit_refuses_a_curve_that_turns_back():
    with pytest.raises(noise.NoiseError, match="not monotonic"):
        noise.probit_fit([-300, -180, -60, 60, 180, 300], [2, 20, 80, 140, 60, 20], [165, 147, 87, 27, 107, 147])


def test_chance_reversal_between_close_levels_is_accepted():
    fit = noise.probit_fit([-300, -180, -60, 60, 180, 300], [5, 4, 60, 100, 150, 160], [162, 163, 107, 67, 17, 7])
    assert fit.sigma_uv > 0


def test_probit_fit_refuses_a_level_without_decisions():
    with pytest.raises(noise.NoiseError):
        noise.probit_fit([-300, 0, 300], [1, 0, 30], [30, 0, 1])


def spectrum(floor_at=None, corner=30e6):
    frequencies = np.logspace(3, 10, 141)
    squared = (4.6e-9) ** 2 * (1 + corner / frequencies)
    if floor_at is not None:
        squared = squared * (1 + 0.2 * (np.log10(frequencies) - math.log10(floor_at)) ** 2)
    return frequencies, np.sqrt(squared)


def test_flicker_corner_of_a_known_spectrum():
    floor, corner = noise.flicker_corner(*spectrum())
    # the floor at 10 GHz still carries 1 + 30 MHz / 10 GHz of flicker, so twice it is reached just below 30 MHz
    assert floor == pytest.approx(4.6e-9 * math.sqrt(1.003), rel=1e-4)
    assert corner == pytest.approx(30e6 / 1.006, rel=0.01)


@pytest.mark.parametrize("first, second", [(1.00, 1.05), (1.05, 1.00)])
def test_flicker_floor_is_the_least_in_both_orders(first, second):
    frequencies = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    densities = np.array([30.0, 10.0, 3.0, first, 2.0, second]) * 1e-9
    floor, corner = noise.flicker_corner(frequencies, densities)
    assert floor == pytest.approx(1e-9)
    assert corner < (1e6 if first == 1.00 else 1e8)


def test_flicker_corner_fails_without_a_rise():
    frequencies = np.array([1e3, 1e4, 1e5, 1e6])
    with pytest.raises(noise.NoiseError):
        noise.flicker_corner(frequencies, np.array([1.0, 1.1, 1.2, 1.3]) * 1e-9)


@pytest.mark.parametrize("name", ["noise_spectrum_garbled.txt", "noise_spectrum_short.txt", "absent.txt"])
def test_spectrum_file_must_be_whole(name):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(CASES / name)


def run_log(**changes):
    text = (CASES / "noise_run.txt").read_text()
    for name, value in changes.items():
        pattern = re.compile(rf"^{name} = .*$", re.MULTILINE)
        text = pattern.sub("" if value is None else f"{name} = {value}", text)
    return text


def test_evaluate_a_whole_run():
    found = noise.evaluate(run_log())
    assert found["decisions"] == 1002
    assert found["fit_ratio"] == pytest.approx(found["vn_uv"] / noise.prediction_uv(4.6, 159.0), rel=1e-3)


@pytest.mark.parametrize("name", ["density_nv", "integration_ps", "count", "unresolved", "prediction_uv", "high_3"])
def test_evaluate_fails_on_a_missing_figure(name):
    with pytest.raises(noise.NoiseError):
        noise.evaluate(run_log(**{name: None}))


@pytest.mark.parametrize("changes", [
    {"density_nv": "4.6nV"},
    {"high_2": "12.5"},
    {"prediction_uv": "300"},
    {"unresolved": "3"},
    {"count": "100"},
])
def test_evaluate_fails_on_a_garbled_figure(changes):
    with pytest.raises(noise.NoiseError):
        noise.evaluate(run_log(**changes))


def test_evaluate_fails_on_many_unresolved_decisions():
    # 51 of 1002 is just past the 5 % that the fit leaves out
    text = run_log(high_1="0", low_1="116", unresolved="51")
    with pytest.raises(noise.NoiseError, match="did not resolve"):
        noise.evaluate(text)


def test_evaluate_leaves_out_a_few_unresolved_decisions():
    found = noise.evaluate(run_log(high_1="0", low_1="117", unresolved="50"))
    assert found["decisions"] == 952


def test_post_reads_the_run_folder(tmp_path, capsys):
    (tmp_path / "run.log").write_text(run_log())
    frequencies, densities = spectrum(corner=30e6)
    densities = densities * 4.6e-9 / densities.min()
    np.savetxt(tmp_path / noise.SPECTRUM, np.column_stack([frequencies, densities]))
    noise.post(tmp_path)
    printed = noise.read_figures(capsys.readouterr().out)
    assert set(printed) >= {"vn_uv", "vn_error_uv", "offset_uv", "fit_ratio", "corner_mhz"}


def test_post_fails_without_its_folder(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise.main([]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main([]) == 1


def test_energy_noise_against_a_hand_value():
    # 421 uW at 500 MHz is 842 fJ a decision, and 300 uV rms is 0.09 mV^2, so 75.8 fJ mV^2
    energy, merit = noise.energy_noise(421.0, 300.0)
    assert energy == pytest.approx(842.0)
    assert merit == pytest.approx(75.78)


def test_collect_takes_every_corner_and_the_power_at_tt(tmp_path):
    frequencies, densities = spectrum(corner=30e6)
    densities = densities * 4.6e-9 / densities.min()
    for corner in ("ss_cold", "tt"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "run.log").write_text(run_log())
        np.savetxt(tmp_path / corner / noise.SPECTRUM, np.column_stack([frequencies, densities]))
    (tmp_path / "power.log").write_text("p_zero_uw = 410\np_uw = 421.0\n")
    found = noise.collect(tmp_path, tmp_path / "power.log")
    assert sorted(found["corners"]) == ["ss_cold", "tt"]
    assert found["tt_energy_noise_fj_mv2"] == pytest.approx(842.0 * (found["corners"]["tt"]["vn_uv"] / 1e3) ** 2)


def test_collect_fails_on_an_empty_folder_or_a_garbled_power(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.collect(tmp_path)
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "run.log").write_text(run_log())
    frequencies, densities = spectrum(corner=30e6)
    np.savetxt(tmp_path / "tt" / noise.SPECTRUM, np.column_stack([frequencies, densities * 4.6e-9 / densities.min()]))
    (tmp_path / "power.log").write_text("p_uw = 421uW\n")
    with pytest.raises(noise.NoiseError):
        noise.collect(tmp_path, tmp_path / "power.log")


def test_density_at_tt_against_the_input_pair_thermal_noise():
    found = json.loads(noise.RESULTS.read_text())["corners"]["tt"]
    bias = json.loads((ROOT / "doc" / "sizing_runs.json").read_text())["runs"]["input_tt"]
    kelvin = 27 + 273.15
    gm = bias["gm_us"] * 1e-6
    gamma = bias["gamma"]

    # two input devices of 4kT gamma gm drain noise each, referred to the differential input
    thermal = 8 * BOLTZMANN * kelvin * gamma / gm

    # 4kT gamma / (A C), with A C = gm T_int for plain integration, is the prediction from that density
    hand_uv = 1e6 * math.sqrt(4 * BOLTZMANN * kelvin * gamma / (gm * found["integration_ps"] * 1e-12))
    assert noise.prediction_uv(1e9 * math.sqrt(thermal), found["integration_ps"]) == pytest.approx(hand_uv, rel=1e-9)

    # the static density adds the stacked pair's and the other devices' noise to the input pair's
    assert 1.0 <= (found["density_nv"] * 1e-9) ** 2 / thermal <= 1.6


def test_probit_error_stays_sensible_when_outer_levels_decide_one_way():
    # with sigma near 33 uV the outer levels sit about 12 sigma out, where Phi rounds to one, and they must
    # not dominate the information
    levels = np.array([-386.0, -231.6, -77.2, 77.2, 231.6, 386.0])
    fit = noise.probit_fit(levels, [0, 0, 1, 99, 100, 100], [100, 100, 99, 1, 0, 0])
    assert 0.05 < fit.sigma_error_uv / fit.sigma_uv < 0.5
