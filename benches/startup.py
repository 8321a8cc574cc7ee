import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moret import blocks, design, modulator, ngspice  # noqa: E402

RAMPS = (20e-9, 500e-9)
BAND = 0.025
# settled band of each differential state, the same at every corner: at zero input the idle pattern reaches
# 0.47 V on transistors (ss_cold, -40 C) and the model's states 0.45 V, so +-0.65 V leaves about 1.4 times
# that, stays inside the OTA's linear range of +-0.8 V, and a ring-down from 1 to 1.8 V cannot pass
STATE_BAND = 0.65
# the rows allow 44 periods after the supply settles; 16 more show a state that rings beyond the band, since
# the overloaded loop's ring-down cycle is about 26 periods, and give the reset time to release first
LIMIT = 44 * design.PERIOD
TAIL = 16 * design.PERIOD
NODES = ["v(vdd)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)", "v(xdut.released)"]


def ramp_run(context, code, ramp):
    # quit, or batch mode runs the .tran line a second time after the control block
    name = f"startup_{ramp * 1e9:.0f}ns"
    body = f""".include {ngspice.ROOT / 'benches' / 'modulator_bench.spice'}
.param code={code} supply_start=0 ramp={ramp:.6e}
.save {' '.join(NODES)}
.option klu bypass=1
.tran 0.1n {ramp + LIMIT + TAIL:.6e} 0 0.25n
.control
set wr_singlescale
run
wrdata {name}.txt {' '.join(NODES)}
quit
.endc
"""
    ngspice.run(context.deck(f"startup at {context.corner}, {ramp * 1e9:.0f} ns ramp", body, ()), context.folder, name)
    table = np.loadtxt(context.folder / f"{name}.txt")
    time = table[:, 0]
    return time, table[:, 1:]


def figures(context, ramp, time, table):
    """Release time, common-mode and state settling after one ramp; fails unless the reset released once."""
    label = f"ramp{ramp * 1e9:.0f}"
    releases = modulator.releases(time, table[:, 5], context.vdd)
    print(f"releases_{label} = {len(releases)}")
    if len(releases) != 1:
        raise ngspice.SimulationError(f"the reset released {len(releases)} times after the {ramp * 1e9:.0f} ns ramp, not once")
    print(f"release_{label}_ns = {(releases[0] - ramp) * 1e9:.2f}")
    common = [(table[:, 1] + table[:, 2]) / 2, (table[:, 3] + table[:, 4]) / 2]
    states = [table[:, 1] - table[:, 2], table[:, 3] - table[:, 4]]
    settle = modulator.settle_time(time, common, design.VCM, BAND)
    try:
        states_settle = modulator.state_settle_time(time, states, STATE_BAND)
    except ngspice.SimulationError as error:
        print(f"states after the {ramp * 1e9:.0f} ns ramp: no figure, {error}")
        return max(settle - ramp, 0), None
    peaks = modulator.state_peaks(time, states, max(states_settle, releases[0]))
    print(f"x1_peak_{label}_v = {peaks[0]:.4f}")
    print(f"x2_peak_{label}_v = {peaks[1]:.4f}")
    return max(settle - ramp, 0), max(states_settle - ramp, 0)


context = ngspice.Context(os.environ["SIGNOFF_DIR"])
code, _ = blocks.nearest_code_search(context)
print(f"code = {code}")
print(f"state_band_v = {STATE_BAND}")
runs = [(ramp, *ramp_run(context, code, ramp)) for ramp in RAMPS]
# a reset that did not release exactly once fails the bench before any figure; past that, the common
# modes' figure is printed even where the states have none, so that each row is judged on its own
settled = [figures(context, ramp, time, table) for ramp, time, table in runs]
for ramp, (settle, states_settle) in zip(RAMPS, settled):
    print(f"settle_ramp{ramp * 1e9:.0f}_ns = {settle * 1e9:.2f}")
    if states_settle is not None:
        print(f"states_settle_ramp{ramp * 1e9:.0f}_ns = {states_settle * 1e9:.2f}")
print(f"settle_ns = {max(settle for settle, _ in settled) * 1e9:.2f}")
if all(states is not None for _, states in settled):
    print(f"states_settle_ns = {max(states for _, states in settled) * 1e9:.2f}")
print(f"cpu_s = {ngspice.children_cpu_s():.1f}")
