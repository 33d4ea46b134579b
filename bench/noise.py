from spice_run import ROOT, calibrate, flattened, simulate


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
    return simulate("noise", "noise", body)["noise_nv"]


def main():
    code = calibrate("noise")
    print(f"code = {code}")
    print(f"noise_nv = {noise(code):.5g}")


if __name__ == "__main__":
    main()
