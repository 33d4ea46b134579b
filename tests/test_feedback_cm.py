import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sch"))
import sda_feedback_cm as cm  # noqa: E402

CASES = Path(__file__).parent / "cases" / "feedback_cm"


def body_only(w, l):
    return 0.02 / math.sqrt(w * l), 0.0


def test_segments_by_string_and_side():
    found = cm.segments(CASES / "netlist.spice")
    assert found["xrinn0_1"] == ("rin", "N", 1.0, 4.0)
    assert found["xrgp0_0"] == ("rg", "P", 4.0, 1.0)
    assert found["xrfn_0"] == ("rf", "N", 1.0, 16.0)
    assert "xrdummy0" not in found
    assert len(found) == 7


def test_known_terms():
    found = cm.segments(CASES / "netlist.spice")
    low, high = cm.sensitivities(CASES / "sens_low.txt"), cm.sensitivities(CASES / "sens_high.txt")
    terms = cm.terms(found, low, high, body_only)
    # rin: two n units at 0.05 V and one p unit at 0.1 V a unit of relative change, each with 1% sigma
    assert terms["rin"] == pytest.approx(math.sqrt(2 * (0.05 * 0.01) ** 2 + (0.1 * 0.01) ** 2), rel=1e-9)
    assert terms["rf"] == pytest.approx(math.sqrt(2) * 0.01 * 0.005, rel=1e-9)
    assert terms["rg"] == 0.0


def test_sides_swapped_give_the_same_term():
    found = cm.segments(CASES / "netlist.spice")
    low, high = cm.sensitivities(CASES / "sens_low.txt"), cm.sensitivities(CASES / "sens_high.txt")
    assert cm.terms(found, high, low, body_only) == pytest.approx(cm.terms(found, low, high, body_only))


def test_kit_sigmas():
    body, head = cm.reference_sigmas(0.35, 48, 0.03552, 0.0761)
    assert body == pytest.approx(0.03552 / math.sqrt(16.8))
    assert head == pytest.approx(0.0761 / math.sqrt(0.875))
    body, head = cm.reference_sigmas(1.41, 422, 0.03552, 0.0761)
    assert head == pytest.approx(0.0761 / math.sqrt(1.935 * 3))
    body, head = cm.simulated_sigmas(1.41, 422, 0.0206, 0.063)
    assert body == pytest.approx(0.0206 / math.sqrt(1.41 * 422))
    assert head == pytest.approx(0.063 / math.sqrt(1.41))


def test_coefficient_read_and_missing():
    assert cm.coefficient(CASES / "model.spice", "body_pelgrom") == 0.03552
    with pytest.raises(cm.BadData):
        cm.coefficient(CASES / "model.spice", "sw_mm_sky130_fd_pr__res_high_po")


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(cm.BadData):
        cm.sensitivities(CASES / "garbled_sens.txt")
    with pytest.raises(OSError):
        cm.sensitivities(tmp_path / "absent.txt")
    found = cm.segments(CASES / "netlist.spice")
    low = cm.sensitivities(CASES / "sens_low.txt")
    short = tmp_path / "short.txt"
    short.write_text("".join(line for line in (CASES / "sens_high.txt").read_text().splitlines(True) if "xrinn0_1" not in line))
    with pytest.raises(cm.BadData):
        cm.terms(found, low, cm.sensitivities(short), body_only)
    lacking = tmp_path / "lacking.spice"
    lacking.write_text("".join(line for line in (CASES / "netlist.spice").read_text().splitlines(True) if "XRG" not in line))
    with pytest.raises(cm.BadData):
        cm.segments(lacking)
    stray = tmp_path / "stray.spice"
    stray.write_text((CASES / "netlist.spice").read_text().replace("XRDUMMY0 vss vss", "XRSPARE0 vss vinn"))
    with pytest.raises(cm.BadData):
        cm.segments(stray)
    with pytest.raises(SystemExit):
        cm.main([])
