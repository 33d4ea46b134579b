import argparse
import sys

from .offset import check_operating_points
from .table import BadData, read


def span(bottom, middle, top):
    """(span in mV, the smaller end, and the step in uV), input-referred, from differential outputs in V."""
    low, high = abs(middle - bottom) / 4 * 1e3, abs(top - middle) / 4 * 1e3
    if (middle - bottom) * (top - middle) <= 0:
        raise BadData("the output does not move the same way over both halves of the code")
    return min(low, high), (top - bottom) / 511 / 4 * 1e6


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="meas.trim")
    parser.add_argument("file")
    parser.add_argument("--log", required=True, help="ngspice's log, with a marked line before each of the three points")
    options = parser.parse_args(arguments)
    try:
        table = read(options.file, ["bottom", "middle", "top"])
        check_operating_points(options.log, 3)
        smaller, step = span(table["bottom"][0], table["middle"][0], table["top"][0])
    except BadData as error:
        sys.exit(f"meas.trim: {error}")
    print(f"span_mv = {smaller:.5g}")
    print(f"lsb_uv = {step:.5g}")


if __name__ == "__main__":
    main()
