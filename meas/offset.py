"""Offset after calibration and with the code held after drift, from the cal bench: python3 -m meas.offset cal.txt --held held.txt --latest-done T --log run.log"""
import argparse
import sys

from .table import BadData, locate, read

COLUMNS = ["done", "untrimmed", "middle", "code"]
HELD_COLUMNS = ["dt", "dv", "cm", "temperature", "supply", "difference"]
# undrifted, the held code must give back the calibration's offset at its own common mode
REPRODUCED_UV = 20.0
# ngspice 45 prints this on stderr when .op fails and it falls back to a transient operating point
FALLBACK = "Transient op started"
MARKER = "operating point "


def undrifted(held):
    """The first three held-code runs, undrifted at the calibration common mode, 0.4 V and 0.6 V."""
    runs = list(zip(held["dt"], held["dv"], held["cm"], held["temperature"], held["supply"], held["difference"]))
    first = runs[:3]
    if len(first) < 3 or any(run[:2] != (0.0, 0.0) for run in first) or [run[2] for run in first[1:]] != [0.4, 0.6]:
        raise BadData("the first three held-code runs are not undrifted at the calibration, 0.4 V and 0.6 V common modes")
    return runs, first


def offsets(table, held, latest_done):
    """(worst trimmed offset over the three common modes, untrimmed offset) in uV, input-referred, from differential
    outputs in V: the calibration common mode from the transient, 0.4 and 0.6 V from the undrifted held code."""
    values = {column: table[column][0] for column in COLUMNS}
    if values["done"] > latest_done:
        raise BadData(f"done rose at {values['done']:.4g} s, after the offset window had begun")
    _, first = undrifted(held)
    moved = abs(first[0][5] - values["middle"]) / 4 * 1e6
    if moved > REPRODUCED_UV:
        raise BadData(f"at {first[0][2]:g} V the held code moves the offset by {moved:.4g} uV without drift")
    trimmed = [abs(value) / 4 * 1e6 for value in (values["middle"], first[1][5], first[2][5])]
    return max(trimmed), abs(values["untrimmed"]) / 4 * 1e6


def held_offset(held):
    """Worst input offset in uV with the code held after drift.

    Every run must have run at the first run's temperature and supply moved by its dt and dv.
    """
    runs, first = undrifted(held)
    temperature, supply = first[0][3:5]
    for dt, dv, cm, ran_temperature, ran_supply, difference in runs:
        if abs(ran_temperature - temperature - dt) > 0.01 or abs(ran_supply - supply - dv) > 1e-3:
            raise BadData(f"the run for {dt:g} K and {dv:g} V ran at {ran_temperature:g} C and {ran_supply:g} V,"
                          f" from {temperature:g} C and {supply:g} V")
    drifted = [abs(run[5]) / 4 * 1e6 for run in runs[3:] if run[0] != 0]
    if not drifted:
        raise BadData("no held-code run after a temperature change")
    return max(drifted)


def fallbacks(text):
    """(every operating point, those that needed ngspice's transient fallback), each named by the line
    that the deck echoes before it; the log before the first such line is not read."""
    points, fell = [], []
    for line in text.splitlines():
        if line.startswith(MARKER):
            points.append(line[len(MARKER):].strip())
        elif FALLBACK in line and points:
            fell.append(points[-1])
    return points, fell


def check_operating_points(name, count):
    """Fails unless the log holds count marked operating points, none through the transient fallback."""
    path = locate(name)
    if not path.is_file():
        raise BadData(f"{path} is missing")
    points, fell = fallbacks(path.read_text(errors="replace"))
    if len(points) != count:
        raise BadData(f"{path} marks {len(points)} operating points, not {count}")
    if fell:
        raise BadData(f"the operating point at {', '.join(fell)} converged only through ngspice's transient fallback")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="meas.offset")
    parser.add_argument("file")
    parser.add_argument("--held", required=True)
    parser.add_argument("--latest-done", type=float, required=True)
    parser.add_argument("--log", required=True, help="ngspice's log, with a marked line before each held-code point")
    options = parser.parse_args(arguments)
    try:
        table = read(options.file, COLUMNS)
        held_runs = read(options.held, HELD_COLUMNS)
        check_operating_points(options.log, len(held_runs["dt"]))
        trimmed, untrimmed = offsets(table, held_runs, options.latest_done)
        held = held_offset(held_runs)
    except BadData as error:
        sys.exit(f"meas.offset: {error}")
    print(f"code = {table['code'][0]:g}")
    print(f"offset_uv = {trimmed:.5g}")
    print(f"untrimmed_offset_uv = {untrimmed:.5g}")
    print(f"held_offset_uv = {held:.5g}")


if __name__ == "__main__":
    main()
