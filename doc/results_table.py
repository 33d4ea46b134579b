"""Prints the README's table of results from the report.json of one whole signoff run.

Every figure of this project so far is simulated from the schematic netlists; a row without a
figure has no bench yet.
"""
import argparse
import json
import re
import sys

ITEM = re.compile(r"^(?P<figure>.+?) \((?P<limit>(?:at (?:least|most)|no limit)[^)]*)\) at (?P<where>[^;]+)")
STRETCH = re.compile(r"^stretch row (?P<name>\w+), (?P<verb>measured|met|missed) on the schematic: (?P<rest>.*)$")
NOT_MEASURED = re.compile(r"^stretch row (?P<name>\w+), not measured: (?P<reason>.*)$")


def rows(report):
    spec = report["checks"]["spec"]
    table = []
    for item in spec["items"]:
        if item["name"].startswith("pending/"):
            continue
        match = ITEM.match(item["text"])
        if match:
            status = "met" if item["status"] == "pass" else "missed"
            table.append((item["name"], match["limit"], match["figure"], match["where"], status, "schematic"))
        elif item["status"] == "fail" and "there is no [[bench]]" in item["text"]:
            table.append((item["name"], "", "", "", "not built", ""))
        else:
            raise ValueError(f"row {item['name']}: cannot read {item['text']!r}")
    for note in spec["notes"]:
        match = STRETCH.match(note)
        if match:
            figure = ITEM.match(match["rest"])
            if not figure:
                raise ValueError(f"cannot read the stretch note {note!r}")
            table.append((match["name"], figure["limit"], figure["figure"], figure["where"], f"stretch, {match['verb']}", "schematic"))
        match = NOT_MEASURED.match(note)
        if match:
            table.append((match["name"], "", "", "", f"stretch, not measured: {match['reason']}", ""))
    if not table:
        raise ValueError("the report has no spec rows")
    return table


def markdown(table):
    lines = ["| Row | Limit | Figure | Worst at | Status | Source |", "|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in table]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="doc/results_table.py")
    parser.add_argument("report", nargs="?", default="build/signoff/sokdiagamp/report.json")
    options = parser.parse_args(arguments)
    try:
        with open(options.report) as stream:
            print(markdown(rows(json.load(stream))))
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"results_table: {error}")


if __name__ == "__main__":
    main()
