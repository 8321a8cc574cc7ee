import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moret import bitstream, design, measure, modulator  # noqa: E402

SETTLE = 64
RECORD = 1024
AMPLITUDE_FS = 0.5
TONE_BIN = 4

folder = Path(os.environ["SIGNOFF_DIR"])
table = np.loadtxt(folder / "sine_dout.txt")
bits = modulator.sample(table[:, 0], table[:, 1], SETTLE + RECORD, float(os.environ["SIGNOFF_VDD"]))
bitstream.write(folder / "sine.bits", bits, design.FS_HZ)
record = bits[SETTLE:]
amplitude = measure.tone(record, design.FS_HZ, TONE_BIN)
print(f"tone_fs = {amplitude:.6f}")
print(f"amplitude_error_fs_pct = {100 * (amplitude - AMPLITUDE_FS):.4f}")
print(f"sndr_db = {measure.sndr(record, design.FS_HZ, design.BAND_HZ, TONE_BIN):.3f}")
