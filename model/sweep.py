"""Long runs of the real-number model, outside CI: make sweep."""
import argparse
import csv
import datetime
import random
import statistics
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas.spectrum import analyse  # noqa: E402
from meas.table import BadData, read  # noqa: E402

CONFIG = "signoff/sokdiagamp.toml"
CORNERS = ["tt_1v80_27", "ss_1v62_95", "ss_1v62_m40", "ff_1v98_m40"]
SOURCES = [ROOT / "model/sda_amp_model.sv", ROOT / "rtl/sda_cal.sv"]
LIMIT_UV = 250
# input offset per volt of input common mode from the side-to-side mismatch of Rin, Rg and Rf, one sigma:
# 12.9 uV per 0.1 V, printed by make cm-term from the strings' sensitivities and the simulated mismatch models
CM_SLOPE_SIGMA = 0.129e-3


def parameters(path):
    values = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return values


def trim_output(values, code):
    """Differential output that the trim adds at a whole code, as the model computes it."""
    total = values["offset_middle"]
    total += sum(values[f"therm_weight{index}"] * ((code // 16 > index) - (index < 16)) for index in range(31))
    total += sum(values[f"bin_weight{index}"] * ((code >> index) & 1) for index in range(4))
    return total


def simulate(top, sources, overrides, folder):
    build = folder / f"{top}.vvp"
    options = [f"-P{top}.{name}={value}" for name, value in overrides.items()]
    subprocess.run(["iverilog", "-g2012", "-o", str(build), *options, *map(str, sources)], check=True)
    done = subprocess.run(["vvp", "-n", str(build)], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"{top} failed: {done.stdout[-400:]}{done.stderr[-400:]}")
    return dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)


def calibration(parameter_file, offset, seed, noise):
    """(code, untrimmed, offset at 0.5 V, worst of 0.4, 0.5 and 0.6 V, common-mode slope) of one calibration; with
    noise on, the case draws its own common-mode slope from its seed."""
    slope = random.Random(seed).gauss(0.0, CM_SLOPE_SIGMA) if noise else 0.0
    with tempfile.TemporaryDirectory() as folder:
        found = simulate("model_calibration", [ROOT / "bench/model_calibration.sv", *SOURCES],
                         {"PARAMETER_FILE": f'"{parameter_file}"', "NOISE": int(noise), "SEED": seed,
                          "INPUT_OFFSET": offset, "MISMATCH_CM_SLOPE": slope}, Path(folder))
    values = [float(found[name]) for name in ("offset_uv", "offset_low_uv", "offset_high_uv")]
    return float(found["code"]), float(found["untrimmed_uv"]), values[0], max(values, key=abs), slope


def step_uv(values):
    """Mean trim step, input-referred, in uV."""
    return (trim_output(values, 511) - trim_output(values, 0)) / 511 / values["gain"] * 1e6


def spectrum(parameter_file, folder):
    samples = folder / "spectrum.txt"
    simulate("model_spectrum", [ROOT / "bench/model_spectrum.sv", *SOURCES],
             {"PARAMETER_FILE": f'"{parameter_file}"', "SAMPLE_FILE": f'"{samples}"', "SEED": 1}, folder)
    table = read(samples, ["time", "differential", "common"])
    result = analyse(table["time"], table["differential"], 10e3)
    result["common_error_mv"] = max(abs(value - 0.8) for value in table["common"]) * 1e3
    return result


def characterise(corner, out):
    """The model bench at one corner, for its parameter file."""
    folder = ROOT / "build/signoff" / f"sweep.{corner}"
    done = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    (out / f"characterise.{corner}.log").write_text(done.stdout + done.stderr)
    path = folder / "spec/model" / corner / "model.par"
    if done.returncode != 0 or not path.is_file():
        raise RuntimeError(f"the model bench failed at {corner}; see characterise.{corner}.log")
    return path


def main():
    parser = argparse.ArgumentParser(prog="model/sweep.py")
    parser.add_argument("--cases", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--csv", type=Path, default=ROOT / "doc/sweep_offsets.csv")
    parser.add_argument("--report", type=Path, default=ROOT / "doc/sweep.rst")
    options = parser.parse_args()
    out = ROOT / "build/sweep"
    out.mkdir(parents=True, exist_ok=True)
    started = datetime.datetime.now(datetime.timezone.utc)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout.strip()

    with ThreadPoolExecutor(options.jobs) as pool:
        files = dict(zip(CORNERS, pool.map(lambda corner: characterise(corner, out), CORNERS)))

        # offsets evenly over the trim span, one seed a case
        cases = []
        for corner, path in files.items():
            values = parameters(path)
            low, high = trim_output(values, 0) / values["gain"], trim_output(values, 511) / values["gain"]
            for number in range(options.cases):
                offset = low + (high - low) * number / (options.cases - 1)
                cases.append((corner, path, offset, number + 1))
        results = list(pool.map(lambda case: calibration(case[1], case[2], case[3], True), cases))
        quiet = list(pool.map(lambda case: calibration(case[1], case[2], case[3], False), cases))

        folders = {corner: out / f"spectrum.{corner}" for corner in CORNERS}
        for folder in folders.values():
            folder.mkdir(exist_ok=True)
        spectra = dict(zip(CORNERS, pool.map(lambda corner: spectrum(files[corner], folders[corner]), CORNERS)))

    with open(options.csv, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "seed", "offset_before_uv", "code", "cm_slope_uv_per_v", "offset_at_0v5_uv",
                         "offset_after_uv"])
        for (corner, _, _, seed), (code, before, middle, worst, slope) in zip(cases, results):
            writer.writerow([corner, seed, f"{before:.2f}", f"{code:.1f}", f"{slope * 1e6:.1f}", f"{middle:.2f}", f"{worst:.2f}"])

    lines = ["Model sweep", "===========", "",
             f"Generated by model/sweep.py (``make sweep``), run from {started:%Y-%m-%d %H:%M} UTC on commit {commit}"
             + (" with uncommitted changes" if dirty else "") + ", outside CI. "
             "Every figure here comes from the real-number model, whose parameters come from the model bench at each "
             "corner in the same run.", "",
             "Residual of the calibration with noise off", "------------------------------------------", "",
             f"At each corner {options.cases} input offsets are spread evenly from one end of the trim span to the other "
             "and calibrated once with noise off, at 0.5 V input common mode. Both searches keep the largest code below "
             "their crossing, so the controller loads the centre of the two codes at half-step resolution, and the "
             "residual (the input offset left, in mean trim steps of the corner) must lie within half a step either way. "
             "The two cases nearest each end of the span are left out, since there one search stops at the end of "
             "the range.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Step (uV)", "     - Mean residual (steps)", "     - Smallest (steps)",
             "     - Largest (steps)"]
    for corner in CORNERS:
        step = step_uv(parameters(files[corner]))
        residual = [result[2] / step for case, result in zip(cases, quiet)
                    if case[0] == corner and 3 <= case[3] <= options.cases - 2]
        lines += [f"   * - {corner}", f"     - {step:.1f}", f"     - {statistics.mean(residual):+.3f}",
                  f"     - {min(residual):+.3f}", f"     - {max(residual):+.3f}"]
    lines += ["", "Offset after calibration with noise", "-----------------------------------", "",
              "The same offsets are calibrated again with the amplifier's and the comparator's noise on, each case with "
              "its own seed (1 to the number of cases). Each case also draws an input offset per volt of input common "
              f"mode from a Gaussian of {CM_SLOPE_SIGMA * 1e6:.0f} uV/V sigma (the Rin, Rg and Rf mismatch that make "
              "cm-term prints), seeded by the case, and adds it to the model's own slope from the model bench. "
              "As in the offset row, a case's figure is the worst of 0.4, 0.5 and 0.6 V input common mode with the code "
              f"found at 0.5 V, and it fails above {LIMIT_UV} uV. The cases are in doc/sweep_offsets.csv.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Cases", "     - Mean at 0.5 V (uV)", "     - Sigma at 0.5 V (uV)",
              "     - Largest, three common modes (uV)", "     - Failures"]
    for corner in CORNERS:
        middle = [result[2] for case, result in zip(cases, results) if case[0] == corner]
        after = [result[3] for case, result in zip(cases, results) if case[0] == corner]
        worst = max(after, key=abs)
        failures = sum(abs(value) > LIMIT_UV for value in after)
        lines += [f"   * - {corner}", f"     - {len(after)}", f"     - {statistics.mean(middle):.1f}",
                  f"     - {statistics.stdev(middle):.1f}", f"     - {worst:.1f}", f"     - {failures}"]
    lines += ["", "Output spectrum", "---------------", "",
              "One calibration and then a 10 kHz tone of 1.0 Vpp differential output, recorded for 100 ms (1000 periods) at "
              "1 MHz with noise on, seed 1. The model has no distortion, so its harmonics lie at the noise floor, and noise "
              "above 500 kHz folds into the record.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Tone (Vpp)", "     - SNR (dB)", "     - Output noise (nV/rtHz)",
              "     - Harmonics 2 to 9 (dBc)", "     - Output common-mode error (mV)"]
    for corner in CORNERS:
        result = spectra[corner]
        lines += [f"   * - {corner}", f"     - {result['tone_vpp']:.4f}", f"     - {result['snr_db']:.1f}",
                  f"     - {result['noise_density'] * 1e9:.0f}", f"     - {max(result['harmonics_dbc']):.1f} or lower",
                  f"     - {result['common_error_mv']:.2f}"]
    options.report.write_text("\n".join(lines) + "\n")
    print(f"model/sweep.py: wrote {options.report} and {options.csv}")


if __name__ == "__main__":
    try:
        main()
    except (BadData, RuntimeError, subprocess.CalledProcessError) as error:
        sys.exit(f"model/sweep.py: {error}")
