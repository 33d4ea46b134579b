import argparse
import cmath
import math
import sys

from .table import BadData, read


def harmonics(times, values, frequency, start, periods, count):
    """Amplitudes of the fundamental and its harmonics over whole periods, by direct Fourier sums."""
    if periods < 1 or frequency <= 0:
        raise BadData("give at least one period of a positive frequency")
    span = periods / frequency
    window = [(time, value) for time, value in zip(times, values) if start <= time < start + span * (1 - 1e-9)]
    if len(window) < 8 * count * periods:
        raise BadData(f"{len(window)} samples in the window are too few for {count} harmonics")
    steps = {round(b[0] - a[0], 15) for a, b in zip(window, window[1:])}
    if min(steps) <= 0 or max(steps) > min(steps) * 1.001:
        raise BadData("the samples are not evenly spaced")

    # a record that starts late or stops early leaves part of the periods out
    step = min(steps)
    covered = (window[-1][0] - window[0][0] + step) * frequency
    if window[0][0] > start + step * 1.001 or abs(covered - periods) > 1.5 * step * frequency:
        raise BadData(f"the record covers {covered:.3g} of the {periods} periods from {start:.6g} s")
    amplitudes = []
    for order in range(1, count + 1):
        total = sum(value * cmath.exp(-2j * math.pi * order * frequency * (time - start)) for time, value in window)
        amplitudes.append(2 * abs(total) / len(window))
    return amplitudes


def thd_dbc(amplitudes):
    fundamental, rest = amplitudes[0], amplitudes[1:]
    if fundamental <= 0:
        raise BadData("there is no fundamental")
    return 20 * math.log10(math.sqrt(sum(value * value for value in rest)) / fundamental)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="meas.thd")
    parser.add_argument("file")
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--periods", type=int, required=True)
    parser.add_argument("--harmonics", type=int, default=9)
    parser.add_argument("--signal", default="output")
    options = parser.parse_args(arguments)
    try:
        table = read(options.file, ["time", options.signal])
        amplitudes = harmonics(table["time"], table[options.signal], options.frequency, options.start,
                               options.periods, options.harmonics)
        print(f"fundamental_vpp = {2 * amplitudes[0]:.6g}")
        print(f"thd_dbc = {thd_dbc(amplitudes):.4f}")
    except BadData as error:
        sys.exit(f"meas.thd: {error}")


if __name__ == "__main__":
    main()
