import argparse
from pathlib import Path

import numpy as np

from . import bitstream, blocks, design, measure, ngspice

BENCH = ngspice.ROOT / "benches" / "modulator_bench.spice"
# pin name, source and its voltage; the 10 ohm reference sources lose under 1 uW
SOURCES = [("vdd", "vvdd"), ("vrefp", "vvrefp"), ("vrefn", "vvrefn"), ("vcm", "vvcm")]
LEVELS = {"vrefp": design.VREFP, "vrefn": design.VREFN, "vcm": design.VCM}
# device bypass skips a transistor whose terminals moved less than the convergence tolerances since its
# last evaluation, as the static trim logic and bias do; it leaves the DC transfer within its own
# run-to-run spread and takes a fifth off the run
OPTIONS = ".option klu acct bypass=1"
# integrators and virtual grounds start at vcm, so the first cycles are in the linear range
START = ".ic " + " ".join(f"v(xdut.{node})=0.9" for node in ("x1p", "x1n", "x2p", "x2n", "vg1p", "vg1n", "vg2p", "vg2n")) + "\n"
SAVED = ["v(dout)", "v(vdd)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)",
         "i(vvdd)", "i(vvrefp)", "i(vvrefn)", "i(vvcm)"]


def measures(start, stop):
    """Power from every supply and reference pin, and the integrator outputs' extremes, over [start, stop]."""
    window = f"from={start:.6e} to={stop:.6e}"
    lines = [f".meas tran {name}_a avg i({source}) {window}" for name, source in SOURCES]
    for node in ("x1p", "x1n", "x2p", "x2n"):
        lines += [f".meas tran {node}_max max v(xdut.{node}) {window}", f".meas tran {node}_min min v(xdut.{node}) {window}"]
    return "\n".join(lines) + "\n"


def transient(context, cycles, params, name="modulator", window=256):
    """Run the whole modulator for a number of clock cycles; returns (bits, measured values).

    params are the fixture's: code, vin_fs, tone_fs, tone_hz, test_en, test_fs, test_hz.
    """
    stop = cycles * design.PERIOD
    body = f".include {BENCH}\n"
    body += ".param " + " ".join(f"{key}={value}" for key, value in params.items()) + "\n"
    body += START + f".save {' '.join(SAVED)}\n"
    body += f"{OPTIONS}\n.tran 0.1n {stop:.6e} 0 0.5n\n"
    body += measures(stop - window * design.PERIOD, stop)
    # quit, or batch mode runs the .tran line a second time after the control block
    body += f".control\nrun\nrusage all\nwrdata {name}_dout.txt v(dout)\nquit\n.endc\n"
    log = ngspice.run(context.deck(f"{name} at {context.corner}", body, ()), context.folder, name)
    return recorded_bits(context.folder, name, cycles, context.vdd), ngspice.values(log) | ngspice.effort(log)


def recorded_bits(folder, name, cycles, vdd):
    """Bits from the dout waveform that a run wrote to NAME_dout.txt, also kept as NAME.bits."""
    table = np.loadtxt(Path(folder) / f"{name}_dout.txt")
    bits = sample(table[:, 0], table[:, 1], cycles, vdd)
    bitstream.write(Path(folder) / f"{name}.bits", bits, design.FS_HZ)
    return bits


def sample(time, volts, cycles, vdd):
    """dout read once a period, at (k + 1)T, as 0 or 1."""
    instants = (np.arange(cycles) + 1) * design.PERIOD
    if time[-1] < instants[-1] * (1 - 1e-9):
        raise ngspice.SimulationError(f"the run ended at {time[-1]:.4g} s, before the last sample")
    levels = np.interp(instants, time, volts)
    if np.any(np.abs(levels - vdd / 2) < 0.3 * vdd):
        raise ngspice.SimulationError("dout was between levels at a sampling instant")
    return (levels > vdd / 2).astype(int)


def pin_power_mw(found, vdd):
    """Average power delivered into each supply and reference pin; vrefn sinks current, so its share is negative."""
    levels = LEVELS | {"vdd": vdd}
    return {name: -1e3 * levels[name] * found[f"{name}_a"] for name, _ in SOURCES}


def power_mw(found, vdd):
    """Net dissipation: the sum over every supply and reference pin, ibias fed from vdd."""
    return sum(pin_power_mw(found, vdd).values())


def swings(found):
    """Largest excursion of each integrator output from vcm, per side, in V."""
    return tuple(max(abs(found[f"{stage}{side}_{end}"] - design.VCM) for side in "pn" for end in ("max", "min"))
                 for stage in ("x1", "x2"))


def settle_time(time, levels, target, band):
    """First time after which every level stays within band of target; fails if one ends outside."""
    outside = np.zeros(len(time), dtype=bool)
    for level in levels:
        outside |= np.abs(np.asarray(level) - target) > band
    if outside[-1]:
        raise ngspice.SimulationError(f"a level is still more than {band * 1e3:g} mV from {target} V at the end of the run")
    return float(time[np.nonzero(outside)[0][-1] + 1]) if outside.any() else float(time[0])


def state_settle_time(time, states, band):
    """First time after which every state stays within +-band for good; fails if one ends outside."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.diff(time) > 0):
        raise ngspice.SimulationError("the time axis is not a rising sequence")
    if not len(states):
        raise ngspice.SimulationError("no state to time")
    if not band > 0:
        raise ngspice.SimulationError(f"the settled band {band} V is not positive")
    outside = np.zeros(len(time), dtype=bool)
    for state in states:
        state = np.asarray(state, dtype=float)
        if state.shape != time.shape or not np.all(np.isfinite(state)):
            raise ngspice.SimulationError("a state does not match the time axis or is not finite")
        if np.ptp(state) == 0:
            raise ngspice.SimulationError("a state does not move in the whole run")
        outside |= np.abs(state) > band
    if outside[-1]:
        raise ngspice.SimulationError(f"a state is still beyond +-{band:g} V at the end of the run")
    return float(time[np.nonzero(outside)[0][-1] + 1]) if outside.any() else float(time[0])


def state_peaks(time, states, start):
    """Largest magnitude of each state from start to the end of the run."""
    time = np.asarray(time, dtype=float)
    after = time >= start
    if not after.any():
        raise ngspice.SimulationError("the run ends before the settling time")
    return [float(np.max(np.abs(np.asarray(state, dtype=float)[after]))) for state in states]


def releases(time, level, vdd):
    """Times at which the reset's release signal rises through vdd/2, after starting below it or not."""
    time, level = np.asarray(time, dtype=float), np.asarray(level, dtype=float)
    if time.ndim != 1 or len(time) < 2 or level.shape != time.shape or not np.all(np.isfinite(level)):
        raise ngspice.SimulationError("the release signal does not match the time axis or is not finite")
    if not np.all(np.diff(time) > 0):
        raise ngspice.SimulationError("the time axis is not a rising sequence")
    high = level > vdd / 2
    rising = np.nonzero(~high[:-1] & high[1:])[0]
    return [float(np.interp(vdd / 2, level[index:index + 2], time[index:index + 2])) for index in rising]


def main():
    parser = argparse.ArgumentParser(description="run the whole modulator on transistors and plot its output spectrum")
    parser.add_argument("--cycles", type=int, default=1024)
    parser.add_argument("--settle", type=int, default=64)
    parser.add_argument("--amplitude", type=float, default=0.5, help="tone amplitude in full-scale units")
    parser.add_argument("--out", default="build/modulator")
    args = parser.parse_args()

    context = ngspice.Context(args.out, "tt")
    code = blocks.nearest_code(blocks.integrator_sweep(context))
    tone_bin = round(250e3 * args.cycles / design.FS_HZ)
    params = {"code": code, "tone_fs": args.amplitude, "tone_hz": tone_bin * design.FS_HZ / args.cycles}
    bits, found = transient(context, args.cycles + args.settle, params)
    record = bits[args.settle:]
    print(f"code = {code}")
    print(f"tone_fs = {measure.tone(record, design.FS_HZ, tone_bin):.6f}")
    print(f"sndr_db = {measure.sndr(record, design.FS_HZ, design.BAND_HZ, tone_bin):.3f}")
    print(f"power_mw = {power_mw(found, context.vdd):.4f}")
    from . import plots
    plots.spectrum(record, design.FS_HZ, Path(args.out) / "spectrum.png", f"MORET output at tt, code {code}")


if __name__ == "__main__":
    main()
