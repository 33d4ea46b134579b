"""Prints the offset shift per 0.1 V of input common mode from the mismatch of each feedback string: python3 sch/sda_feedback_cm.py NETLIST FOLDER"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
REFERENCE_MODEL = KIT / "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_high_po.model.spice"
SIMULATED_MODEL = KIT / "libs.tech/combined/continuous/models_global.spice"
LIBRARY = KIT / "libs.tech/combined/sky130.lib.spice"
GAIN = 4.00
STRINGS = {"IN": "rin", "G": "rg", "F": "rf"}

# the ota as an ideal amplifier: inputs held equal, outputs about vref
DECK = """cm term: sda_feedback with ideal virtual grounds
.lib {library} tt
.include {netlist}
vcommon common 0 0.4
xfeedback common common vinp vinn voutp voutn 0 sda_feedback
eoutp voutp vref vinp vinn 1e6
eoutn vref voutn vinp vinn 1e6
vref vref 0 0.8
.control
set num_threads=1
sens v(voutp,voutn)
print all > sens_0.4.txt
alter vcommon dc=0.6
sens v(voutp,voutn)
print all > sens_0.6.txt
.endc
.end
"""


class BadData(Exception):
    pass


def coefficient(path, name):
    match = re.search(rf"\b{re.escape(name)}\s*=\s*([-+0-9.eE]+)", Path(path).read_text())
    if not match:
        raise BadData(f"{path} gives no {name}")
    return float(match.group(1))


def segments(netlist):
    """{instance: (string, side, w, l)} of every res_high_po segment of the strings, dummies left out."""
    found = {}
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) < 5 or not fields[0].upper().startswith("X") or fields[4] != "sky130_fd_pr__res_high_po":
            continue
        sizes = dict(field.upper().split("=", 1) for field in fields[5:] if "=" in field)
        match = re.match(r"R(IN|F|G)([NP])", fields[0][1:].upper())
        if not match:
            if fields[1] == fields[2]:
                continue
            raise BadData(f"{fields[0]} belongs to no string")
        found[fields[0].lower()] = (STRINGS[match.group(1)], match.group(2), float(sizes["W"]), float(sizes["L"]))
    if not {string for string, *_ in found.values()} == set(STRINGS.values()):
        raise BadData(f"{netlist} lacks a string: {sorted(found)[:4]}")
    return found


def sensitivities(path):
    """{(instance, part): output change per unit relative change} from ngspice's sens listing."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"r\.xfeedback\.(x\w+)\.(rbody|rhead)_scale\s*=\s*(\S+)$", line.strip())
        if match:
            found[(match.group(1), match.group(2))] = float(match.group(3))
    if not found:
        raise BadData(f"{path} holds no resistor sensitivity")
    return found


def reference_sigmas(w, l, body, head):
    """relative 1-sigma mismatch of body and head of a segment, kit reference model"""
    contacts = max(math.floor(0.5 + (w - 0.33) / 0.36), 1)
    return body / math.sqrt(w * l), head / math.sqrt((w + 0.525) * contacts)


def simulated_sigmas(w, l, body, head):
    """relative 1-sigma mismatch of body and head of a segment, models that the benches simulate"""
    return body / math.sqrt(w * l), head / math.sqrt(w)


def terms(found, low, high, sigmas):
    """{string: 1-sigma input-referred offset shift per 0.1 V}; low and high are the sensitivities at 0.4 and 0.6 V"""
    variance = {string: 0.0 for string in STRINGS.values()}
    for instance, (string, side, w, l) in found.items():
        for part, sigma in zip(("rbody", "rhead"), sigmas(w, l)):
            if (instance, part) not in low or (instance, part) not in high:
                raise BadData(f"no sensitivity of {instance} {part}")
            shift = (high[(instance, part)] - low[(instance, part)]) / 2 / GAIN
            variance[string] += (shift * sigma) ** 2
    return {string: math.sqrt(value) for string, value in variance.items()}


def main(arguments):
    if len(arguments) != 2:
        sys.exit(__doc__)
    netlist, folder = Path(arguments[0]).resolve(), Path(arguments[1])
    found = segments(netlist)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cm_term.sp").write_text(DECK.format(library=LIBRARY, netlist=netlist))
    run = subprocess.run(["ngspice", "-b", "cm_term.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "cm_term.log").write_text(run.stdout + run.stderr)
    if run.returncode or re.search(r"^Error|singular matrix", run.stdout + run.stderr, re.M):
        raise BadData(f"ngspice failed, see {folder / 'cm_term.log'}")
    low, high = sensitivities(folder / "sens_0.4.txt"), sensitivities(folder / "sens_0.6.txt")

    models = {
        "kit reference": lambda w, l: reference_sigmas(w, l, coefficient(REFERENCE_MODEL, "body_pelgrom"),
                                                       coefficient(REFERENCE_MODEL, "head_pelgrom")),
        "simulated": lambda w, l: simulated_sigmas(w, l, coefficient(SIMULATED_MODEL, "sw_mm_sky130_fd_pr__res_high_po"),
                                                   coefficient(SIMULATED_MODEL, "sw_mm_sky130_fd_pr__res_generic_po_head")),
    }
    results = {name: terms(found, low, high, sigmas) for name, sigmas in models.items()}
    print("| string | segments a side | w (um) | l (um) | area a side (um2) | "
          + " | ".join(f"{name}, 1 sigma (uV per 0.1 V)" for name in models) + " |")
    print("|---|---|---|---|---|" + "---|" * len(models))
    for string in STRINGS.values():
        parts = [item for item in found.values() if item[0] == string and item[1] == "N"]
        sizes = sorted({(w, l) for _, _, w, l in parts})
        area = sum(w * l for _, _, w, l in parts)
        print(f"| {string} | {len(parts)} | {' '.join(f'{w:g}' for w, _ in sizes)} | {' '.join(f'{l:g}' for _, l in sizes)} "
              f"| {area:.0f} | " + " | ".join(f"{results[name][string] * 1e6:.1f}" for name in models) + " |")
    for name in models:
        total = math.sqrt(sum(value ** 2 for value in results[name].values())) * 1e6
        print(f"cm_term_{name.replace(' ', '_')}_uv = {total:.2f}")
        print(f"cm_term_{name.replace(' ', '_')}_3sigma_uv = {3 * total:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BadData, OSError, KeyError, ValueError) as error:
        sys.exit(f"cm term: {error}")
