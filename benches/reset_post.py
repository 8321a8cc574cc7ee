import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moret import design, modulator, ngspice  # noqa: E402

vdd = float(os.environ["SIGNOFF_VDD"])
table = np.loadtxt(Path(os.environ["SIGNOFF_DIR"]) / "reset_tran.txt")
time = table[:, 0]
column = {name: table[:, 2 * k + 1] for k, name in enumerate(
    ["vddf", "relf", "vdds", "rels", "vddt", "relt", "rstt", "vgp", "vgn", "vcm"])}


def released_once(label, ramp, level):
    """The release time after the ramp; fails unless the latch released exactly once."""
    releases = modulator.releases(time, level, vdd)
    print(f"releases_{label} = {len(releases)}")
    if len(releases) != 1:
        raise ngspice.SimulationError(f"the reset released {len(releases)} times after the {ramp * 1e9:.0f} ns ramp")
    end = np.searchsorted(time, ramp)
    print(f"held_at_{label}_end = {int(level[end] < vdd / 2)}")
    print(f"release_{label}_ns = {(releases[0] - ramp) * 1e9:.2f}")
    return releases[0]


# each ramp: held while the supply rises, released once after the senses settle
fast = released_once("ramp20", 20e-9, column["relf"])
released_once("ramp500", 500e-9, column["rels"])

# the timeout counts gated clock periods from the end of the supply-good reset
release = released_once("timeout", 20e-9, column["relt"])
cleared = time[np.nonzero(column["rstt"] > vdd / 2)[0][-1]]
print(f"timeout_periods = {(release - cleared) / design.PERIOD:.1f}")

# charge injection: each virtual ground's step across the release of the fast ramp's cell
steps = []
for node in ("vgp", "vgn"):
    level = column[node] - column["vcm"]
    steps.append(np.interp(fast + 10e-9, time, level) - np.interp(fast - 2e-9, time, level))
print(f"injection_mv = {1e3 * max(abs(step) for step in steps):.4f}")
print(f"injection_diff_mv = {1e3 * abs(steps[0] - steps[1]):.4f}")
