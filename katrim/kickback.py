import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from katrim import spice

LEVELS_MV = (1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0)
SIDES = ("positive", "negative")
WAVEFORM = re.compile(r"^kickback_.*\.txt$")
DECK_FIGURES = ("trip_uv", "window_start_ns", "window_stop_ns", "largest_step_ps", "files")
# wrdata prints nine digits, so a step of exactly the largest can read about 1e-6 of it longer.
STEP_TOLERANCE = 1e-3


class KickbackError(RuntimeError):
    """A kickback bench result is missing or garbled, so no figure is given."""


@dataclass(frozen=True)
class Peaks:
    level_mv: float
    differential_mv: float
    common_mv: float


def file_name(number, side):
    return f"kickback_{number:02d}_{side}.txt"


def figure_name(prefix, level_mv):
    side = "plus" if level_mv > 0 else "minus"
    return f"{prefix}_{side}_{abs(level_mv):g}"


def read_disturbance(path, start, stop, largest_step):
    """Time with the differential and common-mode disturbance of one level's file, which wrdata writes as a time
    and a value column for each of the two. The file must cover the window with rising times and no step in the
    window longer than the transient's largest."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise KickbackError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(text.rstrip().splitlines(), 1):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise KickbackError(f"{path} line {number} is not numeric: {line.strip()!r}") from None
        if len(values) != 4 or not all(math.isfinite(value) for value in values):
            raise KickbackError(f"{path} line {number} does not hold four finite numbers: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise KickbackError(f"{path} holds fewer than two points")

    table = np.array(rows)
    times = table[:, 0]
    if np.any(table[:, 2] != times):
        raise KickbackError(f"{path} gives the two disturbances at different times")
    if np.any(np.diff(times) <= 0):
        raise KickbackError(f"{path} has times that do not rise")
    if times[0] > start or times[-1] < stop:
        raise KickbackError(f"{path} runs from {1e9 * times[0]:.4g} to {1e9 * times[-1]:.4g} ns and does not "
                            f"cover the window from {1e9 * start:.4g} to {1e9 * stop:.4g} ns")
    inside = (times[1:] > start) & (times[:-1] < stop)
    longest = float(np.max(np.diff(times)[inside]))
    if longest > largest_step * (1 + STEP_TOLERANCE):
        raise KickbackError(f"{path} has a step of {1e12 * longest:.4g} ps in the window, longer than the "
                            f"transient's largest of {1e12 * largest_step:.4g} ps")
    return times, table[:, 1], table[:, 3]


def peak(times, values, start, stop):
    """Largest magnitude of a piecewise-linear waveform over the window, from its points inside the window and
    its values at the window's ends."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times[0] > start or times[-1] < stop:
        raise KickbackError("the waveform does not cover the window")
    inside = values[(times >= start) & (times <= stop)]
    ends = np.interp([start, stop], times, values)
    return float(np.max(np.abs(np.concatenate([inside, ends]))))


def read_run(text):
    """The deck's figures and the levels it printed, one more than the plan's looked for so that an extra shows."""
    levels = tuple(f"level_mv_{number}" for number in range(1, len(LEVELS_MV) + 2))
    try:
        return spice.parse(text, DECK_FIGURES, optional=levels)
    except spice.SpiceError as error:
        raise KickbackError(str(error)) from None


def levels(figures):
    """The levels in mV that the bench printed, which must be the plan's."""
    found = []
    number = 1
    while f"level_mv_{number}" in figures:
        found.append(figures[f"level_mv_{number}"])
        number += 1
    if len(found) != len(LEVELS_MV) or any(abs(level / planned - 1) > 1e-9 for level, planned in
                                           zip(found, LEVELS_MV)):
        raise KickbackError(f"the bench ran levels {found} mV, not the plan's {list(LEVELS_MV)}")
    return found


def evaluate(text, folder):
    """Peaks of each level and side of one run, from its log and the files it wrote."""
    folder = Path(folder)
    figures = read_run(text)
    start = 1e-9 * figures["window_start_ns"]
    stop = 1e-9 * figures["window_stop_ns"]
    largest_step = 1e-12 * figures["largest_step_ps"]
    if not 0 < start < stop or largest_step <= 0:
        raise KickbackError(f"the window from {start} to {stop} s with steps of {largest_step} s is not usable")
    planned = levels(figures)

    files = figures["files"]
    if files == 0:
        raise KickbackError("the bench wrote no file")
    if files != len(SIDES) * len(planned):
        raise KickbackError(f"the bench wrote {files:g} files for {len(planned)} levels of two sides")
    expected = {file_name(number, side) for number in range(1, len(planned) + 1) for side in SIDES}
    stray = sorted(path.name for path in folder.glob("kickback_*") if WAVEFORM.match(path.name)
                   and path.name not in expected)
    if stray:
        raise KickbackError(f"files that no level wrote: {', '.join(stray)}")

    found = []
    for number, level in enumerate(planned, 1):
        for side in SIDES:
            times, differential, common = read_disturbance(folder / file_name(number, side), start, stop,
                                                            largest_step)
            sign = 1 if side == "positive" else -1
            found.append(Peaks(sign * level, 1e3 * peak(times, differential, start, stop),
                               1e3 * peak(times, common, start, stop)))
    return found


def worst(peaks):
    """The peaks with the largest differential disturbance and those with the largest common-mode one."""
    if not peaks:
        raise KickbackError("there is no level to take the worst of")
    return max(peaks, key=lambda entry: entry.differential_mv), max(peaks, key=lambda entry: entry.common_mv)


def post(folder):
    """The bench's post step: read the run's log and files and print each level's peaks and the worst."""
    folder = Path(folder)
    try:
        text = (folder / "run.log").read_text()
    except OSError as error:
        raise KickbackError(f"cannot read the run's log: {error}") from None
    peaks = evaluate(text, folder)
    differential, common = worst(peaks)
    for entry in peaks:
        print(f"{figure_name('v_mv', entry.level_mv)} = {entry.differential_mv:.6g}")
        print(f"{figure_name('common_mv', entry.level_mv)} = {entry.common_mv:.6g}")
    print(f"v_mv = {differential.differential_mv:.6g}")
    print(f"common_mv = {common.common_mv:.6g}")
    print(f"worst_level_mv = {differential.level_mv:g}")
    print(f"common_level_mv = {common.level_mv:g}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m katrim.kickback",
                                     description="Peak disturbance at the comparator inputs in the kickback bench's "
                                                 "run folder, named by SIGNOFF_DIR.")
    parser.parse_args(arguments)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise KickbackError("SIGNOFF_DIR is not set, so there is no run to read")
        post(folder)
    except KickbackError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
