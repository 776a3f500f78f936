"""Power budget of the probe comparator, node by node, beside the measured supply lines."""

import re
from pathlib import Path

from katrim import spice
from katrim.probes import comparator

CYCLES = 16
FREQUENCY = 1e11
COPY = "budget"
CLOCK_LOW = "reset"
CLOCK_HIGH = "decided"

LINES = (
    ("vdd_clock", re.compile(r"clock_bar|clock_buffered")),
    ("vdd_preamp", re.compile(r"drain_[pn]|d[pn]|source|tail_bottom")),
    ("vdd_latch", re.compile(r"latch_middle_[pn]|x[pn]")),
    ("vdd_logic", re.compile(r"x[pn]_bar|x[pn]_buffered|running|stop_middle")),
    ("vdd_plate", re.compile(r"pulse_chain\d+|pulse_delayed|pulse_bar|pulse_nand_mid|plate_pulse|plate_gate_[pn]\d"
                             r"|plate_nand_[pn]\d_mid")),
    ("vdd_output", re.compile(r"out[pn]")),
)

# ports of the probe comparator that the budget reads outside the subcircuit
OUTSIDE = {"outp", "outn", "dp", "dn", "xp", "xn", "clock_buffered"}


class BudgetError(RuntimeError):
    """The budget cannot be settled from its runs."""


def line_of(node):
    """Supply line that charges node as it rises."""
    found = [line for line, pattern in LINES if pattern.fullmatch(node)]
    if len(found) != 1:
        raise BudgetError(f"node {node} belongs to {len(found)} supply lines")
    return found[0]


def nodes(sizes, code):
    """Switched nodes of the probe comparator at a code, each with the supply line that charges it.

    Plates and NAND middles of the banks are left out where the code holds them still. The plates themselves are
    charged through the bank from the input drains and returned through the switches to vss, so they belong to no
    line."""
    netlist = comparator.core(sizes, code)
    found = set()
    for line in netlist.splitlines()[1:-1]:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        found.update(word for word in words[1:5] if "=" not in word)
    skipped = set(comparator.SUPPLIES) | {"vss", "inp", "inn", "clk"}
    switched = []
    for node in sorted(found - skipped):
        if node.startswith("plate_") and not node.startswith(("plate_gate_", "plate_nand_", "plate_pulse")):
            continue
        switched.append((node, line_of(node)))
    return switched


def probe(node, copy=COPY):
    return f"{node}_{copy}" if node in OUTSIDE else f"x{copy}.{node}"


def capacitance_deck(sizes, corner, code=0):
    """Small-signal capacitance of every switched node with the clock low and with it high after a decision.

    Each node in turn takes an AC current while the others are left to their own drivers, and C = Im(1/v)/w. Both
    states are operating points, the second with the latch decided for the p side by a full-scale input."""
    switched = nodes(sizes, code)
    sources = [f"iprobe{index} 0 {probe(node)} dc 0 ac 0" for index, (node, _) in enumerate(switched)]
    lines = [spice.header(f"probe comparator node capacitance at {corner.name}, code {code}", corner),
             comparator.core(sizes, code), comparator.supplies(), "vclock clk 0 dc 0", "vcm cm 0 {supply/2}",
             f"vdifference difference 0 {comparator.FULL_SCALE:g}",
             comparator.instance(COPY, sizes, "v(difference)"), *sources,
             f".nodeset v(xp_{COPY})={{supply}} v(xn_{COPY})=0 v(outp_{COPY})={{supply}} v(outn_{COPY})=0"]
    control = ["set num_threads=1"]
    for state, level in ((CLOCK_LOW, "0"), (CLOCK_HIGH, f"{corner.vdd:g}")):
        control.append(f"alter vclock dc = {level}")
        for index, (node, _) in enumerate(switched):
            name = f"c_{state}_{node}"
            control += [f"alter @iprobe{index}[acmag] = 1",
                        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                        f"let {name} = 1e15 * imag(1 / v({probe(node)})) / (2 * pi * {FREQUENCY:g})",
                        f'echo "{name} = $&{name}"',
                        f"alter @iprobe{index}[acmag] = 0",
                        "destroy"]
    lines.append(".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    return "\n".join(lines), switched


def swing_deck(sizes, corner, code=0, cycles=CYCLES):
    """The power deck's run, with every switched node written out for the rises and the supply lines' mean power."""
    switched = nodes(sizes, code)
    start = comparator.PERIOD
    stop = (cycles + 1) * comparator.PERIOD
    deck = comparator.power_deck(sizes, corner, code, cycles)
    waves = " ".join(f"v({probe(node, 'power')})" for node, _ in switched)
    deck = deck.replace(f"tran 5p {stop:g}\n", f"tran 5p {stop:g} {start:g}\nwrdata rises.txt {waves}\n")
    return deck, switched


def rises(text, count, start=comparator.PERIOD / 2 + comparator.PERIOD, period=comparator.PERIOD):
    """Mean rise per cycle of each of count columns in a wrdata file of time and value pairs.

    Each cycle runs from one rising clock edge to the next, and its rise is the largest upward move within it, the
    reset of a clocked node or the rise of an output in the cycles that raise it. A total of every upward step
    would also count the small kicks that coupling gives a node and takes back, which draw nothing from its line."""
    times, rows = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise BudgetError(f"line {number} of the waveforms has {len(words)} fields, not {2 * count}")
        try:
            times.append(float(words[0]))
            rows.append([float(word) for word in words[1::2]])
        except ValueError:
            raise BudgetError(f"line {number} of the waveforms is not numeric: {line.strip()!r}") from None
    if not times:
        raise BudgetError("the waveforms hold no points")
    cycles = int((times[-1] - start) / period + 1e-6)
    if cycles < 1:
        raise BudgetError(f"the waveforms end at {times[-1]:g} s, before one cycle from {start:g} s")

    total = [0.0] * count
    for cycle in range(cycles):
        begin, end = start + cycle * period, start + (cycle + 1) * period
        window = [row for time, row in zip(times, rows) if begin <= time <= end]
        if len(window) < 2:
            raise BudgetError(f"cycle {cycle} from {begin:g} s holds fewer than two points")
        for index in range(count):
            least, best = window[0][index], 0.0
            for row in window[1:]:
                best = max(best, row[index] - least)
                least = min(least, row[index])
            total[index] += best
    return [value / cycles for value in total]


def node_power_uw(capacitance_ff, rise_v, supply_v, frequency=1 / comparator.PERIOD):
    """Power drawn from a supply at supply_v to raise capacitance_ff by rise_v once a cycle, C dV V f."""
    if capacitance_ff < 0 or rise_v < 0 or supply_v <= 0 or frequency <= 0:
        raise BudgetError(f"a node's power needs no negative capacitance or rise and a positive supply and "
                          f"frequency, got {capacitance_ff}, {rise_v}, {supply_v}, {frequency}")
    return 1e6 * capacitance_ff * 1e-15 * rise_v * supply_v * frequency


def budget(sizes, corner, code, folder):
    """Rows of node, line, capacitance in both states, rise per cycle and power, and the lines measured alongside."""
    folder = Path(folder)
    text, switched = capacitance_deck(sizes, corner, code)
    names = [f"c_{state}_{node}" for state in (CLOCK_LOW, CLOCK_HIGH) for node, _ in switched]
    capacitance = spice.run(text, folder / "capacitance", names)

    deck, _ = swing_deck(sizes, corner, code)
    measured = spice.run(deck, folder / "swing", comparator.POWER_FIGURES)
    waves = folder / "swing" / "rises.txt"
    if not waves.is_file():
        raise BudgetError(f"the swing run wrote no waveforms to {waves}")
    travel = rises(waves.read_text(), len(switched))

    rows = []
    for (node, line), rise in zip(switched, travel):
        low, high = capacitance[f"c_{CLOCK_LOW}_{node}"], capacitance[f"c_{CLOCK_HIGH}_{node}"]
        if low <= 0 or high <= 0:
            raise BudgetError(f"node {node} has a capacitance of {low:g} and {high:g} fF, not positive")
        mean = (low + high) / 2
        rows.append({"node": node, "line": line, "reset_ff": low, "decided_ff": high, "rise_v": rise,
                     "power_uw": node_power_uw(mean, rise, corner.vdd)})
    return {"nodes": rows, "measured": measured}


def selected_bank(found, units, selected_ff, deselected_ff, supply_v, node="drain_p"):
    """Budget row of the selected units of the bank on node, which the capacitance at FREQUENCY leaves out.

    Behind its switch's on-resistance a selected unit looks like a deselected one at that frequency, so the row
    carries the difference of the two loads for each selected unit, raised by the node's own rise."""
    if units < 0 or selected_ff < deselected_ff or deselected_ff < 0:
        raise BudgetError(f"a selected bank needs a count and a selected load above the deselected one, got "
                          f"{units}, {selected_ff}, {deselected_ff}")
    rises = [row["rise_v"] for row in found["nodes"] if row["node"] == node]
    if len(rises) != 1:
        raise BudgetError(f"the budget holds {len(rises)} rows of {node}")
    capacitance = units * (selected_ff - deselected_ff)
    return {"node": f"selected units on {node}", "line": line_of(node), "reset_ff": capacitance,
            "decided_ff": capacitance, "rise_v": rises[0], "power_uw": node_power_uw(capacitance, rises[0], supply_v)}


def lines(found):
    """Budget, measured power and what is left over for each supply line, from a budget's rows."""
    table = {}
    for line in comparator.SUPPLIES:
        key = f"{line}_uw"
        if key not in found["measured"]:
            raise BudgetError(f"no measured power for {line}")
        planned = sum(row["power_uw"] for row in found["nodes"] if row["line"] == line)
        table[line] = {"budget_uw": planned, "measured_uw": found["measured"][key],
                       "left_uw": found["measured"][key] - planned}
    return table
