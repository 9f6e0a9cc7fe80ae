# ----------------------------------------------------------------------------
# make_cases.py : generates the synthetic run folder of test_plots
# ----------------------------------------------------------------------------
"""Writes run/spec/BENCH/CORNER/ beside this script, run as
`python3 tests/cases/plots/make_cases.py`. Every file under run/ is its
output, with the known values that tests/test_plots.py expects.
"""

from pathlib import Path

import numpy as np

HERE   = Path(__file__).resolve().parent
RUN    = HERE / "run" / "spec"
PERIOD = 100e-6

# noise: white plus 1/f, phase 2 a fifth above phase 1
NOISE_WHITE  = 50e-9
NOISE_CORNER = 1e3
NOISE_PHASE2 = 1.2
NOISE_SCALE  = {"tt": 1.0, "ss_cold": 0.9, "ff_hot": 1.1}

# wake: PD falls at 50 us, READY rises at 850 us
VDD       = 1.2
T_PD_FALL = 50e-6
T_READY   = 850e-6
WAKE_STOP = 1.2e-3
WAKE_OUT  = 0.16

# chop: square of +-2 mV with a 1 us triangular spike of SPIKE in the high half
SQUARE     = 2e-3
SPIKE      = {1: 6e-3, 2: 4e-3}
SPIKE_AT   = 25.25e-6
CHOP_START = 1.2e-3
CHOP_STOP  = 2.0e-3

# held-phase .ac: 40 with one pole at 50 kHz
AC_GAIN = 40.0
AC_POLE = 50e3

PARAMETERS = {
    "CIN":     10e-12,
    "CFB":     250e-15,
    "CPF":     250e-15,
    "CP":      0.5e-12,
    "RPSEUDO": 1e9,
    "A0":      1e4,
    "CLOAD":   2e-12,
    "GM":      50e-6,
}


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
        lines.append("".join(f" {value: .10e}" for value in row) + " ")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def noise():
    freq = 10.0 ** (-1 + np.arange(32) / 5)
    density = NOISE_WHITE * np.sqrt(1 + NOISE_CORNER / freq)
    for corner, scale in NOISE_SCALE.items():
        folder = RUN / "noise" / corner
        write_table(folder / "noise_phase1.txt", {"frequency": freq, "inoise": scale * density})
        write_table(folder / "noise_phase2.txt", {"frequency": freq, "inoise": scale * NOISE_PHASE2 * density})


def wake():
    # 1 us edges centred on the event times, so each crossing lies midway
    time = np.union1d(np.arange(0, WAKE_STOP + 1e-9, 5e-6),
                      [T_PD_FALL - 0.5e-6, T_PD_FALL + 0.5e-6, T_READY - 0.5e-6, T_READY + 0.5e-6])
    pd = np.interp(time, [0, T_PD_FALL - 0.5e-6, T_PD_FALL + 0.5e-6, WAKE_STOP], [VDD, VDD, 0, 0])
    ready = np.interp(time, [0, T_READY - 0.5e-6, T_READY + 0.5e-6, WAKE_STOP], [0, 0, VDD, VDD])
    vout = WAKE_OUT * (1 - np.exp(-np.clip(time - T_PD_FALL, 0, None) / 200e-6))
    write_table(RUN / "wake" / "tt" / "wake.txt", {"time": time, "vout": vout, "ready": ready, "pd": pd})


def square_with_spike(time, spike):
    phase = np.mod(time, PERIOD)
    square = np.interp(phase, [0, 0.5e-6, 50e-6, 50.5e-6, PERIOD], [-SQUARE, SQUARE, SQUARE, -SQUARE, -SQUARE])
    bump = np.interp(phase, [SPIKE_AT - 0.5e-6, SPIKE_AT, SPIKE_AT + 0.5e-6], [0, spike, 0], left=0, right=0)
    return square + bump


def chop():
    # coarse steps, with points on each edge and on the spike, as a simulator places them
    periods = np.arange(CHOP_START, CHOP_STOP - 1e-9, PERIOD)
    features = np.array([0.5e-6, 50e-6, 50.5e-6, SPIKE_AT - 0.5e-6, SPIKE_AT, SPIKE_AT + 0.5e-6])
    time = np.concatenate((np.arange(CHOP_START, CHOP_STOP + 1e-9, 5e-6),
                           (periods[:, None] + features[None, :]).ravel()))
    time = np.unique(np.round(time, 10))
    for sample, spike in SPIKE.items():
        write_table(RUN / "chop" / f"tt_sample_{sample}" / "chop.txt",
                    {"time": time, "vout": square_with_spike(time, spike)})


def model():
    freq = 10.0 ** (-1 + np.arange(71) / 10)
    write_table(RUN / "model" / "tt" / "held_ac.txt", {"frequency": freq, "vout": AC_GAIN / (1 + 1j * freq / AC_POLE)})
    path = RUN / "model" / "tt" / "model_gain" / "model_parameters.svh"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["// model parameters written by tests/cases/plots/make_cases.py"]
    lines += [f"defparam dut.{name} = {value:.9g};" for name, value in PARAMETERS.items()]
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    noise()
    wake()
    chop()
    model()
