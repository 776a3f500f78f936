import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize, special

from katrim.spice import FIGURE

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "doc" / "noise_runs.json"
SPECTRUM = "noise_spectrum.txt"
DECK_FIGURES = ("trip_uv", "integration_ps", "density_nv", "noise_step_ps", "amplitude_uv", "prediction_uv", "count",
                "unresolved")
REVERSAL_LIMIT = 3.0
UNRESOLVED_SHARE = 0.05
PREDICTION_TOLERANCE = 1e-3
CLOCK_HZ = 500e6


class NoiseError(RuntimeError):
    """A noise bench result is missing, garbled or cannot be fitted, so no figure is given."""


@dataclass(frozen=True)
class Fit:
    offset_uv: float
    sigma_uv: float
    sigma_error_uv: float


def read_figures(text):
    """Figures printed as name = number, the last of each name kept. A value that is not a finite number is kept
    as None, which fails wherever that figure is used."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            number = None
        found[name] = number if number is not None and math.isfinite(number) else None
    return found


def figure(figures, name):
    if name not in figures:
        raise NoiseError(f"the bench printed no {name}")
    if figures[name] is None:
        raise NoiseError(f"figure {name} is not a number")
    return figures[name]


def level_counts(figures):
    """Levels in uV about the trip point with their high and low counts, in the order the bench printed them."""
    levels, highs, lows = [], [], []
    index = 1
    while f"level_uv_{index}" in figures:
        high, low = figure(figures, f"high_{index}"), figure(figures, f"low_{index}")
        if high < 0 or low < 0 or high != int(high) or low != int(low):
            raise NoiseError(f"level {index} has counts that are not whole decisions: {high}, {low}")
        levels.append(figure(figures, f"level_uv_{index}"))
        highs.append(int(high))
        lows.append(int(low))
        index += 1
    stray = [name for name in figures if re.fullmatch(r"(high|low)_\d+", name)
             and int(name.split("_")[1]) >= index]
    if stray:
        raise NoiseError(f"counts without a level: {', '.join(sorted(stray))}")
    return np.array(levels), np.array(highs), np.array(lows)


def reversals(levels, highs, lows, limit=REVERSAL_LIMIT):
    """Pairs of levels where the lower level decides high more often than the higher one by more than limit
    standard errors of the difference. Chance reversals between close levels stay below it."""
    order = np.argsort(levels)
    found = []
    for first_place, first in enumerate(order):
        for second in order[first_place + 1:]:
            n_first, n_second = highs[first] + lows[first], highs[second] + lows[second]
            p_first, p_second = highs[first] / n_first, highs[second] / n_second
            pooled = (highs[first] + highs[second]) / (n_first + n_second)
            spread = math.sqrt(max(pooled * (1 - pooled), 1e-12) * (1 / n_first + 1 / n_second))
            if (p_first - p_second) / spread > limit:
                found.append((float(levels[first]), float(levels[second])))
    return found


def probit_fit(levels, highs, lows):
    """Maximum-likelihood fit of P(high) = Phi((level - offset) / sigma), with the error of sigma from the
    expected Fisher information at the fit."""
    levels = np.asarray(levels, dtype=float)
    highs = np.asarray(highs, dtype=int)
    lows = np.asarray(lows, dtype=int)
    counts = highs + lows
    if len(levels) < 2 or len(set(levels.tolist())) < 2:
        raise NoiseError("the fit needs at least two distinct levels")
    if np.any(counts <= 0):
        raise NoiseError("a level has no decision")
    if highs.sum() == 0 or lows.sum() == 0:
        raise NoiseError("every decision went the same way, so the curve has no slope to fit")
    if not np.any((highs > 0) & (lows > 0)):
        raise NoiseError("no level decided both ways, so sigma is not determined")
    found = reversals(levels, highs, lows)
    if found:
        raise NoiseError(f"the curve is not monotonic: level {found[0][0]:.4g} uV decides high more often than "
                         f"{found[0][1]:.4g} uV")

    scale = float(np.ptp(levels))

    def cost(parameters):
        offset, log_sigma = parameters
        z = (levels - offset) / (scale * math.exp(log_sigma))
        return -float(np.sum(highs * special.log_ndtr(z) + lows * special.log_ndtr(-z)))

    middle = float(levels[np.argmin(np.abs(highs / counts - 0.5))])
    result = optimize.minimize(cost, [middle, math.log(0.5)], method="Nelder-Mead",
                               options={"xatol": 1e-9, "fatol": 1e-9, "maxiter": 4000})
    if not result.success:
        raise NoiseError(f"the probit fit did not converge: {result.message}")
    offset, sigma = float(result.x[0]), scale * math.exp(float(result.x[1]))
    if not (math.isfinite(sigma) and 0 < sigma < 100 * scale):
        raise NoiseError(f"the probit fit gives no usable sigma ({sigma:.4g} uV)")
    return Fit(offset, sigma, sigma * relative_error(levels, counts, offset, sigma))


def relative_error(levels, counts, offset, sigma):
    """Standard error of sigma over sigma from the expected Fisher information of offset and sigma."""
    z = (np.asarray(levels, dtype=float) - offset) / sigma

    # The weight phi^2 / (Phi(z) Phi(-z)) is taken in logarithms, because 1 - Phi(z) rounds to zero at a level
    # several sigma out, and a floor on it would give that level an enormous weight.
    log_weight = -z * z - math.log(2 * math.pi) - special.log_ndtr(z) - special.log_ndtr(-z)
    weight = np.asarray(counts) * np.exp(log_weight)
    information = np.array([[np.sum(weight), np.sum(weight * z)], [np.sum(weight * z), np.sum(weight * z * z)]])
    try:
        covariance = np.linalg.inv(information)
    except np.linalg.LinAlgError:
        raise NoiseError("the levels leave sigma undetermined") from None
    return math.sqrt(covariance[1, 1])


def prediction_uv(density_nv, integration_ps):
    """Noise of white input noise of one-sided density S averaged over the integration time T, sqrt(S / (2 T))."""
    if density_nv <= 0 or integration_ps <= 0:
        raise NoiseError(f"the prediction needs a positive density and time, got {density_nv} and {integration_ps}")
    return 1e6 * math.sqrt((density_nv * 1e-9) ** 2 / (2 * integration_ps * 1e-12))


def read_spectrum(path):
    """Frequency and input-referred density columns that the bench writes with wrdata."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        table = np.array([[float(row[0]), float(row[1])] for row in rows])
    except (OSError, ValueError, IndexError) as error:
        raise NoiseError(f"cannot read the spectrum {path}: {error}") from None
    if table.ndim != 2 or len(table) < 3:
        raise NoiseError(f"the spectrum {path} has fewer than three points")
    return table[:, 0], table[:, 1]


def flicker_corner(frequencies, densities):
    """The flat density, taken as the least over the band, and the corner below it where the density squared
    is twice that, interpolated on logarithmic scales."""
    frequencies = np.asarray(frequencies, dtype=float)
    squared = np.asarray(densities, dtype=float) ** 2
    if np.any(np.diff(frequencies) <= 0) or np.any(squared <= 0):
        raise NoiseError("the spectrum must rise in frequency and hold positive densities")
    floor_index = int(np.argmin(squared))
    floor = squared[floor_index]
    above = np.nonzero(squared[:floor_index] >= 2 * floor)[0]
    if len(above) == 0:
        raise NoiseError("the density does not rise to twice its floor below the floor's frequency")
    index = int(above[-1])
    fraction = math.log(2 * floor / squared[index]) / math.log(squared[index + 1] / squared[index])
    corner = frequencies[index] * (frequencies[index + 1] / frequencies[index]) ** fraction
    return math.sqrt(floor), float(corner)


def evaluate(text, spectrum=None):
    """Figures of one run of the noise bench from its log and, where given, its spectrum."""
    figures = read_figures(text)
    for name in DECK_FIGURES:
        figure(figures, name)
    levels, highs, lows = level_counts(figures)
    if len(levels) == 0:
        raise NoiseError("the bench printed no level")
    count = figures["count"]
    if np.any(highs + lows > count):
        raise NoiseError(f"a level counts more than its {count:g} decisions")
    decisions = count * len(levels)
    if figures["unresolved"] != decisions - int(np.sum(highs + lows)):
        raise NoiseError("the unresolved count does not match the levels' counts")
    if figures["unresolved"] > UNRESOLVED_SHARE * decisions:
        raise NoiseError(f"{figures['unresolved']:g} of {decisions:g} decisions did not resolve")

    predicted = prediction_uv(figures["density_nv"], figures["integration_ps"])
    if abs(predicted / figures["prediction_uv"] - 1) > PREDICTION_TOLERANCE:
        raise NoiseError(f"the deck's prediction {figures['prediction_uv']:g} uV differs from "
                         f"sqrt(S / (2 T)) = {predicted:g} uV")
    fit = probit_fit(levels, highs, lows)
    out = {"vn_uv": fit.sigma_uv, "vn_error_uv": fit.sigma_error_uv, "offset_uv": fit.offset_uv,
           "fit_ratio": fit.sigma_uv / predicted, "decisions": int(np.sum(highs + lows))}
    if spectrum is not None:
        floor, corner = flicker_corner(*spectrum)
        if abs(1e9 * floor / figures["density_nv"] - 1) > PREDICTION_TOLERANCE:
            raise NoiseError(f"the spectrum's floor {1e9 * floor:g} nV differs from the deck's "
                             f"{figures['density_nv']:g} nV")
        out["corner_mhz"] = 1e-6 * corner
    return out


def post(folder):
    """The bench's post step: read the run's log and spectrum and print the fitted figures."""
    folder = Path(folder)
    try:
        text = (folder / "run.log").read_text()
    except OSError as error:
        raise NoiseError(f"cannot read the run's log: {error}") from None
    for name, value in evaluate(text, read_spectrum(folder / SPECTRUM)).items():
        print(f"{name} = {value:.6g}")


def energy_noise(power_uw, noise_uv, clock_hz=CLOCK_HZ):
    """Energy per decision in fJ, and that energy times the noise variance in fJ mV^2."""
    if power_uw <= 0 or noise_uv <= 0:
        raise NoiseError(f"the figure of merit needs a positive power and noise, got {power_uw} and {noise_uv}")
    energy_fj = 1e15 * power_uw * 1e-6 / clock_hz
    return energy_fj, energy_fj * (noise_uv / 1e3) ** 2


def collect(folder, power_log=None):
    """Deck and fitted figures of every corner of a noise bench run folder, and where the power bench's log at
    the typical corner is given, the energy per decision times the noise variance there."""
    corners = {}
    for run in sorted(Path(folder).iterdir()):
        log = run / "run.log"
        if not log.is_file():
            continue
        text = log.read_text()
        figures = read_figures(text)
        corners[run.name] = {**{name: figure(figures, name) for name in DECK_FIGURES + ("dp_middle_mv", "dn_middle_mv")},
                             **evaluate(text, read_spectrum(run / SPECTRUM))}
    if not corners:
        raise NoiseError(f"{folder} holds no run of the noise bench")
    found = {"corners": corners}
    if power_log is not None:
        if "tt" not in corners:
            raise NoiseError("the figure of merit needs the noise at tt")
        try:
            power = figure(read_figures(Path(power_log).read_text()), "p_uw")
        except OSError as error:
            raise NoiseError(f"cannot read the power bench's log: {error}") from None
        energy, merit = energy_noise(power, corners["tt"]["vn_uv"])
        found["tt_power_uw"] = power
        found["tt_energy_fj"] = energy
        found["tt_energy_noise_fj_mv2"] = merit
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m katrim.noise",
                                     description="Probit fit of the noise bench's decisions.")
    parser.add_argument("--collect", metavar="FOLDER", help="write the figures of every corner in FOLDER")
    parser.add_argument("--power", metavar="LOG", help="the power bench's log at tt, for the figure of merit")
    parser.add_argument("--out", default=str(RESULTS), help="where --collect writes")
    options = parser.parse_args(arguments)
    try:
        if options.collect:
            table = {"generator": "python3 -m katrim.noise --collect (make noise-figures)",
                     **collect(options.collect, options.power)}
            Path(options.out).write_text(json.dumps(table, indent=1) + "\n")
            print(f"wrote {options.out}")
        else:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise NoiseError("SIGNOFF_DIR is not set, so there is no run to read")
            post(folder)
    except NoiseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
