import math
from pathlib import Path

from katrim import spice
from katrim.probes.trim_unit import corner, positive, switch

PERIOD = 2e-9
BITS = 6
STEP = 2e-12
LONGEST_STEP = 5e-12
TIME_TOLERANCE = 1e-15

# preamp output over one clock cycle
HIGH_UNTIL = 1e-9
LOW_FROM = 1.2e-9
LOW_UNTIL = 1.95e-9
LOW_FRACTION = 0.2


def default_waveform(vdd):
    """Top node over one cycle, approximating the preamp output at supply vdd."""
    low = LOW_FRACTION * vdd
    return ((0.0, vdd), (HIGH_UNTIL, vdd), (LOW_FROM, low), (LOW_UNTIL, low), (PERIOD, vdd))


def checked_waveform(points):
    """The waveform as (time, volts) pairs, after checking that it spans one cycle in time order."""
    try:
        pairs = [(float(time), float(volts)) for time, volts in points]
    except (TypeError, ValueError) as error:
        raise ValueError(f"waveform must be a list of (time, volts) pairs: {error}") from None
    if len(pairs) < 3:
        raise ValueError("waveform needs at least three points")
    if not all(math.isfinite(value) for pair in pairs for value in pair):
        raise ValueError("waveform holds a value that is not finite")

    times = [time for time, _ in pairs]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("waveform points are not in increasing time order")
    if abs(times[0]) > TIME_TOLERANCE or abs(times[-1] - PERIOD) > TIME_TOLERANCE:
        raise ValueError(f"waveform must run from 0 to {PERIOD:g} s, not {times[0]:g} to {times[-1]:g} s")
    if pairs[0][1] != pairs[-1][1]:
        raise ValueError("waveform must end at the level it starts from so that it repeats without a step")
    return pairs


def fall(pairs):
    """Start and end times of the fall into the lowest level of the cycle."""
    levels = [volts for _, volts in pairs]
    end = levels.index(min(levels))
    start = end
    while start > 0 and levels[start - 1] > levels[start]:
        start -= 1
    if start == end:
        raise ValueError("waveform must fall to its lowest level after its first point")
    return pairs[start][0], pairs[end][0]


def bank_lines(unit_cap, plate_ground, switch_width, switch_length):
    lines = []
    for bit in range(BITS):
        weight = 2 ** bit
        lines.append(f"cunit{bit} top plate{bit} {weight * unit_cap:.6g}")
        lines.append(f"cground{bit} plate{bit} 0 {weight * plate_ground:.6g}")
        lines.append(switch(f"switch{bit}", f"plate{bit}", "0", "0", switch_width, switch_length, weight))
    return lines


def drift_deck(unit_cap, plate_ground, switch_width, switch_length, cycles, chosen, pairs):
    points = " ".join(f"{time:.9g} {volts:.9g}" for time, volts in pairs)
    plates = " ".join(f"v(plate{bit})" for bit in range(BITS))
    lines = [spice.header("floating trim plates of one bank under a switching top node", chosen).rstrip("\n"),
             f"vtop top 0 pwl({points}) r=0"]
    lines += bank_lines(unit_cap, plate_ground, switch_width, switch_length)
    lines.append(".ic " + " ".join(f"v(plate{bit})=0" for bit in range(BITS)))
    lines += [
        "* The plates float, and at the default tolerances the Newton residual moves",
        "* each by about 0.7 mV a cycle, more than the leakage does, so they are tightened.",
        ".options reltol=1e-6 abstol=1e-15 chgtol=1e-20",
    ]

    # measurements at the first and last cycle
    fall_start, fall_end = fall(pairs)
    names = []
    measures = []
    for cycle in (1, cycles):
        start = (cycle - 1) * PERIOD
        instants = {"start": start, "high": start + fall_start, "low": start + fall_end}
        for moment in ("high", "low"):
            name = f"top_{moment}_{cycle}"
            measures.append(f"meas tran {name} find v(top) at={instants[moment]:.12g}")
            names.append(name)
        for bit in range(BITS):
            for moment in ("start", "high", "low"):
                name = f"plate{bit}_{moment}_{cycle}"
                measures.append(f"meas tran {name} find v(plate{bit}) at={instants[moment]:.12g}")
                names.append(name)

    lines += [".control", "set num_threads=1", f"save v(top) {plates}",
              f"tran {STEP:g} {cycles * PERIOD:.12g} 0 {LONGEST_STEP:g}"]
    lines += measures
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def drift(unit_cap, plate_ground, switch_width, switch_length, cycles=2000, corner_name="ff_hot",
          waveform=None, folder=None):
    """Off-state load of a deselected six-bit bank at the first and the last of cycles clock cycles.

    Bit k is 2^k unit capacitors of unit_cap farads from the top node to its
    plate, 2^k times plate_ground farads from the plate to ground, and one off
    nfet of 2^k fingers, each switch_width by switch_length um. The top node
    follows waveform, (time, volts) pairs over one 2 ns cycle, repeated. The
    load is the charge the top source puts into the unit capacitors during the
    fall, divided by the fall of the top node. The plates start at 0 V.
    """
    unit_cap = positive(unit_cap, "unit capacitance")
    plate_ground = positive(plate_ground, "plate capacitance to ground")
    switch_width = positive(switch_width, "switch width")
    switch_length = positive(switch_length, "switch length")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 2:
        raise ValueError(f"cycles must be a whole number of at least 2, not {cycles!r}")
    chosen = corner(corner_name)
    pairs = checked_waveform(default_waveform(chosen.vdd) if waveform is None else waveform)
    folder = Path(folder) if folder is not None else spice.ROOT / "build" / "sizing" / f"plate_{chosen.name}"

    deck, names = drift_deck(unit_cap, plate_ground, switch_width, switch_length, cycles, chosen, pairs)
    figures = spice.run(deck, folder, names)

    # charge into the unit capacitors over the fall
    def load(cycle):
        swing = figures[f"top_high_{cycle}"] - figures[f"top_low_{cycle}"]
        if swing <= 0:
            raise spice.SpiceError(f"top node did not fall in cycle {cycle} (run in {folder})")
        charge = sum(2 ** bit * unit_cap * (swing - figures[f"plate{bit}_high_{cycle}"]
                                           + figures[f"plate{bit}_low_{cycle}"])
                     for bit in range(BITS))
        return charge / swing

    first, last = load(1), load(cycles)
    return {
        "corner": chosen.name,
        "cycles": cycles,
        "units": 2 ** BITS - 1,
        "load_first": first,
        "load_last": last,
        "load_change": last - first,
        "plate_first": [figures[f"plate{bit}_start_1"] for bit in range(BITS)],
        "plate_last": [figures[f"plate{bit}_start_{cycles}"] for bit in range(BITS)],
    }
