import os
import re
import subprocess
import sys
from pathlib import Path

from held_code import BITS

ROOT = Path.cwd()
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def flattened(path):
    """The file with the project's own .include lines read in and $ROOT filled in, as signoff does for decks."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        if match and not match[1].startswith("/"):
            lines += flattened((path.parent / match[1]).resolve())
        else:
            lines.append(line)
    return lines


def defined(path):
    """Names, in lower case, of the subcircuits that a netlist and the files that it includes define."""
    text = Path(path).read_text()
    names = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    for included in re.findall(r"(?im)^\.include\s+\"?([^\"\s]+)\"?", text):
        if Path(included).is_file():
            names |= defined(included)
    return names


def without(lines, cells):
    """The lines less the .subckt blocks of the given cells, as signoff drops a plain deck's own copies of its cells."""
    kept, dropping = [], None
    for line in lines:
        words = line.split()
        if dropping is None and len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in cells:
            dropping = words[1].lower()
        elif dropping is None:
            kept.append(line)
        elif words and words[0].lower() == ".ends":
            dropping = None
    if dropping is not None:
        raise ValueError(f"the .subckt {dropping} has no .ends")
    return kept


def simulate(bench, name, body, operating_points=False):
    """Runs one deck on signoff's models and cells; returns every 'name = number' that it prints.

    The deck's own copies of the cells in signoff's netlist are left out. With operating_points, an
    operating point that converged only through ngspice's transient fallback fails the run.
    """
    deck = folder() / f"{name}.sp"
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        body = without(body, defined(netlist))
    except ValueError as error:
        sys.exit(f"{bench}: {error} in the deck {deck.name}")
    deck.write_text("\n".join([f"{name} at {os.environ['SIGNOFF_CORNER']}", f".include {header}", f".include {netlist}", *body, ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder(), capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder() / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|Fatal)", log):
        sys.exit(f"{bench}: ngspice failed on {deck.name}; see {name}.log")
    # ngspice keeps the first definition and goes on
    if re.search(r"(?i)redefinition of \.subckt", log):
        sys.exit(f"{bench}: {deck.name} defines a subcircuit twice; see {name}.log")
    if operating_points and "Transient op started" in log:
        sys.exit(f"{bench}: an operating point of {deck.name} converged only through ngspice's transient fallback; see {name}.log")
    return {key: float(value) for key, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})", done.stdout)}


def calibrate(bench):
    """Code found by one calibration of the whole circuit with the core from its schematic leaves."""
    body = flattened(ROOT / "bench/chip_schematic.inc") + [
        "vsupply vdd 0 {vdd}",
        "vsourcep sourcep 0 {vicm}",
        "vsourcen sourcen 0 {vicm}",
        "venable enable_source 0 pwl(0 0 5.2u 0 5.205u {vdd})",
        ".param vicm=0.5",
        ".save v(done) " + " ".join(f"v(xdut.xperiphery.{bit})" for bit in BITS),
        # the cal bench's solver settings; klu only here, since it breaks .noise
        ".options reltol=1e-5 klu",
        # batch mode runs the .tran once after this block, so the block must not run it too
        ".control",
        "set xtrtol=7",
        ".endc",
        ".tran 100n 232u 0 1u",
        ".meas tran done_time when v(done)=0.9 rise=1",
        *(f".meas tran {bit} find v(xdut.xperiphery.{bit}) at=231u" for bit in BITS),
    ]
    found = simulate(bench, "calibrate", body)
    if "done_time" not in found or any(bit not in found for bit in BITS):
        sys.exit(f"{bench}: the calibration did not finish, so there is no code")
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    return sum(weight(bit) * (found[bit] > half) for bit in BITS)


def weight(bit):
    """Codes of the trim DAC behind one bit."""
    if bit == "half":
        return 0.5
    return 16 if bit.startswith("therm") else 2 ** int(bit[3:])
