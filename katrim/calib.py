import sys

from katrim import trials

WINDOW = 16e-3
RESOLUTION = 4e-6
REACH = 60e-3


class CalibError(RuntimeError):
    """The calib bench's figures cannot be formed from what it measured."""


def offset(decide):
    """Trip point at code zero, searched over a window that widens until it holds it, and checked 1 mV either
    side."""
    trip = trials.trip_point(lambda difference: decide(difference, 0), -WINDOW, WINDOW, RESOLUTION)
    trials.confirm(lambda difference: decide(difference, 0), trip)
    return trip


def direction(vos):
    """Sign of the code that moves the trip point toward zero. A positive code raises it."""
    return -1 if vos >= 0 else 1


def cover(vos, trip_full):
    """Trim range in the direction of the offset less the offset's magnitude, both in volts.

    The range is how far the full code of the cancelling sign moves the trip point toward zero. A sample whose
    full-code trip point has crossed zero is covered, and cover is then the distance past zero."""
    for name, value in (("offset", vos), ("full-code trip point", trip_full)):
        if not isinstance(value, (int, float)) or value != value or abs(value) == float("inf"):
            raise CalibError(f"the {name} is {value!r}")
    sense = direction(vos)
    return sense * (trip_full - vos) - abs(vos)


def measure(decide):
    vos = offset(decide)
    sense = direction(vos)
    code = sense * trials.FULL_CODE
    low, high = sorted((vos, vos + sense * REACH))
    trip_full = trials.trip_point(lambda difference: decide(difference, code), low, high, RESOLUTION)
    return {"vos_mv": 1e3 * vos, "trip_full_mv": 1e3 * trip_full, "code_full": code,
            "range_mv": 1e3 * sense * (trip_full - vos), "cover_mv": 1e3 * cover(vos, trip_full)}


def main():
    try:
        folder, header, netlist, supply, _ = trials.environment()
        session, comparator = trials.open_harness("calib", folder, header, netlist, supply)
        try:
            figures = measure(comparator.decide)
        finally:
            session.close()
    except (trials.TrialError, CalibError) as error:
        print(f"calib bench failed: {error}", file=sys.stderr)
        return 1
    for name in ("vos_mv", "cover_mv", "range_mv", "trip_full_mv", "code_full"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"trials: {len(comparator.trials)} decisions in {comparator.cycles} cycles")
    return 0


if __name__ == "__main__":
    sys.exit(main())
