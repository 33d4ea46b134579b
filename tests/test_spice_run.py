import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import spice_run  # noqa: E402

DIVIDER = ["vsupply top 0 1", "xhalf top 0 middle divider", ".control", "op", "let level = v(middle)",
           "echo level = $&level", ".endc"]


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    """A run folder with an empty header and a netlist that defines the divider as signoff's copy, at a quarter."""
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text(".subckt divider top bottom middle\nrtop top middle 3k\nrbottom middle bottom 1k\n.ends\n")
    for name, value in (("DIR", tmp_path), ("HEADER", tmp_path / "header.spice"), ("NETLIST", tmp_path / "cells.spice"),
                        ("CORNER", "tt_1v80_27")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return tmp_path


def test_own_copy_of_a_listed_cell_is_left_out(signoff):
    own = [".subckt divider top bottom middle", "rtop top middle 1k", "+ ", "rbottom middle bottom 1k", ".ends divider"]
    found = spice_run.simulate("test", "divider", own + DIVIDER)
    assert found["level"] == pytest.approx(0.25)
    assert "redefinition" not in (signoff / "divider.log").read_text()
    assert ".subckt divider" not in (signoff / "divider.sp").read_text().split(".include")[-1]


def test_a_subcircuit_defined_twice_fails(signoff):
    twice = [".subckt load a b", "r1 a b 1k", ".ends", ".subckt load a b", "r1 a b 2k", ".ends", "xload middle 0 load"]
    with pytest.raises(SystemExit, match="twice"):
        spice_run.simulate("test", "twice", twice + DIVIDER)
    assert "redefinition of .subckt load" in (signoff / "twice.log").read_text()


def test_an_unterminated_own_copy_fails(signoff):
    with pytest.raises(SystemExit, match="no .ends"):
        spice_run.simulate("test", "open", [".subckt divider top bottom middle", "r1 top middle 1k"] + DIVIDER)


# the current of b1 is the cube root of v(b) - 1, on which newton's steps diverge; without gmin and
# source stepping ngspice goes straight to its transient fallback
FALLBACK = [".options gminsteps=0 srcsteps=0", "v1 a 0 5", "r1 a b 1g", "b1 b 0 i = 1e-3*(v(b)-1)/pow(abs(v(b)-1)+1e-12, 0.667)", "c1 b 0 1p",
            ".control", "op", "let level = v(b)", "echo level = $&level", ".endc"]


def test_transient_fallback_fails_operating_points(signoff):
    with pytest.raises(SystemExit, match="transient fallback"):
        spice_run.simulate("test", "fallback", FALLBACK, operating_points=True)
    assert "Transient op started" in (signoff / "fallback.log").read_text()
    assert "level" in spice_run.simulate("test", "fallback", FALLBACK)
    assert spice_run.simulate("test", "divider", DIVIDER, operating_points=True)["level"] == pytest.approx(0.25)
