import numpy as np

from . import design, measure, model

RECORD = 2**16
SETTLE = 1024
# 254 kHz, an odd bin, so its harmonics up to the third fall in band
TONE_BIN = 257
AMPLITUDES_DBFS = np.arange(-8.0, -0.4, 0.5)
SEED = 1


def sndr_sweep(die, code, folder, amplitudes=AMPLITUDES_DBFS, tone_bin=TONE_BIN):
    """SNDR in 1 MHz at each amplitude, on the model with its thermal noise."""
    found = []
    for amplitude in amplitudes:
        stimulus = model.Stimulus(tone_v=design.FULL_SCALE * 10 ** (amplitude / 20), tone_hz=tone_bin * design.FS_HZ / RECORD)
        run = model.run(die, code, stimulus, RECORD, SETTLE, SEED, folder, f"sndr_{amplitude:+.1f}")
        found.append(measure.sndr(run.bits, design.FS_HZ, design.BAND_HZ, tone_bin))
    return np.array(found)


def peak(amplitudes, figures):
    """(peak SNDR, its amplitude); fails on an empty or non-finite sweep."""
    figures = np.asarray(figures, dtype=float)
    if len(figures) == 0 or len(figures) != len(amplitudes) or not np.all(np.isfinite(figures)):
        raise ValueError("an SNDR sweep is empty, uneven or not finite")
    index = int(np.argmax(figures))
    return float(figures[index]), float(amplitudes[index])
