import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODEL = [ROOT / "model" / "sda_amp_model.sv"]


def run(tmp_path, top, sources, parameters):
    build = tmp_path / "model.vvp"
    overrides = [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    subprocess.run(["iverilog", "-g2012", "-o", str(build), *overrides, *map(str, sources)], check=True)
    done = subprocess.run(["vvp", "-n", str(build)], cwd=tmp_path, capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures


def calibrate(tmp_path, parameter_file, offset):
    sources = [ROOT / "bench" / "model_calibration.sv", *MODEL, ROOT / "rtl" / "sda_cal.sv"]
    return run(tmp_path, "model_calibration", sources,
               {"PARAMETER_FILE": f'"{parameter_file}"', "INPUT_OFFSET": offset})


def written(tmp_path, text):
    path = tmp_path / "model.par"
    path.write_text(text)
    return path


# 0.5 mV of output a code, so an input offset of 1 mV (4 mV out) takes 8 codes from the null at 256.5;
# with an ideal comparator both searches end at the code below the null, and the centre is half a code above it
@pytest.mark.parametrize("offset, code", [(0.0375e-3, 256.5), (1.0875e-3, 265.5), (-1.0375e-3, 248.5),
                                          (-2.5125e-3, 236.5)])
def test_known_offset_lands_on_known_code(tmp_path, offset, code):
    returncode, figures = calibrate(tmp_path, CASES / "model_uniform.par", offset)
    assert returncode == 0
    assert figures["code"] == code
    assert abs(figures["offset_uv"]) < 125 / 2 + 1


# 2.2 mV at the comparator is 4.4 codes, so the searches end 8 or 9 codes apart and their centre
# falls within half a code (62.5 uV) of the null
@pytest.mark.parametrize("offset, code, residual_uv", [(1e-3, 264.5, 0.0), (1.0375e-3, 265, -25.0), (1.0875e-3, 265, 25.0)])
def test_comparator_offset_cancels_in_the_centre(tmp_path, offset, code, residual_uv):
    shifted = (CASES / "model_uniform.par").read_text().replace("offset_comparator 0.0", "offset_comparator 0.0022")
    returncode, figures = calibrate(tmp_path, written(tmp_path, shifted), offset)
    assert returncode == 0
    assert figures["code"] == code
    assert figures["offset_uv"] == pytest.approx(residual_uv, abs=1)


def test_common_mode_slope_moves_the_held_offset(tmp_path):
    # the model's own 2 mV/V and a sample's 1 mV/V: 300 uV per volt, 30 uV over 0.1 V
    sloped = (CASES / "model_uniform.par").read_text().replace("offset_cm_slope 0.0", "offset_cm_slope 2e-3")
    returncode, figures = run(tmp_path, "model_calibration",
                              [ROOT / "bench" / "model_calibration.sv", *MODEL, ROOT / "rtl" / "sda_cal.sv"],
                              {"PARAMETER_FILE": f'"{written(tmp_path, sloped)}"', "INPUT_OFFSET": 1.0375e-3,
                               "MISMATCH_CM_SLOPE": 1e-3})
    assert returncode == 0
    assert figures["offset_low_uv"] == pytest.approx(figures["offset_uv"] - 300, abs=0.01)
    assert figures["offset_high_uv"] == pytest.approx(figures["offset_uv"] + 300, abs=0.01)
    assert abs(figures["offset_uv"]) < 125 / 2


def test_time_constants_follow_their_parameters(tmp_path):
    sources = [ROOT / "tests" / "model_response.sv", *MODEL]
    _, figures = run(tmp_path, "model_response", sources, {"PARAMETER_FILE": f'"{CASES / "model_uniform.par"}"'})
    assert figures["cm_fraction"] == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert figures["dm_fraction"] == pytest.approx(1 - math.exp(-1), abs=0.01)
    slower = (CASES / "model_uniform.par").read_text().replace("tau_dm 5.0e-8", "tau_dm 1.0e-7")
    _, figures = run(tmp_path, "model_response", sources, {"PARAMETER_FILE": f'"{written(tmp_path, slower)}"'})
    assert figures["dm_fraction"] == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert figures["output_rms"] < 1e-9


def test_output_noise_of_a_single_pole(tmp_path):
    sources = [ROOT / "tests" / "model_response.sv", *MODEL]
    _, figures = run(tmp_path, "model_response", sources, {"PARAMETER_FILE": f'"{CASES / "model_uniform.par"}"', "NOISE": 1})
    # white input density through gain 4 and a pole of 50 ns: noise bandwidth 1/(4 tau)
    expected = 4 * 1e-7 * math.sqrt(1 / (4 * 5e-8))
    assert figures["output_rms"] == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("gain 4.0\n", ""),
    lambda text: text.replace("gain 4.0", "gain four"),
    lambda text: text + "gain 4.0\n",
    lambda text: text + "bandwidth 1e6\n",
    lambda text: text.replace("tau_cm 3.0e-8", "tau_cm -3.0e-8"),
])
def test_bad_parameter_file_fails(tmp_path, change):
    text = change((CASES / "model_uniform.par").read_text())
    returncode, figures = calibrate(tmp_path, written(tmp_path, text), 0.0)
    assert returncode != 0
    assert "code" not in figures


def test_missing_parameter_file_fails(tmp_path):
    returncode, figures = calibrate(tmp_path, tmp_path / "absent.par", 0.0)
    assert returncode != 0
    assert "code" not in figures
