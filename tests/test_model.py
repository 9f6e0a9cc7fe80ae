# ----------------------------------------------------------------------------
# test_model.py : fits and figures of the model bench, and the model
# ----------------------------------------------------------------------------
import math
import shutil

import numpy as np
import pytest

from riegel import model

PERIOD = model.PERIOD
CIN    = 10.0e-12
CFB    = 0.25e-12


# ----------------------------------------------------------------------------
# Block fits
# ----------------------------------------------------------------------------
def test_noise_fit_recovers_white_and_corner():
    freq = np.logspace(1, 5, 81)
    density = 50e-9 * np.sqrt(1 + 3e3 / freq)
    white, corner = model.noise_fit(freq, density, 500, 20e3)
    assert white == pytest.approx(50e-9, rel=1e-6)
    assert corner == pytest.approx(3e3, rel=1e-6)


def test_noise_fit_fails_on_garbled_curve():
    freq = np.logspace(1, 5, 81)
    with pytest.raises(ValueError):
        model.noise_fit(freq, -np.ones_like(freq), 500, 20e3)
    with pytest.raises(ValueError):
        model.noise_fit(freq, np.ones_like(freq), 1e6, 2e6)
    # a density that falls faster than white plus 1/f has no positive white level
    with pytest.raises(ValueError):
        model.noise_fit(freq, 1e-6 / freq, 500, 20e3)


def test_capacitances_from_printed_values():
    values = {"c_in": 10e-12, "c_fb": 0.24e-12, "c_ap": 10.1e-12, "c_gp": 10.3e-12,
              "c_inp": 0.32e-12, "c_pf": 0.24e-12}
    caps = model.capacitances(values)
    assert caps["CBOTTOM"] == pytest.approx(0.1e-12)
    assert caps["CWIRE"] == pytest.approx(0.08e-12)
    assert caps["CP_CAPNET"] == pytest.approx(0.06e-12)
    with pytest.raises(ValueError):
        model.capacitances(dict(values, c_ap=9e-12))
    with pytest.raises(ValueError):
        model.capacitances({key: value for key, value in values.items() if key != "c_fb"})


def test_input_node_recovers_cp_and_resistance():
    freq = np.logspace(0, 3, 31)
    w = 2 * np.pi * freq
    cp, resistance = 0.7e-12, 1.5e9
    va = np.ones_like(freq) + 0j
    vg = 1e-3 * (1 + 0.3j) * np.ones_like(freq)
    vf = vg + (vg * (1 / resistance + 1j * w * cp) / (1j * w) - CIN * (va - vg)) / CFB
    found_cp, found_r = model.input_node(freq, vg, va, vf, CIN, CFB, 10.0)
    assert found_cp == pytest.approx(cp, rel=1e-6)
    assert found_r == pytest.approx(resistance, rel=1e-6)
    with pytest.raises(ValueError):
        model.input_node(freq, vg, va, vf, CIN, CFB, 1e4)


def test_output_load_from_impedance():
    freq = np.logspace(5, 8, 31)
    load = 2.2e-12
    vout = 2 / (1j * 2 * np.pi * freq * load) + 50.0
    assert model.output_load(freq, vout, (1e6, 1e7)) == pytest.approx(load, rel=0.01)
    with pytest.raises(ValueError):
        model.output_load(freq, -vout, (1e6, 1e7))


def test_corner_and_gm_fit_round_trip():
    freq = np.logspace(2, 6, 401)
    assert model.corner_3db(freq, 40 / (1 + 1j * freq / 1e4)) == pytest.approx(1e4, rel=0.01)
    params = {"GM": 50e-6, "A0": 3e4, "CIN": CIN, "CFB": CFB, "CP": 0.7e-12, "CPF": CFB,
              "CLOAD": 2.2e-12, "RPSEUDO": 1e9}
    fine = np.logspace(1, 8, 1401)
    target = model.corner_3db(fine, model.held_gain(params, fine))
    assert model.fit_gm(dict(params, GM=1.0), target) == pytest.approx(50e-6, rel=0.01)
    middle = abs(model.held_gain(params, [100.0])[0])
    beta = CFB / (CIN + CFB + 0.7e-12)
    assert middle == pytest.approx(CIN / CFB / (1 + 1 / (3e4 * beta)), rel=0.01)


def test_card_sigma_and_pair_spread():
    card = """.subckt cap_cmim PLUS MINUS
.param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'
  C1 1 MINUS cmim_core l=l/sf w=w/sf scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'
.ends cap_cmim
"""
    assert model.card_sigma(card) == pytest.approx(0.01)
    assert model.pair_spread(0.01, 100.0) == pytest.approx(3 * math.sqrt(2) * 0.001)
    with pytest.raises(ValueError):
        model.card_sigma(card.replace("agauss", "gauss"))
    with pytest.raises(ValueError):
        model.card_sigma(card.replace("/sqrt(l*w*1e12)", ""))


def test_printed_values_missing_or_garbled():
    text = "c_in = 1.0e-11\nc_fb = 2.4e-13\nc_pf = nan\nc_ap = abc\n"
    assert model.printed(text, ["c_in", "c_fb"], "log") == {"c_in": 1.0e-11, "c_fb": 2.4e-13}
    for name in ("c_gp", "c_pf", "c_ap"):
        with pytest.raises(model.ModelError):
            model.printed(text, [name], "log")


# ----------------------------------------------------------------------------
# Waveform figures
# ----------------------------------------------------------------------------
def chopped(gain, ripple=8e-3, glitch=20e-3, tau=3e-6, step=0.05e-6):
    """+1 mV then -1 mV at 1.425 ms, amplified, with a square ripple and an
    edge glitch that decays at each chopper edge."""
    # sample counts, so that no edge falls on the wrong side by rounding
    per_half = round(PERIOD / 2 / step)
    n = np.arange(round(2.1e-3 / step) + 1)
    t = n * step
    vin = np.where(n < round(1.425e-3 / step), 1e-3, -1e-3)
    phase = (n % (2 * per_half)) < per_half
    since_edge = (n % per_half) * step
    vout = gain * vin + np.where(phase, ripple / 2, -ripple / 2) - glitch * np.exp(-since_edge / tau) * np.sign(vin)
    return t, vin, vout


def test_step_gain_of_chopped_waveform():
    t, vin, vout = chopped(40.0)
    loss = 20e-3 * 3e-6 * (1 - math.exp(-PERIOD / 2 / 3e-6)) / (PERIOD / 2)
    expected = 20 * math.log10((40.0 * 1e-3 - loss) / 1e-3)
    assert model.step_gain(t, vin, vout) == pytest.approx(expected, abs=0.01)
    # by hand, 20 log10(40 - 20 mV x 3 us / 50 us / 1 mV) = 20 log10(38.8)
    assert model.step_gain(t, vin, vout) == pytest.approx(31.777, abs=0.01)


def test_step_gain_fails_on_short_record():
    t, vin, vout = chopped(40.0)
    short = t < 1.9e-3
    with pytest.raises(ValueError):
        model.step_gain(t[short], vin[short], vout[short])


def test_tone_and_cmrr_of_known_imbalance():
    step = 0.5e-6
    n = np.arange(round(model.MAINS_STOP / step) + 1)
    t = n * step
    ripple = np.where((n % 200) < 100, 4e-3, -4e-3)
    # The bench fits the difference of runs with and without the tone, so
    # the drift is what the tone itself starts, here as large as the tone.
    drift = 4e-6 * np.exp(-t / 0.085)
    dm = 40 * 1e-3 * np.sin(2 * np.pi * 50 * t + 0.2)
    # at 100 dB the common-mode tone of 10 mV gives 4 uV at the output
    cm = 40 * 1e-5 * 10e-3 * np.sin(2 * np.pi * 50 * t - 1.0)
    dm_tone = model.tone(t, dm + ripple + drift, 50, model.MAINS_FROM, model.MAINS_STOP)
    cm_tone = model.tone(t, cm + ripple + drift, 50, model.MAINS_FROM, model.MAINS_STOP)
    assert abs(dm_tone) == pytest.approx(40e-3, rel=1e-3)
    assert abs(cm_tone) == pytest.approx(4e-6, rel=0.02)
    assert model.cmrr_db(dm_tone, 1e-3, cm_tone, 10e-3) == pytest.approx(100.0, abs=0.2)
    with pytest.raises(ValueError):
        model.cmrr_db(dm_tone, 1e-3, 0.0, 10e-3)
    with pytest.raises(ValueError):
        model.tone(t, dm, 50, model.MAINS_FROM, model.MAINS_FROM + 0.01)


def test_record_that_stops_early_fails(tmp_path):
    record = tmp_path / "record.txt"
    record.write_text("time vin vout\n0 0 0\n1e-3 0 0\n", encoding="ascii")
    with pytest.raises(model.ModelError):
        model.record_vectors(record, 2.1e-3)
    record.write_text("time vin\n0 0\n3e-3 0\n", encoding="ascii")
    with pytest.raises(model.ModelError):
        model.record_vectors(record, 2.1e-3)


# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------
def model_gain(tmp_path, name, params):
    record = model.run_model(tmp_path, name, "gain", params)
    data = model.record_vectors(record, model.GAIN_STOP)
    return model.step_gain(data["time"], data["vin"], data["vout"]), data


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_model_gain_follows_cin_over_cfb(tmp_path):
    base = {"NOISE_WHITE": 0.0}
    gain, data = model_gain(tmp_path, "base", base)
    ideal = 20 * math.log10(10.01e-12 / 242e-15)
    # loop-gain error and edge loss take some tenths of a dB, never more than 1
    assert ideal - 1.0 < gain < ideal
    awake = data["time"] > 1.0e-3
    assert np.mean(data["vout"][awake & (data["time"] < 1.4e-3)]) > 0
    doubled, _ = model_gain(tmp_path, "doubled", dict(base, CFB=484e-15))
    assert gain - doubled == pytest.approx(6.0, abs=0.3)
    assert np.all(data["ready"][data["time"] < 0.9e-3] == 0)
    assert np.any(data["ready"] == 1)
