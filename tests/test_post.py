# ----------------------------------------------------------------------------
# test_post.py : bench post script on written wrdata files
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from riegel import measure
from tests.rawfile import macro_summary, write_summary

ROOT   = Path(__file__).resolve().parent.parent
PERIOD = 100e-6


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def write_table(path, vectors):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    names, columns = [], []
    for name, values in vectors.items():
        values = np.asarray(values)
        if values.dtype.kind == "c":
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    lines = ["".join(f" {name:<15s}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f" {value: .8e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")


def run_post(folder, *arguments):
    environment = dict(os.environ)
    if folder is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "riegel.post", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def assert_fails(result, message):
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert message in result.stderr


def square(t, period, high, low, edge=1e-6):
    phase = np.mod(t, period)
    return np.interp(phase, [0, edge, period / 2, period / 2 + edge, period], [low, high, high, low, low])


def time_grid(stop, step=0.5e-6):
    # every edge of the test waves falls on this grid
    return np.arange(round(stop / step) + 1) * step


# ----------------------------------------------------------------------------
# gain
# ----------------------------------------------------------------------------
def gain_files(folder):
    t = time_grid(4e-3)
    vin = np.interp(t, [0, 2.0e-3, 2.001e-3, 4e-3], [1e-3, 1e-3, -1e-3, -1e-3])
    vout = 40 * vin + 2e-3 + square(t, PERIOD, 5e-3, -5e-3)
    write_table(folder / "gain.txt", {"time": t, "vin": vin, "vout": vout})


def test_gain(tmp_path):
    gain_files(tmp_path)
    values = figures(run_post(tmp_path, "gain", "--high", "1.0e-3:2.0e-3", "--low", "3.0e-3:4.0e-3"))
    assert values["gain_db"] == pytest.approx(20 * math.log10(40), abs=1e-4)
    assert values["vout_high_mv"] == pytest.approx(42.0, abs=1e-3)
    assert values["vout_low_mv"] == pytest.approx(-38.0, abs=1e-3)


def test_gain_swapped_windows(tmp_path):
    gain_files(tmp_path)
    values = figures(run_post(tmp_path, "gain", "--high", "3.0e-3:4.0e-3", "--low", "1.0e-3:2.0e-3"))
    assert values["gain_db"] == pytest.approx(20 * math.log10(40), abs=1e-4)
    assert values["vout_high_mv"] == pytest.approx(-38.0, abs=1e-3)


def test_gain_inverted_output_fails(tmp_path):
    t = time_grid(4e-3)
    vin = np.interp(t, [0, 2.0e-3, 2.001e-3, 4e-3], [1e-3, 1e-3, -1e-3, -1e-3])
    write_table(tmp_path / "gain.txt", {"time": t, "vin": vin, "vout": -40 * vin})
    assert_fails(run_post(tmp_path, "gain", "--high", "1.0e-3:2.0e-3", "--low", "3.0e-3:4.0e-3"),
                 "against the input")


# ----------------------------------------------------------------------------
# chop
# ----------------------------------------------------------------------------
def chop_vectors(offset=2e-3, shift_p=12e-3, shift_n=-15e-3):
    """Zero-input run: VCMI drifts slowly, GP and GN sit at fixed shifts from it
    with a chopper ripple, and GP starts 200 mV off before the window."""
    t = time_grid(2e-3)
    vcmi = 0.62 + 4e-3 * t / 2e-3
    start = np.interp(t, [0, 0.4e-3, 0.45e-3, 2e-3], [0.2, 0.2, 0, 0])
    return {"time": t,
            "vout": offset + square(t, PERIOD, 5e-3, -5e-3),
            "gp":   vcmi + shift_p + start + square(t, PERIOD, 20e-3, -20e-3),
            "gn":   vcmi + shift_n + square(t, PERIOD, -20e-3, 20e-3),
            "vcmi": vcmi}


@pytest.mark.parametrize("offset, options, expected", [
    (2e-3,  (),              50.0),
    (-2e-3, (),              50.0),
    (2e-3,  ("--gain", "20"), 100.0),
])
def test_chop(tmp_path, offset, options, expected):
    write_table(tmp_path / "chop.txt", chop_vectors(offset))
    values = figures(run_post(tmp_path, "chop", "--window", "0.5e-3:2.0e-3", *options))
    assert values["offset_uv"] == pytest.approx(expected, abs=1e-3)
    assert values["ripple_mvpp"] == pytest.approx(10.0, abs=1e-3)


@pytest.mark.parametrize("shift_p, shift_n, expected", [
    (12e-3,  -15e-3, 15.0),
    (-18e-3,  5e-3,  18.0),
    (3e-3,    2e-3,  3.0),
])
def test_chop_gp_shift(tmp_path, shift_p, shift_n, expected):
    # the ripple averages out over whole periods, and GP's start lies before the window
    write_table(tmp_path / "chop.txt", chop_vectors(shift_p=shift_p, shift_n=shift_n))
    result = run_post(tmp_path, "chop", "--window", "0.5e-3:2.0e-3")
    values = figures(result)
    assert values["gp_shift_mv"] == pytest.approx(expected, abs=1e-6)
    assert values["gp_drift_mv"] == pytest.approx(0.0, abs=1e-6)
    assert "still moves" not in result.stderr


def test_chop_gp_drift(tmp_path):
    # GN's shift ramps from -2 to -8 mV over the window, 0.4 mV a period:
    # the first and last periods' means lie 14 periods apart
    vectors = chop_vectors(shift_p=1e-3, shift_n=0.0)
    t = vectors["time"]
    vectors["gn"] = vectors["gn"] - 2e-3 - 4e-3 * np.clip(t - 0.5e-3, 0, None) / 1e-3
    write_table(tmp_path / "chop.txt", vectors)
    result = run_post(tmp_path, "chop", "--window", "0.5e-3:2.0e-3")
    values = figures(result)
    assert values["gp_shift_mv"] == pytest.approx(5.0, abs=1e-6)
    assert values["gp_drift_mv"] == pytest.approx(5.6, abs=1e-6)
    assert "still moves 5.6 mV across the window, against 5 mV averaged" in result.stderr


def test_chop_gp_shift_faults(tmp_path):
    vectors = chop_vectors()
    del vectors["vcmi"]
    write_table(tmp_path / "chop.txt", vectors)
    assert_fails(run_post(tmp_path, "chop", "--window", "0.5e-3:2.0e-3"), "no vector vcmi")
    vectors = chop_vectors()
    vectors["gn"] = vectors["gn"] + 0j
    write_table(tmp_path / "chop.txt", vectors)
    assert_fails(run_post(tmp_path, "chop", "--window", "0.5e-3:2.0e-3"), "vector gn is complex")


# ----------------------------------------------------------------------------
# wake
# ----------------------------------------------------------------------------
WAKE_WINDOWS = ("--high", "2.0e-3:2.4e-3", "--low", "2.8e-3:3.2e-3")


def wake_vectors(stop=3.2e-3, output_step=-40e-3):
    """Wake-up at 1.4 ms after PD, +5 mV in, then a 1 mV step down at 2.4 ms."""
    t = time_grid(stop)
    pd = np.interp(t, [0, 0.0995e-3, 0.1005e-3, stop], [1.2, 1.2, 0, 0])
    ready = np.interp(t, [0, 0.9995e-3, 1.0005e-3, stop], [0, 0, 1.2, 1.2])
    level = np.interp(t, [0, 1.49e-3, 1.5e-3, 2.4e-3, 2.401e-3, stop],
                      [0.21, 0.21, 0.2, 0.2, 0.2 + output_step, 0.2 + output_step])
    vout = level + square(t, PERIOD, 50e-3, -50e-3)
    vin = np.interp(t, [0, 2.4e-3, 2.401e-3, stop], [5e-3, 5e-3, 4e-3, 4e-3])
    vpin = vin + square(t, PERIOD, 1e-3, -1e-3)
    iin = vin / 40e6 + square(t, PERIOD, 1e-9, -1e-9)
    return {"time": t, "vout": vout, "ready": ready, "pd": pd, "vin": vin, "vpin": vpin, "iin": iin}


def test_wake(tmp_path):
    vectors = wake_vectors()
    write_table(tmp_path / "wake.txt", vectors)
    values = figures(run_post(tmp_path, "wake", "--vdd", "1.2", *WAKE_WINDOWS))
    assert values["t_wake_ms"] == pytest.approx(1.4, abs=1e-6)
    assert values["zin_mohm"] == pytest.approx(40.0, rel=1e-6)
    assert values["gain_range_db"] == pytest.approx(20 * math.log10(40.0), abs=1e-4)
    assert values["glitch_mvpp"] == pytest.approx(100.0, abs=1e-3)


def test_wake_gain_range_smaller_step(tmp_path):
    write_table(tmp_path / "wake.txt", wake_vectors(output_step=-20e-3))
    values = figures(run_post(tmp_path, "wake", "--vdd", "1.2", *WAKE_WINDOWS))
    assert values["gain_range_db"] == pytest.approx(20 * math.log10(20.0), abs=1e-4)


def test_wake_drift_leaves_out_wake_time(tmp_path):
    drifting = wake_vectors()
    drifting["vout"] = drifting["vout"] + 1.0 * drifting["time"]
    write_table(tmp_path / "wake.txt", drifting)
    result = run_post(tmp_path, "wake", "--vdd", "1.2", *WAKE_WINDOWS)
    values = figures(result)
    assert "t_wake_ms" not in values
    assert "still moves" in result.stderr
    assert values["zin_mohm"] == pytest.approx(40.0, rel=1e-6)


def test_wake_after_pd_pulse(tmp_path):
    # A second PD pulse ends at 0.52 ms. The output settles at 1.5 ms, inside
    # the period that starts at 1.42 ms, so the first settled period starts
    # at 1.52 ms, 1.0 ms after the pulse.
    vectors = wake_vectors()
    t = vectors["time"]
    pulse = (t > 0.5e-3) & (t < 0.52e-3)
    vectors["pd"] = np.where(pulse, 1.2, vectors["pd"])
    write_table(tmp_path / "wake.txt", vectors)
    values = figures(run_post(tmp_path, "wake", "--vdd", "1.2", "--high", "2.0e-3:2.4e-3",
                              "--pd-after", "0.3e-3"))
    assert values["t_wake_ms"] == pytest.approx(1.0, abs=2e-6)
    assert "gain_range_db" not in values
    result = run_post(tmp_path, "wake", "--vdd", "1.2", "--high", "2.0e-3:2.4e-3", "--pd-after", "0.6e-3")
    assert_fails(result, "pd never falls")


def pulse_vectors(second_ready=4.0e-3):
    """Wake-up at 1.4 ms after PD, then a PD pulse from 3.2 to 3.22 ms and
    READY again at second_ready. PD crosses half the supply at 3.2205 ms on
    its way down, and the output stays settled after the pulse."""
    stop = 6.0e-3
    t = time_grid(stop)
    pd = np.interp(t, [0, 0.0995e-3, 0.1005e-3, 3.2e-3, 3.201e-3, 3.22e-3, 3.221e-3, stop],
                   [1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0])
    ready = np.interp(t, [0, 0.9995e-3, 1.0005e-3, 3.2e-3, 3.201e-3, second_ready - 0.5e-6,
                          second_ready + 0.5e-6, stop], [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    vout = 0.2 + np.interp(t, [0, 1.49e-3, 1.5e-3, stop], [10e-3, 10e-3, 0, 0]) \
        + square(t, PERIOD, 50e-3, -50e-3)
    vin = np.full_like(t, 5e-3)
    return {"time": t, "vout": vout, "ready": ready, "pd": pd, "vin": vin, "vpin": vin,
            "iin": vin / 40e6}


PULSE_ARGUMENTS = ("wake_pair", "--vdd", "1.2", "--high", "2.8e-3:3.2e-3",
                   "--pulse", "5.6e-3:6.0e-3", "--pulse-after", "3.21e-3")


@pytest.mark.parametrize("second_ready, worst, second", [
    (4.0e-3, 1.4, 0.7795),
    (5.0e-3, 1.7795, 1.7795),
])
def test_wake_pair(tmp_path, second_ready, worst, second):
    write_table(tmp_path / "wake.txt", pulse_vectors(second_ready))
    values = figures(run_post(tmp_path, *PULSE_ARGUMENTS))
    assert values["t_wake_ms"] == pytest.approx(worst, abs=2e-6)
    assert values["t_wake_pulse_ms"] == pytest.approx(second, abs=2e-6)


def test_wake_pair_faults(tmp_path):
    vectors = pulse_vectors()
    write_table(tmp_path / "wake.txt", {**vectors, "vout": vectors["vout"] + 1.0 * vectors["time"]})
    assert_fails(run_post(tmp_path, *PULSE_ARGUMENTS), "output still moves")
    write_table(tmp_path / "wake.txt", vectors)
    late = list(PULSE_ARGUMENTS)
    late[-1] = "4.0e-3"
    assert_fails(run_post(tmp_path, *late), "pd never falls below 0.6 V after 0.004 s")
    (tmp_path / "wake.txt").unlink()
    assert_fails(run_post(tmp_path, *PULSE_ARGUMENTS), "wake.txt")


def test_wake_faults(tmp_path):
    vectors = wake_vectors()
    write_table(tmp_path / "wake.txt", vectors)
    assert_fails(run_post(tmp_path, "wake", "--vdd", "4.0", *WAKE_WINDOWS), "pd never falls")
    assert_fails(run_post(tmp_path, "wake", "--vdd", "1.2"), "required: --high")
    write_table(tmp_path / "wake.txt", {**vectors, "iin": -vectors["iin"]})
    assert_fails(run_post(tmp_path, "wake", "--vdd", "1.2", *WAKE_WINDOWS), "does not follow")
    write_table(tmp_path / "wake.txt", wake_vectors(output_step=40e-3))
    assert_fails(run_post(tmp_path, "wake", "--vdd", "1.2", *WAKE_WINDOWS), "against the input")
    write_table(tmp_path / "wake.txt", wake_vectors(stop=2.2e-3))
    assert_fails(run_post(tmp_path, "wake", "--vdd", "1.2", *WAKE_WINDOWS), "before the wake window ends")
    missing = {name: values for name, values in vectors.items() if name != "vin"}
    write_table(tmp_path / "wake.txt", missing)
    assert_fails(run_post(tmp_path, "wake", "--vdd", "1.2", *WAKE_WINDOWS), "no vector vin")


def ripple_pair(amplitudes):
    """pulse_vectors with the output a square ripple from HOLD release at
    0.8 ms, its amplitude stepping a period at a time, READY at 1.0 ms."""
    vectors = pulse_vectors()
    t = vectors["time"]
    index = np.clip(np.floor((t - 0.8e-3) / PERIOD + 1e-6).astype(int), 0, len(amplitudes) - 1)
    ripple = square(t, PERIOD, 0.5, -0.5) * np.asarray(amplitudes)[index]
    vectors["vout"] = np.where(t >= 0.8e-3, 0.2 + ripple, 0.0)
    return vectors


@pytest.mark.parametrize("amplitudes, expected", [
    # pairs of periods, the first half period left out: step 10 mV, 2 mV past settled
    ([10e-3, 10e-3, 10e-3, -2e-3, -2e-3, 0.0], 20.0),
    ([-10e-3, -10e-3, -10e-3, 4e-3, 4e-3, 0.0], 40.0),
    ([10e-3, 10e-3, 10e-3, 5e-3, 5e-3, 0.0], 0.0),
])
def test_wake_pair_rrl_overshoot(tmp_path, amplitudes, expected):
    write_table(tmp_path / "wake.txt", ripple_pair(amplitudes))
    values = figures(run_post(tmp_path, *PULSE_ARGUMENTS))
    assert values["rrl_overshoot_pct"] == pytest.approx(expected, abs=0.5)


def test_wake_pair_rrl_overshoot_left_out(tmp_path):
    # a ripple that never steps defines no overshoot, and the wake figures stay
    write_table(tmp_path / "wake.txt", ripple_pair([10e-3]))
    result = run_post(tmp_path, *PULSE_ARGUMENTS)
    values = figures(result)
    assert "rrl_overshoot_pct" not in values
    assert values["t_wake_ms"] == pytest.approx(0.9, abs=1e-6)
    assert "no rrl_overshoot_pct" in result.stderr and "below" in result.stderr


# ----------------------------------------------------------------------------
# start
# ----------------------------------------------------------------------------
def start_files(folder, late):
    # first start settles at 50 us, the second, after PD falls at 0.6 ms, at 0.6 ms + late
    t = time_grid(1e-3)
    vcmi = np.interp(t, [0, 50e-6, 0.4e-3, 0.41e-3, 0.6e-3, 0.6e-3 + late, 1e-3],
                     [0, 0.3, 0.3, 0, 0, 0.3, 0.3])
    bias_ok = np.interp(t, [0, 40e-6, 41e-6, 0.4e-3, 0.41e-3, 0.62e-3, 0.621e-3, 1e-3],
                        [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    write_table(folder / "start.txt", {"time": t, "vcmi": vcmi, "bias_ok": bias_ok})


@pytest.mark.parametrize("late, expected", [(20e-6, 49.5), (80e-6, 79.2)])
def test_start(tmp_path, late, expected):
    # the 1 % band is left at 99 % of each ramp
    start_files(tmp_path, late)
    values = figures(run_post(tmp_path, "start", "--vdd", "1.2", "--events", "0:0.39e-3,0.6e-3:0.99e-3"))
    assert values["t_start_us"] == pytest.approx(expected, abs=0.6)


def test_start_reference_off_fails(tmp_path):
    start_files(tmp_path, 20e-6)
    assert_fails(run_post(tmp_path, "start", "--vdd", "1.2", "--events", "0:0.5e-3"), "reference is off")


# ----------------------------------------------------------------------------
# stab
# ----------------------------------------------------------------------------
STAB_FREQ = np.geomspace(1.0, 1e8, 561)


def two_pole_loop(pole1, crossover):
    # second pole at the crossover, so the margin is 135 - atan(fc / p1)
    gain = math.sqrt(2) * math.sqrt(1 + (crossover / pole1) ** 2)
    loop = gain / ((1 + 1j * STAB_FREQ / pole1) * (1 + 1j * STAB_FREQ / crossover))
    return loop, 135 - math.degrees(math.atan(crossover / pole1))


def high_pass(corner):
    s = 1j * STAB_FREQ / corner
    return s / (1 + s)


def stab_files(folder):
    # phase 1 has the lower margin on dm and rrl, phase 2 on cm, so the worst is taken in both orders
    margins = {}
    poles = {"dm":  ((10.0, 1e5), (1e4, 1e5)),
             "cm":  ((1e5, 1e6), (1e3, 1e6)),
             "rrl": ((1.0, 500.0), (10.0, 300.0))}
    # The rrl files hold the held loop: the known loop times a sense high-pass
    # over its magnitude at 10 kHz, whose corner the post script must cancel.
    sense_corners = (850.0, 2e3)
    for name, phases in poles.items():
        found = []
        for phase, (pole1, crossover) in enumerate(phases, start=1):
            loop, margin = two_pole_loop(pole1, crossover)
            found.append(margin)
            vectors = {"frequency": STAB_FREQ, "t": loop}
            if name == "rrl":
                sense = high_pass(sense_corners[phase - 1])
                at_chop = abs(sense[np.argmin(abs(STAB_FREQ - 1e4))])
                vectors = {"frequency": STAB_FREQ, "t": loop * sense / at_chop, "hs": sense}
            write_table(folder / f"stab_{name}_phase{phase}.txt", vectors)
        margins[name] = min(found)
    for phase, gain in ((1, 2e4), (2, 1e4)):
        write_table(folder / f"stab_a0_phase{phase}.txt",
                    {"frequency": STAB_FREQ, "a": gain / (1 + 1j * STAB_FREQ / 100.0)})
    return margins


def test_stab(tmp_path):
    margins = stab_files(tmp_path)
    values = figures(run_post(tmp_path, "stab", "--a0"))
    for name in ("dm", "cm", "rrl"):
        assert values[f"pm_{name}_deg"] == pytest.approx(margins[name], abs=0.1)
    assert values["a0_db"] == pytest.approx(80.0, abs=1e-3)


def test_stab_subset(tmp_path):
    margins = stab_files(tmp_path)
    (tmp_path / "stab_dm_phase1.txt").unlink()
    values = figures(run_post(tmp_path, "stab", "--loops", "cm,rrl"))
    assert set(values) == {"pm_cm_deg", "pm_rrl_deg"}
    assert values["pm_cm_deg"] == pytest.approx(margins["cm"], abs=0.1)
    result = run_post(tmp_path, "stab")
    assert set(figures(result)) == {"pm_cm_deg", "pm_rrl_deg"}
    assert "stab_dm_phase1.txt: no such file" in result.stderr
    assert_fails(run_post(tmp_path, "stab", "--loops", "dm"), "stab_dm_phase1.txt: no such file")
    assert_fails(run_post(tmp_path, "stab", "--loops", "cm,dc"), "--loops")


def test_stab_rrl_sense_at_chop(tmp_path):
    # the held rrl loops alone never reach unity, and the worst margin is phase 1's
    margins = stab_files(tmp_path)
    assert margins["rrl"] == pytest.approx(135 - math.degrees(math.atan(500.0)), abs=1e-9)
    for phase in (1, 2):
        held = measure.read_table(tmp_path / f"stab_rrl_phase{phase}.txt")["t"]
        assert abs(held).max() < 0.9
    values = figures(run_post(tmp_path, "stab", "--loops", "rrl"))
    assert values["pm_rrl_deg"] == pytest.approx(margins["rrl"], abs=0.1)


def test_stab_rrl_sense_faults(tmp_path):
    stab_files(tmp_path)
    path = tmp_path / "stab_rrl_phase2.txt"
    sense = high_pass(2e3)
    write_table(path, {"frequency": STAB_FREQ, "t": two_pole_loop(10.0, 300.0)[0] * sense, "hs": -sense})
    assert_fails(run_post(tmp_path, "stab", "--loops", "rrl"), "check the sense sign")
    write_table(path, {"frequency": STAB_FREQ, "t": two_pole_loop(10.0, 300.0)[0]})
    result = run_post(tmp_path, "stab")
    assert set(figures(result)) == {"pm_dm_deg", "pm_cm_deg"}
    assert "stab_rrl_phase2.txt: no vector hs" in result.stderr
    write_table(path, {"frequency": STAB_FREQ, "t": two_pole_loop(10.0, 300.0)[0], "hs": sense.real})
    assert_fails(run_post(tmp_path, "stab", "--loops", "rrl"), "vector hs is real")
    stab_files(tmp_path)
    assert_fails(run_post(tmp_path, "stab", "--loops", "rrl", "--f-chop", "2e8"), "outside the density grid")


def test_stab_loop_without_crossing(tmp_path):
    # the rrl loop never reaches unity: its margin is left out and said, the others stand
    margins = stab_files(tmp_path)
    for phase in (1, 2):
        write_table(tmp_path / f"stab_rrl_phase{phase}.txt",
                    {"frequency": STAB_FREQ, "t": 0.5 / (1 + 1j * STAB_FREQ / 10.0),
                     "hs": 0.9 * np.ones_like(STAB_FREQ, dtype=complex)})
    result = run_post(tmp_path, "stab")
    values = figures(result)
    assert set(values) == {"pm_dm_deg", "pm_cm_deg"}
    assert values["pm_dm_deg"] == pytest.approx(margins["dm"], abs=0.1)
    assert "no margin for rrl" in result.stderr


def test_stab_real_loop_fails(tmp_path):
    write_table(tmp_path / "stab_dm_phase1.txt", {"frequency": STAB_FREQ, "t": 1e4 / STAB_FREQ})
    assert_fails(run_post(tmp_path, "stab", "--loops", "dm", "--phases", "phase1"), "vector t is real")


# ----------------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------------
OTA_CELLS = """* cells of a test macro
.subckt ota GP GN OUTP OUTN VCTRL XP XN IBOTA PH1 PH1B PH2 PH2B HOLD VDDA VSS
XMPIP XP GP TAIL TAIL sg13_lv_pmos w=160u l=1u
XMPIN XN GN TAIL TAIL sg13_lv_pmos w=160u l=1u
.ends ota
"""

# Named as Magic names them: the sink's inner diffusion comes out as its
# source, and its degeneration in two segments.
DRAWN_OTA = """.subckt ota GP GN OUTP OUTN VCTRL XP XN IBOTA PH1 PH1B PH2 PH2B HOLD VDDA VSS
X1 XP GP a_1# a_1# sg13_lv_pmos w=160u l=1u
X2 a_2# a_3# XP VSS sg13_lv_nmos
+ w=14u l=0.5u
X3 a_2# a_4# VSS rppd l=16u w=0.5u
X4 a_4# VSS VSS rppd l=16u w=0.5u
X5 XP PH1 a_5# VSS sg13_lv_nmos w=8u l=0.13u ; chopper
X6 OUTP a_6# a_5# VSS sg13_lv_nmos w=28u l=1u
X7 a_7# VCTRL VDDA VDDA sg13_lv_pmos w=1u l=5u
X8 a_8# VSS VSS rppd l=28u w=0.5u
X9 a_6# a_5# a_9# a_9# sg13_lv_pmos w=2u l=2u
C1 XP VSS 1f
.ends ota
"""


def noise_files(folder, density1=60e-9, density2=30e-9, log="Note: Starting dynamic gmin stepping\n"):
    (folder / "cells.spice").write_text(OTA_CELLS)
    freq = np.geomspace(0.1, 1e6, 71)
    write_table(folder / "noise_phase1.txt", {"frequency": freq, "inoise": density1 * np.ones_like(freq)})
    write_table(folder / "noise_phase2.txt", {"frequency": freq, "inoise": density2 * np.ones_like(freq)})
    write_summary(folder / "noise_groups_phase1.raw", macro_summary(density1, pair=0.5, pseudo=0.3, rrl=0.2))
    write_summary(folder / "noise_groups_phase2.raw", macro_summary(density2, pair=0.2, pseudo=0.3, rrl=0.5))
    (folder / "run.log").write_text(log)


def test_noise(tmp_path):
    noise_files(tmp_path)
    result = run_post(tmp_path, "noise")
    values = figures(result)
    odd_sum = 1 + 1 / 9 + 1 / 25 + 1 / 49 + 1 / 81
    rms = math.sqrt(2 * (2 / math.pi) ** 2 * odd_sum * (60e-9) ** 2 * (250 - 0.5))
    assert values["vn_10k"] == pytest.approx(60.0, rel=1e-6)
    assert values["vn_int_uvrms"] == pytest.approx(rms * 1e6, rel=1e-5)
    assert values["share_input_pair_pct"] == pytest.approx(50.0, rel=1e-6)
    assert values["share_pseudo_resistors_pct"] == pytest.approx(30.0, rel=1e-6)
    assert values["share_rrl_pct"] == pytest.approx(20.0, rel=1e-6)
    for group in ("fold_sinks", "top_sources", "cascodes", "boosters_and_bias", "switches", "other"):
        assert values[f"share_{group}_pct"] == 0
    assert values["op_fallbacks"] == 0
    assert "transient" not in result.stderr


def test_noise_shares_follow_worst_phase(tmp_path):
    noise_files(tmp_path, density1=30e-9, density2=60e-9)
    values = figures(run_post(tmp_path, "noise"))
    assert values["vn_10k"] == pytest.approx(60.0, rel=1e-6)
    assert values["share_input_pair_pct"] == pytest.approx(20.0, rel=1e-6)
    assert values["share_rrl_pct"] == pytest.approx(50.0, rel=1e-6)


def test_noise_reports_fallback(tmp_path):
    noise_files(tmp_path, log="Note: Transient op started\nNote: Transient op finished successfully\n" * 3)
    result = run_post(tmp_path, "noise")
    assert figures(result)["op_fallbacks"] == 3
    assert "3 operating points were found only by ngspice's transient fallback" in result.stderr


def test_ota_groups_of_drawn_netlist(tmp_path):
    from riegel import measure, post
    (tmp_path / "cells.spice").write_text(DRAWN_OTA)
    groups = post.ota_groups(measure.subckt_devices(str(tmp_path / "cells.spice"), "ota"))
    assert groups == {"x1": "input_pair", "x2": "fold_sinks", "x3": "fold_sinks", "x4": "fold_sinks",
                      "x5": "switches", "x6": "cascodes", "x7": "top_sources", "x8": "boosters_and_bias",
                      "x9": "boosters_and_bias"}


def test_noise_ota_device_missing_from_cells_fails(tmp_path):
    noise_files(tmp_path)
    (tmp_path / "cells.spice").write_text(OTA_CELLS.replace("XMPIN", "XMPIX"))
    assert_fails(run_post(tmp_path, "noise"), "OTA devices xmpin are not in cells.spice")


def test_noise_faults(tmp_path):
    noise_files(tmp_path)
    (tmp_path / "run.log").unlink()
    assert_fails(run_post(tmp_path, "noise"), "no ngspice log")
    noise_files(tmp_path)
    write_summary(tmp_path / "noise_groups_phase2.raw", macro_summary(40e-9))
    assert_fails(run_post(tmp_path, "noise"), "not the same operating point")
    noise_files(tmp_path)
    (tmp_path / "noise_groups_phase1.raw").unlink()
    assert_fails(run_post(tmp_path, "noise"), "noise_groups_phase1.raw: no such file")
    noise_files(tmp_path)
    (tmp_path / "cells.spice").unlink()
    assert_fails(run_post(tmp_path, "noise"), "cells.spice: no such file")
    (tmp_path / "cells.spice").write_text(OTA_CELLS.replace("ota", "amplifier"))
    assert_fails(run_post(tmp_path, "noise"), "no subcircuit ota")


# ----------------------------------------------------------------------------
# Faults
# ----------------------------------------------------------------------------
def test_garbled_file_fails(tmp_path):
    gain_files(tmp_path)
    path = tmp_path / "gain.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].rsplit(" ", 2)[0]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_post(tmp_path, "gain", "--high", "1.0e-3:2.0e-3", "--low", "3.0e-3:4.0e-3"),
                 "gain.txt:101: row has 2")


def test_missing_inputs_fail(tmp_path):
    assert_fails(run_post(None, "noise"), "SIGNOFF_DIR is not set")
    assert_fails(run_post(tmp_path, "noise"), "cells.spice: no such file")
    t = time_grid(1e-3)
    write_table(tmp_path / "chop.txt", {"time": t, "vdiff": t})
    assert_fails(run_post(tmp_path, "chop", "--window", "0:1e-3"), "no vector vout")
    assert_fails(run_post(tmp_path, "chop", "--window", "1e-3:0"), "must rise")
    assert_fails(run_post(tmp_path, "gain"), "required")
