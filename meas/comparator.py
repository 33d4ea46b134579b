import argparse
import math
import sys

from .table import BadData, read


def windowed_rms(frequencies, density, window):
    """RMS of a noise density (V^2/Hz) seen through a rectangular integration window of the given length."""
    if len(frequencies) < 3 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise BadData("the spectrum needs three or more rising frequencies")
    if window <= 0:
        raise BadData("the integration window must be positive")
    if any(value < 0 for value in density):
        raise BadData("a noise density is negative")

    def weighted(frequency, value):
        x = math.pi * frequency * window
        return value * (math.sin(x) / x) ** 2

    points = [weighted(frequency, value) for frequency, value in zip(frequencies, density)]
    area = sum((b - a) * (p + q) / 2 for a, b, p, q in zip(frequencies, frequencies[1:], points, points[1:]))
    return math.sqrt(area)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="meas.comparator")
    parser.add_argument("spectrum")
    parser.add_argument("values")
    options = parser.parse_args(arguments)
    try:
        spectrum = read(options.spectrum, ["frequency", "own", "lowpass"])
        values = {key: column[0] for key, column in read(options.values, ["window", "lsb_uv", "amplifier_uv"]).items()}
        if values["lsb_uv"] <= 0:
            raise BadData("the trim step must be positive")
        comparator = windowed_rms(spectrum["frequency"], spectrum["own"], values["window"]) * 1e6
        lowpass = windowed_rms(spectrum["frequency"], spectrum["lowpass"], values["window"]) * 1e6
    except BadData as error:
        sys.exit(f"meas.comparator: {error}")
    print(f"comp_noise_uv = {comparator:.4g}")
    print(f"lowpass_ktc_uv = {lowpass:.4g}")
    print(f"noise_per_step = {comparator / 4 / values['lsb_uv']:.4g}")
    print(f"decision_noise_per_step = {math.hypot(values['amplifier_uv'], comparator) / 4 / values['lsb_uv']:.4g}")


if __name__ == "__main__":
    main()
