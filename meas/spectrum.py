import argparse
import math
import sys

import numpy

from .table import BadData, read


def analyse(times, values, frequency, count=9):
    """Coherent spectrum of an evenly sampled record: peak-to-peak tone, harmonic levels, THD, SNR and noise density."""
    samples = len(values)
    if samples < 64:
        raise BadData(f"{samples} samples are too few for a spectrum")
    steps = numpy.diff(numpy.asarray(times))
    if steps.min() <= 0 or steps.max() > steps.min() * 1.001:
        raise BadData("the samples are not evenly spaced")
    rate = 1 / steps.mean()
    cycles = frequency * samples / rate
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        raise BadData(f"the record holds {cycles:.4f} periods, not a whole number")
    tone = round(cycles)
    power = numpy.abs(numpy.fft.rfft(numpy.asarray(values))) ** 2 * 2 / samples ** 2
    power[0] = 0
    if tone >= len(power) - 1 or power.argmax() != tone:
        raise BadData("the largest line is not the tone")

    def folded(order):
        line = (order * tone) % samples
        return min(line, samples - line)

    harmonic_lines = [folded(order) for order in range(2, count + 1)]
    noise = power.copy()
    noise[[tone, *harmonic_lines]] = 0
    signal = power[tone]
    levels = [10 * math.log10(max(power[line], 1e-300) / signal) for line in harmonic_lines]
    thd = 10 * math.log10(max(sum(power[line] for line in harmonic_lines), 1e-300) / signal)
    return {
        "tone_vpp": 2 * math.sqrt(2 * signal),
        "harmonics_dbc": levels,
        "thd_dbc": thd,
        "snr_db": 10 * math.log10(signal / noise.sum()),
        "noise_density": math.sqrt(noise.sum() / (rate / 2)),
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="meas.spectrum")
    parser.add_argument("file")
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--signal", default="differential")
    options = parser.parse_args(arguments)
    try:
        table = read(options.file, ["time", options.signal])
        result = analyse(table["time"], table[options.signal], options.frequency)
    except BadData as error:
        sys.exit(f"meas.spectrum: {error}")
    print(f"tone_vpp = {result['tone_vpp']:.6g}")
    print(f"thd_dbc = {result['thd_dbc']:.2f}")
    print(f"snr_db = {result['snr_db']:.2f}")
    print(f"noise_density_nv = {result['noise_density'] * 1e9:.4g}")


if __name__ == "__main__":
    main()
