import cmath
import math
from pathlib import Path

import pytest

from meas import comparator, conversion, dac, function, loops, offset, settle, table, thd, trim, waveform

CASES = Path(__file__).parent / "cases"


def write(path, columns, rows):
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


def sampled(frequency, periods, per_period, parts, start=0.0):
    times = [start + index / (frequency * per_period) for index in range(periods * per_period)]
    values = [sum(amplitude * math.sin(2 * math.pi * order * frequency * (time - start)) for order, amplitude in parts) for time in times]
    return times, values


def test_thd_of_known_harmonics():
    times, values = sampled(10e3, 4, 400, [(1, 0.5), (2, 1e-3), (3, 5e-4)])
    amplitudes = thd.harmonics(times, values, 10e3, 0.0, 4, 9)
    assert amplitudes[0] == pytest.approx(0.5, rel=1e-6)
    assert thd.thd_dbc(amplitudes) == pytest.approx(20 * math.log10(math.hypot(1e-3, 5e-4) / 0.5), abs=0.01)


def test_thd_fundamental_peak_to_peak(tmp_path, capsys):
    times, values = sampled(10e3, 4, 400, [(1, 0.5), (2, 5e-4)])
    write(tmp_path / "thd.txt", ["time", "output"], zip(times, values))
    thd.main([str(tmp_path / "thd.txt"), "--frequency", "10e3", "--start", "0", "--periods", "4"])
    printed = capsys.readouterr().out
    assert "fundamental_vpp = 1\n" in printed
    assert "thd_dbc = -60.0000" in printed


def test_thd_refuses_missing_and_garbled_input(tmp_path):
    with pytest.raises(SystemExit):
        thd.main([str(tmp_path / "absent.txt"), "--frequency", "10e3", "--start", "0", "--periods", "4"])
    with pytest.raises(SystemExit):
        thd.main([str(CASES / "ragged_wave.txt"), "--frequency", "10e3", "--start", "0", "--periods", "1"])


def test_thd_refuses_a_record_shorter_than_the_periods_asked_for(tmp_path):
    times, values = sampled(10e3, 4, 400, [(1, 0.5), (2, 5e-4)])
    write(tmp_path / "half.txt", ["time", "output"], list(zip(times, values))[:800])
    write(tmp_path / "late.txt", ["time", "output"], list(zip(times, values))[800:])
    with pytest.raises(table.BadData):
        thd.harmonics(times[:800], values[:800], 10e3, 0.0, 4, 9)
    for name, start in (("half.txt", "0"), ("late.txt", "0"), ("late.txt", "-100e-6")):
        with pytest.raises(SystemExit):
            thd.main([str(tmp_path / name), "--frequency", "10e3", "--start", start, "--periods", "4"])
    thd.main([str(tmp_path / "half.txt"), "--frequency", "10e3", "--start", "0", "--periods", "2"])


def measured(loop_gain, load=1e-6, drive=2e-6):
    """The two probe runs that a circuit with this loop gain gives."""
    forward = -loop_gain * (drive + load)
    vx = (forward - load) / (drive + load - forward)
    ip = load / (drive + load - forward)
    return vx, vx + 1, ip


def two_pole(frequency, gain=100.0, first=10e3, second=2e6):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def analytic_margins(gain=100.0, first=10e3, second=2e6):
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle, gain, first, second)) > 1 else (low, middle)
    return low, 180 + math.degrees(cmath.phase(two_pole(low, gain, first, second)))


def test_loop_margins_of_two_poles():
    frequencies = [1e3 * 10 ** (index / 40) for index in range(241)]
    loop = [loops.return_ratio(*measured(two_pole(frequency))) for frequency in frequencies]
    assert loop[0] == pytest.approx(two_pole(frequencies[0]), rel=1e-9)
    ugf, margin, gain = loops.margins(frequencies, loop)
    expected_ugf, expected_margin = analytic_margins()
    assert ugf == pytest.approx(expected_ugf, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert gain == pytest.approx(100, rel=0.01)


def test_loop_sign_is_caught():
    frequencies = [1e3 * 10 ** (index / 40) for index in range(241)]
    positive = [loops.return_ratio(*measured(-two_pole(frequency))) for frequency in frequencies]
    with pytest.raises(table.BadData):
        loops.margins(frequencies, positive)


def test_loop_refuses_garbled_and_flat_input(tmp_path):
    with pytest.raises(table.BadData):
        loops.sweep(CASES / "garbled_loop.txt")
    with pytest.raises(table.BadData):
        loops.margins([1e3, 1e4, 1e5], [0.5, 0.4, 0.3])


def test_loops_main_prints_ratio(tmp_path, capsys):
    frequencies = [1e3 * 10 ** (index / 40) for index in range(241)]
    for name, second in (("dm", 2e6), ("cm", 4e6)):
        rows = []
        for frequency in frequencies:
            vx, vy, ip = measured(two_pole(frequency, second=second))
            rows.append((frequency, vx.real, vx.imag, vy.real, vy.imag, ip.real, ip.imag))
        write(tmp_path / f"{name}.txt", loops.COLUMNS, rows)
    loops.main([str(tmp_path / "dm.txt"), str(tmp_path / "cm.txt")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    dm, cm = analytic_margins(second=2e6)[0], analytic_margins(second=4e6)[0]
    assert float(printed["ugf_ratio"]) == pytest.approx(cm / dm, rel=0.01)
    assert "local_pm_deg" not in printed


def test_loops_main_prints_a_local_loop(tmp_path, capsys):
    frequencies = [1e3 * 10 ** (index / 40) for index in range(321)]
    for name, gain, first, second in (("dm", 100.0, 10e3, 2e6), ("cm", 100.0, 10e3, 4e6), ("local", 80.0, 300e3, 30e6)):
        rows = []
        for frequency in frequencies:
            vx, vy, ip = measured(two_pole(frequency, gain=gain, first=first, second=second))
            rows.append((frequency, vx.real, vx.imag, vy.real, vy.imag, ip.real, ip.imag))
        write(tmp_path / f"{name}.txt", loops.COLUMNS, rows)
    loops.main([str(tmp_path / name) for name in ("dm.txt", "cm.txt", "local.txt")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    ugf, margin = analytic_margins(gain=80.0, first=300e3, second=30e6)
    assert float(printed["local_ugf_mhz"]) == pytest.approx(ugf / 1e6, rel=0.01)
    assert float(printed["local_pm_deg"]) == pytest.approx(margin, abs=0.5)
    assert float(printed["local_loop_gain"]) == pytest.approx(80, rel=0.01)


def test_loops_main_fails_on_a_garbled_local_loop(tmp_path):
    frequencies = [1e3 * 10 ** (index / 40) for index in range(241)]
    for name in ("dm", "cm"):
        rows = []
        for frequency in frequencies:
            vx, vy, ip = measured(two_pole(frequency))
            rows.append((frequency, vx.real, vx.imag, vy.real, vy.imag, ip.real, ip.imag))
        write(tmp_path / f"{name}.txt", loops.COLUMNS, rows)
    with pytest.raises(SystemExit):
        loops.main([str(tmp_path / "dm.txt"), str(tmp_path / "cm.txt"), str(CASES / "garbled_loop.txt")])


def start_up(tau=2e-6, enable_at=1e-6, final=0.8, reference=0.8, rail=1.8, offset=5e-3, stop=33e-6, step=2e-8,
             dm_tau=1e-6, falling=False):
    """Record of one start-up: outputs released from a rail at the enable's edge towards final."""
    rows = []
    for index in range(round(stop / step) + 1):
        time = index * step
        after = max(0.0, time - enable_at)
        common = final + (rail - final) * math.exp(-after / tau)
        difference = offset * math.exp(-after / dm_tau)
        enable = 1.8 if (time >= enable_at) != falling else 0.0
        rows.append((time, common, difference, reference, enable))
    return rows


def settle_files(tmp_path, records, stops=None, name="startup.txt"):
    for index, rows in enumerate(records):
        write(tmp_path / f"run{index}.txt", settle.RECORD, rows)
    write(tmp_path / name, settle.RUNS, [(stop, 0.0) for stop in (stops or [33e-6] * len(records))])
    return [str(tmp_path / f"run{index}.txt") for index in range(len(records))] + ["--runs", str(tmp_path / name)]


TOLERANCES = ["--cm-tolerance", "0.015", "--dm-tolerance", "1e-3", "--shortest", "30e-6"]


def test_settling_of_exponentials_from_either_side():
    times = [index * 1e-8 for index in range(3001)]
    for sign in (1, -1):
        values = [0.8 + sign * 0.8 * math.exp(-max(0.0, time - 1e-6) / 2e-6) for time in times]
        expected = 2e-6 * math.log(0.8 / 0.015)
        assert settle.settling_time(times, values, 0.8, 0.015, 1e-6) == pytest.approx(expected, rel=1e-3)


def test_settling_refuses_a_signal_that_never_settles():
    with pytest.raises(settle.NotSettled) as raised:
        settle.settling_time([0, 1e-6, 2e-6], [0.0, 0.5, 0.7], 0.8, 0.015, 0.5e-6)
    assert raised.value.bound == pytest.approx(1.5e-6)


def test_start_up_from_either_rail_settles_to_the_reference_after_the_enable(tmp_path, capsys):
    # the enable's step between samples puts its edge half a sample, 0.01 us, before the release
    for rail, start in ((0.0, 0.8), (1.8, 1.0)):
        settle.main(settle_files(tmp_path, [start_up(rail=rail, enable_at=3e-6)]) + TOLERANCES)
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["settle_cm_us"]) == pytest.approx(2 * math.log(start / 0.015) + 0.01, abs=2e-3)
        assert float(printed["settle_dm_us"]) == pytest.approx(math.log(5) + 0.01, abs=2e-3)
        assert float(printed["settle_us"]) == float(printed["settle_cm_us"])


def test_settle_main_takes_the_worst_in_either_order(tmp_path, capsys):
    fast, slow = start_up(tau=1e-6), start_up(tau=3e-6)
    for order in ((fast, slow), (slow, fast)):
        settle.main(settle_files(tmp_path, order) + TOLERANCES)
        name, value = capsys.readouterr().out.splitlines()[-1].split(" = ")
        assert name == "settle_us"
        assert float(value) == pytest.approx(3 * math.log(1.0 / 0.015) + 0.01, abs=2e-3)


def test_settle_gives_a_bias_that_never_starts_the_whole_record(tmp_path, capsys):
    # the outputs fall to 0.35 V and rest there: settled to their own last sample, not to vref; the
    # record covers 32 us after the enable at 1 us, less the half sample of the enable's edge
    for record, late in ((start_up(final=0.35), "common mode"), (start_up(final=0.8, reference=0.78), "common mode"),
                         (start_up(offset=0.5, dm_tau=1e-3), "difference")):
        settle.main(settle_files(tmp_path, [record]) + TOLERANCES)
        lines = capsys.readouterr().out.splitlines()
        assert [line for line in lines if "not settled" in line][0].startswith(f"{tmp_path}/run0.txt: {late} not settled")
        assert float(lines[-1].split(" = ")[1]) == pytest.approx(32.01, abs=2e-3)


def test_settle_fails_a_record_too_short_after_the_enable(tmp_path):
    with pytest.raises(SystemExit, match="less than 30 us"):
        settle.main(settle_files(tmp_path, [start_up(enable_at=4e-6)]) + TOLERANCES)


def test_settle_fails_a_record_cut_short(tmp_path):
    # cut while still rising, and cut after settling: both stop before the deck's stop time
    for rows in (start_up(tau=10e-6)[:400], start_up()[:1200]):
        with pytest.raises(SystemExit, match="stop time"):
            settle.main(settle_files(tmp_path, [rows]) + TOLERANCES)
    with pytest.raises(SystemExit, match="stop time"):
        settle.main(settle_files(tmp_path, [start_up()], stops=[44e-6]) + TOLERANCES)


def test_settle_fails_a_falling_or_missing_enable_edge(tmp_path):
    with pytest.raises(SystemExit, match="enable"):
        settle.main(settle_files(tmp_path, [start_up(falling=True)]) + TOLERANCES)
    flat = [(time, common, difference, reference, 0.0) for time, common, difference, reference, _ in start_up()]
    with pytest.raises(SystemExit, match="enable"):
        settle.main(settle_files(tmp_path, [flat]) + TOLERANCES)


def test_settle_fails_garbled_or_missing_input(tmp_path):
    files = settle_files(tmp_path, [start_up(), start_up()])
    with pytest.raises(SystemExit, match="2 runs for 1 records"):
        settle.main(files[1:] + TOLERANCES)
    with pytest.raises(SystemExit):
        settle.main([str(CASES / "ragged_wave.txt")] + files[-2:] + TOLERANCES)
    with pytest.raises(SystemExit):
        settle.main(files[:2] + ["--runs", str(tmp_path / "absent.txt")] + TOLERANCES)
    write(tmp_path / "old.txt", ["time", "common", "difference"], [row[:3] for row in start_up()])
    with pytest.raises(SystemExit, match="no column"):
        settle.main([str(tmp_path / "old.txt")] + settle_files(tmp_path, [start_up()])[1:] + TOLERANCES)


def test_conversion_gain():
    assert conversion.conversion_db(complex(1e-3, 0), complex(0, 1)) == pytest.approx(-60)
    assert conversion.conversion_db(complex(-2e-3, 0), complex(1, 0)) == pytest.approx(-53.979, abs=1e-3)
    with pytest.raises(table.BadData):
        conversion.conversion_db(0, 1)


def test_conversion_refuses_a_missing_file(tmp_path):
    with pytest.raises(SystemExit):
        conversion.main([str(tmp_path / "absent.txt")])


def held(name):
    return table.read(CASES / name, offset.HELD_COLUMNS)


def test_offset_takes_the_worst_common_mode_in_either_order(capsys):
    calibrated = table.read(CASES / "cal_done.txt", offset.COLUMNS)
    for name in ("held_cold_worst.txt", "held_high_worst.txt"):
        worst, untrimmed = offset.offsets(calibrated, held(name), 234e-6)
        assert worst == pytest.approx(277.5)
        assert untrimmed == pytest.approx(3000)
    worst, untrimmed = offset.offsets(table.read(CASES / "cal_middle_worst.txt", offset.COLUMNS),
                                      held("held_middle_worst.txt"), 234e-6)
    assert worst == pytest.approx(300)
    assert untrimmed == pytest.approx(3000)


def test_offset_refuses_a_late_done_and_an_unreproduced_code():
    calibrated = table.read(CASES / "cal_done.txt", offset.COLUMNS)
    with pytest.raises(table.BadData):
        offset.offsets(calibrated, held("held_cold_worst.txt"), 200e-6)
    with pytest.raises(table.BadData, match="without drift"):
        offset.offsets(calibrated, held("held_not_reproduced.txt"), 234e-6)


def test_held_offset_takes_the_worst_drift_in_either_order():
    for name in ("held_cold_worst.txt", "held_hot_worst.txt"):
        assert offset.held_offset(held(name)) == pytest.approx(225)


def test_held_offset_refuses_a_drift_that_did_not_happen():
    for name in ("held_no_drift.txt", "held_temperature_unchanged.txt", "held_supply_unchanged.txt"):
        with pytest.raises(table.BadData):
            offset.held_offset(held(name))


def test_offset_prints_every_figure_and_refuses_a_missing_held_file(capsys):
    log = ["--log", str(CASES / "held_points.log")]
    offset.main([str(CASES / "cal_done.txt"), "--held", str(CASES / "held_hot_worst.txt"), "--latest-done", "234e-6"] + log)
    assert capsys.readouterr().out.split() == ["code", "=", "255.5", "offset_uv", "=", "277.5", "untrimmed_offset_uv", "=", "3000",
                                               "held_offset_uv", "=", "225"]
    with pytest.raises(SystemExit):
        offset.main([str(CASES / "cal_done.txt"), "--held", str(CASES / "absent.txt"), "--latest-done", "234e-6"] + log)


def test_offset_fails_on_a_transient_fallback_at_a_drifted_point(capsys):
    arguments = [str(CASES / "cal_done.txt"), "--held", str(CASES / "held_hot_worst.txt"), "--latest-done", "234e-6"]
    offset.main(arguments + ["--log", str(CASES / "held_points.log")])
    assert "held_offset_uv = 225" in capsys.readouterr().out
    with pytest.raises(SystemExit, match="5 K 0.1 V 0.4 V converged only through"):
        offset.main(arguments + ["--log", str(CASES / "held_fallback.log")])
    for log in ("trim_points.log", "absent.log", "ragged_wave.txt"):
        with pytest.raises(SystemExit):
            offset.main(arguments + ["--log", str(CASES / log)])


def test_fallbacks_name_each_point():
    points, fell = offset.fallbacks((CASES / "held_fallback.log").read_text())
    assert len(points) == 9 and points[0] == "0 K 0 V 0.5 V"
    assert fell == ["5 K 0.1 V 0.4 V"]
    assert offset.fallbacks((CASES / "trim_points.log").read_text()) == (["code 256", "code 0", "code 511"], [])


def test_trim_span_is_the_smaller_end_in_either_order():
    assert trim.span(-0.1, 0.0, 0.12) == (pytest.approx(25), pytest.approx(0.22 / 511 / 4 * 1e6))
    assert trim.span(-0.12, 0.0, 0.1) == (pytest.approx(25), pytest.approx(0.22 / 511 / 4 * 1e6))
    with pytest.raises(table.BadData):
        trim.span(0.1, 0.0, 0.12)


def test_trim_refuses_an_empty_file():
    with pytest.raises(SystemExit):
        trim.main([str(CASES / "empty_trim.txt"), "--log", str(CASES / "trim_points.log")])


def test_trim_fails_on_a_transient_fallback(tmp_path, capsys):
    write(tmp_path / "trim.txt", ["bottom", "middle", "top"], [(-0.1, 0.0, 0.12)])
    trim.main([str(tmp_path / "trim.txt"), "--log", str(CASES / "trim_points.log")])
    assert capsys.readouterr().out.split() == ["span_mv", "=", "25", "lsb_uv", "=", "107.63"]
    for log in ("trim_fallback.log", "held_points.log", "absent.log"):
        with pytest.raises(SystemExit):
            trim.main([str(tmp_path / "trim.txt"), "--log", str(CASES / log)])


def whole_run(done_at=250e-6, clock_stops=True, gain=-4.0, offset=0.0):
    times = [index * 0.1e-6 for index in range(4101)]
    rows = []
    for time in times:
        tone = 0.0625 * math.sin(2 * math.pi * 10e3 * (time - 300e-6)) if time >= 300e-6 else 0.0
        done = 1.8 if time >= done_at else 0.0
        clocking = time < done_at or not clock_stops
        clock = 1.8 if clocking and (time * 1e6) % 1 >= 0.5 else 0.0
        bias = 0.0 if 60e-6 <= time < 72e-6 else 1.8
        rows.append((time, 2 * gain * tone + 4 * offset, 2 * tone, done, clock, bias, -100e-6))
    return {column: [row[index] for row in rows] for index, column in enumerate(function.COLUMNS)}


def test_function_of_a_good_run():
    errors, figures = function.judge(whole_run(), 1.8, 60e-6, 70.2e-6, 300e-6, 450e-6)
    assert errors == []
    assert figures["tone_gain"] == pytest.approx(4.0, rel=1e-3)
    assert figures["power_uw"] == pytest.approx(180, rel=1e-6)
    assert figures["done_us"] == pytest.approx(250, abs=0.2)


def test_function_counts_each_fault():
    assert len(function.judge(whole_run(done_at=320e-6), 1.8, 60e-6, 70.2e-6, 300e-6, 450e-6)[0]) == 1
    assert len(function.judge(whole_run(clock_stops=False), 1.8, 60e-6, 70.2e-6, 300e-6, 450e-6)[0]) == 1
    assert len(function.judge(whole_run(gain=-2.0), 1.8, 60e-6, 70.2e-6, 300e-6, 450e-6)[0]) == 1
    assert function.judge(whole_run(gain=4.0), 1.8, 60e-6, 70.2e-6, 300e-6, 450e-6)[0] == ["the output on the tone is not inverted"]
    assert function.judge(whole_run(done_at=1.0), 1.8, 60e-6, 70.2e-6, 300e-6, 450e-6)[0] == ["done never rose after en"]


def test_function_reads_the_offset_after_calibration():
    for offset in (-300e-6, 120e-6):
        errors, figures = function.judge(whole_run(offset=offset), 1.8, 60e-6, 70.2e-6, 300e-6, 450e-6)
        assert errors == []
        assert figures["offset_uv"] == pytest.approx(offset * 1e6, rel=1e-6)
    for offset in (-500e-6, 900e-6):
        errors, figures = function.judge(whole_run(offset=offset), 1.8, 60e-6, 70.2e-6, 300e-6, 450e-6)
        assert len(errors) == 1 and errors[0].startswith("the calibration left")
    assert function.judge(whole_run(offset=float("nan")), 1.8, 60e-6, 70.2e-6, 300e-6, 450e-6)[0] != []


def test_function_needs_a_quiet_window_and_its_limit(tmp_path):
    assert "done rose too late for a quiet window before the tone" in function.judge(
        whole_run(done_at=299.5e-6), 1.8, 60e-6, 70.2e-6, 300e-6, 450e-6)[0]
    run = whole_run()
    write(tmp_path / "tb.txt", function.COLUMNS, list(zip(*(run[name] for name in function.COLUMNS))))
    arguments = [str(tmp_path / "tb.txt"), "--enable-off", "60e-6", "--enable-on", "70.2e-6", "--tone-start", "300e-6", "--supply", "1.8"]
    function.main(arguments + ["--offset-limit", "450e-6"])
    with pytest.raises(SystemExit):
        function.main(arguments)


def test_waveform_average_and_crossings():
    times = [0.0, 1.0, 2.0, 3.0]
    assert waveform.average(times, [0.0, 2.0, 2.0, 0.0], 0.0, 3.0) == pytest.approx(4 / 3)
    assert waveform.crossings(times, [0.0, 2.0, 2.0, 0.0], 1.0) == [0.5]
    assert waveform.crossings(times, [0.0, 2.0, 2.0, 0.0], 1.0, rising=False) == [2.5]
    with pytest.raises(table.BadData):
        waveform.average(times, [0.0] * 4, 1.0, 5.0)


def test_windowed_rms_of_white_noise():
    frequencies = [1e3 * 10 ** (index / 40) for index in range(8 * 40 + 1)]
    density = [4e-16] * len(frequencies)
    expected = math.sqrt(4e-16 / (2 * 10e-9))
    assert comparator.windowed_rms(frequencies, density, 10e-9) == pytest.approx(expected, rel=0.01)
    assert comparator.windowed_rms(frequencies, density, 20e-9) == pytest.approx(expected / math.sqrt(2), rel=0.01)


def comparator_case(tmp_path, amplifier, window=10e-9, lsb_uv=150.0, kickback_uv=-60.0):
    frequencies = [1e3 * 10 ** (index / 40) for index in range(8 * 40 + 1)]
    rows = [(f, 4e-16, 1e-18, amplifier(f)) for f in frequencies]
    write(tmp_path / "spectrum.txt", ["frequency", "own", "lowpass", "amplifier"], rows)
    write(tmp_path / "values.txt", ["window", "lsb_uv", "kickback_uv"], [(window, lsb_uv, kickback_uv)])
    return [str(tmp_path / "spectrum.txt"), str(tmp_path / "values.txt")]


def printed_figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_comparator_main_refers_to_the_input(tmp_path, capsys):
    # amplifier noise through a 100 kHz lowpass, integrated from 1 kHz
    comparator.main(comparator_case(tmp_path, lambda f: 1e-13 / (1 + (f / 1e5) ** 2)))
    printed = printed_figures(capsys)
    own = math.sqrt(4e-16 / 20e-9) * 1e6
    amplifier = math.sqrt(1e-13 * 1e5 * (math.pi / 2 - math.atan(1e3 / 1e5))) * 1e6
    assert printed["comp_noise_uv"] == pytest.approx(own, rel=0.01)
    assert printed["amplifier_noise_uv"] == pytest.approx(amplifier, rel=0.01)
    assert printed["noise_per_step"] == pytest.approx(own / 4 / 150, rel=0.01)
    assert printed["decision_noise_per_step"] == pytest.approx(math.hypot(amplifier, own) / 4 / 150, rel=0.01)
    assert printed["kickback_offset_steps"] == pytest.approx(60 / 4 / 150, rel=1e-3)


def test_comparator_weights_the_amplifier_by_the_window(tmp_path, capsys):
    # white amplifier noise is seen only through the decision's window, like the comparator's own
    comparator.main(comparator_case(tmp_path, lambda f: 1e-16, window=20e-9, lsb_uv=100.0, kickback_uv=30.0))
    printed = printed_figures(capsys)
    own = math.sqrt(4e-16 / 40e-9) * 1e6
    amplifier = math.sqrt(1e-16 / 40e-9) * 1e6
    assert printed["amplifier_noise_uv"] == pytest.approx(amplifier, rel=0.01)
    assert printed["decision_noise_per_step"] == pytest.approx(math.hypot(amplifier, own) / 400, rel=0.01)
    assert printed["kickback_offset_steps"] == pytest.approx(30 / 400, rel=1e-3)


def test_comparator_refuses_a_missing_amplifier_and_a_garbled_step(tmp_path):
    frequencies = [1e3, 1e4, 1e5]
    write(tmp_path / "spectrum.txt", ["frequency", "own", "lowpass"], [(f, 4e-16, 1e-18) for f in frequencies])
    write(tmp_path / "values.txt", ["window", "lsb_uv", "kickback_uv"], [(10e-9, 150.0, 0.0)])
    with pytest.raises(SystemExit):
        comparator.main([str(tmp_path / "spectrum.txt"), str(tmp_path / "values.txt")])
    arguments = comparator_case(tmp_path, lambda f: 1e-16, lsb_uv=-150.0)
    with pytest.raises(SystemExit):
        comparator.main(arguments)
    (tmp_path / "values.txt").write_text("window lsb_uv kickback_uv\n1e-8 150 nan\n")
    with pytest.raises(SystemExit):
        comparator.main(arguments)


def test_comparator_refuses_negative_density_and_missing_values(tmp_path):
    with pytest.raises(table.BadData):
        comparator.windowed_rms([1e3, 1e4, 1e5], [1e-16, -1e-16, 1e-16], 10e-9)
    with pytest.raises(SystemExit):
        comparator.main([str(tmp_path / "absent.txt"), str(tmp_path / "absent_values.txt")])


def ramp(shortfall_at=None, shortfall=0.0, unit=13.7e-9):
    differential = []
    for code in range(512):
        value = (2 * code - 511) * unit
        if shortfall_at is not None and code >= shortfall_at:
            value -= shortfall
        differential.append(value)
    return list(range(512)), differential, [7e-6] * 512


def test_dac_smallest_step_at_a_rollover():
    codes, differential, total = ramp(shortfall_at=256, shortfall=2 * 13.7e-9 * 1.5)
    smallest, where, full_scale, spread = dac.steps(codes, differential, total)
    average = (differential[511] - differential[0]) / 511
    assert where == 256
    assert smallest == pytest.approx((2 * 13.7e-9 - 2 * 13.7e-9 * 1.5) / average)
    assert full_scale == pytest.approx((511 * 2 * 13.7e-9 - 2 * 13.7e-9 * 1.5) / 2 * 1e6)
    assert spread == 0


def test_dac_finds_the_smallest_step_wherever_it_lies():
    for where in (17, 496):
        codes, differential, total = ramp(shortfall_at=where, shortfall=13.7e-9)
        assert dac.steps(codes, differential, total)[1] == where


def test_dac_refuses_a_falling_ramp_and_a_moving_total():
    codes, differential, total = ramp()
    with pytest.raises(table.BadData):
        dac.steps(codes, differential[::-1], total)
    with pytest.raises(table.BadData):
        dac.steps(codes, differential, [7e-6 + 1e-8 * code for code in codes])
    with pytest.raises(table.BadData):
        dac.steps(codes[:-1], differential[:-1], total[:-1])


def test_dac_half_step_cell_in_lsb():
    codes, differential, total = ramp()
    average = (differential[511] - differential[0]) / 511
    points = [0, 255, 511]
    for cell in (0.5, 0.3):
        raised = [differential[code] + 2 * 13.7e-9 * cell for code in points]
        mean, low, high = dac.half_steps(differential, points, raised)
        assert mean == pytest.approx(cell)
        assert low == pytest.approx(mean) and high == pytest.approx(mean)
    raised = [differential[0] + 13.7e-9 * 1.2, differential[255] + 13.7e-9 * 0.8, differential[511] + 13.7e-9]
    mean, low, high = dac.half_steps(differential, points, raised)
    assert (low, high) == (pytest.approx(13.7e-9 * 0.8 / average), pytest.approx(13.7e-9 * 1.2 / average))


def test_dac_half_step_refuses_bad_codes(tmp_path):
    codes, differential, total = ramp()
    with pytest.raises(table.BadData):
        dac.half_steps(differential, [255], [differential[255]])
    with pytest.raises(table.BadData):
        dac.half_steps(differential, [255, 512], [0.0, 0.0])
    with pytest.raises(table.BadData):
        dac.half_steps(differential, [3, 3], [0.0, 0.0])
    write(tmp_path / "dac.txt", ["code", "differential", "total"], zip(codes, differential, total))
    with pytest.raises(SystemExit):
        dac.main([str(tmp_path / "dac.txt"), str(tmp_path / "absent.txt")])
