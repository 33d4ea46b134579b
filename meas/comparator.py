"""Decision noise of the comparator path in trim steps: python3 -m meas.comparator comp.txt comp_values.txt"""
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
    parser.add_argument("spectrum", help="frequency, own and lowpass densities of the comparator and amplifier density at the lowpass output")
    parser.add_argument("values", help="integration window, input-referred trim step and kickback left before a decision")
    options = parser.parse_args(arguments)
    try:
        spectrum = read(options.spectrum, ["frequency", "own", "lowpass", "amplifier"])
        values = {key: column[0] for key, column in read(options.values, ["window", "lsb_uv", "kickback_uv"]).items()}
        if values["lsb_uv"] <= 0:
            raise BadData("the trim step must be positive")
        comparator, lowpass, amplifier = (windowed_rms(spectrum["frequency"], spectrum[name], values["window"]) * 1e6
                                          for name in ("own", "lowpass", "amplifier"))
    except BadData as error:
        sys.exit(f"meas.comparator: {error}")
    step = 4 * values["lsb_uv"]
    print(f"comp_noise_uv = {comparator:.4g}")
    print(f"lowpass_ktc_uv = {lowpass:.4g}")
    print(f"amplifier_noise_uv = {amplifier:.4g}")
    print(f"noise_per_step = {comparator / step:.4g}")
    print(f"decision_noise_per_step = {math.hypot(amplifier, comparator) / step:.4g}")
    print(f"kickback_offset_steps = {abs(values['kickback_uv']) / step:.4g}")


if __name__ == "__main__":
    main()
