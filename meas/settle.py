import argparse
import sys

from .table import BadData, read

RECORD = ["time", "common", "difference", "reference", "enable"]
RUNS = ["stop", "expected"]
# least rise of the enable, V
LOGIC_SWING = 0.5


class NotSettled(BadData):
    """The signal ends outside its tolerance; bound is the time from the start to the record's end."""

    def __init__(self, message, bound):
        super().__init__(message)
        self.bound = bound


def settling_time(times, values, target, tolerance, start):
    """Time after start at which the signal enters target +- tolerance for good, interpolated between samples.

    target is one value or one a sample. NotSettled if the signal ends outside.
    """
    targets = target if isinstance(target, list) else [target] * len(values)
    if not len(times) == len(values) == len(targets) or len(times) < 2:
        raise BadData("the waveform is empty")
    if times[-1] <= start:
        raise BadData("the waveform ends before its start event")
    errors = [abs(value - aim) for value, aim in zip(values, targets)]
    if errors[-1] > tolerance:
        raise NotSettled(f"the signal ends at {values[-1]:.6g}, outside {targets[-1]:.6g} +- {tolerance:.3g}",
                         times[-1] - start)
    outside = [index for index, time in enumerate(times) if time >= start and errors[index] > tolerance]
    if not outside:
        return 0.0
    last = outside[-1]
    share = (errors[last] - tolerance) / (errors[last] - errors[last + 1])
    return times[last] + share * (times[last + 1] - times[last]) - start


def rising_edge(times, values):
    """Time at which a logic signal rises through half its final level, the only time that it crosses it."""
    final = values[-1]
    if final - min(values) < LOGIC_SWING:
        raise BadData("the enable does not end high")
    half = final / 2
    crossings = [index for index in range(1, len(values)) if (values[index - 1] < half) != (values[index] < half)]
    if len(crossings) != 1 or values[crossings[0]] < half:
        raise BadData(f"the enable crosses half its level {len(crossings)} times, not once rising")
    index = crossings[0]
    share = (half - values[index - 1]) / (values[index] - values[index - 1])
    return times[index - 1] + share * (times[index] - times[index - 1])


def run_settling(record, stop, expected, cm_tolerance, dm_tolerance, shortest):
    """(common-mode, differential) settling times after the enable's rising edge of one start-up run,
    and a note for each signal that has not settled.

    The common mode settles to the reference sample by sample, the difference to expected, and the
    record must reach the run's stop time and cover shortest after the enable. A signal still outside
    its tolerance at the end takes the whole record after the enable, a lower bound that is at least
    shortest.
    """
    times = record["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BadData("the times do not rise")
    if abs(times[-1] - stop) > stop * 1e-6:
        raise BadData(f"the record stops at {times[-1]:.6g} s, not at the run's stop time {stop:.6g} s")
    start = rising_edge(times, record["enable"])
    if times[-1] - start < shortest:
        raise BadData(f"the record covers {(times[-1] - start) * 1e6:.4g} us after the enable, "
                      f"less than {shortest * 1e6:.4g} us")
    settled, notes = [], []
    for name, values, target, tolerance in (("common mode", record["common"], record["reference"], cm_tolerance),
                                             ("difference", record["difference"], expected, dm_tolerance)):
        try:
            settled.append(settling_time(times, values, target, tolerance, start))
        except NotSettled as error:
            settled.append(error.bound)
            notes.append(f"{name} not settled by the record's end: {error}")
    return settled[0], settled[1], notes


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="meas.settle")
    parser.add_argument("files", nargs="+", help="one record a run, in the order of the runs table")
    parser.add_argument("--runs", required=True, help="the deck's table of each run's stop time and expected difference")
    parser.add_argument("--cm-tolerance", type=float, required=True)
    parser.add_argument("--dm-tolerance", type=float, required=True)
    parser.add_argument("--shortest", type=float, required=True,
                        help="time after the enable that every record must cover, longer than the row's limit")
    options = parser.parse_args(arguments)
    worst = 0
    try:
        runs = read(options.runs, RUNS)
        if len(runs["stop"]) != len(options.files):
            raise BadData(f"{options.runs} holds {len(runs['stop'])} runs for {len(options.files)} records")
        for name, stop, expected in zip(options.files, runs["stop"], runs["expected"]):
            try:
                common, difference, notes = run_settling(read(name, RECORD), stop, expected, options.cm_tolerance,
                                                         options.dm_tolerance, options.shortest)
            except BadData as error:
                raise BadData(f"{name}: {error}") from None
            for note in notes:
                print(f"{name}: {note}")
            print(f"settle_cm_us = {common * 1e6:.4g}")
            print(f"settle_dm_us = {difference * 1e6:.4g}")
            worst = max(worst, common, difference)
    except BadData as error:
        sys.exit(f"meas.settle: {error}")
    print(f"settle_us = {worst * 1e6:.4g}")


if __name__ == "__main__":
    main()
