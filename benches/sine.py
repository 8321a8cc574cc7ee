import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moret import blocks, design, measure, modulator, ngspice  # noqa: E402

SETTLE = 64
RECORD = 1024
AMPLITUDE_FS = 0.5
# 250 kHz, bin 4 of the record
TONE_BIN = 4

context = ngspice.Context(os.environ["SIGNOFF_DIR"])
code, _ = blocks.nearest_code_search(context)
print(f"code = {code}", flush=True)

params = {"code": code, "tone_fs": AMPLITUDE_FS, "tone_hz": TONE_BIN * design.FS_HZ / RECORD}
bits, found = modulator.transient(context, SETTLE + RECORD, params, name="sine", window=RECORD)
record = bits[SETTLE:]
amplitude = measure.tone(record, design.FS_HZ, TONE_BIN)
print(f"tone_fs = {amplitude:.6f}")
print(f"amplitude_error_fs_pct = {100 * (amplitude - AMPLITUDE_FS):.4f}")
print(f"sndr_db = {measure.sndr(record, design.FS_HZ, design.BAND_HZ, TONE_BIN):.3f}")
print(f"power_mw = {modulator.power_mw(found, context.vdd):.4f}")
for pin, power in modulator.pin_power_mw(found, context.vdd).items():
    print(f"power_{pin}_mw = {power:.4f}")
print(f"tran_cpu_s = {found['cpu_s']:.1f}")
print(f"cpu_s = {ngspice.children_cpu_s():.1f}")
