import sys

from katrim import calib, trials


def main():
    try:
        folder, header, netlist, supply, _ = trials.environment()
        session, comparator = trials.open_harness("offset", folder, header, netlist, supply)
        try:
            vos = calib.offset(comparator.decide)
        finally:
            session.close()
    except trials.TrialError as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        return 1
    print(f"vos_mv = {1e3 * vos:.6g}")
    print(f"trials: {len(comparator.trials)} decisions in {comparator.cycles} cycles")
    return 0


if __name__ == "__main__":
    sys.exit(main())
