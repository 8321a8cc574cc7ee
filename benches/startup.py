import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moret import blocks, design, modulator, ngspice  # noqa: E402

RAMP = 500e-9
STOP = 2e-6
BAND = 0.025

context = ngspice.Context(os.environ["SIGNOFF_DIR"])
code = blocks.nearest_code(blocks.integrator_sweep(context))
body = f""".include {ngspice.ROOT / 'benches' / 'modulator_bench.spice'}
.param code={code} supply_start=0 ramp={RAMP}
.save v(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.tran 0.1n {STOP} 0 0.25n
.control
set wr_singlescale
run
wrdata startup.txt v(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc
"""
ngspice.run(context.deck(f"startup at {context.corner}", body, ()), context.folder, "startup")
table = np.loadtxt(context.folder / "startup.txt")
time = table[:, 0]
common = [(table[:, 2] + table[:, 3]) / 2, (table[:, 4] + table[:, 5]) / 2]
last = modulator.settle_time(time, common, design.VCM, BAND)
print(f"code = {code}")
print(f"settle_ns = {max(last - RAMP, 0) * 1e9:.2f}")
