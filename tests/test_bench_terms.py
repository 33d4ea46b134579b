import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import cm_terms  # noqa: E402
import corner_run  # noqa: E402
import feedback_strings  # noqa: E402
import wire_caps  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_capacitance_per_net_of_a_small_cell(capsys):
    wire_caps.main([str(CASES / "wire_caps_small.spice"), "--nets", "a", "b", "c"])
    printed = capsys.readouterr().out
    assert "in all, counting coupling: 500.0 fF (6 capacitors)" in printed
    assert "| a |  | 100.0 | 30.0 | 130.0 |" in printed
    assert "| b |  | 20.0 | 80.0 | 100.0 |" in printed
    assert "| c |  | 300.0 | 50.0 | 350.0 |" in printed


def test_capacitance_units():
    assert wire_caps.farads("1e-13") == pytest.approx(100e-15)
    assert wire_caps.farads("0.3p") == pytest.approx(300e-15)
    assert wire_caps.farads("50f") == pytest.approx(50e-15)
    assert wire_caps.farads("2.5fF") == pytest.approx(2.5e-15)
    assert wire_caps.farads("1meg") == pytest.approx(1e6)
    with pytest.raises(wire_caps.BadNetlist):
        wire_caps.farads("3e-1x4")


def test_ground_and_coupling_are_told_apart():
    nets = wire_caps.per_net([("a", "vss", 1e-15), ("vss", "b", 4e-15), ("a", "b", 2e-15), ("b", "0", 8e-15)], {"vss", "0"})
    assert nets["a"] == pytest.approx([1e-15, 2e-15])
    assert nets["b"] == pytest.approx([12e-15, 2e-15])


@pytest.mark.parametrize("case", ["wire_caps_truncated.spice", "wire_caps_garbled.spice", "wire_caps_no_capacitor.spice",
                                  "wire_caps_stray_line.spice", "wire_caps_missing.spice"])
def test_bad_netlists_fail(case):
    with pytest.raises(SystemExit, match="wire_caps"):
        wire_caps.main([str(CASES / case), "--nets", "a"])


def test_a_net_without_capacitance_fails():
    with pytest.raises(SystemExit, match="no capacitor touches d"):
        wire_caps.main([str(CASES / "wire_caps_small.spice"), "--nets", "a", "d"])


GLOBAL = """* global parameters
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT
+ sw_mm_sky130_fd_pr__res_high_po = 2.060e-02 ;  300 Ohm-sq Poly resistor
+ sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e-02 ;  Poly resistor head
"""
LOG = """static_error_mv = 2.5
device m.xcmfb.xmdiode.msky130_fd_pr__nfet_01v8 transfer 6 width 3e-06 length 3e-06 count 14
device m.xota.xmtail.msky130_fd_pr__pfet_01v8 transfer -3 width 4e-06 length 8e-06 count 72
resistor r.xcmfb.xrsum transfer -2 head 200 body 12000
resistor r.xcmfb.xrmirror transfer 3 head 200 body 12000
restored_error_mv = 2.5
"""
DECK = """cm_terms
.subckt sda_cmfb vdd vss voutp voutn vref cmctl vbn vbnc shift mirror
XMDIODE diodedrain cmctl vss vss sky130_fd_pr__nfet_01v8 L=3 W=3 nf=1 mult=14 m=14
XRSUM sumdeg vdd vdd sky130_fd_pr__res_high_po W=1.41 L=56 mult=1 m=1
XRMIRROR mirrordeg vdd vdd sky130_fd_pr__res_high_po W=1.41
+ L=56 mult=1 m=1
.ends
xota vdd 0 vinp vinn outp outn foldp foldn cmctl vbp vbpc vbnc vbn sda_ota
xcmfb vdd 0 outp outn vref cmctl vbn vbnc shift shift
+ sda_cmfb
"""


def test_mismatch_terms_of_known_devices():
    rows, total = cm_terms.terms(cm_terms.devices(LOG), cm_terms.cells(DECK), cm_terms.coefficients(GLOBAL))
    diode, tail = rows
    assert diode[:6] == ("MDIODE", "sda_cmfb", "nfet_01v8", 14, pytest.approx(3), pytest.approx(3))
    # the kit's geometry factor of nfet_01v8 at 3/3, worked by hand: 1.01333 x 1.04667 x 1.00522
    assert diode[7] == pytest.approx(1.066161 * 3.356 / math.sqrt(126), rel=1e-6)
    assert diode[8] == pytest.approx(6 * 1.066161 * 3.356 / math.sqrt(126), rel=1e-6)
    assert tail[:4] == ("MTAIL", "sda_ota", "pfet_01v8", 72)
    assert tail[8] == pytest.approx(-3 * 5.856 / math.sqrt(288 * 8))
    assert total == pytest.approx(math.hypot(diode[8], tail[8]))


def test_garbled_or_missing_device_lines_fail():
    with pytest.raises(ValueError, match="garbled"):
        cm_terms.devices(LOG.replace("transfer -3", "transfer nan"))
    with pytest.raises(ValueError, match="garbled"):
        cm_terms.devices(LOG.replace(" count 72", ""))
    with pytest.raises(ValueError, match="0 fingers"):
        cm_terms.terms(cm_terms.devices(LOG.replace("count 72", "count 0")), cm_terms.cells(DECK), cm_terms.coefficients(GLOBAL))
    with pytest.raises(ValueError, match="no device"):
        cm_terms.devices("static_error_mv = 2.5\n")
    with pytest.raises(ValueError, match="no mismatch coefficient"):
        cm_terms.terms(cm_terms.devices(LOG), cm_terms.cells(DECK), cm_terms.coefficients(GLOBAL.replace("pfet", "qfet")))
    with pytest.raises(ValueError, match="no instance xota"):
        cm_terms.terms(cm_terms.devices(LOG), cm_terms.cells(DECK.replace("xota", "xamp")), cm_terms.coefficients(GLOBAL))
    with pytest.raises(ValueError):
        cm_terms.coefficients("* nothing here\n")


def test_the_geometry_factor_is_nfet_01v8s_alone():
    assert cm_terms.scale("nfet_01v8", 3, 3) == pytest.approx(1.066161, rel=1e-6)
    assert cm_terms.scale("nfet_01v8", 3, 12) < cm_terms.scale("nfet_01v8", 1.5, 6)
    assert cm_terms.scale("pfet_01v8", 0.42, 0.5) == 1.0
    assert cm_terms.scale("nfet_01v8_lvt", 0.42, 0.5) == 1.0


def test_resistor_terms_of_known_resistors():
    rows = cm_terms.resistor_terms(cm_terms.resistors(LOG), cm_terms.cells(DECK), cm_terms.sizes(DECK),
                                   cm_terms.resistor_coefficients(GLOBAL))
    rsum, rmirror = rows
    # body 2.06 % / sqrt(1.41 x 56) of 12 kohm and head 6.3 % / sqrt(1.41) of 200 ohm, over 12.2 kohm
    assert rsum[:6] == ("RSUM", "sda_cmfb", "res_high_po", 1, pytest.approx(1.41), pytest.approx(56))
    assert rsum[7] == pytest.approx(0.244051, rel=1e-5)
    assert rsum[8] == pytest.approx(-2 * 0.244051, rel=1e-5)
    assert rmirror[8] == pytest.approx(3 * 0.244051, rel=1e-5)


def test_garbled_or_missing_resistor_lines_fail():
    coefficient = cm_terms.resistor_coefficients(GLOBAL)
    with pytest.raises(ValueError, match="garbled"):
        cm_terms.resistors(LOG.replace("head 200 body 12000", "head 200"))
    with pytest.raises(ValueError, match="no resistor line"):
        cm_terms.resistors(LOG.replace("resistor ", "device_ "))
    with pytest.raises(ValueError, match="no W or L"):
        cm_terms.sizes(DECK.replace("W=1.41 L=56", "W=1.41"))
    with pytest.raises(ValueError, match="has no res_high_po xrmirror"):
        cm_terms.resistor_terms(cm_terms.resistors(LOG), cm_terms.cells(DECK), cm_terms.sizes(DECK.replace("XRMIRROR", "XRM")),
                                coefficient)
    with pytest.raises(ValueError, match="ohm"):
        cm_terms.resistor_terms(cm_terms.resistors(LOG.replace("head 200", "head 0")), cm_terms.cells(DECK), cm_terms.sizes(DECK),
                                coefficient)
    with pytest.raises(ValueError, match="head mismatch"):
        cm_terms.resistor_coefficients(GLOBAL.replace("res_generic_po_head", "res_other"))


def strings_log(rin=191.14, stray=1e-18, skip=None):
    lines = []
    for across in (0.1, 0.3, 0.5):
        for name, value in (("rin_n", rin), ("rf_n", 779.53), ("rg_n", 438.49), ("rin_p", rin), ("rf_p", 779.53), ("rg_p", 438.49)):
            if (name, across) != skip:
                lines.append(f"string {name} across {across} kohm {value}")
        lines.append(f"stray across {across} amps {stray}")
    return "\n".join(lines) + "\n"


def test_string_resistances_are_read_by_name_and_voltage():
    found = feedback_strings.resistances(strings_log())
    assert found["rin_n", 0.3] == pytest.approx(191.14)
    assert found["rg_p", 0.5] == pytest.approx(438.49)
    assert "| Rf, vinn to voutp | 779.53 | 779.53 | 779.53 |" in feedback_strings.table(found, "tt_1v80_27")


def test_bad_string_logs_fail():
    with pytest.raises(ValueError, match="lacks rf_p at 0.3 V"):
        feedback_strings.resistances(strings_log(skip=("rf_p", 0.3)))
    with pytest.raises(ValueError, match="garbled"):
        feedback_strings.resistances(strings_log().replace("kohm 438.49", "kohm -", 1))
    with pytest.raises(ValueError, match="open, shorted or reversed"):
        feedback_strings.resistances(strings_log(rin=-191.14))
    with pytest.raises(ValueError, match="carries current"):
        feedback_strings.resistances(strings_log(stray=1e-9))
    with pytest.raises(ValueError, match="stray"):
        feedback_strings.resistances(strings_log().replace("stray across 0.5", "strays across 0.5"))


def test_corner_header_takes_passives_and_conditions_from_the_limits_file():
    entry = corner_run.corner("ss_1v62_m40")
    lines = corner_run.header(entry)
    assert any(line.endswith("continuous/parameters_fet_ss.spice") for line in lines)
    assert any(line.endswith("rescap/res_high__cap_high.spice") for line in lines)
    assert not any("res_nom" in line or "res_typical" in line for line in lines)
    assert lines[-2:] == [".temp -40", ".param vdd=1.62"]
    typical = corner_run.header(corner_run.corner("tt_1v80_27"))
    assert any(line.endswith("rescap/res_typical__cap_typical.spice") for line in typical)
    with pytest.raises(corner_run.RunError):
        corner_run.corner("tt_1v90_27")


def test_runs_at_a_corner_and_fails_on_errors(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\nvtop top 0 {vdd}\nrtop top middle 3k\nrbottom middle 0 1k\n"
                    ".control\nop\nlet level = v(middle)\necho level = $&level\n.endc\n.end\n")
    found = corner_run.run(deck, tmp_path / "ss", "ss_1v62_m40")
    assert found["level"] == pytest.approx(1.62 / 4)
    assert "set num_threads=1" in (tmp_path / "ss/.spiceinit").read_text()
    deck.write_text(deck.read_text().replace("rbottom middle 0 1k", "rbottom middle 0 1k\nxmissing middle 0 nowhere"))
    with pytest.raises(corner_run.RunError):
        corner_run.run(deck, tmp_path / "broken", "tt_1v80_27")


def test_transient_fallback_voids_a_run():
    assert corner_run.failures("Note: Transient op started\nlevel = 1\n")
    assert corner_run.failures("Error: no such vector v(nowhere)\n")
    assert not corner_run.failures("Note: Starting true gmin stepping\nlevel = 1\n")
