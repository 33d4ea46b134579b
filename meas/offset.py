import argparse
import sys

from .table import BadData, read

COLUMNS = ["done", "untrimmed", "middle", "low", "high"]


def offsets(table, latest_done):
    """(worst trimmed offset, untrimmed offset) in uV, input-referred, from differential outputs in V."""
    values = {column: table[column][0] for column in COLUMNS}
    if values["done"] > latest_done:
        raise BadData(f"done rose at {values['done']:.4g} s, after the offset windows had begun")
    trimmed = [abs(values[column]) / 4 * 1e6 for column in ("middle", "low", "high")]
    return max(trimmed), abs(values["untrimmed"]) / 4 * 1e6


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="meas.offset")
    parser.add_argument("file")
    parser.add_argument("--latest-done", type=float, required=True)
    options = parser.parse_args(arguments)
    try:
        trimmed, untrimmed = offsets(read(options.file, COLUMNS), options.latest_done)
    except BadData as error:
        sys.exit(f"meas.offset: {error}")
    print(f"offset_uv = {trimmed:.5g}")
    print(f"untrimmed_offset_uv = {untrimmed:.5g}")


if __name__ == "__main__":
    main()
