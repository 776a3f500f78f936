import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

from katrim import trials
from katrim.spice import ROOT

SIZING_RESULT = ROOT / "katrim" / "sizing_result.toml"
RUNS = ROOT / "doc" / "trim_runs.json"
CODES = range(-trials.FULL_CODE, trials.FULL_CODE + 1)
FIRST_STEP = 0.6e-3
LEAST_WINDOW = 0.1e-3
SHARE = 64
WIDE = 20e-3
WIDE_RESOLUTION = 2e-6
SETTLE_CYCLES = 100
SETTLE_WINDOW = 1e-3
SETTLE_RESOLUTION = 2e-6
SETTLE_CODES = (trials.FULL_CODE, -trials.FULL_CODE)
SETTLE_AFTER = (1, 2, 3)
CHECK_SHARE = 16
LEAST_CHECK = 40e-6
TRIPS = "trim_trips.txt"


class TrimError(RuntimeError):
    """The trim transfer is incomplete or garbled, so no figure is given."""


def transfer_figures(trips):
    """Step, ranges and DNL of a transfer given as the trip point in volts at every signed code.

    A step is the move of the trip point from one code to the next higher one, so a transfer that turns back has a
    negative step, and its DNL, the step over the mean step less one, is below -1."""
    missing = [code for code in CODES if code not in trips]
    if missing:
        raise TrimError(f"the transfer lacks codes {', '.join(str(code) for code in missing[:8])}")
    extra = sorted(set(trips) - set(CODES))
    if extra:
        raise TrimError(f"the transfer holds codes outside the range: {extra[:8]}")
    for code in CODES:
        if not isinstance(trips[code], (int, float)) or not math.isfinite(trips[code]):
            raise TrimError(f"the trip point at code {code} is {trips[code]!r}")

    steps = {code: trips[code] - trips[code - 1] for code in CODES if code > -trials.FULL_CODE}
    mean = (trips[trials.FULL_CODE] - trips[-trials.FULL_CODE]) / (len(CODES) - 1)
    if mean <= 0:
        raise TrimError(f"the mean step is {1e3 * mean:.4g} mV: the trim does not move the trip point upward")
    dnl = {code: step / mean - 1 for code, step in steps.items()}
    largest = max(steps, key=lambda code: (steps[code], -code))
    least = min(steps, key=lambda code: (steps[code], code))
    worst = max(dnl, key=lambda code: (abs(dnl[code]), -code))
    return {
        "step_mv": 1e3 * steps[largest],
        "step_code": largest,
        "least_step_mv": 1e3 * steps[least],
        "least_step_code": least,
        "mean_step_mv": 1e3 * mean,
        "dnl_lsb": abs(dnl[worst]),
        "dnl_code": worst,
        "range_pos_mv": 1e3 * (trips[trials.FULL_CODE] - trips[0]),
        "range_neg_mv": 1e3 * (trips[0] - trips[-trials.FULL_CODE]),
        "vos_mv": 1e3 * trips[0],
    }


def range_goals(corner, result=SIZING_RESULT):
    """The sizing report's least ranges at a corner, in mV, positive then negative."""
    try:
        goals = tomllib.loads(Path(result).read_text())["goals"][corner]
        return float(goals["range_positive_mv_min"]), float(goals["range_negative_mv_min"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise TrimError(f"no range goals for corner {corner} in {result}: {error!r}") from None


def ratios(figures, corner, result=SIZING_RESULT):
    """Each range over the sizing report's least range at the corner, so one bound of 1 serves every corner."""
    positive, negative = range_goals(corner, result)
    if positive <= 0 or negative <= 0:
        raise TrimError(f"the range goals at {corner} are not positive")
    return {"range_pos_ratio": figures["range_pos_mv"] / positive,
            "range_neg_ratio": figures["range_neg_mv"] / negative}


def transfer(decide, first_step=FIRST_STEP):
    """Trip point at every signed code, and the codes whose first search was found wrong and searched again.

    Code zero is searched over a wide window, and each further code from a window of two steps beside the
    previous code's trip point, the step being the last one measured. Each result is then tried a sixteenth of the
    window to either side. A single decision of the wrong sense, which the harness gives now and then even a quarter
    of a step from the trip point, leaves a result that fails this check, and the code is searched again over a
    window three times as wide with both ends tried."""
    trips = {0: trials.trip_point(lambda difference: decide(difference, 0), -WIDE, WIDE, WIDE_RESOLUTION)}
    trials.confirm(lambda difference: decide(difference, 0), trips[0])
    searched_again = []
    for direction in (1, -1):
        previous, step = trips[0], first_step
        for magnitude in range(1, trials.FULL_CODE + 1):
            code = direction * magnitude

            def at_code(difference):
                return decide(difference, code)

            window = max(2 * step, LEAST_WINDOW)
            low, high = (previous, previous + window) if direction > 0 else (previous - window, previous)
            trip = trials.trip_point(at_code, low, high, window / SHARE, presume=True)
            margin = max(window / CHECK_SHARE, LEAST_CHECK)
            if at_code(trip - margin) > 0 or at_code(trip + margin) < 0:
                searched_again.append(code)
                trip = trials.trip_point(at_code, low - window, high + window, window / SHARE)
            step = abs(trip - previous)
            trips[code], previous = trip, trip
    return trips, searched_again


def settle(comparator, trips):
    """Trip points at each full code after many cycles there, and in each of the first cycles after the code is
    set from the opposite full code (R2).

    A trial of the k-th cycle runs one cycle at the opposite full code, where every plate was left in the other
    state, then k - 1 cycles at the full code and decides on the next, all at the trial's input. All searches use
    the same window about the transfer's trip point."""
    found = {}
    for code in SETTLE_CODES:
        comparator.set_code(code)
        for index in range(SETTLE_CYCLES):
            comparator.cycle(trips[code] + (1e-3 if index % 2 == 0 else -1e-3))
        many = trials.trip_point(lambda difference: comparator.decide(difference, code),
                                 trips[code] - SETTLE_WINDOW, trips[code] + SETTLE_WINDOW, SETTLE_RESOLUTION)
        after = []
        for cycles in SETTLE_AFTER:
            def first_cycles(difference):
                comparator.set_code(-code)
                comparator.cycle(difference)
                comparator.set_code(code)
                for _ in range(cycles - 1):
                    comparator.cycle(difference)
                return comparator.decide(difference, code)

            after.append(trials.trip_point(first_cycles, many - SETTLE_WINDOW, many + SETTLE_WINDOW,
                                           SETTLE_RESOLUTION))
        found[code] = (many, tuple(after))
    return found


def settle_figures(found):
    """The largest move of a full code's trip point in its first cycles from where it settles, with its code and
    cycle."""
    if set(found) != set(SETTLE_CODES):
        raise TrimError(f"settling was measured at codes {sorted(found)}, not {sorted(SETTLE_CODES)}")
    moves = {}
    for code, (many, after) in found.items():
        if len(after) != len(SETTLE_AFTER):
            raise TrimError(f"settling at code {code} has {len(after)} cycles, not {len(SETTLE_AFTER)}")
        for cycles, trip in zip(SETTLE_AFTER, after):
            moves[(code, cycles)] = abs(trip - many)
    worst = max(moves, key=lambda key: (moves[key], key))
    return {"settle_mv": 1e3 * moves[worst], "settle_code": worst[0], "settle_cycle": worst[1]}


def write_trips(path, trips, found, repeat, searched_again=()):
    lines = [f"code {code} trip_mv {1e3 * trips[code]:.6f}" for code in CODES]
    for code, (many, after) in found.items():
        lines.append(f"settle {code} many_mv {1e3 * many:.6f} after_mv "
                     + " ".join(f"{1e3 * trip:.6f}" for trip in after))
    lines.append(f"repeat 0 trip_mv {1e3 * repeat:.6f}")
    lines.append("searched_again " + " ".join(str(code) for code in searched_again))
    Path(path).write_text("\n".join(lines) + "\n")


def read_trips(path):
    """The transfer, settling searches and repeated code-zero trip point of one run's trips file."""
    trips, found, repeat, searched_again = {}, {}, None, None
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        try:
            if len(fields) == 4 and fields[0] == "code" and fields[2] == "trip_mv":
                code = int(fields[1])
                if code in trips:
                    raise TrimError(f"{path}:{number}: code {code} given twice")
                trips[code] = 1e-3 * float(fields[3])
            elif len(fields) >= 6 and fields[0] == "settle" and fields[2] == "many_mv" and fields[4] == "after_mv":
                found[int(fields[1])] = (1e-3 * float(fields[3]), tuple(1e-3 * float(field) for field in fields[5:]))
            elif len(fields) == 4 and fields[0] == "repeat" and fields[2] == "trip_mv":
                repeat = 1e-3 * float(fields[3])
            elif fields and fields[0] == "searched_again" and searched_again is None:
                searched_again = [int(field) for field in fields[1:]]
            else:
                raise TrimError(f"{path}:{number}: cannot read {line!r}")
        except ValueError:
            raise TrimError(f"{path}:{number}: cannot read {line!r}") from None
    if repeat is None:
        raise TrimError(f"{path} holds no repeated trip point at code zero")
    if searched_again is None:
        raise TrimError(f"{path} holds no list of codes searched again")
    return trips, found, repeat, searched_again


def all_figures(trips, found, repeat, searched_again, corner, result=SIZING_RESULT):
    figures = transfer_figures(trips)
    figures.update(ratios(figures, corner, result))
    figures.update(settle_figures(found))
    figures["repeat_mv"] = 1e3 * abs(repeat - trips[0])
    figures["searched_again"] = len(searched_again)
    return figures


def report(figures):
    order = ("step_mv", "least_step_mv", "mean_step_mv", "dnl_lsb", "range_pos_mv", "range_neg_mv",
             "range_pos_ratio", "range_neg_ratio", "settle_mv", "repeat_mv", "vos_mv", "searched_again")
    lines = [f"{name} = {figures[name]:.6g}" for name in order]
    lines.append(f"codes: largest step at {figures['step_code']}, least at {figures['least_step_code']}, "
                 f"worst DNL at {figures['dnl_code']}, settling worst at {figures['settle_code']} in cycle "
                 f"{figures['settle_cycle']}")
    return "\n".join(lines)


def bench():
    folder, header, netlist, supply, corner = trials.environment()
    session, comparator = trials.open_harness("trim", folder, header, netlist, supply)
    try:
        trips, searched_again = transfer(comparator.decide)
        found = settle(comparator, trips)
        repeat = trials.trip_point(lambda difference: comparator.decide(difference, 0),
                                   trips[0] - SETTLE_WINDOW, trips[0] + SETTLE_WINDOW, WIDE_RESOLUTION)
    finally:
        session.close()
    write_trips(folder / TRIPS, trips, found, repeat, searched_again)
    figures = all_figures(trips, found, repeat, searched_again, corner)
    print(report(figures))
    print(f"trials: {len(comparator.trials)} decisions in {comparator.cycles} cycles")


def collect(folder, output=RUNS):
    """Each corner's transfer from a signoff sim folder of the trim bench, into the figures file of the manual."""
    runs = {}
    for corner_folder in sorted(Path(folder).iterdir()):
        path = corner_folder / TRIPS
        if not path.is_file():
            raise TrimError(f"{corner_folder} holds no {TRIPS}")
        trips, found, repeat, searched_again = read_trips(path)
        figures = all_figures(trips, found, repeat, searched_again, corner_folder.name)
        runs[corner_folder.name] = {"figures": figures,
                                    "trips_mv": {str(code): round(1e3 * trips[code], 6) for code in CODES}}
    if not runs:
        raise TrimError(f"{folder} holds no run")
    Path(output).write_text(json.dumps(runs, indent=1) + "\n")
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim transfer bench; with --collect, gather its runs")
    parser.add_argument("--collect", type=Path, help="the bench's folder of a signoff sim run")
    args = parser.parse_args(argv)
    try:
        if args.collect:
            runs = collect(args.collect)
            print(f"wrote {RUNS} with {', '.join(runs)}")
        else:
            bench()
    except (trials.TrialError, TrimError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
