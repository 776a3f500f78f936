import math

import numpy as np
from scipy import integrate, special

from katrim.spice import ROOT, corners, header, parse, run

NFET = "sky130_fd_pr__nfet_01v8"
FOLDER = ROOT / "build" / "sizing"

# A 0.76 um tail gives about 100 uA at tt, as in the trim gm study.
TAIL_WIDTH = 0.76
TAIL_LENGTH = 0.15

# The current difference is odd about its crossing, so interpolating between 1 mV points agrees with a
# 0.05 mV sweep to within 0.01 uV, at a quarter of the sweep time of 0.25 mV points.
SWEEP = 0.06
STEP = 1e-3

UPPER = 40.0


def label(value):
    return f"{value:g}".replace(".", "p")


def names(samples):
    return [f"offset_{sample}" for sample in range(1, samples + 1)]


def deck(width, length, fingers, tail_width, tail_length, samples, seed, corner, sweep=SWEEP, step=STEP):
    """A mismatch deck of many copies of the input pair, each with its own tail, on shared inputs."""
    # sweep checks
    if samples < 1:
        raise ValueError(f"samples must be at least 1, not {samples}")
    if not (sweep > 0 and 0 < step < sweep):
        raise ValueError(f"the sweep of ±{sweep} V needs a step between 0 and {sweep} V, not {step}")

    title = f"input pair offset w={width:g} l={length:g} nf={fingers} at {corner.name}, seed {seed}"
    lines = [header(title, corner, mismatch=True, seed=seed).rstrip("\n")]

    # shared inputs
    lines += [
        "vdd vdd 0 {supply}",
        "vcm cm 0 {supply/2}",
        "vdiff diff 0 0",
        "ep inp cm diff 0 0.5",
        "en inn cm diff 0 -0.5",
    ]

    # pairs
    for sample in range(1, samples + 1):
        lines += [
            f"xa_{sample} da_{sample} inp s_{sample} 0 {NFET} w={width:g} l={length:g} nf={fingers}",
            f"xb_{sample} db_{sample} inn s_{sample} 0 {NFET} w={width:g} l={length:g} nf={fingers}",
            f"xtail_{sample} s_{sample} vdd 0 0 {NFET} w={tail_width:g} l={tail_length:g}",
            f"vda_{sample} da_{sample} 0 {{supply-0.3}}",
            f"vdb_{sample} db_{sample} 0 {{supply-0.3}}",
        ]

    # sweep and crossings
    lines += [".control", "set num_threads=1", f"dc vdiff {-sweep:g} {sweep:g} {step:g}"]
    lines += [f"meas dc offset_{sample} when i(vda_{sample})=i(vdb_{sample})" for sample in range(1, samples + 1)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ordered(figures, samples):
    return np.array([figures[name] for name in names(samples)])


def read(output, samples):
    """The offsets a deck printed, in sample order, from its ngspice output."""
    return ordered(parse(output, names(samples)), samples)


def offsets(width, length, fingers=1, tail_width=TAIL_WIDTH, tail_length=TAIL_LENGTH, samples=200, seed=1,
            corner_name="tt", folder=None, sweep=SWEEP, step=STEP):
    """Input-referred offsets in volts of Monte Carlo samples of the pair, from one ngspice run."""
    corner = corners()[corner_name]

    # run folder
    if folder is None:
        folder = FOLDER / (f"offset_{corner_name}_w{label(width)}_l{label(length)}_nf{fingers}"
                           f"_n{samples}_seed{seed}")

    text = deck(width, length, fingers, tail_width, tail_length, samples, seed, corner, sweep, step)

    # ngspice exits cleanly when a sample does not cross inside the sweep, so that failure rests on run()
    # raising on the failed measure that ngspice reports.
    return ordered(run(text, folder, names(samples)), samples)


def checked(values, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise ValueError(f"need at least {least} offsets, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError("an offset is not finite")
    return values


def sigma(values):
    """Sample standard deviation of the offsets."""
    return float(np.std(checked(values, 2), ddof=1))


def largest(values):
    """The largest offset magnitude among the samples."""
    return float(np.max(np.abs(checked(values, 1))))


def expected_largest(sigma, count):
    """Expected largest magnitude among count draws of a zero-mean normal offset of the given sigma."""
    if not (math.isfinite(sigma) and sigma > 0):
        raise ValueError(f"sigma must be positive and finite, not {sigma}")
    if count != int(count) or count < 1:
        raise ValueError(f"count must be a whole number of at least 1, not {count}")

    # chance one sample lies beyond
    def beyond(x):
        outside = special.erfc(x / math.sqrt(2))
        if outside >= 1:
            return 1.0
        return -math.expm1(int(count) * math.log1p(-outside))

    peak = math.sqrt(2 * math.log(int(count))) if count > 1 else 0.0
    area, _ = integrate.quad(beyond, 0, UPPER, points=[peak] if peak else None, limit=200)
    return sigma * area
