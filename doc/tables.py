"""Prints the README's tables from one whole signoff run (build/signoff/sokdiagamp by default).

results: every row of report.json with its limit, figure, worst corner and source (results-rst: the same
as a reStructuredText list-table for the datasheet). The benches simulate
the extracted core with the other blocks from their schematics, except those of SCHEMATIC_ROWS, which
build the core from its schematic leaves; a row without a figure has no bench yet.

faults: for each planted fault, the benches and corners that it reran with their minutes, counted as for cpu, and
the fault's whole time from its patch to its last file, with the build.

cpu: minutes of each bench at each corner. A run's time is from its first command file, written as
it starts, to the last file it wrote; every run is one single-threaded process, so with no more runs
than cores this is its CPU time. A bench's minutes at a corner are summed over its mismatch samples
and input common modes.
"""
import argparse
import json
import pathlib
import re
import sys

ITEM = re.compile(r"^(?P<figure>.+?) \((?P<limit>(?:at (?:least|most)|no limit)[^)]*)\) at (?P<where>[^;]+)")
STRETCH = re.compile(r"^stretch row (?P<name>\w+), (?P<verb>measured|met|missed)(?: on the [^:]+)?: (?P<rest>.*)$")
SCHEMATIC_ROWS = {"output_cm", "output_cm_input_range", "output_cm_input_range_3sigma", "output_cm_tail",
                  "output_cm_tail_3sigma", "summing_loop_margin",
                  "offset", "untrimmed_offset", "offset_held", "function_typical", "function", "power",
                  "trim_monotonic"}


# the sources are kept here by hand, beside the benches, and not read from the runs' netlists
OTHER_SOURCES = {"core_area": "layout", "model_agreement": "model and schematic", "model_trim_step": "model and schematic",
                 "logic_bench": "RTL and model", "logic_reset": "RTL", "flow_setup": "routed logic",
                 "flow_hold": "routed logic", "flow_violations": "routed logic"}


def source(name):
    if name in OTHER_SOURCES:
        return OTHER_SOURCES[name]
    return "schematic" if name in SCHEMATIC_ROWS else "extracted core"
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
            table.append((item["name"], match["limit"], match["figure"], match["where"], status, source(item["name"])))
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
            table.append((match["name"], figure["limit"], figure["figure"], figure["where"], f"stretch, {match['verb']}", source(match["name"])))
        match = NOT_MEASURED.match(note)
        if match:
            table.append((match["name"], "", "", "", f"stretch, not measured: {match['reason']}", ""))
    if not table:
        raise ValueError("the report has no spec rows")
    return table


def results_markdown(table):
    lines = ["| Row | Limit | Figure | Worst at | Status | Source |", "|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in table]
    return "\n".join(lines)


def results_rst(table):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [("Row", "Limit", "Figure", "Worst at", "Status", "Source"), *table]:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


SAMPLE = re.compile(r"(?:_(?:sample_\d+|vicm_[0-9.]+))+$")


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


def cpu_markdown(table):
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


def faults(run):
    """[(fault, {bench: {corner: (minutes, runs)}}, whole minutes)] from RUN/faults/NAME, each with its own nested run."""
    table = []
    for folder in sorted(path for path in (run / "faults").glob("*") if path.is_dir()):
        starts = [path.stat().st_mtime for path in folder.glob("*.log.cmd")]
        if not starts:
            raise ValueError(f"{folder}: no command file")
        files = [path for path in folder.rglob("*") if path.is_file()]
        whole = (max(path.stat().st_mtime for path in files) - min(starts)) / 60
        spec = folder / "run" / "spec"
        table.append((folder.name, minutes(spec) if spec.is_dir() else {}, whole))
    if not table:
        raise ValueError(f"{run}: no fault folders")
    return table


def faults_markdown(table):
    lines = ["| Fault | Reruns | CPU minutes of its benches | Whole minutes, with its build |", "|---|---|---|---|"]
    for name, benches, whole in table:
        reruns = "; ".join(f"{bench} at {', '.join(sorted(corners))}" for bench, corners in sorted(benches.items())) or "no bench"
        cpu = sum(total for corners in benches.values() for total, _ in corners.values())
        lines.append(f"| {name} | {reruns} | {cpu:.2f} | {whole:.2f} |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="doc/tables.py")
    parser.add_argument("table", choices=["results", "results-rst", "cpu", "faults"])
    parser.add_argument("run", nargs="?", default="build/signoff/sokdiagamp")
    options = parser.parse_args(arguments)
    run = pathlib.Path(options.run)
    try:
        if options.table in ("results", "results-rst"):
            with open(run / "report.json") as stream:
                table = rows(json.load(stream))
            print(results_markdown(table) if options.table == "results" else results_rst(table))
        elif options.table == "faults":
            print(faults_markdown(faults(run)))
        else:
            print(cpu_markdown(minutes(run / "spec")))
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"tables: {error}")


if __name__ == "__main__":
    main()
