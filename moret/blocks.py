import numpy as np

from . import design, ngspice

SUPPLIES = """vvdd vdd 0 {vdd}
vvcm vcm 0 0.9
iibias vdd ibias 20u
xbias vdd 0 ibias ib1 ib2 moret_bias
"""

TRIM = """.param code = {code}
.include {path}
"""

# references at vcm, so the static DAC drives no current into the virtual grounds. each output
# difference returns into its virtual grounds through 100 h, which closes the dc loop and is open
# above 1 khz; the output common mode is not fed back, as that gives a stuck operating point
INTEGRATORS = """vrefp vrefp 0 0.9
vrefn vrefn 0 0.9
vdm dm 0 {vdd}
vdmb dmb 0 0
vinp inp 0 dc 0.9 ac 0.5
vinn inn 0 dc 0.9 ac 0.5 180
xfront vdd 0 inp inn vrefp vrefn vcm ib1 t0 t1 t2 t3 t4 dm dmb dm dmb x1p x1n mainp mainn dirp dirn
+ vg1p vg1n vg1p vg1n cms1 cms1 moret_front
xint2 vdd 0 x1p x1n mainp mainn vcm ib2 t0 t1 t2 t3 t4 x2p x2n vg2p vg2n vg2p vg2n cms2 cms2 moret_int2
xsum vdd 0 x2p x2n dirn dirp vcm vcm 0 vcm sump sumn moret_summer
e1p fix1p vcm x1n x1p 0.5
l1p fix1p vg1p 100
e1n fix1n vcm x1p x1n 0.5
l1n fix1n vg1n 100
e2p fix2p vcm x2n x2p 0.5
l2p fix2p vg2p 100
e2n fix2n vcm x2p x2n 0.5
l2n fix2n vg2n 100
"""


def integrator_sweep(context, codes=design.CODES, name="integrators"):
    """AC unity-gain frequency of both integrators at each code: {code: (ugf1_hz, ugf2_hz)}."""
    codes = list(codes)
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        control += [f"alterparam code = {code}", "reset", "ac dec 40 100k 100meg",
                    "let m1 = mag(v(x1p) - v(x1n))", "let m2 = mag(v(x2p) - v(x2n))",
                    f"wrdata {name}_{code}.txt m1 m2", "destroy all"]
    control += ["quit", ".endc"]
    body = SUPPLIES + TRIM.format(code=codes[0], path=ngspice.ROOT / 'benches' / 'trim_sources.spice') + INTEGRATORS + "\n".join(control)
    ngspice.run(context.deck(f"{name} at {context.corner}", body, ("moret.spice",)), context.folder, name)
    return {code: unity_crossings(np.loadtxt(context.folder / f"{name}_{code}.txt", skiprows=1)) for code in codes}


def unity_crossings(table):
    """Where |x1/vin| and |x2/x1| cross 1, by log interpolation between points."""
    frequency, first, second = table[:, 0], table[:, 1], table[:, 2]
    return crossing(frequency, first), crossing(frequency, second / first)


def crossing(frequency, gain):
    below = np.nonzero((gain[:-1] >= 1) & (gain[1:] < 1))[0]
    if len(below) != 1:
        raise ngspice.SimulationError(f"the gain crosses unity {len(below)} times, not once")
    index = below[0]
    logs = np.log(frequency[index:index + 2])
    gains = np.log(gain[index:index + 2])
    return float(np.exp(logs[0] + (0 - gains[0]) * (logs[1] - logs[0]) / (gains[1] - gains[0])))


def errors_pct(ugfs):
    first, second = design.design_ugf_hz()
    return {code: (100 * (one / first - 1), 100 * (two / second - 1)) for code, (one, two) in ugfs.items()}


def nearest_code(ugfs):
    """The code whose integrator frequencies lie nearest design, by the sum of squared errors."""
    errors = errors_pct(ugfs)
    if not errors or not all(np.isfinite(value) for pair in errors.values() for value in pair):
        raise ngspice.SimulationError("a unity-gain frequency is missing or not finite")
    return min(errors, key=lambda code: (errors[code][0] ** 2 + errors[code][1] ** 2, code))


def largest_drift_pct(reference, others):
    """The signed change from reference, in percent, of the value that moved most."""
    if reference <= 0 or not others or not all(np.isfinite([reference, *others])):
        raise ngspice.SimulationError("a unity-gain frequency for the drift is missing or not finite")
    return max((100 * (value / reference - 1) for value in others), key=abs)
