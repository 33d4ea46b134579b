import argparse
import sys

from .table import BadData, read


def settling_time(times, values, target, tolerance, start):
    """Time after start at which the signal enters target +- tolerance for good; BadData if it never does."""
    if len(times) != len(values) or len(times) < 2:
        raise BadData("the waveform is empty")
    if times[-1] <= start:
        raise BadData("the waveform ends before its start event")
    if abs(values[-1] - target) > tolerance:
        raise BadData(f"the signal ends at {values[-1]:.6g}, outside {target:.6g} +- {tolerance:.3g}")
    last_outside = start
    for time, value in zip(times, values):
        if time >= start and abs(value - target) > tolerance:
            last_outside = time
    return last_outside - start


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="meas.settle")
    parser.add_argument("files", nargs="+")
    parser.add_argument("--starts", type=float, nargs="+", required=True, help="time of the release in each file")
    parser.add_argument("--cm-tolerance", type=float, required=True)
    parser.add_argument("--dm-tolerance", type=float, required=True)
    options = parser.parse_args(arguments)
    worst = 0
    try:
        if len(options.starts) != len(options.files):
            raise BadData("give one start time for each file")
        for name, start in zip(options.files, options.starts):
            table = read(name, ["time", "common", "difference"])
            times = table["time"]
            common = settling_time(times, table["common"], table["common"][-1], options.cm_tolerance, start)
            difference = settling_time(times, table["difference"], table["difference"][-1], options.dm_tolerance, start)
            print(f"settle_cm_us = {common * 1e6:.4g}")
            print(f"settle_dm_us = {difference * 1e6:.4g}")
            worst = max(worst, common, difference)
    except BadData as error:
        sys.exit(f"meas.settle: {error}")
    print(f"settle_us = {worst * 1e6:.4g}")


if __name__ == "__main__":
    main()
