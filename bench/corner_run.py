"""Runs a deck at one corner of the locked limits file, on the kit's models loaded as signoff loads them (imported by the bench scripts)."""
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/sokdiagamp.limits.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
START = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


class RunError(Exception):
    pass


def corner(name, limits=LIMITS):
    """The corner's process, supply, temperature and passives, from the limits file."""
    with open(limits, "rb") as file:
        found = [entry for entry in tomllib.load(file).get("corner", []) if entry.get("name") == name]
    if len(found) != 1:
        raise RunError(f"{limits} gives no corner {name}")
    entry = dict(found[0])
    entry.setdefault("res", "typ")
    entry.setdefault("cap", "typ")
    return entry


def section(library, name):
    """The cards of one section of the kit's library, with whole paths and the sections that it calls written out."""
    text = Path(library).read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if match is None:
        raise RunError(f"{library} has no section {name}")
    lines = []
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            lines += section(Path(library).parent / words[1], words[2])
        elif line.startswith(".include "):
            lines.append(f".include {Path(library).parent / words[1]}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def header(entry):
    """Models of the corner's process with its passive corner swapped in, no mismatch, then seed, temperature and supply."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    text = "\n".join(section(library, entry["process"]))
    # the kit pairs its passive corners with typical transistors only
    if entry["res"] != "typ":
        text = text.replace("res_nom", f"res_{entry['res']}").replace("cap_nom", f"cap_{entry['cap']}")
        text = text.replace("res_typical__cap_typical", f"res_{entry['res']}__cap_{entry['cap']}")
    return text.split("\n") + [".option seed=1", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]


def flattened(path):
    """The deck's lines with its relative .include lines read in."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        if match and not match[1].startswith("/"):
            lines += flattened((Path(path).parent / match[1]).resolve())
        else:
            lines.append(line)
    return lines


def values(log):
    """Every 'name = number' line of a log."""
    return {name: float(value) for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", log)}


def failures(log):
    """Lines of a log that void a run: errors, and an operating point reached only through the transient fallback."""
    bad = [line.strip() for line in log.splitlines()
           if re.match(r"\s*(Error|ERROR|Fatal|error:)", line) or "Timestep too small" in line or "simulation(s) aborted" in line
           or "no such command" in line or "Undefined parameter" in line or "Unable to open" in line]
    if "Transient op started" in log:
        bad.append("an operating point converged only through the transient fallback")
    return bad


def run(deck, folder, corner_name):
    """Writes folder/run.sp (the deck's title, the corner's header, its body) and its log; returns the printed values."""
    entry = corner(corner_name)
    lines = flattened(deck)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    # the corner's parameters again at the end, since ngspice takes the last value of a parameter that a deck also sets
    last = [line for line in header(entry) if line.startswith(".param")]
    (folder / "run.sp").write_text("\n".join([lines[0], f"* at {corner_name}", *header(entry), *body, *last, ".end", ""]))
    (folder / ".spiceinit").write_text("\n".join(START) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = failures(log) + [f"ngspice exit code {done.returncode}"] * (done.returncode != 0)
    if bad:
        raise RunError(f"{folder / 'run.sp'} failed: {bad[0]}; see {folder / 'run.log'}")
    return values(done.stdout)
