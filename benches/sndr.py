import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moret import blocks, design, measure, model, ngspice, parameters, trim  # noqa: E402

RECORD = 2**16
SETTLE = 1024
# 254 kHz, an odd bin, so its harmonics up to the third fall in band
TONE_BIN = 257
AMPLITUDES_DBFS = np.arange(-8.0, -0.4, 0.5)
SEED = 1


def die_at(folder, temp):
    context = ngspice.Context(folder, temp=temp)
    ugfs = blocks.integrator_sweep(context)
    values, _ = parameters.collect(context, blocks.nearest_code(ugfs), ugfs)
    return parameters.die(values)


def sweep(die, code, folder):
    """SNDR in 1 MHz at each amplitude of the sweep, on the model."""
    found = []
    for amplitude in AMPLITUDES_DBFS:
        stimulus = model.Stimulus(tone_v=design.FULL_SCALE * 10 ** (amplitude / 20), tone_hz=TONE_BIN * design.FS_HZ / RECORD)
        run = model.run(die, code, stimulus, RECORD, SETTLE, SEED, folder, f"sndr_{amplitude:+.1f}")
        found.append(measure.sndr(run.bits, design.FS_HZ, design.BAND_HZ, TONE_BIN))
    return np.array(found)


folder = Path(os.environ["SIGNOFF_DIR"])
temp = float(os.environ["SIGNOFF_TEMP"])

# trim at 27 C on this process's model
trimmed = die_at(folder / "trim_27", 27)
picked = trim.pick_on_model(trimmed, folder / "trim_27" / "captures")
print(f"code = {picked.code}")

# the sweep at the corner's own temperature, with the code held
die = trimmed if temp == 27 else die_at(folder / f"corner_{temp:g}", temp)
for line in model.lines(die):
    print(f"model_{line}")
figures = sweep(die, picked.code, folder / "sweep")
ideal = sweep(model.design(), design.NOMINAL_CODE, folder / "ideal")
for amplitude, value in zip(AMPLITUDES_DBFS, figures):
    print(f"sndr_{-amplitude * 10:03.0f}_db = {value:.3f}")
peak = int(np.argmax(figures))
print(f"peak_db = {figures[peak]:.3f}")
print(f"peak_amplitude_dbfs = {AMPLITUDES_DBFS[peak]:.1f}")
print(f"ideal_peak_db = {ideal.max():.3f}")
print(f"ideal_peak_amplitude_dbfs = {AMPLITUDES_DBFS[int(np.argmax(ideal))]:.1f}")
print(f"shortfall_db = {ideal.max() - figures[peak]:.3f}")
print(f"cpu_s = {ngspice.children_cpu_s():.1f}")
