"""Wiring capacitance of an extracted netlist, in all and per net: python3 bench/wire_caps.py NETLIST [--ground vss] [--nets NET ...]"""
import argparse
import re
import sys
from collections import defaultdict

SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)f?", re.I)
NETS = {"vinp": "OTA input", "vinn": "OTA input", "drivep": "OTA output", "driven": "OTA output", "outp": "output",
        "outn": "output", "cmctl": "cmctl", "xcmfb_sum": "summing node", "shift": "level-shifted node"}


class BadNetlist(Exception):
    pass


def farads(text):
    """A SPICE value in farads: a number with an optional scale suffix and F."""
    match = VALUE.fullmatch(text)
    if match is None:
        raise BadNetlist(f"{text} is not a capacitance")
    return float(match[1]) * SCALE[match[2].lower()]


def capacitors(text):
    """(net, net, farads) of every capacitor of a netlist that holds one whole subcircuit."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    opened = [line for line in lines if line.lower().startswith(".subckt")]
    closed = [line for line in lines if line.lower().startswith(".ends")]
    if len(opened) != 1 or len(closed) != 1:
        raise BadNetlist("the netlist does not hold exactly one whole .subckt")
    found = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith(("*", ".")) or words[0][0].lower() in "xmrdq":
            continue
        if words[0][0].lower() != "c" or len(words) < 4:
            raise BadNetlist(f"line {number} is neither a device nor a directive: {line[:80]}")
        value = farads(words[3])
        if value < 0:
            raise BadNetlist(f"line {number} has a negative capacitance")
        found.append((words[1], words[2], value))
    if not found:
        raise BadNetlist("the netlist has no capacitor")
    return found


def per_net(found, ground):
    """{net: [farads to ground, farads to every other net]}; a capacitor from a net to itself counts nowhere, nor in the total."""
    nets = defaultdict(lambda: [0.0, 0.0])
    for first, second, value in found:
        if first == second:
            continue
        for net, other in ((first, second), (second, first)):
            nets[net][0 if other in ground else 1] += value
    return nets


def table(found, nets, wanted, ground):
    missing = [net for net in wanted if net not in nets]
    if missing:
        raise BadNetlist(f"no capacitor touches {', '.join(missing)}")
    total = sum(value for first, second, value in found if first != second)
    lines = [f"Wiring capacitance in all, counting coupling: {total * 1e15:.1f} fF ({len(found)} capacitors)", "",
             f"| Net | Role | To {'/'.join(sorted(ground - {'0'}))} (fF) | Coupling (fF) | Total (fF) |", "|---|---|---|---|---|"]
    for net in wanted:
        to_ground, coupling = nets[net]
        lines.append(f"| {net} | {NETS.get(net, '')} | {to_ground * 1e15:.1f} | {coupling * 1e15:.1f} | {(to_ground + coupling) * 1e15:.1f} |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="wire_caps")
    parser.add_argument("netlist")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--nets", nargs="+", default=list(NETS))
    options = parser.parse_args(arguments)
    try:
        with open(options.netlist) as file:
            found = capacitors(file.read())
        ground = {options.ground, "0"}
        print(f"Netlist: {options.netlist}")
        print(table(found, per_net(found, ground), options.nets, ground))
    except (BadNetlist, OSError, UnicodeDecodeError) as error:
        sys.exit(f"wire_caps: {error}")


if __name__ == "__main__":
    main()
