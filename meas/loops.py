import argparse
import cmath
import math
import sys

from .table import BadData, read

COLUMNS = ["frequency", "vx_re", "vx_im", "vy_re", "vy_im", "ip_re", "ip_im"]


def return_ratio(vx, vy, ip):
    """Loop gain at a break point from two injections: vx and vy are the node voltages on the driving and
    the loading side with 1 V in the series probe; ip is the probe current, driving to loading side, with
    1 A injected into the driving side. The result is positive for negative feedback."""
    return -(vx + ip) / (vy + ip)


def margins(frequencies, loop):
    """(unity-gain frequency, phase margin in degrees, low-frequency loop gain) of a loop gain sweep."""
    if len(frequencies) < 3 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise BadData("the sweep needs three or more rising frequencies")
    phases, unwrapped = [math.degrees(cmath.phase(value)) for value in loop], []
    for phase in phases:
        if unwrapped:
            phase += 360 * round((unwrapped[-1] - phase) / 360)
        unwrapped.append(phase)
    if abs(unwrapped[0]) > 90:
        raise BadData(f"the loop phase is {unwrapped[0]:.0f} degrees at the lowest frequency: positive feedback")
    magnitudes = [abs(value) for value in loop]
    if magnitudes[0] <= 1:
        raise BadData(f"the loop gain is {magnitudes[0]:.3g} at the lowest frequency")
    for index in range(1, len(loop)):
        if magnitudes[index] <= 1:
            high, low = math.log(magnitudes[index - 1]), math.log(magnitudes[index])
            share = high / (high - low)
            frequency = math.exp(math.log(frequencies[index - 1]) + share * math.log(frequencies[index] / frequencies[index - 1]))
            phase = unwrapped[index - 1] + share * (unwrapped[index] - unwrapped[index - 1])
            return frequency, 180 + phase, magnitudes[0]
    raise BadData("the loop gain never falls to 1")


def sweep(name):
    table = read(name, COLUMNS)
    loop = [return_ratio(complex(a, b), complex(c, d), complex(e, f)) for a, b, c, d, e, f in
            zip(*(table[column] for column in COLUMNS[1:]))]
    return margins(table["frequency"], loop)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="meas.loops")
    parser.add_argument("differential")
    parser.add_argument("common")
    parser.add_argument("local", nargs="?", help="a local loop inside the common-mode loop, printed as local_*")
    options = parser.parse_args(arguments)
    try:
        dm_ugf, dm_pm, dm_gain = sweep(options.differential)
        cm_ugf, cm_pm, cm_gain = sweep(options.common)
        local = sweep(options.local) if options.local else None
    except BadData as error:
        sys.exit(f"meas.loops: {error}")
    print(f"dm_loop_gain = {dm_gain:.5g}")
    print(f"dm_ugf_mhz = {dm_ugf / 1e6:.5g}")
    print(f"dm_pm_deg = {dm_pm:.4g}")
    print(f"cm_loop_gain = {cm_gain:.5g}")
    print(f"cm_ugf_mhz = {cm_ugf / 1e6:.5g}")
    print(f"cm_pm_deg = {cm_pm:.4g}")
    print(f"ugf_ratio = {cm_ugf / dm_ugf:.4g}")
    if local:
        local_ugf, local_pm, local_gain = local
        print(f"local_loop_gain = {local_gain:.5g}")
        print(f"local_ugf_mhz = {local_ugf / 1e6:.5g}")
        print(f"local_pm_deg = {local_pm:.4g}")


if __name__ == "__main__":
    main()
