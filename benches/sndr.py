import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moret import design, model, ngspice, parameters, performance, trim  # noqa: E402

folder = Path(os.environ["SIGNOFF_DIR"])
temp = float(os.environ["SIGNOFF_TEMP"])

# trim at 27 C on this process's model
trimmed = parameters.die_at(ngspice.Context(folder / "trim_27", temp=27))
picked = trim.pick_on_model(trimmed, folder / "trim_27" / "captures")
print(f"code = {picked.code}")

# the sweep at the corner's own temperature, with the code held
die = trimmed if temp == 27 else parameters.die_at(ngspice.Context(folder / f"corner_{temp:g}", temp=temp))
print("\n".join(model.lines(die, "model_")))
amplitudes = performance.AMPLITUDES_DBFS
figures = performance.sndr_sweep(die, picked.code, folder / "sweep")
ideal = performance.sndr_sweep(model.design(), design.NOMINAL_CODE, folder / "ideal")
for amplitude, value in zip(amplitudes, figures):
    print(f"sndr_{-amplitude * 10:03.0f}_db = {value:.3f}")
best, where = performance.peak(amplitudes, figures)
ideal_best, ideal_where = performance.peak(amplitudes, ideal)
print(f"peak_db = {best:.3f}")
print(f"peak_amplitude_dbfs = {where:.1f}")
print(f"ideal_peak_db = {ideal_best:.3f}")
print(f"ideal_peak_amplitude_dbfs = {ideal_where:.1f}")
print(f"shortfall_db = {ideal_best - best:.3f}")
print(f"cpu_s = {ngspice.children_cpu_s():.1f}")
