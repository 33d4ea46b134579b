import os
import subprocess
import sys

from held_code import BITS
sys.path.append(os.getcwd())
from meas.comparator import windowed_rms  # noqa: E402
from meas.table import BadData, read  # noqa: E402
from spice_run import ROOT, calibrate, flattened, folder, simulate, weight

MIDDLE = 256
# differential input of the gain point, V
STEP_INPUT = 2e-3


def levels(code):
    """Logic level of each trim bit at a whole code, as the controller's decoder drives it; the half-step cell is off."""
    return {bit: False if bit == "half" else (code // 16 > int(bit[5:])) if bit.startswith("therm") else (code >> int(bit[3:])) & 1
            for bit in BITS}


def trim_points():
    """Operating points of the whole circuit with the code held: code 256, each cell toggled, and a differential input."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    control = [".control"]
    control += [f"alter rhold_{net} = 1" for net in BITS + ["bias_en"]]
    control += [f"alter vhold_bias_en dc = {vdd}"]
    middle = levels(MIDDLE)
    cases = [("middle", {}, 0.0, 0.5)] + [(bit, {bit: not middle[bit]}, 0.0, 0.5) for bit in BITS]
    cases += [("input", {}, STEP_INPUT, 0.5), ("cm_low", {}, 0.0, 0.4), ("cm_high", {}, 0.0, 0.6)]
    for name, toggled, differential, common in cases:
        for bit in BITS:
            control.append(f"alter vhold_{bit} dc = {vdd if toggled.get(bit, middle[bit]) else 0}")
        control += [f"alter vsourcep dc = {common + differential / 2}", f"alter vsourcen dc = {common - differential / 2}", "op",
                    "let dm = v(outp) - v(outn)", "let cm = (v(outp) + v(outn)) / 2 - v(vref)",
                    f"echo {name}_dm = $&dm", f"echo {name}_cm = $&cm"]
    control += ["let reference = v(vref)", "echo reference = $&reference", ".endc"]
    body = flattened(ROOT / "bench/chip_schematic.inc") + flattened(ROOT / "bench/held_code.inc") + [
        "vsupply vdd 0 {vdd}",
        "vsourcep sourcep 0 0.5",
        "vsourcen sourcen 0 0.5",
        "venable enable_source 0 0",
        ".save v(outp) v(outn) v(vref)",
        # the same hints as the cal bench's held-code points
        ".nodeset v(xdut.vbp)={vdd-1.25} v(xdut.vbpc)={vdd-1.43} v(xdut.vbnc)=1.07 v(xdut.vbn)=0.63 v(xdut.foldp)=0.35 v(xdut.foldn)=0.35",
        ".options reltol=1e-4 klu",
        *control,
    ]
    found = simulate("model", "trim_points", body, operating_points=True)
    missing = [name for name, _, _, _ in cases if f"{name}_dm" not in found] + (["reference"] if "reference" not in found else [])
    if missing:
        sys.exit(f"model: operating points missing: {' '.join(missing)}")
    gain = -(found["input_dm"] - found["middle_dm"]) / STEP_INPUT
    parameters = {
        "gain": gain,
        "vref": found["reference"],
        "cm_error": found["middle_cm"],
        "offset_middle": found["middle_dm"],
        # the output falls by the gain times an input offset, over the 0.2 V between the two points
        "offset_cm_slope": -(found["cm_high_dm"] - found["cm_low_dm"]) / gain / 0.2,
    }
    for bit in BITS:
        # output step of the cell turning on, from code 256 either way
        change = found[f"{bit}_dm"] - found["middle_dm"]
        name = "half_weight" if bit == "half" else f"therm_weight{bit[5:]}" if bit.startswith("therm") else f"bin_weight{bit[3:]}"
        parameters[name] = -change if middle[bit] else change
    return parameters


def responses():
    """Closed-loop poles of both loops, the comparator path filter and the amplifier input noise at 10 kHz, at code 256."""
    body = flattened(ROOT / "bench/amplifier.inc") + flattened(ROOT / "spice/sda_core.spice") + [
        f".param code={MIDDLE} vicm=0.5",
        "xcore vdd 0 inp inn outp outn outp outn vref foldp foldn vbp vbpc vbnc vbn sda_core",
        "vsourcep sourcep 0 dc {vicm} ac 0.5",
        "vsourcen sourcen 0 dc {vicm} ac 0.5 180",
        "rsourcep sourcep inp 200",
        "rsourcen sourcen inn 200",
        ".control",
        "ac dec 40 1k 1g",
        "let dm = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))",
        "let dm_low = dm[0]",
        "meas ac dm_corner when dm = $&dm_low*0.7071068 fall=1",
        "let lowpass = mag((v(filteredp) - v(filteredn)) / (v(outp) - v(outn)))",
        "meas ac lowpass_corner when lowpass = 0.7071068 fall=1",
        "echo dm_low = $&dm_low",
        "alter vsourcep ac = 0",
        "alter vsourcen ac = 0",
        "alter vreference ac = 1",
        "ac dec 40 1k 1g",
        "let cm = mag((v(outp) + v(outn)) / 2 / v(vref_source))",
        "let cm_low = cm[0]",
        "meas ac cm_corner when cm = $&cm_low*0.7071068 fall=1",
        "alter vreference ac = 0",
        "noise v(outp,outn) vsourcep lin 1 10k 10k",
        "let density = onoise_spectrum",
        "echo output_noise = $&density",
        ".endc",
    ]
    found = simulate("model", "responses", body)
    for name in ("dm_corner", "cm_corner", "lowpass_corner", "output_noise", "dm_low"):
        if name not in found or found[name] <= 0:
            sys.exit(f"model: {name} not measured")
    from math import pi
    return {
        "tau_dm": 1 / (2 * pi * found["dm_corner"]),
        "tau_cm": 1 / (2 * pi * found["cm_corner"]),
        "tau_lowpass": 1 / (2 * pi * found["lowpass_corner"]),
        "noise_density": found["output_noise"] / found["dm_low"],
    }


def comparator():
    """Offset and noise of the strongarm, from its copy held in the integration phase, and the window from a decision."""
    body = flattened(ROOT / "bench/comparator_path.inc") + [
        ".param vcm=0.8 vdiff=100u rsource=20k",
        "vsupply vdd 0 {vdd}",
        ".options reltol=1e-5 vntol=1e-9 abstol=1e-14 chgtol=1e-17",
        ".control",
        "save vdd tclk xtsa.latchp xtsa.latchn xtsa.drainp xtsa.drainn",
        "tran 0.1n 2u 0 1n",
        "let supply = v(vdd)[0]",
        "let half = supply / 2",
        "let onset = supply - 0.05",
        "let latchcm = (v(xtsa.latchp) + v(xtsa.latchn)) / 2",
        "let draincm = (v(xtsa.drainp) + v(xtsa.drainn)) / 2",
        "meas tran edge when v(tclk)=$&half rise=1 td=1.4u",
        "meas tran takeover when latchcm=$&onset fall=1 td=1.4u",
        "meas tran drain_takeover find draincm at=$&takeover",
        "let window = takeover - edge",
        "echo window = $&window",
        "let held = (supply + drain_takeover) / 2",
        "alter vforcep dc = $&held",
        "alter vforcen dc = $&held",
        "delete all",
        "dc vnp 0.79 0.81 0.0001",
        "let sense = v(sensep) - v(sensen)",
        "meas dc balance when sense=0 cross=1",
        "let threshold = balance - 0.8",
        "echo threshold = $&threshold",
        "noise v(sensep,sensen) vnp dec 20 1k 100g",
        "setplot previous",
        "set sensed = $curplot",
        "noise v(nfilta,nfiltb) vnp dec 20 1k 100g",
        "setplot previous",
        "set filtered = $curplot",
        "save sensep sensen nfilta nfiltb",
        "ac dec 20 1k 100g",
        "let transfer = mag((v(sensep) - v(sensen)) / (v(nfilta) - v(nfiltb)))^2",
        "set transferred = $curplot",
        "setplot $sensed",
        "let own = onoise_spectrum^2 / {$transferred}.transfer - {$filtered}.onoise_spectrum^2",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata comparator_noise.txt own",
        ".endc",
    ]
    found = simulate("model", "comparator", body)
    if "window" not in found or "threshold" not in found or found["window"] <= 0:
        sys.exit("model: the comparator's window or threshold was not measured")
    try:
        spectrum = read(folder() / "comparator_noise.txt", ["frequency", "own"])
        noise = windowed_rms(spectrum["frequency"], spectrum["own"], found["window"])
    except BadData as error:
        sys.exit(f"model: comparator noise: {error}")
    # the pair decides 1 when its positive input is above the threshold
    return {"offset_comparator": -found["threshold"], "noise_comparator": noise}


def run_model(parameter_file, noise=False, seed=1):
    """Final code of one calibration of the real-number model around the controller's RTL, in Icarus."""
    build = folder() / "model.vvp"
    sources = [ROOT / "bench/model_calibration.sv", ROOT / "model/sda_amp_model.sv", ROOT / "rtl/sda_cal.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(build), f'-Pmodel_calibration.PARAMETER_FILE="{parameter_file}"',
                               f"-Pmodel_calibration.NOISE={int(noise)}", f"-Pmodel_calibration.SEED={seed}", *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.exit(f"model: iverilog failed\n{compiled.stderr}")
    done = subprocess.run(["vvp", "-n", str(build)], cwd=folder(), capture_output=True, text=True)
    (folder() / "model_run.log").write_text(done.stdout + done.stderr)
    lines = [line.split("=") for line in done.stdout.splitlines() if line.startswith("code = ")]
    if done.returncode != 0 or len(lines) != 1:
        sys.exit("model: the model's calibration did not finish; see model_run.log")
    return float(lines[0][1])


def main():
    parameters = trim_points() | responses() | comparator()
    parameter_file = folder() / "model.par"
    parameter_file.write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))
    model_code = run_model(parameter_file)
    transistor_code = calibrate("model")
    print(f"transistor_code = {transistor_code}")
    print(f"model_code = {model_code}")
    print(f"code_error = {abs(model_code - transistor_code):g}")
    print(f"gain = {parameters['gain']:.5g}")
    span = sum(parameters[f"therm_weight{index}"] for index in range(31)) + sum(parameters[f"bin_weight{index}"] for index in range(4))
    print(f"lsb_uv = {span / 511 / parameters['gain'] * 1e6:.4g}")


if __name__ == "__main__":
    main()
