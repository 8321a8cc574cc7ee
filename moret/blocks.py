from pathlib import Path

import numpy as np

from . import design, ngspice

# where the excess delay is read, a point of the sweep's grid
EXCESS_HZ = 10e6

SUPPLIES = """vvdd vdd 0 {vdd}
vvcm vcm 0 0.9
iibias vdd ibias 20u
xbias vdd 0 ibias ib1 ib2 moret_bias
"""

TRIM = """.param code = {code}
.include {path}
"""

# references at vcm, so the static DAC drives no current into the virtual grounds
INTEGRATORS = """.include {fixture}
vrefp vrefp 0 0.9
vrefn vrefn 0 0.9
vdm dm 0 {{vdd}}
vdmb dmb 0 0
vinp inp 0 dc 0.9 ac 0.5
vinn inn 0 dc 0.9 ac 0.5 180
xfront vdd 0 inp inn vrefp vrefn vcm ib1 t0 t1 t2 t3 t4 dm dmb dm dmb x1p x1n mainp mainn dirp dirn
+ vg1p vg1n vg1p vg1n cms1 cms1 moret_front
xint2 vdd 0 x1p x1n mainp mainn vcm ib2 t0 t1 t2 t3 t4 x2p x2n vg2p vg2n vg2p vg2n cms2 cms2 moret_int2
xsum vdd 0 x2p x2n dirn dirp vcm vcm 0 vcm vrefp sump sumn moret_summer
xreturn1 vcm x1p x1n vg1p vg1n integrator_fixture
xreturn2 vcm x2p x2n vg2p vg2n integrator_fixture
* the operating point needs over 1000 iterations without this
.nodeset v(x1p)=0.9 v(x1n)=0.9 v(x2p)=0.9 v(x2n)=0.9 v(vg1p)=0.9 v(vg1n)=0.9 v(vg2p)=0.9 v(vg2n)=0.9
""".format(fixture=ngspice.ROOT / "benches" / "integrator_fixture.spice")


def integrator_sweep(context, codes=design.CODES, name="integrators"):
    """AC unity-gain frequency of both integrators at each code: {code: (ugf1_hz, ugf2_hz)}."""
    codes = list(codes)
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        control += [f"alter vt{bit} dc = {context.vdd * value:g}" for bit, value in enumerate(design.code_bits(code))]
        control += ["ac dec 40 100k 10meg",
                    "let m1 = mag(v(x1p) - v(x1n))", "let m2 = mag(v(x2p) - v(x2n))",
                    "let p1 = 180 / pi * ph((v(x1p) - v(x1n)) / (v(inp) - v(inn)))",
                    "let p2 = 180 / pi * ph((v(x2p) - v(x2n)) / (v(x1p) - v(x1n)))",
                    f"wrdata {name}_{code}.txt m1 m2 p1 p2", "destroy all"]
    control += ["quit", ".endc"]
    body = SUPPLIES + TRIM.format(code=codes[0], path=ngspice.ROOT / 'benches' / 'trim_sources.spice') + INTEGRATORS + "\n".join(control)
    ngspice.run(context.deck(f"{name} at {context.corner}", body, ("moret.spice",)), context.folder, name)
    return {code: unity_crossings(np.loadtxt(context.folder / f"{name}_{code}.txt", skiprows=1)) for code in codes}


# every fourth code and the top one, then the codes around where the integrators' mean error changes sign
COARSE_CODES = (0, 4, 8, 12, 16, 20, 24, 28, 31)
NEAR = 2


def near_codes(ugfs):
    """Codes to sweep after a coarse sweep: from NEAR below to NEAR above the pair of swept codes between which
    the integrators' mean error changes sign, or around the end whose error is smaller where it never does.

    Both integrators lose frequency as the code rises, so the mean error falls with the code, and the code
    nearest design by the sum of squared errors lies beside its sign change.
    """
    errors = errors_pct(ugfs)
    codes = sorted(errors)
    if len(codes) < 2:
        raise ngspice.SimulationError("a coarse sweep needs two codes at least")
    means = [sum(errors[code]) / 2 for code in codes]
    if not all(np.isfinite(means)):
        raise ngspice.SimulationError("a unity-gain frequency is missing or not finite")
    if any(later > earlier for earlier, later in zip(means, means[1:])):
        raise ngspice.SimulationError("the integrators' mean error rises with the code somewhere, which no bank does")
    crossings = [index for index in range(len(codes) - 1) if means[index] >= 0 > means[index + 1]]
    if crossings:
        low, high = codes[crossings[0]], codes[crossings[0] + 1]
    else:
        low = high = codes[0] if abs(means[0]) < abs(means[-1]) else codes[-1]
    wanted = range(max(low - NEAR, design.CODES[0]), min(high + NEAR, design.CODES[-1]) + 1)
    return [code for code in wanted if code not in errors]


def nearest_code_search(context, name="integrators"):
    """The code nearest design from a sweep of COARSE_CODES and one of the codes near the best of them, about half
    the work of a sweep of every code; returns (code, the name of the sweep whose files hold that code)."""
    ugfs = integrator_sweep(context, COARSE_CODES, name)
    near = near_codes(ugfs)
    if near:
        ugfs |= integrator_sweep(context, near, f"{name}_near")
    code = nearest_code(ugfs)
    return code, name if code in COARSE_CODES else f"{name}_near"


def excess_delays(folder, code, name="integrators", frequency_hz=EXCESS_HZ):
    """Each integrator's excess delay in ns at one code, from the phases that integrator_sweep wrote."""
    table = np.loadtxt(Path(folder) / f"{name}_{code}.txt", skiprows=1)
    match = np.nonzero(np.isclose(table[:, 0], frequency_hz, rtol=1e-6))[0]
    if len(match) != 1:
        raise ngspice.SimulationError(f"the sweep has no point at {frequency_hz:g} Hz")
    row = table[match[0]]
    return excess_delay_ns(row[3], frequency_hz), excess_delay_ns(row[4], frequency_hz)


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


def excess_delay_ns(phase_deg, frequency_hz):
    """Delay beyond an ideal integrator (-90 degrees, output difference against input difference) from its phase."""
    if not np.isfinite(phase_deg) or not np.isfinite(frequency_hz) or frequency_hz <= 0:
        raise ngspice.SimulationError(f"no excess delay from a phase of {phase_deg} at {frequency_hz} Hz")
    lag = (-90 - phase_deg + 180) % 360 - 180
    if not -5 <= lag < 90:
        raise ngspice.SimulationError(f"a phase of {phase_deg:.2f} degrees is no integrator's")
    return 1e9 * lag / (360 * frequency_hz)


def loop_excess_ns(first, second):
    """Excess delay that the comparator sees, weighted as the z^-2 residue of each path.

    The main DAC reaches x2 through both integrators (weight k1 k2 = 1, delay first + second) and
    through integrator 2 alone (weight k3, delay second).
    """
    return ((first + second) + design.K3 * second) / (1 + design.K3)


def loop_delay_error_ns(d_ns, t_cq_ns, t_dac_ns, excess_ns, lag_ns):
    """The StrongARM's clock delay less every lag that the main dac's step meets before the comparator samples it."""
    parts = (d_ns, t_cq_ns, t_dac_ns, excess_ns, lag_ns)
    if not all(np.isfinite(parts)) or min(parts) <= 0:
        raise ngspice.SimulationError(f"the loop-delay parts {parts} are not all positive numbers")
    return d_ns - t_cq_ns - t_dac_ns - excess_ns - lag_ns
