import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moret import blocks, design, measure, model, modulator, ngspice, parameters  # noqa: E402

CYCLES = 300
WINDOW = 256

vin = float(os.environ["SIGNOFF_VIN_FS"])
context = ngspice.Context(os.environ["SIGNOFF_DIR"])
sample = bool(os.environ.get("SIGNOFF_SEED"))

# a mismatch sample needs only its code; a corner run's model fits the bank to every code
if sample:
    code, _ = blocks.nearest_code_search(context)
else:
    ugfs = blocks.integrator_sweep(context)
    code = blocks.nearest_code(ugfs)
bits, found = modulator.transient(context, CYCLES, {"code": code, "vin_fs": vin}, name="dc_transfer", window=WINDOW)
mean = measure.sinc2_mean(bits, WINDOW)
first, second = modulator.swings(found)
print(f"code = {code}")
print(f"reset_released_t0 = {found['reset_rel_t0_v'] / context.vdd:.3f}")
print(f"mean_fs = {mean:.6f}")
print(f"error_fs_pct = {100 * (mean - vin):.4f}")
print(f"power_mw = {modulator.power_mw(found, context.vdd):.4f}")
for pin, power in modulator.pin_power_mw(found, context.vdd).items():
    print(f"power_{pin}_mw = {power:.4f}")
print(f"x1_swing_v = {first:.4f}")
print(f"x2_swing_v = {second:.4f}")
print(f"tran_cpu_s = {found['cpu_s']:.1f}")
print(f"tran_timepoints = {found['timepoints']:.0f}")
print(f"tran_rejected = {found['rejected']:.0f}")
print(f"tran_iterations = {found['iterations']:.0f}")

# no row reads a mismatch sample's model, so it is built only in the corner runs
if sample:
    print(f"cpu_s = {ngspice.children_cpu_s():.1f}")
    sys.exit(0)

# the model of this die at the same code and input
die = parameters.die(parameters.collect(context, code, ugfs))
print("\n".join(model.lines(die, "model_")))
run = model.run(die, code, model.Stimulus(vin_v=vin * design.FULL_SCALE), CYCLES, 0, 1, context.folder, "model_dc_transfer")
model_mean = measure.sinc2_mean(run.bits, WINDOW)
print(f"model_mean_fs = {model_mean:.6f}")
print(f"model_error_fs_pct = {100 * (model_mean - mean):.4f}")
print(f"model_x1_peak_v = {run.x1_peak_v:.4f}")
print(f"model_x2_peak_v = {run.x2_peak_v:.4f}")
print(f"cpu_s = {ngspice.children_cpu_s():.1f}")
