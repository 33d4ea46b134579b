import os
import re
import subprocess
import sys
from pathlib import Path

from held_code import BITS

ROOT = Path.cwd()
FOLDER = Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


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


def simulate(name, body):
    deck = FOLDER / f"{name}.sp"
    deck.write_text("\n".join([f"{name} at {os.environ['SIGNOFF_CORNER']}", f".include {HEADER}", f".include {NETLIST}", *body, ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=FOLDER, capture_output=True, text=True)
    (FOLDER / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|Fatal)", done.stdout + done.stderr):
        sys.exit(f"noise: ngspice failed on {deck.name}; see {name}.log")
    return {name: float(value) for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})", done.stdout)}


def calibrate():
    body = flattened(ROOT / "bench/chip_schematic.inc") + [
        "vsupply vdd 0 {vdd}",
        "vsourcep sourcep 0 {vicm}",
        "vsourcen sourcen 0 {vicm}",
        "venable enable_source 0 pwl(0 0 5.2u 0 5.205u {vdd})",
        ".param vicm=0.5",
        ".save v(done) " + " ".join(f"v(xdut.xperiphery.{bit})" for bit in BITS),
        # klu only here, since it breaks .noise
        ".options reltol=1e-4 klu",
        ".tran 100n 232u 0 1u",
        ".meas tran done_time when v(done)=0.9 rise=1",
        *(f".meas tran {bit} find v(xdut.xperiphery.{bit}) at=231u" for bit in BITS),
    ]
    found = simulate("calibrate", body)
    if "done_time" not in found or any(bit not in found for bit in BITS):
        sys.exit("noise: the calibration did not finish, so there is no code")
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    weights = {bit: 16 if bit.startswith("therm") else 2 ** int(bit[3:]) for bit in BITS}
    return sum(weights[bit] * (found[bit] > half) for bit in BITS)


def noise(code):
    body = flattened(ROOT / "bench/amplifier.inc") + flattened(ROOT / "spice/sda_core.spice") + [
        f".param code={code} vicm=0.5",
        "xcore vdd 0 inp inn outp outn outp outn vref foldp foldn vbp vbpc vbnc vbn sda_core",
        "vsourcep sourcep 0 dc {vicm} ac 1",
        "vsourcen sourcen 0 dc {vicm}",
        "rsourcep sourcep inp 200",
        "rsourcen sourcen inn 200",
        ".noise v(outp,outn) vsourcep lin 1 10k 10k",
        ".control",
        "run",
        "setplot noise1",
        "let noise_nv = onoise_spectrum / 4 * 1e9",
        "print noise_nv",
        ".endc",
    ]
    return simulate("noise", body)["noise_nv"]


def main():
    code = calibrate()
    print(f"code = {code}")
    print(f"noise_nv = {noise(code):.5g}")


if __name__ == "__main__":
    main()
