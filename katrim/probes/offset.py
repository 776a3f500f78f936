import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy import integrate, special

from katrim.probes import comparator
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

# The kit draws each nfet_01v8's threshold shift with this sigma in volts for a gate of 1 um2, scaled by
# 1/sqrt(W L) and by three geometry factors (sw_mm_vth0 in models_global.spice, delvto in models_fet.spice).
THRESHOLD_MISMATCH = 3.356e-3

# Each sweep of the whole-preamp run reaches this many Pelgrom sigmas of its pair either side of zero, in STEPS
# steps. The current differences are odd about their crossings, so 80 steps give the same crossings as 1600 to the
# seven digits that ngspice prints.
REACH = 10
STEPS = 80

# The stacked pair's drains and gates sit this far below the supply, as in the probe's bias decks.
HEADROOM = 0.3

# The kit divides a device's threshold mismatch by sqrt(mult) and uses mult for nothing else, so this mult leaves
# the stacked pair matched to some tens of nV, with its current within 1e-7 of the nominal models' current.
MATCHED = 1e12

KINDS = ("input", "stacked")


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


def pair_sigma(width, length):
    """Pelgrom estimate in volts of the offset sigma of an nfet_01v8 pair from the kit's mismatch model.

    width and length are in um, width over all fingers as the kit takes it."""
    if not (width > 0 and length > 0):
        raise ValueError(f"width and length must be positive, not {width} and {length}")
    area = width * length
    scale = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / area + 0.999)
    return math.sqrt(2) * THRESHOLD_MISMATCH * scale / math.sqrt(area)


def whole_number(value, least, name):
    if isinstance(value, bool) or not (math.isfinite(value) and value == int(value) and value >= least):
        raise ValueError(f"{name} must be a whole number of at least {least}, not {value}")
    return int(value)


def positive(value, name):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, not {value}")
    return value


def probe_parameters(sizes, name):
    """Model and parameters of the probe preamp's device name, with its widths, fingers and areas."""
    for line in comparator.preamp(sizes):
        words = line.split()
        if words[0] == f"x{name}":
            return " ".join(words[5:])
    raise ValueError(f"the probe preamp has no device {name}")


def preamp_names(samples):
    return [f"{kind}_{sample}" for kind in KINDS for sample in range(1, samples + 1)]


def preamp_deck(sizes, drain_level, samples, seed, corner, stacked_mismatch=True, input_span=None,
                stacked_span=None, steps=STEPS):
    """A mismatch deck of many copies of the preamp's input pair with its tail and of its stacked pair, each copy
    drawing its own mismatch, with two DC sweeps that print input_K and stacked_K in volts for copy K.

    The input pair's drains are held at drain_level, its mid-integration level, with the tail gate at the supply,
    and input_K is the input difference, p minus n, that balances their currents. The stacked pair is wired as a
    differential pair with its sources at drain_level and its drains and gate common mode 0.3 V below the supply,
    and stacked_K is the gate difference, p minus n, that balances its currents. Each sweep spans the given
    half-width either side of zero, by default REACH Pelgrom sigmas of its pair. Without stacked_mismatch the
    stacked devices take mult=MATCHED."""
    samples = whole_number(samples, 1, "samples")
    steps = whole_number(steps, 2, "steps")
    if not (0 < drain_level < corner.vdd - HEADROOM):
        raise ValueError(f"drain_level must lie between 0 and {corner.vdd - HEADROOM:g} V, not {drain_level}")
    if input_span is None:
        input_span = REACH * pair_sigma(sizes.input_width, sizes.input_length)
    if stacked_span is None:
        stacked_span = REACH * pair_sigma(sizes.stacked_width, sizes.stacked_length)
    positive(input_span, "input_span")
    positive(stacked_span, "stacked_span")

    matched = "" if stacked_mismatch else f" mult={MATCHED:g}"
    title = (f"preamp offset w={sizes.input_width:g} l={sizes.input_length:g} stacked w={sizes.stacked_width:g} "
             f"l={sizes.stacked_length:g}{matched} at {corner.name}, drains at {drain_level:g} V, seed {seed}")
    lines = [header(title, corner, mismatch=True, seed=seed).rstrip("\n")]

    # shared levels and inputs
    lines += [
        "vdd vdd 0 {supply}",
        f"vlevel level 0 {drain_level:g}",
        f"vhold hold 0 {{supply-{HEADROOM:g}}}",
        "vcm cm 0 {supply/2}",
        "vinput input 0 0",
        "einput_p inp cm input 0 0.5",
        "einput_n inn cm input 0 -0.5",
        f"vgate gate 0 {{supply-{HEADROOM:g}}}",
        "vstacked stacked 0 0",
        "egate_p gate_p gate stacked 0 0.5",
        "egate_n gate_n gate stacked 0 -0.5",
    ]

    # copies
    given = {name: probe_parameters(sizes, name) for name in ("input_p", "input_n", "tail", "stacked_p", "stacked_n")}
    for sample in range(1, samples + 1):
        lines += [
            f"xinput_p_{sample} drain_p_{sample} inp source_{sample} 0 {given['input_p']}",
            f"xinput_n_{sample} drain_n_{sample} inn source_{sample} 0 {given['input_n']}",
            f"xtail_{sample} source_{sample} vdd 0 0 {given['tail']}",
            f"xstacked_p_{sample} dp_{sample} gate_p level 0 {given['stacked_p']}{matched}",
            f"xstacked_n_{sample} dn_{sample} gate_n level 0 {given['stacked_n']}{matched}",
            f"vdrain_p_{sample} drain_p_{sample} level 0",
            f"vdrain_n_{sample} drain_n_{sample} level 0",
            f"vhold_p_{sample} dp_{sample} hold 0",
            f"vhold_n_{sample} dn_{sample} hold 0",
        ]

    # sweeps and crossings
    copies = range(1, samples + 1)
    lines += [".control", "set num_threads=1"]
    lines.append(f"dc vinput {-input_span:.6g} {input_span:.6g} {2 * input_span / steps:.6g}")
    lines += [f"meas dc input_{sample} when i(vdrain_p_{sample})=i(vdrain_n_{sample})" for sample in copies]
    lines.append(f"dc vstacked {-stacked_span:.6g} {stacked_span:.6g} {2 * stacked_span / steps:.6g}")
    lines += [f"meas dc stacked_{sample} when i(vhold_p_{sample})=i(vhold_n_{sample})" for sample in copies]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def columns(figures, samples, kinds):
    return tuple(np.array([figures[f"{kind}_{sample}"] for sample in range(1, samples + 1)]) for kind in kinds)


def read_preamp(output, samples):
    """The input and stacked offsets a whole-preamp deck printed, each in sample order, from its ngspice output."""
    return columns(parse(output, preamp_names(samples)), samples, KINDS)


def preamp_offsets(sizes, drain_level, samples=200, seed=1, corner_name="tt", folder=None, stacked_mismatch=True):
    """Input pair and stacked pair offsets in volts of Monte Carlo samples of the preamp, from one ngspice run."""
    corner = corners()[corner_name]
    if folder is None:
        folder = FOLDER / (f"preamp_offset_{corner_name}_w{label(sizes.input_width)}_l{label(sizes.input_length)}"
                           f"_stacked_w{label(sizes.stacked_width)}_l{label(sizes.stacked_length)}"
                           f"_drain{label(drain_level)}{'' if stacked_mismatch else '_matched'}_n{samples}_seed{seed}")
    text = preamp_deck(sizes, drain_level, samples, seed, corner, stacked_mismatch)
    return columns(run(text, folder, preamp_names(samples)), samples, KINDS)


def whole(input_offsets, stacked_offsets, referral):
    """Input-referred offset in volts of the whole preamp for each sample, input - referral * stacked.

    A stacked offset is the gate difference, p minus n, that balances the stacked pair, so its mismatch acts as minus
    that offset in series with stacked_p's gate. referral is the move of the trip point per volt of a source lifting
    stacked_p's gate above dn, which is negative in the probe, since such a source speeds up the p side."""
    first = checked(input_offsets, 1)
    second = checked(stacked_offsets, 1)
    if first.shape != second.shape:
        raise ValueError(f"{first.size} input offsets against {second.size} stacked offsets")
    if not math.isfinite(referral):
        raise ValueError(f"referral must be finite, not {referral}")
    return first - referral * second


def direct_names(samples):
    return [f"direct_{sample}" for sample in range(1, samples + 1)]


def direct_deck(sizes, samples, seed, corner, code=0, steps=13, span=0.03):
    """Trip points of many copies of the probe comparator, each drawing its own mismatch, printed as direct_K in volts.

    One bisection runs every copy in each trial, a transient over the probe's trial clock read just before its end,
    and moves each copy's own interval by the sign of its latch. A copy that has not resolved at the read is tried
    once more NUDGE above, and one still unresolved stops the run, and so does a trip point at either end of the
    search, which starts from -SKEW * span to span."""
    samples = whole_number(samples, 1, "samples")
    steps = whole_number(steps, 1, "steps")
    positive(span, "span")

    title = f"probe comparator direct offset at {corner.name}, code {code}, seed {seed}"
    lines = [header(title, corner, mismatch=True, seed=seed).rstrip("\n"), comparator.core(sizes, code).rstrip("\n"),
             comparator.supplies().rstrip("\n"), comparator.trial_clock().rstrip("\n"), "vcm cm 0 {supply/2}"]
    copies = range(1, samples + 1)
    for sample in copies:
        lines += [f"vtrip_{sample} trip_{sample} 0 0",
                  comparator.instance(f"sample_{sample}", sizes, f"v(trip_{sample})").rstrip("\n")]

    # bisection of every copy at once
    lower = -comparator.SKEW * span
    control = [".control", "set num_threads=1"]
    control += [f"let low_{sample} = {lower:g}\nlet high_{sample} = {span:g}" for sample in copies]
    control.append(f"repeat {steps}")
    control += [f"  let middle_{sample} = (low_{sample} + high_{sample}) / 2\n"
                f"  alter vtrip_{sample} dc = middle_{sample}" for sample in copies]
    control.append(comparator.trial([(f"sample_{sample}", f"latch_{sample}", f"middle_{sample}", f"vtrip_{sample}")
                                     for sample in copies], corner.vdd).rstrip("\n"))
    control += [f"  if latch_{sample} > 0\n    let high_{sample} = middle_{sample}\n  else\n"
                f"    let low_{sample} = middle_{sample}\n  end" for sample in copies]
    control += ["  destroy", "end"]

    # ends of the search and results
    for sample in copies:
        control.append(f'''if low_{sample} < {lower:g} + 2 * (high_{sample} - low_{sample})
  echo "error: trip point of sample_{sample} at the lower end of its search, below {lower:g} V"
  quit 3
end
if high_{sample} > {span:g} - 2 * (high_{sample} - low_{sample})
  echo "error: trip point of sample_{sample} at the upper end of its search, above {span:g} V"
  quit 3
end
let direct_{sample} = (low_{sample} + high_{sample}) / 2
echo "direct_{sample} = $&direct_{sample}"''')
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_direct(output, samples):
    """The trip points a direct deck printed, in sample order, from its ngspice output."""
    return columns(parse(output, direct_names(samples)), samples, ["direct"])[0]


def direct_run(text, folder, samples):
    return columns(run(text, folder, direct_names(samples)), samples, ["direct"])[0]


def split(samples, copies, seed):
    """Copy count and seed of each deck that shares out samples, at most copies copies a deck, seeds from seed up."""
    return [(min(copies, samples - start), seed + index) for index, start in enumerate(range(0, samples, copies))]


def direct_offsets(sizes, samples=200, seed=1, corner_name="tt", code=0, steps=13, span=0.03, copies=4, workers=2,
                   folder=None):
    """Offsets in volts of Monte Carlo samples of the whole probe comparator, by direct transient bisection.

    The samples are shared out among decks of at most copies copies, the k-th from zero with seed seed + k, which
    run on up to workers processes, each deck in its own folder on one ngspice thread. The offsets come back in the
    order of the decks and of the copies within each."""
    samples = whole_number(samples, 1, "samples")
    copies = whole_number(copies, 1, "copies")
    workers = whole_number(workers, 1, "workers")
    corner = corners()[corner_name]
    if folder is None:
        folder = FOLDER / f"direct_offset_{corner_name}_code{code}_n{samples}_seed{seed}"

    # decks
    parts = split(samples, copies, seed)
    texts = [direct_deck(sizes, count, part_seed, corner, code, steps, span) for count, part_seed in parts]
    folders = [Path(folder) / f"seed{part_seed}" for _, part_seed in parts]
    counts = [count for count, _ in parts]

    # runs
    if workers == 1 or len(parts) == 1:
        found = list(map(direct_run, texts, folders, counts))
    else:
        with ProcessPoolExecutor(min(workers, len(parts))) as pool:
            found = list(pool.map(direct_run, texts, folders, counts))
    return np.concatenate(found)
