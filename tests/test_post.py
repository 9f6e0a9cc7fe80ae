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
@pytest.mark.parametrize("offset, options, expected", [
    (2e-3,  (),              50.0),
    (-2e-3, (),              50.0),
    (2e-3,  ("--gain", "20"), 100.0),
])
def test_chop(tmp_path, offset, options, expected):
    t = time_grid(2e-3)
    write_table(tmp_path / "chop.txt", {"time": t, "vout": offset + square(t, PERIOD, 5e-3, -5e-3)})
    values = figures(run_post(tmp_path, "chop", "--window", "0.5e-3:2.0e-3", *options))
    assert values["offset_uv"] == pytest.approx(expected, abs=1e-3)
    assert values["ripple_mvpp"] == pytest.approx(10.0, abs=1e-3)


# ----------------------------------------------------------------------------
# wake
# ----------------------------------------------------------------------------
def test_wake(tmp_path):
    t = time_grid(3e-3)
    pd = np.interp(t, [0, 0.0995e-3, 0.1005e-3, 3e-3], [1.2, 1.2, 0, 0])
    ready = np.interp(t, [0, 0.9995e-3, 1.0005e-3, 3e-3], [0, 0, 1.2, 1.2])
    vout = 0.45 + np.interp(t, [0, 1.49e-3, 1.5e-3, 3e-3], [10e-3, 10e-3, 0, 0]) \
        + square(t, PERIOD, 50e-3, -50e-3)
    vpin = 5e-3 + square(t, PERIOD, 1e-3, -1e-3)
    iin = 5e-3 / 40e6 + square(t, PERIOD, 1e-9, -1e-9)
    vectors = {"time": t, "vout": vout, "ready": ready, "pd": pd, "vpin": vpin, "iin": iin}
    write_table(tmp_path / "wake.txt", vectors)
    values = figures(run_post(tmp_path, "wake", "--vdd", "1.2"))
    assert values["t_wake_ms"] == pytest.approx(1.4, abs=1e-6)
    assert values["zin_mohm"] == pytest.approx(40.0, rel=1e-6)
    assert_fails(run_post(tmp_path, "wake", "--vdd", "4.0"), "pd never falls")
    vectors["iin"] = -iin
    write_table(tmp_path / "wake.txt", vectors)
    assert_fails(run_post(tmp_path, "wake", "--vdd", "1.2"), "does not follow")


@pytest.mark.parametrize("amplitudes, expected", [
    # pairs of periods, the first half period left out: step 10 mV, 2 mV past settled
    ([10e-3, 10e-3, 10e-3, -2e-3, -2e-3, 0.0], 20.0),
    ([-10e-3, -10e-3, -10e-3, 4e-3, 4e-3, 0.0], 40.0),
    ([10e-3, 10e-3, 10e-3, 5e-3, 5e-3, 0.0], 0.0),
])
def test_wake_rrl_overshoot(tmp_path, amplitudes, expected):
    # HOLD falls at 0.8 ms, READY two periods later
    t = time_grid(3e-3)
    pd = np.interp(t, [0, 0.0995e-3, 0.1005e-3, 3e-3], [1.2, 1.2, 0, 0])
    ready = np.interp(t, [0, 0.9995e-3, 1.0005e-3, 3e-3], [0, 0, 1.2, 1.2])
    index = np.clip(np.floor((t - 0.8e-3) / PERIOD + 1e-6).astype(int), 0, len(amplitudes) - 1)
    ripple = square(t, PERIOD, 0.5, -0.5) * np.asarray(amplitudes)[index]
    vout = np.where(t >= 0.8e-3, 0.2 + ripple, 0.0)
    vectors = {"time": t, "vout": vout, "ready": ready, "pd": pd,
               "vpin": 5e-3 * np.ones_like(t), "iin": 5e-3 / 40e6 * np.ones_like(t)}
    write_table(tmp_path / "wake.txt", vectors)
    values = figures(run_post(tmp_path, "wake", "--vdd", "1.2"))
    assert values["rrl_overshoot_pct"] == pytest.approx(expected, abs=0.5)


def test_wake_rrl_overshoot_left_out(tmp_path):
    # a ripple that never steps defines no overshoot, and the wake figures stay
    t = time_grid(3e-3)
    pd = np.interp(t, [0, 0.0995e-3, 0.1005e-3, 3e-3], [1.2, 1.2, 0, 0])
    ready = np.interp(t, [0, 0.9995e-3, 1.0005e-3, 3e-3], [0, 0, 1.2, 1.2])
    vout = np.where(t >= 0.8e-3, 0.2 + square(t, PERIOD, 5e-3, -5e-3), 0.0)
    vectors = {"time": t, "vout": vout, "ready": ready, "pd": pd,
               "vpin": 5e-3 * np.ones_like(t), "iin": 5e-3 / 40e6 * np.ones_like(t)}
    write_table(tmp_path / "wake.txt", vectors)
    result = run_post(tmp_path, "wake", "--vdd", "1.2")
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


def stab_files(folder):
    # phase 1 has the lower margin on dm, phase 2 on cm, so the worst is taken in both orders
    margins = {}
    poles = {"dm": ((10.0, 1e5), (1e4, 1e5)), "cm": ((1e5, 1e6), (1e3, 1e6)), "rrl": ((1.0, 1e3), (1.0, 1e3))}
    for name, phases in poles.items():
        found = []
        for phase, (pole1, crossover) in enumerate(phases, start=1):
            loop, margin = two_pole_loop(pole1, crossover)
            found.append(margin)
            write_table(folder / f"stab_{name}_phase{phase}.txt", {"frequency": STAB_FREQ, "t": loop})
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


def test_stab_loop_without_crossing(tmp_path):
    # the rrl loop never reaches unity: its margin is left out and said, the others stand
    margins = stab_files(tmp_path)
    for phase in (1, 2):
        write_table(tmp_path / f"stab_rrl_phase{phase}.txt",
                    {"frequency": STAB_FREQ, "t": 0.5 / (1 + 1j * STAB_FREQ / 10.0)})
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
def test_noise(tmp_path):
    freq = np.geomspace(0.1, 1e6, 71)
    write_table(tmp_path / "noise_phase1.txt", {"frequency": freq, "inoise": 60e-9 * np.ones_like(freq)})
    write_table(tmp_path / "noise_phase2.txt", {"frequency": freq, "inoise": 30e-9 * np.ones_like(freq)})
    values = figures(run_post(tmp_path, "noise"))
    odd_sum = 1 + 1 / 9 + 1 / 25 + 1 / 49 + 1 / 81
    rms = math.sqrt(2 * (2 / math.pi) ** 2 * odd_sum * (60e-9) ** 2 * (250 - 0.5))
    assert values["vn_10k"] == pytest.approx(60.0, rel=1e-6)
    assert values["vn_int_uvrms"] == pytest.approx(rms * 1e6, rel=1e-5)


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
    assert_fails(run_post(tmp_path, "noise"), "noise_phase1.txt: no such file")
    t = time_grid(1e-3)
    write_table(tmp_path / "chop.txt", {"time": t, "vdiff": t})
    assert_fails(run_post(tmp_path, "chop", "--window", "0:1e-3"), "no vector vout")
    assert_fails(run_post(tmp_path, "chop", "--window", "1e-3:0"), "must rise")
    assert_fails(run_post(tmp_path, "gain"), "required")
