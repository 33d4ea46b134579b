"""Steps of the trim DAC from the dac bench's sweep of every half code: python3 -m meas.dac dac.txt"""
import argparse
import sys

from .table import BadData, read

CODES = 512


def steps(halves, differential, total):
    """Figures of a sweep over half codes 0 to 1023 (code 0, 0.5, ... 511.5): a dict of the smallest whole-code step
    in LSB and its code, the smallest half-code step in LSB and its half code, the half-step cell's mean weight in
    LSB, the full scale in uA and the spread of the total current in ppm."""
    if halves != list(range(2 * CODES)):
        raise BadData("the file must hold codes 0 to 511.5 in half codes, in order")
    whole = differential[0::2]
    average = (whole[-1] - whole[0]) / (CODES - 1)
    if average <= 0:
        raise BadData("the differential current does not rise with the code")
    spread = (max(total) - min(total)) / (sum(total) / len(total))
    if spread > 1e-3:
        raise BadData(f"the total current moves by {spread * 1e6:.0f} ppm with the code, so a cell left saturation")
    smallest, where = min((whole[code] - whole[code - 1], code) for code in range(1, CODES))
    smallest_half, where_half = min((differential[half] - differential[half - 1], half) for half in range(1, 2 * CODES))
    half_weight = sum(differential[half + 1] - differential[half] for half in range(0, 2 * CODES, 2)) / CODES
    return {
        "min_step_lsb": smallest / average,
        "min_step_code": where,
        "min_half_step_lsb": smallest_half / average,
        "min_half_step_code": where_half / 2,
        "half_step_lsb": half_weight / average,
        "full_scale_ua": (whole[-1] - whole[0]) / 2 * 1e6,
        "total_spread_ppm": spread * 1e6,
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="meas.dac")
    parser.add_argument("file")
    options = parser.parse_args(arguments)
    try:
        table = read(options.file, ["code", "differential", "total"])
        figures = steps([round(2 * code) for code in table["code"]], table["differential"], table["total"])
    except BadData as error:
        sys.exit(f"meas.dac: {error}")
    for name in ("full_scale_ua", "min_step_code", "total_spread_ppm", "half_step_lsb", "min_half_step_code",
                 "min_half_step_lsb", "min_step_lsb"):
        print(f"{name} = {figures[name]:.5g}")


if __name__ == "__main__":
    main()
