import math
from dataclasses import fields

import numpy as np

from . import blocks, design, model, ngspice

BENCHES = ngspice.ROOT / "benches"

# where the integrators' noise is read, inside the band
NOISE_HZ = (1e5, 1e6)

# the dac's drive against the input's, read where both integrators integrate
RATIO_HZ = 1e5

# vin and the references each carry one unit of differential ac in turn
DRIVES = """.control
set wr_singlescale
set wr_vecnames
op
let vg1_offset_v = v(vg1p) - v(vg1n)
let vg2_offset_v = v(vg2p) - v(vg2n)
print vg1_offset_v vg2_offset_v
ac lin 1 {hz} {hz}
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
let m = v(mainp) - v(mainn)
wrdata {name}_input.txt real(x1) imag(x1) real(x2) imag(x2) real(m) imag(m)
alter vinp acmag = 0
alter vinn acmag = 0
alter vrefp acmag = 0.5
alter vrefn acmag = 0.5
alter vrefn acphase = 180
ac lin 1 {hz} {hz}
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
let m = v(mainp) - v(mainn)
wrdata {name}_dac.txt real(x1) imag(x1) real(x2) imag(x2) real(m) imag(m)
quit
.endc
"""

# .noise needs the sparse solver: with klu it gives wrong densities
NOISE = """.options sparse
.control
set wr_singlescale
set wr_vecnames
{analyses}
quit
.endc
"""

# a third of the ramp of the quantizer's own bench, 0.71 mV a period, on steps of up to 40 ps, which read the
# same offset and hysteresis as 20 ps to 0.2 uV in half the time
COMPARATOR_RAMP = ((".param vspan=20m", ".param vspan=10m"), (".param ramp_cycles=40", ".param ramp_cycles=14"),
                   ("tran 10p $&tstop 0 10p", "tran 40p $&tstop 0 40p"))

# one rising and one falling edge of the dac bench, which reads four, on steps of up to 20 ps, which move the
# delays by under 2 ps and the levels by under 3 uV against 10 ps
TIMING_EDGES = (("let first = 3", "let first = 2"), ("let edges = 4", "let edges = 2"), ("tran 5p 140n 0 10p", "tran 5p 80n 0 20p"),
                (".include integrator_fixture.spice", f".include {BENCHES / 'integrator_fixture.spice'}"),
                (".include trim_sources.spice", f".include {BENCHES / 'trim_sources.spice'}"))

# open loop with its next stage, driven past both limits
OTA_LIMIT = """vvdd vdd 0 {vdd}
vvcm vcm 0 0.9
iibias vdd ibias 20u
xbias vdd 0 ibias ib1 ib2 moret_bias
vid id 0 0
einp inp vcm id 0 0.5
einn inn vcm id 0 -0.5
xdut vdd 0 inp inn outp outn vcm ib1 cms cms moret_ota
LOAD
.control
dc vid -0.1 0.1 0.005
let out = v(outp) - v(outn)
let limit_high_v = vecmax(out)
let limit_low_v = vecmin(out)
print limit_high_v limit_low_v
quit
.endc
"""

# each OTA's next stage as drawn: r_2 of the second integrator for the first OTA, r_a of the summer for the second
LOADS = {
    1: """xr2p0 outp r2p 0 sky130_fd_pr__res_high_po w=1.41 l=27.06
xr2p1 r2p vcm 0 sky130_fd_pr__res_high_po w=1.41 l=27.06
xr2n0 outn r2n 0 sky130_fd_pr__res_high_po w=1.41 l=27.06
xr2n1 r2n vcm 0 sky130_fd_pr__res_high_po w=1.41 l=27.06
cwp outp 0 50f
cwn outn 0 50f""",
    2: """xrap outp vcm 0 sky130_fd_pr__res_high_po w=0.69 l=20.12
xran outn vcm 0 sky130_fd_pr__res_high_po w=0.69 l=20.12
cwp outp 0 80f
cwn outn 0 80f""",
}

# ota_dc.sp holds the first OTA's load, which the second's replaces
OTA_DC_LOAD = """xr2p0 outp r2p vss sky130_fd_pr__res_high_po W=1.41 L=27.06 mult=1 m=1
xr2p1 r2p vcm vss sky130_fd_pr__res_high_po W=1.41 L=27.06 mult=1 m=1
xr2n0 outn r2n vss sky130_fd_pr__res_high_po W=1.41 L=27.06 mult=1 m=1
xr2n1 r2n vcm vss sky130_fd_pr__res_high_po W=1.41 L=27.06 mult=1 m=1
cwoutp outp 0 50f
cwoutn outn 0 50f
"""
OTA_DC_CHANGES = {1: (), 2: ((OTA_DC_LOAD, LOADS[2] + "\n"),)}


def deck_body(path, changes=()):
    """A bench deck without its title line and .end, for a bench that assembles its own decks, with lines changed."""
    text = path.read_text()
    for old, new in changes:
        if text.count(old) != 1:
            raise ngspice.SimulationError(f"{path.name} holds '{old}' {text.count(old)} times, not once")
        text = text.replace(old, new)
    lines = text.splitlines()
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    return "\n".join(lines[1:]) + "\n"


def bank_fit(ugfs, stage):
    """Time constants (fixed, bit 0 to 4) that give 1/(2 pi ugf) at every code, least squares, and the worst misfit in %."""
    codes = sorted(ugfs)
    if len(codes) < 8:
        raise ngspice.SimulationError(f"{len(codes)} codes are too few to fit a fixed part and five bits")
    rows = np.array([[1, *design.code_bits(code)] for code in codes], dtype=float)
    taus = np.array([1 / (2 * math.pi * ugfs[code][stage]) for code in codes])
    if not np.all(np.isfinite(taus)) or np.any(taus <= 0):
        raise ngspice.SimulationError("a unity-gain frequency for the bank fit is not a positive number")
    solution = np.linalg.lstsq(rows, taus, rcond=None)[0]
    misfit = 100 * np.max(np.abs(rows @ solution / taus - 1))
    return solution, misfit


def path_ratios(folder, name):
    """R_in/R_d1 and R_2/R_d2 from the dac's drive against the input's, each against the dac's own node."""
    def read(kind):
        row = np.loadtxt(folder / f"{name}_{kind}.txt", skiprows=1)
        if row.ndim != 1 or len(row) < 7:
            raise ngspice.SimulationError(f"{name}_{kind}.txt holds no single ac point")
        return complex(row[1], row[2]), complex(row[3], row[4]), complex(row[5], row[6])

    # x1 = a u + b m and x2 = c x1 + d m, where m is the dac node's own voltage: it moves in the input's run
    # too, because integrator 2's virtual ground is far from virtual at the huge x2 of an open dc loop
    x1_input, x2_input, main_input = read("input")
    x1_dac, x2_dac, main_dac = read("dac")
    b = x1_dac / main_dac
    a = x1_input - b * main_input
    c, d = np.linalg.solve(np.array([[x1_input, main_input], [x1_dac, main_dac]]), np.array([x2_input, x2_dac]))
    first, second = -b / a, -d / c
    for ratio in (first, second):
        if not np.isfinite(ratio) or ratio.real <= 0 or abs(ratio.imag) > 0.05 * ratio.real:
            raise ngspice.SimulationError(f"a dac path ratio of {ratio:.4g} is no resistor ratio; check the dac's polarity")
    return first.real, second.real


def integrator_runs(context, code, ugfs, sweep="integrators", name="model_integrators"):
    """Bank time constants from the bench's sweep of every code (named sweep), excess delays at the code, offsets and
    path ratios."""
    found = {}
    for stage in (1, 2):
        taus, misfit = bank_fit(ugfs, stage - 1)
        found[f"rc{stage}_fixed_s"] = taus[0]
        for bit in range(5):
            found[f"rc{stage}_bit{bit}_s"] = taus[bit + 1]
        found[f"bank{stage}_misfit_pct"] = misfit
    found["excess1_s"], found["excess2_s"] = (1e-9 * value for value in blocks.excess_delays(context.folder, code, sweep))

    body = blocks.SUPPLIES + blocks.TRIM.format(code=code, path=BENCHES / "trim_sources.spice")
    body += blocks.INTEGRATORS + DRIVES.format(hz=RATIO_HZ, name=f"{name}_drives")
    log = ngspice.run(context.deck(f"{name} drives at {context.corner}", body), context.folder, f"{name}_drives")
    values = ngspice.values(log)
    first, second = path_ratios(context.folder, f"{name}_drives")
    found["dac1_ratio"], found["dac2_ratio"] = first, second
    # a virtual-ground offset draws current through both resistors of its side
    found["offset1_v"] = values["vg1_offset_v"] * (1 + first)
    found["offset2_v"] = values["vg2_offset_v"] * (1 + second)
    return found


def noise_runs(context, code, name="model_noise"):
    """Input-referred white densities of integrator 1 (at vin) and integrator 2 (at x1), from .noise: an estimate."""
    analyses = []
    for index, hz in enumerate(NOISE_HZ):
        for stage in (1, 2):
            analyses += [f"noise v(x{stage}p, x{stage}n) vinp lin 1 {hz:g} {hz:g}",
                         f"let onoise{stage}_{index} = onoise_spectrum", f"print onoise{stage}_{index}"]
        analyses += ["ac lin 1 {0:g} {0:g}".format(hz),
                     f"let gain1_{index} = mag(v(x1p) - v(x1n))",
                     f"let gain2_{index} = mag(v(x2p) - v(x2n)) / mag(v(x1p) - v(x1n))",
                     f"print gain1_{index} gain2_{index}"]
    body = blocks.SUPPLIES + blocks.TRIM.format(code=code, path=BENCHES / "trim_sources.spice")
    body += blocks.INTEGRATORS + NOISE.format(analyses="\n".join(analyses))
    values = ngspice.values(ngspice.run(context.deck(f"{name} at {context.corner}", body), context.folder, name))
    first, second = [], []
    for index, _ in enumerate(NOISE_HZ):
        out1, out2 = values[f"onoise1_{index}"], values[f"onoise2_{index}"]
        gain1, gain2 = values[f"gain1_{index}"], values[f"gain2_{index}"]
        first.append((out1 / gain1) ** 2)
        second.append(max(out2**2 / gain2**2 - out1**2, 0.0))
    return math.sqrt(np.mean(first)), math.sqrt(np.mean(second))


def ota_runs(context, stage, name="model_ota"):
    """An OTA's open-loop dc gain (V/V) and differential output limit (V), with the next stage of integrator `stage`.

    The OTA here is an instance of its own, so under a mismatch seed its draw is not that of the judged die's OTA.
    """
    name = f"{name}{stage}"
    body = deck_body(BENCHES / "ota_dc.sp", OTA_DC_CHANGES[stage])
    gain = ngspice.values(ngspice.run(context.deck(f"{name} gain at {context.corner}", body, ()),
                                      context.folder, f"{name}_gain"))["gain_db"]
    limits = ngspice.values(ngspice.run(context.deck(f"{name} limit at {context.corner}", OTA_LIMIT.replace("LOAD", LOADS[stage]), ()),
                                        context.folder, f"{name}_limit"))
    return 10 ** (gain / 20), min(limits["limit_high_v"], -limits["limit_low_v"])


def timing_runs(context, code, name="model_timing"):
    """Settled dac levels under their loads and the edges of both dac paths against the sampling edge."""
    body = f".param code={code}\n* dac_timing.spice\n" + deck_body(BENCHES / "dac_timing.spice", TIMING_EDGES)
    values = ngspice.values(ngspice.run(context.deck(f"{name} at {context.corner}", body, ("moret_front.spice",)),
                                        context.folder, name))
    return {
        "main_high_v": values["main_p_high"] - values["main_n_low"],
        "main_low_v": values["main_p_low"] - values["main_n_high"],
        "direct_high_v": values["direct_p_high"] - values["direct_n_low"],
        "direct_low_v": values["direct_p_low"] - values["direct_n_high"],
        "main_delay_s": 1e-9 * (values["t_cq_ns"] + values["t_dac_ns"] - values["d_ns"]),
        "direct_delay_s": 1e-9 * values["direct_delay_ns"],
    }


def summer_runs(context, name="model_summer"):
    values = ngspice.values(ngspice.run(context.deck(f"{name} at {context.corner}", deck_body(BENCHES / "summer.sp"), ()),
                                        context.folder, name))
    return {"weight_x2": values["w_x2"], "weight_direct": values["w_dir"], "weight_test": values["w_test"],
            "summer_tau_s": 1e-9 * values["tau_ns"]}


def comparator_runs(context, name="model_comparator"):
    body = deck_body(BENCHES / "timing_offset.sp", COMPARATOR_RAMP)
    values = ngspice.values(ngspice.run(context.deck(f"{name} at {context.corner}", body, ()), context.folder, name))
    if values.get("threshold_found") != 1:
        raise ngspice.SimulationError("the comparator's threshold was not found on its ramp")
    return {"comparator_offset_v": 1e-3 * values["offset_mv"], "comparator_hysteresis_v": 1e-3 * values["hysteresis_mv"]}


def collect(context, code, ugfs, sweep="integrators"):
    """Every parameter of the model for the die and corner that the context simulates, and the bank fits' worst misfits.

    ugfs is the bench's own sweep of every code, named sweep; code is the one at which the code-dependent runs are made
    (excess delays, dac timing).
    """
    values = integrator_runs(context, code, ugfs, sweep)
    values["noise1_v_rthz"], values["noise2_v_rthz"] = noise_runs(context, code)
    for stage in (1, 2):
        values[f"gain{stage}"], values[f"limit{stage}_v"] = ota_runs(context, stage)
    values.update(timing_runs(context, code))
    values.update(summer_runs(context))
    values.update(comparator_runs(context))
    for key, value in values.items():
        if not np.isfinite(value):
            raise ngspice.SimulationError(f"model parameter {key} is {value}")
    return values


def die(values):
    """The model's parameters among what collect found."""
    return model.Parameters(**{field.name: values[field.name] for field in fields(model.Parameters) if field.name in values})


def die_at(context):
    """The model of the die that the context simulates, its code-dependent runs at the code nearest design."""
    ugfs = blocks.integrator_sweep(context)
    return die(collect(context, blocks.nearest_code(ugfs), ugfs))
