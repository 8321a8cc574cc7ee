import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moret import blocks, design, model, ngspice, parameters, trim  # noqa: E402

folder = Path(os.environ["SIGNOFF_DIR"])
context = ngspice.Context(folder)

# block runs of this die at 27 C
ugfs = blocks.integrator_sweep(context)
errors = blocks.errors_pct(ugfs)
code_block = blocks.nearest_code(ugfs)
values = parameters.collect(context, code_block, ugfs)
die = parameters.die(values)
print("\n".join(model.lines(die, "model_")))
print(f"model_bank1_misfit_pct = {values['bank1_misfit_pct']:.4f}")
print(f"model_bank2_misfit_pct = {values['bank2_misfit_pct']:.4f}")

# the procedure on this die's model
picked = trim.pick_on_model(die, folder / "captures")
code = picked.code
print(f"code = {code}")
print(f"code_block = {code_block}")
for scanned, reading in sorted(picked.readings.items()):
    print(f"reading_code{scanned}_db = {reading:.4f}")
low, high = sorted(picked.crossing)
print(f"crossing_low_code = {low}")
print(f"crossing_high_code = {high}")
print(f"target_db = {trim.TARGET_DB:.4f}")
print(f"codes_read = {len(picked.readings)}")

# transistors at the picked code
print(f"ugf1_error_pct = {errors[code][0]:.3f}")
print(f"ugf2_error_pct = {errors[code][1]:.3f}")
print(f"spread1_pct = {errors[design.NOMINAL_CODE][0]:.3f}")
print(f"spread2_pct = {errors[design.NOMINAL_CODE][1]:.3f}")
print(f"block_error1_pct = {errors[code_block][0]:.3f}")
print(f"block_error2_pct = {errors[code_block][1]:.3f}")

held = [blocks.integrator_sweep(ngspice.Context(folder, temp=temp), [code], name=f"held_{temp}")[code] for temp in (-40, 85)]
for stage in range(2):
    print(f"drift{stage + 1}_pct = {blocks.largest_drift_pct(ugfs[code][stage], [one[stage] for one in held]):.3f}")
print(f"cpu_s = {ngspice.children_cpu_s():.1f}")
