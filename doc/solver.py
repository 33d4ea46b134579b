"""Runs the cal bench at every sample of two corners at its own solver settings, again with tighter tolerances
and with half the maximum step, and writes doc/solver.rst: python3 doc/solver.py [--jobs N] [--bench RUN/spec/cal | --reuse]"""
import argparse
import datetime
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/sokdiagamp.toml"
CORNERS = ["tt_1v80_27", "ss_1v62_m40"]
SAMPLES = 6
POST = ["python3", "-m", "meas.offset", "cal.txt", "--held", "held.txt", "--latest-done", "223.9e-6", "--log", "run.log"]
OPTIONS = re.compile(r"(?m)^\.options .*$")
TRAN = re.compile(r"(?m)^\.tran 100n (\S+) 0 1u$")
# each variant changes one thing of the bench's deck
VARIANTS = {
    "tighter": lambda deck: OPTIONS.sub(".options reltol=1e-6 abstol=1e-14 vntol=1e-8 chgtol=1e-17 klu", deck, count=1),
    "half step": lambda deck: TRAN.sub(r".tran 100n \1 0 0.5u", deck, count=1),
}
# where the tighter run stops before done or ends at another code, the charge and voltage tolerances alone are tightened
RETRY = ("tighter charge", lambda deck: OPTIONS.sub(".options reltol=1e-5 abstol=1e-14 vntol=1e-9 chgtol=1e-17 klu", deck, count=1))
FIGURES = re.compile(r"(?m)^(code|offset_uv) = (\S+)$")
ELAPSED = re.compile(r"(?m)^Total analysis time \(seconds\) = (\S+)$")
FALLBACK = "Transient op started"


def figures(folder):
    """(code, offset in uV or None, minutes or None) of one run folder of the cal bench.

    The code is the transient's. The offset comes from the held-code operating points, so it is None where any
    operating point of the run fell back to a transient one or the measure found no offset.
    """
    found = dict(FIGURES.findall((folder / "post.log").read_text()))
    log = (folder / "run.log").read_text(errors="replace")
    elapsed = ELAPSED.findall(log)
    lines = (folder / "cal.txt").read_text().split("\n")
    if lines[0].split() != ["done", "untrimmed", "middle", "code"] or len(lines[1].split()) != 4:
        raise RuntimeError(f"{folder} holds no code")
    # done_time keeps the deck's 1 where the transient stopped before done
    if float(lines[1].split()[0]) >= 1:
        return None, None, float(elapsed[-1]) / 60 if elapsed else None
    code = float(lines[1].split()[3])
    if "code" in found and float(found["code"]) != code:
        raise RuntimeError(f"{folder}: the measure's code differs from cal.txt's")
    offset = float(found["offset_uv"]) if "offset_uv" in found and FALLBACK not in log else None
    # a run stopped after its transient prints no analysis time
    return code, offset, float(elapsed[-1]) / 60 if elapsed else None


def variant(source, name, change):
    """Runs one sample's deck with one change, in a folder of its own, and its measure after it."""
    folder = ROOT / "build/solver" / name.replace(" ", "_") / source.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    deck = (source / "run.sp").read_text()
    changed = change(deck)
    if changed == deck:
        raise RuntimeError(f"the {name} variant changes nothing in {source / 'run.sp'}")
    (folder / "run.sp").write_text(changed)
    shutil.copy(source / "cells.spice", folder)
    shutil.copy(source.parent.parent.parent / "spice/.spiceinit", folder)
    environment = dict(os.environ, HOME=str(folder), SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        # line-buffered as in signoff's runs, so that the measure finds each fallback after its point's echo
        subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    with open(folder / "post.log", "w") as log:
        subprocess.run(POST, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    return figures(folder)


def main():
    parser = argparse.ArgumentParser(prog="doc/solver.py")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--report", type=Path, default=ROOT / "doc/solver.rst")
    # the cal folders of a signoff run of the same commit stand for the bench's own runs
    parser.add_argument("--bench", type=Path)
    # the record again from the folders of build/solver, without running anything
    parser.add_argument("--reuse", action="store_true")
    options = parser.parse_args()
    started = datetime.datetime.now(datetime.timezone.utc)
    if options.reuse:
        commands = list((ROOT / "build/solver").glob("*/bench/spec/cal/*/run.log.cmd"))
        if not commands:
            raise RuntimeError("build/solver holds no bench runs to reuse")
        started = datetime.datetime.fromtimestamp(min(path.stat().st_mtime for path in commands), datetime.timezone.utc)
    # the decks are those of the bench's runs, so the commit is theirs
    tree = options.bench.resolve() if options.bench else ROOT
    # reused runs are of the last commit that changed what their decks are built from
    revision = ["git", "log", "-1", "--format=%h", "--", "bench", "spice", "sch", "rtl", "meas", "signoff"]
    commit = subprocess.run(revision if options.reuse else ["git", "rev-parse", "--short", "HEAD"], cwd=tree,
                            capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *revision[5:]], cwd=tree,
                           capture_output=True, text=True).stdout.strip()
    deck = (ROOT / "bench/cal.sp").read_text()
    settings = OPTIONS.search(deck)[0] + ", " + TRAN.search(deck)[0] + ", " + " ".join(re.findall(r"(?m)^set xtrtol=\S+$", deck))

    def bench(corner):
        """The cal folder of the bench's own runs at one corner."""
        if options.bench:
            return options.bench.resolve()
        out = ROOT / "build/solver" / corner / "bench"
        if options.reuse:
            return out / "spec/cal"
        done = subprocess.run(["signoff", "sim", CONFIG, "cal", "--corner", corner, "--samples", str(SAMPLES),
                               "-j", str(SAMPLES), "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
        (out.parent / "bench.log").write_text(done.stdout + done.stderr)
        return out / "spec/cal"

    rows = {}
    with ThreadPoolExecutor(options.jobs) as pool:
        sources = []
        # both corners' bench runs at once
        cals = list(pool.map(bench, CORNERS))
        for corner, cal in zip(CORNERS, cals):
            for sample in range(1, SAMPLES + 1):
                source = cal / f"{corner}_sample_{sample}"
                rows[(corner, sample)] = {"bench": figures(source)}
                sources.append(((corner, sample), source))
        # the slowest variant first, so that the last runs are short
        if options.reuse:
            for name in VARIANTS:
                for key, source in sources:
                    rows[key][name] = figures(ROOT / "build/solver" / name.replace(" ", "_") / source.name)
        else:
            runs = [(key, name, pool.submit(variant, source, name, change))
                    for name, change in VARIANTS.items() for key, source in sources]
            for key, name, future in runs:
                rows[key][name] = future.result()
        for key, source in sources:
            if rows[key]["tighter"][0] != rows[key]["bench"][0]:
                rows[key][RETRY[0]] = (figures(ROOT / "build/solver" / RETRY[0].replace(" ", "_") / source.name) if options.reuse
                                       else variant(source, *RETRY))

    names = ["bench", *VARIANTS, RETRY[0]]
    shifted = [key for key in rows if len({result[0] for result in rows[key].values() if result[0] is not None}) > 1]
    moved = len(shifted)
    missing = [f"{corner} sample {sample}" for (corner, sample), row in rows.items()
               if all(row.get(name, (None,))[0] is None for name in ("tighter", RETRY[0]))]
    lines = ["Solver settings of the calibration", "==================================", "",
             f"Generated by doc/solver.py, run from {started:%Y-%m-%d %H:%M} UTC on commit {commit}"
             + (" with uncommitted changes" if dirty else "") + ", outside CI. "
             "Each sample of the cal bench at two corners (core from its schematic leaves) was calibrated at the bench's own "
             f"settings ({settings}), again with every tolerance tightened (reltol 1e-6, abstol 1e-14, vntol 1e-8, "
             "chgtol 1e-17) and again with the maximum step halved to 0.5 us. The figures are the final code and the offset "
             "row's figure (the worst of 0.4, 0.5 and 0.6 V input common mode), and the minutes of ngspice's analyses by its own "
             "clock, which counts elapsed time, "
             "with every core busy (the bench's own runs 12 at once on 8 cores, the others 8 at once). The offset comes from operating points with the code held, which run at the same "
             "settings as the transient; where any operating point of a run fell back to a transient one, its offset "
             "is not given ('fell back'), and only its code is compared. A run whose operating points took minutes each in "
             "that fallback was stopped once its transient had written the final code, so it has no time ('stopped'). "
             "Where the tighter run's transient stopped before done ('stopped early') or ended at another code, the same "
             "sample was run again with reltol 1e-5 and abstol 1e-14, vntol 1e-9 and chgtol 1e-17 (tighter charge); "
             "elsewhere that run was not made. Those runs were made after the others, beside other work, so their "
             "minutes are not comparable with the others'."
             + (f" The bench's own runs are those of {options.bench}, a signoff run with every core busy, so their"
                " minutes are not comparable with the others'." if options.bench else ""),
             "", f"The final code moved at {moved} of {len(rows)} samples"
             + (": " + ", ".join(f"{corner} sample {sample}" for corner, sample in shifted) if shifted else "") + "."
             + (f" No tighter run reached done at {', '.join(missing)}." if missing else ""), "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Sample"]
    lines += [f"     - {name.capitalize()}: code, offset (uV), minutes" for name in names]
    for (corner, sample), result in rows.items():
        lines += [f"   * - {corner}", f"     - {sample}"]
        for name in names:
            if name not in result:
                lines.append("     - not run")
                continue
            code, offset, minutes = result[name]
            figure = "no offset" if code is None else "fell back" if offset is None else f"{offset:.1f}"
            lines.append("     - " + ("stopped early" if code is None else f"{code:g}") + f", {figure}, "
                         + ("stopped" if minutes is None else f"{minutes:.1f}"))
    options.report.write_text("\n".join(lines) + "\n")
    print(f"doc/solver.py: wrote {options.report}; the code moved at {moved} of {len(rows)} samples")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError) as error:
        sys.exit(f"doc/solver.py: {error}")
