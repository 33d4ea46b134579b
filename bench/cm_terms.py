"""Mismatch terms of the output common mode, from bench/cm_terms.sp at one corner: python3 bench/cm_terms.py CORNER [FOLDER]"""
import math
import os
import re
import sys
from pathlib import Path

import corner_run

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench/cm_terms.sp"
NUMBER = corner_run.NUMBER
DEVICE = re.compile(rf"(?m)^device (\S+) transfer ({NUMBER}) width ({NUMBER}) length ({NUMBER}) count ({NUMBER})\s*$")
RESISTOR = re.compile(rf"(?m)^resistor (\S+) transfer ({NUMBER}) head ({NUMBER}) body ({NUMBER})\s*$")
SIZE = re.compile(rf"\b(W|L|mult)=({NUMBER})(?=\s|$)")


def coefficients(text):
    """Threshold mismatch coefficient of each device family in mV um, from the kit's global parameters."""
    found = {name: float(value) * 1e3 for name, value in re.findall(rf"sw_mm_vth0_sky130_fd_pr__(\w+)\s*=\s*({NUMBER})", text)}
    if not found:
        raise ValueError("the kit's global parameters give no threshold mismatch coefficient")
    return found


def resistor_coefficients(text):
    """(body in % um, head in % um^0.5) of res_high_po's sheet mismatch, from the kit's global parameters."""
    body = re.search(rf"sw_mm_sky130_fd_pr__res_high_po\s*=\s*({NUMBER})", text)
    head = re.search(rf"sw_mm_sky130_fd_pr__res_generic_po_head\s*=\s*({NUMBER})", text)
    if body is None or head is None:
        raise ValueError("the kit's global parameters give no res_high_po body or head mismatch")
    return float(body[1]) * 100, float(head[1]) * 100


def scale(family, width, length):
    """The kit's models_fet.spice multiplies nfet_01v8's drawn threshold mismatch by its geometry factors, no other family's."""
    if family != "nfet_01v8":
        return 1.0
    return (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)


def cells(text):
    """Cell of each subcircuit instance of a deck, in lower case."""
    found = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower().startswith("x") and "=" not in words[-1]:
            found[words[0].lower()] = words[-1].lower()
    return found


def sizes(text):
    """(W, L, mult) in um of each res_high_po instance inside a subcircuit, by (cell, instance) in lower case."""
    found, cell = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1].lower()
        elif words[0].lower() == ".ends":
            cell = None
        elif cell and words[0].lower().startswith("x") and "sky130_fd_pr__res_high_po" in line:
            size = dict(SIZE.findall(line))
            if "W" not in size or "L" not in size:
                raise ValueError(f"{words[0]} in {cell} has no W or L")
            found[cell, words[0].lower()] = (float(size["W"]), float(size["L"]), float(size.get("mult", 1)))
    return found


def stepped(log, pattern, word):
    """The fields of every line of the log that starts with word; a line that does not match the pattern is garbled."""
    lines = [line for line in log.splitlines() if line.startswith(word + " ")]
    found = pattern.findall(log)
    if len(lines) != len(found):
        raise ValueError(f"a {word} line is garbled: {next(line for line in lines if not pattern.match(line))}")
    if not found:
        raise ValueError(f"the log holds no {word} line")
    return found


def resistors(log):
    """(resistor path, transfer in mV per 1 %, head and body in ohm) of each resistor that the deck stepped."""
    return [(path, float(transfer), float(head), float(body))
            for path, transfer, head, body in stepped(log, RESISTOR, "resistor")]


def resistor_terms(found, instance_cells, geometry, coefficient):
    """Rows of resistors: name, cell, size, transfer per 1 %, sigma of the resistance in % and term."""
    body_coefficient, head_coefficient = coefficient
    rows = []
    for path, transfer, head, body in found:
        parts = path.split(".")
        if len(parts) != 3 or parts[1] not in instance_cells:
            raise ValueError(f"{path} is not r.INSTANCE.RESISTOR of the deck")
        cell = instance_cells[parts[1]]
        if (cell, parts[2]) not in geometry:
            raise ValueError(f"{cell} has no res_high_po {parts[2]}")
        width, length, count = geometry[cell, parts[2]]
        if head <= 0 or body <= 0:
            raise ValueError(f"{path} reads {head} and {body} ohm")
        # the kit draws the body's and the head's sheet resistance apart
        sigma = math.hypot(body * body_coefficient / math.sqrt(width * length * count),
                           head * head_coefficient / math.sqrt(width * count)) / (head + body)
        rows.append((parts[2].removeprefix("x").upper(), cell, "res_high_po", int(count), width, length, transfer, sigma,
                     transfer * sigma))
    return rows


def devices(log):
    """(device path, transfer in mV/mV, finger width and length in um, finger count) of each device that the deck stepped."""
    return [(path, float(transfer), float(width) * 1e6, float(length) * 1e6, int(round(float(count))))
            for path, transfer, width, length, count in stepped(log, DEVICE, "device")]


def terms(found, instance_cells, coefficient):
    """Rows of the table: device, cell, size, transfer, sigma of Vth and term, with the root sum of the terms."""
    rows = []
    for path, transfer, width, length, count in found:
        parts = path.split(".")
        if len(parts) != 4:
            raise ValueError(f"{path} is not m.INSTANCE.DEVICE.MODEL")
        family = parts[3].removeprefix("msky130_fd_pr__")
        if family not in coefficient:
            raise ValueError(f"the kit gives no mismatch coefficient for {family}")
        if parts[1] not in instance_cells:
            raise ValueError(f"the deck has no instance {parts[1]}")
        if count < 1:
            raise ValueError(f"{path} has {count} fingers")
        sigma = coefficient[family] * scale(family, width, length) / math.sqrt(width * length * count)
        rows.append((parts[2].removeprefix("x").upper(), instance_cells[parts[1]], family, count, width, length, transfer, sigma,
                     transfer * sigma))
    return rows, math.sqrt(sum(row[8] ** 2 for row in rows))


def table(rows, total, corner):
    """Transistors are stepped by 1 mV of threshold and resistors by 1 % of resistance, each in its own unit."""
    lines = [f"| Device | Cell | Type | Count x W/L (um) | Transfer at {corner} | Sigma | Term at {corner} (mV) |",
             "|---|---|---|---|---|---|---|"]
    for device, cell, family, count, width, length, transfer, sigma, term in rows:
        step, unit = ("mV/%", "% of R") if family.startswith("res_") else ("mV/mV", "mV of Vth")
        lines.append(f"| {device} | {cell} | {family} | {count} x {width:g}/{length:g} | {transfer:.2f} {step} | "
                     f"{sigma:.3f} {unit} | {term:.2f} |")
    lines.append(f"| root sum | | | | | | {total:.2f} |")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) not in (1, 2):
        sys.exit(__doc__)
    corner = arguments[0]
    folder = Path(arguments[1]) if len(arguments) == 2 else ROOT / "build/cm-terms" / corner
    try:
        values = corner_run.run(DECK, folder, corner)
        log = (folder / "run.log").read_text()
        found = devices(log)
        if "static_error_mv" not in values or "restored_error_mv" not in values:
            raise ValueError("the log lacks the static error before or after the steps")
        # every step is put back, so the last operating point must repeat the first to well under the smallest
        # transfer; each op starts from scratch through gmin or source stepping, which leaves some 0.3 uV of scatter
        if abs(values["restored_error_mv"] - values["static_error_mv"]) > 1e-3:
            raise ValueError(f"the steps were not undone: {values['static_error_mv']} then {values['restored_error_mv']} mV")
        library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/continuous/models_global.spice")
        coefficient = coefficients(library.read_text())
        resistor_coefficient = resistor_coefficients(library.read_text())
        deck = (folder / "run.sp").read_text()
        rows, _ = terms(found, cells(deck), coefficient)
        rows += resistor_terms(resistors(log), cells(deck), sizes(deck), resistor_coefficient)
        total = math.sqrt(sum(row[8] ** 2 for row in rows))
    except (corner_run.RunError, ValueError, OSError) as error:
        sys.exit(f"cm_terms: {error}")
    print(f"static_error_mv = {values['static_error_mv']:.4f}")
    print(f"root_sum_mv = {total:.4f}")
    used = sorted({row[2] for row in rows if not row[2].startswith("res_")})
    print(f"Deck and log: {folder}/run.sp, run.log. Threshold coefficients from {library} (mV um): "
          + ", ".join(f"{name} {coefficient[name]:.3f}" for name in used)
          + f"; res_high_po body {resistor_coefficient[0]:.3f} % um and head {resistor_coefficient[1]:.3f} % um^0.5")
    print()
    print(table(rows, total, corner))


if __name__ == "__main__":
    main(sys.argv[1:])
