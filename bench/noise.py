"""The noise bench: the trim code that nulls the offset, then .noise on the extracted core at that code; run by signoff as a command bench"""
import os
import sys

from held_code import BITS
from spice_run import ROOT, flattened, simulate

# steps of the search, largest first
STEPS = [256, 128, 64, 32, 16, 8, 4, 2, 1]


def levels(trial):
    """ngspice lines that set the held level of every trim bit for the code in the vector trial."""
    lines = []
    for bit in BITS:
        if bit == "half":
            high = "(trial - floor(trial)) gt 0.25"
        elif bit.startswith("therm"):
            high = f"floor(trial / 16) gt {int(bit[5:])}"
        else:
            weight = 2 ** int(bit[3:])
            high = f"(floor(trial / {weight}) - 2 * floor(trial / {2 * weight})) gt 0.5"
        lines += [f"let level = ({high}) * supply", f"alter vhold_{bit} dc = $&level"]
    return lines


def null_search():
    """The code that nulls the offset at 0.5 V, by a binary search of held-code operating points of the whole circuit
    with the core from its schematic leaves: the largest code whose differential output is still below zero, and half
    a step above it, where the calibration's two searches centre with an ideal comparator."""
    control = [".control", "let supply = @vsupply[dc]"]
    control += [f"alter rhold_{net} = 1" for net in BITS + ["bias_en"]]
    control += ["alter vhold_bias_en dc = $&supply", "set code = 0"]
    control += [f"foreach step {' '.join(f'{step:g}' for step in STEPS)}", "let trial = $code + $step",
                "set candidate = \"$&trial\""]
    control += levels("trial")
    control += ["echo \"operating point code $candidate\"", "op", "let dm = v(outp) - v(outn)",
                "if dm lt 0", "set code = \"$candidate\"", "end", "end",
                "let found = $code + 0.5", "echo \"code = $&found\"", ".endc"]
    body = flattened(ROOT / "bench/chip_schematic.inc") + flattened(ROOT / "bench/held_code.inc") + [
        "vsupply vdd 0 {vdd}",
        "vsourcep sourcep 0 0.5",
        "vsourcen sourcen 0 0.5",
        "venable enable_source 0 0",
        ".save v(outp) v(outn)",
        # the same hints as the cal bench's held-code points
        ".nodeset v(xdut.vbp)={vdd-1.25} v(xdut.vbpc)={vdd-1.43} v(xdut.vbnc)=1.07 v(xdut.vbn)=0.63 v(xdut.foldp)=0.35 v(xdut.foldn)=0.35",
        ".options reltol=1e-5 klu",
        *control,
    ]
    found = simulate("noise", "null_search", body, operating_points=True)
    if "code" not in found:
        sys.exit("noise: the null search printed no code")
    # the largest code is 511 with its half step
    return min(found["code"], 511.5)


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
        f"echo \"operating point code {code:g}\"",
        "run",
        "setplot noise1",
        "let noise_nv = onoise_spectrum / 4 * 1e9",
        "print noise_nv",
        ".endc",
    ]
    return simulate("noise", "noise", body, operating_points=True)["noise_nv"]


def main():
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("noise: run by signoff, which sets SIGNOFF_DIR")
    code = null_search()
    print(f"code = {code:g}")
    print(f"noise_nv = {noise(code):.5g}")


if __name__ == "__main__":
    main()
