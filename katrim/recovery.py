import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from katrim import spice

LOWER_END = 5e-8
UPPER_END = 1e-2
SEARCH_STEPS = 14
WIDTH = math.log(UPPER_END / LOWER_END) / 2 ** SEARCH_STEPS
HALF_PERIOD = 1e-9
FULL_SCALE = 0.2
MILLIVOLT = 1e-3
SENSES = {"positive": 1, "negative": -1}
FIGURES = ("vod_positive_uv", "vod_negative_uv", "vod_uv", "memory_positive_uv", "memory_negative_uv", "memory_uv",
           "t_full_positive_ps", "t_full_negative_ps", "t_full_ps", "t_small_positive_ps", "t_small_negative_ps",
           "t_small_ps")

# The deck prints six significant digits. Values that it printed from equal numbers agree within PRINTED, and a
# printed value lies within ROUNDING of the number the deck judged.
PRINTED = 2e-5
ROUNDING = 5e-6

VALUE = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NUMBER = rf"({VALUE})"
CROSSING = rf"(none|{VALUE})"
TRIAL = re.compile(rf"^trial (half|memory|timing) (positive|negative) (\d+) before {NUMBER} overdrive {NUMBER} "
                   rf"edge {NUMBER} held {NUMBER} outp {CROSSING} outn {CROSSING} end {NUMBER} verdict ([01])$")


class RecoveryError(RuntimeError):
    """The recovery bench's trials are missing, garbled or inconsistent, so no figure is given."""


@dataclass(frozen=True)
class Trial:
    search: str
    sense: int
    index: int
    before: float
    overdrive: float
    edge: float
    held: float
    outp: float | None
    outn: float | None
    end: float
    verdict_printed: int

    @property
    def name(self):
        word = "positive" if self.sense > 0 else "negative"
        return f"trial {self.index} ({self.search}, {word}, {1e6 * self.overdrive:.6g} uV)"

    def later(self):
        """The later of the two outputs' crossings after the edge, or None when an output did not cross."""
        if self.outp is None or self.outn is None:
            return None
        return max(self.outp, self.outn)

    def judge(self, criterion, half):
        """Whether the trial passes the criterion by its printed values, or None where a value lies within its
        printing's rounding of the bound that decides it. Half period: both outputs crossed, the later within
        half a period of the edge, and the outputs end apart with the sense of the overdrive. Memory: the last
        of these alone. Timing: both crossed and the sense is right, at any time."""
        apart = self.sense * self.end - half
        right = None if abs(apart) <= ROUNDING * abs(self.end) else apart > 0
        later = self.later()
        if criterion == "memory":
            return right
        if later is None or right is False:
            return False
        if criterion == "timing":
            return right
        delay = later - self.edge - HALF_PERIOD
        timely = None if abs(delay) <= ROUNDING * (abs(later) + abs(self.edge)) else delay < 0
        if timely is False:
            return False
        return None if right is None or timely is None else True

    def verdict(self, criterion, half):
        """The trial's own judgement, or the deck's for its own search where the printed values leave it open."""
        own = self.judge(criterion, half)
        if own is None and criterion == self.search:
            return bool(self.verdict_printed)
        return own


def crossing(text):
    return None if text == "none" else float(text)


def read_trials(text):
    """Every trial line of the log in order. A line that starts like a trial and does not parse fails."""
    trials = []
    for line in text.splitlines():
        if not re.match(r"\s*trial\b", line):
            continue
        match = TRIAL.match(line.strip())
        if not match:
            raise RecoveryError(f"garbled trial line: {line.strip()!r}")
        search, sense, index, before, overdrive, edge, held, outp, outn, end, verdict = match.groups()
        trial = Trial(search, SENSES[sense], int(index), float(before), float(overdrive), float(edge), float(held),
                      crossing(outp), crossing(outn), float(end), int(verdict))
        numbers = [trial.before, trial.overdrive, trial.edge, trial.held, trial.end]
        numbers += [value for value in (trial.outp, trial.outn) if value is not None]
        if not all(math.isfinite(value) for value in numbers):
            raise RecoveryError(f"trial line with a value that is not finite: {line.strip()!r}")
        trials.append(trial)
    return trials


def close(first, second):
    return abs(first - second) <= PRINTED * max(abs(first), abs(second))


def check_trial(trial, half):
    """A trial's first cycle held the outputs apart with the sign of its input, its input is what its search
    applies, and the deck's verdict agrees with the criterion of its search."""
    if trial.overdrive <= 0:
        raise RecoveryError(f"{trial.name} has an overdrive that is not positive")
    if trial.before * trial.sense >= 0:
        raise RecoveryError(f"{trial.name} follows a cycle of the same sign")
    sizes = (FULL_SCALE, MILLIVOLT) if trial.search == "timing" else (FULL_SCALE,)
    if not any(close(abs(trial.before), size) for size in sizes):
        raise RecoveryError(f"{trial.name} follows a cycle of {trial.before:g} V, which its search does not apply")
    if trial.search == "timing" and not close(trial.overdrive, MILLIVOLT):
        raise RecoveryError(f"{trial.name} is timed at {trial.overdrive:g} V, not at 1 mV")
    if trial.search != "timing" and not LOWER_END * (1 - PRINTED) <= trial.overdrive <= UPPER_END * (1 + PRINTED):
        raise RecoveryError(f"{trial.name} lies outside the search's ends")
    if math.copysign(1, trial.before) * trial.held <= half:
        raise RecoveryError(f"the outputs were not held apart with the sign of the first cycle at the second edge in "
                            f"{trial.name}, {trial.held:g} V")
    own = trial.judge(trial.search, half)
    if own is False and trial.verdict_printed:
        if trial.later() is None:
            missing = "outp" if trial.outp is None else "outn"
            raise RecoveryError(f"{trial.name} has no crossing of {missing}, but the deck judged it passed")
        raise RecoveryError(f"{trial.name} fails the {trial.search} criterion, but the deck judged it passed")
    if own is True and not trial.verdict_printed:
        raise RecoveryError(f"{trial.name} passes the {trial.search} criterion, but the deck judged it failed")
    if trial.judge("memory", half) and trial.later() is None:
        missing = "outp" if trial.outp is None else "outn"
        raise RecoveryError(f"{trial.name} ends with the sense of its overdrive, but {missing} did not cross")


def smallest_passing(trials, criterion, half, label):
    """The smallest overdrive that passes the criterion among the searches' trials of one sense, and whether
    it is the search's lower end. The upper end must pass, no trial may pass below a failing one, and unless
    the lower end passed, a failing trial must lie within the search's resolution below it."""
    if not trials:
        raise RecoveryError(f"no search trial for {label}")
    verdicts = [(trial.overdrive, trial.verdict(criterion, half)) for trial in trials]
    passing = [overdrive for overdrive, verdict in verdicts if verdict is True]
    failing = [overdrive for overdrive, verdict in verdicts if verdict is False]
    upper = [verdict for overdrive, verdict in verdicts if close(overdrive, UPPER_END)]
    if not upper:
        raise RecoveryError(f"the search for {label} has no trial at its upper end, {UPPER_END:g} V")
    if not all(upper):
        raise RecoveryError(f"the search for {label} fails at its upper end, {UPPER_END:g} V")
    least = min(passing)
    if failing and max(failing) > least:
        raise RecoveryError(f"the trials for {label} are not monotonic: {1e6 * least:.6g} uV passes and "
                            f"{1e6 * max(failing):.6g} uV fails")
    if close(least, LOWER_END):
        return LOWER_END, True
    below = [value for value in failing if value < least]
    if not below or math.log(least / max(below)) > WIDTH * (1 + PRINTED) + 2 * PRINTED:
        raise RecoveryError(f"the search for {label} stops at {1e6 * least:.6g} uV without a failing trial within "
                            f"its resolution below it")
    return least, False


def decision_time(trials, sense, before, half, label):
    found = [trial for trial in trials if trial.search == "timing" and trial.sense == sense
             and close(abs(trial.before), before)]
    if len(found) != 1:
        raise RecoveryError(f"{len(found)} timing trials for {label}, where one is needed")
    trial = found[0]
    if not trial.verdict("timing", half):
        raise RecoveryError(f"{trial.name} is not decided with both outputs crossing in the sense of the overdrive")
    return trial.later() - trial.edge


def evaluate(text):
    """Figures of one run of the recovery bench from its log, and notes on figures at the search's lower end."""
    try:
        figures = spice.parse(text, ("supply_v", "trials", "trip_uv"))
    except spice.SpiceError as error:
        raise RecoveryError(str(error)) from None
    half = figures["supply_v"] / 2
    count = figures["trials"]
    trials = read_trials(text)
    if [trial.index for trial in trials] != list(range(1, len(trials) + 1)) or len(trials) != count:
        raise RecoveryError(f"the log holds {len(trials)} trial lines numbered "
                            f"{[trial.index for trial in trials]}, where the bench ran {count:g}")
    for trial in trials:
        check_trial(trial, half)

    out, notes = {}, []
    for criterion, prefix in (("half", "vod"), ("memory", "memory")):
        values = {}
        for word, sense in SENSES.items():
            name = f"{prefix}_{word}_uv"
            searched = [trial for trial in trials if trial.sense == sense and close(abs(trial.before), FULL_SCALE)]
            value, at_end = smallest_passing(searched, criterion, half, name)
            values[word] = 1e6 * value
            if at_end:
                notes.append(f"{name} passed at the search's lower end, so it is at or below "
                             f"{1e6 * LOWER_END:g} uV")
        out[f"{prefix}_positive_uv"] = values["positive"]
        out[f"{prefix}_negative_uv"] = values["negative"]
        out[f"{prefix}_uv"] = max(values.values())
    for size, prefix in ((FULL_SCALE, "t_full"), (MILLIVOLT, "t_small")):
        times = {word: 1e12 * decision_time(trials, sense, size, half, f"{prefix}_{word}_ps")
                 for word, sense in SENSES.items()}
        out[f"{prefix}_positive_ps"] = times["positive"]
        out[f"{prefix}_negative_ps"] = times["negative"]
        out[f"{prefix}_ps"] = max(times.values())
    return out, notes


def post(folder):
    """The bench's post step: read the run's log and print the figures."""
    try:
        text = (Path(folder) / "run.log").read_text()
    except OSError as error:
        raise RecoveryError(f"cannot read the run's log: {error}") from None
    out, notes = evaluate(text)
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(f"note: {note}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise RecoveryError("SIGNOFF_DIR is not set, so there is no run to read")
        post(folder)
    except RecoveryError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
