"""Prints the README's table of CPU minutes for each bench at each corner.

Reads the run folders of one whole signoff run (build/signoff/sokdiagamp by default). A run's time
is from its first command file, written as it starts, to the last file it wrote; every run is one
single-threaded process, so with no more runs than cores this is its CPU time. A bench's minutes
at a corner are summed over its mismatch samples and input common modes.
"""
import argparse
import pathlib
import re
import sys

SAMPLE = re.compile(r"_(?:sample_\d+|vicm_[0-9.]+)$")


def minutes(spec):
    """{bench: {corner: (cpu minutes, runs)}} from spec/BENCH/CORNER[_sample_N]/*.log."""
    table = {}
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        starts = [path.stat().st_mtime for path in folder.glob("*.log.cmd")]
        if not starts or not list(folder.glob("*.log")):
            raise ValueError(f"{folder}: no command file or log")
        seconds = max(path.stat().st_mtime for path in folder.iterdir()) - min(starts)
        corner = SAMPLE.sub("", folder.name)
        total, runs = table.setdefault(folder.parent.name, {}).get(corner, (0.0, 0))
        table[folder.parent.name][corner] = (total + seconds / 60, runs + 1)
    if not table:
        raise ValueError(f"{spec}: no bench folders")
    return table


def markdown(table):
    corners = sorted({corner for row in table.values() for corner in row})
    lines = ["| Bench | " + " | ".join(corners) + " | Total |", "|---" * (len(corners) + 2) + "|"]
    for bench in sorted(table):
        cells = []
        for corner in corners:
            total, runs = table[bench].get(corner, (None, 0))
            cells.append("" if total is None else f"{total:.2f}" + (f" ({runs} runs)" if runs > 1 else ""))
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {sum(t for t, _ in table[bench].values()):.2f} |")
    grand = sum(t for row in table.values() for t, _ in row.values())
    lines.append("| all | " + " | ".join("" for _ in corners) + f" | {grand:.1f} |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="doc/cpu_minutes.py")
    parser.add_argument("run", nargs="?", default="build/signoff/sokdiagamp")
    options = parser.parse_args(arguments)
    try:
        print(markdown(minutes(pathlib.Path(options.run) / "spec")))
    except (OSError, ValueError) as error:
        sys.exit(f"cpu_minutes: {error}")


if __name__ == "__main__":
    main()
