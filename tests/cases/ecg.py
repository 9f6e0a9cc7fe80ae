# ----------------------------------------------------------------------------
# ecg.py : synthetic ECG source for the model's ECG record
# ----------------------------------------------------------------------------
"""Writes tests/cases/ecg.txt, the differential electrode source of the ECG
record, as time and voltage in two columns. A 4 mV electrode offset from
time 0 carries beats at 75 per minute, each a sum of Gaussian P, Q, R, S
and T waves scaled so that the R wave stands 1 mV above the offset.
Run as `python3 tests/cases/ecg.py`."""

import math
from pathlib import Path

import numpy as np

OFFSET   = 4e-3       # V, electrode offset
R_WAVE   = 1e-3       # V, R wave above the offset
BEAT     = 0.8        # s, 75 per minute
FIRST    = 0.4        # s, first R wave
DURATION = 4.0        # s
STEP     = 1e-3       # s

# centre from the R wave (s), width (s), height against R
WAVES = (
    (-0.20, 0.025,  0.15),    # P
    (-0.03, 0.008, -0.10),    # Q
    ( 0.00, 0.010,  1.00),    # R
    ( 0.03, 0.008, -0.25),    # S
    ( 0.25, 0.040,  0.30),    # T
)


def beats(t):
    wave = np.zeros_like(t)
    for centre in np.arange(FIRST, DURATION + BEAT, BEAT):
        for offset, width, height in WAVES:
            wave += height * np.exp(-0.5 * ((t - centre - offset) / width) ** 2)
    return wave


def source():
    t = np.arange(0, DURATION + STEP / 2, STEP)
    wave = beats(t)
    peak = beats(np.array([FIRST]))[0]
    return t, OFFSET + R_WAVE * wave / peak


def main():
    t, v = source()
    path = Path(__file__).with_name("ecg.txt")
    with open(path, "w", encoding="ascii") as handle:
        handle.write("# written by tests/cases/ecg.py, time (s) and differential source (V)\n")
        for time_point, value in zip(t, v):
            handle.write(f"{time_point:.6f} {value:.9e}\n")
    print(f"{path}: {t.size} points, {math.floor((DURATION - FIRST) / BEAT) + 1} beats")


if __name__ == "__main__":
    main()
