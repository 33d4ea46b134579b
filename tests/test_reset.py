import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def reset_bench(folder, rtl):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder / "run"))
    done = subprocess.run(["sh", "bench/reset.sh", str(rtl)], cwd=ROOT, env=environment, capture_output=True, text=True)
    return done.returncode, re.findall(r"(?m)^unknown_outputs = (\d+)$", done.stdout), done.stdout


def test_clean_controller_has_no_unknown_output(tmp_path):
    code, figures, _ = reset_bench(tmp_path, ROOT / "rtl/sda_cal.sv")
    assert code == 0
    assert figures == ["0"]


def test_unreset_swap_is_caught(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl/sda_cal.sv", copy / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-i", str(CASES / "reset_swap_unreset.patch")], cwd=copy, check=True)
    code, figures, printed = reset_bench(tmp_path, copy / "rtl/sda_cal.sv")
    # swap, the 31 therm bits and the 4 bin bits
    assert code == 0
    assert figures == ["37"]
    assert "swap unknown" in printed
    assert "done unknown" not in printed and "bias_en unknown" not in printed


def test_missing_rtl_fails_without_a_figure(tmp_path):
    code, figures, _ = reset_bench(tmp_path, tmp_path / "absent.sv")
    assert code != 0
    assert figures == []


def test_calibration_that_never_ends_fails_without_a_figure(tmp_path):
    code, figures, printed = reset_bench(tmp_path, CASES / "reset_never_done.sv")
    assert code != 0
    assert figures == []
    assert "done did not rise" in printed
