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


def coefficients(text):
    """Threshold mismatch coefficient of each device family in mV um, from the kit's global parameters."""
    found = {name: float(value) * 1e3 for name, value in re.findall(rf"sw_mm_vth0_sky130_fd_pr__(\w+)\s*=\s*({NUMBER})", text)}
    if not found:
        raise ValueError("the kit's global parameters give no threshold mismatch coefficient")
    return found


def cells(text):
    """Cell of each subcircuit instance of a deck, in lower case."""
    found = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower().startswith("x") and "=" not in words[-1]:
            found[words[0].lower()] = words[-1].lower()
    return found


def devices(log):
    """(device path, transfer in mV/mV, finger width and length in um, finger count) of each device that the deck stepped."""
    found = [(path, float(transfer), float(width) * 1e6, float(length) * 1e6, int(round(float(count))))
             for path, transfer, width, length, count in DEVICE.findall(log)]
    stepped = [line for line in log.splitlines() if line.startswith("device ")]
    if len(stepped) != len(found):
        raise ValueError(f"a device line is garbled: {next(line for line in stepped if not DEVICE.match(line))}")
    if not found:
        raise ValueError("the log holds no device line")
    return found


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
        sigma = coefficient[family] / math.sqrt(width * length * count)
        rows.append((parts[2].removeprefix("x").upper(), instance_cells[parts[1]], family, count, width, length, transfer, sigma,
                     transfer * sigma))
    return rows, math.sqrt(sum(row[8] ** 2 for row in rows))


def table(rows, total, corner):
    lines = [f"| Device | Cell | Type | Fingers x W/L (um) | Transfer at {corner} (mV/mV) | Sigma of Vth (mV) | Term at {corner} (mV) |",
             "|---|---|---|---|---|---|---|"]
    lines += [f"| {device} | {cell} | {family} | {count} x {width:g}/{length:g} | {transfer:.2f} | {sigma:.3f} | {term:.2f} |"
              for device, cell, family, count, width, length, transfer, sigma, term in rows]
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
        rows, total = terms(found, cells((folder / "run.sp").read_text()), coefficient)
    except (corner_run.RunError, ValueError, OSError) as error:
        sys.exit(f"cm_terms: {error}")
    print(f"static_error_mv = {values['static_error_mv']:.4f}")
    print(f"root_sum_mv = {total:.4f}")
    used = sorted({row[2] for row in rows})
    print(f"Deck and log: {folder}/run.sp, run.log. Threshold coefficients from {library} (mV um): "
          + ", ".join(f"{name} {coefficient[name]:.3f}" for name in used))
    print()
    print(table(rows, total, corner))


if __name__ == "__main__":
    main(sys.argv[1:])
