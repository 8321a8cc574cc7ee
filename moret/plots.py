import argparse
import io
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

from . import bitstream, design, measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/moret.limits.toml"
SIZE = (6, 3.4)
DPI = 100
FONT = 8
plt.rcParams.update({"font.size": FONT, "axes.titlesize": FONT + 1, "legend.fontsize": FONT - 1})

# the sine bench's record: settling cycles first, then the converted record
SINE_SETTLE = 64
SINE_RECORD = 1024
MODEL_LEVEL_DBFS = -6.0

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
RUN = re.compile(r"^(?P<corner>.+?)(?:_temp_-?\d+(?:\.\d+)?)?(?:_sample_(?P<sample>\d+))?$")
EXTRACTED = re.compile(r"^\* (\S+), extracted by ", re.M)
TEMPERATURE = re.compile(r"^\.temp\s+(\S+)\s*$", re.M)
BENCHES = ("sndr", "sine", "trim")


class PlotError(ValueError):
    pass


class Log:
    """A bench's `name = value` lines; every line must parse, and a figure is read only if it is finite."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise PlotError(f"{self.path}: no such file")
        self.values = {}
        for number, line in enumerate(self.path.read_text().splitlines(), start=1):
            if not line.strip():
                continue
            match = LINE.match(line)
            if not match:
                raise PlotError(f"{self.path}: line {number} is not `name = value`: {line[:80]!r}")
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise PlotError(f"{self.path}: line {number}, {name} is not a number: {text!r}") from None
            if name in self.values:
                raise PlotError(f"{self.path}: {name} is given twice")
            self.values[name] = value
        if not self.values:
            raise PlotError(f"{self.path}: no `name = value` lines")

    def _finite(self, name, value):
        if not math.isfinite(value):
            raise PlotError(f"{self.path}: {name} = {value}, not a finite number")
        return value

    def __getitem__(self, name):
        if name not in self.values:
            raise PlotError(f"{self.path}: no {name} line")
        return self._finite(name, self.values[name])

    def integer(self, name):
        value = self[name]
        if not value.is_integer():
            raise PlotError(f"{self.path}: {name} = {value}, not an integer")
        return int(value)

    def matching(self, pattern, least=1):
        """{first group: value} of every name that matches pattern in full, at least `least` of them."""
        found = {}
        for name, value in self.values.items():
            match = re.fullmatch(pattern, name)
            if match:
                found[match.group(1)] = self._finite(name, value)
        if len(found) < least:
            raise PlotError(f"{self.path}: {len(found)} lines named like {pattern}, at least {least} needed")
        return found


@dataclass(frozen=True)
class Run:
    """One run folder of a bench, named by signoff after its corner, conditions and mismatch sample."""
    bench: str
    folder: Path
    corner: str
    sample: int

    @classmethod
    def of(cls, bench, folder):
        folder = Path(folder)
        match = RUN.match(folder.name)
        return cls(bench, folder, match["corner"], int(match["sample"] or 0))

    @property
    def label(self):
        return self.corner + (f" sample {self.sample}" if self.sample else "")

    def group(self):
        """Corner and temperature, from the header that signoff wrote for the run."""
        path = self.folder / "header.spice"
        if not path.is_file():
            raise PlotError(f"{path}: no such file, so the run's temperature is unknown")
        found = TEMPERATURE.findall(path.read_text(errors="replace"))
        try:
            temperature = float(found[0]) if len(found) == 1 else math.nan
        except ValueError:
            temperature = math.nan
        if not math.isfinite(temperature):
            raise PlotError(f"{path}: no single .temp line with a number")
        return f"{self.corner}, {temperature:g} C"

    def log(self, name="command.log"):
        return Log(self.folder / name)

    def netlist(self):
        """'extracted CELL' where signoff simulated a cell's extracted netlist, else 'schematic'."""
        path = self.folder / "cells.spice"
        if not path.is_file():
            raise PlotError(f"{path}: no such file, so the netlist simulated is unknown")
        cells = EXTRACTED.findall(path.read_text(errors="replace"))
        return f"extracted {', '.join(dict.fromkeys(cells))}" if cells else "schematic"

    def bits(self, name, length=None):
        path = self.folder / name
        if not path.is_file():
            raise PlotError(f"{path}: no such file")
        values, fs = bitstream.read(path)
        if fs != design.FS_HZ:
            raise PlotError(f"{path}: sample rate {fs:g} Hz, expected {design.FS_HZ:g} Hz")
        if length is not None and len(values) != length:
            raise PlotError(f"{path}: {len(values)} samples, expected {length}")
        return values


def find_runs(spec_folders, bench):
    """Every run of a bench under the spec folders, tt first, then by corner and sample."""
    found = {}
    for spec in map(Path, spec_folders):
        if not spec.is_dir():
            raise PlotError(f"{spec}: no such folder")
        for folder in sorted(path for path in (spec / bench).glob("*") if path.is_dir()):
            if folder.name in found:
                raise PlotError(f"{bench} run {folder.name} is in both {found[folder.name].folder.parent} and {folder.parent}")
            found[folder.name] = Run.of(bench, folder)
    if not found:
        raise PlotError(f"no {bench} runs in {', '.join(map(str, spec_folders))}")
    return sorted(found.values(), key=lambda run: (run.corner != "tt", run.corner, run.sample))


def find_run(spec_folders, bench, corner):
    runs = [run for run in find_runs(spec_folders, bench) if run.corner == corner and not run.sample]
    if len(runs) != 1:
        raise PlotError(f"{len(runs)} {bench} runs at {corner} without mismatch, expected one")
    return runs[0]


def netlist_of(runs):
    kinds = {run.netlist() for run in runs}
    if len(kinds) > 1:
        raise PlotError(f"the {runs[0].bench} runs mix netlists ({', '.join(sorted(kinds))})")
    return kinds.pop()


def agreed(values, name, tolerance):
    """The one value that every run printed for name."""
    if max(values.values()) - min(values.values()) > tolerance:
        listed = ", ".join(f"{label} {value:g}" for label, value in values.items())
        raise PlotError(f"{name} differs between runs: {listed}")
    return next(iter(values.values()))


def spec_limits(*rows):
    """(min, max) that the named rows of the specification's limits file share."""
    specs = {row["name"]: row for row in tomllib.loads(LIMITS.read_text()).get("spec", [])}
    found = set()
    for name in rows:
        if name not in specs or "min" not in specs[name] or "max" not in specs[name]:
            raise PlotError(f"{LIMITS}: no row {name} with both min and max")
        found.add((float(specs[name]["min"]), float(specs[name]["max"])))
    if len(found) != 1:
        raise PlotError(f"{LIMITS}: rows {', '.join(rows)} have different limits")
    return found.pop()


def groups(runs):
    """{run: 'corner, temperature'} and {group: colour}, groups in the order of the runs."""
    found = {run: run.group() for run in runs}
    return found, {group: f"C{index}" for index, group in enumerate(dict.fromkeys(found.values()))}


def new_figure(columns=1, sharey=False):
    figure, axes = plt.subplots(1, columns, figsize=SIZE, dpi=DPI, sharey=sharey, squeeze=False)
    for one in axes[0]:
        one.grid(True, which="major", linewidth=0.3, color="0.8")
    return figure, axes[0]


def save(figure, path, title, caption):
    figure.suptitle(title, fontsize=FONT + 2, x=0.01, ha="left")
    figure.text(0.01, 0.015, caption, fontsize=FONT - 1, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.05, 1, 1))

    # a 64-colour palette keeps each plot near 10 kB; the model's dense spectrum is 50 kB in full colour
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(64).save(path, optimize=True)


def amplitude_db(bits, fs):
    """Frequency and Hann-windowed amplitude in dBFS, so a full-scale sine on a bin centre reads 0 dB."""
    values = measure.full_scale(bits)
    window = np.hanning(len(values) + 1)[:-1]
    amplitude = np.abs(np.fft.rfft(values * window)) / (np.sum(window) / 2)
    frequency = np.arange(len(amplitude)) * fs / len(values)
    return frequency, 20 * np.log10(np.maximum(amplitude, 1e-12))


def spectrum(bits, fs, path, title):
    """Hann-windowed output spectrum in dB relative to a full-scale sine."""
    frequency, level = amplitude_db(bits, fs)
    figure, (axes,) = new_figure()
    axes.semilogx(frequency[1:], level[1:], linewidth=0.8)
    axes.axvline(design.BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-140, 10)
    axes.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def sndr_points(log):
    """Amplitudes in dBFS, rising, and their SNDR from sndr_NNN_db lines, NNN ten times minus the amplitude."""
    points = log.matching(r"sndr_(\d{3})_db", least=2)
    amplitudes = np.array([-int(key) / 10 for key in points])
    order = np.argsort(amplitudes)
    return amplitudes[order], np.array(list(points.values()))[order]


def sndr_amplitude(runs, path):
    """SNDR against input amplitude at each corner from the sndr bench, the ideal loop's peak as a line."""
    curves, ideals = {}, {}
    for run in runs:
        log = run.log()
        curves[run] = sndr_points(log)
        ideals[run.label] = log["ideal_peak_db"]
    ideal = agreed(ideals, "ideal_peak_db", 0.002)
    netlist = netlist_of(runs)

    labels, palette = groups(runs)

    figure, (axes,) = new_figure()
    for run, (amplitudes, values) in curves.items():
        peak = int(np.argmax(values))
        colour = palette[labels[run]]
        name = labels[run] + (f", sample {run.sample}" if run.sample else "")
        axes.plot(amplitudes, values, color=colour, linewidth=1, marker=".", markersize=4,
                  label=f"{name}, peak {values[peak]:.1f} dB at {amplitudes[peak]:.1f} dBFS")
        axes.plot(amplitudes[peak], values[peak], marker="o", markersize=8, markerfacecolor="none", color=colour)
    axes.axhline(ideal, color="0.4", linestyle="--", linewidth=0.8, label=f"ideal loop's peak, {ideal:.1f} dB")
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 1 MHz (dB)")
    axes.legend(loc="lower left", frameon=False)
    save(figure, path, "SNDR against input amplitude, trimmed at 27 C",
         f"model swept at the run's temperature, its parameters from block runs on the {netlist} netlist")


def record_tone(values):
    """The largest in-band bin of a record and its level in dBFS, with the record's SNDR in the band."""
    top = int(design.BAND_HZ * len(values) / design.FS_HZ)
    power = measure.spectrum(values)
    low = measure.DC_BINS + measure.LOBE
    tone_bin = low + int(np.argmax(power[low:top - measure.LOBE + 1]))
    level = 20 * math.log10(measure.tone(values, design.FS_HZ, tone_bin))
    return tone_bin, level, measure.sndr(values, design.FS_HZ, design.BAND_HZ, tone_bin)


def spectrum_tt(sine_run, sndr_run, path):
    """The transistor record of the sine bench beside the model's record at -6 dBFS, both at tt."""
    name = f"sweep/sndr_{MODEL_LEVEL_DBFS:+.1f}.bits"
    records = [("transistors", sine_run.bits("sine.bits", SINE_SETTLE + SINE_RECORD)[SINE_SETTLE:]),
               ("model", sndr_run.bits(name))]
    netlist = netlist_of([sine_run, sndr_run])

    figure, panels = new_figure(columns=2, sharey=True)
    for axes, (source, values) in zip(panels, records):
        tone_bin, level, sndr = record_tone(values)
        frequency, amplitude = amplitude_db(values, design.FS_HZ)
        axes.semilogx(frequency[1:], amplitude[1:], linewidth=0.4, color="C0")
        axes.axvline(design.BAND_HZ, color="0.4", linestyle="--", linewidth=0.8)
        axes.set_title(f"{source}, {len(values)} samples", loc="left")
        axes.text(0.97, 0.04, f"tone {frequency[tone_bin] / 1e3:.0f} kHz at {level:.1f} dBFS\n"
                  f"SNDR in 1 MHz {sndr:.1f} dB", transform=axes.transAxes, ha="right", va="bottom",
                  bbox={"facecolor": "white", "edgecolor": "0.8", "linewidth": 0.5})
        axes.set_xlim(frequency[1], design.FS_HZ / 2)
        axes.set_xlabel("frequency (Hz)")
    panels[0].set_ylabel("dBFS (Hann window, per bin)")
    panels[0].set_ylim(-150, 5)
    save(figure, path, "Output spectrum at tt, tone near 250 kHz at -6 dBFS",
         f"transistors and model parameters on the {netlist} netlist; {SINE_SETTLE} settling cycles dropped")


def trim_readings(runs, path):
    """The test-tone reading against code for every die, its picked code marked and the target as a line."""
    dies, targets = {}, {}
    for run in runs:
        log = run.log()
        readings = {int(key): value for key, value in log.matching(r"reading_code(\d+)_db").items()}
        code = log.integer("code")
        if code not in readings:
            raise PlotError(f"{log.path}: the picked code {code} has no reading line")
        dies[run] = sorted(readings.items()), code
        targets[run.label] = log["target_db"]
    target = agreed(targets, "target_db", 0.0005)
    netlist = netlist_of(runs)

    labels, palette = groups(runs)
    counts = {group: list(labels.values()).count(group) for group in palette}

    figure, (axes,) = new_figure()
    for run, (readings, code) in dies.items():
        codes, values = zip(*readings)
        group = labels[run]
        first = run == next(one for one in runs if labels[one] == group)
        label = f"{group}, {counts[group]} dies" if counts[group] > 1 else group
        axes.plot(codes, values, color=palette[group], linewidth=0.8, marker=".", markersize=3,
                  label=label if first else None)
        axes.plot(code, dict(readings)[code], marker="o", markersize=7, markerfacecolor="none", color=palette[group])
    axes.plot([], [], marker="o", markersize=7, markerfacecolor="none", color="0.3", linestyle="none", label="picked code")
    axes.axhline(target, color="0.4", linestyle="--", linewidth=0.8, label=f"target, {target:.2f} dB")
    axes.set_xlim(-0.5, 31.5)
    axes.set_xticks(range(0, 32, 4))
    axes.set_xlabel("bank code")
    axes.set_ylabel("test-tone reading (dB)")
    axes.legend(loc="best", frameon=False)
    save(figure, path, "Test-tone reading against bank code, scanned down from 31",
         f"model of each die, its parameters from block runs on the {netlist} netlist at the run's temperature")


def trim_error(runs, path, limits):
    """Each integrator's unity-gain frequency error before trim (nominal code) and after (picked code)."""
    table = {}
    for run in runs:
        log = run.log()
        table[run] = [(log[f"spread{stage}_pct"], log[f"ugf{stage}_error_pct"]) for stage in (1, 2)]
    netlist = netlist_of(runs)
    low, high = limits

    labels, palette = groups(runs)

    # runs side by side, a gap between groups
    places, place, previous = {}, 0, None
    for run in runs:
        place += 1.6 if previous not in (None, labels[run]) else 1
        places[run], previous = place, labels[run]

    figure, panels = new_figure(columns=2, sharey=True)
    for stage, axes in enumerate(panels):
        for run, errors in table.items():
            before, after = errors[stage]
            colour = palette[labels[run]]
            axes.plot([places[run]] * 2, [before, after], color=colour, linewidth=0.6)
            axes.plot(places[run], before, marker="o", markersize=5, markerfacecolor="none", color=colour)
            axes.plot(places[run], after, marker="o", markersize=5, color=colour)
        axes.axhspan(low, high, color="0.9", zorder=0)
        for limit in limits:
            axes.axhline(limit, color="0.4", linestyle="--", linewidth=0.8)
        middles = {group: np.mean([places[run] for run in runs if labels[run] == group]) for group in palette}
        axes.set_xticks(list(middles.values()), [group.replace(", ", "\n") for group in middles])
        axes.set_xlim(places[runs[0]] - 0.8, places[runs[-1]] + 0.8)
        axes.set_title(f"integrator {stage + 1}", loc="left")
    panels[0].set_ylabel("unity-gain frequency error (%)")
    panels[1].plot([], [], marker="o", markerfacecolor="none", color="0.3", linestyle="none", label="before trim, nominal code")
    panels[1].plot([], [], marker="o", color="0.3", linestyle="none", label="after trim, picked code")
    panels[1].plot([], [], color="0.4", linestyle="--", linewidth=0.8, label=f"limits, {low:+g} and {high:+g} %")
    panels[1].legend(loc="best", frameon=False)
    save(figure, path, "Integrator unity-gain frequency against design, before and after trim",
         f"transistors, {netlist} netlist; each die's code picked on its model; a point for each mismatch sample")


def datasheet(argv):
    parser = argparse.ArgumentParser(prog="python3 -m moret.plots datasheet",
                                     description="draw the datasheet's plots from signoff's spec folders")
    parser.add_argument("spec", nargs="+", metavar="SPEC_FOLDER")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    folders = [Path(spec) for spec in args.spec]
    for spec in folders:
        if not spec.is_dir():
            print(f"plots: {spec}: no such folder", file=sys.stderr)
            return 2
        if not any((spec / bench).is_dir() for bench in BENCHES):
            print(f"plots: {spec}: no sndr, sine or trim runs, so no spec folder of signoff", file=sys.stderr)
            return 2

    drawings = {
        "sndr_amplitude.png": lambda path: sndr_amplitude(find_runs(folders, "sndr"), path),
        "spectrum_tt.png": lambda path: spectrum_tt(find_run(folders, "sine", "tt"), find_run(folders, "sndr", "tt"), path),
        "trim_readings.png": lambda path: trim_readings(find_runs(folders, "trim"), path),
        "trim_error.png": lambda path: trim_error(find_runs(folders, "trim"), path,
                                                  spec_limits("trim_ugf_int1", "trim_ugf_int2")),
    }
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = 0
    for name, draw in drawings.items():
        path = out / name

        # an older plot is removed first, so a failed one never leaves a stale file behind
        path.unlink(missing_ok=True)
        try:
            draw(path)
        except (ValueError, OSError) as error:
            plt.close("all")
            print(f"plots: {path}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{path}: {path.stat().st_size / 1024:.0f} kB")
    return 1 if failed else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["datasheet"]:
        return datasheet(argv[1:])

    parser = argparse.ArgumentParser(prog="python3 -m moret.plots",
                                     description="plot the spectrum of a bitstream file, or `datasheet SPEC_FOLDER...`")
    parser.add_argument("bits")
    parser.add_argument("png")
    parser.add_argument("--skip", type=int, default=0, help="settling samples to drop first")
    parser.add_argument("--title", default="MORET output spectrum")
    args = parser.parse_args(argv)
    bits, fs = bitstream.read(args.bits)
    spectrum(bits[args.skip:], fs, args.png, args.title)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
