"""Resistance of each string of sda_feedback alone, from bench/feedback_strings.sp at one corner: python3 bench/feedback_strings.py CORNER [FOLDER]"""
import re
import sys
from pathlib import Path

import corner_run

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench/feedback_strings.sp"
NUMBER = corner_run.NUMBER
STRINGS = {"rin_n": "Rin, inp to vinn", "rin_p": "Rin, inn to vinp", "rf_n": "Rf, vinn to voutp", "rf_p": "Rf, vinp to voutn",
           "rg_n": "Rg, vinn to vss", "rg_p": "Rg, vinp to vss"}
ACROSS = (0.1, 0.3, 0.5)


def resistances(log):
    """{(string, volts across): kOhm}, with every string at every voltage, each positive and finite; stray currents near zero."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("string "):
            continue
        match = re.fullmatch(rf"string (\w+) across ({NUMBER}) kohm ({NUMBER})\s*", line)
        if match is None:
            raise ValueError(f"a string line is garbled: {line}")
        found[match[1], float(match[2])] = float(match[3])
    missing = [f"{name} at {across} V" for name in STRINGS for across in ACROSS if (name, across) not in found]
    if missing:
        raise ValueError(f"the log lacks {', '.join(missing)}")
    if any(not 0 < value < 1e6 for value in found.values()):
        raise ValueError("a string reads as open, shorted or reversed")
    strays = re.findall(rf"(?m)^stray across {NUMBER} amps ({NUMBER})\s*$", log)
    if len(strays) != len(ACROSS):
        raise ValueError("the log lacks the stray currents")
    # a port that reaches none of the driven strings must carry nothing, or a string ends elsewhere than assumed
    if max(float(value) for value in strays) > 1e-3 * min(ACROSS) / max(found.values()) / 1e3:
        raise ValueError("a port that no driven string reaches carries current")
    return found


def table(found, corner):
    lines = [f"| String | {' | '.join(f'{across:g} V across (kOhm)' for across in ACROSS)} |", "|---" * (len(ACROSS) + 1) + "|"]
    lines += [f"| {label} | {' | '.join(f'{found[name, across]:.2f}' for across in ACROSS)} |" for name, label in STRINGS.items()]
    return f"sda_feedback alone at {corner}, schematic\n\n" + "\n".join(lines)


def main(arguments):
    if len(arguments) not in (1, 2):
        sys.exit(__doc__)
    corner = arguments[0]
    folder = Path(arguments[1]) if len(arguments) == 2 else ROOT / "build/feedback-strings" / corner
    try:
        corner_run.run(DECK, folder, corner)
        found = resistances((folder / "run.log").read_text())
    except (corner_run.RunError, ValueError, OSError) as error:
        sys.exit(f"feedback_strings: {error}")
    print(f"Deck and log: {folder}/run.sp, run.log")
    print(table(found, corner))


if __name__ == "__main__":
    main(sys.argv[1:])
