import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "flow_figures"
ROUTE_DRC = ROOT / "tests" / "cases" / "route_drc"
REPORTS = Path("orfs/reports/sky130hd/sda_cal/base")
ROUTE_LOG = Path("orfs/logs/sky130hd/sda_cal/base/5_2_route.log")


@pytest.fixture
def folder(tmp_path):
    shutil.copytree(CASE, tmp_path / "flow")
    return tmp_path / "flow"


def figures(folder):
    done = subprocess.run(["bash", "flow/figures.sh", str(folder)], cwd=ROOT, capture_output=True, text=True)
    return done.returncode, dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_clean_run_takes_the_worse_corner(folder):
    code, values = figures(folder)
    assert code == 0
    assert values == {"route_drc": "0", "antenna_violations": "0", "klayout_drc": "0",
                      "setup_slack_ns": "192.109", "hold_slack_ns": "0.207", "violations": "0"}


def test_worse_corner_in_either_order_and_sign(folder):
    replace(folder / "sta_slow.log", "hold_slack_slow_ns = 0.930", "hold_slack_slow_ns = -0.237")
    replace(folder / "sta_fast.log", "setup_slack_fast_ns = 196.370", "setup_slack_fast_ns = 96.2")
    code, values = figures(folder)
    assert code == 0
    assert values["hold_slack_ns"] == "-0.237"
    assert values["setup_slack_ns"] == "96.2"


def route_log(folder, counts, antenna=(0, 0)):
    """A route log whose detailed-routing iterations end with these violation counts."""
    lines = [f"[INFO DRT-0199]   Number of violations = {count}." for count in counts]
    lines += [f"[INFO ANT-0002] Found {antenna[0]} net violations.", f"[INFO ANT-0001] Found {antenna[1]} pin violations."]
    (folder / ROUTE_LOG).write_text("\n".join(lines) + "\n")


def test_violations_add_up(folder):
    shutil.copy(ROUTE_DRC / "two_markers.rpt", folder / REPORTS / "5_route_drc.rpt")
    route_log(folder, [155, 80, 2], antenna=(1, 2))
    (folder / REPORTS / "6_drc_count.rpt").write_text("4\n")
    replace(folder / "sta_fast.log", "slew_violations_fast = 0", "slew_violations_fast = 8")
    code, values = figures(folder)
    assert code == 0
    assert (values["route_drc"], values["antenna_violations"], values["klayout_drc"]) == ("2", "3", "4")
    assert values["violations"] == "17"


@pytest.mark.parametrize("damage", ["missing hold", "doubled setup", "garbled slack", "no count",
                                    "no drc report", "no antenna line", "garbled drc count", "no corner log"])
def test_missing_or_garbled_input_fails(folder, damage):
    if damage == "missing hold":
        replace(folder / "sta_fast.log", "hold_slack_fast_ns = 0.207\n", "")
    elif damage == "doubled setup":
        replace(folder / "sta_slow.log", "setup_slack_slow_ns = 192.109\n", "setup_slack_slow_ns = 192.109\nsetup_slack_slow_ns = -3.0\n")
    elif damage == "garbled slack":
        replace(folder / "sta_slow.log", "setup_slack_slow_ns = 192.109", "setup_slack_slow_ns = nan")
    elif damage == "no count":
        replace(folder / "sta_slow.log", "fanout_violations_slow = 0\n", "")
    elif damage == "no drc report":
        (folder / REPORTS / "5_route_drc.rpt").unlink()
    elif damage == "no antenna line":
        (folder / ROUTE_LOG).write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    elif damage == "garbled drc count":
        (folder / REPORTS / "6_drc_count.rpt").write_text("")
    elif damage == "no corner log":
        (folder / "sta_fast.log").unlink()
    code, values = figures(folder)
    assert code != 0
    assert values == {}


@pytest.mark.parametrize("report, counts", [("foreign.rpt", [0]), ("garbled.rpt", [0]), ("garbled.rpt", [1]),
                                            ("two_markers.rpt", [2, 0]), ("two_markers.rpt", [0, 2, 3]), ("two_markers.rpt", [])])
def test_route_drc_report_must_be_read_and_agree_with_the_route_log(folder, report, counts):
    shutil.copy(ROUTE_DRC / report, folder / REPORTS / "5_route_drc.rpt")
    route_log(folder, counts)
    code, values = figures(folder)
    assert code != 0
    assert values == {}


def test_clean_report_with_blank_lines_reads_zero(folder):
    (folder / REPORTS / "5_route_drc.rpt").write_text("\n\n")
    route_log(folder, [3, 0])
    code, values = figures(folder)
    assert code == 0
    assert values["route_drc"] == "0"
