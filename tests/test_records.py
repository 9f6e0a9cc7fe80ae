# ----------------------------------------------------------------------------
# test_records.py : THD, spectrum and ECG source of the model records
# ----------------------------------------------------------------------------
import importlib.util
import math

import numpy as np
import pytest

from riegel import model, records

RATE = 10e3    # Hz, one line a chopper period


def load_ecg():
    spec = importlib.util.spec_from_file_location("ecg", model.ROOT / "tests" / "cases" / "ecg.py")
    ecg = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ecg)
    return ecg


def test_harmonics_and_thd_of_known_sine():
    t = np.arange(0, 0.7, 1 / RATE)
    v = (0.2 * np.sin(2 * np.pi * 10 * t) + 2e-3 * np.sin(2 * np.pi * 20 * t + 0.3)
         + 1e-3 * np.cos(2 * np.pi * 30 * t) + 5e-3 * np.exp(-t / 0.3))
    amplitudes = records.harmonics(t, v, 10.0, 0.5, 0.7)
    assert amplitudes[0] == pytest.approx(0.2, rel=1e-4)
    assert amplitudes[1] == pytest.approx(2e-3, rel=1e-3)
    # by hand, sqrt(1 + 0.25) %
    assert records.thd_pct(amplitudes) == pytest.approx(1.118, abs=0.002)


def test_harmonics_fail_on_garbled_record():
    t = np.arange(0, 0.7, 1 / RATE)
    v = np.sin(2 * np.pi * 10 * t)
    with pytest.raises(ValueError):
        records.harmonics(t, v, 10.0, 0.5, 0.55)
    with pytest.raises(ValueError):
        records.harmonics(t[::-1], v, 10.0, 0.5, 0.7)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        records.harmonics(t, bad, 10.0, 0.5, 0.7)
    with pytest.raises(ValueError):
        records.thd_pct([0.0, 1e-3])


def test_spectrum_and_band_of_white_noise():
    density = 100e-9
    rng = np.random.default_rng(7)
    t = np.arange(0, 40.0, 1 / RATE)
    v = rng.normal(0.0, density * math.sqrt(RATE / 2), t.size)
    freq, found = records.spectrum(t, v)
    band = (freq > 1) & (freq < 1000)
    assert np.mean(found[band] ** 2) == pytest.approx(density ** 2, rel=0.03)
    # by hand, 100 nV/rtHz over 249.5 Hz is 1.580 uVrms
    assert records.band_rms(freq, found, 0.5, 250) == pytest.approx(1.580e-6, rel=0.03)
    with pytest.raises(ValueError):
        records.spectrum(t[:1000], v[:1000])
    with pytest.raises(ValueError):
        records.band_rms(freq, found, 1e6, 2e6)


def test_held_estimate_of_white_noise():
    # Each odd harmonic k of a white density adds (2 / k pi)^2 from both
    # sidebands, 0.978 in all up to k = 9.
    white = 50e-9
    share = sum((2 / (k * math.pi)) ** 2 * 2 for k in range(1, 10, 2))
    expected = white * math.sqrt(share * (250 - 0.5))
    assert records.held_estimate(white, 0.0) == pytest.approx(expected, rel=0.01)


def test_ecg_source_has_its_offset_and_r_wave():
    ecg = load_ecg()
    t, v = ecg.source()
    assert v[0] == pytest.approx(4e-3, abs=1e-9)
    assert v.max() == pytest.approx(5e-3, abs=1e-6)
    peaks = t[(v > 4.9e-3)]
    assert np.unique(np.round(peaks / ecg.BEAT - 0.5)).size == 5
    stored = np.loadtxt(model.ROOT / "tests" / "cases" / "ecg.txt")
    assert stored.shape == (t.size, 2)
    assert np.allclose(stored[:, 1], v, atol=1e-12)


def test_record_run_fails_on_missing_source(tmp_path):
    with pytest.raises(model.ModelError):
        records.run(tmp_path, "ecg", "file", 0.01, source=tmp_path / "missing.txt")
