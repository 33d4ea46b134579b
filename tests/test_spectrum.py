import math

import numpy
import pytest

from meas import spectrum
from meas.table import BadData


def record(frequency=10e3, samples=4000, rate=1e6, third=0.01, sigma=1e-4):
    times = numpy.arange(1, samples + 1) / rate
    noise = numpy.random.default_rng(5).normal(0, sigma, samples)
    values = 0.5 * numpy.sin(2 * math.pi * frequency * times) + 0.5 * third * numpy.sin(6 * math.pi * frequency * times) + noise
    return list(times), list(values)


def test_known_tone_harmonic_and_noise():
    result = spectrum.analyse(*record(), 10e3)
    assert result["tone_vpp"] == pytest.approx(1.0, abs=1e-3)
    assert result["harmonics_dbc"][1] == pytest.approx(-40, abs=0.2)
    assert result["harmonics_dbc"][0] < -60
    assert result["thd_dbc"] == pytest.approx(-40, abs=0.2)
    # 0.125 V^2 of tone over 1e-8 V^2 of noise
    assert result["snr_db"] == pytest.approx(70.97, abs=0.3)
    assert result["noise_density"] == pytest.approx(1e-4 / math.sqrt(5e5), rel=0.05)


def test_noise_that_doubles_costs_six_db():
    quiet = spectrum.analyse(*record(sigma=1e-4), 10e3)
    loud = spectrum.analyse(*record(sigma=2e-4), 10e3)
    assert quiet["snr_db"] - loud["snr_db"] == pytest.approx(6.02, abs=0.05)


def test_record_of_broken_periods_fails():
    with pytest.raises(BadData):
        spectrum.analyse(*record(frequency=10.05e3), 10.05e3)


def test_wrong_tone_frequency_fails():
    with pytest.raises(BadData):
        spectrum.analyse(*record(), 20e3)


def test_uneven_samples_fail():
    times, values = record()
    times[100] += 3e-7
    with pytest.raises(BadData):
        spectrum.analyse(times, values, 10e3)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(SystemExit):
        spectrum.main([str(tmp_path / "absent.txt"), "--frequency", "10e3"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time differential\n1e-6 0.1\n2e-6 x\n")
    with pytest.raises(SystemExit):
        spectrum.main([str(garbled), "--frequency", "10e3"])
