import argparse
import math
import sys

from .table import BadData, read


def conversion_db(common, difference):
    """Output common mode over the differential input that causes it, in dB."""
    if abs(difference) == 0:
        raise BadData("the differential input is zero")
    if abs(common) == 0:
        raise BadData("the output common mode is exactly zero, which no mismatched circuit gives")
    return 20 * math.log10(abs(common) / abs(difference))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="meas.conversion")
    parser.add_argument("file")
    options = parser.parse_args(arguments)
    try:
        table = read(options.file, ["frequency", "cm_re", "cm_im", "dm_re", "dm_im"])
        if len(table["frequency"]) != 1:
            raise BadData("the file must hold one frequency")
        value = conversion_db(complex(table["cm_re"][0], table["cm_im"][0]), complex(table["dm_re"][0], table["dm_im"][0]))
    except BadData as error:
        sys.exit(f"meas.conversion: {error}")
    print(f"conversion_db = {value:.4f}")


if __name__ == "__main__":
    main()
