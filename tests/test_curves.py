import math
from pathlib import Path

import numpy
import pytest
from PIL import Image

from doc import curves
from meas.table import BadData

CASES = Path(__file__).parent / "cases"
LOOP_COLUMNS = ["frequency", "vx_re", "vx_im", "vy_re", "vy_im", "ip_re", "ip_im"]


def write(path, columns, rows):
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


def two_pole(frequency, gain=100.0, first=10e3, second=2e6):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def loop_table(path, loop_gain):
    """The probe runs of a circuit with this loop gain, 20 points a decade from 1 kHz to 1 GHz."""
    load, drive = 1e-6, 2e-6
    rows = []
    for frequency in numpy.logspace(3, 9, 121):
        forward = -loop_gain(frequency) * (drive + load)
        vx = (forward - load) / (drive + load - forward)
        ip = load / (drive + load - forward)
        rows.append([frequency, vx.real, vx.imag, (vx + 1).real, (vx + 1).imag, ip.real, ip.imag])
    return write(path, LOOP_COLUMNS, rows)


def run_folder(path, cells="* sda_core, extracted by Magic\n.subckt sda_core vdd vss\n.ends\n", deck="loops\n"):
    path.mkdir(parents=True)
    (path / "cells.spice").write_text(cells)
    (path / "run.sp").write_text(deck)
    (path / "run.log").write_text("done\n")
    return path


def tone(frequency=10e3, parts=((1, 0.5),), step=50e-9, stop=500e-6):
    times = numpy.arange(round(stop / step) + 1) * step
    values = sum(amplitude * numpy.sin(2 * math.pi * order * frequency * times + 0.3 * order) for order, amplitude in parts)
    return times, values


def test_loop_marks_of_two_poles(tmp_path):
    gain, first, second = 100.0, 10e3, 2e6
    square = (-(1 / first**2 + 1 / second**2) + math.sqrt((1 / first**2 + 1 / second**2) ** 2 - 4 * (1 - gain**2) / (first * second) ** 2)) \
        / (2 / (first * second) ** 2)
    ugf = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(ugf / first) + math.atan(ugf / second))
    _, loop, found_ugf, found_margin = curves.loop_gain(loop_table(tmp_path / "dm.txt", two_pole))
    assert found_ugf == pytest.approx(ugf, rel=0.01)
    assert found_margin == pytest.approx(margin, abs=0.3)
    assert 40 < margin < 80 and 0.5e6 < ugf < 1.5e6
    assert abs(loop[0]) == pytest.approx(abs(two_pole(1e3)), rel=1e-4)


def test_loop_curves_are_drawn_small(tmp_path):
    folder = run_folder(tmp_path / "spec/loops/tt_1v80_27")
    loop_table(folder / "dm.txt", two_pole)
    loop_table(folder / "cm.txt", lambda frequency: two_pole(frequency, gain=50.0, first=40e3))
    curves.main(["--loops", str(folder), "--out", str(tmp_path / "curves")])
    for name in ("dm_loop.png", "cm_loop.png"):
        path = tmp_path / "curves" / name
        assert Image.open(path).size == (640, 400)
        assert path.stat().st_size < 60e3


def test_loop_refuses_missing_garbled_and_unknown_runs(tmp_path):
    with pytest.raises(SystemExit):
        curves.main(["--loops", str(tmp_path / "tt_1v80_27"), "--out", str(tmp_path / "curves")])
    folder = run_folder(tmp_path / "garbled/tt_1v80_27")
    loop_table(folder / "dm.txt", two_pole)
    (folder / "cm.txt").write_text((CASES / "garbled_loop.txt").read_text())
    with pytest.raises(SystemExit):
        curves.main(["--loops", str(folder), "--out", str(tmp_path / "curves")])
    folder = run_folder(tmp_path / "no_core/tt_1v80_27", cells="* sda_bias\n.subckt sda_bias vdd vss\n.ends\n")
    loop_table(folder / "dm.txt", two_pole)
    loop_table(folder / "cm.txt", two_pole)
    with pytest.raises(SystemExit):
        curves.main(["--loops", str(folder), "--out", str(tmp_path / "curves")])
    assert not (tmp_path / "curves").exists()


def test_spectrum_of_a_one_percent_third_harmonic():
    times, values = tone(parts=((1, 0.5), (2, 5e-4), (3, 5e-3)))
    frequencies, levels, fundamental, harmonics, thd = curves.spectrum(times, values, 10e3, 100e-6, 4)
    assert fundamental == 4 and frequencies[fundamental] == pytest.approx(10e3)
    assert levels[fundamental] == pytest.approx(0)
    assert dict(harmonics)[3] == pytest.approx(-40, abs=0.01)
    assert dict(harmonics)[2] == pytest.approx(-60, abs=0.01)
    assert dict(harmonics)[4] < -200
    assert thd == pytest.approx(10 * math.log10(1e-4 + 1e-6), abs=0.01)


def test_spectrum_refuses_a_wrong_fundamental_and_uneven_samples():
    times, values = tone()
    with pytest.raises(BadData):
        curves.spectrum(times, values, 5e3, 100e-6, 2)
    times[2000] += 10e-9
    with pytest.raises(BadData):
        curves.spectrum(times, values, 10e3, 100e-6, 4)
    times, values = tone(step=30e-9)
    with pytest.raises(BadData):
        curves.spectrum(times, values, 10e3, 100e-6, 4)


def test_spectrum_is_drawn_from_a_thd_run(tmp_path):
    folder = run_folder(tmp_path / "spec/thd/tt_1v80_27_vicm_0.4", deck="thd\n")
    (folder / "post.log.cmd").write_text(f"cd {tmp_path} && bash -e -o pipefail -c "
                                         "'python3 -m meas.thd thd.txt --frequency 10e3 --start 100e-6 --periods 4'\n")
    write(folder / "thd.txt", ["time", "output"], zip(*tone(parts=((1, 0.5), (3, 5e-3)))))
    curves.main(["--thd", str(folder), "--out", str(tmp_path / "curves")])
    assert Image.open(tmp_path / "curves/spectrum.png").size == (640, 400)
    (folder / "thd.txt").write_text((CASES / "ragged_wave.txt").read_text())
    with pytest.raises(SystemExit):
        curves.main(["--thd", str(folder), "--out", str(tmp_path / "again")])


def test_spectrum_needs_the_window_of_its_measurement(tmp_path):
    folder = run_folder(tmp_path / "spec/thd/tt_1v80_27_vicm_0.4", deck="thd\n")
    write(folder / "thd.txt", ["time", "output"], zip(*tone()))
    with pytest.raises(SystemExit):
        curves.main(["--thd", str(folder), "--out", str(tmp_path / "curves")])
    (folder / "post.log.cmd").write_text("cd /tmp && bash -e -o pipefail -c 'python3 -m meas.thd thd.txt --frequency 10e3'\n")
    with pytest.raises(SystemExit):
        curves.main(["--thd", str(folder), "--out", str(tmp_path / "curves")])
    assert not (tmp_path / "curves").exists()


def test_limit_lines_come_from_their_rows():
    assert curves.limit("output_cm") == 15
    assert curves.limit("offset") == 250
    with pytest.raises(BadData):
        curves.limit("trim_span")


def test_output_common_mode_in_millivolts(tmp_path):
    times = numpy.linspace(0, 300e-6, 301)
    swing = 0.25 * numpy.sin(2 * math.pi * 10e3 * times)
    path = write(tmp_path / "tone.txt", curves.TONE_COLUMNS,
                 zip(times, 0.81 + swing, 0.81 - swing, numpy.full_like(times, 0.8)))
    time_us, common_mv = curves.output_common_mode(path)
    assert time_us[-1] == pytest.approx(300)
    assert common_mv == pytest.approx(numpy.full_like(times, 10.0), abs=1e-6)


def test_output_common_mode_needs_one_corner_and_its_waveforms(tmp_path):
    cells = "* sda_bias\n.subckt sda_bias vdd vss\n.ends\n"
    deck = ".subckt sda_ota vdd vss\n.ends\n.subckt sda_core_wires vss\n.ends\n"
    folders = [run_folder(tmp_path / f"spec/cm/{name}", cells, deck) for name in
               ("tt_1v80_27_sample_1", "tt_1v80_27_sample_2", "ss_1v62_95_sample_1")]
    times = numpy.linspace(0, 300e-6, 31)
    for folder in folders:
        write(folder / "tone.txt", curves.TONE_COLUMNS, zip(times, times * 0 + 0.802, times * 0 + 0.8, times * 0 + 0.8))
    curves.main(["--cm", str(folders[0]), str(folders[1]), "--out", str(tmp_path / "curves")])
    assert Image.open(tmp_path / "curves/output_cm.png").size == (640, 400)
    with pytest.raises(SystemExit):
        curves.main(["--cm", str(folders[0]), str(folders[2]), "--out", str(tmp_path / "mixed")])
    (folders[1] / "tone.txt").unlink()
    with pytest.raises(SystemExit):
        curves.main(["--cm", str(folders[0]), str(folders[1]), "--out", str(tmp_path / "missing")])


def test_run_conditions_from_folder_names():
    assert curves.condition("spec/thd/tt_1v80_27_vicm_0.4") == ("tt_1v80_27", "vicm 0.4 V")
    assert curves.condition("ss_1v62_m40_sample_5") == ("ss_1v62_m40", "sample 5")
    assert curves.condition("ff_1v98_m40") == ("ff_1v98_m40", "")
    with pytest.raises(BadData):
        curves.condition("nokit_sample_1")


def test_offsets_read_and_drawn(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("offset_before_uv,offset_after_uv\n" + "".join(f"{1000 * (k - 10)},{10 * (k - 10)}\n" for k in range(21)))
    before, after = curves.offsets(path)
    assert len(before) == 21 and before[0] == -10000 and after[-1] == 100
    curves.main(["--offsets", str(path), "--sweep-label", "model, tt_1v80_27", "--out", str(tmp_path / "curves")])
    assert Image.open(tmp_path / "curves/offset_histogram.png").size == (640, 400)


@pytest.mark.parametrize("name", ["absent.csv", "empty_offsets.csv", "garbled_offsets.csv", "offsets_wrong_columns.csv"])
def test_offsets_refuse_missing_empty_and_garbled_files(tmp_path, name):
    with pytest.raises(SystemExit):
        curves.main(["--offsets", str(CASES / name), "--sweep-label", "model", "--out", str(tmp_path)])
    assert not (tmp_path / "offset_histogram.png").exists()


def test_nothing_to_draw_fails():
    with pytest.raises(SystemExit):
        curves.main([])
