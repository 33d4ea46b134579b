import argparse
import sys

from .table import BadData, read


def steps(codes, differential, total):
    """(smallest step in LSB, its code, full scale in uA, spread of the total current in ppm)."""
    if codes != list(range(512)):
        raise BadData("the file must hold codes 0 to 511 in order")
    average = (differential[511] - differential[0]) / 511
    if average <= 0:
        raise BadData("the differential current does not rise with the code")
    spread = (max(total) - min(total)) / (sum(total) / len(total))
    if spread > 1e-3:
        raise BadData(f"the total current moves by {spread * 1e6:.0f} ppm with the code, so a cell left saturation")
    smallest, where = min((differential[code] - differential[code - 1], code) for code in range(1, 512))
    return smallest / average, where, (differential[511] - differential[0]) / 2 * 1e6, spread * 1e6


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="meas.dac")
    parser.add_argument("file")
    options = parser.parse_args(arguments)
    try:
        table = read(options.file, ["code", "differential", "total"])
        smallest, where, full_scale, spread = steps([round(code) for code in table["code"]], table["differential"], table["total"])
    except BadData as error:
        sys.exit(f"meas.dac: {error}")
    print(f"full_scale_ua = {full_scale:.5g}")
    print(f"min_step_code = {where}")
    print(f"total_spread_ppm = {spread:.4g}")
    print(f"min_step_lsb = {smallest:.5g}")


if __name__ == "__main__":
    main()
