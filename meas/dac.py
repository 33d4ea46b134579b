"""Steps of the trim DAC and its half-step cell from the dac bench's sweeps: python3 -m meas.dac dac.txt dac_half.txt"""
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


def half_steps(differential, codes, raised):
    """(mean, smallest, largest) step of the half-step cell in LSB, from the whole-code sweep and the differential
    current with the cell on at some of its codes."""
    if len(codes) < 2 or len(codes) != len(raised) or len(set(codes)) != len(codes):
        raise BadData("the half-step sweep needs two or more distinct codes")
    if any(code not in range(512) for code in codes):
        raise BadData("a half-step code lies outside 0 to 511")
    average = (differential[511] - differential[0]) / 511
    cell = [(value - differential[code]) / average for code, value in zip(codes, raised)]
    return sum(cell) / len(cell), min(cell), max(cell)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="meas.dac")
    parser.add_argument("file")
    parser.add_argument("half_file")
    options = parser.parse_args(arguments)
    try:
        table = read(options.file, ["code", "differential", "total"])
        codes = [round(code) for code in table["code"]]
        smallest, where, full_scale, spread = steps(codes, table["differential"], table["total"])
        half = read(options.half_file, ["code", "differential"])
        mean, low, high = half_steps(table["differential"], [round(code) for code in half["code"]], half["differential"])
    except BadData as error:
        sys.exit(f"meas.dac: {error}")
    print(f"full_scale_ua = {full_scale:.5g}")
    print(f"min_step_code = {where}")
    print(f"total_spread_ppm = {spread:.4g}")
    print(f"half_step_lsb = {mean:.4g}")
    print(f"half_step_min_lsb = {low:.4g}")
    print(f"half_step_max_lsb = {high:.4g}")
    print(f"min_step_lsb = {smallest:.5g}")


if __name__ == "__main__":
    main()
