import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moret import bitstream, design, measure, modulator  # noqa: E402

SETTLE = 64
RECORD = 1024
TONE_BIN = 25
AMPLITUDE = 1.0

folder = Path(os.environ["SIGNOFF_DIR"])
table = np.loadtxt(folder / "testtone_dout.txt")
bits = modulator.sample(table[:, 0], table[:, 1], SETTLE + RECORD, float(os.environ["SIGNOFF_VDD"]))
bitstream.write(folder / "testtone.bits", bits, design.FS_HZ)
reading = measure.tone(bits[SETTLE:], design.FS_HZ, TONE_BIN) / AMPLITUDE
ideal = (2 * math.sin(math.pi * TONE_BIN / RECORD)) ** 2
print(f"ntf_db = {20 * math.log10(reading):.3f}")
print(f"ntf_ideal_db = {20 * math.log10(ideal):.3f}")
print(f"ntf_error_db = {20 * math.log10(reading / ideal):.3f}")
